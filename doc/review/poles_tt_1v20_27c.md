# Loop gain and summing-stage poles at tt_1v20_27c

Made by `signoff sim signoff/jonbuf.toml review_poles --corner tt_1v20_27c,ss_1v14_105c --at level=0,0.5,1 --out build/review/poles --schematic -j 2` on the schematic netlists with the kit's models, at tt_1v20_27c with VDD = 1.2 V. The deck is benches/review/poles.sp, and the run folders are under build/review/poles/spec/review_poles.

The loop is broken at INN by 1 GH from OUT, INN is driven through 1 F, and the loop gain is -v(OUT)/v(INN). A node's conductance is that of the device looking into it at the operating point. Its capacitance is the imaginary part of the net's admittance at 1 GHz with INN held, so every device and wire on the net is counted as the simulator sees it. Below about 100 MHz the open loop couples back into these nets, and the imaginary part means nothing there.

## Loop gain

| Input | A0 (dB) | UGF (MHz) | PM (deg) |
| --- | --- | --- | --- |
| 0.2 V | 67.3 | 14.74 | 84.3 |
| mid-supply (0.600 V) | 75.6 | 15.90 | 79.7 |
| VDD - 0.2 V (1.000 V) | 72.4 | 17.32 | 85.4 |

## Input at 0.2 V

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 806.0 | 260.5 | 492.5 | 33.42 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 777.1 | 261.4 | 473.1 | 32.10 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 1123.5 | 223.8 | 799.0 | 54.22 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 1126.1 | 230.4 | 777.7 | 52.77 |
| Mirror node XL | gm of XSUM.XMNS1 | 584.1 | 1134.4 | 82.0 | 5.56 |

## Input at mid-supply (0.600 V)

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 829.7 | 263.1 | 502.0 | 31.57 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 805.7 | 263.7 | 486.3 | 30.59 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 1165.4 | 218.5 | 848.9 | 53.39 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 1167.0 | 227.7 | 815.6 | 51.30 |
| Mirror node XL | gm of XSUM.XMNS1 | 595.5 | 1132.5 | 83.7 | 5.26 |

## Input at VDD - 0.2 V (1.000 V)

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 829.5 | 279.1 | 473.0 | 27.30 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 811.8 | 279.6 | 462.1 | 26.67 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 1168.0 | 212.7 | 873.8 | 50.44 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 1169.7 | 224.9 | 827.7 | 47.78 |
| Mirror node XL | gm of XSUM.XMNS1 | 646.7 | 1141.6 | 90.2 | 5.20 |
