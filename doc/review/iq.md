# Supply current and output-stage current

Made by `signoff sim signoff/jonbuf.toml review_iq --out build/review/iq --schematic -j 2` on the schematic netlists with the kit's models, at ff_1v26_0c, ff_1v26_105c, ss_1v14_0c, ss_1v14_105c, tt_1v20_27c. The deck is benches/review/iq.sp, and the run folders are under build/review/iq/spec/review_iq.

Each figure is the average from 5 us to 10 us of a transient that starts from the operating point. The supply current includes the 10 uA bias current.

| Corner | VDD (V) | Input | Supply (uA) | XOUT.XMPO (uA) | XOUT.XMNO (uA) | OUT - INP (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| ff_1v26_0c | 1.26 | mid-supply (0.630 V) | 582.6 | 293.6 | 293.5 | 0.27 |
| ff_1v26_105c | 1.26 | mid-supply (0.630 V) | 598.1 | 297.9 | 297.8 | 0.20 |
| ss_1v14_0c | 1.14 | mid-supply (0.570 V) | 531.8 | 248.6 | 248.5 | 0.12 |
| ss_1v14_105c | 1.14 | mid-supply (0.570 V) | 522.5 | 251.6 | 251.5 | 0.19 |
| tt_1v20_27c | 1.2 | mid-supply (0.600 V) | 544.6 | 270.6 | 270.5 | 0.23 |
