"""Tests of benches/outbuf_post.py on synthetic gated clocks with known pulses."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import measure  # noqa: E402
import outbuf_post  # noqa: E402

STEP = 0.25e-12
AMP = 0.1


def gated_clock(f=8e9, bursts=10, cycles=6, cut=None):
    """A clock of frequency f gated on for `cycles` whole periods in each burst, off (-AMP) between bursts.

    cut = (burst, kind, share): in that burst's third pulse of `kind` ("high" or "low"), the first
    `share` of a period is forced to the other level, leaving a pulse of 0.5 - share periods.
    Returns t, vod, vid.
    """
    period = 1.0 / f
    span = (2 * bursts + 1) * (cycles + 2) * period
    t = np.arange(0.0, span, STEP)
    vid = 0.5 * np.sin(2 * np.pi * f * t)
    phase = np.mod(t * f, 1.0)
    clock = np.where(phase < 0.5, AMP, -AMP)
    vod = np.full_like(t, -AMP)
    starts = [(2 * k + 1) * (cycles + 2) * period for k in range(bursts)]
    for k, t0 in enumerate(starts):
        h = STEP / 2  # window edges between samples, away from rounding
        on = (t >= t0 - h) & (t < t0 + cycles * period - h)
        vod[on] = clock[on]
        if cut and cut[0] == k:
            offset = 2 * period + (0.0 if cut[1] == "high" else 0.5 * period)
            sel = (t >= t0 + offset - h) & (t < t0 + offset + cut[2] * period - h)
            vod[sel] = -AMP if cut[1] == "high" else AMP
    return t, vod, vid


def write_wrdata(folder, t, vod, vid):
    path = os.path.join(folder, outbuf_post.FILE)
    with open(path, "w") as handle:
        handle.write("time vod time vid\n")
        for a, b, c in zip(t, vod, vid):
            handle.write(f"{a:.9e} {b:.9e} {a:.9e} {c:.9e}\n")
    return path


def test_clean_gated_clock():
    t, vod, vid = gated_clock()
    fig = outbuf_post.analyse(t, vod, vid)
    assert fig["min_pulse_pct"] == pytest.approx(50.0, abs=0.5)
    assert fig["bursts"] == 10
    # 6 periods = 12 pulses a burst; 11 pulses per burst are complete inside it, plus the 9 gaps between bursts
    assert fig["pulses"] == 10 * 11 + 9
    assert fig["swing_mvpp"] == pytest.approx(200.0, rel=1e-6)
    assert fig["period_ps"] == pytest.approx(125.0, rel=1e-3)


def test_period_comes_from_the_input():
    t, vod, vid = gated_clock(f=7.75e9)
    fig = outbuf_post.analyse(t, vod, vid)
    assert fig["period_ps"] == pytest.approx(1e12 / 7.75e9, rel=1e-3)
    assert fig["min_pulse_pct"] == pytest.approx(50.0, abs=0.5)


@pytest.mark.parametrize("kind", ["high", "low"])
def test_short_pulse_found(kind):
    t, vod, vid = gated_clock(cut=(3, kind, 0.2))
    assert outbuf_post.analyse(t, vod, vid)["min_pulse_pct"] == pytest.approx(30.0, abs=0.5)


@pytest.mark.parametrize("order", [(0.1, 0.25), (0.25, 0.1)])
def test_worst_of_two_in_both_orders(order):
    t, vod, vid = gated_clock(cut=(2, "high", order[0]))
    _, vod2, _ = gated_clock(cut=(6, "low", order[1]))
    # keep the cut of each: a value away from the clean waveform
    clean = gated_clock()[1]
    merged = np.where(vod != clean, vod, vod2)
    shortest = 100.0 * (0.5 - max(order))
    assert outbuf_post.analyse(t, merged, vid)["min_pulse_pct"] == pytest.approx(shortest, abs=0.5)


def test_wrong_burst_count_fails():
    t, vod, vid = gated_clock(bursts=9)
    with pytest.raises(measure.MeasureError):
        outbuf_post.analyse(t, vod, vid)


def test_output_that_starts_enabled_fails():
    t, vod, vid = gated_clock()
    vod = vod.copy()
    vod[: int(20e-12 / STEP)] = AMP
    with pytest.raises(measure.MeasureError):
        outbuf_post.analyse(t, vod, vid)


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    t, vod, vid = gated_clock()
    write_wrdata(str(tmp_path), t, vod, vid)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert outbuf_post.main(["outbuf_post.py"]) == 0
    out = capsys.readouterr().out
    value = float(next(line for line in out.splitlines() if line.startswith("min_pulse_pct = ")).split("=")[1])
    assert value == pytest.approx(50.0, abs=0.5)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert outbuf_post.main(["outbuf_post.py"]) != 0


def test_garbled_file_fails(tmp_path, monkeypatch):
    t, vod, vid = gated_clock()
    path = write_wrdata(str(tmp_path), t, vod, vid)
    with open(path, "a") as handle:
        handle.write("1.0e-8 nan? 1.0e-8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert outbuf_post.main(["outbuf_post.py"]) != 0


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert outbuf_post.main(["outbuf_post.py"]) != 0
