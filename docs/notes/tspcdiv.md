# tspcdiv: design notes

## DC operating point not found (first cut, all TSPC)
- What failed: in the chain bench (two cmldiv2 and tspcdiv) ngspice's operating point failed at the typical
  corner ("Transient op failed, timestep too small", after gmin and source stepping), with "The temperature
  limiting function received NaN" from the HBTs' self-heating network. tspcdiv alone needed source stepping at
  every corner and failed it at slow, -40 C.
- Cause: the first cut used five TSPC flip-flops (prescaler and ripple counter) behind a self-biased input
  stage. At DC the clock rested at mid-rail, so every flip-flop was half on, with its odd-inversion loop
  (d = q) at high gain and dynamic nodes that only junction leakage defines. Newton did not converge directly,
  and the stepping that followed also moved the HBT blocks of the same deck into the NaN.
- Fix: (1) the second inverter of the input stage has a strong PMOS (1u/4u), so that with no input the clock
  rests low (precharge phase); (2) weak keepers (0.15u/0.5u) on the prescaler outputs q1, q2; (3) the /8 ripple
  counter (at most 500 MHz) uses static transmission-gate flip-flops, whose nodes are all driven at DC. tspcdiv
  alone then converges directly at tt, slow and fast at -40, 27 and 105 C, and the whole chain bench finds its
  operating point at all nine (at tt -40 C through gmin stepping, which succeeds).

## No clock at 2.2 GHz at the slow corner (second cut)
- What failed: with the first fix (second inverter of the input stage skewed by a 1u/4u ratio), the chain bench
  at the slow corner (ss, 1.14 V, 105 C; signoff sim divider --corner slow) gave no div edge at 8.8 GHz (2.2 GHz
  into tspcdiv): ck stayed low. A hand run showed the first inverter's output swinging only 0.40-0.79 V, and the
  skewed stage's output 0.64-1.14 V, never crossing the next threshold.
- Cause: one self-biased inverter (1u/2u) loaded by a large skewed inverter has a gain of only about 1.4 at
  2.2 GHz at the slow corner, less than the threshold offset that the skew introduced.
- Fix: a larger first stage (1.5u/3u), a second self-biased stage (1u/2u with 60 kohm feedback), and the skew moved
  one stage later and made milder (1u/1u, about 0.1 V), where the swing is several times the offset; two more
  inverters square the edge. Hand run at slow, 105 C, 8.8 GHz: ck toggles at fin/4 rail to rail; at fast, -40 C,
  7.0 GHz likewise. The chain's operating point is found at all nine corner/temperature points.

## No clock at the slow corner at -40 C (fixed by a preamplifier, see below)
- What failed: signoff sim signoff/ebsampleclock.toml divider --corner slow --at temp=-40 (ss, 1.14 V, -40 C,
  schematic): no div edge at 8.0 GHz; the run's figures are empty. A hand run at 8.0 and 8.8 GHz shows the input
  stage's second self-biased inverter swinging only about 0.6 V p-p (0.27-0.89 V) and ck not toggling.
  The same design divides at tt (27 C), slow (105 C) and fast (-40 C).
- Cause: at ss and -40 C the MOS thresholds rise, so at 1.14 V the self-biased inverters sit near threshold with
  little overdrive; their gain at 2 GHz is too small for the 0.3 V CML swing to overcome the deliberate 0.1 V
  offset of the skewed stage. Milder skew, a larger feedback resistor and a third self-biased stage were tried in
  hand runs and did not restore the clock (the third stage also lost the operating point at slow, 105 C).
- Fix (not done yet): a current-biased preamplifier whose gain does not collapse at cold ss, e.g. an NMOS
  differential pair on a mirror of ib (the 50 uA now tied off) with rppd loads, ahead of the inverters; or a
  larger CML swing at the tspcdiv input.

## Current-biased preamplifier in place of the self-biased inverters (fix of the above)
- What failed: see the previous section; the landed self-biased inverters took about 400 ps at ss 1.14 V -40 C
  and gave no clock (runs on the landed design, reported with the repair; not repeated here).
- Cause: as above (both MOS thresholds rise at cold ss; a self-biased CMOS inverter at 1.14 V sits near both).
- Fix: a pseudo-differential NMOS pair (4u on in_p, 4.6u on in_n, sources at VSS) whose gates are biased at
  the ib mirror diode (1u/0.13u, 50 uA) through 20 kohm rppd, AC-coupled from the CML through the same 96 fF,
  with a PMOS mirror load: one output pa that swings rail to rail and needs one PMOS Vgs plus one NMOS Vds of
  supply. The wider in_n device makes pa, and so ck, rest low at DC. Then two inverters to ck. 9 MOS where the
  landed input stage had 17; the two ripple flip-flops after the first take their clock pairs from the
  previous stage (o3 with f3_s1, o4 with f4_s1) instead of their own inverters (8 MOS fewer): 113 MOS in all
  (129 before).
- Figures after the fix: benches/divider.sp (two real cmldiv2 ahead), 2026-12-19, schematic; see the table in
  the cell's header. A hand run of the same chain at ss 1.14 V -40 C, 8.0 GHz showed pa swinging 0.01-1.07 V
  and ck rail to rail.

## A glitch on q2 at the slow corner (seen, harmless so far)
- What was seen: the first divider-bench run of the repaired cell at slow (ss 1.14 V 105 C, 8.0 GHz) traced a
  div edge 0.5 ns later than the same bench at 7.75 GHz. A hand run of the chain (same corner, waveforms of ck,
  q2, ckc, o3-o5, div saved) showed q2 dipping from 1.14 V to 0.50 V for about 45 ps, 48 ps after a ck rising
  edge at which it stays high; the bench's trace, which searched the first q2 fall in its window, took that dip.
- Cause: guess: the TSPC output stage's NMOS stack (ck and y) conducts for a moment at the ck edge before the
  precharged y falls; not confirmed from the internal nodes.
- Effect: ckc (not q2) clocks the counter; it moved by less than 0.2 V and every ratio is right at all five
  conditions. The bench now traces the div edge through ckc. Not checked whether the landed cell had it.

## Miscount at 2.2 GHz at the slow corner (fixed by the dynamic counter and one-inverter input, below)
- What failed: signoff sim signoff/ebsampleclock.toml divider --corner slow (ss 1.14 V 105 C, 2026-12-19,
  schematic): ratio_8g8_s0 = 191.8 at 8.8 GHz (2.2 GHz into tspcdiv; must be 128). 8.0 and 7.75 GHz are right
  at every corner and at ss -40 C and ff 105 C.
- Cause: a hand run of the chain at that corner and frequency (ck, pa, q1, q2, ckc, div saved): ck on time
  (454 ps periods) but reaching only 1.12 V, pa only 0.94 V; q1 and q2 toggled irregularly and q2 never passed
  0.79 V. The TSPC stages did not settle inside the short ck high time with the weak clock.
- Tried (hand runs, same corner and frequency): flip-flops doubled (ck then reached 0.90 V: worse); also the
  NAND gates doubled and the two inverters 1.5x (ck 1.07 V, count still wrong); also the preamplifier 1.5x and
  the inverters 2x (ck 0.97 V, pa 0.89 V: the larger inverter loads pa). A third inverter (n 4u p 8u, taper of 2,
  the preamplifier's polarity swapped to keep ck in phase with in_p) divided right (ck -0.05-1.20 V, q1 and q2
  at 4 ck periods, div period 128 input periods) but the cell alone, and the chain, lost the DC operating point
  at ss 1.14 V -40 C (gmin and source stepping failed, NaN reported at the ib pin); with Mib 2u/0.26u or 4u/0.52u
  it converged but pa sat at 0.59-0.66 V at DC. Cause of the lost operating point: not found (guess: the Newton
  path from the zero initial guess through the high-gain preamplifier).
- Status then: the cell kept two inverters; the range end at 2.2 GHz holds at tt, fast, ss -40 C and ff 105 C
  (benches/divider.sp, ratio_8g8_s0 = 128.00 at each, 2026-12-19) but not at slow (191.8). Next: a faster prescaler clock path that keeps the operating point
  (for example a larger second inverter with a smaller TSPC clock load), or a VCO range that stays below
  about 8.5 GHz at the slow corner.

## Dynamic TSPC counter, mode logic in the prescaler, one-inverter input stage (64 MOS, 113 before)
- Why: the closed-loop bench costs 30-40 ms per time step on a loaded core (signoff/ebsampleclock.toml,
  runs of its deck at tt, 2026-12-19), PSP MOS cost 7.9 us per device per Newton iteration (the specification's known traps, section 'ngspice'), and
  the 113-MOS cell was the largest of the CMOS blocks that make most of that cost.
- What changed (cells/tspcdiv.sch header): the /8 ripple counter is three 9-MOS TSPC toggles (d = q) in
  place of three 22-MOS static master-slave flip-flops; the mode gate (NAND3, NOR2, inverter) and the two
  NAND2 of the prescaler are gone: MC = sel31 and x4 and x5 (counter state 000, from the toggles' own
  first-stage nodes, x = not (clock or q)) sits with not-Q1 in the first stage of the second prescaler
  flip-flop; div is the last toggle's output stage; five weak long MOS (0.15u/40u) replace the eight
  keeper MOS and define every TSPC output at DC; the input stage has one inverter instead of two.
- Cost (the divider bench's circuit, tt, 8.0 GHz, sel31 = 0, tran 2.2p 4n, 1826 time points, ngspice
  rusage, fastest of eight runs each, 2026-12-19, machine load 9-20 on 8 cores): trantime 3.68 s with the
  113-MOS cell, 2.53 s with the 64-MOS cell, 0.66 s with no tspcdiv; the cell's share of a time step
  1.65 ms before, 1.02 ms now, the deck's 2.02 and 1.39 ms (iterations 5982, 5997, 5899). Timings spread
  by up to 1.6x between runs on the shared machine. Not measured on the closed-loop deck.
- Figures: see the cell's header (benches/divider.sp at tt, slow, fast, ss -40 C, ff 105 C;
  benches/tspcdiv_op.sp at those and tt -40 C, tt 105 C; signoff sim, 2026-12-19, schematic).

## First dynamic cut: miscount at 2.2 GHz at slow (fixed)
- What failed: hand run of the divider bench's circuit (two cmldiv2 ahead), slow (ss 1.14 V 105 C),
  8.8 GHz, sel31 = 0, 32 ns, with the dynamic counter behind the landed input stage (15 % offset, two
  inverters n 1u p 2u and n 2u p 4u): q1 toggled irregularly, one div edge in 32 ns.
- Saved nodes (ck, pa, f1_x, f1_y, q1, f2_x, f2_y, q2): ck above 0.57 V for 28 % of its period, peak
  1.0 V; pa above 0.57 V for 41 %; in one cycle f1_y fell only to 0.25 V, and q2 rose to 0.72 V and was
  left there by charge when ck fell.
- Cause: the high phase of ck, in which the TSPC second and output stages evaluate, is too short at
  2.2 GHz at slow: the preamplifier's offset (pa low for longer) and the two inverters' thresholds and
  delays narrow it.
- Tried (same run): first inverter n 1.5u p 1.5u (lower threshold): 128; offset 4.3u instead of 4.6u: 128;
  both: 128.
- Fix: one inverter (p 4u n 2u) straight from pa, the pair's sides swapped so that pa rests high
  (Mop 3.4u on in_p, Mdn 4.6u on in_n). A first try with Mop 4u (13 % offset) left pa at only
  0.42-0.71 V at DC and ck at 1.13 V at slow (tspcdiv_op deck by hand): too little offset for the rest
  state; 3.4u (26 %) gives pa 0.64-0.90 V and ck under 42 mV. Same run after the fix: ck above 0.57 V
  for 54 % of its period, -0.03 to 1.20 V; ratio 128.003. All twenty ratio points (four frequencies, five
  conditions) right by hand and in benches/divider.sp.

## DC operating point lost at ss 1.14 V -40 C with q2 floating (fixed)
- What failed: the tspcdiv_op deck by hand at ss 1.14 V -40 C with the first dynamic cut (weak definers
  on q1, o3, o4, o5 only): direct Newton, gmin stepping, source stepping and the transient op all failed;
  every node voltage was NaN at the end. tt, slow, fast and ff 105 C found it, with q2 at 0.81-1.19 V
  (no DC path but leakage). Replacing the two rppd with plain resistors did not help. Cut-down copies at
  ss -40 C passed or failed with no pattern: the input stage alone and the cell up to the last toggle
  passed; with the output inverter it failed; with the definers added it passed; with the wire caps added
  it failed again.
- Cause: guess, not seen in node voltages (all NaN): q2's only DC conductance is the off current of its
  output stage (about 1e-14 A at ss -40 C), so Newton's matrix is nearly singular at that node.
- Fix: a fifth definer on q2 (NMOS 0.15u/40u to VSS, gate at ib). The operating point is then found at
  tt, slow, fast, ss -40 C, ff 105 C, tt -40 C and tt 105 C, both sel31, in the same state (q2 under
  21 mV), and the pending row tspc_8g8_slow is removed (ratio_8g8_s0 = 128.003 at slow).

## Slow div edge of the first 64-MOS cut (fixed)
- What failed: hand run of the divider bench's circuit with the real pfd on div (ref4 from a 62.5 MHz
  pulse) and 20 fF of wire, 8.8 GHz, sel31 = 0: div's 10-90 % rise 199 ps and fall 131 ps at tt, 333 and
  186 ps at slow, against 114 and 107 ps for the 113-MOS cell's output inverters (same deck, tt, 8.0 GHz).
- Cause: div was T5's output stage at p 2u, n 2u/2u, and its gate y5 falls through T5's second stage at
  n 0.5u/0.5u. Tried (tt, 8.0 GHz): second stage n 1.5u/1.5u alone, rise 176 ps; with p 3u and T4's output
  PMOS 1.5u, 127 ps.
- Fix: output stage p 4u, n 3u/3u, second stage n 1.5u/1.5u, T4's output PMOS 1.5u: 113 ps rising, 92 ps
  falling at tt, 204 and 137 ps at slow (8.0 GHz). The count and the bench figures in the header are of
  this sizing.
