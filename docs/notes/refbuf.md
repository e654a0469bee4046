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
