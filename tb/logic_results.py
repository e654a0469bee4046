"""Counts of the logic bench and the reset test, from the records that their simulations wrote.

Logic bench: one JSON line per case ({"case", "passed", "reason", "figures"}) against the list of cases
that the bench defines, and tb/listed_misses.txt (lines "case_name  reason of three words or more";
"#" starts a comment). Every expected case must report exactly once: a case that did not report, a
duplicate, an unknown case or a garbled line is an error (the bench did not run), never a pass.

Reset test: the simulation prints "unknown_bits = N", "checked_bits = N" and "reset_test done", each
exactly once.
"""
import json
import re


class ResultError(Exception):
    """The records are missing, incomplete or garbled."""


def read_listed_misses(text):
    listed = {}
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or len(parts[1].split()) < 3 or not re.fullmatch(r"[a-z0-9_]+", parts[0]):
            raise ResultError(f"listed misses line {n}: want 'case reason of three words or more': {raw!r}")
        if parts[0] in listed:
            raise ResultError(f"listed misses line {n}: {parts[0]} listed twice")
        listed[parts[0]] = parts[1]
    return listed


def read_records(text):
    recs = []
    for n, raw in enumerate(text.splitlines(), 1):
        if not raw.strip():
            continue
        try:
            r = json.loads(raw)
        except json.JSONDecodeError as e:
            raise ResultError(f"results line {n} is not JSON: {e}") from None
        if (not isinstance(r, dict) or not isinstance(r.get("case"), str)
                or not isinstance(r.get("passed"), bool) or not isinstance(r.get("reason"), str)):
            raise ResultError(f"results line {n} lacks case/passed/reason: {raw!r}")
        recs.append(r)
    return recs


def summarise(cases, records, listed):
    """Return (unlisted_failures, cases, listed_misses, failed names, stale listings)."""
    seen = {}
    for r in records:
        if r["case"] not in cases:
            raise ResultError(f"unknown case {r['case']!r} in the results")
        if r["case"] in seen:
            raise ResultError(f"case {r['case']!r} reported twice")
        seen[r["case"]] = r
    missing = [c for c in cases if c not in seen]
    if missing:
        raise ResultError("cases that did not report: " + ", ".join(missing))
    unknown = [c for c in listed if c not in cases]
    if unknown:
        raise ResultError("listed misses name no case of the bench: " + ", ".join(unknown))
    failed = [c for c in cases if not seen[c]["passed"]]
    unlisted = [c for c in failed if c not in listed]
    misses = [c for c in failed if c in listed]
    stale = [c for c in listed if seen[c]["passed"]]
    return len(unlisted), len(cases), len(misses), failed, stale


def parse_reset_output(text):
    """Return (unknown_bits, checked_bits) from the reset test's output."""
    out = {}
    for key in ("unknown_bits", "checked_bits"):
        hits = re.findall(rf"^{key} = (\d+)\s*$", text, re.M)
        if len(hits) != 1:
            raise ResultError(f"reset test printed {key} {len(hits)} times, want once")
        out[key] = int(hits[0])
    if len(re.findall(r"^reset_test done\s*$", text, re.M)) != 1:
        raise ResultError("reset test did not finish (no 'reset_test done')")
    if out["checked_bits"] == 0:
        raise ResultError("reset test checked no bits")
    return out["unknown_bits"], out["checked_bits"]
