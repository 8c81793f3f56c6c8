* Loop bench: ladder voltages of the bias

* supplies
vanalog vdda 0 {vdd}
vfixture vfix 0 {vdd}

* enable through a kit buffer
${codes}

* control voltage
vcontrol control_source 0 {vdd/2}
rcontrol control_source vctrl 1k
ccontrol vctrl 0 10f

* bias with the pump's reference diode
xbias vctrl en vbn vbp vlo vmid vhi iref_cp vdda 0 bias
ndiode iref_cp iref_cp 0 0 nmos_lvt l=40n nfin=2

.options noopiter rshunt=1e9 abstol=1e-10

.control
op
let ladder_low = v(vlo)
let ladder_mid = v(vmid)
let ladder_high = v(vhi)
print ladder_low ladder_mid ladder_high
let finished = 1
print finished
.endc
