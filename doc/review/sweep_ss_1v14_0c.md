# Input sweep at ss_1v14_0c

Made by `signoff sim signoff/jonbuf.toml review_sweep --corner ss_1v14_0c,tt_1v20_27c,ff_1v26_105c --out build/review/sweep --schematic -j 2` on the schematic netlists with the kit's models, at ss_1v14_0c with VDD = 1.14 V. The deck is benches/review/sweep.sp, and the run folder is build/review/sweep/spec/review_sweep/ss_1v14_0c.

The input runs from 0 V to VDD in 10 mV steps. The gm of a pair is half the sum of its two devices' gm (XINPUT.XMP1 and XINPUT.XMP2, XINPUT.XMN1 and XINPUT.XMN2). The summary covers every step from 0.2 V to 0.94 V, and the table shows every 50 mV.

## Summary

| Figure | Value |
| --- | --- |
| Smallest total gm, 0.2 to 0.94 V (uS) | 635.1 |
| Input at the smallest total gm (V) | 0.40 |
| Mean total gm over the range (uS) | 662.7 |
| Dip below the mean (%) | 4.2 |
| Largest abs(OUT - INP) over the range (mV) | 0.31 |
| Input at the largest error (V) | 0.20 |

## Sweep

| INP (V) | gm P pair (uS) | gm N pair (uS) | gm total (uS) | OUT - INP (mV) |
| --- | --- | --- | --- | --- |
| 0.00 | 630.6 | 0.0 | 630.6 | 9.87 |
| 0.05 | 638.1 | 0.0 | 638.1 | 0.53 |
| 0.10 | 640.5 | 0.0 | 640.5 | 0.39 |
| 0.15 | 641.4 | 0.0 | 641.4 | 0.34 |
| 0.20 | 641.3 | 0.0 | 641.3 | 0.31 |
| 0.25 | 640.2 | 0.0 | 640.3 | 0.29 |
| 0.30 | 638.3 | 0.2 | 638.5 | 0.27 |
| 0.35 | 635.2 | 1.1 | 636.3 | 0.26 |
| 0.40 | 629.6 | 5.4 | 635.1 | 0.24 |
| 0.45 | 614.6 | 26.2 | 640.9 | 0.23 |
| 0.50 | 565.2 | 103.2 | 668.5 | 0.21 |
| 0.55 | 442.3 | 264.9 | 707.2 | 0.21 |
| 0.60 | 254.1 | 446.2 | 700.3 | 0.23 |
| 0.65 | 89.0 | 567.6 | 656.6 | 0.26 |
| 0.70 | 19.7 | 621.7 | 641.3 | 0.27 |
| 0.75 | 3.6 | 647.9 | 651.5 | 0.27 |
| 0.80 | 0.6 | 667.0 | 667.7 | 0.26 |
| 0.85 | 0.1 | 684.5 | 684.7 | 0.25 |
| 0.90 | 0.0 | 701.5 | 701.5 | 0.25 |
| 0.95 | 0.0 | 718.1 | 718.1 | 0.24 |
| 1.00 | 0.0 | 734.5 | 734.5 | 0.23 |
| 1.05 | 0.0 | 750.8 | 750.8 | 0.22 |
| 1.10 | 0.0 | 767.1 | 767.1 | 0.17 |
| 1.14 | 0.0 | 778.9 | 778.9 | -4.83 |
