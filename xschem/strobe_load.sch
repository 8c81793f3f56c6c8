v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -300 -570 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -300 -540 0 0 {name=p3 lab=vss}
C {devices/res.sym} 0 0 0 0 {name=R1 value=50 m=1}
T {50: a third of the 150 ohm line} 20 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=line1}
C {devices/capa.sym} 300 0 0 0 {name=C1 value=20f}
T {20f: a third of the 60 fF line} 320 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=line1}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=vss}
C {devices/res.sym} 600 0 0 0 {name=R2 value=50 m=1}
T {50: a third of the 150 ohm line} 620 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=line1}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 lab=line2}
C {devices/capa.sym} 900 0 0 0 {name=C2 value=20f}
T {20f: a third of the 60 fF line} 920 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l7 lab=line2}
C {devices/lab_pin.sym} 900 30 0 0 {name=l8 lab=vss}
C {devices/res.sym} 1200 0 0 0 {name=R3 value=50 m=1}
T {50: a third of the 150 ohm line} 1220 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l9 lab=line2}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l10 lab=line3}
C {devices/capa.sym} 1500 0 0 0 {name=C3 value=20f}
T {20f: a third of the 60 fF line} 1520 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l11 lab=line3}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l12 lab=vss}
C {symbols/INVx4_ASAP7_75t_R.sym} 0 200 0 0 {name=x1}
T {strobe leaf inverter} -40 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 200 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} -60 220 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} -60 240 0 0 {name=l15 lab=line3}
C {devices/lab_pin.sym} -60 260 0 0 {name=l16 lab=leaf1}
C {devices/capa.sym} 300 200 0 0 {name=C4 value=10f}
T {10f: leaf load} 320 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 170 0 0 {name=l17 lab=leaf1}
C {devices/lab_pin.sym} 300 230 0 0 {name=l18 lab=vss}
C {symbols/INVx4_ASAP7_75t_R.sym} 600 200 0 0 {name=x2}
T {strobe leaf inverter} 560 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 200 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 540 220 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 540 240 0 0 {name=l21 lab=line3}
C {devices/lab_pin.sym} 540 260 0 0 {name=l22 lab=leaf2}
C {devices/capa.sym} 900 200 0 0 {name=C5 value=10f}
T {10f: leaf load} 920 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 170 0 0 {name=l23 lab=leaf2}
C {devices/lab_pin.sym} 900 230 0 0 {name=l24 lab=vss}
C {symbols/INVx4_ASAP7_75t_R.sym} 1200 200 0 0 {name=x3}
T {strobe leaf inverter} 1160 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1140 220 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1140 240 0 0 {name=l27 lab=line3}
C {devices/lab_pin.sym} 1140 260 0 0 {name=l28 lab=leaf3}
C {devices/capa.sym} 1500 200 0 0 {name=C6 value=10f}
T {10f: leaf load} 1520 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l29 lab=leaf3}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l30 lab=vss}
C {symbols/INVx4_ASAP7_75t_R.sym} 0 400 0 0 {name=x4}
T {strobe leaf inverter} -40 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 400 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} -60 420 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} -60 440 0 0 {name=l33 lab=line3}
C {devices/lab_pin.sym} -60 460 0 0 {name=l34 lab=leaf4}
C {devices/capa.sym} 300 400 0 0 {name=C7 value=10f}
T {10f: leaf load} 320 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 370 0 0 {name=l35 lab=leaf4}
C {devices/lab_pin.sym} 300 430 0 0 {name=l36 lab=vss}
