"""The loop model against closed forms (model/): each tight enough to catch a factor of 2 or a swapped sign."""

import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import detector, filter as lpf, helper, loop, noise  # noqa: E402
from model.params import Params, ParamsError  # noqa: E402
from model.plant import Plant  # noqa: E402


def typical(**changes):
    return dataclasses.replace(Params.typical(), **changes)


def first_order(**changes):
    """A first-order loop: the filter a plain resistor (C1 huge, C2 and every other pole negligible), the
    held sample driving for the whole period (D = 1)."""
    return typical(c1_f=1e-3, c2_f=1e-18, ota_pole_hz=1e13, varactor_pole_hz=1e13, hold_share=1.0, **changes)


# ---- loop: bandwidth and phase margin

def test_first_order_bandwidth_discrete_closed_form():
    p = first_order()
    a = p.kpd_v_per_s * p.gm_s * p.r_ohm * p.kvco(0) / p.f_target / p.f_ref   # L(z) = a / (z - 1)
    # |a / (e^jw - 1 + a)|^2 = 1/2
    cos_w = (1 + (1 - a) ** 2 - 2 * a ** 2) / (2 * (1 - a))
    f3 = math.acos(cos_w) * p.f_ref / (2 * math.pi)
    assert loop.bandwidth(p) == pytest.approx(f3, rel=2e-3)


def test_first_order_bandwidth_continuous_limit():
    """K R / (2 pi) with K = Kpd Gm Kvco / f0, when the bandwidth is far below the reference."""
    p = first_order(gm_s=10e-6)
    k = p.kpd_v_per_s * p.gm_s * p.kvco(0) / p.f_target
    assert loop.bandwidth(p) == pytest.approx(k * p.r_ohm / (2 * math.pi), rel=0.01)


def test_bandwidth_doubles_with_gain_in_first_order_loop():
    b1 = loop.bandwidth(first_order(gm_s=10e-6))
    b2 = loop.bandwidth(first_order(gm_s=20e-6))
    assert b2 / b1 == pytest.approx(2.0, rel=0.02)


def continuous_margin(p):
    """Phase margin of L(s) = Kpd D Gm Z(s) Kvco / (f0 s) x OTA and feed poles, by closed form."""
    def l(f):
        s = 2j * np.pi * f
        z = (1 + s * p.r_ohm * p.c1_f) / (s * (p.c1_f + p.c2_f) * (1 + s * p.r_ohm * p.c1_f * p.c2_f / (p.c1_f + p.c2_f)))
        return (p.kpd_v_per_s * p.hold_share * p.gm_s * p.kvco(0) / p.f_target * z / s
                / (1 + s / (2 * np.pi * p.ota_pole_hz)) / (1 + s / (2 * np.pi * p.varactor_pole_hz)))
    f = np.logspace(4, 9, 20001)
    i = np.nonzero(np.abs(l(f)) < 1)[0][0]
    lo, hi = f[i - 1], f[i]
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(l(mid)) > 1 else (lo, mid)
    fc = math.sqrt(lo * hi)
    wu = 2 * math.pi * fc
    cs = p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
    pm = math.degrees(math.atan(wu * p.r_ohm * p.c1_f) - math.atan(wu * p.r_ohm * cs)
                      - math.atan(wu / (2 * math.pi * p.ota_pole_hz)) - math.atan(wu / (2 * math.pi * p.varactor_pole_hz)))
    return fc, pm


def test_phase_margin_continuous_limit_as_sampling_rate_grows():
    errors = []
    for f_ref in (250e6, 2.5e9, 25e9):
        p = typical(f_ref=f_ref, band_freq_hz=[32 * f_ref] * 32)
        fc, pm = loop.crossover_and_margin(p)
        fc0, pm0 = continuous_margin(p)
        assert fc == pytest.approx(fc0, rel=0.02)
        errors.append(pm0 - pm)
        # the hold's centroid delay D T / 2 costs w_c D T / 2 of phase
        assert pm0 - pm == pytest.approx(math.degrees(2 * math.pi * fc * p.hold_share / f_ref / 2), abs=0.15)
    assert abs(errors[-1]) < 0.02
    assert errors[0] > errors[1] > errors[2] > 0


def test_halved_zero_resistor_shows_in_phase_margin():
    _, pm = loop.crossover_and_margin(typical())
    _, pm_half = loop.crossover_and_margin(typical(r_ohm=2.5e3))
    assert pm - pm_half > 5


def test_open_loop_matches_continuous_at_low_frequency():
    p = typical()
    f = np.array([1e4, 1e5, 1e6])
    ratio = loop.open_loop(p, f) / loop.continuous_open_loop(p, f)
    assert np.allclose(np.abs(ratio), 1, atol=2e-3)
    assert np.all(np.abs(np.angle(ratio, deg=True)) < 1)


def test_closed_loop_sums_to_one():
    h, e = loop.closed_loop(typical(), np.array([1e5, 5e6, 5e7]))
    assert np.allclose(h + e, 1)
    assert abs(h[0]) == pytest.approx(1, abs=0.01) and abs(e[0]) < 0.05


# ---- filter

def test_filter_state_space_matches_impedance():
    p = typical(ota_pole_hz=1e13, varactor_pole_hz=1e13)
    a, b = lpf.state_matrices(p)
    for f in (1e5, 3e6, 1e8):
        s = 2j * math.pi * f
        x = np.linalg.solve(s * np.eye(4) - a, b[:, 0])
        assert x[lpf.VCTRL] == pytest.approx(lpf.impedance(s, p.r_ohm, p.c1_f, p.c2_f), rel=1e-4)


def test_discretise_integrates_a_constant_current():
    p = typical()
    a, b = lpf.state_matrices(p)
    phi, gamma, q, r = lpf.discretise(a, b, 1e-6)
    x = gamma @ np.array([0.0, 1e-6])          # 1 uA into vctrl for 1 us: 1 pC on C1 and C2
    assert p.c1_f * x[lpf.VC1] + p.c2_f * x[lpf.VCTRL] == pytest.approx(1e-12, rel=1e-6)
    assert x[lpf.VCTRL] - x[lpf.VC1] == pytest.approx(1e-6 * p.r_ohm * p.c1_f / (p.c1_f + p.c2_f), rel=0.01)
    phi, gamma, q, r = lpf.discretise(a, b, 1e-3)  # a standby's length keeps the charge too
    x = phi @ np.array([0.0, 0.6, 0.6, 0.6]) + gamma @ np.array([0.0, -1e-9])
    assert p.c1_f * (0.6 - x[lpf.VC1]) + p.c2_f * (0.6 - x[lpf.VCTRL]) == pytest.approx(1e-12, rel=1e-6)


# ---- detector

def test_detector_slope_zero_and_sign():
    t = 125e-12
    kpd, off = 2.5e9, 18e-12
    assert detector.held_output(off, t, kpd, off) == pytest.approx(0, abs=1e-15)
    slope = (detector.held_output(off + 1e-15, t, kpd, off) - detector.held_output(off - 1e-15, t, kpd, off)) / 2e-15
    assert slope == pytest.approx(kpd, rel=1e-6)
    assert detector.held_output(off + 10e-12, t, kpd, off) > 0          # late VCO: positive
    assert detector.held_output(off + 10e-12 + t, t, kpd, off) == pytest.approx(detector.held_output(off + 10e-12, t, kpd, off))
    assert detector.kpd_per_rad(2.5e9, 8e9) == pytest.approx(2.5e9 / (2 * math.pi * 8e9))


def test_ota_command_limits_both_ways():
    assert detector.ota_command(0.05, 100e-6, 12e-6) == pytest.approx(5e-6)
    assert detector.ota_command(1.0, 100e-6, 12e-6) == 12e-6
    assert detector.ota_command(-1.0, 100e-6, 12e-6) == -12e-6


# ---- helper

def test_helper_sign_dead_zone_and_pfd_memory():
    f_div = 62.5e6
    assert helper.helper_error(-0.01, f_div) == pytest.approx(0.01 / f_div)        # div late: positive
    assert helper.helper_charge(1e-9, 180e-12, 300e-15) == 300e-15
    assert helper.helper_charge(-1e-9, 180e-12, 300e-15) == -300e-15
    assert helper.helper_charge(100e-12, 180e-12, 300e-15) == 0
    assert helper.in_dead_zone(-170e-12, 180e-12) and not helper.in_dead_zone(-190e-12, 180e-12)
    # a slow VCO slipping past a whole cycle keeps asking for up
    assert helper.pfd_phase(-1.2) == pytest.approx(-0.2)
    assert helper.helper_error(-1.2, f_div) > 0


# ---- noise

def test_rms_of_flat_phase_noise():
    f = np.linspace(10e3, 100e6, 1001)
    l = np.full_like(f, 1e-13)
    expected = math.sqrt(2 * 1e-13 * (100e6 - 10e3)) / (2 * math.pi * 8e9)
    assert noise.rms_jitter(f, l, 8e9) == pytest.approx(expected, rel=1e-9)
    assert noise.rms_jitter(f, 4 * l, 8e9) == pytest.approx(2 * expected, rel=1e-9)


@pytest.mark.parametrize("f, l", [([1e4, 1e5], [1e-13]), ([1e5, 1e4], [1e-13, 1e-13]), ([1e4, 1e5], [1e-13, -1e-13]),
                                  ([1e4, 1e5], [1e-13, float("nan")])])
def test_rms_jitter_refuses_garbled_input(f, l):
    with pytest.raises(ValueError):
        noise.rms_jitter(np.array(f), np.array(l), 8e9)


def test_white_timing_through_flat_h_gives_its_own_jitter():
    """A white timing noise of sigma per edge, integrated over 0..f_ref/2 with H = 1, is sigma again."""
    sigma, f_ref, f0 = 100e-15, 250e6, 8e9
    f = np.linspace(1.0, f_ref / 2, 2001)
    s_t = noise.sampled_white_timing(sigma, f_ref)
    l = (2 * math.pi * f0) ** 2 * s_t * np.ones_like(f) / 2
    assert noise.rms_jitter(f, l, f0) == pytest.approx(sigma, rel=1e-3)


def test_vco_free_running_slope_and_value():
    f = np.array([1e6, 2e6])
    l = noise.vco_free_running(f, 1e-22, 1 / math.sqrt(2), 1e-13)
    assert l[0] / l[1] == pytest.approx(4)
    assert l[0] == pytest.approx(0.5 * 1e-22 / (2 * 1e-26 * (2 * math.pi * 1e6) ** 2))


def test_sampled_white_timing_and_ota_referral_known_answers():
    assert noise.sampled_white_timing(100e-15, 250e6) == pytest.approx(2 * 1e-26 / 250e6, rel=1e-12)
    assert noise.sampled_white_timing(200e-15, 250e6) == pytest.approx(4 * noise.sampled_white_timing(100e-15, 250e6))
    p = typical(hold_share=0.8, gm_s=100e-6, kpd_v_per_s=2.5e9)
    # the OTA's current i_n referred to the detector's input: i_n / (D Gm Kpd) seconds
    assert noise.ota_timing_density(p, 4e-24) == pytest.approx(4e-24 / (0.8 * 100e-6 * 2.5e9) ** 2, rel=1e-12)
    assert noise.ota_timing_density(typical(hold_share=0.4, gm_s=100e-6, kpd_v_per_s=2.5e9), 4e-24) == \
        pytest.approx(4 * noise.ota_timing_density(p, 4e-24))


def test_input_timing_share_passes_low_offsets_and_falls_above_the_bandwidth():
    """Inside the loop's bandwidth H = L / (1 + L) is 1: L(f) = (2 pi f0)^2 S_t / 2; far above it H falls."""
    p = typical()
    f = np.array([10e3, 100e6])
    s_t = np.full(2, 1e-26)
    l = noise.input_timing_share(p, f, s_t)
    assert l[0] == pytest.approx((2 * math.pi * p.f_target) ** 2 * 1e-26 / 2, rel=1e-3)
    assert l[1] < 0.05 * l[0]
    assert noise.input_timing_share(p, f, 2 * s_t)[0] == pytest.approx(2 * l[0], rel=1e-12)


def test_vco_share_is_high_passed():
    """The oscillator's own noise: passed far above the bandwidth (|E| = |1 / (1 + L)| near 1), suppressed
    inside it by |L|^2 (40 dB a decade for a type-2 loop)."""
    p = typical()
    f = np.array([10e3, 100e3, 100e6])
    l_free = np.full(3, 1e-10)
    l = noise.vco_share(p, f, l_free)
    assert l[2] == pytest.approx(1e-10, rel=0.05)
    assert l[0] < 1e-4 * 1e-10
    assert 10 * math.log10(l[1] / l[0]) == pytest.approx(40, abs=3)


def test_resistor_share_far_above_the_bandwidth():
    """At 100 MHz (|1 / (1 + L)| near 1, Z_C1 small against R): L = 4kTR |1 / (1 + j w R C2)|^2 |feed|^2
    (Kvco / f)^2 / 2, within a few percent; the share rises as R does there (4 kT R against R C2)."""
    p = typical()
    f = 100e6
    w = 2 * math.pi * f
    kt4 = 4 * noise.K_BOLTZMANN * 300.15
    kvco = loop._kvco_at_target(p)
    feed2 = 1 / (1 + (f / p.varactor_pole_hz) ** 2)
    expected = kt4 * p.r_ohm / (1 + (w * p.r_ohm * p.c2_f) ** 2) * feed2 * (kvco / f) ** 2 / 2
    got = noise.resistor_share(p, np.array([f]), 27.0)[0]
    assert got == pytest.approx(expected, rel=0.05)
    assert noise.resistor_share(p, np.array([f]), 327.0)[0] == pytest.approx(2 * got * 600.15 / 600.3, rel=0.01)


# ---- plant

def test_plant_locks_and_late_vco_raises_vctrl():
    p = typical()
    v0 = p.v_ref_band + (p.f_target - p.band_freq_hz[15]) / p.kvco(15)
    plant = Plant(p, band=15, vctrl=v0, phase_s=p.offset_s + 20e-12)
    out = plant.step(16e-9, {"band": 15, "cp_en": 0})
    assert out["vctrl"] > v0                          # late VCO sped up
    for _ in range(100):
        out = plant.step(16e-9, {"band": 15, "cp_en": 0})
    assert out["locked"] and out["phase_s"] == pytest.approx(p.offset_s, abs=1e-13)
    assert out["f_div"] == pytest.approx(p.f_target / 128, rel=1e-6)
    early = Plant(p, band=15, vctrl=v0, phase_s=p.offset_s - 20e-12)
    assert early.step(16e-9, {"band": 15, "cp_en": 0})["vctrl"] < v0


def test_plant_small_step_follows_the_z_domain_closed_loop():
    """A 2 ps phase step: the plant's phase at each reference edge against E(z) = 1 / (1 + L(z))."""
    p = typical(leak_a=0.0)
    v0 = p.v_ref_band + (p.f_target - p.band_freq_hz[15]) / p.kvco(15)
    plant = Plant(p, band=15, vctrl=v0, phase_s=p.offset_s + 2e-12)
    got = []
    for _ in range(200):
        plant.step(4e-9, {"band": 15, "cp_en": 0})
        got.append(plant.last_dt - p.offset_s)
    phi, gamma, c = loop.sampled_matrices(p)
    x = np.zeros(loop.N_STATE)
    want = []
    for _ in range(200):
        dt = 2e-12 - (c @ x)[0]
        want.append(dt)
        x = phi @ x + gamma[:, 0] * p.gm_s * p.kpd_v_per_s * dt
    assert np.max(np.abs(np.array(got) - np.array(want))) < 0.02 * 2e-12


def test_standby_droop_is_leak_over_capacitance():
    p = typical(leak_a=1e-9)
    plant = Plant(p, band=15, vctrl=0.6)
    out = plant.step(1e-3, {"band": 15, "vco_en": 0, "bias_en": 0, "ota_en": 0, "cp_en": 0})
    assert out["f_vco"] == 0 and out["f_div"] == 0
    assert 0.6 - out["vctrl"] == pytest.approx(1e-9 * 1e-3 / (p.c1_f + p.c2_f), rel=1e-3)
    plant = Plant(typical(leak_a=-1e-9), band=15, vctrl=0.6)
    assert plant.step(1e-3, {"band": 15, "vco_en": 0, "bias_en": 0})["vctrl"] > 0.6


def test_kick_moves_the_phase_and_ratio_31_divides_by_124():
    p = typical(ratio=31)
    plant = Plant(p, band=21, vctrl=0.6)
    before = plant.phase_s()
    plant.kick(10e-12)
    assert plant.phase_s() - before == pytest.approx(10e-12, abs=1e-15)
    out = plant.step(16e-9, {"band": 21, "sel31": 1, "ota_en": 0, "cp_en": 0})
    assert out["f_div"] == pytest.approx(out["f_vco"] / 124)


def test_no_reference_no_dz():
    plant = Plant(typical(), band=15, vctrl=0.5)
    out = plant.step(16e-9, {"band": 15, "ref_hz": 0.0})
    assert out["dz"] == 0 and not out["locked"]


# ---- params

def test_params_round_trip_and_garbled_record(tmp_path):
    p = Params.typical()
    path = tmp_path / "p.json"
    p.to_json(path)
    assert Params.from_json(path) == p
    data = json.loads(path.read_text())
    del data["gm_s"]
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError):
        Params.from_json(path)
    path.write_text("{ not json")
    with pytest.raises(ParamsError):
        Params.from_json(path)
    data = dataclasses.asdict(p)
    data["band_freq_hz"] = data["band_freq_hz"][:31]
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError):
        Params.from_json(path)
    with pytest.raises(ParamsError):
        typical(r_ohm=-1.0).validate()
    with pytest.raises(ParamsError):
        typical(ratio=30).validate()


def test_unstable_loop_has_negative_margin_and_no_bandwidth():
    """A zero resistor far too small leaves the two integrators with no lead: the margin goes negative
    (or near zero) and the closed loop has a pole outside the unit circle."""
    p = typical(r_ohm=50.0, c2_f=20e-12, ota_pole_hz=5e6)
    _, pm = loop.crossover_and_margin(p)
    assert pm < 0
    assert np.max(np.abs(loop.closed_loop_poles(p))) > 1
    with pytest.raises(ValueError):
        loop.bandwidth(p)
    assert np.max(np.abs(loop.closed_loop_poles(typical()))) < 1
