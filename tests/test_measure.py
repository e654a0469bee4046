"""Tests of benches/measure.py: signals with known answers, and inputs that must fail."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure as m  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def uneven_grid(t_end, n, seed=1):
    """A strictly increasing, non-uniform time grid from 0 to t_end, as an ngspice run gives."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, n)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t * (t_end / t[-1])


def pulse_train(durations, start_high=True, edge=1e-12):
    """A +-1 V waveform whose level flips after each duration, through linear edges of `edge` s
    centred on each flip: every zero crossing sits exactly on a flip, every pulse is its duration."""
    level = 1.0 if start_high else -1.0
    t, v = [0.0], [level]
    now = 0.0
    for d in durations:
        now += d
        t += [now - edge / 2, now + edge / 2]
        v += [level, -level]
        level = -level
    t.append(now + 100e-12)
    v.append(level)
    return np.array(t), np.array(v)


# ---- read_table

def test_read_table_ngspice_layout():
    # wrdata_divider.txt was written by ngspice from wrdata_divider.sp: v(a) = t / 1 ns, v(b) = v(a) / 2
    t, (va, vb) = m.read_table(CASES / "wrdata_divider.txt", 2)
    assert len(t) == 59 and t[0] == 0.0 and t[-1] == pytest.approx(1e-9)
    assert va == pytest.approx(t / 1e-9, abs=1e-9)
    assert vb == pytest.approx(va / 2, abs=1e-9)
    # v(b) reaches 0.25 V, and v(a) 0.5 V, at 0.5 ns
    assert m.crossings(t, vb, 0.25) == pytest.approx([0.5e-9], abs=1e-18)
    assert len(m.crossings(t, vb, 0.25, "fall")) == 0


def test_read_table_with_vector_names():
    t, (va, vb) = m.read_table(CASES / "wrdata_divider_names.txt", 2)
    t0, (va0, vb0) = m.read_table(CASES / "wrdata_divider.txt", 2)
    assert np.array_equal(t, t0) and np.array_equal(va, va0) and np.array_equal(vb, vb0)


@pytest.mark.parametrize("ncols", [1, 3])
def test_read_table_wrong_vector_count(ncols):
    with pytest.raises(MeasureError, match="columns"):
        m.read_table(CASES / "wrdata_divider.txt", ncols)


def write(tmp_path, text, name="w.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


GOOD = "0 0 0 1\n1e-12 0.5 1e-12 2\n2e-12 1 2e-12 3\n"


def test_read_table_good_small(tmp_path):
    t, (a, b) = m.read_table(write(tmp_path, GOOD), 2)
    assert list(t) == [0, 1e-12, 2e-12] and list(a) == [0, 0.5, 1] and list(b) == [1, 2, 3]


@pytest.mark.parametrize("text, why", [
    ("", "data lines"),
    ("0 0 0 1\n", "data lines"),
    ("0 0 0 1\n1e-12 0.5 1e-12 x2\n", "non-numeric"),
    ("0 0 0 1\n1e-12 0.5 1e-12\n", "columns"),
    ("0 0 0 1\n1e-12 0.5 1e-12 2 7\n", "columns"),
    ("0 0 0 1\n2e-12 0.5 2e-12 2\n1e-12 1 1e-12 3\n", "does not increase"),
    ("0 0 0 1\n1e-12 0.5 1e-12 2\n1e-12 1 1e-12 3\n", "does not increase"),
    ("0 0 0 1\n1e-12 nan 1e-12 2\n", "non-finite"),
    ("0 0 0 1\n1e-12 0.5 3e-12 2\n", "scale column"),
    ("time v(a) time v(b)\n0 0 0 1\ntime v(a) time v(b)\n1e-12 1 1e-12 2\n", "non-numeric"),
])
def test_read_table_garbled(tmp_path, text, why):
    with pytest.raises(MeasureError, match=why):
        m.read_table(write(tmp_path, text), 2)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        m.read_table(tmp_path / "absent.txt", 2)


# ---- crossings and frequency

F = 1.25e9
PHASE = 0.7  # rad


def sine(t_end=8e-9, n=40000, f=F, phase=PHASE):
    t = uneven_grid(t_end, n)
    return t, np.sin(2 * np.pi * f * t + phase)


def test_crossings_rise_fall_both():
    t, v = sine()
    rises = m.crossings(t, v, 0.0, "rise")
    falls = m.crossings(t, v, 0.0, "fall")
    k = np.arange(1, 1 + len(rises))
    assert rises == pytest.approx((k - PHASE / (2 * np.pi)) / F, abs=1e-15)
    k = np.arange(len(falls))
    assert falls == pytest.approx((k + 0.5 - PHASE / (2 * np.pi)) / F, abs=1e-15)
    both = m.crossings(t, v, 0.0, "both")
    assert np.array_equal(both, np.sort(np.concatenate((rises, falls))))


def test_crossings_level():
    t, v = sine()
    rises = m.crossings(t, v, 0.5, "rise")
    # sin(x) = 0.5 rising at x = pi/6 (+ 2 pi, since the phase starts past pi/6); falling at 5 pi/6
    assert rises[0] == pytest.approx((2 * np.pi + np.pi / 6 - PHASE) / (2 * np.pi * F), abs=1e-15)
    falls = m.crossings(t, v, 0.5, "fall")
    assert falls[0] == pytest.approx((5 * np.pi / 6 - PHASE) / (2 * np.pi * F), abs=1e-15)


def test_crossings_none_is_empty():
    t = np.linspace(0, 1e-9, 10)
    assert len(m.crossings(t, np.full(10, 0.3), 0.0)) == 0


@pytest.mark.parametrize("t, v, why", [
    ([0, 2e-12, 1e-12], [0, 1, -1], "does not increase"),
    ([0, 1e-12, 2e-12], [0, float("nan"), -1], "non-finite"),
    ([0, 1e-12, 2e-12], [0, 1], "points"),
    ([0], [0], "at least 2"),
])
def test_crossings_garbled(t, v, why):
    with pytest.raises(MeasureError, match=why):
        m.crossings(t, v)


def test_crossings_bad_edge():
    t, v = sine()
    with pytest.raises(MeasureError, match="edge"):
        m.crossings(t, v, 0.0, "up")


def test_frequency():
    t, v = sine()
    assert m.frequency(t, v, 1e-9, 7e-9) == pytest.approx(F, rel=1e-9)
    # a level off the middle keeps the frequency
    assert m.frequency(t, v, 1e-9, 7e-9, level=0.5) == pytest.approx(F, rel=1e-9)


def test_frequency_window_must_hold_two_rises():
    t, v = sine()
    with pytest.raises(MeasureError, match="rising crossings"):
        m.frequency(t, v, 1.0e-9, 1.5e-9)


@pytest.mark.parametrize("t0, t1", [(-1e-9, 7e-9), (1e-9, 9e-9), (5e-9, 2e-9)])
def test_frequency_window_outside_data(t0, t1):
    t, v = sine()
    with pytest.raises(MeasureError, match="window"):
        m.frequency(t, v, t0, t1)


def test_freq_error_ppm():
    assert m.freq_error_ppm(8.0008e9, 8.0e9) == pytest.approx(100.0, rel=1e-9)
    assert m.freq_error_ppm(7.9996e9, 8.0e9) == pytest.approx(50.0, rel=1e-9)


@pytest.mark.parametrize("f, target", [(8e9, 0.0), (float("nan"), 8e9), (8e9, "x")])
def test_freq_error_ppm_garbled(f, target):
    with pytest.raises(MeasureError):
        m.freq_error_ppm(f, target)


# ---- edge offsets

P = 125e-12


def test_edge_offsets_sign_and_value():
    edges = np.arange(40) * P
    refs = np.array([4, 20, 36]) * P
    late = m.edge_offsets(edges + 3e-12, refs, P)  # edges 3 ps after the instants
    early = m.edge_offsets(edges - 3e-12, refs, P)
    assert late == pytest.approx([3e-12] * 3, abs=1e-18)
    assert early == pytest.approx([-3e-12] * 3, abs=1e-18)


def test_edge_offsets_wrap():
    # an instant exactly between two edges: -P/2 wraps to +P/2, the interval being (-P/2, P/2]
    edges = np.array([0.0, P, 2 * P])
    assert m.edge_offsets(edges, [0.5 * P], P) == pytest.approx([P / 2], abs=1e-18)
    # edges twice the period apart (one missing): an offset of 0.8 P wraps to -0.2 P
    edges = np.array([0.0, 2 * P, 4 * P])
    assert m.edge_offsets(edges, [1.2 * P], P) == pytest.approx([-0.2 * P], abs=1e-18)


@pytest.mark.parametrize("edges, refs, period, why", [
    ([0, P, 2 * P], [3 * P], P, "outside"),
    ([0, P, 2 * P], [-1e-12], P, "outside"),
    ([0, 2 * P, P], [P], P, "do not increase"),
    ([0, P], [0.5 * P], 0.0, "period"),
    ([0], [0], P, "need 2"),
    ([0, P], [float("nan")], P, "non-finite"),
])
def test_edge_offsets_garbled(edges, refs, period, why):
    with pytest.raises(MeasureError, match=why):
        m.edge_offsets(edges, refs, period)


# ---- pulses

def test_pulse_widths_kinds_and_widths():
    t, v = pulse_train([100e-12, 60e-12, 40e-12, 70e-12], start_high=True)
    got = m.pulse_widths(t, v)
    # the first segment and the last are not complete pulses
    assert [k for k, _ in got] == ["low", "high", "low"]
    assert [w for _, w in got] == pytest.approx([60e-12, 40e-12, 70e-12], abs=1e-18)
    t, v = pulse_train([100e-12, 60e-12, 40e-12, 70e-12], start_high=False)
    assert [k for k, _ in m.pulse_widths(t, v)] == ["high", "low", "high"]


def test_pulse_widths_need_a_complete_pulse():
    t, v = pulse_train([100e-12])
    with pytest.raises(MeasureError, match="complete pulse"):
        m.pulse_widths(t, v)


# Half period 62.5 ps at 8 GHz; one short pulse of 30 ps (24 % of the period) high or low, early or late.
H = P / 2


@pytest.mark.parametrize("durations, start_high, pct", [
    ([H, H, 30e-12, H, H, H], True, 24.0),    # short low pulse, early
    ([H, H, H, H, 30e-12, H], True, 24.0),    # short high pulse, late
    ([H, H, 30e-12, H, H, H], False, 24.0),   # short high pulse, early
    ([H, 40e-12, H, H, 30e-12, H], True, 24.0),  # a 40 ps low, then the 30 ps high
    ([H, 30e-12, H, H, 40e-12, H], True, 24.0),  # a 30 ps low, then the 40 ps high
    ([H, H, H, H, H, H], True, 50.0),
])
def test_min_pulse_pct(durations, start_high, pct):
    t, v = pulse_train(durations, start_high)
    assert m.min_pulse_pct(t, v, P) == pytest.approx(pct, abs=1e-9)


def test_min_pulse_pct_garbled():
    t, v = pulse_train([H, H, H])
    with pytest.raises(MeasureError, match="period"):
        m.min_pulse_pct(t, v, 0.0)
    with pytest.raises(MeasureError, match="complete pulse"):
        m.min_pulse_pct(t[:3], v[:3], P)


# ---- sideband

FREF = 250e6
FC = 32 * FREF


def spur_signal(lower, upper, carrier=0.6, n=150000):
    t = uneven_grid(100e-9, n, seed=3)
    v = (carrier * np.cos(2 * np.pi * FC * t + 0.4)
         + lower * np.cos(2 * np.pi * (FC - FREF) * t + 1.1)
         + upper * np.sin(2 * np.pi * (FC + FREF) * t)
         + 0.05)  # an offset, which must not matter
    return t, v


@pytest.mark.parametrize("lower, upper", [(6e-3, 0.6e-3), (0.6e-3, 6e-3)])
def test_sideband_dbc_picks_the_larger(lower, upper):
    t, v = spur_signal(lower, upper)
    assert m.sideband_dbc(t, v, FC, FREF, 10 / FREF, 22 / FREF) == pytest.approx(-40.0, abs=0.02)


def test_sideband_dbc_am():
    # amplitude modulation by 2 %: each sideband is 1 % of the carrier, -40 dBc
    t = uneven_grid(100e-9, 150000, seed=4)
    v = (1 + 0.02 * np.cos(2 * np.pi * FREF * t)) * np.cos(2 * np.pi * FC * t)
    assert m.sideband_dbc(t, v, FC, FREF, 4 / FREF, 24 / FREF) == pytest.approx(-40.0, abs=0.02)


def test_sideband_dbc_garbled():
    t, v = spur_signal(6e-3, 0.6e-3)
    with pytest.raises(MeasureError, match="not an integer"):
        m.sideband_dbc(t, v, FC, FREF, 10 / FREF, 22.5 / FREF)
    with pytest.raises(MeasureError, match="window"):
        m.sideband_dbc(t, v, FC, FREF, 10 / FREF, 26 / FREF)
    with pytest.raises(MeasureError, match="f_offset"):
        m.sideband_dbc(t, v, FREF, FC, 10 / FREF, 22 / FREF)
    coarse = uneven_grid(100e-9, 1000, seed=5)
    with pytest.raises(MeasureError, match="resolve"):
        m.sideband_dbc(coarse, np.cos(2 * np.pi * FC * coarse), FC, FREF, 10 / FREF, 22 / FREF)


# ---- sidebands from crossing timing

def pm_tone(ppm, dbc, f_offset=FREF, t_end=160e-9, steps=200, seed=7):
    """A carrier ppm off FC, phase-modulated at f_offset with index beta such that J1(beta) / J0(beta) is dbc
    (the exact sideband of phase modulation), on an uneven grid of about `steps` points per carrier cycle."""
    from scipy.special import jv
    ratio = 10 ** (dbc / 20)
    beta = 2 * ratio
    for _ in range(50):                      # Newton on J1 / J0 = ratio
        g = jv(1, beta) / jv(0, beta) - ratio
        dg = (jv(1, beta * (1 + 1e-7)) / jv(0, beta * (1 + 1e-7)) - jv(1, beta) / jv(0, beta)) / (beta * 1e-7)
        beta -= g / dg
    t = uneven_grid(t_end, int(t_end * FC * steps), seed=seed)
    fc = FC * (1 + ppm * 1e-6)
    return t, np.sin(2 * np.pi * fc * t + beta * np.sin(2 * np.pi * f_offset * t + 0.7)), beta


@pytest.mark.parametrize("ppm", [1.0, -40.0, 1200.0])
def test_timing_sidebands_ignore_a_carrier_offset(ppm):
    # A -100 dBc sideband on a carrier 1, 40 and 1200 ppm off the nominal: read within 0.5 dB from the crossings,
    # while the rectangular two-cycle DFT at the nominal carrier reads the carrier's leakage instead.
    t, v, _ = pm_tone(ppm, -100.0)
    sides, dts, f_carrier = m.timing_sidebands_dbc(t, v, FC, [FREF / 4, FREF / 2, FREF], t[-1] - 128e-9, t[-1])
    assert sides[FREF] == pytest.approx(-100.0, abs=0.5)
    assert sides[FREF / 4] < -120 and sides[FREF / 2] < -120
    assert f_carrier / FC - 1 == pytest.approx(ppm * 1e-6, abs=0.05e-6)
    old = m.sideband_dbc(t, v, FC, FREF, t[-1] - 8e-9, t[-1])
    assert abs(old - (-100.0)) > 0.5


@pytest.mark.parametrize("dbc", [-40.0, -73.0])
def test_timing_sideband_formula_on_a_modulated_carrier(dbc):
    # pi fc dt: the timing deviation dt of phase modulation beta is beta / (2 pi fc); the exact sideband J1/J0
    t, v, beta = pm_tone(40.0, dbc, steps=50)
    sides, dts, _ = m.timing_sidebands_dbc(t, v, FC, [FREF], t[-1] - 128e-9, t[-1])
    assert dts[FREF] == pytest.approx(beta / (2 * np.pi * FC * (1 + 40e-6)), rel=0.01)
    assert sides[FREF] == pytest.approx(dbc, abs=0.1)
    assert m.pm_sideband_dbc(1e-15, 8e9) == pytest.approx(20 * math.log10(math.pi * 8e9 * 1e-15), abs=1e-6)


@pytest.mark.parametrize("big, small", [(FREF / 4, FREF), (FREF, FREF / 4)])
def test_timing_sidebands_read_each_offset_apart(big, small):
    t = uneven_grid(160e-9, int(160e-9 * FC * 100), seed=9)
    dt = {big: 10 ** (-50 / 20) / (np.pi * FC), small: 10 ** (-70 / 20) / (np.pi * FC)}
    trend = 20e-12 * np.exp(-t / 100e-9)                       # a settling tail, removed by the trend
    shift = trend + sum(d * np.cos(2 * np.pi * f * t) for f, d in dt.items())
    v = np.sin(2 * np.pi * FC * (t - shift))
    sides, _, _ = m.timing_sidebands_dbc(t, v, FC, [FREF / 4, FREF / 2, FREF], t[-1] - 128e-9, t[-1])
    assert sides[big] == pytest.approx(-50, abs=0.2)
    assert sides[small] == pytest.approx(-70, abs=0.3)
    assert sides[FREF / 2] < -90


def test_timing_sidebands_garbled():
    t, v, _ = pm_tone(1.0, -60.0, steps=50)
    with pytest.raises(MeasureError, match="whole number"):
        m.timing_sidebands_dbc(t, v, FC, [FREF / 4], t[-1] - 100e-9, t[-1])       # 6.25 cycles of 62.5 MHz
    gap = v.copy()
    gap[(t > 100e-9) & (t < 100.2e-9)] = 0.5                                        # a lost crossing
    with pytest.raises(MeasureError, match="missed or extra"):
        m.timing_sidebands_dbc(t, gap, FC, [FREF], t[-1] - 128e-9, t[-1])
    with pytest.raises(MeasureError):
        m.timing_sidebands_dbc(t, v, FC, [FREF], t[-1] - 128e-9, t[-1] + 1e-9)     # past the data
    with pytest.raises(MeasureError):
        m.timing_sidebands_dbc(t, np.full_like(t, 0.5), FC, [FREF], t[-1] - 128e-9, t[-1])   # no crossings
    with pytest.raises(MeasureError):
        m.pm_sideband_dbc(0.0, FC)
    with pytest.raises(MeasureError):
        m.pm_sideband_dbc(1e-11, FC)                                                # not a small deviation


def test_fm_sideband_and_tone_amplitudes():
    # 451 uV at 250 MHz on 222 MHz/V: beta = 222e6 x 451e-6 / 250e6, sideband beta / 2
    assert m.fm_sideband_dbc(222e6, 451e-6, FREF) == pytest.approx(20 * math.log10(222e6 * 451e-6 / FREF / 2))
    assert m.fm_sideband_dbc(222e6, 451e-6, FREF) == pytest.approx(-74.0, abs=0.1)
    with pytest.raises(MeasureError):
        m.fm_sideband_dbc(-1.0, 451e-6, FREF)
    t = uneven_grid(160e-9, 60000, seed=11)
    v = 0.6 + 0.01 * (t / 160e-9) ** 2 + 451e-6 * np.sin(2 * np.pi * FREF * t + 0.3) + 100e-6 * np.cos(2 * np.pi * FREF / 4 * t)
    amps = m.uniform_tone_amplitudes(t, v, [FREF / 4, FREF / 2, FREF], 32e-9, 160e-9, 2e-12)
    assert amps[FREF] == pytest.approx(451e-6, rel=1e-3)
    assert amps[FREF / 4] == pytest.approx(100e-6, rel=1e-2)
    assert amps[FREF / 2] < 1e-6
    with pytest.raises(MeasureError):
        m.uniform_tone_amplitudes(t, v, [FREF], 32e-9, 160e-9, 50e-9)


@pytest.mark.parametrize("kvco", [150e6, 250e6])
def test_kvco_regression_known_answer(kvco):
    # vctrl steps between levels each 4 ns; the oscillator follows at kvco
    bounds = np.arange(0, 41) * 4e-9
    levels = 0.6 + 0.01 * np.sin(np.arange(40) * 0.7)
    t = uneven_grid(160e-9, 400000, seed=12)
    vctrl = levels[np.minimum((t // 4e-9).astype(int), 39)]
    f = 8e9 + kvco * (vctrl - 0.6)
    v = np.sin(2 * np.pi * np.concatenate(([0], np.cumsum(f[:-1] * np.diff(t)))))
    tc = m.crossings(t, v, 0.0, "rise")
    slope, span = m.kvco_regression(t, vctrl, tc, bounds)
    assert slope == pytest.approx(kvco, rel=0.01)
    assert span == pytest.approx(levels.max() - levels.min(), rel=0.01)
    with pytest.raises(MeasureError):
        m.kvco_regression(t, np.full_like(t, 0.6), tc, bounds)


# ---- power

def test_average_power_mw():
    t = uneven_grid(80e-9, 5000, seed=6)
    # VCC 2.5 V delivering 4 mA, VDD 1.2 V delivering a current ramping 0 -> 2 mA over 0..80 ns
    i_vcc = np.full_like(t, -4e-3)
    i_vdd = -2e-3 * t / 80e-9
    p = m.average_power_mw(t, [i_vcc, i_vdd], [2.5, np.full_like(t, 1.2)], 16e-9, 80e-9)
    # 10 mW, plus 1.2 V x the ramp's mean over 16..80 ns (1.2 mA) = 1.44 mW
    assert p == pytest.approx(11.44, rel=1e-9)


def test_average_power_mw_sign():
    t = np.linspace(0, 10e-9, 11)
    # a source that takes current in (positive ngspice current) counts as negative power
    assert m.average_power_mw(t, [np.full(11, 1e-3)], [2.5], 0, 10e-9) == pytest.approx(-2.5)


def test_average_power_mw_garbled():
    t = np.linspace(0, 10e-9, 11)
    i = np.full(11, -1e-3)
    with pytest.raises(MeasureError, match="window"):
        m.average_power_mw(t, [i], [2.5], 0, 11e-9)
    with pytest.raises(MeasureError, match="points"):
        m.average_power_mw(t, [i[:5]], [2.5], 0, 10e-9)
    with pytest.raises(MeasureError, match="voltage 0 has 5 points"):
        m.average_power_mw(t, [i], [np.full(5, 2.5)], 0, 10e-9)
    with pytest.raises(MeasureError, match="counts"):
        m.average_power_mw(t, [i, i], [2.5], 0, 10e-9)
    with pytest.raises(MeasureError, match="non-finite"):
        m.average_power_mw(t, [np.where(t > 5e-9, np.nan, -1e-3)], [2.5], 0, 10e-9)


# ---- slope at zero

def test_slope_at_zero_line():
    x = np.linspace(-20, 20, 21)  # ps
    x0, slope = m.slope_at_zero(x, 2.0 * (x - 3.3))  # mV
    assert x0 == pytest.approx(3.3, abs=1e-12) and slope == pytest.approx(2.0, rel=1e-12)


def test_slope_at_zero_picks_the_sign():
    # one period of a sine: a rising zero at x = 10, a falling one at x = 60
    x = np.linspace(-12.0, 87.0, 100)
    y = np.sin(2 * np.pi * (x - 10) / 100)
    x0, slope = m.slope_at_zero(x, y, +1)
    assert x0 == pytest.approx(10.0, abs=1e-3)
    assert slope == pytest.approx(2 * np.pi / 100, rel=5e-3)  # a 4-point line on a sine
    x0, slope = m.slope_at_zero(x, y, -1)
    assert x0 == pytest.approx(60.0, abs=1e-3)
    assert slope == pytest.approx(-2 * np.pi / 100, rel=5e-3)


@pytest.mark.parametrize("x, y, why", [
    (np.linspace(0, 10, 11), np.linspace(1, 5, 11), "need exactly 1"),
    (np.linspace(0, 30, 31), np.sin(np.linspace(0, 30, 31)), "need exactly 1"),
    ([0, 2, 1, 3], [-1, -0.5, 0.5, 1], "does not increase"),
])
def test_slope_at_zero_garbled(x, y, why):
    with pytest.raises(MeasureError, match=why):
        m.slope_at_zero(x, y)


def test_slope_at_zero_bad_sign():
    with pytest.raises(MeasureError, match="sign"):
        m.slope_at_zero([0, 1], [-1, 1], 0)


# ---- worst and window

@pytest.mark.parametrize("values, pick, expected", [
    ([3.0, 1.0, 2.0], "min", (1.0, 1)),
    ([1.0, 3.0], "min", (1.0, 0)),
    ([3.0, 1.0], "min", (1.0, 1)),
    ([1.0, 3.0], "max", (3.0, 1)),
    ([3.0, 1.0], "max", (3.0, 0)),
])
def test_worst(values, pick, expected):
    assert m.worst(values, pick) == expected


@pytest.mark.parametrize("values, pick", [
    ([], "min"), ([1.0, math.nan], "min"), ([math.nan, 1.0], "max"), ([1.0], "mean"),
])
def test_worst_garbled(values, pick):
    with pytest.raises(MeasureError):
        m.worst(values, pick)


def test_window_interpolates_the_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    tw, vw = m.window(t, 10 * t, 0.5, 2.0)
    assert list(tw) == [0.5, 1.0, 2.0] and list(vw) == [5.0, 10.0, 20.0]
