# Operating point at ff_1v26_105c, input at mid-supply (0.630 V)

Made by `python3 scripts/review.py op --corner ff_1v26_105c --vin mid` from the schematic netlists in cells/ (SHA-256 of the six files 0cfacf995393) with the kit's ngspice models (mos_ff, res_bcs, cap_bcs) at 105 C and VDD = 1.26 V, ngspice-45.
The testbench sources 10 uA into IBIAS, drives INP from a DC source through 1 kOhm, ties INN to OUT and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF.

PMOS voltages are magnitudes, and Cgg includes the overlap capacitance.
Devices with VDS - VDSsat under 50 mV are marked LOW.

| Block | Device | ID (uA) | VGS (V) | VT (V) | abs VDS (V) | VDSsat (V) | VDS - VDSsat (mV) | gm/ID (1/V) | Cgg (fF) | Flag |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| jonbuf_bias | MNB | 10.30 | 0.282 | 0.115 | 0.282 | 0.206 | 76 | 9.7 | 87.1 |  |
| jonbuf_bias | MFL | 0.30 | 1.260 | 0.223 | 0.978 | 0.803 | 175 | 1.7 | 24.9 |  |
| jonbuf_bias | MN1 | 12.22 | 0.282 | 0.115 | 0.955 | 0.206 | 750 | 9.1 | 86.3 |  |
| jonbuf_bias | MN2 | 12.01 | 0.282 | 0.115 | 0.860 | 0.206 | 654 | 9.2 | 86.4 |  |
| jonbuf_bias | MN3 | 11.50 | 0.282 | 0.115 | 0.657 | 0.206 | 451 | 9.3 | 86.6 |  |
| jonbuf_bias | MN4 | 10.09 | 0.282 | 0.117 | 0.630 | 0.205 | 426 | 9.4 | 77.8 |  |
| jonbuf_bias | MPT | 12.22 | 0.305 | 0.273 | 0.305 | 0.153 | 152 | 16.1 | 102.0 |  |
| jonbuf_bias | MPF | 12.01 | 0.400 | 0.262 | 0.400 | 0.192 | 208 | 10.4 | 112.2 |  |
| jonbuf_bias | MP4 | 12.32 | 0.400 | 0.262 | 0.777 | 0.192 | 585 | 10.4 | 111.4 |  |
| jonbuf_bias | MP6 | 11.01 | 0.400 | 0.261 | 0.660 | 0.192 | 468 | 10.4 | 99.7 |  |
| jonbuf_bias | MPCR | 11.50 | 0.387 | 0.317 | 0.387 | 0.165 | 222 | 14.0 | 64.7 |  |
| jonbuf_bias | MNCR | 12.32 | 0.207 | 0.179 | 0.207 | 0.152 | 55 | 17.3 | 36.0 |  |
| jonbuf_bias | MPW | 11.95 | 0.301 | 0.271 | 0.301 | 0.152 | 148 | 16.3 | 100.3 |  |
| jonbuf_bias | MN5 | 11.95 | 0.282 | 0.115 | 0.835 | 0.206 | 629 | 9.2 | 86.4 |  |
| jonbuf_input | MPT | 61.57 | 0.305 | 0.273 | 0.347 | 0.153 | 195 | 16.2 | 497.0 |  |
| jonbuf_input | MP1 | 30.51 | 0.282 | 0.271 | 0.638 | 0.148 | 490 | 17.7 | 306.4 |  |
| jonbuf_input | MP2 | 30.73 | 0.283 | 0.271 | 0.636 | 0.148 | 488 | 17.6 | 306.9 |  |
| jonbuf_input | MSW | 0.32 | 0.078 | 0.270 | 0.902 | 0.132 | 770 | 23.9 | 181.1 |  |
| jonbuf_input | MNM | 0.33 | 0.011 | 0.154 | 0.011 | 0.138 | -127 | 23.9 | 83.7 | LOW |
| jonbuf_input | MNK | 0.78 | 0.011 | 0.148 | 1.028 | 0.138 | 890 | 24.4 | 23.5 |  |
| jonbuf_input | MNT | 2.09 | 0.011 | 0.154 | 0.568 | 0.138 | 430 | 24.3 | 79.7 |  |
| jonbuf_input | MN1 | 1.05 | 0.062 | 0.190 | 0.469 | 0.136 | 333 | 25.6 | 117.9 |  |
| jonbuf_input | MN2 | 1.05 | 0.062 | 0.190 | 0.478 | 0.136 | 343 | 25.6 | 117.8 |  |
| jonbuf_sum | MPS1 | 42.17 | 0.400 | 0.261 | 0.223 | 0.192 | 31 | 10.2 | 400.6 | LOW |
| jonbuf_sum | MPS2 | 42.01 | 0.400 | 0.261 | 0.213 | 0.192 | 21 | 10.2 | 402.2 | LOW |
| jonbuf_sum | MPK | 0.78 | 0.232 | 0.254 | 0.232 | 0.137 | 96 | 20.2 | 184.3 |  |
| jonbuf_sum | MPK1 | 1.56 | 0.232 | 0.254 | 0.223 | 0.137 | 87 | 20.2 | 366.6 |  |
| jonbuf_sum | MPK2 | 1.56 | 0.232 | 0.254 | 0.213 | 0.137 | 77 | 20.2 | 366.7 |  |
| jonbuf_sum | MPC1 | 42.68 | 0.380 | 0.318 | 0.654 | 0.162 | 492 | 14.5 | 242.0 |  |
| jonbuf_sum | MPC2 | 42.53 | 0.390 | 0.317 | 0.116 | 0.166 | -51 | 13.0 | 270.0 | LOW |
| jonbuf_sum | MNC1 | 42.68 | 0.208 | 0.179 | 0.107 | 0.152 | -45 | 17.4 | 135.1 | LOW |
| jonbuf_sum | MNC2 | 42.53 | 0.206 | 0.179 | 0.120 | 0.152 | -32 | 17.6 | 132.4 | LOW |
| jonbuf_sum | MNS1 | 73.19 | 0.382 | 0.089 | 0.275 | 0.278 | -3 | 6.3 | 597.6 | LOW |
| jonbuf_sum | MNS2 | 73.26 | 0.382 | 0.089 | 0.277 | 0.278 | -2 | 6.3 | 596.4 | LOW |
| jonbuf_out | MPO | 364.48 | 0.329 | 0.282 | 0.630 | 0.162 | 467 | 15.0 | 874.3 |  |
| jonbuf_out | MNO | 364.27 | 0.397 | 0.280 | 0.630 | 0.192 | 439 | 9.9 | 49.1 |  |
| jonbuf_out | MBN | 26.02 | 0.203 | 0.167 | 0.534 | 0.152 | 383 | 16.1 | 175.3 |  |
| jonbuf_out | MBP | 16.50 | 0.301 | 0.271 | 0.534 | 0.152 | 382 | 16.4 | 131.9 |  |
| jonbuf_out | MBNR | 11.01 | 0.207 | 0.166 | 0.207 | 0.153 | 55 | 16.9 | 92.6 |  |
| jonbuf_out | MNOR | 11.01 | 0.392 | 0.280 | 0.392 | 0.190 | 202 | 10.6 | 2.3 |  |
| jonbuf_out | MPOR | 10.09 | 0.314 | 0.283 | 0.314 | 0.158 | 157 | 15.8 | 33.2 |  |
| jonbuf_out | MBPR | 10.09 | 0.315 | 0.271 | 0.315 | 0.157 | 159 | 15.3 | 70.4 |  |

## Summary

| Figure | Value |
| --- | --- |
| Supply current, bias included (uA) | 605.5 |
| OUT - INP (mV) | 0.42 |
| Devices under 50 mV | jonbuf_input MNM, jonbuf_sum MPS1, jonbuf_sum MPS2, jonbuf_sum MPC2, jonbuf_sum MNC1, jonbuf_sum MNC2, jonbuf_sum MNS1, jonbuf_sum MNS2 |
| Gate capacitance on INN, MP1, MN1 (fF) | 424.4 |
| Gate capacitance on INP, MP2, MN2 (fF) | 424.7 |
