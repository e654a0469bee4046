# The main configuration on the extracted drawn blocks

**What changed.** signoff/ebsampleclock.toml (kind models) gives the two drawn cells their layouts:
`[[cell]] pulsegen` with layout build/gds/pulsegen.gds and `[[cell]] cspd` with layout build/gds/cspd.gds
(both from `make layout`, which `make signoff` and .ci/run run before signoff). In kind models a cell's
layout key makes every bench that holds the cell simulate the netlist that signoff extracts from the GDS
with Magic (capacitance only: flat, the schematic's port order, the schematic's net names where the
match found them, x1/n as x1_n); `$SIGNOFF_NETLIST` of a command bench (loop, model, agreement, wire2x)
then holds the two extracted .subckt first and the other cells' schematics after them.
`signoff sim ... --schematic` runs the schematics instead. Extraction takes about a second per cell.

Extracted wiring (this branch's layouts): pulsegen 139.9 fF in 115 capacitors, cspd 409.1 fF in 294.

## Failures met and fixes

- **cspd bench: `no such vector as 'v(xd.rstn)'`** (`signoff sim signoff/ebsampleclock.toml cspd --corner tt
  -j 1 --out build/signoff/x-cspd`, 2026-12-20, first try). Seen in the extracted netlist
  (build/signoff/x-cspd/netlists/cspd.spice): no net had a schematic name but the ports (net_109_71_0_025
  and the like). Cause, seen in `signoff extract signoff/ebsampleclock.toml cspd`: the layout did not match
  build/netlists/cspd.spice, which holds the schematic's estimated wire loads Cw_* (13 cap_cmim in the
  layout, 18 in the schematic), so the match named no inner net. Fix: cspd's `schematic` is
  build/netlists/cspd.lvs.spice, the netlist less XCw_* (a Makefile rule, built by `make layout`), as the
  detector's own configuration did. The extracted circuit is the same either way (80 devices, 294 wire
  capacitors, 409.076 fF in both extractions); only the names differ. The pulse generator's layout still
  draws its Cw_* (signoff/pending, pulsegen_wireloads), so it matches its plain schematic.
- **model bench at slow: `singular matrix: check node xd.net_158_0_17`** (`signoff sim
  signoff/ebsampleclock.toml model --corner slow -j 1 --out build/signoff/x-model-slow`, both ratios, in
  run cspd_noise). Seen in its log: the warning comes twice during ngspice's dynamic gmin stepping of the
  operating point, each time followed by "Dynamic gmin stepping completed", and every analysis then wrote
  its data rows. The node is the middle of two series rppd segments of the drawn bias resistor (X31, X69 in
  the extracted cspd), which the schematic draws as one device. benches/model.py counted any "singular
  matrix" line as a failed run. Fix: such a warning voids a run only where no completed gmin or source
  stepping follows it (failed_lines(), tested), as benches/loop.py already reads it.

## Runs on the extracted blocks (2026-12-20; other cells schematic; machine shared with 4-14 other simulations)

| bench, corner | command (all `signoff sim signoff/ebsampleclock.toml ... -j 1`) | figures |
| --- | --- | --- |
| cspd, tt | `cspd --corner tt --samples 0 --out build/signoff/x-cspd` | kpd 2.350 mV/ps, offset 14.16 ps, samp width 68.0 ps, c_eff 538 fF, hold share 0.794 (README, schematic: kpd 2.368) |
| cspd deck, slow | inside bench wire2x (`wire2x --corner slow --out build/signoff/x-wire2x-slow`) | kpd 1.552 mV/ps, offset 12.9 ps, samp width 84.1 ps, c_eff 586 fF (README, schematic: 1.817) |
| model, tt | `model --corner tt --out build/signoff/x-model-tt` | bandwidth 5.49 / 6.28 MHz (ratio 31 / 32), phase margin 72.3-73.2 deg, jitter 0.125-0.136 ps (estimate), cold start 22.6-23.1 us, relock 2.45-2.50 us, the model's kpd 2.42 / 2.52 mV/ps; 2.9 min |
| model, slow | `model --corner slow --out build/signoff/x-model-slow` (after the fix above) | bandwidth 3.51 / 3.66 MHz: **missed** (at least 4), phase margin 75.1-75.2 deg, jitter 0.165-0.171 ps (estimate), cold start 23.1-23.3 us, relock 2.59-2.70 us, the model's kpd 1.77 / 1.75 mV/ps |
| model, slow, schematic | `model --corner slow --schematic --out build/signoff/x-model-slow-sch` | bandwidth 4.77 / 5.07 MHz, phase margin 73.5-73.9 deg, jitter 0.150-0.159 ps, cold start 22.5-22.9 us, relock 2.51-2.70 us, the model's kpd 2.14 / 2.15 mV/ps |
| model, fast | `model --corner fast --out build/signoff/x-model-fast` | bandwidth 3.92 / 5.41 MHz: **missed** at ratio 31, relock 4.144 / 2.48 us: **missed** at ratio 31 (at most 4), phase margin 73.0-73.6 deg, jitter 0.122-0.142 ps (estimate), cold start 23.0-23.2 us, the model's kpd 1.93 / 2.40 mV/ps |
| model, fast, schematic | `model --corner fast --schematic --out build/signoff/x-model-fast-sch` | bandwidth 6.11 / 7.80 MHz, relock 2.99 / 2.34 us, phase margin 70.8-72.4 deg, jitter 0.110-0.123 ps, cold start 22.8-23.3 us, the model's kpd 2.79 / 3.16 mV/ps |
| agreement, tt | `agreement --corner tt --out build/signoff/x-agree-tt` (MODEL_BENCH_PARALLEL=1) | step_error 12.2 % (at most 20; 6.4 % on the schematic at commit 889dea7), start error 24.6 ps, band 10 |
| agreement, fast | `agreement --corner fast --out build/signoff/x-agree-fast` (MODEL_BENCH_PARALLEL=1) | step_error 17.8 % (19.1 % on the schematic at 889dea7), start error 23.9 ps, band 20 |
| loop, slow | `loop --corner slow --out build/signoff/x-loop-slow` | ref_spur -72.2 dBc, lock 9.37 ppm (ratio 32); docs/notes/loop_lock.md, last section |
| wire2x, slow | `wire2x --corner slow --out build/signoff/x-wire2x-slow` | no figure: the sampling pulse is lost with the wiring doubled (docs/notes/wire2x.md) |

**Cause of the misses** (bandwidth at slow and at fast ratio 31, relock at fast ratio 31), seen in the model
bench's own figures: the extracted detector's gain. The model's measured Kpd on the extracted cells is 0.82x
of the schematic's at slow (1.77 / 1.75 against 2.14 / 2.15 mV/ps) and 0.69 / 0.76x at fast (1.93 / 2.40
against 2.79 / 3.16), and its bandwidth follows (0.72-0.74x at slow, 0.64 / 0.69x at fast); relock at fast
ratio 31 is the slowest loop of the six points. Raising the extracted detector gain is the drawn
detector's open work (signoff/pending, ebsc_sampler:spec:detector_gain_drawn); no limit and no loop
parameter was changed here. The rows stand in signoff/pending with these figures, and the fault
lpf_half_r, aimed at row bandwidth, with them. The agreement at slow was not run on the extracted blocks.

## Parallel fingers merged in the benches' cells (benches/netmerge.py)

**Why.** The extracted drawn blocks give every MOS finger its own instance: in `$SIGNOFF_NETLIST` the
pulsegen holds 98 MOS in 46 groups of parallel fingers (same model, gate, bulk, {drain, source} and w, l,
parameters) and the cspd 44 in 16; of the schematic cells only the bias cell has one such pair (XP0, XP1).
ngspice evaluates the PSP model once per instance at every step. The benches that run the whole loop or
the model's block decks (loop, power, standby, wire2x, model, agreement) now simulate cells_merged.spice in
their run folder, the copy with each group written as one instance of m = N and the fingers' mean ad, as,
pd, ps (the total junction area and perimeter kept; a finger turned round has its ad/as and pd/ps swapped
first). The layouts, the extraction and LVS are unchanged; the other benches (cspd, pulsegen, ...) still
simulate the extracted netlist as signoff writes it. benches/netmerge.py's header gives the argument for
exactness (the kit subckts pass as/ad/ps/pd and mult = m to PSP; JUNCAP2 is linear in area and perimeter;
the kit's cards set swjunasym = 0); tests/test_netmerge.py checks it on known answers. Each bench prints
the instances folded as BENCH.merged_mos: 81 on this tree's cells (52 pulsegen, 28 cspd, 1 bias).

**Shown on the model bench** (`/usr/bin/time -f "%e %U %S" signoff sim signoff/ebsampleclock.toml model
--corner tt --at ratio=32 -j 1 --out build/sim-model-merged`, 2026-12-20 16:50 UTC, commit 7001aa7's
benches; the comparison run `--out build/sim-model-base` started 16:45 from the tree before it, both on the
extracted drawn blocks, side by side on a machine at a load of 6-9 on 8 cores):

| figure | unmerged | merged | change |
| --- | --- | --- | --- |
| kpd_mv_per_ps | 2.74709 | 2.74753 | +0.016 % |
| offset_ps | 11.8786 | 11.8786 | 0 |
| hold_share | 0.780805 | 0.780805 | 0 |
| tank_amp_v | 0.634327 | 0.634327 | 0 |
| bandwidth_mhz | 7.06531 | 7.06674 | +0.020 % |
| phase_margin_deg | 71.4537 | 71.4521 | -0.002 % |
| jitter_rms_ps (estimate) | 0.122479 | 0.122477 | -0.002 % |
| cold_start_us, relock_us | 22.496, 2.464 | 22.496, 2.464 | 0 |
| processor time (user + system) | 618.6 s | 428.8 s | -31 % |
| run time | 622 s | 430 s | |

The unmerged figures are those of the tree before the change (the same to the digits printed). Of the 78
figures the bench prints, the largest change is 0.023 % (isf_gamma_max); every one is under 0.1 %: the
merged copy differs only in the simulator's rounding and its time steps. The gain is in the detector
transients (cspd_c0, c1, f0, f1: 383 s of run time against 227 s, from the logs' times); the tank, OTA,
filter and helper runs hold no drawn block and cost the same.

**Shown on the closed-loop bench** (`/usr/bin/time -f "%e %U %S" signoff sim signoff/ebsampleclock.toml loop
--corner tt --at ratio=32 -j 1 --out build/sim-loop-merged`, 2026-12-20 17:08 UTC, commit 7001aa7; beside
it the same bench with the merge switched off by a temporary change to benches/loop.py, not committed, `--out
build/sim-loop-base`; both on the extracted drawn blocks at a machine load of 6-9 on 8 cores). Both ended
with ref_spur and ref4_spur not measured (the tt run prints those readings only under other names, as
before), and signoff sim exited 1 in both, its last lines naming only those rows:

| figure | unmerged | merged | change |
| --- | --- | --- | --- |
| band, vinit_v, preset_error_ppm | 10, 0.51133, -2.34 | 10, 0.51133, -2.34 | 0 |
| freq_error_ppm | 0.958623 | 0.958654 | +0.003 % |
| start_error_ps | 23.6947 | 23.6946 | -0.0004 % |
| end_phase_ps | 11.8643 | 11.8643 | 0 |
| power_mw | 32.9198 | 32.9198 | 0 |
| ref_spur_timing_dbc | -73.6278 | -73.6278 | 0 |
| ref4_spur_timing_dbc | -89.1989 | -89.2001 | -0.001 % |
| ref2_spur_dt_fs (the largest change) | 0.39614 | 0.396063 | -0.019 % |
| kvco_loop_mhz_per_v | 141.964 | 141.964 | 0 |
| op_stage_worst | 0 | 1 | |
| processor time (user + system) | 3127 s (52.1 min) | 2751 s (45.9 min) | -12 % |
| the closed-loop run alone (run time, from its log's times) | 2319 s | 1975 s | -15 % |

Every figure agrees within 0.02 %. The loop deck gains less than the model's detector deck because most of
its devices are in the schematic cells (the TSPC divider 64 MOS, the PFD 62, the HBT oscillator and
dividers), which have no parallel fingers to merge. One difference besides the rounding: in the merged run
the plain operating point of the last timing run failed (ngspice's gmin and source stepping both failed;
the first singular node xana.xpulse.x74's inner node, then xana.xcspd.x38's, neither instance merged), and
the closed-loop run's reused guesses failed too; the bench's next stages (reused, then guided) served,
for about 80 s of the run's time (the failed logs are kept in the run folder). The unmerged run's plain
operating points all served. The cause is not seen further than that: the changed matrix takes ngspice's
Newton iteration another way from the same start; a guess, not shown.

**Bench wire2x** (`signoff sim signoff/ebsampleclock.toml wire2x --corner tt -j 1 --out build/sim-wire2x-merged`,
2026-12-20 18:01 UTC, commit 32f456f; against `--out build/sim-wire2x-base`, 18:10, the merge switched off by
a temporary change to benches/netmerge.py, not committed): kpd_1x_mv_per_ps 2.37306 both ways, kpd_mv_per_ps
(wiring doubled) 1.56537 unmerged against 1.56508 merged (-0.019 %), the sampling pulse's peak and width the
same to the digits printed; processor time 707.9 s unmerged against 456.2 s merged (-36 %).

**Bench standby, not shown**: `signoff sim signoff/ebsampleclock.toml standby --corner tt -j 1 --out
build/sim-standby-merged` (2026-12-20 18:01 UTC) failed at its leak run: no operating point, with rshunt =
1 Tohm too. The same two decks (leak.sp, leak_rshunt.sp of that folder) run by hand on the unmerged
cells.spice failed the same way (gmin and source stepping failed, "Transient op failed"), so the failure is
not the merge's; it stands on this tree either way, cause not looked into here. The power bench was not run.
