* jonbuf_bias
.subckt jonbuf_bias VDD VSS IBIAS PTAIL PFOLD PCAS NCAS VSW

* MASTER DIODE
XMNB IBIAS IBIAS VSS VSS sg13_lv_nmos w=6u l=2u ng=1         ; gm/ID 12 at 10 uA, long for matching
* Keeps every branch conducting before IBIAS arrives, so no bias node starts stuck at a rail.
XMFL IBIAS VSS VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1        ; floor current, a few hundred nA

* NMOS MIRRORS, ONE IBIAS EACH
XMN1 PTAIL IBIAS VSS VSS sg13_lv_nmos w=6u l=2u ng=1          ; tail reference branch
XMN2 PFOLD IBIAS VSS VSS sg13_lv_nmos w=6u l=2u ng=1          ; fold-source reference branch
XMN3 PCAS IBIAS VSS VSS sg13_lv_nmos w=6u l=2u ng=1           ; PMOS cascode bias branch

* PMOS REFERENCE DIODES
XMPT PTAIL PTAIL VDD VDD sg13_lv_pmos w=30u l=0.5u ng=2       ; tail density, weak inversion
XMPF PFOLD PFOLD VDD VDD sg13_lv_pmos w=28u l=1u ng=3         ; fold-source density, gm/ID 16

* PMOS MIRRORS, ONE IBIAS EACH
XMP4 NCAS PFOLD VDD VDD sg13_lv_pmos w=28u l=1u ng=3          ; NMOS cascode bias branch

* CASCODE BIASES
* Each cascode gate is a replica cascode VGS plus a resistor drop, so the fold
* devices keep a fixed VDS while the cascode VGS moves with temperature.
XRPC VDD PCASS VSS rppd w=1u l=58u                             ; 11 uA x 15 kOhm, fold-source VSD
XMPCR PCAS PCAS PCASS VDD sg13_lv_pmos w=17u l=0.5u ng=1       ; one finger of MPC, same density
XMNCR NCAS NCAS NCASS VSS sg13_lv_nmos w=24u l=0.5u ng=2       ; two fingers of MNC, same density
XRNC NCASS VSS VSS rppd w=1u l=95u                             ; 11 uA x 25 kOhm, sink VDS

* SWITCH REFERENCE
* VSW sits one pair VSG plus the tail's saturation drop below VDD, so the switch
* takes the tail before the P tail runs out of headroom at the low supply.
XMPW VSWA VSWA VDD VDD sg13_lv_pmos w=30u l=0.5u ng=3          ; pair-device density at the full tail
XRW VSWA VSW VSS rppd w=1u l=44u                               ; 11 uA x 11 kOhm, tail VSDsat plus margin
XMN5 VSW IBIAS VSS VSS sg13_lv_nmos w=6u l=2u ng=1            ; switch reference branch

* WIRE LOAD ESTIMATES
CW1 PTAIL VSS 20f
CW2 PFOLD VSS 40f
CW3 PCAS VSS 20f
CW4 NCAS VSS 20f
CW7 PCASS VSS 10f
CW8 NCASS VSS 10f
CW5 VSW VSS 10f
CW6 VSWA VSS 10f
.ends
