Design review
=============

The plan was reviewed twice before and during the first cut. The first review found R1 to R9, which were fixed in the plan before any design work. The second review (C1 to C4) was done by reading the plan and the specification. Each entry below gives the failing case as we understood it, its severity, what the design does about it, and the run that covers it with that run's result.

Unless a line says otherwise, results are from the schematic with the kit's models. The review runs are ``make review`` (the review benches of signoff/jonbuf.toml run by ``signoff sim --schematic``, written up by scripts/review.py, results in doc/review/), and the sign-off figures are from ``signoff run signoff/jonbuf.toml`` at every corner.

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
     - GP and GN are driven from their own rails by the summing stage, and the floating battery (MBN, MBP) carries the summing branch between them. Replica stacks (MBNR over MNOR, MPOR over MBPR) set Iq.
     - review_op at ss_1v14_0c and ff_1v26_105c, review_iq
     - Output devices keep 438 mV or more above VDSsat at mid-supply at both corners. The battery keeps 34 to 36 mV at ss_1v14_0c mid-supply and 0 mV (MBN) at 0.94 V, under the 50 mV target. Iq 192 to 373 uA over the five corners, supply 487 to 617 uA. Open: battery margin at ss_1v14_0c.
   * - R2
     - With p2 at 2.2 UGF and other poles at 5 UGF the lags sum to 41 to 45 deg of margin.
     - Fails phase_margin
     - Output pole budgeted at 3.5 UGF, other poles at 10 UGF, margin checked at three input levels.
     - ac bench at every corner, review_poles at tt_1v20_27c and ss_1v14_105c
     - PM 71.4 deg worst (ff_1v26_105c), 78.2 deg at tt_1v20_27c. Fold nodes 27 to 60 times the UGF. The mirror node XL lies under the 10 UGF budget at 5.2 to 6.1 times. review_poles leaves out the output stage while it is redesigned. The earlier review run, which still covered it, put the output pole at 3.1 to 4.7 times the UGF estimate and the replica gates and the battery at 1.8 to 6 times. The measured margin still exceeds the 62 deg target. Open for the corner work.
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
     - Total gm dip 4.2 %, 8.2 % and 8.7 % (budget 15 %). Largest tracking error 0.79 mV at ff_1v26_105c. The first switch reference failed here (doc/failures/switch-reference-low-supply.md).
   * - R5
     - Fold devices at gm/ID 5 do not fit 1.14 V, leaving GN 40 mV of range.
     - Fails gain and tracking at ss_1v14_0c
     - Sinks at gm/ID 8 (72 um2), fold sources at gm/ID 16 (100 um2), cascodes at gm/ID 16 to 23, and each cascode bias a replica VGS over a resistor drop.
     - review_op at ss_1v14_0c at 0.2 V and 0.94 V
     - dc_gain 74.5 dB at ss_1v14_0c and 65.1 dB at ff_1v26_105c, the worst corner, after three recorded attempts (doc/failures/hot-corner-gain.md). At tt_1v20_27c and ss_1v14_0c the sinks clear 50 mV and the fold sources keep 29 to 48 mV. At ff_1v26_105c the fold sources, the sinks and the output-branch cascodes sit between -44 and +5 mV. The gain row is met with 0.1 dB to spare there, so this stays open for the corner work.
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
     - UGF 10.3 MHz at ss_1v14_105c (worst input), 28 % above the row. dc_gain there is 68.6 dB, which keeps the 3 dB margin.
   * - R8
     - The summing mirror current follows the tail switch, so headroom at one end is short.
     - Fails a budget, gain and offset at risk
     - Mirror on the NMOS side. Two copies of half the N tail (XMPJ1, XMPJ2) feed the sink nodes, so the mirror carries 70 to 84 uA at every input level and its headroom and pole no longer follow the switch.
     - review_op at both ends, offset bench
     - Sinks and the left cascode MNC1 stay saturated at tt_1v20_27c and ss_1v14_0c at both ends (MNC1 7 to 45 mV). Mirror pole 5.2 to 6.1 times the UGF (review_poles). Systematic offset 0.36, 0.23 and 0.36 mV at 0.2 V, mid-supply and 1.0 V (target 0.5 mV). The first version failed here at high inputs (doc/failures/mirror-window-high-input.md).
   * - R9
     - The battery and replica can rest at zero current, and a start-up with the input at mid-supply cannot see it.
     - Silent stuck state
     - A floor current (XMFL, about 0.3 uA into the IBIAS diode) keeps every bias branch, the replicas and the fold sources on before IBIAS arrives. The start-up input sits at VDD - 0.2 V and the supply current must reach its operating-point value.
     - start_up at every corner
     - Supply current reaches its operating-point value at every corner, and the row is met at every corner (0.012 to 0.033 us after the ramp).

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
     - The startup bench also runs a 1 ms supply ramp and a case where IBIAS arrives 5 us after the supply. startup_us is the worst case. The two cases are also project rows (start_up_slow_supply, start_up_late_bias).
     - startup bench at every corner
     - Both cases are in band as soon as their ramp ends (0 us) at every corner. With IBIAS absent the floor current alone keeps the buffer following its input.
   * - C2
     - A settling figure taken against the last sample passes a 3 mV tail with a 1 us time constant.
     - Fails settling silently
     - The final value is the operating point at the stepped level, and each step is held 5 us.
     - settle bench, tests/test_measure.py (a 3 mV, 1 us doublet must fail and a 10 us tail must never settle)
     - Settling 102 ns rising and 103 ns falling at tt_1v20_27c, 133 ns worst (ss_1v14_105c). The measurement tests pass.
   * - C3
     - Feedback from the far end of a 150 Ohm sense line adds about 13 deg of lag, which no bench includes.
     - Fails phase_margin in use
     - The sense line is limited to 150 Ohm, and the ac bench takes a line resistance as a parameter. A project row holds the margin with 150 Ohm at every corner.
     - phase_margin_sense_line (ac bench with rline = 150)
     - 67.9 deg at tt_1v20_27c, 61.5 deg worst (ff_1v26_105c), limit 55 deg.
   * - C4
     - With a 120 uA budget the N pair takes 30 uA from each fold source at VDD - 0.2 V, so the cascode branches starve.
     - No gain at high inputs
     - The switch compensation (XMNK, XMPK1, XMPK2) returns half of the N tail to each fold node, so the fold sources need carry only the branch, which is 40 uA at every input level. XMPJ1 and XMPJ2 do the same for the sink nodes, so the mirror carries 70 to 84 uA.
     - review_sweep and review_op, iq bench
     - Loop gain 72.4 dB at VDD - 0.2 V at tt_1v20_27c. Supply current 524 uA at tt_1v20_27c with the input at mid-supply (limit 600 uA).
