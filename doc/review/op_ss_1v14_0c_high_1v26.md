# Operating point at ss_1v14_0c, input at VDD - 0.2 V (1.060 V)

Made by `signoff sim signoff/jonbuf.toml review_op --corner ss_1v14_0c,ff_1v26_105c --at vdd=1.14,1.26 --at level=0,1 --out build/review/op_battery --schematic -j 2` on the schematic netlists with the kit's models, at ss_1v14_0c with VDD = 1.26 V. The deck is benches/review/op.sp, and the run folder is build/review/op_battery/spec/review_op/ss_1v14_0c_level_1.0_vdd_1.26.

Every MOS device that ngspice holds is listed, sorted by instance. PMOS values are magnitudes, and a device with VDS - VDSsat under 50 mV is marked LOW.

| Device | Type | ID (uA) | VGS (V) | VT (V) | VDS (V) | VDSsat (V) | VDS - VDSsat (mV) | gm (uS) | gds (uS) | gm/ID (1/V) | Flag |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| XCORE.XBIAS.XMFL | PMOS | 0.31 | 1.260 | 0.429 | 0.865 | 0.649 | 216 | 0.7 | 0.01 | 2.2 |  |
| XCORE.XBIAS.XMN1 | NMOS | 11.69 | 0.395 | 0.268 | 0.795 | 0.153 | 643 | 144.6 | 2.96 | 12.4 |  |
| XCORE.XBIAS.XMN2 | NMOS | 11.61 | 0.395 | 0.268 | 0.770 | 0.153 | 617 | 144.0 | 3.01 | 12.4 |  |
| XCORE.XBIAS.XMN3 | NMOS | 10.90 | 0.395 | 0.268 | 0.553 | 0.153 | 400 | 138.4 | 3.53 | 12.7 |  |
| XCORE.XBIAS.XMN5 | NMOS | 11.27 | 0.395 | 0.268 | 0.659 | 0.153 | 507 | 141.3 | 3.25 | 12.5 |  |
| XCORE.XBIAS.XMNB | NMOS | 10.31 | 0.395 | 0.268 | 0.395 | 0.153 | 242 | 133.4 | 4.05 | 12.9 |  |
| XCORE.XBIAS.XMNCR | NMOS | 11.73 | 0.340 | 0.344 | 0.340 | 0.105 | 235 | 320.9 | 15.50 | 27.3 |  |
| XCORE.XBIAS.XMP4 | PMOS | 11.73 | 0.490 | 0.412 | 0.606 | 0.129 | 477 | 194.2 | 0.97 | 16.6 |  |
| XCORE.XBIAS.XMPCR | PMOS | 10.90 | 0.528 | 0.461 | 0.528 | 0.126 | 403 | 192.5 | 1.77 | 17.7 |  |
| XCORE.XBIAS.XMPF | PMOS | 11.61 | 0.490 | 0.412 | 0.490 | 0.129 | 362 | 192.1 | 1.20 | 16.5 |  |
| XCORE.XBIAS.XMPT | PMOS | 11.69 | 0.465 | 0.424 | 0.465 | 0.115 | 350 | 243.4 | 2.03 | 20.8 |  |
| XCORE.XBIAS.XMPW | PMOS | 11.27 | 0.460 | 0.422 | 0.460 | 0.114 | 346 | 238.0 | 1.96 | 21.1 |  |
| XCORE.XINPUT.XMN1A | NMOS | 8.55 | 0.387 | 0.357 | 0.400 | 0.111 | 290 | 192.9 | 8.19 | 22.6 |  |
| XCORE.XINPUT.XMN1B | NMOS | 8.55 | 0.387 | 0.357 | 0.400 | 0.111 | 290 | 192.9 | 8.19 | 22.6 |  |
| XCORE.XINPUT.XMN1C | NMOS | 8.55 | 0.387 | 0.357 | 0.400 | 0.111 | 290 | 192.9 | 8.19 | 22.6 |  |
| XCORE.XINPUT.XMN1D | NMOS | 8.55 | 0.387 | 0.357 | 0.400 | 0.111 | 290 | 192.9 | 8.19 | 22.6 |  |
| XCORE.XINPUT.XMN2A | NMOS | 8.50 | 0.387 | 0.357 | 0.402 | 0.111 | 292 | 192.1 | 8.14 | 22.6 |  |
| XCORE.XINPUT.XMN2B | NMOS | 8.50 | 0.387 | 0.357 | 0.402 | 0.111 | 292 | 192.1 | 8.14 | 22.6 |  |
| XCORE.XINPUT.XMN2C | NMOS | 8.50 | 0.387 | 0.357 | 0.402 | 0.111 | 292 | 192.1 | 8.14 | 22.6 |  |
| XCORE.XINPUT.XMN2D | NMOS | 8.50 | 0.387 | 0.357 | 0.402 | 0.111 | 292 | 192.1 | 8.14 | 22.6 |  |
| XCORE.XINPUT.XMNK | NMOS | 17.47 | 0.298 | 0.274 | 0.718 | 0.110 | 608 | 387.4 | 9.32 | 22.2 |  |
| XCORE.XINPUT.XMNMA | NMOS | 13.08 | 0.298 | 0.274 | 0.298 | 0.110 | 187 | 307.3 | 11.65 | 23.5 |  |
| XCORE.XINPUT.XMNMB | NMOS | 13.08 | 0.298 | 0.274 | 0.298 | 0.110 | 187 | 307.3 | 11.65 | 23.5 |  |
| XCORE.XINPUT.XMNMC | NMOS | 13.08 | 0.298 | 0.274 | 0.298 | 0.110 | 187 | 307.3 | 11.65 | 23.5 |  |
| XCORE.XINPUT.XMNMD | NMOS | 13.08 | 0.298 | 0.274 | 0.298 | 0.110 | 187 | 307.3 | 11.65 | 23.5 |  |
| XCORE.XINPUT.XMNTA | NMOS | 17.05 | 0.298 | 0.274 | 0.673 | 0.110 | 563 | 379.9 | 9.54 | 22.3 |  |
| XCORE.XINPUT.XMNTB | NMOS | 17.05 | 0.298 | 0.274 | 0.673 | 0.110 | 563 | 379.9 | 9.54 | 22.3 |  |
| XCORE.XINPUT.XMNTC | NMOS | 17.05 | 0.298 | 0.274 | 0.673 | 0.110 | 563 | 379.9 | 9.54 | 22.3 |  |
| XCORE.XINPUT.XMNTD | NMOS | 17.05 | 0.298 | 0.274 | 0.673 | 0.110 | 563 | 379.9 | 9.54 | 22.3 |  |
| XCORE.XINPUT.XMP1A | PMOS | 0.00 | 0.074 | 0.420 | 0.822 | 0.094 | 727 | 0.0 | 0.00 | 33.8 |  |
| XCORE.XINPUT.XMP1B | PMOS | 0.00 | 0.074 | 0.420 | 0.822 | 0.094 | 727 | 0.0 | 0.00 | 33.8 |  |
| XCORE.XINPUT.XMP1C | PMOS | 0.00 | 0.074 | 0.420 | 0.822 | 0.094 | 727 | 0.0 | 0.00 | 33.8 |  |
| XCORE.XINPUT.XMP1D | PMOS | 0.00 | 0.074 | 0.420 | 0.822 | 0.094 | 727 | 0.0 | 0.00 | 33.8 |  |
| XCORE.XINPUT.XMP2A | PMOS | 0.00 | 0.074 | 0.420 | 0.812 | 0.094 | 718 | 0.0 | 0.00 | 33.8 |  |
| XCORE.XINPUT.XMP2B | PMOS | 0.00 | 0.074 | 0.420 | 0.812 | 0.094 | 718 | 0.0 | 0.00 | 33.8 |  |
| XCORE.XINPUT.XMP2C | PMOS | 0.00 | 0.074 | 0.420 | 0.812 | 0.094 | 718 | 0.0 | 0.00 | 33.8 |  |
| XCORE.XINPUT.XMP2D | PMOS | 0.00 | 0.074 | 0.420 | 0.812 | 0.094 | 718 | 0.0 | 0.00 | 33.8 |  |
| XCORE.XINPUT.XMPT | PMOS | 52.31 | 0.465 | 0.425 | 0.126 | 0.115 | 11 | 1065.8 | 46.12 | 20.4 | LOW |
| XCORE.XINPUT.XMSW | PMOS | 52.31 | 0.475 | 0.422 | 0.836 | 0.119 | 717 | 1012.5 | 5.41 | 19.4 |  |
| XCORE.XOUT.XMBN1 | PMOS | 0.48 | 0.396 | 0.412 | 0.231 | 0.099 | 132 | 13.9 | 0.07 | 28.8 |  |
| XCORE.XOUT.XMBN1C | PMOS | 0.48 | 0.476 | 0.458 | 0.661 | 0.108 | 553 | 11.9 | 0.06 | 24.6 |  |
| XCORE.XOUT.XMBN2 | PMOS | 2.40 | 0.490 | 0.412 | 0.626 | 0.129 | 497 | 39.6 | 0.19 | 16.5 |  |
| XCORE.XOUT.XMBP1 | NMOS | 0.48 | 0.285 | 0.309 | 0.318 | 0.102 | 216 | 14.1 | 0.53 | 29.3 |  |
| XCORE.XOUT.XMBP1C | NMOS | 0.48 | 0.338 | 0.351 | 0.485 | 0.103 | 382 | 13.4 | 0.46 | 27.8 |  |
| XCORE.XOUT.XMBP2 | NMOS | 1.51 | 0.395 | 0.294 | 0.560 | 0.140 | 420 | 21.6 | 0.53 | 14.3 |  |
| XCORE.XOUT.XMCD | NMOS | 0.00 | 0.784 | 0.212 | 0.000 | 0.453 | -453 | 0.0 | 4237.72 | n/a | capacitor |
| XCORE.XOUT.XMCN | NMOS | 3.76 | 0.334 | 0.355 | 0.155 | 0.103 | 52 | 114.2 | 6.79 | 30.3 |  |
| XCORE.XOUT.XMCP | PMOS | 3.86 | 0.472 | 0.459 | 0.355 | 0.106 | 248 | 97.0 | 0.79 | 25.1 |  |
| XCORE.XOUT.XMFN | NMOS | 0.48 | 0.356 | 0.349 | 0.068 | 0.106 | -38 | 12.8 | 2.09 | 26.6 | LOW |
| XCORE.XOUT.XMFP | PMOS | 0.48 | 0.479 | 0.458 | 0.229 | 0.109 | 120 | 11.4 | 0.15 | 23.8 |  |
| XCORE.XOUT.XMGB | NMOS | 0.72 | 0.356 | 0.349 | 0.356 | 0.106 | 250 | 18.4 | 0.75 | 25.4 |  |
| XCORE.XOUT.XMGF | PMOS | 0.24 | 0.490 | 0.413 | 0.604 | 0.128 | 476 | 4.1 | 0.02 | 16.8 |  |
| XCORE.XOUT.XMGI | PMOS | 0.48 | 0.396 | 0.412 | 0.229 | 0.099 | 130 | 13.9 | 0.07 | 28.8 |  |
| XCORE.XOUT.XMGIC | PMOS | 0.48 | 0.478 | 0.458 | 0.375 | 0.108 | 266 | 11.7 | 0.09 | 24.2 |  |
| XCORE.XOUT.XMGS | NMOS | 0.72 | 0.300 | 0.309 | 0.300 | 0.104 | 196 | 19.8 | 0.77 | 27.4 |  |
| XCORE.XOUT.XMIN | NMOS | 2.40 | 0.368 | 0.352 | 0.634 | 0.110 | 524 | 52.4 | 1.77 | 21.9 |  |
| XCORE.XOUT.XMIP | PMOS | 1.51 | 0.457 | 0.422 | 0.700 | 0.114 | 586 | 32.5 | 0.18 | 21.6 |  |
| XCORE.XOUT.XMNO | NMOS | 179.62 | 0.454 | 0.413 | 1.060 | 0.118 | 942 | 2980.3 | 87.72 | 16.6 |  |
| XCORE.XOUT.XMNR | NMOS | 10.38 | 0.493 | 0.413 | 0.784 | 0.133 | 652 | 145.9 | 5.50 | 14.1 |  |
| XCORE.XOUT.XMPO | PMOS | 394.78 | 0.583 | 0.437 | 0.200 | 0.167 | 33 | 4443.1 | 315.29 | 11.3 | LOW |
| XCORE.XOUT.XMPR | PMOS | 9.96 | 0.542 | 0.436 | 0.542 | 0.146 | 396 | 138.6 | 2.35 | 13.9 |  |
| XCORE.XOUT.XMRA | NMOS | 9.99 | 0.395 | 0.271 | 0.718 | 0.152 | 566 | 125.9 | 2.76 | 12.6 |  |
| XCORE.XOUT.XMRD | PMOS | 10.39 | 0.490 | 0.412 | 0.476 | 0.129 | 347 | 171.9 | 1.11 | 16.5 |  |
| XCORE.XOUT.XMRN | NMOS | 1.90 | 0.285 | 0.309 | 0.307 | 0.102 | 205 | 55.8 | 2.11 | 29.4 |  |
| XCORE.XOUT.XMRNC | NMOS | 1.90 | 0.348 | 0.350 | 0.186 | 0.105 | 81 | 52.4 | 2.53 | 27.5 |  |
| XCORE.XOUT.XMRP | PMOS | 1.93 | 0.396 | 0.412 | 0.229 | 0.099 | 130 | 55.5 | 0.28 | 28.8 |  |
| XCORE.XOUT.XMRPC | PMOS | 1.93 | 0.478 | 0.458 | 0.313 | 0.109 | 205 | 46.4 | 0.45 | 24.0 |  |
| XCORE.XOUT.XMRQ | NMOS | 1.93 | 0.285 | 0.309 | 0.320 | 0.102 | 218 | 56.5 | 2.11 | 29.3 |  |
| XCORE.XOUT.XMRQB | PMOS | 1.93 | 0.396 | 0.412 | 0.227 | 0.099 | 128 | 55.5 | 0.28 | 28.8 |  |
| XCORE.XOUT.XMRQC | PMOS | 1.93 | 0.480 | 0.458 | 0.168 | 0.109 | 59 | 45.3 | 0.89 | 23.5 |  |
| XCORE.XOUT.XMRQN | NMOS | 1.93 | 0.336 | 0.351 | 0.545 | 0.103 | 442 | 53.9 | 1.70 | 27.9 |  |
| XCORE.XOUT.XMSN | NMOS | 4.25 | 0.285 | 0.309 | 0.300 | 0.102 | 198 | 124.7 | 4.76 | 29.4 |  |
| XCORE.XOUT.XMSP | PMOS | 4.34 | 0.396 | 0.412 | 0.228 | 0.099 | 129 | 125.0 | 0.63 | 28.8 |  |
| XCORE.XOUT.XMX | PMOS | 1.86 | 0.476 | 0.406 | 0.975 | 0.124 | 851 | 32.5 | 0.06 | 17.5 |  |
| XCORE.XOUT.XMY | NMOS | 1.86 | 0.285 | 0.309 | 0.285 | 0.102 | 183 | 54.6 | 2.12 | 29.4 |  |
| XCORE.XSUM.XMNC1 | NMOS | 37.84 | 0.342 | 0.344 | 0.146 | 0.105 | 41 | 1066.4 | 63.58 | 28.2 | LOW |
| XCORE.XSUM.XMNC2 | NMOS | 38.07 | 0.332 | 0.345 | 0.355 | 0.104 | 252 | 1083.8 | 50.81 | 28.5 |  |
| XCORE.XSUM.XMNS1 | NMOS | 73.73 | 0.459 | 0.237 | 0.312 | 0.209 | 104 | 648.3 | 21.22 | 8.8 |  |
| XCORE.XSUM.XMNS2 | NMOS | 73.94 | 0.459 | 0.237 | 0.322 | 0.209 | 113 | 649.7 | 20.85 | 8.8 |  |
| XCORE.XSUM.XMPC1 | PMOS | 37.84 | 0.521 | 0.462 | 0.615 | 0.122 | 493 | 705.2 | 5.31 | 18.6 |  |
| XCORE.XSUM.XMPC2 | PMOS | 37.97 | 0.523 | 0.461 | 0.399 | 0.123 | 276 | 696.9 | 8.11 | 18.4 |  |
| XCORE.XSUM.XMPJ1 | PMOS | 35.88 | 0.542 | 0.412 | 0.948 | 0.154 | 794 | 445.6 | 1.76 | 12.4 |  |
| XCORE.XSUM.XMPJ2 | PMOS | 35.87 | 0.542 | 0.412 | 0.938 | 0.154 | 784 | 445.4 | 1.78 | 12.4 |  |
| XCORE.XSUM.XMPK | PMOS | 17.47 | 0.542 | 0.412 | 0.542 | 0.154 | 388 | 217.6 | 1.57 | 12.5 |  |
| XCORE.XSUM.XMPK1 | PMOS | 32.82 | 0.542 | 0.412 | 0.186 | 0.154 | 32 | 405.1 | 15.32 | 12.3 | LOW |
| XCORE.XSUM.XMPK2 | PMOS | 32.79 | 0.542 | 0.412 | 0.184 | 0.154 | 30 | 404.6 | 15.74 | 12.3 | LOW |
| XCORE.XSUM.XMPS1 | PMOS | 39.23 | 0.490 | 0.412 | 0.186 | 0.129 | 57 | 645.8 | 13.80 | 16.5 |  |
| XCORE.XSUM.XMPS2 | PMOS | 39.20 | 0.490 | 0.412 | 0.184 | 0.129 | 56 | 645.2 | 14.05 | 16.5 |  |

## Summary

| Figure | Value |
| --- | --- |
| MOS devices | 88 |
| Supply current, bias included (uA) | 783.4 |
| OUT - INP (mV) | 0.32 |
| Input capacitance on INN at 100 kHz (fF) | 359.3 |
| Smallest VDS - VDSsat (mV) | -38 (XCORE.XOUT.XMFN) |
| Devices under 50 mV | XCORE.XOUT.XMFN -38, XCORE.XINPUT.XMPT 11, XCORE.XSUM.XMPK2 30, XCORE.XSUM.XMPK1 32, XCORE.XOUT.XMPO 33, XCORE.XSUM.XMNC1 41 |
