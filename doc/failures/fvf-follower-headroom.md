# Headroom of the sink's FVF follower

XMFN, the follower that holds SN in the sink's FVF super-cascode, sat in triode at every corner (61 mV under VDSsat at tt_1v20_27c), because its drain YN is the gate of the inverter XMIN, whose VGS at 2.4 uA (2 um x 0.5 um) was barely above SN.

Figures are from `signoff sim signoff/jonbuf.toml review_op --schematic` (XMFN's VDS - VDSsat) and the loops bench (sink step overshoot, row sink_fvf_step at most 10 %), with the units of the time.

| XMIN | XMFN margin, ss_1v14_0c | XMFN margin, ff_1v26_105c | Sink overshoot, ff_1v26_0c |
|---|---|---|---|
| 2 um x 0.5 um (as landed) | -61 mV at tt | | 0 % |
| 1 um x 2 um | +15 mV | | 24 % with 0.25 pF, 9.5 % with 0.5 pF |
| 2 um x 1 um | -33 mV | | 1.2 % |
| 0.5 um x 0.3 um | +77 mV | -45 mV | 3.1 % |
| 2 um x 0.5 um over a diode of the same size | | | 10 to 18 %, and the bias's cascode left saturation at ss_1v14_0c |

A longer XMIN lowers its threshold in this process and slows the loop's second pole, so the sink loop rang. The short, narrow XMIN raises YN by its higher threshold and keeps the loop fast. With the 12 um x 3 um IB units of doc/failures/output-current-mismatch.md, SN itself fell, and XMFN now has 153 mV at ss_1v14_0c, 103 mV at tt_1v20_27c and 24 mV at ff_1v26_105c.
