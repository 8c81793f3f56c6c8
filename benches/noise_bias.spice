* Noise bench: a tail's current noise from the bias

* the macro's bias, hold mux, ring and d2s, every other block padded to its draws
.include ${variant}
xpll ${ports} ${macro}

* supplies, the fixtures on their own
vanalog vdda 0 {vdd}
vfixture vfix 0 {vdd}

* codes and the idle PFD outputs through kit buffers
${codes}

* control voltage
vcontrol control_source 0 dc ${control} ac 1
rcontrol control_source vctrl 10

* a copy of the first cell's tail, its drain held at the cell's mean tail voltage
${tail}
vtail tail_drain 0 dc ${drain}
htail sensed 0 vtail 1

${nodeset}

* no klu, which breaks .noise
.options rshunt=1e9 abstol=1e-10

.control
${commands}
${probes}
rusage all
let finished = 1
print finished
.endc
