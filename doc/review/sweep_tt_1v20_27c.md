# Input sweep at tt_1v20_27c

Made by `python3 scripts/review.py sweep --corner tt_1v20_27c` from the schematic netlists in cells/ (SHA-256 of the six files 0cfacf995393) with the kit's ngspice models (mos_tt, res_typ, cap_typ) at 27 C and VDD = 1.2 V, ngspice-45.
The testbench sources 10 uA into IBIAS, drives INP from a DC source through 1 kOhm, ties INN to OUT and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF.

The input runs from 0 V to VDD in 10 mV steps. The gm of a pair is half the sum of its two devices' gm (MP1 and MP2, MN1 and MN2), which is the transconductance of the pair. The summary is taken over every step from 0.2 V to 1 V, and the table below shows every 50 mV.

## Summary

| Figure | Value |
| --- | --- |
| Minimum total gm, 0.2 to 1 V (uS) | 623.4 |
| Input at the minimum (V) | 0.48 |
| Mean total gm over the range (uS) | 678.3 |
| Dip below the mean (%) | 8.1 |
| Largest abs(OUT - INP) over the range (mV) | 0.50 |
| Input at the largest error (V) | 0.88 |

## Sweep

| INP (V) | gm P pair (uS) | gm N pair (uS) | gm total (uS) | OUT - INP (mV) |
| --- | --- | --- | --- | --- |
| 0.00 | 598.0 | 0.2 | 598.2 | 10.03 |
| 0.05 | 620.2 | 0.2 | 620.3 | 0.73 |
| 0.10 | 625.2 | 0.2 | 625.4 | 0.47 |
| 0.15 | 627.6 | 0.2 | 627.8 | 0.39 |
| 0.20 | 628.6 | 0.2 | 628.9 | 0.35 |
| 0.25 | 628.8 | 0.3 | 629.1 | 0.33 |
| 0.30 | 628.3 | 0.3 | 628.6 | 0.30 |
| 0.35 | 627.1 | 0.3 | 627.5 | 0.28 |
| 0.40 | 625.3 | 0.6 | 625.8 | 0.27 |
| 0.45 | 622.5 | 1.5 | 624.0 | 0.26 |
| 0.50 | 617.8 | 6.0 | 623.7 | 0.24 |
| 0.55 | 606.9 | 24.4 | 631.4 | 0.23 |
| 0.60 | 575.1 | 88.4 | 663.5 | 0.23 |
| 0.65 | 491.6 | 232.7 | 724.3 | 0.24 |
| 0.70 | 342.4 | 419.4 | 761.8 | 0.30 |
| 0.75 | 169.8 | 573.2 | 743.0 | 0.39 |
| 0.80 | 54.5 | 659.0 | 713.5 | 0.47 |
| 0.85 | 13.1 | 696.9 | 710.0 | 0.49 |
| 0.90 | 2.8 | 718.0 | 720.9 | 0.50 |
| 0.95 | 0.6 | 734.7 | 735.3 | 0.49 |
| 1.00 | 0.1 | 750.5 | 750.6 | 0.49 |
| 1.05 | 0.0 | 765.9 | 765.9 | 0.49 |
| 1.10 | 0.0 | 781.1 | 781.1 | 0.47 |
| 1.15 | 0.0 | 795.6 | 795.6 | 0.42 |
| 1.20 | 0.0 | 805.0 | 805.0 | -4.16 |
