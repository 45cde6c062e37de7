* jonbuf_input
.subckt jonbuf_input VDD VSS INP INN PTAIL VSW DPA DPB DNA DNB ISW

* P PAIR AND TAIL
XMPT SP PTAIL VDD VDD sg13_lv_pmos w=150u l=0.5u ng=10        ; 60 uA, weak inversion, VSDsat near 0.1 V
XMP1 DPA INN SP SP sg13_lv_pmos w=100u l=0.5u ng=10           ; IC 0.25, well tied to source
XMP2 DPB INP SP SP sg13_lv_pmos w=100u l=0.5u ng=10

* TAIL SWITCH
* Steals the P tail into the N tail mirror once the common mode is above VSW.
XMSW SWD VSW SP SP sg13_lv_pmos w=100u l=0.5u ng=10           ; same density as the pair
XMNM SWD SWD VSS VSS sg13_lv_nmos w=100u l=1u ng=8           ; N tail mirror input, 1 um against DIBL at 105 C

* SWITCH COMPENSATION COPY
* Returns a quarter of the switched current to the summing stage, so the summing
* branch and the class-AB bias stay constant while the N pair takes its share.
XMNK ISW SWD VSS VSS sg13_lv_nmos w=25u l=1u ng=2          ; 1/4 of the N tail

* N PAIR AND TAIL
XMNT SN SWD VSS VSS sg13_lv_nmos w=100u l=1u ng=8            ; 1:1 copy of the switched current
XMN1 DNA INN SN VSS sg13_lv_nmos w=56u l=1u ng=8              ; IC 0.25, area for offset
XMN2 DNB INP SN VSS sg13_lv_nmos w=56u l=1u ng=8

* WIRE LOAD ESTIMATES
CW1 SP VSS 30f
CW2 SN VSS 30f
CW3 SWD VSS 20f
.ends
