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

Every figure below is from `signoff run signoff/jonbuf.toml` (the CI run) with the kit's models. jonbuf_input and jonbuf_sum are simulated from their extracted layouts (devices and wiring capacitance), and the other three blocks and the top cell from their schematics with estimated wire loads and the kit's junction areas, so signoff still reports each row as met on the schematic. The worst value is over the five corners of signoff/jonbuf.limits.toml, and rows that the specification sets at the typical corner are judged there alone. Offset sigmas are over 30 fixed-seed mismatch samples at tt_1v20_27c.

| Row | Limit | tt_1v20_27c | Worst | Where | Status |
|---|---|---|---|---|---|
| dc_gain | at least 65 dB | 75.0 dB | 69.6 dB | ss_1v14_105c | met |
| unity_gain_frequency | at least 8 MHz | 16.9 MHz | 11.2 MHz | ss_1v14_105c | met |
| phase_margin | at least 55 deg | 91.3 deg | 81.3 deg | ff_1v26_105c | met |
| offset_sigma_low | at most 3 mV | 0.91 mV | | | met |
| offset_sigma_mid | at most 3 mV | 0.87 mV | | | met |
| offset_sigma_high | at most 3 mV | 1.11 mV | | | met |
| thd | at most -55 dB | -68.6 dB | -64.8 dB | ff_1v26_105c | met |
| settling_rise | at most 300 ns | 109 ns | 140 ns | ss_1v14_105c | met |
| settling_fall | at most 300 ns | 111 ns | 141 ns | ss_1v14_105c | met |
| quiescent_current | at most 600 uA | 538 uA | | | met |
| model_ugf_agreement | at most 15 % | | | | not built |
| tracking_typical | at most 5 mV | 0.53 mV | | | met |
| tracking | at most 5 mV | 0.53 mV | 1.07 mV | ff_1v26_105c | met |
| start_up | at most 5 us | 1.07 us | 1.32 us | ss_1v14_0c | met |
| psrr (stretch) | at least 50 dB | 68.8 dB | | | met |
| start_up_slow_supply (project) | at most 5 us | 0 us | 0 us | | met |
| start_up_late_bias (project) | at most 5 us | 0.78 us | 1.16 us | ff_1v26_105c | met |
| phase_margin_sense_line (project) | at least 55 deg | 81.3 deg | 72.1 deg | ff_1v26_105c | met |

Every transistor row is met at every corner, and dc_gain has its least margin (4.6 dB) at ss_1v14_105c. A start-up figure of 0 us means that the output and the supply current were already in band when the ramp ended. The model row and the parts not built yet (model, the other layouts, planted circuit faults) are listed in signoff/pending, which CI prints. The 300-sample offset run (`make offset300`) gave 0.86, 0.82 and 1.10 mV with every block as a schematic (doc/offset_budget.md), and has not been repeated with the drawn blocks extracted.

## Layout

Each drawn block is a short KLayout script in layout/ that places the kit's device cells (SG13_dev) and wires them by hand, and `make gds` writes its GDS to build/gds/. The unit sizes of each row sit in a table at the top of its script. Every drawn block has a configuration signoff/jonbuf_LEAF.toml that checks DRC and LVS, extracts the block and runs the tracking bench on it with the other blocks as schematics.

- jonbuf_input has both input pairs in common-centroid rows (ABBA over BAAB, four units a device, dummies at the row ends) and the P pair in its own n-well tied to SP. The tail mirror XMNM, XMNT and XMNK is one row of equal two-finger units (25 um, 1 um long), interleaved M T M T K T M T M between dummies, and this row sets the width of the array.
- jonbuf_sum has the summing mirror XMNS1, XMNS2 as an ABBA row of single-finger units and the NMOS cascodes side by side above it. Every PMOS sits in one n-well tied to VDD: the PMOS cascodes side by side, the switch-compensation row with XMPK at its centre and the copies XMPK1, XMPK2, XMPJ1 and XMPJ2 mirrored about it, and the fold sources XMPS1, XMPS2 interdigitated ABBAABBAAB in two-finger units. Every row ends in dummies.

| Check | jonbuf_input | jonbuf_sum |
|---|---|---|
| DRC, kit deck | no violation | no violation |
| LU.b and wide-metal spacing (`make layout-rules`) | no violation | no violation |
| LVS, shorted dummies dropped | 27 instances and 11 ports, unique match | 27 instances and 11 ports, unique match |
| Area | 7456 um2 | 5585 um2 |
| Wiring capacitance | 276 fF | 277 fF |
| tracking_drawn, tt_1v20_27c | 0.53 mV | 0.53 mV |
| tracking_drawn, ss_1v14_0c | 0.35 mV | 0.35 mV |
| tracking_drawn, ff_1v26_105c | 1.07 mV | 1.07 mV |
| Planted fault | input_pair_unit_swapped, caught by LVS | fold_unit_swapped, caught by LVS |

At tt_1v20_27c the ac bench with jonbuf_input and jonbuf_sum extracted gives 75.0 dB, 16.9 MHz and 91.3 deg, against 75.0 dB, 17.0 MHz and 91.9 deg with jonbuf_sum as a schematic.

![jonbuf_input](doc/layout/jonbuf_input.png)
![jonbuf_sum](doc/layout/jonbuf_sum.png)

jonbuf_comp is the 62 um square MIM XCC with its top plate on OUT, so the bottom plate's capacitance to the substrate loads CZ and not the output, and the straight rppd XRZ beside it. jonbuf_bias has the master diode XMNB and its copies XMN1, XMN2, XMN3 and XMN5 as two units each in one row, placed symmetrically about its centre with dummies at the ends, and XMPF and XMP4 alternating unit by unit in the n-well. The replicas keep the fingers of the devices they copy. XRPC, XRNC and XRW are straight rppd bars in one column, because a bent bar extracts longer than the schematic's resistor.

| Check | jonbuf_comp | jonbuf_bias |
|---|---|---|
| DRC, kit deck | no violation | no violation |
| LVS | 2 devices and 3 ports match | 24 devices and 8 ports match (shorted dummies dropped) |
| Wiring capacitance | 53 fF | 251 fF |
| tracking_drawn, tt_1v20_27c | 0.52 mV | 0.52 mV |
| tracking_drawn, ss_1v14_0c | 0.34 mV | 0.34 mV |
| tracking_drawn, ff_1v26_105c | 1.08 mV | 1.08 mV |

![jonbuf_comp](doc/layout/jonbuf_comp.png)
![jonbuf_bias](doc/layout/jonbuf_bias.png)

jonbuf_out is one column of rows wired to Metal3 spines on its left, as jonbuf_input is. MNO sits in an isolated p-well (the kit's isolbox) tied to VSSO, with the box's n-ring on VDDO, because the p-substrate is one net with VSS and a VSSO tie on it would short the two pins. MPO has its own n-well on VDDO. The replicas MPR and MNR are single fingers of the output devices, drawn beside their arrays in wells of their own (VDD, and the substrate on VSS). The battery's IB copies are built from equal units, the NMOS units (3 um by 1 um) in one row and the PMOS units (10 um by 1 um) in another. Each row is mirrored about its centre, so the sinks XMSN and the sources XMSP share a centroid with their diodes XMY and XMRQB. The cascode units have rows of their own, and every unit row ends in dummies. RB and RR are eight 105 um rppd segments in one array (dummy, RR, RB, RR, RR, RB, RR, dummy), with RB two segments in series and RR four. The MIM capacitors sit above the output PMOS. The schematic lists every matched unit as its own instance and keeps each resistor whole, because LVS merges series segments.

| Check of jonbuf_out | Result |
|---|---|
| DRC, kit deck | no violation |
| LVS | 50 devices and 9 ports match (parallel units and series segments merged, shorted dummies dropped) |
| Wiring capacitance | 1265 fF, of which 257 fF is on D (which carries XMCD's 19 pF) |
| tracking_drawn, tt_1v20_27c | 0.53 mV |
| tracking_drawn, ss_1v14_0c | 0.35 mV |
| tracking_drawn, ff_1v26_105c | 1.08 mV |

The tracking figures equal those of the schematic in the same configuration, where jonbuf_input is simulated from its schematic.

![jonbuf_out](doc/layout/jonbuf_out.png)

## Commands

Run every bench at the typical corner and print the table of its rows:

```
make typical
```

Pass the tests (gm/ID tables, the measurement and review unit tests, and `signoff run` on every configuration in signoff/):

```
make test
```

Other targets: `make tables` (gm/ID tables), `make gds` (every drawn block), `make layout-png` (the pictures in doc/layout/), `make bench BENCH=settle CORNER=ss_1v14_105c` (one bench at one corner), `make offset300` (300 mismatch samples), `make review` (the design-review benches through `signoff sim`, results in doc/review/), `make signoff` and `make layout-rules` (the project's own measurement of LU.b and wide-metal spacing on every GDS in build/gds/). The whole sign-off run takes about 20 s of wall time on 8 cores.

## Tools

The project needs `signoff`, the installed sign-off command, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that fails is listed in signoff/pending. It also needs ngspice 45 with the PSP OSDI models, KLayout 0.30 (run as `klayout -zz`), the IHP SG13G2 PDK under $PDK_ROOT, and Python 3.11 with numpy, pytest and the klayout module (requirements.txt). `.ci/run` installs the Python packages and any missing system tools and then runs `make test`.

The gm/ID look-up is our own (scripts/gmid_lookup.py). pygmid, from PyPI, was tried and its look-up agreed with ours, but its sweep scripts drive Spectre only, so it is not used (doc/gmid.md).

## Files

| Folder | Contents |
|---|---|
| cells/ | hand-written SPICE subcircuits, one block a file, and the top cell jonbuf |
| layout/ | KLayout scripts of the drawn blocks |
| benches/ | ngspice testbenches, one for each bench of the sign-off configuration, and the design-review decks in benches/review/ |
| scripts/ | gm/ID tables, measurements run after the benches, design-review result tables, layout pictures, the own layout-rule check |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| doc/ | offset budget, gm/ID method, design review, review results, failure notes |
| tests/ | unit tests, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
