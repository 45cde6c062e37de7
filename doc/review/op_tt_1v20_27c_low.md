# Operating point at tt_1v20_27c, input at 0.2 V

Made by `python3 scripts/review.py op --corner tt_1v20_27c --vin low` from the schematic netlists in cells/ (SHA-256 of the six files 7c2cc68aa8b4) with the kit's ngspice models (mos_tt, res_typ, cap_typ) at 27 C and VDD = 1.2 V, ngspice-45.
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
| jonbuf_input | MPT | 60.79 | 0.404 | 0.366 | 0.610 | 0.125 | 485 | 19.5 | 501.9 |  |
| jonbuf_input | MP1 | 30.30 | 0.390 | 0.364 | 0.300 | 0.121 | 178 | 20.7 | 322.3 |  |
| jonbuf_input | MP2 | 30.49 | 0.390 | 0.364 | 0.294 | 0.121 | 173 | 20.6 | 322.8 |  |
| jonbuf_input | MSW | 0.00 | 0.080 | 0.362 | 0.590 | 0.105 | 485 | 27.5 | 179.6 |  |
| jonbuf_input | MNM | 0.00 | 0.000 | 0.254 | 0.000 | 0.110 | -110 | 30.7 | 76.4 | LOW |
| jonbuf_input | MNK | 0.01 | 0.000 | 0.248 | 1.024 | 0.110 | 913 | 31.3 | 22.1 |  |
| jonbuf_input | MNT | 0.02 | 0.000 | 0.254 | 0.213 | 0.110 | 102 | 30.8 | 75.7 |  |
| jonbuf_input | MN1 | 0.01 | -0.012 | 0.253 | 0.815 | 0.109 | 706 | 32.1 | 116.2 |  |
| jonbuf_input | MN2 | 0.01 | -0.013 | 0.253 | 0.819 | 0.109 | 710 | 32.1 | 116.2 |  |
| jonbuf_sum | MPS1 | 39.75 | 0.432 | 0.354 | 0.173 | 0.138 | 34 | 15.4 | 725.1 | LOW |
| jonbuf_sum | MPS2 | 39.68 | 0.432 | 0.354 | 0.169 | 0.138 | 30 | 15.4 | 726.0 | LOW |
| jonbuf_sum | MPK | 0.01 | 0.176 | 0.352 | 0.176 | 0.103 | 74 | 31.6 | 58.7 |  |
| jonbuf_sum | MPK1 | 0.02 | 0.176 | 0.352 | 0.173 | 0.103 | 70 | 31.6 | 115.5 |  |
| jonbuf_sum | MPK2 | 0.02 | 0.176 | 0.352 | 0.169 | 0.103 | 66 | 31.6 | 115.5 |  |
| jonbuf_sum | MPJ1 | 0.02 | 0.176 | 0.352 | 0.910 | 0.103 | 807 | 31.6 | 113.0 |  |
| jonbuf_sum | MPJ2 | 0.02 | 0.176 | 0.352 | 0.904 | 0.103 | 801 | 31.6 | 113.0 |  |
| jonbuf_sum | MPC1 | 39.76 | 0.462 | 0.402 | 0.614 | 0.133 | 480 | 17.3 | 245.0 |  |
| jonbuf_sum | MPC2 | 39.69 | 0.466 | 0.401 | 0.211 | 0.135 | 76 | 16.7 | 252.3 |  |
| jonbuf_sum | MNC1 | 39.76 | 0.275 | 0.279 | 0.123 | 0.117 | 7 | 25.5 | 210.9 | LOW |
| jonbuf_sum | MNC2 | 39.69 | 0.269 | 0.280 | 0.223 | 0.116 | 107 | 25.6 | 200.7 |  |
| jonbuf_sum | MNS1 | 70.08 | 0.414 | 0.183 | 0.290 | 0.221 | 69 | 8.3 | 553.5 |  |
| jonbuf_sum | MNS2 | 70.20 | 0.414 | 0.183 | 0.296 | 0.221 | 75 | 8.3 | 553.1 |  |
| jonbuf_out | MPO | 137.15 | 0.380 | 0.375 | 1.000 | 0.120 | 880 | 23.2 | 749.3 |  |
| jonbuf_out | MNO | 336.97 | 0.519 | 0.382 | 0.200 | 0.174 | 26 | 11.4 | 53.9 | LOW |
| jonbuf_out | MBN | 8.53 | 0.268 | 0.275 | 0.301 | 0.114 | 187 | 25.8 | 128.0 |  |
| jonbuf_out | MBP | 31.16 | 0.442 | 0.364 | 0.301 | 0.140 | 161 | 15.5 | 152.1 |  |
| jonbuf_out | MBNR | 10.48 | 0.303 | 0.272 | 0.303 | 0.122 | 181 | 21.2 | 87.7 |  |
| jonbuf_out | MNOR | 10.48 | 0.484 | 0.382 | 0.484 | 0.158 | 326 | 12.4 | 2.2 |  |
| jonbuf_out | MPOR | 9.12 | 0.413 | 0.377 | 0.413 | 0.128 | 285 | 19.3 | 33.1 |  |
| jonbuf_out | MBPR | 9.12 | 0.409 | 0.364 | 0.409 | 0.128 | 282 | 18.6 | 70.5 |  |

## Summary

| Figure | Value |
| --- | --- |
| Supply current, bias included (uA) | 365.3 |
| OUT - INP (mV) | 0.36 |
| Devices under 50 mV | jonbuf_input MNM, jonbuf_sum MPS1, jonbuf_sum MPS2, jonbuf_sum MNC1, jonbuf_out MNO |
| Gate capacitance on INN, MP1, MN1 (fF) | 438.5 |
| Gate capacitance on INP, MP2, MN2 (fF) | 439.0 |
