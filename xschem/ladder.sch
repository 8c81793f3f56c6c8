v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -300 -400 0 0 {name=p1 lab=vlo}
C {devices/opin.sym} -300 -370 0 0 {name=p2 lab=vmid}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=vhi}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=vtap}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=vquiet}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -220 0 0 {name=p7 lab=vss}
C {devices/res.sym} 200 0 0 0 {name=R1 value=1.714k m=1}
T {20 of 70 parts: taps at 20, 35, 49 and 50 of 70 parts of vdd, 1.5 kOhm at vmid} 230 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l8 lab=vlo}
C {devices/lab_pin.sym} 200 30 0 0 {name=l9 lab=vss}
C {devices/res.sym} 600 0 0 0 {name=R2 value=1.286k m=1}
T {15 of 70 parts: taps at 20, 35, 49 and 50 of 70 parts of vdd, 1.5 kOhm at vmid} 630 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l10 lab=vmid}
C {devices/lab_pin.sym} 600 30 0 0 {name=l11 lab=vlo}
C {devices/res.sym} 1000 0 0 0 {name=R3 value=1.2k m=1}
T {14 of 70 parts: taps at 20, 35, 49 and 50 of 70 parts of vdd, 1.5 kOhm at vmid} 1030 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l12 lab=tap}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l13 lab=vmid}
C {devices/res.sym} 1400 0 0 0 {name=R4 value=0.08571k m=1}
T {1 of 70 parts: taps at 20, 35, 49 and 50 of 70 parts of vdd, 1.5 kOhm at vmid} 1430 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l14 lab=vhi}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l15 lab=tap}
C {devices/res.sym} 1800 0 0 0 {name=R5 value=1.714k m=1}
T {20 of 70 parts: taps at 20, 35, 49 and 50 of 70 parts of vdd, 1.5 kOhm at vmid} 1830 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l17 lab=vhi}
C {devices/res.sym} 2200 0 0 0 {name=RQ value=1Meg m=1}
T {with CQ filters vmid far below the loop bandwidth, so the swing target and the V-to-I share a quiet reference} 2230 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l18 lab=vmid}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l19 lab=vquiet}
C {devices/capa.sym} 2600 0 0 0 {name=CQ value=10p m=1}
T {filter capacitor of vquiet} 2630 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l20 lab=vquiet}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l21 lab=vss}
C {devices/res.sym} 3000 0 0 0 {name=RT value=1Meg m=1}
T {with CT filters the V-to-I's servo reference} 3030 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l22 lab=tap}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l23 lab=vtap}
C {devices/capa.sym} 200 300 0 0 {name=CT value=10p m=1}
T {filter capacitor of vtap} 230 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 270 0 0 {name=l24 lab=vtap}
C {devices/lab_pin.sym} 200 330 0 0 {name=l25 lab=vss}
