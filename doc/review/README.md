# Design-review runs

These results are simulations of the jonbuf schematic in cells/ with the SG13G2 ngspice models, at the corners of signoff/jonbuf.limits.toml. They are design runs and not sign-off gates.

Each run is a plain ngspice deck in benches/review/, registered as a bench of signoff/jonbuf.toml (review_op, review_iq, review_sweep, review_poles) and run by `signoff sim` with --schematic. No [[spec]] row uses these benches, so `signoff run` leaves them out and notes their names. scripts/review.py reads what the decks printed and writes the files below. `make review` runs every command in the table and remakes this folder.

The testbench sources 10 uA into IBIAS, drives INP through 1 kOhm and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF. INN is tied to OUT, except in review_op and review_poles, where the loop is broken at INN by an inductor that closes it for DC. The deck parameter level places the input at 0.2 V (0), mid-supply (0.5) or VDD - 0.2 V (1), and `--at vdd=1.14,1.26` moves the supply at any corner.

review_op takes its devices from ngspice's own listing (`show all`), so a device added to the cells appears with no change to the deck. The other decks name devices and nets: review_iq the output devices XOUT.XMPO and XOUT.XMNO, review_sweep the input pairs of jonbuf_input, and review_poles the cascodes, the mirror and the fold nodes of jonbuf_sum. They must follow any renaming there.

| File | Shows | Command |
| --- | --- | --- |
| [op_ff_1v26_105c_high_1v14.md](op_ff_1v26_105c_high_1v14.md) | Operating point at ff_1v26_105c, input at VDD - 0.2 V (0.940 V) | `signoff sim signoff/jonbuf.toml review_op --corner ss_1v14_0c,ff_1v26_105c --at vdd=1.14,1.26 --at level=0,1 --out build/review/op_battery --schematic -j 2` |
| [op_ff_1v26_105c_high_1v26.md](op_ff_1v26_105c_high_1v26.md) | Operating point at ff_1v26_105c, input at VDD - 0.2 V (1.060 V) | `signoff sim signoff/jonbuf.toml review_op --corner ss_1v14_0c,ff_1v26_105c --at vdd=1.14,1.26 --at level=0,1 --out build/review/op_battery --schematic -j 2` |
| [op_ff_1v26_105c_low_1v14.md](op_ff_1v26_105c_low_1v14.md) | Operating point at ff_1v26_105c, input at 0.2 V | `signoff sim signoff/jonbuf.toml review_op --corner ss_1v14_0c,ff_1v26_105c --at vdd=1.14,1.26 --at level=0,1 --out build/review/op_battery --schematic -j 2` |
| [op_ff_1v26_105c_low_1v26.md](op_ff_1v26_105c_low_1v26.md) | Operating point at ff_1v26_105c, input at 0.2 V | `signoff sim signoff/jonbuf.toml review_op --corner ss_1v14_0c,ff_1v26_105c --at vdd=1.14,1.26 --at level=0,1 --out build/review/op_battery --schematic -j 2` |
| [op_ff_1v26_105c_mid.md](op_ff_1v26_105c_mid.md) | Operating point at ff_1v26_105c, input at mid-supply (0.630 V) | `signoff sim signoff/jonbuf.toml review_op --corner ff_1v26_105c --at level=0.5 --out build/review/op_ff_1v26_105c --schematic -j 2` |
| [op_ss_1v14_0c_high.md](op_ss_1v14_0c_high.md) | Operating point at ss_1v14_0c, input at VDD - 0.2 V (0.940 V) | `signoff sim signoff/jonbuf.toml review_op --corner ss_1v14_0c --at level=0,0.5,1 --out build/review/op_ss_1v14_0c --schematic -j 2` |
| [op_ss_1v14_0c_high_1v14.md](op_ss_1v14_0c_high_1v14.md) | Operating point at ss_1v14_0c, input at VDD - 0.2 V (0.940 V) | `signoff sim signoff/jonbuf.toml review_op --corner ss_1v14_0c,ff_1v26_105c --at vdd=1.14,1.26 --at level=0,1 --out build/review/op_battery --schematic -j 2` |
| [op_ss_1v14_0c_high_1v26.md](op_ss_1v14_0c_high_1v26.md) | Operating point at ss_1v14_0c, input at VDD - 0.2 V (1.060 V) | `signoff sim signoff/jonbuf.toml review_op --corner ss_1v14_0c,ff_1v26_105c --at vdd=1.14,1.26 --at level=0,1 --out build/review/op_battery --schematic -j 2` |
| [op_ss_1v14_0c_low.md](op_ss_1v14_0c_low.md) | Operating point at ss_1v14_0c, input at 0.2 V | `signoff sim signoff/jonbuf.toml review_op --corner ss_1v14_0c --at level=0,0.5,1 --out build/review/op_ss_1v14_0c --schematic -j 2` |
| [op_ss_1v14_0c_low_1v14.md](op_ss_1v14_0c_low_1v14.md) | Operating point at ss_1v14_0c, input at 0.2 V | `signoff sim signoff/jonbuf.toml review_op --corner ss_1v14_0c,ff_1v26_105c --at vdd=1.14,1.26 --at level=0,1 --out build/review/op_battery --schematic -j 2` |
| [op_ss_1v14_0c_low_1v26.md](op_ss_1v14_0c_low_1v26.md) | Operating point at ss_1v14_0c, input at 0.2 V | `signoff sim signoff/jonbuf.toml review_op --corner ss_1v14_0c,ff_1v26_105c --at vdd=1.14,1.26 --at level=0,1 --out build/review/op_battery --schematic -j 2` |
| [op_ss_1v14_0c_mid.md](op_ss_1v14_0c_mid.md) | Operating point at ss_1v14_0c, input at mid-supply (0.570 V) | `signoff sim signoff/jonbuf.toml review_op --corner ss_1v14_0c --at level=0,0.5,1 --out build/review/op_ss_1v14_0c --schematic -j 2` |
| [op_tt_1v20_27c_high.md](op_tt_1v20_27c_high.md) | Operating point at tt_1v20_27c, input at VDD - 0.2 V (1.000 V) | `signoff sim signoff/jonbuf.toml review_op --corner tt_1v20_27c --at level=0,0.5,1 --out build/review/op_tt_1v20_27c --schematic -j 2` |
| [op_tt_1v20_27c_low.md](op_tt_1v20_27c_low.md) | Operating point at tt_1v20_27c, input at 0.2 V | `signoff sim signoff/jonbuf.toml review_op --corner tt_1v20_27c --at level=0,0.5,1 --out build/review/op_tt_1v20_27c --schematic -j 2` |
| [op_tt_1v20_27c_mid.md](op_tt_1v20_27c_mid.md) | Operating point at tt_1v20_27c, input at mid-supply (0.600 V) | `signoff sim signoff/jonbuf.toml review_op --corner tt_1v20_27c --at level=0,0.5,1 --out build/review/op_tt_1v20_27c --schematic -j 2` |
| [iq.md](iq.md) | Supply current and output-stage current | `signoff sim signoff/jonbuf.toml review_iq --out build/review/iq --schematic -j 2` |
| [sweep_ff_1v26_105c.md](sweep_ff_1v26_105c.md) | Input sweep at ff_1v26_105c | `signoff sim signoff/jonbuf.toml review_sweep --corner ss_1v14_0c,tt_1v20_27c,ff_1v26_105c --out build/review/sweep --schematic -j 2` |
| [sweep_ss_1v14_0c.md](sweep_ss_1v14_0c.md) | Input sweep at ss_1v14_0c | `signoff sim signoff/jonbuf.toml review_sweep --corner ss_1v14_0c,tt_1v20_27c,ff_1v26_105c --out build/review/sweep --schematic -j 2` |
| [sweep_tt_1v20_27c.md](sweep_tt_1v20_27c.md) | Input sweep at tt_1v20_27c | `signoff sim signoff/jonbuf.toml review_sweep --corner ss_1v14_0c,tt_1v20_27c,ff_1v26_105c --out build/review/sweep --schematic -j 2` |
| [poles_ss_1v14_105c.md](poles_ss_1v14_105c.md) | Loop gain and summing-stage poles at ss_1v14_105c | `signoff sim signoff/jonbuf.toml review_poles --corner tt_1v20_27c,ss_1v14_105c --at level=0,0.5,1 --out build/review/poles --schematic -j 2` |
| [poles_tt_1v20_27c.md](poles_tt_1v20_27c.md) | Loop gain and summing-stage poles at tt_1v20_27c | `signoff sim signoff/jonbuf.toml review_poles --corner tt_1v20_27c,ss_1v14_105c --at level=0,0.5,1 --out build/review/poles --schematic -j 2` |

## Reading the results

- PMOS voltages and currents are magnitudes, and a device is marked LOW when VDS - VDSsat is under 50 mV. A diode-connected device that carries almost no current (the N tail mirror with the input low) is marked too, with no harm to the circuit.
- The input capacitance on INN is measured with the loop broken and INP held through 1 kOhm, so the gate-source capacitance of the pair is partly bootstrapped by its tail node.
- The gm dip is how far the smallest total gm from 0.2 V to VDD - 0.2 V lies below the mean over the same range.
- A pole ratio is the node pole over the measured UGF of the loop gain at the same input level.
- A run whose ngspice output is missing a value, or whose operating point fell back to a transient, stops with an error and writes no result file.

## Budgets

The runs are read against the design budgets, which are tighter than the specification's limits:

- gate capacitance on INN under 1 pF,
- gm dip through the hand-over 15 % or less,
- output pole at 3.5 times the UGF, every other pole at 10 times the UGF or more,
- phase margin of 62 deg at 0.2 V, mid-supply and VDD - 0.2 V (limit 55 deg),
- supply current 470 uA at tt_1v20_27c (limit 600 uA) with an output-stage Iq near 270 uA.
