v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: loop filter on vctrl (shared by the ota output, the cp output and the vco varactor). Series rppd R with cap_cmim C1 from vctrl to VSS, plus C2 from vctrl to VSS.
Sized from the measured block gains at tt (schematic benches, 2026-12-19): cspd Kpd = 2.71 mV/ps = 53.9 mV/rad of VCO phase, held for about 0.64 of the
reference period (rst starts 2.55 ns after the sampling instant), so Kpd x duty = 34.5 mV/rad; ota Gm = 100 uS; vco Kvco = 2 pi x 195 MHz/V (band of 8.0 GHz).
Loop gain K = Kpd duty Gm Kvco = 4.23e3 1/s per ohm. R = 9 kohm puts the crossover (unity loop gain) at K R / 2 pi = 5.8 MHz; C1 = 8 pF puts the zero at
1 / (2 pi R C1) = 2.2 MHz (crossover / 2.6); the shunt capacitance is about 0.83 pF, nearly all of it the vco's control input (0.73 pF: its varactor nodes behind
10 kohm, a pole near 45 MHz) plus C2 = 0.1 pF, which puts the third pole near 24 MHz (4 x crossover). Phase margin about 56 deg (continuous-time estimate).
The zero sits at crossover / 2.6, not lower, so that the slow pole-zero doublet settles within the closed-loop bench's run (a lower zero leaves a ppm-level
frequency tail after a phase step).
Resize from the measured gains with:
  R:  rppd w = 2 um, R = 70e-6/w + 260 ohm/sq x l/(w + 6 nm)  ->  l = (R - 35 ohm) x 2.006 um / 260   (9 kohm: l = 69.2 um)
  C1: cap_cmim, C = 1.5 fF/um2 x w l + 0.04 fF/um x 2 (w + l) per unit, m units  (8 pF: 4 x 36.5 x 36.5 um, 2.0 pF each)
  C2: cap_cmim, same formula  (0.1 pF: 1 x 8.1 x 8.1 um)
Cw: 10 fF cmim (2.5 x 2.5 um), estimated wire load of the internal node vz between R and C1. The vctrl wire load is in the top level.
The kit's corners move rppd by about +-10 % and cmim by its cap corner: the zero and the bandwidth move with them.} -400 -258 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 280 0 0 {name=R w=2e-6 l=69.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 250 0 0 {name=p3 lab=vctrl}
C {lab_pin.sym} 0 310 0 0 {name=p4 lab=vz}
C {sg13g2_pr/cap_cmim.sym} 320 280 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 320 250 0 0 {name=p5 lab=vz}
C {lab_pin.sym} 320 310 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 280 0 0 {name=C2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 250 0 0 {name=p7 lab=vctrl}
C {lab_pin.sym} 640 310 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 280 0 0 {name=Cw model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 250 0 0 {name=p9 lab=vz}
C {lab_pin.sym} 960 310 0 0 {name=p10 lab=VSS}
