# Battery source and sink carrying unequal currents

Any difference between the IB source into GP and the IB sink out of GN flows into GP, where 1 uA reads as 1.8 mV at the input (an injected 1 uA moved OUT - INP by 1.71 to 1.79 mV at ff_1v26_105c). Three faults showed up on the way.

## Follower share

In the super-cascode the follower takes its bias from the held node, so the shunt device passes the bottom device's current less the follower's. In the first version the replica's copies passed their whole current, so the battery carried 12 % less than the replica. The battery value came out 33 mV short, Iq 25 % high (392 uA) and the offset 0.57 mV. Each battery copy now has nine IB/8 units, and each follower is biased by one unit of the other polarity (XMBP1, XMBN1) under a cascode unit of its own, so the battery and the replica carry the same current.

## Hold levels

A hold of 0.12 V made by a resistor, and a low-voltage cascode diode for NB, left the NMOS copies between 0.13 V and 0.21 V of VDS at ff_1v26_105c. There the units' threshold is near 0.15 V, so NB's own cascode (XMYC) sat at 32 mV of VDS, and the bottoms sat within 10 to 60 mV of their VDSsat, where the current follows VDS. The source and the sink then differed by 0.64 uA. NB is now a plain diode, and GNB is one cascode unit above GS, the VGS of one unit at one unit's current (XMGI, XMGB, XMGS). Every NMOS copy sits at VDS = VGS, which the cold corner can afford because the units run in weak inversion.

## What is left

The NMOS cascode units still see drain voltages from 0.3 V (YN) to 1.0 V (PQ), and their DIBL spreads the bottoms' VDS over about 50 mV at ff_1v26_105c, where the source and the sink still differ by about 5 %. Doubling the cascode units' length (4 um / 2 um) made it worse (1.17 mV against 1.08 mV of offset at 0.2 V), because the longer units have a lower threshold, and it was taken back. This is part of the systematic offset that stays open (doc/failures/systematic-offset.md).
