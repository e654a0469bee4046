# benches/pfdcp.sp: bench failures

## A loop of .meas took 11 minutes, and its threshold was not found
- Failed: 666 `meas` calls in a .control loop over a 180k-point transient took 11 minutes; the dead-zone
  search then found no edge.
- Cause: each `meas` scans the whole plot; and vectors made with `let` in the dc plot are not visible after
  `tran` makes a new current plot, so the threshold compared against nothing.
- Fix: `linearize` onto a 10 ps grid, running integrals from `avg()`, direct indexing; scalars that cross
  plots go through `set` variables.

## Timestep too small at 43 ns
- Failed: `signoff sim ... pfdcp --corner tt` stopped with "Timestep too small ... trouble with node
  vmo#branch"; a second transient after `alterparam`/`reset` aborted at the same time.
- Cause (likely): the static pump instances' outputs and their 2.1 fF wire cap_cmim (55 mohm series) sat
  directly on an ideal source, a very stiff loop under trap integration.
- Fix: 100 ohm between each static output and the swept source; the slip test became a second pfd and cp in
  the same transient (no reset).

## Timestep too small at a clock breakpoint, late in the sweep
- Failed: with the 100 ohm fix, the hand runs at tt and slow (schematic) stopped at 1.38 us and 1.644 us,
  exactly on ref4 breakpoints, "trouble with node vdds#branch", and the deck went on to print figures from
  the part that had run (zero charge past +0.57 ns).
- Fix: 1 ohm of source resistance in each supply, tmax back to 10 ps, and the deck now quits with an error
  when the transient ends before its stop time, so a stalled run can no longer print figures.

## The bench took 60 minutes
- Failed: the landed bench needed about 60 minutes at tt: kit flip-flops and gates as transistors in the pfd, four
  static pump instances simulated through the whole transient, a 10 ps step limit.
- Fix: own flip-flops and gates (pfd 100 MOS, cp 55 MOS); the static figures (preset, leakage) come from op and dc
  analyses of the same instances through a test resistor that is 1 ohm in the dc sweeps and 1 Tohm in the
  transient; the offsets come from a table (fine steps only where the edges lie) written into the div source by
  `alter @vdiv[pwl]`; 50 ps step limit. Run time: see the bench header.

## The charge window cut the one-shot
- Failed: with a window of 5 ns before to 11 ns after each ref4 edge, and later 4 ns before to 12 ns after, the
  charge per cycle depended on the cycle before (docs/notes/cp.md), and at slow a cycle inside the dead zone that
  followed a pumping one showed +23.7 fC (2026-12-19, slow).
- Cause: the one-shot lasts 8.4 to 10.4 ns and starts up to about 1.3 ns after the ref4 edge at slow (the pfd's
  delay to up grows with the RC), so its tail crossed into the next cycle's window (seen in the cycle list: the
  extra charge had the sign of the cycle before).
- Fix: window 3 ns before to 13 ns after the edge; the earliest pulse (dn at -3 ns) starts after the window opens.

## A window outside the run would have read as a charge of zero
- Failed (found on reading the deck, not in a run): the charge, dz and supply windows are read by index on the
  linearized 10 ps grid, and ngspice takes an index past a vector's end as its last point with only a warning
  ("upper limit ... should be ..."; seen in a small deck, ngspice 45), so a window beyond the transient's end
  would have read a charge of zero and no error, the same silence as `meas ... integ` over a window outside a run
  (the specification's known traps, section 'ngspice').
- Fix: the deck checks that the grid starts at 0 with a 10 ps step and that every window's first and last
  index lie inside the run, and quits with an error otherwise. Checked both ways on the deck that
  `signoff sim signoff/ebsampleclock.toml pfdcp --corner tt -j 1 --out build/sim-pfdcp-tt` wrote (2026-12-20,
  schematic): as written it runs to its end (dead zone +165 / -175 ps, as in cells/pfd.sch's header; q_up
  919.6 fC and q_dn 928.5 fC, inside the bench header's 831-990 fC; pump_gaps 0); with its transient cut to end 5 ns after the last ref4 edge, by hand,
  it stops with "the charge window of cycle 75 (points 121700 to 123300) lies outside the run (0 to 122500)"
  and exit status 1.
