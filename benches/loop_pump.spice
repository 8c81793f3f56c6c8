* Loop bench: pump currents at the lock voltage

* bias and pump of the macro, every other block padded to its draws
.include ${variant}
xpll ${ports} upb dnb fagri_pump

* supplies, the fixtures on their own
vanalog vdda 0 {vdd}
vfixture vfix 0 {vdd}

* codes and pump switches through kit buffers
${codes}

* control node held at the lock voltage
vcontrol vctrl 0 ${vctrl}

* The pump's UP source is trimmed by a servo on the idle dump node, which
* rails when UP is held on, so each current is read within a short pulse
* from the idle state, as the loop uses the pump.
.options method=trap rshunt=1e9 abstol=1e-10 chgtol=1e-17 ${options}
.tran ${step} ${stop} 0 ${maxstep}

.control
run
meas tran current_off avg i(vcontrol) from=${off_from} to=${off_to}
meas tran current_up avg i(vcontrol) from=${up_from} to=${up_to}
meas tran current_down avg i(vcontrol) from=${down_from} to=${down_to}
meas tran current_up_late avg i(vcontrol) from=${up_late} to=${up_to}
print current_off current_up current_down current_up_late
${probes}
let finished = 1
print finished
.endc
