# Operating point at ss_1v14_0c, input at mid-supply (0.570 V)

Made by `python3 scripts/review.py op --corner ss_1v14_0c --vin mid` from the schematic netlists in cells/ (SHA-256 of the six files 7c2cc68aa8b4) with the kit's ngspice models (mos_ss, res_wcs, cap_wcs) at 0 C and VDD = 1.14 V, ngspice-45.
The testbench sources 10 uA into IBIAS, drives INP from a DC source through 1 kOhm, ties INN to OUT and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF.

PMOS voltages are magnitudes, and Cgg includes the overlap capacitance.
Devices with VDS - VDSsat under 50 mV are marked LOW.

| Block | Device | ID (uA) | VGS (V) | VT (V) | abs VDS (V) | VDSsat (V) | VDS - VDSsat (mV) | gm/ID (1/V) | Cgg (fF) | Flag |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| jonbuf_bias | MNB | 10.23 | 0.394 | 0.268 | 0.394 | 0.153 | 241 | 13.0 | 82.9 |  |
| jonbuf_bias | MFL | 0.23 | 1.140 | 0.428 | 0.746 | 0.560 | 187 | 2.7 | 23.5 |  |
| jonbuf_bias | MN1 | 11.24 | 0.394 | 0.268 | 0.677 | 0.153 | 525 | 12.6 | 82.6 |  |
| jonbuf_bias | MN2 | 11.16 | 0.394 | 0.268 | 0.652 | 0.153 | 500 | 12.6 | 82.7 |  |
| jonbuf_bias | MN3 | 10.43 | 0.394 | 0.268 | 0.445 | 0.153 | 292 | 12.9 | 82.8 |  |
| jonbuf_bias | MN4 | 8.17 | 0.394 | 0.271 | 0.206 | 0.151 | 55 | 13.5 | 74.7 |  |
| jonbuf_bias | MPT | 11.24 | 0.463 | 0.424 | 0.463 | 0.114 | 348 | 21.1 | 102.1 |  |
| jonbuf_bias | MPF | 11.16 | 0.488 | 0.412 | 0.488 | 0.128 | 360 | 16.8 | 198.2 |  |
| jonbuf_bias | MP4 | 11.18 | 0.488 | 0.412 | 0.504 | 0.128 | 376 | 16.8 | 198.2 |  |
| jonbuf_bias | MP6 | 9.61 | 0.488 | 0.412 | 0.229 | 0.128 | 101 | 16.7 | 178.1 |  |
| jonbuf_bias | MPCR | 10.43 | 0.524 | 0.459 | 0.524 | 0.124 | 400 | 17.9 | 64.1 |  |
| jonbuf_bias | MNCR | 11.18 | 0.337 | 0.343 | 0.337 | 0.104 | 232 | 27.6 | 53.2 |  |
| jonbuf_bias | MPW | 10.80 | 0.458 | 0.422 | 0.458 | 0.114 | 345 | 21.4 | 100.1 |  |
| jonbuf_bias | MN5 | 10.80 | 0.394 | 0.268 | 0.547 | 0.153 | 395 | 12.7 | 82.7 |  |
| jonbuf_input | MPT | 51.35 | 0.463 | 0.425 | 0.153 | 0.114 | 39 | 20.7 | 506.3 | LOW |
| jonbuf_input | MP1 | 13.43 | 0.417 | 0.422 | 0.695 | 0.103 | 592 | 27.6 | 267.7 |  |
| jonbuf_input | MP2 | 13.51 | 0.417 | 0.422 | 0.692 | 0.103 | 589 | 27.6 | 268.1 |  |
| jonbuf_input | MSW | 24.41 | 0.440 | 0.422 | 0.676 | 0.108 | 568 | 24.1 | 302.5 |  |
| jonbuf_input | MNM | 24.41 | 0.311 | 0.317 | 0.311 | 0.105 | 206 | 27.1 | 110.0 |  |
| jonbuf_input | MNK | 9.72 | 0.311 | 0.311 | 0.640 | 0.106 | 534 | 25.2 | 32.1 |  |
| jonbuf_input | MNT | 23.30 | 0.311 | 0.317 | 0.274 | 0.105 | 169 | 27.2 | 110.1 |  |
| jonbuf_input | MN1 | 11.67 | 0.296 | 0.320 | 0.698 | 0.102 | 596 | 29.2 | 170.8 |  |
| jonbuf_input | MN2 | 11.62 | 0.296 | 0.320 | 0.700 | 0.102 | 598 | 29.3 | 170.5 |  |
| jonbuf_sum | MPS1 | 37.46 | 0.488 | 0.412 | 0.168 | 0.128 | 41 | 16.7 | 712.8 | LOW |
| jonbuf_sum | MPS2 | 37.43 | 0.488 | 0.412 | 0.166 | 0.128 | 38 | 16.7 | 713.2 | LOW |
| jonbuf_sum | MPK | 9.72 | 0.500 | 0.412 | 0.500 | 0.133 | 367 | 15.6 | 146.3 |  |
| jonbuf_sum | MPK1 | 18.27 | 0.500 | 0.412 | 0.168 | 0.133 | 35 | 15.5 | 295.4 | LOW |
| jonbuf_sum | MPK2 | 18.25 | 0.500 | 0.412 | 0.166 | 0.133 | 33 | 15.5 | 295.7 | LOW |
| jonbuf_sum | MPJ1 | 19.96 | 0.500 | 0.412 | 0.848 | 0.133 | 715 | 15.6 | 289.1 |  |
| jonbuf_sum | MPJ2 | 19.96 | 0.500 | 0.412 | 0.845 | 0.133 | 712 | 15.6 | 289.1 |  |
| jonbuf_sum | MPC1 | 44.06 | 0.527 | 0.459 | 0.507 | 0.126 | 381 | 17.6 | 248.5 |  |
| jonbuf_sum | MPC2 | 44.06 | 0.530 | 0.459 | 0.296 | 0.127 | 169 | 17.3 | 251.8 |  |
| jonbuf_sum | MNC1 | 44.06 | 0.344 | 0.342 | 0.173 | 0.106 | 67 | 27.4 | 211.6 |  |
| jonbuf_sum | MNC2 | 44.06 | 0.341 | 0.342 | 0.230 | 0.105 | 125 | 27.5 | 206.3 |  |
| jonbuf_sum | MNS1 | 77.46 | 0.465 | 0.237 | 0.292 | 0.213 | 80 | 8.6 | 544.8 |  |
| jonbuf_sum | MNS2 | 77.52 | 0.465 | 0.237 | 0.295 | 0.213 | 83 | 8.6 | 544.6 |  |
| jonbuf_out | MPO | 191.93 | 0.462 | 0.435 | 0.570 | 0.113 | 457 | 22.6 | 813.6 |  |
| jonbuf_out | MNO | 191.82 | 0.525 | 0.449 | 0.570 | 0.132 | 438 | 14.9 | 46.2 |  |
| jonbuf_out | MBN | 26.74 | 0.386 | 0.336 | 0.153 | 0.117 | 36 | 21.4 | 192.9 | LOW |
| jonbuf_out | MBP | 17.32 | 0.472 | 0.422 | 0.153 | 0.118 | 34 | 19.4 | 141.6 | LOW |
| jonbuf_out | MBNR | 9.61 | 0.363 | 0.338 | 0.363 | 0.110 | 254 | 23.5 | 83.3 |  |
| jonbuf_out | MNOR | 9.61 | 0.548 | 0.449 | 0.548 | 0.142 | 406 | 13.5 | 2.2 |  |
| jonbuf_out | MPOR | 8.17 | 0.470 | 0.436 | 0.470 | 0.116 | 354 | 21.5 | 32.4 |  |
| jonbuf_out | MBPR | 8.17 | 0.464 | 0.422 | 0.464 | 0.116 | 349 | 20.6 | 68.8 |  |

## Summary

| Figure | Value |
| --- | --- |
| Supply current, bias included (uA) | 487.2 |
| OUT - INP (mV) | 0.21 |
| Devices under 50 mV | jonbuf_input MPT, jonbuf_sum MPS1, jonbuf_sum MPS2, jonbuf_sum MPK1, jonbuf_sum MPK2, jonbuf_out MBN, jonbuf_out MBP |
| Gate capacitance on INN, MP1, MN1 (fF) | 438.5 |
| Gate capacitance on INP, MP2, MN2 (fF) | 438.5 |
