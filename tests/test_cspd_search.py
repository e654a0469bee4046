"""The zero-crossing search of benches/cspd.sp (the figures kpd_mv_per_ps and offset_ps), run in ngspice
on known held-output sweeps: the search's lines are cut from the deck itself, so the test follows the
deck. ngspice must be on PATH (the benches need it too); without it the test fails."""

import math
import pathlib
import re
import subprocess

import pytest

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "cspd.sp"
START = "* zero crossing of positive slope"
END = "let kpd_mv_per_ps"


def search_lines():
    text = DECK.read_text()
    a = text.index(START)
    b = text.index(END, a)
    return text[a:b]


def run_search(dts_ps, vhs_mv, tmp_path):
    """kpd (mV/ps), offset (ps) and the number of crossings found, for a sweep of edge times dts_ps
    and held outputs vhs_mv, as the deck's search computes them (in s and V)."""
    n = len(dts_ps)
    sets = "".join(
        f"let dts[{k}] = {d * 1e-12:.6e}\nlet vhs[{k}] = {v * 1e-3:.6e}\n" for k, (d, v) in enumerate(zip(dts_ps, vhs_mv))
    )
    deck = (
        "search test\n.control\n"
        f"let npts = {n}\nlet dts = vector(npts)\nlet vhs = vector(npts)\n{sets}"
        f"{search_lines()}"
        "let kq = kpd * 1e-9\nlet oq = off * 1e12\n"
        'echo "result nz $&nz kpd $&kq off $&oq"\n.endc\n.end\n'
    )
    path = tmp_path / "search.sp"
    path.write_text(deck)
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60).stdout
    m = re.search(r"result nz (\S+) kpd (\S+) off (\S+)", out)
    assert m, out[-2000:]
    return float(m[2]), float(m[3]), int(float(m[1]))


def sweep(offset_ps, slope_mv_per_ps, first_ps, n=16, period_ps=125.0):
    """A test curve: a sine of the VCO period through zero at offset_ps with the given
    slope there, sampled at n edge times starting at first_ps and wrapped into [-T/2, T/2)."""
    amp = slope_mv_per_ps * period_ps / (2 * math.pi)
    dts, vhs = [], []
    for k in range(n):
        d = first_ps + k * period_ps / n
        d = (d + period_ps / 2) % period_ps - period_ps / 2
        dts.append(d)
        vhs.append(amp * math.sin(2 * math.pi * (d - offset_ps) / period_ps))
    return dts, vhs


def chord(offset_ps, slope, lo, hi, period_ps=125.0):
    amp = slope * period_ps / (2 * math.pi)
    f = lambda d: amp * math.sin(2 * math.pi * (d - offset_ps) / period_ps)  # noqa: E731
    return (f(hi) - f(lo)) / (hi - lo)


def test_crossing_inside_the_sweep(tmp_path):
    dts, vhs = sweep(offset_ps=12.0, slope_mv_per_ps=2.0, first_ps=-50.0)
    kpd, off, nz = run_search(dts, vhs, tmp_path)
    assert nz == 1
    lo = max(d for d in dts if d < 12.0)
    assert kpd == pytest.approx(chord(12.0, 2.0, lo, lo + 125.0 / 16), rel=1e-3)
    assert off == pytest.approx(12.0, abs=0.3)


def test_crossing_between_last_and_first_point(tmp_path):
    # the first point lies just past the crossing, the last one just before it (the tt run of 2026-12-20)
    dts, vhs = sweep(offset_ps=11.0, slope_mv_per_ps=2.0, first_ps=11.8)
    assert vhs[0] > 0 and vhs[-1] < 0
    kpd, off, nz = run_search(dts, vhs, tmp_path)
    assert nz == 1
    assert kpd == pytest.approx(chord(11.0, 2.0, 11.8 - 125.0 / 16, 11.8), rel=1e-3)
    assert off == pytest.approx(11.0, abs=0.3)


def test_slope_scales_and_sign(tmp_path):
    dts, vhs = sweep(offset_ps=-20.0, slope_mv_per_ps=1.0, first_ps=-60.0)
    k1, o1, _ = run_search(dts, vhs, tmp_path)
    k2, o2, _ = run_search(dts, [2 * v for v in vhs], tmp_path)
    assert k2 == pytest.approx(2 * k1, rel=1e-6) and o2 == pytest.approx(o1, abs=1e-6)
    # a swapped sign: the crossing of positive slope is now the other one, half a period away
    k3, o3, nz = run_search(dts, [-v for v in vhs], tmp_path)
    assert nz == 1 and k3 == pytest.approx(k1, rel=0.05)
    assert abs(abs(o3 - o1) - 62.5) < 1.0


def test_no_crossing_is_reported(tmp_path):
    dts, _ = sweep(offset_ps=0.0, slope_mv_per_ps=1.0, first_ps=-60.0)
    _, _, nz = run_search(dts, [1.0 + 0.01 * k for k in range(16)], tmp_path)
    assert nz == 0
