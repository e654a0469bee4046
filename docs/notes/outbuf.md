# outbuf: design failures and their fixes

Hand runs of benches/outbuf.sp with a per-device VCE/VCB print, schematic, at the signoff corners. Entries 1-4 concern the
first cut (PMOS-mirror bias, CMOS-inverter enable converter, 102 devices), whose bias chain and converter were replaced by
entries 5-10 (76 devices, no MOS).

## 1. Bias chain over BVCEO at VCC = 2.625 V
- What failed: first cut, fast corner (VCC 2.625 V, -40 C): QR (beta-helped reference) VCE 1.69 V, QM1 (copy of ib
  into the PMOS mirror) 1.57 V, QBI (vbi current sink) 1.42 V, QH (beta helper) 1.39 V.
- Cause: each of these hangs a single HBT from a node one PMOS VSG or two Vbe below VCC, leaving 1.4-1.7 V across it.
- Fix: series resistors that take 0.4-0.6 V: RXM 8 kohm (QM1), RXR 4 kohm (QR), RBI2/RBI3 10 kohm in all (QBI),
  RH 10 kohm (QH). Worst of the chain now about 1.33 V (QR, fast, -40 C).

## 2. Enable converter pair over BVCEO during an enable edge
- What failed: QE1/QE2 (npn pair with bases on the CMOS inverter outputs ent/enb) reached VCE 1.97 V at the fast corner,
  transiently, on each enable edge.
- Cause: during an edge enb and ent are both below a Vbe for tens of ps (the second inverter follows the first), so both
  devices turn off, the tail node ee falls to 0 V through RTE, and the off cascode's emitter floats up to about vbi - 0.3 V.
- Fix: RXE between the cascode emitters keeps the off cascode conducting; QE3 (base at vref = 0.9 VDD, collector on VDD)
  holds ee up while both inputs are low and stays off otherwise; the cascode base vcas sits 50 mV under vbi to share the
  voltage between QK and QE over temperature. Worst now about 1.37 V (QE1, fast, 105 C, during the edge).

## 3. Output and input tail sources at the fast corner, hot
- What failed: with RSO 100 ohm and RSI 400 ohm, QTO reached 1.45 V and QTI 1.38 V at fast, 105 C (small Vbe raises the
  emitter node of the switching pair).
- Fix: RSO 150 ohm (0.45 V at 3 mA), RSI 600 ohm (0.3 V at 0.5 mA).

## 4. Retimed enable settling late in the low phase (margin, not a failure of the row)
- Seen: at the slow corner, with L2 at 0.3 mA and 1 kohm loads and a Nx=2 enable pair in the gate, the retimed enable
  q2p - q2n crossed zero only 20 ps before the next rising clock edge when the enable edge reached L1 just before L1 closed;
  the first output pulse after that enable was 48.2 % of the period.
- Fix: L2 0.4 mA with 750 ohm loads (same 0.3 V swing), gate enable pair and dummy cascode Nx=1 (less load on L2): the
  worst margin is now 25 ps at the slow corner.

## Seen, not fixed
- ngspice prints "The temperature limiting function received NaN" once during the operating point of some runs (HBT
  self-heating, a known report on this kit); the operating point and the transient complete and the figures are finite.
  Self-heating stays on (selft=1).
- The top devices of the latches dip to VCE of about 0.25 V at the slow corner for a few ps around clock edges (soft
  saturation); the pulse figures there stay above 49 %.

## 5. First cut: operating point only through gmin stepping, none as the tank load
- What failed: the first cut alone (ideal 50 uA into ib, in_p/in_n at VCC, en 0 or VDD, corner libraries with mismatch seed 1,
  hand op runs 2026-12-19): direct Newton failed at 18 of 18 points (tt/slow/fast x -40/27/105 C x en), dynamic gmin stepping
  failed at 12 and true gmin stepping found the point; in the vco bench's circuit (bias, coil, vco, cspd, cmldiv2 of this tree)
  with the cell as the tank load, op at fast -40 C failed in gmin stepping, source stepping and the transient op.
- Cause, seen: every failing run prints "The temperature limiting function received NaN" (HBT self-heating) before it stops.
  Why the iterations reach that state: guess (many stacked stages and the bias feedback loop QR/QH/PMOS mirror, all starting
  from ngspice's initial junction voltages).
- Fix: the bias is one diode (QB0) with copies, the converter one npn switch under two cascodes, no MOS, 23 fewer devices.
  Final cell, same hand runs: 18 of 18 points converge (direct Newton at 2, dynamic gmin stepping at 11, true gmin at 5).
  Not fixed: direct Newton still fails wherever the two stacked latches are both present (seen by removing parts of an earlier
  version with selft = 0 on every device: L1 or L2 alone converge directly, both together do not). In the vco bench's circuit
  with the final cell as the tank load (hand op runs, en high): fast -40 C converges (in the transient op, after gmin and
  source stepping fail); tt 27 C, fast 27 C and slow 105 C fail, each ending "trouble with xbias.xq2" (the bias cell's core),
  where the first cut ended in the outbuf's own devices. The whole-loop bench keeps its power-up start
  (docs/notes/loop_operating_point.md).

## 6. Latch DC state moved by the clock's DC offset
- What failed: first run of the new cell at tt, mismatch sample 8: 11 enabled bursts (post exits 1). Waveform at t = 0 with
  en = 0: cklp - ckln = -32 mV, q1p - q1n = +27 mV, q2p - q2n = +160 mV (enabled), the output enabled for the first 40 ps.
- Cause: the clock is balanced at DC only within the input stage's offset (fixed base bias: sigma 16.8 mV over 24 seeds, hand
  op runs). At -32 mV L1 has 78 % of its tail in its hold pair; the operating point then lies near L1's unstable point.
  With a fully driven data pair a latch has one DC state only while at least a third of its tail is in the data pair
  (clock offset under about 17 mV).
- Fix: each input base biased from its own collector (RBP/RBN 10 k) with a divider to VSS (RDP/RDN 106 k): clock offset sigma
  4.5-5 mV, at most 12.3 mV over 40 seeds (tt 27 C, slow 105 C, fast -40 C), every latch in the state set by en in all 80 ops.

## 7. hv NMOS enable switch too weak at the slow corner
- What failed: converter with an sg13_hv_nmos switch (3/0.45 um) in a resistor chain: at slow the output never enabled
  (post: 0 crossings); ecn fell only to 2.012 V against a threshold of 2.015 V (waveform).
- Cause: at VGS = 1.14 V, ss, 105 C the hv NMOS carries 17 uA per um of width in saturation (hand DC run); the chain asked
  for 190 uA. A wider switch would load ecn (drain) and en (gate) with tens of fF.
- Fix: npn switch QE1 (base on en, RE 2.1 k) under the cascode QK1.

## 8. Short pulse after a late enable edge at the slow corner
- What failed: slow, mismatch sample 6: 45.06 % (ecn swing 0.9 V, 5 kohm load, threshold 0.86 VCC).
- Cause, seen in the waveform: ecn crossed the threshold 20 ps before L1 closed; L1 kept -80 mV, then ecn's remaining 0.4 V
  of fall coupled into q1p during the hold and pushed q1 through zero; L2 passed the slow q1 and its output still moved
  after the rising clock edge (output pulse 56 ps).
- Fix: ecn swing 0.3-0.55 V around vref = 0.92 VCC with a 2.5 kohm load (less swing after the crossing, half the time
  constant): slow mismatch minimum 46.95 %, slow nominal 48.45 %.

## 9. Converter cascode over BVCEO
- What failed: QE1 under one cascode: VCE 1.49 V at fast (cascode base at 0.86 VCC), then QK1 1.39 V (0.79 VCC); with
  0.805 VCC both 1.35 V at fast -40 C, but QE1 1.50 V at fast 105 C and 1.41 V at tt 105 C (hand runs, per-device print).
- Cause: with QE1 off, the cascode carries only RKA's 20 uA; its Vbe falls by about 0.3 V from -40 to 105 C and moves that
  much of VCC from one device to the other, while both together hold VCC - 50 mV.
- Fix: a second cascode (QK2, base 0.84 VCC, over QK1 at 0.68 VCC): QK1 takes a fixed 0.4 V and the off device's share moves
  in a smaller total (worst figures in the cell header).

## 10. Input capacitance from the bias resistors
- What failed: cin_ff 19.4 fF per side with RDP/RDN as rppd 106 kohm (204 um long).
- Cause: the rppd model's area and perimeter capacitance, about 10 fF at each end of that resistor.
- Fix: rhigh (39 um): cin_ff 14.1 fF tt, 14.4 fF fast.

## 11. Followers trimmed too far (not kept)
- What failed: RF 7 kohm in place of 6 kohm (to trim the fast corner's current): slow nominal 43.36 % (hand run).
- Cause: guess (slower falling edges of cklp/ckln at the slow corner move the clock's crossing in the latches and the gate).
- Fix: RF stays 6 kohm (slow 48.84 %); the current was trimmed in the output tail instead (RTO 620 to 650 ohm).

## Self-heating stalled the closed loop's power-up
- What failed: the closed-loop bench's power-up transient of the whole loop deck (the fallback that
  finds the DC state, gear, VCO off) stopped at 354 ns at tt, for both ratios, with "Timestep too small;
  ... trouble with xana.xout.xqo2" (benches/loop.py runs of 2026-12-19); at fast the same at 150 ns.
- Cause: guess. The device named is the output pair's, which carries the most current of the cell; the
  kit model's self-heating network has given NaN in this project before (docs/notes/cmldiv2.md). The
  waveform of its thermal node was not saved.
- Fix: selft = 0 on every npn13G2 of the cell (header). The self-heating left out is a few kelvin on the
  output pair. The glitch rows are to be rerun with it.

## 12. 3.6 mA from VCC in standby
- What failed: with the bias off (ib = 0, standby) the cell drew 3.6 mA from VCC (hand op run of benches/outbuf.sp with ib = 0,
  tt, 2026-12-20: 3577.6 uA; in the whole analog top in standby, 3.58 mA of the top's 3.97 mA from VCC, hand op run with an ammeter
  on each block's supply, tt, 2026-12-20).
- Cause, seen in those op runs: the input pair's tail RTI, the followers' RF1/RF2 and the output tail RTO are resistors from
  nodes one Vbe under bases biased from VCC (the input bases by RBP/RDP from their own collectors, the output bases by the gate's
  loads RG to VCC), so their stages conduct with or without ib: 2.43 mA in RTO, 0.41 mA in RTI, 0.25 mA in each RF, and the
  dividers RDP/RDN, RV1-RV4 and RKA about 75 uA.
- Fix: an sg13_hv_nmos switch (gate bias_en, the logic's standby enable, a new port) at the VSS end of each of those resistors:
  MSO 200 um under RTO, MSI 100 um under RTI, MSF1/MSF2 40 um under RF1/RF2, MSD 10 um under RDP, RDN, RV4 and RKA; RTO, RTI and RF1/RF2
  shortened by the switch's resistance at tt (cells/outbuf.sch). hv devices: an open switch's drain rises to its stage's emitter
  node, up to about 2 V. Standby current from VCC (bench icc_sby_ua, new): 0.18 nA tt, 1.4 nA slow, 0.12 nA fast.
  Rows (`signoff sim signoff/ebsampleclock.toml outbuf --corner C -j 1 --out build/signoff/outbuf-C`, tt, slow, fast, 2026-12-20,
  schematic): glitch 49.60 / 49.16 / 49.67 %, glitch_mismatch 48.30 / 47.15 / 48.80 % at the least (limit 45). What the switches
  cost: the enabled current is 5.05 mA tt (5.049 before, hand run), 4.41 slow (4.47 in the header's runs before), 5.74 fast
  (5.70); swing 168.5 / 144.4 / 194.7 mVpp (169 / 148 / 193 before): at slow the output tail's switch has 42 ohm against 25 at tt
  (ss, 105 C, 1.14 V of gate drive), so its tail carries 2.5 % less. No added current: the switches' gates draw none at DC, and
  bias_en carries about 0.5-0.8 pF more (estimate).
- Seen, not fixed: with the switches, the closed-loop bench's loop deck at tt takes its power-up stage for its
  operating point (op_stage_worst 4 in the relock run, `make loop-relock`, 2026-12-20), where the sign-off run of
  2026-12-19 served at the guided stage. Hand runs of that run's aided op deck (holdover_v0.56581.guess.sp: rshunt
  1 Gohm, the bench's guesses): with the cell before the switches it converges; with the switches it fails,
  "trouble with xana.xbias.xq2" (the bias cell's core), and the same without MSD. Cause: not found (a guess: the
  five MOS switches change the Newton path of the whole deck, whose op is marginal at the bias core; see
  docs/notes/loop_operating_point.md). The power-up stage serves, and the rows of that run are met (power 32.92 mW).

## 13. The standby switches taken out again (2026-12-20)
- What failed: with the switches of section 12 in the buffer, the whole loop deck's operating point failed in
  the plain, guided, sparse and aided stages at every corner (ngspice: "trouble with xana.xbias.xq2"), so
  benches/loop.py started tt and fast from the forced power-up state too (command logs of the clean-clone CI
  run of commit 8c58125, 2026-12-20: "operating point by stage powerup" in every loop and agreement run).
  In that run, with the drawn blocks extracted, lock at fast was 12.1 ppm (limit 10) and agreement 29.3 % at
  tt and 20.5 % at fast (limit 20); slow, which started from the power-up before as well, met both (3.6 ppm,
  7.0 %). Each closed-loop bench also cost 25-27 minutes of processor time (about 3 minutes of failing
  operating points and a 400 ns power-up before each of its runs).
- Cause: not found. Which of the power-up start and the switches moves the tt and fast figures was not
  separated by a run; the operating point's failure with the switches in is seen (section 12), its cause is
  not.
- Fix: the switches are taken out (cells/outbuf.sch, its symbol, benches/outbuf.sp, benches/loop_tank.sp and
  spice/ebsc_analog.spice as before section 12), and outbuf_standby is pending again.

## 14. No operating point as the oscillator's load (2026-12-20)
- What failed: the oscillator bench (benches/vco.sp) had left this cell out since its first cut, with 16 fF per side
  standing in ("no DC operating point at fast"), so the tuning rows were read on a lossless stand-in load. Op sweeps of
  that bench's circuit with this cell on lp/ln in place of the stand-in (the 21 distinct operating points of the bench:
  codes 0, 1, 2, 4, 8, 16, 7, 15, 31 at vctrl 0.2 and 1.0 V and one band at 0.4, 0.6, 0.8 V; hand decks in build/work,
  the bench's cells and corner models, 2026-12-20):
  - with en at VDD through 1 kohm from t = 0 (as benches/loop.sp drives out_en) and clk_p/clk_n into 100 ohm and the pads:
    21 of 21 at fast -40, 27 and 105 C and at tt -40 C, 20 of 21 at tt 27 C: code 1 at 0.2 V ended "Transient op
    failed, timestep too small ... trouble with xbias.xq2", after "The temperature limiting function received NaN",
    dynamic and true gmin stepping and source stepping ("singular matrix: check node xcspd.net_158_0_17"); its "Last Node
    Voltages" are NaN at every node;
  - the same point with en low (at 0 V through 1 kohm) converges in 5 s (dynamic gmin stepping), with en left floating in
    4.7 s (obe rests at 0.40 V on junction leakage, 0.48 V at fast -40 C: the bench's commented-out line for this cell left its enable undriven),
    with the stand-in in 2.2 s; with en high and selft = 0 on the oscillator's core pair (test copy) in 4.2 s;
  - with en low the 21 points converge at all nine corner and temperature points (189 of 189).
- What the saved nodes showed (op of the same deck at tt 27 C, code 0, 0.2 V, where both converge): with en high the gate
  and the output pair sit at their balance point, yp - yn = 11 uV and clk_p - clk_n = -11 uV (the clock is balanced at DC,
  cklp - ckln = 1 uV, so the gate's clock pair splits its tail and the enabled gate passes that balance to the output);
  with en low the gate is static and the output pair fully switched, yp - yn = -0.284 V, clk_p - clk_n = -84 mV.
- Cause: seen, the enabled state at DC holds the clock path's last two stages at their high-gain balance point, and only
  the enabled deck fails; why that derails ngspice's search in this deck (at one point of 21, where the cell alone
  converges at every corner) is a guess: the balance point of two cascaded pairs is found only once the clock's input
  pair, followers and the bias cell are already close to their solution.
- Fix (in the oscillator bench's enable drive, not the cell): the bench holds en low at the operating point and raises it
  from 50 to 130 ps (80 ps edge, through 1 kohm), so that every figure is read with the buffer enabled (its first
  measurement window opens at 1.0 ns). The cell is unchanged (its netlist identical; its own rows, rerun on the drawn
  cell, are in section 15). The oscillator's figures are in docs/notes/vco.md. The whole loop deck drives out_en high from t = 0 and reaches its operating point
  by its guided stages (docs/notes/loop_operating_point.md); an enable low at the operating point may help there too
  (not tried).

## 15. Schematic drawn with wires (2026-12-20)
- What was wrong: cells/outbuf.sch was devices on a grid joined by labels.
- Fix: drawn with wires, signal left to right (input pair with its bias, followers, enable converter with the vref /
  vcas divider, L1, L2, gate, output pair into clk_p/clk_n on the right), VCC along the top, VSS along the bottom, each
  pair symmetric about its centre line with its tail under it, the clock buses cklp/ckln and the ib bus running across
  under the pairs; labels only on the substrate pins (VSS) and one name label per inner net (the benches probe them).
  The netlist that xschem builds from it is identical line for line to the one before (diff of build/netlists/outbuf.spice
  before and after, no line changed), and tests/cases/outbuf.devices holds it to its device list
  (tests/test_schematic_devices.py). The planted fault tests/faults/outbuf_latch_phase.patch now moves the two base wires
  of L2's clock pair to the other clock bus; applied to a copy (`patch --dry-run -p1`, then applied), its netlist differs
  from the product's in two lines only: XQC2A on cklp, XQC2B on ckln. Its outbuf bench at tt (a patched copy of the tree,
  `signoff sim signoff/ebsampleclock.toml outbuf --corner tt -j 1`, 2026-12-20): min_pulse_pct 15.81 %, over the 8
  mismatch samples 13.49 % at the least, so row glitch fails as it must. The product's rows on the drawn cell (the same
  netlist; `signoff sim signoff/ebsampleclock.toml outbuf --corner tt|slow|fast -j 1 --out build/sim-outbuf-C`,
  2026-12-20, schematic): glitch 49.60 / 49.17 / 49.67 %, glitch_mismatch 48.30 / 47.15 / 48.79 % at the least (limit
  45); swing 168.6 / 148.0 / 192.3 mVpp, enabled current 5.05 / 4.46 / 5.70 mA.

## 16. The run's tail cut to its last pulse (2026-12-20)
- What: the glitch bench ran 16 ns, 0.63 ns past its 20th enable edge (15.37 ns).
- Seen, in the sign-off run of 2026-12-20 (tt, slow, fast and the eight samples at tt, outbuf_tran.txt): the
  output's last crossing lies at 15.46-15.60 ns; the 0.4 ns after it hold no pulse that the post reads. After
  an enable rise the output starts 145-286 ps later (1.2-2.3 periods), after a fall it stops within 60 ps.
- Fix: the run ends at 15.8 ns, 0.2 ns after the latest last crossing; icc_ma is averaged over 1-15.8 ns.
- Figures, `signoff sim signoff/ebsampleclock.toml outbuf --corner C -j 1` (slow and fast with --samples 0),
  build/sim-outbuf-C-after, against the former deck (tt and its samples: build/sim-outbuf-tt-before; slow and
  fast: the sign-off run): every printed figure the same to the last digit at tt, slow, fast and in all eight
  samples (min_pulse_pct 49.5965 / 49.1702 / 49.6695 %, samples 48.2973-49.7331 %; pulses 113-119, bursts 10)
  except icc_ma, +0.015 % (4.97026 -> 4.97099 mA at tt) by its window. The planted fault
  tests/faults/outbuf_latch_phase.patch, applied to a copy of this tree (build/faultcopy, `make netlists`, the
  same command at tt with --samples 0): min_pulse_pct 15.8 %, row glitch missed, as it must.
- Cost: 2.3 processor-minutes at tt with its samples (nine runs) before and after (130 and 135 s user, load
  7-8): the 1.25 % that the tail held is inside the load's scatter. A bench of about 15 s a run; the larger
  lever, fewer steady periods between the enable edges (6.05 now; the output settles within 2.3 periods of
  an edge, so 4.05 would do and cut the run to 11 ns, -31 %), changes the stimulus and the icc_on_ma window
  and was not taken.
