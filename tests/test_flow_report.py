"""Tests of the stock flow's report reader (flow/flow_report.py): known answers from excerpts of one flow run
(tests/fixtures/flow_*, taken from the flow's own output; tests/fixtures/README.md names the run), the worst of
two corners in both orders, and missing or garbled reports, which must fail with a non-zero exit."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
from flow_report import (ReportError, count_drc_entries, metric, parse_corner_report,  # noqa: E402
                         parse_derate, parse_route_metrics, worst_slack)

FIXTURES = ROOT / "tests" / "fixtures"
CORNERS_RPT = (FIXTURES / "flow_corners.rpt").read_text()
SDC = (FIXTURES / "flow_fill.sdc").read_text()
ROUTE_JSON = (FIXTURES / "flow_route.json").read_text()
REPORT_JSON = (FIXTURES / "flow_report.json").read_text()


def section(corner, check, *slacks):
    lines = [f"== corner {corner} {check}"]
    for s in slacks:
        lines += ["Startpoint: a (rising edge-triggered flip-flop clocked by div)", f"Corner: {corner}",
                  f"   {s:.4f}   slack ({'MET' if s >= 0 else 'VIOLATED'})", ""]
    return "\n".join(lines) + "\n"


def test_corner_report_known_answer():
    s = parse_corner_report(CORNERS_RPT)
    assert s == {("slow", "setup"): 3.6868, ("slow", "hold"): 0.3224,
                 ("fast", "setup"): 3.8758, ("fast", "hold"): 0.1142}
    assert worst_slack(s, "setup") == 3.6868       # slow is the worse for setup
    assert worst_slack(s, "hold") == 0.1142        # fast is the worse for hold


def test_worst_of_two_corners_in_both_orders():
    a = section("slow", "setup", 2.5, 1.25) + section("fast", "setup", 3.0)
    b = section("fast", "setup", 3.0) + section("slow", "setup", 1.25, 2.5)
    for text in (a, b):
        assert worst_slack(parse_corner_report(text), "setup") == 1.25
    c = section("slow", "hold", 0.4) + section("fast", "hold", -0.2)
    d = section("fast", "hold", -0.2) + section("slow", "hold", 0.4)
    for text in (c, d):
        assert worst_slack(parse_corner_report(text), "hold") == -0.2


def test_missing_corner_or_section_fails():
    with pytest.raises(ReportError, match="fast"):
        worst_slack(parse_corner_report(section("slow", "setup", 1.0)), "setup")
    only_setup = section("slow", "setup", 1.0) + section("fast", "setup", 1.0)
    with pytest.raises(ReportError, match="hold"):
        worst_slack(parse_corner_report(only_setup), "hold")


def test_garbled_corner_report_fails():
    with pytest.raises(ReportError, match="no slack"):
        parse_corner_report("== corner slow setup\nStartpoint: a\n")
    with pytest.raises(ReportError, match="no path"):
        parse_corner_report("== corner slow setup\nNo paths found.\n")
    with pytest.raises(ReportError, match="marked"):
        parse_corner_report("== corner slow hold\n   -0.1000   slack (MET)\n")
    with pytest.raises(ReportError, match="corner fast in section slow"):
        parse_corner_report(section("slow", "setup", 1.0).replace("Corner: slow", "Corner: fast"))
    with pytest.raises(ReportError, match="twice"):
        parse_corner_report(section("slow", "setup", 1.0) * 2)
    cut = CORNERS_RPT[:CORNERS_RPT.index("== corner fast hold")] + "== corner fast hold\n"
    with pytest.raises(ReportError, match="fast hold has no slack"):
        parse_corner_report(cut)


def test_route_metrics_known_answer_and_last_entry():
    assert parse_route_metrics(ROUTE_JSON) == (0, 0, 0)
    later = ROUTE_JSON.replace('"detailedroute__antenna__violating__pins": 0\n}',
                               '"detailedroute__antenna__violating__pins": 3\n}')
    assert later != ROUTE_JSON and parse_route_metrics(later) == (0, 0, 3)


def test_route_metrics_missing_or_garbled_fails():
    with pytest.raises(ReportError, match="drc_errors"):
        parse_route_metrics(re.sub(r'\s*"detailedroute__route__drc_errors": 0,', "", ROUTE_JSON))
    with pytest.raises(ReportError, match="not a count"):
        parse_route_metrics(ROUTE_JSON.replace('"detailedroute__route__drc_errors": 0',
                                               '"detailedroute__route__drc_errors": "none"'))
    with pytest.raises(ReportError, match="not JSON"):
        parse_route_metrics(ROUTE_JSON[: len(ROUTE_JSON) // 2])


def test_metric_count_and_positive_number():
    m = {"n": 3, "zero": 0, "neg": -1, "half": 0.5, "flag": True, "text": "7", "area": 21856.3}
    assert metric(m, "n", "x") == 3 and metric(m, "zero", "x") == 0
    assert metric(m, "area", "x", count=False) == 21856.3 and metric(m, "n", "x", count=False) == 3
    for key in ("neg", "half", "flag", "text"):
        with pytest.raises(ReportError, match=f"'{key}' is .*, not a count"):
            metric(m, key, "x")
    for key in ("zero", "neg", "flag", "text"):
        with pytest.raises(ReportError, match=f"'{key}' is .*, not a positive number"):
            metric(m, key, "x", count=False)
    with pytest.raises(ReportError, match="x: no 'gone'"):
        metric(m, "gone", "x")


def test_drc_list_count():
    entry = "violation type: Metal Spacing\n\tsrcs: net:VDD net:ref4\n\tbbox = (1.06, 203.8) - (1.36, 204.02)\n"
    assert count_drc_entries("") == 0
    assert count_drc_entries(entry * 2) == 2


def test_derate_known_answer():
    assert parse_derate(SDC) == 5.0
    separate = ("set_timing_derate -early 0.95 -cell_delay\nset_timing_derate -late 1.05 -cell_delay\n"
                "set_timing_derate -early 0.97 -net_delay\nset_timing_derate -late 1.10 -net_delay\n")
    assert parse_derate(separate) == 3.0           # the smallest of the four


def test_derate_missing_or_partial_fails():
    with pytest.raises(ReportError, match="late"):
        parse_derate(SDC.replace("set_timing_derate -late 1.0500", ""))
    with pytest.raises(ReportError, match="early net_delay"):
        parse_derate("set_timing_derate -early 0.95 -cell_delay\nset_timing_derate -late 1.05\n")
    with pytest.raises(ReportError, match="no global"):      # clock paths only, or one cell only
        parse_derate("set_timing_derate -early 0.95 -clock\nset_timing_derate -late 1.05 [get_cells u1]\n")
    with pytest.raises(ReportError, match="not a number"):
        parse_derate("set_timing_derate -early x\n")
    # an early derate above 1 is a negative margin, not 5 %
    assert parse_derate("set_timing_derate -early 1.05\nset_timing_derate -late 1.05\n") == -5.0


def make_work(tmp_path, drop=None, drc_list=""):
    sub = Path("ihp-sg13g2/ebsc_ctrl/base")
    files = {f"logs/{sub}/5_2_route.json": ROUTE_JSON, f"reports/{sub}/5_route_drc.rpt": drc_list,
             f"reports/{sub}/6_corners.rpt": CORNERS_RPT, f"results/{sub}/6_1_fill.sdc": SDC,
             f"logs/{sub}/6_report.json": REPORT_JSON}
    for rel, text in files.items():
        if drop and rel.endswith(drop):
            continue
        p = tmp_path / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
    return tmp_path


def run(work):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "flow_report.py"), str(work), "--minutes", "4"],
                          capture_output=True, text=True)


def test_whole_run_prints_figures(tmp_path):
    r = run(make_work(tmp_path))
    assert r.returncode == 0, r.stderr
    figs = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert figs["route_violations"] == "0" and figs["antenna_violations"] == "0"
    assert float(figs["setup_slack_ns"]) == 3.6868 and float(figs["hold_slack_ns"]) == 0.1142
    assert float(figs["derate_pct"]) == 5.0
    assert figs["cells"] == "1479" and float(figs["area_um2"]) == 21856.3
    assert float(figs["die_area_um2"]) == 77084 and float(figs["run_minutes"]) == 4


@pytest.mark.parametrize("drop", ["5_2_route.json", "5_route_drc.rpt", "6_corners.rpt", "6_1_fill.sdc",
                                  "6_report.json"])
def test_whole_run_missing_report_fails(tmp_path, drop):
    r = run(make_work(tmp_path, drop=drop))
    assert r.returncode != 0 and drop in r.stderr and r.stdout == ""


def test_whole_run_drc_list_disagreeing_fails(tmp_path):
    r = run(make_work(tmp_path, drc_list="violation type: Short\n"))
    assert r.returncode != 0 and "lists 1" in r.stderr


@pytest.mark.parametrize("old, new, why", [
    ('"finish__design__instance__area__stdcell": 21856.3', '"finish__design__instance__area__stdcell": 0',
     "not a positive number"),
    ('"finish__design__instance__count__stdcell": 1479,', '', "instance__count__stdcell"),
    ('"finish__design__die__area": 77084', '"finish__design__die__area": "big"', "not a positive number"),
])
def test_whole_run_garbled_final_report_fails(tmp_path, old, new, why):
    work = make_work(tmp_path)
    path = work / "logs/ihp-sg13g2/ebsc_ctrl/base/6_report.json"
    assert old in REPORT_JSON
    path.write_text(REPORT_JSON.replace(old, new))
    r = run(work)
    assert r.returncode != 0 and why in r.stderr and r.stdout == ""


def test_whole_run_empty_corner_report_fails(tmp_path):
    work = make_work(tmp_path)
    (work / "reports/ihp-sg13g2/ebsc_ctrl/base/6_corners.rpt").write_text("")
    r = run(work)
    assert r.returncode != 0 and "empty" in r.stderr
