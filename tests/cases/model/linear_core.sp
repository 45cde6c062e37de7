* Linear stand-in for jonbuf_core_probed with known block admittances:
* gm1 650 uS, summing-stage output 1 MOhm || 0.13 pF, output block GP pin
* 100 MOhm || 0.5 pF with 0.07 pF and 50 MOhm to OUT, gm2 7 mS,
* output 4.4 kOhm || 3 pF. Miller 3.2 pF with 200 Ohm into DPB, where
* 833 Ohm || 0.4 pF and a cascode of 1.15 mA/V hand 0.958 of the current to GP,
* and 2.4 pF with 1.5 kOhm into DNB, where 1.5 kOhm || 0.3 pF and a cascode
* of 0.6 mA/V hand 0.9 of it to GP.
.subckt jonbuf_core_probed VDD VSS IBIAS INP INN OUT GP DPB DNB
RBIAS IBIAS VSS 36k

* SUMMING STAGE
GSUM GP_SUM VSS INP INN 650u
RSUM GP_SUM VSS 1meg
CSUM GP_SUM VSS 0.13p
GCASCN VSS GP_SUM DPB VSS 1.15m
RDPB DPB VSS 833.33
CDPB DPB VSS 0.4p
GCASCP VSS GP_SUM DNB VSS 0.6m
RDNB DNB VSS 1.5k
CDNB DNB VSS 0.3p

* COMPENSATION
RZN DPB_COMP CZN 200
CCN CZN OUT_COMP 3.2p
RZP DNB_COMP CZP 1.5k
CCP CZP OUT_COMP 2.4p

* OUTPUT BLOCK
RGP GP_OUT VSS 100meg
CGS GP_OUT VSS 0.5p
CGD GP_OUT OUT_OUT 0.07p
RF GP_OUT OUT_OUT 50meg
GOUT OUT_OUT VSS GP_OUT VSS 7m
ROUT OUT_OUT VSS 4.4k
COUT OUT_OUT VSS 3p
RQ VDDO VSS 4.4k

* AMMETERS
VSUM GP_SUM GP 0
VCOMPN DPB_COMP DPB 0
VCOMPP DNB_COMP DNB 0
VCOMPOUT OUT_COMP OUT 0
VOUTGP GP_OUT GP 0
VOUTOUT OUT_OUT OUT 0
VOUTVDD VDD VDDO 0

* WIRE LOADS
CW1 GP VSS 40f
CW2 OUT VSS 40f
.ends
