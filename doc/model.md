# jonbuf Verilog-A model

models/jonbuf.va is a two-stage macromodel of jonbuf with split cascoded Miller compensation, for OpenVAF. Its ports are those of the transistor cell (VDD, VSS, IBIAS, INP, INN, OUT), so a deck can take either. Every parameter comes from block benches on the transistors at one corner, which the sign-off runs at each corner as the bench `model`.

## Equations

The model has five inner nodes: GP (the summing node), DPB and DNB (the sources of the summing stage's cascodes XMNC2 and XMPC2, where the two Miller currents enter) and CZN and CZP (between each Miller capacitor and its series resistor). With vid = V(INP) - V(INN) + vos and the input level x = (V(INP) + V(INN))/2:

- First stage: a current i1 = I1 tanh(gm1(x) vid / I1) leaves GP, where I1 is i1max_rise for vid > 0 and i1max_fall otherwise. gm1(x) is the parabola through gm1_low at level_low, gm1 at mid-supply and gm1_high at level_high, held at its end values outside them.
- GP: r1 to mid-supply, c1 to VSS, and a clamp of conductance glimit beyond either rail.
- Miller paths: ccn from OUT to CZN and rzn from CZN to DPB, and ccp from OUT to CZP and rzp from CZP to DNB. DPB and DNB are each held near ground by a 1 S conductance, the cascodes taken as ideal current buffers, and the currents that enter them, times hcn and hcp, flow into GP. A current into DPB lowers XMNC2's current and one into DNB raises XMPC2's, so both raise GP. The block bench confirms the sign, reading both shares as positive (0.984 and 0.977 at tt_1v20_27c). Beside them cf and gf couple GP to OUT (the output block's own coupling).
- Output stage: io = -gm2 (V(GP) - Vmid) - (V(OUT) - Vmid)/r2 - ilimit flows into OUT, where ilimit is glimit times a smooth ramp (knee 2 mV) beyond VDD - swing_high and below VSS + swing_low. c2 loads OUT. knee and glimit (1 S) are not measured: the model bench writes them to the card as set in scripts/measure/model.py.
- Supply: the output current is split class-AB, with isource - isink = io and isource isink = iqo^2, isource from VDD and isink to VSS. The rest of the quiescent current, iq - iqo, flows from VDD to VSS. IBIAS is a resistor rbias to VSS.

The loop gain is then gm1 R1 gm2 (r2 || RL) at low frequency, and it crosses unity near gm1/(2 pi (hcn ccn + hcp ccp)). Because both capacitors return their current into GP through the cascodes rather than tying GP to OUT, GP carries only c1 of its own, and above the dominant pole the output devices see the supply through their gates far less than with a capacitor on GP.

## What the model leaves out

- The cascodes' own input conductance at DPB and DNB. With XMNC2's (about 1.1 mS) in series with the single Miller path of the earlier revision, the model crossed unity at 24.9 MHz against the transistors' 17.3 MHz at tt_1v20_27c (doc/failures/cascode-model-conductance.md).
- The pole at DNB that XCCP makes, against which XRZP's zero is placed (cells/jonbuf_comp.spice). The model has the zero of rzp and ccp near 33 MHz alone, so its phase leads the transistors' from about 3 MHz, while theirs stays within 2.5 deg of -90 deg up to 15 MHz. It keeps 11.5 to 15.4 deg more phase margin and crosses 2.2 to 7.3 % low at the five corners, leaves extracted.
- The inner poles of the blocks beyond the crossing. The transistors' phase passes -150 deg at 90 to 100 MHz, the model's near 300 MHz.

We checked the DNB branch at tt_1v20_27c on hand-edited copies of the loop and model decks of the run under Agreement. With XRZP replaced by 1 Ohm the transistors cross at 16.06 MHz with 83.1 deg, and the model with rzp = 0 at 16.10 MHz with 89.0 deg, so most of the crossing error comes with rzp. Adding XMPC2's input resistance to rzp instead, as 2.2 or 3 kOhm, moves the model's crossing to 19.5 and 22.4 MHz, further from the transistors' 18.43 MHz, so the ideal buffer stays.

## Parameters and their block benches

scripts/measure/model.py runs these decks with the corner's header ($SIGNOFF_HEADER) and the cells of the run ($SIGNOFF_NETLIST, the extracted leaves), each in a folder of its own under the run folder.

| Parameter | Deck | How it is measured |
|---|---|---|
| gm1, gm1_low, gm1_high | benches/model/blocks_ac.sp | current out of jonbuf_sum into GP per volt at the input, at 10 Hz, with GP's voltage and the Miller currents into DPB and DNB taken out by runs with test currents into GP, DPB and DNB; at mid-supply, 0.2 V and VDD - 0.2 V |
| r1 | blocks_ac.sp | 1 / (jonbuf_sum's output conductance plus jonbuf_out's conductance at GP), at 10 Hz |
| c1 | blocks_ac.sp | jonbuf_sum's and jonbuf_out's capacitance at GP at 1 MHz, plus the core's wire load on GP |
| ccn, rzn | blocks_ac.sp | the impedance of jonbuf_comp between DPB and OUT at 1 MHz |
| ccp, rzp | blocks_ac.sp | the impedance of jonbuf_comp between DNB and OUT at 1 MHz |
| hcn, hcp | blocks_ac.sp | the shares of test currents into DPB and into DNB that leave jonbuf_sum at GP, at 10 Hz, solved with jonbuf_sum's output admittance from the runs with test currents into GP, DPB and DNB |
| cf, gf | blocks_ac.sp | jonbuf_out's transadmittance from OUT back to its GP pin |
| gm2, r2, c2 | blocks_ac.sp | jonbuf_out's transadmittance from GP to OUT and its output admittance, from runs with test currents into GP and into OUT, with the stated load; c2 adds the wire load on OUT |
| iqo, rbias | blocks_ac.sp | operating point: current into jonbuf_out's VDDO pin, and V(IBIAS) at 10 uA |
| i1max_rise, i1max_fall | benches/model/blocks_slew.sp | peak of the summed currents through jonbuf_comp's DPB and DNB pins in a 0.5 V step about mid-supply, rising and falling |
| swing_low, swing_high, iq | benches/model/swing.sp | OUT with 2 kOhm to mid-supply and the input driven to each rail through 1 kOhm; VDD current at mid-supply, bias current excluded |
| vos | benches/offset.sp | the offset bench at mid-supply |

The block benches use benches/model/core_probed.sp, which is jonbuf_core with zero-volt sources as ammeters on the signal pins of jonbuf_sum, jonbuf_comp (OUT, DPB and DNB) and jonbuf_out, and GP, DPB and DNB brought out for test currents. Every block is loaded by its next stage, and tests/test_model.py checks that its instances and wire loads are those of jonbuf_core. The loop is broken at INN as in the ac bench.

## The card and its defaults

No parameter of the model has a usable default. Each defaults to UNSET (-1e30), which lies outside its range (for vos and gf, which may take either sign, it is excluded from the range), so a card that leaves an entry out stops every deck on the model with "Parameter NAME is out of bounds!" instead of falling back to a typical value that could still agree with the transistors. The model also counts the entries that the card left out in its operating-point variable `defaulted`, which benches/model/model_ac.sp prints.

The model bench fails when:
- the card lacks a parameter that models/jonbuf.va declares, or gives one that it does not declare (scripts/measure/model.py reads the parameter list from the Verilog-A file, so a changed model asks for a changed card);
- ngspice reports a parameter out of bounds;
- the compiled model reports `defaulted` other than 0.

tests/test_model.py drops each entry in turn from a card and expects the bench's check and, separately, the compiled model to fail, and checks with a model copy whose gm1, ccn, hcn, ccp, hcp, gm2, r1 or r2 falls back to a typical value again that the count of defaulted entries alone fails the bench. A linear stand-in core with known admittances (tests/cases/model/linear_core.sp) must come back within 1 %. Its cascodes hand 0.958 of DPB's current and 0.9 of DNB's to GP, and its two Miller branches differ (3.2 pF and 200 Ohm, 2.4 pF and 1.5 kOhm), so a swapped branch or sign fails. A one-pole card must cross at gm1/(2 pi (hcn ccn + hcp ccp)) with the capacitance on either branch.

## The model deck

The bench then compiles the model with openvaf, writes the card, and runs benches/model/model_ac.sp, which is benches/model/loop.sp with the model in place of the cell. Both give the loop gain at mid-supply with the 1 kOhm source and the stated load, and ugf_error_pct is the model's unity-gain frequency against the transistors', in percent of the transistors'.

## Agreement

These figures are from the model bench of the sign-off run of this revision, `signoff run -j 6 signoff/jonbuf.toml`, with every leaf extracted. The transistor columns are the cell jonbuf in benches/model/loop.sp, and the model columns the Verilog-A model with the parameters below it, at mid-supply.

| Corner | UGF, transistors (MHz) | UGF, model (MHz) | Error (%) | DC gain, both (dB) | PM, transistors (deg) | PM, model (deg) |
|---|---|---|---|---|---|---|
| tt_1v20_27c | 18.61 | 17.61 | 5.3 | 77.8 | 88.9 | 100.9 |
| ss_1v14_0c | 18.67 | 18.26 | 2.2 | 77.4 | 88.2 | 103.6 |
| ss_1v14_105c | 13.77 | 13.46 | 2.2 | 72.7 | 88.0 | 100.6 |
| ff_1v26_0c | 22.27 | 20.64 | 7.3 | 80.0 | 88.3 | 99.8 |
| ff_1v26_105c | 17.88 | 17.11 | 4.3 | 73.3 | 85.4 | 97.8 |

model_ugf_agreement (at most 15 %) is met at every corner, worst 7.3 % at ff_1v26_0c. With the single Miller capacitor the worst was 5.0 %. The model's DC gain equals the transistors', because r1 and r2 are read in the same loop. Its phase margin is 11.5 to 15.4 deg larger, as described above. On the schematic the same bench gave 4.5, 1.6 and 3.6 % at tt_1v20_27c, ss_1v14_105c and ff_1v26_105c (`signoff sim signoff/jonbuf.toml model --corner CORNER --schematic`).

| Parameter | tt_1v20_27c | ss_1v14_105c | ff_1v26_105c |
|---|---|---|---|
| gm1 at 0.2 V, mid-supply, VDD - 0.2 V (uS) | 610, 650, 695 | 486, 549, 520 | 556, 581, 613 |
| r1 (MOhm) | 1.20 | 0.94 | 0.85 |
| c1 (pF) | 0.86 | 0.85 | 0.89 |
| ccn, ccp (pF) | 3.21, 3.21 | 3.53, 3.53 | 2.89, 2.89 |
| rzn, rzp (Ohm) | 196, 1502 | 214, 1662 | 177, 1378 |
| hcn, hcp | 0.984, 0.977 | 0.980, 0.967 | 0.975, 0.965 |
| cf (pF) | 0.068 | 0.066 | 0.067 |
| gm2 (mS) | 7.23 | 5.86 | 6.69 |
| r2 (kOhm) | 4.43 | 4.83 | 4.63 |
| c2 (pF) | 3.43 | 2.83 | 2.95 |
| i1max_rise, i1max_fall (uA) | 82, 127 | 73, 113 | 89, 119 |
| swing_low, swing_high (mV) | 13.5, 12.5 | 21.0, 16.8 | 43.2, 13.9 |
| vos (mV) | 0.23 | 0.19 | 0.21 |
| iq, iqo (uA) | 535, 271 | 513, 252 | 589, 299 |

## Under the planted capacitor fault

The circuit fault miller_cap_half_area draws XCCN and XCCP at half their area. In a copy with the patch applied and the leaves extracted (`signoff sim signoff/jonbuf.toml model --corner tt_1v20_27c`), the model bench reads ccn and ccp as 1.61 pF each at tt_1v20_27c against 3.21 pF without the fault, and the model crosses at 34.65 MHz against the transistors' 39.13 MHz (11.4 %).
