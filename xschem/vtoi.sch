v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=vmid}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=vswtap}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=pbias}
C {devices/ipin.sym} -300 -280 0 0 {name=p5 lab=enb}
C {devices/opin.sym} -300 -250 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} -300 -220 0 0 {name=p7 lab=vsw}
C {devices/iopin.sym} -300 -190 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 -160 0 0 {name=p9 lab=vss}
C {symbols/nfet.sym} 200 0 0 0 {name=M1 model=nmos_slvt l=20n nfin=512}
T {512 fins slvt: weak inversion, source stays above 50 mV at vlo} 240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l11 lab=vctrl}
C {devices/lab_pin.sym} 220 30 0 0 {name=l12 lab=s1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l13 lab=vss}
C {symbols/nfet.sym} 600 0 0 0 {name=M2 model=nmos_slvt l=20n nfin=512}
T {512 fins: matched to M1, its drain takes I2 from the tail diode} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=vmid}
C {devices/lab_pin.sym} 620 30 0 0 {name=l16 lab=s2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l17 lab=vss}
C {devices/res.sym} 1000 0 0 0 {name=R1 value=27k m=1}
T {degeneration: 0.4 of the tail current at vlo and vhi} 1030 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l18 lab=s1}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l19 lab=s2}
C {symbols/nfet.sym} 1400 0 0 0 {name=M3 model=nmos_lvt l=100n nfin=96}
T {96 fins, 100n: pair tail in weak inversion} 1440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l20 lab=s1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l21 lab=nb}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l23 lab=vss}
C {symbols/nfet.sym} 1800 0 0 0 {name=M4 model=nmos_lvt l=100n nfin=96}
T {96 fins, 100n: reference-side tail at a fixed drain voltage} 1840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l24 lab=s2}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l25 lab=nb}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l27 lab=vss}
C {symbols/nfet.sym} 2200 0 0 0 {name=M5 model=nmos_lvt l=100n nfin=96}
T {96 fins: tail bias diode} 2240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l28 lab=nb}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l29 lab=nb}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l31 lab=vss}
C {symbols/pfet.sym} 2600 0 0 0 {name=M6 model=pmos_rvt l=60n nfin=4}
T {4 fins: 10 uA tail bias} 2640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l32 lab=nb}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l33 lab=pbias}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l35 lab=vdd}
C {symbols/pfet.sym} 3000 0 0 0 {name=M7 model=pmos_rvt l=60n nfin=12}
T {12 fins: fixed current, tail diode plus I2 at vmid} 3040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l36 lab=vbn}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l37 lab=pbias}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l39 lab=vdd}
C {symbols/nfet.sym} 200 300 0 0 {name=M8 model=nmos_lvt l=40n nfin=2}
T {2 fins, 40n: 1/24 of a ring tail} 240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 270 0 0 {name=l40 lab=vbn}
C {devices/lab_pin.sym} 180 300 0 0 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 220 330 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 220 300 0 0 {name=l43 lab=vss}
C {devices/capa.sym} 600 300 0 0 {name=C1 value=200f m=1}
T {decouples vbn, pole near 400 MHz} 630 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 270 0 0 {name=l44 lab=vbn}
C {devices/lab_pin.sym} 600 330 0 0 {name=l45 lab=vss}
C {symbols/nfet.sym} 1000 300 0 0 {name=M9 model=nmos_lvt l=40n nfin=1}
T {1 fin: copy of the tail current for the swing target} 1040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l46 lab=pc}
C {devices/lab_pin.sym} 980 300 0 0 {name=l47 lab=vbn}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l49 lab=vss}
C {symbols/pfet.sym} 1400 300 0 0 {name=M10 model=pmos_lvt l=60n nfin=4}
T {4 fins: mirror diode} 1440 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l50 lab=pc}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l51 lab=pc}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l53 lab=vdd}
C {symbols/pfet.sym} 1800 300 0 0 {name=M11 model=pmos_lvt l=60n nfin=4}
T {4 fins: raises the swing target with tail current} 1840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l54 lab=vsw}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l55 lab=pc}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l57 lab=vdd}
C {devices/res.sym} 2200 300 0 0 {name=R2 value=14.7k m=1}
T {0.13 V of swing target per unit of tail current} 2230 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 270 0 0 {name=l58 lab=vsw}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l59 lab=vswtap}
C {symbols/nfet.sym} 2600 300 0 0 {name=M12 model=nmos_lvt l=40n nfin=1}
T {1 fin: holds vbn low when disabled, against the pair's path through M2} 2640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l60 lab=vbn}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l61 lab=enb}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l63 lab=vss}
