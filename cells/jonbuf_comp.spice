* jonbuf_comp
.subckt jonbuf_comp VSS OUT GP GN

* MILLER CAPACITORS WITH NULLING RESISTORS
XCP OUT CPR cap_cmim w=44u l=44u                               ; 2.9 pF, half of the Miller total
XRP CPR GP VSS rppd w=1u l=5u                                  ; 1.35 kOhm, puts the zero in the left half plane, near 45 MHz by hand
XCN OUT CNR cap_cmim w=44u l=44u
XRN CNR GN VSS rppd w=1u l=5u

* WIRE LOAD ESTIMATES
CW1 CPR VSS 20f
CW2 CNR VSS 20f
.ends
