* jonbuf_out
.subckt jonbuf_out VDD VSS GP GN OUT VBN VBP

* OUTPUT DEVICES
XMPO OUT GP VDD VDD sg13_lv_pmos w=400u l=0.3u ng=54          ; 270 uA at gm/ID 19, VSG near 0.42 V
XMNO OUT GN VSS VSS sg13_lv_nmos w=30u l=0.2u ng=27           ; 270 uA at gm/ID 13, VGS near 0.44 V

* FLOATING BATTERY
* Carries the summing branch between GP and GN; each side follows its replica gate.
XMBN GP VBN GN VSS sg13_lv_nmos w=36u l=1u ng=4               ; 20 uA, half the branch, weak inversion
XMBP GN VBP GP GP sg13_lv_pmos w=40u l=0.5u ng=4              ; 20 uA, weak inversion, well on source

* N REPLICA STACK, 10 UA SOURCED INTO VBN
XMBNR VBN VBN RN VSS sg13_lv_nmos w=18u l=1u ng=2              ; two fingers of MBN, 1/2
XMNOR RN RN VSS VSS sg13_lv_nmos w=1.11u l=0.2u ng=1           ; one finger of MNO, 1/27

* P REPLICA STACK, 10 UA SUNK FROM VBP
XMPOR RP RP VDD VDD sg13_lv_pmos w=14.8u l=0.3u ng=2           ; two fingers of MPO, 1/27
XMBPR VBP VBP RP RP sg13_lv_pmos w=20u l=0.5u ng=2             ; two fingers of MBP, 1/2

* WIRE LOAD ESTIMATES
CW1 OUT VSS 100f
CW2 VBN VSS 20f
CW3 VBP VSS 20f
CW4 GP VSS 50f
CW5 GN VSS 30f
.ends
