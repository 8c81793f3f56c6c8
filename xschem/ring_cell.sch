v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -300 -280 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -300 -250 0 0 {name=p6 lab=vbp}
C {devices/iopin.sym} -300 -220 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 -190 0 0 {name=p8 lab=vss}
C {symbols/nfet.sym} 200 0 0 0 {name=M1 model=nmos_lvt l=20n nfin=64}
T {64 fins: weak inversion for stage gain} 240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=outn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {symbols/nfet.sym} 600 0 0 0 {name=M2 model=nmos_lvt l=20n nfin=64}
T {64 fins: matched to M1} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=outp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {symbols/nfet.sym} 1000 0 0 0 {name=M3 model=nmos_lvt l=40n nfin=48}
T {48 fins, 40n: 24 times the bias diode, about 0.43 mA at vmid} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
C {symbols/pfet.sym} 1400 0 0 0 {name=M4 model=pmos_slvt l=20n nfin=24}
T {24 fins: triode load, vbp near 0.25 V at full current} 1440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l21 lab=outn}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l24 lab=vdd}
C {symbols/pfet.sym} 1800 0 0 0 {name=M5 model=pmos_slvt l=20n nfin=24}
T {24 fins: matched to M4} 1840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=outp}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
C {symbols/pfet.sym} 2200 0 0 0 {name=M6 model=pmos_slvt l=20n nfin=32}
T {32 fins: restoring pair, gm at balance well below the load conductance} 2240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l29 lab=outn}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l30 lab=outp}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l32 lab=vdd}
C {symbols/pfet.sym} 2600 0 0 0 {name=M7 model=pmos_slvt l=20n nfin=32}
T {32 fins: matched to M6} 2640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l33 lab=outp}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l34 lab=outn}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l36 lab=vdd}
