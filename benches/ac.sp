* jonbuf loop gain across the input range
.include cells/jonbuf.spice
.csparam supply = {vdd}
.param rline=1m
.param cload=20p

X1 vdd 0 ib inp inn out jonbuf

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vdd ib 10u

* INPUT
VIN src 0 {vdd/2}
RS src inp 1k

* SENSE LINE
* A row may set rline to the resistance of a sense line, with the load and
* the feedback tap at its far end. The line is four RC pi sections whose
* capacitance scales with rline, so it vanishes with the default 1 mOhm.
* Metal3/Metal4 at 0.088 Ohm/sq (libs.tech/parasitics/itf/sg13g2_typ.itf), 0.2 um wide and 0.2 fF/um: 150 Ohm is 341 um and 68 fF.
.param cline_per_ohm = {0.2e-15*0.2/0.088}
.param cline = {rline*cline_per_ohm}
RLINE1 out line1 {rline/4}
RLINE2 line1 line2 {rline/4}
RLINE3 line2 line3 {rline/4}
RLINE4 line3 far {rline/4}
CLINE0 out 0 {cline/8}
CLINE1 line1 0 {cline/4}
CLINE2 line2 0 {cline/4}
CLINE3 line3 0 {cline/4}
CLINE4 far 0 {cline/8}

* LOOP BREAK
* The inductor closes the loop for the operating point, and the capacitor
* takes the test signal to INN above a few microhertz.
LB far inn 1G
CB probe inn 1
VAC probe 0 dc 0 ac 1

* LOAD
* The datasheet's sense-line table sets cload to other far-end capacitances.
VMID mid 0 {vdd/2}
RL far mid 2k
CL far mid {cload}

.control
save out far inn
set wr_singlescale
set wr_vecnames

* SWEEP STATE
* Vectors made in the const plot live across the analyses of the loop.
setplot const
let high = supply - 0.2
let level = supply/2
let index = -1
let done = 0
let out_dc = 0
let gain_step = 0
let phase_low = 0
echo "supply $&supply" > ac_steps.txt

* INPUT SWEEP
* The mid-supply point runs first, then 0.2 V to VDD - 0.2 V in 50 mV steps.
* Each point writes its loop gain, ac_loop_mid.txt and ac_loop_0.txt,
* ac_loop_1.txt and so on in the order of the step lines, so that
* scripts/measure/ac.py finds every 0 dB crossing and not the first alone.
* The meas lines give the first crossing, which ac.py checks against its own.
while done = 0
  if index >= 0
    let level = 0.2 + 0.05*index
    if level > high - 1e-6
      let level = high
      let done = 1
    end
  end

  alter vin dc = level
  op
  let out_dc = v(far)

  ac dec 20 1 1g
  let loop = -v(far)/v(inn)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let gain_step = loop_db[0]
  let phase_low = loop_deg[0]
  meas ac ugf_step when loop_db=0 fall=1
  meas ac phase_step find loop_deg when loop_db=0 fall=1

  if index < 0
    echo "mid $&level $&out_dc $&gain_step $&phase_low $&ugf_step $&phase_step" >> ac_steps.txt
    wrdata ac_loop_mid.txt loop_db loop_deg
  else
    echo "step $&level $&out_dc $&gain_step $&phase_low $&ugf_step $&phase_step" >> ac_steps.txt
    wrdata ac_loop_{$&index}.txt loop_db loop_deg
  end
  let index = index + 1
end
.endc

.end
