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
No temperature or corner dependence is modelled.} -400 -800 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VCC}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p2 lab=lp}
C {iopin.sym} -400 120 0 0 {name=p3 lab=ln}
C {ind.sym} 0 400 0 0 {name=L1 value=3.5e-10 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l1 sig_type=std_logic lab=lp}
C {lab_pin.sym} 0 430 0 0 {name=l2 sig_type=std_logic lab=mp}
C {res.sym} 200 400 0 0 {name=R1 value=1.608 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l3 sig_type=std_logic lab=mp}
C {lab_pin.sym} 200 430 0 0 {name=l4 sig_type=std_logic lab=VCC}
C {ind.sym} 400 400 0 0 {name=L2 value=3.5e-10 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l5 sig_type=std_logic lab=ln}
C {lab_pin.sym} 400 430 0 0 {name=l6 sig_type=std_logic lab=mn}
C {res.sym} 600 400 0 0 {name=R2 value=1.608 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l7 sig_type=std_logic lab=mn}
C {lab_pin.sym} 600 430 0 0 {name=l8 sig_type=std_logic lab=VCC}
C {capa.sym} 800 400 0 0 {name=C1 value=2e-14 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l9 sig_type=std_logic lab=lp}
C {lab_pin.sym} 800 430 0 0 {name=l10 sig_type=std_logic lab=sp}
C {res.sym} 1000 400 0 0 {name=R3 value=500 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l11 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1000 430 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 400 0 0 {name=C2 value=2e-14 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l13 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1200 430 0 0 {name=l14 sig_type=std_logic lab=sn}
C {res.sym} 1400 400 0 0 {name=R4 value=500 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l15 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1400 430 0 0 {name=l16 sig_type=std_logic lab=VSS}
