* Noise bench: pump current noise at the lock voltage

* bias, hold mux and the pump with its legs sensed, every other block padded to its draws
.include ${variant}
xpll ${ports} fagri_pump_noise

* supplies, the fixtures on their own
vanalog vdda 0 {vdd}
vfixture vfix 0 {vdd}

* codes and the idle pump switches through kit buffers
${codes}

* control node held at the lock voltage
vcontrol vctrl 0 dc ${vctrl} ac 1

* no klu, which breaks .noise
.options rshunt=1e9 abstol=1e-10

.control
set wr_singlescale
set wr_vecnames
${commands}
${probes}
let finished = 1
print finished
.endc
