# Systematic offset above 0.5 mV at the input ends

The design target is a systematic offset (nominal devices, mismatch off) of at most 0.5 mV at each input level and corner. The rows offset_systematic_low, _mid and _high of signoff/jonbuf.toml hold the offset bench to it at every corner. The mid-supply row is met everywhere. At 0.2 V and at VDD - 0.2 V it is missed at the fast hot corner, and at 0.2 V also at three others. The first cut, with the conventional floating pair, had 0.79 mV at 0.2 V at ff_1v26_105c as well.

| Run | Input | tt_1v20_27c | ss_1v14_0c | ss_1v14_105c | ff_1v26_0c | ff_1v26_105c |
|---|---|---|---|---|---|---|
| first FVF version with stable loops | 0.2 V | 0.86 | 0.42 | 0.99 | 1.21 | 3.51 |
| first FVF version with stable loops | VDD - 0.2 V | 0.70 | 0.25 | 0.70 | 1.06 | 3.23 |
| now | 0.2 V | 0.53 | 0.35 | 0.63 | 0.51 | 1.07 |
| now | VDD - 0.2 V | 0.38 | 0.20 | 0.35 | 0.41 | 0.75 |

All figures are in mV, on the schematic. The first row pair is from ad-hoc operating-point decks of the first version (not kept). The second pair is from `signoff sim signoff/jonbuf.toml offset --schematic --samples 0` at the five corners.

## Cause

- At ff_1v26_105c the summing mirror's sinks (XMNS1, XMNS2) sit at VGS near 0.38 V with VDSsat near 0.28 V, and their cascode XMNC1, whose drain is the mirror gate XL, needs 0.15 V of VDS. Long NMOS devices have a threshold near 0.12 V at that corner, so no cascode bias fits both. XMNC1 sits 14 to 39 mV into triode, the two sinks see VDS 20 to 26 mV apart, and the mirror copies 0.8 uA wrong. An injected 1 uA at GP moves the offset by 1.8 mV.
- The battery's IB copies sit under NMOS cascode units whose drains range from 0.3 V to 1.0 V. Their DIBL spreads the copies' VDS by about 50 mV at ff_1v26_105c, where the bottoms run within 10 to 60 mV of saturation, and the source and the sink differ by about 5 % of IB.
- At 0.2 V the loop gain falls to 63 to 71 dB while the output sinks 200 uA, which adds about 0.3 mV of static error at ff_1v26_105c.

## Attempts

1. The N tail mirror (XMNM, XMNT, XMNK) went from 0.5 um to 1 um (doc/failures/tail-mirror-dibl.md). The offset at VDD - 0.2 V at ff_1v26_105c fell from 1.07 mV to 0.75 mV, and at 0.2 V it stayed at 1.08 mV.
2. The NMOS IB copies moved from a 0.12 V resistor hold to VDS = VGS (XMGI, XMGB, XMGS, with NB a plain diode; doc/failures/battery-copy-matching.md). The offset at 0.2 V fell from 0.64 mV to 0.51 mV at ff_1v26_0c and from 0.57 mV to 0.52 mV at tt_1v20_27c, and stayed at 1.08 mV at ff_1v26_105c.
3. The NMOS cascode units were doubled in length (4 um / 2 um) to cut their DIBL. The offset at 0.2 V rose to 1.17 mV at ff_1v26_105c and to 0.56 mV at tt_1v20_27c, because the longer units have a lower threshold. The change was taken back.

A fourth change, long inverting devices in the FVF loops, made the loops unstable and was taken back (doc/failures/fvf-loop-relaxation.md).

## What would close it

The mirror needs its gate lifted above its cascode's drain. An NMOS follower from XL to the sink gates does that, but it must carry about 20 uA to keep the mirror pole (now 82 MHz, 4.2 times the UGF at tt_1v20_27c) where it is, which takes the supply current at tt_1v20_27c from about 538 uA to 558 uA against the 560 uA budget. This is left for the next revision of the summing stage. The two rows stay on the pending list with their best figures.

## Second revision, with the output-stage repairs

The output-stage repairs (three-finger replicas, larger IB units, recycled tail-switch current) left the offset at 0.70, 0.49 and 0.51 mV at tt_1v20_27c and 1.52, 0.85 and 0.96 mV at ff_1v26_105c (0.2 V, mid-supply and VDD - 0.2 V, schematic). The mid-supply row was then missed at three corners too. Each attempt below is `signoff sim signoff/jonbuf.toml offset --samples 0 --schematic` at the five corners.

| Attempt | tt_1v20_27c | ff_1v26_105c | Kept |
|---|---|---|---|
| 4. A resistor (2.6 kOhm) between XMPC1's drain and XL, lifting the PMOS cascode's drain towards GP's level | 0.67, 0.45, 0.44 | 1.48, 0.81, 0.88 | no |
| 5. Summing cascodes 1 um long and twice as wide (XMNC 192 um, XMPC 136 um) | 0.55, 0.35, 0.35 | 1.23, 0.47, 0.52 | as part of 7 |
| 6. Summing mirror units 6 um x 3 um instead of 12 um x 3 um, so that XL, the mirror gate and XMNC1's drain, sits higher above DPA | 0.46, 0.29, 0.27 | 2.07, 1.36, 1.22 | no, the sinks leave saturation at ff_1v26_105c |
| 7. Both 5 and mirror units of 9 um x 3 um | 0.40, 0.24, 0.24 | 0.95, 0.30, 0.33 | yes |

A resistor in the mirror's own input branch can lift XMPC1's drain above XMNC1's (attempt 4), but not XMNC1's drain above the mirror gate, because the gate draws no current. The lift was therefore taken from the mirror itself: narrower units raise XL by their larger VGS, which gives XMNC1 its VDS back (it still sits 22 to 28 mV into triode at ff_1v26_105c). With attempt 7 every row is met at every corner except 0.2 V at ff_1v26_105c (0.95 mV), where the loop gain at 0.2 V is 64 dB with the output sinking 200 uA. The offset's mismatch sigma at tt_1v20_27c is 0.97, 0.90 and 1.01 mV (30 samples).

The rising edge of the rail-recovery bench from VDD got slower with attempt 7 (doc/failures/rail-recovery.md).

## Nominal offset against temperature

The trim nulls the offset at one temperature, so its drift between 0 and 105 C stays after trim. Nominal devices, schematic, attempt 7 (`signoff sim signoff/jonbuf.toml offset --corner tt_1v20_27c --at temp=0,27,105 --samples 0 --schematic`, and the four other sign-off corners):

| Process and supply | Temperature | 0.2 V | Mid-supply | VDD - 0.2 V |
|---|---|---|---|---|
| tt, 1.20 V | 0 C | 0.36 | 0.22 | 0.22 |
| tt, 1.20 V | 27 C | 0.40 | 0.24 | 0.24 |
| tt, 1.20 V | 105 C | 0.69 | 0.33 | 0.32 |
| ss, 1.14 V, worst-case passives | 0 C | 0.22 | 0.12 | 0.10 |
| ss, 1.14 V, worst-case passives | 105 C | 0.42 | 0.21 | 0.16 |
| ff, 1.26 V, best-case passives | 0 C | 0.47 | 0.29 | 0.30 |
| ff, 1.26 V, best-case passives | 105 C | 0.95 | 0.30 | 0.33 |

All figures in mV. From 27 C to 105 C the offset at 0.2 V rises by 0.29 mV at tt and by up to 0.48 mV at ff, the drift a 27 C trim cannot follow.
