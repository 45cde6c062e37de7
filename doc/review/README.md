# Design-review runs

These results are simulations of the jonbuf schematic in cells/ with the SG13G2 ngspice models, at the corners of signoff/jonbuf.limits.toml. They are design runs and not sign-off gates. Each run builds its own deck under build/review/ and runs one ngspice process on one thread.

The testbench sources 10 uA into IBIAS, drives INP through 1 kOhm and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF. INN is tied to OUT, except in the AC run, where the loop is broken at INN. Every file below is made again by `make review`, which runs `python3 scripts/review.py all`.

| File | Shows | Command |
| --- | --- | --- |
| [op_ss_1v14_0c_mid.md](op_ss_1v14_0c_mid.md) | Every device's operating point at ss_1v14_0c with the input at mid-supply (0.570 V), with the input gate capacitance | `python3 scripts/review.py op --corner ss_1v14_0c --vin mid` |
| [op_ff_1v26_105c_mid.md](op_ff_1v26_105c_mid.md) | Every device's operating point at ff_1v26_105c with the input at mid-supply (0.630 V), with the input gate capacitance | `python3 scripts/review.py op --corner ff_1v26_105c --vin mid` |
| [op_ss_1v14_0c_low.md](op_ss_1v14_0c_low.md) | Every device's operating point at ss_1v14_0c with the input at 0.2 V, with the input gate capacitance | `python3 scripts/review.py op --corner ss_1v14_0c --vin low` |
| [op_ss_1v14_0c_high.md](op_ss_1v14_0c_high.md) | Every device's operating point at ss_1v14_0c with the input at VDD - 0.2 V (0.940 V), with the input gate capacitance | `python3 scripts/review.py op --corner ss_1v14_0c --vin high` |
| [op_tt_1v20_27c_mid.md](op_tt_1v20_27c_mid.md) | Every device's operating point at tt_1v20_27c with the input at mid-supply (0.600 V), with the input gate capacitance | `python3 scripts/review.py op --corner tt_1v20_27c --vin mid` |
| [iq.md](iq.md) | Supply current and MPO, MNO currents at mid-supply at every corner, from a transient and from the operating point | `python3 scripts/review.py iq` |
| [sweep_ss_1v14_0c.md](sweep_ss_1v14_0c.md) | Gm of each input pair and OUT - INP from 0 V to VDD at ss_1v14_0c, with the gm dip | `python3 scripts/review.py sweep --corner ss_1v14_0c` |
| [sweep_tt_1v20_27c.md](sweep_tt_1v20_27c.md) | Gm of each input pair and OUT - INP from 0 V to VDD at tt_1v20_27c, with the gm dip | `python3 scripts/review.py sweep --corner tt_1v20_27c` |
| [sweep_ff_1v26_105c.md](sweep_ff_1v26_105c.md) | Gm of each input pair and OUT - INP from 0 V to VDD at ff_1v26_105c, with the gm dip | `python3 scripts/review.py sweep --corner ff_1v26_105c` |
| [poles_tt_1v20_27c.md](poles_tt_1v20_27c.md) | Pole positions from the operating point and the loop gain's UGF and phase margin at tt_1v20_27c, at each input level | `python3 scripts/review.py poles --corner tt_1v20_27c --vin low mid high` |
| [poles_ss_1v14_105c.md](poles_ss_1v14_105c.md) | Pole positions from the operating point and the loop gain's UGF and phase margin at ss_1v14_105c, at each input level | `python3 scripts/review.py poles --corner ss_1v14_105c --vin low mid high` |

## Reading the results

- PMOS voltages are magnitudes, and a device is marked LOW when VDS - VDSsat is under 50 mV. A diode-connected device that carries almost no current (the N tail mirror with the input low) is marked too, with no harm to the circuit.
- Cgg is PSP's cgg plus both overlap capacitances, as in the gm/ID tables.
- The gm dip is how far the minimum total gm from 0.2 V to VDD - 0.2 V lies below the mean over the same range.
- A pole ratio is the pole's frequency over the UGF estimate from the input gm and the Miller capacitance.
- A run whose operating point fails, or whose ngspice output is missing a value, stops with an error and writes no result file.

## Budgets

The runs are read against the design budgets, which are tighter than the specification's limits:

- gate capacitance on INN under 1 pF,
- gm dip through the hand-over 15 % or less,
- output pole at 3.5 times the UGF, every other pole at 10 times the UGF or more,
- phase margin of 62 deg at 0.2 V, mid-supply and VDD - 0.2 V (limit 55 deg),
- supply current 470 uA at tt_1v20_27c (limit 600 uA) with an output-stage Iq near 270 uA.
