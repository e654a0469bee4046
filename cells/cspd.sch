v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cspd: charge-sampling phase detector. A transconductor on the tank whose collector current is steered onto two sampling capacitors only while samp is high, and into a dump otherwise; rst clears the capacitors before each sample. Port order: VCC VDD VSS vco_p vco_n samp rst ib out_p out_n.
Input: vco_p/vco_n AC-coupled by Ccp/Ccn (cmim 25 fF) onto the bases bp/bn, biased from vb1 through Rbp/Rbn (rppd 10 kohm, high-pass corner far below 8 GHz). With the tank's 0.3 V peak per side the bases swing about 0.24 V peak each: the pair is hard-limited near the zero crossing.
Sampling pair Qp/Qn (npn13G2 Nx=1) on the tail Mt (9 units of 10/0.5 um lv NMOS, mirror of Mb0: 9 x ib = 0.45 mA) conducts at all times, so em, xp and xn are always set by a conducting device (no node left to leakage, and no slewing of em at the window's start as in the first cut, where the pair was switched at its emitters).
Steering at the collectors: output cascodes Qcp/Qcn (base so) carry the collector currents to out_p/out_n, dump cascodes Qdp/Qdn (base sd) to vdump (Rd 500 ohm from VCC, Cdump 0.5 pF). so sits at vlo and sd at na, 0.45 V higher, between samples (Rbo/Rbd 10 kohm to the bias); samp couples about +0.36 V onto so (Cko against Cfo 40 fF, the bases and the wiring) and its local inverse sampb (Mip/Min, 4/2 um) couples about -0.36 V onto sd (Ckd, Cfd): Cko and Ckd are 4.56 um cmim (about 32 fF), 1.25 x the area of the 4.08 um (about 25 fF) that this swing was set with when the schematic counted 2-3 fF of wire per node; the drawn cell has 9.5-9.7 fF on so and sd and 7.7 fF on sampb, and with 25 fF the extracted gain was 1.50 / 1.47 mV/ps at slow / fast, with 32 fF 1.70 / 2.24 (docs/notes/cspd.md); during samp so is 0.27 V above sd and the outputs take the whole tail, outside it the outputs see e^(-0.45/VT), under 5e-6 of the tail at 105 C (a 0.3 V offset left 1e-4, which at 105 C drained the held outputs by about 0.3 V in a hand run). Qp (base on vco_p) discharges out_p: a late VCO edge leaves vco_n high for more of the window, so out_n falls more and out_p - out_n > 0 (design.md sign). The tank sees one conducting pair at all times (constant load).
Bias string: Mb1 (ib) through the hv NMOS cascode Mbc (gate VDD) into the hv PMOS mirror Mp0/Mp1 (Mp1 m=2, 2 x ib) feeding na -> Qd2 -> vb1 -> Qd1 -> vr -> Mr (a tail unit, diode): em sits at about 0.3 V (tail VDS) and na = vb1 + VBE = 1.87 V at tt; Rb 9 kohm / Rc 28 kohm from na give vlo = na - 0.45 V. Cna, Cvlo, Cvb1: 0.5 pF cmim decoupling. Levels at tt (op, samp = rst = 0): vb1 1.11 V, em 0.30 V, xp 1.06 V, vlo 1.41 V, na 1.87 V.
Sampling capacitors Csp/Csn: cmim 320 fF each; with the OTA input (estimated 150 fF) and the wiring each output holds c_eff = 538 fF at tt for a differential charge (benches/cspd.sp, .ac in the hold state). The tail and the capacitors were sized for Kpd of about 2.5 mV/ps at tt.
Gain on the extracted cell and pulse generator (benches/cspd.sp, signoff/ebsc_sampler.toml, 2026-12-21), tt / slow / fast: Kpd 2.51 / 1.62 / 3.23 mV/ps, offset 13.6 / 12.0 / 13.2 ps (untrimmed), with a window of 70.5 / 88.9 / 55.8 ps at this cell's samp (the bench's samp_width_ps); at VDD 1.14 V 2.25 / 1.62 / 1.95 and at 1.26 V 2.70 / 1.63 / 3.23 mV/ps (row detector_gain_supply). The schematics alone give 2.74 / 1.61 / 3.55 mV/ps (signoff/ebsampleclock.toml with --schematic, 2026-12-21). c_eff 538 / 586 / 489 fF, tail 9 x ib = 0.45 / 0.39 / 0.51 mA. Formula: Kpd = 2 k I_tail / c_eff with k measured, not derived (i_eff / I_tail = 1.51 / 1.21 / 1.55): the slope at the lock point exceeds 2 I_tail / c_eff while the common-mode charge per sample is below I_tail W / 2, and the cause is open (docs/notes/cspd.md). The loop model takes kq_fc_per_ps (1.35 / 0.95 / 1.58 fC/ps) and c_eff from the bench. The slow corner's gain is 0.64 x tt and fast's 1.28 x (bias current 0.87 x / 1.13 x, c_eff 1.09 x / 0.91 x, window 1.26 x / 0.79 x): outside the +-20 % aim, above the 1.5 mV/ps floor. At VDD 1.14 V the tail steers fully only with the window's length: at fast, 1.14 V, -40 C so - sd peaks at +0.04 V against +0.21 V at 1.26 V, since sampb (Mip/Min into Ckd) falls only to 0.45 V within the pulse (docs/notes/pulsegen.md; signoff/pending cspd_low_vdd_steering).
Reset without a level shifter: vrst = 0.65 VCC (R1 6.9 kohm / R2 12.8 kohm, Cvrst 1 pF): 1.62 V at tt, 1.54 V at slow, 1.70 V at fast, so the hv PMOS switches Mrp/Mrn (8 um) and the equaliser Mre (32 um) are off with their gates at VDD (VSG 0.40-0.45 V, below the hv PMOS threshold) and on with their gates at 0 (VSG about 1.6 V): rstn is the lv inverter Mrip/Mrin (8/4 um) of rst. The former VDD-to-VCC latch was slow (0.3-0.6 ns per edge with hv gates) and had no DC state of its own. Output common mode at the read time 1.62 / 1.53 / 1.70 V (tt / slow / fast), inside the OTA's 1.4-2.1 V. Reset residual (share of a held difference left after the next reset) 0.08 / 0.05 / 0.06: the loop sees the sample with that memory. Mkp/Mkn (hv PMOS 0.3/10 um, gate at VSS, about 0.6 Mohm) keep a DC path from the outputs to vrst (operating point defined; about 1 % of the held difference lost over the hold).
No hold stage: the held difference stands from the end of samp to the reset at the next reference edge (hold share D = 0.83 / 0.74 / 0.88 at tt / slow / fast, benches/cspd.sp); during the reset and until the sample the difference is zero.
HBT voltages (benches/cspd.sp, worst over the sweep, extracted, 2026-12-21): collector-emitter 1.69 / 1.65 / 1.74 V at tt / slow / fast, collector-base 0.83-0.86 V, forward base-collector 0.60-0.68 V. The collector-emitter figure exceeds the 1.4-1.6 V BVCEO (open base) at every corner; the bench names the device, a dump cascode (Qdp at tt and fast, Qdn at slow; docs/notes/cspd.md); open, not fixed in this cut (signoff/pending cspd_vce). Every device across VCC is hv; lv devices see at most VDD.
No wire loads: the estimated Cw_* (2-5 fF cmim on em, xp, xn, so, sd, sampb, rstn) are removed now that the cell is drawn (layout/cspd.tcl); its extraction gives the wiring (7.6-9.5 fF on so, sd and sampb, docs/notes/cspd.md). MOS junction areas: as = ad = 0, computed by the kit model from w and ng.} -800 -1600 0 0 0.3 0.3 {}
N -200 -700 -120 -700 {}
N -200 -600 270 -600 {}
N -200 -300 0 -300 {}
N -200 600 120 600 {}
N 0 -300 0 -270 {}
N 0 -210 0 -160 {}
N 0 -160 60 -160 {}
N 60 -160 60 -100 {}
N 60 -160 120 -160 {}
N 60 -100 80 -100 {}
N 120 -160 120 -130 {}
N 120 -160 200 -160 {}
N 120 -100 150 -100 {}
N 120 -70 120 600 {}
N 120 600 270 600 {}
N 200 -300 230 -300 {}
N 200 -160 200 -100 {}
N 200 -100 230 -100 {}
N 210 -480 210 -400 {}
N 210 -480 230 -480 {}
N 210 -400 270 -400 {}
N 270 -600 270 -510 {}
N 270 -600 420 -600 {}
N 270 -480 300 -480 {}
N 270 -450 270 -400 {}
N 270 -400 270 -330 {}
N 270 -400 350 -400 {}
N 270 -300 300 -300 {}
N 270 -270 270 -160 {}
N 270 -160 270 -130 {}
N 270 -100 300 -100 {}
N 270 -70 270 600 {}
N 270 600 420 600 {}
N 350 -480 350 -400 {}
N 350 -480 380 -480 {}
N 360 -380 360 -300 {}
N 360 -380 420 -380 {}
N 360 -300 380 -300 {}
N 360 -220 360 -150 {}
N 360 -220 420 -220 {}
N 360 -150 380 -150 {}
N 360 -70 360 0 {}
N 360 -70 420 -70 {}
N 360 0 380 0 {}
N 420 -600 420 -510 {}
N 420 -600 1020 -600 {}
N 420 -480 450 -480 {}
N 420 -450 420 -430 {}
N 420 -430 420 -380 {}
N 420 -430 620 -430 {}
N 420 -380 420 -330 {}
N 420 -300 450 -300 {}
N 420 -270 420 -240 {}
N 420 -240 420 -220 {}
N 420 -240 520 -240 {}
N 420 -220 420 -180 {}
N 420 -150 450 -150 {}
N 420 -120 420 -70 {}
N 420 -70 420 -30 {}
N 420 0 450 0 {}
N 420 30 420 600 {}
N 420 600 520 600 {}
N 520 -240 520 -130 {}
N 520 -70 520 600 {}
N 520 600 620 600 {}
N 620 -430 800 -430 {}
N 620 -370 620 -320 {}
N 620 -320 620 -280 {}
N 620 -320 700 -320 {}
N 620 -220 620 600 {}
N 620 600 700 600 {}
N 700 -320 700 -280 {}
N 700 -220 700 600 {}
N 700 600 800 600 {}
N 800 -370 800 600 {}
N 800 600 1320 600 {}
N 850 330 960 330 {}
N 930 -220 930 -180 {}
N 930 -220 1020 -220 {}
N 930 -120 930 -100 {}
N 950 150 980 150 {}
N 960 390 960 420 {}
N 960 420 1040 420 {}
N 1020 -600 1020 -330 {}
N 1020 -600 2850 -600 {}
N 1020 -270 1020 -220 {}
N 1020 -220 1020 120 {}
N 1020 150 1050 150 {}
N 1020 180 1020 220 {}
N 1020 220 1170 220 {}
N 1040 320 1040 340 {}
N 1040 400 1040 420 {}
N 1040 420 1100 420 {}
N 1100 150 1130 150 {}
N 1100 300 1100 420 {}
N 1100 300 1130 300 {}
N 1170 -100 1170 120 {}
N 1170 -100 2300 -100 {}
N 1170 150 1200 150 {}
N 1170 180 1170 220 {}
N 1170 220 1170 270 {}
N 1170 300 1200 300 {}
N 1170 330 1170 380 {}
N 1170 380 1320 380 {}
N 1250 460 1280 460 {}
N 1320 380 1320 430 {}
N 1320 380 1380 380 {}
N 1320 460 1350 460 {}
N 1320 490 1320 600 {}
N 1380 380 1430 380 {}
N 1400 150 1430 150 {}
N 1400 300 1430 300 {}
N 1430 -50 1430 120 {}
N 1430 -50 2250 -50 {}
N 1430 180 1430 220 {}
N 1430 220 1430 270 {}
N 1430 220 1580 220 {}
N 1430 330 1430 380 {}
N 1470 150 1500 150 {}
N 1470 300 1500 300 {}
N 1500 -240 1560 -240 {}
N 1500 300 1500 420 {}
N 1500 420 1560 420 {}
N 1550 150 1580 150 {}
N 1560 -350 1560 -330 {}
N 1560 -270 1560 -240 {}
N 1560 -240 1620 -240 {}
N 1560 320 1560 340 {}
N 1560 400 1560 420 {}
N 1560 420 1640 420 {}
N 1580 90 1580 120 {}
N 1580 180 1580 220 {}
N 1620 -400 1680 -400 {}
N 1620 -240 1680 -240 {}
N 1620 -180 1620 -170 {}
N 1620 150 1650 150 {}
N 1640 330 1750 330 {}
N 1640 390 1640 420 {}
N 1680 -400 1680 -320 {}
N 1680 -400 1720 -400 {}
N 1680 -260 1680 -240 {}
N 1720 -460 1720 -400 {}
N 1720 -460 1740 -460 {}
N 1720 -400 1720 -340 {}
N 1720 -340 1740 -340 {}
N 1780 -510 1780 -490 {}
N 1780 -460 1810 -460 {}
N 1780 -430 1780 -400 {}
N 1780 -400 1780 -370 {}
N 1780 -400 1900 -400 {}
N 1780 -340 1810 -340 {}
N 1780 -310 1780 -290 {}
N 1900 -400 1900 -370 {}
N 1900 -310 1900 -240 {}
N 1900 -240 2020 -240 {}
N 2020 -350 2020 -330 {}
N 2020 -270 2020 -240 {}
N 2020 -240 2080 -240 {}
N 2080 -180 2080 -170 {}
N 2180 -420 2260 -420 {}
N 2250 -50 2250 150 {}
N 2250 150 2300 150 {}
N 2260 -480 2260 -420 {}
N 2260 -480 2280 -480 {}
N 2260 -420 2260 -360 {}
N 2260 -360 2280 -360 {}
N 2300 -100 2300 -70 {}
N 2300 -100 2470 -100 {}
N 2300 -10 2300 10 {}
N 2300 150 2300 180 {}
N 2300 150 2470 150 {}
N 2300 240 2300 260 {}
N 2320 -530 2320 -510 {}
N 2320 -480 2350 -480 {}
N 2320 -450 2320 -420 {}
N 2320 -420 2320 -390 {}
N 2320 -420 2395 -420 {}
N 2320 -360 2350 -360 {}
N 2320 -330 2320 -300 {}
N 2395 -420 2420 -420 {}
N 2410 90 2430 90 {}
N 2420 -420 2420 -200 {}
N 2420 -200 2430 -200 {}
N 2470 -260 2470 -230 {}
N 2470 -260 2720 -260 {}
N 2470 -200 2500 -200 {}
N 2470 -170 2470 -100 {}
N 2470 -100 2720 -100 {}
N 2470 30 2470 60 {}
N 2470 30 2600 30 {}
N 2470 90 2500 90 {}
N 2470 120 2470 150 {}
N 2470 150 2720 150 {}
N 2510 -420 2540 -420 {}
N 2580 -470 2580 -450 {}
N 2580 -420 2610 -420 {}
N 2580 -390 2580 -370 {}
N 2600 30 2720 30 {}
N 2670 -200 2680 -200 {}
N 2670 90 2680 90 {}
N 2720 -260 2720 -230 {}
N 2720 -260 2850 -260 {}
N 2720 -200 2750 -200 {}
N 2720 -170 2720 -100 {}
N 2720 -100 2800 -100 {}
N 2720 30 2720 60 {}
N 2720 90 2750 90 {}
N 2720 120 2720 150 {}
N 2720 150 2800 150 {}
N 2850 -600 2850 -430 {}
N 2850 -370 2850 -260 {}
N 2850 -260 2950 -260 {}
N 2950 -260 2950 -230 {}
N 2950 -260 3050 -260 {}
N 2950 -170 2950 -150 {}
N 3050 -260 3050 -230 {}
N 3050 -170 3050 -150 {}
C {lab_pin.sym} -120 -700 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 150 -100 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 60 -160 0 0 {name=l3 lab=nb}
C {lab_pin.sym} 300 -100 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 200 -300 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 300 -300 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 300 -480 0 1 {name=l7 lab=VCC}
C {lab_pin.sym} 450 -480 0 1 {name=l8 lab=VCC}
C {lab_pin.sym} 450 -300 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 450 -150 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 450 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 520 -240 0 1 {name=l12 lab=vb1}
C {lab_pin.sym} 700 -320 0 1 {name=l13 lab=vlo}
C {lab_pin.sym} 800 -430 0 1 {name=l14 lab=na}
C {lab_pin.sym} 1040 320 0 0 {name=l15 lab=vb1}
C {lab_pin.sym} 1200 300 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 1400 300 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 1560 320 0 1 {name=l18 lab=vb1}
C {lab_pin.sym} 1250 460 0 0 {name=l19 lab=nb}
C {lab_pin.sym} 1350 460 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1100 150 0 0 {name=l21 lab=so}
C {lab_pin.sym} 950 150 0 0 {name=l22 lab=sd}
C {lab_pin.sym} 1200 150 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1050 150 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1500 150 0 1 {name=l25 lab=so}
C {lab_pin.sym} 1650 150 0 1 {name=l26 lab=sd}
C {lab_pin.sym} 1400 150 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1550 150 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 1580 90 0 1 {name=l29 lab=vdump}
C {lab_pin.sym} 930 -100 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1780 -510 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1810 -460 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1780 -290 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1810 -340 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1560 -350 0 0 {name=l37 lab=vlo}
C {lab_pin.sym} 1620 -170 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1500 -240 0 0 {name=l40 lab=so}
C {lab_pin.sym} 2020 -350 0 0 {name=l42 lab=na}
C {lab_pin.sym} 2080 -170 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1900 -240 0 0 {name=l45 lab=sd}
C {lab_pin.sym} 2320 -530 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 2350 -480 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2320 -300 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 2350 -360 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 2500 -200 0 1 {name=l51 lab=VCC}
C {lab_pin.sym} 2670 -200 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 2750 -200 0 1 {name=l53 lab=VCC}
C {lab_pin.sym} 2950 -150 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 3050 -150 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2300 10 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 2300 260 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 2410 90 0 0 {name=l58 lab=rstn}
C {lab_pin.sym} 2500 90 0 1 {name=l59 lab=VCC}
C {lab_pin.sym} 2670 90 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 2750 90 0 1 {name=l61 lab=VCC}
C {lab_pin.sym} 2600 30 0 0 {name=l62 lab=vrst}
C {lab_pin.sym} 2580 -370 0 1 {name=l63 lab=out_p}
C {lab_pin.sym} 2580 -470 0 1 {name=l64 lab=out_n}
C {lab_pin.sym} 2510 -420 0 0 {name=l65 lab=rstn}
C {lab_pin.sym} 2610 -420 0 1 {name=l66 lab=VCC}
C {lab_pin.sym} 2420 -420 0 1 {name=l67 lab=rstn}
C {lab_pin.sym} 270 -400 0 1 {name=l68 lab=np}
C {lab_pin.sym} 270 -160 0 1 {name=l69 lab=nb1}
C {lab_pin.sym} 420 -70 0 1 {name=l70 lab=vr}
C {lab_pin.sym} 1020 -220 0 0 {name=l71 lab=vdump}
C {lab_pin.sym} 1100 420 0 1 {name=l72 lab=bp}
C {lab_pin.sym} 1170 220 0 0 {name=l73 lab=xp}
C {lab_pin.sym} 1320 380 0 0 {name=l74 lab=em}
C {lab_pin.sym} 1430 220 0 1 {name=l75 lab=xn}
C {lab_pin.sym} 1500 420 0 0 {name=l76 lab=bn}
C {lab_pin.sym} 1900 -400 0 1 {name=l77 lab=sampb}
C {lab_pin.sym} 2850 -260 0 1 {name=l78 lab=vrst}
C {iopin.sym} -200 -600 0 0 {name=p0 lab=VCC}
C {iopin.sym} -200 600 0 0 {name=p1 lab=VSS}
C {iopin.sym} -200 -700 0 0 {name=p2 lab=VDD}
C {ipin.sym} -200 -300 0 0 {name=p3 lab=ib}
C {ipin.sym} 850 330 0 0 {name=p4 lab=vco_p}
C {ipin.sym} 1750 330 0 0 {name=p5 lab=vco_n}
C {opin.sym} 2800 -100 0 0 {name=p6 lab=out_p}
C {opin.sym} 2800 150 0 0 {name=p7 lab=out_n}
C {ipin.sym} 1620 -400 0 0 {name=p8 lab=samp}
C {ipin.sym} 2180 -420 0 0 {name=p9 lab=rst}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=Rpin w=1e-6 l=11.34u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=Mb0 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -100 0 0 {name=Mb1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -300 0 0 {name=Mbc l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -480 0 0 {name=Mp0 l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -480 0 0 {name=Mp1 l=1u w=4u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 400 -300 0 0 {name=Qd2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 400 -150 0 0 {name=Qd1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mr l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 520 -100 0 0 {name=Cvb1 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 620 -400 0 0 {name=Rb w=1e-6 l=34.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 620 -250 0 0 {name=Rc w=1e-6 l=108u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 700 -250 0 0 {name=Cvlo model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 -400 0 0 {name=Cna model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 360 0 0 {name=Ccp model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1150 300 0 0 {name=Qp model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1040 370 0 0 {name=Rbp w=0.5e-6 l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1450 300 0 1 {name=Qn model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/cap_cmim.sym} 1640 360 0 0 {name=Ccn model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1560 370 0 0 {name=Rbn w=0.5e-6 l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 460 0 0 {name=Mt l=0.5u w=10u ng=2 m=9 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1150 150 0 0 {name=Qcp model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1000 150 0 0 {name=Qdp model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1450 150 0 1 {name=Qcn model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1600 150 0 1 {name=Qdn model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1020 -300 0 0 {name=Rd w=2e-6 l=3.59u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 930 -150 0 0 {name=Cdump model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -460 0 0 {name=Mip l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -340 0 0 {name=Min l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1560 -300 0 0 {name=Rbo w=0.5e-6 l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1680 -290 0 0 {name=Cko model=cap_cmim w=4.56u l=4.56u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1620 -210 0 0 {name=Cfo model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1900 -340 0 0 {name=Ckd model=cap_cmim w=4.56u l=4.56u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2020 -300 0 0 {name=Rbd w=0.5e-6 l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2080 -210 0 0 {name=Cfd model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -480 0 0 {name=Mrip l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -360 0 0 {name=Mrin l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2450 -200 0 0 {name=Mrp l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -200 0 0 {name=Mkp l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2850 -400 0 0 {name=R1 w=1.5e-6 l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2950 -200 0 0 {name=R2 w=1.5e-6 l=74u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3050 -200 0 0 {name=Cvrst model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2300 -40 0 0 {name=Csp model=cap_cmim w=14.6u l=14.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2300 210 0 0 {name=Csn model=cap_cmim w=14.6u l=14.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2450 90 0 0 {name=Mrn l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 90 0 0 {name=Mkn l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 -420 0 0 {name=Mre l=0.45u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
