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
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vz}
T {loop zero resistor} 20 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 150 0 0 {name=C1 value=15p m=1}
C {devices/lab_pin.sym} 0 120 0 0 {name=l3 lab=vz}
C {devices/lab_pin.sym} 0 180 0 0 {name=l4 lab=vss}
T {integrating capacitor Cz} 20 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 300 0 0 {name=C2 value=0.3p m=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l5 lab=vctrl}
C {devices/lab_pin.sym} 0 330 0 0 {name=l6 lab=vss}
T {ripple capacitor Cp} 20 290 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 400 0 0 0 {name=M1 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 lab=vz}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=hold}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=hold_v}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 lab=vss}
T {8 fins: hold gate into Cz, off gates sit 0.15 V beyond the rail} 440 -45 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 400 150 0 0 {name=M2 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 420 120 0 0 {name=l11 lab=vz}
C {devices/lab_pin.sym} 380 150 0 0 {name=l12 lab=holdb}
C {devices/lab_pin.sym} 420 180 0 0 {name=l13 lab=hold_v}
C {devices/lab_pin.sym} 420 150 0 0 {name=l14 lab=vdd}
T {8 fins: hold gate into Cz, off gates sit 0.15 V beyond the rail} 440 105 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 400 300 0 0 {name=M3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 270 0 0 {name=l15 lab=vctrl}
C {devices/lab_pin.sym} 380 300 0 0 {name=l16 lab=hold}
C {devices/lab_pin.sym} 420 330 0 0 {name=l17 lab=hold_v}
C {devices/lab_pin.sym} 420 300 0 0 {name=l18 lab=vss}
T {2 fins: hold gate into Cp} 440 255 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 400 450 0 0 {name=M4 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 420 0 0 {name=l19 lab=vctrl}
C {devices/lab_pin.sym} 380 450 0 0 {name=l20 lab=holdb}
C {devices/lab_pin.sym} 420 480 0 0 {name=l21 lab=hold_v}
C {devices/lab_pin.sym} 420 450 0 0 {name=l22 lab=vdd}
T {2 fins: hold gate into Cp} 440 405 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 400 600 0 0 {name=M5 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 570 0 0 {name=l23 lab=holdb}
C {devices/lab_pin.sym} 380 600 0 0 {name=l24 lab=hold}
C {devices/lab_pin.sym} 420 630 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 420 600 0 0 {name=l26 lab=vdd}
T {1 fin: hold inverse} 440 555 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 400 750 0 0 {name=M6 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 720 0 0 {name=l27 lab=holdb}
C {devices/lab_pin.sym} 380 750 0 0 {name=l28 lab=hold}
C {devices/lab_pin.sym} 420 780 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 420 750 0 0 {name=l30 lab=vss}
T {1 fin: hold inverse} 440 705 0 0 0.2 0.2 {}
