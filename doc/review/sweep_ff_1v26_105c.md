# Input sweep at ff_1v26_105c

Made by `python3 scripts/review.py sweep --corner ff_1v26_105c` from the schematic netlists in cells/ (SHA-256 of the six files f0202f5cb0e1) with the kit's ngspice models (mos_ff, res_bcs, cap_bcs) at 105 C and VDD = 1.26 V, ngspice-45.
The testbench sources 10 uA into IBIAS, drives INP from a DC source through 1 kOhm, ties INN to OUT and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF.

The input runs from 0 V to VDD in 10 mV steps. The gm of a pair is half the sum of its two devices' gm (MP1 and MP2, MN1 and MN2), which is the transconductance of the pair. The summary is taken over every step from 0.2 V to 1.06 V, and the table below shows every 50 mV.

## Summary

| Figure | Value |
| --- | --- |
| Minimum total gm, 0.2 to 1.06 V (uS) | 554.6 |
| Input at the minimum (V) | 0.20 |
| Mean total gm over the range (uS) | 612.0 |
| Dip below the mean (%) | 9.4 |
| Largest abs(OUT - INP) over the range (mV) | 1.71 |
| Input at the largest error (V) | 0.20 |

## Sweep

| INP (V) | gm P pair (uS) | gm N pair (uS) | gm total (uS) | OUT - INP (mV) |
| --- | --- | --- | --- | --- |
| 0.00 | 343.2 | 10.3 | 353.5 | 38.54 |
| 0.05 | 412.2 | 11.5 | 423.7 | 13.51 |
| 0.10 | 486.3 | 12.4 | 498.7 | 4.42 |
| 0.15 | 527.5 | 13.3 | 540.8 | 2.27 |
| 0.20 | 540.5 | 14.1 | 554.6 | 1.71 |
| 0.25 | 544.7 | 14.9 | 559.6 | 1.39 |
| 0.30 | 546.5 | 15.7 | 562.2 | 1.13 |
| 0.35 | 547.2 | 16.5 | 563.7 | 0.89 |
| 0.40 | 547.3 | 17.3 | 564.6 | 0.67 |
| 0.45 | 546.9 | 18.1 | 565.0 | 0.47 |
| 0.50 | 546.0 | 19.0 | 565.0 | 0.28 |
| 0.55 | 544.5 | 20.4 | 564.9 | 0.11 |
| 0.60 | 542.0 | 23.2 | 565.2 | -0.04 |
| 0.65 | 537.3 | 30.8 | 568.1 | -0.17 |
| 0.70 | 526.7 | 53.7 | 580.3 | -0.25 |
| 0.75 | 500.7 | 113.3 | 614.0 | -0.24 |
| 0.80 | 443.4 | 225.7 | 669.1 | -0.08 |
| 0.85 | 344.9 | 368.9 | 713.8 | 0.24 |
| 0.90 | 219.5 | 501.4 | 720.9 | 0.66 |
| 0.95 | 107.1 | 594.9 | 702.0 | 1.03 |
| 1.00 | 40.6 | 647.1 | 687.6 | 1.23 |
| 1.05 | 13.2 | 674.0 | 687.3 | 1.27 |
| 1.10 | 4.1 | 690.0 | 694.0 | 1.23 |
| 1.15 | 1.2 | 697.6 | 698.8 | 1.23 |
| 1.20 | 0.4 | 681.7 | 682.1 | 1.43 |
| 1.25 | 0.1 | 615.5 | 615.6 | -0.53 |
| 1.26 | 0.1 | 600.7 | 600.8 | -6.09 |
