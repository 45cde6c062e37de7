* jonbuf model loop gain at mid-supply
.include jonbuf_model.spice
.csparam supply = {vdd}

* SPARSE loses this loop-break solution once the model's rail limits are in,
* so the model runs on KLU.
.options klu

N1 vdd 0 ib inp inn out jonbuf_model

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
pre_osdi jonbuf.osdi
save out inn
op

* The model counts the card entries that were left at their defaults.
let defaulted = @n1[defaulted]
print defaulted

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
