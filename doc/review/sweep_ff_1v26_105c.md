# Input sweep at ff_1v26_105c

Made by `signoff sim signoff/jonbuf.toml review_sweep --corner ss_1v14_0c,tt_1v20_27c,ff_1v26_105c --out build/review/sweep --schematic -j 2` on the schematic netlists with the kit's models, at ff_1v26_105c with VDD = 1.26 V. The deck is benches/review/sweep.sp, and the run folder is build/review/sweep/spec/review_sweep/ff_1v26_105c.

The input runs from 0 V to VDD in 10 mV steps. The gm of a pair is half the sum of its two devices' gm (XINPUT.XMP1 and XINPUT.XMP2, XINPUT.XMN1 and XINPUT.XMN2). The summary covers every step from 0.2 V to 1.06 V, and the table shows every 50 mV.

## Summary

| Figure | Value |
| --- | --- |
| Smallest total gm, 0.2 to 1.06 V (uS) | 574.2 |
| Input at the smallest total gm (V) | 0.20 |
| Mean total gm over the range (uS) | 618.5 |
| Dip below the mean (%) | 7.2 |
| Largest abs(OUT - INP) over the range (mV) | 1.07 |
| Input at the largest error (V) | 0.20 |

## Sweep

| INP (V) | gm P pair (uS) | gm N pair (uS) | gm total (uS) | OUT - INP (mV) |
| --- | --- | --- | --- | --- |
| 0.00 | 402.3 | 20.1 | 422.4 | 36.83 |
| 0.05 | 466.2 | 24.1 | 490.3 | 14.22 |
| 0.10 | 516.1 | 27.1 | 543.2 | 4.55 |
| 0.15 | 537.2 | 28.9 | 566.1 | 1.73 |
| 0.20 | 543.8 | 30.4 | 574.2 | 1.07 |
| 0.25 | 546.3 | 31.8 | 578.1 | 0.86 |
| 0.30 | 547.5 | 33.2 | 580.7 | 0.75 |
| 0.35 | 547.9 | 34.5 | 582.5 | 0.68 |
| 0.40 | 547.8 | 35.9 | 583.7 | 0.63 |
| 0.45 | 547.2 | 37.2 | 584.5 | 0.58 |
| 0.50 | 546.2 | 38.7 | 584.9 | 0.55 |
| 0.55 | 544.6 | 40.4 | 585.0 | 0.51 |
| 0.60 | 542.0 | 43.4 | 585.4 | 0.48 |
| 0.65 | 537.2 | 50.4 | 587.6 | 0.46 |
| 0.70 | 526.5 | 70.2 | 596.7 | 0.44 |
| 0.75 | 500.3 | 122.4 | 622.7 | 0.45 |
| 0.80 | 442.8 | 224.3 | 667.1 | 0.51 |
| 0.85 | 344.3 | 358.3 | 702.6 | 0.59 |
| 0.90 | 219.3 | 484.3 | 703.6 | 0.69 |
| 0.95 | 107.2 | 573.5 | 680.7 | 0.77 |
| 1.00 | 40.7 | 622.5 | 663.1 | 0.79 |
| 1.05 | 13.3 | 646.9 | 660.2 | 0.76 |
| 1.10 | 4.1 | 661.2 | 665.3 | 0.70 |
| 1.15 | 1.2 | 671.7 | 672.9 | 0.62 |
| 1.20 | 0.4 | 678.7 | 679.1 | 0.44 |
| 1.25 | 0.1 | 672.4 | 672.5 | -6.87 |
| 1.26 | 0.1 | 667.4 | 667.5 | -13.88 |
