# Operating point at ss_1v14_0c, input at 0.2 V

Made by `python3 scripts/review.py op --corner ss_1v14_0c --vin low` from the schematic netlists in cells/ (SHA-256 of the six files 7c2cc68aa8b4) with the kit's ngspice models (mos_ss, res_wcs, cap_wcs) at 0 C and VDD = 1.14 V, ngspice-45.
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
| jonbuf_input | MPT | 56.48 | 0.463 | 0.424 | 0.492 | 0.114 | 377 | 21.1 | 497.9 |  |
| jonbuf_input | MP1 | 28.16 | 0.448 | 0.422 | 0.352 | 0.110 | 242 | 22.7 | 316.8 |  |
| jonbuf_input | MP2 | 28.32 | 0.448 | 0.422 | 0.346 | 0.110 | 236 | 22.7 | 317.3 |  |
| jonbuf_input | MSW | 0.00 | 0.101 | 0.420 | 0.634 | 0.094 | 540 | 34.0 | 169.8 |  |
| jonbuf_input | MNM | 0.00 | 0.014 | 0.317 | 0.014 | 0.099 | -85 | 34.3 | 74.2 | LOW |
| jonbuf_input | MNK | 0.00 | 0.014 | 0.311 | 0.963 | 0.099 | 864 | 34.9 | 21.7 |  |
| jonbuf_input | MNT | 0.00 | 0.014 | 0.317 | 0.204 | 0.099 | 105 | 34.4 | 73.6 |  |
| jonbuf_input | MN1 | 0.00 | -0.003 | 0.312 | 0.761 | 0.098 | 662 | 35.3 | 114.0 |  |
| jonbuf_input | MN2 | 0.00 | -0.004 | 0.312 | 0.763 | 0.098 | 665 | 35.3 | 114.0 |  |
| jonbuf_sum | MPS1 | 37.58 | 0.488 | 0.412 | 0.176 | 0.128 | 48 | 16.7 | 711.7 | LOW |
| jonbuf_sum | MPS2 | 37.54 | 0.488 | 0.412 | 0.173 | 0.128 | 45 | 16.7 | 712.1 | LOW |
| jonbuf_sum | MPK | 0.00 | 0.177 | 0.410 | 0.177 | 0.093 | 84 | 34.9 | 57.1 |  |
| jonbuf_sum | MPK1 | 0.00 | 0.177 | 0.410 | 0.176 | 0.093 | 83 | 34.9 | 112.2 |  |
| jonbuf_sum | MPK2 | 0.00 | 0.177 | 0.410 | 0.173 | 0.093 | 80 | 34.9 | 112.3 |  |
| jonbuf_sum | MPJ1 | 0.00 | 0.177 | 0.410 | 0.844 | 0.093 | 751 | 34.9 | 110.1 |  |
| jonbuf_sum | MPJ2 | 0.00 | 0.177 | 0.410 | 0.838 | 0.093 | 745 | 34.9 | 110.1 |  |
| jonbuf_sum | MPC1 | 37.58 | 0.520 | 0.460 | 0.518 | 0.122 | 396 | 18.6 | 242.7 |  |
| jonbuf_sum | MPC2 | 37.54 | 0.522 | 0.460 | 0.256 | 0.123 | 132 | 18.1 | 247.0 |  |
| jonbuf_sum | MNC1 | 37.58 | 0.340 | 0.342 | 0.150 | 0.105 | 45 | 28.2 | 205.5 | LOW |
| jonbuf_sum | MNC2 | 37.54 | 0.334 | 0.343 | 0.271 | 0.104 | 167 | 28.4 | 194.6 |  |
| jonbuf_sum | MNS1 | 65.74 | 0.446 | 0.237 | 0.296 | 0.201 | 95 | 9.2 | 535.8 |  |
| jonbuf_sum | MNS2 | 65.87 | 0.446 | 0.237 | 0.302 | 0.201 | 101 | 9.2 | 535.6 |  |
| jonbuf_out | MPO | 89.56 | 0.429 | 0.434 | 0.940 | 0.105 | 834 | 27.6 | 701.5 |  |
| jonbuf_out | MNO | 274.41 | 0.574 | 0.450 | 0.200 | 0.154 | 46 | 13.0 | 52.2 | LOW |
| jonbuf_out | MBN | 6.90 | 0.338 | 0.340 | 0.138 | 0.104 | 34 | 29.0 | 128.7 | LOW |
| jonbuf_out | MBP | 30.64 | 0.505 | 0.423 | 0.138 | 0.132 | 5 | 15.7 | 156.9 | LOW |
| jonbuf_out | MBNR | 9.61 | 0.363 | 0.338 | 0.363 | 0.110 | 254 | 23.5 | 83.3 |  |
| jonbuf_out | MNOR | 9.61 | 0.548 | 0.449 | 0.548 | 0.142 | 406 | 13.5 | 2.2 |  |
| jonbuf_out | MPOR | 8.17 | 0.470 | 0.436 | 0.470 | 0.116 | 354 | 21.5 | 32.4 |  |
| jonbuf_out | MBPR | 8.17 | 0.464 | 0.422 | 0.464 | 0.116 | 349 | 20.6 | 68.8 |  |

## Summary

| Figure | Value |
| --- | --- |
| Supply current, bias included (uA) | 304.0 |
| OUT - INP (mV) | 0.31 |
| Devices under 50 mV | jonbuf_input MNM, jonbuf_sum MPS1, jonbuf_sum MPS2, jonbuf_sum MNC1, jonbuf_out MNO, jonbuf_out MBN, jonbuf_out MBP |
| Gate capacitance on INN, MP1, MN1 (fF) | 430.8 |
| Gate capacitance on INP, MP2, MN2 (fF) | 431.3 |
