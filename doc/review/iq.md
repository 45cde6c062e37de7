# Supply current and output-stage current at every corner

Made by `python3 scripts/review.py iq` from the schematic netlists in cells/ (SHA-256 of the six files 7c2cc68aa8b4) with the kit's ngspice models at the five corners of signoff/jonbuf.limits.toml, ngspice-45.
The testbench sources 10 uA into IBIAS, drives INP from a DC source through 1 kOhm, ties INN to OUT and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF. The input is at VDD/2.

Each transient figure is the average over the last 5 us of a 20 us transient that starts from the operating point, and the operating-point figure is given beside it. The supply current includes the 10 uA bias current.

| Corner | VDD (V) | Supply, tran (uA) | Supply, op (uA) | MPO, tran (uA) | MPO, op (uA) | MNO, tran (uA) | MNO, op (uA) | OUT - INP, op (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v20_27c | 1.2 | 524.4 | 524.4 | 278.9 | 278.9 | 278.8 | 278.8 | 0.23 |
| ss_1v14_0c | 1.14 | 487.2 | 487.2 | 191.9 | 191.9 | 191.8 | 191.8 | 0.21 |
| ss_1v14_105c | 1.14 | 505.0 | 505.0 | 246.2 | 246.2 | 246.0 | 246.0 | 0.23 |
| ff_1v26_0c | 1.26 | 580.1 | 580.1 | 340.0 | 340.0 | 339.9 | 339.9 | 0.25 |
| ff_1v26_105c | 1.26 | 616.5 | 616.5 | 372.6 | 372.6 | 372.5 | 372.5 | 0.39 |
