"""Tests of the wire2x bench's netlist doubler (benches/wire2x.py) on a known-answer netlist
(tests/cases/wire2x_extracted.spice): wire capacitors doubled, designed devices and other cells left alone."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import wire2x  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "wire2x_extracted.spice"


def element(text, name):
    lines = [line for line in text.split("\n") if line.split()[:1] == [name]]
    assert len(lines) == 1, name
    return lines[0]


def test_numbers():
    assert wire2x.spice_number("1.5f") == pytest.approx(1.5e-15)
    assert wire2x.spice_number("2.5e-16") == pytest.approx(2.5e-16)
    assert wire2x.spice_number("3pF") == pytest.approx(3e-12)
    assert wire2x.spice_number("1meg") == pytest.approx(1e6)
    assert wire2x.spice_number("2m") == pytest.approx(2e-3)
    for word in ("{cw}", "c0", "1.5f*2", ""):
        with pytest.raises(measure.MeasureError):
            wire2x.spice_number(word)


def test_wire_capacitors_doubled():
    text, wires = wire2x.read_doubled(CASE, cells=("pulsegen",))
    assert wire2x.spice_number(element(text, "Cw0").split()[3]) == pytest.approx(3e-15, rel=1e-9)
    assert wire2x.spice_number(element(text, "Cw1").split()[3]) == pytest.approx(5e-16, rel=1e-9)
    assert wire2x.spice_number(element(text, "Cw2").split()[3]) == pytest.approx(6e-12, rel=1e-9)
    assert element(text, "Cw0").split()[:3] == ["Cw0", "VSS", "samp"]      # nodes kept, in order
    count, farads = wires["pulsegen"]
    assert count == 3
    assert farads == pytest.approx(1.5e-15 + 2.5e-16 + 3e-12, rel=1e-9)   # the total before doubling


def test_designed_devices_and_other_cells_untouched():
    original = CASE.read_text()
    text, _ = wire2x.read_doubled(CASE, cells=("pulsegen",))
    for name in ("X0", "X1", "X2", "Rfloat0", "C1", "XC2"):
        assert element(text, name) == element(original, name)
    assert element(text, "X0") == "X0 pn VSS cap_cmim l=1.15u w=1.15u"          # the MIM
    assert "w=0.74u l=0.13u" in element(text, "X1")                            # the transistor's parameters
    changed = [(a, b) for a, b in zip(original.split("\n"), text.split("\n")) if a != b]
    assert len(changed) == 3 and len(text.split("\n")) == len(original.split("\n"))


def test_factor_is_applied_once():
    text, _ = wire2x.double_wires(CASE.read_text(), cells=("pulsegen",), factor=3.0)
    assert wire2x.spice_number(element(text, "Cw0").split()[3]) == pytest.approx(4.5e-15, rel=1e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        wire2x.read_doubled(tmp_path / "none.spice")
    (tmp_path / "empty.spice").write_text("\n")
    with pytest.raises(measure.MeasureError):
        wire2x.read_doubled(tmp_path / "empty.spice")


def test_no_parasitic_capacitor_fails():
    schematic = "\n".join(line for line in CASE.read_text().split("\n") if not line.startswith("Cw"))
    with pytest.raises(measure.MeasureError, match="no wire"):
        wire2x.double_wires(schematic, cells=("pulsegen",))


def test_absent_or_twice_defined_cell_fails():
    text = CASE.read_text()
    with pytest.raises(measure.MeasureError, match="cspd"):
        wire2x.double_wires(text, cells=("pulsegen", "cspd"))
    block = text[text.index(".subckt pulsegen"):text.index(".ends pulsegen") + len(".ends pulsegen")]
    with pytest.raises(measure.MeasureError, match="twice"):
        wire2x.double_wires(text + "\n" + block + "\n", cells=("pulsegen",))


@pytest.mark.parametrize("damage", ["Cw0 VSS samp {cw}", "Cw0 VSS samp", "Cw0 VSS samp c=1f", "Cw0 VSS samp -1f"])
def test_garbled_capacitor_fails(damage):
    text = CASE.read_text().replace("Cw0 VSS samp 1.5f", damage)
    with pytest.raises(measure.MeasureError):
        wire2x.double_wires(text, cells=("pulsegen",))


def test_continued_capacitor_and_unclosed_cell_fail():
    text = CASE.read_text()
    with pytest.raises(measure.MeasureError, match="continued"):
        wire2x.double_wires(text.replace("Cw0 VSS samp 1.5f", "Cw0 VSS samp 1.5f\n+ m=2"), cells=("pulsegen",))
    with pytest.raises(measure.MeasureError, match="inside"):
        wire2x.double_wires(text.replace(".ends pulsegen", ""), cells=("pulsegen",))
    with pytest.raises(measure.MeasureError, match="no .ends"):
        wire2x.double_wires(text.rsplit(".ends", 1)[0], cells=("pulsegen",))


def test_printed_value():
    assert wire2x.printed("a = 1\nkpd_mv_per_ps = 2.35027\n", "kpd_mv_per_ps") == pytest.approx(2.35027)
    with pytest.raises(measure.MeasureError):
        wire2x.printed("no single zero crossing of positive slope found: nz = 0\n", "kpd_mv_per_ps")
    with pytest.raises(measure.MeasureError):
        wire2x.printed("kpd_mv_per_ps = nan?\n", "kpd_mv_per_ps")


def trapezoid(t, t0, t1, edge, high):
    """0 before t0, a linear rise over `edge` to `high`, high until t1, a linear fall over `edge`."""
    return high * np.clip(np.minimum((t - t0) / edge, (t1 + edge - t) / edge), 0, 1)


def test_sampling_pulse_width_and_peak():
    t = np.arange(0, 1e-9, 1e-12)
    peak, width = wire2x.sampling_pulse(t, trapezoid(t, 300e-12, 380e-12, 20e-12, 1.2), 1.2)
    assert peak == pytest.approx(1.2)
    assert width == pytest.approx(80e-12, abs=0.01e-12)       # 310 -> 390 ps at VDD/2
    # a pulse that peaks under VDD/2 takes no sample: no width, its peak still read
    peak, width = wire2x.sampling_pulse(t, trapezoid(t, 300e-12, 380e-12, 20e-12, 0.5), 1.2)
    assert width is None and peak == pytest.approx(0.5)
    # the first of two pulses, not the wider second one
    two = trapezoid(t, 200e-12, 240e-12, 20e-12, 1.2) + trapezoid(t, 500e-12, 700e-12, 20e-12, 1.2)
    assert wire2x.sampling_pulse(t, two, 1.2)[1] == pytest.approx(40e-12, abs=0.01e-12)
    # a pulse that rises but has not fallen by the end has no width
    assert wire2x.sampling_pulse(t, trapezoid(t, 900e-12, 2e-9, 20e-12, 1.2), 1.2)[1] is None


def test_sampling_pulse_garbled_fails():
    t = np.arange(0, 1e-9, 1e-12)
    v = trapezoid(t, 300e-12, 380e-12, 20e-12, 1.2)
    bad = v.copy()
    bad[400] = np.nan
    for args in ((t, bad, 1.2), (t[::-1], v, 1.2), (t, v[:-1], 1.2), (t, v, 0.0)):
        with pytest.raises(measure.MeasureError):
            wire2x.sampling_pulse(*args)


def test_loop_figures_keep_the_spur_names():
    # the spur under the loop bench's own names (converged or a reading), every other loop figure as loop_NAME
    assert wire2x.wire2x_name("ref_spur_dbc") == "ref_spur_dbc"
    assert wire2x.wire2x_name("ref_spur_reading_dbc") == "ref_spur_reading_dbc"
    assert wire2x.wire2x_name("ref_spur_timing_dbc") == "loop_ref_spur_timing_dbc"
    assert wire2x.wire2x_name("freq_error_ppm") == "loop_freq_error_ppm"
