#!/usr/bin/env python3
"""The closed-loop bench: ebsampleclock's whole analog loop as transistors, locking from a preset.

Run time and step: at 50 steps per VCO cycle, 24.0 processor-minutes at fast, ratio 32 (2026-12-20 01:53 UTC,
schematic; the closed-loop run 15 of them, the tank, holdover and timing runs the rest), and 70.8 at slow on the
extracted drawn blocks at a machine load of 7 to 11 on 8 cores (2026-12-20 10:08 UTC; the
closed-loop run 40 minutes, 24 ms per step against 9.1; docs/notes/loop_lock.md). Those runs simulated the
cells unmerged; on the merged cells (below) 45.9 processor-minutes at tt, ratio 32, against 52.1 with the
merge switched off, side by side at a machine load of 6 to 9 (2026-12-20 17:08 UTC; docs/notes/extracted.md).
With the guesses' op bounded and the preset stepped to the tank deck's zero (commit ec76f5f, each point run
alone with signoff's environment; docs/notes/ci_time.md): 53.5 processor-minutes at slow and 52.4
at fast at a machine load of 7 to 14 (2026-12-20 23:26 UTC; the closed loop 36.4 and 44.2 minutes), 36.5 at tt
ratio 31 and 41.4 at tt at a load of 1 to 4 (2026-12-21 00:23 UTC; the closed loop 29.4 and 32.2), against 54.7 /
60.5 / 56.0 / 44.5 in the clean-clone CI run of commit 3d3a11c at a load of 5 to 12. The closed-loop run
to 230 ns after the reference's first edge (234.8 to 235.5 ns since the reference starts from 4 ns, against 250
ns before; commit 88ad681) with the chord's and the local slope's tank runs at once: 52.3 / 47.7 / 60.0 minutes of
run time and 52.5 / 47.8 / 61.6 processor-minutes at tt / tt ratio 31 / fast, ratio 32, run side by side with
two other workers' runs at a machine load of about 7 on 8 cores (`signoff sim ... loop agreement --corner tt` and
`loop --corner fast --at ratio=32`, 2026-12-21 05:44-06:48 UTC, build/val; the closed loop about 39.5 minutes at
tt, 25 ms a step, and 50 at fast, 32 ms a step: the fast corner's -40 C takes 4.7 Newton iterations a step
against 3.6 at tt, docs/notes/ci_time.md).
Every ngspice run of the bench takes at most 1/STEPS_PER_CYCLE of the VCO period as its step, from start to
end: 50 by default, LOOP_STEPS_PER_CYCLE=100 for the spur's convergence run (make loop-spur-check, about twice
the time; not in CI). No window of a run takes another step.

It runs benches/loop.sp with signoff's header ($SIGNOFF_HEADER: models, corner, .param vdd and vcc) and
the cells, in $SIGNOFF_DIR, at the ratio that $SIGNOFF_RATIO gives (else
$EBSC_RATIO_DEFAULT, which the sign-off configuration sets on the bench's command line for the rows that
name no ratio; neither set exits: bench_ratio()). The cells simulated, in every run of the bench (its
bias_core run too), are cells_merged.spice in $SIGNOFF_DIR: $SIGNOFF_NETLIST with its parallel MOS fingers
merged into one instance each (benches/netmerge.py, which says why that is exact; loop.merged_mos, the
instances folded), since the extracted drawn blocks give each finger its own instance and the run time goes
into evaluating copies of one device:

1. tank runs (benches/loop_tank.sp: the vco and coil with the blocks that load the tank, vctrl held)
   that find the band whose frequency at mid control is nearest ratio x 250 MHz (a binary search), then the control
   voltage of that frequency from the tank's chord over 0.45-0.75 V (the code and voltage that the logic's
   band search and the helper would leave; the chord's two ends at once), three more at that voltage and at
   it +- LOCAL_DV (at once); from there
   tank runs step the control voltage to the tank deck's own zero (within TANK_PPM, at most TANK_STEPS runs)
   by the parabola through the three tank runs nearest to it, whose slope there is the local Kvco;
2. holdover runs of the whole loop deck (timing runs, below, TIMING_S long) that move that control voltage until the loop
   deck's own frequency lies within PRESET_PPM of the target, at most PRESET_TRIES of them: the first step by
   the tank runs' local Kvco, every later one by the secant of the loop deck's own last two holdover points
   (correct_preset; at the tank deck's zero the loop deck's holdover ran 11 to 62 ppm above the target in the
   clean-clone CI run of commit b689319, so that one holdover run serves at three of its four points). These
   runs go one at a time: each is a run of the whole loop deck, and at that stage of the sign-off the
   machine's cores are all taken, so runs at once would each take longer (the comment on tank runs at once,
   above BIAS_LOCK);
3. the last of those holdover runs (ota_en = 0, cp_en = 0, vctrl held on the loop filter), at the final
   preset, TIMING_S long, reads the timing of the VCO edges, the divided clock, ref4 and the
   sampling pulse; from it the reference's delay is chosen so that ref4 meets div in the middle of the
   helper's dead zone and the VCO edge comes START_PS after the first sampling instant (the middle of
   the sampling pulse at the detector). Where its holdover frequency (the preset's error) lies more than
   PRESET_BOUND_PPM off the target, the bench prints the preset's figures and fails here;
4. the closed-loop run (ota_en = 1, cp_en = 1) from that preset, to TSETTLE after the reference's first edge
   at most, from which the figures come: it stops once settled (stop_control: checked from STOP_FIRST after
   that edge every STOP_STEP by benches/loop_settled.py, two windows of 16 reference cycles within
   STOP_LIMIT_PPM).

Printed figures (loop.*; T_ref = 4 ns, the last window = the last 16 reference cycles):
  ratio, steps_per_cycle, band, vinit_v   the run's ratio, step, band code and preset control voltage;
  merged_mos                 MOS instance lines of $SIGNOFF_NETLIST folded into a parallel one (netmerge);
  kvco_mhz_per_v             the tank runs' local slope at their preset (the parabola's through the three tank
                             runs nearest to it: the preset's first correction only); kvco_chord_mhz_per_v their
                             chord over 0.45-0.75 V; tank_preset_steps the tank runs that stepped the chord's
                             preset to the tank deck's zero;
  tank_preset_error_ppm      the loop deck's holdover frequency at the tank runs' preset, against the target;
  preset_corrections         holdover runs after the first;
  preset_error_ppm           the timing run's holdover frequency (second half) at the final preset, signed;
  preset_bound_ppm           PRESET_BOUND_PPM;
  start_error_ps             abs(phase of the VCO edge against the sampling instant at the first reference
                             cycle minus the same at the last), the phase record unwrapped;
  freq_error_ppm             abs(f_out / (ratio x 250 MHz) - 1) x 1e6, f_out from interpolated crossings of the
                             differential output spanning exactly the last 16 reference cycles;
  freq_error_signed_mKns_ppm the same, signed, over the 16 reference cycles that end K ns before the run's
                             end (K = 0, 16, 32, 48): whether the last window reads a settled loop;
  power_mw                   average power from VCC and VDD over the last window;
  REF_spur_timing_dbc        (REF = ref4, ref2, ref: 62.5, 125, 250 MHz offset) the sideband at carrier +- that
                             offset from the timing of the output's rising crossings over the last
                             SPUR_REF_CYCLES reference cycles (measure.timing_sidebands_dbc: deviation from a
                             uniform clock at the measured carrier, a trend of degree 5 and the three tones fitted
                             together; 20 log10(pi f_carrier dt)); the phase modulation's sideband, equal on
                             both sides; a carrier offset does not enter it;
  REF_spur_dt_fs             that tone's peak timing deviation;
  REF_vctrl_ripple_uv        the peak of vctrl's component at that offset over the same window (trend removed);
  REF_spur_vctrl_dbc         the cross-check: that ripple times kvco_loop_mhz_per_v as frequency modulation,
                             20 log10(kvco v / (2 f_offset));
  kvco_loop_mhz_per_v        the oscillator's gain where the loop works: the slope of the output frequency
                             against mean vctrl per reference cycle over the closed-loop run
                             (measure.kvco_regression), kvco_loop_vctrl_span_mv the span of vctrl it covers;
  ref_spur_dbc, ref4_spur_dbc  at slow, where the rows ref_spur and ref4_spur are held: the specification's
                             loop.ref_spur_dbc and loop.ref4_spur_dbc (ref and ref4 timing readings) where the
                             run's step is shown converged for that sideband (SPUR_CONVERGED: ref at 50 steps,
                             ref4 at none), with REF_spur_half_step_dbc (the half-step run's reading) and
                             REF_spur_step_delta_db beside it; at another step the same reading as
                             REF_spur_reading_dbc, which no row judges; ref2_spur_dbc, and ref_spur_steps_per_cycle;
  spur_window_ns, f_carrier_spur_window_ghz   the spur window and the carrier measured over it;
  f_out_ghz                  f_out over the last window;
  start_phase_ps, end_phase_ps   the unwrapped phase at the first and the last sampling instant;
  end_phase_wrapped_ps       the last, wrapped to +-half a VCO period;
  cycle_slips                whole VCO periods the unwrapped phase moved through (measure.cycle_slips); the
                             bench prints every figure and then fails where it is not 0;
  phase_drift_last16_ps      the phase's change over the last 16 sampling instants;
  vctrl_end_v, dz_end_v      means over the last window; up_pulses_last16, dn_pulses_last16 the helper's pulses;
  ref_delay_ns, tstop_ns     the reference's first edge and the run's length (run_end_ns the same);
  tstop_bound_ns             the run's bound, TSETTLE after the reference's first edge;
  settle_checks, stopped_settled   the settling checks the run made, and 1 where the last of them ended it;
  settle_retry               1 where the run with settling stops failed in ngspice and was run again to its
                             bound without stops (closed_loop), else 0;
  op_stage_worst             the last operating-point stage that served (below);
  bench_minutes, bench_cpu_minutes   the bench's run time, and its processor time with its ngspice runs (the run
                             time on one idle core).

`python3 benches/loop.py --reread RUN_FOLDER` computes the closed-loop figures again from a saved run folder
(reread()), with the reading of the bench that made it for the record (ref_spur_rect_nominal_dbc).

LOOP_START=relock (make loop-relock, not in CI) starts the closed-loop run from the state that a standby of
1 ms (standby.STANDBY_MS) and the logic's ALIGN leave instead (relock_droop, relock_figures): the band held, vctrl drooped from the preset by the
standby leakage measured in this run (benches/standby.py's leak run: the whole top in standby, vctrl held at
the preset; droop = leak x 1 ms / the capacitance on vctrl, as the model's plant integrates it), div on
ref4's edge (a perfect ALIGN: div inside the helper's dead zone; the model's ALIGN leaves it a few VCO cycles
off, which its helper then pulls in, not run here), and the VCO at RELOCK_START_PS from the
first sampling instant (the oscillator restarts at an arbitrary phase against the reference); the OTA and
the pump on from the start (TRACK after ALIGN). It prints the relock figures (relock_*) besides the usual.

Every run starts from the circuit's own operating point (vctrl preset by .ic; the tank, balanced at the
operating point, is started by a 40 ps current kick). Where ngspice finds no operating point, the bench
tries guesses in stages and last a power-up run at the run's own settings (with the preset and the
detector's reset level held by bench resistors in that run alone, POWERUP_HOLDS), whose last node voltages
force the run's initial solution; it prints op_stage_worst, the last stage that served (4: the power-up;
docs/notes/loop_operating_point.md).

Every figure is computed from what ngspice wrote in this run; a failed simulation (run_failure()) or a
missing or garbled waveform exits non-zero.
"""

import copy
import hashlib
import os
import re
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngrun  # noqa: E402
import netmerge  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop.sp"
TANK = ROOT / "benches" / "loop_tank.sp"
TOP = ROOT / "spice" / "ebsc_analog.spice"
F_REF = 250e6
# Where the first sampling instant is put against the VCO edge: START_PS after it (negative: the edge
# comes early). The drawn detector's untrimmed zero, its lock point, lies 10.4 to 11.8 ps late on the
# detector bench (benches/cspd.sp, extracted, 2026-12-20: 11.8 / 10.4 / 10.8 ps at tt / slow / fast), and
# the settled loop's end phase at fast was +9.5 ps (docs/notes/loop_lock.md): from -10 ps the start error
# there was 19.2 ps, under the 20 ps that row lock_start_error asks. From -12 ps the loop starts about 21.5
# to 24 ps from its lock point (estimated from those figures), inside the 25 ps starts that the model's
# settling holds (model/settle.py).
START_PS = -12.0
# The closed-loop run. The model's time response on the blocks' measured figures (model/settle.py, filter R
# 5.7 kohm, C1 80 pF, docs/notes/model.md section 8) settles the bench's start (20-25 ps of phase, either
# sign, up to 50 ppm of preset error) under 10 ppm over the last 16 reference cycles after 164 ns at tt
# (180 ns at ratio 31), 176 ns at fast and 216 ns at slow. The run ends TSETTLE after the reference's first
# edge (loop_tstop): the time the loop has to settle is the same whichever of the divider's 16 ns phases the
# reference starts on. Until commit 9053958 the run was 250 ns from t = 0 with the reference's first edge at
# 20.8 to 21.5 ns at the four points of the clean-clone CI run of commit b689319, that is 229 ns of loop;
# TSETTLE keeps about that. `make loop-long` runs 400 ns from t = 0 (LOOP_TSTOP_NS) for the record.
TSETTLE = 230e-9
TSTOP_FIXED = os.environ.get("LOOP_TSTOP_NS")
# The run stops before its TSETTLE once the loop has settled (stop_control): checked from STOP_FIRST after the
# reference's first edge every STOP_STEP, it ends where the output's frequency lies within STOP_LIMIT_PPM of the
# target over the two windows of 16 reference cycles that end at the check and 16 ns before it: half the 10 ppm
# of the lock rows, on two windows, so that a run does not stop on a tail that crosses the band. The model's
# starts settle under 10 ppm after 164-216 ns (above); in the runs of the clean-clone CI run of commit b689319 the
# windows ending 48 and 32 ns before the end read 2.8 / 2.5 ppm at fast, -9.2 / -2.8 at slow, -9.0 / -3.4 at tt
# ratio 31 and -22.1 / -11.0 at tt. With TSTOP_FIXED or LOOP_START=relock the run goes to its end.
STOP_FIRST = 152e-9
STOP_STEP = 16e-9
STOP_LIMIT_PPM = 5.0
# The reference's first edge in the closed-loop run comes at REF_FLOOR or later: the tank has started (its swing
# grows in the first 1.0-1.2 ns, benches/vco.sp) and the dividers give their first div edge at 9.3 to 10.0 ns,
# 16.0 ns before the next (the timing runs of that CI run). With the floor at 8 ns, as until commit 9053958,
# the first edge came one ref4 period later than with 4 ns at every point, 16 ns of each closed-loop run (6 %
# of it) with the loop open. From 4 ns the reference's first ref4 edge falls on the divider's first edge (about
# 4.5 ns after the reference's first edge).
REF_FLOOR = 4e-9
TIMING_S = 26e-9         # the holdover timing run: it holds the first sampling instant of the closed-loop run
                         # (the reference shifted by 7 to 23 ns, see reference_delay)
# The holdover frequency error the preset is corrected to. Each correction is one more 26 ns timing run (with a
# power-up where the deck's own operating point fails): 7 to 10 minutes each in the clean-clone CI run of
# 2026-12-20 12:41 UTC, three of them at tt, ratio 31; 4.8 minutes and a 1.3-minute power-up at slow on a machine
# load of 7 to 11 (2026-12-20 23:33 UTC). From the tank deck's zero (preset()) one holdover run served at fast
# (+11.1 ppm) and two at slow (+61.9 ppm, then +1.1). 20 ppm stays.
PRESET_PPM = 20.0
PRESET_TRIES = 3         # at most this many more holdover runs for the correction
# The preset's error (the timing run's holdover frequency) that the closed-loop run may start from: the model's
# settling figures (model/settle.py, START_PPM; docs/notes/model.md section 8) hold starts of up to 50 ppm, and
# settle under 10 ppm within 216 ns at slow, the slowest corner, in a 250 ns run. Further off, the bench fails
# before the closed-loop run.
PRESET_BOUND_PPM = 50.0
# The time step of every run, at most 1/STEPS_PER_CYCLE of the VCO period from start to end (LOOP_STEPS_PER_CYCLE,
# default 50; the convergence run of the spectrum takes 100).
STEPS_PER_CYCLE = int(os.environ.get("LOOP_STEPS_PER_CYCLE", "50"))   # the specification's known traps: 50 for a frequency
if STEPS_PER_CYCLE < 20:
    sys.exit(f"loop.py: LOOP_STEPS_PER_CYCLE={STEPS_PER_CYCLE} is under 20 steps per VCO cycle")
# The sidebands: read from the timing of the output's rising crossings (measure.timing_sidebands_dbc) over the
# last SPUR_REF_CYCLES reference cycles (128 ns: 8 whole cycles of 62.5 MHz, 16 of 125 MHz, 32 of 250 MHz),
# with a polynomial trend (the loop's settling tail) fitted beside the three tones. Degree 5: over 8 cycles of the
# lowest tone a polynomial of that degree takes up little of it, and it follows the tail of a loop still settling
# by a few ppm over the window (slow, 2026-12-20: the 62.5 MHz sideband read -83.5 / -91.2 / -92.2 dBc at degree
# 3 / 4 / 5 and -92.9 dBc at degree 5 over 48 cycles; the 250 MHz one -71.9 to -72.2 dBc from degree 3 on).

SPUR_REF_CYCLES = 32
SPUR_OFFSETS = {"ref4": F_REF / 4, "ref2": F_REF / 2, "ref": F_REF}
SPUR_TREND_DEGREE = 5
# Steps per VCO cycle at which each sideband's reading is shown converged (a run at half the step moves it by less
# than 1 dB: the specification's definition of loop.ref_spur_dbc), with the half-step run's reading, which the
# bench prints beside its own (REF_spur_half_step_dbc, REF_spur_step_delta_db). At a step not shown converged the
# bench prints the same reading as REF_spur_reading_dbc, which no row judges.
# - ref (250 MHz), at 50 steps: -72.2 dBc at 50 steps per cycle (the loop bench at slow, ratio 32, tree of commit
#   e982104, 2026-12-20) against -72.44 dBc at 100 (`make loop-spur-check`, 16:42 UTC; its bench outran the
#   90-minute time-out in the closed-loop run, whose deck build/sim-loop-slow-100/.../loop.sp was run again by
#   hand to its end and read with --reread: build/spur100-hand, 18:24 UTC): 0.24 dB apart.
# - ref4 (62.5 MHz): -92.2 against -89.3 dBc in the same two runs, 2.9 dB apart: not converged (a timing tone of
#   1.4 fs, which the trend's degree and the window move by several dB).
SPUR_CONVERGED = {"ref": {50: -72.44}, "ref4": {}}
# The frequency error is printed, signed, over FREQ_WINDOWS windows of 16 reference cycles ending FREQ_WINDOW_STEP
# apart, the last at the run's end (the row's figure, freq_error_ppm, is the last window's, unsigned).
FREQ_WINDOWS = 4
FREQ_WINDOW_STEP = 16e-9
# LOOP_START=relock (make loop-relock): the closed-loop run starts from the state that a 1 ms standby and the
# logic's ALIGN leave (see the module's docstring). RELOCK_START_PS: the VCO edge that far from the
# first sampling instant, about 50 ps from the detector's lock point (13-16 ps late), 40 % of the VCO period:
# the restart phase is arbitrary, and a start nearer half a period (62.5 ps) may slip to the next VCO cycle.
RELOCK = os.environ.get("LOOP_START", "preset") == "relock"
if os.environ.get("LOOP_START", "preset") not in ("preset", "relock"):
    sys.exit(f"loop.py: LOOP_START={os.environ['LOOP_START']!r} is neither preset nor relock")
RELOCK_START_PS = -35.0
LOCK_REF4 = 32           # the logic's lock flag: 32 consecutive ref4 cycles with dz (rtl/ebsc_ctrl.sv)
SETTLED_PS = 1.0         # relock_phase_settled_ns: the phase within this of its end value from then on
TANK_S = 5e-9            # each tank run: the frequency is read over its second half (20 cycles)
LOCAL_DV = 0.02          # V: the tank runs' local slope at the preset, from vinit - LOCAL_DV to vinit + LOCAL_DV
TANK_PPM = 5.0           # the tank deck's frequency at the preset: stepped to within this of the target (preset())
TANK_STEPS = 3           # at most this many tank runs for it, after the one at the chord's preset
# Tank runs that do not depend on each other's results go at once, one ngspice process each (Bench.batch): the
# chord's two ends, and the local slope's three points. The band search's runs each depend on the last. Runs at
# once are on the critical path's side only while the machine has cores to spare: at the sign-off's start every
# core is taken (16 jobs on 8 cores, the closed loops' at raised priority), so that runs at once share the cores
# that the loop bench's one run would have had. A binary search run ahead three levels at once (7 tank runs, then
# the 4 codes left) took 91 s for its first round with three closed-loop benches on 8 cores beside other runs
# (2026-12-21 05:44 UTC), where the three levels one after another take about 75 s; the band search stays one run
# at a time.
POWERUP_S = 400e-9       # fallback power-up run: the bias cell starts in 78 to 144 ns (docs/notes/bias.md)
BIAS_LOCK = threading.Lock()
TRAN_OP_FAILED = re.compile(r"(?i)transient op failed|initial timepoint: trouble")
OP_FAILED = re.compile(r"(?i)(transient op failed|iteration limit reached|no convergence|gmin stepping failed"
                       r"|source stepping failed|singular matrix|timestep too small)")


def solved(text):
    """Whether an ngspice log shows a solution: an initial transient solution, or data rows written."""
    return "Initial Transient Solution" in text or bool(re.search(r"No\. of Data Rows : [1-9]", text))


def op_failure(text):
    """Whether a failed ngspice run's log shows an operating-point failure, after which the next stage may
    try. A loop-deck run holds two transients (the one-step op write, then the run), so the first's "Initial
    Transient Solution" does not show that the second's op was found: a transient op failure or trouble at
    its initial timepoint is one either way."""
    return ("out of memory" in text or bool(TRAN_OP_FAILED.search(text))
            or (bool(OP_FAILED.search(text)) and not solved(text)))


def run_failure(text, returncode):
    """The failure rule of every ngspice run of the closed-loop benches (this one, benches/standby.py,
    benches/power.py): None where the run succeeded, else (its first error lines, whether it failed at its
    operating point). An error line, a step too small, an abort or running out of memory fail the run;
    "singular matrix" (a warning of ngspice's gmin stepping) fails it only where no solution followed."""
    pattern = r"(?i)^\s*error|timestep too small|aborted|out of memory" + ("" if solved(text) else "|singular matrix")
    bad = [line for line in text.split("\n") if re.search(pattern, line)]
    if returncode == 0 and not bad:
        return None
    return bad[:3], op_failure(text)


def read_last_point(path):
    """Names and values of the last point of an ngspice ASCII raw file."""
    try:
        text = Path(path).read_text(errors="replace")
        head, body = text.split("\nValues:\n", 1)
        count = int(re.search(r"(?m)^No\. Variables:\s*(\d+)", head)[1])
        names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+\s*$", head.split("Variables:\n", 1)[1])
        numbers = body.split()
    except (OSError, TypeError, ValueError, IndexError) as error:
        raise measure.MeasureError(f"{path}: not an ngspice ASCII raw file ({error})") from None
    if len(names) != count or len(numbers) < count + 1 or len(numbers) % (count + 1):
        raise measure.MeasureError(f"{path}: {len(names)} names for {count} variables, {len(numbers)} numbers")
    try:
        last = [float(word) for word in numbers[-count:]]
    except ValueError:
        raise measure.MeasureError(f"{path}: a value of the last point is not a number") from None
    return names, last


def node_voltages(path):
    """{node: voltage} of the last point of an ngspice ASCII raw file: node voltages only (no branch
    currents, device-internal nodes or time)."""
    names, values = read_last_point(path)
    return {n[2:-1] if n.startswith("v(") else n: v for n, v in zip(names, values)
            if "#" not in n and not n.startswith("i(") and n != "time"}


STAGES = ("plain", "guided", "sparse", "aided", "powerup")   # the operating point's stages (Bench.run)
RSHUNT = 1e9             # ohm, the aided stage's shunt from every node to ground
# The guesses' `op` (guesses()) without ngspice's last fallback, the transient op: after the direct Newton
# iteration, gmin stepping and source stepping fail, ngspice 45's `op` runs a transient of 10 us from zero in
# steps of up to 100 ns (its default `optran 1 1 1 100n 10u 0`); the command's step of 0 deselects that
# rung alone, the first three flags keep the iteration and both steppings as they are (their defaults). That
# rung never served here: in every kept log of a failed guess op (slow, tt ratio 31, 2026-12-19 to 12-20) it
# ended in "Transient op failed, timestep too small", and it took 3.5 of the 3.8 minutes of the first op
# (slow, 2026-12-20; the rest fails in 24 s, docs/notes/ci_time.md). An op that converges by its stepping
# gives the same solution to the last digit with or without it (fast, the guess op of the clean-clone CI run
# of commit 3d3a11c, run again with it deselected).
GUESS_OPTRAN = "optran 1 1 1 0 10u 0"
# Instances and nets of the tank deck that spice/ebsc_analog.spice holds under the same names.
TANK_SHARED = {"xbias", "xcoil", "xvco", "xcspd", "xdiv1", "xdiv2", "xout", "lp", "ln", "vctrl", "d4_p", "d4_n",
               "d2_p", "d2_n", "ib_vco", "ib_cspd", "ib_div1", "ib_div2", "ib_outbuf"}
BIAS_OUTPUTS = ("ib_vco", "ib_cspd", "ib_ota", "ib_div1", "ib_div2", "ib_outbuf", "ib_tspc", "ib_cp", "ib_pg")
KIT_BUILTIN = {"cap_cmim", "npn13g2"}       # kit cells built of ngspice's own elements (C and R, VBIC)


def join_lines(text):
    """SPICE text as logical lines: '+' continuations joined, comments and blank lines dropped, lower case."""
    lines = []
    for raw in text.lower().split("\n"):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def builtin_nodes(texts):
    """Flattened names of the nodes that a built-in ngspice device touches, in the circuit that the texts
    (cell netlists, the levels above, a deck's top) describe: R, C, L, V, I elements, and instances of the
    kit cells in KIT_BUILTIN. Nodes only MOS (PSP) and the kit resistors (r3_cmc) touch are OSDI-only.
    Instances of subcircuits defined in the texts are expanded; any other subcircuit counts as OSDI."""
    subckts, top, current = {}, [], None
    for text in texts:
        for line in join_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                current = words[1]
                subckts[current] = ([w for w in words[2:] if "=" not in w], [])
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                subckts[current][1].append(words)
            elif not words[0].startswith("."):
                top.append(words)
    safe = set()

    def walk(elements, names, prefix, depth):
        if depth > 20:
            raise measure.MeasureError("subcircuits nest more than 20 deep")

        def node(local):
            return local if local in ("0", "gnd") else names.get(local, prefix + local)
        for words in elements:
            kind = words[0][0]
            if kind == "x":
                plain = [w for w in words[1:] if "=" not in w]
                if not plain:
                    continue
                cell, nodes = plain[-1], plain[:-1]
                if cell in subckts:
                    ports, body = subckts[cell]
                    inner = {port: node(n) for port, n in zip(ports, nodes)}
                    walk(body, inner, f"{prefix}{words[0]}.", depth + 1)
                elif cell in KIT_BUILTIN:
                    safe.update(node(n) for n in nodes)
            elif kind in "rclvi":
                safe.update(node(n) for n in words[1:3])
    walk(top, {}, "", 0)
    return safe


def nodeset_lines(guesses, safe=None):
    """.nodeset lines for the guessed node voltages (only the nodes in safe, if given)."""
    return [f".nodeset v({n})={v:.6g}" for n, v in sorted(guesses.items()) if safe is None or n in safe]


def forced_lines(voltages):
    """.ic lines (no uic) that force the run's initial solution to a power-up state: ngspice then solves only
    the devices' inner nodes, and the run releases every node at its first step. Left free, so that the
    initial solution solves them: the control voltage (the deck's own .ic), the kit capacitors' inner node
    (NAME.1, 55 mohm from the plate: forced, its rounding would drive amperes), the coil's inner nodes (its
    inductors are shorts at DC: the same) and the self-heating nodes (NAME.t, NAME.dt: the initial solution
    puts them at the forced state's own heating)."""
    free = re.compile(r"(^|\.)vctrl$|\.1$|\.d?t$|(^|\.)xcoil\.")
    return [f".ic v({n})={v:.12g}" for n, v in sorted(voltages.items()) if not free.search(n)]


# The power-up run's bench holds (power_up(), that run only): the node, and what holds it through 100 ohm.
# vctrl and the filter's inner plate: the preset (the deck's .ic on vctrl needs a DC state with vctrl there).
# The detector's held outputs: its own reset level vrst, as its reset switches would hold them. Without a
# reference no reset comes, and their only DC path, the keepers Mkp/Mkn (cells/cspd.sch), charges them
# with a time constant of about 2 us at slow: a 400 ns power-up left them at 0.79 V against vrst 1.54 V,
# and the loop's resets, which share the charge with vrst's 1 pF, took them back by about 50 mV per
# reference cycle, so the OTA saw a held difference near twice the phase error's over the first ten edges
# (docs/notes/loop_operating_point.md).
POWERUP_HOLDS = {"loop": (("xana.vctrl", "{vinit}"), ("xana.xlpf.vz", "{vinit}"),
                          ("xana.pd_p", "xana.xcspd.vrst"), ("xana.pd_n", "xana.xcspd.vrst"))}


def powerup_hold_lines(deck):
    """Netlist lines of the power-up run's holds of a deck (POWERUP_HOLDS): a bench source at the value
    and 100 ohm to the node, or 100 ohm straight to the holding node where the value is a node name."""
    lines = []
    for k, (node, value) in enumerate(POWERUP_HOLDS.get(deck, ())):
        if value.startswith("{"):
            lines += [f"vpuhold{k} puhold{k} 0 {value}", f"rpuhold{k} puhold{k} {node} 100"]
        else:
            lines.append(f"rpuhold{k} {value} {node} 100")
    return lines


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"loop.py: ${name} is not set; run it as a signoff command bench")
    return value


def bench_ratio(who):
    """The sampling ratio of this run: $SIGNOFF_RATIO, which signoff sets for a row with an `at` on ratio, else
    $EBSC_RATIO_DEFAULT, which the sign-off configuration's command line of the bench sets for the rows that name
    no ratio (the 8.0 GHz mode, 32); neither set, or a ratio other than 31 or 32, exits."""
    for name in ("SIGNOFF_RATIO", "EBSC_RATIO_DEFAULT"):
        text = os.environ.get(name)
        if text:
            try:
                ratio = float(text)
            except ValueError:
                sys.exit(f"{who}: ${name} = {text!r} is not a number")
            if ratio not in (31.0, 32.0):
                sys.exit(f"{who}: ${name} = {text} is neither 31 nor 32")
            return int(ratio)
    sys.exit(f"{who}: neither $SIGNOFF_RATIO nor $EBSC_RATIO_DEFAULT is set: no sampling ratio")


def merged_cells(source, folder, who):
    """(path, count): the copy of the netlist `source` with its parallel MOS fingers merged, written in folder
    (benches/netmerge.py); a missing netlist or a MOS line that cannot be read exits, naming the bench."""
    try:
        return netmerge.merged_copy(source, folder)
    except (netmerge.MergeError, OSError) as error:
        sys.exit(f"{who}: the cells' merged copy: {error}")


class SimulationFailed(RuntimeError):
    """An ngspice run that failed; `op` tells whether it failed at its operating point."""

    def __init__(self, message, op):
        super().__init__(message)
        self.op = op


class Bench:
    def __init__(self):
        self.started = time.time()
        self.header = Path(env("SIGNOFF_HEADER"))
        self.folder = Path(env("SIGNOFF_DIR"))
        # the cells simulated: $SIGNOFF_NETLIST's copy with its parallel MOS fingers merged (benches/netmerge.py)
        self.netlist, self.merged_mos = merged_cells(Path(env("SIGNOFF_NETLIST")), self.folder, "loop.py")
        self.ratio = bench_ratio("loop.py")
        self.f_target = self.ratio * F_REF
        self.vdd = float(env("SIGNOFF_VDD"))
        self.vcc = float(env("SIGNOFF_VCC"))
        text = DECK.read_text()
        if not re.search(r"(?m)^\.include \.\./spice/ebsc_analog\.spice$", text):
            sys.exit("loop.py: benches/loop.sp no longer includes ../spice/ebsc_analog.spice")
        self.op_paths = {}
        self.timings = {}        # timing(): the holdover timing runs, by (band, vinit)
        self.safe = {}
        self.plain_fails = set()
        self.first_stage = {}
        self.last_op = {}
        self.loop_op = None      # (band, node voltages) of the last loop-deck run's operating point
        self.bias_nodes = None
        self.shared_bias = {}    # bias_core()'s nodes, shared by the copies of a batch (fork)
        self.powerups = {}       # power_up(): node voltages by deck and settings
        self.kvco_chord = None   # preset(): the tank runs' chord over 0.45-0.75 V, printed beside the local slope
        self.tank_steps = None   # preset(): tank runs that stepped the preset to the tank deck's zero
        self.decks = {"loop": text.replace(".include ../spice/ebsc_analog.spice", f'.include "{TOP}"'),
                      "tank": TANK.read_text()}

    # ---- runs at once

    # the state that a run reads and writes (Bench.run, timing, bias_core), copied for each run of a batch
    STATE = ("op_paths", "timings", "safe", "plain_fails", "first_stage", "last_op", "powerups")

    def fork(self):
        """A copy of the bench for one run of a batch: its own copy of the run state (STATE), the rest shared."""
        worker = copy.copy(self)
        for name in self.STATE:
            if hasattr(self, name):
                setattr(worker, name, copy.copy(getattr(self, name)))
        return worker

    def join(self, worker):
        """Takes a batch run's state back: the operating-point stages and timing runs it added, the stages that
        failed, and the latest operating points (the last run of the batch, in the batch's order, wins)."""
        for name in ("op_paths", "timings", "safe", "powerups"):
            if hasattr(worker, name):
                self.__dict__.setdefault(name, {}).update(getattr(worker, name))
        if hasattr(worker, "plain_fails"):
            self.__dict__.setdefault("plain_fails", set()).update(worker.plain_fails)
        if hasattr(worker, "first_stage"):
            stages = self.__dict__.setdefault("first_stage", {})
            for deck, stage in worker.first_stage.items():
                stages[deck] = max(stage, stages.get(deck, 0))
        if hasattr(worker, "last_op"):
            self.last_op = copy.copy(worker.last_op)
        for name in ("loop_op", "bias_nodes"):
            if getattr(worker, name, None) is not None:
                setattr(self, name, getattr(worker, name))

    def batch(self, method, calls):
        """Runs self.method(*args) for each args in calls at once, each on its own copy of the bench (fork),
        one thread and so one ngspice process each, at most the machine's processor count at a time. Every copy
        starts from the same state, so a run's operating-point guesses do not depend on which of the others
        ended first, and the state is taken back in the calls' order (join): the runs and the state after them
        are the same whatever the timing. Returns (results, copies) in the calls' order; the first failure, in
        that order, is raised after every run has ended."""
        if len(calls) == 1:
            worker = self.fork()
            result = getattr(worker, method)(*calls[0])
            self.join(worker)
            return [result], [worker]
        workers = [self.fork() for _ in calls]
        with ThreadPoolExecutor(max_workers=min(len(calls), max(2, os.cpu_count() or 2))) as pool:
            futures = [pool.submit(getattr(worker, method), *args) for worker, args in zip(workers, calls)]
            outcomes = []
            for future in futures:
                try:
                    outcomes.append((True, future.result()))
                except BaseException as error:       # SystemExit too: sys.exit in a run ends the bench
                    outcomes.append((False, error))
        for worker in workers:
            self.join(worker)
        for ok, value in outcomes:
            if not ok:
                raise value
        return [value for _, value in outcomes], workers

    def run(self, name, tstop, vectors, deck="loop", extra=(), stops=None, **params):
        """One ngspice run of a deck from its operating point; returns (t, {vector: v}) read back from its
        wrdata file. The operating point is sought in stages, each logged in self.op_paths:
          plain   the circuit alone (KLU);
          guided  .nodeset guesses from an aided operating point of the same deck and parameters (rshunt,
                  see guesses(); itself started from the bias cell's own op and the deck's last op but
                  for the oscillator's nodes), on the nodes that a built-in device touches (KLU);
          sparse  the same guesses on every node, sparse solver;
          aided   the same guesses, and the run itself with rshunt (RSHUNT from every node to ground);
          powerup the node voltages of a power-up transient at the run's own settings (power_up()) as
                  initial conditions that force the initial solution (forced_lines), sparse solver; later
                  runs of that deck start at this stage.
        Up to the sparse stage the run simulates the circuit as drawn and the aid shapes only the starting
        guess. The aided stage is for decks whose operating point has nodes that only leakage defines at DC
        (the TSPC divider's dynamic nodes while its clock stands still): RSHUNT = 1 Gohm, a simulator
        conditioning aid like ngspice's gmin, moves any node by at most its voltage / 1 Gohm (2.6 nA at
        VCC): 0.5 nA into the loop filter's 20 pF drifts vctrl by 25 uV per us, against the OTA's uA; on the
        detector's 320 fF over its 3.3 ns hold, 15 uV against tens of mV held."""
        tmax = 1.0 / (self.f_target * STEPS_PER_CYCLE)
        data = self.folder / f"{name}.txt"
        control = [f"save {' '.join(vectors)}", f"tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}",
                   f"wrdata {data} {' '.join(vectors)}"]
        if stops:
            control = stop_control(self.folder / name, tmax, tstop, vectors, data, stops, self.f_target)
        forced_control = control
        op_raw = self.folder / f"{name}.op.raw"
        if deck == "loop":
            # The loop deck's operating point is written first (a one-step transient from it, every node
            # saved: a plain `op` would drop the .ic on vctrl), as the next runs' starting guess (a run at a
            # corrected preset or of another kind differs from it in little but vctrl). Not in the powerup
            # stage: after it this deck's later runs start at that stage, which takes no guesses, and the forced
            # initial solution is found anew in the run (22 of its 55 s in a 1 ns cut of the first timing run at
            # slow, 2026-12-20; the run's waveforms the same to the last digit without the write).
            control = ["set filetype=ascii", "save all", f"tran {tmax:.4g} {tmax:.4g} 0 {tmax:.4g}", f"write {op_raw}",
                       "destroy all", "delete all", *control]
        failures, guesses = [], None
        reused = self.reusable(deck, params)
        for attempt in ("plain", "reused", *STAGES[1:]):
            # "reused" is the guided stage with the last operating point of this deck at the same band as its
            # guesses (no op of its own): a holdover, timing or closed-loop run differs from the run before
            # it in little but vctrl. Where it fails, the guided stage runs with the deck's own op's guesses.
            stage = "guided" if attempt == "reused" else attempt
            if attempt == "reused" and not reused:
                continue
            if stage == "plain" and deck in self.plain_fails:
                continue               # the plain operating point of this deck failed once already
            if STAGES.index(stage) < self.first_stage.get(deck, 0):
                continue               # an earlier run of this deck needed a later stage
            if attempt == "reused":
                guesses = reused
            elif stage in ("guided", "sparse", "aided") and (guesses is None or guesses is reused):
                guesses = self.guesses(name, deck, params, extra)
            if stage in ("guided", "sparse", "aided") and not guesses:
                continue               # the aided op failed: no guesses, the same as the plain stage
            elif stage == "powerup":
                guesses = self.power_up(name, deck, params, extra)
            try:
                if stage == "plain":
                    self.ngspice(name, deck, params, control, extra)
                elif stage == "guided":
                    safe = self.safe_nodes(deck)
                    self.ngspice(name, deck, params, control, [*extra, *nodeset_lines(guesses, safe)])
                elif stage == "aided":
                    self.ngspice(name, deck, params, control, [*extra, *nodeset_lines(guesses)], klu=False,
                                 options=f"rshunt={RSHUNT:g}")
                elif stage == "sparse":
                    self.ngspice(name, deck, params, control, [*extra, *nodeset_lines(guesses)], klu=False)
                else:
                    # ngspice 45 with KLU aborts on an .ic of a node that only OSDI devices touch: sparse
                    self.ngspice(name, deck, params, forced_control, [*extra, *forced_lines(guesses)], klu=False)
            except SimulationFailed as failure:
                # the next stage writes the same log: the failed one is kept beside it, under its stage's name
                kept = self.folder / f"{name}.{attempt}.failed.log"
                if (self.folder / f"{name}.log").exists():
                    (self.folder / f"{name}.log").replace(kept)
                failures.append(f"{attempt}: {failure} (kept as {kept.name})")
                # The stage's failure is reported by its kind and its kept log, which holds ngspice's own error
                # lines: a stage that fails is a step of this search, and signoff takes an ngspice error line in a
                # command's output as a failed run (the figures come from the stage that serves, and a run with
                # no stage that serves exits with every stage's lines below).
                what = "no operating point" if failure.op else "the run failed"
                print(f"loop.py: run {name}: stage {attempt} failed ({what}; ngspice's lines in {kept.name})", file=sys.stderr)
                if not failure.op and attempt != "reused":
                    break              # the reused guesses are a shortcut: any failure of theirs falls through
                if stage == "plain":
                    self.plain_fails.add(deck)
                continue
            self.op_paths[name] = stage
            if deck == "loop" and stage != "powerup" and op_raw.exists():
                self.loop_op = (params.get("band"), node_voltages(op_raw))
            if stage in ("aided", "powerup"):
                self.first_stage[deck] = STAGES.index(stage)
            if stage != "plain" and guesses:
                self.last_op[deck] = guesses
            elif stage == "plain" and deck == "tank":
                self.last_op.pop(deck, None)
            if stage != "plain":
                print(f"loop.py: run {name}: operating point by stage {attempt} ({len(failures)} earlier failed)",
                      file=sys.stderr)
            break
        else:
            sys.exit("loop.py: no operating point in any stage: " + " | ".join(failures))
        if name not in self.op_paths:
            sys.exit("loop.py: " + failures[-1])
        if not data.exists():
            sys.exit(f"loop.py: ngspice run {name} wrote no {data.name}")
        t, columns = measure.read_table(data, len(vectors))
        return t, dict(zip(vectors, columns))

    def ngspice(self, name, deck, params, control, extra=(), method="trap", klu=True, options=""):
        lines = [f"ebsampleclock closed-loop bench, run {name}",
                 f'.include "{self.header}"', f'.include "{self.netlist}"',
                 self.decks[deck].split("\n", 1)[1], *extra]
        lines += [f".param {key}={value}" for key, value in sorted(params.items())]     # in one order
        # KLU: about 14 % faster on this loop (the specification's known traps, ngspice). ngspice 45 with KLU aborts ("doAnalyses: out of
        # memory") on a .nodeset that sits on a node that only OSDI devices touch, so guided runs set
        # guesses only on nodes that a built-in device touches (safe_nodes).
        lines += [f".options method={method}{' klu' if klu else ''} {options}".rstrip(), ".control",
                  "set num_threads=1", "set wr_vecnames", *control, "quit", ".endc", ".end"]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{name}.log"
        code = ngrun.run(path, log, self.folder)
        failure = run_failure(log.read_text(errors="replace"), code)
        if failure:
            raise SimulationFailed(f"ngspice run {name} failed (exit {code}): {failure[0]}; see {log}",
                                   failure[1])

    def reusable(self, deck, params):
        """Guesses for the guided stage that need no op of their own: for the loop deck at the band code of
        its last run, every node of that run's operating point; for the tank deck, the last tank run's
        guesses (another band code or control voltage moves the oscillator's and bank's nodes a little,
        which the guided stage's Newton iterations absorb, or the stage fails and the deck's own op is
        sought); None otherwise."""
        if deck == "loop" and self.loop_op and self.loop_op[0] == params.get("band"):
            return dict(self.loop_op[1])
        if deck == "tank" and self.last_op.get("tank"):
            return dict(self.last_op["tank"])
        return None

    def guesses(self, name, deck, params, extra):
        """Node voltages of an operating point of the deck: ngspice's op of the deck alone or, where that fails, an
        aided one: ngspice's op with rshunt = 1 Gohm on every
        node (a convergence aid, which finds a solution where the plain op wanders off between the
        circuit's bistable and self-biased parts). The solution of the circuit as drawn lies within
        about 1 nA x 1 Gohm of it on any node, so it serves as a starting guess."""
        raw = self.folder / f"{name}.guess.raw"
        control = ["set filetype=ascii", GUESS_OPTRAN, "op", f"write {raw} all"]
        prefix = {"tank": "xbias.", "loop": "xana.xbias."}[deck]
        known = {f"{prefix}{n}": v for n, v in self.bias_core().items()}
        # The last operating point of this deck, but for the oscillator's nodes (another band code or
        # control voltage moves them): guesses for the rest of the circuit.
        vco = {"tank": "xvco.", "loop": "xana.xvco."}[deck]
        if deck == "loop" and "tank" in self.last_op:
            # The tank deck holds the same bias, vco, cspd, dividers and outbuf (instance names as in
            # spice/ebsc_analog.spice): its last operating point guesses theirs inside xana.
            known.update({f"xana.{n}": v for n, v in self.last_op["tank"].items()
                          if n.split(".", 1)[0] in TANK_SHARED})
        known.update({n: v for n, v in self.last_op.get(deck, {}).items() if not n.startswith(vco)})
        if deck == "loop" and self.loop_op and self.loop_op[0] == params.get("band"):
            known.update(self.loop_op[1])     # the same band: every node of the last loop-deck op
        try:
            try:
                # First ngspice's own op of the deck as drawn, with no guesses (an op drops the .ic on
                # vctrl: a different problem from the transient's, which sometimes converges where that
                # one does not; seen at slow, 2026-12-19).
                self.ngspice(f"{name}.guess", deck, params, control, extra, klu=False)
            except SimulationFailed:
                self.ngspice(f"{name}.guess", deck, params, control, [*extra, *nodeset_lines(known)], klu=False,
                             options=f"rshunt={RSHUNT:g}")
        except SimulationFailed as failure:
            # ngspice's own error lines stay in the stage's log: this run's figures do not come from it
            print(f"loop.py: run {name}: no aided operating point either (see {name}.guess.log)", file=sys.stderr)
            if deck == "loop" and self.loop_op and self.loop_op[0] == params.get("band"):
                print(f"loop.py: run {name}: guesses from the last operating point of the loop deck", file=sys.stderr)
                return dict(self.loop_op[1])
            return {}
        return node_voltages(raw)

    def bias_core(self):
        """Node voltages inside the bias cell alone at this corner (its outputs into the consumers' pin
        voltage through rppd loads), from ngspice's op: the starting guesses of the guided stage's bias core."""
        with BIAS_LOCK:          # the runs of a batch share this one op (bias_alone.*): the first runs it
            if self.bias_nodes is None:
                shared = self.__dict__.setdefault("shared_bias", {})
                self.bias_nodes = shared.get("nodes") or self.bias_alone()
                shared["nodes"] = self.bias_nodes
        return self.bias_nodes

    def bias_alone(self):
        """bias_core()'s op of the bias cell alone."""
        raw = self.folder / "bias_alone.raw"
        loads = [f"xr{k} {pin} 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0" for k, pin in enumerate(BIAS_OUTPUTS)]
        lines = ["ebsampleclock closed-loop bench, the bias cell alone", f'.include "{self.header}"',
                 f'.include "{self.netlist}"', "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}", "ven en 0 {vdd}",
                 f"xbias vcc vdd 0 en {' '.join(BIAS_OUTPUTS)} bias", *loads, ".control", "set num_threads=1",
                 "set filetype=ascii", "op", f"write {raw} all", "quit", ".endc", ".end"]
        path = self.folder / "bias_alone.sp"
        path.write_text("\n".join(lines) + "\n")
        code = ngrun.run(path, self.folder / "bias_alone.log", self.folder)
        if code != 0 or not raw.exists():
            sys.exit(f"loop.py: the bias cell alone has no operating point (exit {code}); see bias_alone.log")
        names, values = read_last_point(raw)
        nodes = {n[len("v(xbias."):-1]: v for n, v in zip(names, values)
                 if n.startswith("v(xbias.") and "#" not in n and n[len("v(xbias."):-1].count(".") == 0}
        if len(nodes) < 3:
            sys.exit(f"loop.py: bias_alone.raw holds only {len(nodes)} nodes of the bias cell")
        return nodes

    def safe_nodes(self, deck):
        """The deck's nodes that a built-in ngspice device touches (ideal sources and passives of the bench,
        the kit's cap_cmim and npn13G2), flattened with ngspice's names (instance path, dot, net)."""
        if deck not in self.safe:
            self.safe[deck] = builtin_nodes([self.netlist.read_text(), TOP.read_text(),
                                             self.decks[deck].split("\n", 1)[1]])
        return self.safe[deck]

    def power_up(self, name, deck, params, extra):
        """Last stage: the circuit's DC state found the way the chip finds it, a transient from zero with the
        supplies ramping up in 2 ns (pu = 1) at the run's own band, ratio and enables: no reference edge
        (tref past the run), no tank kick (kick = 0: the tank stays balanced), the OTA and the helper off as at
        every run's start, and in the loop deck the control voltage and the filter's inner plate held at the
        preset by bench sources through 100 ohm and the detector's held outputs at its reset level (this run
        only, POWERUP_HOLDS: the preset's .ic needs a DC state with vctrl already there, uic would start the
        capacitors' inner nodes at zero, and the held outputs' DC path is too slow for the run). Integrated with gear until
        the bias has started (POWERUP_S). Its last node voltages are the guesses; the run proper takes them as
        initial conditions (forced_lines)."""
        raw = self.folder / f"{name}.powerup.raw"
        control = ["set filetype=ascii", "save all", f"tran 100p {POWERUP_S:.4g} {POWERUP_S - 1e-9:.4g} 100p uic",
                   f"write {raw}"]
        held = powerup_hold_lines(deck)
        # The enables' times past the run too (with otaon = cpon = 0 they switch nothing): the power-up of a
        # closed-loop run is then the same run as that of the timing run at its preset.
        powerup = {**params, "pu": 1, "kick": 0, "tref": 1.0, "otaon": 0, "cpon": 0, "tota": 1.0, "tcp": 1.0}
        # A power-up at the same deck and settings as an earlier one is that run again (the closed-loop run's
        # and the last timing run's at one preset): its node voltages are taken, not simulated a second time
        # (1.2 minutes at slow in the clean-clone CI run of commit b689319); this bench's own run, not another's.
        memo = self.__dict__.setdefault("powerups", {})
        key = (deck, tuple(sorted(powerup.items())), tuple(extra))
        if key in memo:
            print(f"loop.py: run {name}: the power-up of an earlier run at the same settings ({memo[key][0]})",
                  file=sys.stderr)
            return dict(memo[key][1])
        try:
            self.ngspice(f"{name}.powerup", deck, powerup, control, [*extra, *held], method="gear", klu=False)
        except SimulationFailed as failure:
            sys.exit(f"loop.py: {failure}")
        nodes = node_voltages(raw)
        if len(nodes) < 10:
            raise measure.MeasureError(f"{raw.name}: only {len(nodes)} node voltages")
        memo[key] = (f"{name}.powerup", dict(nodes))
        return nodes

    # ---- tank runs: band and control voltage

    def tank_frequency(self, band, vtune):
        t, v = self.run(f"tank_b{band}_v{vtune:.4f}", TANK_S, ["v(lp)", "v(ln)"], deck="tank", band=band, vtune=vtune)
        return measure.frequency(t, v["v(lp)"] - v["v(ln)"], TANK_S * 0.5, TANK_S)

    def tank_frequencies(self, points):
        """tank_frequency() at each (band, vtune) of points, at once (batch)."""
        return self.batch("tank_frequency", list(points))[0]

    def preset(self):
        """The band nearest the target at mid control (binary search, code 0 the highest band), the control
        voltage by the chord over 0.45-0.75 V (its two ends at once), stepped to the tank deck's zero by the tank
        runs nearest to it, and the local slope there; the preset's error is read from the timing run's holdover
        frequency."""
        lo, hi, seen = 0, 31, {}
        while lo <= hi:
            mid = (lo + hi) // 2
            seen[mid] = self.tank_frequency(mid, 0.6)
            if seen[mid] > self.f_target:
                lo = mid + 1
            else:
                hi = mid - 1
        band = min(seen, key=lambda code: abs(seen[code] - self.f_target))
        f_lo, f_hi = self.tank_frequencies([(band, 0.45), (band, 0.75)])
        kvco = (f_hi - f_lo) / 0.30
        if kvco <= 0:
            sys.exit(f"loop.py: the VCO's frequency does not rise with vctrl in band {band} ({f_lo:.6g} -> {f_hi:.6g} Hz)")
        vinit = 0.45 + (self.f_target - f_lo) / kvco
        if not 0.2 <= vinit <= 1.0:
            sys.exit(f"loop.py: band {band} needs vctrl = {vinit:.3f} V, outside the control range 0.2 to 1.0 V")
        # The local slope there (the chord over 0.45-0.75 V is 0.71x to 1.38x of it, so that a first step by the
        # chord overshot: docs/notes/loop_lock.md).
        v_lo, v_hi = max(vinit - LOCAL_DV, 0.2), min(vinit + LOCAL_DV, 1.0)
        # the two ends and the chord's preset at once (the preset's run is the first of the steps below)
        f_vlo, f_vhi, f_vinit = self.tank_frequencies([(band, v_lo), (band, v_hi), (band, vinit)])
        points = [(v_lo, f_vlo), (v_hi, f_vhi)]
        if (points[1][1] - points[0][1]) / (v_hi - v_lo) <= 0:
            sys.exit(f"loop.py: the VCO's frequency does not rise with vctrl in band {band} near {vinit:.3f} V")
        # The tank deck's own zero near there: the chord's preset left the tank deck about 120 to 860 ppm off in
        # the clean-clone CI run of commit 3d3a11c (its tank runs around the preset), and the loop deck's
        # holdover 58 to 892 ppm, within about 60 ppm of the tank deck's at the same vctrl; each holdover run
        # that the correction then takes is a TIMING_S run of the whole loop deck. Tank runs at the preset step it by the parabola through the
        # three tank runs nearest to it (tank_step) until the tank deck lies within TANK_PPM of the target, at
        # most TANK_STEPS steps; the preset's first correction takes that parabola's slope at the preset.
        points.append((vinit, f_vinit))
        self.tank_steps = 0
        while abs(points[-1][1] / self.f_target - 1) > TANK_PPM * 1e-6 and self.tank_steps < TANK_STEPS:
            vinit, slope = tank_step(nearest(points, vinit), vinit, self.f_target)
            if slope <= 0:
                sys.exit(f"loop.py: the VCO's frequency does not rise with vctrl in band {band} near {vinit:.3f} V")
            if not 0.2 <= vinit <= 1.0:
                sys.exit(f"loop.py: band {band} needs vctrl = {vinit:.3f} V, outside the control range 0.2 to 1.0 V")
            points.append((vinit, self.tank_frequency(band, vinit)))
            self.tank_steps += 1
        _, local = tank_step(nearest(points, vinit), vinit, self.f_target)
        if local <= 0:
            sys.exit(f"loop.py: the VCO's frequency does not rise with vctrl in band {band} near {vinit:.3f} V")
        self.kvco_chord = kvco
        return band, vinit, local

    # ---- the timing run and the reference's delay

    def timing(self, band, vinit):
        """Holdover from the preset with the reference's first edge at tref = 1 ns, TIMING_S long: edges of the
        tank, the sampling pulse's middles, ref4 and div, and f_hold, the tank's frequency over the run's second
        half. One run for each (band, vinit): holdover() reads the same run."""
        key = (band, round(vinit, 5))
        if key in self.timings:
            return self.timings[key]
        vectors = ["v(xana.lp)", "v(xana.ln)", "v(xana.samp)", "v(ref4)", "v(div)"]
        t, v = self.run(f"timing_v{vinit:.5f}", TIMING_S, vectors, ratio=self.ratio, band=band, vinit=vinit,
                        tref=1e-9, otaon=0, cpon=0)
        half = self.vdd / 2
        tank = v["v(xana.lp)"] - v["v(xana.ln)"]
        edges = {"vco": measure.crossings(t, tank, 0.0, "rise"), "middles": self.middles(t, v["v(xana.samp)"]),
                 "ref4": measure.crossings(t, v["v(ref4)"], half, "rise"), "div": measure.crossings(t, v["v(div)"], half, "rise"),
                 "f_hold": measure.frequency(t, tank, TIMING_S / 2, TIMING_S), "tref": 1e-9}
        if len(edges["div"]) < 1 or len(edges["ref4"]) < 1 or len(edges["middles"]) < 3:
            raise measure.MeasureError("the timing run shows too few div, ref4 or sampling edges")
        self.timings[key] = edges
        return edges

    def holdover(self, band, vinit):
        """The whole loop deck's frequency in holdover at this preset (ota_en = 0, cp_en = 0): the timing run's
        f_hold, over the second half of its TIMING_S. A 10 ns holdover read over 5-10 ns ran 35-38 ppm above the
        timing run's 13-26 ns at slow (+3.5 against -31.2 ppm; -13.6 against -51.1 ppm with the wiring doubled,
        2026-12-20): the tank's frequency still drifts after its start, so the preset is corrected on the
        figure that preset_error_ppm reports, and the last holdover run is the timing run."""
        return self.timing(band, vinit)["f_hold"]

    def correct_preset(self, band, vinit, kvco, f_hold):
        """The tank deck holds the detector in reset and ends the dividers in estimated loads, so its control
        voltage leaves the whole loop deck's holdover frequency off the target (-702 ppm at tt in the sign-off
        run of 2026-12-19, -885 ppm at fast on the extracted blocks, docs/notes/loop_lock.md). The preset is
        moved until the loop deck's holdover frequency (holdover()) lies within PRESET_PPM of the target, with
        at most PRESET_TRIES more holdover runs: the first step by the tank runs' local Kvco at their preset
        (kvco, preset()), every later one
        by the secant of the loop deck's own last two holdover points (preset_step). Returns (vinit, f_hold,
        number of corrections)."""
        points = [(vinit, f_hold)]
        while abs(points[-1][1] / self.f_target - 1) > PRESET_PPM * 1e-6 and len(points) <= PRESET_TRIES:
            vinit = preset_step(points, kvco, self.f_target)
            if not 0.2 <= vinit <= 1.0:
                raise measure.MeasureError(f"the corrected preset vctrl = {vinit:.3f} V lies outside 0.2 to 1.0 V")
            points.append((vinit, self.holdover(band, vinit)))
        return points[-1][0], points[-1][1], len(points) - 1

    def preset_sequence(self, start_ps=START_PS):
        """The closed-loop run's start as every closed-loop bench takes it (this one, benches/power.py): the
        tank runs' band and preset (preset()), the holdover correction on the loop deck (correct_preset()), the
        timing run at the corrected preset (timing()) and the reference's delay (reference_delay()). Fails
        where the timing run's holdover frequency, the preset's error, lies more than PRESET_BOUND_PPM off the
        target. Returns a dict: band, vinit, kvco (the tank runs'), f_first (the first holdover), corrections,
        edges (the timing run's), delay, preset_error_ppm."""
        band, vinit, kvco = self.preset()
        f_first = self.holdover(band, vinit)
        vinit, _, corrections = self.correct_preset(band, vinit, kvco, f_first)
        edges = self.timing(band, vinit)
        error = (edges["f_hold"] / self.f_target - 1) * 1e6
        start = {"band": band, "vinit": vinit, "kvco": kvco, "f_first": f_first, "corrections": corrections,
                 "edges": edges, "delay": self.reference_delay(edges, start_ps), "preset_error_ppm": error}
        if abs(error) > PRESET_BOUND_PPM:
            raise PresetError(f"the preset's holdover frequency lies {error:+.1f} ppm off the target after "
                              f"{corrections} corrections, further than the {PRESET_BOUND_PPM:g} ppm that the loop "
                              f"settles from in the run (model/settle.py)", start)
        return start

    def middles(self, t, samp):
        """Middles of the sampling pulses: sampling_middles() at this corner's VDD."""
        return sampling_middles(t, samp, self.vdd)

    def reference_delay(self, edges, start_ps=START_PS):
        """The reference's first edge in the closed-loop run: shifted from the timing run's so that a ref4
        edge falls on a div edge (the middle of the helper's dead zone), the first reference edge comes after
        REF_FLOOR (the tank and the dividers have started), and the first sampling instant is placed so that the
        VCO edge comes START_PS after it. The shift is a whole number of VCO periods plus the start
        offset, and the div edge used is the timing run's last, so the alignment is read where the
        divider has settled."""
        period = 1.0 / self.f_target
        shift = (edges["div"][-1] - edges["ref4"][0]) % 16e-9
        while edges["tref"] + shift < REF_FLOOR:
            shift += 16e-9
        instant = edges["middles"][0] + shift
        if instant > edges["vco"][-1] - period:
            raise measure.MeasureError("the first sampling instant falls after the timing run")
        offset = measure.edge_offsets(edges["vco"], np.array([instant]), period)[0]
        return edges["tref"] + shift + offset - start_ps * 1e-12

    # ---- the closed-loop run

    def closed_loop(self, band, vinit, delay, first_ref4, tstop=None, fine=False):
        """The closed-loop run, at one constant step (1/STEPS_PER_CYCLE of the VCO period) from start to end;
        returns (t, {vector: v}). first_ref4 is the first ref4 edge's time after the reference's first edge
        (from the timing run): the pump is enabled 2 ns after it. fine must be False: a finer step inside the
        run is a frequency step of the trap-integrated tank that the loop does not absorb in the run (the
        specification's known traps, ngspice), so no window of the run takes another step."""
        if fine:
            raise ValueError("closed_loop: a finer step inside the run is not taken (fine must be False)")
        tstop = loop_tstop(delay) if tstop is None else tstop
        vectors = list(LOOP_VECTORS)
        if RELOCK:
            vectors.append("v(ref4)")
        times = [] if (RELOCK or TSTOP_FIXED) else stop_times(delay, tstop)
        params = dict(ratio=self.ratio, band=band, vinit=vinit, tref=delay, otaon=1, cpon=1, tota=delay + 1e-9,
                      tcp=first_ref4 + delay + 2e-9)
        self.settle_retry = 0
        try:
            t, v = self.run("loop", tstop, vectors, stops=times or None, **params)
        except SystemExit as failed:
            # A run that ngspice ends at a settling stop's resume ("Timestep too small" at the stop's own time,
            # seen at tt ratio 31 in the clean-clone CI run of commit 6899023, docs/notes/loop_lock.md) is run
            # again to tstop without stops: the same circuit and step, no settling stop, so the run's time
            # points are those of an uninterrupted run. A run without stops that fails fails the bench.
            if not times:
                raise
            kept = []
            for log in sorted(self.folder.glob("loop.*.failed.log")):
                if not log.name.endswith(".stops.failed.log"):
                    kept.append(log.replace(log.with_name(log.name.replace(".failed.log", ".stops.failed.log"))).name)
            # ngspice's own lines stay in the kept logs: signoff takes an ngspice error line in a command's output
            # as a failed run, and this run's figures come from the run again
            print(f"loop.py: the closed-loop run with settling stops failed (ngspice's lines in {', '.join(kept)}); "
                  f"run again to {tstop * 1e9:.1f} ns without stops", file=sys.stderr)
            times, self.settle_retry = [], 1
            t, v = self.run("loop", tstop, vectors, stops=None, **params)
        self.settle_checks = settle_checks((self.folder / "loop.log").read_text(errors="replace"), times) if times else []
        return t, v

    def figures(self, t, v, delay):
        """loop_figures() at this bench's target and supplies, and the reference's delay."""
        values = loop_figures(t, v, self.f_target, self.vdd, self.vcc)
        values["ref_delay_ns"] = delay * 1e9
        values["run_end_ns"] = float(t[-1]) * 1e9
        return values


class PresetError(measure.MeasureError):
    """A preset further off than the loop settles from; start holds the figures of the preset sequence."""

    def __init__(self, message, start):
        super().__init__(message)
        self.start = start


def stop_times(delay, tstop):
    """The settling checks' times (stop_control): from STOP_FIRST after the reference's first edge (delay) every
    STOP_STEP, each on one of the reference source's own corners (delay + a whole number of its 4 ns periods),
    so that a stop adds no time point to the run (see STOP_FIRST); before tstop."""
    period = 1.0 / F_REF
    first = int(np.ceil(STOP_FIRST / period - 1e-9))
    step = int(round(STOP_STEP / period))
    times = []
    n = first
    while delay + n * period < tstop - 1e-12:
        times.append(float(delay + n * period))      # a Python float: its repr is the literal the deck needs
        n += step
    return times


def stop_control(stem, tmax, tstop, vectors, data, times, f_target):
    """ngspice control lines of a run that stops at each of times, writes the output's waveform so far and calls
    benches/loop_settled.py on it (`shell`; its sha256 stands in the line, which names the script's version in
    the deck), reads its verdict back (`load` of the rawfile it writes), echoes it to
    the log (`settled_check T flag err_now err_prev`, read by settle_checks) and ends the run where the output's
    frequency lay within STOP_LIMIT_PPM over the two windows of 16 reference cycles that end at the stop and 16
    ns before it; else it resumes, to tstop at most. A stop on one of the reference's corners leaves the run's
    time points as an uninterrupted run's (2026-12-21: a 10 ns cut of the loop deck at tt, stopped and resumed at
    the reference's edge at 8.76 ns, had every time point of the uninterrupted run, and its node voltages within
    1.5e-7 V of them)."""
    checker = ROOT / "benches" / "loop_settled.py"
    digest = hashlib.sha256(checker.read_bytes()).hexdigest()[:16]
    # plain floats: numpy's own repr (np.float64(...)) is no SPICE number
    times, tmax, tstop, f_target = [float(t) for t in times], float(tmax), float(tstop), float(f_target)
    seg, raw = f"{stem}.seg.txt", f"{stem}.settled.raw"
    # Every time stands in the lines as a literal of full precision: a stop at a vector's value ($&name) takes
    # it at ngspice's printed digits, off the reference's corner, and adds time points (seen 2026-12-21).
    lines = [f"save {' '.join(vectors)}", f"stop when time > {times[0]!r}",
             f"tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}", "set tranplot = $curplot", "set done = 0"]
    for k, t_check in enumerate(times):
        lines += ["if $done = 0",
                  f"  wrdata {seg} v(clk_p) v(clk_n)",
                  f"  shell {sys.executable} {checker} {seg} {t_check!r} {f_target!r} {STOP_LIMIT_PPM!r} {raw} # {digest}",
                  f"  load {raw}", "  set sflag = $&settled", "  set enow = $&err_now_ppm",
                  "  set eprev = $&err_prev_ppm", "  destroy $curplot", "  setplot $tranplot",
                  f"  echo settled_check {t_check!r} $sflag $enow $eprev",
                  "  if $sflag = 1", "    set done = 1", "  else", "    delete all"]
        if k + 1 < len(times):
            lines.append(f"    stop when time > {times[k + 1]!r}")
        lines += ["    resume", "  end", "end"]
    lines.append(f"wrdata {data} {' '.join(vectors)}")
    return lines


def settle_checks(log_text, times):
    """The settling checks that a run's log echoes (stop_control): a list of (time, flag, err_now, err_prev),
    in order. MeasureError where a check could not read its segment (flag -1), where the checks are not the
    first of times in order, or where a check other than the last settled."""
    found = []
    for line in log_text.splitlines():
        words = line.split()
        if words[:1] == ["settled_check"]:
            if len(words) != 5:
                raise measure.MeasureError(f"garbled settling check line: {line.strip()!r}")
            try:
                found.append((float(words[1]), int(float(words[2])), float(words[3]), float(words[4])))
            except ValueError:
                raise measure.MeasureError(f"garbled settling check line: {line.strip()!r}") from None
    if not found:
        raise measure.MeasureError("the run's log holds no settling check")
    for k, (t, flag, _, _) in enumerate(found):
        if k >= len(times) or abs(t - times[k]) > 1e-9 * times[k]:
            raise measure.MeasureError(f"settling check {k} at {t:.6g} s, where the run's stops are {times}")
        if flag < 0:
            raise measure.MeasureError(f"the settling check at {t:.6g} s could not read the run's output")
        if flag == 1 and k != len(found) - 1:
            raise measure.MeasureError(f"the run went on after the settling check at {t:.6g} s had settled")
    return found


def loop_tstop(delay):
    """The closed-loop run's length: TSETTLE after the reference's first edge (delay), or LOOP_TSTOP_NS where set."""
    return float(TSTOP_FIXED) * 1e-9 if TSTOP_FIXED else delay + TSETTLE


def nearest(points, v, count=3):
    """The count points [(vctrl, f), ...] nearest to vctrl v."""
    return sorted(points, key=lambda point: abs(point[0] - v))[:count]


def tank_step(points, v, f_target):
    """The parabola through three tank points [(vctrl, f)]: (its root nearest to vctrl v, where it crosses
    f_target, and its slope at v). Where it has no root, or is straight, the step is Newton's by that slope."""
    if len(points) != 3 or len({point[0] for point in points}) != 3:
        raise measure.MeasureError(f"tank_step: {len(points)} points, not three at distinct voltages")
    x = np.array([point[0] for point in points]) - v
    a, b, c = np.polyfit(x, np.array([point[1] for point in points]) - f_target, 2)
    if not b > 0:
        return v, b              # no rise: the caller fails
    disc = b * b - 4 * a * c
    if abs(a) * abs(c) < 1e-12 * b * b or disc < 0:
        return v - c / b, b
    return v - 2 * c / (b + np.sqrt(disc)), b


def preset_step(points, kvco, f_target):
    """The next preset control voltage from the holdover points [(vctrl, f), ...] so far: by the secant of the
    last two points where there are two (the loop deck's own Kvco there), else by kvco (the tank runs'); a secant
    that does not rise falls back to kvco."""
    v1, f1 = points[-1]
    slope = kvco
    if len(points) >= 2:
        v0, f0 = points[-2]
        if v1 != v0 and (f1 - f0) / (v1 - v0) > 0:
            slope = (f1 - f0) / (v1 - v0)
    if not slope > 0:
        raise measure.MeasureError(f"Kvco {slope:g} Hz/V: the preset cannot be corrected")
    return v1 - (f1 - f_target) / slope


LOOP_VECTORS = ("v(xana.lp)", "v(xana.ln)", "v(xana.samp)", "v(clk_p)", "v(clk_n)", "v(xana.vctrl)",
                "v(dz)", "v(xana.up)", "v(xana.dn)", "i(vcc)", "i(vdd)")


def sampling_middles(t, samp, vdd):
    """Middles of the sampling pulses (midpoints of their VDD/2 crossings): the reference sampling instants."""
    half = vdd / 2
    rise, fall = measure.crossings(t, samp, half, "rise"), measure.crossings(t, samp, half, "fall")
    if not len(rise):
        raise measure.MeasureError("the sampling pulse never rises")
    fall = fall[fall > rise[0]]
    n = min(len(rise), len(fall))
    return (rise[:n] + fall[:n]) / 2


def loop_figures(t, v, f_target, vdd, vcc):
    """The closed-loop run's figures (see the module's docstring for each definition), from its waveforms."""
    period_ref = 1.0 / F_REF
    period = 1.0 / f_target
    middles = sampling_middles(t, v["v(xana.samp)"], vdd)
    vco_edges = measure.crossings(t, v["v(xana.lp)"] - v["v(xana.ln)"], 0.0, "rise")
    middles = middles[middles < vco_edges[-1] - period]
    wrapped = measure.edge_offsets(vco_edges, middles, period)
    slips, phases = measure.cycle_slips(wrapped, period)
    t_end = t[-1]
    t0 = t_end - 16 * period_ref
    out = v["v(clk_p)"] - v["v(clk_n)"]
    f_out = measure.frequency(t, out, t0, t_end)
    settled = t > t0
    values = {
        "start_error_ps": abs(phases[0] - phases[-1]) * 1e12,
        "freq_error_ppm": measure.freq_error_ppm(f_out, f_target),
    }
    for k in range(FREQ_WINDOWS):
        end = t_end - k * FREQ_WINDOW_STEP
        f_k = measure.frequency(t, out, end - 16 * period_ref, end)
        values[f"freq_error_signed_m{k * FREQ_WINDOW_STEP * 1e9:.0f}ns_ppm"] = (f_k / f_target - 1) * 1e6
    values["power_mw"] = measure.average_power_mw(t, [v["i(vcc)"], v["i(vdd)"]], [vcc, vdd], t0, t_end)
    # The sidebands from the output's crossing timing, and the control voltage's tones over the same window
    # times the oscillator's gain read in this run (kvco_regression: frequency against vctrl per reference cycle).
    s0 = t_end - SPUR_REF_CYCLES * period_ref
    sides, dts, f_carrier = measure.timing_sidebands_dbc(t, out, f_target, SPUR_OFFSETS.values(), s0, t_end,
                                                         SPUR_TREND_DEGREE)
    kvco, span = measure.kvco_regression(t, v["v(xana.vctrl)"], measure.crossings(t, out, 0.0, "rise"), middles)
    ripple = measure.uniform_tone_amplitudes(t, v["v(xana.vctrl)"], SPUR_OFFSETS.values(), s0, t_end,
                                             period / 2, SPUR_TREND_DEGREE)
    for name, f in SPUR_OFFSETS.items():
        values[f"{name}_spur_timing_dbc"] = sides[f]
        values[f"{name}_spur_dt_fs"] = dts[f] * 1e15
        values[f"{name}_vctrl_ripple_uv"] = ripple[f] * 1e6
        values[f"{name}_spur_vctrl_dbc"] = measure.fm_sideband_dbc(kvco, ripple[f], f) if ripple[f] > 0 else -np.inf
    values.update({
        "kvco_loop_mhz_per_v": kvco / 1e6,
        "kvco_loop_vctrl_span_mv": span * 1e3,
        "spur_window_ns": SPUR_REF_CYCLES * period_ref * 1e9,
        "f_carrier_spur_window_ghz": f_carrier / 1e9,
        "f_out_ghz": f_out / 1e9,
        "start_phase_ps": phases[0] * 1e12,
        "end_phase_ps": phases[-1] * 1e12,
        "end_phase_wrapped_ps": wrapped[-1] * 1e12,
        "cycle_slips": float(slips),
        "phase_drift_last16_ps": (phases[-1] - phases[-17]) * 1e12 if len(phases) > 17 else float("nan"),
        "vctrl_end_v": float(np.mean(v["v(xana.vctrl)"][settled])),
        "dz_end_v": float(np.mean(v["v(dz)"][settled])),
    })
    for pump in ("up", "dn"):
        name = f"v(xana.{pump})"
        if name in v:      # helper pulses over the last 16 reference cycles (0 when the dead zone holds)
            values[f"{pump}_pulses_last16"] = float(len(measure.crossings(t[settled], v[name][settled], vdd / 2, "rise")))
    return values


def spur_names(values, steps, corner):
    """The spur figures under their printed names: at the slow corner, where the rows ref_spur and ref4_spur are
    held, ref_spur_dbc and ref4_spur_dbc (the specification's loop.ref_spur_dbc and loop.ref4_spur_dbc) where the
    run's steps per cycle are shown converged for that sideband (SPUR_CONVERGED), with the half-step run's reading
    and the difference, else ref_spur_reading_dbc and ref4_spur_reading_dbc; the ref/2 sideband as ref2_spur_dbc
    (no row). At other corners none of the three
    (the timing readings, *_spur_timing_dbc, are printed at every corner)."""
    if corner != "slow":
        return {}
    out = {}
    for ref in ("ref", "ref4"):
        reading = values[f"{ref}_spur_timing_dbc"]
        half = SPUR_CONVERGED.get(ref, {}).get(steps)
        if half is None:
            out[f"{ref}_spur_reading_dbc"] = reading
        else:
            out.update({f"{ref}_spur_dbc": reading, f"{ref}_spur_half_step_dbc": half,
                        f"{ref}_spur_step_delta_db": reading - half})
    out.update(ref2_spur_dbc=values["ref2_spur_timing_dbc"], ref_spur_steps_per_cycle=float(steps))
    return out


def relock_droop(band, vinit):
    """vctrl's droop over a standby of STANDBY_MS from the preset (band, vinit), measured in this run as the
    standby bench measures it (benches/standby.py: the whole top in standby, vctrl held at vinit): returns
    (droop V, positive: vctrl falls; leak A; capacitance F)."""
    import standby
    sb = standby.Standby()
    leak, _, _, c_vctrl = sb.leak(band, vinit)
    return standby.droop_v(leak, c_vctrl, standby.STANDBY_MS * 1e-3), leak, c_vctrl


def dz_samples(t, ref4, dz, vdd, t_from):
    """dz as the logic's lock counter samples it: at each rising edge of ref4 (VDD/2) after t_from, dz high
    (above VDD/2) or not. Returns (edge times, booleans)."""
    edges = measure.crossings(t, ref4, vdd / 2, "rise")
    edges = edges[edges > t_from]
    if len(edges) < 2:
        raise measure.MeasureError(f"{len(edges)} ref4 edges after {t_from * 1e9:g} ns: too few for the lock count")
    return edges, np.interp(edges, t, dz) > vdd / 2


def final_dz_run(edges, high):
    """The time of the first ref4 edge of the run of dz-high samples that lasts to the end, and its length;
    a run that ends with dz low fails."""
    high = np.asarray(high, dtype=bool)
    if len(high) == 0 or len(high) != len(edges):
        raise measure.MeasureError(f"{len(edges)} ref4 edges and {len(high)} dz samples")
    if not high[-1]:
        raise measure.MeasureError("dz is low at the run's last ref4 edge: the helper still acts, no lock yet")
    low = np.flatnonzero(~high)
    first = int(low[-1]) + 1 if len(low) else 0
    return float(edges[first]), len(high) - first


def settled_index(phases, tol):
    """The first index from which every phase stays within tol of the last one."""
    phases = np.asarray(phases, dtype=float)
    if len(phases) < 2 or not np.all(np.isfinite(phases)):
        raise measure.MeasureError(f"{len(phases)} phases: too few or not finite")
    outside = np.flatnonzero(np.abs(phases - phases[-1]) > tol)
    return int(outside[-1]) + 1 if len(outside) else 0


def relock_figures(bench, t, v, t_handover):
    """From the relock run: time from the handover (cp_en rises) to the first ref4 edge of the final dz run, the
    lock flag time that follows (LOCK_REF4 ref4 cycles later, counted from that run's first edge, as the logic
    counts it: computed where the run ends before the count does), and the phase's settling."""
    edges, high = dz_samples(t, v["v(ref4)"], v["v(dz)"], bench.vdd, t_handover)
    t_dz, n_dz = final_dz_run(edges, high)
    period_ref4 = 4.0 / F_REF
    t_flag = t_dz + (LOCK_REF4 - 1) * period_ref4
    middles = bench.middles(t, v["v(xana.samp)"])
    vco_edges = measure.crossings(t, v["v(xana.lp)"] - v["v(xana.ln)"], 0.0, "rise")
    middles = middles[middles < vco_edges[-1] - 1.0 / bench.f_target]
    phases = measure.edge_offsets(vco_edges, middles, 1.0 / bench.f_target)
    k = settled_index(phases, SETTLED_PS * 1e-12)
    return {"relock_dz_from_ns": (t_dz - t_handover) * 1e9, "relock_dz_cycles_seen": float(n_dz),
            "relock_flag_us": (t_flag - t_handover) * 1e6, "relock_flag_simulated": float(t_flag <= t[-1]),
            "relock_phase_settled_ns": (middles[k] - t_handover) * 1e9, "relock_dz_low_cycles": float(np.sum(~high))}


def print_start(bench, start):
    """The preset sequence's figures (preset_sequence())."""
    print(f"ratio = {bench.ratio}")
    print(f"merged_mos = {bench.merged_mos}")
    print(f"steps_per_cycle = {STEPS_PER_CYCLE}")
    print(f"band = {start['band']}")
    print(f"vinit_v = {start['vinit']:.5f}")
    print(f"kvco_mhz_per_v = {start['kvco'] / 1e6:.2f}")
    if getattr(bench, "kvco_chord", None):
        print(f"kvco_chord_mhz_per_v = {bench.kvco_chord / 1e6:.2f}")
    if getattr(bench, "tank_steps", None) is not None:
        print(f"tank_preset_steps = {bench.tank_steps}")
    print(f"tank_preset_error_ppm = {(start['f_first'] / bench.f_target - 1) * 1e6:.2f}")
    print(f"preset_corrections = {start['corrections']}")
    print(f"preset_error_ppm = {start['preset_error_ppm']:.2f}")
    print(f"preset_bound_ppm = {PRESET_BOUND_PPM:g}")
    sys.stdout.flush()


def print_cost(bench):
    print(f"bench_minutes = {(time.time() - bench.started) / 60:.2f}")
    # The processor time of the bench and of every ngspice run it waited for (user and system): the run
    # time on one idle core, where bench_minutes also holds the waits of a loaded machine.
    own, runs = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_minutes = {(own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime) / 60:.2f}")


def main():
    if sys.argv[1:2] == ["--reread"]:
        if len(sys.argv) != 3:
            sys.exit("usage: python3 benches/loop.py --reread RUN_FOLDER")
        try:
            values = reread(Path(sys.argv[2]))
        except measure.MeasureError as error:
            sys.exit(f"loop.py: {error}")
        for name, value in values.items():
            print(f"{name} = {value:.6g}")
        return
    # the sign-off's critical path: this bench's ngspice runs before the other jobs (ngrun.raise_priority)
    ngrun.raise_priority("loop.py")
    bench = Bench()
    try:
        try:
            start = bench.preset_sequence(RELOCK_START_PS if RELOCK else START_PS)
        except PresetError as error:
            print_start(bench, error.start)
            print_cost(bench)
            sys.exit(f"loop.py: {error}")
        band, vinit, edges, delay = start["band"], start["vinit"], start["edges"], start["delay"]
        vstart = vinit
        if RELOCK:
            droop, leak, c_vctrl = relock_droop(band, vinit)
            vstart = vinit - droop
        t, v = bench.closed_loop(band, vstart, delay, edges["ref4"][0] - edges["tref"])
        values = bench.figures(t, v, delay)
        if RELOCK:
            # the handover: cp_en rises (closed_loop: tcp = first ref4 edge + delay + 2 ns)
            t_handover = edges["ref4"][0] - edges["tref"] + delay + 2e-9
            values.update(relock_figures(bench, t, v, t_handover))
            values.update(relock_leak_pa=leak * 1e12, relock_c_vctrl_pf=c_vctrl * 1e12, relock_droop_mv=droop * 1e3,
                          relock_vstart_v=vstart, relock_start_ps=RELOCK_START_PS)
        values.update(spur_names(values, STEPS_PER_CYCLE, os.environ.get("SIGNOFF_CORNER")))
    except measure.MeasureError as error:
        sys.exit(f"loop.py: {error}")
    print_start(bench, start)
    print(f"tstop_ns = {values['run_end_ns']:.1f}")
    print(f"tstop_bound_ns = {loop_tstop(delay) * 1e9:.1f}")
    checks = getattr(bench, "settle_checks", [])
    print(f"settle_checks = {len(checks)}")
    print(f"stopped_settled = {int(bool(checks) and checks[-1][1] == 1)}")
    print(f"settle_retry = {getattr(bench, 'settle_retry', 0)}")
    print(f"op_stage_worst = {max(STAGES.index(stage) for stage in bench.op_paths.values())}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print_cost(bench)
    if values["cycle_slips"]:
        sys.exit(f"loop.py: the phase slipped {values['cycle_slips']:.0f} times in the run (a whole VCO period "
                 f"against the reference): no lock")


def header_param(text, name):
    """The value of `.param NAME=number` in signoff's header; MeasureError where it is missing."""
    found = re.findall(rf"(?mi)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not found:
        raise measure.MeasureError(f"the header holds no .param {name}")
    return float(found[-1])


def reread(folder):
    """The closed-loop run's figures computed again from a saved run folder (signoff's folder of one loop run:
    header.spice, command.log, loop.sp and the run's waveforms loop.txt), with this file's reading: the ratio
    from the header's .param ratio or the run's printed `ratio = N`, the supplies from the header, the steps per
    cycle from the run's deck (tran TMAX). Also the reading that the bench took before (ref_spur_rect_nominal_dbc:
    a rectangular DFT over the last two reference cycles at the nominal carrier, which leaks a carrier offset e
    into the sidebands at about 20 log10(32 e)), for the record."""
    folder = Path(folder)
    try:
        header = (folder / "header.spice").read_text()
        deck = (folder / "loop.sp").read_text()
    except OSError as error:
        raise measure.MeasureError(f"{folder}: {error.strerror}: {error.filename}") from None
    try:
        ratio = header_param(header, "ratio")
    except measure.MeasureError:
        log = folder / "command.log"
        said = re.findall(r"(?m)^ratio = (\d+)\s*$", log.read_text(errors="replace")) if log.exists() else []
        if not said:
            raise measure.MeasureError(f"{folder}: neither the header nor command.log gives the ratio") from None
        ratio = float(said[-1])
    f_target = int(round(ratio)) * F_REF
    tran = re.findall(r"(?m)^tran (\S+) (\S+) 0 (\S+)$", deck)
    if not tran:
        raise measure.MeasureError(f"{folder}/loop.sp: no tran line")
    steps = 1.0 / (float(tran[-1][0]) * f_target)
    t, columns = measure.read_table(folder / "loop.txt", len(LOOP_VECTORS))
    v = dict(zip(LOOP_VECTORS, columns))
    values = {"ratio": float(round(ratio)), "steps_per_cycle": steps}
    values.update(loop_figures(t, v, f_target, header_param(header, "vdd"), header_param(header, "vcc")))
    corner = re.findall(r"(?m)^\* (\w+)", header)
    values.update(spur_names(values, int(round(steps)), corner[0] if corner else ""))
    out = v["v(clk_p)"] - v["v(clk_n)"]
    values["ref_spur_rect_nominal_dbc"] = measure.sideband_dbc(t, out, f_target, F_REF, t[-1] - 2 / F_REF, t[-1])
    return values


if __name__ == "__main__":
    main()
