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
     - ``lean`` context (oscillator and spread benches)
   * - Bias with ladder, V-to-I, replica and servo amplifiers
     - 100
     - whole
     - whole
   * - Ring: five cells, five band banks, band decoder
     - 60 + 75 + 110
     - whole
     - whole
   * - Both d2s
     - 2 × 28
     - whole
     - whole
   * - Feedback divider
     - 138
     - its control and first 2/3 cell (48), counting at N = 16
     - the same
   * - Post-divider
     - 36
     - its first halving stage and the select at ÷1 (27)
     - the same
   * - Pump
     - 85
     - whole, with ``pump_en`` low
     - a diode of 20 nm devices on ``iref_cp`` in its place
   * - Hold mux, idle
     - 36
     - padded
     - whole
   * - PFD, filter, output driver
     - 126, 6, 14
     - padded, the PFD outputs held idle through kit buffers
     - padded
   * - Code buffers of the bench
     - 2 × 6
     - two
     - two
   * - Total a deck
     -
     - 573 devices
     - 526 devices

The ring's frequency depends on its bias, its banks and the decoder that switches them, and on what loads its last stage, so the lean context keeps exactly these. The hold mux sets ``vctrl`` only in hold, but while idle it parks ``hold_v`` on the main ladder's ``vmid``, and at the hot corners its leakage moves ``vmid`` and with it the V-to-I's reference, so it stays whole. The pump sits on the bias only through ``iref_cp``, the drain of the bias's pump reference branch, and the pump's input there is a diode (eight one-fin devices of 400 nm today). The lean context puts a diode of the same fins per length in its place, made of 20 nm one-fin devices in series (two today), which draws no mismatch. The PFD, the filter and the output driver are left out, because ``vctrl`` is the bench's own source and nothing of them reaches the ring.

The bench measures what the lean context leaves out at every corner. It runs the band nearest 4 GHz at vmid again from that point's own end state, once in the lean deck and once in the whole macro with every block (842 devices, its other divider stages started low), at the same step and options, and prints the difference as ``context_error_ppm``. Against the per-point differences that matter here (band steps of about 12% and an overlap read to 1%), an error of a few tens of ppm is negligible.

Measured in standalone probes at tt, seed 11, from one cold start of band 15 at vmid at a 5 ps step:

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

The cost of a step follows the device count at about 40 µs a device, so most of the ring bench's cost is the ring and its bias themselves. A lean context whose band decoder was replaced by two kit buffers with tied inputs (380 devices and 100 more RC nodes) ran no faster, at 23 ms a step on a loaded machine, and moved the frequency by about −100 ppm, so it was not adopted (standalone probe, tt).

Start states
------------

The TSPC dividers have no operating point that ngspice finds, so no run starts from a plain operating point. A cold run holds the dividers' dynamic nodes low and kicks the first ring stage 10 mV about its mid-swing level, then skips 12 ns. Its frequency still rises by 0.02% to 0.04% between 5 ns and 12 ns and by about 0.01% after that, because the d2s input coupling (2 MΩ) and the band capacitor plates settle with time constants of 3 ns to 6 ns (standalone probes, tt, seed 11).

Every other run starts from the node voltages that an earlier run printed at its end, solved with them held, so it starts oscillating and its slow nodes start settled. BSIM-CMG internal nodes (names with ``#``) take no ``.ic`` and are solved with the rest. Points at one control voltage run as a chain from the highest band down:

- A band start takes the end state of the band above. The band decoder is solved again, and each capacitor switch that changes takes the plate voltages of the nearest switch of its bank that already holds its new state. It skips 0.3 ns.
- A control start takes the end state of the same band at another control voltage, with every bias and pump node from an operating point at the new control voltage. It skips 5 ns.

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

Each run takes a maximum step of one fiftieth of the period it expects, never above 10 ps, and its measurement is kept only if the step lies within 0.9 to 1.01 of that for the frequency it found. Otherwise it runs again from its own end state. Bands below 2 GHz therefore run at more than 50 steps a period (100 at 1 GHz), because from 11 ps on trap fails to converge at the ladder tap that feeds the swing target. At 50 steps a period the frequency reads about 0.34% low, as the square of the step (3.5993, 3.6088 and 3.6112 GHz at 50, 100 and 200 steps a period, band 10 at vmid, tt, seed 11, standalone probe), so runs that are compared must use the same steps a period, and every point records its steps a period. A band at 100 steps a period reads about 0.25% higher than it would at 50, which is small against the band steps of about 12% and the overlap of adjacent bands.

Each point runs for its skip plus 11.5 periods of the lowest frequency it expects, so that at least ten whole periods follow the skip, and it fails with fewer than eight. A run that finds fewer than ten periods runs again from its end state, sized from what it saw.

Failed runs
-----------

A run that fails (an ngspice error, a time step too small, an analysis that stops short or an unreadable record) goes again from the same start, at most twice: first at half the step, then at a quarter of it with ``gmin=1e-11 itl1=500 itl4=50 chgtol=1e-17``. An operating point that fails goes again with the same options. The bench fails, with a non-zero exit, on the third failure of one run, on a ring that does not oscillate, and on any other error. Every retry is printed with its cause, and the bench prints their count as ``retries``. A retried point records its steps a period, which are then more than 50.

The oscillator bench at ss_hot stopped in CI on the operating point at vlo that starts the vlo chain, after 82 s of CPU, where the same deck takes about 1 s here (ring bench at ss_hot). Its log was not kept, so the cause is not known. The runner now retries such an operating point with the convergence aids.

Cost
----

The BSIM-CMG model costs about 14 µs per device and Newton iteration, and a time step takes about 3 iterations, so a step costs about 40 µs a device. On a machine shared with other runs, the lean deck takes 19 ms to 26 ms a step. A chained point costs 12 s to 20 s of CPU, a control start 35 s to 55 s and the cold start about 50 s. Ten periods at 50 steps a period are at least 500 steps, so the 48 points of the band table cost at least 48 × 500 × 19 ms, about 7.6 minutes, before any start-up.

signoff runs the five corners of a bench side by side, so the process pool of the oscillator bench has ``os.sched_getaffinity(0)`` divided by five workers, at least one. The spread bench runs at tt alone and takes ``os.sched_getaffinity(0)`` workers.

Interface
---------

.. list-table::
   :header-rows: 1

   * - Call
     - Returns
   * - ``Ring(corner, pool, seed, mismatch=True, label="ring", start_skip=12e-9, dividers=True, context="macro")``
     - the runner for one corner (``fagri.spice.Corner``) and draw, in the ``macro`` or the ``lean`` context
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
   * - ``retries``
     - 2
     - retries of a failed run before the bench fails
   * - ``retry_options``
     - ``gmin=1e-11 itl1=500 itl4=50 chgtol=1e-17``
     - options added from the second retry on

Oscillator bench
----------------

The ``ring`` bench runs all 16 bands at vlo, vmid and vhi on seed 11, the loop bench's draw, in the lean context. It finds vlo, vmid and vhi from an operating point of the ladder and the band decoder's levels from a run of the decoder, so it depends on no device name inside the blocks. The local slope over the chord comes from the quadratic through the three points of each band whose vlo-to-vhi range reaches into 2.0 to 4.0 GHz, because only those bands carry the loop. It prints:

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

Results of the oscillator bench on the schematic netlists, seed 11, from ``signoff sim signoff/fagri.toml ring`` at each corner (tt with ``--at compare=1``, whose comparison runs are left out of its CPU here):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - fmin_ghz (at most 2.0)
     - 0.861
     - 0.547
     - 0.858
     - 1.391
     - 0.954
   * - fmax_ghz (at least 4.0)
     - 7.82
     - 4.81
     - 7.93
     - 12.26
     - 7.96
   * - overlap_pct (at least 10)
     - 78.3
     - 70.6
     - 78.8
     - 83.0
     - 74.1
   * - Largest band step at vmid (%)
     - 12.4
     - 13.0
     - 12.5
     - 12.1
     - 12.3
   * - Least reach below and above vmid (%)
     - -22.7, +21.3
     - -18.8, +17.1
     - -23.3, +21.2
     - -25.3, +24.1
     - -19.2, +18.3
   * - Worst local slope over the chord
     - 0.867 (band 13 at vhi)
     - 0.814 (band 15 at vhi)
     - 0.825 (band 13 at vhi)
     - 0.838 (band 1 at vlo)
     - 0.883 (band 12 at vhi)
   * - Frequency points, with runs again
     - 71
     - 66
     - 76
     - 89
     - 70
   * - CPU of the bench (s)
     - 2176
     - 1950
     - 2475
     - 2591
     - 1710

The rows are met at every corner. The reach at ss_hot and ff_hot and the local slope at every corner miss the architecture's ±20% and ±5%, and the bench takes 29 to 43 CPU-minutes a corner against about 8 planned: 48 points of ten periods at 50 steps a period cost at least 48 × 555 time points of 34 ms, 15 minutes, before any start-up.

Spread bench
------------

The ``spread`` bench runs band 11, the band nearest 4 GHz at vmid at tt, at vmid over seeds 1 to 9 at tt, with ``delvtrand`` of ``vt_sigma`` on every device. Each draw is other silicon, so each starts cold and skips 1.5 ns, which reads within about 0.3% of the settled frequency against a spread of several percent, and leaves the divider stages out. It prints each seed's frequency, the mean and ``sigma_pct``, the sample standard deviation over the mean (row ring_spread, at most 6%).

On the present circuits the nine draws run from 2.507 to 6.090 GHz about a mean of 4.354 GHz, a sigma of 23.8%, so the row is missed (``signoff sim signoff/fagri.toml spread --corner tt``, schematic, 253 s of CPU, three draws measured again for the length or step of their first run).
