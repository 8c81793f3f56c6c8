* Model bench: hold path at its operating points

* ladder, hold select and filter of the macro, every other block padded to its draws
.include ${variant}
xpll ${ports} vz fagri_hold

* supplies, the fixtures on their own
vanalog vdda 0 {vdd}
vfixture vfix 0 {vdd}

* hold and select codes through kit buffers
${codes}

* test currents into vz and vctrl
itest_zero 0 vz dc 0
itest_control 0 vctrl dc 0

.options noopiter rshunt=1e9 abstol=1e-12

.control
${commands}
let finished = 1
print finished
.endc
