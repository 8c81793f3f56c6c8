* Model bench: pump currents at given codes and control voltages

* bias and pump of the macro, every other block padded to its draws
.include ${variant}
xpll ${ports} upb dnb fagri_pump

* supplies, the fixtures on their own
vanalog vdda 0 {vdd}
vfixture vfix 0 {vdd}

* codes and pump switches through kit buffers
${codes}

* control node held at the point's voltage
vcontrol vctrl 0 ${vctrl}

* The pump's UP source is trimmed by a servo on the idle dump node, which
* rails when UP is held on, so each current is read within a short pulse
* from the idle state, as the loop uses the pump.
.options method=trap noopiter rshunt=1e9 abstol=1e-10 chgtol=1e-17
.tran ${step} ${stop} 0 ${maxstep}

.control
run
${measures}
${probes}
let finished = 1
print finished
.endc
