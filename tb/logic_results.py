"""Counts of the logic bench and the reset test, from the records that their simulations wrote.

Logic bench: one JSON line per case ({"case", "passed", "reason", "figures"}) against the list of cases
that the bench defines, and tb/listed_misses.txt (lines "case_name  reason of three words or more";
"#" starts a comment). Every expected case must report exactly once: a case that did not report, a
duplicate, an unknown case or a garbled line is an error (the bench did not run), never a pass.

Cocotb's own verdict (its results.xml, JUnit form) counts too: a case that cocotb failed, errored or skipped
is a failure whatever its record says, and a case that cocotb did not run, or ran twice, is an error
(merge_cocotb).

Reset test: the simulation prints "unknown_bits = N", "checked_bits = N" and "reset_test done", each
exactly once.
"""
import json
import re
import xml.etree.ElementTree as ET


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


def read_cocotb_results(text):
    """{case: None if cocotb passed it, else its failure message} from cocotb's results.xml."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise ResultError(f"cocotb's results.xml is not XML: {e}") from None
    out = {}
    for tc in root.iter("testcase"):
        name = tc.get("name")
        if not name:
            raise ResultError("cocotb's results.xml has a testcase with no name")
        if name in out:
            raise ResultError(f"cocotb's results.xml holds {name!r} twice")
        bad = [c for c in tc if c.tag in ("failure", "error", "skipped")]
        if bad:
            msg = (bad[0].get("message") or bad[0].tag).strip().splitlines()
            out[name] = f"{bad[0].tag}: {msg[0] if msg else bad[0].tag}"
        else:
            out[name] = None
    if not out:
        raise ResultError("cocotb's results.xml holds no testcase")
    return out


def merge_cocotb(records, verdicts):
    """The records with cocotb's verdict folded in: a record passes only if cocotb passed its case too.
    Every record's case must be in cocotb's results, and every case there must have a record."""
    out = []
    names = {r["case"] for r in records}
    extra = sorted(set(verdicts) - names)
    if extra:
        raise ResultError("cases in cocotb's results with no record: " + ", ".join(extra))
    for r in records:
        if r["case"] not in verdicts:
            raise ResultError(f"case {r['case']!r} has a record but no verdict in cocotb's results")
        v = verdicts[r["case"]]
        if v is not None and r["passed"]:
            r = dict(r, passed=False, reason=f"cocotb {v}")
        out.append(r)
    return out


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


def build_bench(get_runner, root, out):
    """The cocotb bench's Icarus build (rtl/ebsc_ctrl.sv under tb/tb_top.sv) in out/sim_build, its log in
    out/build.log; the logic bench (tb/run_logic.py) and the model's sequence (tb/run_sequence.py) both run it.
    Returns the runner; a failed build raises what the runner raised."""
    runner = get_runner("icarus")
    runner.build(sources=[root / "rtl" / "ebsc_ctrl.sv", root / "tb" / "tb_top.sv"], hdl_toplevel="tb_top",
                 build_args=["-g2012"], timescale=("1ns", "1fs"), build_dir=out / "sim_build",
                 always=True, log_file=out / "build.log")
    return runner
