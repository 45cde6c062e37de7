* jonbuf recovery from an input held at either rail
.include cells/jonbuf.spice

X1 vdd 0 ib inp out out jonbuf

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vdd ib 10u

* INPUT
* From mid-supply the input goes to 0 V at 0.5 us and returns at 2.5 us, then
* goes to VDD at 5 us and returns at 7 us, each edge 1 ns long.
VIN src 0 dc {vdd/2} pwl(0 {vdd/2} 0.5u {vdd/2} 0.501u 0 2.5u 0 2.501u {vdd/2}
+ 5u {vdd/2} 5.001u {vdd} 7u {vdd} 7.001u {vdd/2})
RS src inp 1k

* LOAD
VMID mid 0 {vdd/2}
RL out mid 2k
CL out mid 20p

.control
save out src
set wr_singlescale
set wr_vecnames

* FINAL VALUE
* The operating point at mid-supply, so a slow tail that is still moving at
* the end of the hold cannot hide in it.
op
let final = v(out)
echo "final $&final" > rail_final.txt

* HOLDS AT EACH RAIL
tran 1n 9.5u 0 2n
wrdata rail_wave.txt v(out) v(src)
.endc

.end
