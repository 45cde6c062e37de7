# Input sweep at ss_1v14_0c

Made by `signoff sim signoff/jonbuf.toml review_sweep --corner ss_1v14_0c,tt_1v20_27c,ff_1v26_105c --out build/review/sweep --schematic -j 2` on the schematic netlists with the kit's models, at ss_1v14_0c with VDD = 1.14 V. The deck is benches/review/sweep.sp, and the run folder is build/review/sweep/spec/review_sweep/ss_1v14_0c.

The input runs from 0 V to VDD in 10 mV steps. The gm of a pair is half the sum of its two devices' gm (XINPUT.XMP1 and XINPUT.XMP2, XINPUT.XMN1 and XINPUT.XMN2). The summary covers every step from 0.2 V to 0.94 V, and the table shows every 50 mV.

## Summary

| Figure | Value |
| --- | --- |
| Smallest total gm, 0.2 to 0.94 V (uS) | 634.4 |
| Input at the smallest total gm (V) | 0.40 |
| Mean total gm over the range (uS) | 668.5 |
| Dip below the mean (%) | 5.1 |
| Largest abs(OUT - INP) over the range (mV) | 0.35 |
| Input at the largest error (V) | 0.20 |

## Sweep

| INP (V) | gm P pair (uS) | gm N pair (uS) | gm total (uS) | OUT - INP (mV) |
| --- | --- | --- | --- | --- |
| 0.00 | 629.9 | 0.0 | 629.9 | 9.65 |
| 0.05 | 637.2 | 0.0 | 637.2 | 0.54 |
| 0.10 | 639.6 | 0.0 | 639.6 | 0.43 |
| 0.15 | 640.5 | 0.0 | 640.6 | 0.38 |
| 0.20 | 640.4 | 0.0 | 640.4 | 0.35 |
| 0.25 | 639.4 | 0.1 | 639.4 | 0.33 |
| 0.30 | 637.4 | 0.2 | 637.7 | 0.31 |
| 0.35 | 634.4 | 1.1 | 635.5 | 0.29 |
| 0.40 | 628.8 | 5.6 | 634.4 | 0.28 |
| 0.45 | 613.8 | 27.5 | 641.3 | 0.26 |
| 0.50 | 564.2 | 108.9 | 673.2 | 0.24 |
| 0.55 | 441.1 | 277.8 | 718.9 | 0.23 |
| 0.60 | 253.1 | 463.2 | 716.4 | 0.24 |
| 0.65 | 88.6 | 584.5 | 673.1 | 0.26 |
| 0.70 | 19.6 | 636.1 | 655.6 | 0.26 |
| 0.75 | 3.6 | 659.2 | 662.8 | 0.25 |
| 0.80 | 0.6 | 675.1 | 675.8 | 0.24 |
| 0.85 | 0.1 | 689.6 | 689.7 | 0.22 |
| 0.90 | 0.0 | 703.5 | 703.5 | 0.21 |
| 0.95 | 0.0 | 717.2 | 717.2 | 0.20 |
| 1.00 | 0.0 | 730.8 | 730.8 | 0.18 |
| 1.05 | 0.0 | 744.3 | 744.3 | 0.15 |
| 1.10 | 0.0 | 757.8 | 757.8 | 0.02 |
| 1.14 | 0.0 | 764.9 | 764.9 | -12.69 |
