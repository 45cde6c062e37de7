* jonbuf
.subckt jonbuf VDD VSS IBIAS INP INN OUT
XCORE VDD VSS VDD VSS IBIAS INP INN OUT jonbuf_core
.ends

* The core brings out the output devices' supplies, VDDO and VSSO, which the
* top cell ties to VDD and VSS.
.subckt jonbuf_core VDD VSS VDDO VSSO IBIAS INP INN OUT
XBIAS VDD VSS IBIAS PTAIL PFOLD PCAS NCAS VSW jonbuf_bias
XINPUT VDD VSS INP INN PTAIL VSW DPA DPB DNA DNB ISW jonbuf_input
XSUM VDD VSS PFOLD PCASF NCAS DPA DPB DNA DNB GP ISW jonbuf_sum
XCOMP VSS OUT DPB DNB PCAS PCASF jonbuf_comp
XOUT VDD VSS VDDO VSSO GP OUT IBIAS PFOLD PCAS jonbuf_out

* WIRE LOAD ESTIMATES
* Wires between the drawn blocks, about 0.2 fF per um of Metal3.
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
CW14 PCASF VSS 40f
.ends
