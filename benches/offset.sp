* jonbuf input offset at three input levels
.include cells/jonbuf.spice
.csparam supply = {vdd}

X1 vdd 0 ib inp out out jonbuf

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vdd ib 10u

* INPUT
VIN src 0 {vdd/2}
RS src inp 1k

* LOAD
VMID mid 0 {vdd/2}
RL out mid 2k
CL out mid 20p

.control
save out inp

* OFFSET AT 0.2 V
alter vin dc = 0.2
op
let offset_low_mv = 1e3*(v(out) - v(inp))
print offset_low_mv

* OFFSET AT MID-SUPPLY
alter vin dc = supply/2
op
let offset_mid_mv = 1e3*(v(out) - v(inp))
print offset_mid_mv

* OFFSET AT VDD - 0.2 V
alter vin dc = supply - 0.2
op
let offset_high_mv = 1e3*(v(out) - v(inp))
print offset_high_mv
.endc

.end
