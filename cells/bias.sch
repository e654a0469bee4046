v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: reference currents for every block. Sources 50 uA out of each ib_* pin into the consumer's diode (pin at 0.4 to 1.0 V).
Core (VCC): npn Delta-Vbe loop with negative feedback only. Q2 (Nx=8, diode, R1 in its emitter) and Q1 (Nx=1) share base node b; hv PMOS P1+P0 (2 I)
feed b; RL (rppd 0.5/300 um, about 160 kohm) feeds Q1's collector c from VCC through the switch Pr; hv NMOS Mf (gate c) sets the PMOS gate g through
the diode P3. More current raises b, Q1 pulls c down, Mf lets g rise, the current falls: no path around the loop raises it, so the loop has one
operating point and no zero state, and needs no start-up circuit (with en high and the core off, RL pulls c up and Mf turns the core on).
RL sets Q1's current to (VCC - Vgs(Mf))/RL = 10 uA at tt (c = 0.91 V), equal to the core unit current I as in the PTAT balance below.
Rc across b draws Vbe/Rc, so I is about (dVbe/R1 + Vbe/Rc)/2: the PTAT term (R1, 33 um) and the CTAT term (Rc, 226 um) cancel to first order in
temperature. I = 10 uA at tt. Q1's current follows VCC through RL, which enters dVbe only through a logarithm: +1.0 % output current for +5 % VCC
(benches/bias.sp with VCC 2.625 V, VDD 1.26 V on the tt models, hand run, schematic, 2026-12-19: ib_vco 50.36 uA against 49.83 uA; the first cut: 0.0 %).
Q1 sits at VCE = Vgs(Mf) (about 0.9 V) and Q2 at VCE = Vbe: both far below BVCEO. Every device that sees VCC is hv (lv only on VDD).
Cc (1 pF cmim on c) is the dominant pole of the loop (c sees RL, about 160 kohm); the turn-on is monotonic (ton 107 ns tt, 144 ns slow, 78 ns fast: benches/bias.sp, signoff sim, schematic, 2026-12-19).
Why RL and not a PMOS copy on c (the first cut): with a PMOS on c the loop also had a positive path (c -> Mf -> g -> PMOS -> c) and a zero state
held off by a weak start-up; ngspice's gmin stepping followed that off state (b near 0.1 V) until it ended in a fold and the operating point
failed in every deck with a consumer (docs/notes/bias.md).
Outputs: VCC side, hv PMOS 4/2 um, m=5 of the core unit (L = 2 um for output resistance), into ib_vco, ib_cspd, ib_ota, ib_div1, ib_div2, ib_outbuf.
VDD side: Pt (unit) copies I into lv NMOS diode Nd (2/4 um); Nm (1.92/4 um: 4 % narrower, trims its higher VDS) feeds the lv PMOS diode Pl on VDD; ib_tspc, ib_cp and ib_pg (the pulse generator's window current, last port) are m=5 copies (16/1 um, low
overdrive so they stay saturated with a pin at 1.0 V on a 1.14 V VDD).
Enable (en, VDD level): inverter In/Ip gives enb; level shifter LN1/LN2/LP1/LP2 gives enh (and its complement x1) on VCC. en low: Psw pulls g to VCC,
Pr (hv PMOS 1/0.45 um, gate x1) opens RL's path, Moff clears c, Plo pulls pl to VDD: every output off, no static path, standby current below 2 uA.
Wire loads: cap_cmim 2.5x2.5 um (about 10 fF) on g, b, nd, pl, enh, enb (estimate for 50 to 100 um of routing each).
Junction areas: no as/ad given, so the kit MOS subcircuit computes them from w and ng (pre-layout).
Q1 and Q2 run with selft = 0: the kit model's self-heating network returned NaN during ngspice's operating-point search of the
closed loop and of the oscillator bench ('trouble with xbias.xq2' at slow and tt). They carry 10-20 uA at VCE below 1.2 V (under 25 uW),
so they heat by 0.01 to 0.5 K: leaving self-heating out moves nothing that the bench can see.
DC operating point (docs/notes/bias.md, hand runs, schematic, 2026-12-19): the cell alone and with the outbuf finds a plain operating point at tt, slow
and fast x -40/27/105 C; the tank deck at 8 of those 9 (band 7; tt -40 C fails); the whole loop deck not yet (open, in the note).
Pr and RL are the last elements of the netlist (element order changes ngspice's path through the larger decks, see the note).}} -400 -368 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VCC}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib_vco}
C {opin.sym} -400 200 0 0 {name=p6 lab=ib_cspd}
C {opin.sym} -400 240 0 0 {name=p7 lab=ib_ota}
C {opin.sym} -400 280 0 0 {name=p8 lab=ib_div1}
C {opin.sym} -400 320 0 0 {name=p9 lab=ib_div2}
C {opin.sym} -400 360 0 0 {name=p10 lab=ib_outbuf}
C {opin.sym} -400 400 0 0 {name=p11 lab=ib_tspc}
C {opin.sym} -400 440 0 0 {name=p12 lab=ib_cp}
C {opin.sym} -400 480 0 0 {name=p12b lab=ib_pg}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 680 0 0 {name=P1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=p13 lab=b}
C {lab_pin.sym} -20 680 0 0 {name=p14 lab=g}
C {lab_pin.sym} 20 650 0 0 {name=p15 lab=VCC}
C {lab_pin.sym} 20 680 0 0 {name=p16 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 680 0 0 {name=P0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 710 0 0 {name=p17 lab=b}
C {lab_pin.sym} 300 680 0 0 {name=p18 lab=g}
C {lab_pin.sym} 340 650 0 0 {name=p19 lab=VCC}
C {lab_pin.sym} 340 680 0 0 {name=p20 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 680 0 0 {name=P3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 710 0 0 {name=p25 lab=g}
C {lab_pin.sym} 940 680 0 0 {name=p26 lab=g}
C {lab_pin.sym} 980 650 0 0 {name=p27 lab=VCC}
C {lab_pin.sym} 980 680 0 0 {name=p28 lab=VCC}
C {sg13g2_pr/npn13G2.sym} 1280 680 0 0 {name=Q2 model="npn13G2 selft=0" spiceprefix=X Nx=8}
C {lab_pin.sym} 1300 650 0 0 {name=p29 lab=b}
C {lab_pin.sym} 1260 680 0 0 {name=p30 lab=b}
C {lab_pin.sym} 1300 710 0 0 {name=p31 lab=e2}
C {lab_pin.sym} 1300 680 0 0 {name=p32 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 680 0 0 {name=Q1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 650 0 0 {name=p33 lab=c}
C {lab_pin.sym} 1580 680 0 0 {name=p34 lab=b}
C {lab_pin.sym} 1620 710 0 0 {name=p35 lab=VSS}
C {lab_pin.sym} 1620 680 0 0 {name=p36 lab=VSS}
C {sg13g2_pr/rppd.sym} 1920 680 0 0 {name=R1 w=1e-6 l=33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 650 0 0 {name=p37 lab=e2}
C {lab_pin.sym} 1920 710 0 0 {name=p38 lab=VSS}
C {sg13g2_pr/rppd.sym} 2240 680 0 0 {name=Rc w=1e-6 l=226e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 650 0 0 {name=p39 lab=b}
C {lab_pin.sym} 2240 710 0 0 {name=p40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 940 0 0 {name=Mf l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=p41 lab=g}
C {lab_pin.sym} -20 940 0 0 {name=p42 lab=c}
C {lab_pin.sym} 20 970 0 0 {name=p43 lab=VSS}
C {lab_pin.sym} 20 940 0 0 {name=p44 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 940 0 0 {name=Cc model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 910 0 0 {name=p45 lab=c}
C {lab_pin.sym} 320 970 0 0 {name=p46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 940 0 0 {name=Moff l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 910 0 0 {name=p47 lab=c}
C {lab_pin.sym} 620 940 0 0 {name=p48 lab=enb}
C {lab_pin.sym} 660 970 0 0 {name=p49 lab=VSS}
C {lab_pin.sym} 660 940 0 0 {name=p50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 940 0 0 {name=In l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 910 0 0 {name=p67 lab=enb}
C {lab_pin.sym} 2220 940 0 0 {name=p68 lab=en}
C {lab_pin.sym} 2260 970 0 0 {name=p69 lab=VSS}
C {lab_pin.sym} 2260 940 0 0 {name=p70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Ip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=p71 lab=enb}
C {lab_pin.sym} -20 1200 0 0 {name=p72 lab=en}
C {lab_pin.sym} 20 1170 0 0 {name=p73 lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=p74 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1200 0 0 {name=LN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 0 {name=p75 lab=x1}
C {lab_pin.sym} 300 1200 0 0 {name=p76 lab=en}
C {lab_pin.sym} 340 1230 0 0 {name=p77 lab=VSS}
C {lab_pin.sym} 340 1200 0 0 {name=p78 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1200 0 0 {name=LN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 0 {name=p79 lab=enh}
C {lab_pin.sym} 620 1200 0 0 {name=p80 lab=enb}
C {lab_pin.sym} 660 1230 0 0 {name=p81 lab=VSS}
C {lab_pin.sym} 660 1200 0 0 {name=p82 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1200 0 0 {name=LP1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1230 0 0 {name=p83 lab=x1}
C {lab_pin.sym} 940 1200 0 0 {name=p84 lab=enh}
C {lab_pin.sym} 980 1170 0 0 {name=p85 lab=VCC}
C {lab_pin.sym} 980 1200 0 0 {name=p86 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1200 0 0 {name=LP2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1230 0 0 {name=p87 lab=enh}
C {lab_pin.sym} 1260 1200 0 0 {name=p88 lab=x1}
C {lab_pin.sym} 1300 1170 0 0 {name=p89 lab=VCC}
C {lab_pin.sym} 1300 1200 0 0 {name=p90 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1200 0 0 {name=Psw l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=p91 lab=g}
C {lab_pin.sym} 1580 1200 0 0 {name=p92 lab=enh}
C {lab_pin.sym} 1620 1170 0 0 {name=p93 lab=VCC}
C {lab_pin.sym} 1620 1200 0 0 {name=p94 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1200 0 0 {name=O1 l=2u w=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1230 0 0 {name=p95 lab=ib_vco}
C {lab_pin.sym} 1900 1200 0 0 {name=p96 lab=g}
C {lab_pin.sym} 1940 1170 0 0 {name=p97 lab=VCC}
C {lab_pin.sym} 1940 1200 0 0 {name=p98 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1200 0 0 {name=O2 l=2u w=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1230 0 0 {name=p99 lab=ib_cspd}
C {lab_pin.sym} 2220 1200 0 0 {name=p100 lab=g}
C {lab_pin.sym} 2260 1170 0 0 {name=p101 lab=VCC}
C {lab_pin.sym} 2260 1200 0 0 {name=p102 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1460 0 0 {name=O3 l=2u w=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1490 0 0 {name=p103 lab=ib_ota}
C {lab_pin.sym} -20 1460 0 0 {name=p104 lab=g}
C {lab_pin.sym} 20 1430 0 0 {name=p105 lab=VCC}
C {lab_pin.sym} 20 1460 0 0 {name=p106 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1460 0 0 {name=O4 l=2u w=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1490 0 0 {name=p107 lab=ib_div1}
C {lab_pin.sym} 300 1460 0 0 {name=p108 lab=g}
C {lab_pin.sym} 340 1430 0 0 {name=p109 lab=VCC}
C {lab_pin.sym} 340 1460 0 0 {name=p110 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1460 0 0 {name=O5 l=2u w=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1490 0 0 {name=p111 lab=ib_div2}
C {lab_pin.sym} 620 1460 0 0 {name=p112 lab=g}
C {lab_pin.sym} 660 1430 0 0 {name=p113 lab=VCC}
C {lab_pin.sym} 660 1460 0 0 {name=p114 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1460 0 0 {name=O6 l=2u w=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1490 0 0 {name=p115 lab=ib_outbuf}
C {lab_pin.sym} 940 1460 0 0 {name=p116 lab=g}
C {lab_pin.sym} 980 1430 0 0 {name=p117 lab=VCC}
C {lab_pin.sym} 980 1460 0 0 {name=p118 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1460 0 0 {name=Pt l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1490 0 0 {name=p119 lab=nd}
C {lab_pin.sym} 1260 1460 0 0 {name=p120 lab=g}
C {lab_pin.sym} 1300 1430 0 0 {name=p121 lab=VCC}
C {lab_pin.sym} 1300 1460 0 0 {name=p122 lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1460 0 0 {name=Nd l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 0 {name=p123 lab=nd}
C {lab_pin.sym} 1580 1460 0 0 {name=p124 lab=nd}
C {lab_pin.sym} 1620 1490 0 0 {name=p125 lab=VSS}
C {lab_pin.sym} 1620 1460 0 0 {name=p126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1460 0 0 {name=Nm l=4u w=1.92u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1430 0 0 {name=p127 lab=pl}
C {lab_pin.sym} 1900 1460 0 0 {name=p128 lab=nd}
C {lab_pin.sym} 1940 1490 0 0 {name=p129 lab=VSS}
C {lab_pin.sym} 1940 1460 0 0 {name=p130 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1460 0 0 {name=Pl l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1490 0 0 {name=p131 lab=pl}
C {lab_pin.sym} 2220 1460 0 0 {name=p132 lab=pl}
C {lab_pin.sym} 2260 1430 0 0 {name=p133 lab=VDD}
C {lab_pin.sym} 2260 1460 0 0 {name=p134 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1720 0 0 {name=Plo l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1750 0 0 {name=p135 lab=pl}
C {lab_pin.sym} -20 1720 0 0 {name=p136 lab=en}
C {lab_pin.sym} 20 1690 0 0 {name=p137 lab=VDD}
C {lab_pin.sym} 20 1720 0 0 {name=p138 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1720 0 0 {name=O7 l=1u w=16u ng=2 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1750 0 0 {name=p139 lab=ib_tspc}
C {lab_pin.sym} 300 1720 0 0 {name=p140 lab=pl}
C {lab_pin.sym} 340 1690 0 0 {name=p141 lab=VDD}
C {lab_pin.sym} 340 1720 0 0 {name=p142 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1720 0 0 {name=O8 l=1u w=16u ng=2 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1750 0 0 {name=p143 lab=ib_cp}
C {lab_pin.sym} 620 1720 0 0 {name=p144 lab=pl}
C {lab_pin.sym} 660 1690 0 0 {name=p145 lab=VDD}
C {lab_pin.sym} 660 1720 0 0 {name=p146 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2020 0 0 {name=O9 l=1u w=16u ng=2 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2050 0 0 {name=p143b lab=ib_pg}
C {lab_pin.sym} 620 2020 0 0 {name=p144b lab=pl}
C {lab_pin.sym} 660 1990 0 0 {name=p145b lab=VDD}
C {lab_pin.sym} 660 2020 0 0 {name=p146b lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 960 1720 0 0 {name=Cw1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1690 0 0 {name=p147 lab=g}
C {lab_pin.sym} 960 1750 0 0 {name=p148 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 1720 0 0 {name=Cw2 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1690 0 0 {name=p149 lab=b}
C {lab_pin.sym} 1280 1750 0 0 {name=p150 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1920 1720 0 0 {name=Cw4 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1690 0 0 {name=p153 lab=nd}
C {lab_pin.sym} 1920 1750 0 0 {name=p154 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2240 1720 0 0 {name=Cw5 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1690 0 0 {name=p155 lab=pl}
C {lab_pin.sym} 2240 1750 0 0 {name=p156 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1980 0 0 {name=Cw6 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1950 0 0 {name=p157 lab=enh}
C {lab_pin.sym} 0 2010 0 0 {name=p158 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 1980 0 0 {name=Cw7 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1950 0 0 {name=p159 lab=enb}
C {lab_pin.sym} 320 2010 0 0 {name=p160 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 680 0 0 {name=Pr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 710 0 0 {name=p21 lab=vr}
C {lab_pin.sym} 620 680 0 0 {name=p22 lab=x1}
C {lab_pin.sym} 660 650 0 0 {name=p23 lab=VCC}
C {lab_pin.sym} 660 680 0 0 {name=p24 lab=VCC}
C {sg13g2_pr/rppd.sym} 960 940 0 0 {name=RL w=0.5e-6 l=300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 910 0 0 {name=p51 lab=vr}
C {lab_pin.sym} 960 970 0 0 {name=p52 lab=c}
