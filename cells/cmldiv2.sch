v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmldiv2: CML divide-by-2 of npn13G2 on VCC (2.5 V). Used twice: 8 -> 4 GHz on the VCO tank, 4 -> 2 GHz on its own output.
Ports: VCC VSS in_p in_n ib out_p out_n. out_p - out_n toggles after each rising crossing of in_p - in_n.
Topology: master and slave CML latches in a ring with one inversion. Each latch: data pair and cross-coupled pair
(npn13G2 Nx=1, about 0.35 mA each side) on 400 ohm rppd loads (w=2u l=2.8u), switched by a clock pair (Nx=1) on a
mirrored tail. No emitter followers: a swing of about 0.35 V at collector level drives the other latch's data pair
directly (data-pair VCB forward by at most the swing) and the next cell through its coupling capacitors.
Input: in_p/in_n AC-coupled through 50 fF cap_cmim (5.8u x 5.8u) into the clock-pair bases (about 0.75 of the input
reaches them; input capacitance per side is printed by benches/divider.sp), biased through 10 kohm rppd per side from
vb = 0.64 VCC (18k/32k rppd divider, 150 fF cap_cmim decoupling, 50 uA). vb tracks VCC so that the clock pair keeps
VCE near 1.0 V and the tail VCE above 0.6 V over corners; the worst VCE of any device is 1.17 V at the fast corner (VCC 2.625 V)
with 0.8 V diff peak input (BVCEO 1.4-1.6 V); worst VCB 0.53 V.
Tails: ib (50 uA from the bias cell) sinks into a diode-connected npn13G2 Nx=1 with 2 kohm rppd degeneration (pin
0.79-0.95 V over corners); each latch tail is npn13G2 Nx=4 with 82 ohm rppd (w=4u l=1u): about 0.7 mA, set by the
resistor ratio and the Nx ratio; about 1.45 mA in all from VCC at typical.
Self-oscillation (no input) near 14 GHz at the output (hand run, typical): the latches are fast for 4 GHz; the
pair divides 6-14 GHz with 0.4 V diff peak at typical (hand run) and 7.5-8.6 GHz at tt, slow and fast (bench).
Wire loads (estimates): cap_cmim 4.9 fF (1.8u x 1.8u) on each latch output, 2.9 fF (1.4u x 1.4u) on each clock base.
npn13G2 with selft=0: the kit's self-heating network returned NaN during ngspice's gmin and source stepping and the
operating point of the divider chain failed (docs/notes/cmldiv2.md); self-heating here is at most about 4 K
(P x rth: clock pair 0.35 mW x 11 K/mW). Substrate pins to VSS.} -200 -500 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VCC}
N -200 0 -160 0 {lab=VCC}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
N -200 40 -160 40 {lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=in_p}
N -200 80 -160 80 {lab=in_p}
C {ipin.sym} -200 120 0 0 {name=p3 lab=in_n}
N -200 120 -160 120 {lab=in_n}
C {ipin.sym} -200 160 0 0 {name=p4 lab=ib}
N -200 160 -160 160 {lab=ib}
C {opin.sym} -200 200 0 0 {name=p5 lab=out_p}
N -200 200 -160 200 {lab=out_p}
C {opin.sym} -200 240 0 0 {name=p6 lab=out_n}
N -200 240 -160 240 {lab=out_n}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qref model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=p7 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=p9 lab=e_ref}
C {lab_pin.sym} 20 0 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=Rref w=1u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=p11 lab=e_ref}
C {lab_pin.sym} 200 30 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Qt1 model="npn13G2 selft=0" spiceprefix=X Nx=4}
C {lab_pin.sym} 420 -30 0 0 {name=p13 lab=tm}
C {lab_pin.sym} 380 0 0 0 {name=p14 lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=p15 lab=e_t1}
C {lab_pin.sym} 420 0 0 0 {name=p16 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rt1 w=4u l=1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=p17 lab=e_t1}
C {lab_pin.sym} 600 30 0 0 {name=p18 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Qt2 model="npn13G2 selft=0" spiceprefix=X Nx=4}
C {lab_pin.sym} 820 -30 0 0 {name=p19 lab=ts}
C {lab_pin.sym} 780 0 0 0 {name=p20 lab=ib}
C {lab_pin.sym} 820 30 0 0 {name=p21 lab=e_t2}
C {lab_pin.sym} 820 0 0 0 {name=p22 lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rt2 w=4u l=1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=p23 lab=e_t2}
C {lab_pin.sym} 1000 30 0 0 {name=p24 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Qc1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=p25 lab=mdp}
C {lab_pin.sym} 1180 0 0 0 {name=p26 lab=ck_n}
C {lab_pin.sym} 1220 30 0 0 {name=p27 lab=tm}
C {lab_pin.sym} 1220 0 0 0 {name=p28 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=Qc2 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -30 0 0 {name=p29 lab=mxp}
C {lab_pin.sym} 1380 0 0 0 {name=p30 lab=ck_p}
C {lab_pin.sym} 1420 30 0 0 {name=p31 lab=tm}
C {lab_pin.sym} 1420 0 0 0 {name=p32 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Qd1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 0 {name=p33 lab=m_n}
C {lab_pin.sym} -20 200 0 0 {name=p34 lab=out_n}
C {lab_pin.sym} 20 230 0 0 {name=p35 lab=mdp}
C {lab_pin.sym} 20 200 0 0 {name=p36 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Qd2 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 220 170 0 0 {name=p37 lab=m_p}
C {lab_pin.sym} 180 200 0 0 {name=p38 lab=out_p}
C {lab_pin.sym} 220 230 0 0 {name=p39 lab=mdp}
C {lab_pin.sym} 220 200 0 0 {name=p40 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Qx1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 420 170 0 0 {name=p41 lab=m_n}
C {lab_pin.sym} 380 200 0 0 {name=p42 lab=m_p}
C {lab_pin.sym} 420 230 0 0 {name=p43 lab=mxp}
C {lab_pin.sym} 420 200 0 0 {name=p44 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Qx2 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 0 {name=p45 lab=m_p}
C {lab_pin.sym} 580 200 0 0 {name=p46 lab=m_n}
C {lab_pin.sym} 620 230 0 0 {name=p47 lab=mxp}
C {lab_pin.sym} 620 200 0 0 {name=p48 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=Rl1 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=p49 lab=VCC}
C {lab_pin.sym} 800 230 0 0 {name=p50 lab=m_p}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=Rl2 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=p51 lab=VCC}
C {lab_pin.sym} 1000 230 0 0 {name=p52 lab=m_n}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Qc3 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 170 0 0 {name=p53 lab=sdp}
C {lab_pin.sym} 1180 200 0 0 {name=p54 lab=ck_p}
C {lab_pin.sym} 1220 230 0 0 {name=p55 lab=ts}
C {lab_pin.sym} 1220 200 0 0 {name=p56 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 200 0 0 {name=Qc4 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 170 0 0 {name=p57 lab=sxp}
C {lab_pin.sym} 1380 200 0 0 {name=p58 lab=ck_n}
C {lab_pin.sym} 1420 230 0 0 {name=p59 lab=ts}
C {lab_pin.sym} 1420 200 0 0 {name=p60 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Qd3 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 0 {name=p61 lab=out_n}
C {lab_pin.sym} -20 400 0 0 {name=p62 lab=m_p}
C {lab_pin.sym} 20 430 0 0 {name=p63 lab=sdp}
C {lab_pin.sym} 20 400 0 0 {name=p64 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=Qd4 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 220 370 0 0 {name=p65 lab=out_p}
C {lab_pin.sym} 180 400 0 0 {name=p66 lab=m_n}
C {lab_pin.sym} 220 430 0 0 {name=p67 lab=sdp}
C {lab_pin.sym} 220 400 0 0 {name=p68 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=Qx3 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 420 370 0 0 {name=p69 lab=out_n}
C {lab_pin.sym} 380 400 0 0 {name=p70 lab=out_p}
C {lab_pin.sym} 420 430 0 0 {name=p71 lab=sxp}
C {lab_pin.sym} 420 400 0 0 {name=p72 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=Qx4 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 620 370 0 0 {name=p73 lab=out_p}
C {lab_pin.sym} 580 400 0 0 {name=p74 lab=out_n}
C {lab_pin.sym} 620 430 0 0 {name=p75 lab=sxp}
C {lab_pin.sym} 620 400 0 0 {name=p76 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=Rl3 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=p77 lab=VCC}
C {lab_pin.sym} 800 430 0 0 {name=p78 lab=out_p}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=Rl4 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=p79 lab=VCC}
C {lab_pin.sym} 1000 430 0 0 {name=p80 lab=out_n}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=Ci1 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=p81 lab=in_p}
C {lab_pin.sym} 1200 430 0 0 {name=p82 lab=ck_p}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=Ci2 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=p83 lab=in_n}
C {lab_pin.sym} 1400 430 0 0 {name=p84 lab=ck_n}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Rb1 w=0.5u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=p85 lab=vb}
C {lab_pin.sym} 0 630 0 0 {name=p86 lab=ck_p}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=Rb2 w=0.5u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=p87 lab=vb}
C {lab_pin.sym} 200 630 0 0 {name=p88 lab=ck_n}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R1 w=0.5u l=34.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=p89 lab=VCC}
C {lab_pin.sym} 400 630 0 0 {name=p90 lab=vb}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R2 w=0.5u l=61.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=p91 lab=vb}
C {lab_pin.sym} 600 630 0 0 {name=p92 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=Cvb model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=p93 lab=vb}
C {lab_pin.sym} 800 630 0 0 {name=p94 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=Cw1 model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=p95 lab=m_p}
C {lab_pin.sym} 1000 630 0 0 {name=p96 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=Cw2 model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=p97 lab=m_n}
C {lab_pin.sym} 1200 630 0 0 {name=p98 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=Cw3 model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=p99 lab=out_p}
C {lab_pin.sym} 1400 630 0 0 {name=p100 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=Cw4 model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=p101 lab=out_n}
C {lab_pin.sym} 0 830 0 0 {name=p102 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=Cw5 model=cap_cmim w=1.4u l=1.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=p103 lab=ck_p}
C {lab_pin.sym} 200 830 0 0 {name=p104 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=Cw6 model=cap_cmim w=1.4u l=1.4u m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=p105 lab=ck_n}
C {lab_pin.sym} 400 830 0 0 {name=p106 lab=VSS}
