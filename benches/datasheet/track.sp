* jonbuf tracking error across the input range
.include cells/jonbuf.spice

X1 vdd 0 ib inp out out jonbuf

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vdd ib 10u

* INPUT
* The input holds 0.2 V for 5 us, then ramps to VDD - 0.2 V in 50 us.
VIN src 0 pwl(0 0.2 5u 0.2 55u {vdd - 0.2} 56u {vdd - 0.2})
RS src inp 1k

* LOAD
VMID mid 0 {vdd/2}
RL out mid 2k
CL out mid 20p

.control
save out src
set wr_singlescale
set wr_vecnames
tran 10n 56u 0 20n
let error_v = v(out) - v(src)
meas tran error_max_v max error_v from=5u to=55u
meas tran error_min_v min error_v from=5u to=55u
let error_max_mv = 1e3*error_max_v
let error_min_mv = 1e3*error_min_v
print error_max_mv error_min_mv
wrdata track_error.txt v(src) error_v
.endc

.end
