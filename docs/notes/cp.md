# cp: design failures

## Mirror current moved 38 to 69 uA over the output range; ib pin below 0.4 V
- Failed: first cut with NMOS mirrors 16/0.5 um (ng 4): at tt the down current went from 38 uA (0.1 V) to
  69 uA (1.1 V), up and down differed by 8 % at 0.6 V, and the ib pin sat at 0.36 V (contract 0.4 to 1.0 V).
- Cause: drain-induced barrier lowering at L = 0.5 um, and a diode too wide for 50 uA (near weak inversion).
- Fix: NMOS 8/2 um (pin 0.45 to 0.6 V over corners), PMOS 128/1 um; MN1 4 % narrower than MN0 for its higher
  drain voltage.

## Source switches kicked the PMOS bias
- Failed (by analysis, before simulation): with switches at the rails the large mirror devices' gate-source
  capacitance (about 0.6 pF for MP2) couples each switching edge onto pb.
- Fix: current steering at the drains; MP2 and MN2 conduct all the time.

## Pump swallowed about 0.16 ns of each pulse
- Failed: with the steered currents dumped to the rails (PMOS dump to VSS, NMOS dump to VDD), the charge per
  cycle at tt grew only after the pfd's up pulse was 0.16 ns wide; the dead zone measured on the charge was
  about 0.5 to 0.6 ns.
- Cause: dpu sat at about 0.45 V and dnd at about 0.8 V while dumping; on steering to vctrl (0.6 V) the
  mirror current first recharges its own drain capacitance (about 0.1 pF for the wide MP2).
- Fix: dump diodes (MDU NMOS 4/0.5 um, MDD PMOS 16/0.5 um) hold dpu and dnd at about 0.5 to 0.65 V.

## Linear pump too weak against the detector; no preset
- Failed: the landed pump (about 50 uA for the width of the pfd's pulse beyond the dead zone) gave +35 / -40 fC per
  ref4 cycle at +-1.0 ns (landed design, benches/pfdcp.sp tt), less than the detector's 55 fC peak: false locks out to
  about +-1.4 ns (docs/notes/pfd.md). The helper loop alone was underdamped (zeta about 0.11, linearised estimate with
  Icp 50 uA, R 5 kohm, C1 30 pF, Kvco 200 MHz/V, N 128). The logic's band search had no way to set vctrl.
- Fix: a one-shot per side: every rising edge of up or dn, with en = 1, steers about 28 uA to vctrl for about 9.5 ns
  (the charge is a ratio of two mirror currents times a cap_cmim and a gate threshold, so it does not follow ib);
  a preset divider switched by the new input pre. Figures: cells/cp.sch header.

## The one-shot lasted 11.5 ns and the bench's window cut it
- Failed: with Ctu = 8.2 um square (100 fF) the one-shot lasted 11.5 ns at tt (12.7 ns slow, 10.2 ns fast; cp alone
  with a 0.6 V source, scratch bench), over the contract's 12 ns at slow; in benches/pfdcp.sp the charge per cycle
  then depended on the previous cycle (245 to 308 fC up at tt, 167 to 314 fC down at slow), and inside the dead zone
  a cycle after a pumping one showed 44 fC.
- Cause: the one-shot began about 0.7 ns after the ref4 edge and ran past the end of the bench's 16 ns window
  (5 ns before to 11 ns after the edge), so its tail fell into the next cycle's window (seen in the cycle list:
  charges of alternating signs were both short by about 60 fC; the cp alone with the loop filter load gave 309 and
  -281 fC whatever the order of the pulses).
- Fix: Ctu = 7.45 um square (83 fF; about 9.5 ns at tt), pump currents up 6 % (MP2 68 um, MN2 4.45 um), and the
  bench's window moved to 4 ns before .. 12 ns after the edge. Charge per pulse at tt after it: 269 fC up (268.6 to
  269.6 over all pumping cycles), 257 fC down (255.3 to 258.7).

## A dc sweep settled on the one-shot's metastable point
- Failed: benches/pfdcp.sp at slow and fast (schematic, signoff sim, 2026-12-19) gave ileak_off_na = 5176 and 3935
  (en = 0, pre = 0), while the cp alone found its intended op in every static state (qu = qd = 0).
- Cause (seen in a rerun of the dc part that printed the one-shot's nodes): the up one-shot sat at qu = 0.586 V,
  sbu = 0.582 V, etu = 0.61 V, vcu = 0.03 V: the latch's metastable point. The timer, which should reset any set
  latch, did not act: with etu near mid-supply the discharge MNSu (0.3/0.13 um) outran the 5 uA source.
- Fix: MNSu/MNSd 0.3/1 um (weak) and the nor's qu input MNEu1/MNEd1 1 um: a partial qu now pulls etu low and lets
  the timer charge vcu, which clears the latch, so qu = 0 is the only dc state with up = 0. Figures after it: the
  cp header (benches/pfdcp.sp, ileak_off_na).

## A cheaper cp (24 MOS): coupling-capacitor trigger
- Topology: cells/cp.sch header. Replaces the 19-MOS latch one-shots, the replica switches and the preset inverter.
- Failed: the timer at 27 fF with 1.5 uA (scratch copy, tt, 2026-12-19): the one-shot outlasted the 16 ns cycle (440 fC in
  consecutive cycles, about 205 fC alternating). Cause: the junctions of the wide discharge NMOS and of the current source
  (about 8 fF) slowed the ramp to about 37 mV/ns. Fix: 57 fF (6.15 um square) with 5 uA (MPT 12.8/1 um, ng 2).
- Failed: a 30 fF coupling cap onto a 4 um NMOS lifted gu to 0.78 V and emptied the timer only to 0.57 V (tt, saved nodes gu,
  vcu): about 45 fC per pulse. Fix: 73 fF (7 um square) onto 8 um, with 8 um for the shared en switch.
- Failed: with the 100-MOS pfd (output inverter 1/0.5 um) the dead zone grew past 320 ps at tt; with that inverter 3/1.5 um
  and its Ru at 26 um the zone was 165/155 ps, but pulses near the edge (from the trip to the end of the reset, under about
  0.1 ns) emptied the timer only in part (103-157 fC at tt). A wider trigger (16 um, 120 fF, Rg 5 kohm) did not help (122 fC,
  98 fC inside the zone). Cause: the capacitive trigger needs a full rising edge followed by about 0.2 ns of high level; the
  latch one-shot took any pulse. The 62-MOS pfd's pulses last past the reset: full charges at every corner (cells/cp.sch).
- Preset with two NMOS switches (no inverter): first RP1 = RP2 (l 30 um): 0.549 V at slow, under 0.55 V; RP1 27 um: 0.560
  (slow) to 0.648 V (fast).

## The fixed charge was too small to carry div over a detector lock point
- Failed: with 261-297 fC per pulse (28 uA for about 10 ns) the loop model raised no lock flag for several seeds
  (docs/notes/model.md, section 7): div sat just outside the dead zone in a periodic sliding state.
- Cause (the model's trace, section 7): once the detector holds the phase, div can only sit at whole VCO periods from
  its lock point; a pulse moved the VCO by Kvco*R*Q = 0.17-0.29 cycle, less than the half cycle that carries div to
  the next lock point inside the zone, and the detector pulled it back.
- Fix: Q about 0.9 pC (the model's what-if reached every lock flag with 0.72-1.0 pC): the same 24 MOS with the pump
  about 3.5x wider (MP2 272/1 um, MN2 15.3/2 um, switches and dumps 3x), about 92-100 uA for about 10 ns. Figures:
  cells/cp.sch header (benches/pfdcp.sp, tt, slow, fast, 2026-12-19: 831-990 fC over all pumping cycles). The bench's
  load became the lpf cell and the vco's control input (it was the first filter estimate, R 5 kohm, C1 30 pF, C2 2 pF).
- Check: the model bench on this cell (signoff sim ... model, tt, slow, fast at ratios 31 and 32, schematic, 2026-12-19):
  every seed of 8 reaches the lock flag; cold start 21.6-22.6 us, relock 2.88-3.50 us (worst seeds), with q_helper
  928-981 fC read by its own helper bench.

## MP2 scaled with the current gave 13 % too little
- Failed: MP2 216/1 um (3.2x the 28 uA version, expected 87-89 uA) gave 76-77 uA in the pulse at tt (scratch copy
  with the lpf load, vctrl 0.6 V, 2026-12-19).
- Cause (saved nodes vdd - dpu, dpu - vctrl, pb): MP2's source-drain voltage fell from 0.54 V (dump) to 0.46-0.20 V
  during the pulse while pb stayed put (0.43 V source-gate) and MSU dropped 20-55 mV: MP2's drain conductance at
  L = 1 um, over the larger swing of a 0.45 V kick.
- Fix: MP2 4.25x MP1 (272 um) against MN2's 1.9x MN0: 92-95 uA up, 95-100 uA down on the bench.

## The slow one-shot reached into the next cycle's window
- Failed: with Ct 5.75 um square and the 28 uA version's inverters, benches/pfdcp.sp at slow (2026-12-19) gave 81 fC in
  a cycle without pulse (-230 ps, after a +230 ps up pulse) and 69 fC at 0 ps after +500 ps; the down charge of the
  cycle after an up pulse fell to 827 fC.
- Cause (rerun of the written deck printing i(vam) and the running charge around the cycle): the up current began 2.5 ns
  after the ref4 edge (pfd 1.45 ns, trigger about 1 ns through the two small inverters) and ended 13.5 ns after it,
  past the bench's window (3 ns before to 13 ns after the edge); about 30 fC of the pulse fell into the next window.
- Fix: Ct 5.5 um square (10 % shorter), currents up 5 %, qu = inv(vcu) 1.2/0.6 um and qnu = inv(qu) 4/2 um (twice):
  the current ends 13.0 ns after the edge; 15.8 fC left in a cycle without pulse at slow (8.7 tt, 5.9 fast). The rest is
  a current of 1.5-2 uA that decays after the switch has turned off; guess, not separated in the run: the displacement
  current of the cp's own capacitance at vctrl (switch junctions, preset, wire: some 20-30 fF) as the kick relaxes.

## Open: the charge falls near the ends of the control range
- Seen (scratch copy, cp with the lpf cell and the vco's input, vctrl held by 10 Mohm, first pulse of each sign,
  2026-12-19): up from 0.9 V 622 / 514 / 694 fC and down from 0.3 V 598 / 616 / 569 fC (tt / slow / fast), against
  886-930 fC from 0.6 V; vctrl reached 1.10-1.20 V (up) and 0.08-0.10 V (down).
- Cause: the kick I*R = 0.5 V (5.5 kohm) would take vctrl past the supply (1.35 V up from 0.9 V, -0.15 V down from 0.3 V);
  the current is limited by the supply, not by a device's size. With at most 12 ns, no lower current gives the charge.
- Not fixed: the kick there is still about 0.4-0.9 cycle with Kvco 146-230 MHz/V (the vco's gain near the range ends not
  counted). A longer one-shot at a lower current, or a smaller R, would ease it.
