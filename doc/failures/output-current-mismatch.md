# Output-stage current under mismatch

The output devices carry 27 Iref at zero load because the replica MPR, MNR sets the battery IB * RB. With single-finger replicas, 30 mismatch samples at tt_1v20_27c gave a sigma of 7.4 % (231 to 299 uA), so the 15 % window was about two sigma. The project row output_stage_current_mismatch asks for 3 sigma within 15 %.

All figures below are `signoff sim signoff/jonbuf.toml iqout --corner tt_1v20_27c --schematic --samples 30 -j 6` on the schematic, with the same fixed seeds.

| Change | Sigma of the output-stage current |
|---|---|
| single-finger replicas, 3 um x 1 um NMOS IB units (as landed) | 7.38 % |
| three-finger replicas at 3 Iref, nothing else | 7.6 % |
| NMOS IB units 12 um x 1 um | 6.4 % |
| NMOS IB units 8 um x 2 um | 5.56 % |
| NMOS IB units 3 um x 3 um | 5.58 % |
| NMOS IB units 12 um x 3 um | 4.62 % |

## Cause

Three replica fingers cut MNR's VGS spread from 6.2 mV to 3.6 mV, which is worth about 2.3 % of the current, but the sigma did not move. The battery's value is IB * RB, and IB is the replica's copy through RR (four NB units) mirrored into the battery's sink (nine NB units less the follower's share). The NMOS units ran at 0.69 uA in 3 um x 1 um, deep in weak inversion, where a unit's current spreads by gm/ID * sigma(VT), about 25 * 2.25 mV = 5.6 %. The copy ratio then spreads by about 3.4 %, the battery by about 10 mV, and the output current by about 6.5 %.

## Fix

The 23 NMOS IB units (XMY, XMRN, XMRQ, XMSN, XMBP1, XMGS) are 12 um x 3 um. Their VGS fell, which also gave the sink's FVF more room at the fast hot corner (XMCN 64 mV over VDSsat there). The larger gates put the NB pole near the replica loop's crossover, see doc/failures/replica-loop-nb-pole.md.

Units of different width must not be mixed. A first try that widened only the commented units left 3 um and 12 um units on NB together, and the output current rose by 75 %: at VGS = VDS = 0.22 V and tt, a 3 um x 1 um unit carries 0.48 uA and a 6 um unit 1.32 uA, 2.8 times, because the narrow device sits higher in threshold.
