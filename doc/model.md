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
| tt_1v20_27c | 17.36 | 17.75 | 2.2 | 77.8 | 81.2 | 89.5 |
| ss_1v14_0c | 17.24 | 17.67 | 2.5 | 77.4 | 83.2 | 90.6 |
| ss_1v14_105c | 13.02 | 13.68 | 5.0 | 72.7 | 82.4 | 89.7 |
| ff_1v26_0c | 20.72 | 20.93 | 1.0 | 80.0 | 78.7 | 88.8 |
| ff_1v26_105c | 17.40 | 17.64 | 1.4 | 73.3 | 78.2 | 88.1 |

model_ugf_agreement (at most 15 %) is met at every corner, worst 5.0 % at ss_1v14_105c. The model's DC gain equals the transistors', because r1 and r2 are read in the same loop. The model crosses unity 1 to 5 % high and keeps 8 to 10 deg more phase, since it lacks the blocks' inner poles.

| Parameter | tt_1v20_27c | ss_1v14_0c | ss_1v14_105c | ff_1v26_0c | ff_1v26_105c |
|---|---|---|---|---|---|
| gm1 at 0.2 V, mid-supply, VDD - 0.2 V (uS) | 610, 650, 695 | 623, 709, 678 | 486, 549, 520 | 691, 691, 824 | 556, 581, 612 |
| r1 (MOhm) | 1.20 | 1.05 | 0.94 | 1.30 | 0.85 |
| c1 (pF) | 0.85 | 0.83 | 0.84 | 0.86 | 0.89 |
| cc (pF) | 5.78 | 6.36 | 6.36 | 5.20 | 5.21 |
| rz (Ohm) | 100 | 108 | 105 | 93 | 91 |
| hc | 0.984 | 0.985 | 0.980 | 0.984 | 0.975 |
| cf (pF) | 0.068 | 0.067 | 0.066 | 0.069 | 0.067 |
| gm2 (mS) | 7.23 | 7.21 | 5.86 | 8.16 | 6.69 |
| r2 (kOhm) | 4.43 | 4.47 | 4.83 | 4.25 | 4.63 |
| c2 (pF) | 3.46 | 3.57 | 2.87 | 3.74 | 2.98 |
| i1max_rise, i1max_fall (uA) | 84, 117 | 82, 101 | 75, 106 | 94, 130 | 90, 116 |
| swing_low, swing_high (mV) | 13.5, 12.5 | 9.7, 12.9 | 21.0, 16.8 | 14.0, 10.6 | 43.2, 13.9 |
| vos (mV) | 0.23 | 0.12 | 0.19 | 0.28 | 0.21 |
| iq, iqo (uA) | 535, 271 | 522, 249 | 513, 252 | 573, 294 | 589, 298 |

## Under the planted capacitor fault

The circuit fault miller_cap_half_area draws XCC at half its area. Run on a copy of the tree with the fault's patch applied and the leaves rebuilt and extracted (`signoff sim signoff/jonbuf.toml model --corner tt_1v20_27c,ff_1v26_105c -j 2`), the model bench reads cc as 2.89 pF at tt_1v20_27c and 2.61 pF at ff_1v26_105c (5.78 and 5.21 pF without the fault), and the model's UGF follows it, 33.97 MHz against the transistors' 34.82 MHz at tt_1v20_27c and 33.24 against 33.59 MHz at ff_1v26_105c. The transistors' phase margin at mid-supply falls to 56.3 and 50.0 deg there, and the fault is caught by the phase_margin row.
