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

## The model bench's cost, and the loop filter's fault under a warm run cache (2026-12-20 22:48-23:52 UTC)
- Run: `signoff sim signoff/ebsampleclock.toml model --corner tt -j 1` (both ratios, one after the other) under
  `/usr/bin/time`, with EBSC_RUN_CACHE set to a fresh folder, on the tree of commit 54c2ba0 and again with the cuts
  below (schematic, pulsegen and cspd extracted); each ngspice run's processor time (user and system) read from
  /proc while it ran (the logs hold no timing lines of ngspice's own). Beside other benches at a load of 5 to 11 on
  8 cores: the same deck took 10.8 s and 12.9 s (tank_ac), 19.4 s and 22.7 s (tank_kvco_hi) in two runs, so a run's
  time holds to about 20 %; the cuts below are each measured as two runs of the deck side by side.
- Seen, one point (tt, ratio 32; the 8 decks that ratio 32 took from the cache replayed alone from ratio 31's):

  | runs | processor s | the same deck at both ratios |
  |---|---|---|
  | detector: cspd_c0, c1 (3 coarse points), cspd_f0, f1 (7 fine) | 47.8, 32.3, 105.9, 97.4 | no (fvco, amplitude) |
  | tank: tank_b0, tank_b31 (anchors) | 20.8, 23.7 | no: only their step, 200 steps per cycle of the target |
  | tank: tank_kvco_lo, tank_kvco_hi (the target's band) | 24.9, 19.4 | no (band, step) |
  | tank: tank_isf_kick, tank_isf_ref | 41.5, 47.2 | no (band, lock voltage) |
  | tank_ac, tank_noise, leak, ota, ota_off | 10.8, 2.7, 1.0, 2.3, 1.0 | no (target, lock voltage, held common mode) |
  | helper_c0, c1, f0, f1, lpf, preset, ref_noise, cspd_noise | 7.7, 8.1, 5.1, 5.1, 0.4, 1.3, 19.3, 4.0 | yes: taken from the cache at the second ratio |

  530 s a point, 1009 s of ngspice for a corner's two points under the cache (1088 s processor time for the
  whole command, with the bench's Python, the sequence in Icarus and signoff's extraction). The ratio entered
  one pair of keys needlessly: the two anchors (bands 0 and 31 at 0.6 V) do not depend on it, but their step did.
- Cuts (benches/model.py; tests/test_model_bench.py):
  - the detector's fine points stop 0.3 ns past the coarse points' latest read, rounded up to 0.1 ns
    (detector_stop(): 7.2 ns at tt, 7.7 ns at slow, where the read falls at 6.865 and 7.378 ns; 8.5 ns before);
    the coarse points keep 8.5 ns, and every point's read is checked to lie inside its run. Side by side at tt:
    cspd_f0 111.5 -> 93.3 s, cspd_f1 92.5 -> 79.3 s, one coarse point 37.4 -> 29.1 s, every printed digit the same;
  - the reference path's transient 2 ns (4 ns before; ref_ck crosses at 1.186 ns at tt and 1.228 ns at slow, and
    is checked to cross 0.1 ns or more before the end): 17.8 -> 12.5 s, the same slope and spectrum;
  - the anchors at 0.625 ps (200 steps per cycle of 8.0 GHz) at both ratios: ratio 31 takes ratio 32's (44.5 s
    a corner).
  Together about 113 s less a corner at tt (1009 -> about 895 s of ngspice; about 45 processor-minutes over
  the six points against about 50). The whole command at tt took 1041 s after against 1088 s before, at a
  higher load (20.4 against 18.3 minutes' wall time); the same command at slow, ratio 32 (one point, all 23
  runs, fresh cache) 570 s after against 596 s before.
- Figures: every one of the 79 printed figures the same to its last digit at tt ratio 32 and at slow ratio 32
  (build/sim-base, sim-after, sim-slow-base, sim-slow-after). At tt ratio 31 the anchors' finer step moved 11:
  tank_l_nh 0.710166 -> 0.710179 nH (+18 ppm), tank_c_pf 0.59385 -> 0.593839, f_band0_ghz 8.4691 -> 8.46912,
  f_band31_ghz 7.23997 -> 7.23995, band_table_anchor_error_mhz -6.184 -> -6.149, isf_gamma_rms 0.71975 ->
  0.719738, isf_gamma_max 1.18691 -> 1.18689, relock_droop_mv -0.49025 -> -0.490178, relock_droop_max_mv
  -0.493158 -> -0.493139, cold_start_us 26.2057 -> 26.1897 (one ref4 cycle, 16 ns) and cold_start_min_us
  23.2707 -> 23.4947 (the best of the 8 seeds: 14 ref4 cycles from a record 18 ppm apart; a seed's cold
  start moves by whole helper cycles, a guess not looked into). Jitter, bandwidth, phase margin, relock and every
  detector, OTA, filter and helper figure the same.
- The loop filter's C1 fault under a warm cache: the same command on a copy of the tree under /var/tmp (the patch
  applied, build/ made there by `make setup netlists`, build/gds copied), with EBSC_RUN_CACHE the folder of the
  run above. 7 ngspice runs simulated again, the ones that reach the lpf cell: lpf and the four helper runs once
  (at the ratio that ran first; the other took them from the cache) and leak at each ratio; 26.6 s of ngspice before
  the cuts and 27.5 s after, 100 s and 99 s of processor time for the whole command (two points). Every other run
  came from the cache, so the key held across the copy's root; phase_margin 40.4 and 41.5 deg (under 50: the fault
  is caught). At three corners that is about 5 processor-minutes for the fault stage (an estimate from tt), where
  the CI of commit 3d3a11c reran its six points whole (17.2 minutes).
- Not done: a whole `signoff run` of the fault stage (the copy that signoff makes may differ from the one above in
  ways not seen here); the detector's coarse points (3 transients of 8.5 ns, their stop not known before the
  first read), the ISF's two runs and the tank's transients, which read up to their ends.

## The closed loops started 9 minutes late (2026-12-20, clean-clone CI of commit 54c2ba0)
- What failed: the CI of commit 54c2ba0 took 75 minutes (the project's CI, 4512 s), over the 60 asked for.
- Seen in the clean-clone `.ci/run` of the same commit on this machine (started 21:08 UTC, stopped while its
  loop benches ran; the first file of each run folder under build/signoff/ebsampleclock/spec): the sign-off
  started nine jobs of the oscillator bench at 21:10:36 (eight at once, one a core), the four closed-loop
  benches only at 21:19:23-21:19:41 as the first of those ended, then the output buffer's and the detector's.
  The jobs start in the order of the specification's rows (vco's rows come first). In the CI of commit
  3d3a11c the spec stage lasted 69.3 minutes, about that delay plus the slowest closed loop's 60.5
  processor-minutes: the closed loops are the critical path.
- Fix: `make signoff` runs each configuration with twice as many jobs as cores (SIGNOFF_JOBS), so that the
  closed loops start at once, and the closed-loop bench raises its own scheduling priority by 5
  (ngrun.raise_priority; where that is not permitted it says so and runs as before), so that the short jobs
  share the other cores. The model and wire2x benches' time-outs are raised to 45 and 60 minutes, as a point
  may get a third of a core while the loops run. Not yet seen in a CI.

## The deck benches that the sign-off runs whole: detector, oscillator, output buffer (2026-12-20)
- What: the three deck benches that signoff runs itself (no run cache) cost about 44 (vco), 43 (cspd) and 11
  (outbuf, with its planted fault) processor-minutes of the CI's 200, from the table above.
- Measured, each before and after at the same corner, `/usr/bin/time -v signoff sim signoff/ebsampleclock.toml
  BENCH --corner C -j 1 --out build/sim-NAME` on this machine, shared with other runs (load
  from `uptime` at start and end), 2026-12-20:

  | bench, corner (runs) | before: processor min | after | load | figures |
  |---|---|---|---|---|
  | cspd, tt (nominal + 8 samples) | 44.6 (22:49-23:38) | 25.2 (23:10-23:39) | 3-11 | rows' within 0.6 % / 0.025 ps |
  | cspd, slow / fast (--samples 0, 1 run each) | not run (sign-off run's figures) | 3.14 / 2.77 | 7-8 | as above |
  | vco, tt (-40, 27, 105 C) | 18.25 (22:49-23:08) | 18.05 (23:39-23:58) | 3-9 / 7-14 | all the same |
  | vco, slow / fast at 27 C (--at temp=27) | not run (sign-off run's figures) | 5.96 / 6.57 | 11-14 | all the same |
  | outbuf, tt (nominal + 8 samples) | 2.2 (23:47-23:49) | 2.3 (23:49-23:52) | 7-8 | all the same but icc_ma +0.015 % |

- Changes and what they hold (the notes named): the detector's lock-point sweep on 3 coarse points (a sine
  through them places the 7 fine points) in place of 8, each point ending 25 ps after its read time and the
  hold-share figures read from the last fine point's run (docs/notes/cspd.md, last section): -43 % at tt;
  the oscillator's two step runs stopped after their frequency window (docs/notes/vco.md, last section): 2 %
  of its steps, inside the load's scatter; the output buffer's run cut to 0.2 ns after its last pulse
  (docs/notes/outbuf.md, section 16): 1.25 % of its steps, likewise. Every locked row's figure: kpd within
  0.6 % and offset within 0.01 ps at tt, slow and fast (0.32 % and 0.025 ps over the samples); every vco and
  outbuf figure the same to the last digit (outbuf's icc_ma by its window).
- Estimate for the sign-off (this load): the detector about 31 processor-minutes over its 11 runs against
  about 55; the oscillator and the buffer unchanged within the load's scatter (about 55 over the vco's nine
  corner and temperature points; the buffer's 11 runs about 3, and as many again in its planted fault).
- Before-figures at slow and fast are the sign-off run's of 2026-12-20 (commit afe825d, the same decks): the
  former decks rerun here at tt gave every figure of that run to the last digit (cspd, vco at three
  temperatures, outbuf).
- Not done, measured: the oscillator's operating point at every point takes about a third of the point
  (dynamic gmin stepping each time, docs/notes/vco.md; the detector's points step gmin too, their share not
  measured); an earlier frequency window for the
  step runs moves step_corr_ppm by 26 ppm, beyond its 4-5 ppm resolution; fewer steady periods between the
  buffer's enable edges would cut its runs by 31 % but change its stimulus.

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

## The clean-clone CI run of commit 1beb849 (2026-12-21 00:45-01:50 UTC, 8 cores)
- Time (`/usr/bin/time -v` around `.ci/run` on a clean clone, HOME empty): 65.0 minutes and 353 processor-minutes
  (21055 s user, 125 s system), against 88.5 and 463 for commit 3d3a11c. Set-up, netlists, layouts and unit tests
  1.5 minutes; the main configuration's spec stage 53.7 minutes (3225 s), its fault stage 9.7 (583 s);
  signoff/ebsc_sampler.toml SIGNOFF PASS beside them.
- Seen: with 16 jobs at once the closed loops started with the first jobs (00:46:33, the oscillator's nine at
  00:46:32) and ran at niceness -5 (ps: 4 at -5, 15 others at 0), at 73-98 % of a core each; the other jobs
  ended by about 01:29, after which the four loops ran alone. The closed-loop benches printed 45.9 / 45.9 / 40.8
  / 37.4 processor-minutes (bench_cpu_minutes) at fast / slow / tt / tt ratio 31, 53.6 / 53.7 / 48.6 / 45.2
  minutes of run time. The fault stage's tail was the logic bench's fault: one Icarus process of about 9 minutes
  that began as the loops ended.
- What failed: SIGNOFF FAIL, from the fault stage alone: the loop filter's half-resistor fault was not judged,
  as the model bench at fast ratio 31 on the patched copy exited non-zero ("cold start and relock, seed 2: no
  lock flag within 100 us"), which left row bandwidth with no value there. Cause: the bench voided every figure
  of a point where a sequence seed raised no lock flag. Fix (benches/model.py): such a seed counts as the
  sequence's 100 us time-out, a bound that fails its row, with the seeds counted (cold_start_timeouts,
  relock_timeouts). Seen on that run's record with the fix (model_figures on its params.json, 2026-12-21 01:55
  UTC): bandwidth 3.40 MHz, cold start and relock 100 us (2 and 7 of 8 seeds timed out), no failure.
- Still over: 60 minutes on 8 cores by 5, and 200 processor-minutes by 153 (signoff/pending: loop_bench_cost).
  Next levers: the oscillator bench's operating point at each of its points (dynamic gmin stepping, about a
  third of the bench) and the closed loop's own cost per step. Built since, not yet seen in a CI: the logic
  bench's three corners at once, one Icarus process each (tb/run_logic.py; the per-case results of a run at
  2026-12-21 02:00-02:06 UTC the same line for line as those of a run one corner after another, 75 cases, 6 listed
  misses, 0 unlisted), for the fault stage's tail.

## The clean-clone CI run of commit b689319 (2026-12-21 01:57-03:05 UTC, 8 cores)
- Time: 67.2 minutes and 406 processor-minutes (24197 s user, 162 s system), with a 6-minute run of the logic bench
  beside it on the same machine; the main configuration's spec stage 56.4 minutes (3381 s), its fault stage 7.7
  (463 s), four faults of four caught; SIGNOFF OPEN, signoff/ebsc_sampler.toml SIGNOFF PASS. The closed-loop
  benches 51.9 / 52.8 / 47.8 / 44.7 processor-minutes (bench_cpu_minutes at fast, slow, tt, tt ratio 31, in the
  order of their logs). The figures are those of the run of commit 1beb849 (the same benches but the model's
  time-out rule), and the README's and the datasheet's tables come from this run.
- The logic bench's corners at once (tb/run_logic.py, committed after this run's commit) are not in it.

## The closed loops' run and the loop bench's start (2026-12-21)
- What failed: the project's CI of commit 0f32d1d took 3882 s (64.7 minutes) on 8 cores, over the 60 asked for
  (signoff/pending: loop_bench_cost). In the clean-clone run of commit b689319 the four closed-loop benches
  were the critical path: 49.3 / 52.4 / 56.4 / 57.3 minutes at tt ratio 31 / tt / fast / slow, of which the tank
  runs 6.0-7.4 (11 to 13 runs, one after another), the holdover and timing runs 5.5-14.2 (two at tt and slow,
  each with a power-up at slow, and the closed loop's power-up again at slow, 1.2 minutes, which the run cache
  missed on the run's name) and the closed loop 35.5-42.9.
- Seen (runs of the loop decks of that CI run, cut to 4 and 12 ns, `rusage all`, on this machine): the loop
  deck holds 3197 equations; device evaluation is 84 % of the time; the closed loop at fast takes 4.71 Newton
  iterations a step against 3.64 at tt. The same fast deck at 27 C takes 6019 iterations in 4 ns against 7635 at
  -40 C (5921 at tt), and with only the npn13G2 at 27 C (instance dtemp = 67 K, MOS at -40 C) 6027: the HBTs at
  -40 C cost the extra iterations; with dtemp on one block's HBTs alone, outbuf 7036, cmldiv2 7379, vco 7526,
  cspd 7664 (a what-if of the simulator's cost, not a design change). In every closed-loop run the reference's
  first edge came at 20.8 to 21.5 ns (the floor of 8 ns, then the next ref4 edge on a div edge): 16 ns of each run
  with the loop open. The divider's first div edge comes at 9.3-10.0 ns, 16.0 ns before the next (timing runs of
  that CI run).
- Fix (benches/loop.py, commits 9053958, 88ad681, 0408eb2; tests/test_loop.py): the reference's first edge from
  4 ns on (its first ref4 edge on the divider's first edge), and the closed-loop run ends 230 ns after that edge
  (the 229 ns of loop that the runs before had), so about 235 ns against 250; the agreement compares the first
  130 ns after that edge (benches/model.py, AGREE_SPAN; 129 ns before); the chord's two tank runs and the local
  slope's three at once, each on its own copy of the bench's state taken back in the calls' order; a power-up
  at the settings of an earlier one taken from it. The logic bench deals each corner's cases into two Icarus
  processes (tb/run_logic.py, PARTS = 2 on every machine: a case's figures follow the simulated time at which it
  starts in its process, so a part count that followed the machine would move them); `make test` runs the unit
  tests beside the sign-off.
- Tried and taken back: the band search run ahead three levels at once (7 tank runs, then the 4 codes left) took
  91 s for its first round with three loop benches and two other workers' runs on 8 cores, where three levels
  one after another take about 75 s: at the sign-off's start every core is taken, so runs at once share the
  cores that one run would have had. Three holdover runs at once (at the tank deck's zero and 25 and 50 ppm below
  it) were run once (2026-12-21 05:00-05:36 UTC, six loop points on 8 cores, stopped before their closed loops
  ended) and taken out unmeasured for the same reason: 12 whole-loop-deck runs at once at that stage.
- Runs with the fix (`signoff sim signoff/ebsampleclock.toml loop agreement --corner tt -j 6` and `loop --corner
  fast --at ratio=32 -j 1`, EBSC_RUN_CACHE=build/val/runcache, 2026-12-21 05:44-06:48 UTC, beside two other
  workers' runs at a load of about 7; tank and timing decks at tt and tt ratio 31 equal to the CI run's but for
  their paths): tt freq_error_ppm 1.43 (1.32 before), start_error_ps 23.76 (23.61), tstop 234.8 ns, reference at
  4.76 ns, ref_spur_timing_dbc -73.7 (no row at tt); tt ratio 31 0.67 ppm (1.06), 23.22 ps (23.08); fast 2.22 ppm
  (2.25), 21.09 ps (20.98), 235.0 ns; agreement at tt 13.53 % (13.42), the loop's runs taken from the cache;
  no cycle slips. bench_minutes 52.3 / 47.7 / 60.0 at tt / tt ratio 31 / fast (the closed loop about 39.5 minutes
  at tt and 50 at fast under that load, 25 and 32 ms a step, against 21.4 and 25.8 in the CI run): the machine's
  load moves the cost of a step by 1.5x, so these times are not the CI's. slow was not run with the fix.
- Then (commit a8fab05, benches/loop_settled.py, tests/test_loop_settled.py): the closed-loop run stops once
  settled, two windows of 16 reference cycles (ending at the check and 16 ns before it) within 5 ppm, half the
  lock rows' 10, checked every 16 ns from 152 ns after the reference's first edge, to 230 ns at most. ngspice
  stops (`stop when time > T`), writes clk_p and clk_n so far, runs the check (`shell`), loads its verdict (an
  ASCII rawfile) and ends or resumes. Seen on a 10 ns and a 14 ns cut of the loop deck at tt (2026-12-21): a stop
  at a vector's printed value (8.76016 ns, ngspice's digits) added 19 time points after it (a breakpoint and
  the short steps that follow one), the step sequence changing, which the specification's known traps call a
  frequency step of the tank; a stop at a literal of full precision on one of the reference source's corners
  (tref + 4 ns) left every time point of the uninterrupted run (5684 of 5684), the node voltages within 3e-7 V.
  From the windows of the CI run of commit b689319 (freq_error_signed_m48/m32/m16/m0ns_ppm) the runs would end
  about 200 ns after the reference's first edge at fast, 216 at slow and tt ratio 31, 230 at tt.
- Not done: a closed-loop run started while its timing run still runs (the start's edges are known after about
  12 ns of it, the holdover frequency after 26 ns); not timed in a clean-clone CI yet.

## The settling stop in the clean-clone CI run of commit 9dd9a9b (2026-12-21 07:31-08:32 UTC)
- What failed: at tt ratio 31 the closed-loop run ended at its first stop (157 ns, 08:29 UTC) with "Error:
  np.float64(1.5746532676566755e-07): no such node" on every line that named a time, and the bench went on to its
  next operating-point stages (reused failed, guided failed: loop.reused.failed.log, loop.guided.failed.log in
  that run's folder). The run was stopped by hand at 08:32 UTC; it had also run beside two validation loop runs
  and a worker's unit tests for its first 18 minutes (its closed loops started 4.6-5.3 minutes later than in the
  run of commit b689319), so its time is not a CI's.
- Cause: the reference's delay comes from numpy (measure), so that delay + n x 4 ns is a numpy float, whose repr
  under numpy 2 is np.float64(...), not a number; the 14 ns test of the stops had taken Python floats.
- Fix (commit 8e58b89): stop_times returns Python floats and stop_control turns every number it writes into one;
  tests/test_loop_settled.py feeds numpy inputs and refuses any line with np. or float64 in it.

## The clean-clone CI run of commit 8e58b89 (2026-12-21 08:32-09:32 UTC, alone on the machine)
- Time: 59.3 minutes, 388 processor-minutes (23154 s user, 142 s system). SIGNOFF FAIL: the flow bench exited
  with 2 after 7 s ("make[2]: *** No rule to make target .../2_1_floorplan.sdc ... Waiting for unfinished jobs").
  Cause: `make test` ran the unit tests and the sign-off under `make -j2`, and the stock flow's own make inherited
  the job server and ran its steps at once. Fix: `make test` runs the unit tests, then the sign-off, as before
  (Makefile); not rerun in a CI since.
- The closed loops with the stop once settled: fast stopped at its first check (157.0 ns, 2.76 / -0.49 ppm),
  freq_error_ppm 2.76, start_error_ps 21.29, bench_minutes 44.6; tt ratio 31 at 221.5 ns, 0.63 ppm, 23.25 ps, 46.5;
  slow at 221.4 ns, 0.92 ppm, 54.7; tt to its bound 234.8 ns, 1.43 ppm, 52.0. Faults 4 of 4 caught;
  signoff/ebsc_sampler.toml SIGNOFF PASS. The README's and the datasheet's tables stay those of commit b689319.

## The clean-clone CI runs of the pulse generator with its steady ramp current (2026-12-21/22, alone on the machine)
- Commit 6899023 (2026-12-21 23:13-23:37 UTC): 23.5 minutes, 150 processor-minutes; SIGNOFF FAIL: the loop bench
  at tt ratio 31 gave no value, its closed-loop run ended by ngspice at its first settling stop's resume
  (docs/notes/loop_lock.md, last section). Fix (commit d74fa47): such a run is run again without stops.
- Commit d74fa47 (2026-12-22 00:10-00:39 UTC): 28.0 minutes, 171 processor-minutes; SIGNOFF FAIL: the run again
  served at tt ratio 31, but the bench's note quoted ngspice's error line, which signoff takes for a failed run.
  Fix (commit 9181707): the note names the kept logs only.
- Commit 9181707 (2026-12-22 00:40:50-01:11:36 UTC): 30.8 minutes, 193 processor-minutes (11503 s user, 89 s
  system), `/usr/bin/time -v bash .ci/run` with an empty HOME; SIGNOFF OPEN (cold start at fast ratio 32, relock at
  fast ratio 31, standby power: pending), signoff/ebsc_sampler.toml SIGNOFF PASS, faults 4 of 4 caught. The
  closed-loop benches: tt 25.9 minutes (21.5 processor-minutes; to its bound, 234.8 ns), tt ratio 31 28.5 (24.2;
  run again without stops, 235.5 ns), slow 23.7 (19.5; settled at 221.4 ns), fast 19.3 (14.9; settled at its
  first check, 157.0 ns); the main configuration's spec stage 28.5 minutes, its fault stage 1.2.
- Against the run of commit 8e58b89 (59.3 minutes, 388 processor-minutes, the closed-loop benches 44.6-54.7
  minutes): the closed loop at tt ran 94654 time points in about 15 minutes here against 100743 in 37 minutes
  then (22 ms a step). Why a step now costs 2 to 3 times less is not traced: the pulse generator's runs, the
  machine's load (this run alone on the machine) or the machine itself are guesses; a hand run of the tt ratio 31
  deck to 165 ns took 6 minutes on an idle core (5.6 ms a step). The row that recorded the cost (loop_bench_cost)
  was removed then (the CI within 90 minutes on 8 cores and at the specification's 30-minute aim); without the
  run cache (next entry) the CI is over that aim again, which the row ci_cost records.
- Commit ff6bedf, the run cache removed (commit 57cc118; 2026-12-22 01:19:16-02:09:37 UTC, alone on the machine):
  50.4 minutes, 289 processor-minutes (17222 s user, 120 s system); SIGNOFF OPEN on the same three pending rows,
  signoff/ebsc_sampler.toml SIGNOFF PASS, faults 4 of 4 caught. Every value of its values.csv equals the run of
  commit 9181707's (sorted files compared), so the cache had changed no figure. The cost that the cache had saved:
  96 processor-minutes (agreement's own block runs and closed loops at three corners, and the loop filter's two
  faults rerunning the model bench whole at six points); the spec stage 41.4 minutes (28.5 with the cache), the
  fault stage 8.0 (1.2). Within the 90 minutes on 8 cores; over the specification's 30-minute aim, and a 2-core
  machine would need about 2.4 hours at that processor time (an estimate, not a run).
