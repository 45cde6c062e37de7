# Operating point at tt_1v20_27c, input at mid-supply (0.600 V)

Made by `signoff sim signoff/jonbuf.toml review_op --corner tt_1v20_27c --at level=0,0.5,1 --out build/review/op_tt_1v20_27c --schematic -j 2` on the schematic netlists with the kit's models, at tt_1v20_27c with VDD = 1.2 V. The deck is benches/review/op.sp, and the run folder is build/review/op_tt_1v20_27c/spec/review_op/tt_1v20_27c_level_0.5.

Every MOS device that ngspice holds is listed, sorted by instance. PMOS values are magnitudes, and a device with VDS - VDSsat under 50 mV is marked LOW.

| Device | Type | ID (uA) | VGS (V) | VT (V) | VDS (V) | VDSsat (V) | VDS - VDSsat (mV) | gm (uS) | gds (uS) | gm/ID (1/V) | Flag |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| XCORE.XBIAS.XMFL | PMOS | 0.29 | 1.200 | 0.349 | 0.854 | 0.664 | 190 | 0.6 | 0.01 | 2.2 |  |
| XCORE.XBIAS.XMN1 | NMOS | 11.80 | 0.346 | 0.211 | 0.796 | 0.166 | 630 | 135.4 | 2.82 | 11.5 |  |
| XCORE.XBIAS.XMN2 | NMOS | 11.72 | 0.346 | 0.211 | 0.768 | 0.166 | 602 | 134.8 | 2.87 | 11.5 |  |
| XCORE.XBIAS.XMN3 | NMOS | 11.09 | 0.346 | 0.211 | 0.565 | 0.166 | 399 | 130.2 | 3.34 | 11.7 |  |
| XCORE.XBIAS.XMN5 | NMOS | 11.43 | 0.346 | 0.211 | 0.670 | 0.166 | 504 | 132.7 | 3.08 | 11.6 |  |
| XCORE.XBIAS.XMNB | NMOS | 10.29 | 0.346 | 0.211 | 0.346 | 0.166 | 180 | 123.9 | 4.07 | 12.0 |  |
| XCORE.XBIAS.XMNCR | NMOS | 11.93 | 0.273 | 0.280 | 0.273 | 0.116 | 157 | 296.5 | 16.29 | 24.9 |  |
| XCORE.XBIAS.XMP4 | PMOS | 11.93 | 0.432 | 0.354 | 0.635 | 0.138 | 496 | 186.0 | 0.86 | 15.6 |  |
| XCORE.XBIAS.XMPCR | PMOS | 11.09 | 0.469 | 0.401 | 0.469 | 0.136 | 333 | 183.1 | 1.85 | 16.5 |  |
| XCORE.XBIAS.XMPF | PMOS | 11.72 | 0.432 | 0.354 | 0.432 | 0.138 | 294 | 182.6 | 1.28 | 15.6 |  |
| XCORE.XBIAS.XMPT | PMOS | 11.80 | 0.404 | 0.366 | 0.404 | 0.125 | 279 | 228.7 | 2.11 | 19.4 |  |
| XCORE.XBIAS.XMPW | PMOS | 11.43 | 0.400 | 0.364 | 0.400 | 0.124 | 276 | 224.2 | 2.05 | 19.6 |  |
| XCORE.XINPUT.XMN1A | NMOS | 0.72 | 0.198 | 0.272 | 0.626 | 0.109 | 516 | 22.0 | 0.60 | 30.8 |  |
| XCORE.XINPUT.XMN1B | NMOS | 0.72 | 0.198 | 0.272 | 0.626 | 0.109 | 516 | 22.0 | 0.60 | 30.8 |  |
| XCORE.XINPUT.XMN1C | NMOS | 0.72 | 0.198 | 0.272 | 0.626 | 0.109 | 516 | 22.0 | 0.60 | 30.8 |  |
| XCORE.XINPUT.XMN1D | NMOS | 0.72 | 0.198 | 0.272 | 0.626 | 0.109 | 516 | 22.0 | 0.60 | 30.8 |  |
| XCORE.XINPUT.XMN2A | NMOS | 0.71 | 0.197 | 0.272 | 0.628 | 0.109 | 519 | 21.9 | 0.59 | 30.8 |  |
| XCORE.XINPUT.XMN2B | NMOS | 0.71 | 0.197 | 0.272 | 0.628 | 0.109 | 519 | 21.9 | 0.59 | 30.8 |  |
| XCORE.XINPUT.XMN2C | NMOS | 0.71 | 0.197 | 0.272 | 0.628 | 0.109 | 519 | 21.9 | 0.59 | 30.8 |  |
| XCORE.XINPUT.XMN2D | NMOS | 0.71 | 0.197 | 0.272 | 0.628 | 0.109 | 519 | 21.9 | 0.59 | 30.8 |  |
| XCORE.XINPUT.XMNK | NMOS | 1.94 | 0.148 | 0.214 | 0.843 | 0.110 | 733 | 57.6 | 1.04 | 29.7 |  |
| XCORE.XINPUT.XMNMA | NMOS | 1.08 | 0.148 | 0.214 | 0.148 | 0.110 | 38 | 32.6 | 1.34 | 30.1 | LOW |
| XCORE.XINPUT.XMNMB | NMOS | 1.08 | 0.148 | 0.214 | 0.148 | 0.110 | 38 | 32.6 | 1.34 | 30.1 | LOW |
| XCORE.XINPUT.XMNMC | NMOS | 1.08 | 0.148 | 0.214 | 0.148 | 0.110 | 38 | 32.6 | 1.34 | 30.1 | LOW |
| XCORE.XINPUT.XMNMD | NMOS | 1.08 | 0.148 | 0.214 | 0.148 | 0.110 | 38 | 32.6 | 1.34 | 30.1 | LOW |
| XCORE.XINPUT.XMNTA | NMOS | 1.42 | 0.148 | 0.214 | 0.403 | 0.110 | 293 | 42.6 | 1.30 | 29.9 |  |
| XCORE.XINPUT.XMNTB | NMOS | 1.42 | 0.148 | 0.214 | 0.403 | 0.110 | 293 | 42.6 | 1.30 | 29.9 |  |
| XCORE.XINPUT.XMNTC | NMOS | 1.42 | 0.148 | 0.214 | 0.403 | 0.110 | 293 | 42.6 | 1.30 | 29.9 |  |
| XCORE.XINPUT.XMNTD | NMOS | 1.42 | 0.148 | 0.214 | 0.403 | 0.110 | 293 | 42.6 | 1.30 | 29.9 |  |
| XCORE.XINPUT.XMP1A | PMOS | 6.49 | 0.380 | 0.364 | 0.691 | 0.119 | 572 | 143.2 | 0.66 | 22.1 |  |
| XCORE.XINPUT.XMP1B | PMOS | 6.49 | 0.380 | 0.364 | 0.691 | 0.119 | 572 | 143.2 | 0.66 | 22.1 |  |
| XCORE.XINPUT.XMP1C | PMOS | 6.49 | 0.380 | 0.364 | 0.691 | 0.119 | 572 | 143.2 | 0.66 | 22.1 |  |
| XCORE.XINPUT.XMP1D | PMOS | 6.49 | 0.380 | 0.364 | 0.691 | 0.119 | 572 | 143.2 | 0.66 | 22.1 |  |
| XCORE.XINPUT.XMP2A | PMOS | 6.53 | 0.381 | 0.364 | 0.677 | 0.119 | 558 | 143.7 | 0.68 | 22.0 |  |
| XCORE.XINPUT.XMP2B | PMOS | 6.53 | 0.381 | 0.364 | 0.677 | 0.119 | 558 | 143.7 | 0.68 | 22.0 |  |
| XCORE.XINPUT.XMP2C | PMOS | 6.53 | 0.381 | 0.364 | 0.677 | 0.119 | 558 | 143.7 | 0.68 | 22.0 |  |
| XCORE.XINPUT.XMP2D | PMOS | 6.53 | 0.381 | 0.364 | 0.677 | 0.119 | 558 | 143.7 | 0.68 | 22.0 |  |
| XCORE.XINPUT.XMPT | PMOS | 56.42 | 0.404 | 0.366 | 0.219 | 0.125 | 94 | 1084.7 | 19.38 | 19.2 |  |
| XCORE.XINPUT.XMSW | PMOS | 4.33 | 0.311 | 0.364 | 0.833 | 0.107 | 725 | 125.9 | 0.24 | 29.1 |  |
| XCORE.XOUT.XMBN1 | PMOS | 0.69 | 0.344 | 0.353 | 0.209 | 0.111 | 99 | 17.2 | 0.12 | 25.0 |  |
| XCORE.XOUT.XMBN1C | PMOS | 0.69 | 0.426 | 0.396 | 0.687 | 0.122 | 565 | 14.4 | 0.07 | 20.9 |  |
| XCORE.XOUT.XMBN2 | PMOS | 2.45 | 0.432 | 0.353 | 0.688 | 0.139 | 549 | 38.0 | 0.16 | 15.6 |  |
| XCORE.XOUT.XMBP1 | NMOS | 0.69 | 0.232 | 0.247 | 0.267 | 0.114 | 153 | 17.4 | 0.72 | 25.3 |  |
| XCORE.XOUT.XMBP1C | NMOS | 0.69 | 0.277 | 0.282 | 0.531 | 0.115 | 416 | 16.3 | 0.55 | 23.8 |  |
| XCORE.XOUT.XMBP2 | NMOS | 1.70 | 0.346 | 0.232 | 0.572 | 0.155 | 417 | 21.7 | 0.54 | 12.8 |  |
| XCORE.XOUT.XMCD | NMOS | 0.00 | 0.761 | 0.164 | 0.000 | 0.475 | -475 | -0.2 | 3785.82 | n/a | capacitor |
| XCORE.XOUT.XMCN | NMOS | 5.34 | 0.268 | 0.287 | 0.184 | 0.115 | 69 | 140.4 | 8.53 | 26.3 |  |
| XCORE.XOUT.XMCP | PMOS | 5.50 | 0.422 | 0.397 | 0.278 | 0.121 | 158 | 116.7 | 1.38 | 21.2 |  |
| XCORE.XOUT.XMFN | NMOS | 0.69 | 0.301 | 0.280 | 0.060 | 0.120 | -60 | 14.9 | 4.85 | 21.7 | LOW |
| XCORE.XOUT.XMFP | PMOS | 0.69 | 0.429 | 0.396 | 0.196 | 0.124 | 73 | 13.8 | 0.26 | 20.1 |  |
| XCORE.XOUT.XMGB | NMOS | 0.95 | 0.298 | 0.280 | 0.298 | 0.120 | 178 | 20.9 | 0.93 | 21.9 |  |
| XCORE.XOUT.XMGF | PMOS | 0.27 | 0.432 | 0.350 | 0.656 | 0.140 | 515 | 4.1 | 0.02 | 15.4 |  |
| XCORE.XOUT.XMGI | PMOS | 0.69 | 0.344 | 0.353 | 0.208 | 0.111 | 97 | 17.2 | 0.12 | 25.0 |  |
| XCORE.XOUT.XMGIC | PMOS | 0.69 | 0.427 | 0.396 | 0.448 | 0.123 | 325 | 14.2 | 0.11 | 20.6 |  |
| XCORE.XOUT.XMGS | NMOS | 0.95 | 0.246 | 0.247 | 0.246 | 0.116 | 130 | 22.7 | 0.97 | 23.8 |  |
| XCORE.XOUT.XMIN | NMOS | 2.45 | 0.304 | 0.286 | 0.512 | 0.122 | 390 | 48.9 | 1.98 | 20.0 |  |
| XCORE.XOUT.XMIP | PMOS | 1.70 | 0.402 | 0.363 | 0.628 | 0.125 | 502 | 32.9 | 0.20 | 19.4 |  |
| XCORE.XOUT.XMNO | NMOS | 275.43 | 0.428 | 0.345 | 0.600 | 0.147 | 453 | 3680.8 | 173.33 | 13.4 |  |
| XCORE.XOUT.XMNR | NMOS | 10.46 | 0.423 | 0.345 | 0.761 | 0.145 | 616 | 138.4 | 5.64 | 13.2 |  |
| XCORE.XOUT.XMPO | PMOS | 275.59 | 0.484 | 0.377 | 0.600 | 0.157 | 442 | 3635.2 | 55.14 | 13.2 |  |
| XCORE.XOUT.XMPR | PMOS | 10.09 | 0.485 | 0.377 | 0.485 | 0.158 | 327 | 132.7 | 2.43 | 13.1 |  |
| XCORE.XOUT.XMRA | NMOS | 10.14 | 0.346 | 0.213 | 0.715 | 0.165 | 550 | 118.2 | 2.64 | 11.7 |  |
| XCORE.XOUT.XMRD | PMOS | 10.51 | 0.432 | 0.353 | 0.439 | 0.138 | 300 | 163.7 | 1.13 | 15.6 |  |
| XCORE.XOUT.XMRN | NMOS | 2.71 | 0.232 | 0.247 | 0.254 | 0.114 | 140 | 68.6 | 2.89 | 25.4 |  |
| XCORE.XOUT.XMRNC | NMOS | 2.71 | 0.290 | 0.281 | 0.169 | 0.118 | 51 | 63.9 | 3.24 | 23.6 |  |
| XCORE.XOUT.XMRP | PMOS | 2.75 | 0.344 | 0.353 | 0.207 | 0.111 | 96 | 68.6 | 0.47 | 25.0 |  |
| XCORE.XOUT.XMRPC | PMOS | 2.75 | 0.428 | 0.396 | 0.278 | 0.123 | 155 | 55.8 | 0.69 | 20.3 |  |
| XCORE.XOUT.XMRQ | NMOS | 2.75 | 0.232 | 0.247 | 0.269 | 0.114 | 155 | 69.6 | 2.88 | 25.3 |  |
| XCORE.XOUT.XMRQB | PMOS | 2.75 | 0.344 | 0.353 | 0.204 | 0.111 | 94 | 68.6 | 0.47 | 25.0 |  |
| XCORE.XOUT.XMRQC | PMOS | 2.75 | 0.431 | 0.396 | 0.140 | 0.124 | 16 | 54.2 | 1.94 | 19.7 | LOW |
| XCORE.XOUT.XMRQN | NMOS | 2.75 | 0.275 | 0.282 | 0.587 | 0.115 | 472 | 65.6 | 2.07 | 23.9 |  |
| XCORE.XOUT.XMSN | NMOS | 6.02 | 0.232 | 0.247 | 0.244 | 0.114 | 130 | 153.0 | 6.51 | 25.4 |  |
| XCORE.XOUT.XMSP | PMOS | 6.19 | 0.344 | 0.353 | 0.206 | 0.111 | 95 | 154.4 | 1.06 | 25.0 |  |
| XCORE.XOUT.XMX | PMOS | 2.64 | 0.439 | 0.347 | 0.968 | 0.143 | 825 | 38.7 | 0.08 | 14.6 |  |
| XCORE.XOUT.XMY | NMOS | 2.64 | 0.232 | 0.247 | 0.232 | 0.114 | 118 | 67.2 | 2.89 | 25.4 |  |
| XCORE.XSUM.XMNC1 | NMOS | 40.64 | 0.276 | 0.279 | 0.125 | 0.117 | 8 | 1031.2 | 72.86 | 25.4 | LOW |
| XCORE.XSUM.XMNC2 | NMOS | 40.78 | 0.261 | 0.281 | 0.412 | 0.115 | 297 | 1051.0 | 47.70 | 25.8 |  |
| XCORE.XSUM.XMNS1 | NMOS | 70.61 | 0.415 | 0.183 | 0.290 | 0.222 | 68 | 586.6 | 21.28 | 8.3 |  |
| XCORE.XSUM.XMNS2 | NMOS | 70.91 | 0.415 | 0.183 | 0.304 | 0.222 | 82 | 588.8 | 20.38 | 8.3 |  |
| XCORE.XSUM.XMPC1 | PMOS | 40.64 | 0.463 | 0.401 | 0.614 | 0.134 | 480 | 696.4 | 5.20 | 17.1 |  |
| XCORE.XSUM.XMPC2 | PMOS | 40.61 | 0.466 | 0.401 | 0.315 | 0.135 | 180 | 681.8 | 10.16 | 16.8 |  |
| XCORE.XSUM.XMPJ1 | PMOS | 4.01 | 0.357 | 0.353 | 0.910 | 0.113 | 797 | 95.4 | 0.16 | 23.8 |  |
| XCORE.XSUM.XMPJ2 | PMOS | 4.01 | 0.357 | 0.353 | 0.896 | 0.113 | 783 | 95.3 | 0.17 | 23.8 |  |
| XCORE.XSUM.XMPK | PMOS | 1.94 | 0.357 | 0.353 | 0.357 | 0.113 | 244 | 45.6 | 0.20 | 23.6 |  |
| XCORE.XSUM.XMPK1 | PMOS | 3.77 | 0.357 | 0.353 | 0.172 | 0.113 | 58 | 87.9 | 0.96 | 23.3 |  |
| XCORE.XSUM.XMPK2 | PMOS | 3.76 | 0.357 | 0.353 | 0.169 | 0.113 | 56 | 87.8 | 0.98 | 23.3 |  |
| XCORE.XSUM.XMPS1 | PMOS | 39.73 | 0.432 | 0.354 | 0.172 | 0.138 | 33 | 613.5 | 16.65 | 15.4 | LOW |
| XCORE.XSUM.XMPS2 | PMOS | 39.69 | 0.432 | 0.354 | 0.169 | 0.138 | 31 | 612.5 | 17.28 | 15.4 | LOW |

## Summary

| Figure | Value |
| --- | --- |
| MOS devices | 88 |
| Supply current, bias included (uA) | 537.9 |
| OUT - INP (mV) | 0.34 |
| Input capacitance on INN at 100 kHz (fF) | 324.6 |
| Smallest VDS - VDSsat (mV) | -60 (XCORE.XOUT.XMFN) |
| Devices under 50 mV | XCORE.XOUT.XMFN -60, XCORE.XSUM.XMNC1 8, XCORE.XOUT.XMRQC 16, XCORE.XSUM.XMPS2 31, XCORE.XSUM.XMPS1 33, XCORE.XINPUT.XMNMA 38, XCORE.XINPUT.XMNMB 38, XCORE.XINPUT.XMNMC 38, XCORE.XINPUT.XMNMD 38 |
