# Poles and loop gain at ss_1v14_105c

Made by `python3 scripts/review.py poles --corner ss_1v14_105c --vin low mid high` from the schematic netlists in cells/ (SHA-256 of the six files 7c2cc68aa8b4) with the kit's ngspice models (mos_ss, res_wcs, cap_wcs) at 105 C and VDD = 1.14 V, ngspice-45.
The testbench is that of the other runs, except that the loop is broken at INN by 1 GH from OUT and INN is driven through 1 F from the AC source, so the loop gain is -v(OUT)/v(INN).

The UGF estimate is the input gm over the Miller capacitance of 6.40 pF (2 MIM capacitors at 1.65 fF/um2 from cap_wcs). Every other pole is a conductance from the operating point over the node capacitance, which is the sum of the wire-load estimates and the PSP capacitances of the devices on the node (gate cgg + cgsol + cgdol, drain cdd + cgdol + cjd, source css + cgsol + cjs, junctions left out where the well sits on that terminal), with every other node taken as AC ground. The output node also carries the 20 pF load and the INN gates.

## Summary

| Input | A0 (dB) | -3 dB, AC (kHz) | UGF estimate (MHz) | UGF, AC (MHz) | PM, AC (deg) | Output pole / UGF estimate | Nearest other pole / UGF estimate |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.2 V | 61.8 | 8.06 | 12.43 | 10.25 | 85.4 | 3.48 | Battery GP - GN, Miller to ground, 2.0 |
| mid-supply (0.570 V) | 68.6 | 4.36 | 13.94 | 11.97 | 79.5 | 3.74 | Battery GP - GN, Miller to ground, 2.1 |
| VDD - 0.2 V (0.940 V) | 67.1 | 4.87 | 14.03 | 11.24 | 85.9 | 4.69 | Battery GP - GN, Miller to ground, 2.0 |

## Input at 0.2 V

The loop gain is 61.8 dB at 1 Hz, crosses unity at 10.25 MHz with 85.4 deg of phase margin, and OUT - INP is 0.46 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 500.1 | 6402.9 | 12.4 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.0101 | 0.000812 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 5626.8 | 20731.6 | 43.2 | 3.48 |
| Fold node DNA | source of MPC1 | 666.8 | 312.0 | 340 | 27.4 |
| Fold node DNB | source of MPC2 | 642.9 | 315.6 | 324 | 26.1 |
| Fold node DPA | source of MNC1 | 890.6 | 266.5 | 532 | 42.8 |
| Fold node DPB | source of MNC2 | 891.5 | 260.0 | 546 | 43.9 |
| Mirror node XL | gm(MNS1) | 438.8 | 1213.2 | 57.6 | 4.63 |
| Battery GP - GN | sources of MBP and MBN | 291.6 | 207.5 | 224 | 18 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 291.6 | 1886.9 | 24.6 | 1.98 |
| Replica node VBN | diodes MBNR over MNOR | 62.1 | 258.9 | 38.2 | 3.07 |
| Replica node VBP | diodes MBPR over MPOR | 70.9 | 247.7 | 45.6 | 3.67 |

## Input at mid-supply (0.570 V)

The loop gain is 68.6 dB at 1 Hz, crosses unity at 11.97 MHz with 79.5 deg of phase margin, and OUT - INP is 0.23 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 560.6 | 6402.9 | 13.9 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.00518 | 0.000372 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 6806.2 | 20756.0 | 52.2 | 3.74 |
| Fold node DNA | source of MPC1 | 702.3 | 319.4 | 350 | 25.1 |
| Fold node DNB | source of MPC2 | 684.8 | 322.5 | 338 | 24.3 |
| Fold node DPA | source of MNC1 | 949.5 | 268.1 | 564 | 40.4 |
| Fold node DPB | source of MNC2 | 949.4 | 266.1 | 568 | 40.8 |
| Mirror node XL | gm(MNS1) | 459.5 | 1231.6 | 59.4 | 4.26 |
| Battery GP - GN | sources of MBP and MBN | 350.5 | 230.6 | 242 | 17.4 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 350.5 | 1913.5 | 29.1 | 2.09 |
| Replica node VBN | diodes MBNR over MNOR | 62.1 | 309.6 | 31.9 | 2.29 |
| Replica node VBP | diodes MBPR over MPOR | 70.9 | 234.5 | 48.1 | 3.45 |

## Input at VDD - 0.2 V (0.940 V)

The loop gain is 67.1 dB at 1 Hz, crosses unity at 11.24 MHz with 85.9 deg of phase margin, and OUT - INP is 0.31 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 564.5 | 6402.9 | 14 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.00623 | 0.000444 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 8598.9 | 20793.8 | 65.8 | 4.69 |
| Fold node DNA | source of MPC1 | 677.9 | 333.3 | 324 | 23.1 |
| Fold node DNB | source of MPC2 | 666.4 | 336.3 | 315 | 22.5 |
| Fold node DPA | source of MNC1 | 911.2 | 264.8 | 548 | 39 |
| Fold node DPB | source of MNC2 | 911.1 | 265.0 | 547 | 39 |
| Mirror node XL | gm(MNS1) | 472.9 | 1240.8 | 60.7 | 4.32 |
| Battery GP - GN | sources of MBP and MBN | 335.9 | 240.4 | 222 | 15.9 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 335.9 | 1934.8 | 27.6 | 1.97 |
| Replica node VBN | diodes MBNR over MNOR | 62.1 | 325.0 | 30.4 | 2.17 |
| Replica node VBP | diodes MBPR over MPOR | 70.9 | 216.0 | 52.3 | 3.72 |
