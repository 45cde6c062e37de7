# Operating point at ff_1v26_105c, input at VDD - 0.2 V (1.060 V)

Made by `signoff sim signoff/jonbuf.toml review_op --corner ss_1v14_0c,ff_1v26_105c --at vdd=1.14,1.26 --at level=0,1 --out build/review/op_battery --schematic -j 2` on the schematic netlists with the kit's models, at ff_1v26_105c with VDD = 1.26 V. The deck is benches/review/op.sp, and the run folder is build/review/op_battery/spec/review_op/ff_1v26_105c_level_1.0_vdd_1.26.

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
| XCORE.XBIAS.XMPT | PMOS | 12.22 | 0.305 | 0.273 | 0.305 | 0.153 | 152 | 197.0 | 2.35 | 16.1 |  |
| XCORE.XBIAS.XMPW | PMOS | 11.95 | 0.301 | 0.271 | 0.301 | 0.152 | 148 | 194.3 | 2.32 | 16.3 |  |
| XCORE.XINPUT.XMN1A | NMOS | 10.08 | 0.261 | 0.211 | 0.288 | 0.154 | 134 | 163.1 | 9.44 | 16.2 |  |
| XCORE.XINPUT.XMN1B | NMOS | 10.08 | 0.261 | 0.211 | 0.288 | 0.154 | 134 | 163.1 | 9.44 | 16.2 |  |
| XCORE.XINPUT.XMN1C | NMOS | 10.08 | 0.261 | 0.211 | 0.288 | 0.154 | 134 | 163.1 | 9.44 | 16.2 |  |
| XCORE.XINPUT.XMN1D | NMOS | 10.08 | 0.261 | 0.211 | 0.288 | 0.154 | 134 | 163.1 | 9.44 | 16.2 |  |
| XCORE.XINPUT.XMN2A | NMOS | 9.99 | 0.260 | 0.211 | 0.292 | 0.154 | 138 | 162.0 | 9.34 | 16.2 |  |
| XCORE.XINPUT.XMN2B | NMOS | 9.99 | 0.260 | 0.211 | 0.292 | 0.154 | 138 | 162.0 | 9.34 | 16.2 |  |
| XCORE.XINPUT.XMN2C | NMOS | 9.99 | 0.260 | 0.211 | 0.292 | 0.154 | 138 | 162.0 | 9.34 | 16.2 |  |
| XCORE.XINPUT.XMN2D | NMOS | 9.99 | 0.260 | 0.211 | 0.292 | 0.154 | 138 | 162.0 | 9.34 | 16.2 |  |
| XCORE.XINPUT.XMNK | NMOS | 20.42 | 0.147 | 0.116 | 0.844 | 0.152 | 692 | 319.7 | 7.85 | 15.7 |  |
| XCORE.XINPUT.XMNMA | NMOS | 13.55 | 0.147 | 0.116 | 0.147 | 0.152 | -5 | 230.1 | 16.10 | 17.0 | LOW |
| XCORE.XINPUT.XMNMB | NMOS | 13.55 | 0.147 | 0.116 | 0.147 | 0.152 | -5 | 230.1 | 16.10 | 17.0 | LOW |
| XCORE.XINPUT.XMNMC | NMOS | 13.55 | 0.147 | 0.116 | 0.147 | 0.152 | -5 | 230.1 | 16.10 | 17.0 | LOW |
| XCORE.XINPUT.XMNMD | NMOS | 13.55 | 0.147 | 0.116 | 0.147 | 0.152 | -5 | 230.1 | 16.10 | 17.0 | LOW |
| XCORE.XINPUT.XMNTA | NMOS | 20.07 | 0.147 | 0.116 | 0.800 | 0.152 | 648 | 315.4 | 8.04 | 15.7 |  |
| XCORE.XINPUT.XMNTB | NMOS | 20.07 | 0.147 | 0.116 | 0.800 | 0.152 | 648 | 315.4 | 8.04 | 15.7 |  |
| XCORE.XINPUT.XMNTC | NMOS | 20.07 | 0.147 | 0.116 | 0.800 | 0.152 | 648 | 315.4 | 8.04 | 15.7 |  |
| XCORE.XINPUT.XMNTD | NMOS | 20.07 | 0.147 | 0.116 | 0.800 | 0.152 | 648 | 315.4 | 8.04 | 15.7 |  |
| XCORE.XINPUT.XMP1A | PMOS | 0.11 | 0.090 | 0.270 | 0.865 | 0.132 | 733 | 2.6 | 0.00 | 23.9 |  |
| XCORE.XINPUT.XMP1B | PMOS | 0.11 | 0.090 | 0.270 | 0.865 | 0.132 | 733 | 2.6 | 0.00 | 23.9 |  |
| XCORE.XINPUT.XMP1C | PMOS | 0.11 | 0.090 | 0.270 | 0.865 | 0.132 | 733 | 2.6 | 0.00 | 23.9 |  |
| XCORE.XINPUT.XMP1D | PMOS | 0.11 | 0.090 | 0.270 | 0.865 | 0.132 | 733 | 2.6 | 0.00 | 23.9 |  |
| XCORE.XINPUT.XMP2A | PMOS | 0.11 | 0.091 | 0.270 | 0.844 | 0.132 | 712 | 2.6 | 0.00 | 23.9 |  |
| XCORE.XINPUT.XMP2B | PMOS | 0.11 | 0.091 | 0.270 | 0.844 | 0.132 | 712 | 2.6 | 0.00 | 23.9 |  |
| XCORE.XINPUT.XMP2C | PMOS | 0.11 | 0.091 | 0.270 | 0.844 | 0.132 | 712 | 2.6 | 0.00 | 23.9 |  |
| XCORE.XINPUT.XMP2D | PMOS | 0.11 | 0.091 | 0.270 | 0.844 | 0.132 | 712 | 2.6 | 0.00 | 23.9 |  |
| XCORE.XINPUT.XMPT | PMOS | 55.06 | 0.305 | 0.274 | 0.109 | 0.153 | -44 | 855.2 | 112.30 | 15.5 | LOW |
| XCORE.XINPUT.XMSW | PMOS | 54.18 | 0.316 | 0.271 | 1.004 | 0.157 | 847 | 835.0 | 3.44 | 15.4 |  |
| XCORE.XOUT.XMBN1 | PMOS | 1.42 | 0.271 | 0.260 | 0.176 | 0.144 | 31 | 25.2 | 0.43 | 17.7 | LOW |
| XCORE.XOUT.XMBN1C | PMOS | 1.42 | 0.361 | 0.297 | 0.875 | 0.163 | 712 | 20.6 | 0.10 | 14.4 |  |
| XCORE.XOUT.XMBN2 | PMOS | 2.58 | 0.341 | 0.260 | 0.918 | 0.167 | 752 | 34.2 | 0.10 | 13.2 |  |
| XCORE.XOUT.XMBP1 | NMOS | 1.42 | 0.164 | 0.147 | 0.207 | 0.149 | 58 | 24.9 | 1.27 | 17.5 |  |
| XCORE.XOUT.XMBP1C | NMOS | 1.42 | 0.199 | 0.176 | 0.743 | 0.149 | 593 | 22.8 | 0.70 | 16.1 |  |
| XCORE.XOUT.XMBP2 | NMOS | 2.01 | 0.282 | 0.132 | 0.736 | 0.198 | 538 | 19.6 | 0.45 | 9.7 |  |
| XCORE.XOUT.XMCD | NMOS | 0.00 | 0.849 | 0.076 | 0.000 | 0.611 | -611 | -1.9 | 3095.31 | n/a | capacitor |
| XCORE.XOUT.XMCN | NMOS | 10.72 | 0.185 | 0.178 | 0.130 | 0.148 | -18 | 200.0 | 20.00 | 18.7 | LOW |
| XCORE.XOUT.XMCP | PMOS | 11.37 | 0.357 | 0.300 | 0.276 | 0.160 | 116 | 167.5 | 2.74 | 14.7 |  |
| XCORE.XOUT.XMFN | NMOS | 1.42 | 0.249 | 0.170 | 0.053 | 0.167 | -114 | 17.0 | 18.05 | 11.9 | LOW |
| XCORE.XOUT.XMFP | PMOS | 1.42 | 0.369 | 0.297 | 0.142 | 0.166 | -24 | 19.0 | 1.65 | 13.4 | LOW |
| XCORE.XOUT.XMGB | NMOS | 1.73 | 0.228 | 0.172 | 0.228 | 0.159 | 70 | 26.2 | 1.39 | 15.1 |  |
| XCORE.XOUT.XMGF | PMOS | 0.31 | 0.341 | 0.249 | 0.854 | 0.172 | 683 | 3.9 | 0.01 | 12.7 |  |
| XCORE.XOUT.XMGI | PMOS | 1.42 | 0.271 | 0.260 | 0.175 | 0.144 | 30 | 25.2 | 0.43 | 17.7 | LOW |
| XCORE.XOUT.XMGIC | PMOS | 1.42 | 0.362 | 0.297 | 0.680 | 0.164 | 516 | 20.4 | 0.13 | 14.4 |  |
| XCORE.XOUT.XMGS | NMOS | 1.73 | 0.177 | 0.147 | 0.177 | 0.152 | 25 | 28.9 | 1.64 | 16.7 | LOW |
| XCORE.XOUT.XMIN | NMOS | 2.58 | 0.210 | 0.184 | 0.342 | 0.153 | 188 | 41.3 | 2.26 | 16.0 |  |
| XCORE.XOUT.XMIP | PMOS | 2.01 | 0.310 | 0.270 | 0.524 | 0.156 | 369 | 31.4 | 0.22 | 15.6 |  |
| XCORE.XOUT.XMNO | NMOS | 215.28 | 0.287 | 0.243 | 1.061 | 0.163 | 898 | 2670.5 | 94.14 | 12.4 |  |
| XCORE.XOUT.XMNR | NMOS | 10.36 | 0.317 | 0.243 | 0.849 | 0.172 | 677 | 117.1 | 4.93 | 11.3 |  |
| XCORE.XOUT.XMPO | PMOS | 430.65 | 0.444 | 0.283 | 0.199 | 0.210 | -11 | 3963.1 | 397.51 | 9.2 | LOW |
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
| XCORE.XOUT.XMSN | NMOS | 12.14 | 0.164 | 0.147 | 0.157 | 0.149 | 8 | 214.5 | 13.50 | 17.7 | LOW |
| XCORE.XOUT.XMSP | PMOS | 12.78 | 0.271 | 0.260 | 0.168 | 0.144 | 23 | 226.2 | 4.42 | 17.7 | LOW |
| XCORE.XOUT.XMX | PMOS | 5.44 | 0.411 | 0.254 | 1.096 | 0.200 | 896 | 52.7 | 0.11 | 9.7 |  |
| XCORE.XOUT.XMY | NMOS | 5.44 | 0.164 | 0.147 | 0.164 | 0.149 | 15 | 96.0 | 5.71 | 17.7 | LOW |
| XCORE.XSUM.XMNC1 | NMOS | 39.49 | 0.168 | 0.180 | 0.113 | 0.144 | -31 | 809.0 | 94.35 | 20.5 | LOW |
| XCORE.XSUM.XMNC2 | NMOS | 40.27 | 0.147 | 0.182 | 0.509 | 0.142 | 367 | 845.3 | 38.02 | 21.0 |  |
| XCORE.XSUM.XMNS1 | NMOS | 82.13 | 0.400 | 0.089 | 0.287 | 0.289 | -3 | 494.7 | 41.72 | 6.0 | LOW |
| XCORE.XSUM.XMNS2 | NMOS | 82.88 | 0.400 | 0.089 | 0.308 | 0.289 | 18 | 505.3 | 30.72 | 6.1 | LOW |
| XCORE.XSUM.XMPC1 | PMOS | 39.49 | 0.365 | 0.310 | 0.688 | 0.160 | 528 | 588.4 | 3.64 | 14.9 |  |
| XCORE.XSUM.XMPC2 | PMOS | 39.62 | 0.369 | 0.309 | 0.275 | 0.161 | 114 | 575.0 | 9.67 | 14.5 |  |
| XCORE.XSUM.XMPJ1 | PMOS | 42.20 | 0.416 | 0.261 | 0.973 | 0.200 | 773 | 411.1 | 1.57 | 9.7 |  |
| XCORE.XSUM.XMPJ2 | PMOS | 42.16 | 0.416 | 0.261 | 0.952 | 0.200 | 752 | 410.8 | 1.61 | 9.7 |  |
| XCORE.XSUM.XMPK | PMOS | 20.42 | 0.416 | 0.261 | 0.416 | 0.200 | 215 | 199.0 | 2.07 | 9.7 |  |
| XCORE.XSUM.XMPK1 | PMOS | 38.17 | 0.416 | 0.261 | 0.172 | 0.200 | -28 | 355.4 | 40.49 | 9.3 | LOW |
| XCORE.XSUM.XMPK2 | PMOS | 38.02 | 0.416 | 0.261 | 0.168 | 0.200 | -32 | 352.7 | 43.69 | 9.3 | LOW |
| XCORE.XSUM.XMPS1 | PMOS | 41.65 | 0.341 | 0.261 | 0.172 | 0.166 | 5 | 542.8 | 22.37 | 13.0 | LOW |
| XCORE.XSUM.XMPS2 | PMOS | 41.57 | 0.341 | 0.261 | 0.168 | 0.166 | 2 | 541.1 | 24.06 | 13.0 | LOW |

## Summary

| Figure | Value |
| --- | --- |
| MOS devices | 88 |
| Supply current, bias included (uA) | 879.5 |
| OUT - INP (mV) | 0.75 |
| Input capacitance on INN at 100 kHz (fF) | 389.3 |
| Smallest VDS - VDSsat (mV) | -114 (XCORE.XOUT.XMFN) |
| Devices under 50 mV | XCORE.XOUT.XMFN -114, XCORE.XOUT.XMRQC -61, XCORE.XINPUT.XMPT -44, XCORE.XSUM.XMPK2 -32, XCORE.XSUM.XMNC1 -31, XCORE.XSUM.XMPK1 -28, XCORE.XOUT.XMFP -24, XCORE.XOUT.XMRNC -23, XCORE.XOUT.XMCN -18, XCORE.XOUT.XMPO -11, XCORE.XINPUT.XMNMA -5, XCORE.XINPUT.XMNMB -5, XCORE.XINPUT.XMNMC -5, XCORE.XINPUT.XMNMD -5, XCORE.XSUM.XMNS1 -3, XCORE.XSUM.XMPS2 2, XCORE.XSUM.XMPS1 5, XCORE.XOUT.XMSN 8, XCORE.XOUT.XMY 15, XCORE.XSUM.XMNS2 18, XCORE.XOUT.XMRQB 19, XCORE.XOUT.XMSP 23, XCORE.XOUT.XMGS 25, XCORE.XOUT.XMRP 26, XCORE.XBIAS.XMNCR 28, XCORE.XOUT.XMGI 30, XCORE.XOUT.XMBN1 31, XCORE.XOUT.XMRN 35 |
