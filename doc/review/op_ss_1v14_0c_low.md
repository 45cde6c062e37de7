# Operating point at ss_1v14_0c, input at 0.2 V

Made by `python3 scripts/review.py op --corner ss_1v14_0c --vin low` from the schematic netlists in cells/ (SHA-256 of the six files f0202f5cb0e1) with the kit's ngspice models (mos_ss, res_wcs, cap_wcs) at 0 C and VDD = 1.14 V, ngspice-45.
The testbench sources 10 uA into IBIAS, drives INP from a DC source through 1 kOhm, ties INN to OUT and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF.

PMOS voltages are magnitudes, and Cgg includes the overlap capacitance.
Devices with VDS - VDSsat under 50 mV are marked LOW.

| Block | Device | ID (uA) | VGS (V) | VT (V) | abs VDS (V) | VDSsat (V) | VDS - VDSsat (mV) | gm/ID (1/V) | Cgg (fF) | Flag |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| jonbuf_bias | MNB | 10.23 | 0.394 | 0.268 | 0.394 | 0.153 | 241 | 13.0 | 82.9 |  |
| jonbuf_bias | MFL | 0.23 | 1.140 | 0.428 | 0.746 | 0.560 | 187 | 2.7 | 23.5 |  |
| jonbuf_bias | MN1 | 11.24 | 0.394 | 0.268 | 0.677 | 0.153 | 525 | 12.6 | 82.6 |  |
| jonbuf_bias | MN2 | 11.01 | 0.394 | 0.268 | 0.605 | 0.153 | 453 | 12.6 | 82.7 |  |
| jonbuf_bias | MN3 | 10.24 | 0.394 | 0.268 | 0.398 | 0.153 | 246 | 13.0 | 82.9 |  |
| jonbuf_bias | MN4 | 8.17 | 0.394 | 0.271 | 0.206 | 0.151 | 55 | 13.5 | 74.7 |  |
| jonbuf_bias | MPT | 11.24 | 0.463 | 0.424 | 0.463 | 0.114 | 348 | 21.1 | 102.1 |  |
| jonbuf_bias | MPF | 11.00 | 0.535 | 0.413 | 0.535 | 0.150 | 385 | 13.0 | 110.0 |  |
| jonbuf_bias | MPC | 10.24 | 0.742 | 0.412 | 0.742 | 0.280 | 462 | 5.8 | 17.6 |  |
| jonbuf_bias | MP4 | 10.97 | 0.535 | 0.413 | 0.502 | 0.150 | 352 | 13.0 | 110.1 |  |
| jonbuf_bias | MP6 | 9.45 | 0.535 | 0.413 | 0.231 | 0.150 | 80 | 12.9 | 99.3 |  |
| jonbuf_bias | MNC | 10.97 | 0.638 | 0.324 | 0.638 | 0.267 | 371 | 6.2 | 5.4 |  |
| jonbuf_bias | MPW | 10.80 | 0.458 | 0.422 | 0.458 | 0.114 | 345 | 21.4 | 100.1 |  |
| jonbuf_bias | MN5 | 10.80 | 0.394 | 0.268 | 0.547 | 0.153 | 395 | 12.7 | 82.7 |  |
| jonbuf_input | MPT | 56.49 | 0.463 | 0.424 | 0.492 | 0.114 | 377 | 21.1 | 497.9 |  |
| jonbuf_input | MP1 | 28.14 | 0.448 | 0.422 | 0.389 | 0.110 | 278 | 22.8 | 315.9 |  |
| jonbuf_input | MP2 | 28.35 | 0.448 | 0.422 | 0.385 | 0.110 | 275 | 22.8 | 316.5 |  |
| jonbuf_input | MSW | 0.00 | 0.101 | 0.420 | 0.634 | 0.094 | 539 | 34.0 | 169.8 |  |
| jonbuf_input | MNM | 0.00 | 0.014 | 0.317 | 0.014 | 0.099 | -85 | 34.3 | 74.2 | LOW |
| jonbuf_input | MNK | 0.00 | 0.014 | 0.311 | 0.948 | 0.099 | 849 | 34.9 | 21.7 |  |
| jonbuf_input | MNT | 0.00 | 0.014 | 0.317 | 0.204 | 0.099 | 104 | 34.4 | 73.6 |  |
| jonbuf_input | MN1 | 0.00 | -0.003 | 0.312 | 0.745 | 0.098 | 647 | 35.3 | 114.1 |  |
| jonbuf_input | MN2 | 0.00 | -0.004 | 0.312 | 0.748 | 0.098 | 650 | 35.3 | 114.1 |  |
| jonbuf_sum | MPS1 | 60.09 | 0.535 | 0.412 | 0.192 | 0.150 | 41 | 12.8 | 626.4 | LOW |
| jonbuf_sum | MPS2 | 60.00 | 0.535 | 0.412 | 0.188 | 0.150 | 38 | 12.8 | 627.2 | LOW |
| jonbuf_sum | MPK | 0.00 | 0.192 | 0.405 | 0.192 | 0.092 | 99 | 35.2 | 98.7 |  |
| jonbuf_sum | MPK1 | 0.00 | 0.192 | 0.405 | 0.192 | 0.092 | 99 | 35.2 | 195.3 |  |
| jonbuf_sum | MPK2 | 0.00 | 0.192 | 0.405 | 0.188 | 0.092 | 96 | 35.2 | 195.3 |  |
| jonbuf_sum | MPC1 | 60.09 | 0.550 | 0.463 | 0.467 | 0.134 | 332 | 15.6 | 259.5 |  |
| jonbuf_sum | MPC2 | 60.00 | 0.554 | 0.462 | 0.226 | 0.136 | 90 | 15.2 | 264.6 |  |
| jonbuf_sum | MNC1 | 60.09 | 0.378 | 0.339 | 0.222 | 0.115 | 108 | 21.8 | 135.8 |  |
| jonbuf_sum | MNC2 | 60.00 | 0.375 | 0.339 | 0.301 | 0.114 | 188 | 21.8 | 132.4 |  |
| jonbuf_sum | MNS1 | 88.23 | 0.482 | 0.237 | 0.259 | 0.223 | 36 | 8.1 | 558.3 | LOW |
| jonbuf_sum | MNS2 | 88.35 | 0.482 | 0.237 | 0.263 | 0.223 | 40 | 8.1 | 557.2 | LOW |
| jonbuf_out | MPO | 58.83 | 0.414 | 0.434 | 0.940 | 0.103 | 837 | 29.5 | 654.7 |  |
| jonbuf_out | MNO | 243.65 | 0.565 | 0.450 | 0.200 | 0.149 | 51 | 13.6 | 51.5 |  |
| jonbuf_out | MBN | 11.17 | 0.345 | 0.340 | 0.161 | 0.105 | 56 | 27.8 | 171.9 |  |
| jonbuf_out | MBP | 48.83 | 0.520 | 0.423 | 0.161 | 0.139 | 22 | 14.5 | 199.7 | LOW |
| jonbuf_out | MBNR | 9.45 | 0.363 | 0.338 | 0.363 | 0.109 | 253 | 23.6 | 82.9 |  |
| jonbuf_out | MNOR | 9.45 | 0.547 | 0.449 | 0.547 | 0.141 | 406 | 13.5 | 2.2 |  |
| jonbuf_out | MPOR | 8.17 | 0.470 | 0.436 | 0.470 | 0.116 | 354 | 21.5 | 32.4 |  |
| jonbuf_out | MBPR | 8.17 | 0.464 | 0.422 | 0.464 | 0.116 | 349 | 20.6 | 68.8 |  |

## Summary

| Figure | Value |
| --- | --- |
| Supply current, bias included (uA) | 317.5 |
| OUT - INP (mV) | 0.36 |
| Devices under 50 mV | jonbuf_input MNM, jonbuf_sum MPS1, jonbuf_sum MPS2, jonbuf_sum MNS1, jonbuf_sum MNS2, jonbuf_out MBP |
| Gate capacitance on INN, MP1, MN1 (fF) | 430.0 |
| Gate capacitance on INP, MP2, MN2 (fF) | 430.5 |
