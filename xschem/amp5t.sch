v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=pamp}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=vss}
C {symbols/pfet.sym} 200 0 0 0 {name=M1a model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=d1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 lab=inp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l9 lab=src}
C {devices/lab_pin.sym} 220 0 0 0 {name=l10 lab=vdd}
C {symbols/pfet.sym} 600 0 0 0 {name=M1b model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 lab=d1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 lab=inp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=src}
C {devices/lab_pin.sym} 620 0 0 0 {name=l14 lab=vdd}
C {symbols/pfet.sym} 1000 0 0 0 {name=M1c model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l15 lab=d1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=inp}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l17 lab=src}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=vdd}
C {symbols/pfet.sym} 1400 0 0 0 {name=M1d model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 1440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l19 lab=d1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l20 lab=inp}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l21 lab=src}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l22 lab=vdd}
C {symbols/pfet.sym} 1800 0 0 0 {name=M1e model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 1840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l23 lab=d1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l24 lab=inp}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l25 lab=src}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l26 lab=vdd}
C {symbols/pfet.sym} 2200 0 0 0 {name=M1f model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 2240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l27 lab=d1}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l28 lab=inp}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l29 lab=src}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 lab=vdd}
C {symbols/pfet.sym} 2600 0 0 0 {name=M1g model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 2640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l31 lab=d1}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l32 lab=inp}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l33 lab=src}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l34 lab=vdd}
C {symbols/pfet.sym} 3000 0 0 0 {name=M1h model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 3040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l35 lab=d1}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l36 lab=inp}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l37 lab=src}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l38 lab=vdd}
C {symbols/pfet.sym} 200 300 0 0 {name=M1i model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 270 0 0 {name=l39 lab=d1}
C {devices/lab_pin.sym} 180 300 0 0 {name=l40 lab=inp}
C {devices/lab_pin.sym} 220 330 0 0 {name=l41 lab=src}
C {devices/lab_pin.sym} 220 300 0 0 {name=l42 lab=vdd}
C {symbols/pfet.sym} 600 300 0 0 {name=M1j model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 0 {name=l43 lab=d1}
C {devices/lab_pin.sym} 580 300 0 0 {name=l44 lab=inp}
C {devices/lab_pin.sym} 620 330 0 0 {name=l45 lab=src}
C {devices/lab_pin.sym} 620 300 0 0 {name=l46 lab=vdd}
C {symbols/pfet.sym} 1000 300 0 0 {name=M1k model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 1040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l47 lab=d1}
C {devices/lab_pin.sym} 980 300 0 0 {name=l48 lab=inp}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l49 lab=src}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l50 lab=vdd}
C {symbols/pfet.sym} 1400 300 0 0 {name=M1l model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 1440 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l51 lab=d1}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l52 lab=inp}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l53 lab=src}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l54 lab=vdd}
C {symbols/pfet.sym} 1800 300 0 0 {name=M1m model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 1840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l55 lab=d1}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l56 lab=inp}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l57 lab=src}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l58 lab=vdd}
C {symbols/pfet.sym} 2200 300 0 0 {name=M1n model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 2240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l59 lab=d1}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l60 lab=inp}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l61 lab=src}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l62 lab=vdd}
C {symbols/pfet.sym} 2600 300 0 0 {name=M1o model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 2640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l63 lab=d1}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l64 lab=inp}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l65 lab=src}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l66 lab=vdd}
C {symbols/pfet.sym} 3000 300 0 0 {name=M1p model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 3040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l67 lab=d1}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l68 lab=inp}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l69 lab=src}
C {devices/lab_pin.sym} 3020 300 0 0 {name=l70 lab=vdd}
C {symbols/pfet.sym} 200 600 0 0 {name=M1q model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 240 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 570 0 0 {name=l71 lab=d1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l72 lab=inp}
C {devices/lab_pin.sym} 220 630 0 0 {name=l73 lab=src}
C {devices/lab_pin.sym} 220 600 0 0 {name=l74 lab=vdd}
C {symbols/pfet.sym} 600 600 0 0 {name=M1r model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 640 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 570 0 0 {name=l75 lab=d1}
C {devices/lab_pin.sym} 580 600 0 0 {name=l76 lab=inp}
C {devices/lab_pin.sym} 620 630 0 0 {name=l77 lab=src}
C {devices/lab_pin.sym} 620 600 0 0 {name=l78 lab=vdd}
C {symbols/pfet.sym} 1000 600 0 0 {name=M1s model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 1040 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l79 lab=d1}
C {devices/lab_pin.sym} 980 600 0 0 {name=l80 lab=inp}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l81 lab=src}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l82 lab=vdd}
C {symbols/pfet.sym} 1400 600 0 0 {name=M1t model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 1440 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l83 lab=d1}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l84 lab=inp}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l85 lab=src}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l86 lab=vdd}
C {symbols/pfet.sym} 1800 600 0 0 {name=M1u model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 1840 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l87 lab=d1}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l88 lab=inp}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l89 lab=src}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l90 lab=vdd}
C {symbols/pfet.sym} 2200 600 0 0 {name=M1v model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 2240 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l91 lab=d1}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l92 lab=inp}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l93 lab=src}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l94 lab=vdd}
C {symbols/pfet.sym} 2600 600 0 0 {name=M1w model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 2640 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 570 0 0 {name=l95 lab=d1}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l96 lab=inp}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l97 lab=src}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l98 lab=vdd}
C {symbols/pfet.sym} 3000 600 0 0 {name=M1x model=pmos_slvt l=20n nfin=16}
T {16 fins slvt, one of 24: input in weak inversion for the most gm a current, offset averaged over units} 3040 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l99 lab=d1}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l100 lab=inp}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l101 lab=src}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l102 lab=vdd}
C {symbols/pfet.sym} 200 900 0 0 {name=M2a model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 870 0 0 {name=l103 lab=out}
C {devices/lab_pin.sym} 180 900 0 0 {name=l104 lab=inn}
C {devices/lab_pin.sym} 220 930 0 0 {name=l105 lab=src}
C {devices/lab_pin.sym} 220 900 0 0 {name=l106 lab=vdd}
C {symbols/pfet.sym} 600 900 0 0 {name=M2b model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 640 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 870 0 0 {name=l107 lab=out}
C {devices/lab_pin.sym} 580 900 0 0 {name=l108 lab=inn}
C {devices/lab_pin.sym} 620 930 0 0 {name=l109 lab=src}
C {devices/lab_pin.sym} 620 900 0 0 {name=l110 lab=vdd}
C {symbols/pfet.sym} 1000 900 0 0 {name=M2c model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 1040 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l111 lab=out}
C {devices/lab_pin.sym} 980 900 0 0 {name=l112 lab=inn}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l113 lab=src}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l114 lab=vdd}
C {symbols/pfet.sym} 1400 900 0 0 {name=M2d model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 1440 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l115 lab=out}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l116 lab=inn}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l117 lab=src}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l118 lab=vdd}
C {symbols/pfet.sym} 1800 900 0 0 {name=M2e model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 1840 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l119 lab=out}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l120 lab=inn}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l121 lab=src}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l122 lab=vdd}
C {symbols/pfet.sym} 2200 900 0 0 {name=M2f model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 2240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 870 0 0 {name=l123 lab=out}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l124 lab=inn}
C {devices/lab_pin.sym} 2220 930 0 0 {name=l125 lab=src}
C {devices/lab_pin.sym} 2220 900 0 0 {name=l126 lab=vdd}
C {symbols/pfet.sym} 2600 900 0 0 {name=M2g model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 2640 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 870 0 0 {name=l127 lab=out}
C {devices/lab_pin.sym} 2580 900 0 0 {name=l128 lab=inn}
C {devices/lab_pin.sym} 2620 930 0 0 {name=l129 lab=src}
C {devices/lab_pin.sym} 2620 900 0 0 {name=l130 lab=vdd}
C {symbols/pfet.sym} 3000 900 0 0 {name=M2h model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 3040 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 870 0 0 {name=l131 lab=out}
C {devices/lab_pin.sym} 2980 900 0 0 {name=l132 lab=inn}
C {devices/lab_pin.sym} 3020 930 0 0 {name=l133 lab=src}
C {devices/lab_pin.sym} 3020 900 0 0 {name=l134 lab=vdd}
C {symbols/pfet.sym} 200 1200 0 0 {name=M2i model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 240 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l135 lab=out}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l136 lab=inn}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l137 lab=src}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l138 lab=vdd}
C {symbols/pfet.sym} 600 1200 0 0 {name=M2j model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 640 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l139 lab=out}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l140 lab=inn}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l141 lab=src}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l142 lab=vdd}
C {symbols/pfet.sym} 1000 1200 0 0 {name=M2k model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 1040 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l143 lab=out}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l144 lab=inn}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l145 lab=src}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l146 lab=vdd}
C {symbols/pfet.sym} 1400 1200 0 0 {name=M2l model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 1440 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l147 lab=out}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l148 lab=inn}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l149 lab=src}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l150 lab=vdd}
C {symbols/pfet.sym} 1800 1200 0 0 {name=M2m model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 1840 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l151 lab=out}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l152 lab=inn}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l153 lab=src}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l154 lab=vdd}
C {symbols/pfet.sym} 2200 1200 0 0 {name=M2n model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 2240 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 1170 0 0 {name=l155 lab=out}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l156 lab=inn}
C {devices/lab_pin.sym} 2220 1230 0 0 {name=l157 lab=src}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l158 lab=vdd}
C {symbols/pfet.sym} 2600 1200 0 0 {name=M2o model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 2640 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1170 0 0 {name=l159 lab=out}
C {devices/lab_pin.sym} 2580 1200 0 0 {name=l160 lab=inn}
C {devices/lab_pin.sym} 2620 1230 0 0 {name=l161 lab=src}
C {devices/lab_pin.sym} 2620 1200 0 0 {name=l162 lab=vdd}
C {symbols/pfet.sym} 3000 1200 0 0 {name=M2p model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 3040 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 1170 0 0 {name=l163 lab=out}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l164 lab=inn}
C {devices/lab_pin.sym} 3020 1230 0 0 {name=l165 lab=src}
C {devices/lab_pin.sym} 3020 1200 0 0 {name=l166 lab=vdd}
C {symbols/pfet.sym} 200 1500 0 0 {name=M2q model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 240 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l167 lab=out}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l168 lab=inn}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l169 lab=src}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l170 lab=vdd}
C {symbols/pfet.sym} 600 1500 0 0 {name=M2r model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 640 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l171 lab=out}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l172 lab=inn}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l173 lab=src}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l174 lab=vdd}
C {symbols/pfet.sym} 1000 1500 0 0 {name=M2s model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 1040 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l175 lab=out}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l176 lab=inn}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l177 lab=src}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l178 lab=vdd}
C {symbols/pfet.sym} 1400 1500 0 0 {name=M2t model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 1440 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l179 lab=out}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l180 lab=inn}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l181 lab=src}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l182 lab=vdd}
C {symbols/pfet.sym} 1800 1500 0 0 {name=M2u model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 1840 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l183 lab=out}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l184 lab=inn}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l185 lab=src}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l186 lab=vdd}
C {symbols/pfet.sym} 2200 1500 0 0 {name=M2v model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 2240 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 1470 0 0 {name=l187 lab=out}
C {devices/lab_pin.sym} 2180 1500 0 0 {name=l188 lab=inn}
C {devices/lab_pin.sym} 2220 1530 0 0 {name=l189 lab=src}
C {devices/lab_pin.sym} 2220 1500 0 0 {name=l190 lab=vdd}
C {symbols/pfet.sym} 2600 1500 0 0 {name=M2w model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 2640 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1470 0 0 {name=l191 lab=out}
C {devices/lab_pin.sym} 2580 1500 0 0 {name=l192 lab=inn}
C {devices/lab_pin.sym} 2620 1530 0 0 {name=l193 lab=src}
C {devices/lab_pin.sym} 2620 1500 0 0 {name=l194 lab=vdd}
C {symbols/pfet.sym} 3000 1500 0 0 {name=M2x model=pmos_slvt l=20n nfin=16}
T {16 fins, one of 24: matched to M1} 3040 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 1470 0 0 {name=l195 lab=out}
C {devices/lab_pin.sym} 2980 1500 0 0 {name=l196 lab=inn}
C {devices/lab_pin.sym} 3020 1530 0 0 {name=l197 lab=src}
C {devices/lab_pin.sym} 3020 1500 0 0 {name=l198 lab=vdd}
C {symbols/nfet.sym} 200 1800 0 0 {name=M3a model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: mirror diode} 240 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l199 lab=d1}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l200 lab=d1}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l201 lab=e3a}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l202 lab=vss}
C {devices/res.sym} 600 1800 0 0 {name=R3a value=1.25k m=1}
T {degeneration, so the loads add little noise and offset} 630 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l203 lab=e3a}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l204 lab=vss}
C {symbols/nfet.sym} 1000 1800 0 0 {name=M3b model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: mirror diode} 1040 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1770 0 0 {name=l205 lab=d1}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l206 lab=d1}
C {devices/lab_pin.sym} 1020 1830 0 0 {name=l207 lab=e3b}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l208 lab=vss}
C {devices/res.sym} 1400 1800 0 0 {name=R3b value=1.25k m=1}
T {degeneration, so the loads add little noise and offset} 1430 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1770 0 0 {name=l209 lab=e3b}
C {devices/lab_pin.sym} 1400 1830 0 0 {name=l210 lab=vss}
C {symbols/nfet.sym} 1800 1800 0 0 {name=M3c model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: mirror diode} 1840 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1770 0 0 {name=l211 lab=d1}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l212 lab=d1}
C {devices/lab_pin.sym} 1820 1830 0 0 {name=l213 lab=e3c}
C {devices/lab_pin.sym} 1820 1800 0 0 {name=l214 lab=vss}
C {devices/res.sym} 2200 1800 0 0 {name=R3c value=1.25k m=1}
T {degeneration, so the loads add little noise and offset} 2230 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 1770 0 0 {name=l215 lab=e3c}
C {devices/lab_pin.sym} 2200 1830 0 0 {name=l216 lab=vss}
C {symbols/nfet.sym} 2600 1800 0 0 {name=M3d model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: mirror diode} 2640 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1770 0 0 {name=l217 lab=d1}
C {devices/lab_pin.sym} 2580 1800 0 0 {name=l218 lab=d1}
C {devices/lab_pin.sym} 2620 1830 0 0 {name=l219 lab=e3d}
C {devices/lab_pin.sym} 2620 1800 0 0 {name=l220 lab=vss}
C {devices/res.sym} 3000 1800 0 0 {name=R3d value=1.25k m=1}
T {degeneration, so the loads add little noise and offset} 3030 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 1770 0 0 {name=l221 lab=e3d}
C {devices/lab_pin.sym} 3000 1830 0 0 {name=l222 lab=vss}
C {symbols/nfet.sym} 200 2100 0 0 {name=M3e model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: mirror diode} 240 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2070 0 0 {name=l223 lab=d1}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l224 lab=d1}
C {devices/lab_pin.sym} 220 2130 0 0 {name=l225 lab=e3e}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l226 lab=vss}
C {devices/res.sym} 600 2100 0 0 {name=R3e value=1.25k m=1}
T {degeneration, so the loads add little noise and offset} 630 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 2070 0 0 {name=l227 lab=e3e}
C {devices/lab_pin.sym} 600 2130 0 0 {name=l228 lab=vss}
C {symbols/nfet.sym} 1000 2100 0 0 {name=M3f model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: mirror diode} 1040 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2070 0 0 {name=l229 lab=d1}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l230 lab=d1}
C {devices/lab_pin.sym} 1020 2130 0 0 {name=l231 lab=e3f}
C {devices/lab_pin.sym} 1020 2100 0 0 {name=l232 lab=vss}
C {devices/res.sym} 1400 2100 0 0 {name=R3f value=1.25k m=1}
T {degeneration, so the loads add little noise and offset} 1430 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 2070 0 0 {name=l233 lab=e3f}
C {devices/lab_pin.sym} 1400 2130 0 0 {name=l234 lab=vss}
C {symbols/nfet.sym} 1800 2100 0 0 {name=M3g model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: mirror diode} 1840 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2070 0 0 {name=l235 lab=d1}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l236 lab=d1}
C {devices/lab_pin.sym} 1820 2130 0 0 {name=l237 lab=e3g}
C {devices/lab_pin.sym} 1820 2100 0 0 {name=l238 lab=vss}
C {devices/res.sym} 2200 2100 0 0 {name=R3g value=1.25k m=1}
T {degeneration, so the loads add little noise and offset} 2230 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 2070 0 0 {name=l239 lab=e3g}
C {devices/lab_pin.sym} 2200 2130 0 0 {name=l240 lab=vss}
C {symbols/nfet.sym} 2600 2100 0 0 {name=M3h model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: mirror diode} 2640 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 2070 0 0 {name=l241 lab=d1}
C {devices/lab_pin.sym} 2580 2100 0 0 {name=l242 lab=d1}
C {devices/lab_pin.sym} 2620 2130 0 0 {name=l243 lab=e3h}
C {devices/lab_pin.sym} 2620 2100 0 0 {name=l244 lab=vss}
C {devices/res.sym} 3000 2100 0 0 {name=R3h value=1.25k m=1}
T {degeneration, so the loads add little noise and offset} 3030 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 2070 0 0 {name=l245 lab=e3h}
C {devices/lab_pin.sym} 3000 2130 0 0 {name=l246 lab=vss}
C {symbols/nfet.sym} 200 2400 0 0 {name=M3i model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: mirror diode} 240 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2370 0 0 {name=l247 lab=d1}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l248 lab=d1}
C {devices/lab_pin.sym} 220 2430 0 0 {name=l249 lab=e3i}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l250 lab=vss}
C {devices/res.sym} 600 2400 0 0 {name=R3i value=1.25k m=1}
T {degeneration, so the loads add little noise and offset} 630 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l251 lab=e3i}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l252 lab=vss}
C {symbols/nfet.sym} 1000 2400 0 0 {name=M3j model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: mirror diode} 1040 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2370 0 0 {name=l253 lab=d1}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l254 lab=d1}
C {devices/lab_pin.sym} 1020 2430 0 0 {name=l255 lab=e3j}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l256 lab=vss}
C {devices/res.sym} 1400 2400 0 0 {name=R3j value=1.25k m=1}
T {degeneration, so the loads add little noise and offset} 1430 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 2370 0 0 {name=l257 lab=e3j}
C {devices/lab_pin.sym} 1400 2430 0 0 {name=l258 lab=vss}
C {symbols/nfet.sym} 1800 2400 0 0 {name=M3k model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: mirror diode} 1840 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=l259 lab=d1}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l260 lab=d1}
C {devices/lab_pin.sym} 1820 2430 0 0 {name=l261 lab=e3k}
C {devices/lab_pin.sym} 1820 2400 0 0 {name=l262 lab=vss}
C {devices/res.sym} 2200 2400 0 0 {name=R3k value=1.25k m=1}
T {degeneration, so the loads add little noise and offset} 2230 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 2370 0 0 {name=l263 lab=e3k}
C {devices/lab_pin.sym} 2200 2430 0 0 {name=l264 lab=vss}
C {symbols/nfet.sym} 2600 2400 0 0 {name=M3l model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: mirror diode} 2640 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 2370 0 0 {name=l265 lab=d1}
C {devices/lab_pin.sym} 2580 2400 0 0 {name=l266 lab=d1}
C {devices/lab_pin.sym} 2620 2430 0 0 {name=l267 lab=e3l}
C {devices/lab_pin.sym} 2620 2400 0 0 {name=l268 lab=vss}
C {devices/res.sym} 3000 2400 0 0 {name=R3l value=1.25k m=1}
T {degeneration, so the loads add little noise and offset} 3030 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 2370 0 0 {name=l269 lab=e3l}
C {devices/lab_pin.sym} 3000 2430 0 0 {name=l270 lab=vss}
C {symbols/nfet.sym} 200 2700 0 0 {name=M4a model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: matched to M3} 240 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2670 0 0 {name=l271 lab=out}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l272 lab=d1}
C {devices/lab_pin.sym} 220 2730 0 0 {name=l273 lab=e4a}
C {devices/lab_pin.sym} 220 2700 0 0 {name=l274 lab=vss}
C {devices/res.sym} 600 2700 0 0 {name=R4a value=1.25k m=1}
T {matched to R3} 630 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 2670 0 0 {name=l275 lab=e4a}
C {devices/lab_pin.sym} 600 2730 0 0 {name=l276 lab=vss}
C {symbols/nfet.sym} 1000 2700 0 0 {name=M4b model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: matched to M3} 1040 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2670 0 0 {name=l277 lab=out}
C {devices/lab_pin.sym} 980 2700 0 0 {name=l278 lab=d1}
C {devices/lab_pin.sym} 1020 2730 0 0 {name=l279 lab=e4b}
C {devices/lab_pin.sym} 1020 2700 0 0 {name=l280 lab=vss}
C {devices/res.sym} 1400 2700 0 0 {name=R4b value=1.25k m=1}
T {matched to R3} 1430 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 2670 0 0 {name=l281 lab=e4b}
C {devices/lab_pin.sym} 1400 2730 0 0 {name=l282 lab=vss}
C {symbols/nfet.sym} 1800 2700 0 0 {name=M4c model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: matched to M3} 1840 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2670 0 0 {name=l283 lab=out}
C {devices/lab_pin.sym} 1780 2700 0 0 {name=l284 lab=d1}
C {devices/lab_pin.sym} 1820 2730 0 0 {name=l285 lab=e4c}
C {devices/lab_pin.sym} 1820 2700 0 0 {name=l286 lab=vss}
C {devices/res.sym} 2200 2700 0 0 {name=R4c value=1.25k m=1}
T {matched to R3} 2230 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 2670 0 0 {name=l287 lab=e4c}
C {devices/lab_pin.sym} 2200 2730 0 0 {name=l288 lab=vss}
C {symbols/nfet.sym} 2600 2700 0 0 {name=M4d model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: matched to M3} 2640 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 2670 0 0 {name=l289 lab=out}
C {devices/lab_pin.sym} 2580 2700 0 0 {name=l290 lab=d1}
C {devices/lab_pin.sym} 2620 2730 0 0 {name=l291 lab=e4d}
C {devices/lab_pin.sym} 2620 2700 0 0 {name=l292 lab=vss}
C {devices/res.sym} 3000 2700 0 0 {name=R4d value=1.25k m=1}
T {matched to R3} 3030 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 2670 0 0 {name=l293 lab=e4d}
C {devices/lab_pin.sym} 3000 2730 0 0 {name=l294 lab=vss}
C {symbols/nfet.sym} 200 3000 0 0 {name=M4e model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: matched to M3} 240 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2970 0 0 {name=l295 lab=out}
C {devices/lab_pin.sym} 180 3000 0 0 {name=l296 lab=d1}
C {devices/lab_pin.sym} 220 3030 0 0 {name=l297 lab=e4e}
C {devices/lab_pin.sym} 220 3000 0 0 {name=l298 lab=vss}
C {devices/res.sym} 600 3000 0 0 {name=R4e value=1.25k m=1}
T {matched to R3} 630 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 2970 0 0 {name=l299 lab=e4e}
C {devices/lab_pin.sym} 600 3030 0 0 {name=l300 lab=vss}
C {symbols/nfet.sym} 1000 3000 0 0 {name=M4f model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: matched to M3} 1040 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2970 0 0 {name=l301 lab=out}
C {devices/lab_pin.sym} 980 3000 0 0 {name=l302 lab=d1}
C {devices/lab_pin.sym} 1020 3030 0 0 {name=l303 lab=e4f}
C {devices/lab_pin.sym} 1020 3000 0 0 {name=l304 lab=vss}
C {devices/res.sym} 1400 3000 0 0 {name=R4f value=1.25k m=1}
T {matched to R3} 1430 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 2970 0 0 {name=l305 lab=e4f}
C {devices/lab_pin.sym} 1400 3030 0 0 {name=l306 lab=vss}
C {symbols/nfet.sym} 1800 3000 0 0 {name=M4g model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: matched to M3} 1840 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2970 0 0 {name=l307 lab=out}
C {devices/lab_pin.sym} 1780 3000 0 0 {name=l308 lab=d1}
C {devices/lab_pin.sym} 1820 3030 0 0 {name=l309 lab=e4g}
C {devices/lab_pin.sym} 1820 3000 0 0 {name=l310 lab=vss}
C {devices/res.sym} 2200 3000 0 0 {name=R4g value=1.25k m=1}
T {matched to R3} 2230 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 2970 0 0 {name=l311 lab=e4g}
C {devices/lab_pin.sym} 2200 3030 0 0 {name=l312 lab=vss}
C {symbols/nfet.sym} 2600 3000 0 0 {name=M4h model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: matched to M3} 2640 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 2970 0 0 {name=l313 lab=out}
C {devices/lab_pin.sym} 2580 3000 0 0 {name=l314 lab=d1}
C {devices/lab_pin.sym} 2620 3030 0 0 {name=l315 lab=e4h}
C {devices/lab_pin.sym} 2620 3000 0 0 {name=l316 lab=vss}
C {devices/res.sym} 3000 3000 0 0 {name=R4h value=1.25k m=1}
T {matched to R3} 3030 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 2970 0 0 {name=l317 lab=e4h}
C {devices/lab_pin.sym} 3000 3030 0 0 {name=l318 lab=vss}
C {symbols/nfet.sym} 200 3300 0 0 {name=M4i model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: matched to M3} 240 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 3270 0 0 {name=l319 lab=out}
C {devices/lab_pin.sym} 180 3300 0 0 {name=l320 lab=d1}
C {devices/lab_pin.sym} 220 3330 0 0 {name=l321 lab=e4i}
C {devices/lab_pin.sym} 220 3300 0 0 {name=l322 lab=vss}
C {devices/res.sym} 600 3300 0 0 {name=R4i value=1.25k m=1}
T {matched to R3} 630 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 3270 0 0 {name=l323 lab=e4i}
C {devices/lab_pin.sym} 600 3330 0 0 {name=l324 lab=vss}
C {symbols/nfet.sym} 1000 3300 0 0 {name=M4j model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: matched to M3} 1040 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 3270 0 0 {name=l325 lab=out}
C {devices/lab_pin.sym} 980 3300 0 0 {name=l326 lab=d1}
C {devices/lab_pin.sym} 1020 3330 0 0 {name=l327 lab=e4j}
C {devices/lab_pin.sym} 1020 3300 0 0 {name=l328 lab=vss}
C {devices/res.sym} 1400 3300 0 0 {name=R4j value=1.25k m=1}
T {matched to R3} 1430 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 3270 0 0 {name=l329 lab=e4j}
C {devices/lab_pin.sym} 1400 3330 0 0 {name=l330 lab=vss}
C {symbols/nfet.sym} 1800 3300 0 0 {name=M4k model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: matched to M3} 1840 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 3270 0 0 {name=l331 lab=out}
C {devices/lab_pin.sym} 1780 3300 0 0 {name=l332 lab=d1}
C {devices/lab_pin.sym} 1820 3330 0 0 {name=l333 lab=e4k}
C {devices/lab_pin.sym} 1820 3300 0 0 {name=l334 lab=vss}
C {devices/res.sym} 2200 3300 0 0 {name=R4k value=1.25k m=1}
T {matched to R3} 2230 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 3270 0 0 {name=l335 lab=e4k}
C {devices/lab_pin.sym} 2200 3330 0 0 {name=l336 lab=vss}
C {symbols/nfet.sym} 2600 3300 0 0 {name=M4l model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 12: matched to M3} 2640 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 3270 0 0 {name=l337 lab=out}
C {devices/lab_pin.sym} 2580 3300 0 0 {name=l338 lab=d1}
C {devices/lab_pin.sym} 2620 3330 0 0 {name=l339 lab=e4l}
C {devices/lab_pin.sym} 2620 3300 0 0 {name=l340 lab=vss}
C {devices/res.sym} 3000 3300 0 0 {name=R4l value=1.25k m=1}
T {matched to R3} 3030 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 3270 0 0 {name=l341 lab=e4l}
C {devices/lab_pin.sym} 3000 3330 0 0 {name=l342 lab=vss}
C {devices/capa.sym} 200 3600 0 0 {name=CT value=20p m=1}
T {with the bias diode filters the tail bias, whose noise the loads see unbalanced} 230 3540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 3570 0 0 {name=l343 lab=pamp}
C {devices/lab_pin.sym} 200 3630 0 0 {name=l344 lab=vdd}
C {symbols/pfet.sym} 600 3600 0 0 {name=M5a model=pmos_lvt l=20n nfin=320}
T {320 fins, one of 2: tail from the bias diode} 640 3540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 3570 0 0 {name=l345 lab=src}
C {devices/lab_pin.sym} 580 3600 0 0 {name=l346 lab=pamp}
C {devices/lab_pin.sym} 620 3630 0 0 {name=l347 lab=vdd}
C {devices/lab_pin.sym} 620 3600 0 0 {name=l348 lab=vdd}
C {symbols/pfet.sym} 1000 3600 0 0 {name=M5b model=pmos_lvt l=20n nfin=320}
T {320 fins, one of 2: tail from the bias diode} 1040 3540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 3570 0 0 {name=l349 lab=src}
C {devices/lab_pin.sym} 980 3600 0 0 {name=l350 lab=pamp}
C {devices/lab_pin.sym} 1020 3630 0 0 {name=l351 lab=vdd}
C {devices/lab_pin.sym} 1020 3600 0 0 {name=l352 lab=vdd}
