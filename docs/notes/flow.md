# The logic through the stock OpenROAD flow (flow/): runs, figures, failures and fixes

## The run
- Command: `PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/ebsampleclock.toml flow -j 1 --out build/signoff/flow`
  (bench `flow`: `bash flow/run.sh`), 2026-12-20, 01:29:54-01:34:02 UTC, on the tree of commit d94a77c with flow/
  added (the commit that adds flow/ holds the same files). `make flow` runs the same script. An earlier
  `make -f $FLOW_HOME/Makefile` by hand with the same configuration gave the same figures to the last digit,
  and so did `make flow` in a fresh clone of commit 00af758 (2026-12-20, 01:37-01:41 UTC, 4 min 23 s).
- What runs: OpenROAD-flow-scripts in `$FLOW_HOME` (OpenROAD 26Q2, Yosys 0.69 with read_slang), platform
  ihp-sg13g2, `rtl/ebsc_ctrl.sv` from synthesis to the final report (synth, floorplan, place, cts, route,
  finish), NUM_CORES = 2, all outputs in build/flow (WORK_HOME and the working folder, so that nothing lands
  in `$FLOW_HOME`: the final step's extractor writes a scratch file in the working folder). The flow's
  `make lvs` fails as installed and is not run; no KLayout DRC of the GDS was run either.
- Rerun: `SIGNOFF_DIR=$PWD/build/flow-copy bash flow/run.sh`, 2026-12-20, 10:26-10:38 UTC, on the tree of
  commit fc16573 with flow/run.sh and flow/flow_report.py of the commit that adds this line (the flow's own
  inputs the same): the same figures to the last digit (11 min 58 s, with about eight other simulations on
  the machine), and the five reports and the flow's log copied beside its output.
- Run time: 4 min 8 s for the bench (the flow's own table: 219 s, of which detailed routing 179 s and global
  routing 21 s), on two threads with other simulations sharing the machine.

## Figures (flow/flow_report.py, from the flow's own reports; source: routed layout, OpenRCX parasitics)

| figure | value | row |
|---|---|---|
| flow.route_violations | 0 (detailed router, after iteration 19) | flow_route, max 0: met |
| flow.antenna_violations | 0 nets, 0 pins (check_antennas after routing) | flow_antenna, max 0: met |
| flow.setup_slack_ns | 3.687 ns (slow; fast 3.876) | flow_setup, min 0: met |
| flow.hold_slack_ns | 0.114 ns (fast; slow 0.322) | flow_hold, min 0: met |
| flow.derate_pct | 5 (early 0.95, late 1.05, cell and net delays) | flow_derate, min 5: met |

For the datasheet (routed block, 6_report.json): 1,479 standard cells (179 flip-flops, 45 clock buffers and 9
clock inverters, 138 timing-repair buffers, 13 of them for hold), 21,856 um2 of cells, 38 % of a core of
57,611 um2; the die is 277.6 um square (77,084 um2), with the platform's power ring. The worst setup path at
slow is dz into the ref4 synchroniser (dz_r1) under its 14 ns bound (3.69 ns); in the div group it is dz into
dzc (5.95 ns), and the worst recovery check (rc2 into the div domain's resets) has 13.30 ns. The worst hold
path at fast is lk_s to lock in the div domain (0.114 ns); at slow, reg_wdata[2] into oen_q (0.322 ns). The final report shows no
slew, capacitance or fanout violation (fanout limit 8) and a clock skew of 0.25 ns (setup) and 0.15 ns (hold).

## How the flow is set (flow/config.mk, flow/ebsc_ctrl.sdc)
- From `signoff help closing`: CORNERS = slow fast with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
  Liberty, HOLD_SLACK_MARGIN = SETUP_SLACK_MARGIN = 0.1 ns; CTS_CLUSTER_SIZE = 8 and CTS_BUF_DISTANCE = 100 um;
  tracks of 0.48 um (x) by 0.42 um (y) on Metal1-Metal5 (flow/make_tracks.tcl) and a layer adjustment of 0.3
  (flow/fastroute.tcl); FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 (no decap cells). SYNTH_HDL_FRONTEND = slang.
- Clocks: div on port clk and ref4 on port ref4, 16 ns each, uncertainty 0.2 ns (setup) and 0.05 ns (hold).
  Their crossings (every one a single flop into a two-flop synchroniser: act_r, ack_r, alive_r[2], lk_r,
  miss_r, ref4 itself into ph1; win_req and lk_arm the other way) have set_max_delay 8 ns
  -ignore_clock_latency and no hold check, rather than clock groups, so that each synchroniser's first stage
  stays next to its source (most of a period left to resolve metastability) and the skew between crossing
  bits stays under half a period. rst_n and wake (asynchronous) are bounded to 8 ns from the pin the same way.
  `check_setup` warns that rst_n and wake have no input delay: they are meant to be timed by that bound alone.
- Port delays count from the clock ports (the host's ctrl_clk is div before the logic's tree), so the SDC is
  not sourced again after the tree (the `signoff help closing` recipe with POST_CTS_TCL is for budgets that
  count from the mean clock arrival).
- The per-corner worst paths: flow/corner_report.tcl (POST_FINAL_REPORT_TCL), in the flow's final report step, one
  scene at a time, into reports/.../6_corners.rpt; the flow's own report_worst_slack gives only the worst over
  both corners.

## Failures met
- flow/run.sh did not start under signoff ("line 14: unexpected EOF while looking for matching `}'", seen in
  build/signoff/flow/spec/flow/tt/command.log). Cause: an apostrophe inside the `${FLOW_HOME:?...}` message
  opens a quote in bash. Fix: the message has no apostrophe; `bash -n flow/run.sh` passes.
- Detailed routing kept one Metal3 spacing violation between VDD and ref4 at the left edge of the die
  (x = 1.06-1.36 um, y = 203.8 um) from iteration 3 to 18 (reports/.../5_route_drc.rpt-5.rpt, -10, -15); the
  router cleared it at iteration 19 and 5_route_drc.rpt is empty. Nothing was changed for it; the cause (ref4's
  pin next to the power ring's strap) is a guess from the violation's two nets and its place.
- Nothing else failed: no setup violation after placement or the tree, 13 hold misses after the tree
  (repaired with 13 buffers), no antenna violation after global or detailed routing.
