# Supply current and output-stage current

Made by `signoff sim signoff/jonbuf.toml review_iq --out build/review/iq --schematic -j 2` on the schematic netlists with the kit's models, at ff_1v26_0c, ff_1v26_105c, ss_1v14_0c, ss_1v14_105c, tt_1v20_27c. The deck is benches/review/iq.sp, and the run folders are under build/review/iq/spec/review_iq.

Each figure is the average from 5 us to 10 us of a transient that starts from the operating point. The supply current includes the 10 uA bias current.

| Corner | VDD (V) | Input | Supply (uA) | XOUT.XMPO (uA) | XOUT.XMNO (uA) | OUT - INP (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| ff_1v26_0c | 1.26 | mid-supply (0.630 V) | 560.4 | 290.9 | 290.8 | 0.29 |
| ff_1v26_105c | 1.26 | mid-supply (0.630 V) | 575.3 | 291.1 | 290.9 | 0.46 |
| ss_1v14_0c | 1.14 | mid-supply (0.570 V) | 547.5 | 255.1 | 255.0 | 0.23 |
| ss_1v14_105c | 1.14 | mid-supply (0.570 V) | 521.0 | 254.8 | 254.6 | 0.39 |
| tt_1v20_27c | 1.2 | mid-supply (0.600 V) | 532.2 | 271.2 | 271.0 | 0.33 |
