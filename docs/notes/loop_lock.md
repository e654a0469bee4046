# The first closed loop did not lock at tt

What failed: the first whole-loop transistor run at tt (CI run of 2026-12-19, `signoff run
signoff/ebsampleclock.toml`, schematic) ended 405 ppm high at ratio 32 (f_out 8.00324 GHz) and 209 ppm
off at ratio 31, with the phase still moving 26 ps (16 ps) over the last 16 reference cycles. vctrl ended
at 0.662 V against a preset of 0.648 V, and dz was low at the end: the pfd reported phase errors outside
its dead zone, so the helper pump was pushing vctrl while the sampling loop tried to hold its lock point.
The start error read 17.4 ps (row lock_start_error asks for 20 ps), measured against the end phase of
this unlocked run.

Cause (not yet confirmed): benches/loop.py aligns a ref4 edge with a div edge at the pfd from a holdover
timing run, but the pfd's dead zone (+354/-309 ps at tt) sits around its own balance point, which
includes the refbuf and divider output delays into the pfd's flip-flops; and the holdover run's VCO is
79 ppm off, which moves div by about 1.3 ps per 16 ns cycle only, so the alignment itself should hold.
To check next: the pfd's up/dn and dz in the closed-loop run (save them), the dead zone's centre
against the ref4-div skew, and whether the helper pulls at the first cycles after cp_en rises.

Fix: open. The loop filter, the detector and the oscillator locked as expected in the behavioural loop
(benches/behavioural/run.sh, helper not modelled); the next run keeps cp_en low to separate the
sampling loop from the helper, then brings the helper back with the dead zone checked.

Since that run the closed-loop run is 240 ns long, not 320 ns: the whole CI run took about 104 minutes
against its limit of 120, and the loop does not settle in either length until the helper's pull is
fixed. The figures above are from the 320 ns run; lengthen the run again with the fix.
