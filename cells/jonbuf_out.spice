* jonbuf_out
.subckt jonbuf_out VDD VSS VDDO VSSO GP OUT NBIAS PBIAS PCAS

* OUTPUT DEVICES
* Short channels keep VSG(MPO) and VGS(MNO) high at the fast hot corner, where
* the IB source above GP and the sink below GN need their headroom.
XMPO OUT GP VDDO VDDO sg13_lv_pmos w=135u l=0.3u ng=27        ; 27 fingers of 5 um, 270 uA near gm/ID 13
XMNO OUT GN VSSO VSSO sg13_lv_nmos w=40.5u l=0.26u ng=27      ; 27 fingers of 1.5 um, 270 uA near gm/ID 12

* FLOATING BATTERY
* GP - GN = IB * RB. CB holds the charge for fast signals, so MNO is driven
* from GP in push-pull while RB sets the DC value.
XRB GP GN VSS rppd w=1u l=210u                                ; 54 kOhm, 0.27 V at IB = 5 uA
XCB GP GN cap_cmim w=26u l=26u                                ; 1 pF, keeps the RB pole off GN

* IB SOURCE INTO GP, FVF SUPER-CASCODE
XMSP1 SP PQ VDD VDD sg13_lv_pmos w=10u l=1u ng=1              ; nine IB/8 units, 90u in all
XMSP2 SP PQ VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMSP3 SP PQ VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMSP4 SP PQ VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMSP5 SP PQ VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMSP6 SP PQ VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMSP7 SP PQ VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMSP8 SP PQ VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMSP9 SP PQ VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMCP GP ZP SP VDD sg13_lv_pmos w=20u l=0.5u ng=2              ; shunt device, passes IB less the follower's bias
XMFP YP PCAS SP VDD sg13_lv_pmos w=2u l=0.5u ng=1             ; follower, one PMOS cascode unit, holds SP
XMIP ZP YP VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1              ; inverting gain stage of the FVF loop
XMBP1 BP1 NB VSS VSS sg13_lv_nmos w=3u l=1u ng=1              ; follower bias, one IB/8 unit
XMBP1C YP GNB BP1 VSS sg13_lv_nmos w=2u l=1u ng=1             ; one NMOS cascode unit
XMBP2 ZP NBIAS VSS VSS sg13_lv_nmos w=1.2u l=2u ng=1          ; inverter bias, IBIAS/5
XCFP YP ZP cap_cmim w=26u l=26u                               ; 1 pF Miller, YP dominant

* IB SINK FROM GN, FVF SUPER-CASCODE
XMSN1 SN NB VSS VSS sg13_lv_nmos w=3u l=1u ng=1               ; nine IB/8 units, 27u in all
XMSN2 SN NB VSS VSS sg13_lv_nmos w=3u l=1u ng=1
XMSN3 SN NB VSS VSS sg13_lv_nmos w=3u l=1u ng=1
XMSN4 SN NB VSS VSS sg13_lv_nmos w=3u l=1u ng=1
XMSN5 SN NB VSS VSS sg13_lv_nmos w=3u l=1u ng=1
XMSN6 SN NB VSS VSS sg13_lv_nmos w=3u l=1u ng=1
XMSN7 SN NB VSS VSS sg13_lv_nmos w=3u l=1u ng=1
XMSN8 SN NB VSS VSS sg13_lv_nmos w=3u l=1u ng=1
XMSN9 SN NB VSS VSS sg13_lv_nmos w=3u l=1u ng=1
XMCN GN ZN SN VSS sg13_lv_nmos w=16u l=0.5u ng=2              ; shunt device, low VDSsat for GN's range
XMFN YN GNB SN VSS sg13_lv_nmos w=2u l=1u ng=1                ; follower, one NMOS cascode unit, holds SN
XMIN ZN YN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1              ; inverting gain stage of the FVF loop
XMBN1 BN1 PQ VDD VDD sg13_lv_pmos w=10u l=1u ng=1             ; follower bias, one IB/8 unit
XMBN1C YN PCAS BN1 VDD sg13_lv_pmos w=2u l=0.5u ng=1          ; one PMOS cascode unit
XMBN2 ZN PBIAS VDD VDD sg13_lv_pmos w=5.6u l=1u ng=1          ; inverter bias, IBIAS/5
XCFN YN ZN cap_cmim w=18u l=18u                               ; 0.5 pF Miller, YN dominant

* SINK HOLD LEVEL
* GS is the VGS of one NMOS unit at one unit's current, as NB is, and GNB is one
* cascode-unit VGS above it, so every NMOS IB copy sits at VDS = VGS. A
* low-voltage hold left the copies up to 75 mV apart at the fast hot corner,
* where the units' threshold is near 0.15 V.
XMGI GIS PQ VDD VDD sg13_lv_pmos w=10u l=1u ng=1              ; one IB/8 unit
XMGIC GNB PCAS GIS VDD sg13_lv_pmos w=2u l=0.5u ng=1          ; one PMOS cascode unit
XMGF GNB PBIAS VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1          ; 0.2 uA floor, so the cascodes conduct before IB does
XMGB GNB GNB GS VSS sg13_lv_nmos w=2u l=1u ng=1               ; one NMOS cascode unit
XMGS GS GS VSS VSS sg13_lv_nmos w=3u l=1u ng=1                ; one IB/8 unit

* REPLICA LOOP
* MPR and MNR are one finger each of MPO and MNO at Iref. RR carries IB/2
* from A = VDD - VSG(MPR) to the gate B of MNR, whose drain D is loaded by
* Iref. The loop settles with MNR at Iref, so IB * RB = VDD - VSG(MPR) -
* VGS(MNR) and the output devices carry 27 Iref.
XMPR A A VDD VDD sg13_lv_pmos w=5u l=0.3u ng=1                ; one finger of MPO
XMNR D B VSS VSS sg13_lv_nmos w=1.5u l=0.26u ng=1             ; one finger of MNO
XRR A B VSS rppd w=1u l=420u                                  ; two RB, IB/2
XMRA A NBIAS VSS VSS sg13_lv_nmos w=5u l=2u ng=1              ; Iref out of A, 9.3 uA, so that Iq is 270 uA at the typical corner
XMRD D PBIAS VDD VDD sg13_lv_pmos w=23.1u l=1u ng=3             ; Iref into D, 9.3 uA
* D is the loop's dominant node. The gain round the loop is about 40 dB and
* the NB and B poles sit near 10 MHz, so D carries 24 pF, which keeps the step
* overshoot near 3 % even at the fast cold crossing with worst-case resistors.
XMCD VSS D VSS VSS sg13_lv_nmos w=200u l=10u ng=20            ; 24 pF gate capacitance, D near 0.7 V
XMX NB D VDD VDD sg13_lv_pmos w=10u l=2u ng=2                 ; feeds the NB diode, needs no match

* IB COPIES
* Every copy takes its gate from NB or from PQ, the PMOS diode of an NB copy,
* and sits under a cascode unit at one VDS, so the source into GP and the sink
* from GN carry one current. Each battery copy has nine units because its follower
* takes one.
XMY1 NB NB VSS VSS sg13_lv_nmos w=3u l=1u ng=1                ; four IB/8 units, diode, 12u in all
XMY2 NB NB VSS VSS sg13_lv_nmos w=3u l=1u ng=1
XMY3 NB NB VSS VSS sg13_lv_nmos w=3u l=1u ng=1
XMY4 NB NB VSS VSS sg13_lv_nmos w=3u l=1u ng=1
XMRN1 RNS NB VSS VSS sg13_lv_nmos w=3u l=1u ng=1              ; IB/2 out of B, 12u in all
XMRN2 RNS NB VSS VSS sg13_lv_nmos w=3u l=1u ng=1
XMRN3 RNS NB VSS VSS sg13_lv_nmos w=3u l=1u ng=1
XMRN4 RNS NB VSS VSS sg13_lv_nmos w=3u l=1u ng=1
XMRNC1 B GNB RNS VSS sg13_lv_nmos w=2u l=1u ng=1              ; cascode units, RNS at the copies' VDS, 8u in all
XMRNC2 B GNB RNS VSS sg13_lv_nmos w=2u l=1u ng=1
XMRNC3 B GNB RNS VSS sg13_lv_nmos w=2u l=1u ng=1
XMRNC4 B GNB RNS VSS sg13_lv_nmos w=2u l=1u ng=1
XMRQ1 RQS NB VSS VSS sg13_lv_nmos w=3u l=1u ng=1              ; IB/2 into the PMOS diode, 12u in all
XMRQ2 RQS NB VSS VSS sg13_lv_nmos w=3u l=1u ng=1
XMRQ3 RQS NB VSS VSS sg13_lv_nmos w=3u l=1u ng=1
XMRQ4 RQS NB VSS VSS sg13_lv_nmos w=3u l=1u ng=1
XMRQC1 PQ PCAS RQD VDD sg13_lv_pmos w=2u l=0.5u ng=1          ; low-voltage cascode diode, 8u in all
XMRQC2 PQ PCAS RQD VDD sg13_lv_pmos w=2u l=0.5u ng=1
XMRQC3 PQ PCAS RQD VDD sg13_lv_pmos w=2u l=0.5u ng=1
XMRQC4 PQ PCAS RQD VDD sg13_lv_pmos w=2u l=0.5u ng=1
XMRQB1 RQD PQ VDD VDD sg13_lv_pmos w=10u l=1u ng=1            ; four IB/8 units, 40u in all
XMRQB2 RQD PQ VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMRQB3 RQD PQ VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMRQB4 RQD PQ VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMRQN1 PQ GNB RQS VSS sg13_lv_nmos w=2u l=1u ng=1             ; cascode units, RQS at the copies' VDS, 8u in all
XMRQN2 PQ GNB RQS VSS sg13_lv_nmos w=2u l=1u ng=1
XMRQN3 PQ GNB RQS VSS sg13_lv_nmos w=2u l=1u ng=1
XMRQN4 PQ GNB RQS VSS sg13_lv_nmos w=2u l=1u ng=1
XMRP1 RPS PQ VDD VDD sg13_lv_pmos w=10u l=1u ng=1             ; IB/2 into A, replaces what RR takes from MPR, 40u in all
XMRP2 RPS PQ VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMRP3 RPS PQ VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMRP4 RPS PQ VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMRPC1 A PCAS RPS VDD sg13_lv_pmos w=2u l=0.5u ng=1           ; cascode units, RPS at the copies' VDS, 8u in all
XMRPC2 A PCAS RPS VDD sg13_lv_pmos w=2u l=0.5u ng=1
XMRPC3 A PCAS RPS VDD sg13_lv_pmos w=2u l=0.5u ng=1
XMRPC4 A PCAS RPS VDD sg13_lv_pmos w=2u l=0.5u ng=1
.ends
