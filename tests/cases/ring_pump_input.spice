* A pump whose input on iref_cp is a diode of four one-fin devices of 400 nm,
* one mirror copy and a bias leg, instantiated by a macro
.subckt cp up iref_cp vctrl vdd vss
NM1 iref_cp iref_cp vss vss nmos_lvt l=400n nfin=1
NM2 iref_cp iref_cp vss vss nmos_lvt l=400n nfin=1
NM3 iref_cp iref_cp vss vss nmos_lvt l=400n nfin=1
NM4 iref_cp iref_cp vss vss nmos_lvt l=400n nfin=1
NM5 ndn iref_cp vss vss nmos_lvt l=400n nfin=1
NM6 vctrl up ndn vss nmos_lvt l=20n nfin=2
.ends cp
.subckt fagri up vctrl vdd vss
xcp up pump_ref vctrl vdd vss cp
.ends fagri
