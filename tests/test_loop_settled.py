"""The closed-loop run's settling check (benches/loop_settled.py) and the loop bench's stops around it
(benches/loop.py: stop_times, stop_control, settle_checks): known answers, both orders of the two windows, and
missing or garbled input."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import loop_settled  # noqa: E402
import measure  # noqa: E402

F = 8.0e9
STEP = 2.5e-12


def write_segment(path, ppm_of_t, t_end=200e-9):
    """clk_p and clk_n of an output whose frequency is F (1 + ppm_of_t(t) 1e-6), in wrdata's columns."""
    t = np.arange(0.0, t_end, STEP)
    phase = 2 * np.pi * F * np.cumsum(1.0 + ppm_of_t(t) * 1e-6) * STEP
    v = 0.2 * np.sin(phase)
    rows = np.column_stack([t, v, t, -v])
    np.savetxt(path, rows, header="time v(clk_p) time v(clk_n)", comments="", fmt="%.12e")
    return path


@pytest.mark.parametrize("ppm, flag", [(3.0, 1), (-3.0, 1), (8.0, 0), (-8.0, 0)])
def test_steady_output_known_answers(tmp_path, ppm, flag):
    seg = write_segment(tmp_path / "s.txt", lambda t: ppm + 0 * t)
    got, now, prev = loop_settled.decide(seg, 199e-9, F, 5.0)
    assert got == flag
    assert now == pytest.approx(ppm, abs=0.05) and prev == pytest.approx(ppm, abs=0.05)


@pytest.mark.parametrize("t_step, early, late, inside", [
    (127e-9, 40.0, 1.0, "now"),       # the later window (135-199 ns) in the band, the earlier (119-183) not
    (185e-9, 1.0, 40.0, "prev")])     # the earlier in the band, the later not
def test_both_windows_must_lie_inside(tmp_path, t_step, early, late, inside):
    seg = write_segment(tmp_path / "s.txt", lambda t: np.where(t < t_step, early, late))
    flag, now, prev = loop_settled.decide(seg, 199e-9, F, 5.0)
    assert flag == 0
    good, bad = (now, prev) if inside == "now" else (prev, now)
    assert abs(good) < 5.0 < abs(bad)
    assert good == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("content", [None, "", "time v(clk_p) time v(clk_n)\n1 2 3\n", "garbage\nx y z w\n"])
def test_missing_or_garbled_segment_is_flagged(tmp_path, content):
    seg = tmp_path / "s.txt"
    if content is not None:
        seg.write_text(content)
    assert loop_settled.decide(seg, 199e-9, F, 5.0) == (-1, 0.0, 0.0)


def test_segment_that_ends_before_the_check_is_flagged(tmp_path):
    seg = write_segment(tmp_path / "s.txt", lambda t: 0 * t, t_end=150e-9)
    assert loop_settled.decide(seg, 199e-9, F, 5.0)[0] == -1


def test_rawfile_holds_the_three_vectors(tmp_path):
    out = tmp_path / "r.raw"
    loop_settled.main([str(write_segment(tmp_path / "s.txt", lambda t: 2.0 + 0 * t)), "199e-9", str(F), "5", str(out)])
    text = out.read_text().splitlines()
    assert "No. Variables: 3" in text and "No. Points: 1" in text
    values = text[text.index("Values:") + 1:]
    assert values[0].split() == ["0", "1"] and float(values[1]) == pytest.approx(2.0, abs=0.05)


def test_stop_times_sit_on_the_reference_corners():
    delay, tstop = 4.76e-9, 4.76e-9 + 230e-9
    times = loop.stop_times(delay, tstop)
    assert times[0] == pytest.approx(delay + 152e-9, abs=1e-18)
    assert np.allclose(np.diff(times), 16e-9, rtol=0, atol=1e-18)
    assert all(t < tstop for t in times) and times[-1] + 16e-9 >= tstop
    n = (np.array(times) - delay) * 250e6
    assert np.allclose(n, np.round(n), atol=1e-6)       # whole reference periods after its first edge


def test_stop_control_names_the_checker_and_its_hash(tmp_path):
    lines = loop.stop_control(tmp_path / "loop", 2.5e-12, 2.35e-7, ["v(clk_p)", "v(clk_n)"], tmp_path / "loop.txt",
                              [1.568e-7, 1.728e-7], F)
    shell = [line for line in lines if line.strip().startswith("shell ")]
    assert len(shell) == 2 and all("loop_settled.py" in line for line in shell)
    assert "1.568e-07" in shell[0] and "1.728e-07" in shell[1]        # each check's time as a literal
    assert lines[-1].startswith(f"wrdata {tmp_path / 'loop.txt'}")
    stops = [line.strip() for line in lines if line.strip().startswith("stop when")]
    assert stops == ["stop when time > 1.568e-07", "stop when time > 1.728e-07"]   # none after the last check


def test_settle_checks_read_and_refused():
    times = [1.5676e-7, 1.7276e-7, 1.8876e-7]
    log = "x\nsettled_check 1.5676E-07 0 -9.2 -21.9\nsettled_check 1.7276E-07 1 -2.8 -4.1\n"
    assert loop.settle_checks(log, times) == [(1.5676e-7, 0, -9.2, -21.9), (1.7276e-7, 1, -2.8, -4.1)]
    with pytest.raises(measure.MeasureError):
        loop.settle_checks("nothing here\n", times)
    with pytest.raises(measure.MeasureError):            # the segment could not be read
        loop.settle_checks("settled_check 1.5676E-07 -1 0 0\n", times)
    with pytest.raises(measure.MeasureError):            # went on after a settled check
        loop.settle_checks("settled_check 1.5676E-07 1 1 1\nsettled_check 1.7276E-07 1 1 1\n", times)
    with pytest.raises(measure.MeasureError):            # a check at a time that is not a stop
        loop.settle_checks("settled_check 1.6E-07 0 9 9\n", times)
    with pytest.raises(measure.MeasureError):            # garbled
        loop.settle_checks("settled_check 1.5676E-07 zero\n", times)


def test_stop_lines_hold_plain_numbers_from_numpy_inputs(tmp_path):
    # the bench's delay and target come from numpy: every number in the lines must be a SPICE literal
    delay = np.float64(4.760159764667957e-09)
    times = loop.stop_times(delay, delay + 230e-9)
    assert all(type(t) is float for t in times)
    lines = loop.stop_control(tmp_path / "loop", np.float64(2.5e-12), delay + np.float64(230e-9), ["v(clk_p)"],
                              tmp_path / "loop.txt", [np.float64(t) for t in times], np.float64(8e9))
    assert not any("np." in line or "float64" in line for line in lines)
    stop = [line for line in lines if line.strip().startswith("stop when")][0]
    assert float(stop.split(">")[1]) == times[0]
