# pfd: design failures

## Dead zone twice the target (standard-cell delay chain)
- Failed: the first filter was up = and2(ux, ud) with ud = ux through inv_1, rppd (l 18 um) with cap_cmim and
  inv_1, and ux = and2(pu, pdb). Design bench at tt (schematic): the first up pulse appeared only at about
  +0.5 ns of offset, and the pump's charge passed 2 % of Icp x 1 ns at about 0.6 ns (target 0.3 ns).
- Cause: the stdcell gates at 1.2 V are slow (and2_1 about 0.1 to 0.13 ns, an inv_1 after the RC node about
  80 ps), so the gate delays added about 0.25 ns to the 0.22 ns of RC; and2(pu, pdb) also lost 50 ps because
  Q_N of the kit flip-flop is faster than Q.
- Fix: a reference path of two inv_1 so that the delayed and the undelayed path carry the same gates; ux as
  nor2(pub, pd) (the Q_N lead now widens ux, and the reset's end gives no glitch, since Q_N rises before Q falls);
  the pump's dumps moved to mid-range (docs/notes/cp.md); rppd shortened from 18 um to 7 um.

## Tdz too wide at the slow corner (open)
- Failed: benches/pfdcp.sp (schematic) gives tdz_pos/tdz_neg of 354/309 ps at tt 27 C (signoff sim, 40 ps
  sweep), 481/463 ps at slow 105 C (hand run, same deck) and 274/231 ps at fast -40 C (hand run, the earlier
  20 ps sweep of the same deck). The slow corner is outside the 220 to 450 ps window.
- Cause: with the RC now about 0.1 ns, most of Tdz is gate asymmetry and the pulse that the and2 and the
  pump's input gates swallow, which moves with the MOS corner (about x1.4 slow, x0.75 fast) far more than the
  kit's RC does. The spread (about 250 ps) is wider than the window (230 ps), so no value of Ru fits both ends.
- Next: faster custom gates for the filter's and2 and the pump's switch drive, so that the RC carries most of
  Tdz; or a longer RC with less gate delay. Not done yet.

## The helper lost to the detector outside its dead zone (false lock)
- Failed: on the landed design, benches/pfdcp.sp at tt (schematic, waveforms saved) gave +35 / -40 fC per ref4 cycle
  at +-1.0 ns, while the detector (cspd into the OTA) gives about 2.8 fC per ps and up to about 55 fC per ref4 cycle.
  Every detector lock point out to about +-1.4 ns was a stable state in which the helper pumped every cycle and dz
  never rose. The dead zone was 640 ps wide at tt (944 ps slow, 505 ps fast): a neighbouring-harmonic loop slipping
  0.5 ns per ref4 cycle stayed inside it for 2 cycles.
- Cause: a linear pump (charge proportional to the pulse beyond the dead zone) is weak just outside the zone, exactly
  where the detector is strongest; the zone's width came from gate delays (kit cells), which move with the MOS corner.
- Fix: each surviving pulse fires a one-shot in the cp (a fixed charge of about 265 fC, docs/notes/cp.md); the dead
  zone is an RC of kit devices against a reference path of the same gates, in own static flip-flops and gates (100 MOS).
  Figures after it: cells/pfd.sch header (benches/pfdcp.sp at tt, slow, fast).

## Dead zone halved when the precharge waited for the reset
- Failed: with Ru l = 16.5 um the half-width was +215 / -225 ps at tt (benches/pfdcp.sp, scratch copy of the
  schematic, 50 ps step limit); after adding MPRu/MPRd (no precharge of cu during the reset) and shortening Ru to
  13 um it fell to +105 / -115 ps, far more than the RC alone explains (expected about -50 ps).
- Cause (guess, not yet seen in a saved waveform): before the change a surviving pulse near the edge was a runt
  that the pump's one-shot and the hit latch missed, which widened the apparent zone; with the reset holding cu low
  every pulse that trips the filter is full (the charge per cycle became binary: 0 or 269 fC, cycle list of the run).
- Fix: Ru l = 21.5 um (13 um: 110 ps, 20 um: 160 ps, 24 um: 200 ps at tt); later 33 um, once a gate delay was
  subtracted (the delayed q in ux and dx, cells/pfd.sch item 3) to narrow the spread over the corners.

## Hit latch and pump disagreed near the edge
- Failed: at +-210 ps (tt, Ru 16.5 um) dz = 0 although the pump gave no charge; at -220 ps the pump gave 41 fC,
  a partial charge (same run).
- Cause: the up/dn pulse near the edge was a runt a few tens of ps wide; the latches' set thresholds differ.
- Fix: the regeneration MNFu/MNFd and the precharge held off during the reset (MPRu/MPRd) make every surviving
  pulse at least as long as the reset; the hit latch's set inputs are twice as wide as the one-shot's, so that where
  they still disagree, dz = 0 (conservative for the logic's lock count).

## Hit latch less sensitive than the pump at slow, then too sensitive
- Failed: with the one-shot's set inputs at 0.8 um the pump fired at +185 / -205 ps at slow while dz stayed 1 out to
  +205 / -215 ps (3 cycles that pumped with dz = 1); with the hit latch's set inputs at 1.2 um, dz fell already at
  +-80 ps at slow (tdz_flag 75 ps) on the partial pulses of cycles inside the zone (benches/pfdcp.sp, 2026-12-19).
- Cause: near the edge the surviving pulse is a runt (from the trip to the end of the reset) and each latch has its
  own threshold; at 105 C the 1.2 um NMOS also answered the small bumps of up inside the zone.
- Fix: one-shot set inputs 0.3 um, hit latch set inputs 0.6 um: the flag's edge lies inside the pump's edge at every
  corner (dz_pump_flagged_inside = 0), so the logic never counts a pumping cycle as inside the dead zone. Open: the
  band between the two edges (a cycle with dz = 0 and no charge) is 10 to 30 ps wide.

## dz stayed 0 in the cycle after a pumping one (tt only)
- Failed: benches/pfdcp.sp at tt (schematic, signoff sim, 2026-12-19): in the neighbouring-harmonic slips the
  aligned cycle that followed a pumping cycle (k 60 and 69, no charge) read dz = 0, so dz_run_slip = 0; slow and fast
  read dz = 1 there. The fine sweep, whose inside cycles follow inside cycles, was right at all corners.
- Cause (guess: the nodes hb, h and clr were not saved in that run): the clear pulse after the falling edge of div,
  three inverter delays (the middle one 0.5 um long), was too short at tt to clear the hit latch, whose hb rises
  through three PMOS in series; the latch then kept the previous cycle's hit.
- Fix: the middle inverter of the clear delay 1.5 um long and the clear's NMOS in the nor2 0.6 um. Figures after it:
  the pfd header (dz_run_slip at tt, slow, fast).

## A cheaper pfd (62 MOS): dead-zone spread over the corners too wide at first
- Failed: benches/pfdcp.sp (scratch copies of the 62-MOS schematic, 2026-12-19) with q = inv(qb) at L 0.3 um, Ru l 44 um,
  Cu 3.4 um: half-width +145/-125 ps at fast, +195/-175 at tt, +255/-235 at slow; with q at L 0.4 um and Ru 50 um:
  +175/-145, +215/-195, +265/-255. The spread (0.74-0.81 of tt at fast, 1.23-1.38 at slow) is wider than 130-230 ps allows
  about any centre.
- Cause (saved nodes of the +1 ns and edge cycles at tt and slow, Ru 50 um): the charging time from qbu falling to au = 0.6 V
  grew x1.37 at slow (570 to 780 ps), more than the RC (x1.22 for rppd and cap_cmim at wcs): the trip is near a fixed voltage
  while the supply is 1.14 V. The window's extension (qd rising after qbd falling) grew x1.48 (270 to 400 ps), so subtracting
  it narrows the spread only a little. With the filter's PMOS stack at 1 um the charging resistance was mostly MOS (+4 um of
  Ru: +10 ps; twice the Cu: +120 ps); at 4 um Ru sets it.
- Fix so far: q at L 0.6 um with the reset's PMOS at L 0.8 um (a slow q alone made the reset close the window first and the
  hit latch miss the pulses: 12 pumping cycles read dz = 1 at tt), Ru 66 um, and balance caps on xu and qbd: +-125 / 165-175 /
  225-235 ps at fast / tt / slow (cells/pfd.sch header). Open: 125 ps at fast and 235 ps at slow are 5 ps outside the window.
  Next: a window with sharp edges in front of the charge path (the nor2 of the 100-MOS version kept 0.82 / 1.11 of tt) or a
  trip level that follows VDD; not tried.

## Runts when the reset started from the fast qb
- Failed: with rst = nor2(qbu, qbd) at minimum length, a dn pulse at -150 ps (tt, scratch copy) rose to 0.89 V for 0.2 ns and
  the pump's trigger emptied its timer only to 0.68 V (no charge; saved nodes dn, gd, vcd).
- Cause: the window closes at the slow q, the reset starts at the fast qb; near the edge the reset cleared the filter's node
  before it had regenerated.
- Fix: the nor's PMOS at L 0.4 um, later 0.8 um: rst rises after the windows have closed.

## dz changed at the div edge
- Failed: first cut of the dz latch with a transmission gate MPT (div) and one NMOS on xd: 48 cycles whose dz differed 1 ns
  before and after the div rising edge (tt, scratch copy).
- Cause: the hit latch clears while both flip-flops are set, which is before rst has pulled xd low; the gate was still open.
- Fix: the NMOS path gated by xd and qbd in series (closed from div rising).

## The 100-MOS filters with the new dz latches: flag less sensitive than the pump
- Failed: the 100-MOS flip-flops and filters with the 16-MOS dz part and the 55-MOS cp (scratch copies, 2026-12-19): 4 (fast),
  6 (tt) and 10 (slow) pumping cycles read dz = 1 (flag edge 10-50 ps outside the charge's); set inputs 4 um and clear 0.6 um
  fixed slow (225 ps both) but moved the charge's edge 30 ps out and left dz = 0 after a pumping cycle (dz_run_slip 0).
- Cause (guess, nodes not saved): near the edge the surviving pulse of those filters overlaps rst only briefly.
- Not used: the 62-MOS version's own filters give pulses that outlast the reset.

## Plain op of the 62-MOS pfd at fast with both clocks high (open)
- Failed: a plain op of the pfd alone with ref4 = div = 1 at fast (scratch deck of the schematic, 2026-12-19) settled with
  qbu = qbd = 0.72 V, xu = xd = 0.61 V, rst 0.007 V, au = ad = 0.62 V and up = dn = 1.23 V; the other 11 states and corners
  settled on the intended states. Widening MNCu/MNCd to 2 um with MPHu/MPHd at 0.6 um did not move that op and made the
  pulses near the edge runts (180-190 fC at fast), so it was not kept.
- Cause (guess): the op lands on the metastable point of the x-qb latch that the weak stack MNX2-MNX3 closes while the clock
  is high; not checked with a .nodeset or a transient from that state.
