* jonbuf review, loop gain and the fold and mirror node poles
.include cells/jonbuf.spice
.param level=0.5
.csparam supply = {vdd}

X1 vdd 0 ib inp inn out jonbuf

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vdd ib 10u

* INPUT
* level places the input from 0.2 V (0) through mid-supply (0.5) to VDD - 0.2 V (1).
VIN src 0 {0.2 + level*(vdd - 0.4)}
RS src inp 1k

* LOOP BREAK
LB out inn 1G
CB probe inn 1
VAC probe 0 dc 0 ac 1

* TEST CURRENTS
* Each injects 1 A of AC current into one net of the summing stage in a run of
* its own, and each buffer copies that net's voltage to a top-level node.
IDNA 0 x1.xcore.dna dc 0 ac 0
IDNB 0 x1.xcore.dnb dc 0 ac 0
IDPA 0 x1.xcore.dpa dc 0 ac 0
IDPB 0 x1.xcore.dpb dc 0 ac 0
IXL 0 x1.xcore.xsum.xl dc 0 ac 0
EDNA dna 0 x1.xcore.dna 0 1
EDNB dnb 0 x1.xcore.dnb 0 1
EDPA dpa 0 x1.xcore.dpa 0 1
EDPB dpb 0 x1.xcore.dpb 0 1
EXL xl 0 x1.xcore.xsum.xl 0 1

* LOAD
VMID mid 0 {vdd/2}
RL out mid 2k
CL out mid 20p

.control
save inp out inn dna dnb dpa dpb xl

* LOOP GAIN
op
let vin = v(inp)
let supply_v = supply
print vin supply_v
ac dec 50 1 1g
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg when loop_db=0 fall=1
let a0_db = loop_db[0]
let ugf_mhz = 1e-6*ugf_hz
let pm_deg = 180 + phase_deg
print a0_db ugf_mhz pm_deg
set ugf = "$&ugf_mhz"

* NODE CONDUCTANCE
* Vectors made in the const plot stay visible from the AC plots below.
setplot const
let dna_g_us = 1e6*(@n.x1.xcore.xsum.xmpc1.nsg13_lv_pmos[gm] + @n.x1.xcore.xsum.xmpc1.nsg13_lv_pmos[gmb])
let dnb_g_us = 1e6*(@n.x1.xcore.xsum.xmpc2.nsg13_lv_pmos[gm] + @n.x1.xcore.xsum.xmpc2.nsg13_lv_pmos[gmb])
let dpa_g_us = 1e6*(@n.x1.xcore.xsum.xmnc1.nsg13_lv_nmos[gm] + @n.x1.xcore.xsum.xmnc1.nsg13_lv_nmos[gmb])
let dpb_g_us = 1e6*(@n.x1.xcore.xsum.xmnc2.nsg13_lv_nmos[gm] + @n.x1.xcore.xsum.xmnc2.nsg13_lv_nmos[gmb])
let xl_g_us = 1e6*(@n.x1.xcore.xsum.xmns1a.nsg13_lv_nmos[gm] + @n.x1.xcore.xsum.xmns1b.nsg13_lv_nmos[gm])
print dna_g_us dnb_g_us dpa_g_us dpb_g_us xl_g_us

* NODE CAPACITANCE
* The imaginary part of a net's admittance is read at 1 GHz, because below
* about 100 MHz the open loop couples back into these nets and makes it negative.
* INN is held, so the loop stays open.
alter vac acmag = 0
foreach net dna dnb dpa dpb xl
  alter i$net acmag = 1
  ac lin 1 1g 1g
  let {$net}_c_ff = 1e15*imag(1/v($net))/(2*pi*real(frequency))
  let {$net}_pole_mhz = {$net}_g_us/(2*pi*{$net}_c_ff)*1e3
  let {$net}_pole_ratio = {$net}_pole_mhz/$ugf
  print {$net}_c_ff {$net}_pole_mhz {$net}_pole_ratio
  alter i$net acmag = 0
end
.endc

.end
