v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} -300 -570 0 0 {name=p2 lab=div_rst}
C {devices/ipin.sym} -300 -540 0 0 {name=p3 lab=n4}
C {devices/ipin.sym} -300 -510 0 0 {name=p4 lab=mod_outb}
C {devices/opin.sym} -300 -480 0 0 {name=p5 lab=mod_in}
C {devices/opin.sym} -300 -450 0 0 {name=p6 lab=rst}
C {devices/opin.sym} -300 -420 0 0 {name=p7 lab=rstb}
C {devices/iopin.sym} -300 -390 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 -360 0 0 {name=p9 lab=vss}
C {symbols/pfet.sym} 0 0 0 0 {name=M1 model=pmos_rvt l=20n nfin=2}
T {2 fins: clocked inverter of the release flop} 40 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=in_top}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=div_rst}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {symbols/pfet.sym} 300 0 0 0 {name=M2 model=pmos_rvt l=20n nfin=2}
T {2 fins: clock device beside the output} 340 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=sample}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=in_top}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {symbols/nfet.sym} 600 0 0 0 {name=M3 model=nmos_rvt l=20n nfin=2}
T {2 fins: clocked inverter pull-down} 640 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=sample}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=div_rst}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {symbols/tspc_latch.sym} 900 0 0 0 {name=x1}
T {release flop output, high when counting} 860 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 0 0 0 {name=l13 lab=sample}
C {devices/lab_pin.sym} 840 20 0 0 {name=l14 lab=ck}
C {devices/lab_pin.sym} 840 40 0 0 {name=l15 lab=released}
C {devices/lab_pin.sym} 840 60 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 840 80 0 0 {name=l17 lab=vss}
C {symbols/nfet.sym} 1200 0 0 0 {name=M12 model=nmos_rvt l=20n nfin=1}
T {1 fin: asserts reset at once and holds it without a clock} 1240 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l18 lab=released}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=div_rst}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l21 lab=vss}
C {symbols/pfet.sym} 1500 0 0 0 {name=M4 model=pmos_rvt l=20n nfin=2}
T {2 fins: reset assertion has no timing} 1540 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l22 lab=rst}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 lab=released}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l25 lab=vdd}
C {symbols/nfet.sym} 0 200 0 0 {name=M5 model=nmos_rvt l=20n nfin=4}
T {4 fins: release reaches the four cells within one cycle} 40 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l26 lab=rst}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 lab=released}
C {devices/lab_pin.sym} 20 230 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l29 lab=vss}
C {symbols/pfet.sym} 300 200 0 0 {name=M6 model=pmos_rvt l=20n nfin=1}
T {1 fin: drives the four holder gates} 340 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 170 0 0 {name=l30 lab=rstb}
C {devices/lab_pin.sym} 280 200 0 0 {name=l31 lab=rst}
C {devices/lab_pin.sym} 320 230 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 320 200 0 0 {name=l33 lab=vdd}
C {symbols/nfet.sym} 600 200 0 0 {name=M7 model=nmos_rvt l=20n nfin=1}
T {1 fin: drives the four holder gates} 640 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 0 {name=l34 lab=rstb}
C {devices/lab_pin.sym} 580 200 0 0 {name=l35 lab=rst}
C {devices/lab_pin.sym} 620 230 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l37 lab=vss}
C {symbols/pfet.sym} 900 200 0 0 {name=M8 model=pmos_rvt l=20n nfin=2}
T {2 fins: NAND pull-up} 940 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 170 0 0 {name=l38 lab=mod_in}
C {devices/lab_pin.sym} 880 200 0 0 {name=l39 lab=mod_outb}
C {devices/lab_pin.sym} 920 230 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 920 200 0 0 {name=l41 lab=vdd}
C {symbols/pfet.sym} 1200 200 0 0 {name=M9 model=pmos_rvt l=20n nfin=1}
T {1 fin: static code} 1240 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l42 lab=mod_in}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l43 lab=n4}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l45 lab=vdd}
C {symbols/nfet.sym} 1500 200 0 0 {name=M10 model=nmos_rvt l=20n nfin=2}
T {2 fins: NAND pull-down} 1540 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l46 lab=mod_in}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l47 lab=mod_outb}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l48 lab=extend}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l49 lab=vss}
C {symbols/nfet.sym} 0 400 0 0 {name=M11 model=nmos_rvt l=20n nfin=2}
T {2 fins: NAND pull-down} 40 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l50 lab=extend}
C {devices/lab_pin.sym} -20 400 0 0 {name=l51 lab=n4}
C {devices/lab_pin.sym} 20 430 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l53 lab=vss}
