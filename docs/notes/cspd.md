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
