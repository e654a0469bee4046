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
| tt | 11 | 0.566 | 339.0 | 301.0 (57.1) | -66.2 | 80.95 | -0.82 | 0.184 | 0.102 | 0.238 | rshunt |

(the droop is negative: the leakage charges vctrl, which rises by 0.82 mV at tt; op: the operating points needed
rshunt = 1 Tohm, see below). Where the standby current goes at tt (hand op run of the same standby circuit with a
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
  op_rshunt (0 or the shunt). At tt the leak run and the wake run both used it.

### The output buffer drew 3.6 mA from VCC in standby
docs/notes/outbuf.md section 12 (fixed: standby switches under its resistor tails).
