#!/usr/bin/env python3
"""The model bench: the sampled loop model's parameters measured from block simulations at one corner and
ratio, then the model's figures (model.*); run as bench `agreement`, it goes on to the corner's whole
transistor loop and compares it with the model (agreement.*).

Mode: the first argument (`model` or `agreement`), else the name of signoff's bench folder
($SIGNOFF_DIR is .../BENCH/CORNER...). Every run includes $SIGNOFF_HEADER (models, corner, .param vdd, vcc)
and the cells: cells_merged.spice in $SIGNOFF_DIR, the copy of $SIGNOFF_NETLIST (in signoff/ebsampleclock.toml
the drawn pulsegen and cspd extracted from their layouts, every other block its schematic) with its parallel
MOS fingers merged into one instance each (benches/netmerge.py, which says why that is exact; printed as
merged_mos, the instances folded), since the extraction gives each finger its own instance and the run
time goes into evaluating copies of one device (bench agreement's transistor loop, benches/loop.py, merges
the same way). Each bench works in $SIGNOFF_DIR, one ngspice thread each, at most two at once. Ratio: $SIGNOFF_RATIO (31 or 32), which bench `model` needs (its rows are held at both; unset,
it fails); the agreement row holds none, so bench `agreement` runs ratio 32, as benches/loop.py does.

Block runs (decks benches/model_*.sp; their instances are written with named ports, put here in each
cell's port order as the cells declare it; an optional port of the agreed changes, refbuf rst_n,
cp pre, pulsegen ib and bias ib_pg, is dropped where the cell has none):
- tank (model_tank.sp, the vco and coil loaded as in the loop): .ac at the target frequency of codes 0, 1,
  2, 4, 8, 16 gives each bank bit's capacitance; two transients (codes 0 and 31 at vctrl 0.6 V, 200 steps
  per cycle of 8.0 GHz at both ratios, ANCHOR_STEP, so that the two ratios share them; 2.2 ns: frequency from 5
  periods after 1 ns) anchor L and C0, which give all 32 band frequencies; two more in the band nearest the target
  (0.45 and 0.75 V, 200 steps per cycle of the target) give its chord (kvco_chord_mhz_per_v), which places the
  band table at 0.6 V and a first lock voltage; two more at that voltage +- LOCAL_DV give Kvco where the loop
  works, the local slope (kvco_mhz_per_v; other bands: Kvco x (f / f_band)^3, the same varactor), the lock
  voltage again from it (vlock_v) and the tank's amplitude there. At 200 steps per cycle this is the circuit's
  lock voltage; the closed-loop bench's tank, at 50 steps a cycle, runs about 1300 ppm slow and locks 38-50 mV
  higher, on another slope of the rippled curve, so bench agreement takes Kvco at the transistor loop's own
  preset (the closed-loop bench's tank runs' local slope there, benches/loop.py) in place of this one
  (agreement()); .ac of vctrl (1 MHz..1 GHz, the band that bears on the loop) fits the control input's series R-C (its capacitance goes into
  C2, its pole is the varactor feed pole); .noise of the tank at the target (input-referred noise current
  across lp-ln, at the DC operating point) and the impulse sensitivity function from 20 small charge kicks
  in one transient (against the same run without them, 100 steps per cycle) for the oscillator's noise;
- detector (model_cspd.sp, refbuf, pulsegen, cspd, ota load): a sine of the tank's measured amplitude at
  the target, at 3 phases 120 degrees apart (a sine fit places the rising zero; each point's transient
  DETECTOR_TSTOP, 8.5 ns), then 7 fine points (each transient 0.3 ns past the coarse points' latest read,
  detector_stop(): 7.2 ns at tt, 7.7 ns at slow; every point's read checked to lie inside its run) placed
  around that zero (-10, -6, -3, 0, 3, 6, 10 ps: model_fit.FINE_OFFSETS, as the detector bench), read as the detector bench benches/cspd.sp reads
  its own (model_fit.lock_point): the offset, the interpolated zero between two fine points; Kpd, the
  least-squares slope over +-3 ps around it; kpd_min, the smallest slope between neighbouring fine points;
  the hold share D (samp fall to the next rst rise) of the fine points interpolated at that zero, where
  the loop locks; the held common mode. Its Kpd lies above the detector bench's at the same corner (tt,
  2026-12-20: 2.75 against 2.38 mV/ps) because the decks differ, not the reading: this deck drives the
  tank's measured amplitude (0.634 V differential peak at tt against the detector bench's 0.6 V: +2.3 %),
  through 100 ohm a side (175 ohm there: +0.2 %), into the real ota (the detector bench's 150 fF
  estimates give 538 fF of differential output capacitance against 503 fF: +7.7 %), and reads the second
  sample, 1.5 ns after it, where the detector bench reads the first, 0.8 ns after it (the remaining 5 %,
  not split further): docs/notes/model.md, section 18;
- OTA (model_ota.sp, ota with the bias cell): .ac 1 kHz..1 GHz gives Gm (1 kHz) and the pole that gives the
  same phase lag at 4 MHz (a lag at or under 0.01 degree, or a lead, fails: no pole to read); a dc sweep of
  vid +-0.4 V the current limit (smaller side); .noise the output noise current at the hold bias (a zero or
  negative density fails);
- filter (model_lpf.sp): .ac of the lpf cell, fitted to Y = s C2 + s C1 / (1 + s R C1);
- helper (model_helper.sp, pfd and cp): short transients at div offsets from 0 to 1 ns on both sides; dead
  zone (|Q| through a tenth of the charge at +-1 ns: the smaller side), charge (the smaller of +-1 ns), delay
  (the charge's centre in time after the ref4 edge at +-1 ns, the mean of the two: helper_delay_s; the
  plant puts each charge at its ref4 edge, model/plant.py); each charge's `meas ... integ` window is
  checked to lie inside its run;
- preset (model_preset.sp): the cp's pre input held at 0.3 and 0.9 V gives its Thevenin voltage and
  resistance; a cp cell with no pre port fails;
- leakage (model_leak.sp): vctrl held at the lock voltage with the ota, cp, vco input and lpf on it, all
  in standby;
- noise: detector .noise at its reset bias (total: the kT/C left on the sampling capacitors) and at its
  hold bias (white level at f_ref / 2), the refbuf's ref_ck noise at its switching point over its slope (from a
  transient of REF_TRAN_STOP, 2 ns, whose crossing is checked to lie 0.1 ns or more before its end).
Model (model/): bandwidth_mhz, phase_margin_deg (sampled open loop), cold_start_us and relock_us (the logic
itself, rtl/ebsc_ctrl.sv in Icarus closed around the plant on this record: tb/run_sequence.py, worst of SEEDS
fixed seeds, about 3 s a seed), jitter_rms_ps (estimate: each source shaped
and integrated 10 kHz..100 MHz, each share printed), and every fitted parameter.
Exits non-zero when a simulation fails or a figure cannot be computed (the figures that could be are
printed first). A seed whose logic raises no lock flag within the sequence's time-out (run_sequence.TIMEOUT_US,
100 us, far over the rows' 30 and 4 us), at the cold start or after the wake, counts as that time-out: the
figure is then a bound that fails its row, printed with the seeds' count (cold_start_timeouts,
relock_timeouts) and the first such seed (lock_flag_missing_seed); a seed with no cold lock has no relock
either, and counts in both.
Run time (on the merged cells, 2026-12-20 22:48-23:52 UTC: `signoff sim signoff/ebsampleclock.toml model --corner
tt -j 1` under /usr/bin/time, each ngspice run's processor time read from /proc while it ran, beside other
benches at a machine load of 5 to 11 on 8 cores, which moves one run's time by up to 20 %; docs/notes/ci_time.md):
one point's 23 ngspice runs take 530 s at tt, ratio 32, of which the detector's 10 transients 283 s, the ISF's
two 89 s, the tank's four 89 s, tank_ac 11 s; 8 runs (helper 4, lpf, preset, ref_noise, cspd_noise: 51 s) and
since 2026-12-20 the two anchors (44 s) are the same decks at both ratios (each point simulates them: benches
share no results). A corner's two points, then measured with their shared runs simulated once: 1009 s of
ngspice before the cuts below, about 895 s with them (the bench's Python, the sequence in Icarus and signoff's
extraction add about 40 s a point): the fine detector points stop 0.3 ns past the read (7.2 ns at tt,
7.7 ns at slow, in place of 8.5: 14 to 16 % less a run, the same runs side by side), the reference path's
transient 2 ns (4 ns before: 12.5 s in place of 17.8 s), the anchors shared. Every printed figure stayed the
same at tt ratio 32 and slow ratio 32; at tt ratio 31 the anchors' step (0.625 ps in place of 0.645 ps) moved
the band table by at most 18 ppm and cold_start_us by one ref4 cycle (26.206 -> 26.190 us). The loop filter's
planted faults rerun the whole bench at each point.
Steps: the tank's transients at 200 steps per VCO cycle (the specification's known traps: trap at 50 runs an
LC tank 1300 ppm slow), the detector's at 0.5 ps (at most 2.5 ps), the helper's at most 100 ps (its charges
agree within 2 % with 20 ps).
Bench `agreement` adds benches/loop.py's preset (corrected on the loop deck), timing and closed-loop run (the loop
bench's own runs, to 230 ns after the reference's first edge at 50 steps per cycle, of which the first AGREE_SPAN
after that edge, 130 ns, is compared). It
simulates all of these runs itself: no bench takes a run that another bench made.
Printed (bench model): merged_mos, bandwidth_mhz, phase_margin_deg, crossover_mhz; cold_start_us and relock_us (worst of
the seeds; _min_us the best), relock_droop_mv (mean of the seeds; _max_mv the largest), search_band; for the
record, what the relock used: relock_leak_pa (= leak_pa), relock_standby_ms, relock_c_pf (C1 + C2, which the
droop discharges), relock_start_us and relock_wake_tran_us (the time after the wake with no div edge: the
transistors' wake to the first good div edge, stated in tb/test_sequence.py from benches/standby.py) and
relock_wake_logic_us (that plus the logic's wake count: when ALIGN could start); jitter_rms_ps and its shares jitter_vco_ps,
jitter_detector_ktc_ps (the reset's variance, sampled), jitter_detector_hold_ps, jitter_ota_ps, jitter_ref_ps,
jitter_filter_r_ps (estimates), vco_free_1mhz_dbc; then every measured parameter (kpd_mv_per_ps,
kpd_min_mv_per_ps, offset_ps, offset_coarse_ps, hold_share, gm_us, ota_pole_mhz, r_kohm, c1_pf, c2_pf,
kvco_mhz_per_v, dz_half_ps, q_helper_fc, helper_delay_ns, leak_pa, ...).
The helper pump is not a noise source here: in lock it sits in its dead zone and gives no charge.
Printed (bench agreement): merged_mos, step_error_pct, step_error_own_end_pct (each run against its own end phase),
start_error_ps, edges, band, vinit_v, model_vctrl_start_v, tran_end_phase_ps, model_end_phase_ps.
"""

import concurrent.futures
import dataclasses
import math
import os
import re
import sys
import threading
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
# this script's folder holds no package `model`: the model is ROOT/model, the fits are beside this script
sys.path[:] = [p for p in sys.path if Path(p or ".").resolve() != HERE]
sys.path.insert(0, str(ROOT))
sys.path.append(str(HERE))
import model_fit as fit  # noqa: E402
import ngrun  # noqa: E402
import netmerge  # noqa: E402
from model import loop as zloop, noise  # noqa: E402
sys.path.insert(0, str(ROOT / "tb"))
import run_sequence  # noqa: E402
from model.params import Params  # noqa: E402

F_REF = 250e6
PARALLEL = int(os.environ.get("MODEL_BENCH_PARALLEL", "2"))   # ngspice runs at once (default 2)
SEEDS = 8             # fixed seeds of the cold start and relock runs (restart phases)
# The agreement's closed-loop run: the phase step's response over its main transient (the largest deviation
# fell at reference edge 12 of 45, 48 ns in, in the clean-clone CI run of commit d424704; the response settles
# by 164-228 ns, its slow tail set by the filter's zero). 150 ns from t = 0 since 2026-12-20 (200 ns before), read
# from the loop bench's closed-loop run (agreement()), whose reference started at 20.8 to 21.5 ns in the clean-clone
# CI run of commit b689319: about 129 ns of the loop's response. Since the loop bench starts the reference from
# 4 ns on (loop.REF_FLOOR), the window is AGREE_SPAN after the reference's first edge.
AGREE_SPAN = 130e-9
LOCAL_DV = 0.02       # V: Kvco is the tank's local slope from v - LOCAL_DV to v + LOCAL_DV at the lock voltage v
LEAK_RSHUNT = 1e12    # ohm: the standby leakage op's fallback conditioning (0.6 pA at 0.6 V, taken off)
OPTIONAL_PORTS = {("refbuf", "rst_n"), ("cp", "pre"), ("pulsegen", "ib"), ("bias", "ib_pg")}
K_B = 1.380649e-23
OTA_NOISE_RLOAD = 100e3   # ohm: the ota deck's rload for .noise (noisy=0), which turns the output current into a voltage
OTA_LAG_MIN_DEG = 0.01    # the OTA's phase lag at 4 MHz under which no pole can be read from its .ac
# The detector's transients: each reads its held output at tread, 1.5 ns after the second sample's middle (at
# 6.87 ns at tt and 7.38 ns at slow, 2026-12-20: the sample comes 1.13 to 1.64 ns after its reference edge at
# 4.2 ns). The coarse points run to DETECTOR_TSTOP, which holds that read at every corner; the fine points stop
# DETECTOR_TAIL after the coarse points' latest read, rounded up to DETECTOR_STOP_GRID (detector_stop()): the
# steps up to the read are the same whatever the stop (seen at tt: every printed digit the same at 7.2 and
# 8.5 ns), and the 1.1 to 1.6 ns after it bear on nothing.
DETECTOR_TSTOP = 8.5e-9
DETECTOR_TAIL = 0.3e-9
DETECTOR_STOP_GRID = 0.1e-9
# The tank's two anchor runs (bands 0 and 31 at vctrl 0.6 V) do not depend on the ratio: their step is that of
# 200 steps per cycle of the 8.0 GHz target at both ratios (the finer of the two), so that they are the same
# deck at ratio 31 and 32 (each point simulates them itself).
ANCHOR_STEP = 1.0 / (32 * F_REF * 200)
# The reference path's transient reads ref_ck's first VDD/2 crossing (1.19 ns at tt: 0.12 ns after the
# reference's own edge at 1.0-1.125 ns); the reference falls at 3.0 ns. 2 ns holds that read (4 ns before).
REF_TRAN_STOP = 2e-9


class BenchError(RuntimeError):
    """A simulation that failed or a figure that cannot be computed."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; run it as a signoff command bench")
    return value


def subckt_ports(text):
    """{cell: [ports]} of every .subckt in a netlist (continuation lines joined)."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for m in re.finditer(r"(?im)^\s*\.subckt\s+(\S+)([^\n]*)$", joined):
        words = [w for w in m.group(2).split() if "=" not in w]
        ports[m.group(1).lower()] = words
    return ports


def expand(deck, ports):
    """Put every named-port instance (`*@ NAME CELL PORT=NET ...`) in its cell's port order; keep
    `*@if-no CELL.PORT LINE` only when that cell has no such port."""
    out = []
    for lineno, line in enumerate(deck.splitlines(), 1):
        m = re.match(r"^\*@if-no\s+(\w+)\.(\w+)\s+(.*)$", line)
        if m:
            cell, port, rest = m.groups()
            if cell.lower() not in ports:
                raise BenchError(f"deck line {lineno}: no cell {cell} in the netlist")
            if port.lower() not in [p.lower() for p in ports[cell.lower()]]:
                out.append(rest)
            continue
        m = re.match(r"^\*@\s+(\S+)\s+(\S+)\s+(.*)$", line)
        if not m:
            out.append(line)
            continue
        name, cell, rest = m.groups()
        nets = {}
        for word in rest.split():
            if "=" not in word:
                raise BenchError(f"deck line {lineno}: {word!r} is not PORT=NET")
            port, net = word.split("=", 1)
            nets[port.lower()] = net
        cell_ports = ports.get(cell.lower())
        if cell_ports is None:
            raise BenchError(f"deck line {lineno}: no cell {cell} in the netlist")
        lower = [p.lower() for p in cell_ports]
        missing = [p for p in cell_ports if p.lower() not in nets]
        if missing:
            raise BenchError(f"deck line {lineno}: {cell} port(s) {missing} not connected")
        extra = [p for p in nets if p not in lower and (cell.lower(), p) not in OPTIONAL_PORTS]
        if extra:
            raise BenchError(f"deck line {lineno}: {cell} has no port(s) {extra}")
        out.append(f"{name} " + " ".join(nets[p.lower()] for p in cell_ports) + f" {cell}")
    return "\n".join(out) + "\n"


FAILED = re.compile(r"(?i)^\s*error|timestep too small|aborted|no such vector|meas\w* .*fail|fail\w* .*meas|"
                    r"simulation\(s\) aborted")
SINGULAR = re.compile(r"(?i)singular matrix")
STEPPED = re.compile(r"(?i)(gmin|source) stepping completed")


def failed_lines(text):
    """The lines of an ngspice log that void its run. A "singular matrix" warning counts unless ngspice's gmin or
    source stepping completed after it: the stepping warns so on its way (seen on the extracted detector's
    series-resistor nodes at slow) and then finds the solution that the analyses use."""
    lines = text.split("\n")
    bad = []
    for index, line in enumerate(lines):
        if FAILED.search(line):
            bad.append(line)
        elif SINGULAR.search(line) and not any(STEPPED.search(later) for later in lines[index + 1:]):
            bad.append(line)
    return bad


class Runner:
    """ngspice runs in $SIGNOFF_DIR with signoff's header and cells."""

    def __init__(self, mode="model"):
        self.header = Path(env("SIGNOFF_HEADER"))
        self.folder = Path(env("SIGNOFF_DIR"))
        # the cells simulated: $SIGNOFF_NETLIST's copy with its parallel MOS fingers merged (benches/netmerge.py)
        try:
            self.netlist, self.merged_mos = netmerge.merged_copy(Path(env("SIGNOFF_NETLIST")), self.folder)
        except (netmerge.MergeError, OSError) as error:
            raise BenchError(f"the cells' merged copy: {error}") from None
        self.corner = env("SIGNOFF_CORNER")
        self.vdd = float(env("SIGNOFF_VDD"))
        self.vcc = float(env("SIGNOFF_VCC"))
        self.temp = float(env("SIGNOFF_TEMP"))
        self.ratio = bench_ratio(mode, os.environ.get("SIGNOFF_RATIO"))
        self.f_target = self.ratio * F_REF
        self.ports = subckt_ports(self.netlist.read_text(errors="replace"))
        self.slots = threading.Semaphore(PARALLEL)
        lower = {cell: [q.lower() for q in ports] for cell, ports in self.ports.items()}
        if "ib" in lower.get("pulsegen", []) and "ib_pg" not in lower.get("bias", []):
            raise BenchError("the pulsegen cell has an ib port but the bias cell no ib_pg output to feed it")
        self.env = dict(os.environ)
        init = self.folder.parent.parent.parent / "spice"      # signoff's .spiceinit (OSDI models)
        if "SPICE_USERINIT_DIR" not in self.env and (init / ".spiceinit").is_file():
            self.env["SPICE_USERINIT_DIR"] = str(init)

    def deck(self, name):
        text = (HERE / f"model_{name}.sp").read_text()
        return expand(text.split("\n", 1)[1], self.ports)

    def run(self, tag, deck, control, params=None, options="", extra=()):
        """One ngspice run: the deck (model_<deck>.sp), .param lines, a .control block; returns its log."""
        lines = [f"ebsampleclock model bench, run {tag}", f'.include "{self.header}"', f'.include "{self.netlist}"',
                 self.deck(deck), *extra]
        lines += [f".param {k}={v}" for k, v in (params or {}).items()]
        if options:
            lines.append(f".options {options}")
        lines += [".control", "set num_threads=1", "set wr_vecnames", *control, "quit", ".endc",
                  ".end"]
        path = self.folder / f"{tag}.sp"
        path.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{tag}.log"
        with self.slots:
            code = ngrun.run(path, log, self.folder, self.env)
        text = log.read_text(errors="replace")
        bad = failed_lines(text)
        if code != 0 or bad:
            raise BenchError(f"ngspice run {tag} failed (exit {code}): {bad[:3]}; see {log}")
        return text

    def cells_source(self):
        """Where the cells come from, in the results' words: the schematic, with the cells that signoff
        extracted from their layouts named (its netlist marks each "* CELL, extracted by Magic")."""
        return cells_source(self.netlist.read_text(errors="replace"))

    def results(self, text, names, tag):
        try:
            return fit.read_results(text, names)
        except fit.FitError as error:
            raise BenchError(f"run {tag}: {error}") from None


def bench_ratio(mode, value):
    """The sampling ratio of the run: $SIGNOFF_RATIO, which the model bench's rows set (at = {ratio = [31,
    32]}); unset, bench `model` fails. The agreement row holds no ratio: bench `agreement` then takes
    $EBSC_RATIO_DEFAULT, which its command line in the sign-off configuration sets (the 8.0 GHz mode, 32), as
    benches/loop.py does (agreement() checks that the two agree); neither set, it fails too."""
    if value is None or not value.strip():
        if mode == "agreement":
            value = os.environ.get("EBSC_RATIO_DEFAULT", "")
            if not value.strip():
                raise BenchError("neither $SIGNOFF_RATIO nor $EBSC_RATIO_DEFAULT is set: bench agreement has no ratio")
            return bench_ratio("model", value)
        raise BenchError("$SIGNOFF_RATIO is not set: the model bench's rows are held at ratio 31 and 32, so it "
                         "runs with one of them (signoff sim ... model --at ratio=32)")
    try:
        ratio = float(value)
    except ValueError:
        raise BenchError(f"$SIGNOFF_RATIO = {value!r} is not a number") from None
    if ratio not in (31.0, 32.0):
        raise BenchError(f"ratio {value} is neither 31 nor 32")
    return int(ratio)


def cells_source(netlist_text):
    """'schematic', or 'schematic, A and B extracted' for the cells that the netlist marks as extracted."""
    drawn = re.findall(r"(?im)^\*\s*(\w+), extracted by Magic\s*$", netlist_text)
    if not drawn:
        return "schematic"
    names = " and ".join([", ".join(drawn[:-1]), drawn[-1]] if len(drawn) > 1 else drawn)
    return f"schematic, {names} extracted"


def ota_pole(f, gm, f_read=4e6):
    """The OTA's equivalent internal pole from its transconductance's .ac (f rising, gm complex): the phase
    lag at f_read against the lowest frequency, lag = atan(f_read / f_pole), so f_pole = f_read / tan(lag).
    Returns (lag in degrees, f_pole). Fails on a lag at or under OTA_LAG_MIN_DEG (a lead, or none to
    read: no pole can be told from it) or where f_read lies outside the sweep."""
    f = np.asarray(f, dtype=float)
    gm = np.asarray(gm, dtype=complex)
    if f.ndim != 1 or gm.shape != f.shape or len(f) < 2 or not np.all(np.isfinite(f)) or not np.all(np.isfinite(gm)):
        raise BenchError("ota: one finite transconductance per frequency needed")
    if np.any(np.diff(f) <= 0) or not f[0] < f_read <= f[-1]:
        raise BenchError(f"ota: the .ac sweep {f[0]:g}..{f[-1]:g} Hz does not rise through {f_read:g} Hz")
    at = np.interp(f_read, f, gm.real) + 1j * np.interp(f_read, f, gm.imag)
    lag = -math.degrees(np.angle(at) - np.angle(gm[0]))
    lag = (lag + 180.0) % 360.0 - 180.0
    if lag <= OTA_LAG_MIN_DEG:
        raise BenchError(f"ota: phase lag {lag:.4g} deg at {f_read / 1e6:g} MHz (at or under {OTA_LAG_MIN_DEG} deg, or a "
                         "lead): no pole to read")
    return lag, f_read / math.tan(math.radians(lag))


def spectrum_at(f, density, f_at, what):
    """A noise spectrum's value at f_at (linear interpolation), which must lie inside it; every value finite."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.ndim != 1 or s.shape != f.shape or len(f) < 2 or not np.all(np.isfinite(s)):
        raise BenchError(f"{what}: one finite density per frequency needed")
    if np.any(np.diff(f) <= 0) or not f[0] <= f_at <= f[-1]:
        raise BenchError(f"{what}: {f_at:g} Hz outside the spectrum {f[0]:g}..{f[-1]:g} Hz")
    return float(np.interp(f_at, f, s))


def tank_noise_current2(f, si, f0):
    """The tank's noise current density (A^2/Hz) at f0 from .noise's input-referred spectrum (A/sqrt(Hz))."""
    return spectrum_at(f, si, f0, "tank noise") ** 2


def hold_noise_density(f, sv, f_ref):
    """The detector's held-output noise density (V^2/Hz) at f_ref / 2 from .noise's spectrum (V/sqrt(Hz))."""
    return spectrum_at(f, sv, f_ref / 2, "detector hold noise") ** 2


def ota_noise_current2(f, sv, rload=OTA_NOISE_RLOAD):
    """The OTA's output noise current density (A^2/Hz) from .noise's voltage spectrum (V/sqrt(Hz)) across the
    noiseless rload that carries it. Every value must be positive: a zero or negative one is no density."""
    f = np.asarray(f, dtype=float)
    sv = np.asarray(sv, dtype=float)
    if f.ndim != 1 or sv.shape != f.shape or len(f) < 2 or not np.all(np.isfinite(sv)) or np.any(np.diff(f) <= 0):
        raise BenchError("ota noise: one finite density per rising frequency needed")
    if np.any(sv <= 0):
        raise BenchError(f"ota noise: the spectrum is zero or negative at {f[np.argmax(sv <= 0)]:g} Hz")
    return (sv / rload) ** 2


def ota_noise_density(f, ota_f, ota_i2):
    """The OTA's output noise current density on the frequencies f, interpolated in log-log from its .noise
    points (ota_f, ota_i2). Fails where a density is zero or negative (its log has no value), or where f
    leaves the points."""
    ota_f = np.asarray(ota_f, dtype=float)
    ota_i2 = np.asarray(ota_i2, dtype=float)
    if ota_f.ndim != 1 or ota_i2.shape != ota_f.shape or len(ota_f) < 2 or not np.all(np.isfinite(ota_i2)):
        raise BenchError("ota noise: one finite density per frequency needed")
    if np.any(ota_i2 <= 0):
        raise BenchError(f"ota noise: density {ota_i2[np.argmax(ota_i2 <= 0)]:g} A^2/Hz, zero or negative")
    if np.any(np.diff(ota_f) <= 0) or ota_f[0] <= 0 or f[0] < ota_f[0] or f[-1] > ota_f[-1]:
        raise BenchError(f"ota noise: the band {f[0]:g}..{f[-1]:g} Hz leaves the spectrum {ota_f[0]:g}..{ota_f[-1]:g} Hz")
    return np.exp(np.interp(np.log(f), np.log(ota_f), np.log(ota_i2)))


def ref_timing_sigma(f, sv, slope, f_ref):
    """The reference edge's timing jitter (s rms): ref_ck's noise voltage integrated from f_ref / 2 up (the
    sampled band folds into f_ref / 2), over its slope at the switching point."""
    f = np.asarray(f, dtype=float)
    sv = np.asarray(sv, dtype=float)
    if f.ndim != 1 or sv.shape != f.shape or not np.all(np.isfinite(sv)) or np.any(np.diff(f) <= 0):
        raise BenchError("reference noise: one finite density per rising frequency needed")
    keep = f >= f_ref / 2
    if keep.sum() < 2:
        raise BenchError(f"reference noise: the spectrum holds {keep.sum()} points at or above {f_ref / 2:g} Hz")
    if not (math.isfinite(slope) and slope > 0):
        raise BenchError(f"reference noise: slope {slope:g} V/s at the switching point")
    from scipy.integrate import trapezoid
    sigma_v = math.sqrt(trapezoid(sv[keep] ** 2, f[keep]))
    return sigma_v / slope, sigma_v


def detector_stop(treads, grid=DETECTOR_STOP_GRID, tail=DETECTOR_TAIL, longest=DETECTOR_TSTOP):
    """The fine detector points' stop: the latest of the coarse points' read instants plus tail, rounded up to
    the grid, and never past the coarse points' own stop. Fails on no read, a read that is not finite, not
    positive or not inside the coarse run."""
    treads = [float(t) for t in treads]
    if not treads or not all(math.isfinite(t) and t > 0 for t in treads):
        raise BenchError(f"detector: read instants {treads} (one finite positive time per coarse point needed)")
    last = max(treads)
    if last >= longest:
        raise BenchError(f"detector: a coarse point read at {last:g} s, not inside its run of {longest:g} s")
    return min(math.ceil((last + tail) / grid - 1e-9) * grid, longest)


def read_inside(tread, stop, what):
    """A transient's read instant must lie inside the run, before its stop: past it ngspice has no value."""
    if not (math.isfinite(tread) and 0 < tread < stop):
        raise BenchError(f"{what}: read at {tread:g} s, not inside the run 0..{stop:g} s")


def integ_window(a, b, stop, what):
    """A `meas ... integ` window [a, b] must lie inside the run [0, stop]: outside it ngspice prints 0 and no
    error (the specification's known traps)."""
    if not 0 <= a < b <= stop:
        raise BenchError(f"{what}: integration window {a:g}..{b:g} s is not inside the run 0..{stop:g} s")


# ---------------------------------------------------------------- block measurements

def _echo(name, expr):
    return [f"let {name} = {expr}", f'echo "RESULT {name} $&{name}"']


def period_lines():
    """Frequency from 5 periods of rising zero crossings of v(lp) - v(ln) after 1.0 ns; differential peak
    amplitude from 1.4 ns to the end (the transient of 2.2 ns: six rising crossings of the lowest band,
    6.86 GHz at slow, need 0.88 ns after 1.0 ns)."""
    return ["meas tran ta when v(lp)=v(ln) rise=1 from=1.0n", "meas tran tb when v(lp)=v(ln) rise=6 from=1.0n",
            "let vd = v(lp) - v(ln)", "meas tran vmx max vd from=1.4n to=2.2n", "meas tran vmn min vd from=1.4n to=2.2n",
            *_echo("f", "5/(tb - ta)"), *_echo("amp", "(vmx - vmn)/2")]


class Blocks:
    """Every block measurement of the model bench at the runner's corner and ratio."""

    def __init__(self, runner):
        self.r = runner
        self.out = {}          # every printed parameter, name -> value
        self.vector = {}       # spectra and tables for the model

    # ---- tank

    def tank_ac(self):
        f0 = self.r.f_target
        ctl = []
        for code in (0, 1, 2, 4, 8, 16):
            ctl += [f"alterparam band={code}", "alterparam aci=1", "alterparam acv=0", "reset", f"ac lin 1 {f0:.6g} {f0:.6g}",
                    *_echo(f"c_{code}", f"imag(-1/(v(lp)-v(ln)))/(2*pi*{f0:.6g})")]
        data = self.r.folder / "tank_vctrl_ac.txt"
        ctl += ["alterparam band=16", "alterparam aci=0", "alterparam acv=1", "reset", "ac dec 10 1e6 1e9",
                "let yin = -i(vtune)/v(vctrl)", "let yre = real(yin)", "let yim = imag(yin)",
                f"wrdata {data} yre yim"]
        log = self.r.run("tank_ac", "tank", ctl, {"band": 0, "vtune": 0.6})
        res = self.r.results(log, [f"c_{c}" for c in (0, 1, 2, 4, 8, 16)], "tank_ac")
        table = fit.read_columns(data, 3)
        try:   # the control input: the feed resistors to the varactor (series R-C) and the direct gate load
            r_feed, c_var, c_direct = fit.fit_filter(table[:, 0], 1 / (table[:, 1] + 1j * table[:, 2]), tolerance=0.10)
        except fit.FitError as error:
            raise BenchError(f"vco control input: {error}") from None
        return {c: res[f"c_{c}"] for c in (0, 1, 2, 4, 8, 16)}, r_feed, c_var, c_direct

    def tank_tran(self, band, vtune, tag, step=None):
        """The band's frequency and amplitude at vtune; the step is 200 steps per cycle of the target (trap runs
        an LC tank slow at 50) unless given (the anchors: ANCHOR_STEP)."""
        step = step or 1.0 / (self.r.f_target * 200)
        log = self.r.run(tag, "tank", [f"tran {step:.4g} 2.2n 0 {step:.4g}", *period_lines()],
                         {"band": band, "vtune": vtune})
        res = self.r.results(log, ["f", "amp"], tag)
        if res["amp"] < 0.05:
            raise BenchError(f"run {tag}: the tank does not oscillate (amplitude {res['amp']:.3g} V)")
        return res["f"], res["amp"]

    def tank_noise(self, band, vtune):
        """The tank's noise current across lp-ln (input-referred .noise of a current between them), at the
        target frequency, at the DC operating point of the band that holds the target."""
        f0 = self.r.f_target
        data = self.r.folder / "tank_noise.txt"
        ctl = ["op", f"noise v(lp,ln) iin lin 5 {f0 * 0.98:.6g} {f0 * 1.02:.6g}", "setplot previous",
               "let si = inoise_spectrum", f"wrdata {data} si"]
        self.r.run("tank_noise", "tank", ctl, {"band": band, "vtune": vtune, "aci": 1, "acv": 0})
        n = fit.read_columns(data, 2)
        return tank_noise_current2(n[:, 0], n[:, 1], f0)

    def tank_isf(self, band, vtune, q_max, kicks=20, spacing=3):
        """The impulse sensitivity function from small charge kicks in one transient: `kicks` triangular
        current pulses across lp-ln (4 ps, charge 0.5 % of q_max), `spacing` + 1/kicks cycles apart so that
        they fall at phases spread over the cycle, against the same run without kicks (the same PWL at zero
        current, so both runs share their breakpoints). Each kick's phase step is the change of the zero
        crossings' delay between the runs, read just before the next kick (the amplitude has settled):
        Gamma(phase) = -2 pi f0 d(delay) q_max / dq. Returns (Gamma_rms, phases, gammas)."""
        f0 = self.r.f_target
        per = 1 / f0
        dq = 0.005 * q_max
        width = 4e-12
        peak = 2 * dq / width
        t_first = 1.0e-9
        times = [t_first + k * (spacing + 1 / kicks) * per for k in range(kicks)]
        stop = times[-1] + (spacing + 1) * per
        step = per / 100

        def one(scale):
            pts = [(0.0, 0.0)]
            for t in times:
                pts += [(t, 0.0), (t + width / 2, peak * scale), (t + width, 0.0)]
            pwl = " ".join(f"{t:.9g} {v:.6g}" for t, v in pts)
            tag = f"tank_isf_{'kick' if scale else 'ref'}"
            data = self.r.folder / f"{tag}.txt"
            self.r.run(tag, "tank", [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", "let vd = v(lp) - v(ln)",
                                     f"wrdata {data} vd"],
                       {"band": band, "vtune": f"{vtune:.5f}", "aci": 0, "acv": 0}, extra=[f"ikick lp ln PWL({pwl})"])
            d = fit.read_columns(data, 2)
            return d[:, 0], d[:, 1]

        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            (tk, vk), (tr, vr) = pool.map(one, (1.0, 0.0))
        try:
            return fit.isf_from_kicks(tk, vk, tr, vr, [t + width / 2 for t in times], f0, dq / q_max)
        except fit.FitError as error:
            raise BenchError(f"isf: {error}") from None

    # ---- detector

    def detector_points(self, phases, amp, pool, tag, stop=DETECTOR_TSTOP):
        """One clean sample per source phase (degrees), each its own transient from the operating point to
        stop, split over two runs; each point's read instant (tread) is returned with it and checked to lie
        inside the run."""
        f0 = self.r.f_target

        def one(job):
            part, phs = job
            ctl = []
            for k, ph in enumerate(phs):
                ctl += [f"alterparam ph={ph:.6f}", "reset", f"tran 0.5p {stop * 1e9:.4g}n 0 2.5p",
                        "let vhalf = v(VDD)[0] / 2",
                        "meas tran ta1 when v(samp)=vhalf rise=1", "meas tran ta2 when v(samp)=vhalf fall=1",
                        "meas tran tr1 when v(rst)=vhalf rise=1 td=ta2",
                        "meas tran ts1 when v(samp)=vhalf rise=2", "meas tran ts2 when v(samp)=vhalf fall=2",
                        "let tmid = (ts1 + ts2) / 2", f"let tlo = tmid - {0.5 / f0:.6g}",
                        "let vdf = v(vco_p) - v(vco_n)", "meas tran tz when vdf=0 rise=1 td=tlo",
                        "let tread = tmid + 1.5n", "let vdo = v(out_p) - v(out_n)", "let vcm = (v(out_p) + v(out_n)) / 2",
                        "meas tran vh find vdo at=tread", "meas tran vc find vcm at=tread",
                        *_echo(f"dt_{k}", "tz - tmid"), *_echo(f"vh_{k}", "vh"), *_echo(f"vc_{k}", "vc"),
                        *_echo(f"w_{k}", "ts2 - ts1"), *_echo(f"hold_{k}", "tr1 - ta2"), *_echo(f"tread_{k}", "tread")]
            name = f"cspd_{tag}{part}"
            log = self.r.run(name, "cspd", ctl, {"amp": f"{amp:.5g}", "fvco": f"{f0:.6g}"})
            keys = ("dt", "vh", "vc", "w", "hold", "tread")
            res = self.r.results(log, [f"{n}_{k}" for k in range(len(phs)) for n in keys], name)
            for k in range(len(phs)):
                read_inside(res[f"tread_{k}"], stop, f"run {name}, point {k}")
            return [{n: res[f"{n}_{k}"] for n in keys} | {"ph": ph} for k, ph in enumerate(phs)]

        half = (len(phases) + 1) // 2
        jobs = [(i, p) for i, p in enumerate((phases[:half], phases[half:])) if p]
        points = []
        for part in pool.map(one, jobs):
            points += part
        return points

    def detector(self, amp, pool):
        """Three phases 120 degrees apart; a sine fit puts the coarse zero; the fine points placed around it
        (fit.FINE_OFFSETS: -10 to +10 ps, 3 ps apart within +-6 ps), read as benches/cspd.sp reads its own
        (fit.lock_point): the offset, Kpd (least squares over +-3 ps around the zero) and kpd_min (the
        smallest slope between neighbouring fine points). The hold share is the fine points' hold
        interpolated at the zero, where the loop locks."""
        period = 1 / self.r.f_target
        coarse = self.detector_points([0.0, 120.0, 240.0], amp, pool, "c")
        try:
            zero = fit.sine_zero([p["dt"] for p in coarse], [p["vh"] for p in coarse], period)
            phs = [fit.phase_for_offset([p["ph"] for p in coarse], [p["dt"] for p in coarse], period, zero + d)
                   for d in fit.FINE_OFFSETS]
            fine = self.detector_points(phs, amp, pool, "f", detector_stop([p["tread"] for p in coarse]))
            dts = [fit.wrap(p["dt"] - zero, period) + zero for p in fine]
            offset, kpd, kpd_min = fit.lock_point(dts, [p["vh"] for p in fine])
            d = fit.hold_share_at(offset, dts, [p["hold"] for p in fine], 1 / F_REF)
        except fit.FitError as error:
            raise BenchError(f"detector: {error}") from None
        pts = coarse + fine
        return {"kpd": kpd, "kpd_min": kpd_min, "offset": fit.wrap(offset, period), "hold": d, "zero_coarse": zero,
                "vcm": float(np.mean([p["vc"] for p in pts])), "width": float(np.mean([p["w"] for p in pts])),
                "vdmax": float(max(abs(p["vh"]) for p in pts)), "points": pts}

    def detector_noise(self):
        """The variance left on the sampling capacitors at the end of the reset phase (total output noise at
        the reset bias: kT/C and the reset devices), and the hold state's density at f_ref / 2 (V^2/Hz).
        ngspice gives onoise_total in V rms and the spectrum in V/sqrt(Hz)."""
        data = self.r.folder / "cspd_hold_noise.txt"
        # after .noise the current plot holds the integrated noise, the one before it the spectrum
        ctl = ["op", "noise v(out_p,out_n) vvp dec 10 1e3 1e11", *_echo("vr", "onoise_total"),
               "alterparam rston=0", "reset", "op", f"noise v(out_p,out_n) vvp lin 5 {F_REF / 4:.6g} {F_REF:.6g}",
               "setplot previous", "let sv = onoise_spectrum", f"wrdata {data} sv"]
        log = self.r.run("cspd_noise", "cspd_noise", ctl, {"sampon": 0, "rston": 1})
        res = self.r.results(log, ["vr"], "cspd_noise")
        n = fit.read_columns(data, 2)
        return res["vr"] ** 2, hold_noise_density(n[:, 0], n[:, 1], F_REF)

    # ---- OTA

    def ota(self, vcm):
        ac = self.r.folder / "ota_ac.txt"
        nz = self.r.folder / "ota_noise.txt"
        ctl = ["op", "ac dec 10 1e3 1e9", "let gre = real(i(vout))", "let gim = imag(i(vout))", f"wrdata {ac} gre gim",
               "dc vip -0.4 0.4 0.01", *_echo("ineg", "i(vout)[0]"), *_echo("ipos", "i(vout)[length(i(vout))-1]"),
               f"alterparam rload={OTA_NOISE_RLOAD:g}", "reset", "op", "noise v(vctrl) vip dec 10 1e3 1e9", "setplot previous",
               "let sn = onoise_spectrum", f"wrdata {nz} sn"]
        log = self.r.run("ota", "ota", ctl, {"vcm": vcm})
        res = self.r.results(log, ["ineg", "ipos"], "ota")
        g = fit.read_columns(ac, 3)
        gm = g[:, 1] + 1j * g[:, 2]
        f = g[:, 0]
        gm0 = gm[0]
        if gm0.real <= 0:
            raise BenchError(f"ota: transconductance {gm0.real:g} S at {f[0]:g} Hz does not raise vctrl for in_p > in_n")
        lag, pole = ota_pole(f, gm)
        imax = min(abs(res["ineg"]), abs(res["ipos"]))
        if res["ipos"] <= 0 or res["ineg"] >= 0:
            raise BenchError(f"ota: output current {res['ineg']:g} .. {res['ipos']:g} A over vid -0.4..0.4 V has the wrong sign")
        n = fit.read_columns(nz, 2)
        i_n2 = ota_noise_current2(n[:, 0], n[:, 1])
        return {"gm": float(abs(gm0)), "pole": pole, "lag4": lag, "imax": imax, "noise_f": n[:, 0], "noise_i2": i_n2}

    def ota_leak_off(self, vcm):
        """Output current of the disabled ota at 0.6 V (bias on): its tristate leakage."""
        log = self.r.run("ota_off", "ota", ["op", *_echo("ioff", "i(vout)")], {"vcm": vcm, "otaon": 0})
        return self.r.results(log, ["ioff"], "ota_off")["ioff"]

    # ---- filter

    def lpf(self):
        data = self.r.folder / "lpf_ac.txt"
        ctl = ["ac dec 20 1e4 1e9", "let zre = real(v(vctrl))", "let zim = imag(v(vctrl))", f"wrdata {data} zre zim"]
        self.r.run("lpf", "lpf", ctl)
        t = fit.read_columns(data, 3)
        return fit.fit_filter(t[:, 0], t[:, 1] + 1j * t[:, 2])

    # ---- helper

    def helper_runs(self, offsets, pool, tag):
        """The charge of one ref4 cycle at each div offset: the offsets split over two runs, one cycle each
        after a first cycle at offset 0 (div a PWL square wave, 100 ps edges, whose rising edge in cycle k
        comes off_k after ref4's)."""
        t0, per, vdd = 8e-9, 16e-9, self.r.vdd

        def one(part):
            offs = [0.0] + list(part)
            pts = [(0.0, 0.0)]
            for k, off in enumerate(offs):
                rise = t0 + k * per + off
                pts += [(rise, 0.0), (rise + 100e-12, vdd), (rise + per / 2, vdd), (rise + per / 2 + 100e-12, 0.0)]
            pwl = " ".join(f"{t:.6g} {v:.4g}" for t, v in pts)
            # Each cycle's charge window runs from 2.5 ns before its ref4 edge to 13.5 ns after it: the fixed-
            # charge pump fires after the pfd's delay (0.6-1.0 ns) for at most 12 ns (cells/cp.sch), so a
            # pulse of cycle k, even at +-1 ns of offset, ends inside its window and the previous cycle's
            # has ended before it starts.
            # the charge's centre in time, the integral of t i over that of i, against ref4's rising VDD/2
            # crossing of the same cycle: the delay from the ref4 edge to the pump's charge
            stop = t0 + (len(offs) - 1) * per + 13.5e-9
            ctl = [f"tran 20p {stop:.6g} 0 100p", "let ti = time * i(vam)"]
            for k in range(1, len(offs)):
                a, b = t0 + k * per - 2.5e-9, t0 + k * per + 13.5e-9
                integ_window(a, b, stop, f"helper cycle {k}")
                ctl += ["let q = 0", f"meas tran q integ i(vam) from={a:.6g} to={b:.6g}", *_echo(f"q_{k}", "q"),
                        f"meas tran qt integ ti from={a:.6g} to={b:.6g}", *_echo(f"qt_{k}", "qt"),
                        f"meas tran tr4 when v(ref4)={vdd / 2:.4g} rise={k + 1}", *_echo(f"tr4_{k}", "tr4")]
            name = f"helper_{tag}{len(results)}"
            results.append(name)
            log = self.r.run(name, "helper", ctl, extra=[f"vdiv divs 0 PWL({pwl})"])
            names = [f"{n}_{k}" for k in range(1, len(offs)) for n in ("q", "qt", "tr4")]
            res = self.r.results(log, names, name)
            return [(res[f"q_{k}"], res[f"qt_{k}"], res[f"tr4_{k}"]) for k in range(1, len(offs))]

        results = []
        half = (len(offsets) + 1) // 2
        parts = [offsets[:half], offsets[half:]]
        out = []
        for q in pool.map(one, [p for p in parts if p]):
            out += q
        return out

    def helper(self, pool):
        """Dead zone: on each side, the offset where the charge first reaches a tenth of the charge at 1 ns
        on that side (a fixed-charge pump steps there; a proportional one starts there), coarse in 100 ps
        steps, then refined with two points 15 ps either side; the model's half-width is the smaller side.
        Charge: the smaller magnitude of the charges at +-1 ns. Delay: the charge's centre in time after the
        ref4 edge at +-1 ns (fit.charge_delay), the mean of the two sides."""
        coarse = [-1e-9, -300e-12, -200e-12, -100e-12, 100e-12, 200e-12, 300e-12, 1e-9]
        runs = self.helper_runs(coarse, pool, "c")
        q = [r[0] for r in runs]
        q_pos, q_neg = q[-1], -q[0]
        if q_pos <= 0 or q_neg <= 0:
            raise BenchError(f"helper: the charge at +-1 ns has the wrong sign ({q[0]:g}, {q[-1]:g} C)")
        try:
            neg, pos = fit.dead_zone(coarse, q, (q_neg, q_pos), share=0.1)
            fine = [-neg - 15e-12, -neg + 15e-12, pos - 15e-12, pos + 15e-12]
            qf = [r[0] for r in self.helper_runs(fine, pool, "f")]
            neg, pos = fit.dead_zone(coarse + fine, q + qf, (q_neg, q_pos), share=0.1)
            delay_neg = fit.charge_delay(*runs[0])
            delay_pos = fit.charge_delay(*runs[-1])
        except fit.FitError as error:
            raise BenchError(f"helper: {error}") from None
        inside = max(abs(c) for o, c in zip(coarse, q) if abs(o) <= 100e-12)
        return {"dz_neg": neg, "dz_pos": pos, "q_pos": q_pos, "q_neg": q_neg, "q_inside": inside,
                "delay_neg": delay_neg, "delay_pos": delay_pos}

    # ---- leakage

    def leak(self, vhold):
        """The current that the blocks on vctrl draw from it in standby (bias off), from the operating point.
        In standby many nodes are set only by leakage, and at some corners ngspice's op does not find them
        (slow, 2026-12-19): the op is then repeated with rshunt = LEAK_RSHUNT from every node to ground,
        whose own share at vctrl, vhold / LEAK_RSHUNT, is taken off; self.leak_shunt says which was used."""
        self.leak_shunt = 0.0
        try:
            log = self.r.run("leak", "leak", ["op", *_echo("il", "i(vam)")], {"vh": f"{vhold:.4f}"})
            return self.r.results(log, ["il"], "leak")["il"]
        except BenchError:
            # by its log's name, not ngspice's lines (signoff takes an ngspice error line in a command's
            # output as a failed run; this fallback is part of the bench's search)
            print(f"model.py: the leak run found no operating point (ngspice's lines in leak.log); repeated with "
                  f"rshunt = {LEAK_RSHUNT:g} ohm", file=sys.stderr)
        self.leak_shunt = LEAK_RSHUNT
        log = self.r.run("leak_shunt", "leak", ["op", *_echo("il", "i(vam)")], {"vh": f"{vhold:.4f}"},
                         options=f"rshunt={LEAK_RSHUNT:g}")
        return self.r.results(log, ["il"], "leak_shunt")["il"] - vhold / LEAK_RSHUNT

    # ---- reference path

    def ref_noise(self):
        vdd = self.r.vdd
        ctl = [f"dc vref 0 {vdd:.4g} 0.01", f"meas dc vt when v(ref_ck)={vdd / 2:.4g} cross=1", *_echo("vtrip", "vt"),
               "alterparam vin = $&vt", "reset", "op", "noise v(ref_ck) vref dec 20 1e3 1e11", "setplot previous",
               "let sv = onoise_spectrum", f"wrdata {self.r.folder / 'ref_noise.txt'} sv",
               "setplot dc1", "reset",
               f"tran 1p {REF_TRAN_STOP * 1e9:.4g}n 0 1p", f"meas tran tx when v(ref_ck)={vdd / 2:.4g} cross=1",
               "let dv = deriv(v(ref_ck))", "meas tran sl find dv at=tx", *_echo("slope", "abs(sl)"), *_echo("tcross", "tx")]
        log = self.r.run("ref_noise", "refnoise", ctl, {"vin": vdd / 2})
        res = self.r.results(log, ["vtrip", "slope", "tcross"], "ref_noise")
        # deriv() at tx takes the points either side: the crossing at least 0.1 ns before the stop
        read_inside(res["tcross"], REF_TRAN_STOP - 0.1e-9, "run ref_noise, ref_ck's crossing")
        n = fit.read_columns(self.r.folder / "ref_noise.txt", 2)
        sigma_t, sigma_v = ref_timing_sigma(n[:, 0], n[:, 1], res["slope"], F_REF)
        return sigma_t, sigma_v, res["slope"]

    # ---- preset

    def preset(self):
        """(v_preset, r_preset) of the cp's pre input. A cp cell with no pre port fails: the model's band
        search and cold start hold vctrl through it, and no figure stands in for the measured one."""
        if "pre" not in [q.lower() for q in self.r.ports.get("cp", [])]:
            raise BenchError("preset: the cp cell has no pre port, so the preset that the band search holds vctrl "
                             "at cannot be measured")
        ctl = ["op", *_echo("i1", "i(vam)"), "alterparam vh=0.9", "reset", "op", *_echo("i2", "i(vam)")]
        log = self.r.run("preset", "preset", ctl, {"vh": 0.3})
        res = self.r.results(log, ["i1", "i2"], "preset")
        try:
            return fit.thevenin(0.3, res["i1"], 0.9, res["i2"])
        except fit.FitError as error:
            raise BenchError(f"preset: {error}") from None


# ---------------------------------------------------------------- the whole measurement and the model

def measure(runner):
    """Every block figure at the runner's corner and ratio; returns (Params, record of printed figures,
    noise inputs)."""
    b = Blocks(runner)
    f_t = runner.f_target
    with concurrent.futures.ThreadPoolExecutor(8) as pool:
        # independent of the tank
        lpf_job = pool.submit(b.lpf)
        helper_job = pool.submit(b.helper, pool)
        ref_job = pool.submit(b.ref_noise)
        dnoise_job = pool.submit(b.detector_noise)
        preset_job = pool.submit(b.preset)
        # tank chain: .ac, two anchors, Kvco in the target band, then the detector at the tank's amplitude
        ac_job = pool.submit(b.tank_ac)
        a0 = pool.submit(b.tank_tran, 0, 0.6, "tank_b0", ANCHOR_STEP)
        a31 = pool.submit(b.tank_tran, 31, 0.6, "tank_b31", ANCHOR_STEP)
        c_code, r_feed, c_var, c_direct = ac_job.result()
        f0, _ = a0.result()
        f31, _ = a31.result()
        try:
            freqs, ind, c0, bits = fit.bank_table(c_code, {0: f0, 31: f31})
        except fit.FitError as error:
            raise BenchError(f"band table: {error}") from None
        band = int(np.argmin([abs(f - f_t) for f in freqs]))
        lo = pool.submit(b.tank_tran, band, 0.45, "tank_kvco_lo")
        hi = pool.submit(b.tank_tran, band, 0.75, "tank_kvco_hi")
        f_lo, amp_lo = lo.result()
        f_hi, amp_hi = hi.result()
        kvco_chord = (f_hi - f_lo) / 0.30
        if kvco_chord <= 0:
            raise BenchError(f"the VCO's frequency does not rise with vctrl in band {band} ({f_lo:.6g} -> {f_hi:.6g} Hz)")
        # Kvco where the loop works: the local slope over +-LOCAL_DV around the lock voltage that the chord
        # places (the curve ripples 1.7-2.4x over 0.3-0.8 V, so the chord is 0.71x to 1.38x of the local
        # slope: docs/notes/model.md, section 19), and the lock voltage again from that slope.
        v_chord = min(max(0.45 + (f_t - f_lo) / kvco_chord, 0.2 + LOCAL_DV), 1.0 - LOCAL_DV)
        lo = pool.submit(b.tank_tran, band, v_chord - LOCAL_DV, "tank_kvco_lock_lo")
        hi = pool.submit(b.tank_tran, band, v_chord + LOCAL_DV, "tank_kvco_lock_hi")
        f_llo, amp_llo = lo.result()
        f_lhi, amp_lhi = hi.result()
        kvco = (f_lhi - f_llo) / (2 * LOCAL_DV)
        if kvco <= 0:
            raise BenchError(f"the VCO's frequency does not rise with vctrl in band {band} near {v_chord:.3f} V "
                             f"({f_llo:.6g} -> {f_lhi:.6g} Hz)")
        v_lock = v_chord + (f_t - (f_llo + f_lhi) / 2) / kvco
        amp = (amp_llo + amp_lhi) / 2
        tn_job = pool.submit(b.tank_noise, band, min(max(v_lock, 0.2), 1.0))
        isf_job = pool.submit(b.tank_isf, band, min(max(v_lock, 0.2), 1.0), amp / ((2 * math.pi * f_t) ** 2 * ind))
        leak_job = pool.submit(b.leak, min(max(v_lock, 0.2), 1.0))
        det = b.detector(amp, pool)
        ota = b.ota(det["vcm"])
        leak_off = b.ota_leak_off(det["vcm"])
        r, c1, c2_lpf = lpf_job.result()
        helper = helper_job.result()
        sigma_ref, sigma_v_ref, slope_ref = ref_job.result()
        v_reset2, s_hold = dnoise_job.result()
        in2 = tn_job.result()
        gamma_rms, isf_phases, isf_gammas = isf_job.result()
        leak = leak_job.result()
        preset = preset_job.result()
    # band frequencies at v_ref_band = 0.6 V: the table, shifted so the target band meets its own transients
    f_mid = f_lo + kvco_chord * 0.15
    scale = f_mid / freqs[band]
    table = [f * scale for f in freqs]
    kvcos = [kvco * (f / table[band]) ** 3 for f in table]
    p = Params(f_ref=F_REF, ratio=runner.ratio, kpd_v_per_s=det["kpd"], offset_s=det["offset"], hold_share=det["hold"],
               gm_s=ota["gm"], ota_pole_hz=ota["pole"], ota_imax_a=ota["imax"], r_ohm=r, c1_f=c1,
               c2_f=c2_lpf + c_var + c_direct, varactor_pole_hz=1 / (2 * math.pi * r_feed * c_var),
               band_freq_hz=table, v_ref_band=0.6, kvco_hz_per_v=kvcos, vctrl_min=0.2, vctrl_max=1.0,
               dz_half_s=min(helper["dz_neg"], helper["dz_pos"]), q_helper_c=min(helper["q_pos"], helper["q_neg"]),
               helper_delay_s=(helper["delay_neg"] + helper["delay_pos"]) / 2, leak_a=leak,
               v_preset=preset[0], r_preset_ohm=preset[1],
               source=f"benches/model.py at {runner.corner}, ratio {runner.ratio} ({runner.cells_source()})")
    p.validate()
    c_eff = 1 / ((2 * math.pi * f_t) ** 2 * ind)
    rec = {
        "kpd_mv_per_ps": det["kpd"] * 1e-9, "kpd_min_mv_per_ps": det["kpd_min"] * 1e-9, "offset_ps": det["offset"] * 1e12,
        "offset_coarse_ps": det["zero_coarse"] * 1e12, "hold_share": det["hold"],
        "vcm_hold_v": det["vcm"], "samp_width_ps": det["width"] * 1e12, "vdmax_mv": det["vdmax"] * 1e3,
        "tank_amp_v": amp, "gm_us": ota["gm"] * 1e6, "ota_lag_4mhz_deg": ota["lag4"], "ota_pole_mhz": ota["pole"] / 1e6,
        "ota_imax_ua": ota["imax"] * 1e6, "ota_off_leak_pa": leak_off * 1e12,
        "r_kohm": r / 1e3, "c1_pf": c1 * 1e12, "c2_lpf_pf": c2_lpf * 1e12, "cvar_pf": c_var * 1e12,
        "cvctrl_direct_ff": c_direct * 1e15, "rfeed_kohm": r_feed / 1e3, "c2_pf": p.c2_f * 1e12,
        "varactor_pole_mhz": p.varactor_pole_hz / 1e6,
        **{f"bank_bit{k}_ff": bits[k] * 1e15 for k in range(5)},
        "tank_l_nh": ind * 1e9, "tank_c_pf": c_eff * 1e12,
        "f_band0_ghz": table[0] / 1e9, "f_band31_ghz": table[31] / 1e9, "band_target": band,
        "f_band_target_ghz": table[band] / 1e9, "band_table_anchor_error_mhz": (freqs[band] - f_mid) / 1e6,
        "kvco_mhz_per_v": kvco / 1e6, "kvco_chord_mhz_per_v": kvco_chord / 1e6, "vlock_v": v_lock,
        "dz_neg_ps": helper["dz_neg"] * 1e12, "dz_pos_ps": helper["dz_pos"] * 1e12, "dz_half_ps": p.dz_half_s * 1e12,
        "q_helper_pos_fc": helper["q_pos"] * 1e15, "q_helper_neg_fc": helper["q_neg"] * 1e15,
        "q_helper_fc": p.q_helper_c * 1e15, "q_inside_dz_fc": helper["q_inside"] * 1e15,
        "helper_delay_neg_ns": helper["delay_neg"] * 1e9, "helper_delay_pos_ns": helper["delay_pos"] * 1e9,
        "helper_delay_ns": p.helper_delay_s * 1e9,
        "leak_pa": leak * 1e12, "leak_rshunt_ohm": b.leak_shunt, "v_preset_v": p.v_preset, "r_preset_kohm": p.r_preset_ohm / 1e3,
    }
    rec["isf_gamma_rms"] = gamma_rms
    rec["isf_gamma_max"] = float(max(abs(g) for g in isf_gammas))
    noise_in = {"in2": in2, "q_max": c_eff * amp, "gamma_rms": gamma_rms, "v_reset2": v_reset2, "s_hold": s_hold, "ota_f": ota["noise_f"],
                "ota_i2": ota["noise_i2"], "sigma_ref": sigma_ref, "sigma_v_ref": sigma_v_ref, "slope_ref": slope_ref}
    return p, rec, noise_in


def noise_spectra(p, n, temp_c):
    """Each source's L(f) at the output (one-sided phase noise, rad^2/Hz / 2) over noise.band(), and the
    free-running oscillator's: (f, {source: L}, L_free). An estimate from .noise and the simulated
    sensitivities; docs/plot_phase_noise.py draws these same spectra."""
    f = noise.band()
    shares = {}
    l_vco = noise.vco_free_running(f, n["in2"], n["gamma_rms"], n["q_max"])
    shares["vco"] = noise.vco_share(p, f, l_vco)
    s_reset = noise.sampled_white_timing(math.sqrt(n["v_reset2"]) / p.kpd_v_per_s, p.f_ref)
    shares["detector_ktc"] = noise.input_timing_share(p, f, s_reset * np.ones_like(f))
    shares["detector_hold"] = noise.input_timing_share(p, f, n["s_hold"] / (p.hold_share * p.kpd_v_per_s ** 2) * np.ones_like(f))
    i2 = ota_noise_density(f, n["ota_f"], n["ota_i2"])
    shares["ota"] = noise.input_timing_share(p, f, noise.ota_timing_density(p, i2))
    shares["ref"] = noise.input_timing_share(p, f, noise.sampled_white_timing(n["sigma_ref"], p.f_ref) * np.ones_like(f))
    shares["filter_r"] = noise.resistor_share(p, f, temp_c)
    return f, shares, l_vco


def jitter(p, n, temp_c):
    """Each source's share of the jitter 10 kHz..100 MHz (seconds rms), an estimate from .noise and the
    simulated sensitivities: noise_spectra() integrated, each share and their sum."""
    f, shares, _ = noise_spectra(p, n, temp_c)
    out = {k: noise.rms_jitter(f, v, p.f_target) for k, v in shares.items()}
    out["total"] = noise.rms_jitter(f, sum(shares.values()), p.f_target)
    out["vco_free_1mhz_dbc"] = 10 * math.log10(float(noise.vco_free_running(np.array([1e6]), n["in2"], n["gamma_rms"],
                                                                            n["q_max"])[0]))
    return out


def model_figures(p, folder):
    """The loop's figures from the record; the sequence figures are the worst of SEEDS fixed seeds of the logic
    in Icarus (its run in folder/sequence). Returns (figures, failures): a figure that cannot be computed is
    left out and its reason listed."""
    out, failures = {}, []
    try:
        fc, pm = zloop.crossover_and_margin(p)
        out.update(crossover_mhz=fc / 1e6, phase_margin_deg=pm)
    except ValueError as error:
        failures.append(f"phase margin: {error}")
    try:
        out["bandwidth_mhz"] = zloop.bandwidth(p) / 1e6
    except ValueError as error:
        failures.append(f"bandwidth: {error}")
    # cold start and relock: the logic itself (rtl/ebsc_ctrl.sv in Icarus, tb/test_sequence.py) closed around
    # the plant on this record, SEEDS seeds (tb/run_sequence.py), in the run folder's sequence/
    try:
        recs = run_sequence.run(p, SEEDS, Path(folder) / "sequence")
        # a seed with no lock flag within the time-out counts as the time-out (a bound, which fails the row)
        timeout = run_sequence.TIMEOUT_US * 1e-6
        colds = [timeout if r["cold_s"] is None else r["cold_s"] for r in recs]
        relocks = [timeout if r["relock_s"] is None else r["relock_s"] for r in recs]
        missing = [r["seed"] for r in recs if r["cold_s"] is None or r["relock_s"] is None]
        if missing:
            out["lock_flag_missing_seed"] = float(missing[0])
        droops = [r["droop_v"] for r in recs if r["droop_v"] is not None]
        bands = [r["band"] for r in recs]
        out.update(cold_start_us=fit.worst_of(colds, "max") * 1e6, cold_start_min_us=fit.worst_of(colds, "min") * 1e6,
                   relock_us=fit.worst_of(relocks, "max") * 1e6, relock_min_us=fit.worst_of(relocks, "min") * 1e6,
                   cold_start_timeouts=float(sum(r["cold_s"] is None for r in recs)),
                   relock_timeouts=float(sum(r["relock_s"] is None for r in recs)),
                   search_band=float(np.median(bands)), search_band_spread=float(max(bands) - min(bands)))
        if not droops:
            raise run_sequence.SequenceError("no seed locked, so none gave a droop")
        out["relock_droop_mv"] = float(np.mean(droops)) * 1e3
        # For the record, what the relock used: the leakage (leak_a, this bench's model_leak.sp), the standby,
        # the capacitance that the droop discharges, the worst droop of the seeds, and the restart: no div edge
        # for relock_start_us after the wake (the transistors' wake to the first good div edge, stated in
        # tb/test_sequence.py from benches/standby.py; not read from that bench, which shares no results), then
        # the logic's own wake count before ALIGN (relock_wake_logic_us).
        out.update(relock_leak_pa=p.leak_a * 1e12, relock_standby_ms=run_sequence.STANDBY_S * 1e3,
                   relock_c_pf=(p.c1_f + p.c2_f) * 1e12, relock_droop_max_mv=float(max(droops, key=abs)) * 1e3,
                   relock_start_us=run_sequence.WAKE_TRAN_US, relock_wake_tran_us=run_sequence.WAKE_TRAN_US,
                   relock_wake_logic_us=run_sequence.WAKE_TRAN_US + run_sequence.WAKE_LOGIC_CLK * 4.0 / p.f_ref * 1e6)
    except run_sequence.SequenceError as error:
        # A sequence that could not run or be read (or in which no seed locked) leaves what it could not give
        # with no value: the bench fails (exit non-zero) and says why, after printing the figures it has.
        failures.append(f"cold start and relock: {error}")
    return out, failures


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else None
    failures = []
    try:
        if mode is None:
            mode = Path(env("SIGNOFF_DIR")).parent.name
        if mode not in ("model", "agreement"):
            raise BenchError(f"mode {mode!r}: neither model nor agreement")
        runner = Runner(mode)
        p, rec, n = measure(runner)
        p.to_json(runner.folder / "params.json")
        if mode == "agreement":
            out = {"merged_mos": runner.merged_mos, **agreement(runner, p)}
        else:
            figs, failures = model_figures(p, runner.folder)
            jit = jitter(p, n, runner.temp)
            out = {"ratio": runner.ratio, "merged_mos": runner.merged_mos, **figs, "jitter_rms_ps": jit["total"] * 1e12,
                   **{f"jitter_{k}_ps": v * 1e12 for k, v in jit.items() if k not in ("total", "vco_free_1mhz_dbc")},
                   "vco_free_1mhz_dbc": jit["vco_free_1mhz_dbc"], **rec}
    except (BenchError, fit.FitError, ValueError, run_sequence.SequenceError) as error:
        sys.exit(f"model.py: {error}")
    for name, value in out.items():
        if not math.isfinite(value):
            failures.append(f"figure {name} is not a number ({value})")
            continue
        print(f"{name} = {value:.6g}")
    if failures:
        sys.exit("model.py: " + "; ".join(failures))




def agreement(runner, p):
    """The whole transistor loop at the corner (benches/loop.py's class: preset, timing, closed loop) and
    the plant from the same start (band, frequency and phase at the first reference edge): the phase at
    every reference edge against the model's. step_error_pct is the largest difference as a share of the
    transistor run's start error (first phase against its last)."""
    sys.path.insert(0, str(HERE))
    import loop
    import measure as tm
    b = loop.Bench()
    if b.ratio != runner.ratio:
        raise BenchError(f"the transistor loop runs at ratio {b.ratio}, the model at {runner.ratio}")
    try:
        # the loop bench's own preset sequence (tank runs, holdover correction, timing run, reference delay)
        try:
            start = b.preset_sequence()
        except loop.PresetError as error:
            raise BenchError(f"transistor loop: {error}") from None
        band, vinit, edges, delay = start["band"], start["vinit"], start["edges"], start["delay"]
        # The transistor loop locks where its own tank (50 steps a cycle) meets the target, 38-50 mV above the
        # circuit's lock voltage that the model bench reads Kvco at: the plant here takes the transistor
        # loop's local Kvco at its preset (every band's scaled alike), so that the two loops compared have one
        # gain (docs/notes/model.md, section 19).
        if not start["kvco"] > 0:
            raise BenchError(f"transistor loop: its local Kvco at the preset is {start['kvco']!r}")
        scale = start["kvco"] / p.kvco(band)
        p = dataclasses.replace(p, kvco_hz_per_v=[k * scale for k in p.kvco_hz_per_v])
        # The run is the loop bench's closed-loop run (the same deck, length and vectors, simulated here); the
        # phase-step response is compared over its first AGREE_SPAN, the step's main transient, without the
        # lock bench's settling tail and spectrum window.
        t, v = b.closed_loop(band, vinit, delay, edges["ref4"][0] - edges["tref"], fine=False)
        keep = t <= delay + AGREE_SPAN
        t, v = t[keep], {name: wave[keep] for name, wave in v.items()}
        period = 1.0 / b.f_target
        middles = b.middles(t, v["v(xana.samp)"])
        vco_edges = tm.crossings(t, v["v(xana.lp)"] - v["v(xana.ln)"], 0.0, "rise")
        middles = middles[middles < vco_edges[-1] - period]
        phases = tm.edge_offsets(vco_edges, middles, period)
    except tm.MeasureError as error:
        raise BenchError(f"transistor loop: {error}") from None
    result = compare(p, band, edges["f_hold"], phases, vinit)
    result["kvco_mhz_per_v"] = p.kvco(band) / 1e6
    return result


def model_phases(p, band, f_start, phase0, count):
    """The plant from a start: the band, the frequency f_start (vctrl where the model's band meets it), the
    VCO edge phase0 after the first sampling instant; OTA and helper on from the first edge. Returns the
    phase at each of `count` reference edges and the start vctrl."""
    from model.plant import Plant
    v_model = p.v_ref_band + (f_start - p.band_freq_hz[band]) / p.kvco(band)
    plant = Plant(p, band=band, vctrl=v_model, phase_s=float(phase0))
    ctl = {"band": band, "vco_en": 1, "bias_en": 1, "ota_en": 1, "cp_en": 1, "pre_en": 0,
           "sel31": int(p.ratio == 31), "ref_hz": p.f_ref}
    out = []
    for _ in range(count):
        plant.step(1.0 / p.f_ref, ctl)
        out.append(plant.last_dt)
    return np.array(out), v_model


def compare(p, band, f_start, phases, vinit=float("nan")):
    """step_error_pct: the largest |transistor phase - model phase| over the reference edges, as a share of
    the transistor run's start error |phase[0] - phase[-1]|; step_error_own_end_pct compares each run's
    phase against its own last."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or len(phases) < 8 or not np.all(np.isfinite(phases)):
        raise BenchError(f"the transistor loop gave {phases.size} usable reference edges, too few to compare")
    model_phase, v_model = model_phases(p, band, f_start, phases[0], len(phases))
    start = abs(phases[0] - phases[-1])
    if start < 1e-12:
        raise BenchError(f"the transistor run starts {start * 1e12:.3g} ps from its end: no step to compare")
    diff = np.abs(phases - model_phase)
    own = np.abs((phases - phases[-1]) - (model_phase - model_phase[-1]))
    return {"step_error_pct": float(diff.max() / start * 100), "step_error_own_end_pct": float(own.max() / start * 100),
            "start_error_ps": start * 1e12, "edges": float(len(phases)), "band": float(band),
            "vinit_v": vinit, "model_vctrl_start_v": v_model, "tran_end_phase_ps": phases[-1] * 1e12,
            "model_end_phase_ps": model_phase[-1] * 1e12, "worst_edge": float(np.argmax(diff))}


if __name__ == "__main__":
    main()
