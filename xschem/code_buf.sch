v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=a}
C {devices/opin.sym} -300 -570 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -300 -540 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -510 0 0 {name=p4 lab=vss}
C {symbols/BUFx2_ASAP7_75t_R.sym} 0 0 0 0 {name=x1}
T {kit buffer gives real edges} -40 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} -60 20 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -60 40 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} -60 60 0 0 {name=l4 lab=y}
