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
