# Fagri

Fagri is a 2.0 to 4.0 GHz integer-N charge-pump PLL for the DRAM interface PHY of a radiation-tolerant processor. It is designed at transistor level on the ASAP7 predictive FinFET models at 0.7 V ±5%, from -40 to 125 °C. A 250 MHz reference and a feedback divider of N = 8 to 16 give outputs in 250 MHz steps, and a post-divider of 1, 2 or 4 extends the range down to 500 MHz. The loop bandwidth is 10 MHz.

The oscillator is a five-stage fully differential ring. Each delay cell carries a cross-coupled pMOS restoring pair beside its triode loads, so that charge deposited on one output by a particle strike is pulled back by its complement. The ring is tuned by its tail current and placed in one of 16 bands by a capacitor bank. Start-up logic selects the band, trims the pump current to the measured oscillator gain and then closes the loop.

```
 ref ──► PFD ──up/dn──► charge pump ──► loop filter ──vctrl──► V-to-I ──► ring (5 cells, band bank) ──► d2s ──► post-divider ──► driver ──► clk_out
          ▲   └─ wide       ▲ icp[3:0]       ▲ hold             ▲ vbp (replica bias)       │ band[3:0]                ▲ pdiv[1:0]
          └──── fb ◄── divider N = 8..16 ◄── d2s ◄───────────────┼──────────────────────────┘
                                                                 │
 control logic (sequencer, band search, gain trim, lock detection, registers): band, icp, N, pdiv, hold, pump_en, div_rst
```

## Status

Fagri is not signed off. The table says what is built and what has been run, and `signoff/pending` lists every row, bench, report and fault that is still open, with its reason.

| Part | Built | Run |
|---|---|---|
| Analog leaves (`xschem/`) and levels (`spice/`) | every block of the macro, all on 20 nm gates | by the benches below, from the schematic netlists; no layout is drawn or extracted |
| Control logic (`rtl/`) | sequencer, band search, gain trim, lock and loss-of-lock detection, registers | unit benches in Verilator, a reset test in Icarus, and the logic bench around the model |
| Behavioural model (`model/`, `fagri/model.py`) | Verilog-A oscillator with the fitted control delay and pole, filter, hold path, and the .ac loop | model bench at every corner, from fits to the transistor netlists |
| Oscillator bench (`ring`) | 16 bands of 10% steps at `vlo`, `vmid` and `vhi` in the lean context, checked against the whole macro at one point, and the drift of the band nearest 4 GHz over temperature and supply at tt | every corner |
| Spread bench (`spread`) | nine mismatch draws at `vmid` in the band nearest 4 GHz | tt |
| Pump bench (`pump`) | 20 mismatch draws of bias and pump at three control voltages, and the fixed part and each leg in switched units from nominal runs over the codes at 0.15 V and `vmid` | every corner |
| Hold bench (`hold`) | hold steps between `vlo`, `vmid` and `vhi` | every corner |
| Divider bench (`divider`) | every N from 8 to 16 at `fb`, each with the post-divider at ÷1, ÷2 and ÷4 at `clk_out`, counted in one run from the ring in band 15 at `vctrl` = vdd (`doc/divider.rst`) | every corner |
| Start bench (`start`) | the bias, hold mux and filter with the ring's cells latched, from `en` rising on a settled supply through the trim's second count, and the ring's error at the search's first window and both trim counts from runs with its `vbn` and `vbp` forced to that record | every corner |
| Closed-loop bench (`loop`) | settling run with the fitted behavioural oscillator and the transistor pump, release run, and one whole-macro transistor run that starts in lock and takes a 200 ps reference step at its second cycle, at N = 16, band from a search predicted from the fitted bank, pump code from the control logic's trim rule on the fit's counts at `vlo` and `vhi` | every corner |
| Logic bench (`logic`) | cold starts, trim cases, lock and loss of lock, register writes, through `d_cosim` around the model | once, with no corner |
| Noise bench (`noise`) | ISF from charge kicks in one transient, the ring's gains at `vbn` and `vbp` from its own bias lines stepped, `.noise` of every ring device, the bias lines, the pump and the filter, the feedback and output paths' edges from `.noise` at each stage's crossing over its slope, shaped by the linear loop at the corner with the sampling delay fitted from the behavioural loop (model estimate) | ss_hot and ss_cold |
| Buffer bench (`buffer`) | duty at `clk_out` into the strobe-tree stand-in of 20 drawn copies of the output path (the ring's last stage and its bank, both d2s, the post-divider with its select, the driver) on one ring at 4 GHz, at ÷1 and, at tt, ÷2 and ÷4 (`doc/buffer.rst`) | every corner |
| Strike bench (`strike`) | the hardened ring against the same cell without M6 and M7, retuned to equal frequency by `vctrl` in the band nearest 4 GHz at `vmid`, under a 5 fC double-exponential strike on a stage output at six moments of the cycle, on nominal devices (`doc/strike.rst`) | every corner |
| Strike sweep (`make strike-sweep`) | every stage output, the first cell's tail, `vbp`, `vbn`, `vctrl`, the Cz node and a dynamic node of each divider over charge, on transistors, with the recovery through the linear loop at the corner (`doc/strike_sweep.rst`) | tt |
| Wire-load report (`make wire-load`) | every bench again with `wire_cap` doubled to 0.30 fF at each row's corners, each row's figure and margin beside the sign-off run's, and the ring's bands, overlap and local slope in full (`doc/wire_load.rst`, generated by `tools/wire_load.py`) | every corner of each row |
| The control logic's flow, most plots, datasheet and faults | not built | not run |

The closed-loop bench runs N = 16 at the ÷1 output, from its own band search and the pump code that the control logic's trim rule gives on the bench's own counts at `vlo` and `vhi`, so the transistor loop runs at its calibrated code. Its times are periods of its target, and another N can be probed with `FAGRI_LOOP_RATIO` (guide "Closed-loop bench", section "Times and N"). Calibration over N = 8 to 16 through the logic itself is run in the model bench and the logic bench, on the model. Figures name their run. The static phase is the larger magnitude of two figures: the whole macro's own, from its transistor run, and the settling run's, where the oscillator and dividers are the fitted behavioural ones. The spur is estimated from the `vctrl` ripple of the settling run.

## Results

<!-- results: generated by tools/results.py, do not edit by hand -->
Run: `.ci/run` on a clean clone of commit 914c728 with HOME empty (`signoff run signoff/fagri.toml`, every corner, mismatch seed 11), 2026-12-22, 42 minutes and 314 CPU-minutes on eight cores. signoff's verdict: OPEN. Figures come from the schematic netlists or the model, as each row says; no layout is extracted.

| Row | Description | Limit | Status | signoff's summary |
|---|---|---|---|---|
| range_low | Lowest frequency of the lowest band over the control range (transistors, oscillator bench) | ≤ 2 GHz | pass | 1.55368 GHz (at most 2) at ff_cold; 5 values from 0.69676 to 1.5537 |
| range_high | Highest frequency of the highest band over the control range (transistors, oscillator bench) | ≥ 4 GHz | pass | 4.43621 GHz (at least 4) at ss_hot; 5 values from 4.4362 to 10.034 |
| band_overlap | Least overlap of two adjacent bands, as a share of the narrower band's tuning range (transistors, oscillator bench) | ≥ 10 % | pass | 75.9481 % (at least 10) at ss_hot; 5 values from 75.948 to 83.803 |
| lock_time | Cold start to lock with band search and gain trim, worst of N = 8 to 16 (model) | ≤ 5 us | pass | 4.35201 us (at most 5) at ss_hot; 5 values from 3.968 to 4.352 |
| bias_settle | Largest magnitude of the ring's frequency error against the settled bias at the band search's first window and at the trim's two counts, each the Simpson mean of ring runs at the window's start, middle and end with vbn and vbp forced to the bias's record from en rising (transistors, start bench) | ≤ 0.3 % | pass | 0.127863 % (at most 0.3) at ss_hot; 5 values from 0.044682 to 0.12786 |
| bandwidth_low | Least closed-loop -3 dB bandwidth of the phase transfer after trim, over N = 8 to 16 (model) | ≥ 8 MHz | pass | 9.18774 MHz (at least 8) at ss_cold; 5 values from 9.1877 to 10.019 |
| bandwidth_high | Greatest closed-loop -3 dB bandwidth of the phase transfer after trim, over N = 8 to 16 (model) | ≤ 12 MHz | pass | 10.4789 MHz (at most 12) at ff_hot; 5 values from 9.9569 to 10.479 |
| peaking | Greatest peaking of the closed-loop phase transfer after trim, over N = 8 to 16 (model) | ≤ 2 dB | pass | 1.46302 dB (at most 2) at ff_cold; 5 values from 0.76635 to 1.463 |
| step_agreement | Largest difference between model and transistors in the phase error after a reference phase step, as a share of the step | ≤ 20 % | pass | 8.14754 % (at most 20) at ss_hot; 5 values from 3.5191 to 8.1475 |
| jitter | Integrated random jitter, 10 kHz to 100 MHz at 4 GHz, estimated from ISF-weighted ring and pump noise (model estimate) | ≤ 4 ps | pass | 3.59408 ps (at most 4) at ss_hot; 2 values from 3.4817 to 3.5941 |
| lock_typical | Closed loop at 4 GHz reaches and holds lock from preset codes and a phase error (transistors, closed-loop run) | ≥ 1 | pass | 1 (at least 1) at tt |
| lock_corners | Closed loop at 4 GHz reaches and holds lock from preset codes and a phase error (transistors, closed-loop run) | ≥ 1 | pass | 1 (at least 1) at tt; 5 values from 1 to 1 |
| ref_spur | Reference spur at 4 GHz in lock (transistors, closed-loop run) | ≤ -32 dBc | pass | -68.0142 dBc (at most -32) at ss_cold; 5 values from -72.708 to -68.014 |
| static_phase | Magnitude of the static phase error at the phase detector, untrimmed, with one fixed mismatch draw (transistors, closed-loop run) | ≤ 20 ps | pass | 2.60915 ps (at most 20) at ff_cold; 5 values from 0.55598 to 2.6092 |
| power | Supply power of every analog block in lock at 4 GHz (transistors, closed-loop run) | ≤ 20 mW | pass | 5.66527 mW (at most 20) at tt |
| duty | Output duty cycle at 4 GHz into the strobe-tree stand-in, every one of 20 fixed mismatch draws (transistors, buffer bench) | ≥ 47 %, ≤ 53 % | pass | 52.3186 % (at least 47, at most 53) at ss_hot; 5 values from 48.89 to 52.319 |
| divider_ratios | Division ratios N = 8 to 16 and post-divider 1, 2 and 4 that count wrong at the ring's highest frequency (transistors, divider bench) | ≤ 0 | pass | 0 (at most 0) at tt; 5 values from 0 to 0 |
| logic_bench | Failed checks of the self-checking logic bench closed around the loop model | ≤ 0 | pass | 0 (at most 0) at tt |
| logic_unreachable | The band-search failure flag rose for a requested rate that no band reaches | ≥ 1 | pass | 1 (at least 1) at tt |
| logic_reset | Outputs unknown after reset in Icarus, from unknown register starts | ≤ 0 | pass | 0 (at most 0) at tt |
| flow_routing | Router violations of the control logic after the stock OpenROAD flow | ≤ 0 | fail | there is no [[bench]] named flow yet |
| flow_setup | Worst setup slack of the routed control logic at the slow and fast corners with a 5% derate | ≥ 0 ns | fail | there is no [[bench]] named flow yet |
| flow_hold | Worst hold slack of the routed control logic at the slow and fast corners with a 5% derate | ≥ 0 ns | fail | there is no [[bench]] named flow yet |
| loop_drift | Largest net charge of a reference cycle before the phase step of the transistor run, over the pump gain fitted in that run, as a phase offset from the whole macro's own static phase; the run starts from the release run's state (transistors, loop bench) | ≤ 5 ps | pass | 1.74316 ps (at most 5) at ss_cold; 5 values from 0.51571 to 1.7432 |
| loop_fit_error | Magnitude of the settled frequency error of the whole macro against the fitted oscillator at the same vctrl, in the release run (transistors, loop bench) | ≤ 500 ppm | pass | 31.7231 ppm (at most 500) at tt; 5 values from 13.571 to 31.723 |
| hold_vctrl | Largest share of a hold step between vlo, vmid and vhi left on vctrl after the trim's 32 ns wait (transistors, hold bench) | ≤ 0.5 % | pass | 0.387082 % (at most 0.5) at ss_hot; 5 values from 2.7323e-05 to 0.38708 |
| hold_vz | Largest share of a hold step between vlo, vmid and vhi left on the Cz node after the trim's 32 ns wait (transistors, hold bench) | ≤ 0.5 % | pass | 0.452725 % (at most 0.5) at ss_hot; 5 values from 3.1971e-05 to 0.45272 |
| ring_spread | Sigma of the ring frequency at vmid over nine fixed mismatch draws, as a share of the mean (transistors, spread bench) | ≤ 6 % | fail | 6.59887 % (at most 6) at tt |
| pump_sigma | Sigma of the UP current over 20 mismatch draws of bias and pump at code 8, worst of vctrl at 0.15 V, vmid and vdd - 0.15 V (transistors, pump bench) | ≤ 3 % | fail | 3.54717 % (at most 3) at ss_cold; 5 values from 2.9339 to 3.5472, 4 outside |
| pump_static_phase | Largest UP-to-DN mismatch over the draws and control points times the phase detector's reset overlap, the static phase budget of pump mismatch (transistors, pump bench) | ≤ 4 ps | fail | 5.04734 ps (at most 4) at ff_hot; 5 values from 1.3248 to 5.0473, 2 outside |
| duty_div2 | Output duty cycle at 4 GHz divided by 2 into the strobe-tree stand-in, every one of 20 fixed mismatch draws (transistors, buffer bench) | ≥ 47 %, ≤ 53 % | pass | 50.7128 % (at least 47, at most 53) at tt |
| duty_div4 | Output duty cycle at 4 GHz divided by 4 into the strobe-tree stand-in, every one of 20 fixed mismatch draws (transistors, buffer bench) | ≥ 47 %, ≤ 53 % | pass | 49.4733 % (at least 47, at most 53) at tt |

| Row | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| range_low | 1.018 | 0.6968 | 1.164 | 1.554 | 1.047 |
| range_high | 6.715 | 4.436 | 7.411 | 10.03 | 6.612 |
| band_overlap | 81.08 | 75.95 | 81.71 | 83.8 | 78.39 |
| lock_time | 4.096 | 4.352 | 3.968 | 4.128 | 4.032 |
| bias_settle | 0.04468 | 0.1279 | 0.04903 | 0.05934 | 0.06689 |
| bandwidth_low | 9.225 | 10.02 | 9.188 | 9.488 | 9.926 |
| bandwidth_high | 9.957 | 10.35 | 10.04 | 10.12 | 10.48 |
| peaking | 1.042 | 0.7663 | 1.079 | 1.463 | 1.018 |
| step_agreement | 6.329 | 8.148 | 6.675 | 3.519 | 6.475 |
| jitter |  | 3.594 | 3.482 |  |  |
| jitter_stretch |  | 3.594 | 3.482 |  |  |
| lock_typical | 1 |  |  |  |  |
| lock_corners | 1 | 1 | 1 | 1 | 1 |
| ref_spur | -71.27 | -72.71 | -68.01 | -68.3 | -72.19 |
| static_phase | 1.464 | 0.556 | 1.491 | 2.609 | 2.134 |
| power | 5.665 |  |  |  |  |
| duty | 51.33 | 52.32 | 51.8 | 48.89 | 51.3 |
| divider_ratios | 0 | 0 | 0 | 0 | 0 |
| strike | 1.095 | 1.061 | 1.056 | 1.13 | 1.1 |
| logic_bench | 0 |  |  |  |  |
| logic_unreachable | 1 |  |  |  |  |
| logic_reset | 0 |  |  |  |  |
| loop_drift | 1.266 | 1.59 | 1.743 | 0.5157 | 0.6634 |
| loop_fit_error | 31.72 | 27.7 | 19.43 | 23.76 | 13.57 |
| hold_vctrl | 0.01449 | 0.3871 | 0.04521 | 2.732e-05 | 0.005794 |
| hold_vz | 0.01708 | 0.4527 | 0.05618 | 3.197e-05 | 0.006617 |
| ring_spread | 6.599 |  |  |  |  |
| pump_sigma | 3.486 | 3.437 | 3.547 | 3.375 | 2.934 |
| pump_static_phase | 2.213 | 4.939 | 2.051 | 1.325 | 5.047 |
| duty_div2 | 50.71 |  |  |  |  |
| duty_div4 | 49.47 |  |  |  |  |

| Bench figure | Value | Unit | Run |
|---|---|---|---|
| Band chosen by the search at vmid | 12 |  | loop bench at tt, fit runs of ring and bias |
| fb counts of the trim at vhi less those at vlo | 88 |  | loop bench at tt, fit runs of ring and bias |
| Pump code from the logic's trim rule | 6 |  | loop bench at tt, fit runs of ring and bias |
| Fitted lock voltage | 0.3231 | V | loop bench at tt, fit runs of ring and bias |
| Local oscillator gain at the lock voltage | 6.13 | GHz/V | loop bench at tt, fit runs of ring and bias |
| Delay of the vctrl-to-frequency path | 0.01937 | ns | loop bench at tt, fit's vctrl step |
| Pole of the vctrl-to-frequency path | 0.5187 | ns | loop bench at tt, fit's vctrl step |
| Pump UP current at the lock voltage | 12.94 | µA | loop bench at tt, pump pulse run |
| Pump UP-DN mismatch | 6.307 | % | loop bench at tt, pump pulse run |
| Drift over the last 20 cycles | 0.07167 | ps | loop bench at tt, settling run, fitted behavioural oscillator |
| Static phase error of the settling run | 1.464 | ps | loop bench at tt, settling run, fitted behavioural oscillator |
| Static phase error of the whole macro, from each cycle's charge | 0.4706 | ps | loop bench at tt, transistor run |
| Static phase error, the larger magnitude of the two above | 1.464 | ps | loop bench at tt, transistor run and settling run |
| Start's offset from the macro's own static phase | 1.266 | ps | loop bench at tt, transistor run |
| vctrl ripple at fref | 0.02228 | mV | loop bench at tt, settling run, fitted behavioural oscillator |
| Reference spur, estimated from the vctrl ripple | -71.27 | dBc | loop bench at tt, settling run, fitted behavioural oscillator |
| Fewest ring cycles in a reference cycle | 16 |  | loop bench at tt, transistor run |
| Most ring cycles in a reference cycle | 16 |  | loop bench at tt, transistor run |
| Share of a 200 ps reference step taken back by the tenth cycle | 85.01 | % | loop bench at tt, transistor run |
| Share of the same step taken back | 78.64 | % | loop bench at tt, behavioural loop runs |
| 20% to 80% rise of fb at the phase detector | 11.33 | ps | loop bench at tt, transistor run |
| 20% to 80% rise of fb at the phase detector | 11.52 | ps | loop bench at tt, behavioural loop runs |
| Analog supply power in lock | 5.665 | mW | loop bench at tt, transistor run |
| Devices of the macro | 1237 |  | loop bench at tt, transistor run |
| CPU time of the bench | 837.9 | s | loop bench at tt, every run of the bench |
| Lock verdict of the bench | 1 |  | loop bench at tt, settling run and transistor run |
| Random jitter, 10 kHz to 100 MHz (model estimate) | 3.594 | ps rms | noise bench at ss_hot, ISF and .noise runs through the linear loop |
| Share of the bias | 2.434 | ps rms | noise bench at ss_hot, ISF and .noise runs through the linear loop |
| Share of the ring | 2.145 | ps rms | noise bench at ss_hot, ISF and .noise runs through the linear loop |
| Share of the filter resistor | 1.385 | ps rms | noise bench at ss_hot, ISF and .noise runs through the linear loop |
| Share of the pump | 0.5196 | ps rms | noise bench at ss_hot, ISF and .noise runs through the linear loop |
| Phase noise at 1 MHz (model estimate) | -95.71 | dBc/Hz | noise bench at ss_hot, ISF and .noise runs through the linear loop |

Bench CPU and wall time, as each bench printed them (`cpu_s` of its ngspice and Python processes, `wall_s`):

| Bench | Corners | CPU min, each corner | CPU min, all corners | Longest wall min |
|---|---|---|---|---|
| loop | 5 | tt 14.0, ss_hot 13.1, ss_cold 14.1, ff_cold 20.4, ff_hot 27.7 | 89.2 | 27.7 |
| buffer | 5 | tt 16.4, ss_hot 6.8, ss_cold 8.6, ff_cold 9.7, ff_hot 6.7 | 48.1 | 16.4 |
| ring | 5 | tt 8.1, ss_hot 7.1, ss_cold 7.0, ff_cold 8.6, ff_hot 5.1 | 35.9 | 8.6 |
| noise | 2 | ss_hot 14.0, ss_cold 15.8 | 29.8 | 15.8 |
| model | 5 | tt 5.4, ss_hot 4.5, ss_cold 4.8, ff_cold 8.2, ff_hot 5.0 | 27.9 | 8.2 |
| divider | 5 | tt 4.5, ss_hot 4.6, ss_cold 4.8, ff_cold 4.8, ff_hot 5.1 | 23.8 | 5.1 |
| strike | 5 | tt 4.6, ss_hot 4.4, ss_cold 5.1, ff_cold 5.5, ff_hot 4.1 | 23.8 | 5.5 |
| start | 5 | tt 2.8, ss_hot 2.6, ss_cold 2.9, ff_cold 3.5, ff_hot 2.8 | 14.6 | 3.5 |
| pump | 5 | tt 2.8, ss_hot 2.3, ss_cold 2.5, ff_cold 3.3, ff_hot 2.4 | 13.3 | 3.3 |
| spread | 1 | tt 3.0 | 3.0 | 3.0 |
| logic | 1 | tt 1.4 | 1.4 | 1.4 |
| hold | 5 | tt 0.1, ss_hot 0.1, ss_cold 0.1, ff_cold 0.1, ff_hot 0.1 | 0.3 | 0.1 |
| all benches | | | 311.1 | |

Rows and corners that are not met or not measured yet stand in `signoff/pending` with their reasons.
<!-- end of results -->

### After the CI run

The run above adds the strike bench to those of the CI run of 4c767ae, which added the start, divider and buffer benches and ran the closed-loop bench at the pump code that the logic's trim rule gives at each corner, with `TRIM_K` at 1899. Every row that both runs hold read the same to the last digit. The model's lock time (at most 4.35 µs, ss_hot) takes its bias settled at t = 0, and the start bench beside it, from `en` rising on a settled supply (section Start-up sequence), shows the transistor bias within 0.128% of settled at the search's first window and both trim counts at every corner, against 0.3%. Every setting of the divider counts right at the ring's top frequency, and the worst of the buffer bench's 20 draws reads 52.32% at ss_hot. The noise bench reads 3.59 ps at ss_hot and 3.48 ps at ss_cold with the feedback and output paths among its sources. The strike bench's ratio of 1.06 to 1.13 misses the stretch row's 0.5 at every corner: at equal frequency the cross-coupled pair as sized buys no phase margin (`design.strike_ratio`). With every wire load doubled no row that is met misses, the largest loss of margin being range_high at ss_hot, from 4.44 to 4.29 GHz, and the trimmed bandwidth stays within 9.09 to 10.65 MHz (`doc/wire_load.rst`). `time` of `.ci/run` read 42 min 0 s wall and 311 min 42 s user plus 2 min 9 s system CPU, within the 55 minutes and 400 CPU-minutes aimed; the CI run of 4c767ae, without the strike bench, took 37 min 47 s and 280 CPU-minutes. The machine's speed moves by up to 1.8 times between runs: the unchanged oscillator bench took 35.9 CPU-minutes here and 35.5 to 58.8 in the five runs before. The longest chains are the closed-loop bench at ff_hot (27.7 minutes) and at ff_cold (20.4 minutes), which start about 8 minutes into the sign-off, behind the oscillator and model benches. After the run only the README, the pending list and the wire-load report changed.

## Macro ports

The analog macro is the subcircuit `fagri` in `spice/fagri.spice`. Every digital input is driven by the control logic (`rtl/fagri_logic.sv`) at core levels, 0 V and `vdd`.

| Port | Dir | Use |
|---|---|---|
| `ref` | in | 250 MHz reference clock to the phase detector |
| `n0` to `n4` | in | feedback divide ratio N, binary, `n0` the LSB |
| `pdiv0`, `pdiv1` | in | post-divider select |
| `band0` to `band3` | in | capacitor band of the ring, binary, `band0` the LSB |
| `icp0` to `icp3` | in | pump current code, binary, `icp0` the LSB |
| `pump_en` | in | pump enable, high to pump |
| `hold` | in | high connects the filter's Cz node and `vctrl` to the hold voltage |
| `sel_lo`, `sel_hi` | in | hold voltage select |
| `div_rst` | in | feedback divider reset, high stops `fb` |
| `en` | in | bias enable, low stops the ring and every bias current |
| `settle` | in | high while the sequence settles the bias, which bypasses the bias's slow filters; low in lock |
| `clk_out` | out | output clock after the post-divider and driver |
| `fb` | out | feedback divider output to the control logic and the phase detector |
| `up`, `dn` | out | phase detector outputs, for test |
| `wide` | out | high when UP or DN lasted beyond about 50 ps in the last cycle |
| `vctrl` | out | control voltage, for test only (high impedance) |
| `vdd`, `vss` | supply | 0.7 V analog supply and ground |

## Codes

| `n4..n0` | N | fb at 4 GHz |
|---|---|---|
| 01000 | 8 | 2.0 GHz out at 250 MHz in |
| 01001 to 01111 | 9 to 15 | 250 MHz steps |
| 10000 | 16 | 4.0 GHz out at 250 MHz in |

The divider counts N = 8 to 31. The control logic refuses any other N than 8 to 16 and raises `cfg_err`, and nothing else changes.

| `pdiv1 pdiv0` | Post-divider |
|---|---|
| 00 | ÷1 |
| 01 | ÷2 |
| 10 | ÷4 |
| 11 | refused by the control logic with `cfg_err` |

| `band3..band0` | Band |
|---|---|
| 0000 | slowest band, every capacitor pair of the bank switched in |
| k | pairs k + 1 to 15 switched in (pair j is in while the code is below j) |
| 1111 | fastest band, no pair switched in |

| `icp3..icp0` | Pump current |
|---|---|
| code c, 0 to 15 | I_unit·(16 + c), with I_unit = 0.625 µA, so 10.0 µA at 0 to 19.4 µA at 15 |
| 1000 | 15 µA, the design value before the trim |

| `sel_lo sel_hi` | Hold voltage |
|---|---|
| 00 | idle, hold ladder off |
| 10 | `vlo` |
| 01 | `vhi` |
| 11 | `vmid` |

## Start-up sequence

Hold `rst_n` low until `vdd` has been up for at least 150 µs. The V-to-I's reference `vtap` has no start-up bypass and charges from the supply through 1 MΩ into 10 pF, a time constant of 10 µs, and 14.4 µs at ss_hot's +20% resistor and capacitor spread. A reset released sooner runs the band search and the gain trim on an unsettled bias, so the calibration fails and its band and pump codes are wrong once `vtap` has settled.

After reset the control logic runs this sequence by itself. Cycles are rising edges of the 250 MHz reference from the start of the run, and the numbers in brackets apply when the band search ends at code 0 and counts one more window there. The architecture's section Control logic and `doc/logic.rst` give the counts and rules of each step.

| Step | From cycle | Cycles | `hold` | `sel_lo sel_hi` | `pump_en` | `div_rst` | `settle` |
|---|---|---|---|---|---|---|---|
| Bias settle | 0 | 32 | 1 | 11 | 0 | 1 | 1 |
| Band search, four trials | 32 | 288 | 1 | 11 | 0 | 0 | 0 |
| Extra trial at band 0 | 320 | 72 | 1 | 11 | 0 | 0 | 0 |
| Gain trim at `vlo` | 320 [392] | 200 | 1 | 10 | 0 | 0 | 0 |
| Gain trim at `vhi` | 520 [592] | 200 | 1 | 01 | 0 | 0 | 0 |
| Close | 720 [792] | 16 | 1 | 11 | 1 from its cycle 12 | 1, released at its cycle 8 | 0 |
| Acquire and lock | 736 [808] | 128 at least | 0 | 00 from its cycle 1 | 1 | 0 | 0 |

## Use

You need these tools on the path: `xschem`, `openvaf`, `ngspice` (45 or later), Verilator, Icarus Verilog, Yosys and `signoff`, the project's sign-off command, together with Python 3 and the packages in `requirements.txt`. The ASAP7 kit must be at `$PDK_ROOT/asap7`. `signoff` is a tool the project needs and does not contain. It judges the benches' figures against the specification's limits, and the last line it prints is its verdict. Only `SIGNOFF PASS` is signed off.

Build the netlists, the compiled models and the control logic's co-simulation library:

    make all

Run the tests and the whole sign-off:

    make check

`make check` runs the unit tests and then `signoff run signoff/fagri.toml`. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row of the specification that is not met yet, with its reason, and every bench, block, report and fault that is not built yet. `signoff run` also compares the project's locked files, the limits among them, against the specification's lock folder `../shared/lock`, so a clone must have the specification's folder `shared` beside it. CI (`.ci/run`) installs what it uses, runs `make check`, and prints `signoff/pending` at the end, whatever the outcome.

Run one bench at one corner while you work on it:

    signoff sim signoff/fagri.toml ring --corner tt

The strike sweep over charge and struck node is a long run outside CI, whose table `doc/strike_sweep.rst` is committed with the commit that ran it:

    FAGRI_JOBS=1 make strike-sweep STRIKE_CORNER=tt

The report of every margin with doubled wire loads reruns every bench with `wire_cap` at 0.30 fF and sets each figure beside those of the sign-off run in `build/signoff/fagri`, so run `make signoff` at the same commit first:

    make wire-load WIRE_JOBS=8

## Layout

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, one block a file, and the device and kit-cell symbols |
| `spice/` | hand-written levels above the leaves: ring, bias, dividers and the top level `fagri` |
| `model/` | Verilog-A oscillator and loop filter of the behavioural model |
| `benches/` | bench scripts and deck templates that signoff runs |
| `fagri/` | Python measurements and simulation helpers used by the benches |
| `tools/` | the leaf netlister, the results generator and the trim window over the corners (`loop_window.py`) |
| `rtl/` | the control logic in SystemVerilog |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, with project-written inputs in `tests/cases/` |
| `doc/` | guides to the control logic, the model and the benches, the design review table and the design failures |

The results above are made by `tools/results.py` from one `signoff run`: each row's status and summary come from its `report.json`, the figures by corner from its `values.csv`, the loop bench's figures from its log at tt and the noise bench's from its log at ss_hot, and the bench times from every bench's log:

    python3 tools/results.py --report build/signoff/fagri/report.json \
        --values build/signoff/fagri/spec/values.csv \
        --log loop=build/signoff/fagri/spec/loop/tt/command.log \
        --log noise@ss_hot=build/signoff/fagri/spec/noise/ss_hot/command.log \
        --times build/signoff/fagri/spec --run "NAME OF THE RUN"

`make netlist` netlists every leaf with xschem and finishes it with `tools/netlist.py`. The finisher adds junction areas from each device's fin count, scales every resistor by `res_spread` and every capacitor by `cap_spread`, and puts `wire_cap` on every local net. It refuses ideal sources and switches inside a leaf, and any gate length other than 20 nm. `make osdi` compiles the Verilog-A model with OpenVAF.
