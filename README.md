# jonbuf

jonbuf is a rail-to-rail class-AB unity-gain buffer built from the 1.2 V core devices of IHP SG13G2. It drives 2 kOhm to mid-supply in parallel with 20 pF from a 1 kOhm source, over 1.14 to 1.26 V and 0 to 105 C, with an untrimmed input offset sigma within 3 mV. It drives the sense line and sampling capacitor of a processor's voltage and droop monitor.

```
             +-------------------------------------------------------------+
 IBIAS ----->| jonbuf_bias  tail, fold, cascode, switch and replica biases  |
             +----+-----------------+------------------+-------------------+
                  |                 |                  |
 INP --->+--------v------+  +-------v--------+  +------v--------------------+
         | jonbuf_input  |  | jonbuf_sum     |  | jonbuf_out                |
 INN --->| P pair, N pair|=>| folded cascode |=>| GP -> MPO (source at VDD) |
         | tail switch   |  | LV cascode     |  | floating battery MBN, MBP |---> OUT
         | ISW copy      |->| mirror, GP, GN |  | replicas set Iq           |
         +---------------+  +-------^--------+  | GN -> MNO (source at VSS) |
                                    |           +-------------+-------------+
                                    +------ jonbuf_comp <-----+
                                      (Miller, OUT to GP and GN)
```

Both input pairs run in weak inversion, and a tail switch hands one 60 uA tail from the P pair to the N pair as the input rises. A quarter-size copy of the switched current returns half of the N tail to each fold node and to each sink node, so the 40 uA summing branch, the floating battery and the summing mirror carry the same current at every input level. Each output gate is driven from its own rail, and the battery between GP and GN, set by replica stacks of the output devices, holds the quiescent current near 27 times a 10 uA reference (270 uA). The design notes are in doc/ (offset budget, gm/ID method, design review, failure notes).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.14 to 1.26 V |
| VSS | supply | ground and substrate |
| IBIAS | input | 10 uA sourced into the pin, sunk by an NMOS diode |
| INP | input | signal input, 0 V to VDD |
| INN | input | feedback input, tied to OUT, or to the far end of a sense line of at most 150 Ohm |
| OUT | output | 2 kOhm to mid-supply in parallel with 20 pF |

## Results

Every figure below is from `signoff run signoff/jonbuf.toml` (the CI run) on the schematic netlists with the kit's models, estimated wire loads and the kit's junction areas. No layout is drawn yet, so no figure is extracted. The worst value is over the five corners of signoff/jonbuf.limits.toml, and rows that the specification sets at the typical corner are judged there alone. Offset sigmas are over 30 fixed-seed mismatch samples at tt_1v20_27c.

| Row | Limit | tt_1v20_27c | Worst | Where | Status |
|---|---|---|---|---|---|
| dc_gain | at least 65 dB | 75.6 dB | 65.1 dB | ff_1v26_105c | met |
| unity_gain_frequency | at least 8 MHz | 14.7 MHz | 10.3 MHz | ss_1v14_105c | met |
| phase_margin | at least 55 deg | 78.2 deg | 71.4 deg | ff_1v26_105c | met |
| offset_sigma_low | at most 3 mV | 0.85 mV | | | met |
| offset_sigma_mid | at most 3 mV | 0.81 mV | | | met |
| offset_sigma_high | at most 3 mV | 1.08 mV | | | met |
| thd | at most -55 dB | -67.9 dB | -65.4 dB | ff_1v26_105c | met |
| settling_rise | at most 300 ns | 102 ns | 130 ns | ss_1v14_105c | met |
| settling_fall | at most 300 ns | 103 ns | 133 ns | ss_1v14_105c | met |
| quiescent_current | at most 600 uA | 524 uA | | | met |
| model_ugf_agreement | at most 15 % | | | | not built |
| tracking_typical | at most 5 mV | 0.36 mV | | | met |
| tracking | at most 5 mV | 0.36 mV | 0.79 mV | ff_1v26_105c | met |
| start_up | at most 5 us | 0.018 us | 0.033 us | ss_1v14_105c | met |
| psrr (stretch) | at least 50 dB | 72.8 dB | | | met |
| start_up_slow_supply (project) | at most 5 us | 0 us | 0 us | | met |
| start_up_late_bias (project) | at most 5 us | 0 us | 0 us | | met |
| phase_margin_sense_line (project) | at least 55 deg | 67.9 deg | 61.5 deg | ff_1v26_105c | met |

Every transistor row is met at every corner on the schematic. dc_gain at ff_1v26_105c has only 0.1 dB to spare (doc/failures/hot-corner-gain.md). A start-up figure of 0 us means that the output and the supply current were already in band when the ramp ended. The model row and the parts not built yet (model, layout, planted faults) are listed in signoff/pending, which CI prints. The 300-sample offset run (`make offset300`) gives 0.86, 0.82 and 1.10 mV (doc/offset_budget.md).

## Commands

Run every bench at the typical corner and print the table of its rows:

```
make typical
```

Pass the tests (gm/ID tables, the measurement and review unit tests, and `signoff run` on every configuration in signoff/):

```
make test
```

Other targets: `make tables` (gm/ID tables), `make bench BENCH=settle CORNER=ss_1v14_105c` (one bench at one corner), `make offset300` (300 mismatch samples), `make review` (the design-review benches through `signoff sim`, results in doc/review/), `make signoff` and `make layout-rules` (the project's own measurement of LU.b and wide-metal spacing on every GDS in build/gds/). The whole sign-off run takes about 20 s of wall time on 8 cores.

## Tools

The project needs `signoff`, the installed sign-off command, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that fails is listed in signoff/pending. It also needs ngspice 45 with the PSP OSDI models, the IHP SG13G2 PDK under $PDK_ROOT, and Python 3.11 with numpy, pytest and the klayout module (requirements.txt). `.ci/run` installs the Python packages and any missing system tools and then runs `make test`.

The gm/ID look-up is our own (scripts/gmid_lookup.py). pygmid, from PyPI, was tried and its look-up agreed with ours, but its sweep scripts drive Spectre only, so it is not used (doc/gmid.md).

## Files

| Folder | Contents |
|---|---|
| cells/ | hand-written SPICE subcircuits, one block a file, and the top cell jonbuf |
| benches/ | ngspice testbenches, one for each bench of the sign-off configuration, and the design-review decks in benches/review/ |
| scripts/ | gm/ID tables, measurements run after the benches, design-review result tables |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| doc/ | offset budget, gm/ID method, design review, review results, failure notes |
| tests/ | unit tests, with their inputs in tests/cases/ |
