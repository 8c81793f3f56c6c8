v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=n}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=on1}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=on2}
C {devices/ipin.sym} -300 -280 0 0 {name=p5 lab=on3}
C {devices/ipin.sym} -300 -250 0 0 {name=p6 lab=on4}
C {devices/ipin.sym} -300 -220 0 0 {name=p7 lab=on5}
C {devices/ipin.sym} -300 -190 0 0 {name=p8 lab=on6}
C {devices/ipin.sym} -300 -160 0 0 {name=p9 lab=on7}
C {devices/ipin.sym} -300 -130 0 0 {name=p10 lab=on8}
C {devices/ipin.sym} -300 -100 0 0 {name=p11 lab=on9}
C {devices/ipin.sym} -300 -70 0 0 {name=p12 lab=on10}
C {devices/ipin.sym} -300 -40 0 0 {name=p13 lab=on11}
C {devices/ipin.sym} -300 -10 0 0 {name=p14 lab=on12}
C {devices/ipin.sym} -300 20 0 0 {name=p15 lab=on13}
C {devices/ipin.sym} -300 50 0 0 {name=p16 lab=on14}
C {devices/ipin.sym} -300 80 0 0 {name=p17 lab=on15}
C {devices/ipin.sym} -300 110 0 0 {name=p18 lab=t1}
C {devices/ipin.sym} -300 140 0 0 {name=p19 lab=t2}
C {devices/ipin.sym} -300 170 0 0 {name=p20 lab=t3}
C {devices/ipin.sym} -300 200 0 0 {name=p21 lab=t4}
C {devices/ipin.sym} -300 230 0 0 {name=p22 lab=t5}
C {devices/ipin.sym} -300 260 0 0 {name=p23 lab=t6}
C {devices/ipin.sym} -300 290 0 0 {name=p24 lab=t7}
C {devices/ipin.sym} -300 320 0 0 {name=p25 lab=t8}
C {devices/ipin.sym} -300 350 0 0 {name=p26 lab=t9}
C {devices/ipin.sym} -300 380 0 0 {name=p27 lab=t10}
C {devices/ipin.sym} -300 410 0 0 {name=p28 lab=t11}
C {devices/ipin.sym} -300 440 0 0 {name=p29 lab=t12}
C {devices/ipin.sym} -300 470 0 0 {name=p30 lab=t13}
C {devices/ipin.sym} -300 500 0 0 {name=p31 lab=t14}
C {devices/ipin.sym} -300 530 0 0 {name=p32 lab=t15}
C {devices/iopin.sym} -300 560 0 0 {name=p33 lab=vdd}
C {devices/iopin.sym} -300 590 0 0 {name=p34 lab=vss}
C {devices/capa.sym} 200 0 0 0 {name=Cfix value=12.66f m=1}
T {12.66 fF across the pair: sets the top band} 230 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l35 lab=p}
C {devices/lab_pin.sym} 200 30 0 0 {name=l36 lab=n}
C {devices/capa.sym} 600 0 0 0 {name=C1p value=34.46f m=1}
T {34.46 fF: the 12.4% step from band 1 down to band 0} 630 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l37 lab=p}
C {devices/lab_pin.sym} 600 30 0 0 {name=l38 lab=ap1}
C {devices/capa.sym} 1000 0 0 0 {name=C1n value=34.46f m=1}
T {segment 1: matched to C1p} 1030 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l39 lab=n}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l40 lab=an1}
C {symbols/nfet.sym} 1400 0 0 0 {name=M1 model=nmos_lvt l=20n nfin=8}
T {8 fins: on resistance times C1p under a tenth of the period where it is on} 1440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l41 lab=ap1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l42 lab=on1}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l43 lab=an1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l44 lab=vss}
C {devices/res.sym} 1800 0 0 0 {name=R1p value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 1830 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l45 lab=ap1}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l46 lab=t1}
C {devices/res.sym} 2200 0 0 0 {name=R1n value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 2230 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l47 lab=an1}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l48 lab=t1}
C {devices/capa.sym} 2600 0 0 0 {name=C2p value=30.76f m=1}
T {30.76 fF: the 12.4% step from band 2 down to band 1} 2630 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l49 lab=p}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l50 lab=ap2}
C {devices/capa.sym} 3000 0 0 0 {name=C2n value=30.76f m=1}
T {segment 2: matched to C2p} 3030 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l51 lab=n}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l52 lab=an2}
C {symbols/nfet.sym} 200 300 0 0 {name=M2 model=nmos_lvt l=20n nfin=8}
T {8 fins: on resistance times C2p under a tenth of the period where it is on} 240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 270 0 0 {name=l53 lab=ap2}
C {devices/lab_pin.sym} 180 300 0 0 {name=l54 lab=on2}
C {devices/lab_pin.sym} 220 330 0 0 {name=l55 lab=an2}
C {devices/lab_pin.sym} 220 300 0 0 {name=l56 lab=vss}
C {devices/res.sym} 600 300 0 0 {name=R2p value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 630 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 270 0 0 {name=l57 lab=ap2}
C {devices/lab_pin.sym} 600 330 0 0 {name=l58 lab=t2}
C {devices/res.sym} 1000 300 0 0 {name=R2n value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 1030 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l59 lab=an2}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l60 lab=t2}
C {devices/capa.sym} 1400 300 0 0 {name=C3p value=27.5f m=1}
T {27.5 fF: the 12.4% step from band 3 down to band 2} 1430 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l61 lab=p}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l62 lab=ap3}
C {devices/capa.sym} 1800 300 0 0 {name=C3n value=27.5f m=1}
T {segment 3: matched to C3p} 1830 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l63 lab=n}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l64 lab=an3}
C {symbols/nfet.sym} 2200 300 0 0 {name=M3 model=nmos_lvt l=20n nfin=8}
T {8 fins: on resistance times C3p under a tenth of the period where it is on} 2240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l65 lab=ap3}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l66 lab=on3}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l67 lab=an3}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l68 lab=vss}
C {devices/res.sym} 2600 300 0 0 {name=R3p value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 2630 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 270 0 0 {name=l69 lab=ap3}
C {devices/lab_pin.sym} 2600 330 0 0 {name=l70 lab=t3}
C {devices/res.sym} 3000 300 0 0 {name=R3n value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 3030 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 270 0 0 {name=l71 lab=an3}
C {devices/lab_pin.sym} 3000 330 0 0 {name=l72 lab=t3}
C {devices/capa.sym} 200 600 0 0 {name=C4p value=24.6f m=1}
T {24.6 fF: the 12.4% step from band 4 down to band 3} 230 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 570 0 0 {name=l73 lab=p}
C {devices/lab_pin.sym} 200 630 0 0 {name=l74 lab=ap4}
C {devices/capa.sym} 600 600 0 0 {name=C4n value=24.6f m=1}
T {segment 4: matched to C4p} 630 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 570 0 0 {name=l75 lab=n}
C {devices/lab_pin.sym} 600 630 0 0 {name=l76 lab=an4}
C {symbols/nfet.sym} 1000 600 0 0 {name=M4 model=nmos_lvt l=20n nfin=8}
T {8 fins: on resistance times C4p under a tenth of the period where it is on} 1040 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l77 lab=ap4}
C {devices/lab_pin.sym} 980 600 0 0 {name=l78 lab=on4}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l79 lab=an4}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l80 lab=vss}
C {devices/res.sym} 1400 600 0 0 {name=R4p value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 1430 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l81 lab=ap4}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l82 lab=t4}
C {devices/res.sym} 1800 600 0 0 {name=R4n value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 1830 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l83 lab=an4}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l84 lab=t4}
C {devices/capa.sym} 2200 600 0 0 {name=C5p value=22f m=1}
T {22 fF: the 12.4% step from band 5 down to band 4} 2230 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 570 0 0 {name=l85 lab=p}
C {devices/lab_pin.sym} 2200 630 0 0 {name=l86 lab=ap5}
C {devices/capa.sym} 2600 600 0 0 {name=C5n value=22f m=1}
T {segment 5: matched to C5p} 2630 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 570 0 0 {name=l87 lab=n}
C {devices/lab_pin.sym} 2600 630 0 0 {name=l88 lab=an5}
C {symbols/nfet.sym} 3000 600 0 0 {name=M5 model=nmos_lvt l=20n nfin=8}
T {8 fins: on resistance times C5p under a tenth of the period where it is on} 3040 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l89 lab=ap5}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l90 lab=on5}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l91 lab=an5}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l92 lab=vss}
C {devices/res.sym} 200 900 0 0 {name=R5p value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 230 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 870 0 0 {name=l93 lab=ap5}
C {devices/lab_pin.sym} 200 930 0 0 {name=l94 lab=t5}
C {devices/res.sym} 600 900 0 0 {name=R5n value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 630 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 870 0 0 {name=l95 lab=an5}
C {devices/lab_pin.sym} 600 930 0 0 {name=l96 lab=t5}
C {devices/capa.sym} 1000 900 0 0 {name=C6p value=19.7f m=1}
T {19.7 fF: the 12.4% step from band 6 down to band 5} 1030 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l97 lab=p}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l98 lab=ap6}
C {devices/capa.sym} 1400 900 0 0 {name=C6n value=19.7f m=1}
T {segment 6: matched to C6p} 1430 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 870 0 0 {name=l99 lab=n}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l100 lab=an6}
C {symbols/nfet.sym} 1800 900 0 0 {name=M6 model=nmos_lvt l=20n nfin=8}
T {8 fins: on resistance times C6p under a tenth of the period where it is on} 1840 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l101 lab=ap6}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l102 lab=on6}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l103 lab=an6}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l104 lab=vss}
C {devices/res.sym} 2200 900 0 0 {name=R6p value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 2230 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 870 0 0 {name=l105 lab=ap6}
C {devices/lab_pin.sym} 2200 930 0 0 {name=l106 lab=t6}
C {devices/res.sym} 2600 900 0 0 {name=R6n value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 2630 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 870 0 0 {name=l107 lab=an6}
C {devices/lab_pin.sym} 2600 930 0 0 {name=l108 lab=t6}
C {devices/capa.sym} 3000 900 0 0 {name=C7p value=17.62f m=1}
T {17.62 fF: the 12.4% step from band 7 down to band 6} 3030 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 870 0 0 {name=l109 lab=p}
C {devices/lab_pin.sym} 3000 930 0 0 {name=l110 lab=ap7}
C {devices/capa.sym} 200 1200 0 0 {name=C7n value=17.62f m=1}
T {segment 7: matched to C7p} 230 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l111 lab=n}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l112 lab=an7}
C {symbols/nfet.sym} 600 1200 0 0 {name=M7 model=nmos_lvt l=20n nfin=8}
T {8 fins: on resistance times C7p under a tenth of the period where it is on} 640 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l113 lab=ap7}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l114 lab=on7}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l115 lab=an7}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l116 lab=vss}
C {devices/res.sym} 1000 1200 0 0 {name=R7p value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 1030 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l117 lab=ap7}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l118 lab=t7}
C {devices/res.sym} 1400 1200 0 0 {name=R7n value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 1430 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l119 lab=an7}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l120 lab=t7}
C {devices/capa.sym} 1800 1200 0 0 {name=C8p value=15.8f m=1}
T {15.8 fF: the 12.4% step from band 8 down to band 7} 1830 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l121 lab=p}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=l122 lab=ap8}
C {devices/capa.sym} 2200 1200 0 0 {name=C8n value=15.8f m=1}
T {segment 8: matched to C8p} 2230 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 1170 0 0 {name=l123 lab=n}
C {devices/lab_pin.sym} 2200 1230 0 0 {name=l124 lab=an8}
C {symbols/nfet.sym} 2600 1200 0 0 {name=M8 model=nmos_lvt l=20n nfin=8}
T {8 fins: on resistance times C8p under a tenth of the period where it is on} 2640 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1170 0 0 {name=l125 lab=ap8}
C {devices/lab_pin.sym} 2580 1200 0 0 {name=l126 lab=on8}
C {devices/lab_pin.sym} 2620 1230 0 0 {name=l127 lab=an8}
C {devices/lab_pin.sym} 2620 1200 0 0 {name=l128 lab=vss}
C {devices/res.sym} 3000 1200 0 0 {name=R8p value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 3030 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 1170 0 0 {name=l129 lab=ap8}
C {devices/lab_pin.sym} 3000 1230 0 0 {name=l130 lab=t8}
C {devices/res.sym} 200 1500 0 0 {name=R8n value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 230 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l131 lab=an8}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l132 lab=t8}
C {devices/capa.sym} 600 1500 0 0 {name=C9p value=14.16f m=1}
T {14.16 fF: the 12.4% step from band 9 down to band 8} 630 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l133 lab=p}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l134 lab=ap9}
C {devices/capa.sym} 1000 1500 0 0 {name=C9n value=14.16f m=1}
T {segment 9: matched to C9p} 1030 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l135 lab=n}
C {devices/lab_pin.sym} 1000 1530 0 0 {name=l136 lab=an9}
C {symbols/nfet.sym} 1400 1500 0 0 {name=M9 model=nmos_lvt l=20n nfin=8}
T {8 fins: on resistance times C9p under a tenth of the period where it is on} 1440 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l137 lab=ap9}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l138 lab=on9}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l139 lab=an9}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l140 lab=vss}
C {devices/res.sym} 1800 1500 0 0 {name=R9p value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 1830 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 1470 0 0 {name=l141 lab=ap9}
C {devices/lab_pin.sym} 1800 1530 0 0 {name=l142 lab=t9}
C {devices/res.sym} 2200 1500 0 0 {name=R9n value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 2230 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 1470 0 0 {name=l143 lab=an9}
C {devices/lab_pin.sym} 2200 1530 0 0 {name=l144 lab=t9}
C {devices/capa.sym} 2600 1500 0 0 {name=C10p value=12.72f m=1}
T {12.72 fF: the 12.4% step from band 10 down to band 9} 2630 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 1470 0 0 {name=l145 lab=p}
C {devices/lab_pin.sym} 2600 1530 0 0 {name=l146 lab=ap10}
C {devices/capa.sym} 3000 1500 0 0 {name=C10n value=12.72f m=1}
T {segment 10: matched to C10p} 3030 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 1470 0 0 {name=l147 lab=n}
C {devices/lab_pin.sym} 3000 1530 0 0 {name=l148 lab=an10}
C {symbols/nfet.sym} 200 1800 0 0 {name=M10 model=nmos_lvt l=20n nfin=8}
T {8 fins: on resistance times C10p under a tenth of the period where it is on} 240 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l149 lab=ap10}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l150 lab=on10}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l151 lab=an10}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l152 lab=vss}
C {devices/res.sym} 600 1800 0 0 {name=R10p value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 630 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l153 lab=ap10}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l154 lab=t10}
C {devices/res.sym} 1000 1800 0 0 {name=R10n value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 1030 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 1770 0 0 {name=l155 lab=an10}
C {devices/lab_pin.sym} 1000 1830 0 0 {name=l156 lab=t10}
C {devices/capa.sym} 1400 1800 0 0 {name=C11p value=11.44f m=1}
T {11.44 fF: the 12.4% step from band 11 down to band 10} 1430 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1770 0 0 {name=l157 lab=p}
C {devices/lab_pin.sym} 1400 1830 0 0 {name=l158 lab=ap11}
C {devices/capa.sym} 1800 1800 0 0 {name=C11n value=11.44f m=1}
T {segment 11: matched to C11p} 1830 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 1770 0 0 {name=l159 lab=n}
C {devices/lab_pin.sym} 1800 1830 0 0 {name=l160 lab=an11}
C {symbols/nfet.sym} 2200 1800 0 0 {name=M11 model=nmos_lvt l=20n nfin=8}
T {8 fins: on resistance times C11p under a tenth of the period where it is on} 2240 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 1770 0 0 {name=l161 lab=ap11}
C {devices/lab_pin.sym} 2180 1800 0 0 {name=l162 lab=on11}
C {devices/lab_pin.sym} 2220 1830 0 0 {name=l163 lab=an11}
C {devices/lab_pin.sym} 2220 1800 0 0 {name=l164 lab=vss}
C {devices/res.sym} 2600 1800 0 0 {name=R11p value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 2630 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 1770 0 0 {name=l165 lab=ap11}
C {devices/lab_pin.sym} 2600 1830 0 0 {name=l166 lab=t11}
C {devices/res.sym} 3000 1800 0 0 {name=R11n value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 3030 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 1770 0 0 {name=l167 lab=an11}
C {devices/lab_pin.sym} 3000 1830 0 0 {name=l168 lab=t11}
C {devices/capa.sym} 200 2100 0 0 {name=C12p value=10.28f m=1}
T {10.28 fF: the 12.4% step from band 12 down to band 11} 230 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 2070 0 0 {name=l169 lab=p}
C {devices/lab_pin.sym} 200 2130 0 0 {name=l170 lab=ap12}
C {devices/capa.sym} 600 2100 0 0 {name=C12n value=10.28f m=1}
T {segment 12: matched to C12p} 630 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 2070 0 0 {name=l171 lab=n}
C {devices/lab_pin.sym} 600 2130 0 0 {name=l172 lab=an12}
C {symbols/nfet.sym} 1000 2100 0 0 {name=M12 model=nmos_lvt l=20n nfin=8}
T {8 fins: on resistance times C12p under a tenth of the period where it is on} 1040 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2070 0 0 {name=l173 lab=ap12}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l174 lab=on12}
C {devices/lab_pin.sym} 1020 2130 0 0 {name=l175 lab=an12}
C {devices/lab_pin.sym} 1020 2100 0 0 {name=l176 lab=vss}
C {devices/res.sym} 1400 2100 0 0 {name=R12p value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 1430 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 2070 0 0 {name=l177 lab=ap12}
C {devices/lab_pin.sym} 1400 2130 0 0 {name=l178 lab=t12}
C {devices/res.sym} 1800 2100 0 0 {name=R12n value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 1830 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 2070 0 0 {name=l179 lab=an12}
C {devices/lab_pin.sym} 1800 2130 0 0 {name=l180 lab=t12}
C {devices/capa.sym} 2200 2100 0 0 {name=C13p value=9.24f m=1}
T {9.24 fF: the 12.4% step from band 13 down to band 12} 2230 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 2070 0 0 {name=l181 lab=p}
C {devices/lab_pin.sym} 2200 2130 0 0 {name=l182 lab=ap13}
C {devices/capa.sym} 2600 2100 0 0 {name=C13n value=9.24f m=1}
T {segment 13: matched to C13p} 2630 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 2070 0 0 {name=l183 lab=n}
C {devices/lab_pin.sym} 2600 2130 0 0 {name=l184 lab=an13}
C {symbols/nfet.sym} 3000 2100 0 0 {name=M13 model=nmos_lvt l=20n nfin=8}
T {8 fins: on resistance times C13p under a tenth of the period where it is on} 3040 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 2070 0 0 {name=l185 lab=ap13}
C {devices/lab_pin.sym} 2980 2100 0 0 {name=l186 lab=on13}
C {devices/lab_pin.sym} 3020 2130 0 0 {name=l187 lab=an13}
C {devices/lab_pin.sym} 3020 2100 0 0 {name=l188 lab=vss}
C {devices/res.sym} 200 2400 0 0 {name=R13p value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 230 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 2370 0 0 {name=l189 lab=ap13}
C {devices/lab_pin.sym} 200 2430 0 0 {name=l190 lab=t13}
C {devices/res.sym} 600 2400 0 0 {name=R13n value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 630 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l191 lab=an13}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l192 lab=t13}
C {devices/capa.sym} 1000 2400 0 0 {name=C14p value=8.32f m=1}
T {8.32 fF: the 12.4% step from band 14 down to band 13} 1030 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 2370 0 0 {name=l193 lab=p}
C {devices/lab_pin.sym} 1000 2430 0 0 {name=l194 lab=ap14}
C {devices/capa.sym} 1400 2400 0 0 {name=C14n value=8.32f m=1}
T {segment 14: matched to C14p} 1430 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 2370 0 0 {name=l195 lab=n}
C {devices/lab_pin.sym} 1400 2430 0 0 {name=l196 lab=an14}
C {symbols/nfet.sym} 1800 2400 0 0 {name=M14 model=nmos_lvt l=20n nfin=8}
T {8 fins: on resistance times C14p under a tenth of the period where it is on} 1840 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=l197 lab=ap14}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l198 lab=on14}
C {devices/lab_pin.sym} 1820 2430 0 0 {name=l199 lab=an14}
C {devices/lab_pin.sym} 1820 2400 0 0 {name=l200 lab=vss}
C {devices/res.sym} 2200 2400 0 0 {name=R14p value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 2230 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 2370 0 0 {name=l201 lab=ap14}
C {devices/lab_pin.sym} 2200 2430 0 0 {name=l202 lab=t14}
C {devices/res.sym} 2600 2400 0 0 {name=R14n value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 2630 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 2370 0 0 {name=l203 lab=an14}
C {devices/lab_pin.sym} 2600 2430 0 0 {name=l204 lab=t14}
C {devices/capa.sym} 3000 2400 0 0 {name=C15p value=7.5f m=1}
T {7.5 fF: the 12.4% step from band 15 down to band 14} 3030 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 2370 0 0 {name=l205 lab=p}
C {devices/lab_pin.sym} 3000 2430 0 0 {name=l206 lab=ap15}
C {devices/capa.sym} 200 2700 0 0 {name=C15n value=7.5f m=1}
T {segment 15: matched to C15p} 230 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 2670 0 0 {name=l207 lab=n}
C {devices/lab_pin.sym} 200 2730 0 0 {name=l208 lab=an15}
C {symbols/nfet.sym} 600 2700 0 0 {name=M15 model=nmos_lvt l=20n nfin=8}
T {8 fins: on resistance times C15p under a tenth of the period where it is on} 640 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2670 0 0 {name=l209 lab=ap15}
C {devices/lab_pin.sym} 580 2700 0 0 {name=l210 lab=on15}
C {devices/lab_pin.sym} 620 2730 0 0 {name=l211 lab=an15}
C {devices/lab_pin.sym} 620 2700 0 0 {name=l212 lab=vss}
C {devices/res.sym} 1000 2700 0 0 {name=R15p value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 1030 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 2670 0 0 {name=l213 lab=ap15}
C {devices/lab_pin.sym} 1000 2730 0 0 {name=l214 lab=t15}
C {devices/res.sym} 1400 2700 0 0 {name=R15n value=100k m=1}
T {plate to ground when on, to vdd when off, high against the plate at the ring frequency} 1430 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 2670 0 0 {name=l215 lab=an15}
C {devices/lab_pin.sym} 1400 2730 0 0 {name=l216 lab=t15}
