Charge pump and pump bench
==========================

The pump (leaf ``cp``) delivers I_unit·(16 + code) on UP and on DN, where ``icp3..icp0`` is the code that the gain trim sets. Its current comes from one degenerated nMOS master on the DN side: sixteen fixed 2-fin units and binary legs of 1, 2, 4 and 8 units, each unit a 20 nm slvt device on 300 kΩ, mirrored from a diode of sixteen 1-fin units on 600 kΩ at ``iref_cp``. Every leg returns through an rvt switch of 2 fins a unit, and the fixed units return through one 32-fin rvt switch that is always on, so that a fixed unit and a switched unit sit on the same drop and carry the same current.

A comparator on ``vctrl`` against ``vref`` (0.45 vdd) picks where the master works. Above ``vref`` it is the DN current itself, and a servo trims a 48-fin pMOS stack on the UP side until the idle dump node, fed by both sides, sits at ``vctrl`` with no net current. Below ``vref`` the master feeds a pMOS diode of sixteen 2-fin units, whose drain a regulator holds at ``vref``, and its copy of sixteen units is the UP current. The servo then trims a 48-fin nMOS stack on the DN side. The trim that is not in use is parked with its gate at its rail and its middle node pulled to the rail of its source, so that its leakage stays out of the pump. UP and DN steer between ``vctrl`` and the dump through 4+4-fin transmission gates, behind 16-fin enable gates that ``pump_en`` holds.

Run the pump bench at one corner with::

    signoff sim signoff/fagri.toml pump --corner tt

Runs
----

The bench is ``benches/pump.py`` with its decks ``benches/pump.spice`` and ``benches/pump_pfd.spice``. Each deck holds the transistor bias and pump with ``vctrl`` held by a source, and the codes, UP and DN come through kit buffers. Every current is read from the holding source inside a 0.28 ns pulse from the idle state: first UP and DN together, whose difference is the mismatch, then UP alone after DN has returned to the dump. The three control points are 0.15 V, ``vmid`` (0.5 vdd) and vdd - 0.15 V.

.. list-table::
   :header-rows: 1

   * - Run
     - What it does
   * - ``pump_op_POINT``
     - operating point of each control point with mismatch off, whose node voltages start every other run there
   * - ``pump_SEED_POINT``
     - the pulse pair at code 8 for each of the 20 mismatch draws (seeds 1 to 20) at each control point, every block drawn; draw 1 at ``vmid`` also runs codes 0 and 15 and the disabled pump
   * - ``pump_units_POINT``
     - the pulse pair with mismatch off at codes 0, 1, 2, 4, 8 and 15 at 0.15 V and ``vmid``
   * - ``pump_pfd``
     - the phase detector leaf with coincident reference and feedback edges, for the reset overlap

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``up_sigma_pct``
     - row pump_sigma: σ of UP over the draws in percent of its mean, the worst of the three points (``up_POINT_sigma_pct`` at each)
   * - ``mismatch_pct_max``
     - the largest magnitude of UP − DN over the mean of the two, over every draw and point
   * - ``overlap_ps``
     - the time that UP and DN are both high in the reset pulse
   * - ``static_phase_ps``
     - row pump_static_phase: ``mismatch_pct_max`` times ``overlap_ps``
   * - ``up_code0_ua``, ``up_code15_ua``, ``codeN_step_error_pct``
     - UP of draw 1 at ``vmid`` at the code ends, and its departure from (16 + code)/(16 + 8) of the code-8 current
   * - ``SIDE_POINT_fixed_units``
     - the code-0 current of UP or DN in switched units, the switched unit being the code-15 current less the code-0 current over 15 (16 for the rule)
   * - ``SIDE_POINT_legK_units``
     - leg K alone over the code-0 current, in switched units (1, 2, 4 and 8 for the rule)
   * - ``SIDE_POINT_unit_error_pct``, ``SIDE_POINT_unit_ua``
     - the worst departure from I_unit·(16 + code) over the six codes, with I_unit fitted to them by least squares, and that I_unit
   * - ``fixed_units_max``, ``fixed_units_min``, ``unit_error_pct_max``
     - the extremes of the unit figures over both sides and the two points where the units run, 0.15 V and ``vmid``. At vdd - 0.15 V they read within 1.2% of ``vmid`` at every corner (CI run of f77310b), so they no longer run there.
   * - ``leak_off_na``
     - the current into ``vctrl`` with ``pump_en`` low, the larger of idle and UP
   * - ``cpu_s``, ``wall_s``
     - CPU seconds of the bench's ngspice and Python processes, and its wall time

A line fit over the codes, as the model bench makes, reads a fixed part above 16 when the whole current grows less than in proportion to the code. The master's units have only about 0.1 V from drain to source at ``vmid``, and the steering path drops more at the higher codes, so the master gives 0.7% to 1.5% less per unit at code 15 than at code 0 (DC probe of the leaf, mismatch off). This is what is left of the fixed part at ``vmid`` and vdd - 0.15 V, 15.95 to 16.31 units with at most 0.5% departure from I_unit·(16 + code).

Results
-------

Figures of the pump bench on the schematic netlist at 4ee8706, from ``signoff sim signoff/fagri.toml pump --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`` with two corners at once on two cores. The draws are seeds 1 to 20, and the unit figures come from the runs with mismatch off.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - UP σ (%), worst point
     - 2.91
     - 3.31
     - 2.78
     - 2.68
     - 2.94
   * - worst UP−DN mismatch (%)
     - 2.32
     - 4.01
     - 1.70
     - 1.75
     - 4.46
   * - reset overlap (ps)
     - 91.8
     - 121.9
     - 114.8
     - 66.7
     - 72.5
   * - static phase budget (ps)
     - 2.13
     - 4.89
     - 1.96
     - 1.16
     - 3.24
   * - fixed units at ``vmid``, UP and DN
     - 16.20, 16.17
     - 16.18, 15.99
     - 16.19, 16.16
     - 16.12, 16.10
     - 16.11, 15.95
   * - fixed units at vdd - 0.15 V, UP and DN
     - 16.22, 16.16
     - 16.31, 15.95
     - 16.20, 16.16
     - 16.14, 16.11
     - 16.30, 15.97
   * - fixed units at 0.15 V, UP and DN
     - 16.54, 16.30
     - 16.46, 15.09
     - 16.49, 16.42
     - 16.68, 16.59
     - 16.69, 14.11
   * - worst departure from I_unit·(16 + code) (%)
     - 0.93
     - 2.08
     - 0.84
     - 1.16
     - 4.34
   * - CPU (s)
     - 222
     - 182
     - 193
     - 238
     - 171

The same bench on the leaf of f55135a, where the legs' switches were slvt, the fixed units returned straight to vss and the parked trims leaked into the pump, read 18.14 and 17.96 fixed units at ``vmid`` at ss_hot and 18.75 and 18.60 at ff_hot, up to 20.81 at 0.15 V, and a worst departure of 6.13% and 7.14% there. At tt, ss_cold and ff_cold it read 16.21 to 16.83 fixed units with 1.45% at most (pump bench at 4ee8706 with that leaf in place, every corner, schematic). Its σ and static phase were those of the CI run of 8673b0d to the last digit.

The worst departures are those of DN at 0.15 V at the hot corners. There DN follows UP within 1% up to code 8 but stands 3.6% (ss_hot) and 8.2% (ff_hot) above it at code 15, which inflates DN's switched unit, so that its legs read 0.92 and 0.85 of it. The draws at code 8 stay within the mismatch above. The lower servo leaves the dump node about 15 mV under ``vctrl`` at code 15 at 0.15 V (DC probe of the leaf at ss_hot, schematic at 6a09a41), which would give the squeezed DN trim more current in the pulse, when its drain moves to ``vctrl``. That cause has not been tested further. Rows pump_sigma and pump_static_phase are still missed at ss_hot, where the servo's offset on the squeezed UP trim sets the mismatch at vdd - 0.15 V (Design failures, "Servo offset at the squeezed end").

The model bench's pump fits at the lock voltage of N = 16 (seed 11, mismatch on) read 15.75 fixed units for UP and 15.58 for DN at ss_hot and 15.78 and 15.63 at ff_hot, where the CI run of 8673b0d read 17.85 and 17.70 and a run of the same bench at ff_hot 18.64 and 18.52 (model bench at 4ee8706, schematic). The nominal unit runs of the pump bench read 15.95 to 16.31 at ``vmid`` and vdd - 0.15 V, so the rest is likely the draw's, since sixteen fixed units average their offsets and each leg has fewer. The trimmed gains lie 0.956 to 1.009 of the trim rule's at ss_hot and 0.971 to 1.025 at ff_hot, against 1.037 to 1.124 and 1.078 to 1.128 before, and the pump gives 0.962 to 1.006 and 0.975 to 0.998 of its units at the trimmed codes. bandwidth_high is 12.50 MHz at ss_hot and 11.34 MHz at ff_hot, so ss_hot still misses its 12 MHz, which the design review puts on the slow control path and the filter's pole as well (Design review, section Review of the calibrated loop).
