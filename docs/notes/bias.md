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

## DC operating point inside large decks (open)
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
- Status: open. The cell is unchanged; the decks keep their core nodesets.
- The oscillator bench (benches/vco.sp) no longer carries a core nodeset: its fixed values (the fast -40 C
  solution) made four points at tt 105 C fail, and without them all of its operating points converge at the
  nine corner and temperature points, each by dynamic gmin stepping (docs/notes/vco.md).
