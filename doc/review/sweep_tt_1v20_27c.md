# Input sweep at tt_1v20_27c

Made by `signoff sim signoff/jonbuf.toml review_sweep --corner ss_1v14_0c,tt_1v20_27c,ff_1v26_105c --out build/review/sweep --schematic -j 2` on the schematic netlists with the kit's models, at tt_1v20_27c with VDD = 1.2 V. The deck is benches/review/sweep.sp, and the run folder is build/review/sweep/spec/review_sweep/tt_1v20_27c.

The input runs from 0 V to VDD in 10 mV steps. The gm of a pair is half the sum of its two devices' gm (XINPUT.XMP1 and XINPUT.XMP2, XINPUT.XMN1 and XINPUT.XMN2). The summary covers every step from 0.2 V to 1 V, and the table shows every 50 mV.

## Summary

| Figure | Value |
| --- | --- |
| Smallest total gm, 0.2 to 1 V (uS) | 623.2 |
| Input at the smallest total gm (V) | 0.48 |
| Mean total gm over the range (uS) | 678.8 |
| Dip below the mean (%) | 8.2 |
| Largest abs(OUT - INP) over the range (mV) | 0.39 |
| Input at the largest error (V) | 0.85 |

## Sweep

| INP (V) | gm P pair (uS) | gm N pair (uS) | gm total (uS) | OUT - INP (mV) |
| --- | --- | --- | --- | --- |
| 0.00 | 592.9 | 0.2 | 593.1 | 9.82 |
| 0.05 | 618.7 | 0.2 | 618.9 | 0.75 |
| 0.10 | 624.4 | 0.2 | 624.6 | 0.48 |
| 0.15 | 627.0 | 0.2 | 627.2 | 0.40 |
| 0.20 | 628.2 | 0.2 | 628.4 | 0.36 |
| 0.25 | 628.4 | 0.3 | 628.7 | 0.33 |
| 0.30 | 628.0 | 0.3 | 628.2 | 0.31 |
| 0.35 | 626.8 | 0.3 | 627.2 | 0.29 |
| 0.40 | 625.0 | 0.6 | 625.5 | 0.28 |
| 0.45 | 622.2 | 1.5 | 623.8 | 0.27 |
| 0.50 | 617.5 | 6.0 | 623.5 | 0.26 |
| 0.55 | 606.7 | 24.5 | 631.2 | 0.24 |
| 0.60 | 574.9 | 88.8 | 663.6 | 0.23 |
| 0.65 | 491.4 | 233.8 | 725.2 | 0.23 |
| 0.70 | 342.2 | 421.3 | 763.5 | 0.26 |
| 0.75 | 169.8 | 575.3 | 745.0 | 0.32 |
| 0.80 | 54.6 | 660.8 | 715.4 | 0.37 |
| 0.85 | 13.1 | 698.4 | 711.5 | 0.39 |
| 0.90 | 2.8 | 719.2 | 722.0 | 0.38 |
| 0.95 | 0.6 | 735.5 | 736.1 | 0.37 |
| 1.00 | 0.1 | 750.8 | 750.9 | 0.36 |
| 1.05 | 0.0 | 765.9 | 765.9 | 0.35 |
| 1.10 | 0.0 | 780.9 | 780.9 | 0.34 |
| 1.15 | 0.0 | 795.8 | 795.8 | 0.28 |
| 1.20 | 0.0 | 809.3 | 809.3 | -4.56 |
