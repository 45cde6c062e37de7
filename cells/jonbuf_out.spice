* jonbuf_out
.subckt jonbuf_out VDD VSS VDDO VSSO GP OUT NBIAS PBIAS PCAS

* OUTPUT DEVICES
* Short channels keep VSG(MPO) and VGS(MNO) high at the fast hot corner, where
* the IB source above GP and the sink below GN need their headroom.
* Each is listed as the four groups that the layout draws, with a replica unit
* between each two groups.
XMPOA OUT GP VDDO VDDO sg13_lv_pmos w=35u l=0.3u ng=7         ; 27 fingers of 5 um in all, 270 uA near gm/ID 13
XMPOB OUT GP VDDO VDDO sg13_lv_pmos w=35u l=0.3u ng=7
XMPOC OUT GP VDDO VDDO sg13_lv_pmos w=30u l=0.3u ng=6
XMPOD OUT GP VDDO VDDO sg13_lv_pmos w=35u l=0.3u ng=7
XMNOA OUT GN VSSO VSSO sg13_lv_nmos w=10.5u l=0.26u ng=7      ; 27 fingers of 1.5 um in all, 270 uA near gm/ID 12
XMNOB OUT GN VSSO VSSO sg13_lv_nmos w=10.5u l=0.26u ng=7
XMNOC OUT GN VSSO VSSO sg13_lv_nmos w=9u l=0.26u ng=6
XMNOD OUT GN VSSO VSSO sg13_lv_nmos w=10.5u l=0.26u ng=7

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
XMBP1 BP1 NB VSS VSS sg13_lv_nmos w=12u l=3u ng=1             ; follower bias, one IB/8 unit
XMBP1C YP GNB BP1 VSS sg13_lv_nmos w=2u l=1u ng=1             ; one NMOS cascode unit
XMBP2 ZP NBIAS VSS VSS sg13_lv_nmos w=1.2u l=2u ng=1          ; inverter bias, IBIAS/5
XCFP YP ZP cap_cmim w=21u l=21u                               ; 0.65 pF Miller, YP dominant
* ZP falls to VSS while MPO is off with the output at a rail. The clamp holds it
* one NMOS VGS below PQ. What the clamps pass in normal operation only shifts
* their inverter's current, so IB and the battery keep their balance.
XMKP VDD PQ ZP VSS sg13_lv_nmos w=1u l=0.5u ng=1              ; ZP clamp, under 0.8 uA in normal operation

* IB SINK FROM GN, FVF SUPER-CASCODE
XMSN1 SN NB VSS VSS sg13_lv_nmos w=12u l=3u ng=1              ; nine IB/8 units
XMSN2 SN NB VSS VSS sg13_lv_nmos w=12u l=3u ng=1
XMSN3 SN NB VSS VSS sg13_lv_nmos w=12u l=3u ng=1
XMSN4 SN NB VSS VSS sg13_lv_nmos w=12u l=3u ng=1
XMSN5 SN NB VSS VSS sg13_lv_nmos w=12u l=3u ng=1
XMSN6 SN NB VSS VSS sg13_lv_nmos w=12u l=3u ng=1
XMSN7 SN NB VSS VSS sg13_lv_nmos w=12u l=3u ng=1
XMSN8 SN NB VSS VSS sg13_lv_nmos w=12u l=3u ng=1
XMSN9 SN NB VSS VSS sg13_lv_nmos w=12u l=3u ng=1
XMCN GN ZN SN VSS sg13_lv_nmos w=16u l=0.5u ng=2              ; shunt device, low VDSsat for GN's range
XMFN YN GNB SN VSS sg13_lv_nmos w=2u l=1u ng=1                ; follower, one NMOS cascode unit, holds SN
XMIN ZN YN VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1              ; inverting gain stage of the FVF loop, short for XMFN's VDS
XMBN1 BN1 PQ VDD VDD sg13_lv_pmos w=10u l=1u ng=1             ; follower bias, one IB/8 unit
XMBN1C YN PCAS BN1 VDD sg13_lv_pmos w=2u l=0.5u ng=1          ; one PMOS cascode unit
XMBN2 ZN PBIAS VDD VDD sg13_lv_pmos w=5.6u l=1u ng=1          ; inverter bias, IBIAS/5
XCFN YN ZN cap_cmim w=21u l=21u                               ; 0.65 pF Miller, YN dominant
* ZN rails at VDD while MNO is off with the output at a rail, and then slews
* back through XCFN. The clamp holds ZN one PMOS VSG above GS, the level that
* SN rests at, so the loop comes back from just above its operating point.
XMKN VSS GS ZN ZN sg13_lv_pmos w=12u l=0.5u ng=1               ; ZN clamp, under 0.5 uA in normal operation

* SINK HOLD LEVEL
* GS is the VGS of one NMOS unit at one unit's current, as NB is, and GNB is one
* cascode-unit VGS above it, so every NMOS IB copy sits at VDS = VGS. A
* low-voltage hold left the copies up to 75 mV apart at the fast hot corner,
* where the units' threshold is near 0.15 V.
XMGI GIS PQ VDD VDD sg13_lv_pmos w=10u l=1u ng=1              ; one IB/8 unit
XMGIC GNB PCAS GIS VDD sg13_lv_pmos w=2u l=0.5u ng=1          ; one PMOS cascode unit
XMGF GNB PBIAS VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1          ; 0.2 uA floor, so the cascodes conduct before IB does
XMGB GNB GNB GS VSS sg13_lv_nmos w=2u l=1u ng=1               ; one NMOS cascode unit
XMGS GS GS VSS VSS sg13_lv_nmos w=12u l=3u ng=1               ; one IB/8 unit

* REPLICA LOOP
* MPR and MNR are three fingers each of MPO and MNO at 3 Iref. RR carries IB/2
* from A = VDD - VSG(MPR) to the gate B of MNR, whose drain D is loaded by
* 3 Iref. The loop settles with MNR at 3 Iref, so IB * RB = VDD - VSG(MPR) -
* VGS(MNR) and the output devices carry 27 Iref.
* The replicas' wells sit on VDDO and VSSO like the output devices', and their
* sources on VDD and VSS, so their current stays out of the output ammeters.
XMPRA A A VDD VDDO sg13_lv_pmos w=5u l=0.3u ng=1              ; one finger of MPO, in its row
XMPRB A A VDD VDDO sg13_lv_pmos w=5u l=0.3u ng=1
XMPRC A A VDD VDDO sg13_lv_pmos w=5u l=0.3u ng=1
XMNRA D B VSS VSSO sg13_lv_nmos w=1.5u l=0.26u ng=1           ; one finger of MNO, in its row
XMNRB D B VSS VSSO sg13_lv_nmos w=1.5u l=0.26u ng=1
XMNRC D B VSS VSSO sg13_lv_nmos w=1.5u l=0.26u ng=1
XRR A B VSS rppd w=1u l=420u                                  ; two RB, IB/2
XMRA A NBIAS VSS VSS sg13_lv_nmos w=14.4u l=2u ng=3           ; 3 Iref out of A, 28 uA, so that Iq is 270 uA at the typical corner
XMRD D PBIAS VDD VDD sg13_lv_pmos w=66.6u l=1u ng=9           ; 3 Iref into D, 28 uA
* D is the loop's dominant node and sets IB through XMX's VSG, so its
* capacitance goes to VDD. A capacitor to VSS turned every supply step into a
* step of IB. The large NB units put their gates' pole near 3 MHz at the slow
* cold corner, so D carries three times its earlier 24 pF.
XMCD VDD D VDD VDD sg13_lv_pmos w=600u l=10u ng=60            ; about 70 pF, inverted by XMX's VSG plus the RX drop
* Three replica fingers triple gm(MNR), so the degeneration cuts XMX's gm by
* three and the crossover stays clear of the NB and B poles.
XMX NB D XS VDD sg13_lv_pmos w=10u l=2u ng=2                  ; feeds the NB diode, needs no match
XRX VDD XS VSS rppd w=1u l=210u                               ; 54 kOhm, gm(XMX) * RX near 2

* IB COPIES
* The NMOS units are 12 um by 3 um. Narrow units sit higher in threshold, and
* the area sets how well the replica's copy matches the battery's, which sets
* the output-stage current under mismatch.
* Every copy takes its gate from NB or from PQ, the PMOS diode of an NB copy,
* and sits under a cascode unit at one VDS, so the source into GP and the sink
* from GN carry one current. Each battery copy has nine units because its follower
* takes one.
XMY1 NB NB VSS VSS sg13_lv_nmos w=12u l=3u ng=1               ; four IB/8 units, diode
XMY2 NB NB VSS VSS sg13_lv_nmos w=12u l=3u ng=1
XMY3 NB NB VSS VSS sg13_lv_nmos w=12u l=3u ng=1
XMY4 NB NB VSS VSS sg13_lv_nmos w=12u l=3u ng=1
XMRN1 RNS NB VSS VSS sg13_lv_nmos w=12u l=3u ng=1             ; IB/2 out of B
XMRN2 RNS NB VSS VSS sg13_lv_nmos w=12u l=3u ng=1
XMRN3 RNS NB VSS VSS sg13_lv_nmos w=12u l=3u ng=1
XMRN4 RNS NB VSS VSS sg13_lv_nmos w=12u l=3u ng=1
XMRNC1 B GNB RNS VSS sg13_lv_nmos w=2u l=1u ng=1              ; cascode units, RNS at the copies' VDS, 8u in all
XMRNC2 B GNB RNS VSS sg13_lv_nmos w=2u l=1u ng=1
XMRNC3 B GNB RNS VSS sg13_lv_nmos w=2u l=1u ng=1
XMRNC4 B GNB RNS VSS sg13_lv_nmos w=2u l=1u ng=1
XMRQ1 RQS NB VSS VSS sg13_lv_nmos w=12u l=3u ng=1             ; IB/2 into the PMOS diode
XMRQ2 RQS NB VSS VSS sg13_lv_nmos w=12u l=3u ng=1
XMRQ3 RQS NB VSS VSS sg13_lv_nmos w=12u l=3u ng=1
XMRQ4 RQS NB VSS VSS sg13_lv_nmos w=12u l=3u ng=1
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
