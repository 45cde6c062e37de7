# Poles and loop gain at tt_1v20_27c

Made by `python3 scripts/review.py poles --corner tt_1v20_27c --vin low mid high` from the schematic netlists in cells/ (SHA-256 of the six files f0202f5cb0e1) with the kit's ngspice models (mos_tt, res_typ, cap_typ) at 27 C and VDD = 1.2 V, ngspice-45.
The testbench is that of the other runs, except that the loop is broken at INN by 1 GH from OUT and INN is driven through 1 F from the AC source, so the loop gain is -v(OUT)/v(INN).

The UGF estimate is the input gm over the Miller capacitance of 6.93 pF (2 MIM capacitors at 1.5 fF/um2 from cap_typ). Every other pole is a conductance from the operating point over the node capacitance, which is the sum of the wire-load estimates and the PSP capacitances of the devices on the node (gate cgg + cgsol + cgdol, drain cdd + cgdol + cjd, source css + cgsol + cjs, junctions left out where the well sits on that terminal), with every other node taken as AC ground. The output node also carries the 20 pF load and the INN gates.

## Summary

| Input | A0 (dB) | -3 dB, AC (kHz) | UGF estimate (MHz) | UGF, AC (MHz) | PM, AC (deg) | Output pole / UGF estimate | Nearest other pole / UGF estimate |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.2 V | 62.4 | 8.95 | 14.46 | 11.73 | 77.0 | 3.12 | Replica node VBN, 2.8 |
| mid-supply (0.600 V) | 70.4 | 3.96 | 15.25 | 12.80 | 72.5 | 3.89 | Replica node VBN, 2.1 |
| VDD - 0.2 V (1.000 V) | 69.7 | 4.69 | 17.25 | 14.09 | 76.7 | 4.42 | Replica node VBN, 1.8 |

## Input at 0.2 V

The loop gain is 62.4 dB at 1 Hz, crosses unity at 11.73 MHz with 77.0 deg of phase margin, and OUT - INP is 0.42 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 629.6 | 6927.4 | 14.5 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.0109 | 0.000756 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 5887.7 | 20748.5 | 45.2 | 3.12 |
| Fold node DNA | source of MPC1 | 1091.3 | 317.4 | 547 | 37.8 |
| Fold node DNB | source of MPC2 | 1033.6 | 321.8 | 511 | 35.3 |
| Fold node DPA | source of MNC1 | 1405.4 | 215.6 | 1.04e+03 | 71.7 |
| Fold node DPB | source of MNC2 | 1403.7 | 213.1 | 1.05e+03 | 72.5 |
| Mirror node XL | gm(MNS1) | 684.1 | 1255.9 | 86.7 | 5.99 |
| Battery GP - GN | sources of MBP and MBN | 545.8 | 213.2 | 407 | 28.2 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 545.8 | 2029.9 | 42.8 | 2.96 |
| Replica node VBN | diodes MBNR over MNOR | 76.5 | 303.9 | 40 | 2.77 |
| Replica node VBP | diodes MBPR over MPOR | 86.4 | 303.1 | 45.4 | 3.14 |

## Input at mid-supply (0.600 V)

The loop gain is 70.4 dB at 1 Hz, crosses unity at 12.80 MHz with 72.5 deg of phase margin, and OUT - INP is 0.24 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 663.8 | 6927.4 | 15.3 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.0046 | 0.000302 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 7742.7 | 20762.3 | 59.4 | 3.89 |
| Fold node DNA | source of MPC1 | 1110.3 | 321.0 | 550 | 36.1 |
| Fold node DNB | source of MPC2 | 1071.4 | 324.6 | 525 | 34.4 |
| Fold node DPA | source of MNC1 | 1432.9 | 210.3 | 1.08e+03 | 71.1 |
| Fold node DPB | source of MNC2 | 1431.9 | 209.6 | 1.09e+03 | 71.3 |
| Mirror node XL | gm(MNS1) | 674.1 | 1252.9 | 85.6 | 5.61 |
| Battery GP - GN | sources of MBP and MBN | 644.0 | 245.0 | 418 | 27.4 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 644.0 | 2066.8 | 49.6 | 3.25 |
| Replica node VBN | diodes MBNR over MNOR | 76.5 | 372.0 | 32.7 | 2.14 |
| Replica node VBP | diodes MBPR over MPOR | 86.4 | 284.0 | 48.4 | 3.18 |

## Input at VDD - 0.2 V (1.000 V)

The loop gain is 69.7 dB at 1 Hz, crosses unity at 14.09 MHz with 76.7 deg of phase margin, and OUT - INP is 0.55 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 750.7 | 6927.4 | 17.2 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.00568 | 0.000329 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 9958.4 | 20801.8 | 76.2 | 4.42 |
| Fold node DNA | source of MPC1 | 1106.3 | 361.5 | 487 | 28.2 |
| Fold node DNB | source of MPC2 | 1076.9 | 369.0 | 465 | 26.9 |
| Fold node DPA | source of MNC1 | 1415.7 | 199.6 | 1.13e+03 | 65.4 |
| Fold node DPB | source of MNC2 | 1424.5 | 198.3 | 1.14e+03 | 66.3 |
| Mirror node XL | gm(MNS1) | 559.2 | 1203.2 | 74 | 4.29 |
| Battery GP - GN | sources of MBP and MBN | 634.0 | 256.8 | 393 | 22.8 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 634.0 | 2089.6 | 48.3 | 2.8 |
| Replica node VBN | diodes MBNR over MNOR | 76.5 | 392.6 | 31 | 1.8 |
| Replica node VBP | diodes MBPR over MPOR | 86.4 | 257.7 | 53.4 | 3.1 |
