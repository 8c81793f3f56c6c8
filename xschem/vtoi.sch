v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=vmid}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=vswtap}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=pbias}
C {devices/ipin.sym} -300 -280 0 0 {name=p5 lab=enb}
C {devices/opin.sym} -300 -250 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} -300 -220 0 0 {name=p7 lab=vsw}
C {devices/iopin.sym} -300 -190 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 -160 0 0 {name=p9 lab=vss}
C {symbols/nfet.sym} 200 0 0 0 {name=M1a model=nmos_slvt l=20n nfin=128}
T {128 fins slvt, one of 4: weak inversion, source above 50 mV at vlo} 240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l11 lab=vctrl}
C {devices/lab_pin.sym} 220 30 0 0 {name=l12 lab=s1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l13 lab=vss}
C {symbols/nfet.sym} 600 0 0 0 {name=M1b model=nmos_slvt l=20n nfin=128}
T {128 fins slvt, one of 4: weak inversion, source above 50 mV at vlo} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=vctrl}
C {devices/lab_pin.sym} 620 30 0 0 {name=l16 lab=s1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l17 lab=vss}
C {symbols/nfet.sym} 1000 0 0 0 {name=M1c model=nmos_slvt l=20n nfin=128}
T {128 fins slvt, one of 4: weak inversion, source above 50 mV at vlo} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l19 lab=vctrl}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l20 lab=s1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l21 lab=vss}
C {symbols/nfet.sym} 1400 0 0 0 {name=M1d model=nmos_slvt l=20n nfin=128}
T {128 fins slvt, one of 4: weak inversion, source above 50 mV at vlo} 1440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l23 lab=vctrl}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l24 lab=s1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l25 lab=vss}
C {symbols/nfet.sym} 1800 0 0 0 {name=M2a model=nmos_slvt l=20n nfin=128}
T {128 fins, one of 4: matched to M1, its drain takes I2 from the tail diode} 1840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l27 lab=vmid}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l28 lab=s2}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l29 lab=vss}
C {symbols/nfet.sym} 2200 0 0 0 {name=M2b model=nmos_slvt l=20n nfin=128}
T {128 fins, one of 4: matched to M1, its drain takes I2 from the tail diode} 2240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l31 lab=vmid}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l32 lab=s2}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l33 lab=vss}
C {symbols/nfet.sym} 2600 0 0 0 {name=M2c model=nmos_slvt l=20n nfin=128}
T {128 fins, one of 4: matched to M1, its drain takes I2 from the tail diode} 2640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l35 lab=vmid}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l36 lab=s2}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l37 lab=vss}
C {symbols/nfet.sym} 3000 0 0 0 {name=M2d model=nmos_slvt l=20n nfin=128}
T {128 fins, one of 4: matched to M1, its drain takes I2 from the tail diode} 3040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l39 lab=vmid}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l40 lab=s2}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l41 lab=vss}
C {devices/res.sym} 200 300 0 0 {name=R1 value=23.5k m=1}
T {degeneration: 0.4 of the tail current at vlo and vhi} 230 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 270 0 0 {name=l42 lab=s1}
C {devices/lab_pin.sym} 200 330 0 0 {name=l43 lab=s2}
C {symbols/nfet.sym} 600 300 0 0 {name=M3 model=nmos_lvt l=100n nfin=96}
T {96 fins, 100n: control-side tail, its offset barely moves I2, so one device on its own diode} 640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 0 {name=l44 lab=s1}
C {devices/lab_pin.sym} 580 300 0 0 {name=l45 lab=nc}
C {devices/lab_pin.sym} 620 330 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l47 lab=vss}
C {symbols/nfet.sym} 1000 300 0 0 {name=M4a model=nmos_lvt l=100n nfin=4}
T {4 fins, 100n, one of 8: reference-side tail, its offset goes straight into I2} 1040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l48 lab=s2}
C {devices/lab_pin.sym} 980 300 0 0 {name=l49 lab=nb}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l50 lab=e4a}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l51 lab=vss}
C {devices/res.sym} 1400 300 0 0 {name=R5a value=115k m=1}
T {0.15 V of degeneration, room left by s2 near 0.27 V} 1430 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l52 lab=e4a}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l53 lab=vss}
C {symbols/nfet.sym} 1800 300 0 0 {name=M4b model=nmos_lvt l=100n nfin=4}
T {4 fins, 100n, one of 8: reference-side tail, its offset goes straight into I2} 1840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l54 lab=s2}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l55 lab=nb}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l56 lab=e4b}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l57 lab=vss}
C {devices/res.sym} 2200 300 0 0 {name=R5b value=115k m=1}
T {0.15 V of degeneration, room left by s2 near 0.27 V} 2230 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 270 0 0 {name=l58 lab=e4b}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l59 lab=vss}
C {symbols/nfet.sym} 2600 300 0 0 {name=M4c model=nmos_lvt l=100n nfin=4}
T {4 fins, 100n, one of 8: reference-side tail, its offset goes straight into I2} 2640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l60 lab=s2}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l61 lab=nb}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l62 lab=e4c}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l63 lab=vss}
C {devices/res.sym} 3000 300 0 0 {name=R5c value=115k m=1}
T {0.15 V of degeneration, room left by s2 near 0.27 V} 3030 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 270 0 0 {name=l64 lab=e4c}
C {devices/lab_pin.sym} 3000 330 0 0 {name=l65 lab=vss}
C {symbols/nfet.sym} 200 600 0 0 {name=M4d model=nmos_lvt l=100n nfin=4}
T {4 fins, 100n, one of 8: reference-side tail, its offset goes straight into I2} 240 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 570 0 0 {name=l66 lab=s2}
C {devices/lab_pin.sym} 180 600 0 0 {name=l67 lab=nb}
C {devices/lab_pin.sym} 220 630 0 0 {name=l68 lab=e4d}
C {devices/lab_pin.sym} 220 600 0 0 {name=l69 lab=vss}
C {devices/res.sym} 600 600 0 0 {name=R5d value=115k m=1}
T {0.15 V of degeneration, room left by s2 near 0.27 V} 630 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 570 0 0 {name=l70 lab=e4d}
C {devices/lab_pin.sym} 600 630 0 0 {name=l71 lab=vss}
C {symbols/nfet.sym} 1000 600 0 0 {name=M4e model=nmos_lvt l=100n nfin=4}
T {4 fins, 100n, one of 8: reference-side tail, its offset goes straight into I2} 1040 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l72 lab=s2}
C {devices/lab_pin.sym} 980 600 0 0 {name=l73 lab=nb}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l74 lab=e4e}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l75 lab=vss}
C {devices/res.sym} 1400 600 0 0 {name=R5e value=115k m=1}
T {0.15 V of degeneration, room left by s2 near 0.27 V} 1430 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l76 lab=e4e}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l77 lab=vss}
C {symbols/nfet.sym} 1800 600 0 0 {name=M4f model=nmos_lvt l=100n nfin=4}
T {4 fins, 100n, one of 8: reference-side tail, its offset goes straight into I2} 1840 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l78 lab=s2}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l79 lab=nb}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l80 lab=e4f}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l81 lab=vss}
C {devices/res.sym} 2200 600 0 0 {name=R5f value=115k m=1}
T {0.15 V of degeneration, room left by s2 near 0.27 V} 2230 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 570 0 0 {name=l82 lab=e4f}
C {devices/lab_pin.sym} 2200 630 0 0 {name=l83 lab=vss}
C {symbols/nfet.sym} 2600 600 0 0 {name=M4g model=nmos_lvt l=100n nfin=4}
T {4 fins, 100n, one of 8: reference-side tail, its offset goes straight into I2} 2640 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 570 0 0 {name=l84 lab=s2}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l85 lab=nb}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l86 lab=e4g}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l87 lab=vss}
C {devices/res.sym} 3000 600 0 0 {name=R5g value=115k m=1}
T {0.15 V of degeneration, room left by s2 near 0.27 V} 3030 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 570 0 0 {name=l88 lab=e4g}
C {devices/lab_pin.sym} 3000 630 0 0 {name=l89 lab=vss}
C {symbols/nfet.sym} 200 900 0 0 {name=M4h model=nmos_lvt l=100n nfin=4}
T {4 fins, 100n, one of 8: reference-side tail, its offset goes straight into I2} 240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 870 0 0 {name=l90 lab=s2}
C {devices/lab_pin.sym} 180 900 0 0 {name=l91 lab=nb}
C {devices/lab_pin.sym} 220 930 0 0 {name=l92 lab=e4h}
C {devices/lab_pin.sym} 220 900 0 0 {name=l93 lab=vss}
C {devices/res.sym} 600 900 0 0 {name=R5h value=115k m=1}
T {0.15 V of degeneration, room left by s2 near 0.27 V} 630 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 870 0 0 {name=l94 lab=e4h}
C {devices/lab_pin.sym} 600 930 0 0 {name=l95 lab=vss}
C {symbols/nfet.sym} 1000 900 0 0 {name=M5a model=nmos_lvt l=100n nfin=4}
T {4 fins, one of 8: tail bias diode} 1040 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l96 lab=nb}
C {devices/lab_pin.sym} 980 900 0 0 {name=l97 lab=nb}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l98 lab=e5a}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l99 lab=vss}
C {devices/res.sym} 1400 900 0 0 {name=R6a value=115k m=1}
T {matched to R5} 1430 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 870 0 0 {name=l100 lab=e5a}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l101 lab=vss}
C {symbols/nfet.sym} 1800 900 0 0 {name=M5b model=nmos_lvt l=100n nfin=4}
T {4 fins, one of 8: tail bias diode} 1840 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l102 lab=nb}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l103 lab=nb}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l104 lab=e5b}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l105 lab=vss}
C {devices/res.sym} 2200 900 0 0 {name=R6b value=115k m=1}
T {matched to R5} 2230 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 870 0 0 {name=l106 lab=e5b}
C {devices/lab_pin.sym} 2200 930 0 0 {name=l107 lab=vss}
C {symbols/nfet.sym} 2600 900 0 0 {name=M5c model=nmos_lvt l=100n nfin=4}
T {4 fins, one of 8: tail bias diode} 2640 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 870 0 0 {name=l108 lab=nb}
C {devices/lab_pin.sym} 2580 900 0 0 {name=l109 lab=nb}
C {devices/lab_pin.sym} 2620 930 0 0 {name=l110 lab=e5c}
C {devices/lab_pin.sym} 2620 900 0 0 {name=l111 lab=vss}
C {devices/res.sym} 3000 900 0 0 {name=R6c value=115k m=1}
T {matched to R5} 3030 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 870 0 0 {name=l112 lab=e5c}
C {devices/lab_pin.sym} 3000 930 0 0 {name=l113 lab=vss}
C {symbols/nfet.sym} 200 1200 0 0 {name=M5d model=nmos_lvt l=100n nfin=4}
T {4 fins, one of 8: tail bias diode} 240 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l114 lab=nb}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l115 lab=nb}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l116 lab=e5d}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l117 lab=vss}
C {devices/res.sym} 600 1200 0 0 {name=R6d value=115k m=1}
T {matched to R5} 630 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l118 lab=e5d}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l119 lab=vss}
C {symbols/nfet.sym} 1000 1200 0 0 {name=M5e model=nmos_lvt l=100n nfin=4}
T {4 fins, one of 8: tail bias diode} 1040 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l120 lab=nb}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l121 lab=nb}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l122 lab=e5e}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l123 lab=vss}
C {devices/res.sym} 1400 1200 0 0 {name=R6e value=115k m=1}
T {matched to R5} 1430 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l124 lab=e5e}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l125 lab=vss}
C {symbols/nfet.sym} 1800 1200 0 0 {name=M5f model=nmos_lvt l=100n nfin=4}
T {4 fins, one of 8: tail bias diode} 1840 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l126 lab=nb}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l127 lab=nb}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l128 lab=e5f}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l129 lab=vss}
C {devices/res.sym} 2200 1200 0 0 {name=R6f value=115k m=1}
T {matched to R5} 2230 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 1170 0 0 {name=l130 lab=e5f}
C {devices/lab_pin.sym} 2200 1230 0 0 {name=l131 lab=vss}
C {symbols/nfet.sym} 2600 1200 0 0 {name=M5g model=nmos_lvt l=100n nfin=4}
T {4 fins, one of 8: tail bias diode} 2640 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1170 0 0 {name=l132 lab=nb}
C {devices/lab_pin.sym} 2580 1200 0 0 {name=l133 lab=nb}
C {devices/lab_pin.sym} 2620 1230 0 0 {name=l134 lab=e5g}
C {devices/lab_pin.sym} 2620 1200 0 0 {name=l135 lab=vss}
C {devices/res.sym} 3000 1200 0 0 {name=R6g value=115k m=1}
T {matched to R5} 3030 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 1170 0 0 {name=l136 lab=e5g}
C {devices/lab_pin.sym} 3000 1230 0 0 {name=l137 lab=vss}
C {symbols/nfet.sym} 200 1500 0 0 {name=M5h model=nmos_lvt l=100n nfin=4}
T {4 fins, one of 8: tail bias diode} 240 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l138 lab=nb}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l139 lab=nb}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l140 lab=e5h}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l141 lab=vss}
C {devices/res.sym} 600 1500 0 0 {name=R6h value=115k m=1}
T {matched to R5} 630 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l142 lab=e5h}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l143 lab=vss}
C {symbols/pfet.sym} 1000 1500 0 0 {name=M6a model=pmos_lvt l=60n nfin=1}
T {1 fin, one of 4: 10 uA tail bias} 1040 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l144 lab=nb}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l145 lab=pbias}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l146 lab=e6a}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l147 lab=vdd}
C {devices/res.sym} 1400 1500 0 0 {name=R3a value=48k m=1}
T {0.12 V of degeneration, as on the master} 1430 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 1400 1530 0 0 {name=l149 lab=e6a}
C {symbols/pfet.sym} 1800 1500 0 0 {name=M6b model=pmos_lvt l=60n nfin=1}
T {1 fin, one of 4: 10 uA tail bias} 1840 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l150 lab=nb}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l151 lab=pbias}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l152 lab=e6b}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l153 lab=vdd}
C {devices/res.sym} 2200 1500 0 0 {name=R3b value=48k m=1}
T {0.12 V of degeneration, as on the master} 2230 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 1470 0 0 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 2200 1530 0 0 {name=l155 lab=e6b}
C {symbols/pfet.sym} 2600 1500 0 0 {name=M6c model=pmos_lvt l=60n nfin=1}
T {1 fin, one of 4: 10 uA tail bias} 2640 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1470 0 0 {name=l156 lab=nb}
C {devices/lab_pin.sym} 2580 1500 0 0 {name=l157 lab=pbias}
C {devices/lab_pin.sym} 2620 1530 0 0 {name=l158 lab=e6c}
C {devices/lab_pin.sym} 2620 1500 0 0 {name=l159 lab=vdd}
C {devices/res.sym} 3000 1500 0 0 {name=R3c value=48k m=1}
T {0.12 V of degeneration, as on the master} 3030 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 1470 0 0 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 3000 1530 0 0 {name=l161 lab=e6c}
C {symbols/pfet.sym} 200 1800 0 0 {name=M6d model=pmos_lvt l=60n nfin=1}
T {1 fin, one of 4: 10 uA tail bias} 240 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l162 lab=nb}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l163 lab=pbias}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l164 lab=e6d}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l165 lab=vdd}
C {devices/res.sym} 600 1800 0 0 {name=R3d value=48k m=1}
T {0.12 V of degeneration, as on the master} 630 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l167 lab=e6d}
C {symbols/pfet.sym} 1000 1800 0 0 {name=M13 model=pmos_lvt l=60n nfin=4}
T {4 fins: 10 uA for the control-side tail} 1040 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1770 0 0 {name=l168 lab=nc}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l169 lab=pbias}
C {devices/lab_pin.sym} 1020 1830 0 0 {name=l170 lab=e13}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l171 lab=vdd}
C {devices/res.sym} 1400 1800 0 0 {name=R7 value=12k m=1}
T {0.12 V of degeneration, as on the master} 1430 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1770 0 0 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 1400 1830 0 0 {name=l173 lab=e13}
C {symbols/nfet.sym} 1800 1800 0 0 {name=M14 model=nmos_lvt l=100n nfin=96}
T {96 fins, 100n: diode of M3, kept apart so that s1 keeps its headroom at vlo} 1840 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1770 0 0 {name=l174 lab=nc}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l175 lab=nc}
C {devices/lab_pin.sym} 1820 1830 0 0 {name=l176 lab=vss}
C {devices/lab_pin.sym} 1820 1800 0 0 {name=l177 lab=vss}
C {symbols/pfet.sym} 2200 1800 0 0 {name=M7a model=pmos_lvt l=60n nfin=2}
T {2 fins, one of 6: fixed current, tail diode plus I2 at vmid} 2240 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 1770 0 0 {name=l178 lab=vbn}
C {devices/lab_pin.sym} 2180 1800 0 0 {name=l179 lab=pbias}
C {devices/lab_pin.sym} 2220 1830 0 0 {name=l180 lab=e7a}
C {devices/lab_pin.sym} 2220 1800 0 0 {name=l181 lab=vdd}
C {devices/res.sym} 2600 1800 0 0 {name=R4a value=24k m=1}
T {0.12 V of degeneration at twice the unit current} 2630 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 1770 0 0 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 2600 1830 0 0 {name=l183 lab=e7a}
C {symbols/pfet.sym} 3000 1800 0 0 {name=M7b model=pmos_lvt l=60n nfin=2}
T {2 fins, one of 6: fixed current, tail diode plus I2 at vmid} 3040 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 1770 0 0 {name=l184 lab=vbn}
C {devices/lab_pin.sym} 2980 1800 0 0 {name=l185 lab=pbias}
C {devices/lab_pin.sym} 3020 1830 0 0 {name=l186 lab=e7b}
C {devices/lab_pin.sym} 3020 1800 0 0 {name=l187 lab=vdd}
C {devices/res.sym} 200 2100 0 0 {name=R4b value=24k m=1}
T {0.12 V of degeneration at twice the unit current} 230 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 2070 0 0 {name=l188 lab=vdd}
C {devices/lab_pin.sym} 200 2130 0 0 {name=l189 lab=e7b}
C {symbols/pfet.sym} 600 2100 0 0 {name=M7c model=pmos_lvt l=60n nfin=2}
T {2 fins, one of 6: fixed current, tail diode plus I2 at vmid} 640 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l190 lab=vbn}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l191 lab=pbias}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l192 lab=e7c}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l193 lab=vdd}
C {devices/res.sym} 1000 2100 0 0 {name=R4c value=24k m=1}
T {0.12 V of degeneration at twice the unit current} 1030 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 2070 0 0 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 1000 2130 0 0 {name=l195 lab=e7c}
C {symbols/pfet.sym} 1400 2100 0 0 {name=M7d model=pmos_lvt l=60n nfin=2}
T {2 fins, one of 6: fixed current, tail diode plus I2 at vmid} 1440 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 2070 0 0 {name=l196 lab=vbn}
C {devices/lab_pin.sym} 1380 2100 0 0 {name=l197 lab=pbias}
C {devices/lab_pin.sym} 1420 2130 0 0 {name=l198 lab=e7d}
C {devices/lab_pin.sym} 1420 2100 0 0 {name=l199 lab=vdd}
C {devices/res.sym} 1800 2100 0 0 {name=R4d value=24k m=1}
T {0.12 V of degeneration at twice the unit current} 1830 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 2070 0 0 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 1800 2130 0 0 {name=l201 lab=e7d}
C {symbols/pfet.sym} 2200 2100 0 0 {name=M7e model=pmos_lvt l=60n nfin=2}
T {2 fins, one of 6: fixed current, tail diode plus I2 at vmid} 2240 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 2070 0 0 {name=l202 lab=vbn}
C {devices/lab_pin.sym} 2180 2100 0 0 {name=l203 lab=pbias}
C {devices/lab_pin.sym} 2220 2130 0 0 {name=l204 lab=e7e}
C {devices/lab_pin.sym} 2220 2100 0 0 {name=l205 lab=vdd}
C {devices/res.sym} 2600 2100 0 0 {name=R4e value=24k m=1}
T {0.12 V of degeneration at twice the unit current} 2630 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 2070 0 0 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 2600 2130 0 0 {name=l207 lab=e7e}
C {symbols/pfet.sym} 3000 2100 0 0 {name=M7f model=pmos_lvt l=60n nfin=2}
T {2 fins, one of 6: fixed current, tail diode plus I2 at vmid} 3040 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 2070 0 0 {name=l208 lab=vbn}
C {devices/lab_pin.sym} 2980 2100 0 0 {name=l209 lab=pbias}
C {devices/lab_pin.sym} 3020 2130 0 0 {name=l210 lab=e7f}
C {devices/lab_pin.sym} 3020 2100 0 0 {name=l211 lab=vdd}
C {devices/res.sym} 200 2400 0 0 {name=R4f value=24k m=1}
T {0.12 V of degeneration at twice the unit current} 230 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 2370 0 0 {name=l212 lab=vdd}
C {devices/lab_pin.sym} 200 2430 0 0 {name=l213 lab=e7f}
C {symbols/nfet.sym} 600 2400 0 0 {name=M8a model=nmos_lvt l=40n nfin=1}
T {1 fin, 40n, one of 2: vbn diode, a twelfth of the ring tail unit} 640 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l214 lab=vbn}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l215 lab=vbn}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l216 lab=vss}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l217 lab=vss}
C {symbols/nfet.sym} 1000 2400 0 0 {name=M8b model=nmos_lvt l=40n nfin=1}
T {1 fin, 40n, one of 2: vbn diode, a twelfth of the ring tail unit} 1040 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2370 0 0 {name=l218 lab=vbn}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l219 lab=vbn}
C {devices/lab_pin.sym} 1020 2430 0 0 {name=l220 lab=vss}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l221 lab=vss}
C {devices/capa.sym} 1400 2400 0 0 {name=C1 value=200f m=1}
T {decouples vbn, pole near 400 MHz} 1430 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 2370 0 0 {name=l222 lab=vbn}
C {devices/lab_pin.sym} 1400 2430 0 0 {name=l223 lab=vss}
C {symbols/nfet.sym} 1800 2400 0 0 {name=M9 model=nmos_lvt l=40n nfin=1}
T {1 fin: copy of the tail current for the swing target} 1840 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=l224 lab=pc}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l225 lab=vbn}
C {devices/lab_pin.sym} 1820 2430 0 0 {name=l226 lab=vss}
C {devices/lab_pin.sym} 1820 2400 0 0 {name=l227 lab=vss}
C {symbols/pfet.sym} 2200 2400 0 0 {name=M10a model=pmos_lvt l=60n nfin=2}
T {2 fins, one of 2: mirror diode} 2240 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 2370 0 0 {name=l228 lab=pc}
C {devices/lab_pin.sym} 2180 2400 0 0 {name=l229 lab=pc}
C {devices/lab_pin.sym} 2220 2430 0 0 {name=l230 lab=e10a}
C {devices/lab_pin.sym} 2220 2400 0 0 {name=l231 lab=vdd}
C {devices/res.sym} 2600 2400 0 0 {name=R8a value=30k m=1}
T {0.15 V of degeneration, vsw leaves the room} 2630 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 2370 0 0 {name=l232 lab=vdd}
C {devices/lab_pin.sym} 2600 2430 0 0 {name=l233 lab=e10a}
C {symbols/pfet.sym} 3000 2400 0 0 {name=M10b model=pmos_lvt l=60n nfin=2}
T {2 fins, one of 2: mirror diode} 3040 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 2370 0 0 {name=l234 lab=pc}
C {devices/lab_pin.sym} 2980 2400 0 0 {name=l235 lab=pc}
C {devices/lab_pin.sym} 3020 2430 0 0 {name=l236 lab=e10b}
C {devices/lab_pin.sym} 3020 2400 0 0 {name=l237 lab=vdd}
C {devices/res.sym} 200 2700 0 0 {name=R8b value=30k m=1}
T {0.15 V of degeneration, vsw leaves the room} 230 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 2670 0 0 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 200 2730 0 0 {name=l239 lab=e10b}
C {symbols/pfet.sym} 600 2700 0 0 {name=M11a model=pmos_lvt l=60n nfin=2}
T {2 fins, one of 2: raises the swing target with tail current} 640 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2670 0 0 {name=l240 lab=vsw}
C {devices/lab_pin.sym} 580 2700 0 0 {name=l241 lab=pc}
C {devices/lab_pin.sym} 620 2730 0 0 {name=l242 lab=e11a}
C {devices/lab_pin.sym} 620 2700 0 0 {name=l243 lab=vdd}
C {devices/res.sym} 1000 2700 0 0 {name=R9a value=30k m=1}
T {matched to R8} 1030 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 2670 0 0 {name=l244 lab=vdd}
C {devices/lab_pin.sym} 1000 2730 0 0 {name=l245 lab=e11a}
C {symbols/pfet.sym} 1400 2700 0 0 {name=M11b model=pmos_lvt l=60n nfin=2}
T {2 fins, one of 2: raises the swing target with tail current} 1440 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 2670 0 0 {name=l246 lab=vsw}
C {devices/lab_pin.sym} 1380 2700 0 0 {name=l247 lab=pc}
C {devices/lab_pin.sym} 1420 2730 0 0 {name=l248 lab=e11b}
C {devices/lab_pin.sym} 1420 2700 0 0 {name=l249 lab=vdd}
C {devices/res.sym} 1800 2700 0 0 {name=R9b value=30k m=1}
T {matched to R8} 1830 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 2670 0 0 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 1800 2730 0 0 {name=l251 lab=e11b}
C {devices/res.sym} 2200 2700 0 0 {name=R2 value=14.7k m=1}
T {0.13 V of swing target per unit of tail current} 2230 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 2670 0 0 {name=l252 lab=vsw}
C {devices/lab_pin.sym} 2200 2730 0 0 {name=l253 lab=vswtap}
C {symbols/nfet.sym} 2600 2700 0 0 {name=M12 model=nmos_lvt l=40n nfin=1}
T {1 fin: holds vbn low when disabled, against the pair's path through M2} 2640 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 2670 0 0 {name=l254 lab=vbn}
C {devices/lab_pin.sym} 2580 2700 0 0 {name=l255 lab=enb}
C {devices/lab_pin.sym} 2620 2730 0 0 {name=l256 lab=vss}
C {devices/lab_pin.sym} 2620 2700 0 0 {name=l257 lab=vss}
