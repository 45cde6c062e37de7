# jonbuf datasheet

jonbuf is a rail-to-rail class-AB unity-gain buffer in the 1.2 V core devices of IHP SG13G2. It drives the sense line and sampling capacitor of a processor's voltage and droop monitor, a load of 2 kOhm to mid-supply in parallel with 20 pF, from a 1 kOhm source. Two weak-inversion input pairs with a tail switch feed a folded-cascode summing stage, and a push-pull output stage is biased by a servoed floating battery, which sets the output devices' current to 270 uA (27 times the reference) across supply, process and temperature. The battery is, in the terms of the doctoral thesis on low-voltage, low-power analog cells with floating batteries and the flipped voltage follower (sections 2.3 and 2.4), a voltage-controlled floating source whose value the replica loop programs from the supply, process and temperature, held against the signal by its capacitor; its value does not follow the output signal. The Miller capacitor returns its current into the summing stage's cascode, which keeps the supply out of the output at high frequencies. The input offset is untrimmed.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.14 to 1.26 V |
| VSS | supply | ground and substrate |
| IBIAS | input | 10 uA sourced into the pin, sunk by an NMOS diode |
| INP | input | signal input, 0 V to VDD |
| INN | input | feedback input, tied to OUT, or to the far end of a sense line of at most 150 Ohm |
| OUT | output | 2 kOhm to mid-supply in parallel with 20 pF |

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 1.14 to 1.26 V |
| Junction temperature | 0 to 105 C |
| Load | 2 kOhm to mid-supply in parallel with 20 pF |
| Source impedance | 1 kOhm |
| Bias current into IBIAS | 10 uA |

Every figure below holds under these conditions unless its row says otherwise. The sign-off corners are tt_1v20_27c, ss_1v14_0c, ss_1v14_105c, ff_1v26_0c and ff_1v26_105c, with worst-case passives at the slow corners and best-case passives at the fast ones (signoff/jonbuf.limits.toml).

## Specification and results

The rows are those of signoff/jonbuf.limits.toml and the project's own rows in signoff/jonbuf.toml. Every figure comes from one sign-off run, `signoff run -j 6 signoff/jonbuf.toml`, on the committed tree, as listed in the README's Results. The run ends in SIGNOFF OPEN, with every failing row on signoff/pending. In that run the five drawn leaf blocks are simulated from their extracted layouts (devices and wiring capacitance) and the top cell from its schematic with estimated wire loads between the blocks, so every figure is marked extracted, except model_ugf_agreement, which sets the model against the extracted transistors. The worst value is over the five corners, and a row that the specification sets at the typical corner has none. Offset sigmas are over 30 fixed-seed mismatch samples at tt_1v20_27c.

| Row | Limit | tt_1v20_27c | Worst | Where | From | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 65 dB | 77.8 dB | 72.7 dB | ss_1v14_105c | extracted | met |
| unity_gain_frequency | at least 8 MHz | 16.3 MHz | 11.7 MHz | ss_1v14_105c | extracted | met |
| phase_margin | at least 55 deg | 80.0 deg | 76.5 deg | ff_1v26_105c | extracted | met |
| offset_sigma_low | at most 3 mV | 1.04 mV | | | extracted | met |
| offset_sigma_mid | at most 3 mV | 0.97 mV | | | extracted | met |
| offset_sigma_high | at most 3 mV | 1.11 mV | | | extracted | met |
| thd | at most -55 dB | -69.3 dB | -68.3 dB | ff_1v26_105c | extracted | met |
| settling_rise | at most 300 ns | 146 ns | 164 ns | ss_1v14_105c | extracted | met |
| settling_fall | at most 300 ns | 82 ns | 105 ns | ss_1v14_105c | extracted | met |
| quiescent_current | at most 600 uA | 545 uA | | | extracted | met |
| model_ugf_agreement | at most 15 % | 2.2 % | 5.0 % | ss_1v14_105c | model against extracted | met |
| tracking_typical | at most 5 mV | 0.39 mV | | | extracted | met |
| tracking | at most 5 mV | 0.39 mV | 0.85 mV | ff_1v26_105c | extracted | met |
| start_up | at most 5 us | 0.44 us | 0.69 us | ss_1v14_0c | extracted | met |
| psrr (stretch) | at least 50 dB | 63.2 dB | | | extracted | met |
| trim register rows (7) | | | | |  | not built, pending |
| start_up_slow_supply (project) | at most 5 us | 0 us | 0 us | | extracted | met |
| start_up_late_bias (project) | at most 5 us | 1.03 us | 1.17 us | ss_1v14_0c | extracted | met |
| phase_margin_sense_line (project) | at least 55 deg | 65.9 deg | 59.8 deg | ff_1v26_0c | extracted | met |
| output_stage_current (project) | within 15 % of 270 uA | -2.8 % and +3.2 % at 1.14 and 1.26 V | -7.9 % to +10.5 % | ss_1v14_0c at 1.14 V, ff_1v26_105c at 1.26 V | extracted | met |
| output_stage_current_mismatch (project) | 3 sigma within 15 % | mean and 3 sigma from -9.5 % to +10.2 % | | | extracted | met |
| replica_loop_step (project) | overshoot at most 10 % | 0.0 % | 4.7 % | ss_1v14_0c | extracted | met |
| source_fvf_step (project) | overshoot at most 10 % | 0.0 % | 3.3 % | ff_1v26_0c | extracted | met |
| sink_fvf_step (project) | overshoot at most 10 % | 0.4 % | 3.3 % | ff_1v26_0c | extracted | met |
| offset_systematic_low (project) | within 0.5 mV | 0.39 mV | 0.85 mV | ff_1v26_105c | extracted | missed, pending |
| offset_systematic_mid (project) | within 0.5 mV | 0.23 mV | 0.28 mV | ff_1v26_0c | extracted | met |
| offset_systematic_high (project) | within 0.5 mV | 0.23 mV | 0.29 mV | ff_1v26_0c | extracted | met |
| supply_step_up_move, _down_move (project) | at most 10 mV | 3.3 mV, 3.7 mV | 4.1 mV, 4.4 mV | ss_1v14_105c | extracted | met |
| supply_step_up_settling, _down_settling (project) | at most 300 ns | 14 ns, 16 ns | 77 ns, 106 ns | ss_1v14_0c, ss_1v14_105c | extracted | met |
| supply_step_mpo_current, _mno_current (project) | at least 135 uA | 194 uA, 192 uA | 171 uA, 168 uA | ss_1v14_0c | extracted | met |
| rail_recovery_low (project) | at most 300 ns | 261 ns | 261 ns | tt_1v20_27c | extracted | met |
| rail_recovery_high (project) | at most 300 ns | 255 ns | 317 ns | ss_1v14_0c | extracted | missed, pending |
| psrr_1mhz (project) | at least 30 dB | 37.9 dB | 35.6 dB | ss_1v14_105c | extracted | met |
| psrr_10mhz (project) | at least 10 dB | 27.5 dB | 24.8 dB | ss_1v14_105c | extracted | met |
| quiescent_current_high_input (project) | at most 600 uA | 639 uA | | | extracted | missed, pending |

A start-up figure of 0 us means that the output and the supply current were already in band when the supply ramp ended. Three project rows are missed and stay on signoff/pending with their best figures: the systematic offset at 0.2 V at the fast hot corner (doc/failures/systematic-offset.md), the recovery from an input held at VDD at the slow cold corner (doc/failures/rail-recovery.md) and the supply current with the input at VDD - 0.2 V (doc/failures/supply-current-top.md). The trim register's seven rows are not built yet. model_ugf_agreement compares the unity-gain frequency of the Verilog-A model, set by block benches on the extracted transistors at the same corner, with the extracted transistors' at mid-supply (doc/model.md).

## Curves

Every curve is at tt_1v20_27c with the five drawn leaf blocks extracted and the top cell from its schematic with estimated wire loads. Each is made by one `signoff sim` of a bench in benches/datasheet/, named under the curve, and `make datasheet` runs them all and writes the plots with scripts/plot_datasheet.py. The figures in the captions are the ones that the benches print, from ngspice's own meas, fourier, fft and noise analyses. The typical figures of the ac, thd, track, psrr and iq benches in the table above come out the same in these runs.

### Loop gain

![Loop gain at three input levels](plots/loop_gain.png)

Loop gain with the loop broken at INN, as in benches/ac.sp, for inputs of 0.2 V, mid-supply and VDD - 0.2 V. The DC loop gain is 73.2, 77.8 and 73.8 dB, the unity-gain frequency 16.3, 17.4 and 20.1 MHz and the phase margin 80.0, 81.2 and 88.6 deg at the three levels. The phase_margin row's 80.0 deg at this corner is that of 0.2 V. Extracted, `signoff sim signoff/jonbuf.toml datasheet_loop --corner tt_1v20_27c --out build/datasheet/datasheet_loop`.

### Step response

![Rising and falling 0.5 V steps](plots/step_response.png)

Rising and falling 0.5 V steps about mid-supply with 1 ns edges at the source, driven as in benches/settle.sp. The output's 10 % to 90 % time is 50.8 ns rising and 37.3 ns falling, and its overshoot 17.1 mV and 0.14 mV. The rising edge overshoots because its Miller current, which enters DPB, starves XMNC2 for some 20 ns near the top of the step (doc/failures/miller-edge-starvation.md). Settling to within 1 mV takes 146 ns rising and 82 ns falling (settling_rise and settling_fall above). Extracted, `signoff sim signoff/jonbuf.toml datasheet_step --corner tt_1v20_27c --out build/datasheet/datasheet_step`.

### Distortion

![Spectrum of the 0.8 Vpp 100 kHz sine](plots/thd_spectrum.png)

Spectrum of the output for a 0.8 Vpp 100 kHz sine at mid-supply, relative to the fundamental. It is ngspice's fft of the last four periods (40 to 80 us, 4096 points, no window), so every bin between the harmonics sits at the numerical floor below the plot. The second to fifth harmonics are at -70.7, -94.1, -78.2 and -90.9 dBc. ngspice's fourier of the last period, read by scripts/measure/thd.py as the thd row does, gives a THD of -69.3 dB. Extracted, `signoff sim signoff/jonbuf.toml datasheet_thd --corner tt_1v20_27c --out build/datasheet/datasheet_thd`.

### Tracking error

![OUT minus input across the input range](plots/tracking_error.png)

OUT minus the source voltage while the input ramps from 0.2 V to VDD - 0.2 V in 50 us, as in benches/track.sp. The largest error, 0.39 mV, is at 0.2 V before the ramp starts. The vertical drop at 0.2 V is the start of the ramp, where the output begins to lag the 16 mV/us input and the lag subtracts from the static error. The smallest error is 0.07 mV. Extracted, `signoff sim signoff/jonbuf.toml datasheet_track --corner tt_1v20_27c --out build/datasheet/datasheet_track`.

### Quiescent current

![Supply current against supply and temperature](plots/quiescent_current.png)

Supply current including the 10 uA bias current, input at mid-supply, averaged from 5 to 10 us of a transient, as in benches/iq.sp, because a failed operating point would fall back to a transient without an error. tt process throughout. Against supply at 27 C it runs from 536.0 uA at 1.14 V to 556.0 uA at 1.26 V, and against temperature at 1.2 V from 545.9 uA at 0 C through 544.9 uA at 55 C to 549.4 uA at 105 C. Extracted, `signoff sim signoff/jonbuf.toml datasheet_iq --corner tt_1v20_27c --at vdd=1.14,1.17,1.2,1.23,1.26 -j 2 --out build/datasheet/datasheet_iq_supply` and `signoff sim signoff/jonbuf.toml datasheet_iq --corner tt_1v20_27c --at temp=0,27,55,80,105 -j 2 --out build/datasheet/datasheet_iq_temp`.

### Supply rejection

![PSRR from 1 kHz to 100 MHz](plots/psrr.png)

PSRR from an AC source on VDD to OUT, input at mid-supply, as in benches/psrr.sp. It is 63.2 dB at 1 kHz, 56.3 dB at 100 kHz, 37.9 dB at 1 MHz and 27.5 dB at 10 MHz, and its lowest value in the sweep is 9.9 dB, near 80 MHz. Extracted, `signoff sim signoff/jonbuf.toml datasheet_psrr --corner tt_1v20_27c --out build/datasheet/datasheet_psrr`.

The dashed curve is the same buffer with the Miller capacitor returned to GP, as it was compensated before (benches/datasheet/psrr_gp.sp, extracted, `signoff sim signoff/jonbuf.toml datasheet_psrr_gp --corner tt_1v20_27c --out build/datasheet/datasheet_psrr_gp`). There it falls to 44.3 dB at 100 kHz, 27.1 dB at 1 MHz and 10.3 dB at 10 MHz. With the capacitor on GP, GP follows OUT above the dominant pole, so MPO and MNO act as diodes from VDD and VSS and a supply ripple divides onto OUT by their transconductances. With the capacitor into DPB, GP holds its voltage to VDD through MPO's gate, and the rejection is 10 to 17 dB higher from 100 kHz to 10 MHz. The narrow peak near 6 MHz enters no row. At 1 kHz both are 63 dB, set by the loop gain.

### Supply step

![OUT during 50 mV supply steps](plots/supply_step.png)

VDD steps from 1.2 V to 1.25 V at 2 us and back at 7 us with 10 ns edges, input at mid-supply. The output moves by +3.3 mV after the rising step and by -3.7 mV after the falling step, and is back within 1 mV in 14 and 16 ns (supply_step rows above). Its settled value differs by 0.03 mV between the two supplies. Before D's capacitor went to VDD and the Miller capacitor into DPB, the same steps moved it by 16.9 and 16.1 mV. Extracted, `signoff sim signoff/jonbuf.toml datasheet_supply_step --corner tt_1v20_27c --out build/datasheet/datasheet_supply_step`.

### Supply current against the input level

![Supply current against the input level](plots/supply_current_level.png)

Supply current including the 10 uA bias current with no load, while the input ramps slowly from 0 V to VDD (benches/datasheet/iq_level.sp). It is 545 uA at mid-supply and rises to 640 uA between about 0.8 V and 1.05 V, where the N pair has the tail and draws it from VDD through the fold-node copies XMPK1 and XMPK2. Near the rails it falls, to 308 uA at 0 V, where the output sits at VSS and MPO is nearly off. The row quiescent_current_high_input (at most 600 uA at VDD - 0.2 V) is missed at 639 uA (doc/failures/supply-current-top.md). Extracted, `signoff sim signoff/jonbuf.toml datasheet_iq_level --corner tt_1v20_27c --out build/datasheet/datasheet_iq_level`.

### Input-referred noise

![Input-referred noise density](plots/noise.png)

Input-referred noise density from ngspice's .noise analysis, from OUT referred to the input source, with the 1 kOhm source and 2 kOhm load resistors made noiseless (noisy=0), so the curve is the buffer's own noise. Extracted, `signoff sim signoff/jonbuf.toml datasheet_noise --corner tt_1v20_27c --out build/datasheet/datasheet_noise`.

| Figure | Value |
|---|---|
| Input-referred density at 1 kHz | 183 nV/rtHz |
| Input-referred density at 100 kHz | 23.5 nV/rtHz |
| Input-referred density at 1 MHz | 17.1 nV/rtHz |
| Output noise, 10 Hz to 100 MHz | 167 uV rms |

At low frequencies the density falls as 1/sqrt(f), where flicker noise dominates. In an application the thermal noise of the 1 kOhm source adds to the buffer's. Two points about the simulator matter here. The noise analysis must run on ngspice's Sparse solver, because with KLU it returns no noise vectors, so the bench sets `.option sparse`. The kit's rppd resistors are r3_cmc models compiled to OSDI, and the bench checks that they make thermal noise with a lone 20 um rppd bar of 5208 Ohm, whose noise power comes out at 1.0035 times 4kTR.

### Drawn core

![The five drawn leaves side by side](plots/core_layout.png)

The five drawn leaf blocks, jonbuf_bias, jonbuf_input, jonbuf_sum, jonbuf_comp and jonbuf_out, read from build/gds/ and placed side by side in one KLayout view by scripts/core_png.py (`make datasheet`). This is not a layout of jonbuf. The wires between the blocks are not drawn, and the top cell is a schematic with estimated wire loads between the blocks (cells/jonbuf.spice), so the spacing and order in the picture mean nothing.

## Offset error budget

jonbuf has no trim, so every offset here is before trim. The contributors' sigmas come from the kit's mismatch constants (sigma(VT) of 3.9 mV um and 2.2 mV um over sqrt(WL) for sg13_lv_nmos and sg13_lv_pmos, sigma(beta)/beta of 0.5 % um and 0.33 % um), each device's area, and its gm against the input gm1 at the operating point of the schematic at tt_1v20_27c with nominal devices (`signoff sim signoff/jonbuf.toml review_op --corner tt_1v20_27c --at level=0,0.5,1 --schematic`). doc/offset_budget.md gives the derivation device by device.

The table gathers the contributors at the three input levels, each as an input-referred sigma and as its share of the variance. The IB copies are the battery's source and sink (0.13 mV at each level), the summing mirror is the pair of NMOS sinks XMNS1, XMNS2, and XMSWA and XMSWB are the two halves of the tail switch that feed the sink nodes.

| Contributor | 0.2 V (mV) | Share | 0.6 V (mV) | Share | 1.0 V (mV) | Share |
|---|---|---|---|---|---|---|
| Input pairs | 0.44 | 27 % | 0.39 | 25 % | 0.74 | 49 % |
| Summing mirror (fold sinks XMNS1, XMNS2) | 0.62 | 54 % | 0.58 | 55 % | 0.51 | 23 % |
| Fold sources XMPS1, XMPS2 | 0.31 | 14 % | 0.29 | 14 % | 0.25 | 6 % |
| Switch compensation XMPK1, XMPK2 | 0.00 | 0 % | 0.05 | 0 % | 0.24 | 5 % |
| Switch compensation XMPJ1, XMPJ2 | 0.00 | 0 % | 0.03 | 0 % | 0.12 | 1 % |
| Tail switch halves XMSWA, XMSWB | 0.00 | 0 % | 0.05 | 0 % | 0.36 | 12 % |
| IB copies of the battery | 0.13 | 2 % | 0.13 | 3 % | 0.13 | 2 % |
| Current factors, all devices | 0.10 | 1 % | 0.10 | 2 % | 0.11 | 1 % |
| Cascodes, tail switch, output stage | 0.10 | 1 % | 0.10 | 2 % | 0.10 | 1 % |
| Root sum square | 0.84 | | 0.78 | | 1.05 | |

The summing mirror dominates at 0.2 V and mid-supply, and the input pairs at VDD - 0.2 V, where the N pair carries the whole tail.

The offset bench at tt_1v20_27c gives these sigmas, with every block extracted, before trim. The 30-sample run is the one that `signoff run signoff/jonbuf.toml` judges, and the 300-sample run is the command of `make offset300` with six workers (`signoff sim signoff/jonbuf.toml offset --corner tt_1v20_27c --samples 300 -j 6 --out build/offset300`) on the committed tree. Both use fixed seeds.

| Input level | Budget, root sum square (mV) | 30 samples (mV) | 300 samples (mV) | Limit (mV) |
|---|---|---|---|---|
| 0.2 V | 0.84 | 1.04 | 0.85 | 3 |
| Mid-supply | 0.78 | 0.97 | 0.80 | 3 |
| VDD - 0.2 V | 1.05 | 1.11 | 1.14 | 3 |

Every level is inside the 1.3 mV that the budget allows, and the 300-sample sigmas lie within 9 % of the root sum square of the contributors. The 30-sample sigmas sit 5 to 24 % above them, inside the spread of a 30-sample estimate.
