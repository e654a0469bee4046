"""Write the datasheet's figures table from the sign-off's values of both configurations.

    python3 docs/make_datasheet.py docs/datasheet.md \
        [--values ebsampleclock=build/signoff/ebsampleclock/spec/values.csv] \
        [--values ebsc_sampler=build/signoff/ebsc_sampler/spec/values.csv] \
        [--run TEXT] [--commit HASH] [--date "YYYY-MM-DD HH:MM"] [--root .]

Each configuration NAME is signoff/NAME.toml; its values.csv is what `signoff run` leaves in
build/signoff/NAME/spec/ (the default). The reading is docs/make_results.py's (imported, not copied): the
configuration's [[spec]] rows with their includes, values.csv checked against them, and each row's status
and the run's verdict from report.json in the run folder (BUILD/report.json beside spec/), as the sign-off
gave them: met, missed, pending, error or stretch. Nothing here judges a value against its limit.
The first table gives each row once, at its worst: the value with the least margin and where it was taken
(a row with no bound: the range of its values). The full table follows, one line for each line of
values.csv (every corner, temperature, ratio and sample), with the row's limit, the value, its margin to the
limit, the row's status and its source, from values.csv's netlist column: schematic, or extracted for a
simulated layout; the model's rows say model, the logic's RTL. Rows that the run did not measure follow,
each once, with their status from the report too. A line above each configuration's full table counts its
lines by status. One line above the tables names the run: each configuration's command and verdict (from
its report.json; --run adds a few words on how the runs were made), the commit, the date (the values' time,
or --date) and each values.csv's path from the project's root (a copy outside the tree is named by the
run's own path, build/signoff/NAME/spec/values.csv). The tables replace the lines between
`<!-- results:begin -->` and `<!-- results:end -->`. A missing or garbled input (values.csv, report.json,
the configuration, the datasheet) fails with a non-zero exit, and the datasheet is left as it was.
"""

import argparse
import datetime
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import make_results as mr  # noqa: E402

CONFIGS = ("ebsampleclock", "ebsc_sampler")
# Benches whose figures are not a simulated netlist's: their source is make_results.SOURCE's word.
NOT_NETLIST = {bench for bench in mr.SOURCE if bench not in mr.TRANSISTOR_BENCHES}


class DatasheetError(mr.ResultsError):
    """An input that the datasheet's table cannot be made from."""


def source(figure, netlist):
    """Where a value comes from: the model, the RTL (make_results.SOURCE) or, for a simulated netlist, the
    values.csv netlist column: schematic, else extracted (a layout or a configured netlist)."""
    bench = figure.split(".", 1)[0]
    if bench in NOT_NETLIST:
        return mr.SOURCE[bench]
    if netlist is None:
        return "not run"
    if netlist not in mr.NETLISTS:
        raise DatasheetError(f"figure {figure}: netlist {netlist!r} is none of {', '.join(mr.NETLISTS)}")
    return "schematic" if netlist == "schematic" else "extracted"


def values_path_text(path, root, name):
    """The values' path from the project's root; a copy outside the tree is named by the run's own path."""
    try:
        return mr.relative(path, root)
    except mr.ResultsError:
        own = Path("build/signoff") / name / "spec" / "values.csv"
        if Path(path).resolve().parts[-3:] == (name, "spec", "values.csv"):
            return f"{own} (copied from the run's tree)"
        raise DatasheetError(f"{path}: neither under the project's root nor a copy of {own}") from None


STATES = ("met", "missed", "pending", "error", "stretch")


def config_run(name, values_path, root):
    """One configuration's run: its [[spec]] rows, the lines of values.csv, and the verdict and each row's
    status from the report.json of the same run folder (make_results.read_report)."""
    rows = mr.spec_rows(Path("signoff") / f"{name}.toml", root)
    values = mr.read_values(values_path, rows)
    verdict, states = mr.read_report(values_path, rows, name)
    return rows, values, verdict, states


def config_table(rows, values, states):
    """The table of one configuration: its lines and a count of the lines of each status."""
    lines = ["| row | what | corner/conditions | limit | value | unit | margin | status | source |",
             "|---|---|---|---|---|---|---|---|---|"]
    counts = {}
    for line in values:
        row = line["row"]
        entry = rows[row]
        room = mr.margin(entry, line["value"])
        counts[states[row]] = counts.get(states[row], 0) + 1
        lines.append(f"| {row} | {entry.get('about', entry['figure'])} | {line['where']} | {mr.limit_text(entry)} | "
                     f"{line['value']:.6g} | {line['unit']} | {'' if room is None else f'{room:.3g}'} | {states[row]} | "
                     f"{source(line['figure'], line['netlist'])} |")
    measured = {line["row"] for line in values}
    for row, entry in rows.items():
        if row in measured:
            continue
        counts[states[row]] = counts.get(states[row], 0) + 1
        lines.append(f"| {row} | {entry.get('about', entry['figure'])} | | {mr.limit_text(entry)} | not measured | "
                     f"{entry.get('unit', '')} | | {states[row]} | {source(entry['figure'], None)} |")
    return lines, counts


def summary(rows, values, states):
    """One line per row of the configuration: the value nearest its limit (the least margin) and where, or
    the range of a row with no bound; rows with no value say so. The status is the row's, from the report."""
    lines = ["| row | what | limit | worst value (least margin) | where | unit | status | source |",
             "|---|---|---|---|---|---|---|---|"]
    for row, entry in rows.items():
        mine = [line for line in values if line["row"] == row]
        if not mine:
            lines.append(f"| {row} | {entry.get('about', entry['figure'])} | {mr.limit_text(entry)} | not measured | - | "
                         f"{entry.get('unit', '')} | {states[row]} | {source(entry['figure'], None)} |")
            continue
        if mr.margin(entry, mine[0]["value"]) is None:
            low, high = min(mine, key=lambda line: line["value"]), max(mine, key=lambda line: line["value"])
            shown = f"{low['value']:.4g}" if len(mine) == 1 else f"{low['value']:.4g} to {high['value']:.4g}"
            where = low["where"] if len(mine) == 1 else f"{low['where']} to {high['where']}"
            worst = low
        else:
            worst = min(mine, key=lambda line: mr.margin(entry, line["value"]))
            shown, where = f"{worst['value']:.4g}", worst["where"]
        lines.append(f"| {row} | {entry.get('about', entry['figure'])} | {mr.limit_text(entry)} | {shown} | {where} | "
                     f"{worst['unit']} | {states[row]} | {source(worst['figure'], worst['netlist'])} |")
    return lines


def stamp_of(paths, date):
    """The run's date: --date as given (checked), else the latest of the values files' times, in UTC."""
    if date is not None:
        try:
            return datetime.datetime.strptime(date, "%Y-%m-%d %H:%M").strftime("%Y-%m-%d %H:%M")
        except ValueError:
            raise DatasheetError(f"date {date!r} is not YYYY-MM-DD HH:MM") from None
    latest = max(Path(path).stat().st_mtime for path in paths)
    return f"{datetime.datetime.fromtimestamp(latest, datetime.timezone.utc):%Y-%m-%d %H:%M}"


def block(values, root, commit, run=None, date=None):
    """The generated lines: the run's line, then each configuration's tables."""
    for name, path in values.items():
        if name not in CONFIGS:
            raise DatasheetError(f"configuration {name!r} is none of {', '.join(CONFIGS)}")
        if not Path(path).is_file():
            raise DatasheetError(f"{path}: no such file")
    missing = [name for name in CONFIGS if name not in values]
    if missing:
        raise DatasheetError(f"no values for {', '.join(missing)}")
    runs = {name: config_run(name, values[name], root) for name in CONFIGS}
    commands = "; ".join(f"signoff run {name}, verdict SIGNOFF {runs[name][2]}" for name in CONFIGS)
    if run:
        commands += f" ({run})"
    where = " and ".join(values_path_text(values[name], root, name) for name in CONFIGS)
    lines = [f"Generated by docs/make_datasheet.py from the sign-off's values of both configurations. "
             f"Run: {commands}; commit {commit}, {stamp_of(values.values(), date)} UTC; values from {where}; "
             "each row's status from the report.json of the same run. "
             "Margin: distance inside the limit, in the row's unit (negative: outside). Source: schematic or "
             "extracted (values.csv's netlist column: the netlist simulated), model (the sampled loop model, "
             "its parameters from block runs at the same corner on the main configuration's cells: the drawn "
             "pulse generator and detector extracted, every other block its schematic), RTL.", ""]
    lines += ["### Each row at its worst corner", ""]
    for name in CONFIGS:
        rows, found, _, states = runs[name]
        lines += [f"**{name}** (signoff/{name}.toml):", "", *summary(rows, found, states), ""]
    lines += ["### Every value: each corner, temperature, ratio and sample", ""]
    for name in CONFIGS:
        rows, found, _, states = runs[name]
        table, counts = config_table(rows, found, states)
        told = ", ".join(f"{counts[state]} {state}" for state in STATES if state in counts)
        lines += [f"**{name}** (signoff/{name}.toml): {told}.", "", *table, ""]
    return lines[:-1]


def parse_values(pairs, root):
    values = {name: root / "build" / "signoff" / name / "spec" / "values.csv" for name in CONFIGS}
    for pair in pairs or []:
        name, sep, path = pair.partition("=")
        if not sep or not name or not path:
            raise DatasheetError(f"--values {pair!r} is not NAME=PATH")
        values[name] = Path(path)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("datasheet", help="the datasheet to update (docs/datasheet.md)")
    parser.add_argument("--values", action="append", metavar="NAME=PATH", help="values.csv of configuration NAME")
    parser.add_argument("--root", default=".", help="project root, for the configurations")
    parser.add_argument("--commit", help="the commit that the run was made from (default: the root's HEAD)")
    parser.add_argument("--date", help="the run's date, YYYY-MM-DD HH:MM UTC (default: the values' time)")
    parser.add_argument("--run", help="a few words on how the runs were made, added after their commands")
    args = parser.parse_args(argv)
    try:
        root = Path(args.root)
        values = parse_values(args.values, root)
        commit = args.commit or mr.commit_of(root)
        if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
            raise DatasheetError(f"commit {commit!r} is not a hash")
        lines = block(values, root, commit, args.run, args.date)
        sheet = Path(args.datasheet)
        if not sheet.is_file():
            raise DatasheetError(f"{sheet}: no such file")
        text = mr.replace_block(sheet.read_text(), lines, sheet)
        sheet.write_text(text)
    except mr.ResultsError as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    print(f"make_datasheet: wrote {sum(1 for line in lines if line.startswith('| ') and not line.startswith('| row'))} "
          f"table lines into {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
