v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -300 -400 0 0 {name=p1 lab=vbn}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=rep}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -300 -280 0 0 {name=p5 lab=enb}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -220 0 0 {name=p7 lab=vss}
C {symbols/pfet.sym} 200 0 0 0 {name=M1a model=pmos_slvt l=20n nfin=2}
T {2 fins, one of 14: 2 times the first replica, so its own noise weighs less against its current} 240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l8 lab=rep}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l11 lab=vdd}
C {symbols/pfet.sym} 600 0 0 0 {name=M1b model=pmos_slvt l=20n nfin=2}
T {2 fins, one of 14: 2 times the first replica, so its own noise weighs less against its current} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l12 lab=rep}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l15 lab=vdd}
C {symbols/pfet.sym} 1000 0 0 0 {name=M1c model=pmos_slvt l=20n nfin=2}
T {2 fins, one of 14: 2 times the first replica, so its own noise weighs less against its current} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l16 lab=rep}
C {devices/lab_pin.sym} 980 0 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 lab=vdd}
C {symbols/pfet.sym} 1400 0 0 0 {name=M1d model=pmos_slvt l=20n nfin=2}
T {2 fins, one of 14: 2 times the first replica, so its own noise weighs less against its current} 1440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l20 lab=rep}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l23 lab=vdd}
C {symbols/pfet.sym} 1800 0 0 0 {name=M1e model=pmos_slvt l=20n nfin=2}
T {2 fins, one of 14: 2 times the first replica, so its own noise weighs less against its current} 1840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l24 lab=rep}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l27 lab=vdd}
C {symbols/pfet.sym} 2200 0 0 0 {name=M1f model=pmos_slvt l=20n nfin=2}
T {2 fins, one of 14: 2 times the first replica, so its own noise weighs less against its current} 2240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l28 lab=rep}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l31 lab=vdd}
C {symbols/pfet.sym} 2600 0 0 0 {name=M1g model=pmos_slvt l=20n nfin=2}
T {2 fins, one of 14: 2 times the first replica, so its own noise weighs less against its current} 2640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l32 lab=rep}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l35 lab=vdd}
C {symbols/pfet.sym} 3000 0 0 0 {name=M1h model=pmos_slvt l=20n nfin=2}
T {2 fins, one of 14: 2 times the first replica, so its own noise weighs less against its current} 3040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l36 lab=rep}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l37 lab=vbp}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l39 lab=vdd}
C {symbols/pfet.sym} 200 300 0 0 {name=M1i model=pmos_slvt l=20n nfin=2}
T {2 fins, one of 14: 2 times the first replica, so its own noise weighs less against its current} 240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 270 0 0 {name=l40 lab=rep}
C {devices/lab_pin.sym} 180 300 0 0 {name=l41 lab=vbp}
C {devices/lab_pin.sym} 220 330 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 220 300 0 0 {name=l43 lab=vdd}
C {symbols/pfet.sym} 600 300 0 0 {name=M1j model=pmos_slvt l=20n nfin=2}
T {2 fins, one of 14: 2 times the first replica, so its own noise weighs less against its current} 640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 0 {name=l44 lab=rep}
C {devices/lab_pin.sym} 580 300 0 0 {name=l45 lab=vbp}
C {devices/lab_pin.sym} 620 330 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 620 300 0 0 {name=l47 lab=vdd}
C {symbols/pfet.sym} 1000 300 0 0 {name=M1k model=pmos_slvt l=20n nfin=2}
T {2 fins, one of 14: 2 times the first replica, so its own noise weighs less against its current} 1040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l48 lab=rep}
C {devices/lab_pin.sym} 980 300 0 0 {name=l49 lab=vbp}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l51 lab=vdd}
C {symbols/pfet.sym} 1400 300 0 0 {name=M1l model=pmos_slvt l=20n nfin=2}
T {2 fins, one of 14: 2 times the first replica, so its own noise weighs less against its current} 1440 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l52 lab=rep}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l53 lab=vbp}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l55 lab=vdd}
C {symbols/pfet.sym} 1800 300 0 0 {name=M1m model=pmos_slvt l=20n nfin=2}
T {2 fins, one of 14: 2 times the first replica, so its own noise weighs less against its current} 1840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l56 lab=rep}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l59 lab=vdd}
C {symbols/pfet.sym} 2200 300 0 0 {name=M1n model=pmos_slvt l=20n nfin=2}
T {2 fins, one of 14: 2 times the first replica, so its own noise weighs less against its current} 2240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l60 lab=rep}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l61 lab=vbp}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l63 lab=vdd}
C {symbols/pfet.sym} 2600 300 0 0 {name=M2a model=pmos_slvt l=20n nfin=2}
T {2 fins, one of 8: cell diode loads at the scale of M1} 2640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l64 lab=rep}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l65 lab=rep}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l67 lab=vdd}
C {symbols/pfet.sym} 3000 300 0 0 {name=M2b model=pmos_slvt l=20n nfin=2}
T {2 fins, one of 8: cell diode loads at the scale of M1} 3040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l68 lab=rep}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l69 lab=rep}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 3020 300 0 0 {name=l71 lab=vdd}
C {symbols/pfet.sym} 200 600 0 0 {name=M2c model=pmos_slvt l=20n nfin=2}
T {2 fins, one of 8: cell diode loads at the scale of M1} 240 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 570 0 0 {name=l72 lab=rep}
C {devices/lab_pin.sym} 180 600 0 0 {name=l73 lab=rep}
C {devices/lab_pin.sym} 220 630 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 220 600 0 0 {name=l75 lab=vdd}
C {symbols/pfet.sym} 600 600 0 0 {name=M2d model=pmos_slvt l=20n nfin=2}
T {2 fins, one of 8: cell diode loads at the scale of M1} 640 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 570 0 0 {name=l76 lab=rep}
C {devices/lab_pin.sym} 580 600 0 0 {name=l77 lab=rep}
C {devices/lab_pin.sym} 620 630 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 620 600 0 0 {name=l79 lab=vdd}
C {symbols/pfet.sym} 1000 600 0 0 {name=M2e model=pmos_slvt l=20n nfin=2}
T {2 fins, one of 8: cell diode loads at the scale of M1} 1040 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l80 lab=rep}
C {devices/lab_pin.sym} 980 600 0 0 {name=l81 lab=rep}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l83 lab=vdd}
C {symbols/pfet.sym} 1400 600 0 0 {name=M2f model=pmos_slvt l=20n nfin=2}
T {2 fins, one of 8: cell diode loads at the scale of M1} 1440 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l84 lab=rep}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l85 lab=rep}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l87 lab=vdd}
C {symbols/pfet.sym} 1800 600 0 0 {name=M2g model=pmos_slvt l=20n nfin=2}
T {2 fins, one of 8: cell diode loads at the scale of M1} 1840 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l88 lab=rep}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l89 lab=rep}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l91 lab=vdd}
C {symbols/pfet.sym} 2200 600 0 0 {name=M2h model=pmos_slvt l=20n nfin=2}
T {2 fins, one of 8: cell diode loads at the scale of M1} 2240 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l92 lab=rep}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l93 lab=rep}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l95 lab=vdd}
C {symbols/pfet.sym} 2600 600 0 0 {name=M3 model=pmos_slvt l=20n nfin=32}
T {restoring devices at the scale of M1, held off as on the low side} 2640 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 570 0 0 {name=l96 lab=rep}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l99 lab=vdd}
C {devices/res.sym} 3000 600 0 0 {name=R1 value=975 m=1}
T {fixed part of the replica current, vmid across a resistor of the filter's kind} 3030 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 570 0 0 {name=l100 lab=rep}
C {devices/lab_pin.sym} 3000 630 0 0 {name=l101 lab=sw}
C {symbols/nfet.sym} 200 900 0 0 {name=M4 model=nmos_slvt l=20n nfin=192}
T {192 fins: enable in series with R1, about 3% of R1} 240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 870 0 0 {name=l102 lab=sw}
C {devices/lab_pin.sym} 180 900 0 0 {name=l103 lab=en}
C {devices/lab_pin.sym} 220 930 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 220 900 0 0 {name=l105 lab=vss}
C {symbols/pfet.sym} 600 900 0 0 {name=M5 model=pmos_lvt l=20n nfin=2}
T {2 fins: en low turns every load off} 640 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 870 0 0 {name=l106 lab=vbp}
C {devices/lab_pin.sym} 580 900 0 0 {name=l107 lab=en}
C {devices/lab_pin.sym} 620 930 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 620 900 0 0 {name=l109 lab=vdd}
C {devices/capa.sym} 1000 900 0 0 {name=C1 value=100f m=1}
T {dominant pole of the swing loop} 1030 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l110 lab=vbp}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l111 lab=vdd}
C {symbols/pfet.sym} 1400 900 0 0 {name=M6 model=pmos_slvt l=20n nfin=28}
T {28 fins: equal to the replica load, copies its current into the tail diode} 1440 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l112 lab=vbn}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l113 lab=vbp}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l115 lab=vdd}
C {symbols/pfet.sym} 1800 900 0 0 {name=M7 model=pmos_slvt l=20n nfin=16}
T {16 fins: equal to the replica diode, gate at the replica's low level} 1840 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l116 lab=vbn}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l117 lab=rep}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l119 lab=vdd}
C {symbols/nfet.sym} 2200 900 0 0 {name=M8a model=nmos_lvt l=20n nfin=24}
T {24 fins, one of 4: tail diode, a cell tail copies it twice, four times the first diode's current so its noise weighs less} 2240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 870 0 0 {name=l120 lab=vbn}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l121 lab=vbn}
C {devices/lab_pin.sym} 2220 930 0 0 {name=l122 lab=e8a}
C {devices/lab_pin.sym} 2220 900 0 0 {name=l123 lab=vss}
C {devices/res.sym} 2600 900 0 0 {name=R8a value=750 m=1}
T {matched to the tail degeneration} 2630 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 870 0 0 {name=l124 lab=e8a}
C {devices/lab_pin.sym} 2600 930 0 0 {name=l125 lab=vss}
C {symbols/nfet.sym} 3000 900 0 0 {name=M8b model=nmos_lvt l=20n nfin=24}
T {24 fins, one of 4: tail diode, a cell tail copies it twice, four times the first diode's current so its noise weighs less} 3040 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 870 0 0 {name=l126 lab=vbn}
C {devices/lab_pin.sym} 2980 900 0 0 {name=l127 lab=vbn}
C {devices/lab_pin.sym} 3020 930 0 0 {name=l128 lab=e8b}
C {devices/lab_pin.sym} 3020 900 0 0 {name=l129 lab=vss}
C {devices/res.sym} 200 1200 0 0 {name=R8b value=750 m=1}
T {matched to the tail degeneration} 230 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l130 lab=e8b}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l131 lab=vss}
C {symbols/nfet.sym} 600 1200 0 0 {name=M8c model=nmos_lvt l=20n nfin=24}
T {24 fins, one of 4: tail diode, a cell tail copies it twice, four times the first diode's current so its noise weighs less} 640 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l132 lab=vbn}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l133 lab=vbn}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l134 lab=e8c}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l135 lab=vss}
C {devices/res.sym} 1000 1200 0 0 {name=R8c value=750 m=1}
T {matched to the tail degeneration} 1030 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l136 lab=e8c}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l137 lab=vss}
C {symbols/nfet.sym} 1400 1200 0 0 {name=M8d model=nmos_lvt l=20n nfin=24}
T {24 fins, one of 4: tail diode, a cell tail copies it twice, four times the first diode's current so its noise weighs less} 1440 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l138 lab=vbn}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l139 lab=vbn}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l140 lab=e8d}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l141 lab=vss}
C {devices/res.sym} 1800 1200 0 0 {name=R8d value=750 m=1}
T {matched to the tail degeneration} 1830 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l142 lab=e8d}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=l143 lab=vss}
C {devices/capa.sym} 2200 1200 0 0 {name=C2 value=200f m=1}
T {filters the tail bias} 2230 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 1170 0 0 {name=l144 lab=vbn}
C {devices/lab_pin.sym} 2200 1230 0 0 {name=l145 lab=vss}
C {symbols/nfet.sym} 2600 1200 0 0 {name=M9 model=nmos_lvt l=20n nfin=1}
T {1 fin: en low holds the tails off} 2640 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1170 0 0 {name=l146 lab=vbn}
C {devices/lab_pin.sym} 2580 1200 0 0 {name=l147 lab=enb}
C {devices/lab_pin.sym} 2620 1230 0 0 {name=l148 lab=vss}
C {devices/lab_pin.sym} 2620 1200 0 0 {name=l149 lab=vss}
