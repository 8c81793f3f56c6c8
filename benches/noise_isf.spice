* Noise bench: charge kicks on the macro's ring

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

* Charge kicks, one source a node. The reference run has the same sources
* at zero current, so that both runs share every breakpoint.
${kicks}

* Start from the node voltages given, solved with them held. BSIM-CMG
* internal nodes take no .ic and are solved with the rest.
${initial}

.options method=trap noopiter rshunt=1e9 abstol=1e-10 klu ${options}
.tran ${step} ${stop} 0 ${maxstep}

.control
run
set wr_singlescale
set wr_vecnames
wrdata ${table} ${vectors}
${prints}
${probes}
rusage all
let finished = 1
print finished
.endc
