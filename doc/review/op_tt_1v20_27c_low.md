# Operating point at tt_1v20_27c, input at 0.2 V

Made by `signoff sim signoff/jonbuf.toml review_op --corner tt_1v20_27c --at level=0,0.5,1 --out build/review/op_tt_1v20_27c --schematic -j 2` on the schematic netlists with the kit's models, at tt_1v20_27c with VDD = 1.2 V. The deck is benches/review/op.sp, and the run folder is build/review/op_tt_1v20_27c/spec/review_op/tt_1v20_27c_level_0.0.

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
| XCORE.XINPUT.XMN1A | NMOS | 0.01 | 0.017 | 0.250 | 0.844 | 0.109 | 735 | 0.2 | 0.00 | 32.1 |  |
| XCORE.XINPUT.XMN1B | NMOS | 0.01 | 0.017 | 0.250 | 0.844 | 0.109 | 735 | 0.2 | 0.00 | 32.1 |  |
| XCORE.XINPUT.XMN1C | NMOS | 0.01 | 0.017 | 0.250 | 0.844 | 0.109 | 735 | 0.2 | 0.00 | 32.1 |  |
| XCORE.XINPUT.XMN1D | NMOS | 0.01 | 0.017 | 0.250 | 0.844 | 0.109 | 735 | 0.2 | 0.00 | 32.1 |  |
| XCORE.XINPUT.XMN2A | NMOS | 0.01 | 0.016 | 0.250 | 0.847 | 0.109 | 738 | 0.2 | 0.00 | 32.1 |  |
| XCORE.XINPUT.XMN2B | NMOS | 0.01 | 0.016 | 0.250 | 0.847 | 0.109 | 738 | 0.2 | 0.00 | 32.1 |  |
| XCORE.XINPUT.XMN2C | NMOS | 0.01 | 0.016 | 0.250 | 0.847 | 0.109 | 738 | 0.2 | 0.00 | 32.1 |  |
| XCORE.XINPUT.XMN2D | NMOS | 0.01 | 0.016 | 0.250 | 0.847 | 0.109 | 738 | 0.2 | 0.00 | 32.1 |  |
| XCORE.XINPUT.XMNK | NMOS | 0.02 | 0.000 | 0.214 | 0.998 | 0.109 | 890 | 0.6 | 0.01 | 31.8 |  |
| XCORE.XINPUT.XMNMA | NMOS | 0.00 | 0.000 | 0.214 | 0.000 | 0.109 | -109 | 0.0 | 0.35 | 31.3 | LOW |
| XCORE.XINPUT.XMNMB | NMOS | 0.00 | 0.000 | 0.214 | 0.000 | 0.109 | -109 | 0.0 | 0.35 | 31.3 | LOW |
| XCORE.XINPUT.XMNMC | NMOS | 0.00 | 0.000 | 0.214 | 0.000 | 0.109 | -109 | 0.0 | 0.35 | 31.3 | LOW |
| XCORE.XINPUT.XMNMD | NMOS | 0.00 | 0.000 | 0.214 | 0.000 | 0.109 | -109 | 0.0 | 0.35 | 31.3 | LOW |
| XCORE.XINPUT.XMNTA | NMOS | 0.01 | 0.000 | 0.214 | 0.184 | 0.109 | 75 | 0.3 | 0.01 | 31.4 |  |
| XCORE.XINPUT.XMNTB | NMOS | 0.01 | 0.000 | 0.214 | 0.184 | 0.109 | 75 | 0.3 | 0.01 | 31.4 |  |
| XCORE.XINPUT.XMNTC | NMOS | 0.01 | 0.000 | 0.214 | 0.184 | 0.109 | 75 | 0.3 | 0.01 | 31.4 |  |
| XCORE.XINPUT.XMNTD | NMOS | 0.01 | 0.000 | 0.214 | 0.184 | 0.109 | 75 | 0.3 | 0.01 | 31.4 |  |
| XCORE.XINPUT.XMP1A | PMOS | 7.57 | 0.390 | 0.364 | 0.300 | 0.121 | 179 | 156.5 | 1.74 | 20.7 |  |
| XCORE.XINPUT.XMP1B | PMOS | 7.57 | 0.390 | 0.364 | 0.300 | 0.121 | 179 | 156.5 | 1.74 | 20.7 |  |
| XCORE.XINPUT.XMP1C | PMOS | 7.57 | 0.390 | 0.364 | 0.300 | 0.121 | 179 | 156.5 | 1.74 | 20.7 |  |
| XCORE.XINPUT.XMP1D | PMOS | 7.57 | 0.390 | 0.364 | 0.300 | 0.121 | 179 | 156.5 | 1.74 | 20.7 |  |
| XCORE.XINPUT.XMP2A | PMOS | 7.63 | 0.391 | 0.364 | 0.284 | 0.122 | 163 | 157.0 | 1.86 | 20.6 |  |
| XCORE.XINPUT.XMP2B | PMOS | 7.63 | 0.391 | 0.364 | 0.284 | 0.122 | 163 | 157.0 | 1.86 | 20.6 |  |
| XCORE.XINPUT.XMP2C | PMOS | 7.63 | 0.391 | 0.364 | 0.284 | 0.122 | 163 | 157.0 | 1.86 | 20.6 |  |
| XCORE.XINPUT.XMP2D | PMOS | 7.63 | 0.391 | 0.364 | 0.284 | 0.122 | 163 | 157.0 | 1.86 | 20.6 |  |
| XCORE.XINPUT.XMPT | PMOS | 60.79 | 0.404 | 0.366 | 0.609 | 0.125 | 484 | 1182.6 | 7.40 | 19.5 |  |
| XCORE.XINPUT.XMSW | PMOS | 0.00 | 0.079 | 0.362 | 0.591 | 0.105 | 486 | 0.0 | 0.00 | 27.5 |  |
| XCORE.XOUT.XMBN1 | PMOS | 0.69 | 0.344 | 0.353 | 0.209 | 0.111 | 99 | 17.2 | 0.12 | 25.0 |  |
| XCORE.XOUT.XMBN1C | PMOS | 0.69 | 0.426 | 0.396 | 0.687 | 0.122 | 564 | 14.4 | 0.07 | 20.9 |  |
| XCORE.XOUT.XMBN2 | PMOS | 2.45 | 0.432 | 0.353 | 0.691 | 0.139 | 552 | 38.1 | 0.16 | 15.6 |  |
| XCORE.XOUT.XMBP1 | NMOS | 0.69 | 0.232 | 0.247 | 0.267 | 0.114 | 153 | 17.4 | 0.72 | 25.3 |  |
| XCORE.XOUT.XMBP1C | NMOS | 0.69 | 0.277 | 0.282 | 0.531 | 0.115 | 416 | 16.3 | 0.55 | 23.8 |  |
| XCORE.XOUT.XMBP2 | NMOS | 1.70 | 0.346 | 0.232 | 0.572 | 0.155 | 416 | 21.7 | 0.54 | 12.8 |  |
| XCORE.XOUT.XMCD | NMOS | 0.00 | 0.761 | 0.164 | 0.000 | 0.475 | -475 | -0.2 | 3785.84 | n/a | capacitor |
| XCORE.XOUT.XMCN | NMOS | 5.33 | 0.266 | 0.287 | 0.228 | 0.115 | 113 | 140.6 | 8.14 | 26.4 |  |
| XCORE.XOUT.XMCP | PMOS | 5.50 | 0.423 | 0.397 | 0.234 | 0.121 | 114 | 116.0 | 1.67 | 21.1 |  |
| XCORE.XOUT.XMFN | NMOS | 0.69 | 0.301 | 0.280 | 0.060 | 0.120 | -60 | 14.9 | 4.83 | 21.7 | LOW |
| XCORE.XOUT.XMFP | PMOS | 0.69 | 0.429 | 0.396 | 0.196 | 0.124 | 73 | 13.8 | 0.26 | 20.1 |  |
| XCORE.XOUT.XMGB | NMOS | 0.95 | 0.298 | 0.280 | 0.298 | 0.120 | 178 | 20.9 | 0.93 | 21.9 |  |
| XCORE.XOUT.XMGF | PMOS | 0.27 | 0.432 | 0.350 | 0.656 | 0.140 | 515 | 4.1 | 0.02 | 15.4 |  |
| XCORE.XOUT.XMGI | PMOS | 0.69 | 0.344 | 0.353 | 0.208 | 0.111 | 97 | 17.2 | 0.12 | 25.0 |  |
| XCORE.XOUT.XMGIC | PMOS | 0.69 | 0.427 | 0.396 | 0.448 | 0.123 | 325 | 14.2 | 0.11 | 20.6 |  |
| XCORE.XOUT.XMGS | NMOS | 0.95 | 0.246 | 0.247 | 0.246 | 0.116 | 130 | 22.7 | 0.97 | 23.8 |  |
| XCORE.XOUT.XMIN | NMOS | 2.45 | 0.304 | 0.286 | 0.509 | 0.122 | 387 | 48.9 | 1.99 | 20.0 |  |
| XCORE.XOUT.XMIP | PMOS | 1.70 | 0.402 | 0.363 | 0.628 | 0.125 | 503 | 32.9 | 0.20 | 19.4 |  |
| XCORE.XOUT.XMNO | NMOS | 353.77 | 0.472 | 0.345 | 0.201 | 0.167 | 34 | 4261.8 | 408.02 | 12.0 | LOW |
| XCORE.XOUT.XMNR | NMOS | 10.46 | 0.423 | 0.345 | 0.761 | 0.145 | 616 | 138.4 | 5.64 | 13.2 |  |
| XCORE.XOUT.XMPO | PMOS | 154.03 | 0.440 | 0.375 | 0.999 | 0.139 | 861 | 2550.2 | 22.25 | 16.6 |  |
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
| XCORE.XOUT.XMSN | NMOS | 6.02 | 0.232 | 0.247 | 0.244 | 0.114 | 130 | 152.9 | 6.50 | 25.4 |  |
| XCORE.XOUT.XMSP | PMOS | 6.19 | 0.344 | 0.353 | 0.206 | 0.111 | 95 | 154.4 | 1.06 | 25.0 |  |
| XCORE.XOUT.XMX | PMOS | 2.64 | 0.439 | 0.347 | 0.968 | 0.143 | 825 | 38.7 | 0.08 | 14.6 |  |
| XCORE.XOUT.XMY | NMOS | 2.64 | 0.232 | 0.247 | 0.232 | 0.114 | 118 | 67.2 | 2.89 | 25.4 |  |
| XCORE.XSUM.XMNC1 | NMOS | 39.77 | 0.275 | 0.279 | 0.123 | 0.117 | 7 | 1012.6 | 72.18 | 25.5 | LOW |
| XCORE.XSUM.XMNC2 | NMOS | 39.88 | 0.259 | 0.281 | 0.454 | 0.114 | 339 | 1034.8 | 44.24 | 25.9 |  |
| XCORE.XSUM.XMNS1 | NMOS | 70.10 | 0.414 | 0.183 | 0.290 | 0.221 | 69 | 584.2 | 21.08 | 8.3 |  |
| XCORE.XSUM.XMNS2 | NMOS | 70.42 | 0.414 | 0.183 | 0.306 | 0.221 | 85 | 586.6 | 20.12 | 8.3 |  |
| XCORE.XSUM.XMPC1 | PMOS | 39.77 | 0.462 | 0.402 | 0.613 | 0.133 | 480 | 686.4 | 5.09 | 17.3 |  |
| XCORE.XSUM.XMPC2 | PMOS | 39.72 | 0.465 | 0.401 | 0.270 | 0.134 | 136 | 668.0 | 11.75 | 16.8 |  |
| XCORE.XSUM.XMPJ1 | PMOS | 0.04 | 0.202 | 0.352 | 0.910 | 0.103 | 807 | 1.3 | 0.00 | 31.6 |  |
| XCORE.XSUM.XMPJ2 | PMOS | 0.04 | 0.202 | 0.352 | 0.894 | 0.103 | 791 | 1.3 | 0.00 | 31.6 |  |
| XCORE.XSUM.XMPK | PMOS | 0.02 | 0.202 | 0.352 | 0.202 | 0.103 | 99 | 0.6 | 0.00 | 31.5 |  |
| XCORE.XSUM.XMPK1 | PMOS | 0.04 | 0.202 | 0.352 | 0.173 | 0.103 | 70 | 1.3 | 0.00 | 31.5 |  |
| XCORE.XSUM.XMPK2 | PMOS | 0.04 | 0.202 | 0.352 | 0.170 | 0.103 | 67 | 1.3 | 0.00 | 31.5 |  |
| XCORE.XSUM.XMPS1 | PMOS | 39.75 | 0.432 | 0.354 | 0.173 | 0.138 | 34 | 613.9 | 16.41 | 15.4 | LOW |
| XCORE.XSUM.XMPS2 | PMOS | 39.70 | 0.432 | 0.354 | 0.170 | 0.138 | 31 | 612.8 | 17.15 | 15.4 | LOW |

## Summary

| Figure | Value |
| --- | --- |
| MOS devices | 88 |
| Supply current, bias included (uA) | 403.4 |
| OUT - INP (mV) | 0.53 |
| Input capacitance on INN at 100 kHz (fF) | 302.2 |
| Smallest VDS - VDSsat (mV) | -109 (XCORE.XINPUT.XMNMA) |
| Devices under 50 mV | XCORE.XINPUT.XMNMA -109, XCORE.XINPUT.XMNMB -109, XCORE.XINPUT.XMNMC -109, XCORE.XINPUT.XMNMD -109, XCORE.XOUT.XMFN -60, XCORE.XSUM.XMNC1 7, XCORE.XOUT.XMRQC 16, XCORE.XSUM.XMPS2 31, XCORE.XOUT.XMNO 34, XCORE.XSUM.XMPS1 34 |
