Dividers and divider bench
==========================

The feedback divider (``fbdiv`` in ``spice/divider.spice``) is a chain of four TSPC 2/3 cells (leaf ``div23``) clocked from the ring through its own ``d2s``, with a control leaf (``div_ctrl``) that releases the reset and extends the chain. With ``n4`` high all four cells count, and N = 16 + 8·n3 + 4·n2 + 2·n1 + n0. With ``n4`` low the third cell ends the chain, N = 8 + 4·n2 + 2·n1 + n0, and ``n3`` is not used. The control logic sets N = 8 to 16 only. ``fb`` is the modulus output of the first cell, and it drives the phase detector and the control logic.

The post-divider (``postdiv``) takes the ring through the output ``d2s``. Two TSPC halving stages (leaf ``tspc_div2``) run all the time, and the select (leaf ``pdiv_sel``) passes the clock itself, the ÷2 node or the ÷4 node through pass gates into an inverter, which feeds the output driver ``clk_driver`` and ``clk_out``. The README's table Codes gives the ``pdiv1 pdiv0`` codes.

Reset and code changes
----------------------

``div_rst`` high holds every 2/3 cell in reset, and a pull-down driven by ``div_rst`` holds the release flop without a clock. The first ``fb`` rising edge comes 8 ring cycles (N below 16) or 16 ring cycles (N of 16 and up) after the ring edge that samples ``div_rst`` low, and every later period is N cycles.

N may change while the divider runs. Each 2/3 cell reads its program bit when the modulus signal passes it, near the end of the output period, so the period in which the code changes can count a mixture of the old and the new bits, at most the largest ratio that any mixture gives (31 cycles from N = 15 to N = 16). The next period counts the new N. Where one bit changes, the period that holds the change counts either the old or the new N, as each one did in the bench's run at tt. A change of the post-divider select can leave one short or long period at ``clk_out``, and the halving stages are not reset by it.

Divider bench
-------------

The divider bench (``divider``, ``benches/divider.py`` with the deck ``benches/divider.spice``) counts every N from 8 to 16 at ``fb`` and the post-divider at ÷1, ÷2 and ÷4 at ``clk_out``, driven by the ring at its highest frequency: band 15 with ``vctrl`` at vdd, through a 10 Ω source. The row divider_ratios holds the number of settings that count wrong at every corner. Run it at one corner with::

    signoff sim signoff/fagri.toml divider --corner tt

The decks instantiate the macro ``fagri`` as a variant in which every block not kept is padded to its mismatch draws, so that the kept blocks draw the same offsets (seed 11) as in the whole macro. The strobe-tree stand-in loads ``clk_out``, and the codes come through kit buffers with edges of 20 ps.

.. list-table::
   :header-rows: 1

   * - Run
     - Blocks
     - What it does
   * - ``divider_start``
     - bias, ring with its band decoder and banks, both ``d2s``, a diode for the pump's input
     - A cold start from a 20 mV kick at the first stage, at a 2.5 ps step, over ten periods of the oscillator module's cold guess for band 15, which lies below the band at every corner. It gives the ring's frequency over its second half and its end state.
   * - ``divider_count``
     - as the start run, with both dividers, the phase detector that ``fb`` drives, the output driver and the strobe-tree stand-in
     - The counting run, from the start run's end state with every other net held at 0 V while its operating point is solved, at 50 steps a period of the start run's frequency. ``div_rst`` falls after four ring periods, and N and the post-divider select then step through every setting.

The pump, the hold mux and the filter are padded, since ``vctrl`` is driven. ``settle``, where the macro has that input, is held low.

Every time of the counting run is a number of ring periods of the start run's frequency (``fagri.divider.schedule``). N is stepped in the order 16, 8, 9, 11, 10, 14, 15, 13, 12, in which each step after the second changes one of ``n0`` to ``n2``, so the period in which it lands counts either the old or the new N. N = 16 comes first, straight after the reset. Each N is held for the sum of a settle of two ring periods, the longest period that its change can leave (after the reset, the 16 cycles to the first edge and one more), two whole periods and one period of margin, which comes to about three ``fb`` periods. Within each N the select steps through ÷1, ÷2 and ÷4, each held in the same way for its own ratio, and the three are stretched in proportion to fill the N window. The post-divider is therefore counted at every N, and each of the 27 settings is one N with one post-divider. The run covers 381 ring periods.

A period is counted only when it begins at a rising edge at least two ring periods after the code change and ends before the next change. The period in which a code changes is never counted, so counting starts with the second period after the change at the earliest. Rising edges are taken at mid-supply, from a rise that starts below 0.3 vdd and reaches 0.7 vdd. The ring cycles of each counted period are the rising crossings of the ring's last stage (``ring_p4`` − ``ring_n4``) between the two output edges, with the window moved by one offset so that its ends fall half a ring period from ring edges. A setting counts wrong when any counted ``fb`` period of its N or any counted ``clk_out`` period of its own window differs from its ratio, or when either holds fewer than two counted periods. The bench also checks from the record that every code input stands at its rail for the setting at the middle of each window.

A run that stops on its time step goes again once at chgtol 1e-17 C, and the bench says so.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``ratio_errors``
     - row divider_ratios: the settings, of the 27, that count wrong
   * - ``ratio_nNN``, ``periods_nNN``
     - the mean count of ring cycles over the counted ``fb`` periods of N = NN, and their number
   * - ``ratio_nNN_postP``, ``periods_nNN_postP``
     - the mean count over the counted ``clk_out`` periods of post-divider P at N = NN, and their number
   * - ``ring_ghz``
     - the ring's frequency over the counting windows
   * - ``fb_top_ghz``
     - ``ring_ghz`` over 8, the highest frequency of ``fb``
   * - ``steps_per_period``
     - time steps a ring period of the counting run
   * - ``half_low_v``, ``half_high_v``
     - the least and greatest voltage of the ÷2 node (``xpll.xpostdiv.div2``, before the select) over the settled part of every ÷2 window
   * - ``half_low_reached_v``, ``half_high_reached_v``
     - the highest level that a low half-period of the ÷2 node falls to, and the lowest level that a high half-period rises to, in the same windows
   * - ``settings``
     - the settings counted, 27
   * - ``cpu_s``, ``wall_s``
     - CPU seconds of the bench's ngspice and Python processes, and its wall time

Results
-------

Figures of the divider bench on the schematic netlist at 790d021, mismatch seed 11, from ``signoff sim signoff/fagri.toml divider`` at one corner at a time on one core. Every setting counted exactly at every corner: each mean count equals its ratio, with two to eleven counted periods a setting.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - ``ratio_errors``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Ring in band 15 at vdd (GHz)
     - 8.094
     - 4.972
     - 8.579
     - 12.234
     - 7.794
   * - ``fb`` at N = 8 (GHz)
     - 1.012
     - 0.622
     - 1.072
     - 1.529
     - 0.974
   * - ÷2 node, least to greatest (V)
     - 0.060 to 0.685
     - 0.044 to 0.650
     - 0.084 to 0.642
     - 0.075 to 0.719
     - 0.051 to 0.724
   * - ÷2 node, levels every half-period reaches (V)
     - 0.071 and 0.682
     - 0.053 and 0.648
     - 0.106 and 0.638
     - 0.093 and 0.717
     - 0.062 and 0.722
   * - CPU (s)
     - 749
     - 771
     - 827
     - 694
     - 489

The top is far below the 11.98 GHz at tt and 17.55 GHz at ff_cold that the design review found, because the ring was doubled to narrow the bank (design review, CR7). Under the ÷2 select the ÷2 node's low halves stop 0.05 to 0.11 V above ground, the most at ss_cold, because the select's pass gates share its charge (design review, CR17). It still counts, and ``clk_out`` is full swing.

Each corner's CPU is almost all the counting run: about 19,300 time points at 3.7 Newton iterations each, for about 1,010 devices (bias 282, ring with its decoder 255, feedback divider 138, phase detector 134, code buffers 60, both ``d2s`` 56, post-divider 36, stand-in 32, driver 14). The start run takes 18 to 34 s. The same decks took 662 s at ss_hot and 820 s at ff_cold in runs an hour earlier, so the machine's speed moves the CPU figures by about 15%.
