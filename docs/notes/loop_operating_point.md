# The closed loop found no operating point

What failed: the whole analog loop (spice/ebsc_analog.spice in benches/loop.sp) and the loaded tank
(benches/loop_tank.sp) had no DC operating point in ngspice at tt: plain Newton, dynamic and true gmin
stepping, source stepping and the transient-op fallback all failed, usually after "The temperature
limiting function received NaN" and with "trouble with xbias.xq2". Starting from zero instead (uic)
failed at the first time point with the supplies applied as a step, and with a 30 mV .ic on the tank.

Cause: the circuit holds many bistable or nearly floating parts that each solve alone: the bias cell's
self-biased core (which also has a zero-current state), the level shifters in bias, cspd and outbuf,
the CML latches, the flip-flops, and the detector's pair emitters, which float while samp and rst are
low (the state at the operating point, with the reference low). From ngspice's default starting point
the Newton iterations wander into states where the HBT model's self-heating gives NaN. Which run fails
changes with small edits of any cell (seen while the detector was being changed).

Fix, in benches/loop.py: each deck is first run as the chip powers up: the supplies ramp from zero in
2 ns (pu = 1), the VCO is disabled, there is no reference, and the run lasts 800 ns so that the bias
cell has started (165 to 550 ns over corners, docs/notes/bias.md). That run uses gear (trap's ringing
stalled the time step at about 270 ns, when the bias core switches on) and keeps only its last
nanosecond. Its node voltages become .nodeset starting guesses for every later run of that deck, and
those runs use `.options noopiter` (straight to gmin stepping from the guesses), which converges with
the tank's 30 mV .ic kick in place. The power-up run costs about half a minute.

Not fixed: the cells themselves still have these DC ambiguities; a bench that instantiates the whole
loop without this power-up step may not converge. The detector's floating emitters (docs/notes/cspd.md)
are the one part that a cell change could remove; a first attempt worsened the detector's offset and
was not kept.

Still failing at the slow and fast corners: in the CI run of this first cut, the first tank run after the
power-up found no operating point at slow ("trouble with xbias.xq2") nor at fast ("trouble with
xout.xqr"), so the closed loop was not simulated at those corners and rows lock_corners,
lock_start_error (at slow and fast) and ref_spur (slow) have no value. The power-up state is a guess
for the operating point, not a solution of it; the cells' own DC ambiguities (bias core, level
shifters, the detector's floating emitters) are the cause to remove next.

A trial outside the bench (hand runs of the CI run's own tank decks, not kept): with selft = 0 on every
npn13G2 the fast corner's tank run found its operating point, the slow corner's still did not, again at
the bias core's xq2.
