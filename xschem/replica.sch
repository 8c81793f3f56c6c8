v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=vbn}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=rep}
C {devices/iopin.sym} -300 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=vss}
C {symbols/nfet.sym} 200 0 0 0 {name=M1 model=nmos_lvt l=20n nfin=64}
T {64 fins: the cell input, fully on} 240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l6 lab=rep}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l8 lab=tail}
C {devices/lab_pin.sym} 220 0 0 0 {name=l9 lab=vss}
C {symbols/nfet.sym} 600 0 0 0 {name=M2a model=nmos_lvt l=40n nfin=12}
T {12 fins, 40n, one of 4: the ring tail unit, a whole cell tail} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=vbn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l13 lab=vss}
C {symbols/nfet.sym} 1000 0 0 0 {name=M2b model=nmos_lvt l=40n nfin=12}
T {12 fins, 40n, one of 4: the ring tail unit, a whole cell tail} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l14 lab=tail}
C {devices/lab_pin.sym} 980 0 0 0 {name=l15 lab=vbn}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l17 lab=vss}
C {symbols/nfet.sym} 1400 0 0 0 {name=M2c model=nmos_lvt l=40n nfin=12}
T {12 fins, 40n, one of 4: the ring tail unit, a whole cell tail} 1440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l18 lab=tail}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l19 lab=vbn}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l21 lab=vss}
C {symbols/nfet.sym} 1800 0 0 0 {name=M2d model=nmos_lvt l=40n nfin=12}
T {12 fins, 40n, one of 4: the ring tail unit, a whole cell tail} 1840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l22 lab=tail}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l23 lab=vbn}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l25 lab=vss}
C {symbols/pfet.sym} 2200 0 0 0 {name=M3a model=pmos_slvt l=20n nfin=12}
T {12 fins, one of 2: the ring load unit, a whole cell load} 2240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l26 lab=rep}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l27 lab=vbp}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l29 lab=vdd}
C {symbols/pfet.sym} 2600 0 0 0 {name=M3b model=pmos_slvt l=20n nfin=12}
T {12 fins, one of 2: the ring load unit, a whole cell load} 2640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l30 lab=rep}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l31 lab=vbp}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l33 lab=vdd}
C {symbols/pfet.sym} 3000 0 0 0 {name=M4 model=pmos_slvt l=20n nfin=32}
T {32 fins: restoring device held off, as on the low side of a cell} 3040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l34 lab=rep}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l37 lab=vdd}
C {devices/capa.sym} 200 300 0 0 {name=C1 value=200f m=1}
T {dominant pole of the swing loop, vbp held to vdd} 230 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 270 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 200 330 0 0 {name=l39 lab=vdd}
