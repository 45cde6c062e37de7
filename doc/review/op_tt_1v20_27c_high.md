# Operating point at tt_1v20_27c, input at VDD - 0.2 V (1.000 V)

Made by `python3 scripts/review.py op --corner tt_1v20_27c --vin high` from the schematic netlists in cells/ (SHA-256 of the six files f0202f5cb0e1) with the kit's ngspice models (mos_tt, res_typ, cap_typ) at 27 C and VDD = 1.2 V, ngspice-45.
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
| jonbuf_input | MPT | 53.08 | 0.404 | 0.367 | 0.115 | 0.125 | -10 | 18.8 | 522.2 | LOW |
| jonbuf_input | MP1 | 0.00 | 0.084 | 0.362 | 0.814 | 0.105 | 709 | 30.6 | 172.7 |  |
| jonbuf_input | MP2 | 0.00 | 0.085 | 0.362 | 0.812 | 0.105 | 707 | 30.7 | 172.7 |  |
| jonbuf_input | MSW | 53.08 | 0.415 | 0.364 | 0.808 | 0.130 | 678 | 18.1 | 346.1 |  |
| jonbuf_input | MNM | 53.08 | 0.277 | 0.254 | 0.277 | 0.123 | 154 | 20.9 | 134.1 |  |
| jonbuf_input | MNK | 19.95 | 0.277 | 0.248 | 0.637 | 0.125 | 513 | 19.1 | 37.9 |  |
| jonbuf_input | MNT | 73.34 | 0.277 | 0.254 | 0.668 | 0.123 | 545 | 19.5 | 132.3 |  |
| jonbuf_input | MN1 | 36.80 | 0.332 | 0.296 | 0.326 | 0.123 | 203 | 20.5 | 271.8 |  |
| jonbuf_input | MN2 | 36.54 | 0.332 | 0.296 | 0.330 | 0.123 | 207 | 20.5 | 270.8 |  |
| jonbuf_sum | MPS1 | 63.98 | 0.483 | 0.354 | 0.206 | 0.163 | 43 | 11.9 | 638.1 | LOW |
| jonbuf_sum | MPS2 | 63.88 | 0.483 | 0.354 | 0.202 | 0.163 | 39 | 11.9 | 639.0 | LOW |
| jonbuf_sum | MPK | 19.95 | 0.563 | 0.348 | 0.563 | 0.211 | 352 | 8.4 | 333.3 |  |
| jonbuf_sum | MPK1 | 37.99 | 0.563 | 0.348 | 0.206 | 0.211 | -5 | 8.1 | 705.6 | LOW |
| jonbuf_sum | MPK2 | 37.88 | 0.563 | 0.348 | 0.202 | 0.211 | -9 | 8.1 | 709.5 | LOW |
| jonbuf_sum | MPC1 | 65.17 | 0.499 | 0.407 | 0.588 | 0.147 | 442 | 14.5 | 263.2 |  |
| jonbuf_sum | MPC2 | 65.22 | 0.504 | 0.407 | 0.249 | 0.149 | 100 | 14.1 | 269.5 |  |
| jonbuf_sum | MNC1 | 65.17 | 0.325 | 0.277 | 0.135 | 0.129 | 6 | 19.6 | 143.8 | LOW |
| jonbuf_sum | MNC2 | 65.22 | 0.322 | 0.278 | 0.174 | 0.128 | 46 | 19.7 | 140.7 | LOW |
| jonbuf_sum | MNS1 | 65.17 | 0.406 | 0.183 | 0.271 | 0.216 | 55 | 8.6 | 551.3 |  |
| jonbuf_sum | MNS2 | 65.22 | 0.406 | 0.183 | 0.273 | 0.216 | 57 | 8.6 | 551.0 |  |
| jonbuf_out | MPO | 438.29 | 0.451 | 0.378 | 0.199 | 0.142 | 58 | 15.6 | 955.5 |  |
| jonbuf_out | MNO | 238.01 | 0.447 | 0.382 | 1.001 | 0.143 | 858 | 13.1 | 44.5 |  |
| jonbuf_out | MBN | 55.01 | 0.338 | 0.269 | 0.302 | 0.135 | 168 | 17.1 | 262.9 |  |
| jonbuf_out | MBP | 10.21 | 0.372 | 0.364 | 0.302 | 0.117 | 186 | 22.8 | 149.9 |  |
| jonbuf_out | MBNR | 10.33 | 0.302 | 0.272 | 0.302 | 0.122 | 180 | 21.2 | 87.3 |  |
| jonbuf_out | MNOR | 10.33 | 0.483 | 0.382 | 0.483 | 0.157 | 326 | 12.5 | 2.2 |  |
| jonbuf_out | MPOR | 9.12 | 0.413 | 0.377 | 0.413 | 0.128 | 285 | 19.3 | 33.1 |  |
| jonbuf_out | MBPR | 9.12 | 0.409 | 0.364 | 0.409 | 0.128 | 282 | 18.6 | 70.5 |  |

## Summary

| Figure | Value |
| --- | --- |
| Supply current, bias included (uA) | 802.1 |
| OUT - INP (mV) | 0.55 |
| Devices under 50 mV | jonbuf_input MPT, jonbuf_sum MPS1, jonbuf_sum MPS2, jonbuf_sum MPK1, jonbuf_sum MPK2, jonbuf_sum MNC1, jonbuf_sum MNC2 |
| Gate capacitance on INN, MP1, MN1 (fF) | 444.5 |
| Gate capacitance on INP, MP2, MN2 (fF) | 443.5 |
