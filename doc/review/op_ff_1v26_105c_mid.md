# Operating point at ff_1v26_105c, input at mid-supply (0.630 V)

Made by `python3 scripts/review.py op --corner ff_1v26_105c --vin mid` from the schematic netlists in cells/ (SHA-256 of the six files 7c2cc68aa8b4) with the kit's ngspice models (mos_ff, res_bcs, cap_bcs) at 105 C and VDD = 1.26 V, ngspice-45.
The testbench sources 10 uA into IBIAS, drives INP from a DC source through 1 kOhm, ties INN to OUT and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF.

PMOS voltages are magnitudes, and Cgg includes the overlap capacitance.
Devices with VDS - VDSsat under 50 mV are marked LOW.

| Block | Device | ID (uA) | VGS (V) | VT (V) | abs VDS (V) | VDSsat (V) | VDS - VDSsat (mV) | gm/ID (1/V) | Cgg (fF) | Flag |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| jonbuf_bias | MNB | 10.30 | 0.282 | 0.115 | 0.282 | 0.206 | 76 | 9.7 | 87.1 |  |
| jonbuf_bias | MFL | 0.30 | 1.260 | 0.223 | 0.978 | 0.803 | 175 | 1.7 | 24.9 |  |
| jonbuf_bias | MN1 | 12.22 | 0.282 | 0.115 | 0.955 | 0.206 | 750 | 9.1 | 86.3 |  |
| jonbuf_bias | MN2 | 12.14 | 0.282 | 0.115 | 0.919 | 0.206 | 713 | 9.1 | 86.3 |  |
| jonbuf_bias | MN3 | 11.68 | 0.282 | 0.115 | 0.723 | 0.206 | 517 | 9.3 | 86.5 |  |
| jonbuf_bias | MN4 | 10.09 | 0.282 | 0.117 | 0.630 | 0.205 | 426 | 9.4 | 77.8 |  |
| jonbuf_bias | MPT | 12.22 | 0.305 | 0.273 | 0.305 | 0.153 | 152 | 16.1 | 102.0 |  |
| jonbuf_bias | MPF | 12.14 | 0.341 | 0.261 | 0.341 | 0.166 | 174 | 13.2 | 199.6 |  |
| jonbuf_bias | MP4 | 12.54 | 0.341 | 0.261 | 0.806 | 0.166 | 639 | 13.3 | 197.8 |  |
| jonbuf_bias | MP6 | 11.17 | 0.341 | 0.260 | 0.658 | 0.166 | 492 | 13.3 | 177.1 |  |
| jonbuf_bias | MPCR | 11.67 | 0.377 | 0.308 | 0.377 | 0.165 | 212 | 13.9 | 64.9 |  |
| jonbuf_bias | MNCR | 12.54 | 0.173 | 0.179 | 0.173 | 0.145 | 28 | 19.9 | 57.9 | LOW |
| jonbuf_bias | MPW | 11.95 | 0.301 | 0.271 | 0.301 | 0.152 | 148 | 16.3 | 100.3 |  |
| jonbuf_bias | MN5 | 11.95 | 0.282 | 0.115 | 0.835 | 0.206 | 629 | 9.2 | 86.4 |  |
| jonbuf_input | MPT | 61.57 | 0.305 | 0.273 | 0.347 | 0.153 | 194 | 16.2 | 497.0 |  |
| jonbuf_input | MP1 | 30.52 | 0.282 | 0.271 | 0.630 | 0.148 | 483 | 17.7 | 306.6 |  |
| jonbuf_input | MP2 | 30.72 | 0.283 | 0.271 | 0.629 | 0.148 | 481 | 17.6 | 307.0 |  |
| jonbuf_input | MSW | 0.32 | 0.078 | 0.270 | 0.902 | 0.132 | 770 | 23.9 | 181.1 |  |
| jonbuf_input | MNM | 0.33 | 0.011 | 0.154 | 0.011 | 0.138 | -127 | 23.9 | 83.7 | LOW |
| jonbuf_input | MNK | 0.79 | 0.011 | 0.148 | 1.054 | 0.138 | 916 | 24.4 | 23.5 |  |
| jonbuf_input | MNT | 2.10 | 0.011 | 0.154 | 0.570 | 0.138 | 432 | 24.3 | 79.7 |  |
| jonbuf_input | MN1 | 1.05 | 0.061 | 0.191 | 0.522 | 0.136 | 386 | 25.6 | 117.3 |  |
| jonbuf_input | MN2 | 1.05 | 0.060 | 0.191 | 0.528 | 0.136 | 392 | 25.6 | 117.3 |  |
| jonbuf_sum | MPS1 | 41.56 | 0.341 | 0.261 | 0.168 | 0.166 | 2 | 13.0 | 725.0 | LOW |
| jonbuf_sum | MPS2 | 41.42 | 0.341 | 0.261 | 0.162 | 0.166 | -4 | 13.0 | 727.4 | LOW |
| jonbuf_sum | MPK | 0.79 | 0.206 | 0.260 | 0.206 | 0.134 | 72 | 21.9 | 84.6 |  |
| jonbuf_sum | MPK1 | 1.57 | 0.206 | 0.260 | 0.168 | 0.134 | 35 | 21.9 | 167.5 | LOW |
| jonbuf_sum | MPK2 | 1.57 | 0.206 | 0.260 | 0.162 | 0.134 | 29 | 21.9 | 167.5 | LOW |
| jonbuf_sum | MPJ1 | 1.63 | 0.206 | 0.260 | 0.978 | 0.134 | 844 | 22.2 | 164.1 |  |
| jonbuf_sum | MPJ2 | 1.63 | 0.206 | 0.260 | 0.976 | 0.134 | 842 | 22.2 | 164.1 |  |
| jonbuf_sum | MPC1 | 42.09 | 0.369 | 0.309 | 0.708 | 0.161 | 546 | 14.6 | 240.9 |  |
| jonbuf_sum | MPC2 | 41.94 | 0.374 | 0.309 | 0.168 | 0.164 | 4 | 13.9 | 253.9 | LOW |
| jonbuf_sum | MNC1 | 42.09 | 0.172 | 0.179 | 0.102 | 0.145 | -44 | 20.1 | 220.2 | LOW |
| jonbuf_sum | MNC2 | 41.94 | 0.170 | 0.180 | 0.115 | 0.145 | -30 | 20.3 | 216.2 | LOW |
| jonbuf_sum | MNS1 | 74.24 | 0.384 | 0.089 | 0.282 | 0.279 | 3 | 6.3 | 594.0 | LOW |
| jonbuf_sum | MNS2 | 74.30 | 0.384 | 0.089 | 0.284 | 0.279 | 5 | 6.3 | 592.9 | LOW |
| jonbuf_out | MPO | 372.65 | 0.331 | 0.282 | 0.630 | 0.163 | 467 | 14.9 | 877.1 |  |
| jonbuf_out | MNO | 372.46 | 0.399 | 0.280 | 0.630 | 0.193 | 438 | 9.9 | 49.2 |  |
| jonbuf_out | MBN | 25.84 | 0.203 | 0.167 | 0.530 | 0.151 | 379 | 16.2 | 175.0 |  |
| jonbuf_out | MBP | 16.10 | 0.299 | 0.271 | 0.530 | 0.152 | 378 | 16.5 | 131.3 |  |
| jonbuf_out | MBNR | 11.17 | 0.208 | 0.167 | 0.208 | 0.153 | 55 | 16.8 | 93.0 |  |
| jonbuf_out | MNOR | 11.17 | 0.393 | 0.280 | 0.393 | 0.190 | 203 | 10.6 | 2.3 |  |
| jonbuf_out | MPOR | 10.09 | 0.314 | 0.283 | 0.314 | 0.158 | 157 | 15.8 | 33.2 |  |
| jonbuf_out | MBPR | 10.09 | 0.315 | 0.271 | 0.315 | 0.157 | 159 | 15.3 | 70.4 |  |

## Summary

| Figure | Value |
| --- | --- |
| Supply current, bias included (uA) | 616.5 |
| OUT - INP (mV) | 0.39 |
| Devices under 50 mV | jonbuf_bias MNCR, jonbuf_input MNM, jonbuf_sum MPS1, jonbuf_sum MPS2, jonbuf_sum MPK1, jonbuf_sum MPK2, jonbuf_sum MPC2, jonbuf_sum MNC1, jonbuf_sum MNC2, jonbuf_sum MNS1, jonbuf_sum MNS2 |
| Gate capacitance on INN, MP1, MN1 (fF) | 423.9 |
| Gate capacitance on INP, MP2, MN2 (fF) | 424.2 |
