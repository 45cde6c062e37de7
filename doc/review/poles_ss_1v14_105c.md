# Loop gain and summing-stage poles at ss_1v14_105c

Made by `signoff sim signoff/jonbuf.toml review_poles --corner tt_1v20_27c,ss_1v14_105c --at level=0,0.5,1 --out build/review/poles --schematic -j 2` on the schematic netlists with the kit's models, at ss_1v14_105c with VDD = 1.14 V. The deck is benches/review/poles.sp, and the run folders are under build/review/poles/spec/review_poles.

The loop is broken at INN by 1 GH from OUT, INN is driven through 1 F, and the loop gain is -v(OUT)/v(INN). A node's conductance is that of the device looking into it at the operating point. Its capacitance is the imaginary part of the net's admittance at 1 GHz with INN held, so every device and wire on the net is counted as the simulator sees it. Below about 100 MHz the open loop couples back into these nets, and the imaginary part means nothing there.

## Loop gain

| Input | A0 (dB) | UGF (MHz) | PM (deg) |
| --- | --- | --- | --- |
| 0.2 V | 65.4 | 11.23 | 96.1 |
| mid-supply (0.570 V) | 69.5 | 14.32 | 95.5 |
| VDD - 0.2 V (0.940 V) | 64.4 | 12.00 | 97.0 |

## Input at 0.2 V

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 665.5 | 257.5 | 411.4 | 36.64 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 651.6 | 257.9 | 402.1 | 35.81 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 888.5 | 223.8 | 631.9 | 56.28 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 894.9 | 215.0 | 662.4 | 59.00 |
| Mirror node XL | gm of XSUM.XMNS1 | 438.2 | 1094.8 | 63.7 | 5.67 |

## Input at mid-supply (0.570 V)

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 683.1 | 260.9 | 416.7 | 29.09 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 673.7 | 261.0 | 410.8 | 28.69 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 917.7 | 219.6 | 665.0 | 46.44 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 922.9 | 213.5 | 688.0 | 48.04 |
| Mirror node XL | gm of XSUM.XMNS1 | 448.3 | 1094.9 | 65.2 | 4.55 |

## Input at VDD - 0.2 V (0.940 V)

| Net | Conductance | g (uS) | C (fF) | Pole (MHz) | Pole / UGF |
| --- | --- | --- | --- | --- | --- |
| Fold node DNA | gm + gmb of XSUM.XMPC1 | 644.5 | 271.5 | 377.8 | 31.47 |
| Fold node DNB | gm + gmb of XSUM.XMPC2 | 639.3 | 270.2 | 376.5 | 31.37 |
| Fold node DPA | gm + gmb of XSUM.XMNC1 | 856.2 | 212.7 | 640.8 | 53.38 |
| Fold node DPB | gm + gmb of XSUM.XMNC2 | 862.6 | 209.0 | 656.8 | 54.72 |
| Mirror node XL | gm of XSUM.XMNS1 | 451.2 | 1094.6 | 65.6 | 5.46 |
