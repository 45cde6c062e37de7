# Planted faults

Each planted fault is a slip that could be made in the script of a drawn leaf. It lives as a patch in tests/faults/ and as a [[fault]] entry in the sign-off configuration of its block. signoff applies the patch with `patch -p1` to a copy of the project, runs the entry's build there, and requires that the named check or row fails in the copy. The leaves are simulated from their extracted layouts, so every circuit fault changes a layout script and is rebuilt with `make gds`.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| input_pair_unit_swapped | signoff/jonbuf_input.toml | one XMN1 unit gated by INP | lvs |
| fold_unit_swapped | signoff/jonbuf_sum.toml | one XMPS2 unit drained on DNA | lvs |
| miller_cap_half_area | signoff/jonbuf.toml | XCCN and XCCP drawn at half their area | spec:phase_margin |
| miller_half_into_dpb | signoff/jonbuf.toml | XRZP strapped to DPB, DNB left open | spec:excursion_top |
| replica_resistor_two_segments | signoff/jonbuf.toml | RR ends after two segments | spec:output_stage_current |

## Circuit faults

Each circuit fault was checked in a copy of the committed tree with its patch applied and `make gds` run, at the five sign-off corners with the leaves extracted. The clean figures are those of the committed tree's `signoff run -j 6 signoff/jonbuf.toml`. The commands were run at the root of each copy:

```
signoff sim signoff/jonbuf.toml ac --corner tt_1v20_27c,ss_1v14_0c,ss_1v14_105c,ff_1v26_0c,ff_1v26_105c -j 3 --out build/fault_ac
signoff sim signoff/jonbuf.toml iqout --corner tt_1v20_27c,ss_1v14_0c,ss_1v14_105c,ff_1v26_0c,ff_1v26_105c -j 3 --out build/fault_iq
signoff sim signoff/jonbuf.toml settle --corner tt_1v20_27c,ss_1v14_0c,ss_1v14_105c,ff_1v26_0c,ff_1v26_105c -j 5 --out build/fault_settle
```

The miller_cap_half_area and miller_half_into_dpb figures are from the revision with the split Miller capacitor (ac and settle above, `-j 5`), the replica_resistor_two_segments figures from the revision before it, which did not touch jonbuf_out.

### miller_cap_half_area

XCCN and XCCP are drawn 32.67 um square in layout/jonbuf_comp.py, the side of half the area of the 46.2 um squares, so the Miller capacitance falls from 6.4 pF to 3.2 pF. These are the figures ccn and ccp of the Verilog-A model. The Miller currents still return through the cascodes, so gm1 over the carried capacitance sets the crossing, the loop crosses about twice as high, nearer the output pole, and the phase margin falls.

| Corner | UGF clean (MHz) | UGF fault (MHz) | PM clean (deg) | PM fault (deg) |
|---|---|---|---|---|
| tt_1v20_27c | 17.3 | 35.8 | 83.8 | 53.3 |
| ss_1v14_0c | 15.8 | 32.5 | 87.6 | 62.2 |
| ss_1v14_105c | 12.1 | 24.1 | 85.7 | 63.9 |
| ff_1v26_0c | 22.2 | 46.5 | 79.3 | 36.4 |
| ff_1v26_105c | 16.9 | 32.8 | 78.4 | 46.2 |

The phase_margin row (at least 55 deg) fails at tt_1v20_27c, ff_1v26_0c and ff_1v26_105c, worst 36.4 deg. phase_margin_sense_line fails at every corner (34.1 deg at ff_1v26_0c).

### miller_half_into_dpb

The far contact of XRZP is strapped on Metal3 to the DPB pin beside it, and the DNB pin is drawn as a pad that reaches nothing. Both halves of the Miller capacitor then enter DPB, as before the split, and a rising edge starves XMNC2 again (doc/failures/miller-edge-starvation.md). The schematic is not changed, and LVS of jonbuf_comp refuses the layout as well (`signoff run signoff/jonbuf_comp.toml --only lvs` in the copy finds one rppd end too many on DPB and one too few on DNB).

| Corner | Rise clean (mV) | Rise fault (mV) | Top clean (mV) | Top fault (mV) |
|---|---|---|---|---|
| tt_1v20_27c | 0.23 | 50.2 | 0.004 | 109.8 |
| ss_1v14_0c | 0.21 | 162.6 | 0.004 | 100.4 |
| ss_1v14_105c | 0.22 | 37.6 | 0.005 | 32.2 |
| ff_1v26_0c | 0.16 | 25.3 | 0.003 | 120.3 |
| ff_1v26_105c | 0.05 | 4.4 | 0.028 | 25.5 |

The excursion_top row (at most 10 mV) fails at every corner, and excursion_rise at four of them. The falling edge stays clean (0.23 mV at most).

### replica_resistor_two_segments

The B terminal of RR sits on segment 5 of the resistor array in layout/jonbuf_out.py in place of segment 7, so RR is two 105 um segments, equal to RB where it must be twice RB, and segments 5 and 7 hang from B with an open end. The replica loop sets IB * RR / 2 to VDD - VSG(MPR) - VGS(MNR), so IB and the battery voltage rise towards twice their values, which takes gate drive from MPO and MNO. The schematic is not changed, and LVS of jonbuf_out refuses the layout as well.

| Corner | Clean, 1.14 V (%) | Clean, 1.26 V (%) | Fault, 1.14 V (%) | Fault, 1.26 V (%) |
|---|---|---|---|---|
| tt_1v20_27c | -2.8 | +3.2 | -85.7 | -96.0 |
| ss_1v14_0c | -7.9 | -1.5 | -60.5 | -87.0 |
| ss_1v14_105c | -6.8 | -1.5 | -77.8 | -91.3 |
| ff_1v26_0c | +2.6 | +8.9 | -94.7 | -98.7 |
| ff_1v26_105c | +4.6 | +10.5 | -94.4 | -96.4 |

The output_stage_current row (within 15 %) fails at every corner and supply. The faults check of the sign-off run passed all three circuit faults.
