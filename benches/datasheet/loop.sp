* jonbuf loop gain at three input levels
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
* The inductor closes the loop for the operating point, and the capacitor
* takes the test signal to INN above a few microhertz.
LB out inn 1G
CB probe inn 1
VAC probe 0 dc 0 ac 1

* LOAD
VMID mid 0 {vdd/2}
RL out mid 2k
CL out mid 20p

.control
save out inn
set wr_singlescale
set wr_vecnames

* INPUT LEVELS
setplot const
let low = 0.2
let mid = supply/2
let high = supply - 0.2

* SWEEPS
foreach side low mid high
  let level = $side
  alter vin dc = level
  ac dec 20 1 1g
  let loop_db = db(-v(out)/v(inn))
  let loop_deg = 180/pi*cph(-v(out)/v(inn))
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac phase_ugf_deg find loop_deg when loop_db=0 fall=1
  let gain_db = loop_db[0]
  let ugf_mhz = ugf_hz/1e6
  let pm_deg = 180 + phase_ugf_deg
  echo "gain_{$side}_db = $&gain_db"
  echo "ugf_{$side}_mhz = $&ugf_mhz"
  echo "pm_{$side}_deg = $&pm_deg"
  wrdata loop_{$side}.txt loop_db loop_deg
end
.endc

.end
