* jonbuf
.subckt jonbuf VDD VSS IBIAS INP INN OUT
XCORE VDD VSS VDD VSS IBIAS INP INN OUT jonbuf_core
.ends

* The core brings out the output devices' supplies, VDDO and VSSO, which the
* top cell ties to VDD and VSS.
.subckt jonbuf_core VDD VSS VDDO VSSO IBIAS INP INN OUT
XBIAS VDD VSS IBIAS PTAIL PFOLD PCAS NCAS VSW jonbuf_bias
XINPUT VDD VSS INP INN PTAIL VSW DPA DPB DNA DNB ISW jonbuf_input
XSUM VDD VSS PFOLD PCAS NCAS DPA DPB DNA DNB GP ISW jonbuf_sum
XCOMP VSS OUT GP jonbuf_comp
XOUT VDD VSS VDDO VSSO GP OUT IBIAS PFOLD PCAS jonbuf_out
.ends
