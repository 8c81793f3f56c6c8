* Loop bench: ring and bias at one control voltage

* supplies
vanalog vdda 0 {vdd}
vfixture vfix 0 {vdd}

* codes through kit buffers
${codes}

* control voltage
vcontrol control_source 0 ${vctrl}
rcontrol control_source vctrl 1k
ccontrol vctrl 0 10f

* bias with the pump's reference diode
xbias vctrl en vbn vbp vlo vmid vhi iref_cp vdda 0 bias
ndiode iref_cp iref_cp 0 0 nmos_lvt l=40n nfin=2

* ring loaded by both d2s
xring vbn vbp band0 band1 band2 band3 p0 p1 p2 p3 p4 n0 n1 n2 n3 n4 vdda 0 ring
xd2s_divider p4 n4 divider_clock vdda 0 d2s
xd2s_output p4 n4 output_clock vdda 0 d2s

* start the ring from an unbalanced pair
.ic v(p0)={vdd} v(n0)={vdd-0.3}

.options method=trap noopiter rshunt=1e9 abstol=1e-10
.tran ${step} ${stop} 0 ${maxstep}

.control
run
set wr_singlescale
set wr_vecnames
wrdata ${table} v(p4) v(n4)
let finished = 1
print finished
.endc
