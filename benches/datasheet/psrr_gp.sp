* jonbuf supply rejection with the Miller capacitor returned to GP
.include cells/jonbuf.spice

* The core as in cells/jonbuf.spice, compensated as it was before the Miller
* capacitor moved into the cascodes' sources: one 5.8 pF capacitor through
* 100 Ohm from OUT to GP, drawn from the kit's devices here, and the P
* cascodes' gates on PCAS itself.
.subckt jonbuf_core_gp VDD VSS IBIAS INP INN OUT
XBIAS VDD VSS IBIAS PTAIL PFOLD PCAS NCAS VSW jonbuf_bias
XINPUT VDD VSS INP INN PTAIL VSW DPA DPB DNA DNB ISW jonbuf_input
XSUM VDD VSS PFOLD PCAS NCAS DPA DPB DNA DNB GP ISW jonbuf_sum
XCC OUT CZ cap_cmim w=62u l=62u
XRZ CZ GP VSS rppd w=2u l=0.5u
XOUT VDD VSS VDD VSS GP OUT IBIAS PFOLD PCAS jonbuf_out
CW1 GP VSS 40f
CW2 OUT VSS 40f
CW3 DPA VSS 20f
CW4 DPB VSS 20f
CW5 DNA VSS 20f
CW6 DNB VSS 20f
CW7 ISW VSS 20f
CW8 PTAIL VSS 20f
CW9 PFOLD VSS 40f
CW10 PCAS VSS 40f
CW11 NCAS VSS 20f
CW12 VSW VSS 20f
CW13 IBIAS VSS 40f
.ends

X1 vdd 0 ib inp out out jonbuf_core_gp

* SUPPLY AND BIAS
VDD vdd 0 dc {vdd} ac 1
IB vdd ib 10u

* INPUT
VIN src 0 {vdd/2}
RS src inp 1k

* LOAD
VMID mid 0 {vdd/2}
RL out mid 2k
CL out mid 20p

.control
save out vdd
set wr_singlescale
set wr_vecnames
ac dec 20 1k 100meg
let psrr_db = db(v(vdd)/v(out))
meas ac psrr_1khz_db find psrr_db at=1k
meas ac psrr_100khz_db find psrr_db at=100k
meas ac psrr_1mhz_db find psrr_db at=1meg
meas ac psrr_10mhz_db find psrr_db at=10meg
meas ac psrr_min_db min psrr_db
wrdata psrr.txt psrr_db
.endc

.end
