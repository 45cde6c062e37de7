# Loop gain and summing-stage poles at ss_1v14_105c

Made by `signoff sim signoff/jonbuf.toml review_poles --corner tt_1v20_27c,ss_1v14_105c --at level=0,0.5,1 --out build/review/poles --schematic -j 2` on the schematic netlists with the kit's models, at ss_1v14_105c with VDD = 1.14 V. The deck is benches/review/poles.sp, and the run folders are under build/review/poles/spec/review_poles.

The loop is broken at INN by 1 GH from OUT, INN is driven through 1 F, and the loop gain is -v(OUT)/v(INN). A node's conductance is that of the device looking into it at the operating point. Its capacitance is the imaginary part of the net's admittance at 1 GHz with INN held, so every device and wire on the net is counted as the simulator sees it. Below about 100 MHz the open loop couples back into these nets, and the imaginary part means nothing there.

## Loop gain

| Input | A0 (dB) | UGF (MHz) | PM (deg) |
| --- | --- | --- | --- |
| 0.2 V | 67.3 | 12.02 | 90.8 |
| mid-supply (0.570 V) | 72.7 | 13.66 | 88.8 |
| VDD - 0.2 V (0.940 V) | 68.5 | 12.58 | 86.5 |

## Input at 0.2 V

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 672.3 | 637.4 | 167.9 | 13.97 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 664.0 | 644.4 | 164.0 | 13.65 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 899.3 | 398.8 | 358.9 | 29.87 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 901.9 | 526.1 | 272.8 | 22.70 |
| Mirror node XL | gm of XSUM.XMNS1 | 387.2 | 1015.4 | 60.7 | 5.05 |

## Input at mid-supply (0.570 V)

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 695.4 | 643.9 | 171.9 | 12.58 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 690.2 | 649.7 | 169.1 | 12.38 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 936.6 | 396.7 | 375.8 | 27.51 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 939.0 | 527.4 | 283.4 | 20.74 |
| Mirror node XL | gm of XSUM.XMNS1 | 389.9 | 1016.8 | 61.0 | 4.47 |

## Input at VDD - 0.2 V (0.940 V)

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 674.6 | 646.3 | 166.1 | 13.20 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 671.7 | 649.9 | 164.5 | 13.07 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 902.7 | 388.1 | 370.2 | 29.42 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 906.2 | 521.4 | 276.6 | 21.98 |
| Mirror node XL | gm of XSUM.XMNS1 | 384.8 | 1014.0 | 60.4 | 4.80 |
