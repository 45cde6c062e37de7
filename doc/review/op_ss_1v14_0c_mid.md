# Operating point at ss_1v14_0c, input at mid-supply (0.570 V)

Made by `python3 scripts/review.py op --corner ss_1v14_0c --vin mid` from the schematic netlists in cells/ (SHA-256 of the six files 0cfacf995393) with the kit's ngspice models (mos_ss, res_wcs, cap_wcs) at 0 C and VDD = 1.14 V, ngspice-45.
The testbench sources 10 uA into IBIAS, drives INP from a DC source through 1 kOhm, ties INN to OUT and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF.

PMOS voltages are magnitudes, and Cgg includes the overlap capacitance.
Devices with VDS - VDSsat under 50 mV are marked LOW.

| Block | Device | ID (uA) | VGS (V) | VT (V) | abs VDS (V) | VDSsat (V) | VDS - VDSsat (mV) | gm/ID (1/V) | Cgg (fF) | Flag |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| jonbuf_bias | MNB | 10.23 | 0.394 | 0.268 | 0.394 | 0.153 | 241 | 13.0 | 82.9 |  |
| jonbuf_bias | MFL | 0.23 | 1.140 | 0.428 | 0.746 | 0.560 | 187 | 2.7 | 23.5 |  |
| jonbuf_bias | MN1 | 11.24 | 0.394 | 0.268 | 0.677 | 0.153 | 525 | 12.6 | 82.6 |  |
| jonbuf_bias | MN2 | 11.01 | 0.394 | 0.268 | 0.605 | 0.153 | 453 | 12.6 | 82.7 |  |
| jonbuf_bias | MN3 | 10.16 | 0.394 | 0.268 | 0.378 | 0.153 | 225 | 13.0 | 82.9 |  |
| jonbuf_bias | MN4 | 8.17 | 0.394 | 0.271 | 0.206 | 0.151 | 55 | 13.5 | 74.7 |  |
| jonbuf_bias | MPT | 11.24 | 0.463 | 0.424 | 0.463 | 0.114 | 348 | 21.1 | 102.1 |  |
| jonbuf_bias | MPF | 11.00 | 0.535 | 0.413 | 0.535 | 0.150 | 385 | 13.0 | 110.0 |  |
| jonbuf_bias | MP4 | 10.95 | 0.535 | 0.413 | 0.486 | 0.150 | 335 | 13.0 | 110.1 |  |
| jonbuf_bias | MP6 | 9.45 | 0.535 | 0.413 | 0.231 | 0.150 | 80 | 12.9 | 99.3 |  |
| jonbuf_bias | MPCR | 10.16 | 0.533 | 0.468 | 0.533 | 0.124 | 409 | 18.1 | 63.9 |  |
| jonbuf_bias | MNCR | 10.95 | 0.361 | 0.342 | 0.361 | 0.109 | 252 | 23.8 | 33.6 |  |
| jonbuf_bias | MPW | 10.80 | 0.458 | 0.422 | 0.458 | 0.114 | 345 | 21.4 | 100.1 |  |
| jonbuf_bias | MN5 | 10.80 | 0.394 | 0.268 | 0.547 | 0.153 | 395 | 12.7 | 82.7 |  |
| jonbuf_input | MPT | 51.35 | 0.463 | 0.425 | 0.153 | 0.114 | 39 | 20.7 | 506.3 | LOW |
| jonbuf_input | MP1 | 13.43 | 0.417 | 0.422 | 0.704 | 0.103 | 602 | 27.6 | 267.6 |  |
| jonbuf_input | MP2 | 13.51 | 0.417 | 0.422 | 0.700 | 0.103 | 597 | 27.6 | 268.0 |  |
| jonbuf_input | MSW | 24.40 | 0.440 | 0.422 | 0.676 | 0.108 | 568 | 24.1 | 302.5 |  |
| jonbuf_input | MNM | 24.40 | 0.311 | 0.317 | 0.311 | 0.105 | 206 | 27.1 | 110.0 |  |
| jonbuf_input | MNK | 9.41 | 0.311 | 0.311 | 0.598 | 0.106 | 492 | 25.3 | 32.2 |  |
| jonbuf_input | MNT | 23.25 | 0.311 | 0.317 | 0.273 | 0.105 | 168 | 27.3 | 110.1 |  |
| jonbuf_input | MN1 | 11.65 | 0.297 | 0.319 | 0.643 | 0.102 | 541 | 29.1 | 173.1 |  |
| jonbuf_input | MN2 | 11.60 | 0.297 | 0.319 | 0.646 | 0.102 | 544 | 29.2 | 172.8 |  |
| jonbuf_sum | MPS1 | 37.99 | 0.535 | 0.412 | 0.225 | 0.150 | 74 | 12.9 | 389.3 |  |
| jonbuf_sum | MPS2 | 37.96 | 0.535 | 0.412 | 0.222 | 0.150 | 71 | 12.9 | 389.5 |  |
| jonbuf_sum | MPK | 9.41 | 0.542 | 0.407 | 0.542 | 0.157 | 385 | 12.2 | 307.3 |  |
| jonbuf_sum | MPK1 | 18.24 | 0.542 | 0.407 | 0.225 | 0.157 | 68 | 12.1 | 617.8 |  |
| jonbuf_sum | MPK2 | 18.23 | 0.542 | 0.407 | 0.222 | 0.157 | 65 | 12.1 | 618.1 |  |
| jonbuf_sum | MPC1 | 44.58 | 0.538 | 0.468 | 0.482 | 0.126 | 355 | 17.5 | 249.3 |  |
| jonbuf_sum | MPC2 | 44.58 | 0.541 | 0.468 | 0.239 | 0.128 | 112 | 17.0 | 253.8 |  |
| jonbuf_sum | MNC1 | 44.58 | 0.372 | 0.341 | 0.151 | 0.112 | 39 | 23.5 | 130.2 | LOW |
| jonbuf_sum | MNC2 | 44.58 | 0.367 | 0.342 | 0.236 | 0.111 | 125 | 23.6 | 125.8 |  |
| jonbuf_sum | MNS1 | 58.01 | 0.434 | 0.237 | 0.283 | 0.193 | 90 | 9.7 | 529.7 |  |
| jonbuf_sum | MNS2 | 58.09 | 0.434 | 0.237 | 0.287 | 0.193 | 94 | 9.7 | 529.5 |  |
| jonbuf_out | MPO | 186.95 | 0.461 | 0.435 | 0.570 | 0.113 | 457 | 22.7 | 810.4 |  |
| jonbuf_out | MNO | 186.83 | 0.523 | 0.449 | 0.570 | 0.131 | 439 | 15.0 | 46.1 |  |
| jonbuf_out | MBN | 26.84 | 0.386 | 0.336 | 0.156 | 0.117 | 39 | 21.4 | 192.9 | LOW |
| jonbuf_out | MBP | 17.74 | 0.473 | 0.422 | 0.156 | 0.119 | 37 | 19.2 | 142.0 | LOW |
| jonbuf_out | MBNR | 9.45 | 0.363 | 0.338 | 0.363 | 0.109 | 253 | 23.6 | 82.9 |  |
| jonbuf_out | MNOR | 9.45 | 0.547 | 0.449 | 0.547 | 0.141 | 406 | 13.5 | 2.2 |  |
| jonbuf_out | MPOR | 8.17 | 0.470 | 0.436 | 0.470 | 0.116 | 354 | 21.5 | 32.4 |  |
| jonbuf_out | MBPR | 8.17 | 0.464 | 0.422 | 0.464 | 0.116 | 349 | 20.6 | 68.8 |  |

## Summary

| Figure | Value |
| --- | --- |
| Supply current, bias included (uA) | 442.1 |
| OUT - INP (mV) | 0.23 |
| Devices under 50 mV | jonbuf_input MPT, jonbuf_sum MNC1, jonbuf_out MBN, jonbuf_out MBP |
| Gate capacitance on INN, MP1, MN1 (fF) | 440.7 |
| Gate capacitance on INP, MP2, MN2 (fF) | 440.7 |
