* Loop bench: whole macro on transistors

* supplies, the fixtures on their own
vanalog vdda 0 {vdd}
vfixture vfix 0 {vdd}

* codes, enables, reset and reference through kit buffers
${codes}

* macro and strobe-tree stand-in
xpll ref n0 n1 n2 n3 n4 pdiv0 pdiv1 band0 band1 band2 band3 icp0 icp1 icp2 icp3
+ pump_en hold sel_lo sel_hi div_rst en clk_out fb up dn wide vctrl vdda 0 fagri
xload clk_out vfix 0 strobe_load

* Start from the operating point of the macro without its dividers, with
* the filter preset and the ring kicked, because the TSPC dividers have no
* operating point that ngspice finds.
${initial}

.options method=trap rshunt=1e9 abstol=1e-10
.tran ${step} ${stop} 0 ${maxstep} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata ${table} v(ref) v(fb) v(vctrl) v(xpll.ring_p4) v(xpll.ring_n4) i(vanalog)
let finished = 1
print finished
.endc
