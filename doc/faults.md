# Planted faults

Each planted fault is a slip that could be made in the script of a drawn leaf. It lives as a patch in tests/faults/ and as a [[fault]] entry in the sign-off configuration of its block. signoff applies the patch with `patch -p1` to a copy of the project, runs the entry's build there, and requires that the named check or row fails in the copy. The leaves are simulated from their extracted layouts, so every circuit fault changes a layout script and is rebuilt with `make gds`.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| input_pair_unit_swapped | signoff/jonbuf_input.toml | one XMN1 unit gated by INP | lvs |
| fold_unit_swapped | signoff/jonbuf_sum.toml | one XMPS2 unit drained on DNA | lvs |
| miller_cap_half_area | signoff/jonbuf.toml | XCC drawn at half its area | spec:phase_margin |
| replica_resistor_two_segments | signoff/jonbuf.toml | RR ends after two segments | spec:output_stage_current |

## Circuit faults

Each circuit fault was checked in a copy of the committed tree with its patch applied and `make gds` run, at the five sign-off corners with the leaves extracted. The clean figures are those of the committed tree's `signoff run -j 6 signoff/jonbuf.toml`. The commands were run at the root of each copy:

```
signoff sim signoff/jonbuf.toml ac --corner tt_1v20_27c,ss_1v14_0c,ss_1v14_105c,ff_1v26_0c,ff_1v26_105c -j 3 --out build/fault_ac
signoff sim signoff/jonbuf.toml iqout --corner tt_1v20_27c,ss_1v14_0c,ss_1v14_105c,ff_1v26_0c,ff_1v26_105c -j 3 --out build/fault_iq
```

### miller_cap_half_area

XCC is drawn 43.84 um square in layout/jonbuf_comp.py, the side of half the area of the 62 um square, so the Miller capacitance falls from 5.8 pF to 2.9 pF. This is the figure cc of the Verilog-A model, and the model bench under the fault reads it as 2.89 pF at tt_1v20_27c (doc/model.md). With the Miller current taken into DPB, gm1 over cc still sets the crossing, so the loop crosses nearly twice as high, nearer the output pole, and the phase margin falls.

| Corner | UGF clean (MHz) | UGF fault (MHz) | PM clean (deg) | PM fault (deg) |
|---|---|---|---|---|
| tt_1v20_27c | 16.3 | 32.0 | 80.0 | 54.0 |
| ss_1v14_0c | 15.2 | 30.3 | 82.0 | 60.9 |
| ss_1v14_105c | 11.7 | 22.8 | 81.2 | 61.5 |
| ff_1v26_0c | 20.6 | 39.9 | 77.8 | 43.1 |
| ff_1v26_105c | 16.6 | 31.1 | 76.5 | 47.7 |

The phase_margin row (at least 55 deg) fails at tt_1v20_27c, ff_1v26_0c and ff_1v26_105c, worst 43.1 deg. phase_margin_sense_line fails at every corner (32.4 deg at ff_1v26_0c).

### replica_resistor_two_segments

The B terminal of RR sits on segment 5 of the resistor array in layout/jonbuf_out.py in place of segment 7, so RR is two 105 um segments, equal to RB where it must be twice RB, and segments 5 and 7 hang from B with an open end. The replica loop sets IB * RR / 2 to VDD - VSG(MPR) - VGS(MNR), so IB and the battery voltage rise towards twice their values, which takes gate drive from MPO and MNO. The schematic is not changed, and LVS of jonbuf_out refuses the layout as well.

| Corner | Clean, 1.14 V (%) | Clean, 1.26 V (%) | Fault, 1.14 V (%) | Fault, 1.26 V (%) |
|---|---|---|---|---|
| tt_1v20_27c | -2.8 | +3.2 | -85.7 | -96.0 |
| ss_1v14_0c | -7.9 | -1.5 | -60.5 | -87.0 |
| ss_1v14_105c | -6.8 | -1.5 | -77.8 | -91.3 |
| ff_1v26_0c | +2.6 | +8.9 | -94.7 | -98.7 |
| ff_1v26_105c | +4.6 | +10.5 | -94.4 | -96.4 |

The output_stage_current row (within 15 %) fails at every corner and supply. The same run's faults check passed both faults.
