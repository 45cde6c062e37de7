# Planted faults

Each planted fault is a slip that could be made in the script of a drawn leaf. It lives as a patch in tests/faults/ and as a [[fault]] entry in the sign-off configuration of its block. signoff applies the patch with `patch -p1` to a copy of the project, runs the entry's build there, and requires that the named check or row fails in the copy. The leaves are simulated from their extracted layouts, so every circuit fault changes a layout script and is rebuilt with `make gds`.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| input_pair_unit_swapped | signoff/jonbuf_input.toml | one XMN1 unit gated by INP | lvs |
| fold_unit_swapped | signoff/jonbuf_sum.toml | one XMPS2 unit drained on DNA | lvs |
| miller_cap_half_area | signoff/jonbuf.toml | XCC drawn at half its area | spec:phase_margin |
| replica_resistor_two_segments | signoff/jonbuf.toml | RR ends after two segments | spec:output_stage_current |

## Circuit faults

We checked each circuit fault in a clone of the committed tree with the patch applied and `make gds` run, at the five sign-off corners. The clean figures are from the same commands in an unpatched copy, with another --out folder. All figures below are from the extracted layouts of the five leaves. The commands were run at the root of the copy:

```
signoff sim signoff/jonbuf.toml ac --corner tt_1v20_27c,ss_1v14_0c,ss_1v14_105c,ff_1v26_0c,ff_1v26_105c -j 2 --out /tmp/jb_faults/miller_cap_half_area
signoff sim signoff/jonbuf.toml iqout --corner tt_1v20_27c,ss_1v14_0c,ss_1v14_105c,ff_1v26_0c,ff_1v26_105c -j 2 --out /tmp/jb_faults/replica_resistor_two_segments
```

### miller_cap_half_area

XCC is drawn 43.84 um square in layout/jonbuf_comp.py, the side of half the area of the 62 um square, so the Miller capacitance falls from 5.8 pF to 2.9 pF (1.5 fF/um2 of MIM at the typical corner, and the extracted netlist shows the 43.84 um device). This is the figure Cc of the Verilog-A model. With gm1 unchanged, gm1/Cc doubles, the loop crosses unity nearer the higher poles, and the phase margin falls.

| Corner | UGF clean (MHz) | UGF fault (MHz) | PM clean (deg) | PM fault (deg) |
|---|---|---|---|---|
| tt_1v20_27c | 16.6 | 27.6 | 90.7 | 59.6 |
| ss_1v14_0c | 17.3 | 28.4 | 97.8 | 67.7 |
| ss_1v14_105c | 11.1 | 19.3 | 93.7 | 64.8 |
| ff_1v26_0c | 20.9 | 33.5 | 83.6 | 51.7 |
| ff_1v26_105c | 14.5 | 24.1 | 80.5 | 49.7 |

The phase_margin row (at least 55 deg) fails at ff_1v26_0c and ff_1v26_105c, worst 49.7 deg, 5.3 deg short. phase_margin_sense_line fails too (42.9 deg at ff_1v26_105c), while dc_gain and unity_gain_frequency still pass. The unity-gain frequency rises by 1.60 to 1.75 times, not by 2.

### replica_resistor_two_segments

The B terminal of RR sits on segment 4 of the resistor array in layout/jonbuf_out.py in place of segment 6. RR then ends at the Metal1 link between segments 3 and 4, so it is two 105 um segments, equal to RB where it must be twice RB, and segments 4 and 6 hang from B with an open end. The replica loop sets IB * RR / 2 to VDD - VSG(MPR) - VGS(MNR), so IB and the battery voltage rise towards twice their values, which takes gate drive from MPO and MNO. The schematic is not changed, and LVS of jonbuf_out refuses the layout as well (3 rppd in the layout against 2, from `signoff run signoff/jonbuf_out.toml --only lvs` in the patched copy).

| Corner | Clean, 1.14 V (%) | Clean, 1.26 V (%) | Fault, 1.14 V (%) | Fault, 1.26 V (%) |
|---|---|---|---|---|
| tt_1v20_27c | -2.1 | +3.0 | -87.4 | -96.8 |
| ss_1v14_0c | -5.5 | -0.4 | -60.1 | -88.4 |
| ss_1v14_105c | -5.6 | -1.2 | -79.6 | -92.8 |
| ff_1v26_0c | +2.2 | +7.6 | -95.7 | -98.7 |
| ff_1v26_105c | +2.6 | +7.2 | -95.6 | -97.3 |

The output_stage_current row (within 15 % of 270 uA) fails at every corner and both supplies. The smallest error is -60.1 % at ss_1v14_0c and 1.14 V (108 uA), and the largest is -98.7 % at ff_1v26_0c and 1.26 V (3.4 uA).

## Sign-off check

`signoff run signoff/jonbuf.toml --only faults -j 2` passed both entries (2 of 2 items, 2322 s). Most of that time is a run of every row on the clean tree at one core, which the check makes before it plants the faults. In the planted copies phase_margin missed with 49.7 deg at ff_1v26_105c (249 s) and output_stage_current with -98.7 % at ff_1v26_0c and 1.26 V (47 s).

In the whole `signoff run -j 6 signoff/jonbuf.toml` on the committed tree, the faults check took the clean figures from the same run's rows, so it added only the two planted runs, and it passed both in 96 s.
