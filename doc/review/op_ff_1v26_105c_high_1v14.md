# Operating point at ff_1v26_105c, input at VDD - 0.2 V (0.940 V)

Made by `signoff sim signoff/jonbuf.toml review_op --corner ss_1v14_0c,ff_1v26_105c --at vdd=1.14,1.26 --at level=0,1 --out build/review/op_battery --schematic -j 2` on the schematic netlists with the kit's models, at ff_1v26_105c with VDD = 1.14 V. The deck is benches/review/op.sp, and the run folder is build/review/op_battery/spec/review_op/ff_1v26_105c_level_1.0_vdd_1.14.

Every MOS device that ngspice holds is listed, sorted by instance. PMOS values are magnitudes, and a device with VDS - VDSsat under 50 mV is marked LOW.

| Device | Type | ID (uA) | VGS (V) | VT (V) | VDS (V) | VDSsat (V) | VDS - VDSsat (mV) | gm (uS) | gds (uS) | gm/ID (1/V) | Flag |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| XCORE.XBIAS.XMFL | PMOS | 0.24 | 1.140 | 0.223 | 0.859 | 0.715 | 144 | 0.5 | 0.02 | 2.0 |  |
| XCORE.XBIAS.XMN1 | NMOS | 11.89 | 0.281 | 0.115 | 0.837 | 0.205 | 632 | 109.3 | 2.34 | 9.2 |  |
| XCORE.XBIAS.XMN2 | NMOS | 11.80 | 0.281 | 0.115 | 0.801 | 0.205 | 596 | 108.8 | 2.40 | 9.2 |  |
| XCORE.XBIAS.XMN3 | NMOS | 11.31 | 0.281 | 0.115 | 0.611 | 0.205 | 406 | 105.9 | 2.77 | 9.4 |  |
| XCORE.XBIAS.XMN5 | NMOS | 11.60 | 0.281 | 0.115 | 0.721 | 0.205 | 515 | 107.6 | 2.54 | 9.3 |  |
| XCORE.XBIAS.XMNB | NMOS | 10.24 | 0.281 | 0.115 | 0.281 | 0.205 | 76 | 99.1 | 3.97 | 9.7 |  |
| XCORE.XBIAS.XMNCR | NMOS | 12.13 | 0.171 | 0.178 | 0.171 | 0.145 | 26 | 242.4 | 17.94 | 20.0 | LOW |
| XCORE.XBIAS.XMP4 | PMOS | 12.13 | 0.339 | 0.261 | 0.698 | 0.166 | 532 | 162.4 | 0.64 | 13.4 |  |
| XCORE.XBIAS.XMPCR | PMOS | 11.31 | 0.374 | 0.307 | 0.374 | 0.164 | 210 | 159.2 | 1.94 | 14.1 |  |
| XCORE.XBIAS.XMPF | PMOS | 11.80 | 0.339 | 0.261 | 0.339 | 0.166 | 173 | 157.5 | 1.41 | 13.3 |  |
| XCORE.XBIAS.XMPT | PMOS | 11.89 | 0.303 | 0.273 | 0.303 | 0.152 | 151 | 193.0 | 2.29 | 16.2 |  |
| XCORE.XBIAS.XMPW | PMOS | 11.60 | 0.299 | 0.271 | 0.299 | 0.152 | 147 | 190.0 | 2.25 | 16.4 |  |
| XCORE.XINPUT.XMN1A | NMOS | 9.35 | 0.247 | 0.202 | 0.280 | 0.153 | 126 | 154.4 | 8.79 | 16.5 |  |
| XCORE.XINPUT.XMN1B | NMOS | 9.35 | 0.247 | 0.202 | 0.280 | 0.153 | 126 | 154.4 | 8.79 | 16.5 |  |
| XCORE.XINPUT.XMN1C | NMOS | 9.35 | 0.247 | 0.202 | 0.280 | 0.153 | 126 | 154.4 | 8.79 | 16.5 |  |
| XCORE.XINPUT.XMN1D | NMOS | 9.35 | 0.247 | 0.202 | 0.280 | 0.153 | 126 | 154.4 | 8.79 | 16.5 |  |
| XCORE.XINPUT.XMN2A | NMOS | 9.25 | 0.246 | 0.202 | 0.283 | 0.153 | 130 | 153.2 | 8.70 | 16.5 |  |
| XCORE.XINPUT.XMN2B | NMOS | 9.25 | 0.246 | 0.202 | 0.283 | 0.153 | 130 | 153.2 | 8.70 | 16.5 |  |
| XCORE.XINPUT.XMN2C | NMOS | 9.25 | 0.246 | 0.202 | 0.283 | 0.153 | 130 | 153.2 | 8.70 | 16.5 |  |
| XCORE.XINPUT.XMN2D | NMOS | 9.25 | 0.246 | 0.202 | 0.283 | 0.153 | 130 | 153.2 | 8.70 | 16.5 |  |
| XCORE.XINPUT.XMNK | NMOS | 18.92 | 0.145 | 0.116 | 0.732 | 0.151 | 581 | 301.7 | 8.15 | 15.9 |  |
| XCORE.XINPUT.XMNMA | NMOS | 13.07 | 0.145 | 0.116 | 0.145 | 0.151 | -6 | 223.9 | 15.93 | 17.1 | LOW |
| XCORE.XINPUT.XMNMB | NMOS | 13.07 | 0.145 | 0.116 | 0.145 | 0.151 | -6 | 223.9 | 15.93 | 17.1 | LOW |
| XCORE.XINPUT.XMNMC | NMOS | 13.07 | 0.145 | 0.116 | 0.145 | 0.151 | -6 | 223.9 | 15.93 | 17.1 | LOW |
| XCORE.XINPUT.XMNMD | NMOS | 13.07 | 0.145 | 0.116 | 0.145 | 0.151 | -6 | 223.9 | 15.93 | 17.1 | LOW |
| XCORE.XINPUT.XMNTA | NMOS | 18.61 | 0.145 | 0.116 | 0.694 | 0.151 | 543 | 297.8 | 8.33 | 16.0 |  |
| XCORE.XINPUT.XMNTB | NMOS | 18.61 | 0.145 | 0.116 | 0.694 | 0.151 | 543 | 297.8 | 8.33 | 16.0 |  |
| XCORE.XINPUT.XMNTC | NMOS | 18.61 | 0.145 | 0.116 | 0.694 | 0.151 | 543 | 297.8 | 8.33 | 16.0 |  |
| XCORE.XINPUT.XMNTD | NMOS | 18.61 | 0.145 | 0.116 | 0.694 | 0.151 | 543 | 297.8 | 8.33 | 16.0 |  |
| XCORE.XINPUT.XMP1A | PMOS | 0.12 | 0.094 | 0.270 | 0.757 | 0.132 | 625 | 2.8 | 0.00 | 23.9 |  |
| XCORE.XINPUT.XMP1B | PMOS | 0.12 | 0.094 | 0.270 | 0.757 | 0.132 | 625 | 2.8 | 0.00 | 23.9 |  |
| XCORE.XINPUT.XMP1C | PMOS | 0.12 | 0.094 | 0.270 | 0.757 | 0.132 | 625 | 2.8 | 0.00 | 23.9 |  |
| XCORE.XINPUT.XMP1D | PMOS | 0.12 | 0.094 | 0.270 | 0.757 | 0.132 | 625 | 2.8 | 0.00 | 23.9 |  |
| XCORE.XINPUT.XMP2A | PMOS | 0.12 | 0.095 | 0.270 | 0.741 | 0.132 | 608 | 2.9 | 0.00 | 23.9 |  |
| XCORE.XINPUT.XMP2B | PMOS | 0.12 | 0.095 | 0.270 | 0.741 | 0.132 | 608 | 2.9 | 0.00 | 23.9 |  |
| XCORE.XINPUT.XMP2C | PMOS | 0.12 | 0.095 | 0.270 | 0.741 | 0.132 | 608 | 2.9 | 0.00 | 23.9 |  |
| XCORE.XINPUT.XMP2D | PMOS | 0.12 | 0.095 | 0.270 | 0.741 | 0.132 | 608 | 2.9 | 0.00 | 23.9 |  |
| XCORE.XINPUT.XMPT | PMOS | 53.24 | 0.303 | 0.274 | 0.105 | 0.152 | -47 | 830.6 | 118.72 | 15.6 | LOW |
| XCORE.XINPUT.XMSW | PMOS | 52.28 | 0.314 | 0.271 | 0.890 | 0.156 | 733 | 811.6 | 3.66 | 15.5 |  |
| XCORE.XOUT.XMBN1 | PMOS | 1.11 | 0.257 | 0.260 | 0.182 | 0.141 | 41 | 20.7 | 0.27 | 18.7 | LOW |
| XCORE.XOUT.XMBN1C | PMOS | 1.11 | 0.346 | 0.298 | 0.749 | 0.158 | 591 | 17.1 | 0.09 | 15.5 |  |
| XCORE.XOUT.XMBN2 | PMOS | 2.50 | 0.339 | 0.260 | 0.816 | 0.166 | 650 | 33.4 | 0.11 | 13.3 |  |
| XCORE.XOUT.XMBP1 | NMOS | 1.10 | 0.151 | 0.147 | 0.195 | 0.146 | 48 | 20.4 | 1.05 | 18.5 | LOW |
| XCORE.XOUT.XMBP1C | NMOS | 1.10 | 0.185 | 0.174 | 0.637 | 0.147 | 490 | 18.9 | 0.64 | 17.1 |  |
| XCORE.XOUT.XMBP2 | NMOS | 1.95 | 0.281 | 0.132 | 0.623 | 0.198 | 425 | 19.2 | 0.49 | 9.8 |  |
| XCORE.XOUT.XMCD | NMOS | 0.00 | 0.754 | 0.076 | 0.000 | 0.542 | -542 | -1.1 | 2742.35 | n/a | capacitor |
| XCORE.XOUT.XMCN | NMOS | 8.38 | 0.171 | 0.178 | 0.137 | 0.146 | -8 | 164.3 | 14.64 | 19.6 | LOW |
| XCORE.XOUT.XMCP | PMOS | 8.83 | 0.342 | 0.301 | 0.260 | 0.155 | 105 | 139.5 | 2.19 | 15.8 |  |
| XCORE.XOUT.XMFN | NMOS | 1.11 | 0.227 | 0.170 | 0.055 | 0.159 | -104 | 15.1 | 12.35 | 13.7 | LOW |
| XCORE.XOUT.XMFP | PMOS | 1.10 | 0.353 | 0.298 | 0.133 | 0.160 | -28 | 15.9 | 1.42 | 14.4 | LOW |
| XCORE.XOUT.XMGB | NMOS | 1.40 | 0.214 | 0.171 | 0.214 | 0.155 | 59 | 22.5 | 1.21 | 16.0 |  |
| XCORE.XOUT.XMGF | PMOS | 0.30 | 0.339 | 0.249 | 0.760 | 0.171 | 589 | 3.8 | 0.01 | 12.8 |  |
| XCORE.XOUT.XMGI | PMOS | 1.11 | 0.257 | 0.260 | 0.182 | 0.141 | 40 | 20.7 | 0.27 | 18.7 | LOW |
| XCORE.XOUT.XMGIC | PMOS | 1.11 | 0.347 | 0.298 | 0.579 | 0.158 | 421 | 17.0 | 0.11 | 15.4 |  |
| XCORE.XOUT.XMGS | NMOS | 1.40 | 0.166 | 0.147 | 0.166 | 0.149 | 16 | 24.6 | 1.45 | 17.5 | LOW |
| XCORE.XOUT.XMIN | NMOS | 2.50 | 0.208 | 0.184 | 0.324 | 0.153 | 171 | 40.3 | 2.25 | 16.1 |  |
| XCORE.XOUT.XMIP | PMOS | 1.95 | 0.308 | 0.270 | 0.517 | 0.155 | 362 | 30.7 | 0.22 | 15.8 |  |
| XCORE.XOUT.XMNO | NMOS | 213.40 | 0.291 | 0.243 | 0.941 | 0.164 | 777 | 2645.3 | 102.55 | 12.4 |  |
| XCORE.XOUT.XMNR | NMOS | 10.31 | 0.321 | 0.243 | 0.754 | 0.174 | 581 | 116.7 | 5.32 | 11.3 |  |
| XCORE.XOUT.XMPO | PMOS | 398.80 | 0.436 | 0.283 | 0.199 | 0.206 | -7 | 3792.3 | 352.53 | 9.5 | LOW |
| XCORE.XOUT.XMPR | PMOS | 10.20 | 0.393 | 0.282 | 0.393 | 0.187 | 206 | 117.2 | 2.54 | 11.5 |  |
| XCORE.XOUT.XMRA | NMOS | 10.30 | 0.281 | 0.117 | 0.747 | 0.204 | 543 | 96.0 | 2.22 | 9.3 |  |
| XCORE.XOUT.XMRD | PMOS | 10.64 | 0.339 | 0.260 | 0.386 | 0.166 | 220 | 142.0 | 1.08 | 13.3 |  |
| XCORE.XOUT.XMRN | NMOS | 4.32 | 0.151 | 0.147 | 0.176 | 0.146 | 30 | 80.2 | 4.38 | 18.6 | LOW |
| XCORE.XOUT.XMRNC | NMOS | 4.32 | 0.204 | 0.172 | 0.145 | 0.152 | -7 | 73.4 | 5.68 | 17.0 | LOW |
| XCORE.XOUT.XMRP | PMOS | 4.42 | 0.257 | 0.260 | 0.178 | 0.141 | 37 | 82.7 | 1.15 | 18.7 | LOW |
| XCORE.XOUT.XMRPC | PMOS | 4.42 | 0.351 | 0.298 | 0.214 | 0.159 | 55 | 66.2 | 1.53 | 15.0 |  |
| XCORE.XOUT.XMRQ | NMOS | 4.41 | 0.151 | 0.147 | 0.196 | 0.146 | 50 | 81.6 | 4.20 | 18.5 | LOW |
| XCORE.XOUT.XMRQB | PMOS | 4.41 | 0.257 | 0.260 | 0.169 | 0.141 | 27 | 82.4 | 1.36 | 18.7 | LOW |
| XCORE.XOUT.XMRQC | PMOS | 4.41 | 0.360 | 0.297 | 0.088 | 0.163 | -75 | 57.8 | 19.62 | 13.1 | LOW |
| XCORE.XOUT.XMRQN | NMOS | 4.41 | 0.184 | 0.174 | 0.688 | 0.147 | 541 | 75.6 | 2.42 | 17.2 |  |
| XCORE.XOUT.XMSN | NMOS | 9.49 | 0.151 | 0.147 | 0.153 | 0.146 | 7 | 176.6 | 11.03 | 18.6 | LOW |
| XCORE.XOUT.XMSP | PMOS | 9.93 | 0.257 | 0.260 | 0.175 | 0.141 | 34 | 185.8 | 2.72 | 18.7 | LOW |
| XCORE.XOUT.XMX | PMOS | 4.20 | 0.386 | 0.254 | 0.989 | 0.188 | 802 | 45.0 | 0.10 | 10.7 |  |
| XCORE.XOUT.XMY | NMOS | 4.20 | 0.151 | 0.147 | 0.151 | 0.146 | 4 | 78.2 | 5.01 | 18.6 | LOW |
| XCORE.XSUM.XMNC1 | NMOS | 38.27 | 0.165 | 0.179 | 0.114 | 0.144 | -30 | 787.8 | 90.27 | 20.6 | LOW |
| XCORE.XSUM.XMNC2 | NMOS | 38.91 | 0.148 | 0.181 | 0.410 | 0.142 | 268 | 815.9 | 41.71 | 21.0 |  |
| XCORE.XSUM.XMNS1 | NMOS | 77.69 | 0.392 | 0.089 | 0.277 | 0.284 | -7 | 477.9 | 42.70 | 6.2 | LOW |
| XCORE.XSUM.XMNS2 | NMOS | 78.31 | 0.392 | 0.089 | 0.294 | 0.284 | 10 | 487.1 | 32.85 | 6.2 | LOW |
| XCORE.XSUM.XMPC1 | PMOS | 38.27 | 0.363 | 0.309 | 0.582 | 0.159 | 423 | 573.1 | 4.10 | 15.0 |  |
| XCORE.XSUM.XMPC2 | PMOS | 38.46 | 0.366 | 0.308 | 0.272 | 0.160 | 112 | 562.8 | 9.47 | 14.6 |  |
| XCORE.XSUM.XMPJ1 | PMOS | 38.94 | 0.408 | 0.261 | 0.863 | 0.196 | 666 | 390.9 | 1.66 | 10.0 |  |
| XCORE.XSUM.XMPJ2 | PMOS | 38.92 | 0.408 | 0.261 | 0.846 | 0.196 | 649 | 390.7 | 1.69 | 10.0 |  |
| XCORE.XSUM.XMPK | PMOS | 18.92 | 0.408 | 0.261 | 0.408 | 0.196 | 212 | 189.9 | 1.95 | 10.0 |  |
| XCORE.XSUM.XMPK1 | PMOS | 35.28 | 0.408 | 0.261 | 0.166 | 0.196 | -30 | 338.2 | 39.67 | 9.6 | LOW |
| XCORE.XSUM.XMPK2 | PMOS | 35.16 | 0.408 | 0.261 | 0.163 | 0.196 | -33 | 335.8 | 42.40 | 9.6 | LOW |
| XCORE.XSUM.XMPS1 | PMOS | 40.39 | 0.339 | 0.261 | 0.166 | 0.166 | 1 | 530.4 | 24.06 | 13.1 | LOW |
| XCORE.XSUM.XMPS2 | PMOS | 40.31 | 0.339 | 0.261 | 0.163 | 0.166 | -2 | 528.8 | 25.69 | 13.1 | LOW |

## Summary

| Figure | Value |
| --- | --- |
| MOS devices | 88 |
| Supply current, bias included (uA) | 819.7 |
| OUT - INP (mV) | 0.80 |
| Input capacitance on INN at 100 kHz (fF) | 388.5 |
| Smallest VDS - VDSsat (mV) | -104 (XCORE.XOUT.XMFN) |
| Devices under 50 mV | XCORE.XOUT.XMFN -104, XCORE.XOUT.XMRQC -75, XCORE.XINPUT.XMPT -47, XCORE.XSUM.XMPK2 -33, XCORE.XSUM.XMPK1 -30, XCORE.XSUM.XMNC1 -30, XCORE.XOUT.XMFP -28, XCORE.XOUT.XMCN -8, XCORE.XOUT.XMPO -7, XCORE.XOUT.XMRNC -7, XCORE.XSUM.XMNS1 -7, XCORE.XINPUT.XMNMA -6, XCORE.XINPUT.XMNMB -6, XCORE.XINPUT.XMNMC -6, XCORE.XINPUT.XMNMD -6, XCORE.XSUM.XMPS2 -2, XCORE.XSUM.XMPS1 1, XCORE.XOUT.XMY 4, XCORE.XOUT.XMSN 7, XCORE.XSUM.XMNS2 10, XCORE.XOUT.XMGS 16, XCORE.XBIAS.XMNCR 26, XCORE.XOUT.XMRQB 27, XCORE.XOUT.XMRN 30, XCORE.XOUT.XMSP 34, XCORE.XOUT.XMRP 37, XCORE.XOUT.XMGI 40, XCORE.XOUT.XMBN1 41, XCORE.XOUT.XMBP1 48, XCORE.XOUT.XMRQ 50 |
