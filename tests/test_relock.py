"""The relock after standby: the logic's ALIGN as model.sequence mirrors it, and the relock's split into
phases (model.relock_trace). Known answers on a bare divider phase (VCO cycles, + for div late) stepped as
the tspcdiv counts a step: two div periods after the decision."""

import dataclasses
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import relock_trace, sequence  # noqa: E402
from model.params import Params  # noqa: E402
from model.plant import Plant  # noqa: E402


def wrap(x, period):
    return (x + period / 2) % period - period / 2


def run_aligner(ratio, x0, dz_half=1.5, skew=0.0, ref4=True, limit=300):
    """ALIGN on a bare divider: x (VCO cycles, div late) moves by -4 (ratio 32) or +4 (ratio 31) two edges
    after each step; the ref4 sample sees x + skew; dz is |x| < dz_half one edge late (the pfd's timing).
    Returns (aligner, x at the end, edges, x as the pfd would read it without a whole-cycle memory)."""
    n4 = 4 * ratio
    move = -4 if ratio == 32 else 4
    a = sequence.Aligner(ratio)
    x = float(x0)
    xs = [x, x]
    queue = [0]                          # the step counted at the next edge (decided one edge before)

    def bit(v):
        return int(ref4 and (v + skew) % n4 < n4 / 2)

    a.sample(bit(x), 0)
    a.sample(bit(x), int(abs(wrap(x, n4)) < dz_half))
    for k in range(limit):
        dz = int(abs(wrap(xs[-2], n4)) < dz_half)
        end, step = a.clock(bit(x), dz)
        if end:
            return a, x + move * sum(queue), k     # a step still counted by the divider
        x += move * queue.pop(0)
        queue.append(int(step))
        xs.append(x)
    raise AssertionError("ALIGN did not end")


def test_ref4_sample_knows_the_half_period():
    p = Params.typical()
    plant = Plant(p, band=15, vctrl=0.5)
    plant.h = -0.25          # div late by a quarter period: ref4 rose within the half period before
    assert sequence.ref4_at_div(plant) == 1
    plant.h = -0.75          # late by three quarters
    assert sequence.ref4_at_div(plant) == 0
    plant.h = 0.25           # early by a quarter: late by three quarters
    assert sequence.ref4_at_div(plant) == 0
    plant.h = 0.75
    assert sequence.ref4_at_div(plant) == 1


@pytest.mark.parametrize("x0", [50.0, 10.0, 63.0, -50.0, -20.0, -3.0])
def test_align_ratio_32_ends_one_step_past_ref4(x0):
    """Steps make div earlier; it ends after the crossing (or the dead zone) with one more step."""
    a, x, edges = run_aligner(32, x0, dz_half=0.5)
    assert a.reason in ("crossing", "dz")
    x_end = wrap(x, 128)
    assert -8.0 < x_end <= 0.0 if a.reason == "crossing" else -4.5 < x_end <= -3.5
    # from x0 down to x_end: whole steps of 4, never a round more than needed
    assert a.steps == round((x0 - x) / 4)
    assert x0 - x < 128 + 8


@pytest.mark.parametrize("x0", [-50.0, -10.0, 50.0, 20.0, 3.0])
def test_align_ratio_31_steps_the_other_way(x0):
    a, x, edges = run_aligner(31, x0, dz_half=0.5)
    x_end = wrap(x, 124)
    assert a.reason in ("crossing", "dz")
    assert 0.0 <= x_end < 8.0
    assert x > x0                                   # later: +4 per step
    assert a.steps == round((x - x0) / 4)


def test_align_far_half_fast_near_half_every_second_cycle():
    """From 100 cycles late at ratio 32 (far half), 9 fast steps reach the near half (plus three unseen),
    then one step every second cycle: fewer edges than two per step, more than one."""
    a, x, edges = run_aligner(32, 100.0, dz_half=0.5)
    assert a.steps == 26 or a.steps == 27
    assert 1.2 * a.steps < edges < 2 * a.steps


def test_align_crossing_near_a_near_half_start_goes_round():
    """A restart 2 cycles before ref4's edge, in the near half: the first step's crossing is not trusted,
    the steps go round the whole period (ratio 32: 32 steps of 4) and end past the edge again."""
    a, x, edges = run_aligner(32, 2.0, dz_half=0.5)
    assert a.reason == "crossing"
    assert a.steps >= 32
    assert -8.0 < wrap(x, 128) <= 0.0
    # the same start 12 cycles before the edge is trusted: three or four steps
    a2, x2, _ = run_aligner(32, 12.0, dz_half=0.5)
    assert a2.steps in (4, 5)


def test_align_ends_at_once_inside_the_dead_zone():
    a, x, edges = run_aligner(32, 0.5, dz_half=1.5)
    assert a.reason == "dz" and a.steps == 0 and edges == 0


def test_align_skew_within_a_step_still_passes_the_pfd_zero():
    """A ref4 sample that sees div 3 cycles earlier or later than the pfd: ALIGN still ends with div past
    the pfd's zero in the direction of the steps (ratio 32: early, ratio 31: late)."""
    for skew in (-3.0, 3.0):
        for x0 in (50.0, -50.0, 2.0, -2.0):
            a, x, _ = run_aligner(32, x0, dz_half=0.5, skew=skew)
            assert -12.0 < wrap(x, 128) <= 0.0, (skew, x0)
            b, y, _ = run_aligner(31, x0, dz_half=0.5, skew=skew)
            assert 0.0 <= wrap(y, 124) < 12.0, (skew, x0)


def test_align_without_reference_times_out():
    a, x, edges = run_aligner(32, 40.0, ref4=False)
    assert a.reason == "timeout" and edges == sequence.ALIGN_TIMEOUT


def test_relock_aligns_then_locks_on_the_plant():
    p = Params.typical()
    for seed in (1, 4):
        r = sequence.relock(p, seed=seed)
        assert r["align_reason"] in ("dz", "crossing")
        assert r["t_wake"] < r["t_enable"] < r["t_aligned"] < r["t_wake"] + r["t_relock"]
        assert r["t_relock"] < 3e-6


def synthetic_relock():
    """A relock record and its edges: wake at 0, enable at 0.512 us, ALIGN to 1.008 us, dz low at 1.024 and
    1.056 us with pulses up then down, the flag at 1.056 + 32 x 16 ns."""
    t_flag = 1.056e-6 + 32 * 16e-9
    r = {"t_wake": 0.0, "t_enable": 0.512e-6, "t_aligned": 1.008e-6, "t_relock": t_flag}
    edges = []
    for k in range(int(round(t_flag / 16e-9)) + 1):
        t = k * 16e-9
        low = abs(t - 1.024e-6) < 1e-12 or abs(t - 1.056e-6) < 1e-12
        q = (1e-12 if abs(t - 1.024e-6) < 1e-12 else -1e-12) if low else 0.0
        edges.append({"t": t, "delta_s": 1e-9 if k == 0 else 0.0, "dz": int(not low), "q_c": q,
                      "vctrl": 0.5 + 0.1 * (k == 40) + 0.2 * (k == 64), "v_c1": 0.5, "f_vco": 8e9, "dt_s": 0.0, "ota": 1, "pump": 1})
    return r, edges


def test_phases_split_known_answer():
    r, edges = synthetic_relock()
    ph = relock_trace.phases(r, edges, vmin=0.2, vmax=1.0)
    assert ph["start_s"] == pytest.approx(0.512e-6)
    assert ph["align_s"] == pytest.approx(0.496e-6)
    assert ph["pullin_s"] == pytest.approx(0.048e-6)
    assert ph["count_s"] == pytest.approx(32 * 16e-9)
    assert (ph["pulses_up"], ph["pulses_down"], ph["reversals"]) == (1, 1, 1)
    assert ph["delta_restart_s"] == pytest.approx(1e-9)
    assert ph["vctrl_max"] == pytest.approx(0.7)          # 1.024 us; the 0.6 V at 0.64 us lies before the handover
    assert ph["floor_cycles"] == 0 and ph["ceiling_cycles"] == 0


def test_phases_refuse_garbled_records():
    r, edges = synthetic_relock()
    with pytest.raises(ValueError):
        relock_trace.phases(dict(r, t_aligned=0.4e-6), edges)       # out of order
    with pytest.raises(ValueError):
        relock_trace.phases(r, [])                                   # no edges


def test_trace_plant_records_only_after_the_standby():
    p = dataclasses.replace(Params.typical())
    r, edges = relock_trace.relock_traced(p, seed=2)
    assert edges and min(e["t"] for e in edges) >= r["t_wake"] - 1e-12
    ph = relock_trace.phases(r, edges)
    assert ph["start_s"] == pytest.approx(sequence.START_REF4 * 16e-9, rel=1e-6)
    assert ph["start_s"] + ph["align_s"] + ph["pullin_s"] + ph["count_s"] == pytest.approx(r["t_relock"], rel=1e-9)


def test_relock_without_align_keeps_the_old_wake():
    """align_divider=False: the handover right after the start (no ALIGN), the helper's long slew: slower
    than with ALIGN from the same restart."""
    p = Params.typical()
    r0 = sequence.relock(p, seed=1, align_divider=False)
    r1 = sequence.relock(p, seed=1)
    assert r0["align_reason"] == "none" and r0["t_aligned"] == r0["t_enable"]
    assert r1["t_relock"] < r0["t_relock"]


def test_start_wait_follows_the_transistor_wake(monkeypatch):
    """The relock's wait before ALIGN: START_REF4 cycles unless the transistors' wake plus the logic's
    2 + 8 clk cycles is longer (then that, rounded up to whole ref4 cycles)."""
    p = Params.typical()
    period = sequence.ref4_period(p)
    monkeypatch.setattr(sequence, "WAKE_TRAN_US", 0.1)
    assert sequence.wake_logic_s(p) == pytest.approx(0.1e-6 + 10 * period)
    assert sequence.start_cycles(p) == sequence.START_REF4
    monkeypatch.setattr(sequence, "WAKE_TRAN_US", 0.4)          # 0.4 + 0.16 us = 35 cycles of 16 ns
    assert sequence.start_cycles(p) == 35
    r = sequence.relock(p, seed=1)
    assert r["t_enable"] - r["t_wake"] == pytest.approx(35 * period, rel=1e-9)


def test_handover_from_an_aligned_divider_locks_after_the_count():
    """From the handover with div on ref4 (ALIGN ended by dz) and the VCO near its sampling zero, dz stays high
    and the flag rises after exactly LOCK_REF4 ref4 cycles; the droop moves the start vctrl down by itself."""
    p = Params.typical()
    period = sequence.ref4_period(p)
    for phase in (-35e-12, 0.0, 20e-12):
        t_flag, t_low, v0 = relock_trace.handover(p, 16, p.f_target, 0.0, phase)
        assert t_flag == pytest.approx(sequence.LOCK_REF4 * period, rel=1e-9)
        assert t_low == 0.0
    _, _, v1 = relock_trace.handover(p, 16, p.f_target, 5e-3, 0.0)
    assert v1 == pytest.approx(v0 - 5e-3)
