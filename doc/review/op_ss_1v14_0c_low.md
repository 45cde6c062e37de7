# Operating point at ss_1v14_0c, input at 0.2 V

Made by `signoff sim signoff/jonbuf.toml review_op --corner ss_1v14_0c --at level=0,0.5,1 --out build/review/op_ss_1v14_0c --schematic -j 2` on the schematic netlists with the kit's models, at ss_1v14_0c with VDD = 1.14 V. The deck is benches/review/op.sp, and the run folder is build/review/op_ss_1v14_0c/spec/review_op/ss_1v14_0c_level_0.0.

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
| XINPUT.XMN1 | NMOS | 0.00 | -0.003 | 0.312 | 0.761 | 0.098 | 662 | 0.0 | 0.00 | 35.3 |  |
| XINPUT.XMN2 | NMOS | 0.00 | -0.004 | 0.312 | 0.763 | 0.098 | 665 | 0.0 | 0.00 | 35.3 |  |
| XINPUT.XMNK | NMOS | 0.00 | 0.014 | 0.311 | 0.963 | 0.099 | 864 | 0.0 | 0.00 | 34.9 |  |
| XINPUT.XMNM | NMOS | 0.00 | 0.014 | 0.317 | 0.014 | 0.099 | -85 | 0.0 | 0.02 | 34.3 | LOW |
| XINPUT.XMNT | NMOS | 0.00 | 0.014 | 0.317 | 0.204 | 0.099 | 105 | 0.0 | 0.00 | 34.4 |  |
| XINPUT.XMP1 | PMOS | 28.16 | 0.448 | 0.422 | 0.352 | 0.110 | 242 | 640.1 | 6.08 | 22.7 |  |
| XINPUT.XMP2 | PMOS | 28.32 | 0.448 | 0.422 | 0.346 | 0.110 | 236 | 642.4 | 6.23 | 22.7 |  |
| XINPUT.XMPT | PMOS | 56.48 | 0.463 | 0.424 | 0.492 | 0.114 | 377 | 1190.9 | 9.28 | 21.1 |  |
| XINPUT.XMSW | PMOS | 0.00 | 0.101 | 0.420 | 0.634 | 0.094 | 540 | 0.0 | 0.00 | 34.0 |  |
| XOUT.XMBN | NMOS | 6.90 | 0.338 | 0.340 | 0.138 | 0.104 | 34 | 200.3 | 10.34 | 29.0 | LOW |
| XOUT.XMBNR | NMOS | 9.61 | 0.363 | 0.338 | 0.363 | 0.110 | 254 | 225.4 | 9.53 | 23.5 |  |
| XOUT.XMBP | PMOS | 30.64 | 0.505 | 0.423 | 0.138 | 0.132 | 5 | 481.5 | 30.21 | 15.7 | LOW |
| XOUT.XMBPR | PMOS | 8.17 | 0.464 | 0.422 | 0.464 | 0.116 | 349 | 168.3 | 1.43 | 20.6 |  |
| XOUT.XMNO | NMOS | 274.41 | 0.574 | 0.450 | 0.200 | 0.154 | 46 | 3559.8 | 325.58 | 13.0 | LOW |
| XOUT.XMNOR | NMOS | 9.61 | 0.548 | 0.449 | 0.548 | 0.142 | 406 | 129.3 | 6.39 | 13.5 |  |
| XOUT.XMPO | PMOS | 89.56 | 0.429 | 0.434 | 0.940 | 0.105 | 834 | 2467.6 | 15.09 | 27.6 |  |
| XOUT.XMPOR | PMOS | 8.17 | 0.470 | 0.436 | 0.470 | 0.116 | 354 | 175.5 | 2.25 | 21.5 |  |
| XSUM.XMNC1 | NMOS | 37.58 | 0.340 | 0.342 | 0.150 | 0.105 | 45 | 1060.1 | 62.56 | 28.2 | LOW |
| XSUM.XMNC2 | NMOS | 37.54 | 0.334 | 0.343 | 0.271 | 0.104 | 167 | 1065.3 | 55.56 | 28.4 |  |
| XSUM.XMNS1 | NMOS | 65.74 | 0.446 | 0.237 | 0.296 | 0.201 | 95 | 606.7 | 20.12 | 9.2 |  |
| XSUM.XMNS2 | NMOS | 65.87 | 0.446 | 0.237 | 0.302 | 0.201 | 101 | 607.5 | 19.89 | 9.2 |  |
| XSUM.XMPC1 | PMOS | 37.58 | 0.520 | 0.460 | 0.518 | 0.122 | 396 | 698.2 | 6.20 | 18.6 |  |
| XSUM.XMPC2 | PMOS | 37.54 | 0.522 | 0.460 | 0.256 | 0.123 | 132 | 680.7 | 12.81 | 18.1 |  |
| XSUM.XMPJ1 | PMOS | 0.00 | 0.177 | 0.410 | 0.844 | 0.093 | 751 | 0.0 | 0.00 | 34.9 |  |
| XSUM.XMPJ2 | PMOS | 0.00 | 0.177 | 0.410 | 0.838 | 0.093 | 745 | 0.0 | 0.00 | 34.9 |  |
| XSUM.XMPK | PMOS | 0.00 | 0.177 | 0.410 | 0.177 | 0.093 | 84 | 0.0 | 0.00 | 34.9 |  |
| XSUM.XMPK1 | PMOS | 0.00 | 0.177 | 0.410 | 0.176 | 0.093 | 83 | 0.0 | 0.00 | 34.9 |  |
| XSUM.XMPK2 | PMOS | 0.00 | 0.177 | 0.410 | 0.173 | 0.093 | 80 | 0.0 | 0.00 | 34.9 |  |
| XSUM.XMPS1 | PMOS | 37.58 | 0.488 | 0.412 | 0.176 | 0.128 | 48 | 626.7 | 14.53 | 16.7 | LOW |
| XSUM.XMPS2 | PMOS | 37.54 | 0.488 | 0.412 | 0.173 | 0.128 | 45 | 625.8 | 14.97 | 16.7 | LOW |

## Summary

| Figure | Value |
| --- | --- |
| MOS devices | 44 |
| Supply current, bias included (uA) | 304.0 |
| OUT - INP (mV) | 0.31 |
| Input capacitance on INN at 100 kHz (fF) | 289.0 |
| Smallest VDS - VDSsat (mV) | -85 (XINPUT.XMNM) |
| Devices under 50 mV | XINPUT.XMNM -85, XOUT.XMBP 5, XOUT.XMBN 34, XSUM.XMNC1 45, XSUM.XMPS2 45, XOUT.XMNO 46, XSUM.XMPS1 48 |
