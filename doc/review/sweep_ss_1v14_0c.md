# Input sweep at ss_1v14_0c

Made by `signoff sim signoff/jonbuf.toml review_sweep --corner ss_1v14_0c,tt_1v20_27c,ff_1v26_105c --out build/review/sweep --schematic -j 2` on the schematic netlists with the kit's models, at ss_1v14_0c with VDD = 1.14 V. The deck is benches/review/sweep.sp, and the run folder is build/review/sweep/spec/review_sweep/ss_1v14_0c.

The input runs from 0 V to VDD in 10 mV steps. The gm of a pair is half the sum of its two devices' gm (XINPUT.XMP1 and XINPUT.XMP2, XINPUT.XMN1 and XINPUT.XMN2). The summary covers every step from 0.2 V to 0.94 V, and the table shows every 50 mV.

## Summary

| Figure | Value |
| --- | --- |
| Smallest total gm, 0.2 to 0.94 V (uS) | 630.3 |
| Input at the smallest total gm (V) | 0.39 |
| Mean total gm over the range (uS) | 669.5 |
| Dip below the mean (%) | 5.8 |
| Largest abs(OUT - INP) over the range (mV) | 0.21 |
| Input at the largest error (V) | 0.20 |

## Sweep

| INP (V) | gm P pair (uS) | gm N pair (uS) | gm total (uS) | OUT - INP (mV) |
| --- | --- | --- | --- | --- |
| 0.00 | 613.8 | 0.0 | 613.8 | 9.73 |
| 0.05 | 628.5 | 0.0 | 628.6 | 0.40 |
| 0.10 | 632.7 | 0.0 | 632.8 | 0.28 |
| 0.15 | 634.5 | 0.1 | 634.6 | 0.24 |
| 0.20 | 635.0 | 0.1 | 635.0 | 0.21 |
| 0.25 | 634.4 | 0.1 | 634.5 | 0.20 |
| 0.30 | 632.8 | 0.2 | 633.0 | 0.18 |
| 0.35 | 630.0 | 1.1 | 631.1 | 0.17 |
| 0.40 | 624.6 | 5.9 | 630.5 | 0.16 |
| 0.45 | 609.4 | 28.8 | 638.1 | 0.15 |
| 0.50 | 559.0 | 112.9 | 671.9 | 0.13 |
| 0.55 | 434.8 | 284.4 | 719.2 | 0.12 |
| 0.60 | 247.1 | 470.1 | 717.2 | 0.12 |
| 0.65 | 85.3 | 590.3 | 675.6 | 0.13 |
| 0.70 | 18.7 | 641.6 | 660.3 | 0.13 |
| 0.75 | 3.5 | 665.2 | 668.6 | 0.12 |
| 0.80 | 0.6 | 681.9 | 682.5 | 0.11 |
| 0.85 | 0.1 | 697.1 | 697.2 | 0.11 |
| 0.90 | 0.0 | 711.8 | 711.8 | 0.10 |
| 0.95 | 0.0 | 726.2 | 726.2 | 0.09 |
| 1.00 | 0.0 | 740.5 | 740.5 | 0.08 |
| 1.05 | 0.0 | 754.8 | 754.8 | 0.06 |
| 1.10 | 0.0 | 768.9 | 768.9 | -0.02 |
| 1.14 | 0.0 | 772.4 | 772.4 | -12.86 |
