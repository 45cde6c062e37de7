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
* Steals the P tail once the common mode is above VSW. Four fifths of the
* stolen current go straight into the sink nodes, where the P pair's drain
* current was, and one fifth sets the N tail, so the sinks keep their current
* without a copy from VDD.
XMSWA DPA VSW SP SP sg13_lv_pmos w=40u l=0.5u ng=4            ; two fifths into DPA, same density as the pair
XMSWB DPB VSW SP SP sg13_lv_pmos w=40u l=0.5u ng=4            ; two fifths into DPB
XMSWM SWD VSW SP SP sg13_lv_pmos w=20u l=0.5u ng=2            ; one fifth, the N tail reference
XMNMA SWD SWD VSS VSS sg13_lv_nmos w=12.5u l=1u ng=1       ; N tail mirror input, two units, 1 um against DIBL at 105 C
XMNMB SWD SWD VSS VSS sg13_lv_nmos w=12.5u l=1u ng=1

* SWITCH COMPENSATION COPY
* Returns a tenth of the N tail to the summing stage, which hands half of it
* to each fold node five times over and one tenth to each sink node.
XMNK ISW SWD VSS VSS sg13_lv_nmos w=12.5u l=1u ng=1       ; I_N/10

* N PAIR AND TAIL
XMNTA SN SWD VSS VSS sg13_lv_nmos w=12.5u l=1u ng=1         ; five times the reference, ten units
XMNTB SN SWD VSS VSS sg13_lv_nmos w=12.5u l=1u ng=1
XMNTC SN SWD VSS VSS sg13_lv_nmos w=12.5u l=1u ng=1
XMNTD SN SWD VSS VSS sg13_lv_nmos w=12.5u l=1u ng=1
XMNTE SN SWD VSS VSS sg13_lv_nmos w=12.5u l=1u ng=1
XMNTF SN SWD VSS VSS sg13_lv_nmos w=12.5u l=1u ng=1
XMNTG SN SWD VSS VSS sg13_lv_nmos w=12.5u l=1u ng=1
XMNTH SN SWD VSS VSS sg13_lv_nmos w=12.5u l=1u ng=1
XMNTI SN SWD VSS VSS sg13_lv_nmos w=12.5u l=1u ng=1
XMNTJ SN SWD VSS VSS sg13_lv_nmos w=12.5u l=1u ng=1
XMN1A DNA INN SN VSS sg13_lv_nmos w=14u l=1u ng=2             ; 56u in all, IC 0.25, area for offset
XMN1B DNA INN SN VSS sg13_lv_nmos w=14u l=1u ng=2
XMN1C DNA INN SN VSS sg13_lv_nmos w=14u l=1u ng=2
XMN1D DNA INN SN VSS sg13_lv_nmos w=14u l=1u ng=2
XMN2A DNB INP SN VSS sg13_lv_nmos w=14u l=1u ng=2
XMN2B DNB INP SN VSS sg13_lv_nmos w=14u l=1u ng=2
XMN2C DNB INP SN VSS sg13_lv_nmos w=14u l=1u ng=2
XMN2D DNB INP SN VSS sg13_lv_nmos w=14u l=1u ng=2
.ends
