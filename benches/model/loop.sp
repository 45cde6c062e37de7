* jonbuf loop gain at mid-supply
.include cells/jonbuf.spice
.csparam supply = {vdd}

X1 vdd 0 ib inp inn out jonbuf

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vdd ib 10u

* INPUT
VIN src 0 {vdd/2}
RS src inp 1k

* LOOP BREAK
LB out inn 1G
CB probe inn 1
VAC probe 0 dc 0 ac 1

* LOAD
VMID mid 0 {vdd/2}
RL out mid 2k
CL out mid 20p

.control
save out inn
op
ac dec 20 1 1g
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossing when loop_db=0 fall=1
meas ac crossing_phase find loop_deg when loop_db=0 fall=1
let ugf_mhz = 1e-6*crossing
let pm_deg = 180 + crossing_phase
let gain_db = loop_db[0]
print ugf_mhz pm_deg gain_db
.endc

.end
