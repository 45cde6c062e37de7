# Operating point at ss_1v14_0c, input at 0.2 V

Made by `signoff sim signoff/jonbuf.toml review_op --corner ss_1v14_0c,ff_1v26_105c --at vdd=1.14,1.26 --at level=0,1 --out build/review/op_battery --schematic -j 2` on the schematic netlists with the kit's models, at ss_1v14_0c with VDD = 1.26 V. The deck is benches/review/op.sp, and the run folder is build/review/op_battery/spec/review_op/ss_1v14_0c_level_0.0_vdd_1.26.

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
| XCORE.XINPUT.XMN1A | NMOS | 0.00 | 0.018 | 0.310 | 0.893 | 0.098 | 795 | 0.0 | 0.00 | 35.4 |  |
| XCORE.XINPUT.XMN1B | NMOS | 0.00 | 0.018 | 0.310 | 0.893 | 0.098 | 795 | 0.0 | 0.00 | 35.4 |  |
| XCORE.XINPUT.XMN1C | NMOS | 0.00 | 0.018 | 0.310 | 0.893 | 0.098 | 795 | 0.0 | 0.00 | 35.4 |  |
| XCORE.XINPUT.XMN1D | NMOS | 0.00 | 0.018 | 0.310 | 0.893 | 0.098 | 795 | 0.0 | 0.00 | 35.4 |  |
| XCORE.XINPUT.XMN2A | NMOS | 0.00 | 0.018 | 0.310 | 0.896 | 0.098 | 797 | 0.0 | 0.00 | 35.4 |  |
| XCORE.XINPUT.XMN2B | NMOS | 0.00 | 0.018 | 0.310 | 0.896 | 0.098 | 797 | 0.0 | 0.00 | 35.4 |  |
| XCORE.XINPUT.XMN2C | NMOS | 0.00 | 0.018 | 0.310 | 0.896 | 0.098 | 797 | 0.0 | 0.00 | 35.4 |  |
| XCORE.XINPUT.XMN2D | NMOS | 0.00 | 0.018 | 0.310 | 0.896 | 0.098 | 797 | 0.0 | 0.00 | 35.4 |  |
| XCORE.XINPUT.XMNK | NMOS | 0.00 | 0.000 | 0.274 | 1.063 | 0.098 | 964 | 0.0 | 0.00 | 35.1 |  |
| XCORE.XINPUT.XMNMA | NMOS | 0.00 | 0.000 | 0.274 | 0.000 | 0.098 | -98 | 0.0 | 0.02 | 34.6 | LOW |
| XCORE.XINPUT.XMNMB | NMOS | 0.00 | 0.000 | 0.274 | 0.000 | 0.098 | -98 | 0.0 | 0.02 | 34.6 | LOW |
| XCORE.XINPUT.XMNMC | NMOS | 0.00 | 0.000 | 0.274 | 0.000 | 0.098 | -98 | 0.0 | 0.02 | 34.6 | LOW |
| XCORE.XINPUT.XMNMD | NMOS | 0.00 | 0.000 | 0.274 | 0.000 | 0.098 | -98 | 0.0 | 0.02 | 34.6 | LOW |
| XCORE.XINPUT.XMNTA | NMOS | 0.00 | 0.000 | 0.274 | 0.182 | 0.098 | 84 | 0.0 | 0.00 | 34.7 |  |
| XCORE.XINPUT.XMNTB | NMOS | 0.00 | 0.000 | 0.274 | 0.182 | 0.098 | 84 | 0.0 | 0.00 | 34.7 |  |
| XCORE.XINPUT.XMNTC | NMOS | 0.00 | 0.000 | 0.274 | 0.182 | 0.098 | 84 | 0.0 | 0.00 | 34.7 |  |
| XCORE.XINPUT.XMNTD | NMOS | 0.00 | 0.000 | 0.274 | 0.182 | 0.098 | 84 | 0.0 | 0.00 | 34.7 |  |
| XCORE.XINPUT.XMP1A | PMOS | 7.44 | 0.451 | 0.422 | 0.341 | 0.111 | 230 | 166.2 | 1.68 | 22.3 |  |
| XCORE.XINPUT.XMP1B | PMOS | 7.44 | 0.451 | 0.422 | 0.341 | 0.111 | 230 | 166.2 | 1.68 | 22.3 |  |
| XCORE.XINPUT.XMP1C | PMOS | 7.44 | 0.451 | 0.422 | 0.341 | 0.111 | 230 | 166.2 | 1.68 | 22.3 |  |
| XCORE.XINPUT.XMP1D | PMOS | 7.44 | 0.451 | 0.422 | 0.341 | 0.111 | 230 | 166.2 | 1.68 | 22.3 |  |
| XCORE.XINPUT.XMP2A | PMOS | 7.49 | 0.452 | 0.422 | 0.327 | 0.111 | 216 | 166.8 | 1.77 | 22.3 |  |
| XCORE.XINPUT.XMP2B | PMOS | 7.49 | 0.452 | 0.422 | 0.327 | 0.111 | 216 | 166.8 | 1.77 | 22.3 |  |
| XCORE.XINPUT.XMP2C | PMOS | 7.49 | 0.452 | 0.422 | 0.327 | 0.111 | 216 | 166.8 | 1.77 | 22.3 |  |
| XCORE.XINPUT.XMP2D | PMOS | 7.49 | 0.452 | 0.422 | 0.327 | 0.111 | 216 | 166.8 | 1.77 | 22.3 |  |
| XCORE.XINPUT.XMPT | PMOS | 59.74 | 0.465 | 0.424 | 0.608 | 0.115 | 493 | 1246.9 | 8.10 | 20.9 |  |
| XCORE.XINPUT.XMSW | PMOS | 0.00 | 0.008 | 0.420 | 0.651 | 0.094 | 557 | 0.0 | 0.00 | 31.7 |  |
| XCORE.XOUT.XMBN1 | PMOS | 0.48 | 0.396 | 0.412 | 0.231 | 0.099 | 132 | 13.9 | 0.07 | 28.8 |  |
| XCORE.XOUT.XMBN1C | PMOS | 0.48 | 0.476 | 0.458 | 0.660 | 0.108 | 553 | 11.9 | 0.06 | 24.6 |  |
| XCORE.XOUT.XMBN2 | PMOS | 2.40 | 0.490 | 0.412 | 0.631 | 0.129 | 502 | 39.6 | 0.19 | 16.5 |  |
| XCORE.XOUT.XMBP1 | NMOS | 0.48 | 0.285 | 0.309 | 0.318 | 0.102 | 216 | 14.1 | 0.53 | 29.3 |  |
| XCORE.XOUT.XMBP1C | NMOS | 0.48 | 0.338 | 0.351 | 0.485 | 0.103 | 382 | 13.4 | 0.46 | 27.8 |  |
| XCORE.XOUT.XMBP2 | NMOS | 1.51 | 0.395 | 0.294 | 0.559 | 0.140 | 419 | 21.6 | 0.53 | 14.3 |  |
| XCORE.XOUT.XMCD | NMOS | 0.00 | 0.784 | 0.212 | 0.000 | 0.453 | -453 | 0.0 | 4237.72 | n/a | capacitor |
| XCORE.XOUT.XMCN | NMOS | 3.76 | 0.329 | 0.355 | 0.241 | 0.102 | 139 | 114.6 | 6.26 | 30.5 |  |
| XCORE.XOUT.XMCP | PMOS | 3.86 | 0.473 | 0.459 | 0.268 | 0.107 | 161 | 96.1 | 1.04 | 24.9 |  |
| XCORE.XOUT.XMFN | NMOS | 0.48 | 0.356 | 0.349 | 0.069 | 0.106 | -38 | 12.8 | 2.08 | 26.6 | LOW |
| XCORE.XOUT.XMFP | PMOS | 0.48 | 0.479 | 0.458 | 0.229 | 0.109 | 120 | 11.4 | 0.15 | 23.8 |  |
| XCORE.XOUT.XMGB | NMOS | 0.72 | 0.356 | 0.349 | 0.356 | 0.106 | 250 | 18.4 | 0.75 | 25.4 |  |
| XCORE.XOUT.XMGF | PMOS | 0.24 | 0.490 | 0.413 | 0.604 | 0.128 | 476 | 4.1 | 0.02 | 16.8 |  |
| XCORE.XOUT.XMGI | PMOS | 0.48 | 0.396 | 0.412 | 0.229 | 0.099 | 130 | 13.9 | 0.07 | 28.8 |  |
| XCORE.XOUT.XMGIC | PMOS | 0.48 | 0.478 | 0.458 | 0.375 | 0.108 | 266 | 11.7 | 0.09 | 24.2 |  |
| XCORE.XOUT.XMGS | NMOS | 0.72 | 0.300 | 0.309 | 0.300 | 0.104 | 196 | 19.8 | 0.77 | 27.4 |  |
| XCORE.XOUT.XMIN | NMOS | 2.40 | 0.369 | 0.352 | 0.629 | 0.110 | 519 | 52.4 | 1.78 | 21.9 |  |
| XCORE.XOUT.XMIP | PMOS | 1.51 | 0.457 | 0.422 | 0.701 | 0.114 | 587 | 32.5 | 0.18 | 21.6 |  |
| XCORE.XOUT.XMNO | NMOS | 357.39 | 0.541 | 0.413 | 0.200 | 0.155 | 45 | 4528.2 | 392.79 | 12.7 | LOW |
| XCORE.XOUT.XMNR | NMOS | 10.38 | 0.493 | 0.413 | 0.784 | 0.133 | 652 | 145.9 | 5.50 | 14.1 |  |
| XCORE.XOUT.XMPO | PMOS | 142.62 | 0.496 | 0.434 | 1.060 | 0.126 | 934 | 2578.9 | 21.86 | 18.1 |  |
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
| XCORE.XSUM.XMNC1 | NMOS | 39.21 | 0.344 | 0.344 | 0.141 | 0.105 | 35 | 1097.6 | 66.19 | 28.0 | LOW |
| XCORE.XSUM.XMNC2 | NMOS | 39.26 | 0.330 | 0.345 | 0.440 | 0.103 | 336 | 1119.0 | 46.53 | 28.5 |  |
| XCORE.XSUM.XMNS1 | NMOS | 68.97 | 0.451 | 0.237 | 0.311 | 0.204 | 107 | 624.1 | 20.24 | 9.0 |  |
| XCORE.XSUM.XMNS2 | NMOS | 69.24 | 0.451 | 0.237 | 0.324 | 0.204 | 121 | 625.9 | 19.78 | 9.0 |  |
| XCORE.XSUM.XMPC1 | PMOS | 39.21 | 0.523 | 0.461 | 0.624 | 0.123 | 502 | 722.1 | 5.43 | 18.4 |  |
| XCORE.XSUM.XMPC2 | PMOS | 39.17 | 0.525 | 0.461 | 0.314 | 0.124 | 190 | 705.4 | 10.72 | 18.0 |  |
| XCORE.XSUM.XMPJ1 | PMOS | 0.00 | 0.197 | 0.410 | 0.949 | 0.093 | 856 | 0.1 | 0.00 | 34.9 |  |
| XCORE.XSUM.XMPJ2 | PMOS | 0.00 | 0.197 | 0.410 | 0.936 | 0.093 | 843 | 0.1 | 0.00 | 34.9 |  |
| XCORE.XSUM.XMPK | PMOS | 0.00 | 0.197 | 0.410 | 0.197 | 0.093 | 104 | 0.0 | 0.00 | 34.9 |  |
| XCORE.XSUM.XMPK1 | PMOS | 0.00 | 0.197 | 0.410 | 0.184 | 0.093 | 91 | 0.1 | 0.00 | 34.9 |  |
| XCORE.XSUM.XMPK2 | PMOS | 0.00 | 0.197 | 0.410 | 0.182 | 0.093 | 89 | 0.1 | 0.00 | 34.9 |  |
| XCORE.XSUM.XMPS1 | PMOS | 39.20 | 0.490 | 0.412 | 0.184 | 0.129 | 56 | 645.3 | 14.01 | 16.5 |  |
| XCORE.XSUM.XMPS2 | PMOS | 39.17 | 0.490 | 0.412 | 0.182 | 0.129 | 53 | 644.5 | 14.38 | 16.5 |  |

## Summary

| Figure | Value |
| --- | --- |
| MOS devices | 88 |
| Supply current, bias included (uA) | 383.8 |
| OUT - INP (mV) | 0.47 |
| Input capacitance on INN at 100 kHz (fF) | 303.1 |
| Smallest VDS - VDSsat (mV) | -98 (XCORE.XINPUT.XMNMA) |
| Devices under 50 mV | XCORE.XINPUT.XMNMA -98, XCORE.XINPUT.XMNMB -98, XCORE.XINPUT.XMNMC -98, XCORE.XINPUT.XMNMD -98, XCORE.XOUT.XMFN -38, XCORE.XSUM.XMNC1 35, XCORE.XOUT.XMNO 45 |
