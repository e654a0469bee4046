"""Write the README's results table from a sign-off run's spec/values.csv and report.json.

    python3 docs/make_results.py build/signoff/ebsampleclock/spec/values.csv README.md \
        [--config signoff/ebsampleclock.toml] [--commit HASH]

values.csv is what `signoff run` leaves in BUILD/spec/: a header `row,where,value,unit,netlist`, then one line
for each value a row measured (`where` is the corner and its changed conditions, or a statistic over samples;
`netlist` is schematic, configured or layout). The configuration's [[spec]] rows (with its includes) give each
row's figure and limits. Each row's status is the sign-off's own, read from BUILD/report.json beside spec/
(its spec check holds one item a binding row, named as the row): met where the item passed, pending where it
failed under a row of signoff/pending, missed where it failed, error where it could not run; a stretch row
gates nothing and says stretch. Each line gives the row's limit, the value, its margin to the limit (positive
inside it, in the row's unit), the row's status and the value's source. One line above the table names the
run: its command and verdict, the commit and the date, with the values' path relative to the project's root.
The table replaces the lines between `<!-- results:begin -->` and `<!-- results:end -->`. A missing or garbled
input (values.csv, report.json, the configuration, the README) fails with a non-zero exit, and the README is
left as it was.
"""

import argparse
import csv
import datetime
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results:begin -->"
END = "<!-- results:end -->"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")

# Where each bench's figures come from. The main configuration simulates the drawn pulse generator and
# detector extracted and every other block as its schematic; signoff's values.csv names such a run
# "schematic" (its netlist column says what the rest of the cells were), so the benches that hold the two
# drawn blocks say so here, and the check compares the first word. standby_op, the bench of row standby_power
# (not built yet), is a whole analog top of that configuration, as the loop's is.
DRAWN = "schematic, pulsegen and cspd extracted"
SOURCE = {
    "vco": DRAWN,
    "cspd": DRAWN,
    "outbuf": "schematic",
    "loop": DRAWN,
    "wire2x": DRAWN + ", wire capacitance doubled",
    "standby_op": DRAWN,
    "model": "model",
    "agreement": "model and " + DRAWN,
    "logic": "RTL with model",
    "reset": "RTL",
    "flow": "digital layout",
}
TRANSISTOR_BENCHES = ("vco", "cspd", "outbuf", "loop", "wire2x", "standby_op")


class ResultsError(Exception):
    """An input that the table cannot be made from."""


def spec_rows(config, root):
    """{row name: [[spec]] entry} from the configuration and every file it includes (paths from root)."""
    rows, seen, todo = {}, set(), [Path(config)]
    while todo:
        path = todo.pop(0)
        full = path if path.is_absolute() else root / path
        if full in seen:
            continue
        seen.add(full)
        try:
            data = tomllib.loads(full.read_text())
        except FileNotFoundError:
            raise ResultsError(f"{path}: no such configuration") from None
        except tomllib.TOMLDecodeError as error:
            raise ResultsError(f"{path}: {error}") from None
        include = data.get("include", [])
        todo += [Path(one) for one in ([include] if isinstance(include, str) else include)]
        for entry in data.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise ResultsError(f"{path}: a [[spec]] row without name or figure: {entry}")
            rows[entry["name"]] = entry
    if not rows:
        raise ResultsError(f"{config}: no [[spec]] row")
    return rows


def read_values(path, rows):
    """The lines of values.csv as dicts with value as a float, checked against the configuration's rows."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise ResultsError(f"{path}: first line is {lines[0] if lines else 'missing'}, expected {','.join(HEADER)}")
    found = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise ResultsError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        line = dict(zip(HEADER, fields))
        try:
            value = float(line["value"])
        except ValueError:
            raise ResultsError(f"{path}:{number}: value {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise ResultsError(f"{path}:{number}: value {line['value']!r} is not finite")
        if line["row"] not in rows:
            raise ResultsError(f"{path}:{number}: row {line['row']!r} is not in the configuration")
        if not line["where"]:
            raise ResultsError(f"{path}:{number}: no corner or condition")
        if line["unit"] != rows[line["row"]].get("unit", ""):
            raise ResultsError(f"{path}:{number}: unit {line['unit']!r}, the row says {rows[line['row']].get('unit', '')!r}")
        if line["netlist"] not in NETLISTS:
            raise ResultsError(f"{path}:{number}: netlist {line['netlist']!r} is none of {', '.join(NETLISTS)}")
        found.append(line | {"value": value, "figure": rows[line["row"]]["figure"]})
    if not found:
        raise ResultsError(f"{path}: no values")
    return found


def source(figure, netlist=None):
    """The figure's source by SOURCE, checked against the netlist that the run used (if it ran)."""
    bench = figure.split(".", 1)[0]
    if bench not in SOURCE:
        raise ResultsError(f"figure {figure}: bench {bench} has no entry in SOURCE")
    said = SOURCE[bench]
    if netlist is not None and bench in TRANSISTOR_BENCHES:
        ran = "schematic" if netlist == "schematic" else "extracted"
        if said.split(",")[0] != ran:
            raise ResultsError(f"figure {figure}: SOURCE says {said}, but the run simulated the {ran} netlist")
    return said


VERDICTS = ("PASS", "OPEN", "FAIL")       # a whole run's verdicts; PARTIAL (--only) and ERROR are no table
ITEM_STATUS = {"pass": "met", "fail": "missed", "error": "error"}


def read_report(values_path, rows, config_name):
    """(verdict, {row name: status}) from report.json in the run folder of values.csv (BUILD/spec/values.csv).

    A binding row's status is that of the spec check's item of the row's name (pending where signoff marked
    the item with a pending row's reason); a stretch row's is stretch. A missing report, one of another
    configuration or of a partial run, or one without an item for a binding row, fails."""
    report = Path(values_path).resolve().parent.parent / "report.json"
    if not report.is_file():
        raise ResultsError(f"{report}: no such file (the table comes from a whole `signoff run` only)")
    try:
        data = json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise ResultsError(f"{report}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ResultsError(f"{report}: not a JSON object")
    if data.get("name") != config_name:
        raise ResultsError(f"{report}: a report of {data.get('name')!r}, not of the configuration {config_name!r}")
    verdict = data.get("verdict")
    if verdict not in VERDICTS:
        raise ResultsError(f"{report}: verdict {verdict!r} is none of {', '.join(VERDICTS)}: not a whole sign-off")
    spec = data.get("checks", {}).get("spec") if isinstance(data.get("checks"), dict) else None
    items = spec.get("items") if isinstance(spec, dict) else None
    if not isinstance(items, list):
        raise ResultsError(f"{report}: no spec check with a list of items")
    found = {}
    for item in items:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or item.get("status") not in ITEM_STATUS:
            raise ResultsError(f"{report}: a spec item that is not a name and a status pass, fail or error: {item!r}")
        if item["name"] in found:
            raise ResultsError(f"{report}: two spec items named {item['name']!r}")
        found[item["name"]] = "pending" if item["status"] != "pass" and "pending" in item else ITEM_STATUS[item["status"]]
    states = {}
    for name, entry in rows.items():
        if entry.get("stretch"):
            states[name] = "stretch"
        elif name in found:
            states[name] = found[name]
        else:
            raise ResultsError(f"{report}: the spec check has no item for row {name!r}")
    return verdict, states


def limit_text(entry):
    """The row's limit as words: 'max 7.7', 'min 8.05', '4 to 8', or 'quoted' for a row with no bound."""
    low, high = entry.get("min"), entry.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"max {high:g}"
    if low is not None:
        return f"min {low:g}"
    return "quoted"


def margin(entry, value):
    """Distance of value inside the row's bounds (negative outside), or None for a row with no bound."""
    sides = []
    if entry.get("max") is not None:
        sides.append(entry["max"] - value)
    if entry.get("min") is not None:
        sides.append(value - entry["min"])
    return min(sides) if sides else None


def commit_of(root):
    """The project's commit, from git; a tree that git can't read fails."""
    try:
        done = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=10", "HEAD"], capture_output=True, text=True)
    except OSError as error:
        raise ResultsError(f"git: {error}") from None
    if done.returncode != 0 or not re.fullmatch(r"[0-9a-f]{7,40}", done.stdout.strip()):
        raise ResultsError(f"{root}: no git commit ({done.stderr.strip() or done.stdout.strip()})")
    return done.stdout.strip()


def relative(path, root):
    """path relative to the project's root; a path outside it is named by its part from build/ on."""
    path, root = Path(path).resolve(), Path(root).resolve()
    try:
        return str(path.relative_to(root))
    except ValueError:
        parts = path.parts
        if "build" in parts:
            return str(Path(*parts[parts.index("build"):]))
        raise ResultsError(f"{path}: neither under the project's root {root} nor under a build/ folder") from None


def table(values_path, rows, commit, root=".", config_name="ebsampleclock"):
    values = read_values(values_path, rows)
    verdict, states = read_report(values_path, rows, config_name)
    stamp = datetime.datetime.fromtimestamp(Path(values_path).stat().st_mtime, datetime.timezone.utc)
    where = relative(values_path, root)
    lines = [f"Generated by docs/make_results.py. Run: signoff run {config_name}, verdict SIGNOFF {verdict}, "
             f"commit {commit}, {stamp:%Y-%m-%d %H:%M} UTC; values from {where}; each row's status from the "
             "run's report.json. Margin: distance inside the limit, in the row's unit (negative: outside). Rows "
             "with no value were not measured in that run.",
             "",
             "| row | figure | corner/conditions | limit | value | unit | margin | status | source |",
             "|---|---|---|---|---|---|---|---|---|"]
    for line in values:
        name = line["row"]
        entry = rows[name]
        room = margin(entry, line["value"])
        lines.append(f"| {name} | {entry['figure']} | {line['where']} | {limit_text(entry)} | {line['value']:.6g} | "
                     f"{line['unit']} | {'' if room is None else f'{room:.3g}'} | {states[name]} | "
                     f"{source(line['figure'], line['netlist'])} |")
    measured = {line["row"] for line in values}
    for name, entry in rows.items():
        if name not in measured:
            lines.append(f"| {name} | {entry['figure']} | | {limit_text(entry)} | not measured | "
                         f"{entry.get('unit', '')} | | {states[name]} | {source(entry['figure'])} |")
    return lines


def replace_block(text, block, readme):
    lines = text.splitlines()
    begins = [k for k, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [k for k, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or begins[0] > ends[0]:
        raise ResultsError(f"{readme}: needs one line {BEGIN} and, after it, one line {END}")
    return "\n".join(lines[:begins[0] + 1] + block + lines[ends[0]:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("readme", help="the README to update")
    parser.add_argument("--config", default="signoff/ebsampleclock.toml", help="configuration whose [[spec]] rows name the figures")
    parser.add_argument("--root", default=".", help="project root, for the configuration's include paths")
    parser.add_argument("--commit", help="the commit that the run was made from (default: the root's HEAD)")
    args = parser.parse_args(argv)
    try:
        root = Path(args.root)
        rows = spec_rows(args.config, root)
        commit = args.commit or commit_of(root)
        if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
            raise ResultsError(f"commit {commit!r} is not a hash")
        config_name = Path(args.config).name.removesuffix(".toml")
        block = table(args.values, rows, commit, root, config_name)
        readme = Path(args.readme)
        if not readme.is_file():
            raise ResultsError(f"{readme}: no such file")
        readme.write_text(replace_block(readme.read_text(), block, readme))
    except ResultsError as error:
        print(f"make_results: {error}", file=sys.stderr)
        return 1
    print(f"make_results: wrote {len(block) - 4} table lines into {args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
