* Loop bench: whole macro on transistors

* macro and strobe-tree stand-in
xpll ${ports} fagri
xload clk_out vfix 0 strobe_load

* supplies, the fixtures on their own
vanalog vdda 0 {vdd}
vfixture vfix 0 {vdd}

* codes, enables, reset and reference through kit buffers
${codes}

* Start from the operating point of the macro without its dividers, with
* the filter preset and the ring kicked, because the TSPC dividers have no
* operating point that ngspice finds.
${initial}

* The kit cells' charges lie far below the default chgtol of 10 fC, so their
* edges have no truncation control, and at -40 C a step that lands inside one
* fails to converge. chgtol is lowered to bring them under control.
.options method=trap rshunt=1e9 abstol=1e-10 chgtol=1e-17 klu
.tran ${step} ${stop} 0 ${maxstep} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata ${table} v(ref) v(fb) v(vctrl) v(xpll.ring_p4) v(xpll.ring_n4) i(vanalog) ${vectors}
${probes}
let finished = 1
print finished
.endc
