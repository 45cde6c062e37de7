# Crossings

The sign-off run covers five corners. The specification's ranges also allow slow devices at the high supply, fast devices at the low supply and hot, and passives skewed against the transistors, so each of these is run once, outside CI, with the buffer's shortest benches. The corners are in signoff/crossings/jonbuf_crossings.toml, which includes signoff/jonbuf.toml, and `make crossings` runs them:

```
signoff sim signoff/crossings/jonbuf_crossings.toml BENCH --corner ss_1v26_0c,ff_1v14_105c,ss_1v14_0c_bcs,ss_1v14_105c_bcs,ff_1v26_105c_wcs,ff_1v26_0c_wcs --samples 0 -j 2
```

for BENCH in offset, iqout, loops, track, startup and ac. All five leaf blocks are simulated from their extracted layouts, as in the sign-off run, and mismatch is off. The figures below are from the run of the committed tree with XMCD at 24 pF. The leaf configurations' own tracking row runs the same track bench, so the track column stands for every drawn block.

| Crossing | Process | VDD (V) | T (C) | Passives |
|---|---|---|---|---|
| ss_1v26_0c | ss | 1.26 | 0 | wcs |
| ff_1v14_105c | ff | 1.14 | 105 | bcs |
| ss_1v14_0c_bcs | ss | 1.14 | 0 | bcs |
| ss_1v14_105c_bcs | ss | 1.14 | 105 | bcs |
| ff_1v26_105c_wcs | ff | 1.26 | 105 | wcs |
| ff_1v26_0c_wcs | ff | 1.26 | 0 | wcs |

## Results

| Crossing | dc_gain (dB) | UGF (MHz) | PM (deg) | PM, 150 Ohm line (deg) | tracking (mV) | start_up (us) | late bias (us) | Iq at 1.14 / 1.26 V (%) | replica, source, sink step overshoot (%) |
|---|---|---|---|---|---|---|---|---|---|
| ss_1v26_0c | 76.6 | 18.5 | 96.1 | 87.7 | 0.47 | 1.59 | 1.28 | -5.5 / -0.4 | 0.0, 0.0, 0.0 |
| ff_1v14_105c | 68.5 | 14.0 | 80.3 | 71.7 | 1.12 | 1.49 | 1.43 | +2.6 / +7.2 | 0.0, 0.0, 0.4 |
| ss_1v14_0c_bcs | 74.0 | 18.1 | 86.4 | 76.0 | 0.36 | 1.27 | 0.68 | -5.2 / +0.1 | 0.0, 0.0, 0.0 |
| ss_1v14_105c_bcs | 65.2 | 12.3 | 80.1 | 72.3 | 1.07 | 1.29 | 1.20 | -5.1 / -0.3 | 0.0, 0.0, 0.0 |
| ff_1v26_105c_wcs | 72.1 | 12.6 | 93.0 | 84.3 | 2.17 | 1.94 | 1.87 | +1.1 / +4.8 | 0.0, 0.0, 0.0 |
| ff_1v26_0c_wcs | 77.3 | 20.5 | 88.5 | 84.9 | 0.84 | 1.69 | 1.31 | +1.4 / +6.4 | 3.3, 0.0, 0.0 |

| Crossing | Systematic offset at 0.2 V (mV) | at mid-supply (mV) | at VDD - 0.2 V (mV) |
|---|---|---|---|
| ss_1v26_0c | 0.47 | 0.31 | 0.32 |
| ff_1v14_105c | 1.12 | 0.63 | 0.81 |
| ss_1v14_0c_bcs | 0.36 | 0.25 | 0.22 |
| ss_1v14_105c_bcs | 1.07 | 0.79 | 0.70 |
| ff_1v26_105c_wcs | 2.17 | 0.55 | 0.64 |
| ff_1v26_0c_wcs | 0.84 | 0.51 | 0.52 |

Every binding row holds at every crossing. Slow transistors with best-case resistors at 105 C are the gain's worst case (65.2 dB against 65 dB), because the smaller rppd values lower the fold devices' VDS through the cascode biases XRPC and XRNC. That row is met with 0.2 dB to spare, and the figure is already from the extracted layout.

## What was mended

The first crossing run read 10.3 % overshoot for the replica loop at ff_1v26_0c_wcs, against the 10 % of the sign-off row, because the worst-case RR raises the loop gain. XMCD grew from 19 pF to 24 pF and the overshoot fell to 3.3 % (doc/failures/replica-loop-stability.md). The crossing is not one of the sign-off corners, so no CI row holds it, and signoff/pending says so.

## What stays open

The systematic offset misses its 0.5 mV target at four crossings, up to 2.17 mV at 0.2 V at ff_1v26_105c_wcs and 0.79 mV at mid-supply at ss_1v14_105c_bcs. It has the causes of doc/failures/systematic-offset.md, and the offset rows stay on signoff/pending. The tracking error follows it and reaches 2.17 mV at ff_1v26_105c_wcs, inside the 5 mV limit.

## The split Miller capacitor

The split Miller capacitor changed jonbuf_comp alone, which carries no DC current, so only the benches that see the loop's dynamics were run again at the crossings, with the redrawn leaf extracted:

```
signoff sim signoff/crossings/jonbuf_crossings.toml ac --corner ss_1v26_0c,ff_1v14_105c,ss_1v14_0c_bcs,ss_1v14_105c_bcs,ff_1v26_105c_wcs,ff_1v26_0c_wcs --samples 0 -j 6
signoff sim signoff/crossings/jonbuf_crossings.toml settle --corner ss_1v26_0c,ff_1v14_105c,ss_1v14_0c_bcs,ss_1v14_105c_bcs,ff_1v26_105c_wcs,ff_1v26_0c_wcs --samples 0 -j 6
```

`make crossings` now runs the settle bench as well. The offset, iqout, loops, track and startup columns above were not run again.

| Crossing | dc_gain (dB) | UGF (MHz) | PM (deg) | PM, 150 Ohm line (deg) | Settling rise / fall (ns) | Excursion rise / fall / top (mV) |
|---|---|---|---|---|---|---|
| ss_1v26_0c | 79.4 | 17.1 | 87.4 | 72.7 | 120 / 109 | 0.27 / 0.04 / 0.003 |
| ff_1v14_105c | 71.5 | 16.4 | 78.5 | 65.1 | 111 / 87 | 0.08 / 0.02 / 0.03 |
| ss_1v14_0c_bcs | 77.2 | 18.7 | 81.8 | 67.2 | 108 / 90 | 0.21 / 0.03 / 0.005 |
| ss_1v14_105c_bcs | 69.3 | 14.4 | 79.4 | 67.6 | 126 / 97 | 0.18 / 0.002 / 0.005 |
| ff_1v26_105c_wcs | 74.8 | 13.7 | 88.3 | 74.8 | 114 / 106 | 0.09 / 0.16 / 0.05 |
| ff_1v26_0c_wcs | 80.1 | 18.5 | 88.9 | 71.8 | 105 / 99 | 0.28 / 0.12 / 0.01 |

Every row that these benches carry holds at every crossing. The least margin with the sense line is 65.1 deg at ff_1v14_105c, above the 61.9 deg of the sign-off corner ff_1v26_0c.

