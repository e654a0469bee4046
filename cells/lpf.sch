v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: loop filter on vctrl (shared by the ota output, the cp output and the vco varactor). Series rppd R with cap_cmim C1 from vctrl to VSS, plus C2 from vctrl to VSS.
First cut: R = 8 kohm, C1 = 12 pF, C2 = 0.8 pF, for a bandwidth wc = 2 pi x 6 MHz with Kpd x duty = 0.06 V/rad (cspd), Gm = 100 uS (ota) and
Kvco = 2 pi x 120 MHz/V (vco):  Gm R = wc / (Kpd Kvco)  ->  R = wc / (Kpd Kvco Gm) = 8.3 kohm;  zero at wc/4: C1 = 4 / (wc R) = 13 pF;  C2 = C1 / 16.
Recompute from the measured Gm (benches/ota.sp), Kpd (benches/cspd.sp) and Kvco (benches/vco.sp) and resize:
  R:  rppd w = 2 um, R = 70e-6/w + 260 ohm/sq x l/(w + 6 nm)  ->  l = (R - 35 ohm) x 2.006 um / 260   (8 kohm: l = 61.5 um)
  C1: cap_cmim, C = 1.5 fF/um2 x w l + 0.04 fF/um x 2 (w + l) per unit, m units  (12 pF: 4 x 44.7 x 44.7 um, 3.0 pF each)
  C2: cap_cmim, same formula  (0.8 pF: 1 x 23 x 23 um)
Cw: 10 fF cmim (2.5 x 2.5 um), estimated wire load of the internal node vz between R and C1. The vctrl wire load is in the top level.
The kit's corners move rppd by about +-10 % and cmim by its cap corner: the zero and the bandwidth move with them.} -400 -258 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 280 0 0 {name=R w=2e-6 l=61.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 250 0 0 {name=p3 lab=vctrl}
C {lab_pin.sym} 0 310 0 0 {name=p4 lab=vz}
C {sg13g2_pr/cap_cmim.sym} 320 280 0 0 {name=C1 model=cap_cmim w=44.7e-6 l=44.7e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 320 250 0 0 {name=p5 lab=vz}
C {lab_pin.sym} 320 310 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 280 0 0 {name=C2 model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 250 0 0 {name=p7 lab=vctrl}
C {lab_pin.sym} 640 310 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 280 0 0 {name=Cw model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 250 0 0 {name=p9 lab=vz}
C {lab_pin.sym} 960 310 0 0 {name=p10 lab=VSS}
