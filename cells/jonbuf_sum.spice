* jonbuf_sum
.subckt jonbuf_sum VDD VSS PFOLD PCAS NCAS DPA DPB DNA DNB GP ISW

* PMOS FOLD SOURCES
XMPS1 DNA PFOLD VDD VDD sg13_lv_pmos w=100u l=1u ng=10       ; 40 uA, gm/ID 16, low VDSsat, area for offset
XMPS2 DNB PFOLD VDD VDD sg13_lv_pmos w=100u l=1u ng=10

* SWITCH COMPENSATION
* Each fold node gets back the half of the N tail that its N pair device draws.
XMPK ISW ISW VDD VDD sg13_lv_pmos w=20u l=1u ng=2              ; I_N/4 reference, short for a fast ISW node
XMPK1 DNA ISW VDD VDD sg13_lv_pmos w=40u l=1u ng=4             ; I_N/2, low VDSsat, 40 um2 for offset
XMPK2 DNB ISW VDD VDD sg13_lv_pmos w=40u l=1u ng=4
* The same half of the N tail goes into each sink node, so the sinks carry the
* branch plus half the tail at every input level and the mirror keeps its headroom.
XMPJ1 DPA ISW VDD VDD sg13_lv_pmos w=40u l=1u ng=4             ; I_N/2 into the sink node, sized like XMPK1
XMPJ2 DPB ISW VDD VDD sg13_lv_pmos w=40u l=1u ng=4

* PMOS CASCODES
XMPC1 XL PCAS DNA VDD sg13_lv_pmos w=68u l=0.5u ng=4         ; gm/ID 16 at 40 uA
XMPC2 GP PCAS DNB VDD sg13_lv_pmos w=68u l=0.5u ng=4

* NMOS CASCODES
XMNC1 XL NCAS DPA VSS sg13_lv_nmos w=96u l=0.5u ng=8         ; gm/ID 23, low VDSsat for the mirror
XMNC2 GP NCAS DPB VSS sg13_lv_nmos w=96u l=0.5u ng=8

* LOW-VOLTAGE CASCODE MIRROR
XMNS1 DPA XL VSS VSS sg13_lv_nmos w=24u l=3u ng=2            ; gm/ID 8, 72 um2 for offset
XMNS2 DPB XL VSS VSS sg13_lv_nmos w=24u l=3u ng=2

* WIRE LOAD ESTIMATES
CW1 DNA VSS 40f
CW2 DNB VSS 40f
CW3 DPA VSS 40f
CW4 DPB VSS 40f
CW5 XL VSS 30f
CW6 GP VSS 30f
CW8 ISW VSS 20f
.ends
