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
L 4 80 -20 80 280 {}
L 4 80 280 -80 280 {}
L 4 -80 280 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCC dir=inout}
L 7 -100 0 -80 0 {}
T {VCC} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VDD dir=inout}
L 7 -100 20 -80 20 {}
T {VDD} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
L 7 -100 40 -80 40 {}
T {VSS} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=en dir=in}
L 7 -100 60 -80 60 {}
T {en} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ib_vco dir=out}
L 7 -100 80 -80 80 {}
T {ib_vco} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=ib_cspd dir=out}
L 7 -100 100 -80 100 {}
T {ib_cspd} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ib_ota dir=out}
L 7 -100 120 -80 120 {}
T {ib_ota} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=ib_div1 dir=out}
L 7 -100 140 -80 140 {}
T {ib_div1} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=ib_div2 dir=out}
L 7 -100 160 -80 160 {}
T {ib_div2} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=ib_outbuf dir=out}
L 7 -100 180 -80 180 {}
T {ib_outbuf} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=ib_tspc dir=out}
L 7 -100 200 -80 200 {}
T {ib_tspc} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=ib_cp dir=out}
L 7 -100 220 -80 220 {}
T {ib_cp} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=ib_pg dir=out}
L 7 -100 240 -80 240 {}
T {ib_pg} -75 234 0 0 0.2 0.2 {}
T {@symname} 0 285 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
