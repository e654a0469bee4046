# CI's run time

## The clean-clone CI outran its 120 minutes (2026-12-20)
- What failed: the project's CI of the tree of commit e982104 did not finish within its 7200 s; the clean-clone
  `.ci/run` of commit b4b650d on this machine (8 cores, started 12:41 UTC) had its loop benches at tt ratio 31,
  slow and fast stopped by signoff's 90-minute bench time-out (docs/notes/loop_lock.md, last section).
- Seen: what each bench costs, one corner each, from `signoff sim signoff/ebsampleclock.toml BENCH --corner C -j 1`
  under `/usr/bin/time` on the tree of commit e982104 (schematic, pulsegen and cspd extracted), run side by
  side on this machine 2026-12-20 16:43-17:35 UTC (seven benches at once, load 6 to 14 on 8 cores; the processor
  time of a run under that load, not an idle core's: a single-threaded Python loop took 4.4 s of processor time
  at load 7 against 3.35 s at load 1):

  | bench, corner | runs | processor minutes | the sign-off runs it at |
  |---|---|---|---|
  | vco, tt (three temperatures) | 3 | 14.7 | 3 corners: about 44 |
  | cspd, tt (the nominal and 7 mismatch samples) | 8 | 34.5 | tt and 2 corners of 1 run: about 43 |
  | outbuf, tt | 1 and samples | 1.9 | 3 corners, and again in the latch fault: about 11 |
  | loop, tt ratio 32 | 1 | 49.8 | 4 (tt, tt ratio 31, slow, fast): about 200 |
  | model, tt ratio 32 | 1 | 10.6-12.2 | 6 points, and again in the filter's fault: about 130 |
  | wire2x, slow (no closed loop) | 1 | 11.0 | 1 |
  | agreement (model's block runs and the loop bench's runs) | | | 3 corners: about 45 and 150 more |

  The loop bench at tt: tank runs 2.4 minutes, three 26 ns timing runs 12.5, the closed loop 37 (100743 steps,
  22 ms each), bench_cpu_minutes 49.77 (build/cost-loop). In the sign-off, agreement repeated the model's block
  runs and the loop bench's preset, timing and closed-loop runs at each corner (150 ns), and the fault of the loop
  filter's C1 reran the model bench at its six points: over 500 processor-minutes in all.
- Cause: the same simulations run several times, and the closed-loop bench's own runs.
- Fix (this tree):
  - a run cache for the command benches' ngspice runs (benches/ngrun.py, tests/test_ngrun.py): a run whose deck,
    reached cells, models, .spiceinit and ngspice equal an earlier one's takes its outputs; `make signoff` sets
    EBSC_RUN_CACHE, which signoff passes on to the planted faults' copies of the project (seen: a probe
    bench in a fault's copy under /var/tmp saw the variable). Seen on the model bench at tt ratio 32: 745 s
    the first time, 11.5 s the second, every figure the same to the last digit, 23 of its 23 runs taken from the
    cache; the agreement bench at tt then took all 23 of the model's block runs from it (its header names no
    ratio; comments and unused parameters are not in the key);
  - the agreement compares the first 150 ns of the loop bench's own closed-loop run (the same deck, so one
    simulation serves both) and takes the loop bench's own preset sequence;
  - the loop bench's first preset correction by the tank runs' local slope at the preset instead of their chord
    (one timing run fewer where the chord overshot), and the power-up of its closed-loop run equal to that of
    its last timing run;
  - the two sign-off configurations run at once (Makefile);
  - the extracted blocks' parallel MOS fingers merged in the netlist that the closed-loop and model benches
    simulate (benches/netmerge.py, 81 instance lines folded): at tt, ratio 32, the loop bench 3127 s of processor
    time against 2751 s (its closed-loop run 2319 s against 1975 s), the model bench 619 s against 429 s, wire2x
    708 s against 456 s, every figure within 0.023 % (docs/notes/extracted.md).
- Not done: the cost levers that change the benches' runs themselves (a loop filter whose settling tail is
  shorter, a closed loop that stops once settled: at tt the windows before the last read -4.5, -10.6 and -21.5 ppm,
  still settling at 250 ns, so a stop once settled saves nothing on this filter), fewer coarse points in the
  detector bench, and a bounded effort for the loop deck's aided operating point (at slow its two op attempts
  took 4.0 and 4.4 minutes and failed, before the power-up served: build/sim-loop-slow-100).

## The clean-clone CI run of commit 3d3a11c (2026-12-20 18:45-20:14 UTC, 8 cores)
- Time: 88.5 minutes, 463 processor-minutes (`/usr/bin/time` around `.ci/run`): set-up, netlists, layouts and
  unit tests 5.5 minutes; the two configurations at once; the main one's spec stage 69.3 minutes, its fault stage
  17.2; signoff/ebsc_sampler.toml SIGNOFF PASS beside it. The closed-loop benches: 44.5 / 56.0 / 54.7 / 60.5
  processor-minutes at tt / tt ratio 31 / slow / fast (bench_cpu_minutes), each with one or two preset
  corrections (tt: -300.6 ppm from the tank runs' preset, +5.8 ppm after one step by the local slope). The
  agreement bench took 35 of its 36 runs at tt from the run cache.
- What failed: SIGNOFF FAIL, with rows lock_corners, lock_start_error and agreement given no value at fast,
  although both benches printed every figure (3.15 ppm, 21.3 ps, 9.98 %).
- Cause, seen in build/signoff/ebsampleclock/spec/loop/fast/command.log: the loop deck's first timing run found
  no operating point in its plain and guided stages (the sparse stage served), and the bench's progress line for
  the failed guided stage quoted ngspice's "Error: Transient op failed, timestep too small"; signoff voids a
  command bench's run whose output holds an ngspice error line. With the fingers merged the guided stage fails
  at fast where it served before (the merge changes the matrix; a guess, docs/notes/extracted.md).
- Fix: a failed stage is reported by its kind and the name of its kept log, which holds ngspice's own lines
  (benches/loop.py; the model bench's and the standby bench's fallbacks the same way). Seen: `signoff sim
  signoff/ebsampleclock.toml loop agreement --corner fast` on that clone with the fix, every run taken from the CI
  run's cache: rows lock_corners 3.15 ppm, lock_start_error 21.26 ps and agreement 9.98 % met at fast.
- Also seen: the loop filter's fault reran the model bench's six points whole (the fault stage's 17.2 minutes):
  the fault's copy of the project lies under /var/tmp, and signoff's .spiceinit puts that root on ngspice's
  sourcepath, which entered the cache key. Fixed since (the root is a placeholder in the key; tests/test_ngrun.py);
  not yet run in a CI.

## The closed-loop bench's operating-point search and preset runs (2026-12-20 22:48 UTC on, tree of commit 54c2ba0)
- What failed: the loop bench's processor time, the CI's critical path: 44.5 / 56.0 / 54.7 / 60.5 processor-minutes
  at tt / tt ratio 31 / slow / fast in the clean-clone CI run of commit 3d3a11c (above).
- Seen, in a run of `signoff sim signoff/ebsampleclock.toml loop --corner slow -j 1 --out build/sim-probe-slow`
  (from 22:48 UTC, stopped in its second timing run; machine load 5 to 11 on 8 cores), by its files' times and
  the guess op's deck run again under a time-stamping wrapper (build/probe):
  - tank runs 3.2 minutes; the first timing run's plain stage failed in 22 s; the guesses' two `op` runs (guesses():
    ngspice's op alone, then with rshunt) failed in 3.8 and 3.7 minutes; the power-up 1.0 minute; the forced
    run's one-step operating-point write 29 s; the 26 ns timing run proper 4.95 minutes.
  - in each `op`, the direct iteration, dynamic and true gmin stepping and source stepping failed within 24 s
    (14 s of it dynamic gmin stepping); then ngspice 45's last fallback, a transient op of 10 us in steps of up
    to 100 ns, ran the rest of the 3.8 minutes and ended in "Transient op failed, timestep too small". Of the 45
    guess logs kept on this machine at 23:50 UTC (runs of 2026-12-19 and 12-20 before this change), 26 converged
    by the iteration or the stepping (tank runs, fast), 17 (slow, tt ratio 31, wire2x at slow) ended that way, and
    2 were cut off inside the transient op when their runs were stopped; no ngspice log kept here holds a
    transient op that finished.
  - the same deck with `optran 1 1 1 0 10u 0` before `op` (the step of 0 deselects only that rung) failed in
    23.7 s; the fast guess op of the CI run (converged by dynamic gmin stepping), run again with it, wrote the same
    raw file to the last digit.
  - a 1 ns cut of the forced timing run at slow: 55.1 s with the operating-point write before it (its initial
    solution found twice, 22 s each, of which 14 s dynamic gmin stepping), 32.5 s without, the waveforms equal
    to the last digit. In the powerup stage that write serves nothing: later runs of the deck start at that stage,
    which takes no guesses.
  - the preset: the chord over 0.45-0.75 V put the first holdover run 300.7 / 707.9 / 58.1 / 891.6 ppm off at
    tt / tt ratio 31 / slow / fast (CI run of 3d3a11c), and the tank deck about as far at the same vctrl (from its
    runs at vinit +- 20 mV); so the correction took two or three 26 ns holdover runs. Tank runs stepped to the tank
    deck's own zero (the new preset(): build/probe/tank-*.out, the bench's tank stage alone at each corner, 23:03-
    23:17 UTC) land at 0.51276 / 0.58509 / 0.58215 / 0.68902 V, where the CI run's loop-deck holdover points give
    +24 / +2 / +63 / +12 ppm (their secant): one holdover run within PRESET_PPM at tt ratio 31 and fast, two at tt
    and slow, each with one tank run to three (13 tank runs in all at fast, 11 at tt ratio 31).
- Fix (benches/loop.py): the guesses' op runs without the transient-op rung (GUESS_OPTRAN); the powerup stage's
  runs carry no operating-point write; preset() steps the chord's preset to the tank deck's zero with the
  parabola through the three tank runs nearest to it (tank_step; within TANK_PPM = 5 ppm, at most TANK_STEPS = 3),
  and the first correction takes that parabola's slope there; the later ones stay the secant of the loop deck's
  own holdover runs, and preset_error_ppm stays the full TIMING_S timing run's at the final preset. The stage
  order, op_stage_worst and the closed-loop run are unchanged.
- Runs with the fix (benches/loop.py of commit ec76f5f; each point run alone by a driver in build/probe
  (runpoint.sh) that gives the bench the environment of `signoff sim` with the header and cells of the CI run's
  folders, which equal this tree's; EBSC_RUN_CACHE unset, so every run simulated; `signoff sim ... --corner slow`
  runs the slow ratio-31 point as well, which the CI does not). Machine load 7 to 14 on 8 cores during the slow
  and fast runs, 1 to 4 during the tt ones, against 5 to 12 in the CI run; build/run-slow, build/run-fast, build/run-tt31, build/run-tt:

  | point | bench_cpu_minutes, CI / now | holdover runs | op search of the first timing run | freq_error_ppm | start_error_ps | op_stage_worst |
  |---|---|---|---|---|---|---|
  | slow | 54.70 / 53.54 | 2 / 2 | 8.0 / 1.1 minutes (plain, two guess ops) | 1.60 / 1.52 | 21.87 / 21.83 | 4 / 4 |
  | fast | 60.47 / 52.43 | 3 / 1 | plain and guided failed, sparse served / plain failed, guided served | 3.15 / 2.25 | 21.26 / 20.98 | 2 / 1 |
  | tt | 44.46 / 41.43 | 2 / 2 | plain served / plain failed, guess op converged, guided served | 1.36 / 1.32 | 23.44 / 23.61 | 0 / 1 |
  | tt ratio 31 | 55.97 / 36.50 | 3 / 1 | plain, guess ops failed, power-up / plain and guided failed, sparse served | 2.06 / 1.06 | 23.38 / 23.08 | 4 / 2 |

  slow (23:26-00:22 UTC): tank runs 5.0 minutes (11 runs, 27 s each under that load), plain stage 20 s, the two
  guess ops 48 s (they failed, as before), power-up 1.4 minutes, timing runs 4.8 and 4.8 minutes (power-up 1.3
  between), the closed loop's power-up 1.3 minutes (the CI took it from its run cache) and the closed loop
  36.4 minutes; ref_spur_dbc -72.05 (CI -72.10), preset_error_ppm +1.06 (CI -0.20), power 26.73 mW (26.73).
  The processor time fell by only 1.2 minutes: the 6.9 minutes of failed op and the three operating-point writes
  (1.5) went, the loop's power-up (1.3, cached in CI) and two more tank runs came, and every step cost more at
  this load (the tank runs 27 s against about 16 s in the CI run).
  fast (23:26-00:21 UTC): tank runs 5.1 minutes (13), the tank deck's zero 0.68902 V after 2 steps, where the
  loop deck's holdover read +11.06 ppm, inside PRESET_PPM: one timing run (5.1 minutes), no correction; the
  guided stage served at that preset (it failed at the CI run's 0.65552 V); the closed loop 44.2 minutes.
  start_error_ps 20.98 lies 0.98 ps inside row lock_start_error's 20 ps (1.26 in the CI run): the start is
  placed START_PS from the first sampling instant as before, and the loop's end phase (9.23 ps against 9.52)
  moved with the preset (+11.1 ppm against -9.8).
  tt ratio 31 (00:23-01:00 UTC, load 1 to 4): tank runs 2.5 minutes (11), the tank deck's zero 0.58509 V after one
  step, where the loop deck's holdover read +19.20 ppm, inside PRESET_PPM: one timing run of 3.0 minutes with no
  power-up, against three with a power-up each; the guesses' aided op converged at that preset (it failed at the
  CI run's 0.55146 V), so the sparse stage served and no power-up ran; the closed loop 29.4 minutes; power 32.92 mW.
  Its processor time at that low load is not comparable with the CI run's at 5 to 12.
  tt (00:27-01:09 UTC, load 1 to 4): the tank deck's zero 0.51276 V (one step), the loop deck +23.07 ppm there,
  one correction by the tank's slope to +0.65 ppm: two timing runs (2.8 and 3.1 minutes), as in the CI run; the
  closed loop 32.2 minutes; power 32.92 mW (32.92).
  The op stage that serves depends on the preset's vctrl (tt: plain at the CI run's 0.49502 V, guided at
  0.51276 V; fast and tt ratio 31 above): op_stage_worst moved with the preset, not with the bounded op.
- Not done: no CI has run this tree; the points were run by the driver, not by `signoff sim` (which at --corner
  slow or fast also runs the ratio-31 point there). Not tried: the forced-start runs (powerup stage: slow, and
  wherever it serves) use the sparse solver,
  as ngspice 45 with KLU aborts on an .ic of a node that only OSDI devices touch (KLU is about 14 % faster on the
  closed loop); each forced run's initial solution still takes its direct iteration (about 8 s, failing) before
  gmin stepping serves; the closed loop's power-up, equal to the last timing run's, is simulated again where no
  run cache is set (1.3 minutes at slow); shorter holdover runs: the frequency read over the second half of a
  shorter run lies -1 to +40 ppm off the 13-26 ns reading, by an amount that moves with the corner and the preset
  (the CI run's timing waveforms cut at 10 to 22 ns), so a first step from it would miss PRESET_PPM at slow.
