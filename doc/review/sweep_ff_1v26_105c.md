# Input sweep at ff_1v26_105c

Made by `signoff sim signoff/jonbuf.toml review_sweep --corner ss_1v14_0c,tt_1v20_27c,ff_1v26_105c --out build/review/sweep --schematic -j 2` on the schematic netlists with the kit's models, at ff_1v26_105c with VDD = 1.26 V. The deck is benches/review/sweep.sp, and the run folder is build/review/sweep/spec/review_sweep/ff_1v26_105c.

The input runs from 0 V to VDD in 10 mV steps. The gm of a pair is half the sum of its two devices' gm (XINPUT.XMP1 and XINPUT.XMP2, XINPUT.XMN1 and XINPUT.XMN2). The summary covers every step from 0.2 V to 1.06 V, and the table shows every 50 mV.

## Summary

| Figure | Value |
| --- | --- |
| Smallest total gm, 0.2 to 1.06 V (uS) | 559.6 |
| Input at the smallest total gm (V) | 0.20 |
| Mean total gm over the range (uS) | 613.2 |
| Dip below the mean (%) | 8.7 |
| Largest abs(OUT - INP) over the range (mV) | 0.79 |
| Input at the largest error (V) | 0.20 |

## Sweep

| INP (V) | gm P pair (uS) | gm N pair (uS) | gm total (uS) | OUT - INP (mV) |
| --- | --- | --- | --- | --- |
| 0.00 | 402.4 | 10.1 | 412.5 | 27.27 |
| 0.05 | 475.1 | 11.4 | 486.5 | 6.31 |
| 0.10 | 523.8 | 12.4 | 536.2 | 1.78 |
| 0.15 | 540.3 | 13.3 | 553.7 | 1.00 |
| 0.20 | 545.5 | 14.1 | 559.6 | 0.79 |
| 0.25 | 547.6 | 14.9 | 562.6 | 0.70 |
| 0.30 | 548.6 | 15.7 | 564.4 | 0.63 |
| 0.35 | 548.9 | 16.5 | 565.5 | 0.58 |
| 0.40 | 548.7 | 17.3 | 566.1 | 0.53 |
| 0.45 | 548.1 | 18.2 | 566.3 | 0.49 |
| 0.50 | 547.0 | 19.1 | 566.1 | 0.46 |
| 0.55 | 545.4 | 20.4 | 565.8 | 0.43 |
| 0.60 | 542.8 | 23.2 | 566.0 | 0.40 |
| 0.65 | 538.0 | 30.9 | 568.9 | 0.38 |
| 0.70 | 527.3 | 54.0 | 581.2 | 0.34 |
| 0.75 | 501.2 | 114.0 | 615.2 | 0.30 |
| 0.80 | 443.8 | 226.8 | 670.6 | 0.26 |
| 0.85 | 345.4 | 369.8 | 715.2 | 0.27 |
| 0.90 | 220.3 | 501.4 | 721.7 | 0.33 |
| 0.95 | 107.8 | 594.2 | 702.1 | 0.42 |
| 1.00 | 40.9 | 646.1 | 687.0 | 0.48 |
| 1.05 | 13.3 | 673.0 | 686.3 | 0.49 |
| 1.10 | 4.1 | 689.6 | 693.7 | 0.48 |
| 1.15 | 1.2 | 702.3 | 703.6 | 0.43 |
| 1.20 | 0.4 | 711.7 | 712.1 | 0.28 |
| 1.25 | 0.1 | 708.0 | 708.1 | -0.87 |
| 1.26 | 0.1 | 704.2 | 704.3 | -6.22 |
