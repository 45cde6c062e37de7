# Operating point at tt_1v20_27c, input at VDD - 0.2 V (1.000 V)

Made by `signoff sim signoff/jonbuf.toml review_op --corner tt_1v20_27c --at level=0,0.5,1 --out build/review/op_tt_1v20_27c --schematic -j 2` on the schematic netlists with the kit's models, at tt_1v20_27c with VDD = 1.2 V. The deck is benches/review/op.sp, and the run folder is build/review/op_tt_1v20_27c/spec/review_op/tt_1v20_27c_level_1.0.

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
| XBIAS.XMPT | PMOS | 11.80 | 0.404 | 0.366 | 0.404 | 0.125 | 279 | 228.6 | 2.11 | 19.4 |  |
| XBIAS.XMPW | PMOS | 11.43 | 0.400 | 0.364 | 0.400 | 0.124 | 276 | 224.2 | 2.05 | 19.6 |  |
| XINPUT.XMN1 | NMOS | 36.79 | 0.331 | 0.296 | 0.360 | 0.123 | 238 | 752.1 | 34.76 | 20.4 |  |
| XINPUT.XMN2 | NMOS | 36.61 | 0.331 | 0.296 | 0.363 | 0.122 | 241 | 749.5 | 34.53 | 20.5 |  |
| XINPUT.XMNK | NMOS | 20.73 | 0.277 | 0.248 | 0.699 | 0.125 | 574 | 392.1 | 12.43 | 18.9 |  |
| XINPUT.XMNM | NMOS | 53.08 | 0.277 | 0.254 | 0.277 | 0.123 | 154 | 1110.5 | 56.38 | 20.9 |  |
| XINPUT.XMNT | NMOS | 73.40 | 0.277 | 0.254 | 0.669 | 0.123 | 546 | 1432.2 | 46.99 | 19.5 |  |
| XINPUT.XMP1 | PMOS | 0.00 | 0.084 | 0.362 | 0.795 | 0.105 | 690 | 0.1 | 0.00 | 30.7 |  |
| XINPUT.XMP2 | PMOS | 0.00 | 0.085 | 0.362 | 0.793 | 0.105 | 689 | 0.1 | 0.00 | 30.7 |  |
| XINPUT.XMPT | PMOS | 53.08 | 0.404 | 0.367 | 0.115 | 0.125 | -10 | 1000.3 | 64.54 | 18.8 | LOW |
| XINPUT.XMSW | PMOS | 53.08 | 0.415 | 0.364 | 0.808 | 0.130 | 678 | 962.1 | 5.12 | 18.1 |  |
| XOUT.XMBN | NMOS | 34.55 | 0.327 | 0.270 | 0.283 | 0.130 | 153 | 636.3 | 29.78 | 18.4 |  |
| XOUT.XMBNR | NMOS | 10.48 | 0.303 | 0.272 | 0.303 | 0.122 | 181 | 221.9 | 10.26 | 21.2 |  |
| XOUT.XMBP | PMOS | 7.05 | 0.365 | 0.364 | 0.283 | 0.115 | 168 | 165.4 | 1.50 | 23.5 |  |
| XOUT.XMBPR | PMOS | 9.12 | 0.409 | 0.364 | 0.409 | 0.128 | 282 | 169.8 | 1.64 | 18.6 |  |
| XOUT.XMNO | NMOS | 281.85 | 0.460 | 0.382 | 1.000 | 0.148 | 852 | 3483.5 | 127.13 | 12.4 |  |
| XOUT.XMNOR | NMOS | 10.48 | 0.484 | 0.382 | 0.484 | 0.158 | 326 | 130.3 | 7.41 | 12.4 |  |
| XOUT.XMPO | PMOS | 482.03 | 0.457 | 0.378 | 0.200 | 0.144 | 55 | 7284.9 | 300.34 | 15.1 |  |
| XOUT.XMPOR | PMOS | 9.12 | 0.413 | 0.377 | 0.413 | 0.128 | 285 | 176.1 | 2.51 | 19.3 |  |
| XSUM.XMNC1 | NMOS | 41.56 | 0.275 | 0.279 | 0.146 | 0.117 | 30 | 1052.9 | 67.93 | 25.3 | LOW |
| XSUM.XMNC2 | NMOS | 41.60 | 0.274 | 0.279 | 0.169 | 0.117 | 52 | 1055.0 | 65.09 | 25.4 |  |
| XSUM.XMNS1 | NMOS | 84.12 | 0.437 | 0.183 | 0.290 | 0.236 | 55 | 646.7 | 25.44 | 7.7 |  |
| XSUM.XMNS2 | NMOS | 84.15 | 0.437 | 0.183 | 0.291 | 0.236 | 56 | 647.0 | 25.28 | 7.7 |  |
| XSUM.XMPC1 | PMOS | 41.56 | 0.465 | 0.401 | 0.593 | 0.134 | 459 | 706.2 | 5.50 | 17.0 |  |
| XSUM.XMPC2 | PMOS | 41.59 | 0.467 | 0.401 | 0.289 | 0.135 | 154 | 690.6 | 11.46 | 16.6 |  |
| XSUM.XMPJ1 | PMOS | 42.56 | 0.501 | 0.354 | 0.910 | 0.172 | 738 | 469.3 | 2.00 | 11.0 |  |
| XSUM.XMPJ2 | PMOS | 42.56 | 0.501 | 0.354 | 0.909 | 0.172 | 736 | 469.3 | 2.00 | 11.0 |  |
| XSUM.XMPK | PMOS | 20.73 | 0.501 | 0.354 | 0.501 | 0.172 | 329 | 229.1 | 1.90 | 11.1 |  |
| XSUM.XMPK1 | PMOS | 38.64 | 0.501 | 0.354 | 0.170 | 0.172 | -2 | 415.7 | 30.08 | 10.8 | LOW |
| XSUM.XMPK2 | PMOS | 38.55 | 0.501 | 0.354 | 0.167 | 0.172 | -5 | 413.8 | 32.01 | 10.7 | LOW |
| XSUM.XMPS1 | PMOS | 39.71 | 0.432 | 0.354 | 0.170 | 0.138 | 32 | 613.1 | 16.95 | 15.4 | LOW |
| XSUM.XMPS2 | PMOS | 39.66 | 0.432 | 0.354 | 0.167 | 0.138 | 29 | 611.9 | 17.68 | 15.4 | LOW |

## Summary

| Figure | Value |
| --- | --- |
| MOS devices | 44 |
| Supply current, bias included (uA) | 885.4 |
| OUT - INP (mV) | 0.36 |
| Input capacitance on INN at 100 kHz (fF) | 355.6 |
| Smallest VDS - VDSsat (mV) | -10 (XINPUT.XMPT) |
| Devices under 50 mV | XINPUT.XMPT -10, XSUM.XMPK2 -5, XSUM.XMPK1 -2, XSUM.XMPS2 29, XSUM.XMNC1 30, XSUM.XMPS1 32 |
