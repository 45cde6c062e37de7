# Operating point at ff_1v26_105c, input at mid-supply (0.630 V)

Made by `signoff sim signoff/jonbuf.toml review_op --corner ff_1v26_105c --at level=0.5 --out build/review/op_ff_1v26_105c --schematic -j 2` on the schematic netlists with the kit's models, at ff_1v26_105c with VDD = 1.26 V. The deck is benches/review/op.sp, and the run folder is build/review/op_ff_1v26_105c/spec/review_op/ff_1v26_105c_level_0.5.

Every MOS device that ngspice holds is listed, sorted by instance. PMOS values are magnitudes, and a device with VDS - VDSsat under 50 mV is marked LOW.

| Device | Type | ID (uA) | VGS (V) | VT (V) | VDS (V) | VDSsat (V) | VDS - VDSsat (mV) | gm (uS) | gds (uS) | gm/ID (1/V) | Flag |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| XCORE.XBIAS.XMFL | PMOS | 0.30 | 1.260 | 0.223 | 0.978 | 0.803 | 175 | 0.5 | 0.02 | 1.7 |  |
| XCORE.XBIAS.XMN1 | NMOS | 12.22 | 0.282 | 0.115 | 0.955 | 0.206 | 750 | 111.2 | 2.17 | 9.1 |  |
| XCORE.XBIAS.XMN2 | NMOS | 12.14 | 0.282 | 0.115 | 0.919 | 0.206 | 713 | 110.7 | 2.22 | 9.1 |  |
| XCORE.XBIAS.XMN3 | NMOS | 11.67 | 0.282 | 0.115 | 0.723 | 0.206 | 517 | 108.0 | 2.54 | 9.3 |  |
| XCORE.XBIAS.XMN5 | NMOS | 11.95 | 0.282 | 0.115 | 0.835 | 0.206 | 629 | 109.6 | 2.35 | 9.2 |  |
| XCORE.XBIAS.XMNB | NMOS | 10.30 | 0.282 | 0.115 | 0.282 | 0.206 | 76 | 99.5 | 3.98 | 9.7 |  |
| XCORE.XBIAS.XMNCR | NMOS | 12.54 | 0.173 | 0.179 | 0.173 | 0.145 | 28 | 249.3 | 18.37 | 19.9 | LOW |
| XCORE.XBIAS.XMP4 | PMOS | 12.54 | 0.341 | 0.261 | 0.806 | 0.166 | 639 | 166.4 | 0.57 | 13.3 |  |
| XCORE.XBIAS.XMPCR | PMOS | 11.67 | 0.377 | 0.308 | 0.377 | 0.165 | 212 | 162.7 | 1.99 | 13.9 |  |
| XCORE.XBIAS.XMPF | PMOS | 12.14 | 0.341 | 0.261 | 0.341 | 0.166 | 174 | 160.5 | 1.45 | 13.2 |  |
| XCORE.XBIAS.XMPT | PMOS | 12.22 | 0.305 | 0.273 | 0.305 | 0.153 | 152 | 197.1 | 2.35 | 16.1 |  |
| XCORE.XBIAS.XMPW | PMOS | 11.95 | 0.301 | 0.271 | 0.301 | 0.152 | 148 | 194.3 | 2.32 | 16.3 |  |
| XCORE.XINPUT.XMN1A | NMOS | 0.47 | 0.080 | 0.189 | 0.542 | 0.136 | 406 | 11.7 | 0.43 | 25.2 |  |
| XCORE.XINPUT.XMN1B | NMOS | 0.47 | 0.080 | 0.189 | 0.542 | 0.136 | 406 | 11.7 | 0.43 | 25.2 |  |
| XCORE.XINPUT.XMN1C | NMOS | 0.47 | 0.080 | 0.189 | 0.542 | 0.136 | 406 | 11.7 | 0.43 | 25.2 |  |
| XCORE.XINPUT.XMN1D | NMOS | 0.47 | 0.080 | 0.189 | 0.542 | 0.136 | 406 | 11.7 | 0.43 | 25.2 |  |
| XCORE.XINPUT.XMN2A | NMOS | 0.46 | 0.080 | 0.189 | 0.546 | 0.136 | 410 | 11.7 | 0.42 | 25.2 |  |
| XCORE.XINPUT.XMN2B | NMOS | 0.46 | 0.080 | 0.189 | 0.546 | 0.136 | 410 | 11.7 | 0.42 | 25.2 |  |
| XCORE.XINPUT.XMN2C | NMOS | 0.46 | 0.080 | 0.189 | 0.546 | 0.136 | 410 | 11.7 | 0.42 | 25.2 |  |
| XCORE.XINPUT.XMN2D | NMOS | 0.46 | 0.080 | 0.189 | 0.546 | 0.136 | 410 | 11.7 | 0.42 | 25.2 |  |
| XCORE.XINPUT.XMNK | NMOS | 1.19 | 0.005 | 0.116 | 1.035 | 0.136 | 899 | 28.9 | 0.48 | 24.3 |  |
| XCORE.XINPUT.XMNMA | NMOS | 0.08 | 0.005 | 0.116 | 0.005 | 0.136 | -131 | 1.9 | 14.83 | 23.7 | LOW |
| XCORE.XINPUT.XMNMB | NMOS | 0.08 | 0.005 | 0.116 | 0.005 | 0.136 | -131 | 1.9 | 14.83 | 23.7 | LOW |
| XCORE.XINPUT.XMNMC | NMOS | 0.08 | 0.005 | 0.116 | 0.005 | 0.136 | -131 | 1.9 | 14.83 | 23.7 | LOW |
| XCORE.XINPUT.XMNMD | NMOS | 0.08 | 0.005 | 0.116 | 0.005 | 0.136 | -131 | 1.9 | 14.83 | 23.7 | LOW |
| XCORE.XINPUT.XMNTA | NMOS | 0.93 | 0.005 | 0.116 | 0.550 | 0.136 | 414 | 22.5 | 0.61 | 24.3 |  |
| XCORE.XINPUT.XMNTB | NMOS | 0.93 | 0.005 | 0.116 | 0.550 | 0.136 | 414 | 22.5 | 0.61 | 24.3 |  |
| XCORE.XINPUT.XMNTC | NMOS | 0.93 | 0.005 | 0.116 | 0.550 | 0.136 | 414 | 22.5 | 0.61 | 24.3 |  |
| XCORE.XINPUT.XMNTD | NMOS | 0.93 | 0.005 | 0.116 | 0.550 | 0.136 | 414 | 22.5 | 0.61 | 24.3 |  |
| XCORE.XINPUT.XMP1A | PMOS | 7.63 | 0.283 | 0.271 | 0.631 | 0.148 | 483 | 134.6 | 0.66 | 17.6 |  |
| XCORE.XINPUT.XMP1B | PMOS | 7.63 | 0.283 | 0.271 | 0.631 | 0.148 | 483 | 134.6 | 0.66 | 17.6 |  |
| XCORE.XINPUT.XMP1C | PMOS | 7.63 | 0.283 | 0.271 | 0.631 | 0.148 | 483 | 134.6 | 0.66 | 17.6 |  |
| XCORE.XINPUT.XMP1D | PMOS | 7.63 | 0.283 | 0.271 | 0.631 | 0.148 | 483 | 134.6 | 0.66 | 17.6 |  |
| XCORE.XINPUT.XMP2A | PMOS | 7.68 | 0.283 | 0.271 | 0.606 | 0.148 | 459 | 135.1 | 0.69 | 17.6 |  |
| XCORE.XINPUT.XMP2B | PMOS | 7.68 | 0.283 | 0.271 | 0.606 | 0.148 | 459 | 135.1 | 0.69 | 17.6 |  |
| XCORE.XINPUT.XMP2C | PMOS | 7.68 | 0.283 | 0.271 | 0.606 | 0.148 | 459 | 135.1 | 0.69 | 17.6 |  |
| XCORE.XINPUT.XMP2D | PMOS | 7.68 | 0.283 | 0.271 | 0.606 | 0.148 | 459 | 135.1 | 0.69 | 17.6 |  |
| XCORE.XINPUT.XMPT | PMOS | 61.56 | 0.305 | 0.273 | 0.347 | 0.153 | 194 | 994.3 | 10.24 | 16.2 |  |
| XCORE.XINPUT.XMSW | PMOS | 0.33 | 0.078 | 0.270 | 0.908 | 0.132 | 776 | 7.8 | 0.01 | 23.9 |  |
| XCORE.XOUT.XMBN1 | PMOS | 1.42 | 0.271 | 0.260 | 0.176 | 0.144 | 31 | 25.2 | 0.43 | 17.7 | LOW |
| XCORE.XOUT.XMBN1C | PMOS | 1.42 | 0.361 | 0.297 | 0.875 | 0.163 | 712 | 20.6 | 0.10 | 14.4 |  |
| XCORE.XOUT.XMBN2 | PMOS | 2.58 | 0.341 | 0.260 | 0.922 | 0.167 | 755 | 34.2 | 0.10 | 13.2 |  |
| XCORE.XOUT.XMBP1 | NMOS | 1.42 | 0.164 | 0.147 | 0.207 | 0.149 | 58 | 24.9 | 1.27 | 17.5 |  |
| XCORE.XOUT.XMBP1C | NMOS | 1.42 | 0.199 | 0.176 | 0.743 | 0.149 | 593 | 22.8 | 0.70 | 16.1 |  |
| XCORE.XOUT.XMBP2 | NMOS | 2.01 | 0.282 | 0.132 | 0.735 | 0.198 | 537 | 19.6 | 0.45 | 9.7 |  |
| XCORE.XOUT.XMCD | NMOS | 0.00 | 0.849 | 0.076 | 0.000 | 0.611 | -611 | -1.9 | 3095.31 | n/a | capacitor |
| XCORE.XOUT.XMCN | NMOS | 10.72 | 0.181 | 0.178 | 0.177 | 0.148 | 30 | 201.7 | 14.56 | 18.8 | LOW |
| XCORE.XOUT.XMCP | PMOS | 11.37 | 0.358 | 0.300 | 0.229 | 0.161 | 68 | 166.3 | 3.65 | 14.6 |  |
| XCORE.XOUT.XMFN | NMOS | 1.42 | 0.249 | 0.170 | 0.053 | 0.167 | -114 | 17.0 | 17.98 | 12.0 | LOW |
| XCORE.XOUT.XMFP | PMOS | 1.42 | 0.369 | 0.297 | 0.142 | 0.166 | -24 | 19.0 | 1.65 | 13.4 | LOW |
| XCORE.XOUT.XMGB | NMOS | 1.73 | 0.228 | 0.172 | 0.228 | 0.159 | 70 | 26.2 | 1.39 | 15.1 |  |
| XCORE.XOUT.XMGF | PMOS | 0.31 | 0.341 | 0.249 | 0.854 | 0.172 | 683 | 3.9 | 0.01 | 12.7 |  |
| XCORE.XOUT.XMGI | PMOS | 1.42 | 0.271 | 0.260 | 0.175 | 0.144 | 30 | 25.2 | 0.43 | 17.7 | LOW |
| XCORE.XOUT.XMGIC | PMOS | 1.42 | 0.362 | 0.297 | 0.680 | 0.164 | 516 | 20.4 | 0.13 | 14.4 |  |
| XCORE.XOUT.XMGS | NMOS | 1.73 | 0.177 | 0.147 | 0.177 | 0.152 | 25 | 28.9 | 1.64 | 16.7 | LOW |
| XCORE.XOUT.XMIN | NMOS | 2.58 | 0.210 | 0.184 | 0.338 | 0.153 | 184 | 41.3 | 2.27 | 16.0 |  |
| XCORE.XOUT.XMIP | PMOS | 2.01 | 0.310 | 0.270 | 0.525 | 0.156 | 370 | 31.4 | 0.22 | 15.6 |  |
| XCORE.XOUT.XMNO | NMOS | 301.38 | 0.334 | 0.243 | 0.630 | 0.179 | 452 | 3328.2 | 169.18 | 11.0 |  |
| XCORE.XOUT.XMNR | NMOS | 10.36 | 0.317 | 0.243 | 0.849 | 0.172 | 677 | 117.1 | 4.93 | 11.3 |  |
| XCORE.XOUT.XMPO | PMOS | 301.61 | 0.397 | 0.282 | 0.630 | 0.189 | 441 | 3410.5 | 48.36 | 11.3 |  |
| XCORE.XOUT.XMPR | PMOS | 10.47 | 0.395 | 0.282 | 0.395 | 0.188 | 207 | 119.2 | 2.60 | 11.4 |  |
| XCORE.XOUT.XMRA | NMOS | 10.61 | 0.282 | 0.117 | 0.865 | 0.205 | 660 | 97.8 | 2.05 | 9.2 |  |
| XCORE.XOUT.XMRD | PMOS | 10.97 | 0.341 | 0.261 | 0.411 | 0.166 | 244 | 145.1 | 1.04 | 13.2 |  |
| XCORE.XOUT.XMRN | NMOS | 5.55 | 0.164 | 0.147 | 0.184 | 0.149 | 35 | 97.7 | 5.27 | 17.6 | LOW |
| XCORE.XOUT.XMRNC | NMOS | 5.55 | 0.221 | 0.173 | 0.133 | 0.156 | -23 | 87.7 | 9.03 | 15.8 | LOW |
| XCORE.XOUT.XMRP | PMOS | 5.69 | 0.271 | 0.260 | 0.171 | 0.144 | 26 | 100.7 | 1.86 | 17.7 | LOW |
| XCORE.XOUT.XMRPC | PMOS | 5.69 | 0.366 | 0.297 | 0.224 | 0.165 | 59 | 79.1 | 1.94 | 13.9 |  |
| XCORE.XOUT.XMRQ | NMOS | 5.67 | 0.164 | 0.147 | 0.208 | 0.149 | 59 | 99.5 | 5.06 | 17.5 |  |
| XCORE.XOUT.XMRQB | PMOS | 5.67 | 0.271 | 0.260 | 0.163 | 0.144 | 19 | 100.3 | 2.14 | 17.7 | LOW |
| XCORE.XOUT.XMRQC | PMOS | 5.67 | 0.374 | 0.296 | 0.107 | 0.168 | -61 | 71.4 | 16.42 | 12.6 | LOW |
| XCORE.XOUT.XMRQN | NMOS | 5.67 | 0.198 | 0.176 | 0.782 | 0.149 | 632 | 91.2 | 2.72 | 16.1 |  |
| XCORE.XOUT.XMSN | NMOS | 12.14 | 0.164 | 0.147 | 0.157 | 0.149 | 8 | 214.5 | 13.49 | 17.7 | LOW |
| XCORE.XOUT.XMSP | PMOS | 12.78 | 0.271 | 0.260 | 0.168 | 0.144 | 23 | 226.2 | 4.42 | 17.7 | LOW |
| XCORE.XOUT.XMX | PMOS | 5.44 | 0.411 | 0.254 | 1.096 | 0.200 | 896 | 52.7 | 0.11 | 9.7 |  |
| XCORE.XOUT.XMY | NMOS | 5.44 | 0.164 | 0.147 | 0.164 | 0.149 | 15 | 96.0 | 5.71 | 17.7 | LOW |
| XCORE.XSUM.XMNC1 | NMOS | 42.06 | 0.172 | 0.179 | 0.103 | 0.145 | -42 | 847.8 | 119.51 | 20.2 | LOW |
| XCORE.XSUM.XMNC2 | NMOS | 42.62 | 0.147 | 0.182 | 0.556 | 0.142 | 415 | 888.9 | 37.66 | 20.9 |  |
| XCORE.XSUM.XMNS1 | NMOS | 75.05 | 0.386 | 0.089 | 0.283 | 0.280 | 2 | 472.8 | 35.88 | 6.3 | LOW |
| XCORE.XSUM.XMNS2 | NMOS | 75.79 | 0.386 | 0.089 | 0.307 | 0.280 | 27 | 482.9 | 25.88 | 6.4 | LOW |
| XCORE.XSUM.XMPC1 | PMOS | 42.06 | 0.369 | 0.309 | 0.706 | 0.161 | 545 | 615.2 | 3.80 | 14.6 |  |
| XCORE.XSUM.XMPC2 | PMOS | 41.97 | 0.373 | 0.309 | 0.232 | 0.163 | 69 | 594.6 | 13.50 | 14.2 |  |
| XCORE.XSUM.XMPJ1 | PMOS | 2.46 | 0.225 | 0.260 | 0.977 | 0.136 | 842 | 52.1 | 0.06 | 21.2 |  |
| XCORE.XSUM.XMPJ2 | PMOS | 2.46 | 0.225 | 0.260 | 0.953 | 0.136 | 817 | 52.1 | 0.06 | 21.1 |  |
| XCORE.XSUM.XMPK | PMOS | 1.19 | 0.225 | 0.260 | 0.225 | 0.136 | 89 | 24.8 | 0.14 | 20.9 |  |
| XCORE.XSUM.XMPK1 | PMOS | 2.36 | 0.225 | 0.260 | 0.168 | 0.136 | 32 | 49.0 | 0.60 | 20.8 | LOW |
| XCORE.XSUM.XMPK2 | PMOS | 2.35 | 0.225 | 0.260 | 0.164 | 0.136 | 28 | 49.0 | 0.64 | 20.8 | LOW |
| XCORE.XSUM.XMPS1 | PMOS | 41.57 | 0.341 | 0.261 | 0.168 | 0.166 | 2 | 541.1 | 24.06 | 13.0 | LOW |
| XCORE.XSUM.XMPS2 | PMOS | 41.46 | 0.341 | 0.261 | 0.164 | 0.166 | -2 | 538.9 | 26.28 | 13.0 | LOW |

## Summary

| Figure | Value |
| --- | --- |
| MOS devices | 88 |
| Supply current, bias included (uA) | 586.6 |
| OUT - INP (mV) | 0.47 |
| Input capacitance on INN at 100 kHz (fF) | 297.7 |
| Smallest VDS - VDSsat (mV) | -131 (XCORE.XINPUT.XMNMA) |
| Devices under 50 mV | XCORE.XINPUT.XMNMA -131, XCORE.XINPUT.XMNMB -131, XCORE.XINPUT.XMNMC -131, XCORE.XINPUT.XMNMD -131, XCORE.XOUT.XMFN -114, XCORE.XOUT.XMRQC -61, XCORE.XSUM.XMNC1 -42, XCORE.XOUT.XMFP -24, XCORE.XOUT.XMRNC -23, XCORE.XSUM.XMPS2 -2, XCORE.XSUM.XMPS1 2, XCORE.XSUM.XMNS1 2, XCORE.XOUT.XMSN 8, XCORE.XOUT.XMY 15, XCORE.XOUT.XMRQB 19, XCORE.XOUT.XMSP 23, XCORE.XOUT.XMGS 25, XCORE.XOUT.XMRP 26, XCORE.XSUM.XMNS2 27, XCORE.XBIAS.XMNCR 28, XCORE.XSUM.XMPK2 28, XCORE.XOUT.XMCN 30, XCORE.XOUT.XMGI 30, XCORE.XOUT.XMBN1 31, XCORE.XSUM.XMPK1 32, XCORE.XOUT.XMRN 35 |
