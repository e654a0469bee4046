#!/usr/bin/env python3
"""The wire2x bench: detector gain and reference spur with the drawn blocks' extracted wire capacitance doubled.

Run by signoff as a command bench (bench wire2x, held at the slow corner by the rows detector_gain_wire2x and
ref_spur_wire2x). $SIGNOFF_NETLIST holds the bench's cells, the drawn ones (pulsegen, cspd) as the netlists
that signoff extracted from their layouts with Magic, capacitance only. In those the wiring is written as
plain capacitor elements (C...); the designed devices are kit cells, instances X... (cap_cmim MIM
capacitors, MOS and HBT devices, rppd resistors). The bench:

1. writes a copy of $SIGNOFF_NETLIST (cells_wire2x.spice in $SIGNOFF_DIR) in which every plain capacitor of
   the drawn cells' .subckt is twice its value, and nothing else changes (double_wires()); then the original
   and the doubled copy each with its parallel MOS fingers merged into one instance (benches/netmerge.py,
   which says why that is exact: cells_merged.spice and cells_wire2x_merged.spice), the same instances on
   both sides (merged_mos, the instances folded; a difference fails), which steps 2 and 3 simulate, since
   the extraction gives each finger its own instance and the run time goes into copies of one device;
2. runs one transient of the detector bench's circuit (benches/cspd.sp, reference and VCO phase 0) on the
   original and on the doubled copy, and reads the sampling pulse at the detector's input, v(samp): its
   peak (samp_peak_1x_v, samp_peak_v) and its width between VDD/2 crossings (samp_width_1x_ps,
   samp_width_ps; sampling_pulse());
3. runs the detector bench itself (benches/cspd.sp, the same deck that bench cspd runs) on the original and
   on the doubled copy, with signoff's header: kpd_1x_mv_per_ps and kpd_mv_per_ps (figure
   wire2x.kpd_mv_per_ps), kpd_move_pct. Where the doubled copy's sampling pulse does not reach VDD/2 the
   detector takes no sample: the bench prints what it measured and exits non-zero without steps 3 (2x) and 4;
4. runs the closed-loop bench (benches/loop.py) with $SIGNOFF_NETLIST pointed at the doubled copy, in
   $SIGNOFF_DIR/loop (which merges it as it merges its own cells), and prints its spur under the loop bench's own names (wire2x_name(), SPUR_NAMES): at the
   slow corner ref_spur_dbc (figure wire2x.ref_spur_dbc) where the loop bench's step is shown converged, else
   ref_spur_reading_dbc, no row's figure; read by the loop bench's one method, the timing of the output's
   crossings (measure.timing_sidebands_dbc); the loop's other figures as loop_* (loop_ref_spur_timing_dbc,
   loop_ref4_spur_timing_dbc, loop_freq_error_ppm, ...).

Also printed: merged_mos, CELL_wire_ff (the extracted wire capacitance of each drawn cell before doubling), CELL_wires
(its number of wire capacitors), bench_minutes. The spur's change is read against bench loop's
ref_spur_dbc at the same corner (docs/notes/loop_lock.md).

Run time: the closed loop dominates, 30 to 45 minutes at slow on one core (as bench loop, at its 50 steps per
VCO cycle), plus two detector runs of 2 to 5 minutes and two pulse runs of seconds. CI runs it once, at slow,
beside bench loop. Where the doubled copy's sampling pulse is lost it stops after 2 minutes.

A missing netlist, a drawn cell that is absent or has no wire capacitor, a capacitor whose value is not a
plain number, or a failed simulation exits non-zero.

`--no-loop` skips step 4: the sign-off runs it so (signoff/ebsampleclock.toml), since the loop's spur is a
reading that no row takes while its convergence in step is not shown; the stretch row ref_spur_wire2x then
has no figure, which signoff notes. `make wire2x-loop` runs the bench whole, for the record (WIRE2X_LOOP=1
runs step 4 in spite of --no-loop).
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import ngrun  # noqa: E402
import netmerge  # noqa: E402
import numpy as np  # noqa: E402

DRAWN = ("pulsegen", "cspd")       # the drawn blocks, extracted by signoff (signoff/ebsampleclock.toml)
CSPD_DECK = HERE / "cspd.sp"
LOOP = HERE / "loop.py"
FACTOR = 2.0
# The detector deck's phase-sweep transients read the held output 0.8 ns after the sample. With the wiring
# doubled the sample comes later (the delay chain's x rises 0.28 ns later at slow), past the 2.8 ns of the
# deck's first point (tfirst), whose sample sets the end of the others (its read time + 25 ps): both of this
# bench's detector runs start with a first point of 3.6 ns (the same time steps up to 2.8 ns: the deck's
# 2 ps maximum step holds).
CSPD_TRAN = "\nlet tfirst = 2.8n\n"
TSWEEP = "3.6n"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)


def spice_number(word):
    """The value of a SPICE number ('1.5f', '2e-15', '3.3pF', '1meg'); MeasureError for anything else
    (an expression, a parameter)."""
    match = NUMBER.fullmatch(word.strip())
    if not match:
        raise measure.MeasureError(f"{word!r} is not a plain SPICE number")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def double_wires(text, cells=DRAWN, factor=FACTOR):
    """The netlist text with every plain capacitor (element C...) inside the .subckt of each named cell
    multiplied by factor; instances (X...: cap_cmim, MOS, HBT, resistors) and every other line, and every
    other cell, left as they are. Returns (text, {cell: (number of wire capacitors, their total in farads
    before the change)}). MeasureError where a cell is not defined, is defined twice, has no plain
    capacitor, holds a nested .subckt or a continued or unreadable capacitor line."""
    lines = text.split("\n")
    found = {}
    inside = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            if inside is not None:
                raise measure.MeasureError(f"line {index + 1}: a .subckt inside .subckt {inside}")
            name = words[1] if len(words) > 1 else ""
            inside = name
            if name in cells:
                if name in found:
                    raise measure.MeasureError(f"line {index + 1}: .subckt {name} is defined twice")
                found[name] = [0, 0.0]
        elif first == ".ends":
            inside = None
        elif inside in cells and first.startswith("c"):
            if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
                raise measure.MeasureError(f"line {index + 1}: capacitor {words[0]} of {inside} is continued on the next line")
            if len(words) < 4 or "=" in words[3]:
                raise measure.MeasureError(f"line {index + 1}: capacitor {words[0]} of {inside} has no value: {line.strip()!r}")
            farads = spice_number(words[3])
            if not farads > 0:
                raise measure.MeasureError(f"line {index + 1}: capacitor {words[0]} of {inside} is {farads:g} F")
            found[inside][0] += 1
            found[inside][1] += farads
            lines[index] = " ".join([*words[:3], f"{farads * factor:.6g}", *words[4:]])
    if inside is not None:
        raise measure.MeasureError(f".subckt {inside} has no .ends")
    if missing := [name for name in cells if name not in found]:
        raise measure.MeasureError(f"the netlist defines no .subckt {', '.join(missing)}")
    if bare := [name for name in cells if found[name][0] == 0]:
        raise measure.MeasureError(f"{', '.join(bare)}: no wire (plain) capacitor, so not an extracted netlist")
    return "\n".join(lines), {name: tuple(found[name]) for name in cells}


def read_doubled(path, cells=DRAWN, factor=FACTOR):
    """double_wires() of a netlist file; MeasureError where the file is missing or empty."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error.strerror}") from None
    if not text.strip():
        raise measure.MeasureError(f"{path}: empty")
    return double_wires(text, cells, factor)


def printed(text, name):
    """The last value printed as 'name = number' in a log; MeasureError where there is none."""
    values = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if not values:
        raise measure.MeasureError(f"no '{name} = ...' printed")
    try:
        return float(values[-1])
    except ValueError:
        raise measure.MeasureError(f"'{name} = {values[-1]}' is not a number") from None


def sampling_pulse(t, v, vdd):
    """(peak in V, width in s between the VDD/2 crossings of the first complete high pulse, or None where v never
    rises through VDD/2 and falls back) of the sampling pulse v(t)."""
    if not vdd > 0:
        raise measure.MeasureError(f"VDD = {vdd}")
    rises = measure.crossings(t, v, vdd / 2, "rise")      # checks t and v: numbers, finite, t increasing
    falls = measure.crossings(t, v, vdd / 2, "fall")
    peak = float(np.max(np.asarray(v, dtype=float)))
    if not len(rises):
        return peak, None
    falls = falls[falls > rises[0]]
    return peak, (float(falls[0] - rises[0]) if len(falls) else None)


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"wire2x.py: ${name} is not set; run it as a signoff command bench")
    return value


def ngspice_run(deck, what):
    """ngspice on a deck (its log beside it, DECK.log); its log text. A non-zero exit, an error line, a step too
    small or an abort exits non-zero, naming the run (what) and its log."""
    log = deck.with_suffix(".log")
    code = ngrun.run(deck, log, deck.parent)
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n") if re.search(r"(?i)^\s*error|timestep too small|aborted", line)]
    if code != 0 or bad:
        sys.exit(f"wire2x.py: {what} failed (exit {code}): {bad[:3]}; see {log}")
    return text


def detector(folder, header, netlist, tag):
    """benches/cspd.sp on the given cells with signoff's header; its kpd_mv_per_ps."""
    body = CSPD_DECK.read_text().split("\n", 1)[1]
    if body.count(CSPD_TRAN) != 1:
        sys.exit(f"wire2x.py: benches/cspd.sp no longer holds its first point's length '{CSPD_TRAN.strip()}' once")
    body = body.replace(CSPD_TRAN, CSPD_TRAN.replace(CSPD_TRAN.split()[-1], TSWEEP))
    deck = folder / f"cspd_{tag}.sp"
    deck.write_text("\n".join([f"wire2x bench: the detector deck on {netlist.name}", f'.include "{header}"',
                               f'.include "{netlist}"', body]))
    text = ngspice_run(deck, f"the detector run {tag}")
    log = deck.with_suffix(".log")
    try:
        return printed(text, "kpd_mv_per_ps")
    except measure.MeasureError as error:
        said = re.findall(r"(?m)^no single zero crossing.*$", text)      # the deck's own words, where it gave them
        sys.exit(f"wire2x.py: the detector run {tag}: {said[0] if said else error}; see {log}")


def pulse_run(folder, header, netlist, tag, vdd):
    """One transient of the detector deck's circuit at phase 0 (3.6 ns, 1 ps step): the sampling pulse at the
    detector, sampling_pulse() of v(samp)."""
    body = CSPD_DECK.read_text().split("\n", 1)[1].split("\n.control", 1)[0]
    data = folder / f"samp_{tag}.txt"
    deck = folder / f"samp_{tag}.sp"
    deck.write_text("\n".join([f"wire2x bench: the sampling pulse on {netlist.name}", f'.include "{header}"',
                               f'.include "{netlist}"', body, ".control", "set num_threads=1", "set wr_vecnames",
                               "tran 1p 3.6n", f"wrdata {data} v(samp)", "quit", ".endc", ".end", ""]))
    ngspice_run(deck, f"the pulse run {tag}")
    try:
        t, (v,) = measure.read_table(data, 1)
        return sampling_pulse(t, v, vdd)
    except measure.MeasureError as error:
        sys.exit(f"wire2x.py: the pulse run {tag}: {error}")


def closed_loop(folder, netlist):
    """benches/loop.py with $SIGNOFF_NETLIST pointed at the doubled cells; its printed figures."""
    where = folder / "loop"
    where.mkdir(exist_ok=True)
    log = where / "loop.out"
    with open(log, "w") as out:
        done = subprocess.run([sys.executable, str(LOOP)], stdout=out, stderr=subprocess.STDOUT,
                              env=dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(where)))
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        sys.exit(f"wire2x.py: the closed loop on the doubled cells failed (exit {done.returncode}); see {log}:\n"
                 + "\n".join(text.strip().split("\n")[-5:]))
    return dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", text))


# The closed loop's spur figures that this bench prints under their own names (benches/loop.py, spur_names():
# ref_spur_dbc where the loop bench's step is shown converged, else ref_spur_reading_dbc); the loop's other
# figures are printed as loop_NAME.
SPUR_NAMES = ("ref_spur_dbc", "ref_spur_reading_dbc", "ref_spur_steps_per_cycle")


def wire2x_name(name):
    """The name under which this bench prints a figure of the closed loop on the doubled cells."""
    return name if name in SPUR_NAMES else f"loop_{name}"


def main():
    started = time.time()
    netlist = Path(env("SIGNOFF_NETLIST"))
    header = Path(env("SIGNOFF_HEADER"))
    folder = Path(env("SIGNOFF_DIR"))
    try:
        text, wires = read_doubled(netlist)
    except measure.MeasureError as error:
        sys.exit(f"wire2x.py: {error}")
    doubled = folder / "cells_wire2x.spice"
    doubled.write_text(f"* written by benches/wire2x.py from {netlist.name}: the drawn cells' wire capacitors x{FACTOR:g}\n" + text)
    for name, (count, farads) in wires.items():
        print(f"{name}_wires = {count}")
        print(f"{name}_wire_ff = {farads * 1e15:.6g}")
    # the detector and pulse runs simulate both sides with their parallel MOS fingers merged alike
    try:
        merged, count = netmerge.merged_copy(netlist, folder)
        merged_2x, count_2x = netmerge.merged_copy(doubled, folder, "cells_wire2x_merged.spice")
    except (netmerge.MergeError, OSError) as error:
        sys.exit(f"wire2x.py: the cells' merged copy: {error}")
    if count != count_2x:
        sys.exit(f"wire2x.py: {count} MOS instances merged in the original cells, {count_2x} in the doubled copy")
    print(f"merged_mos = {count}")
    vdd = float(env("SIGNOFF_VDD"))
    pulses = {tag: pulse_run(folder, header, cells, tag, vdd) for tag, cells in (("1x", merged), ("2x", merged_2x))}
    for tag, name in (("1x", "_1x"), ("2x", "")):
        peak, width = pulses[tag]
        print(f"samp_peak{name}_v = {peak:.4g}")
        if width is not None:
            print(f"samp_width{name}_ps = {width * 1e12:.4g}")
    kpd_1x = detector(folder, header, merged, "1x")
    print(f"kpd_1x_mv_per_ps = {kpd_1x:.6g}")
    if pulses["2x"][1] is None:
        sys.stdout.flush()
        sys.exit(f"wire2x.py: with the wire capacitance doubled the sampling pulse at the detector peaks at "
                 f"{pulses['2x'][0]:.3g} V, under VDD/2 = {vdd / 2:.3g} V (original: {pulses['1x'][0]:.3g} V): the "
                 f"detector takes no sample, so neither its gain nor the closed loop's spur is measured")
    kpd_2x = detector(folder, header, merged_2x, "2x")
    print(f"kpd_mv_per_ps = {kpd_2x:.6g}")
    print(f"kpd_move_pct = {(kpd_2x / kpd_1x - 1) * 100:.4g}")
    if "--no-loop" not in sys.argv[1:] or os.environ.get("WIRE2X_LOOP") == "1":
        for name, value in closed_loop(folder, doubled).items():
            print(f"{wire2x_name(name)} = {value}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
