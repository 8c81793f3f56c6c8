v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist BUFx2_ASAP7_75t_R"
template="name=x1"}
V {}
S {}
E {}
L 4 -40 -10 40 -10 {}
L 4 -40 70 40 70 {}
L 4 -40 -10 -40 70 {}
L 4 40 -10 40 70 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VSS dir=inout}
T {VSS} -35 -6 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VDD dir=inout}
T {VDD} -35 14 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=A dir=in}
T {A} -35 34 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=Y dir=out}
T {Y} -35 54 0 0 0.15 0.15 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
T {BUFx2_ASAP7_75t_R} -40 75 0 0 0.15 0.15 {}
