"""Tests of benches/power.py: the ammeter copy of the analog top and the per-block currents (known answers on
made-up vectors; a top with no supplied instance must fail)."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import measure  # noqa: E402
import power  # noqa: E402

TOP = """* a made-up top
.subckt ebsc_analog VCC VDD VSS a b
xone VCC VDD VSS a n1 one
xtwo VDD VSS n1 b two
xcap a VSS cap_cmim w=1u l=1u m=1
xvccx vccx VSS three
.ends ebsc_analog
xoutside VCC VSS four
"""


def test_ammeter_top():
    text, meters = power.ammeter_top(TOP)
    assert meters == [("xone", "vcc"), ("xone", "vdd"), ("xtwo", "vdd")]
    lines = text.splitlines()
    assert "vmvcc_xone vcc vcc_xone 0" in lines and "vmvdd_xone vdd vdd_xone 0" in lines
    assert "xone vcc_xone vdd_xone vss a n1 one" in lines
    assert "xtwo vdd_xtwo vss n1 b two" in lines
    # no supply pin: unchanged; a node that only starts with vcc, and anything outside the top: unchanged
    assert "xcap a vss cap_cmim w=1u l=1u m=1" in lines
    assert "xvccx vccx vss three" in lines
    assert "xoutside vcc vss four" in lines
    assert lines[0].startswith(".subckt ebsc_analog vcc vdd vss")


def test_ammeter_top_of_the_project_keeps_every_instance():
    text, meters = power.ammeter_top(loop.TOP.read_text())
    names = [line.split()[0] for line in loop.join_lines(loop.TOP.read_text()) if line.startswith("x")]
    assert [line.split()[0] for line in text.splitlines() if line.startswith("x")] == names
    assert ("xvco", "vcc") in meters and ("xout", "vcc") in meters and ("xtspc", "vdd") in meters
    assert ("xlpf", "vcc") not in meters and ("xlpf", "vdd") not in meters


def test_ammeter_top_needs_a_supplied_instance():
    with pytest.raises(measure.MeasureError):
        power.ammeter_top(".subckt ebsc_analog a b\nxr a b res\n.ends\n")


def test_block_currents_known_answer():
    """A 0 V source's current flows from the rail into the block: 2 mA and a square wave of 1 and 3 mA
    (mean 2 mA) read as 2 mA drawn; the two in both orders."""
    t = np.linspace(0, 16e-9, 1601)
    square = np.where((t // 1e-9) % 2 == 0, 1e-3, 3e-3)
    meters = [("xa", "vcc"), ("xb", "vdd")]
    for a, b in ((np.full_like(t, 2e-3), square), (square, np.full_like(t, 2e-3))):
        v = {"i(v.xana.vmvcc_xa)": a, "i(v.xana.vmvdd_xb)": b}
        got = power.block_currents(t, v, meters, {"vcc": 2.5, "vdd": 1.2}, 0.0, 16e-9)
        assert got[("xa", "vcc")] == pytest.approx(2e-3, rel=2e-3)
        assert got[("xb", "vdd")] == pytest.approx(2e-3, rel=2e-3)
    # a block that feeds current back into the rail reads negative
    v = {"i(v.xana.vmvcc_xa)": -np.full_like(t, 1e-3), "i(v.xana.vmvdd_xb)": np.full_like(t, 5e-4)}
    got = power.block_currents(t, v, meters, {"vcc": 2.5, "vdd": 1.2}, 0.0, 16e-9)
    assert got[("xa", "vcc")] == pytest.approx(-1e-3) and got[("xb", "vdd")] == pytest.approx(5e-4)
    with pytest.raises(KeyError):
        power.block_currents(t, {"i(v.xana.vmvcc_xa)": a}, meters, {"vcc": 2.5, "vdd": 1.2}, 0.0, 16e-9)


def test_rail_ripple_known_answer():
    """A rail current of 2 mA +- 1 mA in a 2 ns square wave: 2 mA peak to peak, and a charge excursion of
    1 mA x 1 ns = 1 pC; a constant current: none. The same with the halves in the other order."""
    t = np.linspace(0, 16e-9, 16001)
    for sign in (1, -1):
        square = 2e-3 + sign * np.where((t // 1e-9) % 2 == 0, 1e-3, -1e-3)
        pp, q = power.rail_ripple(t, square, 0.0, 16e-9)
        assert pp == pytest.approx(2e-3)
        assert q == pytest.approx(1e-12, rel=2e-3)
    assert power.rail_ripple(t, np.full_like(t, 3e-3), 0.0, 16e-9) == pytest.approx((0.0, 0.0), abs=1e-18)
    with pytest.raises(measure.MeasureError):
        power.rail_ripple(t, np.full_like(t, 3e-3), 20e-9, 30e-9)
