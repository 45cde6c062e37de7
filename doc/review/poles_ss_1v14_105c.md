# Poles and loop gain at ss_1v14_105c

Made by `python3 scripts/review.py poles --corner ss_1v14_105c --vin low mid high` from the schematic netlists in cells/ (SHA-256 of the six files 0ff3a4bda4fa) with the kit's ngspice models (mos_ss, res_wcs, cap_wcs) at 105 C and VDD = 1.14 V, ngspice-45.
The testbench is that of the other runs, except that the loop is broken at INN by 1 GH from OUT and INN is driven through 1 F from the AC source, so the loop gain is -v(OUT)/v(INN).

The UGF estimate is the input gm over the Miller capacitance of 6.40 pF (2 MIM capacitors at 1.65 fF/um2 from cap_wcs). Every other pole is a conductance from the operating point over the node capacitance, which is the sum of the wire-load estimates and the PSP capacitances of the devices on the node (gate cgg + cgsol + cgdol, drain cdd + cgdol + cjd, source css + cgsol + cjs, junctions left out where the well sits on that terminal), with every other node taken as AC ground. The output node also carries the 20 pF load and the INN gates.

## Summary

| Input | A0 (dB) | -3 dB, AC (kHz) | UGF estimate (MHz) | UGF, AC (MHz) | PM, AC (deg) | Output pole / UGF estimate | Nearest other pole / UGF estimate |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.2 V | 61.8 | 8.04 | 12.43 | 10.25 | 85.5 | 3.48 | Battery GP - GN, Miller to ground, 2.0 |
| mid-supply (0.570 V) | 70.0 | 3.72 | 13.94 | 11.76 | 78.9 | 3.76 | Battery GP - GN, Miller to ground, 2.1 |
| VDD - 0.2 V (0.940 V) | 67.9 | 4.30 | 14.03 | 10.75 | 83.9 | 4.77 | Battery GP - GN, Miller to ground, 1.9 |

## Input at 0.2 V

The loop gain is 61.8 dB at 1 Hz, crosses unity at 10.25 MHz with 85.5 deg of phase margin, and OUT - INP is 0.46 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 500.1 | 6402.9 | 12.4 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.0101 | 0.00081 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 5626.9 | 20731.6 | 43.2 | 3.48 |
| Fold node DNA | source of MPC1 | 666.8 | 312.1 | 340 | 27.4 |
| Fold node DNB | source of MPC2 | 642.9 | 315.7 | 324 | 26.1 |
| Fold node DPA | source of MNC1 | 890.5 | 246.0 | 576 | 46.3 |
| Fold node DPB | source of MNC2 | 891.5 | 239.5 | 592 | 47.7 |
| Mirror node XL | gm(MNS1) | 438.4 | 1212.9 | 57.5 | 4.63 |
| Battery GP - GN | sources of MBP and MBN | 291.6 | 207.5 | 224 | 18 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 291.6 | 1886.9 | 24.6 | 1.98 |
| Replica node VBN | diodes MBNR over MNOR | 62.1 | 258.9 | 38.2 | 3.07 |
| Replica node VBP | diodes MBPR over MPOR | 70.9 | 247.7 | 45.6 | 3.67 |

## Input at mid-supply (0.570 V)

The loop gain is 70.0 dB at 1 Hz, crosses unity at 11.76 MHz with 78.9 deg of phase margin, and OUT - INP is 0.29 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 560.7 | 6402.9 | 13.9 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.0044 | 0.000316 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 6825.8 | 20756.0 | 52.3 | 3.76 |
| Fold node DNA | source of MPC1 | 700.3 | 327.3 | 341 | 24.4 |
| Fold node DNB | source of MPC2 | 682.2 | 331.4 | 328 | 23.5 |
| Fold node DPA | source of MNC1 | 942.6 | 242.8 | 618 | 44.3 |
| Fold node DPB | source of MNC2 | 945.0 | 239.1 | 629 | 45.1 |
| Mirror node XL | gm(MNS1) | 424.1 | 1206.0 | 56 | 4.02 |
| Battery GP - GN | sources of MBP and MBN | 349.0 | 230.5 | 241 | 17.3 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 349.0 | 1913.5 | 29 | 2.08 |
| Replica node VBN | diodes MBNR over MNOR | 62.1 | 309.3 | 32 | 2.29 |
| Replica node VBP | diodes MBPR over MPOR | 70.9 | 234.4 | 48.2 | 3.46 |

## Input at VDD - 0.2 V (0.940 V)

The loop gain is 67.9 dB at 1 Hz, crosses unity at 10.75 MHz with 83.9 deg of phase margin, and OUT - INP is 0.77 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 564.5 | 6402.9 | 14 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.00566 | 0.000404 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 8751.0 | 20794.8 | 67 | 4.77 |
| Fold node DNA | source of MPC1 | 654.0 | 403.5 | 258 | 18.4 |
| Fold node DNB | source of MPC2 | 641.6 | 411.0 | 248 | 17.7 |
| Fold node DPA | source of MNC1 | 822.7 | 236.1 | 555 | 39.5 |
| Fold node DPB | source of MNC2 | 870.8 | 226.6 | 612 | 43.6 |
| Mirror node XL | gm(MNS1) | 312.6 | 1143.9 | 43.5 | 3.1 |
| Battery GP - GN | sources of MBP and MBN | 323.1 | 239.4 | 215 | 15.3 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 323.1 | 1934.7 | 26.6 | 1.89 |
| Replica node VBN | diodes MBNR over MNOR | 62.1 | 322.2 | 30.7 | 2.19 |
| Replica node VBP | diodes MBPR over MPOR | 70.9 | 215.3 | 52.4 | 3.74 |
