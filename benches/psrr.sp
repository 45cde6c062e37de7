* jonbuf supply rejection at 1 kHz, 1 MHz and 10 MHz
.include cells/jonbuf.spice

X1 vdd 0 ib inp out out jonbuf

* SUPPLY AND BIAS
VDD vdd 0 dc {vdd} ac 1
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
ac dec 10 1k 10meg
let rejection = db(v(vdd)/v(out))
meas ac psrr_db find rejection at=1k
meas ac psrr_1mhz_db find rejection at=1meg
meas ac psrr_10mhz_db find rejection at=10meg
.endc

.end
