#!/usr/bin/env python3
"""Reads the reports of one run of the stock OpenROAD flow on ebsc_ctrl (flow/run.sh) and prints its figures.

Usage: flow_report.py WORK_HOME [--minutes N]

From WORK_HOME (the flow's WORK_HOME, build/flow) it reads, for platform ihp-sg13g2, design ebsc_ctrl, variant base:
  logs/.../5_2_route.json     the detailed router's metrics: violations left after routing
                              (detailedroute__route__drc_errors) and the antenna check after it
                              (detailedroute__antenna__violating__nets and __pins; the last entry of each key)
  reports/.../5_route_drc.rpt the router's violation list, whose entries must number as the metric says
  reports/.../6_corners.rpt   the worst setup and hold paths at each corner (flow/corner_report.tcl, in the
                              flow's final report step on the extracted parasitics), one section per corner and check
  results/.../6_1_fill.sdc    the constraints that the final report step timed with: set_timing_derate
  logs/.../6_report.json      the final cell count and area
and prints "NAME = VALUE" lines: route_violations, antenna_violations, setup_slack_ns and hold_slack_ns (each the
worst over the slow and fast corners), derate_pct (the smallest of the early and late derates on cell and net
delays), then the per-corner slacks, antenna_pins, cells, area_um2, die_area_um2 and run_minutes.
A missing file, key or section, or a garbled one, is an error (exit 2), never a zero.
"""
import argparse
import json
import re
import sys
from pathlib import Path

PLATFORM, DESIGN, VARIANT = "ihp-sg13g2", "ebsc_ctrl", "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class ReportError(Exception):
    pass


# ---------------------------------------------------------------------------------------------- corner report
SECTION_RE = re.compile(r"^== corner (\S+) (\S+)\s*$")
SLACK_RE = re.compile(r"^\s*(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER_RE = re.compile(r"^Corner:\s*(\S+)\s*$")


def parse_corner_report(text):
    """{(corner, check): worst slack in ns} from 6_corners.rpt: the least of the section's slack lines.

    Each section must hold at least one path, every path's "Corner:" line must name the section's corner, and
    a slack's sign must agree with its MET or VIOLATED."""
    sections = {}
    current = None
    for n, line in enumerate(text.splitlines(), 1):
        m = SECTION_RE.match(line)
        if m:
            corner, check = m.groups()
            if check not in CHECKS:
                raise ReportError(f"line {n}: unknown check '{check}' in a section header")
            if (corner, check) in sections:
                raise ReportError(f"line {n}: section {corner} {check} appears twice")
            current = (corner, check)
            sections[current] = []
            continue
        if current is None:
            continue
        if "No paths found" in line:
            raise ReportError(f"line {n}: section {current[0]} {current[1]} has no path")
        m = CORNER_RE.match(line)
        if m and m.group(1) != current[0]:
            raise ReportError(f"line {n}: a path of corner {m.group(1)} in section {current[0]} {current[1]}")
        m = SLACK_RE.match(line)
        if m:
            value, verdict = float(m.group(1)), m.group(2)
            if (verdict == "MET") != (value >= 0.0):
                raise ReportError(f"line {n}: slack {value} marked {verdict}")
            sections[current].append(value)
    worst = {}
    for key, values in sections.items():
        if not values:
            raise ReportError(f"section {key[0]} {key[1]} has no slack line")
        worst[key] = min(values)
    return worst


def worst_slack(sections, check, corners=CORNERS):
    """Worst slack of one check over the corners; every corner must have its section."""
    missing = [c for c in corners if (c, check) not in sections]
    if missing:
        raise ReportError(f"no {check} section for corner(s) {', '.join(missing)}")
    return min(sections[(c, check)] for c in corners)


# ---------------------------------------------------------------------------------------------- route metrics
def _last_pairs(pairs):
    """json object hook: the metrics files repeat keys; the last entry of each is the latest."""
    out = {}
    for k, v in pairs:
        out[k] = v
    return out


def load_metrics(text, what):
    try:
        data = json.loads(text, object_pairs_hook=_last_pairs)
    except json.JSONDecodeError as e:
        raise ReportError(f"{what}: not JSON ({e})") from None
    if not isinstance(data, dict):
        raise ReportError(f"{what}: not a JSON object")
    return data


def metric(metrics, key, what, count=True):
    """One value of a metrics file: with count, a whole number of 0 or more; else a number above 0."""
    if key not in metrics:
        raise ReportError(f"{what}: no '{key}'")
    value = metrics[key]
    if count:
        ok, kind = isinstance(value, int) and value >= 0, "a count"
    else:
        ok, kind = isinstance(value, (int, float)) and value > 0, "a positive number"
    if isinstance(value, bool) or not ok:
        raise ReportError(f"{what}: '{key}' is {value!r}, not {kind}")
    return value


def parse_route_metrics(text):
    """(drc_errors, antenna_nets, antenna_pins) from 5_2_route.json."""
    m = load_metrics(text, "5_2_route.json")
    return tuple(metric(m, f"detailedroute__{key}", "5_2_route.json")
                 for key in ("route__drc_errors", "antenna__violating__nets", "antenna__violating__pins"))


def count_drc_entries(text):
    """Entries in the detailed router's violation report (one 'violation type:' line each)."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


# ---------------------------------------------------------------------------------------------- derates
def parse_derate(sdc_text):
    """Smallest derate in % over early and late, cell and net delays, from global set_timing_derate lines.

    A line with no -cell_delay, -net_delay or -cell_check applies to cell and net delays. Lines limited to
    -clock, -data, -rise or -fall paths or to objects do not count as global. Each of the four must be set."""
    joined = re.sub(r"\\\n", " ", sdc_text)
    found = {}
    for n, line in enumerate(joined.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {w for w in words[1:] if w.startswith("-")}
        values = [w for w in words[1:] if not w.startswith("-")]
        known = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-clock", "-data", "-rise", "-fall"}
        if flags - known:
            raise ReportError(f"set_timing_derate line {n}: unknown option(s) {sorted(flags - known)}")
        if len(flags & {"-early", "-late"}) != 1 or not values:
            raise ReportError(f"set_timing_derate line {n}: needs one of -early, -late and a value")
        try:
            value = float(values[0])
        except ValueError:
            raise ReportError(f"set_timing_derate line {n}: '{values[0]}' is not a number") from None
        if len(values) > 1 or flags & {"-clock", "-data", "-rise", "-fall"}:
            continue                                   # not global
        early = "-early" in flags
        types = flags & {"-cell_delay", "-net_delay", "-cell_check"} or {"-cell_delay", "-net_delay"}
        for t in types & {"-cell_delay", "-net_delay"}:
            found[("early" if early else "late", t)] = (1.0 - value) if early else (value - 1.0)
    need = [(e, t) for e in ("early", "late") for t in ("-cell_delay", "-net_delay")]
    missing = [f"{e} {t[1:]}" for e, t in need if (e, t) not in found]
    if missing:
        raise ReportError(f"no global set_timing_derate for: {', '.join(missing)}")
    return round(100.0 * min(found[k] for k in need), 4)


# ---------------------------------------------------------------------------------------------- whole run
def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip() and not path.name.endswith("_drc.rpt"):
        raise ReportError(f"{path} is empty")
    return text


def figures(work):
    work = Path(work)
    sub = Path(PLATFORM) / DESIGN / VARIANT
    logs, reports, results = work / "logs" / sub, work / "reports" / sub, work / "results" / sub

    drc, ant_nets, ant_pins = parse_route_metrics(read_text(logs / "5_2_route.json"))
    listed = count_drc_entries(read_text(reports / "5_route_drc.rpt"))
    if listed != drc:
        raise ReportError(f"5_route_drc.rpt lists {listed} violations, the router's metric says {drc}")

    sections = parse_corner_report(read_text(reports / "6_corners.rpt"))
    derate = parse_derate(read_text(results / "6_1_fill.sdc"))

    final = load_metrics(read_text(logs / "6_report.json"), "6_report.json")
    cells = metric(final, "finish__design__instance__count__stdcell", "6_report.json")
    area = metric(final, "finish__design__instance__area__stdcell", "6_report.json", count=False)
    die = metric(final, "finish__design__die__area", "6_report.json", count=False)

    out = {"route_violations": drc, "antenna_violations": ant_nets}
    out.update({f"{check}_slack_ns": worst_slack(sections, check) for check in CHECKS})
    out["derate_pct"] = derate
    out.update({f"{check}_slack_{corner}_ns": sections[(corner, check)] for check in CHECKS for corner in CORNERS})
    out.update({"antenna_pins": ant_pins, "cells": cells, "area_um2": area, "die_area_um2": die})
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("work", help="the flow's WORK_HOME (build/flow)")
    ap.add_argument("--minutes", type=float, help="the flow's run time, printed as run_minutes")
    args = ap.parse_args(argv)
    try:
        figs = figures(args.work)
    except ReportError as e:
        print(f"flow_report: {e}", file=sys.stderr)
        return 2
    if args.minutes is not None:
        figs["run_minutes"] = args.minutes
    for name, value in figs.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
