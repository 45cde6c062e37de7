* jonbuf settling and excursion of 0.5 V steps about mid-supply and a 0.2 V step to the top
.include cells/jonbuf.spice
.csparam supply = {vdd}

X1 vdd 0 ib inp out out jonbuf

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vdd ib 10u

* INPUT
* VBASE sets the low level, and VSTEP adds the 0.5 V step with 1 ns edges
* at 1 us and 6 us.
VBASE base 0 {vdd/2 - 0.25}
VSTEP src base dc 0 pwl(0 0 1u 0 1.001u 0.5 6u 0.5 6.001u 0)
RS src inp 1k

* LOAD
VMID mid 0 {vdd/2}
RL out mid 2k
CL out mid 20p

.control
save out src
set wr_singlescale
set wr_vecnames

* FINAL VALUES
* Each final value is the operating point at the stepped level, so a slow
* tail that is still moving at the end of the hold cannot hide in it.
setplot const
let final_high = 0
let final_low = 0
alter vbase dc = supply/2 + 0.25
op
let final_high = v(out)
alter vbase dc = supply/2 - 0.25
op
let final_low = v(out)
let final_top = 0
alter vbase dc = supply - 0.2
op
let final_top = v(out)
echo "final_high $&final_high" > settle_final.txt
echo "final_low $&final_low" >> settle_final.txt
echo "final_top $&final_top" >> settle_final.txt

* STEPS ABOUT MID-SUPPLY
alter vbase dc = supply/2 - 0.25
tran 1n 11u 0 2n
wrdata settle_wave.txt v(out) v(src)

* STEP TO THE TOP
* 0.2 V up to VDD - 0.2 V, where the N pair has the tail.
alter vbase dc = supply - 0.4
alter @vstep[pwl] = [ 0 0 1u 0 1.001u 0.2 ]
tran 1n 4u 0 2n
wrdata settle_top_wave.txt v(out) v(src)
.endc

.end
