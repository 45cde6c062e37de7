# Input sweep at ff_1v26_105c

Made by `signoff sim signoff/jonbuf.toml review_sweep --corner ss_1v14_0c,tt_1v20_27c,ff_1v26_105c --out build/review/sweep --schematic -j 2` on the schematic netlists with the kit's models, at ff_1v26_105c with VDD = 1.26 V. The deck is benches/review/sweep.sp, and the run folder is build/review/sweep/spec/review_sweep/ff_1v26_105c.

The input runs from 0 V to VDD in 10 mV steps. The gm of a pair is half the sum of its two devices' gm (XINPUT.XMP1 and XINPUT.XMP2, XINPUT.XMN1 and XINPUT.XMN2). The summary covers every step from 0.2 V to 1.06 V, and the table shows every 50 mV.

## Summary

| Figure | Value |
| --- | --- |
| Smallest total gm, 0.2 to 1.06 V (uS) | 572.9 |
| Input at the smallest total gm (V) | 0.20 |
| Mean total gm over the range (uS) | 616.9 |
| Dip below the mean (%) | 7.1 |
| Largest abs(OUT - INP) over the range (mV) | 1.07 |
| Input at the largest error (V) | 0.20 |

## Sweep

| INP (V) | gm P pair (uS) | gm N pair (uS) | gm total (uS) | OUT - INP (mV) |
| --- | --- | --- | --- | --- |
| 0.00 | 402.3 | 20.1 | 422.4 | 36.79 |
| 0.05 | 466.0 | 24.1 | 490.0 | 14.08 |
| 0.10 | 515.3 | 27.1 | 542.4 | 4.49 |
| 0.15 | 536.0 | 28.9 | 564.9 | 1.72 |
| 0.20 | 542.5 | 30.4 | 572.9 | 1.07 |
| 0.25 | 545.0 | 31.8 | 576.7 | 0.86 |
| 0.30 | 546.1 | 33.2 | 579.3 | 0.75 |
| 0.35 | 546.5 | 34.5 | 581.1 | 0.68 |
| 0.40 | 546.4 | 35.9 | 582.3 | 0.62 |
| 0.45 | 545.8 | 37.2 | 583.1 | 0.58 |
| 0.50 | 544.8 | 38.7 | 583.5 | 0.54 |
| 0.55 | 543.2 | 40.4 | 583.6 | 0.50 |
| 0.60 | 540.6 | 43.4 | 584.0 | 0.47 |
| 0.65 | 535.9 | 50.3 | 586.2 | 0.45 |
| 0.70 | 525.3 | 69.7 | 595.0 | 0.44 |
| 0.75 | 499.5 | 121.2 | 620.7 | 0.45 |
| 0.80 | 442.6 | 222.2 | 664.8 | 0.50 |
| 0.85 | 344.7 | 355.8 | 700.5 | 0.59 |
| 0.90 | 220.1 | 482.0 | 702.0 | 0.69 |
| 0.95 | 107.9 | 571.4 | 679.3 | 0.76 |
| 1.00 | 41.0 | 620.7 | 661.6 | 0.78 |
| 1.05 | 13.4 | 645.2 | 658.6 | 0.76 |
| 1.10 | 4.1 | 659.5 | 663.7 | 0.70 |
| 1.15 | 1.3 | 670.0 | 671.3 | 0.61 |
| 1.20 | 0.4 | 677.1 | 677.5 | 0.43 |
| 1.25 | 0.1 | 671.0 | 671.1 | -6.97 |
| 1.26 | 0.1 | 666.1 | 666.2 | -13.91 |
