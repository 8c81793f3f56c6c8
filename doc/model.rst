Behavioural loop model
======================

The model is the whole loop in ngspice with the oscillator, divider, filter, phase detector and pump written as behavioural blocks, each fitted at the corner to transistor runs of the same bench, and the control logic co-simulated through d_cosim. It gives the cold start with band search and gain trim (row lock_time) and, through its linear phase-domain twin, the bandwidth and peaking of the trimmed loop (rows bandwidth_low, bandwidth_high and peaking). The bench is ``benches/model.py``, run by signoff as bench ``model`` at every corner. The building blocks are in ``fagri/model.py``, so that another bench (the logic's own, with synthetic fits) can build the same decks.

Oscillator
----------

``model/band_vco.va`` integrates the phase of the feedback divider's output in cycles and gives ``fb`` as a smooth function of that phase, because OpenVAF has no events. Its rate is f(band, v)/N, where each band's tuning is a cubic about ``vmid`` continued along its end slopes beyond ``vlo`` and ``vhi``. The band and N come in as logic levels, so the band search can change them during a run, and every level is read as a weight that is exact at both rails (a tanh would leave a residue of the reset weight that leaks phase). In reset the divider phase relaxes to -latency/N and ``fb`` is held low, so the first rising edge after release comes 8 ring cycles later (N below 16) or 16 (N = 16), as in the transistor divider. The time step is bounded to ``edge_step`` (1 ps) within ``edge_window`` (10 ps) of each rising edge, which bounds the edge jitter that ``adc_bridge`` adds.

The path from ``vctrl`` to frequency is not instant on transistors: the V-to-I and the replica loop first move the frequency the wrong way and then settle over several nanoseconds. Both oscillator modules carry it as exp(-s·T)/(1 + s·tau), with the delay as its first-order Padé approximant (1 - s·T/2)/(1 + s·T/2). The approximant's all-pass gives the initial wrong-way move, and its phase at 10 MHz differs from the exact delay by under 1e-3 degrees at the fitted T. Two internal nodes hold the deviations of the delayed and the filtered control voltage from ``vctrl``, so an operating point or a ``uic`` start begins settled.

.. list-table:: Control path parameters of ``vco`` (``model/vco.va``) and ``band_vco``
   :header-rows: 1
   :widths: 20 12 68

   * - Parameter
     - Default
     - Meaning
   * - ``control_delay``
     - 0
     - delay T of the vctrl-to-frequency path, in seconds
   * - ``control_pole``
     - 0
     - time constant tau of its pole, in seconds

With both at 0 the module ``vco`` behaves exactly as before. To use the fitted path, pass the delay and pole that ``fagri.model.StepFit`` returns (``fit.delay``, ``fit.pole``) on the instance line, for example ``control_delay=1.99e-9 control_pole=1.54e-9``.

The fit takes the instantaneous frequency of a transistor ring after a small vctrl step as means over whole periods, rising to rising and falling to falling, so a duty error does not alternate. The model's mean over each of those intervals comes from the closed-form integral of the step response, so the least-squares fit of f0, the frequency step, T and tau is exact for the approximant, and a ring that followed it would be fitted back without error. The fit fails when fewer than eight periods precede the step, when the frequency drifts before it by more than 5% of the step (start-up not settled), when the fitted response has not reached 98% two thirds into the record, or when its error exceeds 3% of the step.

Filter, phase detector and pump
-------------------------------

``model/filter.va`` holds two modules. ``filter`` is R, Cz and Cp at the corner's spreads. ``hold_filter`` adds the hold path: the select code (``sel_lo``, ``sel_hi``) picks the hold voltage and its source resistance, and the hold switches join ``hold_v`` to ``vz`` and ``vctrl`` through their own resistances. The bench measures all of them on the transistor ladder, hold select and filter with the hold on, from the operating points with 1 µA into ``vz`` and then into ``vctrl``. The two-port resistance, less the filter resistor, gives the source and the two switches.

The phase detector is two XSPICE flops with an AND reset of 40 ps and a ``wide`` flop that samples UP or DN 50 ps after each pulse begins. Both delays are design values, not fitted. The pump is a current source of I_UP(code) = fixed + unit·code and I_DN the same, with their own straight lines fitted to pulsed transistor currents at codes 0, 8 and 15 at the lock voltage expected at N = 16, and gated by ``pump_en``.

Control logic
-------------

The logic's Verilator library (``make logic``) runs through one d_cosim instance on its input and output vectors. The deck releases the logic's reset, writes N to its register and then writes ``start``, and the cold start is timed from the reference edge that samples ``start``. The trim constant of the logic is K = (Icp·Kvco/N)·W·(vhi - vlo)/(I_unit·fref) = 3.85e3 · 192 · 0.30 / (0.625 µA · 250 MHz) = 1419, from the target gain of the section Trim target. The bench stops before any run when the logic's ``TRIM_K`` differs from this. The unit current of 0.625 µA is the pump's design value at tt (vmid over the reference resistor, mirrored 2:4 onto the 8-unit diode), and a standalone probe of the pump at tt without mismatch gave 0.628 µA from code 0 and 0.620 µA per code.

The run ends once the logic's lock flag, delayed through an RC of 300 ns, crosses half the supply. The lock time runs to the later of the lock flag and the reference edge from which the phase error stays within 2 ps of its final value (the mean of the last 20 cycles). A run whose phase error still moves by more than that over its last 20 cycles fails.

Linear loop
-----------

The .ac deck is the phase-domain loop in reference cycles: the pump's mean current Icp·e, the filter module at the corner's spreads, the control path with the exact delay (a matched lossless line) and its pole, the oscillator's local slope at the settled ``vctrl`` as an integrator, and 1/N. Icp is the mean of UP and DN measured on transistors at the trimmed code and the settled ``vctrl`` of each cold start, and one LSB each way adds or takes the fitted unit current. The phase detector's sampling delay is taken from the transient loop itself: at N = 16, forced to its trimmed band and code and started at its settled ``vctrl``, the reference phase is modulated by 20 ps at 5 and 12 MHz, and the delay in 0 to half a reference period whose .ac transfer fits both responses best is the one the rows use. The figures at no delay and at half a period are printed beside them. A standalone probe of this kind on a loop like the one at tt (6.6 GHz/V, 12.8 µA, delay 1.7 ns, pole 1.6 ns) gave |H| of 1.099, 0.895, 0.693 and 0.429 at 4, 8, 12 and 20 MHz against 1.097, 0.899, 0.702 and 0.436 from the .ac with no delay and 1.129, 0.977, 0.786 and 0.478 with 2 ns, so the pump's charge packets act at the sampling instant and add no delay of their own. The bandwidth is where the phase transfer falls through half power, and the peaking is its maximum in dB from a parabola through the three highest points.

Trim target
-----------

The trim holds Icp·Kvco/N, and iref holds Icp·R, but the bandwidth at a given gain also depends on the vctrl-to-frequency path. Its delay and pole add phase lag near the crossover, which raises the closed-loop peak and moves the -3 dB point up. The linear loop at N = 16 with the fits of the first model runs (seed 11) gives:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Icp·Kvco/N (A·Hz/V)
     - 3.5e3
     - 3.85e3
     - 5.0e3
   * - tt (delay 1.83 ns, pole 1.63 ns)
     - 7.5 MHz
     - 8.3 MHz
     - 11.2 MHz
   * - ss_hot (4.18 ns, 3.40 ns, R and C at 1.2)
     - 11.2 MHz
     - 12.7 MHz
     - 17.0 MHz

The trim measures Kvco/N but not the pump's unit current, so the gain it reaches follows that current: at the first target, 5.0e3 A·Hz/V (K = 1843), it trimmed to 5.29e3 to 5.49e3 at tt (0.649 µA a unit) and to 4.34e3 to 4.49e3 at ss_hot (0.486 µA), and the bandwidth came to 12.05 to 12.64 MHz at tt and 14.61 to 15.20 MHz at ss_hot. That first target was set without the control path. The gain scales with K, and the bandwidth a little faster than the gain, so the target that leaves the fastest corner as far under 12 MHz as the slowest lies over 8 MHz is 0.77 of the first, 3.85e3 A·Hz/V (K = 1419). The same trimmed gains scaled by 0.77 give 8.8 to 9.2 MHz at tt and 10.5 to 11.0 MHz at ss_hot (linear loop, by calculation), about 10% inside each limit, with 1.1 dB of peaking.

Each run of the bench prints its corner's window as ``gain_low_edge`` and ``gain_high_edge``: the least Icp·Kvco/N that gives 8 MHz at every N and the greatest that gives at most 12 MHz, with the corner's fits, pump currents and lock voltages. The trimmed gains (``loop_gain_nN``) must lie inside it with margin. In the runs of the section Results they lie 3% over the low edge at tt (N = 15) and 6% under the high edge at ss_hot. The margin at tt is less than the calculation gave, because the pump's unit current at tt has since fallen from 0.649 to 0.597 µA and the trim there already sits at code 0.

The code has 16 fixed units, so the trim can lower the gain no further than code 0. At K = 1419 a ring whose Δc exceeds 91.5 counts clips at code 0 and raises ``trim_fail``, and its loop gain ends above target by the ratio of Δc to 1419/16.

Bench
-----

Every transistor run of the bench uses mismatch seed 11 and checks that each block draws the same offsets in every deck. The ring runs are those of the oscillator runner (``fagri/oscillator.py``), on the macro with the ring's next stages in place and the real pump reference, each point started from the end state of an earlier one.

1. Hold path: twelve operating points.
2. Band search: the ring at ``vmid``, started cold in band 15 and then in band 8, the search's first trial. Every other band runs from the end state of a band above it at the same control voltage, so the bench has one cold run. With the bank taken as geometric between measured codes, the logic's search is replayed for N = 8 to 16, and each band that it chooses, or that decides a trial within 3% of its target, is measured at ``vmid`` until the replay no longer changes. The logic counts whole cycles, so where c and c + 1 lie within a count of equally near the target, both are taken as used.
3. Each used band is measured at ``vlo`` and ``vhi``.
4. A quadratic through ``vlo``, ``vmid`` and ``vhi`` places each ratio's lock voltage, and the two points of a 50 mV grid about ``vmid`` nearest it (``vmid`` and the range ends left out) are measured. A cubic through the five or more points of each used band is its tuning.
5. Dynamics: a 5 mV vctrl step in the band of N = 16, from the measured point nearest its lock voltage and started from that point's end state. The record is sized in ring periods, 27 before the step and 128 after it (32 ns at 4 GHz), at 25 time steps a period and at most 10 ps. The fit averages over runs of 16 ring periods, the runner's divider ratio, because the running divider kicks the ring at its own period, and it compares frequencies within the one run, so the trap error, which scales every frequency of the run alike, cancels.
6. Pump: one pulsed run for each of codes 0, 8 and 15 at the lock voltage of N = 16.
7. Cold starts through the logic at N = 8 to 16.
8. Pump at each trimmed code and settled ``vctrl``, the two modulated runs at N = 16, then the .ac at every N, at the trimmed code and one LSB each way.

The ring runs use the runner's lean context: the bias, the ring with its decoder and banks, both d2s and the divider stages that load them, with the pump padded to its draws and a diode standing for its input. The bench prints the CPU time of each run and ``cpu_s`` for the whole bench, and it sizes its process pool from the CPUs available and the five corners that signoff runs side by side.

Bands that the search never uses are scaled from the nearest fitted band to the geometric bank's frequency at ``vmid``.

Results
-------

Every run uses mismatch seed 11, from ``signoff sim signoff/fagri.toml model --corner C`` at each corner (``--out build/signoff/model_C`` beside the first). The ring, pump and hold figures are fits to the schematic netlist, and the loop figures come from the model.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - lock_us (at most 5)
     - 4.03
     - 4.29
     - 4.03
     - 4.13
     - 4.10
   * - bw_min_mhz (at least 8)
     - 8.27
     - 10.57
     - 8.62
     - 9.22
     - 9.41
   * - bw_max_mhz (at most 12)
     - 9.06
     - 11.07
     - 9.56
     - 9.98
     - 10.20
   * - peaking_db (at most 2)
     - 1.33
     - 1.11
     - 1.30
     - 1.60
     - 1.33
   * - Bandwidth with half a period of sampling delay (MHz)
     - 9.14 to 10.12
     - 11.50 to 12.02
     - 9.56 to 10.76
     - 10.21 to 11.19
     - 10.51 to 11.48
   * - Delay and pole of the control path (ns)
     - 1.89, 1.55
     - 4.15, 3.44
     - 1.80, 1.16
     - 0.80, 0.92
     - 1.86, 2.37
   * - Fit error of the step (%)
     - 0.56
     - 0.57
     - 0.46
     - 0.13
     - 0.60
   * - Bands chosen at N = 8 to 16
     - 5, 6, 7, 8, 8, 9, 10, 10, 11
     - 9, 10, 11, 12, 12, 13, 14, 14, 15
     - 5, 6, 7, 8, 8, 9, 10, 10, 11
     - 1, 2, 3, 3, 4, 5, 6, 6, 7
     - 4, 5, 6, 7, 8, 9, 9, 10, 11
   * - Trimmed codes at N = 8 to 16
     - 0, 0, 0, 0, 1, 0, 0, 0, 0
     - 4, 3, 3, 3, 5, 4, 3, 5, 4
     - 0, 0, 0, 0, 0, 0, 0, 0, 0
     - 0, 0, 0, 0, 0, 0, 0, 0, 0
     - 3, 4, 4, 3, 3, 2, 3, 3, 2
   * - Code the rule asks for, from the fitted counts
     - -0.94 to 0.43
     - 2.84 to 4.56
     - -2.10 to -0.76
     - -3.05 to -1.66
     - 1.95 to 3.72 (N = 9 to 15)
   * - Pump unit current, UP and DN (µA)
     - 0.597, 0.594
     - 0.438, 0.439
     - 0.465, 0.462
     - 0.804, 0.786
     - 0.764, 0.764
   * - Pump current at the trimmed code and settled vctrl (µA)
     - 9.75 to 10.51
     - 9.60 to 10.65
     - 7.51 to 7.56
     - 12.76 to 12.86
     - 15.81 to 17.70
   * - Icp·Kvco/N after trim (A·Hz/V)
     - 3849 to 4172
     - 3348 to 3470
     - 3388 to 3717
     - 5562 to 6037
     - 5223 to 5589
   * - Gain window for 8 to 12 MHz (A·Hz/V)
     - 3734 to 5272
     - 2712 to 3692
     - 3163 to 4507
     - 4777 to 7240
     - 4529 to 6377
   * - Fitted sampling delay (misfit)
     - 0.0 ns (0.9%)
     - 0.0 ns (0.8%)
     - 0.0 ns (1.2%)
     - 0.0 ns (0.9%)
     - 0.0 ns (0.8%)
   * - Ring runs, of them run again
     - 48, 2
     - 47, 1
     - 50, 5
     - 73, 23
     - 50, 3
   * - CPU of the ring runs (s)
     - 985
     - 965
     - 1077
     - 1964
     - 1138
   * - CPU of the bench, cpu_s (s)
     - 1187
     - 1210
     - 1311
     - 2216
     - 1400

Every row of the model bench is met at every corner. The ff_hot run came before the bench fitted both bands of a near tie (see the failure notes), and its cold starts at N = 8, 9 and 16 chose bands 4, 5 and 11, which it had not fitted, so those three ratios ran on tunings scaled from a neighbouring band. The bench as it stands has not run through at ff_hot: a run of it was stopped after its ``vlo`` and ``vhi`` points, by which it had measured bands 4 and 11 as used bands. The margins are least at tt, whose lowest bandwidth (8.27 MHz at N = 15) lies 3.4% over its limit, and at ss_hot, whose highest lies 7.7% under 12 MHz.

At tt, ss_cold and ff_cold the trim ends at code 0 for nearly every ratio. There the ring's Δc is 86 to 94 counts at tt, 93 to 102 at ss_cold and 99 to 110 at ff_cold against the design's 69.8, so its Kvco/N stands 1.24 to 1.57 times the design value, at and above the 1.27 that code 0 reaches. The rule asks for codes down to -0.9 at tt, -2.1 at ss_cold and -3.1 at ff_cold, the logic clips to 0 and raises ``trim_fail`` wherever the ask lies below -0.5 (three ratios at tt, all nine at the cold corners), and the loop gain is that of the 16 fixed units. Those corners meet their rows because the unit current is low there (0.46 µA at ss_cold), or because the control path is fast (ff_cold). The cure lies in the oscillator's gain, which should come to a reach of about ±18% about ``vmid`` (Δc near 70 counts), not in the trim.

The bench takes 1187 to 2216 s of CPU a corner against the 480 s that the CI budget allows it. Each used band needs five points of ten periods at 50 steps a period, about 600 time steps of 25 to 35 ms in the lean context, so the 35 to 40 points alone take 550 to 700 s, before the one cold start (about 100 s), the control starts (about 38 s each), the step record (110 to 140 s) and the pump and model runs (about 200 s). ff_cold costs most, because 15 of its runs at the 10 ps cap stopped at the swing target's ladder tap and ran again at half the step.
