* jonbuf response to 0.5 V steps about mid-supply
.include cells/jonbuf.spice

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
tran 1n 11u 0 2n

* EDGES
* Both edges are timed between 10 % and 90 % of the output's swing.
meas tran low_v avg v(out) from=0.5u to=1u
meas tran high_v avg v(out) from=5.5u to=6u
let rise_10_v = low_v + 0.1*(high_v - low_v)
let rise_90_v = low_v + 0.9*(high_v - low_v)
meas tran rise_10_s when v(out)=rise_10_v rise=1
meas tran rise_90_s when v(out)=rise_90_v rise=1
meas tran fall_90_s when v(out)=rise_90_v fall=1
meas tran fall_10_s when v(out)=rise_10_v fall=1
meas tran peak_v max v(out) from=1u to=6u
meas tran trough_v min v(out) from=6u to=11u
let rise_time_ns = 1e9*(rise_90_s - rise_10_s)
let fall_time_ns = 1e9*(fall_10_s - fall_90_s)
let overshoot_rise_mv = 1e3*(peak_v - high_v)
let overshoot_fall_mv = 1e3*(low_v - trough_v)
print rise_time_ns fall_time_ns overshoot_rise_mv overshoot_fall_mv
wrdata step_wave.txt v(out) v(src)
.endc

.end
