# jonbuf Verilog-A model

models/jonbuf.va is a two-stage macromodel of jonbuf with cascoded Miller compensation, for OpenVAF. Its ports are those of the transistor cell (VDD, VSS, IBIAS, INP, INN, OUT), so a deck can take either. Every parameter comes from block benches on the transistors at one corner, which the sign-off runs at each corner as the bench `model`.

## Equations

The model has three inner nodes: GP (the summing node), DPB (the source of the summing stage's cascode XMNC2, where the Miller current enters) and CZ (between the Miller capacitor and its series resistor). With vid = V(INP) - V(INN) + vos and the input level x = (V(INP) + V(INN))/2:

- First stage: a current i1 = I1 tanh(gm1(x) vid / I1) leaves GP, where I1 is i1max_rise for vid > 0 and i1max_fall otherwise. gm1(x) is the parabola through gm1_low at level_low, gm1 at mid-supply and gm1_high at level_high, held at its end values outside them.
- GP: r1 to mid-supply, c1 to VSS, and a clamp of conductance glimit beyond either rail.
- Miller path: cc from OUT to CZ and rz from CZ to DPB. DPB is held near ground by a 1 S conductance, the cascode taken as an ideal current buffer, and the current that enters it, times hc, flows into GP. Beside them cf and gf couple GP to OUT (the output block's own coupling).
- Output stage: io = -gm2 (V(GP) - Vmid) - (V(OUT) - Vmid)/r2 - ilimit flows into OUT, where ilimit is glimit times a smooth ramp (knee 2 mV) beyond VDD - swing_high and below VSS + swing_low. c2 loads OUT. knee and glimit (1 S) are not measured: the model bench writes them to the card as set in scripts/measure/model.py.
- Supply: the output current is split class-AB, with isource - isink = io and isource isink = iqo^2, isource from VDD and isink to VSS. The rest of the quiescent current, iq - iqo, flows from VDD to VSS. IBIAS is a resistor rbias to VSS.

The loop gain is then gm1 R1 gm2 (r2 || RL) at low frequency, and it crosses unity near gm1/(2 pi hc cc). Because cc returns its current into GP through the cascode rather than tying GP to OUT, GP carries only c1 of its own, and above the dominant pole the output devices see the supply through their gates far less than with cc on GP.

XMNC2's own input conductance at DPB (about 1.1 mS at tt_1v20_27c, gm of XMNC2) is left out. A model that put it in series with rz crossed unity at 24.9 MHz against the transistors' 17.3 MHz at tt_1v20_27c (schematic, `signoff sim signoff/jonbuf.toml model --corner tt_1v20_27c --schematic`), while the ideal buffer lands within 6 % at every corner.

## Parameters and their block benches

scripts/measure/model.py runs these decks with the corner's header ($SIGNOFF_HEADER) and the cells of the run ($SIGNOFF_NETLIST, the extracted leaves), each in a folder of its own under the run folder.

| Parameter | Deck | How it is measured |
|---|---|---|
| gm1, gm1_low, gm1_high | benches/model/blocks_ac.sp | current out of jonbuf_sum into GP per volt at the input, at 10 Hz, with GP's voltage and the Miller current into DPB taken out by runs with test currents into GP and into DPB; at mid-supply, 0.2 V and VDD - 0.2 V |
| r1 | blocks_ac.sp | 1 / (jonbuf_sum's output conductance plus jonbuf_out's conductance at GP), at 10 Hz |
| c1 | blocks_ac.sp | jonbuf_sum's and jonbuf_out's capacitance at GP at 1 MHz, plus the core's wire load on GP |
| cc, rz | blocks_ac.sp | the impedance of jonbuf_comp between DPB and OUT at 1 MHz |
| hc | blocks_ac.sp | the share of a test current into DPB that leaves jonbuf_sum at GP, at 10 Hz, from a fourth run with the current into DPB |
| cf, gf | blocks_ac.sp | jonbuf_out's transadmittance from OUT back to its GP pin |
| gm2, r2, c2 | blocks_ac.sp | jonbuf_out's transadmittance from GP to OUT and its output admittance, from runs with test currents into GP and into OUT, with the stated load; c2 adds the wire load on OUT |
| iqo, rbias | blocks_ac.sp | operating point: current into jonbuf_out's VDDO pin, and V(IBIAS) at 10 uA |
| i1max_rise, i1max_fall | benches/model/blocks_slew.sp | peak current through jonbuf_comp in a 0.5 V step about mid-supply, rising and falling |
| swing_low, swing_high, iq | benches/model/swing.sp | OUT with 2 kOhm to mid-supply and the input driven to each rail through 1 kOhm; VDD current at mid-supply, bias current excluded |
| vos | benches/offset.sp | the offset bench at mid-supply |

The block benches use benches/model/core_probed.sp, which is jonbuf_core with zero-volt sources as ammeters on the signal pins of jonbuf_sum, jonbuf_comp and jonbuf_out, and GP and DPB brought out for test currents. Every block is loaded by its next stage, and tests/test_model.py checks that its instances and wire loads are those of jonbuf_core. The loop is broken at INN as in the ac bench.

## The card and its defaults

No parameter of the model has a usable default. Each defaults to UNSET (-1e30), which lies outside its range (for vos and gf, which may take either sign, it is excluded from the range), so a card that leaves an entry out stops every deck on the model with "Parameter NAME is out of bounds!" instead of falling back to a typical value that could still agree with the transistors. The model also counts the entries that the card left out in its operating-point variable `defaulted`, which benches/model/model_ac.sp prints.

The model bench fails when:
- the card lacks a parameter that models/jonbuf.va declares, or gives one that it does not declare (scripts/measure/model.py reads the parameter list from the Verilog-A file, so a changed model asks for a changed card);
- ngspice reports a parameter out of bounds;
- the compiled model reports `defaulted` other than 0.

tests/test_model.py drops each entry in turn from a card and expects the bench's check and, separately, the compiled model to fail, and checks with a model copy whose gm1, cc, gm2, r1 or r2 falls back to a typical value again that the count of defaulted entries alone fails the bench. A linear stand-in core with known admittances (tests/cases/model/linear_core.sp, a cascode of 1.15 mA/V into 833 Ohm at DPB) must come back within 1 %.

## The model deck

The bench then compiles the model with openvaf, writes the card, and runs benches/model/model_ac.sp, which is benches/model/loop.sp with the model in place of the cell. Both give the loop gain at mid-supply with the 1 kOhm source and the stated load, and ugf_error_pct is the model's unity-gain frequency against the transistors', in percent of the transistors'.

## Agreement

These figures are from the bench `model` in `signoff run -j 6 signoff/jonbuf.toml` on the committed tree, with every leaf extracted. The transistor columns are the cell jonbuf in benches/model/loop.sp, and the model columns the Verilog-A model with the parameters below it, at mid-supply.

| Corner | UGF, transistors (MHz) | UGF, model (MHz) | Error (%) | DC gain, both (dB) | PM, transistors (deg) | PM, model (deg) |
|---|---|---|---|---|---|---|
| tt_1v20_27c | 19.30 | 20.11 | 4.2 | 74.9 | 94.4 | 106.6 |
| ss_1v14_0c | 23.75 | 24.13 | 1.6 | 74.5 | 97.8 | 112.6 |
| ss_1v14_105c | 14.16 | 14.46 | 2.1 | 69.5 | 94.2 | 106.6 |
| ff_1v26_0c | 22.26 | 23.26 | 4.5 | 77.1 | 91.6 | 103.3 |
| ff_1v26_105c | 16.42 | 17.17 | 4.5 | 70.4 | 85.6 | 98.3 |

model_ugf_agreement (at most 15 %) is met at every corner, worst 4.5 % at ff_1v26_105c. The model's DC gain equals the transistors' to 0.01 dB, because r1 and r2 are read in the same loop. The model crosses unity 2 to 5 % high, since it lacks the blocks' inner poles.

| Parameter | tt_1v20_27c | ss_1v14_0c | ss_1v14_105c | ff_1v26_0c | ff_1v26_105c |
|---|---|---|---|---|---|
| gm1 at 0.2 V, mid-supply, VDD - 0.2 V (uS) | 612, 646, 672 | 625, 704, 662 | 487, 544, 501 | 694, 690, 795 | 557, 572, 582 |
| r1 (MOhm) | 0.87 | 0.75 | 0.66 | 0.94 | 0.63 |
| c1 (pF) | 0.68 | 0.67 | 0.68 | 0.69 | 0.70 |
| cc (pF) | 5.78 | 6.36 | 6.36 | 5.21 | 5.21 |
| rz (kOhm) | 1.36 | 1.48 | 1.50 | 1.23 | 1.24 |
| cf (pF) | 0.068 | 0.067 | 0.066 | 0.069 | 0.068 |
| gm2 (mS) | 7.24 | 7.34 | 5.91 | 8.10 | 6.55 |
| r2 (kOhm) | 4.43 | 4.39 | 4.79 | 4.29 | 4.73 |
| c2 (pF) | 3.56 | 3.71 | 2.96 | 3.81 | 3.05 |
| i1max_rise, i1max_fall (uA) | 70, 66 | 69, 62 | 61, 63 | 77, 68 | 67, 60 |
| swing_low, swing_high (mV) | 12.9, 12.4 | 9.7, 12.7 | 18.5, 16.5 | 13.0, 10.6 | 36.8, 13.9 |
| vos (mV) | 0.34 | 0.23 | 0.39 | 0.29 | 0.46 |
| iq, iqo (uA) | 522, 271 | 538, 255 | 511, 255 | 550, 291 | 564, 289 |

The bench prints every figure of this table, and gf, which stays below 0.001 uS. iq is the VDD current without the 10 uA bias current. The cc and rz columns follow the corners' MIM and rppd values (worst-case passives at the slow corners, best-case at the fast ones).

## What the model leaves out

- The poles inside the blocks (fold nodes, the battery's FVF loops, the RB CB doublet), so its phase margin is about 12 deg higher than the transistors'.
- The input pairs' hand-over beyond the parabola through three points, and any level dependence of gm2 and r2.
- Start-up and the bias current: the model is biased whatever flows into IBIAS.
- Noise, and mismatch other than the systematic offset at mid-supply.

The records made on the model (THD against frequency and amplitude, settling across the input range) are in doc/model_records.md.
