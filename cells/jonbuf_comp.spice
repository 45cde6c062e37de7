* jonbuf_comp
.subckt jonbuf_comp VSS OUT DPB

* CASCODED MILLER CAPACITOR
* The Miller current enters DPB, the source of the cascode XMNC2 that feeds GP,
* so GP is not tied to OUT above the dominant pole and the supply ripple
* that MPO and MNO see does not divide onto OUT.
XCC OUT CZ cap_cmim w=62u l=62u                                ; 5.8 pF
XRZ CZ DPB VSS rppd w=2u l=0.5u                                ; 100 Ohm, small beside 1/gm(XMNC2), since 1.35 kOhm left a loop-gain hump near 90 MHz
.ends
