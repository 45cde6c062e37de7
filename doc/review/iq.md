# Supply current and output-stage current at every corner

Made by `python3 scripts/review.py iq` from the schematic netlists in cells/ (SHA-256 of the six files 0cfacf995393) with the kit's ngspice models at the five corners of signoff/jonbuf.limits.toml, ngspice-45.
The testbench sources 10 uA into IBIAS, drives INP from a DC source through 1 kOhm, ties INN to OUT and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF. The input is at VDD/2.

Each transient figure is the average over the last 5 us of a 20 us transient that starts from the operating point, and the operating-point figure is given beside it. The supply current includes the 10 uA bias current.

| Corner | VDD (V) | Supply, tran (uA) | Supply, op (uA) | MPO, tran (uA) | MPO, op (uA) | MNO, tran (uA) | MNO, op (uA) | OUT - INP, op (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v20_27c | 1.2 | 508.3 | 508.3 | 272.6 | 272.6 | 272.4 | 272.4 | 0.23 |
| ss_1v14_0c | 1.14 | 442.1 | 442.1 | 186.9 | 186.9 | 186.8 | 186.8 | 0.23 |
| ss_1v14_105c | 1.14 | 479.3 | 479.3 | 241.0 | 241.0 | 240.9 | 240.9 | 0.28 |
| ff_1v26_0c | 1.26 | 571.0 | 571.0 | 331.7 | 331.7 | 331.6 | 331.6 | 0.24 |
| ff_1v26_105c | 1.26 | 605.5 | 605.5 | 364.5 | 364.5 | 364.3 | 364.3 | 0.42 |
