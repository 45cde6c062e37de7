# Operating point at ff_1v26_105c, input at 0.2 V

Made by `signoff sim signoff/jonbuf.toml review_op --corner ss_1v14_0c,ff_1v26_105c --at vdd=1.14,1.26 --at level=0,1 --out build/review/op_battery --schematic -j 2` on the schematic netlists with the kit's models, at ff_1v26_105c with VDD = 1.26 V. The deck is benches/review/op.sp, and the run folder is build/review/op_battery/spec/review_op/ff_1v26_105c_level_0.0_vdd_1.26.

Every MOS device that ngspice holds is listed, sorted by instance. PMOS values are magnitudes, and a device with VDS - VDSsat under 50 mV is marked LOW.

| Device | Type | ID (uA) | VGS (V) | VT (V) | VDS (V) | VDSsat (V) | VDS - VDSsat (mV) | gm (uS) | gds (uS) | gm/ID (1/V) | Flag |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| XCORE.XBIAS.XMFL | PMOS | 0.30 | 1.260 | 0.223 | 0.978 | 0.803 | 175 | 0.5 | 0.02 | 1.7 |  |
| XCORE.XBIAS.XMN1 | NMOS | 12.22 | 0.282 | 0.115 | 0.955 | 0.206 | 750 | 111.2 | 2.17 | 9.1 |  |
| XCORE.XBIAS.XMN2 | NMOS | 12.14 | 0.282 | 0.115 | 0.919 | 0.206 | 713 | 110.7 | 2.22 | 9.1 |  |
| XCORE.XBIAS.XMN3 | NMOS | 11.67 | 0.282 | 0.115 | 0.723 | 0.206 | 517 | 108.0 | 2.54 | 9.3 |  |
| XCORE.XBIAS.XMN5 | NMOS | 11.95 | 0.282 | 0.115 | 0.835 | 0.206 | 629 | 109.6 | 2.35 | 9.2 |  |
| XCORE.XBIAS.XMNB | NMOS | 10.30 | 0.282 | 0.115 | 0.282 | 0.206 | 76 | 99.5 | 3.98 | 9.7 |  |
| XCORE.XBIAS.XMNCR | NMOS | 12.54 | 0.173 | 0.179 | 0.173 | 0.145 | 28 | 249.3 | 18.37 | 19.9 | LOW |
| XCORE.XBIAS.XMP4 | PMOS | 12.54 | 0.341 | 0.261 | 0.806 | 0.166 | 639 | 166.4 | 0.57 | 13.3 |  |
| XCORE.XBIAS.XMPCR | PMOS | 11.67 | 0.377 | 0.308 | 0.377 | 0.165 | 212 | 162.7 | 1.99 | 13.9 |  |
| XCORE.XBIAS.XMPF | PMOS | 12.14 | 0.341 | 0.261 | 0.341 | 0.166 | 174 | 160.5 | 1.45 | 13.2 |  |
| XCORE.XBIAS.XMPT | PMOS | 12.22 | 0.305 | 0.273 | 0.305 | 0.153 | 152 | 197.1 | 2.35 | 16.1 |  |
| XCORE.XBIAS.XMPW | PMOS | 11.95 | 0.301 | 0.271 | 0.301 | 0.152 | 148 | 194.3 | 2.32 | 16.3 |  |
| XCORE.XINPUT.XMN1A | NMOS | 0.31 | 0.013 | 0.152 | 0.904 | 0.136 | 769 | 7.7 | 0.16 | 25.1 |  |
| XCORE.XINPUT.XMN1B | NMOS | 0.31 | 0.013 | 0.152 | 0.904 | 0.136 | 769 | 7.7 | 0.16 | 25.1 |  |
| XCORE.XINPUT.XMN1C | NMOS | 0.31 | 0.013 | 0.152 | 0.904 | 0.136 | 769 | 7.7 | 0.16 | 25.1 |  |
| XCORE.XINPUT.XMN1D | NMOS | 0.31 | 0.013 | 0.152 | 0.904 | 0.136 | 769 | 7.7 | 0.16 | 25.1 |  |
| XCORE.XINPUT.XMN2A | NMOS | 0.30 | 0.012 | 0.152 | 0.910 | 0.136 | 774 | 7.5 | 0.15 | 25.2 |  |
| XCORE.XINPUT.XMN2B | NMOS | 0.30 | 0.012 | 0.152 | 0.910 | 0.136 | 774 | 7.5 | 0.15 | 25.2 |  |
| XCORE.XINPUT.XMN2C | NMOS | 0.30 | 0.012 | 0.152 | 0.910 | 0.136 | 774 | 7.5 | 0.15 | 25.2 |  |
| XCORE.XINPUT.XMN2D | NMOS | 0.30 | 0.012 | 0.152 | 0.910 | 0.136 | 774 | 7.5 | 0.15 | 25.2 |  |
| XCORE.XINPUT.XMNK | NMOS | 1.05 | 0.000 | 0.116 | 1.041 | 0.136 | 905 | 25.7 | 0.42 | 24.4 |  |
| XCORE.XINPUT.XMNMA | NMOS | 0.00 | 0.000 | 0.116 | 0.000 | 0.136 | -136 | 0.0 | 15.11 | 23.8 | LOW |
| XCORE.XINPUT.XMNMB | NMOS | 0.00 | 0.000 | 0.116 | 0.000 | 0.136 | -136 | 0.0 | 15.11 | 23.8 | LOW |
| XCORE.XINPUT.XMNMC | NMOS | 0.00 | 0.000 | 0.116 | 0.000 | 0.136 | -136 | 0.0 | 15.11 | 23.8 | LOW |
| XCORE.XINPUT.XMNMD | NMOS | 0.00 | 0.000 | 0.116 | 0.000 | 0.136 | -136 | 0.0 | 15.11 | 23.8 | LOW |
| XCORE.XINPUT.XMNTA | NMOS | 0.60 | 0.000 | 0.116 | 0.188 | 0.136 | 52 | 14.7 | 0.64 | 24.3 |  |
| XCORE.XINPUT.XMNTB | NMOS | 0.60 | 0.000 | 0.116 | 0.188 | 0.136 | 52 | 14.7 | 0.64 | 24.3 |  |
| XCORE.XINPUT.XMNTC | NMOS | 0.60 | 0.000 | 0.116 | 0.188 | 0.136 | 52 | 14.7 | 0.64 | 24.3 |  |
| XCORE.XINPUT.XMNTD | NMOS | 0.60 | 0.000 | 0.116 | 0.188 | 0.136 | 52 | 14.7 | 0.64 | 24.3 |  |
| XCORE.XINPUT.XMP1A | PMOS | 8.02 | 0.289 | 0.271 | 0.208 | 0.149 | 59 | 135.8 | 2.54 | 16.9 |  |
| XCORE.XINPUT.XMP1B | PMOS | 8.02 | 0.289 | 0.271 | 0.208 | 0.149 | 59 | 135.8 | 2.54 | 16.9 |  |
| XCORE.XINPUT.XMP1C | PMOS | 8.02 | 0.289 | 0.271 | 0.208 | 0.149 | 59 | 135.8 | 2.54 | 16.9 |  |
| XCORE.XINPUT.XMP1D | PMOS | 8.02 | 0.289 | 0.271 | 0.208 | 0.149 | 59 | 135.8 | 2.54 | 16.9 |  |
| XCORE.XINPUT.XMP2A | PMOS | 8.09 | 0.290 | 0.271 | 0.182 | 0.149 | 33 | 136.1 | 3.39 | 16.8 | LOW |
| XCORE.XINPUT.XMP2B | PMOS | 8.09 | 0.290 | 0.271 | 0.182 | 0.149 | 33 | 136.1 | 3.39 | 16.8 | LOW |
| XCORE.XINPUT.XMP2C | PMOS | 8.09 | 0.290 | 0.271 | 0.182 | 0.149 | 33 | 136.1 | 3.39 | 16.8 | LOW |
| XCORE.XINPUT.XMP2D | PMOS | 8.09 | 0.290 | 0.271 | 0.182 | 0.149 | 33 | 136.1 | 3.39 | 16.8 | LOW |
| XCORE.XINPUT.XMPT | PMOS | 64.47 | 0.305 | 0.273 | 0.770 | 0.153 | 617 | 1049.8 | 5.01 | 16.3 |  |
| XCORE.XINPUT.XMSW | PMOS | 0.00 | 0.345 | 0.270 | 0.490 | 0.132 | 359 | 0.0 | 0.00 | -8.3 |  |
| XCORE.XOUT.XMBN1 | PMOS | 1.42 | 0.271 | 0.260 | 0.176 | 0.144 | 31 | 25.2 | 0.43 | 17.7 | LOW |
| XCORE.XOUT.XMBN1C | PMOS | 1.42 | 0.361 | 0.297 | 0.875 | 0.163 | 711 | 20.6 | 0.10 | 14.4 |  |
| XCORE.XOUT.XMBN2 | PMOS | 2.58 | 0.341 | 0.260 | 0.926 | 0.167 | 759 | 34.2 | 0.10 | 13.2 |  |
| XCORE.XOUT.XMBP1 | NMOS | 1.42 | 0.164 | 0.147 | 0.207 | 0.149 | 58 | 24.9 | 1.27 | 17.5 |  |
| XCORE.XOUT.XMBP1C | NMOS | 1.42 | 0.199 | 0.176 | 0.743 | 0.149 | 593 | 22.8 | 0.70 | 16.1 |  |
| XCORE.XOUT.XMBP2 | NMOS | 2.01 | 0.282 | 0.132 | 0.733 | 0.198 | 535 | 19.6 | 0.45 | 9.7 |  |
| XCORE.XOUT.XMCD | NMOS | 0.00 | 0.849 | 0.076 | 0.000 | 0.611 | -611 | -1.9 | 3095.31 | n/a | capacitor |
| XCORE.XOUT.XMCN | NMOS | 10.72 | 0.178 | 0.178 | 0.229 | 0.147 | 82 | 202.1 | 13.03 | 18.9 |  |
| XCORE.XOUT.XMCP | PMOS | 11.37 | 0.359 | 0.300 | 0.177 | 0.161 | 16 | 164.0 | 6.40 | 14.4 | LOW |
| XCORE.XOUT.XMFN | NMOS | 1.42 | 0.249 | 0.170 | 0.053 | 0.167 | -114 | 17.1 | 17.93 | 12.0 | LOW |
| XCORE.XOUT.XMFP | PMOS | 1.42 | 0.369 | 0.297 | 0.142 | 0.166 | -24 | 19.0 | 1.65 | 13.4 | LOW |
| XCORE.XOUT.XMGB | NMOS | 1.73 | 0.228 | 0.172 | 0.228 | 0.159 | 70 | 26.2 | 1.39 | 15.1 |  |
| XCORE.XOUT.XMGF | PMOS | 0.31 | 0.341 | 0.249 | 0.854 | 0.172 | 683 | 3.9 | 0.01 | 12.7 |  |
| XCORE.XOUT.XMGI | PMOS | 1.42 | 0.271 | 0.260 | 0.175 | 0.144 | 30 | 25.2 | 0.43 | 17.7 | LOW |
| XCORE.XOUT.XMGIC | PMOS | 1.42 | 0.362 | 0.297 | 0.680 | 0.164 | 516 | 20.4 | 0.13 | 14.4 |  |
| XCORE.XOUT.XMGS | NMOS | 1.73 | 0.177 | 0.147 | 0.177 | 0.152 | 25 | 28.9 | 1.64 | 16.7 | LOW |
| XCORE.XOUT.XMIN | NMOS | 2.58 | 0.210 | 0.184 | 0.334 | 0.153 | 181 | 41.3 | 2.28 | 16.0 |  |
| XCORE.XOUT.XMIP | PMOS | 2.01 | 0.310 | 0.270 | 0.527 | 0.156 | 371 | 31.4 | 0.22 | 15.6 |  |
| XCORE.XOUT.XMNO | NMOS | 380.21 | 0.386 | 0.243 | 0.201 | 0.201 | 0 | 3735.9 | 496.27 | 9.8 | LOW |
| XCORE.XOUT.XMNR | NMOS | 10.36 | 0.317 | 0.243 | 0.849 | 0.172 | 677 | 117.1 | 4.93 | 11.3 |  |
| XCORE.XOUT.XMPO | PMOS | 165.74 | 0.344 | 0.280 | 1.059 | 0.168 | 891 | 2318.7 | 18.82 | 14.0 |  |
| XCORE.XOUT.XMPR | PMOS | 10.47 | 0.395 | 0.282 | 0.395 | 0.188 | 207 | 119.2 | 2.60 | 11.4 |  |
| XCORE.XOUT.XMRA | NMOS | 10.61 | 0.282 | 0.117 | 0.865 | 0.205 | 660 | 97.8 | 2.05 | 9.2 |  |
| XCORE.XOUT.XMRD | PMOS | 10.97 | 0.341 | 0.261 | 0.411 | 0.166 | 244 | 145.1 | 1.04 | 13.2 |  |
| XCORE.XOUT.XMRN | NMOS | 5.55 | 0.164 | 0.147 | 0.184 | 0.149 | 35 | 97.7 | 5.27 | 17.6 | LOW |
| XCORE.XOUT.XMRNC | NMOS | 5.55 | 0.221 | 0.173 | 0.133 | 0.156 | -23 | 87.7 | 9.03 | 15.8 | LOW |
| XCORE.XOUT.XMRP | PMOS | 5.69 | 0.271 | 0.260 | 0.171 | 0.144 | 26 | 100.7 | 1.86 | 17.7 | LOW |
| XCORE.XOUT.XMRPC | PMOS | 5.69 | 0.366 | 0.297 | 0.224 | 0.165 | 59 | 79.1 | 1.94 | 13.9 |  |
| XCORE.XOUT.XMRQ | NMOS | 5.67 | 0.164 | 0.147 | 0.208 | 0.149 | 59 | 99.5 | 5.06 | 17.5 |  |
| XCORE.XOUT.XMRQB | PMOS | 5.67 | 0.271 | 0.260 | 0.163 | 0.144 | 19 | 100.3 | 2.14 | 17.7 | LOW |
| XCORE.XOUT.XMRQC | PMOS | 5.67 | 0.374 | 0.296 | 0.107 | 0.168 | -61 | 71.4 | 16.42 | 12.6 | LOW |
| XCORE.XOUT.XMRQN | NMOS | 5.67 | 0.198 | 0.176 | 0.782 | 0.149 | 632 | 91.2 | 2.72 | 16.1 |  |
| XCORE.XOUT.XMSN | NMOS | 12.15 | 0.164 | 0.147 | 0.157 | 0.149 | 8 | 214.5 | 13.48 | 17.7 | LOW |
| XCORE.XOUT.XMSP | PMOS | 12.78 | 0.271 | 0.260 | 0.168 | 0.144 | 23 | 226.2 | 4.42 | 17.7 | LOW |
| XCORE.XOUT.XMX | PMOS | 5.44 | 0.411 | 0.254 | 1.096 | 0.200 | 896 | 52.7 | 0.11 | 9.7 |  |
| XCORE.XOUT.XMY | NMOS | 5.44 | 0.164 | 0.147 | 0.164 | 0.149 | 15 | 96.0 | 5.71 | 17.7 | LOW |
| XCORE.XSUM.XMNC1 | NMOS | 42.42 | 0.171 | 0.179 | 0.107 | 0.145 | -39 | 855.5 | 113.41 | 20.2 | LOW |
| XCORE.XSUM.XMNC2 | NMOS | 42.95 | 0.146 | 0.182 | 0.607 | 0.142 | 465 | 897.8 | 35.67 | 20.9 |  |
| XCORE.XSUM.XMNS1 | NMOS | 76.69 | 0.389 | 0.089 | 0.283 | 0.282 | 0 | 477.6 | 37.75 | 6.2 | LOW |
| XCORE.XSUM.XMNS2 | NMOS | 77.51 | 0.389 | 0.089 | 0.309 | 0.282 | 26 | 488.8 | 26.52 | 6.3 | LOW |
| XCORE.XSUM.XMPC1 | PMOS | 42.42 | 0.369 | 0.309 | 0.703 | 0.162 | 542 | 618.8 | 3.85 | 14.6 |  |
| XCORE.XSUM.XMPC2 | PMOS | 42.31 | 0.374 | 0.308 | 0.182 | 0.164 | 18 | 589.9 | 23.08 | 13.9 | LOW |
| XCORE.XSUM.XMPJ1 | PMOS | 2.18 | 0.219 | 0.260 | 0.977 | 0.135 | 842 | 46.8 | 0.05 | 21.5 |  |
| XCORE.XSUM.XMPJ2 | PMOS | 2.18 | 0.219 | 0.260 | 0.951 | 0.135 | 816 | 46.8 | 0.05 | 21.5 |  |
| XCORE.XSUM.XMPK | PMOS | 1.05 | 0.219 | 0.260 | 0.219 | 0.135 | 84 | 22.3 | 0.13 | 21.2 |  |
| XCORE.XSUM.XMPK1 | PMOS | 2.09 | 0.219 | 0.260 | 0.168 | 0.135 | 33 | 44.2 | 0.51 | 21.1 | LOW |
| XCORE.XSUM.XMPK2 | PMOS | 2.09 | 0.219 | 0.260 | 0.162 | 0.135 | 27 | 44.1 | 0.57 | 21.1 | LOW |
| XCORE.XSUM.XMPS1 | PMOS | 41.55 | 0.341 | 0.261 | 0.168 | 0.166 | 1 | 540.8 | 24.32 | 13.0 | LOW |
| XCORE.XSUM.XMPS2 | PMOS | 41.42 | 0.341 | 0.261 | 0.162 | 0.166 | -4 | 537.9 | 27.31 | 13.0 | LOW |

## Summary

| Figure | Value |
| --- | --- |
| MOS devices | 88 |
| Supply current, bias included (uA) | 452.4 |
| OUT - INP (mV) | 1.07 |
| Input capacitance on INN at 100 kHz (fF) | 309.8 |
| Smallest VDS - VDSsat (mV) | -136 (XCORE.XINPUT.XMNMA) |
| Devices under 50 mV | XCORE.XINPUT.XMNMA -136, XCORE.XINPUT.XMNMB -136, XCORE.XINPUT.XMNMC -136, XCORE.XINPUT.XMNMD -136, XCORE.XOUT.XMFN -114, XCORE.XOUT.XMRQC -61, XCORE.XSUM.XMNC1 -39, XCORE.XOUT.XMFP -24, XCORE.XOUT.XMRNC -23, XCORE.XSUM.XMPS2 -4, XCORE.XOUT.XMNO 0, XCORE.XSUM.XMNS1 0, XCORE.XSUM.XMPS1 1, XCORE.XOUT.XMSN 8, XCORE.XOUT.XMY 15, XCORE.XOUT.XMCP 16, XCORE.XSUM.XMPC2 18, XCORE.XOUT.XMRQB 19, XCORE.XOUT.XMSP 23, XCORE.XOUT.XMGS 25, XCORE.XSUM.XMNS2 26, XCORE.XOUT.XMRP 26, XCORE.XSUM.XMPK2 27, XCORE.XBIAS.XMNCR 28, XCORE.XOUT.XMGI 30, XCORE.XOUT.XMBN1 31, XCORE.XINPUT.XMP2A 33, XCORE.XINPUT.XMP2B 33, XCORE.XINPUT.XMP2C 33, XCORE.XINPUT.XMP2D 33, XCORE.XSUM.XMPK1 33, XCORE.XOUT.XMRN 35 |
