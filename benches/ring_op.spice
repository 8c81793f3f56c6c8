* Ring bench: operating point of the macro without its dividers

* the macro's bias, ring, pump and d2s, every other block padded to its draws
.include ${variant}
xpll ${ports} ${macro}

* supplies, the fixtures on their own
vanalog vdda 0 {vdd}
vfixture vfix 0 {vdd}

* codes and the idle PFD outputs through kit buffers
${codes}

* control voltage
vcontrol control_source 0 ${control}
rcontrol control_source vctrl 10

${nodeset}

.options rshunt=1e9 abstol=1e-10 klu ${options}

.control
op
rusage all
${prints}
${probes}
let finished = 1
print finished
.endc
