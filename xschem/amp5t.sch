v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=pamp}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=vss}
C {symbols/pfet.sym} 200 0 0 0 {name=M1 model=pmos_slvt l=60n nfin=4}
T {4 fins slvt: input range down to 0.15 V and up to 0.5 V} 240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=d1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 lab=inp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l9 lab=src}
C {devices/lab_pin.sym} 220 0 0 0 {name=l10 lab=vdd}
C {symbols/pfet.sym} 600 0 0 0 {name=M2 model=pmos_slvt l=60n nfin=4}
T {4 fins: matched to M1} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 lab=out}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 lab=inn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=src}
C {devices/lab_pin.sym} 620 0 0 0 {name=l14 lab=vdd}
C {symbols/nfet.sym} 1000 0 0 0 {name=M3 model=nmos_lvt l=100n nfin=4}
T {4 fins, 100n: mirror load, output down to 0.1 V} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l15 lab=d1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=d1}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=vss}
C {symbols/nfet.sym} 1400 0 0 0 {name=M4 model=nmos_lvt l=100n nfin=4}
T {4 fins: matched to M3} 1440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l19 lab=out}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l20 lab=d1}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l22 lab=vss}
C {symbols/pfet.sym} 1800 0 0 0 {name=M5 model=pmos_lvt l=60n nfin=4}
T {4 fins: tail, twice the bias diode} 1840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l23 lab=src}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l24 lab=pamp}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l26 lab=vdd}
