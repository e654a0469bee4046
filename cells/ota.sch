v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: differential to single-ended transconductor driving the loop filter node vctrl (current out of vctrl's node, i.e. into the filter, when in_p > in_n).
Bias: ib (50 uA sourced by the bias block) into the hv NMOS diode Mb (m=5 units of 4/2 um, 10 uA each). Everything on VCC is hv MOS; lv MOS only in the VDD inverter.
Input: hv NMOS pair M1/M2 (160/0.5 um, ng=16: weak inversion at 40 uA each, gm about 0.9 mS, so it works over the 1.4-2.1 V input common mode:
sources at about CM - 0.85 V, drains at VCC - 0.9 V) with rppd source degeneration Rs1/Rs2 (4 um, about 1 kohm each: halves the gm's process and
temperature spread and keeps it within 1 % at +-30 mV). Tail Mt: m=8 units = 80 uA; its gate nt is ib passed by Mpass (enh) and pulled to VSS by Mpd (enb).
Loads: hv PMOS diodes Px1/Px2 (m=8 units of 4/1 um). Output mirrors at ratio 2/8: Po (from x1, the in_p side) pushes 10 uA into vctrl through cascode Pc;
Pt (from x2) through cascode Pc2 feeds the wide-swing cascoded hv NMOS mirror Mnd/Mndc -> Mno/Mnoc (32/4 um, ng=4, m=2; long and wide for high ro and
low VDS(sat)), which pulls from vctrl. iout = Gm (in_p - in_n), Gm about 100 uS at tt. The 1:4 output scaling keeps the output branch current at 10 uA,
so the cascoded output resistance is above 10 Mohm at 0.6 to 1.0 V (the PMOS side is in the Gohm range; the NMOS cascode sets it); below about
0.3 to 0.4 V the NMOS cascode leaves saturation and the output resistance falls (0.14 to 0.5 Mohm at 0.2 V, where Gm still holds within 3 %).
Cascode gates: vcp = VCC - 10 uA x Rp (50 kohm) - VSG (diode Pcb, same density as Pc), so Po/Pt sit at VSD = 0.5 V; vcn = VGS (Mcn, same density as
Mnoc) + 10 uA x Rn (10 kohm), so Mno/Mnd sit at VDS = 0.1 V and vctrl can go down to 0.2 V. Pcn copies the vcp branch into Mcn.
Enable (en, VDD level): inverter In/Ip (enb), cross-coupled hv level shifter LN1/LN2/LP1/LP2 (enh on VCC). en low: nt goes to VSS (Mt and Mcb off: tail and cascode bias cut) and Stl pulls the tail node to
VCC, so the input pair is reverse biased and every node of the input stage stays defined (a floating tail stopped the DC solution at ss, -40 C); Sx1/Sx2/Scp pull x1, x2, vcp to VCC (Po, Pc, Pt, Pc2 off); Snd/Scn pull nd, vcn to VSS (Mno, Mnoc off); Spo/Spt/Snos/Snds tie the nodes between stacked off devices to
their rail so that no node floats (the DC solution needs it at -40 C): vctrl sees the off cascodes Pc and Mnoc and holds on the filter capacitor. The ib current still flows in Mb (the bias block owns its own enable).
Wire loads: cap_cmim 2.5x2.5 um (about 10 fF) on x1, x2, tl, nd, vcp, vcn, enh, enb (estimate). Junction areas: no as/ad given, so the kit
MOS subcircuit computes them from w and ng (pre-layout).} -400 -434 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VCC}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=in_p}
C {ipin.sym} -400 160 0 0 {name=p5 lab=in_n}
C {ipin.sym} -400 200 0 0 {name=p6 lab=en}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ib}
C {opin.sym} -400 280 0 0 {name=p8 lab=vctrl}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=Mb l=2u w=4u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=p9 lab=ib}
C {lab_pin.sym} -20 520 0 0 {name=p10 lab=ib}
C {lab_pin.sym} 20 550 0 0 {name=p11 lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 520 0 0 {name=Mt l=2u w=4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=p13 lab=tl}
C {lab_pin.sym} 300 520 0 0 {name=p14 lab=nt}
C {lab_pin.sym} 340 550 0 0 {name=p15 lab=VSS}
C {lab_pin.sym} 340 520 0 0 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 520 0 0 {name=Mpass l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=p17 lab=ib}
C {lab_pin.sym} 620 520 0 0 {name=p18 lab=enh}
C {lab_pin.sym} 660 550 0 0 {name=p19 lab=nt}
C {lab_pin.sym} 660 520 0 0 {name=p20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 520 0 0 {name=Mpd l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=p21 lab=nt}
C {lab_pin.sym} 940 520 0 0 {name=p22 lab=enb}
C {lab_pin.sym} 980 550 0 0 {name=p23 lab=VSS}
C {lab_pin.sym} 980 520 0 0 {name=p24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 520 0 0 {name=Stl l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 550 0 0 {name=p25 lab=tl}
C {lab_pin.sym} 1260 520 0 0 {name=p26 lab=enh}
C {lab_pin.sym} 1300 490 0 0 {name=p27 lab=VCC}
C {lab_pin.sym} 1300 520 0 0 {name=p28 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 520 0 0 {name=M1 l=0.5u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=p29 lab=x1}
C {lab_pin.sym} 1580 520 0 0 {name=p30 lab=in_p}
C {lab_pin.sym} 1620 550 0 0 {name=p31 lab=s1}
C {lab_pin.sym} 1620 520 0 0 {name=p32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 520 0 0 {name=M2 l=0.5u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 0 {name=p33 lab=x2}
C {lab_pin.sym} 1900 520 0 0 {name=p34 lab=in_n}
C {lab_pin.sym} 1940 550 0 0 {name=p35 lab=s2}
C {lab_pin.sym} 1940 520 0 0 {name=p36 lab=VSS}
C {sg13g2_pr/rppd.sym} 2240 520 0 0 {name=Rs1 w=1u l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 490 0 0 {name=p37 lab=s1}
C {lab_pin.sym} 2240 550 0 0 {name=p38 lab=tl}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=Rs2 w=1u l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 0 {name=p39 lab=s2}
C {lab_pin.sym} 0 810 0 0 {name=p40 lab=tl}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 780 0 0 {name=Px1 l=1u w=4u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 810 0 0 {name=p41 lab=x1}
C {lab_pin.sym} 300 780 0 0 {name=p42 lab=x1}
C {lab_pin.sym} 340 750 0 0 {name=p43 lab=VCC}
C {lab_pin.sym} 340 780 0 0 {name=p44 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 780 0 0 {name=Px2 l=1u w=4u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 810 0 0 {name=p45 lab=x2}
C {lab_pin.sym} 620 780 0 0 {name=p46 lab=x2}
C {lab_pin.sym} 660 750 0 0 {name=p47 lab=VCC}
C {lab_pin.sym} 660 780 0 0 {name=p48 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 780 0 0 {name=Po l=1u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 810 0 0 {name=p49 lab=po}
C {lab_pin.sym} 940 780 0 0 {name=p50 lab=x1}
C {lab_pin.sym} 980 750 0 0 {name=p51 lab=VCC}
C {lab_pin.sym} 980 780 0 0 {name=p52 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 780 0 0 {name=Pc l=1u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 810 0 0 {name=p53 lab=vctrl}
C {lab_pin.sym} 1260 780 0 0 {name=p54 lab=vcp}
C {lab_pin.sym} 1300 750 0 0 {name=p55 lab=po}
C {lab_pin.sym} 1300 780 0 0 {name=p56 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 780 0 0 {name=Pt l=1u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 810 0 0 {name=p57 lab=pt}
C {lab_pin.sym} 1580 780 0 0 {name=p58 lab=x2}
C {lab_pin.sym} 1620 750 0 0 {name=p59 lab=VCC}
C {lab_pin.sym} 1620 780 0 0 {name=p60 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 780 0 0 {name=Pc2 l=1u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 810 0 0 {name=p61 lab=nd}
C {lab_pin.sym} 1900 780 0 0 {name=p62 lab=vcp}
C {lab_pin.sym} 1940 750 0 0 {name=p63 lab=pt}
C {lab_pin.sym} 1940 780 0 0 {name=p64 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 780 0 0 {name=Mndc l=4u w=32u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 750 0 0 {name=p65 lab=nd}
C {lab_pin.sym} 2220 780 0 0 {name=p66 lab=vcn}
C {lab_pin.sym} 2260 810 0 0 {name=p67 lab=nds}
C {lab_pin.sym} 2260 780 0 0 {name=p68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=Mnd l=4u w=32u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=p69 lab=nds}
C {lab_pin.sym} -20 1040 0 0 {name=p70 lab=nd}
C {lab_pin.sym} 20 1070 0 0 {name=p71 lab=VSS}
C {lab_pin.sym} 20 1040 0 0 {name=p72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1040 0 0 {name=Mnoc l=4u w=32u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 0 {name=p73 lab=vctrl}
C {lab_pin.sym} 300 1040 0 0 {name=p74 lab=vcn}
C {lab_pin.sym} 340 1070 0 0 {name=p75 lab=nos}
C {lab_pin.sym} 340 1040 0 0 {name=p76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1040 0 0 {name=Mno l=4u w=32u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1010 0 0 {name=p77 lab=nos}
C {lab_pin.sym} 620 1040 0 0 {name=p78 lab=nd}
C {lab_pin.sym} 660 1070 0 0 {name=p79 lab=VSS}
C {lab_pin.sym} 660 1040 0 0 {name=p80 lab=VSS}
C {sg13g2_pr/rppd.sym} 960 1040 0 0 {name=Rp w=0.5u l=95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1010 0 0 {name=p81 lab=VCC}
C {lab_pin.sym} 960 1070 0 0 {name=p82 lab=rp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1040 0 0 {name=Pcb l=1u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 0 {name=p83 lab=vcp}
C {lab_pin.sym} 1260 1040 0 0 {name=p84 lab=vcp}
C {lab_pin.sym} 1300 1010 0 0 {name=p85 lab=rp}
C {lab_pin.sym} 1300 1040 0 0 {name=p86 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1040 0 0 {name=Mcb l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 0 {name=p87 lab=vcp}
C {lab_pin.sym} 1580 1040 0 0 {name=p88 lab=nt}
C {lab_pin.sym} 1620 1070 0 0 {name=p89 lab=VSS}
C {lab_pin.sym} 1620 1040 0 0 {name=p90 lab=VSS}
C {sg13g2_pr/rppd.sym} 1920 1040 0 0 {name=Rp2 w=0.5u l=95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1010 0 0 {name=p91 lab=VCC}
C {lab_pin.sym} 1920 1070 0 0 {name=p92 lab=rp2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1040 0 0 {name=Pcn l=1u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1070 0 0 {name=p93 lab=vcn}
C {lab_pin.sym} 2220 1040 0 0 {name=p94 lab=vcp}
C {lab_pin.sym} 2260 1010 0 0 {name=p95 lab=rp2}
C {lab_pin.sym} 2260 1040 0 0 {name=p96 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=Mcn l=4u w=32u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=p97 lab=vcn}
C {lab_pin.sym} -20 1300 0 0 {name=p98 lab=vcn}
C {lab_pin.sym} 20 1330 0 0 {name=p99 lab=rn}
C {lab_pin.sym} 20 1300 0 0 {name=p100 lab=VSS}
C {sg13g2_pr/rppd.sym} 320 1300 0 0 {name=Rn w=1u l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1270 0 0 {name=p101 lab=rn}
C {lab_pin.sym} 320 1330 0 0 {name=p102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1300 0 0 {name=In l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 0 {name=p103 lab=enb}
C {lab_pin.sym} 620 1300 0 0 {name=p104 lab=en}
C {lab_pin.sym} 660 1330 0 0 {name=p105 lab=VSS}
C {lab_pin.sym} 660 1300 0 0 {name=p106 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1300 0 0 {name=Ip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1330 0 0 {name=p107 lab=enb}
C {lab_pin.sym} 940 1300 0 0 {name=p108 lab=en}
C {lab_pin.sym} 980 1270 0 0 {name=p109 lab=VDD}
C {lab_pin.sym} 980 1300 0 0 {name=p110 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1300 0 0 {name=LN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=p111 lab=y1}
C {lab_pin.sym} 1260 1300 0 0 {name=p112 lab=en}
C {lab_pin.sym} 1300 1330 0 0 {name=p113 lab=VSS}
C {lab_pin.sym} 1300 1300 0 0 {name=p114 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1300 0 0 {name=LN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=p115 lab=enh}
C {lab_pin.sym} 1580 1300 0 0 {name=p116 lab=enb}
C {lab_pin.sym} 1620 1330 0 0 {name=p117 lab=VSS}
C {lab_pin.sym} 1620 1300 0 0 {name=p118 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1300 0 0 {name=LP1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1330 0 0 {name=p119 lab=y1}
C {lab_pin.sym} 1900 1300 0 0 {name=p120 lab=enh}
C {lab_pin.sym} 1940 1270 0 0 {name=p121 lab=VCC}
C {lab_pin.sym} 1940 1300 0 0 {name=p122 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1300 0 0 {name=LP2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1330 0 0 {name=p123 lab=enh}
C {lab_pin.sym} 2220 1300 0 0 {name=p124 lab=y1}
C {lab_pin.sym} 2260 1270 0 0 {name=p125 lab=VCC}
C {lab_pin.sym} 2260 1300 0 0 {name=p126 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=Sx1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=p127 lab=x1}
C {lab_pin.sym} -20 1560 0 0 {name=p128 lab=enh}
C {lab_pin.sym} 20 1530 0 0 {name=p129 lab=VCC}
C {lab_pin.sym} 20 1560 0 0 {name=p130 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1560 0 0 {name=Sx2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1590 0 0 {name=p131 lab=x2}
C {lab_pin.sym} 300 1560 0 0 {name=p132 lab=enh}
C {lab_pin.sym} 340 1530 0 0 {name=p133 lab=VCC}
C {lab_pin.sym} 340 1560 0 0 {name=p134 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1560 0 0 {name=Scp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1590 0 0 {name=p135 lab=vcp}
C {lab_pin.sym} 620 1560 0 0 {name=p136 lab=enh}
C {lab_pin.sym} 660 1530 0 0 {name=p137 lab=VCC}
C {lab_pin.sym} 660 1560 0 0 {name=p138 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1560 0 0 {name=Snd l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1530 0 0 {name=p139 lab=nd}
C {lab_pin.sym} 940 1560 0 0 {name=p140 lab=enb}
C {lab_pin.sym} 980 1590 0 0 {name=p141 lab=VSS}
C {lab_pin.sym} 980 1560 0 0 {name=p142 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1560 0 0 {name=Spo l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1590 0 0 {name=p143 lab=po}
C {lab_pin.sym} 1260 1560 0 0 {name=p144 lab=enh}
C {lab_pin.sym} 1300 1530 0 0 {name=p145 lab=VCC}
C {lab_pin.sym} 1300 1560 0 0 {name=p146 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1560 0 0 {name=Spt l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1590 0 0 {name=p147 lab=pt}
C {lab_pin.sym} 1580 1560 0 0 {name=p148 lab=enh}
C {lab_pin.sym} 1620 1530 0 0 {name=p149 lab=VCC}
C {lab_pin.sym} 1620 1560 0 0 {name=p150 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1560 0 0 {name=Snos l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1530 0 0 {name=p151 lab=nos}
C {lab_pin.sym} 1900 1560 0 0 {name=p152 lab=enb}
C {lab_pin.sym} 1940 1590 0 0 {name=p153 lab=VSS}
C {lab_pin.sym} 1940 1560 0 0 {name=p154 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1560 0 0 {name=Snds l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1530 0 0 {name=p155 lab=nds}
C {lab_pin.sym} 2220 1560 0 0 {name=p156 lab=enb}
C {lab_pin.sym} 2260 1590 0 0 {name=p157 lab=VSS}
C {lab_pin.sym} 2260 1560 0 0 {name=p158 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1820 0 0 {name=Scn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=p159 lab=vcn}
C {lab_pin.sym} -20 1820 0 0 {name=p160 lab=enb}
C {lab_pin.sym} 20 1850 0 0 {name=p161 lab=VSS}
C {lab_pin.sym} 20 1820 0 0 {name=p162 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 1820 0 0 {name=Cw_x1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1790 0 0 {name=p163 lab=x1}
C {lab_pin.sym} 320 1850 0 0 {name=p164 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 1820 0 0 {name=Cw_x2 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1790 0 0 {name=p165 lab=x2}
C {lab_pin.sym} 640 1850 0 0 {name=p166 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 1820 0 0 {name=Cw_tl model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1790 0 0 {name=p167 lab=tl}
C {lab_pin.sym} 960 1850 0 0 {name=p168 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 1820 0 0 {name=Cw_nd model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 0 {name=p169 lab=nd}
C {lab_pin.sym} 1280 1850 0 0 {name=p170 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 1820 0 0 {name=Cw_vcp model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1790 0 0 {name=p171 lab=vcp}
C {lab_pin.sym} 1600 1850 0 0 {name=p172 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1920 1820 0 0 {name=Cw_vcn model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1790 0 0 {name=p173 lab=vcn}
C {lab_pin.sym} 1920 1850 0 0 {name=p174 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2240 1820 0 0 {name=Cw_enh model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1790 0 0 {name=p175 lab=enh}
C {lab_pin.sym} 2240 1850 0 0 {name=p176 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 2080 0 0 {name=Cw_enb model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=p177 lab=enb}
C {lab_pin.sym} 0 2110 0 0 {name=p178 lab=VSS}
