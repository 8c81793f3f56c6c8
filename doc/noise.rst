Noise bench
===========

The noise bench estimates the random jitter of the locked loop at 4 GHz (N = 16, 250 MHz reference), integrated from 10 kHz to 100 MHz at the output, for the rows jitter and jitter_stretch at ss_hot and ss_cold. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is a model estimate: the ring's impulse sensitivity from charge kicks in a transient, the noise of every source from ``.noise`` at its bias point, and the loop's shaping from the model's linear loop at the corner. The model card's noise section is empty, so every flicker figure comes from BSIM-CMG's defaults. The jitter of a noiseless transient is never given as random jitter.

The bench is ``benches/noise.py`` and its decks are ``benches/noise_*.spice``. The budget, the ISF and the noise readers are in ``fagri/noise.py``. Every transistor run uses mismatch seed 11, as the loop bench does, and every deck of the ring prints the draws of one ring and one bias device, so that the runs are the same silicon.

Operating point
---------------

Benches share no results, so the bench fits its own ring at the corner with the oscillator runner in the lean context (the oscillator guide, section Contexts). The steps follow the loop bench's band search and the model bench's trim rule and step fit.

1. Band search at ``vmid``, as the loop bench runs it (first bands 9, 12 and 15), for the band nearest 4 GHz.
2. That band at ``vlo`` and ``vhi``. The trim takes whole counts over 192 reference cycles at both ends, as the logic counts them, and the rule of ``fagri.model.trim_code`` with the model bench's constant (K = 1806) gives the pump code.
3. A fourth point at the lock voltage of the quadratic through the three, and a cubic through all four for the lock voltage and the local Kvco.
4. The model bench's 5 mV vctrl step from the fourth point, with the model bench's fit of delay and pole, and its longer record where the first does not settle (at ss_hot).

The points run four periods after the model bench's short cold start (4 ns at 6 ps), at the runner's 50 steps a period.

Impulse sensitivity
-------------------

The ring runs from the fourth point's end state for about 50 ns at a 5 ps step, once with the kicks and once with the same current sources at zero, so that both runs share every breakpoint and the same time grid. Before the first kick the two runs agree to the bit. Each kick is a triangle of 4 ps, and its phase shift is the change of the mean delay of the last stage's crossings (rising and falling) against the unkicked run, read after the node has recovered and before the next kick. A phase advance reads positive. The phase of a kick is taken against the rising crossing of the first cell's differential output.

.. list-table::
   :header-rows: 1

   * - Node of the first cell
     - Kicks
     - Charge
     - Recovery before reading
   * - ``outp`` (``ring_p1``), the output
     - 23, of which the first 3 also at twice the charge
     - 1 fC
     - 1.5 periods, kicks 3.382 periods apart
   * - ``outn`` (``ring_n1``), the complement
     - 20
     - 1 fC
     - as above
   * - the tail
     - 20
     - 1 fC
     - as above
   * - ``vbn``
     - 2
     - 2 fC
     - 4.5 ns, kicks 24.382 periods apart
   * - ``vbp``
     - 2
     - 0.2 fC
     - as above

The charges scale with the ring: they were half as large before every fin and capacitor of the ring was doubled. The ring nodes take 20 kicks or more each, spread over the cycle. The bias nodes take two each, because a kick there moves all five cells through the bias's slow recovery, so its phase shift is nearly the same wherever in the cycle it lands: at ss_hot the two ``vbp`` kicks stood within 0.1% of their mean and the two ``vbn`` kicks within about 10% (noise bench with these kick counts, ``signoff sim`` at ss_hot, seed 11, schematic). Each ring node's ISF is a Fourier series of three harmonics fitted to its kicks, in rad/C (printed in rad/fC), not normalised to a q_max. Its mean is the flicker weight. A short third run repeats the first three output kicks at twice the charge, and ``isf_linearity_ratio`` is the sum of their shifts over the sum at the single charge. It is printed, not judged, and should lie within a few percent of 2. A window whose delay still moves by more than 20% of its shift and 20 fs fails the bench.

Ring devices
------------

Every device of the first cell is copied into a small deck of its own, with its drain, gate, source and bulk held by sources at the voltages of the unkicked run at 32 phases of one cycle, and its drain current sensed. A tail device keeps its degeneration resistor. ``.noise`` gives the drain current noise from 1 kHz to 10 GHz at each phase, and a fit of W + F/f below 1 GHz gives its white and flicker parts (the fit fails beyond 10% off). The noise current leaves the drain node and enters the source node, so its ISF is that of the source node less that of the drain node, with vdd and ground at zero. The open-loop phase noise of one device is

   S_phi(f) = [ mean(ISF² · W) + mean(ISF · √F)² / f ] / (2πf)²

over the 32 phases, so that white noise weighs the ISF point by point and flicker sees only its cyclostationary mean. The five cells are alike and their noise is independent, so the ring's noise is five times that of one cell.

Bias
----

The bias feeds all five cells through ``vbn`` and ``vbp``, so its noise is common to them and is not averaged. ``.noise`` of the bias, hold mux and static ring runs at ``vbn``, at ``vbp`` and across the two, and each element's contribution is weighted by the ring's frequency gains a at ``vbn`` and b at ``vbp``: S_f = a²·S_n + b²·S_p + a·b·(S_n + S_p − S_n−p). The gains come from the mean phase shift of the ``vbn`` and ``vbp`` kicks, which is 2π times a and b against the DC transimpedances between the two nodes. Those come from 50 nA into each node at the operating point. The gains are checked on a ±5 mV vctrl step: a·dvbn/dvctrl + b·dvbp/dvctrl must lie within 15% of the fitted Kvco. Ring devices and fixtures are left out of the bias, because the ring's lines hold them.

The lines are the reference (``iref``), the V-to-I (``vtoi``), the vbn diode and its feeding mirrors (``mirror``: replica devices M6, M7, M8 and their resistors), the replica half-cell with the swing amplifier (``replica``), and the ladder with the hold mux (``ladder``).

Beside it, a copy of the first cell's tail, held at the cell's mean tail voltage, gives one tail's current noise, which ``jitter_bias_tail_ps`` refers to frequency through Kvco over the tail's slope with vctrl. It is printed and not counted. It agrees with the weighted bias in total but overstates the mirror's own noise and understates the swing amplifier's, because a vctrl step moves ``vbp`` with ``vbn`` and the mirror's noise does not.

Pump and filter
---------------

The pump runs idle at the trimmed code with ``vctrl`` held at the lock voltage, so its servo holds the dump node, and a sense source breaks each leg where it enters the dump node. ``.noise`` gives the UP, DN and net (UP − DN) current noise, and the idle currents give the loop's pump current. In lock the net current reaches ``vctrl`` only during the phase detector's reset overlap, measured on the pump bench's deck of the PFD leaf, so its density is that of the gated current, ``Σ |W_k|² S(|f − k·fref|)`` with W_k = d·sinc(k·d) and d the overlap over the reference period. White noise thus takes d and slow noise d².

The filter resistor is 9 kΩ times ``res_spread``, with 4kTR at the corner's temperature through R, Cz and Cp to ``vctrl``.

Loop and integration
--------------------

Each source passes through ``fagri.model.LinearLoop`` at the corner: the idle pump current at the trimmed code, Kvco at the lock voltage, N = 16, R, Cz and Cp at the corner's spreads, the fitted control delay and pole, and no sampling delay, as the model bench fits it. The ring and bias pass through 1/(1 + G), the filter through 2π·Kvco·D(s)/s · 1/(1 + G), and the pump through 2π·N·H/Icp. The phase noise is integrated over 2001 offsets, evenly spaced in log from 10 kHz to 100 MHz. ``jitter_half_delay_ps`` gives the total with half a reference period of sampling delay.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``jitter_ps``
     - total, the rows' figure (ps rms)
   * - ``jitter_ring_ps``, ``jitter_bias_ps``, ``jitter_pump_ps``, ``jitter_filter_ps``
     - each source alone
   * - ``jitter_bias_<line>_ps``
     - each bias line alone
   * - ``share_<source>_pct``, ``share_bias_<line>_pct``
     - share of the total variance
   * - ``largest_1`` to ``largest_3``
     - the three largest sources: 1 ring, 2 bias, 3 pump, 4 filter
   * - ``pn_1mhz_dbc``, ``pn_10mhz_dbc``, ``pn_<source>_<offset>_dbc``
     - closed-loop phase noise at 1 and 10 MHz (dBc/Hz)
   * - ``isf_<node>_rms_rad_per_fc``, ``isf_<node>_mean_rad_per_fc``
     - ISF of each node kind
   * - ``isf_linearity_ratio``
     - shift at twice the charge over the shift at the charge
   * - ``gain_kvco_check``
     - the bias gains' vctrl step over Kvco
   * - ``cpu_s``, ``wall_s``, ``cpu_<run>_s``
     - CPU of the bench and of each run, wall time

signoff runs the bench at the rows' corners alone. At tt, ff_cold and ff_hot the bench reads its netlist and header, prints that nothing is measured there, because the jitter rows hold at the slow corners, and exits 0, so ``signoff sim ... noise --corner tt`` reports the rows as not measured there, as it does for the spread bench away from tt.

The bench writes the closed-loop phase noise of every source and bias line to ``noise_phase.csv`` in its run folder. Plot it with

    python3 tools/plot_noise.py build/signoff/fagri.sim.noise/spec/noise/ss_hot/noise_phase.csv \
        --run "COMMIT, bench noise, ss_hot, seed 11" --output doc/phase_noise_ss_hot.png

Results
-------

Both runs are ``FAGRI_CORNERS=2 FAGRI_JOBS=2 taskset -c 6-7 signoff sim signoff/fagri.toml noise --corner C`` at 6db820a, run side by side on two CPUs, mismatch seed 11, from the schematic netlist (nothing is extracted). Every jitter and phase noise figure is a model estimate from ISF-weighted device noise with BSIM-CMG's default flicker. Both corners miss the row's 4 ps, and the bias holds 90% and more of the variance, as the design review's first estimate (CR1) said it would. The three largest sources are the bias, the ring and the filter resistor at both corners.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - ss_hot
     - ss_cold
   * - Band, trimmed code (count difference)
     - 11, 13 (62)
     - 7, 6 (81)
   * - Lock voltage, Kvco
     - 0.3793 V, 4.54 GHz/V
     - 0.3587 V, 6.00 GHz/V
   * - Control delay and pole (ns)
     - 2.08, 2.43
     - 1.44, 0.81
   * - Pump current at the code, reset overlap
     - 14.94 µA, 121.9 ps
     - 10.59 µA, 114.8 ps
   * - ISF rms (mean) of output, complement, tail (rad/fC)
     - 0.0345 (0.0030), 0.0354 (0.0046), 0.0167 (0.0013)
     - 0.0324 (0.0056), 0.0347 (0.0075), 0.0226 (0.0061)
   * - ISF of vbn, vbp (rad/fC)
     - -0.0193, -0.684
     - -0.0893, -0.757
   * - ``isf_linearity_ratio``
     - 1.979
     - 1.961
   * - ``gain_kvco_check``
     - 0.983
     - 0.987
   * - ``jitter_ps`` (at most 4, stretch 3)
     - 12.53 (missed)
     - 11.47 (missed)
   * - Ring
     - 3.65 ps, 8.5%
     - 2.89 ps, 6.3%
   * - Bias
     - 11.89 ps, 90.0%
     - 10.99 ps, 91.9%
   * - Bias lines: V-to-I, replica and swing amplifier, ladder, mirror, iref (ps)
     - 10.13, 6.06, 1.26, 0.39, 0.56
     - 9.18, 5.70, 1.28, 1.57, 0.17
   * - Pump
     - 0.55 ps, 0.2%
     - 0.54 ps, 0.2%
   * - Filter resistor
     - 1.43 ps, 1.3%
     - 1.43 ps, 1.5%
   * - Phase noise at 1 and 10 MHz (dBc/Hz)
     - -86.3, -86.4
     - -87.5, -88.0
   * - With half a period of sampling delay
     - 13.27 ps
     - 12.09 ps
   * - Bias through one tail's current (not counted)
     - 12.18 ps
     - 11.29 ps
   * - CPU and wall time of the bench
     - 1000 s, 1353 s
     - 1029 s, 1311 s

The V-to-I's output noise enters the replica as a vctrl change does, and the replica's half-cell and swing amplifier move ``vbp``, whose gain is about 5 times that of ``vbn`` at ss_hot and 2 times at ss_cold. With the ring, pump and filter as they are, the row's 4 ps leaves the bias 0.6 ps at ss_hot and 2.3 ps at ss_cold.

Every fin and band capacitor of the ring was then doubled (the oscillator guide, section Doubled ring and narrowed bank), which halves the ring's noise against its charge. The runs below are ``FAGRI_JOBS=3 taskset -c 0-2 signoff sim signoff/fagri.toml noise --corner ss_hot,ss_cold`` at 56e2660 with the bank of 10% steps and the kicks at twice the charge, one worker a corner beside another run, mismatch seed 11, from the schematic netlist. The figures are model estimates with BSIM-CMG's default flicker. The ring's share fell from 3.61 to 2.31 ps at ss_hot and from 2.84 to 1.89 ps at ss_cold, at or below the 1/√2 of a ring at twice the current (4 GHz now falls in other bands at other lock voltages), while the bias is unchanged and still misses the row. The same bench on the bank of 9.5% steps (at fa1b042) gave the ring 2.27 and 1.99 ps.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - ss_hot
     - ss_cold
   * - Band, trimmed code (counts at vlo and vhi)
     - 15, 13 (157, 219)
     - 10, 6 (147, 228)
   * - Lock voltage, Kvco
     - 0.3457 V, 4.71 GHz/V
     - 0.3468 V, 6.00 GHz/V
   * - Control delay and pole (ns)
     - 2.13, 2.56
     - 1.51, 0.82
   * - One tail's current at the lock voltage
     - 811 µA
     - 818 µA
   * - ISF rms (mean) of output, complement, tail (rad/fC)
     - 0.0155 (0.0013), 0.0159 (0.0022), 0.0079 (0.0006)
     - 0.0158 (0.0029), 0.0154 (0.0035), 0.0119 (0.0027)
   * - ``isf_linearity_ratio``
     - 2.024
     - 1.895
   * - ``jitter_ps`` (at most 4, stretch 3)
     - 12.14 (missed)
     - 11.32 (missed)
   * - Ring
     - 2.31 ps, 3.6%
     - 1.89 ps, 2.8%
   * - Bias, of it V-to-I and replica with the swing amplifier
     - 11.81 ps, 94.7% (10.12, 5.94 ps)
     - 11.06 ps, 95.4% (9.27, 5.70 ps)
   * - Pump, filter resistor
     - 0.57 ps, 1.47 ps
     - 0.54 ps, 1.43 ps
   * - With half a period of sampling delay
     - 12.88 ps
     - 11.94 ps
   * - CPU and wall time of the bench
     - 976 s, 978 s
     - 1018 s, 1020 s

The white drain noise of the first cell's devices at ss_hot is 9.0 and 9.1 pA/√Hz for the pair, 6.8 for each tail, 6.1 to 6.3 for the vbp loads, 1.4 to 1.7 for the diode loads and 3.5 to 3.6 for the restoring pair, with flicker corners of about 1.0, 0.35, 1.2, 0.3 and 0.03 MHz. The pair and the vbp loads carry the most. A ring of about 1.6 ps at ss_hot would take it doubled again, with its current, at about 3.6 mW more at tt. At ss_cold the three output kicks at twice the charge shifted the ring 1.895 times as far, 5% short of linear, where the runs before the doubling read 1.961 at half the charges; the ratio is printed, not judged. With the ring at 2.31 ps, the pump at 0.57 ps and the filter at 1.47 ps, the row's 4 ps leaves the bias 2.9 ps at ss_hot and 3.2 ps at ss_cold.

.. figure:: phase_noise_ss_hot.png

   Closed-loop phase noise by source and bias line at ss_hot, model estimate from ISF-weighted device noise with BSIM-CMG's default flicker, from the schematic netlist. Noise bench at 6db820a, ``signoff sim`` at ss_hot, mismatch seed 11, drawn by ``tools/plot_noise.py`` from the run's ``noise_phase.csv``.

Time step of the kicks
----------------------

The kicked runs take a 5 ps step, 50 a period at 4 GHz. The first ten kicks ran again at 2.5 ps at ss_hot (standalone probe of the bench's decks, seed 11). At the smaller step the ring ran 0.05% faster, so the kicks fell at other phases, and their shifts stood within 0.0001 to 0.004 rad/fC of the 5 ps ISF at the same phases on the output and complement (ISF rms 0.034) and within 0.003 to 0.005 rad/fC on the tail (rms 0.017). That moves the ring's line by roughly 5%, or under 1% of the total variance, so the step stays at 5 ps, which halves the cost of the two longest runs.
