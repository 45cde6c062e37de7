* jonbuf model settling of one step, rising and falling
.include jonbuf_model.spice
.include record.spice
.csparam level_low = {low}
.csparam level_high = {low + step}

* SPARSE mis-solves the model in some benches, so the model runs on KLU.
.options rshunt=1e10 klu reltol=1e-4 method=gear

N1 vdd 0 ib inp out out jonbuf_model

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vdd ib 10u

* INPUT
* VBASE sets the low level, and VSTEP adds the step with 1 ns edges at 1 us
* and 6 us.
VBASE base 0 {low}
VSTEP src base dc 0 pwl(0 0 1u 0 1.001u {step} 6u {step} 6.001u 0)
RS src inp 1k

* LOAD
VMID mid 0 {vdd/2}
RL out mid 2k
CL out mid 20p

.control
pre_osdi jonbuf.osdi
save out src
set wr_singlescale
set wr_vecnames

* FINAL VALUES
setplot const
let final_high = 0
let final_low = 0
alter vbase dc = level_high
op
let final_high = v(out)
alter vbase dc = level_low
op
let final_low = v(out)
echo "final_high $&final_high" > settle_final.txt
echo "final_low $&final_low" >> settle_final.txt

* STEPS
tran 1n 11u 0 2n
wrdata settle_wave.txt v(out) v(src)
.endc

.end
