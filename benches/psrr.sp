* jonbuf supply rejection at 1 kHz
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
ac lin 1 1k 1k
let psrr_db = db(v(vdd)/v(out))
print psrr_db
.endc

.end
