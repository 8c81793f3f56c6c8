* Model bench: ring in the macro's context at a vctrl waveform

* ring, bias, d2s, dividers and pump reference of the macro, every other block padded to its draws
.include ${variant}
xpll ${ports} fagri_ring

* supplies, the fixtures on their own
vanalog vdda 0 {vdd}
vfixture vfix 0 {vdd}

* codes through kit buffers
${codes}

* control voltage
vcontrol control_source 0 pwl(${vctrl})
rcontrol control_source vctrl 1k
ccontrol vctrl 0 10f

* Start from the operating point of the still ring, kicked by a short current
* pulse into one output.
ikick 0 xpll.ring_p0 pulse(0 20u 0 5p 5p 20p 1)

.options method=trap noopiter rshunt=1e9 abstol=1e-10 klu
.tran ${step} ${stop} 0 ${maxstep}

.control
run
set wr_singlescale
set wr_vecnames
wrdata ${table} ${vectors}
${probes}
let finished = 1
print finished
.endc
