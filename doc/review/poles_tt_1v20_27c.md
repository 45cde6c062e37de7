# Loop gain and summing-stage poles at tt_1v20_27c

Made by `signoff sim signoff/jonbuf.toml review_poles --corner tt_1v20_27c,ss_1v14_105c --at level=0,0.5,1 --out build/review/poles --schematic -j 2` on the schematic netlists with the kit's models, at tt_1v20_27c with VDD = 1.2 V. The deck is benches/review/poles.sp, and the run folders are under build/review/poles/spec/review_poles.

The loop is broken at INN by 1 GH from OUT, INN is driven through 1 F, and the loop gain is -v(OUT)/v(INN). A node's conductance is that of the device looking into it at the operating point. Its capacitance is the imaginary part of the net's admittance at 1 GHz with INN held, so every device and wire on the net is counted as the simulator sees it. Below about 100 MHz the open loop couples back into these nets, and the imaginary part means nothing there.

## Loop gain

| Input | A0 (dB) | UGF (MHz) | PM (deg) |
| --- | --- | --- | --- |
| 0.2 V | 73.3 | 16.26 | 81.4 |
| mid-supply (0.600 V) | 77.9 | 17.24 | 82.5 |
| VDD - 0.2 V (1.000 V) | 73.9 | 19.94 | 89.6 |

## Input at 0.2 V

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 815.4 | 509.9 | 254.5 | 15.65 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 802.3 | 512.4 | 249.2 | 15.32 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 1149.4 | 397.9 | 459.8 | 28.28 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 1161.0 | 858.1 | 215.3 | 13.24 |
| Mirror node XL | gm of XSUM.XMNS1 | 513.9 | 1018.2 | 80.3 | 4.94 |

## Input at mid-supply (0.600 V)

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 829.7 | 511.2 | 258.3 | 14.98 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 819.6 | 513.1 | 254.2 | 14.74 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 1174.3 | 394.5 | 473.7 | 27.48 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 1184.8 | 857.3 | 220.0 | 12.76 |
| Mirror node XL | gm of XSUM.XMNS1 | 510.9 | 1017.1 | 79.9 | 4.64 |

## Input at VDD - 0.2 V (1.000 V)

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 817.7 | 516.3 | 252.0 | 12.64 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 811.2 | 516.8 | 249.8 | 12.53 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 1153.2 | 387.7 | 473.4 | 23.74 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 1164.5 | 851.4 | 217.7 | 10.92 |
| Mirror node XL | gm of XSUM.XMNS1 | 510.2 | 1016.0 | 79.9 | 4.01 |
