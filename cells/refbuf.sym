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
L 4 80 -20 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout sim_pinnumber=1}
L 7 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout sim_pinnumber=2}
L 7 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ref_in dir=in sim_pinnumber=3}
L 7 -100 40 -80 40 {}
T {ref_in} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=rst_n dir=in sim_pinnumber=4}
L 7 -100 60 -80 60 {}
T {rst_n} -75 54 0 0 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=ref_ck dir=out sim_pinnumber=5}
L 7 80 80 100 80 {}
T {ref_ck} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=ref4 dir=out sim_pinnumber=6}
L 7 80 100 100 100 {}
T {ref4} 75 94 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -40 0 0 0.2 0.2 {}
