v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -300 -400 0 0 {name=p1 lab=x}
C {devices/opin.sym} -300 -370 0 0 {name=p2 lab=pbias}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=pamp}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=iref_cp}
C {devices/ipin.sym} -300 -280 0 0 {name=p5 lab=en}
C {devices/opin.sym} -300 -250 0 0 {name=p6 lab=enb}
C {devices/iopin.sym} -300 -220 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 -190 0 0 {name=p8 lab=vss}
C {symbols/pfet.sym} 200 0 0 0 {name=M1 model=pmos_rvt l=60n nfin=4}
T {4 fins: master, vlo across R1 gives 10 uA} 240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {devices/res.sym} 600 0 0 0 {name=R1 value=20k m=1}
T {loop filter kind of resistor, so the currents go as 1/R} 630 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 lab=vss}
C {symbols/pfet.sym} 1000 0 0 0 {name=M2 model=pmos_rvt l=60n nfin=2}
T {2 fins: 5 uA pump reference} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l15 lab=iref_cp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=pbias}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=vdd}
C {symbols/pfet.sym} 1400 0 0 0 {name=M3 model=pmos_lvt l=60n nfin=2}
T {2 fins: amplifier bias diode, free of a zero-current state} 1440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l19 lab=pamp}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l20 lab=pamp}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l22 lab=vdd}
C {devices/res.sym} 1800 0 0 0 {name=R2 value=100k m=1}
T {sets about 3 uA for the amplifier bias} 1830 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l23 lab=pamp}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l24 lab=enx}
C {symbols/nfet.sym} 2200 0 0 0 {name=M4 model=nmos_lvt l=20n nfin=2}
T {2 fins: en low removes the amplifier bias} 2240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l25 lab=enx}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l26 lab=en}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l28 lab=vss}
C {symbols/pfet.sym} 2600 0 0 0 {name=M5 model=pmos_lvt l=20n nfin=2}
T {2 fins: en low pulls pbias to vdd, every mirror off} 2640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l29 lab=pbias}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l30 lab=en}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l32 lab=vdd}
C {devices/capa.sym} 3000 0 0 0 {name=C1 value=200f m=1}
T {dominant pole of the current loop, ties pbias to vdd} 3030 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l34 lab=pbias}
C {symbols/pfet.sym} 200 300 0 0 {name=M6 model=pmos_lvt l=20n nfin=1}
T {1 fin: enable inverter} 240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 270 0 0 {name=l35 lab=enb}
C {devices/lab_pin.sym} 180 300 0 0 {name=l36 lab=en}
C {devices/lab_pin.sym} 220 330 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 220 300 0 0 {name=l38 lab=vdd}
C {symbols/nfet.sym} 600 300 0 0 {name=M7 model=nmos_lvt l=20n nfin=1}
T {1 fin: enable inverter} 640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 0 {name=l39 lab=enb}
C {devices/lab_pin.sym} 580 300 0 0 {name=l40 lab=en}
C {devices/lab_pin.sym} 620 330 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l42 lab=vss}
