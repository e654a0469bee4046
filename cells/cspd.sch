v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cspd: charge-sampling phase detector. A transconductor on the tank integrates its current onto two sampling capacitors only while samp is high; rst clears them. Port order: VCC VDD VSS vco_p vco_n samp rst ib out_p out_n.
Input: vco_p/vco_n AC-coupled by Ccp/Ccn (cmim 50 fF) onto the bases bp/bn, biased from vb1 through Rbp/Rbn (rppd 10 kohm: the high-pass corner, about 0.3 GHz, is far below 8 GHz and the 14 kohm it adds across the tank is negligible). Each side sees about 8 fF at 8 GHz.
Sampling pair Qp/Qn (npn13G2 Nx=1, 0.8 mA tail): with 0.3 V peak differential at the bases it is hard-limited, so the charge is 2 I dt for a zero crossing dt away from the window centre, independent of the VCO amplitude.
Cascodes Qcp/Qcn (base na) carry the current to out_p/out_n, so that no HBT sees more than about 1.25 V VCE while the outputs sit at 1.5-2.0 V for the OTA. Qp (base on vco_p) discharges out_p: a late VCO edge leaves vco_n high for more of the window, so out_n falls more and out_p - out_n > 0 (design.md sign).
Dump pair Qpd/Qnd shares the bases and takes the tail current outside samp through cascode Qcd into vdump (Rd 500 ohm from VCC, Cdump 0.5 pF): the tank always sees one conducting pair (constant load, no reference-rate pulling) and M4/M5 see matched drains.
Steering: lv NMOS switches M4 (gate samp) and M5 (gate sampb, from the local inverter Mip/Min, PMOS 4 um and NMOS 3 um so that sampb falls soon after samp rises) in triode between the pair emitters and the tail node.
Tail Mt: 16 units of 10/0.5 um lv NMOS, mirror of Mb0 (ib = 50 uA from the bias cell through Rpin 3 kohm, which lifts the pin to about 0.55 V): 0.8 mA at VDS about 0.2 V with VDSsat about 0.1 V.
Bias string: Mb1 (50 uA) through the hv NMOS cascode Mbc (gate VDD) into the hv PMOS mirror Mp0/Mp1, which feeds na -> Qd2 -> vb1 -> Qd1 -> vr -> Rr (2 kohm) -> Mr (a tail unit, diode): vr is the tail's VGS plus 0.1 V, so the tail keeps about 0.2 V of VDS through the switch at the slow corner, vb1 = vr + VBE sets the pair emitters about 0.25-0.3 V above VSS, na = vb1 + VBE biases the cascodes. Cna, Cvb1: 0.5 pF cmim decoupling.
Sampling capacitors Csp/Csn: cmim 250 fF each (plus the OTA input and wiring): gain 2.7 mV/ps at tt (2.4 at slow, 1.1 at fast, benches/cspd.sp, schematic), common-mode drop about 10-40 mV per sample, kT/C noise well below 0.1 ps.
Reset: vrst = 0.76 VCC (R1 6 kohm / R2 19 kohm, Cvrst 1 pF; 1.9 V at tt, 2.0 V at VCC = 2.625 V, inside the OTA's 1.4-2.1 V); hv PMOS Mrp/Mrn (4 um) to vrst and Mre (8 um) across the outputs; Mkp/Mkn (hv PMOS 0.3/10 um, gate at VSS, about 0.6 Mohm) keep a DC path from the outputs to vrst, so the operating point is defined (the outputs are otherwise high impedance); their time constant with the output capacitance is about 0.3 us, so they lose about 1 % of the held difference over the hold. The reset gate rstn comes from the VDD->VCC level shifter Mln1/Mln2/Mlp1/Mlp2 and the hv inverters Mb1p/n, Mb2p/n. Every device across VCC is hv; lv devices see at most VDD.
No hold stage in this cut: the held difference is valid from the end of samp to the start of rst (about 2.5 ns of the 4 ns period at tt); during rst the difference is zero.
Wire loads: Cw_* cmim estimates of 2-5 fF on the internal nets. MOS junction areas: as = ad = 0, computed by the kit model from w and ng.} -800 -1400 0 0 0.3 0.3 {}
C {iopin.sym} -800 0 0 0 {name=p0 lab=VCC}
C {iopin.sym} -800 40 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 80 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 120 0 0 {name=p3 lab=vco_p}
C {ipin.sym} -800 160 0 0 {name=p4 lab=vco_n}
C {ipin.sym} -800 200 0 0 {name=p5 lab=samp}
C {ipin.sym} -800 240 0 0 {name=p6 lab=rst}
C {ipin.sym} -800 280 0 0 {name=p7 lab=ib}
C {opin.sym} -800 320 0 0 {name=p8 lab=out_p}
C {opin.sym} -800 360 0 0 {name=p9 lab=out_n}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rpin w=1e-6 l=11.34u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 0 30 0 0 {name=l11 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mb0 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l12 lab=nb}
C {lab_pin.sym} 380 0 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 420 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mt l=0.5u w=10u ng=2 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l16 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mb1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l20 lab=nb1}
C {lab_pin.sym} 1180 0 0 0 {name=l21 lab=nb}
C {lab_pin.sym} 1220 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=Mbc l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l24 lab=np}
C {lab_pin.sym} 1580 0 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1620 30 0 0 {name=l26 lab=nb1}
C {lab_pin.sym} 1620 0 0 0 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=Mp0 l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l28 lab=np}
C {lab_pin.sym} 1980 0 0 0 {name=l29 lab=np}
C {lab_pin.sym} 2020 -30 0 0 {name=l30 lab=VCC}
C {lab_pin.sym} 2020 0 0 0 {name=l31 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=Mp1 l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l32 lab=na}
C {lab_pin.sym} 2380 0 0 0 {name=l33 lab=np}
C {lab_pin.sym} 2420 -30 0 0 {name=l34 lab=VCC}
C {lab_pin.sym} 2420 0 0 0 {name=l35 lab=VCC}
C {sg13g2_pr/npn13G2.sym} 2800 0 0 0 {name=Qd2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 -30 0 0 {name=l36 lab=na}
C {lab_pin.sym} 2780 0 0 0 {name=l37 lab=na}
C {lab_pin.sym} 2820 30 0 0 {name=l38 lab=vb1}
C {lab_pin.sym} 2820 0 0 0 {name=l39 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Qd1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 0 {name=l40 lab=vb1}
C {lab_pin.sym} -20 300 0 0 {name=l41 lab=vb1}
C {lab_pin.sym} 20 330 0 0 {name=l42 lab=vr}
C {lab_pin.sym} 20 300 0 0 {name=l43 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=Rr w=1e-6 l=7.47u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l44 lab=vr}
C {lab_pin.sym} 400 330 0 0 {name=l45 lab=vr2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=Mr l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l46 lab=vr2}
C {lab_pin.sym} 780 300 0 0 {name=l47 lab=vr2}
C {lab_pin.sym} 820 330 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l49 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=Cna model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l50 lab=na}
C {lab_pin.sym} 1200 330 0 0 {name=l51 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=Cvb1 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l52 lab=vb1}
C {lab_pin.sym} 1600 330 0 0 {name=l53 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=Ccp model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l54 lab=vco_p}
C {lab_pin.sym} 2000 330 0 0 {name=l55 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=Ccn model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l56 lab=vco_n}
C {lab_pin.sym} 2400 330 0 0 {name=l57 lab=bn}
C {sg13g2_pr/rppd.sym} 2800 300 0 0 {name=Rbp w=0.5e-6 l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 270 0 0 {name=l58 lab=vb1}
C {lab_pin.sym} 2800 330 0 0 {name=l59 lab=bp}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Rbn w=0.5e-6 l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l60 lab=vb1}
C {lab_pin.sym} 0 630 0 0 {name=l61 lab=bn}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=Qp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 570 0 0 {name=l62 lab=xp}
C {lab_pin.sym} 380 600 0 0 {name=l63 lab=bp}
C {lab_pin.sym} 420 630 0 0 {name=l64 lab=em}
C {lab_pin.sym} 420 600 0 0 {name=l65 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=Qn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 570 0 0 {name=l66 lab=xn}
C {lab_pin.sym} 780 600 0 0 {name=l67 lab=bn}
C {lab_pin.sym} 820 630 0 0 {name=l68 lab=em}
C {lab_pin.sym} 820 600 0 0 {name=l69 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=Qcp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 570 0 0 {name=l70 lab=out_p}
C {lab_pin.sym} 1180 600 0 0 {name=l71 lab=na}
C {lab_pin.sym} 1220 630 0 0 {name=l72 lab=xp}
C {lab_pin.sym} 1220 600 0 0 {name=l73 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 600 0 0 {name=Qcn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 570 0 0 {name=l74 lab=out_n}
C {lab_pin.sym} 1580 600 0 0 {name=l75 lab=na}
C {lab_pin.sym} 1620 630 0 0 {name=l76 lab=xn}
C {lab_pin.sym} 1620 600 0 0 {name=l77 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 600 0 0 {name=Qpd model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 570 0 0 {name=l78 lab=xd}
C {lab_pin.sym} 1980 600 0 0 {name=l79 lab=bp}
C {lab_pin.sym} 2020 630 0 0 {name=l80 lab=ed}
C {lab_pin.sym} 2020 600 0 0 {name=l81 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 600 0 0 {name=Qnd model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 570 0 0 {name=l82 lab=xd}
C {lab_pin.sym} 2380 600 0 0 {name=l83 lab=bn}
C {lab_pin.sym} 2420 630 0 0 {name=l84 lab=ed}
C {lab_pin.sym} 2420 600 0 0 {name=l85 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 600 0 0 {name=Qcd model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2820 570 0 0 {name=l86 lab=vdump}
C {lab_pin.sym} 2780 600 0 0 {name=l87 lab=na}
C {lab_pin.sym} 2820 630 0 0 {name=l88 lab=xd}
C {lab_pin.sym} 2820 600 0 0 {name=l89 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=Rd w=2e-6 l=3.59u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l90 lab=VCC}
C {lab_pin.sym} 0 930 0 0 {name=l91 lab=vdump}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=Cdump model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l92 lab=vdump}
C {lab_pin.sym} 400 930 0 0 {name=l93 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l94 lab=em}
C {lab_pin.sym} 780 900 0 0 {name=l95 lab=samp}
C {lab_pin.sym} 820 930 0 0 {name=l96 lab=tail}
C {lab_pin.sym} 820 900 0 0 {name=l97 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M5 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l98 lab=ed}
C {lab_pin.sym} 1180 900 0 0 {name=l99 lab=sampb}
C {lab_pin.sym} 1220 930 0 0 {name=l100 lab=tail}
C {lab_pin.sym} 1220 900 0 0 {name=l101 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=Mip l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l102 lab=sampb}
C {lab_pin.sym} 1580 900 0 0 {name=l103 lab=samp}
C {lab_pin.sym} 1620 870 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 1620 900 0 0 {name=l105 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=Min l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l106 lab=sampb}
C {lab_pin.sym} 1980 900 0 0 {name=l107 lab=samp}
C {lab_pin.sym} 2020 930 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 2020 900 0 0 {name=l109 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 900 0 0 {name=Csp model=cap_cmim w=12.91u l=12.91u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 870 0 0 {name=l110 lab=out_p}
C {lab_pin.sym} 2400 930 0 0 {name=l111 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 900 0 0 {name=Csn model=cap_cmim w=12.91u l=12.91u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 870 0 0 {name=l112 lab=out_n}
C {lab_pin.sym} 2800 930 0 0 {name=l113 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R1 w=1e-6 l=22.94u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l114 lab=VCC}
C {lab_pin.sym} 0 1230 0 0 {name=l115 lab=vrst}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R2 w=1e-6 l=73.24u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l116 lab=vrst}
C {lab_pin.sym} 400 1230 0 0 {name=l117 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=Cvrst model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l118 lab=vrst}
C {lab_pin.sym} 800 1230 0 0 {name=l119 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=Mrp l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l120 lab=out_p}
C {lab_pin.sym} 1180 1200 0 0 {name=l121 lab=rstn}
C {lab_pin.sym} 1220 1170 0 0 {name=l122 lab=vrst}
C {lab_pin.sym} 1220 1200 0 0 {name=l123 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1200 0 0 {name=Mrn l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l124 lab=out_n}
C {lab_pin.sym} 1580 1200 0 0 {name=l125 lab=rstn}
C {lab_pin.sym} 1620 1170 0 0 {name=l126 lab=vrst}
C {lab_pin.sym} 1620 1200 0 0 {name=l127 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=Mre l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 0 {name=l128 lab=out_p}
C {lab_pin.sym} 1980 1200 0 0 {name=l129 lab=rstn}
C {lab_pin.sym} 2020 1170 0 0 {name=l130 lab=out_n}
C {lab_pin.sym} 2020 1200 0 0 {name=l131 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1200 0 0 {name=Mkp l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 0 {name=l132 lab=out_p}
C {lab_pin.sym} 2380 1200 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 2420 1170 0 0 {name=l134 lab=vrst}
C {lab_pin.sym} 2420 1200 0 0 {name=l135 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1200 0 0 {name=Mkn l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1230 0 0 {name=l136 lab=out_n}
C {lab_pin.sym} 2780 1200 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 2820 1170 0 0 {name=l138 lab=vrst}
C {lab_pin.sym} 2820 1200 0 0 {name=l139 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=Mrip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l140 lab=rstb}
C {lab_pin.sym} -20 1500 0 0 {name=l141 lab=rst}
C {lab_pin.sym} 20 1470 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 20 1500 0 0 {name=l143 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=Mrin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l144 lab=rstb}
C {lab_pin.sym} 380 1500 0 0 {name=l145 lab=rst}
C {lab_pin.sym} 420 1530 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 420 1500 0 0 {name=l147 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1500 0 0 {name=Mln1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l148 lab=ls1}
C {lab_pin.sym} 780 1500 0 0 {name=l149 lab=rst}
C {lab_pin.sym} 820 1530 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 820 1500 0 0 {name=l151 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=Mln2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l152 lab=ls2}
C {lab_pin.sym} 1180 1500 0 0 {name=l153 lab=rstb}
C {lab_pin.sym} 1220 1530 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 1220 1500 0 0 {name=l155 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1500 0 0 {name=Mlp1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l156 lab=ls1}
C {lab_pin.sym} 1580 1500 0 0 {name=l157 lab=ls2}
C {lab_pin.sym} 1620 1470 0 0 {name=l158 lab=VCC}
C {lab_pin.sym} 1620 1500 0 0 {name=l159 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1500 0 0 {name=Mlp2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 0 {name=l160 lab=ls2}
C {lab_pin.sym} 1980 1500 0 0 {name=l161 lab=ls1}
C {lab_pin.sym} 2020 1470 0 0 {name=l162 lab=VCC}
C {lab_pin.sym} 2020 1500 0 0 {name=l163 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1500 0 0 {name=Mb1p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1530 0 0 {name=l164 lab=ls1b}
C {lab_pin.sym} 2380 1500 0 0 {name=l165 lab=ls1}
C {lab_pin.sym} 2420 1470 0 0 {name=l166 lab=VCC}
C {lab_pin.sym} 2420 1500 0 0 {name=l167 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1500 0 0 {name=Mb1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 0 {name=l168 lab=ls1b}
C {lab_pin.sym} 2780 1500 0 0 {name=l169 lab=ls1}
C {lab_pin.sym} 2820 1530 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 2820 1500 0 0 {name=l171 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=Mb2p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l172 lab=rstn}
C {lab_pin.sym} -20 1800 0 0 {name=l173 lab=ls1b}
C {lab_pin.sym} 20 1770 0 0 {name=l174 lab=VCC}
C {lab_pin.sym} 20 1800 0 0 {name=l175 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1800 0 0 {name=Mb2n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l176 lab=rstn}
C {lab_pin.sym} 380 1800 0 0 {name=l177 lab=ls1b}
C {lab_pin.sym} 420 1830 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 420 1800 0 0 {name=l179 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 1800 0 0 {name=Cw_em model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l180 lab=em}
C {lab_pin.sym} 800 1830 0 0 {name=l181 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=Cw_ed model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l182 lab=ed}
C {lab_pin.sym} 1200 1830 0 0 {name=l183 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 1800 0 0 {name=Cw_xp model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 0 {name=l184 lab=xp}
C {lab_pin.sym} 1600 1830 0 0 {name=l185 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 1800 0 0 {name=Cw_xn model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 0 {name=l186 lab=xn}
C {lab_pin.sym} 2000 1830 0 0 {name=l187 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 1800 0 0 {name=Cw_xd model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1770 0 0 {name=l188 lab=xd}
C {lab_pin.sym} 2400 1830 0 0 {name=l189 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 1800 0 0 {name=Cw_sampb model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1770 0 0 {name=l190 lab=sampb}
C {lab_pin.sym} 2800 1830 0 0 {name=l191 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=Cw_rstn model=cap_cmim w=1.83u l=1.83u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l192 lab=rstn}
C {lab_pin.sym} 0 2130 0 0 {name=l193 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 2100 0 0 {name=Cw_tail model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 400 2070 0 0 {name=l194 lab=tail}
C {lab_pin.sym} 400 2130 0 0 {name=l195 lab=VSS}
