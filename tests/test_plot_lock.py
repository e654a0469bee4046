"""Tests of docs/plot_lock.py: the phase it draws, on signals with a known answer, and its refusal of a
missing or garbled input."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docs"))
import plot_lock  # noqa: E402

F_REF = 250e6


def signals(phase_ps):
    t = np.arange(0, 20 / F_REF, 1 / (8e9 * 50))
    delay = phase_ps(t) * 1e-12
    tank = 0.5 * np.sin(2 * np.pi * 8e9 * (t - delay) - 2 * np.pi * 8e9 * 0.5e-9)
    offset = (t - 0.5e-9 + 2e-9) % (1 / F_REF) - 2e-9
    samp = 1.2 * np.clip((35e-12 - np.abs(offset)) / 20e-12 + 0.5, 0, 1)
    return t, {"v(xana.lp)": 2.5 + tank / 2, "v(xana.ln)": 2.5 - tank / 2, "v(xana.samp)": samp,
               "v(xana.vctrl)": np.full_like(t, 0.6), "v(dz)": np.full_like(t, 1.2)}


def write(path, t, v):
    names = list(v)
    lines = [" ".join(f"time {name}" for name in names)]
    for k in range(len(t)):
        lines.append(" ".join(f"{t[k]:.12e} {v[name][k]:.12e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def test_phase_known_answer_and_sign():
    t, v = signals(lambda t: 25 - 1e9 * t)          # a late edge, 25 ps, falling by 1 ps per ns
    instants, offsets = plot_lock.phases(t, v, 1.2, 32)
    assert len(instants) >= 18
    assert np.allclose(offsets * 1e12, 25 - 1e9 * instants, atol=0.3)
    t, v = signals(lambda t: -20 + 0 * t)            # an early edge is negative
    _, offsets = plot_lock.phases(t, v, 1.2, 32)
    assert np.allclose(offsets * 1e12, -20, atol=0.3)


def test_phase_is_unwrapped():
    # the edge walks from -50 to +100 ps: past the half period (62.5 ps), read on, not wrapped back
    t, v = signals(lambda t: -50 + 150 * t / t[-1])
    _, offsets = plot_lock.phases(t, v, 1.2, 32)
    assert offsets[0] * 1e12 == pytest.approx(-49, abs=1) and offsets[-1] * 1e12 > 80


def test_picture_is_written(tmp_path):
    t, v = signals(lambda t: 25 * np.exp(-t / 20e-9))
    data = tmp_path / "loop.txt"
    write(data, t, v)
    png = tmp_path / "lock.png"
    assert plot_lock.main([str(data), str(png), "--vdd", "1.2", "--ratio", "32", "--run", "a test run",
                           "--source", "schematic"]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert b"(schematic)" in png.read_bytes()


@pytest.mark.parametrize("damage", ["missing", "no_vctrl", "garbled"])
def test_bad_input_fails(tmp_path, capsys, damage):
    t, v = signals(lambda t: 0 * t)
    data = tmp_path / "loop.txt"
    if damage == "no_vctrl":
        del v["v(xana.vctrl)"]
    if damage != "missing":
        write(data, t, v)
    if damage == "garbled":
        data.write_text(data.read_text().replace("2.5", "x.5", 3))
    png = tmp_path / "lock.png"
    assert plot_lock.main([str(data), str(png), "--vdd", "1.2", "--ratio", "32", "--run", "r", "--source", "schematic"]) == 1
    assert not png.exists()
    assert "plot_lock:" in capsys.readouterr().err
