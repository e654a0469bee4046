# Control logic (rtl/ebsc_ctrl.sv): failures and fixes

Runs: `python3 tb/run_logic.py` (cocotb 2.1.0 on Icarus 13, rtl/ebsc_ctrl.sv around model/plant.py with
Params.typical(), no process corner), `python3 tb/run_reset.py`, and
`yosys -p "read_slang rtl/ebsc_ctrl.sv; synth -top ebsc_ctrl"`, 2026-12-19. Figures are from the model.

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
