# Mirror cascode in triode

In the first summing stage the left NMOS cascode XMNC1 had only 14 mV between its VDS and VDSsat (tt_1v20_27c, mid-supply), so the low-voltage cascode mirror was close to losing its output resistance.

## Cause

The mirror sinks were 4 um long, where the NMOS threshold is near 0.18 V. Their gate, which is the drain of XMNC1, sat at 0.33 V, less than the sink VDS (0.25 V) plus the cascode's VDSsat (0.13 V).

## Fix

The sinks were shortened to 3 um at a lower W/L (24 um / 3 um, gm/ID near 8), which raises their VGS, and the cascodes were widened to 48 um (gm/ID 20) for a lower VDSsat. The cascode bias diode was resized so that the sinks and the cascode share the margin (29 mV and 47 mV at mid-supply). This margin is still below the 50 mV target and is listed with the headroom results of the design review.
