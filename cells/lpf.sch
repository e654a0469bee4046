v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: loop filter on vctrl (shared by the ota output, the cp output and the vco varactor). Series rppd R with cap_cmim C1 from vctrl to VSS, plus C2 from vctrl to VSS.
Sized on the sampled loop model (model/loop.py) with the block figures that the model bench measured at every corner and ratio on the cells of 2026-12-19
(signoff sim signoff/ebsampleclock.toml model --corner tt|slow|fast --at ratio=31|32, schematic, with the previous filter R 4.5 kohm, C1 20 pF):
  loop gain K = Kpd_rad D Gm 2 pi Kvco (L(s) = K Z(s) / s, Z = R + 1/(s C1) in parallel with C2) spans 3.1e3 (slow, ratio 31) to 6.0e3 (fast, ratio 32)
  per second per ohm: Kpd 1.9-2.9 mV/ps, D 0.71 / 0.80 / 0.87, Gm 89 / 101 / 120 uS (slow / tt / fast), Kvco 146 MHz/V (fast, ratio 31, band 27) to 218 MHz/V (slow).
  Why the previous filter gave 49.6 deg at fast, ratio 31: there the crossover was lowest against the zero (3.55 MHz against 2.21 MHz; rppd and cmim
  11 % and 10 % low make R C1 0.80 of tt's), so the zero gave 58 deg of lead (67 deg at tt, ratio 32); docs/notes/model.md, section 5.
  Sums: R = 5.5 kohm sets the crossover (K R / 2 pi = 3.1-4.9 MHz over the six points); C1 = 36 pF puts the zero at 1 / (2 pi R C1) = 0.80 MHz at tt
  (1.00 MHz at fast), 3.9-6x under the crossover; the shunt capacitance is C2 = 0.1 pF plus the vco's 0.69 pF behind its 0.83 kohm feed and 17-23 fF direct:
  a pole at 1 / (2 pi R C1 C2 / (C1 + C2)) = 36 MHz at tt. With the ota pole (89-116 MHz), the varactor feed (236-285 MHz) and the hold (D T), the model
  bench on this cell (same command, all six points, 2026-12-19) gives: phase margin 65.2-68.2 deg, closed-loop -3 dB bandwidth 4.36-7.40 MHz
  (tt32 7.40, tt31 6.54, fast32 7.07, fast31 5.74, slow32 4.79, slow31 4.36). The bandwidth's spread over the six points (1.7x, from K) leaves no room for 5.7 MHz at tt:
  with tt, ratio 32 there, slow, ratio 31 would fall to about 3.4 MHz. C2 is kept at 0.1 pF: 0.05 or 0.2 pF moves the margin by under 1 deg.
  Settling (model/settle.py on the bench's tt records): a start 20-25 ps either side of the detector's zero with a preset error of -50, 0 or +50 ppm
  is under 10 ppm over the last 16 reference cycles (64 ns) from 340 ns on at ratio 32 and 368 ns at ratio 31 (worst of the twelve starts, +25 ps
  with +50 ppm): the closed-loop bench's run at tt needs at least that length (348 ns with the previous filter, same starts).
  Among the filters that meet 53 deg and 4-8 MHz with margin everywhere, and with which half R (tests/faults/lpf_half_r.patch) still fails 50 deg,
  settling spans 330-380 ns; a C1 of 60-80 pF settles in 165-180 ns, but then half R keeps 61 deg, and the helper's fixed charges move the frequency
  2x less per pulse (slower relock); docs/notes/model.md, section 6.
Resize from the measured gains with:
  R:  rppd w = 2 um, R = 70e-6/w + 260 ohm/sq x l/(w + 6 nm)  ->  l = (R - 35 ohm) x 2.006 um / 260   (5.5 kohm: l = 42.2 um; measured 5.49 kohm at tt)
  C1: cap_cmim, C = 1.5 fF/um2 x w l + 0.04 fF/um x 2 (w + l) per unit, m units  (36 pF: 6 x 63.2 x 63.2 um, 6.0 pF each; measured 36.0 pF at tt)
  C2: cap_cmim, same formula  (0.1 pF: 1 x 8.1 x 8.1 um)
Cw: 10 fF cmim (2.5 x 2.5 um), estimated wire load of the internal node vz between R and C1. The vctrl wire load is in the top level.
The kit's corners move rppd by about +-10 % and cmim by its cap corner: the zero and the bandwidth move with them.} -400 -258 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 280 0 0 {name=R w=2e-6 l=42.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 250 0 0 {name=p3 lab=vctrl}
C {lab_pin.sym} 0 310 0 0 {name=p4 lab=vz}
C {sg13g2_pr/cap_cmim.sym} 320 280 0 0 {name=C1 model=cap_cmim w=63.2e-6 l=63.2e-6 m=6 spiceprefix=X}
C {lab_pin.sym} 320 250 0 0 {name=p5 lab=vz}
C {lab_pin.sym} 320 310 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 280 0 0 {name=C2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 250 0 0 {name=p7 lab=vctrl}
C {lab_pin.sym} 640 310 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 280 0 0 {name=Cw model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 250 0 0 {name=p9 lab=vz}
C {lab_pin.sym} 960 310 0 0 {name=p10 lab=VSS}
