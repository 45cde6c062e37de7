* demo
.subckt demo_pair VDD VSS INP INN OUT

* INPUT PAIR
XM1 OUT INN TAIL VSS sg13_lv_nmos w=4u l=1u ng=2      ; output side
XM2 MID INP TAIL VSS
+ sg13_lv_nmos w=4u l=1u ng=2
XMT TAIL BIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* LOAD
xml1 mid mid vdd vdd sg13_lv_pmos w=3u l=1u ng=1
XML2 OUT MID VDD VDD SG13_LV_PMOS W=3U L=1U NG=1

* BIAS
XR1 BIAS VDD VSS rppd w=1u l=10u
CW1 TAIL VSS 10f
.ends

.subckt demo_out VDD VSS IN OUT
XMP OUT IN VDD VDD sg13_lv_pmos w=20u l=0.3u ng=4
XMN OUT BIAS VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
* XMX OUT IN VSS VSS sg13_lv_nmos w=1u l=1u
XMF VSS OUT FS FS sg13_lv_pmos w=5u l=0.5u ng=1       ; well on source
XC OUT CR cap_cmim w=10u l=20u
XRC CR IN VSS rppd w=1u l=2u
CW1 FS VSS 5f
.ends

.subckt demo VDD VSS INP INN OUT
XPAIR VDD VSS INP INN MID demo_pair
XOUT VDD VSS MID OUT demo_out
.ends
