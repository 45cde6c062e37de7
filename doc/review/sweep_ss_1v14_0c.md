# Input sweep at ss_1v14_0c

Made by `python3 scripts/review.py sweep --corner ss_1v14_0c` from the schematic netlists in cells/ (SHA-256 of the six files f0202f5cb0e1) with the kit's ngspice models (mos_ss, res_wcs, cap_wcs) at 0 C and VDD = 1.14 V, ngspice-45.
The testbench sources 10 uA into IBIAS, drives INP from a DC source through 1 kOhm, ties INN to OUT and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF.

The input runs from 0 V to VDD in 10 mV steps. The gm of a pair is half the sum of its two devices' gm (MP1 and MP2, MN1 and MN2), which is the transconductance of the pair. The summary is taken over every step from 0.2 V to 0.94 V, and the table below shows every 50 mV.

## Summary

| Figure | Value |
| --- | --- |
| Minimum total gm, 0.2 to 0.94 V (uS) | 636.5 |
| Input at the minimum (V) | 0.40 |
| Mean total gm over the range (uS) | 663.1 |
| Dip below the mean (%) | 4.0 |
| Largest abs(OUT - INP) over the range (mV) | 0.40 |
| Input at the largest error (V) | 0.71 |

## Sweep

| INP (V) | gm P pair (uS) | gm N pair (uS) | gm total (uS) | OUT - INP (mV) |
| --- | --- | --- | --- | --- |
| 0.00 | 637.3 | 0.0 | 637.3 | 10.71 |
| 0.05 | 642.4 | 0.0 | 642.4 | 0.60 |
| 0.10 | 643.8 | 0.0 | 643.8 | 0.45 |
| 0.15 | 644.1 | 0.0 | 644.1 | 0.39 |
| 0.20 | 643.6 | 0.0 | 643.6 | 0.36 |
| 0.25 | 642.2 | 0.0 | 642.3 | 0.33 |
| 0.30 | 640.1 | 0.2 | 640.3 | 0.30 |
| 0.35 | 636.8 | 1.1 | 637.9 | 0.28 |
| 0.40 | 631.1 | 5.4 | 636.5 | 0.26 |
| 0.45 | 616.0 | 26.1 | 642.1 | 0.24 |
| 0.50 | 566.6 | 102.7 | 669.3 | 0.23 |
| 0.55 | 443.4 | 264.1 | 707.6 | 0.24 |
| 0.60 | 254.7 | 445.3 | 700.1 | 0.30 |
| 0.65 | 89.1 | 566.7 | 655.9 | 0.37 |
| 0.70 | 19.7 | 620.8 | 640.5 | 0.40 |
| 0.75 | 3.6 | 647.1 | 650.7 | 0.40 |
| 0.80 | 0.6 | 666.3 | 666.9 | 0.38 |
| 0.85 | 0.1 | 683.9 | 684.0 | 0.37 |
| 0.90 | 0.0 | 700.9 | 700.9 | 0.36 |
| 0.95 | 0.0 | 717.7 | 717.7 | 0.34 |
| 1.00 | 0.0 | 734.2 | 734.2 | 0.33 |
| 1.05 | 0.0 | 750.7 | 750.7 | 0.31 |
| 1.10 | 0.0 | 767.0 | 767.0 | 0.25 |
| 1.14 | 0.0 | 778.8 | 778.8 | -4.65 |
