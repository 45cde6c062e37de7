# Operating point at ss_1v14_0c, input at mid-supply (0.570 V)

Made by `signoff sim signoff/jonbuf.toml review_op --corner ss_1v14_0c --at level=0,0.5,1 --out build/review/op_ss_1v14_0c --schematic -j 2` on the schematic netlists with the kit's models, at ss_1v14_0c with VDD = 1.14 V. The deck is benches/review/op.sp, and the run folder is build/review/op_ss_1v14_0c/spec/review_op/ss_1v14_0c_level_0.5.

Every MOS device that ngspice holds is listed, sorted by instance. PMOS values are magnitudes, and a device with VDS - VDSsat under 50 mV is marked LOW.

| Device | Type | ID (uA) | VGS (V) | VT (V) | VDS (V) | VDSsat (V) | VDS - VDSsat (mV) | gm (uS) | gds (uS) | gm/ID (1/V) | Flag |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| XBIAS.XMFL | PMOS | 0.23 | 1.140 | 0.428 | 0.746 | 0.560 | 187 | 0.6 | 0.01 | 2.7 |  |
| XBIAS.XMN1 | NMOS | 11.24 | 0.394 | 0.268 | 0.677 | 0.153 | 525 | 141.1 | 3.20 | 12.6 |  |
| XBIAS.XMN2 | NMOS | 11.16 | 0.394 | 0.268 | 0.652 | 0.153 | 500 | 140.5 | 3.26 | 12.6 |  |
| XBIAS.XMN3 | NMOS | 10.43 | 0.394 | 0.268 | 0.445 | 0.153 | 292 | 134.5 | 3.85 | 12.9 |  |
| XBIAS.XMN4 | NMOS | 8.17 | 0.394 | 0.271 | 0.206 | 0.151 | 55 | 110.2 | 4.40 | 13.5 |  |
| XBIAS.XMN5 | NMOS | 10.80 | 0.394 | 0.268 | 0.547 | 0.153 | 395 | 137.6 | 3.53 | 12.7 |  |
| XBIAS.XMNB | NMOS | 10.23 | 0.394 | 0.268 | 0.394 | 0.153 | 241 | 132.8 | 4.03 | 13.0 |  |
| XBIAS.XMNCR | NMOS | 11.18 | 0.337 | 0.343 | 0.337 | 0.104 | 232 | 308.5 | 14.86 | 27.6 |  |
| XBIAS.XMP4 | PMOS | 11.18 | 0.488 | 0.412 | 0.504 | 0.128 | 376 | 187.6 | 1.12 | 16.8 |  |
| XBIAS.XMP6 | PMOS | 9.61 | 0.488 | 0.412 | 0.229 | 0.128 | 101 | 160.7 | 2.43 | 16.7 |  |
| XBIAS.XMPCR | PMOS | 10.43 | 0.524 | 0.459 | 0.524 | 0.124 | 400 | 186.9 | 1.70 | 17.9 |  |
| XBIAS.XMPF | PMOS | 11.16 | 0.488 | 0.412 | 0.488 | 0.128 | 360 | 187.3 | 1.16 | 16.8 |  |
| XBIAS.XMPT | PMOS | 11.24 | 0.463 | 0.424 | 0.463 | 0.114 | 348 | 236.9 | 1.96 | 21.1 |  |
| XBIAS.XMPW | PMOS | 10.80 | 0.458 | 0.422 | 0.458 | 0.114 | 345 | 231.1 | 1.88 | 21.4 |  |
| XINPUT.XMN1 | NMOS | 11.67 | 0.296 | 0.320 | 0.698 | 0.102 | 596 | 341.2 | 8.46 | 29.2 |  |
| XINPUT.XMN2 | NMOS | 11.62 | 0.296 | 0.320 | 0.700 | 0.102 | 598 | 340.0 | 8.41 | 29.3 |  |
| XINPUT.XMNK | NMOS | 9.72 | 0.311 | 0.311 | 0.640 | 0.106 | 534 | 244.7 | 7.39 | 25.2 |  |
| XINPUT.XMNM | NMOS | 24.41 | 0.311 | 0.317 | 0.311 | 0.105 | 206 | 660.7 | 30.01 | 27.1 |  |
| XINPUT.XMNT | NMOS | 23.30 | 0.311 | 0.317 | 0.274 | 0.105 | 169 | 634.6 | 30.15 | 27.2 |  |
| XINPUT.XMP1 | PMOS | 13.43 | 0.417 | 0.422 | 0.695 | 0.103 | 592 | 370.7 | 1.34 | 27.6 |  |
| XINPUT.XMP2 | PMOS | 13.51 | 0.417 | 0.422 | 0.692 | 0.103 | 589 | 372.3 | 1.36 | 27.6 |  |
| XINPUT.XMPT | PMOS | 51.35 | 0.463 | 0.425 | 0.153 | 0.114 | 39 | 1064.9 | 30.68 | 20.7 | LOW |
| XINPUT.XMSW | PMOS | 24.41 | 0.440 | 0.422 | 0.676 | 0.108 | 568 | 589.1 | 2.83 | 24.1 |  |
| XOUT.XMBN | NMOS | 26.74 | 0.386 | 0.336 | 0.153 | 0.117 | 36 | 571.9 | 30.18 | 21.4 | LOW |
| XOUT.XMBNR | NMOS | 9.61 | 0.363 | 0.338 | 0.363 | 0.110 | 254 | 225.4 | 9.53 | 23.5 |  |
| XOUT.XMBP | PMOS | 17.32 | 0.472 | 0.422 | 0.153 | 0.118 | 34 | 335.2 | 11.04 | 19.4 | LOW |
| XOUT.XMBPR | PMOS | 8.17 | 0.464 | 0.422 | 0.464 | 0.116 | 349 | 168.3 | 1.43 | 20.6 |  |
| XOUT.XMNO | NMOS | 191.82 | 0.525 | 0.449 | 0.570 | 0.132 | 438 | 2856.3 | 139.09 | 14.9 |  |
| XOUT.XMNOR | NMOS | 9.61 | 0.548 | 0.449 | 0.548 | 0.142 | 406 | 129.3 | 6.39 | 13.5 |  |
| XOUT.XMPO | PMOS | 191.92 | 0.462 | 0.435 | 0.570 | 0.113 | 457 | 4327.9 | 45.53 | 22.6 |  |
| XOUT.XMPOR | PMOS | 8.17 | 0.470 | 0.436 | 0.470 | 0.116 | 354 | 175.5 | 2.25 | 21.5 |  |
| XSUM.XMNC1 | NMOS | 44.06 | 0.344 | 0.342 | 0.173 | 0.106 | 67 | 1209.3 | 69.88 | 27.4 |  |
| XSUM.XMNC2 | NMOS | 44.06 | 0.341 | 0.342 | 0.230 | 0.105 | 125 | 1212.1 | 66.46 | 27.5 |  |
| XSUM.XMNS1 | NMOS | 77.46 | 0.465 | 0.237 | 0.292 | 0.213 | 80 | 665.8 | 23.16 | 8.6 |  |
| XSUM.XMNS2 | NMOS | 77.52 | 0.465 | 0.237 | 0.295 | 0.213 | 83 | 666.3 | 22.99 | 8.6 |  |
| XSUM.XMPC1 | PMOS | 44.06 | 0.527 | 0.459 | 0.507 | 0.126 | 381 | 774.1 | 7.44 | 17.6 |  |
| XSUM.XMPC2 | PMOS | 44.06 | 0.530 | 0.459 | 0.296 | 0.127 | 169 | 760.1 | 12.94 | 17.3 |  |
| XSUM.XMPJ1 | PMOS | 19.96 | 0.500 | 0.412 | 0.848 | 0.133 | 715 | 311.5 | 1.16 | 15.6 |  |
| XSUM.XMPJ2 | PMOS | 19.96 | 0.500 | 0.412 | 0.845 | 0.133 | 712 | 311.4 | 1.16 | 15.6 |  |
| XSUM.XMPK | PMOS | 9.72 | 0.500 | 0.412 | 0.500 | 0.133 | 367 | 151.8 | 0.98 | 15.6 |  |
| XSUM.XMPK1 | PMOS | 18.27 | 0.500 | 0.412 | 0.168 | 0.133 | 35 | 283.0 | 8.32 | 15.5 | LOW |
| XSUM.XMPK2 | PMOS | 18.25 | 0.500 | 0.412 | 0.166 | 0.133 | 33 | 282.6 | 8.58 | 15.5 | LOW |
| XSUM.XMPS1 | PMOS | 37.47 | 0.488 | 0.412 | 0.168 | 0.128 | 41 | 624.2 | 15.83 | 16.7 | LOW |
| XSUM.XMPS2 | PMOS | 37.43 | 0.488 | 0.412 | 0.166 | 0.128 | 38 | 623.3 | 16.28 | 16.7 | LOW |

## Summary

| Figure | Value |
| --- | --- |
| MOS devices | 44 |
| Supply current, bias included (uA) | 487.2 |
| OUT - INP (mV) | 0.21 |
| Input capacitance on INN at 100 kHz (fF) | 353.0 |
| Smallest VDS - VDSsat (mV) | 33 (XSUM.XMPK2) |
| Devices under 50 mV | XSUM.XMPK2 33, XOUT.XMBP 34, XSUM.XMPK1 35, XOUT.XMBN 36, XSUM.XMPS2 38, XINPUT.XMPT 39, XSUM.XMPS1 41 |
