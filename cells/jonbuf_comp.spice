* jonbuf_comp
.subckt jonbuf_comp VSS OUT DPB DNB PCAS PCASF

* SPLIT MILLER CAPACITOR
* One half enters DPB under XMNC2 and the other DNB under XMPC2, so a rising
* edge's Miller current starves one cascode and feeds the other, and the
* local loop through GP keeps its gain on both edges.
XCCN OUT CZN cap_cmim w=46.2u l=46.2u                          ; 3.2 pF, 6.4 pF in all for the sense-line margin
XRZN CZN DPB VSS rppd w=2u l=1.3u                              ; 200 Ohm, above 500 Ohm the step to the top rings
XCCP OUT CZP cap_cmim w=46.2u l=46.2u                          ; 3.2 pF
XRZP CZP DNB VSS rppd w=1u l=5.5u                              ; 1.5 kOhm, zero at 33 MHz against the DNB pole that XCCP makes

* P CASCODE GATE FILTER
* PCAS hangs from VDD, so DNB would follow a supply ripple into XCCP.
* XMPC1 and XMPC2 take PCAS through a 270 kHz low-pass to VSS instead.
XRFA PCAS RFA VSS rppd w=0.5u l=96u                            ; 200 kOhm in four segments, no DC current
XRFB RFA RFB VSS rppd w=0.5u l=96u
XRFC RFB RFC VSS rppd w=0.5u l=96u
XRFD RFC PCASF VSS rppd w=0.5u l=96u
XCF PCASF VSS cap_cmim w=44.7u l=44.7u                         ; 3 pF
.ends
