v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: differential to single-ended transconductor driving the loop filter node vctrl (current out of the vctrl pin, into the filter, when in_p > in_n). All 23 MOS are hv (no lv MOS, no HBT); 6 kit resistors; 8 wire-load capacitors. The previous cut had 41 MOS.
Topology: rhigh-degenerated hv NMOS pair M1/M2 on a Widlar tail Mt/Rt; hv PMOS diode loads Px1/Px2; output mirrors at 1:4: Po (from x1) pushes into the output node o, Pt (from x2) feeds the cascoded NMOS mirror Mnd/Mndc whose copy Mno/Mnoc pulls from o. PMOS cascodes Pc/Pc2 sit on the fixed gate vcp (Pcb fed by Mcb), NMOS cascodes on the fixed gate vcn (Mcn fed by Rcn).
o is steered by two hv NMOS switches: Son to vctrl (en = 1) or Soff to the dummy node dm (en = 0), which the divider Rd1/Rd2 holds at about 0.65 V. iout = Gm (in_p - in_n).
Reasons (figures from benches/ota.sp, schematic, signoff sim ... ota --corner tt/slow/fast, 2026-12-19, unless named otherwise):
- Enable. The landed cut clamped the pull-down mirror gate nd to VSS while disabled; after enable nd took about 60 ns to return and the ota sourced about 14 uA into vctrl meanwhile (vctrl +0.13 V). Here nothing in the signal path is switched: tail, loads, mirrors and both cascode biases run in both states (icc_off_ua is icc_ua less the 3-5 uA of the level shifter) and only o moves between vctrl and dm. Across the enable edge nd stays within 1 uV (tt deck rerun by hand with nd saved).
- Break-before-make: Ls (1/0.45 um, gate en at VDD level) pulls enbh down hard; the weak Lp (0.3/10 um, gate at VSS, 3 uA) pulls it up. The inverter In (1/0.45) / Ip (0.3/0.45, weak) makes enh. Enabling, enbh falls within 1 ns (Soff opens) before enh rises (Son closes at about 2 ns); disabling, enbh rises in about 10 ns and enh falls when enbh crosses the inverter's low threshold, while Soff is still off. The switches never conduct together, so vctrl is never tied to dm. This shifter has a single DC state for either en (the cross-coupled shifter it replaces had two, one of the DC ambiguities of the closed loop).
- Son, Soff 2/0.45 um, gates at VCC level: Son passes vctrl up to 1.1 V at slow (gm_o11_us within 1 % of mid range). Disabled, Son's gate is at VSS: leakage into vctrl (leak_na) 1.6e-6 / 2.4e-5 / 7.5e-7 nA at tt / slow / fast (limit 1 nA).
- dm: Rd1/Rd2 rppd 0.5/185 and 0.5/65 um (about 96 and 34 kohm, 19 uA): 25 kohm Thevenin, so even the full output current (13 uA) moves dm by 0.33 V at most and the cascodes stay saturated while disabled; dm sits within 0.1 V of the lock range's middle, so the charge of o (about 25 fF) moved on each edge is under 12 fC (0.4 mV on C1).
- Input pair 80/0.5 um, 16 fingers: near weak inversion at 26 uA a side (input capacitance cin_ff 115-123 fF under differential drive, which adds to the cspd's hold capacitance). Degeneration Rs1/Rs2 rhigh 2/0.7 um (about 0.8 kohm). The current limit (k x tail = 13 uA) and Gm = 100 uS fix the input full scale at about 130 mV, so Rs can only be about half of 1/Gm1: the other half is 1/gm = nUt/I, which moves with temperature and with ib.
- Tail: Widlar mirror Mb (4/1 um x 40, weak inversion at 50 uA; ib pin at 0.66 V) to Mt (4/1 um x 320) with Rt (rhigh 1/0.8 um): about 52 uA, rising with temperature, so the pair's 1/gm spread is partly cancelled. With a plain 5:7 mirror and rppd degeneration the bench gave 77.5 / 98.9 / 123.5 uS (slow / tt / fast); now 89.2 / 100.9 / 119.6 uS. rhigh (bench corners +3 / -11 %) in place of rppd (+10 / -10 %) for Rs and Rt lifts the slow corner. L = 1 um on Mb/Mt holds Gm within 2 % over the 1.4-2.1 V input common mode.
- Loads Px1/Px2 2/0.5 um x 20, output devices Po/Pt 2/0.5 um x 5 (ratio 1/4), cascodes Pc/Pc2 the same: short L keeps the x poles fast (0.7 deg of lag at 4 MHz, AC of the internal nodes, hand run); equal cascoded VSD keeps the ratio (iout0_na about 10 nA, 0.1 mV of input offset).
- NMOS mirror Mnd/Mndc/Mno/Mnoc 6/1 um with the cascode gate on the fixed vcn: Mcn 1/1 um fed by Rcn (rhigh 0.5/55 um, about 165 kohm, 9 uA) sets the bottom devices at VDS = 0.17 V. A resistor-biased cascode gate in the diode loop with 8/2 um devices put a pole at 34 MHz (4.7 deg at 4 MHz); the fixed vcn and 6/1 um give phase_4mhz_deg 2.0 / 2.3 / 1.8 (fp_mhz 115 / 101 / 130).
- Pcb 4/2 um on Mcb (4/1 um x 8, 10 uA): vcp about 1.23 V at tt, Po/Pt at VSD about 0.4 V; Pc stays saturated with vctrl up to 1.1 V.
- Output resistance: the PMOS side is about 0.3 Gohm; the NMOS cascode sets rout_mohm 14.6 / 12.1 / 13.3 at 0.6 V and 22 / 21 / 19 at 1.0 V, 10 Mohm or more only from 0.47-0.55 V up (vout_10mohm_v); 0.12-0.28 Mohm at 0.2 V, where the hv cascode is out of saturation (open, docs/notes/ota.md). Gm at vctrl = 0.15 V is 12-17 % below mid range (gm_o015_us), within 1 % at 1.1 V.
Figures, tt / slow / fast: gm_us 100.9 / 89.2 / 119.6 (gm_cm14_us 99.6 / 88.0 / 118.2, gm_cm21_us 101.7 / 89.8 / 120.5); lin60_err_pct 4.3 / 3.2 / 5.6; ilim_p_ua 13.0 / 13.8 / 13.0; phase_4mhz_deg 2.0 / 2.3 / 1.8; fp45_mhz 98 / 86 / 110; rout_mohm 14.6 / 12.1 / 13.3; step_on_mv 0.28 / 0.25 / 0.35 (peak 2.1 / 1.4 / 2.9); step_off_mv -0.20 / -0.17 / -0.25 (peak 1.9 / 1.4 / 2.7); leak_na under 3e-5; icc_ua 107 / 105 / 115 from VCC (below the 0.3-0.5 mA allowed), icc_off_ua 103 / 102 / 110.
DC: the cell alone (ideal 50 uA into ib, inputs at 1.75 V, vctrl held at 0.6 V) finds its operating point with the default op at tt, slow and fast, en = 0 and en = 1 (ngspice went through its dynamic gmin stepping); every node is driven in both states.
Wire loads: cap_cmim 2.5x2.5 um (about 10 fF) on x1, x2, tl, nd, vcn, o, enh, enbh (estimate). Junction areas: no as/ad given, so the kit MOS subcircuit computes them from w and ng (pre-layout).} -400 -1300 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VCC}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=in_p}
C {ipin.sym} -400 160 0 0 {name=p5 lab=in_n}
C {ipin.sym} -400 200 0 0 {name=p6 lab=en}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ib}
C {opin.sym} -400 280 0 0 {name=p8 lab=vctrl}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=Mb l=1u w=4u ng=1 m=40 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=p9 lab=ib}
C {lab_pin.sym} -20 520 0 0 {name=p10 lab=ib}
C {lab_pin.sym} 20 550 0 0 {name=p11 lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 520 0 0 {name=Mt l=1u w=4u ng=1 m=320 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=p13 lab=tl}
C {lab_pin.sym} 300 520 0 0 {name=p14 lab=ib}
C {lab_pin.sym} 340 550 0 0 {name=p15 lab=ts}
C {lab_pin.sym} 340 520 0 0 {name=p16 lab=VSS}
C {sg13g2_pr/rhigh.sym} 640 520 0 0 {name=Rt w=1e-6 l=0.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 490 0 0 {name=p17 lab=ts}
C {lab_pin.sym} 640 550 0 0 {name=p18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 520 0 0 {name=Mcb l=1u w=4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=p19 lab=vcp}
C {lab_pin.sym} 940 520 0 0 {name=p20 lab=ib}
C {lab_pin.sym} 980 550 0 0 {name=p21 lab=VSS}
C {lab_pin.sym} 980 520 0 0 {name=p22 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 520 0 0 {name=Pcb l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 550 0 0 {name=p23 lab=vcp}
C {lab_pin.sym} 1260 520 0 0 {name=p24 lab=vcp}
C {lab_pin.sym} 1300 490 0 0 {name=p25 lab=VCC}
C {lab_pin.sym} 1300 520 0 0 {name=p26 lab=VCC}
C {sg13g2_pr/rhigh.sym} 1600 520 0 0 {name=Rcn w=0.5e-6 l=55e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 490 0 0 {name=p27 lab=VCC}
C {lab_pin.sym} 1600 550 0 0 {name=p28 lab=vcn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 520 0 0 {name=Mcn l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 0 {name=p29 lab=vcn}
C {lab_pin.sym} 1900 520 0 0 {name=p30 lab=vcn}
C {lab_pin.sym} 1940 550 0 0 {name=p31 lab=VSS}
C {lab_pin.sym} 1940 520 0 0 {name=p32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=M1 l=0.5u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=p33 lab=x1}
C {lab_pin.sym} -20 780 0 0 {name=p34 lab=in_p}
C {lab_pin.sym} 20 810 0 0 {name=p35 lab=s1}
C {lab_pin.sym} 20 780 0 0 {name=p36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 780 0 0 {name=M2 l=0.5u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=p37 lab=x2}
C {lab_pin.sym} 300 780 0 0 {name=p38 lab=in_n}
C {lab_pin.sym} 340 810 0 0 {name=p39 lab=s2}
C {lab_pin.sym} 340 780 0 0 {name=p40 lab=VSS}
C {sg13g2_pr/rhigh.sym} 640 780 0 0 {name=Rs1 w=2e-6 l=0.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 750 0 0 {name=p41 lab=s1}
C {lab_pin.sym} 640 810 0 0 {name=p42 lab=tl}
C {sg13g2_pr/rhigh.sym} 960 780 0 0 {name=Rs2 w=2e-6 l=0.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 750 0 0 {name=p43 lab=s2}
C {lab_pin.sym} 960 810 0 0 {name=p44 lab=tl}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 780 0 0 {name=Px1 l=0.5u w=2u ng=1 m=20 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 810 0 0 {name=p45 lab=x1}
C {lab_pin.sym} 1260 780 0 0 {name=p46 lab=x1}
C {lab_pin.sym} 1300 750 0 0 {name=p47 lab=VCC}
C {lab_pin.sym} 1300 780 0 0 {name=p48 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 780 0 0 {name=Px2 l=0.5u w=2u ng=1 m=20 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 810 0 0 {name=p49 lab=x2}
C {lab_pin.sym} 1580 780 0 0 {name=p50 lab=x2}
C {lab_pin.sym} 1620 750 0 0 {name=p51 lab=VCC}
C {lab_pin.sym} 1620 780 0 0 {name=p52 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=Po l=0.5u w=2u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=p53 lab=po}
C {lab_pin.sym} -20 1040 0 0 {name=p54 lab=x1}
C {lab_pin.sym} 20 1010 0 0 {name=p55 lab=VCC}
C {lab_pin.sym} 20 1040 0 0 {name=p56 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1040 0 0 {name=Pc l=0.5u w=2u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1070 0 0 {name=p57 lab=o}
C {lab_pin.sym} 300 1040 0 0 {name=p58 lab=vcp}
C {lab_pin.sym} 340 1010 0 0 {name=p59 lab=po}
C {lab_pin.sym} 340 1040 0 0 {name=p60 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1040 0 0 {name=Pt l=0.5u w=2u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 0 {name=p61 lab=pt}
C {lab_pin.sym} 620 1040 0 0 {name=p62 lab=x2}
C {lab_pin.sym} 660 1010 0 0 {name=p63 lab=VCC}
C {lab_pin.sym} 660 1040 0 0 {name=p64 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1040 0 0 {name=Pc2 l=0.5u w=2u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1070 0 0 {name=p65 lab=nd}
C {lab_pin.sym} 940 1040 0 0 {name=p66 lab=vcp}
C {lab_pin.sym} 980 1010 0 0 {name=p67 lab=pt}
C {lab_pin.sym} 980 1040 0 0 {name=p68 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=Mndc l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=p69 lab=nd}
C {lab_pin.sym} -20 1300 0 0 {name=p70 lab=vcn}
C {lab_pin.sym} 20 1330 0 0 {name=p71 lab=nds}
C {lab_pin.sym} 20 1300 0 0 {name=p72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1300 0 0 {name=Mnd l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 0 {name=p73 lab=nds}
C {lab_pin.sym} 300 1300 0 0 {name=p74 lab=nd}
C {lab_pin.sym} 340 1330 0 0 {name=p75 lab=VSS}
C {lab_pin.sym} 340 1300 0 0 {name=p76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1300 0 0 {name=Mnoc l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 0 {name=p77 lab=o}
C {lab_pin.sym} 620 1300 0 0 {name=p78 lab=vcn}
C {lab_pin.sym} 660 1330 0 0 {name=p79 lab=nos}
C {lab_pin.sym} 660 1300 0 0 {name=p80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1300 0 0 {name=Mno l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 0 {name=p81 lab=nos}
C {lab_pin.sym} 940 1300 0 0 {name=p82 lab=nd}
C {lab_pin.sym} 980 1330 0 0 {name=p83 lab=VSS}
C {lab_pin.sym} 980 1300 0 0 {name=p84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=Son l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=p85 lab=o}
C {lab_pin.sym} -20 1560 0 0 {name=p86 lab=enh}
C {lab_pin.sym} 20 1590 0 0 {name=p87 lab=vctrl}
C {lab_pin.sym} 20 1560 0 0 {name=p88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1560 0 0 {name=Soff l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 0 {name=p89 lab=o}
C {lab_pin.sym} 300 1560 0 0 {name=p90 lab=enbh}
C {lab_pin.sym} 340 1590 0 0 {name=p91 lab=dm}
C {lab_pin.sym} 340 1560 0 0 {name=p92 lab=VSS}
C {sg13g2_pr/rppd.sym} 640 1560 0 0 {name=Rd1 w=0.5e-6 l=185e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1530 0 0 {name=p93 lab=VCC}
C {lab_pin.sym} 640 1590 0 0 {name=p94 lab=dm}
C {sg13g2_pr/rppd.sym} 960 1560 0 0 {name=Rd2 w=0.5e-6 l=65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1530 0 0 {name=p95 lab=dm}
C {lab_pin.sym} 960 1590 0 0 {name=p96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1560 0 0 {name=Ls l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 0 {name=p97 lab=enbh}
C {lab_pin.sym} 1260 1560 0 0 {name=p98 lab=en}
C {lab_pin.sym} 1300 1590 0 0 {name=p99 lab=VSS}
C {lab_pin.sym} 1300 1560 0 0 {name=p100 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1560 0 0 {name=Lp l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1590 0 0 {name=p101 lab=enbh}
C {lab_pin.sym} 1580 1560 0 0 {name=p102 lab=VSS}
C {lab_pin.sym} 1620 1530 0 0 {name=p103 lab=VCC}
C {lab_pin.sym} 1620 1560 0 0 {name=p104 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1560 0 0 {name=In l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1530 0 0 {name=p105 lab=enh}
C {lab_pin.sym} 1900 1560 0 0 {name=p106 lab=enbh}
C {lab_pin.sym} 1940 1590 0 0 {name=p107 lab=VSS}
C {lab_pin.sym} 1940 1560 0 0 {name=p108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1560 0 0 {name=Ip l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1590 0 0 {name=p109 lab=enh}
C {lab_pin.sym} 2220 1560 0 0 {name=p110 lab=enbh}
C {lab_pin.sym} 2260 1530 0 0 {name=p111 lab=VCC}
C {lab_pin.sym} 2260 1560 0 0 {name=p112 lab=VCC}
C {sg13g2_pr/cap_cmim.sym} 0 1820 0 0 {name=Cw_x1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=p113 lab=x1}
C {lab_pin.sym} 0 1850 0 0 {name=p114 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 1820 0 0 {name=Cw_x2 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1790 0 0 {name=p115 lab=x2}
C {lab_pin.sym} 320 1850 0 0 {name=p116 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 1820 0 0 {name=Cw_tl model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1790 0 0 {name=p117 lab=tl}
C {lab_pin.sym} 640 1850 0 0 {name=p118 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 1820 0 0 {name=Cw_nd model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1790 0 0 {name=p119 lab=nd}
C {lab_pin.sym} 960 1850 0 0 {name=p120 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 1820 0 0 {name=Cw_vcn model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 0 {name=p121 lab=vcn}
C {lab_pin.sym} 1280 1850 0 0 {name=p122 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 1820 0 0 {name=Cw_o model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1790 0 0 {name=p123 lab=o}
C {lab_pin.sym} 1600 1850 0 0 {name=p124 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1920 1820 0 0 {name=Cw_enh model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1790 0 0 {name=p125 lab=enh}
C {lab_pin.sym} 1920 1850 0 0 {name=p126 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2240 1820 0 0 {name=Cw_enbh model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1790 0 0 {name=p127 lab=enbh}
C {lab_pin.sym} 2240 1850 0 0 {name=p128 lab=VSS}
