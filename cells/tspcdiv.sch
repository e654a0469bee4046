v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspcdiv: CML-to-CMOS input stage and divide by 32 (sel31 = 0) or 31 (sel31 = 1) on VDD (1.2 V), 2 GHz in, 62.5 MHz out.
Ports: VDD VSS in_p in_n sel31 ib div. div rises (the timing edge) a fixed delay after a rising crossing of in_p - in_n.
Input: in_p and in_n each AC-coupled through 96 fF cap_cmim (8u x 8u) into a self-biased inverter (n 1.5u, p 3u, 30 kohm
rppd feedback w=0.5u l=57.4u: it sits at its own threshold), then a second inverter (n 1u, p 2u) self-biased by a
60 kohm rppd (w=0.5u l=115u): about 0.7 V p-p at 2.2 GHz at the slow corner from the 0.3 V CML swing. Then an
inverter with a weak NMOS share (n 1u, p 1u): its threshold lies about 0.1 V off the mid-rail bias point, so that
with no input the clock rests low: the TSPC flip-flops sit in their precharge phase and the DC operating point is
well posed; the swing at its input is several times that offset. Two more inverters (n 1u p 2u, n 2u p 4u) square
the edge and drive ck, in phase with in_p (5 inversions from in_n). The in_p side (same stages up to the skewed
inverter, output unused) balances the load on the cmldiv2 outputs.
Prescaler /4 or /3 at 2 GHz: two 9-transistor TSPC flip-flops (q = not d at the rising ck edge; n 1u, p 1u, output
p 1.5u) in a Johnson counter, Q1+ = not Q2, Q2+ = Q1 and not (MC and Q2), from NAND2 g1 and NAND2 g2 (n 1u, p 1u).
Weak keepers (n, p 0.15u / 0.5u) hold the dynamic outputs q1 and q2 (at DC, and while ck is low).
Counter /8: three static transmission-gate master-slave flip-flops (n 0.5u, p 1u, keepers 0.15u / 0.5u) as ripple
toggles, the first clocked by ckc = not q2 (each fall of q2, once per prescaler cycle), the next by o3, then o4.
Mode: MC = sel31 and o3 and o4 and o5 (NAND3, NOR2 with inverted sel31): one /3 cycle in eight gives 4 x 7 + 3 = 31,
else 32. MC matters only in state Q1 Q2 = 11, three ck periods after the counter's clock edge, so the ripple of the
counter has settled when it is sampled.
Output: div = two inverters from o5 (n 0.5u p 1u, then n 1u p 2u) into the pfd input and wire (about 20 fF).
ib: not used by the circuit; its 50 uA sinks into a diode-connected sg13_lv_nmos W=4u L=1u (tie-off load, pin
about 0.5 V). All MOS L=0.13u unless given; junction areas from the kit model (as = ad = 0: computed from w and ng).
Wire loads (estimates): cap_cmim 4.9 fF (1.8u x 1.8u) on ck, 1.9 fF (1.14u x 1.14u) on q1 q2 o3 o4 o5 mc.
Open: at ss and -40 C the input stage gives no clock at 2.0-2.2 GHz (it divides at 1.75 GHz); docs/notes/tspcdiv.md.} -200 -566 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mib l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p7 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=p9 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=Cap model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=p11 lab=in_p}
C {lab_pin.sym} 200 30 0 0 {name=p12 lab=a_p}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Can model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=p13 lab=in_n}
C {lab_pin.sym} 400 30 0 0 {name=p14 lab=a_n}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rfp w=0.5u l=57.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=p15 lab=y_p}
C {lab_pin.sym} 600 30 0 0 {name=p16 lab=a_p}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rfn w=0.5u l=57.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=p17 lab=y_n}
C {lab_pin.sym} 800 30 0 0 {name=p18 lab=a_n}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rgp w=0.5u l=115u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=p19 lab=z_p}
C {lab_pin.sym} 1000 30 0 0 {name=p20 lab=y_p}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rgn w=0.5u l=115u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=p21 lab=z_n}
C {lab_pin.sym} 1200 30 0 0 {name=p22 lab=y_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=Mi1pn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=p23 lab=y_p}
C {lab_pin.sym} 1380 0 0 0 {name=p24 lab=a_p}
C {lab_pin.sym} 1420 30 0 0 {name=p25 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=p26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mi1pp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=p27 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=p28 lab=a_p}
C {lab_pin.sym} 20 230 0 0 {name=p29 lab=y_p}
C {lab_pin.sym} 20 200 0 0 {name=p30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=Mi1nn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=p31 lab=y_n}
C {lab_pin.sym} 180 200 0 0 {name=p32 lab=a_n}
C {lab_pin.sym} 220 230 0 0 {name=p33 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=p34 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=Mi1np l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=p35 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=p36 lab=a_n}
C {lab_pin.sym} 420 230 0 0 {name=p37 lab=y_n}
C {lab_pin.sym} 420 200 0 0 {name=p38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=Mi2pn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=p39 lab=z_p}
C {lab_pin.sym} 580 200 0 0 {name=p40 lab=y_p}
C {lab_pin.sym} 620 230 0 0 {name=p41 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=p42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=Mi2pp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=p43 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=p44 lab=y_p}
C {lab_pin.sym} 820 230 0 0 {name=p45 lab=z_p}
C {lab_pin.sym} 820 200 0 0 {name=p46 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=Mi2nn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=p47 lab=z_n}
C {lab_pin.sym} 980 200 0 0 {name=p48 lab=y_n}
C {lab_pin.sym} 1020 230 0 0 {name=p49 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=p50 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=Mi2np l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=p51 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=p52 lab=y_n}
C {lab_pin.sym} 1220 230 0 0 {name=p53 lab=z_n}
C {lab_pin.sym} 1220 200 0 0 {name=p54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=Mj3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=p55 lab=u}
C {lab_pin.sym} 1380 200 0 0 {name=p56 lab=z_n}
C {lab_pin.sym} 1420 230 0 0 {name=p57 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=p58 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mj3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=p59 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=p60 lab=z_n}
C {lab_pin.sym} 20 430 0 0 {name=p61 lab=u}
C {lab_pin.sym} 20 400 0 0 {name=p62 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mj3dn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=p63 lab=ud}
C {lab_pin.sym} 180 400 0 0 {name=p64 lab=z_p}
C {lab_pin.sym} 220 430 0 0 {name=p65 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=p66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=Mj3dp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=p67 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=p68 lab=z_p}
C {lab_pin.sym} 420 430 0 0 {name=p69 lab=ud}
C {lab_pin.sym} 420 400 0 0 {name=p70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=Mj4n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=p71 lab=w}
C {lab_pin.sym} 580 400 0 0 {name=p72 lab=u}
C {lab_pin.sym} 620 430 0 0 {name=p73 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=p74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=Mj4p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=p75 lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=p76 lab=u}
C {lab_pin.sym} 820 430 0 0 {name=p77 lab=w}
C {lab_pin.sym} 820 400 0 0 {name=p78 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=Mj5n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=p79 lab=ck}
C {lab_pin.sym} 980 400 0 0 {name=p80 lab=w}
C {lab_pin.sym} 1020 430 0 0 {name=p81 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=p82 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=Mj5p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=p83 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=p84 lab=w}
C {lab_pin.sym} 1220 430 0 0 {name=p85 lab=ck}
C {lab_pin.sym} 1220 400 0 0 {name=p86 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=Mf1a l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=p87 lab=VDD}
C {lab_pin.sym} 1380 400 0 0 {name=p88 lab=q2}
C {lab_pin.sym} 1420 430 0 0 {name=p89 lab=f1_a}
C {lab_pin.sym} 1420 400 0 0 {name=p90 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mf1b l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=p91 lab=f1_a}
C {lab_pin.sym} -20 600 0 0 {name=p92 lab=ck}
C {lab_pin.sym} 20 630 0 0 {name=p93 lab=f1_x}
C {lab_pin.sym} 20 600 0 0 {name=p94 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=Mf1c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=p95 lab=f1_x}
C {lab_pin.sym} 180 600 0 0 {name=p96 lab=q2}
C {lab_pin.sym} 220 630 0 0 {name=p97 lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=p98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=Mf1d l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=p99 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=p100 lab=ck}
C {lab_pin.sym} 420 630 0 0 {name=p101 lab=f1_y}
C {lab_pin.sym} 420 600 0 0 {name=p102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=Mf1e l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=p103 lab=f1_y}
C {lab_pin.sym} 580 600 0 0 {name=p104 lab=f1_x}
C {lab_pin.sym} 620 630 0 0 {name=p105 lab=f1_b}
C {lab_pin.sym} 620 600 0 0 {name=p106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=Mf1f l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=p107 lab=f1_b}
C {lab_pin.sym} 780 600 0 0 {name=p108 lab=ck}
C {lab_pin.sym} 820 630 0 0 {name=p109 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=p110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=Mf1g l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=p111 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=p112 lab=f1_y}
C {lab_pin.sym} 1020 630 0 0 {name=p113 lab=q1}
C {lab_pin.sym} 1020 600 0 0 {name=p114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Mf1h l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=p115 lab=q1}
C {lab_pin.sym} 1180 600 0 0 {name=p116 lab=ck}
C {lab_pin.sym} 1220 630 0 0 {name=p117 lab=f1_c}
C {lab_pin.sym} 1220 600 0 0 {name=p118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=Mf1i l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=p119 lab=f1_c}
C {lab_pin.sym} 1380 600 0 0 {name=p120 lab=f1_y}
C {lab_pin.sym} 1420 630 0 0 {name=p121 lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=p122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mg1n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=p123 lab=g}
C {lab_pin.sym} -20 800 0 0 {name=p124 lab=mc}
C {lab_pin.sym} 20 830 0 0 {name=p125 lab=g1_s}
C {lab_pin.sym} 20 800 0 0 {name=p126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=Mg1n2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=p127 lab=g1_s}
C {lab_pin.sym} 180 800 0 0 {name=p128 lab=q2}
C {lab_pin.sym} 220 830 0 0 {name=p129 lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=p130 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=Mg1p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=p131 lab=VDD}
C {lab_pin.sym} 380 800 0 0 {name=p132 lab=mc}
C {lab_pin.sym} 420 830 0 0 {name=p133 lab=g}
C {lab_pin.sym} 420 800 0 0 {name=p134 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=Mg1p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=p135 lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=p136 lab=q2}
C {lab_pin.sym} 620 830 0 0 {name=p137 lab=g}
C {lab_pin.sym} 620 800 0 0 {name=p138 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=Mg2n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=p139 lab=d2}
C {lab_pin.sym} 780 800 0 0 {name=p140 lab=q1}
C {lab_pin.sym} 820 830 0 0 {name=p141 lab=g2_s}
C {lab_pin.sym} 820 800 0 0 {name=p142 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=Mg2n2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=p143 lab=g2_s}
C {lab_pin.sym} 980 800 0 0 {name=p144 lab=g}
C {lab_pin.sym} 1020 830 0 0 {name=p145 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=p146 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=Mg2p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=p147 lab=VDD}
C {lab_pin.sym} 1180 800 0 0 {name=p148 lab=q1}
C {lab_pin.sym} 1220 830 0 0 {name=p149 lab=d2}
C {lab_pin.sym} 1220 800 0 0 {name=p150 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=Mg2p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=p151 lab=VDD}
C {lab_pin.sym} 1380 800 0 0 {name=p152 lab=g}
C {lab_pin.sym} 1420 830 0 0 {name=p153 lab=d2}
C {lab_pin.sym} 1420 800 0 0 {name=p154 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=Mf2a l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=p155 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=p156 lab=d2}
C {lab_pin.sym} 20 1030 0 0 {name=p157 lab=f2_a}
C {lab_pin.sym} 20 1000 0 0 {name=p158 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=Mf2b l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=p159 lab=f2_a}
C {lab_pin.sym} 180 1000 0 0 {name=p160 lab=ck}
C {lab_pin.sym} 220 1030 0 0 {name=p161 lab=f2_x}
C {lab_pin.sym} 220 1000 0 0 {name=p162 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=Mf2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=p163 lab=f2_x}
C {lab_pin.sym} 380 1000 0 0 {name=p164 lab=d2}
C {lab_pin.sym} 420 1030 0 0 {name=p165 lab=VSS}
C {lab_pin.sym} 420 1000 0 0 {name=p166 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=Mf2d l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=p167 lab=VDD}
C {lab_pin.sym} 580 1000 0 0 {name=p168 lab=ck}
C {lab_pin.sym} 620 1030 0 0 {name=p169 lab=f2_y}
C {lab_pin.sym} 620 1000 0 0 {name=p170 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=Mf2e l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=p171 lab=f2_y}
C {lab_pin.sym} 780 1000 0 0 {name=p172 lab=f2_x}
C {lab_pin.sym} 820 1030 0 0 {name=p173 lab=f2_b}
C {lab_pin.sym} 820 1000 0 0 {name=p174 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=Mf2f l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=p175 lab=f2_b}
C {lab_pin.sym} 980 1000 0 0 {name=p176 lab=ck}
C {lab_pin.sym} 1020 1030 0 0 {name=p177 lab=VSS}
C {lab_pin.sym} 1020 1000 0 0 {name=p178 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=Mf2g l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=p179 lab=VDD}
C {lab_pin.sym} 1180 1000 0 0 {name=p180 lab=f2_y}
C {lab_pin.sym} 1220 1030 0 0 {name=p181 lab=q2}
C {lab_pin.sym} 1220 1000 0 0 {name=p182 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=Mf2h l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=p183 lab=q2}
C {lab_pin.sym} 1380 1000 0 0 {name=p184 lab=ck}
C {lab_pin.sym} 1420 1030 0 0 {name=p185 lab=f2_c}
C {lab_pin.sym} 1420 1000 0 0 {name=p186 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mf2i l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=p187 lab=f2_c}
C {lab_pin.sym} -20 1200 0 0 {name=p188 lab=f2_y}
C {lab_pin.sym} 20 1230 0 0 {name=p189 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=p190 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=Mi4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=p191 lab=ckc}
C {lab_pin.sym} 180 1200 0 0 {name=p192 lab=q2}
C {lab_pin.sym} 220 1230 0 0 {name=p193 lab=VSS}
C {lab_pin.sym} 220 1200 0 0 {name=p194 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=Mi4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=p195 lab=VDD}
C {lab_pin.sym} 380 1200 0 0 {name=p196 lab=q2}
C {lab_pin.sym} 420 1230 0 0 {name=p197 lab=ckc}
C {lab_pin.sym} 420 1200 0 0 {name=p198 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=Mk1an l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=p199 lab=q1k}
C {lab_pin.sym} 580 1200 0 0 {name=p200 lab=q1}
C {lab_pin.sym} 620 1230 0 0 {name=p201 lab=VSS}
C {lab_pin.sym} 620 1200 0 0 {name=p202 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=Mk1ap l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=p203 lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=p204 lab=q1}
C {lab_pin.sym} 820 1230 0 0 {name=p205 lab=q1k}
C {lab_pin.sym} 820 1200 0 0 {name=p206 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=Mk1bn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=p207 lab=q1}
C {lab_pin.sym} 980 1200 0 0 {name=p208 lab=q1k}
C {lab_pin.sym} 1020 1230 0 0 {name=p209 lab=VSS}
C {lab_pin.sym} 1020 1200 0 0 {name=p210 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=Mk1bp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=p211 lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=p212 lab=q1k}
C {lab_pin.sym} 1220 1230 0 0 {name=p213 lab=q1}
C {lab_pin.sym} 1220 1200 0 0 {name=p214 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=Mk2an l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=p215 lab=q2k}
C {lab_pin.sym} 1380 1200 0 0 {name=p216 lab=q2}
C {lab_pin.sym} 1420 1230 0 0 {name=p217 lab=VSS}
C {lab_pin.sym} 1420 1200 0 0 {name=p218 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=Mk2ap l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=p219 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=p220 lab=q2}
C {lab_pin.sym} 20 1430 0 0 {name=p221 lab=q2k}
C {lab_pin.sym} 20 1400 0 0 {name=p222 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=Mk2bn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=p223 lab=q2}
C {lab_pin.sym} 180 1400 0 0 {name=p224 lab=q2k}
C {lab_pin.sym} 220 1430 0 0 {name=p225 lab=VSS}
C {lab_pin.sym} 220 1400 0 0 {name=p226 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=Mk2bp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=p227 lab=VDD}
C {lab_pin.sym} 380 1400 0 0 {name=p228 lab=q2k}
C {lab_pin.sym} 420 1430 0 0 {name=p229 lab=q2}
C {lab_pin.sym} 420 1400 0 0 {name=p230 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=Mf3ckn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=p231 lab=f3_cb}
C {lab_pin.sym} 580 1400 0 0 {name=p232 lab=ckc}
C {lab_pin.sym} 620 1430 0 0 {name=p233 lab=VSS}
C {lab_pin.sym} 620 1400 0 0 {name=p234 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=Mf3ckp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=p235 lab=VDD}
C {lab_pin.sym} 780 1400 0 0 {name=p236 lab=ckc}
C {lab_pin.sym} 820 1430 0 0 {name=p237 lab=f3_cb}
C {lab_pin.sym} 820 1400 0 0 {name=p238 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=Mf3ccn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=p239 lab=f3_ct}
C {lab_pin.sym} 980 1400 0 0 {name=p240 lab=f3_cb}
C {lab_pin.sym} 1020 1430 0 0 {name=p241 lab=VSS}
C {lab_pin.sym} 1020 1400 0 0 {name=p242 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=Mf3ccp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=p243 lab=VDD}
C {lab_pin.sym} 1180 1400 0 0 {name=p244 lab=f3_cb}
C {lab_pin.sym} 1220 1430 0 0 {name=p245 lab=f3_ct}
C {lab_pin.sym} 1220 1400 0 0 {name=p246 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=Mf3tan l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=p247 lab=f3_s1}
C {lab_pin.sym} 1380 1400 0 0 {name=p248 lab=f3_cb}
C {lab_pin.sym} 1420 1430 0 0 {name=p249 lab=f3_m1}
C {lab_pin.sym} 1420 1400 0 0 {name=p250 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=Mf3tap l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=p251 lab=f3_m1}
C {lab_pin.sym} -20 1600 0 0 {name=p252 lab=f3_ct}
C {lab_pin.sym} 20 1630 0 0 {name=p253 lab=f3_s1}
C {lab_pin.sym} 20 1600 0 0 {name=p254 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=Mf3man l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=p255 lab=f3_m2}
C {lab_pin.sym} 180 1600 0 0 {name=p256 lab=f3_m1}
C {lab_pin.sym} 220 1630 0 0 {name=p257 lab=VSS}
C {lab_pin.sym} 220 1600 0 0 {name=p258 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=Mf3map l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=p259 lab=VDD}
C {lab_pin.sym} 380 1600 0 0 {name=p260 lab=f3_m1}
C {lab_pin.sym} 420 1630 0 0 {name=p261 lab=f3_m2}
C {lab_pin.sym} 420 1600 0 0 {name=p262 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=Mf3mfn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=p263 lab=f3_m3}
C {lab_pin.sym} 580 1600 0 0 {name=p264 lab=f3_m2}
C {lab_pin.sym} 620 1630 0 0 {name=p265 lab=VSS}
C {lab_pin.sym} 620 1600 0 0 {name=p266 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=Mf3mfp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=p267 lab=VDD}
C {lab_pin.sym} 780 1600 0 0 {name=p268 lab=f3_m2}
C {lab_pin.sym} 820 1630 0 0 {name=p269 lab=f3_m3}
C {lab_pin.sym} 820 1600 0 0 {name=p270 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=Mf3tbn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=p271 lab=f3_m3}
C {lab_pin.sym} 980 1600 0 0 {name=p272 lab=f3_ct}
C {lab_pin.sym} 1020 1630 0 0 {name=p273 lab=f3_m1}
C {lab_pin.sym} 1020 1600 0 0 {name=p274 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=Mf3tbp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=p275 lab=f3_m1}
C {lab_pin.sym} 1180 1600 0 0 {name=p276 lab=f3_cb}
C {lab_pin.sym} 1220 1630 0 0 {name=p277 lab=f3_m3}
C {lab_pin.sym} 1220 1600 0 0 {name=p278 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=Mf3tcn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=p279 lab=f3_m2}
C {lab_pin.sym} 1380 1600 0 0 {name=p280 lab=f3_ct}
C {lab_pin.sym} 1420 1630 0 0 {name=p281 lab=f3_s1}
C {lab_pin.sym} 1420 1600 0 0 {name=p282 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=Mf3tcp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=p283 lab=f3_s1}
C {lab_pin.sym} -20 1800 0 0 {name=p284 lab=f3_cb}
C {lab_pin.sym} 20 1830 0 0 {name=p285 lab=f3_m2}
C {lab_pin.sym} 20 1800 0 0 {name=p286 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=Mf3san l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=p287 lab=o3}
C {lab_pin.sym} 180 1800 0 0 {name=p288 lab=f3_s1}
C {lab_pin.sym} 220 1830 0 0 {name=p289 lab=VSS}
C {lab_pin.sym} 220 1800 0 0 {name=p290 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=Mf3sap l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=p291 lab=VDD}
C {lab_pin.sym} 380 1800 0 0 {name=p292 lab=f3_s1}
C {lab_pin.sym} 420 1830 0 0 {name=p293 lab=o3}
C {lab_pin.sym} 420 1800 0 0 {name=p294 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=Mf3sfn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=p295 lab=f3_s3}
C {lab_pin.sym} 580 1800 0 0 {name=p296 lab=o3}
C {lab_pin.sym} 620 1830 0 0 {name=p297 lab=VSS}
C {lab_pin.sym} 620 1800 0 0 {name=p298 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=Mf3sfp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=p299 lab=VDD}
C {lab_pin.sym} 780 1800 0 0 {name=p300 lab=o3}
C {lab_pin.sym} 820 1830 0 0 {name=p301 lab=f3_s3}
C {lab_pin.sym} 820 1800 0 0 {name=p302 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1800 0 0 {name=Mf3tdn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 0 {name=p303 lab=f3_s3}
C {lab_pin.sym} 980 1800 0 0 {name=p304 lab=f3_cb}
C {lab_pin.sym} 1020 1830 0 0 {name=p305 lab=f3_s1}
C {lab_pin.sym} 1020 1800 0 0 {name=p306 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=Mf3tdp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=p307 lab=f3_s1}
C {lab_pin.sym} 1180 1800 0 0 {name=p308 lab=f3_ct}
C {lab_pin.sym} 1220 1830 0 0 {name=p309 lab=f3_s3}
C {lab_pin.sym} 1220 1800 0 0 {name=p310 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=Mf4ckn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 0 {name=p311 lab=f4_cb}
C {lab_pin.sym} 1380 1800 0 0 {name=p312 lab=o3}
C {lab_pin.sym} 1420 1830 0 0 {name=p313 lab=VSS}
C {lab_pin.sym} 1420 1800 0 0 {name=p314 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=Mf4ckp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=p315 lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=p316 lab=o3}
C {lab_pin.sym} 20 2030 0 0 {name=p317 lab=f4_cb}
C {lab_pin.sym} 20 2000 0 0 {name=p318 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=Mf4ccn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=p319 lab=f4_ct}
C {lab_pin.sym} 180 2000 0 0 {name=p320 lab=f4_cb}
C {lab_pin.sym} 220 2030 0 0 {name=p321 lab=VSS}
C {lab_pin.sym} 220 2000 0 0 {name=p322 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=Mf4ccp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=p323 lab=VDD}
C {lab_pin.sym} 380 2000 0 0 {name=p324 lab=f4_cb}
C {lab_pin.sym} 420 2030 0 0 {name=p325 lab=f4_ct}
C {lab_pin.sym} 420 2000 0 0 {name=p326 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=Mf4tan l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=p327 lab=f4_s1}
C {lab_pin.sym} 580 2000 0 0 {name=p328 lab=f4_cb}
C {lab_pin.sym} 620 2030 0 0 {name=p329 lab=f4_m1}
C {lab_pin.sym} 620 2000 0 0 {name=p330 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=Mf4tap l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=p331 lab=f4_m1}
C {lab_pin.sym} 780 2000 0 0 {name=p332 lab=f4_ct}
C {lab_pin.sym} 820 2030 0 0 {name=p333 lab=f4_s1}
C {lab_pin.sym} 820 2000 0 0 {name=p334 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2000 0 0 {name=Mf4man l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=p335 lab=f4_m2}
C {lab_pin.sym} 980 2000 0 0 {name=p336 lab=f4_m1}
C {lab_pin.sym} 1020 2030 0 0 {name=p337 lab=VSS}
C {lab_pin.sym} 1020 2000 0 0 {name=p338 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=Mf4map l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=p339 lab=VDD}
C {lab_pin.sym} 1180 2000 0 0 {name=p340 lab=f4_m1}
C {lab_pin.sym} 1220 2030 0 0 {name=p341 lab=f4_m2}
C {lab_pin.sym} 1220 2000 0 0 {name=p342 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2000 0 0 {name=Mf4mfn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 0 {name=p343 lab=f4_m3}
C {lab_pin.sym} 1380 2000 0 0 {name=p344 lab=f4_m2}
C {lab_pin.sym} 1420 2030 0 0 {name=p345 lab=VSS}
C {lab_pin.sym} 1420 2000 0 0 {name=p346 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=Mf4mfp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=p347 lab=VDD}
C {lab_pin.sym} -20 2200 0 0 {name=p348 lab=f4_m2}
C {lab_pin.sym} 20 2230 0 0 {name=p349 lab=f4_m3}
C {lab_pin.sym} 20 2200 0 0 {name=p350 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2200 0 0 {name=Mf4tbn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 0 {name=p351 lab=f4_m3}
C {lab_pin.sym} 180 2200 0 0 {name=p352 lab=f4_ct}
C {lab_pin.sym} 220 2230 0 0 {name=p353 lab=f4_m1}
C {lab_pin.sym} 220 2200 0 0 {name=p354 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2200 0 0 {name=Mf4tbp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2170 0 0 {name=p355 lab=f4_m1}
C {lab_pin.sym} 380 2200 0 0 {name=p356 lab=f4_cb}
C {lab_pin.sym} 420 2230 0 0 {name=p357 lab=f4_m3}
C {lab_pin.sym} 420 2200 0 0 {name=p358 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2200 0 0 {name=Mf4tcn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 0 {name=p359 lab=f4_m2}
C {lab_pin.sym} 580 2200 0 0 {name=p360 lab=f4_ct}
C {lab_pin.sym} 620 2230 0 0 {name=p361 lab=f4_s1}
C {lab_pin.sym} 620 2200 0 0 {name=p362 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2200 0 0 {name=Mf4tcp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2170 0 0 {name=p363 lab=f4_s1}
C {lab_pin.sym} 780 2200 0 0 {name=p364 lab=f4_cb}
C {lab_pin.sym} 820 2230 0 0 {name=p365 lab=f4_m2}
C {lab_pin.sym} 820 2200 0 0 {name=p366 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2200 0 0 {name=Mf4san l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 0 {name=p367 lab=o4}
C {lab_pin.sym} 980 2200 0 0 {name=p368 lab=f4_s1}
C {lab_pin.sym} 1020 2230 0 0 {name=p369 lab=VSS}
C {lab_pin.sym} 1020 2200 0 0 {name=p370 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=Mf4sap l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 0 {name=p371 lab=VDD}
C {lab_pin.sym} 1180 2200 0 0 {name=p372 lab=f4_s1}
C {lab_pin.sym} 1220 2230 0 0 {name=p373 lab=o4}
C {lab_pin.sym} 1220 2200 0 0 {name=p374 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2200 0 0 {name=Mf4sfn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2170 0 0 {name=p375 lab=f4_s3}
C {lab_pin.sym} 1380 2200 0 0 {name=p376 lab=o4}
C {lab_pin.sym} 1420 2230 0 0 {name=p377 lab=VSS}
C {lab_pin.sym} 1420 2200 0 0 {name=p378 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=Mf4sfp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=p379 lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=p380 lab=o4}
C {lab_pin.sym} 20 2430 0 0 {name=p381 lab=f4_s3}
C {lab_pin.sym} 20 2400 0 0 {name=p382 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2400 0 0 {name=Mf4tdn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=p383 lab=f4_s3}
C {lab_pin.sym} 180 2400 0 0 {name=p384 lab=f4_cb}
C {lab_pin.sym} 220 2430 0 0 {name=p385 lab=f4_s1}
C {lab_pin.sym} 220 2400 0 0 {name=p386 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=Mf4tdp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=p387 lab=f4_s1}
C {lab_pin.sym} 380 2400 0 0 {name=p388 lab=f4_ct}
C {lab_pin.sym} 420 2430 0 0 {name=p389 lab=f4_s3}
C {lab_pin.sym} 420 2400 0 0 {name=p390 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=Mf5ckn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=p391 lab=f5_cb}
C {lab_pin.sym} 580 2400 0 0 {name=p392 lab=o4}
C {lab_pin.sym} 620 2430 0 0 {name=p393 lab=VSS}
C {lab_pin.sym} 620 2400 0 0 {name=p394 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=Mf5ckp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=p395 lab=VDD}
C {lab_pin.sym} 780 2400 0 0 {name=p396 lab=o4}
C {lab_pin.sym} 820 2430 0 0 {name=p397 lab=f5_cb}
C {lab_pin.sym} 820 2400 0 0 {name=p398 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2400 0 0 {name=Mf5ccn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=p399 lab=f5_ct}
C {lab_pin.sym} 980 2400 0 0 {name=p400 lab=f5_cb}
C {lab_pin.sym} 1020 2430 0 0 {name=p401 lab=VSS}
C {lab_pin.sym} 1020 2400 0 0 {name=p402 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=Mf5ccp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=p403 lab=VDD}
C {lab_pin.sym} 1180 2400 0 0 {name=p404 lab=f5_cb}
C {lab_pin.sym} 1220 2430 0 0 {name=p405 lab=f5_ct}
C {lab_pin.sym} 1220 2400 0 0 {name=p406 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2400 0 0 {name=Mf5tan l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 0 {name=p407 lab=f5_s1}
C {lab_pin.sym} 1380 2400 0 0 {name=p408 lab=f5_cb}
C {lab_pin.sym} 1420 2430 0 0 {name=p409 lab=f5_m1}
C {lab_pin.sym} 1420 2400 0 0 {name=p410 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=Mf5tap l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=p411 lab=f5_m1}
C {lab_pin.sym} -20 2600 0 0 {name=p412 lab=f5_ct}
C {lab_pin.sym} 20 2630 0 0 {name=p413 lab=f5_s1}
C {lab_pin.sym} 20 2600 0 0 {name=p414 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2600 0 0 {name=Mf5man l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=p415 lab=f5_m2}
C {lab_pin.sym} 180 2600 0 0 {name=p416 lab=f5_m1}
C {lab_pin.sym} 220 2630 0 0 {name=p417 lab=VSS}
C {lab_pin.sym} 220 2600 0 0 {name=p418 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2600 0 0 {name=Mf5map l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2570 0 0 {name=p419 lab=VDD}
C {lab_pin.sym} 380 2600 0 0 {name=p420 lab=f5_m1}
C {lab_pin.sym} 420 2630 0 0 {name=p421 lab=f5_m2}
C {lab_pin.sym} 420 2600 0 0 {name=p422 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2600 0 0 {name=Mf5mfn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2570 0 0 {name=p423 lab=f5_m3}
C {lab_pin.sym} 580 2600 0 0 {name=p424 lab=f5_m2}
C {lab_pin.sym} 620 2630 0 0 {name=p425 lab=VSS}
C {lab_pin.sym} 620 2600 0 0 {name=p426 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2600 0 0 {name=Mf5mfp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 0 {name=p427 lab=VDD}
C {lab_pin.sym} 780 2600 0 0 {name=p428 lab=f5_m2}
C {lab_pin.sym} 820 2630 0 0 {name=p429 lab=f5_m3}
C {lab_pin.sym} 820 2600 0 0 {name=p430 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2600 0 0 {name=Mf5tbn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2570 0 0 {name=p431 lab=f5_m3}
C {lab_pin.sym} 980 2600 0 0 {name=p432 lab=f5_ct}
C {lab_pin.sym} 1020 2630 0 0 {name=p433 lab=f5_m1}
C {lab_pin.sym} 1020 2600 0 0 {name=p434 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2600 0 0 {name=Mf5tbp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=p435 lab=f5_m1}
C {lab_pin.sym} 1180 2600 0 0 {name=p436 lab=f5_cb}
C {lab_pin.sym} 1220 2630 0 0 {name=p437 lab=f5_m3}
C {lab_pin.sym} 1220 2600 0 0 {name=p438 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2600 0 0 {name=Mf5tcn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2570 0 0 {name=p439 lab=f5_m2}
C {lab_pin.sym} 1380 2600 0 0 {name=p440 lab=f5_ct}
C {lab_pin.sym} 1420 2630 0 0 {name=p441 lab=f5_s1}
C {lab_pin.sym} 1420 2600 0 0 {name=p442 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=Mf5tcp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=p443 lab=f5_s1}
C {lab_pin.sym} -20 2800 0 0 {name=p444 lab=f5_cb}
C {lab_pin.sym} 20 2830 0 0 {name=p445 lab=f5_m2}
C {lab_pin.sym} 20 2800 0 0 {name=p446 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2800 0 0 {name=Mf5san l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2770 0 0 {name=p447 lab=o5}
C {lab_pin.sym} 180 2800 0 0 {name=p448 lab=f5_s1}
C {lab_pin.sym} 220 2830 0 0 {name=p449 lab=VSS}
C {lab_pin.sym} 220 2800 0 0 {name=p450 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2800 0 0 {name=Mf5sap l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2770 0 0 {name=p451 lab=VDD}
C {lab_pin.sym} 380 2800 0 0 {name=p452 lab=f5_s1}
C {lab_pin.sym} 420 2830 0 0 {name=p453 lab=o5}
C {lab_pin.sym} 420 2800 0 0 {name=p454 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2800 0 0 {name=Mf5sfn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2770 0 0 {name=p455 lab=f5_s3}
C {lab_pin.sym} 580 2800 0 0 {name=p456 lab=o5}
C {lab_pin.sym} 620 2830 0 0 {name=p457 lab=VSS}
C {lab_pin.sym} 620 2800 0 0 {name=p458 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2800 0 0 {name=Mf5sfp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2770 0 0 {name=p459 lab=VDD}
C {lab_pin.sym} 780 2800 0 0 {name=p460 lab=o5}
C {lab_pin.sym} 820 2830 0 0 {name=p461 lab=f5_s3}
C {lab_pin.sym} 820 2800 0 0 {name=p462 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2800 0 0 {name=Mf5tdn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2770 0 0 {name=p463 lab=f5_s3}
C {lab_pin.sym} 980 2800 0 0 {name=p464 lab=f5_cb}
C {lab_pin.sym} 1020 2830 0 0 {name=p465 lab=f5_s1}
C {lab_pin.sym} 1020 2800 0 0 {name=p466 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2800 0 0 {name=Mf5tdp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 0 {name=p467 lab=f5_s1}
C {lab_pin.sym} 1180 2800 0 0 {name=p468 lab=f5_ct}
C {lab_pin.sym} 1220 2830 0 0 {name=p469 lab=f5_s3}
C {lab_pin.sym} 1220 2800 0 0 {name=p470 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2800 0 0 {name=Mi5n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2770 0 0 {name=p471 lab=nsel}
C {lab_pin.sym} 1380 2800 0 0 {name=p472 lab=sel31}
C {lab_pin.sym} 1420 2830 0 0 {name=p473 lab=VSS}
C {lab_pin.sym} 1420 2800 0 0 {name=p474 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=Mi5p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=p475 lab=VDD}
C {lab_pin.sym} -20 3000 0 0 {name=p476 lab=sel31}
C {lab_pin.sym} 20 3030 0 0 {name=p477 lab=nsel}
C {lab_pin.sym} 20 3000 0 0 {name=p478 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3000 0 0 {name=Mg3n1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2970 0 0 {name=p479 lab=n345}
C {lab_pin.sym} 180 3000 0 0 {name=p480 lab=o3}
C {lab_pin.sym} 220 3030 0 0 {name=p481 lab=g3_s1}
C {lab_pin.sym} 220 3000 0 0 {name=p482 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=Mg3n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2970 0 0 {name=p483 lab=g3_s1}
C {lab_pin.sym} 380 3000 0 0 {name=p484 lab=o4}
C {lab_pin.sym} 420 3030 0 0 {name=p485 lab=g3_s2}
C {lab_pin.sym} 420 3000 0 0 {name=p486 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3000 0 0 {name=Mg3n3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2970 0 0 {name=p487 lab=g3_s2}
C {lab_pin.sym} 580 3000 0 0 {name=p488 lab=o5}
C {lab_pin.sym} 620 3030 0 0 {name=p489 lab=VSS}
C {lab_pin.sym} 620 3000 0 0 {name=p490 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3000 0 0 {name=Mg3p1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2970 0 0 {name=p491 lab=VDD}
C {lab_pin.sym} 780 3000 0 0 {name=p492 lab=o3}
C {lab_pin.sym} 820 3030 0 0 {name=p493 lab=n345}
C {lab_pin.sym} 820 3000 0 0 {name=p494 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3000 0 0 {name=Mg3p2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2970 0 0 {name=p495 lab=VDD}
C {lab_pin.sym} 980 3000 0 0 {name=p496 lab=o4}
C {lab_pin.sym} 1020 3030 0 0 {name=p497 lab=n345}
C {lab_pin.sym} 1020 3000 0 0 {name=p498 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=Mg3p3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 0 {name=p499 lab=VDD}
C {lab_pin.sym} 1180 3000 0 0 {name=p500 lab=o5}
C {lab_pin.sym} 1220 3030 0 0 {name=p501 lab=n345}
C {lab_pin.sym} 1220 3000 0 0 {name=p502 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3000 0 0 {name=Mg4n1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2970 0 0 {name=p503 lab=mc}
C {lab_pin.sym} 1380 3000 0 0 {name=p504 lab=nsel}
C {lab_pin.sym} 1420 3030 0 0 {name=p505 lab=VSS}
C {lab_pin.sym} 1420 3000 0 0 {name=p506 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=Mg4n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=p507 lab=mc}
C {lab_pin.sym} -20 3200 0 0 {name=p508 lab=n345}
C {lab_pin.sym} 20 3230 0 0 {name=p509 lab=VSS}
C {lab_pin.sym} 20 3200 0 0 {name=p510 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3200 0 0 {name=Mg4p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3170 0 0 {name=p511 lab=VDD}
C {lab_pin.sym} 180 3200 0 0 {name=p512 lab=nsel}
C {lab_pin.sym} 220 3230 0 0 {name=p513 lab=g4_s}
C {lab_pin.sym} 220 3200 0 0 {name=p514 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3200 0 0 {name=Mg4p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3170 0 0 {name=p515 lab=g4_s}
C {lab_pin.sym} 380 3200 0 0 {name=p516 lab=n345}
C {lab_pin.sym} 420 3230 0 0 {name=p517 lab=mc}
C {lab_pin.sym} 420 3200 0 0 {name=p518 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3200 0 0 {name=Mi6n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3170 0 0 {name=p519 lab=o5b}
C {lab_pin.sym} 580 3200 0 0 {name=p520 lab=o5}
C {lab_pin.sym} 620 3230 0 0 {name=p521 lab=VSS}
C {lab_pin.sym} 620 3200 0 0 {name=p522 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3200 0 0 {name=Mi6p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3170 0 0 {name=p523 lab=VDD}
C {lab_pin.sym} 780 3200 0 0 {name=p524 lab=o5}
C {lab_pin.sym} 820 3230 0 0 {name=p525 lab=o5b}
C {lab_pin.sym} 820 3200 0 0 {name=p526 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3200 0 0 {name=Mi7n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3170 0 0 {name=p527 lab=div}
C {lab_pin.sym} 980 3200 0 0 {name=p528 lab=o5b}
C {lab_pin.sym} 1020 3230 0 0 {name=p529 lab=VSS}
C {lab_pin.sym} 1020 3200 0 0 {name=p530 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3200 0 0 {name=Mi7p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 0 {name=p531 lab=VDD}
C {lab_pin.sym} 1180 3200 0 0 {name=p532 lab=o5b}
C {lab_pin.sym} 1220 3230 0 0 {name=p533 lab=div}
C {lab_pin.sym} 1220 3200 0 0 {name=p534 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1400 3200 0 0 {name=Cw1 model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 3170 0 0 {name=p535 lab=ck}
C {lab_pin.sym} 1400 3230 0 0 {name=p536 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 3400 0 0 {name=Cw2 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3370 0 0 {name=p537 lab=q1}
C {lab_pin.sym} 0 3430 0 0 {name=p538 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 3400 0 0 {name=Cw3 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 200 3370 0 0 {name=p539 lab=q2}
C {lab_pin.sym} 200 3430 0 0 {name=p540 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 3400 0 0 {name=Cw4 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 400 3370 0 0 {name=p541 lab=o3}
C {lab_pin.sym} 400 3430 0 0 {name=p542 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 3400 0 0 {name=Cw5 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 600 3370 0 0 {name=p543 lab=o4}
C {lab_pin.sym} 600 3430 0 0 {name=p544 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 3400 0 0 {name=Cw6 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 800 3370 0 0 {name=p545 lab=o5}
C {lab_pin.sym} 800 3430 0 0 {name=p546 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 3400 0 0 {name=Cw7 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 3370 0 0 {name=p547 lab=mc}
C {lab_pin.sym} 1000 3430 0 0 {name=p548 lab=VSS}
