# Operating point at ss_1v14_0c, input at VDD - 0.2 V (0.940 V)

Made by `signoff sim signoff/jonbuf.toml review_op --corner ss_1v14_0c --at level=0,0.5,1 --out build/review/op_ss_1v14_0c --schematic -j 2` on the schematic netlists with the kit's models, at ss_1v14_0c with VDD = 1.14 V. The deck is benches/review/op.sp, and the run folder is build/review/op_ss_1v14_0c/spec/review_op/ss_1v14_0c_level_1.0.

Every MOS device that ngspice holds is listed, sorted by instance. PMOS values are magnitudes, and a device with VDS - VDSsat under 50 mV is marked LOW.

| Device | Type | ID (uA) | VGS (V) | VT (V) | VDS (V) | VDSsat (V) | VDS - VDSsat (mV) | gm (uS) | gds (uS) | gm/ID (1/V) | Flag |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| XCORE.XBIAS.XMFL | PMOS | 0.23 | 1.140 | 0.428 | 0.746 | 0.560 | 187 | 0.6 | 0.01 | 2.7 |  |
| XCORE.XBIAS.XMN1 | NMOS | 11.24 | 0.394 | 0.268 | 0.677 | 0.153 | 525 | 141.1 | 3.20 | 12.6 |  |
| XCORE.XBIAS.XMN2 | NMOS | 11.16 | 0.394 | 0.268 | 0.652 | 0.153 | 500 | 140.5 | 3.26 | 12.6 |  |
| XCORE.XBIAS.XMN3 | NMOS | 10.43 | 0.394 | 0.268 | 0.445 | 0.153 | 292 | 134.5 | 3.85 | 12.9 |  |
| XCORE.XBIAS.XMN5 | NMOS | 10.80 | 0.394 | 0.268 | 0.547 | 0.153 | 395 | 137.6 | 3.53 | 12.7 |  |
| XCORE.XBIAS.XMNB | NMOS | 10.23 | 0.394 | 0.268 | 0.394 | 0.153 | 241 | 132.8 | 4.03 | 13.0 |  |
| XCORE.XBIAS.XMNCR | NMOS | 11.18 | 0.337 | 0.343 | 0.337 | 0.104 | 232 | 308.5 | 14.86 | 27.6 |  |
| XCORE.XBIAS.XMP4 | PMOS | 11.18 | 0.488 | 0.412 | 0.504 | 0.128 | 376 | 187.6 | 1.12 | 16.8 |  |
| XCORE.XBIAS.XMPCR | PMOS | 10.43 | 0.524 | 0.459 | 0.524 | 0.124 | 400 | 186.9 | 1.70 | 17.9 |  |
| XCORE.XBIAS.XMPF | PMOS | 11.16 | 0.488 | 0.412 | 0.488 | 0.128 | 360 | 187.3 | 1.16 | 16.8 |  |
| XCORE.XBIAS.XMPT | PMOS | 11.24 | 0.463 | 0.424 | 0.463 | 0.114 | 348 | 236.9 | 1.96 | 21.1 |  |
| XCORE.XBIAS.XMPW | PMOS | 10.80 | 0.458 | 0.422 | 0.458 | 0.114 | 345 | 231.1 | 1.88 | 21.4 |  |
| XCORE.XINPUT.XMN1A | NMOS | 7.71 | 0.373 | 0.348 | 0.395 | 0.110 | 286 | 178.9 | 7.43 | 23.2 |  |
| XCORE.XINPUT.XMN1B | NMOS | 7.71 | 0.373 | 0.348 | 0.395 | 0.110 | 286 | 178.9 | 7.43 | 23.2 |  |
| XCORE.XINPUT.XMN1C | NMOS | 7.71 | 0.373 | 0.348 | 0.395 | 0.110 | 286 | 178.9 | 7.43 | 23.2 |  |
| XCORE.XINPUT.XMN1D | NMOS | 7.71 | 0.373 | 0.348 | 0.395 | 0.110 | 286 | 178.9 | 7.43 | 23.2 |  |
| XCORE.XINPUT.XMN2A | NMOS | 7.68 | 0.372 | 0.348 | 0.396 | 0.110 | 287 | 178.4 | 7.40 | 23.2 |  |
| XCORE.XINPUT.XMN2B | NMOS | 7.68 | 0.372 | 0.348 | 0.396 | 0.110 | 287 | 178.4 | 7.40 | 23.2 |  |
| XCORE.XINPUT.XMN2C | NMOS | 7.68 | 0.372 | 0.348 | 0.396 | 0.110 | 287 | 178.4 | 7.40 | 23.2 |  |
| XCORE.XINPUT.XMN2D | NMOS | 7.68 | 0.372 | 0.348 | 0.396 | 0.110 | 287 | 178.4 | 7.40 | 23.2 |  |
| XCORE.XINPUT.XMNK | NMOS | 15.76 | 0.296 | 0.274 | 0.606 | 0.110 | 496 | 357.7 | 9.58 | 22.7 |  |
| XCORE.XINPUT.XMNMA | NMOS | 12.52 | 0.296 | 0.274 | 0.296 | 0.110 | 186 | 297.4 | 11.28 | 23.8 |  |
| XCORE.XINPUT.XMNMB | NMOS | 12.52 | 0.296 | 0.274 | 0.296 | 0.110 | 186 | 297.4 | 11.28 | 23.8 |  |
| XCORE.XINPUT.XMNMC | NMOS | 12.52 | 0.296 | 0.274 | 0.296 | 0.110 | 186 | 297.4 | 11.28 | 23.8 |  |
| XCORE.XINPUT.XMNMD | NMOS | 12.52 | 0.296 | 0.274 | 0.296 | 0.110 | 186 | 297.4 | 11.28 | 23.8 |  |
| XCORE.XINPUT.XMNTA | NMOS | 15.38 | 0.296 | 0.274 | 0.568 | 0.110 | 458 | 350.9 | 9.79 | 22.8 |  |
| XCORE.XINPUT.XMNTB | NMOS | 15.38 | 0.296 | 0.274 | 0.568 | 0.110 | 458 | 350.9 | 9.79 | 22.8 |  |
| XCORE.XINPUT.XMNTC | NMOS | 15.38 | 0.296 | 0.274 | 0.568 | 0.110 | 458 | 350.9 | 9.79 | 22.8 |  |
| XCORE.XINPUT.XMNTD | NMOS | 15.38 | 0.296 | 0.274 | 0.568 | 0.110 | 458 | 350.9 | 9.79 | 22.8 |  |
| XCORE.XINPUT.XMP1A | PMOS | 0.00 | 0.080 | 0.420 | 0.723 | 0.094 | 628 | 0.0 | 0.00 | 33.9 |  |
| XCORE.XINPUT.XMP1B | PMOS | 0.00 | 0.080 | 0.420 | 0.723 | 0.094 | 628 | 0.0 | 0.00 | 33.9 |  |
| XCORE.XINPUT.XMP1C | PMOS | 0.00 | 0.080 | 0.420 | 0.723 | 0.094 | 628 | 0.0 | 0.00 | 33.9 |  |
| XCORE.XINPUT.XMP1D | PMOS | 0.00 | 0.080 | 0.420 | 0.723 | 0.094 | 628 | 0.0 | 0.00 | 33.9 |  |
| XCORE.XINPUT.XMP2A | PMOS | 0.00 | 0.080 | 0.420 | 0.717 | 0.094 | 623 | 0.0 | 0.00 | 33.9 |  |
| XCORE.XINPUT.XMP2B | PMOS | 0.00 | 0.080 | 0.420 | 0.717 | 0.094 | 623 | 0.0 | 0.00 | 33.9 |  |
| XCORE.XINPUT.XMP2C | PMOS | 0.00 | 0.080 | 0.420 | 0.717 | 0.094 | 623 | 0.0 | 0.00 | 33.9 |  |
| XCORE.XINPUT.XMP2D | PMOS | 0.00 | 0.080 | 0.420 | 0.717 | 0.094 | 623 | 0.0 | 0.00 | 33.9 |  |
| XCORE.XINPUT.XMPT | PMOS | 50.09 | 0.463 | 0.425 | 0.120 | 0.114 | 6 | 1030.3 | 48.96 | 20.6 | LOW |
| XCORE.XINPUT.XMSW | PMOS | 50.09 | 0.473 | 0.422 | 0.724 | 0.119 | 605 | 979.2 | 5.88 | 19.6 |  |
| XCORE.XOUT.XMBN1 | PMOS | 0.23 | 0.371 | 0.411 | 0.244 | 0.096 | 148 | 7.3 | 0.02 | 31.7 |  |
| XCORE.XOUT.XMBN1C | PMOS | 0.23 | 0.451 | 0.460 | 0.528 | 0.102 | 427 | 6.6 | 0.03 | 28.6 |  |
| XCORE.XOUT.XMBN2 | PMOS | 2.29 | 0.488 | 0.412 | 0.536 | 0.128 | 409 | 38.3 | 0.21 | 16.8 |  |
| XCORE.XOUT.XMBP1 | NMOS | 0.23 | 0.261 | 0.309 | 0.307 | 0.100 | 207 | 7.3 | 0.27 | 31.9 |  |
| XCORE.XOUT.XMBP1C | NMOS | 0.23 | 0.315 | 0.350 | 0.378 | 0.101 | 277 | 7.1 | 0.27 | 31.0 |  |
| XCORE.XOUT.XMBP2 | NMOS | 1.43 | 0.394 | 0.294 | 0.450 | 0.140 | 311 | 20.9 | 0.58 | 14.6 |  |
| XCORE.XOUT.XMCD | NMOS | 0.00 | 0.703 | 0.212 | 0.000 | 0.394 | -394 | 0.0 | 3645.53 | n/a | capacitor |
| XCORE.XOUT.XMCN | NMOS | 1.80 | 0.310 | 0.355 | 0.164 | 0.101 | 63 | 58.9 | 3.40 | 32.6 |  |
| XCORE.XOUT.XMCP | PMOS | 1.84 | 0.447 | 0.461 | 0.333 | 0.101 | 232 | 53.6 | 0.33 | 29.1 |  |
| XCORE.XOUT.XMFN | NMOS | 0.23 | 0.329 | 0.348 | 0.073 | 0.102 | -29 | 7.0 | 0.79 | 30.3 | LOW |
| XCORE.XOUT.XMFP | PMOS | 0.23 | 0.453 | 0.460 | 0.212 | 0.102 | 110 | 6.4 | 0.06 | 27.9 |  |
| XCORE.XOUT.XMGB | NMOS | 0.46 | 0.338 | 0.347 | 0.338 | 0.103 | 234 | 12.8 | 0.53 | 27.8 |  |
| XCORE.XOUT.XMGF | PMOS | 0.23 | 0.488 | 0.413 | 0.518 | 0.127 | 390 | 3.9 | 0.02 | 17.1 |  |
| XCORE.XOUT.XMGI | PMOS | 0.23 | 0.371 | 0.411 | 0.243 | 0.096 | 147 | 7.3 | 0.02 | 31.7 |  |
| XCORE.XOUT.XMGIC | PMOS | 0.23 | 0.452 | 0.460 | 0.274 | 0.102 | 172 | 6.5 | 0.05 | 28.1 |  |
| XCORE.XOUT.XMGS | NMOS | 0.46 | 0.285 | 0.309 | 0.285 | 0.102 | 183 | 13.6 | 0.53 | 29.5 |  |
| XCORE.XOUT.XMIN | NMOS | 2.29 | 0.367 | 0.352 | 0.604 | 0.109 | 494 | 50.6 | 1.77 | 22.1 |  |
| XCORE.XOUT.XMIP | PMOS | 1.43 | 0.455 | 0.422 | 0.690 | 0.113 | 577 | 31.4 | 0.17 | 21.9 |  |
| XCORE.XOUT.XMNO | NMOS | 178.26 | 0.458 | 0.413 | 0.940 | 0.119 | 821 | 2948.6 | 95.87 | 16.5 |  |
| XCORE.XOUT.XMNR | NMOS | 9.94 | 0.493 | 0.413 | 0.703 | 0.133 | 570 | 141.8 | 5.74 | 14.3 |  |
| XCORE.XOUT.XMPO | PMOS | 363.36 | 0.576 | 0.437 | 0.200 | 0.163 | 37 | 4240.4 | 281.31 | 11.7 | LOW |
| XCORE.XOUT.XMPR | PMOS | 9.57 | 0.539 | 0.436 | 0.539 | 0.145 | 395 | 135.2 | 2.28 | 14.1 |  |
| XCORE.XOUT.XMRA | NMOS | 9.58 | 0.394 | 0.271 | 0.601 | 0.151 | 450 | 122.6 | 2.99 | 12.8 |  |
| XCORE.XOUT.XMRD | PMOS | 9.95 | 0.488 | 0.412 | 0.437 | 0.128 | 310 | 166.9 | 1.16 | 16.8 |  |
| XCORE.XOUT.XMRN | NMOS | 0.91 | 0.261 | 0.309 | 0.300 | 0.100 | 200 | 29.0 | 1.08 | 31.9 |  |
| XCORE.XOUT.XMRNC | NMOS | 0.91 | 0.322 | 0.349 | 0.193 | 0.101 | 91 | 28.0 | 1.33 | 30.8 |  |
| XCORE.XOUT.XMRP | PMOS | 0.92 | 0.371 | 0.411 | 0.243 | 0.096 | 147 | 29.2 | 0.09 | 31.7 |  |
| XCORE.XOUT.XMRPC | PMOS | 0.92 | 0.452 | 0.460 | 0.296 | 0.102 | 194 | 25.9 | 0.18 | 28.2 |  |
| XCORE.XOUT.XMRQ | NMOS | 0.92 | 0.261 | 0.309 | 0.310 | 0.100 | 210 | 29.3 | 1.07 | 31.9 |  |
| XCORE.XOUT.XMRQB | PMOS | 0.92 | 0.371 | 0.411 | 0.242 | 0.096 | 146 | 29.1 | 0.09 | 31.7 |  |
| XCORE.XOUT.XMRQC | PMOS | 0.92 | 0.454 | 0.460 | 0.130 | 0.102 | 27 | 25.3 | 0.53 | 27.4 | LOW |
| XCORE.XOUT.XMRQN | NMOS | 0.92 | 0.313 | 0.350 | 0.459 | 0.100 | 359 | 28.7 | 0.97 | 31.1 |  |
| XCORE.XOUT.XMSN | NMOS | 2.03 | 0.261 | 0.309 | 0.294 | 0.100 | 194 | 64.8 | 2.42 | 31.9 |  |
| XCORE.XOUT.XMSP | PMOS | 2.07 | 0.371 | 0.411 | 0.243 | 0.096 | 147 | 65.6 | 0.20 | 31.7 |  |
| XCORE.XOUT.XMX | PMOS | 0.87 | 0.437 | 0.406 | 0.879 | 0.110 | 769 | 19.3 | 0.03 | 22.3 |  |
| XCORE.XOUT.XMY | NMOS | 0.87 | 0.261 | 0.309 | 0.261 | 0.100 | 161 | 27.7 | 1.08 | 31.9 |  |
| XCORE.XSUM.XMNC1 | NMOS | 36.29 | 0.339 | 0.343 | 0.153 | 0.105 | 49 | 1030.1 | 60.49 | 28.4 | LOW |
| XCORE.XSUM.XMNC2 | NMOS | 36.41 | 0.333 | 0.343 | 0.262 | 0.104 | 158 | 1038.2 | 54.74 | 28.5 |  |
| XCORE.XSUM.XMNS1 | NMOS | 68.51 | 0.451 | 0.237 | 0.297 | 0.204 | 94 | 621.2 | 20.71 | 9.1 |  |
| XCORE.XSUM.XMNS2 | NMOS | 68.62 | 0.451 | 0.237 | 0.303 | 0.204 | 99 | 622.0 | 20.49 | 9.1 |  |
| XCORE.XSUM.XMPC1 | PMOS | 36.29 | 0.518 | 0.460 | 0.512 | 0.121 | 390 | 682.1 | 6.04 | 18.8 |  |
| XCORE.XSUM.XMPC2 | PMOS | 36.37 | 0.519 | 0.460 | 0.399 | 0.122 | 277 | 677.5 | 7.72 | 18.6 |  |
| XCORE.XSUM.XMPJ1 | PMOS | 32.21 | 0.534 | 0.412 | 0.843 | 0.150 | 692 | 417.2 | 1.81 | 13.0 |  |
| XCORE.XSUM.XMPJ2 | PMOS | 32.20 | 0.534 | 0.412 | 0.837 | 0.150 | 687 | 417.1 | 1.82 | 13.0 |  |
| XCORE.XSUM.XMPK | PMOS | 15.76 | 0.534 | 0.412 | 0.534 | 0.150 | 384 | 204.5 | 1.45 | 13.0 |  |
| XCORE.XSUM.XMPK1 | PMOS | 29.52 | 0.534 | 0.412 | 0.177 | 0.150 | 27 | 379.4 | 14.83 | 12.9 | LOW |
| XCORE.XSUM.XMPK2 | PMOS | 29.50 | 0.534 | 0.412 | 0.176 | 0.150 | 26 | 379.1 | 15.07 | 12.9 | LOW |
| XCORE.XSUM.XMPS1 | PMOS | 37.60 | 0.488 | 0.412 | 0.177 | 0.128 | 50 | 627.2 | 14.30 | 16.7 | LOW |
| XCORE.XSUM.XMPS2 | PMOS | 37.59 | 0.488 | 0.412 | 0.176 | 0.128 | 49 | 626.9 | 14.46 | 16.7 | LOW |

## Summary

| Figure | Value |
| --- | --- |
| MOS devices | 88 |
| Supply current, bias included (uA) | 721.6 |
| OUT - INP (mV) | 0.20 |
| Input capacitance on INN at 100 kHz (fF) | 356.7 |
| Smallest VDS - VDSsat (mV) | -29 (XCORE.XOUT.XMFN) |
| Devices under 50 mV | XCORE.XOUT.XMFN -29, XCORE.XINPUT.XMPT 6, XCORE.XSUM.XMPK2 26, XCORE.XOUT.XMRQC 27, XCORE.XSUM.XMPK1 27, XCORE.XOUT.XMPO 37, XCORE.XSUM.XMNC1 49, XCORE.XSUM.XMPS2 49, XCORE.XSUM.XMPS1 50 |
