* jonbuf supply rejection from 1 kHz to 100 MHz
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
set wr_singlescale
set wr_vecnames
ac dec 20 1k 100meg
let psrr_db = db(v(vdd)/v(out))
meas ac psrr_1khz_db find psrr_db at=1k
meas ac psrr_100khz_db find psrr_db at=100k
meas ac psrr_1mhz_db find psrr_db at=1meg
meas ac psrr_10mhz_db find psrr_db at=10meg
meas ac psrr_min_db min psrr_db
wrdata psrr.txt psrr_db
.endc

.end
