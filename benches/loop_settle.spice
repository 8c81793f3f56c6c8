* Loop bench: settling loop around the behavioural oscillator

* supplies
vanalog vdda 0 {vdd}
vfixture vfix 0 {vdd}

* codes, enables and reference through kit buffers
${codes}

* loop
xsettle ref icp0 icp1 icp2 icp3 pump_en hold sel_lo sel_hi en fb up dn wide vctrl vdda 0 settle
+ fcenter=${fcenter} vcenter=${vcenter} k1=${k1} k2=${k2} k3=${k3} vmin=${vmin} vmax=${vmax}
+ fnominal=${fnominal} ratio=${ratio} delay=${delay}

* preset filter
.ic v(vctrl)=${preset} v(xsettle.vz)=${preset}

.options method=trap noopiter rshunt=1e9 abstol=1e-10
.tran ${step} ${stop} 0 ${maxstep}

.control
run
set wr_singlescale
set wr_vecnames
wrdata ${table} v(ref) v(fb) v(vctrl) v(xsettle.vz)
let finished = 1
print finished
.endc
