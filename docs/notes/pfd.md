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
