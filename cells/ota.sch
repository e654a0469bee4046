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
Wire loads: cap_cmim 2.5x2.5 um (about 10 fF) on x1, x2, tl, nd, vcn, o, enh, enbh (estimate; dm, bt, d1 sit beside their devices, none). Junction areas: no as/ad given, so the kit MOS subcircuit computes them from w and ng (pre-layout).} -700 -1300 0 0 0.3 0.3 {}
C {iopin.sym} -700 -820 0 1 {name=p1 lab=VCC}
C {iopin.sym} -700 -900 0 1 {name=p2 lab=VDD}
C {iopin.sym} -700 -40 0 1 {name=p3 lab=VSS}
C {ipin.sym} 540 -520 0 0 {name=p4 lab=in_p}
C {ipin.sym} 840 -520 0 0 {name=p5 lab=in_n}
C {ipin.sym} -700 -240 0 0 {name=p6 lab=en}
C {iopin.sym} -100 -300 0 1 {name=p7 lab=ib}
C {opin.sym} 2160 -280 0 0 {name=p8 lab=vctrl}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -240 0 0 {name=Mb l=1u w=4u ng=1 m=40 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -240 2 1 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -240 0 0 {name=Mt l=1u w=4u ng=1 m=320 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -240 2 1 {name=p16 lab=VSS}
C {sg13g2_pr/rhigh.sym} 760 -140 0 0 {name=Rt w=1e-6 l=0.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -240 0 0 {name=Mcb l=1u w=4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -240 2 1 {name=p22 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -740 0 0 {name=Pcb l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -740 2 1 {name=p26 lab=VCC}
C {sg13g2_pr/rhigh.sym} 400 -720 0 0 {name=Rcn w=0.5e-6 l=55e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -240 0 0 {name=Mcn l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -240 2 1 {name=p32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -520 0 0 {name=M1 l=0.5u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -520 2 1 {name=p36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -520 0 0 {name=M2 l=0.5u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -520 2 1 {name=p40 lab=VSS}
C {sg13g2_pr/rhigh.sym} 620 -400 0 0 {name=Rs1 w=2e-6 l=0.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 920 -400 0 0 {name=Rs2 w=2e-6 l=0.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -740 0 0 {name=Px1 l=0.5u w=2u ng=1 m=20 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -740 2 1 {name=p48 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -740 0 0 {name=Px2 l=0.5u w=2u ng=1 m=20 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -740 2 1 {name=p52 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -740 0 0 {name=Po l=0.5u w=2u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -740 2 1 {name=p56 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -560 0 0 {name=Pc l=0.5u w=2u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -560 2 1 {name=p60 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -740 0 0 {name=Pt l=0.5u w=2u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -740 2 1 {name=p64 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -560 0 0 {name=Pc2 l=0.5u w=2u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -560 2 1 {name=p68 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -400 0 0 {name=Mndc l=1u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -400 2 1 {name=p72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -240 0 0 {name=Mnd l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -240 2 1 {name=p76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -400 0 0 {name=Mnoc l=1u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -400 2 1 {name=p80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -240 0 0 {name=Mno l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -240 2 1 {name=p84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -400 0 0 {name=Son l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -400 0 0 {name=p86 lab=enh}
C {lab_pin.sym} 1520 -400 2 1 {name=p88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 -400 0 0 {name=Soff l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -400 0 0 {name=p90 lab=enbh}
C {lab_pin.sym} 1660 -400 2 1 {name=p92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -520 -240 0 0 {name=Ls l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -500 -240 2 1 {name=p96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -520 -740 0 0 {name=Lp l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -740 0 0 {name=p98 lab=VSS}
C {lab_pin.sym} -500 -740 2 1 {name=p100 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 -240 0 0 {name=In l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -240 2 1 {name=p104 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 -740 0 0 {name=Ip l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -740 2 1 {name=p108 lab=VCC}
C {sg13g2_pr/cap_cmim.sym} 680 -570 0 0 {name=Cw_x1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 -540 3 0 {name=p110 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 980 -570 0 0 {name=Cw_x2 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 -540 3 0 {name=p112 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 -280 0 0 {name=Cw_tl model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 -270 0 0 {name=Cw_nd model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 460 -400 0 0 {name=Cw_vcn model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 -370 3 0 {name=p118 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 -430 0 0 {name=Cw_o model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -220 -400 0 0 {name=Cw_enh model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -420 -400 0 0 {name=Cw_enbh model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -740 0 0 {name=Pbt l=2u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -740 2 1 {name=p130 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -560 0 1 {name=Pb1 l=1u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -560 0 0 {name=p134 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -560 0 0 {name=Pb2 l=1u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -560 2 1 {name=p138 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -400 0 0 {name=Nb1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -400 2 1 {name=p142 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 -400 0 1 {name=Nb2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -400 0 0 {name=p146 lab=VSS}
C {lab_wire.sym} 750 -660 0 0 {name=l1 lab=x1}
C {lab_wire.sym} 990 -690 0 0 {name=l2 lab=x2}
C {lab_wire.sym} 700 -620 0 0 {name=l3 lab=vcp}
C {lab_wire.sym} 700 -450 0 0 {name=l4 lab=vcn}
C {lab_wire.sym} 700 -340 0 0 {name=l5 lab=tl}
C {lab_wire.sym} 620 -460 0 0 {name=l6 lab=s1}
C {lab_wire.sym} 920 -460 0 0 {name=l7 lab=s2}
C {lab_wire.sym} 760 -190 0 0 {name=l8 lab=ts}
C {lab_wire.sym} 1100 -600 0 0 {name=l9 lab=pt}
C {lab_wire.sym} 1300 -600 0 0 {name=l10 lab=po}
C {lab_wire.sym} 1100 -510 0 0 {name=l11 lab=nd}
C {lab_wire.sym} 1100 -320 0 0 {name=l12 lab=nds}
C {lab_wire.sym} 1300 -320 0 0 {name=l13 lab=nos}
C {lab_wire.sym} 1460 -490 0 0 {name=l14 lab=o}
C {lab_wire.sym} 1720 -420 0 0 {name=l15 lab=dm}
C {lab_wire.sym} 1860 -640 0 0 {name=l16 lab=bt}
C {lab_wire.sym} 1980 -510 0 0 {name=l17 lab=d1}
C {lab_wire.sym} -460 -490 0 0 {name=l18 lab=enbh}
C {lab_wire.sym} -260 -460 0 0 {name=l19 lab=enh}
N -700 -820 -500 -820 {lab=VCC}
N -500 -820 -300 -820 {lab=VCC}
N -300 -820 260 -820 {lab=VCC}
N 260 -820 400 -820 {lab=VCC}
N 400 -820 620 -820 {lab=VCC}
N 620 -820 920 -820 {lab=VCC}
N 920 -820 1100 -820 {lab=VCC}
N 1100 -820 1300 -820 {lab=VCC}
N 1300 -820 1900 -820 {lab=VCC}
N -500 -820 -500 -770 {lab=VCC}
N -300 -820 -300 -770 {lab=VCC}
N 260 -820 260 -770 {lab=VCC}
N 400 -820 400 -750 {lab=VCC}
N 620 -820 620 -770 {lab=VCC}
N 920 -820 920 -770 {lab=VCC}
N 1100 -820 1100 -770 {lab=VCC}
N 1300 -820 1300 -770 {lab=VCC}
N 1900 -820 1900 -770 {lab=VCC}
N -700 -40 -500 -40 {lab=VSS}
N -500 -40 -420 -40 {lab=VSS}
N -420 -40 -300 -40 {lab=VSS}
N -300 -40 -220 -40 {lab=VSS}
N -220 -40 120 -40 {lab=VSS}
N 120 -40 260 -40 {lab=VSS}
N 260 -40 400 -40 {lab=VSS}
N 400 -40 760 -40 {lab=VSS}
N 760 -40 840 -40 {lab=VSS}
N 840 -40 1000 -40 {lab=VSS}
N 1000 -40 1100 -40 {lab=VSS}
N 1100 -40 1300 -40 {lab=VSS}
N 1300 -40 1400 -40 {lab=VSS}
N 1400 -40 1820 -40 {lab=VSS}
N 1820 -40 1980 -40 {lab=VSS}
N -500 -210 -500 -40 {lab=VSS}
N -420 -370 -420 -40 {lab=VSS}
N -300 -210 -300 -40 {lab=VSS}
N -220 -370 -220 -40 {lab=VSS}
N 120 -210 120 -40 {lab=VSS}
N 260 -210 260 -40 {lab=VSS}
N 400 -210 400 -40 {lab=VSS}
N 760 -110 760 -40 {lab=VSS}
N 840 -250 840 -40 {lab=VSS}
N 1000 -240 1000 -40 {lab=VSS}
N 1100 -210 1100 -40 {lab=VSS}
N 1300 -210 1300 -40 {lab=VSS}
N 1400 -400 1400 -40 {lab=VSS}
N 1820 -370 1820 -40 {lab=VSS}
N 1980 -370 1980 -40 {lab=VSS}
N -700 -240 -540 -240 {lab=en}
N -500 -710 -500 -490 {lab=enbh}
N -500 -490 -500 -270 {lab=enbh}
N -500 -490 -420 -490 {lab=enbh}
N -420 -490 -340 -490 {lab=enbh}
N -420 -490 -420 -430 {lab=enbh}
N -340 -740 -340 -490 {lab=enbh}
N -340 -490 -340 -240 {lab=enbh}
N -300 -710 -300 -460 {lab=enh}
N -300 -460 -300 -270 {lab=enh}
N -300 -460 -220 -460 {lab=enh}
N -220 -460 -220 -430 {lab=enh}
N -100 -300 80 -300 {lab=ib}
N 80 -300 120 -300 {lab=ib}
N 120 -300 120 -270 {lab=ib}
N 80 -300 80 -240 {lab=ib}
N 120 -300 200 -300 {lab=ib}
N 200 -300 200 -240 {lab=ib}
N 200 -240 220 -240 {lab=ib}
N 200 -300 720 -300 {lab=ib}
N 720 -300 720 -240 {lab=ib}
N 260 -270 260 -620 {lab=vcp}
N 260 -620 260 -690 {lab=vcp}
N 260 -690 260 -710 {lab=vcp}
N 220 -740 220 -690 {lab=vcp}
N 220 -690 260 -690 {lab=vcp}
N 260 -620 1060 -620 {lab=vcp}
N 1060 -620 1060 -560 {lab=vcp}
N 1060 -620 1260 -620 {lab=vcp}
N 1260 -620 1260 -560 {lab=vcp}
N 1260 -620 1760 -620 {lab=vcp}
N 1760 -620 1760 -740 {lab=vcp}
N 1760 -740 1860 -740 {lab=vcp}
N 400 -690 400 -450 {lab=vcn}
N 400 -450 400 -280 {lab=vcn}
N 400 -280 400 -270 {lab=vcn}
N 360 -240 360 -280 {lab=vcn}
N 360 -280 400 -280 {lab=vcn}
N 400 -450 460 -450 {lab=vcn}
N 460 -450 460 -430 {lab=vcn}
N 460 -450 1060 -450 {lab=vcn}
N 1060 -450 1060 -400 {lab=vcn}
N 1060 -450 1260 -450 {lab=vcn}
N 1260 -450 1260 -400 {lab=vcn}
N 580 -740 580 -690 {lab=x1}
N 580 -690 620 -690 {lab=x1}
N 620 -710 620 -690 {lab=x1}
N 620 -690 620 -660 {lab=x1}
N 620 -660 620 -600 {lab=x1}
N 620 -600 620 -550 {lab=x1}
N 620 -600 680 -600 {lab=x1}
N 620 -660 1260 -660 {lab=x1}
N 1260 -660 1260 -740 {lab=x1}
N 880 -740 880 -690 {lab=x2}
N 880 -690 920 -690 {lab=x2}
N 920 -710 920 -690 {lab=x2}
N 920 -690 920 -600 {lab=x2}
N 920 -600 920 -550 {lab=x2}
N 920 -600 980 -600 {lab=x2}
N 920 -690 1060 -690 {lab=x2}
N 1060 -690 1060 -740 {lab=x2}
N 540 -520 580 -520 {lab=in_p}
N 840 -520 880 -520 {lab=in_n}
N 620 -490 620 -430 {lab=s1}
N 920 -490 920 -430 {lab=s2}
N 620 -370 620 -340 {lab=tl}
N 920 -370 920 -340 {lab=tl}
N 620 -340 760 -340 {lab=tl}
N 760 -340 840 -340 {lab=tl}
N 840 -340 920 -340 {lab=tl}
N 760 -340 760 -270 {lab=tl}
N 840 -340 840 -310 {lab=tl}
N 760 -210 760 -170 {lab=ts}
N 1100 -710 1100 -590 {lab=pt}
N 1300 -710 1300 -590 {lab=po}
N 1100 -530 1100 -490 {lab=nd}
N 1100 -490 1100 -430 {lab=nd}
N 1100 -490 1040 -490 {lab=nd}
N 1040 -490 1040 -300 {lab=nd}
N 1040 -300 1040 -180 {lab=nd}
N 1040 -300 1000 -300 {lab=nd}
N 1040 -180 1060 -180 {lab=nd}
N 1060 -180 1060 -240 {lab=nd}
N 1060 -180 1260 -180 {lab=nd}
N 1260 -180 1260 -240 {lab=nd}
N 1100 -370 1100 -270 {lab=nds}
N 1300 -370 1300 -270 {lab=nos}
N 1300 -530 1300 -490 {lab=o}
N 1300 -490 1300 -430 {lab=o}
N 1300 -490 1400 -490 {lab=o}
N 1400 -490 1400 -460 {lab=o}
N 1400 -490 1520 -490 {lab=o}
N 1520 -490 1520 -430 {lab=o}
N 1520 -490 1660 -490 {lab=o}
N 1660 -490 1660 -430 {lab=o}
N 1660 -370 1720 -370 {lab=dm}
N 1720 -370 1720 -480 {lab=dm}
N 1720 -480 1780 -480 {lab=dm}
N 1780 -480 1820 -480 {lab=dm}
N 1780 -560 1780 -480 {lab=dm}
N 1820 -530 1820 -480 {lab=dm}
N 1820 -480 1820 -430 {lab=dm}
N 1900 -710 1900 -640 {lab=bt}
N 1820 -640 1900 -640 {lab=bt}
N 1900 -640 1980 -640 {lab=bt}
N 1820 -640 1820 -590 {lab=bt}
N 1980 -640 1980 -590 {lab=bt}
N 1860 -400 1900 -400 {lab=d1}
N 1900 -400 1940 -400 {lab=d1}
N 1900 -400 1900 -480 {lab=d1}
N 1900 -480 1980 -480 {lab=d1}
N 1980 -530 1980 -480 {lab=d1}
N 1980 -480 1980 -430 {lab=d1}
N 1520 -370 1520 -280 {lab=vctrl}
N 1520 -280 2060 -280 {lab=vctrl}
N 2060 -280 2060 -560 {lab=vctrl}
N 2060 -560 2020 -560 {lab=vctrl}
N 2060 -280 2160 -280 {lab=vctrl}
