* jonbuf_comp
.subckt jonbuf_comp VSS OUT GP

* MILLER CAPACITOR WITH NULLING RESISTOR
* GN follows GP through the battery's CB, so the whole Miller capacitance
* goes to GP.
XCC OUT CZ cap_cmim w=62u l=62u                                ; 5.8 pF, UGF 16.6 to 19.7 MHz at tt_1v20_27c with gm1 0.61 to 0.67 mS
XRZ CZ GP VSS rppd w=1u l=5u                                   ; 1.35 kOhm, left-half-plane zero
.ends
