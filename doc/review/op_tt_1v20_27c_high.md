# Operating point at tt_1v20_27c, input at VDD - 0.2 V (1.000 V)

Made by `signoff sim signoff/jonbuf.toml review_op --corner tt_1v20_27c --at level=0,0.5,1 --out build/review/op_tt_1v20_27c --schematic -j 2` on the schematic netlists with the kit's models, at tt_1v20_27c with VDD = 1.2 V. The deck is benches/review/op.sp, and the run folder is build/review/op_tt_1v20_27c/spec/review_op/tt_1v20_27c_level_1.0.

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
| XCORE.XBIAS.XMPT | PMOS | 11.80 | 0.404 | 0.366 | 0.404 | 0.125 | 279 | 228.6 | 2.11 | 19.4 |  |
| XCORE.XBIAS.XMPW | PMOS | 11.43 | 0.400 | 0.364 | 0.400 | 0.124 | 276 | 224.2 | 2.05 | 19.6 |  |
| XCORE.XINPUT.XMN1A | NMOS | 8.95 | 0.330 | 0.296 | 0.355 | 0.122 | 233 | 184.4 | 8.58 | 20.6 |  |
| XCORE.XINPUT.XMN1B | NMOS | 8.95 | 0.330 | 0.296 | 0.355 | 0.122 | 233 | 184.4 | 8.58 | 20.6 |  |
| XCORE.XINPUT.XMN1C | NMOS | 8.95 | 0.330 | 0.296 | 0.355 | 0.122 | 233 | 184.4 | 8.58 | 20.6 |  |
| XCORE.XINPUT.XMN1D | NMOS | 8.95 | 0.330 | 0.296 | 0.355 | 0.122 | 233 | 184.4 | 8.58 | 20.6 |  |
| XCORE.XINPUT.XMN2A | NMOS | 8.90 | 0.330 | 0.296 | 0.357 | 0.122 | 235 | 183.6 | 8.52 | 20.6 |  |
| XCORE.XINPUT.XMN2B | NMOS | 8.90 | 0.330 | 0.296 | 0.357 | 0.122 | 235 | 183.6 | 8.52 | 20.6 |  |
| XCORE.XINPUT.XMN2C | NMOS | 8.90 | 0.330 | 0.296 | 0.357 | 0.122 | 235 | 183.6 | 8.52 | 20.6 |  |
| XCORE.XINPUT.XMN2D | NMOS | 8.90 | 0.330 | 0.296 | 0.357 | 0.122 | 235 | 183.6 | 8.52 | 20.6 |  |
| XCORE.XINPUT.XMNK | NMOS | 18.23 | 0.239 | 0.214 | 0.710 | 0.122 | 588 | 367.7 | 9.20 | 20.2 |  |
| XCORE.XINPUT.XMNMA | NMOS | 13.27 | 0.239 | 0.214 | 0.239 | 0.122 | 117 | 285.5 | 11.86 | 21.5 |  |
| XCORE.XINPUT.XMNMB | NMOS | 13.27 | 0.239 | 0.214 | 0.239 | 0.122 | 117 | 285.5 | 11.86 | 21.5 |  |
| XCORE.XINPUT.XMNMC | NMOS | 13.27 | 0.239 | 0.214 | 0.239 | 0.122 | 117 | 285.5 | 11.86 | 21.5 |  |
| XCORE.XINPUT.XMNMD | NMOS | 13.27 | 0.239 | 0.214 | 0.239 | 0.122 | 117 | 285.5 | 11.86 | 21.5 |  |
| XCORE.XINPUT.XMNTA | NMOS | 17.86 | 0.239 | 0.214 | 0.670 | 0.122 | 549 | 361.7 | 9.40 | 20.3 |  |
| XCORE.XINPUT.XMNTB | NMOS | 17.86 | 0.239 | 0.214 | 0.670 | 0.122 | 549 | 361.7 | 9.40 | 20.3 |  |
| XCORE.XINPUT.XMNTC | NMOS | 17.86 | 0.239 | 0.214 | 0.670 | 0.122 | 549 | 361.7 | 9.40 | 20.3 |  |
| XCORE.XINPUT.XMNTD | NMOS | 17.86 | 0.239 | 0.214 | 0.670 | 0.122 | 549 | 361.7 | 9.40 | 20.3 |  |
| XCORE.XINPUT.XMP1A | PMOS | 0.00 | 0.085 | 0.363 | 0.793 | 0.105 | 688 | 0.0 | 0.00 | 30.7 |  |
| XCORE.XINPUT.XMP1B | PMOS | 0.00 | 0.085 | 0.363 | 0.793 | 0.105 | 688 | 0.0 | 0.00 | 30.7 |  |
| XCORE.XINPUT.XMP1C | PMOS | 0.00 | 0.085 | 0.363 | 0.793 | 0.105 | 688 | 0.0 | 0.00 | 30.7 |  |
| XCORE.XINPUT.XMP1D | PMOS | 0.00 | 0.085 | 0.363 | 0.793 | 0.105 | 688 | 0.0 | 0.00 | 30.7 |  |
| XCORE.XINPUT.XMP2A | PMOS | 0.00 | 0.085 | 0.363 | 0.781 | 0.105 | 676 | 0.0 | 0.00 | 30.7 |  |
| XCORE.XINPUT.XMP2B | PMOS | 0.00 | 0.085 | 0.363 | 0.781 | 0.105 | 676 | 0.0 | 0.00 | 30.7 |  |
| XCORE.XINPUT.XMP2C | PMOS | 0.00 | 0.085 | 0.363 | 0.781 | 0.105 | 676 | 0.0 | 0.00 | 30.7 |  |
| XCORE.XINPUT.XMP2D | PMOS | 0.00 | 0.085 | 0.363 | 0.781 | 0.105 | 676 | 0.0 | 0.00 | 30.7 |  |
| XCORE.XINPUT.XMPT | PMOS | 53.07 | 0.404 | 0.367 | 0.115 | 0.125 | -10 | 1000.0 | 64.88 | 18.8 | LOW |
| XCORE.XINPUT.XMSW | PMOS | 53.06 | 0.415 | 0.364 | 0.846 | 0.130 | 716 | 961.9 | 4.92 | 18.1 |  |
| XCORE.XOUT.XMBN1 | PMOS | 0.69 | 0.344 | 0.353 | 0.209 | 0.111 | 99 | 17.2 | 0.12 | 25.0 |  |
| XCORE.XOUT.XMBN1C | PMOS | 0.69 | 0.426 | 0.396 | 0.687 | 0.122 | 565 | 14.4 | 0.07 | 20.9 |  |
| XCORE.XOUT.XMBN2 | PMOS | 2.45 | 0.432 | 0.353 | 0.686 | 0.139 | 547 | 38.0 | 0.16 | 15.6 |  |
| XCORE.XOUT.XMBP1 | NMOS | 0.69 | 0.232 | 0.247 | 0.267 | 0.114 | 153 | 17.4 | 0.72 | 25.3 |  |
| XCORE.XOUT.XMBP1C | NMOS | 0.69 | 0.277 | 0.282 | 0.531 | 0.115 | 416 | 16.3 | 0.55 | 23.8 |  |
| XCORE.XOUT.XMBP2 | NMOS | 1.70 | 0.346 | 0.232 | 0.573 | 0.155 | 417 | 21.8 | 0.54 | 12.8 |  |
| XCORE.XOUT.XMCD | NMOS | 0.00 | 0.761 | 0.164 | 0.000 | 0.475 | -475 | -0.2 | 3785.84 | n/a | capacitor |
| XCORE.XOUT.XMCN | NMOS | 5.33 | 0.271 | 0.287 | 0.143 | 0.115 | 28 | 140.1 | 9.11 | 26.3 | LOW |
| XCORE.XOUT.XMCP | PMOS | 5.50 | 0.422 | 0.397 | 0.319 | 0.120 | 199 | 117.2 | 1.20 | 21.3 |  |
| XCORE.XOUT.XMFN | NMOS | 0.69 | 0.301 | 0.280 | 0.060 | 0.120 | -60 | 14.9 | 4.86 | 21.7 | LOW |
| XCORE.XOUT.XMFP | PMOS | 0.69 | 0.429 | 0.396 | 0.196 | 0.124 | 73 | 13.8 | 0.26 | 20.1 |  |
| XCORE.XOUT.XMGB | NMOS | 0.95 | 0.298 | 0.280 | 0.298 | 0.120 | 178 | 20.9 | 0.93 | 21.9 |  |
| XCORE.XOUT.XMGF | PMOS | 0.27 | 0.432 | 0.350 | 0.656 | 0.140 | 515 | 4.1 | 0.02 | 15.4 |  |
| XCORE.XOUT.XMGI | PMOS | 0.69 | 0.344 | 0.353 | 0.208 | 0.111 | 97 | 17.2 | 0.12 | 25.0 |  |
| XCORE.XOUT.XMGIC | PMOS | 0.69 | 0.427 | 0.396 | 0.448 | 0.123 | 325 | 14.2 | 0.11 | 20.6 |  |
| XCORE.XOUT.XMGS | NMOS | 0.95 | 0.246 | 0.247 | 0.246 | 0.116 | 130 | 22.7 | 0.97 | 23.8 |  |
| XCORE.XOUT.XMIN | NMOS | 2.45 | 0.304 | 0.286 | 0.514 | 0.122 | 392 | 48.9 | 1.97 | 20.0 |  |
| XCORE.XOUT.XMIP | PMOS | 1.70 | 0.402 | 0.363 | 0.627 | 0.125 | 502 | 33.0 | 0.20 | 19.4 |  |
| XCORE.XOUT.XMNO | NMOS | 193.20 | 0.387 | 0.345 | 1.000 | 0.132 | 868 | 2925.9 | 96.44 | 15.1 |  |
| XCORE.XOUT.XMNR | NMOS | 10.46 | 0.423 | 0.345 | 0.761 | 0.145 | 616 | 138.4 | 5.64 | 13.2 |  |
| XCORE.XOUT.XMPO | PMOS | 393.39 | 0.525 | 0.378 | 0.200 | 0.177 | 22 | 4242.4 | 315.35 | 10.8 | LOW |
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
| XCORE.XOUT.XMSN | NMOS | 6.02 | 0.232 | 0.247 | 0.244 | 0.114 | 129 | 152.9 | 6.50 | 25.4 |  |
| XCORE.XOUT.XMSP | PMOS | 6.19 | 0.344 | 0.353 | 0.206 | 0.111 | 95 | 154.4 | 1.06 | 25.0 |  |
| XCORE.XOUT.XMX | PMOS | 2.64 | 0.439 | 0.347 | 0.968 | 0.143 | 825 | 38.7 | 0.08 | 14.6 |  |
| XCORE.XOUT.XMY | NMOS | 2.64 | 0.232 | 0.247 | 0.232 | 0.114 | 118 | 67.2 | 2.89 | 25.4 |  |
| XCORE.XSUM.XMNC1 | NMOS | 38.17 | 0.273 | 0.280 | 0.131 | 0.116 | 14 | 979.6 | 66.76 | 25.7 | LOW |
| XCORE.XSUM.XMNC2 | NMOS | 38.46 | 0.261 | 0.281 | 0.371 | 0.115 | 256 | 998.2 | 47.89 | 26.0 |  |
| XCORE.XSUM.XMNS1 | NMOS | 75.65 | 0.423 | 0.183 | 0.292 | 0.227 | 65 | 609.9 | 22.51 | 8.1 |  |
| XCORE.XSUM.XMNS2 | NMOS | 75.91 | 0.423 | 0.183 | 0.304 | 0.227 | 77 | 611.9 | 21.61 | 8.1 |  |
| XCORE.XSUM.XMPC1 | PMOS | 38.17 | 0.460 | 0.402 | 0.602 | 0.132 | 470 | 667.5 | 4.96 | 17.5 |  |
| XCORE.XSUM.XMPC2 | PMOS | 38.29 | 0.463 | 0.402 | 0.352 | 0.133 | 219 | 657.9 | 8.44 | 17.2 |  |
| XCORE.XSUM.XMPJ1 | PMOS | 37.47 | 0.490 | 0.354 | 0.908 | 0.166 | 742 | 435.2 | 1.79 | 11.6 |  |
| XCORE.XSUM.XMPJ2 | PMOS | 37.45 | 0.490 | 0.354 | 0.896 | 0.166 | 730 | 435.0 | 1.82 | 11.6 |  |
| XCORE.XSUM.XMPK | PMOS | 18.23 | 0.490 | 0.354 | 0.490 | 0.166 | 324 | 212.2 | 1.73 | 11.6 |  |
| XCORE.XSUM.XMPK1 | PMOS | 34.21 | 0.490 | 0.354 | 0.175 | 0.166 | 8 | 390.7 | 21.73 | 11.4 | LOW |
| XCORE.XSUM.XMPK2 | PMOS | 34.16 | 0.490 | 0.354 | 0.172 | 0.166 | 6 | 389.7 | 22.68 | 11.4 | LOW |
| XCORE.XSUM.XMPS1 | PMOS | 39.78 | 0.432 | 0.354 | 0.175 | 0.138 | 36 | 614.6 | 15.99 | 15.4 | LOW |
| XCORE.XSUM.XMPS2 | PMOS | 39.75 | 0.432 | 0.354 | 0.172 | 0.138 | 34 | 613.8 | 16.47 | 15.4 | LOW |

## Summary

| Figure | Value |
| --- | --- |
| MOS devices | 88 |
| Supply current, bias included (uA) | 796.5 |
| OUT - INP (mV) | 0.38 |
| Input capacitance on INN at 100 kHz (fF) | 368.3 |
| Smallest VDS - VDSsat (mV) | -60 (XCORE.XOUT.XMFN) |
| Devices under 50 mV | XCORE.XOUT.XMFN -60, XCORE.XINPUT.XMPT -10, XCORE.XSUM.XMPK2 6, XCORE.XSUM.XMPK1 8, XCORE.XSUM.XMNC1 14, XCORE.XOUT.XMRQC 16, XCORE.XOUT.XMPO 22, XCORE.XOUT.XMCN 28, XCORE.XSUM.XMPS2 34, XCORE.XSUM.XMPS1 36 |
