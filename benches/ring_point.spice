* Ring bench: one run of the macro's ring

* the macro with the ring's next stages, every other block padded to its draws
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

* Start from the node voltages given, solved with them held. BSIM-CMG
* internal nodes take no .ic and are solved with the rest.
${initial}

.options method=trap noopiter rshunt=1e9 abstol=1e-10 klu ${options}
.tran ${step} ${stop} 0 ${maxstep}

.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata ${table} v(xpll.ring_p4) v(xpll.ring_n4) v(vctrl) v(xpll.vbn) v(xpll.vbp)
let last = length(time) - 1
${state}
${probes}
let finished = 1
print finished
.endc
