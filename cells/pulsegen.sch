v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulsegen: from each rising edge of ref_ck, the reset phase rst of the detector's sampling capacitors, then the sampling pulse samp. Port order: VDD VSS ref_ck ib samp rst (ib: 50 uA from the bias cell's ib_pg). CMOS on VDD; every timing is taken from the rising reference edge, so nothing follows the reference's duty cycle.
Reset first, then the sample: rst = NOR(r1, d7) is high from the rising edge until the edge has passed seven stages of the delay chain (0.51 ns at tt, benches/pulsegen.sp); samp follows once the edge has passed all eight stages and the window's buffers, 131 / 183 / 97 ps (tt / slow / fast) after the cspd's reset switches have opened. The held sample then stands at the OTA from the end of samp until the next edge's reset: hold share D = 0.83 at tt, 0.74 at slow, 0.88 at fast, the same within 3e-4 at 30, 50 and 70 % duty (benches/pulsegen.sp). The reference-to-sample delay is 1.04 / 1.50 / 0.72 ns. A reset timed late in the period would need a delay of about 2.7 ns held to +-10 %, which a delay line of gates or of RC does not give over the corners (0.8 to 1.2 x for RC, 0.7 to 1.5 x for gates).
Delay chain: inv_2 (r1, the inverted reference), seven inv_1 each loaded with cmim 10 fF (Cc1-Cc7, about 70 ps per stage at tt), inv_2 (d8), inv_8 (x). Gates only, with sharp edges, because the delay before samp is in series with the sampling instant (a slow RC edge would add its threshold noise as jitter).
Window: x rises; the starved stage (Mpu 2 um pull-up, switch Msw 4 um, current source Mcs 8 x 2/0.5 um mirrored from the ib diode Mbd 2/0.5 um, filtered by Rf 5 kohm and Cb 216 fF) discharges xd (Cd cmim 18 fF plus the gates) with 8 x ib; xd passes inv_2 + inv_4 to xdd, and x passes an equal inv_2 + inv_4 to xe, so that the window is the ramp time plus only the difference of two matched gate pairs. samp = AND(xe, xdd) via the NAND Mnp1/Mnp2, Mnn1/Mnn2 (8 um each) and three inverters (8/4, 12/6, 24/12 um): 61.6 ps at tt, 74.6 ps at slow, 47.3 ps at fast at the cspd input (VDD/2 crossings, benches/pulsegen.sp, 2026-12-19), near half the 8 GHz period (62.5 ps) and inside 31-94 ps; hand runs at the other temperature extremes gave 80 ps at slow and -40 C and 38 ps at fast and 105 C. The window is steep in Cd below about 16 fF (docs/notes/pulsegen.md). The ramp current follows the bias cell (about 43 / 50 / 57 uA at slow / tt / fast) and the cap the cmim corner, so the window tracks an RC product instead of a gate delay (the former single-gate window ran 47-123 ps).
Flat top: the last inverter (24/12 um) drives the cspd's two 25 fF coupling caps and its local inverter (about 20 fF with the wire); samp stays above 0.95 VDD for 29 / 25 / 24 ps (tt / slow / fast) with 26 / 23 ps 10-90 % rise / fall at tt (39 / 33 ps at slow).
Why half a VCO period: the window holds exactly one VCO zero crossing at lock with the tail fully steered, and the gain factor sin(0.5 w_vco T_P) is first-order flat at T_P = T_vco/2 (charge-sampling-fractional-n-pll-thesis, section 4.2.1, eq. 4.7).
Supply: 0.22 mA from VDD at tt (idd_pg_ua). Wire loads: Cw_* cmim estimates of 2-3 fF on r1, x, xe, xdd, pn, pb. MOS junction areas from the kit model (as = ad = 0).} -800 -1600 0 0 0.3 0.3 {}
C {iopin.sym} -800 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -800 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -800 80 0 0 {name=p2 lab=ref_ck}
C {ipin.sym} -800 120 0 0 {name=p3 lab=ib}
C {opin.sym} -800 160 0 0 {name=p4 lab=samp}
C {opin.sym} -800 200 0 0 {name=p5 lab=rst}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=ref_ck}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=r1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 0 0 0 {name=xc1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 0 0 0 {name=l3 lab=r1}
C {lab_pin.sym} 440 0 0 0 {name=l4 lab=d1}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=Cc1 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=d1}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 0 0 0 {name=xc2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1160 0 0 0 {name=l7 lab=d1}
C {lab_pin.sym} 1240 0 0 0 {name=l8 lab=d2}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=Cc2 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=d2}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 0 0 0 {name=xc3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1960 0 0 0 {name=l11 lab=d2}
C {lab_pin.sym} 2040 0 0 0 {name=l12 lab=d3}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=Cc3 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l13 lab=d3}
C {lab_pin.sym} 2400 30 0 0 {name=l14 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2800 0 0 0 {name=xc4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2760 0 0 0 {name=l15 lab=d3}
C {lab_pin.sym} 2840 0 0 0 {name=l16 lab=d4}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=Cc4 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=d4}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 300 0 0 {name=xc5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 300 0 0 {name=l19 lab=d4}
C {lab_pin.sym} 440 300 0 0 {name=l20 lab=d5}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=Cc5 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l21 lab=d5}
C {lab_pin.sym} 800 330 0 0 {name=l22 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 300 0 0 {name=xc6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1160 300 0 0 {name=l23 lab=d5}
C {lab_pin.sym} 1240 300 0 0 {name=l24 lab=d6}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=Cc6 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l25 lab=d6}
C {lab_pin.sym} 1600 330 0 0 {name=l26 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 300 0 0 {name=xc7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1960 300 0 0 {name=l27 lab=d6}
C {lab_pin.sym} 2040 300 0 0 {name=l28 lab=d7}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=Cc7 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l29 lab=d7}
C {lab_pin.sym} 2400 330 0 0 {name=l30 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2800 300 0 0 {name=xc8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2760 300 0 0 {name=l31 lab=d7}
C {lab_pin.sym} 2840 300 0 0 {name=l32 lab=d8}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 0 600 0 0 {name=xr VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 580 0 0 {name=l33 lab=r1}
C {lab_pin.sym} -60 620 0 0 {name=l34 lab=d7}
C {lab_pin.sym} 60 600 0 0 {name=l35 lab=rst}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 400 600 0 0 {name=xx VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 600 0 0 {name=l36 lab=d8}
C {lab_pin.sym} 440 600 0 0 {name=l37 lab=x}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=Rf w=1e-6 l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 800 630 0 0 {name=l39 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Mbd l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l40 lab=ib}
C {lab_pin.sym} 1180 600 0 0 {name=l41 lab=ib}
C {lab_pin.sym} 1220 630 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l43 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=Cb model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 1600 630 0 0 {name=l45 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=Mpu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l46 lab=xd}
C {lab_pin.sym} 1980 600 0 0 {name=l47 lab=x}
C {lab_pin.sym} 2020 570 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 2020 600 0 0 {name=l49 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=Msw l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l50 lab=xd}
C {lab_pin.sym} 2380 600 0 0 {name=l51 lab=x}
C {lab_pin.sym} 2420 630 0 0 {name=l52 lab=ns}
C {lab_pin.sym} 2420 600 0 0 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=Mcs l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l54 lab=ns}
C {lab_pin.sym} 2780 600 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} 2820 630 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 2820 600 0 0 {name=l57 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=Cd model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l58 lab=xd}
C {lab_pin.sym} 0 930 0 0 {name=l59 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 900 0 0 {name=xt1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 900 0 0 {name=l60 lab=xd}
C {lab_pin.sym} 440 900 0 0 {name=l61 lab=xd1}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 800 900 0 0 {name=xt2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 760 900 0 0 {name=l62 lab=xd1}
C {lab_pin.sym} 840 900 0 0 {name=l63 lab=xdd}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 900 0 0 {name=xe1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1160 900 0 0 {name=l64 lab=x}
C {lab_pin.sym} 1240 900 0 0 {name=l65 lab=xe1}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1600 900 0 0 {name=xe2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 900 0 0 {name=l66 lab=xe1}
C {lab_pin.sym} 1640 900 0 0 {name=l67 lab=xe}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=Mnp1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l68 lab=pn}
C {lab_pin.sym} 1980 900 0 0 {name=l69 lab=xe}
C {lab_pin.sym} 2020 870 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 2020 900 0 0 {name=l71 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=Mnp2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l72 lab=pn}
C {lab_pin.sym} 2380 900 0 0 {name=l73 lab=xdd}
C {lab_pin.sym} 2420 870 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 2420 900 0 0 {name=l75 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=Mnn1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l76 lab=pn}
C {lab_pin.sym} 2780 900 0 0 {name=l77 lab=xe}
C {lab_pin.sym} 2820 930 0 0 {name=l78 lab=nm}
C {lab_pin.sym} 2820 900 0 0 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mnn2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l80 lab=nm}
C {lab_pin.sym} -20 1200 0 0 {name=l81 lab=xdd}
C {lab_pin.sym} 20 1230 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l83 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=Map l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l84 lab=pa}
C {lab_pin.sym} 380 1200 0 0 {name=l85 lab=pn}
C {lab_pin.sym} 420 1170 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 420 1200 0 0 {name=l87 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=Man l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l88 lab=pa}
C {lab_pin.sym} 780 1200 0 0 {name=l89 lab=pn}
C {lab_pin.sym} 820 1230 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l91 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=Mbp l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l92 lab=pb}
C {lab_pin.sym} 1180 1200 0 0 {name=l93 lab=pa}
C {lab_pin.sym} 1220 1170 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1220 1200 0 0 {name=l95 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=Mbn l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l96 lab=pb}
C {lab_pin.sym} 1580 1200 0 0 {name=l97 lab=pa}
C {lab_pin.sym} 1620 1230 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1620 1200 0 0 {name=l99 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=Mop l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 0 {name=l100 lab=samp}
C {lab_pin.sym} 1980 1200 0 0 {name=l101 lab=pb}
C {lab_pin.sym} 2020 1170 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 2020 1200 0 0 {name=l103 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=Mon l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l104 lab=samp}
C {lab_pin.sym} 2380 1200 0 0 {name=l105 lab=pb}
C {lab_pin.sym} 2420 1230 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 2420 1200 0 0 {name=l107 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 1200 0 0 {name=Cw_r1 model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1170 0 0 {name=l108 lab=r1}
C {lab_pin.sym} 2800 1230 0 0 {name=l109 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=Cw_x model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l110 lab=x}
C {lab_pin.sym} 0 1530 0 0 {name=l111 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=Cw_xe model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l112 lab=xe}
C {lab_pin.sym} 400 1530 0 0 {name=l113 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=Cw_xdd model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l114 lab=xdd}
C {lab_pin.sym} 800 1530 0 0 {name=l115 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=Cw_pn model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l116 lab=pn}
C {lab_pin.sym} 1200 1530 0 0 {name=l117 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 1500 0 0 {name=Cw_pb model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1470 0 0 {name=l118 lab=pb}
C {lab_pin.sym} 1600 1530 0 0 {name=l119 lab=VSS}
