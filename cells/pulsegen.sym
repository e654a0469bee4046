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
L 4 80 -20 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 7 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 7 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ref_ck dir=in}
L 7 -100 40 -80 40 {}
T {ref_ck} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ib dir=in}
L 7 -100 60 -80 60 {}
T {ib} -75 54 0 0 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=samp dir=out}
L 7 80 60 100 60 {}
T {samp} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=rst dir=out}
L 7 80 80 100 80 {}
T {rst} 75 74 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -40 0 0 0.2 0.2 {}
