Closed-loop bench
=================

The closed-loop bench (``loop``) runs the PLL at 4 GHz, with N = 16, the ÷1 output, pump code 8 and the band from its own search, at one corner and on mismatch seed 11. A settling run of the whole macro on transistors would take far more than 30 minutes a corner, so the bench makes the two runs that the specification allows in its place: a settling run of the transistor bias, hold mux, PFD, pump and filter around a behavioural oscillator and dividers fitted at the same corner, and ten reference cycles of the whole macro on transistors, started in lock, with a step of the reference phase. Every figure names the run it comes from. Run the bench at one corner with::

    signoff sim signoff/fagri.toml loop --corner tt

Runs
----

The bench makes these runs at each corner, in this order. The fit's points, the core deck and the pump deck share the process pool, which comes from ``pool_size()``, so two corners on four cores get two workers each. The settling run follows the release run and the transistor run follows both.

.. list-table::
   :header-rows: 1

   * - Run
     - What it does
   * - ``fit_*``
     - Ring points in the oscillator runner's lean context: a band search at ``vmid`` that starts cold in band 15, four tuning points near the lock voltage, and a 10 mV ``vctrl`` step 8 ns into a run that goes on 12 ns after it, which gives the control path's delay and pole. Every point reads ten periods after its skip.
   * - ``core``
     - Operating point of the macro without its dividers at the fitted lock voltage, with the ring's gate loads on ``vbn`` and ``vbp``.
   * - ``pump``
     - UP and DN currents of the transistor pump into the lock voltage, from 1 ns pulses of each alone.
   * - ``release0``
     - 14 ns of the whole macro with the pump off, from the fit's ring state, until the ring's frequency over its last 4 ns agrees with the 4 ns before within 200 ppm. It gives the restart state, the macro's frequency against the fit and the rise time of the macro's ``fb`` edge. A release run that stops on a time-step failure is followed by ``release1``, which goes on at the same numerics from 0.5 ns short of the failure.
   * - ``settle``
     - 40 reference cycles of the transistor bias, hold mux, PFD, pump and filter around the fitted Verilog-A oscillator and dividers, from the fitted lock voltage and 2 ps of phase error at the detector, beyond the reference buffer's delay from the release run. The behavioural divider's ``fb`` edge takes the macro's 20% to 80% rise time from the release run. It runs again over 150 cycles once if its drift test fails.
   * - ``transistor``
     - Ten reference cycles of the whole macro from the restart, with the reference delayed by 200 ps from cycle 2 on. The run keeps every vector, so a transistor run that stops on a time-step failure gives the state at its last sample 0.5 ns short of the failure from its own record, then ``transistor_1_fine`` takes 1 ns about the failing detector event at chgtol 1e-17 C, and ``transistor_1`` goes on at the bench's numerics, at most once for each detector event after the step (eight times).
   * - ``model_base``, ``model_step``, ``model_half``
     - The behavioural loop on the same detector edges, without the step, with it and with half of it.

Every run whose ring frequency is compared with another's (the fit's points and its ``vctrl`` step, the release run and the transistor run) takes 50 steps a 4 GHz cycle, a 5 ps cap, at the default chgtol. A fit point or the ``vctrl`` step that stops on a time-step failure goes again once at the same step with chgtol at 1e-17 C, and the bench prints that it did. Note that such a retry is not at the same numerics as the runs it is compared with: at 1e-17 C the truncation control shortens the steps, and a release run at ff_cold ran 1456 ppm fast of the fit so. The release run therefore goes on from short of the failure at the same numerics instead, as the table above says. The transistor run at ff_cold failed again at the same detector event when it went on so, so it takes only the 1 ns about that event at 1e-17 C and goes on at the bench's numerics after it. The ring runs about 1500 ppm fast inside the window, which moves fb by about 1.5 ps against the 200 ps step, and ``tran_fine_windows`` gives the number of windows (Design failures, "Transistor run stopped on a time step at ff_cold"). The settling run keeps its own numerics (a 100 ps cap, chgtol at 1e-17 C and KLU), because no ring frequency is compared there and its long steps need truncation control on the kit cells. The core deck solves its operating point by direct Newton first and goes again once with a larger gmin. The first release run's operating point, which holds the fit's ring state and the dividers under reset, starts with gmin stepping (``noopiter``), because direct Newton did not converge there at tt and ff_cold. Cut to 20 ps after the operating point, the deck took 151.8 s of CPU at tt with direct Newton first, which failed over 100 iterations and again over 400, against 99.1 s with gmin stepping alone, and 63.8 s against 17.8 s at ff_cold, while at ss_hot, where direct Newton converges, it took 19.2 s and 17.0 s (standalone runs of the bench's first release decks, tt from a standalone run of the bench with a settling run of 60 cycles and the others from the CI run of f77310b, seed 11, schematic). Every other whole-macro run starts from a state of the macro's own, where direct Newton converges in a few iterations.

Start in lock
-------------

The release run ends with one test edge of the reference, which clears the phase detector's DN flop, and the restart is taken 1 ns before the next feedback edge with the detector idle. At the restart the pump's own nodes take the settling run's end state, which stands 1 ns before a reference edge after 40 cycles in lock, ``pump_en`` is a static high code, and ``vctrl`` and the Cz node move together by the frequency error over the fitted slope, so that the ring runs at 4 GHz. The counted reference edges are placed at the settling run's static phase ahead of the feedback edges.

The first release run takes the ring and the d2s from the fit's ring state, so that they start oscillating. The pump's shared nets and every net of the bias's pump reference take the core operating point instead, because the lean context's stand-in diode holds the pump's input low and the reference then recovers over tens of nanoseconds (Design failures, "Pump reference started from the lean fit").

Step comparison
---------------

The transistor response is fb−ref of each cycle less the mean of the two cycles before the step, and the behavioural loop's response is its run with the step less its run without it. ``step_error_pct`` is the largest difference of the two from the step on, as a share of the step, for row step_agreement. The step is about 40 times the drift of the cycles before it, so no second transistor run without the step is needed. The behavioural loop must answer half the step with half its response within 2% of the step (``model_linearity_pct``). Otherwise the bench prints no ``step_error_pct`` and fails the stage.

Static phase of the macro
-------------------------

Each cycle's charge into the filter is counted between idle instants half a reference period after each detector event. The charge on Cz comes from the change of the Cz node's voltage, with Cz at 15 pF times ``cap_spread``. The charge left on the ``vctrl`` node is the change of ``vctrl`` times that node's capacitance, which is fitted, because the pump's output switches, the V-to-I's inputs and the hold switches load the node beside the drawn 0.3 pF. A line of charge against fb−ref over the ten cycles, with the step giving the leverage, gives the pump's gain (``macro_pump_ua``) and the node's capacitance (``macro_vctrl_cap_pf``). The fit fails with fewer than five cycles, less than 20 ps of spread in fb−ref, a falling or flat charge, less than 0.9 of the charge's variance explained, or a capacitance outside 0.5 to 4 times the drawn pole capacitor.

The long DN pulses of the step leave the pump's servos off their rest for several cycles, so the line's own zero (``macro_line_phase_ps``) moves with the step and with the capacitance that is assumed. The macro's static phase (``macro_static_phase_ps``) is therefore taken from the two cycles before the step, which are at rest: each one's fb−ref less its charge over the fitted gain. ``static_phase_ps``, for row static_phase, is the magnitude of the larger of the macro's static phase and the settling run's (``settle_phase_error_ps``).

``start_offset_ps``, for row loop_drift, is the largest of the two cycles' charges over the fitted gain: how far each cycle before the step stands from the macro's own static phase. A start off rest by some offset gives that offset here in full, where a base run's drift over ten cycles showed about four fifths of it.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Meaning
   * - ``locked``
     - settle, transistor
     - 1 when the settling run passes its drift test (under 0.5 ps over its last 20 cycles), every feedback cycle of the transistor run holds 16 ring cycles, and the transistor loop takes back at least 10% of the step with the Cz node first pulled down (rows lock_typical and lock_corners)
   * - ``step_error_pct``
     - transistor, model runs
     - row step_agreement
   * - ``static_phase_ps``
     - settle, transistor
     - row static_phase
   * - ``macro_static_phase_ps``, ``settle_phase_error_ps``
     - transistor, settle
     - the two static phases, signed
   * - ``start_offset_ps``
     - transistor
     - row loop_drift
   * - ``spur_dbc``, ``vctrl_ripple_mv``
     - settle
     - row ref_spur, estimated from the ripple of ``vctrl`` over the last 20 cycles
   * - ``power_mw``
     - transistor
     - supply power of the macro over the two cycles before the step (row power)
   * - ``fit_error_ppm``
     - release0
     - the macro's settled frequency against the fitted oscillator at the same ``vctrl`` (row loop_fit_error)
   * - ``tran_fb_rise_ps``, ``model_fb_rise_ps``
     - transistor, settle
     - median 20% to 80% rise time of ``fb`` at the phase detector
   * - ``tran_correction_pct``, ``model_correction_pct``
     - transistor, model runs
     - share of the step taken back by the tenth cycle
   * - ``tran_fine_windows``
     - transistor
     - windows of 1 ns at 1e-17 C about a detector event where the run stopped on a time step
   * - ``cpu_s``, ``cpu_RUN_s``, ``total_wall_s``
     - every run
     - CPU seconds of the bench and of each run, and the bench's wall time

Results
-------

Figures of the closed-loop bench on the schematic netlists, seed 11, from ``signoff sim signoff/fagri.toml loop --corner CORNER`` with two corners at once on four to eight cores. tt ran at 8d1cb94 and ss_hot at 2855abb, whose transistor stage is the one that stands where the run has no time-step failure, ss_cold and ff_hot at b9d7b41, and ff_cold at 7e97ef7, whose bench code the run used (Design failures, "Transistor run stopped on a time step at ff_cold"). Static phase, spur and settling drift come from the settling run with the fitted behavioural oscillator, the macro's static phase, the start offset, the count, power and fb rise time from the transistor run, and the fit error from the release run. At ff_cold the release run went on once past a time-step failure at the same numerics, and the transistor run took one window of 1 ns at 1e-17 C about its fifth detector event after the step.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - ``locked``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``step_error_pct`` (at most 20)
     - 3.30
     - 5.62
     - 5.43
     - 3.03
     - 2.54
   * - ``static_phase_ps`` (at most 20)
     - 6.05
     - 9.32
     - 7.73
     - 3.65
     - 4.78
   * - ``macro_static_phase_ps``
     - −6.05
     - −9.32
     - −7.73
     - −2.98
     - −4.05
   * - ``settle_phase_error_ps``
     - −5.77
     - −9.05
     - −7.33
     - −3.65
     - −4.78
   * - ``start_offset_ps`` (at most 5)
     - 0.80
     - 0.97
     - 0.77
     - 0.90
     - 1.59
   * - ``tran_before_step_drift_ps``
     - 0.009
     - −0.055
     - −0.071
     - 0.560
     - 0.071
   * - ``spur_dbc`` (at most −32)
     - −72.4
     - −75.0
     - −68.6
     - −69.5
     - −76.3
   * - ``power_mw`` (at most 20 at tt)
     - 2.65
     - 2.02
     - 1.92
     - 3.50
     - 3.75
   * - ``fit_error_ppm`` (at most 500)
     - 14.7
     - 54.0
     - 43.6
     - 0.94
     - 26.2
   * - ``tran_fb_rise_ps``, ``model_fb_rise_ps``
     - 10.9, 11.6
     - 17.0, 17.3
     - 11.5, 11.8
     - 8.0, 8.4
     - 10.8, 11.0
   * - ``macro_pump_ua`` (pump deck's DN)
     - 15.36 (15.21)
     - 11.38 (12.52)
     - 11.45 (11.78)
     - 19.57 (19.73)
     - 21.32 (21.40)
   * - ``macro_vctrl_cap_pf``
     - 0.401
     - 0.433
     - 0.318
     - 0.327
     - 0.469
   * - ``tran_correction_pct``, ``model_correction_pct``
     - 80.9, 81.2
     - 65.6, 70.7
     - 82.6, 85.4
     - 87.3, 89.8
     - 78.6, 78.5
   * - ``model_linearity_pct`` (at most 2)
     - 0.17
     - 0.26
     - 0.18
     - 0.26
     - 0.20
   * - ``tran_fine_windows``
     - 0
     - 0
     - 0
     - 1
     - 0

Cost
----

CPU seconds of each run in the same runs. The CPU seconds of a run rise by up to about a third when the machine is loaded by other runs, so the same run read 50 to 106 s for the fit's cold start. At ff_cold the transistor run's parts are the run that stopped, its rerun to 0.5 ns short of the failure, the window at 1e-17 C and the rest.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - fit (ring points and ``vctrl`` step)
     - 443
     - 432
     - 355
     - 388
     - 324
   * - core, pump and settling operating point
     - 45
     - 52
     - 35
     - 31
     - 36
   * - release
     - 274
     - 173
     - 141
     - 226 + 67
     - 140
   * - settle
     - 421
     - 515
     - 400
     - 356
     - 380
   * - transistor
     - 297
     - 410
     - 278
     - 164 + 271 + 26 + 141
     - 279
   * - behavioural loop
     - 1
     - 2
     - 1
     - 1
     - 1
   * - bench (``cpu_s``), wall
     - 1482, 1487
     - 1583, 1583
     - 1211, 1202
     - 1672, 1668
     - 1161, 1156

The five corners took 7109 CPU-seconds, about 118 CPU-minutes against the 150 that the bench may take. A window at 1e-17 C costs a rerun of the transistor run up to the failure, about 300 s, where the whole run at 1e-17 C cost 1218 s and ran the ring about 1500 ppm fast from the failure on.
