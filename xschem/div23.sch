v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} -300 -570 0 0 {name=p2 lab=mod_in}
C {devices/ipin.sym} -300 -540 0 0 {name=p3 lab=program}
C {devices/ipin.sym} -300 -510 0 0 {name=p4 lab=rst}
C {devices/ipin.sym} -300 -480 0 0 {name=p5 lab=rstb}
C {devices/opin.sym} -300 -450 0 0 {name=p6 lab=out}
C {devices/opin.sym} -300 -420 0 0 {name=p7 lab=mod_out}
C {devices/opin.sym} -300 -390 0 0 {name=p8 lab=mod_outb}
C {devices/iopin.sym} -300 -360 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 -330 0 0 {name=p10 lab=vss}
C {symbols/pfet.sym} 0 0 0 0 {name=M1 model=pmos_rvt l=20n nfin=3}
T {3 fins: four-high pull-up must finish in the low half} 40 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=pull1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=out}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {symbols/pfet.sym} 300 0 0 0 {name=M2 model=pmos_rvt l=20n nfin=3}
T {3 fins: swallow branch of the pull-up} 340 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=pull2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=mod_out}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=pull1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {symbols/pfet.sym} 600 0 0 0 {name=M3 model=pmos_rvt l=20n nfin=3}
T {3 fins: swallow branch of the pull-up} 640 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=pull2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=program}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=pull1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {symbols/pfet.sym} 900 0 0 0 {name=M4 model=pmos_rvt l=20n nfin=3}
T {3 fins: reset cuts the pull-up} 940 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=pull3}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=rst}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=pull2}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {symbols/pfet.sym} 1200 0 0 0 {name=M5 model=pmos_rvt l=20n nfin=3}
T {3 fins: clock device beside the output to avoid charge sharing} 1240 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=next}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=ck}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=pull3}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
C {symbols/nfet.sym} 1500 0 0 0 {name=M6 model=nmos_rvt l=20n nfin=2}
T {2 fins: pull-down of the toggle} 1540 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=next}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=out}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {symbols/nfet.sym} 0 200 0 0 {name=M7 model=nmos_rvt l=20n nfin=2}
T {2 fins: swallows one cycle when the modulus arrives; at the foot of the stack} 40 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=swallow}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=mod_out}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
C {symbols/nfet.sym} 300 200 0 0 {name=M8 model=nmos_rvt l=20n nfin=2}
T {2 fins: only when the program bit is set; on top, so a cleared bit keeps next off the swallow node} 340 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 170 0 0 {name=l29 lab=next}
C {devices/lab_pin.sym} 280 200 0 0 {name=l30 lab=program}
C {devices/lab_pin.sym} 320 230 0 0 {name=l31 lab=swallow}
C {devices/lab_pin.sym} 320 200 0 0 {name=l32 lab=vss}
C {symbols/nfet.sym} 600 200 0 0 {name=M9 model=nmos_rvt l=20n nfin=1}
T {1 fin: reset holds out low while the clock runs} 640 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 0 {name=l33 lab=next}
C {devices/lab_pin.sym} 580 200 0 0 {name=l34 lab=rst}
C {devices/lab_pin.sym} 620 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l36 lab=vss}
C {symbols/tspc_latch.sym} 900 200 0 0 {name=x1}
T {output latch of the divide-by-2/3 state} 860 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 200 0 0 {name=l37 lab=next}
C {devices/lab_pin.sym} 840 220 0 0 {name=l38 lab=ck}
C {devices/lab_pin.sym} 840 240 0 0 {name=l39 lab=out}
C {devices/lab_pin.sym} 840 260 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 840 280 0 0 {name=l41 lab=vss}
C {symbols/pfet.sym} 1200 200 0 0 {name=M10 model=pmos_rvt l=20n nfin=2}
T {2 fins: parallel pull-up} 1240 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l42 lab=nand_top}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l43 lab=mod_in}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l45 lab=vdd}
C {symbols/pfet.sym} 1500 200 0 0 {name=M11 model=pmos_rvt l=20n nfin=2}
T {2 fins: parallel pull-up} 1540 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l46 lab=nand_top}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l47 lab=out}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l49 lab=vdd}
C {symbols/pfet.sym} 0 400 0 0 {name=M12 model=pmos_rvt l=20n nfin=2}
T {2 fins: clock device beside the output} 40 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l50 lab=sample}
C {devices/lab_pin.sym} -20 400 0 0 {name=l51 lab=ck}
C {devices/lab_pin.sym} 20 430 0 0 {name=l52 lab=nand_top}
C {devices/lab_pin.sym} 20 400 0 0 {name=l53 lab=vdd}
C {symbols/nfet.sym} 300 400 0 0 {name=M13 model=nmos_rvt l=20n nfin=2}
T {2 fins: two-high pull-down} 340 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 370 0 0 {name=l54 lab=sample}
C {devices/lab_pin.sym} 280 400 0 0 {name=l55 lab=mod_in}
C {devices/lab_pin.sym} 320 430 0 0 {name=l56 lab=nand_low}
C {devices/lab_pin.sym} 320 400 0 0 {name=l57 lab=vss}
C {symbols/nfet.sym} 600 400 0 0 {name=M14 model=nmos_rvt l=20n nfin=2}
T {2 fins: two-high pull-down} 640 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 370 0 0 {name=l58 lab=nand_low}
C {devices/lab_pin.sym} 580 400 0 0 {name=l59 lab=out}
C {devices/lab_pin.sym} 620 430 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l61 lab=vss}
C {symbols/tspc_latch.sym} 900 400 0 0 {name=x2}
T {modulus latch, samples mod_in while out is high} 860 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 400 0 0 {name=l62 lab=sample}
C {devices/lab_pin.sym} 840 420 0 0 {name=l63 lab=ck}
C {devices/lab_pin.sym} 840 440 0 0 {name=l64 lab=mod_outb}
C {devices/lab_pin.sym} 840 460 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 840 480 0 0 {name=l66 lab=vss}
C {symbols/pfet.sym} 1200 400 0 0 {name=M15 model=pmos_rvt l=20n nfin=2}
T {2 fins: drives the previous cell or fb} 1240 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l67 lab=mod_out}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l68 lab=mod_outb}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l70 lab=vdd}
C {symbols/nfet.sym} 1500 400 0 0 {name=M16 model=nmos_rvt l=20n nfin=2}
T {2 fins: drives the previous cell or fb} 1540 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l71 lab=mod_out}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l72 lab=mod_outb}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l74 lab=vss}
C {symbols/nfet.sym} 0 600 0 0 {name=M17 model=nmos_rvt l=20n nfin=1}
T {1 fin: holds out low while the cell's clock is stopped in reset} 40 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l75 lab=out}
C {devices/lab_pin.sym} -20 600 0 0 {name=l76 lab=rst}
C {devices/lab_pin.sym} 20 630 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l78 lab=vss}
C {symbols/pfet.sym} 300 600 0 0 {name=M18 model=pmos_rvt l=20n nfin=1}
T {1 fin: holds mod_outb high while the clock is stopped in reset} 340 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 570 0 0 {name=l79 lab=mod_outb}
C {devices/lab_pin.sym} 280 600 0 0 {name=l80 lab=rstb}
C {devices/lab_pin.sym} 320 630 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 320 600 0 0 {name=l82 lab=vdd}
