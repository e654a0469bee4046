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
Size: 79 devices (30 npn13G2, 22 rppd, 7 rhigh, 20 cap_cmim), no MOS: about 160 us per Newton iteration at the costs of
  docs traps (the first cut: 102 devices with 6 MOS, about 252 us).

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
  Disabled 0.1 mA less (icc_off_ma). VDD: none. Glitch rows: min_pulse_pct 49.25 tt, 48.84 slow, 49.32 fast; over 8 mismatch
  samples 47.94 / 46.43 / 48.44 at the least; 48.8-49.3 at -40 and 105 C and with 0.4 and 0.8 V tank amplitude (hand runs).
Worst VCE over the bench: 1.18 V tt, 1.09 slow, 1.26 fast (QK2, VCC 2.625 V, -40 C); 1.17 V at fast 105 C (QE1). Worst VCB
  0.97 V (tt, slow, fast), 1.13 V at fast 105 C (BVCBO 3.8 V).
Wire loads, estimates from the expected floorplan, as cap_cmim (1.5 fF/um2): bip/bin 3 fF, ckp/ckn 4 fF, cklp/ckln 10 fF (they run to
  three cells), en/ecn 3 fF, q1/q2 3 fF, yp/yn 5 fF.
Self-heating: every npn13G2 here runs with selft = 0. In the closed loop's power-up transient the model's self-heating network
stalled the time step at the output pair ("timestep too small ... trouble with xana.xout.xqo2", tt, 354 ns, docs/notes/outbuf.md). The hottest devices,
the output pair, carry about 2.5 mA each at VCE about 1.2 V (3 mW): a few kelvin of self-heating, which the glitch and swing figures do not depend on.} -1400 -2600 0 0 0.3 0.3 {}
C {iopin.sym} -1300 0 0 0 {name=p0 lab=VCC}
C {iopin.sym} -1300 40 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1300 80 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1300 120 0 0 {name=p3 lab=in_p}
C {ipin.sym} -1300 160 0 0 {name=p4 lab=in_n}
C {ipin.sym} -1300 200 0 0 {name=p5 lab=en}
C {iopin.sym} -1300 240 0 0 {name=p6 lab=ib}
C {opin.sym} -1300 280 0 0 {name=p7 lab=clk_p}
C {opin.sym} -1300 320 0 0 {name=p8 lab=clk_n}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QB0 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=p9 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=p10 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=p11 lab=eb0}
C {lab_pin.sym} 20 0 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RB0 w=1.0e-6 l=15.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=p13 lab=eb0}
C {lab_pin.sym} 200 30 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CIB model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=p15 lab=ib}
C {lab_pin.sym} 400 30 0 0 {name=p16 lab=VSS}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=RV1 w=0.5e-6 l=3.56e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=p17 lab=VCC}
C {lab_pin.sym} 600 30 0 0 {name=p18 lab=vref}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RV2 w=0.5e-6 l=3.56e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=p19 lab=vref}
C {lab_pin.sym} 800 30 0 0 {name=p20 lab=vcas2}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=RV3 w=0.5e-6 l=7.24e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=p21 lab=vcas2}
C {lab_pin.sym} 1000 30 0 0 {name=p22 lab=vcas1}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=RV4 w=0.5e-6 l=31.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=p23 lab=vcas1}
C {lab_pin.sym} 1200 30 0 0 {name=p24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CVR model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=p25 lab=vref}
C {lab_pin.sym} 1400 30 0 0 {name=p26 lab=VCC}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CVC2 model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=p27 lab=vcas2}
C {lab_pin.sym} 1600 30 0 0 {name=p28 lab=VCC}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CVC1 model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=p29 lab=vcas1}
C {lab_pin.sym} 1800 30 0 0 {name=p30 lab=VCC}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CC1 model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=p31 lab=in_p}
C {lab_pin.sym} 0 230 0 0 {name=p32 lab=bip}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CC2 model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=p33 lab=in_n}
C {lab_pin.sym} 200 230 0 0 {name=p34 lab=bin}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RBP w=0.5e-6 l=18.96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=p35 lab=ckn}
C {lab_pin.sym} 400 230 0 0 {name=p36 lab=bip}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RBN w=0.5e-6 l=18.96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=p37 lab=ckp}
C {lab_pin.sym} 600 230 0 0 {name=p38 lab=bin}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=RDP w=0.5e-6 l=38.85e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=p39 lab=bip}
C {lab_pin.sym} 800 230 0 0 {name=p40 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1000 200 0 0 {name=RDN w=0.5e-6 l=38.85e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=p41 lab=bin}
C {lab_pin.sym} 1000 230 0 0 {name=p42 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CWBP model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=p43 lab=bip}
C {lab_pin.sym} 1200 230 0 0 {name=p44 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CWBN model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=p45 lab=bin}
C {lab_pin.sym} 1400 230 0 0 {name=p46 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 200 0 0 {name=QI1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 170 0 0 {name=p47 lab=ckn}
C {lab_pin.sym} 1580 200 0 0 {name=p48 lab=bip}
C {lab_pin.sym} 1620 230 0 0 {name=p49 lab=ei}
C {lab_pin.sym} 1620 200 0 0 {name=p50 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 200 0 0 {name=QI2 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 170 0 0 {name=p51 lab=ckp}
C {lab_pin.sym} 1780 200 0 0 {name=p52 lab=bin}
C {lab_pin.sym} 1820 230 0 0 {name=p53 lab=ei}
C {lab_pin.sym} 1820 200 0 0 {name=p54 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RLI1 w=1.0e-6 l=2.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=p55 lab=VCC}
C {lab_pin.sym} 0 430 0 0 {name=p56 lab=ckn}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RLI2 w=1.0e-6 l=2.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=p57 lab=VCC}
C {lab_pin.sym} 200 430 0 0 {name=p58 lab=ckp}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RTI w=1.0e-6 l=12.42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=p59 lab=ei}
C {lab_pin.sym} 400 430 0 0 {name=p60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CWCP model=cap_cmim w=1.63e-6 l=1.63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=p61 lab=ckp}
C {lab_pin.sym} 600 430 0 0 {name=p62 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=CWCN model=cap_cmim w=1.63e-6 l=1.63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=p63 lab=ckn}
C {lab_pin.sym} 800 430 0 0 {name=p64 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 400 0 0 {name=QF1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 370 0 0 {name=p65 lab=VCC}
C {lab_pin.sym} 980 400 0 0 {name=p66 lab=ckp}
C {lab_pin.sym} 1020 430 0 0 {name=p67 lab=cklp}
C {lab_pin.sym} 1020 400 0 0 {name=p68 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=QF2 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 370 0 0 {name=p69 lab=VCC}
C {lab_pin.sym} 1180 400 0 0 {name=p70 lab=ckn}
C {lab_pin.sym} 1220 430 0 0 {name=p71 lab=ckln}
C {lab_pin.sym} 1220 400 0 0 {name=p72 lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RF1 w=1.0e-6 l=22.81e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=p73 lab=cklp}
C {lab_pin.sym} 1400 430 0 0 {name=p74 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RF2 w=1.0e-6 l=22.81e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=p75 lab=ckln}
C {lab_pin.sym} 1600 430 0 0 {name=p76 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=CWLP model=cap_cmim w=2.58e-6 l=2.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=p77 lab=cklp}
C {lab_pin.sym} 1800 430 0 0 {name=p78 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CWLN model=cap_cmim w=2.58e-6 l=2.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=p79 lab=ckln}
C {lab_pin.sym} 0 630 0 0 {name=p80 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=QE1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 220 570 0 0 {name=p81 lab=xe}
C {lab_pin.sym} 180 600 0 0 {name=p82 lab=en}
C {lab_pin.sym} 220 630 0 0 {name=p83 lab=ee}
C {lab_pin.sym} 220 600 0 0 {name=p84 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RE w=1.0e-6 l=7.81e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=p85 lab=ee}
C {lab_pin.sym} 400 630 0 0 {name=p86 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=QK2 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 620 570 0 0 {name=p87 lab=ecn}
C {lab_pin.sym} 580 600 0 0 {name=p88 lab=vcas2}
C {lab_pin.sym} 620 630 0 0 {name=p89 lab=xk}
C {lab_pin.sym} 620 600 0 0 {name=p90 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=QK1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 820 570 0 0 {name=p91 lab=xk}
C {lab_pin.sym} 780 600 0 0 {name=p92 lab=vcas1}
C {lab_pin.sym} 820 630 0 0 {name=p93 lab=xe}
C {lab_pin.sym} 820 600 0 0 {name=p94 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1000 600 0 0 {name=RKA w=0.5e-6 l=23.78e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=p95 lab=xe}
C {lab_pin.sym} 1000 630 0 0 {name=p96 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RLE w=1.0e-6 l=9.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=p97 lab=VCC}
C {lab_pin.sym} 1200 630 0 0 {name=p98 lab=ecn}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=CWEN model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=p99 lab=en}
C {lab_pin.sym} 1400 630 0 0 {name=p100 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CWEC model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=p101 lab=ecn}
C {lab_pin.sym} 1600 630 0 0 {name=p102 lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RL1A w=1.0e-6 l=3.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 570 0 0 {name=p103 lab=VCC}
C {lab_pin.sym} 1800 630 0 0 {name=p104 lab=q1p}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RL1B w=1.0e-6 l=3.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=p105 lab=VCC}
C {lab_pin.sym} 0 830 0 0 {name=p106 lab=q1n}
C {sg13g2_pr/npn13G2.sym} 200 800 0 0 {name=QD1A model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 220 770 0 0 {name=p107 lab=q1p}
C {lab_pin.sym} 180 800 0 0 {name=p108 lab=ecn}
C {lab_pin.sym} 220 830 0 0 {name=p109 lab=et1}
C {lab_pin.sym} 220 800 0 0 {name=p110 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 800 0 0 {name=QD1B model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 420 770 0 0 {name=p111 lab=q1n}
C {lab_pin.sym} 380 800 0 0 {name=p112 lab=vref}
C {lab_pin.sym} 420 830 0 0 {name=p113 lab=et1}
C {lab_pin.sym} 420 800 0 0 {name=p114 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 800 0 0 {name=QH1A model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 620 770 0 0 {name=p115 lab=q1n}
C {lab_pin.sym} 580 800 0 0 {name=p116 lab=q1p}
C {lab_pin.sym} 620 830 0 0 {name=p117 lab=eh1}
C {lab_pin.sym} 620 800 0 0 {name=p118 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 800 0 0 {name=QH1B model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 820 770 0 0 {name=p119 lab=q1p}
C {lab_pin.sym} 780 800 0 0 {name=p120 lab=q1n}
C {lab_pin.sym} 820 830 0 0 {name=p121 lab=eh1}
C {lab_pin.sym} 820 800 0 0 {name=p122 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 800 0 0 {name=QC1A model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 770 0 0 {name=p123 lab=et1}
C {lab_pin.sym} 980 800 0 0 {name=p124 lab=cklp}
C {lab_pin.sym} 1020 830 0 0 {name=p125 lab=ec1}
C {lab_pin.sym} 1020 800 0 0 {name=p126 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 800 0 0 {name=QC1B model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 770 0 0 {name=p127 lab=eh1}
C {lab_pin.sym} 1180 800 0 0 {name=p128 lab=ckln}
C {lab_pin.sym} 1220 830 0 0 {name=p129 lab=ec1}
C {lab_pin.sym} 1220 800 0 0 {name=p130 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 800 0 0 {name=QT1 model="npn13G2 selft=0" spiceprefix=X Nx=3}
C {lab_pin.sym} 1420 770 0 0 {name=p131 lab=ec1}
C {lab_pin.sym} 1380 800 0 0 {name=p132 lab=ib}
C {lab_pin.sym} 1420 830 0 0 {name=p133 lab=ee1}
C {lab_pin.sym} 1420 800 0 0 {name=p134 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RE1 w=1.0e-6 l=2.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 0 {name=p135 lab=ee1}
C {lab_pin.sym} 1600 830 0 0 {name=p136 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CW1P model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=p137 lab=q1p}
C {lab_pin.sym} 1800 830 0 0 {name=p138 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CW1N model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=p139 lab=q1n}
C {lab_pin.sym} 0 1030 0 0 {name=p140 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=RL2A w=1.0e-6 l=2.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 970 0 0 {name=p141 lab=VCC}
C {lab_pin.sym} 200 1030 0 0 {name=p142 lab=q2p}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=RL2B w=1.0e-6 l=2.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 970 0 0 {name=p143 lab=VCC}
C {lab_pin.sym} 400 1030 0 0 {name=p144 lab=q2n}
C {sg13g2_pr/npn13G2.sym} 600 1000 0 0 {name=QD2A model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 620 970 0 0 {name=p145 lab=q2n}
C {lab_pin.sym} 580 1000 0 0 {name=p146 lab=q1p}
C {lab_pin.sym} 620 1030 0 0 {name=p147 lab=et2}
C {lab_pin.sym} 620 1000 0 0 {name=p148 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 1000 0 0 {name=QD2B model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 820 970 0 0 {name=p149 lab=q2p}
C {lab_pin.sym} 780 1000 0 0 {name=p150 lab=q1n}
C {lab_pin.sym} 820 1030 0 0 {name=p151 lab=et2}
C {lab_pin.sym} 820 1000 0 0 {name=p152 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 1000 0 0 {name=QH2A model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 970 0 0 {name=p153 lab=q2n}
C {lab_pin.sym} 980 1000 0 0 {name=p154 lab=q2p}
C {lab_pin.sym} 1020 1030 0 0 {name=p155 lab=eh2}
C {lab_pin.sym} 1020 1000 0 0 {name=p156 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 1000 0 0 {name=QH2B model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 970 0 0 {name=p157 lab=q2p}
C {lab_pin.sym} 1180 1000 0 0 {name=p158 lab=q2n}
C {lab_pin.sym} 1220 1030 0 0 {name=p159 lab=eh2}
C {lab_pin.sym} 1220 1000 0 0 {name=p160 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 1000 0 0 {name=QC2A model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 970 0 0 {name=p161 lab=et2}
C {lab_pin.sym} 1380 1000 0 0 {name=p162 lab=ckln}
C {lab_pin.sym} 1420 1030 0 0 {name=p163 lab=ec2}
C {lab_pin.sym} 1420 1000 0 0 {name=p164 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 1000 0 0 {name=QC2B model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 970 0 0 {name=p165 lab=eh2}
C {lab_pin.sym} 1580 1000 0 0 {name=p166 lab=cklp}
C {lab_pin.sym} 1620 1030 0 0 {name=p167 lab=ec2}
C {lab_pin.sym} 1620 1000 0 0 {name=p168 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 1000 0 0 {name=QT2 model="npn13G2 selft=0" spiceprefix=X Nx=4}
C {lab_pin.sym} 1820 970 0 0 {name=p169 lab=ec2}
C {lab_pin.sym} 1780 1000 0 0 {name=p170 lab=ib}
C {lab_pin.sym} 1820 1030 0 0 {name=p171 lab=ee2}
C {lab_pin.sym} 1820 1000 0 0 {name=p172 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RE2 w=1.0e-6 l=1.46e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=p173 lab=ee2}
C {lab_pin.sym} 0 1230 0 0 {name=p174 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 1200 0 0 {name=CW2P model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=p175 lab=q2p}
C {lab_pin.sym} 200 1230 0 0 {name=p176 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=CW2N model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=p177 lab=q2n}
C {lab_pin.sym} 400 1230 0 0 {name=p178 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=RG1 w=1.0e-6 l=1.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1170 0 0 {name=p179 lab=VCC}
C {lab_pin.sym} 600 1230 0 0 {name=p180 lab=yp}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RG2 w=1.0e-6 l=1.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=p181 lab=VCC}
C {lab_pin.sym} 800 1230 0 0 {name=p182 lab=yn}
C {sg13g2_pr/npn13G2.sym} 1000 1200 0 0 {name=QGA model="npn13G2 selft=0" spiceprefix=X Nx=2}
C {lab_pin.sym} 1020 1170 0 0 {name=p183 lab=egt}
C {lab_pin.sym} 980 1200 0 0 {name=p184 lab=cklp}
C {lab_pin.sym} 1020 1230 0 0 {name=p185 lab=egc}
C {lab_pin.sym} 1020 1200 0 0 {name=p186 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 1200 0 0 {name=QGB model="npn13G2 selft=0" spiceprefix=X Nx=2}
C {lab_pin.sym} 1220 1170 0 0 {name=p187 lab=egd}
C {lab_pin.sym} 1180 1200 0 0 {name=p188 lab=ckln}
C {lab_pin.sym} 1220 1230 0 0 {name=p189 lab=egc}
C {lab_pin.sym} 1220 1200 0 0 {name=p190 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 1200 0 0 {name=QGD model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 1170 0 0 {name=p191 lab=yp}
C {lab_pin.sym} 1380 1200 0 0 {name=p192 lab=VCC}
C {lab_pin.sym} 1420 1230 0 0 {name=p193 lab=egd}
C {lab_pin.sym} 1420 1200 0 0 {name=p194 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 1200 0 0 {name=QGE1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1170 0 0 {name=p195 lab=yn}
C {lab_pin.sym} 1580 1200 0 0 {name=p196 lab=q2p}
C {lab_pin.sym} 1620 1230 0 0 {name=p197 lab=egt}
C {lab_pin.sym} 1620 1200 0 0 {name=p198 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 1200 0 0 {name=QGE2 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 1170 0 0 {name=p199 lab=yp}
C {lab_pin.sym} 1780 1200 0 0 {name=p200 lab=q2n}
C {lab_pin.sym} 1820 1230 0 0 {name=p201 lab=egt}
C {lab_pin.sym} 1820 1200 0 0 {name=p202 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1400 0 0 {name=QTG model="npn13G2 selft=0" spiceprefix=X Nx=8}
C {lab_pin.sym} 20 1370 0 0 {name=p203 lab=egc}
C {lab_pin.sym} -20 1400 0 0 {name=p204 lab=ib}
C {lab_pin.sym} 20 1430 0 0 {name=p205 lab=eeg}
C {lab_pin.sym} 20 1400 0 0 {name=p206 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 1400 0 0 {name=REG w=1.0e-6 l=0.73e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1370 0 0 {name=p207 lab=eeg}
C {lab_pin.sym} 200 1430 0 0 {name=p208 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1400 0 0 {name=CWYP model=cap_cmim w=1.83e-6 l=1.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1370 0 0 {name=p209 lab=yp}
C {lab_pin.sym} 400 1430 0 0 {name=p210 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1400 0 0 {name=CWYN model=cap_cmim w=1.83e-6 l=1.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=p211 lab=yn}
C {lab_pin.sym} 600 1430 0 0 {name=p212 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 1400 0 0 {name=QO1 model="npn13G2 selft=0" spiceprefix=X Nx=4}
C {lab_pin.sym} 820 1370 0 0 {name=p213 lab=clk_n}
C {lab_pin.sym} 780 1400 0 0 {name=p214 lab=yp}
C {lab_pin.sym} 820 1430 0 0 {name=p215 lab=eo}
C {lab_pin.sym} 820 1400 0 0 {name=p216 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 1400 0 0 {name=QO2 model="npn13G2 selft=0" spiceprefix=X Nx=4}
C {lab_pin.sym} 1020 1370 0 0 {name=p217 lab=clk_p}
C {lab_pin.sym} 980 1400 0 0 {name=p218 lab=yn}
C {lab_pin.sym} 1020 1430 0 0 {name=p219 lab=eo}
C {lab_pin.sym} 1020 1400 0 0 {name=p220 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 1400 0 0 {name=RO1 w=4e-6 l=1.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1370 0 0 {name=p221 lab=VCC}
C {lab_pin.sym} 1200 1430 0 0 {name=p222 lab=clk_p}
C {sg13g2_pr/rppd.sym} 1400 1400 0 0 {name=RO2 w=4e-6 l=1.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1370 0 0 {name=p223 lab=VCC}
C {lab_pin.sym} 1400 1430 0 0 {name=p224 lab=clk_n}
C {sg13g2_pr/rppd.sym} 1600 1400 0 0 {name=RTO w=8e-6 l=19.73e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1370 0 0 {name=p225 lab=eo}
C {lab_pin.sym} 1600 1430 0 0 {name=p226 lab=VSS}
