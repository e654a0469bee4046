# The first closed loop did not lock at tt

What failed: the first whole-loop transistor run at tt (CI run of 2026-12-19, `signoff run
signoff/ebsampleclock.toml`, schematic) ended 405 ppm high at ratio 32 (f_out 8.00324 GHz) and 209 ppm
off at ratio 31, with the phase still moving 26 ps (16 ps) over the last 16 reference cycles. vctrl ended
at 0.662 V against a preset of 0.648 V, and dz was low at the end: the pfd reported phase errors outside
its dead zone, so the helper pump was pushing vctrl while the sampling loop tried to hold its lock point.
The start error read 17.4 ps (row lock_start_error asks for 20 ps), measured against the end phase of
this unlocked run.

Cause (not yet confirmed): benches/loop.py aligns a ref4 edge with a div edge at the pfd from a holdover
timing run, but the pfd's dead zone (+354/-309 ps at tt) sits around its own balance point, which
includes the refbuf and divider output delays into the pfd's flip-flops; and the holdover run's VCO is
79 ppm off, which moves div by about 1.3 ps per 16 ns cycle only, so the alignment itself should hold.
To check next: the pfd's up/dn and dz in the closed-loop run (save them), the dead zone's centre
against the ref4-div skew, and whether the helper pulls at the first cycles after cp_en rises.

Fix: open. The loop filter, the detector and the oscillator locked as expected in the behavioural loop
(benches/behavioural/run.sh, helper not modelled); the next run keeps cp_en low to separate the
sampling loop from the helper, then brings the helper back with the dead zone checked.

Since that run the closed-loop run is 240 ns long, not 320 ns: the whole CI run took about 104 minutes
against its limit of 120, and the loop does not settle in either length until the helper's pull is
fixed. The figures above are from the 320 ns run; lengthen the run again with the fix.

# The repaired loop: what the first loop's failure came from, and what changed

What was seen on the first cut (reruns of the landed benches at tt with waveforms saved, 240 ns: 524 ppm,
393 ppm at ratio 31): the helper gave no up/dn pulse in the first 60 ns and ref4 and div stayed within
70 ps; the detector held -50 to -85 mV from 11 ns on; the OTA did nothing until about 30 ns, while its
pull-down mirror gate `nd` climbed from 0 V at 18 mV/ns (0.49 V at 59 ns), so that the OTA sourced about
14 uA into vctrl whatever its input said; vctrl rose 0.13 V, the VCO went 3750 ppm fast and slipped cycles,
then beat at 30 MHz. Cause: the OTA's enable (its mirrors clamped to VSS while disabled), with an OTA pole
at 10-18 MHz and a helper too weak to overrule the detector outside its dead zone.

Fixes, each in its cell and note: the OTA keeps its mirrors biased and switches only its output (vctrl
steps under 0.4 mV on enable and disable, docs/notes/ota.md); the helper's surviving pulses are fixed
charges of 240-310 fC, three to four times the detector's peak (docs/notes/cp.md); the detector and pulse
generator, the refbuf's reset, the oscillator and the filter were repaired as their notes say.

# The sign-off's run is shorter than the loop needs to settle

What fails: the loop's time response from the repaired blocks' figures (cells/lpf.sch, its sums) leaves a
25 ps phase step at about 22 ppm over the last 16 reference cycles after 300 ns, about 11 ppm after
360 ns and about 1 ppm after 420 ns. A hand run of the whole loop deck at tt (2026-12-19, 2 ns of it,
rusage) took 30 ms per time step on one core of a loaded machine: 420 ns at 50 steps per VCO cycle is
168,000 steps, over 80 minutes, beside the tank and timing runs.

Cause: the cost of the deck, not the loop: its CMOS blocks hold 318 PSP MOS (tspcdiv 113, pfd 100, cp 55,
refbuf 50), most of the device evaluation time (estimate from the per-device costs in the specification's known traps, ngspice).

Handling: the sign-off's run is 200 ns, which keeps CI inside its time limit with every corner run side by side, and the lock rows stay
pending until the deck is cheaper; `make loop-long` runs 440 ns at tt for the record.

## The 440 ns run for the record did not finish
What failed: `make loop-long` (tt, ratio 32, 440 ns; started 2026-12-19 11:27 on a machine that ran the
whole sign-off beside it) was stopped by the bench's 100-minute time-out: its tank runs (guided stage)
and timing run (aided stage) took about 11 minutes, and its closed-loop run was still running after 85
minutes, so it gives no lock figure. At 30-40 ms per step the 176,000 steps of 440 ns need 90 to 120
minutes.
Cause: the deck's cost (above).
Next: run benches/loop.py for the record outside the sign-off's time-out, or make the deck cheaper first
(own smaller CMOS cells in tspcdiv, pfd, cp and refbuf).

## The whole sign-off run's closed loop at tt, ratio 32 (320 ns, 2026-12-19, schematic)
Printed by benches/loop.py in the CI run on a clean clone (bench_minutes 72.65): band 11, vinit 0.566 V,
preset error -702 ppm (the timing run's holdover frequency against the tank run's), start error
23.6 ps, freq_error_ppm 66.4 over the last 16 reference cycles (the phase still drifting -4.45 ps in
them), end phase +13.6 ps (the detector's zero is about +16 ps), vctrl 0.596 V at the end, dz high and no
up or dn pulse in the last 16 reference cycles, power 32.7 mW.
Reading: the helper has handed over and the sampling loop is pulling the phase in, but the run is too
short to settle: besides the phase step, the preset starts about 700 ppm off, a frequency step that the
type-II loop settles more slowly than the phase step of the sums above. A guess for the 700 ppm: the
tank deck's loads and the whole loop's differ (the tank deck holds the detector in reset and terminates
the second divider with an estimate). Next: take the preset from the loop deck itself (the timing run's
frequency) and correct vinit by Kvco before the closed-loop run.

## Attempt with the preset corrected on the loop deck (tt, ratio 32, 260 ns, 2026-12-19, schematic)
Run: `LOOP_TSTOP_NS=260 signoff sim signoff/ebsampleclock.toml loop --corner tt` (the blocks of that day
before the CMOS cells were cut and the ota's enable was sped up; filter R 4.5 kohm, C1 20 pF).
Printed: tank_preset_error_ppm -694.8, one correction, preset_error_ppm 1.16 (the holdover frequency of
the loop deck itself now starts within 2 ppm), start error 26.2 ps, freq_error_ppm 43.1, end phase
16.2 ps with the phase still drifting -2.8 ps over the last 16 reference cycles, dz high, no up or dn
pulse in the last 16 cycles, power 32.7 mW, bench_minutes 42.7 (a machine with a load of 15-30).
Seen in its waveforms (phase at each sampling instant, vctrl, dz, up, dn): the phase held at -9.3 to
-9.9 ps and vctrl at 0.5944-0.5947 V from ota_en's rise (18.7 ns) until about 45 ns; then vctrl stepped
down 28 mV in 8 ns and the phase climbed to +20.5 ps at 150 ns (overshoot) and crept back to +16.2 ps
by 260 ns. The one dn pulse (7.2-23.4 ns) came before cp_en (24.3 ns) and gave no charge.
Cause of the first 27 ns: the ota's output switch closed late (docs/notes/ota.md, fixed: 2.5-7 ns).
Cause of the slow end: the filter's zero (4.5 kohm, 20 pF: 1.8 MHz) leaves a slow tail after the
overshoot (the model's time response shows the same, docs/notes/model.md section 6).
Next: the filter re-chosen for settling, and the run length set from the model's settling time.

## The cost after the CMOS cells were cut (tt, ratio 32, 70 ns, 2026-12-19)
Run: `LOOP_TSTOP_NS=70 signoff sim signoff/ebsampleclock.toml loop --corner tt --at ratio=32` with
tspcdiv 64, pfd 62, cp 24 and refbuf 29 MOS (318 before): the closed-loop run's 28,000 steps took 288 s,
10.3 ms per step on a machine with a load of 3-6 (17-18 ms per step before, at a load of about 20); the
whole bench 11.0 minutes (tank runs, two holdover runs, the 26 ns timing run, each through the aided
operating point at tt). Preset error after one correction -1.9 ppm; power 32.7 mW.

## Lock at tt, ratio 32 (250 ns, 2026-12-19, schematic)
Run: `signoff sim signoff/ebsampleclock.toml loop --corner tt --at ratio=32` on the cut CMOS cells, the
ota's fast enable, the bias core with one operating point and the filter R 5.7 kohm, C1 80 pF (the
pump then still the 0.3 pC one; the 0.9 pC pump gives no pulse in a run that starts in the dead zone).
Printed: band 11, tank_preset_error_ppm -688.6, one correction, preset_error_ppm -1.88, op_stage_worst 0
(every run's operating point plain), start error 26.5 ps, freq_error_ppm 3.40 (limit 10), end phase
16.7 ps with 0.22 ps of drift over the last 16 reference cycles, dz high, no up or dn pulse in the last
16 cycles, vctrl 0.594 V, power 32.7 mW, bench_minutes 21.8 (tank, holdover and timing runs included;
a machine with a load of about 8).
Reading: the loop settles as the model's time response says (164 ns at tt, model/settle.py); the end
phase is the detector's lock point (cspd bench offset about 16 ps at tt), so lock_start_error is read
on a settled run.

## The phase read at the sampling instants alternates by about 1.2 ps (seen in the CI runs of 2026-12-19)
What was seen: in the closed-loop runs at tt and fast (loop and agreement benches, their loop.txt), the
phase of the VCO edge against successive sampling instants moves in pairs: -2.7, -2.5, 0.2, 0.3, 2.8,
2.7 ps ... during the step, and 15.4, 14.2, 15.5, 14.3, 15.6, 14.4 ps once locked (fast, agreement run):
an alternation of about +-0.6 ps at half the reference rate (125 MHz) on top of the loop's response.
Cause, seen on the refbuf bench (benches/refbuf.sp at tt, a scratch copy that writes ref_in, ref_ck and
samp, 2026-12-19): while the /4 toggles, the rising edges of ref_ck alternate by about 0.35 ps from one
reference cycle to the next and the middles of the sampling pulses by +-0.74 ps (successive spacings
4 ns + 1.48 ps and 4 ns - 1.48 ps). The refbuf's first TSPC toggle, clocked by ref_ck at 125 MHz, loads
ref_ck differently in its two states, and the pulse generator, driven by ref_ck, passes that on.
Fix: open (not in the cell yet: a change of the refbuf moves the loop deck's operating points, and it
needs a whole sign-off run of its own). Tried on a copy of the cell: the /4 clocked by ckd, from its own
inverter off node b (n 1u, p 2u, 2 fF of wire), the four clock gates of the first flip-flop moved from
ref_ck to ckd: the sampling middles' alternation fell to +-0.08 ps (spacings +-0.15 ps); ref_ck's delay
became 115/156/90 ps and ref4's 418/583/312 ps at tt/slow/fast (benches/refbuf.sp), and the loop deck's
holdover and timing runs found their operating points at tt and fast (guided stage), and the closed loop
at tt, ratio 32 locked to 3.13 ppm from a 25.6 ps start in 250 ns (`signoff sim ... loop --corner tt --at
ratio=32` on that copy, 2026-12-19, schematic; ratio 31 and the other corners not run with it).
Since then the fix is in cells/refbuf.sch (docs/notes/refbuf.md): the refbuf bench reads the sampling
middles' alternation as +-0.047 / 0.012 / 0.036 ps at tt / slow / fast (samp_alt_ps); the closed loop has
not been run with the cell in the tree.

## The spur check at two step sizes (tt, 2026-12-19): the fine windows move the VCO's frequency
Run: `make loop-spur-check SPUR_CORNER=tt` (LOOP_SPUR_HALVING=1: the last four reference cycles of the
250 ns run at 200 and then 400 steps per VCO cycle, schematic). Printed: freq_error_ppm 302.3,
ref_spur_dbc -28.5 (400 steps per cycle), ref_spur_200_dbc -27.6, ref_spur_step_delta_db -0.91,
bench_minutes 35.7. The same deck at 50 steps per cycle throughout locks to 3.4 ppm.
Reading (a guess, the waveforms not read yet): trap runs the tank about 1300 ppm slow at 50 steps per
cycle and the error falls as the square of the step (the specification's known traps, ngspice), so where the step is cut to 1/200 and
1/400 of the period the oscillator runs some 1200 ppm faster; the last 16 reference cycles, over which
freq_error_ppm is read, hold those windows, and the phase ramp that the jump leaves inside the spectrum's
window is likely what the -28 dBc "sidebands" are. The same holds for the sign-off's run at slow (its last
two reference cycles at 200 steps per cycle), which has not yet reached its closed-loop run.
Next: read the frequency over 16 cycles that end before the fine window, and read the spur only after the
loop has settled at the fine step (a fine stretch long enough for the loop to absorb the jump, or the
fine step over the whole run's last part); then repeat this check.
Estimate (not run) of the fine stretch that would absorb the jump: a frequency step of 1200 ppm (9.6 MHz)
on a loop with 3.4-5 MHz of crossover leaves a phase error of some 20 ps that decays with the slow
closed-loop tail (about 130 ns at slow, seen in the slow run below); under the 0.3 ps that a -42 dBc
reading tolerates takes over 300 ns at 200 steps per cycle, four times the cost of the whole run.
Change: the closed-loop run keeps its 50 steps per cycle to the end at every corner; at slow the spur is
read over its last two reference cycles at that step and printed with ref_spur_steps_per_cycle = 50. The
fine windows run only in `make loop-spur-check`. The spectrum at 200 steps per cycle and the halving check
stay open (signoff/pending, spur_window).

## Lock at slow, ratios 32 and 31 (250 ns, 2026-12-19, schematic)
Run: `signoff sim signoff/ebsampleclock.toml loop --corner slow` (both ratios), with the forced start from a
power-up state (docs/notes/loop_operating_point.md; op_stage_worst 4 in every loop-deck run).
- ratio 32: band 3, vinit 0.48558 V, Kvco 220 MHz/V, preset error -28.3 ppm; start error 28.2 ps;
  freq_error 9.79 ppm; power 26.7 mW; ref_spur -75.3 dBc (50 steps per cycle); no helper pulse and dz high
  over the last 16 reference cycles; bench_minutes 27.9 (machine load 7 to 13).
- ratio 31: band 9, vinit 0.63522 V, preset error -52.6 ppm; start error 28.1 ps; freq_error 7.14 ppm;
  ref_spur -80.4 dBc; bench_minutes 27.3.
The phase at every fourth sampling instant (ratio 32, read back from loop.txt): -8.6 ps at the start, +23.6 ps
at 87 ns (overshoot), then 21.1 / 20.3 / 19.7 / 19.6 ps at 135 / 183 / 231 / 247 ns: the slow closed-loop tail
beside the filter's zero, decaying by about 0.69 every 48 ns (time constant about 130 ns). The frequency read
over the 16 reference cycles that end at 186 / 218 / 250 ns: 22.2 / 14.4 / 9.8 ppm. The model's settling
figure for slow, ratio 32 (216 ns to 10 ppm, docs/notes/model.md section 8) is shorter than the transistor
loop's; the row lock_corners is met at slow with 0.2 ppm to spare.

## Lock at tt and slow with the refbuf's own clock inverter (250 ns, 2026-12-19, schematic)
Runs: `signoff sim signoff/ebsampleclock.toml loop --corner tt` and `--corner slow` (both ratios each),
after the refbuf's /4 moved to its own clock inverter (docs/notes/refbuf.md):
- tt, 32: start error 25.6 ps, freq_error 3.13 ppm, power 32.9 mW, op stage 1; tt, 31: 26.9 ps, 6.11 ppm;
- slow, 32: 27.3 ps, 1.62 ppm, spur -74.7 dBc (50 steps per cycle), op stage 1 (the guided stage served this
  time); slow, 31: 27.1 ps, 7.64 ppm, spur -80.3 dBc, op stage 4 (the forced start).
bench_minutes 21.5-28.6 with 7 to 9 other simulations on the machine.

## The bench's cost on one core: 31.2 minutes at fast in CI, 24.0 minutes of processor time now (2026-12-20, schematic)
- What failed: the closed-loop bench's cost per whole run (pre-runs included) must be 25 minutes or less on
  one idle core. In the clean-clone CI run of commit 079a89e (8 benches at once) it printed bench_minutes
  31.2 at fast, ratio 32, the slowest of its runs (tt 18.3, slow 22.2, tt ratio 31 22.6).
- Cause, from that run's log times: the closed-loop run itself took 15.7 minutes; the pre-runs 15.5. Of
  those, the tank runs took 5.0 minutes (7 runs, each about 30 s for the tank deck's own op, which gave the
  guided stage its guesses, and 7 s for the run), the three holdover runs 6.5 minutes (each about 70 s for
  the loop deck's aided op and 40 s for the run), the timing run 3 minutes and the closed loop's own op 1.2.
- Fix: a run of the loop deck at the band of its last run first takes that run's operating point as its
  guided stage's guesses, with no op of its own; the tank deck takes the last tank run's guesses (stage
  "reused" in the log). Where that fails, the guided stage seeks the deck's own op as before (seen once:
  the timing run at fast, whose second transient's op failed on the bias core; the fallback served).
  The bench now prints bench_cpu_minutes, its processor time with its ngspice runs: the run time on an idle
  core, where bench_minutes also counts the waits of a loaded machine.
- Run: `signoff sim signoff/ebsampleclock.toml loop --corner fast --at ratio=32 -j 1` (2026-12-20,
  01:53-02:18 UTC, commit 0150e11 with the fallback fix, machine load 5.6-7.6 of 8 cores from other
  simulations): bench_minutes 24.13, bench_cpu_minutes 24.02; tank runs 1.0 minute (6 of 7 reused), holdovers
  2.5 minutes (2 of 3 reused), the timing run 5.1 minutes (its reused start failed, then its own op),
  closed loop 15 minutes. Figures unchanged against the CI run: freq_error 0.96 ppm, start_error 24.8 ps,
  vinit 0.54484 V, band 20. The same bench at fast, ratio 31 (the code before this change, 01:16-01:38 UTC,
  load 1 rising to 8.8): bench_minutes 21.11, freq_error 4.49 ppm.
- The processor time on a loaded machine is itself an upper bound of an idle core's: the 24.0 minutes meet
  the 25-minute budget with little margin, and the closed-loop run (15 minutes of it, 250 ns at 50 steps per
  VCO cycle) is the part left.

## The loop on the extracted drawn blocks at slow (250 ns, 2026-12-20, extracted pulsegen and cspd)
signoff/ebsampleclock.toml gives pulsegen and cspd their layouts (build/gds/CELL.gds, `make layout`), so
bench loop simulates the netlists that signoff extracts with Magic (capacitance only; pulsegen 139.9 fF of
wiring in 115 capacitors, cspd 409.1 fF in 294), the other eleven cells as schematics. The drawn pulse
generator still carries the schematic's six Cw_* estimates as drawn MIMs (signoff/pending,
pulsegen_wireloads). Run: `signoff sim signoff/ebsampleclock.toml loop --corner slow -j 1 --out
build/signoff/x-loop-slow` (both ratios, one after the other), 01:32-02:29 UTC, 4 to 14 other
simulations on the machine:
- ratio 32: band 3, vinit 0.57888 V (0.486 V on the schematic in the run above: the extracted detector
  inputs and wiring load the tank), Kvco 218 MHz/V, preset error -53.2 ppm, op stage 4 (the forced
  start); start error 24.6 ps; freq_error 9.37 ppm (row lock_corners: met, 0.63 ppm to spare); power
  26.74 mW; ref_spur -72.2 dBc at 50 steps per cycle (row ref_spur, at most -42: met; stretch -45: met;
  -74.7 to -75.3 dBc on the schematic); no helper pulse and dz high over the last 16 cycles; phase drift
  over the last 16 cycles -0.65 ps; bench_minutes 24.43.
- ratio 31 (a design point at slow: row lock_ratio31 is held at tt): band 8, vinit 0.55991 V, two preset
  corrections, op stage 4; start error 24.9 ps;
  freq_error 8.30 ppm; ref_spur -75.7 dBc; bench_minutes 32.33.

**Cost per step.** The closed-loop runs took the same number of steps as on the schematic (100742 and 97504
rows against 100743 and 97503) in 919 s and 980 s: 9.1 and 10.1 ms per step, against 9.6 to 10.2 ms in
the schematic runs of 2026-12-19 at another machine load. At equal load the extracted netlists cost more:
the closed-loop deck of the ratio-31 run (its loop.sp) cut to its first 30 ns with `rusage everything`,
its forced start without the two blocks' inner nodes, once on its own cells.spice and once with the two
extracted .subckt replaced by build/netlists/pulsegen.sub.spice and cspd.sub.spice and the five kit gates
they use (hand runs, build/stepcost/), run one after the other twice: 11704 accepted steps in each, 3478 against 3183
equations, transient time 111.3 / 95.8 s extracted against 87.4 / 76.9 s schematic (load 10 to 14): 25
to 27 % more per step, 8.2-9.5 against 6.6-7.5 ms. The bench's other runs (tank, holdover with the
failed operating-point stages, timing) took 9 minutes at ratio 32 and 16 minutes at ratio 31 (two preset
corrections, aided and power-up stages). bench_minutes 24.4 at ratio 32 is within the 25 minutes only
just, on a loaded machine; the ratio-31 run at 32.3 is over it, mostly in its preset runs. An idle core
was not available to measure. These runs used benches/loop.py as it was before the operating-point reuse of
the section above (their pre-runs are the older, longer ones). With that reuse the pre-runs fall to about 9
minutes of processor time at fast; the closed-loop run, 15 minutes on the schematic, would take 25-27 % more
on the extracted blocks, about 19 minutes, so the whole bench comes to about 28 minutes on the extracted
blocks: over the 25-minute budget (an estimate from the two measurements, not a run).

## Relock from standby on transistors (tt, ratio 32, 250 ns, 2026-12-20, schematic)
Run: `make loop-relock` (LOOP_START=relock signoff sim signoff/ebsampleclock.toml loop --corner tt --at ratio=32
-j 1 --out build/sim-loop-relock; not in CI; the run itself went without -j 1, added to the target after it: the
loop bench has no mismatch samples), 23.0 minutes; make reports an error because signoff counts the rows
ref_spur and ref_spur_stretch, held at slow, as not measured at tt: the figures are in the run's command.log. The closed-loop bench's run from the state that a 1 ms
standby and the logic's ALIGN leave (benches/loop.py, LOOP_START=relock):
- band held: 11, the preset of the bench's own tank and holdover runs (vinit 0.59303 V, holdover frequency
  -30.4 ppm from the target);
- vctrl drooped: the standby leakage measured in the same run as benches/standby.py measures it (the whole top in
  standby, vctrl held at 0.59303 V: -48.2 pA, the blocks charge vctrl; 80.95 pF on vctrl), droop over 1 ms =
  leak x 1 ms / C = -0.60 mV, so the run starts at vctrl = 0.59362 V (+120 ppm of frequency at 201 MHz/V);
- div on ref4's edge, in the middle of the helper's dead zone: a perfect ALIGN. The model's ALIGN leaves div 4.9-7.9
  VCO cycles off ref4 at the handover at tt, ratio 32 (all eight seeds, docs/notes/model.md section 14), which its
  helper pulls in over 0.35-0.65 us; that pull-in is not in this run (it would need about 1 us more of closed loop);
- the VCO edge 35 ps before the first sampling instant (start_phase_ps -35.3, 52.2 ps from the end phase): the
  oscillator restarts at an arbitrary phase against the reference;
- the OTA on from the first reference edge and the pump 2 ns after the first ref4 edge (TRACK after ALIGN).

Figures (build/sim-loop-relock/spec/loop/tt_ratio_32.0/command.log): no helper pulse in the whole run (up and dn
never rise, loop.txt); dz is low at the first ref4 sample after the handover and high from the next on to the
run's end (13 samples): the low one is the run's start, not the loop (dz leaves the operating point low and
first rises at 49.5 ns, after the pfd's first comparison; after a real ALIGN ended by dz it is already high).
The phase settles within 1 ps of its end value 86.6 ns after the handover (relock_phase_settled_ns); the
frequency error over the last 16 reference cycles is 6.0 ppm, end phase 16.9 ps (the detector's lock point),
power 32.92 mW (the row power at tt, at most 45: met, with the output buffer's standby switches). The lock flag:
LOCK_REF4 = 32 consecutive dz samples from the first dz-high one, 0.526 us after the handover (0.510 us without
the start's low sample); computed from the run's dz, since the count ends after the 250 ns run
(relock_flag_simulated = 0): the run shows dz high for 13 of the 32 cycles with the phase settled.
Against the model (python3 -m model.relock_trace --handover on the tt record of
build/signoff/model-tt, the same start; docs/notes/model.md section 14): the model's flag from this start comes
after the count alone, 0.512 us; the transistors' 0.526 us (0.510 us) agree. model.relock_us at tt, ratio 32 is
2.240 us (same run): the wait before ALIGN (0.512 us), ALIGN (0.11-0.78 us) and the pull-in (0.35-0.65 us) come before
this count. The transistor run covers the handover to the flag from a perfect ALIGN only; the wait is covered by the
standby bench's wake (0.157-0.234 us to the first good div edge, docs/notes/standby.md).
Seen, not a failure of the run: the loop deck's operating point took the power-up stage in every run (op_stage_worst
4), where the sign-off run of 2026-12-19 at tt served at the guided stage (docs/notes/outbuf.md section 12:
the output buffer's standby switches move the deck's aided op off its solution).

## Lock at fast on the extracted blocks: the preset correction did not converge (2026-12-20)
- What failed: row lock_corners at fast, 12.1 ppm over the last 16 reference cycles (limit 10), in both
  clean-clone CI runs with the drawn blocks extracted (commit 8c58125: 12.13 ppm from the power-up start;
  commit d424704: 12.12 ppm from the guided start). On the schematics it was 0.96 ppm (commit 079a89e).
- Cause, seen in the bench's printed figures (loop/fast/command.log of the d424704 run): band 20, the tank
  runs' preset 0.65552 V lies -885 ppm off the loop deck's holdover frequency (-246 ppm on the schematics);
  the first correction by the tank runs' Kvco (160.7 MHz/V) went to 0.69957 V, +343 ppm, the second back to
  0.68250 V, -171 ppm, and PRESET_TRIES (2) ended the corrections there (preset_error_ppm -170.7, against
  PRESET_PPM 20). Between its own two holdover points the loop deck's Kvco is 223 MHz/V. The model's settling
  (docs/notes/model.md section 8) covers starts of up to 50 ppm of preset error: from -171 ppm the loop has
  not settled in 250 ns (phase drift -0.83 ps over the last 16 cycles, no helper pulse).
- Fix (not yet run): correct the preset by the secant of the loop deck's own holdover points once there are
  two, instead of the tank runs' Kvco. From the two points above it would have gone to about 0.6873 V.

## The reference spur read by a rectangular window leaked the carrier (2026-12-20, extracted pulsegen and cspd)
- What failed: loop.ref_spur_dbc. It was read by a rectangular DFT over the run's last two reference cycles (8 ns)
  at the nominal carrier, ratio x 250 MHz. Over 8 ns the bins lie 125 MHz apart, the +-250 MHz bins two bins from
  the carrier, and a carrier offset e leaks into them at about 20 log10(32 e): a pure tone 3.6 / 37.7 / 1234 ppm
  off reads -78.7 / -58.4 / -27.7 dBc. The spur check's -28.5 dBc above (its finer-step window 1230 ppm off) and
  the wire2x figure of -57.9 dBc (that loop 37.7 ppm off, docs/notes/wire2x.md) are that leakage. At slow the
  reading (-73.6 dBc) lay near the true spur by chance: that run ended 3.6 ppm off, whose leakage is -78.7 dBc.
- Fix (benches/loop.py, measure.timing_sidebands_dbc): the sidebands at 62.5, 125 and 250 MHz from the timing of
  the differential output's rising crossings over the last 32 reference cycles (128 ns: whole cycles of all
  three): the crossings' deviation from a uniform clock at the carrier measured over that window, fitted by a
  polynomial trend of degree 5 (the settling tail) plus a sinusoid at each offset; each tone's peak timing deviation dt gives the
  phase modulation's sideband 20 log10(pi f_carrier dt). No spectrum of the waveform is taken, so neither the
  carrier's offset nor the run's uneven step leaks into it. Beside it the bench prints vctrl's tone at each
  offset (trend removed, over the same window) times the oscillator's gain read in the same run (the slope of
  the output frequency against mean vctrl per reference cycle, kvco_loop_mhz_per_v) as frequency modulation,
  20 log10(Kvco v / (2 f_offset)): a cross-check from another node. Tests (tests/test_measure.py): a -100 dBc
  sideband on a carrier 1, 40 and 1200 ppm off reads within 0.5 dB, and the old reading fails each of them
  (-91 / -58 / -28 dBc).
- The closed-loop run keeps one constant step from start to end at every corner (LOOP_STEPS_PER_CYCLE, 50 by
  default); the finer windows (LOOP_SPUR_HALVING) are gone, and `make loop-spur-check` is now the convergence run:
  the same bench at slow, ratio 32, at 100 steps per cycle.

Run at 50 steps per cycle: `LOOP_STEPS_PER_CYCLE=50 signoff sim signoff/ebsampleclock.toml loop --corner slow
--at ratio=32 -j 1 --out build/sim-loop-slow-50` (2026-12-20 10:08-11:25 UTC, the tree of commit fc16573 with
the step made a setting; figures then reread from its loop.txt with `python3 benches/loop.py --reread
build/sim-loop-slow-50/spec/loop/slow_ratio_32.0` with the benches/loop.py of this note (trend of degree 5);
schematic, pulsegen and cspd extracted). Its
printed figures are those of the CI run of commit d424704 to the digit (freq_error 3.60278 ppm, old spur
-73.595 dBc, start error 20.6471 ps). Read again:
| figure | value |
|---|---|
| sideband at 250 MHz, crossing timing (ref_spur_timing_dbc) | -72.2 dBc (dt 9.8 fs) |
| the same, old reading (rectangular, 2 cycles, nominal carrier) | -73.6 dBc |
| cross-check: vctrl's 250 MHz tone x Kvco | 456 uV x 253 MHz/V: -72.7 dBc |
| sideband at 62.5 MHz (ref4_spur_timing_dbc) | -92.2 dBc (dt 0.97 fs; vctrl: 3.2 uV, -103.7 dBc) |
| sideband at 125 MHz (ref2_spur_timing_dbc) | -107.5 dBc (dt 0.17 fs; vctrl: 9.2 uV, -100.6 dBc) |
| Kvco in the loop (kvco_loop_mhz_per_v; tank runs' chord over 0.45-0.75 V: 218) | 253 MHz/V over 11.8 mV of vctrl |
| signed frequency error, 16-cycle windows ending at 202 / 218 / 234 / 250 ns | -4.43 / +0.60 / +2.56 / +3.60 ppm |
| cycle slips over the whole run (phase unwrapped) | 0 (start -8.85 ps, end +11.80 ps) |
| bench_minutes, bench_cpu_minutes (machine load 7 to 11 of 8 cores) | 74.8, 70.8 |

Reading: the 250 MHz sideband (-72.2 dBc) and the cross-check from vctrl (-72.7 dBc) agree within 0.6 dB, so the
spur is the loop filter's ripple at the reference rate, as a sampling loop's is. The ref/4 and ref/2 sidebands are
timing tones of 1 fs and less, 20 and 35 dB under it; they move with the trend's degree and the window (with the
cubic trend first used, -83.5 and -90.7 dBc; at degree 5 over 16 / 32 / 48 cycles -104.6 / -92.2 / -92.9 dBc at
62.5 MHz and -98.5 / -107.5 / -96.8 dBc at 125 MHz), while the 250 MHz one stays within -71.9 to -72.2 dBc: at
these levels the settling tail and the run's step set the figure, and they are read as "under -90 dBc", far
under the -60 dBc of row ref4_spur. The run at 100 steps per cycle is to show how far the step sets them. The frequency windows show the settling's tail crossing zero between the windows ending at 202 and 218 ns: the row's last window (3.6
ppm) is read on a loop still settling by about 1 ppm per 16 ns.
The bench's cost in this run, 70.8 processor-minutes, is nearly three times the 24.0 of the run of 2026-12-20
01:53 (the same deck and steps, 100742 closed-loop steps there and 100743 here): the closed-loop run alone took 40
minutes (24 ms per step against 9.1), at a machine load of 7 to 11 on 8 cores (this bench's three runs among it). The
processor time of one run on a loaded machine is not an idle core's; no idle core was available to measure.

## The preset by the secant of the loop deck's own holdover points, at fast (2026-12-20, extracted)
- Change (benches/loop.py, correct_preset, preset_step): the first step from the tank runs' preset by the tank's
  Kvco, every later one by the secant of the loop deck's last two holdover points (the tank's Kvco where the
  secant does not rise), at most PRESET_TRIES = 3 more holdover runs (four in all: one more than before). The
  preset's error, the timing run's holdover frequency, is printed as preset_error_ppm, and the bench fails
  before the closed-loop run where it lies more than PRESET_BOUND_PPM = 50 ppm off: the starts that the model's
  settling figures hold (model/settle.py, START_PPM; docs/notes/model.md section 8: under 10 ppm within 216 ns
  at the slowest corner, in the 250 ns run). The preset sequence is one method (Bench.preset_sequence) that
  benches/power.py calls too.
- Run: `signoff sim signoff/ebsampleclock.toml loop --corner fast --at ratio=32 -j 1 --out
  build/sim-loop-fast-secant` (2026-12-20 10:14 UTC, the tree of commit aa16d16 less its comments; schematic,
  pulsegen and cspd extracted). Holdover points: 0.65552 V -884.7 ppm (the tank runs' preset, as in the CI run
  of commit d424704), 0.69957 V +342.9 ppm (the tank's Kvco, 161 MHz/V, as before), then by the secant 0.68727 V
  -25.8 ppm and 0.68813 V -1.3 ppm (three corrections); the timing run at 0.68813 V: preset_error_ppm -13.6.
- The closed-loop run from that preset ran its 250 ns (100743 steps) at the reused operating point, and the
  bench then took the run as failed and started it again at the guided stage: the failure's log was overwritten
  by the second attempt, so its cause was not seen (the bench keeps a failed stage's log since, as
  NAME.STAGE.failed.log). The second attempt was stopped by signoff's 90-minute time-out of the bench at 11:44
  (10:14 to 11:44: tank and holdover runs about 30 minutes, the first closed-loop run 45 minutes, on a machine
  with a load of 7 to 11). Its loop.txt, the first attempt's whole waveforms, was kept
  (build/fast-secant-first) and read with `python3 benches/loop.py --reread build/fast-secant-first`:
  freq_error 3.10 ppm (signed windows ending 202 / 218 / 234 / 250 ns: +3.60 / +3.31 / +3.17 / +3.10 ppm;
  12.1 ppm with the old correction), start error 19.2 ps (start -9.74 ps, end +9.49 ps), no cycle slip, phase
  drift -0.21 ps over the last 16 cycles, no helper pulse, power 39.5 mW; sidebands from the crossing timing
  -73.6 dBc at 250 MHz (vctrl's 593 uV x 226 MHz/V: -71.4 dBc), -103.9 at 62.5 MHz, -100.5 at 125 MHz (trend of
  degree 5); the old rectangular reading -70.1 dBc. These figures come from a run that the bench's failure rule refused.
- Seen: with the loop settled at fast its end phase is +9.5 ps (the drawn detector's lock point at fast; 10.96 ps
  offset on the detector bench), so the start error from START_PS = -10 ps is 19.2 ps, under the 20 ps that row
  lock_start_error asks (21.3 ps in the CI run of commit d424704, whose loop had not settled). START_PS was not
  changed: a start 2 ps further out (-12 ps) would give about 21.5 ps at fast and 24 ps at tt, inside the
  model's 25 ps starts, but it has not been run.

## The preset was corrected on a frequency the timing run did not repeat (2026-12-20, slow, extracted)
- What failed: the wire2x bench's closed loop at slow (`signoff sim signoff/ebsampleclock.toml wire2x --corner
  slow -j 1 --out build/sim-wire2x-slow`, 11:26 UTC, commit 124f27e) stopped at the preset bound: its holdover
  runs went 0.66010 V +236.0 ppm, then 0.65139 V -13.6 ppm (inside PRESET_PPM), but the timing run at 0.65139 V read
  -51.1 ppm, over the 50 ppm bound.
- Cause, seen in the runs' own waveforms (their holdover_*.txt and timing_*.txt, read again): the 10 ns holdover
  runs read the frequency over 5-10 ns, the 26 ns timing run over 13-26 ns, and the tank's frequency still falls
  between the two after its start: 35-38 ppm at slow (+3.5 against -31.2 ppm at the same 0.57913 V in the loop
  bench's slow run; -13.6 against -51.1 ppm here), 12 ppm at fast (-1.3 against -13.6 ppm at 0.68813 V).
- Fix (commit 2ca74fb): every holdover run is a timing run (TIMING_S long, read over its second half), so the
  preset is corrected on the figure that preset_error_ppm reports, and the last holdover run serves as the timing
  run. Runs with the fix: `signoff sim ... wire2x --corner slow -j 1 --out build/sim-wire2x-slow-2` and `signoff
  sim ... loop --corner fast --at ratio=32 -j 1 --out build/sim-loop-fast-secant-2`, started 12:07 UTC.
- Seen at 12:37 UTC in the fast run with the fix (its timing_*.txt read): 0.65552 V -891.5 ppm, 0.69991 V
  +336.1 ppm (the tank's Kvco), then by the secant 0.68776 V -23.4 ppm and 0.68855 V -2.3 ppm: the preset's
  error is -2.3 ppm after three corrections, on the run that the closed loop starts from. Its closed-loop run and
  the wire2x rerun had not ended when this note was written; their figures are not here.
- The convergence run at 100 steps per cycle: its bench (`LOOP_STEPS_PER_CYCLE=100 signoff sim ... loop --corner
  slow --at ratio=32 -j 1 --out build/sim-loop-slow-100`, 10:08 UTC) was stopped by signoff's 90-minute time-out
  during its closed-loop run (the pre-runs took 41 minutes); that closed-loop deck is being run again by hand from
  the deck the bench wrote (build/sim-loop-slow-100/rerun_closed_loop.sh, from 11:41 UTC); its figures are read
  with `python3 benches/loop.py --reread build/sim-loop-slow-100/spec/loop/slow_ratio_32.0` once it ends. Until a
  run at half the step shows the spur within 1 dB, SPUR_CONVERGED is empty and the bench prints the slow corner's
  readings as ref_spur_reading_dbc and ref4_spur_reading_dbc, not as the rows' figures.

## The loop benches outran signoff's bench time-out in a clean-clone CI run (2026-12-20)
- What failed: in the clean-clone `.ci/run` of commit b4b650d (started 12:41 UTC) the loop bench at tt ended
  in 76.6 minutes (60.1 of processor time; 0.96 ppm, start 23.7 ps, 32.9 mW), but those at tt ratio 31, slow
  and fast were stopped by signoff's 90-minute bench time-out during their closed-loop runs (the last files of
  their folders: loop.sp written at 13:25-13:35, no figures in command.log at 14:20).
- Seen in their folders' file times: at tt ratio 31 the tank runs took 3 minutes, the first timing run's aided
  operating point 10 minutes (it failed), each of the three timing runs a power-up of 1.5-2.5 minutes and 7
  minutes for its 26 ns (about 40 ms a step), the closed loop's power-up 2.5 minutes; the closed loop, 100743
  steps, would have needed over an hour at that rate. The d424704 run took 9-12 ms a step.
- Cause: a guess. 12 ngspice runs shared the 8 cores (the model bench ran two at once), and single-threaded
  Python ran 3-4 times slower than usual on this machine that day, so the machine itself was slow.
- Fix so far (not run as a whole CI): the model bench runs one ngspice run at a time, wire2x runs without its
  closed loop, agreement's closed loop is 150 ns. The levers that would make the bench fit on a slow machine
  (merged fingers, a stop once settled, a shorter settling tail) are not built (pending loop_bench_cost).

## The spur's convergence in step (2026-12-20, slow, ratio 32, extracted drawn blocks)
- Run: `make loop-spur-check` (LOOP_STEPS_PER_CYCLE=100, the loop bench at slow, tree of commit e982104, from
  16:42 UTC): tank runs, two holdover timing runs (0.54169 V, then 0.54783 V), each from the power-up stage (the
  plain op failed with a singular matrix at xana.xcspd.x69's hv PMOS; the guess's two op attempts took 4.0 and
  4.4 minutes and failed), then the closed-loop run of 250 ns, 200740 steps. signoff stopped the bench at its
  90-minute time-out during that run (build/loop-spur-check-20261220T1642.log). Its deck, copied with its
  header, cells and power-up state to build/spur100-hand (paths rewritten, SPICE_USERINIT_DIR at signoff's
  .spiceinit), ran to its end by hand from 17:14 to 18:24 UTC and was read with `python3 benches/loop.py
  --reread build/spur100-hand`.
- Figures at 100 steps: the 250 MHz sideband from the crossing timing -72.44 dBc (9.5 fs; vctrl ripple times
  the run's Kvco -73.3 dBc), against -72.2 dBc at 50 steps: 0.24 dB apart, under the 1 dB that shows the
  reading converged. The 62.5 MHz sideband -89.3 dBc against -92.2 at 50 steps (2.9 dB apart: not converged;
  a 1.4 fs tone), 125 MHz -105.8 dBc. Lock 0.55 ppm over the last window (windows before it -2.9, -6.7, -14.6
  ppm), start error 21.7 ps, no slip.
- So the loop bench takes its 50-step reading at slow as loop.ref_spur_dbc (SPUR_CONVERGED in benches/loop.py)
  and prints the 100-step reading and the difference beside it; the ref/4 sideband stays a reading. The make
  target now runs benches/spur_check.toml, the main configuration with its time-outs tripled (patience = 3).

## A settling stop's resume failed at tt ratio 31 (2026-12-21, extracted drawn blocks)

- What failed: in the clean-clone CI run of commit 6899023 (2026-12-21 23:13 UTC) the loop bench at tt ratio 31
  gave no value (row lock_ratio31): its closed-loop run ended at the first settling stop, 157.467 ns, with
  "Timestep too small; time = 1.57467e-07, timestep = 3.22625e-24: trouble with xana.xdiv1.xqd2" (its log
  loop.guided.failed.log); the settling check at that stop had read -29.8 / -55.5 ppm, so the run resumed, and
  every later check found no output. tt, slow and fast resumed at their stops and ended as before.
- Seen: that run's deck (loop.sp of the run folder) rerun by hand to 165 ns, 2026-12-21: with its stops it failed
  the same way at the first resume; with the stops moved to the end of the reference's rising edge (+0.1 ns)
  or of its falling edge (+2.1 ns) it failed at the first resume as well (trouble with xana.xout.xqk1); with no
  stop it ran through 157.5 ns to 165 ns. So the resume fails, not the circuit at that instant; why ngspice's
  resume fails there is not traced (a guess: the state it resumes from). The runs that failed are those of the
  pulse generator with its steady ramp current (commit f17a233); the same stops resumed in the runs before it.
- Fix (benches/loop.py, closed_loop): a closed-loop run with settling stops that fails is run again to its bound
  without stops (the same circuit and step, the run's time points those of an uninterrupted run); the bench
  prints settle_retry = 1 where it did, and a run without stops that fails still fails the bench
  (tests/test_loop.py). The failed run's logs are kept as loop.STAGE.stops.failed.log.
- What failed next: in the clean-clone CI run of commit d74fa47 (2026-12-22 00:10 UTC) the run again served (tt
  ratio 31: 0.97 ppm, start 23.9 ps, 235.5 ns, settle_retry 1, bench_minutes 25.8), but signoff voided the bench's
  figures: the note that the bench printed quoted the failure, ngspice's "Timestep too small" line with it, and
  signoff takes an ngspice error line in a command's output as a failed run. Fix: the note names the kept logs
  and quotes none of ngspice's lines (tests/test_loop.py checks it).
