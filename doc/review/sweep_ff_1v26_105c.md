# Input sweep at ff_1v26_105c

Made by `python3 scripts/review.py sweep --corner ff_1v26_105c` from the schematic netlists in cells/ (SHA-256 of the six files 0ff3a4bda4fa) with the kit's ngspice models (mos_ff, res_bcs, cap_bcs) at 105 C and VDD = 1.26 V, ngspice-45.
The testbench sources 10 uA into IBIAS, drives INP from a DC source through 1 kOhm, ties INN to OUT and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF.

The input runs from 0 V to VDD in 10 mV steps. The gm of a pair is half the sum of its two devices' gm (MP1 and MP2, MN1 and MN2), which is the transconductance of the pair. The summary is taken over every step from 0.2 V to 1.06 V, and the table below shows every 50 mV.

## Summary

| Figure | Value |
| --- | --- |
| Minimum total gm, 0.2 to 1.06 V (uS) | 559.6 |
| Input at the minimum (V) | 0.20 |
| Mean total gm over the range (uS) | 613.2 |
| Dip below the mean (%) | 8.7 |
| Largest abs(OUT - INP) over the range (mV) | 1.66 |
| Input at the largest error (V) | 1.06 |

## Sweep

| INP (V) | gm P pair (uS) | gm N pair (uS) | gm total (uS) | OUT - INP (mV) |
| --- | --- | --- | --- | --- |
| 0.00 | 402.8 | 10.1 | 412.9 | 27.38 |
| 0.05 | 475.3 | 11.4 | 486.7 | 6.40 |
| 0.10 | 523.8 | 12.4 | 536.3 | 1.82 |
| 0.15 | 540.4 | 13.3 | 553.7 | 1.01 |
| 0.20 | 545.5 | 14.1 | 559.6 | 0.81 |
| 0.25 | 547.6 | 14.9 | 562.6 | 0.71 |
| 0.30 | 548.6 | 15.7 | 564.4 | 0.64 |
| 0.35 | 548.9 | 16.5 | 565.5 | 0.59 |
| 0.40 | 548.8 | 17.3 | 566.1 | 0.55 |
| 0.45 | 548.1 | 18.2 | 566.3 | 0.51 |
| 0.50 | 547.0 | 19.1 | 566.1 | 0.48 |
| 0.55 | 545.4 | 20.4 | 565.9 | 0.45 |
| 0.60 | 542.8 | 23.2 | 566.1 | 0.42 |
| 0.65 | 538.0 | 30.9 | 568.9 | 0.40 |
| 0.70 | 527.3 | 54.0 | 581.2 | 0.39 |
| 0.75 | 501.1 | 114.1 | 615.2 | 0.40 |
| 0.80 | 443.6 | 227.1 | 670.7 | 0.49 |
| 0.85 | 344.9 | 370.4 | 715.3 | 0.72 |
| 0.90 | 219.4 | 502.2 | 721.6 | 1.04 |
| 0.95 | 107.0 | 594.9 | 701.9 | 1.37 |
| 1.00 | 40.5 | 646.5 | 687.0 | 1.58 |
| 1.05 | 13.2 | 673.3 | 686.4 | 1.65 |
| 1.10 | 4.1 | 689.9 | 693.9 | 1.65 |
| 1.15 | 1.2 | 702.4 | 703.7 | 1.60 |
| 1.20 | 0.4 | 711.2 | 711.6 | 1.48 |
| 1.25 | 0.1 | 704.5 | 704.6 | 0.54 |
| 1.26 | 0.1 | 700.0 | 700.1 | -4.56 |
