# Operating point at tt_1v20_27c, input at mid-supply (0.600 V)

Made by `python3 scripts/review.py op --corner tt_1v20_27c --vin mid` from the schematic netlists in cells/ (SHA-256 of the six files 7c2cc68aa8b4) with the kit's ngspice models (mos_tt, res_typ, cap_typ) at 27 C and VDD = 1.2 V, ngspice-45.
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
| jonbuf_input | MPT | 56.43 | 0.404 | 0.366 | 0.220 | 0.125 | 95 | 19.2 | 509.2 |  |
| jonbuf_input | MP1 | 26.00 | 0.380 | 0.364 | 0.691 | 0.119 | 572 | 22.1 | 305.5 |  |
| jonbuf_input | MP2 | 26.12 | 0.380 | 0.364 | 0.688 | 0.119 | 569 | 22.0 | 305.8 |  |
| jonbuf_input | MSW | 4.31 | 0.310 | 0.363 | 0.795 | 0.107 | 688 | 29.1 | 213.1 |  |
| jonbuf_input | MNM | 4.31 | 0.185 | 0.254 | 0.185 | 0.112 | 73 | 29.5 | 84.2 |  |
| jonbuf_input | MNK | 2.42 | 0.185 | 0.248 | 0.833 | 0.112 | 721 | 28.8 | 24.7 |  |
| jonbuf_input | MNT | 5.76 | 0.185 | 0.254 | 0.402 | 0.112 | 291 | 29.3 | 83.5 |  |
| jonbuf_input | MN1 | 2.89 | 0.198 | 0.272 | 0.627 | 0.109 | 518 | 30.8 | 126.9 |  |
| jonbuf_input | MN2 | 2.87 | 0.198 | 0.272 | 0.631 | 0.109 | 521 | 30.8 | 126.8 |  |
| jonbuf_sum | MPS1 | 39.71 | 0.432 | 0.354 | 0.171 | 0.138 | 32 | 15.4 | 725.6 | LOW |
| jonbuf_sum | MPS2 | 39.65 | 0.432 | 0.354 | 0.167 | 0.138 | 29 | 15.4 | 726.4 | LOW |
| jonbuf_sum | MPK | 2.42 | 0.367 | 0.353 | 0.367 | 0.116 | 251 | 22.4 | 113.7 |  |
| jonbuf_sum | MPK1 | 4.69 | 0.367 | 0.353 | 0.171 | 0.116 | 55 | 22.2 | 226.8 |  |
| jonbuf_sum | MPK2 | 4.69 | 0.367 | 0.353 | 0.167 | 0.116 | 51 | 22.2 | 226.9 |  |
| jonbuf_sum | MPJ1 | 5.02 | 0.367 | 0.353 | 0.911 | 0.116 | 795 | 22.6 | 223.2 |  |
| jonbuf_sum | MPJ2 | 5.01 | 0.367 | 0.353 | 0.908 | 0.116 | 792 | 22.6 | 223.2 |  |
| jonbuf_sum | MPC1 | 41.52 | 0.464 | 0.401 | 0.611 | 0.134 | 477 | 17.0 | 246.6 |  |
| jonbuf_sum | MPC2 | 41.46 | 0.468 | 0.401 | 0.250 | 0.136 | 114 | 16.5 | 252.6 |  |
| jonbuf_sum | MNC1 | 41.52 | 0.276 | 0.279 | 0.129 | 0.117 | 12 | 25.3 | 212.5 | LOW |
| jonbuf_sum | MNC2 | 41.46 | 0.273 | 0.280 | 0.184 | 0.116 | 68 | 25.4 | 206.4 |  |
| jonbuf_sum | MNS1 | 72.53 | 0.418 | 0.183 | 0.289 | 0.224 | 66 | 8.2 | 555.7 |  |
| jonbuf_sum | MNS2 | 72.60 | 0.418 | 0.183 | 0.292 | 0.224 | 69 | 8.2 | 555.4 |  |
| jonbuf_out | MPO | 278.95 | 0.417 | 0.376 | 0.600 | 0.130 | 470 | 18.9 | 860.7 |  |
| jonbuf_out | MNO | 278.83 | 0.477 | 0.382 | 0.600 | 0.155 | 446 | 12.5 | 48.1 |  |
| jonbuf_out | MBN | 24.96 | 0.310 | 0.271 | 0.306 | 0.124 | 182 | 20.2 | 181.0 |  |
| jonbuf_out | MBP | 16.51 | 0.405 | 0.364 | 0.306 | 0.126 | 180 | 19.0 | 137.6 |  |
| jonbuf_out | MBNR | 10.48 | 0.303 | 0.272 | 0.303 | 0.122 | 181 | 21.2 | 87.7 |  |
| jonbuf_out | MNOR | 10.48 | 0.484 | 0.382 | 0.484 | 0.158 | 326 | 12.4 | 2.2 |  |
| jonbuf_out | MPOR | 9.12 | 0.413 | 0.377 | 0.413 | 0.128 | 285 | 19.3 | 33.1 |  |
| jonbuf_out | MBPR | 9.12 | 0.409 | 0.364 | 0.409 | 0.128 | 282 | 18.6 | 70.5 |  |

## Summary

| Figure | Value |
| --- | --- |
| Supply current, bias included (uA) | 524.4 |
| OUT - INP (mV) | 0.23 |
| Devices under 50 mV | jonbuf_sum MPS1, jonbuf_sum MPS2, jonbuf_sum MNC1 |
| Gate capacitance on INN, MP1, MN1 (fF) | 432.4 |
| Gate capacitance on INP, MP2, MN2 (fF) | 432.6 |
