# Control logic (rtl/ebsc_ctrl.sv): failures and fixes

Runs: `python3 tb/run_logic.py` (cocotb 2.1.0 on Icarus 13, rtl/ebsc_ctrl.sv around model/plant.py with
Params.typical(), no process corner), `python3 tb/run_reset.py`, and
`yosys -p "read_slang rtl/ebsc_ctrl.sv; synth -top ebsc_ctrl"`, 2026-12-19. Figures are from the model.
From the section "The bench ran on made-up parameters" on, the bench runs each case at slow, tt and fast on the
model bench's measured parameters (tests/cases/logic_params.txt), 2026-12-20.

## The COUNT register was never written
- What failed: Yosys removed the 8 flops of last_cnt ("never-active EN ... removing D path"); COUNT
  would have read 0 for ever.
- Cause (seen in the synthesis log and the netlist, which had no last_cnt): the window engine wrote
  last_cnt in the branch that ends a window, but on that cycle the state machine always restarts or
  aborts the engine, and those branches came first.
- Fix: last_cnt is written on win_end outside the engine's priority chain; the netlist keeps it and the
  bench's registers case reads COUNT = 128 when locked.

## The band from one window per code sat near the bottom of the control range
- What failed: standby_1ms_wake relocked in 4.67 us (limit 4 us) with band 14 chosen.
- Cause (seen in the bench's per-step trace, LOGIC_TRACE=2): band 14 locks at vctrl = 0.30 V; after the
  wake the helper drove vctrl into its 0.2 V floor (-20 MHz) for 3.7 us before the phase came round.
  One count is 1/128 of the frequency (62.5 MHz at 8 GHz) against bands 40 MHz apart, so single
  windows could not tell band 14 (count 129) from band 15 (128 or 129).
- Fix: after the five binary-search steps the two candidate codes are counted over two windows each
  (nine windows in all). Band 15 (lock at 0.50 V) is chosen; cold start 25.9 us, relock 3.56 us
  (standby_1ms_wake, seed 1, from the wake edge).

## Relock after standby is marginal over the restart phase
- What fails (listed miss): standby_wake_phases, eight 1 ms standby and wake cycles: relock 2.6 to
  4.036 us in the whole bench run, from the wake edge (limit 4 us). A standalone sweep of the plant's
  seed (LOGIC_SEED = 1 to 11, standby_1ms_wake, then timed from the end of the 20 ns wake pulse) gave
  0.8 to 4.08 us.
- Cause (seen in the trace of the LOGIC_SEED=9 relock): the VCO and divider restart at a random phase;
  the helper pumps vctrl down to its 0.2 V floor (-60 MHz) for about 1.4 us, then overshoots to +45 MHz
  before the dead zone holds. The logic's own share is about 0.2 us (WAKE 8 clk, then the lock flag's
  synchronisers); enabling the OTA only after the first dz was tried on the plant alone and did not
  shorten the relock (15 seeds, 1.2 to 3.9 us either way).
- Not fixed in the logic at the time: the pull-in is set by the helper's charge and dead zone and by the loop
  filter.
- Fix (later, docs/notes/model.md section 12): ALIGN in WAKE. The logic samples ref4 at div's rising edge and
  steps the divider by one short (ratio 32) or long (ratio 31) period at a time, sel31 inverted for one clk
  cycle, until div has passed ref4's edge (or dz is seen), with the detector on and the pump off; the helper
  then pulls in the last 0-8 VCO cycles. The bench's clk now follows the plant's divider phase (tb/tb_top.sv
  clk_t0, tb/test_ctrl.py next_div_rise) and sel31 reaches the plant two ref4 periods late, as the tspcdiv
  counts a new mode (transistor runs, benches/divider_step.sp). standby_1ms_wake 1.637 us (was 3.637 us),
  standby_wake_phases 1.41-1.99 us over its eight restarts (was 2.56-4.23 us): off tb/listed_misses.txt; every
  case passes (make logic, 2026-12-19).

## The runner counted its own records and hid cocotb's verdict
- What failed: the bench printed logic.unlisted_failures = 0 while cocotb's own summary read TESTS=15 PASS=3
  FAIL=12, each failure "RuntimeError: Task was cancelled, but continued running" (build/logic-base/sim.log,
  2026-12-20, before the fix).
- Cause (seen in sim.log): Loop.stop() cancelled the plant's coroutine while it waited in
  First(RisingEdge(ref4), Timer(...)); the cancellation did not end it, and cocotb failed every case whose loop
  was stopped that way. tb/run_logic.py read only the JSON records that the cases wrote before the failure.
- Fix: Loop.stop() sets a flag that the loop reads at its next step and awaits its end; the runner reads
  cocotb's results.xml (tb/logic_results.py, read_cocotb_results and merge_cocotb): a case that cocotb failed,
  errored or skipped is a failure whatever its record says, and a case without a verdict is an error.

## The bench ran on made-up parameters
- What failed: every case ran on Params.typical() (bands 40 MHz apart from 8.62 GHz, 200 MHz/V, 180 ps dead
  zone, 0.3 pC a pump pulse), none on the figures the model bench measures, and the failure references sat
  at +-10 % of 8 GHz, which lies inside the measured tuning range at the low end at tt and slow (7.180 and
  6.855 GHz at code 31 and 0.2 V).
- Fix: tb/make_logic_params.py writes tests/cases/logic_params.txt from the model bench's six parameter records
  (slow, tt, fast; ratios 31 and 32; extracted drawn pulse generator and detector, 2026-12-20, commit b4b650d's
  tree); tb/run_logic.py runs every case at each corner (CASE_CORNER). The failure references are now 0.5 %
  and 10 % outside the measured range (code 0 at 1.0 V: 8.214 / 8.564 / 8.941 GHz at slow / tt / fast;
  code 31 at 0.2 V: 6.855 / 7.180 / 7.559 GHz).

## Loss of lock from a dead-zone edge that drifts past the lock point
- What failed: dz_drift_late and dz_drift_early (the lock point moved to 5 ps inside one edge of the dead zone,
  then the divider's delay swept 63 ps outward and back at 0.1 ps a ref4 cycle) with the former logic (pump on
  through TRACK, any dz-low sample after lock a miss; commit 95a0192's RTL under this bench, tt): "lock dropped
  during the drift; lol set by the drift; 1 pump pulses during the drift; pump enabled while locked".
- Cause: the sampling loop takes the VCO edge nearest the handover, so the lock point lands anywhere from 0
  to 125 ps inside the dead zone's edge; the divider's delay, which the pfd sees and the sampling detector does
  not, drifts 51-66 ps over -40 to 105 C (the divider bench's delay_ns from the VCO input to div, `signoff sim
  signoff/ebsampleclock.toml divider --corner slow|fast --at temp=-40|105`, 2026-12-20 23:58 UTC, schematic, bench
  50 uA bias sources: ss 0.9798 -> 1.0305 ns at ratio 32 (+50.7 ps) and 0.9486 -> 1.0140 ns at ratio 31
  (+65.5 ps); ff 0.5410 -> 0.6030 ns (+62.0 ps) and 0.5514 -> 0.6085 ns (+57.1 ps); the reference buffer's
  and the pulse generator's drifts not measured). A lock point near the edge leaves the dead zone for good with
  the loop still locked; a rule that reads a lasting dz-low as a miss flags it and puts the pump (0.97 pC a
  pulse at tt, against the OTA's 12.7 uA) against the sampling loop.
- Fix (rtl/ebsc_ctrl.sv, TRACK): the pump is off once lock is set and dz no longer counts; loss of lock is a
  frequency slip, clk counted against a ref4 Gray counter without gaps, 3 div cycles or more from their
  difference when lock was set. Both drift cases pass at every corner, dz low for 1207-1214 ref4 cycles, up to
  60.7 ps outside the edge, no pump pulse (the 65.5 ps sweep; `python3 tb/run_logic.py` on the parameters of
  the model bench with Kvco at the lock voltage, 2026-12-21 00:08 UTC); ref_step_out_of_range (the reference 2 % above the top of the range
  while locked) sets lol in 1.06 / 0.56 / 0.40 us at slow / tt / fast (bound 3 us).
- Left (listed miss lol_phase_hit at each corner): the 1 ns hit of lol_phase_hit moves the VCO by 8 whole
  cycles, which the sampling loop does not see, and div by 1 ns, which only dz shows; the slip monitor sees no
  frequency error, so lol stays low. A static offset of div against ref4, 63 ps or 1 ns, looks the same in dz.

## A reference just outside the range restarted the search for ever
- What failed: at 8.75 GHz / 32 (typical parameters) four searches in 120 us, band 0, cal_fail 0; at 7.28 GHz /
  32 band 31 with vctrl at its 0.2 V floor and no flag.
- Cause: the end code's count passed the tolerance of 4 counts in 256 (1.6 %) while band 0 reaches only
  2.6-3.2 counts above its preset and band 31 1.8-1.9 below (measured bands, six points), and a handover that
  timed out always ran the search again.
- Fix: at code 0 with the VCO slow and at code 31 with it fast the end code is held to the one-sided headroom
  (2 and 1 counts in 256, rounded down from the measured figures); a second TRACK time-out in a row (no lock,
  no register action between) parks in FAIL with cal_fail. ref_above_range_near and ref_below_range_near (0.5 %
  outside) set cal_fail after the first search (20.0-25.9 us, every corner); handover_fails_twice (dz held low)
  parks in FAIL after two searches and two handovers, 76.8-77.1 us.

## A standby write with the ratio tracked on the old band
- What failed: standby_ratio_change (locked at ratio 32, CTRL = 0x03, wake) with the logic before the fix, tt:
  the wake handed over on the held band 10, the handover timed out and the search ran after it: lock 41.1 us
  after the wake (state TRACK after WAKE).
- Fix: a standby write that changes sel31 or the manual bit, or sets the force bit, clears cal_ok and marks the
  wake to redo the mode: the search runs after the wake (lock 24.3 us at tt, band 16), or in manual mode the
  manual band is handed over.

## No flag for a missing div
- What failed: with the oscillator never started, every flag is a div-clocked flop and STATUS needs ctrl_clk:
  the host saw nothing.
- Fix: a ref4-domain watchdog (en_q and bit 2 of the clk count synchronised on ref4) sets nodiv_r after 128
  ref4 cycles with the oscillator enabled and no div; it drives the cal_fail pin. div_missing: cal_fail 2.11 us
  after the reset's release, cleared 0.14 us after div starts, then lock in 24.1-25.3 us.

## The handover can stall at the dead zone's edge (listed miss standby_wake_phases_tt)
- What fails: standby_wake_phases at tt, the seventh of eight restarts: no relock within 20 us, then a band
  search after the handover's time-out. The same with the former logic on the same parameters.
- Cause (seen in the bench's per-step trace, LOGIC_TRACE=2: state, vctrl, dz, OTA and pump enables, the
  detector's phase, lk_arm, lcnt_r): after ALIGN the sampling loop holds div just outside the dead zone; the
  pump fires every eighth ref4 cycle, kicking vctrl to its 1.0 V rail (0.97 pC on C2 = 0.81 pF is 1.19 V), the
  detector pulls it back (phase -36.9 to +10 ps over the eight cycles), and lcnt_r counts 0 to 7 and restarts:
  dz never stays high for 32 cycles. A limit cycle of the helper's charge against the detector, not of the
  logic; its cure is in the helper (a smaller charge per pulse, or a charge spread over the pulse) or a
  lock point kept off the edge. Not fixed.

## ALIGN's ref4 sample was unconstrained
- What failed: ph1 (ref4 sampled at div's rising edge, ALIGN's early/late reading) needs to sample within one
  divider step (0.5 ns) of the pfd, but the SDC bounded the crossing only at 8 ns.
- Fix (flow/ebsc_ctrl.sdc): set_max_delay 0.35 and set_min_delay -0.35 from the ref4 pin to ph1's D, with the
  clock latency counted, so that ref4's arrival at ph1 follows div's clock-tree latency at ph1 within
  +-0.35 ns (setup and hold included); the hold false path between the clocks now starts at the ref4 domain's
  flops only. The early/late bit from the pfd's own flip-flops would need a pfd output that the analog top does
  not have; not done.
- Run: `bash flow/run.sh` (stock flow, slow and fast in one run, 2 threads), 2026-12-20 17:12-17:21 UTC, 9.0 min:
  route_violations 0, antenna_violations 0, setup slack 0.154 ns (slow) / 0.156 (fast), hold slack 0.130 / 0.112,
  1744 cells, 25594 um2. The worst setup path of the block is now this one (reports/.../6_align.rpt, written by
  flow/corner_report.tcl): at slow ref4 reaches ph1's D at 0.248-0.271 ns through the ref4 tree's two buffers,
  div reaches ph1's clock pin at 0.464 (early) to 0.512 ns (late), so ph1 samples 0.19-0.26 ns after the pin
  edges (max side slack 0.154, min side 0.082); at fast 0.11 ns (slacks 0.156 and 0.211). The 0.26 ns is the
  lateness the routed block had before; it is now bounded, with 0.24 ns of the step left outside the block.

## The reset test never toggled wake or the register write
- Fix: tb/reset_test.sv holds wake and reg_we unknown and toggling through x, 0 and 1 while the reset is held,
  checks every 10 ns through the reset and every 40 ns after it, through standby writes, wakes (a short and a
  long pulse), the manual band, a lol clear and CTRL = 0x03: unknown_bits = 0 of 24, 281 checks.

## Relock at ratio 31 stalls in the helper's pull-in (listed misses standby_wake_phases_31)
- What fails: standby_wake_phases_31 (eight standby and wake cycles at ratio 31, as standby_wake_phases does at
  32) at fast (wakes 7 and 8) and tt (wake 8), in the whole bench run as in the two cases alone: no relock within 20 us, then a
  band search after the handover's time-out. The model bench's relock from the logic itself (below) gives the
  same at fast ratio 31: 43.4-44.0 us at six of its eight seeds (1 and 6: 2.65 and 3.18 us).
- Cause (seen at fast 31, seed 2, in the per-step trace of tb/run_sequence.py, LOGIC_TRACE=2: state, vctrl,
  dz, the enables and sel31): ALIGN's steps at ratio 31 make div later, so it ends with div up to one step
  (0.5 ns) late past ref4; the pump's first pulse then kicks vctrl to its 1.0 V rail (0.93 pC on 0.81 pF) and
  the VCO runs 1.5 % fast, div slipping 0.26 ns a ref4 cycle, more than the 0.205 ns dead zone at fast, so the
  helper swings vctrl rail to rail (7.64 to 7.88 GHz) without a run of 32 dz. At tt 31 the cause is a guess
  (the same; not traced). The former Python mirror of the sequence (model/sequence.py) gave 3.58 us at fast 31;
  where its ALIGN parted from the logic's was not traced. Not fixed: the cure lies in the helper's charge per
  pulse (or ALIGN ending before ref4's edge at ratio 31, so that the pump pulls the short way); a logic change
  was not tried.

## The model bench's cold start and relock from the logic
- Before: benches/model.py took cold_start_us and relock_us from model/sequence.py, a Python mirror of the
  logic's sequence (band search, ALIGN, handover) on the plant.
- Now: tb/run_sequence.py runs tb/test_sequence.py (the logic itself, rtl/ebsc_ctrl.sv in Icarus, around the
  plant on the bench's own parameter record) for SEEDS seeds, about 3.5 s a seed; the oscillator gives no div
  edge for 0.234 us after the enable and the wake (the transistors' wake on benches/standby.py, stated).
  model/sequence.py and its relock splitter model/relock_trace.py (with tests/test_relock.py) are removed.
  Runs on the six measured records (build/measured, `python3 tb/run_sequence.py PARAMS --seeds 8`,
  2026-12-20): cold start 23.2-26.1 (slow 31), 24.4-26.1 (slow 32), 23.6-26.0 (tt 31), 23.0-27.6 (tt 32),
  23.8-25.7 (fast 31), 24.7-27.0 us (fast 32), against 23.1-23.3 us worst from the mirror; relock 1.50-2.89,
  1.69-2.47, 2.07-2.67, 1.67-2.70, 2.65-43.99 (fast 31, above), 1.35-2.62 us, against 2.35-3.58 us worst
  from the mirror. The relock row at fast 31 would miss with these figures.
