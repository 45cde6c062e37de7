# Loop gain and summing-stage poles at ss_1v14_105c

Made by `signoff sim signoff/jonbuf.toml review_poles --corner tt_1v20_27c,ss_1v14_105c --at level=0,0.5,1 --out build/review/poles --schematic -j 2` on the schematic netlists with the kit's models, at ss_1v14_105c with VDD = 1.14 V. The deck is benches/review/poles.sp, and the run folders are under build/review/poles/spec/review_poles.

The loop is broken at INN by 1 GH from OUT, INN is driven through 1 F, and the loop gain is -v(OUT)/v(INN). A node's conductance is that of the device looking into it at the operating point. Its capacitance is the imaginary part of the net's admittance at 1 GHz with INN held, so every device and wire on the net is counted as the simulator sees it. Below about 100 MHz the open loop couples back into these nets, and the imaginary part means nothing there.

## Loop gain

| Input | A0 (dB) | UGF (MHz) | PM (deg) |
| --- | --- | --- | --- |
| 0.2 V | 67.3 | 11.68 | 82.4 |
| mid-supply (0.570 V) | 72.7 | 12.93 | 83.4 |
| VDD - 0.2 V (0.940 V) | 68.5 | 13.24 | 92.9 |

## Input at 0.2 V

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 672.3 | 506.3 | 211.3 | 18.09 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 664.0 | 508.1 | 208.0 | 17.80 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 899.3 | 403.2 | 355.0 | 30.38 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 901.9 | 797.6 | 180.0 | 15.40 |
| Mirror node XL | gm of XSUM.XMNS1 | 387.2 | 1012.3 | 60.9 | 5.21 |

## Input at mid-supply (0.570 V)

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 695.4 | 509.4 | 217.3 | 16.81 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 690.2 | 510.5 | 215.2 | 16.64 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 936.6 | 401.5 | 371.2 | 28.72 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 938.9 | 799.1 | 187.0 | 14.47 |
| Mirror node XL | gm of XSUM.XMNS1 | 389.9 | 1013.9 | 61.2 | 4.73 |

## Input at VDD - 0.2 V (0.940 V)

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 674.5 | 514.0 | 208.9 | 15.78 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 671.6 | 513.4 | 208.2 | 15.73 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 902.7 | 392.9 | 365.6 | 27.62 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 906.2 | 793.1 | 181.8 | 13.74 |
| Mirror node XL | gm of XSUM.XMNS1 | 384.8 | 1011.1 | 60.6 | 4.58 |
