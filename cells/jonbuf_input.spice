* jonbuf_input
.subckt jonbuf_input VDD VSS INP INN PTAIL VSW DPA DPB DNA DNB ISW

* P PAIR AND TAIL
* Each pair device is four common-centroid units in the layout.
XMPT SP PTAIL VDD VDD sg13_lv_pmos w=150u l=0.5u ng=10        ; 60 uA, weak inversion, VSDsat near 0.1 V
XMP1A DPA INN SP SP sg13_lv_pmos w=25u l=0.5u ng=2            ; 100u in all, IC 0.25, well tied to source
XMP1B DPA INN SP SP sg13_lv_pmos w=25u l=0.5u ng=2
XMP1C DPA INN SP SP sg13_lv_pmos w=25u l=0.5u ng=2
XMP1D DPA INN SP SP sg13_lv_pmos w=25u l=0.5u ng=2
XMP2A DPB INP SP SP sg13_lv_pmos w=25u l=0.5u ng=2
XMP2B DPB INP SP SP sg13_lv_pmos w=25u l=0.5u ng=2
XMP2C DPB INP SP SP sg13_lv_pmos w=25u l=0.5u ng=2
XMP2D DPB INP SP SP sg13_lv_pmos w=25u l=0.5u ng=2

* TAIL SWITCH
* Steals the P tail into the N tail mirror once the common mode is above VSW.
XMSW SWD VSW SP SP sg13_lv_pmos w=100u l=0.5u ng=8            ; same density as the pair
XMNMA SWD SWD VSS VSS sg13_lv_nmos w=25u l=1u ng=2        ; N tail mirror input, 100u in all, 1 um against DIBL at 105 C
XMNMB SWD SWD VSS VSS sg13_lv_nmos w=25u l=1u ng=2
XMNMC SWD SWD VSS VSS sg13_lv_nmos w=25u l=1u ng=2
XMNMD SWD SWD VSS VSS sg13_lv_nmos w=25u l=1u ng=2

* SWITCH COMPENSATION COPY
* Returns a quarter of the switched current to the summing stage, so the summing
* branch and the class-AB bias stay constant while the N pair takes its share.
XMNK ISW SWD VSS VSS sg13_lv_nmos w=25u l=1u ng=2         ; 1/4 of the N tail

* N PAIR AND TAIL
XMNTA SN SWD VSS VSS sg13_lv_nmos w=25u l=1u ng=2         ; 1:1 copy of the switched current, 100u in all
XMNTB SN SWD VSS VSS sg13_lv_nmos w=25u l=1u ng=2
XMNTC SN SWD VSS VSS sg13_lv_nmos w=25u l=1u ng=2
XMNTD SN SWD VSS VSS sg13_lv_nmos w=25u l=1u ng=2
XMN1A DNA INN SN VSS sg13_lv_nmos w=14u l=1u ng=2             ; 56u in all, IC 0.25, area for offset
XMN1B DNA INN SN VSS sg13_lv_nmos w=14u l=1u ng=2
XMN1C DNA INN SN VSS sg13_lv_nmos w=14u l=1u ng=2
XMN1D DNA INN SN VSS sg13_lv_nmos w=14u l=1u ng=2
XMN2A DNB INP SN VSS sg13_lv_nmos w=14u l=1u ng=2
XMN2B DNB INP SN VSS sg13_lv_nmos w=14u l=1u ng=2
XMN2C DNB INP SN VSS sg13_lv_nmos w=14u l=1u ng=2
XMN2D DNB INP SN VSS sg13_lv_nmos w=14u l=1u ng=2
.ends
