* a ring cell and a pump leg pair for the noise bench's netlist tests
.subckt ring_cell inp inn outp outn vbn vbp vdd vss
NM1 outn inp tail vss nmos_lvt l=20n nfin=64
NM2 outp inn tail vss nmos_lvt l=20n nfin=64
NM3a tail vbn e3a vss nmos_lvt l=20n nfin=48
R3a e3a vss {375*res_spread} m=1
NM4a1 outn vbp vdd vdd pmos_slvt l=20n nfin=14
NM6 outn outp vdd vdd pmos_slvt l=20n nfin=32
Cwire_tail tail vss {wire_cap*cap_spread}
.ends
.subckt cp up upb dn dnb vctrl vdd vss
NM54 nud upb nup vss nmos_slvt l=20n nfin=4
NM64 dump vdd nud vss nmos_slvt l=20n nfin=4
NM65 dump vss nud vdd pmos_slvt l=20n nfin=4
NM50 ndd dnb ndn vss nmos_slvt l=20n nfin=4
NM58 dump vdd ndd vss nmos_slvt l=20n nfin=4
NM59 dump vss ndd vdd pmos_slvt l=20n nfin=4
NM62 vctrl up nuv vss nmos_slvt l=20n nfin=4
.ends
.subckt fagri up upb dn dnb vctrl vdd vss
xcp up upb dn dnb vctrl vdd vss cp
.ends
.subckt vtoi vctrl out vss
NM1 out vctrl vss vss nmos_slvt l=20n nfin=8
.ends
.subckt replica vbn vbp vdd vss
NM6 vbn vbp vdd vdd pmos_slvt l=20n nfin=7
.ends
