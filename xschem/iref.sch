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
C {symbols/pfet.sym} 200 0 0 0 {name=M1a model=pmos_lvt l=60n nfin=1}
T {1 fin, one of 4: master, vmid across R1 gives 10 uA} 240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=e1a}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {devices/res.sym} 600 0 0 0 {name=R3a value=48k m=1}
T {0.12 V of degeneration, shared by every pbias unit} 630 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 lab=e1a}
C {symbols/pfet.sym} 1000 0 0 0 {name=M1b model=pmos_lvt l=60n nfin=1}
T {1 fin, one of 4: master, vmid across R1 gives 10 uA} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l15 lab=x}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=pbias}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l17 lab=e1b}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=vdd}
C {devices/res.sym} 1400 0 0 0 {name=R3b value=48k m=1}
T {0.12 V of degeneration, shared by every pbias unit} 1430 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l20 lab=e1b}
C {symbols/pfet.sym} 1800 0 0 0 {name=M1c model=pmos_lvt l=60n nfin=1}
T {1 fin, one of 4: master, vmid across R1 gives 10 uA} 1840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l21 lab=x}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 lab=pbias}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l23 lab=e1c}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l24 lab=vdd}
C {devices/res.sym} 2200 0 0 0 {name=R3c value=48k m=1}
T {0.12 V of degeneration, shared by every pbias unit} 2230 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l26 lab=e1c}
C {symbols/pfet.sym} 2600 0 0 0 {name=M1d model=pmos_lvt l=60n nfin=1}
T {1 fin, one of 4: master, vmid across R1 gives 10 uA} 2640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l27 lab=x}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l28 lab=pbias}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l29 lab=e1d}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l30 lab=vdd}
C {devices/res.sym} 3000 0 0 0 {name=R3d value=48k m=1}
T {0.12 V of degeneration, shared by every pbias unit} 3030 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l32 lab=e1d}
C {devices/res.sym} 200 300 0 0 {name=R1 value=34.8k m=1}
T {loop filter kind of resistor, so the currents go as 1/R} 230 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 270 0 0 {name=l33 lab=x}
C {devices/lab_pin.sym} 200 330 0 0 {name=l34 lab=vss}
C {symbols/pfet.sym} 600 300 0 0 {name=M2a model=pmos_lvt l=60n nfin=1}
T {1 fin, one of 2: 5 uA pump reference} 640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 0 {name=l35 lab=iref_cp}
C {devices/lab_pin.sym} 580 300 0 0 {name=l36 lab=pbias}
C {devices/lab_pin.sym} 620 330 0 0 {name=l37 lab=e2a}
C {devices/lab_pin.sym} 620 300 0 0 {name=l38 lab=vdd}
C {devices/res.sym} 1000 300 0 0 {name=R4a value=48k m=1}
T {matched to R3} 1030 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l40 lab=e2a}
C {symbols/pfet.sym} 1400 300 0 0 {name=M2b model=pmos_lvt l=60n nfin=1}
T {1 fin, one of 2: 5 uA pump reference} 1440 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l41 lab=iref_cp}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l42 lab=pbias}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l43 lab=e2b}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l44 lab=vdd}
C {devices/res.sym} 1800 300 0 0 {name=R4b value=48k m=1}
T {matched to R3} 1830 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l46 lab=e2b}
C {symbols/pfet.sym} 2200 300 0 0 {name=M3 model=pmos_lvt l=60n nfin=2}
T {2 fins: amplifier bias diode, free of a zero-current state} 2240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l47 lab=pamp}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l48 lab=pamp}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l50 lab=vdd}
C {devices/res.sym} 2600 300 0 0 {name=R2 value=100k m=1}
T {sets about 3 uA for the amplifier bias} 2630 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 270 0 0 {name=l51 lab=pamp}
C {devices/lab_pin.sym} 2600 330 0 0 {name=l52 lab=enx}
C {symbols/nfet.sym} 3000 300 0 0 {name=M4 model=nmos_lvt l=20n nfin=2}
T {2 fins: en low removes the amplifier bias} 3040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l53 lab=enx}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l54 lab=en}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 3020 300 0 0 {name=l56 lab=vss}
C {symbols/pfet.sym} 200 600 0 0 {name=M5 model=pmos_lvt l=20n nfin=2}
T {2 fins: en low pulls pbias to vdd, every mirror off} 240 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 570 0 0 {name=l57 lab=pbias}
C {devices/lab_pin.sym} 180 600 0 0 {name=l58 lab=en}
C {devices/lab_pin.sym} 220 630 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 220 600 0 0 {name=l60 lab=vdd}
C {devices/capa.sym} 600 600 0 0 {name=C1 value=200f m=1}
T {dominant pole of the current loop, ties pbias to vdd} 630 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 570 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 600 630 0 0 {name=l62 lab=pbias}
C {symbols/pfet.sym} 1000 600 0 0 {name=M6 model=pmos_lvt l=20n nfin=1}
T {1 fin: enable inverter} 1040 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l63 lab=enb}
C {devices/lab_pin.sym} 980 600 0 0 {name=l64 lab=en}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l66 lab=vdd}
C {symbols/nfet.sym} 1400 600 0 0 {name=M7 model=nmos_lvt l=20n nfin=1}
T {1 fin: enable inverter} 1440 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l67 lab=enb}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l68 lab=en}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l70 lab=vss}
