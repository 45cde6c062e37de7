# Operating point at tt_1v20_27c, input at mid-supply (0.600 V)

Made by `python3 scripts/review.py op --corner tt_1v20_27c --vin mid` from the schematic netlists in cells/ (SHA-256 of the six files 0cfacf995393) with the kit's ngspice models (mos_tt, res_typ, cap_typ) at 27 C and VDD = 1.2 V, ngspice-45.
The testbench sources 10 uA into IBIAS, drives INP from a DC source through 1 kOhm, ties INN to OUT and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF.

PMOS voltages are magnitudes, and Cgg includes the overlap capacitance.
Devices with VDS - VDSsat under 50 mV are marked LOW.

| Block | Device | ID (uA) | VGS (V) | VT (V) | abs VDS (V) | VDSsat (V) | VDS - VDSsat (mV) | gm/ID (1/V) | Cgg (fF) | Flag |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| jonbuf_bias | MNB | 10.29 | 0.346 | 0.211 | 0.346 | 0.166 | 180 | 12.0 | 84.8 |  |
| jonbuf_bias | MFL | 0.29 | 1.200 | 0.349 | 0.854 | 0.664 | 190 | 2.2 | 24.2 |  |
| jonbuf_bias | MN1 | 11.80 | 0.346 | 0.211 | 0.796 | 0.166 | 630 | 11.5 | 84.4 |  |
| jonbuf_bias | MN2 | 11.57 | 0.346 | 0.211 | 0.717 | 0.166 | 551 | 11.6 | 84.4 |  |
| jonbuf_bias | MN3 | 10.86 | 0.346 | 0.211 | 0.498 | 0.166 | 333 | 11.8 | 84.6 |  |
| jonbuf_bias | MN4 | 9.12 | 0.346 | 0.213 | 0.378 | 0.165 | 213 | 12.1 | 76.0 |  |
| jonbuf_bias | MPT | 11.80 | 0.404 | 0.366 | 0.404 | 0.125 | 279 | 19.4 | 103.4 |  |
| jonbuf_bias | MPF | 11.57 | 0.483 | 0.354 | 0.483 | 0.162 | 321 | 12.1 | 112.1 |  |
| jonbuf_bias | MP4 | 11.70 | 0.483 | 0.354 | 0.613 | 0.162 | 451 | 12.1 | 111.9 |  |
| jonbuf_bias | MP6 | 10.33 | 0.483 | 0.354 | 0.415 | 0.162 | 252 | 12.0 | 100.3 |  |
| jonbuf_bias | MPCR | 10.86 | 0.478 | 0.410 | 0.478 | 0.136 | 342 | 16.6 | 65.1 |  |
| jonbuf_bias | MNCR | 11.70 | 0.300 | 0.279 | 0.300 | 0.122 | 178 | 21.5 | 34.6 |  |
| jonbuf_bias | MPW | 11.43 | 0.400 | 0.364 | 0.400 | 0.125 | 276 | 19.6 | 101.6 |  |
| jonbuf_bias | MN5 | 11.43 | 0.346 | 0.211 | 0.670 | 0.166 | 504 | 11.6 | 84.5 |  |
| jonbuf_input | MPT | 56.43 | 0.404 | 0.366 | 0.220 | 0.125 | 95 | 19.2 | 509.2 |  |
| jonbuf_input | MP1 | 26.00 | 0.380 | 0.364 | 0.699 | 0.119 | 580 | 22.1 | 305.4 |  |
| jonbuf_input | MP2 | 26.12 | 0.380 | 0.364 | 0.695 | 0.119 | 576 | 22.1 | 305.7 |  |
| jonbuf_input | MSW | 4.31 | 0.310 | 0.363 | 0.795 | 0.107 | 688 | 29.1 | 213.1 |  |
| jonbuf_input | MNM | 4.31 | 0.185 | 0.254 | 0.185 | 0.112 | 73 | 29.5 | 84.2 |  |
| jonbuf_input | MNK | 2.38 | 0.185 | 0.248 | 0.806 | 0.112 | 694 | 28.8 | 24.8 |  |
| jonbuf_input | MNT | 5.75 | 0.185 | 0.254 | 0.401 | 0.112 | 289 | 29.3 | 83.5 |  |
| jonbuf_input | MN1 | 2.88 | 0.199 | 0.272 | 0.573 | 0.109 | 463 | 30.8 | 127.9 |  |
| jonbuf_input | MN2 | 2.87 | 0.199 | 0.272 | 0.577 | 0.109 | 468 | 30.8 | 127.8 |  |
| jonbuf_sum | MPS1 | 40.26 | 0.483 | 0.354 | 0.226 | 0.163 | 64 | 12.0 | 397.5 |  |
| jonbuf_sum | MPS2 | 40.20 | 0.483 | 0.354 | 0.222 | 0.163 | 59 | 12.0 | 397.9 |  |
| jonbuf_sum | MPK | 2.38 | 0.394 | 0.348 | 0.394 | 0.125 | 269 | 18.8 | 251.9 |  |
| jonbuf_sum | MPK1 | 4.68 | 0.394 | 0.348 | 0.226 | 0.125 | 102 | 18.7 | 503.0 |  |
| jonbuf_sum | MPK2 | 4.67 | 0.394 | 0.348 | 0.222 | 0.125 | 97 | 18.7 | 503.0 |  |
| jonbuf_sum | MPC1 | 42.05 | 0.475 | 0.410 | 0.563 | 0.135 | 428 | 16.9 | 247.8 |  |
| jonbuf_sum | MPC2 | 42.01 | 0.480 | 0.410 | 0.194 | 0.137 | 57 | 16.3 | 255.6 |  |
| jonbuf_sum | MNC1 | 42.05 | 0.305 | 0.279 | 0.129 | 0.123 | 6 | 21.9 | 129.8 | LOW |
| jonbuf_sum | MNC2 | 42.01 | 0.301 | 0.279 | 0.190 | 0.122 | 68 | 22.0 | 125.7 |  |
| jonbuf_sum | MNS1 | 68.05 | 0.411 | 0.183 | 0.281 | 0.219 | 62 | 8.4 | 552.7 |  |
| jonbuf_sum | MNS2 | 68.13 | 0.411 | 0.183 | 0.285 | 0.219 | 66 | 8.4 | 552.3 |  |
| jonbuf_out | MPO | 272.55 | 0.416 | 0.376 | 0.600 | 0.129 | 470 | 19.0 | 857.7 |  |
| jonbuf_out | MNO | 272.44 | 0.475 | 0.382 | 0.600 | 0.154 | 446 | 12.6 | 48.0 |  |
| jonbuf_out | MBN | 25.10 | 0.310 | 0.271 | 0.309 | 0.124 | 185 | 20.2 | 181.1 |  |
| jonbuf_out | MBP | 16.90 | 0.407 | 0.364 | 0.309 | 0.127 | 183 | 18.9 | 138.1 |  |
| jonbuf_out | MBNR | 10.33 | 0.302 | 0.272 | 0.302 | 0.122 | 180 | 21.2 | 87.3 |  |
| jonbuf_out | MNOR | 10.33 | 0.483 | 0.382 | 0.483 | 0.157 | 326 | 12.5 | 2.2 |  |
| jonbuf_out | MPOR | 9.12 | 0.413 | 0.377 | 0.413 | 0.128 | 285 | 19.3 | 33.1 |  |
| jonbuf_out | MBPR | 9.12 | 0.409 | 0.364 | 0.409 | 0.128 | 282 | 18.6 | 70.5 |  |

## Summary

| Figure | Value |
| --- | --- |
| Supply current, bias included (uA) | 508.3 |
| OUT - INP (mV) | 0.23 |
| Devices under 50 mV | jonbuf_sum MNC1 |
| Gate capacitance on INN, MP1, MN1 (fF) | 433.3 |
| Gate capacitance on INP, MP2, MN2 (fF) | 433.5 |
