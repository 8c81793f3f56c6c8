v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -570 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -400 -540 0 0 {name=p2 lab=vz}
C {devices/ipin.sym} -400 -510 0 0 {name=p3 lab=hold}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=hold_v}
C {devices/iopin.sym} -400 -450 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -420 0 0 {name=p6 lab=vss}
C {devices/res.sym} 0 0 0 0 {name=R1 value=9k m=1}
T {loop zero resistor} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vz}
C {devices/capa.sym} 400 0 0 0 {name=C1 value=15p m=1}
T {integrating capacitor Cz} 440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 lab=vz}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 lab=vss}
C {devices/capa.sym} 800 0 0 0 {name=C2 value=0.3p m=1}
T {ripple capacitor Cp} 840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l5 lab=vctrl}
C {devices/lab_pin.sym} 800 30 0 0 {name=l6 lab=vss}
C {symbols/nfet.sym} 1200 0 0 0 {name=M1 model=nmos_lvt l=20n nfin=64}
T {64 fins: hold gate into Cz, carries vlo, sized for 0.5% in 8 cycles within 1 nA of leakage} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l7 lab=vz}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l8 lab=hold}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l9 lab=hold_v}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l10 lab=vss}
C {symbols/pfet.sym} 1600 0 0 0 {name=M2 model=pmos_lvt l=20n nfin=96}
T {96 fins: hold gate into Cz, carries vhi alone, lvt because slvt leaks five times more} 1640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l11 lab=vz}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l12 lab=holdb}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l13 lab=hold_v}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l14 lab=vdd}
C {symbols/nfet.sym} 2000 0 0 0 {name=M3 model=nmos_lvt l=20n nfin=2}
T {2 fins: hold gate into Cp} 2040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l15 lab=vctrl}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l16 lab=hold}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l17 lab=hold_v}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l18 lab=vss}
C {symbols/pfet.sym} 2400 0 0 0 {name=M4 model=pmos_lvt l=20n nfin=2}
T {2 fins: hold gate into Cp} 2440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l19 lab=vctrl}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l20 lab=holdb}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l21 lab=hold_v}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l22 lab=vdd}
C {symbols/pfet.sym} 2800 0 0 0 {name=M5 model=pmos_lvt l=20n nfin=2}
T {2 fins: hold inverse, drives the Cz gate} 2840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l23 lab=holdb}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l24 lab=hold}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l26 lab=vdd}
C {symbols/nfet.sym} 0 300 0 0 {name=M6 model=nmos_lvt l=20n nfin=2}
T {2 fins: hold inverse} 40 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 lab=holdb}
C {devices/lab_pin.sym} -20 300 0 0 {name=l28 lab=hold}
C {devices/lab_pin.sym} 20 330 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l30 lab=vss}
