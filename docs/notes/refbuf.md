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
each, the spec's traps.md). The cell now divides with two ripple TSPC toggles and holds its DC state with two weak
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
