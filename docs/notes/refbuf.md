# refbuf: AC-coupled self-biased input settled too slowly

**What failed.** The first refbuf took ref_in through a 1 pF cmim onto an inv_1 biased at its switching
point by a 100 kohm rppd from its output (to accept a sine of any level). In the detector bench
(benches/cspd.sp, tt, schematic) ref_ck came out with a 1 ns high / 3 ns low duty cycle for the first
cycles, the reset phase rst overlapped the next samp, and the coupled input node swung 0.57 to 1.78 V.

**Cause.** The operating point puts the input node at the switching point while ref_in sits at 0 V, so the
low level of the coupled square sits on the threshold until the bias re-centres with the feedback time
constant (Rf / (1 + A) x Cin, about 17 ns), far longer than a short bench; and a 0..VDD square coupled onto
a node at VDD/2 drives the lv gates to 1.8 V, beyond VDD + 10 %.

**Fix.** The input is DC-coupled (inv_1 on ref_in): the contract drives ref_in 0..VDD, and a 0..VDD sine still
squares at about VDD/2. A sine of another level would need a settling-aware AC coupling, not attempted.

# refbuf: the /4 had no reset, so ref4 had no defined phase (and no unique DC state)

**What failed.** The first refbuf divided by 4 with two kit flip-flops (sg13g2_dfrbp_1) whose RESET_B was tied to
VDD. Reruns of the closed loop on the landed design found no DC operating point at the slow and fast corners, and
this bistable /4 was named as one of the causes; the phase of ref4 against the reference was arbitrary. Those
reruns were not repeated here.

**Cause.** Two toggles with no reset have four equally valid DC states; the operating point has to pick one, and
the helper sees ref4 in one of four phases. The kit flip-flops were also 68 of the cell's 80 MOS.

**Fix.** New port rst_n (VDD VSS ref_in rst_n ref_ck ref4): two static master-slave toggles of the project's own,
reset asynchronously (NOR2 in the master, NAND2 in the slave, so that in reset mo = 0 and q = 1 in either clock
phase and the release changes no node). ref4 = not q2 is low in reset and rises at the second rising edge of
ref_ck after rst_n rises. 50 MOS in all. After the fix (benches/refbuf.sp, signoff sim ... refbuf --corner
tt/slow/fast, 2026-12-19, schematic): op found with ref_in low and high, rst_n low and high, at all three corners;
ref4 period 16.0 ns; first ref4 edge at 13.09/13.32/12.93 ns for a release at 5.3 ns (the edge at 12.5 ns plus the
ref4 delay); rst_n to ref4 low 203/285/145 ps.

**A first try that failed.** With NAND2 gates in both latches (mo = 1 and q = 1 in reset) the release toggled
q at once when the clock was high: in reset the transparent slave held s = mo = 1 while its NAND held q = 1, so
q fell to not s as soon as rst_n rose. Seen in the same bench at tt: ref4 rose 0.19 ns after the release (at
5.49 ns) and the first ref4 period was 11.6 ns. The NOR2 master fixed it.

# refbuf: the 50-MOS /4 cost too much in the closed loop; TSPC toggles, and what failed on the way

**What failed.** The static master-slave /4 put 50 PSP MOS into every Newton iteration of the closed loop (7.9 us
each, the specification's known traps, section 'ngspice'). The cell now divides with two ripple TSPC toggles and holds its DC state with two weak
keepers, two leakers and a hold capacitor: 29 MOS (cells/refbuf.sch header). Alone with its loads, a 40 ns
transient at tt took 1.26-1.46 s instead of 2.80-2.83 s (ngspice rusage, same time points). The steps that failed,
each seen in scratch runs of the bench deck with q1, a1, b1, a2, b2 and ref4 saved (2026-12-19, schematic):

- **b1 keeper too strong.** With M1k at 0.15u/1u, b1 fell to 0.53 V while q1 was still falling at the first edge
  after the release; q1 went back to 1.2 V and FF1 never toggled (tt). M1k at 0.15u/3u and stronger stage-3 NMOS
  (1u) fixed it.
- **a2 pulled down through M2e.** With the a-gated NMOS above the clocked one in FF2, a2 fell from 1.16 to 0.5 V
  within 0.1 ns of q1 rising, before b2 had left 1.1 V, and ref4 never rose (tt). The gate-to-source coupling of
  M2e while y2 fell is the cause named from these waveforms (y2 was not saved). With M2e at the bottom
  (b2 - M2f - y2 - M2e - VSS) FF2 toggles.
- **The same order in FF1.** b1 fell from 1.24 to 0.78 V within 0.1 ns of ref_ck rising while a1 stayed at 0 V,
  so q1 stayed at 0.26-0.5 V while it should be low and ref4 sagged to 0.78 V in the 4 ns it is held (fast). A
  guess for the cause: b1 shares charge with y1, which an earlier evaluation left low (y1 was not saved). FF1 went
  back to the a-gated NMOS on top, and the hold capacitor Ch_b1 (4 fF) keeps b1 above 0.86 V; before it, b1 sat
  at 0.64-0.75 V after q1 fell, at every corner (gate-drain coupling of M1g and M1k's current: a guess).
- **Reset by a fight.** With only M1r pulling q1 up in reset, each rising ref_ck edge precharged b1 high and
  stage 3 fought M1r until M1k discharged b1 (0.6 ns at slow, q1 at 0.94 V); a release at 5.3 ns inside that
  time left q1 at 0.5 V and ref4 rose at 7.05 ns (slow). M1s now pulls a1 high in reset, so stage 2 discharges b1
  at once and no fight is left.
- **Floating DC states.** With a1-gated and ref4-gated PMOS keepers in place of the leakers, the operating point
  at ss 1.14 V -40 C, rst_n high, found q1 = 0.53 V with ref_in low (q1 low has no driver while ref_ck is low)
  and b2 = 0.52 V with ref4 at 1.12 V from other nodesets (b2 low has no driver while q1 is high). Always-on
  PMOS leakers (0.15u/10u) on q1 and b2 remove those states: from nine nodesets at tt, slow, fast, ss -40 C and
  ff 105 C every operating point is q1 = VDD, ref4 = 0.

**The bench.** benches/refbuf.sp still called pulsegen without its ib port ("Too few parameters for subcircuit
type pulsegen"); it now takes ib_pg from the real bias cell on its own VDD source, so idd_ua stays refbuf plus
pulsegen.

**Open.** benches/cspd.sp on the same tree with the 50-MOS and the 29-MOS cell (2026-12-19, schematic): detector
gain 2.44 and 2.37 mV/ps at tt, 2.60 and 2.28 mV/ps at fast (1.71 at slow with the new cell); offset 16.28 / 16.30
ps and 13.05 / 13.03 ps, hold share, window and samp width unchanged; ref_to_samp 2.4 ps (tt) and 1.8 ps (fast)
earlier with the new cell. A guess, not checked: the bench's gain is the slope between two phase points 7.8 ps
apart, so a shift of the sampling instant moves it along a curved response. The pulsegen bench gives 61.5 / 74.5
/ 47.3 ps of window with the new cell. The refbuf current in the cspd bench (rst_n high, running) rose from 0.262
to 0.280 mA with pulsegen; part of it is M1k against the precharge of b1 while ref_ck is low and q1 high (10.8 uA
at DC with ref_in low, tt).

# refbuf: the /4's state moved the sampling instants at half the reference rate

**What failed.** In the closed-loop runs the phase read at successive sampling instants moved in pairs
(docs/notes/loop_lock.md, "The phase read at the sampling instants alternates"). The refbuf bench with the
29-MOS cell, the /4 running, gives sampling pulses whose middles (mean of the VDD/2 rise and fall of samp)
sit at +-0.77 / 1.01 / 0.61 ps about a uniform 4 ns grid at tt / slow / fast, alternating from one
reference edge to the next: a disturbance at 125 MHz, half the reference rate, on the sampling instant.
ss 1.14 V -40 C and ff 1.26 V 105 C: +-0.83 / 0.67 ps.

**Cause (seen).** FF1's four clock gates (M1b, M1d, M1f, M1h) sat on ref_ck, and their load depends on
FF1's state, which toggles at every reference edge. Saved in a scratch run of the bench circuit (tt, 29-MOS
cell, 16 edges from 12.5 ns, 5 ps step): the rising ref_ck edges alternate by +-0.24 ps in step with q1
(q1 at 0.05 V before the edges that come late, 1.29 V before the early ones), while node b, which drives
ref_ck's inverter, alternates by +-0.002 ps only. So the alternation is made at ref_ck's own load, not
upstream, and the pulse generator, timed from ref_ck, passes it on (+-0.77 ps at its output against
+-0.24 ps at ref_ck's VDD/2 crossing; a guess for the larger figure: the load changes ref_ck's slope as
well, which moves the switching of the pulse generator's first inverter further).

**Fix.** The /4 has its own clock: inverter Mi3 (n 1u, p 2u) on node b drives ckd, which takes the four
clock gates from ref_ck, with 2 fF of wire estimate (Cw_ckd); 31 MOS (cells/refbuf.sch header). ckd = not b
is in phase with ref_ck (12-14 ps later at tt), so the /4 still toggles on the rising reference edge and
ref4 keeps its phase: the first ref4 edge after a release at 5.3 ns is still the one after the reference
edge at 12.5 ns. In the same scratch run with the new cell, ckd alternates by +-1.0 ps (the state-dependent
load is now there), ref_ck by +-0.02 ps and b by +-0.001 ps.

**Figures after the fix** (`PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/ebsampleclock.toml refbuf
--corner C --out build/signoff/refbuf-C`, C = tt, slow, fast, 2026-12-19, schematic; the bench's running-/4
run and benches/refbuf_post.py, which fits the 16 middles to a line plus every pattern of four reference
cycles):

| figure | tt | slow | fast | 29-MOS cell (tt / slow / fast) |
|---|---|---|---|---|
| samp_alt_ps (middles, half the reference rate, +-) | 0.047 | 0.012 | 0.036 | 0.77 / 1.01 / 0.61 |
| samp_alt4_ps (quarter rate) | 0.0005 | 0.003 | 0.0004 | 0.002 / 0.026 / 0.001 |
| samp_dev_ps (largest deviation from the grid) | 0.048 | 0.015 | 0.037 | 0.77 / 1.04 / 0.61 |
| refck_alt_ps (ref_ck rising edges, +-) | 0.021 | 0.030 | 0.018 | 0.24 / 0.31 / 0.20 |
| delay_ps (ref_in to ref_ck) | 115.4 | 156.3 | 90.2 | 107.1 / 143.8 / 84.1 |
| ref4_delay_ps (ref_in to ref4) | 418.2 | 582.9 | 312.1 | 387.3 / 539.6 / 289.3 |
| rst_delay_ps | 163.4 | 228.1 | 119.7 | 163.4 / 228.0 / 119.7 |
| idd_ua (refbuf + pulsegen) | 202.3 | 188.3 | 218.5 | 199.0 / 185.1 / 214.3 |

The 29-MOS column is the same deck and post script run on the cell of the tree before the fix (its netlist
in a scratch copy). Hand runs of the bench deck at ss 1.14 V -40 C and ff 1.26 V 105 C: samp_alt_ps 0.051
and 0.050. The figure's numerical scatter is about 0.01-0.03 ps (steps of 10, 5, 2 and 1 ps, and a tighter
reltol, at tt: benches/refbuf.sp header). The ref4 delay grew by 31 / 43 / 23 ps (the slower ref_ck, from
Mi3's gate on b, and ckd's own stage); the loop bench aligns ref4 with div from its own timing run, and
the pfd's dead zone is 125 ps or more, so the bench needs no change for it.

Other benches at tt with the new cell (`signoff sim ... BENCH --corner tt`, 2026-12-19, schematic; the
29-MOS cell in a scratch copy of the same deck beside it): pulsegen width_ps 61.34 (61.34), hold_share
0.826 (0.826), ref_to_samp_ps 1008.0 (1001.6); cspd kpd_mv_per_ps 2.368 (2.352), offset_ps 16.34 (16.26),
ref_to_samp_ps 1008.2 (1000.4). The pfdcp bench has no refbuf (its ref4 comes from a driver of its own).
The model bench at tt, slow and fast (`signoff sim -j 1 ... model --corner C`): every row met as before
except relock, already pending, at slow and fast (4.06 / 4.13 us at slow ratio 31 / 32, 4.22 / 3.97 us at
fast; 3.71-3.95 us at tt; before: 4.53 / 4.14, 4.18 / 3.79, 3.71-3.87 us); jitter estimate 0.130 / 0.162 /
0.129 ps worst (before 0.136 / 0.166 / 0.132 ps).

**What failed on the way: the model bench's reference-noise op at fast.** With the new cell,
benches/model_refnoise.sp (ref_in held at the switching point of ref_ck, rst_n high) found no operating
point at fast: gmin stepping, source stepping and the transient op failed, ngspice naming a bias-cell HBT
(xbias.xq2); the same deck with the 29-MOS cell needed gmin stepping and passed. The op is found with the
new cell at ref_in 0.64 and 0.66 V (either side of the 0.655 V found) and with the /4 in reset. A guess at
the cause: at the switching point ckd too sits near mid level, so the three inverting stages of FF1 are all
partly on. At slow the same running deck did give an op, but its ref noise read 0.007 ps against 0.064 ps
in reset (model jitter_ref_ps at ratio 31), so that op is not trusted either. Fix: the deck holds the /4 in
reset (rst_n low through 1 kohm); the /4's state does not bear on ref_ck's noise there: with the 29-MOS cell
at fast, ref_ck's noise over its slope (125 MHz to 100 GHz) read 0.2020 ps running and 0.2037 ps in reset;
the new cell reads 0.1648 ps in reset (scratch runs of the deck, 2026-12-19).

**Not run with the new cell:** the closed-loop `loop` and `agreement` benches. A copy of this fix (the same
inverter and wire load) locked the closed loop at tt, ratio 32, to 3.13 ppm (docs/notes/loop_lock.md);
the cell in the tree has not been through the closed loop.
