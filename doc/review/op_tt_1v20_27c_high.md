# Operating point at tt_1v20_27c, input at VDD - 0.2 V (1.000 V)

Made by `python3 scripts/review.py op --corner tt_1v20_27c --vin high` from the schematic netlists in cells/ (SHA-256 of the six files 7c2cc68aa8b4) with the kit's ngspice models (mos_tt, res_typ, cap_typ) at 27 C and VDD = 1.2 V, ngspice-45.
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
| jonbuf_input | MP1 | 0.00 | 0.084 | 0.362 | 0.795 | 0.105 | 690 | 30.7 | 172.9 |  |
| jonbuf_input | MP2 | 0.00 | 0.085 | 0.362 | 0.793 | 0.105 | 689 | 30.7 | 172.9 |  |
| jonbuf_input | MSW | 53.08 | 0.415 | 0.364 | 0.808 | 0.130 | 678 | 18.1 | 346.1 |  |
| jonbuf_input | MNM | 53.08 | 0.277 | 0.254 | 0.277 | 0.123 | 154 | 20.9 | 134.1 |  |
| jonbuf_input | MNK | 20.73 | 0.277 | 0.248 | 0.699 | 0.125 | 574 | 18.9 | 37.9 |  |
| jonbuf_input | MNT | 73.40 | 0.277 | 0.254 | 0.669 | 0.123 | 546 | 19.5 | 132.3 |  |
| jonbuf_input | MN1 | 36.79 | 0.331 | 0.296 | 0.360 | 0.123 | 238 | 20.4 | 268.7 |  |
| jonbuf_input | MN2 | 36.61 | 0.331 | 0.296 | 0.363 | 0.122 | 241 | 20.5 | 268.1 |  |
| jonbuf_sum | MPS1 | 39.71 | 0.432 | 0.354 | 0.170 | 0.138 | 32 | 15.4 | 725.6 | LOW |
| jonbuf_sum | MPS2 | 39.66 | 0.432 | 0.354 | 0.167 | 0.138 | 29 | 15.4 | 726.3 | LOW |
| jonbuf_sum | MPK | 20.73 | 0.501 | 0.354 | 0.501 | 0.172 | 329 | 11.1 | 161.7 |  |
| jonbuf_sum | MPK1 | 38.64 | 0.501 | 0.354 | 0.170 | 0.172 | -2 | 10.8 | 337.5 | LOW |
| jonbuf_sum | MPK2 | 38.55 | 0.501 | 0.354 | 0.167 | 0.172 | -5 | 10.7 | 338.5 | LOW |
| jonbuf_sum | MPJ1 | 42.56 | 0.501 | 0.354 | 0.910 | 0.172 | 738 | 11.0 | 319.3 |  |
| jonbuf_sum | MPJ2 | 42.56 | 0.501 | 0.354 | 0.909 | 0.172 | 736 | 11.0 | 319.3 |  |
| jonbuf_sum | MPC1 | 41.56 | 0.465 | 0.401 | 0.593 | 0.134 | 459 | 17.0 | 246.9 |  |
| jonbuf_sum | MPC2 | 41.59 | 0.467 | 0.401 | 0.289 | 0.135 | 154 | 16.6 | 251.6 |  |
| jonbuf_sum | MNC1 | 41.56 | 0.275 | 0.279 | 0.146 | 0.117 | 30 | 25.3 | 210.3 | LOW |
| jonbuf_sum | MNC2 | 41.60 | 0.274 | 0.279 | 0.169 | 0.117 | 52 | 25.4 | 208.0 |  |
| jonbuf_sum | MNS1 | 84.12 | 0.437 | 0.183 | 0.290 | 0.236 | 55 | 7.7 | 565.1 |  |
| jonbuf_sum | MNS2 | 84.15 | 0.437 | 0.183 | 0.291 | 0.236 | 56 | 7.7 | 564.9 |  |
| jonbuf_out | MPO | 482.03 | 0.457 | 0.378 | 0.200 | 0.144 | 55 | 15.1 | 967.7 |  |
| jonbuf_out | MNO | 281.85 | 0.460 | 0.382 | 1.000 | 0.148 | 852 | 12.4 | 45.6 |  |
| jonbuf_out | MBN | 34.55 | 0.327 | 0.270 | 0.283 | 0.130 | 153 | 18.4 | 199.5 |  |
| jonbuf_out | MBP | 7.05 | 0.365 | 0.364 | 0.283 | 0.115 | 168 | 23.5 | 116.9 |  |
| jonbuf_out | MBNR | 10.48 | 0.303 | 0.272 | 0.303 | 0.122 | 181 | 21.2 | 87.7 |  |
| jonbuf_out | MNOR | 10.48 | 0.484 | 0.382 | 0.484 | 0.158 | 326 | 12.4 | 2.2 |  |
| jonbuf_out | MPOR | 9.12 | 0.413 | 0.377 | 0.413 | 0.128 | 285 | 19.3 | 33.1 |  |
| jonbuf_out | MBPR | 9.12 | 0.409 | 0.364 | 0.409 | 0.128 | 282 | 18.6 | 70.5 |  |

## Summary

| Figure | Value |
| --- | --- |
| Supply current, bias included (uA) | 885.4 |
| OUT - INP (mV) | 0.36 |
| Devices under 50 mV | jonbuf_input MPT, jonbuf_sum MPS1, jonbuf_sum MPS2, jonbuf_sum MPK1, jonbuf_sum MPK2, jonbuf_sum MNC1 |
| Gate capacitance on INN, MP1, MN1 (fF) | 441.6 |
| Gate capacitance on INP, MP2, MN2 (fF) | 440.9 |
