# Miller current of a rising edge against XMNC2

With the Miller capacitor on DPB, the Miller current of a rising output edge enters DPB, and XMNC2, which carries GP's pull-down, keeps only its 40 uA less that current. In a 0.5 V step from VDD - 0.7 V to VDD - 0.2 V, where the N pair has the tail, OUT slews at up to 20 V/us, the Miller current reaches 50 to 116 uA, XMNC2 falls to 0.16 uA at tt_1v20_27c and 0.33 uA at ff_1v26_0c, DPB rises by 0.18 V and OUT overshoots by 40 mV and rings near 70 MHz before it settles. Settling to 1 mV still takes 80 to 110 ns at the five corners.

All figures are from a probe deck of that step on the schematic, run through `signoff sim` at the five corners.

## Attempts

1. The GP branch carried the whole N tail at the top of the range, by returning both switch-compensation halves to the fold nodes (XMPJ into DNA and DNB). XMNC2's least current rose to 1 to 11 uA, except at ff_1v26_0c (0.3 uA), the gain at VDD - 0.2 V fell by 5 to 8 dB, and the systematic offset there rose to 2.6 mV at ff_1v26_105c. Taken back.
2. A capacitor from GP to VDD (1 pF and 1.9 pF), to slow GP's release. The overshoot grew to 9 to 34 mV and the phase margin with the sense line fell to 49 deg at ff_1v26_0c. Taken back.
3. Part of the Miller capacitance (0.5 to 1.4 pF) from OUT to GP. XMNC2 kept 2.7 to 14 uA, but the phase margin with the sense line fell to 49 deg at ff_1v26_0c and the PSRR at 10 MHz to 19 dB. Taken back.

## Cause

With cascoded compensation the slew rate is no longer set by a current into the Miller capacitor, since MPO drives OUT directly and GP is a fast node. Any standing current in XMNC2 that the supply budget allows is below the Miller current of a fast edge, and a floor device that conducts only while DPB rises sits within 0.1 to 0.2 V of DPB's operating point, where it leaks into DPB and moves the offset.

The edge settles within its row, so no row fails, and the starved interval stays listed on the pending list as an open item.
