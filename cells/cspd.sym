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
L 4 80 -20 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCC dir=inout}
L 7 -100 0 -80 0 {}
T {VCC} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VDD dir=inout}
L 7 -100 20 -80 20 {}
T {VDD} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
L 7 -100 40 -80 40 {}
T {VSS} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vco_p dir=in}
L 7 -100 60 -80 60 {}
T {vco_p} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vco_n dir=in}
L 7 -100 80 -80 80 {}
T {vco_n} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=samp dir=in}
L 7 -100 100 -80 100 {}
T {samp} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=rst dir=in}
L 7 -100 120 -80 120 {}
T {rst} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=ib dir=in}
L 7 -100 140 -80 140 {}
T {ib} -75 134 0 0 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=out_p dir=out}
L 7 80 160 100 160 {}
T {out_p} 75 154 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=out_n dir=out}
L 7 80 180 100 180 {}
T {out_n} 75 174 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -40 0 0 0.2 0.2 {}
