# P tail starved at the slow cold corner

The first input sweep at ss_1v14_0c (the review sweep, now `signoff sim signoff/jonbuf.toml review_sweep --corner ss_1v14_0c --schematic`) showed the total input gm falling from 640 uS to 144 uS above 0.8 V, a dip of 70 %, and the loop UGF at VDD - 0.2 V fell to 3 MHz.

## Cause

VSW came from two NMOS diodes, so it rose with the NMOS threshold to 0.75 V at ss_1v14_0c. The switch then had to lift the common source of the P pair to 1.13 V before it could take the tail, which left the P tail 10 mV of VSD at a 1.14 V supply. The tail fell into triode and passed only 6 uA to the N tail mirror.

## Fix

VSW is now referred to VDD: a PMOS diode at the pair's current density (XMPW) and an 11 kOhm rppd carrying 11 uA (XRW) put it one pair VSG plus 0.12 V below VDD. It is 0.67 V at tt_1v20_27c, 0.56 V at ss_1v14_0c and 0.82 V at ff_1v26_105c, and the total input gm over 0.2 V to VDD - 0.2 V now stays within 624 to 808 uS at tt_1v20_27c and 636 to 761 uS at ss_1v14_0c, with no dip below the low-input value.
