# Input sweep at ff_1v26_105c

Made by `signoff sim signoff/jonbuf.toml review_sweep --corner ss_1v14_0c,tt_1v20_27c,ff_1v26_105c --out build/review/sweep --schematic -j 2` on the schematic netlists with the kit's models, at ff_1v26_105c with VDD = 1.26 V. The deck is benches/review/sweep.sp, and the run folder is build/review/sweep/spec/review_sweep/ff_1v26_105c.

The input runs from 0 V to VDD in 10 mV steps. The gm of a pair is half the sum of its two devices' gm (XINPUT.XMP1 and XINPUT.XMP2, XINPUT.XMN1 and XINPUT.XMN2). The summary covers every step from 0.2 V to 1.06 V, and the table shows every 50 mV.

## Summary

| Figure | Value |
| --- | --- |
| Smallest total gm, 0.2 to 1.06 V (uS) | 575.4 |
| Input at the smallest total gm (V) | 0.20 |
| Mean total gm over the range (uS) | 627.2 |
| Dip below the mean (%) | 8.3 |
| Largest abs(OUT - INP) over the range (mV) | 0.85 |
| Input at the largest error (V) | 0.20 |

## Sweep

| INP (V) | gm P pair (uS) | gm N pair (uS) | gm total (uS) | OUT - INP (mV) |
| --- | --- | --- | --- | --- |
| 0.00 | 353.1 | 24.3 | 377.4 | 43.25 |
| 0.05 | 417.5 | 29.3 | 446.8 | 19.40 |
| 0.10 | 484.0 | 33.2 | 517.2 | 6.86 |
| 0.15 | 524.0 | 35.6 | 559.7 | 2.06 |
| 0.20 | 537.9 | 37.5 | 575.4 | 0.85 |
| 0.25 | 542.3 | 39.2 | 581.5 | 0.55 |
| 0.30 | 544.2 | 40.9 | 585.1 | 0.44 |
| 0.35 | 545.0 | 42.6 | 587.6 | 0.37 |
| 0.40 | 545.1 | 44.3 | 589.4 | 0.33 |
| 0.45 | 544.7 | 45.9 | 590.7 | 0.29 |
| 0.50 | 543.8 | 47.7 | 591.5 | 0.26 |
| 0.55 | 542.3 | 49.7 | 592.1 | 0.23 |
| 0.60 | 539.8 | 53.0 | 592.8 | 0.21 |
| 0.65 | 535.0 | 60.5 | 595.4 | 0.19 |
| 0.70 | 524.1 | 80.9 | 604.9 | 0.18 |
| 0.75 | 497.3 | 134.2 | 631.5 | 0.17 |
| 0.80 | 439.0 | 237.9 | 676.9 | 0.18 |
| 0.85 | 339.9 | 373.8 | 713.7 | 0.21 |
| 0.90 | 215.3 | 501.2 | 716.5 | 0.24 |
| 0.95 | 104.6 | 591.0 | 695.7 | 0.26 |
| 1.00 | 39.5 | 640.4 | 680.0 | 0.26 |
| 1.05 | 12.9 | 665.4 | 678.2 | 0.24 |
| 1.10 | 4.0 | 680.2 | 684.2 | 0.21 |
| 1.15 | 1.2 | 691.3 | 692.5 | 0.17 |
| 1.20 | 0.4 | 698.7 | 699.1 | 0.07 |
| 1.25 | 0.1 | 692.7 | 692.8 | -6.62 |
| 1.26 | 0.1 | 687.3 | 687.4 | -13.85 |
