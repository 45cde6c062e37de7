# Offset error budget

jonbuf is untrimmed, so every offset below is before trim. The specification allows an input offset sigma of 3 mV at inputs of 0.2 V, mid-supply and VDD - 0.2 V. We budget 1.3 mV (root sum square) so that the mismatch run at the typical corner keeps a wide margin, and a systematic offset of 0.5 mV with nominal devices.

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
| NMOS fold sinks (the summing mirror) and their compensation sources | 0.6 |
| PMOS fold sources and their compensation sources | 0.6 |
| Cascodes, tail switch, output stage | 0.3 |
| Battery's IB source and sink (their difference flows into GP) | 0.6 |
| Total, root sum square | 1.3 |
| Systematic, nominal devices | 0.5 |

The allocation fixes the areas before the inversion level is chosen. The input pairs run in weak inversion, where only the threshold term matters. The fold devices run at gm/ID 8 to 12, where gm_s / gm1 stays near 1, so each needs a threshold sigma near 0.4 mV.

## Devices and their share

The gm values come from the operating point of the schematic at tt_1v20_27c with nominal devices, at each input level (`signoff sim signoff/jonbuf.toml review_op --corner tt_1v20_27c --at level=0,0.5,1 --schematic`). The input-referred sigma of each contributor is computed from them and from the constants above.

| Device | W/L (um) | WL (um2) | sigma(VT), pair (mV) |
|---|---|---|---|
| P pair XMP1, XMP2 | 100 / 0.5 | 50 | 0.44 |
| N pair XMN1, XMN2 | 56 / 1 | 56 | 0.74 |
| Sinks XMNS1, XMNS2 | 18 / 3 | 54 | 0.75 |
| Fold sources XMPS1, XMPS2 | 100 / 1 | 100 | 0.31 |
| Compensation XMPK1, XMPK2 | 100 / 1 | 100 | 0.31 |
| Compensation XMPJ1, XMPJ2 | 20 / 1 | 20 | 0.70 |
| Tail switch XMSWA, XMSWB | 40 / 0.5 | 20 | 0.70 |

| Input level | 0.2 V | 0.6 V | 1.0 V |
|---|---|---|---|
| gm1 (mS) | 0.622 | 0.661 | 0.751 |
| Input pair (mV) | 0.44 | 0.39 | 0.74 |
| Sinks (mV) | 0.62 | 0.58 | 0.51 |
| Fold sources (mV) | 0.31 | 0.29 | 0.25 |
| Compensation XMPK1, XMPK2 (mV) | 0.00 | 0.05 | 0.24 |
| Compensation XMPJ1, XMPJ2 (mV) | 0.00 | 0.03 | 0.12 |
| Tail switch XMSWA, XMSWB (mV) | 0.00 | 0.05 | 0.36 |
| Battery source and sink (mV) | 0.13 | 0.13 | 0.13 |
| Current factors, all (mV) | 0.10 | 0.10 | 0.11 |
| Cascodes, switch, output stage (mV) | 0.10 | 0.10 | 0.10 |
| Total, root sum square (mV) | 0.84 | 0.78 | 1.05 |

At mid-supply the two pairs share the input, so their thresholds are weighted by their gm. The compensation sources and the tail switch's two halves only matter where the N pair carries the tail: XMSWA and XMSWB hand four fifths of the stolen tail straight to the sink nodes, so their mismatch reads as a sink mismatch, and at 1.0 V the sinks, XMPJ1, XMPJ2 and the switch come to 0.64 mV, just over their 0.6 mV share. The total stays under 1.1 mV at every level. The last row is an estimate: a cascode's error is divided by its intrinsic gain (20 to 100), and an output-stage offset by the first-stage gain (about 55 dB).

## Battery source and sink

Any difference between the IB source into GP and the IB sink out of GN flows into GP, where 1 uA reads as 1.8 mV at the input (an injected 1 uA moved the offset by 1.71 to 1.79 mV at ff_1v26_105c). The sink XMSN takes its gate from NB and the source XMSP from PQ, the diode of the NB copy XMRQ, so the difference comes from four devices in weak inversion. XMSN (9 NMOS units of 12 um x 3 um, 324 um2) has sigma(VT) = 0.22 mV, XMRQ (4 units, 144 um2) 0.33 mV, XMRQB (4 PMOS units, 40 um2) 0.35 mV and XMSP (9 PMOS units, 90 um2) 0.23 mV. At gm/ID near 19 for the NMOS units and 25 for the PMOS units their current errors add to about 1.3 % of IB (about 5.5 uA at tt_1v20_27c), 0.07 uA, which is 0.13 mV at the input. The followers' bias units add less than 0.05 mV.

## Systematic offset

With nominal devices and every block extracted, the offset at tt_1v20_27c is 0.39 mV at 0.2 V, 0.23 mV at mid-supply and 0.23 mV at 1.0 V (offset_systematic rows of `signoff run -j 6 signoff/jonbuf.toml`). At 0.2 V it misses the 0.5 mV target at the fast hot corner (doc/failures/systematic-offset.md).

The contributors' shares, their root sum square and the 300-sample mismatch run at each input level are summed up in the datasheet (doc/datasheet.md, Offset error budget).
