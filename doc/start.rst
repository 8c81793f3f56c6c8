Bias start-up and start bench
=============================

The control logic raises ``en`` and starts the band search 32 reference cycles later, so the bias must settle within those 32 cycles to 0.3% of the ring's frequency, a thirtieth of the band step (the architecture, section Control logic). Three nodes of the bias are filtered far below the loop bandwidth to keep their noise out of the ring, and on their own they take microseconds to settle: the swing amplifier's tail bias ``pamp`` behind its 20 pF, and the ladder's two quiet references ``vquiet`` and ``vtap``, each 1 MΩ into 10 pF. The macro input ``settle``, which the sequencer holds high through the bias settle, bypasses the first two. The start bench checks on transistors that the ring counts against a settled bias at every calibration window, because the behavioural model starts with its bias settled.

Start-up circuit
----------------

The tail bias ``pamp`` is set by eight diode units of 8-fin lvt pMOS, each on its own 25 kΩ and together on one 64-fin enable switch. A unit has the current density of the single 2-fin diode on 100 kΩ that it replaces, so the amplifier's tail current is unchanged, and the tail bias takes the mean of eight offsets instead of one. The units draw 128 µA where the single diode drew 4 µA, about 0.09 mW more from the supply. Their node ``pd`` is 32 times stiffer than the single diode was, so in lock ``pamp`` is fed from it through ``RF`` of 14.5 kΩ, which with the amplifier's 20 pF gives the tail bias the corner that the single diode gave it at ss_hot and a lower one at the other corners. While ``settle`` is high a transmission gate of 48 + 48 lvt fins, 0.2 to 0.3 kΩ, bypasses ``RF``, and the 20 pF charges from the units within the settle. ``RF`` carries no DC current, so ``pamp`` is at the units' own voltage when the gate opens, and nothing is left to settle from a mismatch between two legs.

.. list-table:: The tail bias in lock, before and after (operating points and ``.noise`` of the bias deck at ``vmid`` with ``settle`` low, seed 11, schematic)
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Time constant of ``pamp``, single diode
     - with the units and ``RF``
     - ``pamp`` noise 10 kHz to 100 MHz, single diode
     - with the units and ``RF``
   * - tt
     - 248 ns
     - 298 ns
     - 16.9 µV
     - 14.3 µV
   * - ss_hot
     - 444 ns
     - 432 ns
     - 19.8 µV
     - 15.2 µV
   * - ss_cold
     - 225 ns
     - 286 ns
     - 17.5 µV
     - 14.2 µV
   * - ff_cold
     - 132 ns
     - 190 ns
     -
     -
   * - ff_hot
     - 262 ns
     - 287 ns
     -
     -

The time constant is the node's resistance, from 0.2 µA into ``pamp``, times the amplifier's capacitor at the corner's spread. The units' flicker noise averages, so at 10 kHz ``pamp`` carries 25 nV/√Hz against 85 nV/√Hz at ss_hot, while ``RF``'s own noise raises it from 6.1 to 6.9 nV/√Hz at 1 MHz and from 0.58 to 0.73 nV/√Hz at 10 MHz.

A second transmission gate, of 8 + 8 lvt fins and 1 to 1.6 kΩ, ties ``vquiet`` to ``vmid`` while ``settle`` is high, so the charge that the gates on ``vquiet`` pull from it as the bias turns on is replaced within 10 to 20 ns. An inverter of 1-fin devices makes the gates' complement. All of it sits in the leaf ``iref``, which takes ``settle`` and ``vquiet`` as ports.

``vtap`` has no bypass. The ladder runs from ``vdd`` to ground with no enable, so ``vtap`` settles with the supply alone, whatever ``en`` and ``settle`` do, and the bench starts it from the operating point with ``en`` low, where a supply that has long been up leaves it. Its figures therefore hold once the supply has been up for the wait that the README gives before reset is released (section Start-up sequence). At the cold corners and tt it stands within 30 µV of its settled value through every window. At the hot corners it stands 0.2 to 0.28 mV high, because with the bias off the ladder's taps sit higher (0.26 mV at ``vtap``'s tap and 0.44 mV at ``vmid`` at ff_hot, operating points at the two states) and ``vtap`` follows its tap only through the 1 MΩ. A bypass from ``vtap`` to its tap would take that out, since the settled ``vtap`` lies within 3 µV of the tap, but the windows stay within 0.13% without it (section Results). The divider tap ``vr`` of the current reference, 500 fF behind about 230 kΩ, is still 0.1 mV off at the first search window, but it sets only the pump's reference current, which is off until the close.

Runs
----

The bench is ``benches/start.py`` with the decks ``benches/start_bias.spice`` and ``benches/start_ring.spice``, and its measurements are in ``fagri/start.py``. It runs at every corner with mismatch seed 11.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Run
     - What it does
   * - ``start_off``
     - the operating point with ``en`` and ``settle`` low, every node printed
   * - ``start_bias``
     - the transient from ``en`` rising to the end of the trim's count at ``vhi``, with ``settle`` and the select codes as the sequencer sets them
   * - ``start_op_CODE``
     - the settled bias: the operating point with ``en`` high and ``settle`` low at ``vmid``, ``vlo`` and ``vhi``
   * - ``ring_*_band08_*``
     - the ring in the oscillator runner's lean context, band 8 at the settled ``vctrl`` of each select code, for the start states of the forced runs
   * - ``ring_*_window_WINDOW``
     - one ring run a window with its ``vbn`` and ``vbp`` forced, whose segments give the window's errors

The bias deck is a variant of the macro that keeps the bias, the hold mux, the loop filter and the ring, pads every other block to its draws and puts a diode for the pump's input on ``iref_cp``, so that every kept block draws the offsets it draws in the whole macro. The ring's band decoder and banks are padded too, and its last cell's crossing is undone, so the five cells latch instead of oscillating. Each tail and load then stands on ``vbn`` and ``vbp`` at a DC state of its swing, as they load the bias in the macro, and the run has no ring edges to follow. The hold mux and filter take ``vctrl`` to the hold voltage that the select code picks, as in the macro. Codes, ``en`` and ``settle`` come through kit buffers. Nothing switches between the sequence's steps, so the step is capped at a quarter of a reference period (1 ns). A cap of a sixteenth moved ``vbn`` and ``vbp`` at the window samples by at most 0.5 µV, and one of a whole period by up to 25 µV (tt). A run that stops on a time step goes again at half the cap.

The operating point with ``en`` low has nodes that only leakage holds, and it converges with a shunt of 1 GΩ on every node. Every other bias run has 1 TΩ, because 1 GΩ draws 0.3 nA from each node on the 1 MΩ filters and would hold ``vquiet`` about 0.4 mV a node low while the bypass holds it at ``vmid``. The transient starts with every node held at the ``en``-low point except ``vquiet`` and ``vtap``, which take the 1 TΩ solution, and ``en`` rises 4 reference periods later. The bias runs use the default sparse solver, because KLU failed the operating points at ss_cold where it converges, and so do the ring runs, because KLU failed the ring's cold start in band 8 at ``vmid`` at ff_cold. The ring is compared only with itself here, so the solver does not bear on another bench's figures.

Windows and their error
-----------------------

Every time comes from the logic's own counts, which the bench reads from the localparams of ``rtl/fagri_logic.sv`` (``SETTLE_CYCLES``, ``WAIT_CYCLES``, ``SEARCH_WINDOW``, ``TRIM_WINDOW``, and the band's width for the four trials), in periods of the 250 MHz reference from the edge that raises ``en``. The count reaches the reference domain through a flop on the falling edge and one on the rising edge, so each window is moved 1.5 periods earlier. The bench runs the sequence whose search does not end at code 0, whose trim windows come earlier.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Window
     - Select
     - Cycles
     - After ``en`` rises (ns)
     - Band of the ring runs
   * - ``search``
     - ``vmid``
     - 38.5 to 102.5
     - 154 to 410
     - 8, the search's first trial
   * - ``trim_lo``
     - ``vlo``
     - 326.5 to 518.5
     - 1306 to 2074
     - 8
   * - ``trim_hi``
     - ``vhi``
     - 526.5 to 718.5
     - 2106 to 2874
     - 8

The trim counts in the band that the search chose. The bench counts in band 8 for all three windows, because an error at one bias state is a ratio of two frequencies in the same band, and the bank only scales the ring's load.

For each window the recorded ``vbn`` and ``vbp`` at its start, middle and end, less the settled bias's ``vbn`` and ``vbp`` at the window's select code, are the offsets of three segments of one ring run. The run splits the ring's own ``vbn`` and ``vbp`` off the bias's lines through a stepped source each, as the noise bench does, so the ring still sees the bias's impedance. Its five segments of 8 ring periods hold the offsets at 0, at the start, middle and end, and at 0 again, and each segment's frequency is the mean over its last 6 periods. The settled frequency is the mean of the two segments at 0, which must agree within 0.02%, and each forced segment's halves must agree within a tenth of its error plus 0.02%. A point error is a segment's frequency against the settled frequency, in percent. The window's error is the Simpson mean of its three point errors, (start + 4 middle + end)/6, which is what a count over the window sees wherever the error is smooth over it, and more than it sees of an error that decays fast. Row bias_settle is the largest magnitude of the three windows' errors.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Figure
     - Meaning
   * - ``CODE_NODE_v``
     - the settled bias at each select code
   * - ``WINDOW_SAMPLE_ns``
     - the sample's time after ``en`` rises
   * - ``WINDOW_SAMPLE_NODE_mv``
     - the recorded node less the settled one, for ``vbn``, ``vbp``, ``pamp``, ``vquiet``, ``vtap`` and ``vr``
   * - ``WINDOW_SAMPLE_pct``
     - the point error
   * - ``WINDOW_error_pct``
     - the window's error
   * - ``WINDOW_settled_ghz``, ``WINDOW_settled_drift_pct``
     - the settled frequency in band 8, and the second settled segment against the first
   * - ``settle_error_pct``
     - row bias_settle, with its sign in ``settle_error_signed_pct``
   * - ``cpu_s``, ``wall_s``
     - CPU seconds of the bench's ngspice and Python processes, and its wall time, with each run's CPU beside them

Run the bench at one corner with::

    signoff sim signoff/fagri.toml start --corner tt

Results
-------

Before the bypasses the ring counted 1.3% to 7.1% fast at the search's first window, because ``pamp`` still stood 180 to 210 mV above its settled value there, and the trim's windows read up to 1.6% off, mostly from ``vquiet`` (start bench at c6f3a6a on the circuit of 6cb0c9e, seed 11, schematic). With them every window is within 0.13% (start bench at c62e52d, seed 11, schematic). The table gives each window's error in %, and the row's figure.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - Corner
     - ``search``, before
     - ``trim_lo``, before
     - ``trim_hi``, before
     - bias_settle, before
     - ``search``
     - ``trim_lo``
     - ``trim_hi``
     - bias_settle
   * - tt
     - 3.577
     - -0.913
     - -0.733
     - 3.577
     - -0.019
     - 0.025
     - -0.045
     - 0.045
   * - ss_hot
     - 7.080
     - 1.088
     - 0.109
     - 7.080
     - -0.028
     - -0.034
     - -0.128
     - 0.128
   * - ss_cold
     - 1.284
     - -1.467
     - -0.910
     - 1.467
     - -0.021
     - 0.031
     - -0.049
     - 0.049
   * - ff_cold
     - 1.484
     - -1.637
     - -1.041
     - 1.637
     - -0.010
     - 0.057
     - -0.042
     - 0.057
   * - ff_hot
     - 5.508
     - -0.201
     - -0.282
     - 5.508
     - -0.064
     - -0.035
     - -0.067
     - 0.067

The largest point error with the bypasses is -0.36% at the start of the count at ``vhi`` at ss_hot, 26 ns after the select changes from ``vlo``, where the hold path still holds about 0.3% of its step (row hold_vctrl, the hold bench's 32 ns wait), and the window's Simpson mean reads -0.128%. ``vquiet`` leaves the bypass up to 0.17 mV below its settled value (ss_hot), and each select change moves it by up to 0.24 mV through the V-to-I's gates. ``vtap`` stands 0.2 to 0.28 mV high through every window at the hot corners, before the bypasses as after them (section Start-up circuit). The bench took 132 to 170 s of CPU a corner (``cpu_s``), of which the bias's run was 15 to 22 s.
