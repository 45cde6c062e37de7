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
                                    | DPB, DNB  +-------------+--------------+
                                    +------ jonbuf_comp <-----+
                        (split cascoded Miller, OUT to DPB and DNB)
```

Both input pairs run in weak inversion, and a tail switch hands one 60 uA tail from the P pair to the N pair as the input rises. Four fifths of the stolen tail go straight into the sink nodes, where the P pair's drain current was, and one fifth sets the N tail through a 1:5 mirror. A tenth-size copy of the N tail returns half of it to each fold node and the missing tenth to each sink node, so the 40 uA summing branches and the 70 uA summing mirror carry the same current at every input level. The summing stage ends in one node, GP, which drives MPO directly.

The Miller capacitance is split between the two cascodes that feed GP. XCCN (3.2 pF) goes from OUT through 200 Ohm into DPB, the source of the NMOS cascode XMNC2, and XCCP (3.2 pF) through 1.5 kOhm into DNB, the source of the PMOS cascode XMPC2. Both currents reach GP through their cascodes, so GP is not tied to OUT above the dominant pole and the supply stays out of OUT. A rising edge starves XMNC2 but feeds XMPC2, and a falling edge does the reverse, so on either edge one cascode carries the Miller current and the loop through GP keeps its gain. With the whole capacitor on DPB, XMNC2 turned off on fast rising edges and the 0.5 V step rang by up to 151 mV (doc/failures/miller-edge-starvation.md). XMPC1 and XMPC2 take their gates from PCAS through a 270 kHz low-pass to VSS (200 kOhm and 3 pF), because PCAS hangs from VDD and DNB would otherwise carry a supply ripple into XCCP. XRZP's zero sits on the pole that XCCP makes at DNB with XMPC2's 1/gm.

MNO's gate GN hangs below GP on a flipped-voltage-follower dynamic floating battery. An rppd RB of 54 kOhm with a 1 pF MIM CB across it carries IB (about 5 uA) from an IB source into GP to an IB sink out of GN, and both are FVF super-cascodes. In the terms of the doctoral thesis on low-voltage, low-power analog cells with floating batteries and the flipped voltage follower (sections 2.3 and 2.4), the battery is a voltage-controlled floating source whose value a servoed replica programs from the supply, process and temperature, and CB holds that value against the signal. For the signal it is therefore a static floating battery driven by slowly varying replica voltages, and MPO and MNO are driven in push-pull from GP. The replica sets IB so that IB * RB = VDD - VSG(MPR) - VGS(MNR), where MPR and MNR are three fingers each of MPO and MNO at 3 Iref, drawn inside the output devices' rows, and the output devices then carry 27 Iref (270 uA) at any supply, process and temperature. The value runs from 0.11 V at ss_1v14_0c to 0.53 V at ff_1v26_105c (schematic operating point, input at mid-supply). It follows the supply and the replica, not the output signal. The replica loop's dominant node D holds its capacitance to VDD, because XMX takes its gate voltage from VDD and a capacitor to VSS turned every supply step into a step of IB. The FVF loops' shunt gates are clamped, so that with an input or the output at a rail neither loop runs to a rail. The design notes are in doc/ (offset budget, gm/ID method, design review, crossings, planted faults, failure notes).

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

Every figure below is from one `signoff run -j 6 signoff/jonbuf.toml` on the committed tree (637 s of wall time on 8 cores, 472 s of rows and 164 s of planted faults). All five leaf blocks are drawn and simulated from their extracted layouts (devices and wiring capacitance, parasitics = "c"), and the top cell from its schematic with estimated wire loads between the blocks, so every figure here is from the extracted leaves. The worst value is over the five corners of signoff/jonbuf.limits.toml, and rows that the specification sets at the typical corner are judged there alone. Offset sigmas are over 30 fixed-seed mismatch samples at tt_1v20_27c. The run ends in SIGNOFF OPEN: everything that fails is on signoff/pending.

| Row | Limit | tt_1v20_27c | Worst | Where | Status |
|---|---|---|---|---|---|
| dc_gain, output at mid-supply | at least 65 dB | 77.8 dB | 72.7 dB | ss_1v14_105c | met |
| unity_gain_frequency | at least 8 MHz | 17.3 MHz | 12.1 MHz | ss_1v14_105c | met |
| phase_margin | at least 55 deg | 83.8 deg | 78.4 deg | ff_1v26_105c | met |
| offset_sigma_low | at most 3 mV | 1.05 mV |  |  | met |
| offset_sigma_mid | at most 3 mV | 0.98 mV |  |  | met |
| offset_sigma_high | at most 3 mV | 1.14 mV |  |  | met |
| thd | at most -55 dB | -67.2 dB | -66.1 dB | ss_1v14_105c | met |
| settling_rise | at most 300 ns | 114 ns | 136 ns | ss_1v14_105c | met |
| settling_fall | at most 300 ns | 97 ns | 123 ns | ss_1v14_105c | met |
| quiescent_current | at most 600 uA | 545 uA |  |  | met |
| model_ugf_agreement | at most 15 % | 5.4 % | 7.3 % | ff_1v26_0c | met |
| tracking_typical | at most 5 mV | 0.39 mV |  |  | met |
| tracking | at most 5 mV | 0.39 mV | 0.85 mV | ff_1v26_105c | met |
| start_up | at most 5 us | 0.43 us | 0.69 us | ss_1v14_0c | met |
| psrr (stretch) | at least 50 dB | 63.2 dB |  |  | met |
| trim register rows (7) |  |  |  |  | not built, pending |
| start_up_slow_supply (project) | at most 5 us | 0 us | 0 us |  | met |
| start_up_late_bias (project) | at most 5 us | 0.91 us | 1.17 us | ss_1v14_105c | met |
| phase_margin_sense_line (project) | at least 55 deg | 69.1 deg | 61.9 deg | ff_1v26_0c | met |
| output_stage_current (project) | within 15 % of 270 uA | -2.8 % and +3.2 % at 1.14 and 1.26 V | -7.9 % to +10.5 % | ss_1v14_0c at 1.14 V, ff_1v26_105c at 1.26 V | met |
| output_stage_current_mismatch (project) | 3 sigma within 15 % at 1.2 V | mean and 3 sigma from -12.3 % to +12.0 % |  |  | met |
| replica_loop_step (project) | overshoot at most 10 % | 0.0 % | 4.7 % | ss_1v14_0c | met |
| source_fvf_step (project) | overshoot at most 10 % | 0.0 % | 3.5 % | ff_1v26_0c | met |
| sink_fvf_step (project) | overshoot at most 10 % | 0.4 % | 3.3 % | ff_1v26_0c | met |
| offset_systematic_low (project) | within 0.5 mV | 0.39 mV | 0.85 mV | ff_1v26_105c | missed, pending |
| offset_systematic_mid (project) | within 0.5 mV | 0.23 mV | 0.28 mV | ff_1v26_0c | met |
| offset_systematic_high (project) | within 0.5 mV | 0.23 mV | 0.29 mV | ff_1v26_0c | met |
| supply_step_up_move, _down_move (project) | at most 10 mV | 5.5 mV, 6.1 mV | 6.6 mV, 6.8 mV | ff_1v26_105c | met |
| supply_step_up_settling, _down_settling (project) | at most 300 ns | 37 ns, 38 ns | 52 ns, 52 ns | ss_1v14_105c, ss_1v14_0c | met |
| supply_step_mpo_current, _mno_current (project) | at least 135 uA | 194 uA, 192 uA | 173 uA, 169 uA | ss_1v14_0c | met |
| rail_recovery_low (project) | at most 300 ns | 145 ns | 177 ns | ss_1v14_105c | met |
| rail_recovery_high (project) | at most 300 ns | 209 ns | 273 ns | ss_1v14_0c | met |
| psrr_1mhz (project) | at least 30 dB | 34.5 dB | 32.6 dB | ss_1v14_105c | met |
| psrr_10mhz (project) | at least 10 dB | 20.5 dB | 19.0 dB | ff_1v26_105c | met |
| excursion_rise (project) | at most 10 mV | 0.23 mV | 0.23 mV | tt_1v20_27c | met |
| excursion_fall (project) | at most 10 mV | 0.05 mV | 0.05 mV | ss_1v14_105c | met |
| excursion_top (project) | at most 10 mV | 0.004 mV | 0.028 mV | ff_1v26_105c | met |
| quiescent_current_high_input (project) | at most 600 uA | 639 uA |  |  | missed, pending |

Every binding row is met at every corner with every block extracted, and so are the design targets that leave room (dc_gain at least 68 dB, UGF at least 9.5 MHz, phase margin at least 70 deg without the sense line, settling at most 250 ns, THD at most -60 dB). A start-up figure of 0 us means that the output and the supply current were already in band when the ramp ended. An excursion is the larger of a step's overshoot and the largest move back from the furthest point reached, once OUT is within 5 % of the step from its final value. Two project rows are missed after their recorded attempts and stay on signoff/pending with their best figures, which CI prints: the systematic offset at 0.2 V at the fast hot corner (doc/failures/systematic-offset.md) and the supply current with the input at VDD - 0.2 V (doc/failures/supply-current-top.md). model_ugf_agreement compares the Verilog-A model, set by block benches at the same corner, with the extracted transistors (see Model below). Three planted circuit faults in signoff/jonbuf.toml, both Miller capacitors drawn at half their area, RR drawn as two segments and XRZP strapped to DPB, fail phase_margin, output_stage_current and excursion_top, and the same run's faults check passed all three (doc/faults.md).

The supply current is 545 uA at mid-supply at tt_1v20_27c, which leaves 55 uA under the 600 uA limit for the trims. With the input at VDD - 0.2 V it is 639 uA, because the N pair draws its tail from VDD through the fold-node copies; the datasheet gives its curve against the input level. The split Miller capacitor took the rising edge's ring from up to 151 mV to 0.23 mV and the recovery from an input held at VDD from 317 to 273 ns, at a cost of 3 to 7 dB of supply rejection at 1 and 10 MHz and 2.4 mV more output move in a supply step (doc/failures/miller-edge-starvation.md).

Outside CI: 300 mismatch samples of the offset bench at tt_1v20_27c (the command of `make offset300` with -j 6, extracted) give sigmas of 0.86, 0.81 and 1.15 mV before trim, against a root-sum-square budget of 0.84, 0.78 and 1.05 mV (doc/datasheet.md, Offset error budget). The nominal offset against temperature at each input level, which a trim at 27 C cannot follow, is in doc/failures/systematic-offset.md (schematic). doc/crossings.md gives the shortest benches at the corners beyond the sign-off five, and the ac and settle benches there with the split Miller capacitor (extracted). The largest far-end capacitance for sense lines of 150, 300 and 500 Ohm, and the output-stage current under mismatch at 1.14, 1.2 and 1.26 V over 30 and 300 samples, are in the datasheet (`make sense-line` and `make iq-mismatch`, extracted). At 1.26 V the latter's upper 3 sigma edge is +15.6 %, above the 15 % that the row holds at 1.2 V.

The datasheet, doc/datasheet.md, lists these rows with the pins and operating conditions and adds the main curves at the typical corner (`make datasheet`).

## Model

models/jonbuf.va is a two-stage macromodel with split cascoded Miller compensation, for OpenVAF, with the cell's ports: offset, a first-stage gm1 that follows the input level, with a current limit, into GP with its resistance and capacitance, two Miller capacitors with their series resistors into DPB and DNB, from where the cascodes XMNC2 and XMPC2 carry the currents into GP, an output stage gm2 with its output resistance, limits near each rail, and the class-AB supply current. Every parameter defaults to a value outside its range, so a card that leaves one out stops the model. The bench `model` (scripts/measure/model.py) runs block benches on the extracted transistors at each corner (benches/model/: the blocks' admittances in place with ammeters on their pins, the first-stage current limit from a step, the swing into 2 kOhm with the input at each rail, and the offset bench), writes the model's card, compiles the model and compares its unity-gain frequency at mid-supply with the transistors'. In the run above it is 17.61 MHz against 18.61 MHz at tt_1v20_27c and agrees within 7.3 % at every corner, while its phase margin is 11.5 to 15.4 deg larger than the transistors', because it leaves out the pole that XCCP makes at DNB. doc/model.md gives the equations, every parameter at each corner and what the model leaves out. `make model-records` runs THD against frequency and amplitude and settling across the input range on the model at three corners (doc/model_records.md).

## Layout

Each drawn block is a short KLayout script in layout/ that places the kit's device cells (SG13_dev) and wires them by hand, and `make gds` writes its GDS to build/gds/. The unit sizes of each row sit in a table at the top of its script, and every MOS instance carries its schematic instance name as GDS property 1 (dummies as "dummy"). Every drawn block has a configuration signoff/jonbuf_LEAF.toml that checks DRC and LVS, extracts the block and runs the tracking bench on it with the other blocks as schematics. `make placement` (scripts/placement.py) reads the tags of the built GDS and checks that the input pairs' units and the summing mirror's share their centroids and that every replica unit sits between units of its output device in the same row, because LVS compares connectivity only.

- jonbuf_input has both input pairs in common-centroid rows (ABBA over BAAB, four units a device, dummies at the row ends) and the P pair in its own n-well tied to SP, with the tail switch's three parts XMSWA, XMSWM and XMSWB in a row of their own in that well, XMSWA and XMSWB mirrored about its centre. The tail mirror XMNM, XMNT and XMNK is one row of fifteen equal single-finger units (12.5 um, 1 um long), interleaved d T T M T T T K T T T M T T d, and this row sets the width of the array.
- jonbuf_sum has the summing mirror XMNS1, XMNS2 as an ABBA row of single-finger units and the NMOS cascodes side by side above it. Every PMOS sits in one n-well tied to VDD: the PMOS cascodes side by side, the switch-compensation row with XMPK at its centre and the copies XMPK1, XMPK2, XMPJ1 and XMPJ2 mirrored about it, and the fold sources XMPS1, XMPS2 interdigitated ABBAABBAAB in two-finger units. Every row ends in dummies.
- jonbuf_comp is one column of three MIM capacitors. XCCP and XCCN (46.2 um square) have their top plates on OUT, joined across the gap between them, so the bottom plates' capacitance to the substrate loads CZN and CZP and not the output. XRZN (2 um by 1.3 um) and XRZP (1 um by 5.5 um) stand in that gap with DPB and DNB on their far contacts. XCF (44.7 um square) keeps PCASF on its top plate and VSS on its bottom plate, and the four 96 um segments of the 200 kOhm filter stand side by side beside the column, past a substrate tie that runs its height.
- jonbuf_bias has the master diode XMNB and its copies in one row, XMN1 and XMN2 as two units each sharing XMNB's centroid and the single units of XMN3 and XMN5 in the middle, with dummies at the ends, and XMP4 between two units of XMPF in the n-well. XRPC, XRNC and XRW are straight rppd bars, XRNC as three equal segments in series, because a bent bar extracts longer than the schematic's resistor.
- jonbuf_out is one column of rows wired to Metal3 spines on its left. MPO and MNO are each four groups of 7, 7, 6 and 7 fingers, and the three fingers of each replica sit between the groups with a dummy of the same finger on each side, MPR in MPO's n-well on VDDO and MNR in MNO's isolated p-well (the kit's isolbox) on VSSO, their sources on VDD and VSS tracks so that their current stays out of the output ammeters. The replicas' centroid is within 0.25 um of their output device's. The battery's IB copies are equal units, the NMOS units (12 um by 3 um) in one row and the PMOS units (10 um by 1 um) in another, each row mirrored about its centre so that the sinks XMSN and the sources XMSP share a centroid with their diodes. RX, RB and RR are ten 105 um rppd segments in one array that share one centroid, with dummies at the ends. D's capacitor XMCD is a PMOS gate capacitor in six 100 um rows inside the VDD n-well. The MIM capacitors sit above the output PMOS. The inner nets D, NB, SP, SN, YP and YN carry labels without pins, so the extracted netlist keeps the names that the loops bench probes.

| Check | jonbuf_input | jonbuf_sum | jonbuf_comp | jonbuf_bias | jonbuf_out |
|---|---|---|---|---|---|
| DRC, kit deck | no violation | no violation | no violation | no violation | no violation |
| LU.b and wide-metal spacing (`make layout-rules`) | no violation | no violation | no violation | no violation | no violation |
| LVS (parallel units and series segments merged, shorted dummies dropped) | 33 devices, 11 ports | 31 devices, 11 ports | 9 devices, 6 ports | 22 devices, 8 ports | 97 devices, 9 ports |
| Area | 7361 um2 | 6369 um2 | 8417 um2 | 7889 um2 | 50611 um2 |
| Wiring capacitance | 284 fF | 401 fF | 128 fF | 274 fF | 2285 fF |
| tracking_drawn, tt_1v20_27c | 0.39 mV | 0.39 mV | 0.39 mV | 0.39 mV | 0.39 mV |
| tracking_drawn, ss_1v14_0c | 0.21 mV | 0.21 mV | 0.21 mV | 0.21 mV | 0.22 mV |
| tracking_drawn, ff_1v26_105c | 0.85 mV | 0.85 mV | 0.85 mV | 0.85 mV | 0.85 mV |
| Planted layout fault | input_pair_unit_swapped, caught by LVS | fold_unit_swapped, caught by LVS | | | |

The figures of this table are from the `signoff run` of each signoff/jonbuf_LEAF.toml in the `.ci/run` below, on each block as drawn now, each ending in SIGNOFF PASS. Each configuration simulates the other four blocks from their schematics, so the tracking figures are nearly equal.

![jonbuf_input](doc/layout/jonbuf_input.png)
![jonbuf_sum](doc/layout/jonbuf_sum.png)
![jonbuf_comp](doc/layout/jonbuf_comp.png)
![jonbuf_bias](doc/layout/jonbuf_bias.png)
![jonbuf_out](doc/layout/jonbuf_out.png)

## Commands

Run every bench at the typical corner and print the table of its rows:

```
make typical
```

Pass the tests (gm/ID tables, the unit tests, every GDS built and measured by the own layout-rule check and placement check, `signoff run` on every configuration in signoff/, and the check that no operating point fell back to a transient):

```
make test
```

Other targets: `make tables` (gm/ID tables), `make gds` (every drawn block), `make layout-png` (the pictures in doc/layout/), `make layout-rules` (the project's own measurement of LU.b and wide-metal spacing on every GDS in build/gds/), `make placement` (centroids and replica rows read from the tags of the built GDS), `make bench BENCH=settle CORNER=ss_1v14_105c` (one bench at one corner), `make offset300` (300 mismatch samples), `make sense-line` (the datasheet's sense-line table), `make iq-mismatch` (the output-stage current under mismatch at 1.14, 1.2 and 1.26 V), `make review` (the design-review benches through `signoff sim`, results in doc/review/), `make crossings` (the shortest benches at the crossings, doc/crossings.md), `make model-records` (THD and settling records on the Verilog-A model at three corners, doc/model_records.md), `make plots`, `make datasheet` (the datasheet's curves in doc/plots/) and `make signoff`. `.ci/run` on a clean clone with an empty HOME (commit 115e7d0, before a README-only commit) took 10 min 23 s on 8 cores, of which `make test` took 621 s: the unit tests 56 s, and most of the rest the six `signoff run`s, of which the whole one of signoff/jonbuf.toml ran its rows in 344 s and its three planted faults in 157 s. It ended with SIGNOFF OPEN for signoff/jonbuf.toml, SIGNOFF PASS for the five leaf configurations, a passing placement and operating-point check, and signoff/pending printed. Its figures for signoff/jonbuf.toml equal those of the Results above.

## Tools

The project needs `signoff`, the installed sign-off command, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that fails is listed in signoff/pending. It also needs ngspice 45 with the PSP OSDI models, OpenVAF (the model bench compiles models/jonbuf.va with it), KLayout 0.30 (run as `klayout -zz`), the IHP SG13G2 PDK under $PDK_ROOT, and Python 3.11 with numpy, pytest, matplotlib and the klayout module (requirements.txt); the datasheet plots and their tests need matplotlib. `.ci/run` installs the Python packages and any missing system tools and then runs `make test`.

Every configuration runs ngspice with rshunt=1e10. The kit's compiled MOS model limits no voltage between Newton iterations, so every operating point needs gmin stepping, and without the 10 GOhm shunts some of them fell back to a transient (doc/failures/op-convergence.md).

The gm/ID look-up is our own (scripts/gmid_lookup.py). pygmid, from PyPI, was tried and its look-up agreed with ours, but its sweep scripts drive Spectre only, so it is not used (doc/gmid.md).

## Files

| Folder | Contents |
|---|---|
| cells/ | hand-written SPICE subcircuits, one block a file, and the top cell jonbuf with its core |
| layout/ | KLayout scripts of the drawn blocks |
| models/ | the Verilog-A model of jonbuf |
| benches/ | ngspice testbenches, one for each bench of the sign-off configuration, the track benches of the drawn blocks, the design-review decks in benches/review/, the datasheet decks in benches/datasheet/, the model's block benches in benches/model/ and the decks of the model records in benches/records/ |
| scripts/ | gm/ID tables, measurements run after the benches, the model bench, the model records, design-review result tables, the settle-tail plot, the datasheet's plots, layout pictures, the own layout-rule and placement checks, the operating-point check |
| signoff/ | sign-off configurations, the copies of the locked limits, the pending list, and the crossings configuration in signoff/crossings/ |
| doc/ | datasheet, model and its records, planted faults, offset budget, gm/ID method, design review, review results, crossings, layout pictures, plots, failure notes |
| tests/ | unit tests, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
