* jonbuf review, operating point of every MOS device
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
* The inductor closes the loop for the operating point, and the capacitor
* takes the test signal to INN, so its AC current is the input capacitance.
LB out inn 1G
CB probe inn 1
VAC probe 0 dc 0 ac 1

* LOAD
VMID mid 0 {vdd/2}
RL out mid 2k
CL out mid 20p

.control
set altshow
save inp out vdd#branch vac#branch

* OPERATING POINT
op
let vin = v(inp)
let supply_v = supply
let supply_ua = -1e6*i(vdd)
let out_minus_inp_mv = 1e3*(v(out) - v(inp))
print vin supply_v supply_ua out_minus_inp_mv

* EVERY DEVICE
* show lists every instance ngspice holds, so devices added to the cells
* appear here with no change to the deck.
show all : ids vgs vds vdss vth gm gds > devices.txt

* INPUT CAPACITANCE ON INN
ac lin 1 100k 100k
let cinn_ff = 1e15*imag(-i(vac))/(2*pi*real(frequency))
print cinn_ff
.endc

.end
