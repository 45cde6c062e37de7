# Miller current of a rising edge against XMNC2

With the whole Miller capacitor (5.8 pF through 100 Ohm) on DPB, the Miller current of a rising output edge entered DPB, and XMNC2, which carries GP's pull-down, kept only its 40 uA less that current. Once OUT rose faster than about 7 V/us, XMNC2 turned off, DPB rose, and the local loop through GP, MPO, OUT, XCC and XMNC2 lost its gain until XMNC2 conducted again. GP was released, OUT overshot, and then it fell well below its final value and rang near 60 MHz before it settled. Falling edges and 0.1 V steps were clean.

The excursion figures of the settle bench show it (the larger of the overshoot and the largest move back from the furthest point reached, once OUT is within 5 % of the step). They are from the settle bench of this revision run on a copy of the design as it was (commit c7777aa), leaves extracted, `signoff sim signoff/jonbuf.toml settle --corner tt_1v20_27c,ss_1v14_0c,ss_1v14_105c,ff_1v26_0c,ff_1v26_105c -j 5`:

| Corner | 0.5 V rise (mV) | 0.5 V fall (mV) | 0.2 V step to VDD - 0.2 V (mV) | Settling of the rise (ns) |
|---|---|---|---|---|
| tt_1v20_27c | 47.1 | 0.15 | 73.6 | 146 |
| ss_1v14_0c | 150.9 | 0.21 | 20.3 | 139 |
| ss_1v14_105c | 31.6 | 0.14 | 2.9 | 164 |
| ff_1v26_0c | 32.4 | 0.12 | 82.1 | 134 |
| ff_1v26_105c | 11.1 | 0.10 | 11.0 | 138 |

At ss_1v14_0c the rise overshot by 36 mV at 64 ns and fell to 110 mV below its final value at 75 ns. Every settling row passed, so only the excursion shows the fault. A droop monitor that samples OUT 10 to 100 ns after a rising edge in the upper half of the range would read up to 150 mV wrong.

## Attempts taken back

1. The GP branch carried the whole N tail at the top of the range, by returning both switch-compensation halves to the fold nodes. XMNC2's least current rose to 1 to 11 uA, except at ff_1v26_0c (0.3 uA), the gain at VDD - 0.2 V fell by 5 to 8 dB, and the systematic offset there rose to 2.6 mV at ff_1v26_105c.
2. A capacitor from GP to VDD (1 pF and 1.9 pF). The overshoot grew to 9 to 34 mV and the phase margin with the sense line fell to 49 deg at ff_1v26_0c.
3. Part of the Miller capacitance (0.5 to 1.4 pF) from OUT to GP. XMNC2 kept 2.7 to 14 uA, but the phase margin with the sense line fell to 49 deg at ff_1v26_0c and the PSRR at 10 MHz to 19 dB.

Attempts 1 to 3 were probe decks of a step near VDD on the schematic at the five corners.

## Repair

The Miller capacitance is split between the two cascodes that feed GP. XCCN goes through XRZN into DPB, under XMNC2, and XCCP through XRZP into DNB, under XMPC2. Both halves move GP the same way, so a rising edge starves XMNC2 but feeds XMPC2, and a falling edge does the reverse. On either edge one cascode carries whatever Miller current the edge demands, and the local loop keeps its gain. PCAS hangs from VDD, so DNB would follow a supply ripple into XCCP. The gates of XMPC1 and XMPC2 therefore take PCAS through 200 kOhm of rppd and 3 pF of MIM to VSS (PCASF, a pole near 270 kHz, no DC current).

### Why XCCP needs its resistor

Without XRZP, XCCP loads DNB, the node where the N pair's drain current and XCCP's current meet before XMPC2 carries them into GP. DNB is held by gm + gmb of XMPC2, 0.81 mS at tt_1v20_27c, and has 0.66 pF of its own (review_poles, doc/review/poles_tt_1v20_27c.md), so with XCCP's 3.2 pF its pole falls to 0.81 mS / (2 pi 3.86 pF) = 33 MHz, next to the crossover. It lies in the N pair's path to GP and in the DNB half of the Miller path. With XRZP in series, the branch admittance becomes sC/(1 + sRC), which stops growing above 1/(2 pi R C), so the branch puts a zero at 1/(2 pi XRZP XCCP) on that pole. With 1.5 kOhm and 3.2 pF the zero is at 33 MHz. DPB is held by 1.16 mS with 0.56 pF, so its pole with XCCN lies near 49 MHz and XRZN needs less.

The sweep below shows the margin rising with XRZP and saturating once the zero reaches the pole. The margin at the top of the range, where the N pair has the tail, moves most, and the Verilog-A model, which has the zero but not the DNB pole, leads the transistors' phase by about 12 deg (doc/model.md).

### Sizing

Each row is one variant of jonbuf_comp on the schematic, with `signoff sim signoff/jonbuf.toml BENCH --corner CORNER --schematic` for ac at ff_1v26_0c with rline=150, ac at ss_1v14_105c, settle at ss_1v14_0c, tt_1v20_27c and ff_1v26_0c, and psrr at ss_1v14_105c. Blank cells were not run.

| XCCN / XCCP (pF) | XRZN (Ohm) | XRZP (Ohm) | PM with 150 Ohm line, ff_1v26_0c (deg) | UGF ss_1v14_105c (MHz) | Largest excursion (mV) | PSRR 10 MHz (dB) |
|---|---|---|---|---|---|---|
| 5.8 / 0, filter kept | 100 | | 60.5 | | 91.5 at tt (top) | |
| 2.9 / 2.9, no filter | 100 | 1000 | 59.5 | | 2.4 at tt (rise) | |
| 2.9 / 2.9 | 100 | 0 | 51.4 | | 0.18 | |
| 2.9 / 2.9 | 100 | 500 | 54.4 | | 0.19 | |
| 2.9 / 2.9 | 100 | 1000 | 56.6 | | 0.22 | 20.7 |
| 2.9 / 2.9 | 100 | 1500 | 57.7 | | 0.24 | 21.3 |
| 2.9 / 2.9 | 100 | 2000 | 57.8 | | 0.27 | |
| 2.2 / 3.6 | 100 | 1000 | 57.8 | | 0.30 | 19.3 |
| 3.6 / 2.2 | 100 | 1000 | 55.6 | | 0.26 | 22.7 |
| 3.2 / 3.2 | 100 | 1000 | 60.2 | | 0.23 | 20.1 |
| 2.9 / 2.9 | 300 | 1000 | 59.0 | | 0.21 | 20.7 |
| 2.9 / 2.9 | 300 | 1500 | 60.5 | 13.3 | 0.22 | 21.3 |
| 2.9 / 2.9 | 500 | 1500 | 62.9 | 13.3 | 4.2 at ss_1v14_0c (top) | 21.2 |
| 2.9 / 2.9 | 1000 | 1500 | 65.5 | 13.2 | 16.9 at ss_1v14_0c (top) | 21.2 |
| 3.0 / 3.0 | 300 | 2000 | 62.3 | 13.5 | 1.3 at ff_1v26_0c (top) | |
| 3.2 / 3.2 | 300 | 1500 | 64.2 | 12.0 | 0.62 at ff_1v26_0c (top) | 20.7 |
| 3.2 / 3.2 | 300 | 2000 | 64.7 | 12.5 | 1.3 at ff_1v26_0c (top) | |
| 3.2 / 3.2 (built) | 200 | 1500 | 62.8 | 12.0 | 0.26 | |

The first row is the design as it was, with the filter added, and shows that the filter alone does not repair the ring. A larger XRZN buys margin but rings the step to the top: above 1/(2 pi XRZN XCCN) the DPB half passes no more than V/XRZN, so its share of the local loop's damping falls as XRZN grows, and at 1 kOhm the step to the top rang at 16.9 mV. XRZP above 1.5 kOhm adds little margin, and at 2 kOhm the step to the top moved back by 1.3 mV at ff_1v26_0c. We chose 3.2 pF twice, 200 Ohm and 1.5 kOhm. The extra 0.6 pF of Miller capacitance costs about 10 % of the UGF, which the worst corner can spare (12.1 MHz against 8 MHz), and buys the margin with the sense line back.

## Result

The sign-off run of this revision (`signoff run -j 6 signoff/jonbuf.toml`, leaves extracted) gives at the five corners:

| Corner | 0.5 V rise (mV) | 0.5 V fall (mV) | Step to the top (mV) | Settling rise / fall (ns) |
|---|---|---|---|---|
| tt_1v20_27c | 0.23 | 0.05 | 0.004 | 114 / 97 |
| ss_1v14_0c | 0.21 | 0.04 | 0.004 | 120 / 115 |
| ss_1v14_105c | 0.22 | 0.05 | 0.005 | 136 / 123 |
| ff_1v26_0c | 0.16 | 0.04 | 0.003 | 102 / 78 |
| ff_1v26_105c | 0.05 | 0.02 | 0.028 | 110 / 85 |

The rows excursion_rise, excursion_fall and excursion_top (at most 10 mV) hold them. The costs are in the supply rejection and the supply step. PSRR at 1 MHz is 32.6 dB worst (35.6 dB before) and at 10 MHz 19.0 dB (24.8 dB before), and a 50 mV supply step moves OUT by up to 6.8 mV (4.4 mV before), against rows of 30 dB, 10 dB and 10 mV. The phase margin with the 150 Ohm line rose from 59.8 to 61.9 deg at ff_1v26_0c, the rail recovery from VDD fell from 317 to 273 ns at ss_1v14_0c, and the supply current at mid-supply stays at 545 uA. The planted fault miller_half_into_dpb, XRZP strapped to DPB in the layout, brings the ring back (doc/faults.md).
