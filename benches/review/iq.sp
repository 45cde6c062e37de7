* jonbuf review, supply and output-stage current
.include cells/jonbuf.spice
.param level=0.5
.csparam supply = {vdd}

* The core takes the top cell's place so that the output devices' supplies
* VDDO and VSSO run through the ammeters VPO and VNO.
X1 vdd 0 vddo vsso ib inp out out jonbuf_core
VPO vdd vddo 0
VNO vsso 0 0

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vdd ib 10u

* INPUT
* level places the input from 0.2 V (0) through mid-supply (0.5) to VDD - 0.2 V (1).
VIN src 0 {0.2 + level*(vdd - 0.4)}
RS src inp 1k

* LOAD
VMID mid 0 {vdd/2}
RL out mid 2k
CL out mid 20p

.control
save inp out vdd#branch vpo#branch vno#branch

* SETTLED TRANSIENT
* Currents are averaged over a settled transient, because a failed operating
* point falls back to a transient of its own without an error. VPO hangs
* from vdd, so VDD's current includes VDDO's.
tran 10n 10u 0 50n
meas tran supply_avg avg i(vdd) from=5u to=10u
meas tran mpo_avg avg i(vpo) from=5u to=10u
meas tran mno_avg avg i(vno) from=5u to=10u
meas tran out_avg avg v(out) from=5u to=10u
meas tran inp_avg avg v(inp) from=5u to=10u
let vin = inp_avg
let supply_v = supply
let supply_ua = -1e6*supply_avg
let mpo_ua = 1e6*abs(mpo_avg)
let mno_ua = 1e6*abs(mno_avg)
let out_minus_inp_mv = 1e3*(out_avg - inp_avg)
print vin supply_v supply_ua mpo_ua mno_ua out_minus_inp_mv
.endc

.end
