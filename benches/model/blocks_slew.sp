* jonbuf first-stage current limit from the Miller current in 0.5 V steps
.include benches/model/core_probed.sp
.csparam supply = {vdd}

X1 vdd 0 ib inp out out gp dpb dnb jonbuf_core_probed

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vdd ib 10u

* INPUT
VBASE base 0 {vdd/2 - 0.25}
VSTEP src base dc 0 pwl(0 0 1u 0 1.001u 0.5 2.5u 0.5 2.501u 0)
RS src inp 1k

* LOAD
VMID mid 0 {vdd/2}
RL out mid 2k
CL out mid 20p

.control
save out i(v.x1.vcompn) i(v.x1.vcompp)
tran 1n 4u 0 2n
let miller = i(v.x1.vcompn) + i(v.x1.vcompp)
meas tran rise_peak_a max miller from=1u to=2u
meas tran fall_peak_a min miller from=2.5u to=3.5u
let i1max_rise_ua = 1e6*rise_peak_a
let i1max_fall_ua = -1e6*fall_peak_a
print i1max_rise_ua i1max_fall_ua
.endc

.end
