v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cspd: charge-sampling phase detector. A transconductor on the tank whose collector current is steered onto two sampling capacitors only while samp is high, and into a dump otherwise; rst clears the capacitors before each sample. Port order: VCC VDD VSS vco_p vco_n samp rst ib out_p out_n.
Input: vco_p/vco_n AC-coupled by Ccp/Ccn (cmim 25 fF) onto the bases bp/bn, biased from vb1 through Rbp/Rbn (rppd 10 kohm, high-pass corner far below 8 GHz). With the tank's 0.3 V peak per side the bases swing about 0.24 V peak each: the pair is hard-limited near the zero crossing.
Sampling pair Qp/Qn (npn13G2 Nx=1) on the tail Mt (9 units of 10/0.5 um lv NMOS, mirror of Mb0: 9 x ib = 0.45 mA) conducts at all times, so em, xp and xn are always set by a conducting device (no node left to leakage, and no slewing of em at the window's start as in the first cut, where the pair was switched at its emitters).
Steering at the collectors: output cascodes Qcp/Qcn (base so) carry the collector currents to out_p/out_n, dump cascodes Qdp/Qdn (base sd) to vdump (Rd 500 ohm from VCC, Cdump 0.5 pF). so sits at vlo and sd at na, 0.45 V higher, between samples (Rbo/Rbd 10 kohm to the bias); samp couples +0.36 V onto so (Cko 25 fF against Cfo 40 fF and the bases) and its local inverse sampb (Mip/Min, 4/2 um) couples -0.36 V onto sd (Ckd, Cfd): during samp so is 0.27 V above sd and the outputs take the whole tail, outside it the outputs see e^(-0.45/VT), under 5e-6 of the tail at 105 C (a 0.3 V offset left 1e-4, which at 105 C drained the held outputs by about 0.3 V in a hand run). Qp (base on vco_p) discharges out_p: a late VCO edge leaves vco_n high for more of the window, so out_n falls more and out_p - out_n > 0 (design.md sign). The tank sees one conducting pair at all times (constant load).
Bias string: Mb1 (ib) through the hv NMOS cascode Mbc (gate VDD) into the hv PMOS mirror Mp0/Mp1 (Mp1 m=2, 2 x ib) feeding na -> Qd2 -> vb1 -> Qd1 -> vr -> Mr (a tail unit, diode): em sits at about 0.3 V (tail VDS) and na = vb1 + VBE = 1.87 V at tt; Rb 9 kohm / Rc 28 kohm from na give vlo = na - 0.45 V. Cna, Cvlo, Cvb1: 0.5 pF cmim decoupling. Levels at tt (op, samp = rst = 0): vb1 1.11 V, em 0.30 V, xp 1.06 V, vlo 1.41 V, na 1.87 V.
Sampling capacitors Csp/Csn: cmim 320 fF each; with the OTA input (estimated 150 fF) and the wiring each output holds c_eff = 502 fF at tt for a differential charge (benches/cspd.sp, .ac in the hold state). The tail and the capacitors were sized for Kpd of about 2.5 mV/ps at tt.
Gain (benches/cspd.sp, schematic, OTA load as a 150 fF cmim estimate, 2026-12-19), tt / slow / fast: Kpd 2.43 / 1.73 / 2.63 mV/ps, offset 16.1 / 15.5 / 13.2 ps (untrimmed; 0.41 ps one sigma of mismatch at tt, 8 samples), c_eff 502 / 550 / 454 fF, tail 9 x ib = 0.45 / 0.40 / 0.50 mA. Formula: Kpd = 2 k I_tail / c_eff with k = 1.25, which gives 2.23 / 1.80 / 2.77 mV/ps, within 9 % of the bench at each corner; k is measured (i_eff / I_tail = 1.36 / 1.19 / 1.18), not derived: the slope at the lock point exceeds 2 I_tail / c_eff while the common-mode charge per sample is below I_tail W / 2, and the cause is open (docs/notes/cspd.md). The loop model takes kq_fc_per_ps (1.22 / 0.95 / 1.19 fC/ps) and c_eff from the bench. The slow corner's gain is 0.71 x tt (bias current 0.89 x, c_eff 1.10 x, window 1.2 x): outside the +-20 % aim, above the 1.5 mV/ps floor.
Reset without a level shifter: vrst = 0.65 VCC (R1 6.9 kohm / R2 12.8 kohm, Cvrst 1 pF): 1.62 V at tt, 1.54 V at slow, 1.70 V at fast, so the hv PMOS switches Mrp/Mrn (8 um) and the equaliser Mre (32 um) are off with their gates at VDD (VSG 0.40-0.45 V, below the hv PMOS threshold) and on with their gates at 0 (VSG about 1.6 V): rstn is the lv inverter Mrip/Mrin (8/4 um) of rst. The former VDD-to-VCC latch was slow (0.3-0.6 ns per edge with hv gates) and had no DC state of its own. Output common mode at the read time 1.62 / 1.53 / 1.70 V (tt / slow / fast), inside the OTA's 1.4-2.1 V. Reset residual (share of a held difference left after the next reset) 0.08 / 0.05 / 0.06: the loop sees the sample with that memory. Mkp/Mkn (hv PMOS 0.3/10 um, gate at VSS, about 0.6 Mohm) keep a DC path from the outputs to vrst (operating point defined; about 1 % of the held difference lost over the hold).
No hold stage: the held difference stands from the end of samp to the reset at the next reference edge (hold share D = 0.83 / 0.74 / 0.88 at tt / slow / fast, benches/cspd.sp); during the reset and until the sample the difference is zero.
HBT voltages (benches/cspd.sp, worst over the sweep): collector-emitter 1.67 / 1.63 / 1.71 V at tt / slow / fast, collector-base 0.83 V, forward base-collector 0.69 V. The collector-emitter figure exceeds the 1.4-1.6 V BVCEO (open base) at fast (which device is not printed; guess: a dump cascode, vdump 2.45 V at fast, while its emitter node dips at the window's end, docs/notes/cspd.md); open, not fixed in this cut. Every device across VCC is hv; lv devices see at most VDD.
Wire loads: Cw_* cmim estimates of 2-5 fF on the internal nets. MOS junction areas: as = ad = 0, computed by the kit model from w and ng.} -800 -1600 0 0 0.3 0.3 {}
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
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mb0 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=nb}
C {lab_pin.sym} 380 0 0 0 {name=l4 lab=nb}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mt l=0.5u w=10u ng=2 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l7 lab=em}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=nb}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mb1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=nb1}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=nb}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=Mbc l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l15 lab=np}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=nb1}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=Mp0 l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=np}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=np}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=VCC}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=Mp1 l=1u w=4u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l23 lab=na}
C {lab_pin.sym} 2380 0 0 0 {name=l24 lab=np}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=VCC}
C {lab_pin.sym} 2420 0 0 0 {name=l26 lab=VCC}
C {sg13g2_pr/npn13G2.sym} 2800 0 0 0 {name=Qd2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 -30 0 0 {name=l27 lab=na}
C {lab_pin.sym} 2780 0 0 0 {name=l28 lab=na}
C {lab_pin.sym} 2820 30 0 0 {name=l29 lab=vb1}
C {lab_pin.sym} 2820 0 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Qd1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 0 {name=l31 lab=vb1}
C {lab_pin.sym} -20 300 0 0 {name=l32 lab=vb1}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=vr}
C {lab_pin.sym} 20 300 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Mr l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l35 lab=vr}
C {lab_pin.sym} 380 300 0 0 {name=l36 lab=vr}
C {lab_pin.sym} 420 330 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=Rb w=1e-6 l=34.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l39 lab=na}
C {lab_pin.sym} 800 330 0 0 {name=l40 lab=vlo}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=Rc w=1e-6 l=108u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l41 lab=vlo}
C {lab_pin.sym} 1200 330 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=Cna model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l43 lab=na}
C {lab_pin.sym} 1600 330 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=Cvlo model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l45 lab=vlo}
C {lab_pin.sym} 2000 330 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=Cvb1 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l47 lab=vb1}
C {lab_pin.sym} 2400 330 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 300 0 0 {name=Ccp model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 270 0 0 {name=l49 lab=vco_p}
C {lab_pin.sym} 2800 330 0 0 {name=l50 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=Ccn model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l51 lab=vco_n}
C {lab_pin.sym} 0 630 0 0 {name=l52 lab=bn}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=Rbp w=0.5e-6 l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l53 lab=vb1}
C {lab_pin.sym} 400 630 0 0 {name=l54 lab=bp}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=Rbn w=0.5e-6 l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l55 lab=vb1}
C {lab_pin.sym} 800 630 0 0 {name=l56 lab=bn}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=Qp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 570 0 0 {name=l57 lab=xp}
C {lab_pin.sym} 1180 600 0 0 {name=l58 lab=bp}
C {lab_pin.sym} 1220 630 0 0 {name=l59 lab=em}
C {lab_pin.sym} 1220 600 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 600 0 0 {name=Qn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 570 0 0 {name=l61 lab=xn}
C {lab_pin.sym} 1580 600 0 0 {name=l62 lab=bn}
C {lab_pin.sym} 1620 630 0 0 {name=l63 lab=em}
C {lab_pin.sym} 1620 600 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 600 0 0 {name=Qcp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 570 0 0 {name=l65 lab=out_p}
C {lab_pin.sym} 1980 600 0 0 {name=l66 lab=so}
C {lab_pin.sym} 2020 630 0 0 {name=l67 lab=xp}
C {lab_pin.sym} 2020 600 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 600 0 0 {name=Qcn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 570 0 0 {name=l69 lab=out_n}
C {lab_pin.sym} 2380 600 0 0 {name=l70 lab=so}
C {lab_pin.sym} 2420 630 0 0 {name=l71 lab=xn}
C {lab_pin.sym} 2420 600 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 600 0 0 {name=Qdp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 570 0 0 {name=l73 lab=vdump}
C {lab_pin.sym} 2780 600 0 0 {name=l74 lab=sd}
C {lab_pin.sym} 2820 630 0 0 {name=l75 lab=xp}
C {lab_pin.sym} 2820 600 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=Qdn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 870 0 0 {name=l77 lab=vdump}
C {lab_pin.sym} -20 900 0 0 {name=l78 lab=sd}
C {lab_pin.sym} 20 930 0 0 {name=l79 lab=xn}
C {lab_pin.sym} 20 900 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=Rd w=2e-6 l=3.59u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l81 lab=VCC}
C {lab_pin.sym} 400 930 0 0 {name=l82 lab=vdump}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=Cdump model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l83 lab=vdump}
C {lab_pin.sym} 800 930 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=Rbo w=0.5e-6 l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l85 lab=vlo}
C {lab_pin.sym} 1200 930 0 0 {name=l86 lab=so}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=Cfo model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l87 lab=so}
C {lab_pin.sym} 1600 930 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 900 0 0 {name=Cko model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l89 lab=samp}
C {lab_pin.sym} 2000 930 0 0 {name=l90 lab=so}
C {sg13g2_pr/rppd.sym} 2400 900 0 0 {name=Rbd w=0.5e-6 l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 870 0 0 {name=l91 lab=na}
C {lab_pin.sym} 2400 930 0 0 {name=l92 lab=sd}
C {sg13g2_pr/cap_cmim.sym} 2800 900 0 0 {name=Cfd model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 870 0 0 {name=l93 lab=sd}
C {lab_pin.sym} 2800 930 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Ckd model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l95 lab=sampb}
C {lab_pin.sym} 0 1230 0 0 {name=l96 lab=sd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=Mip l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l97 lab=sampb}
C {lab_pin.sym} 380 1200 0 0 {name=l98 lab=samp}
C {lab_pin.sym} 420 1170 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 420 1200 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=Min l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l101 lab=sampb}
C {lab_pin.sym} 780 1200 0 0 {name=l102 lab=samp}
C {lab_pin.sym} 820 1230 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=Csp model=cap_cmim w=14.6u l=14.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l105 lab=out_p}
C {lab_pin.sym} 1200 1230 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=Csn model=cap_cmim w=14.6u l=14.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l107 lab=out_n}
C {lab_pin.sym} 1600 1230 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=R1 w=1.5e-6 l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l109 lab=VCC}
C {lab_pin.sym} 2000 1230 0 0 {name=l110 lab=vrst}
C {sg13g2_pr/rppd.sym} 2400 1200 0 0 {name=R2 w=1.5e-6 l=74u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1170 0 0 {name=l111 lab=vrst}
C {lab_pin.sym} 2400 1230 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 1200 0 0 {name=Cvrst model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1170 0 0 {name=l113 lab=vrst}
C {lab_pin.sym} 2800 1230 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=Mrp l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l115 lab=out_p}
C {lab_pin.sym} -20 1500 0 0 {name=l116 lab=rstn}
C {lab_pin.sym} 20 1470 0 0 {name=l117 lab=vrst}
C {lab_pin.sym} 20 1500 0 0 {name=l118 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1500 0 0 {name=Mrn l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l119 lab=out_n}
C {lab_pin.sym} 380 1500 0 0 {name=l120 lab=rstn}
C {lab_pin.sym} 420 1470 0 0 {name=l121 lab=vrst}
C {lab_pin.sym} 420 1500 0 0 {name=l122 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1500 0 0 {name=Mre l=0.45u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l123 lab=out_p}
C {lab_pin.sym} 780 1500 0 0 {name=l124 lab=rstn}
C {lab_pin.sym} 820 1470 0 0 {name=l125 lab=out_n}
C {lab_pin.sym} 820 1500 0 0 {name=l126 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=Mkp l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l127 lab=out_p}
C {lab_pin.sym} 1180 1500 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 1220 1470 0 0 {name=l129 lab=vrst}
C {lab_pin.sym} 1220 1500 0 0 {name=l130 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1500 0 0 {name=Mkn l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l131 lab=out_n}
C {lab_pin.sym} 1580 1500 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 1620 1470 0 0 {name=l133 lab=vrst}
C {lab_pin.sym} 1620 1500 0 0 {name=l134 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=Mrip l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 0 {name=l135 lab=rstn}
C {lab_pin.sym} 1980 1500 0 0 {name=l136 lab=rst}
C {lab_pin.sym} 2020 1470 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 2020 1500 0 0 {name=l138 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=Mrin l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 0 {name=l139 lab=rstn}
C {lab_pin.sym} 2380 1500 0 0 {name=l140 lab=rst}
C {lab_pin.sym} 2420 1530 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 2420 1500 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 1500 0 0 {name=Cw_em model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1470 0 0 {name=l143 lab=em}
C {lab_pin.sym} 2800 1530 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=Cw_xp model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l145 lab=xp}
C {lab_pin.sym} 0 1830 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1800 0 0 {name=Cw_xn model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l147 lab=xn}
C {lab_pin.sym} 400 1830 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 1800 0 0 {name=Cw_sampb model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l149 lab=sampb}
C {lab_pin.sym} 800 1830 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=Cw_rstn model=cap_cmim w=1.83u l=1.83u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l151 lab=rstn}
C {lab_pin.sym} 1200 1830 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 1800 0 0 {name=Cw_so model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 0 {name=l153 lab=so}
C {lab_pin.sym} 1600 1830 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 1800 0 0 {name=Cw_sd model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 0 {name=l155 lab=sd}
C {lab_pin.sym} 2000 1830 0 0 {name=l156 lab=VSS}
