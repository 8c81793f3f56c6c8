v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=vmid}
C {devices/opin.sym} -300 -370 0 0 {name=p2 lab=x}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=pbias}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=pamp}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=iref_cp}
C {devices/ipin.sym} -300 -250 0 0 {name=p6 lab=en}
C {devices/opin.sym} -300 -220 0 0 {name=p7 lab=enb}
C {devices/iopin.sym} -300 -190 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 -160 0 0 {name=p9 lab=vss}
C {symbols/pfet.sym} 200 0 0 0 {name=M1a model=pmos_lvt l=20n nfin=1}
T {1 fin, one of 8: master, vmid across R1} 240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l10 lab=x}
C {devices/lab_pin.sym} 180 0 0 0 {name=l11 lab=pbias}
C {devices/lab_pin.sym} 220 30 0 0 {name=l12 lab=e1a}
C {devices/lab_pin.sym} 220 0 0 0 {name=l13 lab=vdd}
C {devices/res.sym} 600 0 0 0 {name=R3a value=120k m=1}
T {0.15 V of degeneration, shared by every pbias unit} 630 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l15 lab=e1a}
C {symbols/pfet.sym} 1000 0 0 0 {name=M1b model=pmos_lvt l=20n nfin=1}
T {1 fin, one of 8: master, vmid across R1} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l16 lab=x}
C {devices/lab_pin.sym} 980 0 0 0 {name=l17 lab=pbias}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l18 lab=e1b}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 lab=vdd}
C {devices/res.sym} 1400 0 0 0 {name=R3b value=120k m=1}
T {0.15 V of degeneration, shared by every pbias unit} 1430 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l21 lab=e1b}
C {symbols/pfet.sym} 1800 0 0 0 {name=M1c model=pmos_lvt l=20n nfin=1}
T {1 fin, one of 8: master, vmid across R1} 1840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l22 lab=x}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l23 lab=pbias}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l24 lab=e1c}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l25 lab=vdd}
C {devices/res.sym} 2200 0 0 0 {name=R3c value=120k m=1}
T {0.15 V of degeneration, shared by every pbias unit} 2230 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l27 lab=e1c}
C {symbols/pfet.sym} 2600 0 0 0 {name=M1d model=pmos_lvt l=20n nfin=1}
T {1 fin, one of 8: master, vmid across R1} 2640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l28 lab=x}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l29 lab=pbias}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l30 lab=e1d}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l31 lab=vdd}
C {devices/res.sym} 3000 0 0 0 {name=R3d value=120k m=1}
T {0.15 V of degeneration, shared by every pbias unit} 3030 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l33 lab=e1d}
C {symbols/pfet.sym} 200 300 0 0 {name=M1e model=pmos_lvt l=20n nfin=1}
T {1 fin, one of 8: master, vmid across R1} 240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 270 0 0 {name=l34 lab=x}
C {devices/lab_pin.sym} 180 300 0 0 {name=l35 lab=pbias}
C {devices/lab_pin.sym} 220 330 0 0 {name=l36 lab=e1e}
C {devices/lab_pin.sym} 220 300 0 0 {name=l37 lab=vdd}
C {devices/res.sym} 600 300 0 0 {name=R3e value=120k m=1}
T {0.15 V of degeneration, shared by every pbias unit} 630 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 270 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 600 330 0 0 {name=l39 lab=e1e}
C {symbols/pfet.sym} 1000 300 0 0 {name=M1f model=pmos_lvt l=20n nfin=1}
T {1 fin, one of 8: master, vmid across R1} 1040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l40 lab=x}
C {devices/lab_pin.sym} 980 300 0 0 {name=l41 lab=pbias}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l42 lab=e1f}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l43 lab=vdd}
C {devices/res.sym} 1400 300 0 0 {name=R3f value=120k m=1}
T {0.15 V of degeneration, shared by every pbias unit} 1430 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l45 lab=e1f}
C {symbols/pfet.sym} 1800 300 0 0 {name=M1g model=pmos_lvt l=20n nfin=1}
T {1 fin, one of 8: master, vmid across R1} 1840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l46 lab=x}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l47 lab=pbias}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l48 lab=e1g}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l49 lab=vdd}
C {devices/res.sym} 2200 300 0 0 {name=R3g value=120k m=1}
T {0.15 V of degeneration, shared by every pbias unit} 2230 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 270 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l51 lab=e1g}
C {symbols/pfet.sym} 2600 300 0 0 {name=M1h model=pmos_lvt l=20n nfin=1}
T {1 fin, one of 8: master, vmid across R1} 2640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l52 lab=x}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l53 lab=pbias}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l54 lab=e1h}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l55 lab=vdd}
C {devices/res.sym} 3000 300 0 0 {name=R3h value=120k m=1}
T {0.15 V of degeneration, shared by every pbias unit} 3030 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 270 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 3000 330 0 0 {name=l57 lab=e1h}
C {devices/res.sym} 200 600 0 0 {name=R1 value=34.8k m=1}
T {loop filter kind of resistor, so the currents go as 1/R} 230 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 570 0 0 {name=l58 lab=x}
C {devices/lab_pin.sym} 200 630 0 0 {name=l59 lab=vss}
C {symbols/pfet.sym} 600 600 0 0 {name=M8a model=pmos_slvt l=20n nfin=1}
T {1 fin slvt, one of 10: reference amplifier input, weak inversion leaves the tail room at ss_cold} 640 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 570 0 0 {name=l60 lab=d8}
C {devices/lab_pin.sym} 580 600 0 0 {name=l61 lab=x}
C {devices/lab_pin.sym} 620 630 0 0 {name=l62 lab=src}
C {devices/lab_pin.sym} 620 600 0 0 {name=l63 lab=vdd}
C {symbols/pfet.sym} 1000 600 0 0 {name=M8b model=pmos_slvt l=20n nfin=1}
T {1 fin slvt, one of 10: reference amplifier input, weak inversion leaves the tail room at ss_cold} 1040 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l64 lab=d8}
C {devices/lab_pin.sym} 980 600 0 0 {name=l65 lab=x}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l66 lab=src}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l67 lab=vdd}
C {symbols/pfet.sym} 1400 600 0 0 {name=M8c model=pmos_slvt l=20n nfin=1}
T {1 fin slvt, one of 10: reference amplifier input, weak inversion leaves the tail room at ss_cold} 1440 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l68 lab=d8}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l69 lab=x}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l70 lab=src}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l71 lab=vdd}
C {symbols/pfet.sym} 1800 600 0 0 {name=M8d model=pmos_slvt l=20n nfin=1}
T {1 fin slvt, one of 10: reference amplifier input, weak inversion leaves the tail room at ss_cold} 1840 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l72 lab=d8}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l73 lab=x}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l74 lab=src}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l75 lab=vdd}
C {symbols/pfet.sym} 2200 600 0 0 {name=M8e model=pmos_slvt l=20n nfin=1}
T {1 fin slvt, one of 10: reference amplifier input, weak inversion leaves the tail room at ss_cold} 2240 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l76 lab=d8}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l77 lab=x}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l78 lab=src}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l79 lab=vdd}
C {symbols/pfet.sym} 2600 600 0 0 {name=M8f model=pmos_slvt l=20n nfin=1}
T {1 fin slvt, one of 10: reference amplifier input, weak inversion leaves the tail room at ss_cold} 2640 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 570 0 0 {name=l80 lab=d8}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l81 lab=x}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l82 lab=src}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l83 lab=vdd}
C {symbols/pfet.sym} 3000 600 0 0 {name=M8g model=pmos_slvt l=20n nfin=1}
T {1 fin slvt, one of 10: reference amplifier input, weak inversion leaves the tail room at ss_cold} 3040 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l84 lab=d8}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l85 lab=x}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l86 lab=src}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l87 lab=vdd}
C {symbols/pfet.sym} 200 900 0 0 {name=M8h model=pmos_slvt l=20n nfin=1}
T {1 fin slvt, one of 10: reference amplifier input, weak inversion leaves the tail room at ss_cold} 240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 870 0 0 {name=l88 lab=d8}
C {devices/lab_pin.sym} 180 900 0 0 {name=l89 lab=x}
C {devices/lab_pin.sym} 220 930 0 0 {name=l90 lab=src}
C {devices/lab_pin.sym} 220 900 0 0 {name=l91 lab=vdd}
C {symbols/pfet.sym} 600 900 0 0 {name=M8i model=pmos_slvt l=20n nfin=1}
T {1 fin slvt, one of 10: reference amplifier input, weak inversion leaves the tail room at ss_cold} 640 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 870 0 0 {name=l92 lab=d8}
C {devices/lab_pin.sym} 580 900 0 0 {name=l93 lab=x}
C {devices/lab_pin.sym} 620 930 0 0 {name=l94 lab=src}
C {devices/lab_pin.sym} 620 900 0 0 {name=l95 lab=vdd}
C {symbols/pfet.sym} 1000 900 0 0 {name=M8j model=pmos_slvt l=20n nfin=1}
T {1 fin slvt, one of 10: reference amplifier input, weak inversion leaves the tail room at ss_cold} 1040 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l96 lab=d8}
C {devices/lab_pin.sym} 980 900 0 0 {name=l97 lab=x}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l98 lab=src}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l99 lab=vdd}
C {symbols/pfet.sym} 1400 900 0 0 {name=M9a model=pmos_slvt l=20n nfin=1}
T {1 fin, one of 10: matched to M8} 1440 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l100 lab=pbias}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l101 lab=vmid}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l102 lab=src}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l103 lab=vdd}
C {symbols/pfet.sym} 1800 900 0 0 {name=M9b model=pmos_slvt l=20n nfin=1}
T {1 fin, one of 10: matched to M8} 1840 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l104 lab=pbias}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l105 lab=vmid}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l106 lab=src}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l107 lab=vdd}
C {symbols/pfet.sym} 2200 900 0 0 {name=M9c model=pmos_slvt l=20n nfin=1}
T {1 fin, one of 10: matched to M8} 2240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 870 0 0 {name=l108 lab=pbias}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l109 lab=vmid}
C {devices/lab_pin.sym} 2220 930 0 0 {name=l110 lab=src}
C {devices/lab_pin.sym} 2220 900 0 0 {name=l111 lab=vdd}
C {symbols/pfet.sym} 2600 900 0 0 {name=M9d model=pmos_slvt l=20n nfin=1}
T {1 fin, one of 10: matched to M8} 2640 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 870 0 0 {name=l112 lab=pbias}
C {devices/lab_pin.sym} 2580 900 0 0 {name=l113 lab=vmid}
C {devices/lab_pin.sym} 2620 930 0 0 {name=l114 lab=src}
C {devices/lab_pin.sym} 2620 900 0 0 {name=l115 lab=vdd}
C {symbols/pfet.sym} 3000 900 0 0 {name=M9e model=pmos_slvt l=20n nfin=1}
T {1 fin, one of 10: matched to M8} 3040 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 870 0 0 {name=l116 lab=pbias}
C {devices/lab_pin.sym} 2980 900 0 0 {name=l117 lab=vmid}
C {devices/lab_pin.sym} 3020 930 0 0 {name=l118 lab=src}
C {devices/lab_pin.sym} 3020 900 0 0 {name=l119 lab=vdd}
C {symbols/pfet.sym} 200 1200 0 0 {name=M9f model=pmos_slvt l=20n nfin=1}
T {1 fin, one of 10: matched to M8} 240 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l120 lab=pbias}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l121 lab=vmid}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l122 lab=src}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l123 lab=vdd}
C {symbols/pfet.sym} 600 1200 0 0 {name=M9g model=pmos_slvt l=20n nfin=1}
T {1 fin, one of 10: matched to M8} 640 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l124 lab=pbias}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l125 lab=vmid}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l126 lab=src}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l127 lab=vdd}
C {symbols/pfet.sym} 1000 1200 0 0 {name=M9h model=pmos_slvt l=20n nfin=1}
T {1 fin, one of 10: matched to M8} 1040 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l128 lab=pbias}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l129 lab=vmid}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l130 lab=src}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l131 lab=vdd}
C {symbols/pfet.sym} 1400 1200 0 0 {name=M9i model=pmos_slvt l=20n nfin=1}
T {1 fin, one of 10: matched to M8} 1440 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l132 lab=pbias}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l133 lab=vmid}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l134 lab=src}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l135 lab=vdd}
C {symbols/pfet.sym} 1800 1200 0 0 {name=M9j model=pmos_slvt l=20n nfin=1}
T {1 fin, one of 10: matched to M8} 1840 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l136 lab=pbias}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l137 lab=vmid}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l138 lab=src}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l139 lab=vdd}
C {symbols/nfet.sym} 2200 1200 0 0 {name=M10a model=nmos_lvt l=20n nfin=1}
T {1 fin, one of 4: mirror diode} 2240 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 1170 0 0 {name=l140 lab=d8}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l141 lab=d8}
C {devices/lab_pin.sym} 2220 1230 0 0 {name=l142 lab=e10a}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l143 lab=vss}
C {devices/res.sym} 2600 1200 0 0 {name=R10a value=30k m=1}
T {degeneration, so a load offset moves pbias less} 2630 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 1170 0 0 {name=l144 lab=e10a}
C {devices/lab_pin.sym} 2600 1230 0 0 {name=l145 lab=vss}
C {symbols/nfet.sym} 3000 1200 0 0 {name=M10b model=nmos_lvt l=20n nfin=1}
T {1 fin, one of 4: mirror diode} 3040 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 1170 0 0 {name=l146 lab=d8}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l147 lab=d8}
C {devices/lab_pin.sym} 3020 1230 0 0 {name=l148 lab=e10b}
C {devices/lab_pin.sym} 3020 1200 0 0 {name=l149 lab=vss}
C {devices/res.sym} 200 1500 0 0 {name=R10b value=30k m=1}
T {degeneration, so a load offset moves pbias less} 230 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l150 lab=e10b}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l151 lab=vss}
C {symbols/nfet.sym} 600 1500 0 0 {name=M10c model=nmos_lvt l=20n nfin=1}
T {1 fin, one of 4: mirror diode} 640 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l152 lab=d8}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l153 lab=d8}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l154 lab=e10c}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l155 lab=vss}
C {devices/res.sym} 1000 1500 0 0 {name=R10c value=30k m=1}
T {degeneration, so a load offset moves pbias less} 1030 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l156 lab=e10c}
C {devices/lab_pin.sym} 1000 1530 0 0 {name=l157 lab=vss}
C {symbols/nfet.sym} 1400 1500 0 0 {name=M10d model=nmos_lvt l=20n nfin=1}
T {1 fin, one of 4: mirror diode} 1440 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l158 lab=d8}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l159 lab=d8}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l160 lab=e10d}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l161 lab=vss}
C {devices/res.sym} 1800 1500 0 0 {name=R10d value=30k m=1}
T {degeneration, so a load offset moves pbias less} 1830 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 1470 0 0 {name=l162 lab=e10d}
C {devices/lab_pin.sym} 1800 1530 0 0 {name=l163 lab=vss}
C {symbols/nfet.sym} 2200 1500 0 0 {name=M11a model=nmos_lvt l=20n nfin=1}
T {1 fin, one of 4: matched to M10} 2240 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 1470 0 0 {name=l164 lab=pbias}
C {devices/lab_pin.sym} 2180 1500 0 0 {name=l165 lab=d8}
C {devices/lab_pin.sym} 2220 1530 0 0 {name=l166 lab=e11a}
C {devices/lab_pin.sym} 2220 1500 0 0 {name=l167 lab=vss}
C {devices/res.sym} 2600 1500 0 0 {name=R11a value=30k m=1}
T {matched to R10} 2630 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 1470 0 0 {name=l168 lab=e11a}
C {devices/lab_pin.sym} 2600 1530 0 0 {name=l169 lab=vss}
C {symbols/nfet.sym} 3000 1500 0 0 {name=M11b model=nmos_lvt l=20n nfin=1}
T {1 fin, one of 4: matched to M10} 3040 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 1470 0 0 {name=l170 lab=pbias}
C {devices/lab_pin.sym} 2980 1500 0 0 {name=l171 lab=d8}
C {devices/lab_pin.sym} 3020 1530 0 0 {name=l172 lab=e11b}
C {devices/lab_pin.sym} 3020 1500 0 0 {name=l173 lab=vss}
C {devices/res.sym} 200 1800 0 0 {name=R11b value=30k m=1}
T {matched to R10} 230 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 1770 0 0 {name=l174 lab=e11b}
C {devices/lab_pin.sym} 200 1830 0 0 {name=l175 lab=vss}
C {symbols/nfet.sym} 600 1800 0 0 {name=M11c model=nmos_lvt l=20n nfin=1}
T {1 fin, one of 4: matched to M10} 640 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l176 lab=pbias}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l177 lab=d8}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l178 lab=e11c}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l179 lab=vss}
C {devices/res.sym} 1000 1800 0 0 {name=R11c value=30k m=1}
T {matched to R10} 1030 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 1770 0 0 {name=l180 lab=e11c}
C {devices/lab_pin.sym} 1000 1830 0 0 {name=l181 lab=vss}
C {symbols/nfet.sym} 1400 1800 0 0 {name=M11d model=nmos_lvt l=20n nfin=1}
T {1 fin, one of 4: matched to M10} 1440 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1770 0 0 {name=l182 lab=pbias}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l183 lab=d8}
C {devices/lab_pin.sym} 1420 1830 0 0 {name=l184 lab=e11d}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l185 lab=vss}
C {devices/res.sym} 1800 1800 0 0 {name=R11d value=30k m=1}
T {matched to R10} 1830 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 1770 0 0 {name=l186 lab=e11d}
C {devices/lab_pin.sym} 1800 1830 0 0 {name=l187 lab=vss}
C {symbols/pfet.sym} 2200 1800 0 0 {name=M12a model=pmos_lvt l=20n nfin=2}
T {2 fins, one of 2: amplifier tail, twice the bias diode} 2240 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 1770 0 0 {name=l188 lab=src}
C {devices/lab_pin.sym} 2180 1800 0 0 {name=l189 lab=pamp}
C {devices/lab_pin.sym} 2220 1830 0 0 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 2220 1800 0 0 {name=l191 lab=vdd}
C {symbols/pfet.sym} 2600 1800 0 0 {name=M12b model=pmos_lvt l=20n nfin=2}
T {2 fins, one of 2: amplifier tail, twice the bias diode} 2640 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1770 0 0 {name=l192 lab=src}
C {devices/lab_pin.sym} 2580 1800 0 0 {name=l193 lab=pamp}
C {devices/lab_pin.sym} 2620 1830 0 0 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 2620 1800 0 0 {name=l195 lab=vdd}
C {symbols/pfet.sym} 3000 1800 0 0 {name=M2a model=pmos_lvt l=20n nfin=1}
T {1 fin, one of 4: pump reference} 3040 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 1770 0 0 {name=l196 lab=iref_cp}
C {devices/lab_pin.sym} 2980 1800 0 0 {name=l197 lab=pbias}
C {devices/lab_pin.sym} 3020 1830 0 0 {name=l198 lab=e2a}
C {devices/lab_pin.sym} 3020 1800 0 0 {name=l199 lab=vdd}
C {devices/res.sym} 200 2100 0 0 {name=R4a value=120k m=1}
T {matched to R3} 230 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 2070 0 0 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 200 2130 0 0 {name=l201 lab=e2a}
C {symbols/pfet.sym} 600 2100 0 0 {name=M2b model=pmos_lvt l=20n nfin=1}
T {1 fin, one of 4: pump reference} 640 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l202 lab=iref_cp}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l203 lab=pbias}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l204 lab=e2b}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l205 lab=vdd}
C {devices/res.sym} 1000 2100 0 0 {name=R4b value=120k m=1}
T {matched to R3} 1030 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 2070 0 0 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 1000 2130 0 0 {name=l207 lab=e2b}
C {symbols/pfet.sym} 1400 2100 0 0 {name=M2c model=pmos_lvt l=20n nfin=1}
T {1 fin, one of 4: pump reference} 1440 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 2070 0 0 {name=l208 lab=iref_cp}
C {devices/lab_pin.sym} 1380 2100 0 0 {name=l209 lab=pbias}
C {devices/lab_pin.sym} 1420 2130 0 0 {name=l210 lab=e2c}
C {devices/lab_pin.sym} 1420 2100 0 0 {name=l211 lab=vdd}
C {devices/res.sym} 1800 2100 0 0 {name=R4c value=120k m=1}
T {matched to R3} 1830 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 2070 0 0 {name=l212 lab=vdd}
C {devices/lab_pin.sym} 1800 2130 0 0 {name=l213 lab=e2c}
C {symbols/pfet.sym} 2200 2100 0 0 {name=M2d model=pmos_lvt l=20n nfin=1}
T {1 fin, one of 4: pump reference} 2240 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 2070 0 0 {name=l214 lab=iref_cp}
C {devices/lab_pin.sym} 2180 2100 0 0 {name=l215 lab=pbias}
C {devices/lab_pin.sym} 2220 2130 0 0 {name=l216 lab=e2d}
C {devices/lab_pin.sym} 2220 2100 0 0 {name=l217 lab=vdd}
C {devices/res.sym} 2600 2100 0 0 {name=R4d value=120k m=1}
T {matched to R3} 2630 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 2070 0 0 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 2600 2130 0 0 {name=l219 lab=e2d}
C {symbols/pfet.sym} 3000 2100 0 0 {name=M3 model=pmos_lvt l=20n nfin=2}
T {2 fins: amplifier bias diode, free of a zero-current state} 3040 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 2070 0 0 {name=l220 lab=pamp}
C {devices/lab_pin.sym} 2980 2100 0 0 {name=l221 lab=pamp}
C {devices/lab_pin.sym} 3020 2130 0 0 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 3020 2100 0 0 {name=l223 lab=vdd}
C {devices/res.sym} 200 2400 0 0 {name=R2 value=100k m=1}
T {sets about 3 uA for the amplifier bias} 230 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 2370 0 0 {name=l224 lab=pamp}
C {devices/lab_pin.sym} 200 2430 0 0 {name=l225 lab=enx}
C {symbols/nfet.sym} 600 2400 0 0 {name=M4 model=nmos_lvt l=20n nfin=2}
T {2 fins: en low removes the amplifier bias} 640 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l226 lab=enx}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l227 lab=en}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l228 lab=vss}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l229 lab=vss}
C {symbols/pfet.sym} 1000 2400 0 0 {name=M5 model=pmos_lvt l=20n nfin=2}
T {2 fins: en low pulls pbias to vdd, every mirror off} 1040 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2370 0 0 {name=l230 lab=pbias}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l231 lab=en}
C {devices/lab_pin.sym} 1020 2430 0 0 {name=l232 lab=vdd}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l233 lab=vdd}
C {devices/capa.sym} 1400 2400 0 0 {name=C1 value=200f m=1}
T {dominant pole of the current loop, ties pbias to vdd} 1430 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 2370 0 0 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 1400 2430 0 0 {name=l235 lab=pbias}
C {symbols/pfet.sym} 1800 2400 0 0 {name=M6 model=pmos_lvt l=20n nfin=1}
T {1 fin: enable inverter} 1840 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=l236 lab=enb}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l237 lab=en}
C {devices/lab_pin.sym} 1820 2430 0 0 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 1820 2400 0 0 {name=l239 lab=vdd}
C {symbols/nfet.sym} 2200 2400 0 0 {name=M7 model=nmos_lvt l=20n nfin=1}
T {1 fin: enable inverter} 2240 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 2370 0 0 {name=l240 lab=enb}
C {devices/lab_pin.sym} 2180 2400 0 0 {name=l241 lab=en}
C {devices/lab_pin.sym} 2220 2430 0 0 {name=l242 lab=vss}
C {devices/lab_pin.sym} 2220 2400 0 0 {name=l243 lab=vss}
