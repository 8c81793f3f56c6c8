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
C {symbols/pfet.sym} 200 0 0 0 {name=M1a model=pmos_slvt l=60n nfin=1}
T {1 fin slvt, one of 4: inputs from 0.15 to 0.4 V, offset averaged over separate units} 240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=d1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 lab=inp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l9 lab=src}
C {devices/lab_pin.sym} 220 0 0 0 {name=l10 lab=vdd}
C {symbols/pfet.sym} 600 0 0 0 {name=M1b model=pmos_slvt l=60n nfin=1}
T {1 fin slvt, one of 4: inputs from 0.15 to 0.4 V, offset averaged over separate units} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 lab=d1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 lab=inp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=src}
C {devices/lab_pin.sym} 620 0 0 0 {name=l14 lab=vdd}
C {symbols/pfet.sym} 1000 0 0 0 {name=M1c model=pmos_slvt l=60n nfin=1}
T {1 fin slvt, one of 4: inputs from 0.15 to 0.4 V, offset averaged over separate units} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l15 lab=d1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=inp}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l17 lab=src}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=vdd}
C {symbols/pfet.sym} 1400 0 0 0 {name=M1d model=pmos_slvt l=60n nfin=1}
T {1 fin slvt, one of 4: inputs from 0.15 to 0.4 V, offset averaged over separate units} 1440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l19 lab=d1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l20 lab=inp}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l21 lab=src}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l22 lab=vdd}
C {symbols/pfet.sym} 1800 0 0 0 {name=M2a model=pmos_slvt l=60n nfin=1}
T {1 fin, one of 4: matched to M1} 1840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l23 lab=out}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l24 lab=inn}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l25 lab=src}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l26 lab=vdd}
C {symbols/pfet.sym} 2200 0 0 0 {name=M2b model=pmos_slvt l=60n nfin=1}
T {1 fin, one of 4: matched to M1} 2240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l27 lab=out}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l28 lab=inn}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l29 lab=src}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 lab=vdd}
C {symbols/pfet.sym} 2600 0 0 0 {name=M2c model=pmos_slvt l=60n nfin=1}
T {1 fin, one of 4: matched to M1} 2640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l31 lab=out}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l32 lab=inn}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l33 lab=src}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l34 lab=vdd}
C {symbols/pfet.sym} 3000 0 0 0 {name=M2d model=pmos_slvt l=60n nfin=1}
T {1 fin, one of 4: matched to M1} 3040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l35 lab=out}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l36 lab=inn}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l37 lab=src}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l38 lab=vdd}
C {symbols/nfet.sym} 200 300 0 0 {name=M3a model=nmos_lvt l=100n nfin=1}
T {1 fin, 100n, one of 4: mirror diode} 240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 270 0 0 {name=l39 lab=d1}
C {devices/lab_pin.sym} 180 300 0 0 {name=l40 lab=d1}
C {devices/lab_pin.sym} 220 330 0 0 {name=l41 lab=e3a}
C {devices/lab_pin.sym} 220 300 0 0 {name=l42 lab=vss}
C {devices/res.sym} 600 300 0 0 {name=R3a value=60k m=1}
T {degeneration, so a load offset moves the output less} 630 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 270 0 0 {name=l43 lab=e3a}
C {devices/lab_pin.sym} 600 330 0 0 {name=l44 lab=vss}
C {symbols/nfet.sym} 1000 300 0 0 {name=M3b model=nmos_lvt l=100n nfin=1}
T {1 fin, 100n, one of 4: mirror diode} 1040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l45 lab=d1}
C {devices/lab_pin.sym} 980 300 0 0 {name=l46 lab=d1}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l47 lab=e3b}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l48 lab=vss}
C {devices/res.sym} 1400 300 0 0 {name=R3b value=60k m=1}
T {degeneration, so a load offset moves the output less} 1430 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l49 lab=e3b}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l50 lab=vss}
C {symbols/nfet.sym} 1800 300 0 0 {name=M3c model=nmos_lvt l=100n nfin=1}
T {1 fin, 100n, one of 4: mirror diode} 1840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l51 lab=d1}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l52 lab=d1}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l53 lab=e3c}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l54 lab=vss}
C {devices/res.sym} 2200 300 0 0 {name=R3c value=60k m=1}
T {degeneration, so a load offset moves the output less} 2230 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 270 0 0 {name=l55 lab=e3c}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l56 lab=vss}
C {symbols/nfet.sym} 2600 300 0 0 {name=M3d model=nmos_lvt l=100n nfin=1}
T {1 fin, 100n, one of 4: mirror diode} 2640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l57 lab=d1}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l58 lab=d1}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l59 lab=e3d}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l60 lab=vss}
C {devices/res.sym} 3000 300 0 0 {name=R3d value=60k m=1}
T {degeneration, so a load offset moves the output less} 3030 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 270 0 0 {name=l61 lab=e3d}
C {devices/lab_pin.sym} 3000 330 0 0 {name=l62 lab=vss}
C {symbols/nfet.sym} 200 600 0 0 {name=M4a model=nmos_lvt l=100n nfin=1}
T {1 fin, one of 4: matched to M3} 240 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 570 0 0 {name=l63 lab=out}
C {devices/lab_pin.sym} 180 600 0 0 {name=l64 lab=d1}
C {devices/lab_pin.sym} 220 630 0 0 {name=l65 lab=e4a}
C {devices/lab_pin.sym} 220 600 0 0 {name=l66 lab=vss}
C {devices/res.sym} 600 600 0 0 {name=R4a value=60k m=1}
T {matched to R3} 630 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 570 0 0 {name=l67 lab=e4a}
C {devices/lab_pin.sym} 600 630 0 0 {name=l68 lab=vss}
C {symbols/nfet.sym} 1000 600 0 0 {name=M4b model=nmos_lvt l=100n nfin=1}
T {1 fin, one of 4: matched to M3} 1040 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l69 lab=out}
C {devices/lab_pin.sym} 980 600 0 0 {name=l70 lab=d1}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l71 lab=e4b}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l72 lab=vss}
C {devices/res.sym} 1400 600 0 0 {name=R4b value=60k m=1}
T {matched to R3} 1430 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l73 lab=e4b}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l74 lab=vss}
C {symbols/nfet.sym} 1800 600 0 0 {name=M4c model=nmos_lvt l=100n nfin=1}
T {1 fin, one of 4: matched to M3} 1840 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l75 lab=out}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l76 lab=d1}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l77 lab=e4c}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l78 lab=vss}
C {devices/res.sym} 2200 600 0 0 {name=R4c value=60k m=1}
T {matched to R3} 2230 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 570 0 0 {name=l79 lab=e4c}
C {devices/lab_pin.sym} 2200 630 0 0 {name=l80 lab=vss}
C {symbols/nfet.sym} 2600 600 0 0 {name=M4d model=nmos_lvt l=100n nfin=1}
T {1 fin, one of 4: matched to M3} 2640 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 570 0 0 {name=l81 lab=out}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l82 lab=d1}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l83 lab=e4d}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l84 lab=vss}
C {devices/res.sym} 3000 600 0 0 {name=R4d value=60k m=1}
T {matched to R3} 3030 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 570 0 0 {name=l85 lab=e4d}
C {devices/lab_pin.sym} 3000 630 0 0 {name=l86 lab=vss}
C {symbols/pfet.sym} 200 900 0 0 {name=M5a model=pmos_lvt l=60n nfin=2}
T {2 fins, one of 2: tail, twice the bias diode} 240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 870 0 0 {name=l87 lab=src}
C {devices/lab_pin.sym} 180 900 0 0 {name=l88 lab=pamp}
C {devices/lab_pin.sym} 220 930 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 220 900 0 0 {name=l90 lab=vdd}
C {symbols/pfet.sym} 600 900 0 0 {name=M5b model=pmos_lvt l=60n nfin=2}
T {2 fins, one of 2: tail, twice the bias diode} 640 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 870 0 0 {name=l91 lab=src}
C {devices/lab_pin.sym} 580 900 0 0 {name=l92 lab=pamp}
C {devices/lab_pin.sym} 620 930 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 620 900 0 0 {name=l94 lab=vdd}
