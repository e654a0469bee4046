"""Tests of benches/ngrun.py: every run simulates (no run's outputs are kept for another), its exit code is
ngspice's, and the closed-loop benches' scheduling priority."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ngrun  # noqa: E402

CELLS = """* cells
.subckt filt a b
r1 a b 1k
c1 b 0 1p
.ends
"""


def deck(folder, cell="filt"):
    return (f"title\n.include \"{folder / 'cells.spice'}\"\nv1 in 0 pulse(0 1 0 10p 10p 1n 2n)\nx1 in o {cell}\n"
            f".control\ntran 10p 1n\nwrdata {folder / 'out.txt'} v(o)\n.endc\n.end\n")


def write(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(CELLS)
    return folder


def test_every_run_simulates_and_writes_its_outputs(tmp_path):
    folder = write(tmp_path / "a")
    path = folder / "run.sp"
    path.write_text(deck(folder))
    for _ in range(2):
        (folder / "out.txt").unlink(missing_ok=True)
        assert ngrun.run(path, folder / "run.log", folder) == 0
        assert len((folder / "out.txt").read_text().splitlines()) > 10
        assert "Simulation executed" in (folder / "run.log").read_text() or "No. of Data Rows" in (folder / "run.log").read_text()


def test_a_failed_run_returns_ngspice_s_exit_code(tmp_path):
    folder = write(tmp_path / "b")
    path = folder / "run.sp"
    path.write_text(deck(folder, cell="nosuchcell"))
    assert ngrun.run(path, folder / "run.log", folder) != 0


def test_no_run_cache_is_left(tmp_path, monkeypatch):
    """The former run cache's variable changes nothing: no folder is written under it."""
    monkeypatch.setenv("EBSC_RUN_CACHE", str(tmp_path / "cache"))
    folder = write(tmp_path / "c")
    path = folder / "run.sp"
    path.write_text(deck(folder))
    assert ngrun.run(path, folder / "run.log", folder) == 0
    assert not (tmp_path / "cache").exists()


def test_raise_priority_asks_for_a_higher_priority(monkeypatch):
    asked = []
    monkeypatch.setattr(ngrun.os, "nice", lambda step: asked.append(step) or 7)
    assert ngrun.raise_priority("t") == 7 and asked == [ngrun.CRITICAL_NICE] and ngrun.CRITICAL_NICE < 0


def test_raise_priority_not_permitted_leaves_it(monkeypatch, capsys):
    def nice(step):
        if step:
            raise PermissionError(1, "Operation not permitted")
        return 3
    monkeypatch.setattr(ngrun.os, "nice", nice)
    assert ngrun.raise_priority("t") == 3
    err = capsys.readouterr().err
    assert "priority left as it is" in err and "error" not in err.lower()
