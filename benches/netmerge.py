#!/usr/bin/env python3
"""Parallel MOS fingers of a netlist merged into one instance each, for the benches that simulate the whole
loop or the model's block decks (benches/loop.py, model.py, wire2x.py, standby.py, power.py).

What it does: inside each .subckt, the kit MOS instances (X lines of sg13_lv_nmos, sg13_lv_pmos,
sg13_hv_nmos, sg13_hv_pmos) that share the model, the gate, the bulk, the unordered pair {drain, source}
and every parameter but ad, as, pd, ps and m form a group; each group of two or more becomes one line,
the first instance's name and orientation, m = the sum of the members' m, and ad, as, pd, ps the members'
means weighted by m; a comment line before it names the instances merged into it. A member with drain and
source the other way round is first turned to the group's orientation, its ad/as and pd/ps swapped.
Continuation lines (+) are joined for the reading; every other line passes unchanged, and so does a MOS
instance that has no partner. A MOS line that does not read as `Xname d g s b model key=value ...`, or
whose ad, as, pd, ps or m is not a plain number, raises MergeError: the bench stops.

Why: the drawn pulse generator and detector come to the benches as signoff's Magic extraction of their
layouts, every finger its own instance (the pulsegen 98 MOS in about 46 parallel groups, the cspd 44 in
16); ngspice evaluates each instance of the PSP model at every step, so the closed-loop and model runs
spend their time on copies of the same device.

Why it is exact: the kit's subckts (sg13g2_moslv_mod.lib, sg13g2_moshv_mod.lib) pass w, l, ng and, where
as > 0, as, ad, ps, pd unchanged to the PSP device with mult = m; mult scales every current, charge and
noise density of one device, so N equal fingers are one device with mult N, except for the junctions,
which PSP's JUNCAP2 makes linear in the area and perimeter it is given: a mean over the fingers at mult N
gives the same total area and perimeter, and so the same junction currents and charges. The kit's model
cards set swjunasym = 0 (drain and source junctions alike) and PSP is symmetric in drain and source, so a
finger turned round with its ad/as and pd/ps swapped is the same device. Where as is 0 or absent the kit
computes all four from w and ng, and as > 0 selects the given ones; the two kinds never share a group,
and fingers with computed junctions merge only in the same orientation (the computed drain and source
areas differ for even ng). The merged circuit has the same devices between the same nodes; only the
simulator's sums and its time steps (set by the local error of the fewer equations) differ at rounding
level. Not exact for a Monte Carlo (mismatch) header, where each finger draws its own mismatch: the
sign-off's corners use the kit's plain corner libraries.

Used as a module (merge(text) -> (text, count); merged_copy(source, folder)) or from the command line:
    python3 benches/netmerge.py SOURCE OUTPUT
count (printed by the benches as merged_mos) is the number of instance lines folded into another.
"""

import re
import sys
from pathlib import Path

KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
SUMMED = ("m",)
AS_GIVEN = 1e-50          # the kit's test: as <= 1e-50 computes the junctions from w and ng
MERGED_NAME = "cells_merged.spice"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.I)
# a word of an instance line: key=value (the value may be {...} or '...' with spaces in it), else a plain word
WORD = re.compile(r"([^\s=]+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)|(\S+)")


class MergeError(ValueError):
    """A kit MOS line that cannot be read, or a netlist whose .subckt and .ends do not pair."""


def spice_number(word):
    """The value of a plain SPICE number ('2.72p', '16.68u', '1e-12', '3'); MergeError for anything else."""
    match = NUMBER.fullmatch(word.strip())
    if not match:
        raise MergeError(f"{word!r} is not a plain SPICE number")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def logical_lines(lines):
    """The raw lines grouped as logical lines: [(first, [raw lines])]; a '+' line joins the logical line
    before it (comment and blank lines between them go with it); first is None for a comment or blank line."""
    items = []
    for raw in lines:
        stripped = raw.strip()
        if stripped.startswith("+"):
            for k in range(len(items) - 1, -1, -1):
                if items[k][0] is not None:
                    items[k][1].extend(line for item in items[k + 1:] for line in item[1])
                    items[k][0].append(stripped[1:])
                    items[k][1].append(raw)
                    del items[k + 1:]
                    break
            else:
                raise MergeError(f"continuation line {raw!r} follows no line")
        elif not stripped or stripped.startswith("*"):
            items.append((None, [raw]))
        else:
            items.append(([stripped], [raw]))
    return [(None if first is None else " ".join(first), raws) for first, raws in items]


def is_mos(line):
    """Whether a logical line is a kit MOS instance: an X line that names a kit MOS cell."""
    words = line.split()
    return words[0][0] in "xX" and any(w.lower() in KIT_MOS for w in words[1:])


def parse_mos(line):
    """A kit MOS line as {name, d, g, s, b, model, params: {key: text}, given: {key: number}}."""
    positional, params = [], {}
    for key, value, plain in WORD.findall(line):
        if plain:
            if params:
                raise MergeError(f"word {plain!r} after the parameters: {line!r}")
            positional.append(plain)
        else:
            key = key.lower()
            if key in params:
                raise MergeError(f"parameter {key} given twice: {line!r}")
            params[key] = value
    if len(positional) != 6 or positional[5].lower() not in KIT_MOS:
        raise MergeError(f"not `Xname drain gate source bulk model key=value ...`: {line!r}")
    name, d, g, s, b, model = positional
    given = {}
    for key in (*JUNCTION, *SUMMED):
        if key in params:
            given[key] = spice_number(params[key])
    if given.get("m", 1.0) <= 0:
        raise MergeError(f"m = {params['m']} is not positive: {line!r}")
    return {"name": name, "d": d, "g": g, "s": s, "b": b, "model": model, "params": params, "given": given}


def plain(value):
    """A parameter's value for comparison: a plain number by its value ('8u' = '8e-6'), else its text."""
    try:
        return f"{spice_number(value):.12g}"
    except MergeError:
        return value.lower()


def group_key(dev):
    """(key, reversed): fingers with the same key are one device; reversed says that this one's drain is
    the group's source (only where the junctions are given, so that ad/as and pd/ps can be swapped)."""
    others = tuple(sorted((k, plain(v)) for k, v in dev["params"].items() if k not in (*JUNCTION, *SUMMED)))
    explicit = dev["given"].get("as", 0.0) > AS_GIVEN
    present = tuple(k for k in JUNCTION if k in dev["params"])
    d, s = dev["d"].lower(), dev["s"].lower()
    if explicit:
        pair, reverse = (min(d, s), max(d, s)), d > s
    else:
        pair, reverse = (d, s), False
    return (dev["model"].lower(), dev["g"].lower(), dev["b"].lower(), pair, explicit, present, others), reverse


def merged_line(group):
    """The merged instance line of a group [(dev, turned)], turned: the member's drain is the first's source."""
    first = group[0][0]
    weights = [dev["given"].get("m", 1.0) for dev, _ in group]
    total = sum(weights)
    words = [first["name"], first["d"], first["g"], first["s"], first["b"], first["model"]]
    swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
    means = {}
    for key in JUNCTION:
        values = [dev["given"].get(swap[key] if turned else key, 0.0) for dev, turned in group]
        means[key] = sum(w * v for w, v in zip(weights, values)) / total
    for key, value in first["params"].items():
        if key in JUNCTION:
            value = f"{means[key]:.12g}"
        elif key == "m":
            value = f"{total:.12g}"
        words.append(f"{key}={value}")
    # a junction value that only a turned member gives (its key absent on the first: 0 in the kit's subckt)
    words += [f"{key}={means[key]:.12g}" for key in JUNCTION if key not in first["params"] and means[key]]
    if "m" not in first["params"]:
        words.append(f"m={total:.12g}")
    return " ".join(words)


def merge_body(items):
    """The logical lines of one .subckt body, merged; returns (raw lines, instances folded away)."""
    groups, order = {}, []
    for index, (line, _) in enumerate(items):
        if line is not None and is_mos(line):
            dev = parse_mos(line)
            key, reverse = group_key(dev)
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((index, dev, reverse))
    at, folded, count = {}, set(), 0
    for key in order:
        members = groups[key]
        if len(members) < 2:
            continue
        first_reverse = members[0][2]
        group = [(dev, reverse != first_reverse) for _, dev, reverse in members]
        names = " ".join(dev["name"] for dev, _ in group)
        at[members[0][0]] = (f"* netmerge: {group[0][0]['name']} holds {len(group)} parallel instances: {names}",
                             merged_line(group), [members[k][0] for k in range(len(members))])
        folded.update(index for index, _, _ in members[1:])
        count += len(members) - 1
    out = []
    for index, (line, raws) in enumerate(items):
        if index in at:
            comment, merged, indices = at[index]
            # comment lines that sat between a member's continuation lines stay, before the merged line
            for k in indices:
                out.extend(raw for raw in items[k][1] if not raw.strip() or raw.strip().startswith("*"))
            out.extend([comment, merged])
        elif index not in folded:
            out.extend(raws)
    return out, count


def merge(text):
    """(merged text, number of instance lines folded into another). Lines outside .subckt pass unchanged."""
    items = logical_lines(text.split("\n"))
    stack, out, count = [], [], 0
    for line, raws in items:
        word = line.split()[0].lower() if line else ""
        if word == ".subckt":
            stack.append([(line, raws)])
        elif word == ".ends":
            if not stack:
                raise MergeError(f".ends with no .subckt: {line!r}")
            body = stack.pop()
            lines, n = merge_body(body[1:])
            count += n
            block = [*body[0][1], *lines, *raws]
            if stack:
                stack[-1].append((None, block))       # a nested cell passes as a block into its parent
            else:
                out.extend(block)
        elif stack:
            stack[-1].append((line, raws))
        else:
            out.extend(raws)
    if stack:
        raise MergeError(f".subckt {stack[-1][0][0].split()[1]} has no .ends")
    return "\n".join(out), count


def merged_copy(source, folder, name=MERGED_NAME):
    """Writes the merged copy of the netlist `source` into `folder`; returns (its path, count)."""
    source = Path(source)
    if not source.is_file():
        raise MergeError(f"no netlist {source}")
    text, count = merge(source.read_text())
    path = Path(folder) / name
    path.write_text(f"* generated by benches/netmerge.py from {source}: parallel MOS fingers merged "
                    f"({count} instances folded)\n" + text)
    return path, count


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 benches/netmerge.py SOURCE OUTPUT")
    source, output = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        path, count = merged_copy(source, output.parent, output.name)
    except MergeError as error:
        sys.exit(f"netmerge.py: {error}")
    print(f"merged_mos = {count}")


if __name__ == "__main__":
    main()
