v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refbuf: squares the 250 MHz reference and divides it by 4. Ports: VDD VSS ref_in rst_n ref_ck ref4. CMOS on VDD (1.2 V).
Squarer: ref_in (0..VDD through 50 ohm, or a 0..VDD sine; DC-coupled, see docs/notes/refbuf.md) -> inverter Mi1 (n 0.8u p 1.6u) -> node b -> inverter Mi2 (n 3u p 6u) -> ref_ck.
Two stages only: less delay and fewer noisy stages than a four-stage taper; Mi2 drives the pulsegen input (inv_2), 6 fF of wire and the clock gates of the first flip-flop
(about 14 fF) with 20-80 % edges of 33/46/25 ps (rise, tt/slow/fast); ref_in to ref_ck delay 111/149/87 ps (benches/refbuf.sp, 2026-12-19, schematic).
Divide by 4: two static master-slave toggle flip-flops (transmission gates n 0.5u p 0.5u, clocked-inverter keepers n 0.3u p 0.3u), D = the slave node s, so q toggles on each rising clock edge.
The first is clocked by ref_ck and b (its complement, one inverter earlier), the second by q1 and q1b (inverter Mc2, n 0.3u p 0.6u).
Reset, asynchronous, from rst_n (VDD level, low = reset): the master's forward gate is a NOR2 of m and rst (rst = not rst_n, inverter Mr, n 0.3u p 0.6u), the slave's a NAND2 of s and rst_n.
In reset the master output mo is 0 and q is 1, the value that the slave would pass from mo, so every node is driven in either clock phase and the release changes no node:
q1 falls at the first rising ref_ck edge after rst_n rises, q2 at the second, and ref4 = not q2 (inverter Mo4, n 1u p 2u, for 20 fF of wire plus the pfd and logic inputs) is low in reset
and rises at the second rising edge of ref_ck after the release (a release within a gate delay of a ref_ck edge may take either of two adjacent edges).
ref_in to ref4 rising 535/768/383 ps, ref4 edges 79/118/53 ps with 25 fF, rst_n to ref4 low 203/285/145 ps (tt/slow/fast, benches/refbuf.sp, 2026-12-19, schematic).
Sizes: NOR2 p 1u series pair, n 0.5u; NAND2 n 0.6u series pair, p 0.5u; all L = 0.13u; junction areas from the kit model (as = ad = 0 computed from w and ng). 50 MOS in all (the kit-cell version had 80).
Wire loads (estimates): cap_cmim Cw_b, Cw_q1, Cw_q1b, Cw_q2, Cw_rst, 2 fF each (1.15u x 1.15u).} -400 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ref_in}
C {ipin.sym} -400 120 0 0 {name=p4 lab=rst_n}
C {opin.sym} -400 160 0 0 {name=p5 lab=ref_ck}
C {opin.sym} -400 200 0 0 {name=p6 lab=ref4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mi1p l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=ref_in}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=Mi1n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l11 lab=b}
C {lab_pin.sym} -20 120 0 0 {name=l12 lab=ref_in}
C {lab_pin.sym} 20 150 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 20 120 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mi2p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=ref_ck}
C {lab_pin.sym} 180 0 0 0 {name=l16 lab=b}
C {lab_pin.sym} 220 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=Mi2n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l19 lab=ref_ck}
C {lab_pin.sym} 180 120 0 0 {name=l20 lab=b}
C {lab_pin.sym} 220 150 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 220 120 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mrp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=rst}
C {lab_pin.sym} 580 0 0 0 {name=l24 lab=rst_n}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=Mrn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l27 lab=rst}
C {lab_pin.sym} 580 120 0 0 {name=l28 lab=rst_n}
C {lab_pin.sym} 620 150 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 620 120 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mt1an l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l31 lab=s1}
C {lab_pin.sym} -20 400 0 0 {name=l32 lab=b}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=m1}
C {lab_pin.sym} 20 400 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=Mt1ap l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l35 lab=s1}
C {lab_pin.sym} -20 280 0 0 {name=l36 lab=ref_ck}
C {lab_pin.sym} 20 250 0 0 {name=l37 lab=m1}
C {lab_pin.sym} 20 280 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=Mr1ap l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l39 lab=na1}
C {lab_pin.sym} 180 160 0 0 {name=l40 lab=rst}
C {lab_pin.sym} 220 130 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 220 160 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 280 0 0 {name=Mr1bp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 0 {name=l43 lab=mo1}
C {lab_pin.sym} 180 280 0 0 {name=l44 lab=m1}
C {lab_pin.sym} 220 250 0 0 {name=l45 lab=na1}
C {lab_pin.sym} 220 280 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mr1an l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l47 lab=mo1}
C {lab_pin.sym} 180 400 0 0 {name=l48 lab=m1}
C {lab_pin.sym} 220 430 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Mr1bn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l51 lab=mo1}
C {lab_pin.sym} 380 400 0 0 {name=l52 lab=rst}
C {lab_pin.sym} 420 430 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=Mk1ap l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l55 lab=fa1}
C {lab_pin.sym} 580 200 0 0 {name=l56 lab=mo1}
C {lab_pin.sym} 620 170 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 620 200 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 320 0 0 {name=Mk1bp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 350 0 0 {name=l59 lab=m1}
C {lab_pin.sym} 580 320 0 0 {name=l60 lab=b}
C {lab_pin.sym} 620 290 0 0 {name=l61 lab=fa1}
C {lab_pin.sym} 620 320 0 0 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=Mk1bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 0 {name=l63 lab=m1}
C {lab_pin.sym} 580 440 0 0 {name=l64 lab=ref_ck}
C {lab_pin.sym} 620 470 0 0 {name=l65 lab=fb1}
C {lab_pin.sym} 620 440 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 560 0 0 {name=Mk1an l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l67 lab=fb1}
C {lab_pin.sym} 580 560 0 0 {name=l68 lab=mo1}
C {lab_pin.sym} 620 590 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 620 560 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=Mt1bn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l71 lab=mo1}
C {lab_pin.sym} 780 400 0 0 {name=l72 lab=ref_ck}
C {lab_pin.sym} 820 430 0 0 {name=l73 lab=s1}
C {lab_pin.sym} 820 400 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 280 0 0 {name=Mt1bp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 310 0 0 {name=l75 lab=mo1}
C {lab_pin.sym} 780 280 0 0 {name=l76 lab=b}
C {lab_pin.sym} 820 250 0 0 {name=l77 lab=s1}
C {lab_pin.sym} 820 280 0 0 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 280 0 0 {name=Mn1cp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 310 0 0 {name=l79 lab=q1}
C {lab_pin.sym} 980 280 0 0 {name=l80 lab=s1}
C {lab_pin.sym} 1020 250 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1020 280 0 0 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 280 0 0 {name=Mn1dp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 310 0 0 {name=l83 lab=q1}
C {lab_pin.sym} 1180 280 0 0 {name=l84 lab=rst_n}
C {lab_pin.sym} 1220 250 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1220 280 0 0 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=Mn1cn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l87 lab=q1}
C {lab_pin.sym} 980 400 0 0 {name=l88 lab=s1}
C {lab_pin.sym} 1020 430 0 0 {name=l89 lab=nb1}
C {lab_pin.sym} 1020 400 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 520 0 0 {name=Mn1dn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 490 0 0 {name=l91 lab=nb1}
C {lab_pin.sym} 980 520 0 0 {name=l92 lab=rst_n}
C {lab_pin.sym} 1020 550 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1020 520 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=Mk1cp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l95 lab=ga1}
C {lab_pin.sym} 1380 200 0 0 {name=l96 lab=q1}
C {lab_pin.sym} 1420 170 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1420 200 0 0 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=Mk1dp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 350 0 0 {name=l99 lab=s1}
C {lab_pin.sym} 1380 320 0 0 {name=l100 lab=ref_ck}
C {lab_pin.sym} 1420 290 0 0 {name=l101 lab=ga1}
C {lab_pin.sym} 1420 320 0 0 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 440 0 0 {name=Mk1dn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 410 0 0 {name=l103 lab=s1}
C {lab_pin.sym} 1380 440 0 0 {name=l104 lab=b}
C {lab_pin.sym} 1420 470 0 0 {name=l105 lab=gb1}
C {lab_pin.sym} 1420 440 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 560 0 0 {name=Mk1cn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 530 0 0 {name=l107 lab=gb1}
C {lab_pin.sym} 1380 560 0 0 {name=l108 lab=q1}
C {lab_pin.sym} 1420 590 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1420 560 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 280 0 0 {name=Mc2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 310 0 0 {name=l111 lab=q1b}
C {lab_pin.sym} 1780 280 0 0 {name=l112 lab=q1}
C {lab_pin.sym} 1820 250 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1820 280 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=Mc2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l115 lab=q1b}
C {lab_pin.sym} 1780 400 0 0 {name=l116 lab=q1}
C {lab_pin.sym} 1820 430 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1820 400 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=Mt2an l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l119 lab=s2}
C {lab_pin.sym} 1980 400 0 0 {name=l120 lab=q1b}
C {lab_pin.sym} 2020 430 0 0 {name=l121 lab=m2}
C {lab_pin.sym} 2020 400 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 280 0 0 {name=Mt2ap l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 310 0 0 {name=l123 lab=s2}
C {lab_pin.sym} 1980 280 0 0 {name=l124 lab=q1}
C {lab_pin.sym} 2020 250 0 0 {name=l125 lab=m2}
C {lab_pin.sym} 2020 280 0 0 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 160 0 0 {name=Mr2ap l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 190 0 0 {name=l127 lab=na2}
C {lab_pin.sym} 2180 160 0 0 {name=l128 lab=rst}
C {lab_pin.sym} 2220 130 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 2220 160 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 280 0 0 {name=Mr2bp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 310 0 0 {name=l131 lab=mo2}
C {lab_pin.sym} 2180 280 0 0 {name=l132 lab=m2}
C {lab_pin.sym} 2220 250 0 0 {name=l133 lab=na2}
C {lab_pin.sym} 2220 280 0 0 {name=l134 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=Mr2an l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l135 lab=mo2}
C {lab_pin.sym} 2180 400 0 0 {name=l136 lab=m2}
C {lab_pin.sym} 2220 430 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 2220 400 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=Mr2bn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l139 lab=mo2}
C {lab_pin.sym} 2380 400 0 0 {name=l140 lab=rst}
C {lab_pin.sym} 2420 430 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 2420 400 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 200 0 0 {name=Mk2ap l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 230 0 0 {name=l143 lab=fa2}
C {lab_pin.sym} 2580 200 0 0 {name=l144 lab=mo2}
C {lab_pin.sym} 2620 170 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 2620 200 0 0 {name=l146 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 320 0 0 {name=Mk2bp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 350 0 0 {name=l147 lab=m2}
C {lab_pin.sym} 2580 320 0 0 {name=l148 lab=q1b}
C {lab_pin.sym} 2620 290 0 0 {name=l149 lab=fa2}
C {lab_pin.sym} 2620 320 0 0 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 440 0 0 {name=Mk2bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 410 0 0 {name=l151 lab=m2}
C {lab_pin.sym} 2580 440 0 0 {name=l152 lab=q1}
C {lab_pin.sym} 2620 470 0 0 {name=l153 lab=fb2}
C {lab_pin.sym} 2620 440 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 560 0 0 {name=Mk2an l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 530 0 0 {name=l155 lab=fb2}
C {lab_pin.sym} 2580 560 0 0 {name=l156 lab=mo2}
C {lab_pin.sym} 2620 590 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 2620 560 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=Mt2bn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l159 lab=mo2}
C {lab_pin.sym} 2780 400 0 0 {name=l160 lab=q1}
C {lab_pin.sym} 2820 430 0 0 {name=l161 lab=s2}
C {lab_pin.sym} 2820 400 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 280 0 0 {name=Mt2bp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 310 0 0 {name=l163 lab=mo2}
C {lab_pin.sym} 2780 280 0 0 {name=l164 lab=q1b}
C {lab_pin.sym} 2820 250 0 0 {name=l165 lab=s2}
C {lab_pin.sym} 2820 280 0 0 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 280 0 0 {name=Mn2cp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 310 0 0 {name=l167 lab=q2}
C {lab_pin.sym} 2980 280 0 0 {name=l168 lab=s2}
C {lab_pin.sym} 3020 250 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 3020 280 0 0 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 280 0 0 {name=Mn2dp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 310 0 0 {name=l171 lab=q2}
C {lab_pin.sym} 3180 280 0 0 {name=l172 lab=rst_n}
C {lab_pin.sym} 3220 250 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 3220 280 0 0 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=Mn2cn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l175 lab=q2}
C {lab_pin.sym} 2980 400 0 0 {name=l176 lab=s2}
C {lab_pin.sym} 3020 430 0 0 {name=l177 lab=nb2}
C {lab_pin.sym} 3020 400 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 520 0 0 {name=Mn2dn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 490 0 0 {name=l179 lab=nb2}
C {lab_pin.sym} 2980 520 0 0 {name=l180 lab=rst_n}
C {lab_pin.sym} 3020 550 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 3020 520 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 200 0 0 {name=Mk2cp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 230 0 0 {name=l183 lab=ga2}
C {lab_pin.sym} 3380 200 0 0 {name=l184 lab=q2}
C {lab_pin.sym} 3420 170 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 3420 200 0 0 {name=l186 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 320 0 0 {name=Mk2dp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 350 0 0 {name=l187 lab=s2}
C {lab_pin.sym} 3380 320 0 0 {name=l188 lab=q1}
C {lab_pin.sym} 3420 290 0 0 {name=l189 lab=ga2}
C {lab_pin.sym} 3420 320 0 0 {name=l190 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 440 0 0 {name=Mk2dn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 410 0 0 {name=l191 lab=s2}
C {lab_pin.sym} 3380 440 0 0 {name=l192 lab=q1b}
C {lab_pin.sym} 3420 470 0 0 {name=l193 lab=gb2}
C {lab_pin.sym} 3420 440 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 560 0 0 {name=Mk2cn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 530 0 0 {name=l195 lab=gb2}
C {lab_pin.sym} 3380 560 0 0 {name=l196 lab=q2}
C {lab_pin.sym} 3420 590 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 3420 560 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 280 0 0 {name=Mo4p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 310 0 0 {name=l199 lab=ref4}
C {lab_pin.sym} 3580 280 0 0 {name=l200 lab=q2}
C {lab_pin.sym} 3620 250 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 3620 280 0 0 {name=l202 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 400 0 0 {name=Mo4n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 370 0 0 {name=l203 lab=ref4}
C {lab_pin.sym} 3580 400 0 0 {name=l204 lab=q2}
C {lab_pin.sym} 3620 430 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 3620 400 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Cw_b model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l207 lab=b}
C {lab_pin.sym} 400 30 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=Cw_q1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l209 lab=q1}
C {lab_pin.sym} 400 830 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=Cw_q1b model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l211 lab=q1b}
C {lab_pin.sym} 600 830 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=Cw_q2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l213 lab=q2}
C {lab_pin.sym} 800 830 0 0 {name=l214 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=Cw_rst model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l215 lab=rst}
C {lab_pin.sym} 1000 830 0 0 {name=l216 lab=VSS}
