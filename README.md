# jonbuf

jonbuf is a rail-to-rail class-AB unity-gain buffer built from the 1.2 V core devices of IHP SG13G2. It drives 2 kOhm to mid-supply in parallel with 20 pF from a 1 kOhm source, over 1.14 to 1.26 V and 0 to 105 C, with an untrimmed input offset sigma within 3 mV. It drives the sense line and sampling capacitor of a processor's voltage and droop monitor.

```
             +-------------------------------------------------------------+
 IBIAS ----->| jonbuf_bias  tail, fold, cascode and switch biases           |
             +----+-----------------+------------------+-------------------+
                  |                 |                  |
 INP --->+--------v------+  +-------v--------+  +------v---------------------+
         | jonbuf_input  |  | jonbuf_sum     |  | jonbuf_out                 |
 INN --->| P pair, N pair|=>| folded cascode |=>| GP -> MPO (source at VDDO) |
         | tail switch   |  | LV cascode     |  | RB || CB, FVF dynamic      |---> OUT
         | ISW copy      |->| mirror, one    |  | floating battery, IB set by|
         +---------------+  | output node GP |  | a servoed replica          |
                            +-------^--------+  | GN -> MNO (source at VSSO) |
                                    |           +-------------+--------------+
                                    +------ jonbuf_comp <-----+
                                        (Miller, OUT to GP)
```

Both input pairs run in weak inversion, and a tail switch hands one 60 uA tail from the P pair to the N pair as the input rises. A quarter-size copy of the switched current returns half of the N tail to each fold node and to each sink node, so the 40 uA summing branch and the summing mirror carry the same current at every input level. The summing stage ends in one node, GP, which drives MPO directly.

MNO's gate GN hangs below GP on a flipped-voltage-follower dynamic floating battery. An rppd RB of 54 kOhm with a 1 pF MIM CB across it carries IB (about 5 uA) from an IB source into GP to an IB sink out of GN, and both are FVF super-cascodes. CB holds the battery's charge, so MPO and MNO are driven in push-pull from GP. The battery is a voltage-controlled floating source: a servoed replica sets IB so that IB * RB = VDD - VSG(MPR) - VGS(MNR), where MPR and MNR are single fingers of MPO and MNO at Iref, and the output devices then carry 27 Iref (270 uA) at any supply, process and temperature. The value runs from about 0.1 V at ss_1v14_0c to 0.53 V at ff_1v26_105c. It follows the supply and the replica, not the output signal. The design notes are in doc/ (offset budget, gm/ID method, design review, crossings, planted faults, failure notes).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.14 to 1.26 V |
| VSS | supply | ground and substrate |
| IBIAS | input | 10 uA sourced into the pin, sunk by an NMOS diode |
| INP | input | signal input, 0 V to VDD |
| INN | input | feedback input, tied to OUT, or to the far end of a sense line of at most 150 Ohm |
| OUT | output | 2 kOhm to mid-supply in parallel with 20 pF |

The core cell jonbuf_core brings out the output devices' own supplies, VDDO and VSSO, which the top cell ties to VDD and VSS. The benches that measure the output-stage current use the core with an ammeter on each.

## Results

Every figure below is from one `signoff run -j 6 signoff/jonbuf.toml` on the committed tree (8 min 58 s of wall time on 8 cores, the two planted faults included). All five leaf blocks are drawn and simulated from their extracted layouts (devices and wiring capacitance, parasitics = "c"), and the top cell from its schematic with estimated wire loads between the blocks, so every figure here is from the extracted layout. The worst value is over the five corners of signoff/jonbuf.limits.toml, and rows that the specification sets at the typical corner are judged there alone. Offset sigmas are over 30 fixed-seed mismatch samples at tt_1v20_27c.

| Row | Limit | tt_1v20_27c | Worst | Where | Status |
|---|---|---|---|---|---|
| dc_gain | at least 65 dB | 74.9 dB | 69.5 dB | ss_1v14_105c | met |
| unity_gain_frequency | at least 8 MHz | 16.6 MHz | 11.1 MHz | ss_1v14_105c | met |
| phase_margin | at least 55 deg | 90.7 deg | 80.5 deg | ff_1v26_105c | met |
| offset_sigma_low | at most 3 mV | 0.98 mV | | | met |
| offset_sigma_mid | at most 3 mV | 0.91 mV | | | met |
| offset_sigma_high | at most 3 mV | 1.25 mV | | | met |
| thd | at most -55 dB | -68.6 dB | -64.7 dB | ff_1v26_105c | met |
| settling_rise | at most 300 ns | 110 ns | 140 ns | ss_1v14_105c | met |
| settling_fall | at most 300 ns | 110 ns | 139 ns | ss_1v14_105c | met |
| quiescent_current | at most 600 uA | 532 uA | | | met |
| model_ugf_agreement | at most 15 % | 4.2 % | 4.5 % | ff_1v26_105c | met |
| tracking_typical | at most 5 mV | 0.52 mV | | | met |
| tracking | at most 5 mV | 0.52 mV | 1.07 mV | ff_1v26_105c | met |
| start_up | at most 5 us | 1.43 us | 1.71 us | ff_1v26_105c | met |
| psrr (stretch) | at least 50 dB | 69.3 dB | | | met |
| start_up_slow_supply (project) | at most 5 us | 0 us | 0 us | | met |
| start_up_late_bias (project) | at most 5 us | 1.14 us | 1.64 us | ff_1v26_105c | met |
| phase_margin_sense_line (project) | at least 55 deg | 80.9 deg | 71.5 deg | ff_1v26_105c | met |
| output_stage_current (project) | within 15 % of 270 uA | -2.1 % and +3.0 % at 1.14 and 1.26 V | -5.6 % to +7.6 % | ss_1v14_105c at 1.14 V, ff_1v26_0c at 1.26 V | met |
| replica_loop_step (project) | overshoot at most 10 % | 0.0 % | 0.0 % | ff_1v26_105c | met |
| source_fvf_step (project) | overshoot at most 10 % | 0.0 % | 2.0 % | ff_1v26_105c | met |
| sink_fvf_step (project) | overshoot at most 10 % | 0.0 % | 1.5 % | ff_1v26_0c | met |
| offset_systematic_low (project) | within 0.5 mV | 0.52 mV | 1.07 mV | ff_1v26_105c | missed, pending |
| offset_systematic_mid (project) | within 0.5 mV | 0.34 mV | 0.46 mV | ff_1v26_105c | met |
| offset_systematic_high (project) | within 0.5 mV | 0.38 mV | 0.75 mV | ff_1v26_105c | missed, pending |

Every binding row is met at every corner with every block extracted, and so are the design targets that leave room (dc_gain at least 68 dB, UGF at least 9.5 MHz, phase margin at least 60 deg and 55 deg with the sense line, settling at most 250 ns, THD at most -60 dB). A start-up figure of 0 us means that the output and the supply current were already in band when the ramp ended. The systematic offset at the input ends is missed at the fast hot corner after three recorded attempts (doc/failures/systematic-offset.md), and it stays on signoff/pending, which CI prints. model_ugf_agreement compares the Verilog-A model, set by block benches at the same corner, with the extracted transistors (see Model below). Two planted circuit faults in signoff/jonbuf.toml, XCC drawn at half its area and RR drawn as two segments, fail phase_margin (49.7 deg at ff_1v26_105c) and output_stage_current (down to -98.7 %), and the same run's faults check passed both (doc/faults.md).

Outside CI: `make offset300` (300 mismatch samples at tt_1v20_27c, extracted, on the committed tree) gives offset sigmas of 0.92, 0.85 and 1.10 mV before trim, against a root-sum-square budget of 0.85, 0.82 and 1.09 mV (doc/datasheet.md, Offset error budget), and a 30-sample mismatch run of the output-stage current on the schematic (`signoff sim signoff/jonbuf.toml iqout --schematic --corner tt_1v20_27c --samples 30`, made before XMCD grew to 24 pF) gives a sigma of 7.4 % (19.9 uA), with samples from 231 to 299 uA. The corners beyond the sign-off five are in doc/crossings.md, and the settle tail of the RB*CB doublet at ss_1v14_105c is in doc/plots/settle_tail.png (`make plots`, extracted).

The datasheet, doc/datasheet.md, lists these rows with the pins and operating conditions and adds the main curves at the typical corner (`make datasheet`).

## Model

models/jonbuf.va is a two-stage Miller macromodel for OpenVAF with the cell's ports: offset, a first-stage gm1 that follows the input level, with a current limit, into GP with its resistance and capacitance, the Miller capacitor with its nulling resistor, an output stage gm2 with its output resistance, limits near each rail, and the class-AB supply current. The bench `model` (scripts/measure/model.py) runs block benches on the extracted transistors at each corner (benches/model/: the blocks' admittances in place with ammeters on their pins, the first-stage current limit from a step, the swing into 2 kOhm with the input at each rail, and the offset bench), writes the model's card, compiles the model and compares its unity-gain frequency at mid-supply with the transistors'. In the run above it is 20.1 MHz against 19.3 MHz at tt_1v20_27c and agrees within 4.5 % at every corner. doc/model.md gives the equations, every parameter at each corner and what the model leaves out. `make model-records` runs THD against frequency and amplitude and settling across the input range on the model at three corners (doc/model_records.md).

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

jonbuf_out is one column of rows wired to Metal3 spines on its left, as jonbuf_input is. MNO sits in an isolated p-well (the kit's isolbox) tied to VSSO, with the box's n-ring on VDDO, because the p-substrate is one net with VSS and a VSSO tie on it would short the two pins. MPO has its own n-well on VDDO. The replicas MPR and MNR are single fingers of the output devices, drawn beside their arrays in wells of their own (VDD, and the substrate on VSS). The battery's IB copies are built from equal units, the NMOS units (3 um by 1 um) in one row and the PMOS units (10 um by 1 um) in another. Each row is mirrored about its centre, so the sinks XMSN and the sources XMSP share a centroid with their diodes XMY and XMRQB. The cascode units have rows of their own, and every unit row ends in dummies. RB and RR are eight 105 um rppd segments in one array (dummy, RR, RB, RR, RR, RB, RR, dummy), with RB two segments in series and RR four. The MIM capacitors sit above the output PMOS. The inner nets D, NB, SP, SN, YP and YN carry labels without pins, so the extracted netlist keeps the names that the loops bench probes. The schematic lists every matched unit as its own instance and keeps each resistor whole, because LVS merges series segments.

| Check of jonbuf_out | Result |
|---|---|
| DRC, kit deck | no violation |
| LVS | 50 devices and 9 ports match (parallel units and series segments merged, shorted dummies dropped) |
| Wiring capacitance | 1265 fF, of which 257 fF is on D, measured before XCFP grew to 1 pF and XMCD to 24 pF |
| Area | 35514 um2 |
| tracking_drawn, tt_1v20_27c | 0.53 mV |
| tracking_drawn, ss_1v14_0c | 0.35 mV |
| tracking_drawn, ff_1v26_105c | 1.08 mV |

The tracking figures equal those of the schematic in the same configuration, where jonbuf_input is simulated from its schematic. The figures of this section are from `signoff run -j 2 signoff/jonbuf_LEAF.toml` on each block when it was first drawn (jonbuf_out's before XCFP grew to 1 pF and XMCD to 24 pF). On the committed tree, `.ci/run` on a clean clone gave SIGNOFF PASS for all five.

![jonbuf_out](doc/layout/jonbuf_out.png)

## Commands

Run every bench at the typical corner and print the table of its rows:

```
make typical
```

Pass the tests (gm/ID tables, the unit tests, every GDS built and measured by the own layout-rule check, `signoff run` on every configuration in signoff/, and the check that no operating point fell back to a transient):

```
make test
```

Other targets: `make tables` (gm/ID tables), `make gds` (every drawn block), `make layout-png` (the pictures in doc/layout/), `make layout-rules` (the project's own measurement of LU.b and wide-metal spacing on every GDS in build/gds/), `make bench BENCH=settle CORNER=ss_1v14_105c` (one bench at one corner), `make offset300` (300 mismatch samples), `make review` (the design-review benches through `signoff sim`, results in doc/review/), `make crossings` (the shortest benches at the crossings, doc/crossings.md), `make model-records` (THD and settling records on the Verilog-A model at three corners, doc/model_records.md), `make plots`, `make datasheet` (the datasheet's curves in doc/plots/) and `make signoff`. `.ci/run` on a clean clone with an empty HOME took 10 min 6 s on 8 cores, of which `make test` took 603 s: the unit tests 63 s, and most of the rest the six `signoff run`s, of which the whole one of signoff/jonbuf.toml ran its rows in 354 s and its two planted faults in 92 s.

## Tools

The project needs `signoff`, the installed sign-off command, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that fails is listed in signoff/pending. It also needs ngspice 45 with the PSP OSDI models, OpenVAF (the model bench compiles models/jonbuf.va with it), KLayout 0.30 (run as `klayout -zz`), the IHP SG13G2 PDK under $PDK_ROOT, and Python 3.11 with numpy, pytest, matplotlib and the klayout module (requirements.txt); the datasheet plots and their tests need matplotlib. `.ci/run` installs the Python packages and any missing system tools and then runs `make test`.

Every configuration runs ngspice with rshunt=1e12. The kit's compiled MOS model limits no voltage between Newton iterations, so every operating point needs gmin stepping, and without the 1 TOhm shunts a few of them fell back to a transient (doc/failures/op-convergence.md).

The gm/ID look-up is our own (scripts/gmid_lookup.py). pygmid, from PyPI, was tried and its look-up agreed with ours, but its sweep scripts drive Spectre only, so it is not used (doc/gmid.md).

## Files

| Folder | Contents |
|---|---|
| cells/ | hand-written SPICE subcircuits, one block a file, and the top cell jonbuf with its core |
| layout/ | KLayout scripts of the drawn blocks |
| models/ | the Verilog-A model of jonbuf |
| benches/ | ngspice testbenches, one for each bench of the sign-off configuration, the track benches of the drawn blocks, the design-review decks in benches/review/, the datasheet decks in benches/datasheet/, the model's block benches in benches/model/ and the decks of the model records in benches/records/ |
| scripts/ | gm/ID tables, measurements run after the benches, the model bench, the model records, design-review result tables, the settle-tail plot, the datasheet's plots, layout pictures, the own layout-rule check, the operating-point check |
| signoff/ | sign-off configurations, the copies of the locked limits, the pending list, and the crossings configuration in signoff/crossings/ |
| doc/ | datasheet, model and its records, planted faults, offset budget, gm/ID method, design review, review results, crossings, layout pictures, plots, failure notes |
| tests/ | unit tests, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
