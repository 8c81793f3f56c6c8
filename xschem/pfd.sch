v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -570 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 -540 0 0 {name=p2 lab=fb}
C {devices/opin.sym} -400 -510 0 0 {name=p3 lab=up}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=upb}
C {devices/opin.sym} -400 -450 0 0 {name=p5 lab=dn}
C {devices/opin.sym} -400 -420 0 0 {name=p6 lab=dnb}
C {devices/opin.sym} -400 -390 0 0 {name=p7 lab=wide}
C {devices/iopin.sym} -400 -360 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -330 0 0 {name=p9 lab=vss}
C {symbols/TIEHIx1_ASAP7_75t_R.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} -60 20 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -60 40 0 0 {name=l3 lab=hi}
T {tie cell holds D and SETN high} 50 -30 0 0 0.2 0.2 {}
C {symbols/DFFASRHQNx1_ASAP7_75t_R.sym} 0 200 0 0 {name=x2}
C {devices/lab_pin.sym} -60 200 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} -60 220 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -60 240 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} -60 260 0 0 {name=l7 lab=hi}
C {devices/lab_pin.sym} -60 280 0 0 {name=l8 lab=rstn}
C {devices/lab_pin.sym} -60 300 0 0 {name=l9 lab=hi}
C {devices/lab_pin.sym} -60 320 0 0 {name=l10 lab=qnu}
T {UP flop, QN falls on ref} 50 170 0 0 0.2 0.2 {}
C {symbols/DFFASRHQNx1_ASAP7_75t_R.sym} 0 400 0 0 {name=x3}
C {devices/lab_pin.sym} -60 400 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -60 420 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} -60 440 0 0 {name=l13 lab=fb}
C {devices/lab_pin.sym} -60 460 0 0 {name=l14 lab=hi}
C {devices/lab_pin.sym} -60 480 0 0 {name=l15 lab=rstn}
C {devices/lab_pin.sym} -60 500 0 0 {name=l16 lab=hi}
C {devices/lab_pin.sym} -60 520 0 0 {name=l17 lab=qnd}
T {DN flop, QN falls on fb} 50 370 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 600 0 0 0 {name=M1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l18 lab=rsa}
C {devices/lab_pin.sym} 580 0 0 0 {name=l19 lab=qnu}
C {devices/lab_pin.sym} 620 30 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l21 lab=vdd}
T {2 fins: series pull-up of the reset NOR} 640 -45 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 600 150 0 0 {name=M2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 120 0 0 {name=l22 lab=rst}
C {devices/lab_pin.sym} 580 150 0 0 {name=l23 lab=qnd}
C {devices/lab_pin.sym} 620 180 0 0 {name=l24 lab=rsa}
C {devices/lab_pin.sym} 620 150 0 0 {name=l25 lab=vdd}
T {2 fins: series pull-up of the reset NOR} 640 105 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 300 0 0 {name=M3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 270 0 0 {name=l26 lab=rst}
C {devices/lab_pin.sym} 580 300 0 0 {name=l27 lab=qnu}
C {devices/lab_pin.sym} 620 330 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l29 lab=vss}
T {1 fin: NOR pull-down} 640 255 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 450 0 0 {name=M4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 420 0 0 {name=l30 lab=rst}
C {devices/lab_pin.sym} 580 450 0 0 {name=l31 lab=qnd}
C {devices/lab_pin.sym} 620 480 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 620 450 0 0 {name=l33 lab=vss}
T {1 fin: NOR pull-down} 640 405 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 600 600 0 0 {name=M5 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 570 0 0 {name=l34 lab=rstn}
C {devices/lab_pin.sym} 580 600 0 0 {name=l35 lab=rst}
C {devices/lab_pin.sym} 620 630 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 620 600 0 0 {name=l37 lab=vdd}
T {2 fins: drives RESETN of both flops} 640 555 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 750 0 0 {name=M6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 720 0 0 {name=l38 lab=rstn}
C {devices/lab_pin.sym} 580 750 0 0 {name=l39 lab=rst}
C {devices/lab_pin.sym} 620 780 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 620 750 0 0 {name=l41 lab=vss}
T {2 fins: fast RESETN fall sets the overlap} 640 705 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1200 0 0 0 {name=M10 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l42 lab=xu}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l43 lab=qnu}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l45 lab=vdd}
T {3 fins: first buffer off the flop output} 1240 -45 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1200 150 0 0 {name=M11 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l46 lab=xu}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l47 lab=qnu}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l49 lab=vss}
T {3 fins: first buffer off the flop output} 1240 105 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1200 300 0 0 {name=M12 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l50 lab=upb}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l51 lab=xu}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l53 lab=vdd}
T {3 fins: drives the complement into the pump switch} 1240 255 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1200 450 0 0 {name=M13 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l54 lab=upb}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l55 lab=xu}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l57 lab=vss}
T {3 fins: drives the complement into the pump switch} 1240 405 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1200 600 0 0 {name=M14 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l58 lab=up}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l60 lab=xu}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l61 lab=vss}
T {4 fins: always-on pass gate matches the inverter delay} 1240 555 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1200 750 0 0 {name=M15 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l62 lab=up}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l64 lab=xu}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l65 lab=vdd}
T {4 fins: always-on pass gate matches the inverter delay} 1240 705 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1800 0 0 0 {name=M20 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l66 lab=xd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l67 lab=qnd}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l69 lab=vdd}
T {3 fins: first buffer off the flop output} 1840 -45 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1800 150 0 0 {name=M21 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l70 lab=xd}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l71 lab=qnd}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l73 lab=vss}
T {3 fins: first buffer off the flop output} 1840 105 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1800 300 0 0 {name=M22 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l74 lab=dnb}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l75 lab=xd}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l77 lab=vdd}
T {3 fins: drives the complement into the pump switch} 1840 255 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1800 450 0 0 {name=M23 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l78 lab=dnb}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l79 lab=xd}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l81 lab=vss}
T {3 fins: drives the complement into the pump switch} 1840 405 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1800 600 0 0 {name=M24 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l82 lab=dn}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l84 lab=xd}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l85 lab=vss}
T {4 fins: always-on pass gate matches the inverter delay} 1840 555 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1800 750 0 0 {name=M25 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l86 lab=dn}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1820 780 0 0 {name=l88 lab=xd}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l89 lab=vdd}
T {4 fins: always-on pass gate matches the inverter delay} 1840 705 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2400 0 0 0 {name=M30 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l90 lab=any}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l91 lab=qnu}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l93 lab=vdd}
T {1 fin: NAND pull-up, either flop set} 2440 -45 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2400 150 0 0 {name=M31 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l94 lab=any}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l95 lab=qnd}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l97 lab=vdd}
T {1 fin: NAND pull-up, either flop set} 2440 105 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2400 300 0 0 {name=M32 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l98 lab=any}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l99 lab=qnu}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l100 lab=wsa}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l101 lab=vss}
T {2 fins: series NAND pull-down} 2440 255 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2400 450 0 0 {name=M33 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2420 420 0 0 {name=l102 lab=wsa}
C {devices/lab_pin.sym} 2380 450 0 0 {name=l103 lab=qnd}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l105 lab=vss}
T {2 fins: series NAND pull-down} 2440 405 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 3000 0 0 0 {name=M36 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l106 lab=same}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l107 lab=any}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l109 lab=vdd}
T {1 fin: NAND of any and RESETN, low while one flop alone is set} 3040 -45 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 3000 150 0 0 {name=M37 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 120 0 0 {name=l110 lab=same}
C {devices/lab_pin.sym} 2980 150 0 0 {name=l111 lab=rstn}
C {devices/lab_pin.sym} 3020 180 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 3020 150 0 0 {name=l113 lab=vdd}
T {1 fin: parallel pull-up, same for either flop} 3040 105 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3000 300 0 0 {name=M38 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l114 lab=same}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l115 lab=any}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l116 lab=sb}
C {devices/lab_pin.sym} 3020 300 0 0 {name=l117 lab=vss}
T {2 fins: series pull-down} 3040 255 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3000 450 0 0 {name=M39 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3020 420 0 0 {name=l118 lab=sb}
C {devices/lab_pin.sym} 2980 450 0 0 {name=l119 lab=rstn}
C {devices/lab_pin.sym} 3020 480 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 3020 450 0 0 {name=l121 lab=vss}
T {2 fins: series pull-down} 3040 405 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 3600 0 0 0 {name=M50 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l200 lab=wp1}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l201 lab=any}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l203 lab=vdd}
T {1 fin rvt: sample delay, pull-up at the rail of a 2-device stack} 3640 -45 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 3600 150 0 0 {name=M51 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 120 0 0 {name=l204 lab=wd1}
C {devices/lab_pin.sym} 3580 150 0 0 {name=l205 lab=any}
C {devices/lab_pin.sym} 3620 180 0 0 {name=l206 lab=wp1}
C {devices/lab_pin.sym} 3620 150 0 0 {name=l207 lab=vdd}
T {1 fin rvt: sample delay, pull-up at the output of a 2-device stack} 3640 105 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3600 300 0 0 {name=M52 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 270 0 0 {name=l208 lab=wn1}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l209 lab=any}
C {devices/lab_pin.sym} 3620 330 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 3620 300 0 0 {name=l211 lab=vss}
T {1 fin rvt: sample delay, pull-down at the rail of a 2-device stack} 3640 255 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3600 450 0 0 {name=M53 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 420 0 0 {name=l212 lab=wd1}
C {devices/lab_pin.sym} 3580 450 0 0 {name=l213 lab=any}
C {devices/lab_pin.sym} 3620 480 0 0 {name=l214 lab=wn1}
C {devices/lab_pin.sym} 3620 450 0 0 {name=l215 lab=vss}
T {1 fin rvt: sample delay, pull-down at the output of a 2-device stack} 3640 405 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 3600 600 0 0 {name=M54 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 570 0 0 {name=l216 lab=wp2}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l217 lab=wd1}
C {devices/lab_pin.sym} 3620 630 0 0 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 3620 600 0 0 {name=l219 lab=vdd}
T {1 fin rvt: sample delay, pull-up at the rail of a 2-device stack} 3640 555 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 3600 750 0 0 {name=M55 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 720 0 0 {name=l220 lab=wd2}
C {devices/lab_pin.sym} 3580 750 0 0 {name=l221 lab=wd1}
C {devices/lab_pin.sym} 3620 780 0 0 {name=l222 lab=wp2}
C {devices/lab_pin.sym} 3620 750 0 0 {name=l223 lab=vdd}
T {1 fin rvt: sample delay, pull-up at the output of a 2-device stack} 3640 705 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3600 900 0 0 {name=M56 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 870 0 0 {name=l224 lab=wn2}
C {devices/lab_pin.sym} 3580 900 0 0 {name=l225 lab=wd1}
C {devices/lab_pin.sym} 3620 930 0 0 {name=l226 lab=vss}
C {devices/lab_pin.sym} 3620 900 0 0 {name=l227 lab=vss}
T {1 fin rvt: sample delay, pull-down at the rail of a 2-device stack} 3640 855 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3600 1050 0 0 {name=M57 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 1020 0 0 {name=l228 lab=wd2}
C {devices/lab_pin.sym} 3580 1050 0 0 {name=l229 lab=wd1}
C {devices/lab_pin.sym} 3620 1080 0 0 {name=l230 lab=wn2}
C {devices/lab_pin.sym} 3620 1050 0 0 {name=l231 lab=vss}
T {1 fin rvt: sample delay, pull-down at the output of a 2-device stack} 3640 1005 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 3600 1200 0 0 {name=M58 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 1170 0 0 {name=l232 lab=wp3}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=l233 lab=wd2}
C {devices/lab_pin.sym} 3620 1230 0 0 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 3620 1200 0 0 {name=l235 lab=vdd}
T {1 fin rvt: sample delay, pull-up at the rail of a 2-device stack} 3640 1155 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 3600 1350 0 0 {name=M59 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 1320 0 0 {name=l236 lab=wd3}
C {devices/lab_pin.sym} 3580 1350 0 0 {name=l237 lab=wd2}
C {devices/lab_pin.sym} 3620 1380 0 0 {name=l238 lab=wp3}
C {devices/lab_pin.sym} 3620 1350 0 0 {name=l239 lab=vdd}
T {1 fin rvt: sample delay, pull-up at the output of a 2-device stack} 3640 1305 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3600 1500 0 0 {name=M60 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 1470 0 0 {name=l240 lab=wn3}
C {devices/lab_pin.sym} 3580 1500 0 0 {name=l241 lab=wd2}
C {devices/lab_pin.sym} 3620 1530 0 0 {name=l242 lab=vss}
C {devices/lab_pin.sym} 3620 1500 0 0 {name=l243 lab=vss}
T {1 fin rvt: sample delay, pull-down at the rail of a 2-device stack} 3640 1455 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3600 1650 0 0 {name=M61 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 1620 0 0 {name=l244 lab=wd3}
C {devices/lab_pin.sym} 3580 1650 0 0 {name=l245 lab=wd2}
C {devices/lab_pin.sym} 3620 1680 0 0 {name=l246 lab=wn3}
C {devices/lab_pin.sym} 3620 1650 0 0 {name=l247 lab=vss}
T {1 fin rvt: sample delay, pull-down at the output of a 2-device stack} 3640 1605 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 3600 1800 0 0 {name=M62 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 1770 0 0 {name=l248 lab=wp4}
C {devices/lab_pin.sym} 3580 1800 0 0 {name=l249 lab=wd3}
C {devices/lab_pin.sym} 3620 1830 0 0 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 3620 1800 0 0 {name=l251 lab=vdd}
T {1 fin rvt: sample delay, pull-up at the rail of a 2-device stack} 3640 1755 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 3600 1950 0 0 {name=M63 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 1920 0 0 {name=l252 lab=wclk}
C {devices/lab_pin.sym} 3580 1950 0 0 {name=l253 lab=wd3}
C {devices/lab_pin.sym} 3620 1980 0 0 {name=l254 lab=wp4}
C {devices/lab_pin.sym} 3620 1950 0 0 {name=l255 lab=vdd}
T {1 fin rvt: sample delay, pull-up at the output of a 2-device stack} 3640 1905 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3600 2100 0 0 {name=M64 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 2070 0 0 {name=l256 lab=wn4}
C {devices/lab_pin.sym} 3580 2100 0 0 {name=l257 lab=wd3}
C {devices/lab_pin.sym} 3620 2130 0 0 {name=l258 lab=vss}
C {devices/lab_pin.sym} 3620 2100 0 0 {name=l259 lab=vss}
T {1 fin rvt: sample delay, pull-down at the rail of a 2-device stack} 3640 2055 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3600 2250 0 0 {name=M65 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 2220 0 0 {name=l260 lab=wclk}
C {devices/lab_pin.sym} 3580 2250 0 0 {name=l261 lab=wd3}
C {devices/lab_pin.sym} 3620 2280 0 0 {name=l262 lab=wn4}
C {devices/lab_pin.sym} 3620 2250 0 0 {name=l263 lab=vss}
T {1 fin rvt: sample delay, pull-down at the output of a 2-device stack} 3640 2205 0 0 0.2 0.2 {}
C {symbols/DFFHQNx1_ASAP7_75t_R.sym} 4200 0 0 0 {name=x4}
C {devices/lab_pin.sym} 4140 0 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 4140 20 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 4140 40 0 0 {name=l156 lab=wclk}
C {devices/lab_pin.sym} 4140 60 0 0 {name=l157 lab=same}
C {devices/lab_pin.sym} 4140 80 0 0 {name=l158 lab=wide}
T {samples equality after the delay, so QN is high while only one flop is set} 4250 -30 0 0 0.2 0.2 {}
