"""Tests of the logic bench's and the reset test's counts (tb/logic_results.py, tb/run_reset.py,
tb/run_logic.py): known answers, and missing or garbled input, which must fail."""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
from logic_results import (ResultError, merge_cocotb, parse_reset_output,  # noqa: E402
                           read_cocotb_results, read_listed_misses, read_records, summarise)

CASES = ["a_case", "b_case", "c_case", "d_case"]


def recs(*rows):
    return "\n".join(json.dumps({"case": c, "passed": p, "reason": "ok" if p else "lock never set",
                                 "figures": {}}) for c, p in rows) + "\n"


def test_counts_known_answer():
    listed = read_listed_misses("# header\nb_case  the model has no such state yet\n\n")
    r = read_records(recs(("a_case", True), ("b_case", False), ("c_case", False), ("d_case", True)))
    unlisted, n, misses, failed, stale = summarise(CASES, r, listed)
    assert (unlisted, n, misses) == (1, 4, 1)
    assert failed == ["b_case", "c_case"] and stale == []


def test_counts_in_either_order_and_stale_listing():
    listed = read_listed_misses("c_case  reason with enough words\na_case  another reason given here\n")
    r = read_records(recs(("d_case", False), ("c_case", True), ("b_case", False), ("a_case", False)))
    unlisted, n, misses, failed, stale = summarise(CASES, r, listed)
    assert (unlisted, n, misses) == (2, 4, 1)
    assert stale == ["c_case"]


def test_case_that_did_not_report_fails():
    r = read_records(recs(("a_case", True), ("b_case", True), ("c_case", True)))
    with pytest.raises(ResultError, match="d_case"):
        summarise(CASES, r, {})


def test_duplicate_and_unknown_cases_fail():
    with pytest.raises(ResultError, match="twice"):
        summarise(CASES, read_records(recs(*[(c, True) for c in CASES], ("a_case", False))), {})
    with pytest.raises(ResultError, match="unknown"):
        summarise(CASES, read_records(recs(*[(c, True) for c in CASES], ("e_case", True))), {})
    with pytest.raises(ResultError, match="no case"):
        summarise(CASES, read_records(recs(*[(c, True) for c in CASES])), {"e_case": "x y z"})


def test_garbled_records_fail():
    with pytest.raises(ResultError, match="not JSON"):
        read_records('{"case": "a_case", "passed": tru\n')
    with pytest.raises(ResultError, match="lacks"):
        read_records('{"case": "a_case", "passed": "yes", "reason": "ok"}\n')
    with pytest.raises(ResultError, match="did not report"):
        summarise(CASES, read_records(""), {})


def test_garbled_listed_misses_fail():
    with pytest.raises(ResultError, match="three words"):
        read_listed_misses("a_case  too short\n")
    with pytest.raises(ResultError, match="twice"):
        read_listed_misses("a_case  one two three\na_case  four five six\n")


def junit(*rows):
    body = ""
    for name, verdict in rows:
        inner = "" if verdict == "pass" else f'<{verdict} message="Task was cancelled, but continued running" />'
        body += f'<testcase classname="test_ctrl" name="{name}">{inner}</testcase>'
    return f'<testsuites><testsuite name="test_ctrl">{body}</testsuite></testsuites>'


def test_cocotb_verdict_known_answer():
    """A case whose record passed but which cocotb failed is a failure; one cocotb passed keeps its record."""
    v = read_cocotb_results(junit(("a_case", "pass"), ("b_case", "failure"), ("c_case", "pass"),
                                  ("d_case", "error")))
    assert v["a_case"] is None and v["c_case"] is None
    assert v["b_case"].startswith("failure: Task was cancelled") and v["d_case"].startswith("error:")
    r = merge_cocotb(read_records(recs(("a_case", True), ("b_case", True), ("c_case", False), ("d_case", True))), v)
    unlisted, n, misses, failed, stale = summarise(CASES, r, {})
    assert (unlisted, n, misses) == (3, 4, 0) and failed == ["b_case", "c_case", "d_case"]
    assert "cocotb failure" in r[1]["reason"] and r[2]["reason"] == "lock never set"


def test_cocotb_verdict_in_either_order_and_skipped():
    v = read_cocotb_results(junit(("d_case", "skipped"), ("a_case", "pass"), ("c_case", "failure"),
                                  ("b_case", "pass")))
    r = merge_cocotb(read_records(recs(("b_case", True), ("a_case", True), ("d_case", True), ("c_case", True))), v)
    assert summarise(CASES, r, {})[3] == ["c_case", "d_case"]


def test_cocotb_results_missing_or_garbled_fail():
    with pytest.raises(ResultError, match="not XML"):
        read_cocotb_results("<testsuites><testcase name=")
    with pytest.raises(ResultError, match="no testcase"):
        read_cocotb_results("<testsuites></testsuites>")
    with pytest.raises(ResultError, match="twice"):
        read_cocotb_results(junit(("a_case", "pass"), ("a_case", "pass")))
    v = read_cocotb_results(junit(("a_case", "pass")))
    with pytest.raises(ResultError, match="no verdict"):
        merge_cocotb(read_records(recs(("a_case", True), ("b_case", True))), v)
    with pytest.raises(ResultError, match="no record"):
        merge_cocotb(read_records(recs()), read_cocotb_results(junit(("a_case", "pass"), ("b_case", "pass"))))


RESET_OK = "checks = 7\nunknown_bits = 3\nchecked_bits = 24\nreset_test done\n"


def test_reset_output_known_answer():
    assert parse_reset_output(RESET_OK) == (3, 24)
    assert parse_reset_output(RESET_OK.replace("= 3", "= 0")) == (0, 24)


@pytest.mark.parametrize("text", [
    RESET_OK.replace("unknown_bits = 3\n", ""),                     # missing figure
    RESET_OK.replace("checked_bits = 24", "checked_bits = 2x4"),    # garbled figure
    RESET_OK + "unknown_bits = 0\n",                                # printed twice
    RESET_OK.replace("reset_test done\n", ""),                      # run cut short
    RESET_OK.replace("checked_bits = 24", "checked_bits = 0"),      # nothing checked
    "",
])
def test_reset_output_garbled_fails(text):
    with pytest.raises(ResultError):
        parse_reset_output(text)


def _run(cmd, **kw):
    return subprocess.run([sys.executable] + cmd, capture_output=True, text=True, cwd=ROOT, **kw)


def test_reset_test_passes_on_the_rtl(tmp_path):
    r = _run([str(ROOT / "tb" / "run_reset.py")], env={"PATH": _path(), "SIGNOFF_DIR": str(tmp_path)})
    assert r.returncode == 0, r.stderr
    assert r.stdout == "unknown_bits = 0\nchecked_bits = 24\n"


def test_reset_test_catches_an_unreset_register(tmp_path):
    """The band register left out of the reset: its 5 bits and the 5 BAND readback bits are unknown."""
    rtl = (ROOT / "rtl" / "ebsc_ctrl.sv").read_text()
    bad, n = re.subn(r"code_q <= 5'd16; (lo_code <= 5'd16;)", r"\1", rtl)
    assert n == 1
    tree = tmp_path / "tree"
    (tree / "rtl").mkdir(parents=True)
    (tree / "rtl" / "ebsc_ctrl.sv").write_text(bad)
    shutil.copytree(ROOT / "tb", tree / "tb", ignore=shutil.ignore_patterns("__pycache__"))
    r = subprocess.run([sys.executable, str(tree / "tb" / "run_reset.py")], capture_output=True, text=True,
                       env={"PATH": _path(), "SIGNOFF_DIR": str(tmp_path / "run")})
    assert r.returncode == 0, r.stderr
    assert r.stdout == "unknown_bits = 10\nchecked_bits = 24\n"


def test_reset_test_fails_without_iverilog_or_on_a_compile_error(tmp_path):
    r = _run([str(ROOT / "tb" / "run_reset.py")], env={"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)})
    assert r.returncode != 0 and "iverilog" in r.stderr and r.stdout == ""
    tree = tmp_path / "tree"
    (tree / "rtl").mkdir(parents=True)
    (tree / "rtl" / "ebsc_ctrl.sv").write_text("module ebsc_ctrl(input logic clk;\nendmodule\n")
    shutil.copytree(ROOT / "tb", tree / "tb", ignore=shutil.ignore_patterns("__pycache__"))
    r = subprocess.run([sys.executable, str(tree / "tb" / "run_reset.py")], capture_output=True, text=True,
                       env={"PATH": _path(), "SIGNOFF_DIR": str(tmp_path / "run")})
    assert r.returncode != 0 and "compile failed" in r.stderr and r.stdout == ""


def test_logic_bench_fails_without_the_model(tmp_path):
    r = _run([str(ROOT / "tb" / "run_logic.py"), "--model-root", str(tmp_path), "--out", str(tmp_path / "o")],
             env={"PATH": _path()})
    assert r.returncode != 0 and "no loop model" in r.stderr and r.stdout == ""


def _path():
    import os
    return os.environ.get("PATH", "")


def test_cases_dealt_into_parts():
    sys.path.insert(0, str(ROOT / "tb"))
    import run_logic
    cases = [f"c{k}" for k in range(5)]
    assert run_logic.deal(cases, 2) == [["c0", "c2", "c4"], ["c1", "c3"]]
    assert run_logic.deal(cases, 1) == [cases]
    assert run_logic.deal(["a"], 2) == [["a"]]                      # no empty part
    assert sorted(sum(run_logic.deal(cases, 3), [])) == cases       # every case once
    assert run_logic.PARTS == 2                                    # the same on every machine
