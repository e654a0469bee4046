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
L 4 80 -20 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 7 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 7 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=up dir=in}
L 7 -100 40 -80 40 {}
T {up} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=dn dir=in}
L 7 -100 60 -80 60 {}
T {dn} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=en dir=in}
L 7 -100 80 -80 80 {}
T {en} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=pre dir=in}
L 7 -100 100 -80 100 {}
T {pre} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ib dir=inout}
L 7 -100 120 -80 120 {}
T {ib} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vctrl dir=inout}
L 7 -100 140 -80 140 {}
T {vctrl} -75 134 0 0 0.2 0.2 {}
T {@symname} 0 165 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
