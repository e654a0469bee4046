# bias: design failures

## The core oscillated at start-up
- What failed: the first cut of the self-biased npn core (no capacitor on the collector node c of Q1)
  rang and settled into a sustained oscillation of c between 0 and 1.2 V after en rose, and the
  transient then stopped with "Timestep too small" on an npn13G2 (hand run at tt, build/work area).
- Cause: the loop c -> Mf -> g -> P1/P0/P2 -> b/c has two high-impedance nodes (c and b) and no
  dominant pole; its phase margin was negative.
- Fix: Cc, 1 pF of cap_cmim from c to VSS, makes c the dominant pole. The start-up transient is then
  monotonic (turn-on 0.17 to 0.55 us over the corners, benches/bias.sp).

## Standby current and the core's collector node
- What failed: with en low, the VCC current stayed at about 15 uA for microseconds after en fell.
- Cause: Psw pulled g to VCC, but Cc held c at about 0.9 V, so Mf stayed on and drew current from
  VCC through Psw until Cc discharged.
- Fix: Moff (hv NMOS, gate enb) clears c when en is low. Standby VCC current is now 0.5 to 1.2 uA.

## Output current after en falls (a model effect, not a leakage path)
- Seen: 2.5 us after en falls, the outputs held at 0.4 V and 1.0 V still carry 0.3 to 1.7 uA in the
  transient, while the DC standby state (en low from power-up) carries under 4 nA at 105 C.
- Cause: a single kit MOS device (hand run, sg13_hv_pmos 4/2 um m=5, gate stepped from on to VSG = 0,
  drain held at 1.0 V) shows the same slowly decaying drain current after turn-off in the
  transient (about 180 nA, decaying over microseconds), against 0.03 pA in its DC operating point.
  It is a transient tail of the kit's MOS model, not a path in the circuit.
- Handling: benches/bias.sp reports the standby leakage from the DC standby state (ioff_max_na)
  and the value 2.5 us after disabling separately (idis_max_na), and says which is which.

## DC operating point inside large decks: first investigation (superseded by the next section)
- What failed: decks that hold the bias cell with its consumers fail ngspice's operating point with
  "trouble with xbias.xq2" (every method: direct Newton, dynamic gmin, true gmin, source stepping,
  transient op). Hand runs (ngspice-45, schematic netlists, 2026-12-19) on an op-only copy of
  benches/loop_tank.sp (the tank deck: bias, coil, vco, cspd, two cmldiv2, outbuf), corner header as
  signoff writes it: tt 27 C bands 7, 11, 12 (vtune 0.6), slow 105 C band 7 (vtune 0.6) and fast -40 C
  band 31 (vtune 0.2) fail; tt 27 C band 15 vtune 0.6 converges (dynamic gmin). The 864-point sweep
  (3 corners x 3 temperatures x 32 bands x 3 vtune) was not run: a failing point costs about 2 minutes.
- What the solver showed:
  - At the failing point every node of the deck is NaN in ngspice's "Last Node Voltages" (bias core,
    consumers, even the 1 kohm-fed band inputs), and the first message of the run is the VBIC model's
    "temperature limiting function received NaN" (a self-heating npn13G2: the bias's own Q1/Q2 run
    with selft = 0, so it is a consumer's). The name "xbias.xq2" is the first npn13G2 that fails ngspice's
    convergence test, which stops at the first failing instance; with every node NaN that is the first
    one in the device list (guess: read from the solver's code, not traced), so it does not locate the runaway.
    With every npn13G2 of the deck at selft = 0 (test copy) the point still fails, all nodes NaN.
  - A DC sweep of VCC from 0 to 2.5 V on the same failing deck (VDD, en, band and vtune at their
    values) converges at every step (0.025 V steps): the operating point exists and is reached
    continuously; what fails is the search from the all-zero start.
  - The consumers alone, the bias cell replaced by ideal 50 uA sources (test copy, tt 27 C band 7
    vtune 0.6 and fast -40 C band 31 vtune 0.2): direct Newton and dynamic gmin stepping fail, true
    gmin stepping converges. So the consumers (vco with its beta helper at ib 1.8-1.9 V, outbuf)
    need true (junction) gmin stepping.
  - The bias cell alone (resistor loads, each method forced alone with ngspice's optran flags):
    direct Newton fails at 8 of 9 points (tt/slow/fast x -40/27/105 C; slow 27 C converges), true
    gmin stepping fails at 9 of 9, source stepping fails at 4 of 9 (-40 C at all corners, slow 27 C),
    dynamic gmin stepping converges at 9 of 9. The cell alone gets its point only from dynamic gmin.
  - Cause (from the above, mechanism inside the iterations not traced): the bias cell and its
    consumers have no continuation method in common. The consumers need true gmin stepping, the bias
    core converges only by dynamic gmin stepping; in the whole deck neither method reaches the end,
    and in the early iterations, where the core's PMOS gate g is far from its value, the outputs feed
    the consumers' mirror diodes with currents far from 50 uA (up to the PMOS's full current), which
    is where a consumer's self-heating HBT returns NaN (guess: the NaN message is seen, the iteration
    that makes it is not).
  - With an ideal buffer between g and the output gates (test copy, an E source: not a design), or
    with the level shifter removed and enh tied to VCC by a 0 V source, tt 27 C band 7 and 11
    converge (dynamic gmin); fast -40 C band 31 vtune 0.2 still fails with the tied enh. These show
    how sensitive the search is to the matrix, not a fix.
- Attempts in the cell (schematic, each tried on the bias alone and on the tank deck at tt 27 C
  band 7 vtune 0.6 and band 11; none kept):
  1. Output gates on their own diode node (core g -> PMOS -> hv NMOS mirror -> PMOS diode -> outputs,
     with its own enable switch): tank deck still fails at bands 7 and 11.
  2. Non-latching level shifter (LP2 20 um long with its gate on enb, LN1/LP1 removed): fails.
  3. No PMOS disable switch at all (Psw, level shifter removed): fails.
  4. Mf with a 20 kohm source resistor (bounded loop gain): the cell alone then passes true gmin at 4
     of 9 points (was 0); with a 1 Mohm always-on start-up resistor on g in place of Ps/Ms1/Ms2/Ms3
     (switched by en) source stepping passes at tt 27, fast -40 and slow 105 and direct Newton at
     tt 27; the tank deck at tt 27 C band 7 still fails with both.
  A larger always-on start-up current (250-500 kohm on g) makes a second state: at fast -40 C the
  direct Newton lands on Q1 saturated (c = 0.012 V, b = 0.84 V, g = 1.37 V) instead of the point
  (c = 0.84 V, b = 0.80 V, g = 1.42 V): any start-up current must stay well below the core current.
- The consumers are a cause too (test copies of the same tank deck, tt 27 C band 7 vtune 0.6, the bias
  cell replaced by ideal 50 uA sources): the full set of consumers converges only by true gmin
  stepping; without cspd, or without the two dividers, every method fails (the transient op
  too); coil + vco alone and coil + outbuf alone fail direct Newton, both gmin steppings and
  source stepping, and converge only through the transient op. A consumer fed by an exact 50 uA
  reaches its point only by a fallback, so the deck's point hangs on which fallback the bias survives.
  With the ideal sources, source stepping alone fails too (tt 27 C band 7 vtune 0.6 and fast -40 C
  band 31 vtune 0.2, then the transient op fails as well): true gmin stepping is the consumers' only
  route, so a deck converges only if the bias cell survives true gmin stepping inside it.
- Toward that (bias alone, true gmin stepping forced, test copies, not kept): the core alone (no
  outputs, no VDD side, enh tied) with a 1 Mohm start-up resistor on g (switched by en, in place of
  Ps/Ms1/Ms2/Ms3) and a 2 kohm rppd in Q1's emitter (its VBE bounded by a resistor) passes at 8 of 9
  corner/temperature points (slow -40 C fails); the same changes in the whole cell (outputs, VDD side,
  level shifter) pass at 2 of 9, and removing any one of those three parts alone does not bring it
  back; adding the separate output-gate stage of attempt 1 on top passes at 0 of 9. Q1's emitter resistor moves the current (PTAT balance), so R1 and Rc would need a new trim.
- Deck options, not a cell fix: `.options itl1=500 itl2=200` makes fast -40 C band 31 vtune 0.2
  converge (dynamic gmin) but not tt 27 C band 7 vtune 0.6.
- Compliance checked on the way (bias alone, dynamic gmin, pin held by a source): ib_vco at 1.9 V
  sources 43.2 uA at slow 105 C (44.1 uA at 0.9 V), 49.3 uA at tt 27 C, 55.5 uA at fast -40 C.
- Status then: open; the cause is in the next section.
- The oscillator bench (benches/vco.sp) no longer carries a core nodeset: its fixed values (the fast -40 C
  solution) made four points at tt 105 C fail, and without them all of its operating points converge at the
  nine corner and temperature points, each by dynamic gmin stepping (docs/notes/vco.md).

## DC operating point: the core's off state under gmin stepping (cause seen, core changed)
- What failed (hand runs, ngspice-45, schematic netlists, 2026-12-19, decks in the form of the tank deck:
  corner header + all cell netlists): bias + outbuf (the outbuf's tank inputs held at 2.3 V, the other
  outputs into rppd loads) found no operating point at tt 27 C nor at slow 105 C; the tank deck
  (benches/loop_tank.sp, band 7, vtune 0.6) failed at tt 105 C, as did the points listed above.
- What the solver showed (`set ngdebug`, bias + outbuf at tt 27 C): dynamic gmin stepping shrank its
  step to nothing at gmin = 9.21e-7 and true gmin stepping at 5.24e-7 S ("Further gmin increment" down to
  "Last gmin step failed"): both continuation paths end at a turning point. Operating points of the same
  deck with `.options gmin=X` (true gmin stepping then ends at X) show the state the path follows: at
  X = 1e-5, 1e-6, 7e-7 and 5.5e-7, b = 0.25, 0.19, 0.15, 0.13 V, c = 0.39, 0.66, 0.66, 0.66 V,
  g = 1.37, 1.63, 1.66, 1.69 V, start-up node ns 2.50, 1.25, 1.03, 0.78 V: Q1 and Q2 are off (b far below a
  Vbe), the core runs on the gmin conductances, and the point moves towards less current as gmin falls.
  Source stepping failed at its first step (supplies at 0 %, gmin 1e-2). The every-node-NaN listing comes
  after the transient op (guess: the Newton step beyond the turning point diverges; not traced).
- Cause: with Q1 off, the old core's loop c -> Mf -> g -> P2 -> c is pure positive feedback; the
  gmin conductances at c and b load it, so for large gmin an off state with a small current exists and
  is stable. As gmin falls the loop gain of that state rises towards 1 and the state ends in a fold
  (a saddle-node: the Jacobian is singular there), with the operating state on another branch. Every
  gmin-stepping continuation that passes through large gmin meets the fold. Alone, the cell survived by dynamic gmin stepping only; with a consumer that
  needs true gmin stepping (the outbuf fed by an ideal 50 uA converges by true gmin stepping only,
  2026-12-19 hand run at slow) there was no route.
- Fix (cell): Q1's collector load is a resistor, RL (rppd 0.5/300 um) from VCC through the enable switch Pr,
  in place of the PMOS copy P2. The loop then has no positive path (more current raises b, Q1 pulls c down,
  Mf lets g rise), the core has one operating point and no zero state: with en high and the core off RL
  pulls c up and Mf starts the core, so the start-up circuit (Ps, Ms1, Ms2, Ms3 and ns's wire load) is gone.
  RL sets Q1 at 10 uA at tt, the PTAT balance of the first cut; the level shifter, Psw, Moff and Cc stay.
- Results, plain `op` (no nodeset, no rshunt, ngspice's default fallbacks), new cell, hand runs 2026-12-19:
  - bias alone, resistor loads: converges at tt, slow and fast x -40, 27, 105 C (9 of 9; dynamic gmin
    stepping at 8, direct Newton at slow 27 C).
  - bias + outbuf: tt 27 C and slow 105 C (which failed before) converge, and the full 3 x 3 set converges
    (9 of 9) with Pr and RL last in the netlist. With the same circuit netlisted in the schematic's
    drawing order (Pr and RL in place of P2 and Ps) slow -40 C failed and tt -40 C needed the transient
    op: the order of the elements changes ngspice's path, so the netlist keeps Pr and RL last.
  - tank deck (loop_tank.sp, band 7, vtune 0.6): 8 of 9 (tt -40 C fails, all nodes NaN, after the
    self-heating warning of a consumer's HBT); band 11 and 12 at tt 27 C and band 31 vtune 0.2 at fast
    -40 C, which failed before, converge, and so does band 15 at tt 27 C. Band 7 at tt 105 C (failed with
    the old cell in a run of this set) and at slow 105 C (listed above) converge now.
  - whole loop deck (benches/loop.sp with spice/ebsc_analog.spice, op only): still fails at tt 27 C, slow
    105 C and fast -40 C. With every bias output replaced by an ideal 50 uA source the same deck converges
    at tt 27 C (dynamic gmin stepping); with only the VCC-side or only the VDD-side outputs ideal it fails.
  With the bias cell in the deck but its outputs into rppd loads and every consumer on an ideal 50 uA
  source, it converges at tt 27 C (dynamic gmin stepping); all-ideal also converges at fast -40 C. So
  what the loop deck cannot pass is the bias's output currents changing along the gmin path (below).
- Still open (seen, loop deck, tt 27 C): its true gmin stepping fails at its first step (1e-3 S), so
  dynamic gmin stepping is its only route, and that one turns at 9.30e-7 S (9.28e-7 S with the
  non-latching shifter below). The gshunt runs that follow are of the test copy with the non-latching
  shifter (same core). Operating points with
  `.options gshunt=X` (the diagonal conductance that dynamic gmin stepping adds) at X = 1.1e-6 and
  9.35e-7: the bias's c moves from 0.06 to 0.54 V (Q1 leaves saturation), and the outbuf's latch nodes
  swap (q1p/q1n 2.13/2.44 V against 2.42/2.20 V). The bias alone shows the same: with gshunt = 3e-6, g sits
  at 0.82 V, c at 9 mV and P3 carries 29.6 uA, about 12 times 2.47 uA (0.82 V x 3e-6 S): the shunts on g and on
  the internal nodes of the devices that hang on g (the 11 PSP gates, Cw1) pull g down and overdrive the core,
  Q1 saturates. Near 1e-6 the core comes out of saturation, and the loop deck's latches flip in
  the same range. A guess, not tested: a core whose g is held by a stronger diode, or whose loop can also
  pull g up, would not pass through that step, and the outbuf's latch (symmetric inputs at DC) is a second
  fold on the same path. A trial with P3 at m=4 and Mf 8/1 um (diode current 40 uA) kept the loop deck failing
  at tt 27 C and moved single points of the bias + outbuf and tank sets (one fail each): not kept.
  A non-latching level shifter (test copy: LN1 against an always-on hv PMOS 0.3/10 um, an hv inverter
  for enh; the cross-coupled pair removed) gave bias + outbuf 8 of 9 (tt -40 C fails), tank 7 of 9 (fast -40
  and 27 C fail) and the loop deck at tt 27 C still failing: not kept.
- Bias bench (benches/bias.sp, `signoff sim ... bias`, schematic, 2026-12-19), before -> after:
  tt: i_vco 49.76 -> 49.83 uA, i_tspc 49.53 -> 49.59 uA, icc 349.1 -> 348.9 uA, icc_off 0.78 uA -> 2 pA,
  ton 343 -> 107 ns, vce_max 1.00 -> 1.18 V; slow: i_vco 44.15 -> 43.50 uA, icc_off 0.50 uA -> 0.2 nA,
  ton 550 -> 144 ns, vce_max 1.03 -> 1.19 V; fast: i_vco 55.85 -> 56.53 uA, icc_off 1.21 uA -> 8 pA,
  ton 165 -> 78 ns, vce_max 0.94 -> 1.18 V. idd_off and ioff_max_na unchanged. The spread over the corners
  widens by about 1 % at each end: Q1's current follows VCC (2.375 V at slow, 2.625 V at fast) through RL.
  Temperature at tt (bias alone, rppd loads, pin voltage): ib_vco 0.7911/0.7883/0.7773 V at -40/27/105 C
  (old cell 0.7906/0.7872/0.7728 V).
- Power-up (hand run, the bench's diode loads, supplies and en ramped from 0 in 1 us and in 2 ns, tt 27 C,
  slow 105 and -40 C, fast -40 and 105 C): the outputs reach their operating current (49.8 uA at tt) 0.1 to
  0.8 us after the ramp starts, c peaks at 1.03 to 1.19 V.
