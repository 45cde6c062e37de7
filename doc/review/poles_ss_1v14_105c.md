# Poles and loop gain at ss_1v14_105c

Made by `python3 scripts/review.py poles --corner ss_1v14_105c --vin low mid high` from the schematic netlists in cells/ (SHA-256 of the six files f0202f5cb0e1) with the kit's ngspice models (mos_ss, res_wcs, cap_wcs) at 105 C and VDD = 1.14 V, ngspice-45.
The testbench is that of the other runs, except that the loop is broken at INN by 1 GH from OUT and INN is driven through 1 F from the AC source, so the loop gain is -v(OUT)/v(INN).

The UGF estimate is the input gm over the Miller capacitance of 7.62 pF (2 MIM capacitors at 1.65 fF/um2 from cap_wcs). Every other pole is a conductance from the operating point over the node capacitance, which is the sum of the wire-load estimates and the PSP capacitances of the devices on the node (gate cgg + cgsol + cgdol, drain cdd + cgdol + cjd, source css + cgsol + cjs, junctions left out where the well sits on that terminal), with every other node taken as AC ground. The output node also carries the 20 pF load and the INN gates.

## Summary

| Input | A0 (dB) | -3 dB, AC (kHz) | UGF estimate (MHz) | UGF, AC (MHz) | PM, AC (deg) | Output pole / UGF estimate | Nearest other pole / UGF estimate |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.2 V | 54.7 | 15.20 | 10.42 | 8.23 | 79.1 | 3.48 | Battery GP - GN, Miller to ground, 3.1 |
| mid-supply (0.570 V) | 61.9 | 7.94 | 11.69 | 9.63 | 72.4 | 3.91 | Replica node VBN, 2.3 |
| VDD - 0.2 V (0.940 V) | 63.3 | 6.60 | 11.80 | 9.50 | 78.3 | 5.10 | Replica node VBN, 2.2 |

## Input at 0.2 V

The loop gain is 54.7 dB at 1 Hz, crosses unity at 8.23 MHz with 79.1 deg of phase margin, and OUT - INP is 0.55 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 498.6 | 7618.6 | 10.4 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.0192 | 0.00184 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 4725.8 | 20731.8 | 36.3 | 3.48 |
| Fold node DNA | source of MPC1 | 910.5 | 311.3 | 465 | 44.7 |
| Fold node DNB | source of MPC2 | 804.8 | 315.8 | 406 | 38.9 |
| Fold node DPA | source of MNC1 | 1107.1 | 216.6 | 813 | 78.1 |
| Fold node DPB | source of MNC2 | 1109.0 | 215.1 | 821 | 78.8 |
| Mirror node XL | gm(MNS1) | 517.4 | 1221.1 | 67.4 | 6.47 |
| Battery GP - GN | sources of MBP and MBN | 439.3 | 210.6 | 332 | 31.9 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 439.3 | 2197.4 | 31.8 | 3.06 |
| Replica node VBN | diodes MBNR over MNOR | 61.4 | 296.3 | 33 | 3.17 |
| Replica node VBP | diodes MBPR over MPOR | 70.9 | 289.0 | 39.1 | 3.75 |

## Input at mid-supply (0.570 V)

The loop gain is 61.9 dB at 1 Hz, crosses unity at 9.63 MHz with 72.4 deg of phase margin, and OUT - INP is 0.19 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 559.7 | 7618.6 | 11.7 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.00945 | 0.000808 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 5967.8 | 20757.6 | 45.8 | 3.91 |
| Fold node DNA | source of MPC1 | 939.3 | 317.1 | 471 | 40.3 |
| Fold node DNB | source of MPC2 | 889.3 | 320.8 | 441 | 37.7 |
| Fold node DPA | source of MNC1 | 1143.3 | 211.4 | 861 | 73.6 |
| Fold node DPB | source of MNC2 | 1133.4 | 212.3 | 850 | 72.7 |
| Mirror node XL | gm(MNS1) | 506.0 | 1217.0 | 66.2 | 5.66 |
| Battery GP - GN | sources of MBP and MBN | 515.7 | 240.7 | 341 | 29.2 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 515.7 | 2227.8 | 36.8 | 3.15 |
| Replica node VBN | diodes MBNR over MNOR | 61.4 | 361.5 | 27 | 2.31 |
| Replica node VBP | diodes MBPR over MPOR | 70.9 | 271.3 | 41.6 | 3.56 |

## Input at VDD - 0.2 V (0.940 V)

The loop gain is 63.3 dB at 1 Hz, crosses unity at 9.50 MHz with 78.3 deg of phase margin, and OUT - INP is 0.58 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 564.9 | 7618.6 | 11.8 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.00811 | 0.000687 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 7866.0 | 20796.6 | 60.2 | 5.1 |
| Fold node DNA | source of MPC1 | 917.3 | 347.9 | 420 | 35.6 |
| Fold node DNB | source of MPC2 | 889.8 | 353.9 | 400 | 33.9 |
| Fold node DPA | source of MNC1 | 1065.1 | 200.8 | 844 | 71.5 |
| Fold node DPB | source of MNC2 | 1087.5 | 200.0 | 865 | 73.3 |
| Mirror node XL | gm(MNS1) | 422.7 | 1172.8 | 57.4 | 4.86 |
| Battery GP - GN | sources of MBP and MBN | 495.4 | 252.9 | 312 | 26.4 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 495.4 | 2250.5 | 35 | 2.97 |
| Replica node VBN | diodes MBNR over MNOR | 61.4 | 380.0 | 25.7 | 2.18 |
| Replica node VBP | diodes MBPR over MPOR | 70.9 | 247.6 | 45.6 | 3.86 |
