v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd - tristate phase-frequency detector with a dead zone (frequency helper of the sub-sampling loop)
Ports VDD VSS ref4 div up dn dz. ref4 early (div late) gives up (raises vctrl, raises the VCO frequency); div early gives dn.

Why a dead zone, and its width Tdz. The sampling detector has a lock point every VCO period (125 ps; harmonics of
250 MHz are 3.1 % apart). The helper must stop pushing wherever the sampling loop may lock, so the dead zone must
always hold at least one lock point: Tdz > half a VCO period (62.5 ps) + detector offset (<= 20 ps) + the divider's
delay spread over corners (up to +-100 ps) = 183 ps. A loop on a neighbouring harmonic slips about 0.5 ns per ref4
cycle and must leave the dead zone at once, so Tdz stays well under 0.5 ns. Target 300 ps at tt, 220 to 450 ps over
the corners and -40..105 C.

Topology.
1. Core: two kit flip-flops sg13g2_dfrbp_1 with D = VDD, clocked by ref4 (pu) and div (pd). nand2(pu, pd) reaches
   both RESET_B through a sg13g2_dlygate4sd1_1 (about 0.15 ns): the delay in the reset (traps.md) makes the reset
   pulse long (both high about 0.45 ns at tt) so that both flops clear whatever their spread.
2. Exclusive parts: ux = nor2(pub, pd) = pu and not pd, dx = nor2(pdb, pu). They carry only the phase error. While both
   flops are high (the reset pulse) ux = dx = 0, and at the reset's end Q_N rises before Q falls, so the reset pulse
   never reaches the dead-zone filter, whatever its length. Q_N is about 50 ps faster than Q, which widens ux by
   that much and so narrows the dead zone by it.
3. Dead-zone filter, one per side: up = and2(us, ud). us is ux through two inv_1 (the reference path); ud is ux
   through inv_1, rppd Ru (w 0.5 um, l 7 um, about 3.8 kohm) into cap_cmim Cu (4.1 x 4.1 um, about 26 fF) and inv_1.
   The rising edge of ud comes the RC delay plus the gate delays later than that of us; up therefore carries only
   the part of the ux pulse beyond Tdz, and no pulse shorter than Tdz reaches the pump. No ideal delay: the RC
   is the kit's rppd and cap_cmim (spread about +-20 % at the corners, small temperature coefficients), the rest of
   Tdz is the gates' rise/fall asymmetry, the pulse that the and2 and the pump's input gates swallow, less the Q_N
   lead. Ru sets Tdz at tt (l 18 um gave about 0.5 ns; docs/notes/pfd.md).
4. dz: hit = or2(up, dn) sets a level-sensitive latch sg13g2_dlhr_1 (D = VDD), so a pulse that is still high when
   the clear ends sets it too. A sg13g2_dfrbp_1 clocked by the falling edge of div (inv_1) takes hqb (no pulse beyond
   the dead zone in this cycle) as dz; 0.15 ns later a clear pulse (two dlygate4sd1_1 and a nand2b_1, about 0.12 ns)
   resets the latch for the next cycle. Every pulse that belongs to a div rising edge has set the latch before div
   falls (up ends at that edge plus the reset; dn begins at it plus Tdz, well within the 8 ns half period), so dz
   is the verdict of the last ref4 cycle. dz changes only a clock-to-Q (about 0.2 ns) after the FALLING edge of div,
   half a div period (about 8 ns) away from the rising edge of div at which the logic samples it: its setup and
   hold are met by construction, whatever the phase between ref4 and div.
Wire loads: 2.1 fF cap_cmim (1.14 x 1.14 um, an estimate of about 20 um of metal) on each internal net and on the
outputs. Junction areas: the kit's standard-cell netlists carry their own; the kit MOS model computes the rest
(as = ad = 0). Power: a few uA static, about 20 to 30 uA at 62.5 MHz (design bench benches/pfdcp.sp).
Design bench benches/pfdcp.sp (schematic, 40 ps offset sweep): tt 27 C (signoff sim) Tdz +354 / -309 ps,
Icp up/down at 0.6 V 51.3/50.7 uA; slow 105 C (by hand) Tdz +481 / -463 ps, which is outside the window (open,
docs/notes/pfd.md); fast -40 C (by hand, 20 ps sweep) Tdz +274 / -231 ps.} -400 -918 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ref4}
C {ipin.sym} -400 120 0 0 {name=p4 lab=div}
C {opin.sym} -400 160 0 0 {name=p5 lab=up}
C {opin.sym} -400 200 0 0 {name=p6 lab=dn}
C {opin.sym} -400 240 0 0 {name=p7 lab=dz}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xfu VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=p8 lab=ref4}
C {lab_pin.sym} -90 0 0 0 {name=p9 lab=VDD}
C {lab_pin.sym} -90 20 0 0 {name=p10 lab=rstb}
C {lab_pin.sym} 90 -20 0 0 {name=p11 lab=pu}
C {lab_pin.sym} 90 0 0 0 {name=p12 lab=pub}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 320 0 0 0 {name=xfd VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 230 -20 0 0 {name=p13 lab=div}
C {lab_pin.sym} 230 0 0 0 {name=p14 lab=VDD}
C {lab_pin.sym} 230 20 0 0 {name=p15 lab=rstb}
C {lab_pin.sym} 410 -20 0 0 {name=p16 lab=pd}
C {lab_pin.sym} 410 0 0 0 {name=p17 lab=pdb}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 640 0 0 0 {name=xrn VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 580 -20 0 0 {name=p18 lab=pu}
C {lab_pin.sym} 580 20 0 0 {name=p19 lab=pd}
C {lab_pin.sym} 700 0 0 0 {name=p20 lab=rn}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 960 0 0 0 {name=xrd VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 920 0 0 0 {name=p21 lab=rn}
C {lab_pin.sym} 1000 0 0 0 {name=p22 lab=rstb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1280 0 0 0 {name=xux VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 -20 0 0 {name=p23 lab=pub}
C {lab_pin.sym} 1220 20 0 0 {name=p24 lab=pd}
C {lab_pin.sym} 1340 0 0 0 {name=p25 lab=ux}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 0 0 0 {name=xdx VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 -20 0 0 {name=p26 lab=pdb}
C {lab_pin.sym} 1540 20 0 0 {name=p27 lab=pu}
C {lab_pin.sym} 1660 0 0 0 {name=p28 lab=dx}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 200 0 0 {name=xua VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 200 0 0 {name=p29 lab=ux}
C {lab_pin.sym} 40 200 0 0 {name=p30 lab=ua}
C {sg13g2_pr/rppd.sym} 320 200 0 0 {name=Ru w=0.5e-6 l=7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 170 0 0 {name=p31 lab=ua}
C {lab_pin.sym} 320 230 0 0 {name=p32 lab=ub}
C {sg13g2_pr/cap_cmim.sym} 640 200 0 0 {name=Cu model=cap_cmim w=4.1e-6 l=4.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 170 0 0 {name=p33 lab=ub}
C {lab_pin.sym} 640 230 0 0 {name=p34 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 960 200 0 0 {name=xub VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 920 200 0 0 {name=p35 lab=ub}
C {lab_pin.sym} 1000 200 0 0 {name=p36 lab=ud}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1280 200 0 0 {name=xur VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1240 200 0 0 {name=p37 lab=ux}
C {lab_pin.sym} 1320 200 0 0 {name=p38 lab=ur}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 200 0 0 {name=xus VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 200 0 0 {name=p39 lab=ur}
C {lab_pin.sym} 1640 200 0 0 {name=p40 lab=us}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 400 0 0 {name=xuo VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 380 0 0 {name=p41 lab=us}
C {lab_pin.sym} -60 420 0 0 {name=p42 lab=ud}
C {lab_pin.sym} 60 400 0 0 {name=p43 lab=up}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 400 0 0 {name=xda VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 280 400 0 0 {name=p44 lab=dx}
C {lab_pin.sym} 360 400 0 0 {name=p45 lab=da}
C {sg13g2_pr/rppd.sym} 640 400 0 0 {name=Rd w=0.5e-6 l=7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 370 0 0 {name=p46 lab=da}
C {lab_pin.sym} 640 430 0 0 {name=p47 lab=db}
C {sg13g2_pr/cap_cmim.sym} 960 400 0 0 {name=Cd model=cap_cmim w=4.1e-6 l=4.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 370 0 0 {name=p48 lab=db}
C {lab_pin.sym} 960 430 0 0 {name=p49 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1280 400 0 0 {name=xdb VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1240 400 0 0 {name=p50 lab=db}
C {lab_pin.sym} 1320 400 0 0 {name=p51 lab=dd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 400 0 0 {name=xdr1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 400 0 0 {name=p52 lab=dx}
C {lab_pin.sym} 1640 400 0 0 {name=p53 lab=dr}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 600 0 0 {name=xds VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 600 0 0 {name=p54 lab=dr}
C {lab_pin.sym} 40 600 0 0 {name=p55 lab=ds}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 320 600 0 0 {name=xdo VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 580 0 0 {name=p56 lab=ds}
C {lab_pin.sym} 260 620 0 0 {name=p57 lab=dd}
C {lab_pin.sym} 380 600 0 0 {name=p58 lab=dn}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 640 600 0 0 {name=xho VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 580 580 0 0 {name=p59 lab=up}
C {lab_pin.sym} 580 620 0 0 {name=p60 lab=dn}
C {lab_pin.sym} 700 600 0 0 {name=p61 lab=hit}
C {sg13g2_stdcells/sg13g2_dlhr_1.sym} 960 600 0 0 {name=xhl VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 870 600 0 0 {name=p62 lab=VDD}
C {lab_pin.sym} 870 580 0 0 {name=p63 lab=hit}
C {lab_pin.sym} 870 620 0 0 {name=p64 lab=clrb}
C {lab_pin.sym} 1050 580 0 0 {name=p65 lab=hq}
C {lab_pin.sym} 1050 600 0 0 {name=p66 lab=hqb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1280 600 0 0 {name=xdi VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1240 600 0 0 {name=p67 lab=div}
C {lab_pin.sym} 1320 600 0 0 {name=p68 lab=divb}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1600 600 0 0 {name=xdr VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1510 580 0 0 {name=p69 lab=divb}
C {lab_pin.sym} 1510 600 0 0 {name=p70 lab=hqb}
C {lab_pin.sym} 1510 620 0 0 {name=p71 lab=VDD}
C {lab_pin.sym} 1690 580 0 0 {name=p72 lab=dz}
C {lab_pin.sym} 1690 600 0 0 {name=p73 lab=dzb}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 0 800 0 0 {name=xc1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 800 0 0 {name=p74 lab=divb}
C {lab_pin.sym} 40 800 0 0 {name=p75 lab=c1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 320 800 0 0 {name=xc2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 280 800 0 0 {name=p76 lab=c1}
C {lab_pin.sym} 360 800 0 0 {name=p77 lab=c2}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 640 800 0 0 {name=xcn VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 580 780 0 0 {name=p78 lab=c2}
C {lab_pin.sym} 580 820 0 0 {name=p79 lab=c1}
C {lab_pin.sym} 700 800 0 0 {name=p80 lab=clrb}
C {sg13g2_pr/cap_cmim.sym} 960 800 0 0 {name=Cw0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 770 0 0 {name=p81 lab=pu}
C {lab_pin.sym} 960 830 0 0 {name=p82 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 800 0 0 {name=Cw1 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=p83 lab=pd}
C {lab_pin.sym} 1280 830 0 0 {name=p84 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 800 0 0 {name=Cw2 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 0 {name=p85 lab=rstb}
C {lab_pin.sym} 1600 830 0 0 {name=p86 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=Cw3 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=p87 lab=ux}
C {lab_pin.sym} 0 1030 0 0 {name=p88 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 1000 0 0 {name=Cw4 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=p89 lab=dx}
C {lab_pin.sym} 320 1030 0 0 {name=p90 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 1000 0 0 {name=Cw5 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 970 0 0 {name=p91 lab=ua}
C {lab_pin.sym} 640 1030 0 0 {name=p92 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 1000 0 0 {name=Cw6 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 970 0 0 {name=p93 lab=da}
C {lab_pin.sym} 960 1030 0 0 {name=p94 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 1000 0 0 {name=Cw7 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 970 0 0 {name=p95 lab=up}
C {lab_pin.sym} 1280 1030 0 0 {name=p96 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 1000 0 0 {name=Cw8 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 970 0 0 {name=p97 lab=dn}
C {lab_pin.sym} 1600 1030 0 0 {name=p98 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Cw9 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=p99 lab=hit}
C {lab_pin.sym} 0 1230 0 0 {name=p100 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 1200 0 0 {name=Cw10 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=p101 lab=clrb}
C {lab_pin.sym} 320 1230 0 0 {name=p102 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 1200 0 0 {name=Cw11 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1170 0 0 {name=p103 lab=divb}
C {lab_pin.sym} 640 1230 0 0 {name=p104 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 1200 0 0 {name=Cw12 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1170 0 0 {name=p105 lab=dz}
C {lab_pin.sym} 960 1230 0 0 {name=p106 lab=VSS}
