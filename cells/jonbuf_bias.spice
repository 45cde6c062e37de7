* jonbuf_bias
.subckt jonbuf_bias VDD VSS IBIAS PTAIL PFOLD PCAS NCAS VSW

* MASTER DIODE
* The diode and each copy are two units, common-centroid in one row.
XMNBA IBIAS IBIAS VSS VSS sg13_lv_nmos w=3u l=2u ng=1        ; 6u in all, gm/ID 12 at 10 uA, long for matching
XMNBB IBIAS IBIAS VSS VSS sg13_lv_nmos w=3u l=2u ng=1
* Keeps every branch conducting before IBIAS arrives, so no bias node starts stuck at a rail.
XMFL IBIAS VSS VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1        ; floor current, a few hundred nA

* NMOS MIRRORS
XMN1A PTAIL IBIAS VSS VSS sg13_lv_nmos w=3u l=2u ng=1         ; tail reference branch
XMN1B PTAIL IBIAS VSS VSS sg13_lv_nmos w=3u l=2u ng=1
XMN2A PFOLD IBIAS VSS VSS sg13_lv_nmos w=3u l=2u ng=1         ; fold-source reference branch
XMN2B PFOLD IBIAS VSS VSS sg13_lv_nmos w=3u l=2u ng=1
XMN3A PCAS IBIAS VSS VSS sg13_lv_nmos w=3u l=2u ng=1          ; PMOS cascode bias branch, IBIAS/2

* PMOS REFERENCE DIODES
XMPT PTAIL PTAIL VDD VDD sg13_lv_pmos w=30u l=0.5u ng=2       ; tail density, weak inversion
* XMPF and its copy XMP4 are three one-finger units each, alternating in one row.
XMPFA PFOLD PFOLD VDD VDD sg13_lv_pmos w=9.33u l=1u ng=1      ; three 9.33u units, fold-source density, gm/ID 16
XMPFB PFOLD PFOLD VDD VDD sg13_lv_pmos w=9.33u l=1u ng=1
XMPFC PFOLD PFOLD VDD VDD sg13_lv_pmos w=9.33u l=1u ng=1

* PMOS MIRROR
XMP4A NCAS PFOLD VDD VDD sg13_lv_pmos w=9.33u l=1u ng=1       ; NMOS cascode bias branch, IBIAS/3

* CASCODE BIASES
* Each cascode gate is a replica cascode VGS plus a resistor drop, so the fold
* devices keep a fixed VDS while the cascode VGS moves with temperature.
XRPC VDD PCASS VSS rppd w=1u l=116u                            ; 5.5 uA x 30 kOhm, fold-source VSD
XMPCR PCAS PCAS PCASS VDD sg13_lv_pmos w=8.5u l=0.5u ng=1      ; half a finger of MPC, same density
XMNCR NCAS NCAS NCASS VSS sg13_lv_nmos w=8u l=0.5u ng=1        ; two thirds of a finger of MNC, same density
XRNCA NCASS NCTAP1 VSS rppd w=1u l=95u                         ; 3.7 uA x 75 kOhm in three equal segments, sink VDS
XRNCB NCTAP1 NCTAP2 VSS rppd w=1u l=95u
XRNCC NCTAP2 VSS VSS rppd w=1u l=95u

* SWITCH REFERENCE
* VSW sits one pair VSG plus the tail's saturation drop below VDD, so the switch
* takes the tail before the P tail runs out of headroom at the low supply.
XMPW VSWA VSWA VDD VDD sg13_lv_pmos w=15u l=0.5u ng=1          ; pair-device density at the full tail, half the current
XRW VSWA VSW VSS rppd w=1u l=88u                               ; 5.5 uA x 22 kOhm, tail VSDsat plus margin
XMN5A VSW IBIAS VSS VSS sg13_lv_nmos w=3u l=2u ng=1           ; switch reference branch, IBIAS/2
.ends
