# Tail switch not steering at mid-supply

At the first operating point (tt_1v20_27c, input at 0.6 V) the supply current was 641 uA, over the 600 uA limit, and the N pair carried under 1 uA.

## Cause

The switch reference VSW sat at 0.72 V, so the tail switch XMSW began to steer only above about 0.75 V of input. The P pair carried the whole tail, and the fold sources, mirrored from an NMOS branch with 0.4 V more VDS than its diode, ran 12 % high.

## Fix

The two diodes of the reference (XMS1, XMS2) were widened to 8 um, which puts VSW near 0.6 V and the hand-over just above mid-supply. The PMOS reference diodes of the tail and the fold sources were resized for the measured 11 uA branch current. The supply current at mid-supply is now 525 uA.
