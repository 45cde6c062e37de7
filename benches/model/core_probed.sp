* jonbuf_core with ammeters on the block pins
* The instances and wire loads of jonbuf_core, with zero-volt sources as
* ammeters on the signal pins of the summing, compensation and output blocks
* and on the output stage's supply. Each block is loaded by its next stage,
* and GP, DPB and DNB are brought out for test currents.
.subckt jonbuf_core_probed VDD VSS IBIAS INP INN OUT GP DPB DNB
XBIAS VDD VSS IBIAS PTAIL PFOLD PCAS NCAS VSW jonbuf_bias
XINPUT VDD VSS INP INN PTAIL VSW DPA DPB DNA DNB ISW jonbuf_input
XSUM VDD VSS PFOLD PCASF NCAS DPA DPB DNA DNB GP_SUM ISW jonbuf_sum
XCOMP VSS OUT_COMP DPB_COMP DNB_COMP PCAS PCASF jonbuf_comp
XOUT VDD VSS VDDO VSS GP_OUT OUT_OUT IBIAS PFOLD PCAS jonbuf_out

* AMMETERS
VSUM GP_SUM GP 0
VCOMPN DPB_COMP DPB 0
VCOMPP DNB_COMP DNB 0
VCOMPOUT OUT_COMP OUT 0
VOUTGP GP_OUT GP 0
VOUTOUT OUT_OUT OUT 0
VOUTVDD VDD VDDO 0

* WIRE LOADS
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
