v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=b0}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=b1}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=b2}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=b3}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=on1}
C {devices/opin.sym} -300 -250 0 0 {name=p6 lab=on2}
C {devices/opin.sym} -300 -220 0 0 {name=p7 lab=on3}
C {devices/opin.sym} -300 -190 0 0 {name=p8 lab=on4}
C {devices/opin.sym} -300 -160 0 0 {name=p9 lab=on5}
C {devices/opin.sym} -300 -130 0 0 {name=p10 lab=on6}
C {devices/opin.sym} -300 -100 0 0 {name=p11 lab=on7}
C {devices/opin.sym} -300 -70 0 0 {name=p12 lab=on8}
C {devices/opin.sym} -300 -40 0 0 {name=p13 lab=on9}
C {devices/opin.sym} -300 -10 0 0 {name=p14 lab=on10}
C {devices/opin.sym} -300 20 0 0 {name=p15 lab=on11}
C {devices/opin.sym} -300 50 0 0 {name=p16 lab=on12}
C {devices/opin.sym} -300 80 0 0 {name=p17 lab=on13}
C {devices/opin.sym} -300 110 0 0 {name=p18 lab=on14}
C {devices/opin.sym} -300 140 0 0 {name=p19 lab=on15}
C {devices/opin.sym} -300 170 0 0 {name=p20 lab=t1}
C {devices/opin.sym} -300 200 0 0 {name=p21 lab=t2}
C {devices/opin.sym} -300 230 0 0 {name=p22 lab=t3}
C {devices/opin.sym} -300 260 0 0 {name=p23 lab=t4}
C {devices/opin.sym} -300 290 0 0 {name=p24 lab=t5}
C {devices/opin.sym} -300 320 0 0 {name=p25 lab=t6}
C {devices/opin.sym} -300 350 0 0 {name=p26 lab=t7}
C {devices/opin.sym} -300 380 0 0 {name=p27 lab=t9}
C {devices/opin.sym} -300 410 0 0 {name=p28 lab=t10}
C {devices/opin.sym} -300 440 0 0 {name=p29 lab=t11}
C {devices/opin.sym} -300 470 0 0 {name=p30 lab=t12}
C {devices/opin.sym} -300 500 0 0 {name=p31 lab=t13}
C {devices/opin.sym} -300 530 0 0 {name=p32 lab=t14}
C {devices/opin.sym} -300 560 0 0 {name=p33 lab=t15}
C {devices/iopin.sym} -300 590 0 0 {name=p34 lab=vdd}
C {devices/iopin.sym} -300 620 0 0 {name=p35 lab=vss}
C {symbols/nfet.sym} 200 0 0 0 {name=M1_1 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on1 low for codes of 1 and up, little leakage at ff_hot} 240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l36 lab=on1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l37 lab=b0}
C {devices/lab_pin.sym} 220 30 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l39 lab=vss}
C {symbols/nfet.sym} 600 0 0 0 {name=M1_2 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on1 low for codes of 1 and up, little leakage at ff_hot} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l40 lab=on1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l41 lab=b1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l43 lab=vss}
C {symbols/nfet.sym} 1000 0 0 0 {name=M1_3 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on1 low for codes of 1 and up, little leakage at ff_hot} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l44 lab=on1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l45 lab=b2}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l47 lab=vss}
C {symbols/nfet.sym} 1400 0 0 0 {name=M1_4 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on1 low for codes of 1 and up, little leakage at ff_hot} 1440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l48 lab=on1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l49 lab=b3}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l51 lab=vss}
C {devices/res.sym} 1800 0 0 0 {name=R1 value=1meg m=1}
T {pull-up of on1: a static gate line, 0.7 uA while low} 1830 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l53 lab=on1}
C {symbols/nfet.sym} 2200 0 0 0 {name=M2_1 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on2 low for codes of 2 and up, little leakage at ff_hot} 2240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l54 lab=on2}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l55 lab=b1}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l57 lab=vss}
C {symbols/nfet.sym} 2600 0 0 0 {name=M2_2 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on2 low for codes of 2 and up, little leakage at ff_hot} 2640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l58 lab=on2}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l59 lab=b2}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l61 lab=vss}
C {symbols/nfet.sym} 3000 0 0 0 {name=M2_3 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on2 low for codes of 2 and up, little leakage at ff_hot} 3040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l62 lab=on2}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l63 lab=b3}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l65 lab=vss}
C {devices/res.sym} 200 300 0 0 {name=R2 value=1meg m=1}
T {pull-up of on2: a static gate line, 0.7 uA while low} 230 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 270 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 200 330 0 0 {name=l67 lab=on2}
C {symbols/nfet.sym} 600 300 0 0 {name=M3_1 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on3} 640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 0 {name=l68 lab=on3}
C {devices/lab_pin.sym} 580 300 0 0 {name=l69 lab=b1}
C {devices/lab_pin.sym} 620 330 0 0 {name=l70 lab=x3_0_0}
C {devices/lab_pin.sym} 620 300 0 0 {name=l71 lab=vss}
C {symbols/nfet.sym} 1000 300 0 0 {name=M3_2 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on3} 1040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l72 lab=x3_0_0}
C {devices/lab_pin.sym} 980 300 0 0 {name=l73 lab=b0}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l75 lab=vss}
C {symbols/nfet.sym} 1400 300 0 0 {name=M3_3 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on3 low for codes of 3 and up, little leakage at ff_hot} 1440 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l76 lab=on3}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l77 lab=b2}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l79 lab=vss}
C {symbols/nfet.sym} 1800 300 0 0 {name=M3_4 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on3 low for codes of 3 and up, little leakage at ff_hot} 1840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l80 lab=on3}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l81 lab=b3}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l83 lab=vss}
C {devices/res.sym} 2200 300 0 0 {name=R3 value=1meg m=1}
T {pull-up of on3: a static gate line, 0.7 uA while low} 2230 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 270 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l85 lab=on3}
C {symbols/nfet.sym} 2600 300 0 0 {name=M4_1 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on4 low for codes of 4 and up, little leakage at ff_hot} 2640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l86 lab=on4}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l87 lab=b2}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l89 lab=vss}
C {symbols/nfet.sym} 3000 300 0 0 {name=M4_2 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on4 low for codes of 4 and up, little leakage at ff_hot} 3040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l90 lab=on4}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l91 lab=b3}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 3020 300 0 0 {name=l93 lab=vss}
C {devices/res.sym} 200 600 0 0 {name=R4 value=1meg m=1}
T {pull-up of on4: a static gate line, 0.7 uA while low} 230 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 570 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 200 630 0 0 {name=l95 lab=on4}
C {symbols/nfet.sym} 600 600 0 0 {name=M5_1 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on5 low for codes of 5 and up, little leakage at ff_hot} 640 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 570 0 0 {name=l96 lab=on5}
C {devices/lab_pin.sym} 580 600 0 0 {name=l97 lab=b3}
C {devices/lab_pin.sym} 620 630 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l99 lab=vss}
C {symbols/nfet.sym} 1000 600 0 0 {name=M5_2 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on5} 1040 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l100 lab=on5}
C {devices/lab_pin.sym} 980 600 0 0 {name=l101 lab=b2}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l102 lab=x5_1_0}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l103 lab=vss}
C {symbols/nfet.sym} 1400 600 0 0 {name=M5_3 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on5 low for codes of 5 and up, little leakage at ff_hot} 1440 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l104 lab=x5_1_0}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l105 lab=b1}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l107 lab=vss}
C {symbols/nfet.sym} 1800 600 0 0 {name=M5_4 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on5 low for codes of 5 and up, little leakage at ff_hot} 1840 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l108 lab=x5_1_0}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l109 lab=b0}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l111 lab=vss}
C {devices/res.sym} 2200 600 0 0 {name=R5 value=1meg m=1}
T {pull-up of on5: a static gate line, 0.7 uA while low} 2230 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 570 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 2200 630 0 0 {name=l113 lab=on5}
C {symbols/nfet.sym} 2600 600 0 0 {name=M6_1 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on6 low for codes of 6 and up, little leakage at ff_hot} 2640 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 570 0 0 {name=l114 lab=on6}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l115 lab=b3}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l117 lab=vss}
C {symbols/nfet.sym} 3000 600 0 0 {name=M6_2 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on6} 3040 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l118 lab=on6}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l119 lab=b2}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l120 lab=x6_1_0}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l121 lab=vss}
C {symbols/nfet.sym} 200 900 0 0 {name=M6_3 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on6} 240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 870 0 0 {name=l122 lab=x6_1_0}
C {devices/lab_pin.sym} 180 900 0 0 {name=l123 lab=b1}
C {devices/lab_pin.sym} 220 930 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 220 900 0 0 {name=l125 lab=vss}
C {devices/res.sym} 600 900 0 0 {name=R6 value=1meg m=1}
T {pull-up of on6: a static gate line, 0.7 uA while low} 630 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 870 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 600 930 0 0 {name=l127 lab=on6}
C {symbols/nfet.sym} 1000 900 0 0 {name=M7_1 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on7 low for codes of 7 and up, little leakage at ff_hot} 1040 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l128 lab=on7}
C {devices/lab_pin.sym} 980 900 0 0 {name=l129 lab=b3}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l131 lab=vss}
C {symbols/nfet.sym} 1400 900 0 0 {name=M7_2 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on7} 1440 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l132 lab=on7}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l133 lab=b2}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l134 lab=x7_1_0}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l135 lab=vss}
C {symbols/nfet.sym} 1800 900 0 0 {name=M7_3 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on7} 1840 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l136 lab=x7_1_0}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l137 lab=b1}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l138 lab=x7_1_1}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l139 lab=vss}
C {symbols/nfet.sym} 2200 900 0 0 {name=M7_4 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on7} 2240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 870 0 0 {name=l140 lab=x7_1_1}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l141 lab=b0}
C {devices/lab_pin.sym} 2220 930 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 2220 900 0 0 {name=l143 lab=vss}
C {devices/res.sym} 2600 900 0 0 {name=R7 value=1meg m=1}
T {pull-up of on7: a static gate line, 0.7 uA while low} 2630 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 870 0 0 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 2600 930 0 0 {name=l145 lab=on7}
C {symbols/nfet.sym} 3000 900 0 0 {name=M8_1 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on8 low for codes of 8 and up, little leakage at ff_hot} 3040 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 870 0 0 {name=l146 lab=on8}
C {devices/lab_pin.sym} 2980 900 0 0 {name=l147 lab=b3}
C {devices/lab_pin.sym} 3020 930 0 0 {name=l148 lab=vss}
C {devices/lab_pin.sym} 3020 900 0 0 {name=l149 lab=vss}
C {devices/res.sym} 200 1200 0 0 {name=R8 value=1meg m=1}
T {pull-up of on8: a static gate line, 0.7 uA while low} 230 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l151 lab=on8}
C {symbols/nfet.sym} 600 1200 0 0 {name=M9_1 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on9} 640 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l152 lab=on9}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l153 lab=b3}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l154 lab=x9_0_0}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l155 lab=vss}
C {symbols/nfet.sym} 1000 1200 0 0 {name=M9_2 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on9 low for codes of 9 and up, little leakage at ff_hot} 1040 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l156 lab=x9_0_0}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l157 lab=b2}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l159 lab=vss}
C {symbols/nfet.sym} 1400 1200 0 0 {name=M9_3 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on9 low for codes of 9 and up, little leakage at ff_hot} 1440 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l160 lab=x9_0_0}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l161 lab=b1}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l163 lab=vss}
C {symbols/nfet.sym} 1800 1200 0 0 {name=M9_4 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on9 low for codes of 9 and up, little leakage at ff_hot} 1840 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l164 lab=x9_0_0}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l165 lab=b0}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l167 lab=vss}
C {devices/res.sym} 2200 1200 0 0 {name=R9 value=1meg m=1}
T {pull-up of on9: a static gate line, 0.7 uA while low} 2230 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 1170 0 0 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 2200 1230 0 0 {name=l169 lab=on9}
C {symbols/nfet.sym} 2600 1200 0 0 {name=M10_1 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on10} 2640 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1170 0 0 {name=l170 lab=on10}
C {devices/lab_pin.sym} 2580 1200 0 0 {name=l171 lab=b3}
C {devices/lab_pin.sym} 2620 1230 0 0 {name=l172 lab=x10_0_0}
C {devices/lab_pin.sym} 2620 1200 0 0 {name=l173 lab=vss}
C {symbols/nfet.sym} 3000 1200 0 0 {name=M10_2 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on10 low for codes of 10 and up, little leakage at ff_hot} 3040 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 1170 0 0 {name=l174 lab=x10_0_0}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l175 lab=b2}
C {devices/lab_pin.sym} 3020 1230 0 0 {name=l176 lab=vss}
C {devices/lab_pin.sym} 3020 1200 0 0 {name=l177 lab=vss}
C {symbols/nfet.sym} 200 1500 0 0 {name=M10_3 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on10 low for codes of 10 and up, little leakage at ff_hot} 240 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l178 lab=x10_0_0}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l179 lab=b1}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l180 lab=vss}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l181 lab=vss}
C {devices/res.sym} 600 1500 0 0 {name=R10 value=1meg m=1}
T {pull-up of on10: a static gate line, 0.7 uA while low} 630 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l183 lab=on10}
C {symbols/nfet.sym} 1000 1500 0 0 {name=M11_1 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on11} 1040 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l184 lab=on11}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l185 lab=b3}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l186 lab=x11_0_0}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l187 lab=vss}
C {symbols/nfet.sym} 1400 1500 0 0 {name=M11_2 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on11 low for codes of 11 and up, little leakage at ff_hot} 1440 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l188 lab=x11_0_0}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l189 lab=b2}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l191 lab=vss}
C {symbols/nfet.sym} 1800 1500 0 0 {name=M11_3 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on11} 1840 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l192 lab=x11_0_0}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l193 lab=b1}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l194 lab=x11_2_0}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l195 lab=vss}
C {symbols/nfet.sym} 2200 1500 0 0 {name=M11_4 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on11} 2240 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 1470 0 0 {name=l196 lab=x11_2_0}
C {devices/lab_pin.sym} 2180 1500 0 0 {name=l197 lab=b0}
C {devices/lab_pin.sym} 2220 1530 0 0 {name=l198 lab=vss}
C {devices/lab_pin.sym} 2220 1500 0 0 {name=l199 lab=vss}
C {devices/res.sym} 2600 1500 0 0 {name=R11 value=1meg m=1}
T {pull-up of on11: a static gate line, 0.7 uA while low} 2630 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 1470 0 0 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 2600 1530 0 0 {name=l201 lab=on11}
C {symbols/nfet.sym} 3000 1500 0 0 {name=M12_1 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on12} 3040 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 1470 0 0 {name=l202 lab=on12}
C {devices/lab_pin.sym} 2980 1500 0 0 {name=l203 lab=b3}
C {devices/lab_pin.sym} 3020 1530 0 0 {name=l204 lab=x12_0_0}
C {devices/lab_pin.sym} 3020 1500 0 0 {name=l205 lab=vss}
C {symbols/nfet.sym} 200 1800 0 0 {name=M12_2 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on12} 240 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l206 lab=x12_0_0}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l207 lab=b2}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l208 lab=vss}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l209 lab=vss}
C {devices/res.sym} 600 1800 0 0 {name=R12 value=1meg m=1}
T {pull-up of on12: a static gate line, 0.7 uA while low} 630 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l211 lab=on12}
C {symbols/nfet.sym} 1000 1800 0 0 {name=M13_1 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on13} 1040 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1770 0 0 {name=l212 lab=on13}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l213 lab=b3}
C {devices/lab_pin.sym} 1020 1830 0 0 {name=l214 lab=x13_0_0}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l215 lab=vss}
C {symbols/nfet.sym} 1400 1800 0 0 {name=M13_2 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on13} 1440 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1770 0 0 {name=l216 lab=x13_0_0}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l217 lab=b2}
C {devices/lab_pin.sym} 1420 1830 0 0 {name=l218 lab=x13_0_1}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l219 lab=vss}
C {symbols/nfet.sym} 1800 1800 0 0 {name=M13_3 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on13 low for codes of 13 and up, little leakage at ff_hot} 1840 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1770 0 0 {name=l220 lab=x13_0_1}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l221 lab=b1}
C {devices/lab_pin.sym} 1820 1830 0 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} 1820 1800 0 0 {name=l223 lab=vss}
C {symbols/nfet.sym} 2200 1800 0 0 {name=M13_4 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: pulls on13 low for codes of 13 and up, little leakage at ff_hot} 2240 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 1770 0 0 {name=l224 lab=x13_0_1}
C {devices/lab_pin.sym} 2180 1800 0 0 {name=l225 lab=b0}
C {devices/lab_pin.sym} 2220 1830 0 0 {name=l226 lab=vss}
C {devices/lab_pin.sym} 2220 1800 0 0 {name=l227 lab=vss}
C {devices/res.sym} 2600 1800 0 0 {name=R13 value=1meg m=1}
T {pull-up of on13: a static gate line, 0.7 uA while low} 2630 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 1770 0 0 {name=l228 lab=vdd}
C {devices/lab_pin.sym} 2600 1830 0 0 {name=l229 lab=on13}
C {symbols/nfet.sym} 3000 1800 0 0 {name=M14_1 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on14} 3040 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 1770 0 0 {name=l230 lab=on14}
C {devices/lab_pin.sym} 2980 1800 0 0 {name=l231 lab=b3}
C {devices/lab_pin.sym} 3020 1830 0 0 {name=l232 lab=x14_0_0}
C {devices/lab_pin.sym} 3020 1800 0 0 {name=l233 lab=vss}
C {symbols/nfet.sym} 200 2100 0 0 {name=M14_2 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on14} 240 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2070 0 0 {name=l234 lab=x14_0_0}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l235 lab=b2}
C {devices/lab_pin.sym} 220 2130 0 0 {name=l236 lab=x14_0_1}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l237 lab=vss}
C {symbols/nfet.sym} 600 2100 0 0 {name=M14_3 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on14} 640 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l238 lab=x14_0_1}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l239 lab=b1}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l240 lab=vss}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l241 lab=vss}
C {devices/res.sym} 1000 2100 0 0 {name=R14 value=1meg m=1}
T {pull-up of on14: a static gate line, 0.7 uA while low} 1030 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 2070 0 0 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 1000 2130 0 0 {name=l243 lab=on14}
C {symbols/nfet.sym} 1400 2100 0 0 {name=M15_1 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on15} 1440 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 2070 0 0 {name=l244 lab=on15}
C {devices/lab_pin.sym} 1380 2100 0 0 {name=l245 lab=b3}
C {devices/lab_pin.sym} 1420 2130 0 0 {name=l246 lab=x15_0_0}
C {devices/lab_pin.sym} 1420 2100 0 0 {name=l247 lab=vss}
C {symbols/nfet.sym} 1800 2100 0 0 {name=M15_2 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on15} 1840 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2070 0 0 {name=l248 lab=x15_0_0}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l249 lab=b2}
C {devices/lab_pin.sym} 1820 2130 0 0 {name=l250 lab=x15_0_1}
C {devices/lab_pin.sym} 1820 2100 0 0 {name=l251 lab=vss}
C {symbols/nfet.sym} 2200 2100 0 0 {name=M15_3 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on15} 2240 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 2070 0 0 {name=l252 lab=x15_0_1}
C {devices/lab_pin.sym} 2180 2100 0 0 {name=l253 lab=b1}
C {devices/lab_pin.sym} 2220 2130 0 0 {name=l254 lab=x15_0_2}
C {devices/lab_pin.sym} 2220 2100 0 0 {name=l255 lab=vss}
C {symbols/nfet.sym} 2600 2100 0 0 {name=M15_4 model=nmos_rvt l=20n nfin=1}
T {1 fin rvt: series part of the code test for on15} 2640 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 2070 0 0 {name=l256 lab=x15_0_2}
C {devices/lab_pin.sym} 2580 2100 0 0 {name=l257 lab=b0}
C {devices/lab_pin.sym} 2620 2130 0 0 {name=l258 lab=vss}
C {devices/lab_pin.sym} 2620 2100 0 0 {name=l259 lab=vss}
C {devices/res.sym} 3000 2100 0 0 {name=R15 value=1meg m=1}
T {pull-up of on15: a static gate line, 0.7 uA while low} 3030 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 2070 0 0 {name=l260 lab=vdd}
C {devices/lab_pin.sym} 3000 2130 0 0 {name=l261 lab=on15}
C {symbols/pfet.sym} 200 2400 0 0 {name=MP1 model=pmos_lvt l=20n nfin=1}
T {1 fin: plate line t1, the inverse of on1} 240 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2370 0 0 {name=l262 lab=t1}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l263 lab=on1}
C {devices/lab_pin.sym} 220 2430 0 0 {name=l264 lab=vdd}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l265 lab=vdd}
C {symbols/nfet.sym} 600 2400 0 0 {name=MN1 model=nmos_lvt l=20n nfin=1}
T {1 fin: plate line t1} 640 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l266 lab=t1}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l267 lab=on1}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l268 lab=vss}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l269 lab=vss}
C {symbols/pfet.sym} 1000 2400 0 0 {name=MP2 model=pmos_lvt l=20n nfin=1}
T {1 fin: plate line t2, the inverse of on2} 1040 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2370 0 0 {name=l270 lab=t2}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l271 lab=on2}
C {devices/lab_pin.sym} 1020 2430 0 0 {name=l272 lab=vdd}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l273 lab=vdd}
C {symbols/nfet.sym} 1400 2400 0 0 {name=MN2 model=nmos_lvt l=20n nfin=1}
T {1 fin: plate line t2} 1440 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 2370 0 0 {name=l274 lab=t2}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l275 lab=on2}
C {devices/lab_pin.sym} 1420 2430 0 0 {name=l276 lab=vss}
C {devices/lab_pin.sym} 1420 2400 0 0 {name=l277 lab=vss}
C {symbols/pfet.sym} 1800 2400 0 0 {name=MP3 model=pmos_lvt l=20n nfin=1}
T {1 fin: plate line t3, the inverse of on3} 1840 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=l278 lab=t3}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l279 lab=on3}
C {devices/lab_pin.sym} 1820 2430 0 0 {name=l280 lab=vdd}
C {devices/lab_pin.sym} 1820 2400 0 0 {name=l281 lab=vdd}
C {symbols/nfet.sym} 2200 2400 0 0 {name=MN3 model=nmos_lvt l=20n nfin=1}
T {1 fin: plate line t3} 2240 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 2370 0 0 {name=l282 lab=t3}
C {devices/lab_pin.sym} 2180 2400 0 0 {name=l283 lab=on3}
C {devices/lab_pin.sym} 2220 2430 0 0 {name=l284 lab=vss}
C {devices/lab_pin.sym} 2220 2400 0 0 {name=l285 lab=vss}
C {symbols/pfet.sym} 2600 2400 0 0 {name=MP4 model=pmos_lvt l=20n nfin=1}
T {1 fin: plate line t4, the inverse of on4} 2640 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 2370 0 0 {name=l286 lab=t4}
C {devices/lab_pin.sym} 2580 2400 0 0 {name=l287 lab=on4}
C {devices/lab_pin.sym} 2620 2430 0 0 {name=l288 lab=vdd}
C {devices/lab_pin.sym} 2620 2400 0 0 {name=l289 lab=vdd}
C {symbols/nfet.sym} 3000 2400 0 0 {name=MN4 model=nmos_lvt l=20n nfin=1}
T {1 fin: plate line t4} 3040 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 2370 0 0 {name=l290 lab=t4}
C {devices/lab_pin.sym} 2980 2400 0 0 {name=l291 lab=on4}
C {devices/lab_pin.sym} 3020 2430 0 0 {name=l292 lab=vss}
C {devices/lab_pin.sym} 3020 2400 0 0 {name=l293 lab=vss}
C {symbols/pfet.sym} 200 2700 0 0 {name=MP5 model=pmos_lvt l=20n nfin=1}
T {1 fin: plate line t5, the inverse of on5} 240 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2670 0 0 {name=l294 lab=t5}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l295 lab=on5}
C {devices/lab_pin.sym} 220 2730 0 0 {name=l296 lab=vdd}
C {devices/lab_pin.sym} 220 2700 0 0 {name=l297 lab=vdd}
C {symbols/nfet.sym} 600 2700 0 0 {name=MN5 model=nmos_lvt l=20n nfin=1}
T {1 fin: plate line t5} 640 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2670 0 0 {name=l298 lab=t5}
C {devices/lab_pin.sym} 580 2700 0 0 {name=l299 lab=on5}
C {devices/lab_pin.sym} 620 2730 0 0 {name=l300 lab=vss}
C {devices/lab_pin.sym} 620 2700 0 0 {name=l301 lab=vss}
C {symbols/pfet.sym} 1000 2700 0 0 {name=MP6 model=pmos_lvt l=20n nfin=1}
T {1 fin: plate line t6, the inverse of on6} 1040 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2670 0 0 {name=l302 lab=t6}
C {devices/lab_pin.sym} 980 2700 0 0 {name=l303 lab=on6}
C {devices/lab_pin.sym} 1020 2730 0 0 {name=l304 lab=vdd}
C {devices/lab_pin.sym} 1020 2700 0 0 {name=l305 lab=vdd}
C {symbols/nfet.sym} 1400 2700 0 0 {name=MN6 model=nmos_lvt l=20n nfin=1}
T {1 fin: plate line t6} 1440 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 2670 0 0 {name=l306 lab=t6}
C {devices/lab_pin.sym} 1380 2700 0 0 {name=l307 lab=on6}
C {devices/lab_pin.sym} 1420 2730 0 0 {name=l308 lab=vss}
C {devices/lab_pin.sym} 1420 2700 0 0 {name=l309 lab=vss}
C {symbols/pfet.sym} 1800 2700 0 0 {name=MP7 model=pmos_lvt l=20n nfin=1}
T {1 fin: plate line t7, the inverse of on7} 1840 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2670 0 0 {name=l310 lab=t7}
C {devices/lab_pin.sym} 1780 2700 0 0 {name=l311 lab=on7}
C {devices/lab_pin.sym} 1820 2730 0 0 {name=l312 lab=vdd}
C {devices/lab_pin.sym} 1820 2700 0 0 {name=l313 lab=vdd}
C {symbols/nfet.sym} 2200 2700 0 0 {name=MN7 model=nmos_lvt l=20n nfin=1}
T {1 fin: plate line t7} 2240 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 2670 0 0 {name=l314 lab=t7}
C {devices/lab_pin.sym} 2180 2700 0 0 {name=l315 lab=on7}
C {devices/lab_pin.sym} 2220 2730 0 0 {name=l316 lab=vss}
C {devices/lab_pin.sym} 2220 2700 0 0 {name=l317 lab=vss}
C {symbols/pfet.sym} 2600 2700 0 0 {name=MP9 model=pmos_lvt l=20n nfin=1}
T {1 fin: plate line t9, the inverse of on9} 2640 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 2670 0 0 {name=l318 lab=t9}
C {devices/lab_pin.sym} 2580 2700 0 0 {name=l319 lab=on9}
C {devices/lab_pin.sym} 2620 2730 0 0 {name=l320 lab=vdd}
C {devices/lab_pin.sym} 2620 2700 0 0 {name=l321 lab=vdd}
C {symbols/nfet.sym} 3000 2700 0 0 {name=MN9 model=nmos_lvt l=20n nfin=1}
T {1 fin: plate line t9} 3040 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 2670 0 0 {name=l322 lab=t9}
C {devices/lab_pin.sym} 2980 2700 0 0 {name=l323 lab=on9}
C {devices/lab_pin.sym} 3020 2730 0 0 {name=l324 lab=vss}
C {devices/lab_pin.sym} 3020 2700 0 0 {name=l325 lab=vss}
C {symbols/pfet.sym} 200 3000 0 0 {name=MP10 model=pmos_lvt l=20n nfin=1}
T {1 fin: plate line t10, the inverse of on10} 240 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2970 0 0 {name=l326 lab=t10}
C {devices/lab_pin.sym} 180 3000 0 0 {name=l327 lab=on10}
C {devices/lab_pin.sym} 220 3030 0 0 {name=l328 lab=vdd}
C {devices/lab_pin.sym} 220 3000 0 0 {name=l329 lab=vdd}
C {symbols/nfet.sym} 600 3000 0 0 {name=MN10 model=nmos_lvt l=20n nfin=1}
T {1 fin: plate line t10} 640 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2970 0 0 {name=l330 lab=t10}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l331 lab=on10}
C {devices/lab_pin.sym} 620 3030 0 0 {name=l332 lab=vss}
C {devices/lab_pin.sym} 620 3000 0 0 {name=l333 lab=vss}
C {symbols/pfet.sym} 1000 3000 0 0 {name=MP11 model=pmos_lvt l=20n nfin=1}
T {1 fin: plate line t11, the inverse of on11} 1040 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2970 0 0 {name=l334 lab=t11}
C {devices/lab_pin.sym} 980 3000 0 0 {name=l335 lab=on11}
C {devices/lab_pin.sym} 1020 3030 0 0 {name=l336 lab=vdd}
C {devices/lab_pin.sym} 1020 3000 0 0 {name=l337 lab=vdd}
C {symbols/nfet.sym} 1400 3000 0 0 {name=MN11 model=nmos_lvt l=20n nfin=1}
T {1 fin: plate line t11} 1440 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 2970 0 0 {name=l338 lab=t11}
C {devices/lab_pin.sym} 1380 3000 0 0 {name=l339 lab=on11}
C {devices/lab_pin.sym} 1420 3030 0 0 {name=l340 lab=vss}
C {devices/lab_pin.sym} 1420 3000 0 0 {name=l341 lab=vss}
C {symbols/pfet.sym} 1800 3000 0 0 {name=MP12 model=pmos_lvt l=20n nfin=1}
T {1 fin: plate line t12, the inverse of on12} 1840 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2970 0 0 {name=l342 lab=t12}
C {devices/lab_pin.sym} 1780 3000 0 0 {name=l343 lab=on12}
C {devices/lab_pin.sym} 1820 3030 0 0 {name=l344 lab=vdd}
C {devices/lab_pin.sym} 1820 3000 0 0 {name=l345 lab=vdd}
C {symbols/nfet.sym} 2200 3000 0 0 {name=MN12 model=nmos_lvt l=20n nfin=1}
T {1 fin: plate line t12} 2240 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 2970 0 0 {name=l346 lab=t12}
C {devices/lab_pin.sym} 2180 3000 0 0 {name=l347 lab=on12}
C {devices/lab_pin.sym} 2220 3030 0 0 {name=l348 lab=vss}
C {devices/lab_pin.sym} 2220 3000 0 0 {name=l349 lab=vss}
C {symbols/pfet.sym} 2600 3000 0 0 {name=MP13 model=pmos_lvt l=20n nfin=1}
T {1 fin: plate line t13, the inverse of on13} 2640 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 2970 0 0 {name=l350 lab=t13}
C {devices/lab_pin.sym} 2580 3000 0 0 {name=l351 lab=on13}
C {devices/lab_pin.sym} 2620 3030 0 0 {name=l352 lab=vdd}
C {devices/lab_pin.sym} 2620 3000 0 0 {name=l353 lab=vdd}
C {symbols/nfet.sym} 3000 3000 0 0 {name=MN13 model=nmos_lvt l=20n nfin=1}
T {1 fin: plate line t13} 3040 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 2970 0 0 {name=l354 lab=t13}
C {devices/lab_pin.sym} 2980 3000 0 0 {name=l355 lab=on13}
C {devices/lab_pin.sym} 3020 3030 0 0 {name=l356 lab=vss}
C {devices/lab_pin.sym} 3020 3000 0 0 {name=l357 lab=vss}
C {symbols/pfet.sym} 200 3300 0 0 {name=MP14 model=pmos_lvt l=20n nfin=1}
T {1 fin: plate line t14, the inverse of on14} 240 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 3270 0 0 {name=l358 lab=t14}
C {devices/lab_pin.sym} 180 3300 0 0 {name=l359 lab=on14}
C {devices/lab_pin.sym} 220 3330 0 0 {name=l360 lab=vdd}
C {devices/lab_pin.sym} 220 3300 0 0 {name=l361 lab=vdd}
C {symbols/nfet.sym} 600 3300 0 0 {name=MN14 model=nmos_lvt l=20n nfin=1}
T {1 fin: plate line t14} 640 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 3270 0 0 {name=l362 lab=t14}
C {devices/lab_pin.sym} 580 3300 0 0 {name=l363 lab=on14}
C {devices/lab_pin.sym} 620 3330 0 0 {name=l364 lab=vss}
C {devices/lab_pin.sym} 620 3300 0 0 {name=l365 lab=vss}
C {symbols/pfet.sym} 1000 3300 0 0 {name=MP15 model=pmos_lvt l=20n nfin=1}
T {1 fin: plate line t15, the inverse of on15} 1040 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 3270 0 0 {name=l366 lab=t15}
C {devices/lab_pin.sym} 980 3300 0 0 {name=l367 lab=on15}
C {devices/lab_pin.sym} 1020 3330 0 0 {name=l368 lab=vdd}
C {devices/lab_pin.sym} 1020 3300 0 0 {name=l369 lab=vdd}
C {symbols/nfet.sym} 1400 3300 0 0 {name=MN15 model=nmos_lvt l=20n nfin=1}
T {1 fin: plate line t15} 1440 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 3270 0 0 {name=l370 lab=t15}
C {devices/lab_pin.sym} 1380 3300 0 0 {name=l371 lab=on15}
C {devices/lab_pin.sym} 1420 3330 0 0 {name=l372 lab=vss}
C {devices/lab_pin.sym} 1420 3300 0 0 {name=l373 lab=vss}
