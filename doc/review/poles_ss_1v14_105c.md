# Loop gain and summing-stage poles at ss_1v14_105c

Made by `signoff sim signoff/jonbuf.toml review_poles --corner tt_1v20_27c,ss_1v14_105c --at level=0,0.5,1 --out build/review/poles --schematic -j 2` on the schematic netlists with the kit's models, at ss_1v14_105c with VDD = 1.14 V. The deck is benches/review/poles.sp, and the run folders are under build/review/poles/spec/review_poles.

The loop is broken at INN by 1 GH from OUT, INN is driven through 1 F, and the loop gain is -v(OUT)/v(INN). A node's conductance is that of the device looking into it at the operating point. Its capacitance is the imaginary part of the net's admittance at 1 GHz with INN held, so every device and wire on the net is counted as the simulator sees it. Below about 100 MHz the open loop couples back into these nets, and the imaginary part means nothing there.

## Loop gain

| Input | A0 (dB) | UGF (MHz) | PM (deg) |
| --- | --- | --- | --- |
| 0.2 V | 65.4 | 11.26 | 95.8 |
| mid-supply (0.570 V) | 69.6 | 14.44 | 95.1 |
| VDD - 0.2 V (0.940 V) | 64.5 | 12.05 | 96.7 |

## Input at 0.2 V

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 667.3 | 272.1 | 390.3 | 34.68 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 653.6 | 272.4 | 381.8 | 33.93 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 891.4 | 237.1 | 598.5 | 53.18 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 897.7 | 228.1 | 626.5 | 55.66 |
| Mirror node XL | gm of XSUM.XMNS1 | 439.4 | 1124.9 | 62.2 | 5.52 |

## Input at mid-supply (0.570 V)

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 685.2 | 275.6 | 395.6 | 27.40 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 675.9 | 275.5 | 390.4 | 27.04 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 921.1 | 233.0 | 629.1 | 43.58 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 926.2 | 226.6 | 650.4 | 45.05 |
| Mirror node XL | gm of XSUM.XMNS1 | 449.6 | 1125.7 | 63.6 | 4.40 |

## Input at VDD - 0.2 V (0.940 V)

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 646.4 | 286.1 | 359.6 | 29.85 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 641.2 | 284.7 | 358.5 | 29.76 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 859.3 | 226.0 | 605.0 | 50.23 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 865.6 | 222.2 | 620.0 | 51.47 |
| Mirror node XL | gm of XSUM.XMNS1 | 452.4 | 1125.5 | 64.0 | 5.31 |
