"""Tests of docs/make_datasheet.py. tests/cases/datasheet_ebsampleclock_values.csv holds made-up numbers in
signoff's values.csv layout, for rows of the main configuration's locked limits; they are no results of the
design. The report.json beside them is written here in signoff's layout (a spec check with one item a
binding row), with made-up statuses that differ on purpose from what the values' margins would say: the
tables copy the sign-off's statuses and judge nothing. The sampler configuration's run is
tests/fixtures/ebsc_sampler_run/, a real run's report.json and values.csv (tests/fixtures/README.md names
the run)."""

import copy
import datetime
import json
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docs"))

import make_datasheet as md  # noqa: E402
import make_results as mr  # noqa: E402

CASES = ROOT / "tests" / "cases"
FIXTURE_RUN = ROOT / "tests" / "fixtures" / "ebsc_sampler_run"
STAMP = datetime.datetime(2025, 1, 2, 3, 4, tzinfo=datetime.timezone.utc).timestamp()
ROWS = {name: mr.spec_rows(Path("signoff") / f"{name}.toml", ROOT) for name in md.CONFIGS}

# Made-up statuses of the main configuration: tuning_low failed (both its values, inside and outside the
# limit, say missed); jitter failed under a pending row (both its values say pending); bandwidth's value lies
# outside its limit and its item passed (met, although signoff/pending under --root lists the row);
# logic_cases could not run (error); of the rows with no value cold_start failed under a pending row and
# power failed; every other binding row passed.
FAILED = {"tuning_low": None, "jitter": "made-up pending row for the test",
          "cold_start": "made-up pending row, not measured", "power": None}
ERRORS = ("logic_cases",)


def make_report(name="ebsampleclock", failed=FAILED, errors=ERRORS, verdict="OPEN"):
    """A report.json in signoff's layout: one spec item a binding row of configuration name, passed unless
    named in failed (with the pending row's reason, or None for a plain fail) or in errors."""
    items = []
    for row, entry in ROWS[name].items():
        if entry.get("stretch"):
            continue
        item = {"name": row, "status": "pass", "text": "made up"}
        if row in failed:
            item["status"] = "fail"
            if failed[row] is not None:
                item["pending"] = failed[row]
        if row in errors:
            item["status"] = "error"
        items.append(item)
    items.append({"name": "corners", "status": "pass", "text": "tt, slow, fast"})
    return {"version": "1.4", "name": name, "verdict": verdict, "not_run": [], "figures": {},
            "checks": {"lock": {"status": "pass", "items": [{"name": "files", "status": "pass", "text": ""}]},
                       "spec": {"status": "open", "items": items, "figures": {}, "notes": []}}}


def real_report(failed=None):
    """The sampler configuration's real report.json, with the items named in failed made to fail (with the
    pending row's reason, or None for a plain fail)."""
    data = json.loads((FIXTURE_RUN / "report.json").read_text())
    for item in data["checks"]["spec"]["items"]:
        if failed and item["name"] in failed:
            item["status"] = "fail"
            if failed[item["name"]] is not None:
                item["pending"] = failed[item["name"]]
            data["verdict"] = "OPEN" if failed[item["name"]] is not None and data["verdict"] != "FAIL" else "FAIL"
    return data


def lay_out(tmp_path, texts=None, reports=None):
    """Both run folders under tmp_path/build/signoff (values.csv in spec/, report.json beside spec/) and a
    datasheet copy. texts: {name: values.csv text}; reports: {name: a dict, a string, or False for none}.
    By default the main configuration gets the made-up values and report, the sampler the real run."""
    paths = {}
    for name in md.CONFIGS:
        spec = tmp_path / "build" / "signoff" / name / "spec"
        spec.mkdir(parents=True)
        paths[name] = spec / "values.csv"
        if texts and name in texts:
            paths[name].write_text(texts[name])
        elif name == "ebsampleclock":
            shutil.copy(CASES / "datasheet_ebsampleclock_values.csv", paths[name])
        else:
            shutil.copy(FIXTURE_RUN / "spec" / "values.csv", paths[name])
        os.utime(paths[name], (STAMP, STAMP))
        report = (reports or {}).get(name)
        if report is None:
            report = make_report() if name == "ebsampleclock" else real_report()
        if report is not False:
            (spec.parent / "report.json").write_text(report if isinstance(report, str) else json.dumps(report))
    sheet = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet_example.md", sheet)
    return paths, sheet


def run(paths, sheet, *more):
    args = [str(sheet), "--root", str(ROOT), "--commit", "0123456789"]
    for name, path in paths.items():
        args += ["--values", f"{name}={path}"]
    return md.main(args + list(more))


def block(sheet):
    lines = sheet.read_text().splitlines()
    return lines[lines.index(mr.BEGIN) + 1:lines.index(mr.END)]


FULL = "### Every value: each corner, temperature, ratio and sample"
WORST = "### Each row at its worst corner"


def parts(sheet):
    """(the worst-corner table's lines, the full table's lines) of the generated block."""
    lines = block(sheet)
    return lines[lines.index(WORST):lines.index(FULL)], lines[lines.index(FULL):]


def config_part(lines, name):
    """The lines of one configuration's table within a part."""
    start = next(k for k, line in enumerate(lines) if line.startswith(f"**{name}**"))
    end = next((k for k, line in enumerate(lines) if k > start and line.startswith("**")), len(lines))
    return lines[start:end]


def test_tables(tmp_path):
    paths, sheet = lay_out(tmp_path)
    assert run(paths, sheet) == 0
    lines = block(sheet)
    assert lines[0].startswith("Generated by docs/make_datasheet.py from the sign-off's values of both configurations. "
                               "Run: signoff run ebsampleclock, verdict SIGNOFF OPEN; signoff run ebsc_sampler, "
                               "verdict SIGNOFF PASS; commit 0123456789, 2025-01-02 03:04 UTC; values from "
                               "build/signoff/ebsampleclock/spec/values.csv and "
                               "build/signoff/ebsc_sampler/spec/values.csv; each row's status from the "
                               "report.json of the same run. Margin:")
    assert str(tmp_path) not in lines[0]
    full = parts(sheet)[1]
    main = config_part(full, "ebsampleclock")
    low = "Lowest frequency reached (lowest band, control at its low end)"
    high = "Highest frequency reached (highest band, control at its high end)"
    # the row's status on every one of its lines, inside or outside the limit; a layout's value is extracted
    assert f"| tuning_low | {low} | tt temp=27 | max 7.7 | 7.6 | GHz | 0.1 | missed | schematic |" in main
    assert f"| tuning_low | {low} | slow temp=105 | max 7.7 | 7.75 | GHz | -0.05 | missed | schematic |" in main
    assert f"| tuning_high | {high} | fast temp=-40 | min 8.05 | 8.2 | GHz | 0.15 | met | extracted |" in main
    # model rows say model whatever the netlist column
    jit = [line for line in main if line.startswith("| jitter |")]
    assert [line.split(" | ")[2:] for line in jit] == [
        ["slow ratio=32", "max 1.5", "1.25", "ps", "0.25", "pending", "model |"],
        ["fast ratio=31", "max 1.5", "1.75", "ps", "-0.25", "pending", "model |"]]
    # outside its limit, its item passed, signoff/pending lists it: the report's met stands
    assert any(line.startswith("| bandwidth |") and "| tt ratio=31 | 4 to 8 | 3.5 | MHz | -0.5 | met | model |" in line
               for line in main)
    assert any(line.startswith("| logic_cases |") and "| tt | min 10 | 12 |  | 2 | error | RTL with model |" in line
               for line in main)
    detector = [line.split(" | ")[2:] for line in main if line.startswith("| detector_gain |")]
    assert detector == [["tt", "quoted", "2.4", "mV/ps", "", "stretch", "schematic |"],
                        ["slow", "quoted", "1.8", "mV/ps", "", "stretch", "schematic |"]]
    # rows with no value: the report's status too
    assert any(line.startswith("| cold_start |") and "| max 30 | not measured | us | | pending | model |" in line
               for line in main)
    assert any(line.startswith("| power |") and "| max 45 | not measured | mW | | missed | not run |" in line
               for line in main)
    assert any(line.startswith("| lock_corners |") and "| max 10 | not measured | ppm | | met | not run |" in line
               for line in main)
    assert any(line.startswith("| ref_spur_stretch |") and "| not measured | dBc | | stretch | not run |" in line
               for line in main)
    # the count of lines by status: 9 values (2 met, 2 missed, 2 pending, 1 error, 2 stretch), then each
    # other row once: cold_start pending, power missed, the other binding rows met, the other stretch rows
    rows = ROWS["ebsampleclock"]
    stretch = sum(bool(entry.get("stretch")) for entry in rows.values())
    binding = len(rows) - stretch
    told = f"**ebsampleclock** (signoff/ebsampleclock.toml): {2 + binding - 7} met, 3 missed, 3 pending, 1 error, {stretch + 1} stretch."
    assert told in full
    assert sum(line.startswith("| ") and not line.startswith("| row") for line in main) == 9 + len(rows) - 6
    # the sampler configuration: the real run's values and statuses, the layout's values extracted
    sampler = config_part(full, "ebsc_sampler")
    assert "**ebsc_sampler** (signoff/ebsc_sampler.toml): 30 met, 3 stretch." in sampler
    assert [line.split(" | ")[2:] for line in sampler if line.startswith("| sampling_window |")] == [
        ["tt", "31 to 94", "67.017", "ps", "27", "met", "extracted |"],
        ["slow", "31 to 94", "86.045", "ps", "7.95", "met", "extracted |"],
        ["fast", "31 to 94", "52.087", "ps", "21.1", "met", "extracted |"]]
    assert sum(line.startswith("| detector_offset_drawn |") and "| stretch | extracted |" in line
               for line in sampler) == 3
    # every row of both configurations once at least, and once in the worst-corner table
    worst = parts(sheet)[0]
    for name in md.CONFIGS:
        for row in ROWS[name]:
            assert any(line.startswith(f"| {row} |") for line in config_part(full, name)), row
            assert sum(line.startswith(f"| {row} |") for line in config_part(worst, name)) == 1, row
    text = sheet.read_text()
    assert text.startswith("# A datasheet with a figures block\n\nHand-written text before the block stays.\n\n")
    assert text.endswith(f"{mr.END}\n\nHand-written text after the block stays.\n")
    assert "an old table" not in text


def test_pending_option_is_gone(tmp_path):
    """The statuses come from report.json alone: there is no list of open rows to give."""
    paths, sheet = lay_out(tmp_path)
    with pytest.raises(SystemExit):
        run(paths, sheet, "--pending", str(ROOT / "signoff" / "pending"))


def test_run_date_and_copy(tmp_path):
    """--run adds its words after the commands and their verdicts; --date sets the date; a copy outside the
    tree (with its report.json) is named by the run's own path, never by the machine's folder."""
    paths, sheet = lay_out(tmp_path)
    outside = tmp_path / "copy"
    for name, path in paths.items():
        (outside / name / "spec").mkdir(parents=True)
        shutil.copy(path, outside / name / "spec" / "values.csv")
        shutil.copy(path.parent.parent / "report.json", outside / name / "report.json")
    copies = {name: outside / name / "spec" / "values.csv" for name in paths}
    # tmp_path's own path holds no build/ folder: the copies are outside both
    assert "build" not in outside.parts
    assert run(copies, sheet, "--run", "the CI run", "--date", "2026-12-20 00:34") == 0
    first = block(sheet)[0]
    assert "Run: signoff run ebsampleclock, verdict SIGNOFF OPEN; signoff run ebsc_sampler, verdict SIGNOFF PASS " \
           "(the CI run); commit 0123456789, 2026-12-20 00:34 UTC; values from " \
           "build/signoff/ebsampleclock/spec/values.csv (copied from the run's tree) and " \
           "build/signoff/ebsc_sampler/spec/values.csv (copied from the run's tree);" in first
    assert str(outside) not in first


def worst_line(lines, row):
    found = [line for line in lines if line.startswith(f"| {row} |")]
    assert len(found) == 1, found
    return found[0].split(" | ")[2:]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("swap", [False, True])
def test_worst_corner_and_status_in_both_orders(tmp_path, order, swap):
    """The least margin is picked whichever order the values come in, a row with no bound gives its range,
    and each row's status is its own item's: two rows' statuses given one way and then the other."""
    lines = (CASES / "datasheet_ebsampleclock_values.csv").read_text().splitlines()
    text = "\n".join([lines[0], *lines[1:][::order]]) + "\n"
    sampler = (FIXTURE_RUN / "spec" / "values.csv").read_text().splitlines()
    sampler_text = "\n".join([sampler[0], *sampler[1:][::order]]) + "\n"
    if swap:
        main = make_report(failed={"tuning_high": None, "jitter": "made-up pending row for the test"}, errors=())
        other = real_report({"detector_gain_drawn": "tool: a made-up reason"})
    else:
        main = make_report(failed={"tuning_low": None, "bandwidth": "made-up pending row for the test"}, errors=())
        other = real_report({"sampling_window": None})
    paths, sheet = lay_out(tmp_path, {"ebsampleclock": text, "ebsc_sampler": sampler_text},
                           {"ebsampleclock": main, "ebsc_sampler": other})
    assert run(paths, sheet) == 0
    worst, full = parts(sheet)
    first = config_part(worst, "ebsampleclock")
    assert worst_line(first, "tuning_low") == ["max 7.7", "7.75", "slow temp=105", "GHz",
                                               "met" if swap else "missed", "schematic |"]
    assert worst_line(first, "tuning_high") == ["min 8.05", "8.2", "fast temp=-40", "GHz",
                                                "missed" if swap else "met", "extracted |"]
    assert worst_line(first, "jitter") == ["max 1.5", "1.75", "fast ratio=31", "ps",
                                           "pending" if swap else "met", "model |"]
    assert worst_line(first, "bandwidth") == ["4 to 8", "3.5", "tt ratio=31", "MHz",
                                              "met" if swap else "pending", "model |"]
    assert worst_line(first, "detector_gain") == ["quoted", "1.8 to 2.4", "slow to tt", "mV/ps", "stretch",
                                                  "schematic |"]
    assert worst_line(first, "cold_start") == ["max 30", "not measured", "-", "us", "met", "model |"]
    second = config_part(worst, "ebsc_sampler")
    assert worst_line(second, "sampling_window") == ["31 to 94", "86.05", "slow", "ps",
                                                     "met" if swap else "missed", "extracted |"]
    assert worst_line(second, "detector_gain_drawn") == ["min 1.5", "1.616", "slow", "mV/ps",
                                                         "pending" if swap else "met", "extracted |"]
    assert worst_line(second, "detector_offset_drawn") == ["quoted", "12.02 to 13.65", "slow to tt", "ps",
                                                           "stretch", "extracted |"]
    told = "**ebsc_sampler** (signoff/ebsc_sampler.toml): " + ("27 met, 3 pending, 3 stretch." if swap
                                                             else "27 met, 3 missed, 3 stretch.")
    assert told in full
    # the full table: every line of a row carries the row's status
    tuning = [line.split(" | ")[-2] for line in config_part(full, "ebsampleclock") if line.startswith("| tuning_low |")]
    assert tuning == ["met" if swap else "missed"] * 2


def unchanged_after_failure(capsys, paths, sheet, why, *more):
    before = sheet.read_text()
    assert run(paths, sheet, *more) == 1
    assert why in capsys.readouterr().err
    assert sheet.read_text() == before


def without(report, row):
    out = copy.deepcopy(report)
    out["checks"]["spec"]["items"] = [i for i in out["checks"]["spec"]["items"] if i["name"] != row]
    return out


@pytest.mark.parametrize("name, report, why", [
    ("ebsampleclock", False, "report.json: no such file"),
    ("ebsc_sampler", False, "report.json: no such file"),
    ("ebsampleclock", "{verdict", "not JSON"),
    ("ebsc_sampler", "[]", "not a JSON object"),
    # the other configuration's report in this one's folder
    ("ebsampleclock", real_report(), "a report of 'ebsc_sampler', not of the configuration 'ebsampleclock'"),
    ("ebsc_sampler", make_report(), "a report of 'ebsampleclock', not of the configuration 'ebsc_sampler'"),
    ("ebsampleclock", make_report(verdict="PARTIAL"), "not a whole sign-off"),
    ("ebsc_sampler", dict(real_report(), checks={"lock": {"status": "pass"}}), "no spec check"),
    ("ebsampleclock", without(make_report(), "tuning_high"), "no item for row 'tuning_high'"),
    ("ebsc_sampler", without(real_report(), "detector_gain_drawn"), "no item for row 'detector_gain_drawn'"),
])
def test_missing_or_garbled_report_fails(tmp_path, capsys, name, report, why):
    paths, sheet = lay_out(tmp_path, reports={name: report})
    unchanged_after_failure(capsys, paths, sheet, why)


def test_sim_folder_without_report_fails(tmp_path, capsys):
    """A `signoff sim` folder holds values.csv and no report.json: it gives no datasheet."""
    paths, sheet = lay_out(tmp_path)
    spec = tmp_path / "build" / "signoff" / "ebsampleclock.sim.vco" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(paths["ebsampleclock"], spec / "values.csv")
    paths["ebsampleclock"] = spec / "values.csv"
    unchanged_after_failure(capsys, paths, sheet, "a whole `signoff run` only")


HEAD = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("text, why", [
    ("", "first line is missing"),
    ("row,where,value\n", "expected row,where,value,unit,netlist"),
    (HEAD + "sampling_window,tt,sixty,ps,layout\n", "is not a number"),
    (HEAD + "sampling_window,tt,nan,ps,layout\n", "is not finite"),
    (HEAD + "sampling_window,tt,60,ns,layout\n", "unit 'ns'"),
    (HEAD + "tuning_low,tt,7.6,GHz,schematic\n", "not in the configuration"),
    (HEAD + "sampling_window,tt,60,ps,drawn\n", "netlist 'drawn'"),
    (HEAD + "sampling_window,tt,60,ps\n", "4 fields"),
    (HEAD, "no values"),
])
def test_garbled_values_fail(tmp_path, capsys, text, why):
    paths, sheet = lay_out(tmp_path, {"ebsc_sampler": text})
    unchanged_after_failure(capsys, paths, sheet, why)


def test_missing_values_fail(tmp_path, capsys):
    paths, sheet = lay_out(tmp_path)
    paths["ebsc_sampler"].unlink()
    unchanged_after_failure(capsys, paths, sheet, "no such file")


def test_unknown_configuration_fails(tmp_path, capsys):
    paths, sheet = lay_out(tmp_path)
    unchanged_after_failure(capsys, paths, sheet, "none of ebsampleclock, ebsc_sampler",
                            "--values", f"other={paths['ebsc_sampler']}")


@pytest.mark.parametrize("more, why", [
    (["--date", "20 Dec 2026"], "is not YYYY-MM-DD HH:MM"),
    (["--commit", "not-a-hash"], "is not a hash"),
    (["--values", "ebsc_sampler"], "is not NAME=PATH"),
])
def test_bad_arguments_fail(tmp_path, capsys, more, why):
    paths, sheet = lay_out(tmp_path)
    unchanged_after_failure(capsys, paths, sheet, why, *more)


def test_markers_needed(tmp_path, capsys):
    paths, sheet = lay_out(tmp_path)
    sheet.write_text("# no markers\n")
    unchanged_after_failure(capsys, paths, sheet, "needs one line")


def test_source_word():
    assert md.source("vco.fmin_ghz", "schematic") == "schematic"
    assert md.source("vco.fmin_ghz", "layout") == "extracted"
    assert md.source("pulsegen.width_ps", "configured") == "extracted"
    assert md.source("model.jitter_rms_ps", "schematic") == "model"
    assert md.source("reset.unknown_bits", "configured") == "RTL"
    with pytest.raises(md.DatasheetError):
        md.source("vco.fmin_ghz", "drawn")
