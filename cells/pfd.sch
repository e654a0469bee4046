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
delay (item 3). The contract holds at the three sign-off corners, tt, slow (ss, 105 C) and fast (ff, -40 C); the zone narrows
as the die warms, and with fast transistors at 105 C it is under one VCO period wide, so there it is not sure to hold a
detector lock point.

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
machine gave 6.2-6.4 s against 9.1-9.8 s.} -400 -3100 0 0 0.3 0.3 {}
C {iopin.sym} -160 -1660 0 0 {name=p0 lab=VDD}
C {iopin.sym} -160 300 0 0 {name=p1 lab=VSS}
C {ipin.sym} -160 -1400 0 0 {name=p2 lab=ref4}
C {ipin.sym} -160 -40 0 0 {name=p3 lab=div}
C {opin.sym} 1440 -1360 0 0 {name=p4 lab=up}
C {opin.sym} 1440 0 0 0 {name=p5 lab=dn}
C {opin.sym} 1500 -880 0 0 {name=p6 lab=dz}
C {lab_pin.sym} -160 -1060 0 0 {name=l102 sig_type=std_logic lab=VSS}
N -160 -1660 0 -1660 {lab=VDD}
N 0 -1660 360 -1660 {lab=VDD}
N 360 -1660 560 -1660 {lab=VDD}
N 560 -1660 700 -1660 {lab=VDD}
N 700 -1660 900 -1660 {lab=VDD}
N 900 -1660 1000 -1660 {lab=VDD}
N 1000 -1660 1160 -1660 {lab=VDD}
N 1160 -1660 1300 -1660 {lab=VDD}
N -160 -1060 0 -1060 {lab=VSS}
N 0 -1060 120 -1060 {lab=VSS}
N 120 -1060 360 -1060 {lab=VSS}
N 360 -1060 560 -1060 {lab=VSS}
N 560 -1060 700 -1060 {lab=VSS}
N 700 -1060 900 -1060 {lab=VSS}
N 900 -1060 1000 -1060 {lab=VSS}
N 1000 -1060 1160 -1060 {lab=VSS}
N 1160 -1060 1300 -1060 {lab=VSS}
N -160 -1400 -40 -1400 {lab=ref4}
N -40 -1460 -40 -1400 {lab=ref4}
N -40 -1400 -40 -1340 {lab=ref4}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -1580 0 0 {name=MPX1u l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -1580 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 -1580 0 0 {name=l104 sig_type=std_logic lab=rst}
N 0 -1660 0 -1610 {lab=VDD}
N 0 -1550 0 -1520 {lab=nxu}
N 0 -1520 0 -1490 {lab=nxu}
N 0 -1520 120 -1520 {lab=nxu}
N 120 -1520 120 -1490 {lab=nxu}
C {lab_wire.sym} 60 -1520 0 0 {name=l105 sig_type=std_logic lab=nxu}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -1460 0 0 {name=MPX2u l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -1460 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -1460 0 0 {name=MPX3u l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -1460 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -1460 0 0 {name=l108 sig_type=std_logic lab=qbu}
N 0 -1430 0 -1400 {lab=xu}
N 0 -1400 0 -1370 {lab=xu}
N 0 -1400 120 -1400 {lab=xu}
N 120 -1430 120 -1400 {lab=xu}
N 120 -1400 120 -1370 {lab=xu}
N 120 -1400 190 -1400 {lab=xu}
N 190 -1400 240 -1400 {lab=xu}
N 240 -1400 320 -1400 {lab=xu}
C {lab_wire.sym} 280 -1400 0 0 {name=l109 sig_type=std_logic lab=xu}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -1340 0 0 {name=MNX1u l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -1340 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -1340 0 0 {name=MNX2u l=1e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -1250 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 -1250 0 0 {name=l112 sig_type=std_logic lab=qbu}
N 0 -1310 0 -1280 {lab=nwu}
C {lab_wire.sym} 0 -1295 0 1 {name=l113 sig_type=std_logic lab=nwu}
N 0 -1220 0 -1060 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -1250 0 0 {name=MNX3u l=1e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -1340 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -1340 0 0 {name=l115 sig_type=std_logic lab=rst}
N 120 -1310 120 -1060 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -1460 0 0 {name=MPQu l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 190 -1340 3 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -1340 0 0 {name=MNQ1u l=0.13e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -1340 3 0 {name=l124 sig_type=std_logic lab=VSS}
N 320 -1460 320 -1400 {lab=xu}
N 320 -1400 320 -1340 {lab=xu}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -1250 0 0 {name=MNQ2u l=0.13e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -1460 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -1460 0 0 {name=MPKu l=0.5e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -1340 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -1260 0 0 {name=MNKu l=0.5e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -1250 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -1250 0 0 {name=l120 sig_type=std_logic lab=ref4}
N 360 -1660 360 -1490 {lab=VDD}
N 360 -1430 360 -1400 {lab=qbu}
N 360 -1400 360 -1370 {lab=qbu}
N 360 -1310 360 -1280 {lab=nqu}
C {lab_wire.sym} 360 -1295 0 1 {name=l121 sig_type=std_logic lab=nqu}
N 360 -1220 360 -1060 {lab=VSS}
N 360 -1400 420 -1400 {lab=qbu}
N 420 -1400 520 -1400 {lab=qbu}
C {lab_wire.sym} 390 -1400 0 0 {name=l122 sig_type=std_logic lab=qbu}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -1460 0 0 {name=MPIu l=0.6e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1340 3 0 {name=l123 sig_type=std_logic lab=VSS}
N 520 -1460 520 -1400 {lab=qbu}
N 520 -1400 520 -1260 {lab=qbu}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -1260 0 0 {name=MNIu l=0.6e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -1460 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -220 0 0 {name=MPX1d l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -1260 0 1 {name=l126 sig_type=std_logic lab=VSS}
N 560 -1660 560 -1490 {lab=VDD}
N 560 -1230 560 -1060 {lab=VSS}
N 560 -1430 560 -1400 {lab=qu}
N 560 -1400 560 -1290 {lab=qu}
N 560 -1400 620 -1400 {lab=qu}
N 620 -1400 660 -1400 {lab=qu}
C {lab_wire.sym} 590 -1400 0 0 {name=l127 sig_type=std_logic lab=qu}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -100 0 0 {name=MPX2d l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -1340 3 0 {name=l128 sig_type=std_logic lab=VSS}
N 660 -1460 660 -1400 {lab=qu}
N 660 -1400 660 -1260 {lab=qu}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPX3d l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -1460 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=MNX1d l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -1260 0 1 {name=l130 sig_type=std_logic lab=VSS}
N 700 -1660 700 -1490 {lab=VDD}
N 700 -1230 700 -1060 {lab=VSS}
N 700 -1430 700 -1360 {lab=qbu}
N 700 -1360 700 -1290 {lab=qbu}
C {lab_pin.sym} 700 -1360 0 1 {name=l131 sig_type=std_logic lab=qbu}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 20 0 0 {name=MNX2d l=1e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -1600 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -1600 0 0 {name=l133 sig_type=std_logic lab=qbu}
N 900 -1660 900 -1630 {lab=VDD}
N 900 -1570 900 -1550 {lab=na1u}
C {lab_wire.sym} 900 -1560 0 1 {name=l134 sig_type=std_logic lab=na1u}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 110 0 0 {name=MNX3d l=1e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -1520 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -1520 0 0 {name=l136 sig_type=std_logic lab=qd}
N 900 -1490 900 -1450 {lab=na2u}
C {lab_wire.sym} 900 -1470 0 1 {name=l137 sig_type=std_logic lab=na2u}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -100 0 0 {name=MPQd l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 900 -1390 900 -1360 {lab=au}
N 900 -1360 900 -1330 {lab=au}
N 900 -1360 1000 -1360 {lab=au}
N 1000 -1360 1080 -1360 {lab=au}
N 1080 -1360 1120 -1360 {lab=au}
C {lab_wire.sym} 950 -1360 0 0 {name=l138 sig_type=std_logic lab=au}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 20 0 0 {name=MNQ1d l=0.13e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 900 -1270 900 -1060 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 110 0 0 {name=MNQ2d l=0.13e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -1460 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -100 0 0 {name=MPKd l=0.5e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -1260 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 -1260 0 1 {name=l141 sig_type=std_logic lab=qbu}
N 1000 -1660 1000 -1490 {lab=VDD}
N 1000 -1430 1000 -1360 {lab=au}
N 1000 -1360 1000 -1290 {lab=au}
N 1000 -1230 1000 -1060 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 100 0 0 {name=MNKd l=0.5e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -1300 3 0 {name=l142 sig_type=std_logic lab=VSS}
N 1120 -1460 1120 -1360 {lab=au}
N 1120 -1360 1120 -1260 {lab=au}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -100 0 0 {name=MPId l=0.6e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -1460 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 100 0 0 {name=MNId l=0.6e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -1260 0 1 {name=l144 sig_type=std_logic lab=VSS}
N 1160 -1660 1160 -1490 {lab=VDD}
N 1160 -1230 1160 -1060 {lab=VSS}
N 1160 -1430 1160 -1360 {lab=abu}
N 1160 -1360 1160 -1290 {lab=abu}
N 1160 -1360 1260 -1360 {lab=abu}
C {lab_wire.sym} 1210 -1360 0 0 {name=l145 sig_type=std_logic lab=abu}
N 1260 -1580 1260 -1460 {lab=abu}
N 1260 -1460 1260 -1360 {lab=abu}
N 1260 -1360 1260 -1260 {lab=abu}
N 1040 -1580 1260 -1580 {lab=abu}
N 1040 -1580 1040 -1460 {lab=abu}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -900 0 0 {name=MPR1 l=0.8e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -1460 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -780 0 0 {name=MPR2 l=0.8e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -1260 0 1 {name=l147 sig_type=std_logic lab=VSS}
N 1300 -1660 1300 -1490 {lab=VDD}
N 1300 -1230 1300 -1060 {lab=VSS}
N 1300 -1430 1300 -1360 {lab=up}
N 1300 -1360 1300 -1290 {lab=up}
N 1300 -1360 1360 -1360 {lab=up}
N 1360 -1360 1440 -1360 {lab=up}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -580 0 0 {name=MNR1 l=0.6e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -1300 3 0 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 -980 0 0 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -160 -380 0 0 {name=l202 sig_type=std_logic lab=VSS}
N -160 -980 0 -980 {lab=VDD}
N 0 -980 400 -980 {lab=VDD}
N 400 -980 640 -980 {lab=VDD}
N 640 -980 1240 -980 {lab=VDD}
N -160 -380 0 -380 {lab=VSS}
N 0 -380 120 -380 {lab=VSS}
N 120 -380 400 -380 {lab=VSS}
N 400 -380 520 -380 {lab=VSS}
N 520 -380 640 -380 {lab=VSS}
N 640 -380 780 -380 {lab=VSS}
N 780 -380 1240 -380 {lab=VSS}
N 1240 -380 1380 -380 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -580 0 0 {name=MNR2 l=0.6e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -900 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 -900 0 0 {name=l204 sig_type=std_logic lab=qbu}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -1600 0 0 {name=MPA1u l=0.13e-6 w=4.0e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -780 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 -780 0 0 {name=l206 sig_type=std_logic lab=qbd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -1520 0 0 {name=MPA2u l=0.13e-6 w=4.0e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -580 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 -580 0 0 {name=l208 sig_type=std_logic lab=qbu}
C {sg13g2_pr/rppd.sym} 900 -1420 0 0 {name=Ru w=0.5e-6 l=66.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -580 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -580 0 0 {name=l210 sig_type=std_logic lab=qbd}
N 0 -980 0 -930 {lab=VDD}
N 0 -870 0 -810 {lab=nr1}
C {lab_wire.sym} 0 -840 0 1 {name=l211 sig_type=std_logic lab=nr1}
N 0 -750 0 -720 {lab=rst}
N 0 -720 0 -610 {lab=rst}
N 0 -720 120 -720 {lab=rst}
N 120 -720 120 -610 {lab=rst}
N 120 -720 200 -720 {lab=rst}
N 200 -720 300 -720 {lab=rst}
N 300 -720 300 -660 {lab=rst}
N 300 -660 360 -660 {lab=rst}
C {lab_wire.sym} 250 -720 0 0 {name=l212 sig_type=std_logic lab=rst}
N 0 -550 0 -380 {lab=VSS}
N 120 -550 120 -380 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 -1300 0 0 {name=Cu model=cap_cmim w=3.33e-6 l=3.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -660 3 0 {name=l213 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -1260 0 1 {name=MNCu l=0.13e-6 w=1.0e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -900 0 1 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -900 0 0 {name=l215 sig_type=std_logic lab=qbu}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -1460 0 1 {name=MPHu l=0.13e-6 w=1.0e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -810 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -810 0 0 {name=l217 sig_type=std_logic lab=qbd}
N 400 -980 400 -930 {lab=VDD}
N 400 -870 400 -840 {lab=nc}
C {lab_wire.sym} 400 -855 0 1 {name=l218 sig_type=std_logic lab=nc}
N 400 -780 400 -720 {lab=hb}
N 400 -720 400 -690 {lab=hb}
N 400 -720 560 -720 {lab=hb}
N 560 -720 600 -720 {lab=hb}
C {lab_wire.sym} 480 -720 0 0 {name=l219 sig_type=std_logic lab=hb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -1460 0 0 {name=MPBu l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -660 0 1 {name=l220 sig_type=std_logic lab=VSS}
N 400 -630 400 -615 {lab=ns}
N 400 -615 400 -600 {lab=ns}
N 400 -615 520 -615 {lab=ns}
N 520 -615 520 -600 {lab=ns}
C {lab_wire.sym} 460 -615 0 0 {name=l221 sig_type=std_logic lab=ns}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -1260 0 0 {name=MNBu l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -570 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 -570 0 0 {name=l223 sig_type=std_logic lab=up}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -1460 0 0 {name=MPOu l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -570 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -570 0 0 {name=l225 sig_type=std_logic lab=dn}
N 400 -540 400 -380 {lab=VSS}
N 520 -540 520 -380 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -1260 0 0 {name=MNOu l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -660 3 0 {name=l226 sig_type=std_logic lab=VSS}
N 600 -780 600 -720 {lab=hb}
N 600 -720 600 -580 {lab=hb}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -240 0 0 {name=MPA1d l=0.13e-6 w=4.0e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -780 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -160 0 0 {name=MPA2d l=0.13e-6 w=4.0e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -580 0 1 {name=l228 sig_type=std_logic lab=VSS}
N 640 -980 640 -810 {lab=VDD}
N 640 -550 640 -380 {lab=VSS}
N 640 -750 640 -720 {lab=h}
N 640 -720 640 -610 {lab=h}
N 640 -720 700 -720 {lab=h}
N 700 -720 740 -720 {lab=h}
C {lab_wire.sym} 670 -720 0 0 {name=l229 sig_type=std_logic lab=h}
C {sg13g2_pr/rppd.sym} 900 -60 0 0 {name=Rd w=0.5e-6 l=66.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -660 3 0 {name=l230 sig_type=std_logic lab=VSS}
N 740 -880 740 -780 {lab=h}
N 740 -780 740 -720 {lab=h}
N 740 -720 740 -580 {lab=h}
C {sg13g2_pr/cap_cmim.sym} 900 60 0 0 {name=Cd model=cap_cmim w=3.33e-6 l=3.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -780 0 1 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -810 1 0 {name=l232 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 100 0 1 {name=MNCd l=0.13e-6 w=1.0e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -580 0 1 {name=l233 sig_type=std_logic lab=VSS}
N 780 -550 780 -380 {lab=VSS}
N 780 -750 780 -680 {lab=hb}
N 780 -680 780 -610 {lab=hb}
C {lab_pin.sym} 780 -680 0 1 {name=l234 sig_type=std_logic lab=hb}
N 740 -880 880 -880 {lab=h}
N 880 -880 880 -760 {lab=h}
N 880 -760 880 -600 {lab=h}
N 880 -760 910 -760 {lab=h}
N 880 -600 910 -600 {lab=h}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -100 0 1 {name=MPHd l=0.13e-6 w=1.0e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -760 1 0 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 -720 3 0 {name=l236 sig_type=std_logic lab=div}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -100 0 0 {name=MPBd l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -600 3 0 {name=l237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 -640 1 0 {name=l238 sig_type=std_logic lab=qbd}
N 970 -600 1010 -600 {lab=nt}
C {lab_wire.sym} 990 -600 0 0 {name=l239 sig_type=std_logic lab=nt}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 100 0 0 {name=MNBd l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -600 3 0 {name=l240 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 -640 1 0 {name=l241 sig_type=std_logic lab=xd}
N 970 -760 1100 -760 {lab=m}
N 1070 -600 1100 -600 {lab=m}
N 1100 -760 1100 -680 {lab=m}
N 1100 -680 1100 -600 {lab=m}
N 1100 -680 1200 -680 {lab=m}
C {lab_wire.sym} 1150 -680 0 0 {name=l242 sig_type=std_logic lab=m}
N 1200 -780 1200 -680 {lab=m}
N 1200 -680 1200 -580 {lab=m}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -100 0 0 {name=MPOd l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -780 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 100 0 0 {name=MNOd l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -580 0 1 {name=l244 sig_type=std_logic lab=VSS}
N 1240 -980 1240 -810 {lab=VDD}
N 1240 -550 1240 -380 {lab=VSS}
N 1240 -750 1240 -680 {lab=dz}
N 1240 -680 1240 -610 {lab=dz}
N 1240 -680 1300 -680 {lab=dz}
N 1300 -680 1340 -680 {lab=dz}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -660 0 0 {name=MNS1 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -620 3 0 {name=l245 sig_type=std_logic lab=VSS}
N 1340 -880 1340 -780 {lab=dz}
N 1340 -780 1340 -680 {lab=dz}
N 1340 -680 1340 -580 {lab=dz}
N 1340 -880 1500 -880 {lab=dz}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -570 0 0 {name=MNS2 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -780 0 1 {name=l246 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -810 1 0 {name=l247 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -570 0 0 {name=MNS3 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -580 0 1 {name=l248 sig_type=std_logic lab=VSS}
N 1380 -550 1380 -380 {lab=VSS}
N 1380 -750 1380 -680 {lab=m}
N 1380 -680 1380 -610 {lab=m}
C {lab_pin.sym} 1380 -680 0 1 {name=l249 sig_type=std_logic lab=m}
C {lab_pin.sym} -160 -300 0 0 {name=l401 sig_type=std_logic lab=VDD}
N -160 -300 0 -300 {lab=VDD}
N 0 -300 360 -300 {lab=VDD}
N 360 -300 560 -300 {lab=VDD}
N 560 -300 700 -300 {lab=VDD}
N 700 -300 900 -300 {lab=VDD}
N 900 -300 1000 -300 {lab=VDD}
N 1000 -300 1160 -300 {lab=VDD}
N 1160 -300 1300 -300 {lab=VDD}
N -160 300 0 300 {lab=VSS}
N 0 300 120 300 {lab=VSS}
N 120 300 360 300 {lab=VSS}
N 360 300 560 300 {lab=VSS}
N 560 300 700 300 {lab=VSS}
N 700 300 900 300 {lab=VSS}
N 900 300 1000 300 {lab=VSS}
N 1000 300 1160 300 {lab=VSS}
N 1160 300 1300 300 {lab=VSS}
N -160 -40 -40 -40 {lab=div}
N -40 -100 -40 -40 {lab=div}
N -40 -40 -40 20 {lab=div}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -900 0 0 {name=MPC1 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -220 0 1 {name=l403 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 -220 0 0 {name=l404 sig_type=std_logic lab=rst}
N 0 -300 0 -250 {lab=VDD}
N 0 -190 0 -160 {lab=nxd}
N 0 -160 0 -130 {lab=nxd}
N 0 -160 120 -160 {lab=nxd}
N 120 -160 120 -130 {lab=nxd}
C {lab_wire.sym} 60 -160 0 0 {name=l405 sig_type=std_logic lab=nxd}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -810 0 0 {name=MPC2 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -100 0 1 {name=l406 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -780 0 0 {name=MPH1 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -100 0 1 {name=l407 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -100 0 0 {name=l408 sig_type=std_logic lab=qbd}
N 0 -70 0 -40 {lab=xd}
N 0 -40 0 -10 {lab=xd}
N 0 -40 120 -40 {lab=xd}
N 120 -70 120 -40 {lab=xd}
N 120 -40 120 -10 {lab=xd}
N 120 -40 190 -40 {lab=xd}
N 190 -40 240 -40 {lab=xd}
N 240 -40 320 -40 {lab=xd}
C {lab_wire.sym} 280 -40 0 0 {name=l409 sig_type=std_logic lab=xd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -580 0 0 {name=MNH1 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 20 0 1 {name=l410 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -780 0 0 {name=MPH2 l=1e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 110 0 1 {name=l411 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 110 0 0 {name=l412 sig_type=std_logic lab=qbd}
N 0 50 0 80 {lab=nwd}
C {lab_wire.sym} 0 65 0 1 {name=l413 sig_type=std_logic lab=nwd}
N 0 140 0 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -580 0 0 {name=MNH2 l=1e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 20 0 1 {name=l414 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 20 0 0 {name=l415 sig_type=std_logic lab=rst}
N 120 50 120 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -740 3 0 {name=MPT l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 190 20 3 0 {name=l416 sig_type=std_logic lab=VSS}
N 320 -100 320 -40 {lab=xd}
N 320 -40 320 20 {lab=xd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -620 1 0 {name=MNT1 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -100 0 1 {name=l417 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -620 1 0 {name=MNT2 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 20 0 1 {name=l418 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -780 0 0 {name=MPZ1 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 110 0 1 {name=l419 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 110 0 0 {name=l420 sig_type=std_logic lab=div}
N 360 -300 360 -130 {lab=VDD}
N 360 -70 360 -40 {lab=qbd}
N 360 -40 360 -10 {lab=qbd}
N 360 50 360 80 {lab=nqd}
C {lab_wire.sym} 360 65 0 1 {name=l421 sig_type=std_logic lab=nqd}
N 360 140 360 300 {lab=VSS}
N 360 -40 420 -40 {lab=qbd}
N 420 -40 470 -40 {lab=qbd}
N 470 -40 520 -40 {lab=qbd}
C {lab_wire.sym} 390 -40 0 0 {name=l422 sig_type=std_logic lab=qbd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -580 0 0 {name=MNZ1 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 20 3 0 {name=l423 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -780 0 0 {name=MPZ2 l=0.5e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 20 3 0 {name=l424 sig_type=std_logic lab=VSS}
N 520 -100 520 -40 {lab=qbd}
N 520 -40 520 100 {lab=qbd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -580 0 0 {name=MNZ2 l=0.5e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -100 0 1 {name=l425 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 420 -1370 0 0 {name=Cw_qbu model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 100 0 1 {name=l426 sig_type=std_logic lab=VSS}
N 560 -300 560 -130 {lab=VDD}
N 560 130 560 300 {lab=VSS}
N 560 -70 560 -40 {lab=qd}
N 560 -40 560 70 {lab=qd}
N 560 -40 620 -40 {lab=qd}
N 620 -40 660 -40 {lab=qd}
C {lab_wire.sym} 590 -40 0 0 {name=l427 sig_type=std_logic lab=qd}
C {sg13g2_pr/cap_cmim.sym} 420 -10 0 0 {name=Cw_qbd model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 20 3 0 {name=l428 sig_type=std_logic lab=VSS}
N 660 -100 660 -40 {lab=qd}
N 660 -40 660 100 {lab=qd}
C {sg13g2_pr/cap_cmim.sym} 620 -1370 0 0 {name=Cw_qu model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -100 0 1 {name=l429 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 620 -10 0 0 {name=Cw_qd model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 100 0 1 {name=l430 sig_type=std_logic lab=VSS}
N 700 -300 700 -130 {lab=VDD}
N 700 130 700 300 {lab=VSS}
N 700 -70 700 0 {lab=qbd}
N 700 0 700 70 {lab=qbd}
C {lab_pin.sym} 700 0 0 1 {name=l431 sig_type=std_logic lab=qbd}
C {sg13g2_pr/cap_cmim.sym} 200 -690 0 0 {name=Cw_rst model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -240 0 1 {name=l432 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -240 0 0 {name=l433 sig_type=std_logic lab=qbd}
N 900 -300 900 -270 {lab=VDD}
N 900 -210 900 -190 {lab=na1d}
C {lab_wire.sym} 900 -200 0 1 {name=l434 sig_type=std_logic lab=na1d}
C {sg13g2_pr/cap_cmim.sym} 1080 -1330 0 0 {name=Cw_au model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -160 0 1 {name=l435 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -160 0 0 {name=l436 sig_type=std_logic lab=qu}
N 900 -130 900 -90 {lab=na2d}
C {lab_wire.sym} 900 -110 0 1 {name=l437 sig_type=std_logic lab=na2d}
C {sg13g2_pr/cap_cmim.sym} 1080 30 0 0 {name=Cw_ad model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
N 900 -30 900 0 {lab=ad}
N 900 0 900 30 {lab=ad}
N 900 0 1000 0 {lab=ad}
N 1000 0 1080 0 {lab=ad}
N 1080 0 1120 0 {lab=ad}
C {lab_wire.sym} 950 0 0 0 {name=l438 sig_type=std_logic lab=ad}
C {sg13g2_pr/cap_cmim.sym} 1360 -1330 0 0 {name=Cw_up model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
N 900 90 900 300 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1360 30 0 0 {name=Cw_dn model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -100 0 0 {name=l439 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 560 -690 0 0 {name=Cw_hb model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 100 0 0 {name=l440 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 100 0 1 {name=l441 sig_type=std_logic lab=qbd}
N 1000 -300 1000 -130 {lab=VDD}
N 1000 -70 1000 0 {lab=ad}
N 1000 0 1000 70 {lab=ad}
N 1000 130 1000 300 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 -690 0 0 {name=Cw_h model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 60 3 0 {name=l442 sig_type=std_logic lab=VSS}
N 1120 -100 1120 0 {lab=ad}
N 1120 0 1120 100 {lab=ad}
C {sg13g2_pr/cap_cmim.sym} 1300 -650 0 0 {name=Cw_dz model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 -100 0 1 {name=l443 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 190 -1370 0 0 {name=Cw_xu model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 100 0 1 {name=l444 sig_type=std_logic lab=VSS}
N 1160 -300 1160 -130 {lab=VDD}
N 1160 130 1160 300 {lab=VSS}
N 1160 -70 1160 0 {lab=abd}
N 1160 0 1160 70 {lab=abd}
N 1160 0 1260 0 {lab=abd}
C {lab_wire.sym} 1210 0 0 0 {name=l445 sig_type=std_logic lab=abd}
N 1260 -220 1260 -100 {lab=abd}
N 1260 -100 1260 0 {lab=abd}
N 1260 0 1260 100 {lab=abd}
N 1040 -220 1260 -220 {lab=abd}
N 1040 -220 1040 -100 {lab=abd}
C {sg13g2_pr/cap_cmim.sym} 190 -10 0 0 {name=Cw_xd model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -100 0 1 {name=l446 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 240 -1370 0 0 {name=Cb_xu model=cap_cmim w=1.0e-6 l=1.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 100 0 1 {name=l447 sig_type=std_logic lab=VSS}
N 1300 -300 1300 -130 {lab=VDD}
N 1300 130 1300 300 {lab=VSS}
N 1300 -70 1300 0 {lab=dn}
N 1300 0 1300 70 {lab=dn}
N 1300 0 1360 0 {lab=dn}
N 1360 0 1440 0 {lab=dn}
C {sg13g2_pr/cap_cmim.sym} 470 -10 0 0 {name=Cb_qbd model=cap_cmim w=0.5e-6 l=0.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 60 3 0 {name=l448 sig_type=std_logic lab=VSS}
