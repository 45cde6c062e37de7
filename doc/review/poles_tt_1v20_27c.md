# Loop gain and summing-stage poles at tt_1v20_27c

Made by `signoff sim signoff/jonbuf.toml review_poles --corner tt_1v20_27c,ss_1v14_105c --at level=0,0.5,1 --out build/review/poles --schematic -j 2` on the schematic netlists with the kit's models, at tt_1v20_27c with VDD = 1.2 V. The deck is benches/review/poles.sp, and the run folders are under build/review/poles/spec/review_poles.

The loop is broken at INN by 1 GH from OUT, INN is driven through 1 F, and the loop gain is -v(OUT)/v(INN). A node's conductance is that of the device looking into it at the operating point. Its capacitance is the imaginary part of the net's admittance at 1 GHz with INN held, so every device and wire on the net is counted as the simulator sees it. Below about 100 MHz the open loop couples back into these nets, and the imaginary part means nothing there.

## Loop gain

| Input | A0 (dB) | UGF (MHz) | PM (deg) |
| --- | --- | --- | --- |
| 0.2 V | 73.3 | 17.21 | 90.9 |
| mid-supply (0.600 V) | 77.9 | 18.41 | 90.0 |
| VDD - 0.2 V (1.000 V) | 73.9 | 19.09 | 84.7 |

## Input at 0.2 V

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 815.4 | 654.5 | 198.3 | 11.52 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 802.3 | 664.4 | 192.2 | 11.17 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 1149.5 | 393.2 | 465.3 | 27.04 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 1161.0 | 560.1 | 329.9 | 19.17 |
| Mirror node XL | gm of XSUM.XMNS1 | 513.9 | 1022.3 | 80.0 | 4.65 |

## Input at mid-supply (0.600 V)

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 829.7 | 657.9 | 200.7 | 10.90 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 819.6 | 666.7 | 195.7 | 10.63 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 1174.3 | 389.5 | 479.8 | 26.07 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 1184.8 | 559.2 | 337.2 | 18.32 |
| Mirror node XL | gm of XSUM.XMNS1 | 510.9 | 1021.0 | 79.6 | 4.33 |

## Input at VDD - 0.2 V (1.000 V)

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 817.7 | 662.3 | 196.5 | 10.29 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 811.2 | 668.9 | 193.0 | 10.11 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 1153.3 | 382.7 | 479.7 | 25.12 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 1164.6 | 553.1 | 335.1 | 17.55 |
| Mirror node XL | gm of XSUM.XMNS1 | 510.2 | 1020.0 | 79.6 | 4.17 |
