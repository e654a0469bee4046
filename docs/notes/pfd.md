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
