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
Wire loads (estimates): cap_cmim 4.9 fF (1.8u x 1.8u) on ck, 2 fF (1.15u x 1.15u) on pa, 1.9 fF (1.14u x 1.14u) on q1 q2 ckc o3 o4; div's wire is at the level above (spice/ebsc_analog.spice).} -200 -1400 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
N -200 0 -160 0 {lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
N -200 40 -160 40 {lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=in_p}
N -200 80 -160 80 {lab=in_p}
C {ipin.sym} -200 120 0 0 {name=p3 lab=in_n}
N -200 120 -160 120 {lab=in_n}
C {ipin.sym} -200 160 0 0 {name=p4 lab=sel31}
N -200 160 -160 160 {lab=sel31}
C {ipin.sym} -200 200 0 0 {name=p5 lab=ib}
N -200 200 -160 200 {lab=ib}
C {opin.sym} -200 240 0 0 {name=p6 lab=div}
N -200 240 -160 240 {lab=div}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mib l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=Cap model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=in_p}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=a_p}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Can model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=in_n}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=a_n}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rbp w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=a_p}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rbn w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 800 30 0 0 {name=l12 lab=a_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mpd l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l13 lab=pm}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=pm}
C {lab_pin.sym} 1020 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mpo l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=pa}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=pm}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=Mdn l=0.13u w=4.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l21 lab=pm}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=a_n}
C {lab_pin.sym} 1420 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mop l=0.13u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=pa}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=a_p}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=Mckp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=pa}
C {lab_pin.sym} 220 170 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Mckn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=ck}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=pa}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=Cw_pa model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l37 lab=pa}
C {lab_pin.sym} 600 230 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=Cw_ck model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l39 lab=ck}
C {lab_pin.sym} 800 230 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=Mf1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l41 lab=f1_a}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=q2}
C {lab_pin.sym} 1020 170 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=Mf1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l45 lab=f1_x}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 1220 170 0 0 {name=l47 lab=f1_a}
C {lab_pin.sym} 1220 200 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=Mf1c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l49 lab=f1_x}
C {lab_pin.sym} 1380 200 0 0 {name=l50 lab=q2}
C {lab_pin.sym} 1420 230 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mf1d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l53 lab=f1_y}
C {lab_pin.sym} -20 400 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 20 370 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mf1e l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l57 lab=f1_y}
C {lab_pin.sym} 180 400 0 0 {name=l58 lab=f1_x}
C {lab_pin.sym} 220 430 0 0 {name=l59 lab=f1_b}
C {lab_pin.sym} 220 400 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Mf1f l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l61 lab=f1_b}
C {lab_pin.sym} 380 400 0 0 {name=l62 lab=ck}
C {lab_pin.sym} 420 430 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=Mf1g l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l65 lab=q1}
C {lab_pin.sym} 580 400 0 0 {name=l66 lab=f1_y}
C {lab_pin.sym} 620 370 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 620 400 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=Mf1h l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l69 lab=q1}
C {lab_pin.sym} 780 400 0 0 {name=l70 lab=ck}
C {lab_pin.sym} 820 430 0 0 {name=l71 lab=f1_c}
C {lab_pin.sym} 820 400 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=Mf1i l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l73 lab=f1_c}
C {lab_pin.sym} 980 400 0 0 {name=l74 lab=f1_y}
C {lab_pin.sym} 1020 430 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=Mi1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l77 lab=ckc}
C {lab_pin.sym} 1180 400 0 0 {name=l78 lab=q1}
C {lab_pin.sym} 1220 430 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=Mi1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 0 {name=l81 lab=ckc}
C {lab_pin.sym} 1380 400 0 0 {name=l82 lab=q1}
C {lab_pin.sym} 1420 370 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1420 400 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mf2a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l85 lab=f2_a}
C {lab_pin.sym} -20 600 0 0 {name=l86 lab=ckc}
C {lab_pin.sym} 20 570 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Mf2p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l89 lab=f2_p}
C {lab_pin.sym} 180 600 0 0 {name=l90 lab=q2}
C {lab_pin.sym} 220 570 0 0 {name=l91 lab=f2_a}
C {lab_pin.sym} 220 600 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=Mf2b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l93 lab=f2_x}
C {lab_pin.sym} 380 600 0 0 {name=l94 lab=ck}
C {lab_pin.sym} 420 570 0 0 {name=l95 lab=f2_p}
C {lab_pin.sym} 420 600 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=Mf2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l97 lab=f2_x}
C {lab_pin.sym} 580 600 0 0 {name=l98 lab=ckc}
C {lab_pin.sym} 620 630 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=Mf2m1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l101 lab=f2_x}
C {lab_pin.sym} 780 600 0 0 {name=l102 lab=sel31}
C {lab_pin.sym} 820 630 0 0 {name=l103 lab=f2_m1}
C {lab_pin.sym} 820 600 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=Mf2m2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l105 lab=f2_m1}
C {lab_pin.sym} 980 600 0 0 {name=l106 lab=x4}
C {lab_pin.sym} 1020 630 0 0 {name=l107 lab=f2_m2}
C {lab_pin.sym} 1020 600 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Mf2m3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l109 lab=f2_m2}
C {lab_pin.sym} 1180 600 0 0 {name=l110 lab=x5}
C {lab_pin.sym} 1220 630 0 0 {name=l111 lab=f2_m3}
C {lab_pin.sym} 1220 600 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=Mf2m4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l113 lab=f2_m3}
C {lab_pin.sym} 1380 600 0 0 {name=l114 lab=q2}
C {lab_pin.sym} 1420 630 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Mf2d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l117 lab=f2_y}
C {lab_pin.sym} -20 800 0 0 {name=l118 lab=ck}
C {lab_pin.sym} 20 770 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=Mf2e l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l121 lab=f2_y}
C {lab_pin.sym} 180 800 0 0 {name=l122 lab=f2_x}
C {lab_pin.sym} 220 830 0 0 {name=l123 lab=f2_b}
C {lab_pin.sym} 220 800 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=Mf2f l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l125 lab=f2_b}
C {lab_pin.sym} 380 800 0 0 {name=l126 lab=ck}
C {lab_pin.sym} 420 830 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=Mf2g l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l129 lab=q2}
C {lab_pin.sym} 580 800 0 0 {name=l130 lab=f2_y}
C {lab_pin.sym} 620 770 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 620 800 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=Mf2h l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l133 lab=q2}
C {lab_pin.sym} 780 800 0 0 {name=l134 lab=ck}
C {lab_pin.sym} 820 830 0 0 {name=l135 lab=f2_c}
C {lab_pin.sym} 820 800 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=Mf2i l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l137 lab=f2_c}
C {lab_pin.sym} 980 800 0 0 {name=l138 lab=f2_y}
C {lab_pin.sym} 1020 830 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=Mt3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l141 lab=t3_a}
C {lab_pin.sym} 1180 800 0 0 {name=l142 lab=o3}
C {lab_pin.sym} 1220 770 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 1220 800 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=Mt3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l145 lab=x3}
C {lab_pin.sym} 1380 800 0 0 {name=l146 lab=ckc}
C {lab_pin.sym} 1420 770 0 0 {name=l147 lab=t3_a}
C {lab_pin.sym} 1420 800 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mt3c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l149 lab=x3}
C {lab_pin.sym} -20 1000 0 0 {name=l150 lab=o3}
C {lab_pin.sym} 20 1030 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=Mt3d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l153 lab=y3}
C {lab_pin.sym} 180 1000 0 0 {name=l154 lab=ckc}
C {lab_pin.sym} 220 970 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 220 1000 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=Mt3e l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l157 lab=y3}
C {lab_pin.sym} 380 1000 0 0 {name=l158 lab=x3}
C {lab_pin.sym} 420 1030 0 0 {name=l159 lab=t3_b}
C {lab_pin.sym} 420 1000 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=Mt3f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l161 lab=t3_b}
C {lab_pin.sym} 580 1000 0 0 {name=l162 lab=ckc}
C {lab_pin.sym} 620 1030 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 620 1000 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=Mt3g l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l165 lab=o3}
C {lab_pin.sym} 780 1000 0 0 {name=l166 lab=y3}
C {lab_pin.sym} 820 970 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 820 1000 0 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=Mt3h l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l169 lab=o3}
C {lab_pin.sym} 980 1000 0 0 {name=l170 lab=ckc}
C {lab_pin.sym} 1020 1030 0 0 {name=l171 lab=t3_c}
C {lab_pin.sym} 1020 1000 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=Mt3i l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l173 lab=t3_c}
C {lab_pin.sym} 1180 1000 0 0 {name=l174 lab=y3}
C {lab_pin.sym} 1220 1030 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1220 1000 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=Mt4a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1030 0 0 {name=l177 lab=t4_a}
C {lab_pin.sym} 1380 1000 0 0 {name=l178 lab=o4}
C {lab_pin.sym} 1420 970 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 1420 1000 0 0 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mt4b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l181 lab=x4}
C {lab_pin.sym} -20 1200 0 0 {name=l182 lab=o3}
C {lab_pin.sym} 20 1170 0 0 {name=l183 lab=t4_a}
C {lab_pin.sym} 20 1200 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=Mt4c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l185 lab=x4}
C {lab_pin.sym} 180 1200 0 0 {name=l186 lab=o4}
C {lab_pin.sym} 220 1230 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 220 1200 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=Mt4d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l189 lab=y4}
C {lab_pin.sym} 380 1200 0 0 {name=l190 lab=o3}
C {lab_pin.sym} 420 1170 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 420 1200 0 0 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=Mt4e l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l193 lab=y4}
C {lab_pin.sym} 580 1200 0 0 {name=l194 lab=x4}
C {lab_pin.sym} 620 1230 0 0 {name=l195 lab=t4_b}
C {lab_pin.sym} 620 1200 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=Mt4f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l197 lab=t4_b}
C {lab_pin.sym} 780 1200 0 0 {name=l198 lab=o3}
C {lab_pin.sym} 820 1230 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=Mt4g l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=l201 lab=o4}
C {lab_pin.sym} 980 1200 0 0 {name=l202 lab=y4}
C {lab_pin.sym} 1020 1170 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 1020 1200 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=Mt4h l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l205 lab=o4}
C {lab_pin.sym} 1180 1200 0 0 {name=l206 lab=o3}
C {lab_pin.sym} 1220 1230 0 0 {name=l207 lab=t4_c}
C {lab_pin.sym} 1220 1200 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=Mt4i l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l209 lab=t4_c}
C {lab_pin.sym} 1380 1200 0 0 {name=l210 lab=y4}
C {lab_pin.sym} 1420 1230 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 1420 1200 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=Mt5a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l213 lab=t5_a}
C {lab_pin.sym} -20 1400 0 0 {name=l214 lab=div}
C {lab_pin.sym} 20 1370 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 20 1400 0 0 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=Mt5b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l217 lab=x5}
C {lab_pin.sym} 180 1400 0 0 {name=l218 lab=o4}
C {lab_pin.sym} 220 1370 0 0 {name=l219 lab=t5_a}
C {lab_pin.sym} 220 1400 0 0 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=Mt5c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l221 lab=x5}
C {lab_pin.sym} 380 1400 0 0 {name=l222 lab=div}
C {lab_pin.sym} 420 1430 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 420 1400 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=Mt5d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1430 0 0 {name=l225 lab=y5}
C {lab_pin.sym} 580 1400 0 0 {name=l226 lab=o4}
C {lab_pin.sym} 620 1370 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 620 1400 0 0 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=Mt5e l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l229 lab=y5}
C {lab_pin.sym} 780 1400 0 0 {name=l230 lab=x5}
C {lab_pin.sym} 820 1430 0 0 {name=l231 lab=t5_b}
C {lab_pin.sym} 820 1400 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=Mt5f l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l233 lab=t5_b}
C {lab_pin.sym} 980 1400 0 0 {name=l234 lab=o4}
C {lab_pin.sym} 1020 1430 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 1020 1400 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=Mt5g l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 0 {name=l237 lab=div}
C {lab_pin.sym} 1180 1400 0 0 {name=l238 lab=y5}
C {lab_pin.sym} 1220 1370 0 0 {name=l239 lab=VDD}
C {lab_pin.sym} 1220 1400 0 0 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=Mt5h l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l241 lab=div}
C {lab_pin.sym} 1380 1400 0 0 {name=l242 lab=o4}
C {lab_pin.sym} 1420 1430 0 0 {name=l243 lab=t5_c}
C {lab_pin.sym} 1420 1400 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=Mt5i l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l245 lab=t5_c}
C {lab_pin.sym} -20 1600 0 0 {name=l246 lab=y5}
C {lab_pin.sym} 20 1630 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=Mk1 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 0 {name=l249 lab=q1}
C {lab_pin.sym} 180 1600 0 0 {name=l250 lab=VSS}
C {lab_pin.sym} 220 1570 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 220 1600 0 0 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=Mk2 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l253 lab=q2}
C {lab_pin.sym} 380 1600 0 0 {name=l254 lab=ib}
C {lab_pin.sym} 420 1630 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 420 1600 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=Mk3 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l257 lab=o3}
C {lab_pin.sym} 580 1600 0 0 {name=l258 lab=ib}
C {lab_pin.sym} 620 1630 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} 620 1600 0 0 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=Mk4 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l261 lab=o4}
C {lab_pin.sym} 780 1600 0 0 {name=l262 lab=ib}
C {lab_pin.sym} 820 1630 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 820 1600 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=Mk5 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 0 {name=l265 lab=div}
C {lab_pin.sym} 980 1600 0 0 {name=l266 lab=VSS}
C {lab_pin.sym} 1020 1570 0 0 {name=l267 lab=VDD}
C {lab_pin.sym} 1020 1600 0 0 {name=l268 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=Cw_q1 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l269 lab=q1}
C {lab_pin.sym} 1200 1630 0 0 {name=l270 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 1600 0 0 {name=Cw_q2 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 0 {name=l271 lab=q2}
C {lab_pin.sym} 1400 1630 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=Cw_ckc model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l273 lab=ckc}
C {lab_pin.sym} 0 1830 0 0 {name=l274 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 1800 0 0 {name=Cw_o3 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1770 0 0 {name=l275 lab=o3}
C {lab_pin.sym} 200 1830 0 0 {name=l276 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1800 0 0 {name=Cw_o4 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l277 lab=o4}
C {lab_pin.sym} 400 1830 0 0 {name=l278 lab=VSS}
