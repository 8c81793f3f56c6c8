* Loop bench: start state of the macro without its dividers

* macro with its dividers and output driver padded to their draws
.include ${variant}
xpll ${ports} fagri_core
xload clk_out vfix 0 strobe_load

* supplies, the fixtures on their own
vanalog vdda 0 {vdd}
vfixture vfix 0 {vdd}

* codes, enables, reset and reference through kit buffers
${codes}

* filter held at the preset for this operating point only
vpreset vctrl 0 ${preset}

${nodeset}

.options rshunt=1e9 abstol=1e-10 ${options}

.control
op
print all
${prints}
${probes}
let finished = 1
print finished
.endc
