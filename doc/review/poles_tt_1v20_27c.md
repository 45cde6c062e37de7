# Loop gain and summing-stage poles at tt_1v20_27c

Made by `signoff sim signoff/jonbuf.toml review_poles --corner tt_1v20_27c,ss_1v14_105c --at level=0,0.5,1 --out build/review/poles --schematic -j 2` on the schematic netlists with the kit's models, at tt_1v20_27c with VDD = 1.2 V. The deck is benches/review/poles.sp, and the run folders are under build/review/poles/spec/review_poles.

The loop is broken at INN by 1 GH from OUT, INN is driven through 1 F, and the loop gain is -v(OUT)/v(INN). A node's conductance is that of the device looking into it at the operating point. Its capacitance is the imaginary part of the net's admittance at 1 GHz with INN held, so every device and wire on the net is counted as the simulator sees it. Below about 100 MHz the open loop couples back into these nets, and the imaginary part means nothing there.

## Loop gain

| Input | A0 (dB) | UGF (MHz) | PM (deg) |
| --- | --- | --- | --- |
| 0.2 V | 71.1 | 16.93 | 95.7 |
| mid-supply (0.600 V) | 75.0 | 19.69 | 95.2 |
| VDD - 0.2 V (1.000 V) | 69.9 | 20.04 | 95.8 |

## Input at 0.2 V

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 806.1 | 270.4 | 474.5 | 28.03 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 785.0 | 270.9 | 461.1 | 27.24 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 1123.7 | 227.5 | 786.2 | 46.45 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 1141.3 | 224.7 | 808.5 | 47.76 |
| Mirror node XL | gm of XSUM.XMNS1 | 584.2 | 1136.0 | 81.9 | 4.84 |

## Input at mid-supply (0.600 V)

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 817.9 | 272.4 | 477.9 | 24.28 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 801.2 | 272.6 | 467.7 | 23.76 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 1144.3 | 221.8 | 821.1 | 41.71 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 1159.9 | 221.3 | 834.2 | 42.38 |
| Mirror node XL | gm of XSUM.XMNS1 | 586.6 | 1132.7 | 82.4 | 4.19 |

## Input at VDD - 0.2 V (1.000 V)

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 783.8 | 283.3 | 440.3 | 21.97 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 772.8 | 282.8 | 435.0 | 21.70 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 1086.9 | 214.9 | 804.9 | 40.16 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 1102.3 | 216.2 | 811.5 | 40.49 |
| Mirror node XL | gm of XSUM.XMNS1 | 609.9 | 1138.1 | 85.3 | 4.26 |
