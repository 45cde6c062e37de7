# Operating point at ss_1v14_0c, input at VDD - 0.2 V (0.940 V)

Made by `python3 scripts/review.py op --corner ss_1v14_0c --vin high` from the schematic netlists in cells/ (SHA-256 of the six files f0202f5cb0e1) with the kit's ngspice models (mos_ss, res_wcs, cap_wcs) at 0 C and VDD = 1.14 V, ngspice-45.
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
| jonbuf_input | MPT | 50.09 | 0.463 | 0.425 | 0.120 | 0.114 | 6 | 20.6 | 511.7 | LOW |
| jonbuf_input | MP1 | 0.00 | 0.080 | 0.420 | 0.764 | 0.094 | 669 | 33.9 | 169.2 |  |
| jonbuf_input | MP2 | 0.00 | 0.080 | 0.420 | 0.761 | 0.094 | 666 | 33.9 | 169.3 |  |
| jonbuf_input | MSW | 50.09 | 0.473 | 0.422 | 0.682 | 0.119 | 563 | 19.5 | 343.6 |  |
| jonbuf_input | MNM | 50.09 | 0.338 | 0.317 | 0.338 | 0.111 | 228 | 23.1 | 130.1 |  |
| jonbuf_input | MNK | 17.09 | 0.338 | 0.311 | 0.542 | 0.112 | 430 | 21.5 | 37.3 |  |
| jonbuf_input | MNT | 61.54 | 0.338 | 0.317 | 0.567 | 0.111 | 457 | 22.1 | 129.2 |  |
| jonbuf_input | MN1 | 30.86 | 0.373 | 0.348 | 0.382 | 0.110 | 273 | 23.2 | 252.5 |  |
| jonbuf_input | MN2 | 30.68 | 0.373 | 0.348 | 0.385 | 0.110 | 275 | 23.2 | 251.9 |  |
| jonbuf_sum | MPS1 | 60.07 | 0.535 | 0.412 | 0.191 | 0.150 | 40 | 12.8 | 626.6 | LOW |
| jonbuf_sum | MPS2 | 60.01 | 0.535 | 0.412 | 0.188 | 0.150 | 38 | 12.8 | 627.2 | LOW |
| jonbuf_sum | MPK | 17.09 | 0.598 | 0.407 | 0.598 | 0.189 | 409 | 9.5 | 323.5 |  |
| jonbuf_sum | MPK1 | 32.43 | 0.598 | 0.407 | 0.191 | 0.189 | 1 | 9.2 | 679.8 | LOW |
| jonbuf_sum | MPK2 | 32.38 | 0.598 | 0.407 | 0.188 | 0.189 | -1 | 9.2 | 681.8 | LOW |
| jonbuf_sum | MPC1 | 61.63 | 0.551 | 0.463 | 0.509 | 0.135 | 374 | 15.5 | 259.8 |  |
| jonbuf_sum | MPC2 | 61.70 | 0.554 | 0.462 | 0.311 | 0.136 | 175 | 15.3 | 262.9 |  |
| jonbuf_sum | MNC1 | 61.63 | 0.381 | 0.339 | 0.184 | 0.116 | 69 | 21.6 | 138.5 |  |
| jonbuf_sum | MNC2 | 61.70 | 0.379 | 0.339 | 0.243 | 0.115 | 128 | 21.6 | 135.8 |  |
| jonbuf_sum | MNS1 | 61.63 | 0.441 | 0.237 | 0.256 | 0.197 | 59 | 9.5 | 535.1 |  |
| jonbuf_sum | MNS2 | 61.70 | 0.441 | 0.237 | 0.259 | 0.197 | 62 | 9.5 | 534.8 |  |
| jonbuf_out | MPO | 356.33 | 0.500 | 0.437 | 0.200 | 0.126 | 73 | 17.7 | 921.9 |  |
| jonbuf_out | MNO | 171.15 | 0.502 | 0.449 | 0.940 | 0.123 | 817 | 15.5 | 43.0 |  |
| jonbuf_out | MBN | 52.19 | 0.407 | 0.334 | 0.138 | 0.126 | 12 | 18.6 | 270.4 | LOW |
| jonbuf_out | MBP | 9.50 | 0.434 | 0.422 | 0.138 | 0.107 | 31 | 24.2 | 151.5 | LOW |
| jonbuf_out | MBNR | 9.45 | 0.363 | 0.338 | 0.363 | 0.109 | 253 | 23.6 | 82.9 |  |
| jonbuf_out | MNOR | 9.45 | 0.547 | 0.449 | 0.547 | 0.141 | 406 | 13.5 | 2.2 |  |
| jonbuf_out | MPOR | 8.17 | 0.470 | 0.436 | 0.470 | 0.116 | 354 | 21.5 | 32.4 |  |
| jonbuf_out | MBPR | 8.17 | 0.464 | 0.422 | 0.464 | 0.116 | 349 | 20.6 | 68.8 |  |

## Summary

| Figure | Value |
| --- | --- |
| Supply current, bias included (uA) | 690.5 |
| OUT - INP (mV) | 0.35 |
| Devices under 50 mV | jonbuf_input MPT, jonbuf_sum MPS1, jonbuf_sum MPS2, jonbuf_sum MPK1, jonbuf_sum MPK2, jonbuf_out MBN, jonbuf_out MBP |
| Gate capacitance on INN, MP1, MN1 (fF) | 421.8 |
| Gate capacitance on INP, MP2, MN2 (fF) | 421.1 |
