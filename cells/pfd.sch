v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd - tristate phase-frequency detector with a dead zone (frequency helper of the sub-sampling loop)
Ports VDD VSS ref4 div up dn dz. ref4 early (div late) gives up (raises vctrl, raises the VCO frequency); div early gives dn.
up and dn carry only the pulses that survive the dead zone; each rising edge of up or dn fires the pump's one-shot (cp), which
turns it into a fixed charge. dz = 1 when the last ref4 cycle had no surviving pulse (to the logic).

Dead zone (contract): half-width 130-230 ps at tt, slow and fast about ref4 and div aligned at the pins. It holds at least one
detector lock point (125 ps apart: the zone is more than 250 ps wide), and a neighbouring-harmonic loop, which slips about
0.5 ns per ref4 cycle, leaves it within one cycle (zone narrower than 0.5 ns). The landed standard-cell version was 640 ps wide
at tt and spread 250 ps over the corners because gate delays set most of it; here an RC of kit devices sets it, against a
reference path of the same gates, and the MOS delays left in it are small.

Topology (100 MOS; the landed version used three kit flip-flops, a kit latch and 17 kit gates).
1. Flip-flops, one per input, D = 1, static, own (14 MOS each): x = aoi21(rst, clk.qb) (MPX1-3, MNX1-3), qb = oai21(x, clk + q)
   (MNQ1-3, MPQ1-3), q = inv(qb). x is high while clk is low (armed); the rising clock pulls qb low through x (q = 1, held
   by q in the oai); rst pulls x low and x pulls qb high (q = 0). After a reset with the clock still high, x is held low by the
   weak stack MNX2-MNX3 (0.15/1 um, gates clk and qb), so the flip-flop waits for the next rising edge. The weak stack is
   about 20 times weaker than the qb pull-down, so at the rising edge qb falls before x droops (no race). No node floats in
   a static state.
2. Reset with a delay (no reset race): rsn = nor2(qbu, qbd) (= qu and qd), then two inverters to rst. The reset lasts from
   both flip-flops set until both qb have risen, plus the nor and two inverters (about 0.25 ns at tt), so both clear whatever
   their skew.
3. Exclusive parts: ux = nor2(qbu, qdd) = qu and not qd, with qdd = qd through two slow inverters (MPW1-2, MNW1-2, L 0.3
   um); dx = nor2(qbd,
   qud) likewise. During the reset both are 0; at its end qb rises before q (and its delayed copy) falls, so no glitch.
   ux is wider than the phase error by the inverter q and the two slow inverters. That delay is subtracted from the RC's:
   the half-width is an RC delay less a gate delay (a ratio of delays). Both grow at the slow corner (RC +22 %, gates
   more), so the difference spreads less over the corners than the RC alone: without the inverters the half-width ran
   from 125 ps (fast) to 225 ps (slow) with Ru 21.5 um, with them at L 0.13 um from 140 to 225 ps (Ru 29 um), at
   L 0.3 um see the figures below (benches/pfdcp.sp, scratch copies of this schematic).
4. Dead-zone filter, one per side: cu is precharged by MPRu-MPCu while ux = 0 and rst = 0; ux = 1 discharges it through the
   rppd Ru (w 0.5 um, l 33 um, about 17 kohm) and MNCu (2 um) into Cu (cap_cmim 3.6 um square, 20 fF, plus about 4 fF of
   gates and junctions). up = inv(cu) rises when cu falls below the inverter's threshold, that is when ux has lasted longer
   than about 0.8 RC. Once up rises, MNFu shorts Ru (regeneration while ux is high) and MNHu-MNGu pull cu down while rst is
   high (regeneration after ux has ended); MPRu keeps cu from being precharged until the reset ends, so every surviving
   pulse is a full pulse that lasts at least until the end of the reset: an edge gives either a full charge or none. Ru sets the
   half-width (10 to 20 ps per um of l, benches/pfdcp.sp: l 32 um gave 135 / 195-205 ps at fast / slow, 33 um
   155 / 205-215 ps).
   The kit's rppd and cap_cmim move by +11/-11 % and +10/-10 % at the slow and fast corners (wcs, bcs): that sets
   most of the spread over the corners; the gate delay subtracted in item 3 narrows it.
5. dz: the hit latch hb = nor3(up, dn, h), h = nor2(clr, hb) is set by any surviving pulse (level-sensitive, so a pulse that
   is still high when the clear ends sets it again). A falling-edge flip-flop of div (static: two transmission-gate latches
   with weak keepers 0.15/0.5 um, master open while div = 1) takes hb as dz; clr = nor2(div, c3), with c3 the inverted div
   through three inverters (the second one 1.5 um long), is a pulse of a few hundred ps right after div falls, after the master
   has closed. Every pulse that belongs to a div rising edge has set the latch before div falls (up ends at that edge plus the
   reset; dn begins at it plus the dead zone, both well inside the 8 ns half period), so dz is the verdict of the last ref4
   cycle. dz changes only after the falling edge of div, half a period (8 ns) from the rising edge at which the logic samples
   it: setup and hold hold by construction, whatever the phase between ref4 and div.
Sizes: minimum length 0.13 um; NMOS 0.3 um and PMOS 0.6 um in the gates (1 to 1.2 um in series stacks); NMOS 0.6 um for the
nor3's hit inputs, so that the hit latch sets on a pulse at least as short as the pump's one-shot needs (where they
disagree, dz = 0 without a charge: the logic never sees a false dead zone; dz_pump_flagged_inside = 0 at every corner). Wire
loads: cap_cmim Cw_<net> 1.14 um square (2.1 fF, about 20 um of metal) on qbu qbd
qu qd qdd qud rst ux dx up dn hb clr dz. Junction areas: as = ad = 0, the kit model computes them from w.
Design bench benches/pfdcp.sp (schematic; signoff sim signoff/ebsampleclock.toml pfdcp --corner C, 2026-12-19;
the cp and the pfd together, ref4/div through 1 kohm and two inverters, the contract's loop filter at vctrl):
                                                            tt            slow            fast
  dead zone of the charge, half-width +/- [ps]       185 / 195       205 / 215       155 / 155
  dead zone of the dz flag, half-width +/- [ps]       165 / 165       175 / 185       135 / 125
  pumping cycles flagged dz = 1 (must be 0)                  0               0               0
  cycles with dz = 0 and no charge                           5               6               5
  dz changes near the div rising edge                        0               0               0
  longest dz = 1 run in 0.5 ns/cycle slips                   1               1               1
  delay ref4 -> up / div -> dn at 1 ns [ps]          755 / 754      1002 / 997       573 / 575
  supply current, inside / pumping [uA]            20.2 / 15.1     15.2 / 14.3     19.5 / 16.3
(+-5 ps: the table's 10 ps steps.) Every half-width is inside 130-230 ps except the dz flag's at fast (-125 ps,
open: 5 ps short); the flag's edge lies inside the charge's at every corner, so dz never reads 1 in a pumping cycle.
Each cell alone (plain op, default options; ref4/div at (0,0) (0,1) (1,0) (1,1)) converges at tt, slow and fast
(scratch decks of this schematic, 2026-12-19); a static state may hold either flip-flop set, as in the loop.} -400 -2452 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ref4}
C {ipin.sym} -400 120 0 0 {name=p4 lab=div}
C {opin.sym} -400 160 0 0 {name=p5 lab=up}
C {opin.sym} -400 200 0 0 {name=p6 lab=dn}
C {opin.sym} -400 240 0 0 {name=p7 lab=dz}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPX1u l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=p8 lab=nxu}
C {lab_pin.sym} -20 0 0 0 {name=p9 lab=rst}
C {lab_pin.sym} 20 -30 0 0 {name=p10 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=p11 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MPX2u l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=p12 lab=xu}
C {lab_pin.sym} 300 0 0 0 {name=p13 lab=ref4}
C {lab_pin.sym} 340 -30 0 0 {name=p14 lab=nxu}
C {lab_pin.sym} 340 0 0 0 {name=p15 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MPX3u l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=p16 lab=xu}
C {lab_pin.sym} 620 0 0 0 {name=p17 lab=qbu}
C {lab_pin.sym} 660 -30 0 0 {name=p18 lab=nxu}
C {lab_pin.sym} 660 0 0 0 {name=p19 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNX1u l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=p20 lab=xu}
C {lab_pin.sym} 940 0 0 0 {name=p21 lab=rst}
C {lab_pin.sym} 980 30 0 0 {name=p22 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=p23 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MNX2u l=1e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=p24 lab=xu}
C {lab_pin.sym} 1260 0 0 0 {name=p25 lab=ref4}
C {lab_pin.sym} 1300 30 0 0 {name=p26 lab=nwu}
C {lab_pin.sym} 1300 0 0 0 {name=p27 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNX3u l=1e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=p28 lab=nwu}
C {lab_pin.sym} 1580 0 0 0 {name=p29 lab=qbu}
C {lab_pin.sym} 1620 30 0 0 {name=p30 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=p31 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNQ1u l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=p32 lab=qbu}
C {lab_pin.sym} -20 200 0 0 {name=p33 lab=xu}
C {lab_pin.sym} 20 230 0 0 {name=p34 lab=nqu}
C {lab_pin.sym} 20 200 0 0 {name=p35 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MNQ2u l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=p36 lab=nqu}
C {lab_pin.sym} 300 200 0 0 {name=p37 lab=ref4}
C {lab_pin.sym} 340 230 0 0 {name=p38 lab=VSS}
C {lab_pin.sym} 340 200 0 0 {name=p39 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MNQ3u l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=p40 lab=nqu}
C {lab_pin.sym} 620 200 0 0 {name=p41 lab=qu}
C {lab_pin.sym} 660 230 0 0 {name=p42 lab=VSS}
C {lab_pin.sym} 660 200 0 0 {name=p43 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=MPQ1u l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=p44 lab=qbu}
C {lab_pin.sym} 940 200 0 0 {name=p45 lab=xu}
C {lab_pin.sym} 980 170 0 0 {name=p46 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=p47 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=MPQ2u l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=p48 lab=npu}
C {lab_pin.sym} 1260 200 0 0 {name=p49 lab=ref4}
C {lab_pin.sym} 1300 170 0 0 {name=p50 lab=VDD}
C {lab_pin.sym} 1300 200 0 0 {name=p51 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPQ3u l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=p52 lab=qbu}
C {lab_pin.sym} 1580 200 0 0 {name=p53 lab=qu}
C {lab_pin.sym} 1620 170 0 0 {name=p54 lab=npu}
C {lab_pin.sym} 1620 200 0 0 {name=p55 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPIu l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=p56 lab=qu}
C {lab_pin.sym} -20 400 0 0 {name=p57 lab=qbu}
C {lab_pin.sym} 20 370 0 0 {name=p58 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=p59 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=MNIu l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=p60 lab=qu}
C {lab_pin.sym} 300 400 0 0 {name=p61 lab=qbu}
C {lab_pin.sym} 340 430 0 0 {name=p62 lab=VSS}
C {lab_pin.sym} 340 400 0 0 {name=p63 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 0 {name=MPX1d l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 430 0 0 {name=p64 lab=nxd}
C {lab_pin.sym} 620 400 0 0 {name=p65 lab=rst}
C {lab_pin.sym} 660 370 0 0 {name=p66 lab=VDD}
C {lab_pin.sym} 660 400 0 0 {name=p67 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=MPX2d l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 430 0 0 {name=p68 lab=xd}
C {lab_pin.sym} 940 400 0 0 {name=p69 lab=div}
C {lab_pin.sym} 980 370 0 0 {name=p70 lab=nxd}
C {lab_pin.sym} 980 400 0 0 {name=p71 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 400 0 0 {name=MPX3d l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 430 0 0 {name=p72 lab=xd}
C {lab_pin.sym} 1260 400 0 0 {name=p73 lab=qbd}
C {lab_pin.sym} 1300 370 0 0 {name=p74 lab=nxd}
C {lab_pin.sym} 1300 400 0 0 {name=p75 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNX1d l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=p76 lab=xd}
C {lab_pin.sym} 1580 400 0 0 {name=p77 lab=rst}
C {lab_pin.sym} 1620 430 0 0 {name=p78 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=p79 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNX2d l=1e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=p80 lab=xd}
C {lab_pin.sym} -20 600 0 0 {name=p81 lab=div}
C {lab_pin.sym} 20 630 0 0 {name=p82 lab=nwd}
C {lab_pin.sym} 20 600 0 0 {name=p83 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=MNX3d l=1e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=p84 lab=nwd}
C {lab_pin.sym} 300 600 0 0 {name=p85 lab=qbd}
C {lab_pin.sym} 340 630 0 0 {name=p86 lab=VSS}
C {lab_pin.sym} 340 600 0 0 {name=p87 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=MNQ1d l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=p88 lab=qbd}
C {lab_pin.sym} 620 600 0 0 {name=p89 lab=xd}
C {lab_pin.sym} 660 630 0 0 {name=p90 lab=nqd}
C {lab_pin.sym} 660 600 0 0 {name=p91 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MNQ2d l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=p92 lab=nqd}
C {lab_pin.sym} 940 600 0 0 {name=p93 lab=div}
C {lab_pin.sym} 980 630 0 0 {name=p94 lab=VSS}
C {lab_pin.sym} 980 600 0 0 {name=p95 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 600 0 0 {name=MNQ3d l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=p96 lab=nqd}
C {lab_pin.sym} 1260 600 0 0 {name=p97 lab=qd}
C {lab_pin.sym} 1300 630 0 0 {name=p98 lab=VSS}
C {lab_pin.sym} 1300 600 0 0 {name=p99 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPQ1d l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=p100 lab=qbd}
C {lab_pin.sym} 1580 600 0 0 {name=p101 lab=xd}
C {lab_pin.sym} 1620 570 0 0 {name=p102 lab=VDD}
C {lab_pin.sym} 1620 600 0 0 {name=p103 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPQ2d l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=p104 lab=npd}
C {lab_pin.sym} -20 800 0 0 {name=p105 lab=div}
C {lab_pin.sym} 20 770 0 0 {name=p106 lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=p107 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 800 0 0 {name=MPQ3d l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 830 0 0 {name=p108 lab=qbd}
C {lab_pin.sym} 300 800 0 0 {name=p109 lab=qd}
C {lab_pin.sym} 340 770 0 0 {name=p110 lab=npd}
C {lab_pin.sym} 340 800 0 0 {name=p111 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 800 0 0 {name=MPId l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 830 0 0 {name=p112 lab=qd}
C {lab_pin.sym} 620 800 0 0 {name=p113 lab=qbd}
C {lab_pin.sym} 660 770 0 0 {name=p114 lab=VDD}
C {lab_pin.sym} 660 800 0 0 {name=p115 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MNId l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=p116 lab=qd}
C {lab_pin.sym} 940 800 0 0 {name=p117 lab=qbd}
C {lab_pin.sym} 980 830 0 0 {name=p118 lab=VSS}
C {lab_pin.sym} 980 800 0 0 {name=p119 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 800 0 0 {name=MPR1 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 830 0 0 {name=p120 lab=nr1}
C {lab_pin.sym} 1260 800 0 0 {name=p121 lab=qbu}
C {lab_pin.sym} 1300 770 0 0 {name=p122 lab=VDD}
C {lab_pin.sym} 1300 800 0 0 {name=p123 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MPR2 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=p124 lab=rsn}
C {lab_pin.sym} 1580 800 0 0 {name=p125 lab=qbd}
C {lab_pin.sym} 1620 770 0 0 {name=p126 lab=nr1}
C {lab_pin.sym} 1620 800 0 0 {name=p127 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNR1 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=p128 lab=rsn}
C {lab_pin.sym} -20 1000 0 0 {name=p129 lab=qbu}
C {lab_pin.sym} 20 1030 0 0 {name=p130 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=p131 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1000 0 0 {name=MNR2 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 970 0 0 {name=p132 lab=rsn}
C {lab_pin.sym} 300 1000 0 0 {name=p133 lab=qbd}
C {lab_pin.sym} 340 1030 0 0 {name=p134 lab=VSS}
C {lab_pin.sym} 340 1000 0 0 {name=p135 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1000 0 0 {name=MPR3 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1030 0 0 {name=p136 lab=rstb}
C {lab_pin.sym} 620 1000 0 0 {name=p137 lab=rsn}
C {lab_pin.sym} 660 970 0 0 {name=p138 lab=VDD}
C {lab_pin.sym} 660 1000 0 0 {name=p139 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1000 0 0 {name=MNR3 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=p140 lab=rstb}
C {lab_pin.sym} 940 1000 0 0 {name=p141 lab=rsn}
C {lab_pin.sym} 980 1030 0 0 {name=p142 lab=VSS}
C {lab_pin.sym} 980 1000 0 0 {name=p143 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1000 0 0 {name=MPR4 l=0.13e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1030 0 0 {name=p144 lab=rst}
C {lab_pin.sym} 1260 1000 0 0 {name=p145 lab=rstb}
C {lab_pin.sym} 1300 970 0 0 {name=p146 lab=VDD}
C {lab_pin.sym} 1300 1000 0 0 {name=p147 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MNR4 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=p148 lab=rst}
C {lab_pin.sym} 1580 1000 0 0 {name=p149 lab=rstb}
C {lab_pin.sym} 1620 1030 0 0 {name=p150 lab=VSS}
C {lab_pin.sym} 1620 1000 0 0 {name=p151 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPU1 l=0.13e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=p152 lab=nu1}
C {lab_pin.sym} -20 1200 0 0 {name=p153 lab=qbu}
C {lab_pin.sym} 20 1170 0 0 {name=p154 lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=p155 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1200 0 0 {name=MPU2 l=0.13e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1230 0 0 {name=p156 lab=ux}
C {lab_pin.sym} 300 1200 0 0 {name=p157 lab=qdd}
C {lab_pin.sym} 340 1170 0 0 {name=p158 lab=nu1}
C {lab_pin.sym} 340 1200 0 0 {name=p159 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=MNU1 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 0 {name=p160 lab=ux}
C {lab_pin.sym} 620 1200 0 0 {name=p161 lab=qbu}
C {lab_pin.sym} 660 1230 0 0 {name=p162 lab=VSS}
C {lab_pin.sym} 660 1200 0 0 {name=p163 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=MNU2 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=p164 lab=ux}
C {lab_pin.sym} 940 1200 0 0 {name=p165 lab=qdd}
C {lab_pin.sym} 980 1230 0 0 {name=p166 lab=VSS}
C {lab_pin.sym} 980 1200 0 0 {name=p167 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1200 0 0 {name=MPD1 l=0.13e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1230 0 0 {name=p168 lab=nd1}
C {lab_pin.sym} 1260 1200 0 0 {name=p169 lab=qbd}
C {lab_pin.sym} 1300 1170 0 0 {name=p170 lab=VDD}
C {lab_pin.sym} 1300 1200 0 0 {name=p171 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPD2 l=0.13e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=p172 lab=dx}
C {lab_pin.sym} 1580 1200 0 0 {name=p173 lab=qud}
C {lab_pin.sym} 1620 1170 0 0 {name=p174 lab=nd1}
C {lab_pin.sym} 1620 1200 0 0 {name=p175 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MND1 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=p176 lab=dx}
C {lab_pin.sym} -20 1400 0 0 {name=p177 lab=qbd}
C {lab_pin.sym} 20 1430 0 0 {name=p178 lab=VSS}
C {lab_pin.sym} 20 1400 0 0 {name=p179 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1400 0 0 {name=MND2 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1370 0 0 {name=p180 lab=dx}
C {lab_pin.sym} 300 1400 0 0 {name=p181 lab=qud}
C {lab_pin.sym} 340 1430 0 0 {name=p182 lab=VSS}
C {lab_pin.sym} 340 1400 0 0 {name=p183 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1400 0 0 {name=MPW1 l=0.3e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1430 0 0 {name=p184 lab=qdb}
C {lab_pin.sym} 620 1400 0 0 {name=p185 lab=qd}
C {lab_pin.sym} 660 1370 0 0 {name=p186 lab=VDD}
C {lab_pin.sym} 660 1400 0 0 {name=p187 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1400 0 0 {name=MNW1 l=0.3e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1370 0 0 {name=p188 lab=qdb}
C {lab_pin.sym} 940 1400 0 0 {name=p189 lab=qd}
C {lab_pin.sym} 980 1430 0 0 {name=p190 lab=VSS}
C {lab_pin.sym} 980 1400 0 0 {name=p191 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1400 0 0 {name=MPW2 l=0.3e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1430 0 0 {name=p192 lab=qdd}
C {lab_pin.sym} 1260 1400 0 0 {name=p193 lab=qdb}
C {lab_pin.sym} 1300 1370 0 0 {name=p194 lab=VDD}
C {lab_pin.sym} 1300 1400 0 0 {name=p195 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=MNW2 l=0.3e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=p196 lab=qdd}
C {lab_pin.sym} 1580 1400 0 0 {name=p197 lab=qdb}
C {lab_pin.sym} 1620 1430 0 0 {name=p198 lab=VSS}
C {lab_pin.sym} 1620 1400 0 0 {name=p199 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPW3 l=0.3e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=p200 lab=qub}
C {lab_pin.sym} -20 1600 0 0 {name=p201 lab=qu}
C {lab_pin.sym} 20 1570 0 0 {name=p202 lab=VDD}
C {lab_pin.sym} 20 1600 0 0 {name=p203 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1600 0 0 {name=MNW3 l=0.3e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1570 0 0 {name=p204 lab=qub}
C {lab_pin.sym} 300 1600 0 0 {name=p205 lab=qu}
C {lab_pin.sym} 340 1630 0 0 {name=p206 lab=VSS}
C {lab_pin.sym} 340 1600 0 0 {name=p207 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1600 0 0 {name=MPW4 l=0.3e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1630 0 0 {name=p208 lab=qud}
C {lab_pin.sym} 620 1600 0 0 {name=p209 lab=qub}
C {lab_pin.sym} 660 1570 0 0 {name=p210 lab=VDD}
C {lab_pin.sym} 660 1600 0 0 {name=p211 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1600 0 0 {name=MNW4 l=0.3e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1570 0 0 {name=p212 lab=qud}
C {lab_pin.sym} 940 1600 0 0 {name=p213 lab=qub}
C {lab_pin.sym} 980 1630 0 0 {name=p214 lab=VSS}
C {lab_pin.sym} 980 1600 0 0 {name=p215 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1600 0 0 {name=MPRu l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1630 0 0 {name=p216 lab=npu2}
C {lab_pin.sym} 1260 1600 0 0 {name=p217 lab=rst}
C {lab_pin.sym} 1300 1570 0 0 {name=p218 lab=VDD}
C {lab_pin.sym} 1300 1600 0 0 {name=p219 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MPCu l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1630 0 0 {name=p220 lab=cu}
C {lab_pin.sym} 1580 1600 0 0 {name=p221 lab=ux}
C {lab_pin.sym} 1620 1570 0 0 {name=p222 lab=npu2}
C {lab_pin.sym} 1620 1600 0 0 {name=p223 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNCu l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=p224 lab=ru}
C {lab_pin.sym} -20 1800 0 0 {name=p225 lab=ux}
C {lab_pin.sym} 20 1830 0 0 {name=p226 lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=p227 lab=VSS}
C {sg13g2_pr/rppd.sym} 320 1800 0 0 {name=Ru w=0.5e-6 l=33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1770 0 0 {name=p228 lab=cu}
C {lab_pin.sym} 320 1830 0 0 {name=p229 lab=ru}
C {sg13g2_pr/cap_cmim.sym} 640 1800 0 0 {name=Cu model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1770 0 0 {name=p230 lab=cu}
C {lab_pin.sym} 640 1830 0 0 {name=p231 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1800 0 0 {name=MNFu l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1770 0 0 {name=p232 lab=cu}
C {lab_pin.sym} 940 1800 0 0 {name=p233 lab=up}
C {lab_pin.sym} 980 1830 0 0 {name=p234 lab=ru}
C {lab_pin.sym} 980 1800 0 0 {name=p235 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1800 0 0 {name=MNHu l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1770 0 0 {name=p236 lab=cu}
C {lab_pin.sym} 1260 1800 0 0 {name=p237 lab=up}
C {lab_pin.sym} 1300 1830 0 0 {name=p238 lab=nhu}
C {lab_pin.sym} 1300 1800 0 0 {name=p239 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MNGu l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=p240 lab=nhu}
C {lab_pin.sym} 1580 1800 0 0 {name=p241 lab=rst}
C {lab_pin.sym} 1620 1830 0 0 {name=p242 lab=VSS}
C {lab_pin.sym} 1620 1800 0 0 {name=p243 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPSu l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=p244 lab=up}
C {lab_pin.sym} -20 2000 0 0 {name=p245 lab=cu}
C {lab_pin.sym} 20 1970 0 0 {name=p246 lab=VDD}
C {lab_pin.sym} 20 2000 0 0 {name=p247 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2000 0 0 {name=MNSu l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1970 0 0 {name=p248 lab=up}
C {lab_pin.sym} 300 2000 0 0 {name=p249 lab=cu}
C {lab_pin.sym} 340 2030 0 0 {name=p250 lab=VSS}
C {lab_pin.sym} 340 2000 0 0 {name=p251 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2000 0 0 {name=MPRd l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2030 0 0 {name=p252 lab=npd2}
C {lab_pin.sym} 620 2000 0 0 {name=p253 lab=rst}
C {lab_pin.sym} 660 1970 0 0 {name=p254 lab=VDD}
C {lab_pin.sym} 660 2000 0 0 {name=p255 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2000 0 0 {name=MPCd l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2030 0 0 {name=p256 lab=cd}
C {lab_pin.sym} 940 2000 0 0 {name=p257 lab=dx}
C {lab_pin.sym} 980 1970 0 0 {name=p258 lab=npd2}
C {lab_pin.sym} 980 2000 0 0 {name=p259 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2000 0 0 {name=MNCd l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1970 0 0 {name=p260 lab=rd}
C {lab_pin.sym} 1260 2000 0 0 {name=p261 lab=dx}
C {lab_pin.sym} 1300 2030 0 0 {name=p262 lab=VSS}
C {lab_pin.sym} 1300 2000 0 0 {name=p263 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 2000 0 0 {name=Rd w=0.5e-6 l=33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1970 0 0 {name=p264 lab=cd}
C {lab_pin.sym} 1600 2030 0 0 {name=p265 lab=rd}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=Cd model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=p266 lab=cd}
C {lab_pin.sym} 0 2230 0 0 {name=p267 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2200 0 0 {name=MNFd l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2170 0 0 {name=p268 lab=cd}
C {lab_pin.sym} 300 2200 0 0 {name=p269 lab=dn}
C {lab_pin.sym} 340 2230 0 0 {name=p270 lab=rd}
C {lab_pin.sym} 340 2200 0 0 {name=p271 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2200 0 0 {name=MNHd l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2170 0 0 {name=p272 lab=cd}
C {lab_pin.sym} 620 2200 0 0 {name=p273 lab=dn}
C {lab_pin.sym} 660 2230 0 0 {name=p274 lab=nhd}
C {lab_pin.sym} 660 2200 0 0 {name=p275 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2200 0 0 {name=MNGd l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2170 0 0 {name=p276 lab=nhd}
C {lab_pin.sym} 940 2200 0 0 {name=p277 lab=rst}
C {lab_pin.sym} 980 2230 0 0 {name=p278 lab=VSS}
C {lab_pin.sym} 980 2200 0 0 {name=p279 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2200 0 0 {name=MPSd l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2230 0 0 {name=p280 lab=dn}
C {lab_pin.sym} 1260 2200 0 0 {name=p281 lab=cd}
C {lab_pin.sym} 1300 2170 0 0 {name=p282 lab=VDD}
C {lab_pin.sym} 1300 2200 0 0 {name=p283 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2200 0 0 {name=MNSd l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 0 {name=p284 lab=dn}
C {lab_pin.sym} 1580 2200 0 0 {name=p285 lab=cd}
C {lab_pin.sym} 1620 2230 0 0 {name=p286 lab=VSS}
C {lab_pin.sym} 1620 2200 0 0 {name=p287 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPH1 l=0.13e-6 w=0.9e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=p288 lab=nh1}
C {lab_pin.sym} -20 2400 0 0 {name=p289 lab=up}
C {lab_pin.sym} 20 2370 0 0 {name=p290 lab=VDD}
C {lab_pin.sym} 20 2400 0 0 {name=p291 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2400 0 0 {name=MPH2 l=0.13e-6 w=0.9e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2430 0 0 {name=p292 lab=nh2}
C {lab_pin.sym} 300 2400 0 0 {name=p293 lab=dn}
C {lab_pin.sym} 340 2370 0 0 {name=p294 lab=nh1}
C {lab_pin.sym} 340 2400 0 0 {name=p295 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2400 0 0 {name=MPH3 l=0.13e-6 w=0.9e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2430 0 0 {name=p296 lab=hb}
C {lab_pin.sym} 620 2400 0 0 {name=p297 lab=h}
C {lab_pin.sym} 660 2370 0 0 {name=p298 lab=nh2}
C {lab_pin.sym} 660 2400 0 0 {name=p299 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2400 0 0 {name=MNH1 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2370 0 0 {name=p300 lab=hb}
C {lab_pin.sym} 940 2400 0 0 {name=p301 lab=up}
C {lab_pin.sym} 980 2430 0 0 {name=p302 lab=VSS}
C {lab_pin.sym} 980 2400 0 0 {name=p303 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2400 0 0 {name=MNH2 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 0 {name=p304 lab=hb}
C {lab_pin.sym} 1260 2400 0 0 {name=p305 lab=dn}
C {lab_pin.sym} 1300 2430 0 0 {name=p306 lab=VSS}
C {lab_pin.sym} 1300 2400 0 0 {name=p307 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=MNH3 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=p308 lab=hb}
C {lab_pin.sym} 1580 2400 0 0 {name=p309 lab=h}
C {lab_pin.sym} 1620 2430 0 0 {name=p310 lab=VSS}
C {lab_pin.sym} 1620 2400 0 0 {name=p311 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MPH4 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=p312 lab=nh4}
C {lab_pin.sym} -20 2600 0 0 {name=p313 lab=clr}
C {lab_pin.sym} 20 2570 0 0 {name=p314 lab=VDD}
C {lab_pin.sym} 20 2600 0 0 {name=p315 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2600 0 0 {name=MPH5 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2630 0 0 {name=p316 lab=h}
C {lab_pin.sym} 300 2600 0 0 {name=p317 lab=hb}
C {lab_pin.sym} 340 2570 0 0 {name=p318 lab=nh4}
C {lab_pin.sym} 340 2600 0 0 {name=p319 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2600 0 0 {name=MNH4 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2570 0 0 {name=p320 lab=h}
C {lab_pin.sym} 620 2600 0 0 {name=p321 lab=clr}
C {lab_pin.sym} 660 2630 0 0 {name=p322 lab=VSS}
C {lab_pin.sym} 660 2600 0 0 {name=p323 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2600 0 0 {name=MNH5 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2570 0 0 {name=p324 lab=h}
C {lab_pin.sym} 940 2600 0 0 {name=p325 lab=hb}
C {lab_pin.sym} 980 2630 0 0 {name=p326 lab=VSS}
C {lab_pin.sym} 980 2600 0 0 {name=p327 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2600 0 0 {name=MPK1 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2630 0 0 {name=p328 lab=divb}
C {lab_pin.sym} 1260 2600 0 0 {name=p329 lab=div}
C {lab_pin.sym} 1300 2570 0 0 {name=p330 lab=VDD}
C {lab_pin.sym} 1300 2600 0 0 {name=p331 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2600 0 0 {name=MNK1 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 0 {name=p332 lab=divb}
C {lab_pin.sym} 1580 2600 0 0 {name=p333 lab=div}
C {lab_pin.sym} 1620 2630 0 0 {name=p334 lab=VSS}
C {lab_pin.sym} 1620 2600 0 0 {name=p335 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MPK2 l=1.5e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=p336 lab=c2}
C {lab_pin.sym} -20 2800 0 0 {name=p337 lab=divb}
C {lab_pin.sym} 20 2770 0 0 {name=p338 lab=VDD}
C {lab_pin.sym} 20 2800 0 0 {name=p339 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2800 0 0 {name=MNK2 l=1.5e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2770 0 0 {name=p340 lab=c2}
C {lab_pin.sym} 300 2800 0 0 {name=p341 lab=divb}
C {lab_pin.sym} 340 2830 0 0 {name=p342 lab=VSS}
C {lab_pin.sym} 340 2800 0 0 {name=p343 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2800 0 0 {name=MPK3 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2830 0 0 {name=p344 lab=c3}
C {lab_pin.sym} 620 2800 0 0 {name=p345 lab=c2}
C {lab_pin.sym} 660 2770 0 0 {name=p346 lab=VDD}
C {lab_pin.sym} 660 2800 0 0 {name=p347 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2800 0 0 {name=MNK3 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2770 0 0 {name=p348 lab=c3}
C {lab_pin.sym} 940 2800 0 0 {name=p349 lab=c2}
C {lab_pin.sym} 980 2830 0 0 {name=p350 lab=VSS}
C {lab_pin.sym} 980 2800 0 0 {name=p351 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2800 0 0 {name=MPK4 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2830 0 0 {name=p352 lab=nk4}
C {lab_pin.sym} 1260 2800 0 0 {name=p353 lab=div}
C {lab_pin.sym} 1300 2770 0 0 {name=p354 lab=VDD}
C {lab_pin.sym} 1300 2800 0 0 {name=p355 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2800 0 0 {name=MPK5 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2830 0 0 {name=p356 lab=clr}
C {lab_pin.sym} 1580 2800 0 0 {name=p357 lab=c3}
C {lab_pin.sym} 1620 2770 0 0 {name=p358 lab=nk4}
C {lab_pin.sym} 1620 2800 0 0 {name=p359 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MNK4 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=p360 lab=clr}
C {lab_pin.sym} -20 3000 0 0 {name=p361 lab=div}
C {lab_pin.sym} 20 3030 0 0 {name=p362 lab=VSS}
C {lab_pin.sym} 20 3000 0 0 {name=p363 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3000 0 0 {name=MNK5 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2970 0 0 {name=p364 lab=clr}
C {lab_pin.sym} 300 3000 0 0 {name=p365 lab=c3}
C {lab_pin.sym} 340 3030 0 0 {name=p366 lab=VSS}
C {lab_pin.sym} 340 3000 0 0 {name=p367 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3000 0 0 {name=MNT1 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2970 0 0 {name=p368 lab=hb}
C {lab_pin.sym} 620 3000 0 0 {name=p369 lab=div}
C {lab_pin.sym} 660 3030 0 0 {name=p370 lab=m}
C {lab_pin.sym} 660 3000 0 0 {name=p371 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3000 0 0 {name=MPT1 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 3030 0 0 {name=p372 lab=hb}
C {lab_pin.sym} 940 3000 0 0 {name=p373 lab=divb}
C {lab_pin.sym} 980 2970 0 0 {name=p374 lab=m}
C {lab_pin.sym} 980 3000 0 0 {name=p375 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 3000 0 0 {name=MPM1 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 3030 0 0 {name=p376 lab=mb}
C {lab_pin.sym} 1260 3000 0 0 {name=p377 lab=m}
C {lab_pin.sym} 1300 2970 0 0 {name=p378 lab=VDD}
C {lab_pin.sym} 1300 3000 0 0 {name=p379 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3000 0 0 {name=MNM1 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 0 {name=p380 lab=mb}
C {lab_pin.sym} 1580 3000 0 0 {name=p381 lab=m}
C {lab_pin.sym} 1620 3030 0 0 {name=p382 lab=VSS}
C {lab_pin.sym} 1620 3000 0 0 {name=p383 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MPM2 l=0.5e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3230 0 0 {name=p384 lab=m}
C {lab_pin.sym} -20 3200 0 0 {name=p385 lab=mb}
C {lab_pin.sym} 20 3170 0 0 {name=p386 lab=VDD}
C {lab_pin.sym} 20 3200 0 0 {name=p387 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3200 0 0 {name=MNM2 l=0.5e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3170 0 0 {name=p388 lab=m}
C {lab_pin.sym} 300 3200 0 0 {name=p389 lab=mb}
C {lab_pin.sym} 340 3230 0 0 {name=p390 lab=VSS}
C {lab_pin.sym} 340 3200 0 0 {name=p391 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3200 0 0 {name=MNT2 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3170 0 0 {name=p392 lab=mb}
C {lab_pin.sym} 620 3200 0 0 {name=p393 lab=divb}
C {lab_pin.sym} 660 3230 0 0 {name=p394 lab=s}
C {lab_pin.sym} 660 3200 0 0 {name=p395 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3200 0 0 {name=MPT2 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 3230 0 0 {name=p396 lab=mb}
C {lab_pin.sym} 940 3200 0 0 {name=p397 lab=div}
C {lab_pin.sym} 980 3170 0 0 {name=p398 lab=s}
C {lab_pin.sym} 980 3200 0 0 {name=p399 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 3200 0 0 {name=MPS1 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 3230 0 0 {name=p400 lab=dz}
C {lab_pin.sym} 1260 3200 0 0 {name=p401 lab=s}
C {lab_pin.sym} 1300 3170 0 0 {name=p402 lab=VDD}
C {lab_pin.sym} 1300 3200 0 0 {name=p403 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3200 0 0 {name=MNS1 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3170 0 0 {name=p404 lab=dz}
C {lab_pin.sym} 1580 3200 0 0 {name=p405 lab=s}
C {lab_pin.sym} 1620 3230 0 0 {name=p406 lab=VSS}
C {lab_pin.sym} 1620 3200 0 0 {name=p407 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=MPS2 l=0.5e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3430 0 0 {name=p408 lab=s}
C {lab_pin.sym} -20 3400 0 0 {name=p409 lab=dz}
C {lab_pin.sym} 20 3370 0 0 {name=p410 lab=VDD}
C {lab_pin.sym} 20 3400 0 0 {name=p411 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3400 0 0 {name=MNS2 l=0.5e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3370 0 0 {name=p412 lab=s}
C {lab_pin.sym} 300 3400 0 0 {name=p413 lab=dz}
C {lab_pin.sym} 340 3430 0 0 {name=p414 lab=VSS}
C {lab_pin.sym} 340 3400 0 0 {name=p415 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 3400 0 0 {name=Cw_qbu model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 3370 0 0 {name=p416 lab=qbu}
C {lab_pin.sym} 640 3430 0 0 {name=p417 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 3400 0 0 {name=Cw_qbd model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 3370 0 0 {name=p418 lab=qbd}
C {lab_pin.sym} 960 3430 0 0 {name=p419 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 3400 0 0 {name=Cw_qu model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 3370 0 0 {name=p420 lab=qu}
C {lab_pin.sym} 1280 3430 0 0 {name=p421 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 3400 0 0 {name=Cw_qd model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 3370 0 0 {name=p422 lab=qd}
C {lab_pin.sym} 1600 3430 0 0 {name=p423 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 3600 0 0 {name=Cw_rst model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3570 0 0 {name=p424 lab=rst}
C {lab_pin.sym} 0 3630 0 0 {name=p425 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 3600 0 0 {name=Cw_ux model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 3570 0 0 {name=p426 lab=ux}
C {lab_pin.sym} 320 3630 0 0 {name=p427 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 3600 0 0 {name=Cw_dx model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 3570 0 0 {name=p428 lab=dx}
C {lab_pin.sym} 640 3630 0 0 {name=p429 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 3600 0 0 {name=Cw_up model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 3570 0 0 {name=p430 lab=up}
C {lab_pin.sym} 960 3630 0 0 {name=p431 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 3600 0 0 {name=Cw_dn model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 3570 0 0 {name=p432 lab=dn}
C {lab_pin.sym} 1280 3630 0 0 {name=p433 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 3600 0 0 {name=Cw_hb model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 3570 0 0 {name=p434 lab=hb}
C {lab_pin.sym} 1600 3630 0 0 {name=p435 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 3800 0 0 {name=Cw_clr model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3770 0 0 {name=p436 lab=clr}
C {lab_pin.sym} 0 3830 0 0 {name=p437 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 3800 0 0 {name=Cw_dz model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 3770 0 0 {name=p438 lab=dz}
C {lab_pin.sym} 320 3830 0 0 {name=p439 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 3800 0 0 {name=Cw_qdd model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 3770 0 0 {name=p440 lab=qdd}
C {lab_pin.sym} 640 3830 0 0 {name=p441 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 3800 0 0 {name=Cw_qud model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 3770 0 0 {name=p442 lab=qud}
C {lab_pin.sym} 960 3830 0 0 {name=p443 lab=VSS}
