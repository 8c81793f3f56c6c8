v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -570 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -540 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -510 0 0 {name=p4 lab=vss}
C {symbols/pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt l=20n nfin=5}
T {5 fins: taper of about 3 toward the 110 fF stand-in} 40 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=drive1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {symbols/nfet.sym} 300 0 0 0 {name=M2 model=nmos_lvt l=20n nfin=4}
T {4 fins: taper of about 3} 340 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=drive1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {symbols/pfet.sym} 600 0 0 0 {name=M3 model=pmos_lvt l=20n nfin=15}
T {15 fins: taper of about 3 toward the 110 fF stand-in} 640 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=drive2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=drive1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {symbols/nfet.sym} 900 0 0 0 {name=M4 model=nmos_lvt l=20n nfin=12}
T {12 fins: taper of about 3} 940 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=drive2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=drive1}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {symbols/pfet.sym} 1200 0 0 0 {name=M5 model=pmos_lvt l=20n nfin=45}
T {45 fins: taper of about 3 toward the 110 fF stand-in} 1240 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=drive3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=drive2}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
C {symbols/nfet.sym} 1500 0 0 0 {name=M6 model=nmos_lvt l=20n nfin=36}
T {36 fins: taper of about 3} 1540 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=drive3}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=drive2}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {symbols/pfet.sym} 0 200 0 0 {name=MF1a model=pmos_lvt l=20n nfin=42}
T {42 fin unit: pull-up above the nMOS ratio centres the duty at the stand-in} 40 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=drive3}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
C {symbols/nfet.sym} 300 200 0 0 {name=MF1b model=nmos_lvt l=20n nfin=25}
T {25 fin unit: four separately drawn units average the drive offset} 340 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 170 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 280 200 0 0 {name=l30 lab=drive3}
C {devices/lab_pin.sym} 320 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 320 200 0 0 {name=l32 lab=vss}
C {symbols/pfet.sym} 600 200 0 0 {name=MF2a model=pmos_lvt l=20n nfin=42}
T {42 fin unit: pull-up above the nMOS ratio centres the duty at the stand-in} 640 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 0 {name=l33 lab=out}
C {devices/lab_pin.sym} 580 200 0 0 {name=l34 lab=drive3}
C {devices/lab_pin.sym} 620 230 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 620 200 0 0 {name=l36 lab=vdd}
C {symbols/nfet.sym} 900 200 0 0 {name=MF2b model=nmos_lvt l=20n nfin=25}
T {25 fin unit: four separately drawn units average the drive offset} 940 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 170 0 0 {name=l37 lab=out}
C {devices/lab_pin.sym} 880 200 0 0 {name=l38 lab=drive3}
C {devices/lab_pin.sym} 920 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 200 0 0 {name=l40 lab=vss}
C {symbols/pfet.sym} 1200 200 0 0 {name=MF3a model=pmos_lvt l=20n nfin=42}
T {42 fin unit: pull-up above the nMOS ratio centres the duty at the stand-in} 1240 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l41 lab=out}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l42 lab=drive3}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l44 lab=vdd}
C {symbols/nfet.sym} 1500 200 0 0 {name=MF3b model=nmos_lvt l=20n nfin=25}
T {25 fin unit: four separately drawn units average the drive offset} 1540 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l45 lab=out}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l46 lab=drive3}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l48 lab=vss}
C {symbols/pfet.sym} 0 400 0 0 {name=MF4a model=pmos_lvt l=20n nfin=42}
T {42 fin unit: pull-up above the nMOS ratio centres the duty at the stand-in} 40 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 lab=out}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=drive3}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
C {symbols/nfet.sym} 300 400 0 0 {name=MF4b model=nmos_lvt l=20n nfin=25}
T {25 fin unit: four separately drawn units average the drive offset} 340 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 370 0 0 {name=l53 lab=out}
C {devices/lab_pin.sym} 280 400 0 0 {name=l54 lab=drive3}
C {devices/lab_pin.sym} 320 430 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 320 400 0 0 {name=l56 lab=vss}
