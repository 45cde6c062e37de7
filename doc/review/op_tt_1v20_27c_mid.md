# Operating point at tt_1v20_27c, input at mid-supply (0.600 V)

Made by `python3 scripts/review.py op --corner tt_1v20_27c --vin mid` from the schematic netlists in cells/ (SHA-256 of the six files f0202f5cb0e1) with the kit's ngspice models (mos_tt, res_typ, cap_typ) at 27 C and VDD = 1.2 V, ngspice-45.
The testbench sources 10 uA into IBIAS, drives INP from a DC source through 1 kOhm, ties INN to OUT and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF.

PMOS voltages are magnitudes, and Cgg includes the overlap capacitance.
Devices with VDS - VDSsat under 50 mV are marked LOW.

| Block | Device | ID (uA) | VGS (V) | VT (V) | abs VDS (V) | VDSsat (V) | VDS - VDSsat (mV) | gm/ID (1/V) | Cgg (fF) | Flag |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| jonbuf_bias | MNB | 10.29 | 0.346 | 0.211 | 0.346 | 0.166 | 180 | 12.0 | 84.8 |  |
| jonbuf_bias | MFL | 0.29 | 1.200 | 0.349 | 0.854 | 0.664 | 190 | 2.2 | 24.2 |  |
| jonbuf_bias | MN1 | 11.80 | 0.346 | 0.211 | 0.796 | 0.166 | 630 | 11.5 | 84.4 |  |
| jonbuf_bias | MN2 | 11.57 | 0.346 | 0.211 | 0.717 | 0.166 | 551 | 11.6 | 84.4 |  |
| jonbuf_bias | MN3 | 10.85 | 0.346 | 0.211 | 0.495 | 0.166 | 329 | 11.8 | 84.6 |  |
| jonbuf_bias | MN4 | 9.12 | 0.346 | 0.213 | 0.378 | 0.165 | 213 | 12.1 | 76.0 |  |
| jonbuf_bias | MPT | 11.80 | 0.404 | 0.366 | 0.404 | 0.125 | 279 | 19.4 | 103.4 |  |
| jonbuf_bias | MPF | 11.57 | 0.483 | 0.354 | 0.483 | 0.162 | 321 | 12.1 | 112.1 |  |
| jonbuf_bias | MPC | 10.85 | 0.705 | 0.353 | 0.705 | 0.301 | 404 | 5.4 | 18.0 |  |
| jonbuf_bias | MP4 | 11.69 | 0.483 | 0.354 | 0.605 | 0.162 | 442 | 12.1 | 111.9 |  |
| jonbuf_bias | MP6 | 10.33 | 0.483 | 0.354 | 0.415 | 0.162 | 252 | 12.0 | 100.3 |  |
| jonbuf_bias | MNC | 11.69 | 0.595 | 0.253 | 0.595 | 0.293 | 302 | 5.7 | 5.5 |  |
| jonbuf_bias | MPW | 11.43 | 0.400 | 0.364 | 0.400 | 0.125 | 276 | 19.6 | 101.6 |  |
| jonbuf_bias | MN5 | 11.43 | 0.346 | 0.211 | 0.670 | 0.166 | 504 | 11.6 | 84.5 |  |
| jonbuf_input | MPT | 56.43 | 0.404 | 0.366 | 0.220 | 0.125 | 95 | 19.2 | 509.2 |  |
| jonbuf_input | MP1 | 26.00 | 0.380 | 0.364 | 0.707 | 0.119 | 589 | 22.1 | 305.2 |  |
| jonbuf_input | MP2 | 26.13 | 0.380 | 0.364 | 0.706 | 0.119 | 588 | 22.1 | 305.6 |  |
| jonbuf_input | MSW | 4.30 | 0.310 | 0.363 | 0.795 | 0.107 | 688 | 29.1 | 213.1 |  |
| jonbuf_input | MNM | 4.30 | 0.185 | 0.254 | 0.185 | 0.112 | 73 | 29.5 | 84.2 |  |
| jonbuf_input | MNK | 2.37 | 0.185 | 0.248 | 0.806 | 0.112 | 694 | 28.8 | 24.8 |  |
| jonbuf_input | MNT | 5.75 | 0.185 | 0.254 | 0.402 | 0.112 | 290 | 29.3 | 83.5 |  |
| jonbuf_input | MN1 | 2.88 | 0.199 | 0.272 | 0.594 | 0.109 | 484 | 30.8 | 127.5 |  |
| jonbuf_input | MN2 | 2.87 | 0.198 | 0.272 | 0.598 | 0.109 | 489 | 30.8 | 127.4 |  |
| jonbuf_sum | MPS1 | 63.96 | 0.483 | 0.354 | 0.205 | 0.163 | 42 | 11.9 | 638.3 | LOW |
| jonbuf_sum | MPS2 | 63.84 | 0.483 | 0.354 | 0.200 | 0.163 | 38 | 11.9 | 639.3 | LOW |
| jonbuf_sum | MPK | 2.37 | 0.394 | 0.348 | 0.394 | 0.125 | 269 | 18.8 | 251.8 |  |
| jonbuf_sum | MPK1 | 4.66 | 0.394 | 0.348 | 0.205 | 0.125 | 80 | 18.7 | 503.2 |  |
| jonbuf_sum | MPK2 | 4.65 | 0.394 | 0.348 | 0.200 | 0.125 | 76 | 18.7 | 503.3 |  |
| jonbuf_sum | MPC1 | 65.74 | 0.500 | 0.407 | 0.546 | 0.147 | 399 | 14.4 | 264.0 |  |
| jonbuf_sum | MPC2 | 65.63 | 0.505 | 0.406 | 0.208 | 0.150 | 58 | 13.9 | 272.0 |  |
| jonbuf_sum | MNC1 | 65.74 | 0.323 | 0.278 | 0.176 | 0.128 | 48 | 19.7 | 140.9 | LOW |
| jonbuf_sum | MNC2 | 65.63 | 0.322 | 0.278 | 0.189 | 0.128 | 62 | 19.7 | 140.1 |  |
| jonbuf_sum | MNS1 | 91.73 | 0.449 | 0.183 | 0.273 | 0.243 | 29 | 7.3 | 576.7 | LOW |
| jonbuf_sum | MNS2 | 91.76 | 0.449 | 0.183 | 0.274 | 0.243 | 30 | 7.3 | 576.4 | LOW |
| jonbuf_out | MPO | 234.07 | 0.408 | 0.376 | 0.600 | 0.127 | 473 | 19.9 | 838.4 |  |
| jonbuf_out | MNO | 233.95 | 0.463 | 0.382 | 0.600 | 0.149 | 451 | 13.2 | 47.1 |  |
| jonbuf_out | MBN | 41.10 | 0.322 | 0.270 | 0.329 | 0.128 | 201 | 18.7 | 242.3 |  |
| jonbuf_out | MBP | 24.53 | 0.414 | 0.364 | 0.329 | 0.129 | 200 | 18.1 | 176.3 |  |
| jonbuf_out | MBNR | 10.33 | 0.302 | 0.272 | 0.302 | 0.122 | 180 | 21.2 | 87.3 |  |
| jonbuf_out | MNOR | 10.33 | 0.483 | 0.382 | 0.483 | 0.157 | 326 | 12.5 | 2.2 |  |
| jonbuf_out | MPOR | 9.12 | 0.413 | 0.377 | 0.413 | 0.128 | 285 | 19.3 | 33.1 |  |
| jonbuf_out | MBPR | 9.12 | 0.409 | 0.364 | 0.409 | 0.128 | 282 | 18.6 | 70.5 |  |

## Summary

| Figure | Value |
| --- | --- |
| Supply current, bias included (uA) | 517.1 |
| OUT - INP (mV) | 0.24 |
| Devices under 50 mV | jonbuf_sum MPS1, jonbuf_sum MPS2, jonbuf_sum MNC1, jonbuf_sum MNS1, jonbuf_sum MNS2 |
| Gate capacitance on INN, MP1, MN1 (fF) | 432.7 |
| Gate capacitance on INP, MP2, MN2 (fF) | 432.9 |
