* Settling loop with behavioural oscillator and dividers

.model settle_vco vco

.subckt settle ref icp0 icp1 icp2 icp3 pump_en hold sel_lo sel_hi en fb up dn wide vctrl vdd vss
+ fcenter=4e9 vcenter=0.35 k1=5.3e9 k2=0 k3=0 vmin=0.2 vmax=0.5 fnominal=4e9 ratio=16 delay=0

* bias, ladder and hold voltages
xbias vctrl en vbn vbp vlo vmid vhi iref_cp vdd vss bias
xhold vlo vmid vhi sel_lo sel_hi hold_v vdd vss hold_mux

* phase detector, pump and filter
xpfd ref fb up upb dn dnb wide vdd vss pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 pump_en iref_cp vctrl vdd vss cp
xfilter vctrl vz hold hold_v vdd vss loop_filter

* oscillator and feedback divider fitted to the transistor ring
nvco vctrl fb vco_out vdd vss settle_vco fcenter={fcenter} vcenter={vcenter}
+ k1={k1} k2={k2} k3={k3} vmin={vmin} vmax={vmax} fnominal={fnominal} ratio={ratio} delay={delay}
rvco_out vco_out vss 1meg

.ends settle
