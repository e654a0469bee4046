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
0.5 ns per ref4 cycle, leaves it within one cycle (zone narrower than 0.5 ns). Here an RC of kit devices sets it, less a gate
delay (item 3).

Topology (62 MOS; the 100-MOS version before it had 14-MOS flip-flops, a nor2 and two slow inverters a side for the window,
and a 31-MOS dz part). Cost: 62 PSP MOS at 7.9 us per Newton iteration (see the cost figures below).
1. Flip-flops, one per input, D = 1, static, 13 MOS each: x = aoi21(rst, clk.qb) (MPX1-3, MNX1-3, the weak stack MNX2-MNX3
   0.15/1 um), qb: MPQ (gate x) pulls it up, MNQ1-MNQ2 (x and clk in series, 1.2 um) pull it down; a weak inverter of q
   (MPK, MNK 0.15/0.5 um) holds qb while the clock is low; q = inv(qb) (MPI 0.6, MNI 0.3 um, both L 0.6 um: slow on purpose,
   item 3). x is high while clk is low (armed); the rising clock pulls qb low (q = 1); rst pulls x low and x pulls qb high
   (q = 0); after a reset with the clock still high the weak stack holds x low, so the flip-flop waits for the next rising
   edge. No node floats in a static state.
2. Reset: rst = nor2(qbu, qbd) = qu and qd (MPR1-2 1/0.8 um, MNR1-2 0.3/0.6 um). The long PMOS let rst rise about 0.2-0.3 ns
   after the second qb falls, after both windows have closed (a reset that starts from the fast qb cut the filter's node
   before it had regenerated: runts, docs/notes/pfd.md); the long NMOS let it fall slowly after the first qb rises, so both
   flip-flops clear whatever their skew.
3. Dead-zone filter, one per side (8 MOS): au is charged from 0 through MPA1u (gate qbu), MPA2u (gate qd; both 4 um, so the
   MOS part of the charging resistance is small) and the rppd Ru (w 0.5 um, l 66 um, about 34 kohm) into Cu (cap_cmim 3.33 um
   square, 16.6 fF, with the wire and about 5 fF of gates and junctions): the window runs from qbu falling (up flip-flop set)
   to qd rising (down flip-flop set, through the slow inverter), so it is wider than the phase error by the q inverter's delay
   t_q: the half-width is the charging time to the trip less t_q. abu = inv(au) (0.6/0.6 um); once au trips, MPHu (1 um,
   gate abu) pulls it to VDD (regeneration) and holds it until MNCu (1 um, gate qbu) clears it at the reset, so a surviving
   pulse lasts from the trip until the reset has cleared the up flip-flop plus three gates: an edge gives a full charge or
   none. up = inv(abu) (2/1 um: it drives the pump's 73 fF coupling capacitor). Ru sets the half-width (about 5 ps per um of l,
   benches/pfdcp.sp, scratch copies: l 60 um gave +-145 / 195-205 / +-105 ps at tt / slow / fast, l 66 um the table below);
   Cu moves it by about 20 ps per fF.
4. dz (16 MOS). Hit latch hb/h (9): MNS1 (gate rst) in series with MNS2 (up) or MNS3 (dn) (all 2 um) set h during the reset;
   MPC1-MPC2 (qbu and qbd in series, 1 um) clear it while both flip-flops are set, at the start of each reset (set wins: every
   surviving pulse is still high then, since it lasts past the reset); h = inv(hb) (MPH1, MNH1); a weak inverter (MPH2, MNH2,
   0.15/1 um) holds hb. dz latch (7): a transmission gate from h to m, MPT (gate div, 0.6 um) in parallel with MNT1-MNT2 (xd
   and qbd in series, 0.6 um); dz = inv(m) (MPZ1, MNZ1), a weak inverter (MPZ2, MNZ2, 0.15/0.5 um) holds m. The gate is open
   while div = 0 and closed from the rising edge of div (qbd falls) until div falls (xd is low from the reset until div falls);
   h changes only between both-set and the end of the reset, inside that closed phase, so dz changes only after the falling
   edge of div, half a period (8 ns) from the rising edge at which the logic samples it: setup and hold hold by construction
   for phase errors inside the 8 ns half period. A cycle whose surviving pulse sets the hit latch reads dz = 0.
Sizes: minimum length 0.13 um except where given; NMOS 0.3 um and PMOS 0.6 um in the gates. Wire loads: cap_cmim Cw_<net>
1.14 um square (2.1 fF, about 20 um of metal) on qbu qbd qu qd rst au ad up dn hb h dz xu xd. Balance: Cb_xu (1 um square,
1.5 fF) and Cb_qbd (0.5 um square, 0.4 fF): the down flip-flop carries the dz latch's NMOS gates on xd and qbd; without the
balance the half-width was 20-30 ps larger on one side (scratch copies of this schematic, 2026-12-19). Junction areas: as =
ad = 0, the kit model computes them from w.
Design bench benches/pfdcp.sp (schematic; signoff sim signoff/ebsampleclock.toml pfdcp --corner C, 2026-12-19;
the cp and the pfd together, ref4/div through 1 kohm and two inverters, the contract's loop filter at vctrl):
                                                                  tt            slow            fast
  dead zone of the charge, half-width +/- [ps]             165 / 175       225 / 235       125 / 125
  dead zone of the dz flag, half-width +/- [ps]            165 / 175       225 / 235       125 / 125
  pumping cycles flagged dz = 1 (must be 0)                        0               0               0
  cycles with dz = 0 and no charge                                 0               0               0
  dz changes near the div rising edge                              0               0               0
  longest dz = 1 run in 0.5 ns/cycle slips                         1               1               1
  delay ref4 -> up / div -> dn at 1 ns [ps]              1127 / 1127     1453 / 1454       876 / 875
  supply current, inside / pumping [uA]                  14.7 / 26.2     12.0 / 24.9     14.1 / 28.0
(+-5 ps: the table's 10 ps steps.) Open: the half-width is 125 ps on both sides at fast and 235 ps on the negative side at slow,
5 ps outside 130-230 (the spread over the corners, 0.75 to 1.38 of tt, is wider than the window allows: docs/notes/pfd.md);
the dz flag's edge equals the charge's edge at every corner, so dz never reads 1 in a pumping cycle.
Plain op of the pfd alone (default options; ref4/div at (0,0) (0,1) (1,0) (1,1); scratch decks of this schematic, 2026-12-19)
lands on the intended states at tt and slow and at (0,0) (0,1) (1,0) at fast; at fast with ref4 = div = 1 it lands on the
flip-flops' metastable point (qb 0.72 V, x 0.61 V, au 0.62 V, up 1.23 V): open (the bench's op, at ref4 = div = 0, is clean).
Cost (the deck of benches/pfdcp.sp cut to 8 cycles, offsets 0 0 +-1 ns +-150 ps +-300 ps, tran 10 ps to 148 ns, ngspice rusage,
tt, one thread, 2026-12-19): best of three runs on the shared machine (load average 7 to 15), including the bench's eight
driver MOS: this version (62 + 24 MOS) 4.22 s of transient, 8695 iterations, 3277 time points (0.49 ms per iteration); the
100 + 55 MOS version before it 8.43 s, 8431 iterations, 3253 time points (1.00 ms per iteration). Other runs on the loaded
machine gave 6.2-6.4 s against 9.1-9.8 s.} -400 -2860 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPQu l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=p32 lab=qbu}
C {lab_pin.sym} -20 200 0 0 {name=p33 lab=xu}
C {lab_pin.sym} 20 170 0 0 {name=p34 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=p35 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MNQ1u l=0.13e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=p36 lab=qbu}
C {lab_pin.sym} 300 200 0 0 {name=p37 lab=xu}
C {lab_pin.sym} 340 230 0 0 {name=p38 lab=nqu}
C {lab_pin.sym} 340 200 0 0 {name=p39 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MNQ2u l=0.13e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=p40 lab=nqu}
C {lab_pin.sym} 620 200 0 0 {name=p41 lab=ref4}
C {lab_pin.sym} 660 230 0 0 {name=p42 lab=VSS}
C {lab_pin.sym} 660 200 0 0 {name=p43 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=MPKu l=0.5e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=p44 lab=qbu}
C {lab_pin.sym} 940 200 0 0 {name=p45 lab=qu}
C {lab_pin.sym} 980 170 0 0 {name=p46 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=p47 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MNKu l=0.5e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=p48 lab=qbu}
C {lab_pin.sym} 1260 200 0 0 {name=p49 lab=qu}
C {lab_pin.sym} 1300 230 0 0 {name=p50 lab=VSS}
C {lab_pin.sym} 1300 200 0 0 {name=p51 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPIu l=0.6e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=p52 lab=qu}
C {lab_pin.sym} 1580 200 0 0 {name=p53 lab=qbu}
C {lab_pin.sym} 1620 170 0 0 {name=p54 lab=VDD}
C {lab_pin.sym} 1620 200 0 0 {name=p55 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNIu l=0.6e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=p56 lab=qu}
C {lab_pin.sym} -20 400 0 0 {name=p57 lab=qbu}
C {lab_pin.sym} 20 430 0 0 {name=p58 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=p59 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 0 {name=MPX1d l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 430 0 0 {name=p60 lab=nxd}
C {lab_pin.sym} 300 400 0 0 {name=p61 lab=rst}
C {lab_pin.sym} 340 370 0 0 {name=p62 lab=VDD}
C {lab_pin.sym} 340 400 0 0 {name=p63 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 0 {name=MPX2d l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 430 0 0 {name=p64 lab=xd}
C {lab_pin.sym} 620 400 0 0 {name=p65 lab=div}
C {lab_pin.sym} 660 370 0 0 {name=p66 lab=nxd}
C {lab_pin.sym} 660 400 0 0 {name=p67 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=MPX3d l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 430 0 0 {name=p68 lab=xd}
C {lab_pin.sym} 940 400 0 0 {name=p69 lab=qbd}
C {lab_pin.sym} 980 370 0 0 {name=p70 lab=nxd}
C {lab_pin.sym} 980 400 0 0 {name=p71 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 400 0 0 {name=MNX1d l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=p72 lab=xd}
C {lab_pin.sym} 1260 400 0 0 {name=p73 lab=rst}
C {lab_pin.sym} 1300 430 0 0 {name=p74 lab=VSS}
C {lab_pin.sym} 1300 400 0 0 {name=p75 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNX2d l=1e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=p76 lab=xd}
C {lab_pin.sym} 1580 400 0 0 {name=p77 lab=div}
C {lab_pin.sym} 1620 430 0 0 {name=p78 lab=nwd}
C {lab_pin.sym} 1620 400 0 0 {name=p79 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNX3d l=1e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=p80 lab=nwd}
C {lab_pin.sym} -20 600 0 0 {name=p81 lab=qbd}
C {lab_pin.sym} 20 630 0 0 {name=p82 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=p83 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=MPQd l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 0 {name=p84 lab=qbd}
C {lab_pin.sym} 300 600 0 0 {name=p85 lab=xd}
C {lab_pin.sym} 340 570 0 0 {name=p86 lab=VDD}
C {lab_pin.sym} 340 600 0 0 {name=p87 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=MNQ1d l=0.13e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=p88 lab=qbd}
C {lab_pin.sym} 620 600 0 0 {name=p89 lab=xd}
C {lab_pin.sym} 660 630 0 0 {name=p90 lab=nqd}
C {lab_pin.sym} 660 600 0 0 {name=p91 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MNQ2d l=0.13e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=p92 lab=nqd}
C {lab_pin.sym} 940 600 0 0 {name=p93 lab=div}
C {lab_pin.sym} 980 630 0 0 {name=p94 lab=VSS}
C {lab_pin.sym} 980 600 0 0 {name=p95 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 600 0 0 {name=MPKd l=0.5e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 0 {name=p96 lab=qbd}
C {lab_pin.sym} 1260 600 0 0 {name=p97 lab=qd}
C {lab_pin.sym} 1300 570 0 0 {name=p98 lab=VDD}
C {lab_pin.sym} 1300 600 0 0 {name=p99 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNKd l=0.5e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=p100 lab=qbd}
C {lab_pin.sym} 1580 600 0 0 {name=p101 lab=qd}
C {lab_pin.sym} 1620 630 0 0 {name=p102 lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=p103 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPId l=0.6e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=p104 lab=qd}
C {lab_pin.sym} -20 800 0 0 {name=p105 lab=qbd}
C {lab_pin.sym} 20 770 0 0 {name=p106 lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=p107 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=MNId l=0.6e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 0 {name=p108 lab=qd}
C {lab_pin.sym} 300 800 0 0 {name=p109 lab=qbd}
C {lab_pin.sym} 340 830 0 0 {name=p110 lab=VSS}
C {lab_pin.sym} 340 800 0 0 {name=p111 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 800 0 0 {name=MPR1 l=0.8e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 830 0 0 {name=p112 lab=nr1}
C {lab_pin.sym} 620 800 0 0 {name=p113 lab=qbu}
C {lab_pin.sym} 660 770 0 0 {name=p114 lab=VDD}
C {lab_pin.sym} 660 800 0 0 {name=p115 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=MPR2 l=0.8e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 830 0 0 {name=p116 lab=rst}
C {lab_pin.sym} 940 800 0 0 {name=p117 lab=qbd}
C {lab_pin.sym} 980 770 0 0 {name=p118 lab=nr1}
C {lab_pin.sym} 980 800 0 0 {name=p119 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 800 0 0 {name=MNR1 l=0.6e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=p120 lab=rst}
C {lab_pin.sym} 1260 800 0 0 {name=p121 lab=qbu}
C {lab_pin.sym} 1300 830 0 0 {name=p122 lab=VSS}
C {lab_pin.sym} 1300 800 0 0 {name=p123 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MNR2 l=0.6e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=p124 lab=rst}
C {lab_pin.sym} 1580 800 0 0 {name=p125 lab=qbd}
C {lab_pin.sym} 1620 830 0 0 {name=p126 lab=VSS}
C {lab_pin.sym} 1620 800 0 0 {name=p127 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPA1u l=0.13e-6 w=4.0e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=p128 lab=na1u}
C {lab_pin.sym} -20 1000 0 0 {name=p129 lab=qbu}
C {lab_pin.sym} 20 970 0 0 {name=p130 lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=p131 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1000 0 0 {name=MPA2u l=0.13e-6 w=4.0e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1030 0 0 {name=p132 lab=na2u}
C {lab_pin.sym} 300 1000 0 0 {name=p133 lab=qd}
C {lab_pin.sym} 340 970 0 0 {name=p134 lab=na1u}
C {lab_pin.sym} 340 1000 0 0 {name=p135 lab=VDD}
C {sg13g2_pr/rppd.sym} 640 1000 0 0 {name=Ru w=0.5e-6 l=66.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 970 0 0 {name=p136 lab=na2u}
C {lab_pin.sym} 640 1030 0 0 {name=p137 lab=au}
C {sg13g2_pr/cap_cmim.sym} 960 1000 0 0 {name=Cu model=cap_cmim w=3.33e-6 l=3.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 970 0 0 {name=p138 lab=au}
C {lab_pin.sym} 960 1030 0 0 {name=p139 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1000 0 0 {name=MNCu l=0.13e-6 w=1.0e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=p140 lab=au}
C {lab_pin.sym} 1260 1000 0 0 {name=p141 lab=qbu}
C {lab_pin.sym} 1300 1030 0 0 {name=p142 lab=VSS}
C {lab_pin.sym} 1300 1000 0 0 {name=p143 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MPHu l=0.13e-6 w=1.0e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 0 {name=p144 lab=au}
C {lab_pin.sym} 1580 1000 0 0 {name=p145 lab=abu}
C {lab_pin.sym} 1620 970 0 0 {name=p146 lab=VDD}
C {lab_pin.sym} 1620 1000 0 0 {name=p147 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPBu l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=p148 lab=abu}
C {lab_pin.sym} -20 1200 0 0 {name=p149 lab=au}
C {lab_pin.sym} 20 1170 0 0 {name=p150 lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=p151 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=MNBu l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 0 {name=p152 lab=abu}
C {lab_pin.sym} 300 1200 0 0 {name=p153 lab=au}
C {lab_pin.sym} 340 1230 0 0 {name=p154 lab=VSS}
C {lab_pin.sym} 340 1200 0 0 {name=p155 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1200 0 0 {name=MPOu l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1230 0 0 {name=p156 lab=up}
C {lab_pin.sym} 620 1200 0 0 {name=p157 lab=abu}
C {lab_pin.sym} 660 1170 0 0 {name=p158 lab=VDD}
C {lab_pin.sym} 660 1200 0 0 {name=p159 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=MNOu l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=p160 lab=up}
C {lab_pin.sym} 940 1200 0 0 {name=p161 lab=abu}
C {lab_pin.sym} 980 1230 0 0 {name=p162 lab=VSS}
C {lab_pin.sym} 980 1200 0 0 {name=p163 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1200 0 0 {name=MPA1d l=0.13e-6 w=4.0e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1230 0 0 {name=p164 lab=na1d}
C {lab_pin.sym} 1260 1200 0 0 {name=p165 lab=qbd}
C {lab_pin.sym} 1300 1170 0 0 {name=p166 lab=VDD}
C {lab_pin.sym} 1300 1200 0 0 {name=p167 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPA2d l=0.13e-6 w=4.0e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=p168 lab=na2d}
C {lab_pin.sym} 1580 1200 0 0 {name=p169 lab=qu}
C {lab_pin.sym} 1620 1170 0 0 {name=p170 lab=na1d}
C {lab_pin.sym} 1620 1200 0 0 {name=p171 lab=VDD}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=Rd w=0.5e-6 l=66.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=p172 lab=na2d}
C {lab_pin.sym} 0 1430 0 0 {name=p173 lab=ad}
C {sg13g2_pr/cap_cmim.sym} 320 1400 0 0 {name=Cd model=cap_cmim w=3.33e-6 l=3.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=p174 lab=ad}
C {lab_pin.sym} 320 1430 0 0 {name=p175 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1400 0 0 {name=MNCd l=0.13e-6 w=1.0e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1370 0 0 {name=p176 lab=ad}
C {lab_pin.sym} 620 1400 0 0 {name=p177 lab=qbd}
C {lab_pin.sym} 660 1430 0 0 {name=p178 lab=VSS}
C {lab_pin.sym} 660 1400 0 0 {name=p179 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1400 0 0 {name=MPHd l=0.13e-6 w=1.0e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1430 0 0 {name=p180 lab=ad}
C {lab_pin.sym} 940 1400 0 0 {name=p181 lab=abd}
C {lab_pin.sym} 980 1370 0 0 {name=p182 lab=VDD}
C {lab_pin.sym} 980 1400 0 0 {name=p183 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1400 0 0 {name=MPBd l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1430 0 0 {name=p184 lab=abd}
C {lab_pin.sym} 1260 1400 0 0 {name=p185 lab=ad}
C {lab_pin.sym} 1300 1370 0 0 {name=p186 lab=VDD}
C {lab_pin.sym} 1300 1400 0 0 {name=p187 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=MNBd l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=p188 lab=abd}
C {lab_pin.sym} 1580 1400 0 0 {name=p189 lab=ad}
C {lab_pin.sym} 1620 1430 0 0 {name=p190 lab=VSS}
C {lab_pin.sym} 1620 1400 0 0 {name=p191 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPOd l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=p192 lab=dn}
C {lab_pin.sym} -20 1600 0 0 {name=p193 lab=abd}
C {lab_pin.sym} 20 1570 0 0 {name=p194 lab=VDD}
C {lab_pin.sym} 20 1600 0 0 {name=p195 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1600 0 0 {name=MNOd l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1570 0 0 {name=p196 lab=dn}
C {lab_pin.sym} 300 1600 0 0 {name=p197 lab=abd}
C {lab_pin.sym} 340 1630 0 0 {name=p198 lab=VSS}
C {lab_pin.sym} 340 1600 0 0 {name=p199 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1600 0 0 {name=MNS1 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1570 0 0 {name=p200 lab=hb}
C {lab_pin.sym} 620 1600 0 0 {name=p201 lab=rst}
C {lab_pin.sym} 660 1630 0 0 {name=p202 lab=ns}
C {lab_pin.sym} 660 1600 0 0 {name=p203 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1600 0 0 {name=MNS2 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1570 0 0 {name=p204 lab=ns}
C {lab_pin.sym} 940 1600 0 0 {name=p205 lab=up}
C {lab_pin.sym} 980 1630 0 0 {name=p206 lab=VSS}
C {lab_pin.sym} 980 1600 0 0 {name=p207 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1600 0 0 {name=MNS3 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 0 {name=p208 lab=ns}
C {lab_pin.sym} 1260 1600 0 0 {name=p209 lab=dn}
C {lab_pin.sym} 1300 1630 0 0 {name=p210 lab=VSS}
C {lab_pin.sym} 1300 1600 0 0 {name=p211 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MPC1 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1630 0 0 {name=p212 lab=nc}
C {lab_pin.sym} 1580 1600 0 0 {name=p213 lab=qbu}
C {lab_pin.sym} 1620 1570 0 0 {name=p214 lab=VDD}
C {lab_pin.sym} 1620 1600 0 0 {name=p215 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPC2 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=p216 lab=hb}
C {lab_pin.sym} -20 1800 0 0 {name=p217 lab=qbd}
C {lab_pin.sym} 20 1770 0 0 {name=p218 lab=nc}
C {lab_pin.sym} 20 1800 0 0 {name=p219 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1800 0 0 {name=MPH1 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1830 0 0 {name=p220 lab=h}
C {lab_pin.sym} 300 1800 0 0 {name=p221 lab=hb}
C {lab_pin.sym} 340 1770 0 0 {name=p222 lab=VDD}
C {lab_pin.sym} 340 1800 0 0 {name=p223 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1800 0 0 {name=MNH1 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1770 0 0 {name=p224 lab=h}
C {lab_pin.sym} 620 1800 0 0 {name=p225 lab=hb}
C {lab_pin.sym} 660 1830 0 0 {name=p226 lab=VSS}
C {lab_pin.sym} 660 1800 0 0 {name=p227 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1800 0 0 {name=MPH2 l=1e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1830 0 0 {name=p228 lab=hb}
C {lab_pin.sym} 940 1800 0 0 {name=p229 lab=h}
C {lab_pin.sym} 980 1770 0 0 {name=p230 lab=VDD}
C {lab_pin.sym} 980 1800 0 0 {name=p231 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1800 0 0 {name=MNH2 l=1e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1770 0 0 {name=p232 lab=hb}
C {lab_pin.sym} 1260 1800 0 0 {name=p233 lab=h}
C {lab_pin.sym} 1300 1830 0 0 {name=p234 lab=VSS}
C {lab_pin.sym} 1300 1800 0 0 {name=p235 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MPT l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1830 0 0 {name=p236 lab=m}
C {lab_pin.sym} 1580 1800 0 0 {name=p237 lab=div}
C {lab_pin.sym} 1620 1770 0 0 {name=p238 lab=h}
C {lab_pin.sym} 1620 1800 0 0 {name=p239 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNT1 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=p240 lab=m}
C {lab_pin.sym} -20 2000 0 0 {name=p241 lab=xd}
C {lab_pin.sym} 20 2030 0 0 {name=p242 lab=nt}
C {lab_pin.sym} 20 2000 0 0 {name=p243 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2000 0 0 {name=MNT2 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1970 0 0 {name=p244 lab=nt}
C {lab_pin.sym} 300 2000 0 0 {name=p245 lab=qbd}
C {lab_pin.sym} 340 2030 0 0 {name=p246 lab=h}
C {lab_pin.sym} 340 2000 0 0 {name=p247 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2000 0 0 {name=MPZ1 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2030 0 0 {name=p248 lab=dz}
C {lab_pin.sym} 620 2000 0 0 {name=p249 lab=m}
C {lab_pin.sym} 660 1970 0 0 {name=p250 lab=VDD}
C {lab_pin.sym} 660 2000 0 0 {name=p251 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2000 0 0 {name=MNZ1 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1970 0 0 {name=p252 lab=dz}
C {lab_pin.sym} 940 2000 0 0 {name=p253 lab=m}
C {lab_pin.sym} 980 2030 0 0 {name=p254 lab=VSS}
C {lab_pin.sym} 980 2000 0 0 {name=p255 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2000 0 0 {name=MPZ2 l=0.5e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2030 0 0 {name=p256 lab=m}
C {lab_pin.sym} 1260 2000 0 0 {name=p257 lab=dz}
C {lab_pin.sym} 1300 1970 0 0 {name=p258 lab=VDD}
C {lab_pin.sym} 1300 2000 0 0 {name=p259 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=MNZ2 l=0.5e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=p260 lab=m}
C {lab_pin.sym} 1580 2000 0 0 {name=p261 lab=dz}
C {lab_pin.sym} 1620 2030 0 0 {name=p262 lab=VSS}
C {lab_pin.sym} 1620 2000 0 0 {name=p263 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=Cw_qbu model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=p264 lab=qbu}
C {lab_pin.sym} 0 2230 0 0 {name=p265 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 2200 0 0 {name=Cw_qbd model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 2170 0 0 {name=p266 lab=qbd}
C {lab_pin.sym} 320 2230 0 0 {name=p267 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 2200 0 0 {name=Cw_qu model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 2170 0 0 {name=p268 lab=qu}
C {lab_pin.sym} 640 2230 0 0 {name=p269 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 2200 0 0 {name=Cw_qd model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2170 0 0 {name=p270 lab=qd}
C {lab_pin.sym} 960 2230 0 0 {name=p271 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 2200 0 0 {name=Cw_rst model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 2170 0 0 {name=p272 lab=rst}
C {lab_pin.sym} 1280 2230 0 0 {name=p273 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 2200 0 0 {name=Cw_au model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2170 0 0 {name=p274 lab=au}
C {lab_pin.sym} 1600 2230 0 0 {name=p275 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=Cw_ad model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=p276 lab=ad}
C {lab_pin.sym} 0 2430 0 0 {name=p277 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 2400 0 0 {name=Cw_up model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 2370 0 0 {name=p278 lab=up}
C {lab_pin.sym} 320 2430 0 0 {name=p279 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 2400 0 0 {name=Cw_dn model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 2370 0 0 {name=p280 lab=dn}
C {lab_pin.sym} 640 2430 0 0 {name=p281 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 2400 0 0 {name=Cw_hb model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2370 0 0 {name=p282 lab=hb}
C {lab_pin.sym} 960 2430 0 0 {name=p283 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 2400 0 0 {name=Cw_h model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 2370 0 0 {name=p284 lab=h}
C {lab_pin.sym} 1280 2430 0 0 {name=p285 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 2400 0 0 {name=Cw_dz model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2370 0 0 {name=p286 lab=dz}
C {lab_pin.sym} 1600 2430 0 0 {name=p287 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=Cw_xu model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=p288 lab=xu}
C {lab_pin.sym} 0 2630 0 0 {name=p289 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 2600 0 0 {name=Cw_xd model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 2570 0 0 {name=p290 lab=xd}
C {lab_pin.sym} 320 2630 0 0 {name=p291 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 2600 0 0 {name=Cb_xu model=cap_cmim w=1.0e-6 l=1.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 2570 0 0 {name=p292 lab=xu}
C {lab_pin.sym} 640 2630 0 0 {name=p293 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 2600 0 0 {name=Cb_qbd model=cap_cmim w=0.5e-6 l=0.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2570 0 0 {name=p294 lab=qbd}
C {lab_pin.sym} 960 2630 0 0 {name=p295 lab=VSS}
