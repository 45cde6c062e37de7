* jonbuf quiescent supply current
.include cells/jonbuf.spice
.csparam supply = {vdd}

X1 vdd 0 ib inp out out jonbuf

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vdd ib 10u

* INPUT
VIN src 0 {vdd/2}
RS src inp 1k

* LOAD
VMID mid 0 {vdd/2}
RL out mid 2k
CL out mid 20p

.control
save vdd#branch

* SUPPLY CURRENT
* The current is averaged over a settled transient rather than read from
* the operating point, which can fall back to a transient of its own.
tran 10n 10u 0 50n
meas tran supply_avg avg i(vdd) from=5u to=10u
let iq_ua = -1e6*supply_avg
print iq_ua

* INPUT NEAR VDD WITHOUT LOAD
* The load is lifted by altering RL to the 1 TOhm of rshunt and CL to zero.
alter vin dc = supply - 0.2
alter rl resistance = 1e12
alter cl capacitance = 0
tran 10n 10u 0 50n
meas tran supply_high_avg avg i(vdd) from=5u to=10u
let iq_high_ua = -1e6*supply_high_avg
print iq_high_ua
.endc

.end
