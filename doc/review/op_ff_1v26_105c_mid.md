# Operating point at ff_1v26_105c, input at mid-supply (0.630 V)

Made by `signoff sim signoff/jonbuf.toml review_op --corner ff_1v26_105c --at level=0.5 --out build/review/op_ff_1v26_105c --schematic -j 2` on the schematic netlists with the kit's models, at ff_1v26_105c with VDD = 1.26 V. The deck is benches/review/op.sp, and the run folder is build/review/op_ff_1v26_105c/spec/review_op/ff_1v26_105c_level_0.5.

Every MOS device that ngspice holds is listed, sorted by instance. PMOS values are magnitudes, and a device with VDS - VDSsat under 50 mV is marked LOW.

| Device | Type | ID (uA) | VGS (V) | VT (V) | VDS (V) | VDSsat (V) | VDS - VDSsat (mV) | gm (uS) | gds (uS) | gm/ID (1/V) | Flag |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| XBIAS.XMFL | PMOS | 0.30 | 1.260 | 0.223 | 0.978 | 0.803 | 175 | 0.5 | 0.02 | 1.7 |  |
| XBIAS.XMN1 | NMOS | 12.22 | 0.282 | 0.115 | 0.955 | 0.206 | 750 | 111.2 | 2.17 | 9.1 |  |
| XBIAS.XMN2 | NMOS | 12.14 | 0.282 | 0.115 | 0.919 | 0.206 | 713 | 110.7 | 2.22 | 9.1 |  |
| XBIAS.XMN3 | NMOS | 11.67 | 0.282 | 0.115 | 0.723 | 0.206 | 517 | 108.0 | 2.54 | 9.3 |  |
| XBIAS.XMN4 | NMOS | 10.09 | 0.282 | 0.117 | 0.630 | 0.205 | 426 | 94.7 | 2.43 | 9.4 |  |
| XBIAS.XMN5 | NMOS | 11.95 | 0.282 | 0.115 | 0.835 | 0.206 | 629 | 109.6 | 2.35 | 9.2 |  |
| XBIAS.XMNB | NMOS | 10.30 | 0.282 | 0.115 | 0.282 | 0.206 | 76 | 99.5 | 3.98 | 9.7 |  |
| XBIAS.XMNCR | NMOS | 12.54 | 0.173 | 0.179 | 0.173 | 0.145 | 28 | 249.3 | 18.37 | 19.9 | LOW |
| XBIAS.XMP4 | PMOS | 12.54 | 0.341 | 0.261 | 0.806 | 0.166 | 639 | 166.4 | 0.57 | 13.3 |  |
| XBIAS.XMP6 | PMOS | 11.17 | 0.341 | 0.260 | 0.658 | 0.166 | 492 | 148.0 | 0.63 | 13.3 |  |
| XBIAS.XMPCR | PMOS | 11.67 | 0.377 | 0.308 | 0.377 | 0.165 | 212 | 162.7 | 1.99 | 13.9 |  |
| XBIAS.XMPF | PMOS | 12.14 | 0.341 | 0.261 | 0.341 | 0.166 | 174 | 160.5 | 1.45 | 13.2 |  |
| XBIAS.XMPT | PMOS | 12.22 | 0.305 | 0.273 | 0.305 | 0.153 | 152 | 197.1 | 2.35 | 16.1 |  |
| XBIAS.XMPW | PMOS | 11.95 | 0.301 | 0.271 | 0.301 | 0.152 | 148 | 194.3 | 2.32 | 16.3 |  |
| XINPUT.XMN1 | NMOS | 1.05 | 0.061 | 0.191 | 0.522 | 0.136 | 386 | 26.9 | 0.99 | 25.6 |  |
| XINPUT.XMN2 | NMOS | 1.05 | 0.060 | 0.191 | 0.528 | 0.136 | 392 | 26.8 | 0.98 | 25.6 |  |
| XINPUT.XMNK | NMOS | 0.79 | 0.011 | 0.148 | 1.054 | 0.138 | 916 | 19.3 | 0.37 | 24.4 |  |
| XINPUT.XMNM | NMOS | 0.33 | 0.011 | 0.154 | 0.011 | 0.138 | -127 | 7.8 | 24.87 | 23.9 | LOW |
| XINPUT.XMNT | NMOS | 2.10 | 0.011 | 0.154 | 0.570 | 0.138 | 432 | 50.9 | 1.67 | 24.3 |  |
| XINPUT.XMP1 | PMOS | 30.52 | 0.282 | 0.271 | 0.630 | 0.148 | 483 | 539.0 | 2.65 | 17.7 |  |
| XINPUT.XMP2 | PMOS | 30.72 | 0.283 | 0.271 | 0.629 | 0.148 | 481 | 541.7 | 2.68 | 17.6 |  |
| XINPUT.XMPT | PMOS | 61.57 | 0.305 | 0.273 | 0.347 | 0.153 | 194 | 994.5 | 10.22 | 16.2 |  |
| XINPUT.XMSW | PMOS | 0.32 | 0.078 | 0.270 | 0.902 | 0.132 | 770 | 7.8 | 0.01 | 23.9 |  |
| XOUT.XMBN | NMOS | 25.84 | 0.203 | 0.167 | 0.530 | 0.151 | 379 | 417.4 | 16.43 | 16.2 |  |
| XOUT.XMBNR | NMOS | 11.17 | 0.208 | 0.167 | 0.208 | 0.153 | 55 | 187.6 | 10.61 | 16.8 |  |
| XOUT.XMBP | PMOS | 16.10 | 0.299 | 0.271 | 0.530 | 0.152 | 378 | 265.0 | 1.73 | 16.5 |  |
| XOUT.XMBPR | PMOS | 10.09 | 0.315 | 0.271 | 0.315 | 0.157 | 159 | 154.2 | 1.94 | 15.3 |  |
| XOUT.XMNO | NMOS | 372.46 | 0.399 | 0.280 | 0.630 | 0.193 | 438 | 3675.8 | 202.40 | 9.9 |  |
| XOUT.XMNOR | NMOS | 11.17 | 0.393 | 0.280 | 0.393 | 0.190 | 203 | 118.3 | 8.55 | 10.6 |  |
| XOUT.XMPO | PMOS | 372.65 | 0.331 | 0.282 | 0.630 | 0.163 | 467 | 5545.8 | 60.42 | 14.9 |  |
| XOUT.XMPOR | PMOS | 10.09 | 0.314 | 0.283 | 0.314 | 0.158 | 157 | 159.3 | 2.86 | 15.8 |  |
| XSUM.XMNC1 | NMOS | 42.09 | 0.172 | 0.179 | 0.102 | 0.145 | -44 | 847.5 | 122.95 | 20.1 | LOW |
| XSUM.XMNC2 | NMOS | 41.94 | 0.170 | 0.180 | 0.115 | 0.145 | -30 | 851.0 | 97.90 | 20.3 | LOW |
| XSUM.XMNS1 | NMOS | 74.24 | 0.384 | 0.089 | 0.282 | 0.279 | 3 | 470.3 | 35.10 | 6.3 | LOW |
| XSUM.XMNS2 | NMOS | 74.30 | 0.384 | 0.089 | 0.284 | 0.279 | 5 | 471.2 | 34.19 | 6.3 | LOW |
| XSUM.XMPC1 | PMOS | 42.09 | 0.369 | 0.309 | 0.708 | 0.161 | 546 | 615.5 | 3.79 | 14.6 |  |
| XSUM.XMPC2 | PMOS | 41.94 | 0.374 | 0.309 | 0.168 | 0.164 | 4 | 582.7 | 28.38 | 13.9 | LOW |
| XSUM.XMPJ1 | PMOS | 1.63 | 0.206 | 0.260 | 0.978 | 0.134 | 844 | 36.2 | 0.03 | 22.2 |  |
| XSUM.XMPJ2 | PMOS | 1.63 | 0.206 | 0.260 | 0.976 | 0.134 | 842 | 36.2 | 0.03 | 22.2 |  |
| XSUM.XMPK | PMOS | 0.79 | 0.206 | 0.260 | 0.206 | 0.134 | 72 | 17.3 | 0.10 | 21.9 |  |
| XSUM.XMPK1 | PMOS | 1.57 | 0.206 | 0.260 | 0.168 | 0.134 | 35 | 34.4 | 0.35 | 21.9 | LOW |
| XSUM.XMPK2 | PMOS | 1.57 | 0.206 | 0.260 | 0.162 | 0.134 | 29 | 34.3 | 0.40 | 21.9 | LOW |
| XSUM.XMPS1 | PMOS | 41.56 | 0.341 | 0.261 | 0.168 | 0.166 | 2 | 541.1 | 24.07 | 13.0 | LOW |
| XSUM.XMPS2 | PMOS | 41.42 | 0.341 | 0.261 | 0.162 | 0.166 | -4 | 537.9 | 27.30 | 13.0 | LOW |

## Summary

| Figure | Value |
| --- | --- |
| MOS devices | 44 |
| Supply current, bias included (uA) | 616.5 |
| OUT - INP (mV) | 0.39 |
| Input capacitance on INN at 100 kHz (fF) | 283.3 |
| Smallest VDS - VDSsat (mV) | -127 (XINPUT.XMNM) |
| Devices under 50 mV | XINPUT.XMNM -127, XSUM.XMNC1 -44, XSUM.XMNC2 -30, XSUM.XMPS2 -4, XSUM.XMPS1 2, XSUM.XMNS1 3, XSUM.XMPC2 4, XSUM.XMNS2 5, XBIAS.XMNCR 28, XSUM.XMPK2 29, XSUM.XMPK1 35 |
