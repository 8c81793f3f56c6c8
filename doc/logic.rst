Control logic
=============

The control logic starts the PLL and watches it. After reset it enables the bias, holds the loop filter at ``vmid``, picks a capacitor band by counting ``fb``, trims the pump current to the measured oscillator gain, releases the feedback divider in phase with the reference, closes the loop and reports lock. You reach it through a small register port. The source is synthesisable SystemVerilog in ``rtl/`` with top module ``fagri_logic``.

Everything runs on ``ref_clk`` except one 11-bit counter clocked by ``fb``. Its Gray-coded value crosses into the reference domain through two flops, the first of which samples on the falling edge of ``ref_clk``. In lock the ``fb`` and ``ref_clk`` rising edges coincide within about 20 ps, so a rising-edge sample would catch the count as it changes and read windows one count off. The falling edge sits half a period away from every change. The ``wide`` flag crosses the same way. ``rst_n`` asserts at once and is released on the second ``ref_clk`` edge after it rises.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Port
     - Dir
     - Use
   * - ``ref_clk``
     - in
     - 250 MHz reference, clocks all but the ``fb`` counter
   * - ``rst_n``
     - in
     - reset, low active, asynchronous assertion
   * - ``fb``
     - in
     - divided oscillator output from the feedback divider
   * - ``wide``
     - in
     - PFD flag, high when UP or DN lasted beyond about 50 ps in the last cycle
   * - ``reg_addr[2:0]``, ``reg_wdata[7:0]``, ``reg_we``
     - in
     - register write port, sampled on the rising edge of ``ref_clk``
   * - ``reg_rdata[7:0]``
     - out
     - register read data, registered, showing the register addressed in the previous cycle
   * - ``n[4:0]``
     - out
     - divide ratio, binary
   * - ``pdiv[1:0]``
     - out
     - post-divider select to ``pdiv1`` ``pdiv0``: 00 divides by 1, 01 by 2, 10 by 4
   * - ``band[3:0]``
     - out
     - band code. Pair k of the bank is switched in while the code is below k, so band 0 is the slowest band and band 15 the fastest
   * - ``icp[3:0]``
     - out
     - pump code, the pump gives I_unit·(16 + code)
   * - ``pump_en``
     - out
     - pump enable
   * - ``hold``, ``sel_lo``, ``sel_hi``
     - out
     - filter hold and hold select, written ``sel_lo sel_hi``: 10 ``vlo``, 01 ``vhi``, 11 ``vmid``, 00 idle with the hold ladder off
   * - ``div_rst``
     - out
     - feedback divider reset, high stops ``fb``
   * - ``en``
     - out
     - bias enable, low only in reset
   * - ``settle``
     - out
     - high through the bias settle, which turns on the bias's start-up bypasses; low in reset
   * - ``lock``
     - out
     - the STATUS lock bit, for a testbench or a pin

Registers
---------

A write takes effect on the rising edge of ``ref_clk`` that samples ``reg_we`` high. Reset values are shown in brackets.

.. list-table::
   :header-rows: 1
   :widths: 8 12 80

   * - Address
     - Register
     - Bits
   * - 0
     - CTRL
     - bit 0 ``start`` (reads 0): a written 1 reruns the sequence from the bias settle. Bit 1 ``auto_relock`` [0], bit 2 ``band_manual`` [0], bit 3 ``icp_manual`` [0]
   * - 1
     - N
     - ``n[4:0]`` [16]. Values 8 to 16 are accepted. Any other value is refused, sets ``cfg_err`` and changes nothing else
   * - 2
     - PDIV
     - [0] 0 divides by 1, 1 by 2, 2 by 4. Any value above 2 is refused, sets ``cfg_err`` and changes nothing else
   * - 3
     - BAND
     - ``band[3:0]`` [8], the search result, or your value when ``band_manual`` is set
   * - 4
     - ICP
     - ``icp[3:0]`` [8], the trim result, or your value when ``icp_manual`` is set
   * - 5
     - STATUS
     - bit 0 ``lock``, bit 1 ``lost`` (sticky, write 1 to clear), bit 2 ``band_fail``, bit 3 ``trim_fail``, bit 4 ``lock_timeout``, bit 5 ``cal_done``, bit 6 ``cfg_err`` (sticky, write 1 to clear)
   * - 6
     - COUNT
     - count of the last finished window, high byte then low byte
   * - 7
     - none
     - reads 0, writes are ignored

After reset the sequence starts by itself with N = 16 and the post-divider at 1. A write to N takes effect at once but does not rerun the calibration, so write ``start`` after you change N. A write to BAND or ICP also takes effect at once, except that a running search or trim overwrites it with its result. ``band_fail``, ``trim_fail``, ``lock_timeout`` and ``cal_done`` describe the current run and are cleared when a run starts.

Every cycle that addresses COUNT with ``reg_we`` low is a read. The first returns the high byte and keeps the low byte of the same count, and the next returns that low byte. Hold ``reg_addr`` at 6 for two cycles and take ``reg_rdata`` one cycle after each.

Start-up sequence
-----------------

Cycles count rising edges of ``ref_clk`` from the edge that starts the run (the third edge after ``rst_n`` rises, or the edge that samples ``start``). The cycle numbers in brackets apply when the search ends at code 0 and takes its extra window. The counts need a settled bias, so release ``rst_n`` only once the supply has been up for the wait that the README gives (section Start-up sequence).

.. list-table::
   :header-rows: 1
   :widths: 22 18 12 10 14 10 14 10

   * - Step
     - Cycles
     - From cycle
     - ``hold``
     - ``sel_lo sel_hi``
     - ``pump_en``
     - ``div_rst``
     - ``settle``
   * - Bias settle
     - 32
     - 0
     - 1
     - 11
     - 0
     - 1
     - 1
   * - Band search, four trials
     - 4 × (8 + 64) = 288
     - 32
     - 1
     - 11
     - 0
     - 0
     - 0
   * - Extra trial at code 0
     - 8 + 64 = 72
     - 320
     - 1
     - 11
     - 0
     - 0
     - 0
   * - Trim at ``vlo``
     - 8 + 192 = 200
     - 320 [392]
     - 1
     - 10
     - 0
     - 0
     - 0
   * - Trim at ``vhi``
     - 8 + 192 = 200
     - 520 [592]
     - 1
     - 01
     - 0
     - 0
     - 0
   * - Close
     - 16
     - 720 [792]
     - 1
     - 11
     - 1 from cycle 12
     - 1, released at cycle 8
     - 0
   * - Acquire and lock
     - 128 at least
     - 736 [808]
     - 0
     - 00 from cycle 1
     - 1
     - 0
     - 0

Lock therefore comes 864 cycles (3.46 µs) after the start at the earliest, or 936 cycles (3.74 µs) with the extra window. With about 250 cycles of acquisition the total is about 990 cycles (1060), 4.0 to 4.2 µs against the specification's 5 µs for cold start to lock. With ``band_manual`` set the search is skipped and the trim starts at cycle 32. With ``icp_manual`` set the trim is skipped and the close follows the search (or the settle).

``settle`` rises with every start of the sequence and falls on the edge that ends the bias settle, whichever step follows, so the bias's start-up bypasses open 8 cycles before the first count (the guide Bias start-up and start bench gives what they bypass and how the bias is checked to settle within the 32 cycles).

The divider gives its first ``fb`` edge 8 ring cycles (N below 16) or 16 ring cycles (N = 16) after the ring edge that samples ``div_rst`` low. A release on a rising edge of ``ref_clk`` therefore starts ``fb`` in phase at N = 8 and 16. At N = 9 to 15 the release comes half a cycle earlier, on the falling edge, which leaves ``fb`` 0.03 to 0.39 of a cycle late where a rising-edge release would leave it 0.53 to 0.89 late. The loop takes up that error during acquisition. The pump turns on at cycle 12, after the first ``fb`` edges have cleared the PFD state left while ``fb`` was stopped.

Band search
-----------

The search is a binary search over the four band bits at ``vmid``. Each trial sets the code, waits 8 cycles and counts ``fb`` over 64 reference cycles, so the target count is 64 (``fb`` at the reference rate). A trial that counts below 64 keeps its bit, because the band is too slow. The result c is then the last trial that kept its bit, and c + 1, when c is below 15, is the last trial that lost it. Code 0 is never counted by the four trials, so a search that ends there counts one more window at code 0. The search keeps the counts of c and c + 1 and chooses whichever lies nearer 64, c on a tie. The chosen band is written to BAND.

``band_fail`` is decided at the end of the trim from the counts at ``vlo`` and ``vhi`` of the chosen band, which give its reach. The target count of a 192-cycle window is 192, and ``band_fail`` is raised unless

   c(vlo) + R ≤ 192 ≤ c(vhi) - R

where R is the drift reserve, 25 counts (13%). The reserve keeps the lock voltage inside ``vlo`` to ``vhi`` while temperature and supply drift after calibration. The oscillator bench at tt puts the ring's worst drift at 12.7%, from -40 °C and 0.665 V to 125 °C and 0.735 V, which needs 24.3 counts at ``vhi`` (oscillator bench at 56e2660, seed 11, schematic; the oscillator guide, section Drift after a calibration). With band steps of 10% a target lies within 4.9% of its band's ``vmid``, so the reserve needs a reach of about +18.5% and -17.1% there, which the ring has at every corner but ss_hot (same section, CI run of 914c728). Where the reach is smaller, ``band_fail`` rises for targets near the edge between two bands and at N = 16 at ss_hot, where 4.0 GHz lies in the upper part of band 15. The loop still locks there, and holds lock over a smaller drift after calibration. With ``icp_manual`` set no trim counts are taken and ``band_fail`` stays low. The run goes on to close the loop whatever the flag.

Gain trim
---------

The trim counts ``fb`` over 192 cycles at ``vlo`` and at ``vhi``, each after an 8-cycle wait. The difference Δc = c(vhi) - c(vlo) = W·Δf/(N·fref) is proportional to Kvco/N, so the pump code that holds Icp·Kvco/N constant is the one that makes (16 + code)·Δc equal a constant K:

   K = (Icp·Kvco/N)·W·(vhi - vlo) / (I_unit·fref)

K is 1899, the geometric centre of the window of K that meets the bandwidth and peaking rows at all five corners once the vctrl-to-frequency delay and pole are in the loop (see the model guide, section Trim target). With W = 192, ``vhi`` - ``vlo`` = 0.3 V, I_unit = 0.625 µA and fref = 250 MHz it stands for 5.15e3 A·Hz/V. A design Kvco/N of about 85 counts of Δc, the ring's reach of about ±22% about ``vmid``, then gives code 6, so the code spans 0.71 to 1.44 of it. The code is K/Δc - 16 rounded half up in integer arithmetic, by a four-step binary search that compares (2·(16 + code) - 1)·Δc with 2·K. A result below 0 or above 15 is clipped to that end and raises ``trim_fail``. A Δc of zero or less gives code 15 and ``trim_fail``. The result is written to ICP during the close, before the pump turns on.

Lock and loss of lock
---------------------

During acquisition the logic counts ``fb`` in contiguous windows of 16 reference cycles. Lock is asserted at the end of the eighth window in a row in which the count was 16 and every sample of ``wide`` was low, so after 128 cycles at the least. A single high sample of ``wide`` starts the qualification again.

Once locked, the loss of lock is either four consecutive cycles with ``wide`` high or one window whose count is not 16. It clears ``lock`` and sets ``lost``, which stays set until you write 1 to it. With ``auto_relock`` set the run starts again from the bias settle. Otherwise the loop stays closed and lock can qualify again. If lock has not been asserted 1024 cycles after acquisition began (or after a loss), ``lock_timeout`` is raised and the loop stays closed.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Parameter
     - Default
     - Meaning
   * - ``TRIM_K``
     - 1899
     - trim constant K in counts times pump units, the centre of the corners' common window (above). The model and logic benches read it from here
   * - ``DRIFT_RESERVE``
     - 25
     - counts of the 192-cycle window kept free at each end of a band's reach
   * - ``COUNT_BITS``
     - 11
     - width of the ``fb`` counter. A 192-cycle window at the fastest ``fb`` (about 1.4 GHz, 1056 counts) stays below 2048

Timing
------

The ``fb`` domain holds only the counter and its Gray register (22 flops). Constrain it at the divider output for the ring's highest frequency over N = 8, about 11 GHz / 8 or 1.4 GHz. The Gray register to the falling-edge synchroniser flops is an asynchronous crossing. The falling-edge flops (the synchroniser's first stage and one flop of the divider release) give half-cycle paths of 2 ns to the rising-edge logic.

Co-simulation
-------------

``make logic`` builds the logic with Verilator through ``ngspice vlnggen`` into ``build/logic/fagri_logic.so``. Because vlnggen orders the ports its own way, the library's top is ``fagri_logic_cosim``, which packs the ports into one input and one output vector. The first node of each d_cosim port list is the most significant bit.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Vector
     - Order, first node first
   * - input, 16 bits
     - ``ref_clk``, ``rst_n``, ``fb``, ``wide``, ``reg_we``, ``reg_addr[2:0]``, ``reg_wdata[7:0]``
   * - output, 31 bits
     - ``n[4:0]``, ``pdiv[1:0]``, ``band[3:0]``, ``icp[3:0]``, ``pump_en``, ``hold``, ``sel_lo``, ``sel_hi``, ``div_rst``, ``en``, ``settle``, ``lock``, ``reg_rdata[7:0]``

Load it with ``.model logic d_cosim simulation="build/logic/fagri_logic.so" delay=1e-12``. The d_cosim output delay, the ``adc_bridge`` delays and the ``dac_bridge`` edges all default to 1 ns, so set them. ``adc_bridge`` moves an edge by up to one time step, so bound the step where a bridge times ``ref_clk`` or ``fb``. The smoke run in ``tests/test_logic_cosim.py`` drives ``ref_clk`` and a free-running ``fb`` 5% slow through ``adc_bridge`` for 400 cycles and reads the band and hold codes back through ``dac_bridge``. At a 20 ps maximum step it took 2.8 s of CPU for 1.6 µs, 1.7 s per simulated µs (one run of the smoke test).

Checks
------

``tests/test_logic.py`` runs the checks below. The reset test starts from unknown registers in Icarus, asserts ``rst_n`` before the first clock edge, releases it and checks every output bit in reset and for 600 cycles after, reading every address in turn. It prints the number of unknown output bits and fails on any. The unit bench closes the logic around a behavioural loop in Icarus: a ring whose frequency follows the band, the held levels and a per-cycle charge-pump loop, a divider with the release latency above and a PFD model that raises ``wide``.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Case
     - Checks
   * - ``reset_values``
     - register reset values and the outputs of the bias settle
   * - ``timeline``, ``sequence_steps``
     - the step cycles of the table above, and lock within 5 µs (880 cycles in the unit bench's loop at N = 16)
   * - ``settle_window``
     - ``settle`` high in cycles 0 to 31 of a run and low from cycle 32 on, in a run from the start, in a run with a manual band and in a rerun from lock
   * - ``band_search_every_n``
     - the band nearest the target by count at N = 8 to 16
   * - ``band_search_step_edges``
     - a 10% step with the target 1%, 4%, 7% and 9% above its lower band
   * - ``band_search_zero``
     - the extra window and the choice between bands 0 and 1
   * - ``band_unreachable``, ``band_reserve``
     - ``band_fail`` for targets 30% outside the bank, and from the drift reserve
   * - ``trim_gains``, ``trim_clip``
     - the exact rounding at Kvco/N ×0.7, ×1.0 and ×1.25, and clipping at ×0.5 and ×2.0
   * - ``lock_every_n``
     - lock at N = 8, 12 and 16, held for 2000 cycles
   * - ``lock_pinned_offset``
     - no lock and ``lock_timeout`` for a ring pinned 1% fast or slow with ``wide`` stuck low
   * - ``loss_wide``, ``loss_count``
     - three cycles of ``wide`` keep lock and four drop it, and so does one missing ``fb`` edge
   * - ``auto_relock``, ``start_restart``
     - the rerun after a loss, and after ``start``
   * - ``lock_count_sampling``
     - ``fb`` within 20 ps of ``ref_clk`` for 4000 locked cycles without a count difference
   * - ``cfg_err``, ``status_w1c``, ``count_read``, ``manual_modes``
     - refused writes, the write-1-to-clear bits, the COUNT byte order and the manual modes

Two planted faults, applied to a copy of ``rtl/`` by the tests, show that the checks can fail: a register left out of reset makes the reset test fail, and a synchroniser that samples the count on the rising edge makes ``lock_count_sampling`` fail. ``trim_tb`` checks the trim's rounding for every Δc from -40 to 2047 at K = 1419, 1536, 1683, 1806, 1843 and 1899 against a real-number reference.
