* jonbuf_sum
.subckt jonbuf_sum VDD VSS PFOLD PCAS NCAS DPA DPB DNA DNB GP ISW

* PMOS FOLD SOURCES
* Each fold source is five units, interdigitated in the layout.
XMPS1A DNA PFOLD VDD VDD sg13_lv_pmos w=20u l=1u ng=2        ; 100u in all, 40 uA, gm/ID 16, low VDSsat, area for offset
XMPS1B DNA PFOLD VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XMPS1C DNA PFOLD VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XMPS1D DNA PFOLD VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XMPS1E DNA PFOLD VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XMPS2A DNB PFOLD VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XMPS2B DNB PFOLD VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XMPS2C DNB PFOLD VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XMPS2D DNB PFOLD VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XMPS2E DNB PFOLD VDD VDD sg13_lv_pmos w=20u l=1u ng=2

* SWITCH COMPENSATION
* Each fold node gets back the half of the N tail that its N pair device draws.
XMPK ISW ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2              ; I_N/4 reference, short for a fast ISW node
XMPK1A DNA ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2            ; 40u in all, I_N/2, low VDSsat, 40 um2 for offset
XMPK1B DNA ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XMPK2A DNB ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XMPK2B DNB ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2
* The same half of the N tail goes into each sink node, so the sinks carry the
* branch plus half the tail at every input level and the mirror keeps its headroom.
XMPJ1A DPA ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2            ; I_N/2 into the sink node, sized like XMPK1
XMPJ1B DPA ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XMPJ2A DPB ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XMPJ2B DPB ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2

* PMOS CASCODES
XMPC1 XL PCAS DNA VDD sg13_lv_pmos w=68u l=0.5u ng=4         ; gm/ID 16 at 40 uA
XMPC2 GP PCAS DNB VDD sg13_lv_pmos w=68u l=0.5u ng=4

* NMOS CASCODES
XMNC1 XL NCAS DPA VSS sg13_lv_nmos w=96u l=0.5u ng=8         ; gm/ID 23, low VDSsat for the mirror
XMNC2 GP NCAS DPB VSS sg13_lv_nmos w=96u l=0.5u ng=8

* LOW-VOLTAGE CASCODE MIRROR
XMNS1A DPA XL VSS VSS sg13_lv_nmos w=12u l=3u ng=1           ; 24u in all, gm/ID 8, 72 um2 for offset
XMNS1B DPA XL VSS VSS sg13_lv_nmos w=12u l=3u ng=1
XMNS2A DPB XL VSS VSS sg13_lv_nmos w=12u l=3u ng=1
XMNS2B DPB XL VSS VSS sg13_lv_nmos w=12u l=3u ng=1
.ends
