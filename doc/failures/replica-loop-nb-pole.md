# Replica loop overshoot with large NB units

The replica loop (D, XMX, the NB diode, RR, MNR) carries a 0.2 uA step at D with at most 10 % overshoot (row replica_loop_step). With the 12 um x 3 um NMOS IB units of doc/failures/output-current-mismatch.md it read 18 % at tt_1v20_27c and 31 % at ss_1v14_0c (`signoff sim signoff/jonbuf.toml loops --schematic` at the five corners).

## Cause

All 23 NMOS units hang on NB. Their gates grew from 3 um^2 to 36 um^2 each, about 4.6 pF on NB, while the NB diode's gm follows IB, which is smallest at ss_1v14_0c (0.23 uA a unit). The NB pole fell to about 2 MHz there, below the loop's crossover. Three replica fingers had already tripled gm(MNR), and XMX's degeneration by XRX (54 kOhm, gm(XMX) * RX near 2 at tt) cut the crossover back, but XMX's gm also follows IB, so at ss_1v14_0c the degeneration does little.

## Fix

D's capacitor XMCD (now a PMOS gate capacitor to VDD) grew from 24 pF to about 70 pF (600 um x 10 um, 6000 um^2). The overshoot is then 3.4 % at ss_1v14_0c and under 0.2 % at the other four corners. Smaller units (6 um x 2 um) with 24 pF read 13.6 % at ss_1v14_0c and matched worse.
