"""Tests of benches/refbuf_post.py on synthetic sampling pulses and ref_ck edges with known patterns."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import measure  # noqa: E402
import refbuf_post  # noqa: E402

VDD = 1.2
STEP = 0.5e-12
EDGE = 25e-12       # 0-100 % edge of the synthetic pulses
T_END = 76e-9


def trapezoids(centres, widths, t):
    """0..VDD pulses whose VDD/2 crossings lie at centre -+ width/2 (linear edges of EDGE)."""
    bt, bv = [0.0], [0.0]
    for c, w in zip(centres, widths):
        for tt, vv in ((c - w / 2 - EDGE / 2, 0.0), (c - w / 2 + EDGE / 2, VDD),
                       (c + w / 2 - EDGE / 2, VDD), (c + w / 2 + EDGE / 2, 0.0)):
            bt.append(tt)
            bv.append(vv)
    bt.append(t[-1] + 1e-9)
    bv.append(0.0)
    return np.interp(t, bt, bv)


def bench_run(alt=0.0, alt4=0.0, width_alt=0.0, refck_alt=0.0, drop=None, extra=None, n_edges=19):
    """A run like the deck's: reference edges at 0.5 + 4k ns, sampling middles 1.04 ns after each edge.

    alt: +-alt on the middles at half the reference rate (+alt on the edge at 12.5 ns); alt4: a cos(pi k/2)
    part; width_alt: +-width_alt on the pulse widths, the middles unmoved; refck_alt: +-refck_alt on the
    ref_ck rising edges; drop: the index of a sampling pulse left out; extra: the time of a pulse added.
    Returns t, samp, ref_ck, vdd.
    """
    t = np.arange(0.0, T_END, STEP)
    edges = 0.5e-9 + 4e-9 * np.arange(n_edges)
    k = np.arange(n_edges) - 3  # k = 0 at the edge at 12.5 ns
    middles = edges + 1.04e-9 + alt * (-1.0) ** k + alt4 * np.cos(np.pi * k / 2)
    widths = 60e-12 + width_alt * (-1.0) ** k
    keep = np.ones(n_edges, dtype=bool)
    if drop is not None:
        keep[3 + drop] = False
    middles, widths = list(middles[keep]), list(widths[keep])
    if extra is not None:
        middles.append(extra)
        widths.append(60e-12)
        order = np.argsort(middles)
        middles, widths = list(np.array(middles)[order]), list(np.array(widths)[order])
    samp = trapezoids(middles, widths, t)
    ck_rise = edges + 0.115e-9 + refck_alt * (-1.0) ** k
    # ref_ck: 2 ns high after each rise (its middle is not what is read: VDD/2 crossing at the rise)
    ref_ck = trapezoids(ck_rise + 1e-9, np.full(n_edges, 2e-9), t)
    vdd = np.full_like(t, VDD)
    return t, samp, ref_ck, vdd


def test_known_alternation():
    fig = refbuf_post.analyse(*bench_run(alt=0.74e-12))
    assert fig["samp_pulses"] == 16
    assert fig["samp_alt_ps"] == pytest.approx(0.74, abs=0.005)
    assert fig["samp_alt4_ps"] == pytest.approx(0.0, abs=0.005)
    assert fig["samp_dev_ps"] == pytest.approx(0.74, abs=0.005)
    assert fig["refck_alt_ps"] == pytest.approx(0.0, abs=0.005)


def test_clean_grid_reads_zero():
    fig = refbuf_post.analyse(*bench_run())
    for name in ("samp_alt_ps", "samp_alt4_ps", "samp_dev_ps", "refck_alt_ps"):
        assert fig[name] == pytest.approx(0.0, abs=0.005)


def test_width_alternation_does_not_move_the_middles():
    # rising edges alternate by 3 ps here; the middles do not
    fig = refbuf_post.analyse(*bench_run(width_alt=6e-12))
    assert fig["samp_alt_ps"] == pytest.approx(0.0, abs=0.005)


def test_quarter_rate_part_is_separate():
    fig = refbuf_post.analyse(*bench_run(alt=0.1e-12, alt4=0.3e-12))
    assert fig["samp_alt_ps"] == pytest.approx(0.1, abs=0.005)
    assert fig["samp_alt4_ps"] == pytest.approx(0.3, abs=0.005)
    assert fig["samp_dev_ps"] == pytest.approx(0.4, abs=0.005)


def test_refck_alternation():
    fig = refbuf_post.analyse(*bench_run(refck_alt=0.26e-12))
    assert fig["refck_alt_ps"] == pytest.approx(0.26, abs=0.005)
    assert fig["samp_alt_ps"] == pytest.approx(0.0, abs=0.005)


def test_sign_and_phase_of_the_fit():
    k = np.arange(16)
    late_first = 4e-9 * k + 0.5e-12 * (-1.0) ** k
    early_first = 4e-9 * k - 0.5e-12 * (-1.0) ** k
    assert refbuf_post.pattern(late_first)["a2"] == pytest.approx(0.5e-12, rel=1e-6)
    assert refbuf_post.pattern(early_first)["a2"] == pytest.approx(-0.5e-12, rel=1e-6)
    fit = refbuf_post.pattern(1e-9 + 4e-9 * k + 0.2e-12 * np.sin(np.pi * k / 2))
    assert fit["a4s"] == pytest.approx(0.2e-12, rel=1e-6)
    assert fit["c1"] == pytest.approx(4e-9, rel=1e-9)
    # a drift of the period is the grid's, not a pattern
    drift = 4.0001e-9 * k
    assert refbuf_post.pattern(drift)["dev"] == pytest.approx(0.0, abs=1e-18)
    a = refbuf_post.analyse(*bench_run(alt=0.3e-12))["samp_alt_ps"]
    b = refbuf_post.analyse(*bench_run(alt=-0.3e-12))["samp_alt_ps"]
    assert a == pytest.approx(0.3, abs=0.005) and b == pytest.approx(0.3, abs=0.005)


def test_missing_pulse_fails():
    with pytest.raises(measure.MeasureError):
        refbuf_post.analyse(*bench_run(drop=5))


def test_extra_pulse_fails():
    with pytest.raises(measure.MeasureError):
        refbuf_post.analyse(*bench_run(extra=31e-9))


def test_wrong_count_fails():
    t, samp, ref_ck, vdd = bench_run()
    with pytest.raises(measure.MeasureError):
        refbuf_post.analyse(t, samp, ref_ck, vdd, expected=15)


def test_unsteady_or_missing_supply_fails():
    t, samp, ref_ck, vdd = bench_run()
    with pytest.raises(measure.MeasureError):
        refbuf_post.analyse(t, samp, ref_ck, np.zeros_like(vdd))
    sag = vdd.copy()
    sag[len(sag) // 2:] = 1.0
    with pytest.raises(measure.MeasureError):
        refbuf_post.analyse(t, samp, ref_ck, sag)


def test_too_few_points_for_the_fit():
    with pytest.raises(measure.MeasureError):
        refbuf_post.pattern(4e-9 * np.arange(7))


def write_wrdata(folder, t, *vectors):
    path = os.path.join(folder, refbuf_post.FILE)
    with open(path, "w") as handle:
        handle.write(" ".join(["time", "v"] * len(vectors)) + "\n")
        for i, tt in enumerate(t):
            handle.write(" ".join(f"{tt:.12e} {v[i]:.9e}" for v in vectors) + "\n")
    return path


def test_main_prints_the_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    t, samp, ref_ck, vdd = bench_run(alt=0.74e-12)
    write_wrdata(str(tmp_path), t, samp, ref_ck, vdd)
    assert refbuf_post.main(["refbuf_post", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert set(out) == set(refbuf_post.NAMES)
    assert float(out["samp_alt_ps"]) == pytest.approx(0.74, abs=0.005)
    assert float(out["samp_pulses"]) == 16


def test_main_fails_on_missing_or_garbled_file(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert refbuf_post.main(["refbuf_post", str(tmp_path)]) == 1
    t, samp, ref_ck, vdd = bench_run()
    path = write_wrdata(str(tmp_path), t, samp, ref_ck)  # two vectors, the deck writes three
    assert refbuf_post.main(["refbuf_post", str(tmp_path)]) == 1
    with open(path, "w") as handle:
        handle.write("0 0 0 x 0 1.2\n1e-12 0 1e-12 0 1e-12 1.2\n")
    assert refbuf_post.main(["refbuf_post", str(tmp_path)]) == 1
    assert refbuf_post.main(["refbuf_post"]) == 2
