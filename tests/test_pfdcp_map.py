"""The helper loop's discrete map (benches/pfdcp_map.py): kick, damping, one pulse's step, the command line."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pfdcp_map as m  # noqa: E402


def test_kick_is_kvco_r_q_with_the_c2_share():
    # 200 MHz/V x 5.5 kohm x 1 pC = 1.1 cycles, times (36 / 36.81)^2
    assert m.kick(1e-12, 36e-12, 200e6) == pytest.approx(1.1 * (36 / 36.81) ** 2, rel=1e-9)
    assert m.kick(0.5e-12, 36e-12, 200e6) == pytest.approx(m.kick(1e-12, 36e-12, 200e6) / 2)


def test_damping_is_zero_inside_the_dead_zone_and_falls_as_one_over_root_a():
    assert m.zeta_lin(1e-12, 200e-12, 150e-12) == 0.0
    far = m.zeta_lin(1e-12, 1e-15, 1e-9)
    assert m.zeta_lin(1e-12, 1e-15, 4e-9) == pytest.approx(far / 2, rel=1e-6)
    # zeta grows as sqrt(Q): four times the charge, twice the damping
    assert m.zeta_lin(4e-12, 1e-15, 1e-9) == pytest.approx(2 * far, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_one_pulse_moves_div_towards_ref4_by_the_kick(sign):
    q, tdz = 0.9e-12, 170e-12
    p = m.kick(q) / m.F_T
    istep = m.KVCO * q / (m.C1 + m.C2) * m.T4 / m.F_T
    x0 = sign * (tdz + 1e-12)
    signs, xs, _ = m.run(0.0, x0, q, tdz, ncyc=4)
    assert signs[0] == sign and not signs[1:].any()
    # most of the proportional kick in the pulse's own cycle (C2 relaxes through R after the pulse)
    assert 0.8 * p < sign * (xs[0] - xs[1]) < p + istep
    # over two cycles the whole kick plus one to two integral steps
    assert p + istep < sign * (xs[0] - xs[2]) < p + 2 * istep
    # then the frequency left on C1 moves div the same way by one integral step per cycle
    assert sign * (xs[2] - xs[3]) == pytest.approx(istep, rel=0.02)


def test_command_line_defaults_and_bad_input():
    q, tdz, c1, kvco = m.parse(["900", "170"])
    assert (q, tdz, c1, kvco) == pytest.approx((900e-15, 170e-12, m.C1, m.KVCO))
    assert m.parse(["900", "170", "70", "146"])[2:] == pytest.approx((70e-12, 146e6))
    for bad in (["9OO"], ["900", "-170"], ["nan"], ["1", "2", "3", "4", "5"]):
        with pytest.raises(SystemExit):
            m.parse(bad)
