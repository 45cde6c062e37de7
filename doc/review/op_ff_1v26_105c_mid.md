# Operating point at ff_1v26_105c, input at mid-supply (0.630 V)

Made by `python3 scripts/review.py op --corner ff_1v26_105c --vin mid` from the schematic netlists in cells/ (SHA-256 of the six files f0202f5cb0e1) with the kit's ngspice models (mos_ff, res_bcs, cap_bcs) at 105 C and VDD = 1.26 V, ngspice-45.
The testbench sources 10 uA into IBIAS, drives INP from a DC source through 1 kOhm, ties INN to OUT and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF.

PMOS voltages are magnitudes, and Cgg includes the overlap capacitance.
Devices with VDS - VDSsat under 50 mV are marked LOW.

| Block | Device | ID (uA) | VGS (V) | VT (V) | abs VDS (V) | VDSsat (V) | VDS - VDSsat (mV) | gm/ID (1/V) | Cgg (fF) | Flag |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| jonbuf_bias | MNB | 10.30 | 0.282 | 0.115 | 0.282 | 0.206 | 76 | 9.7 | 87.1 |  |
| jonbuf_bias | MFL | 0.30 | 1.260 | 0.223 | 0.978 | 0.803 | 175 | 1.7 | 24.9 |  |
| jonbuf_bias | MN1 | 12.22 | 0.282 | 0.115 | 0.955 | 0.206 | 750 | 9.1 | 86.3 |  |
| jonbuf_bias | MN2 | 12.01 | 0.282 | 0.115 | 0.860 | 0.206 | 654 | 9.2 | 86.4 |  |
| jonbuf_bias | MN3 | 11.36 | 0.282 | 0.115 | 0.604 | 0.206 | 399 | 9.3 | 86.6 |  |
| jonbuf_bias | MN4 | 10.09 | 0.282 | 0.117 | 0.630 | 0.205 | 426 | 9.4 | 77.8 |  |
| jonbuf_bias | MPT | 12.22 | 0.305 | 0.273 | 0.305 | 0.153 | 152 | 16.1 | 102.0 |  |
| jonbuf_bias | MPF | 12.01 | 0.400 | 0.262 | 0.400 | 0.192 | 208 | 10.4 | 112.2 |  |
| jonbuf_bias | MPC | 11.36 | 0.656 | 0.259 | 0.656 | 0.346 | 310 | 4.7 | 18.3 |  |
| jonbuf_bias | MP4 | 12.27 | 0.400 | 0.262 | 0.691 | 0.192 | 499 | 10.4 | 111.6 |  |
| jonbuf_bias | MP6 | 11.01 | 0.400 | 0.261 | 0.660 | 0.192 | 468 | 10.4 | 99.7 |  |
| jonbuf_bias | MNC | 12.27 | 0.569 | 0.144 | 0.569 | 0.364 | 205 | 4.5 | 5.7 |  |
| jonbuf_bias | MPW | 11.95 | 0.301 | 0.271 | 0.301 | 0.152 | 148 | 16.3 | 100.3 |  |
| jonbuf_bias | MN5 | 11.95 | 0.282 | 0.115 | 0.835 | 0.206 | 629 | 9.2 | 86.4 |  |
| jonbuf_input | MPT | 61.57 | 0.305 | 0.273 | 0.347 | 0.153 | 195 | 16.2 | 497.0 |  |
| jonbuf_input | MP1 | 30.63 | 0.283 | 0.271 | 0.587 | 0.148 | 440 | 17.6 | 307.5 |  |
| jonbuf_input | MP2 | 30.60 | 0.283 | 0.271 | 0.599 | 0.148 | 451 | 17.6 | 307.2 |  |
| jonbuf_input | MSW | 0.32 | 0.078 | 0.270 | 0.902 | 0.132 | 769 | 23.9 | 181.1 |  |
| jonbuf_input | MNM | 0.33 | 0.011 | 0.154 | 0.011 | 0.138 | -127 | 23.9 | 83.7 | LOW |
| jonbuf_input | MNK | 0.78 | 0.011 | 0.148 | 1.028 | 0.138 | 890 | 24.4 | 23.5 |  |
| jonbuf_input | MNT | 2.09 | 0.011 | 0.154 | 0.568 | 0.138 | 430 | 24.3 | 79.7 |  |
| jonbuf_input | MN1 | 1.03 | 0.062 | 0.190 | 0.455 | 0.136 | 319 | 25.6 | 118.0 |  |
| jonbuf_input | MN2 | 1.06 | 0.062 | 0.190 | 0.473 | 0.136 | 338 | 25.6 | 118.0 |  |
| jonbuf_sum | MPS1 | 67.77 | 0.400 | 0.261 | 0.237 | 0.192 | 45 | 10.3 | 636.8 | LOW |
| jonbuf_sum | MPS2 | 67.37 | 0.400 | 0.261 | 0.219 | 0.192 | 27 | 10.2 | 640.7 | LOW |
| jonbuf_sum | MPK | 0.78 | 0.232 | 0.254 | 0.232 | 0.137 | 96 | 20.2 | 184.3 |  |
| jonbuf_sum | MPK1 | 1.56 | 0.232 | 0.254 | 0.237 | 0.137 | 101 | 20.2 | 366.5 |  |
| jonbuf_sum | MPK2 | 1.56 | 0.232 | 0.254 | 0.219 | 0.137 | 83 | 20.2 | 366.7 |  |
| jonbuf_sum | MPC1 | 68.30 | 0.418 | 0.321 | 0.593 | 0.176 | 417 | 12.4 | 261.2 |  |
| jonbuf_sum | MPC2 | 67.87 | 0.436 | 0.318 | 0.099 | 0.185 | -86 | 10.0 | 313.9 | LOW |
| jonbuf_sum | MNC1 | 68.30 | 0.243 | 0.184 | 0.104 | 0.161 | -57 | 15.1 | 155.3 | LOW |
| jonbuf_sum | MNC2 | 67.87 | 0.255 | 0.183 | 0.067 | 0.165 | -98 | 13.3 | 176.2 | LOW |
| jonbuf_sum | MNS1 | 98.93 | 0.429 | 0.089 | 0.325 | 0.308 | 17 | 5.6 | 603.6 | LOW |
| jonbuf_sum | MNS2 | 98.48 | 0.429 | 0.089 | 0.314 | 0.308 | 6 | 5.6 | 610.2 | LOW |
| jonbuf_out | MPO | 309.67 | 0.318 | 0.282 | 0.630 | 0.159 | 471 | 15.7 | 853.0 |  |
| jonbuf_out | MNO | 309.74 | 0.381 | 0.280 | 0.630 | 0.185 | 445 | 10.5 | 48.1 |  |
| jonbuf_out | MBN | 43.34 | 0.219 | 0.165 | 0.561 | 0.157 | 404 | 14.8 | 237.4 |  |
| jonbuf_out | MBP | 24.53 | 0.311 | 0.271 | 0.561 | 0.155 | 405 | 15.6 | 169.5 |  |
| jonbuf_out | MBNR | 11.01 | 0.207 | 0.166 | 0.207 | 0.153 | 55 | 16.9 | 92.6 |  |
| jonbuf_out | MNOR | 11.01 | 0.392 | 0.280 | 0.392 | 0.190 | 202 | 10.6 | 2.3 |  |
| jonbuf_out | MPOR | 10.09 | 0.314 | 0.283 | 0.314 | 0.158 | 157 | 15.8 | 33.2 |  |
| jonbuf_out | MBPR | 10.09 | 0.315 | 0.271 | 0.315 | 0.157 | 159 | 15.3 | 70.4 |  |

## Summary

| Figure | Value |
| --- | --- |
| Supply current, bias included (uA) | 601.5 |
| OUT - INP (mV) | -0.12 |
| Devices under 50 mV | jonbuf_input MNM, jonbuf_sum MPS1, jonbuf_sum MPS2, jonbuf_sum MPC2, jonbuf_sum MNC1, jonbuf_sum MNC2, jonbuf_sum MNS1, jonbuf_sum MNS2 |
| Gate capacitance on INN, MP1, MN1 (fF) | 425.5 |
| Gate capacitance on INP, MP2, MN2 (fF) | 425.2 |
