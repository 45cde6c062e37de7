# Open-loop gain lost at 105 C

The first full sign-off run (`signoff run signoff/jonbuf.toml`) gave dc_gain of 70.4 dB at tt_1v20_27c but 61.9 dB at ss_1v14_105c and 50.0 dB at ff_1v26_105c, against 65 dB. THD (-53.1 dB) and the three start-up rows failed at ff_1v26_105c with it.

## Cause

At 105 C the output devices need less gate drive, so GN falls to 0.38 V and VDD - GP to 0.32 V at ff_1v26_105c. The summing stage must fit a sink and a cascode under GN and a source and a cascode above GP, each about 0.15 to 0.3 V at that temperature. Both cascodes on the output side left saturation (MPC2 at -86 mV, MNC2 at -98 mV), and the strong-inversion cascode bias diodes raised the fold-device VDS as the cascode VGS fell.

## Attempt 1

- The summing branch was lowered from 64 uA to 40 uA (fold sources 50 um / 1 um), so the sinks carry 40 to 70 uA and their VDSsat falls. The battery devices were narrowed in proportion. With the switch compensation the branch no longer has to cover the N tail.
- Each cascode bias is now a one-finger replica of its cascode over a 21 to 25 kOhm rppd (XMPCR, XRPC, XMNCR, XRNC), so the fold VDS follows a resistor drop instead of a strong-inversion diode.
- The supply current at tt_1v20_27c fell from 517 uA to 459 uA, and the lower cascode gm cost 2 to 3 deg of phase margin. The nulling resistors went from 2 to 5 squares (about 1.3 kOhm), which gave the margin back with room to spare.

After the attempt, dc_gain is 74.5 dB at tt_1v20_27c, 66.3 dB at ss_1v14_105c and 58.2 dB at ff_1v26_105c, and THD is -56.4 dB at ff_1v26_105c, so only the fast hot corner still misses the gain and start-up rows. At that corner GN is 0.38 V and VDD - GP 0.32 V, which leaves 0.70 V for four devices whose VDSsat add up to about 0.75 V there. Closing it needs either less temperature drift of the output-stage gate voltages or fewer stacked devices in the summing stage, and that is left for the corner work.
