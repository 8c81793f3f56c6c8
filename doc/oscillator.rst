Oscillator runs
===============

Every transistor-level frequency of the ring comes from one runner, ``fagri.oscillator.Ring``, which the oscillator, spread, model and loop benches share. It runs the ring in the macro's own context at one corner and one mismatch draw, and it keeps the end state of each run so that the next one starts oscillating.

Contexts
--------

Each run instantiates the macro ``fagri`` as a variant whose blocks keep their mismatch draws, so that every deck of one bench run is the same silicon. Blocks that a variant leaves out are padded to their draws. Every deck prints the ``delvtrand`` of one ring and one bias device (and of one pump device in the macro context), and the runner fails when two decks differ. Codes enter through kit buffers, and ``vctrl`` is a bench source through 10 Ω. The runner has two contexts, chosen by ``Ring(..., context=...)``.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - ``macro`` context (model and loop benches)
     - ``lean`` context (spread bench)
     - ``lean`` context as the oscillator bench runs it
   * - Bias with ladder, V-to-I, replica and servo amplifiers
     - 282
     - whole
     - whole
     - whole
   * - Ring: five cells, five band banks
     - 70 + 75
     - whole
     - whole
     - whole
   * - Band decoder
     - 110
     - whole
     - whole
     - padded, a source on each of its 29 outputs
   * - Both d2s
     - 2 × 28
     - whole
     - whole
     - whole
   * - Feedback divider
     - 138
     - its control and first 2/3 cell (48), counting at N = 16
     - padded (``dividers=False``)
     - padded
   * - Post-divider
     - 36
     - its first halving stage and the select at ÷1 (27)
     - padded (``dividers=False``)
     - padded
   * - Pump
     - 166
     - whole, with ``pump_en`` low
     - a diode on ``iref_cp`` in its place
     - a diode on ``iref_cp`` in its place
   * - Hold mux, idle
     - 36
     - padded
     - whole
     - whole
   * - PFD, filter, output driver
     - 134, 6, 14
     - padded, the PFD outputs held idle through kit buffers
     - padded
     - padded
   * - Code buffers of the bench
     - 2 × 6
     - two
     - two
     - two
   * - Total a deck, without the code buffers
     -
     - 767 devices
     - 563 devices (638 with the divider input stages)
     - 453 devices

The device counts are those of the netlist at 984a818, counted from the runner's own flattened variants. The whole macro has 1056 devices.

The ring's frequency depends on its bias, its banks and the decoder that switches them, and on what loads its last stage, so the lean context keeps exactly these. The hold mux sets ``vctrl`` only in hold, but while idle it parks ``hold_v`` on the main ladder's ``vmid``, and at the hot corners its leakage moves ``vmid`` and with it the V-to-I's reference, so it stays whole. The pump sits on the bias only through ``iref_cp``, the drain of the bias's pump reference branch, and the pump's input there is a diode (sixteen one-fin devices of 20 nm today, each with its own source degeneration). The lean context puts a diode of the same fins per length in its place, made of 20 nm devices (one of 16 fins today, without the degeneration), which draws no mismatch. The PFD, the filter and the output driver are left out, because ``vctrl`` is the bench's own source and nothing of them reaches the ring.

The oscillator bench cuts the lean context further, because its cost is almost all time steps of the lean deck and a step costs about the same for every device. With ``dividers=False`` the divider input stages are padded, so the d2s outputs see no divider load. With ``decoder_sources=True`` the band decoder is padded to its draws and a source holds each of its outputs at the rail that the decoder table gives for the band, so the bank switches' gates sit on ideal sources instead of the decoder's output devices. The decoder's nets and outputs are then no part of a start state. Together the two cuts moved bands 15 to 10 at vmid by −6 to +12 ppm (standalone probe at tt, seed 11, against the oscillator bench at 8d5cfd6, both at 50 steps a period from the same cold start, the probe reading six periods and the bench ten), and a band point took 12 s of CPU against 25 s to 28 s.

The bench measures what the lean context leaves out at every corner. It runs the band nearest 4 GHz at vmid again from that point's own end state, once in the lean deck and once in the whole macro with every block (1056 devices, every net that only its dividers drive started low, ``fb`` among them), at the same step and options, and prints the difference as ``context_error_ppm``. Against the per-point differences that matter here (band steps of about 9.5% and an overlap read to 1%), an error of a few tens of ppm is negligible.

Measured in standalone probes at tt, seed 11, from one cold start of band 15 at vmid at a 5 ps step, on the circuits before the bias was redesigned:

.. list-table::
   :header-rows: 1

   * - Deck
     - Devices
     - Time a step (ms)
     - Frequency against the macro context (ppm)
   * - macro context
     - 561 + 12
     - 23.7
     - 0
   * - lean context
     - 478 + 12
     - 19.2
     - +2.4
   * - lean context without the divider stages (spread bench)
     - 403 + 12
     - 17.5
     - +28

The cost of a step follows the device count at about 40 µs a device, so most of the ring bench's cost is the ring and its bias themselves. A lean context whose band decoder was replaced by two kit buffers with tied inputs (380 devices and 100 more RC nodes) ran no faster, at 23 ms a step on a loaded machine, and moved the frequency by about −100 ppm, so it was not adopted (standalone probe, tt). Sources add neither nodes nor devices, and the oscillator bench uses them.

Start states
------------

The TSPC dividers have no operating point that ngspice finds, so no run starts from a plain operating point. A cold run holds the dividers' dynamic nodes low and kicks the first ring stage 10 mV about its mid-swing level, then skips 12 ns. Its frequency still rises by 0.02% to 0.04% between 5 ns and 12 ns and by about 0.01% after that, because the d2s input coupling (2 MΩ) and the band capacitor plates settle with time constants of 3 ns to 6 ns (standalone probes, tt, seed 11).

Every other run starts from the node voltages that an earlier run printed at its end, solved with them held, so it starts oscillating and its slow nodes start settled. BSIM-CMG internal nodes (names with ``#``) take no ``.ic`` and are solved with the rest. Points at one control voltage run as a chain from the highest band down:

- A band start takes the end state of the band above. The band decoder is solved again, and each capacitor switch that changes takes the plate voltages of the nearest switch of its bank that already holds its new state. It skips 0.3 ns.
- A control start takes the end state of the same band at another control voltage, with every bias and pump node from an operating point at the new control voltage. It skips 5 ns (``control_skip``), and 3 ns in the oscillator bench.

After a control start at band 15 the frequency, read over four periods, still moved by about 130 ppm between 3 ns and 5 ns, rising at vhi and falling at vlo, and by up to 70 ppm more up to 6.4 ns (ring bench at tt, seed 11, at 8d5cfd6). The bench's 3 ns skip therefore reads its band 15 at vlo and vhi about 130 ppm off the 5 ns figure, and the chain below settles as it goes.

A chain runs downward because a capacitor that switches on starts close to its settled state, while one that switches off takes about 1.5 ns to lose the error of its copied plates (standalone probe, tt).

Against cold runs that skip 30 ns, at the same step, the chained points agree within 60 ppm (ring bench at tt with ``--at compare=1``, seed 11, schematic):

.. list-table::
   :header-rows: 1

   * - Point
     - Start
     - Chained (GHz)
     - Long run (GHz)
     - Difference (ppm)
   * - band 15 at vmid
     - cold, 12 ns skip
     - 6.44521
     - 6.44556
     - -55
   * - band 8 at vmid
     - seventh band start of the chain
     - 2.85008
     - 2.85003
     - +18
   * - band 3 at vlo
     - control start, then twelve band starts
     - 1.22083
     - 1.22079
     - +32

Time step and run length
------------------------

Each run takes a maximum step of one fiftieth of the period it expects (``steps``, 50), never above 10 ps, and its measurement is kept only if the step lies within 0.9 to 1.01 of that for the frequency it found. Otherwise it runs again from its own end state. Bands below 2 GHz therefore run at more than 50 steps a period (100 at 1 GHz), because from 11 ps on trap fails to converge at the ladder tap that feeds the swing target. At 50 steps a period the frequency reads about 0.34% low, as the square of the step (3.5993, 3.6088 and 3.6112 GHz at 50, 100 and 200 steps a period, band 10 at vmid, tt, seed 11, standalone probe), so runs that are compared must use the same steps a period, and every point records its steps a period. A band at 100 steps a period reads about 0.25% higher than it would at 50, which is small against the band steps of about 9.5% and the overlap of adjacent bands. At 40 steps a period the oscillator bench read every point above 2.5 GHz about 0.14% lower than at 50 (ring bench at tt, seed 11, at 984a818), and it stays at 50, because the time saved was small (see Cost).

Each point runs for its skip plus 1.5 more periods than it must hold (``periods``, ten by default) at the lowest frequency it expects, so that those whole periods follow the skip at any phase. A run that finds fewer runs again from its end state, sized from what it saw, and one of ten or more periods fails with fewer than eight.

The oscillator bench reads two periods and the spread bench four. Single periods at 50 steps a period alternate long and short by up to 200 ppm, so the count is even. Over the band starts of the ring bench at tt (seed 11, at 8d5cfd6) the first four whole periods after the skip read within 18 ppm of the first ten in the bands below 5 GHz, and within 52 ppm in the top bands, where a chain still settles from its cold or control start. Six periods read within 33 ppm, and odd counts read further off than the even counts around them. Over the 52 band points of the ring bench at tt and at ff_cold (seed 11, runs of the bench as at 22c7015 but with four periods), the first two whole periods read within 113 ppm of the four or five that each run held, 35 and 49 ppm rms. In the context check two periods read the lean deck and the whole macro 129 ppm apart at ff_cold, where four had read them within 45 ppm, so the check reads four.

A control start takes its step from ``control_margin`` times the frequency it guesses from the design gain of 1.33 per volt, 1.1 by default. Band 15 lands at 0.97 to 1.06 of that guess over the corners, so with 1.1 the top band at ``vhi`` missed the step window at tt and ran again. The oscillator bench sets 1.06, so a control start keeps the reading it takes after its skip. A cold run steps at 5 ps or 6 ps, which is 17 to 24 steps a period in band 15, and trap reads it 1% to 3% low. With ``rerun_trap`` set, as the oscillator bench sets it, the run again from its end state expects its frequency higher by ``TRAP_ERROR`` (8.5) over the square of the coarse run's steps a period, less that at 50, so it lands in the step window at once. Without it the run again expects 1.003 of the reading, and at ff_cold the cold start ran a third time.

Failed runs
-----------

A run that fails (an ngspice error, a time step too small, an analysis that stops short or an unreadable record) goes again from the same start, at most twice: first at half the step, then at a quarter of it with ``gmin=1e-11 itl1=500 itl4=50 chgtol=1e-17``. An operating point that fails goes again, at most twice, with those options and with ``.nodeset`` on every bias node at the value of the runner's first operating point (in the spread bench, that of the ring without mismatch). A run that fails its last retry goes once more at its first step and options, and an operating point with its retry's options, on ngspice's default sparse solver in place of KLU (the word ``sparse`` in the options), because KLU failed the operating point of a cold start in the lean deck at tt and ff_cold where the default solver converged (oscillator and start benches with the bias's start-up bypasses, schematic). A runner whose own options hold ``sparse`` runs every deck so and has no such extra run. The bench fails, with a non-zero exit, on the fourth failure of one run (the third on the default solver), on a ring that does not oscillate, and on any other error. Every retry is printed with its cause, and the bench prints their count as ``retries``. A retried point records its steps a period, which are then more than 50.

At ff_cold the ladder tap fails to converge from about 8 ps on, where 10 ps runs at tt. With ``failed_share`` set (0.5 in the oscillator bench), a failure caps the step of every later point of its chain at that share of the failed step, and every point of a later call of ``frequencies`` at that share of the least step that failed so far. A chain runs in order and a call starts after the last one has ended, so no point depends on which chain ran first or on the size of the pool. At 0.5 the points below such a cap run at the step of the failed point's own retry, at about 100 steps a period, which keeps range_low at ff_cold within 107 ppm of a run in which they had failed themselves, where 0.85 of the failed step read it 980 ppm lower. The model bench sets no share (Behavioural loop model, section Bench).

The oscillator bench at ss_hot stopped in CI on the operating point at vlo that starts the vlo chain, after 82 s of CPU, where the same deck takes about 1 s here (ring bench at ss_hot). Its log was not kept, so the cause is not known. The runner now retries such an operating point with the convergence aids.

Cost
----

The BSIM-CMG model costs about 14 µs per device and Newton iteration, and a time step of a frequency run takes 3.6 to 3.8 iterations at 50 steps a period, so the cost of a run follows its devices times its steps. Matrix loads are about 90% of a run's time, factoring and solving about 5%, and a band start's own operating point under the held state about 40 iterations (standalone probes, tt). Loosening reltol to 2e-3 or 5e-3, or vntol to 1e-5, saved only 3% to 7% of the iterations (standalone probes of band 15 at vmid, tt), and is not used. At 40 steps a period a step took more iterations, so the time points fell by a fifth and the bench's CPU by 6% (ring bench at tt, seed 11, at 984a818), and the bench stays at 50.

Every point and operating-point deck ends with ``rusage all``, and the runner keeps the Newton iterations of each run, those of its operating point and its accepted and rejected time points in the run's record. The oscillator bench prints their sums as ``iterations``, ``op_iterations`` and ``rejected_points``. Iterations are the measure to compare runs by, because the CPU seconds of one deck move by up to a third with the load that other jobs put on the machine. A band start's operating point under its held state takes 40 to 150 iterations through dynamic gmin stepping, because direct Newton from the held nodes does not converge within 400 iterations, with or without ``gshunt``, and ``uic`` stops the ring. That is about a tenth of a band point's iterations, and each of them costs about 2.7 times a transient iteration (standalone probes, tt).

signoff starts one job a CPU, a bench at one corner or a bench without corners once, in the order of the configuration, and the next as one ends. Every bench therefore sizes its process pool as the CPUs (``os.sched_getaffinity(0)``) over the jobs that run at once, rounded down and at least one. The jobs at once are the CPUs up to every job of the run, counted from ``signoff/fagri.toml`` and the corners of the files it includes. Reruns of faults are not counted. With six benches at five corners and the logic bench once (31 jobs), every bench has one worker on up to 31 CPUs, so that eight jobs run eight ngspice processes on eight CPUs. For a run of one bench at one corner, ``FAGRI_JOBS`` gives the jobs at once instead, so that ``FAGRI_JOBS=1`` gives that bench every CPU of its ``taskset``. ``FAGRI_CORNERS`` is read as the older name of the same setting where ``FAGRI_JOBS`` is not set. A configuration that cannot be read, or a setting that is not a whole number of jobs, stops the bench with exit code 2. The logic bench still caps its own pool at two workers and the CPUs.

Interface
---------

.. list-table::
   :header-rows: 1

   * - Call
     - Returns
   * - ``Ring(corner, pool, seed, mismatch=True, label="ring", start_skip=12e-9, dividers=True, context="macro", decoder_sources=False)``
     - the runner for one corner (``fagri.spice.Corner``) and draw, in the ``macro`` or the ``lean`` context, with the divider input stages unless ``dividers=False``, and with the band decoder's outputs driven by sources if ``decoder_sources=True``
   * - ``ladder()``
     - vlo, vmid and vhi from an operating point
   * - ``frequencies(points)``
     - the frequency at each (band, vctrl) pair, in order
   * - ``frequency(band, vctrl)``
     - the frequency at one point
   * - ``context_error(band, vctrl)``
     - the frequency of a point that has run, run again from its end state in this context and in the whole macro at the same step and options, and their difference in ppm
   * - ``waveform(band, control, stop, maxstep=None)``
     - time, the differential ring output, ``vctrl``, ``vbn`` and ``vbp`` of one run whose control source is an ngspice ``dc`` or ``pwl`` text, started from the end state of that band at the source's first value where one exists
   * - ``runs``
     - one record per run: name, kind, CPU and wall seconds, time points, Newton iterations in all and in its operating point, accepted and rejected time points, and for a frequency point its band, control voltage, start, skip, step, periods and steps a period
   * - ``retried``
     - one (run, cause) pair per retry
   * - ``failed_steps``, ``learned_cap()``
     - the maximum step of every run that failed, and the cap that they leave for later calls (None without ``failed_share``)
   * - ``adopt_decoder_table(other)``
     - nothing; the runner takes the band decoder table of another runner on the same netlist, which saves the decoder run of each mismatch draw
   * - ``pool_size(corners=None, cpus=None, configuration=CONFIGURATION, environ=None)``
     - the workers of one bench job; ``corners`` is still accepted from older callers and no longer sizes the pool
   * - ``configured_jobs(configuration)``
     - the jobs of a whole signoff run of that configuration

These attributes can be set after the runner is made:

.. list-table::
   :header-rows: 1

   * - Attribute
     - Default
     - Meaning
   * - ``fixed_step``
     - None
     - one maximum step for every frequency run, where frequencies of several runs are compared
   * - ``options``
     - empty
     - ngspice options of every run, for example ``chgtol=1e-17``
   * - ``max_step``
     - 10 ps
     - the cap of a run's maximum step
   * - ``cold_step``
     - 2.5 ps
     - the maximum step of a cold run
   * - ``steps``
     - 50
     - the steps a period of a frequency run's maximum step, below the cap
   * - ``periods``
     - 10
     - the whole periods that a frequency run must hold after its skip, in the context check as well
   * - ``control_skip``
     - 5 ns
     - the skip of a control start
   * - ``retries``
     - 2
     - retries of a failed run before the bench fails
   * - ``retry_options``
     - ``gmin=1e-11 itl1=500 itl4=50 chgtol=1e-17``
     - options added from the second retry on
   * - ``control_margin``
     - 1.1
     - the frequency a control start takes its step from, over its guess
   * - ``rerun_trap``
     - False
     - a run again from a run's own end state expects the trap error of that run's step
   * - ``failed_share``
     - None
     - the share of a failed step that caps the rest of its chain and later calls

Oscillator bench
----------------

The ``ring`` bench runs all 16 bands at vlo, vmid and vhi on seed 11, the loop bench's draw, in the lean context without the divider input stages and with the band decoder's outputs from sources. Each point reads two whole periods at 50 steps a period after its skip, a control start skips 3 ns and keeps the reading it takes after them, and a failed step caps the rest of its chain and every later call at half of that step. The context check reads four periods. It finds vlo, vmid and vhi from an operating point of the ladder and the band decoder's levels from a run of the decoder, so it depends on no device name inside the blocks. The local slope over the chord comes from the quadratic through the three points of each band whose vlo-to-vhi range reaches into 2.0 to 4.0 GHz, because only those bands carry the loop. It prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``fmin_ghz``, ``fmax_ghz``
     - band 0 at vlo and band 15 at vhi (rows range_low and range_high)
   * - ``overlap_pct``, ``overlap_band``
     - the least overlap of two adjacent bands as a share of the narrower band's vlo-to-vhi range, and the lower band of that pair (row band_overlap)
   * - ``bandNN_vlo_ghz`` and so on
     - the band table
   * - ``step_max_pct``, ``step_max_band``
     - the largest step at vmid from a band to the next
   * - ``reach_down_pct``, ``reach_up_pct``
     - the least reach below and above vmid over the bands
   * - ``slope_worst``, ``slope_worst_band``, ``slope_worst_v``
     - the local slope over the chord farthest from 1, from the quadratic through the three points of each used band
   * - ``context_band``, ``context_error_ppm``
     - the band nearest 4 GHz at vmid, and its frequency in the lean context against the whole macro's
   * - ``drift_hot_pct``, ``drift_cold_pct``, ``drift_low_supply_pct``, ``drift_high_supply_pct``
     - at tt only, that band at vmid again at 125 °C, -40 °C, 0.665 V and 0.735 V, against the tt point
   * - ``drift_temperature_span_pct``, ``drift_supply_span_pct``, ``drift_worst_pct``
     - the largest ratio between two temperatures and between two supplies, the tt point among them, and both spans together
   * - ``drift_reserve_counts``
     - the counts of the logic's 192-cycle trim window that hold the worst drift at the top of a band's reach
   * - ``retries``
     - runs that failed and went again
   * - ``cpu_s``, ``cpu_NAME_s``
     - CPU seconds of the bench and of each run

With ``--at compare=1`` the bench also runs three of its points cold with a 30 ns skip at the same step as the chained point: the top band at vmid, band 8 at vmid and band 3 at vlo.

At tt the bench also records how far the ring drifts after a calibration. The band nearest 4 GHz at vmid, the band that the search chooses, runs again at each end of the temperature range and at each end of the supply range, with its band code held and ``vctrl`` at the ``vmid`` that the ladder gives there, because the hold ladder sets the calibration's control voltages from the supply. The pump code plays no part in the lean context. Each drift point starts from the tt point's end state with the bias solved at its own condition, as a control start does, and keeps the same skip and step. The corner's header is copied into the run folder with its ``.temp`` line or its ``vdd`` parameter replaced (``Corner.shifted``), so that process, spreads and mismatch draw stay those of tt. The worst drift is that of a ring calibrated where it runs fastest and run where it runs slowest, (1 + span over temperature) · (1 + span over supply) − 1. A ring that slows by that much needs a count at ``vhi`` of 192 · (1 + drift), which gives ``drift_reserve_counts`` (the logic's ``DRIFT_RESERVE``, the logic guide, section Band search). The four points cost about 55 s of CPU at tt.

Results of the oscillator bench on the schematic netlists, seed 11, from ``FAGRI_JOBS=1 taskset -c CORES signoff sim signoff/fagri.toml ring --corner CORNER`` on cores shared with other runs. The runs before are at e5f764c with ``rusage all`` added to its decks, one worker each. The run after at tt is at 22c7015 (one worker) and the run after at ff_cold at 4e1aaf5 (two workers), which differ only in the cap after a failed step, and tt met no failure.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, e5f764c
     - tt, after
     - ff_cold, e5f764c
     - ff_cold, after
   * - fmin_ghz (at most 2.0)
     - 1.22432
     - 1.22428
     - 1.86622
     - 1.86642
   * - fmax_ghz (at least 4.0)
     - 10.0240
     - 10.0264
     - 14.3108
     - 14.3157
   * - overlap_pct (at least 10), band
     - 73.673 (14)
     - 73.693 (14)
     - 77.886 (14)
     - 77.917 (13)
   * - Largest band step at vmid (%), band
     - 12.242 (2)
     - 12.244 (2)
     - 11.895 (1)
     - 11.889 (1)
   * - Least reach below and above vmid (%)
     - −18.369, +18.016
     - −18.387, +18.032
     - −19.430, +19.287
     - −19.445, +19.329
   * - Local slope over the chord farthest from 1, quadratic (band)
     - 0.9688 (2)
     - 0.9687 (2)
     - 0.9370 (1)
     - 0.9370 (1)
   * - The same, cubic through five points (band)
     - 0.9622 (1)
     - 0.9635 (1)
     - 0.9328 (3)
     - 0.9327 (0)
   * - context_error_ppm (band at vmid)
     - +4.7 (8)
     - +6.2 (8)
     - −0.9 (5)
     - −23.5 (5)
   * - Frequency points; retries
     - 56; 0
     - 55; 0
     - 62; 5
     - 57; 2
   * - Time points
     - 27,995
     - 21,135
     - 32,254
     - 24,778
   * - Newton iterations of every run, failed runs included
     - 119,679
     - 93,459
     - 180,103
     - 135,759
   * - CPU of the bench (s), workers
     - 696, 1
     - 514, 1
     - 809, 1
     - 582, 2
   * - Wall time of the bench (s)
     - 704
     - 515
     - 815
     - 374

Every band point moved by −110 to +239 ppm at tt, and by −184 to +342 ppm at ff_cold but for band 2 at vlo (−2210 ppm), which had failed at 8.3 ps at e5f764c and read again at half the step, so at twice the steps a period, and now runs at its planned step. range_high moved by +239 and +342 ppm, the top band at vhi now keeping the reading of its control start after 3 ns where it had run again. range_low moved by −33 and +107 ppm and the least overlap by 0.03 points. The slopes over the chord moved by at most 0.0013. At ff_cold two runs failed to converge, band 1 at vlo and band 0 at vmid, where five had, and the least overlap now lies between bands 13 and 14 instead of 14 and 15. The bench took 22% and 25% fewer Newton iterations, and its CPU seconds fell by 26% and 28%, though those move by up to a third with the load of the machine.

At e5f764c the 119,679 iterations at tt went into the band points at 50 steps a period (56,641 in 38 runs), the points at the 10 ps cap (21,458 in 11 runs), the four control starts (19,560), the cold start (11,674), the two runs again from their own end states (2,805), the context check (4,414, of them 2,507 in the whole macro, whose iterations cost about 2.3 times those of the lean deck) and five operating points (3,127). After the cut the band points took 40,982, the points at the cap 15,201 and the control starts 17,407, while the cold start (11,396) and the context check (4,300) stayed.

Runs at ab94850
~~~~~~~~~~~~~~~

The runs after are at ab94850 (four periods, the two cuts of the lean context and a 3 ns control skip). The run before at tt is the bench at 8d5cfd6 on the same netlist and header, run as signoff runs it. All ran on two cores shared with one or two other runs, which makes their CPU seconds higher than in CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
   * - fmin_ghz (at most 2.0)
     - 1.01892
     - 1.01835
     - 1.03974
     - 1.12857
     - 0.721112
     - 1.55818
   * - fmax_ghz (at least 4.0)
     - 8.64256
     - 8.6417
     - 8.86814
     - 8.99506
     - 6.19218
     - 12.1238
   * - overlap_pct (at least 10), band
     - 76.269 (14)
     - 76.249 (14)
     - 79.944 (14)
     - 71.564 (13)
     - 71.353 (14)
     - 78.749 (9)
   * - Largest band step at vmid (%), band
     - 12.235 (0)
     - 12.233 (0)
     - 12.088 (0)
     - 12.267 (3)
     - 12.685 (11)
     - 11.957 (0)
   * - Least reach below and above vmid (%)
     - −19.341, +20.918
     - −19.332, +20.904
     - −20.704, +24.018
     - −16.641, +17.783
     - −17.818, +18.234
     - −19.396, +21.349
   * - Local slope over the chord farthest from 1, quadratic through three points
     - 1.0917 (band 4 at vhi)
     - 1.0915 (band 4 at vhi)
     - 0.8072 (band 3 at vlo)
     - 1.0768 (band 3 at vhi)
     - 1.0496 (band 7 at vhi)
     - 1.0967 (band 2 at vhi)
   * - The same, cubic through five points
     - 0.8915 (band 7 at vlo)
     - 0.8923 (band 7 at vlo)
     - 0.7967 (band 7 at vlo)
     - 0.8852 (band 6 at vlo)
     - 0.9060 (band 6 at vlo)
     - 0.8936 (band 8 at vlo)
   * - context_error_ppm (band at vmid)
     - +4.6 (band 10)
     - +15.3 (band 10)
     - +28.1 (band 10)
     - +2.5 (band 9)
     - +11.6 (band 13)
     - +3.2 (band 6)
   * - Frequency points, with runs again; retries
     - 56; 1
     - 55; 0
     - 58; 0
     - 56; 0
     - 55; 0
     - 62; 6
   * - Time points
     - 50,524
     - 27,289
     - 28,489
     - 27,543
     - 28,757
     - 31,100
   * - CPU of the bench (s)
     - 2373
     - 905
     - 1060
     - 818
     - 790
     - 1123
   * - Wall time of the bench (s)
     - 2401
     - 1342
     - 1508
     - 1218
     - 1200
     - 1522

Against the run before, every point of the band table at tt moved by less than 60 ppm, except band 0 at vlo (−559 ppm), which failed to converge at 10 ps in the run before and was read again at half the step, so at twice the steps a period. Bands 15 to 13 at vlo read 128, 86 and 55 ppm higher and at vhi 100, 61 and 53 ppm lower, from the shorter control skip. The slopes over the chord moved by at most 0.0013 (the cubic in band 11, whose halfway points run from a control start), and the ratios of band steps, reach and overlap by at most 0.02 points of a percent. A band whose quadratic is near symmetric reads its slope farthest from 1 at either end, so ``bandNN_slope_worst`` of bands 5, 6 and 10 flipped between about 0.91 and 1.09 at unchanged curvature. Without the shorter control skip, the same bench at 744c495 read every point within 56 ppm of the run before, band 0 at vlo aside, and took 952 s of CPU.

The rows are met at every corner. At ff_cold six runs in bands 0 to 2 failed to converge at the 10 ps cap and went again at half the step. The local slope over the chord misses the architecture's ±5% at every corner run, which is a property of the circuit.

The bench took 905 s of CPU at tt against 2373 s before, 0.38 of it, on 27,289 time points against 50,524. Of the 905 s, the band points at 50 steps a period took about 410 s, those at the 10 ps cap 184 s, the four control starts 121 s, the cold start 76 s, the context check's whole-macro run 63 s and its lean run 13 s, and the operating points and the decoder run 37 s. The rest of the saving comes from the cheaper step of the 453-device deck (29 ms against 44 ms a time point here).

Doubled ring and narrowed bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring's noise goes as the inverse of its current when every device and capacitor scales together, so every fin of the delay cell and every band capacitor and switch were doubled, with the tail degeneration and the plate resistors halved. The tails mirror ``vbn``, so the tail current doubles at the same bias. With the bank unchanged, the doubled ring ran 0.4% faster in band 0 and 6.4% faster in band 15, as fits a fixed wire load and d2s input that weigh half as much against its own capacitance: fmin_ghz 1.22889 against 1.22428, fmax_ghz 10.6652 against 10.0264, the least overlap 71.35% against 73.69% and the largest step 12.73% against 12.24% (oscillator bench at tt, seed 11, at 7e0ca4c against 22c7015). The lean context's supply current at tt with ``vctrl`` at vmid rose from 3.34 mA to 5.94 mA (standalone operating points of the bench's deck, schematic), which puts the macro's analog power at about 4.5 mW against the 2.64 mW of the closed-loop bench in the CI run of 422b8a0. The closed-loop bench was not run on the doubled ring.

The bank was then narrowed from the top. Its 15 pairs and its fixed capacitor give steps of 10% at tt, where the old bank took 12.4%, and its band 0 sits 12% below the doubled ring's. The span from band 0 at vlo to band 15 at vhi is then a ratio of 6.2 at tt, against 8.2 before and 8.7 for the doubled ring with the old bank. Two cuts came first (Design failures, section Oscillator bench): steps of 9.5% whose top band came out 3% slow, and, corrected, steps of 9.41% to 9.52% that met every range row but left too little of the reach for the drift reserve at the ends of the range. Results of the oscillator bench on the schematic netlists, seed 11, at 56e2660, ``FAGRI_JOBS=3 taskset -c 0-2 signoff sim signoff/fagri.toml ring --corner CORNER`` with one worker a corner, three corners at once beside other runs:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - fmin_ghz (at most 2.0)
     - 1.08165
     - 0.748144
     - 1.19424
     - 1.65446
     - 1.12926
   * - fmax_ghz (at least 4.0)
     - 6.70514
     - 4.56335
     - 7.42967
     - 9.91429
     - 6.66663
   * - overlap_pct (at least 10), band
     - 78.23 (14)
     - 73.22 (14)
     - 80.74 (14)
     - 81.19 (14)
     - 74.34 (14)
   * - Largest band step at vmid (%), band
     - 10.026 (8)
     - 10.371 (13)
     - 9.920 (0)
     - 9.793 (0)
     - 10.063 (7)
   * - Least reach below and above vmid (%)
     - −18.81, +18.74
     - −16.75, +15.77
     - −20.18, +20.08
     - −19.86, +20.24
     - −16.50, +16.23
   * - Local slope over the chord farthest from 1, quadratic (band)
     - 1.0244 (4)
     - 1.0563 (15)
     - 1.0429 (2)
     - 0.9414 (2)
     - 0.9900 (13)
   * - The same, cubic through five points
     - 0.9677
     - 0.9072
     - 0.9427
     - 0.9379
     - 0.9694
   * - context_error_ppm (band at vmid)
     - +12.2 (11)
     - +8.7 (15)
     - +15.8 (10)
     - −0.6 (7)
     - +5.7 (11)
   * - Frequency points; retries
     - 59; 0
     - 54; 0
     - 55; 0
     - 57; 2
     - 55; 0
   * - Newton iterations
     - 113,535
     - 83,582
     - 100,992
     - 129,789
     - 84,177
   * - CPU of the bench (s)
     - 493
     - 409
     - 396
     - 539
     - 355

At tt the steps run from 9.93% to 10.03%. range_high keeps 14% at ss_hot and range_low 17% at ff_cold, the two corners that bound them. The logic's drift reserve of 25 counts needs a little more: 4 GHz needs 4.52 GHz at ``vhi`` in its band and 2 GHz needs 1.74 GHz at ``vlo``, which ff_cold holds and ss_hot does not (band 0 at ``vlo`` 1.55 GHz at ff_cold, band 15 at ``vhi`` 4.44 GHz at ss_hot, CI run of 914c728). At ss_hot 4 GHz falls in band 15, 5.4% above its vmid of 3.80 GHz in the same run, so ``band_fail`` rises at N = 16 at ss_hot while the loop locks. The top band reaches 9.91 GHz at ff_cold with ``vctrl`` at vhi, against 14.31 GHz before, so the dividers see a lower top frequency. The tt CPU holds the four drift points (about 55 s), and a band point costs about the same as before, since the device count did not change. The Newton iterations of the five corners add up to 512,075, against 93,459 at tt and 135,759 at ff_cold before.

The ring runs fastest at ff and -40 °C at the low supply (design review of the calibrated loop, CR18), a condition that the corners leave out. On the corrected 9.5% bank the bench at ff_cold with ``--at vdd=0.665`` read fmin_ghz 1.87753, 5.2% above the 1.7844 GHz at 0.735 V, with the ladder's vlo at 0.190 V against 0.210 V (oscillator bench at fa1b042, seed 11). The design review's 1.6% was the shift with ``vctrl`` at vmid, and band 0 at vlo moves by more. On the bank above the same run read fmin_ghz 1.74082 (oscillator bench at 56e2660, seed 11, 453 s of CPU), so range_low holds there with 15% to spare, but 2 GHz then counts 167.1 at ``vlo`` against the 167 that the drift reserve allows, which is at the reserve's edge.

Drift after a calibration
~~~~~~~~~~~~~~~~~~~~~~~~~

The drift points of the runs above at tt, band 11 at vmid (3.8608 GHz at 0.3500 V), with the band held and ``vctrl`` at each condition's vmid:

.. list-table::
   :header-rows: 1

   * - Condition
     - vmid (V)
     - Drift (%)
   * - 125 °C
     - 0.3507
     - −4.95
   * - −40 °C
     - 0.3500
     - +4.87
   * - 0.665 V
     - 0.3325
     - +1.20
   * - 0.735 V
     - 0.3675
     - −0.89

The spans are 10.33% over temperature and 2.12% over supply, and 12.67% together, from −40 °C at 0.665 V to 125 °C at 0.735 V. That needs 24.3 counts of the 192-cycle trim window at the top of a band's reach, and the logic keeps 25 (``DRIFT_RESERVE``). The doubled ring with the old bank drifted −4.98%, +4.95%, +1.28% and −0.94% in band 8 (12.93% together, oscillator bench at 7e0ca4c), and the bank of 9.5% steps 12.71% in band 11 (d9146da), so the drift hardly depends on the bank. With a half step of 4.9% on top of the reserve a band needs a reach of about +18.5% and −17.1%. In the CI run of 914c728 tt, ss_cold and ff_cold have it with room, ff_hot just (−19.4% and +18.7%), and ss_hot does not (−18.9% and +16.9%), each the least over the 16 bands (Doubled wire loads, section Ring). There the logic raises ``band_fail`` for a target in the upper part of a band, and lock holds over a smaller drift after calibration.

Spread bench
------------

The ``spread`` bench runs at vmid over seeds 1 to 9 at tt, with ``delvtrand`` of ``vt_sigma`` on every device, in the lean context without the divider stages and with the band decoder's outputs from sources, as the oscillator bench runs it. It first finds the band nearest 4 GHz at vmid on the ring without mismatch, by the band search of the loop bench, and every draw runs in that band. Each draw is other silicon, so each starts cold and skips 1.5 ns, which reads within about 0.3% of the settled frequency against a spread of several percent, and then reads four whole periods. It prints each seed's frequency, the mean and ``sigma_pct``, the sample standard deviation over the mean (row ring_spread, at most 6%), and each run's CPU.

The row is held at tt alone, and ``signoff run`` evaluates it at tt alone. At any other corner (``signoff sim ... spread --corner ss_hot``, for example) the bench reads the netlist, checks that it holds the ring's leaves, prints ``measured_corner = 0`` and why nothing is measured, and exits 0 in about 0.1 s of CPU.

Against ten periods with the decoder in the deck, the four periods and the decoder's sources moved the draws by −525 to +109 ppm and ``sigma_pct`` from 4.2428% to 4.2365%, and cut the bench from 219.5 s to 130.4 s of CPU and its time points from 12,234 to 7,609 (``signoff sim signoff/fagri.toml spread --corner tt``, nominal search without mismatch and seeds 1 to 9, schematic, at e5f764c with two workers and at dfd9f0c with one, on cores shared with other runs). The nominal band search found band 9 nearest 4 GHz, and the nine draws ran from 3.569 to 4.048 GHz about a mean of 3.783 GHz, so the row is met with 1.76 points of margin. On the doubled ring with the bank of 10% steps the nominal search found band 12, and the nine draws ran from 3.521 to 3.984 GHz about a mean of 3.728 GHz with ``sigma_pct`` 4.1472%, 1.85 points inside the row (spread bench at 56e2660, tt, seeds 1 to 9, 232 s of CPU beside two other runs).
