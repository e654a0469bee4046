v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vctrl dir=inout}
L 7 -100 0 -80 0 {}
T {vctrl} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 7 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
T {@symname} 0 65 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
