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
C {symbols/nfet.sym} 200 0 0 0 {name=M1 model=nmos_lvt l=20n nfin=16}
T {16 fins: a quarter of the cell input, fully on} 240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l6 lab=rep}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l8 lab=tail}
C {devices/lab_pin.sym} 220 0 0 0 {name=l9 lab=vss}
C {symbols/nfet.sym} 600 0 0 0 {name=M2 model=nmos_lvt l=40n nfin=12}
T {12 fins: a quarter of the cell tail} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=vbn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l13 lab=vss}
C {symbols/pfet.sym} 1000 0 0 0 {name=M3 model=pmos_slvt l=20n nfin=6}
T {6 fins: a quarter of the cell load} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l14 lab=rep}
C {devices/lab_pin.sym} 980 0 0 0 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l17 lab=vdd}
C {symbols/pfet.sym} 1400 0 0 0 {name=M4 model=pmos_slvt l=20n nfin=8}
T {8 fins: restoring device held off, as on the low side of a cell} 1440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l18 lab=rep}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l21 lab=vdd}
C {devices/capa.sym} 1800 0 0 0 {name=C1 value=200f m=1}
T {dominant pole of the swing loop, vbp held to vdd} 1830 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l23 lab=vdd}
