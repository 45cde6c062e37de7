# Operating point at tt_1v20_27c, input at 0.2 V

Made by `signoff sim signoff/jonbuf.toml review_op --corner tt_1v20_27c --at level=0,0.5,1 --out build/review/op_tt_1v20_27c --schematic -j 2` on the schematic netlists with the kit's models, at tt_1v20_27c with VDD = 1.2 V. The deck is benches/review/op.sp, and the run folder is build/review/op_tt_1v20_27c/spec/review_op/tt_1v20_27c_level_0.0.

Every MOS device that ngspice holds is listed, sorted by instance. PMOS values are magnitudes, and a device with VDS - VDSsat under 50 mV is marked LOW.

| Device | Type | ID (uA) | VGS (V) | VT (V) | VDS (V) | VDSsat (V) | VDS - VDSsat (mV) | gm (uS) | gds (uS) | gm/ID (1/V) | Flag |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| XBIAS.XMFL | PMOS | 0.29 | 1.200 | 0.349 | 0.854 | 0.664 | 190 | 0.6 | 0.01 | 2.2 |  |
| XBIAS.XMN1 | NMOS | 11.80 | 0.346 | 0.211 | 0.796 | 0.166 | 630 | 135.4 | 2.82 | 11.5 |  |
| XBIAS.XMN2 | NMOS | 11.72 | 0.346 | 0.211 | 0.768 | 0.166 | 602 | 134.8 | 2.87 | 11.5 |  |
| XBIAS.XMN3 | NMOS | 11.09 | 0.346 | 0.211 | 0.565 | 0.166 | 399 | 130.2 | 3.34 | 11.7 |  |
| XBIAS.XMN4 | NMOS | 9.12 | 0.346 | 0.213 | 0.378 | 0.165 | 213 | 110.4 | 3.49 | 12.1 |  |
| XBIAS.XMN5 | NMOS | 11.43 | 0.346 | 0.211 | 0.670 | 0.166 | 504 | 132.7 | 3.08 | 11.6 |  |
| XBIAS.XMNB | NMOS | 10.29 | 0.346 | 0.211 | 0.346 | 0.166 | 180 | 123.9 | 4.07 | 12.0 |  |
| XBIAS.XMNCR | NMOS | 11.93 | 0.273 | 0.280 | 0.273 | 0.116 | 157 | 296.5 | 16.29 | 24.9 |  |
| XBIAS.XMP4 | PMOS | 11.93 | 0.432 | 0.354 | 0.635 | 0.138 | 496 | 186.0 | 0.86 | 15.6 |  |
| XBIAS.XMP6 | PMOS | 10.48 | 0.432 | 0.353 | 0.413 | 0.138 | 274 | 163.2 | 1.20 | 15.6 |  |
| XBIAS.XMPCR | PMOS | 11.09 | 0.469 | 0.401 | 0.469 | 0.136 | 333 | 183.1 | 1.85 | 16.5 |  |
| XBIAS.XMPF | PMOS | 11.72 | 0.432 | 0.354 | 0.432 | 0.138 | 294 | 182.6 | 1.28 | 15.6 |  |
| XBIAS.XMPT | PMOS | 11.80 | 0.404 | 0.366 | 0.404 | 0.125 | 279 | 228.7 | 2.11 | 19.4 |  |
| XBIAS.XMPW | PMOS | 11.43 | 0.400 | 0.364 | 0.400 | 0.124 | 276 | 224.2 | 2.05 | 19.6 |  |
| XINPUT.XMN1 | NMOS | 0.01 | -0.012 | 0.253 | 0.815 | 0.109 | 706 | 0.2 | 0.00 | 32.1 |  |
| XINPUT.XMN2 | NMOS | 0.01 | -0.013 | 0.253 | 0.819 | 0.109 | 710 | 0.2 | 0.00 | 32.1 |  |
| XINPUT.XMNK | NMOS | 0.01 | 0.000 | 0.248 | 1.024 | 0.110 | 913 | 0.3 | 0.00 | 31.3 |  |
| XINPUT.XMNM | NMOS | 0.00 | 0.000 | 0.254 | 0.000 | 0.110 | -110 | 0.0 | 0.44 | 30.7 | LOW |
| XINPUT.XMNT | NMOS | 0.02 | 0.000 | 0.254 | 0.213 | 0.110 | 102 | 0.5 | 0.02 | 30.8 |  |
| XINPUT.XMP1 | PMOS | 30.30 | 0.390 | 0.364 | 0.300 | 0.121 | 178 | 626.9 | 6.96 | 20.7 |  |
| XINPUT.XMP2 | PMOS | 30.49 | 0.390 | 0.364 | 0.294 | 0.121 | 173 | 629.4 | 7.15 | 20.6 |  |
| XINPUT.XMPT | PMOS | 60.79 | 0.404 | 0.366 | 0.610 | 0.125 | 485 | 1182.7 | 7.40 | 19.5 |  |
| XINPUT.XMSW | PMOS | 0.00 | 0.080 | 0.362 | 0.590 | 0.105 | 485 | 0.0 | 0.00 | 27.5 |  |
| XOUT.XMBN | NMOS | 8.53 | 0.268 | 0.275 | 0.301 | 0.114 | 187 | 219.9 | 10.14 | 25.8 |  |
| XOUT.XMBNR | NMOS | 10.48 | 0.303 | 0.272 | 0.303 | 0.122 | 181 | 221.9 | 10.26 | 21.2 |  |
| XOUT.XMBP | PMOS | 31.16 | 0.442 | 0.364 | 0.301 | 0.140 | 161 | 482.7 | 8.20 | 15.5 |  |
| XOUT.XMBPR | PMOS | 9.12 | 0.409 | 0.364 | 0.409 | 0.128 | 282 | 169.8 | 1.64 | 18.6 |  |
| XOUT.XMNO | NMOS | 336.97 | 0.519 | 0.382 | 0.200 | 0.174 | 26 | 3844.5 | 421.99 | 11.4 | LOW |
| XOUT.XMNOR | NMOS | 10.48 | 0.484 | 0.382 | 0.484 | 0.158 | 326 | 130.3 | 7.41 | 12.4 |  |
| XOUT.XMPO | PMOS | 137.15 | 0.380 | 0.375 | 1.000 | 0.120 | 880 | 3178.4 | 20.37 | 23.2 |  |
| XOUT.XMPOR | PMOS | 9.12 | 0.413 | 0.377 | 0.413 | 0.128 | 285 | 176.1 | 2.51 | 19.3 |  |
| XSUM.XMNC1 | NMOS | 39.76 | 0.275 | 0.279 | 0.123 | 0.117 | 7 | 1012.4 | 72.18 | 25.5 | LOW |
| XSUM.XMNC2 | NMOS | 39.69 | 0.269 | 0.280 | 0.223 | 0.116 | 107 | 1016.8 | 58.98 | 25.6 |  |
| XSUM.XMNS1 | NMOS | 70.08 | 0.414 | 0.183 | 0.290 | 0.221 | 69 | 584.1 | 21.08 | 8.3 |  |
| XSUM.XMNS2 | NMOS | 70.20 | 0.414 | 0.183 | 0.296 | 0.221 | 75 | 585.0 | 20.70 | 8.3 |  |
| XSUM.XMPC1 | PMOS | 39.76 | 0.462 | 0.402 | 0.614 | 0.133 | 480 | 686.3 | 5.09 | 17.3 |  |
| XSUM.XMPC2 | PMOS | 39.69 | 0.466 | 0.401 | 0.211 | 0.135 | 76 | 661.1 | 16.05 | 16.7 |  |
| XSUM.XMPJ1 | PMOS | 0.02 | 0.176 | 0.352 | 0.910 | 0.103 | 807 | 0.6 | 0.00 | 31.6 |  |
| XSUM.XMPJ2 | PMOS | 0.02 | 0.176 | 0.352 | 0.904 | 0.103 | 801 | 0.6 | 0.00 | 31.6 |  |
| XSUM.XMPK | PMOS | 0.01 | 0.176 | 0.352 | 0.176 | 0.103 | 74 | 0.3 | 0.00 | 31.6 |  |
| XSUM.XMPK1 | PMOS | 0.02 | 0.176 | 0.352 | 0.173 | 0.103 | 70 | 0.6 | 0.00 | 31.6 |  |
| XSUM.XMPK2 | PMOS | 0.02 | 0.176 | 0.352 | 0.169 | 0.103 | 66 | 0.6 | 0.00 | 31.6 |  |
| XSUM.XMPS1 | PMOS | 39.75 | 0.432 | 0.354 | 0.173 | 0.138 | 34 | 613.9 | 16.41 | 15.4 | LOW |
| XSUM.XMPS2 | PMOS | 39.68 | 0.432 | 0.354 | 0.169 | 0.138 | 30 | 612.4 | 17.40 | 15.4 | LOW |

## Summary

| Figure | Value |
| --- | --- |
| MOS devices | 44 |
| Supply current, bias included (uA) | 365.3 |
| OUT - INP (mV) | 0.36 |
| Input capacitance on INN at 100 kHz (fF) | 290.0 |
| Smallest VDS - VDSsat (mV) | -110 (XINPUT.XMNM) |
| Devices under 50 mV | XINPUT.XMNM -110, XSUM.XMNC1 7, XOUT.XMNO 26, XSUM.XMPS2 30, XSUM.XMPS1 34 |
