# Operating point at tt_1v20_27c, input at 0.2 V

Made by `python3 scripts/review.py op --corner tt_1v20_27c --vin low` from the schematic netlists in cells/ (SHA-256 of the six files f0202f5cb0e1) with the kit's ngspice models (mos_tt, res_typ, cap_typ) at 27 C and VDD = 1.2 V, ngspice-45.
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
| jonbuf_input | MPT | 60.79 | 0.404 | 0.366 | 0.610 | 0.125 | 485 | 19.5 | 501.9 |  |
| jonbuf_input | MP1 | 30.27 | 0.390 | 0.364 | 0.316 | 0.121 | 195 | 20.7 | 321.8 |  |
| jonbuf_input | MP2 | 30.52 | 0.390 | 0.364 | 0.313 | 0.121 | 192 | 20.7 | 322.4 |  |
| jonbuf_input | MSW | 0.00 | 0.080 | 0.362 | 0.590 | 0.105 | 485 | 27.5 | 179.6 |  |
| jonbuf_input | MNM | 0.00 | 0.000 | 0.254 | 0.000 | 0.110 | -110 | 30.7 | 76.4 | LOW |
| jonbuf_input | MNK | 0.01 | 0.000 | 0.248 | 1.007 | 0.110 | 897 | 31.3 | 22.1 |  |
| jonbuf_input | MNT | 0.02 | 0.000 | 0.254 | 0.212 | 0.110 | 102 | 30.8 | 75.7 |  |
| jonbuf_input | MN1 | 0.01 | -0.012 | 0.253 | 0.781 | 0.109 | 673 | 32.0 | 116.3 |  |
| jonbuf_input | MN2 | 0.01 | -0.012 | 0.253 | 0.788 | 0.109 | 679 | 32.0 | 116.3 |  |
| jonbuf_sum | MPS1 | 64.00 | 0.483 | 0.354 | 0.206 | 0.163 | 44 | 11.9 | 638.0 | LOW |
| jonbuf_sum | MPS2 | 63.85 | 0.483 | 0.354 | 0.200 | 0.163 | 38 | 11.9 | 639.3 | LOW |
| jonbuf_sum | MPK | 0.01 | 0.193 | 0.347 | 0.193 | 0.102 | 91 | 31.8 | 102.2 |  |
| jonbuf_sum | MPK1 | 0.02 | 0.193 | 0.347 | 0.206 | 0.102 | 105 | 31.8 | 202.4 |  |
| jonbuf_sum | MPK2 | 0.02 | 0.193 | 0.347 | 0.200 | 0.102 | 99 | 31.8 | 202.4 |  |
| jonbuf_sum | MPC1 | 64.01 | 0.499 | 0.407 | 0.541 | 0.146 | 395 | 14.5 | 263.2 |  |
| jonbuf_sum | MPC2 | 63.86 | 0.505 | 0.406 | 0.164 | 0.149 | 14 | 13.8 | 276.1 | LOW |
| jonbuf_sum | MNC1 | 64.01 | 0.321 | 0.278 | 0.178 | 0.128 | 51 | 19.8 | 139.9 |  |
| jonbuf_sum | MNC2 | 63.86 | 0.318 | 0.278 | 0.230 | 0.127 | 104 | 19.9 | 137.1 |  |
| jonbuf_sum | MNS1 | 94.28 | 0.453 | 0.183 | 0.274 | 0.246 | 28 | 7.3 | 578.6 | LOW |
| jonbuf_sum | MNS2 | 94.38 | 0.453 | 0.183 | 0.277 | 0.246 | 31 | 7.3 | 577.5 | LOW |
| jonbuf_out | MPO | 94.35 | 0.364 | 0.375 | 1.000 | 0.117 | 883 | 24.9 | 703.9 |  |
| jonbuf_out | MNO | 294.14 | 0.507 | 0.382 | 0.200 | 0.169 | 32 | 12.0 | 53.0 | LOW |
| jonbuf_out | MBN | 14.44 | 0.278 | 0.274 | 0.328 | 0.116 | 212 | 24.3 | 174.2 |  |
| jonbuf_out | MBP | 49.42 | 0.458 | 0.365 | 0.328 | 0.147 | 181 | 14.3 | 195.4 |  |
| jonbuf_out | MBNR | 10.33 | 0.302 | 0.272 | 0.302 | 0.122 | 180 | 21.2 | 87.3 |  |
| jonbuf_out | MNOR | 10.33 | 0.483 | 0.382 | 0.483 | 0.157 | 326 | 12.5 | 2.2 |  |
| jonbuf_out | MPOR | 9.12 | 0.413 | 0.377 | 0.413 | 0.128 | 285 | 19.3 | 33.1 |  |
| jonbuf_out | MBPR | 9.12 | 0.409 | 0.364 | 0.409 | 0.128 | 282 | 18.6 | 70.5 |  |

## Summary

| Figure | Value |
| --- | --- |
| Supply current, bias included (uA) | 370.1 |
| OUT - INP (mV) | 0.42 |
| Devices under 50 mV | jonbuf_input MNM, jonbuf_sum MPS1, jonbuf_sum MPS2, jonbuf_sum MPC2, jonbuf_sum MNS1, jonbuf_sum MNS2, jonbuf_out MNO |
| Gate capacitance on INN, MP1, MN1 (fF) | 438.1 |
| Gate capacitance on INP, MP2, MN2 (fF) | 438.7 |
