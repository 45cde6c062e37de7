* jonbuf start-up from supply and bias ramps
.include cells/jonbuf.spice
.param supply_rise=1u late=0

X1 vdd 0 ib inp out out jonbuf

* SUPPLY AND BIAS
* The dc values give the operating point at the final conditions, and the
* ramps drive the transients. IB ramps with the supply, and IBLATE takes
* its place when late = 1, reaching 10 uA 5 us after the supply is up.
VDD vdd 0 dc {vdd} pwl(0 0 {supply_rise} {vdd})
IB vdd ib dc {10u*(1 - late)} pwl(0 0 {supply_rise} {10u*(1 - late)})
IBLATE vdd ib dc {10u*late} pwl(0 0 6u 0 7u {10u*late})

* INPUT
* The input follows the supply at 0.2 V below it, and is zero until the
* supply passes 0.2 V, in every case.
BIN src 0 v = max(v(vdd) - 0.2, 0)
RS src inp 1k

* LOAD
VMID mid 0 {vdd/2}
RL out mid 2k
CL out mid 20p

.control
save out inp vdd#branch
set wr_singlescale
set wr_vecnames

* REFERENCE CURRENT
setplot const
let reference = 0
op
let reference = -i(vdd)
echo "reference $&reference" > startup_cases.txt

* SUPPLY AND BIAS TOGETHER IN 1 US
tran 5n 11u 0 5n
let supply_current = -i(vdd)
wrdata startup_ramp.txt v(out) v(inp) supply_current
echo "ramp 1e-6" >> startup_cases.txt

* SUPPLY AND BIAS TOGETHER IN 1 MS
* The step limit is coarse because the ramp is slow, and the circuit
* follows it.
alterparam supply_rise=1m
reset
tran 100n 1.011m 0 100n
let supply_current = -i(vdd)
wrdata startup_slow.txt v(out) v(inp) supply_current
echo "slow 1e-3" >> startup_cases.txt

* BIAS 5 US AFTER THE SUPPLY
alterparam supply_rise=1u
alterparam late=1
reset
tran 5n 17u 0 5n
let supply_current = -i(vdd)
wrdata startup_late_bias.txt v(out) v(inp) supply_current
echo "late_bias 7e-6" >> startup_cases.txt
.endc

.end
