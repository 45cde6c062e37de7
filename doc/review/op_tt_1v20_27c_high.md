# Operating point at tt_1v20_27c, input at VDD - 0.2 V (1.000 V)

Made by `python3 scripts/review.py op --corner tt_1v20_27c --vin high` from the schematic netlists in cells/ (SHA-256 of the six files 0ff3a4bda4fa) with the kit's ngspice models (mos_tt, res_typ, cap_typ) at 27 C and VDD = 1.2 V, ngspice-45.
The testbench sources 10 uA into IBIAS, drives INP from a DC source through 1 kOhm, ties INN to OUT and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF.

PMOS voltages are magnitudes, and Cgg includes the overlap capacitance.
Devices with VDS - VDSsat under 50 mV are marked LOW.

| Block | Device | ID (uA) | VGS (V) | VT (V) | abs VDS (V) | VDSsat (V) | VDS - VDSsat (mV) | gm/ID (1/V) | Cgg (fF) | Flag |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| jonbuf_bias | MNB | 10.29 | 0.346 | 0.211 | 0.346 | 0.166 | 180 | 12.0 | 84.8 |  |
| jonbuf_bias | MFL | 0.29 | 1.200 | 0.349 | 0.854 | 0.664 | 190 | 2.2 | 24.2 |  |
| jonbuf_bias | MN1 | 11.80 | 0.346 | 0.211 | 0.796 | 0.166 | 630 | 11.5 | 84.4 |  |
| jonbuf_bias | MN2 | 11.72 | 0.346 | 0.211 | 0.768 | 0.166 | 602 | 11.5 | 84.4 |  |
| jonbuf_bias | MN3 | 11.09 | 0.346 | 0.211 | 0.565 | 0.166 | 399 | 11.7 | 84.5 |  |
| jonbuf_bias | MN4 | 9.12 | 0.346 | 0.213 | 0.378 | 0.165 | 213 | 12.1 | 76.0 |  |
| jonbuf_bias | MPT | 11.80 | 0.404 | 0.366 | 0.404 | 0.125 | 279 | 19.4 | 103.4 |  |
| jonbuf_bias | MPF | 11.72 | 0.432 | 0.354 | 0.432 | 0.138 | 294 | 15.6 | 201.5 |  |
| jonbuf_bias | MP4 | 11.93 | 0.432 | 0.354 | 0.635 | 0.138 | 496 | 15.6 | 200.7 |  |
| jonbuf_bias | MP6 | 10.48 | 0.432 | 0.353 | 0.413 | 0.138 | 274 | 15.6 | 179.9 |  |
| jonbuf_bias | MPCR | 11.09 | 0.469 | 0.401 | 0.469 | 0.136 | 333 | 16.5 | 65.3 |  |
| jonbuf_bias | MNCR | 11.93 | 0.273 | 0.280 | 0.273 | 0.116 | 157 | 24.9 | 55.1 |  |
| jonbuf_bias | MPW | 11.43 | 0.400 | 0.364 | 0.400 | 0.125 | 276 | 19.6 | 101.6 |  |
| jonbuf_bias | MN5 | 11.43 | 0.346 | 0.211 | 0.670 | 0.166 | 504 | 11.6 | 84.5 |  |
| jonbuf_input | MPT | 53.08 | 0.404 | 0.367 | 0.115 | 0.125 | -10 | 18.8 | 522.2 | LOW |
| jonbuf_input | MP1 | 0.00 | 0.084 | 0.362 | 0.800 | 0.105 | 695 | 30.6 | 172.8 |  |
| jonbuf_input | MP2 | 0.00 | 0.085 | 0.362 | 0.792 | 0.105 | 687 | 30.7 | 172.9 |  |
| jonbuf_input | MSW | 53.08 | 0.415 | 0.364 | 0.808 | 0.130 | 678 | 18.1 | 346.1 |  |
| jonbuf_input | MNM | 53.08 | 0.277 | 0.254 | 0.277 | 0.123 | 154 | 20.9 | 134.1 |  |
| jonbuf_input | MNK | 19.95 | 0.277 | 0.248 | 0.637 | 0.125 | 513 | 19.1 | 37.9 |  |
| jonbuf_input | MNT | 73.40 | 0.277 | 0.254 | 0.669 | 0.123 | 546 | 19.5 | 132.3 |  |
| jonbuf_input | MN1 | 36.88 | 0.331 | 0.296 | 0.357 | 0.123 | 235 | 20.4 | 269.2 |  |
| jonbuf_input | MN2 | 36.52 | 0.331 | 0.296 | 0.361 | 0.122 | 238 | 20.5 | 268.0 |  |
| jonbuf_sum | MPS1 | 39.76 | 0.432 | 0.354 | 0.173 | 0.138 | 35 | 15.4 | 725.0 | LOW |
| jonbuf_sum | MPS2 | 39.70 | 0.432 | 0.354 | 0.170 | 0.138 | 31 | 15.4 | 725.7 | LOW |
| jonbuf_sum | MPK | 19.95 | 0.563 | 0.348 | 0.563 | 0.211 | 352 | 8.4 | 333.3 |  |
| jonbuf_sum | MPK1 | 36.78 | 0.563 | 0.348 | 0.173 | 0.211 | -37 | 7.7 | 743.7 | LOW |
| jonbuf_sum | MPK2 | 36.60 | 0.563 | 0.348 | 0.170 | 0.211 | -41 | 7.7 | 748.6 | LOW |
| jonbuf_sum | MPC1 | 39.66 | 0.462 | 0.402 | 0.674 | 0.133 | 541 | 17.3 | 244.2 |  |
| jonbuf_sum | MPC2 | 39.77 | 0.465 | 0.401 | 0.288 | 0.134 | 154 | 16.9 | 249.9 |  |
| jonbuf_sum | MNC1 | 39.66 | 0.280 | 0.279 | 0.068 | 0.118 | -49 | 24.7 | 228.0 | LOW |
| jonbuf_sum | MNC2 | 39.77 | 0.272 | 0.280 | 0.170 | 0.116 | 53 | 25.6 | 205.6 |  |
| jonbuf_sum | MNS1 | 39.67 | 0.353 | 0.183 | 0.285 | 0.185 | 100 | 10.6 | 518.7 |  |
| jonbuf_sum | MNS2 | 39.78 | 0.353 | 0.183 | 0.293 | 0.185 | 108 | 10.5 | 518.6 |  |
| jonbuf_out | MPO | 490.05 | 0.458 | 0.378 | 0.199 | 0.145 | 55 | 15.0 | 969.9 |  |
| jonbuf_out | MNO | 289.73 | 0.463 | 0.382 | 1.001 | 0.149 | 852 | 12.2 | 45.8 |  |
| jonbuf_out | MBN | 32.91 | 0.325 | 0.270 | 0.279 | 0.129 | 150 | 18.7 | 197.1 |  |
| jonbuf_out | MBP | 6.86 | 0.364 | 0.364 | 0.279 | 0.115 | 165 | 23.6 | 116.3 |  |
| jonbuf_out | MBNR | 10.48 | 0.303 | 0.272 | 0.303 | 0.122 | 181 | 21.2 | 87.7 |  |
| jonbuf_out | MNOR | 10.48 | 0.484 | 0.382 | 0.484 | 0.158 | 326 | 12.4 | 2.2 |  |
| jonbuf_out | MPOR | 9.12 | 0.413 | 0.377 | 0.413 | 0.128 | 285 | 19.3 | 33.1 |  |
| jonbuf_out | MBPR | 9.12 | 0.409 | 0.364 | 0.409 | 0.128 | 282 | 18.6 | 70.5 |  |

## Summary

| Figure | Value |
| --- | --- |
| Supply current, bias included (uA) | 803.8 |
| OUT - INP (mV) | 0.63 |
| Devices under 50 mV | jonbuf_input MPT, jonbuf_sum MPS1, jonbuf_sum MPS2, jonbuf_sum MPK1, jonbuf_sum MPK2, jonbuf_sum MNC1 |
| Gate capacitance on INN, MP1, MN1 (fF) | 442.0 |
| Gate capacitance on INP, MP2, MN2 (fF) | 440.9 |
