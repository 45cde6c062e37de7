# Supply current at the top of the input range

The supply current with the input at VDD - 0.2 V and no load must stay within 600 uA at tt_1v20_27c (row quiescent_current_high_input). As landed it was 683 uA, against 532 uA at mid-supply, because the N pair's share of the tail came back from VDD three times over: the N tail mirror took the stolen P tail to VSS, XMPK1 and XMPK2 returned half the N tail to each fold node, and XMPJ1 and XMPJ2 returned half to each sink node.

Figures are `signoff sim signoff/jonbuf.toml iq --corner tt_1v20_27c --schematic` (iq_ua at mid-supply with the stated load, iq_high_ua at VDD - 0.2 V with no load).

| Change | iq_ua | iq_high_ua |
|---|---|---|
| as landed | 532 | 683 |
| three-finger replicas at 3 Iref (F8), MPR and XMRD at 28 uA each | 569 | 720 |
| four fifths of the stolen tail straight into the sink nodes (XMSWA, XMSWB), one fifth as the N tail reference, XMPJ cut to I_N/10 | 562 | 656 |
| PCAS, NCAS and VSW bias branches at a half, a third and a half of IBIAS | 543 | 636 |

## What is left

At VDD - 0.2 V the N pair's 60 uA still comes from VDD through XMPK1 and XMPK2, because the N pair draws it from the fold nodes, where the PMOS cascodes need their 40 uA. Closing the last 36 uA takes one of: fold current cut from 40 to 30 uA (20 uA at every level, with less gain margin at the Miller edge of doc/failures/miller-edge-starvation.md), a 50 uA tail (about 20 uA at the top, UGF at ss_1v14_105c from 11.7 to about 10 MHz), or replicas below the output devices' current density, which F8 rules out. None was tried. The row stays on the pending list at 636 uA (schematic), and the datasheet gives the curve against the input level.

The tail-switch split slowed the N tail mirror (its reference now carries a fifth of the tail), and the rising edge of the settle bench went from 94 to 133 ns at tt_1v20_27c.
