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

## 4. No lock flag in some cold starts with the repaired blocks (tt, ratio 32)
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
The guess was wrong; the cause is in section 7 (the 455 ppm is the frequency at the ref4 edge, which misses
the helper's kick; the VCO is phase-locked on average).

## 5. Phase margin 49.6 deg at fast, ratio 31 (filter R 4.5 kohm, C1 20 pF)
What failed: model.phase_margin_deg 49.6 deg at fast, ratio 31 (row: at least 50); 52.0 at fast, ratio 32,
54.3-56.0 at tt and slow (`signoff sim signoff/ebsampleclock.toml model --corner C --at ratio=N`, all six,
2026-12-19, schematic).
Cause (from the six records the bench wrote, params.json, and model/loop.py): at fast, ratio 31 the
crossover sits lowest against the filter's zero. Loop gain K = Kpd_rad D Gm 2 pi Kvco (per second per ohm):
tt32 5.6e3, tt31 5.1e3, fast32 6.0e3, fast31 5.0e3, slow32 3.4e3, slow31 3.1e3; at fast, ratio 31 the
target lies in band 27, where Kvco is 146 MHz/V (162 at ratio 32, band 20; 201 at tt, ratio 32). The zero
1 / (2 pi R C1) is 2.21 MHz at fast against 1.77 MHz at tt: rppd (4.00 against 4.48 kohm) and cmim
(18.0 against 20.0 pF) are both low at fast, R C1 72 ns against 90 ns. So the crossover over the zero
was 3.55 / 2.21 = 1.61 at fast31 (58.2 deg of lead), 1.88 at fast32, 2.35 at tt32 (67 deg). At fast31's
crossover the other lags are the shunt pole of R with C2 (52.7 MHz: 3.9 deg), the OTA (116 MHz: 1.8 deg),
the varactor feed (285 MHz: 0.7 deg) and the hold and sampling (about 2.2 deg): 58.2 - 8.6 = 49.6 deg.
It is not the third pole nearing the crossover (the guess of signoff/pending): the crossover is low there,
and the zero's lead is what is short.
Fix: R 5.5 kohm (rppd l = 42.2 um), C1 36 pF (6 x 63.2 um square), C2 0.1 pF kept (cells/lpf.sch): the
zero moves 3.9-6x under the crossover at every corner. Chosen on the six records with the filter scaled by
each corner's measured factor: phase margin at least 53 deg everywhere, the bandwidth inside 4-8 MHz with
margin at both ends (slow, ratio 31 sets the low end, tt, ratio 32 the high end), the fault of half R
(tests/faults/lpf_half_r.patch) still under 50 deg at one corner at least, and then the fastest settling
(section 6). Bandwidth 5.7 MHz at tt is out of reach: the bandwidth's spread over the six points is 1.7x
(from K), so with tt32 at 5.7 MHz slow31 would fall to about 3.4 MHz.
Measured by the model bench on the new cell (same command, all six, 2026-12-19, schematic):
| corner, ratio | crossover MHz | phase margin deg | bandwidth MHz | jitter ps (estimate) | cold start us | relock us |
|---|---|---|---|---|---|---|
| tt, 32 | 4.82 | 66.4 | 7.40 | 0.130 | no flag, seeds 1, 2 (others 22.0-23.7) | 2.78-4.61 |
| tt, 31 | 4.35 | 66.8 | 6.54 | 0.139 | no flag, seed 6 (others 21.9-24.8) | 2.99-4.70 |
| fast, 32 | 4.66 | 65.4 | 7.07 | 0.124 | no flag, seeds 1-8 | - |
| fast, 31 | 3.88 | 65.2 | 5.74 | 0.137 | no flag, seeds 1-3, 5-7 (4: 20.6, 8: 23.1) | no flag after those two |
| slow, 32 | 3.32 | 68.2 | 4.79 | 0.161 | 23.6 (worst of 8) | 4.98 (worst of 8) |
| slow, 31 | 3.05 | 68.1 | 4.36 | 0.171 | 24.8 (worst of 8) | 5.76 (worst of 8) |

The bench stops at the first seed without a flag (it prints lock_flag_missing_seed); the per-seed figures in
the last two columns come from model.sequence run on the records the bench wrote (params.json), eight seeds,
the same code the bench runs.
The fault tests/faults/lpf_half_r.patch, remade on this cell (rppd l = 21.1 um), on a patched copy of the tree
(`make netlists`, then `signoff sim signoff/ebsampleclock.toml model --corner fast --at ratio=31`,
2026-12-19): R 2.47 kohm, phase margin 46.0 deg (row missed), bandwidth 3.74 MHz; the model on the other
records with R halved gives 48.9 deg at fast, ratio 32 and 50.2-53.9 deg at tt and slow (not run by the bench).

## 6. Settling time of the closed-loop bench's start
Run: `python3 -m model.settle PARAMS.json` (model/settle.py) on the record the model bench wrote at tt
(ratio 32 and 31, new filter, 2026-12-19): the plant starts in the band of the target with the VCO edge
20 or 25 ps before or after the detector's zero and the VCO -50, 0 or +50 ppm off (the preset's residual
error), OTA and helper enabled, and the frequency error is read as loop.freq_error_ppm is (the last 16
reference cycles, 64 ns).
Result: under 10 ppm from 340 ns on at ratio 32 and 368 ns at ratio 31 (worst of the twelve
starts: +25 ps with +50 ppm); the previous filter gave 348 ns at tt, ratio 32 (same starts). The
closed-loop bench needs a run of at least that length at tt (benches/loop.py TSTOP; its 200 ns run is
too short). Shape of the response (ratio 32, +25 ps, +50 ppm): 404 ppm over the first 64 ns, through zero at 160 ns,
then the tail of the slow pole by the zero, of the other sign, peaks at 17 ppm near 220 ns and decays with
about 180 ns: the tail sets the settling time.
Alternatives seen on the same records (same starts, tt, ratio 32): among the filters with at least 53 deg,
4-8 MHz with margin, and half R under 50 deg somewhere, settling spans 330-380 ns (R 4.8-5.8 kohm,
C1 22-38 pF); a higher R settles faster but takes the bandwidth at tt32 to 8 MHz. A filter with
C1 of 60-80 pF (R 5.8 kohm) keeps the tail under 10 ppm and settles in 165-180 ns, but with it half R
leaves 61 deg at its worst corner (the fault would not fail phase_margin), and the helper's fixed charge
moves the frequency 2x less per pulse (model relock up to 7.3 us with the present sequence, against up to
5.6 us with R 5.5 kohm and C1 36 pF and up to 5.9 us with the old filter, in the seeds that lock).

## 7. No lock flag: the sampling loop holds div just outside the helper's dead zone
What failed: with the previous filter, seed 5 at tt32 (section 4), seed 1 at fast31 and tt31 raise no lock
flag within 100 us; with the new filter seeds 1, 2, 9 and 14 of 16 at tt32, and every seed of 16 at fast
(model.sequence on the old records with the filter scaled); on the new cell's own records, section 5's table.
Cause (seen in the model's trace, per reference edge and per ref4 cycle: div against ref4 delta, dz, the
helper's charge, vctrl, v_c1, the detector's dt, printed from model.plant run on the bench's records):
the VCO is phase-locked at the right harmonic, and div sits at the edge of the dead zone, in a periodic
sliding state. tt32, seed 5, old filter, from 60.03 us on, a period of 5 ref4 cycles (80 ns): delta
116.4, 123.6, 130.5 ps (dz = 1), 136.3 ps (dz = 0, an up pulse of 267 fC), 110.6 ps (dz = 1), and again;
the detector's dt swings -14.4 to +11.3 ps, on average about 18 ps early of its zero (16.1 ps), so that the
OTA returns the helper's mean charge; the VCO's phase e gains 0.205 cycles in the
cycle of the pulse (vctrl +330 mV on C2, relaxing through R in about 3.6 ns) and gives it back over the
next four. The frequency read at the ref4 edges is 233-461 ppm low, but over the period the VCO is exactly
on target: the 455 ppm of section 4 is the edge-time reading that misses the pulse's kick. fast31, seed 1:
the same with a period of 2 ref4 cycles (delta 134.8 ps, pump; 120.4 ps, no pump). The lock counter never
sees 32 dz samples in a row.
The mechanism: once the detector holds the phase, div against ref4 can only sit at n VCO periods (125 ps at
8 GHz) from the detector's lock point; the helper stops at the dead zone's edge, and if the nearest lock
point lies just outside it, each pulse moves the VCO by q R Kvco = 0.17 (fast31) to 0.29 (tt32) of a
cycle (new filter; 0.14 to 0.24 with the old), less than the half cycle that would carry it over to the next lock point inside, and the detector
pulls it back before the next ref4 edge. Neither the model nor the logic's sequence makes it: the same
failures come with the charge spread as a 9.5 ns current pulse (the cp's one-shot) instead of a step on
vctrl (seeds 1, 2, 9, 14 at tt32, all 16 at fast31, new filter), and the logic counts dz as the
specification asks. Holding the OTA off for K ref4 cycles after a dz-low sample (tried in the model's
sequence: K = 8 and 16 with the old filter, 16 and 24 with the new) clears some seeds and not others, and
stretches relock to 6-99 us: not a fix.
What would fix it (model what-if, not a measured cell): a helper charge that moves the VCO half a cycle in
one pulse, q R Kvco >= 0.5, about 3x today's. On the six records of the new filter (the bench's eight
seeds, q_helper_c scaled): with q x 3 (720-860 fC) every seed locks, cold start 20.2-23.3 us, relock
1.97-4.13 us (fast31, seed 7, over 4 us); with q x 3.5 (tt32, fast32, fast31, slow31 run) every seed locks,
cold start 20.3-22.9 us, relock 1.86-3.73 us. With q x 2.5 relock reaches 10 us at fast31 (scaled records,
16 seeds). The charge is the cp cell's (cells/cp.sch, its one-shot's capacitor and currents).
Open: cold_start at tt and fast and relock everywhere stay unmet until the cp's charge is raised; relock at
slow (4.98 and 5.76 us today) is the helper's pull-in after the random restart phase.

## 8. Settling of the closed-loop start: 340-368 ns at tt with C1 36 pF
What failed: with R 5.5 kohm, C1 36 pF the closed-loop bench's start (section 6) needed 340 ns at tt, ratio 32
and 368 ns at ratio 31 to read under 10 ppm; at 12-17 ms per 2.5 ps step the run length sets most of CI's time.
Cause (section 6, on the model's time response): the slow closed-loop pole beside the filter's zero leaves a
tail of the other sign, 17 ppm at its peak near 220 ns, that decays with about 180 ns; the main loop itself is
under 10 ppm by about 160 ns.
Fix: R 5.7 kohm (rppd l = 43.7 um), C1 80 pF (10 x 73.0 x 73.0 um of cmim, 53.3e3 um2), C2 0.1 pF kept
(cells/lpf.sch). Chosen on its merits: bandwidth inside 4-8 MHz with margin at both ends, phase margin, and
then the fastest settling, with no regard to which fault it catches (section 10 for the fault). Search
(model what-ifs on the bench's records with the filter scaled by each corner's measured factor, same starts
as section 6, 2026-12-19): the settling time falls steeply once C1 is large enough that the tail stays under
10 ppm, then stays flat. On the records of R 5.7 kohm, C1 70 pF (the model bench, all six points): 70 pF leaves
fast, ratio 31 at 328 ns (its C1 is 63 pF at that corner); 76, 80, 90 and 100 pF give 164 / 180 / 176 / 212 /
216 / 228 ns (tt32 / tt31 / fast32 / fast31 / slow32 / slow31) within 4 ns; R sets the bandwidth (R 5.9 kohm takes
tt32 to 7.76 MHz for 4 ns less settling; on section 5's records R 5.0 kohm with C1 70 pF put slow31 at 3.67 MHz). 80 pF keeps 5 % over the C1 where
fast sets the tail. The cost is relock: with the same helper pulses, relock is 13-20 % longer with C1 80 pF than
with 36 pF, and neither meets 4 us at fast, ratio 31 (section 9).
Measured by the model bench on the new cell (`signoff sim signoff/ebsampleclock.toml model --corner C --at
ratio=N`, all six, 2026-12-19, schematic); settling from `python3 -m model.settle PARAMS.json` on each record;
cold start and relock with today's helper charge (q_helper_fc of the record: 266 / 241 / 287 fC at tt / fast /
slow) from model.sequence on the same records, the bench's eight seeds:
| corner, ratio | crossover MHz | phase margin deg | bandwidth MHz | settling ns (10 ppm) | cold start us | relock us |
|---|---|---|---|---|---|---|
| tt, 32 | 4.97 | 71.1 | 7.35 | 164 | no flag, seeds 3, 6, 8 (others 24.1-25.6) | no flag, seed 2 (others 4.67-7.09) |
| tt, 31 | 4.48 | 72.1 | 6.42 | 180 | no flag, seeds 1, 7 (others 20.5-26.1) | no flag, seeds 2, 3, 6 (others 4.96-6.72) |
| fast, 32 | 4.68 | 71.9 | 6.67 | 176 | no flag, seeds 1, 2, 4-7 (3, 8: 21.5-23.8) | no flag after seeds 3, 8 |
| fast, 31 | 3.71 | 73.2 | 5.05 | 212 | no flag, seeds 2-5, 7, 8 (1, 6: 20.8-25.8) | no flag, seed 1 (6: 5.10) |
| slow, 32 | 3.55 | 73.8 | 4.87 | 216 | 21.0-24.5 (bench) | 2.96-7.38 (bench) |
| slow, 31 | 3.35 | 74.2 | 4.53 | 228 | 21.6-25.4 (bench) | 2.88-7.31 (bench) |

The worst start is +25 ps with -50 ppm at every point. The closed-loop bench's run needs at least 164 ns at tt,
ratio 32, 180 ns at tt, ratio 31, 176 ns at fast, ratio 32 and 216 ns at slow, ratio 32 (212 ns at fast, ratio 31,
228 ns at slow, ratio 31), against 340 / 368 ns with C1 36 pF. With today's charge the larger C1 makes relock
slower where it locks (slow: 7.38 / 7.31 us against 4.98 / 5.76 us with 36 pF and 6.88 / 6.99 us with 70 pF):
each helper pulse leaves Q / C1 on the capacitor, 2.2x less than with 36 pF. Section 9 gives the charge that
locks every seed with this filter.
The model bench at slow needed a change to run on this tree: its helper deck's initial solution passed through
a singular matrix at the filter rppd's internal node (warning in helper_c0.log and helper_c1.log; the bench
fails a run on it), with this filter and also with R 5.5 kohm, C1 36 pF on the same tree (deck rerun by hand).
benches/model_helper.sp now sets the node between R and C1 to 0.6 V as well as vctrl (.ic): no warning, and the
charges of the rerun deck agree within 0.1 fC with those of the run that warned.

## 9. The helper's charge for the filter of section 8 (model what-if, not a measured cell)
Question: the fixed charge Q per surviving pulse with which every seed reaches the lock flag at all six points
with cold_start <= 30 us and relock <= 4 us, and the pulse current I and length T that the filter tolerates.
Run: model.sequence (cold_start, relock: the bench's code and eight seeds) on the six records of section 8,
with q_helper_c set, and the charge given as a current pulse I = Q / T of T = 12 ns from the ref4 edge
(the plant's step on vctrl replaced by that current into vctrl for T; everything else as recorded), 2026-12-19.
The vctrl kick of a pulse is about I R (C2 with R settles in R C2 = 4.6 ns; the ramp on C1 adds I T / C1, about
10 mV). Kept inside the control range 0.2-1.0 V from a mid-range 0.6 V: I R <= 0.4 V, so I <= 0.4 V / R =
70 uA at tt (R 5.68 kohm), 79 uA at fast (5.07), 63 uA at slow (6.34); with T = 12 ns, Q_max = 0.4 V x T / R =
845 fC at tt, 947 fC at fast, 757 fC at slow. The phase one pulse moves the VCO is Kvco x R x Q = Kvco x (I R)
x T, at most 0.70 cycle at fast, ratio 31 (146 MHz/V) with these bounds.
Q_min (every seed of eight raises the cold-start flag; runs at 400-1000 fC in steps of 100 fC, T 12 ns):
| corner | Q with a missing flag | Q_min (all flags) | cold start us at Q_min | Q_max (I R = 0.4 V, T 12 ns) |
|---|---|---|---|---|
| fast (32, 31) | 600 fC: 32 seeds 2, 3, 5, 8; 31 seeds 1, 2, 4, 7 | 700 fC (Kvco R Q 0.52 at ratio 31) | 20.9-25.4 | 947 fC |
| tt (32, 31) | 400 fC: 32 seeds 3-8; 31 seeds 1, 5, 7 | 500 fC (0.52 at ratio 31) | 20.6-24.7 | 845 fC |
| slow (32, 31) | none at 400 fC | 400 fC or less (not run lower) | 21.1-24.5 | 757 fC |

So each corner has a window (fast 700-947, tt 500-845, slow under 400-757 fC), but one charge that keeps today's
spread over the corners (fast 0.905x, slow 1.078x of tt, cells/cp.sch) has none: fast needs tt's at least
773 fC, slow needs it at most 702 fC. A pump current set as a voltage over an rppd resistor (I = V / R_p) keeps
I R constant over the corners and fits every window. With I R = 0.30, 0.35 and 0.38 V (T 12 ns) every seed locks
at all six points:
| I R | Q at tt / fast / slow fC | I at tt uA | cold start us (six points) | relock us (six points, worst seed) |
|---|---|---|---|---|
| 0.30 V | 634 / 710 / 568 | 52.8 | 20.7-25.3 | 4.37-6.02 (fast31 6.02, fast32 5.87, slow32 4.98) |
| 0.35 V | 739 / 828 / 662 | 61.6 | 20.6-24.6 | 4.16-5.42 (fast31 5.42, fast32 5.17, slow32 4.78, slow31 4.70, tt32 4.32, tt31 4.16) |
| 0.38 V | 803 / 899 / 719 | 66.9 | 20.5-24.2 | 4.05-5.17 (fast31 5.17, fast32 5.09, slow32 4.77) |

Recommended: I R = 0.35 V with T = 12 ns (about 62 uA at tt, 55-69 uA over the corners; 739 fC at tt, 662-828 fC),
which leaves 0.05 V to the 0.4 V kick bound and Q 18 % over fast's Q_min. The pulse ends 4 ns before the next
ref4 edge. A shorter pulse needs more current for the same Q: at T 10 ns the bound is Q <= 704 fC at tt and 789 fC at
fast, under fast's 700 fC with no margin.
Not met: relock <= 4 us at fast (both ratios) and slow, ratio 32 with any charge the kick bound allows (fast31
best 5.15 us at 1000 fC, already over the bound), and tt only over its bound (3.94-4.05 us at 900-1000 fC). With
the charge as a step on vctrl (the plant's own model, no kick bound) relock is 10-20 % shorter (fast31 4.35 us, slow32
4.14 us, tt32 3.82 us at 850 fC) and still over 4 us at fast31. C1 moves it: with C1 36 pF and the same 12 ns pulses
(700 / 850 fC) relock is 4.70-5.22 us at fast31, 3.97-4.03 us at slow32, 3.34-3.55 us at tt32, 13-20 % shorter
than with C1 80 pF; no C1 from 36 to 80 pF meets 4 us at fast31. Why relock takes 2.5-5.5 us when one pulse
moves the VCO more than half a cycle (the restart leaves div up to 64 VCO cycles from its lock point, about
1 us at one cycle per pulse) is not yet seen in a trace; a guess: the detector samples three times during each
12 ns pulse and the OTA returns part of the kick before it has carried the VCO over the next lock point.

## 10. The filter fault with C1 80 pF
tests/faults/lpf_half_r.patch (the zero resistor drawn at half its length, rppd l = 21.85 um) on a patched copy of
the tree (`make netlists`, then `signoff sim signoff/ebsampleclock.toml model --corner tt --at ratio=32`, 2026-12-19,
schematic): R 2.86 kohm, crossover 2.61 MHz, bandwidth 3.53 MHz (row bandwidth missed: at least 4), phase margin
69.4 deg (row met). With C1 80 pF the zero stays far under the crossover, so the margin no longer falls; the
loop gain through R halves and the bandwidth falls under the row instead. signoff/ebsampleclock.toml's [[fault]]
entry now names spec:bandwidth. On the other records of section 8 with R halved (model, not run by the bench) the
bandwidth is 2.38-3.51 MHz at all six points (phase margin 62.6-69.3 deg).

## 11. Agreement with the transistor loop (sign-off run, commit 46c828b, 2026-12-19)
Bench `agreement` (`signoff run`, schematic): the model from the same start as the transistor loop
(band, holdover frequency and the phase at the first reference edge), the phase compared at every
reference edge over 200 ns: step_error_pct 10.1 at tt (start error 26.7 ps, met) and 22.4 at fast
(start error 25.4 ps, worst at reference edge 11, over the 20 % row); at slow the transistor deck found
no operating point (docs/notes/loop_operating_point.md), so there is no figure.
What the two phase records show (the transistor run's loop.txt and model_phases() from the bench's
params.json, read again by hand): the transistor loop's phase starts to move one reference edge later
than the model's (-9.8, -10.4, -8.3 ps against -9.8, -9.4, -8.0 ps at fast), then climbs about 1.3 ps per
edge against the model's 2 ps in the first ten edges, so it trails the model by about four edges at fast
(2.8 ps against 6.2 ps at edge 10) and by one to two at tt; both end within 0.2 ps of each other. The
transistor phase also carries the +-0.7 ps alternation of the sampling instants at half the reference rate
(docs/notes/loop_lock.md), which the model does not hold; the refbuf now clocks its /4 from its own
inverter, and the refbuf bench reads that alternation as +-0.05 ps or less (docs/notes/refbuf.md; the
agreement bench has not been run with it).
Cause: not found. Guesses, not checked: the detector's and the OTA's gains at a 25 ps error are lower
than the small-signal figures the model takes (measured at the lock point), and the OTA's enable 1 ns
after the first reference edge plus its 2.5-7 ns switch delay is not in the model's start.

## 12. Relock after standby over 4 us: the helper slews a whole divider period through C1
What failed: model.relock_us 4.18 us at fast, ratio 31, 4.53 and 4.14 us at slow, ratio 31 and 32 (row: at most
4 us; 3.71-3.87 us at tt, 3.79 us at fast, ratio 32), worst of eight seeds, on the 0.9 pC pump and the 80 pF filter
(`signoff sim signoff/ebsampleclock.toml model --corner C --at ratio=N --out build/signoff/model-C-N`, all six,
2026-12-19, schematic).
Cause (seen in the model's traces: `python3 -m model.relock_trace PARAMS.json --no-align --cycles FILE`, on the
params.json of those runs; model/relock_trace.py splits the time from the wake to the flag and prints one line
per ref4 cycle: div against ref4, dz, the pump's charge, vctrl, v_c1, the frequency error, the detector's sample):
- the start (OTA and pump off, START_REF4) is a fixed 0.512 us and the dz count a fixed 0.516 us at every point
  and seed; the rest, 1.48-3.50 us, is the pull-in after the handover;
- the standby costs little: the droop is -0.3 to -10.3 mV (the leakage charges vctrl), the VCO
  restarts within 24-196 ppm of the target (slow31 seed 8: +23.7 ppm at vctrl 0.512 V; fast31: 10.3 mV, +196 ppm);
- the pull-in follows the divider's restart phase: the divider restarts at a random phase and the pfd reads it
  over its whole range, up to a full div period (the plant reads div early by 29-126 VCO cycles at the eight
  seeds); relock 2.34-3.30 us at 29-43 cycles, 2.94-3.36 us at 64-66, 3.17-4.53 us at 100-126 (all six points);
- the slew runs through C1. slow31 seed 8 (the worst, 4.528 us), from the wake: 0.53-1.98 us, 90 down pulses
  carry div over 122 cycles; vctrl reaches its 0.2 V floor at 1.40 us (44 cycles there) and v_c1 falls from
  0.512 to 0.086 V, so when div meets ref4 at 1.98 us the VCO is 8590 ppm (67 MHz) slow; 1.98-4.01 us, 38 up
  pulses bring v_c1 back to 0.50 V while div sits at +0.8 to +2.3 cycles on the dead zone's edge (half-width
  1.57 cycles), the frequency error pushing it out again and again: dz-low cycles break the count until 4.01
  us; flag at 4.53 us. Slew 1.47 us, recovery 2.03 us. The same shape at every seed and point (one reversal,
  26-138 pulses down, 15-47 up; vctrl on the floor for up to 145 cycles at fast31);
- neither the helper's charge nor the OTA's timing changes that: a helper that slews N cycles with a fixed
  charge per pulse puts N pulses on C1 and has to take them off again. With the restart phase set by hand (a
  what-if on the slow31 and fast31 records, start 13 cycles) relock is 0.72-1.23 us from 0 cycles, 1.3-1.7 us
  from 8, 1.6-2.0 us from 12: any slew of more than a few cycles costs about 0.1 us per cycle. Holding the OTA
  off until the first dz, or the pump paced to every second or third cycle after the handover, moved the worst
  seed by at most 0.16 us one way or the other (with the fix below, fast31: 2.98 / 3.04 / 3.81 against 3.14 us):
  not kept.
Fix (logic, rtl/ebsc_ctrl.sv WAKE; model/sequence.py Aligner and align, the same decisions per clk cycle):
ALIGN, the divider's phase brought to ref4 by the divider itself before the handover. sel31 is inverted for one
clk cycle from a rising edge of div, so that one div period is 4 VCO cycles shorter (ratio 32: /124 once) or
longer (ratio 31: /128 once), with the VCO and the filter untouched; the detector (OTA on, pump off) holds the
VCO meanwhile. The logic samples ref4 at each rising edge of div (two flops): 1 when ref4 rose within the half
period before div's edge. Steps every clk cycle in the far half, every second cycle in the near half; ALIGN
ends at the first decision that sees dz = 1 or sees ref4's edge passed, with one step more already made
(a decision sees the steps up to four cycles back). That last step puts div past the pfd's zero in the
direction of the steps even if the logic's ref4 sample is skewed against the pfd by up to one step (0.5 ns),
and only past its zero does the pfd read the phase the short way (its reading keeps a whole-cycle memory: a
stop just before it leaves a reading of almost a whole period). A crossing seen within two near-half steps of a
start in the near half is not trusted (div may have restarted just past the pfd's zero): the steps go round
the whole period. Time-out 127 clk, then the handover in any case. Then the helper pulls in the last 0-8 cycles.
The step in the transistors: benches/divider_step.sp (a new design bench: the divider chain of benches/divider.sp
with sel31 inverted for one period from 0.5 ns after a rising edge of div, as the logic's flop sets it;
`signoff sim signoff/ebsampleclock.toml divider_step --corner C`, tt, slow and fast, 2026-12-19, schematic), in
VCO cycles against 128 (124): the period in which sel31 is inverted moves by +0.08 / -0.13 / +0.08 at ratio 32
(tt / slow / fast) and -0.08 / +0.14 / -0.08 at ratio 31 (the tspcdiv's delay differs by about that between
its modes: benches/divider.sp, delay_ns and delay31_ns), the next one by -4.08 / -3.87 / -4.08 and +4.08 /
+3.86 / +4.08, the one after by under 0.001; the two together are -4.000 and +4.000 at every corner. The
tspcdiv takes its mode while div is low and counts it in the next period (hand runs of the same circuit at tt:
a pulse over the first half of a period only had no effect; one over the second half only stepped the next
period), so a step set at div edge k
moves edge k + 2: the logic's decisions and the model count that latency. sel31 changes while div is high,
where it has no effect: no count is cut.
Other fixes weighed: the helper's charge is already at the kick bound of section 9 (about 0.5 V of I R
against 0.4 V, docs/notes/cp.md); the leakage's droop is at most 10.3 mV (196 ppm); the start wait and the dz count are 1.03 us together and set by the bias and
the specification; the short way alone (the pfd reading at most half a period) would leave 2.7-3.0 us (a what-if
with the restart phase folded); a divider reset released on ref4 needs a reset in the tspcdiv and the cmldiv2
cells and still leaves their release delay (0.5-1 ns, 4-8 cycles) to the helper.
Figures (the model bench on this tree, `signoff sim signoff/ebsampleclock.toml model --corner C --at ratio=N
--out build/signoff/model-new-C-N`, all six, 2026-12-19, schematic; cells unchanged, so every measured parameter
and the loop's figures are those of the runs before):
| corner, ratio | relock us (worst of 8), before | after | ALIGN ends (dz / crossing) | cold start us | bandwidth MHz | phase margin deg | jitter ps (estimate) |
|---|---|---|---|---|---|---|---|
| tt, 32 | 3.712 | 2.240 | 3 / 5 | 22.37 | 7.35 | 71.1 | 0.128 |
| tt, 31 | 3.872 | 2.528 | 2 / 6 | 22.88 | 6.42 | 72.1 | 0.136 |
| fast, 32 | 3.792 | 2.288 | 0 / 8 | 22.82 | 6.69 | 71.9 | 0.118 |
| fast, 31 | 4.176 | 3.136 | 0 / 8 | 23.55 | 5.10 | 73.1 | 0.132 |
| slow, 32 | 4.144 | 2.496 | 1 / 7 | 22.88 | 4.88 | 73.8 | 0.156 |
| slow, 31 | 4.528 | 2.608 | 6 / 2 | 22.56 | 4.37 | 74.3 | 0.166 |

Every row of the bench is met at all six points; cold start, bandwidth, phase margin and jitter are unchanged
(the cold start has no ALIGN). What is left of the relock (python3 -m model.relock_trace on the new records):
start 0.512 us, ALIGN 0.11-0.78 us, pull-in 0.03-1.40 us, count 0.516 us; div at the handover 3-8 VCO cycles
past ref4 (early at ratio 32, late at 31). The worst, fast31 seed 5 (docs/notes/traces/relock_fast31_seed5_after.txt):
ALIGN takes div from 100 cycles early to 7.1 cycles late in 28 steps (0.70 us); the helper then gives 8 up pulses
(div into the dead zone, half-width 0.80 cycles at fast, 0.10 V more on C1, +2200 ppm) and 16 down pulses while
the OTA takes the C1 charge off: 1.40 us. slow31 seed 8 (before 4.528 us, after 2.608 us;
docs/notes/traces/relock_slow31_seed8_before.txt and _after.txt): the restart lies 2.2 cycles past ref4's edge
with the pfd reading it as 121.8 cycles early; ALIGN goes round the whole period (33 steps, 0.77 us), vctrl stays
within 0.49-0.58 V, 8 helper pulses.
Robustness (model what-ifs on the same records, 2026-12-19; not the bench): with the logic's ref4 sample
skewed against the pfd by -3, -1.5, +1.5 or +3 VCO cycles (-0.39 to +0.39 ns), and with the restart read the
other way by the pfd (div late by up to a whole period instead of early; a guess about the real pfd: in standby
ref4 keeps setting its up flip-flop, so the first div edge after the restart resets it and ref4 leads from then on,
not seen in a transistor run), the worst of eight seeds over the six points is 3.71 us (fast31, skew -3 cycles,
div late); without skew 3.14 us (the bench's reading) and 2.70 us (div late). The scheme holds while the skew
stays under one step (0.5 ns): a limit for the logic's flow (the sampling flop's clock against its ref4 input,
against the pfd's inputs), which has not run yet.
The logic bench (make logic: rtl/ebsc_ctrl.sv around model/plant.py with Params.typical(), the bench's clk now
following the plant's divider phase and sel31 reaching the plant two ref4 periods late, as the tspcdiv counts it):
standby_1ms_wake 1.637 us (was 3.637), standby_wake_phases worst of eight 1.988 us (was 4.228, a listed miss,
now off tb/listed_misses.txt); every case passes; make reset: unknown_bits = 0.
Not done: ALIGN runs only after a wake; the handover after a loss of reference (CHECK to TRACK, ref_return_relock
5.49 us on the logic bench, 4.62 us before with the clk at an arbitrary phase, no row) still leaves the divider's
phase to the helper. The model's start wait (START_REF4, 0.512 us) is kept: the logic's own wake is the bias's
turn-on (78-144 ns, benches/bias.sp) plus 2 + 8 clk (0.18 us), so the model's figure keeps about 0.2 us of margin.

## 13. Agreement at fast: the model's Kvco was the chord, the loop runs in the tuning curve's trough
What failed: agreement.step_error_pct 22.4 % at fast (section 11). Rerun on this tree with the detector's outputs,
ota_en, the OTA's switch gate enh, the filter's C1 plate vz and rst saved in the closed-loop run (`PATH=$PWD/build/venv/bin:$PATH
MODEL_BENCH_PARALLEL=1 signoff sim signoff/ebsampleclock.toml agreement --corner fast --out build/signoff/agree-fast1`,
2026-12-19, schematic): 22.38 %, worst at reference edge 11, start error 25.41 ps, band 20, vinit 0.54495 V.
Cause (seen in that run's loop.txt and agreement_phases.txt):
- vctrl followed the model: at the sampling instants it fell 13.6 / 19.4 / 23.4 / 25.2 mV by edges 1-4 against the
  model's 13.9 / 22.1 / 24.8 / 25.1 mV, and the charge on C1 (vz) 0.05 / 0.22 / 0.45 / 0.70 mV against 0.07 / 0.27 /
  0.52 / 0.78 mV. The VCO moved less for it: its frequency over each 32 VCO cycles against the mean vctrl over the same
  time (20-190 ns, vctrl 0.520-0.547 V) has a slope of 108 MHz/V, where the model takes 162.6 MHz/V, the chord of
  the tank deck's transients at 0.45 and 0.75 V in band 20. 108 / 162.6 = 0.66 is the ratio of the two phase
  records' climb in the first ten edges (1.3 against 2 ps per edge).
- The tuning curve in band 20 at fast (the model bench's tank deck, 50 mV steps, record of build/signoff/agree-fast2;
  the same in a hand run of ten transients of that deck, build/work): 170 / 140 / 113 / 103 / 147 / 222 / 251 MHz/V over 0.40-0.45 ... 0.70-0.75 V: a trough of
  103-113 MHz/V at 0.50-0.60 V between the steps of the two varactor pairs (docs/notes/vco.md, gates on vgl and
  vgh), where the loop deck runs. The loop deck's frequency lies 1075 ppm above the model's band at the same vctrl
  (band_shift_ppm below), so the model's band table put the start at 0.577 V; the trough holds both.
- The guesses of section 11, checked:
  (a) the detector and the OTA at large errors: the charge that the OTA puts into vctrl held at 0.6 V over one
  reference period, against the VCO edge's offset from the detector's zero (hand runs of the model bench's
  detector deck, benches/model_cspd.sp as the bench expands it, with the bench's tank amplitude, at fast; at tt
  the same deck with the tt corner's header and 0.62 V; the charge over the third reference period), as a share of
  the model's Gm D T_ref Kpd T/(2 pi) sin(2 pi (dt - offset)/T) with the bench's record at that corner:
  | error ps | -29 | -24 | -19 | -14 | -9 | -4 | +6 | +11 | +16 | +21 | +26 |
  |---|---|---|---|---|---|---|---|---|---|---|---|
  | fast | 1.03 | 1.07 | 1.07 | 1.09 | 1.14 | 1.23 | 0.91 | 0.76 | 0.76 | 0.80 | 0.88 |
  | tt | 0.93 | 0.93 | 0.95 | 0.99 | 1.07 | 1.21 | 0.95 | 0.97 | 0.93 | 0.92 | 0.94 |
  (tt errors -30 / -25 / -20 / -15 / -10 / -5 / +5 / +10 / +15 / +20 / +25 ps; near the zero the ratio grows with
  the OTA's offset, -0.6 fC per period at tt.) The held output alone (1.5 ns into the hold) against the model's
  gives 1.04-1.07 at fast and 0.89-0.92 at tt from -30 to -15 ps. On the side where the step runs (VCO early,
  -25 ps to the zero) the cells give 3-14 % more charge than the model at fast, not less; the characteristic is
  asymmetric (at fast 2.0-3.0 mV/ps over the 20 ps below the zero, 1.4-2.2 mV/ps over the 20 ps above it).
  (b) the OTA's start: in the loop ota_en crossed VDD/2 at 22.10 ns, 0.28 ns after the first sampling instant
  (21.82 ns); enh crossed 1.2 V at 24.60 ns and vctrl began to fall at about 24.4 ns, by 15.7 mV in 0.5 ns. The OTA's
  current of those 2.5 ns is not lost: the dummy side's switch opens at the edge and the current is held on the
  output node o until the output switch closes. In the model bench's OTA deck at fast (en through 1 kohm as the loop
  deck drives it, input held at +40 mV) o rose from 0.58 to 0.86 V before the close, and the output current peaked
  at 25.7 uA at the close (hand rerun of ota_on_pos with o, enh and dm written, build/signoff/model-fast32). In
  charge the OTA starts at its enable (ota_store_ns -0.03 at fast, +0.06 at tt); the switch closes after ota_on_ns
  2.14 ns at fast and 3.61 ns at tt.
  (c) "one reference edge later": the transistor phase's steps alternate, +2.1, 0.0, +2.6, +0.3, +2.7, +0.2, +2.7,
  +0.1 ps over edges 1-9: 1.3 ps per edge with the +-0.65 ps alternation of the sampling instants at half the reference rate
  (docs/notes/loop_lock.md); edge 1's -0.6 ps is that alternation.
Fix (model/, benches/model.py):
- The model bench measures the tuning curve of the target band: seventeen tank transients at vctrl 0.20-1.00 V in
  50 mV steps (they replace the two at 0.45 and 0.75 V, which stay points of it; the chord, the band table's anchor
  and the lock voltage of the noise and leakage runs are as before). The record holds the curve (tune_band, tune_v,
  tune_hz against the band's table frequency); the plant's VCO reads it (Params.band_frequency, Params.kvco with a
  control voltage: the slope of the curve's segment, other bands scaled by (f / f_band)^3), its phase over a step
  takes the slope at the step's start, and the step is halved until v_var moves by at most 5 mV over it (at most
  down to 50 ps).
- The OTA's switch-on: two transients of the OTA deck with en rising and the input held at +-40 mV give where its
  current starts to count (ota_store_s) and when the output switch closes (ota_on_s); in the plant the OTA's
  mirrors run whether it is enabled or not (cells/ota.sch switches only its output), its current is held on o from
  ota_store_s after the enable and goes onto vctrl, with the current from then on, at ota_on_s.
- The agreement's model start is the loop deck's own: the plant starts at the deck's preset vctrl (vinit), its band
  moved to the deck's holdover frequency there (band_shift_ppm), and its ota_en rises when the deck's does
  (ota_start_ns after the first sampling instant). Both phases at every edge go to agreement_phases.txt.
After the fix (`PATH=$PWD/build/venv/bin:$PATH signoff sim -j 1 signoff/ebsampleclock.toml agreement --corner fast
--out build/signoff/agree-fast2` and `... --corner tt --out build/signoff/agree-tt`, 2026-12-19, schematic):
| corner | step_error_pct | own end | worst edge | start error ps | band | kvco at vinit MHz/V (chord) | band_shift_ppm | ota_start_ns |
|---|---|---|---|---|---|---|---|---|
| fast | 8.79 | 4.76 | 43 | 25.41 | 20 | 112.8 (162.6) | +1075 | 0.28 |
| tt | 10.00 | 7.88 | 7 | 26.71 | 11 | 198.8 (200.8) | +1374 | -0.02 |
These two runs' plant integrated the phase over each step with the slope at its start, without the halving; the
committed plant, run by benches/model.py's compare() on the same two runs' records (params.json, the phases and the
timing run's holdover frequency), gives 8.46 % at fast (worst at edge 43) and 9.76 % at tt (worst at edge 7).
Remaining differences, seen in agreement_phases.txt: the +-0.65 ps (fast) and +-0.8 ps (tt) alternation of the
transistor's sampling instants, which the model does not hold (2.5-3 % of the step; signoff/pending
refbuf_alternation); at fast the model ends 1.0 ps above the transistor's even edges and 2.1 ps above its odd ones
(16.5-16.6 ps against 15.6 / 14.4 ps at edges 43-44): the transistor loop's mean phase at the end, 15.0 ps, lies
1.6 ps under the model's; cause not seen (a guess: the tank's waveform against the model bench's sine source, whose
zero crossing sets the detector's offset); at tt the model climbs about one edge ahead over
edges 3-13 (2.6 ps at edge 7, an odd edge), which the cells' 0.93-0.95 of the model's charge at -30 to -20 ps would
explain (not run in the model).
What moved, and what did not: the rows bandwidth, phase_margin, cold_start, relock and jitter are computed as before,
on the record's linear VCO (Params.linear: the chord, the OTA switched at once; the band table, the chord and the
noise and leakage runs' lock voltage as before); on the bench's tt, ratio 32 record the committed model gives
bandwidth, phase margin and crossover as the model of commit 28296b9 does, cold start 22.400 against 22.368 us and
relock 3.712 against 3.760 us (worst of eight seeds; the OTA's mirrors now run while it is disabled). The bench
prints beside them, for the record, the small-signal figures in the curve's band with Kvco where that band meets
the target. Model bench on this tree (`PATH=$PWD/build/venv/bin:$PATH signoff sim -j 1 signoff/ebsampleclock.toml
model --corner C`, tt and fast both ratios, slow ratio 32; 2026-12-19, schematic; slow, ratio 31 from the record of
the bench's run before its last change, build/signoff/model-slow, put in the committed record's form by hand), and
cold start and relock with the curve in the plant (a what-if, model.sequence on the same records, eight seeds):
| corner, ratio | curve's band | lock V (curve) | Kvco MHz/V chord / at lock | bandwidth MHz chord / at lock | phase margin deg chord / at lock | rows: cold start / relock us | with the curve in the plant: cold start / relock us |
|---|---|---|---|---|---|---|---|
| tt, 32 | 11 | 0.640 | 200.8 / 240.4 | 7.35 / 9.31 | 71.1 / 68.9 | 22.40 / 3.71 | 29.0 / 8.9, seed 1 no relock flag |
| tt, 31 | 16 | 0.520 | 184.3 / 132.2 | 6.42 / 4.39 | 72.1 / 74.1 | 22.88 / 3.94 | no cold-start flag for seeds 1, 2, 5-8, no relock flag for 3, 4 |
| fast, 32 | 20 | 0.621 | 162.6 / 146.8 | 6.69 / 5.92 | 71.9 / 72.5 | 23.07 / 3.97 | 30.4, seed 3 no flag / 10.6 |
| fast, 31 | 27 | 0.539 | 146.3 / 99.6 | 5.10 / 3.38 | 73.1 / 73.3 | 23.44 / 4.27 | 28.5 / 8.5 |
| slow, 32 | 3 | 0.548 | 218.2 / 222.2 | 4.88 / 4.99 | 73.8 / 73.6 | 22.88 / 4.14 | 25.5 / 7.0 |
| slow, 31 | 8 | 0.522 | 201.4 / 195.8 | 4.37 / 4.23 | 74.3 / 74.5 | 22.58 / 4.02 | 24.5 / 5.6 |
With Kvco at the lock voltage the bandwidth leaves 4-8 MHz at tt, ratio 32 and at fast, ratio 31. The cause is in
the circuit: the oscillator's tuning curve in the target band ripples 1.7x (tt, slow) to 2.4x (fast) over
0.3-0.8 V (143-245, 148-248 and 103-251 MHz/V at tt, slow and fast, ratio 32; humps near 0.3 and 0.65-0.75 V, the
trough at 0.4-0.6 V), and the loop's bandwidth follows where in it the lock falls; the loop deck's frequency at its
preset lies 1075 (fast) and 1374 ppm (tt) above the model's band at the same vctrl, 55-75 mV of vctrl, so the lock
voltage itself is known only to that. The cells are unchanged. Cold start and relock with the curve are not the rows
either: each helper pulse steps vctrl by Q / C2 (about 1.1 V, clipped at 1.0 V, model/plant.py), so the curve's
flat top (23-83 MHz/V at 0.95-1.0 V) sets each pulse's kick; against the cp's 10 ns current pulse (section 9) that
step is too coarse a helper for this reading: the what-if shows how much the pulses' kick hangs on the curve's top,
not what the loop would do.

Not kept (2026-12-19): the agreement bench with this model at slow, on the tree with the refbuf's own clock
inverter and the wake alignment (`signoff sim signoff/ebsampleclock.toml agreement --corner slow`, schematic)
gave 61.6 % (start error 27.6 ps), while the sign-off run of the same tree with the chord model (commit
d01a9cd, 2026-12-19) gave 6.4 % at tt, 10.6 % at slow and 19.0 % at fast, all met. The tuning curve's plant was
not run at slow before, and why it departs there is not seen (a guess: the lock voltage that the plant
reads from the band table differs from the loop deck's by 55-75 mV of vctrl, so it sits on another part of
the ripple). The model, its bench and the logic bench are back on the chord and the OTA switched at once;
the figures above stay as the record, and the ripple stands in signoff/pending (kvco_ripple).


## 14. Agreement at slow: the transistor run's forced start, not the model
What failed: agreement.step_error_pct 55.5 % at slow in the sign-off run of commit 889dea7 (limit 20 %; 6.4 % at tt,
19.1 % at fast), where the loop deck's runs at slow started from the forced power-up state; 10.6 % in the run of
commit d01a9cd, where its plain operating point served.
Cause (seen; the waveforms in docs/notes/loop_operating_point.md, "The forced start left the detector's held
outputs 0.75 V low"): the power-up that gives the forced start runs without a reference, so the detector's held
outputs were never reset and stood at 0.79 V against their reset level of 1.54 V. From the first reference edge
on, the resets lifted them by about 55 mV per cycle, and at that common mode a reset left almost all of the last
held difference in place (30 / 58 / 80 / 87 mV just before the samples of edges 1-4, against 1 mV from a proper
start), so the detector summed its samples and the OTA pulled vctrl 52.8 mV down by edge 5 where the model
(and the plain-op run, 13.8 mV) move 14 mV. The model's assumptions at t = 0 were checked against the saved
start: vctrl and the filter's plate vz equal (0.4858 / 0.4858 V), the OTA's mirror gates and the bias outputs
at their DC values (within 20 mV of the plain operating point), the helper idle (no cp pulse); the thermal
nodes of the core pair differ from the plain op's by 0.2 K. The model is unchanged.
Fix (benches/loop.py, POWERUP_HOLDS): the power-up run holds the detector's held outputs at its reset level vrst
through 100 ohm, beside the preset on vctrl and vz; the run proper is as before. The plant's start is the same
as before (the band, the holdover frequency and the phase at the first reference edge, vctrl and C1 settled).
Runs (this tree, schematic, 2026-12-20):
| corner | command | step_error_pct | start error ps | worst edge | vinit V | op stage of the loop run |
|---|---|---|---|---|---|---|
| slow | `PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/ebsampleclock.toml agreement --corner slow -j 1 --out build/signoff/ag-slow-1` | 9.65 | 27.20 | 10 | 0.48589 | powerup (with the held detector) |
| tt | `... agreement --corner tt -j 1 --out build/signoff/ag-tt-1` | 6.35 | 25.78 | 8 | 0.59313 | guided (unchanged by the fix) |
tt gives the sign-off run's figure to the digit (6.352 %): its runs start from the guided stage, which the fix
does not touch; fast (19.1 % in the sign-off run, also the guided stage) was not rerun.
The loop bench's own slow run of 2026-12-19 with the plain operating point (band 3, vinit 0.48679 V), read
against the sign-off run's slow model record by hand, gives 10.6 % over its 57 edges: the fixed start and the
plain one differ from the model by the same amounts, within 0.6 ps at each of the first 15 edges (their presets 0.9 mV apart).

## 15. The relock's transistor figures: leakage, droop and the wake (2026-12-20)
The model bench now prints, for the record, what its relock used (`PATH=$PWD/build/venv/bin:$PATH
MODEL_BENCH_PARALLEL=1 signoff sim signoff/ebsampleclock.toml model --corner tt --at ratio=32 -j 1 --out
build/signoff/model-tt`, 2026-12-20, schematic): relock_leak_pa -22.71 (= leak_pa, benches/model_leak.sp, the bias
cell left out for 10 Mohm stand-ins, vctrl held at vlock 0.621 V), relock_standby_ms 1, relock_c_pf 80.88 (C1 + C2,
which the droop discharges), relock_droop_mv -0.276 (mean of the seeds; relock_droop_max_mv -0.290), relock_start_us
0.512 (the wait after the wake before ALIGN), relock_wake_tran_us 0.234 and relock_wake_logic_us 0.394. relock_us
2.240 us as before (worst of 8; start 0.512 + ALIGN 0.11-0.78 + pull-in 0.35-0.65 + count 0.516 us, div 4.9-7.9
VCO cycles off ref4 at the handover: `python3 -m model.relock_trace PARAMS.json` on that run's params.json).
The whole top in standby (benches/standby.py, docs/notes/standby.md; the bias cell itself off, the other blocks as
they stand in standby) leaks more: -66.2 pA at tt (0.566 V, with rshunt), -104.3 at slow, -695.1 at fast, droop over
1 ms -0.82 / -1.17 / -9.53 mV on 80.95 / 89.02 / 72.92 pF; the same sign (the blocks charge vctrl) and, at every
corner, under the 10.3 mV (196 ppm) that section 12 found harmless. The model keeps its own leakage run (the
model bench simulates its blocks and shares no results with the standby bench).

The wake: the plant has the oscillator back at once at the wake (model/plant.py restarts the VCO at its
frequency with a drawn phase), and relock() waits START_REF4 = 32 ref4 cycles (0.512 us) with the OTA and the pump
off before ALIGN. On transistors the whole top's wake to the first good div edge (benches/standby.py wake_us) is
0.184 us at tt, 0.234 at slow and 0.157 at fast; the logic's ALIGN can start 2 + 8 clk cycles (0.16 us) after that,
at 0.394 us at the worst (slow): inside the model's 0.512 us, so no relock figure changes. The model now states the
worst measured wake as a figure (model/sequence.py WAKE_TRAN_US = 0.234, from those runs; stated, not read: benches
share no results) and waits the logic's wake instead of START_REF4 where that were the longer (start_cycles); the
bench prints both (relock_wake_tran_us, relock_wake_logic_us).

The transistors' relock from the handover (docs/notes/loop_lock.md, make loop-relock, tt): from div on ref4, vctrl
drooped by -0.60 mV and the VCO 35 ps before the first sampling instant, the flag comes 0.526 us after the handover
(0.510 us without the run's first dz sample, low from the operating point), with no helper pulse. The model from the
same start (`python3 -m model.relock_trace --handover build/signoff/model-tt/spec/model/tt_ratio_32.0/params.json 11
7.99975712e9 -0.595379 -35.293`: band 11, the transistor loop's holdover frequency, its droop and start phase): flag
0.512 us, no dz-low cycle. What the transistor run does not cover: the model's ALIGN leaves div 4.9-7.9 VCO cycles
off ref4 at tt, ratio 32, and the helper's pull-in of those (0.35-0.65 us in the model) was not run on transistors
(about 1 us more of closed loop, over an hour of run).

## 16. Bandwidth on the drawn detector: under 4 MHz at slow, ratio 31 (2026-12-20, extracted)
- What failed: with the main configuration simulating the drawn pulse generator and detector as
  extracted, row bandwidth (4-8 MHz at every corner and ratio) missed at slow, ratio 31.
- Cause: the extracted detector's gain is lower than the schematic's where its steering and sampling nodes
  carry their drawn wiring, and it spreads more over the corners. Model bench figures (`signoff sim
  signoff/ebsampleclock.toml model --corner C -j 1`, both ratios, on the final drawn blocks: coupling
  capacitors 1.25x, pulse generator Cd 3.2 um):

  | corner | Kpd mV/ps (31 / 32) | bandwidth MHz (31 / 32) | relock us (31 / 32) |
  |---|---|---|---|
  | slow | 1.85 / 1.92 | 3.76 / 4.13 | 2.66 / 2.35 |
  | tt | 2.51 / 2.83 | 5.80 / 7.34 | 2.45 / 2.29 |
  | fast | 2.77 / 2.54 | 5.88 / 5.80 | 3.46 / 2.46 |

  The bandwidth spreads 1.95x (3.76 to 7.34 MHz) against the window's 2x: the filter alone cannot put
  both ends inside it.
- Attempt (not kept): the filter's R from 5.7 to 6.4 kohm (rppd l 43.7 to 49.1 um): slow gave 4.32 / 4.77
  MHz (ratio 31 / 32), phase margin 73.8 deg, but tt gave 6.78 / 8.67 MHz, over 8 at ratio 32. The bandwidth
  rose 1.15-1.18x for 1.127x of R. An R between them (about 6.05 kohm, by interpolation) would leave both
  ends within 1 % of their limits; not tried.
- Earlier attempts, on the detector itself: docs/notes/cspd.md (coupling capacitors 1.5x and 1.25x, the
  pulse generator's Cd) and docs/notes/extracted.md (the detector as first drawn: 3.51 / 3.66 MHz at slow).
- Left: bandwidth stays pending at 3.76 MHz (slow, ratio 31). The fix is in the detector's spread over the
  corners (pending row cspd_spread), not in the filter.
- The loop filter's fault lpf_half_r aims at this row, which then fails without it; the fault
  lpf_c1_one_unit (C1 one unit of ten, row phase_margin) moves a model row meanwhile.

## 17. Agreement at tt and fast on the drawn detector (2026-12-20, extracted)
- What failed: row agreement, 28.7 % at tt and 20.5 % at fast (limit 20; slow 7.0 %) in the clean-clone CI
  run of commit d424704 with the drawn pulse generator and detector extracted (worst edge 12 of 45 at tt;
  agreement.step_error_own_end_pct 23.3 %). On the schematics the same benches gave 6.4 / 9.7 / 19.1 % at
  tt / slow / fast (CI run of 2026-12-20 02:22 on the tree of commit df804e1).
- Records: 12.2 % at tt and 17.8 % at fast on the detector as first drawn (before its coupling capacitors
  were raised and the pulse generator's estimated wire loads removed; docs/notes/extracted.md); 29.3 / 7.0 /
  20.5 % in the CI run of commit 8c58125, where the output buffer's standby switches sent every corner to the
  power-up start, and 28.7 / 7.0 / 20.5 % in the d424704 run from the guided start at tt and fast: the start
  is not the cause.
- Cause: not found. A guess, not yet checked: the model takes the detector's gain and hold share from its
  measurement deck (benches/model_cspd.sp) with the extracted cells, and the closed loop's detector, whose
  sampling pulse now rises through drawn wiring, gives a different gain at the lock point than the
  measurement's sweep (the gain at fast already flattens just past the lock point, docs/notes/cspd.md).
- Next: save the detector's held difference at each reference edge in the transistor run and compare it
  with the model's Kpd x phase at the same edges.

## 18. The detector's gain read at its lock point, and the bench's silent checks (2026-12-20, extracted)
- What failed: the model bench read Kpd as the chord between two points 4 ps either side of a sine fit's
  zero, and the detector bench (benches/cspd.sp) as the chord of the one 7.8 ps sweep segment holding
  the zero, which read one side of it (docs/notes/cspd.md, last section): 2.83 against 2.09 mV/ps at tt,
  with nothing to say why. The bench also let seven inputs default in silence: an unset SIGNOFF_RATIO
  became 32; an OTA phase lag at or under 0.01 degree (or a lead) became a 22.9 GHz pole; the OTA's noise
  density was clamped to 1e-40 (here and in docs/plot_phase_noise.py); a pump with no pre port left the
  first-cut preset (0.6 V, 5 kohm) in the record; the hold share came from the first detector point,
  wherever that lay; helper_delay_s was stated as 0; and a missing lock flag exited 0 though the
  docstring said it fails.
- Fix, the reading: the model bench places 11 fine points around the sine fit's zero (the offsets of the
  detector bench: +-10 ps, 1.5 ps apart within +-6 ps) and reads them with model_fit.lock_point, the
  detector bench's reading (offset: the zero between two fine points; Kpd: the least-squares slope over
  +-3 ps around it of their linear interpolation, 13 instants; kpd_min: the smallest slope between
  neighbours). The hold share is the fine points' hold interpolated at that zero (it does not move with
  the VCO phase: 3.1231-3.1232 ns at every point at tt).
- Fix, the checks: bench `model` fails on an unset ratio (bench `agreement` runs 32, the ratio of
  benches/loop.py, and checks that the two agree, since the agreement row holds none); ota_pole() fails
  at a lag of 0.01 degree or less; ota_noise_current2() and ota_noise_density() fail on a zero or
  negative density; preset() fails with no pre port; helper_delay_s is measured (the charge's centre in
  time after the ref4 edge at +-1 ns of div offset, the mean of both sides; the plant still puts each
  charge at its ref4 edge, model/plant.py says why); each helper charge's `meas ... integ` window is
  checked to lie inside its run; a seed with no lock flag is a failure (exit 1 after the figures).
  The noise spectra are composed once (benches/model.py noise_spectra(), which the plot calls); the
  wrdata files are read by benches/measure.py's read_table (the runs no longer set wr_singlescale).
- Why the two benches' Kpd differ at tt (the same reading now; the detector deck of the detector bench,
  changed one input at a time towards the model's deck, hand runs on signoff's header and cells of
  `signoff sim ... cspd --corner tt`, build/exp/, 2026-12-20): the detector bench 2.378 mV/ps; with the
  model's source amplitude (the tank's measured 0.634 V differential peak against 0.6 V) 2.432 (+2.3 %);
  and 100 ohm a side for 175 ohm 2.435 (+0.2 %); and the real ota in place of the two 150 fF estimates
  2.622 (+7.7 %: c_eff 503 against 538 fF, the ota's differential input capacitance being less than the
  estimate's); the model deck 2.752 (+5.0 % more: it reads the second sample 1.5 ns after it, the
  detector bench the first 0.8 ns after it; these two were not split). The model's deck is the loop's
  (amplitude, drive and load as in the loop), so its figure is the one the model uses; the detector bench
  keeps its own load estimate (its header).
- Figures, before (clean-clone CI run of commit d424704; Kpd from section 16) and after (`signoff sim
  signoff/ebsampleclock.toml model --corner C --at ratio=R -j 1 --out build/sim-model-CR` with
  MODEL_BENCH_PARALLEL=1, the drawn pulse generator and detector extracted, the bench code of commit
  2fa1eb0, 2026-12-20 10:24-11:32 UTC; model figures; jitter an estimate from .noise and simulated
  sensitivities):

| point | bandwidth MHz (before -> after) | phase margin deg | jitter ps | cold start us | relock us | Kpd mV/ps | kpd_min | offset ps | D | helper delay ns |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 32 | 7.338 -> 7.082 | 71.15 -> 71.43 | 0.1218 -> 0.1224 | 22.51 -> 22.5 | 2.288 -> 2.464 | 2.83 -> 2.752 | 2.028 | 11.88 | 0.7808 | 6.035 |
| tt 31 | 5.802 -> 6.12 | 72.82 -> 72.48 | 0.1341 -> 0.1325 | 23.17 -> 23.18 | 2.448 -> 2.464 | 2.51 -> 2.618 | 1.972 | 11.98 | 0.7808 | 6.035 |
| slow 32 | 4.128 -> 4.169 | 74.67 -> 74.63 | 0.1593 -> 0.1588 | 23.06 -> 23.06 | 2.352 -> 2.352 | 1.92 -> 1.937 | 1.508 | 10.19 | 0.6772 | 6.833 |
| slow 31 | 3.76 -> 3.842 | 75.01 -> 74.94 | 0.1678 -> 0.1667 | 23.33 -> 23.33 | 2.656 -> 2.736 | 1.85 -> 1.89 | 1.447 | 10.41 | 0.6772 | 6.833 |
| fast 32 | 5.805 -> 6.852 | 72.67 -> 71.78 | 0.1198 -> 0.1151 | 23.18 -> 23.07 | 2.464 -> 2.448 | 2.54 -> 2.916 | 1.383 | 9.967 | 0.8502 | 4.801 |
| fast 31 | 5.879 -> 5.881 | 72.61 -> 72.61 | 0.1245 -> 0.1245 | 23.17 -> 23.17 | 3.456 -> 3.776 | 2.77 -> 2.77 | 1.275 | 9.907 | 0.8502 | 4.801 |

  kpd_min is the smallest local slope within +-10 ps of the lock point; D the hold share; the helper
  delay the mean of its two sides (4.2-6.9 ns). Run time of each point: 12.3-16.0 minutes of processor
  time (739-960 s user), one ngspice run at a time on a loaded machine (before: about 5 minutes in all).
- What moved: Kpd rose by 15 % at fast 32 (2.54 to 2.92) and 4 % at tt 31 (2.51 to 2.62), fell by 3 %
  at tt 32 (2.83 to 2.75), and moved under 2.5 % elsewhere; the bandwidth follows (fast 32 5.80 to 6.85
  MHz, tt 31 5.80 to 6.12, tt 32 7.34 to 7.08). Row bandwidth still misses at slow, ratio 31: 3.84 MHz
  (was 3.76). The spread over the six points is now 1.54x in Kpd (1.89 to 2.92) and 1.84x in bandwidth
  (3.84 to 7.08). Phase margin, jitter and cold start move by under 1.3 %, 4 % and 0.5 %.
- Relock moved by more than its inputs: 2.29 to 2.46 us at tt 32 and 3.46 to 3.78 us at fast 31, where
  Kpd did not move (2.77) and the offset and hold share moved by under a picosecond and a percent. The
  figure jumps: on the fast 31 record (python3 with model.sequence.relock, worst of the 8 seeds),
  offset -0.5 ps gives 3.78 us, +0.5 ps 3.44, Kpd -3 % 3.46, +3 % 3.52, the hold share -1 % 3.98. The
  worst seed's lock count restarts on a cycle that falls just outside the dead zone (a guess from the
  steps of whole ref4 cycles; not traced). Row relock (at most 4 us) holds at every point, by 0.22 us at
  fast 31.
- Left: row bandwidth at slow 31 (3.84 MHz); the relock figure's steps (above); the two benches' Kpd differ
  by their decks (above), which the detector bench's header and this bench's docstring state; agreement
  (section 17) was not rerun with the new Kpd.

### 18b. The same reading on 7 fine points

The detector deck's 11 fine points made the model bench about three times as long (14 transients of 8.5
ns), and it runs 15 times in a CI run (six points, three in `agreement`, six under the C1 fault). The fine
points are now -10, -6, -3, 0, 3, 6 and 10 ps from the coarse zero, as in the detector bench
(docs/notes/cspd.md, last section): 10 transients. The six points (`signoff sim signoff/ebsampleclock.toml
model --corner C --at ratio=R -j 1 --out build/sim-model-CR`, working tree of 2026-12-20 11:50-12:16 UTC,
about 8 minutes of run time each with other runs on the machine), against section 18's 11-point figures:

| point | bandwidth MHz | phase margin deg | jitter ps | cold start us | relock us | Kpd mV/ps | kpd_min |
|---|---|---|---|---|---|---|---|
| tt 32 | 7.065 (7.082) | 71.45 | 0.1225 | 22.50 | 2.464 | 2.747 (2.752) | 2.03 |
| tt 31 | 6.102 (6.120) | 72.50 | 0.1326 | 23.18 | 2.464 | 2.612 (2.618) | 1.97 |
| slow 32 | 4.160 (4.169) | 74.63 | 0.1589 | 23.06 | 2.352 | 1.934 (1.937) | 1.51 |
| slow 31 | 3.830 (3.842) | 74.95 | 0.1669 | 23.33 | 2.720 | 1.885 (1.890) | 1.45 |
| fast 32 | 6.741 (6.852) | 71.88 | 0.1155 | 23.07 | 2.608 | 2.877 (2.916) | 1.46 |
| fast 31 | 5.835 (5.881) | 72.65 | 0.1247 | 23.15 | 3.584 | 2.752 (2.770) | 1.28 |

Kpd moves by 0.2-1.3 % and the bandwidth by 0.2-1.6 %. The relock figure at fast, ratio 31, moved from
3.776 to 3.584 us with a 0.65 % change of Kpd: the step of section 18 (cause not traced; a guess there).

## 19. Agreement at tt: the model's Kvco was the chord, the loop works on its own slope (2026-12-20, extracted)
- What failed: row agreement, 31.2 % at tt (limit 20; 6.97 % at slow, 9.98 % at fast) in the clean-clone CI run
  of commit 3d3a11c (signoff/pending).
- Seen: in that run the closed-loop bench's tank runs (50 steps a VCO cycle) gave, in band 10 at tt, a local
  slope of 143.5 MHz/V at the preset 0.5118 V (vinit +- 0.02 V, loop.kvco_mhz_per_v) and the closed-loop run
  itself 142.0 MHz/V (frequency per reference cycle against mean vctrl over 17 mV, loop.kvco_loop_mhz_per_v),
  where the model took 202.0 MHz/V, the chord of its tank deck over 0.45-0.75 V: 1.41x the loop's gain. At slow
  the loop's slope was 247.9 against the chord's 216.5 (0.87x), at fast 190.8 against 162.1 (0.85x).
- Check (a replay, no simulation: benches/model.py compare() on that run's agreement params.json and the loop
  bench's loop.txt, with every band's Kvco scaled so that the target band's equals the loop's local slope):
  12.8 / 4.5 / 8.3 % at tt / slow / fast, against 31.2 / 6.97 / 9.98 % with the chord (with the closed-loop
  run's own 142.0 / 252.8 / 225.2 MHz/V: 12.3 / 5.2 / 8.2 %).
- Cause: the tuning curve ripples 1.7-2.4x over 0.3-0.8 V (signoff/pending: kvco_ripple) and the chord is not the
  gain where the loop works. The two loops also work at different voltages: the model's tank deck runs at 200
  steps a cycle and meets the target at the circuit's lock voltage, the closed-loop bench's at 50 steps a cycle
  runs about 1300 ppm slow and locks 38-50 mV higher, on another slope of the curve (at tt 175.5 MHz/V at the
  circuit's lock voltage against 143.5 at the loop's).
- Fix (benches/model.py): the model bench's Kvco is the local slope over +-0.02 V (LOCAL_DV) at the lock voltage
  that the chord places (two more tank transients; kvco_mhz_per_v, with kvco_chord_mhz_per_v beside it and the
  lock voltage again from the local slope); bench agreement scales the plant's Kvco to the transistor loop's
  own local slope at its preset (the closed-loop bench's preset sequence, which it already runs) and prints it
  as agreement.kvco_mhz_per_v. Seen: `signoff sim signoff/ebsampleclock.toml agreement --corner tt` on the
  clone of that CI run with this bench and the run's cache (the loop's runs taken from it, the model's block
  runs simulated again, 2026-12-20 23:05 UTC): 12.68 % at tt (start 22.48 ps, worst edge 12).
- The model bench's rows with Kvco at the lock voltage (`signoff sim signoff/ebsampleclock.toml model --corner C`
  for tt, slow and fast on the same clone and cache, 2026-12-20 23:30 UTC; Kvco local against chord at ratio 32:
  tt 175.5 / 202.0, fast 171.3 / 164.9 MHz/V):
  | point | bandwidth MHz | phase margin deg | cold start us | relock us | jitter ps |
  |---|---|---|---|---|---|
  | tt 31 / 32 | 6.97 / 5.91 | 71.6 / 72.7 | 27.33 / 27.37 | 2.46 / 3.13 | 0.129 / 0.128 |
  | slow 31 / 32 | 4.58 / 4.66 | 74.2 / 74.1 | 25.41 / 26.55 | 2.73 / 2.55 | 0.163 / 0.156 |
  | fast 31 / 32 | 6.51 / 7.05 | 72.1 / 71.6 | 26.64 / 64.67 | 43.71 / 2.70 | 0.121 / 0.115 |
  Row bandwidth is met at all six points (1.54x spread, 4.58 MHz at slow ratio 31: 14 % over the floor; 7.05 MHz
  at fast ratio 32: 12 % under the ceiling), where the chord gave 3.83-7.07 MHz.
- New miss: cold_start 64.67 us at fast ratio 32, one seed of eight (seed 6; the others 24.6-26.3 us). Seen in the
  sequence's per-cycle record of that seed (tb/test_sequence.py's Loop history: state, band, vctrl, dz, lock per ref4
  cycle, from a scratch copy of the bench that wrote it out): the first band search ends in band 18 (8057 MHz at the
  preset 0.582 V; lock voltage 0.25 V, 52 mV above the control range's bottom); in TRACK (from 5178.6 us of the
  record) vctrl swings between the 0.200 V floor and 0.278 V with dz toggling, each helper pulse (Q / C2 about 1.2 V)
  clipped at the floor, until the handover's time-out 16.4 us later; the second search ends in band 20 (lock voltage
  0.70 V), which locks. Seed 5 also ends its search in band 18 and locks (26.3 us). In the chord's record (CI of commit
  3d3a11c) every seed locked in band 19 within 27 us (the record keeps the band at the lock only). Cause: the band search's +-31 MHz resolution against the
  31-46 MHz band steps can leave the lock voltage near a rail, where the helper's clipped pulse does not hand over.
  Not fixed here: the bank's trim and the helper's charge are their own items (signoff/pending: cold_start).

## 20. The loop filter's zero at a quarter of the crossover: attempt 1, in the model (2026-12-21)
- What was tried: the zero moved from 1/12-1/14 of the crossover (R C1 = 455 ns, 0.35 MHz at tt) towards a
  quarter of it, with R and C2 as built, by C1 alone (80, 60, 40, 30, 20, 15 pF), in the model's own time
  response (model/settle.py: freq_error_windows and settle_time over its starts of +-20 and +-25 ps, at -100, 0
  and +100 ppm of preset error, a 600 ns run) and its loop gain (model/loop.py), on the parameters that the model
  bench measured in the clean-clone CI run of commit b689319 (params.json of tt ratio 32, slow ratio 31 and fast
  ratio 32, build/signoff/ebsampleclock/spec/model in that run's tree; a script in /tmp, not kept). Model, not
  transistors.
- Seen (C1 80 / 40 / 30 / 20 pF; zero, phase margin, the worst start's settling under 10 ppm over 16 reference
  cycles):
  - tt ratio 32: 0.35 / 0.70 / 0.93 / 1.40 MHz, 72.7 / 68.1 / 65.1 / 59.3 deg, 204 / 296 / 404 / 368 ns
    (crossover 4.20-4.28 MHz, bandwidth 5.91 / 6.22 / 6.41 / 6.77 MHz);
  - slow ratio 31: 0.31 / 0.63 / 0.84 / 1.25 MHz, 73.7 / 68.6 / 65.2 / 59.0 deg, 244 / 236 / 448 / 420 ns
    (bandwidth 4.61 / 4.89 / 5.07 / 5.39);
  - fast ratio 32: 0.39 / 0.78 / 1.05 / 1.57 MHz, 72.1 / 67.6 / 64.7 / 59.1 deg, 180 / 372 / 364 / 328 ns
    (bandwidth 7.01 / 7.35 / 7.57 / 7.97).
- Cause (from those figures): with R and C2 kept, a zero at a quarter of the crossover (C1 about 27-30 pF) leaves
  about 65 deg of margin but settles the model's starts to 10 ppm in 364-448 ns, where the built 80 pF takes
  180-244 ns: the smaller C1 raises the closed loop's peaking, and the frequency error overshoots the 10 ppm band
  on the ppm starts. The 455 ns time constant's slow tail is not what sets the settling at these starts.
- Not done: the zero at a quarter of the crossover with R raised and C2 re-set together (the crossover and the
  bandwidth move with R); the filter stays 5.7 kohm, 80 pF, 0.81 pF, and item "the zero near a quarter of the
  crossover" stays open (signoff/pending: lpf_zero_placement).
