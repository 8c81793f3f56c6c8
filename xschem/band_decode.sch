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
C {symbols/pfet.sym} 200 0 0 0 {name=Mh1a model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l36 lab=h1x}
C {devices/lab_pin.sym} 180 0 0 0 {name=l37 lab=b3}
C {devices/lab_pin.sym} 220 30 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l39 lab=vdd}
C {symbols/pfet.sym} 600 0 0 0 {name=Mh1b model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l40 lab=on4}
C {devices/lab_pin.sym} 580 0 0 0 {name=l41 lab=b2}
C {devices/lab_pin.sym} 620 30 0 0 {name=l42 lab=h1x}
C {devices/lab_pin.sym} 620 0 0 0 {name=l43 lab=vdd}
C {symbols/nfet.sym} 1000 0 0 0 {name=Mh1c model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l44 lab=on4}
C {devices/lab_pin.sym} 980 0 0 0 {name=l45 lab=b3}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l47 lab=vss}
C {symbols/nfet.sym} 1400 0 0 0 {name=Mh1d model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l48 lab=on4}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l49 lab=b2}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l51 lab=vss}
C {symbols/pfet.sym} 1800 0 0 0 {name=Mh1ia model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l52 lab=t4}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l53 lab=on4}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l55 lab=vdd}
C {symbols/nfet.sym} 2200 0 0 0 {name=Mh1ib model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 2240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l56 lab=t4}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l57 lab=on4}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l59 lab=vss}
C {symbols/pfet.sym} 2600 0 0 0 {name=Mh2ia model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 2640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l60 lab=on8}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l61 lab=b3}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l63 lab=vdd}
C {symbols/nfet.sym} 3000 0 0 0 {name=Mh2ib model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 3040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l64 lab=on8}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l65 lab=b3}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l67 lab=vss}
C {symbols/pfet.sym} 200 300 0 0 {name=Mh3a model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 270 0 0 {name=l68 lab=on12}
C {devices/lab_pin.sym} 180 300 0 0 {name=l69 lab=b3}
C {devices/lab_pin.sym} 220 330 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 220 300 0 0 {name=l71 lab=vdd}
C {symbols/pfet.sym} 600 300 0 0 {name=Mh3b model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 0 {name=l72 lab=on12}
C {devices/lab_pin.sym} 580 300 0 0 {name=l73 lab=b2}
C {devices/lab_pin.sym} 620 330 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 620 300 0 0 {name=l75 lab=vdd}
C {symbols/nfet.sym} 1000 300 0 0 {name=Mh3c model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l76 lab=on12}
C {devices/lab_pin.sym} 980 300 0 0 {name=l77 lab=b3}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l78 lab=h3x}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l79 lab=vss}
C {symbols/nfet.sym} 1400 300 0 0 {name=Mh3d model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1440 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l80 lab=h3x}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l81 lab=b2}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l83 lab=vss}
C {symbols/pfet.sym} 1800 300 0 0 {name=Mh3ia model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l84 lab=t12}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l85 lab=on12}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l87 lab=vdd}
C {symbols/nfet.sym} 2200 300 0 0 {name=Mh3ib model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 2240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l88 lab=t12}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l89 lab=on12}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l91 lab=vss}
C {symbols/pfet.sym} 2600 300 0 0 {name=Ml1a model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 2640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l92 lab=l1x}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l93 lab=b1}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l95 lab=vdd}
C {symbols/pfet.sym} 3000 300 0 0 {name=Ml1b model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 3040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l96 lab=l1b}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l97 lab=b0}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l98 lab=l1x}
C {devices/lab_pin.sym} 3020 300 0 0 {name=l99 lab=vdd}
C {symbols/nfet.sym} 200 600 0 0 {name=Ml1c model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 240 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 570 0 0 {name=l100 lab=l1b}
C {devices/lab_pin.sym} 180 600 0 0 {name=l101 lab=b1}
C {devices/lab_pin.sym} 220 630 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 220 600 0 0 {name=l103 lab=vss}
C {symbols/nfet.sym} 600 600 0 0 {name=Ml1d model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 640 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 570 0 0 {name=l104 lab=l1b}
C {devices/lab_pin.sym} 580 600 0 0 {name=l105 lab=b0}
C {devices/lab_pin.sym} 620 630 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l107 lab=vss}
C {symbols/pfet.sym} 1000 600 0 0 {name=Ml1ia model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1040 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l108 lab=l1}
C {devices/lab_pin.sym} 980 600 0 0 {name=l109 lab=l1b}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l111 lab=vdd}
C {symbols/nfet.sym} 1400 600 0 0 {name=Ml1ib model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1440 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l112 lab=l1}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l113 lab=l1b}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l115 lab=vss}
C {symbols/pfet.sym} 1800 600 0 0 {name=Ml3a model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1840 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l116 lab=l3b}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l117 lab=b1}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l119 lab=vdd}
C {symbols/pfet.sym} 2200 600 0 0 {name=Ml3b model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 2240 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l120 lab=l3b}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l121 lab=b0}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l123 lab=vdd}
C {symbols/nfet.sym} 2600 600 0 0 {name=Ml3c model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 2640 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 570 0 0 {name=l124 lab=l3b}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l125 lab=b1}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l126 lab=l3x}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l127 lab=vss}
C {symbols/nfet.sym} 3000 600 0 0 {name=Ml3d model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 3040 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l128 lab=l3x}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l129 lab=b0}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l131 lab=vss}
C {symbols/pfet.sym} 200 900 0 0 {name=Ml3ia model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 870 0 0 {name=l132 lab=l3}
C {devices/lab_pin.sym} 180 900 0 0 {name=l133 lab=l3b}
C {devices/lab_pin.sym} 220 930 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 220 900 0 0 {name=l135 lab=vdd}
C {symbols/nfet.sym} 600 900 0 0 {name=Ml3ib model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 640 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 870 0 0 {name=l136 lab=l3}
C {devices/lab_pin.sym} 580 900 0 0 {name=l137 lab=l3b}
C {devices/lab_pin.sym} 620 930 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 620 900 0 0 {name=l139 lab=vss}
C {symbols/pfet.sym} 1000 900 0 0 {name=Ms1a model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1040 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l140 lab=s1x}
C {devices/lab_pin.sym} 980 900 0 0 {name=l141 lab=t4}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l143 lab=vdd}
C {symbols/pfet.sym} 1400 900 0 0 {name=Ms1b model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1440 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l144 lab=on1}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l145 lab=l1}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l146 lab=s1x}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l147 lab=vdd}
C {symbols/nfet.sym} 1800 900 0 0 {name=Ms1c model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1840 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l148 lab=on1}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l149 lab=t4}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l151 lab=vss}
C {symbols/nfet.sym} 2200 900 0 0 {name=Ms1d model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 2240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 870 0 0 {name=l152 lab=on1}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l153 lab=l1}
C {devices/lab_pin.sym} 2220 930 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 2220 900 0 0 {name=l155 lab=vss}
C {symbols/pfet.sym} 2600 900 0 0 {name=Ms1ia model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 2640 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 870 0 0 {name=l156 lab=t1}
C {devices/lab_pin.sym} 2580 900 0 0 {name=l157 lab=on1}
C {devices/lab_pin.sym} 2620 930 0 0 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 2620 900 0 0 {name=l159 lab=vdd}
C {symbols/nfet.sym} 3000 900 0 0 {name=Ms1ib model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 3040 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 870 0 0 {name=l160 lab=t1}
C {devices/lab_pin.sym} 2980 900 0 0 {name=l161 lab=on1}
C {devices/lab_pin.sym} 3020 930 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 3020 900 0 0 {name=l163 lab=vss}
C {symbols/pfet.sym} 200 1200 0 0 {name=Ms5a model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 240 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l164 lab=s5x}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l165 lab=t4}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l167 lab=vdd}
C {symbols/pfet.sym} 600 1200 0 0 {name=Ms5b model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 640 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l168 lab=s5x}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l169 lab=l1}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l171 lab=vdd}
C {symbols/pfet.sym} 1000 1200 0 0 {name=Ms5c model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1040 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l172 lab=on5}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l173 lab=b3}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l174 lab=s5x}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l175 lab=vdd}
C {symbols/nfet.sym} 1400 1200 0 0 {name=Ms5d model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1440 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l176 lab=on5}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l177 lab=b3}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l179 lab=vss}
C {symbols/nfet.sym} 1800 1200 0 0 {name=Ms5e model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1840 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l180 lab=on5}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l181 lab=t4}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l182 lab=s5y}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l183 lab=vss}
C {symbols/nfet.sym} 2200 1200 0 0 {name=Ms5f model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 2240 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 1170 0 0 {name=l184 lab=s5y}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l185 lab=l1}
C {devices/lab_pin.sym} 2220 1230 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l187 lab=vss}
C {symbols/pfet.sym} 2600 1200 0 0 {name=Ms5ia model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 2640 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1170 0 0 {name=l188 lab=t5}
C {devices/lab_pin.sym} 2580 1200 0 0 {name=l189 lab=on5}
C {devices/lab_pin.sym} 2620 1230 0 0 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 2620 1200 0 0 {name=l191 lab=vdd}
C {symbols/nfet.sym} 3000 1200 0 0 {name=Ms5ib model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 3040 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 1170 0 0 {name=l192 lab=t5}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l193 lab=on5}
C {devices/lab_pin.sym} 3020 1230 0 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 3020 1200 0 0 {name=l195 lab=vss}
C {symbols/pfet.sym} 200 1500 0 0 {name=Ms9a model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 240 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l196 lab=s9x}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l197 lab=b3}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l199 lab=vdd}
C {symbols/pfet.sym} 600 1500 0 0 {name=Ms9b model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 640 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l200 lab=s9x}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l201 lab=l1}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l203 lab=vdd}
C {symbols/pfet.sym} 1000 1500 0 0 {name=Ms9c model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1040 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l204 lab=on9}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l205 lab=t12}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l206 lab=s9x}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l207 lab=vdd}
C {symbols/nfet.sym} 1400 1500 0 0 {name=Ms9d model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1440 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l208 lab=on9}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l209 lab=t12}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l211 lab=vss}
C {symbols/nfet.sym} 1800 1500 0 0 {name=Ms9e model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1840 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l212 lab=on9}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l213 lab=b3}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l214 lab=s9y}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l215 lab=vss}
C {symbols/nfet.sym} 2200 1500 0 0 {name=Ms9f model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 2240 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 1470 0 0 {name=l216 lab=s9y}
C {devices/lab_pin.sym} 2180 1500 0 0 {name=l217 lab=l1}
C {devices/lab_pin.sym} 2220 1530 0 0 {name=l218 lab=vss}
C {devices/lab_pin.sym} 2220 1500 0 0 {name=l219 lab=vss}
C {symbols/pfet.sym} 2600 1500 0 0 {name=Ms9ia model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 2640 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1470 0 0 {name=l220 lab=t9}
C {devices/lab_pin.sym} 2580 1500 0 0 {name=l221 lab=on9}
C {devices/lab_pin.sym} 2620 1530 0 0 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 2620 1500 0 0 {name=l223 lab=vdd}
C {symbols/nfet.sym} 3000 1500 0 0 {name=Ms9ib model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 3040 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 1470 0 0 {name=l224 lab=t9}
C {devices/lab_pin.sym} 2980 1500 0 0 {name=l225 lab=on9}
C {devices/lab_pin.sym} 3020 1530 0 0 {name=l226 lab=vss}
C {devices/lab_pin.sym} 3020 1500 0 0 {name=l227 lab=vss}
C {symbols/pfet.sym} 200 1800 0 0 {name=Ms13a model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 240 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l228 lab=on13}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l229 lab=t12}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l231 lab=vdd}
C {symbols/pfet.sym} 600 1800 0 0 {name=Ms13b model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 640 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l232 lab=on13}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l233 lab=l1}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l235 lab=vdd}
C {symbols/nfet.sym} 1000 1800 0 0 {name=Ms13c model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1040 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1770 0 0 {name=l236 lab=on13}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l237 lab=t12}
C {devices/lab_pin.sym} 1020 1830 0 0 {name=l238 lab=s13x}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l239 lab=vss}
C {symbols/nfet.sym} 1400 1800 0 0 {name=Ms13d model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1440 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1770 0 0 {name=l240 lab=s13x}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l241 lab=l1}
C {devices/lab_pin.sym} 1420 1830 0 0 {name=l242 lab=vss}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l243 lab=vss}
C {symbols/pfet.sym} 1800 1800 0 0 {name=Ms13ia model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1840 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1770 0 0 {name=l244 lab=t13}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l245 lab=on13}
C {devices/lab_pin.sym} 1820 1830 0 0 {name=l246 lab=vdd}
C {devices/lab_pin.sym} 1820 1800 0 0 {name=l247 lab=vdd}
C {symbols/nfet.sym} 2200 1800 0 0 {name=Ms13ib model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 2240 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 1770 0 0 {name=l248 lab=t13}
C {devices/lab_pin.sym} 2180 1800 0 0 {name=l249 lab=on13}
C {devices/lab_pin.sym} 2220 1830 0 0 {name=l250 lab=vss}
C {devices/lab_pin.sym} 2220 1800 0 0 {name=l251 lab=vss}
C {symbols/pfet.sym} 2600 1800 0 0 {name=Ms2a model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 2640 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1770 0 0 {name=l252 lab=s2x}
C {devices/lab_pin.sym} 2580 1800 0 0 {name=l253 lab=t4}
C {devices/lab_pin.sym} 2620 1830 0 0 {name=l254 lab=vdd}
C {devices/lab_pin.sym} 2620 1800 0 0 {name=l255 lab=vdd}
C {symbols/pfet.sym} 3000 1800 0 0 {name=Ms2b model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 3040 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 1770 0 0 {name=l256 lab=on2}
C {devices/lab_pin.sym} 2980 1800 0 0 {name=l257 lab=b1}
C {devices/lab_pin.sym} 3020 1830 0 0 {name=l258 lab=s2x}
C {devices/lab_pin.sym} 3020 1800 0 0 {name=l259 lab=vdd}
C {symbols/nfet.sym} 200 2100 0 0 {name=Ms2c model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 240 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2070 0 0 {name=l260 lab=on2}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l261 lab=t4}
C {devices/lab_pin.sym} 220 2130 0 0 {name=l262 lab=vss}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l263 lab=vss}
C {symbols/nfet.sym} 600 2100 0 0 {name=Ms2d model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 640 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l264 lab=on2}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l265 lab=b1}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l266 lab=vss}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l267 lab=vss}
C {symbols/pfet.sym} 1000 2100 0 0 {name=Ms2ia model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1040 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2070 0 0 {name=l268 lab=t2}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l269 lab=on2}
C {devices/lab_pin.sym} 1020 2130 0 0 {name=l270 lab=vdd}
C {devices/lab_pin.sym} 1020 2100 0 0 {name=l271 lab=vdd}
C {symbols/nfet.sym} 1400 2100 0 0 {name=Ms2ib model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1440 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 2070 0 0 {name=l272 lab=t2}
C {devices/lab_pin.sym} 1380 2100 0 0 {name=l273 lab=on2}
C {devices/lab_pin.sym} 1420 2130 0 0 {name=l274 lab=vss}
C {devices/lab_pin.sym} 1420 2100 0 0 {name=l275 lab=vss}
C {symbols/pfet.sym} 1800 2100 0 0 {name=Ms6a model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1840 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2070 0 0 {name=l276 lab=s6x}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l277 lab=t4}
C {devices/lab_pin.sym} 1820 2130 0 0 {name=l278 lab=vdd}
C {devices/lab_pin.sym} 1820 2100 0 0 {name=l279 lab=vdd}
C {symbols/pfet.sym} 2200 2100 0 0 {name=Ms6b model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 2240 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 2070 0 0 {name=l280 lab=s6x}
C {devices/lab_pin.sym} 2180 2100 0 0 {name=l281 lab=b1}
C {devices/lab_pin.sym} 2220 2130 0 0 {name=l282 lab=vdd}
C {devices/lab_pin.sym} 2220 2100 0 0 {name=l283 lab=vdd}
C {symbols/pfet.sym} 2600 2100 0 0 {name=Ms6c model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 2640 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 2070 0 0 {name=l284 lab=on6}
C {devices/lab_pin.sym} 2580 2100 0 0 {name=l285 lab=b3}
C {devices/lab_pin.sym} 2620 2130 0 0 {name=l286 lab=s6x}
C {devices/lab_pin.sym} 2620 2100 0 0 {name=l287 lab=vdd}
C {symbols/nfet.sym} 3000 2100 0 0 {name=Ms6d model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 3040 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 2070 0 0 {name=l288 lab=on6}
C {devices/lab_pin.sym} 2980 2100 0 0 {name=l289 lab=b3}
C {devices/lab_pin.sym} 3020 2130 0 0 {name=l290 lab=vss}
C {devices/lab_pin.sym} 3020 2100 0 0 {name=l291 lab=vss}
C {symbols/nfet.sym} 200 2400 0 0 {name=Ms6e model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 240 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2370 0 0 {name=l292 lab=on6}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l293 lab=t4}
C {devices/lab_pin.sym} 220 2430 0 0 {name=l294 lab=s6y}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l295 lab=vss}
C {symbols/nfet.sym} 600 2400 0 0 {name=Ms6f model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 640 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l296 lab=s6y}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l297 lab=b1}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l298 lab=vss}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l299 lab=vss}
C {symbols/pfet.sym} 1000 2400 0 0 {name=Ms6ia model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1040 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2370 0 0 {name=l300 lab=t6}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l301 lab=on6}
C {devices/lab_pin.sym} 1020 2430 0 0 {name=l302 lab=vdd}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l303 lab=vdd}
C {symbols/nfet.sym} 1400 2400 0 0 {name=Ms6ib model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1440 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 2370 0 0 {name=l304 lab=t6}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l305 lab=on6}
C {devices/lab_pin.sym} 1420 2430 0 0 {name=l306 lab=vss}
C {devices/lab_pin.sym} 1420 2400 0 0 {name=l307 lab=vss}
C {symbols/pfet.sym} 1800 2400 0 0 {name=Ms10a model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1840 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=l308 lab=s10x}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l309 lab=b3}
C {devices/lab_pin.sym} 1820 2430 0 0 {name=l310 lab=vdd}
C {devices/lab_pin.sym} 1820 2400 0 0 {name=l311 lab=vdd}
C {symbols/pfet.sym} 2200 2400 0 0 {name=Ms10b model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 2240 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 2370 0 0 {name=l312 lab=s10x}
C {devices/lab_pin.sym} 2180 2400 0 0 {name=l313 lab=b1}
C {devices/lab_pin.sym} 2220 2430 0 0 {name=l314 lab=vdd}
C {devices/lab_pin.sym} 2220 2400 0 0 {name=l315 lab=vdd}
C {symbols/pfet.sym} 2600 2400 0 0 {name=Ms10c model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 2640 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 2370 0 0 {name=l316 lab=on10}
C {devices/lab_pin.sym} 2580 2400 0 0 {name=l317 lab=t12}
C {devices/lab_pin.sym} 2620 2430 0 0 {name=l318 lab=s10x}
C {devices/lab_pin.sym} 2620 2400 0 0 {name=l319 lab=vdd}
C {symbols/nfet.sym} 3000 2400 0 0 {name=Ms10d model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 3040 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 2370 0 0 {name=l320 lab=on10}
C {devices/lab_pin.sym} 2980 2400 0 0 {name=l321 lab=t12}
C {devices/lab_pin.sym} 3020 2430 0 0 {name=l322 lab=vss}
C {devices/lab_pin.sym} 3020 2400 0 0 {name=l323 lab=vss}
C {symbols/nfet.sym} 200 2700 0 0 {name=Ms10e model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 240 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2670 0 0 {name=l324 lab=on10}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l325 lab=b3}
C {devices/lab_pin.sym} 220 2730 0 0 {name=l326 lab=s10y}
C {devices/lab_pin.sym} 220 2700 0 0 {name=l327 lab=vss}
C {symbols/nfet.sym} 600 2700 0 0 {name=Ms10f model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 640 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2670 0 0 {name=l328 lab=s10y}
C {devices/lab_pin.sym} 580 2700 0 0 {name=l329 lab=b1}
C {devices/lab_pin.sym} 620 2730 0 0 {name=l330 lab=vss}
C {devices/lab_pin.sym} 620 2700 0 0 {name=l331 lab=vss}
C {symbols/pfet.sym} 1000 2700 0 0 {name=Ms10ia model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1040 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2670 0 0 {name=l332 lab=t10}
C {devices/lab_pin.sym} 980 2700 0 0 {name=l333 lab=on10}
C {devices/lab_pin.sym} 1020 2730 0 0 {name=l334 lab=vdd}
C {devices/lab_pin.sym} 1020 2700 0 0 {name=l335 lab=vdd}
C {symbols/nfet.sym} 1400 2700 0 0 {name=Ms10ib model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1440 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 2670 0 0 {name=l336 lab=t10}
C {devices/lab_pin.sym} 1380 2700 0 0 {name=l337 lab=on10}
C {devices/lab_pin.sym} 1420 2730 0 0 {name=l338 lab=vss}
C {devices/lab_pin.sym} 1420 2700 0 0 {name=l339 lab=vss}
C {symbols/pfet.sym} 1800 2700 0 0 {name=Ms14a model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1840 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2670 0 0 {name=l340 lab=on14}
C {devices/lab_pin.sym} 1780 2700 0 0 {name=l341 lab=t12}
C {devices/lab_pin.sym} 1820 2730 0 0 {name=l342 lab=vdd}
C {devices/lab_pin.sym} 1820 2700 0 0 {name=l343 lab=vdd}
C {symbols/pfet.sym} 2200 2700 0 0 {name=Ms14b model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 2240 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 2670 0 0 {name=l344 lab=on14}
C {devices/lab_pin.sym} 2180 2700 0 0 {name=l345 lab=b1}
C {devices/lab_pin.sym} 2220 2730 0 0 {name=l346 lab=vdd}
C {devices/lab_pin.sym} 2220 2700 0 0 {name=l347 lab=vdd}
C {symbols/nfet.sym} 2600 2700 0 0 {name=Ms14c model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 2640 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 2670 0 0 {name=l348 lab=on14}
C {devices/lab_pin.sym} 2580 2700 0 0 {name=l349 lab=t12}
C {devices/lab_pin.sym} 2620 2730 0 0 {name=l350 lab=s14x}
C {devices/lab_pin.sym} 2620 2700 0 0 {name=l351 lab=vss}
C {symbols/nfet.sym} 3000 2700 0 0 {name=Ms14d model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 3040 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 2670 0 0 {name=l352 lab=s14x}
C {devices/lab_pin.sym} 2980 2700 0 0 {name=l353 lab=b1}
C {devices/lab_pin.sym} 3020 2730 0 0 {name=l354 lab=vss}
C {devices/lab_pin.sym} 3020 2700 0 0 {name=l355 lab=vss}
C {symbols/pfet.sym} 200 3000 0 0 {name=Ms14ia model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 240 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2970 0 0 {name=l356 lab=t14}
C {devices/lab_pin.sym} 180 3000 0 0 {name=l357 lab=on14}
C {devices/lab_pin.sym} 220 3030 0 0 {name=l358 lab=vdd}
C {devices/lab_pin.sym} 220 3000 0 0 {name=l359 lab=vdd}
C {symbols/nfet.sym} 600 3000 0 0 {name=Ms14ib model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 640 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2970 0 0 {name=l360 lab=t14}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l361 lab=on14}
C {devices/lab_pin.sym} 620 3030 0 0 {name=l362 lab=vss}
C {devices/lab_pin.sym} 620 3000 0 0 {name=l363 lab=vss}
C {symbols/pfet.sym} 1000 3000 0 0 {name=Ms3a model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1040 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2970 0 0 {name=l364 lab=s3x}
C {devices/lab_pin.sym} 980 3000 0 0 {name=l365 lab=t4}
C {devices/lab_pin.sym} 1020 3030 0 0 {name=l366 lab=vdd}
C {devices/lab_pin.sym} 1020 3000 0 0 {name=l367 lab=vdd}
C {symbols/pfet.sym} 1400 3000 0 0 {name=Ms3b model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1440 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 2970 0 0 {name=l368 lab=on3}
C {devices/lab_pin.sym} 1380 3000 0 0 {name=l369 lab=l3}
C {devices/lab_pin.sym} 1420 3030 0 0 {name=l370 lab=s3x}
C {devices/lab_pin.sym} 1420 3000 0 0 {name=l371 lab=vdd}
C {symbols/nfet.sym} 1800 3000 0 0 {name=Ms3c model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1840 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2970 0 0 {name=l372 lab=on3}
C {devices/lab_pin.sym} 1780 3000 0 0 {name=l373 lab=t4}
C {devices/lab_pin.sym} 1820 3030 0 0 {name=l374 lab=vss}
C {devices/lab_pin.sym} 1820 3000 0 0 {name=l375 lab=vss}
C {symbols/nfet.sym} 2200 3000 0 0 {name=Ms3d model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 2240 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 2970 0 0 {name=l376 lab=on3}
C {devices/lab_pin.sym} 2180 3000 0 0 {name=l377 lab=l3}
C {devices/lab_pin.sym} 2220 3030 0 0 {name=l378 lab=vss}
C {devices/lab_pin.sym} 2220 3000 0 0 {name=l379 lab=vss}
C {symbols/pfet.sym} 2600 3000 0 0 {name=Ms3ia model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 2640 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 2970 0 0 {name=l380 lab=t3}
C {devices/lab_pin.sym} 2580 3000 0 0 {name=l381 lab=on3}
C {devices/lab_pin.sym} 2620 3030 0 0 {name=l382 lab=vdd}
C {devices/lab_pin.sym} 2620 3000 0 0 {name=l383 lab=vdd}
C {symbols/nfet.sym} 3000 3000 0 0 {name=Ms3ib model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 3040 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 2970 0 0 {name=l384 lab=t3}
C {devices/lab_pin.sym} 2980 3000 0 0 {name=l385 lab=on3}
C {devices/lab_pin.sym} 3020 3030 0 0 {name=l386 lab=vss}
C {devices/lab_pin.sym} 3020 3000 0 0 {name=l387 lab=vss}
C {symbols/pfet.sym} 200 3300 0 0 {name=Ms7a model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 240 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 3270 0 0 {name=l388 lab=s7x}
C {devices/lab_pin.sym} 180 3300 0 0 {name=l389 lab=t4}
C {devices/lab_pin.sym} 220 3330 0 0 {name=l390 lab=vdd}
C {devices/lab_pin.sym} 220 3300 0 0 {name=l391 lab=vdd}
C {symbols/pfet.sym} 600 3300 0 0 {name=Ms7b model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 640 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 3270 0 0 {name=l392 lab=s7x}
C {devices/lab_pin.sym} 580 3300 0 0 {name=l393 lab=l3}
C {devices/lab_pin.sym} 620 3330 0 0 {name=l394 lab=vdd}
C {devices/lab_pin.sym} 620 3300 0 0 {name=l395 lab=vdd}
C {symbols/pfet.sym} 1000 3300 0 0 {name=Ms7c model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1040 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 3270 0 0 {name=l396 lab=on7}
C {devices/lab_pin.sym} 980 3300 0 0 {name=l397 lab=b3}
C {devices/lab_pin.sym} 1020 3330 0 0 {name=l398 lab=s7x}
C {devices/lab_pin.sym} 1020 3300 0 0 {name=l399 lab=vdd}
C {symbols/nfet.sym} 1400 3300 0 0 {name=Ms7d model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1440 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 3270 0 0 {name=l400 lab=on7}
C {devices/lab_pin.sym} 1380 3300 0 0 {name=l401 lab=b3}
C {devices/lab_pin.sym} 1420 3330 0 0 {name=l402 lab=vss}
C {devices/lab_pin.sym} 1420 3300 0 0 {name=l403 lab=vss}
C {symbols/nfet.sym} 1800 3300 0 0 {name=Ms7e model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1840 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 3270 0 0 {name=l404 lab=on7}
C {devices/lab_pin.sym} 1780 3300 0 0 {name=l405 lab=t4}
C {devices/lab_pin.sym} 1820 3330 0 0 {name=l406 lab=s7y}
C {devices/lab_pin.sym} 1820 3300 0 0 {name=l407 lab=vss}
C {symbols/nfet.sym} 2200 3300 0 0 {name=Ms7f model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 2240 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 3270 0 0 {name=l408 lab=s7y}
C {devices/lab_pin.sym} 2180 3300 0 0 {name=l409 lab=l3}
C {devices/lab_pin.sym} 2220 3330 0 0 {name=l410 lab=vss}
C {devices/lab_pin.sym} 2220 3300 0 0 {name=l411 lab=vss}
C {symbols/pfet.sym} 2600 3300 0 0 {name=Ms7ia model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 2640 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 3270 0 0 {name=l412 lab=t7}
C {devices/lab_pin.sym} 2580 3300 0 0 {name=l413 lab=on7}
C {devices/lab_pin.sym} 2620 3330 0 0 {name=l414 lab=vdd}
C {devices/lab_pin.sym} 2620 3300 0 0 {name=l415 lab=vdd}
C {symbols/nfet.sym} 3000 3300 0 0 {name=Ms7ib model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 3040 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 3270 0 0 {name=l416 lab=t7}
C {devices/lab_pin.sym} 2980 3300 0 0 {name=l417 lab=on7}
C {devices/lab_pin.sym} 3020 3330 0 0 {name=l418 lab=vss}
C {devices/lab_pin.sym} 3020 3300 0 0 {name=l419 lab=vss}
C {symbols/pfet.sym} 200 3600 0 0 {name=Ms11a model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 240 3540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 3570 0 0 {name=l420 lab=s11x}
C {devices/lab_pin.sym} 180 3600 0 0 {name=l421 lab=b3}
C {devices/lab_pin.sym} 220 3630 0 0 {name=l422 lab=vdd}
C {devices/lab_pin.sym} 220 3600 0 0 {name=l423 lab=vdd}
C {symbols/pfet.sym} 600 3600 0 0 {name=Ms11b model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 640 3540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 3570 0 0 {name=l424 lab=s11x}
C {devices/lab_pin.sym} 580 3600 0 0 {name=l425 lab=l3}
C {devices/lab_pin.sym} 620 3630 0 0 {name=l426 lab=vdd}
C {devices/lab_pin.sym} 620 3600 0 0 {name=l427 lab=vdd}
C {symbols/pfet.sym} 1000 3600 0 0 {name=Ms11c model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1040 3540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 3570 0 0 {name=l428 lab=on11}
C {devices/lab_pin.sym} 980 3600 0 0 {name=l429 lab=t12}
C {devices/lab_pin.sym} 1020 3630 0 0 {name=l430 lab=s11x}
C {devices/lab_pin.sym} 1020 3600 0 0 {name=l431 lab=vdd}
C {symbols/nfet.sym} 1400 3600 0 0 {name=Ms11d model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1440 3540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 3570 0 0 {name=l432 lab=on11}
C {devices/lab_pin.sym} 1380 3600 0 0 {name=l433 lab=t12}
C {devices/lab_pin.sym} 1420 3630 0 0 {name=l434 lab=vss}
C {devices/lab_pin.sym} 1420 3600 0 0 {name=l435 lab=vss}
C {symbols/nfet.sym} 1800 3600 0 0 {name=Ms11e model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1840 3540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 3570 0 0 {name=l436 lab=on11}
C {devices/lab_pin.sym} 1780 3600 0 0 {name=l437 lab=b3}
C {devices/lab_pin.sym} 1820 3630 0 0 {name=l438 lab=s11y}
C {devices/lab_pin.sym} 1820 3600 0 0 {name=l439 lab=vss}
C {symbols/nfet.sym} 2200 3600 0 0 {name=Ms11f model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 2240 3540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 3570 0 0 {name=l440 lab=s11y}
C {devices/lab_pin.sym} 2180 3600 0 0 {name=l441 lab=l3}
C {devices/lab_pin.sym} 2220 3630 0 0 {name=l442 lab=vss}
C {devices/lab_pin.sym} 2220 3600 0 0 {name=l443 lab=vss}
C {symbols/pfet.sym} 2600 3600 0 0 {name=Ms11ia model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 2640 3540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 3570 0 0 {name=l444 lab=t11}
C {devices/lab_pin.sym} 2580 3600 0 0 {name=l445 lab=on11}
C {devices/lab_pin.sym} 2620 3630 0 0 {name=l446 lab=vdd}
C {devices/lab_pin.sym} 2620 3600 0 0 {name=l447 lab=vdd}
C {symbols/nfet.sym} 3000 3600 0 0 {name=Ms11ib model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 3040 3540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 3570 0 0 {name=l448 lab=t11}
C {devices/lab_pin.sym} 2980 3600 0 0 {name=l449 lab=on11}
C {devices/lab_pin.sym} 3020 3630 0 0 {name=l450 lab=vss}
C {devices/lab_pin.sym} 3020 3600 0 0 {name=l451 lab=vss}
C {symbols/pfet.sym} 200 3900 0 0 {name=Ms15a model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 240 3840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 3870 0 0 {name=l452 lab=on15}
C {devices/lab_pin.sym} 180 3900 0 0 {name=l453 lab=t12}
C {devices/lab_pin.sym} 220 3930 0 0 {name=l454 lab=vdd}
C {devices/lab_pin.sym} 220 3900 0 0 {name=l455 lab=vdd}
C {symbols/pfet.sym} 600 3900 0 0 {name=Ms15b model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 640 3840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 3870 0 0 {name=l456 lab=on15}
C {devices/lab_pin.sym} 580 3900 0 0 {name=l457 lab=l3}
C {devices/lab_pin.sym} 620 3930 0 0 {name=l458 lab=vdd}
C {devices/lab_pin.sym} 620 3900 0 0 {name=l459 lab=vdd}
C {symbols/nfet.sym} 1000 3900 0 0 {name=Ms15c model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1040 3840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 3870 0 0 {name=l460 lab=on15}
C {devices/lab_pin.sym} 980 3900 0 0 {name=l461 lab=t12}
C {devices/lab_pin.sym} 1020 3930 0 0 {name=l462 lab=s15x}
C {devices/lab_pin.sym} 1020 3900 0 0 {name=l463 lab=vss}
C {symbols/nfet.sym} 1400 3900 0 0 {name=Ms15d model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 1440 3840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 3870 0 0 {name=l464 lab=s15x}
C {devices/lab_pin.sym} 1380 3900 0 0 {name=l465 lab=l3}
C {devices/lab_pin.sym} 1420 3930 0 0 {name=l466 lab=vss}
C {devices/lab_pin.sym} 1420 3900 0 0 {name=l467 lab=vss}
C {symbols/pfet.sym} 1800 3900 0 0 {name=Ms15ia model=pmos_lvt l=20n nfin=1}
T {1 fin: static line} 1840 3840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 3870 0 0 {name=l468 lab=t15}
C {devices/lab_pin.sym} 1780 3900 0 0 {name=l469 lab=on15}
C {devices/lab_pin.sym} 1820 3930 0 0 {name=l470 lab=vdd}
C {devices/lab_pin.sym} 1820 3900 0 0 {name=l471 lab=vdd}
C {symbols/nfet.sym} 2200 3900 0 0 {name=Ms15ib model=nmos_lvt l=20n nfin=1}
T {1 fin: static line} 2240 3840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 3870 0 0 {name=l472 lab=t15}
C {devices/lab_pin.sym} 2180 3900 0 0 {name=l473 lab=on15}
C {devices/lab_pin.sym} 2220 3930 0 0 {name=l474 lab=vss}
C {devices/lab_pin.sym} 2220 3900 0 0 {name=l475 lab=vss}
