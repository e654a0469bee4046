v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulsegen: from each rising edge of ref_ck, the reset phase rst of the detector's sampling capacitors, then the sampling pulse samp. Port order: VDD VSS ref_ck ib samp rst (ib: 50 uA from the bias cell's ib_pg). CMOS on VDD; every timing is taken from the rising reference edge, so nothing follows the reference's duty cycle.
Reset first, then the sample: rst = NOR(r1, d7) is high from the rising edge until the edge has passed seven stages of the delay chain (0.51 ns at tt, benches/pulsegen.sp); samp follows once the edge has passed all eight stages and the window's buffers, 131 / 183 / 97 ps (tt / slow / fast; schematic with the Cw_*, 2026-12-19; extracted with Cd 3.2 um 118 / 167 / 87 ps, 2026-12-20) after the cspd's reset switches have opened. The held sample then stands at the OTA from the end of samp until the next edge's reset: hold share D = 0.83 at tt, 0.74 at slow, 0.88 at fast, the same within 3e-4 at 30, 50 and 70 % duty (benches/pulsegen.sp, schematic with the Cw_*; extracted 0.80 / 0.71 / 0.86). The reference-to-sample delay is 1.04 / 1.50 / 0.72 ns (extracted 1.11 / 1.63 / 0.77 ns). A reset timed late in the period would need a delay of about 2.7 ns held to +-10 %, which a delay line of gates or of RC does not give over the corners (0.8 to 1.2 x for RC, 0.7 to 1.5 x for gates).
Delay chain: inv_2 (r1, the inverted reference), seven inv_1 each loaded with cmim 10 fF (Cc1-Cc7, about 70 ps per stage at tt), inv_2 (d8), inv_8 (x). Gates only, with sharp edges, because the delay before samp is in series with the sampling instant (a slow RC edge would add its threshold noise as jitter).
Window: x rises; the starved stage (Mpu 2 um pull-up, switch Msw 4 um, current source Mcs 8 x 2/0.5 um mirrored from the ib diode Mbd 2/0.5 um, filtered by Rf 5 kohm and Cb 216 fF) discharges xd (Cd cmim 3.2 x 3.2 um, about 16 fF, plus the gates and the wiring) with 8 x ib; xd passes inv_2 + inv_4 to xdd, and x passes an equal inv_2 + inv_4 to xe, so that the window is the ramp time plus only the difference of two matched gate pairs. samp = AND(xe, xdd) via the NAND Mnp1/Mnp2, Mnn1/Mnn2 (8 um each) and three inverters (8/4, 12/6, 24/12 um). Cd is sized on the extracted layout, whose wiring the window depends on (the schematic alone, with no wiring, gives 41 / 37 / 33 ps at tt / slow / fast at the detector, benches/cspd.sp in signoff/ebsampleclock.toml, 2026-12-20; simulate this block extracted): 63.7 ps at tt, 80.2 ps at slow, 48.0 ps at fast at the cspd input (VDD/2 crossings, benches/pulsegen.sp on the extracted pulsegen and cspd, 2026-12-20), near half the 8 GHz period (62.5 ps) and inside 31-94 ps; with Cd 3.5 um (about 19 fF) it was 77.7 / 104.4 / 57.1 ps once the Cw_* loads were gone, and at 3.1 um the pulse at slow no longer reached 0.95 VDD (the cliff below, docs/notes/pulsegen.md). Earlier schematic figures (Cd 18.4 fF with the Cw_* loads): 61.6 / 74.6 / 47.3 ps; hand runs at the other temperature extremes gave 80 ps at slow and -40 C and 38 ps at fast and 105 C. The window is steep in Cd near its lower end. The ramp current follows the bias cell (about 43 / 50 / 57 uA at slow / tt / fast) and the cap the cmim corner, so the window tracks an RC product instead of a gate delay (the former single-gate window ran 47-123 ps).
Flat top: the last inverter (24/12 um) drives the cspd's two 25 fF coupling caps and its local inverter (about 20 fF with the wire); samp stays above 0.95 VDD for 29 / 29 / 24 ps (tt / slow / fast) with 27 / 24 ps 10-90 % rise / fall at tt (40 / 35 ps at slow; extracted, Cd 3.2 um, 2026-12-20).
Why half a VCO period: the window holds exactly one VCO zero crossing at lock with the tail fully steered, and the gain factor sin(0.5 w_vco T_P) is first-order flat at T_P = T_vco/2 ("Charge-sampling DTC based fractional-N phase-locked loop with background DTC gain calibration", MSc thesis, Delft University of Technology, 2022, section 4.2.1 'Phase Detector Gain', eq. 4.7).
Supply: 0.22 mA from VDD at tt (idd_pg_ua). No wire loads: the estimated Cw_* (2-3 fF cmim on r1, x, xe, xdd, pn, pb) are removed now that the cell is drawn (layout/pulsegen.tcl); its extraction gives the wiring, 126 fF in all (docs/notes/pulsegen.md). MOS junction areas from the kit model (as = ad = 0).} 0 -1500 0 0 0.3 0.3 {}
C {iopin.sym} 1880 -250 0 0 {name=p0 lab=VDD}
C {iopin.sym} 1600 450 0 0 {name=p1 lab=VSS}
C {ipin.sym} 0 0 0 0 {name=p2 lab=ref_ck}
C {ipin.sym} 1560 200 0 0 {name=p3 lab=ib}
C {opin.sym} 3220 0 0 0 {name=p4 lab=samp}
C {opin.sym} 1600 -160 0 0 {name=p5 lab=rst}
N 0 0 60 0 {lab=ref_ck}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 100 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
N 140 0 180 0 {lab=r1}
N 180 0 240 0 {lab=r1}
N 240 0 300 0 {lab=r1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 340 0 0 0 {name=xc1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/cap_cmim.sym} 420 80 0 0 {name=Cc1 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
N 420 0 420 50 {lab=d1}
N 420 110 420 160 {lab=VSS}
N 380 0 420 0 {lab=d1}
N 420 0 460 0 {lab=d1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 0 0 0 {name=xc2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/cap_cmim.sym} 580 80 0 0 {name=Cc2 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
N 580 0 580 50 {lab=d2}
N 580 110 580 160 {lab=VSS}
N 540 0 580 0 {lab=d2}
N 580 0 620 0 {lab=d2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 660 0 0 0 {name=xc3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/cap_cmim.sym} 740 80 0 0 {name=Cc3 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
N 740 0 740 50 {lab=d3}
N 740 110 740 160 {lab=VSS}
N 700 0 740 0 {lab=d3}
N 740 0 780 0 {lab=d3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 820 0 0 0 {name=xc4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/cap_cmim.sym} 900 80 0 0 {name=Cc4 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
N 900 0 900 50 {lab=d4}
N 900 110 900 160 {lab=VSS}
N 860 0 900 0 {lab=d4}
N 900 0 940 0 {lab=d4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 980 0 0 0 {name=xc5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/cap_cmim.sym} 1060 80 0 0 {name=Cc5 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
N 1060 0 1060 50 {lab=d5}
N 1060 110 1060 160 {lab=VSS}
N 1020 0 1060 0 {lab=d5}
N 1060 0 1100 0 {lab=d5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1140 0 0 0 {name=xc6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/cap_cmim.sym} 1220 80 0 0 {name=Cc6 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
N 1220 0 1220 50 {lab=d6}
N 1220 110 1220 160 {lab=VSS}
N 1180 0 1220 0 {lab=d6}
N 1220 0 1260 0 {lab=d6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 0 0 0 {name=xc7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/cap_cmim.sym} 1380 80 0 0 {name=Cc7 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
N 1380 0 1380 50 {lab=d7}
N 1380 110 1380 160 {lab=VSS}
N 1340 0 1380 0 {lab=d7}
N 1380 0 1400 0 {lab=d7}
N 1400 0 1420 0 {lab=d7}
N 1400 0 1400 -140 {lab=d7}
N 1400 -140 1420 -140 {lab=d7}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1480 -160 0 0 {name=xr VDD=VDD VSS=VSS prefix=sg13g2_}
N 240 0 240 -180 {lab=r1}
N 240 -180 1420 -180 {lab=r1}
N 1540 -160 1600 -160 {lab=rst}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1460 0 0 0 {name=xc8 VDD=VDD VSS=VSS prefix=sg13g2_}
N 1500 0 1580 0 {lab=d8}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1620 0 0 0 {name=xx VDD=VDD VSS=VSS prefix=sg13g2_}
N 1660 0 1700 0 {lab=x}
N 1700 0 1760 0 {lab=x}
N 1760 0 1840 0 {lab=x}
N 160 160 180 160 {lab=VSS}
N 180 160 420 160 {lab=VSS}
N 420 160 580 160 {lab=VSS}
N 580 160 740 160 {lab=VSS}
N 740 160 900 160 {lab=VSS}
N 900 160 1060 160 {lab=VSS}
N 1060 160 1220 160 {lab=VSS}
N 1220 160 1380 160 {lab=VSS}
C {lab_pin.sym} 160 160 0 0 {name=l1 sig_type=std_logic lab=VSS}
N 1760 0 1760 -500 {lab=x}
N 1760 -500 2020 -500 {lab=x}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2060 -500 0 0 {name=xe1 VDD=VDD VSS=VSS prefix=sg13g2_}
N 2100 -500 2160 -500 {lab=xe1}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2200 -500 0 0 {name=xe2 VDD=VDD VSS=VSS prefix=sg13g2_}
N 2240 -500 2280 -500 {lab=xe}
N 2280 -500 2340 -500 {lab=xe}
N 1840 -100 1840 0 {lab=x}
N 1840 0 1840 100 {lab=x}
N 1840 -100 1880 -100 {lab=x}
N 1840 100 1880 100 {lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=Mpu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -100 2 1 {name=l3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=Msw l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 100 2 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 0 {name=Mcs l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 300 2 1 {name=l5 sig_type=std_logic lab=VSS}
N 1920 -70 1920 0 {lab=xd}
N 1920 0 1920 70 {lab=xd}
N 1920 130 1920 270 {lab=ns}
N 1560 200 1640 200 {lab=ib}
N 1640 200 1740 200 {lab=ib}
N 1740 200 1740 220 {lab=ib}
N 1640 200 1640 240 {lab=ib}
N 1640 240 1640 270 {lab=ib}
N 1640 240 1600 240 {lab=ib}
N 1600 240 1600 300 {lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 300 0 0 {name=Mbd l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 300 2 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1740 250 0 0 {name=Rf w=1e-6 l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1740 280 1740 300 {lab=vbn}
N 1740 300 1800 300 {lab=vbn}
N 1800 300 1880 300 {lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 1800 380 0 0 {name=Cb model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
N 1800 300 1800 350 {lab=vbn}
N 1920 0 1980 0 {lab=xd}
N 1980 0 2020 0 {lab=xd}
C {sg13g2_pr/cap_cmim.sym} 1980 80 0 0 {name=Cd model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
N 1980 0 1980 50 {lab=xd}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2060 0 0 0 {name=xt1 VDD=VDD VSS=VSS prefix=sg13g2_}
N 2100 0 2160 0 {lab=xd1}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2200 0 0 0 {name=xt2 VDD=VDD VSS=VSS prefix=sg13g2_}
N 2240 0 2280 0 {lab=xdd}
N 2280 0 2480 0 {lab=xdd}
N 2340 -500 2340 -100 {lab=xe}
N 2340 -100 2380 -100 {lab=xe}
N 2340 -100 2340 60 {lab=xe}
N 2340 60 2520 60 {lab=xe}
N 2480 -100 2480 0 {lab=xdd}
N 2480 0 2480 220 {lab=xdd}
N 2480 -100 2520 -100 {lab=xdd}
N 2480 220 2520 220 {lab=xdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=Mnp1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -100 2 1 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 -100 0 0 {name=Mnp2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 -100 2 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 60 0 0 {name=Mnn1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 60 2 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 220 0 0 {name=Mnn2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 220 2 1 {name=l10 sig_type=std_logic lab=VSS}
N 2420 -70 2420 -30 {lab=pn}
N 2420 -30 2560 -30 {lab=pn}
N 2560 -70 2560 -30 {lab=pn}
N 2560 -30 2560 30 {lab=pn}
N 2560 -30 2620 -30 {lab=pn}
N 2620 -30 2680 -30 {lab=pn}
N 2560 90 2560 190 {lab=nm}
N 2680 -100 2680 -30 {lab=pn}
N 2680 -30 2680 100 {lab=pn}
N 2680 -100 2700 -100 {lab=pn}
N 2680 100 2700 100 {lab=pn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -100 0 0 {name=Map l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 -100 2 1 {name=l11 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 100 0 0 {name=Man l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 100 2 1 {name=l12 sig_type=std_logic lab=VSS}
N 2740 -70 2740 0 {lab=pa}
N 2740 0 2740 70 {lab=pa}
N 2740 0 2860 0 {lab=pa}
N 2860 -100 2860 0 {lab=pa}
N 2860 0 2860 100 {lab=pa}
N 2860 -100 2880 -100 {lab=pa}
N 2860 100 2880 100 {lab=pa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -100 0 0 {name=Mbp l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -100 2 1 {name=l13 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 100 0 0 {name=Mbn l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 100 2 1 {name=l14 sig_type=std_logic lab=VSS}
N 2920 -70 2920 0 {lab=pb}
N 2920 0 2920 70 {lab=pb}
N 2920 0 2980 0 {lab=pb}
N 2980 0 3040 0 {lab=pb}
N 3040 -100 3040 0 {lab=pb}
N 3040 0 3040 100 {lab=pb}
N 3040 -100 3060 -100 {lab=pb}
N 3040 100 3060 100 {lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -100 0 0 {name=Mop l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 -100 2 1 {name=l15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 100 0 0 {name=Mon l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 100 2 1 {name=l16 sig_type=std_logic lab=VSS}
N 3100 -70 3100 0 {lab=samp}
N 3100 0 3100 70 {lab=samp}
N 3100 0 3220 0 {lab=samp}
N 1920 -250 1920 -130 {lab=VDD}
N 2420 -250 2420 -130 {lab=VDD}
N 2560 -250 2560 -130 {lab=VDD}
N 2740 -250 2740 -130 {lab=VDD}
N 2920 -250 2920 -130 {lab=VDD}
N 3100 -250 3100 -130 {lab=VDD}
N 1640 330 1640 450 {lab=VSS}
N 1800 410 1800 450 {lab=VSS}
N 1920 330 1920 450 {lab=VSS}
N 1980 110 1980 450 {lab=VSS}
N 2560 250 2560 450 {lab=VSS}
N 2740 130 2740 450 {lab=VSS}
N 2920 130 2920 450 {lab=VSS}
N 3100 130 3100 450 {lab=VSS}
N 1880 -250 1920 -250 {lab=VDD}
N 1920 -250 2420 -250 {lab=VDD}
N 2420 -250 2560 -250 {lab=VDD}
N 2560 -250 2740 -250 {lab=VDD}
N 2740 -250 2920 -250 {lab=VDD}
N 2920 -250 3100 -250 {lab=VDD}
N 1600 450 1640 450 {lab=VSS}
N 1640 450 1800 450 {lab=VSS}
N 1800 450 1920 450 {lab=VSS}
N 1920 450 1980 450 {lab=VSS}
N 1980 450 2280 450 {lab=VSS}
N 2280 450 2560 450 {lab=VSS}
N 2560 450 2620 450 {lab=VSS}
N 2620 450 2740 450 {lab=VSS}
N 2740 450 2920 450 {lab=VSS}
N 2920 450 2980 450 {lab=VSS}
N 2980 450 3100 450 {lab=VSS}
C {lab_wire.sym} 240 0 0 0 {name=l17 sig_type=std_logic lab=r1}
C {lab_wire.sym} 420 0 0 0 {name=l18 sig_type=std_logic lab=d1}
C {lab_wire.sym} 580 0 0 0 {name=l19 sig_type=std_logic lab=d2}
C {lab_wire.sym} 740 0 0 0 {name=l20 sig_type=std_logic lab=d3}
C {lab_wire.sym} 900 0 0 0 {name=l21 sig_type=std_logic lab=d4}
C {lab_wire.sym} 1060 0 0 0 {name=l22 sig_type=std_logic lab=d5}
C {lab_wire.sym} 1220 0 0 0 {name=l23 sig_type=std_logic lab=d6}
C {lab_wire.sym} 1380 0 0 0 {name=l24 sig_type=std_logic lab=d7}
C {lab_wire.sym} 1540 0 0 0 {name=l25 sig_type=std_logic lab=d8}
C {lab_wire.sym} 1760 0 0 0 {name=l26 sig_type=std_logic lab=x}
C {lab_wire.sym} 2130 -500 0 0 {name=l27 sig_type=std_logic lab=xe1}
C {lab_wire.sym} 2280 -500 0 0 {name=l28 sig_type=std_logic lab=xe}
C {lab_wire.sym} 1980 0 0 0 {name=l29 sig_type=std_logic lab=xd}
C {lab_wire.sym} 2130 0 0 0 {name=l30 sig_type=std_logic lab=xd1}
C {lab_wire.sym} 2280 0 0 0 {name=l31 sig_type=std_logic lab=xdd}
C {lab_wire.sym} 1920 200 0 0 {name=l32 sig_type=std_logic lab=ns}
C {lab_wire.sym} 1800 300 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 2560 140 0 0 {name=l34 sig_type=std_logic lab=nm}
C {lab_wire.sym} 2620 -30 0 0 {name=l35 sig_type=std_logic lab=pn}
C {lab_wire.sym} 2800 0 0 0 {name=l36 sig_type=std_logic lab=pa}
C {lab_wire.sym} 2980 0 0 0 {name=l37 sig_type=std_logic lab=pb}
