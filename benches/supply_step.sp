* jonbuf output and output-stage currents during a 50 mV supply step
.include cells/jonbuf.spice
.csparam supply = {vdd}

* The core is used in place of the top cell so that VDDO and VSSO, the output
* devices' own supply pins, can be fed through the ammeters VPO and VNO.
X1 vdd 0 vddo vsso ib inp out out jonbuf_core
VPO vdd vddo 0
VNO vsso 0 0

* SUPPLY AND BIAS
* The supply steps up by 50 mV at 2 us and back at 5 us with 10 ns edges. The
* dc value is altered for the operating points at each level.
VDD vdd 0 dc {vdd} pwl(0 {vdd} 2u {vdd} 2.01u {vdd + 0.05} 5u {vdd + 0.05} 5.01u {vdd})
IB vdd ib 10u

* INPUT
VIN src 0 {vdd/2}
RS src inp 1k

* LOAD
VMID mid 0 {vdd/2}
RL out mid 2k
CL out mid 20p

.control
save out vdd vpo#branch vno#branch
set wr_singlescale
set wr_vecnames

* FINAL VALUES
* Each final value is the operating point at the stepped supply, so a slow
* tail that is still moving at the end of the hold cannot hide in it.
setplot const
let final_high = 0
let final_low = 0
alter vdd dc = supply + 0.05
op
let final_high = v(out)
alter vdd dc = supply
op
let final_low = v(out)
echo "final_high $&final_high" > supply_step_final.txt
echo "final_low $&final_low" >> supply_step_final.txt

* STEPS
tran 1n 8u 0 2n
wrdata supply_step_wave.txt v(out) v(vdd)

* LARGEST MOVE OF OUT
* The move after each edge is taken from the output just before it.
meas tran before_up find v(out) at=2u
meas tran before_down find v(out) at=5u
let up_move = abs(v(out) - before_up)
let down_move = abs(v(out) - before_down)
meas tran up_peak max up_move from=2u to=5u
meas tran down_peak max down_move from=5u to=8u
let supply_up_move_mv = 1e3*up_peak
let supply_down_move_mv = 1e3*down_peak
print supply_up_move_mv supply_down_move_mv

* LEAST OUTPUT-STAGE CURRENTS
meas tran mpo_least min i(vpo) from=2u to=8u
meas tran mno_least min i(vno) from=2u to=8u
let mpo_min_ua = 1e6*mpo_least
let mno_min_ua = 1e6*mno_least
print mpo_min_ua mno_min_ua
.endc

.end
