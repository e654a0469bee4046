#!/usr/bin/env python3
"""The closed-loop bench: ebsampleclock's whole analog loop as transistors, locking from a preset.

It runs benches/loop.sp with signoff's header ($SIGNOFF_HEADER: models, corner, .param vdd and vcc) and
the cells ($SIGNOFF_NETLIST), in $SIGNOFF_DIR:

1. tank runs (benches/loop_tank.sp: the vco and coil with the blocks that load the tank, vctrl held)
   that find the band whose frequency at mid control is nearest ratio x 250 MHz, then the control
   voltage of that frequency (the preset code and voltage that the logic's band search and the helper
   would leave);
2. one holdover run of the whole loop (ota_en = 0, cp_en = 0, vctrl held on the loop filter) at that
   preset, 30 ns, that reads the timing of the VCO edges, the divided clock,
   ref4 and the sampling pulse; from it the reference's delay is chosen so that ref4 meets div inside
   the helper's dead zone and the VCO edge comes START_PS after the first sampling instant (the middle
   of the sampling pulse at the detector);
3. the closed-loop run (ota_en = 1, cp_en = 1) from that preset, TSTOP long, from which the figures come.

It prints (figures loop.*): start_error_ps, freq_error_ppm, power_mw, ref_spur_dbc, and more for the
record. Every run starts from the operating point with the preset initial conditions.
Every figure is computed from what ngspice wrote in this run; a failed simulation or a missing
or garbled waveform exits non-zero.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop.sp"
TANK = ROOT / "benches" / "loop_tank.sp"
TOP = ROOT / "spice" / "ebsc_analog.spice"
F_REF = 250e6
# Where the first sampling instant is put against the VCO edge: the edge 15 ps early. The detector's
# zero lies 15 to 21 ps late (its untrimmed offset, benches/cspd.sp), so the loop starts about 30 to
# 36 ps from its lock point; the row lock_start_error asks for at least 20 ps.
START_PS = -15.0
TSTOP = float(os.environ.get("LOOP_TSTOP_NS", "240")) * 1e-9
STEPS_PER_CYCLE = 50     # traps.md: 50 steps per cycle where a frequency is read
POWERUP_S = 800e-9       # power-up run: the bias cell starts in 165 to 550 ns (docs/notes/bias.md)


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


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"loop.py: ${name} is not set; run it as a signoff command bench")
    return value


class Bench:
    def __init__(self):
        self.header = Path(env("SIGNOFF_HEADER"))
        self.netlist = Path(env("SIGNOFF_NETLIST"))
        self.folder = Path(env("SIGNOFF_DIR"))
        self.ratio = int(float(os.environ.get("SIGNOFF_RATIO", "32")))
        if self.ratio not in (31, 32):
            sys.exit(f"loop.py: ratio {self.ratio} is neither 31 nor 32")
        self.f_target = self.ratio * F_REF
        self.vdd = float(env("SIGNOFF_VDD"))
        self.vcc = float(env("SIGNOFF_VCC"))
        text = DECK.read_text()
        if not re.search(r"(?m)^\.include \.\./spice/ebsc_analog\.spice$", text):
            sys.exit("loop.py: benches/loop.sp no longer includes ../spice/ebsc_analog.spice")
        self.nodesets = {}
        self.decks = {"loop": text.replace(".include ../spice/ebsc_analog.spice", f'.include "{TOP}"'),
                      "tank": TANK.read_text()}

    def run(self, name, tstop, vectors, deck="loop", **params):
        """One ngspice run of a deck from the operating point, with the preset initial conditions and the
        power-up state as starting guesses; returns (t, {vector: v}) read back from its wrdata file."""
        tmax = 1.0 / (self.f_target * STEPS_PER_CYCLE)
        data = self.folder / f"{name}.txt"
        control = [f"save {' '.join(vectors)}", f"tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}",
                   f"wrdata {data} {' '.join(vectors)}"]
        self.ngspice(name, deck, params, control, self.nodesets.get(deck, []))
        if not data.exists():
            sys.exit(f"loop.py: ngspice run {name} wrote no {data.name}")
        t, columns = measure.read_table(data, len(vectors))
        return t, dict(zip(vectors, columns))

    def ngspice(self, name, deck, params, control, extra=(), method="trap"):
        lines = [f"ebsampleclock closed-loop bench, run {name}",
                 f'.include "{self.header}"', f'.include "{self.netlist}"',
                 self.decks[deck].split("\n", 1)[1], *extra]
        lines += [f".param {key}={value}" for key, value in params.items()]
        # noopiter: straight to gmin stepping from the power-up state, which converges where a plain
        # Newton start does not (docs/notes/loop_operating_point.md).
        lines += [f".options method={method} noopiter", ".control", "set num_threads=1", "set wr_vecnames", *control,
                  "quit", ".endc", ".end"]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", str(path)], stdout=out, stderr=subprocess.STDOUT, cwd=self.folder)
        text = log.read_text(errors="replace")
        bad = [line for line in text.split("\n") if re.search(r"(?i)^\s*error|timestep too small|aborted|singular matrix", line)]
        if done.returncode != 0 or bad:
            sys.exit(f"loop.py: ngspice run {name} failed (exit {done.returncode}): {bad[:3]}; see {log}")

    def power_up(self, deck, **params):
        """The circuit's DC state, found the way the chip finds it: a transient from zero with the supplies
        ramping up in 2 ns (pu = 1), the VCO disabled and no reference, run until the bias has started (POWERUP_S),
        integrated with gear (trap's ringing stalls its time step when the bias core switches on). Its last
        node voltages become the starting guesses (.nodeset) of every later operating point of this deck,
        whose many bistable parts (latches, level shifters, the self-biased bias core) otherwise leave
        ngspice's operating point without a solution (docs/notes/loop_operating_point.md)."""
        raw = self.folder / f"powerup_{deck}.raw"
        control = ["set filetype=ascii", "save all", f"tran 100p {POWERUP_S:.4g} {POWERUP_S - 1e-9:.4g} 100p uic",
                   f"write {raw}"]
        self.ngspice(f"powerup_{deck}", deck, params, control, method="gear")
        names, values = read_last_point(raw)
        nodes = [(n, v) for n, v in zip(names, values) if n.startswith("v(") and "#" not in n]
        if len(nodes) < 10:
            raise measure.MeasureError(f"{raw.name}: only {len(nodes)} node voltages")
        self.nodesets[deck] = [f".nodeset {n}={v:.6g}" for n, v in nodes]

    # ---- holdover runs: band and control voltage

    def holdover_frequency(self, band, vinit, tstop=8e-9):
        t, v = self.run(f"tank_b{band}_v{vinit:.4f}", tstop, ["v(lp)", "v(ln)"], deck="tank", band=band, vtune=vinit)
        return measure.frequency(t, v["v(lp)"] - v["v(ln)"], tstop * 0.5, tstop)

    def preset(self):
        """The band nearest the target at mid control, then the control voltage by the local slope."""
        lo, hi, seen = 0, 31, {}
        while lo <= hi:                      # code 0 is the highest band
            mid = (lo + hi) // 2
            seen[mid] = self.holdover_frequency(mid, 0.6)
            if seen[mid] > self.f_target:
                lo = mid + 1
            else:
                hi = mid - 1
        band = min(seen, key=lambda code: abs(seen[code] - self.f_target))
        f_lo, f_hi = self.holdover_frequency(band, 0.45), self.holdover_frequency(band, 0.75)
        kvco = (f_hi - f_lo) / 0.30
        if kvco <= 0:
            sys.exit(f"loop.py: the VCO's frequency does not rise with vctrl in band {band} ({f_lo:.6g} -> {f_hi:.6g} Hz)")
        vinit = 0.45 + (self.f_target - f_lo) / kvco
        if not 0.2 <= vinit <= 1.0:
            sys.exit(f"loop.py: band {band} needs vctrl = {vinit:.3f} V, outside the control range 0.2 to 1.0 V")
        return band, vinit, kvco

    # ---- the timing run and the reference's delay

    def timing(self, band, vinit):
        """Holdover from the preset with the reference starting at t = 0: edges of the tank, the sampling
        pulse's middles, ref4 and div, and the holdover frequency."""
        tstop = 30e-9
        vectors = ["v(xana.lp)", "v(xana.ln)", "v(xana.samp)", "v(ref4)", "v(div)"]
        t, v = self.run(f"timing_v{vinit:.5f}", tstop, vectors, ratio=self.ratio, band=band, vinit=vinit, tref=0,
                        otaon=0, cpon=0)
        half = self.vdd / 2
        tank = v["v(xana.lp)"] - v["v(xana.ln)"]
        edges = {"vco": measure.crossings(t, tank, 0.0, "rise"), "middles": self.middles(t, v["v(xana.samp)"]),
                 "ref4": measure.crossings(t, v["v(ref4)"], half, "rise"), "div": measure.crossings(t, v["v(div)"], half, "rise"),
                 "f_hold": measure.frequency(t, tank, 12e-9, tstop)}
        if len(edges["div"]) < 1 or len(edges["ref4"]) < 1 or len(edges["middles"]) < 3:
            raise measure.MeasureError("the timing run shows too few div, ref4 or sampling edges")
        return edges

    def middles(self, t, samp):
        """Middles of the sampling pulses (midpoints of their VDD/2 crossings): the reference sampling instants."""
        half = self.vdd / 2
        rise, fall = measure.crossings(t, samp, half, "rise"), measure.crossings(t, samp, half, "fall")
        if not len(rise):
            raise measure.MeasureError("the sampling pulse never rises")
        fall = fall[fall > rise[0]]
        n = min(len(rise), len(fall))
        return (rise[:n] + fall[:n]) / 2

    def reference_delay(self, edges):
        """The reference's delay: a ref4 edge on a div edge (the middle of the helper's dead zone), the first
        reference edge after 10 ns (the tank and the dividers have started), and the first sampling instant
        placed so that the VCO edge comes START_PS after it."""
        period = 1.0 / self.f_target
        delay = (edges["div"][-1] - edges["ref4"][0]) % 16e-9
        while delay < 10e-9:
            delay += 16e-9
        instant = edges["middles"][0] + delay
        if instant > edges["vco"][-1] - period:
            raise measure.MeasureError("the first sampling instant falls after the timing run")
        offset = measure.edge_offsets(edges["vco"], np.array([instant]), period)[0]
        return delay + offset - START_PS * 1e-12

    # ---- the closed-loop run

    def closed_loop(self, band, vinit, delay, first_ref4):
        vectors = ["v(xana.lp)", "v(xana.ln)", "v(xana.samp)", "v(clk_p)", "v(clk_n)", "v(xana.vctrl)",
                   "v(dz)", "i(vcc)", "i(vdd)"]
        return self.run("loop", TSTOP, vectors, ratio=self.ratio, band=band, vinit=vinit, tref=delay, otaon=1, cpon=1,
                        tota=delay + 1e-9, tcp=first_ref4 + delay + 2e-9)

    def figures(self, t, v, delay):
        period_ref = 1.0 / F_REF
        period = 1.0 / self.f_target
        middles = self.middles(t, v["v(xana.samp)"])
        vco_edges = measure.crossings(t, v["v(xana.lp)"] - v["v(xana.ln)"], 0.0, "rise")
        phases = measure.edge_offsets(vco_edges, middles[middles < vco_edges[-1] - period], period)
        start_error = abs(phases[0] - phases[-1]) * 1e12
        t_end = t[-1]
        t0 = t_end - 16 * period_ref
        out = v["v(clk_p)"] - v["v(clk_n)"]
        f_out = measure.frequency(t, out, t0, t_end)
        freq_error = measure.freq_error_ppm(f_out, self.f_target)
        power = measure.average_power_mw(t, [v["i(vcc)"], v["i(vdd)"]], [self.vcc, self.vdd], t0, t_end)
        spur = measure.sideband_dbc(t, out, self.f_target, F_REF, t0, t_end)
        settled = t > t0
        return {
            "start_error_ps": start_error,
            "freq_error_ppm": freq_error,
            "power_mw": power,
            "ref_spur_dbc": spur,
            "f_out_ghz": f_out / 1e9,
            "start_phase_ps": phases[0] * 1e12,
            "end_phase_ps": phases[-1] * 1e12,
            "phase_drift_last16_ps": (phases[-1] - phases[-17]) * 1e12 if len(phases) > 17 else float("nan"),
            "vctrl_end_v": float(np.mean(v["v(xana.vctrl)"][settled])),
            "dz_end_v": float(np.mean(v["v(dz)"][settled])),
            "ref_delay_ns": delay * 1e9,
        }


def main():
    bench = Bench()
    try:
        bench.power_up("tank", band=16, vtune=0.6, vcoon=0, pu=1)
        band, vinit, kvco = bench.preset()
        bench.power_up("loop", ratio=bench.ratio, band=band, vinit=vinit, tref=1, otaon=0, cpon=0, vcoon=0, pu=1)
        edges = bench.timing(band, vinit)
        for _ in range(2):                   # up to two corrections of the preset by the measured slope
            error = edges["f_hold"] / bench.f_target - 1
            if abs(error) < 30e-6:
                break
            vinit -= error * bench.f_target / kvco
            edges = bench.timing(band, vinit)
        preset_error = (edges["f_hold"] / bench.f_target - 1) * 1e6
        delay = bench.reference_delay(edges)
        t, v = bench.closed_loop(band, vinit, delay, edges["ref4"][0])
        values = bench.figures(t, v, delay)
    except measure.MeasureError as error:
        sys.exit(f"loop.py: {error}")
    print(f"ratio = {bench.ratio}")
    print(f"band = {band}")
    print(f"vinit_v = {vinit:.5f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"preset_error_ppm = {preset_error:.2f}")
    print(f"tstop_ns = {TSTOP * 1e9:.1f}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
