# Operating point at ss_1v14_0c, input at VDD - 0.2 V (0.940 V)

Made by `signoff sim signoff/jonbuf.toml review_op --corner ss_1v14_0c --at level=0,0.5,1 --out build/review/op_ss_1v14_0c --schematic -j 2` on the schematic netlists with the kit's models, at ss_1v14_0c with VDD = 1.14 V. The deck is benches/review/op.sp, and the run folder is build/review/op_ss_1v14_0c/spec/review_op/ss_1v14_0c_level_1.0.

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
| XINPUT.XMN1 | NMOS | 30.85 | 0.372 | 0.348 | 0.399 | 0.110 | 290 | 715.8 | 29.61 | 23.2 |  |
| XINPUT.XMN2 | NMOS | 30.72 | 0.372 | 0.348 | 0.401 | 0.109 | 292 | 713.8 | 29.46 | 23.2 |  |
| XINPUT.XMNK | NMOS | 17.79 | 0.338 | 0.311 | 0.596 | 0.112 | 484 | 379.1 | 12.76 | 21.3 |  |
| XINPUT.XMNM | NMOS | 50.09 | 0.338 | 0.317 | 0.338 | 0.111 | 228 | 1156.3 | 52.52 | 23.1 |  |
| XINPUT.XMNT | NMOS | 61.57 | 0.338 | 0.317 | 0.568 | 0.111 | 457 | 1361.2 | 47.44 | 22.1 |  |
| XINPUT.XMP1 | PMOS | 0.00 | 0.080 | 0.420 | 0.725 | 0.094 | 630 | 0.0 | 0.00 | 33.9 |  |
| XINPUT.XMP2 | PMOS | 0.00 | 0.080 | 0.420 | 0.722 | 0.094 | 628 | 0.0 | 0.00 | 33.9 |  |
| XINPUT.XMPT | PMOS | 50.09 | 0.463 | 0.425 | 0.120 | 0.114 | 6 | 1030.4 | 48.86 | 20.6 | LOW |
| XINPUT.XMSW | PMOS | 50.09 | 0.473 | 0.422 | 0.682 | 0.119 | 563 | 978.9 | 6.20 | 19.5 |  |
| XOUT.XMBN | NMOS | 33.27 | 0.397 | 0.335 | 0.122 | 0.121 | 0 | 661.6 | 45.42 | 19.9 | LOW |
| XOUT.XMBNR | NMOS | 9.61 | 0.363 | 0.338 | 0.363 | 0.110 | 254 | 225.4 | 9.53 | 23.5 |  |
| XOUT.XMBP | PMOS | 6.66 | 0.430 | 0.422 | 0.122 | 0.105 | 16 | 165.5 | 4.94 | 24.9 | LOW |
| XOUT.XMBPR | PMOS | 8.17 | 0.464 | 0.422 | 0.464 | 0.116 | 349 | 168.3 | 1.43 | 20.6 |  |
| XOUT.XMNO | NMOS | 203.53 | 0.514 | 0.449 | 0.940 | 0.127 | 813 | 2970.7 | 104.64 | 14.6 |  |
| XOUT.XMNOR | NMOS | 9.61 | 0.548 | 0.449 | 0.548 | 0.142 | 406 | 129.3 | 6.39 | 13.5 |  |
| XOUT.XMPO | PMOS | 388.65 | 0.505 | 0.437 | 0.200 | 0.128 | 72 | 6686.7 | 247.08 | 17.2 |  |
| XOUT.XMPOR | PMOS | 8.17 | 0.470 | 0.436 | 0.470 | 0.116 | 354 | 175.5 | 2.25 | 21.5 |  |
| XSUM.XMNC1 | NMOS | 39.87 | 0.341 | 0.342 | 0.168 | 0.105 | 63 | 1114.0 | 64.56 | 27.9 |  |
| XSUM.XMNC2 | NMOS | 39.93 | 0.338 | 0.343 | 0.216 | 0.105 | 112 | 1117.8 | 62.03 | 28.0 |  |
| XSUM.XMNS1 | NMOS | 76.20 | 0.463 | 0.237 | 0.295 | 0.211 | 84 | 659.9 | 22.66 | 8.7 |  |
| XSUM.XMNS2 | NMOS | 76.26 | 0.463 | 0.237 | 0.298 | 0.211 | 86 | 660.3 | 22.52 | 8.7 |  |
| XSUM.XMPC1 | PMOS | 39.87 | 0.522 | 0.460 | 0.504 | 0.123 | 381 | 725.2 | 6.75 | 18.2 |  |
| XSUM.XMPC2 | PMOS | 39.93 | 0.524 | 0.459 | 0.333 | 0.124 | 209 | 715.9 | 10.26 | 17.9 |  |
| XSUM.XMPJ1 | PMOS | 36.34 | 0.544 | 0.412 | 0.845 | 0.155 | 690 | 448.2 | 2.01 | 12.3 |  |
| XSUM.XMPJ2 | PMOS | 36.33 | 0.544 | 0.412 | 0.842 | 0.155 | 687 | 448.2 | 2.01 | 12.3 |  |
| XSUM.XMPK | PMOS | 17.79 | 0.544 | 0.412 | 0.544 | 0.155 | 388 | 219.9 | 1.60 | 12.4 |  |
| XSUM.XMPK1 | PMOS | 33.17 | 0.544 | 0.412 | 0.173 | 0.155 | 18 | 404.6 | 19.41 | 12.2 | LOW |
| XSUM.XMPK2 | PMOS | 33.14 | 0.544 | 0.412 | 0.171 | 0.155 | 16 | 403.9 | 20.02 | 12.2 | LOW |
| XSUM.XMPS1 | PMOS | 37.54 | 0.488 | 0.412 | 0.173 | 0.128 | 45 | 625.8 | 14.99 | 16.7 | LOW |
| XSUM.XMPS2 | PMOS | 37.51 | 0.488 | 0.412 | 0.171 | 0.128 | 44 | 625.2 | 15.28 | 16.7 | LOW |

## Summary

| Figure | Value |
| --- | --- |
| MOS devices | 44 |
| Supply current, bias included (uA) | 753.4 |
| OUT - INP (mV) | 0.24 |
| Input capacitance on INN at 100 kHz (fF) | 342.2 |
| Smallest VDS - VDSsat (mV) | 0 (XOUT.XMBN) |
| Devices under 50 mV | XOUT.XMBN 0, XINPUT.XMPT 6, XSUM.XMPK2 16, XOUT.XMBP 16, XSUM.XMPK1 18, XSUM.XMPS2 44, XSUM.XMPS1 45 |
