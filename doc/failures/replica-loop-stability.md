# Replica loop oscillating at the slow cold corner

The first transistor version of the servoed replica held the output-stage current at the typical corner, but a start-up transient at ss_1v14_0c with the input at 0.2 V never settled. OUT - INP swung between -23 mV and +34 mV with a period near 24 us, and D, NB, SP and SN moved with it. The operating point at that input had fallen back to a transient and read 35 mV.

## Cause

Two faults in the loop, found by breaking it at a gate with a DC-closing inductor in a copy of the cell.

- XMRP, the IB/2 copy that feeds A, took its gate from D. A rise of B lowers D, which raised XMRP's current into A, which raised A and so B. That positive loop had a gain near 0.85 gm(MNR) R(D), larger than one, so a measurement broken at XMRN's gate showed a phase of -180 deg at DC.
- With the positive path gone, the loop broken at XMX's gate had 34 to 41 dB of gain and crossed 0 dB at 25 to 50 MHz with a negative phase margin. Its only slow node is D, whose 1.4 pF of PMOS gates gave a pole near 1.5 MHz, while NB and B sit near 10 MHz.

## Fix

- Every IB copy now takes its gate from NB, or from PQ, the low-voltage cascode PMOS diode of an NB copy (XMRQ, XMRQB). D drives XMX alone, so the feed into A is part of the one loop and only trims its gain.
- D carries XMCD, an NMOS gate capacitor of 19 pF (160 um / 10 um). The loop broken at XMX's gate then crosses at 3 to 6 MHz with 71 to 75 deg of phase margin at the five corners.

The project row replica_loop_step (loops bench, a 0.2 uA step added to Iref at D) shows the loop at every corner. In one run with XMCD cut to 3.6 pF and XCFP to 40 fF, the same bench read 74 % overshoot for this loop at tt_1v20_27c (`signoff sim signoff/jonbuf.toml loops --schematic --corner tt_1v20_27c` on a changed copy of the cell, not kept).

## At the crossings

The crossing run (`make crossings`) read 10.3 % overshoot for this loop at ff_1v26_0c_wcs, where fast transistors meet worst-case resistors and the larger RR raises the loop gain. XMCD grew from 19 pF to 24 pF (two rows of ten 10 um fingers), which brought it to 3.3 % there. The crossing is not a sign-off corner, so doc/crossings.md records it and signoff/pending lists it.
