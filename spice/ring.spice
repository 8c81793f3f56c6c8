* Five-stage hardened ring oscillator with band banks

.subckt ring vbn vbp band0 band1 band2 band3 p0 p1 p2 p3 p4 n0 n1 n2 n3 n4 vdd vss

* thermometer lines of the band code
Xdecode band0 band1 band2 band3 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 t1 t2 t3 t4 t5 t6 t7 t9 t10 t11 t12 t13 t14 t15 vdd vss band_decode

* delay cells, the last one crossed for the inversion
Xcell0 p0 n0 p1 n1 vbn vbp vdd vss ring_cell
Xcell1 p1 n1 p2 n2 vbn vbp vdd vss ring_cell
Xcell2 p2 n2 p3 n3 vbn vbp vdd vss ring_cell
Xcell3 p3 n3 p4 n4 vbn vbp vdd vss ring_cell
Xcell4 p4 n4 n0 p0 vbn vbp vdd vss ring_cell

* one differential bank on every stage output
Xbank0 p0 n0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 t1 t2 t3 t4 t5 t6 t7 band3 t9 t10 t11 t12 t13 t14 t15 vdd vss band_bank
Xbank1 p1 n1 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 t1 t2 t3 t4 t5 t6 t7 band3 t9 t10 t11 t12 t13 t14 t15 vdd vss band_bank
Xbank2 p2 n2 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 t1 t2 t3 t4 t5 t6 t7 band3 t9 t10 t11 t12 t13 t14 t15 vdd vss band_bank
Xbank3 p3 n3 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 t1 t2 t3 t4 t5 t6 t7 band3 t9 t10 t11 t12 t13 t14 t15 vdd vss band_bank
Xbank4 p4 n4 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 t1 t2 t3 t4 t5 t6 t7 band3 t9 t10 t11 t12 t13 t14 t15 vdd vss band_bank

.ends ring
