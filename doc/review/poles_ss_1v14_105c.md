# Loop gain and summing-stage poles at ss_1v14_105c

Made by `signoff sim signoff/jonbuf.toml review_poles --corner tt_1v20_27c,ss_1v14_105c --at level=0,0.5,1 --out build/review/poles --schematic -j 2` on the schematic netlists with the kit's models, at ss_1v14_105c with VDD = 1.14 V. The deck is benches/review/poles.sp, and the run folders are under build/review/poles/spec/review_poles.

The loop is broken at INN by 1 GH from OUT, INN is driven through 1 F, and the loop gain is -v(OUT)/v(INN). A node's conductance is that of the device looking into it at the operating point. Its capacitance is the imaginary part of the net's admittance at 1 GHz with INN held, so every device and wire on the net is counted as the simulator sees it. Below about 100 MHz the open loop couples back into these nets, and the imaginary part means nothing there.

## Loop gain

| Input | A0 (dB) | UGF (MHz) | PM (deg) |
| --- | --- | --- | --- |
| 0.2 V | 61.8 | 10.25 | 85.4 |
| mid-supply (0.570 V) | 68.6 | 11.97 | 79.5 |
| VDD - 0.2 V (0.940 V) | 67.1 | 11.25 | 85.9 |

## Input at 0.2 V

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 666.8 | 263.2 | 403.2 | 39.33 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 642.9 | 264.2 | 387.3 | 37.78 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 890.6 | 233.1 | 608.2 | 59.32 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 891.5 | 232.5 | 610.3 | 59.53 |
| Mirror node XL | gm of XSUM.XMNS1 | 438.8 | 1122.6 | 62.2 | 6.07 |

## Input at mid-supply (0.570 V)

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 702.3 | 268.2 | 416.8 | 34.82 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 684.8 | 268.8 | 405.4 | 33.87 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 949.5 | 231.0 | 654.1 | 54.65 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 949.4 | 234.7 | 643.8 | 53.79 |
| Mirror node XL | gm of XSUM.XMNS1 | 459.5 | 1126.4 | 64.9 | 5.42 |

## Input at VDD - 0.2 V (0.940 V)

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 677.9 | 282.8 | 381.5 | 33.92 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 666.4 | 282.5 | 375.5 | 33.39 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 911.2 | 226.1 | 641.4 | 57.03 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 911.1 | 231.9 | 625.2 | 55.59 |
| Mirror node XL | gm of XSUM.XMNS1 | 472.9 | 1129.2 | 66.7 | 5.93 |
