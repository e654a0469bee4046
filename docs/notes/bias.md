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
