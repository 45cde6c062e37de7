# Poles and loop gain at tt_1v20_27c

Made by `python3 scripts/review.py poles --corner tt_1v20_27c --vin low mid high` from the schematic netlists in cells/ (SHA-256 of the six files 0cfacf995393) with the kit's ngspice models (mos_tt, res_typ, cap_typ) at 27 C and VDD = 1.2 V, ngspice-45.
The testbench is that of the other runs, except that the loop is broken at INN by 1 GH from OUT and INN is driven through 1 F from the AC source, so the loop gain is -v(OUT)/v(INN).

The UGF estimate is the input gm over the Miller capacitance of 5.82 pF (2 MIM capacitors at 1.5 fF/um2 from cap_typ). Every other pole is a conductance from the operating point over the node capacitance, which is the sum of the wire-load estimates and the PSP capacitances of the devices on the node (gate cgg + cgsol + cgdol, drain cdd + cgdol + cjd, source css + cgsol + cjs, junctions left out where the well sits on that terminal), with every other node taken as AC ground. The output node also carries the 20 pF load and the INN gates.

## Summary

| Input | A0 (dB) | -3 dB, AC (kHz) | UGF estimate (MHz) | UGF, AC (MHz) | PM, AC (deg) | Output pole / UGF estimate | Nearest other pole / UGF estimate |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.2 V | 66.8 | 6.43 | 17.19 | 14.72 | 84.7 | 3.09 | Battery GP - GN, Miller to ground, 1.9 |
| mid-supply (0.600 V) | 75.5 | 2.64 | 18.14 | 15.68 | 79.9 | 3.64 | Replica node VBN, 2.2 |
| VDD - 0.2 V (1.000 V) | 73.3 | 3.64 | 20.52 | 17.42 | 83.1 | 3.97 | Replica node VBN, 1.8 |

## Input at 0.2 V

The loop gain is 66.8 dB at 1 Hz, crosses unity at 14.72 MHz with 84.7 deg of phase margin, and OUT - INP is 0.35 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 628.9 | 5822.1 | 17.2 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.00782 | 0.000455 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 6917.6 | 20749.5 | 53.1 | 3.09 |
| Fold node DNA | source of MPC1 | 807.4 | 283.9 | 453 | 26.3 |
| Fold node DNB | source of MPC2 | 766.5 | 287.8 | 424 | 24.7 |
| Fold node DPA | source of MNC1 | 989.3 | 198.0 | 795 | 46.3 |
| Fold node DPB | source of MNC2 | 992.1 | 194.4 | 812 | 47.2 |
| Mirror node XL | gm(MNS1) | 586.1 | 1209.1 | 77.1 | 4.49 |
| Battery GP - GN | sources of MBP and MBN | 364.1 | 192.3 | 301 | 17.5 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 364.1 | 1741.9 | 33.3 | 1.93 |
| Replica node VBN | diodes MBNR over MNOR | 76.5 | 257.0 | 47.4 | 2.75 |
| Replica node VBP | diodes MBPR over MPOR | 86.4 | 260.3 | 52.8 | 3.07 |

## Input at mid-supply (0.600 V)

The loop gain is 75.5 dB at 1 Hz, crosses unity at 15.68 MHz with 79.9 deg of phase margin, and OUT - INP is 0.23 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 663.5 | 5822.1 | 18.1 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.00306 | 0.000169 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 8613.4 | 20763.2 | 66 | 3.64 |
| Fold node DNA | source of MPC1 | 831.1 | 287.8 | 460 | 25.3 |
| Fold node DNB | source of MPC2 | 800.0 | 291.0 | 437 | 24.1 |
| Fold node DPA | source of MNC1 | 1021.7 | 193.4 | 841 | 46.4 |
| Fold node DPB | source of MNC2 | 1025.6 | 191.1 | 854 | 47.1 |
| Mirror node XL | gm(MNS1) | 573.9 | 1205.2 | 75.8 | 4.18 |
| Battery GP - GN | sources of MBP and MBN | 438.0 | 217.7 | 320 | 17.7 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 438.0 | 1771.8 | 39.3 | 2.17 |
| Replica node VBN | diodes MBNR over MNOR | 76.5 | 310.8 | 39.2 | 2.16 |
| Replica node VBP | diodes MBPR over MPOR | 86.4 | 245.8 | 55.9 | 3.08 |

## Input at VDD - 0.2 V (1.000 V)

The loop gain is 73.3 dB at 1 Hz, crosses unity at 17.42 MHz with 83.1 deg of phase margin, and OUT - INP is 0.49 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 750.6 | 5822.1 | 20.5 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.00444 | 0.000217 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 10645.3 | 20804.5 | 81.4 | 3.97 |
| Fold node DNA | source of MPC1 | 831.3 | 312.0 | 424 | 20.7 |
| Fold node DNB | source of MPC2 | 806.8 | 317.5 | 404 | 19.7 |
| Fold node DPA | source of MNC1 | 983.3 | 189.3 | 827 | 40.3 |
| Fold node DPB | source of MNC2 | 1025.5 | 185.8 | 879 | 42.8 |
| Mirror node XL | gm(MNS1) | 432.5 | 1150.6 | 59.8 | 2.92 |
| Battery GP - GN | sources of MBP and MBN | 436.2 | 228.0 | 304 | 14.8 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 436.2 | 1792.7 | 38.7 | 1.89 |
| Replica node VBN | diodes MBNR over MNOR | 76.5 | 329.4 | 36.9 | 1.8 |
| Replica node VBP | diodes MBPR over MPOR | 86.4 | 225.2 | 61.1 | 2.98 |
