v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf: glitch-free gated CML output buffer of npn13G2 for the 8.0 / 7.75 GHz clock, enable retimed at the VCO rate. VCC 2.5 V only (no MOS).
Ports: VCC VDD VSS in_p in_n en ib clk_p clk_n (VDD is not used inside: the enable enters an npn base directly).
Figures: benches/outbuf.sp, signoff sim signoff/ebsampleclock.toml outbuf --corner tt|slow|fast (with the 8 mismatch samples),
  schematic, 2026-12-19; other temperatures and amplitudes from hand runs of those decks; DC states from hand op runs of the cell alone.
Size: 79 devices (30 npn13G2, 22 rppd, 7 rhigh, 20 cap_cmim), no MOS: about 160 us per Newton iteration at the device costs given in
  the specification's known traps (the first cut: 102 devices with 6 MOS, about 252 us).

Input. in_p/in_n come from the tank (common mode VCC) through CC1/CC2 (cap_cmim 100 fF) to the bases of QI1/QI2 (Nx=1): the tank sees
  about 14-14.5 fF per side (bench cin_ff at 8 GHz: 14.1 tt, 14.1 slow, 14.4 fast; 13.0-15.0 over -40..105 C) and no DC path. Bias: each base hangs from its own
  collector through RBP/RBN 10 kohm (rppd) with RDP/RDN 106 kohm (rhigh) to VSS, so bip/bin sit near VCC - 0.35 V. This DC feedback
  holds ckp - ckn at DC to the pair's own offset (sigma 4.5 mV over mismatch seeds, hand op runs) instead of 5 x that with a fixed
  base bias (16.8 mV): the latches below are then never held at DC (see DC state). rhigh keeps the base's parasitic small (rppd of
  106 kohm added 5 fF to cin). Resistor tail RTI 3.3 kohm (0.45 mA): its node is VCC - 0.35 V - Vbe, which VCC and Vbe move together
  over the corners. Loads RLI 600 ohm: ckp/ckn swing 0.3 V.
Followers QF1/QF2 (Nx=1) into RF 6 kohm (0.23 mA; 7 kohm gave 43 % at slow) shift the clock down one Vbe (cklp/ckln) for the clock pairs of L1, L2 and the gate.
Enable converter. en (VDD-level CMOS, from the logic) drives the base of QE1 (Nx=1, RE 2.1 kohm: 0.12-0.23 mA while en is high over
  corners and temperature) under two cascodes, QK1 (base vcas1 = 0.68 VCC) and QK2 (base vcas2 = 0.84 VCC), load RLE 2.5 kohm: ecn
  falls 0.3-0.55 V while enabled. RKA 65 kohm (rhigh) keeps both cascodes on while QE1 is off, so no node of the stack floats. Three
  devices share VCC because the off device's share moves with the cascode's Vbe over temperature: with one cascode QE1 reached
  1.50 V at fast 105 C. en low: QE1 has no base drive, ecn is at VCC - 50 mV. en to ecn crossing vref: 46-50 ps rising, 2-19 ps
  falling (hand runs, one cascode).
Retiming. Two CML latches clocked by cklp/ckln. L1 (QD1, QH1, QC1, tail QT1 Nx=3, RE1 600 ohm: 0.3 mA, loads 1 kohm) is transparent
  while the clock is high and compares ecn with vref = 0.92 VCC (mid-swing); L2 (QD2, QH2, QC2, QT2 Nx=4, RE2 450 ohm: 0.4 mA,
  loads 750 ohm) is transparent while it is low, so the retimed enable q2p/q2n moves only in the low phase, from a value that L1
  resolved during half a period. Swings 0.3 V.
Gate (AND of clock and enable). QGA/QGB (Nx=2) on cklp/ckln, 0.7 mA (QTG Nx=8, REG 260 ohm), loads RG 430 ohm. QGA feeds the enable
  pair QGE1/QGE2 (on q2p/q2n); QGB feeds the dummy cascode QGD (base at VCC) into yp, so both branches have one device on top. While
  the clock is low all the current runs through QGB/QGD into yp (output low), so the enable pair switches with no current in it.
  Disabled: yp low, static.
Output. QO1/QO2 (Nx=4) switch about 2.5 mA from the resistor tail RTO 650 ohm (rppd 8 um wide; its node sits one Vbe under VCC,
  which tracks) into RO1/RO2, 100 ohm to VCC (rppd 4 um): a 200 ohm differential back termination beside the 100 ohm load. Bench
  swing_mvpp 169 tt, 148 slow, 193 fast (peak-to-peak differential); disabled, clk_p - clk_n = -84 mV tt, -74 slow, -96 fast, static.
Bias. ib (50 uA from the bias cell) sinks in the diode QB0 (Nx=1, RB0 2 kohm): ib = 0.86-1.06 V over corners and -40..105 C (hand op
  runs; 55 mV over the 0.4-1.0 V pin range of docs/design.md at slow -40 C only). The latch and gate tails copy it (Nx 3/4/8 with emitter resistors for 0.3/0.4/0.7 mA; their base current,
  1.4 mA / beta, is 2-7 % of ib); input and output tails are resistors and stay on while ib is off (standby, ib = 0: 3.6 mA from VCC, output balanced,
  hand op run; ib then rests near 0.3 V on the diode alone, every copy off). CIB 0.3 pF on ib.
  vref/vcas2/vcas1: rhigh divider RV1 10 k, RV2 10 k, RV3 20 k, RV4 85 k (20 uA), decoupled to VCC by CVR 0.3 pF, CVC2 and CVC1 0.1 pF.
DC state. With lp/ln at VCC the clock is balanced at DC within the offsets, so each latch splits its tail between its data pair and
  its hold pair; with at least a third of the tail in the data pair (clock offset under about 17 mV, estimate) the fully driven data
  sets a unique state (q1 and q2 follow en). Hand op runs, cell alone, ideal 50 uA into ib: 18 of 18 points (tt/slow/fast x
  -40/27/105 C x en 0/1) converge with default options (direct Newton at 2, dynamic gmin stepping at 11, true gmin at 5); 40
  mismatch seeds (16 tt 27 C, 12 slow 105 C, 12 fast -40 C) x en 0/1: every latch in the state set by en (|q| at least 0.26 V),
  clock offset at most 14.3 mV: a thin margin to the estimate. No node is set by leakage alone.
Current from VCC (ib excluded, bench icc_on_ma, enabled): 5.05 mA tt, 4.47 slow, 5.70 fast; at most 5.91 mA (fast, 105 C).
  Disabled 0.1 mA less (icc_off_ma). VDD: none. Glitch rows (selft = 0, this drawing, 2026-12-20): min_pulse_pct 49.60 tt,
  49.17 slow, 49.67 fast; over 8 mismatch samples 48.30 / 47.15 / 48.79 at the least. Before selft = 0 (2026-12-19): 48.8-49.3
  at -40 and 105 C and with 0.4 and 0.8 V tank amplitude (hand runs).
Worst VCE over the bench: 1.18 V tt, 1.09 slow, 1.26 fast (QK2, VCC 2.625 V, -40 C); 1.17 V at fast 105 C (QE1). Worst VCB
  0.97 V (tt, slow, fast), 1.13 V at fast 105 C (BVCBO 3.8 V).
Wire loads, estimates from the expected floorplan, as cap_cmim (1.5 fF/um2): bip/bin 3 fF, ckp/ckn 4 fF, cklp/ckln 10 fF (they run to
  three cells), en/ecn 3 fF, q1/q2 3 fF, yp/yn 5 fF.
Self-heating: every npn13G2 here runs with selft = 0. In the closed loop's power-up transient the model's self-heating network
stalled the time step at the output pair ("timestep too small ... trouble with xana.xout.xqo2", tt, 354 ns, docs/notes/outbuf.md). The hottest devices,
the output pair, carry about 2.5 mA each at VCE about 1.2 V (3 mW): a few kelvin of self-heating, which the glitch and swing figures do not depend on.} -2800 -2600 0 0 0.3 0.3 {}
C {iopin.sym} -2800 -800 0 0 {name=p0 lab=VCC}
C {iopin.sym} -2800 -740 0 0 {name=p1 lab=VDD}
C {iopin.sym} -2800 300 0 0 {name=p2 lab=VSS}
C {ipin.sym} -2800 -460 0 0 {name=p3 lab=in_p}
C {ipin.sym} -2800 -260 0 0 {name=p4 lab=in_n}
C {ipin.sym} -2800 -120 0 0 {name=p5 lab=en}
C {iopin.sym} -2800 -40 0 0 {name=p6 lab=ib}
C {opin.sym} 2500 -580 0 0 {name=p7 lab=clk_p}
C {opin.sym} 2500 -540 0 0 {name=p8 lab=clk_n}
C {sg13g2_pr/npn13G2.sym} -2620 60 0 0 {name=QB0 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -2600 160 0 0 {name=RB0 w=1.0e-6 l=15.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -2500 60 0 0 {name=CIB model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -740 -680 0 0 {name=RV1 w=0.5e-6 l=3.56e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -740 -560 0 0 {name=RV2 w=0.5e-6 l=3.56e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -740 -440 0 0 {name=RV3 w=0.5e-6 l=7.24e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -740 -330 0 0 {name=RV4 w=0.5e-6 l=31.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -820 -680 2 0 {name=CVR model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -880 -530 2 0 {name=CVC2 model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -940 -410 2 0 {name=CVC1 model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -2190 -460 3 0 {name=CC1 model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1610 -460 1 0 {name=CC2 model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -2020 -560 0 0 {name=RBP w=0.5e-6 l=18.96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1780 -560 0 0 {name=RBN w=0.5e-6 l=18.96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -2020 -380 0 0 {name=RDP w=0.5e-6 l=38.85e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -1780 -380 0 0 {name=RDN w=0.5e-6 l=38.85e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -2080 -380 0 0 {name=CWBP model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1720 -380 0 0 {name=CWBN model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} -1960 -460 0 0 {name=QI1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -1840 -460 0 1 {name=QI2 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -1940 -680 0 0 {name=RLI1 w=1.0e-6 l=2.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1860 -680 0 0 {name=RLI2 w=1.0e-6 l=2.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1900 -330 0 0 {name=RTI w=1.0e-6 l=12.42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -1440 -380 0 0 {name=CWCP model=cap_cmim w=1.63e-6 l=1.63e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1040 -380 0 0 {name=CWCN model=cap_cmim w=1.63e-6 l=1.63e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} -1300 -460 0 0 {name=QF1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -1180 -460 0 1 {name=QF2 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -1280 60 0 0 {name=RF1 w=1.0e-6 l=22.81e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1200 60 0 0 {name=RF2 w=1.0e-6 l=22.81e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -1360 60 0 0 {name=CWLP model=cap_cmim w=2.58e-6 l=2.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1120 60 0 0 {name=CWLN model=cap_cmim w=2.58e-6 l=2.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} -520 -120 0 0 {name=QE1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -500 60 0 0 {name=RE w=1.0e-6 l=7.81e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -520 -460 0 0 {name=QK2 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -520 -300 0 0 {name=QK1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/rhigh.sym} -420 -130 0 0 {name=RKA w=0.5e-6 l=23.78e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -500 -680 0 0 {name=RLE w=1.0e-6 l=9.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -660 60 0 0 {name=CWEN model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -600 -560 0 0 {name=CWEC model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 -680 0 0 {name=RL1A w=1.0e-6 l=3.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -120 -680 0 0 {name=RL1B w=1.0e-6 l=3.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -220 -460 0 0 {name=QD1A model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -100 -460 0 1 {name=QD1B model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 100 -460 0 0 {name=QH1A model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 220 -460 0 1 {name=QH1B model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -180 -300 0 0 {name=QC1A model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 180 -300 0 1 {name=QC1B model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -20 -120 0 0 {name=QT1 model="npn13G2 selft=0" spiceprefix=X Nx=3}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=RE1 w=1.0e-6 l=2.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 300 -380 0 0 {name=CW1P model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 -380 0 0 {name=CW1N model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 680 -680 0 0 {name=RL2A w=1.0e-6 l=2.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 -680 0 0 {name=RL2B w=1.0e-6 l=2.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 580 -460 0 0 {name=QD2A model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 700 -460 0 1 {name=QD2B model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1020 -460 0 1 {name=QH2A model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 900 -460 0 0 {name=QH2B model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 620 -300 0 0 {name=QC2A model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 980 -300 0 1 {name=QC2B model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 780 -120 0 0 {name=QT2 model="npn13G2 selft=0" spiceprefix=X Nx=4}
C {sg13g2_pr/rppd.sym} 800 60 0 0 {name=RE2 w=1.0e-6 l=1.46e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1160 -380 0 0 {name=CW2P model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 -380 0 0 {name=CW2N model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1760 -680 0 0 {name=RG1 w=1.0e-6 l=1.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 -680 0 0 {name=RG2 w=1.0e-6 l=1.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1420 -300 0 0 {name=QGA model="npn13G2 selft=0" spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1780 -300 0 1 {name=QGB model="npn13G2 selft=0" spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1740 -460 0 0 {name=QGD model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1380 -460 0 0 {name=QGE1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1500 -460 0 1 {name=QGE2 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1580 -120 0 0 {name=QTG model="npn13G2 selft=0" spiceprefix=X Nx=8}
C {sg13g2_pr/rppd.sym} 1600 60 0 0 {name=REG w=1.0e-6 l=0.73e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1860 -380 0 0 {name=CWYP model=cap_cmim w=1.83e-6 l=1.83e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 -380 0 0 {name=CWYN model=cap_cmim w=1.83e-6 l=1.83e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2140 -460 0 0 {name=QO1 model="npn13G2 selft=0" spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 2260 -460 0 1 {name=QO2 model="npn13G2 selft=0" spiceprefix=X Nx=4}
C {sg13g2_pr/rppd.sym} 2240 -680 0 0 {name=RO1 w=4e-6 l=1.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2160 -680 0 0 {name=RO2 w=4e-6 l=1.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 -330 0 0 {name=RTO w=8e-6 l=19.73e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -2600 60 0 0 {name=l0 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1940 -460 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1860 -460 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1280 -460 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1200 -460 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -500 -120 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -500 -460 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -500 -300 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 -460 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 -460 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -460 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -460 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 -300 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -300 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -120 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -460 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -460 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -460 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -460 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -300 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -300 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -120 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 -300 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 -300 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 -460 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 -460 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 -460 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 -120 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2160 -460 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 -460 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -1680 -460 0 0 {name=n0 sig_type=std_logic lab=bin}
C {lab_wire.sym} -2120 -460 0 0 {name=n1 sig_type=std_logic lab=bip}
C {lab_wire.sym} 310 -200 0 0 {name=n2 sig_type=std_logic lab=ckln}
C {lab_wire.sym} 60 -220 0 0 {name=n3 sig_type=std_logic lab=cklp}
C {lab_wire.sym} -1550 -640 0 0 {name=n4 sig_type=std_logic lab=ckn}
C {lab_wire.sym} -1550 -600 0 0 {name=n5 sig_type=std_logic lab=ckp}
C {lab_wire.sym} -2600 110 0 0 {name=n6 sig_type=std_logic lab=eb0}
C {lab_wire.sym} -80 -250 0 0 {name=n7 sig_type=std_logic lab=ec1}
C {lab_wire.sym} 720 -250 0 0 {name=n8 sig_type=std_logic lab=ec2}
C {lab_wire.sym} -370 -570 0 0 {name=n9 sig_type=std_logic lab=ecn}
C {lab_wire.sym} -500 -30 0 0 {name=n10 sig_type=std_logic lab=ee}
C {lab_wire.sym} 0 -30 0 0 {name=n11 sig_type=std_logic lab=ee1}
C {lab_wire.sym} 800 -30 0 0 {name=n12 sig_type=std_logic lab=ee2}
C {lab_wire.sym} 1600 -30 0 0 {name=n13 sig_type=std_logic lab=eeg}
C {lab_wire.sym} 1520 -250 0 0 {name=n14 sig_type=std_logic lab=egc}
C {lab_wire.sym} 1760 -380 0 0 {name=n15 sig_type=std_logic lab=egd}
C {lab_wire.sym} 1420 -400 0 0 {name=n16 sig_type=std_logic lab=egt}
C {lab_wire.sym} 140 -400 0 0 {name=n17 sig_type=std_logic lab=eh1}
C {lab_wire.sym} 940 -400 0 0 {name=n18 sig_type=std_logic lab=eh2}
C {lab_wire.sym} -1920 -400 0 0 {name=n19 sig_type=std_logic lab=ei}
C {lab_wire.sym} 2180 -400 0 0 {name=n20 sig_type=std_logic lab=eo}
C {lab_wire.sym} -180 -400 0 0 {name=n21 sig_type=std_logic lab=et1}
C {lab_wire.sym} 620 -400 0 0 {name=n22 sig_type=std_logic lab=et2}
C {lab_wire.sym} 540 -540 0 0 {name=n23 sig_type=std_logic lab=q1n}
C {lab_wire.sym} -60 -520 0 0 {name=n24 sig_type=std_logic lab=q1p}
C {lab_wire.sym} 1310 -560 0 0 {name=n25 sig_type=std_logic lab=q2n}
C {lab_wire.sym} 800 -580 0 0 {name=n26 sig_type=std_logic lab=q2p}
C {lab_wire.sym} -840 -380 0 0 {name=n27 sig_type=std_logic lab=vcas1}
C {lab_wire.sym} -810 -500 0 0 {name=n28 sig_type=std_logic lab=vcas2}
C {lab_wire.sym} -410 -620 0 0 {name=n29 sig_type=std_logic lab=vref}
C {lab_wire.sym} -460 -240 0 0 {name=n30 sig_type=std_logic lab=xe}
C {lab_wire.sym} -500 -380 0 0 {name=n31 sig_type=std_logic lab=xk}
C {lab_wire.sym} 1860 -620 0 0 {name=n32 sig_type=std_logic lab=yn}
C {lab_wire.sym} 1620 -520 0 0 {name=n33 sig_type=std_logic lab=yp}
N -2800 -800 2240 -800 {lab=VCC}
N -2800 300 2200 300 {lab=VSS}
N -2800 -40 1560 -40 {lab=ib}
N -2600 30 -2600 -40 {lab=ib}
N -2640 60 -2640 0 {lab=ib}
N -2640 0 -2600 0 {lab=ib}
N -2600 90 -2600 130 {lab=eb0}
N -2600 190 -2600 300 {lab=VSS}
N -2500 30 -2500 -40 {lab=ib}
N -2500 90 -2500 300 {lab=VSS}
N -740 -710 -740 -800 {lab=VCC}
N -740 -650 -740 -590 {lab=vref}
N -740 -530 -740 -470 {lab=vcas2}
N -740 -410 -740 -360 {lab=vcas1}
N -740 -300 -740 300 {lab=VSS}
N -820 -710 -820 -800 {lab=VCC}
N -820 -650 -740 -650 {lab=vref}
N -880 -560 -880 -800 {lab=VCC}
N -880 -500 -740 -500 {lab=vcas2}
N -940 -440 -940 -800 {lab=VCC}
N -940 -380 -740 -380 {lab=vcas1}
N -740 -490 -640 -490 {lab=vcas2}
N -640 -490 -640 -460 {lab=vcas2}
N -640 -460 -540 -460 {lab=vcas2}
N -740 -390 -620 -390 {lab=vcas1}
N -620 -390 -620 -300 {lab=vcas1}
N -620 -300 -540 -300 {lab=vcas1}
N -740 -620 -80 -620 {lab=vref}
N -80 -620 -80 -460 {lab=vref}
N -2800 -460 -2220 -460 {lab=in_p}
N -2160 -460 -2080 -460 {lab=bip}
N -2080 -460 -2020 -460 {lab=bip}
N -2020 -460 -1980 -460 {lab=bip}
N -2020 -530 -2020 -460 {lab=bip}
N -2020 -410 -2020 -460 {lab=bip}
N -2080 -410 -2080 -460 {lab=bip}
N -2020 -350 -2020 300 {lab=VSS}
N -2080 -350 -2080 300 {lab=VSS}
N -2800 -260 -1540 -260 {lab=in_n}
N -1540 -260 -1540 -460 {lab=in_n}
N -1540 -460 -1580 -460 {lab=in_n}
N -1640 -460 -1720 -460 {lab=bin}
N -1720 -460 -1780 -460 {lab=bin}
N -1780 -460 -1820 -460 {lab=bin}
N -1780 -530 -1780 -460 {lab=bin}
N -1780 -410 -1780 -460 {lab=bin}
N -1720 -410 -1720 -460 {lab=bin}
N -1780 -350 -1780 300 {lab=VSS}
N -1720 -350 -1720 300 {lab=VSS}
N -1940 -710 -1940 -800 {lab=VCC}
N -1860 -710 -1860 -800 {lab=VCC}
N -1940 -650 -1940 -640 {lab=ckn}
N -1940 -640 -1940 -600 {lab=ckn}
N -1940 -600 -1940 -490 {lab=ckn}
N -1860 -650 -1860 -600 {lab=ckp}
N -1860 -600 -1860 -490 {lab=ckp}
N -2020 -590 -2020 -600 {lab=ckn}
N -2020 -600 -1940 -600 {lab=ckn}
N -1780 -590 -1780 -600 {lab=ckp}
N -1780 -600 -1860 -600 {lab=ckp}
N -1940 -430 -1940 -400 {lab=ei}
N -1940 -400 -1900 -400 {lab=ei}
N -1900 -400 -1860 -400 {lab=ei}
N -1860 -400 -1860 -430 {lab=ei}
N -1900 -400 -1900 -360 {lab=ei}
N -1900 -300 -1900 300 {lab=VSS}
N -1780 -600 -1320 -600 {lab=ckp}
N -1320 -600 -1320 -520 {lab=ckp}
N -1320 -520 -1320 -460 {lab=ckp}
N -1940 -640 -1160 -640 {lab=ckn}
N -1160 -640 -1160 -520 {lab=ckn}
N -1160 -520 -1160 -460 {lab=ckn}
N -1440 -410 -1440 -520 {lab=ckp}
N -1440 -520 -1320 -520 {lab=ckp}
N -1040 -410 -1040 -520 {lab=ckn}
N -1040 -520 -1160 -520 {lab=ckn}
N -1440 -350 -1440 300 {lab=VSS}
N -1040 -350 -1040 300 {lab=VSS}
N -1280 -490 -1280 -800 {lab=VCC}
N -1200 -490 -1200 -800 {lab=VCC}
N -1280 -430 -1280 -220 {lab=cklp}
N -1280 -220 -1280 0 {lab=cklp}
N -1280 0 -1280 30 {lab=cklp}
N -1200 -430 -1200 -200 {lab=ckln}
N -1200 -200 -1200 0 {lab=ckln}
N -1200 0 -1200 30 {lab=ckln}
N -1360 30 -1360 0 {lab=cklp}
N -1360 0 -1280 0 {lab=cklp}
N -1120 30 -1120 0 {lab=ckln}
N -1120 0 -1200 0 {lab=ckln}
N -1280 90 -1280 300 {lab=VSS}
N -1200 90 -1200 300 {lab=VSS}
N -1360 90 -1360 300 {lab=VSS}
N -1120 90 -1120 300 {lab=VSS}
N -1280 -220 1400 -220 {lab=cklp}
N -1200 -200 1800 -200 {lab=ckln}
N -2800 -120 -660 -120 {lab=en}
N -660 -120 -540 -120 {lab=en}
N -660 30 -660 -120 {lab=en}
N -660 90 -660 300 {lab=VSS}
N -500 -90 -500 30 {lab=ee}
N -500 90 -500 300 {lab=VSS}
N -500 -150 -500 -240 {lab=xe}
N -500 -240 -500 -270 {lab=xe}
N -420 -160 -420 -240 {lab=xe}
N -420 -240 -500 -240 {lab=xe}
N -420 -100 -420 300 {lab=VSS}
N -500 -330 -500 -430 {lab=xk}
N -500 -710 -500 -800 {lab=VCC}
N -500 -650 -500 -600 {lab=ecn}
N -500 -600 -500 -570 {lab=ecn}
N -500 -570 -500 -490 {lab=ecn}
N -600 -590 -600 -600 {lab=ecn}
N -600 -600 -500 -600 {lab=ecn}
N -600 -530 -600 300 {lab=VSS}
N -500 -570 -240 -570 {lab=ecn}
N -240 -570 -240 -460 {lab=ecn}
N -200 -430 -200 -400 {lab=et1}
N -200 -400 -160 -400 {lab=et1}
N -160 -400 -120 -400 {lab=et1}
N -120 -400 -120 -430 {lab=et1}
N -160 -400 -160 -330 {lab=et1}
N 120 -430 120 -400 {lab=eh1}
N 120 -400 160 -400 {lab=eh1}
N 160 -400 200 -400 {lab=eh1}
N 200 -400 200 -430 {lab=eh1}
N 160 -400 160 -330 {lab=eh1}
N -160 -270 -160 -250 {lab=ec1}
N -160 -250 0 -250 {lab=ec1}
N 0 -250 160 -250 {lab=ec1}
N 160 -250 160 -270 {lab=ec1}
N 0 -250 0 -150 {lab=ec1}
N -40 -120 -40 -40 {lab=ib}
N 0 -90 0 30 {lab=ee1}
N 0 90 0 300 {lab=VSS}
N -200 -300 -200 -220 {lab=cklp}
N 200 -300 200 -200 {lab=ckln}
N -200 -710 -200 -800 {lab=VCC}
N -120 -710 -120 -800 {lab=VCC}
N -200 -650 -200 -520 {lab=q1p}
N -200 -520 -200 -490 {lab=q1p}
N -120 -650 -120 -540 {lab=q1n}
N -120 -540 -120 -490 {lab=q1n}
N -200 -520 80 -520 {lab=q1p}
N 80 -520 200 -520 {lab=q1p}
N 200 -520 300 -520 {lab=q1p}
N 80 -520 80 -460 {lab=q1p}
N 200 -520 200 -490 {lab=q1p}
N -120 -540 120 -540 {lab=q1n}
N 120 -540 240 -540 {lab=q1n}
N 240 -540 360 -540 {lab=q1n}
N 120 -540 120 -490 {lab=q1n}
N 240 -540 240 -460 {lab=q1n}
N 300 -410 300 -520 {lab=q1p}
N 360 -410 360 -540 {lab=q1n}
N 300 -350 300 300 {lab=VSS}
N 360 -350 360 300 {lab=VSS}
N 300 -520 560 -520 {lab=q1p}
N 360 -540 720 -540 {lab=q1n}
N 560 -520 560 -460 {lab=q1p}
N 720 -540 720 -460 {lab=q1n}
N 600 -430 600 -400 {lab=et2}
N 600 -400 640 -400 {lab=et2}
N 640 -400 680 -400 {lab=et2}
N 680 -400 680 -430 {lab=et2}
N 640 -400 640 -330 {lab=et2}
N 920 -430 920 -400 {lab=eh2}
N 920 -400 960 -400 {lab=eh2}
N 960 -400 1000 -400 {lab=eh2}
N 1000 -400 1000 -430 {lab=eh2}
N 960 -400 960 -330 {lab=eh2}
N 640 -270 640 -250 {lab=ec2}
N 640 -250 800 -250 {lab=ec2}
N 800 -250 960 -250 {lab=ec2}
N 960 -250 960 -270 {lab=ec2}
N 800 -250 800 -150 {lab=ec2}
N 760 -120 760 -40 {lab=ib}
N 800 -90 800 30 {lab=ee2}
N 800 90 800 300 {lab=VSS}
N 600 -300 600 -200 {lab=ckln}
N 1000 -300 1000 -220 {lab=cklp}
N 600 -710 600 -800 {lab=VCC}
N 680 -710 680 -800 {lab=VCC}
N 600 -650 600 -560 {lab=q2n}
N 600 -560 600 -490 {lab=q2n}
N 680 -650 680 -580 {lab=q2p}
N 680 -580 680 -490 {lab=q2p}
N 600 -560 880 -560 {lab=q2n}
N 880 -560 1000 -560 {lab=q2n}
N 1000 -560 1100 -560 {lab=q2n}
N 880 -560 880 -460 {lab=q2n}
N 1000 -560 1000 -490 {lab=q2n}
N 680 -580 920 -580 {lab=q2p}
N 920 -580 1040 -580 {lab=q2p}
N 1040 -580 1160 -580 {lab=q2p}
N 920 -580 920 -490 {lab=q2p}
N 1040 -580 1040 -460 {lab=q2p}
N 1100 -410 1100 -560 {lab=q2n}
N 1160 -410 1160 -580 {lab=q2p}
N 1100 -350 1100 300 {lab=VSS}
N 1160 -350 1160 300 {lab=VSS}
N 1100 -560 1520 -560 {lab=q2n}
N 1160 -580 1360 -580 {lab=q2p}
N 1360 -580 1360 -460 {lab=q2p}
N 1520 -560 1520 -460 {lab=q2n}
N 1400 -430 1400 -400 {lab=egt}
N 1400 -400 1440 -400 {lab=egt}
N 1440 -400 1480 -400 {lab=egt}
N 1480 -400 1480 -430 {lab=egt}
N 1440 -400 1440 -330 {lab=egt}
N 1760 -430 1760 -330 {lab=egd}
N 1440 -270 1440 -250 {lab=egc}
N 1440 -250 1600 -250 {lab=egc}
N 1600 -250 1760 -250 {lab=egc}
N 1760 -250 1760 -270 {lab=egc}
N 1600 -250 1600 -150 {lab=egc}
N 1560 -120 1560 -40 {lab=ib}
N 1600 -90 1600 30 {lab=eeg}
N 1600 90 1600 300 {lab=VSS}
N 1400 -300 1400 -220 {lab=cklp}
N 1800 -300 1800 -200 {lab=ckln}
N 1720 -460 1720 -800 {lab=VCC}
N 1760 -710 1760 -800 {lab=VCC}
N 1400 -710 1400 -800 {lab=VCC}
N 1400 -650 1400 -620 {lab=yn}
N 1400 -620 1400 -600 {lab=yn}
N 1400 -600 1400 -490 {lab=yn}
N 1760 -650 1760 -520 {lab=yp}
N 1760 -520 1760 -490 {lab=yp}
N 1480 -490 1480 -520 {lab=yp}
N 1480 -520 1760 -520 {lab=yp}
N 1760 -520 1860 -520 {lab=yp}
N 1860 -520 2120 -520 {lab=yp}
N 2120 -520 2120 -460 {lab=yp}
N 1860 -410 1860 -520 {lab=yp}
N 1860 -350 1860 300 {lab=VSS}
N 1300 -410 1300 -600 {lab=yn}
N 1300 -600 1400 -600 {lab=yn}
N 1300 -350 1300 300 {lab=VSS}
N 1400 -620 2320 -620 {lab=yn}
N 2320 -620 2320 -460 {lab=yn}
N 2320 -460 2280 -460 {lab=yn}
N 2160 -430 2160 -400 {lab=eo}
N 2160 -400 2200 -400 {lab=eo}
N 2200 -400 2240 -400 {lab=eo}
N 2240 -400 2240 -430 {lab=eo}
N 2200 -400 2200 -360 {lab=eo}
N 2200 -300 2200 300 {lab=VSS}
N 2240 -710 2240 -800 {lab=VCC}
N 2160 -710 2160 -800 {lab=VCC}
N 2160 -650 2160 -540 {lab=clk_n}
N 2160 -540 2160 -490 {lab=clk_n}
N 2240 -650 2240 -580 {lab=clk_p}
N 2240 -580 2240 -490 {lab=clk_p}
N 2240 -580 2500 -580 {lab=clk_p}
N 2160 -540 2500 -540 {lab=clk_n}
