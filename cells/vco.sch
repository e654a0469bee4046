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
  while their thermal nodes stalled the closed-loop power-up run at ratio 31 ('Timestep too small ... xana.xvco.xqt6', docs/notes/loop_operating_point.md). Substrate pins on VSS.} -400 -800 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VCC}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 120 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 160 0 0 {name=p4 lab=b0}
C {ipin.sym} -400 200 0 0 {name=p5 lab=b1}
C {ipin.sym} -400 240 0 0 {name=p6 lab=b2}
C {ipin.sym} -400 280 0 0 {name=p7 lab=b3}
C {ipin.sym} -400 320 0 0 {name=p8 lab=b4}
C {ipin.sym} -400 360 0 0 {name=p9 lab=en}
C {ipin.sym} -400 400 0 0 {name=p10 lab=ib}
C {iopin.sym} -400 440 0 0 {name=p11 lab=lp}
C {iopin.sym} -400 480 0 0 {name=p12 lab=ln}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 370 0 0 {name=l1 sig_type=std_logic lab=lp}
C {lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=bq1}
C {lab_pin.sym} 20 430 0 0 {name=l3 sig_type=std_logic lab=ce}
C {lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 370 0 0 {name=l5 sig_type=std_logic lab=ln}
C {lab_pin.sym} 180 400 0 0 {name=l6 sig_type=std_logic lab=bq2}
C {lab_pin.sym} 220 430 0 0 {name=l7 sig_type=std_logic lab=ce}
C {lab_pin.sym} 220 400 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=Rs w=6e-6 l=2.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l9 sig_type=std_logic lab=ce}
C {lab_pin.sym} 400 430 0 0 {name=l10 sig_type=std_logic lab=tx}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=Qt1 model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 620 370 0 0 {name=l11 sig_type=std_logic lab=tx}
C {lab_pin.sym} 580 400 0 0 {name=l12 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 430 0 0 {name=l13 sig_type=std_logic lab=et1}
C {lab_pin.sym} 620 400 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=Rt1 w=2e-6 l=3.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l15 sig_type=std_logic lab=et1}
C {lab_pin.sym} 800 430 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 400 0 0 {name=Qt2 model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 1020 370 0 0 {name=l17 sig_type=std_logic lab=tx}
C {lab_pin.sym} 980 400 0 0 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1020 430 0 0 {name=l19 sig_type=std_logic lab=et2}
C {lab_pin.sym} 1020 400 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=Rt2 w=2e-6 l=3.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l21 sig_type=std_logic lab=et2}
C {lab_pin.sym} 1200 430 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 400 0 0 {name=Qt3 model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 1420 370 0 0 {name=l23 sig_type=std_logic lab=tx}
C {lab_pin.sym} 1380 400 0 0 {name=l24 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1420 430 0 0 {name=l25 sig_type=std_logic lab=et3}
C {lab_pin.sym} 1420 400 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=Rt3 w=2e-6 l=3.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l27 sig_type=std_logic lab=et3}
C {lab_pin.sym} 1600 430 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 400 0 0 {name=Qt4 model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 1820 370 0 0 {name=l29 sig_type=std_logic lab=tx}
C {lab_pin.sym} 1780 400 0 0 {name=l30 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1820 430 0 0 {name=l31 sig_type=std_logic lab=et4}
C {lab_pin.sym} 1820 400 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2000 400 0 0 {name=Rt4 w=2e-6 l=3.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 370 0 0 {name=l33 sig_type=std_logic lab=et4}
C {lab_pin.sym} 2000 430 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 400 0 0 {name=Qr model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 370 0 0 {name=l35 sig_type=std_logic lab=cr}
C {lab_pin.sym} 2180 400 0 0 {name=l36 sig_type=std_logic lab=nf}
C {lab_pin.sym} 2220 430 0 0 {name=l37 sig_type=std_logic lab=er}
C {lab_pin.sym} 2220 400 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=Rrh w=2e-6 l=3.09e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l39 sig_type=std_logic lab=er}
C {lab_pin.sym} 0 630 0 0 {name=l40 sig_type=std_logic lab=er2}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Mep l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=l42 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 630 0 0 {name=l43 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 600 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Men l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l45 sig_type=std_logic lab=enb}
C {lab_pin.sym} 380 600 0 0 {name=l46 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 630 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=Mpass l=0.13u w=20.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l49 sig_type=std_logic lab=nf}
C {lab_pin.sym} 580 600 0 0 {name=l50 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 630 0 0 {name=l51 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 600 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=Moff l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l53 sig_type=std_logic lab=nb}
C {lab_pin.sym} 780 600 0 0 {name=l54 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 630 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=Cnb model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l57 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1000 630 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=Cfa model=cap_cmim w=10.91e-6 l=10.91e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l59 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1200 630 0 0 {name=l60 sig_type=std_logic lab=ln}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=Cfb model=cap_cmim w=10.91e-6 l=10.91e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l61 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1400 630 0 0 {name=l62 sig_type=std_logic lab=lp}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=Ccp model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l63 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1600 630 0 0 {name=l64 sig_type=std_logic lab=vp}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=Ccn model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l65 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1800 630 0 0 {name=l66 sig_type=std_logic lab=vn}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=Rsp w=1e-6 l=6.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l67 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2000 630 0 0 {name=l68 sig_type=std_logic lab=vp}
C {sg13g2_pr/rppd.sym} 2200 600 0 0 {name=Rsn w=1e-6 l=6.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 570 0 0 {name=l69 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2200 630 0 0 {name=l70 sig_type=std_logic lab=vn}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 800 0 0 {name=Mvph l=0.2u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 20 770 0 0 {name=l71 sig_type=std_logic lab=vp}
C {lab_pin.sym} -20 800 0 0 {name=l72 sig_type=std_logic lab=vgh}
C {lab_pin.sym} 20 830 0 0 {name=l73 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 800 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 800 0 0 {name=Mvnh l=0.2u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 220 770 0 0 {name=l75 sig_type=std_logic lab=vn}
C {lab_pin.sym} 180 800 0 0 {name=l76 sig_type=std_logic lab=vgh}
C {lab_pin.sym} 220 830 0 0 {name=l77 sig_type=std_logic lab=vn}
C {lab_pin.sym} 220 800 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 800 0 0 {name=Mvpl l=0.2u w=36.0u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 420 770 0 0 {name=l79 sig_type=std_logic lab=vp}
C {lab_pin.sym} 380 800 0 0 {name=l80 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 420 830 0 0 {name=l81 sig_type=std_logic lab=vp}
C {lab_pin.sym} 420 800 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 800 0 0 {name=Mvnl l=0.2u w=36.0u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 620 770 0 0 {name=l83 sig_type=std_logic lab=vn}
C {lab_pin.sym} 580 800 0 0 {name=l84 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 620 830 0 0 {name=l85 sig_type=std_logic lab=vn}
C {lab_pin.sym} 620 800 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=Rvt w=0.5e-6 l=2.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 830 0 0 {name=l88 sig_type=std_logic lab=vgh}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=Rvm w=0.5e-6 l=32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 770 0 0 {name=l89 sig_type=std_logic lab=vgh}
C {lab_pin.sym} 1000 830 0 0 {name=l90 sig_type=std_logic lab=vgl}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=Rvb w=0.5e-6 l=57.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l91 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 1200 830 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 800 0 0 {name=Cvgh model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l93 sig_type=std_logic lab=vgh}
C {lab_pin.sym} 1400 830 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 800 0 0 {name=Cvgl model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 0 {name=l95 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 1600 830 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=C0p model=cap_cmim w=3.207e-6 l=3.207e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l97 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1800 830 0 0 {name=l98 sig_type=std_logic lab=s0p}
C {sg13g2_pr/cap_cmim.sym} 2000 800 0 0 {name=C0n model=cap_cmim w=3.207e-6 l=3.207e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=l99 sig_type=std_logic lab=ln}
C {lab_pin.sym} 2000 830 0 0 {name=l100 sig_type=std_logic lab=s0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 800 0 0 {name=Msw0 l=0.13u w=7.34u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=l101 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 2180 800 0 0 {name=l102 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2220 830 0 0 {name=l103 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 2220 800 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=Rb0p w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l105 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 0 1030 0 0 {name=l106 sig_type=std_logic lab=m0}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=Rb0n w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 970 0 0 {name=l107 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 200 1030 0 0 {name=l108 sig_type=std_logic lab=m0}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=Rd0a w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 970 0 0 {name=l109 sig_type=std_logic lab=b0b}
C {lab_pin.sym} 400 1030 0 0 {name=l110 sig_type=std_logic lab=m0}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=Rd0b w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 970 0 0 {name=l111 sig_type=std_logic lab=m0}
C {lab_pin.sym} 600 1030 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=Mi0p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l114 sig_type=std_logic lab=b0}
C {lab_pin.sym} 820 1030 0 0 {name=l115 sig_type=std_logic lab=b0b}
C {lab_pin.sym} 820 1000 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=Mi0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l117 sig_type=std_logic lab=b0b}
C {lab_pin.sym} 980 1000 0 0 {name=l118 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1020 1030 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1000 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=C1p model=cap_cmim w=4.535e-6 l=4.535e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l121 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1200 1030 0 0 {name=l122 sig_type=std_logic lab=s1p}
C {sg13g2_pr/cap_cmim.sym} 1400 1000 0 0 {name=C1n model=cap_cmim w=4.535e-6 l=4.535e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 970 0 0 {name=l123 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1400 1030 0 0 {name=l124 sig_type=std_logic lab=s1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=Msw1 l=0.13u w=14.68u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l125 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1580 1000 0 0 {name=l126 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1620 1030 0 0 {name=l127 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1620 1000 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=Rb1p w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 970 0 0 {name=l129 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1800 1030 0 0 {name=l130 sig_type=std_logic lab=m1}
C {sg13g2_pr/rppd.sym} 2000 1000 0 0 {name=Rb1n w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 970 0 0 {name=l131 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 2000 1030 0 0 {name=l132 sig_type=std_logic lab=m1}
C {sg13g2_pr/rppd.sym} 2200 1000 0 0 {name=Rd1a w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 970 0 0 {name=l133 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 2200 1030 0 0 {name=l134 sig_type=std_logic lab=m1}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=Rd1b w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l135 sig_type=std_logic lab=m1}
C {lab_pin.sym} 0 1230 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=Mi1p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1200 0 0 {name=l138 sig_type=std_logic lab=b1}
C {lab_pin.sym} 220 1230 0 0 {name=l139 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 220 1200 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=Mi1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l141 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 380 1200 0 0 {name=l142 sig_type=std_logic lab=b1}
C {lab_pin.sym} 420 1230 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=C2p model=cap_cmim w=6.413e-6 l=6.413e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l145 sig_type=std_logic lab=lp}
C {lab_pin.sym} 600 1230 0 0 {name=l146 sig_type=std_logic lab=s2p}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=C2n model=cap_cmim w=6.413e-6 l=6.413e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l147 sig_type=std_logic lab=ln}
C {lab_pin.sym} 800 1230 0 0 {name=l148 sig_type=std_logic lab=s2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=Msw2 l=0.13u w=29.36u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l149 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 980 1200 0 0 {name=l150 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1020 1230 0 0 {name=l151 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1020 1200 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=Rb2p w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l153 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 1200 1230 0 0 {name=l154 sig_type=std_logic lab=m2}
C {sg13g2_pr/rppd.sym} 1400 1200 0 0 {name=Rb2n w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1170 0 0 {name=l155 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1400 1230 0 0 {name=l156 sig_type=std_logic lab=m2}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=Rd2a w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l157 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 1600 1230 0 0 {name=l158 sig_type=std_logic lab=m2}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=Rd2b w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1170 0 0 {name=l159 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1800 1230 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=Mi2p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 1200 0 0 {name=l162 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2020 1230 0 0 {name=l163 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 2020 1200 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1200 0 0 {name=Mi2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 0 {name=l165 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 2180 1200 0 0 {name=l166 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2220 1230 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1200 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=C3p model=cap_cmim w=9.070e-6 l=9.070e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l169 sig_type=std_logic lab=lp}
C {lab_pin.sym} 0 1430 0 0 {name=l170 sig_type=std_logic lab=s3p}
C {sg13g2_pr/cap_cmim.sym} 200 1400 0 0 {name=C3n model=cap_cmim w=9.070e-6 l=9.070e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1370 0 0 {name=l171 sig_type=std_logic lab=ln}
C {lab_pin.sym} 200 1430 0 0 {name=l172 sig_type=std_logic lab=s3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=Msw3 l=0.13u w=58.72u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l173 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 380 1400 0 0 {name=l174 sig_type=std_logic lab=b3}
C {lab_pin.sym} 420 1430 0 0 {name=l175 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 420 1400 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 1400 0 0 {name=Rb3p w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1370 0 0 {name=l177 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 600 1430 0 0 {name=l178 sig_type=std_logic lab=m3}
C {sg13g2_pr/rppd.sym} 800 1400 0 0 {name=Rb3n w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1370 0 0 {name=l179 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 800 1430 0 0 {name=l180 sig_type=std_logic lab=m3}
C {sg13g2_pr/rppd.sym} 1000 1400 0 0 {name=Rd3a w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1370 0 0 {name=l181 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 1000 1430 0 0 {name=l182 sig_type=std_logic lab=m3}
C {sg13g2_pr/rppd.sym} 1200 1400 0 0 {name=Rd3b w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1370 0 0 {name=l183 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1200 1430 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=Mi3p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 1400 0 0 {name=l186 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1420 1430 0 0 {name=l187 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 1420 1400 0 0 {name=l188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=Mi3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l189 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 1580 1400 0 0 {name=l190 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1620 1430 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1400 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 1400 0 0 {name=C4p model=cap_cmim w=12.827e-6 l=12.827e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 0 {name=l193 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1800 1430 0 0 {name=l194 sig_type=std_logic lab=s4p}
C {sg13g2_pr/cap_cmim.sym} 2000 1400 0 0 {name=C4n model=cap_cmim w=12.827e-6 l=12.827e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1370 0 0 {name=l195 sig_type=std_logic lab=ln}
C {lab_pin.sym} 2000 1430 0 0 {name=l196 sig_type=std_logic lab=s4n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1400 0 0 {name=Msw4 l=0.13u w=117.44u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 0 {name=l197 sig_type=std_logic lab=s4p}
C {lab_pin.sym} 2180 1400 0 0 {name=l198 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2220 1430 0 0 {name=l199 sig_type=std_logic lab=s4n}
C {lab_pin.sym} 2220 1400 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=Rb4p w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l201 sig_type=std_logic lab=s4p}
C {lab_pin.sym} 0 1630 0 0 {name=l202 sig_type=std_logic lab=m4}
C {sg13g2_pr/rppd.sym} 200 1600 0 0 {name=Rb4n w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1570 0 0 {name=l203 sig_type=std_logic lab=s4n}
C {lab_pin.sym} 200 1630 0 0 {name=l204 sig_type=std_logic lab=m4}
C {sg13g2_pr/rppd.sym} 400 1600 0 0 {name=Rd4a w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1570 0 0 {name=l205 sig_type=std_logic lab=b4b}
C {lab_pin.sym} 400 1630 0 0 {name=l206 sig_type=std_logic lab=m4}
C {sg13g2_pr/rppd.sym} 600 1600 0 0 {name=Rd4b w=0.5e-6 l=95.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1570 0 0 {name=l207 sig_type=std_logic lab=m4}
C {lab_pin.sym} 600 1630 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=Mi4p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1600 0 0 {name=l210 sig_type=std_logic lab=b4}
C {lab_pin.sym} 820 1630 0 0 {name=l211 sig_type=std_logic lab=b4b}
C {lab_pin.sym} 820 1600 0 0 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=Mi4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l213 sig_type=std_logic lab=b4b}
C {lab_pin.sym} 980 1600 0 0 {name=l214 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1020 1630 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1600 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=Cwp model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l217 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1200 1630 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 1600 0 0 {name=Cwn model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 0 {name=l219 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1400 1630 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 1600 0 0 {name=Cwe model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1570 0 0 {name=l221 sig_type=std_logic lab=ce}
C {lab_pin.sym} 1600 1630 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 1600 0 0 {name=Cwgp model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 0 {name=l223 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1800 1630 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 1600 0 0 {name=Cwgn model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1570 0 0 {name=l225 sig_type=std_logic lab=vn}
C {lab_pin.sym} 2000 1630 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2200 1600 0 0 {name=Cwv model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1570 0 0 {name=l227 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2200 1630 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=Cc1 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l_0_1800a sig_type=std_logic lab=ln}
C {lab_pin.sym} 0 1830 0 0 {name=l_0_1800b sig_type=std_logic lab=bq1}
C {sg13g2_pr/cap_cmim.sym} 200 1800 0 0 {name=Cc2 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1770 0 0 {name=l_200_1800a sig_type=std_logic lab=lp}
C {lab_pin.sym} 200 1830 0 0 {name=l_200_1800b sig_type=std_logic lab=bq2}
C {sg13g2_pr/rppd.sym} 400 1800 0 0 {name=Rb1 w=1e-6 l=11.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1770 0 0 {name=l_400_1800a sig_type=std_logic lab=vbb}
C {lab_pin.sym} 400 1830 0 0 {name=l_400_1800b sig_type=std_logic lab=bq1}
C {sg13g2_pr/rppd.sym} 600 1800 0 0 {name=Rb2 w=1e-6 l=11.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1770 0 0 {name=l_600_1800a sig_type=std_logic lab=vbb}
C {lab_pin.sym} 600 1830 0 0 {name=l_600_1800b sig_type=std_logic lab=bq2}
C {sg13g2_pr/rppd.sym} 800 1800 0 0 {name=Rbt w=1e-6 l=11e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1770 0 0 {name=l_800_1800a sig_type=std_logic lab=VCC}
C {lab_pin.sym} 800 1830 0 0 {name=l_800_1800b sig_type=std_logic lab=vbb}
C {sg13g2_pr/rppd.sym} 1000 1800 0 0 {name=Rbb w=1e-6 l=86.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1770 0 0 {name=l_1000_1800a sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1000 1830 0 0 {name=l_1000_1800b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=Cbb model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l_1200_1800a sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1200 1830 0 0 {name=l_1200_1800b sig_type=std_logic lab=vbb}
C {sg13g2_pr/rsil.sym} 1400 1800 0 0 {name=Rrs w=0.5e-6 l=204e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1770 0 0 {name=l_1400_1800a sig_type=std_logic lab=er2}
C {lab_pin.sym} 1400 1830 0 0 {name=l_1400_1800b sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 1800 0 0 {name=Rf w=0.5e-6 l=18e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1770 0 0 {name=l_1600_1800a sig_type=std_logic lab=nf}
C {lab_pin.sym} 1600 1830 0 0 {name=l_1600_1800b sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 1800 0 0 {name=Qf model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 1770 0 0 {name=l_1800_1800c sig_type=std_logic lab=cf}
C {lab_pin.sym} 1780 1800 0 0 {name=l_1800_1800b sig_type=std_logic lab=ib}
C {lab_pin.sym} 1820 1830 0 0 {name=l_1800_1800e sig_type=std_logic lab=nf}
C {lab_pin.sym} 1820 1800 0 0 {name=l_1800_1800s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 2000 0 0 {name=Qt5 model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 20 1970 0 0 {name=l_0_2000c sig_type=std_logic lab=tx}
C {lab_pin.sym} -20 2000 0 0 {name=l_0_2000b sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 2030 0 0 {name=l_0_2000e sig_type=std_logic lab=et5}
C {lab_pin.sym} 20 2000 0 0 {name=l_0_2000s sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 2000 0 0 {name=Rt5 w=2e-6 l=3.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1970 0 0 {name=l_200_2000a sig_type=std_logic lab=et5}
C {lab_pin.sym} 200 2030 0 0 {name=l_200_2000b sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 2000 0 0 {name=Qt6 model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 420 1970 0 0 {name=l_400_2000c sig_type=std_logic lab=tx}
C {lab_pin.sym} 380 2000 0 0 {name=l_400_2000b sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 2030 0 0 {name=l_400_2000e sig_type=std_logic lab=et6}
C {lab_pin.sym} 420 2000 0 0 {name=l_400_2000s sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 2000 0 0 {name=Rt6 w=2e-6 l=3.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1970 0 0 {name=l_600_2000a sig_type=std_logic lab=et6}
C {lab_pin.sym} 600 2030 0 0 {name=l_600_2000b sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 800 2000 0 0 {name=Rcf w=0.5e-6 l=9.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1970 0 0 {name=l_800_2000a sig_type=std_logic lab=VCC}
C {lab_pin.sym} 800 2030 0 0 {name=l_800_2000b sig_type=std_logic lab=cf}
C {sg13g2_pr/rppd.sym} 1000 2000 0 0 {name=Rx w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1970 0 0 {name=l_1000_2000a sig_type=std_logic lab=ib}
C {lab_pin.sym} 1000 2030 0 0 {name=l_1000_2000b sig_type=std_logic lab=cr}
