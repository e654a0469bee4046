v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: loop filter on vctrl (shared by the ota output, the cp output and the vco varactor). Series rppd R with cap_cmim C1 from vctrl to VSS, plus C2 from vctrl to VSS.
Sized on the sampled loop model (model/loop.py) with the block figures that the model bench measured at every corner and ratio on the cells of 2026-12-19
(signoff sim signoff/ebsampleclock.toml model --corner tt|slow|fast --at ratio=31|32, schematic; this cell, all six points, 2026-12-19):
  loop gain K = Kpd_rad D Gm 2 pi Kvco (L(s) = K Z(s) / s, Z = R + 1/(s C1) in parallel with C2) spans 3.4e3 (slow, ratio 31) to 5.9e3 (fast, ratio 32)
  per second per ohm: Kpd 2.05-2.79 mV/ps, D 0.71 / 0.80 / 0.87, Gm 88 / 101 / 120 uS (slow / tt / fast), Kvco 146 MHz/V (fast, ratio 31, band 27) to 218 MHz/V (slow).
  Sums: R = 5.7 kohm sets the crossover (K R / 2 pi = 3.4-5.1 MHz over the six points) and puts the bandwidth's spread (1.6x, from K) in the middle of
  4-8 MHz. C1 = 80 pF puts the zero at 1 / (2 pi R C1) = 0.35 MHz at tt (0.44 MHz at fast, 0.29 MHz at slow), 8.5-14x under the crossover; the shunt
  capacitance is C2 = 0.1 pF plus the vco's 0.69 pF behind its 0.89 kohm feed and 17-23 fF direct: a pole at 1 / (2 pi R C1 C2 / (C1 + C2)) = 34.7 MHz
  at tt (30.3-40.2 MHz over the corners). With the ota pole (89-117 MHz), the varactor feed (236-285 MHz) and the hold (D T), the model bench gives:
  phase margin 71.1-74.2 deg, closed-loop -3 dB bandwidth 4.53-7.35 MHz, crossover 3.35-4.97 MHz
  (tt32 7.35 MHz / 71.1 deg, tt31 6.42 / 72.1, fast32 6.67 / 71.9, fast31 5.05 / 73.2, slow32 4.87 / 73.8, slow31 4.53 / 74.2).
  Why C1 is this large: the settling of the closed-loop bench's start is set by the slow pole beside the zero, whose tail (of the other sign
  than the start's error) with C1 36 pF peaked at 17 ppm near 220 ns, decayed with about 180 ns, and held the start above 10 ppm to 340 ns (368 ns at
  ratio 31). With 76 pF drawn or more (68 pF at fast, which sets it) the tail stays under 10 ppm and the main loop's own settling is left:
  with 70 pF drawn, fast, ratio 31 still needed 328 ns; 76, 80, 90 and 100 pF give the same times within 4 ns (docs/notes/model.md, section 8).
  C2 is kept at 0.1 pF (the vco's input is most of the shunt capacitance).
  Settling (model/settle.py on the bench's records of this cell): a start 20-25 ps either side of the detector's zero with a preset error of -50, 0 or
  +50 ppm is under 10 ppm over the last 16 reference cycles (64 ns) from 164 ns on at tt, ratio 32, 180 ns at tt, ratio 31, 176 ns at fast, ratio 32,
  212 ns at fast, ratio 31, 216 ns at slow, ratio 32 and 228 ns at slow, ratio 31 (worst of the twelve starts, +25 ps with -50 ppm everywhere):
  the closed-loop bench's run needs at least that length at each point.
  Area: C1 10 x 73.0 x 73.0 um = 53.3e3 um2 of cmim (C2 and Cw 72 um2 more); R 2 x 43.7 um of rppd.
Resize from the measured gains with:
  R:  rppd w = 2 um, R = 70e-6/w + 260 ohm/sq x l/(w + 6 nm)  ->  l = (R - 35 ohm) x 2.006 um / 260   (5.7 kohm: l = 43.7 um; measured 5.68 kohm at tt)
  C1: cap_cmim, C = 1.5 fF/um2 x w l + 0.04 fF/um x 2 (w + l) per unit, m units  (80 pF: 10 x 73.0 x 73.0 um, 8.0 pF each; measured 80.07 pF at tt)
  C2: cap_cmim, same formula  (0.1 pF: 1 x 8.1 x 8.1 um)
Cw: 10 fF cmim (2.5 x 2.5 um), estimated wire load of the internal node vz between R and C1. The vctrl wire load is in the top level.
The kit's corners move rppd by about +-10 % and cmim by its cap corner: the zero and the bandwidth move with them.} -400 -760 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=vctrl}
C {iopin.sym} -200 100 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -130 0 0 {name=R w=2e-6 l=43.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 0 20 0 0 {name=C1 model=cap_cmim w=73.0e-6 l=73.0e-6 m=10 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 20 0 0 {name=C2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 20 0 0 {name=Cw model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 60 -60 0 0 {name=l1 sig_type=std_logic lab=vz}
N -200 -200 0 -200 {lab=vctrl}
N 0 -200 240 -200 {lab=vctrl}
N 0 -200 0 -160 {lab=vctrl}
N 240 -200 240 -10 {lab=vctrl}
N 0 -100 0 -60 {lab=vz}
N 0 -60 0 -10 {lab=vz}
N 0 -60 120 -60 {lab=vz}
N 120 -60 120 -10 {lab=vz}
N 0 50 0 100 {lab=VSS}
N 120 50 120 100 {lab=VSS}
N 240 50 240 100 {lab=VSS}
N -200 100 0 100 {lab=VSS}
N 0 100 120 100 {lab=VSS}
N 120 100 240 100 {lab=VSS}
