# Loop gain and summing-stage poles at tt_1v20_27c

Made by `signoff sim signoff/jonbuf.toml review_poles --corner tt_1v20_27c,ss_1v14_105c --at level=0,0.5,1 --out build/review/poles --schematic -j 2` on the schematic netlists with the kit's models, at tt_1v20_27c with VDD = 1.2 V. The deck is benches/review/poles.sp, and the run folders are under build/review/poles/spec/review_poles.

The loop is broken at INN by 1 GH from OUT, INN is driven through 1 F, and the loop gain is -v(OUT)/v(INN). A node's conductance is that of the device looking into it at the operating point. Its capacitance is the imaginary part of the net's admittance at 1 GHz with INN held, so every device and wire on the net is counted as the simulator sees it. Below about 100 MHz the open loop couples back into these nets, and the imaginary part means nothing there.

## Loop gain

| Input | A0 (dB) | UGF (MHz) | PM (deg) |
| --- | --- | --- | --- |
| 0.2 V | 71.0 | 16.87 | 96.2 |
| mid-supply (0.600 V) | 74.9 | 19.52 | 95.8 |
| VDD - 0.2 V (1.000 V) | 69.9 | 19.93 | 96.4 |

## Input at 0.2 V

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 803.7 | 255.7 | 500.3 | 29.65 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 782.5 | 256.4 | 485.7 | 28.79 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 1119.5 | 213.4 | 834.7 | 49.47 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 1137.2 | 211.1 | 857.3 | 50.81 |
| Mirror node XL | gm of XSUM.XMNS1 | 582.6 | 1105.1 | 83.9 | 4.97 |

## Input at mid-supply (0.600 V)

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 815.2 | 257.6 | 503.6 | 25.80 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 798.4 | 258.1 | 492.4 | 25.23 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 1139.6 | 207.7 | 873.3 | 44.75 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 1155.2 | 207.6 | 885.7 | 45.38 |
| Mirror node XL | gm of XSUM.XMNS1 | 584.7 | 1101.4 | 84.5 | 4.33 |

## Input at VDD - 0.2 V (1.000 V)

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 781.3 | 268.7 | 462.9 | 23.22 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 770.3 | 268.3 | 457.0 | 22.93 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 1082.5 | 200.8 | 858.1 | 43.05 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 1098.0 | 202.4 | 863.4 | 43.32 |
| Mirror node XL | gm of XSUM.XMNS1 | 608.3 | 1106.7 | 87.5 | 4.39 |
