* Loop bench: operating point of the ring and bias

* ring and bias of the macro, every other block padded to its draws
.include ${variant}
xpll ${ports} ${macro}

* supplies, the fixtures on their own
vanalog vdda 0 {vdd}
vfixture vfix 0 {vdd}

* codes through kit buffers
${codes}

* control voltage
vcontrol control_source 0 ${vctrl}
rcontrol control_source vctrl 1k
ccontrol vctrl 0 10f

.options noopiter rshunt=1e9 abstol=1e-10

.control
op
${prints}
${probes}
let finished = 1
print finished
.endc
