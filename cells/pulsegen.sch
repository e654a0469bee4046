v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulsegen: from each rising edge of ref_ck, the reset phase rst of the detector's sampling capacitors, then the sampling pulse samp. Port order: VDD VSS ref_ck ib samp rst (ib: 50 uA from the bias cell's ib_pg). CMOS on VDD; every timing is taken from the rising reference edge, so nothing follows the reference's duty cycle.
Reset first, then the sample: rst = NOR(r1, d7) is high from the rising edge until the edge has passed seven stages of the delay chain; samp follows once the edge has passed all eight stages and one of the two edge paths below, 114 / 160 / 83 ps (tt / slow / fast) after the cspd's reset switches have opened. The held sample then stands at the OTA from the end of samp until the next edge's reset: hold share D = 0.80 at tt, 0.71 at slow, 0.86 at fast, the same within 4e-4 at 30, 50 and 70 % duty. The reference-to-sample delay is 1.11 / 1.62 / 0.77 ns. A reset timed late in the period would need a delay of about 2.7 ns held to +-10 %, which a delay line of gates or of RC does not give over the corners (0.8 to 1.2 x for RC, 0.7 to 1.5 x for gates).
Delay chain: inv_2 (r1, the inverted reference), seven inv_1 each loaded with cmim 10 fF (Cc1-Cc7, about 70 ps per stage at tt), inv_2 (d8), inv_8 (x). Gates only, with sharp edges, because the delay before samp is in series with the sampling instant (a slow RC edge would add its threshold noise as jitter).
Window, two edges and one pulse formed at the output: x rises and starts two edge paths of equal structure, A from x (Ma1 3/1.5 um, Ma2 10/5 um, Ma3 32/16 um, P/N: a falls) and B from the ramp node xd (Mb1, Mb2, Mb3 of the same sizes: b rises). The NOR at the output (Mpb then Mpa, 56 um each in series from VDD, gates b and a; Mna 4 um and Mnb 24 um to VSS) drives samp itself: samp rises when a falls and falls when b rises, so no narrow pulse passes through a chain of gates, which at fast and VDD 1.14 V swallowed the former NAND's 52 ps pulse in its three inverters (docs/notes/pulsegen.md). Each path stage drives about three times its own input (fan-out 3), the same in both paths, so that the two paths differ by under 3 ps at every corner; the NOR's series PMOS (about 28 um as one device) gives a 22-44 ps 10-90 % rise into the detector's input; Mna only holds samp low before the window and Mnb ends it.
Ramp: the current source Mcs (16 x 2/0.5 um, 16 x ib, mirrored from the ib diode Mbd 2/0.5 um, filtered by Rf 5 kohm and Cb 216 fF) runs all the time: while x is low the dump Mdump (4 um, gate xa1, the inverse of x one gate later, the size of Msw) carries its current to VDD and holds ns where the switch Msw (4 um) will hold it, and when x rises Msw takes the current from xd (Cd cmim 4 x 4 um, about 25 fF, plus B1's gates and the wiring, about 32 fF in all). No charge is shared from xd onto ns when Msw closes and the mirror does not restart, so the window is the time the steady current 16 x ib takes to bring xd from VDD to B1's threshold, C dV / I, an RC product of the bias cell's resistor and the cmim (ib about 43 / 50 / 57 uA at slow / tt / fast). The former switched current source (no dump) shared a third of xd's charge with ns at once and then ran its mirror in triode, so its ramp spread 2:1 over the corners. Mpu (2 um) recharges xd when x falls; a rises back 73 ps or more before b falls there, so no second pulse forms.
Figures (extracted pulsegen and cspd, benches/pulsegen.sp and benches/cspd.sp in signoff/ebsc_sampler.toml, 2026-12-21): window 67.0 / 86.0 / 52.1 ps at tt / slow / fast at the cspd input (VDD/2 crossings), 50.8-86.0 ps over VDD 1.14-1.26 V and -40 to 105 C at each corner (row sampling_window_supply, 31-94 ps), and 46.7-92.4 ps with ib_pg forced 10 % above or below its operating point at the extreme crossings (a hand run of the bench's circuit); the schematic alone gives 69.1 / 90.0 / 54.0 ps, so the window follows the designed elements, not the wiring. samp peaks at 1.21 / 1.13 / 1.28 V and stays above 0.95 VDD for 25 / 26 / 22 ps. Detector gain 2.51 / 1.62 / 3.23 mV/ps and 1.62-3.23 mV/ps at both supply ends (rows detector_gain_drawn, detector_gain_supply); it is least at fast with VDD 1.14 V and -40 C where the window is shortest (1.95 mV/ps), and there it falls to 1.37 mV/ps with ib_pg 10 % high: the detector's steering at low VDD needs the window's full length (docs/notes/pulsegen.md, signoff/pending).
Why half a VCO period: the window holds about one VCO zero crossing at lock with the tail fully steered, and the gain factor sin(0.5 w_vco T_P) is first-order flat at T_P = T_vco/2 ("Charge-sampling DTC based fractional-N phase-locked loop with background DTC gain calibration", MSc thesis, Delft University of Technology, 2022, section 4.2.1 'Phase Detector Gain', eq. 4.7); the window runs from 0.81 to 1.38 x T_vco/2 over the corners and supplies, where that factor stays at 0.83 or more.
Supply: 0.62 mA from VDD at tt (idd_pg_ua; the steady ramp current 16 x ib is most of it). No wire loads: the cell is drawn (layout/pulsegen.tcl) and its extraction gives the wiring, 181 fF in all (docs/notes/pulsegen.md). MOS junction areas from the kit model (as = ad = 0).} 0 -1500 0 0 0.3 0.3 {}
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
N 1840 -100 1840 0 {lab=x}
N 1840 0 1840 100 {lab=x}
N 1840 -100 1880 -100 {lab=x}
N 1840 100 1880 100 {lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=Mpu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -100 2 1 {name=l3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=Msw l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 100 2 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 0 {name=Mcs l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} 1980 80 0 0 {name=Cd model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
N 1980 0 1980 50 {lab=xd}
N 1920 -250 1920 -130 {lab=VDD}
N 1640 330 1640 450 {lab=VSS}
N 1800 410 1800 450 {lab=VSS}
N 1920 330 1920 450 {lab=VSS}
N 1980 110 1980 450 {lab=VSS}
N 1880 -250 1920 -250 {lab=VDD}
N 1600 450 1640 450 {lab=VSS}
N 1640 450 1800 450 {lab=VSS}
N 1800 450 1920 450 {lab=VSS}
N 1920 450 1980 450 {lab=VSS}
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
C {lab_wire.sym} 1980 0 0 0 {name=l29 sig_type=std_logic lab=xd}
C {lab_wire.sym} 1920 200 0 0 {name=l32 sig_type=std_logic lab=ns}
C {lab_wire.sym} 1800 300 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=Mb1p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -100 2 1 {name=l101 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=Mb1n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 100 2 1 {name=l102 sig_type=std_logic lab=VSS}
N 2060 -100 2060 0 {lab=xd}
N 2060 0 2060 100 {lab=xd}
N 2060 -100 2080 -100 {lab=xd}
N 2060 100 2080 100 {lab=xd}
N 2120 -70 2120 0 {lab=xb1}
N 2120 0 2120 70 {lab=xb1}
N 2120 -250 2120 -130 {lab=VDD}
N 2120 130 2120 450 {lab=VSS}
N 2020 0 2060 0 {lab=xd}
C {lab_wire.sym} 2040 0 0 0 {name=l103 sig_type=std_logic lab=xd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -100 0 0 {name=Mb2p l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -100 2 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 100 0 0 {name=Mb2n l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 100 2 1 {name=l105 sig_type=std_logic lab=VSS}
N 2240 -100 2240 0 {lab=xb1}
N 2240 0 2240 100 {lab=xb1}
N 2240 -100 2260 -100 {lab=xb1}
N 2240 100 2260 100 {lab=xb1}
N 2300 -70 2300 0 {lab=xb2}
N 2300 0 2300 70 {lab=xb2}
N 2300 -250 2300 -130 {lab=VDD}
N 2300 130 2300 450 {lab=VSS}
N 2120 0 2240 0 {lab=xb1}
C {lab_wire.sym} 2180 0 0 0 {name=l106 sig_type=std_logic lab=xb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -100 0 0 {name=Mb3p l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -100 2 1 {name=l107 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 100 0 0 {name=Mb3n l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 100 2 1 {name=l108 sig_type=std_logic lab=VSS}
N 2420 -100 2420 0 {lab=xb2}
N 2420 0 2420 100 {lab=xb2}
N 2420 -100 2440 -100 {lab=xb2}
N 2420 100 2440 100 {lab=xb2}
N 2480 -70 2480 0 {lab=b}
N 2480 0 2480 70 {lab=b}
N 2480 -250 2480 -130 {lab=VDD}
N 2480 130 2480 450 {lab=VSS}
N 2300 0 2420 0 {lab=xb2}
C {lab_wire.sym} 2360 0 0 0 {name=l109 sig_type=std_logic lab=xb2}
N 2480 0 2640 0 {lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -700 0 0 {name=Ma1p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -700 2 1 {name=l110 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -500 0 0 {name=Ma1n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -500 2 1 {name=l111 sig_type=std_logic lab=VSS}
N 2060 -700 2060 -600 {lab=x}
N 2060 -600 2060 -500 {lab=x}
N 2060 -700 2080 -700 {lab=x}
N 2060 -500 2080 -500 {lab=x}
N 2120 -670 2120 -600 {lab=xa1}
N 2120 -600 2120 -530 {lab=xa1}
N 2120 -850 2120 -730 {lab=VDD}
N 2120 -470 2120 -350 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -700 0 0 {name=Ma2p l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -700 2 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -500 0 0 {name=Ma2n l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -500 2 1 {name=l113 sig_type=std_logic lab=VSS}
N 2240 -700 2240 -600 {lab=xa1}
N 2240 -600 2240 -500 {lab=xa1}
N 2240 -700 2260 -700 {lab=xa1}
N 2240 -500 2260 -500 {lab=xa1}
N 2300 -670 2300 -600 {lab=xa2}
N 2300 -600 2300 -530 {lab=xa2}
N 2300 -850 2300 -730 {lab=VDD}
N 2300 -470 2300 -350 {lab=VSS}
N 2120 -600 2240 -600 {lab=xa1}
C {lab_wire.sym} 2180 -600 0 0 {name=l114 sig_type=std_logic lab=xa1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -700 0 0 {name=Ma3p l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -700 2 1 {name=l115 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 -500 0 0 {name=Ma3n l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 -500 2 1 {name=l116 sig_type=std_logic lab=VSS}
N 2420 -700 2420 -600 {lab=xa2}
N 2420 -600 2420 -500 {lab=xa2}
N 2420 -700 2440 -700 {lab=xa2}
N 2420 -500 2440 -500 {lab=xa2}
N 2480 -670 2480 -600 {lab=a}
N 2480 -600 2480 -530 {lab=a}
N 2480 -850 2480 -730 {lab=VDD}
N 2480 -470 2480 -350 {lab=VSS}
N 2300 -600 2420 -600 {lab=xa2}
C {lab_wire.sym} 2360 -600 0 0 {name=l117 sig_type=std_logic lab=xa2}
N 2480 -600 2600 -600 {lab=a}
N 1760 0 1760 -600 {lab=x}
N 1760 -600 2060 -600 {lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -160 0 0 {name=Mpb l=0.13u w=56u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -160 2 1 {name=l118 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -60 0 0 {name=Mpa l=0.13u w=56u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -60 2 1 {name=l119 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=Mnb l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 100 2 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 100 0 0 {name=Mna l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 100 2 1 {name=l121 sig_type=std_logic lab=VSS}
N 2720 -250 2720 -190 {lab=VDD}
N 2720 -130 2720 -90 {lab=np}
N 2720 -30 2720 0 {lab=samp}
N 2720 0 2720 70 {lab=samp}
N 2720 0 2880 0 {lab=samp}
N 2880 0 2880 70 {lab=samp}
N 2880 0 3220 0 {lab=samp}
N 2720 130 2720 450 {lab=VSS}
N 2880 130 2880 450 {lab=VSS}
N 2640 -160 2640 0 {lab=b}
N 2640 0 2640 100 {lab=b}
N 2640 -160 2680 -160 {lab=b}
N 2640 100 2680 100 {lab=b}
N 2600 -600 2600 -60 {lab=a}
N 2600 -60 2680 -60 {lab=a}
N 2800 100 2840 100 {lab=a}
C {lab_pin.sym} 2800 100 0 0 {name=l122 sig_type=std_logic lab=a}
C {lab_wire.sym} 2720 -110 0 0 {name=l123 sig_type=std_logic lab=np}
N 1920 -250 2120 -250 {lab=VDD}
N 2120 -250 2300 -250 {lab=VDD}
N 2300 -250 2480 -250 {lab=VDD}
N 2480 -250 2720 -250 {lab=VDD}
N 1980 450 2120 450 {lab=VSS}
N 2120 450 2300 450 {lab=VSS}
N 2300 450 2480 450 {lab=VSS}
N 2480 450 2720 450 {lab=VSS}
N 2720 450 2880 450 {lab=VSS}
N 2080 -850 2120 -850 {lab=VDD}
N 2120 -850 2300 -850 {lab=VDD}
N 2300 -850 2480 -850 {lab=VDD}
C {lab_pin.sym} 2080 -850 0 0 {name=l124 sig_type=std_logic lab=VDD}
N 2080 -350 2120 -350 {lab=VSS}
N 2120 -350 2300 -350 {lab=VSS}
N 2300 -350 2480 -350 {lab=VSS}
C {lab_pin.sym} 2080 -350 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2560 0 0 0 {name=l190 sig_type=std_logic lab=b}
C {lab_wire.sym} 2540 -600 0 0 {name=l191 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -400 0 0 {name=Mdump l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -400 2 1 {name=l192 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -430 2 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 -370 2 1 {name=l194 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1880 -400 0 0 {name=l195 sig_type=std_logic lab=xa1}
