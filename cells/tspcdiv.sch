v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspcdiv: CML-to-CMOS input stage and divide by 32 (sel31 = 0) or 31 (sel31 = 1) on VDD (1.2 V), 2 GHz in, 62.5 MHz out. 64 MOS (113 before this topology).
Ports: VDD VSS in_p in_n sel31 ib div. div rises a fixed delay after a rising crossing of in_p - in_n. All MOS L = 0.13u unless given; junction areas from the kit model (as = ad = 0: computed from w and ng).
Input preamplifier: in_p and in_n AC-coupled through 96 fF cap_cmim (8u x 8u) onto the gates of Mop (in_p, NMOS 3.4u) and Mdn (in_n, NMOS 4.6u), biased at the ib mirror diode Mib (NMOS 1u, the 50 uA of ib)
through 20 kohm rppd (w 0.5u l 40u; about 80 MHz high-pass with 96 fF): a pseudo-differential pair, sources at VSS. A PMOS mirror (Mpd diode on the in_n side, Mpo output, 4u) makes one output pa, in phase with in_n,
that swings nearly rail to rail and needs one PMOS Vgs plus one NMOS Vds of supply (its gain holds at ss 1.14 V -40 C). Mop is 26 % narrower than Mdn, so with no input pa rests high (0.64-0.90 V at DC at tt, slow, fast, ss -40 C, ff 105 C) and one inverter
(Mckp 4u, Mckn 2u) makes ck = not pa, in phase with in_p, resting low: the TSPC stages sit in their precharge phase at DC. One inverter, not two: with the two landed inverters (and the landed 15 % offset) ck was above VDD/2 for only 28 % of its period at slow, 8.8 GHz,
too short for the flip-flops to evaluate; with one it is 54 % there (hand runs, docs/notes/tspcdiv.md), and 2 MOS fewer. The inverter's p 4u n 2u drives the clock gates of both prescaler flip-flops (8 gates, 8.5u) and 4.9 fF of wire at 2.2 GHz.
Prescaler /4 or /3 at 2 GHz: two 9-transistor TSPC flip-flops (q = not d at the rising ck edge) in a Johnson counter, Q1+ = not Q2, Q2+ = Q1 and not (MC and Q2). FF1 (Mf1a-i): d = q2; stage 1 p 1u/1u n 0.5u,
stage 2 p 1u n 1u/1u, output stage p 1.5u n 1u/1u (q1 drives the ckc inverter). ckc = not q1 (Mi1n 0.5u, Mi1p 1u): the counter's clock (rises when q1 falls, once per prescaler cycle) and the not-Q1 input of FF2.
FF2 (Mf2*): the logic sits in its first stage, x2 = not (ckc or (sel31 and x4 and x5 and q2)): pull-up ckc, q2, ck PMOS in series (1.5u each, so that x2 rises within half a ck period at slow), pull-down ckc NMOS 0.5u
in parallel with the mode stack sel31, x4, x5, q2 (NMOS 1u each, q2 nearest VSS so that its rise shares no stack charge onto x2). The mode inputs have no PMOS: in state 11 with MC = 0, x2 holds the high level it got in state 10
for one ck period (its inputs do not move then). Stages 2 and 3 as FF1. q2 dips to 0.83 V (tt, 8.0 GHz) and 0.78 V (slow, 8.8 GHz) at a ck edge where it stays high
(the output stage's NMOS pair conducts until y2 has fallen; hand runs); the count is right, and the bench traces the div edge through ckc.
Counter /8: three 9-transistor TSPC toggles (d = q; n 0.5u, p 1u) in ripple: T3 on ckc rising (o3), T4 on o3 rising (o4), T5 on o4 rising (div). A toggle's first-stage node is a NOR of its clock and output at no cost:
x4 = not (o3 or o4), x5 = not (o4 or div). Mode: MC = sel31 and x4 and x5, true in counter state 000 only: one /3 cycle in eight gives 4 x 7 + 3 = 31, else 32. MC is sampled when the prescaler leaves state 11, three ck periods
after the counter's clock edge, so the ripple has settled. div is T5's output stage, p 4u, n 3u/3u, with T5's second stage n 1.5u/1.5u and T4's output PMOS 1.5u (o4 clocks the larger T5): div's 10-90 % edges into the real pfd input
and 20 fF of wire are 113 ps rising and 92 ps falling at tt, 204 and 137 ps at slow (hand runs, 8.0 GHz; the 113-MOS cell's output inverters: 114 and 107 ps at tt).
DC definers: every TSPC output floats while its clock is low. Five weak long MOS (0.15u / 40u, always on) give each one a DC path: PMOS to VDD (gate VSS) on q1 and div, NMOS to VSS (gate at ib, a mirror of Mib)
on q2, o3, o4: 0.08-0.26 uA at 0.6 V (hand DC runs at tt, ss -40 C, ss 105 C, ff -40 C, ff 105 C), against the 7 nA off-current of a 1.5u output PMOS at ff 105 C and stage drive currents of tens to hundreds of uA. The DC state is then one state: ck, ckc, q2,
o3, o4 low; q1, div high. Without the one on q2 the operating point was lost at ss 1.14 V -40 C (docs/notes/tspcdiv.md). While held high, o4 (the longest hold of a light node, about 2 ns) stays above 1.12 V at tt, 8.0 GHz and 1.06 V at slow, 8.8 GHz; div above 1.19 V and 1.13 V (hand runs of the divider bench's circuit).
Bench figures (benches/divider.sp, driven by two real cmldiv2, 2026-12-19, schematic): ratio 128 at 8.0 GHz (sel31 = 0) and 124 at 7.75 GHz (sel31 = 1), and at the range ends 128 at 8.8 GHz and 124 at 7.0 GHz, at tt, slow, fast, ss 1.14 V -40 C and ff 1.26 V 105 C (all twenty within 0.003). Delay from the in_p - in_n rising crossing to div rising: 692/992/516 ps at tt/slow/fast, 944 ps at ss -40 C, 576 ps at ff 105 C with sel31 = 0 (702/976/527, 913, 582 ps with sel31 = 1);
from the VCO input through both cmldiv2: 0.72/1.03/0.54 ns.
VDD current 0.57/0.52/0.62 mA (tt/slow/fast, dividing at 8.0 GHz; 0.50 mA at ss -40 C, 0.63 mA at ff 105 C), most of it the preamplifier. DC operating point of the cell alone (benches/tspcdiv_op.sp): found at tt, slow, fast and at ss -40 C, ff 105 C, tt -40 C, tt 105 C, the same state for both sel31 (ck 2-41 mV, pa 0.64-0.90 V, div within 0.05 V of VDD, 0.45-0.51 mA).
Cost: the divider bench's circuit (two cmldiv2 and this cell, tt, 8.0 GHz, sel31 = 0) for 4 ns at its step of 2.2 ps, 1826 time points: ngspice trantime 3.68 s with the 113-MOS cell, 2.53 s with this one, 0.66 s
without the cell (fastest of eight runs each, 2026-12-19, machine load 9-20 on 8 cores): the cell's share of a time step 1.65 ms before, 1.02 ms now (the deck's 2.02 and 1.39 ms).
Wire loads (estimates): cap_cmim 4.9 fF (1.8u x 1.8u) on ck, 2 fF (1.15u x 1.15u) on pa, 1.9 fF (1.14u x 1.14u) on q1 q2 ckc o3 o4; div's wire is at the level above (spice/ebsc_analog.spice).} -850 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=VDD}
C {iopin.sym} -850 340 0 0 {name=p1 lab=VSS}
C {ipin.sym} -850 280 0 0 {name=p2 lab=in_p}
C {ipin.sym} -850 100 0 0 {name=p3 lab=in_n}
C {ipin.sym} -850 -200 0 0 {name=p4 lab=sel31}
C {ipin.sym} -850 180 0 0 {name=p5 lab=ib}
C {opin.sym} 3060 -80 0 0 {name=p6 lab=div}
N -500 -300 -400 -300 {lab=VDD}
N -400 -300 -250 -300 {lab=VDD}
N -250 -300 -100 -300 {lab=VDD}
N -100 -300 100 -300 {lab=VDD}
N 100 -300 250 -300 {lab=VDD}
N 250 -300 400 -300 {lab=VDD}
N 400 -300 480 -300 {lab=VDD}
N 480 -300 600 -300 {lab=VDD}
N 600 -300 800 -300 {lab=VDD}
N 800 -300 1100 -300 {lab=VDD}
N 1100 -300 1250 -300 {lab=VDD}
N 1250 -300 1500 -300 {lab=VDD}
N 1500 -300 1650 -300 {lab=VDD}
N 1650 -300 1800 -300 {lab=VDD}
N 1800 -300 2050 -300 {lab=VDD}
N 2050 -300 2200 -300 {lab=VDD}
N 2200 -300 2350 -300 {lab=VDD}
N 2350 -300 2600 -300 {lab=VDD}
N 2600 -300 2750 -300 {lab=VDD}
N 2750 -300 2900 -300 {lab=VDD}
N 2900 -300 2960 -300 {lab=VDD}
N -850 340 -400 340 {lab=VSS}
N -400 340 -250 340 {lab=VSS}
N -250 340 -100 340 {lab=VSS}
N -100 340 100 340 {lab=VSS}
N 100 340 250 340 {lab=VSS}
N 250 340 400 340 {lab=VSS}
N 400 340 600 340 {lab=VSS}
N 600 340 800 340 {lab=VSS}
N 800 340 920 340 {lab=VSS}
N 920 340 1100 340 {lab=VSS}
N 1100 340 1250 340 {lab=VSS}
N 1250 340 1310 340 {lab=VSS}
N 1310 340 1500 340 {lab=VSS}
N 1500 340 1650 340 {lab=VSS}
N 1650 340 1800 340 {lab=VSS}
N 1800 340 1860 340 {lab=VSS}
N 1860 340 2050 340 {lab=VSS}
N 2050 340 2200 340 {lab=VSS}
N 2200 340 2350 340 {lab=VSS}
N 2350 340 2410 340 {lab=VSS}
N 2410 340 2600 340 {lab=VSS}
N 2600 340 2750 340 {lab=VSS}
N 2750 340 2900 340 {lab=VSS}
N -850 100 -680 100 {lab=in_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 210 0 0 {name=Mib l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -620 100 -600 100 {lab=a_n}
N -600 100 -440 100 {lab=a_n}
C {lab_wire.sym} -520 100 0 0 {name=l2 sig_type=std_logic lab=a_n}
N -850 280 -680 280 {lab=in_p}
C {sg13g2_pr/cap_cmim.sym} -650 280 3 0 {name=Cap model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
N -620 280 -600 280 {lab=a_p}
N -600 280 -290 280 {lab=a_p}
N -290 280 -290 100 {lab=a_p}
C {lab_wire.sym} -340 280 0 0 {name=l3 sig_type=std_logic lab=a_p}
N -600 100 -600 110 {lab=a_n}
C {sg13g2_pr/cap_cmim.sym} -650 100 3 0 {name=Can model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
N -600 170 -600 180 {lab=ib}
N -850 180 -600 180 {lab=ib}
N -600 180 -600 190 {lab=ib}
C {sg13g2_pr/rppd.sym} -600 220 0 0 {name=Rbp w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -600 250 -600 280 {lab=a_p}
N -600 180 -540 180 {lab=ib}
N -540 180 -500 180 {lab=ib}
N -540 180 -540 210 {lab=ib}
C {sg13g2_pr/rppd.sym} -600 140 2 0 {name=Rbn w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 210 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -500 240 3 0 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -100 0 0 {name=Mpd l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -400 -100 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -270 -100 0 0 {name=Mpo l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -400 100 0 1 {name=l7 sig_type=std_logic lab=VSS}
N -400 -300 -400 -130 {lab=VDD}
N -400 130 -400 340 {lab=VSS}
N -400 -70 -400 -40 {lab=pm}
N -400 -40 -400 70 {lab=pm}
N -440 -100 -440 -40 {lab=pm}
N -440 -40 -400 -40 {lab=pm}
N -400 -40 -320 -40 {lab=pm}
N -320 -40 -320 -100 {lab=pm}
N -320 -100 -290 -100 {lab=pm}
C {lab_wire.sym} -360 -40 0 0 {name=l8 sig_type=std_logic lab=pm}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 100 0 0 {name=Mdn l=0.13u w=4.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -250 -100 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -270 100 0 0 {name=Mop l=0.13u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -250 100 0 1 {name=l10 sig_type=std_logic lab=VSS}
N -250 -300 -250 -130 {lab=VDD}
N -250 130 -250 340 {lab=VSS}
N -250 -70 -250 0 {lab=pa}
N -250 0 -250 70 {lab=pa}
N -250 0 -200 0 {lab=pa}
N -200 0 -140 0 {lab=pa}
C {lab_wire.sym} -170 0 0 0 {name=l11 sig_type=std_logic lab=pa}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -100 0 0 {name=Mckp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -200 60 3 0 {name=l12 sig_type=std_logic lab=VSS}
N -140 -100 -140 0 {lab=pa}
N -140 0 -140 100 {lab=pa}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 100 0 0 {name=Mckn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -100 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} -200 30 0 0 {name=Cw_pa model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} -100 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
N -100 -300 -100 -130 {lab=VDD}
N -100 130 -100 340 {lab=VSS}
N -100 -70 -100 0 {lab=ck}
N -100 0 -100 70 {lab=ck}
N -100 0 -40 0 {lab=ck}
N -40 0 60 0 {lab=ck}
C {lab_wire.sym} 10 0 0 0 {name=l15 sig_type=std_logic lab=ck}
C {sg13g2_pr/cap_cmim.sym} -40 30 0 0 {name=Cw_ck model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} -40 60 3 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -160 0 0 {name=Mf1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -160 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -160 0 0 {name=l102 sig_type=std_logic lab=q2}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 0 0 0 {name=Mf1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 0 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 160 0 0 {name=Mf1c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 160 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 160 0 0 {name=l105 sig_type=std_logic lab=q2}
N 100 -300 100 -190 {lab=VDD}
N 100 -130 100 -80 {lab=f1_a}
N 100 -80 100 -30 {lab=f1_a}
C {lab_wire.sym} 100 -100 0 1 {name=l106 sig_type=std_logic lab=f1_a}
N 100 30 100 80 {lab=f1_x}
N 100 80 100 130 {lab=f1_x}
N 100 190 100 340 {lab=VSS}
N 100 80 160 80 {lab=f1_x}
N 160 80 160 0 {lab=f1_x}
N 160 0 210 0 {lab=f1_x}
C {lab_wire.sym} 130 80 0 0 {name=l107 sig_type=std_logic lab=f1_x}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 -160 0 0 {name=Mf1d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 -160 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 210 -160 0 0 {name=l109 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 0 0 0 {name=Mf1e l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 250 0 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 160 0 0 {name=Mf1f l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 250 160 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 210 160 0 0 {name=l112 sig_type=std_logic lab=ck}
N 250 -300 250 -190 {lab=VDD}
N 250 -130 250 -80 {lab=f1_y}
N 250 -80 250 -30 {lab=f1_y}
N 250 30 250 80 {lab=f1_b}
N 250 80 250 130 {lab=f1_b}
C {lab_wire.sym} 250 100 0 1 {name=l113 sig_type=std_logic lab=f1_b}
N 250 190 250 340 {lab=VSS}
N 250 -80 320 -80 {lab=f1_y}
N 320 -80 320 -160 {lab=f1_y}
N 320 -160 360 -160 {lab=f1_y}
N 320 -80 320 160 {lab=f1_y}
N 320 160 360 160 {lab=f1_y}
C {lab_wire.sym} 285 -80 0 0 {name=l114 sig_type=std_logic lab=f1_y}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -160 0 0 {name=Mf1g l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -160 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=Mf1h l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 0 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 0 0 0 {name=l117 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 160 0 0 {name=Mf1i l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 160 0 1 {name=l118 sig_type=std_logic lab=VSS}
N 400 -300 400 -190 {lab=VDD}
N 400 -130 400 -80 {lab=q1}
N 400 -80 400 -30 {lab=q1}
N 400 30 400 80 {lab=f1_c}
N 400 80 400 130 {lab=f1_c}
C {lab_wire.sym} 400 100 0 1 {name=l119 sig_type=std_logic lab=f1_c}
N 400 190 400 340 {lab=VSS}
N 400 -80 480 -80 {lab=q1}
N 480 -80 520 -80 {lab=q1}
N 520 -80 560 -80 {lab=q1}
C {lab_wire.sym} 440 -80 0 0 {name=l120 sig_type=std_logic lab=q1}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 100 0 0 {name=Mi1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -160 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -160 0 1 {name=l122 sig_type=std_logic lab=VSS}
N 480 -300 480 -190 {lab=VDD}
N 480 -130 480 -80 {lab=q1}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -100 0 0 {name=Mi1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -20 3 0 {name=l123 sig_type=std_logic lab=VSS}
N 560 -100 560 -80 {lab=q1}
N 560 -80 560 100 {lab=q1}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -260 0 0 {name=Mf2a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -100 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -180 0 0 {name=Mf2p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 100 0 1 {name=l125 sig_type=std_logic lab=VSS}
N 600 -300 600 -130 {lab=VDD}
N 600 130 600 340 {lab=VSS}
N 600 -70 600 0 {lab=ckc}
N 600 0 600 70 {lab=ckc}
N 600 0 660 0 {lab=ckc}
N 660 0 700 0 {lab=ckc}
C {lab_wire.sym} 630 0 0 0 {name=l126 sig_type=std_logic lab=ckc}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -100 0 0 {name=Mf2b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 60 3 0 {name=l127 sig_type=std_logic lab=VSS}
N 700 -260 700 0 {lab=ckc}
N 700 0 700 100 {lab=ckc}
N 700 -260 760 -260 {lab=ckc}
N 700 100 760 100 {lab=ckc}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 100 0 0 {name=Mf2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -260 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 20 0 0 {name=Mf2m1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -180 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -180 0 0 {name=l203 sig_type=std_logic lab=q2}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=Mf2m2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -100 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -100 0 0 {name=l205 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=Mf2m3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 100 0 1 {name=l206 sig_type=std_logic lab=VSS}
N 800 -300 800 -290 {lab=VDD}
N 800 -230 800 -210 {lab=f2_a}
C {lab_wire.sym} 800 -220 0 1 {name=l207 sig_type=std_logic lab=f2_a}
N 800 -150 800 -130 {lab=f2_p}
C {lab_wire.sym} 800 -140 0 1 {name=l208 sig_type=std_logic lab=f2_p}
N 800 -70 800 -40 {lab=f2_x}
N 800 -40 800 70 {lab=f2_x}
N 800 130 800 340 {lab=VSS}
N 800 -40 920 -40 {lab=f2_x}
N 920 -40 1000 -40 {lab=f2_x}
N 920 -40 920 -10 {lab=f2_x}
N 1000 -40 1000 0 {lab=f2_x}
N 1000 0 1060 0 {lab=f2_x}
C {lab_wire.sym} 960 -40 0 0 {name=l209 sig_type=std_logic lab=f2_x}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=Mf2m4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 20 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 20 0 0 {name=l211 sig_type=std_logic lab=sel31}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -160 0 0 {name=Mf2d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 100 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 100 0 0 {name=l213 sig_type=std_logic lab=x4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=Mf2e l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 180 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 180 0 0 {name=l215 sig_type=std_logic lab=x5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 160 0 0 {name=Mf2f l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 260 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 260 0 0 {name=l217 sig_type=std_logic lab=q2}
N 920 50 920 70 {lab=f2_m1}
C {lab_wire.sym} 920 60 0 1 {name=l218 sig_type=std_logic lab=f2_m1}
N 920 130 920 150 {lab=f2_m2}
C {lab_wire.sym} 920 140 0 1 {name=l219 sig_type=std_logic lab=f2_m2}
N 920 210 920 230 {lab=f2_m3}
C {lab_wire.sym} 920 220 0 1 {name=l220 sig_type=std_logic lab=f2_m3}
N 920 290 920 340 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1230 -160 0 0 {name=Mf2g l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -160 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -160 0 0 {name=l222 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 0 0 0 {name=Mf2h l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 0 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 160 0 0 {name=Mf2i l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 160 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 160 0 0 {name=l225 sig_type=std_logic lab=ck}
N 1100 -300 1100 -190 {lab=VDD}
N 1100 -130 1100 -80 {lab=f2_y}
N 1100 -80 1100 -30 {lab=f2_y}
N 1100 30 1100 80 {lab=f2_b}
N 1100 80 1100 130 {lab=f2_b}
C {lab_wire.sym} 1100 100 0 1 {name=l226 sig_type=std_logic lab=f2_b}
N 1100 190 1100 340 {lab=VSS}
N 1100 -80 1170 -80 {lab=f2_y}
N 1170 -80 1170 -160 {lab=f2_y}
N 1170 -160 1210 -160 {lab=f2_y}
N 1170 -80 1170 160 {lab=f2_y}
N 1170 160 1210 160 {lab=f2_y}
C {lab_wire.sym} 1135 -80 0 0 {name=l227 sig_type=std_logic lab=f2_y}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -160 0 0 {name=Mt3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1250 -160 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=Mt3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1250 0 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1210 0 0 0 {name=l230 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 160 0 0 {name=Mt3c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1250 160 0 1 {name=l231 sig_type=std_logic lab=VSS}
N 1250 -300 1250 -190 {lab=VDD}
N 1250 -130 1250 -80 {lab=q2}
N 1250 -80 1250 -30 {lab=q2}
N 1250 30 1250 80 {lab=f2_c}
N 1250 80 1250 130 {lab=f2_c}
C {lab_wire.sym} 1250 100 0 1 {name=l232 sig_type=std_logic lab=f2_c}
N 1250 190 1250 340 {lab=VSS}
N 1250 -80 1310 -80 {lab=q2}
N 1310 -80 1350 -80 {lab=q2}
C {lab_wire.sym} 1280 -80 0 0 {name=l233 sig_type=std_logic lab=q2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1630 -160 0 0 {name=Mt3d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1350 -20 3 0 {name=l234 sig_type=std_logic lab=VSS}
N 1310 -80 1310 10 {lab=q2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1630 0 0 0 {name=Mt3e l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1310 40 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1350 40 0 1 {name=l236 sig_type=std_logic lab=ib}
N 1310 70 1310 340 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1630 160 0 0 {name=Mt3f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -160 0 1 {name=l301 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -160 0 0 {name=l302 sig_type=std_logic lab=o3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -160 0 0 {name=Mt3g l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 0 0 1 {name=l303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 0 0 0 {name=l304 sig_type=std_logic lab=ckc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 0 0 0 {name=Mt3h l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 160 0 1 {name=l305 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 160 0 0 {name=l306 sig_type=std_logic lab=o3}
N 1500 -300 1500 -190 {lab=VDD}
N 1500 -130 1500 -80 {lab=t3_a}
N 1500 -80 1500 -30 {lab=t3_a}
C {lab_wire.sym} 1500 -100 0 1 {name=l307 sig_type=std_logic lab=t3_a}
N 1500 30 1500 80 {lab=x3}
N 1500 80 1500 130 {lab=x3}
N 1500 190 1500 340 {lab=VSS}
N 1500 80 1560 80 {lab=x3}
N 1560 80 1560 0 {lab=x3}
N 1560 0 1610 0 {lab=x3}
C {lab_wire.sym} 1530 80 0 0 {name=l308 sig_type=std_logic lab=x3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 160 0 0 {name=Mt3i l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1650 -160 0 1 {name=l309 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1610 -160 0 0 {name=l310 sig_type=std_logic lab=ckc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2030 -160 0 0 {name=Mt4a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1650 0 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2030 0 0 0 {name=Mt4b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1650 160 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1610 160 0 0 {name=l313 sig_type=std_logic lab=ckc}
N 1650 -300 1650 -190 {lab=VDD}
N 1650 -130 1650 -80 {lab=y3}
N 1650 -80 1650 -30 {lab=y3}
N 1650 30 1650 80 {lab=t3_b}
N 1650 80 1650 130 {lab=t3_b}
C {lab_wire.sym} 1650 100 0 1 {name=l314 sig_type=std_logic lab=t3_b}
N 1650 190 1650 340 {lab=VSS}
N 1650 -80 1720 -80 {lab=y3}
N 1720 -80 1720 -160 {lab=y3}
N 1720 -160 1760 -160 {lab=y3}
N 1720 -80 1720 160 {lab=y3}
N 1720 160 1760 160 {lab=y3}
C {lab_wire.sym} 1685 -80 0 0 {name=l315 sig_type=std_logic lab=y3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2030 160 0 0 {name=Mt4c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -160 0 1 {name=l316 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -160 0 0 {name=Mt4d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 0 0 1 {name=l317 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 0 0 0 {name=l318 sig_type=std_logic lab=ckc}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 0 0 0 {name=Mt4e l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 160 0 1 {name=l319 sig_type=std_logic lab=VSS}
N 1800 -300 1800 -190 {lab=VDD}
N 1800 -130 1800 -80 {lab=o3}
N 1800 -80 1800 -30 {lab=o3}
N 1800 30 1800 80 {lab=t3_c}
N 1800 80 1800 130 {lab=t3_c}
C {lab_wire.sym} 1800 100 0 1 {name=l320 sig_type=std_logic lab=t3_c}
N 1800 190 1800 340 {lab=VSS}
N 1800 -80 1860 -80 {lab=o3}
N 1860 -80 1900 -80 {lab=o3}
N 1900 -80 1950 -80 {lab=o3}
N 1950 -80 1950 0 {lab=o3}
N 1950 0 2010 0 {lab=o3}
C {lab_wire.sym} 1830 -80 0 0 {name=l321 sig_type=std_logic lab=o3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 160 0 0 {name=Mt4f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -20 3 0 {name=l322 sig_type=std_logic lab=VSS}
N 1860 -80 1860 10 {lab=o3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2330 -160 0 0 {name=Mt4g l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 40 0 0 {name=l323 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 40 0 1 {name=l324 sig_type=std_logic lab=ib}
N 1860 70 1860 340 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 0 0 0 {name=Mt4h l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2050 -160 0 1 {name=l401 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2010 -160 0 0 {name=l402 sig_type=std_logic lab=o4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 160 0 0 {name=Mt4i l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2050 0 0 1 {name=l403 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -160 0 0 {name=Mt5a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2050 160 0 1 {name=l405 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2010 160 0 0 {name=l406 sig_type=std_logic lab=o4}
N 2050 -300 2050 -190 {lab=VDD}
N 2050 -130 2050 -80 {lab=t4_a}
N 2050 -80 2050 -30 {lab=t4_a}
C {lab_wire.sym} 2050 -100 0 1 {name=l407 sig_type=std_logic lab=t4_a}
N 2050 30 2050 80 {lab=x4}
N 2050 80 2050 130 {lab=x4}
N 2050 190 2050 340 {lab=VSS}
N 2050 80 2110 80 {lab=x4}
N 2110 80 2110 0 {lab=x4}
N 2110 0 2160 0 {lab=x4}
C {lab_wire.sym} 2080 80 0 0 {name=l408 sig_type=std_logic lab=x4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 0 0 0 {name=Mt5b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 -160 0 1 {name=l409 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 -160 0 0 {name=l410 sig_type=std_logic lab=o3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 160 0 0 {name=Mt5c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 0 0 1 {name=l411 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2730 -160 0 0 {name=Mt5d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 160 0 1 {name=l412 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2160 160 0 0 {name=l413 sig_type=std_logic lab=o3}
N 2200 -300 2200 -190 {lab=VDD}
N 2200 -130 2200 -80 {lab=y4}
N 2200 -80 2200 -30 {lab=y4}
N 2200 30 2200 80 {lab=t4_b}
N 2200 80 2200 130 {lab=t4_b}
C {lab_wire.sym} 2200 100 0 1 {name=l414 sig_type=std_logic lab=t4_b}
N 2200 190 2200 340 {lab=VSS}
N 2200 -80 2270 -80 {lab=y4}
N 2270 -80 2270 -160 {lab=y4}
N 2270 -160 2310 -160 {lab=y4}
N 2270 -80 2270 160 {lab=y4}
N 2270 160 2310 160 {lab=y4}
C {lab_wire.sym} 2235 -80 0 0 {name=l415 sig_type=std_logic lab=y4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2730 0 0 0 {name=Mt5e l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2350 -160 0 1 {name=l416 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2730 160 0 0 {name=Mt5f l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2350 0 0 1 {name=l417 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2310 0 0 0 {name=l418 sig_type=std_logic lab=o3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -160 0 0 {name=Mt5g l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2350 160 0 1 {name=l419 sig_type=std_logic lab=VSS}
N 2350 -300 2350 -190 {lab=VDD}
N 2350 -130 2350 -80 {lab=o4}
N 2350 -80 2350 -30 {lab=o4}
N 2350 30 2350 80 {lab=t4_c}
N 2350 80 2350 130 {lab=t4_c}
C {lab_wire.sym} 2350 100 0 1 {name=l420 sig_type=std_logic lab=t4_c}
N 2350 190 2350 340 {lab=VSS}
N 2350 -80 2410 -80 {lab=o4}
N 2410 -80 2450 -80 {lab=o4}
N 2450 -80 2500 -80 {lab=o4}
N 2500 -80 2500 0 {lab=o4}
N 2500 0 2560 0 {lab=o4}
C {lab_wire.sym} 2380 -80 0 0 {name=l421 sig_type=std_logic lab=o4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 0 0 0 {name=Mt5h l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2450 -20 3 0 {name=l422 sig_type=std_logic lab=VSS}
N 2410 -80 2410 10 {lab=o4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 160 0 0 {name=Mt5i l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2410 40 0 0 {name=l423 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2450 40 0 1 {name=l424 sig_type=std_logic lab=ib}
N 2410 70 2410 340 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -160 0 1 {name=Mk1 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 -160 0 1 {name=l501 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2560 -160 0 0 {name=l502 sig_type=std_logic lab=div}
C {sg13g2_pr/sg13_lv_nmos.sym} 1330 40 0 1 {name=Mk2 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 0 0 1 {name=l503 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 40 0 1 {name=Mk3 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 160 0 1 {name=l505 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2560 160 0 0 {name=l506 sig_type=std_logic lab=div}
N 2600 -300 2600 -190 {lab=VDD}
N 2600 -130 2600 -80 {lab=t5_a}
N 2600 -80 2600 -30 {lab=t5_a}
C {lab_wire.sym} 2600 -100 0 1 {name=l507 sig_type=std_logic lab=t5_a}
N 2600 30 2600 80 {lab=x5}
N 2600 80 2600 130 {lab=x5}
N 2600 190 2600 340 {lab=VSS}
N 2600 80 2660 80 {lab=x5}
N 2660 80 2660 0 {lab=x5}
N 2660 0 2710 0 {lab=x5}
C {lab_wire.sym} 2630 80 0 0 {name=l508 sig_type=std_logic lab=x5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2430 40 0 1 {name=Mk4 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2750 -160 0 1 {name=l509 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2710 -160 0 0 {name=l510 sig_type=std_logic lab=o4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 -160 0 1 {name=Mk5 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2750 0 0 1 {name=l511 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 520 -50 0 0 {name=Cw_q1 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 2750 160 0 1 {name=l512 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2710 160 0 0 {name=l513 sig_type=std_logic lab=o4}
N 2750 -300 2750 -190 {lab=VDD}
N 2750 -130 2750 -80 {lab=y5}
N 2750 -80 2750 -30 {lab=y5}
N 2750 30 2750 80 {lab=t5_b}
N 2750 80 2750 130 {lab=t5_b}
C {lab_wire.sym} 2750 100 0 1 {name=l514 sig_type=std_logic lab=t5_b}
N 2750 190 2750 340 {lab=VSS}
N 2750 -80 2820 -80 {lab=y5}
N 2820 -80 2820 -160 {lab=y5}
N 2820 -160 2860 -160 {lab=y5}
N 2820 -80 2820 160 {lab=y5}
N 2820 160 2860 160 {lab=y5}
C {lab_wire.sym} 2785 -80 0 0 {name=l515 sig_type=std_logic lab=y5}
C {sg13g2_pr/cap_cmim.sym} 1350 -50 0 0 {name=Cw_q2 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 2900 -160 0 1 {name=l516 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 660 30 0 0 {name=Cw_ckc model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 2900 0 0 1 {name=l517 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2860 0 0 0 {name=l518 sig_type=std_logic lab=o4}
C {sg13g2_pr/cap_cmim.sym} 1900 -50 0 0 {name=Cw_o3 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 2900 160 0 1 {name=l519 sig_type=std_logic lab=VSS}
N 2900 -300 2900 -190 {lab=VDD}
N 2900 -130 2900 -80 {lab=div}
N 2900 -80 2900 -30 {lab=div}
N 2900 30 2900 80 {lab=t5_c}
N 2900 80 2900 130 {lab=t5_c}
C {lab_wire.sym} 2900 100 0 1 {name=l520 sig_type=std_logic lab=t5_c}
N 2900 190 2900 340 {lab=VSS}
N 2900 -80 2960 -80 {lab=div}
N 2960 -80 3060 -80 {lab=div}
C {sg13g2_pr/cap_cmim.sym} 2450 -50 0 0 {name=Cw_o4 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 2960 -160 0 0 {name=l521 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3000 -160 0 1 {name=l522 sig_type=std_logic lab=VSS}
N 2960 -300 2960 -190 {lab=VDD}
N 2960 -130 2960 -80 {lab=div}
