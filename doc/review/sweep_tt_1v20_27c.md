# Input sweep at tt_1v20_27c

Made by `signoff sim signoff/jonbuf.toml review_sweep --corner ss_1v14_0c,tt_1v20_27c,ff_1v26_105c --out build/review/sweep --schematic -j 2` on the schematic netlists with the kit's models, at tt_1v20_27c with VDD = 1.2 V. The deck is benches/review/sweep.sp, and the run folder is build/review/sweep/spec/review_sweep/tt_1v20_27c.

The input runs from 0 V to VDD in 10 mV steps. The gm of a pair is half the sum of its two devices' gm (XINPUT.XMP1 and XINPUT.XMP2, XINPUT.XMN1 and XINPUT.XMN2). The summary covers every step from 0.2 V to 1 V, and the table shows every 50 mV.

## Summary

| Figure | Value |
| --- | --- |
| Smallest total gm, 0.2 to 1 V (uS) | 620.4 |
| Input at the smallest total gm (V) | 0.49 |
| Mean total gm over the range (uS) | 673.3 |
| Dip below the mean (%) | 7.9 |
| Largest abs(OUT - INP) over the range (mV) | 0.52 |
| Input at the largest error (V) | 0.20 |

## Sweep

| INP (V) | gm P pair (uS) | gm N pair (uS) | gm total (uS) | OUT - INP (mV) |
| --- | --- | --- | --- | --- |
| 0.00 | 590.1 | 0.4 | 590.5 | 12.89 |
| 0.05 | 615.1 | 0.6 | 615.7 | 1.01 |
| 0.10 | 621.0 | 0.6 | 621.7 | 0.69 |
| 0.15 | 623.7 | 0.7 | 624.4 | 0.58 |
| 0.20 | 625.0 | 0.7 | 625.7 | 0.52 |
| 0.25 | 625.3 | 0.8 | 626.0 | 0.48 |
| 0.30 | 624.8 | 0.8 | 625.6 | 0.45 |
| 0.35 | 623.7 | 0.9 | 624.6 | 0.43 |
| 0.40 | 621.9 | 1.1 | 623.0 | 0.40 |
| 0.45 | 619.2 | 1.9 | 621.1 | 0.39 |
| 0.50 | 614.6 | 5.9 | 620.5 | 0.37 |
| 0.55 | 604.0 | 23.3 | 627.3 | 0.35 |
| 0.60 | 572.7 | 85.7 | 658.4 | 0.33 |
| 0.65 | 490.4 | 229.2 | 719.7 | 0.33 |
| 0.70 | 342.6 | 416.7 | 759.3 | 0.34 |
| 0.75 | 170.7 | 570.5 | 741.2 | 0.38 |
| 0.80 | 55.1 | 654.6 | 709.8 | 0.42 |
| 0.85 | 13.2 | 689.8 | 703.1 | 0.42 |
| 0.90 | 2.9 | 707.7 | 710.6 | 0.41 |
| 0.95 | 0.6 | 721.1 | 721.7 | 0.39 |
| 1.00 | 0.1 | 733.6 | 733.7 | 0.38 |
| 1.05 | 0.0 | 745.9 | 745.9 | 0.36 |
| 1.10 | 0.0 | 758.2 | 758.2 | 0.32 |
| 1.15 | 0.0 | 770.4 | 770.4 | 0.21 |
| 1.20 | 0.0 | 779.1 | 779.1 | -12.40 |
