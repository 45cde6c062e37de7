# Input sweep at tt_1v20_27c

Made by `python3 scripts/review.py sweep --corner tt_1v20_27c` from the schematic netlists in cells/ (SHA-256 of the six files f0202f5cb0e1) with the kit's ngspice models (mos_tt, res_typ, cap_typ) at 27 C and VDD = 1.2 V, ngspice-45.
The testbench sources 10 uA into IBIAS, drives INP from a DC source through 1 kOhm, ties INN to OUT and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF.

The input runs from 0 V to VDD in 10 mV steps. The gm of a pair is half the sum of its two devices' gm (MP1 and MP2, MN1 and MN2), which is the transconductance of the pair. The summary is taken over every step from 0.2 V to 1 V, and the table below shows every 50 mV.

## Summary

| Figure | Value |
| --- | --- |
| Minimum total gm, 0.2 to 1 V (uS) | 623.7 |
| Input at the minimum (V) | 0.48 |
| Mean total gm over the range (uS) | 678.8 |
| Dip below the mean (%) | 8.1 |
| Largest abs(OUT - INP) over the range (mV) | 0.58 |
| Input at the largest error (V) | 0.86 |

## Sweep

| INP (V) | gm P pair (uS) | gm N pair (uS) | gm total (uS) | OUT - INP (mV) |
| --- | --- | --- | --- | --- |
| 0.00 | 605.7 | 0.2 | 605.9 | 10.45 |
| 0.05 | 622.1 | 0.2 | 622.3 | 0.82 |
| 0.10 | 626.4 | 0.2 | 626.6 | 0.56 |
| 0.15 | 628.5 | 0.2 | 628.7 | 0.47 |
| 0.20 | 629.4 | 0.2 | 629.6 | 0.42 |
| 0.25 | 629.4 | 0.3 | 629.7 | 0.38 |
| 0.30 | 628.8 | 0.3 | 629.1 | 0.35 |
| 0.35 | 627.6 | 0.3 | 627.9 | 0.32 |
| 0.40 | 625.7 | 0.6 | 626.2 | 0.30 |
| 0.45 | 622.8 | 1.5 | 624.4 | 0.28 |
| 0.50 | 618.1 | 6.0 | 624.0 | 0.26 |
| 0.55 | 607.2 | 24.4 | 631.7 | 0.25 |
| 0.60 | 575.4 | 88.4 | 663.8 | 0.24 |
| 0.65 | 491.8 | 233.0 | 724.8 | 0.26 |
| 0.70 | 342.5 | 420.0 | 762.6 | 0.34 |
| 0.75 | 169.7 | 574.0 | 743.7 | 0.46 |
| 0.80 | 54.5 | 659.6 | 714.1 | 0.55 |
| 0.85 | 13.0 | 697.5 | 710.5 | 0.58 |
| 0.90 | 2.8 | 718.4 | 721.3 | 0.57 |
| 0.95 | 0.6 | 735.0 | 735.6 | 0.56 |
| 1.00 | 0.1 | 750.6 | 750.7 | 0.55 |
| 1.05 | 0.0 | 765.9 | 765.9 | 0.53 |
| 1.10 | 0.0 | 781.1 | 781.1 | 0.51 |
| 1.15 | 0.0 | 795.9 | 795.9 | 0.43 |
| 1.20 | 0.0 | 808.1 | 808.1 | -4.42 |
