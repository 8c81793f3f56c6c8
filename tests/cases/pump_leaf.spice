.subckt iref x iref_cp vdd vss
Nmp iref_cp x vdd vdd pmos_lvt l=20n nfin=1
R1 x vss {34.8k*res_spread} m=1
.ends
.subckt cp up dn iref_cp vctrl vdd vss
NMDN0 iref_cp iref_cp sdn0 vss nmos_slvt l=20n nfin=1
RDN0 sdn0 vss {600k*res_spread} m=1
NMUP vctrl up vdd vdd pmos_slvt l=20n nfin=4
.ends
.subckt code_buf a y vdd vss
x1 vss vdd a y BUFx2_ASAP7_75t_R
.ends
