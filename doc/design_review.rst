Design review
=============

The plan was reviewed five times. The first review found R1 to R9, fixed in the plan before any design work, and the second (C1 to C4) was done by reading the plan and the specification. The third read the first cut as a design review (F1 to F5) and then reviewed the revised output stage, the FVF dynamic floating battery (R10 to R14). The fourth read the drawn core (F6 to F14), with a trial of cascoded Miller compensation (R15), and then reviewed the revised plan (R16 to R19). The fifth read the rising edge's ring (F15), with a trial of a split Miller capacitor (R25), and three smaller points (S1 to S3). Each entry below gives the failing case, its severity, what the design does about it, and the run that covers it with that run's result.

The results of the first three reviews are from the sign-off run of the revision before the output-stage repairs (commit 61da462), and where the fourth review changed a fix, its own entry says so. The fourth review's results are from one ``signoff run -j 6 signoff/jonbuf.toml`` on the committed tree at every corner, with all five leaf blocks drawn and simulated from their extracted layouts. The review runs are ``make review`` (the review benches of signoff/jonbuf.toml run by ``signoff sim --schematic``, written up by scripts/review.py, results in doc/review/), so their operating points are from the schematic. The first-review entries that the battery change makes moot say so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 24 18 20

   * - Fault
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run
     - Result
   * - R1
     - A PMOS level shifter from GN to GP needs three gate-source drops within VDD, so Iq collapses at ss_1v14_0c and runs away at ff_1v26_105c.
     - Fails PM, settling, THD, tracking
     - Each output gate is driven from its own side: GP by the summing stage, GN from GP through the FVF battery. The first cut's floating pair (MBN, MBP) is gone, so its battery margin at ss_1v14_0c is moot.
     - review_op of the battery at ss_1v14_0c and ff_1v26_105c (R10, R11), review_iq, output_stage_current
     - Iq 255 to 291 uA at 1.14 and 1.26 V over the five corners (-5.6 % to +7.6 % of 270 uA, extracted). The supply needs VSG(MPO) + VGS(MNO) plus the battery's smallest value, about 0.1 V at ss_1v14_0c.
   * - R2
     - With p2 at 2.2 UGF and other poles at 5 UGF the lags sum to 41 to 45 deg of margin.
     - Fails phase_margin
     - Output pole budgeted at 3.5 UGF, other poles at 10 UGF, margin checked at three input levels.
     - ac bench at every corner, review_poles at tt_1v20_27c and ss_1v14_105c
     - PM 80.5 deg worst (ff_1v26_105c), 90.7 deg at tt_1v20_27c, extracted. Fold nodes 24 to 42 times the UGF at tt_1v20_27c. The mirror node XL lies under the 10 UGF budget at about 4 times (review_poles), which the measured margin absorbs. review_poles does not cover the output stage.
   * - R3
     - The worst gain of the sweep (45 to 60 dB at 0.2 V) would be judged against a mid-supply row.
     - Fails dc_gain through the bench
     - gain_db is taken at mid-supply only, and gain_low_db and gain_high_db are printed beside it.
     - ac bench output
     - At tt_1v20_27c: gain_db 75.6 dB, and 67.3 dB and 72.4 dB at the sweep ends (review_poles). The bench follows the row.
   * - R4
     - Tails at gm/ID 5 leave no input overlap, and a dead zone at mid-supply.
     - Fails tracking, UGF, THD
     - Weak-inversion tails (VSDsat near 0.1 V). VSW is referred to VDD (pair VSG plus 0.12 V below it), so the switch takes the P tail before the tail loses headroom.
     - review_sweep at ss_1v14_0c, tt_1v20_27c, ff_1v26_105c, track and ac at every corner
     - Total gm dip under the 15 % budget at ss_1v14_0c, tt_1v20_27c and ff_1v26_105c (doc/review/sweep_*.md). Largest tracking error 1.07 mV at ff_1v26_105c, extracted. The first switch reference failed here (doc/failures/switch-reference-low-supply.md).
   * - R5
     - Fold devices at gm/ID 5 do not fit 1.14 V, leaving GN 40 mV of range.
     - Fails gain and tracking at ss_1v14_0c
     - Sinks at gm/ID 8 (72 um2), fold sources at gm/ID 16 (100 um2), cascodes at gm/ID 16 to 23, and each cascode bias a replica VGS over a resistor drop.
     - review_op at ss_1v14_0c at 0.2 V and 0.94 V
     - dc_gain at least 69.5 dB at every corner (ss_1v14_105c), extracted. Now that MPO is short and narrow, VDD - GP at ff_1v26_105c is near 0.4 V, and the output branch's cascodes clear saturation there. The mirror's left cascode XMNC1 still sits up to 39 mV into triode at ff_1v26_105c (F3, R14).
   * - R6
     - Long input devices put 28 pF on OUT and INP.
     - Fails a budget, PM and settling
     - Input length set by capacitance (P pair 0.5 um, N pair 1 um).
     - review_op, input capacitance on INN
     - 283 to 356 fF measured on INN over the op runs, under the 1 pF budget. The earlier review run, which summed the gate capacitances of the two INN devices, gave 421 to 442 fF. The pair's tail node bootstraps part of that.
   * - R7
     - 20 uA cannot give 0.5 mS at 105 C, and UGF at ss_1v14_105c falls to 6.6 to 8.6 MHz.
     - Fails unity_gain_frequency, dc_gain at risk
     - gm/ID tables at 27 C and 105 C, 60 uA tail in weak inversion.
     - ``python3 scripts/gmid.py``, ac bench at ss_1v14_105c
     - UGF 11.1 MHz at ss_1v14_105c (worst input), extracted, 38 % above the row. dc_gain there is 69.5 dB.
   * - R8
     - The summing mirror current follows the tail switch, so headroom at one end is short.
     - Fails a budget, gain and offset at risk
     - Mirror on the NMOS side. Two copies of half the N tail (XMPJ1, XMPJ2) fed the sink nodes, so the mirror carries 70 to 84 uA at every input level and its headroom and pole no longer follow the switch. Since the fourth review four fifths of the stolen tail feed the sink nodes directly and XMPJ1 and XMPJ2 the remaining tenth each (R16).
     - review_op at both ends, offset bench
     - Mirror pole about 4 times the UGF (review_poles). Systematic offset 0.52, 0.34 and 0.38 mV at 0.2 V, mid-supply and 1.0 V at tt_1v20_27c (extracted). At the input ends it exceeds 0.5 mV at ff_1v26_105c (R14).
   * - R9
     - The battery and replica can rest at zero current, and a start-up with the input at mid-supply cannot see it.
     - Silent stuck state
     - A floor current (XMFL, about 0.3 uA into the IBIAS diode) keeps every bias branch on before IBIAS arrives, and XMGF keeps the IB copies' cascodes conducting before IB flows. The start-up input sits at VDD - 0.2 V and the supply current must reach its operating-point value.
     - start_up, start_up_slow_supply, start_up_late_bias at every corner
     - Met at every corner, extracted: 1.43 to 1.71 us after a 1 us ramp, 0 us after a 1 ms ramp, 0.75 to 1.64 us after a late bias. The battery's replica loop now sets the time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 24 18 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run
     - Result
   * - C1
     - The 1 us ramp pushes current through the Miller capacitors into GP and GN, which can start a battery that a 1 ms processor supply ramp would leave off.
     - Possible stuck state
     - The startup bench also runs a 1 ms supply ramp and a case where IBIAS arrives 5 us after the supply, as project rows of their own (start_up_slow_supply, start_up_late_bias). Since the fourth review startup_us is the 1 us ramp that the start_up row describes, and the input follows the supply 0.2 V below it during every ramp.
     - startup bench at every corner
     - Both cases are in band as soon as their ramp ends (0 us) at every corner. With IBIAS absent the floor current alone keeps the buffer following its input.
   * - C2
     - A settling figure taken against the last sample passes a 3 mV tail with a 1 us time constant.
     - Fails settling silently
     - The final value is the operating point at the stepped level, and each step is held 5 us.
     - settle bench, tests/test_measure.py (a 3 mV, 1 us doublet must fail and a 10 us tail must never settle)
     - Settling 110 ns rising and falling at tt_1v20_27c, 140 ns worst (ss_1v14_105c), extracted. The measurement tests pass.
   * - C3
     - Feedback from the far end of a 150 Ohm sense line adds about 13 deg of lag, which no bench includes.
     - Fails phase_margin in use
     - The sense line is limited to 150 Ohm, and the ac bench takes a line resistance as a parameter, since the fourth review as four RC sections with the line's capacitance (0.2 fF per um of a 0.2 um Metal3 line). The phase margin is read at every 0 dB crossing. A project row holds the margin with 150 Ohm at every corner.
     - phase_margin_sense_line (ac bench with rline = 150)
     - 80.9 deg at tt_1v20_27c, 71.5 deg worst (ff_1v26_105c), extracted, limit 55 deg.
   * - C4
     - With a 120 uA budget the N pair takes 30 uA from each fold source at VDD - 0.2 V, so the cascode branches starve.
     - No gain at high inputs
     - The switch compensation (XMNK, XMPK1, XMPK2) returns half of the N tail to each fold node, so the fold sources need carry only the branch, which is 40 uA at every input level. XMPJ1 and XMPJ2 did the same for the sink nodes, so the mirror carries 70 to 84 uA (since the fourth review the tail switch feeds the sink nodes itself, R16).
     - review_sweep and review_op, iq bench
     - Supply current 532 uA at tt_1v20_27c with the input at mid-supply, extracted (budget 560 uA, limit 600 uA).

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 24 18 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run
     - Result
   * - F1
     - The first cut's output stage was a conventional floating class-AB pair, with no FVF cell.
     - A requirement of the specification missing
     - jonbuf_out is the FVF dynamic floating battery: RB || CB between GP and GN, the IB source and sink as FVF super-cascodes (follower, shunt device, bias unit and inverter, each commented in the netlist), and a servoed replica loop.
     - The netlist, and the runs of R10 to R12
     - Built and drawn. The netlist names each FVF cell's parts, and jonbuf_out signs off as a drawn block (SIGNOFF PASS).
   * - F2
     - The output devices carried 192 to 373 uA over the corners for a 270 uA design.
     - The battery did not set Iq
     - The replica sets IB so that the battery equals VDD - VSG(MPR) - VGS(MNR) at Iref. Iref is 9.3 uA (since the fourth review the replicas carry 3 Iref, F8), so that the drain-voltage difference between the replicas and the output devices (about 6 %) leaves 270 uA at the typical corner.
     - output_stage_current (iqout bench, 1.14 and 1.26 V at every corner); a 30-sample mismatch run of the same bench
     - -5.6 % to +7.6 % of 270 uA, extracted. The mismatch sigma is 7.4 % (30 samples, schematic), MNR, a 1.5 um by 0.26 um finger, has the largest threshold sigma of the replica devices (6.2 mV by the kit's constants).
   * - F3
     - dc_gain at ff_1v26_105c was 65.1 dB with the fold devices and output cascodes at -44 to +5 mV of margin.
     - The extracted core would miss a binding row
     - MPO is short and narrow (135 um, 0.3 um), so VDD - GP is near 0.4 V at ff_1v26_105c and the output cascodes have room. The summing stage ends in GP alone.
     - ac at every corner; review_op at ff_1v26_105c
     - dc_gain 77.1 dB at ff_1v26_0c and 69.5 dB worst (ss_1v14_105c), extracted. XMNC1, the mirror's left cascode, is still in triode at ff_1v26_105c, which costs offset, not gain (R14).
   * - F4
     - Every operating point needed gmin stepping, and the rppd models printed vmax warnings.
     - A wrong operating point could pass silently
     - The cause is in the kit's compiled MOS model, which limits no voltage between Newton iterations; the vmax warnings mark iterations beyond 9.9e9 V. rshunt=1e12 in every configuration (1e10 since the fourth review, doc/failures/op-convergence.md), and make op-check fails any run whose operating point fell back to a transient (doc/failures/op-convergence.md).
     - make op-check after the sign-off runs; make review
     - No fallback in the sign-off runs or in the 29 review runs. The gmin stepping stays, stated in signoff/pending.
   * - F5
     - The review runs had their own SPICE parser, flattener, corner reader and ngspice runner (1,170 lines).
     - Hard to keep true
     - Plain decks in benches/review/ run by signoff sim, with ngspice's show and print. scripts/review.py keeps only the tables and the arithmetic (margins, gm dip), with tests.
     - make review
     - Every result file names the signoff sim command that made it.
   * - R10
     - The first revision's P-type two-FVF converter left its B follower in deep triode at the fast corners, and Iq near 1 mA.
     - The replica did not set Iq at the fast corners
     - The servoed replica is used (MPR diode at Iref, RR of two RB carrying IB/2 to MNR's gate, MNR's Iref-loaded drain D driving the IB copies). D drives only XMX, and every IB copy takes its gate from NB or from PQ, so the loop has no positive branch (doc/failures/replica-loop-stability.md). XMCD (24 pF) on D set its dominant pole; since the fourth review it is a PMOS capacitor of about 70 pF to VDD (F6, R17).
     - review_op at ss_1v14_0c and ff_1v26_105c at 1.14 and 1.26 V with the output at 0.2 V and VDD - 0.2 V (doc/review/op_*_1v14.md, op_*_1v26.md); replica_loop_step; output_stage_current
     - Iq row met. The replica loop's step overshoot is under 0.1 % at the five corners, extracted, and 3.3 % at the fast cold crossing with worst-case resistors (doc/crossings.md). The replica devices and the loop's cascodes keep their saturation at both corners and supplies, apart from the PMOS low-voltage diode XMRQC and the N follower XMFN (below).
   * - R11
     - A plain cascoded IB source and sink lose saturation at ff_1v26_105c, where VSG(MPO) is near 0.31 V and VGS(MNO) near 0.37 V.
     - THD, tracking and gain fail at ff_1v26_105c
     - IB near 5 uA and FVF super-cascodes for the source and the sink, each with a Miller capacitor from the follower's drain to the shunt device's gate (1 pF on the source, 0.5 pF on the sink; doc/failures/fvf-loop-relaxation.md). The output devices were resized for headroom at that corner.
     - The same battery operating points; source_fvf_step, sink_fvf_step; thd, tracking and dc_gain at ff_1v26_105c
     - The step rows read 2.0 % and 1.5 % worst, extracted. THD -64.7 dB, tracking 1.07 mV and dc_gain 70.5 dB at ff_1v26_105c. The N follower XMFN works up to 115 mV into triode and the sink shunt device XMCN up to 22 mV at ff_1v26_105c with the output at VDD - 0.2 V (the review runs also flag the tail-mirror diodes XMNMA to XMNMD, whose VDS is their VGS); the held nodes stay at their level and the loops stay stable.
   * - R12
     - RB alone with GN's 0.11 to 0.16 pF needs 40 uA of IB for its pole, and CB leaves a pole-zero doublet.
     - quiescent_current or phase margin fails
     - CB of 1 pF across RB (54 kOhm), IB near 5 uA.
     - settle at every corner; doc/plots/settle_tail.png (make plots, extracted, ss_1v14_105c)
     - The doublet shows as a tail of 0.1 mV at 200 ns that decays with a fitted 78 ns time constant, well inside the 1 mV band. Settling 140 ns worst.
   * - R13
     - A resistor with two matched sources is a static battery unless its value follows something.
     - The specification's wording
     - The battery is built and described as a voltage-controlled floating source whose value follows the supply and the replica, from about 0.1 V at ss_1v14_0c to 0.53 V at ff_1v26_105c. No document claims that it follows the output signal.
     - output_stage_current at 1.14 and 1.26 V; the netlist comments
     - Met at both supplies at every corner.
   * - R14
     - Sources and sinks at unequal drain voltages gave 2 to 6 mV of systematic offset, and plain devices cost 13 to 17 dB of gain.
     - Fails the systematic offset target and dc_gain
     - Every IB copy is built of equal units under cascode units at one drain voltage: PMOS copies under PCAS with a low-voltage cascode diode PQ, NMOS copies at VDS = VGS (GS, GNB). Each battery copy has nine units because its follower takes one (doc/failures/battery-copy-matching.md). The N tail mirror moved to 1 um (doc/failures/tail-mirror-dibl.md).
     - offset_systematic_low, _mid, _high at every corner; dc_gain
     - dc_gain kept (69.5 dB worst). The systematic offset is at most 0.46 mV at mid-supply, but 1.07 mV at 0.2 V and 0.75 mV at VDD - 0.2 V at ff_1v26_105c after three recorded attempts (doc/failures/systematic-offset.md). Both rows stay on signoff/pending.


Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 24 18 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run
     - Result
   * - F6
     - A 100 mV, 5 ns supply step took the output devices from 274 uA to 8 to 92 uA and put 40 to 50 mV on OUT for 350 to 380 ns, because D's 24 pF went to VSS while XMX takes its VSG from VDD.
     - Hazard in use
     - D's capacitor XMCD is a PMOS gate capacitor to VDD (about 70 pF, grown for R17), and the Miller capacitor on DPB (R15) takes the supply out of GP.
     - supply_step rows at every corner (50 mV, 10 ns edges, up and down)
     - OUT moves 4.4 mV at most and is back within 1 mV in 106 ns at most; MPO and MNO keep 168 uA or more (half of 27 Iref is 135 uA).
   * - F7
     - With INP at VDD, ZN rails and MNO turns off, and the step back to mid-supply took 425 to 704 ns to settle within 1 mV.
     - Hazard in use
     - XMKN and XMKP clamp the FVF loops' shunt gates near their operating points, referred to GS and PQ so that they track the corners; the FVF Miller capacitors are 0.65 pF; XMIN is short so that XMFN keeps its VDS (doc/failures/fvf-follower-headroom.md). A clamp on GP or GN would leak into the battery (doc/failures/rail-recovery.md).
     - rail_recovery_low and rail_recovery_high at every corner
     - From 0 V 261 ns worst; from VDD 317 ns at ss_1v14_0c and 282 ns or less elsewhere. rail_recovery_high stays on signoff/pending after the recorded attempts.
   * - F8
     - The quiescent current rested on single-finger replicas drawn outside their arrays, with a mismatch sigma of 7.4 %.
     - Hazard in use (Iq, gain, UGF)
     - Three fingers each of MPO and MNO at 3 Iref, inside the output rows between finger groups with dummies beside them, bodies on VDDO and VSSO and sources on VDD and VSS. The dominant spread was the IB copy ratio, so the NMOS IB units are 12 um by 3 um (doc/failures/output-current-mismatch.md).
     - output_stage_current_mismatch (30 samples at tt_1v20_27c); make placement on the built GDS
     - Mean and 3 sigma within -9.5 % to +10.2 %. Each replica unit sits between two output groups (make placement).
   * - F9
     - The model's parameters defaulted to typical values, so a card without cc could still agree with the transistors.
     - The model row would not catch a broken model bench
     - Every parameter defaults outside its range; the bench refuses a card that lacks an entry, and the model counts defaulted entries.
     - tests/test_model.py (each entry dropped in turn); the model bench under the miller_cap_half_area fault (doc/model.md)
     - The tests pass. Under the fault the model's cc reads 2.89 pF at tt_1v20_27c (5.78 pF without it) and its UGF 34.0 MHz against the transistors' 34.8 MHz.
   * - F10
     - The systematic offset at the input ends had a second cause, XMNC1 in triode at ff_1v26_105c.
     - The project's systematic-offset rows
     - Summing cascodes 1 um long and twice as wide, and mirror units of 9 um by 3 um, which raise the mirror gate and give XMNC1 its VDS back. A resistor lift of XMNC1's drain cannot be drawn without a current of its own (doc/failures/systematic-offset.md).
     - offset_systematic_low, _mid, _high at every corner
     - 0.85 mV at 0.2 V at ff_1v26_105c, 0.46 mV or less at every other corner and level; offset_systematic_low stays on signoff/pending.
   * - F11
     - PSRR was 22.8 dB at 1 MHz and 6.7 dB at 10 MHz, because the Miller capacitor tied GP to OUT.
     - Hazard in use
     - The Miller capacitor goes into DPB (R15).
     - psrr_1mhz and psrr_10mhz at every corner; datasheet supply-rejection curve
     - 35.6 dB and 24.8 dB worst (ss_1v14_105c), 37.9 dB and 27.5 dB at tt_1v20_27c. The stretch row at 1 kHz is 63.2 dB.
   * - F12
     - The whole amplifier is not drawn.
     - A requirement missing
     - Not done in this revision. jonbuf_core stands on signoff/pending as unbuilt.
     - none yet
     - Open.
   * - F13
     - A shorted output would push 13.3 mA through narrow output wiring.
     - Hazard in use
     - Belongs to the whole-core layout's straps (F12), not done in this revision.
     - none yet
     - Open, with F12.
   * - F14
     - Nothing checked placement, and the layout-rule tests missed factor-of-two changes.
     - A verification gap
     - make placement reads the tags of every built GDS (centroids of the input pairs and the summing mirror, replicas inside their rows), with cases in tests/cases/placement/ that must fail (AABB, a replica beside or at the end of its row). tests/test_layout_rules.py has cases on every metal for .e and .f, M1.f and TopMetal2's width threshold.
     - make placement in make test; tests/test_placement.py, tests/test_layout_rules.py
     - Pass. Halving or doubling each value of the measured rules, one at a time on a scratch copy (66 mutants), failed a test every time.
   * - R15
     - A trial moved the Miller capacitor from GP into DPB and gained about 13 dB of PSRR, with a starved cascode on rising edges and 60 deg with the sense line left.
     - None as tried
     - jonbuf_comp is XCC (5.8 pF) through XRZ (100 Ohm) into DPB; no capacitor goes to DNB. The model takes the cascode as an ideal buffer of measured share hc (doc/failures/cascode-model-conductance.md).
     - ac, psrr, supply_step, settle, phase_margin_sense_line, model_ugf_agreement at every corner
     - Phase margin 76.5 deg worst without the line and 59.8 deg with it (ff_1v26_0c); model within 5.0 %.
   * - R16
     - The repairs did not fit the current budget, and standing current in the fold branches for the Miller edge would break 600 uA; near VDD the supply current was 672 uA.
     - Breaks a budget and a hazard in use
     - Four fifths of the stolen tail go straight into the sink nodes; the PCAS, NCAS and VSW bias branches carry a half, a third and a half of IBIAS. A floor for XMNC2 was tried three ways and taken back (doc/failures/miller-edge-starvation.md).
     - quiescent_current, quiescent_current_high_input; a probe deck of a step near VDD
     - 545 uA at mid-supply and 639 uA at VDD - 0.2 V (tt_1v20_27c); quiescent_current_high_input and the Miller edge stay on signoff/pending.
   * - R17
     - Three-finger replicas triple the replica loop's crossover onto the NB and B poles.
     - Breaks replica_loop_step
     - XMX is degenerated by XRX (54 kOhm) and D's capacitor is about 70 pF, because the larger IB units also lowered the NB pole (doc/failures/replica-loop-nb-pole.md). MNR is not degenerated.
     - replica_loop_step at every corner and at the crossing ff_1v26_0c_wcs
     - 4.7 % worst (ss_1v14_0c), 0.0 % at ff_1v26_0c_wcs (extracted, signoff/crossings/jonbuf_crossings.toml).
   * - R18
     - A trim made at 27 C cannot follow the offset's drift to 105 C.
     - Breaks the trim's drift target
     - F10 repaired first; the nominal offset against temperature is recorded.
     - offset bench at 0, 27 and 105 C (doc/failures/systematic-offset.md)
     - From 27 C to 105 C the offset at 0.2 V rises by 0.29 mV at tt and up to 0.48 mV at ff (schematic).
   * - R19
     - No clamp on ZN alone keeps the sink loop linear with the input at VDD at ss_1v14_0c.
     - The rail-recovery repair fails
     - The ZN clamp follows GS, the level SN rests at, so it tracks ZN's operating level over the corners; GP and GN are not clamped, because GN rests only about 70 mV above what the sink needs at tt_1v20_27c.
     - rail_recovery_high at every corner
     - See F7: 317 ns at ss_1v14_0c, pending.

Fifth review
------------

The fifth review's results are from one ``signoff run -j 6 signoff/jonbuf.toml`` on the revision with the split Miller capacitor, all five leaves extracted, unless an entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 24 18 20

   * - Fault
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run
     - Result
   * - F15
     - The 0.5 V rising step overshoots by 36 mV and then falls 110 mV below its final value at ss_1v14_0c, and rings near 60 MHz; a 0.2 V step to VDD - 0.2 V moves back by up to 82 mV. Every settling row passes.
     - Hazard in use
     - XCC split into XCCN (3.2 pF, 200 Ohm into DPB) and XCCP (3.2 pF, 1.5 kOhm into DNB), and the P cascodes' gates on PCASF, PCAS through 200 kOhm and 3 pF to VSS (doc/failures/miller-edge-starvation.md). Rows excursion_rise, excursion_fall and excursion_top (at most 10 mV) on the settle bench, and the planted fault miller_half_into_dpb.
     - settle at every corner; the faults check
     - Excursions 0.23, 0.05 and 0.03 mV worst (at each corner 11 to 151 mV before, the same bench on the earlier design); the fault fails excursion_top at every corner.
   * - R25
     - The trial of the split capacitor left 56.9 deg with the sense line at ff_1v26_0c and 20.6 dB at 10 MHz, with an unexplained 1 kOhm zero and no extraction, start-up, rail, THD, mismatch or noise run.
     - Margin too thin to sign off
     - The zero of XRZP and XCCP sits on the pole that XCCP makes at DNB with XMPC2's gm + gmb, both at 33 MHz at tt_1v20_27c (review_poles). The sizes come from a sweep on the schematic (the failure note), which put 0.6 pF more into the Miller capacitance and 200 Ohm in XRZN.
     - ac with and without the sense line, psrr, supply_step, startup, rail, thd, offset sigmas at every corner; datasheet_noise at tt_1v20_27c
     - Phase margin 78.4 deg worst, 61.9 deg with the 150 Ohm line (ff_1v26_0c); UGF 12.1 MHz worst; PSRR 32.6 dB at 1 MHz and 19.0 dB at 10 MHz; supply step 6.8 mV; start-up 0.69 us; rail recovery 273 ns; THD -66.1 dB; offset sigmas 1.05, 0.98 and 1.14 mV; supply current 545 uA. Noise at 100 kHz 23.5 nV/rtHz on the schematic before and after, so the 200 kOhm filter adds none that shows.
   * - S1
     - The datasheet gave no limit on the far-end capacitance for sense lines longer than 150 Ohm. With 500 Ohm the margin falls to about 30 deg into 80 pF.
     - Missing from the datasheet
     - The datasheet's table of the largest far-end capacitance for 150, 300 and 500 Ohm that keeps 55 deg at ff_1v26_0c and ss_1v14_0c.
     - ``make sense-line`` (ac over rline and cload, leaves extracted)
     - 25 pF at 150 Ohm (57.6 and 70.3 deg), 15 pF at 300 Ohm (60.1 and 71.8 deg) and 15 pF at 500 Ohm (55.2 and 66.5 deg).
   * - S2
     - The output-stage current's mismatch figure did not name its supply.
     - Missing from the datasheet
     - The datasheet gives the 3 sigma range at 1.14, 1.2 and 1.26 V from one run, and from 300 samples.
     - ``make iq-mismatch``
     - Mean and 3 sigma over 300 samples: -13.2 to +7.4 % at 1.14 V, -11.1 to +11.5 % at 1.2 V and -9.2 to +15.6 % at 1.26 V. The row is judged at 1.2 V and met; the upper edge at 1.26 V lies above 15 %, which the datasheet states. Not repaired in this revision.
   * - S3
     - The P tail XMPT sits just in triode with the input at VDD - 0.2 V, because SP rises as the switch takes the tail, and the tail falls from 56.2 uA at mid-supply to 52.9 uA at tt_1v20_27c.
     - Minor, no row fails
     - Not repaired. A wider switch would lower SP but moves the switch point inside the overlap, which is budgeted at ss_1v14_0c. The N pair's gm at the top of the range falls by the same 6 %, and every row at VDD - 0.2 V holds (offset_systematic_high 0.29 mV worst, UGF at the top 19.2 MHz at tt_1v20_27c).
     - review_op at tt_1v20_27c, ss_1v14_0c and ff_1v26_105c (doc/review/)
     - VDS - VDSsat of XMPT is -9 mV at tt_1v20_27c, 7 mV at ss_1v14_0c and -42 mV at ff_1v26_105c with VDD at 1.26 V (schematic).
   * - S4
     - The dc_gain row named no output level; it holds at mid-supply alone.
     - Missing from the datasheet
     - Row renamed "dc_gain, output at mid-supply"; Loop gain gives 0.2 V.
     - ac at ff_1v26_105c
     - 64.5 dB at 0.2 V, 73.3 at mid-supply, extracted.

