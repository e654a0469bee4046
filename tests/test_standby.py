"""Tests of the standby bench's measurements (benches/standby.py) and the closed-loop bench's relock figures
(benches/loop.py, LOOP_START=relock): known-answer signals, and inputs that must fail."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import standby as sb  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2


def square(t, period, t0=0.0, low=0.0, high=VDD, edge=50e-12):
    """A square wave of `period` starting high at t0 (low before), with linear edges."""
    phase = np.mod(t - t0, period)
    v = np.where(phase < period / 2, high, low)
    rise = phase < edge
    v = np.where(rise, low + (high - low) * phase / edge, v)
    return np.where(t < t0, low, v)


# ---- supply current, droop, capacitance

def test_average_current_of_a_supply():
    t = np.linspace(0, 20e-9, 2001)
    i = -(100e-6 + 50e-6 * np.sin(2 * np.pi * 250e6 * t))      # four whole periods over [4, 20] ns
    assert sb.average_current_ua(t, i, 4e-9, 20e-9) == pytest.approx(100.0, rel=1e-3)
    # a source that takes current in counts negative: the sign is kept
    assert sb.average_current_ua(t, -i, 4e-9, 20e-9) == pytest.approx(-100.0, rel=1e-3)


def test_average_current_window_outside_the_run_fails():
    t = np.linspace(0, 20e-9, 201)
    with pytest.raises(MeasureError):
        sb.average_current_ua(t, -np.ones_like(t), 4e-9, 30e-9)


def test_droop_known_answer_and_sign():
    # 234 pA charging vctrl (negative leak) for 1 ms into 100 pF: vctrl rises 2.34 mV (droop -2.34 mV)
    assert sb.droop_v(-234e-12, 100e-12, 1e-3) == pytest.approx(-2.34e-3)
    assert sb.droop_v(500e-12, 50e-12, 1e-3) == pytest.approx(10e-3)


@pytest.mark.parametrize("args", [(1e-12, 0.0, 1e-3), (1e-12, -1e-12, 1e-3), (float("nan"), 1e-12, 1e-3),
                                  (1e-12, 1e-12, 0.0), ("x", 1e-12, 1e-3)])
def test_droop_refuses_garbled_input(args):
    with pytest.raises(MeasureError):
        sb.droop_v(*args)


def test_capacitance_from_the_ac_current():
    c = 96.5e-12
    assert sb.capacitance_f(2 * np.pi * 1e3 * c, 1e3) == pytest.approx(c)
    with pytest.raises(MeasureError):
        sb.capacitance_f(-2 * np.pi * 1e3 * c, 1e3)      # an inductive reading is not a capacitance
    with pytest.raises(MeasureError):
        sb.capacitance_f(1e-9, 0.0)


# ---- the first good div edge

def wake_div(t, start, early_period=None, low_swing_until=None):
    """div: low until `start`, then a 16 ns square wave; before `early_period`'s end time, periods of a wrong
    length; before low_swing_until, a swing of only 0.3..0.9 VDD."""
    v = square(t, 16e-9, start)
    if early_period is not None:
        length, until = early_period
        v = np.where((t >= start) & (t < until), square(t, length, start), v)
    if low_swing_until is not None:
        v = np.where((t >= start) & (t < low_swing_until), 0.3 * VDD + 0.5 * v, v)
    return v


def test_first_good_edge_of_a_clean_start():
    t = np.arange(0, 300e-9, 10e-12)
    v = wake_div(t, 100e-9)
    assert sb.first_good_edge(t, v, VDD, 20e-9) == pytest.approx(100e-9 + 25e-12, abs=2e-12)


def test_first_good_edge_skips_wrong_periods_and_low_swing():
    t = np.arange(0, 400e-9, 10e-12)
    # the divider free-runs at 12 ns periods until 148 ns, then 16 ns from the edge at 148 ns
    v = np.where(t < 148e-9, square(t, 12e-9, 100e-9), square(t, 16e-9, 148e-9))
    assert sb.first_good_edge(t, v, VDD, 20e-9) == pytest.approx(148e-9 + 25e-12, abs=2e-12)
    # full periods but a small swing until 164 ns: the first good edge is the one at 164 ns
    v = wake_div(t, 100e-9, low_swing_until=164e-9)
    assert sb.first_good_edge(t, v, VDD, 20e-9) == pytest.approx(164e-9 + 25e-12, abs=2e-12)


def test_first_good_edge_tolerance_is_one_percent_both_ways():
    t = np.arange(0, 300e-9, 5e-12)
    for length, good in ((16e-9 * 1.008, True), (16e-9 * 0.992, True), (16e-9 * 1.02, False), (16e-9 * 0.98, False)):
        v = square(t, length, 50e-9)
        if good:
            assert sb.first_good_edge(t, v, VDD, 20e-9) == pytest.approx(50e-9 + 25e-12, abs=2e-12)
        else:
            with pytest.raises(MeasureError):
                sb.first_good_edge(t, v, VDD, 20e-9)


def test_first_good_edge_needs_a_clock():
    t = np.arange(0, 100e-9, 10e-12)
    with pytest.raises(MeasureError):
        sb.first_good_edge(t, np.zeros_like(t), VDD, 20e-9)
    with pytest.raises(MeasureError):
        sb.first_good_edge(t, wake_div(t, 90e-9), VDD, 20e-9)     # one period only before the end
    with pytest.raises(MeasureError):
        sb.first_good_edge(t[::-1], wake_div(t, 30e-9), VDD, 20e-9)


# ---- settling of the bias and the tank

def test_settled_time_of_an_exponential():
    t = np.linspace(0, 500e-9, 5001)
    tau = 30e-9
    v = np.where(t < 20e-9, 0.0, 1.0 - np.exp(-(t - 20e-9) / tau))
    # within 10 % of the end value (about 1.0) from 20 ns + tau ln 10 on
    assert sb.settled_time(t, v, 20e-9) == pytest.approx(20e-9 + tau * np.log(10), rel=2e-3)
    # a falling settle (2 V down to 1 V) is measured the same way; a band of 5 % takes tau ln 20
    assert sb.settled_time(t, 2.0 - v, 20e-9) == pytest.approx(20e-9 + tau * np.log(10), rel=2e-3)
    assert sb.settled_time(t, v, 20e-9, tol=0.05) == pytest.approx(20e-9 + tau * np.log(20), rel=2e-3)


def test_settled_time_refuses_a_signal_still_moving():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        sb.settled_time(t, np.where(t < 97e-9, 0.0, 1.0), 0.0)
    with pytest.raises(MeasureError):
        sb.settled_time(t, np.zeros_like(t), 0.0)


def test_amplitude_envelope_of_a_growing_sine():
    period = 125e-12
    t = np.arange(0, 20e-9, period / 50)
    a = np.minimum(1.0, t / 10e-9)
    env_t, env_a = sb.amplitude_envelope(t, a * np.sin(2 * np.pi * t / period), period)
    k = np.searchsorted(env_t, 5e-9)
    assert env_a[k] == pytest.approx(0.5, rel=0.03)
    assert env_a[-1] == pytest.approx(1.0, rel=5e-3)
    with pytest.raises(MeasureError):
        sb.amplitude_envelope(t[:100], np.zeros(100), period)


def test_echoed_values(tmp_path):
    text = "il = -4.8e-11\nicc = -3.9e-03\nci = nan\nidd = abc\n"
    assert sb.echoed(text, ["il", "icc"], "r") == {"il": -4.8e-11, "icc": -3.9e-3}
    for name in ("ci", "idd", "missing"):
        with pytest.raises(MeasureError):
            sb.echoed(text, [name], "r")


# ---- relock figures of the closed-loop bench

def test_dz_samples_and_the_final_run():
    t = np.arange(0, 400e-9, 50e-12)
    ref4 = square(t, 16e-9, 2e-9)
    dz = np.where((t > 60e-9) & (t < 100e-9), 0.0, VDD)          # dz low over the ref4 edges at 66, 82, 98 ns
    edges, high = loop.dz_samples(t, ref4, dz, VDD, 10e-9)
    assert edges[0] == pytest.approx(18e-9 + 25e-12, abs=1e-12)
    assert list(high[:7]) == [True, True, True, False, False, False, True]
    t_dz, n = loop.final_dz_run(edges, high)
    assert t_dz == pytest.approx(114e-9 + 25e-12, abs=1e-12)
    assert n == len(edges) - 6


def test_final_run_refuses_a_run_that_ends_low():
    edges = np.arange(10) * 16e-9
    high = np.ones(10, dtype=bool)
    high[-1] = False
    with pytest.raises(MeasureError):
        loop.final_dz_run(edges, high)
    with pytest.raises(MeasureError):
        loop.final_dz_run(edges, high[:5])
    t_dz, n = loop.final_dz_run(edges, np.ones(10, dtype=bool))
    assert t_dz == 0.0 and n == 10


def test_settled_index_both_signs():
    phases = np.array([50, -20, 8, -3, 1.5, -0.5, 0.2, 0.1]) * 1e-12
    assert loop.settled_index(phases, 1e-12) == 5
    assert loop.settled_index(-phases, 1e-12) == 5
    with pytest.raises(MeasureError):
        loop.settled_index(np.array([1e-12]), 1e-12)
    with pytest.raises(MeasureError):
        loop.settled_index(np.array([1e-12, np.nan, 0.0]), 1e-12)
