v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspcdiv: CML-to-CMOS input stage and divide by 32 (sel31 = 0) or 31 (sel31 = 1) on VDD (1.2 V), 2 GHz in, 62.5 MHz out.
Ports: VDD VSS in_p in_n sel31 ib div. div rises a fixed delay after a rising crossing of in_p - in_n.
Input preamplifier: in_p and in_n AC-coupled through 96 fF cap_cmim (8u x 8u) onto the gates of Mdp (in_p, NMOS 4u) and Mon (in_n, NMOS 4.6u), L 0.13u, biased at the ib mirror diode Mib
(NMOS 1u/0.13u carrying the 50 uA of ib) through 20 kohm rppd (w 0.5u l 40u; about 80 MHz high-pass with 96 fF): a pseudo-differential pair, sources at VSS, about 4 x ib per side.
A PMOS mirror (Mpd diode on the in_p side, Mpo output, 4u/0.13u) turns the difference into one output pa, in phase with in_p, that swings from near VSS to near VDD
(hand run, ss 1.14 V -40 C, 2 GHz: 0.01-1.07 V). It needs only one PMOS Vgs plus one NMOS Vds of supply, so its gain holds at ss 1.14 V -40 C, where the landed self-biased
inverters sat between both thresholds and took 400 ps. Mon is 15 % wider than Mdp: with no input pa rests low (0.16-0.35 V at DC at tt, slow, fast, -40 and 105 C) and ck rests low,
so the TSPC flip-flops sit in their precharge phase at DC; the offset (about 30 uA) is a small share of the signal current. Then two inverters (n 1u p 2u, n 2u p 4u) square pa into ck.
Open: at the slow corner the prescaler miscounts at 2.2 GHz (8.8 GHz at the VCO): ck reaches only 1.12 V there; a third inverter fixed the count but lost the DC operating point at
ss -40 C (docs/notes/tspcdiv.md).
Prescaler /4 or /3 at 2 GHz: two 9-transistor TSPC flip-flops (q = not d at the rising ck edge; n 1u, p 1u, output p 1.5u) in a Johnson counter, Q1+ = not Q2, Q2+ = Q1 and not (MC and Q2),
from NAND2 g1 and NAND2 g2 (n 1u, p 1u). Weak keepers (n, p 0.15u / 0.5u) hold the dynamic outputs q1 and q2 (at DC, and while ck is low).
At the slow corner q2 dips to about 0.5 V for about 45 ps at a ck edge where it stays high (hand run, ss 1.14 V 105 C, 8.0 GHz); ckc moves by less than 0.2 V and the count is right; the bench traces the div edge through ckc.
Counter /8: three static transmission-gate master-slave flip-flops (n 0.5u, p 1u, keepers 0.15u / 0.5u) as ripple toggles, the first clocked by ckc = not q2 (each fall of q2, once per prescaler cycle)
through its own clock inverters, the second by o3 and the first's slave node f3_s1 (= not o3), the third by o4 and f4_s1: the complementary clock pairs are there already, and 8 MOS fewer.
Mode: MC = sel31 and o3 and o4 and o5 (NAND3, NOR2 with inverted sel31): one /3 cycle in eight gives 4 x 7 + 3 = 31, else 32. MC matters only in state Q1 Q2 = 11, three ck periods after the counter's clock edge,
so the ripple of the counter has settled when it is sampled. Output: div = two inverters from o5 (n 0.5u p 1u, then n 1u p 2u) into the pfd input and wire (about 25 fF).
Bench figures (benches/divider.sp, driven by two real cmldiv2, 2026-12-19, schematic): ratio 128 at 8.0 GHz (sel31 = 0) and 124 at 7.75 GHz (sel31 = 1) at tt, slow, fast, ss 1.14 V -40 C and ff 1.26 V 105 C;
at the range ends 128 at 8.8 GHz and 124 at 7.0 GHz at all five, except 8.8 GHz at slow (191.8, open). Delay from the in_p - in_n rising crossing to div rising: 766/1105/557 ps at tt/slow/fast,
1040 ps at ss -40 C, 609 ps at ff 105 C, the same for both ratios (from the VCO input through both cmldiv2: 0.80/1.14/0.58 ns).
VDD current 0.59/0.54/0.64 mA (tt/slow/fast, dividing). DC operating point of the cell alone (benches/tspcdiv_op.sp, hand run with the corner headers): found at tt/slow/fast, both sel31. 113 MOS (the landed cell had 129). All MOS L = 0.13u unless given; junction areas from the kit model (as = ad = 0: computed from w and ng).
Wire loads (estimates): cap_cmim 4.9 fF (1.8u x 1.8u) on ck, 2 fF (1.15u x 1.15u) on pa, 1.9 fF (1.14u x 1.14u) on q1 q2 o3 o4 o5 mc.} -200 -1400 0 0 0.3 0.3 {}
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
C {lab_pin.sym} 20 -30 0 0 {name=l1001 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l1002 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l1003 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l1004 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=Cap model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1005 lab=in_p}
C {lab_pin.sym} 200 30 0 0 {name=l1006 lab=a_p}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Can model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l1007 lab=in_n}
C {lab_pin.sym} 400 30 0 0 {name=l1008 lab=a_n}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rbp w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l1009 lab=ib}
C {lab_pin.sym} 600 30 0 0 {name=l1010 lab=a_p}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rbn w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l1011 lab=ib}
C {lab_pin.sym} 800 30 0 0 {name=l1012 lab=a_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mpd l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l1013 lab=pm}
C {lab_pin.sym} 980 0 0 0 {name=l1014 lab=pm}
C {lab_pin.sym} 1020 -30 0 0 {name=l1015 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l1016 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mpo l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l1017 lab=pa}
C {lab_pin.sym} 1180 0 0 0 {name=l1018 lab=pm}
C {lab_pin.sym} 1220 -30 0 0 {name=l1019 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l1020 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=Mdp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l1021 lab=pm}
C {lab_pin.sym} 980 200 0 0 {name=l1022 lab=a_p}
C {lab_pin.sym} 1020 230 0 0 {name=l1023 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l1024 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=Mon l=0.13u w=4.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l1025 lab=pa}
C {lab_pin.sym} 1180 200 0 0 {name=l1026 lab=a_n}
C {lab_pin.sym} 1220 230 0 0 {name=l1027 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l1028 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=Mb1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l1029 lab=pb}
C {lab_pin.sym} 1380 0 0 0 {name=l1030 lab=pa}
C {lab_pin.sym} 1420 -30 0 0 {name=l1031 lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l1032 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=Mb1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l1033 lab=pb}
C {lab_pin.sym} 1380 200 0 0 {name=l1034 lab=pa}
C {lab_pin.sym} 1420 230 0 0 {name=l1035 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l1036 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mb2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l1037 lab=ck}
C {lab_pin.sym} 1580 0 0 0 {name=l1038 lab=pb}
C {lab_pin.sym} 1620 -30 0 0 {name=l1039 lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l1040 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=Mb2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l1041 lab=ck}
C {lab_pin.sym} 1580 200 0 0 {name=l1042 lab=pb}
C {lab_pin.sym} 1620 230 0 0 {name=l1043 lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l1044 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=Cw_pa model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l1045 lab=pa}
C {lab_pin.sym} 1800 30 0 0 {name=l1046 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=Mf1a l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=q87 lab=VDD}
C {lab_pin.sym} 1380 400 0 0 {name=q88 lab=q2}
C {lab_pin.sym} 1420 430 0 0 {name=q89 lab=f1_a}
C {lab_pin.sym} 1420 400 0 0 {name=q90 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mf1b l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=q91 lab=f1_a}
C {lab_pin.sym} -20 600 0 0 {name=q92 lab=ck}
C {lab_pin.sym} 20 630 0 0 {name=q93 lab=f1_x}
C {lab_pin.sym} 20 600 0 0 {name=q94 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=Mf1c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=q95 lab=f1_x}
C {lab_pin.sym} 180 600 0 0 {name=q96 lab=q2}
C {lab_pin.sym} 220 630 0 0 {name=q97 lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=q98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=Mf1d l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=q99 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=q100 lab=ck}
C {lab_pin.sym} 420 630 0 0 {name=q101 lab=f1_y}
C {lab_pin.sym} 420 600 0 0 {name=q102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=Mf1e l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=q103 lab=f1_y}
C {lab_pin.sym} 580 600 0 0 {name=q104 lab=f1_x}
C {lab_pin.sym} 620 630 0 0 {name=q105 lab=f1_b}
C {lab_pin.sym} 620 600 0 0 {name=q106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=Mf1f l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=q107 lab=f1_b}
C {lab_pin.sym} 780 600 0 0 {name=q108 lab=ck}
C {lab_pin.sym} 820 630 0 0 {name=q109 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=q110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=Mf1g l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=q111 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=q112 lab=f1_y}
C {lab_pin.sym} 1020 630 0 0 {name=q113 lab=q1}
C {lab_pin.sym} 1020 600 0 0 {name=q114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Mf1h l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=q115 lab=q1}
C {lab_pin.sym} 1180 600 0 0 {name=q116 lab=ck}
C {lab_pin.sym} 1220 630 0 0 {name=q117 lab=f1_c}
C {lab_pin.sym} 1220 600 0 0 {name=q118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=Mf1i l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=q119 lab=f1_c}
C {lab_pin.sym} 1380 600 0 0 {name=q120 lab=f1_y}
C {lab_pin.sym} 1420 630 0 0 {name=q121 lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=q122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mg1n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=q123 lab=g}
C {lab_pin.sym} -20 800 0 0 {name=q124 lab=mc}
C {lab_pin.sym} 20 830 0 0 {name=q125 lab=g1_s}
C {lab_pin.sym} 20 800 0 0 {name=q126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=Mg1n2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=q127 lab=g1_s}
C {lab_pin.sym} 180 800 0 0 {name=q128 lab=q2}
C {lab_pin.sym} 220 830 0 0 {name=q129 lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=q130 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=Mg1p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=q131 lab=VDD}
C {lab_pin.sym} 380 800 0 0 {name=q132 lab=mc}
C {lab_pin.sym} 420 830 0 0 {name=q133 lab=g}
C {lab_pin.sym} 420 800 0 0 {name=q134 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=Mg1p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=q135 lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=q136 lab=q2}
C {lab_pin.sym} 620 830 0 0 {name=q137 lab=g}
C {lab_pin.sym} 620 800 0 0 {name=q138 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=Mg2n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=q139 lab=d2}
C {lab_pin.sym} 780 800 0 0 {name=q140 lab=q1}
C {lab_pin.sym} 820 830 0 0 {name=q141 lab=g2_s}
C {lab_pin.sym} 820 800 0 0 {name=q142 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=Mg2n2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=q143 lab=g2_s}
C {lab_pin.sym} 980 800 0 0 {name=q144 lab=g}
C {lab_pin.sym} 1020 830 0 0 {name=q145 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=q146 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=Mg2p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=q147 lab=VDD}
C {lab_pin.sym} 1180 800 0 0 {name=q148 lab=q1}
C {lab_pin.sym} 1220 830 0 0 {name=q149 lab=d2}
C {lab_pin.sym} 1220 800 0 0 {name=q150 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=Mg2p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=q151 lab=VDD}
C {lab_pin.sym} 1380 800 0 0 {name=q152 lab=g}
C {lab_pin.sym} 1420 830 0 0 {name=q153 lab=d2}
C {lab_pin.sym} 1420 800 0 0 {name=q154 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=Mf2a l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=q155 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=q156 lab=d2}
C {lab_pin.sym} 20 1030 0 0 {name=q157 lab=f2_a}
C {lab_pin.sym} 20 1000 0 0 {name=q158 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=Mf2b l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=q159 lab=f2_a}
C {lab_pin.sym} 180 1000 0 0 {name=q160 lab=ck}
C {lab_pin.sym} 220 1030 0 0 {name=q161 lab=f2_x}
C {lab_pin.sym} 220 1000 0 0 {name=q162 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=Mf2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=q163 lab=f2_x}
C {lab_pin.sym} 380 1000 0 0 {name=q164 lab=d2}
C {lab_pin.sym} 420 1030 0 0 {name=q165 lab=VSS}
C {lab_pin.sym} 420 1000 0 0 {name=q166 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=Mf2d l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=q167 lab=VDD}
C {lab_pin.sym} 580 1000 0 0 {name=q168 lab=ck}
C {lab_pin.sym} 620 1030 0 0 {name=q169 lab=f2_y}
C {lab_pin.sym} 620 1000 0 0 {name=q170 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=Mf2e l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=q171 lab=f2_y}
C {lab_pin.sym} 780 1000 0 0 {name=q172 lab=f2_x}
C {lab_pin.sym} 820 1030 0 0 {name=q173 lab=f2_b}
C {lab_pin.sym} 820 1000 0 0 {name=q174 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=Mf2f l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=q175 lab=f2_b}
C {lab_pin.sym} 980 1000 0 0 {name=q176 lab=ck}
C {lab_pin.sym} 1020 1030 0 0 {name=q177 lab=VSS}
C {lab_pin.sym} 1020 1000 0 0 {name=q178 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=Mf2g l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=q179 lab=VDD}
C {lab_pin.sym} 1180 1000 0 0 {name=q180 lab=f2_y}
C {lab_pin.sym} 1220 1030 0 0 {name=q181 lab=q2}
C {lab_pin.sym} 1220 1000 0 0 {name=q182 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=Mf2h l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=q183 lab=q2}
C {lab_pin.sym} 1380 1000 0 0 {name=q184 lab=ck}
C {lab_pin.sym} 1420 1030 0 0 {name=q185 lab=f2_c}
C {lab_pin.sym} 1420 1000 0 0 {name=q186 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mf2i l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=q187 lab=f2_c}
C {lab_pin.sym} -20 1200 0 0 {name=q188 lab=f2_y}
C {lab_pin.sym} 20 1230 0 0 {name=q189 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=q190 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=Mi4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=q191 lab=ckc}
C {lab_pin.sym} 180 1200 0 0 {name=q192 lab=q2}
C {lab_pin.sym} 220 1230 0 0 {name=q193 lab=VSS}
C {lab_pin.sym} 220 1200 0 0 {name=q194 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=Mi4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=q195 lab=VDD}
C {lab_pin.sym} 380 1200 0 0 {name=q196 lab=q2}
C {lab_pin.sym} 420 1230 0 0 {name=q197 lab=ckc}
C {lab_pin.sym} 420 1200 0 0 {name=q198 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=Mk1an l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=q199 lab=q1k}
C {lab_pin.sym} 580 1200 0 0 {name=q200 lab=q1}
C {lab_pin.sym} 620 1230 0 0 {name=q201 lab=VSS}
C {lab_pin.sym} 620 1200 0 0 {name=q202 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=Mk1ap l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=q203 lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=q204 lab=q1}
C {lab_pin.sym} 820 1230 0 0 {name=q205 lab=q1k}
C {lab_pin.sym} 820 1200 0 0 {name=q206 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=Mk1bn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=q207 lab=q1}
C {lab_pin.sym} 980 1200 0 0 {name=q208 lab=q1k}
C {lab_pin.sym} 1020 1230 0 0 {name=q209 lab=VSS}
C {lab_pin.sym} 1020 1200 0 0 {name=q210 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=Mk1bp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=q211 lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=q212 lab=q1k}
C {lab_pin.sym} 1220 1230 0 0 {name=q213 lab=q1}
C {lab_pin.sym} 1220 1200 0 0 {name=q214 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=Mk2an l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=q215 lab=q2k}
C {lab_pin.sym} 1380 1200 0 0 {name=q216 lab=q2}
C {lab_pin.sym} 1420 1230 0 0 {name=q217 lab=VSS}
C {lab_pin.sym} 1420 1200 0 0 {name=q218 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=Mk2ap l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=q219 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=q220 lab=q2}
C {lab_pin.sym} 20 1430 0 0 {name=q221 lab=q2k}
C {lab_pin.sym} 20 1400 0 0 {name=q222 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=Mk2bn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=q223 lab=q2}
C {lab_pin.sym} 180 1400 0 0 {name=q224 lab=q2k}
C {lab_pin.sym} 220 1430 0 0 {name=q225 lab=VSS}
C {lab_pin.sym} 220 1400 0 0 {name=q226 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=Mk2bp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=q227 lab=VDD}
C {lab_pin.sym} 380 1400 0 0 {name=q228 lab=q2k}
C {lab_pin.sym} 420 1430 0 0 {name=q229 lab=q2}
C {lab_pin.sym} 420 1400 0 0 {name=q230 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=Mf3ckn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=q231 lab=f3_cb}
C {lab_pin.sym} 580 1400 0 0 {name=q232 lab=ckc}
C {lab_pin.sym} 620 1430 0 0 {name=q233 lab=VSS}
C {lab_pin.sym} 620 1400 0 0 {name=q234 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=Mf3ckp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=q235 lab=VDD}
C {lab_pin.sym} 780 1400 0 0 {name=q236 lab=ckc}
C {lab_pin.sym} 820 1430 0 0 {name=q237 lab=f3_cb}
C {lab_pin.sym} 820 1400 0 0 {name=q238 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=Mf3ccn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=q239 lab=f3_ct}
C {lab_pin.sym} 980 1400 0 0 {name=q240 lab=f3_cb}
C {lab_pin.sym} 1020 1430 0 0 {name=q241 lab=VSS}
C {lab_pin.sym} 1020 1400 0 0 {name=q242 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=Mf3ccp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=q243 lab=VDD}
C {lab_pin.sym} 1180 1400 0 0 {name=q244 lab=f3_cb}
C {lab_pin.sym} 1220 1430 0 0 {name=q245 lab=f3_ct}
C {lab_pin.sym} 1220 1400 0 0 {name=q246 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=Mf3tan l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=q247 lab=f3_s1}
C {lab_pin.sym} 1380 1400 0 0 {name=q248 lab=f3_cb}
C {lab_pin.sym} 1420 1430 0 0 {name=q249 lab=f3_m1}
C {lab_pin.sym} 1420 1400 0 0 {name=q250 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=Mf3tap l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=q251 lab=f3_m1}
C {lab_pin.sym} -20 1600 0 0 {name=q252 lab=f3_ct}
C {lab_pin.sym} 20 1630 0 0 {name=q253 lab=f3_s1}
C {lab_pin.sym} 20 1600 0 0 {name=q254 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=Mf3man l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=q255 lab=f3_m2}
C {lab_pin.sym} 180 1600 0 0 {name=q256 lab=f3_m1}
C {lab_pin.sym} 220 1630 0 0 {name=q257 lab=VSS}
C {lab_pin.sym} 220 1600 0 0 {name=q258 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=Mf3map l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=q259 lab=VDD}
C {lab_pin.sym} 380 1600 0 0 {name=q260 lab=f3_m1}
C {lab_pin.sym} 420 1630 0 0 {name=q261 lab=f3_m2}
C {lab_pin.sym} 420 1600 0 0 {name=q262 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=Mf3mfn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=q263 lab=f3_m3}
C {lab_pin.sym} 580 1600 0 0 {name=q264 lab=f3_m2}
C {lab_pin.sym} 620 1630 0 0 {name=q265 lab=VSS}
C {lab_pin.sym} 620 1600 0 0 {name=q266 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=Mf3mfp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=q267 lab=VDD}
C {lab_pin.sym} 780 1600 0 0 {name=q268 lab=f3_m2}
C {lab_pin.sym} 820 1630 0 0 {name=q269 lab=f3_m3}
C {lab_pin.sym} 820 1600 0 0 {name=q270 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=Mf3tbn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=q271 lab=f3_m3}
C {lab_pin.sym} 980 1600 0 0 {name=q272 lab=f3_ct}
C {lab_pin.sym} 1020 1630 0 0 {name=q273 lab=f3_m1}
C {lab_pin.sym} 1020 1600 0 0 {name=q274 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=Mf3tbp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=q275 lab=f3_m1}
C {lab_pin.sym} 1180 1600 0 0 {name=q276 lab=f3_cb}
C {lab_pin.sym} 1220 1630 0 0 {name=q277 lab=f3_m3}
C {lab_pin.sym} 1220 1600 0 0 {name=q278 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=Mf3tcn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=q279 lab=f3_m2}
C {lab_pin.sym} 1380 1600 0 0 {name=q280 lab=f3_ct}
C {lab_pin.sym} 1420 1630 0 0 {name=q281 lab=f3_s1}
C {lab_pin.sym} 1420 1600 0 0 {name=q282 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=Mf3tcp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=q283 lab=f3_s1}
C {lab_pin.sym} -20 1800 0 0 {name=q284 lab=f3_cb}
C {lab_pin.sym} 20 1830 0 0 {name=q285 lab=f3_m2}
C {lab_pin.sym} 20 1800 0 0 {name=q286 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=Mf3san l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=q287 lab=o3}
C {lab_pin.sym} 180 1800 0 0 {name=q288 lab=f3_s1}
C {lab_pin.sym} 220 1830 0 0 {name=q289 lab=VSS}
C {lab_pin.sym} 220 1800 0 0 {name=q290 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=Mf3sap l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=q291 lab=VDD}
C {lab_pin.sym} 380 1800 0 0 {name=q292 lab=f3_s1}
C {lab_pin.sym} 420 1830 0 0 {name=q293 lab=o3}
C {lab_pin.sym} 420 1800 0 0 {name=q294 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=Mf3sfn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=q295 lab=f3_s3}
C {lab_pin.sym} 580 1800 0 0 {name=q296 lab=o3}
C {lab_pin.sym} 620 1830 0 0 {name=q297 lab=VSS}
C {lab_pin.sym} 620 1800 0 0 {name=q298 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=Mf3sfp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=q299 lab=VDD}
C {lab_pin.sym} 780 1800 0 0 {name=q300 lab=o3}
C {lab_pin.sym} 820 1830 0 0 {name=q301 lab=f3_s3}
C {lab_pin.sym} 820 1800 0 0 {name=q302 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1800 0 0 {name=Mf3tdn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 0 {name=q303 lab=f3_s3}
C {lab_pin.sym} 980 1800 0 0 {name=q304 lab=f3_cb}
C {lab_pin.sym} 1020 1830 0 0 {name=q305 lab=f3_s1}
C {lab_pin.sym} 1020 1800 0 0 {name=q306 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=Mf3tdp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=q307 lab=f3_s1}
C {lab_pin.sym} 1180 1800 0 0 {name=q308 lab=f3_ct}
C {lab_pin.sym} 1220 1830 0 0 {name=q309 lab=f3_s3}
C {lab_pin.sym} 1220 1800 0 0 {name=q310 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=Mf4tan l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=q327 lab=f4_s1}
C {lab_pin.sym} 580 2000 0 0 {name=q328 lab=f3_s1}
C {lab_pin.sym} 620 2030 0 0 {name=q329 lab=f4_m1}
C {lab_pin.sym} 620 2000 0 0 {name=q330 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=Mf4tap l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=q331 lab=f4_m1}
C {lab_pin.sym} 780 2000 0 0 {name=q332 lab=o3}
C {lab_pin.sym} 820 2030 0 0 {name=q333 lab=f4_s1}
C {lab_pin.sym} 820 2000 0 0 {name=q334 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2000 0 0 {name=Mf4man l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=q335 lab=f4_m2}
C {lab_pin.sym} 980 2000 0 0 {name=q336 lab=f4_m1}
C {lab_pin.sym} 1020 2030 0 0 {name=q337 lab=VSS}
C {lab_pin.sym} 1020 2000 0 0 {name=q338 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=Mf4map l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=q339 lab=VDD}
C {lab_pin.sym} 1180 2000 0 0 {name=q340 lab=f4_m1}
C {lab_pin.sym} 1220 2030 0 0 {name=q341 lab=f4_m2}
C {lab_pin.sym} 1220 2000 0 0 {name=q342 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2000 0 0 {name=Mf4mfn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 0 {name=q343 lab=f4_m3}
C {lab_pin.sym} 1380 2000 0 0 {name=q344 lab=f4_m2}
C {lab_pin.sym} 1420 2030 0 0 {name=q345 lab=VSS}
C {lab_pin.sym} 1420 2000 0 0 {name=q346 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=Mf4mfp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=q347 lab=VDD}
C {lab_pin.sym} -20 2200 0 0 {name=q348 lab=f4_m2}
C {lab_pin.sym} 20 2230 0 0 {name=q349 lab=f4_m3}
C {lab_pin.sym} 20 2200 0 0 {name=q350 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2200 0 0 {name=Mf4tbn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 0 {name=q351 lab=f4_m3}
C {lab_pin.sym} 180 2200 0 0 {name=q352 lab=o3}
C {lab_pin.sym} 220 2230 0 0 {name=q353 lab=f4_m1}
C {lab_pin.sym} 220 2200 0 0 {name=q354 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2200 0 0 {name=Mf4tbp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2170 0 0 {name=q355 lab=f4_m1}
C {lab_pin.sym} 380 2200 0 0 {name=q356 lab=f3_s1}
C {lab_pin.sym} 420 2230 0 0 {name=q357 lab=f4_m3}
C {lab_pin.sym} 420 2200 0 0 {name=q358 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2200 0 0 {name=Mf4tcn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 0 {name=q359 lab=f4_m2}
C {lab_pin.sym} 580 2200 0 0 {name=q360 lab=o3}
C {lab_pin.sym} 620 2230 0 0 {name=q361 lab=f4_s1}
C {lab_pin.sym} 620 2200 0 0 {name=q362 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2200 0 0 {name=Mf4tcp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2170 0 0 {name=q363 lab=f4_s1}
C {lab_pin.sym} 780 2200 0 0 {name=q364 lab=f3_s1}
C {lab_pin.sym} 820 2230 0 0 {name=q365 lab=f4_m2}
C {lab_pin.sym} 820 2200 0 0 {name=q366 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2200 0 0 {name=Mf4san l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 0 {name=q367 lab=o4}
C {lab_pin.sym} 980 2200 0 0 {name=q368 lab=f4_s1}
C {lab_pin.sym} 1020 2230 0 0 {name=q369 lab=VSS}
C {lab_pin.sym} 1020 2200 0 0 {name=q370 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=Mf4sap l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 0 {name=q371 lab=VDD}
C {lab_pin.sym} 1180 2200 0 0 {name=q372 lab=f4_s1}
C {lab_pin.sym} 1220 2230 0 0 {name=q373 lab=o4}
C {lab_pin.sym} 1220 2200 0 0 {name=q374 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2200 0 0 {name=Mf4sfn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2170 0 0 {name=q375 lab=f4_s3}
C {lab_pin.sym} 1380 2200 0 0 {name=q376 lab=o4}
C {lab_pin.sym} 1420 2230 0 0 {name=q377 lab=VSS}
C {lab_pin.sym} 1420 2200 0 0 {name=q378 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=Mf4sfp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=q379 lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=q380 lab=o4}
C {lab_pin.sym} 20 2430 0 0 {name=q381 lab=f4_s3}
C {lab_pin.sym} 20 2400 0 0 {name=q382 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2400 0 0 {name=Mf4tdn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=q383 lab=f4_s3}
C {lab_pin.sym} 180 2400 0 0 {name=q384 lab=f3_s1}
C {lab_pin.sym} 220 2430 0 0 {name=q385 lab=f4_s1}
C {lab_pin.sym} 220 2400 0 0 {name=q386 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=Mf4tdp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=q387 lab=f4_s1}
C {lab_pin.sym} 380 2400 0 0 {name=q388 lab=o3}
C {lab_pin.sym} 420 2430 0 0 {name=q389 lab=f4_s3}
C {lab_pin.sym} 420 2400 0 0 {name=q390 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2400 0 0 {name=Mf5tan l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 0 {name=q407 lab=f5_s1}
C {lab_pin.sym} 1380 2400 0 0 {name=q408 lab=f4_s1}
C {lab_pin.sym} 1420 2430 0 0 {name=q409 lab=f5_m1}
C {lab_pin.sym} 1420 2400 0 0 {name=q410 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=Mf5tap l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=q411 lab=f5_m1}
C {lab_pin.sym} -20 2600 0 0 {name=q412 lab=o4}
C {lab_pin.sym} 20 2630 0 0 {name=q413 lab=f5_s1}
C {lab_pin.sym} 20 2600 0 0 {name=q414 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2600 0 0 {name=Mf5man l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=q415 lab=f5_m2}
C {lab_pin.sym} 180 2600 0 0 {name=q416 lab=f5_m1}
C {lab_pin.sym} 220 2630 0 0 {name=q417 lab=VSS}
C {lab_pin.sym} 220 2600 0 0 {name=q418 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2600 0 0 {name=Mf5map l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2570 0 0 {name=q419 lab=VDD}
C {lab_pin.sym} 380 2600 0 0 {name=q420 lab=f5_m1}
C {lab_pin.sym} 420 2630 0 0 {name=q421 lab=f5_m2}
C {lab_pin.sym} 420 2600 0 0 {name=q422 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2600 0 0 {name=Mf5mfn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2570 0 0 {name=q423 lab=f5_m3}
C {lab_pin.sym} 580 2600 0 0 {name=q424 lab=f5_m2}
C {lab_pin.sym} 620 2630 0 0 {name=q425 lab=VSS}
C {lab_pin.sym} 620 2600 0 0 {name=q426 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2600 0 0 {name=Mf5mfp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 0 {name=q427 lab=VDD}
C {lab_pin.sym} 780 2600 0 0 {name=q428 lab=f5_m2}
C {lab_pin.sym} 820 2630 0 0 {name=q429 lab=f5_m3}
C {lab_pin.sym} 820 2600 0 0 {name=q430 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2600 0 0 {name=Mf5tbn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2570 0 0 {name=q431 lab=f5_m3}
C {lab_pin.sym} 980 2600 0 0 {name=q432 lab=o4}
C {lab_pin.sym} 1020 2630 0 0 {name=q433 lab=f5_m1}
C {lab_pin.sym} 1020 2600 0 0 {name=q434 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2600 0 0 {name=Mf5tbp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=q435 lab=f5_m1}
C {lab_pin.sym} 1180 2600 0 0 {name=q436 lab=f4_s1}
C {lab_pin.sym} 1220 2630 0 0 {name=q437 lab=f5_m3}
C {lab_pin.sym} 1220 2600 0 0 {name=q438 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2600 0 0 {name=Mf5tcn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2570 0 0 {name=q439 lab=f5_m2}
C {lab_pin.sym} 1380 2600 0 0 {name=q440 lab=o4}
C {lab_pin.sym} 1420 2630 0 0 {name=q441 lab=f5_s1}
C {lab_pin.sym} 1420 2600 0 0 {name=q442 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=Mf5tcp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=q443 lab=f5_s1}
C {lab_pin.sym} -20 2800 0 0 {name=q444 lab=f4_s1}
C {lab_pin.sym} 20 2830 0 0 {name=q445 lab=f5_m2}
C {lab_pin.sym} 20 2800 0 0 {name=q446 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2800 0 0 {name=Mf5san l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2770 0 0 {name=q447 lab=o5}
C {lab_pin.sym} 180 2800 0 0 {name=q448 lab=f5_s1}
C {lab_pin.sym} 220 2830 0 0 {name=q449 lab=VSS}
C {lab_pin.sym} 220 2800 0 0 {name=q450 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2800 0 0 {name=Mf5sap l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2770 0 0 {name=q451 lab=VDD}
C {lab_pin.sym} 380 2800 0 0 {name=q452 lab=f5_s1}
C {lab_pin.sym} 420 2830 0 0 {name=q453 lab=o5}
C {lab_pin.sym} 420 2800 0 0 {name=q454 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2800 0 0 {name=Mf5sfn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2770 0 0 {name=q455 lab=f5_s3}
C {lab_pin.sym} 580 2800 0 0 {name=q456 lab=o5}
C {lab_pin.sym} 620 2830 0 0 {name=q457 lab=VSS}
C {lab_pin.sym} 620 2800 0 0 {name=q458 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2800 0 0 {name=Mf5sfp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2770 0 0 {name=q459 lab=VDD}
C {lab_pin.sym} 780 2800 0 0 {name=q460 lab=o5}
C {lab_pin.sym} 820 2830 0 0 {name=q461 lab=f5_s3}
C {lab_pin.sym} 820 2800 0 0 {name=q462 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2800 0 0 {name=Mf5tdn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2770 0 0 {name=q463 lab=f5_s3}
C {lab_pin.sym} 980 2800 0 0 {name=q464 lab=f4_s1}
C {lab_pin.sym} 1020 2830 0 0 {name=q465 lab=f5_s1}
C {lab_pin.sym} 1020 2800 0 0 {name=q466 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2800 0 0 {name=Mf5tdp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 0 {name=q467 lab=f5_s1}
C {lab_pin.sym} 1180 2800 0 0 {name=q468 lab=o4}
C {lab_pin.sym} 1220 2830 0 0 {name=q469 lab=f5_s3}
C {lab_pin.sym} 1220 2800 0 0 {name=q470 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2800 0 0 {name=Mi5n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2770 0 0 {name=q471 lab=nsel}
C {lab_pin.sym} 1380 2800 0 0 {name=q472 lab=sel31}
C {lab_pin.sym} 1420 2830 0 0 {name=q473 lab=VSS}
C {lab_pin.sym} 1420 2800 0 0 {name=q474 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=Mi5p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=q475 lab=VDD}
C {lab_pin.sym} -20 3000 0 0 {name=q476 lab=sel31}
C {lab_pin.sym} 20 3030 0 0 {name=q477 lab=nsel}
C {lab_pin.sym} 20 3000 0 0 {name=q478 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3000 0 0 {name=Mg3n1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2970 0 0 {name=q479 lab=n345}
C {lab_pin.sym} 180 3000 0 0 {name=q480 lab=o3}
C {lab_pin.sym} 220 3030 0 0 {name=q481 lab=g3_s1}
C {lab_pin.sym} 220 3000 0 0 {name=q482 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=Mg3n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2970 0 0 {name=q483 lab=g3_s1}
C {lab_pin.sym} 380 3000 0 0 {name=q484 lab=o4}
C {lab_pin.sym} 420 3030 0 0 {name=q485 lab=g3_s2}
C {lab_pin.sym} 420 3000 0 0 {name=q486 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3000 0 0 {name=Mg3n3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2970 0 0 {name=q487 lab=g3_s2}
C {lab_pin.sym} 580 3000 0 0 {name=q488 lab=o5}
C {lab_pin.sym} 620 3030 0 0 {name=q489 lab=VSS}
C {lab_pin.sym} 620 3000 0 0 {name=q490 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3000 0 0 {name=Mg3p1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2970 0 0 {name=q491 lab=VDD}
C {lab_pin.sym} 780 3000 0 0 {name=q492 lab=o3}
C {lab_pin.sym} 820 3030 0 0 {name=q493 lab=n345}
C {lab_pin.sym} 820 3000 0 0 {name=q494 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3000 0 0 {name=Mg3p2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2970 0 0 {name=q495 lab=VDD}
C {lab_pin.sym} 980 3000 0 0 {name=q496 lab=o4}
C {lab_pin.sym} 1020 3030 0 0 {name=q497 lab=n345}
C {lab_pin.sym} 1020 3000 0 0 {name=q498 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=Mg3p3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 0 {name=q499 lab=VDD}
C {lab_pin.sym} 1180 3000 0 0 {name=q500 lab=o5}
C {lab_pin.sym} 1220 3030 0 0 {name=q501 lab=n345}
C {lab_pin.sym} 1220 3000 0 0 {name=q502 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3000 0 0 {name=Mg4n1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2970 0 0 {name=q503 lab=mc}
C {lab_pin.sym} 1380 3000 0 0 {name=q504 lab=nsel}
C {lab_pin.sym} 1420 3030 0 0 {name=q505 lab=VSS}
C {lab_pin.sym} 1420 3000 0 0 {name=q506 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=Mg4n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=q507 lab=mc}
C {lab_pin.sym} -20 3200 0 0 {name=q508 lab=n345}
C {lab_pin.sym} 20 3230 0 0 {name=q509 lab=VSS}
C {lab_pin.sym} 20 3200 0 0 {name=q510 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3200 0 0 {name=Mg4p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3170 0 0 {name=q511 lab=VDD}
C {lab_pin.sym} 180 3200 0 0 {name=q512 lab=nsel}
C {lab_pin.sym} 220 3230 0 0 {name=q513 lab=g4_s}
C {lab_pin.sym} 220 3200 0 0 {name=q514 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3200 0 0 {name=Mg4p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3170 0 0 {name=q515 lab=g4_s}
C {lab_pin.sym} 380 3200 0 0 {name=q516 lab=n345}
C {lab_pin.sym} 420 3230 0 0 {name=q517 lab=mc}
C {lab_pin.sym} 420 3200 0 0 {name=q518 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3200 0 0 {name=Mi6n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3170 0 0 {name=q519 lab=o5b}
C {lab_pin.sym} 580 3200 0 0 {name=q520 lab=o5}
C {lab_pin.sym} 620 3230 0 0 {name=q521 lab=VSS}
C {lab_pin.sym} 620 3200 0 0 {name=q522 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3200 0 0 {name=Mi6p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3170 0 0 {name=q523 lab=VDD}
C {lab_pin.sym} 780 3200 0 0 {name=q524 lab=o5}
C {lab_pin.sym} 820 3230 0 0 {name=q525 lab=o5b}
C {lab_pin.sym} 820 3200 0 0 {name=q526 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3200 0 0 {name=Mi7n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3170 0 0 {name=q527 lab=div}
C {lab_pin.sym} 980 3200 0 0 {name=q528 lab=o5b}
C {lab_pin.sym} 1020 3230 0 0 {name=q529 lab=VSS}
C {lab_pin.sym} 1020 3200 0 0 {name=q530 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3200 0 0 {name=Mi7p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 0 {name=q531 lab=VDD}
C {lab_pin.sym} 1180 3200 0 0 {name=q532 lab=o5b}
C {lab_pin.sym} 1220 3230 0 0 {name=q533 lab=div}
C {lab_pin.sym} 1220 3200 0 0 {name=q534 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1400 3200 0 0 {name=Cw_ck model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 3170 0 0 {name=q535 lab=ck}
C {lab_pin.sym} 1400 3230 0 0 {name=q536 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 3400 0 0 {name=Cw_q1 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3370 0 0 {name=q537 lab=q1}
C {lab_pin.sym} 0 3430 0 0 {name=q538 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 3400 0 0 {name=Cw_q2 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 200 3370 0 0 {name=q539 lab=q2}
C {lab_pin.sym} 200 3430 0 0 {name=q540 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 3400 0 0 {name=Cw_o3 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 400 3370 0 0 {name=q541 lab=o3}
C {lab_pin.sym} 400 3430 0 0 {name=q542 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 3400 0 0 {name=Cw_o4 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 600 3370 0 0 {name=q543 lab=o4}
C {lab_pin.sym} 600 3430 0 0 {name=q544 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 3400 0 0 {name=Cw_o5 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 800 3370 0 0 {name=q545 lab=o5}
C {lab_pin.sym} 800 3430 0 0 {name=q546 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 3400 0 0 {name=Cw_mc model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 3370 0 0 {name=q547 lab=mc}
C {lab_pin.sym} 1000 3430 0 0 {name=q548 lab=VSS}
