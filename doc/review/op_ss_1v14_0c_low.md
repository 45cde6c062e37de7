# Operating point at ss_1v14_0c, input at 0.2 V

Made by `python3 scripts/review.py op --corner ss_1v14_0c --vin low` from the schematic netlists in cells/ (SHA-256 of the six files 0cfacf995393) with the kit's ngspice models (mos_ss, res_wcs, cap_wcs) at 0 C and VDD = 1.14 V, ngspice-45.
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
| jonbuf_input | MPT | 56.49 | 0.463 | 0.424 | 0.492 | 0.114 | 377 | 21.1 | 497.9 |  |
| jonbuf_input | MP1 | 28.16 | 0.448 | 0.422 | 0.359 | 0.110 | 249 | 22.7 | 316.6 |  |
| jonbuf_input | MP2 | 28.32 | 0.448 | 0.422 | 0.353 | 0.110 | 243 | 22.7 | 317.1 |  |
| jonbuf_input | MSW | 0.00 | 0.101 | 0.420 | 0.634 | 0.094 | 540 | 34.0 | 169.8 |  |
| jonbuf_input | MNM | 0.00 | 0.014 | 0.317 | 0.014 | 0.099 | -85 | 34.3 | 74.2 | LOW |
| jonbuf_input | MNK | 0.00 | 0.014 | 0.311 | 0.948 | 0.099 | 849 | 34.9 | 21.7 |  |
| jonbuf_input | MNT | 0.00 | 0.014 | 0.317 | 0.203 | 0.099 | 104 | 34.4 | 73.6 |  |
| jonbuf_input | MN1 | 0.00 | -0.002 | 0.312 | 0.705 | 0.098 | 607 | 35.3 | 114.2 |  |
| jonbuf_input | MN2 | 0.00 | -0.003 | 0.312 | 0.709 | 0.098 | 610 | 35.3 | 114.2 |  |
| jonbuf_sum | MPS1 | 38.07 | 0.535 | 0.412 | 0.232 | 0.150 | 81 | 12.9 | 388.9 |  |
| jonbuf_sum | MPS2 | 38.04 | 0.535 | 0.412 | 0.229 | 0.150 | 78 | 12.9 | 389.1 |  |
| jonbuf_sum | MPK | 0.00 | 0.192 | 0.405 | 0.192 | 0.092 | 99 | 35.2 | 98.7 |  |
| jonbuf_sum | MPK1 | 0.00 | 0.192 | 0.405 | 0.232 | 0.092 | 140 | 35.2 | 195.2 |  |
| jonbuf_sum | MPK2 | 0.00 | 0.192 | 0.405 | 0.229 | 0.092 | 136 | 35.2 | 195.2 |  |
| jonbuf_sum | MPC1 | 38.07 | 0.530 | 0.469 | 0.461 | 0.123 | 338 | 18.4 | 243.9 |  |
| jonbuf_sum | MPC2 | 38.04 | 0.534 | 0.469 | 0.199 | 0.124 | 75 | 17.8 | 249.5 |  |
| jonbuf_sum | MNC1 | 38.07 | 0.366 | 0.342 | 0.158 | 0.110 | 48 | 24.4 | 124.9 | LOW |
| jonbuf_sum | MNC2 | 38.04 | 0.359 | 0.342 | 0.278 | 0.109 | 169 | 24.5 | 119.0 |  |
| jonbuf_sum | MNS1 | 66.23 | 0.447 | 0.237 | 0.289 | 0.202 | 87 | 9.2 | 536.6 |  |
| jonbuf_sum | MNS2 | 66.36 | 0.447 | 0.237 | 0.295 | 0.202 | 94 | 9.2 | 536.4 |  |
| jonbuf_out | MPO | 86.53 | 0.428 | 0.434 | 0.940 | 0.105 | 835 | 27.7 | 697.5 |  |
| jonbuf_out | MNO | 271.38 | 0.573 | 0.450 | 0.200 | 0.153 | 47 | 13.0 | 52.1 | LOW |
| jonbuf_out | MBN | 6.72 | 0.337 | 0.340 | 0.140 | 0.104 | 36 | 29.2 | 127.5 | LOW |
| jonbuf_out | MBP | 31.31 | 0.507 | 0.423 | 0.140 | 0.133 | 7 | 15.6 | 157.2 | LOW |
| jonbuf_out | MBNR | 9.45 | 0.363 | 0.338 | 0.363 | 0.109 | 253 | 23.6 | 82.9 |  |
| jonbuf_out | MNOR | 9.45 | 0.547 | 0.449 | 0.547 | 0.141 | 406 | 13.5 | 2.2 |  |
| jonbuf_out | MPOR | 8.17 | 0.470 | 0.436 | 0.470 | 0.116 | 354 | 21.5 | 32.4 |  |
| jonbuf_out | MBPR | 8.17 | 0.464 | 0.422 | 0.464 | 0.116 | 349 | 20.6 | 68.8 |  |

## Summary

| Figure | Value |
| --- | --- |
| Supply current, bias included (uA) | 301.1 |
| OUT - INP (mV) | 0.31 |
| Devices under 50 mV | jonbuf_input MNM, jonbuf_sum MNC1, jonbuf_out MNO, jonbuf_out MBN, jonbuf_out MBP |
| Gate capacitance on INN, MP1, MN1 (fF) | 430.8 |
| Gate capacitance on INP, MP2, MN2 (fF) | 431.3 |
