# Poles and loop gain at tt_1v20_27c

Made by `python3 scripts/review.py poles --corner tt_1v20_27c --vin low mid high` from the schematic netlists in cells/ (SHA-256 of the six files 0ff3a4bda4fa) with the kit's ngspice models (mos_tt, res_typ, cap_typ) at 27 C and VDD = 1.2 V, ngspice-45.
The testbench is that of the other runs, except that the loop is broken at INN by 1 GH from OUT and INN is driven through 1 F from the AC source, so the loop gain is -v(OUT)/v(INN).

The UGF estimate is the input gm over the Miller capacitance of 5.82 pF (2 MIM capacitors at 1.5 fF/um2 from cap_typ). Every other pole is a conductance from the operating point over the node capacitance, which is the sum of the wire-load estimates and the PSP capacitances of the devices on the node (gate cgg + cgsol + cgdol, drain cdd + cgdol + cjd, source css + cgsol + cjs, junctions left out where the well sits on that terminal), with every other node taken as AC ground. The output node also carries the 20 pF load and the INN gates.

## Summary

| Input | A0 (dB) | -3 dB, AC (kHz) | UGF estimate (MHz) | UGF, AC (MHz) | PM, AC (deg) | Output pole / UGF estimate | Nearest other pole / UGF estimate |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.2 V | 67.4 | 6.08 | 17.18 | 14.73 | 84.4 | 3.14 | Battery GP - GN, Miller to ground, 1.9 |
| mid-supply (0.600 V) | 76.0 | 2.49 | 18.14 | 15.72 | 79.7 | 3.70 | Battery GP - GN, Miller to ground, 2.1 |
| VDD - 0.2 V (1.000 V) | 71.9 | 4.08 | 20.53 | 16.49 | 82.8 | 4.07 | Replica node VBN, 1.8 |

## Input at 0.2 V

The loop gain is 67.4 dB at 1 Hz, crosses unity at 14.73 MHz with 84.4 deg of phase margin, and OUT - INP is 0.36 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 628.4 | 5822.1 | 17.2 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.00737 | 0.000429 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 7022.9 | 20749.5 | 53.9 | 3.14 |
| Fold node DNA | source of MPC1 | 806.0 | 315.2 | 407 | 23.7 |
| Fold node DNB | source of MPC2 | 777.1 | 318.8 | 388 | 22.6 |
| Fold node DPA | source of MNC1 | 1123.5 | 242.1 | 739 | 43 |
| Fold node DPB | source of MNC2 | 1126.1 | 235.5 | 761 | 44.3 |
| Mirror node XL | gm(MNS1) | 584.1 | 1235.3 | 75.2 | 4.38 |
| Battery GP - GN | sources of MBP and MBN | 362.1 | 210.7 | 274 | 15.9 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 362.1 | 1750.9 | 32.9 | 1.92 |
| Replica node VBN | diodes MBNR over MNOR | 77.3 | 263.9 | 46.6 | 2.71 |
| Replica node VBP | diodes MBPR over MPOR | 86.4 | 259.9 | 52.9 | 3.08 |

## Input at mid-supply (0.600 V)

The loop gain is 76.0 dB at 1 Hz, crosses unity at 15.72 MHz with 79.7 deg of phase margin, and OUT - INP is 0.24 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 663.6 | 5822.1 | 18.1 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.00288 | 0.000159 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 8758.4 | 20762.3 | 67.1 | 3.7 |
| Fold node DNA | source of MPC1 | 829.3 | 320.4 | 412 | 22.7 |
| Fold node DNB | source of MPC2 | 805.0 | 323.7 | 396 | 21.8 |
| Fold node DPA | source of MNC1 | 1162.8 | 238.3 | 777 | 42.8 |
| Fold node DPB | source of MNC2 | 1165.8 | 233.9 | 793 | 43.7 |
| Mirror node XL | gm(MNS1) | 571.5 | 1231.4 | 73.9 | 4.07 |
| Battery GP - GN | sources of MBP and MBN | 433.7 | 235.6 | 293 | 16.1 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 433.7 | 1780.9 | 38.8 | 2.14 |
| Replica node VBN | diodes MBNR over MNOR | 77.3 | 316.8 | 38.8 | 2.14 |
| Replica node VBP | diodes MBPR over MPOR | 86.4 | 245.3 | 56.1 | 3.09 |

## Input at VDD - 0.2 V (1.000 V)

The loop gain is 71.9 dB at 1 Hz, crosses unity at 16.49 MHz with 82.8 deg of phase margin, and OUT - INP is 0.63 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 750.9 | 5822.1 | 20.5 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.00523 | 0.000255 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 10910.7 | 20800.7 | 83.5 | 4.07 |
| Fold node DNA | source of MPC1 | 806.9 | 404.4 | 318 | 15.5 |
| Fold node DNB | source of MPC2 | 787.6 | 413.6 | 303 | 14.8 |
| Fold node DPA | source of MNC1 | 1086.1 | 236.1 | 732 | 35.7 |
| Fold node DPB | source of MNC2 | 1126.9 | 227.8 | 787 | 38.4 |
| Mirror node XL | gm(MNS1) | 418.6 | 1174.7 | 56.7 | 2.76 |
| Battery GP - GN | sources of MBP and MBN | 419.3 | 245.4 | 272 | 13.2 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 419.3 | 1801.7 | 37 | 1.8 |
| Replica node VBN | diodes MBNR over MNOR | 77.3 | 333.0 | 36.9 | 1.8 |
| Replica node VBP | diodes MBPR over MPOR | 86.4 | 224.1 | 61.4 | 2.99 |
