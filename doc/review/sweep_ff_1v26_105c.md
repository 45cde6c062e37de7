# Input sweep at ff_1v26_105c

Made by `python3 scripts/review.py sweep --corner ff_1v26_105c` from the schematic netlists in cells/ (SHA-256 of the six files 0cfacf995393) with the kit's ngspice models (mos_ff, res_bcs, cap_bcs) at 105 C and VDD = 1.26 V, ngspice-45.
The testbench sources 10 uA into IBIAS, drives INP from a DC source through 1 kOhm, ties INN to OUT and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF.

The input runs from 0 V to VDD in 10 mV steps. The gm of a pair is half the sum of its two devices' gm (MP1 and MP2, MN1 and MN2), which is the transconductance of the pair. The summary is taken over every step from 0.2 V to 1.06 V, and the table below shows every 50 mV.

## Summary

| Figure | Value |
| --- | --- |
| Minimum total gm, 0.2 to 1.06 V (uS) | 560.3 |
| Input at the minimum (V) | 0.20 |
| Mean total gm over the range (uS) | 613.3 |
| Dip below the mean (%) | 8.6 |
| Largest abs(OUT - INP) over the range (mV) | 1.38 |
| Input at the largest error (V) | 1.06 |

## Sweep

| INP (V) | gm P pair (uS) | gm N pair (uS) | gm total (uS) | OUT - INP (mV) |
| --- | --- | --- | --- | --- |
| 0.00 | 413.0 | 10.0 | 423.0 | 26.28 |
| 0.05 | 484.6 | 11.3 | 496.0 | 6.14 |
| 0.10 | 527.8 | 12.4 | 540.2 | 2.02 |
| 0.15 | 541.7 | 13.3 | 555.0 | 1.25 |
| 0.20 | 546.2 | 14.1 | 560.3 | 1.02 |
| 0.25 | 548.1 | 14.9 | 563.0 | 0.89 |
| 0.30 | 549.0 | 15.7 | 564.7 | 0.79 |
| 0.35 | 549.2 | 16.5 | 565.7 | 0.71 |
| 0.40 | 549.0 | 17.3 | 566.3 | 0.64 |
| 0.45 | 548.3 | 18.1 | 566.4 | 0.58 |
| 0.50 | 547.2 | 19.0 | 566.3 | 0.53 |
| 0.55 | 545.6 | 20.4 | 566.0 | 0.48 |
| 0.60 | 543.0 | 23.2 | 566.2 | 0.44 |
| 0.65 | 538.1 | 30.8 | 569.0 | 0.41 |
| 0.70 | 527.4 | 53.8 | 581.2 | 0.39 |
| 0.75 | 501.3 | 113.6 | 614.9 | 0.39 |
| 0.80 | 443.8 | 226.1 | 670.0 | 0.47 |
| 0.85 | 345.1 | 369.3 | 714.4 | 0.63 |
| 0.90 | 219.7 | 501.5 | 721.2 | 0.89 |
| 0.95 | 107.2 | 594.8 | 702.1 | 1.16 |
| 1.00 | 40.6 | 646.9 | 687.5 | 1.33 |
| 1.05 | 13.2 | 673.9 | 687.1 | 1.38 |
| 1.10 | 4.1 | 690.2 | 694.2 | 1.37 |
| 1.15 | 1.2 | 699.8 | 701.1 | 1.38 |
| 1.20 | 0.4 | 692.2 | 692.6 | 1.55 |
| 1.25 | 0.1 | 639.7 | 639.8 | 0.58 |
| 1.26 | 0.1 | 626.7 | 626.8 | -4.84 |
