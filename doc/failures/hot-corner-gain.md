# Open-loop gain lost at 105 C

The first full sign-off run (`signoff run signoff/jonbuf.toml`) gave dc_gain of 70.4 dB at tt_1v20_27c but 61.9 dB at ss_1v14_105c and 50.0 dB at ff_1v26_105c, against 65 dB. THD (-53.1 dB) and the three start-up rows failed at ff_1v26_105c with it.

## Cause

At 105 C the output devices need less gate drive, so GN falls to 0.38 V and VDD - GP to 0.32 V at ff_1v26_105c. The summing stage must fit a sink and a cascode under GN and a source and a cascode above GP, each about 0.15 to 0.3 V at that temperature. Both cascodes on the output side left saturation (MPC2 at -86 mV, MNC2 at -98 mV), and the strong-inversion cascode bias diodes raised the fold-device VDS as the cascode VGS fell.

## Attempt 1

- The summing branch was lowered from 64 uA to 40 uA (fold sources 50 um / 1 um), so the sinks carry 40 to 70 uA and their VDSsat falls. The battery devices were narrowed in proportion. With the switch compensation the branch no longer has to cover the N tail.
- Each cascode bias is now a one-finger replica of its cascode over a 21 to 25 kOhm rppd (XMPCR, XRPC, XMNCR, XRNC), so the fold VDS follows a resistor drop instead of a strong-inversion diode.
- The supply current at tt_1v20_27c fell from 517 uA to 459 uA, and the lower cascode gm cost 2 to 3 deg of phase margin, which took phase_margin_sense_line to 54.3 deg at ff_1v26_0c, under its 55 deg limit. The nulling resistors went from 2 to 5 squares (about 1.3 kOhm), which gave the margin back with room to spare.

After attempt 1, dc_gain was 74.5 dB at tt_1v20_27c, 66.3 dB at ss_1v14_105c and 58.2 dB at ff_1v26_105c, and THD -56.4 dB at ff_1v26_105c. Narrowing the battery devices to half the branch each brought Iq back to 270 uA and dc_gain at ff_1v26_105c to 61.5 dB.

## Attempt 2 (rejected)

The sinks were made 48 um / 2 um (gm/ID 12) and the fold sources 100 um / 1 um (gm/ID 16), both for a lower VDSsat. dc_gain reached 65.4 dB at ff_1v26_105c, but the sinks' VGS fell so far that the mirror's left cascode XMNC1 left saturation at every corner. The systematic offset rose to 0.6 to 0.8 mV at tt_1v20_27c and 2 mV at ff_1v26_105c, the start-up rows then failed at ss_1v14_105c as well, and PSRR fell from 89 dB to 65 dB. The sinks went back to 24 um / 3 um.

## Attempt 3

The wide fold sources of attempt 2 were kept with the strong-inversion sinks, the sink cascodes were doubled to 96 um (gm/ID 23), and the fold-source VSD was lowered to about 0.2 V (XRPC 15 kOhm). dc_gain is now 65.1 dB at ff_1v26_105c and at least 68.6 dB at the other corners (`signoff run signoff/jonbuf.toml`). The margin at ff_1v26_105c is thin, and the corner work should widen it.

The start-up rows still failed at ff_1v26_105c after this attempt, for the static error at VDD - 0.2 V (doc/failures/mirror-window-high-input.md).

With the FVF battery, MPO is short and narrow and VDD - GP is near 0.4 V at ff_1v26_105c, so dc_gain there is 70.5 dB with every block extracted, and the worst corner is ss_1v14_105c at 69.5 dB (`signoff run -j 6 signoff/jonbuf.toml`).
