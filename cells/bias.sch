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
Pr and RL are the last elements of the netlist (element order changes ngspice's path through the larger decks, see the note).}} -1000 -1200 0 0 0.3 0.3 {}
C {iopin.sym} -1000 -560 0 1 {name=p1 lab=VCC}
C {iopin.sym} -1000 -500 0 1 {name=p2 lab=VDD}
C {iopin.sym} -1000 160 0 1 {name=p3 lab=VSS}
C {ipin.sym} -1000 -240 0 0 {name=p4 lab=en}
C {opin.sym} 1540 -260 1 0 {name=p5 lab=ib_vco}
C {opin.sym} 1680 -260 1 0 {name=p6 lab=ib_cspd}
C {opin.sym} 1820 -260 1 0 {name=p7 lab=ib_ota}
C {opin.sym} 1960 -260 1 0 {name=p8 lab=ib_div1}
C {opin.sym} 2100 -260 1 0 {name=p9 lab=ib_div2}
C {opin.sym} 2240 -260 1 0 {name=p10 lab=ib_outbuf}
C {opin.sym} 2840 -260 1 0 {name=p11 lab=ib_tspc}
C {opin.sym} 2980 -260 1 0 {name=p12 lab=ib_cp}
C {opin.sym} 3120 -260 1 0 {name=p12b lab=ib_pg}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -420 0 0 {name=P1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -420 2 1 {name=p16 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -420 0 0 {name=P0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -420 2 1 {name=p20 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -420 0 0 {name=P3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -420 2 1 {name=p28 lab=VCC}
C {sg13g2_pr/npn13G2.sym} 280 -60 0 0 {name=Q2 model="npn13G2 selft=0" spiceprefix=X Nx=8}
C {lab_pin.sym} 300 -60 2 1 {name=p32 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 660 -60 0 0 {name=Q1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 680 -60 2 1 {name=p36 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 30 0 0 {name=R1 w=1e-6 l=33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 420 -60 0 0 {name=Rc w=1e-6 l=226e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -60 0 0 {name=Mf l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -60 2 1 {name=p44 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 -60 0 0 {name=Cc model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -60 0 0 {name=Moff l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -60 0 0 {name=p48 lab=enb}
C {lab_pin.sym} 960 -60 2 1 {name=p50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 -60 0 0 {name=In l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -840 -60 2 1 {name=p70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 -420 0 0 {name=Ip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -840 -420 2 1 {name=p74 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -60 0 0 {name=LN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -60 2 1 {name=p78 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -60 0 0 {name=LN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -60 2 1 {name=p82 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -420 0 0 {name=LP1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -420 2 1 {name=p86 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -420 0 0 {name=LP2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -420 2 1 {name=p90 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -420 0 0 {name=Psw l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -420 0 0 {name=p92 lab=enh}
C {lab_pin.sym} 1260 -420 2 1 {name=p94 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 -420 0 0 {name=O1 l=2u w=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -420 2 1 {name=p98 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -420 0 0 {name=O2 l=2u w=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -420 2 1 {name=p102 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -420 0 0 {name=O3 l=2u w=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -420 2 1 {name=p106 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -420 0 0 {name=O4 l=2u w=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -420 2 1 {name=p110 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -420 0 0 {name=O5 l=2u w=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -420 2 1 {name=p114 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 -420 0 0 {name=O6 l=2u w=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 -420 2 1 {name=p118 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -420 0 0 {name=Pt l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -420 2 1 {name=p122 lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -60 0 0 {name=Nd l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -60 2 1 {name=p126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -60 0 0 {name=Nm l=4u w=1.92u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 -60 2 1 {name=p130 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 -420 0 0 {name=Pl l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 -420 2 1 {name=p134 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -420 0 0 {name=Plo l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 -420 0 0 {name=p136 lab=en}
C {lab_pin.sym} 2700 -420 2 1 {name=p138 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 -420 0 0 {name=O7 l=1u w=16u ng=2 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 -420 2 1 {name=p142 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -420 0 0 {name=O8 l=1u w=16u ng=2 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -420 2 1 {name=p146 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -420 0 0 {name=O9 l=1u w=16u ng=2 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -420 2 1 {name=p146b lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1380 -60 0 0 {name=Cw1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 520 -60 0 0 {name=Cw2 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2300 -60 0 0 {name=Cw4 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2620 -60 0 0 {name=Cw5 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -300 -60 0 0 {name=Cw6 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -740 -60 0 0 {name=Cw7 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -420 0 0 {name=Pr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -420 0 0 {name=p22 lab=x1}
C {lab_pin.sym} 680 -420 2 1 {name=p24 lab=VCC}
C {sg13g2_pr/rppd.sym} 680 -260 0 0 {name=RL w=0.5e-6 l=300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 -500 0 0 {name=p200 lab=VDD}
C {lab_wire.sym} 560 -340 0 0 {name=l1 lab=g}
C {lab_wire.sym} 580 -180 0 0 {name=l2 lab=b}
C {lab_wire.sym} 300 -15 0 0 {name=l3 lab=e2}
C {lab_wire.sym} 740 -140 0 0 {name=l4 lab=c}
C {lab_wire.sym} 680 -310 0 0 {name=l5 lab=vr}
C {lab_wire.sym} -800 -240 0 0 {name=l6 lab=enb}
C {lab_wire.sym} -580 -200 0 0 {name=l7 lab=x1}
C {lab_wire.sym} -340 -300 0 0 {name=l8 lab=enh}
C {lab_wire.sym} 2480 -140 0 0 {name=l9 lab=nd}
C {lab_wire.sym} 2760 -360 0 0 {name=l10 lab=pl}
N -1000 -560 -580 -560 {lab=VCC}
N -580 -560 -380 -560 {lab=VCC}
N -380 -560 20 -560 {lab=VCC}
N 20 -560 160 -560 {lab=VCC}
N 160 -560 680 -560 {lab=VCC}
N 680 -560 1120 -560 {lab=VCC}
N 1120 -560 1260 -560 {lab=VCC}
N 1260 -560 1540 -560 {lab=VCC}
N 1540 -560 1680 -560 {lab=VCC}
N 1680 -560 1820 -560 {lab=VCC}
N 1820 -560 1960 -560 {lab=VCC}
N 1960 -560 2100 -560 {lab=VCC}
N 2100 -560 2240 -560 {lab=VCC}
N 2240 -560 2420 -560 {lab=VCC}
N -580 -560 -580 -450 {lab=VCC}
N -380 -560 -380 -450 {lab=VCC}
N 20 -560 20 -450 {lab=VCC}
N 160 -560 160 -450 {lab=VCC}
N 680 -560 680 -450 {lab=VCC}
N 1120 -560 1120 -450 {lab=VCC}
N 1260 -560 1260 -450 {lab=VCC}
N 1540 -560 1540 -450 {lab=VCC}
N 1680 -560 1680 -450 {lab=VCC}
N 1820 -560 1820 -450 {lab=VCC}
N 1960 -560 1960 -450 {lab=VCC}
N 2100 -560 2100 -450 {lab=VCC}
N 2240 -560 2240 -450 {lab=VCC}
N 2420 -560 2420 -450 {lab=VCC}
N -1000 -500 -840 -500 {lab=VDD}
N -840 -500 -840 -450 {lab=VDD}
N 2560 -500 2700 -500 {lab=VDD}
N 2700 -500 2840 -500 {lab=VDD}
N 2840 -500 2980 -500 {lab=VDD}
N 2980 -500 3120 -500 {lab=VDD}
N 2560 -500 2560 -450 {lab=VDD}
N 2700 -500 2700 -450 {lab=VDD}
N 2840 -500 2840 -450 {lab=VDD}
N 2980 -500 2980 -450 {lab=VDD}
N 3120 -500 3120 -450 {lab=VDD}
N -1000 160 -840 160 {lab=VSS}
N -840 160 -740 160 {lab=VSS}
N -740 160 -580 160 {lab=VSS}
N -580 160 -380 160 {lab=VSS}
N -380 160 -300 160 {lab=VSS}
N -300 160 300 160 {lab=VSS}
N 300 160 420 160 {lab=VSS}
N 420 160 520 160 {lab=VSS}
N 520 160 680 160 {lab=VSS}
N 680 160 800 160 {lab=VSS}
N 800 160 960 160 {lab=VSS}
N 960 160 1120 160 {lab=VSS}
N 1120 160 1380 160 {lab=VSS}
N 1380 160 2300 160 {lab=VSS}
N 2300 160 2420 160 {lab=VSS}
N 2420 160 2560 160 {lab=VSS}
N 2560 160 2620 160 {lab=VSS}
N -840 -30 -840 160 {lab=VSS}
N -740 -30 -740 160 {lab=VSS}
N -580 -30 -580 160 {lab=VSS}
N -380 -30 -380 160 {lab=VSS}
N -300 -30 -300 160 {lab=VSS}
N 300 60 300 160 {lab=VSS}
N 420 -30 420 160 {lab=VSS}
N 520 -30 520 160 {lab=VSS}
N 680 -30 680 160 {lab=VSS}
N 800 -30 800 160 {lab=VSS}
N 960 -30 960 160 {lab=VSS}
N 1120 -30 1120 160 {lab=VSS}
N 1380 -30 1380 160 {lab=VSS}
N 2300 -30 2300 160 {lab=VSS}
N 2420 -30 2420 160 {lab=VSS}
N 2560 -30 2560 160 {lab=VSS}
N 2620 -30 2620 160 {lab=VSS}
N -1000 -240 -880 -240 {lab=en}
N -880 -420 -880 -240 {lab=en}
N -880 -240 -880 -60 {lab=en}
N -880 -60 -880 60 {lab=en}
N -880 60 -640 60 {lab=en}
N -640 60 -640 -60 {lab=en}
N -640 -60 -620 -60 {lab=en}
N -840 -390 -840 -240 {lab=enb}
N -840 -240 -840 -90 {lab=enb}
N -840 -240 -740 -240 {lab=enb}
N -740 -240 -440 -240 {lab=enb}
N -740 -240 -740 -90 {lab=enb}
N -440 -240 -440 -60 {lab=enb}
N -440 -60 -420 -60 {lab=enb}
N -580 -390 -580 -340 {lab=x1}
N -580 -340 -580 -90 {lab=x1}
N -580 -340 -460 -340 {lab=x1}
N -460 -340 -460 -420 {lab=x1}
N -460 -420 -420 -420 {lab=x1}
N -380 -390 -380 -300 {lab=enh}
N -380 -300 -380 -90 {lab=enh}
N -380 -300 -640 -300 {lab=enh}
N -640 -300 -640 -420 {lab=enh}
N -640 -420 -620 -420 {lab=enh}
N -380 -300 -300 -300 {lab=enh}
N -300 -300 -300 -90 {lab=enh}
N -20 -420 -20 -340 {lab=g}
N 120 -420 120 -340 {lab=g}
N -20 -340 120 -340 {lab=g}
N 120 -340 1080 -340 {lab=g}
N 1080 -340 1120 -340 {lab=g}
N 1080 -420 1080 -340 {lab=g}
N 1120 -390 1120 -340 {lab=g}
N 1120 -340 1120 -90 {lab=g}
N 1120 -340 1260 -340 {lab=g}
N 1260 -390 1260 -340 {lab=g}
N 1260 -340 1380 -340 {lab=g}
N 1380 -340 1380 -90 {lab=g}
N 1380 -340 1500 -340 {lab=g}
N 1500 -340 1640 -340 {lab=g}
N 1640 -340 1780 -340 {lab=g}
N 1780 -340 1920 -340 {lab=g}
N 1920 -340 2060 -340 {lab=g}
N 2060 -340 2200 -340 {lab=g}
N 2200 -340 2380 -340 {lab=g}
N 1500 -420 1500 -340 {lab=g}
N 1640 -420 1640 -340 {lab=g}
N 1780 -420 1780 -340 {lab=g}
N 1920 -420 1920 -340 {lab=g}
N 2060 -420 2060 -340 {lab=g}
N 2200 -420 2200 -340 {lab=g}
N 2380 -420 2380 -340 {lab=g}
N 1540 -390 1540 -260 {lab=ib_vco}
N 1680 -390 1680 -260 {lab=ib_cspd}
N 1820 -390 1820 -260 {lab=ib_ota}
N 1960 -390 1960 -260 {lab=ib_div1}
N 2100 -390 2100 -260 {lab=ib_div2}
N 2240 -390 2240 -260 {lab=ib_outbuf}
N 20 -390 20 -180 {lab=b}
N 160 -390 160 -180 {lab=b}
N 20 -180 160 -180 {lab=b}
N 160 -180 300 -180 {lab=b}
N 300 -180 420 -180 {lab=b}
N 420 -180 520 -180 {lab=b}
N 520 -180 640 -180 {lab=b}
N 300 -180 300 -120 {lab=b}
N 300 -120 300 -90 {lab=b}
N 260 -60 260 -120 {lab=b}
N 260 -120 300 -120 {lab=b}
N 420 -180 420 -90 {lab=b}
N 520 -180 520 -90 {lab=b}
N 640 -180 640 -60 {lab=b}
N 300 -30 300 0 {lab=e2}
N 680 -390 680 -290 {lab=vr}
N 680 -230 680 -140 {lab=c}
N 680 -140 680 -90 {lab=c}
N 680 -140 800 -140 {lab=c}
N 800 -140 800 -90 {lab=c}
N 800 -140 960 -140 {lab=c}
N 960 -140 960 -90 {lab=c}
N 960 -140 1060 -140 {lab=c}
N 1060 -140 1060 -60 {lab=c}
N 1060 -60 1080 -60 {lab=c}
N 2420 -390 2420 -140 {lab=nd}
N 2420 -140 2420 -90 {lab=nd}
N 2300 -140 2380 -140 {lab=nd}
N 2380 -140 2420 -140 {lab=nd}
N 2420 -140 2520 -140 {lab=nd}
N 2300 -140 2300 -90 {lab=nd}
N 2380 -140 2380 -60 {lab=nd}
N 2520 -140 2520 -60 {lab=nd}
N 2560 -390 2560 -360 {lab=pl}
N 2560 -360 2560 -90 {lab=pl}
N 2520 -420 2520 -360 {lab=pl}
N 2520 -360 2560 -360 {lab=pl}
N 2560 -360 2620 -360 {lab=pl}
N 2620 -360 2700 -360 {lab=pl}
N 2620 -360 2620 -90 {lab=pl}
N 2700 -390 2700 -360 {lab=pl}
N 2700 -360 2800 -360 {lab=pl}
N 2800 -360 2940 -360 {lab=pl}
N 2940 -360 3080 -360 {lab=pl}
N 2800 -420 2800 -360 {lab=pl}
N 2940 -420 2940 -360 {lab=pl}
N 3080 -420 3080 -360 {lab=pl}
N 2840 -390 2840 -260 {lab=ib_tspc}
N 2980 -390 2980 -260 {lab=ib_cp}
N 3120 -390 3120 -260 {lab=ib_pg}
