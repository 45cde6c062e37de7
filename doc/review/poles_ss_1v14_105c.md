# Poles and loop gain at ss_1v14_105c

Made by `python3 scripts/review.py poles --corner ss_1v14_105c --vin low mid high` from the schematic netlists in cells/ (SHA-256 of the six files 0cfacf995393) with the kit's ngspice models (mos_ss, res_wcs, cap_wcs) at 105 C and VDD = 1.14 V, ngspice-45.
The testbench is that of the other runs, except that the loop is broken at INN by 1 GH from OUT and INN is driven through 1 F from the AC source, so the loop gain is -v(OUT)/v(INN).

The UGF estimate is the input gm over the Miller capacitance of 6.40 pF (2 MIM capacitors at 1.65 fF/um2 from cap_wcs). Every other pole is a conductance from the operating point over the node capacitance, which is the sum of the wire-load estimates and the PSP capacitances of the devices on the node (gate cgg + cgsol + cgdol, drain cdd + cgdol + cjd, source css + cgsol + cjs, junctions left out where the well sits on that terminal), with every other node taken as AC ground. The output node also carries the 20 pF load and the INN gates.

## Summary

| Input | A0 (dB) | -3 dB, AC (kHz) | UGF estimate (MHz) | UGF, AC (MHz) | PM, AC (deg) | Output pole / UGF estimate | Nearest other pole / UGF estimate |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.2 V | 60.3 | 9.52 | 12.44 | 10.22 | 85.8 | 3.43 | Battery GP - GN, Miller to ground, 2.0 |
| mid-supply (0.570 V) | 68.3 | 4.50 | 13.92 | 11.74 | 79.0 | 3.69 | Battery GP - GN, Miller to ground, 2.1 |
| VDD - 0.2 V (0.940 V) | 68.1 | 4.43 | 14.04 | 11.42 | 84.1 | 4.64 | Battery GP - GN, Miller to ground, 2.0 |

## Input at 0.2 V

The loop gain is 60.3 dB at 1 Hz, crosses unity at 10.22 MHz with 85.8 deg of phase margin, and OUT - INP is 0.48 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 500.5 | 6402.9 | 12.4 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.012 | 0.000963 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 5557.5 | 20731.6 | 42.7 | 3.43 |
| Fold node DNA | source of MPC1 | 666.1 | 278.3 | 381 | 30.6 |
| Fold node DNB | source of MPC2 | 616.7 | 282.1 | 348 | 28 |
| Fold node DPA | source of MNC1 | 781.4 | 205.8 | 604 | 48.6 |
| Fold node DPB | source of MNC2 | 782.8 | 201.4 | 619 | 49.7 |
| Mirror node XL | gm(MNS1) | 438.2 | 1190.3 | 58.6 | 4.71 |
| Battery GP - GN | sources of MBP and MBN | 292.2 | 189.6 | 245 | 19.7 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 292.2 | 1879.6 | 24.7 | 1.99 |
| Replica node VBN | diodes MBNR over MNOR | 61.4 | 251.5 | 38.9 | 3.12 |
| Replica node VBP | diodes MBPR over MPOR | 70.9 | 248.1 | 45.5 | 3.66 |

## Input at mid-supply (0.570 V)

The loop gain is 68.3 dB at 1 Hz, crosses unity at 11.74 MHz with 79.0 deg of phase margin, and OUT - INP is 0.28 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 560.1 | 6402.9 | 13.9 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.00534 | 0.000384 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 6704.0 | 20757.7 | 51.4 | 3.69 |
| Fold node DNA | source of MPC1 | 701.3 | 284.5 | 392 | 28.2 |
| Fold node DNB | source of MPC2 | 672.1 | 287.7 | 372 | 26.7 |
| Fold node DPA | source of MNC1 | 825.3 | 201.4 | 652 | 46.8 |
| Fold node DPB | source of MNC2 | 828.9 | 199.1 | 663 | 47.6 |
| Mirror node XL | gm(MNS1) | 424.6 | 1184.0 | 57.1 | 4.1 |
| Battery GP - GN | sources of MBP and MBN | 352.1 | 212.9 | 263 | 18.9 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 352.1 | 1905.1 | 29.4 | 2.11 |
| Replica node VBN | diodes MBNR over MNOR | 61.4 | 303.0 | 32.3 | 2.32 |
| Replica node VBP | diodes MBPR over MPOR | 70.9 | 234.9 | 48 | 3.45 |

## Input at VDD - 0.2 V (0.940 V)

The loop gain is 68.1 dB at 1 Hz, crosses unity at 11.42 MHz with 84.1 deg of phase margin, and OUT - INP is 0.62 mV.

| Pole | Conductance | g (uS) | C (fF) | f (MHz) | f / UGF estimate |
| --- | --- | --- | --- | --- | --- |
| UGF estimate | gm of one device, P pair + N pair | 565.0 | 6402.9 | 14 | 1 |
| Dominant pole | UGF estimate / A0 | n/a | n/a | 0.00553 | 0.000394 |
| Output pole, OUT | gm(MPO) + gm(MNO) | 8519.3 | 20798.5 | 65.2 | 4.64 |
| Fold node DNA | source of MPC1 | 674.6 | 309.5 | 347 | 24.7 |
| Fold node DNB | source of MPC2 | 656.5 | 314.7 | 332 | 23.6 |
| Fold node DPA | source of MNC1 | 743.3 | 190.7 | 621 | 44.2 |
| Fold node DPB | source of MNC2 | 792.8 | 186.5 | 676 | 48.2 |
| Mirror node XL | gm(MNS1) | 322.6 | 1119.3 | 45.9 | 3.27 |
| Battery GP - GN | sources of MBP and MBN | 336.0 | 222.2 | 241 | 17.1 |
| Battery GP - GN, Miller to ground | sources of MBP and MBN | 336.0 | 1925.9 | 27.8 | 1.98 |
| Replica node VBN | diodes MBNR over MNOR | 61.4 | 318.3 | 30.7 | 2.19 |
| Replica node VBP | diodes MBPR over MPOR | 70.9 | 216.3 | 52.2 | 3.72 |
