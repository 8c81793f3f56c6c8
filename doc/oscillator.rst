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
     - 215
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

The bench measures what the lean context leaves out at every corner. It runs the band nearest 4 GHz at vmid again from that point's own end state, once in the lean deck and once in the whole macro with every block (1056 devices, every net that only its dividers drive started low, ``fb`` among them), at the same step and options, and prints the difference as ``context_error_ppm``. Against the per-point differences that matter here (band steps of about 12% and an overlap read to 1%), an error of a few tens of ppm is negligible.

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

Each run takes a maximum step of one fiftieth of the period it expects (``steps``, 50), never above 10 ps, and its measurement is kept only if the step lies within 0.9 to 1.01 of that for the frequency it found. Otherwise it runs again from its own end state. Bands below 2 GHz therefore run at more than 50 steps a period (100 at 1 GHz), because from 11 ps on trap fails to converge at the ladder tap that feeds the swing target. At 50 steps a period the frequency reads about 0.34% low, as the square of the step (3.5993, 3.6088 and 3.6112 GHz at 50, 100 and 200 steps a period, band 10 at vmid, tt, seed 11, standalone probe), so runs that are compared must use the same steps a period, and every point records its steps a period. A band at 100 steps a period reads about 0.25% higher than it would at 50, which is small against the band steps of about 12% and the overlap of adjacent bands. At 40 steps a period the oscillator bench read every point above 2.5 GHz about 0.14% lower than at 50 (ring bench at tt, seed 11, at 984a818), and it stays at 50, because the time saved was small (see Cost).

Each point runs for its skip plus 1.5 more periods than it must hold (``periods``, ten by default) at the lowest frequency it expects, so that those whole periods follow the skip at any phase. A run that finds fewer runs again from its end state, sized from what it saw, and one of ten or more periods fails with fewer than eight.

The oscillator bench reads four periods. Single periods at 50 steps a period alternate long and short by up to 200 ppm, so the count is even, and over the band starts of the ring bench at tt (seed 11, at 8d5cfd6) the first four whole periods after the skip read within 18 ppm of the first ten in the bands below 5 GHz, and within 52 ppm in the top bands, where a chain still settles from its cold or control start. Six periods read within 33 ppm, and odd counts read further off than the even counts around them.

Failed runs
-----------

A run that fails (an ngspice error, a time step too small, an analysis that stops short or an unreadable record) goes again from the same start, at most twice: first at half the step, then at a quarter of it with ``gmin=1e-11 itl1=500 itl4=50 chgtol=1e-17``. An operating point that fails goes again, at most twice, with those options and with ``.nodeset`` on every bias node at the value of the runner's first operating point (in the spread bench, that of the ring without mismatch). The bench fails, with a non-zero exit, on the third failure of one run, on a ring that does not oscillate, and on any other error. Every retry is printed with its cause, and the bench prints their count as ``retries``. A retried point records its steps a period, which are then more than 50.

The oscillator bench at ss_hot stopped in CI on the operating point at vlo that starts the vlo chain, after 82 s of CPU, where the same deck takes about 1 s here (ring bench at ss_hot). Its log was not kept, so the cause is not known. The runner now retries such an operating point with the convergence aids.

Cost
----

The BSIM-CMG model costs about 14 µs per device and Newton iteration, and a time step of a frequency run takes 3.6 to 3.8 iterations at 50 steps a period, so the cost of a run follows its devices times its steps. Matrix loads are about 90% of a run's time, factoring and solving about 5%, and a band start's own operating point under the held state about 40 iterations (standalone probes, tt). Loosening reltol to 2e-3 or 5e-3, or vntol to 1e-5, saved only 3% to 7% of the iterations (standalone probes of band 15 at vmid, tt), and is not used. At 40 steps a period a step took more iterations, so the time points fell by a fifth and the bench's CPU by 6% (ring bench at tt, seed 11, at 984a818), and the bench stays at 50.

signoff runs the five corners of a bench side by side, so the process pool of the oscillator bench has ``os.sched_getaffinity(0)`` divided by five workers, rounded up, or divided by ``FAGRI_CORNERS`` where that is set. The spread bench runs at tt alone and takes ``os.sched_getaffinity(0)`` workers.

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
     - one record per run: name, kind, CPU and wall seconds, time points, and for a frequency point its band, control voltage, start, skip, step, periods and steps a period
   * - ``retried``
     - one (run, cause) pair per retry
   * - ``adopt_decoder_table(other)``
     - nothing; the runner takes the band decoder table of another runner on the same netlist, which saves the decoder run of each mismatch draw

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

Oscillator bench
----------------

The ``ring`` bench runs all 16 bands at vlo, vmid and vhi on seed 11, the loop bench's draw, in the lean context without the divider input stages and with the band decoder's outputs from sources. Each point reads four whole periods at 50 steps a period after its skip, and a control start skips 3 ns. It finds vlo, vmid and vhi from an operating point of the ladder and the band decoder's levels from a run of the decoder, so it depends on no device name inside the blocks. The local slope over the chord comes from the quadratic through the three points of each band whose vlo-to-vhi range reaches into 2.0 to 4.0 GHz, because only those bands carry the loop. It prints:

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
   * - ``retries``
     - runs that failed and went again
   * - ``cpu_s``, ``cpu_NAME_s``
     - CPU seconds of the bench and of each run

With ``--at compare=1`` the bench also runs three of its points cold with a 30 ns skip at the same step as the chained point: the top band at vmid, band 8 at vmid and band 3 at vlo.

Results of the oscillator bench on the schematic netlists, seed 11, from ``signoff sim signoff/fagri.toml ring --corner CORNER``. The runs after are at ab94850 (four periods, the two cuts of the lean context and a 3 ns control skip). The run before at tt is the bench at 8d5cfd6 on the same netlist and header, run as signoff runs it. All ran on two cores shared with one or two other runs, which makes their CPU seconds higher than in CI.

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

Spread bench
------------

The ``spread`` bench runs at vmid over seeds 1 to 9 at tt, with ``delvtrand`` of ``vt_sigma`` on every device, in the lean context without the divider stages. It first finds the band nearest 4 GHz at vmid on the ring without mismatch, by the band search of the loop bench, and every draw runs in that band. Each draw is other silicon, so each starts cold and skips 1.5 ns, which reads within about 0.3% of the settled frequency against a spread of several percent. It prints each seed's frequency, the mean and ``sigma_pct``, the sample standard deviation over the mean (row ring_spread, at most 6%), and each run's CPU.

The row is held at tt alone, and ``signoff run`` evaluates it at tt alone. At any other corner (``signoff sim ... spread --corner ss_hot``, for example) the bench reads the netlist, checks that it holds the ring's leaves, prints ``measured_corner = 0`` and why nothing is measured, and exits 0 in about 0.1 s of CPU.

On the present circuits the nominal band search found band 9 (3.894 GHz) nearest 4 GHz, and the nine draws ran from 3.553 to 4.104 GHz about a mean of 3.757 GHz, a sigma of 5.37%, so the row is met (``signoff sim signoff/fagri.toml spread --corner tt`` at ab94850, schematic, 454 s of CPU and 610 s of wall time on two cores shared with two oscillator bench runs). No run went again.
