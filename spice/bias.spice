* Ring bias with replica swing control

.subckt bias vctrl en vbn vbp vlo vmid vhi iref_cp vdd vss

* ladder taps
Xladder vlo vmid vhi vswtap vdd vss ladder

* vmid forced across a resistor, mirrored on pbias
Xiref x pbias pamp iref_cp en enb vdd vss iref
Xamp_ref x vmid pbias pamp vdd vss amp5t

* tail current, fixed part plus control part, and the swing target
Xvtoi vctrl vmid vswtap pbias enb vbn vsw vdd vss vtoi

* replica half-cell sets vbp
Xreplica vbn vbp rep vdd vss replica
Xamp_swing rep vsw vbp pamp vdd vss amp5t

.ends bias
