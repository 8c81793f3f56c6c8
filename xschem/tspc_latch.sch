v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 -570 0 0 {name=p2 lab=ck}
C {devices/opin.sym} -300 -540 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -300 -510 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -480 0 0 {name=p5 lab=vss}
C {symbols/pfet.sym} 0 0 0 0 {name=M1 model=pmos_rvt l=20n nfin=2}
T {2 fins: precharge within the low half at the top rate} 40 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {symbols/nfet.sym} 300 0 0 0 {name=M2 model=nmos_rvt l=20n nfin=3}
T {3 fins: two-high evaluate stack discharges y early in the high half} 340 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=y}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=d}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=foot}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {symbols/nfet.sym} 600 0 0 0 {name=M3 model=nmos_rvt l=20n nfin=3}
T {3 fins: clock foot of the evaluate stack} 640 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=foot}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=ck}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {symbols/pfet.sym} 900 0 0 0 {name=M4 model=pmos_rvt l=20n nfin=3}
T {3 fins: output rise into the next cell's clock load} 940 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=q}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=y}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {symbols/nfet.sym} 1200 0 0 0 {name=M5 model=nmos_rvt l=20n nfin=3}
T {3 fins: two-high output fall matched to the rise} 1240 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=q}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=y}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=hold}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {symbols/nfet.sym} 1500 0 0 0 {name=M6 model=nmos_rvt l=20n nfin=3}
T {3 fins: clock foot of the output stage} 1540 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=hold}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=ck}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
