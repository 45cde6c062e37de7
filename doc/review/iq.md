# Supply current and output-stage current at every corner

Made by `python3 scripts/review.py iq` from the schematic netlists in cells/ (SHA-256 of the six files f0202f5cb0e1) with the kit's ngspice models at the five corners of signoff/jonbuf.limits.toml, ngspice-45.
The testbench sources 10 uA into IBIAS, drives INP from a DC source through 1 kOhm, ties INN to OUT and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF. The input is at VDD/2.

Each transient figure is the average over the last 5 us of a 20 us transient that starts from the operating point, and the operating-point figure is given beside it. The supply current includes the 10 uA bias current.

| Corner | VDD (V) | Supply, tran (uA) | Supply, op (uA) | MPO, tran (uA) | MPO, op (uA) | MNO, tran (uA) | MNO, op (uA) | OUT - INP, op (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v20_27c | 1.2 | 517.1 | 517.1 | 234.1 | 234.1 | 233.9 | 233.9 | 0.24 |
| ss_1v14_0c | 1.14 | 462.7 | 462.7 | 164.0 | 164.0 | 163.8 | 163.8 | 0.26 |
| ss_1v14_105c | 1.14 | 489.3 | 489.3 | 205.2 | 205.2 | 205.1 | 205.1 | 0.19 |
| ff_1v26_0c | 1.26 | 575.0 | 575.0 | 285.7 | 285.7 | 285.6 | 285.6 | 0.29 |
| ff_1v26_105c | 1.26 | 601.5 | 601.5 | 309.7 | 309.7 | 309.7 | 309.7 | -0.12 |
