* jonbuf output response to a 50 mV supply step
.include cells/jonbuf.spice

X1 vdd 0 ib inp out out jonbuf

* SUPPLY AND BIAS
* The supply steps up by 50 mV at 2 us and back at 7 us, with 10 ns edges.
VDD vdd 0 pwl(0 {vdd} 2u {vdd} 2.01u {vdd + 0.05} 7u {vdd + 0.05} 7.01u {vdd})
IB vdd ib 10u

* INPUT
VIN src 0 {vdd/2}
RS src inp 1k

* LOAD
VMID mid 0 {vdd/2}
RL out mid 2k
CL out mid 20p

.control
save out vdd
set wr_singlescale
set wr_vecnames
tran 1n 12u 0 2n
meas tran before_v avg v(out) from=1u to=2u
meas tran up_max_v max v(out) from=2u to=7u
meas tran up_min_v min v(out) from=2u to=7u
meas tran down_max_v max v(out) from=7u to=12u
meas tran down_min_v min v(out) from=7u to=12u
meas tran high_v avg v(out) from=6u to=7u
meas tran after_v avg v(out) from=11u to=12u
let up_max_mv = 1e3*(up_max_v - before_v)
let up_min_mv = 1e3*(up_min_v - before_v)
let down_max_mv = 1e3*(down_max_v - high_v)
let down_min_mv = 1e3*(down_min_v - high_v)
let shift_mv = 1e3*(high_v - before_v)
print up_max_mv up_min_mv down_max_mv down_min_mv shift_mv
wrdata supply_step_wave.txt v(vdd) v(out)
.endc

.end
