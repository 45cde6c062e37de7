# Recovery from an input held at a rail

With INP held at VDD, OUT clips near VDD, GP falls to about 0.15 V and GN near VSS, so MNO is off and the sink's FVF loop loses its shunt path: SN collapses, the follower XMFN pulls YN down and the inverter drives ZN to VDD. With INP held at 0 V the source's loop does the same with ZP at VSS. The loops then slew back through their Miller capacitors with currents of one IB/8 unit, and the step back to mid-supply took 425 to 1055 ns to settle within 1 mV (rows rail_recovery_low and rail_recovery_high, at most 300 ns).

Figures below are from the rail bench, or the same stimulus in a probe deck, at the five corners on the schematic (`signoff sim signoff/jonbuf.toml rail --schematic`).

| Change | From 0 V, worst | From VDD, worst |
|---|---|---|
| as landed (tt_1v20_27c) | 1055 ns | 624 ns |
| ZP and ZN clamps, XMKP (NMOS from VDD, gate PQ) and XMKN (PMOS to VSS, gate GS, 12 um) | 199 ns (tt) | 323 ns (ss_1v14_105c) |
| Miller capacitors of the FVF loops cut to 0.5 pF and 0.36 pF | 189 ns | 294 ns |
| second shunts in parallel with XMCP and XMCN, 1/600 of their size | 438 ns | 568 ns, taken back |
| follower bias doubled (two units) | 195 ns | 328 ns, and the FVF loops overshot 58 %, taken back |
| ZN clamp widened to 30 um and 60 um | | 295 ns, sink loop overshoot 22 to 41 %, taken back |
| YN held up by an NMOS from VDD with its gate on GNB | | 300 ns at ss_1v14_0c, taken back |
| CB cut to 0.5 pF | | 303 ns, taken back |
| summing cascodes 1 um long and twice as wide (doc/failures/systematic-offset.md) | 227 ns | 305 ns at ss_1v14_0c, 296 ns at tt |
| split Miller capacitor into DPB and DNB (doc/failures/miller-edge-starvation.md), leaves extracted | 177 ns (ss_1v14_105c) | 273 ns (ss_1v14_0c) |

## Cause

- The clamps keep ZP and ZN within about 0.1 V of their operating points, which removed most of the slew. A clamp cannot go on GP or GN itself: at tt_1v20_27c GN rests only about 70 mV above what the sink needs (SN plus XMCN's VDSsat), and any device that holds GN there leaks enough at the operating point to put a current imbalance into GP (1 uA reads as 1.8 mV at the input).
- What remains at VDD is a battery overshoot. When GP rises, XMCN, driven from a clamped ZN above its operating point, pulls more than IB from GN, GP - GN overshoots by up to 60 mV, and CB recharges through RB with a 54 ns time constant. At ss_1v14_0c the follower bias is 0.23 uA, so YN comes back in about 0.5 us.
- Longer and wider summing cascodes add capacitance at GP and in the mirror, and the recovery from VDD crept from 130 to 300 ns, while they cut the systematic offset.

The remaining cases sat within a few ns of the 300 ns limit, and rail_recovery_high stayed on the pending list after these attempts. The split Miller capacitor, made for the rising edge's ring, also shortened the return from VDD. We have not traced which part of the change did it. The sign-off run of that revision (`signoff run -j 6 signoff/jonbuf.toml`, leaves extracted) gives 273 ns at ss_1v14_0c and 175 to 232 ns elsewhere, so the row is met and has left the pending list, with 27 ns to spare at the slow cold corner. Its waveforms in that run still show the battery's recharge: on the step back from VDD, OUT passes its final value and turns back from 1.0 mV (ff_1v26_105c) to 5.3 mV (ss_1v14_0c) below it, then returns with the RB*CB time constant. The step back from 0 V passes by 0.2 mV at most. No row judges that excursion, and the settle bench's excursion rows cover the 0.5 V and top steps only.
