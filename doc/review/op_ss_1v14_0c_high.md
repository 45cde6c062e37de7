# Operating point at ss_1v14_0c, input at VDD - 0.2 V (0.940 V)

Made by `python3 scripts/review.py op --corner ss_1v14_0c --vin high` from the schematic netlists in cells/ (SHA-256 of the six files 0cfacf995393) with the kit's ngspice models (mos_ss, res_wcs, cap_wcs) at 0 C and VDD = 1.14 V, ngspice-45.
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
| jonbuf_input | MPT | 50.09 | 0.463 | 0.425 | 0.120 | 0.114 | 6 | 20.6 | 511.7 | LOW |
| jonbuf_input | MP1 | 0.00 | 0.080 | 0.420 | 0.736 | 0.094 | 641 | 33.9 | 169.5 |  |
| jonbuf_input | MP2 | 0.00 | 0.080 | 0.420 | 0.730 | 0.094 | 635 | 33.9 | 169.5 |  |
| jonbuf_input | MSW | 50.09 | 0.473 | 0.422 | 0.682 | 0.119 | 563 | 19.5 | 343.6 |  |
| jonbuf_input | MNM | 50.09 | 0.338 | 0.317 | 0.338 | 0.111 | 228 | 23.1 | 130.1 |  |
| jonbuf_input | MNK | 17.09 | 0.338 | 0.311 | 0.542 | 0.112 | 430 | 21.5 | 37.3 |  |
| jonbuf_input | MNT | 61.47 | 0.338 | 0.317 | 0.566 | 0.111 | 455 | 22.1 | 129.2 |  |
| jonbuf_input | MN1 | 30.81 | 0.375 | 0.347 | 0.344 | 0.110 | 234 | 23.2 | 255.7 |  |
| jonbuf_input | MN2 | 30.67 | 0.374 | 0.347 | 0.347 | 0.110 | 237 | 23.2 | 255.1 |  |
| jonbuf_sum | MPS1 | 38.05 | 0.535 | 0.412 | 0.230 | 0.150 | 79 | 12.9 | 389.0 |  |
| jonbuf_sum | MPS2 | 38.02 | 0.535 | 0.412 | 0.227 | 0.150 | 77 | 12.9 | 389.2 |  |
| jonbuf_sum | MPK | 17.09 | 0.598 | 0.407 | 0.598 | 0.189 | 409 | 9.5 | 323.5 |  |
| jonbuf_sum | MPK1 | 32.97 | 0.598 | 0.407 | 0.230 | 0.189 | 41 | 9.4 | 659.1 | LOW |
| jonbuf_sum | MPK2 | 32.95 | 0.598 | 0.407 | 0.227 | 0.189 | 38 | 9.4 | 659.9 | LOW |
| jonbuf_sum | MPC1 | 40.22 | 0.532 | 0.469 | 0.512 | 0.124 | 388 | 18.1 | 245.2 |  |
| jonbuf_sum | MPC2 | 40.30 | 0.535 | 0.468 | 0.277 | 0.125 | 152 | 17.7 | 249.1 |  |
| jonbuf_sum | MNC1 | 40.22 | 0.370 | 0.341 | 0.114 | 0.112 | 3 | 24.0 | 130.0 | LOW |
| jonbuf_sum | MNC2 | 40.30 | 0.364 | 0.342 | 0.222 | 0.110 | 112 | 24.2 | 123.3 |  |
| jonbuf_sum | MNS1 | 40.22 | 0.399 | 0.237 | 0.284 | 0.172 | 112 | 11.3 | 508.5 |  |
| jonbuf_sum | MNS2 | 40.30 | 0.399 | 0.237 | 0.290 | 0.172 | 118 | 11.3 | 508.4 |  |
| jonbuf_out | MPO | 383.16 | 0.504 | 0.437 | 0.200 | 0.128 | 72 | 17.3 | 930.8 |  |
| jonbuf_out | MNO | 198.00 | 0.512 | 0.449 | 0.940 | 0.127 | 814 | 14.7 | 44.0 |  |
| jonbuf_out | MBN | 33.49 | 0.397 | 0.335 | 0.124 | 0.122 | 3 | 19.9 | 208.2 | LOW |
| jonbuf_out | MBP | 6.81 | 0.430 | 0.422 | 0.124 | 0.106 | 19 | 24.8 | 119.3 | LOW |
| jonbuf_out | MBNR | 9.45 | 0.363 | 0.338 | 0.363 | 0.109 | 253 | 23.6 | 82.9 |  |
| jonbuf_out | MNOR | 9.45 | 0.547 | 0.449 | 0.547 | 0.141 | 406 | 13.5 | 2.2 |  |
| jonbuf_out | MPOR | 8.17 | 0.470 | 0.436 | 0.470 | 0.116 | 354 | 21.5 | 32.4 |  |
| jonbuf_out | MBPR | 8.17 | 0.464 | 0.422 | 0.464 | 0.116 | 349 | 20.6 | 68.8 |  |

## Summary

| Figure | Value |
| --- | --- |
| Supply current, bias included (uA) | 674.3 |
| OUT - INP (mV) | 0.31 |
| Devices under 50 mV | jonbuf_input MPT, jonbuf_sum MPK1, jonbuf_sum MPK2, jonbuf_sum MNC1, jonbuf_out MBN, jonbuf_out MBP |
| Gate capacitance on INN, MP1, MN1 (fF) | 425.2 |
| Gate capacitance on INP, MP2, MN2 (fF) | 424.6 |
