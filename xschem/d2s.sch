v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -570 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -540 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 -510 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -480 0 0 {name=p5 lab=vss}
C {devices/capa.sym} 0 0 0 0 {name=CP value=2f}
T {2f: couples the ring swing, sets no DC on the ring} 20 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=gate_p}
C {devices/res.sym} 300 0 0 0 {name=RP value=2meg m=1}
T {2meg: self bias at the trip point, corner far below 1 GHz} 320 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=slice_p}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=gate_p}
C {symbols/pfet.sym} 600 0 0 0 {name=MP1a model=pmos_lvt l=20n nfin=1}
T {1 fin unit: separately drawn units average the trip-point offset} 640 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l5 lab=slice_p}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=gate_p}
C {devices/lab_pin.sym} 620 30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 lab=vdd}
C {symbols/nfet.sym} 900 0 0 0 {name=MP1b model=nmos_lvt l=20n nfin=1}
T {1 fin unit: same} 940 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l9 lab=slice_p}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 lab=gate_p}
C {devices/lab_pin.sym} 920 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l12 lab=vss}
C {symbols/pfet.sym} 1200 0 0 0 {name=MP2a model=pmos_lvt l=20n nfin=1}
T {1 fin unit: separately drawn units average the trip-point offset} 1240 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=slice_p}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=gate_p}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {symbols/nfet.sym} 1500 0 0 0 {name=MP2b model=nmos_lvt l=20n nfin=1}
T {1 fin unit: same} 1540 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l17 lab=slice_p}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 lab=gate_p}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l20 lab=vss}
C {symbols/pfet.sym} 0 200 0 0 {name=MP3a model=pmos_lvt l=20n nfin=1}
T {1 fin unit: separately drawn units average the trip-point offset} 40 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l21 lab=slice_p}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=gate_p}
C {devices/lab_pin.sym} 20 230 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l24 lab=vdd}
C {symbols/nfet.sym} 300 200 0 0 {name=MP3b model=nmos_lvt l=20n nfin=1}
T {1 fin unit: same} 340 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 170 0 0 {name=l25 lab=slice_p}
C {devices/lab_pin.sym} 280 200 0 0 {name=l26 lab=gate_p}
C {devices/lab_pin.sym} 320 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 200 0 0 {name=l28 lab=vss}
C {symbols/pfet.sym} 600 200 0 0 {name=MP4a model=pmos_lvt l=20n nfin=1}
T {1 fin unit: separately drawn units average the trip-point offset} 640 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 0 {name=l29 lab=slice_p}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=gate_p}
C {devices/lab_pin.sym} 620 230 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 620 200 0 0 {name=l32 lab=vdd}
C {symbols/nfet.sym} 900 200 0 0 {name=MP4b model=nmos_lvt l=20n nfin=1}
T {1 fin unit: same} 940 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 170 0 0 {name=l33 lab=slice_p}
C {devices/lab_pin.sym} 880 200 0 0 {name=l34 lab=gate_p}
C {devices/lab_pin.sym} 920 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 920 200 0 0 {name=l36 lab=vss}
C {symbols/pfet.sym} 1200 200 0 0 {name=MPc model=pmos_lvt l=20n nfin=2}
T {2 fins: second gain stage to full swing} 1240 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l37 lab=rail_p}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=slice_p}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 lab=vdd}
C {symbols/nfet.sym} 1500 200 0 0 {name=MPd model=nmos_lvt l=20n nfin=2}
T {2 fins: second gain stage} 1540 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l41 lab=rail_p}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l42 lab=slice_p}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l44 lab=vss}
C {symbols/pfet.sym} 0 400 0 0 {name=MPe model=pmos_lvt l=20n nfin=2}
T {2 fins: cross coupling averages the two sides' edges} 40 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l45 lab=rail_n}
C {devices/lab_pin.sym} -20 400 0 0 {name=l46 lab=rail_p}
C {devices/lab_pin.sym} 20 430 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l48 lab=vdd}
C {symbols/nfet.sym} 300 400 0 0 {name=MPf model=nmos_lvt l=20n nfin=2}
T {2 fins: cross coupling} 340 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 370 0 0 {name=l49 lab=rail_n}
C {devices/lab_pin.sym} 280 400 0 0 {name=l50 lab=rail_p}
C {devices/lab_pin.sym} 320 430 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 320 400 0 0 {name=l52 lab=vss}
C {devices/capa.sym} 600 400 0 0 {name=CN value=2f}
T {2f: couples the ring swing, sets no DC on the ring} 620 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 370 0 0 {name=l53 lab=inn}
C {devices/lab_pin.sym} 600 430 0 0 {name=l54 lab=gate_n}
C {devices/res.sym} 900 400 0 0 {name=RN value=2meg m=1}
T {2meg: self bias at the trip point, corner far below 1 GHz} 920 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 370 0 0 {name=l55 lab=slice_n}
C {devices/lab_pin.sym} 900 430 0 0 {name=l56 lab=gate_n}
C {symbols/pfet.sym} 1200 400 0 0 {name=MN1a model=pmos_lvt l=20n nfin=1}
T {1 fin unit: separately drawn units average the trip-point offset} 1240 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l57 lab=slice_n}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l58 lab=gate_n}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l60 lab=vdd}
C {symbols/nfet.sym} 1500 400 0 0 {name=MN1b model=nmos_lvt l=20n nfin=1}
T {1 fin unit: same} 1540 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l61 lab=slice_n}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l62 lab=gate_n}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l64 lab=vss}
C {symbols/pfet.sym} 0 600 0 0 {name=MN2a model=pmos_lvt l=20n nfin=1}
T {1 fin unit: separately drawn units average the trip-point offset} 40 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l65 lab=slice_n}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=gate_n}
C {devices/lab_pin.sym} 20 630 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l68 lab=vdd}
C {symbols/nfet.sym} 300 600 0 0 {name=MN2b model=nmos_lvt l=20n nfin=1}
T {1 fin unit: same} 340 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 570 0 0 {name=l69 lab=slice_n}
C {devices/lab_pin.sym} 280 600 0 0 {name=l70 lab=gate_n}
C {devices/lab_pin.sym} 320 630 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 320 600 0 0 {name=l72 lab=vss}
C {symbols/pfet.sym} 600 600 0 0 {name=MN3a model=pmos_lvt l=20n nfin=1}
T {1 fin unit: separately drawn units average the trip-point offset} 640 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 570 0 0 {name=l73 lab=slice_n}
C {devices/lab_pin.sym} 580 600 0 0 {name=l74 lab=gate_n}
C {devices/lab_pin.sym} 620 630 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 620 600 0 0 {name=l76 lab=vdd}
C {symbols/nfet.sym} 900 600 0 0 {name=MN3b model=nmos_lvt l=20n nfin=1}
T {1 fin unit: same} 940 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 570 0 0 {name=l77 lab=slice_n}
C {devices/lab_pin.sym} 880 600 0 0 {name=l78 lab=gate_n}
C {devices/lab_pin.sym} 920 630 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 920 600 0 0 {name=l80 lab=vss}
C {symbols/pfet.sym} 1200 600 0 0 {name=MN4a model=pmos_lvt l=20n nfin=1}
T {1 fin unit: separately drawn units average the trip-point offset} 1240 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l81 lab=slice_n}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l82 lab=gate_n}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l84 lab=vdd}
C {symbols/nfet.sym} 1500 600 0 0 {name=MN4b model=nmos_lvt l=20n nfin=1}
T {1 fin unit: same} 1540 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l85 lab=slice_n}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l86 lab=gate_n}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l88 lab=vss}
C {symbols/pfet.sym} 0 800 0 0 {name=MNc model=pmos_lvt l=20n nfin=2}
T {2 fins: second gain stage to full swing} 40 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 770 0 0 {name=l89 lab=rail_n}
C {devices/lab_pin.sym} -20 800 0 0 {name=l90 lab=slice_n}
C {devices/lab_pin.sym} 20 830 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 0 {name=l92 lab=vdd}
C {symbols/nfet.sym} 300 800 0 0 {name=MNd model=nmos_lvt l=20n nfin=2}
T {2 fins: second gain stage} 340 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 770 0 0 {name=l93 lab=rail_n}
C {devices/lab_pin.sym} 280 800 0 0 {name=l94 lab=slice_n}
C {devices/lab_pin.sym} 320 830 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 320 800 0 0 {name=l96 lab=vss}
C {symbols/pfet.sym} 600 800 0 0 {name=MNe model=pmos_lvt l=20n nfin=2}
T {2 fins: cross coupling averages the two sides' edges} 640 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 770 0 0 {name=l97 lab=rail_p}
C {devices/lab_pin.sym} 580 800 0 0 {name=l98 lab=rail_n}
C {devices/lab_pin.sym} 620 830 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 620 800 0 0 {name=l100 lab=vdd}
C {symbols/nfet.sym} 900 800 0 0 {name=MNf model=nmos_lvt l=20n nfin=2}
T {2 fins: cross coupling} 940 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 770 0 0 {name=l101 lab=rail_p}
C {devices/lab_pin.sym} 880 800 0 0 {name=l102 lab=rail_n}
C {devices/lab_pin.sym} 920 830 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 920 800 0 0 {name=l104 lab=vss}
C {symbols/pfet.sym} 1200 800 0 0 {name=MO1 model=pmos_lvt l=20n nfin=4}
T {4 fins: output into the divider or post-divider} 1240 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l105 lab=out}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l106 lab=rail_n}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l108 lab=vdd}
C {symbols/nfet.sym} 1500 800 0 0 {name=MO2 model=nmos_lvt l=20n nfin=3}
T {3 fins: output} 1540 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l109 lab=out}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l110 lab=rail_n}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l112 lab=vss}
C {symbols/pfet.sym} 0 1000 0 0 {name=MO3 model=pmos_lvt l=20n nfin=4}
T {4 fins: matches the load of the other side} 40 930 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 970 0 0 {name=l113 lab=balance}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l114 lab=rail_p}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l116 lab=vdd}
C {symbols/nfet.sym} 300 1000 0 0 {name=MO4 model=nmos_lvt l=20n nfin=3}
T {3 fins: matches the load of the other side} 340 930 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 970 0 0 {name=l117 lab=balance}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l118 lab=rail_p}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l120 lab=vss}
