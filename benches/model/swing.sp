* jonbuf output swing into 2 kOhm with the input driven to each rail
.include cells/jonbuf.spice
.csparam supply = {vdd}

X1 vdd 0 ib inp out out jonbuf

* SUPPLY AND BIAS
* IB has a supply of its own, so that VDD carries the cell's own current.
VDD vdd 0 {vdd}
VBIAS vb 0 {vdd}
IB vb ib 10u

* INPUT
* Mid-supply to 2 us, VDD from 3 us to 6 us, VSS from 8 us to 11 us
VIN src 0 pwl(0 {vdd/2} 2u {vdd/2} 3u {vdd} 6u {vdd} 8u 0 11u 0)
RS src inp 1k

* LOAD
VMID mid 0 {vdd/2}
RL out mid 2k
CL out mid 20p

.control
save out i(vdd)
tran 2n 11u 0 10n
meas tran supply_current avg i(vdd) from=1u to=2u
meas tran out_high avg v(out) from=5u to=6u
meas tran out_low avg v(out) from=10u to=11u
let iq_ua = -1e6*supply_current
let swing_high_mv = 1e3*(supply - out_high)
let swing_low_mv = 1e3*out_low
print iq_ua swing_high_mv swing_low_mv
.endc

.end
