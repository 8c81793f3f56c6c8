* Leaf netlist stand-in for the logic bench tests
.subckt code_buf a y vdd vss
r1 a y 1k
.ends
