# Input sweep at ss_1v14_0c

Made by `python3 scripts/review.py sweep --corner ss_1v14_0c` from the schematic netlists in cells/ (SHA-256 of the six files 0cfacf995393) with the kit's ngspice models (mos_ss, res_wcs, cap_wcs) at 0 C and VDD = 1.14 V, ngspice-45.
The testbench sources 10 uA into IBIAS, drives INP from a DC source through 1 kOhm, ties INN to OUT and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF.

The input runs from 0 V to VDD in 10 mV steps. The gm of a pair is half the sum of its two devices' gm (MP1 and MP2, MN1 and MN2), which is the transconductance of the pair. The summary is taken over every step from 0.2 V to 0.94 V, and the table below shows every 50 mV.

## Summary

| Figure | Value |
| --- | --- |
| Minimum total gm, 0.2 to 0.94 V (uS) | 635.3 |
| Input at the minimum (V) | 0.40 |
| Mean total gm over the range (uS) | 661.7 |
| Dip below the mean (%) | 4.0 |
| Largest abs(OUT - INP) over the range (mV) | 0.33 |
| Input at the largest error (V) | 0.72 |

## Sweep

| INP (V) | gm P pair (uS) | gm N pair (uS) | gm total (uS) | OUT - INP (mV) |
| --- | --- | --- | --- | --- |
| 0.00 | 632.0 | 0.0 | 632.0 | 10.15 |
| 0.05 | 639.0 | 0.0 | 639.0 | 0.52 |
| 0.10 | 641.2 | 0.0 | 641.2 | 0.39 |
| 0.15 | 642.0 | 0.0 | 642.0 | 0.34 |
| 0.20 | 641.7 | 0.0 | 641.7 | 0.31 |
| 0.25 | 640.6 | 0.0 | 640.7 | 0.29 |
| 0.30 | 638.7 | 0.2 | 638.9 | 0.27 |
| 0.35 | 635.6 | 1.1 | 636.6 | 0.25 |
| 0.40 | 629.9 | 5.4 | 635.3 | 0.24 |
| 0.45 | 614.9 | 26.1 | 641.0 | 0.22 |
| 0.50 | 565.5 | 102.8 | 668.3 | 0.21 |
| 0.55 | 442.5 | 263.7 | 706.2 | 0.22 |
| 0.60 | 254.2 | 444.0 | 698.3 | 0.26 |
| 0.65 | 89.0 | 565.0 | 654.0 | 0.31 |
| 0.70 | 19.7 | 619.0 | 638.7 | 0.33 |
| 0.75 | 3.6 | 645.4 | 649.0 | 0.33 |
| 0.80 | 0.6 | 664.7 | 665.3 | 0.32 |
| 0.85 | 0.1 | 682.5 | 682.6 | 0.32 |
| 0.90 | 0.0 | 699.8 | 699.8 | 0.31 |
| 0.95 | 0.0 | 716.8 | 716.8 | 0.31 |
| 1.00 | 0.0 | 733.6 | 733.6 | 0.30 |
| 1.05 | 0.0 | 750.3 | 750.3 | 0.29 |
| 1.10 | 0.0 | 766.7 | 766.7 | 0.24 |
| 1.14 | 0.0 | 778.4 | 778.4 | -4.38 |
