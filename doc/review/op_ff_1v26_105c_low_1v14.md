# Operating point at ff_1v26_105c, input at 0.2 V

Made by `signoff sim signoff/jonbuf.toml review_op --corner ss_1v14_0c,ff_1v26_105c --at vdd=1.14,1.26 --at level=0,1 --out build/review/op_battery --schematic -j 2` on the schematic netlists with the kit's models, at ff_1v26_105c with VDD = 1.14 V. The deck is benches/review/op.sp, and the run folder is build/review/op_battery/spec/review_op/ff_1v26_105c_level_0.0_vdd_1.14.

Every MOS device that ngspice holds is listed, sorted by instance. PMOS values are magnitudes, and a device with VDS - VDSsat under 50 mV is marked LOW.

| Device | Type | ID (uA) | VGS (V) | VT (V) | VDS (V) | VDSsat (V) | VDS - VDSsat (mV) | gm (uS) | gds (uS) | gm/ID (1/V) | Flag |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| XCORE.XBIAS.XMFL | PMOS | 0.24 | 1.140 | 0.223 | 0.859 | 0.715 | 144 | 0.5 | 0.02 | 2.0 |  |
| XCORE.XBIAS.XMN1 | NMOS | 11.89 | 0.281 | 0.115 | 0.837 | 0.205 | 632 | 109.3 | 2.34 | 9.2 |  |
| XCORE.XBIAS.XMN2 | NMOS | 11.80 | 0.281 | 0.115 | 0.801 | 0.205 | 596 | 108.8 | 2.40 | 9.2 |  |
| XCORE.XBIAS.XMN3 | NMOS | 11.31 | 0.281 | 0.115 | 0.611 | 0.205 | 406 | 105.9 | 2.77 | 9.4 |  |
| XCORE.XBIAS.XMN5 | NMOS | 11.60 | 0.281 | 0.115 | 0.721 | 0.205 | 515 | 107.6 | 2.54 | 9.3 |  |
| XCORE.XBIAS.XMNB | NMOS | 10.24 | 0.281 | 0.115 | 0.281 | 0.205 | 76 | 99.1 | 3.97 | 9.7 |  |
| XCORE.XBIAS.XMNCR | NMOS | 12.13 | 0.171 | 0.178 | 0.171 | 0.145 | 26 | 242.4 | 17.94 | 20.0 | LOW |
| XCORE.XBIAS.XMP4 | PMOS | 12.13 | 0.339 | 0.261 | 0.698 | 0.166 | 532 | 162.4 | 0.64 | 13.4 |  |
| XCORE.XBIAS.XMPCR | PMOS | 11.31 | 0.374 | 0.307 | 0.374 | 0.164 | 210 | 159.2 | 1.94 | 14.1 |  |
| XCORE.XBIAS.XMPF | PMOS | 11.80 | 0.339 | 0.261 | 0.339 | 0.166 | 173 | 157.5 | 1.41 | 13.3 |  |
| XCORE.XBIAS.XMPT | PMOS | 11.89 | 0.303 | 0.273 | 0.303 | 0.152 | 151 | 193.0 | 2.29 | 16.2 |  |
| XCORE.XBIAS.XMPW | PMOS | 11.60 | 0.299 | 0.271 | 0.299 | 0.152 | 147 | 190.0 | 2.25 | 16.4 |  |
| XCORE.XINPUT.XMN1A | NMOS | 0.31 | 0.015 | 0.152 | 0.792 | 0.136 | 656 | 7.7 | 0.18 | 25.1 |  |
| XCORE.XINPUT.XMN1B | NMOS | 0.31 | 0.015 | 0.152 | 0.792 | 0.136 | 656 | 7.7 | 0.18 | 25.1 |  |
| XCORE.XINPUT.XMN1C | NMOS | 0.31 | 0.015 | 0.152 | 0.792 | 0.136 | 656 | 7.7 | 0.18 | 25.1 |  |
| XCORE.XINPUT.XMN1D | NMOS | 0.31 | 0.015 | 0.152 | 0.792 | 0.136 | 656 | 7.7 | 0.18 | 25.1 |  |
| XCORE.XINPUT.XMN2A | NMOS | 0.30 | 0.014 | 0.152 | 0.796 | 0.136 | 661 | 7.5 | 0.17 | 25.1 |  |
| XCORE.XINPUT.XMN2B | NMOS | 0.30 | 0.014 | 0.152 | 0.796 | 0.136 | 661 | 7.5 | 0.17 | 25.1 |  |
| XCORE.XINPUT.XMN2C | NMOS | 0.30 | 0.014 | 0.152 | 0.796 | 0.136 | 661 | 7.5 | 0.17 | 25.1 |  |
| XCORE.XINPUT.XMN2D | NMOS | 0.30 | 0.014 | 0.152 | 0.796 | 0.136 | 661 | 7.5 | 0.17 | 25.1 |  |
| XCORE.XINPUT.XMNK | NMOS | 1.00 | 0.000 | 0.116 | 0.923 | 0.136 | 787 | 24.5 | 0.44 | 24.4 |  |
| XCORE.XINPUT.XMNMA | NMOS | 0.00 | 0.000 | 0.116 | 0.000 | 0.136 | -136 | 0.0 | 15.11 | 23.8 | LOW |
| XCORE.XINPUT.XMNMB | NMOS | 0.00 | 0.000 | 0.116 | 0.000 | 0.136 | -136 | 0.0 | 15.11 | 23.8 | LOW |
| XCORE.XINPUT.XMNMC | NMOS | 0.00 | 0.000 | 0.116 | 0.000 | 0.136 | -136 | 0.0 | 15.11 | 23.8 | LOW |
| XCORE.XINPUT.XMNMD | NMOS | 0.00 | 0.000 | 0.116 | 0.000 | 0.136 | -136 | 0.0 | 15.11 | 23.8 | LOW |
| XCORE.XINPUT.XMNTA | NMOS | 0.60 | 0.000 | 0.116 | 0.186 | 0.136 | 50 | 14.7 | 0.64 | 24.3 | LOW |
| XCORE.XINPUT.XMNTB | NMOS | 0.60 | 0.000 | 0.116 | 0.186 | 0.136 | 50 | 14.7 | 0.64 | 24.3 | LOW |
| XCORE.XINPUT.XMNTC | NMOS | 0.60 | 0.000 | 0.116 | 0.186 | 0.136 | 50 | 14.7 | 0.64 | 24.3 | LOW |
| XCORE.XINPUT.XMNTD | NMOS | 0.60 | 0.000 | 0.116 | 0.186 | 0.136 | 50 | 14.7 | 0.64 | 24.3 | LOW |
| XCORE.XINPUT.XMP1A | PMOS | 7.72 | 0.287 | 0.271 | 0.214 | 0.149 | 66 | 132.0 | 2.28 | 17.1 |  |
| XCORE.XINPUT.XMP1B | PMOS | 7.72 | 0.287 | 0.271 | 0.214 | 0.149 | 66 | 132.0 | 2.28 | 17.1 |  |
| XCORE.XINPUT.XMP1C | PMOS | 7.72 | 0.287 | 0.271 | 0.214 | 0.149 | 66 | 132.0 | 2.28 | 17.1 |  |
| XCORE.XINPUT.XMP1D | PMOS | 7.72 | 0.287 | 0.271 | 0.214 | 0.149 | 66 | 132.0 | 2.28 | 17.1 |  |
| XCORE.XINPUT.XMP2A | PMOS | 7.81 | 0.288 | 0.271 | 0.193 | 0.149 | 44 | 132.7 | 2.84 | 17.0 | LOW |
| XCORE.XINPUT.XMP2B | PMOS | 7.81 | 0.288 | 0.271 | 0.193 | 0.149 | 44 | 132.7 | 2.84 | 17.0 | LOW |
| XCORE.XINPUT.XMP2C | PMOS | 7.81 | 0.288 | 0.271 | 0.193 | 0.149 | 44 | 132.7 | 2.84 | 17.0 | LOW |
| XCORE.XINPUT.XMP2D | PMOS | 7.81 | 0.288 | 0.271 | 0.193 | 0.149 | 44 | 132.7 | 2.84 | 17.0 | LOW |
| XCORE.XINPUT.XMPT | PMOS | 62.11 | 0.303 | 0.273 | 0.652 | 0.152 | 500 | 1017.1 | 5.56 | 16.4 |  |
| XCORE.XINPUT.XMSW | PMOS | 0.00 | 0.232 | 0.270 | 0.488 | 0.132 | 356 | 0.0 | 0.00 | 20.4 |  |
| XCORE.XOUT.XMBN1 | PMOS | 1.11 | 0.257 | 0.260 | 0.182 | 0.141 | 41 | 20.7 | 0.27 | 18.7 | LOW |
| XCORE.XOUT.XMBN1C | PMOS | 1.11 | 0.346 | 0.298 | 0.749 | 0.158 | 591 | 17.1 | 0.09 | 15.5 |  |
| XCORE.XOUT.XMBN2 | PMOS | 2.50 | 0.339 | 0.260 | 0.822 | 0.166 | 656 | 33.4 | 0.11 | 13.3 |  |
| XCORE.XOUT.XMBP1 | NMOS | 1.10 | 0.151 | 0.147 | 0.195 | 0.146 | 48 | 20.4 | 1.05 | 18.5 | LOW |
| XCORE.XOUT.XMBP1C | NMOS | 1.10 | 0.185 | 0.174 | 0.637 | 0.147 | 491 | 18.9 | 0.64 | 17.1 |  |
| XCORE.XOUT.XMBP2 | NMOS | 1.95 | 0.281 | 0.132 | 0.621 | 0.198 | 423 | 19.2 | 0.49 | 9.9 |  |
| XCORE.XOUT.XMCD | NMOS | 0.00 | 0.754 | 0.076 | 0.000 | 0.542 | -542 | -1.1 | 2742.35 | n/a | capacitor |
| XCORE.XOUT.XMCN | NMOS | 8.38 | 0.165 | 0.178 | 0.226 | 0.145 | 81 | 165.5 | 10.65 | 19.7 |  |
| XCORE.XOUT.XMCP | PMOS | 8.83 | 0.344 | 0.301 | 0.172 | 0.156 | 16 | 137.0 | 4.87 | 15.5 | LOW |
| XCORE.XOUT.XMFN | NMOS | 1.11 | 0.226 | 0.170 | 0.056 | 0.159 | -104 | 15.2 | 12.27 | 13.7 | LOW |
| XCORE.XOUT.XMFP | PMOS | 1.10 | 0.353 | 0.298 | 0.133 | 0.160 | -28 | 15.9 | 1.42 | 14.4 | LOW |
| XCORE.XOUT.XMGB | NMOS | 1.40 | 0.214 | 0.171 | 0.214 | 0.155 | 59 | 22.5 | 1.21 | 16.0 |  |
| XCORE.XOUT.XMGF | PMOS | 0.30 | 0.339 | 0.249 | 0.760 | 0.171 | 589 | 3.8 | 0.01 | 12.8 |  |
| XCORE.XOUT.XMGI | PMOS | 1.11 | 0.257 | 0.260 | 0.182 | 0.141 | 40 | 20.7 | 0.27 | 18.7 | LOW |
| XCORE.XOUT.XMGIC | PMOS | 1.11 | 0.347 | 0.298 | 0.579 | 0.158 | 421 | 17.0 | 0.11 | 15.4 |  |
| XCORE.XOUT.XMGS | NMOS | 1.40 | 0.166 | 0.147 | 0.166 | 0.149 | 16 | 24.6 | 1.45 | 17.5 | LOW |
| XCORE.XOUT.XMIN | NMOS | 2.50 | 0.209 | 0.184 | 0.318 | 0.153 | 165 | 40.3 | 2.26 | 16.1 |  |
| XCORE.XOUT.XMIP | PMOS | 1.95 | 0.308 | 0.270 | 0.519 | 0.155 | 364 | 30.7 | 0.22 | 15.8 |  |
| XCORE.XOUT.XMNO | NMOS | 354.13 | 0.379 | 0.243 | 0.201 | 0.198 | 3 | 3581.0 | 458.03 | 10.1 | LOW |
| XCORE.XOUT.XMNR | NMOS | 10.31 | 0.321 | 0.243 | 0.754 | 0.174 | 581 | 116.7 | 5.32 | 11.3 |  |
| XCORE.XOUT.XMPO | PMOS | 169.68 | 0.347 | 0.280 | 0.939 | 0.169 | 770 | 2348.1 | 20.76 | 13.8 |  |
| XCORE.XOUT.XMPR | PMOS | 10.20 | 0.393 | 0.282 | 0.393 | 0.187 | 206 | 117.2 | 2.54 | 11.5 |  |
| XCORE.XOUT.XMRA | NMOS | 10.30 | 0.281 | 0.117 | 0.747 | 0.204 | 543 | 96.0 | 2.22 | 9.3 |  |
| XCORE.XOUT.XMRD | PMOS | 10.64 | 0.339 | 0.260 | 0.386 | 0.166 | 220 | 142.0 | 1.08 | 13.3 |  |
| XCORE.XOUT.XMRN | NMOS | 4.32 | 0.151 | 0.147 | 0.176 | 0.146 | 30 | 80.2 | 4.38 | 18.6 | LOW |
| XCORE.XOUT.XMRNC | NMOS | 4.32 | 0.204 | 0.172 | 0.145 | 0.152 | -7 | 73.4 | 5.68 | 17.0 | LOW |
| XCORE.XOUT.XMRP | PMOS | 4.42 | 0.257 | 0.260 | 0.178 | 0.141 | 37 | 82.7 | 1.15 | 18.7 | LOW |
| XCORE.XOUT.XMRPC | PMOS | 4.42 | 0.351 | 0.298 | 0.214 | 0.159 | 55 | 66.2 | 1.53 | 15.0 |  |
| XCORE.XOUT.XMRQ | NMOS | 4.41 | 0.151 | 0.147 | 0.196 | 0.146 | 50 | 81.6 | 4.20 | 18.5 | LOW |
| XCORE.XOUT.XMRQB | PMOS | 4.41 | 0.257 | 0.260 | 0.169 | 0.141 | 27 | 82.4 | 1.36 | 18.7 | LOW |
| XCORE.XOUT.XMRQC | PMOS | 4.41 | 0.360 | 0.297 | 0.088 | 0.163 | -75 | 57.8 | 19.62 | 13.1 | LOW |
| XCORE.XOUT.XMRQN | NMOS | 4.41 | 0.184 | 0.174 | 0.688 | 0.147 | 541 | 75.6 | 2.42 | 17.2 |  |
| XCORE.XOUT.XMSN | NMOS | 9.49 | 0.151 | 0.147 | 0.153 | 0.146 | 7 | 176.6 | 11.02 | 18.6 | LOW |
| XCORE.XOUT.XMSP | PMOS | 9.93 | 0.257 | 0.260 | 0.175 | 0.141 | 34 | 185.8 | 2.72 | 18.7 | LOW |
| XCORE.XOUT.XMX | PMOS | 4.20 | 0.386 | 0.254 | 0.989 | 0.188 | 802 | 45.0 | 0.10 | 10.7 |  |
| XCORE.XOUT.XMY | NMOS | 4.20 | 0.151 | 0.147 | 0.151 | 0.146 | 4 | 78.2 | 5.01 | 18.6 | LOW |
| XCORE.XSUM.XMNC1 | NMOS | 41.06 | 0.168 | 0.179 | 0.110 | 0.145 | -35 | 833.9 | 103.01 | 20.3 | LOW |
| XCORE.XSUM.XMNC2 | NMOS | 41.41 | 0.147 | 0.181 | 0.498 | 0.142 | 356 | 864.2 | 39.36 | 20.9 |  |
| XCORE.XSUM.XMNS1 | NMOS | 73.99 | 0.384 | 0.089 | 0.274 | 0.279 | -5 | 465.7 | 40.34 | 6.3 | LOW |
| XCORE.XSUM.XMNS2 | NMOS | 74.72 | 0.384 | 0.089 | 0.295 | 0.279 | 16 | 476.4 | 29.19 | 6.4 | LOW |
| XCORE.XSUM.XMPC1 | PMOS | 41.05 | 0.367 | 0.308 | 0.594 | 0.161 | 433 | 602.4 | 4.34 | 14.7 |  |
| XCORE.XSUM.XMPC2 | PMOS | 40.96 | 0.371 | 0.308 | 0.189 | 0.163 | 27 | 578.6 | 19.96 | 14.1 | LOW |
| XCORE.XSUM.XMPJ1 | PMOS | 2.07 | 0.217 | 0.260 | 0.866 | 0.135 | 731 | 44.6 | 0.05 | 21.6 |  |
| XCORE.XSUM.XMPJ2 | PMOS | 2.06 | 0.217 | 0.260 | 0.845 | 0.135 | 710 | 44.6 | 0.05 | 21.6 |  |
| XCORE.XSUM.XMPK | PMOS | 1.00 | 0.217 | 0.260 | 0.217 | 0.135 | 82 | 21.4 | 0.12 | 21.3 |  |
| XCORE.XSUM.XMPK1 | PMOS | 1.99 | 0.217 | 0.260 | 0.162 | 0.135 | 27 | 42.2 | 0.54 | 21.3 | LOW |
| XCORE.XSUM.XMPK2 | PMOS | 1.98 | 0.217 | 0.260 | 0.158 | 0.135 | 23 | 42.2 | 0.59 | 21.3 | LOW |
| XCORE.XSUM.XMPS1 | PMOS | 40.29 | 0.339 | 0.261 | 0.162 | 0.166 | -3 | 528.2 | 26.23 | 13.1 | LOW |
| XCORE.XSUM.XMPS2 | PMOS | 40.17 | 0.339 | 0.261 | 0.158 | 0.166 | -8 | 525.6 | 29.00 | 13.1 | LOW |

## Summary

| Figure | Value |
| --- | --- |
| MOS devices | 88 |
| Supply current, bias included (uA) | 441.1 |
| OUT - INP (mV) | 1.11 |
| Input capacitance on INN at 100 kHz (fF) | 308.7 |
| Smallest VDS - VDSsat (mV) | -136 (XCORE.XINPUT.XMNMA) |
| Devices under 50 mV | XCORE.XINPUT.XMNMA -136, XCORE.XINPUT.XMNMB -136, XCORE.XINPUT.XMNMC -136, XCORE.XINPUT.XMNMD -136, XCORE.XOUT.XMFN -104, XCORE.XOUT.XMRQC -75, XCORE.XSUM.XMNC1 -35, XCORE.XOUT.XMFP -28, XCORE.XSUM.XMPS2 -8, XCORE.XOUT.XMRNC -7, XCORE.XSUM.XMNS1 -5, XCORE.XSUM.XMPS1 -3, XCORE.XOUT.XMNO 3, XCORE.XOUT.XMY 4, XCORE.XOUT.XMSN 7, XCORE.XSUM.XMNS2 16, XCORE.XOUT.XMCP 16, XCORE.XOUT.XMGS 16, XCORE.XSUM.XMPK2 23, XCORE.XBIAS.XMNCR 26, XCORE.XSUM.XMPC2 27, XCORE.XSUM.XMPK1 27, XCORE.XOUT.XMRQB 27, XCORE.XOUT.XMRN 30, XCORE.XOUT.XMSP 34, XCORE.XOUT.XMRP 37, XCORE.XOUT.XMGI 40, XCORE.XOUT.XMBN1 41, XCORE.XINPUT.XMP2A 44, XCORE.XINPUT.XMP2B 44, XCORE.XINPUT.XMP2C 44, XCORE.XINPUT.XMP2D 44, XCORE.XOUT.XMBP1 48, XCORE.XOUT.XMRQ 50, XCORE.XINPUT.XMNTA 50, XCORE.XINPUT.XMNTB 50, XCORE.XINPUT.XMNTC 50, XCORE.XINPUT.XMNTD 50 |
