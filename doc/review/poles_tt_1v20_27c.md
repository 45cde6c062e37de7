# Poles and loop gain at tt_1v20_27c

Made by `python3 scripts/review.py poles --corner tt_1v20_27c --vin low mid high` from the schematic netlists in cells/ (SHA-256 of the six files 7c2cc68aa8b4) with the kit's ngspice models (mos_tt, res_typ, cap_typ) at 27 C and VDD = 1.2 V, ngspice-45.
The testbench is that of the other runs, except that the loop is broken at INN by 1 GH from OUT and INN is driven through 1 F from the AC source, so the loop gain is -v(OUT)/v(INN).

The UGF estimate is the input gm over the Miller capacitance of 5.82 pF (2 MIM capacitors at 1.5 fF/um2 from cap_typ). Every other pole is a conductance from the operating point over the node capacitance, which is the sum of the wire-load estimates and the PSP capacitances of the devices on the node (gate cgg + cgsol + cgdol, drain cdd + cgdol + cjd, source css + cgsol + cjs, junctions left out where the well sits on that terminal), with every other node taken as AC ground. The output node also carries the 20 pF load and the INN gates.

## Summary

| Input | A0 (dB) | -3 dB, AC (kHz) | UGF estimate (MHz) | UGF, AC (MHz) | PM, AC (deg) | Output pole / UGF estimate | Nearest other pole / UGF estimate |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.2 V | 67.3 | 6.08 | 17.18 | 14.73 | 84.3 | 3.14 | Battery GP - GN, Miller to ground, 1.9 |
| mid-supply (0.600 V) | 75.6 | 2.61 | 18.14 | 15.90 | 79.7 | 3.70 | Battery GP - GN, Miller to ground, 2.1 |
| VDD - 0.2 V (1.000 V) | 72.4 | 3.95 | 20.53 | 17.32 | 85.4 | 4.01 | Replica node VBN, 1.8 |

## Input at 0.2 V

The loop gain is 67.3 dB at 1 Hz, crosses unity at 14.73 MHz with 84.3 deg of phase margin, and OUT - INP is 0.36 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 628.4 | 5822.1 | 17.2 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.00737 | 0.000429 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 7022.9 | 20749.5 | 53.9 | 3.14 |
| Fold node DNA | source of MPC1 | 806.0 | 315.1 | 407 | 23.7 |
| Fold node DNB | source of MPC2 | 777.1 | 318.8 | 388 | 22.6 |
| Fold node DPA | source of MNC1 | 1123.5 | 261.8 | 683 | 39.8 |
| Fold node DPB | source of MNC2 | 1126.1 | 255.3 | 702 | 40.9 |
| Mirror node XL | gm(MNS1) | 584.1 | 1235.3 | 75.3 | 4.38 |
| Battery GP - GN | sources of MBP and MBN | 362.1 | 210.7 | 274 | 15.9 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 362.1 | 1750.9 | 32.9 | 1.92 |
| Replica node VBN | diodes MBNR over MNOR | 77.3 | 263.9 | 46.6 | 2.71 |
| Replica node VBP | diodes MBPR over MPOR | 86.4 | 259.9 | 52.9 | 3.08 |

## Input at mid-supply (0.600 V)

The loop gain is 75.6 dB at 1 Hz, crosses unity at 15.90 MHz with 79.7 deg of phase margin, and OUT - INP is 0.23 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 663.6 | 5822.1 | 18.1 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.00302 | 0.000167 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 8753.2 | 20762.3 | 67.1 | 3.7 |
| Fold node DNA | source of MPC1 | 829.7 | 319.4 | 413 | 22.8 |
| Fold node DNB | source of MPC2 | 805.7 | 322.5 | 398 | 21.9 |
| Fold node DPA | source of MNC1 | 1165.4 | 258.7 | 717 | 39.5 |
| Fold node DPB | source of MNC2 | 1167.0 | 254.9 | 729 | 40.2 |
| Mirror node XL | gm(MNS1) | 595.5 | 1239.8 | 76.4 | 4.21 |
| Battery GP - GN | sources of MBP and MBN | 434.1 | 235.6 | 293 | 16.2 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 434.1 | 1780.9 | 38.8 | 2.14 |
| Replica node VBN | diodes MBNR over MNOR | 77.3 | 316.9 | 38.8 | 2.14 |
| Replica node VBP | diodes MBPR over MPOR | 86.4 | 245.3 | 56.1 | 3.09 |

## Input at VDD - 0.2 V (1.000 V)

The loop gain is 72.4 dB at 1 Hz, crosses unity at 17.32 MHz with 85.4 deg of phase margin, and OUT - INP is 0.36 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 750.9 | 5822.1 | 20.5 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.00491 | 0.000239 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 10768.3 | 20800.0 | 82.4 | 4.01 |
| Fold node DNA | source of MPC1 | 829.5 | 335.0 | 394 | 19.2 |
| Fold node DNB | source of MPC2 | 811.8 | 338.7 | 381 | 18.6 |
| Fold node DPA | source of MNC1 | 1168.0 | 256.0 | 726 | 35.4 |
| Fold node DPB | source of MNC2 | 1169.7 | 254.5 | 732 | 35.6 |
| Mirror node XL | gm(MNS1) | 646.7 | 1258.3 | 81.8 | 3.98 |
| Battery GP - GN | sources of MBP and MBN | 432.8 | 246.3 | 280 | 13.6 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 432.8 | 1801.8 | 38.2 | 1.86 |
| Replica node VBN | diodes MBNR over MNOR | 77.3 | 335.4 | 36.7 | 1.79 |
| Replica node VBP | diodes MBPR over MPOR | 86.4 | 224.7 | 61.2 | 2.98 |
