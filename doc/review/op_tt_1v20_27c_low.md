# Operating point at tt_1v20_27c, input at 0.2 V

Made by `python3 scripts/review.py op --corner tt_1v20_27c --vin low` from the schematic netlists in cells/ (SHA-256 of the six files 0cfacf995393) with the kit's ngspice models (mos_tt, res_typ, cap_typ) at 27 C and VDD = 1.2 V, ngspice-45.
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
| jonbuf_input | MPT | 60.79 | 0.404 | 0.366 | 0.610 | 0.125 | 485 | 19.5 | 501.9 |  |
| jonbuf_input | MP1 | 30.30 | 0.390 | 0.364 | 0.307 | 0.121 | 185 | 20.7 | 322.1 |  |
| jonbuf_input | MP2 | 30.49 | 0.390 | 0.364 | 0.301 | 0.121 | 180 | 20.7 | 322.6 |  |
| jonbuf_input | MSW | 0.00 | 0.080 | 0.362 | 0.590 | 0.105 | 485 | 27.5 | 179.6 |  |
| jonbuf_input | MNM | 0.00 | 0.000 | 0.254 | 0.000 | 0.110 | -110 | 30.7 | 76.4 | LOW |
| jonbuf_input | MNK | 0.01 | 0.000 | 0.248 | 1.007 | 0.110 | 897 | 31.3 | 22.1 |  |
| jonbuf_input | MNT | 0.02 | 0.000 | 0.254 | 0.212 | 0.110 | 101 | 30.8 | 75.7 |  |
| jonbuf_input | MN1 | 0.01 | -0.011 | 0.253 | 0.760 | 0.109 | 651 | 32.0 | 116.4 |  |
| jonbuf_input | MN2 | 0.01 | -0.012 | 0.253 | 0.765 | 0.109 | 657 | 32.0 | 116.4 |  |
| jonbuf_sum | MPS1 | 40.28 | 0.483 | 0.354 | 0.228 | 0.163 | 66 | 12.0 | 397.4 |  |
| jonbuf_sum | MPS2 | 40.22 | 0.483 | 0.354 | 0.223 | 0.163 | 61 | 12.0 | 397.8 |  |
| jonbuf_sum | MPK | 0.01 | 0.193 | 0.347 | 0.193 | 0.102 | 91 | 31.8 | 102.2 |  |
| jonbuf_sum | MPK1 | 0.02 | 0.193 | 0.347 | 0.228 | 0.102 | 127 | 31.8 | 202.3 |  |
| jonbuf_sum | MPK2 | 0.02 | 0.193 | 0.347 | 0.223 | 0.102 | 121 | 31.8 | 202.4 |  |
| jonbuf_sum | MPC1 | 40.29 | 0.473 | 0.410 | 0.557 | 0.134 | 423 | 17.1 | 246.2 |  |
| jonbuf_sum | MPC2 | 40.23 | 0.478 | 0.410 | 0.155 | 0.136 | 19 | 16.3 | 257.4 | LOW |
| jonbuf_sum | MNC1 | 40.29 | 0.303 | 0.279 | 0.132 | 0.123 | 9 | 22.1 | 128.2 | LOW |
| jonbuf_sum | MNC2 | 40.23 | 0.298 | 0.279 | 0.229 | 0.121 | 108 | 22.3 | 122.4 |  |
| jonbuf_sum | MNS1 | 70.60 | 0.415 | 0.183 | 0.283 | 0.222 | 62 | 8.3 | 554.7 |  |
| jonbuf_sum | MNS2 | 70.72 | 0.415 | 0.183 | 0.289 | 0.222 | 67 | 8.3 | 554.2 |  |
| jonbuf_out | MPO | 132.97 | 0.378 | 0.375 | 1.000 | 0.119 | 880 | 23.3 | 745.4 |  |
| jonbuf_out | MNO | 332.80 | 0.518 | 0.382 | 0.200 | 0.174 | 27 | 11.5 | 53.8 | LOW |
| jonbuf_out | MBN | 8.40 | 0.267 | 0.275 | 0.304 | 0.114 | 189 | 25.9 | 127.3 |  |
| jonbuf_out | MBP | 31.83 | 0.444 | 0.364 | 0.304 | 0.141 | 163 | 15.4 | 152.6 |  |
| jonbuf_out | MBNR | 10.33 | 0.302 | 0.272 | 0.302 | 0.122 | 180 | 21.2 | 87.3 |  |
| jonbuf_out | MNOR | 10.33 | 0.483 | 0.382 | 0.483 | 0.157 | 326 | 12.5 | 2.2 |  |
| jonbuf_out | MPOR | 9.12 | 0.413 | 0.377 | 0.413 | 0.128 | 285 | 19.3 | 33.1 |  |
| jonbuf_out | MBPR | 9.12 | 0.409 | 0.364 | 0.409 | 0.128 | 282 | 18.6 | 70.5 |  |

## Summary

| Figure | Value |
| --- | --- |
| Supply current, bias included (uA) | 361.4 |
| OUT - INP (mV) | 0.35 |
| Devices under 50 mV | jonbuf_input MNM, jonbuf_sum MPC2, jonbuf_sum MNC1, jonbuf_out MNO |
| Gate capacitance on INN, MP1, MN1 (fF) | 438.5 |
| Gate capacitance on INP, MP2, MN2 (fF) | 439.0 |
