# Slow rising step after the sink compensation

With the first sizing of the sink compensation (XMPK and XMPJ mirrors 80 um / 2 um), settling_rise grew from 102 ns to 151 ns at tt_1v20_27c and to 182 ns at ss_1v14_105c, while settling_fall stayed near 100 ns.

## Cause

The rising step crosses the tail hand-over, so the switch current and with it the four compensation currents change during the step. Five 2 um long PMOS gates put about 5 pF on ISW, which the reference diode at a quarter of the N tail charges with a time constant of about 25 ns. The compensation currents lagged the pairs and left a slow tail in the output.

## Fix

The compensation mirrors and their reference are 1 um long (40 um and 20 um wide), which cuts the ISW capacitance by four. settling_rise is back to 102 ns at tt_1v20_27c and 130 ns at ss_1v14_105c. The shorter devices raise their offset share at VDD - 0.2 V, which the offset budget carries.
