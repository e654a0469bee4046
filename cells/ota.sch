v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: differential to single-ended transconductor driving the loop filter node vctrl (current out of the vctrl pin, into the filter, when in_p > in_n). All 28 MOS are hv (no lv MOS, no HBT); 4 kit resistors; 8 wire-load capacitors. The previous cut had 41 MOS.
Topology: rhigh-degenerated hv NMOS pair M1/M2 on a Widlar tail Mt/Rt; hv PMOS diode loads Px1/Px2; output mirrors at 1:4: Po (from x1) pushes into the output node o, Pt (from x2) feeds the cascoded NMOS mirror Mnd/Mndc whose copy Mno/Mnoc pulls from o. PMOS cascodes Pc/Pc2 sit on the fixed gate vcp (Pcb fed by Mcb), NMOS cascodes on the fixed gate vcn (Mcn fed by Rcn).
o is steered by two hv NMOS switches: Son to vctrl (en = 1) or Soff to the dummy node dm (en = 0), which the unity-gain buffer Pbt/Pb1/Pb2/Nb1/Nb2 holds at vctrl's own voltage (within 7 mV, hand op runs). iout = Gm (in_p - in_n).
Reasons (figures from benches/ota.sp, schematic, signoff sim ... ota --corner tt/slow/fast, 2026-12-19, unless named otherwise):
- Enable. The landed cut clamped the pull-down mirror gate nd to VSS while disabled; after enable nd took about 60 ns to return and the ota sourced about 14 uA into vctrl meanwhile (vctrl +0.13 V). Here nothing in the signal path is switched: tail, loads, mirrors and both cascode biases run in both states (icc_off_ua is within 3 uA of icc_ua: the level shifter's current) and only o moves between vctrl and dm. Across the enable edge nd stays within 1 uV (tt deck rerun by hand with nd saved).
- Break-before-make: Ls (1/0.45 um, gate en at VDD level) pulls enbh down hard; the weak Lp (0.3/10 um, gate at VSS, 3 uA) pulls it up. The inverter In (1/0.45 um) / Ip (0.3/3 um) makes enh. Enabling, enbh falls first (Soff opens) and enh rises after it through Ip; disabling, enbh rises through Lp and enh falls when enbh crosses the inverter's low threshold, while Soff is still off. en to enh crossing 1.2 V: 4.2 / 7.1 / 2.5 ns rising, 12.1 / 19.4 / 7.5 ns falling (tt / slow / fast, benches/ota.sp t_on_ns, t_off_ns, 2026-12-19, schematic); vctrl steps by 0.22-0.23 mV on enable and -0.16 to -0.24 mV on disable, peaks 0.7-2.3 mV on C2 (step_*_mv). Ip was 0.3/25 um, which delayed Son by about 27 ns after en in the closed loop (the loop's phase did not move for the first 27 ns after ota_en, tt run of 2026-12-19, docs/notes/ota.md). The switches never conduct together, so vctrl is never tied to dm. This shifter has a single DC state for either en (the cross-coupled shifter it replaces had two, one of the DC ambiguities of the closed loop).
- Son, Soff 2/0.45 um, gates at VCC level: Son passes vctrl up to 1.1 V at slow (gm_o11_us within 1 % of mid range). Disabled, Son's gate is at VSS: leakage into vctrl (leak_na) at most 7.3e-5 nA over tt / slow / fast (limit 1 nA).
- dm buffer: a PMOS-input 5-transistor amplifier in unity gain, input Pb1 (4/1 um x 2) on vctrl, Pb2 on dm, mirror Nb1/Nb2 (2/1 um), tail Pbt (4/2 um x 2 on vcp, 20 uA). dm follows vctrl over the control range, so o does not move when Son closes and no charge of o reaches vctrl. Its tail covers the full output current (13 uA) that the disabled ota may dump into dm with its input saturated. A fixed dm (rppd divider at 0.65 V) put the charge of o (about 45 fF x 0.42 V) on C2: spikes of 8.5 mV (slow) at vctrl = 0.2 V with a fast Son, 5.0 / 6.6 mV (slow / fast) with the slow enh (docs/notes/ota.md). The buffer's input gate current is inside leak_na.
- Input pair 80/0.5 um, 16 fingers: near weak inversion at 26 uA a side (input capacitance cin_ff 115-123 fF under differential drive, which adds to the cspd's hold capacitance). Degeneration Rs1/Rs2 rhigh 2/0.7 um (about 0.8 kohm). The current limit (k x tail = 13 uA) and Gm = 100 uS fix the input full scale at about 130 mV, so Rs can only be about half of 1/Gm1: the other half is 1/gm = nUt/I, which moves with temperature and with ib.
- Tail: Widlar mirror Mb (4/1 um x 40, weak inversion at 50 uA; ib pin at 0.66 V) to Mt (4/1 um x 320) with Rt (rhigh 1/0.8 um): about 52 uA, rising with temperature, so the pair's 1/gm spread is partly cancelled. With a plain 5:7 mirror and rppd degeneration the bench gave 77.5 / 98.9 / 123.5 uS (slow / tt / fast); now 89.2 / 101.0 / 119.7 uS. rhigh (bench corners +3 / -11 %) in place of rppd (+10 / -10 %) for Rs and Rt lifts the slow corner. L = 1 um on Mb/Mt holds Gm within 2 % over the 1.4-2.1 V input common mode.
- Loads Px1/Px2 2/0.5 um x 20, output devices Po/Pt 2/0.5 um x 5 (ratio 1/4), cascodes Pc/Pc2 the same: short L keeps the x poles fast (0.7 deg of lag at 4 MHz, AC of the internal nodes, hand run); equal cascoded VSD keeps the ratio (iout0_na 7-10 nA, 0.1 mV of input offset).
- NMOS mirror: Mnd/Mno 6/1 um, cascodes Mndc/Mnoc 48/1 um (4 fingers), cascode gates on the fixed vcn: Mcn 4/1 um fed by Rcn (rhigh 0.5/55 um, about 165 kohm, 9 uA) sets the bottom devices at VDS = 0.16 V. A resistor-biased cascode gate in the diode loop with 8/2 um devices put a pole at 34 MHz (4.7 deg at 4 MHz); with the fixed vcn only the small 6/1 um gates load nd: phase_4mhz_deg 2.4 / 2.7 / 2.1, fp_mhz 97 / 84 / 111. The wide cascodes (low saturation voltage) keep the NMOS side in saturation down to about 0.35 V: with 6/1 um cascodes vout_10mohm_v was 0.48 / 0.55 / 0.47 V and the offset current at 0.2 V 301 / 559 / 192 nA.
- Pcb 4/2 um on Mcb (4/1 um x 8, 10 uA): vcp about 1.23 V at tt, Po/Pt at VSD about 0.4 V; Pc stays saturated with vctrl up to 1.1 V.
- Output resistance: the PMOS side is about 0.3 Gohm; the NMOS cascode sets rout_mohm 18.5 / 15.9 / 20.3 at 0.6 V and 23 / 20 / 25 at 1.0 V, 10 Mohm or more from 0.35 / 0.42 / 0.31 V up (vout_10mohm_v); 0.45 / 0.22 / 0.79 Mohm at 0.2 V, where the hv cascode leaves saturation (open, docs/notes/ota.md): there the offset current at vid = 0 is iout0_02_na 101 / 212 / 62 nA (1-2.4 mV of input offset). Gm at vctrl = 0.15 V is 3-8 % below mid range (gm_o015_us), within 1 % at 1.1 V.
Figures, tt / slow / fast: gm_us 101.0 / 89.2 / 119.7 (gm_cm14_us 99.7 / 88.0 / 118.3, gm_cm21_us 101.8 / 89.8 / 120.7: -12.8 to +19.5 % of tt's 101.0); lin60_err_pct 4.2 / 3.1 / 5.5 (gm60_pct 88 / 91 / 84); ilim_p_ua 13.0 / 13.8 / 13.0; phase_4mhz_deg 2.4 / 2.7 / 2.1; fp_mhz 97 / 84 / 111; fp45_mhz 84 / 74 / 96; rout_mohm 18.5 / 15.9 / 20.3; vctrl at 0.6 V: step_on_mv 0.24 / 0.24 / 0.25 (peak 0.37 / 0.31 / 0.74), step_off_mv -0.19 / -0.16 / -0.24 (peak 1.6 / 1.1 / 2.2); at 0.2 V and 1.0 V (hand runs of the bench transient, slow / fast): step_on 2.67 / 1.09 and -0.08 / -0.03 mV (at 0.2 V about 2.0 / 0.6 mV of it is the drift of the offset current iout0_02_na over 300 ns), peaks 2.7 / 1.1 and 0.35 / 0.63 mV, step_off -0.76 / -0.45 and -0.04 / -0.13 mV (peaks 1.4 / 2.9 and 0.74 / 1.6 mV); leak_na 1.5e-6 / 7.3e-5 / 2.4e-7; icc_ua 110 / 108 / 118 from VCC (below the 0.3-0.5 mA allowed), icc_off_ua 108 / 107 / 116; cin_ff 117 / 115 / 123. At tt, -40 C and 105 C (signoff sim ... --corner tt --at temp=...): gm_us 96.6 and 105.6, ilim_p_ua 10.3 and 16.4 (above the 15 uA aimed at, hot), phase_4mhz_deg 2.4 and 2.4, rout_mohm 20.8 and 16.0, vout_10mohm_v 0.28 and 0.44 V, step_on_mv 0.24 and 0.24 (peaks 0.41 and 0.34), step_off_mv -0.19 and -0.19 (peaks 1.8 and 1.4), leak_na 1.9e-7 and 2.9e-4, icc_ua 96 and 128. Saturation recovery: after vid returns to 0 from +-0.3 V (one mirror starved), iout is within 0.5 uA of its final value 10 ns later and within 10 nA by 50 ns (hand run, tt, ideal ib, vctrl held at 0.6 V).
DC: the cell alone (ideal 50 uA into ib, inputs at 1.75 V, vctrl held at 0.6 V) finds its operating point with the default op at tt, slow and fast, en = 0 and en = 1 (ngspice went through its dynamic gmin stepping); every node is driven in both states.
Wire loads: cap_cmim 2.5x2.5 um (about 10 fF) on x1, x2, tl, nd, vcn, o, enh, enbh (estimate; dm, bt, d1 sit beside their devices, none). Junction areas: no as/ad given, so the kit MOS subcircuit computes them from w and ng (pre-layout).} -400 -1300 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 520 0 0 {name=Mcn l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=Mndc l=1u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=p69 lab=nd}
C {lab_pin.sym} -20 1300 0 0 {name=p70 lab=vcn}
C {lab_pin.sym} 20 1330 0 0 {name=p71 lab=nds}
C {lab_pin.sym} 20 1300 0 0 {name=p72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1300 0 0 {name=Mnd l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 0 {name=p73 lab=nds}
C {lab_pin.sym} 300 1300 0 0 {name=p74 lab=nd}
C {lab_pin.sym} 340 1330 0 0 {name=p75 lab=VSS}
C {lab_pin.sym} 340 1300 0 0 {name=p76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1300 0 0 {name=Mnoc l=1u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1560 0 0 {name=Ip l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=Pbt l=2u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=p129 lab=bt}
C {lab_pin.sym} -20 2080 0 0 {name=p130 lab=vcp}
C {lab_pin.sym} 20 2050 0 0 {name=p131 lab=VCC}
C {lab_pin.sym} 20 2080 0 0 {name=p132 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 2080 0 0 {name=Pb1 l=1u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2110 0 0 {name=p133 lab=d1}
C {lab_pin.sym} 300 2080 0 0 {name=p134 lab=vctrl}
C {lab_pin.sym} 340 2050 0 0 {name=p135 lab=bt}
C {lab_pin.sym} 340 2080 0 0 {name=p136 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2080 0 0 {name=Pb2 l=1u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2110 0 0 {name=p137 lab=dm}
C {lab_pin.sym} 620 2080 0 0 {name=p138 lab=dm}
C {lab_pin.sym} 660 2050 0 0 {name=p139 lab=bt}
C {lab_pin.sym} 660 2080 0 0 {name=p140 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2080 0 0 {name=Nb1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2050 0 0 {name=p141 lab=d1}
C {lab_pin.sym} 940 2080 0 0 {name=p142 lab=d1}
C {lab_pin.sym} 980 2110 0 0 {name=p143 lab=VSS}
C {lab_pin.sym} 980 2080 0 0 {name=p144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2080 0 0 {name=Nb2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2050 0 0 {name=p145 lab=dm}
C {lab_pin.sym} 1260 2080 0 0 {name=p146 lab=d1}
C {lab_pin.sym} 1300 2110 0 0 {name=p147 lab=VSS}
C {lab_pin.sym} 1300 2080 0 0 {name=p148 lab=VSS}
