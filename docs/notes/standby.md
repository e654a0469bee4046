# Standby and wake of the whole analog top (benches/standby.py, benches/standby.sp)

The design bench `standby` (signoff/ebsampleclock.toml; no row uses it): the whole analog top
(spice/ebsc_analog.spice, every block as transistors, schematic) in standby as the logic leaves it (rtl/ebsc_ctrl.sv
STBY: vco_en = bias_en = 0, ota_en = cp_en = pre_en = out_en = 0, the band code and sel31 held, rst_n high; the
logic's outputs are VDD-level sources through 1 kohm with 100 ps edges; the reference runs through 50 ohm), then
the wake (vco_en and bias_en rise). Run: `PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/ebsampleclock.toml
standby --corner C -j 1 --out build/signoff/standby-C`. What it prints and how is in the script's docstring;
in short:
- supply currents: averaged over the four reference periods before the wake, the reference running
  (i_vcc_ua, i_vdd_ua), and at the DC operating point with the reference still (i_vcc_dc_ua, i_vdd_dc_ua);
- vctrl's standby leakage (leak_pa, positive discharges vctrl: the sign of the model's leak_a) with vctrl held at
  the lock voltage of the loop bench's tank runs (the voltage that the model bench's own leakage run holds, from
  the same kind of tank transients), the capacitance on vctrl from an .ac at 1 kHz (c_vctrl_pf), and the droop
  over 1 ms: droop = leak x 1 ms / c_vctrl, computed, not a 1 ms transient. That is the model's droop: its plant
  (model/plant.py) integrates leak_a into C1 + C2 through R, and after 1 ms (R C1 = 0.46 us) that is the same
  charge over the same capacitance;
- wake_us: from the wake to the first good div edge: the first rising edge of div (VDD/2) that begins two
  consecutive periods each within 1 % of 16 ns (4 / 250 MHz at either ratio) and each swinging below 10 % and
  above 90 % of VDD; bias_on_us (ib_vco within 10 % of its end value) and tank_on_us (the tank's amplitude within
  10 % of its end value) for the record.
The tank's start from noise: ngspice devices are silent in transient, so a 2 uA, 40 ps current pulse across the
tank every 1 ns from the wake on (80 aC, about sqrt(kT C) = 64 aC of the tank's kT/C noise on 1 pF) stands in for
it; the wake time is an estimate of a start from noise, not from a large kick.

## Figures (schematic, ratio 32, 2026-12-20, the run command above at each corner)

| corner | band | vhold V | i_vcc uA | i_vdd uA (DC) | leak pA | c_vctrl pF | droop over 1 ms mV | wake us | bias on us | tank on us | op |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11 | 0.566 | 339.0 | 301.0 (57.1) | -66.2 | 80.95 | -0.82 | 0.184 | 0.102 | 0.251 | rshunt |
| slow | 3 | 0.483 | 329.8 | 288.5 (57.0) | -104.3 | 89.02 | -1.17 | 0.234 | 0.137 | 0.295 | as drawn |
| fast | 20 | 0.528 | 399.4 | 344.8 (84.8) | -695.1 | 72.92 | -9.53 | 0.157 | 0.074 | 0.257 | rshunt |

(the droop is negative: the leakage charges vctrl, which rises by 0.82 mV at tt; op: whether the operating points
needed rshunt = 1 Tohm, see below; every wake run 400 ns after the wake; a first tt run of 260 ns gave the same
figures but tank on 0.238 us, read against that shorter run's end amplitude). Standby power from both supplies (power_uw): 1209 uW tt,
1112 slow, 1483 fast. The model bench's own leakage run (benches/model_leak.sp: the bias cell left out, vctrl at
its lock voltage 0.621 V) gave -22.7 pA and a droop of -0.28 mV at tt (docs/notes/model.md section 14); the whole
top leaks 2-3x that at tt, of the same sign, and both droops are under a millivolt (9.5 mV at fast here).
The model's relock waits 0.512 us after the wake before ALIGN; the logic can start ALIGN 2 + 8 clk cycles (0.16 us)
after the first good div edge, 0.39 us after the wake at the worst corner (slow): inside the model's wait.
 Where the standby current goes at tt (hand op run of the same standby circuit with a
0 V ammeter on each block's supply, rshunt = 1 Tohm, 2026-12-20, before the output buffer's fix): from VCC, the
output buffer 3578 uA (now 0.2 nA, docs/notes/outbuf.md section 12), cspd 127, vco 99, each cmldiv2 51, ota 9.4,
bias 0.0002; from VDD at DC, vco 50, refbuf 7.4, cp, pfd, tspcdiv, pulsegen and bias under 0.02 each. With the
reference running, the refbuf's switching adds about 244 uA from VDD (i_vdd_ua against i_vdd_dc_ua). Those
blocks' standby currents are theirs (no row asks for a standby current): the top's floor is about 340 uA from VCC
and 300 uA from VDD, 1.2 mW.

The wake at tt, seen in the run's wake.txt (div, lp/ln, ib_vco, d2_p/d2_n, supply currents saved): ib_vco rises
between 90 and 100 ns after the wake, the tank's amplitude reaches 0.64 V by 110 ns after it, then falls to 0.30 V at 150 ns
and comes back to 0.46-0.62 V from 180 ns (the VCC current with it: 14.7 mA at 115 ns, 7.5 mA at 155 ns, 14.1 mA
at 190 ns); the second divider's output (d2, 2 GHz from 100 ns on) stops for about 10 ns at 155 ns, and div
first toggles at 175 ns after the wake; first good edge 184 ns after it. Cause of the dip: not found (a guess:
the bias's or the oscillator's own current settling after the bias starts; the bias cell's internal nodes were
not saved).

## Failures met

### The whole top's standby operating point
- What failed: ngspice's op of the whole analog top in standby with vctrl held by the bench's source (the leak
  run) at tt: "Timestep too small; trouble with xana.xbias.xq2" after gmin stepping, source stepping and the
  transient op failed (build/signoff/standby-tt, leak.log, 2026-12-20). The same standby circuit without the
  holding source converged at once (hand op run), and with a 0 V ammeter added on each block's supply it failed
  the same way.
- Cause: a guess. In standby the bias cell's core (its en low) and many nodes of the blocks it feeds are set by
  leakage alone; benches/model_leak.sp records the same op failure of the bias core with en low at slow and
  fast, and leaves the bias cell out for it.
- Fix (the bench, not the design): where the op fails, the bench repeats the run with rshunt = 1 Tohm from every
  node to ground (the model bench's LEAK_RSHUNT) and takes the shunt's own share of the vctrl current, vhold /
  1 Tohm = 0.57 pA, off; the shunts' share of a supply current is a few pA per node, nA in all. The bench prints
  op_rshunt (0 or the shunt). At tt and fast the leak run and the wake run used it; at slow both ran as drawn.
  The closed-loop bench's relock run (docs/notes/loop_lock.md) found the same leak run's op as drawn at tt with vctrl
  held at 0.593 V (the loop deck's corrected preset): -48.2 pA there, against -66.2 pA with the shunt at 0.566 V; a
  droop of -0.60 against -0.82 mV over 1 ms, both under 1 mV.

### No good div edge within the first slow run
- What failed: the bench at slow with a 260 ns wake run exited with "no 2 consecutive good div periods ... 2
  rising edges" (2026-12-20).
- Cause, seen in that run's wake.txt: div first rose 234 ns after the wake (the bias 110-120 ns, the tank from
  130 ns, a dip of the tank's amplitude and the divider's stop at about 200 ns as at tt), so a 260 ns run held
  only two rising edges, one period.
- Fix: the wake run is 400 ns after the wake (STANDBY_WAKE_NS); the rerun at slow gives 0.234 us.

### The output buffer drew 3.6 mA from VCC in standby
docs/notes/outbuf.md section 12 (fixed: standby switches under its resistor tails).

### The ratio was taken as 32 where signoff set none (2026-12-20)
- What failed: benches/standby.py (as benches/loop.py) read the sampling ratio from $SIGNOFF_RATIO and took 32
  where it was unset, with no word. signoff sets it only for a row with an `at` on ratio.
- Fix: both benches take the ratio from loop.bench_ratio(): $SIGNOFF_RATIO, else $EBSC_RATIO_DEFAULT, which the
  sign-off configuration's command line of each closed-loop bench sets to 32 (the 8.0 GHz mode) for the rows that
  name no ratio; neither set, or a ratio other than 31 or 32, exits. The standby bench's ngspice runs fail by the
  closed-loop benches' one rule (loop.run_failure()); an operating-point failure by that rule (which also counts a
  transient op failure and running out of memory as one) repeats the run with rshunt, as before.
