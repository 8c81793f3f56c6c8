* Loop bench: whole macro on transistors

* macro and strobe-tree stand-in
xpll ${ports} fagri
xload clk_out vfix 0 strobe_load

* supplies, the fixtures on their own
vanalog vdda 0 {vdd}
vfixture vfix 0 {vdd}

* codes, enables, reset and reference through kit buffers
${codes}

* Start from every node voltage of a state, held while the BSIM-CMG internal
* nodes, which take no .ic, are solved. A uic start would leave those at 0 V,
* and their charge then upsets the dividers' dynamic nodes. The first run
* holds the fit's ring state and the dividers at 0 V under reset the same way,
* and only its fallback starts with uic from the operating point of the macro
* without its dividers, because the TSPC dividers have none that ngspice finds.
${initial}

.options method=trap rshunt=1e9 abstol=1e-10 ${chgtol} ${options} klu
${save}
.tran ${step} ${stop} ${tstart} ${maxstep} ${uic}

.control
run
rusage all
${output}
${probes}
let finished = 1
print finished
.endc
