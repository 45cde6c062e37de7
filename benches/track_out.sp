* jonbuf tracking error over a slow input ramp, jonbuf_out drawn
.include cells/jonbuf_bias.spice
.include cells/jonbuf_input.spice
.include cells/jonbuf_sum.spice
.include cells/jonbuf_comp.spice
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
tran 10n 56u 0 20n
let error = abs(v(out) - v(src))
meas tran error_max max error from=5u to=55u
let error_mv = 1e3*error_max
print error_mv
.endc

.end
