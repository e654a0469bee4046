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
(P x rth: clock pair 0.35 mW x 11 K/mW). Substrate pins to VSS.} -800 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -100 -500 0 0 {name=p0 lab=VCC}
C {iopin.sym} -300 280 0 0 {name=p1 lab=VSS}
C {ipin.sym} -800 -200 0 0 {name=p2 lab=in_p}
C {ipin.sym} -800 20 0 0 {name=p3 lab=in_n}
C {ipin.sym} -400 110 0 0 {name=p4 lab=ib}
C {opin.sym} 1400 -260 0 0 {name=p5 lab=out_p}
C {opin.sym} 1400 -300 0 0 {name=p6 lab=out_n}
N -800 -200 -730 -200 {lab=in_p}
C {sg13g2_pr/npn13G2.sym} -180 140 0 0 {name=Qref model="npn13G2 selft=0" spiceprefix=X Nx=1}
N -670 -200 -460 -200 {lab=ck_p}
N -460 -200 -260 -200 {lab=ck_p}
C {lab_wire.sym} -360 -200 0 0 {name=l1 sig_type=std_logic lab=ck_p}
N -800 20 -730 20 {lab=in_n}
C {sg13g2_pr/rppd.sym} -160 220 0 0 {name=Rref w=1u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -670 20 -460 20 {lab=ck_n}
N -460 20 -260 20 {lab=ck_n}
C {lab_wire.sym} -360 20 0 0 {name=l2 sig_type=std_logic lab=ck_n}
N -460 -200 -460 -180 {lab=ck_p}
C {sg13g2_pr/npn13G2.sym} 220 40 0 0 {name=Qt1 model="npn13G2 selft=0" spiceprefix=X Nx=4}
N -460 -120 -460 -80 {lab=vb}
N -460 -80 -460 -60 {lab=vb}
C {sg13g2_pr/rppd.sym} 240 170 0 0 {name=Rt1 w=4u l=1u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -460 0 -460 20 {lab=ck_n}
N -460 -80 -400 -80 {lab=vb}
N -400 -80 -320 -80 {lab=vb}
C {lab_wire.sym} -430 -80 0 0 {name=l3 sig_type=std_logic lab=vb}
C {sg13g2_pr/npn13G2.sym} 920 40 0 0 {name=Qt2 model="npn13G2 selft=0" spiceprefix=X Nx=4}
C {lab_pin.sym} -400 -150 1 0 {name=l4 sig_type=std_logic lab=VCC}
N -400 -90 -400 -80 {lab=vb}
N -400 -80 -400 -70 {lab=vb}
C {sg13g2_pr/rppd.sym} 940 170 0 0 {name=Rt2 w=4u l=1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -10 3 0 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 60 -80 0 0 {name=Qc1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} -320 -20 3 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 -80 0 1 {name=Qc2 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} -260 -140 3 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Qd1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} -260 80 3 0 {name=l8 sig_type=std_logic lab=VSS}
N -400 110 -200 110 {lab=ib}
N -200 110 -160 110 {lab=ib}
N -200 110 -200 140 {lab=ib}
N -160 110 200 110 {lab=ib}
N 200 110 900 110 {lab=ib}
C {sg13g2_pr/npn13G2.sym} 160 -200 0 1 {name=Qd2 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} -160 140 0 1 {name=l9 sig_type=std_logic lab=VSS}
N -160 170 -160 190 {lab=e_ref}
C {lab_wire.sym} -160 180 0 1 {name=l10 sig_type=std_logic lab=e_ref}
C {sg13g2_pr/npn13G2.sym} 320 -200 0 0 {name=Qx1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
N -160 250 -160 280 {lab=VSS}
N -300 280 -160 280 {lab=VSS}
N -160 280 240 280 {lab=VSS}
N 240 280 940 280 {lab=VSS}
N -100 -500 20 -500 {lab=VCC}
N 20 -500 140 -500 {lab=VCC}
N 140 -500 720 -500 {lab=VCC}
N 720 -500 840 -500 {lab=VCC}
C {sg13g2_pr/npn13G2.sym} 480 -200 0 1 {name=Qx2 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 140 -430 0 0 {name=Rl1 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 20 -500 20 -460 {lab=VCC}
N 140 -500 140 -460 {lab=VCC}
N 20 -400 20 -300 {lab=m_n}
N 20 -300 20 -230 {lab=m_n}
N 20 -300 340 -300 {lab=m_n}
N 340 -300 500 -300 {lab=m_n}
N 340 -300 340 -230 {lab=m_n}
N 500 -300 500 -200 {lab=m_n}
N 500 -200 500 -120 {lab=m_n}
N 500 -120 620 -120 {lab=m_n}
N 620 -120 880 -120 {lab=m_n}
N 880 -120 880 -200 {lab=m_n}
C {lab_wire.sym} 260 -300 0 0 {name=l11 sig_type=std_logic lab=m_n}
N 140 -400 140 -260 {lab=m_p}
N 140 -260 140 -230 {lab=m_p}
N 140 -260 300 -260 {lab=m_p}
N 300 -260 460 -260 {lab=m_p}
N 300 -260 300 -200 {lab=m_p}
N 460 -260 460 -230 {lab=m_p}
N 460 -260 580 -260 {lab=m_p}
N 580 -260 680 -260 {lab=m_p}
N 680 -260 680 -200 {lab=m_p}
C {lab_wire.sym} 220 -260 0 0 {name=l12 sig_type=std_logic lab=m_p}
C {sg13g2_pr/rppd.sym} 20 -430 0 0 {name=Rl2 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 580 -260 580 -230 {lab=m_p}
C {lab_pin.sym} 580 -170 3 0 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 760 -80 0 0 {name=Qc3 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -60 3 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1120 -80 0 1 {name=Qc4 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} -20 -200 0 0 {name=l15 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 20 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 -200 0 0 {name=Qd3 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -200 0 1 {name=l17 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 140 -200 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 860 -200 0 1 {name=Qd4 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -200 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1020 -200 0 0 {name=Qx3 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 460 -200 0 0 {name=l20 sig_type=std_logic lab=VSS}
N 20 -170 20 -140 {lab=mdp}
N 140 -170 140 -140 {lab=mdp}
N 20 -140 80 -140 {lab=mdp}
N 80 -140 140 -140 {lab=mdp}
N 80 -140 80 -110 {lab=mdp}
C {lab_wire.sym} 110 -140 0 0 {name=l21 sig_type=std_logic lab=mdp}
N 340 -170 340 -140 {lab=mxp}
N 460 -170 460 -140 {lab=mxp}
N 340 -140 400 -140 {lab=mxp}
N 400 -140 460 -140 {lab=mxp}
N 400 -140 400 -110 {lab=mxp}
C {lab_wire.sym} 370 -140 0 0 {name=l22 sig_type=std_logic lab=mxp}
C {sg13g2_pr/npn13G2.sym} 1180 -200 0 1 {name=Qx4 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 40 -80 0 0 {name=l23 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 80 -80 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 840 -430 0 0 {name=Rl3 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -80 0 1 {name=l25 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 400 -80 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 80 -50 80 -20 {lab=tm}
N 400 -50 400 -20 {lab=tm}
N 80 -20 240 -20 {lab=tm}
N 240 -20 400 -20 {lab=tm}
N 240 -20 240 10 {lab=tm}
C {lab_wire.sym} 160 -20 0 0 {name=l27 sig_type=std_logic lab=tm}
C {sg13g2_pr/rppd.sym} 720 -430 0 0 {name=Rl4 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 40 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 200 40 200 110 {lab=ib}
N 240 70 240 140 {lab=e_t1}
C {lab_wire.sym} 240 90 0 1 {name=l29 sig_type=std_logic lab=e_t1}
C {sg13g2_pr/cap_cmim.sym} -700 -200 3 0 {name=Ci1 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
N 240 200 240 280 {lab=VSS}
N 720 -500 720 -460 {lab=VCC}
N 840 -500 840 -460 {lab=VCC}
C {sg13g2_pr/cap_cmim.sym} -700 20 3 0 {name=Ci2 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -460 -150 2 0 {name=Rb1 w=0.5u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 720 -400 720 -300 {lab=out_n}
N 720 -300 720 -230 {lab=out_n}
N 720 -300 1040 -300 {lab=out_n}
N 1040 -300 1200 -300 {lab=out_n}
N 1040 -300 1040 -230 {lab=out_n}
N 1200 -300 1200 -200 {lab=out_n}
N 1200 -300 1340 -300 {lab=out_n}
N 1340 -300 1400 -300 {lab=out_n}
N 840 -400 840 -260 {lab=out_p}
N 840 -260 840 -230 {lab=out_p}
N 840 -260 1000 -260 {lab=out_p}
N 1000 -260 1160 -260 {lab=out_p}
N 1000 -260 1000 -200 {lab=out_p}
N 1160 -260 1160 -230 {lab=out_p}
N 1160 -260 1300 -260 {lab=out_p}
N 1300 -260 1400 -260 {lab=out_p}
C {sg13g2_pr/rppd.sym} -460 -30 0 0 {name=Rb2 w=0.5u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1300 -260 1300 -230 {lab=out_p}
C {lab_pin.sym} 1300 -170 3 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -400 -120 0 0 {name=R1 w=0.5u l=34.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1340 -330 1340 -300 {lab=out_n}
C {lab_pin.sym} 1340 -390 1 0 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -400 -40 0 0 {name=R2 w=0.5u l=61.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -320 -50 0 0 {name=Cvb model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 840 -200 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 580 -200 0 0 {name=Cw1 model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -200 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 620 -90 0 0 {name=Cw2 model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 -200 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 720 -170 720 -140 {lab=sdp}
N 840 -170 840 -140 {lab=sdp}
N 720 -140 780 -140 {lab=sdp}
N 780 -140 840 -140 {lab=sdp}
N 780 -140 780 -110 {lab=sdp}
C {lab_wire.sym} 750 -140 0 0 {name=l36 sig_type=std_logic lab=sdp}
N 1040 -170 1040 -140 {lab=sxp}
N 1160 -170 1160 -140 {lab=sxp}
N 1040 -140 1100 -140 {lab=sxp}
N 1100 -140 1160 -140 {lab=sxp}
N 1100 -140 1100 -110 {lab=sxp}
C {lab_wire.sym} 1070 -140 0 0 {name=l37 sig_type=std_logic lab=sxp}
C {sg13g2_pr/cap_cmim.sym} 1300 -200 0 0 {name=Cw3 model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 740 -80 0 0 {name=l38 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 780 -80 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1340 -360 2 0 {name=Cw4 model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 -80 0 1 {name=l40 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1100 -80 0 0 {name=l41 sig_type=std_logic lab=VSS}
N 780 -50 780 -20 {lab=ts}
N 1100 -50 1100 -20 {lab=ts}
N 780 -20 940 -20 {lab=ts}
N 940 -20 1100 -20 {lab=ts}
N 940 -20 940 10 {lab=ts}
C {lab_wire.sym} 860 -20 0 0 {name=l42 sig_type=std_logic lab=ts}
C {sg13g2_pr/cap_cmim.sym} -260 -170 0 0 {name=Cw5 model=cap_cmim w=1.4u l=1.4u m=1 spiceprefix=X}
C {lab_pin.sym} 940 40 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 900 40 900 110 {lab=ib}
N 940 70 940 140 {lab=e_t2}
C {lab_wire.sym} 940 90 0 1 {name=l44 sig_type=std_logic lab=e_t2}
C {sg13g2_pr/cap_cmim.sym} -260 50 0 0 {name=Cw6 model=cap_cmim w=1.4u l=1.4u m=1 spiceprefix=X}
N 940 200 940 280 {lab=VSS}
