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
    good = tmp_path / "a.txt"
    good.write_text("frequency zre zim\n1e3 1 2\n1e4 3 4\n")
    assert fit.read_columns(good, 3).tolist() == [[1e3, 1, 2], [1e4, 3, 4]]
    for body in ("frequency zre zim\n1e3 1 2\n1e4 3\n", "h\n1e3 1 x\n1e4 3 4\n", "h\n1e3 1 2\n", "h\n1 nan 2\n2 1 1\n"):
        bad = tmp_path / "b.txt"
        bad.write_text(body)
        with pytest.raises(fit.FitError):
            fit.read_columns(bad, 3)
    with pytest.raises(fit.FitError):
        fit.read_columns(tmp_path / "none.txt", 3)


# ---- detector: zero crossing, slope, sine zero, phase

def sampled_sine(kpd, offset, period, dts):
    return [kpd * period / (2 * math.pi) * math.sin(2 * math.pi * (d - offset) / period) for d in dts]


def test_zero_crossing_known_slope_and_offset():
    period = 125e-12
    dts = np.arange(16) * period / 16 - period / 2
    v = sampled_sine(2.5e9, 14e-12, period, dts)
    x0, slope = fit.zero_crossing(dts, v)
    assert x0 == pytest.approx(14e-12, abs=0.3e-12)
    # the chord over 7.8 ps of a sine: sin(x)/x low by about 1 %
    assert slope == pytest.approx(2.5e9, rel=0.015)
    # the order of the points does not matter
    rev = fit.zero_crossing(dts[::-1], v[::-1])
    assert rev == pytest.approx((x0, slope))
    # a swapped sign has its rising zero half a period away
    x1, s1 = fit.zero_crossing(dts, [-y for y in v])
    assert abs(abs(x1 - x0) - period / 2) < 0.5e-12 and s1 > 0


def test_zero_crossing_refuses_garbled():
    with pytest.raises(fit.FitError):
        fit.zero_crossing([0, 1, 2, 3], [1, 2, 3, 4])            # no crossing
    with pytest.raises(fit.FitError):
        fit.zero_crossing([0, 1, 2, 3, 4], [-1, 1, -1, 1, 2])    # two rising crossings
    with pytest.raises(fit.FitError):
        fit.zero_crossing([0, 1, 2], [-1, float("nan"), 1])
    with pytest.raises(fit.FitError):
        fit.zero_crossing([0, 1, 1], [-1, 0, 1])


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


def test_hold_share():
    assert fit.hold_share(0.0, [-1e-9, 2.5e-9, 6e-9], 4e-9) == pytest.approx(0.625)
    with pytest.raises(fit.FitError):
        fit.hold_share(0.0, [-1e-9], 4e-9)
    with pytest.raises(fit.FitError):
        fit.hold_share(0.0, [5e-9], 4e-9)                         # longer than the period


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


def test_crossing_time():
    t = np.linspace(0, 1e-9, 101)
    v = np.sin(2 * np.pi * 2e9 * t)
    assert fit.crossing_time(t, v, 0.0, "fall") == pytest.approx(0.25e-9, abs=1e-13)
    assert fit.crossing_time(t, v, 0.0, "rise", after=0.1e-9) == pytest.approx(0.5e-9, abs=1e-13)
    with pytest.raises(fit.FitError):
        fit.crossing_time(t, v, 2.0)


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
