v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=ck}
C {devices/opin.sym} -300 -570 0 0 {name=p2 lab=q}
C {devices/iopin.sym} -300 -540 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -510 0 0 {name=p4 lab=vss}
C {symbols/pfet.sym} 0 0 0 0 {name=M1 model=pmos_rvt l=20n nfin=3}
T {3 fins: pull-up must finish in the low half} 40 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=in_top}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=q}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {symbols/pfet.sym} 300 0 0 0 {name=M2 model=pmos_rvt l=20n nfin=3}
T {3 fins: clock device beside the output} 340 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=toggle}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=in_top}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {symbols/nfet.sym} 600 0 0 0 {name=M3 model=nmos_rvt l=20n nfin=2}
T {2 fins: pull-down of the toggle} 640 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=toggle}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=q}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {symbols/tspc_latch.sym} 900 0 0 0 {name=x1}
T {toggle latch} 860 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 0 0 0 {name=l13 lab=toggle}
C {devices/lab_pin.sym} 840 20 0 0 {name=l14 lab=ck}
C {devices/lab_pin.sym} 840 40 0 0 {name=l15 lab=q}
C {devices/lab_pin.sym} 840 60 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 840 80 0 0 {name=l17 lab=vss}
