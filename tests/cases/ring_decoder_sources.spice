* A ring level with a two-device band decoder ahead of one cell whose
* switches take the decoder's outputs, and a bank fed straight from band1
.subckt band_decode b0 b1 on1 t1 vdd vss
NMa on1 b0 vss vss nmos_lvt l=20n nfin=1
NMb t1 b1 vss vss nmos_lvt l=20n nfin=1
.ends band_decode
.subckt ring_cell p n on t vdd vss
NM1 p n vss vss nmos_lvt l=20n nfin=2
NM2 n p vss vss nmos_lvt l=20n nfin=2
NM3 p on vss vss nmos_lvt l=20n nfin=1
.ends ring_cell
.subckt bank p n b vdd vss
NM1 p b vss vss nmos_lvt l=20n nfin=1
.ends bank
.subckt ring band0 band1 p0 n0 vdd vss
Xdecode band0 band1 on1 t1 vdd vss band_decode
Xcell0 p0 n0 on1 t1 vdd vss ring_cell
Xbank0 p0 n0 band1 vdd vss bank
.ends ring
