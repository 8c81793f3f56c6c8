v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=vlo}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=vmid}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=vhi}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=sel_lo}
C {devices/ipin.sym} -300 -280 0 0 {name=p5 lab=sel_hi}
C {devices/opin.sym} -300 -250 0 0 {name=p6 lab=hold_v}
C {devices/iopin.sym} -300 -220 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 -190 0 0 {name=p8 lab=vss}
C {symbols/pfet.sym} 200 0 0 0 {name=Mi1a model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=lo_b}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=sel_lo}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {symbols/nfet.sym} 600 0 0 0 {name=Mi1b model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=lo_b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=sel_lo}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {symbols/pfet.sym} 1000 0 0 0 {name=Mn1a model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 lab=hi_b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=sel_hi}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=vdd}
C {symbols/pfet.sym} 1400 0 0 0 {name=Mn1b model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l21 lab=hi_b}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l22 lab=lo_b}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l24 lab=vdd}
C {symbols/nfet.sym} 1800 0 0 0 {name=Mn1c model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=hi_b}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=sel_hi}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=n1x}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
C {symbols/nfet.sym} 2200 0 0 0 {name=Mn1d model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 2240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l29 lab=n1x}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l30 lab=lo_b}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l32 lab=vss}
C {symbols/pfet.sym} 2600 0 0 0 {name=Mi2a model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 2640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l33 lab=hi}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l34 lab=hi_b}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l36 lab=vdd}
C {symbols/nfet.sym} 3000 0 0 0 {name=Mi2b model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 3040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l37 lab=hi}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l38 lab=hi_b}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l40 lab=vss}
C {symbols/pfet.sym} 200 300 0 0 {name=Mn2a model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 270 0 0 {name=l41 lab=n2x}
C {devices/lab_pin.sym} 180 300 0 0 {name=l42 lab=sel_lo}
C {devices/lab_pin.sym} 220 330 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 220 300 0 0 {name=l44 lab=vdd}
C {symbols/pfet.sym} 600 300 0 0 {name=Mn2b model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 0 {name=l45 lab=mid}
C {devices/lab_pin.sym} 580 300 0 0 {name=l46 lab=sel_hi}
C {devices/lab_pin.sym} 620 330 0 0 {name=l47 lab=n2x}
C {devices/lab_pin.sym} 620 300 0 0 {name=l48 lab=vdd}
C {symbols/nfet.sym} 1000 300 0 0 {name=Mn2c model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l49 lab=mid}
C {devices/lab_pin.sym} 980 300 0 0 {name=l50 lab=sel_lo}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l52 lab=vss}
C {symbols/nfet.sym} 1400 300 0 0 {name=Mn2d model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1440 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l53 lab=mid}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l54 lab=sel_hi}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l56 lab=vss}
C {symbols/pfet.sym} 1800 300 0 0 {name=Mi3a model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l57 lab=mid_b}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l58 lab=mid}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l60 lab=vdd}
C {symbols/nfet.sym} 2200 300 0 0 {name=Mi3b model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 2240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l61 lab=mid_b}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l62 lab=mid}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l64 lab=vss}
C {symbols/nfet.sym} 2600 300 0 0 {name=Mtlon model=nmos_slvt l=20n nfin=16}
T {16 fins: gate and ladder under 2.5 kOhm} 2640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l65 lab=hold_v}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l66 lab=sel_lo}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l67 lab=vlo}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l68 lab=vss}
C {symbols/pfet.sym} 3000 300 0 0 {name=Mtlop model=pmos_slvt l=20n nfin=16}
T {16 fins: covers the upper taps} 3040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l69 lab=hold_v}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l70 lab=lo_b}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l71 lab=vlo}
C {devices/lab_pin.sym} 3020 300 0 0 {name=l72 lab=vdd}
C {symbols/nfet.sym} 200 600 0 0 {name=Mtmidn model=nmos_slvt l=20n nfin=16}
T {16 fins: gate and ladder under 2.5 kOhm} 240 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 570 0 0 {name=l73 lab=hold_v}
C {devices/lab_pin.sym} 180 600 0 0 {name=l74 lab=mid}
C {devices/lab_pin.sym} 220 630 0 0 {name=l75 lab=vmid}
C {devices/lab_pin.sym} 220 600 0 0 {name=l76 lab=vss}
C {symbols/pfet.sym} 600 600 0 0 {name=Mtmidp model=pmos_slvt l=20n nfin=16}
T {16 fins: covers the upper taps} 640 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 570 0 0 {name=l77 lab=hold_v}
C {devices/lab_pin.sym} 580 600 0 0 {name=l78 lab=mid_b}
C {devices/lab_pin.sym} 620 630 0 0 {name=l79 lab=vmid}
C {devices/lab_pin.sym} 620 600 0 0 {name=l80 lab=vdd}
C {symbols/nfet.sym} 1000 600 0 0 {name=Mthin model=nmos_slvt l=20n nfin=16}
T {16 fins: gate and ladder under 2.5 kOhm} 1040 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l81 lab=hold_v}
C {devices/lab_pin.sym} 980 600 0 0 {name=l82 lab=hi}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l83 lab=vhi}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l84 lab=vss}
C {symbols/pfet.sym} 1400 600 0 0 {name=Mthip model=pmos_slvt l=20n nfin=16}
T {16 fins: covers the upper taps} 1440 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l85 lab=hold_v}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l86 lab=hi_b}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l87 lab=vhi}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l88 lab=vdd}
