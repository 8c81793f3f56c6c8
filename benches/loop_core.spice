* Loop bench: start state of the macro without its dividers

* supplies, the fixtures on their own
vanalog vdda 0 {vdd}
vfixture vfix 0 {vdd}

* codes, enables, reset and reference through kit buffers
${codes}

* macro core, its filter held at the preset for this operating point only
.include ${core}
xpll ref n0 n1 n2 n3 n4 pdiv0 pdiv1 band0 band1 band2 band3 icp0 icp1 icp2 icp3
+ pump_en hold sel_lo sel_hi div_rst en clk_out fb up dn wide vctrl vdda 0 fagri
xload clk_out vfix 0 strobe_load
vpreset vctrl 0 ${preset}

.options noopiter rshunt=1e9 abstol=1e-10

.control
op
print all
let finished = 1
print finished
.endc
