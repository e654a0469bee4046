v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp - small current-steering charge pump of the frequency helper, about 50 uA up and down
Ports VDD VSS up dn en ib vctrl. up = 1 sources current into vctrl (raises the VCO frequency), dn = 1 sinks it;
en low (VDD-level) steers both currents away from vctrl (output high-Z); up = dn = 0 likewise.

Why a dead zone (it is made in the pfd, whose up and dn carry only the part of a phase error beyond Tdz): the
sampling detector has a lock point every VCO period (125 ps); the dead zone must always hold one, so
Tdz > 62.5 ps (half a VCO period) + 20 ps (detector offset) + 100 ps (divider delay spread over corners) = 183 ps;
a loop on a neighbouring harmonic slips about 0.5 ns per ref4 cycle and must leave it at once, so Tdz is well under
0.5 ns: target 300 ps at tt, 220 to 450 ps over the corners and -40..105 C. The pump adds to Tdz the pulse that its
input gates and switches swallow, which is why its switches are small and its dump nodes sit near mid-range.

Topology.
1. Reference: ib (50 uA sourced from VDD by the bias block) into the diode MN0 (8/2 um, ng 2) through MS0, an
   always-on replica of the down switch; pin voltage about 0.45 to 0.6 V over corners (contract 0.4 to 1.0 V).
   L = 2 um: at L = 0.5 um the mirror's current rose 38 to 69 uA over the output range (docs/notes/cp.md).
2. MN1 (7.7/2 um, 4 % narrower than MN0 because its drain sits at about 0.75 V, not 0.5 V) feeds the PMOS diode MP1
   (128/1 um, ng 16) through MS1, an always-on replica of the up switch; Cpb (12 x 12 um cap_cmim, about 0.2 pF)
   holds pb against VDD, Cnb holds ib against VSS.
3. Up: MP2 (= MP1) always conducts; its drain dpu is steered by MSU (PMOS 8 um, gate upb) to vctrl or by MSUD
   (gate upa) to the dump diode MDU (NMOS 4/0.5 um, about 0.5 V). Down: MN2 (= MN0), drain dnd steered by MSD
   (NMOS 4 um, gate dna) to vctrl or by MSDD (gate dnb) to the dump diode MDD (PMOS 16/0.5 um, about 0.6 V).
   The dumps hold dpu and dnd near the middle of the control range, so that little charge is shared with vctrl
   when a current is steered to it (with dumps to the rails the pump swallowed about 0.16 ns of each pulse).
4. Compliance: MP2 is wide and long for a small saturation voltage (about 0.1 V), so that up still sources
   at vctrl = 1.0 V with VDD = 1.14 V (0.14 V left); MN2 has about 0.15 V.
5. Switch drive: upb = nand2_2(up, en), upa = inv_1(upb); dnb = nand2_2(dn, en), dna = inv_1(dnb).
Supply: about 100 uA of steered current flows all the time (up and down), plus 50 uA in the MN1-MP1 branch,
plus the 50 uA of ib. Wire loads: 2.1 fF cap_cmim on each internal net and on vctrl (estimate).
Junction areas: as = ad = 0 in the schematic, so the kit MOS model computes them from w and ng.
Design bench benches/pfdcp.sp (schematic, 40 ps offset sweep): tt 27 C (signoff sim) Tdz +354 / -309 ps,
Icp up/down at 0.6 V 51.3/50.7 uA; slow 105 C (by hand) Tdz +481 / -463 ps, which is outside the window (open,
docs/notes/pfd.md); fast -40 C (by hand, 20 ps sweep) Tdz +274 / -231 ps.} -400 -764 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=up}
C {ipin.sym} -400 120 0 0 {name=p4 lab=dn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ib}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vctrl}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 0 0 0 0 {name=xun VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 -20 0 0 {name=p8 lab=up}
C {lab_pin.sym} -60 20 0 0 {name=p9 lab=en}
C {lab_pin.sym} 60 0 0 0 {name=p10 lab=upb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 0 0 0 {name=xui VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 280 0 0 0 {name=p11 lab=upb}
C {lab_pin.sym} 360 0 0 0 {name=p12 lab=upa}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 640 0 0 0 {name=xdn VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 580 -20 0 0 {name=p13 lab=dn}
C {lab_pin.sym} 580 20 0 0 {name=p14 lab=en}
C {lab_pin.sym} 700 0 0 0 {name=p15 lab=dnb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 960 0 0 0 {name=xdi VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 920 0 0 0 {name=p16 lab=dnb}
C {lab_pin.sym} 1000 0 0 0 {name=p17 lab=dna}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MS0 l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=p18 lab=ib}
C {lab_pin.sym} 1260 0 0 0 {name=p19 lab=VDD}
C {lab_pin.sym} 1300 30 0 0 {name=p20 lab=dn0}
C {lab_pin.sym} 1300 0 0 0 {name=p21 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN0 l=2e-6 w=8e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=p22 lab=dn0}
C {lab_pin.sym} 1580 0 0 0 {name=p23 lab=ib}
C {lab_pin.sym} 1620 30 0 0 {name=p24 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=p25 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=2e-6 w=7.7e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=p26 lab=pb}
C {lab_pin.sym} -20 200 0 0 {name=p27 lab=ib}
C {lab_pin.sym} 20 230 0 0 {name=p28 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=p29 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=MP1 l=1e-6 w=128e-6 ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=p30 lab=dp1}
C {lab_pin.sym} 300 200 0 0 {name=p31 lab=pb}
C {lab_pin.sym} 340 170 0 0 {name=p32 lab=VDD}
C {lab_pin.sym} 340 200 0 0 {name=p33 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=MS1 l=0.13e-6 w=8e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=p34 lab=dp1}
C {lab_pin.sym} 620 200 0 0 {name=p35 lab=VSS}
C {lab_pin.sym} 660 170 0 0 {name=p36 lab=pb}
C {lab_pin.sym} 660 200 0 0 {name=p37 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=MP2 l=1e-6 w=128e-6 ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=p38 lab=dpu}
C {lab_pin.sym} 940 200 0 0 {name=p39 lab=pb}
C {lab_pin.sym} 980 170 0 0 {name=p40 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=p41 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=MSU l=0.13e-6 w=8e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=p42 lab=dpu}
C {lab_pin.sym} 1260 200 0 0 {name=p43 lab=upb}
C {lab_pin.sym} 1300 170 0 0 {name=p44 lab=vctrl}
C {lab_pin.sym} 1300 200 0 0 {name=p45 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MSUD l=0.13e-6 w=8e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=p46 lab=dpu}
C {lab_pin.sym} 1580 200 0 0 {name=p47 lab=upa}
C {lab_pin.sym} 1620 170 0 0 {name=p48 lab=du}
C {lab_pin.sym} 1620 200 0 0 {name=p49 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MDU l=0.5e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=p50 lab=du}
C {lab_pin.sym} -20 400 0 0 {name=p51 lab=du}
C {lab_pin.sym} 20 430 0 0 {name=p52 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=p53 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=MN2 l=2e-6 w=8e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=p54 lab=dnd}
C {lab_pin.sym} 300 400 0 0 {name=p55 lab=ib}
C {lab_pin.sym} 340 430 0 0 {name=p56 lab=VSS}
C {lab_pin.sym} 340 400 0 0 {name=p57 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=MSD l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=p58 lab=vctrl}
C {lab_pin.sym} 620 400 0 0 {name=p59 lab=dna}
C {lab_pin.sym} 660 430 0 0 {name=p60 lab=dnd}
C {lab_pin.sym} 660 400 0 0 {name=p61 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MSDD l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=p62 lab=dd}
C {lab_pin.sym} 940 400 0 0 {name=p63 lab=dnb}
C {lab_pin.sym} 980 430 0 0 {name=p64 lab=dnd}
C {lab_pin.sym} 980 400 0 0 {name=p65 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 400 0 0 {name=MDD l=0.5e-6 w=16e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 430 0 0 {name=p66 lab=dd}
C {lab_pin.sym} 1260 400 0 0 {name=p67 lab=dd}
C {lab_pin.sym} 1300 370 0 0 {name=p68 lab=VDD}
C {lab_pin.sym} 1300 400 0 0 {name=p69 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=Cpb model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=p70 lab=pb}
C {lab_pin.sym} 1600 430 0 0 {name=p71 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=Cnb model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=p72 lab=ib}
C {lab_pin.sym} 0 630 0 0 {name=p73 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 600 0 0 {name=Cw0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=p74 lab=upb}
C {lab_pin.sym} 320 630 0 0 {name=p75 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 600 0 0 {name=Cw1 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=p76 lab=upa}
C {lab_pin.sym} 640 630 0 0 {name=p77 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 600 0 0 {name=Cw2 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 570 0 0 {name=p78 lab=dnb}
C {lab_pin.sym} 960 630 0 0 {name=p79 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 600 0 0 {name=Cw3 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=p80 lab=dna}
C {lab_pin.sym} 1280 630 0 0 {name=p81 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=Cw4 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=p82 lab=dpu}
C {lab_pin.sym} 1600 630 0 0 {name=p83 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=Cw5 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=p84 lab=dnd}
C {lab_pin.sym} 0 830 0 0 {name=p85 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 800 0 0 {name=Cw6 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=p86 lab=vctrl}
C {lab_pin.sym} 320 830 0 0 {name=p87 lab=VSS}
