# Input sweep at tt_1v20_27c

Made by `signoff sim signoff/jonbuf.toml review_sweep --corner ss_1v14_0c,tt_1v20_27c,ff_1v26_105c --out build/review/sweep --schematic -j 2` on the schematic netlists with the kit's models, at tt_1v20_27c with VDD = 1.2 V. The deck is benches/review/sweep.sp, and the run folder is build/review/sweep/spec/review_sweep/tt_1v20_27c.

The input runs from 0 V to VDD in 10 mV steps. The gm of a pair is half the sum of its two devices' gm (XINPUT.XMP1 and XINPUT.XMP2, XINPUT.XMN1 and XINPUT.XMN2). The summary covers every step from 0.2 V to 1 V, and the table shows every 50 mV.

## Summary

| Figure | Value |
| --- | --- |
| Smallest total gm, 0.2 to 1 V (uS) | 619.4 |
| Input at the smallest total gm (V) | 0.48 |
| Mean total gm over the range (uS) | 678.2 |
| Dip below the mean (%) | 8.7 |
| Largest abs(OUT - INP) over the range (mV) | 0.39 |
| Input at the largest error (V) | 0.20 |

## Sweep

| INP (V) | gm P pair (uS) | gm N pair (uS) | gm total (uS) | OUT - INP (mV) |
| --- | --- | --- | --- | --- |
| 0.00 | 545.7 | 0.5 | 546.2 | 13.53 |
| 0.05 | 601.6 | 0.7 | 602.3 | 1.22 |
| 0.10 | 615.4 | 0.8 | 616.1 | 0.59 |
| 0.15 | 619.9 | 0.8 | 620.8 | 0.45 |
| 0.20 | 622.0 | 0.9 | 622.9 | 0.39 |
| 0.25 | 622.9 | 0.9 | 623.8 | 0.35 |
| 0.30 | 622.8 | 1.0 | 623.8 | 0.33 |
| 0.35 | 621.9 | 1.1 | 623.0 | 0.30 |
| 0.40 | 620.3 | 1.3 | 621.6 | 0.29 |
| 0.45 | 617.8 | 2.2 | 620.0 | 0.27 |
| 0.50 | 613.2 | 6.5 | 619.7 | 0.26 |
| 0.55 | 602.2 | 25.3 | 627.5 | 0.25 |
| 0.60 | 569.7 | 91.6 | 661.3 | 0.23 |
| 0.65 | 485.0 | 241.0 | 726.0 | 0.21 |
| 0.70 | 335.4 | 431.6 | 767.0 | 0.22 |
| 0.75 | 164.6 | 585.5 | 750.1 | 0.23 |
| 0.80 | 52.4 | 668.7 | 721.1 | 0.25 |
| 0.85 | 12.5 | 703.9 | 716.4 | 0.25 |
| 0.90 | 2.7 | 722.3 | 725.1 | 0.24 |
| 0.95 | 0.6 | 736.5 | 737.0 | 0.24 |
| 1.00 | 0.1 | 749.7 | 749.8 | 0.23 |
| 1.05 | 0.0 | 762.7 | 762.8 | 0.21 |
| 1.10 | 0.0 | 775.7 | 775.8 | 0.19 |
| 1.15 | 0.0 | 788.6 | 788.6 | 0.12 |
| 1.20 | 0.0 | 795.1 | 795.1 | -12.50 |
