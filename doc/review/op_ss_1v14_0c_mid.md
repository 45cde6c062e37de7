# Operating point at ss_1v14_0c, input at mid-supply (0.570 V)

Made by `python3 scripts/review.py op --corner ss_1v14_0c --vin mid` from the schematic netlists in cells/ (SHA-256 of the six files f0202f5cb0e1) with the kit's ngspice models (mos_ss, res_wcs, cap_wcs) at 0 C and VDD = 1.14 V, ngspice-45.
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
| jonbuf_input | MPT | 51.35 | 0.463 | 0.425 | 0.153 | 0.114 | 39 | 20.7 | 506.3 | LOW |
| jonbuf_input | MP1 | 13.44 | 0.417 | 0.422 | 0.732 | 0.103 | 629 | 27.6 | 267.2 |  |
| jonbuf_input | MP2 | 13.53 | 0.417 | 0.422 | 0.730 | 0.103 | 627 | 27.6 | 267.7 |  |
| jonbuf_input | MSW | 24.38 | 0.440 | 0.422 | 0.676 | 0.108 | 568 | 24.1 | 302.4 |  |
| jonbuf_input | MNM | 24.38 | 0.311 | 0.317 | 0.311 | 0.105 | 206 | 27.1 | 109.9 |  |
| jonbuf_input | MNK | 9.40 | 0.311 | 0.311 | 0.598 | 0.106 | 492 | 25.3 | 32.2 |  |
| jonbuf_input | MNT | 23.25 | 0.311 | 0.317 | 0.274 | 0.105 | 169 | 27.3 | 110.1 |  |
| jonbuf_input | MN1 | 11.66 | 0.297 | 0.319 | 0.680 | 0.102 | 578 | 29.2 | 171.5 |  |
| jonbuf_input | MN2 | 11.59 | 0.296 | 0.319 | 0.683 | 0.102 | 581 | 29.2 | 171.1 |  |
| jonbuf_sum | MPS1 | 59.96 | 0.535 | 0.412 | 0.186 | 0.150 | 36 | 12.8 | 627.6 | LOW |
| jonbuf_sum | MPS2 | 59.88 | 0.535 | 0.412 | 0.183 | 0.150 | 33 | 12.8 | 628.4 | LOW |
| jonbuf_sum | MPK | 9.40 | 0.542 | 0.407 | 0.542 | 0.157 | 385 | 12.2 | 307.3 |  |
| jonbuf_sum | MPK1 | 18.03 | 0.542 | 0.407 | 0.186 | 0.157 | 29 | 12.1 | 624.5 | LOW |
| jonbuf_sum | MPK2 | 18.01 | 0.542 | 0.407 | 0.183 | 0.157 | 26 | 12.0 | 625.4 | LOW |
| jonbuf_sum | MPC1 | 66.33 | 0.556 | 0.462 | 0.484 | 0.137 | 347 | 15.1 | 262.4 |  |
| jonbuf_sum | MPC2 | 66.30 | 0.559 | 0.462 | 0.272 | 0.139 | 133 | 14.8 | 266.2 |  |
| jonbuf_sum | MNC1 | 66.33 | 0.383 | 0.338 | 0.215 | 0.116 | 99 | 21.2 | 139.3 |  |
| jonbuf_sum | MNC2 | 66.30 | 0.381 | 0.339 | 0.258 | 0.116 | 142 | 21.2 | 137.4 |  |
| jonbuf_sum | MNS1 | 79.77 | 0.470 | 0.237 | 0.255 | 0.216 | 39 | 8.4 | 552.1 | LOW |
| jonbuf_sum | MNS2 | 79.83 | 0.470 | 0.237 | 0.257 | 0.216 | 41 | 8.4 | 551.6 | LOW |
| jonbuf_out | MPO | 163.97 | 0.455 | 0.435 | 0.570 | 0.111 | 458 | 23.5 | 794.0 |  |
| jonbuf_out | MNO | 163.84 | 0.515 | 0.449 | 0.570 | 0.128 | 443 | 15.7 | 45.3 |  |
| jonbuf_out | MBN | 41.40 | 0.394 | 0.335 | 0.170 | 0.120 | 49 | 20.1 | 251.9 | LOW |
| jonbuf_out | MBP | 24.90 | 0.479 | 0.422 | 0.170 | 0.121 | 49 | 18.6 | 179.7 | LOW |
| jonbuf_out | MBNR | 9.45 | 0.363 | 0.338 | 0.363 | 0.109 | 253 | 23.6 | 82.9 |  |
| jonbuf_out | MNOR | 9.45 | 0.547 | 0.449 | 0.547 | 0.141 | 406 | 13.5 | 2.2 |  |
| jonbuf_out | MPOR | 8.17 | 0.470 | 0.436 | 0.470 | 0.116 | 354 | 21.5 | 32.4 |  |
| jonbuf_out | MBPR | 8.17 | 0.464 | 0.422 | 0.464 | 0.116 | 349 | 20.6 | 68.8 |  |

## Summary

| Figure | Value |
| --- | --- |
| Supply current, bias included (uA) | 462.7 |
| OUT - INP (mV) | 0.26 |
| Devices under 50 mV | jonbuf_input MPT, jonbuf_sum MPS1, jonbuf_sum MPS2, jonbuf_sum MPK1, jonbuf_sum MPK2, jonbuf_sum MNS1, jonbuf_sum MNS2, jonbuf_out MBN, jonbuf_out MBP |
| Gate capacitance on INN, MP1, MN1 (fF) | 438.7 |
| Gate capacitance on INP, MP2, MN2 (fF) | 438.7 |
