* jonbuf output-stage quiescent current against 27 Iref
.include cells/jonbuf.spice

* The core is used in place of the top cell so that VDDO and VSSO, the output
* devices' own supply pins, can be fed through the ammeters VPO and VNO.
X1 vdd 0 vddo vsso ib inp out out jonbuf_core
VPO vdd vddo 0
VNO vsso 0 0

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
save vpo#branch vno#branch

* SETTLED TRANSIENT
tran 10n 10u 0 50n
meas tran mpo_avg avg i(vpo) from=5u to=10u
meas tran mno_avg avg i(vno) from=5u to=10u
let mpo_ua = 1e6*mpo_avg
let mno_ua = 1e6*mno_avg
let iq_out_ua = (mpo_ua + mno_ua)/2
let iq_error_pct = 100*(iq_out_ua/270 - 1)
print mpo_ua mno_ua iq_out_ua iq_error_pct
.endc

.end
