# FVF super-cascode relaxing at the slow cold corner

Once the replica loop was stable, the same start-up transient at ss_1v14_0c with the input at 0.2 V still wandered by about 2.5 mV with a period near 48 us. D and NB were steady. SP, the node held by the IB source's FVF super-cascode, swung from 0.76 V to 1.0 V and ZP from 0.24 V to 0.57 V.

## Cause

Each super-cascode loop runs through two high-impedance nodes, the follower's drain (YP, YN) and the shunt device's gate (ZP, ZN). At ss_1v14_0c the battery current is near 2 uA, so the follower carries about 0.3 uA and both nodes have poles of a few hundred kHz with a large loop gain between them.

## Fix

A 0.5 pF MIM from the follower's drain to the shunt device's gate (XCFP, XCFN) splits the two poles and makes the follower's drain dominant. The start-up transient then settles with OUT - INP at 0.42 mV, the value of a DC sweep at that input. The rows source_fvf_step and sink_fvf_step (loops bench, a 20 nA step added to each follower's bias) show both loops at every corner. The run with XCFP cut to 40 fF and XMCD to 3.6 pF read 24 % overshoot for the source loop at tt_1v20_27c.

## Rejected change

Long inverting devices (XMIP 1 um / 2 um, XMIN 0.5 um / 2 um) were tried to lift YP and YN clear of the followers' saturation voltage, because the review runs show XMFN 29 to 114 mV into triode. The three loop rows then read 2,700 to 16,000 % overshoot, and the systematic offset at ff_1v26_105c rose from 1.07 mV to 1.78 mV, so the change was taken back. The followers work in triode at the fast hot corner with less loop gain, and their held nodes stay within 25 mV of the bias that sets them.

## With the block extracted

The first all-extracted sign-off run read 14.5 % overshoot for source_fvf_step at ff_1v26_105c, against 1.6 % on the schematic: the drawn block adds wiring capacitance on ZP and SP. XCFP grew from 0.5 pF to 1 pF (26 um square), and the row reads 2.0 % there (`signoff run -j 6 signoff/jonbuf.toml`).
