v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulsegen: cuts the sampling pulse samp from each rising edge of ref_ck and places the reset phase rst of the detector's sampling capacitors. Port order: VDD VSS ref_ck samp rst. CMOS on VDD.
samp: x (ref_ck through inv_2 and inv_8) and xd (x inverted and delayed by inv_4 loaded with Cd1, cmim 35 fF) drive the NAND Mnp1/Mnp2/Mnn1/Mnn2 (6/8 um); the output inverter Mop/Mon (16/8 um) drives the cspd switches and the wire. samp is about 77 ps wide at VDD/2 at tt with about 1.1 V peak (47 ps at fast, 123 ps at slow: the inverter delay sets it); the cspd's switch conducts over about half a VCO period (62.5 ps at 8 GHz, 64.5 ps at 7.75 GHz).
Why half a VCO period: the detector's gain factor sin(0.5 w_vco T_P) peaks at T_P = T_vco/2 (charge-sampling-fractional-n-pll-thesis, section 4.2.1, eq. 4.7), the linear range is then +-T_vco/4 with no other zero crossing inside the window, and near T/2 the gain is first-order insensitive to the width.
rst: from the falling edge of ref_ck (r1 rising), a chain of four RC stages (Rr1-4 rppd 10 kohm, Cr1-4 cmim 15 fF, each followed by two inv_1, about 0.27 ns each at tt); rst = NOR(s2b, t4) is high from about 2.6 to 3.1 ns after the middle of samp at tt (later and wider at slow), i.e. it starts long after the sample and ends well before the next one. Each RC settles in a half period, so the timing does not depend on history.
Wire loads: Cw_* cmim estimates of 2-3 fF. MOS junction areas from the kit model (as = ad = 0).} -800 -1400 0 0 0.3 0.3 {}
C {iopin.sym} -800 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -800 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -800 80 0 0 {name=p2 lab=ref_ck}
C {opin.sym} -800 120 0 0 {name=p3 lab=samp}
C {opin.sym} -800 160 0 0 {name=p4 lab=rst}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l5 lab=ref_ck}
C {lab_pin.sym} 40 0 0 0 {name=l6 lab=r1}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 400 0 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 0 0 0 {name=l7 lab=r1}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=x}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 800 0 0 0 {name=xd1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 760 0 0 0 {name=l9 lab=x}
C {lab_pin.sym} 840 0 0 0 {name=l10 lab=xd}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Cd1 model=cap_cmim w=4.83u l=4.83u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=xd}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mnp1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l13 lab=pn}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=x}
C {lab_pin.sym} 1620 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=Mnp2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l17 lab=pn}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=xd}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=Mnn1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l21 lab=pn}
C {lab_pin.sym} 2380 0 0 0 {name=l22 lab=x}
C {lab_pin.sym} 2420 30 0 0 {name=l23 lab=nm}
C {lab_pin.sym} 2420 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=Mnn2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l25 lab=nm}
C {lab_pin.sym} 2780 0 0 0 {name=l26 lab=xd}
C {lab_pin.sym} 2820 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mop l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l29 lab=samp}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=pn}
C {lab_pin.sym} 20 270 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Mon l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l33 lab=samp}
C {lab_pin.sym} 380 300 0 0 {name=l34 lab=pn}
C {lab_pin.sym} 420 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=Rr1 w=0.5e-6 l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l37 lab=r1}
C {lab_pin.sym} 800 330 0 0 {name=l38 lab=s1}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=Cr1 model=cap_cmim w=3.16u l=3.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l39 lab=s1}
C {lab_pin.sym} 1200 330 0 0 {name=l40 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 300 0 0 {name=xr1a VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 300 0 0 {name=l41 lab=s1}
C {lab_pin.sym} 1640 300 0 0 {name=l42 lab=s1b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 300 0 0 {name=xr1b VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1960 300 0 0 {name=l43 lab=s1b}
C {lab_pin.sym} 2040 300 0 0 {name=l44 lab=t1}
C {sg13g2_pr/rppd.sym} 2400 300 0 0 {name=Rr2 w=0.5e-6 l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 270 0 0 {name=l45 lab=t1}
C {lab_pin.sym} 2400 330 0 0 {name=l46 lab=s2}
C {sg13g2_pr/cap_cmim.sym} 2800 300 0 0 {name=Cr2 model=cap_cmim w=3.16u l=3.16u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 270 0 0 {name=l47 lab=s2}
C {lab_pin.sym} 2800 330 0 0 {name=l48 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 600 0 0 {name=xr2a VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 600 0 0 {name=l49 lab=s2}
C {lab_pin.sym} 40 600 0 0 {name=l50 lab=s2b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 600 0 0 {name=xr2b VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 600 0 0 {name=l51 lab=s2b}
C {lab_pin.sym} 440 600 0 0 {name=l52 lab=t2}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=Rr3 w=0.5e-6 l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l53 lab=t2}
C {lab_pin.sym} 800 630 0 0 {name=l54 lab=s3}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=Cr3 model=cap_cmim w=3.16u l=3.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l55 lab=s3}
C {lab_pin.sym} 1200 630 0 0 {name=l56 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 600 0 0 {name=xr3a VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 600 0 0 {name=l57 lab=s3}
C {lab_pin.sym} 1640 600 0 0 {name=l58 lab=s3b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 600 0 0 {name=xr3b VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1960 600 0 0 {name=l59 lab=s3b}
C {lab_pin.sym} 2040 600 0 0 {name=l60 lab=t3}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=Rr4 w=0.5e-6 l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l61 lab=t3}
C {lab_pin.sym} 2400 630 0 0 {name=l62 lab=s4}
C {sg13g2_pr/cap_cmim.sym} 2800 600 0 0 {name=Cr4 model=cap_cmim w=3.16u l=3.16u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 0 {name=l63 lab=s4}
C {lab_pin.sym} 2800 630 0 0 {name=l64 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 900 0 0 {name=xr4a VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 900 0 0 {name=l65 lab=s4}
C {lab_pin.sym} 40 900 0 0 {name=l66 lab=s4b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 900 0 0 {name=xr4b VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 900 0 0 {name=l67 lab=s4b}
C {lab_pin.sym} 440 900 0 0 {name=l68 lab=t4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 900 0 0 {name=xr VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 740 880 0 0 {name=l69 lab=s2b}
C {lab_pin.sym} 740 920 0 0 {name=l70 lab=t4}
C {lab_pin.sym} 860 900 0 0 {name=l71 lab=rst}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=Cw_r1 model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l72 lab=r1}
C {lab_pin.sym} 1200 930 0 0 {name=l73 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=Cw_x model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l74 lab=x}
C {lab_pin.sym} 1600 930 0 0 {name=l75 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 900 0 0 {name=Cw_pn model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l76 lab=pn}
C {lab_pin.sym} 2000 930 0 0 {name=l77 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 900 0 0 {name=Cw_xd model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 870 0 0 {name=l78 lab=xd}
C {lab_pin.sym} 2400 930 0 0 {name=l79 lab=VSS}
