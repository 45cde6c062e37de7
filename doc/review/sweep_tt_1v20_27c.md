# Input sweep at tt_1v20_27c

Made by `signoff sim signoff/jonbuf.toml review_sweep --corner ss_1v14_0c,tt_1v20_27c,ff_1v26_105c --out build/review/sweep --schematic -j 2` on the schematic netlists with the kit's models, at tt_1v20_27c with VDD = 1.2 V. The deck is benches/review/sweep.sp, and the run folder is build/review/sweep/spec/review_sweep/tt_1v20_27c.

The input runs from 0 V to VDD in 10 mV steps. The gm of a pair is half the sum of its two devices' gm (XINPUT.XMP1 and XINPUT.XMP2, XINPUT.XMN1 and XINPUT.XMN2). The summary covers every step from 0.2 V to 1 V, and the table shows every 50 mV.

## Summary

| Figure | Value |
| --- | --- |
| Smallest total gm, 0.2 to 1 V (uS) | 622.6 |
| Input at the smallest total gm (V) | 0.49 |
| Mean total gm over the range (uS) | 675.7 |
| Dip below the mean (%) | 7.9 |
| Largest abs(OUT - INP) over the range (mV) | 0.53 |
| Input at the largest error (V) | 0.20 |

## Sweep

| INP (V) | gm P pair (uS) | gm N pair (uS) | gm total (uS) | OUT - INP (mV) |
| --- | --- | --- | --- | --- |
| 0.00 | 591.1 | 0.4 | 591.6 | 12.85 |
| 0.05 | 617.0 | 0.6 | 617.6 | 1.02 |
| 0.10 | 623.1 | 0.6 | 623.7 | 0.69 |
| 0.15 | 625.8 | 0.7 | 626.5 | 0.59 |
| 0.20 | 627.1 | 0.7 | 627.8 | 0.53 |
| 0.25 | 627.4 | 0.8 | 628.1 | 0.48 |
| 0.30 | 627.0 | 0.8 | 627.7 | 0.45 |
| 0.35 | 625.8 | 0.9 | 626.7 | 0.43 |
| 0.40 | 624.0 | 1.1 | 625.1 | 0.41 |
| 0.45 | 621.3 | 2.0 | 623.3 | 0.39 |
| 0.50 | 616.6 | 6.1 | 622.7 | 0.37 |
| 0.55 | 605.8 | 24.0 | 629.8 | 0.35 |
| 0.60 | 573.9 | 87.8 | 661.7 | 0.34 |
| 0.65 | 490.3 | 233.1 | 723.4 | 0.33 |
| 0.70 | 341.2 | 421.0 | 762.2 | 0.34 |
| 0.75 | 169.1 | 574.1 | 743.2 | 0.38 |
| 0.80 | 54.3 | 657.5 | 711.8 | 0.42 |
| 0.85 | 13.0 | 692.3 | 705.4 | 0.42 |
| 0.90 | 2.8 | 710.2 | 713.0 | 0.41 |
| 0.95 | 0.6 | 723.6 | 724.2 | 0.39 |
| 1.00 | 0.1 | 736.1 | 736.2 | 0.38 |
| 1.05 | 0.0 | 748.4 | 748.5 | 0.36 |
| 1.10 | 0.0 | 760.7 | 760.7 | 0.32 |
| 1.15 | 0.0 | 773.0 | 773.0 | 0.21 |
| 1.20 | 0.0 | 781.7 | 781.7 | -12.40 |
