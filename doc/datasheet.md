# jonbuf datasheet

jonbuf is a rail-to-rail class-AB unity-gain buffer in the 1.2 V core devices of IHP SG13G2. It drives the sense line and sampling capacitor of a processor's voltage and droop monitor, a load of 2 kOhm to mid-supply in parallel with 20 pF, from a 1 kOhm source. Two weak-inversion input pairs with a tail switch feed a folded-cascode summing stage, and a push-pull output stage is biased by a servoed floating battery, which sets the output devices' current to 270 uA (27 times the reference) across supply, process and temperature. The battery is, in the terms of the doctoral thesis on low-voltage, low-power analog cells with floating batteries and the flipped voltage follower (sections 2.3 and 2.4), a voltage-controlled floating source whose value the replica loop programs from the supply, process and temperature, held against the signal by its capacitor; its value does not follow the output signal. The Miller capacitor is split in two halves that return their currents into the summing stage's two cascodes, which keeps the supply out of the output at high frequencies and lets one cascode carry the Miller current of either edge, so a step settles without ringing. The input offset is untrimmed.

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
| dc_gain, output at mid-supply | at least 65 dB | 77.8 dB | 72.7 dB | ss_1v14_105c | extracted | met |
| unity_gain_frequency | at least 8 MHz | 17.3 MHz | 12.1 MHz | ss_1v14_105c | extracted | met |
| phase_margin | at least 55 deg | 83.8 deg | 78.4 deg | ff_1v26_105c | extracted | met |
| offset_sigma_low | at most 3 mV | 1.05 mV | | | extracted | met |
| offset_sigma_mid | at most 3 mV | 0.98 mV | | | extracted | met |
| offset_sigma_high | at most 3 mV | 1.14 mV | | | extracted | met |
| thd | at most -55 dB | -67.2 dB | -66.1 dB | ss_1v14_105c | extracted | met |
| settling_rise | at most 300 ns | 114 ns | 136 ns | ss_1v14_105c | extracted | met |
| settling_fall | at most 300 ns | 97 ns | 123 ns | ss_1v14_105c | extracted | met |
| quiescent_current | at most 600 uA | 545 uA | | | extracted | met |
| model_ugf_agreement | at most 15 % | 5.4 % | 7.3 % | ff_1v26_0c | model against extracted | met |
| tracking_typical | at most 5 mV | 0.39 mV | | | extracted | met |
| tracking | at most 5 mV | 0.39 mV | 0.85 mV | ff_1v26_105c | extracted | met |
| start_up | at most 5 us | 0.43 us | 0.69 us | ss_1v14_0c | extracted | met |
| psrr (stretch) | at least 50 dB | 63.2 dB | | | extracted | met |
| trim register rows (7) | | | | |  | not built, pending |
| start_up_slow_supply (project) | at most 5 us | 0 us | 0 us | | extracted | met |
| start_up_late_bias (project) | at most 5 us | 0.91 us | 1.17 us | ss_1v14_105c | extracted | met |
| phase_margin_sense_line (project) | at least 55 deg | 69.1 deg | 61.9 deg | ff_1v26_0c | extracted | met |
| output_stage_current (project) | within 15 % of 270 uA | -2.8 % and +3.2 % at 1.14 and 1.26 V | -7.9 % to +10.5 % | ss_1v14_0c at 1.14 V, ff_1v26_105c at 1.26 V | extracted | met |
| output_stage_current_mismatch (project) | 3 sigma within 15 % at 1.2 V | mean and 3 sigma from -12.3 % to +12.0 % | | | extracted | met |
| replica_loop_step (project) | overshoot at most 10 % | 0.0 % | 4.7 % | ss_1v14_0c | extracted | met |
| source_fvf_step (project) | overshoot at most 10 % | 0.0 % | 3.5 % | ff_1v26_0c | extracted | met |
| sink_fvf_step (project) | overshoot at most 10 % | 0.4 % | 3.3 % | ff_1v26_0c | extracted | met |
| offset_systematic_low (project) | within 0.5 mV | 0.39 mV | 0.85 mV | ff_1v26_105c | extracted | missed, pending |
| offset_systematic_mid (project) | within 0.5 mV | 0.23 mV | 0.28 mV | ff_1v26_0c | extracted | met |
| offset_systematic_high (project) | within 0.5 mV | 0.23 mV | 0.29 mV | ff_1v26_0c | extracted | met |
| supply_step_up_move, _down_move (project) | at most 10 mV | 5.5 mV, 6.1 mV | 6.6 mV, 6.8 mV | ff_1v26_105c | extracted | met |
| supply_step_up_settling, _down_settling (project) | at most 300 ns | 37 ns, 38 ns | 52 ns, 52 ns | ss_1v14_105c, ss_1v14_0c | extracted | met |
| supply_step_mpo_current, _mno_current (project) | at least 135 uA | 194 uA, 192 uA | 173 uA, 169 uA | ss_1v14_0c | extracted | met |
| rail_recovery_low (project) | at most 300 ns | 145 ns | 177 ns | ss_1v14_105c | extracted | met |
| rail_recovery_high (project) | at most 300 ns | 209 ns | 273 ns | ss_1v14_0c | extracted | met |
| psrr_1mhz (project) | at least 30 dB | 34.5 dB | 32.6 dB | ss_1v14_105c | extracted | met |
| psrr_10mhz (project) | at least 10 dB | 20.5 dB | 19.0 dB | ff_1v26_105c | extracted | met |
| excursion_rise (project) | at most 10 mV | 0.23 mV | 0.23 mV | tt_1v20_27c | extracted | met |
| excursion_fall (project) | at most 10 mV | 0.05 mV | 0.05 mV | ss_1v14_105c | extracted | met |
| excursion_top (project) | at most 10 mV | 0.004 mV | 0.028 mV | ff_1v26_105c | extracted | met |
| quiescent_current_high_input (project) | at most 600 uA | 639 uA | | | extracted | missed, pending |

A start-up figure of 0 us means that the output and the supply current were already in band when the supply ramp ended. An excursion is the larger of a step's overshoot and the largest move back from the furthest point reached, once OUT is within 5 % of the step from its final value, so it is zero for a monotonic approach. Two project rows are missed and stay on signoff/pending with their best figures: the systematic offset at 0.2 V at the fast hot corner (doc/failures/systematic-offset.md) and the supply current with the input at VDD - 0.2 V (doc/failures/supply-current-top.md). The trim register's seven rows are not built yet. model_ugf_agreement compares the unity-gain frequency of the Verilog-A model, set by block benches on the extracted transistors at the same corner, with the extracted transistors' at mid-supply (doc/model.md).

## Curves

Every curve is at tt_1v20_27c with the five drawn leaf blocks extracted and the top cell from its schematic with estimated wire loads. Each is made by one `signoff sim` of a bench in benches/datasheet/, named under the curve, and `make datasheet` runs them all and writes the plots with scripts/plot_datasheet.py. The figures in the captions are the ones that the benches print, from ngspice's own meas, fourier, fft and noise analyses. The typical figures of the ac, thd, track, psrr and iq benches in the table above come out the same in these runs.

### Loop gain

![Loop gain at three input levels](plots/loop_gain.png)

Loop gain with the loop broken at INN, as in benches/ac.sp, for inputs of 0.2 V, mid-supply and VDD - 0.2 V. The DC loop gain is 73.2, 77.8 and 73.8 dB, the unity-gain frequency 17.3, 18.6 and 19.2 MHz and the phase margin 89.7, 88.9 and 83.9 deg at the three levels. With the output at 0.2 V sinking the load current, the DC loop gain falls below 65 dB at ff_1v26_105c: 64.5 dB, against 73.3 dB at mid-supply (extracted, the 0.2 V step of `signoff sim signoff/jonbuf.toml ac --corner ff_1v26_105c`). The ac bench sweeps the input in 50 mV steps, and the phase_margin row's 83.8 deg at tt_1v20_27c lies between these levels. Extracted, `signoff sim signoff/jonbuf.toml datasheet_loop --corner tt_1v20_27c --out build/datasheet/datasheet_loop`.

### Step response

![Rising and falling 0.5 V steps](plots/step_response.png)

Rising and falling 0.5 V steps about mid-supply with 1 ns edges at the source, driven as in benches/settle.sp. The output's 10 % to 90 % time is 58.1 ns rising and 40.5 ns falling, and its overshoot 0.23 mV and 0.04 mV. Both edges approach their final values without turning back. Before the Miller capacitor was split, the rising edge overshot by 17 mV here and fell back below its final value, because its Miller current starved XMNC2 (doc/failures/miller-edge-starvation.md). Settling to within 1 mV takes 114 ns rising and 97 ns falling (settling_rise and settling_fall above). The falling edge has a knee near 0.67 V, some 15 ns after the edge, where OUT moves back up by 0.36 mV before it falls on. It comes before OUT is within 5 % of its final value, so the excursion row does not count it. Extracted, `signoff sim signoff/jonbuf.toml datasheet_step --corner tt_1v20_27c --out build/datasheet/datasheet_step`.

### Distortion

![Spectrum of the 0.8 Vpp 100 kHz sine](plots/thd_spectrum.png)

Spectrum of the output for a 0.8 Vpp 100 kHz sine at mid-supply, relative to the fundamental. It is ngspice's fft of the last four periods (40 to 80 us, 4096 points, no window), so every bin between the harmonics sits at the numerical floor below the plot. The second to fifth harmonics are at -69.0, -85.8, -75.6 and -91.4 dBc. ngspice's fourier of the last period, read by scripts/measure/thd.py as the thd row does, gives a THD of -67.2 dB. Extracted, `signoff sim signoff/jonbuf.toml datasheet_thd --corner tt_1v20_27c --out build/datasheet/datasheet_thd`.

### Tracking error

![OUT minus input across the input range](plots/tracking_error.png)

OUT minus the source voltage while the input ramps from 0.2 V to VDD - 0.2 V in 50 us, as in benches/track.sp. The largest error, 0.39 mV, is at 0.2 V before the ramp starts. The vertical drop at 0.2 V is the start of the ramp, where the output begins to lag the 16 mV/us input and the lag subtracts from the static error. The smallest error is 0.06 mV. Extracted, `signoff sim signoff/jonbuf.toml datasheet_track --corner tt_1v20_27c --out build/datasheet/datasheet_track`.

### Quiescent current

![Supply current against supply and temperature](plots/quiescent_current.png)

Supply current including the 10 uA bias current, input at mid-supply, averaged from 5 to 10 us of a transient, as in benches/iq.sp, because a failed operating point would fall back to a transient without an error. tt process throughout. Against supply at 27 C it runs from 536.0 uA at 1.14 V to 556.0 uA at 1.26 V, and against temperature at 1.2 V from 545.9 uA at 0 C through 544.9 uA at 55 C to 549.4 uA at 105 C. Extracted, `signoff sim signoff/jonbuf.toml datasheet_iq --corner tt_1v20_27c --at vdd=1.14,1.17,1.2,1.23,1.26 -j 2 --out build/datasheet/datasheet_iq_supply` and `signoff sim signoff/jonbuf.toml datasheet_iq --corner tt_1v20_27c --at temp=0,27,55,80,105 -j 2 --out build/datasheet/datasheet_iq_temp`.

### Supply rejection

![PSRR from 1 kHz to 100 MHz](plots/psrr.png)

PSRR from an AC source on VDD to OUT, input at mid-supply, as in benches/psrr.sp. It is 63.2 dB at 1 kHz, 49.0 dB at 100 kHz, 34.5 dB at 1 MHz and 20.5 dB at 10 MHz, and its lowest value in the sweep is 7.8 dB, near 80 MHz. Extracted, `signoff sim signoff/jonbuf.toml datasheet_psrr --corner tt_1v20_27c --out build/datasheet/datasheet_psrr`.

The dashed curve is the same buffer compensated as it was before the Miller capacitor moved into the cascodes: one 5.8 pF capacitor through 100 Ohm from OUT to GP, drawn in the bench from the kit's devices (benches/datasheet/psrr_gp.sp, the leaves extracted and that capacitor from the schematic, `signoff sim signoff/jonbuf.toml datasheet_psrr_gp --corner tt_1v20_27c --out build/datasheet/datasheet_psrr_gp`). There it falls to 44.4 dB at 100 kHz, 27.1 dB at 1 MHz and 10.4 dB at 10 MHz. With the capacitor on GP, GP follows OUT above the dominant pole, so MPO and MNO act as diodes from VDD and VSS and a supply ripple divides onto OUT by their transconductances. With the capacitor split into DPB and DNB, GP holds its voltage to VDD through MPO's gate, and the rejection is 5 to 10 dB higher from 100 kHz to 10 MHz. The single capacitor into DPB of the revision before gave 37.9 dB at 1 MHz and 27.5 dB at 10 MHz. The split gives up 3 to 7 dB of that. We have not separated the share of XCCP from that of the gate filter. At 1 kHz both curves are 63 dB, set by the loop gain.

### Supply step

![OUT during 50 mV supply steps](plots/supply_step.png)

VDD steps from 1.2 V to 1.25 V at 2 us and back at 7 us with 10 ns edges, input at mid-supply. The output moves by +5.5 mV after the rising step and by -6.1 mV after the falling step, and is back within 1 mV in 37 and 38 ns (supply_step rows above). Its settled value differs by 0.03 mV between the two supplies. With the single Miller capacitor into DPB the same steps moved it by 3.3 and 3.7 mV, and before D's capacitor went to VDD and the Miller capacitor into the cascodes by 16.9 and 16.1 mV. Extracted, `signoff sim signoff/jonbuf.toml datasheet_supply_step --corner tt_1v20_27c --out build/datasheet/datasheet_supply_step`.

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
| Input-referred density at 1 MHz | 16.3 nV/rtHz |
| Output noise, 10 Hz to 100 MHz | 146 uV rms |

At low frequencies the density falls as 1/sqrt(f), where flicker noise dominates. In an application the thermal noise of the 1 kOhm source adds to the buffer's. Two points about the simulator matter here. The noise analysis must run on ngspice's Sparse solver, because with KLU it returns no noise vectors, so the bench sets `.option sparse`. The kit's rppd resistors are r3_cmc models compiled to OSDI, and the bench checks that they make thermal noise with a lone 20 um rppd bar of 5208 Ohm, whose noise power comes out at 1.0035 times 4kTR.

### Drawn core

![The five drawn leaves side by side](plots/core_layout.png)

The five drawn leaf blocks, jonbuf_bias, jonbuf_input, jonbuf_sum, jonbuf_comp and jonbuf_out, read from build/gds/ and placed side by side in one KLayout view by scripts/core_png.py (`make datasheet`). This is not a layout of jonbuf. The wires between the blocks are not drawn, and the top cell is a schematic with estimated wire loads between the blocks (cells/jonbuf.spice), so the spacing and order in the picture mean nothing.

## Output-stage current under mismatch

The output devices' current follows 27 times the reference through the replicas, so mismatch between each replica and its output device, and in the battery's IB copies, spreads it from part to part. The table gives the mean and 3 sigma of its error against 270 uA at tt_1v20_27c, input at mid-supply, at each end of the supply and at 1.2 V, where the row output_stage_current_mismatch (3 sigma within 15 %) is judged. Both runs use fixed seeds with the leaves extracted, and are made by `make iq-mismatch`, which runs `signoff sim signoff/jonbuf.toml iqout --corner tt_1v20_27c --at vdd=1.14,1.2,1.26 -j 6` with `--samples 30` and with `--samples 300`.

| Supply | 30 samples, mean +- 3 sigma | 300 samples, mean +- 3 sigma | Sigma, 300 samples |
|---|---|---|---|
| 1.14 V | -14.4 % to +8.0 % | -13.2 % to +7.4 % | 3.4 % |
| 1.2 V | -12.3 % to +12.0 % | -11.1 % to +11.5 % | 3.8 % |
| 1.26 V | -10.3 % to +16.0 % | -9.2 % to +15.6 % | 4.1 % |

The mean follows the supply as the nominal figure does (-2.8 % and +3.2 % at 1.14 and 1.26 V, output_stage_current above), and the spread grows with it. At 1.26 V the upper 3 sigma edge lies above 15 %, which the row does not judge because it holds the typical supply. The revision before the split Miller capacitor gave -9.5 % to +10.2 % at 1.2 V over its 30 samples. The split adds no DC path, but its seven added devices change the fixed-seed draws of the others, so the 30 samples are a different set, and the 300-sample figures are the better estimate.

## Sense line and far-end capacitance

INN may be tied to the far end of a sense line, with the load there. The line's resistance and the far-end capacitance then add a pole inside the loop, and the margin falls as either grows. The table gives, for each line resistance, the largest far-end capacitance of the runs that keeps a phase margin of 55 deg at ff_1v26_0c and at ss_1v14_0c, the two corners that bound the margin, worst over inputs from 0.2 V to VDD - 0.2 V. The far-end load is 2 kOhm to mid-supply in parallel with the capacitance. The runs are the ac bench with the leaves extracted over a grid of 10 to 80 pF (`make sense-line`, which runs `signoff sim signoff/jonbuf.toml ac --corner ff_1v26_0c,ss_1v14_0c --at rline=150,300,500 --at cload=10p,15p,20p,25p,30p,40p,60p,80p -j 6 --out build/sense_line`, and tabulates with scripts/sense_line.py). The line is four RC sections of 0.2 um Metal3 with 0.45 fF of its own for each Ohm, 68 fF for 150 Ohm (benches/ac.sp).

| Sense line (Ohm) | Largest far-end capacitance (pF) | Phase margin at ff_1v26_0c (deg) | Phase margin at ss_1v14_0c (deg) |
|---|---|---|---|
| 150 | 25 | 57.6 | 70.3 |
| 300 | 15 | 60.1 | 71.8 |
| 500 | 15 | 55.2 | 66.5 |

| Sense line (Ohm) | Far-end capacitance (pF) | ff_1v26_0c | ss_1v14_0c |
|---|---|---|---|
| 150 | 10 | 73.5 | 82.8 |
| 150 | 15 | 67.2 | 78.3 |
| 150 | 20 | 61.9 | 74.2 |
| 150 | 25 | 57.6 | 70.3 |
| 150 | 30 | 53.9 | 66.8 |
| 150 | 40 | 48.3 | 61.0 |
| 150 | 60 | 40.9 | 52.7 |
| 150 | 80 | 36.2 | 46.9 |
| 300 | 10 | 67.5 | 77.8 |
| 300 | 15 | 60.1 | 71.8 |
| 300 | 20 | 54.6 | 66.7 |
| 300 | 25 | 50.3 | 62.3 |
| 300 | 30 | 46.9 | 58.7 |
| 300 | 40 | 41.8 | 52.8 |
| 300 | 60 | 35.1 | 44.8 |
| 300 | 80 | 30.7 | 39.6 |
| 500 | 10 | 62.9 | 73.3 |
| 500 | 15 | 55.2 | 66.5 |
| 500 | 20 | 49.7 | 61.0 |
| 500 | 25 | 45.6 | 56.5 |
| 500 | 30 | 42.4 | 52.9 |
| 500 | 40 | 37.4 | 47.2 |
| 500 | 60 | 31.0 | 39.7 |
| 500 | 80 | 27.0 | 34.9 |

The specification's 150 Ohm line with the stated 20 pF keeps 61.9 deg at ff_1v26_0c (phase_margin_sense_line above). A longer line needs a smaller far-end capacitance, and the grid's steps are 5 pF up to 30 pF, so a value between two steps was not run.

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
| 0.2 V | 0.84 | 1.05 | 0.86 | 3 |
| Mid-supply | 0.78 | 0.98 | 0.81 | 3 |
| VDD - 0.2 V | 1.05 | 1.14 | 1.15 | 3 |

Every level is inside the 1.3 mV that the budget allows, and the 300-sample sigmas lie within 10 % of the root sum square of the contributors. The 30-sample sigmas sit 9 to 26 % above them, inside the spread of a 30-sample estimate.
