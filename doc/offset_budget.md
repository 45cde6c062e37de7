# Offset error budget

jonbuf is untrimmed, so every offset below is before trim. The specification allows an input offset sigma of 3 mV at inputs of 0.2 V, mid-supply and VDD - 0.2 V. We budget 1.2 mV (root sum square) so that the mismatch run at the typical corner keeps a wide margin, and a systematic offset of 0.5 mV with nominal devices.

## Mismatch constants

The kit draws one threshold shift and one current-factor shift per device instance (sg13g2_moslv_mismatch.lib, used by the mos_tt_mismatch section).

| Device | sigma(VT) | sigma(beta)/beta |
|---|---|---|
| sg13_lv_nmos | 3.9 mV um / sqrt(WL) | 0.5 % um / sqrt(WL) |
| sg13_lv_pmos | 2.2 mV um / sqrt(WL) | 0.33 % um / sqrt(WL) |

A fold or mirror device whose threshold is off by dVT adds a current error gm_s dVT to the summing node. It reaches the input divided by the input transconductance gm1, so it is input-referred as dVT gm_s / gm1. A pair of such devices contributes sqrt(2) sigma(VT) gm_s / gm1. The current-factor term of a device carrying I is sqrt(2) sigma(beta)/beta I / gm1.

## Allocation

| Contributor | Budget (mV) |
|---|---|
| Active input pair | 0.8 |
| NMOS fold sinks (the summing mirror) | 0.6 |
| PMOS fold sources and switch compensation sources | 0.6 |
| Cascodes, tail switch, output stage | 0.3 |
| Total, root sum square | 1.2 |
| Systematic, nominal devices | 0.5 |

The allocation fixes the areas before the inversion level is chosen. The input pairs run in weak inversion, where only the threshold term matters. The fold devices run at gm/ID 8 to 12, where gm_s / gm1 stays near 1, so each needs a threshold sigma near 0.4 mV.

## Devices and their share

The gm values come from the operating point of the schematic at tt_1v20_27c with nominal devices, at each input level (`python3 scripts/review.py op --corner tt_1v20_27c --vin V`). The input-referred sigma of each contributor is computed from them and from the constants above.

| Device | W/L (um) | WL (um2) | sigma(VT), pair (mV) |
|---|---|---|---|
| P pair XMP1, XMP2 | 100 / 0.5 | 50 | 0.44 |
| N pair XMN1, XMN2 | 56 / 1 | 56 | 0.74 |
| Sinks XMNS1, XMNS2 | 24 / 3 | 72 | 0.65 |
| Fold sources XMPS1, XMPS2 | 100 / 1 | 100 | 0.31 |
| Compensation XMPK1, XMPK2 | 40 / 2 | 80 | 0.35 |

| Input level | 0.2 V | 0.6 V | 1.0 V |
|---|---|---|---|
| gm, P pair device (mS) | 0.627 | 0.574 | 0.000 |
| gm, N pair device (mS) | 0.000 | 0.089 | 0.752 |
| gm1 (mS) | 0.627 | 0.663 | 0.752 |
| gm, sink (mS) | 0.581 | 0.573 | 0.421 |
| gm, fold source (mS) | 0.612 | 0.612 | 0.612 |
| gm, compensation source (mS) | 0.001 | 0.087 | 0.283 |
| Input pair (mV) | 0.44 | 0.39 | 0.74 |
| Sinks (mV) | 0.60 | 0.56 | 0.36 |
| Fold sources (mV) | 0.30 | 0.29 | 0.25 |
| Compensation sources (mV) | 0.00 | 0.05 | 0.13 |
| Current factors, all (mV) | 0.10 | 0.09 | 0.06 |
| Cascodes, switch, output stage (mV) | 0.10 | 0.10 | 0.10 |
| Total, root sum square (mV) | 0.82 | 0.76 | 0.88 |

At mid-supply the two pairs share the input, so their thresholds are weighted by their gm. The sinks reach their 0.6 mV share at 0.2 V, where they carry the most current (70 uA), and the total stays under 1.2 mV at every level. The last row is an estimate: a cascode's error is divided by its intrinsic gain (20 to 100), and an output-stage offset by the first-stage gain (about 55 dB).

## Systematic offset

With nominal devices the offset is 0.36 mV at 0.2 V, 0.24 mV at mid-supply and 0.63 mV at 1.0 V (the same operating points, doc/review/op_tt_1v20_27c_*.md). It exceeds the 0.5 mV target at 1.0 V, where the sinks carry only the 40 uA branch and the left cascode XMNC1 of the mirror is out of saturation. The likely source is the unequal drain voltages of the two PMOS cascodes (XL near 0.42 V, GP near 0.8 V), which no run has isolated yet.

## Against the mismatch run

The offset bench on the schematic at tt_1v20_27c gives these sigmas. The 30-sample run is the one that `signoff run signoff/jonbuf.toml` judges, and the 300-sample run is `make offset300`. Both use fixed seeds.

| Input level | Budget estimate (mV) | 30 samples (mV) | 300 samples (mV) | Limit (mV) |
|---|---|---|---|---|
| 0.2 V | 0.82 | 0.91 | 0.83 | 3 |
| Mid-supply | 0.76 | 0.83 | 0.77 | 3 |
| VDD - 0.2 V | 0.88 | 0.96 | 0.92 | 3 |

The 300-sample sigmas lie within 5 % of the estimate, and every level is inside the 1.2 mV budget. The extremes of the 300 samples are -2.0 mV and +3.3 mV.
