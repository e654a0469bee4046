v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: loop filter on vctrl (shared by the ota output, the cp output and the vco varactor). Series rppd R with cap_cmim C1 from vctrl to VSS, plus C2 from vctrl to VSS.
Sized with every pole counted, from the repaired blocks at tt (schematic benches, 2026-12-19; signoff sim signoff/ebsampleclock.toml BENCH --corner tt):
  detector: Kpd = 2.43 mV/ps (benches/cspd.sp) = 2.43e9 V/s / (2 pi 8 GHz) = 48.3 mV/rad of VCO phase, held for D = 0.83 of the reference period;
  ota: Gm = 101 uS, equivalent internal pole 97 MHz (benches/ota.sp);  vco: Kvco = 2 pi x 197 MHz/V at mid range (0.4-0.8 V, benches/vco.sp),
  control input 0.69-0.73 pF behind its 1.65 kohm varactor feed (pole 245-313 MHz).
  Loop gain K = Kpd_rad D Gm 2 pi Kvco = 0.0483 x 0.83 x 101e-6 x 1.24e9 = 5.0e3 per second per ohm; L(s) = K Z(s) / s, Z = R + 1/(s C1) in parallel with C2.
  Sums: R = 4.5 kohm puts the crossover near K R / 2 pi = 3.6 MHz; C1 = 20 pF puts the zero at 1 / (2 pi R C1) = 1.77 MHz; the shunt capacitance is C2 = 0.1 pF
  plus the vco's 0.7 pF and the ota and cp outputs (about 0.05 pF): 0.85 pF, a pole at 1 / (2 pi R C1 C2 / (C1 + C2)) = 43 MHz.
  With the ota pole (-2.4 deg at 4 MHz), the varactor feed (-1 deg) and the hold (a zero-order hold of D x 4 ns: -2.1 deg) the estimate is a crossover of
  3.8 MHz, 57 deg of phase margin and a closed-loop -3 dB bandwidth of 5.8 MHz (continuous-time sums of model/loop.py with these figures, by hand;
  the model bench, benches/model.py, measures R, C1 and C2 from an AC run of this cell and replaces this estimate).
  The zero is not lower than crossover / 2.2 so that the slow pole-zero doublet settles within the closed-loop bench's run: a 25 ps phase step is left
  with about 1 ppm over the last 16 reference cycles after 420 ns (same sums, time response), against 7.5 ppm with C1 = 30 pF.
Resize from the measured gains with:
  R:  rppd w = 2 um, R = 70e-6/w + 260 ohm/sq x l/(w + 6 nm)  ->  l = (R - 35 ohm) x 2.006 um / 260   (4.5 kohm: l = 34.4 um)
  C1: cap_cmim, C = 1.5 fF/um2 x w l + 0.04 fF/um x 2 (w + l) per unit, m units  (20 pF: 4 x 57.7 x 57.7 um, 5.0 pF each)
  C2: cap_cmim, same formula  (0.1 pF: 1 x 8.1 x 8.1 um)
Cw: 10 fF cmim (2.5 x 2.5 um), estimated wire load of the internal node vz between R and C1. The vctrl wire load is in the top level.
The kit's corners move rppd by about +-10 % and cmim by its cap corner: the zero and the bandwidth move with them.} -400 -258 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 280 0 0 {name=R w=2e-6 l=34.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 250 0 0 {name=p3 lab=vctrl}
C {lab_pin.sym} 0 310 0 0 {name=p4 lab=vz}
C {sg13g2_pr/cap_cmim.sym} 320 280 0 0 {name=C1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 320 250 0 0 {name=p5 lab=vz}
C {lab_pin.sym} 320 310 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 280 0 0 {name=C2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 250 0 0 {name=p7 lab=vctrl}
C {lab_pin.sym} 640 310 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 280 0 0 {name=Cw model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 250 0 0 {name=p9 lab=vz}
C {lab_pin.sym} 960 310 0 0 {name=p10 lab=VSS}
