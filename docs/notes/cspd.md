# cspd: low gain and a late window with the first switch drive

**What failed.** In the first full detector run (benches/cspd.sp, tt, schematic, samp about 60 ps at
VDD/2 with a 1.0 V peak), the held output swung only +-15 mV with flat tops over +-15 ps: kpd about
1.1 mV/ps, zero crossing (offset) at about +28 ps.

**Cause.** The current flowed for only about 30 ps, starting late: (a) the local inverter making sampb for
the dump switch M5 (PMOS 3 um, NMOS 1.5 um) fell about 45 ps after samp rose, so the current moved to the
sampling pair only where samp crossed sampb; (b) the pair's emitter node em floats up to about 0.85 V
while the pair is off, is kicked further up through M4's gate-drain capacitance when samp rises, and
must slew back to about 0.35 V before the pair conducts; (c) the triangular samp barely turned M4 on.

**Fix (this cut).** A stronger sampb inverter (PMOS 4 um, NMOS 3 um), a stronger and slightly wider samp
(about 77 ps at VDD/2, 1.1 V peak, see docs/notes/pulsegen.md): +-47 mV, kpd 2.85 mV/ps, offset
+16.6 ps at tt. The offset is the part (b) above and is quoted untrimmed. Not done: a clamp that keeps
em near its conducting level while the pair is off without leaking charge onto the outputs.

# cspd: no operating point at the slow corner

**What failed.** benches/cspd.sp at the slow corner (ss, 105 C, VCC 2.375 V) stopped at the operating
point ("timestep too small", NaN on every node, first trouble reported at the bias diode Qd2); the cspd
alone, or the OTA alone with fixed inputs, solved.

**Cause.** With samp and rst low, out_p/out_n are high-impedance nodes (cascode collectors, off reset
switches, OTA gates): only leakage defines their DC level, and the Newton iteration wandered off.

**Fix.** Two weak always-on hv PMOS keepers (0.3/10 um, gate at VSS, about 0.6 Mohm) from vrst to each
output: the outputs now sit at vrst at the operating point; over the 2.5 ns hold they lose about 1 % of
the held difference. The same run showed the tail node at 0.12-0.14 V at slow (switch drop about
0.13 V); a 2 kohm rppd under vr (Rr) lifts the pair emitters by about 0.1 V.

# cspd: floating pair nodes in the hold state, and the tank deck's operating point

**What failed.** The tank deck that benches/loop.py runs before the closed loop (cspd with samp = rst = 0)
stopped at its transient operating point at tt ("temperature limiting function received NaN", gmin
stepping, source stepping and the transient op all failing), while the same deck with rst held high
solved. With samp low the sampling pair carries no current, so em, xp and xn are set only by junction
leakage (em about 0.9 V at tt): a cell node with no defined DC level.

**Cause.** Not mainly the cspd. Hand runs of that deck (tt, schematic, build/work) show that its plain
operating point (the `op` command) solves with this cell in the samp = rst = 0 state; that the step that
fails is the transient operating point under `.ic v(lp)=vcc+0.03 v(ln)=vcc-0.03`; that this step also
fails with the cspd removed (ib_cspd into a resistor), and passes with the cspd in but the outbuf removed;
and that without the `.ic` line the deck solves and its transient runs. The outcome flips with small
changes anywhere in the deck, so it is not a test of one cell.

**Tried and rejected.** Mlk, an lv NMOS 0.15/30 um with gate at VDD (about 2 Mohm) from em to ed, so that
the pair always conducts about 0.3 uA through the dump side (keepers supply it; outputs 80-100 mV below
vrst at DC, em at about 0.6 V). The cell alone then solved at tt, slow and fast with samp and rst at
0/0, 0/1 and 1/0, but the tank deck's `.ic` operating point failed at all three corners in both rst
states, and the detector bench moved: kpd 2.84 mV/ps, offset +22.0 ps at tt; kpd 1.20 mV/ps, offset
+39.9 ps at fast (signoff sim, cspd bench, schematic). The cell is kept as it was.

**Fix.** Open: the `.ic` line of the tank deck (kick the tank another way, or solve the operating point
without it); a cell-side clamp of em that does not move the window is still to be found.
