"""Tests of the run cache (benches/ngrun.py): the key follows every input that bears on a run and no other,
the outputs are found in the control block, and a kept run gives the same files as a simulated one."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ngrun  # noqa: E402

CELLS = """* cells
.param wire=1p
.subckt inv a y vdd vss
r1 a y 1k
.ends
.subckt filt a b
xi a b vdd 0 inv
c1 b 0 {wire}
.ends
.subckt unused a
r1 a 0 5k
.ends
"""


def deck(folder, cells_name="cells.spice", stop="1n", out="out.txt"):
    return (f"title\n.include \"{folder / cells_name}\"\nv1 in 0 1\nx1 in o filt\n"
            f".control\ntran 10p {stop}\nwrdata {folder / out} v(o)\n.endc\n.end\n")


def write(folder, text=CELLS):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(text)
    return folder


def key(folder, text=None):
    return ngrun.run_key(text if text is not None else deck(folder), folder, {"PATH": "/nonexistent"})


def test_key_is_the_same_in_another_folder(tmp_path):
    a, b = write(tmp_path / "a"), write(tmp_path / "b")
    assert key(a) == key(b)


def test_key_follows_a_reached_subcircuit_and_not_an_unused_one(tmp_path):
    base = key(write(tmp_path / "base"))
    reached = key(write(tmp_path / "reached", CELLS.replace("r1 a y 1k", "r1 a y 2k")))
    unused = key(write(tmp_path / "unused", CELLS.replace("r1 a 0 5k", "r1 a 0 6k")))
    assert reached != base
    assert unused == base


def test_key_follows_top_level_lines_and_the_deck(tmp_path):
    folder = write(tmp_path / "a")
    base = key(folder)
    assert key(write(tmp_path / "p", CELLS.replace("wire=1p", "wire=2p"))) != base
    assert key(folder, deck(folder, stop="2n")) != base


def test_key_fails_on_a_missing_include(tmp_path):
    folder = tmp_path / "a"
    folder.mkdir()
    with pytest.raises(ngrun.CacheError):
        key(folder)


def test_prune_keeps_subcircuits_reached_through_others():
    lines = ngrun.prune(ngrun.expand("x1 a b filt\n" + CELLS, "."))
    text = "\n".join(lines)
    assert ".subckt filt" in text and ".subckt inv" in text and ".subckt unused" not in text


def test_prune_fails_on_an_open_subcircuit():
    with pytest.raises(ngrun.CacheError):
        ngrun.prune([".subckt a x", "r1 x 0 1"])


def test_outputs_are_read_from_the_control_block(tmp_path):
    text = f"t\n.control\nwrdata {tmp_path}/a.txt v(x)\nwrite {tmp_path}/b.raw all\nprint v(x) > c.txt\n.endc\n"
    found, inside = ngrun.outputs(text, tmp_path)
    assert [p.name for p in found] == ["a.txt", "b.raw", "c.txt"] and inside
    found, inside = ngrun.outputs("t\n.control\nwrdata /elsewhere/a.txt v(x)\n.endc\n", tmp_path)
    assert not inside


def test_a_kept_run_gives_the_simulated_run_s_outputs(tmp_path, monkeypatch):
    monkeypatch.setenv("EBSC_RUN_CACHE", str(tmp_path / "cache"))
    outs = []
    for name in ("first", "second"):
        folder = write(tmp_path / name)
        path = folder / "run.sp"
        path.write_text(deck(folder))
        assert ngrun.run(path, folder / "run.log", folder) == 0
        outs.append(((folder / "out.txt").read_text(), (folder / "run.log").read_text()))
    assert outs[0][0] == outs[1][0] and len(outs[0][0].splitlines()) > 10
    assert "taken from the kept run" not in outs[0][1]
    assert "taken from the kept run" in outs[1][1]


def test_a_failed_run_keeps_its_exit_code(tmp_path, monkeypatch):
    monkeypatch.setenv("EBSC_RUN_CACHE", str(tmp_path / "cache"))
    codes = []
    for name in ("first", "second"):
        folder = write(tmp_path / name)
        path = folder / "run.sp"
        path.write_text(deck(folder).replace("x1 in o filt", "x1 in o nosuchcell"))
        codes.append(ngrun.run(path, folder / "run.log", folder))
    assert codes[0] != 0 and codes[1] == codes[0]


def test_without_a_cache_every_run_simulates(tmp_path, monkeypatch):
    monkeypatch.delenv("EBSC_RUN_CACHE", raising=False)
    folder = write(tmp_path / "a")
    path = folder / "run.sp"
    path.write_text(deck(folder))
    for _ in range(2):
        assert ngrun.run(path, folder / "run.log", folder) == 0
        assert "taken from the kept run" not in (folder / "run.log").read_text()


def test_comments_and_unused_parameters_do_not_enter_the_key(tmp_path):
    folder = write(tmp_path / "a")
    base = key(folder)
    assert key(folder, deck(folder).replace("v1 in 0 1", "* tt ratio=32\n.param ratio=32.0\nv1 in 0 1")) == base
    # a parameter that a line uses does enter it
    used = deck(folder).replace("v1 in 0 1", ".param amp=1\nv1 in 0 {amp}")
    assert key(folder, used) != key(folder, used.replace(".param amp=1", ".param amp=2"))


def test_drop_unused_keeps_a_name_defined_twice():
    lines = [".param a=1", ".param a=2", "r1 x 0 1k"]
    assert ngrun.drop_unused(lines) == lines
    assert ngrun.drop_unused([".param b=1 c=2", "r1 x 0 {c}"]) == [".param b=1 c=2", "r1 x 0 {c}"]
    assert ngrun.drop_unused(["* note", "", ".param b=1", "r1 x 0 1k"]) == ["r1 x 0 1k"]


def test_the_project_root_on_the_sourcepath_does_not_enter_the_key(tmp_path, monkeypatch):
    # signoff's .spiceinit names the project's root; a planted fault's copy of the project lies elsewhere and
    # runs its own benches/ngrun.py, whose ROOT is the copy's
    folder = write(tmp_path / "a")
    keys = []
    for root in ("/work/project", "/var/tmp/signoff-copy/project"):
        init = tmp_path / f"init{len(keys)}"
        init.mkdir()
        (init / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{root}' )\n")
        monkeypatch.setattr(ngrun, "ROOT", Path(root))
        keys.append(ngrun.run_key(deck(folder), folder, {"PATH": "/nonexistent", "SPICE_USERINIT_DIR": str(init)}))
    assert keys[0] == keys[1]
    # any other change of the .spiceinit does enter it
    (tmp_path / "init1" / ".spiceinit").write_text("set num_threads=2\n")
    assert ngrun.run_key(deck(folder), folder, {"PATH": "/nonexistent", "SPICE_USERINIT_DIR": str(tmp_path / "init1")}) != keys[1]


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
