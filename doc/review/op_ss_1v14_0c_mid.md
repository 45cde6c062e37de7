# Operating point at ss_1v14_0c, input at mid-supply (0.570 V)

Made by `signoff sim signoff/jonbuf.toml review_op --corner ss_1v14_0c --at level=0,0.5,1 --out build/review/op_ss_1v14_0c --schematic -j 2` on the schematic netlists with the kit's models, at ss_1v14_0c with VDD = 1.14 V. The deck is benches/review/op.sp, and the run folder is build/review/op_ss_1v14_0c/spec/review_op/ss_1v14_0c_level_0.5.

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
| XCORE.XINPUT.XMN1A | NMOS | 3.08 | 0.298 | 0.319 | 0.696 | 0.102 | 594 | 89.1 | 2.22 | 29.0 |  |
| XCORE.XINPUT.XMN1B | NMOS | 3.08 | 0.298 | 0.319 | 0.696 | 0.102 | 594 | 89.1 | 2.22 | 29.0 |  |
| XCORE.XINPUT.XMN1C | NMOS | 3.08 | 0.298 | 0.319 | 0.696 | 0.102 | 594 | 89.1 | 2.22 | 29.0 |  |
| XCORE.XINPUT.XMN1D | NMOS | 3.08 | 0.298 | 0.319 | 0.696 | 0.102 | 594 | 89.1 | 2.22 | 29.0 |  |
| XCORE.XINPUT.XMN2A | NMOS | 3.06 | 0.298 | 0.319 | 0.697 | 0.102 | 596 | 88.7 | 2.21 | 29.0 |  |
| XCORE.XINPUT.XMN2B | NMOS | 3.06 | 0.298 | 0.319 | 0.697 | 0.102 | 596 | 88.7 | 2.21 | 29.0 |  |
| XCORE.XINPUT.XMN2C | NMOS | 3.06 | 0.298 | 0.319 | 0.697 | 0.102 | 596 | 88.7 | 2.21 | 29.0 |  |
| XCORE.XINPUT.XMN2D | NMOS | 3.06 | 0.298 | 0.319 | 0.697 | 0.102 | 596 | 88.7 | 2.21 | 29.0 |  |
| XCORE.XINPUT.XMNK | NMOS | 8.36 | 0.269 | 0.274 | 0.649 | 0.104 | 545 | 222.2 | 5.36 | 26.6 |  |
| XCORE.XINPUT.XMNMA | NMOS | 6.12 | 0.269 | 0.274 | 0.269 | 0.104 | 165 | 169.2 | 6.38 | 27.7 |  |
| XCORE.XINPUT.XMNMB | NMOS | 6.12 | 0.269 | 0.274 | 0.269 | 0.104 | 165 | 169.2 | 6.38 | 27.7 |  |
| XCORE.XINPUT.XMNMC | NMOS | 6.12 | 0.269 | 0.274 | 0.269 | 0.104 | 165 | 169.2 | 6.38 | 27.7 |  |
| XCORE.XINPUT.XMNMD | NMOS | 6.12 | 0.269 | 0.274 | 0.269 | 0.104 | 165 | 169.2 | 6.38 | 27.7 |  |
| XCORE.XINPUT.XMNTA | NMOS | 6.14 | 0.269 | 0.274 | 0.272 | 0.104 | 168 | 169.6 | 6.38 | 27.6 |  |
| XCORE.XINPUT.XMNTB | NMOS | 6.14 | 0.269 | 0.274 | 0.272 | 0.104 | 168 | 169.6 | 6.38 | 27.6 |  |
| XCORE.XINPUT.XMNTC | NMOS | 6.14 | 0.269 | 0.274 | 0.272 | 0.104 | 168 | 169.6 | 6.38 | 27.6 |  |
| XCORE.XINPUT.XMNTD | NMOS | 6.14 | 0.269 | 0.274 | 0.272 | 0.104 | 168 | 169.6 | 6.38 | 27.6 |  |
| XCORE.XINPUT.XMP1A | PMOS | 3.35 | 0.417 | 0.422 | 0.693 | 0.103 | 591 | 92.4 | 0.34 | 27.6 |  |
| XCORE.XINPUT.XMP1B | PMOS | 3.35 | 0.417 | 0.422 | 0.693 | 0.103 | 591 | 92.4 | 0.34 | 27.6 |  |
| XCORE.XINPUT.XMP1C | PMOS | 3.35 | 0.417 | 0.422 | 0.693 | 0.103 | 591 | 92.4 | 0.34 | 27.6 |  |
| XCORE.XINPUT.XMP1D | PMOS | 3.35 | 0.417 | 0.422 | 0.693 | 0.103 | 591 | 92.4 | 0.34 | 27.6 |  |
| XCORE.XINPUT.XMP2A | PMOS | 3.37 | 0.417 | 0.422 | 0.686 | 0.103 | 584 | 92.8 | 0.34 | 27.6 |  |
| XCORE.XINPUT.XMP2B | PMOS | 3.37 | 0.417 | 0.422 | 0.686 | 0.103 | 584 | 92.8 | 0.34 | 27.6 |  |
| XCORE.XINPUT.XMP2C | PMOS | 3.37 | 0.417 | 0.422 | 0.686 | 0.103 | 584 | 92.8 | 0.34 | 27.6 |  |
| XCORE.XINPUT.XMP2D | PMOS | 3.37 | 0.417 | 0.422 | 0.686 | 0.103 | 584 | 92.8 | 0.34 | 27.6 |  |
| XCORE.XINPUT.XMPT | PMOS | 51.34 | 0.463 | 0.425 | 0.153 | 0.114 | 38 | 1064.7 | 30.76 | 20.7 | LOW |
| XCORE.XINPUT.XMSW | PMOS | 24.47 | 0.440 | 0.422 | 0.718 | 0.108 | 610 | 590.7 | 2.70 | 24.1 |  |
| XCORE.XOUT.XMBN1 | PMOS | 0.23 | 0.371 | 0.411 | 0.244 | 0.096 | 148 | 7.3 | 0.02 | 31.7 |  |
| XCORE.XOUT.XMBN1C | PMOS | 0.23 | 0.451 | 0.460 | 0.528 | 0.102 | 427 | 6.6 | 0.03 | 28.6 |  |
| XCORE.XOUT.XMBN2 | PMOS | 2.29 | 0.488 | 0.412 | 0.539 | 0.128 | 411 | 38.3 | 0.21 | 16.8 |  |
| XCORE.XOUT.XMBP1 | NMOS | 0.23 | 0.261 | 0.309 | 0.307 | 0.100 | 207 | 7.3 | 0.27 | 31.9 |  |
| XCORE.XOUT.XMBP1C | NMOS | 0.23 | 0.315 | 0.350 | 0.378 | 0.101 | 277 | 7.1 | 0.27 | 31.0 |  |
| XCORE.XOUT.XMBP2 | NMOS | 1.43 | 0.394 | 0.294 | 0.450 | 0.140 | 310 | 20.9 | 0.58 | 14.6 |  |
| XCORE.XOUT.XMCD | NMOS | 0.00 | 0.703 | 0.212 | 0.000 | 0.394 | -394 | 0.0 | 3645.53 | n/a | capacitor |
| XCORE.XOUT.XMCN | NMOS | 1.80 | 0.307 | 0.355 | 0.201 | 0.101 | 101 | 59.0 | 3.29 | 32.7 |  |
| XCORE.XOUT.XMCP | PMOS | 1.84 | 0.447 | 0.461 | 0.295 | 0.101 | 194 | 53.4 | 0.36 | 29.0 |  |
| XCORE.XOUT.XMFN | NMOS | 0.23 | 0.328 | 0.348 | 0.073 | 0.102 | -29 | 7.0 | 0.79 | 30.3 | LOW |
| XCORE.XOUT.XMFP | PMOS | 0.23 | 0.453 | 0.460 | 0.212 | 0.102 | 110 | 6.4 | 0.06 | 27.9 |  |
| XCORE.XOUT.XMGB | NMOS | 0.46 | 0.338 | 0.347 | 0.338 | 0.103 | 234 | 12.8 | 0.53 | 27.8 |  |
| XCORE.XOUT.XMGF | PMOS | 0.23 | 0.488 | 0.413 | 0.518 | 0.127 | 390 | 3.9 | 0.02 | 17.1 |  |
| XCORE.XOUT.XMGI | PMOS | 0.23 | 0.371 | 0.411 | 0.243 | 0.096 | 147 | 7.3 | 0.02 | 31.7 |  |
| XCORE.XOUT.XMGIC | PMOS | 0.23 | 0.452 | 0.460 | 0.274 | 0.102 | 172 | 6.5 | 0.05 | 28.1 |  |
| XCORE.XOUT.XMGS | NMOS | 0.46 | 0.285 | 0.309 | 0.285 | 0.102 | 183 | 13.6 | 0.53 | 29.5 |  |
| XCORE.XOUT.XMIN | NMOS | 2.29 | 0.367 | 0.352 | 0.601 | 0.109 | 492 | 50.6 | 1.77 | 22.1 |  |
| XCORE.XOUT.XMIP | PMOS | 1.43 | 0.455 | 0.422 | 0.690 | 0.113 | 577 | 31.4 | 0.17 | 21.9 |  |
| XCORE.XOUT.XMNO | NMOS | 255.52 | 0.495 | 0.413 | 0.570 | 0.134 | 437 | 3711.6 | 169.77 | 14.5 |  |
| XCORE.XOUT.XMNR | NMOS | 9.94 | 0.493 | 0.413 | 0.703 | 0.133 | 570 | 141.8 | 5.74 | 14.3 |  |
| XCORE.XOUT.XMPO | PMOS | 255.64 | 0.538 | 0.436 | 0.570 | 0.144 | 426 | 3632.9 | 58.17 | 14.2 |  |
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
| XCORE.XSUM.XMNC1 | NMOS | 40.97 | 0.342 | 0.342 | 0.162 | 0.105 | 56 | 1139.0 | 66.43 | 27.8 |  |
| XCORE.XSUM.XMNC2 | NMOS | 41.05 | 0.335 | 0.343 | 0.301 | 0.104 | 197 | 1148.4 | 57.81 | 28.0 |  |
| XCORE.XSUM.XMNS1 | NMOS | 71.54 | 0.456 | 0.237 | 0.294 | 0.207 | 87 | 636.6 | 21.60 | 8.9 |  |
| XCORE.XSUM.XMNS2 | NMOS | 71.69 | 0.456 | 0.237 | 0.301 | 0.207 | 94 | 637.7 | 21.28 | 8.9 |  |
| XCORE.XSUM.XMPC1 | PMOS | 40.97 | 0.524 | 0.459 | 0.513 | 0.124 | 388 | 738.6 | 6.84 | 18.0 |  |
| XCORE.XSUM.XMPC2 | PMOS | 41.01 | 0.525 | 0.459 | 0.368 | 0.125 | 243 | 731.0 | 9.53 | 17.8 |  |
| XCORE.XSUM.XMPJ1 | PMOS | 17.18 | 0.491 | 0.412 | 0.846 | 0.129 | 717 | 283.3 | 1.00 | 16.5 |  |
| XCORE.XSUM.XMPJ2 | PMOS | 17.17 | 0.491 | 0.412 | 0.839 | 0.129 | 710 | 283.1 | 1.01 | 16.5 |  |
| XCORE.XSUM.XMPK | PMOS | 8.36 | 0.491 | 0.412 | 0.491 | 0.129 | 362 | 137.9 | 0.86 | 16.5 |  |
| XCORE.XSUM.XMPK1 | PMOS | 15.76 | 0.491 | 0.412 | 0.172 | 0.129 | 43 | 258.1 | 6.49 | 16.4 | LOW |
| XCORE.XSUM.XMPK2 | PMOS | 15.75 | 0.491 | 0.412 | 0.170 | 0.129 | 41 | 257.9 | 6.59 | 16.4 | LOW |
| XCORE.XSUM.XMPS1 | PMOS | 37.52 | 0.488 | 0.412 | 0.172 | 0.128 | 44 | 625.4 | 15.19 | 16.7 | LOW |
| XCORE.XSUM.XMPS2 | PMOS | 37.50 | 0.488 | 0.412 | 0.170 | 0.128 | 43 | 624.9 | 15.44 | 16.7 | LOW |

## Summary

| Figure | Value |
| --- | --- |
| MOS devices | 88 |
| Supply current, bias included (uA) | 550.0 |
| OUT - INP (mV) | 0.23 |
| Input capacitance on INN at 100 kHz (fF) | 370.4 |
| Smallest VDS - VDSsat (mV) | -29 (XCORE.XOUT.XMFN) |
| Devices under 50 mV | XCORE.XOUT.XMFN -29, XCORE.XOUT.XMRQC 27, XCORE.XINPUT.XMPT 38, XCORE.XSUM.XMPK2 41, XCORE.XSUM.XMPS2 43, XCORE.XSUM.XMPK1 43, XCORE.XSUM.XMPS1 44 |
