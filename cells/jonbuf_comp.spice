* jonbuf_comp
.subckt jonbuf_comp VSS OUT GP GN

* MILLER CAPACITORS WITH NULLING RESISTORS
XCP OUT CPR cap_cmim w=48u l=48u                               ; 3.6 pF, half of the Miller total
XRP CPR GP VSS rppd w=1u l=2u                                  ; moves the zero into the left half plane
XCN OUT CNR cap_cmim w=48u l=48u
XRN CNR GN VSS rppd w=1u l=2u

* WIRE LOAD ESTIMATES
CW1 CPR VSS 20f
CW2 CNR VSS 20f
.ends
