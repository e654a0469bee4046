#!/usr/bin/env python3
"""The model bench: the sampled loop model's parameters measured from block simulations at one corner and
ratio, then the model's figures (model.*); run as bench `agreement`, it goes on to the corner's whole
transistor loop and compares it with the model (agreement.*).

Mode: the first argument (`model` or `agreement`), else the name of signoff's bench folder
($SIGNOFF_DIR is .../BENCH/CORNER...). Every run includes $SIGNOFF_HEADER (models, corner, .param vdd, vcc)
and $SIGNOFF_NETLIST (the cells), works in $SIGNOFF_DIR, one ngspice thread each, at most two at once.

Block runs (decks benches/model_*.sp; their instances are written with named ports, put here in each
cell's port order as $SIGNOFF_NETLIST declares it; an optional port of the agreed changes, refbuf rst_n,
cp pre, pulsegen ib and bias ib_pg, is dropped where the cell has none):
- tank (model_tank.sp, the vco and coil loaded as in the loop): .ac at the target frequency of codes 0, 1,
  2, 4, 8, 16 gives each bank bit's capacitance; two transients (codes 0 and 31 at vctrl 0.6 V, 200 steps
  per cycle, 2.2 ns: frequency from 5 periods after 1 ns) anchor L and C0, which give all 32 band frequencies; two more in the band nearest the target
  (0.45 and 0.75 V) give Kvco there (other bands: Kvco x (f / f_band)^3, the same varactor) and the tank's
  amplitude; .ac of vctrl (1 MHz..1 GHz, the band that bears on the loop) fits the control input's series R-C (its capacitance goes into
  C2, its pole is the varactor feed pole); .noise of the tank at the target (input-referred noise current
  across lp-ln, at the DC operating point) and the impulse sensitivity function from 20 small charge kicks
  in one transient (against the same run without them, 100 steps per cycle) for the oscillator's noise;
- detector (model_cspd.sp, refbuf, pulsegen, cspd, ota load): a sine of the tank's measured amplitude at
  the target, at 3 phases 120 degrees apart (a sine fit places the rising zero) and 2 phases 4 ps either
  side of that zero; Kpd and offset at the rising zero crossing (chord of the two bracketing points),
  the hold share D from the samp fall to the rst rise, the held common mode;
- OTA (model_ota.sp, ota with the bias cell): .ac 1 kHz..1 GHz gives Gm (1 kHz) and the pole that gives the
  same phase lag at 4 MHz; a dc sweep of vid +-0.4 V the current limit (smaller side); .noise the output
  noise current at the hold bias;
- filter (model_lpf.sp): .ac of the lpf cell, fitted to Y = s C2 + s C1 / (1 + s R C1);
- helper (model_helper.sp, pfd and cp): short transients at div offsets from 0 to 1 ns on both sides; dead
  zone (|Q| through half the charge at +-1 ns: the smaller side), charge (the smaller of +-1 ns);
- leakage (model_leak.sp): vctrl held at the lock voltage with the ota, cp, vco input and lpf on it, all
  in standby;
- noise: detector .noise at its reset bias (total: the kT/C left on the sampling capacitors) and at its
  hold bias (white level at f_ref / 2), the refbuf's ref_ck noise at its switching point over its slope.
Model (model/): bandwidth_mhz, phase_margin_deg (sampled open loop), cold_start_us and relock_us (the
logic's sequence on the plant, worst of SEEDS fixed seeds), jitter_rms_ps (estimate: each source shaped
and integrated 10 kHz..100 MHz, each share printed), and every fitted parameter.
Exits non-zero when a simulation fails or a figure cannot be computed (the figures that could be are
printed first): a cold start with no lock flag within 100 us is such a figure.
Run time: about 5 minutes at tt on an idle machine, two ngspice runs at once (bench `model`); the tank's
transients at 200 steps per VCO cycle (traps.md: trap at 50 runs an LC tank 1300 ppm slow), the detector's
at 0.5 ps (at most 2.5 ps), the helper's at most 100 ps (its charges agree within 2 % with 20 ps).
Bench `agreement` adds benches/loop.py's preset (corrected on the loop deck), timing and a closed-loop run of AGREE_TSTOP (200 ns, 50 steps per cycle).
Printed (bench model): bandwidth_mhz, phase_margin_deg, crossover_mhz; cold_start_us and relock_us (worst of
the seeds; _min_us the best), relock_droop_mv (mean of the seeds; _max_mv the largest), search_band; for the
record, what the relock used: relock_leak_pa (= leak_pa), relock_standby_ms, relock_c_pf (C1 + C2, which the
droop discharges), relock_start_us (the wait after the wake before ALIGN, the oscillator back at once),
relock_wake_tran_us (the transistors' wake to the first good div edge, stated in model/sequence.py from
benches/standby.py) and relock_wake_logic_us (that plus the logic's wake count: when ALIGN could start); jitter_rms_ps and its shares jitter_vco_ps,
jitter_detector_ktc_ps (the reset's variance, sampled), jitter_detector_hold_ps, jitter_ota_ps, jitter_ref_ps,
jitter_filter_r_ps (estimates), vco_free_1mhz_dbc; then every measured parameter (kpd_mv_per_ps, offset_ps,
hold_share, gm_us, ota_pole_mhz, r_kohm, c1_pf, c2_pf, kvco_mhz_per_v, dz_half_ps, q_helper_fc, leak_pa, ...).
The helper pump is not a noise source here: in lock it sits in its dead zone and gives no charge.
Printed (bench agreement): step_error_pct, step_error_own_end_pct (each run against its own end phase),
start_error_ps, edges, band, vinit_v, model_vctrl_start_v, tran_end_phase_ps, model_end_phase_ps.
"""

import concurrent.futures
import math
import os
import re
import subprocess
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
from model import loop as zloop, noise, sequence  # noqa: E402
from model.params import Params  # noqa: E402

F_REF = 250e6
PARALLEL = int(os.environ.get("MODEL_BENCH_PARALLEL", "2"))   # ngspice runs at once (default 2)
SEEDS = 8             # fixed seeds of the cold start and relock runs (restart phases)
AGREE_TSTOP = 200e-9  # the agreement's closed-loop run: the phase step's response (settled by 164-228 ns)
LEAK_RSHUNT = 1e12    # ohm: the standby leakage op's fallback conditioning (0.6 pA at 0.6 V, taken off)
OPTIONAL_PORTS = {("refbuf", "rst_n"), ("cp", "pre"), ("pulsegen", "ib"), ("bias", "ib_pg")}
K_B = 1.380649e-23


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

    def __init__(self):
        self.header = Path(env("SIGNOFF_HEADER"))
        self.netlist = Path(env("SIGNOFF_NETLIST"))
        self.folder = Path(env("SIGNOFF_DIR"))
        self.corner = env("SIGNOFF_CORNER")
        self.vdd = float(env("SIGNOFF_VDD"))
        self.vcc = float(env("SIGNOFF_VCC"))
        self.temp = float(env("SIGNOFF_TEMP"))
        self.ratio = int(round(float(os.environ.get("SIGNOFF_RATIO", "32"))))
        if self.ratio not in (31, 32):
            raise BenchError(f"ratio {self.ratio} is neither 31 nor 32")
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
        lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", *control, "quit", ".endc",
                  ".end"]
        path = self.folder / f"{tag}.sp"
        path.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{tag}.log"
        with self.slots, open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", str(path)], stdout=out, stderr=subprocess.STDOUT,
                                  cwd=self.folder, env=self.env)
        text = log.read_text(errors="replace")
        bad = failed_lines(text)
        if done.returncode != 0 or bad:
            raise BenchError(f"ngspice run {tag} failed (exit {done.returncode}): {bad[:3]}; see {log}")
        return text

    def results(self, text, names, tag):
        try:
            return fit.read_results(text, names)
        except fit.FitError as error:
            raise BenchError(f"run {tag}: {error}") from None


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

    def tank_tran(self, band, vtune, tag):
        step = 1.0 / (self.r.f_target * 200)          # 200 steps per cycle (trap runs an LC tank slow at 50)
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
        return float(np.interp(f0, n[:, 0], n[:, 1]) ** 2)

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

    def detector_points(self, phases, amp, pool, tag):
        """One clean sample per source phase (degrees), each its own transient from the operating point,
        split over two runs."""
        f0 = self.r.f_target

        def one(job):
            part, phs = job
            ctl = []
            for k, ph in enumerate(phs):
                ctl += [f"alterparam ph={ph:.6f}", "reset", "tran 0.5p 8.5n 0 2.5p",
                        "let vhalf = v(VDD)[0] / 2",
                        "meas tran ta1 when v(samp)=vhalf rise=1", "meas tran ta2 when v(samp)=vhalf fall=1",
                        "meas tran tr1 when v(rst)=vhalf rise=1 td=ta2",
                        "meas tran ts1 when v(samp)=vhalf rise=2", "meas tran ts2 when v(samp)=vhalf fall=2",
                        "let tmid = (ts1 + ts2) / 2", f"let tlo = tmid - {0.5 / f0:.6g}",
                        "let vdf = v(vco_p) - v(vco_n)", "meas tran tz when vdf=0 rise=1 td=tlo",
                        "let tread = tmid + 1.5n", "let vdo = v(out_p) - v(out_n)", "let vcm = (v(out_p) + v(out_n)) / 2",
                        "meas tran vh find vdo at=tread", "meas tran vc find vcm at=tread",
                        *_echo(f"dt_{k}", "tz - tmid"), *_echo(f"vh_{k}", "vh"), *_echo(f"vc_{k}", "vc"),
                        *_echo(f"w_{k}", "ts2 - ts1"), *_echo(f"hold_{k}", "tr1 - ta2")]
            name = f"cspd_{tag}{part}"
            log = self.r.run(name, "cspd", ctl, {"amp": f"{amp:.5g}", "fvco": f"{f0:.6g}"})
            res = self.r.results(log, [f"{n}_{k}" for k in range(len(phs)) for n in ("dt", "vh", "vc", "w", "hold")], name)
            return [{n: res[f"{n}_{k}"] for n in ("dt", "vh", "vc", "w", "hold")} | {"ph": ph} for k, ph in enumerate(phs)]

        half = (len(phases) + 1) // 2
        jobs = [(i, p) for i, p in enumerate((phases[:half], phases[half:])) if p]
        points = []
        for part in pool.map(one, jobs):
            points += part
        return points

    def detector(self, amp, pool):
        """Three phases 120 degrees apart; a sine fit puts the rising zero; two more phases 4 ps either side
        of it; Kpd is the chord of the two points that bracket the zero, the offset its interpolated zero."""
        period = 1 / self.r.f_target
        pts = self.detector_points([0.0, 120.0, 240.0], amp, pool, "c")
        try:
            zero = fit.sine_zero([p["dt"] for p in pts], [p["vh"] for p in pts], period)
            phs = [fit.phase_for_offset([p["ph"] for p in pts], [p["dt"] for p in pts], period, zero + d)
                   for d in (-4e-12, 4e-12)]
            pts += self.detector_points(phs, amp, pool, "f")
            dts = [fit.wrap(p["dt"] - zero, period) + zero for p in pts]
            offset, kpd = fit.zero_crossing(dts, [p["vh"] for p in pts])
            d = fit.hold_share(0.0, [pts[0]["hold"]], 1 / F_REF)
        except fit.FitError as error:
            raise BenchError(f"detector: {error}") from None
        return {"kpd": kpd, "offset": fit.wrap(offset, period), "hold": d,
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
        return res["vr"] ** 2, float(np.interp(F_REF / 2, n[:, 0], n[:, 1]) ** 2)

    # ---- OTA

    def ota(self, vcm):
        ac = self.r.folder / "ota_ac.txt"
        nz = self.r.folder / "ota_noise.txt"
        ctl = ["op", "ac dec 10 1e3 1e9", "let gre = real(i(vout))", "let gim = imag(i(vout))", f"wrdata {ac} gre gim",
               "dc vip -0.4 0.4 0.01", *_echo("ineg", "i(vout)[0]"), *_echo("ipos", "i(vout)[length(i(vout))-1]"),
               "alterparam rload=100k", "reset", "op", "noise v(vctrl) vip dec 10 1e3 1e9", "setplot previous",
               "let sn = onoise_spectrum", f"wrdata {nz} sn"]
        log = self.r.run("ota", "ota", ctl, {"vcm": vcm})
        res = self.r.results(log, ["ineg", "ipos"], "ota")
        g = fit.read_columns(ac, 3)
        gm = g[:, 1] + 1j * g[:, 2]
        f = g[:, 0]
        gm0 = gm[0]
        if gm0.real <= 0:
            raise BenchError(f"ota: transconductance {gm0.real:g} S at {f[0]:g} Hz does not raise vctrl for in_p > in_n")
        lag = -math.degrees(np.angle(np.interp(4e6, f, gm.real) + 1j * np.interp(4e6, f, gm.imag)) - np.angle(gm0))
        pole = 4e6 / math.tan(math.radians(lag)) if lag > 0.01 else 4e6 / math.tan(math.radians(0.01))
        imax = min(abs(res["ineg"]), abs(res["ipos"]))
        if res["ipos"] <= 0 or res["ineg"] >= 0:
            raise BenchError(f"ota: output current {res['ineg']:g} .. {res['ipos']:g} A over vid -0.4..0.4 V has the wrong sign")
        n = fit.read_columns(nz, 2)
        i_n2 = (n[:, 1] / 100e3) ** 2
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
            stop = t0 + (len(offs) - 1) * per + 13.5e-9
            ctl = [f"tran 20p {stop:.6g} 0 100p"]
            for k in range(1, len(offs)):
                a, b = t0 + k * per - 2.5e-9, t0 + k * per + 13.5e-9
                ctl += ["let q = 0", f"meas tran q integ i(vam) from={a:.6g} to={b:.6g}", *_echo(f"q_{k}", "q")]
            name = f"helper_{tag}{len(results)}"
            results.append(name)
            log = self.r.run(name, "helper", ctl, extra=[f"vdiv divs 0 PWL({pwl})"])
            res = self.r.results(log, [f"q_{k}" for k in range(1, len(offs))], name)
            return [res[f"q_{k}"] for k in range(1, len(offs))]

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
        Charge: the smaller magnitude of the charges at +-1 ns."""
        coarse = [-1e-9, -300e-12, -200e-12, -100e-12, 100e-12, 200e-12, 300e-12, 1e-9]
        q = self.helper_runs(coarse, pool, "c")
        q_pos, q_neg = q[-1], -q[0]
        if q_pos <= 0 or q_neg <= 0:
            raise BenchError(f"helper: the charge at +-1 ns has the wrong sign ({q[0]:g}, {q[-1]:g} C)")
        try:
            neg, pos = fit.dead_zone(coarse, q, (q_neg, q_pos), share=0.1)
            fine = [-neg - 15e-12, -neg + 15e-12, pos - 15e-12, pos + 15e-12]
            qf = self.helper_runs(fine, pool, "f")
            neg, pos = fit.dead_zone(coarse + fine, q + qf, (q_neg, q_pos), share=0.1)
        except fit.FitError as error:
            raise BenchError(f"helper: {error}") from None
        inside = max(abs(c) for o, c in zip(coarse, q) if abs(o) <= 100e-12)
        return {"dz_neg": neg, "dz_pos": pos, "q_pos": q_pos, "q_neg": q_neg, "q_inside": inside}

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
        except BenchError as first:
            print(f"model.py: {first}; repeated with rshunt = {LEAK_RSHUNT:g} ohm", file=sys.stderr)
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
               "tran 1p 4n 0 1p", f"meas tran tx when v(ref_ck)={vdd / 2:.4g} cross=1", "let dv = deriv(v(ref_ck))",
               "meas tran sl find dv at=tx", *_echo("slope", "abs(sl)")]
        log = self.r.run("ref_noise", "refnoise", ctl, {"vin": vdd / 2})
        res = self.r.results(log, ["vtrip", "slope"], "ref_noise")
        n = fit.read_columns(self.r.folder / "ref_noise.txt", 2)
        keep = n[:, 0] >= F_REF / 2
        from scipy.integrate import trapezoid
        sigma_v = math.sqrt(trapezoid(n[keep, 1] ** 2, n[keep, 0]))
        return sigma_v / res["slope"], sigma_v, res["slope"]

    # ---- preset

    def preset(self):
        """(v_preset, r_preset) of the cp's pre input, or None when the cp cell has no pre port."""
        if "pre" not in [q.lower() for q in self.r.ports.get("cp", [])]:
            return None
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
        a0 = pool.submit(b.tank_tran, 0, 0.6, "tank_b0")
        a31 = pool.submit(b.tank_tran, 31, 0.6, "tank_b31")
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
        kvco = (f_hi - f_lo) / 0.30
        if kvco <= 0:
            raise BenchError(f"the VCO's frequency does not rise with vctrl in band {band} ({f_lo:.6g} -> {f_hi:.6g} Hz)")
        v_lock = 0.45 + (f_t - f_lo) / kvco
        amp = (amp_lo + amp_hi) / 2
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
    f_mid = f_lo + kvco * 0.15
    scale = f_mid / freqs[band]
    table = [f * scale for f in freqs]
    kvcos = [kvco * (f / table[band]) ** 3 for f in table]
    p = Params(f_ref=F_REF, ratio=runner.ratio, kpd_v_per_s=det["kpd"], offset_s=det["offset"], hold_share=det["hold"],
               gm_s=ota["gm"], ota_pole_hz=ota["pole"], ota_imax_a=ota["imax"], r_ohm=r, c1_f=c1,
               c2_f=c2_lpf + c_var + c_direct, varactor_pole_hz=1 / (2 * math.pi * r_feed * c_var),
               band_freq_hz=table, v_ref_band=0.6, kvco_hz_per_v=kvcos, vctrl_min=0.2, vctrl_max=1.0,
               dz_half_s=min(helper["dz_neg"], helper["dz_pos"]), q_helper_c=min(helper["q_pos"], helper["q_neg"]),
               helper_delay_s=0.0, leak_a=leak,
               source=f"benches/model.py at {runner.corner}, ratio {runner.ratio} (schematic)")
    if preset is not None:
        p.v_preset, p.r_preset_ohm = preset
    p.validate()
    c_eff = 1 / ((2 * math.pi * f_t) ** 2 * ind)
    rec = {
        "kpd_mv_per_ps": det["kpd"] * 1e-9, "offset_ps": det["offset"] * 1e12, "hold_share": det["hold"],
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
        "kvco_mhz_per_v": kvco / 1e6, "vlock_v": v_lock,
        "dz_neg_ps": helper["dz_neg"] * 1e12, "dz_pos_ps": helper["dz_pos"] * 1e12, "dz_half_ps": p.dz_half_s * 1e12,
        "q_helper_pos_fc": helper["q_pos"] * 1e15, "q_helper_neg_fc": helper["q_neg"] * 1e15,
        "q_helper_fc": p.q_helper_c * 1e15, "q_inside_dz_fc": helper["q_inside"] * 1e15,
        "leak_pa": leak * 1e12, "leak_rshunt_ohm": b.leak_shunt, "v_preset_v": p.v_preset, "r_preset_kohm": p.r_preset_ohm / 1e3,
        "preset_measured": 0 if preset is None else 1,
    }
    rec["isf_gamma_rms"] = gamma_rms
    rec["isf_gamma_max"] = float(max(abs(g) for g in isf_gammas))
    noise_in = {"in2": in2, "q_max": c_eff * amp, "gamma_rms": gamma_rms, "v_reset2": v_reset2, "s_hold": s_hold, "ota_f": ota["noise_f"],
                "ota_i2": ota["noise_i2"], "sigma_ref": sigma_ref, "sigma_v_ref": sigma_v_ref, "slope_ref": slope_ref}
    return p, rec, noise_in


def jitter(p, n, temp_c):
    """Each source's share of the jitter 10 kHz..100 MHz (seconds rms), an estimate from .noise and the
    simulated sensitivities."""
    f = noise.band()
    shares = {}
    l_vco = noise.vco_free_running(f, n["in2"], n["gamma_rms"], n["q_max"])
    shares["vco"] = noise.vco_share(p, f, l_vco)
    s_reset = noise.sampled_white_timing(math.sqrt(n["v_reset2"]) / p.kpd_v_per_s, p.f_ref)
    shares["detector_ktc"] = noise.input_timing_share(p, f, s_reset * np.ones_like(f))
    shares["detector_hold"] = noise.input_timing_share(p, f, n["s_hold"] / (p.hold_share * p.kpd_v_per_s ** 2) * np.ones_like(f))
    i2 = np.exp(np.interp(np.log(f), np.log(n["ota_f"]), np.log(np.maximum(n["ota_i2"], 1e-40))))
    shares["ota"] = noise.input_timing_share(p, f, noise.ota_timing_density(p, i2))
    shares["ref"] = noise.input_timing_share(p, f, noise.sampled_white_timing(n["sigma_ref"], p.f_ref) * np.ones_like(f))
    shares["filter_r"] = noise.resistor_share(p, f, temp_c)
    out = {k: noise.rms_jitter(f, v, p.f_target) for k, v in shares.items()}
    out["total"] = noise.rms_jitter(f, sum(shares.values()), p.f_target)
    out["vco_free_1mhz_dbc"] = 10 * math.log10(float(noise.vco_free_running(np.array([1e6]), n["in2"], n["gamma_rms"],
                                                                            n["q_max"])[0]))
    return out


def model_figures(p):
    """The loop's figures from the record; the sequence figures are the worst of SEEDS fixed seeds. Returns
    (figures, failures): a figure that cannot be computed is left out and its reason listed."""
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
    colds, relocks, droops, bands = [], [], [], []
    try:
        for seed in range(1, SEEDS + 1):
            c = sequence.cold_start(p, seed=seed)
            colds.append(c["t_flag"])
            bands.append(c["band"])
            rl = sequence.relock(p, seed=seed)
            relocks.append(rl["t_relock"])
            droops.append(rl["droop_v"])
        out.update(cold_start_us=fit.worst_of(colds, "max") * 1e6, cold_start_min_us=fit.worst_of(colds, "min") * 1e6,
                   relock_us=fit.worst_of(relocks, "max") * 1e6, relock_min_us=fit.worst_of(relocks, "min") * 1e6,
                   relock_droop_mv=float(np.mean(droops)) * 1e3, search_band=float(np.median(bands)),
                   search_band_spread=float(max(bands) - min(bands)))
        # For the record, what the relock used: the leakage (leak_a, this bench's model_leak.sp), the standby,
        # the capacitance that the droop discharges, the worst droop of the seeds, and the restart it assumes:
        # the oscillator back at once at the wake (the plant), START_REF4 ref4 cycles of wait before ALIGN,
        # against the transistors' wake to the first good div edge plus the logic's WAKE count (stated in
        # model/sequence.py from benches/standby.py; not read from that bench, which shares no results).
        out.update(relock_leak_pa=p.leak_a * 1e12, relock_standby_ms=sequence.STANDBY_S * 1e3,
                   relock_c_pf=(p.c1_f + p.c2_f) * 1e12, relock_droop_max_mv=float(max(droops, key=abs)) * 1e3,
                   relock_start_us=sequence.start_cycles(p) * sequence.ref4_period(p) * 1e6,
                   relock_wake_tran_us=sequence.WAKE_TRAN_US, relock_wake_logic_us=sequence.wake_logic_s(p) * 1e6)
    except sequence.SequenceError as error:
        # A sequence that raises no lock flag is the design's result, not a failed measurement: the rows
        # cold_start and relock then have no value (signoff fails them as not measured) and the bench says why.
        print(f"model.py: cold start and relock, seed {seed}: {error}", file=sys.stderr)
        out["lock_flag_missing_seed"] = float(seed)
    return out, failures


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else None
    failures = []
    try:
        runner = Runner()
        if mode is None:
            mode = runner.folder.parent.name
        if mode not in ("model", "agreement"):
            raise BenchError(f"mode {mode!r}: neither model nor agreement")
        p, rec, n = measure(runner)
        p.to_json(runner.folder / "params.json")
        if mode == "agreement":
            out = agreement(runner, p)
        else:
            figs, failures = model_figures(p)
            jit = jitter(p, n, runner.temp)
            out = {"ratio": runner.ratio, **figs, "jitter_rms_ps": jit["total"] * 1e12,
                   **{f"jitter_{k}_ps": v * 1e12 for k, v in jit.items() if k not in ("total", "vco_free_1mhz_dbc")},
                   "vco_free_1mhz_dbc": jit["vco_free_1mhz_dbc"], **rec}
    except (BenchError, fit.FitError, ValueError, sequence.SequenceError) as error:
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
    try:
        band, vinit, kvco = b.preset()
        vinit, _, _ = b.correct_preset(band, vinit, kvco, b.holdover(band, vinit))
        edges = b.timing(band, vinit)
        delay = b.reference_delay(edges)
        # The phase-step response is compared over AGREE_TSTOP: the step's main transient, without the
        # lock bench's settling tail and spectrum window.
        t, v = b.closed_loop(band, vinit, delay, edges["ref4"][0] - edges["tref"], tstop=AGREE_TSTOP, fine=False)
        period = 1.0 / b.f_target
        middles = b.middles(t, v["v(xana.samp)"])
        vco_edges = tm.crossings(t, v["v(xana.lp)"] - v["v(xana.ln)"], 0.0, "rise")
        middles = middles[middles < vco_edges[-1] - period]
        phases = tm.edge_offsets(vco_edges, middles, period)
    except tm.MeasureError as error:
        raise BenchError(f"transistor loop: {error}") from None
    return compare(p, band, edges["f_hold"], phases, vinit)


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
