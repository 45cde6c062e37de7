# N tail copying 57 % high at the fast hot corner

With the input at VDD - 0.2 V at ff_1v26_105c, the N tail XMNT carried 85 uA while its mirror diode XMNM carried 54 uA. The quarter copy XMNK followed at 23 uA. The compensation sources into the fold and sink nodes (XMPK1/2, XMPJ1/2) then carried 43 and 48 uA against about 30 uA each, and the sinks 90 uA, which pushed the mirror and its cascode out of saturation. The systematic offset there was 1.07 mV.

## Cause

The tail mirror used 0.5 um devices. XMNM sits at VDS = VGS, near 0.18 V in weak inversion at 105 C, while XMNT and XMNK sit near 0.8 V, and the drain-induced barrier lowering of a 0.5 um NMOS at 105 C adds more than half the current over that difference.

## Fix

XMNM, XMNT and XMNK are 1 um long, four units of 25 um / 1 um each for XMNM and XMNT and one for XMNK, with the same density. The offset at VDD - 0.2 V at ff_1v26_105c fell to 0.75 mV. The drawn block follows the new units.
