v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -570 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 -540 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -400 -510 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -400 -450 0 0 {name=p5 lab=icp0}
C {devices/ipin.sym} -400 -420 0 0 {name=p6 lab=icp1}
C {devices/ipin.sym} -400 -390 0 0 {name=p7 lab=icp2}
C {devices/ipin.sym} -400 -360 0 0 {name=p8 lab=icp3}
C {devices/ipin.sym} -400 -330 0 0 {name=p9 lab=pump_en}
C {devices/iopin.sym} -400 -300 0 0 {name=p10 lab=iref_cp}
C {devices/iopin.sym} -400 -270 0 0 {name=p11 lab=vctrl}
C {devices/iopin.sym} -400 -240 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 -210 0 0 {name=p13 lab=vss}
C {symbols/nfet.sym} 0 0 0 0 {name=M1 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref_cp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref_cp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {unit 400n: diode, I_REF/8 per unit, own offset} 40 -45 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 150 0 0 {name=M2 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=iref_cp}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=iref_cp}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
T {unit 400n: diode, I_REF/8 per unit, own offset} 40 105 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 300 0 0 {name=M3 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=iref_cp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=iref_cp}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
T {unit 400n: diode, I_REF/8 per unit, own offset} 40 255 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 450 0 0 {name=M4 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 20 420 0 0 {name=l13 lab=iref_cp}
C {devices/lab_pin.sym} -20 450 0 0 {name=l14 lab=iref_cp}
C {devices/lab_pin.sym} 20 480 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 450 0 0 {name=l16 lab=vss}
T {unit 400n: diode, I_REF/8 per unit, own offset} 40 405 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 600 0 0 {name=M5 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l17 lab=iref_cp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l18 lab=iref_cp}
C {devices/lab_pin.sym} 20 630 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l20 lab=vss}
T {unit 400n: diode, I_REF/8 per unit, own offset} 40 555 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 750 0 0 {name=M6 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 20 720 0 0 {name=l21 lab=iref_cp}
C {devices/lab_pin.sym} -20 750 0 0 {name=l22 lab=iref_cp}
C {devices/lab_pin.sym} 20 780 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 750 0 0 {name=l24 lab=vss}
T {unit 400n: diode, I_REF/8 per unit, own offset} 40 705 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 900 0 0 {name=M7 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 20 870 0 0 {name=l25 lab=iref_cp}
C {devices/lab_pin.sym} -20 900 0 0 {name=l26 lab=iref_cp}
C {devices/lab_pin.sym} 20 930 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l28 lab=vss}
T {unit 400n: diode, I_REF/8 per unit, own offset} 40 855 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 1050 0 0 {name=M8 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 20 1020 0 0 {name=l29 lab=iref_cp}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l30 lab=iref_cp}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l32 lab=vss}
T {unit 400n: diode, I_REF/8 per unit, own offset} 40 1005 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 0 0 0 {name=M9 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l33 lab=ndn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l34 lab=iref_cp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l36 lab=vss}
T {unit 400n: fixed DN unit, long for low gm/I} 640 -45 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 150 0 0 {name=M10 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 620 120 0 0 {name=l37 lab=ndn}
C {devices/lab_pin.sym} 580 150 0 0 {name=l38 lab=iref_cp}
C {devices/lab_pin.sym} 620 180 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 620 150 0 0 {name=l40 lab=vss}
T {unit 400n: fixed DN unit, long for low gm/I} 640 105 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 300 0 0 {name=M11 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 620 270 0 0 {name=l41 lab=ndn}
C {devices/lab_pin.sym} 580 300 0 0 {name=l42 lab=iref_cp}
C {devices/lab_pin.sym} 620 330 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l44 lab=vss}
T {unit 400n: fixed DN unit, long for low gm/I} 640 255 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 450 0 0 {name=M12 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 620 420 0 0 {name=l45 lab=ndn}
C {devices/lab_pin.sym} 580 450 0 0 {name=l46 lab=iref_cp}
C {devices/lab_pin.sym} 620 480 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 620 450 0 0 {name=l48 lab=vss}
T {unit 400n: fixed DN unit, long for low gm/I} 640 405 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 600 0 0 {name=M13 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 620 570 0 0 {name=l49 lab=ndn}
C {devices/lab_pin.sym} 580 600 0 0 {name=l50 lab=iref_cp}
C {devices/lab_pin.sym} 620 630 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l52 lab=vss}
T {unit 400n: fixed DN unit, long for low gm/I} 640 555 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 750 0 0 {name=M14 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 620 720 0 0 {name=l53 lab=ndn}
C {devices/lab_pin.sym} 580 750 0 0 {name=l54 lab=iref_cp}
C {devices/lab_pin.sym} 620 780 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 620 750 0 0 {name=l56 lab=vss}
T {unit 400n: fixed DN unit, long for low gm/I} 640 705 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 900 0 0 {name=M15 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 620 870 0 0 {name=l57 lab=ndn}
C {devices/lab_pin.sym} 580 900 0 0 {name=l58 lab=iref_cp}
C {devices/lab_pin.sym} 620 930 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 620 900 0 0 {name=l60 lab=vss}
T {unit 400n: fixed DN unit, long for low gm/I} 640 855 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 1050 0 0 {name=M16 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 620 1020 0 0 {name=l61 lab=ndn}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l62 lab=iref_cp}
C {devices/lab_pin.sym} 620 1080 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 1050 0 0 {name=l64 lab=vss}
T {unit 400n: fixed DN unit, long for low gm/I} 640 1005 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1200 0 0 0 {name=M17 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l65 lab=ndn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l66 lab=iref_cp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l68 lab=vss}
T {unit 400n: fixed DN unit, long for low gm/I} 1240 -45 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1200 150 0 0 {name=M18 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l69 lab=ndn}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l70 lab=iref_cp}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l72 lab=vss}
T {unit 400n: fixed DN unit, long for low gm/I} 1240 105 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1200 300 0 0 {name=M19 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l73 lab=ndn}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l74 lab=iref_cp}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l76 lab=vss}
T {unit 400n: fixed DN unit, long for low gm/I} 1240 255 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1200 450 0 0 {name=M20 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l77 lab=ndn}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l78 lab=iref_cp}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l80 lab=vss}
T {unit 400n: fixed DN unit, long for low gm/I} 1240 405 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1200 600 0 0 {name=M21 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l81 lab=ndn}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l82 lab=iref_cp}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l84 lab=vss}
T {unit 400n: fixed DN unit, long for low gm/I} 1240 555 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1200 750 0 0 {name=M22 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l85 lab=ndn}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l86 lab=iref_cp}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l88 lab=vss}
T {unit 400n: fixed DN unit, long for low gm/I} 1240 705 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1200 900 0 0 {name=M23 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l89 lab=ndn}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l90 lab=iref_cp}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l92 lab=vss}
T {unit 400n: fixed DN unit, long for low gm/I} 1240 855 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1200 1050 0 0 {name=M24 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 1220 1020 0 0 {name=l93 lab=ndn}
C {devices/lab_pin.sym} 1180 1050 0 0 {name=l94 lab=iref_cp}
C {devices/lab_pin.sym} 1220 1080 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l96 lab=vss}
T {unit 400n: fixed DN unit, long for low gm/I} 1240 1005 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1800 0 0 0 {name=M25 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l97 lab=leg0}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l98 lab=iref_cp}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l100 lab=vss}
T {unit 400n: DN unit of leg 0} 1840 -45 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1800 1350 0 0 {name=M26 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1820 1320 0 0 {name=l101 lab=ndn}
C {devices/lab_pin.sym} 1780 1350 0 0 {name=l102 lab=icp0}
C {devices/lab_pin.sym} 1820 1380 0 0 {name=l103 lab=leg0}
C {devices/lab_pin.sym} 1820 1350 0 0 {name=l104 lab=vss}
T {4 fins: leg switch, few mV drop} 1840 1305 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2400 0 0 0 {name=M27 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l105 lab=leg1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l106 lab=iref_cp}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l108 lab=vss}
T {unit 400n: DN unit of leg 1} 2440 -45 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2400 150 0 0 {name=M28 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l109 lab=leg1}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l110 lab=iref_cp}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l112 lab=vss}
T {unit 400n: DN unit of leg 1} 2440 105 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2400 1350 0 0 {name=M29 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 2420 1320 0 0 {name=l113 lab=ndn}
C {devices/lab_pin.sym} 2380 1350 0 0 {name=l114 lab=icp1}
C {devices/lab_pin.sym} 2420 1380 0 0 {name=l115 lab=leg1}
C {devices/lab_pin.sym} 2420 1350 0 0 {name=l116 lab=vss}
T {4 fins: leg switch, few mV drop} 2440 1305 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3000 0 0 0 {name=M30 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l117 lab=leg2}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l118 lab=iref_cp}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l120 lab=vss}
T {unit 400n: DN unit of leg 2} 3040 -45 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3000 150 0 0 {name=M31 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 3020 120 0 0 {name=l121 lab=leg2}
C {devices/lab_pin.sym} 2980 150 0 0 {name=l122 lab=iref_cp}
C {devices/lab_pin.sym} 3020 180 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 3020 150 0 0 {name=l124 lab=vss}
T {unit 400n: DN unit of leg 2} 3040 105 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3000 300 0 0 {name=M32 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l125 lab=leg2}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l126 lab=iref_cp}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 3020 300 0 0 {name=l128 lab=vss}
T {unit 400n: DN unit of leg 2} 3040 255 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3000 450 0 0 {name=M33 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 3020 420 0 0 {name=l129 lab=leg2}
C {devices/lab_pin.sym} 2980 450 0 0 {name=l130 lab=iref_cp}
C {devices/lab_pin.sym} 3020 480 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 3020 450 0 0 {name=l132 lab=vss}
T {unit 400n: DN unit of leg 2} 3040 405 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3000 1350 0 0 {name=M34 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 3020 1320 0 0 {name=l133 lab=ndn}
C {devices/lab_pin.sym} 2980 1350 0 0 {name=l134 lab=icp2}
C {devices/lab_pin.sym} 3020 1380 0 0 {name=l135 lab=leg2}
C {devices/lab_pin.sym} 3020 1350 0 0 {name=l136 lab=vss}
T {4 fins: leg switch, few mV drop} 3040 1305 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3600 0 0 0 {name=M35 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l137 lab=leg3}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l138 lab=iref_cp}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l140 lab=vss}
T {unit 400n: DN unit of leg 3} 3640 -45 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3600 150 0 0 {name=M36 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 3620 120 0 0 {name=l141 lab=leg3}
C {devices/lab_pin.sym} 3580 150 0 0 {name=l142 lab=iref_cp}
C {devices/lab_pin.sym} 3620 180 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 3620 150 0 0 {name=l144 lab=vss}
T {unit 400n: DN unit of leg 3} 3640 105 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3600 300 0 0 {name=M37 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 3620 270 0 0 {name=l145 lab=leg3}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l146 lab=iref_cp}
C {devices/lab_pin.sym} 3620 330 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 3620 300 0 0 {name=l148 lab=vss}
T {unit 400n: DN unit of leg 3} 3640 255 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3600 450 0 0 {name=M38 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 3620 420 0 0 {name=l149 lab=leg3}
C {devices/lab_pin.sym} 3580 450 0 0 {name=l150 lab=iref_cp}
C {devices/lab_pin.sym} 3620 480 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 3620 450 0 0 {name=l152 lab=vss}
T {unit 400n: DN unit of leg 3} 3640 405 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3600 600 0 0 {name=M39 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 3620 570 0 0 {name=l153 lab=leg3}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l154 lab=iref_cp}
C {devices/lab_pin.sym} 3620 630 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 3620 600 0 0 {name=l156 lab=vss}
T {unit 400n: DN unit of leg 3} 3640 555 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3600 750 0 0 {name=M40 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 3620 720 0 0 {name=l157 lab=leg3}
C {devices/lab_pin.sym} 3580 750 0 0 {name=l158 lab=iref_cp}
C {devices/lab_pin.sym} 3620 780 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 3620 750 0 0 {name=l160 lab=vss}
T {unit 400n: DN unit of leg 3} 3640 705 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3600 900 0 0 {name=M41 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 3620 870 0 0 {name=l161 lab=leg3}
C {devices/lab_pin.sym} 3580 900 0 0 {name=l162 lab=iref_cp}
C {devices/lab_pin.sym} 3620 930 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 3620 900 0 0 {name=l164 lab=vss}
T {unit 400n: DN unit of leg 3} 3640 855 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3600 1050 0 0 {name=M42 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 3620 1020 0 0 {name=l165 lab=leg3}
C {devices/lab_pin.sym} 3580 1050 0 0 {name=l166 lab=iref_cp}
C {devices/lab_pin.sym} 3620 1080 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 3620 1050 0 0 {name=l168 lab=vss}
T {unit 400n: DN unit of leg 3} 3640 1005 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3600 1350 0 0 {name=M43 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 3620 1320 0 0 {name=l169 lab=ndn}
C {devices/lab_pin.sym} 3580 1350 0 0 {name=l170 lab=icp3}
C {devices/lab_pin.sym} 3620 1380 0 0 {name=l171 lab=leg3}
C {devices/lab_pin.sym} 3620 1350 0 0 {name=l172 lab=vss}
T {4 fins: leg switch, few mV drop} 3640 1305 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 4400 0 0 0 {name=M44 model=pmos_lvt l=100n nfin=4}
C {devices/lab_pin.sym} 4420 -30 0 0 {name=l173 lab=nup}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l174 lab=vbp}
C {devices/lab_pin.sym} 4420 30 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 4420 0 0 0 {name=l176 lab=vdd}
T {4 fins 100n: UP source, its total is servoed to DN} 4440 -45 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 4400 150 0 0 {name=M45 model=pmos_lvt l=100n nfin=4}
C {devices/lab_pin.sym} 4420 120 0 0 {name=l177 lab=nup}
C {devices/lab_pin.sym} 4380 150 0 0 {name=l178 lab=vbp}
C {devices/lab_pin.sym} 4420 180 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 4420 150 0 0 {name=l180 lab=vdd}
T {4 fins 100n: UP source, its total is servoed to DN} 4440 105 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 4400 300 0 0 {name=M46 model=pmos_lvt l=100n nfin=4}
C {devices/lab_pin.sym} 4420 270 0 0 {name=l181 lab=nup}
C {devices/lab_pin.sym} 4380 300 0 0 {name=l182 lab=vbp}
C {devices/lab_pin.sym} 4420 330 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 4420 300 0 0 {name=l184 lab=vdd}
T {4 fins 100n: UP source, its total is servoed to DN} 4440 255 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 4400 450 0 0 {name=M47 model=pmos_lvt l=100n nfin=4}
C {devices/lab_pin.sym} 4420 420 0 0 {name=l185 lab=nup}
C {devices/lab_pin.sym} 4380 450 0 0 {name=l186 lab=vbp}
C {devices/lab_pin.sym} 4420 480 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 4420 450 0 0 {name=l188 lab=vdd}
T {4 fins 100n: UP source, its total is servoed to DN} 4440 405 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 5000 0 0 0 {name=M48 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 5020 -30 0 0 {name=l189 lab=ndv}
C {devices/lab_pin.sym} 4980 0 0 0 {name=l190 lab=dn}
C {devices/lab_pin.sym} 5020 30 0 0 {name=l191 lab=ndn}
C {devices/lab_pin.sym} 5020 0 0 0 {name=l192 lab=vss}
T {4 fins slvt: DN to vctrl, nMOS half, drop under 20 mV at its strong end} 5040 -45 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 5000 150 0 0 {name=M49 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 5020 120 0 0 {name=l193 lab=ndv}
C {devices/lab_pin.sym} 4980 150 0 0 {name=l194 lab=dnb}
C {devices/lab_pin.sym} 5020 180 0 0 {name=l195 lab=ndn}
C {devices/lab_pin.sym} 5020 150 0 0 {name=l196 lab=vdd}
T {4 fins slvt: DN to vctrl, pMOS half} 5040 105 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 5600 0 0 0 {name=M50 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 5620 -30 0 0 {name=l197 lab=ndd}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l198 lab=dnb}
C {devices/lab_pin.sym} 5620 30 0 0 {name=l199 lab=ndn}
C {devices/lab_pin.sym} 5620 0 0 0 {name=l200 lab=vss}
T {4 fins slvt: DN to dump, nMOS half, drop under 20 mV at its strong end} 5640 -45 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 5600 150 0 0 {name=M51 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 5620 120 0 0 {name=l201 lab=ndd}
C {devices/lab_pin.sym} 5580 150 0 0 {name=l202 lab=dn}
C {devices/lab_pin.sym} 5620 180 0 0 {name=l203 lab=ndn}
C {devices/lab_pin.sym} 5620 150 0 0 {name=l204 lab=vdd}
T {4 fins slvt: DN to dump, pMOS half} 5640 105 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 6200 0 0 0 {name=M52 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 6220 -30 0 0 {name=l205 lab=nuv}
C {devices/lab_pin.sym} 6180 0 0 0 {name=l206 lab=up}
C {devices/lab_pin.sym} 6220 30 0 0 {name=l207 lab=nup}
C {devices/lab_pin.sym} 6220 0 0 0 {name=l208 lab=vss}
T {4 fins slvt: UP to vctrl, nMOS half, drop under 20 mV at its strong end} 6240 -45 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 6200 150 0 0 {name=M53 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 6220 120 0 0 {name=l209 lab=nuv}
C {devices/lab_pin.sym} 6180 150 0 0 {name=l210 lab=upb}
C {devices/lab_pin.sym} 6220 180 0 0 {name=l211 lab=nup}
C {devices/lab_pin.sym} 6220 150 0 0 {name=l212 lab=vdd}
T {4 fins slvt: UP to vctrl, pMOS half} 6240 105 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 6800 0 0 0 {name=M54 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 6820 -30 0 0 {name=l213 lab=nud}
C {devices/lab_pin.sym} 6780 0 0 0 {name=l214 lab=upb}
C {devices/lab_pin.sym} 6820 30 0 0 {name=l215 lab=nup}
C {devices/lab_pin.sym} 6820 0 0 0 {name=l216 lab=vss}
T {4 fins slvt: UP to dump, nMOS half, drop under 20 mV at its strong end} 6840 -45 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 6800 150 0 0 {name=M55 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 6820 120 0 0 {name=l217 lab=nud}
C {devices/lab_pin.sym} 6780 150 0 0 {name=l218 lab=up}
C {devices/lab_pin.sym} 6820 180 0 0 {name=l219 lab=nup}
C {devices/lab_pin.sym} 6820 150 0 0 {name=l220 lab=vdd}
T {4 fins slvt: UP to dump, pMOS half} 6840 105 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 5000 400 0 0 {name=M56 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 5020 370 0 0 {name=l221 lab=vctrl}
C {devices/lab_pin.sym} 4980 400 0 0 {name=l222 lab=pump_en}
C {devices/lab_pin.sym} 5020 430 0 0 {name=l223 lab=ndv}
C {devices/lab_pin.sym} 5020 400 0 0 {name=l224 lab=vss}
T {8 fins: DN enable, static so it can be wide for a small drop} 5040 355 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 5000 550 0 0 {name=M57 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 5020 520 0 0 {name=l225 lab=vctrl}
C {devices/lab_pin.sym} 4980 550 0 0 {name=l226 lab=pump_enb}
C {devices/lab_pin.sym} 5020 580 0 0 {name=l227 lab=ndv}
C {devices/lab_pin.sym} 5020 550 0 0 {name=l228 lab=vdd}
T {8 fins: DN enable, static so it can be wide for a small drop} 5040 505 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 5000 700 0 0 {name=M58 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 5020 670 0 0 {name=l229 lab=dump}
C {devices/lab_pin.sym} 4980 700 0 0 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 5020 730 0 0 {name=l231 lab=ndd}
C {devices/lab_pin.sym} 5020 700 0 0 {name=l232 lab=vss}
T {8 fins: always on, same drop as the enable} 5040 655 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 5000 850 0 0 {name=M59 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 5020 820 0 0 {name=l233 lab=dump}
C {devices/lab_pin.sym} 4980 850 0 0 {name=l234 lab=vss}
C {devices/lab_pin.sym} 5020 880 0 0 {name=l235 lab=ndd}
C {devices/lab_pin.sym} 5020 850 0 0 {name=l236 lab=vdd}
T {8 fins: always on, same drop as the enable} 5040 805 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 5600 400 0 0 {name=M60 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 5620 370 0 0 {name=l237 lab=dump}
C {devices/lab_pin.sym} 5580 400 0 0 {name=l238 lab=pump_enb}
C {devices/lab_pin.sym} 5620 430 0 0 {name=l239 lab=ndn}
C {devices/lab_pin.sym} 5620 400 0 0 {name=l240 lab=vss}
T {8 fins: DN to dump while disabled} 5640 355 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 5600 550 0 0 {name=M61 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 5620 520 0 0 {name=l241 lab=dump}
C {devices/lab_pin.sym} 5580 550 0 0 {name=l242 lab=pump_en}
C {devices/lab_pin.sym} 5620 580 0 0 {name=l243 lab=ndn}
C {devices/lab_pin.sym} 5620 550 0 0 {name=l244 lab=vdd}
T {8 fins: DN to dump while disabled} 5640 505 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 6200 400 0 0 {name=M62 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 6220 370 0 0 {name=l245 lab=vctrl}
C {devices/lab_pin.sym} 6180 400 0 0 {name=l246 lab=pump_en}
C {devices/lab_pin.sym} 6220 430 0 0 {name=l247 lab=nuv}
C {devices/lab_pin.sym} 6220 400 0 0 {name=l248 lab=vss}
T {8 fins: UP enable, static so it can be wide for a small drop} 6240 355 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 6200 550 0 0 {name=M63 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 6220 520 0 0 {name=l249 lab=vctrl}
C {devices/lab_pin.sym} 6180 550 0 0 {name=l250 lab=pump_enb}
C {devices/lab_pin.sym} 6220 580 0 0 {name=l251 lab=nuv}
C {devices/lab_pin.sym} 6220 550 0 0 {name=l252 lab=vdd}
T {8 fins: UP enable, static so it can be wide for a small drop} 6240 505 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 6200 700 0 0 {name=M64 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 6220 670 0 0 {name=l253 lab=dump}
C {devices/lab_pin.sym} 6180 700 0 0 {name=l254 lab=vdd}
C {devices/lab_pin.sym} 6220 730 0 0 {name=l255 lab=nud}
C {devices/lab_pin.sym} 6220 700 0 0 {name=l256 lab=vss}
T {8 fins: always on, same drop as the enable} 6240 655 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 6200 850 0 0 {name=M65 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 6220 820 0 0 {name=l257 lab=dump}
C {devices/lab_pin.sym} 6180 850 0 0 {name=l258 lab=vss}
C {devices/lab_pin.sym} 6220 880 0 0 {name=l259 lab=nud}
C {devices/lab_pin.sym} 6220 850 0 0 {name=l260 lab=vdd}
T {8 fins: always on, same drop as the enable} 6240 805 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 6800 400 0 0 {name=M66 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 6820 370 0 0 {name=l261 lab=dump}
C {devices/lab_pin.sym} 6780 400 0 0 {name=l262 lab=pump_enb}
C {devices/lab_pin.sym} 6820 430 0 0 {name=l263 lab=nup}
C {devices/lab_pin.sym} 6820 400 0 0 {name=l264 lab=vss}
T {8 fins: UP to dump while disabled} 6840 355 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 6800 550 0 0 {name=M67 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 6820 520 0 0 {name=l265 lab=dump}
C {devices/lab_pin.sym} 6780 550 0 0 {name=l266 lab=pump_en}
C {devices/lab_pin.sym} 6820 580 0 0 {name=l267 lab=nup}
C {devices/lab_pin.sym} 6820 550 0 0 {name=l268 lab=vdd}
T {8 fins: UP to dump while disabled} 6840 505 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 7400 400 0 0 {name=M68 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 7420 370 0 0 {name=l269 lab=pump_enb}
C {devices/lab_pin.sym} 7380 400 0 0 {name=l270 lab=pump_en}
C {devices/lab_pin.sym} 7420 430 0 0 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 7420 400 0 0 {name=l272 lab=vdd}
T {1 fin: static enable inverse} 7440 355 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 7400 550 0 0 {name=M69 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 7420 520 0 0 {name=l273 lab=pump_enb}
C {devices/lab_pin.sym} 7380 550 0 0 {name=l274 lab=pump_en}
C {devices/lab_pin.sym} 7420 580 0 0 {name=l275 lab=vss}
C {devices/lab_pin.sym} 7420 550 0 0 {name=l276 lab=vss}
T {1 fin: static enable inverse} 7440 505 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 8600 0 0 0 {name=M70 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 8620 -30 0 0 {name=l277 lab=sp}
C {devices/lab_pin.sym} 8580 0 0 0 {name=l278 lab=dump}
C {devices/lab_pin.sym} 8620 30 0 0 {name=l279 lab=tn}
C {devices/lab_pin.sym} 8620 0 0 0 {name=l280 lab=vss}
T {2 fins slvt: nMOS pair, active in the upper range} 8640 -45 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 8600 150 0 0 {name=M71 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 8620 120 0 0 {name=l281 lab=sm}
C {devices/lab_pin.sym} 8580 150 0 0 {name=l282 lab=vctrl}
C {devices/lab_pin.sym} 8620 180 0 0 {name=l283 lab=tn}
C {devices/lab_pin.sym} 8620 150 0 0 {name=l284 lab=vss}
T {2 fins slvt: nMOS pair} 8640 105 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 8600 300 0 0 {name=M72 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 8620 270 0 0 {name=l285 lab=tn}
C {devices/lab_pin.sym} 8580 300 0 0 {name=l286 lab=iref_cp}
C {devices/lab_pin.sym} 8620 330 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 8620 300 0 0 {name=l288 lab=vss}
T {unit 400n: nMOS pair tail, one pump unit} 8640 255 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 8600 450 0 0 {name=M73 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 8620 420 0 0 {name=l289 lab=rp}
C {devices/lab_pin.sym} 8580 450 0 0 {name=l290 lab=dump}
C {devices/lab_pin.sym} 8620 480 0 0 {name=l291 lab=tp}
C {devices/lab_pin.sym} 8620 450 0 0 {name=l292 lab=vdd}
T {2 fins slvt: pMOS pair, active in the lower range} 8640 405 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 8600 600 0 0 {name=M74 model=pmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 8620 570 0 0 {name=l293 lab=rm}
C {devices/lab_pin.sym} 8580 600 0 0 {name=l294 lab=vctrl}
C {devices/lab_pin.sym} 8620 630 0 0 {name=l295 lab=tp}
C {devices/lab_pin.sym} 8620 600 0 0 {name=l296 lab=vdd}
T {2 fins slvt: pMOS pair} 8640 555 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 8600 750 0 0 {name=M75 model=pmos_lvt l=100n nfin=1}
C {devices/lab_pin.sym} 8620 720 0 0 {name=l297 lab=tp}
C {devices/lab_pin.sym} 8580 750 0 0 {name=l298 lab=pb}
C {devices/lab_pin.sym} 8620 780 0 0 {name=l299 lab=vdd}
C {devices/lab_pin.sym} 8620 750 0 0 {name=l300 lab=vdd}
T {1 fin 100n: pMOS pair tail} 8640 705 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 9200 0 0 0 {name=M76 model=pmos_slvt l=100n nfin=2}
C {devices/lab_pin.sym} 9220 -30 0 0 {name=l301 lab=sp}
C {devices/lab_pin.sym} 9180 0 0 0 {name=l302 lab=sp}
C {devices/lab_pin.sym} 9220 30 0 0 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 9220 0 0 0 {name=l304 lab=vdd}
T {2 fins slvt 100n: diode, sums the source currents} 9240 -45 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 9200 150 0 0 {name=M77 model=pmos_slvt l=100n nfin=2}
C {devices/lab_pin.sym} 9220 120 0 0 {name=l305 lab=vbp}
C {devices/lab_pin.sym} 9180 150 0 0 {name=l306 lab=sp}
C {devices/lab_pin.sym} 9220 180 0 0 {name=l307 lab=vdd}
C {devices/lab_pin.sym} 9220 150 0 0 {name=l308 lab=vdd}
T {2 fins slvt 100n: output source mirror} 9240 105 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 9200 300 0 0 {name=M78 model=pmos_slvt l=100n nfin=2}
C {devices/lab_pin.sym} 9220 270 0 0 {name=l309 lab=sm}
C {devices/lab_pin.sym} 9180 300 0 0 {name=l310 lab=sm}
C {devices/lab_pin.sym} 9220 330 0 0 {name=l311 lab=vdd}
C {devices/lab_pin.sym} 9220 300 0 0 {name=l312 lab=vdd}
T {2 fins slvt 100n: diode of the vctrl-side nMOS drain} 9240 255 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 9200 450 0 0 {name=M79 model=pmos_slvt l=100n nfin=2}
C {devices/lab_pin.sym} 9220 420 0 0 {name=l313 lab=rp}
C {devices/lab_pin.sym} 9180 450 0 0 {name=l314 lab=sm}
C {devices/lab_pin.sym} 9220 480 0 0 {name=l315 lab=vdd}
C {devices/lab_pin.sym} 9220 450 0 0 {name=l316 lab=vdd}
T {2 fins slvt 100n: folds it into the sink diode} 9240 405 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 9200 600 0 0 {name=M80 model=nmos_slvt l=100n nfin=2}
C {devices/lab_pin.sym} 9220 570 0 0 {name=l317 lab=rp}
C {devices/lab_pin.sym} 9180 600 0 0 {name=l318 lab=rp}
C {devices/lab_pin.sym} 9220 630 0 0 {name=l319 lab=vss}
C {devices/lab_pin.sym} 9220 600 0 0 {name=l320 lab=vss}
T {2 fins slvt 100n: diode, sums the sink currents} 9240 555 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 9200 750 0 0 {name=M81 model=nmos_slvt l=100n nfin=2}
C {devices/lab_pin.sym} 9220 720 0 0 {name=l321 lab=vbp}
C {devices/lab_pin.sym} 9180 750 0 0 {name=l322 lab=rp}
C {devices/lab_pin.sym} 9220 780 0 0 {name=l323 lab=vss}
C {devices/lab_pin.sym} 9220 750 0 0 {name=l324 lab=vss}
T {2 fins slvt 100n: output sink mirror} 9240 705 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 9200 900 0 0 {name=M82 model=nmos_slvt l=100n nfin=2}
C {devices/lab_pin.sym} 9220 870 0 0 {name=l325 lab=rm}
C {devices/lab_pin.sym} 9180 900 0 0 {name=l326 lab=rm}
C {devices/lab_pin.sym} 9220 930 0 0 {name=l327 lab=vss}
C {devices/lab_pin.sym} 9220 900 0 0 {name=l328 lab=vss}
T {2 fins slvt 100n: diode of the vctrl-side pMOS drain} 9240 855 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 9200 1050 0 0 {name=M83 model=nmos_slvt l=100n nfin=2}
C {devices/lab_pin.sym} 9220 1020 0 0 {name=l329 lab=sp}
C {devices/lab_pin.sym} 9180 1050 0 0 {name=l330 lab=rm}
C {devices/lab_pin.sym} 9220 1080 0 0 {name=l331 lab=vss}
C {devices/lab_pin.sym} 9220 1050 0 0 {name=l332 lab=vss}
T {2 fins slvt 100n: folds it into the source diode} 9240 1005 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 9800 0 0 0 {name=M84 model=nmos_lvt l=400n nfin=1}
C {devices/lab_pin.sym} 9820 -30 0 0 {name=l333 lab=pb}
C {devices/lab_pin.sym} 9780 0 0 0 {name=l334 lab=iref_cp}
C {devices/lab_pin.sym} 9820 30 0 0 {name=l335 lab=vss}
C {devices/lab_pin.sym} 9820 0 0 0 {name=l336 lab=vss}
T {unit 400n: one unit into the tail bias diode} 9840 -45 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 9800 150 0 0 {name=M85 model=pmos_lvt l=100n nfin=1}
C {devices/lab_pin.sym} 9820 120 0 0 {name=l337 lab=pb}
C {devices/lab_pin.sym} 9780 150 0 0 {name=l338 lab=pb}
C {devices/lab_pin.sym} 9820 180 0 0 {name=l339 lab=vdd}
C {devices/lab_pin.sym} 9820 150 0 0 {name=l340 lab=vdd}
T {1 fin 100n: tail bias diode} 9840 105 0 0 0.2 0.2 {}
C {devices/capa.sym} 10400 0 0 0 {name=C1 value=1p m=1}
C {devices/lab_pin.sym} 10400 -30 0 0 {name=l341 lab=vdd}
C {devices/lab_pin.sym} 10400 30 0 0 {name=l342 lab=vbpz}
T {servo integrator, referred to vdd like the UP gates} 10420 -10 0 0 0.2 0.2 {}
C {devices/res.sym} 10400 150 0 0 {name=R1 value=40k m=1}
C {devices/lab_pin.sym} 10400 120 0 0 {name=l343 lab=vbpz}
C {devices/lab_pin.sym} 10400 180 0 0 {name=l344 lab=vbp}
T {zero for phase margin of the servo} 10420 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 10400 450 0 0 {name=C3 value=50f m=1}
C {devices/lab_pin.sym} 10400 420 0 0 {name=l345 lab=vdd}
C {devices/lab_pin.sym} 10400 480 0 0 {name=l346 lab=vbp}
T {filters switch kicks coupled into the UP gates} 10420 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 10400 300 0 0 {name=C2 value=2p m=1}
C {devices/lab_pin.sym} 10400 270 0 0 {name=l347 lab=dump}
C {devices/lab_pin.sym} 10400 330 0 0 {name=l348 lab=vss}
T {dump reservoir, holds within mV over a long pulse} 10420 290 0 0 0.2 0.2 {}
