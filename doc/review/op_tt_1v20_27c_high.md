# Operating point at tt_1v20_27c, input at VDD - 0.2 V (1.000 V)

Made by `python3 scripts/review.py op --corner tt_1v20_27c --vin high` from the schematic netlists in cells/ (SHA-256 of the six files 0cfacf995393) with the kit's ngspice models (mos_tt, res_typ, cap_typ) at 27 C and VDD = 1.2 V, ngspice-45.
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
| jonbuf_input | MPT | 53.08 | 0.404 | 0.367 | 0.115 | 0.125 | -10 | 18.8 | 522.2 | LOW |
| jonbuf_input | MP1 | 0.00 | 0.084 | 0.362 | 0.808 | 0.105 | 703 | 30.7 | 172.7 |  |
| jonbuf_input | MP2 | 0.00 | 0.085 | 0.362 | 0.801 | 0.105 | 696 | 30.7 | 172.8 |  |
| jonbuf_input | MSW | 53.08 | 0.415 | 0.364 | 0.808 | 0.130 | 678 | 18.1 | 346.1 |  |
| jonbuf_input | MNM | 53.08 | 0.277 | 0.254 | 0.277 | 0.123 | 154 | 20.9 | 134.1 |  |
| jonbuf_input | MNK | 19.95 | 0.277 | 0.248 | 0.637 | 0.125 | 513 | 19.1 | 37.9 |  |
| jonbuf_input | MNT | 73.29 | 0.277 | 0.254 | 0.667 | 0.123 | 544 | 19.5 | 132.3 |  |
| jonbuf_input | MN1 | 36.76 | 0.333 | 0.296 | 0.306 | 0.123 | 183 | 20.5 | 273.5 |  |
| jonbuf_input | MN2 | 36.54 | 0.333 | 0.296 | 0.310 | 0.123 | 187 | 20.5 | 272.6 |  |
| jonbuf_sum | MPS1 | 40.26 | 0.483 | 0.354 | 0.227 | 0.163 | 64 | 12.0 | 397.5 |  |
| jonbuf_sum | MPS2 | 40.21 | 0.483 | 0.354 | 0.223 | 0.163 | 60 | 12.0 | 397.8 |  |
| jonbuf_sum | MPK | 19.95 | 0.563 | 0.348 | 0.563 | 0.211 | 352 | 8.4 | 333.3 |  |
| jonbuf_sum | MPK1 | 38.41 | 0.563 | 0.348 | 0.227 | 0.211 | 16 | 8.2 | 690.5 | LOW |
| jonbuf_sum | MPK2 | 38.34 | 0.563 | 0.348 | 0.223 | 0.211 | 12 | 8.2 | 692.9 | LOW |
| jonbuf_sum | MPC1 | 41.91 | 0.475 | 0.410 | 0.614 | 0.135 | 480 | 16.9 | 247.0 |  |
| jonbuf_sum | MPC2 | 42.02 | 0.479 | 0.410 | 0.233 | 0.136 | 97 | 16.4 | 253.7 |  |
| jonbuf_sum | MNC1 | 41.91 | 0.310 | 0.278 | 0.082 | 0.124 | -43 | 21.1 | 138.8 | LOW |
| jonbuf_sum | MNC2 | 42.02 | 0.302 | 0.279 | 0.174 | 0.122 | 52 | 22.0 | 126.6 |  |
| jonbuf_sum | MNS1 | 41.92 | 0.359 | 0.183 | 0.277 | 0.188 | 89 | 10.3 | 522.6 |  |
| jonbuf_sum | MNS2 | 42.02 | 0.359 | 0.183 | 0.284 | 0.188 | 96 | 10.3 | 522.5 |  |
| jonbuf_out | MPO | 475.29 | 0.456 | 0.378 | 0.200 | 0.144 | 56 | 15.2 | 965.9 |  |
| jonbuf_out | MNO | 275.04 | 0.458 | 0.382 | 1.000 | 0.147 | 853 | 12.5 | 45.5 |  |
| jonbuf_out | MBN | 34.81 | 0.327 | 0.270 | 0.286 | 0.130 | 156 | 18.4 | 199.7 |  |
| jonbuf_out | MBP | 7.21 | 0.366 | 0.364 | 0.286 | 0.115 | 170 | 23.4 | 117.4 |  |
| jonbuf_out | MBNR | 10.33 | 0.302 | 0.272 | 0.302 | 0.122 | 180 | 21.2 | 87.3 |  |
| jonbuf_out | MNOR | 10.33 | 0.483 | 0.382 | 0.483 | 0.157 | 326 | 12.5 | 2.2 |  |
| jonbuf_out | MPOR | 9.12 | 0.413 | 0.377 | 0.413 | 0.128 | 285 | 19.3 | 33.1 |  |
| jonbuf_out | MBPR | 9.12 | 0.409 | 0.364 | 0.409 | 0.128 | 282 | 18.6 | 70.5 |  |

## Summary

| Figure | Value |
| --- | --- |
| Supply current, bias included (uA) | 792.6 |
| OUT - INP (mV) | 0.49 |
| Devices under 50 mV | jonbuf_input MPT, jonbuf_sum MPK1, jonbuf_sum MPK2, jonbuf_sum MNC1 |
| Gate capacitance on INN, MP1, MN1 (fF) | 446.2 |
| Gate capacitance on INP, MP2, MN2 (fF) | 445.4 |
