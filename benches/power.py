#!/usr/bin/env python3
"""The power bench (a design bench; no row uses it): each block's supply current in the whole analog loop,
locked, as transistors, output into 100 ohm differential.

It is the closed-loop bench (benches/loop.py, its class Bench, run as it runs: Bench.preset_sequence(), the
preset from the tank runs, the holdover correction, the timing run, the reference's delay, failing where the
preset lies further off than the loop settles from; then the closed loop with ota_en and cp_en on) with one change: the deck includes a copy of spice/ebsc_analog.spice, written into $SIGNOFF_DIR, in
which every block's VCC and VDD pins reach the rails through a 0 V source of its own (an ammeter, vcc_<inst>
and vdd_<inst>); nothing else in the circuit changes. The copy is made from the top's own text, so it
follows spice/ebsc_analog.spice. The closed-loop run is POWER_TSTOP long (default 100 ns at 50 steps per
VCO cycle: about 7 minutes at tt on one core) and every current is averaged over its last 16 reference
cycles (64 ns), as loop.power_mw is. The cells simulated are loop.Bench's: cells_merged.spice in $SIGNOFF_DIR,
$SIGNOFF_NETLIST with its parallel MOS fingers merged into one instance each (benches/netmerge.py, which says
why that is exact; power.merged_mos, the instances folded), for the run time that the extracted drawn
blocks' separate fingers cost.

Prints, for each block instance of the top (xbias, xrefbuf, ...) that has the pin: icc_<inst>_ma (from
VCC), idd_<inst>_ma (from VDD), p_<inst>_mw (both, at the corner's supplies); icc_total_ma, idd_total_ma,
power_mw (the sum over the blocks) and rail_power_mw (the same from the two rail sources, i(vcc) and
i(vdd): it must equal power_mw, else the bench fails); for each rail (vcc, vdd) over the same window
<rail>_ipp_ma, the peak-to-peak of its current at the run's step, and <rail>_qdev_pc, the largest excursion
of the charge that it draws beyond its mean current (what a decoupling capacitor must give: it ripples by
that charge over its capacitance; the benches' rails are ideal sources); band, vinit_v, preset_error_ppm (as
loop.py prints it), merged_mos (loop.py's), freq_error_ppm (over the same 16 cycles), dz_end_v and bench_minutes. Step: 1/50 of the VCO
period from start to end (loop.STEPS_PER_CYCLE). Run it with
    signoff sim signoff/ebsampleclock.toml power --corner tt -j 1 --out build/signoff/power
A failed simulation, a missing waveform or a mismatch between the blocks' sum and the rails exits non-zero.
"""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402

TSTOP = float(os.environ.get("POWER_TSTOP_NS", "100")) * 1e-9
RAILS = ("vcc", "vdd")
RAIL_TOLERANCE = 1e-3     # the blocks' sum against the rails, as a share of the rails' power


def ammeter_top(text):
    """spice/ebsc_analog.spice with each instance's VCC and VDD pins on a node of their own, fed from the
    rail by a 0 V source v<rail>_<inst> (one logical line per element, lower case). Returns (text,
    [(instance, rail), ...] in the order of the top)."""
    out, meters, inside = [], [], False
    for line in loop.join_lines(text):
        words = line.split()
        if words[0] == ".subckt" and words[1] == "ebsc_analog":
            inside = True
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            name = words[0]
            for rail in RAILS:
                if rail in words[1:-1]:
                    words = [f"{rail}_{name}" if (k > 0 and w == rail and "=" not in w) else w
                             for k, w in enumerate(words)]
                    out.append(f"vm{rail}_{name} {rail} {rail}_{name} 0")
                    meters.append((name, rail))
            line = " ".join(words)
        out.append(line)
    if not meters:
        raise measure.MeasureError("spice/ebsc_analog.spice: no instance with a VCC or VDD pin in .subckt ebsc_analog")
    return "\n".join(out) + "\n", meters


class PowerBench(loop.Bench):
    """loop.Bench with the ammeter copy of the top in place of spice/ebsc_analog.spice."""

    def __init__(self):
        super().__init__()
        text, self.meters = ammeter_top(loop.TOP.read_text())
        self.top = self.folder / "ebsc_analog_power.spice"
        self.top.write_text("* spice/ebsc_analog.spice with a 0 V source in each block's supply pins "
                            "(written by benches/power.py)\n" + text)
        deck = loop.DECK.read_text()
        self.decks["loop"] = deck.replace(".include ../spice/ebsc_analog.spice", f'.include "{self.top}"')

    def safe_nodes(self, deck):
        if deck not in self.safe:
            self.safe[deck] = loop.builtin_nodes([self.netlist.read_text(), self.top.read_text(),
                                                  self.decks[deck].split("\n", 1)[1]])
        return self.safe[deck]

    def locked_run(self, band, vinit, delay, first_ref4):
        vectors = ["v(clk_p)", "v(clk_n)", "v(dz)", "i(vcc)", "i(vdd)",
                   *[f"i(v.xana.vm{rail}_{name})" for name, rail in self.meters]]
        return self.run("power", TSTOP, vectors, ratio=self.ratio, band=band, vinit=vinit, tref=delay,
                        otaon=1, cpon=1, tota=delay + 1e-9, tcp=first_ref4 + delay + 2e-9)


def block_currents(t, v, meters, supplies, t0, t1):
    """{(instance, rail): mean current in A drawn from the rail} over [t0, t1] (ngspice's current of a
    0 V source flows from its + node, the rail, into the block)."""
    out = {}
    for name, rail in meters:
        power = measure.average_power_mw(t, [-v[f"i(v.xana.vm{rail}_{name})"]], [supplies[rail]], t0, t1)
        out[(name, rail)] = power * 1e-3 / supplies[rail]
    return out


def rail_ripple(t, current, t0, t1):
    """(peak-to-peak in A, largest charge excursion in C) of a rail's current over [t0, t1]: the excursion is
    max - min of the integral of (i - mean i), the charge that a decoupling capacitor on that rail gives
    and takes back when the rail's source supplies only the mean (a capacitor C then ripples by q / C)."""
    t, i = measure.window(t, current, t0, t1)
    if len(t) < 3:
        raise measure.MeasureError(f"the window {t0:g}..{t1:g} s holds {len(t)} points")
    mean = np.trapezoid(i, t) / (t[-1] - t[0])
    q = np.concatenate([[0.0], np.cumsum((i[1:] + i[:-1] - 2 * mean) / 2 * np.diff(t))])
    return float(np.max(i) - np.min(i)), float(np.max(q) - np.min(q))


def main():
    bench = PowerBench()
    try:
        start = bench.preset_sequence()        # the closed-loop bench's start: band, preset, timing, delay
        band, vinit, edges = start["band"], start["vinit"], start["edges"]
        t, v = bench.locked_run(band, vinit, start["delay"], edges["ref4"][0] - edges["tref"])
        t1 = t[-1]
        t0 = t1 - 16 / loop.F_REF
        supplies = {"vcc": bench.vcc, "vdd": bench.vdd}
        currents = block_currents(t, v, bench.meters, supplies, t0, t1)
        rail_power = measure.average_power_mw(t, [v["i(vcc)"], v["i(vdd)"]], [bench.vcc, bench.vdd], t0, t1)
        f_out = measure.frequency(t, v["v(clk_p)"] - v["v(clk_n)"], t0, t1)
    except measure.MeasureError as error:
        sys.exit(f"power.py: {error}")
    power = sum(i * supplies[rail] for (_, rail), i in currents.items()) * 1e3
    if abs(power - rail_power) > RAIL_TOLERANCE * abs(rail_power):
        sys.exit(f"power.py: the blocks draw {power:.4f} mW, the rails deliver {rail_power:.4f} mW")
    print(f"merged_mos = {bench.merged_mos}")
    print(f"band = {band}")
    print(f"vinit_v = {vinit:.5f}")
    print(f"preset_error_ppm = {start['preset_error_ppm']:.2f}")
    for name in dict.fromkeys(name for name, _ in bench.meters):
        block = re.sub(r"^x", "", name)
        for rail, tag in (("vcc", "icc"), ("vdd", "idd")):
            if (name, rail) in currents:
                print(f"{tag}_{block}_ma = {currents[(name, rail)] * 1e3:.6g}")
        print(f"p_{block}_mw = {sum(currents.get((name, r), 0.0) * supplies[r] for r in RAILS) * 1e3:.6g}")
    for rail, tag in (("vcc", "icc"), ("vdd", "idd")):
        print(f"{tag}_total_ma = {sum(i for (_, r), i in currents.items() if r == rail) * 1e3:.6g}")
    for rail in RAILS:
        pp, q = rail_ripple(t, -v[f"i({rail})"], t0, t1)
        print(f"{rail}_ipp_ma = {pp * 1e3:.6g}")
        print(f"{rail}_qdev_pc = {q * 1e12:.6g}")
    print(f"power_mw = {power:.6g}")
    print(f"rail_power_mw = {rail_power:.6g}")
    print(f"freq_error_ppm = {measure.freq_error_ppm(f_out, bench.f_target):.6g}")
    print(f"dz_end_v = {float(np.mean(v['v(dz)'][t > t0])):.6g}")
    print(f"bench_minutes = {(time.time() - bench.started) / 60:.2f}")


if __name__ == "__main__":
    main()
