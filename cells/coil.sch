v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coil: pi model of the differential tank coil of the vco, centre tap on VCC. Ports: VCC VSS lp ln.
Plain L, R and C on purpose: the kit has no inductor model, and this is the one cell where they stand.
L1/L2 0.35 nH from lp and ln to the centre tap (0.70 nH differential; the halves are not coupled, so the common-mode inductance, 0.175 nH, is larger than a real
  coupled winding's). Chosen for the amplitude: Rp = Q x 2 pi f L is about 350 ohm differential at 8 GHz, which with the vco's 3.3 mA tail and its bank and varactor
  losses gives 0.424-0.783 V differential peak over all bands, tt/slow/fast and -40/27/105 C (0.4-0.8 V wanted; benches/vco.sp, 2026-12-19); 0.6 nH gave 0.31-0.55 V at tt. It needs 1.13 pF per side at 8 GHz.
R1/R2 1.608 ohm: winding loss in series with each half (3.2 ohm differential).
C1/C2 20 fF with R3/R4 500 ohm: each end's oxide capacitance to the substrate and the substrate loss, to VSS.
Q = Im(Z)/Re(Z) of the differential impedance, centre tap at AC ground: 10.0 at 8 GHz (9.5 at 7.5 GHz, 10.3 at 8.4 GHz); differential inductance seen at 8 GHz 0.709 nH (hand AC run, 27 C).
No temperature or corner dependence is modelled.} -400 -520 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 1 {name=p0 lab=VCC}
C {iopin.sym} -200 300 0 1 {name=p1 lab=VSS}
C {iopin.sym} -200 40 0 1 {name=p2 lab=lp}
C {iopin.sym} 500 40 0 0 {name=p3 lab=ln}
C {ind.sym} 0 -40 2 0 {name=L1 value=3.5e-10 m=1}
C {res.sym} 0 -130 2 0 {name=R1 value=1.608 m=1}
C {ind.sym} 300 -40 2 0 {name=L2 value=3.5e-10 m=1}
C {res.sym} 300 -130 2 0 {name=R2 value=1.608 m=1}
C {capa.sym} 0 120 0 0 {name=C1 value=2e-14 m=1}
C {res.sym} 0 230 0 0 {name=R3 value=500 m=1}
C {capa.sym} 300 120 0 0 {name=C2 value=2e-14 m=1}
C {res.sym} 300 230 0 0 {name=R4 value=500 m=1}
C {lab_wire.sym} 0 -85 0 0 {name=l1 sig_type=std_logic lab=mp}
C {lab_wire.sym} 300 -85 0 0 {name=l2 sig_type=std_logic lab=mn}
C {lab_wire.sym} 0 175 0 0 {name=l3 sig_type=std_logic lab=sp}
C {lab_wire.sym} 300 175 0 0 {name=l4 sig_type=std_logic lab=sn}
N -200 -200 0 -200 {lab=VCC}
N 0 -200 300 -200 {lab=VCC}
N 0 -200 0 -160 {lab=VCC}
N 300 -200 300 -160 {lab=VCC}
N 0 -100 0 -70 {lab=mp}
N 300 -100 300 -70 {lab=mn}
N 0 -10 0 40 {lab=lp}
N 0 40 0 90 {lab=lp}
N -200 40 0 40 {lab=lp}
N 300 -10 300 40 {lab=ln}
N 300 40 300 90 {lab=ln}
N 300 40 500 40 {lab=ln}
N 0 150 0 200 {lab=sp}
N 300 150 300 200 {lab=sn}
N 0 260 0 300 {lab=VSS}
N 300 260 300 300 {lab=VSS}
N -200 300 0 300 {lab=VSS}
N 0 300 300 300 {lab=VSS}
