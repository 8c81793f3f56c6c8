v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=vmid}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=vtap}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=enb}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -220 0 0 {name=p7 lab=vss}
C {symbols/nfet.sym} 200 0 0 0 {name=M1a model=nmos_slvt l=20n nfin=128}
T {128 fins slvt, one of 8: deep weak inversion, source above 60 mV at vlo} 240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 lab=vctrl}
C {devices/lab_pin.sym} 220 30 0 0 {name=l10 lab=s1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l11 lab=vss}
C {symbols/nfet.sym} 600 0 0 0 {name=M1b model=nmos_slvt l=20n nfin=128}
T {128 fins slvt, one of 8: deep weak inversion, source above 60 mV at vlo} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=vctrl}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=s1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l15 lab=vss}
C {symbols/nfet.sym} 1000 0 0 0 {name=M1c model=nmos_slvt l=20n nfin=128}
T {128 fins slvt, one of 8: deep weak inversion, source above 60 mV at vlo} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l17 lab=vctrl}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l18 lab=s1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 lab=vss}
C {symbols/nfet.sym} 1400 0 0 0 {name=M1d model=nmos_slvt l=20n nfin=128}
T {128 fins slvt, one of 8: deep weak inversion, source above 60 mV at vlo} 1440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l21 lab=vctrl}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l22 lab=s1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l23 lab=vss}
C {symbols/nfet.sym} 1800 0 0 0 {name=M1e model=nmos_slvt l=20n nfin=128}
T {128 fins slvt, one of 8: deep weak inversion, source above 60 mV at vlo} 1840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l25 lab=vctrl}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l26 lab=s1}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l27 lab=vss}
C {symbols/nfet.sym} 2200 0 0 0 {name=M1f model=nmos_slvt l=20n nfin=128}
T {128 fins slvt, one of 8: deep weak inversion, source above 60 mV at vlo} 2240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l29 lab=vctrl}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l30 lab=s1}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l31 lab=vss}
C {symbols/nfet.sym} 2600 0 0 0 {name=M1g model=nmos_slvt l=20n nfin=128}
T {128 fins slvt, one of 8: deep weak inversion, source above 60 mV at vlo} 2640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l33 lab=vctrl}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l34 lab=s1}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l35 lab=vss}
C {symbols/nfet.sym} 3000 0 0 0 {name=M1h model=nmos_slvt l=20n nfin=128}
T {128 fins slvt, one of 8: deep weak inversion, source above 60 mV at vlo} 3040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l37 lab=vctrl}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l38 lab=s1}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l39 lab=vss}
C {symbols/nfet.sym} 200 600 0 0 {name=M3a model=nmos_lvt l=20n nfin=48}
T {48 fins, one of 2: top of the follower tail stack, 4 times the resistor current} 240 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 570 0 0 {name=l72 lab=s1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l73 lab=nb}
C {devices/lab_pin.sym} 220 630 0 0 {name=l74 lab=m3a}
C {devices/lab_pin.sym} 220 600 0 0 {name=l75 lab=vss}
C {symbols/nfet.sym} 600 600 0 0 {name=M4a model=nmos_lvt l=20n nfin=48}
T {bottom of the stack, holds the tail current down to 60 mV} 640 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 570 0 0 {name=l76 lab=m3a}
C {devices/lab_pin.sym} 580 600 0 0 {name=l77 lab=nb}
C {devices/lab_pin.sym} 620 630 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l79 lab=vss}
C {symbols/nfet.sym} 1000 600 0 0 {name=M3b model=nmos_lvt l=20n nfin=48}
T {48 fins, one of 2: top of the follower tail stack, 4 times the resistor current} 1040 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l80 lab=s1}
C {devices/lab_pin.sym} 980 600 0 0 {name=l81 lab=nb}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l82 lab=m3b}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l83 lab=vss}
C {symbols/nfet.sym} 1400 600 0 0 {name=M4b model=nmos_lvt l=20n nfin=48}
T {bottom of the stack, holds the tail current down to 60 mV} 1440 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l84 lab=m3b}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l85 lab=nb}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l87 lab=vss}
C {symbols/nfet.sym} 200 900 0 0 {name=M5a model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 2: tail diode, a stack as in M3 and M4} 240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 870 0 0 {name=l104 lab=nb}
C {devices/lab_pin.sym} 180 900 0 0 {name=l105 lab=nb}
C {devices/lab_pin.sym} 220 930 0 0 {name=l106 lab=m5a}
C {devices/lab_pin.sym} 220 900 0 0 {name=l107 lab=vss}
C {symbols/nfet.sym} 600 900 0 0 {name=M6a model=nmos_lvt l=20n nfin=16}
T {bottom of the diode stack} 640 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 870 0 0 {name=l108 lab=m5a}
C {devices/lab_pin.sym} 580 900 0 0 {name=l109 lab=nb}
C {devices/lab_pin.sym} 620 930 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 620 900 0 0 {name=l111 lab=vss}
C {symbols/nfet.sym} 1000 900 0 0 {name=M5b model=nmos_lvt l=20n nfin=16}
T {16 fins, one of 2: tail diode, a stack as in M3 and M4} 1040 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l112 lab=nb}
C {devices/lab_pin.sym} 980 900 0 0 {name=l113 lab=nb}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l114 lab=m5b}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l115 lab=vss}
C {symbols/nfet.sym} 1400 900 0 0 {name=M6b model=nmos_lvt l=20n nfin=16}
T {bottom of the diode stack} 1440 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l116 lab=m5b}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l117 lab=nb}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l119 lab=vss}
C {symbols/pfet.sym} 200 1200 0 0 {name=M7 model=pmos_lvt l=20n nfin=4}
T {4 fins: en low opens the diode feed} 240 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l136 lab=e7}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l137 lab=enb}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l139 lab=vdd}
C {devices/res.sym} 600 1200 0 0 {name=R7 value=74k m=1}
T {feeds the tail diode, its current need not be exact} 630 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l140 lab=e7}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l141 lab=nb}
C {devices/res.sym} 1000 1200 0 0 {name=R1 value=37k m=1}
T {sets the V-to-I gain, both follower currents stay fixed} 1030 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l142 lab=s1}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l143 lab=s2}
C {symbols/nfet.sym} 1400 1200 0 0 {name=M2a model=nmos_slvt l=20n nfin=60}
T {60 fins, one of 8: vmid follower at the density of M1, so s2 equals s1 at vmid} 1440 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l144 lab=d2}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l145 lab=vmid}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l146 lab=s2}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l147 lab=vss}
C {symbols/nfet.sym} 1800 1200 0 0 {name=M2b model=nmos_slvt l=20n nfin=60}
T {60 fins, one of 8: vmid follower at the density of M1, so s2 equals s1 at vmid} 1840 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l148 lab=d2}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l149 lab=vmid}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l150 lab=s2}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l151 lab=vss}
C {symbols/nfet.sym} 2200 1200 0 0 {name=M2c model=nmos_slvt l=20n nfin=60}
T {60 fins, one of 8: vmid follower at the density of M1, so s2 equals s1 at vmid} 2240 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 1170 0 0 {name=l152 lab=d2}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l153 lab=vmid}
C {devices/lab_pin.sym} 2220 1230 0 0 {name=l154 lab=s2}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l155 lab=vss}
C {symbols/nfet.sym} 2600 1200 0 0 {name=M2d model=nmos_slvt l=20n nfin=60}
T {60 fins, one of 8: vmid follower at the density of M1, so s2 equals s1 at vmid} 2640 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1170 0 0 {name=l156 lab=d2}
C {devices/lab_pin.sym} 2580 1200 0 0 {name=l157 lab=vmid}
C {devices/lab_pin.sym} 2620 1230 0 0 {name=l158 lab=s2}
C {devices/lab_pin.sym} 2620 1200 0 0 {name=l159 lab=vss}
C {symbols/nfet.sym} 3000 1200 0 0 {name=M2e model=nmos_slvt l=20n nfin=60}
T {60 fins, one of 8: vmid follower at the density of M1, so s2 equals s1 at vmid} 3040 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 1170 0 0 {name=l160 lab=d2}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l161 lab=vmid}
C {devices/lab_pin.sym} 3020 1230 0 0 {name=l162 lab=s2}
C {devices/lab_pin.sym} 3020 1200 0 0 {name=l163 lab=vss}
C {symbols/nfet.sym} 200 1500 0 0 {name=M2f model=nmos_slvt l=20n nfin=60}
T {60 fins, one of 8: vmid follower at the density of M1, so s2 equals s1 at vmid} 240 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l164 lab=d2}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l165 lab=vmid}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l166 lab=s2}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l167 lab=vss}
C {symbols/nfet.sym} 600 1500 0 0 {name=M2g model=nmos_slvt l=20n nfin=60}
T {60 fins, one of 8: vmid follower at the density of M1, so s2 equals s1 at vmid} 640 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l168 lab=d2}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l169 lab=vmid}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l170 lab=s2}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l171 lab=vss}
C {symbols/nfet.sym} 1000 1500 0 0 {name=M2h model=nmos_slvt l=20n nfin=60}
T {60 fins, one of 8: vmid follower at the density of M1, so s2 equals s1 at vmid} 1040 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l172 lab=d2}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l173 lab=vmid}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l174 lab=s2}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l175 lab=vss}
C {devices/res.sym} 1400 1800 0 0 {name=R8 value=32k m=1}
T {fixed current of M2, the output's only fixed part, set by vtap across R8} 1430 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1770 0 0 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 1400 1830 0 0 {name=l209 lab=d2}
C {symbols/nfet.sym} 1800 1800 0 0 {name=M9a model=nmos_sram l=20n nfin=1}
T {1 fin rvt, one of 8: servo input, holds d2 at vtap, offset averaged over units} 1840 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1770 0 0 {name=l210 lab=ga}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l211 lab=d2}
C {devices/lab_pin.sym} 1820 1830 0 0 {name=l212 lab=sa}
C {devices/lab_pin.sym} 1820 1800 0 0 {name=l213 lab=vss}
C {symbols/nfet.sym} 2200 1800 0 0 {name=M9b model=nmos_sram l=20n nfin=1}
T {1 fin rvt, one of 8: servo input, holds d2 at vtap, offset averaged over units} 2240 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 1770 0 0 {name=l214 lab=ga}
C {devices/lab_pin.sym} 2180 1800 0 0 {name=l215 lab=d2}
C {devices/lab_pin.sym} 2220 1830 0 0 {name=l216 lab=sa}
C {devices/lab_pin.sym} 2220 1800 0 0 {name=l217 lab=vss}
C {symbols/nfet.sym} 2600 1800 0 0 {name=M9c model=nmos_sram l=20n nfin=1}
T {1 fin rvt, one of 8: servo input, holds d2 at vtap, offset averaged over units} 2640 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1770 0 0 {name=l218 lab=ga}
C {devices/lab_pin.sym} 2580 1800 0 0 {name=l219 lab=d2}
C {devices/lab_pin.sym} 2620 1830 0 0 {name=l220 lab=sa}
C {devices/lab_pin.sym} 2620 1800 0 0 {name=l221 lab=vss}
C {symbols/nfet.sym} 3000 1800 0 0 {name=M9d model=nmos_sram l=20n nfin=1}
T {1 fin rvt, one of 8: servo input, holds d2 at vtap, offset averaged over units} 3040 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 1770 0 0 {name=l222 lab=ga}
C {devices/lab_pin.sym} 2980 1800 0 0 {name=l223 lab=d2}
C {devices/lab_pin.sym} 3020 1830 0 0 {name=l224 lab=sa}
C {devices/lab_pin.sym} 3020 1800 0 0 {name=l225 lab=vss}
C {symbols/nfet.sym} 200 2100 0 0 {name=M9e model=nmos_sram l=20n nfin=1}
T {1 fin rvt, one of 8: servo input, holds d2 at vtap, offset averaged over units} 240 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2070 0 0 {name=l226 lab=ga}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l227 lab=d2}
C {devices/lab_pin.sym} 220 2130 0 0 {name=l228 lab=sa}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l229 lab=vss}
C {symbols/nfet.sym} 600 2100 0 0 {name=M9f model=nmos_sram l=20n nfin=1}
T {1 fin rvt, one of 8: servo input, holds d2 at vtap, offset averaged over units} 640 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l230 lab=ga}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l231 lab=d2}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l232 lab=sa}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l233 lab=vss}
C {symbols/nfet.sym} 1000 2100 0 0 {name=M9g model=nmos_sram l=20n nfin=1}
T {1 fin rvt, one of 8: servo input, holds d2 at vtap, offset averaged over units} 1040 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2070 0 0 {name=l234 lab=ga}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l235 lab=d2}
C {devices/lab_pin.sym} 1020 2130 0 0 {name=l236 lab=sa}
C {devices/lab_pin.sym} 1020 2100 0 0 {name=l237 lab=vss}
C {symbols/nfet.sym} 1400 2100 0 0 {name=M9h model=nmos_sram l=20n nfin=1}
T {1 fin rvt, one of 8: servo input, holds d2 at vtap, offset averaged over units} 1440 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 2070 0 0 {name=l238 lab=ga}
C {devices/lab_pin.sym} 1380 2100 0 0 {name=l239 lab=d2}
C {devices/lab_pin.sym} 1420 2130 0 0 {name=l240 lab=sa}
C {devices/lab_pin.sym} 1420 2100 0 0 {name=l241 lab=vss}
C {symbols/nfet.sym} 1800 2100 0 0 {name=M10a model=nmos_sram l=20n nfin=1}
T {1 fin, one of 8: matched to M9} 1840 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2070 0 0 {name=l242 lab=g}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l243 lab=vtap}
C {devices/lab_pin.sym} 1820 2130 0 0 {name=l244 lab=sa}
C {devices/lab_pin.sym} 1820 2100 0 0 {name=l245 lab=vss}
C {symbols/nfet.sym} 2200 2100 0 0 {name=M10b model=nmos_sram l=20n nfin=1}
T {1 fin, one of 8: matched to M9} 2240 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 2070 0 0 {name=l246 lab=g}
C {devices/lab_pin.sym} 2180 2100 0 0 {name=l247 lab=vtap}
C {devices/lab_pin.sym} 2220 2130 0 0 {name=l248 lab=sa}
C {devices/lab_pin.sym} 2220 2100 0 0 {name=l249 lab=vss}
C {symbols/nfet.sym} 2600 2100 0 0 {name=M10c model=nmos_sram l=20n nfin=1}
T {1 fin, one of 8: matched to M9} 2640 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 2070 0 0 {name=l250 lab=g}
C {devices/lab_pin.sym} 2580 2100 0 0 {name=l251 lab=vtap}
C {devices/lab_pin.sym} 2620 2130 0 0 {name=l252 lab=sa}
C {devices/lab_pin.sym} 2620 2100 0 0 {name=l253 lab=vss}
C {symbols/nfet.sym} 3000 2100 0 0 {name=M10d model=nmos_sram l=20n nfin=1}
T {1 fin, one of 8: matched to M9} 3040 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 2070 0 0 {name=l254 lab=g}
C {devices/lab_pin.sym} 2980 2100 0 0 {name=l255 lab=vtap}
C {devices/lab_pin.sym} 3020 2130 0 0 {name=l256 lab=sa}
C {devices/lab_pin.sym} 3020 2100 0 0 {name=l257 lab=vss}
C {symbols/nfet.sym} 200 2400 0 0 {name=M10e model=nmos_sram l=20n nfin=1}
T {1 fin, one of 8: matched to M9} 240 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2370 0 0 {name=l258 lab=g}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l259 lab=vtap}
C {devices/lab_pin.sym} 220 2430 0 0 {name=l260 lab=sa}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l261 lab=vss}
C {symbols/nfet.sym} 600 2400 0 0 {name=M10f model=nmos_sram l=20n nfin=1}
T {1 fin, one of 8: matched to M9} 640 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l262 lab=g}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l263 lab=vtap}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l264 lab=sa}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l265 lab=vss}
C {symbols/nfet.sym} 1000 2400 0 0 {name=M10g model=nmos_sram l=20n nfin=1}
T {1 fin, one of 8: matched to M9} 1040 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2370 0 0 {name=l266 lab=g}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l267 lab=vtap}
C {devices/lab_pin.sym} 1020 2430 0 0 {name=l268 lab=sa}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l269 lab=vss}
C {symbols/nfet.sym} 1400 2400 0 0 {name=M10h model=nmos_sram l=20n nfin=1}
T {1 fin, one of 8: matched to M9} 1440 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 2370 0 0 {name=l270 lab=g}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l271 lab=vtap}
C {devices/lab_pin.sym} 1420 2430 0 0 {name=l272 lab=sa}
C {devices/lab_pin.sym} 1420 2400 0 0 {name=l273 lab=vss}
C {symbols/pfet.sym} 1800 2400 0 0 {name=M11 model=pmos_lvt l=20n nfin=2}
T {2 fins: servo load diode} 1840 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=l274 lab=ga}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l275 lab=ga}
C {devices/lab_pin.sym} 1820 2430 0 0 {name=l276 lab=e11}
C {devices/lab_pin.sym} 1820 2400 0 0 {name=l277 lab=vdd}
C {devices/res.sym} 2200 2400 0 0 {name=R11 value=40k m=1}
T {0.1 V of degeneration, so the load adds little offset} 2230 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 2370 0 0 {name=l278 lab=vdd}
C {devices/lab_pin.sym} 2200 2430 0 0 {name=l279 lab=e11}
C {symbols/pfet.sym} 2600 2400 0 0 {name=M12 model=pmos_lvt l=20n nfin=2}
T {2 fins: matched to M11} 2640 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 2370 0 0 {name=l280 lab=g}
C {devices/lab_pin.sym} 2580 2400 0 0 {name=l281 lab=ga}
C {devices/lab_pin.sym} 2620 2430 0 0 {name=l282 lab=e12}
C {devices/lab_pin.sym} 2620 2400 0 0 {name=l283 lab=vdd}
C {devices/res.sym} 3000 2400 0 0 {name=R12 value=40k m=1}
T {matched to R11} 3030 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 2370 0 0 {name=l284 lab=vdd}
C {devices/lab_pin.sym} 3000 2430 0 0 {name=l285 lab=e12}
C {symbols/nfet.sym} 200 2700 0 0 {name=M13 model=nmos_lvt l=20n nfin=4}
T {servo tail from the tail diode} 240 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2670 0 0 {name=l286 lab=sa}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l287 lab=nb}
C {devices/lab_pin.sym} 220 2730 0 0 {name=l288 lab=vss}
C {devices/lab_pin.sym} 220 2700 0 0 {name=l289 lab=vss}
C {devices/capa.sym} 600 2700 0 0 {name=C1 value=50f m=1}
T {dominant pole of the follower loop} 630 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 2670 0 0 {name=l290 lab=g}
C {devices/lab_pin.sym} 600 2730 0 0 {name=l291 lab=vss}
C {symbols/nfet.sym} 1000 2700 0 0 {name=M14a model=nmos_sram l=20n nfin=2}
T {2 fins, one of 8: absorbs the resistor current, so M2 keeps a fixed current} 1040 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2670 0 0 {name=l292 lab=s2}
C {devices/lab_pin.sym} 980 2700 0 0 {name=l293 lab=g}
C {devices/lab_pin.sym} 1020 2730 0 0 {name=l294 lab=e14a}
C {devices/lab_pin.sym} 1020 2700 0 0 {name=l295 lab=vss}
C {devices/res.sym} 1400 2700 0 0 {name=R14a value=100k m=1}
T {degeneration within the room that s2 leaves at ss_cold} 1430 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 2670 0 0 {name=l296 lab=e14a}
C {devices/lab_pin.sym} 1400 2730 0 0 {name=l297 lab=vss}
C {symbols/nfet.sym} 1800 2700 0 0 {name=M14b model=nmos_sram l=20n nfin=2}
T {2 fins, one of 8: absorbs the resistor current, so M2 keeps a fixed current} 1840 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2670 0 0 {name=l298 lab=s2}
C {devices/lab_pin.sym} 1780 2700 0 0 {name=l299 lab=g}
C {devices/lab_pin.sym} 1820 2730 0 0 {name=l300 lab=e14b}
C {devices/lab_pin.sym} 1820 2700 0 0 {name=l301 lab=vss}
C {devices/res.sym} 2200 2700 0 0 {name=R14b value=100k m=1}
T {degeneration within the room that s2 leaves at ss_cold} 2230 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 2670 0 0 {name=l302 lab=e14b}
C {devices/lab_pin.sym} 2200 2730 0 0 {name=l303 lab=vss}
C {symbols/nfet.sym} 2600 2700 0 0 {name=M14c model=nmos_sram l=20n nfin=2}
T {2 fins, one of 8: absorbs the resistor current, so M2 keeps a fixed current} 2640 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 2670 0 0 {name=l304 lab=s2}
C {devices/lab_pin.sym} 2580 2700 0 0 {name=l305 lab=g}
C {devices/lab_pin.sym} 2620 2730 0 0 {name=l306 lab=e14c}
C {devices/lab_pin.sym} 2620 2700 0 0 {name=l307 lab=vss}
C {devices/res.sym} 3000 2700 0 0 {name=R14c value=100k m=1}
T {degeneration within the room that s2 leaves at ss_cold} 3030 2640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 2670 0 0 {name=l308 lab=e14c}
C {devices/lab_pin.sym} 3000 2730 0 0 {name=l309 lab=vss}
C {symbols/nfet.sym} 200 3000 0 0 {name=M14d model=nmos_sram l=20n nfin=2}
T {2 fins, one of 8: absorbs the resistor current, so M2 keeps a fixed current} 240 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2970 0 0 {name=l310 lab=s2}
C {devices/lab_pin.sym} 180 3000 0 0 {name=l311 lab=g}
C {devices/lab_pin.sym} 220 3030 0 0 {name=l312 lab=e14d}
C {devices/lab_pin.sym} 220 3000 0 0 {name=l313 lab=vss}
C {devices/res.sym} 600 3000 0 0 {name=R14d value=100k m=1}
T {degeneration within the room that s2 leaves at ss_cold} 630 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 2970 0 0 {name=l314 lab=e14d}
C {devices/lab_pin.sym} 600 3030 0 0 {name=l315 lab=vss}
C {symbols/nfet.sym} 1000 3000 0 0 {name=M14e model=nmos_sram l=20n nfin=2}
T {2 fins, one of 8: absorbs the resistor current, so M2 keeps a fixed current} 1040 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2970 0 0 {name=l316 lab=s2}
C {devices/lab_pin.sym} 980 3000 0 0 {name=l317 lab=g}
C {devices/lab_pin.sym} 1020 3030 0 0 {name=l318 lab=e14e}
C {devices/lab_pin.sym} 1020 3000 0 0 {name=l319 lab=vss}
C {devices/res.sym} 1400 3000 0 0 {name=R14e value=100k m=1}
T {degeneration within the room that s2 leaves at ss_cold} 1430 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 2970 0 0 {name=l320 lab=e14e}
C {devices/lab_pin.sym} 1400 3030 0 0 {name=l321 lab=vss}
C {symbols/nfet.sym} 1800 3000 0 0 {name=M14f model=nmos_sram l=20n nfin=2}
T {2 fins, one of 8: absorbs the resistor current, so M2 keeps a fixed current} 1840 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2970 0 0 {name=l322 lab=s2}
C {devices/lab_pin.sym} 1780 3000 0 0 {name=l323 lab=g}
C {devices/lab_pin.sym} 1820 3030 0 0 {name=l324 lab=e14f}
C {devices/lab_pin.sym} 1820 3000 0 0 {name=l325 lab=vss}
C {devices/res.sym} 2200 3000 0 0 {name=R14f value=100k m=1}
T {degeneration within the room that s2 leaves at ss_cold} 2230 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 2970 0 0 {name=l326 lab=e14f}
C {devices/lab_pin.sym} 2200 3030 0 0 {name=l327 lab=vss}
C {symbols/nfet.sym} 2600 3000 0 0 {name=M14g model=nmos_sram l=20n nfin=2}
T {2 fins, one of 8: absorbs the resistor current, so M2 keeps a fixed current} 2640 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 2970 0 0 {name=l328 lab=s2}
C {devices/lab_pin.sym} 2580 3000 0 0 {name=l329 lab=g}
C {devices/lab_pin.sym} 2620 3030 0 0 {name=l330 lab=e14g}
C {devices/lab_pin.sym} 2620 3000 0 0 {name=l331 lab=vss}
C {devices/res.sym} 3000 3000 0 0 {name=R14g value=100k m=1}
T {degeneration within the room that s2 leaves at ss_cold} 3030 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 2970 0 0 {name=l332 lab=e14g}
C {devices/lab_pin.sym} 3000 3030 0 0 {name=l333 lab=vss}
C {symbols/nfet.sym} 200 3300 0 0 {name=M14h model=nmos_sram l=20n nfin=2}
T {2 fins, one of 8: absorbs the resistor current, so M2 keeps a fixed current} 240 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 3270 0 0 {name=l334 lab=s2}
C {devices/lab_pin.sym} 180 3300 0 0 {name=l335 lab=g}
C {devices/lab_pin.sym} 220 3330 0 0 {name=l336 lab=e14h}
C {devices/lab_pin.sym} 220 3300 0 0 {name=l337 lab=vss}
C {devices/res.sym} 600 3300 0 0 {name=R14h value=100k m=1}
T {degeneration within the room that s2 leaves at ss_cold} 630 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 3270 0 0 {name=l338 lab=e14h}
C {devices/lab_pin.sym} 600 3330 0 0 {name=l339 lab=vss}
C {symbols/nfet.sym} 1000 3900 0 0 {name=M15a model=nmos_sram l=20n nfin=32}
T {32 fins, one of 8: output, 16 times the feedback current into the replica} 1040 3840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 3870 0 0 {name=l388 lab=out}
C {devices/lab_pin.sym} 980 3900 0 0 {name=l389 lab=g}
C {devices/lab_pin.sym} 1020 3930 0 0 {name=l390 lab=e15a}
C {devices/lab_pin.sym} 1020 3900 0 0 {name=l391 lab=vss}
C {devices/res.sym} 1400 3900 0 0 {name=R15a value=6.25k m=1}
T {matched to R14} 1430 3840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 3870 0 0 {name=l392 lab=e15a}
C {devices/lab_pin.sym} 1400 3930 0 0 {name=l393 lab=vss}
C {symbols/nfet.sym} 1800 3900 0 0 {name=M15b model=nmos_sram l=20n nfin=32}
T {32 fins, one of 8: output, 16 times the feedback current into the replica} 1840 3840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 3870 0 0 {name=l394 lab=out}
C {devices/lab_pin.sym} 1780 3900 0 0 {name=l395 lab=g}
C {devices/lab_pin.sym} 1820 3930 0 0 {name=l396 lab=e15b}
C {devices/lab_pin.sym} 1820 3900 0 0 {name=l397 lab=vss}
C {devices/res.sym} 2200 3900 0 0 {name=R15b value=6.25k m=1}
T {matched to R14} 2230 3840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 3870 0 0 {name=l398 lab=e15b}
C {devices/lab_pin.sym} 2200 3930 0 0 {name=l399 lab=vss}
C {symbols/nfet.sym} 2600 3900 0 0 {name=M15c model=nmos_sram l=20n nfin=32}
T {32 fins, one of 8: output, 16 times the feedback current into the replica} 2640 3840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 3870 0 0 {name=l400 lab=out}
C {devices/lab_pin.sym} 2580 3900 0 0 {name=l401 lab=g}
C {devices/lab_pin.sym} 2620 3930 0 0 {name=l402 lab=e15c}
C {devices/lab_pin.sym} 2620 3900 0 0 {name=l403 lab=vss}
C {devices/res.sym} 3000 3900 0 0 {name=R15c value=6.25k m=1}
T {matched to R14} 3030 3840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 3870 0 0 {name=l404 lab=e15c}
C {devices/lab_pin.sym} 3000 3930 0 0 {name=l405 lab=vss}
C {symbols/nfet.sym} 200 4200 0 0 {name=M15d model=nmos_sram l=20n nfin=32}
T {32 fins, one of 8: output, 16 times the feedback current into the replica} 240 4140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 4170 0 0 {name=l406 lab=out}
C {devices/lab_pin.sym} 180 4200 0 0 {name=l407 lab=g}
C {devices/lab_pin.sym} 220 4230 0 0 {name=l408 lab=e15d}
C {devices/lab_pin.sym} 220 4200 0 0 {name=l409 lab=vss}
C {devices/res.sym} 600 4200 0 0 {name=R15d value=6.25k m=1}
T {matched to R14} 630 4140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 4170 0 0 {name=l410 lab=e15d}
C {devices/lab_pin.sym} 600 4230 0 0 {name=l411 lab=vss}
C {symbols/nfet.sym} 1000 4200 0 0 {name=M15e model=nmos_sram l=20n nfin=32}
T {32 fins, one of 8: output, 16 times the feedback current into the replica} 1040 4140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 4170 0 0 {name=l412 lab=out}
C {devices/lab_pin.sym} 980 4200 0 0 {name=l413 lab=g}
C {devices/lab_pin.sym} 1020 4230 0 0 {name=l414 lab=e15e}
C {devices/lab_pin.sym} 1020 4200 0 0 {name=l415 lab=vss}
C {devices/res.sym} 1400 4200 0 0 {name=R15e value=6.25k m=1}
T {matched to R14} 1430 4140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 4170 0 0 {name=l416 lab=e15e}
C {devices/lab_pin.sym} 1400 4230 0 0 {name=l417 lab=vss}
C {symbols/nfet.sym} 1800 4200 0 0 {name=M15f model=nmos_sram l=20n nfin=32}
T {32 fins, one of 8: output, 16 times the feedback current into the replica} 1840 4140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 4170 0 0 {name=l418 lab=out}
C {devices/lab_pin.sym} 1780 4200 0 0 {name=l419 lab=g}
C {devices/lab_pin.sym} 1820 4230 0 0 {name=l420 lab=e15f}
C {devices/lab_pin.sym} 1820 4200 0 0 {name=l421 lab=vss}
C {devices/res.sym} 2200 4200 0 0 {name=R15f value=6.25k m=1}
T {matched to R14} 2230 4140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 4170 0 0 {name=l422 lab=e15f}
C {devices/lab_pin.sym} 2200 4230 0 0 {name=l423 lab=vss}
C {symbols/nfet.sym} 2600 4200 0 0 {name=M15g model=nmos_sram l=20n nfin=32}
T {32 fins, one of 8: output, 16 times the feedback current into the replica} 2640 4140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 4170 0 0 {name=l424 lab=out}
C {devices/lab_pin.sym} 2580 4200 0 0 {name=l425 lab=g}
C {devices/lab_pin.sym} 2620 4230 0 0 {name=l426 lab=e15g}
C {devices/lab_pin.sym} 2620 4200 0 0 {name=l427 lab=vss}
C {devices/res.sym} 3000 4200 0 0 {name=R15g value=6.25k m=1}
T {matched to R14} 3030 4140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 4170 0 0 {name=l428 lab=e15g}
C {devices/lab_pin.sym} 3000 4230 0 0 {name=l429 lab=vss}
C {symbols/nfet.sym} 200 4500 0 0 {name=M15h model=nmos_sram l=20n nfin=32}
T {32 fins, one of 8: output, 16 times the feedback current into the replica} 240 4440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 4470 0 0 {name=l430 lab=out}
C {devices/lab_pin.sym} 180 4500 0 0 {name=l431 lab=g}
C {devices/lab_pin.sym} 220 4530 0 0 {name=l432 lab=e15h}
C {devices/lab_pin.sym} 220 4500 0 0 {name=l433 lab=vss}
C {devices/res.sym} 600 4500 0 0 {name=R15h value=6.25k m=1}
T {matched to R14} 630 4440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 4470 0 0 {name=l434 lab=e15h}
C {devices/lab_pin.sym} 600 4530 0 0 {name=l435 lab=vss}
C {symbols/nfet.sym} 1000 5100 0 0 {name=M16 model=nmos_lvt l=20n nfin=1}
T {1 fin: en low turns the output off} 1040 5040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 5070 0 0 {name=l484 lab=g}
C {devices/lab_pin.sym} 980 5100 0 0 {name=l485 lab=enb}
C {devices/lab_pin.sym} 1020 5130 0 0 {name=l486 lab=vss}
C {devices/lab_pin.sym} 1020 5100 0 0 {name=l487 lab=vss}
C {symbols/nfet.sym} 1400 5100 0 0 {name=M17 model=nmos_lvt l=20n nfin=1}
T {1 fin: en low turns the tails off} 1440 5040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 5070 0 0 {name=l488 lab=nb}
C {devices/lab_pin.sym} 1380 5100 0 0 {name=l489 lab=enb}
C {devices/lab_pin.sym} 1420 5130 0 0 {name=l490 lab=vss}
C {devices/lab_pin.sym} 1420 5100 0 0 {name=l491 lab=vss}
