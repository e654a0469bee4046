v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp - charge pump of the frequency helper: a fixed charge per surviving pulse, with a preset of vctrl
Ports VDD VSS up dn en pre ib vctrl. A rising edge of up (dn) from the pfd, with en = 1, delivers one fixed charge into
(out of) vctrl, however long up (dn) stays high; up = 1 raises the VCO frequency. en = 0: no charge (the one-shots cannot
fire), output off. pre = 1 holds vctrl at about VDD/2 through a few kohm (the logic's band search); pre = 0 disconnects it.

Why a fixed charge. The sampling detector (cspd into the OTA) delivers up to 60-80 fC per ref4 cycle at its peak (contract
figure, not a measurement). A linear pump gave only +35/-40 fC per cycle at +-1.0 ns (an earlier design, benches/pfdcp.sp tt),
so every detector lock point out to about +-1.4 ns was a stable state in which the helper pumped every cycle (false lock).
Here every pulse beyond the dead zone gives the same charge Q, many times the detector's peak.
Why Q = 0.9 pC (the half-cycle reason, docs/notes/model.md section 7). Once the detector holds the phase, div against ref4
can only sit at whole VCO periods (125 ps) from the detector's lock point. If the nearest one lies just outside the dead
zone, a helper pulse has to move the VCO by at least half a cycle to carry div to the next lock point inside it; a smaller
kick is pulled back by the detector before the next ref4 edge (a periodic sliding state: no lock flag). The kick of one
pulse is Kvco*R*Q (the charge through the filter's zero resistor R): Kvco*R*Q >= 0.5 cycle. With R = 5.5 kohm
(cells/lpf.sch) and Kvco 146-230 MHz/V: Q >= 0.40-0.62 pC; the loop model's what-if reached the lock flag from every seed,
cold start <= 23 us and relock <= 4.1 us, with 3-3.5x the 24-MOS version's 261-297 fC (0.72-1.0 pC). Aim 0.9 pC, so that
the kick is 0.67-1.15 cycles over the corners' mean charges and Kvco (model figures below). The length stays at about
10 ns (at most 12 ns: the one-shot has to end inside its 16 ns ref4 cycle), so the pump current is about 90 uA.
The kick on vctrl: I*R = 92 uA x 5.5 kohm = 0.5 V, smoothed by C2 and the vco's input (0.8 pF, 4.4 ns): an up pulse from
vctrl = 0.6 V lifts vctrl to about 1.03 V, a down pulse takes it to about 0.21 V (scratch bench below). From 0.6 V the output
devices keep most of their current (tt: MP2's source-drain voltage falls from 0.43 to 0.14 V over the pulse, its current
from 96 to 87 uA; MSU drops 20-30 mV; MN2's drain falls to 0.12 V). Near the ends of the range the supply limits it, not a
device: an up pulse from 0.9 V would need vctrl at 1.35 V and a down pulse from 0.3 V would need -0.15 V,
so the charge falls there to 0.51-0.72 pC (up from 0.9 V) and 0.57-0.63 pC (down from 0.3 V). Within 12 ns no lower current
gives the charge; the kick Kvco*R*Q there is 0.4-0.9 cycle with Kvco 146-230 MHz/V, under the half cycle at the lowest
Kvco (the vco's gain near the range ends not counted).
Helper loop alone (benches/pfdcp_map.py, the discrete map per ref4 cycle: R 5.5 kohm, C1 36 pF, C2 0.81 pF = lpf's 0.1 pF
with the vco input lumped, Tp 10.5 ns, N 128; python3 benches/pfdcp_map.py Q Tdz [C1] [Kvco], 2026-12-19):
  tt, Q 920 fC, Tdz 170 ps, Kvco 200 MHz/V: kick 121 ps = 0.97 cycle, 5.0 MHz per pulse on C1; zeta (linearised, the fixed
    charge as the describing function of a relay with a dead zone) = 1.20 / 1.16 / 1.05 / 0.69 / 0.35 at 250 ps / 300 ps /
    400 ps / 1 ns / 4 ns of error amplitude; all 35 starts (df0 0, +-30, +-60 MHz; x0 0, +-0.3, +-2, +-7 ns) enter the zone
    within 95 cycles after at most 2 reversals and stay to the end of the run (1405 cycles or more).
  slow figures, Q 911 fC, Tdz 230 ps, Kvco 230 MHz/V: kick 1.10 cycle; zeta 0.93 / 1.09 / 1.07 / 0.73 / 0.37; all 35 enter
    within 106 cycles, at most 2 reversals; fast figures, Q 875 fC, Tdz 125 ps, Kvco 146 MHz/V: kick 0.67 cycle; zeta 1.08 /
    1.01 / 0.90 / 0.58 / 0.29; all 35 enter within 149 cycles. C1 70 pF (tt figures): kick 0.99 cycle, 2.6 MHz per pulse,
    zeta 1.68 / 1.62 / 1.47 / 0.97 / 0.49, all enter within 147 cycles. In those three runs some starts drift out of the
    zone after 34-40 cycles with the frequency error left on C1 (up to 5.1 MHz): the map has no detector to hold it.
  The damping is about 1 near the dead zone, where the handover happens (about 0.5 with the 28 uA version's 283 fC, on
  the older filter R 5 kohm, C1 30 pF, C2 2 pF); far out the loop slews at a fixed charge per cycle.
Whole loop model on this cell (signoff sim signoff/ebsampleclock.toml model --corner C --at ratio=R, schematic, one
ngspice at a time, 2026-12-19; its helper bench, benches/model_helper.sp, reads q_helper 969 / 981 / 928 fC and a dead zone
of 133 / 203 / 103 ps at tt / slow / fast): every seed of 8 reaches the lock flag at all six points; cold start 21.7 / 22.0
(tt 32 / 31), 22.1 / 21.6 (slow), 22.4 / 22.6 us (fast), relock 2.88 / 2.93, 3.12 / 3.09, 3.33 / 3.50 us (worst seeds);
phase margin 64.9-68.2 deg, bandwidth 4.52-7.37 MHz (the filter's, unchanged by the cp).

Topology (24 MOS, as the version before; the pump's devices about 3.5x wider, the timer 10 % smaller).
1. Bias (3): ib (50 uA from the bias block) into the diode MN0 (8/2 um, ng 2); MN1 (4/2 um) feeds 25 uA to the PMOS diode MP1
   (64/1 um, ng 8). Cpb, Cnb (12 um square cap_cmim, 0.2 pF) hold pb and ib. L = 2 um (NMOS) and 1 um (PMOS): mirror current
   flat over the output range. No replica switches.
2. Pump currents, steered at the drains (MP2 and MN2 conduct all the time; no kick of the mirror gates): MP2 (272/1 um, ng 30,
   4.25x MP1) into vctrl through MSU (PMOS 12 um, gate qnu) or into the dump diode MDU (NMOS 6/0.5 um) through MSUD (PMOS 12 um,
   gate qu); MN2 (15.3/2 um, ng 2, 1.9x MN0) from vctrl through MSD (NMOS 6 um, gate qd) or from the dump MDD (PMOS 24/0.5 um)
   through MSDD (NMOS 6 um, gate vcd, the down timer node, high while idle). MP2's ratio is larger than MN2's: during a pulse
   its source-drain voltage falls from 0.52 V (dump) to 0.43-0.14 V (tt), and its drain conductance at L = 1 um costs 10-15 %.
   Pump current 92-95 uA up, 95-100 uA down (table). Switches and dumps are 3x the 28 uA version's: same drain levels (dpu
   about 0.68 V, dnd about 0.47 V idle at tt), so little charge is shared with vctrl when a current is steered to it.
3. One-shot, one per side (6 MOS, and MNE shared): up drives the coupling cap Ccu (cap_cmim 7 um square, 73 fF) onto gu, which
   the rppd Rgu (w 0.5 um, l 30 um, about 16 kohm) holds at VSS; a rising edge of up lifts gu to about 0.85 V (slow) for
   about 1 ns, and MNKu (8 um) in series with MNE (8 um, gate en, shared by both sides) empties the timer capacitor Ctu (cap_cmim 5.5 um square,
   46 fF, plus an estimated 10-12 fF of junctions and gates) within about 0.1 ns, however far it had recharged. MPTu (12.8/1 um, ng 2,
   about 5 uA from pb) then recharges it; the pump is on while vcu is below the threshold Vt of qu = inv(vcu) (1.2/0.6 um);
   qnu = inv(qu) (4/2 um) drives MSU. Both inverters are twice the 28 uA version's, for the 3x switch gates: the slow one-shot
   starts about 1 ns after up and ends about 13 ns after the ref4 edge (pfd 1.45 ns, trigger 1 ns, pump about 10.6 ns). The
   falling edge of up pulls gu below VSS, so only rising edges fire, whatever the length of up; en = 0 opens MNE: no shot.
   Down: the same with qd = inv(vcd) into MSD, MSDD on vcd.
   T = Ct*Vt/It and Q = I*T = (I/It)*Ct*Vt. I and It come from the same mirror, so Q does not depend on ib; it moves with the
   cap_cmim (+-10 % at wcs/bcs), the MOS part of Ct and Vt (about VDD/2). The trigger needs a full-swing rising edge of at
   least about 0.2 ns (the pfd's surviving pulses are longer: its item 3): a shorter pulse empties the timer only in part.
4. Preset (2): pre = 1 turns on MNPA (NMOS 10 um, between RP1 and vctrl) and MNP (NMOS 2 um, at VSS), which connect the rppd
   RP1 (w 1 um, l 27 um) and RP2 (w 1 um, l 30 um) across the supply: vctrl near VDD/2. MNPA has vctrl at its source, so it is
   off for pre = 0 (gate-source voltage -vctrl) and about 0.6 V on for pre = 1; RP1 is shorter than RP2 for its resistance.
   No inverter for pre. The preset's incremental resistance is lower than the rppd's (about 2.1-2.6 kohm): MNPA's current
   falls as vctrl rises.
Wire loads: cap_cmim Cw_<net> 1.14 um square (2.1 fF) on qu qd qnu vcd dpu dnd vctrl gu gd. Junction areas: as = ad = 0.
Design bench benches/pfdcp.sp (schematic; signoff sim signoff/ebsampleclock.toml pfdcp --corner C, 2026-12-19;
the cp and the pfd together, ref4/div through 1 kohm and two inverters, at vctrl the lpf cell and the vco's input):
                                                                  tt            slow            fast
  charge per surviving pulse, up [fC]                            920             947             875
    min .. max over all pumping cycles                     893 / 954       861 / 990       852 / 910
  charge per surviving pulse, down [fC]                          941             911             914
    min .. max over all pumping cycles                     893 / 976       831 / 955       883 / 945
  largest |charge| of a cycle without pulse [fC]                 8.7            15.8             5.9
  pump current up / down [uA]                            91.8 / 97.7     94.1 / 95.1     92.8 / 99.7
  one-shot length up / down (q / i) [ns]                 10.0 / 9.6      10.1 / 9.6       9.4 / 9.2
  preset: vctrl [V] / resistance [kohm]                 0.605 / 2.13    0.560 / 2.22    0.648 / 2.63
  leakage into vctrl, en = 0 / idle [nA]                 0.06 / 0.06     0.21 / 0.21     0.03 / 0.03
  supply current incl. 50 uA ib, inside/pump [uA]          294 / 290       285 / 275       305 / 306
  The min .. max spread is the vctrl history: a pulse that starts while the kick of the one before still relaxes (the slips'
  consecutive cycles) has less headroom. The charge of a cycle without pulse follows an up pulse: the last of that pulse's
  current and the relaxing kick reaching past the bench's window (13 ns after the ref4 edge).
Charge vs vctrl (scratch copy of the cp with the lpf cell and the vco's input at vctrl, held at V by 10 Mohm; up/dn from
0..VDD sources through 1 kohm and two inverters, 0.5 ns pulses 16 ns apart, alternating; first pulse of each sign, fC):
                        tt up / down       slow up / down      fast up / down
  vctrl 0.3 V            990 / -598         1031 / -616          948 / -569
  vctrl 0.6 V            926 / -930          930 / -919          886 / -904
  vctrl 0.9 V            622 / -942          514 / -927          694 / -939
  length at half the pulse's current, 0.6 V: 10.0 / 9.7 ns (tt), 10.6 / 9.9 ns (slow), 9.2 / 9.2 ns (fast); at most 11.8 ns
  (slow, up from 0.9 V, where the current is low and its edge slow).
Against the target: 0.8-1.1 pC with up and down within 10 % at tt, slow and fast (bench figures above: 831-990 fC, up/down
within 4.5 %), length <= 12 ns, preset 0.55-0.65 V through <= 5 kohm, leakage <= 1 nA: met on the bench. Not met: the charge
from a vctrl near the range ends (0.3 V down, 0.9 V up), for the supply reason above. The detector's peak is taken from the
contract (60-80 fC per ref4 cycle), not measured here.
The bench's op (pre = 1) and its dc sweeps (en = 0, and idle) reach the intended states at tt, slow and fast (preset and
leakage figures above). The cp alone (plain op, default options; en, up, dn, pre in 7 static states, vctrl at 0.6 V or,
with pre = 1, open) lands with the one-shots idle (qu = qd = 0, timer nodes at VDD) at tt, slow and fast (scratch decks of
this schematic, 2026-12-19).
Cost: 24 MOS, as before (the pfd's header gives the two cells' cost together); widths do not change the cost per Newton
iteration.} -500 -2900 0 0 0.3 0.3 {}
C {iopin.sym} -500 -800 0 1 {name=p1 lab=VDD}
C {iopin.sym} -500 -60 0 1 {name=p2 lab=VSS}
C {ipin.sym} -40 -360 0 0 {name=p3 lab=up}
C {ipin.sym} 480 -360 0 0 {name=p4 lab=dn}
C {ipin.sym} 240 -200 0 0 {name=p5 lab=en}
C {ipin.sym} 1760 -120 0 0 {name=p6 lab=pre}
C {iopin.sym} -500 -300 0 1 {name=p7 lab=ib}
C {iopin.sym} 2000 -460 0 0 {name=p8 lab=vctrl}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -200 0 0 {name=MN0 l=2e-6 w=8e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -360 -200 2 1 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -200 0 0 {name=MN1 l=2e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -200 2 1 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -720 0 0 {name=MP1 l=1e-6 w=64e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -720 2 1 {name=p20 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} -120 -700 2 0 {name=Cpb model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -460 -200 0 0 {name=Cnb model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -720 0 0 {name=MP2 l=1e-6 w=272e-6 ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -720 0 0 {name=p26 lab=pb}
C {lab_pin.sym} 1700 -720 2 1 {name=p28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -560 2 1 {name=MSU l=0.13e-6 w=12e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -560 0 1 {name=p32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -560 2 1 {name=MSUD l=0.13e-6 w=12e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -560 0 1 {name=p36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -200 0 0 {name=MDU l=0.5e-6 w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -200 2 1 {name=p40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -200 0 0 {name=MN2 l=2e-6 w=15.3e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -200 0 0 {name=p42 lab=ib}
C {lab_pin.sym} 1700 -200 2 1 {name=p44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -360 0 0 {name=MSD l=0.13e-6 w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -360 2 1 {name=p48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -360 0 0 {name=MSDD l=0.13e-6 w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -360 2 1 {name=p52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -720 0 0 {name=MDD l=0.5e-6 w=24e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -720 2 1 {name=p56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MNE l=0.13e-6 w=8e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -200 2 1 {name=p60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 40 -360 3 0 {name=Ccu model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 160 -220 0 0 {name=Rgu w=0.5e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -360 0 0 {name=MNKu l=0.13e-6 w=8e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -360 2 1 {name=p66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -720 0 0 {name=MPTu l=1e-6 w=12.8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -720 2 1 {name=p70 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 380 -500 0 0 {name=Ctu model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -720 0 0 {name=MPAu l=0.13e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -720 2 1 {name=p76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -200 0 0 {name=MNAu l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -200 2 1 {name=p80 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 540 -360 3 0 {name=Ccd model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 660 -220 0 0 {name=Rgd w=0.5e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -360 0 0 {name=MNKd l=0.13e-6 w=8e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -360 2 1 {name=p86 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -720 0 0 {name=MPTd l=1e-6 w=12.8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -720 2 1 {name=p90 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 880 -500 0 0 {name=Ctd model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -720 0 0 {name=MPAd l=0.13e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -720 2 1 {name=p96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -200 0 0 {name=MNAd l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -200 2 1 {name=p100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -720 0 0 {name=MPBu l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -720 2 1 {name=p104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MNBu l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -200 2 1 {name=p108 lab=VSS}
C {sg13g2_pr/rppd.sym} 1860 -720 0 0 {name=RP1 w=1e-6 l=27.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -560 0 0 {name=MNPA l=0.13e-6 w=10e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -560 2 1 {name=p114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -200 0 0 {name=MNP l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -200 2 1 {name=p118 lab=VSS}
C {sg13g2_pr/rppd.sym} 1860 -380 0 0 {name=RP2 w=1e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1040 -230 0 0 {name=Cw_qu model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 -230 0 0 {name=Cw_qd model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1160 -230 0 0 {name=Cw_qnu model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 920 -380 0 0 {name=Cw_vcd model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1740 -630 0 0 {name=Cw_dpu model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1740 -600 3 0 {name=p124 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1740 -260 0 0 {name=Cw_dnd model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1760 -400 0 0 {name=Cw_vctrl model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 -370 3 0 {name=p126 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 -220 0 0 {name=Cw_gu model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 -220 0 0 {name=Cw_gd model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 0 -660 0 0 {name=l1 lab=pb}
C {lab_wire.sym} 220 -360 0 0 {name=l2 lab=gu}
C {lab_wire.sym} 720 -360 0 0 {name=l3 lab=gd}
C {lab_wire.sym} 600 -600 0 0 {name=l4 lab=vcu}
C {lab_wire.sym} 1100 -440 0 0 {name=l5 lab=vcd}
C {lab_wire.sym} 560 -290 0 0 {name=l6 lab=ne}
C {lab_wire.sym} 1000 -400 0 0 {name=l7 lab=qu}
C {lab_wire.sym} 1120 -400 0 0 {name=l8 lab=qnu}
C {lab_wire.sym} 1240 -420 0 0 {name=l9 lab=qd}
C {lab_wire.sym} 1640 -630 0 0 {name=l10 lab=dpu}
C {lab_wire.sym} 1460 -400 0 0 {name=l11 lab=du}
C {lab_wire.sym} 1580 -500 0 0 {name=l12 lab=dd}
C {lab_wire.sym} 1640 -290 0 0 {name=l13 lab=dnd}
C {lab_wire.sym} 1860 -640 0 0 {name=l14 lab=pa}
C {lab_wire.sym} 1860 -290 0 0 {name=l15 lab=pn}
N -500 -800 -220 -800 {lab=VDD}
N -220 -800 -120 -800 {lab=VDD}
N -120 -800 320 -800 {lab=VDD}
N 320 -800 820 -800 {lab=VDD}
N 820 -800 1000 -800 {lab=VDD}
N 1000 -800 1120 -800 {lab=VDD}
N 1120 -800 1240 -800 {lab=VDD}
N 1240 -800 1580 -800 {lab=VDD}
N 1580 -800 1700 -800 {lab=VDD}
N 1700 -800 1860 -800 {lab=VDD}
N -220 -800 -220 -750 {lab=VDD}
N -120 -800 -120 -730 {lab=VDD}
N 320 -800 320 -750 {lab=VDD}
N 820 -800 820 -750 {lab=VDD}
N 1000 -800 1000 -750 {lab=VDD}
N 1120 -800 1120 -750 {lab=VDD}
N 1240 -800 1240 -750 {lab=VDD}
N 1580 -800 1580 -750 {lab=VDD}
N 1700 -800 1700 -750 {lab=VDD}
N 1860 -800 1860 -750 {lab=VDD}
N -500 -60 -460 -60 {lab=VSS}
N -460 -60 -360 -60 {lab=VSS}
N -360 -60 -220 -60 {lab=VSS}
N -220 -60 100 -60 {lab=VSS}
N 100 -60 160 -60 {lab=VSS}
N 160 -60 320 -60 {lab=VSS}
N 320 -60 380 -60 {lab=VSS}
N 380 -60 600 -60 {lab=VSS}
N 600 -60 660 -60 {lab=VSS}
N 660 -60 880 -60 {lab=VSS}
N 880 -60 920 -60 {lab=VSS}
N 920 -60 1000 -60 {lab=VSS}
N 1000 -60 1040 -60 {lab=VSS}
N 1040 -60 1120 -60 {lab=VSS}
N 1120 -60 1160 -60 {lab=VSS}
N 1160 -60 1240 -60 {lab=VSS}
N 1240 -60 1300 -60 {lab=VSS}
N 1300 -60 1460 -60 {lab=VSS}
N 1460 -60 1700 -60 {lab=VSS}
N 1700 -60 1740 -60 {lab=VSS}
N 1740 -60 1860 -60 {lab=VSS}
N -460 -170 -460 -60 {lab=VSS}
N -360 -170 -360 -60 {lab=VSS}
N -220 -170 -220 -60 {lab=VSS}
N 100 -190 100 -60 {lab=VSS}
N 160 -190 160 -60 {lab=VSS}
N 320 -170 320 -60 {lab=VSS}
N 380 -470 380 -60 {lab=VSS}
N 600 -190 600 -60 {lab=VSS}
N 660 -190 660 -60 {lab=VSS}
N 880 -470 880 -60 {lab=VSS}
N 920 -350 920 -60 {lab=VSS}
N 1000 -170 1000 -60 {lab=VSS}
N 1040 -200 1040 -60 {lab=VSS}
N 1120 -170 1120 -60 {lab=VSS}
N 1160 -200 1160 -60 {lab=VSS}
N 1240 -170 1240 -60 {lab=VSS}
N 1300 -200 1300 -60 {lab=VSS}
N 1460 -170 1460 -60 {lab=VSS}
N 1700 -170 1700 -60 {lab=VSS}
N 1740 -230 1740 -60 {lab=VSS}
N 1860 -170 1860 -60 {lab=VSS}
N -500 -300 -460 -300 {lab=ib}
N -460 -300 -400 -300 {lab=ib}
N -400 -300 -360 -300 {lab=ib}
N -360 -300 -360 -230 {lab=ib}
N -400 -300 -400 -200 {lab=ib}
N -460 -300 -460 -230 {lab=ib}
N -360 -300 -280 -300 {lab=ib}
N -280 -300 -280 -200 {lab=ib}
N -280 -200 -260 -200 {lab=ib}
N -220 -690 -220 -660 {lab=pb}
N -220 -660 -220 -230 {lab=pb}
N -260 -720 -260 -660 {lab=pb}
N -260 -660 -220 -660 {lab=pb}
N -220 -660 -120 -660 {lab=pb}
N -120 -660 -120 -670 {lab=pb}
N -120 -660 280 -660 {lab=pb}
N 280 -660 280 -720 {lab=pb}
N 280 -660 780 -660 {lab=pb}
N 780 -660 780 -720 {lab=pb}
N -40 -360 10 -360 {lab=up}
N 70 -360 100 -360 {lab=gu}
N 100 -360 160 -360 {lab=gu}
N 160 -360 280 -360 {lab=gu}
N 100 -360 100 -250 {lab=gu}
N 160 -360 160 -250 {lab=gu}
N 240 -200 280 -200 {lab=en}
N 320 -690 320 -600 {lab=vcu}
N 320 -600 320 -390 {lab=vcu}
N 320 -600 380 -600 {lab=vcu}
N 380 -600 380 -530 {lab=vcu}
N 380 -600 960 -600 {lab=vcu}
N 960 -720 960 -600 {lab=vcu}
N 960 -600 960 -200 {lab=vcu}
N 320 -330 320 -290 {lab=ne}
N 320 -290 320 -230 {lab=ne}
N 320 -290 820 -290 {lab=ne}
N 820 -290 820 -330 {lab=ne}
N 480 -360 510 -360 {lab=dn}
N 570 -360 600 -360 {lab=gd}
N 600 -360 660 -360 {lab=gd}
N 660 -360 780 -360 {lab=gd}
N 600 -360 600 -250 {lab=gd}
N 660 -360 660 -250 {lab=gd}
N 820 -690 820 -560 {lab=vcd}
N 820 -560 820 -440 {lab=vcd}
N 820 -440 820 -390 {lab=vcd}
N 820 -560 880 -560 {lab=vcd}
N 880 -560 880 -530 {lab=vcd}
N 820 -440 920 -440 {lab=vcd}
N 920 -440 920 -410 {lab=vcd}
N 920 -440 1200 -440 {lab=vcd}
N 1200 -720 1200 -440 {lab=vcd}
N 1200 -440 1200 -200 {lab=vcd}
N 1200 -440 1520 -440 {lab=vcd}
N 1520 -440 1520 -360 {lab=vcd}
N 1520 -360 1540 -360 {lab=vcd}
N 1000 -690 1000 -520 {lab=qu}
N 1000 -520 1000 -260 {lab=qu}
N 1000 -260 1000 -230 {lab=qu}
N 1000 -260 1040 -260 {lab=qu}
N 1000 -520 1080 -520 {lab=qu}
N 1080 -720 1080 -560 {lab=qu}
N 1080 -560 1080 -520 {lab=qu}
N 1080 -520 1080 -200 {lab=qu}
N 1080 -560 1420 -560 {lab=qu}
N 1120 -690 1120 -620 {lab=qnu}
N 1120 -620 1120 -260 {lab=qnu}
N 1120 -260 1120 -230 {lab=qnu}
N 1120 -260 1160 -260 {lab=qnu}
N 1120 -620 1640 -620 {lab=qnu}
N 1640 -620 1640 -560 {lab=qnu}
N 1640 -560 1660 -560 {lab=qnu}
N 1240 -690 1240 -300 {lab=qd}
N 1240 -300 1240 -230 {lab=qd}
N 1240 -300 1300 -300 {lab=qd}
N 1300 -300 1300 -260 {lab=qd}
N 1300 -300 1640 -300 {lab=qd}
N 1640 -300 1640 -360 {lab=qd}
N 1640 -360 1660 -360 {lab=qd}
N 1700 -690 1700 -660 {lab=dpu}
N 1700 -660 1700 -630 {lab=dpu}
N 1700 -630 1700 -590 {lab=dpu}
N 1700 -660 1740 -660 {lab=dpu}
N 1460 -630 1700 -630 {lab=dpu}
N 1460 -630 1460 -590 {lab=dpu}
N 1460 -530 1460 -260 {lab=du}
N 1460 -260 1460 -230 {lab=du}
N 1420 -200 1420 -260 {lab=du}
N 1420 -260 1460 -260 {lab=du}
N 1580 -690 1580 -660 {lab=dd}
N 1580 -660 1580 -390 {lab=dd}
N 1540 -720 1540 -660 {lab=dd}
N 1540 -660 1580 -660 {lab=dd}
N 1580 -330 1580 -290 {lab=dnd}
N 1580 -290 1700 -290 {lab=dnd}
N 1700 -330 1700 -290 {lab=dnd}
N 1700 -290 1700 -230 {lab=dnd}
N 1700 -290 1740 -290 {lab=dnd}
N 1700 -530 1700 -460 {lab=vctrl}
N 1700 -460 1700 -390 {lab=vctrl}
N 1700 -460 1760 -460 {lab=vctrl}
N 1760 -460 1760 -430 {lab=vctrl}
N 1760 -460 1860 -460 {lab=vctrl}
N 1860 -460 2000 -460 {lab=vctrl}
N 1860 -530 1860 -460 {lab=vctrl}
N 1860 -460 1860 -410 {lab=vctrl}
N 1860 -690 1860 -590 {lab=pa}
N 1860 -350 1860 -230 {lab=pn}
N 1820 -560 1800 -560 {lab=pre}
N 1800 -560 1800 -200 {lab=pre}
N 1800 -200 1820 -200 {lab=pre}
N 1800 -200 1800 -120 {lab=pre}
N 1760 -120 1800 -120 {lab=pre}
