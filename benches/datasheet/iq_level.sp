* jonbuf supply current across the input range without load
.include cells/jonbuf.spice

X1 vdd 0 ib inp out out jonbuf

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vdd ib 10u

* INPUT
* The input holds 0 V for 5 us, then ramps to VDD in 100 us, slowly enough
* that the current at each level is its settled value.
VIN src 0 pwl(0 0 5u 0 105u {vdd} 106u {vdd})
RS src inp 1k

.control
save src vdd#branch
set wr_singlescale
set wr_vecnames
tran 10n 106u 0 50n
let supply_ua = -1e6*i(vdd)
meas tran supply_min_ua min supply_ua from=5u to=105u
meas tran supply_max_ua max supply_ua from=5u to=105u
meas tran supply_mid_ua find supply_ua at=55u
wrdata iq_level.txt v(src) supply_ua
.endc

.end
