#!/usr/bin/env python3
"""The standby bench: ebsampleclock's whole analog top as transistors in standby, then its wake.

It runs benches/standby.sp with signoff's header ($SIGNOFF_HEADER: models, corner, .param vdd and vcc) and
the cells, in $SIGNOFF_DIR. The cells simulated (here and in the tank runs of step 1) are cells_merged.spice
in $SIGNOFF_DIR: $SIGNOFF_NETLIST with its parallel MOS fingers merged into one instance each
(benches/netmerge.py, which says why that is exact; standby.merged_mos, the instances folded), since the
extracted drawn blocks give each finger its own instance and the run time goes into copies of one device.

1. the band and the lock voltage that standby holds: the closed-loop bench's tank runs (benches/loop.py,
   Bench.preset: the band nearest ratio x 250 MHz at mid control and the control voltage of the target on
   the tank deck), so that the standby holds the code and voltage a lock left;
2. leak: the standby operating point (vco_en = bias_en = 0, every other enable low, the band held) with vctrl
   held at that voltage by a bench source through a 0 V ammeter: the current that the blocks on vctrl draw
   from it (leak_pa, positive discharges vctrl, the sign of the model's leak_a), the supply currents at DC
   (the reference standing still), and the capacitance on vctrl from an .ac at 1 kHz (C1 + C2 of the loop
   filter, the varactor and everything else on that net; the filter's 5.7 kohm is negligible against
   1/(2 pi 1 kHz C1) = 2 Mohm);
3. wake: a transient from the standby operating point (vctrl at the lock voltage by .ic) with the reference
   running: standby until T_WAKE, where vco_en and bias_en rise (the logic's en_q, set asynchronously by
   wake), then WAKE_S more. Step 1/STEPS_PER_CYCLE of the VCO period (the specification's known traps, ngspice: 50 where a frequency is
   read).

Figures (standby.*):
  i_vcc_ua, i_vdd_ua     standby supply currents, averaged over STANDBY_AVG_S (four reference periods) just
                         before the wake, the reference running (the refbuf's switching included);
  i_vcc_dc_ua, i_vdd_dc_ua   the same at the DC operating point of the leak run (the reference still);
  leak_pa, c_vctrl_pf    vctrl's standby leakage at the lock voltage and the capacitance it discharges;
  droop_mv               vctrl's droop over STANDBY_MS, computed, not simulated: leak x STANDBY_MS /
                         c_vctrl, as the model's plant integrates leak_a into C1 + C2 over the standby
                         (model/plant.py; at 1 ms the filter's R C1 of 0.46 us has long settled, so the
                         plant's droop is the same charge over the same capacitance); positive: vctrl falls;
  wake_us                wake to the first good div edge: the first rising edge of div (VDD/2) that begins
                         GOOD_PERIODS consecutive periods each within GOOD_TOL of 16 ns (4 / 250 MHz at
                         either ratio) and each swinging below 10 % and above 90 % of VDD;
  bias_on_us             wake to ib_vco within 10 % of its value at the run's end (for the record);
  tank_on_us             wake to the tank's differential amplitude within 10 % of its value at the run's
                         end (for the record);
  band, vhold_v, op_rshunt   the held code, the lock voltage, and the conditioning used by the operating
                         points (0: none; else ngspice's rshunt from every node, see below).

The tank's start from noise is an estimate (benches/standby.sp: small kicks every ns stand in for the tank's
kT/C noise). Where ngspice's op finds no standby operating point (many nodes are set by leakage alone with
the bias off), the run is repeated with rshunt = RSHUNT from every node to ground, whose own share of the
vctrl current, vhold / RSHUNT, is taken off (as benches/model.py does for leak_pa); its share of the supply
currents is at most a few nA (a node at VCC through 1 Tohm is 2.5 pA). Every figure is computed from what
ngspice wrote in this run; a failed simulation or a missing or garbled waveform exits non-zero.
"""

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "standby.sp"
TOP = ROOT / "spice" / "ebsc_analog.spice"
F_REF = 250e6
DIV_PERIOD = 4 / F_REF        # div against ref4: 16 ns at ratio 32 (8 GHz / 128) and 31 (7.75 GHz / 124)
STANDBY_MS = 1.0              # the specification's standby (relock from a standby of up to 1 ms)
T_WAKE = 20e-9                # the wake instant in the wake run
STANDBY_AVG_S = 16e-9         # the standby currents: averaged over the four reference periods before the wake
WAKE_S = float(os.environ.get("STANDBY_WAKE_NS", "400")) * 1e-9   # the wake run after the wake (slow: first good edge 234 ns)
STEPS_PER_CYCLE = 50
GOOD_TOL = 0.01               # a good div period: within 1 % of 16 ns
GOOD_PERIODS = 2              # consecutive good periods from the first good edge
SETTLED_TOL = 0.10            # bias_on, tank_on: within 10 % of the run's end value
RSHUNT = 1e12
AC_HZ = 1e3


# ---- measurements (pure functions, tests/test_standby.py)

def average_current_ua(t, i, t0, t1):
    """Average of -i (a supply source's current: ngspice's is negative when it delivers) over [t0, t1], in uA."""
    tw, iw = measure.window(t, i, t0, t1)
    return -1e6 * float(np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw))) / (tw[-1] - tw[0])


def droop_v(leak_a, c_f, standby_s):
    """vctrl's droop over a standby (positive: vctrl falls): the leakage's charge over the capacitance."""
    leak_a = measure._finite(leak_a, "leak")
    c_f = measure._finite(c_f, "capacitance")
    standby_s = measure._finite(standby_s, "standby time")
    if c_f <= 0:
        raise measure.MeasureError(f"capacitance on vctrl must be positive, got {c_f:g} F")
    if standby_s <= 0:
        raise measure.MeasureError(f"standby time must be positive, got {standby_s:g} s")
    return leak_a * standby_s / c_f


def capacitance_f(i_imag, f_hz, v_amp=1.0):
    """Capacitance from the imaginary part of the current into a node driven by an ac source of v_amp."""
    i_imag, f_hz, v_amp = (measure._finite(x, n) for x, n in ((i_imag, "current"), (f_hz, "frequency"), (v_amp, "amplitude")))
    if f_hz <= 0 or v_amp <= 0:
        raise measure.MeasureError(f"frequency {f_hz:g} Hz and amplitude {v_amp:g} V must be positive")
    c = i_imag / (2 * math.pi * f_hz * v_amp)
    if c <= 0:
        raise measure.MeasureError(f"the current leads by no positive capacitance ({c:g} F)")
    return c


def first_good_edge(t, v, vdd, t_from, period=DIV_PERIOD, tol=GOOD_TOL, count=GOOD_PERIODS):
    """The first rising VDD/2 crossing of v at or after t_from that begins `count` consecutive periods each
    within tol of `period` and each swinging below 10 % and above 90 % of vdd. Raises MeasureError if none."""
    t, v = measure._signal(t, v)
    vdd = measure._finite(vdd, "vdd")
    if vdd <= 0 or period <= 0 or tol <= 0 or count < 1:
        raise measure.MeasureError("vdd, period, tol and count must be positive")
    rises = measure.crossings(t, v, vdd / 2, "rise")
    rises = rises[rises >= t_from]
    good = []
    for a, b in zip(rises[:-1], rises[1:]):
        inside = (t >= a) & (t <= b)
        ok = abs((b - a) / period - 1) <= tol and inside.any() and \
            v[inside].min() <= 0.1 * vdd and v[inside].max() >= 0.9 * vdd
        good.append(ok)
    for k in range(len(good) - count + 1):
        if all(good[k:k + count]):
            return float(rises[k])
    raise measure.MeasureError(f"no {count} consecutive good div periods (within {tol * 100:g} % of "
                               f"{period * 1e9:g} ns, full swing) after {t_from * 1e9:g} ns: {len(rises)} rising edges")


def settled_time(t, v, t_from, tol=SETTLED_TOL):
    """The first time after t_from from which v stays within tol x |end value| of its end value (the mean of
    the run's last 5 %)."""
    t, v = measure._signal(t, v)
    tail = t >= t[0] + 0.95 * (t[-1] - t[0])
    end = float(np.mean(v[tail]))
    if end == 0:
        raise measure.MeasureError("the end value is 0: no relative band")
    after = t >= t_from
    outside = after & (np.abs(v - end) > tol * abs(end))
    if not after.any():
        raise measure.MeasureError(f"no samples after {t_from:g} s")
    if not outside.any():
        return float(t[after][0])
    last = int(np.flatnonzero(outside)[-1])
    if last + 1 >= len(t) or tail[last]:
        raise measure.MeasureError("the signal has not settled before the run's last 5 %")
    return float(t[last + 1])


def amplitude_envelope(t, v, period):
    """Half the peak-to-peak of v in consecutive windows of `period` (sample times at the windows' ends)."""
    t, v = measure._signal(t, v)
    edges = np.arange(t[0], t[-1], period)
    idx = np.searchsorted(t, edges)
    times, amps = [], []
    for a, b in zip(idx[:-1], idx[1:]):
        if b - a >= 2:
            times.append(t[b - 1])
            amps.append(0.5 * (v[a:b].max() - v[a:b].min()))
    if len(amps) < 4:
        raise measure.MeasureError(f"{len(amps)} windows of {period:g} s: too few for an envelope")
    return np.array(times), np.array(amps)


# ---- the runs

def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"standby.py: ${name} is not set; run it as a signoff command bench")
    return value


class Standby:
    def __init__(self):
        self.started = time.time()
        self.header = Path(env("SIGNOFF_HEADER"))
        self.folder = Path(env("SIGNOFF_DIR"))
        # the cells simulated: $SIGNOFF_NETLIST's copy with its parallel MOS fingers merged (benches/netmerge.py)
        self.netlist, self.merged_mos = loop.merged_cells(Path(env("SIGNOFF_NETLIST")), self.folder, "standby.py")
        self.vdd = float(env("SIGNOFF_VDD"))
        self.vcc = float(env("SIGNOFF_VCC"))
        self.ratio = loop.bench_ratio("standby.py")
        text = DECK.read_text()
        if not re.search(r"(?m)^\.include \.\./spice/ebsc_analog\.spice$", text):
            sys.exit("standby.py: benches/standby.sp no longer includes ../spice/ebsc_analog.spice")
        self.deck = text.replace(".include ../spice/ebsc_analog.spice", f'.include "{TOP}"').split("\n", 1)[1]
        self.rshunt = 0.0

    def ngspice(self, name, params, control, extra=(), options=""):
        """One ngspice run of the deck; returns its log text. A failure at the operating point raises
        OpFailed; any other failure exits."""
        lines = [f"ebsampleclock standby bench, run {name}", f'.include "{self.header}"', f'.include "{self.netlist}"',
                 self.deck, *extra, *[f".param {k}={v}" for k, v in params.items()],
                 f".options method=trap {options}".rstrip(), ".control", "set num_threads=1", "set wr_vecnames",
                 *control, "quit", ".endc", ".end"]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{name}.log"
        code = ngrun.run(path, log, self.folder)
        text = log.read_text(errors="replace")
        failure = loop.run_failure(text, code)      # the closed-loop benches' one failure rule
        if failure:
            if failure[1]:
                raise OpFailed(f"ngspice run {name}: no operating point ({failure[0][:2]}); see {log.name}")
            sys.exit(f"standby.py: ngspice run {name} failed (exit {code}): {failure[0]}; see {log}")
        return text

    def staged(self, name, params, control, extra=()):
        """The run as drawn; where its operating point fails, again with rshunt = RSHUNT (self.rshunt says so)."""
        if not self.rshunt:
            try:
                return self.ngspice(name, params, control, extra)
            except OpFailed:
                # by its log's name, not ngspice's lines (signoff takes an ngspice error line in a command's
                # output as a failed run; this fallback is part of the bench's search)
                print(f"standby.py: run {name}: no operating point (ngspice's lines in {name}.log); repeated with "
                      f"rshunt = {RSHUNT:g} ohm", file=sys.stderr)
                self.rshunt = RSHUNT
        try:
            return self.ngspice(f"{name}_rshunt", params, control, extra, options=f"rshunt={RSHUNT:g}")
        except OpFailed as failure:
            sys.exit(f"standby.py: {failure}, with rshunt = {RSHUNT:g} ohm too")

    def leak(self, band, vhold):
        """Standby op with vctrl held at vhold: (leak A, i_vcc A, i_vdd A, capacitance F)."""
        extra = [f"vhold vh 0 dc {vhold:.6g} ac 1", "vam vh xana.vctrl 0"]
        control = ["op", "echo \"il = $&i(vam)\"", "echo \"icc = $&i(vcc)\"", "echo \"idd = $&i(vdd)\"",
                   f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", "let ci = imag(i(vam))", "echo \"ci = $&ci\""]
        text = self.staged("leak", {"ratio": self.ratio, "band": band, "vinit": vhold}, control, extra)
        vals = echoed(text, ["il", "icc", "idd", "ci"], "leak")
        leak = vals["il"] - (vhold / self.rshunt if self.rshunt else 0.0)
        return leak, -vals["icc"], -vals["idd"], capacitance_f(vals["ci"], AC_HZ)

    def wake(self, band, vinit):
        vectors = ["v(div)", "v(xana.lp)", "v(xana.ln)", "v(xana.ib_vco)", "i(vcc)", "i(vdd)", "v(xana.vctrl)",
                   "v(ref4)", "v(xana.d2_p)", "v(xana.d2_n)"]
        f_vco = self.ratio * F_REF
        tmax = 1.0 / (f_vco * STEPS_PER_CYCLE)
        tstop = T_WAKE + WAKE_S
        data = self.folder / "wake.txt"
        control = [f"save {' '.join(vectors)}", f"tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}",
                   f"wrdata {data} {' '.join(vectors)}"]
        self.staged("wake", {"ratio": self.ratio, "band": band, "vinit": vinit, "twake": T_WAKE, "kick": 1}, control)
        if not data.exists():
            sys.exit("standby.py: the wake run wrote no wake.txt")
        t, cols = measure.read_table(data, len(vectors))
        return t, dict(zip(vectors, cols))


class OpFailed(RuntimeError):
    """ngspice found no operating point."""


def echoed(text, names, run):
    """The values echoed as `name = value` in an ngspice log; a missing or non-numeric one fails."""
    out = {}
    for name in names:
        m = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
        if not m:
            raise measure.MeasureError(f"run {run}: no value of {name}")
        try:
            out[name] = float(m[-1])
        except ValueError:
            raise measure.MeasureError(f"run {run}: {name} = {m[-1]!r} is not a number") from None
        if not math.isfinite(out[name]):
            raise measure.MeasureError(f"run {run}: {name} = {m[-1]} is not finite")
    return out


def main():
    bench = Standby()
    try:
        preset = loop.Bench()
        band, vhold, _ = preset.preset()
        leak, icc_dc, idd_dc, c_vctrl = bench.leak(band, vhold)
        t, v = bench.wake(band, vhold)
        t0 = T_WAKE - STANDBY_AVG_S
        icc = average_current_ua(t, v["i(vcc)"], t0, T_WAKE)
        idd = average_current_ua(t, v["i(vdd)"], t0, T_WAKE)
        t_good = first_good_edge(t, v["v(div)"], bench.vdd, T_WAKE)
        t_bias = settled_time(t, v["v(xana.ib_vco)"], T_WAKE)
        env_t, env_a = amplitude_envelope(t[t >= T_WAKE], (v["v(xana.lp)"] - v["v(xana.ln)"])[t >= T_WAKE],
                                          1.0 / (bench.ratio * F_REF))
        t_tank = settled_time(env_t, env_a, T_WAKE)
        droop = droop_v(leak, c_vctrl, STANDBY_MS * 1e-3)
    except measure.MeasureError as error:
        sys.exit(f"standby.py: {error}")
    figures = {
        "ratio": bench.ratio, "merged_mos": bench.merged_mos, "band": band, "vhold_v": vhold,
        "i_vcc_ua": icc, "i_vdd_ua": idd, "i_vcc_dc_ua": icc_dc * 1e6, "i_vdd_dc_ua": idd_dc * 1e6,
        "power_uw": icc * bench.vcc + idd * bench.vdd,
        "leak_pa": leak * 1e12, "c_vctrl_pf": c_vctrl * 1e12, "standby_ms": STANDBY_MS, "droop_mv": droop * 1e3,
        "wake_us": (t_good - T_WAKE) * 1e6, "bias_on_us": (t_bias - T_WAKE) * 1e6, "tank_on_us": (t_tank - T_WAKE) * 1e6,
        "wake_run_ns": WAKE_S * 1e9, "op_rshunt": bench.rshunt,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"standby.py: figure {name} is not a number ({value})")
        print(f"{name} = {value:.6g}")
    print(f"bench_minutes = {(time.time() - bench.started) / 60:.2f}")


if __name__ == "__main__":
    main()
