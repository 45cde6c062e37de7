# Supply current and output-stage current at every corner

Made by `python3 scripts/review.py iq` from the schematic netlists in cells/ (SHA-256 of the six files 0ff3a4bda4fa) with the kit's ngspice models at the five corners of signoff/jonbuf.limits.toml, ngspice-45.
The testbench sources 10 uA into IBIAS, drives INP from a DC source through 1 kOhm, ties INN to OUT and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF. The input is at VDD/2.

Each transient figure is the average over the last 5 us of a 20 us transient that starts from the operating point, and the operating-point figure is given beside it. The supply current includes the 10 uA bias current.

| Corner | VDD (V) | Supply, tran (uA) | Supply, op (uA) | MPO, tran (uA) | MPO, op (uA) | MNO, tran (uA) | MNO, op (uA) | OUT - INP, op (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v20_27c | 1.2 | 514.5 | 514.5 | 279.2 | 279.2 | 279.1 | 279.1 | 0.24 |
| ss_1v14_0c | 1.14 | 447.3 | 447.3 | 193.0 | 193.0 | 192.9 | 192.9 | 0.25 |
| ss_1v14_105c | 1.14 | 485.2 | 485.2 | 247.2 | 247.2 | 247.0 | 247.0 | 0.29 |
| ff_1v26_0c | 1.26 | 578.7 | 578.7 | 340.1 | 340.1 | 339.9 | 339.9 | 0.26 |
| ff_1v26_105c | 1.26 | 613.3 | 613.3 | 372.8 | 372.8 | 372.6 | 372.6 | 0.41 |
