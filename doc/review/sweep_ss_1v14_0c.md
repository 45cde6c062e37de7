# Input sweep at ss_1v14_0c

Made by `signoff sim signoff/jonbuf.toml review_sweep --corner ss_1v14_0c,tt_1v20_27c,ff_1v26_105c --out build/review/sweep --schematic -j 2` on the schematic netlists with the kit's models, at ss_1v14_0c with VDD = 1.14 V. The deck is benches/review/sweep.sp, and the run folder is build/review/sweep/spec/review_sweep/ss_1v14_0c.

The input runs from 0 V to VDD in 10 mV steps. The gm of a pair is half the sum of its two devices' gm (XINPUT.XMP1 and XINPUT.XMP2, XINPUT.XMN1 and XINPUT.XMN2). The summary covers every step from 0.2 V to 0.94 V, and the table shows every 50 mV.

## Summary

| Figure | Value |
| --- | --- |
| Smallest total gm, 0.2 to 0.94 V (uS) | 631.9 |
| Input at the smallest total gm (V) | 0.40 |
| Mean total gm over the range (uS) | 665.8 |
| Dip below the mean (%) | 5.1 |
| Largest abs(OUT - INP) over the range (mV) | 0.35 |
| Input at the largest error (V) | 0.20 |

## Sweep

| INP (V) | gm P pair (uS) | gm N pair (uS) | gm total (uS) | OUT - INP (mV) |
| --- | --- | --- | --- | --- |
| 0.00 | 627.7 | 0.0 | 627.7 | 9.65 |
| 0.05 | 634.8 | 0.0 | 634.9 | 0.54 |
| 0.10 | 637.2 | 0.0 | 637.2 | 0.43 |
| 0.15 | 638.1 | 0.0 | 638.1 | 0.38 |
| 0.20 | 637.9 | 0.0 | 638.0 | 0.35 |
| 0.25 | 636.9 | 0.1 | 637.0 | 0.33 |
| 0.30 | 635.0 | 0.2 | 635.2 | 0.31 |
| 0.35 | 632.0 | 1.1 | 633.0 | 0.29 |
| 0.40 | 626.4 | 5.4 | 631.9 | 0.28 |
| 0.45 | 611.8 | 26.6 | 638.4 | 0.26 |
| 0.50 | 563.5 | 105.9 | 669.4 | 0.24 |
| 0.55 | 442.3 | 273.0 | 715.3 | 0.23 |
| 0.60 | 255.4 | 458.6 | 714.0 | 0.24 |
| 0.65 | 90.0 | 581.0 | 671.1 | 0.26 |
| 0.70 | 20.0 | 633.2 | 653.2 | 0.26 |
| 0.75 | 3.7 | 656.5 | 660.2 | 0.25 |
| 0.80 | 0.7 | 672.4 | 673.1 | 0.24 |
| 0.85 | 0.1 | 686.8 | 686.9 | 0.23 |
| 0.90 | 0.0 | 700.7 | 700.7 | 0.21 |
| 0.95 | 0.0 | 714.4 | 714.4 | 0.20 |
| 1.00 | 0.0 | 727.9 | 727.9 | 0.18 |
| 1.05 | 0.0 | 741.4 | 741.4 | 0.15 |
| 1.10 | 0.0 | 754.8 | 754.8 | 0.03 |
| 1.14 | 0.0 | 762.0 | 762.0 | -12.68 |
