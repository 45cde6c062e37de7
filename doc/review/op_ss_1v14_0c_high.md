# Operating point at ss_1v14_0c, input at VDD - 0.2 V (0.940 V)

Made by `python3 scripts/review.py op --corner ss_1v14_0c --vin high` from the schematic netlists in cells/ (SHA-256 of the six files 7c2cc68aa8b4) with the kit's ngspice models (mos_ss, res_wcs, cap_wcs) at 0 C and VDD = 1.14 V, ngspice-45.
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
| jonbuf_input | MPT | 50.09 | 0.463 | 0.425 | 0.120 | 0.114 | 6 | 20.6 | 511.7 | LOW |
| jonbuf_input | MP1 | 0.00 | 0.080 | 0.420 | 0.725 | 0.094 | 630 | 33.9 | 169.6 |  |
| jonbuf_input | MP2 | 0.00 | 0.080 | 0.420 | 0.722 | 0.094 | 628 | 33.9 | 169.6 |  |
| jonbuf_input | MSW | 50.09 | 0.473 | 0.422 | 0.682 | 0.119 | 563 | 19.5 | 343.6 |  |
| jonbuf_input | MNM | 50.09 | 0.338 | 0.317 | 0.338 | 0.111 | 228 | 23.1 | 130.1 |  |
| jonbuf_input | MNK | 17.79 | 0.338 | 0.311 | 0.596 | 0.112 | 484 | 21.3 | 37.2 |  |
| jonbuf_input | MNT | 61.57 | 0.338 | 0.317 | 0.568 | 0.111 | 457 | 22.1 | 129.2 |  |
| jonbuf_input | MN1 | 30.85 | 0.372 | 0.348 | 0.399 | 0.110 | 290 | 23.2 | 251.1 |  |
| jonbuf_input | MN2 | 30.72 | 0.372 | 0.348 | 0.401 | 0.109 | 292 | 23.2 | 250.6 |  |
| jonbuf_sum | MPS1 | 37.54 | 0.488 | 0.412 | 0.173 | 0.128 | 45 | 16.7 | 712.1 | LOW |
| jonbuf_sum | MPS2 | 37.51 | 0.488 | 0.412 | 0.171 | 0.128 | 44 | 16.7 | 712.4 | LOW |
| jonbuf_sum | MPK | 17.79 | 0.544 | 0.412 | 0.544 | 0.155 | 388 | 12.4 | 156.9 |  |
| jonbuf_sum | MPK1 | 33.17 | 0.544 | 0.412 | 0.173 | 0.155 | 18 | 12.2 | 321.8 | LOW |
| jonbuf_sum | MPK2 | 33.14 | 0.544 | 0.412 | 0.171 | 0.155 | 16 | 12.2 | 322.2 | LOW |
| jonbuf_sum | MPJ1 | 36.34 | 0.544 | 0.412 | 0.845 | 0.155 | 690 | 12.3 | 310.4 |  |
| jonbuf_sum | MPJ2 | 36.33 | 0.544 | 0.412 | 0.842 | 0.155 | 687 | 12.3 | 310.4 |  |
| jonbuf_sum | MPC1 | 39.87 | 0.522 | 0.460 | 0.504 | 0.124 | 381 | 18.2 | 245.0 |  |
| jonbuf_sum | MPC2 | 39.93 | 0.524 | 0.459 | 0.333 | 0.124 | 209 | 17.9 | 247.6 |  |
| jonbuf_sum | MNC1 | 39.87 | 0.341 | 0.342 | 0.168 | 0.105 | 63 | 27.9 | 206.8 |  |
| jonbuf_sum | MNC2 | 39.93 | 0.338 | 0.343 | 0.216 | 0.105 | 112 | 28.0 | 202.4 |  |
| jonbuf_sum | MNS1 | 76.20 | 0.463 | 0.237 | 0.295 | 0.211 | 84 | 8.7 | 543.7 |  |
| jonbuf_sum | MNS2 | 76.26 | 0.463 | 0.237 | 0.298 | 0.211 | 86 | 8.7 | 543.6 |  |
| jonbuf_out | MPO | 388.65 | 0.505 | 0.437 | 0.200 | 0.128 | 72 | 17.2 | 932.5 |  |
| jonbuf_out | MNO | 203.53 | 0.514 | 0.449 | 0.940 | 0.127 | 813 | 14.6 | 44.1 |  |
| jonbuf_out | MBN | 33.27 | 0.397 | 0.335 | 0.122 | 0.121 | 0 | 19.9 | 208.5 | LOW |
| jonbuf_out | MBP | 6.66 | 0.430 | 0.422 | 0.122 | 0.105 | 16 | 24.9 | 118.9 | LOW |
| jonbuf_out | MBNR | 9.61 | 0.363 | 0.338 | 0.363 | 0.110 | 254 | 23.5 | 83.3 |  |
| jonbuf_out | MNOR | 9.61 | 0.548 | 0.449 | 0.548 | 0.142 | 406 | 13.5 | 2.2 |  |
| jonbuf_out | MPOR | 8.17 | 0.470 | 0.436 | 0.470 | 0.116 | 354 | 21.5 | 32.4 |  |
| jonbuf_out | MBPR | 8.17 | 0.464 | 0.422 | 0.464 | 0.116 | 349 | 20.6 | 68.8 |  |

## Summary

| Figure | Value |
| --- | --- |
| Supply current, bias included (uA) | 753.4 |
| OUT - INP (mV) | 0.24 |
| Devices under 50 mV | jonbuf_input MPT, jonbuf_sum MPS1, jonbuf_sum MPS2, jonbuf_sum MPK1, jonbuf_sum MPK2, jonbuf_out MBN, jonbuf_out MBP |
| Gate capacitance on INN, MP1, MN1 (fF) | 420.6 |
| Gate capacitance on INP, MP2, MN2 (fF) | 420.2 |
