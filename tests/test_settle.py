"""The model's settling time (model/settle.py): the bench's 16-cycle frequency window and the worst start."""

import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import settle  # noqa: E402
from model.params import Params  # noqa: E402


def open_loop(**changes):
    """OTA gain and helper charge negligible: the VCO runs at its start frequency."""
    return dataclasses.replace(Params.typical(), gm_s=1e-15, q_helper_c=1e-30, leak_a=0.0, **changes)


@pytest.mark.parametrize("ppm", [50.0, -30.0])
def test_window_reads_a_free_running_offset_with_its_sign(ppm):
    t, w = settle.freq_error_windows(open_loop(), 0.0, ppm, 200e-9)
    assert np.all(np.isnan(w[:settle.WINDOW_REF]))
    assert w[settle.WINDOW_REF:] == pytest.approx(ppm, rel=1e-3)
    assert t[1] - t[0] == pytest.approx(4e-9)


def test_settle_time_is_the_last_crossing():
    t = np.arange(6) * 1.0
    assert settle.settle_time(t, np.array([np.nan, 20, 5, 12, 3, 1]), 10) == 4.0
    assert settle.settle_time(t, np.array([1, 2, 3, 4, 5, 6.0]), 10) == 0.0
    with pytest.raises(settle.SettleError):
        settle.settle_time(t, np.array([1, 2, 3, 4, 5, 60.0]), 10)
    with pytest.raises(settle.SettleError):
        settle.settle_time(t, np.ones(5), 10)


def test_closed_loop_settles_and_the_worst_start_is_picked_in_either_order():
    p = Params.typical()
    worst, start, times = settle.settling_time(p, 10.0, errors_s=(5e-12, 25e-12), ppms=(0.0,))
    worst_r, start_r, _ = settle.settling_time(p, 10.0, errors_s=(25e-12, 5e-12), ppms=(0.0,))
    assert worst == worst_r and start == start_r == (25e-12, 0.0)
    assert times[(25e-12, 0.0)] > times[(5e-12, 0.0)] > 0
    assert 30e-9 < worst < 1.0e-6
    t, w = settle.freq_error_windows(p, 25e-12, 0.0, 1.5e-6)
    assert np.all(np.abs(w[t >= worst]) < 10.0)
    assert abs(w[t < worst][-1]) >= 10.0


def test_garbled_starts_fail():
    p = Params.typical()
    with pytest.raises(settle.SettleError):
        settle.freq_error_windows(p, float("nan"), 0.0, 1e-6)
    with pytest.raises(settle.SettleError):
        settle.freq_error_windows(p, 0.0, 0.0, 40e-9)           # no whole 16-cycle window
    with pytest.raises(settle.SettleError):
        settle.freq_error_windows(p, 0.0, 1e6, 1e-6)            # outside the control range
    with pytest.raises(settle.SettleError):
        settle.settling_time(p, 10.0, errors_s=(), ppms=(0.0,))
