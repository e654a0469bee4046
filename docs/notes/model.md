# The sampled loop model on the cells of 2026-12-19 (tt, ratio 32)

Run: `python3 benches/model.py model` under a private sign-off configuration with the model bench
(`signoff sim ... model --corner tt`, SIGNOFF_RATIO = 32), schematic netlists of this tree, 2026-12-19.
Parameters measured by the bench (model figures, schematic):
Kpd 3.48 mV/ps, offset 14.5 ps, hold share 0.628, Gm 100 uS with 17.1 deg of lag at 4 MHz (equivalent pole
13.0 MHz), current limit 19.4 uA, filter R 8.98 kohm, C1 8.03 pF, C2 0.108 pF + vco input 0.713 pF behind
5.0 kohm (pole 44.6 MHz) + 10.7 fF direct, Kvco 200.5 MHz/V in band 9 (8.023 GHz at 0.6 V), tank amplitude
0.61 V, helper dead zone -329/+355 ps, helper charge 28.6 fC (positive side) and 37.4 fC (negative side) at
+-1 ns, vctrl leakage in standby -234 pA (it charges vctrl).

At slow (ratio 32, `signoff sim build/model.toml model --corner slow --at ratio=32`, a private configuration
with the model bench, 2026-12-19): Kpd 3.24 mV/ps, hold share 0.661, Gm 81 uS with 22.5 deg of lag at 4 MHz,
R 10.0 kohm, C1 8.84 pF, C2 0.85 pF, Kvco 228 MHz/V, dead zone -447/+447 ps, helper charge 21.1 fC; model:
crossover 5.97 MHz, phase margin 13.8 deg, bandwidth 10.2 MHz, jitter 0.28 ps (estimate), no lock flag.

At fast (ratio 32, same way, 2026-12-19): Kpd 1.52 mV/ps, hold share 0.600, Gm 121 uS with 13.7 deg of lag
at 4 MHz, R 8.0 kohm, C1 7.23 pF, C2 0.81 pF, Kvco 156 MHz/V, dead zone -236/+307 ps, helper charge 34.8 fC,
ISF rms 0.75; model: crossover 3.18 MHz, phase margin 26.6 deg, bandwidth 5.70 MHz, jitter 0.19 ps
(estimate); seed 1 reaches its lock flag, seed 2 does not within 100 us.
At tt, ratio 31 (same way): phase margin 17.6 deg, bandwidth 11.6 MHz, jitter 0.20 ps with the measured ISF
rms 0.727, no lock flag.

## 1. No lock flag from a cold start
What failed: model.cold_start_us and model.relock_us have no value at tt and slow: the sequence (band
search, helper handover) reaches no lock flag within 100 us (seed 1; at fast, seed 2); the bench exits 1,
so no model row gets a value.
Cause (seen in the model's trace, `model.sequence` on the plant with these parameters): after the band
search (band 8) the sampling loop phase-locks the VCO at 8.000 GHz within about 1 us, with the divider
10.1 ns away from ref4 at the pfd; dz stays 0 for the rest of the run, the pump gives a 28.6 fC down pulse
every ref4 cycle and the OTA returns it (it can give about 19 uA x 0.63 x 16 ns = 195 fC per ref4 cycle).
The sampling loop holds the phase, so the helper never slips the VCO by whole cycles towards its dead zone.
A helper pulse must outweigh what the detector and OTA return per ref4 cycle (about 56 fC for a held
sample of the peak 54 mV at Gm 100 uS and D 0.63).
Fix: the pump's fixed charge of 200-400 fC of the loop targets. With the same record and only
q_helper_c = 300 fC (a model what-if, not a measured cell), the model gives cold start 13.2 us and relock
4.7 us (worst of 8 seeds).

## 2. Phase margin and bandwidth off target
What failed: model.phase_margin_deg 18.7 deg (row: at least 50), model.bandwidth_mhz 11.3 MHz (row: 4 to 8),
crossover 6.36 MHz.
Cause (from the sampled open loop at these parameters): the loop gain is higher than the filter was sized
for (Kpd 3.48 mV/ps against the 2.71 of docs/design.md puts the crossover at 6.4 MHz, above the filter's
zero at 2.2 MHz by less than the 3.8 MHz target implies), and the OTA's lag of 17 deg at 4 MHz (equivalent
pole 13 MHz) plus the shunt pole of C2 with R take most of the zero's lead.
Fix: the OTA's poles (at most 6 deg of lag at 4 MHz) and the filter of the loop targets (R 5 kohm, C1 30 pF,
C2 2 pF); the model bench gives the figure after each block repair.

## Estimates, not simulations
jitter_rms_ps is an estimate from .noise and simulated sensitivities (0.19 ps at tt in the first run, with
an ISF rms of 1/sqrt(2) assumed; the bench now measures the ISF from 20 charge kicks in one transient). The
VCO's noise current is the tank's input-referred .noise at its DC operating point, not yet .noise at bias
points over the cycle weighted by the ISF (the noise's modulation over the cycle is left out).

## 3. Agreement: the path runs, the figure does not mean anything yet
Run: `LOOP_TSTOP_NS=40 signoff sim build/model.toml agreement --corner tt` (private configuration, closed
loop shortened to 40 ns to try the path, 2026-12-19, schematic). 8 reference edges: the transistor loop went
from about -15.5 ps to -16.6 ps, the model from the same start to -4.0 ps; step_error_pct read 1167 %
against a start error of 1.07 ps (the start error is the first phase against the last, as in
benches/loop.py, and a 40 ns run has not settled). Not a result: it needs the whole closed-loop run, and a
transistor loop that locks (docs/notes/loop_lock.md). The model's start vctrl for the same holdover
frequency was 0.689 V against the transistors' 0.648 V: its band table reads band 10 about 8 MHz low against
the loop's tank (which carries the outbuf cell and the second divider, not their estimates; a guess).

## 3. No lock flag in some cold starts with the repaired blocks (tt, ratio 32)
What failed: with the record that the model bench measured at tt on the repaired cells (2026-12-19,
`signoff sim signoff/ebsampleclock.toml model --corner tt --at ratio=32`; bandwidth 6.55 MHz, phase margin
56 deg), the sequence raised no lock flag within 100 us for seeds 2, 4, 5, 6 and 7 of the eight.
Cause (seen in the model's trace of seed 2, printed per ref4 cycle): the binary search alone ended on band
9, where 8.0 GHz needs vctrl under the 0.2 V floor; the loop sat at the floor, 460 ppm low.
Fix: the model's band search now ends as the logic's does (rtl/ebsc_ctrl.sv, SEARCH: the slowest code still
fast and the next counted over two windows each, the nearer kept). Seven of eight seeds then lock, in
21.0 to 22.9 us (band 10 or 11).
Still failing: seed 5. Its trace (band 10) settles at 7.99636 GHz with vctrl 0.430 V, dz = 1 in every
ref4 cycle printed and no helper charge: the helper's phase error does not seem to walk out of the dead
zone although div slips about 7 ps per ref4 cycle. Cause not seen yet (a guess: the plant's helper phase
is read modulo a period that hides the slip); cold_start and relock stay without a value meanwhile.
