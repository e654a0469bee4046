v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 180 80 180 {}
L 4 -80 -20 -80 180 {}
L 4 80 -20 80 180 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCC dir=inout sim_pinnumber=1}
L 7 -100 0 -80 0 {}
T {VCC} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VDD dir=inout sim_pinnumber=2}
L 7 -100 20 -80 20 {}
T {VDD} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout sim_pinnumber=3}
L 7 -100 40 -80 40 {}
T {VSS} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=in_p dir=in sim_pinnumber=4}
L 7 -100 60 -80 60 {}
T {in_p} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=in_n dir=in sim_pinnumber=5}
L 7 -100 80 -80 80 {}
T {in_n} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=en dir=in sim_pinnumber=6}
L 7 -100 100 -80 100 {}
T {en} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ib dir=inout sim_pinnumber=7}
L 7 -100 120 -80 120 {}
T {ib} -75 114 0 0 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=clk_p dir=out sim_pinnumber=8}
L 7 80 140 100 140 {}
T {clk_p} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=clk_n dir=out sim_pinnumber=9}
L 7 80 160 100 160 {}
T {clk_n} 75 154 0 1 0.2 0.2 {}
T {@symname} -40 185 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
