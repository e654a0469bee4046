"""The model bench's measurements (benches/model_fit.py) and its deck expansion (benches/model.py):
known answers, both orders where a worst is picked, and garbled input that must fail."""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))
import model_fit as fit  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)



# ---- RESULT lines

def test_read_results_known_and_garbled():
    text = "noise\nRESULT kpd 3.5E-3\n RESULT off -1.2e-11 \nother RESULT x 1\n"
    assert fit.read_results(text, ["kpd", "off"]) == {"kpd": 3.5e-3, "off": -1.2e-11}
    with pytest.raises(fit.FitError):
        fit.read_results(text, ["kpd", "missing"])
    with pytest.raises(fit.FitError):
        fit.read_results("RESULT vh \n", ["vh"])            # a failed meas prints nothing after the name
    with pytest.raises(fit.FitError):
        fit.read_results("RESULT vh abc\n", ["vh"])
    with pytest.raises(fit.FitError):
        fit.read_results("RESULT vh 1\nRESULT vh 2\n", ["vh"])
    with pytest.raises(fit.FitError):
        fit.read_results("RESULT vh nan\n", ["vh"])


def test_read_columns(tmp_path):
    """wrdata with wr_vecnames, the scale before each vector (benches/measure.py read_table's layout)."""
    good = tmp_path / "a.txt"
    good.write_text(" frequency zre frequency zim\n1e3 1 1e3 2\n1e4 3 1e4 4\n")
    assert fit.read_columns(good, 3).tolist() == [[1e3, 1, 2], [1e4, 3, 4]]
    for body in ("frequency zre frequency zim\n1e3 1 1e3 2\n1e4 3 1e4\n", "h z h z\n1e3 1 1e3 x\n1e4 3 1e4 4\n",
                 "h z h z\n1e3 1 1e3 2\n", "h z h z\n1 nan 1 2\n2 1 2 1\n", "h z h z\n1e3 1 1e3 2\n1e4 3 2e4 4\n",
                 "h z h z\n1e4 1 1e4 2\n1e3 3 1e3 4\n"):
        bad = tmp_path / "b.txt"
        bad.write_text(body)
        with pytest.raises(fit.FitError):
            fit.read_columns(bad, 3)
    with pytest.raises(fit.FitError):
        fit.read_columns(tmp_path / "none.txt", 3)


# ---- detector: the lock-point reading, sine zero, phase

def sampled_sine(kpd, offset, period, dts):
    return [kpd * period / (2 * math.pi) * math.sin(2 * math.pi * (d - offset) / period) for d in dts]


def two_sided(d, s_below, s_above, period=125e-12):
    """A periodic held output with slope s_below just under its zero (at d = 0) and s_above just over it."""
    d = (d + period / 2) % period - period / 2
    return period / (2 * math.pi) * math.sin(2 * math.pi * d / period) * (s_below if d < 0 else s_above)


def test_lock_point_of_a_sine():
    period = 125e-12
    dts = 14e-12 + np.array(fit.FINE_OFFSETS)
    offset, kpd, kpd_min = fit.lock_point(dts, sampled_sine(2.5e9, 14e-12, period, dts))
    assert offset == pytest.approx(14e-12, abs=1e-15)
    assert kpd == pytest.approx(2.5e9, rel=5e-3)                  # the sine's bend and the 1.5 ps chords: 0.3 %
    # the smallest local slope: the chord from 6 to 10 ps past the zero, cos(2 pi 8 / 125) of the gain
    assert kpd_min == pytest.approx(2.5e9 * (math.sin(2 * math.pi * 10 / 125) - math.sin(2 * math.pi * 6 / 125))
                                    / (2 * math.pi * 4 / 125), rel=1e-9)
    assert kpd_min < 0.95 * kpd


@pytest.mark.parametrize("s_below, s_above", [(1.5e9, 3.0e9), (3.0e9, 1.5e9)])
@pytest.mark.parametrize("shift", [0.0, 0.001e-12, -0.001e-12, 0.75e-12, 1.9e-12])
def test_lock_point_two_sided_both_orders(s_below, s_above, shift):
    """Fine points placed around a coarse zero that lies `shift` off the true one (on a point, 0.001 ps
    either side of it, between two): the figure is the two sides' mean within 10 %, not one side (33 % off); the
    smallest local slope is the lower side. (A kink inside a segment between two fine points 3 ps apart moves
    the interpolated zero by up to 0.6 ps and reads up to 8 % under the mean: the segment's chord.)"""
    dts = np.array(fit.FINE_OFFSETS) - shift
    v = [two_sided(d, s_below, s_above) for d in dts]
    offset, kpd, kpd_min = fit.lock_point(dts, v)
    assert offset == pytest.approx(0.0, abs=0.6e-12)
    assert kpd == pytest.approx((s_below + s_above) / 2, rel=0.10)
    assert 0.85 * min(s_below, s_above) < kpd_min <= min(s_below, s_above)     # the sine bends 12 % by 10 ps
    # the figure moves continuously with the zero: 0.002 ps of shift moves it by under 0.1 %
    _, k2, _ = fit.lock_point(dts + 0.002e-12, v)
    assert k2 == pytest.approx(kpd, rel=1e-3)


def test_lock_point_scale_sign_and_garbled():
    dts = np.array(fit.FINE_OFFSETS) + 9e-12
    v = np.array(sampled_sine(2e9, 9e-12, 125e-12, dts))
    _, k1, m1 = fit.lock_point(dts, v)
    _, k2, m2 = fit.lock_point(dts, 2 * v)
    assert k2 == pytest.approx(2 * k1) and m2 == pytest.approx(2 * m1)
    with pytest.raises(fit.FitError):
        fit.lock_point(dts, -v)                                  # falling: no rising crossing here
    with pytest.raises(fit.FitError):
        fit.lock_point(dts[::-1], v[::-1])                       # not in the order placed
    with pytest.raises(fit.FitError):
        fit.lock_point(dts, v + 1.0)                             # no crossing
    bad = v.copy()
    bad[4] = np.nan
    with pytest.raises(fit.FitError):
        fit.lock_point(dts, bad)
    with pytest.raises(fit.FitError):                            # the zero too near the points' end: no window
        fit.lock_point(dts, sampled_sine(2e9, dts[0] + 1e-12, 125e-12, dts))
    with pytest.raises(fit.FitError):
        fit.lock_point(dts[:3], v[:3])


def test_hold_share_at_the_lock_point():
    dts = [-3e-12, 0.0, 3e-12]
    assert fit.hold_share_at(1.5e-12, dts, [2.4e-9, 2.5e-9, 2.7e-9], 4e-9) == pytest.approx(2.6e-9 / 4e-9)
    assert fit.hold_share_at(0.0, dts, [2.7e-9, 2.5e-9, 2.4e-9], 4e-9) == pytest.approx(0.625)
    with pytest.raises(fit.FitError):
        fit.hold_share_at(5e-12, dts, [2.4e-9, 2.5e-9, 2.7e-9], 4e-9)        # outside the points
    with pytest.raises(fit.FitError):
        fit.hold_share_at(0.0, dts, [4.4e-9, 4.5e-9, 4.7e-9], 4e-9)          # longer than the period
    with pytest.raises(fit.FitError):
        fit.hold_share_at(0.0, dts, [2.4e-9, float("nan"), 2.7e-9], 4e-9)


def test_sine_zero_and_phase_for_offset():
    period = 125e-12
    dts = np.array([38.2, 7.0, -24.3, -55.7]) * 1e-12
    v = sampled_sine(3.5e9, 14.5e-12, period, dts)
    assert fit.sine_zero(dts, v, period) == pytest.approx(14.5e-12, abs=1e-15)
    v_off = [y + 0.01 for y in v]                                # an offset moves the zero earlier
    assert fit.sine_zero(dts, v_off, period) < 14.5e-12
    # dt = C - ph/360 T: C = 38.2 ps for these points
    phs = [0.0, 90.0, 180.0, 270.0]
    dts_ph = [fit.wrap(38.2e-12 - ph / 360 * period, period) for ph in phs]
    ph = fit.phase_for_offset(phs, dts_ph, period, 10e-12)
    assert fit.wrap(38.2e-12 - ph / 360 * period, period) == pytest.approx(10e-12, abs=1e-16)
    with pytest.raises(fit.FitError):
        fit.sine_zero(dts, [1.0, 1.1, 1.2, 1.05], period)          # never crosses zero
    with pytest.raises(fit.FitError):
        fit.phase_for_offset(phs, [0.0, 0.0, 0.0, 0.0], period, 0.0)   # points that disagree


# ---- loop filter

def test_fit_filter_known_answer_and_halved_resistor():
    f = np.logspace(4, 9, 60)
    for r, c1, c2 in ((9e3, 8e-12, 0.1e-12), (4.5e3, 8e-12, 0.1e-12), (5e3, 30e-12, 2e-12)):
        z = 1 / fit.admittance_rc(f, r, c1, c2)
        got = fit.fit_filter(f, z)
        assert got == pytest.approx((r, c1, c2), rel=1e-4)


def test_fit_filter_refuses_garbled():
    f = np.logspace(4, 9, 60)
    z = 1 / fit.admittance_rc(f, 9e3, 8e-12, 0.1e-12)
    with pytest.raises(fit.FitError):
        fit.fit_filter(f[:3], z[:3])
    with pytest.raises(fit.FitError):
        fit.fit_filter(f[::-1], z)
    bad = z.copy()
    bad[10] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_filter(f, bad)
    with pytest.raises(fit.FitError):
        fit.fit_filter(f, 1 / (2j * np.pi * f * 1e-12) + 1e3 * np.sin(f))   # not an R-C1 || C2 node
    with pytest.raises(fit.FitError):
        fit.fit_filter(f, -z)                                                # inductive: wrong sign


# ---- bank table

def test_bank_table_known_tank():
    inductance, c0 = 0.7e-9, 0.45e-12
    bits = [4.5e-15 * 2 ** k for k in range(5)]
    c_code = {0: -0.1e-12, **{1 << k: -0.1e-12 + bits[k] for k in range(5)}}   # .ac offset cancels

    def f_of(code):
        dc = sum(b for k, b in enumerate(bits) if code >> k & 1)
        return 1 / (2 * math.pi * math.sqrt(inductance * (c0 + dc)))

    freqs, ind, cc0, got_bits = fit.bank_table(c_code, {0: f_of(0), 31: f_of(31)})
    assert ind == pytest.approx(inductance, rel=1e-9) and cc0 == pytest.approx(c0, rel=1e-9)
    assert freqs[13] == pytest.approx(f_of(13), rel=1e-12)
    assert freqs == sorted(freqs, reverse=True)
    # anchors given in either order
    assert fit.bank_table(c_code, {31: f_of(31), 0: f_of(0)})[0] == pytest.approx(freqs)
    with pytest.raises(fit.FitError):
        fit.bank_table(c_code, {0: f_of(31), 31: f_of(0)})            # the heavier code higher: garbled
    with pytest.raises(fit.FitError):
        fit.bank_table({0: 1e-13, 1: 0.9e-13, 2: 2e-13, 4: 3e-13, 8: 4e-13, 16: 5e-13}, {0: 8e9, 31: 7e9})
    with pytest.raises(fit.FitError):
        fit.bank_table({0: 1e-13}, {0: 8e9, 31: 7e9})


# ---- helper dead zone

def step_pump(offsets, dz_neg, dz_pos, q_neg, q_pos):
    return [q_pos if o > dz_pos else (-q_neg if o < -dz_neg else 1e-18) for o in offsets]


def test_dead_zone_fixed_charge_both_orders():
    offs = [-1e-9, -300e-12, -200e-12, -100e-12, 100e-12, 200e-12, 300e-12, 1e-9]
    fine = [-165e-12, -135e-12, 235e-12, 265e-12]
    q = step_pump(offs + fine, 150e-12, 250e-12, 300e-15, 280e-15)
    neg, pos = fit.dead_zone(offs + fine, q, (300e-15, 280e-15))
    assert 135e-12 <= neg <= 165e-12 and 235e-12 <= pos <= 265e-12
    q = step_pump(offs + fine, 250e-12, 150e-12, 300e-15, 280e-15)   # sides swapped
    neg2, pos2 = fit.dead_zone(offs + fine, q, (300e-15, 280e-15))
    assert neg2 > pos2
    assert bench.fit.worst_of([neg, pos], "min") == pytest.approx(min(neg, pos))
    assert fit.worst_of([3.0, 1.0, 2.0], "min") == 1.0 and fit.worst_of([1.0, 3.0, 2.0], "max") == 3.0


def test_dead_zone_proportional_pump():
    """A pump of 28 uA x (|offset| - 330 ps): the tenth of its charge at 1 ns sits near the edge."""
    offs = np.array([-1e-9, -400e-12, -300e-12, -200e-12, 200e-12, 300e-12, 400e-12, 1e-9])
    q = np.sign(offs) * 28e-6 * np.maximum(np.abs(offs) - 330e-12, 0)
    neg, pos = fit.dead_zone(offs, q, (-q[0], q[-1]))
    assert neg == pytest.approx(330e-12 + 0.1 * 670e-12, rel=0.02) and pos == pytest.approx(neg)


def test_dead_zone_refuses_garbled():
    offs = [-1e-9, -300e-12, -100e-12, 100e-12, 300e-12, 1e-9]
    with pytest.raises(fit.FitError):     # the positive side pumps down: swapped sign
        fit.dead_zone(offs, [-3e-13, -3e-13, 0, 0, -3e-13, -3e-13], (3e-13, 3e-13))
    with pytest.raises(fit.FitError):     # no point inside the dead zone
        fit.dead_zone(offs, [-3e-13, -3e-13, -3e-13, 3e-13, 3e-13, 3e-13], (3e-13, 3e-13))
    with pytest.raises(fit.FitError):
        fit.dead_zone(offs, [0, 0, 0], (3e-13, 3e-13))
    with pytest.raises(fit.FitError):
        fit.dead_zone(offs, [-3e-13, -3e-13, 0, 0, 3e-13, float("nan")], (3e-13, 3e-13))


# ---- deck expansion: named ports in the netlist's order

NETLIST = """* cells
.subckt refbuf VDD VSS ref_in
+ ref_ck ref4
.ends
.subckt cp VDD VSS up dn en pre ib vctrl
.ends
"""


def test_subckt_ports_and_expand():
    ports = bench.subckt_ports(NETLIST)
    assert ports["refbuf"] == ["VDD", "VSS", "ref_in", "ref_ck", "ref4"]
    deck = ("*@ xrb refbuf VDD=vdd VSS=0 ref_in=a rst_n=en ref_ck=b ref4=c\n"
            "*@ xcp cp VDD=vdd VSS=0 up=u dn=d en=e pre=p ib=i vctrl=v\n"
            "*@if-no refbuf.rst_n rload x 0 1k\n*@if-no cp.pre rpre y 0 1k\n")
    out = bench.expand(deck, ports).splitlines()
    assert out == ["xrb vdd 0 a b c refbuf", "xcp vdd 0 u d e p i v cp", "rload x 0 1k"]
    with pytest.raises(bench.BenchError):      # a port of the cell left open
        bench.expand("*@ xrb refbuf VDD=vdd VSS=0 ref_in=a ref_ck=b\n", ports)
    with pytest.raises(bench.BenchError):      # a port the cell does not have and that is no agreed change
        bench.expand("*@ xrb refbuf VDD=vdd VSS=0 ref_in=a ref_ck=b ref4=c bogus=d\n", ports)
    with pytest.raises(bench.BenchError):
        bench.expand("*@ xq nokit_cell A=b\n", ports)
    with pytest.raises(bench.BenchError):
        bench.expand("*@ xrb refbuf VDD\n", ports)


def test_jitter_shares_add_up():
    from model.params import Params
    p = Params.typical()
    n = {"in2": 5e-22, "q_max": 2.8e-13, "gamma_rms": 0.7, "v_reset2": 3e-8, "s_hold": 4.5e-18, "ota_f": np.logspace(3, 9, 61),
         "ota_i2": np.full(61, 7e-24), "sigma_ref": 12e-15}
    j = bench.jitter(p, n, 27.0)
    parts = [v for k, v in j.items() if k not in ("total", "vco_free_1mhz_dbc")]
    assert j["total"] == pytest.approx(math.sqrt(sum(x * x for x in parts)), rel=1e-6)
    n2 = dict(n, in2=4 * n["in2"])
    assert bench.jitter(p, n2, 27.0)["vco"] == pytest.approx(2 * j["vco"], rel=1e-6)


# ---- agreement: the comparison of a run's phases with the plant's

def test_compare_with_itself_and_with_a_wrong_model():
    import dataclasses
    from model.params import Params
    p = Params.typical()
    band, f_start = 15, p.f_target * (1 + 5e-6)
    phases, _ = bench.model_phases(p, band, f_start, p.offset_s + 30e-12, 120)
    same = bench.compare(p, band, f_start, phases)
    assert same["step_error_pct"] < 1e-6 and same["start_error_ps"] == pytest.approx(30, abs=1)
    slow = dataclasses.replace(p, gm_s=p.gm_s / 2)           # a model with half the loop gain
    assert bench.compare(slow, band, f_start, phases)["step_error_pct"] > 10
    with pytest.raises(bench.BenchError):
        bench.compare(p, band, f_start, phases[:5])
    with pytest.raises(bench.BenchError):
        bench.compare(p, band, f_start, np.full(20, p.offset_s))      # no step
    garbled = phases.copy()
    garbled[3] = np.nan
    with pytest.raises(bench.BenchError):
        bench.compare(p, band, f_start, garbled)


# ---- impulse sensitivity function from kicks

def kicked_sine(f0, kick_times, gamma, dq, t_end, points_per_cycle=100):
    """A sine whose phase steps by gamma(phase) dq at each kick (phase in cycles after a rising zero)."""
    t = np.arange(0, t_end, 1 / (f0 * points_per_cycle))
    phase = np.zeros_like(t)
    total = 0.0
    for tk in kick_times:
        x = (tk * f0) % 1.0                          # phase of the unkicked sine (the reference)
        total += gamma(x) * dq
        phase[t >= tk] = total
    return t, np.sin(2 * np.pi * f0 * t + phase), np.sin(2 * np.pi * f0 * t)


def test_isf_of_a_sinusoidal_tank():
    f0, dq = 8e9, 0.005
    per = 1 / f0
    kicks = [1e-9 + k * (3 + 1 / 20) * per for k in range(20)]
    t, vk, vr = kicked_sine(f0, kicks, lambda x: -math.sin(2 * math.pi * x), dq, kicks[-1] + 4 * per)
    rms, phases, gammas = fit.isf_from_kicks(t, vk, t, vr, kicks, f0, dq)
    assert rms == pytest.approx(1 / math.sqrt(2), rel=0.03)
    for x, g in zip(phases, gammas):
        assert g == pytest.approx(-math.sin(2 * math.pi * x), abs=0.03)
    # a kick of twice the charge read as the same charge: twice the ISF (a factor of 2 shows)
    t, vk2, _ = kicked_sine(f0, kicks, lambda x: -2 * math.sin(2 * math.pi * x), dq, kicks[-1] + 4 * per)
    assert fit.isf_from_kicks(t, vk2, t, vr, kicks, f0, dq)[0] == pytest.approx(2 / math.sqrt(2), rel=0.03)


def test_isf_refuses_garbled():
    f0 = 8e9
    per = 1 / f0
    kicks = [1e-9 + k * 3.05 * per for k in range(4)]
    t, vk, vr = kicked_sine(f0, kicks, lambda x: 0.5, 0.005, kicks[-1] + 4 * per)
    with pytest.raises(fit.FitError):
        fit.isf_from_kicks(t, vk, t, vr, kicks[::-1], f0, 0.005)
    with pytest.raises(fit.FitError):
        fit.isf_from_kicks(t, vk, t, vr, [0.0] + kicks[1:], f0, 0.005)      # a kick before the first edge
    bad = vk.copy()
    bad[100] = np.nan
    with pytest.raises(fit.FitError):
        fit.isf_from_kicks(t, bad, t, vr, kicks, f0, 0.005)
    with pytest.raises(fit.FitError):
        fit.crossings(t[:50], np.ones(50))


def test_bench_without_signoff_fails_plainly():
    import os
    import subprocess
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    for mode in ("model", "agreement"):
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), mode], capture_output=True, text=True,
                              env=env, cwd=ROOT)
        assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr
    assert callable(bench.agreement) and callable(bench.measure) and callable(bench.model_figures)


def test_dead_zone_partial_pulses_not_monotonic():
    """Near the edge a partial pulse may read 4.0 fC at 300 ps and 3.2 fC at 301 ps (seen at fast): the edge
    is taken past the outermost point below the level."""
    offs = [100e-12, 200e-12, 271e-12, 300e-12, 301e-12, 1e-9, -100e-12, -1e-9]
    q = [0.0, 0.0, 2.4e-15, 4.0e-15, 3.2e-15, 34.8e-15, 0.0, -40e-15]
    neg, pos = fit.dead_zone(offs, q, (40e-15, 34.8e-15))
    assert 301e-12 < pos < 1e-9
    assert 100e-12 < neg < 1e-9


def test_thevenin_of_the_preset():
    # a 0.6 V source behind 4 kohm held at 0.3 V and 0.9 V: it drives +75 uA, then -75 uA into the node,
    # so the ammeter from the holding source reads -75 uA, then +75 uA
    v, r = fit.thevenin(0.3, -75e-6, 0.9, 75e-6)
    assert v == pytest.approx(0.6) and r == pytest.approx(4e3)
    v, r = fit.thevenin(0.3, -20e-6, 0.9, 130e-6)       # unequal: 0.38 V behind 4 kohm
    assert v == pytest.approx(0.38) and r == pytest.approx(4e3)
    with pytest.raises(fit.FitError, match="no restoring source"):
        fit.thevenin(0.3, 75e-6, 0.9, -75e-6)            # the sign the other way: a negative resistance
    with pytest.raises(fit.FitError):
        fit.thevenin(0.9, -75e-6, 0.3, 75e-6)
    with pytest.raises(fit.FitError):
        fit.thevenin(0.3, float("nan"), 0.9, 75e-6)


def test_failed_lines_singular_matrix_only_without_a_completed_stepping():
    stepped = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node xd.n1\n\n"
               "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 81\n")
    assert bench.failed_lines(stepped) == []
    stuck = "Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node xd.n1\nNo. of Data Rows : 1\n"
    assert bench.failed_lines(stuck) == ["Warning: singular matrix:  check node xd.n1"]
    assert bench.failed_lines("Error: measure  vh  find(AT) : out of interval\nNote: Dynamic gmin stepping completed\n") \
        == ["Error: measure  vh  find(AT) : out of interval"]
    assert bench.failed_lines("doAnalyses: TRAN:  Timestep too small\n") == ["doAnalyses: TRAN:  Timestep too small"]
    assert bench.failed_lines("No. of Data Rows : 12\nngspice-45 done\n") == []


# ---- OTA pole and the noise conversions of the bench

def one_pole(f, gm0, pole):
    return gm0 / (1 + 1j * np.asarray(f) / pole)


@pytest.mark.parametrize("pole", [97e6, 48.5e6, 400e6])
def test_ota_pole_of_a_single_pole(pole):
    f = np.logspace(3, 9, 61)
    lag, got = bench.ota_pole(f, one_pole(f, 100e-6, pole))
    assert lag == pytest.approx(math.degrees(math.atan(4e6 / pole)), rel=1e-3)
    assert got == pytest.approx(pole, rel=2e-3)          # interpolated between the .ac points at 4 MHz
    # the sign of the transconductance does not move the lag (its phase is taken against the lowest point)
    assert bench.ota_pole(f, -one_pole(f, 100e-6, pole))[1] == pytest.approx(got, rel=1e-9)


def test_ota_pole_refuses_no_lag_a_lead_and_garbled():
    f = np.logspace(3, 9, 61)
    with pytest.raises(bench.BenchError, match="no pole"):
        bench.ota_pole(f, np.full(61, 100e-6 + 0j))                          # no lag at all
    with pytest.raises(bench.BenchError, match="no pole"):
        bench.ota_pole(f, 100e-6 * (1 + 1j * f / 97e6))                     # a lead (a zero)
    with pytest.raises(bench.BenchError, match="no pole"):
        bench.ota_pole(f, one_pole(f, 100e-6, 4e6 / math.tan(math.radians(0.009))))   # 0.009 degree of lag
    with pytest.raises(bench.BenchError):
        bench.ota_pole(f[:20], one_pole(f[:20], 100e-6, 97e6))              # the sweep ends under 4 MHz
    bad = one_pole(f, 100e-6, 97e6)
    bad[30] = np.nan
    with pytest.raises(bench.BenchError):
        bench.ota_pole(f, bad)


def test_noise_conversions_known_answers():
    f = np.array([1e3, 1e6, 125e6, 1e9])
    # the tank's current density at f0 and the held output's at f_ref / 2: the spectrum's value, squared
    assert bench.tank_noise_current2(np.array([7.8e9, 8.2e9]), np.array([2e-11, 4e-11]), 8e9) == pytest.approx(9e-22)
    assert bench.hold_noise_density(f, np.array([1e-8, 2e-8, 3e-8, 4e-8]), 250e6) == pytest.approx(9e-16)
    with pytest.raises(bench.BenchError):
        bench.tank_noise_current2(np.array([7.8e9, 7.9e9]), np.array([2e-11, 4e-11]), 8e9)   # f0 outside
    # the OTA's output current: its voltage across the 100 kohm load
    i2 = bench.ota_noise_current2(f, np.array([1e-6, 2e-6, 2e-6, 1e-6]))
    assert i2 == pytest.approx(np.array([1e-22, 4e-22, 4e-22, 1e-22]))
    assert bench.ota_noise_current2(f, np.full(4, 1e-6), rload=50e3) == pytest.approx(np.full(4, 4e-22))
    for bad in ([1e-6, 0.0, 1e-6, 1e-6], [1e-6, -1e-7, 1e-6, 1e-6], [1e-6, np.nan, 1e-6, 1e-6]):
        with pytest.raises(bench.BenchError):
            bench.ota_noise_current2(f, np.array(bad))


def test_ota_noise_density_log_log_and_refusals():
    ota_f = np.logspace(3, 9, 7)
    flicker = 1e-18 / ota_f                                       # a 1/f density: exact in log-log
    band = np.logspace(4, 8, 9)
    assert bench.ota_noise_density(band, ota_f, flicker) == pytest.approx(1e-18 / band, rel=1e-9)
    for bad in (0.0, -1e-24):
        garbled = flicker.copy()
        garbled[3] = bad
        with pytest.raises(bench.BenchError, match="zero or negative"):
            bench.ota_noise_density(band, ota_f, garbled)
    with pytest.raises(bench.BenchError):
        bench.ota_noise_density(np.logspace(2, 8, 9), ota_f, flicker)     # the band starts under the spectrum


def test_ref_timing_sigma_flat_spectrum():
    f = np.linspace(100e6, 1.125e9, 42)                           # 125 MHz .. 1.125 GHz holds 1 GHz of band
    sv = np.full(len(f), 1e-9)
    sigma_t, sigma_v = bench.ref_timing_sigma(f, sv, 1e10, 250e6)
    inside = f[f >= 125e6]
    assert sigma_v == pytest.approx(1e-9 * math.sqrt(inside[-1] - inside[0]), rel=1e-9)
    assert sigma_t == pytest.approx(sigma_v / 1e10)
    assert bench.ref_timing_sigma(f, sv, 2e10, 250e6)[0] == pytest.approx(sigma_t / 2)   # twice the slope
    with pytest.raises(bench.BenchError):
        bench.ref_timing_sigma(f, sv, -1e10, 250e6)
    with pytest.raises(bench.BenchError):
        bench.ref_timing_sigma(np.linspace(1e6, 100e6, 5), sv[:5], 1e10, 250e6)   # nothing at or above 125 MHz


def test_noise_spectra_is_what_jitter_integrates():
    from model.params import Params
    p = Params.typical()
    n = {"in2": 5e-22, "q_max": 2.8e-13, "gamma_rms": 0.7, "v_reset2": 3e-8, "s_hold": 4.5e-18,
         "ota_f": np.logspace(3, 9, 61), "ota_i2": np.full(61, 7e-24), "sigma_ref": 12e-15}
    f, shares, _ = bench.noise_spectra(p, n, 27.0)
    j = bench.jitter(p, n, 27.0)
    for k, v in shares.items():
        assert noise_rms(f, v, p) == pytest.approx(j[k], rel=1e-12)
    with pytest.raises(bench.BenchError):
        bench.jitter(p, dict(n, ota_i2=np.zeros(61)), 27.0)                # no clamp: a zero density fails


def noise_rms(f, v, p):
    from model import noise
    return noise.rms_jitter(f, v, p.f_target)


# ---- the run's ratio, the cells' source, integration windows, the helper's delay

def test_bench_ratio():
    assert bench.bench_ratio("model", "31") == 31 and bench.bench_ratio("model", "32.0") == 32
    assert bench.bench_ratio("agreement", "31") == 31
    with pytest.raises(bench.BenchError, match="SIGNOFF_RATIO is not set"):
        bench.bench_ratio("model", None)
    with pytest.raises(bench.BenchError, match="SIGNOFF_RATIO is not set"):
        bench.bench_ratio("model", " ")
    for bad in ("30", "31.5", "x"):
        with pytest.raises(bench.BenchError):
            bench.bench_ratio("model", bad)


def test_bench_ratio_agreement_default(monkeypatch):
    """Bench agreement's row names no ratio: the configuration's EBSC_RATIO_DEFAULT gives it; unset, it fails."""
    monkeypatch.setenv("EBSC_RATIO_DEFAULT", "32")
    assert bench.bench_ratio("agreement", None) == 32
    monkeypatch.setenv("EBSC_RATIO_DEFAULT", "31")
    assert bench.bench_ratio("agreement", "") == 31
    monkeypatch.delenv("EBSC_RATIO_DEFAULT")
    with pytest.raises(bench.BenchError):
        bench.bench_ratio("agreement", None)
    monkeypatch.setenv("EBSC_RATIO_DEFAULT", "33")
    with pytest.raises(bench.BenchError):
        bench.bench_ratio("agreement", None)


def test_cells_source():
    text = "* The cells\n* pulsegen, extracted by Magic\n.subckt pulsegen a\n.ends\n* cspd, extracted by Magic\n* bias\n"
    assert bench.cells_source(text) == "schematic, pulsegen and cspd extracted"
    assert bench.cells_source("* The cells\n* bias\n.subckt bias a\n.ends\n") == "schematic"
    assert bench.cells_source("* cspd, extracted by Magic\n") == "schematic, cspd extracted"


def test_integ_window():
    bench.integ_window(5.5e-9, 21.5e-9, 21.5e-9, "cycle 1")
    for a, b in ((-1e-9, 5e-9), (5e-9, 22e-9), (6e-9, 5e-9)):
        with pytest.raises(bench.BenchError, match="not inside the run"):
            bench.integ_window(a, b, 21.5e-9, "cycle 1")


def test_detector_stop_after_the_latest_read():
    # the latest read decides, in either order: 6.865 ns + 0.3 ns, rounded up to 0.1 ns
    assert bench.detector_stop([6.865e-9, 6.80e-9]) == pytest.approx(7.2e-9, abs=1e-15)
    assert bench.detector_stop([6.80e-9, 6.865e-9]) == pytest.approx(7.2e-9, abs=1e-15)
    assert bench.detector_stop([7.378e-9]) == pytest.approx(7.7e-9, abs=1e-15)         # slow, 2026-12-20
    assert bench.detector_stop([6.9e-9]) == pytest.approx(7.2e-9, abs=1e-15)           # on the grid: not one more
    assert bench.detector_stop([8.4e-9]) == pytest.approx(bench.DETECTOR_TSTOP)        # never past the coarse run
    # the fine runs' deck names the stop as the coarse runs' does (8.5n)
    assert f"{bench.DETECTOR_TSTOP * 1e9:.4g}" == "8.5" and f"{bench.detector_stop([6.865e-9]) * 1e9:.4g}" == "7.2"
    for bad in ([], [float("nan")], [0.0], [-1e-9], [8.5e-9], [9e-9]):
        with pytest.raises(bench.BenchError):
            bench.detector_stop(bad)


def test_read_inside():
    bench.read_inside(6.9e-9, 7.2e-9, "point 0")
    for tread in (7.2e-9, 7.5e-9, 0.0, float("nan")):
        with pytest.raises(bench.BenchError, match="not inside the run"):
            bench.read_inside(tread, 7.2e-9, "point 0")


def test_anchor_step_is_that_of_ratio_32_at_both_ratios():
    # 200 steps per cycle of 8.0 GHz, as the ratio-32 runs' own step, written alike in both decks
    assert bench.ANCHOR_STEP == pytest.approx(1 / (8e9 * 200), rel=1e-12)
    assert f"{bench.ANCHOR_STEP:.4g}" == f"{1.0 / (32 * bench.F_REF * 200):.4g}" == "6.25e-13"


def test_charge_delay():
    # a 96 uA pulse for 10 ns from 1 ns after the edge at 8 ns: centre 6 ns after the edge
    q = 96e-6 * 10e-9
    qt = 96e-6 * ((19e-9) ** 2 - (9e-9) ** 2) / 2
    assert fit.charge_delay(q, qt, 8e-9) == pytest.approx(6e-9, rel=1e-9)
    assert fit.charge_delay(-q, -qt, 8e-9) == pytest.approx(6e-9, rel=1e-9)         # a negative charge alike
    with pytest.raises(fit.FitError):
        fit.charge_delay(0.0, qt, 8e-9)
    with pytest.raises(fit.FitError):
        fit.charge_delay(q, qt, 20e-9)                                              # centre before its edge


# ---- silent defaults that fail now: the lock flag, the pump's pre port

def test_missing_lock_flag_counts_as_the_time_out(monkeypatch):
    from model.params import Params

    def no_relock(p, seeds, folder):
        return [{"seed": s, "cold_s": 25e-6, "band": 15, "relock_s": None if s == 3 else 2e-6, "droop_v": 1e-3}
                for s in range(1, seeds + 1)]
    monkeypatch.setattr(bench.run_sequence, "run", no_relock)
    out, failures = bench.model_figures(Params.typical(), "unused")
    assert out["lock_flag_missing_seed"] == 3 and not failures
    # the time-out is a bound that fails both rows (30 and 4 us)
    assert out["relock_us"] == pytest.approx(bench.run_sequence.TIMEOUT_US) and out["relock_timeouts"] == 1
    assert out["cold_start_us"] == pytest.approx(25) and out["cold_start_timeouts"] == 0
    assert bench.run_sequence.TIMEOUT_US > 30

    def no_cold_lock(p, seeds, folder):      # seed 2 never locks: no cold lock, so no relock either
        return [{"seed": s, "cold_s": None if s == 2 else 24e-6, "band": 15,
                 "relock_s": None if s == 2 else 2.5e-6, "droop_v": None if s == 2 else 1e-3}
                for s in range(1, seeds + 1)]
    monkeypatch.setattr(bench.run_sequence, "run", no_cold_lock)
    out, failures = bench.model_figures(Params.typical(), "unused")
    assert out["cold_start_us"] == pytest.approx(100) and out["cold_start_min_us"] == pytest.approx(24)
    assert out["relock_us"] == pytest.approx(100) and out["lock_flag_missing_seed"] == 2 and not failures
    assert out["cold_start_timeouts"] == 1 and out["relock_timeouts"] == 1 and out["relock_droop_mv"] == pytest.approx(1)

    def none_locks(p, seeds, folder):
        return [{"seed": s, "cold_s": None, "band": 0, "relock_s": None, "droop_v": None} for s in range(1, seeds + 1)]
    monkeypatch.setattr(bench.run_sequence, "run", none_locks)
    out, failures = bench.model_figures(Params.typical(), "unused")
    assert any("no seed locked" in f for f in failures) and "relock_droop_mv" not in out


    def cannot_run(p, seeds, folder):
        raise bench.run_sequence.SequenceError("iverilog is not on PATH")
    monkeypatch.setattr(bench.run_sequence, "run", cannot_run)
    out, failures = bench.model_figures(Params.typical(), "unused")
    assert any("iverilog" in f for f in failures) and "cold_start_us" not in out


def test_sequence_time_out_is_the_bench_s():
    text = (Path(bench.__file__).resolve().parent.parent / "tb" / "test_sequence.py").read_text()
    assert f"TIMEOUT_US = {bench.run_sequence.TIMEOUT_US!r}" in text


def test_sequence_figures_are_the_worst_of_the_seeds(monkeypatch):
    from model.params import Params

    def seeds(p, n, folder):
        return [{"seed": s, "cold_s": (20 + s) * 1e-6, "band": 14 + s % 2, "relock_s": (3 - s * 0.1) * 1e-6,
                 "droop_v": -1e-3 * s} for s in range(1, n + 1)][::1]
    monkeypatch.setattr(bench.run_sequence, "run", seeds)
    out, failures = bench.model_figures(Params.typical(), "unused")
    n = bench.SEEDS
    assert out["cold_start_us"] == pytest.approx(20 + n) and out["cold_start_min_us"] == pytest.approx(21)
    assert out["relock_us"] == pytest.approx(2.9) and out["relock_min_us"] == pytest.approx(3 - n * 0.1)
    assert out["relock_droop_max_mv"] == pytest.approx(-n) and out["search_band_spread"] == 1


def test_preset_needs_the_pre_port():
    class Stub:
        ports = {"cp": ["VDD", "VSS", "up", "dn", "en", "ib", "vctrl"]}
    blocks = bench.Blocks(Stub())
    with pytest.raises(bench.BenchError, match="no pre port"):
        blocks.preset()
