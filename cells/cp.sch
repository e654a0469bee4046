v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp - charge pump of the frequency helper: a fixed charge per surviving pulse, with a preset of vctrl
Ports VDD VSS up dn en pre ib vctrl. A rising edge of up (dn) from the pfd, with en = 1, delivers one fixed charge into
(out of) vctrl, however long up (dn) stays high; up = 1 raises the VCO frequency. en = 0: no charge (the one-shots cannot
fire), output off. pre = 1 holds vctrl at about VDD/2 through about 4 kohm (the logic's band search); pre = 0 disconnects it.

Why a fixed charge, and its size. The sampling detector (cspd into the OTA) delivers up to 60-80 fC per ref4 cycle at its peak
(contract figure; the cspd and ota are repaired in parallel, so the contract's figure is used, not a measurement). The landed
linear pump gave only +35/-40 fC per cycle at +-1.0 ns (landed design, benches/pfdcp.sp tt), so every detector lock point
out to about +-1.4 ns was a stable state in which the helper pumped every cycle (false lock). Here every pulse beyond the
dead zone gives the same charge Q of 200-400 fC, at least twice the detector's peak, at every corner, so the helper wins
outside its dead zone from its first ps; current <= 30 uA and length <= 12 ns (contract), so that the kick on the loop
filter resistor stays near I*R = 28 uA * 5 kohm = 0.14 V for 10 ns (smoothed by C2: R*C2 = 10 ns).
Helper loop alone (benches/pfdcp_map.py, the discrete map per ref4 cycle with the exact R 5 kohm, C1 30 pF, C2 2 pF,
Kvco 200 MHz/V, N 128, Q 275 fC, Tdz 190 ps): a pulse moves the div edge at once by P = Kvco*R*Q*(C1/Ctot)^2/f = 30 ps
and changes the frequency by Kvco*Q/Ctot = 1.7 MHz (3.4 ps per cycle); from every start of df0 = 0, +-30, +-60 MHz with x0 = 0,
+-0.3, +-2, +-7 ns (35 starts) the map enters the dead zone and stays 32 cycles or more within 331 ref4 cycles (21 us),
after at most 5 reversals of the pulse sign, with at most 4.3 MHz of frequency error left on C1: no limit cycle outside
the zone (inside it, with no detector, the residual error drifts the phase across the zone in 34 or more cycles, which
the detector must take over). Linearised (the fixed charge as the describing function of a relay with a dead zone),
zeta = 0.50 / 0.46 / 0.31 / 0.15 at 300 ps / 400 ps / 1 ns / 4 ns of error amplitude (0.117 for the landed 50 uA linear
pump): a damping of 0.5 holds only near the dead zone, where the handover happens; far out the loop slews at a fixed
charge per cycle. Model figures: python3 benches/pfdcp_map.py 275 190 (Q and Tdz near the tt bench figures), 2026-12-19.

Topology (55 MOS).
1. Bias: ib (50 uA from the bias block) into the diode MN0 (8/2 um, ng 2) through MS0, an always-on replica of the down switch.
   MN1 (4/2 um) feeds 25 uA to the PMOS diode MP1 (64/1 um, ng 8) through MS1 (replica of the up switch). Cpb, Cnb (12 um
   square cap_cmim, 0.2 pF) hold pb and ib. L = 2 um (NMOS) and 1 um (PMOS): mirror current flat over the output range.
2. Pump currents, steered at the drains (MP2 and MN2 conduct all the time; no kick of the mirror gates): MP2 (68/1 um, 28 uA)
   into vctrl through MSU (PMOS 4 um, gate qnu) or into the dump diode MDU (NMOS 2/0.5 um) through MSUD (gate qu); MN2
   (4.45/2 um, 28 uA) from vctrl through MSD (NMOS 2 um, gate qd) or from the dump MDD (PMOS 8/0.5 um) through MSDD (gate qnd).
   The dumps hold the drains near mid-range, so little charge is shared with vctrl when a current is steered to it.
3. One-shot, one per side (19 MOS): the latch sbu = aoi21(up, en, qu), qu = nor2(vcu, sbu) is set by up (set inputs 0.3 um: the
   pfd's hit latch sets on a shorter pulse) and reset by the timer node vcu (reset wins, so a long up fires once); etu = nor2(qu, up) lets
   the timer capacitor Ctu (cap_cmim 7.45 um square, 83 fF) charge from MPTu (12.8/1 um, ng 2, 5 uA from pb) while qu or up
   is high, and discharges it (MNSu, 0.6/0.5 um) when both are low, which re-arms the one-shot. The nor's qu input
   is strong (1 um against two 0.6 um PMOS in series), so any partial qu starts the timer: without that a dc sweep of
   benches/pfdcp.sp with en = 0 settled on the latch's metastable point (qu 0.59 V, 5.2 uA into vctrl at slow); with MNSu 0.3/1 um the
   capacitor was not empty 6 ns after a shot at slow (236 instead of 286 fC). The pump is on from the set until vcu
   reaches the nor's threshold Vt:
   T = Ctu*Vt/It and Q = I*T = (I/It)*Ctu*Vt. I and It come from the same mirror, so Q does not depend on ib; it moves with
   the cap_cmim (+-10 % at wcs/bcs) and with Vt (about VDD/2).
4. Preset: pre = 1 turns on MPP (4 um) and MNP (2 um), which connect two rppd RP1, RP2 (w 1 um, l 30 um, about 8 kohm each)
   across the supply: vctrl = VDD/2 through about 4 kohm; pre = 0 leaves only the switches' leakage.
Wire loads: cap_cmim Cw_<net> 1.14 um square (2.1 fF) on qu qd qnu qnd sbu sbd dpu dnd vctrl. Junction areas: as = ad = 0.
Design bench benches/pfdcp.sp (schematic; signoff sim signoff/ebsampleclock.toml pfdcp --corner C, 2026-12-19;
the cp and the pfd together, ref4/div through 1 kohm and two inverters, the contract's loop filter at vctrl):
                                                            tt            slow            fast
  charge per surviving pulse, up [fC]                      282             310             255
    min .. max over all pumping cycles               282 / 283       309 / 311       254 / 255
  charge per surviving pulse, down [fC]                    268             288             242
    min .. max over all pumping cycles               267 / 270       283 / 291       242 / 244
  largest |charge| of a cycle without pulse [fC]             1.4             3.8             1.0
  pump current up / down [uA]                      28.2 / 28.2     27.9 / 27.8     29.1 / 28.8
  one-shot length up / down (q / i) [ns]            10.0 / 9.5     11.1 / 10.3       8.8 / 8.4
  preset: vctrl [V] / resistance [kohm]           0.593 / 4.11    0.562 / 4.63    0.627 / 3.64
  leakage into vctrl, en = 0 / idle [nA]           0.11 / 0.11     0.52 / 0.52     0.05 / 0.05
  supply current incl. 50 uA ib, inside/pump [uA]       134 / 139       132 / 136       136 / 145
Against the contract: 200-400 fC, <= 30 uA, <= 12 ns, preset 0.55-0.65 V through <= 5 kohm, leakage <= 1 nA: met at
tt, slow and fast (bench figures above). The detector's peak is taken from the contract (60-80 fC per ref4 cycle),
not measured here: the smallest charge (242 fC down at fast) is 3.0 to 4.0 times it.
Each cell alone (plain op, default options; up/dn/en/pre in 7 static states, vctrl at 0.6 V or, with pre = 1, open)
converges with the one-shots idle (qu = qd = 0) at tt, slow and fast (scratch decks of this schematic, 2026-12-19).} -400 -2272 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=up}
C {ipin.sym} -400 120 0 0 {name=p4 lab=dn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {ipin.sym} -400 200 0 0 {name=p6 lab=pre}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ib}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vctrl}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS0 l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p9 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=p10 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=p11 lab=dn0}
C {lab_pin.sym} 20 0 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MN0 l=2e-6 w=8e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=p13 lab=dn0}
C {lab_pin.sym} 300 0 0 0 {name=p14 lab=ib}
C {lab_pin.sym} 340 30 0 0 {name=p15 lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MN1 l=2e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=p17 lab=pb}
C {lab_pin.sym} 620 0 0 0 {name=p18 lab=ib}
C {lab_pin.sym} 660 30 0 0 {name=p19 lab=VSS}
C {lab_pin.sym} 660 0 0 0 {name=p20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP1 l=1e-6 w=64e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=p21 lab=dp1}
C {lab_pin.sym} 940 0 0 0 {name=p22 lab=pb}
C {lab_pin.sym} 980 -30 0 0 {name=p23 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=p24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MS1 l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=p25 lab=dp1}
C {lab_pin.sym} 1260 0 0 0 {name=p26 lab=VSS}
C {lab_pin.sym} 1300 -30 0 0 {name=p27 lab=pb}
C {lab_pin.sym} 1300 0 0 0 {name=p28 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=Cpb model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=p29 lab=pb}
C {lab_pin.sym} 1600 30 0 0 {name=p30 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=Cnb model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=p31 lab=ib}
C {lab_pin.sym} 0 230 0 0 {name=p32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=MP2 l=1e-6 w=68e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=p33 lab=dpu}
C {lab_pin.sym} 300 200 0 0 {name=p34 lab=pb}
C {lab_pin.sym} 340 170 0 0 {name=p35 lab=VDD}
C {lab_pin.sym} 340 200 0 0 {name=p36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=MSU l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=p37 lab=dpu}
C {lab_pin.sym} 620 200 0 0 {name=p38 lab=qnu}
C {lab_pin.sym} 660 170 0 0 {name=p39 lab=vctrl}
C {lab_pin.sym} 660 200 0 0 {name=p40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=MSUD l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=p41 lab=dpu}
C {lab_pin.sym} 940 200 0 0 {name=p42 lab=qu}
C {lab_pin.sym} 980 170 0 0 {name=p43 lab=du}
C {lab_pin.sym} 980 200 0 0 {name=p44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MDU l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=p45 lab=du}
C {lab_pin.sym} 1260 200 0 0 {name=p46 lab=du}
C {lab_pin.sym} 1300 230 0 0 {name=p47 lab=VSS}
C {lab_pin.sym} 1300 200 0 0 {name=p48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MN2 l=2e-6 w=4.45e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=p49 lab=dnd}
C {lab_pin.sym} 1580 200 0 0 {name=p50 lab=ib}
C {lab_pin.sym} 1620 230 0 0 {name=p51 lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=p52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MSD l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=p53 lab=vctrl}
C {lab_pin.sym} -20 400 0 0 {name=p54 lab=qd}
C {lab_pin.sym} 20 430 0 0 {name=p55 lab=dnd}
C {lab_pin.sym} 20 400 0 0 {name=p56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=MSDD l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=p57 lab=dd}
C {lab_pin.sym} 300 400 0 0 {name=p58 lab=qnd}
C {lab_pin.sym} 340 430 0 0 {name=p59 lab=dnd}
C {lab_pin.sym} 340 400 0 0 {name=p60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 0 {name=MDD l=0.5e-6 w=8e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 430 0 0 {name=p61 lab=dd}
C {lab_pin.sym} 620 400 0 0 {name=p62 lab=dd}
C {lab_pin.sym} 660 370 0 0 {name=p63 lab=VDD}
C {lab_pin.sym} 660 400 0 0 {name=p64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MNAu1 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=p65 lab=sbu}
C {lab_pin.sym} 940 400 0 0 {name=p66 lab=up}
C {lab_pin.sym} 980 430 0 0 {name=p67 lab=na1u}
C {lab_pin.sym} 980 400 0 0 {name=p68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 400 0 0 {name=MNAu2 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=p69 lab=na1u}
C {lab_pin.sym} 1260 400 0 0 {name=p70 lab=en}
C {lab_pin.sym} 1300 430 0 0 {name=p71 lab=VSS}
C {lab_pin.sym} 1300 400 0 0 {name=p72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNAu3 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=p73 lab=sbu}
C {lab_pin.sym} 1580 400 0 0 {name=p74 lab=qu}
C {lab_pin.sym} 1620 430 0 0 {name=p75 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=p76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPAu1 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=p77 lab=pa1u}
C {lab_pin.sym} -20 600 0 0 {name=p78 lab=up}
C {lab_pin.sym} 20 570 0 0 {name=p79 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=p80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=MPAu2 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 0 {name=p81 lab=pa1u}
C {lab_pin.sym} 300 600 0 0 {name=p82 lab=en}
C {lab_pin.sym} 340 570 0 0 {name=p83 lab=VDD}
C {lab_pin.sym} 340 600 0 0 {name=p84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=MPAu3 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 0 {name=p85 lab=sbu}
C {lab_pin.sym} 620 600 0 0 {name=p86 lab=qu}
C {lab_pin.sym} 660 570 0 0 {name=p87 lab=pa1u}
C {lab_pin.sym} 660 600 0 0 {name=p88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MNBu1 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=p89 lab=qu}
C {lab_pin.sym} 940 600 0 0 {name=p90 lab=vcu}
C {lab_pin.sym} 980 630 0 0 {name=p91 lab=VSS}
C {lab_pin.sym} 980 600 0 0 {name=p92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 600 0 0 {name=MNBu2 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=p93 lab=qu}
C {lab_pin.sym} 1260 600 0 0 {name=p94 lab=sbu}
C {lab_pin.sym} 1300 630 0 0 {name=p95 lab=VSS}
C {lab_pin.sym} 1300 600 0 0 {name=p96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPBu1 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=p97 lab=pb1u}
C {lab_pin.sym} 1580 600 0 0 {name=p98 lab=vcu}
C {lab_pin.sym} 1620 570 0 0 {name=p99 lab=VDD}
C {lab_pin.sym} 1620 600 0 0 {name=p100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPBu2 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=p101 lab=qu}
C {lab_pin.sym} -20 800 0 0 {name=p102 lab=sbu}
C {lab_pin.sym} 20 770 0 0 {name=p103 lab=pb1u}
C {lab_pin.sym} 20 800 0 0 {name=p104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=MNEu1 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 0 {name=p105 lab=etu}
C {lab_pin.sym} 300 800 0 0 {name=p106 lab=qu}
C {lab_pin.sym} 340 830 0 0 {name=p107 lab=VSS}
C {lab_pin.sym} 340 800 0 0 {name=p108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=MNEu2 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 770 0 0 {name=p109 lab=etu}
C {lab_pin.sym} 620 800 0 0 {name=p110 lab=up}
C {lab_pin.sym} 660 830 0 0 {name=p111 lab=VSS}
C {lab_pin.sym} 660 800 0 0 {name=p112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=MPEu1 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 830 0 0 {name=p113 lab=pe1u}
C {lab_pin.sym} 940 800 0 0 {name=p114 lab=qu}
C {lab_pin.sym} 980 770 0 0 {name=p115 lab=VDD}
C {lab_pin.sym} 980 800 0 0 {name=p116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 800 0 0 {name=MPEu2 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 830 0 0 {name=p117 lab=etu}
C {lab_pin.sym} 1260 800 0 0 {name=p118 lab=up}
C {lab_pin.sym} 1300 770 0 0 {name=p119 lab=pe1u}
C {lab_pin.sym} 1300 800 0 0 {name=p120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MPIu l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=p121 lab=qnu}
C {lab_pin.sym} 1580 800 0 0 {name=p122 lab=qu}
C {lab_pin.sym} 1620 770 0 0 {name=p123 lab=VDD}
C {lab_pin.sym} 1620 800 0 0 {name=p124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNIu l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=p125 lab=qnu}
C {lab_pin.sym} -20 1000 0 0 {name=p126 lab=qu}
C {lab_pin.sym} 20 1030 0 0 {name=p127 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=p128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1000 0 0 {name=MPTu l=1e-6 w=12.8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1030 0 0 {name=p129 lab=t1u}
C {lab_pin.sym} 300 1000 0 0 {name=p130 lab=pb}
C {lab_pin.sym} 340 970 0 0 {name=p131 lab=VDD}
C {lab_pin.sym} 340 1000 0 0 {name=p132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1000 0 0 {name=MPSu l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1030 0 0 {name=p133 lab=vcu}
C {lab_pin.sym} 620 1000 0 0 {name=p134 lab=etu}
C {lab_pin.sym} 660 970 0 0 {name=p135 lab=t1u}
C {lab_pin.sym} 660 1000 0 0 {name=p136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1000 0 0 {name=MNSu l=0.5e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=p137 lab=vcu}
C {lab_pin.sym} 940 1000 0 0 {name=p138 lab=etu}
C {lab_pin.sym} 980 1030 0 0 {name=p139 lab=VSS}
C {lab_pin.sym} 980 1000 0 0 {name=p140 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 1000 0 0 {name=Ctu model=cap_cmim w=7.45e-6 l=7.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 970 0 0 {name=p141 lab=vcu}
C {lab_pin.sym} 1280 1030 0 0 {name=p142 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MNAd1 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=p143 lab=sbd}
C {lab_pin.sym} 1580 1000 0 0 {name=p144 lab=dn}
C {lab_pin.sym} 1620 1030 0 0 {name=p145 lab=na1d}
C {lab_pin.sym} 1620 1000 0 0 {name=p146 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNAd2 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=p147 lab=na1d}
C {lab_pin.sym} -20 1200 0 0 {name=p148 lab=en}
C {lab_pin.sym} 20 1230 0 0 {name=p149 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=p150 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=MNAd3 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 0 {name=p151 lab=sbd}
C {lab_pin.sym} 300 1200 0 0 {name=p152 lab=qd}
C {lab_pin.sym} 340 1230 0 0 {name=p153 lab=VSS}
C {lab_pin.sym} 340 1200 0 0 {name=p154 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1200 0 0 {name=MPAd1 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1230 0 0 {name=p155 lab=pa1d}
C {lab_pin.sym} 620 1200 0 0 {name=p156 lab=dn}
C {lab_pin.sym} 660 1170 0 0 {name=p157 lab=VDD}
C {lab_pin.sym} 660 1200 0 0 {name=p158 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MPAd2 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1230 0 0 {name=p159 lab=pa1d}
C {lab_pin.sym} 940 1200 0 0 {name=p160 lab=en}
C {lab_pin.sym} 980 1170 0 0 {name=p161 lab=VDD}
C {lab_pin.sym} 980 1200 0 0 {name=p162 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1200 0 0 {name=MPAd3 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1230 0 0 {name=p163 lab=sbd}
C {lab_pin.sym} 1260 1200 0 0 {name=p164 lab=qd}
C {lab_pin.sym} 1300 1170 0 0 {name=p165 lab=pa1d}
C {lab_pin.sym} 1300 1200 0 0 {name=p166 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MNBd1 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=p167 lab=qd}
C {lab_pin.sym} 1580 1200 0 0 {name=p168 lab=vcd}
C {lab_pin.sym} 1620 1230 0 0 {name=p169 lab=VSS}
C {lab_pin.sym} 1620 1200 0 0 {name=p170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNBd2 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=p171 lab=qd}
C {lab_pin.sym} -20 1400 0 0 {name=p172 lab=sbd}
C {lab_pin.sym} 20 1430 0 0 {name=p173 lab=VSS}
C {lab_pin.sym} 20 1400 0 0 {name=p174 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1400 0 0 {name=MPBd1 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1430 0 0 {name=p175 lab=pb1d}
C {lab_pin.sym} 300 1400 0 0 {name=p176 lab=vcd}
C {lab_pin.sym} 340 1370 0 0 {name=p177 lab=VDD}
C {lab_pin.sym} 340 1400 0 0 {name=p178 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1400 0 0 {name=MPBd2 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1430 0 0 {name=p179 lab=qd}
C {lab_pin.sym} 620 1400 0 0 {name=p180 lab=sbd}
C {lab_pin.sym} 660 1370 0 0 {name=p181 lab=pb1d}
C {lab_pin.sym} 660 1400 0 0 {name=p182 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1400 0 0 {name=MNEd1 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1370 0 0 {name=p183 lab=etd}
C {lab_pin.sym} 940 1400 0 0 {name=p184 lab=qd}
C {lab_pin.sym} 980 1430 0 0 {name=p185 lab=VSS}
C {lab_pin.sym} 980 1400 0 0 {name=p186 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1400 0 0 {name=MNEd2 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1370 0 0 {name=p187 lab=etd}
C {lab_pin.sym} 1260 1400 0 0 {name=p188 lab=dn}
C {lab_pin.sym} 1300 1430 0 0 {name=p189 lab=VSS}
C {lab_pin.sym} 1300 1400 0 0 {name=p190 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MPEd1 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 0 {name=p191 lab=pe1d}
C {lab_pin.sym} 1580 1400 0 0 {name=p192 lab=qd}
C {lab_pin.sym} 1620 1370 0 0 {name=p193 lab=VDD}
C {lab_pin.sym} 1620 1400 0 0 {name=p194 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPEd2 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=p195 lab=etd}
C {lab_pin.sym} -20 1600 0 0 {name=p196 lab=dn}
C {lab_pin.sym} 20 1570 0 0 {name=p197 lab=pe1d}
C {lab_pin.sym} 20 1600 0 0 {name=p198 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1600 0 0 {name=MPId l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1630 0 0 {name=p199 lab=qnd}
C {lab_pin.sym} 300 1600 0 0 {name=p200 lab=qd}
C {lab_pin.sym} 340 1570 0 0 {name=p201 lab=VDD}
C {lab_pin.sym} 340 1600 0 0 {name=p202 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1600 0 0 {name=MNId l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1570 0 0 {name=p203 lab=qnd}
C {lab_pin.sym} 620 1600 0 0 {name=p204 lab=qd}
C {lab_pin.sym} 660 1630 0 0 {name=p205 lab=VSS}
C {lab_pin.sym} 660 1600 0 0 {name=p206 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1600 0 0 {name=MPTd l=1e-6 w=12.8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1630 0 0 {name=p207 lab=t1d}
C {lab_pin.sym} 940 1600 0 0 {name=p208 lab=pb}
C {lab_pin.sym} 980 1570 0 0 {name=p209 lab=VDD}
C {lab_pin.sym} 980 1600 0 0 {name=p210 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1600 0 0 {name=MPSd l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1630 0 0 {name=p211 lab=vcd}
C {lab_pin.sym} 1260 1600 0 0 {name=p212 lab=etd}
C {lab_pin.sym} 1300 1570 0 0 {name=p213 lab=t1d}
C {lab_pin.sym} 1300 1600 0 0 {name=p214 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=MNSd l=0.5e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=p215 lab=vcd}
C {lab_pin.sym} 1580 1600 0 0 {name=p216 lab=etd}
C {lab_pin.sym} 1620 1630 0 0 {name=p217 lab=VSS}
C {lab_pin.sym} 1620 1600 0 0 {name=p218 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=Ctd model=cap_cmim w=7.45e-6 l=7.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=p219 lab=vcd}
C {lab_pin.sym} 0 1830 0 0 {name=p220 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1800 0 0 {name=MPPI l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1830 0 0 {name=p221 lab=preb}
C {lab_pin.sym} 300 1800 0 0 {name=p222 lab=pre}
C {lab_pin.sym} 340 1770 0 0 {name=p223 lab=VDD}
C {lab_pin.sym} 340 1800 0 0 {name=p224 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1800 0 0 {name=MNPI l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1770 0 0 {name=p225 lab=preb}
C {lab_pin.sym} 620 1800 0 0 {name=p226 lab=pre}
C {lab_pin.sym} 660 1830 0 0 {name=p227 lab=VSS}
C {lab_pin.sym} 660 1800 0 0 {name=p228 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1800 0 0 {name=MPP l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1830 0 0 {name=p229 lab=pp}
C {lab_pin.sym} 940 1800 0 0 {name=p230 lab=preb}
C {lab_pin.sym} 980 1770 0 0 {name=p231 lab=VDD}
C {lab_pin.sym} 980 1800 0 0 {name=p232 lab=VDD}
C {sg13g2_pr/rppd.sym} 1280 1800 0 0 {name=RP1 w=1e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1770 0 0 {name=p233 lab=pp}
C {lab_pin.sym} 1280 1830 0 0 {name=p234 lab=vctrl}
C {sg13g2_pr/rppd.sym} 1600 1800 0 0 {name=RP2 w=1e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1770 0 0 {name=p235 lab=vctrl}
C {lab_pin.sym} 1600 1830 0 0 {name=p236 lab=pn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNP l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=p237 lab=pn}
C {lab_pin.sym} -20 2000 0 0 {name=p238 lab=pre}
C {lab_pin.sym} 20 2030 0 0 {name=p239 lab=VSS}
C {lab_pin.sym} 20 2000 0 0 {name=p240 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 2000 0 0 {name=Cw_qu model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1970 0 0 {name=p241 lab=qu}
C {lab_pin.sym} 320 2030 0 0 {name=p242 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 2000 0 0 {name=Cw_qd model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1970 0 0 {name=p243 lab=qd}
C {lab_pin.sym} 640 2030 0 0 {name=p244 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 2000 0 0 {name=Cw_qnu model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1970 0 0 {name=p245 lab=qnu}
C {lab_pin.sym} 960 2030 0 0 {name=p246 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 2000 0 0 {name=Cw_qnd model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1970 0 0 {name=p247 lab=qnd}
C {lab_pin.sym} 1280 2030 0 0 {name=p248 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 2000 0 0 {name=Cw_sbu model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1970 0 0 {name=p249 lab=sbu}
C {lab_pin.sym} 1600 2030 0 0 {name=p250 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=Cw_sbd model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=p251 lab=sbd}
C {lab_pin.sym} 0 2230 0 0 {name=p252 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 2200 0 0 {name=Cw_dpu model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 2170 0 0 {name=p253 lab=dpu}
C {lab_pin.sym} 320 2230 0 0 {name=p254 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 2200 0 0 {name=Cw_dnd model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 2170 0 0 {name=p255 lab=dnd}
C {lab_pin.sym} 640 2230 0 0 {name=p256 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 2200 0 0 {name=Cw_vctrl model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2170 0 0 {name=p257 lab=vctrl}
C {lab_pin.sym} 960 2230 0 0 {name=p258 lab=VSS}
