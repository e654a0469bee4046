v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 40 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCC dir=inout sim_pinnumber=1}
T {VCC} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout sim_pinnumber=2}
T {VSS} -75 14 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=lp dir=inout sim_pinnumber=3}
T {lp} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=ln dir=inout sim_pinnumber=4}
T {ln} 75 14 0 1 0.2 0.2 {}
T {@symname} -30 -40 0 0 0.3 0.3 {}
T {@name} -30 45 0 0 0.2 0.2 {}
