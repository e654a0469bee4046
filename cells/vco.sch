v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco: cross-coupled npn13G2 LC oscillator core with AC-coupled bases, a 5-bit switched cap_cmim bank and an NMOS varactor; the tank coil is the separate cell coil on lp/ln.
Ports: VCC VDD VSS vctrl b0 b1 b2 b3 b4 en ib lp ln. Figures: benches/vco.sp (schematic; coil, the bias cell, the cspd and cmldiv2 inputs on lp/ln, outbuf input estimated), signoff sim ... vco, 2026-12-19.
Core. Q1/Q2 (Nx=2; each carries the whole tail current at the peaks). Each base is driven from the opposite collector through Cc1/Cc2 (cmim 9x9 um, about 120 fF) and biased
  through Rb1/Rb2 (rppd 1/11.5 um, 3.0 kohm) from vbb = 0.885 VCC (Rbt rppd 1/11 um, 2.9 kohm; Rbb rppd 1/86.5 um, 22.4 kohm; Cbb cmim 10x10 um to VCC), about 0.29 V
  below the collectors' DC level. With the bases directly on the collectors the core saturated at fast (forward base-collector 0.86 V, VCE 0.15 V); now, over the
  nine corner and temperature points, the largest forward base-collector voltage is 0.44 V and the smallest VCE of Q1/Q2 is 0.43 V, while the largest VCE of any HBT
  is 1.33 V (BVCEO 1.4-1.6 V) and the largest reverse VCB is 1.06 V (BVCBO 3.8-4.8 V). Rb x Cc (0.37 ns) is short against the bench's 2 ns points and long against a period.
Tail. Qt1..Qt6 (Nx=10, emitter Rt rppd 2/3.19 um, 450 ohm) copy the reference Qr (Nx=1) at equal current density, with 0.25 V across each emitter resistor.
  Qr's emitter resistor is rhigh (Rrh, 2/3.09 um, 2.2 kohm) in series with rsil (Rrs, 0.5/204 um, 2.8 kohm), against rppd in the tail: ib comes from the bias cell's
  rppd (44 uA at slow 105 C to 56 uA at fast -40 C), and the ratio (rhigh + rsil)/rppd rises at wcs and with temperature by about as much, so the tail holds
  3.2-3.4 mA over the nine points (the core needed 3.2 mA at slow 105 C for 0.42 V in the lowest band, and at most 3.5 mA at fast -40 C for 0.8 V in the highest; one
  ib-proportional current gave 2.7 to 3.4 mA). Qf (Nx=1, beta helper) drives the bases from ib, so the tail's base current (up to 20 % of ib at slow 105 C, where the
  HBT's beta is about 300) no longer comes out of the reference; Rf (rppd 0.5/18 um, 9.4 kohm) biases Qf at about 0.1 mA; Rcf (rppd 0.5/9.9 um, 5.2 kohm, a drop that follows nf) in Qf's
  collector and Rx (rppd 0.5/19.2 um, 10 kohm) in Qr's collector keep their VCE under 1.4 V. The ib pin sits at 1.7-1.9 V (VBE of Qr and Qf plus 0.25 V).
  Rs (rppd 6/2.0 um, 98 ohm) between the common emitter ce and the tail collectors tx keeps the tail's VCE under 1.4 V at fast and above 0.5 V at slow.
  Frequency against tail current: +20 % of ib moves the top band 6.2 MHz at fast 105 C (147 MHz with the bases on the collectors).
Enable (en, VDD level). Mep/Men (lv PMOS 1/0.13 um, NMOS 0.5/0.13 um) make enb. en = 1: Mpass (lv PMOS 20/0.13 um, ng=4) joins the tail bases nb to nf; en = 0: Mpass
  opens and Moff (lv NMOS 1/0.13 um) pulls nb to VSS, so the core carries no current while ib still sinks in Qr/Qf at its normal pin voltage. Cnb (cmim 20x20 um) filters nb.
  benches/vco_op.sp: a plain op converges at tt, slow and fast with en = 0 and 1 (VCC current with en = 0: 0.18-0.23 mA, the vbb divider, Qf and ib).
Band bank. Bit k (b0..b4, b4 heaviest): two cap_cmim of side 3.207 x sqrt(2^k) um (b0 3.207 um, b4 12.827 um) from lp and ln to the two sides of switch Msw_k (lv NMOS,
  L 0.13 um, W = 7.34 x 2^k um). The switch sits between the two caps, so each side sees Ron/2. Bit 1 (gate at VDD) switches its caps in (lower frequency); code 0 is
  the highest band. Switch node bias: inverter Mi_k gives bkb; the divider Rd_ka/Rd_kb (rppd 0.5/95.9 um, 50 kohm each) gives m_k = 0 when the bit is 1 and VDD/2 when it
  is 0, and Rb_kp/Rb_kn (50 kohm) put both switch nodes on m_k (defined in every state, benches/vco_op.sp). Caps and switches are 7 % larger in area than the first cut,
  which widens the range by about 0.7 %: steps of 30-70 MHz against 100-170 MHz of varactor range per band; overlap 37 MHz or more at every point.
Fixed tank capacitance. Cfa/Cfb (cmim 10.91x10.91 um, both plate orientations between lp and ln) set the band centre with the real loads.
Varactor. Ccp/Ccn (cmim 11.5x11.5 um, 200 fF) couple lp/ln to vp/vn, which Rsp/Rsn (rppd 1/6.1 um, 1.65 kohm) hold at vctrl; vctrl draws no DC current. The feed pole
  (v(vp)/v(vctrl), -3 dB) is 245-313 MHz over the nine points and the control input is 690-730 fF at 1 MHz (benches/vco.sp feed_pole_mhz, cin_vctrl_ff); with 10 kohm it was 43.7 MHz.
  Four lv NMOS with rfmode=1 (not sg13_svaricap), W 36 um, L 0.2 um, 18 fingers of 2 um, source and drain on vp (or vn), body at VSS: Mvph/Mvnh with gates on vgh
  (0.975 VDD) and Mvpl/Mvnl on vgl (0.625 VDD), from the divider Rvt/Rvm/Rvb (rppd 0.5 um wide), decoupled by Cvgh/Cvgl (cmim 12x12 um). VGS = vg - vctrl: a higher
  vctrl depletes the channels, the capacitance falls and the frequency rises. Two gate levels spread the C-V step over the control range: Kvco of the band holding
  8.0 GHz is 168-205 MHz/V from 0.4 to 0.8 V; its 0.2 V segments span 29-248 MHz/V, the lowest at 0.8-1.0 V, where the vgh pair is nearly depleted (vgh is at VDD already).
  vp/vn stay under 1.3 V to VSS and vgh - vp under 1.3 V: worst_lv_v 1.24 V.
Wire loads (estimates, cap_cmim): Cwp/Cwn 14.9 fF (3.1x3.1 um) on lp/ln for the tank routes to the three consumers (about 150 um each side);
  Cwe 3.2 fF on ce; Cwgp/Cwgn 2.4 fF on vp/vn; Cwv 5.2 fF on vctrl. MOS junction areas: as = ad = 0, so the kit subcircuit computes them from w and ng (pre-layout).
Power: 3.34-3.59 mA from VCC (tail, vbb divider, Qf) over the nine points, 8.0-9.2 mW; the budget named 3 mA, 7.5 mW: the tail was raised for the amplitude floor at slow 105 C.
npn13G2: the core pair Q1/Q2 with the kit's default self-heating (selft=1); the tail Qt1-Qt6, its reference Qr and the follower Qf with selft = 0:
  their self-heating at tt 105 C is 0.63 K (tail), 0.50 K (Qr) and 1.21 K (Qf) (the model's temperature node, op of benches/vco.sp, 2026-12-19), under 3 mV of Vbe,
  while their thermal nodes stalled the closed-loop power-up run at ratio 31 ('Timestep too small ... xana.xvco.xqt6', docs/notes/loop_operating_point.md). Substrate pins on VSS.} -350 -1700 0 0 0.3 0.3 {}
C {iopin.sym} -300 -850 0 0 {name=p0 lab=VCC}
C {iopin.sym} -300 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -350 200 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -465 0 0 {name=p3 lab=vctrl}
C {ipin.sym} 640 -400 0 0 {name=p4 lab=b0}
C {ipin.sym} 1140 -400 0 0 {name=p5 lab=b1}
C {ipin.sym} 1640 -400 0 0 {name=p6 lab=b2}
C {ipin.sym} 2140 -400 0 0 {name=p7 lab=b3}
C {ipin.sym} 2640 -400 0 0 {name=p8 lab=b4}
C {ipin.sym} 3280 65 0 0 {name=p9 lab=en}
C {ipin.sym} 3000 -200 0 0 {name=p10 lab=ib}
C {iopin.sym} 4520 -720 0 0 {name=p11 lab=lp}
C {iopin.sym} 4520 -640 0 0 {name=p12 lab=ln}
N -300 -850 -240 -850 {lab=VCC}
N -300 -800 -240 -800 {lab=VDD}
N 0 -720 900 -720 {lab=lp}
N 900 -720 1400 -720 {lab=lp}
N 1400 -720 1900 -720 {lab=lp}
N 1900 -720 2400 -720 {lab=lp}
N 2400 -720 2900 -720 {lab=lp}
N 2900 -720 3690 -720 {lab=lp}
N 3690 -720 4110 -720 {lab=lp}
N 4110 -720 4300 -720 {lab=lp}
N 4300 -720 4360 -720 {lab=lp}
N 4360 -720 4440 -720 {lab=lp}
N 4440 -720 4520 -720 {lab=lp}
N 400 -640 1060 -640 {lab=ln}
N 1060 -640 1560 -640 {lab=ln}
N 1560 -640 2060 -640 {lab=ln}
N 2060 -640 2560 -640 {lab=ln}
N 2560 -640 3060 -640 {lab=ln}
N 3060 -640 3790 -640 {lab=ln}
N 3790 -640 4210 -640 {lab=ln}
N 4210 -640 4300 -640 {lab=ln}
N 4300 -640 4360 -640 {lab=ln}
N 4360 -640 4440 -640 {lab=ln}
N 4440 -640 4520 -640 {lab=ln}
N -350 200 -250 200 {lab=VSS}
N -250 200 3200 200 {lab=VSS}
N 3200 200 3400 200 {lab=VSS}
N 3400 200 3700 200 {lab=VSS}
N 3700 200 3800 200 {lab=VSS}
N 3800 200 3900 200 {lab=VSS}
N 3900 200 4000 200 {lab=VSS}
N 4000 200 4100 200 {lab=VSS}
N 4100 200 4200 200 {lab=VSS}
N -250 200 -250 -300 {lab=VSS}
N -250 -300 -200 -300 {lab=VSS}
N -200 -300 -30 -300 {lab=VSS}
N -30 -300 200 -300 {lab=VSS}
N 200 -300 260 -300 {lab=VSS}
N 260 -300 430 -300 {lab=VSS}
N 430 -300 740 -300 {lab=VSS}
N 740 -300 980 -300 {lab=VSS}
N 980 -300 1240 -300 {lab=VSS}
N 1240 -300 1480 -300 {lab=VSS}
N 1480 -300 1740 -300 {lab=VSS}
N 1740 -300 1980 -300 {lab=VSS}
N 1980 -300 2240 -300 {lab=VSS}
N 2240 -300 2480 -300 {lab=VSS}
N 2480 -300 2740 -300 {lab=VSS}
N 2740 -300 2980 -300 {lab=VSS}
C {lab_wire.sym} 200 -720 0 0 {name=l1 sig_type=std_logic lab=lp}
C {lab_wire.sym} 700 -640 0 0 {name=l2 sig_type=std_logic lab=ln}
N -300 -465 -200 -465 {lab=vctrl}
N -200 -465 -120 -465 {lab=vctrl}
C {sg13g2_pr/npn13G2.sym} 3710 -450 0 1 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
N -200 -405 -200 -300 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4190 -450 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
N -60 -465 -30 -465 {lab=vp}
C {sg13g2_pr/rppd.sym} 3950 -260 0 0 {name=Rs w=6e-6 l=2.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 -720 0 -630 {lab=lp}
N 0 -570 0 -540 {lab=vp}
C {sg13g2_pr/npn13G2.sym} 3680 -140 0 0 {name=Qt1 model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 0 -510 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3700 -60 0 0 {name=Rt1 w=2e-6 l=3.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -420 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 0 -480 0 -450 {lab=vp}
N -30 -465 0 -465 {lab=vp}
N 0 -540 -30 -540 {lab=vp}
N -30 -540 -30 -465 {lab=vp}
N -30 -465 -30 -390 {lab=vp}
N -30 -390 0 -390 {lab=vp}
N -30 -390 -30 -370 {lab=vp}
C {lab_wire.sym} -30 -500 0 0 {name=l5 sig_type=std_logic lab=vp}
C {sg13g2_pr/npn13G2.sym} 3780 -140 0 0 {name=Qt2 model="npn13G2 selft=0" spiceprefix=X Nx=10}
N -30 -310 -30 -300 {lab=VSS}
N 40 -510 200 -510 {lab=vgh}
N 200 -510 260 -510 {lab=vgh}
N 260 -510 360 -510 {lab=vgh}
C {lab_wire.sym} 120 -510 0 0 {name=l6 sig_type=std_logic lab=vgh}
N 40 -420 200 -420 {lab=vgl}
N 200 -420 260 -420 {lab=vgl}
N 260 -420 360 -420 {lab=vgl}
C {lab_wire.sym} 120 -420 0 0 {name=l7 sig_type=std_logic lab=vgl}
C {sg13g2_pr/rppd.sym} 3800 -60 0 0 {name=Rt2 w=2e-6 l=3.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -570 1 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/npn13G2.sym} 3880 -140 0 0 {name=Qt3 model="npn13G2 selft=0" spiceprefix=X Nx=10}
N 200 -510 200 -495 {lab=vgh}
N 200 -435 200 -420 {lab=vgl}
C {sg13g2_pr/rppd.sym} 3900 -60 0 0 {name=Rt3 w=2e-6 l=3.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 200 -360 200 -300 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3980 -140 0 0 {name=Qt4 model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 260 -450 3 0 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 4000 -60 0 0 {name=Rt4 w=2e-6 l=3.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 260 -360 260 -300 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3220 -100 0 1 {name=Qr model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 400 -510 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 3200 -20 0 0 {name=Rrh w=2e-6 l=3.09e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -420 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 20 0 0 {name=Mep l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 400 -640 400 -630 {lab=ln}
N 400 -570 400 -540 {lab=vn}
N 400 -480 400 -450 {lab=vn}
N 400 -465 430 -465 {lab=vn}
N 400 -540 430 -540 {lab=vn}
N 430 -540 430 -465 {lab=vn}
N 430 -465 430 -390 {lab=vn}
N 430 -390 400 -390 {lab=vn}
N 430 -390 430 -370 {lab=vn}
C {lab_wire.sym} 430 -500 0 1 {name=l12 sig_type=std_logic lab=vn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 110 0 0 {name=Men l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 430 -310 430 -300 {lab=VSS}
N 430 -465 460 -465 {lab=vn}
C {sg13g2_pr/sg13_lv_pmos.sym} 3450 -80 3 0 {name=Mpass l=0.13u w=20.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -465 0 1 {name=l13 sig_type=std_logic lab=vctrl}
N 640 -400 700 -400 {lab=b0}
N 700 -470 700 -400 {lab=b0}
N 700 -400 700 -360 {lab=b0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 -40 0 0 {name=Moff l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -500 1 0 {name=l001 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -470 0 1 {name=l002 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 3600 -70 0 0 {name=Cnb model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 740 -360 0 1 {name=l003 sig_type=std_logic lab=VSS}
N 740 -330 740 -300 {lab=VSS}
N 740 -440 740 -400 {lab=b0b}
N 740 -400 740 -390 {lab=b0b}
N 740 -400 820 -400 {lab=b0b}
C {lab_wire.sym} 790 -400 0 0 {name=l004 sig_type=std_logic lab=b0b}
C {sg13g2_pr/cap_cmim.sym} 4300 -680 0 0 {name=Cfa model=cap_cmim w=10.91e-6 l=10.91e-6 m=1 spiceprefix=X}
N 880 -400 980 -400 {lab=m0}
N 900 -450 900 -430 {lab=m0}
N 1060 -450 1060 -430 {lab=m0}
N 900 -430 980 -430 {lab=m0}
N 980 -430 1060 -430 {lab=m0}
N 980 -430 980 -400 {lab=m0}
N 980 -400 980 -380 {lab=m0}
C {lab_wire.sym} 1030 -430 0 0 {name=l005 sig_type=std_logic lab=m0}
C {sg13g2_pr/cap_cmim.sym} 4360 -680 2 0 {name=Cfb model=cap_cmim w=10.91e-6 l=10.91e-6 m=1 spiceprefix=X}
N 980 -320 980 -300 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=Ccp model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 -600 0 0 {name=Ccn model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -90 -465 3 0 {name=Rsp w=1e-6 l=6.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -540 1 0 {name=l006 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -500 3 0 {name=l007 sig_type=std_logic lab=b0}
N 900 -550 900 -540 {lab=s0p}
N 900 -540 950 -540 {lab=s0p}
N 900 -540 900 -510 {lab=s0p}
C {lab_wire.sym} 925 -540 0 0 {name=l008 sig_type=std_logic lab=s0p}
N 1060 -550 1060 -540 {lab=s0n}
N 1010 -540 1060 -540 {lab=s0n}
N 1060 -540 1060 -510 {lab=s0n}
C {lab_wire.sym} 1035 -540 0 0 {name=l009 sig_type=std_logic lab=s0n}
C {sg13g2_pr/rppd.sym} 490 -465 1 0 {name=Rsn w=1e-6 l=6.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 20 -510 0 1 {name=Mvph l=0.2u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
N 900 -720 900 -610 {lab=lp}
N 1060 -640 1060 -610 {lab=ln}
N 1140 -400 1200 -400 {lab=b1}
N 1200 -470 1200 -400 {lab=b1}
N 1200 -400 1200 -360 {lab=b1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 380 -510 0 0 {name=Mvnh l=0.2u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 1240 -500 1 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 -470 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 20 -420 0 1 {name=Mvpl l=0.2u w=36.0u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 1240 -360 0 1 {name=l103 sig_type=std_logic lab=VSS}
N 1240 -330 1240 -300 {lab=VSS}
N 1240 -440 1240 -400 {lab=b1b}
N 1240 -400 1240 -390 {lab=b1b}
N 1240 -400 1320 -400 {lab=b1b}
C {lab_wire.sym} 1290 -400 0 0 {name=l104 sig_type=std_logic lab=b1b}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 380 -420 0 0 {name=Mvnl l=0.2u w=36.0u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
N 1380 -400 1480 -400 {lab=m1}
N 1400 -450 1400 -430 {lab=m1}
N 1560 -450 1560 -430 {lab=m1}
N 1400 -430 1480 -430 {lab=m1}
N 1480 -430 1560 -430 {lab=m1}
N 1480 -430 1480 -400 {lab=m1}
N 1480 -400 1480 -380 {lab=m1}
C {lab_wire.sym} 1530 -430 0 0 {name=l105 sig_type=std_logic lab=m1}
C {sg13g2_pr/rppd.sym} 200 -540 0 0 {name=Rvt w=0.5e-6 l=2.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1480 -320 1480 -300 {lab=VSS}
C {sg13g2_pr/rppd.sym} 200 -465 0 0 {name=Rvm w=0.5e-6 l=32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -390 0 0 {name=Rvb w=0.5e-6 l=57.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 260 -480 0 0 {name=Cvgh model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 -540 1 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 -500 3 0 {name=l107 sig_type=std_logic lab=b1}
N 1400 -550 1400 -540 {lab=s1p}
N 1400 -540 1450 -540 {lab=s1p}
N 1400 -540 1400 -510 {lab=s1p}
C {lab_wire.sym} 1425 -540 0 0 {name=l108 sig_type=std_logic lab=s1p}
N 1560 -550 1560 -540 {lab=s1n}
N 1510 -540 1560 -540 {lab=s1n}
N 1560 -540 1560 -510 {lab=s1n}
C {lab_wire.sym} 1535 -540 0 0 {name=l109 sig_type=std_logic lab=s1n}
C {sg13g2_pr/cap_cmim.sym} 260 -390 0 0 {name=Cvgl model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 -580 0 0 {name=C0p model=cap_cmim w=3.207e-6 l=3.207e-6 m=1 spiceprefix=X}
N 1400 -720 1400 -610 {lab=lp}
N 1560 -640 1560 -610 {lab=ln}
N 1640 -400 1700 -400 {lab=b2}
N 1700 -470 1700 -400 {lab=b2}
N 1700 -400 1700 -360 {lab=b2}
C {sg13g2_pr/cap_cmim.sym} 1060 -580 0 0 {name=C0n model=cap_cmim w=3.207e-6 l=3.207e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1740 -500 1 0 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 -470 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -520 3 0 {name=Msw0 l=0.13u w=7.34u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -360 0 1 {name=l203 sig_type=std_logic lab=VSS}
N 1740 -330 1740 -300 {lab=VSS}
N 1740 -440 1740 -400 {lab=b2b}
N 1740 -400 1740 -390 {lab=b2b}
N 1740 -400 1820 -400 {lab=b2b}
C {lab_wire.sym} 1790 -400 0 0 {name=l204 sig_type=std_logic lab=b2b}
C {sg13g2_pr/rppd.sym} 900 -480 0 0 {name=Rb0p w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1880 -400 1980 -400 {lab=m2}
N 1900 -450 1900 -430 {lab=m2}
N 2060 -450 2060 -430 {lab=m2}
N 1900 -430 1980 -430 {lab=m2}
N 1980 -430 2060 -430 {lab=m2}
N 1980 -430 1980 -400 {lab=m2}
N 1980 -400 1980 -380 {lab=m2}
C {lab_wire.sym} 2030 -430 0 0 {name=l205 sig_type=std_logic lab=m2}
C {sg13g2_pr/rppd.sym} 1060 -480 0 0 {name=Rb0n w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1980 -320 1980 -300 {lab=VSS}
C {sg13g2_pr/rppd.sym} 850 -400 3 0 {name=Rd0a w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 980 -350 0 0 {name=Rd0b w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -470 0 0 {name=Mi0p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -540 1 0 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 -500 3 0 {name=l207 sig_type=std_logic lab=b2}
N 1900 -550 1900 -540 {lab=s2p}
N 1900 -540 1950 -540 {lab=s2p}
N 1900 -540 1900 -510 {lab=s2p}
C {lab_wire.sym} 1925 -540 0 0 {name=l208 sig_type=std_logic lab=s2p}
N 2060 -550 2060 -540 {lab=s2n}
N 2010 -540 2060 -540 {lab=s2n}
N 2060 -540 2060 -510 {lab=s2n}
C {lab_wire.sym} 2035 -540 0 0 {name=l209 sig_type=std_logic lab=s2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -360 0 0 {name=Mi0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 -580 0 0 {name=C1p model=cap_cmim w=4.535e-6 l=4.535e-6 m=1 spiceprefix=X}
N 1900 -720 1900 -610 {lab=lp}
N 2060 -640 2060 -610 {lab=ln}
N 2140 -400 2200 -400 {lab=b3}
N 2200 -470 2200 -400 {lab=b3}
N 2200 -400 2200 -360 {lab=b3}
C {sg13g2_pr/cap_cmim.sym} 1560 -580 0 0 {name=C1n model=cap_cmim w=4.535e-6 l=4.535e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 -500 1 0 {name=l301 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2240 -470 0 1 {name=l302 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -520 3 0 {name=Msw1 l=0.13u w=14.68u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 -360 0 1 {name=l303 sig_type=std_logic lab=VSS}
N 2240 -330 2240 -300 {lab=VSS}
N 2240 -440 2240 -400 {lab=b3b}
N 2240 -400 2240 -390 {lab=b3b}
N 2240 -400 2320 -400 {lab=b3b}
C {lab_wire.sym} 2290 -400 0 0 {name=l304 sig_type=std_logic lab=b3b}
C {sg13g2_pr/rppd.sym} 1400 -480 0 0 {name=Rb1p w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2380 -400 2480 -400 {lab=m3}
N 2400 -450 2400 -430 {lab=m3}
N 2560 -450 2560 -430 {lab=m3}
N 2400 -430 2480 -430 {lab=m3}
N 2480 -430 2560 -430 {lab=m3}
N 2480 -430 2480 -400 {lab=m3}
N 2480 -400 2480 -380 {lab=m3}
C {lab_wire.sym} 2530 -430 0 0 {name=l305 sig_type=std_logic lab=m3}
C {sg13g2_pr/rppd.sym} 1560 -480 0 0 {name=Rb1n w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2480 -320 2480 -300 {lab=VSS}
C {sg13g2_pr/rppd.sym} 1350 -400 3 0 {name=Rd1a w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1480 -350 0 0 {name=Rd1b w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -470 0 0 {name=Mi1p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -540 1 0 {name=l306 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480 -500 3 0 {name=l307 sig_type=std_logic lab=b3}
N 2400 -550 2400 -540 {lab=s3p}
N 2400 -540 2450 -540 {lab=s3p}
N 2400 -540 2400 -510 {lab=s3p}
C {lab_wire.sym} 2425 -540 0 0 {name=l308 sig_type=std_logic lab=s3p}
N 2560 -550 2560 -540 {lab=s3n}
N 2510 -540 2560 -540 {lab=s3n}
N 2560 -540 2560 -510 {lab=s3n}
C {lab_wire.sym} 2535 -540 0 0 {name=l309 sig_type=std_logic lab=s3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -360 0 0 {name=Mi1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1900 -580 0 0 {name=C2p model=cap_cmim w=6.413e-6 l=6.413e-6 m=1 spiceprefix=X}
N 2400 -720 2400 -610 {lab=lp}
N 2560 -640 2560 -610 {lab=ln}
N 2640 -400 2700 -400 {lab=b4}
N 2700 -470 2700 -400 {lab=b4}
N 2700 -400 2700 -360 {lab=b4}
C {sg13g2_pr/cap_cmim.sym} 2060 -580 0 0 {name=C2n model=cap_cmim w=6.413e-6 l=6.413e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2740 -500 1 0 {name=l401 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2740 -470 0 1 {name=l402 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -520 3 0 {name=Msw2 l=0.13u w=29.36u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -360 0 1 {name=l403 sig_type=std_logic lab=VSS}
N 2740 -330 2740 -300 {lab=VSS}
N 2740 -440 2740 -400 {lab=b4b}
N 2740 -400 2740 -390 {lab=b4b}
N 2740 -400 2820 -400 {lab=b4b}
C {lab_wire.sym} 2790 -400 0 0 {name=l404 sig_type=std_logic lab=b4b}
C {sg13g2_pr/rppd.sym} 1900 -480 0 0 {name=Rb2p w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2880 -400 2980 -400 {lab=m4}
N 2900 -450 2900 -430 {lab=m4}
N 3060 -450 3060 -430 {lab=m4}
N 2900 -430 2980 -430 {lab=m4}
N 2980 -430 3060 -430 {lab=m4}
N 2980 -430 2980 -400 {lab=m4}
N 2980 -400 2980 -380 {lab=m4}
C {lab_wire.sym} 3030 -430 0 0 {name=l405 sig_type=std_logic lab=m4}
C {sg13g2_pr/rppd.sym} 2060 -480 0 0 {name=Rb2n w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2980 -320 2980 -300 {lab=VSS}
C {sg13g2_pr/rppd.sym} 1850 -400 3 0 {name=Rd2a w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1980 -350 0 0 {name=Rd2b w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -470 0 0 {name=Mi2p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -540 1 0 {name=l406 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 -500 3 0 {name=l407 sig_type=std_logic lab=b4}
N 2900 -550 2900 -540 {lab=s4p}
N 2900 -540 2950 -540 {lab=s4p}
N 2900 -540 2900 -510 {lab=s4p}
C {lab_wire.sym} 2925 -540 0 0 {name=l408 sig_type=std_logic lab=s4p}
N 3060 -550 3060 -540 {lab=s4n}
N 3010 -540 3060 -540 {lab=s4n}
N 3060 -540 3060 -510 {lab=s4n}
C {lab_wire.sym} 3035 -540 0 0 {name=l409 sig_type=std_logic lab=s4n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -360 0 0 {name=Mi2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2400 -580 0 0 {name=C3p model=cap_cmim w=9.070e-6 l=9.070e-6 m=1 spiceprefix=X}
N 2900 -720 2900 -610 {lab=lp}
N 3060 -640 3060 -610 {lab=ln}
C {sg13g2_pr/cap_cmim.sym} 2560 -580 0 0 {name=C3n model=cap_cmim w=9.070e-6 l=9.070e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3690 -450 0 0 {name=l501 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -520 3 0 {name=Msw3 l=0.13u w=58.72u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4210 -450 0 1 {name=l502 sig_type=std_logic lab=VSS}
N 3690 -720 3690 -480 {lab=lp}
N 4210 -640 4210 -480 {lab=ln}
C {sg13g2_pr/rppd.sym} 2400 -480 0 0 {name=Rb3p w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3790 -640 3790 -570 {lab=ln}
N 3790 -510 3790 -450 {lab=bq1}
N 3730 -450 3790 -450 {lab=bq1}
N 3790 -450 3810 -450 {lab=bq1}
C {lab_wire.sym} 3760 -450 0 0 {name=l503 sig_type=std_logic lab=bq1}
C {sg13g2_pr/rppd.sym} 2560 -480 0 0 {name=Rb3n w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3870 -450 3910 -450 {lab=vbb}
N 3910 -450 3990 -450 {lab=vbb}
N 3990 -450 4030 -450 {lab=vbb}
C {lab_wire.sym} 3950 -450 0 0 {name=l504 sig_type=std_logic lab=vbb}
C {sg13g2_pr/rppd.sym} 2350 -400 3 0 {name=Rd3a w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3910 -540 1 0 {name=l505 sig_type=std_logic lab=VCC}
N 3910 -480 3910 -450 {lab=vbb}
C {sg13g2_pr/rppd.sym} 2480 -350 0 0 {name=Rd3b w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3910 -450 3910 -420 {lab=vbb}
C {lab_pin.sym} 3910 -360 3 0 {name=l506 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 -470 0 0 {name=Mi3p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3990 -540 1 0 {name=l507 sig_type=std_logic lab=VCC}
N 3990 -480 3990 -450 {lab=vbb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -360 0 0 {name=Mi3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4090 -450 4110 -450 {lab=bq2}
N 4110 -450 4170 -450 {lab=bq2}
N 4110 -510 4110 -450 {lab=bq2}
C {lab_wire.sym} 4140 -450 0 0 {name=l508 sig_type=std_logic lab=bq2}
C {sg13g2_pr/cap_cmim.sym} 2900 -580 0 0 {name=C4p model=cap_cmim w=12.827e-6 l=12.827e-6 m=1 spiceprefix=X}
N 4110 -720 4110 -570 {lab=lp}
N 3690 -420 3690 -320 {lab=ce}
N 4210 -420 4210 -320 {lab=ce}
N 3690 -320 3950 -320 {lab=ce}
N 3950 -320 4010 -320 {lab=ce}
N 4010 -320 4210 -320 {lab=ce}
C {lab_wire.sym} 3820 -320 0 0 {name=l509 sig_type=std_logic lab=ce}
C {sg13g2_pr/cap_cmim.sym} 3060 -580 0 0 {name=C4n model=cap_cmim w=12.827e-6 l=12.827e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4010 -260 3 0 {name=l510 sig_type=std_logic lab=VSS}
N 3950 -320 3950 -290 {lab=ce}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 -520 3 0 {name=Msw4 l=0.13u w=117.44u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3950 -230 3950 -200 {lab=tx}
N 3700 -200 3800 -200 {lab=tx}
N 3800 -200 3900 -200 {lab=tx}
N 3900 -200 3950 -200 {lab=tx}
N 3950 -200 4000 -200 {lab=tx}
N 4000 -200 4100 -200 {lab=tx}
N 4100 -200 4200 -200 {lab=tx}
C {lab_wire.sym} 3850 -200 0 0 {name=l511 sig_type=std_logic lab=tx}
C {sg13g2_pr/rppd.sym} 2900 -480 0 0 {name=Rb4p w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 4300 -720 4300 -710 {lab=lp}
N 4300 -650 4300 -640 {lab=ln}
C {sg13g2_pr/rppd.sym} 3060 -480 0 0 {name=Rb4n w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 4360 -720 4360 -710 {lab=lp}
N 4360 -650 4360 -640 {lab=ln}
C {sg13g2_pr/rppd.sym} 2850 -400 3 0 {name=Rd4a w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4440 -580 3 0 {name=l512 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2980 -350 0 0 {name=Rd4b w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4440 -780 1 0 {name=l513 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -470 0 0 {name=Mi4p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3700 -140 0 1 {name=l601 sig_type=std_logic lab=VSS}
N 3700 -200 3700 -170 {lab=tx}
N 3660 -140 3660 -100 {lab=nb}
N 3700 -110 3700 -90 {lab=et1}
C {lab_wire.sym} 3700 -95 0 1 {name=l602 sig_type=std_logic lab=et1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 -360 0 0 {name=Mi4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3700 -30 3700 200 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4440 -750 2 0 {name=Cwp model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3800 -140 0 1 {name=l603 sig_type=std_logic lab=VSS}
N 3800 -200 3800 -170 {lab=tx}
N 3760 -140 3760 -100 {lab=nb}
N 3800 -110 3800 -90 {lab=et2}
C {lab_wire.sym} 3800 -95 0 1 {name=l604 sig_type=std_logic lab=et2}
C {sg13g2_pr/cap_cmim.sym} 4440 -610 0 0 {name=Cwn model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
N 3800 -30 3800 200 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4010 -290 0 0 {name=Cwe model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 -140 0 1 {name=l605 sig_type=std_logic lab=VSS}
N 3900 -200 3900 -170 {lab=tx}
N 3860 -140 3860 -100 {lab=nb}
N 3900 -110 3900 -90 {lab=et3}
C {lab_wire.sym} 3900 -95 0 1 {name=l606 sig_type=std_logic lab=et3}
C {sg13g2_pr/cap_cmim.sym} -30 -340 0 0 {name=Cwgp model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
N 3900 -30 3900 200 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 430 -340 0 0 {name=Cwgn model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 -140 0 1 {name=l607 sig_type=std_logic lab=VSS}
N 4000 -200 4000 -170 {lab=tx}
N 3960 -140 3960 -100 {lab=nb}
N 4000 -110 4000 -90 {lab=et4}
C {lab_wire.sym} 4000 -95 0 1 {name=l608 sig_type=std_logic lab=et4}
C {sg13g2_pr/cap_cmim.sym} -200 -435 0 0 {name=Cwv model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
N 4000 -30 4000 200 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3790 -540 0 0 {name=Cc1 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4100 -140 0 1 {name=l609 sig_type=std_logic lab=VSS}
N 4100 -200 4100 -170 {lab=tx}
N 4060 -140 4060 -100 {lab=nb}
N 4100 -110 4100 -90 {lab=et5}
C {lab_wire.sym} 4100 -95 0 1 {name=l610 sig_type=std_logic lab=et5}
C {sg13g2_pr/cap_cmim.sym} 4110 -540 0 0 {name=Cc2 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
N 4100 -30 4100 200 {lab=VSS}
C {sg13g2_pr/rppd.sym} 3840 -450 1 0 {name=Rb1 w=1e-6 l=11.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 -140 0 1 {name=l611 sig_type=std_logic lab=VSS}
N 4200 -200 4200 -170 {lab=tx}
N 4160 -140 4160 -100 {lab=nb}
N 4200 -110 4200 -90 {lab=et6}
C {lab_wire.sym} 4200 -95 0 1 {name=l612 sig_type=std_logic lab=et6}
C {sg13g2_pr/rppd.sym} 4060 -450 3 0 {name=Rb2 w=1e-6 l=11.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 4200 -30 4200 200 {lab=VSS}
N 3480 -100 3540 -100 {lab=nb}
N 3540 -100 3600 -100 {lab=nb}
N 3600 -100 3660 -100 {lab=nb}
N 3660 -100 3760 -100 {lab=nb}
N 3760 -100 3860 -100 {lab=nb}
N 3860 -100 3960 -100 {lab=nb}
N 3960 -100 4060 -100 {lab=nb}
N 4060 -100 4160 -100 {lab=nb}
C {lab_wire.sym} 3510 -100 0 0 {name=l613 sig_type=std_logic lab=nb}
N 3000 -200 3200 -200 {lab=ib}
N 3200 -200 3260 -200 {lab=ib}
N 3260 -200 3260 -170 {lab=ib}
N 3260 -170 3300 -170 {lab=ib}
C {sg13g2_pr/rppd.sym} 3910 -510 0 0 {name=Rbt w=1e-6 l=11e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3200 -140 3200 -130 {lab=cr}
C {lab_wire.sym} 3200 -135 0 0 {name=l701 sig_type=std_logic lab=cr}
C {sg13g2_pr/rppd.sym} 3910 -390 0 0 {name=Rbb w=1e-6 l=86.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -100 0 0 {name=l702 sig_type=std_logic lab=VSS}
N 3200 -70 3200 -50 {lab=er}
C {lab_wire.sym} 3200 -60 0 0 {name=l703 sig_type=std_logic lab=er}
C {sg13g2_pr/cap_cmim.sym} 3990 -510 0 0 {name=Cbb model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 3200 10 3200 30 {lab=er2}
C {lab_wire.sym} 3200 20 0 0 {name=l704 sig_type=std_logic lab=er2}
C {sg13g2_pr/rsil.sym} 3200 60 0 0 {name=Rrs w=0.5e-6 l=204e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 3200 90 3200 200 {lab=VSS}
C {sg13g2_pr/rppd.sym} 3340 -40 0 0 {name=Rf w=0.5e-6 l=18e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3340 -170 0 1 {name=l705 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3320 -170 0 0 {name=Qf model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 3340 -280 1 0 {name=l706 sig_type=std_logic lab=VCC}
N 3340 -220 3340 -200 {lab=cf}
C {lab_wire.sym} 3340 -210 0 1 {name=l707 sig_type=std_logic lab=cf}
N 3340 -140 3340 -100 {lab=nf}
N 3240 -100 3340 -100 {lab=nf}
N 3340 -100 3340 -70 {lab=nf}
N 3340 -100 3420 -100 {lab=nf}
C {lab_wire.sym} 3290 -100 0 0 {name=l708 sig_type=std_logic lab=nf}
C {sg13g2_pr/npn13G2.sym} 4080 -140 0 0 {name=Qt5 model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 3340 -10 3 0 {name=l709 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 4100 -60 0 0 {name=Rt5 w=2e-6 l=3.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3450 -100 1 0 {name=l710 sig_type=std_logic lab=VDD}
N 3540 -100 3540 -70 {lab=nb}
C {sg13g2_pr/npn13G2.sym} 4180 -140 0 0 {name=Qt6 model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 3540 -10 3 0 {name=l711 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3540 -40 0 1 {name=l712 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 4200 -60 0 0 {name=Rt6 w=2e-6 l=3.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -40 3 0 {name=l713 sig_type=std_logic lab=VSS}
N 3450 -60 3450 -40 {lab=enb}
N 3450 -40 3500 -40 {lab=enb}
N 3450 -40 3450 65 {lab=enb}
N 3400 65 3450 65 {lab=enb}
N 3400 50 3400 65 {lab=enb}
N 3400 65 3400 80 {lab=enb}
C {lab_wire.sym} 3450 20 0 1 {name=l714 sig_type=std_logic lab=enb}
C {sg13g2_pr/rppd.sym} 3340 -250 0 0 {name=Rcf w=0.5e-6 l=9.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -10 1 0 {name=l715 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3400 20 0 1 {name=l716 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 3200 -170 0 0 {name=Rx w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 110 0 1 {name=l717 sig_type=std_logic lab=VSS}
N 3400 140 3400 200 {lab=VSS}
N 3280 65 3360 65 {lab=en}
N 3360 20 3360 65 {lab=en}
N 3360 65 3360 110 {lab=en}
