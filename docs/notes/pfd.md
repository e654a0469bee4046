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

## The gates still set much of Tdz
- Open: with the RC now about 0.1 ns, most of Tdz is gate asymmetry and the pulse that the and2 and the pump's
  input gates swallow, which moves with the MOS corner more than the kit's RC does. See the corner figures of
  benches/pfdcp.sp; a faster custom and2 and inverter pair would give the RC a larger share.
