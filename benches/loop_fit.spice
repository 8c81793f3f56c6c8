* Loop bench: ring and bias at one control voltage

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

* Start the ring from a small imbalance about its mid-swing level. A full
* swing at the start steps the common mode at the AC-coupled d2s inputs,
* whose 2 Mohm bias takes about 15 ns to recover and pulls the ring's
* frequency by about 0.5% meanwhile.
${initial}

.options method=trap noopiter rshunt=1e9 abstol=1e-10 ${solver}
.tran ${step} ${stop} 0 ${maxstep} ${uic}

.control
run
set wr_singlescale
set wr_vecnames
wrdata ${table} ${vectors}
let finished = 1
print finished
.endc
