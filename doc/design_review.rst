Design review
=============

The plan was reviewed against the specification before any design work, by reviewers who had no part in it. They worked concrete cases through it by reading and by linear-loop arithmetic, and a later pass ran small ngspice probes of single devices and cells. Sixteen faults were shown. The table gives each one, its fix in the design, and the test or run of this project that covers it. Where that test or run does not exist yet, the entry says "not built yet", and the matching item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - R 11 kΩ, Cz 10 pF, Cp 0.5 pF at 20 µA gave 10 MHz only in the second-order formula. With the Cp pole and the sampling delay the bandwidth is 11.6 to 15 MHz, so bandwidth_high fails at every corner and N.
     - serious
     - The loop is designed on its third-order transfer with the sampling delay: R 9 kΩ, Cz 15 pF, Cp 0.3 pF at Icp·Kvco/N = 5.0e3 A·Hz/V. The filter leaf carries these values.
     - Model .ac at every corner and N with the trim code forced one LSB each way, and a known-answer test of the bandwidth and peaking extraction: not built yet.
   * - DR2
     - The trim rule code·Δc = constant leaves out the pump's 16 fixed units, so the code never moves for Δc from 67 to 85 and the loop gain ends at ×0.79.
     - serious
     - The trim chooses the code that makes (16 + code)·Δc equal a constant, clipped to 0 to 15, with trim_fail on a clip. The pump gives I_unit·(16 + code).
     - Logic-bench cases at Kvco/N ×0.7, ×1.0 and ×1.25: not built yet.
   * - DR3
     - A binary bank from 1.2 to 6.7 GHz steps 31% at its fast end, and a binary search can stop a whole step from vmid, beyond the band's reach.
     - serious
     - Band steps of at most 15% from a decoded bank, a span with 5% to spare at each end, a reach of ±20% about vmid, and a search that keeps every count and chooses the nearer of c and c + 1.
     - Ring bench band steps and logic cases at the edges of the largest step: not built yet.
   * - DR4
     - Two equal 32-cycle counts cannot see a frequency error under 3.1%, so a ring 1% slow slips phase while lock stays asserted.
     - serious
     - Lock on 128 cycles of equal counts with ``wide`` low, loss of lock on four consecutive wide pulses or a count difference, lock_timeout after 1024 cycles. The PFD leaf provides ``wide``.
     - Logic case with a pinned 1% offset, and a model run with the ring ramped past its band: not built yet.
   * - DR5
     - At ss, 4 GHz locks near vdd - 0.15 V, where pump mismatch of up to 30% over an overlap of 40 to 60 ps gives 23 to 24 ps of static phase error.
     - serious
     - A current-steering pump whose replica branch and amplifier match UP to DN over the control range, with mirrors of unit devices and the overlap budgeted from slow-corner flop delays.
     - static_phase from the loop bench's settling run with one fixed mismatch draw, at every corner. The pump bench over 20 draws is not built yet.
   * - DR6
     - A 200 ns settling run ends with 14 to 17 ps of a 400 ps start error left, and an all-transistor run to 0.5 ps would take 1.5 to 2 hours.
     - serious
     - The loop bench splits into a settling run of at least 1 µs around the fitted behavioural oscillator and dividers, ended on a drift test, and ten reference cycles on transistors.
     - The loop bench's drift test (under 0.5 ps over the last 20 cycles), and ``test_drift_on_an_exponential_tail`` in ``tests/test_measure.py``.
   * - DR7
     - The duty budget counted an input offset once. An offset moves both crossings, so the worst of 20 draws reaches about 7%.
     - serious
     - A budget of 2·Vos/slope, with the total input-referred offset of buffer and driver under 8 mV rms by unit devices.
     - ``test_duty_known_answer_both_polarities`` in ``tests/test_measure.py``. The buffer bench over 20 draws is not built yet.
   * - DR8
     - 3 ns ring runs hold 1.7 to 2.9 periods in the lowest band at ss and tt, so range_low reads a start-up transient.
     - moderate
     - Each frequency point runs start-up plus at least ten periods and fails with fewer than eight measured.
     - ``test_frequency_fails_on_a_short_record`` in ``tests/test_measure.py`` and the loop bench's ring fit. The ring bench at ss_cold is not built yet.
   * - DR9
     - The bench table summed to 179 CPU-minutes, 230 with fault reruns, about 115 minutes on two cores.
     - serious
     - Runs sized by periods, cold starts ended after lock, the loop bench fitting only its operating band, and faults aimed at short benches.
     - Per-bench run time from signoff's logs, given in the results of each landing.
   * - DR10
     - A ripple budget of 10 mV at 4 GHz/V gives -22 dBc.
     - moderate
     - At most 3.1 mV of ripple at fref for -32 dBc.
     - ref_spur from the loop bench's settling run, with the ``vctrl`` ripple printed beside it.
   * - DR11
     - Filter resistor noise is about 1.15 ps at ss_hot with 11 kΩ, past the 3 ps stretch total.
     - moderate
     - Budget recomputed with 9 kΩ: ring 2.0, pump 1.2, filter 1.0, total 2.5 ps.
     - Noise bench with each source's share: not built yet.
   * - DR12
     - A single degenerated V-to-I gives a current ratio of 4.4 to 12 across the control range, and its local slope at vlo is 0.60 to 0.82 of the chord that the trim measures.
     - serious
     - About 80% of the tail current fixed from ``iref`` plus a linear V-to-I part whose local slope stays within ±5% of the chord, and the model's .ac taken at the local slope.
     - The loop bench fits f(vctrl) from points dense near the lock voltage. The ring bench's local Kvco in each band and the unit test of the slope fit are not built yet.
   * - DR13
     - In a ten-cycle run from a preset, a 1 mV preset error drifts 16 ps in 40 ns, 16% of a 100 ps step.
     - moderate
     - The transistor step response is the difference of two runs from the same preset, with and without the step.
     - The loop bench's two ten-cycle runs. step_agreement against the model is not built yet.
   * - DR14
     - A ladder of about 10 kΩ source impedance settles a hold step into Cz with τ of 105 to 150 ns, so 74% of the step remains after the 8-cycle wait.
     - moderate
     - A ladder source impedance of 2.5 kΩ or less, and a bias settle long enough for it.
     - Cold start in the model with the transistor ladder and switches: not built yet.
   * - DR15
     - The divider bench cannot read the ring's top frequency from the ring bench, because benches share no results.
     - low
     - The divider bench drives the divider from the ring itself (band 0 with vctrl near vdd) through ``d2s``.
     - divider_ratios: not built yet.
   * - DR16
     - A band switch in series at the ring node sees 0.3 V or less of gate drive, so its capacitor is barely connected.
     - low
     - Each switch sits between its capacitor and ground, with the off plate pulled to vdd.
     - Ring bench band steps at ss_cold: not built yet.
