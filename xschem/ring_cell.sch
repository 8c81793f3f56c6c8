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
C {symbols/nfet.sym} 200 0 0 0 {name=M1 model=nmos_lvt l=20n nfin=128}
T {128 fins: switches the whole tail at the 0.35 V swing} 240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=outn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {symbols/nfet.sym} 600 0 0 0 {name=M2 model=nmos_lvt l=20n nfin=128}
T {128 fins: matched to M1} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=outp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {symbols/nfet.sym} 1000 0 0 0 {name=M3a model=nmos_lvt l=20n nfin=96}
T {96 fins, one of 2: tail unit, four times the vbn diode} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l19 lab=e3a}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
C {devices/res.sym} 1400 0 0 0 {name=R3a value=187.5 m=1}
T {0.1 V of degeneration, as in the vbn diode} 1430 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l21 lab=e3a}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l22 lab=vss}
C {symbols/nfet.sym} 1800 0 0 0 {name=M3b model=nmos_lvt l=20n nfin=96}
T {96 fins, one of 2: tail unit, four times the vbn diode} 1840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l24 lab=vbn}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l25 lab=e3b}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l26 lab=vss}
C {devices/res.sym} 2200 0 0 0 {name=R3b value=187.5 m=1}
T {0.1 V of degeneration, as in the vbn diode} 2230 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l27 lab=e3b}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l28 lab=vss}
C {symbols/pfet.sym} 2600 0 0 0 {name=M4a1 model=pmos_slvt l=20n nfin=28}
T {28 fins, one of 2 a side: load set by vbp, four times a replica share} 2640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l29 lab=outn}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l32 lab=vdd}
C {symbols/pfet.sym} 3000 0 0 0 {name=M4a2 model=pmos_slvt l=20n nfin=28}
T {28 fins, one of 2 a side: load set by vbp, four times a replica share} 3040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l33 lab=outn}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l36 lab=vdd}
C {symbols/pfet.sym} 200 300 0 0 {name=M5a1 model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 2 a side: diode half of the symmetric load, holds the low level near the replica's} 240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 270 0 0 {name=l37 lab=outn}
C {devices/lab_pin.sym} 180 300 0 0 {name=l38 lab=outn}
C {devices/lab_pin.sym} 220 330 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 220 300 0 0 {name=l40 lab=vdd}
C {symbols/pfet.sym} 600 300 0 0 {name=M5a2 model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 2 a side: diode half of the symmetric load, holds the low level near the replica's} 640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 0 {name=l41 lab=outn}
C {devices/lab_pin.sym} 580 300 0 0 {name=l42 lab=outn}
C {devices/lab_pin.sym} 620 330 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 620 300 0 0 {name=l44 lab=vdd}
C {symbols/pfet.sym} 1000 300 0 0 {name=M4b1 model=pmos_slvt l=20n nfin=28}
T {28 fins, one of 2 a side: load set by vbp, four times a replica share} 1040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l45 lab=outp}
C {devices/lab_pin.sym} 980 300 0 0 {name=l46 lab=vbp}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l48 lab=vdd}
C {symbols/pfet.sym} 1400 300 0 0 {name=M4b2 model=pmos_slvt l=20n nfin=28}
T {28 fins, one of 2 a side: load set by vbp, four times a replica share} 1440 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l49 lab=outp}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l52 lab=vdd}
C {symbols/pfet.sym} 1800 300 0 0 {name=M5b1 model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 2 a side: diode half of the symmetric load, holds the low level near the replica's} 1840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l53 lab=outp}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l54 lab=outp}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l56 lab=vdd}
C {symbols/pfet.sym} 2200 300 0 0 {name=M5b2 model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 2 a side: diode half of the symmetric load, holds the low level near the replica's} 2240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l57 lab=outp}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l58 lab=outp}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l60 lab=vdd}
C {symbols/pfet.sym} 2600 300 0 0 {name=M6 model=pmos_slvt l=20n nfin=64}
T {64 fins: restoring pair, gm below the load conductance at the lowest tail current} 2640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l61 lab=outn}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l62 lab=outp}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l64 lab=vdd}
C {symbols/pfet.sym} 3000 300 0 0 {name=M7 model=pmos_slvt l=20n nfin=64}
T {64 fins: matched to M6} 3040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l65 lab=outp}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l66 lab=outn}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 3020 300 0 0 {name=l68 lab=vdd}
