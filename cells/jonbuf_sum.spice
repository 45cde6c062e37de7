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
* Each fold node gets back the half of the N tail that its N pair device
* draws, and each sink node the tenth that the tail switch leaves out.
XMPK ISW ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2              ; I_N/10 reference, short for a fast ISW node
XMPK1A DNA ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2            ; five units each, I_N/2, low VDSsat
XMPK1B DNA ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XMPK1C DNA ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XMPK1D DNA ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XMPK1E DNA ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XMPK2A DNB ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XMPK2B DNB ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XMPK2C DNB ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XMPK2D DNB ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XMPK2E DNB ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XMPJ1 DPA ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2             ; I_N/10 into each sink node
XMPJ2 DPB ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2

* PMOS CASCODES
XMPC1 XL PCAS DNA VDD sg13_lv_pmos w=136u l=1u ng=8          ; gm/ID 16 at 40 uA, 1 um for output resistance
XMPC2 GP PCAS DNB VDD sg13_lv_pmos w=136u l=1u ng=8

* NMOS CASCODES
XMNC1 XL NCAS DPA VSS sg13_lv_nmos w=192u l=1u ng=16         ; gm/ID 23, low VDSsat, 1 um for output resistance
XMNC2 GP NCAS DPB VSS sg13_lv_nmos w=192u l=1u ng=16

* LOW-VOLTAGE CASCODE MIRROR
XMNS1A DPA XL VSS VSS sg13_lv_nmos w=9u l=3u ng=1            ; 18u in all, gm/ID 7, 54 um2, VGS leaves XMNC1 its VDS
XMNS1B DPA XL VSS VSS sg13_lv_nmos w=9u l=3u ng=1
XMNS2A DPB XL VSS VSS sg13_lv_nmos w=9u l=3u ng=1
XMNS2B DPB XL VSS VSS sg13_lv_nmos w=9u l=3u ng=1
.ends
