* jonbuf
.subckt jonbuf VDD VSS IBIAS INP INN OUT
XBIAS VDD VSS IBIAS PTAIL PFOLD PCAS NCAS VSW VBN VBP jonbuf_bias
XINPUT VDD VSS INP INN PTAIL VSW DPA DPB DNA DNB ISW jonbuf_input
XSUM VDD VSS PFOLD PCAS NCAS DPA DPB DNA DNB GP GN ISW jonbuf_sum
XCOMP VSS OUT GP GN jonbuf_comp
XOUT VDD VSS GP GN OUT VBN VBP jonbuf_out
.ends
