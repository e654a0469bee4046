"""Tests of the closed-loop bench's own measurements (benches/loop.py): the raw-file reader that gives the
power-up state, and the figures computed from a closed-loop run, on signals with a known answer."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

F_REF = 250e6


def write_raw(path, names, rows):
    lines = ["Title: t", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")


def test_last_point_is_read(tmp_path):
    raw = tmp_path / "a.raw"
    write_raw(raw, ["time", "v(a)", "v(x1.b)"], [[1e-12, 0.5, 0.25], [2e-12, 1.5, 0.75]])
    names, values = loop.read_last_point(raw)
    assert names == ["time", "v(a)", "v(x1.b)"]
    assert values == [2e-12, 1.5, 0.75]          # the last point, not the first


@pytest.mark.parametrize("damage", ["missing", "cut", "word", "count"])
def test_garbled_raw_fails(tmp_path, damage):
    raw = tmp_path / "a.raw"
    write_raw(raw, ["time", "v(a)", "v(b)"], [[1e-12, 0.5, 0.25], [2e-12, 1.5, 0.75]])
    text = raw.read_text()
    if damage == "missing":
        raw.unlink()
    elif damage == "cut":
        raw.write_text(text.rsplit("\t", 1)[0] + "\n")
    elif damage == "word":
        raw.write_text(text.replace("7.500000000000000e-01", "seven"))
    else:
        raw.write_text(text.replace("No. Variables: 3", "No. Variables: 4"))
    with pytest.raises(measure.MeasureError):
        loop.read_last_point(raw)


@pytest.fixture
def bench(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_HEADER": tmp_path / "h.spice", "SIGNOFF_NETLIST": tmp_path / "c.spice",
                        "SIGNOFF_DIR": tmp_path, "SIGNOFF_VDD": "1.2", "SIGNOFF_VCC": "2.5", "SIGNOFF_RATIO": "32"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("EBSC_RATIO_DEFAULT", raising=False)
    (tmp_path / "c.spice").write_text("* no cells\n")
    return loop.Bench()


def test_the_bench_simulates_the_merged_cells(monkeypatch, tmp_path):
    cells = tmp_path / "c.spice"
    fingers = [f"X{k} d g s VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0" for k in (1, 2)]
    for name, value in {"SIGNOFF_HEADER": tmp_path / "h.spice", "SIGNOFF_NETLIST": cells, "SIGNOFF_DIR": tmp_path,
                        "SIGNOFF_VDD": "1.2", "SIGNOFF_VCC": "2.5", "SIGNOFF_RATIO": "32"}.items():
        monkeypatch.setenv(name, str(value))
    cells.write_text("\n".join([".subckt c d g s VSS", *fingers, ".ends c", ""]))
    bench = loop.Bench()
    assert bench.netlist == tmp_path / "cells_merged.spice" and bench.merged_mos == 1
    assert "m=2" in bench.netlist.read_text()
    cells.write_text("\n".join([".subckt c d g s VSS", fingers[0].replace("ad=1p", "ad=1q"), ".ends c", ""]))
    with pytest.raises(SystemExit):
        loop.Bench()
    cells.unlink()
    with pytest.raises(SystemExit):
        loop.Bench()


@pytest.mark.parametrize("signoff, default, ratio", [("31", "32", 31), ("32", "31", 32), (None, "32", 32),
                                                     (None, "31", 31)])
def test_ratio_from_signoff_else_the_configured_default(monkeypatch, signoff, default, ratio):
    if signoff is None:
        monkeypatch.delenv("SIGNOFF_RATIO", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_RATIO", signoff)
    monkeypatch.setenv("EBSC_RATIO_DEFAULT", default)
    assert loop.bench_ratio("t") == ratio


@pytest.mark.parametrize("signoff, default", [(None, None), ("30", None), (None, "33"), ("x", "32")])
def test_ratio_unset_or_wrong_fails(monkeypatch, signoff, default):
    for name, value in (("SIGNOFF_RATIO", signoff), ("EBSC_RATIO_DEFAULT", default)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit):
        loop.bench_ratio("t")


def closed_loop_signals(f_out, phase_ps, n_ref=80, i_vcc=-10e-3, i_vdd=-1e-3, kvco=200e6, tones=(), ripple=()):
    """A tank whose edge comes phase_ps(t) after each sampling instant, an output that follows the tank's phase
    at carrier f_out, with extra timing tones [(offset Hz, peak timing deviation s)], vctrl that follows the
    frequency at kvco plus ripple tones [(offset Hz, peak V)], and supplies."""
    t = np.arange(0, n_ref / F_REF, 1 / (8e9 * 50))
    f_vco = 32 * F_REF
    delay = phase_ps(t) * 1e-12 + sum(dt * np.sin(2 * np.pi * f * t) for f, dt in tones)
    theta = 2 * np.pi * f_out * t - 2 * np.pi * f_vco * delay
    tank = 0.5 * np.sin(theta - 2 * np.pi * f_vco * 0.5e-9)
    # Sampling pulses: 70 ps wide at VDD/2 with 20 ps ramps, their middles at 0.5 ns + k x 4 ns.
    offset = (t - 0.5e-9 + 2e-9) % (1 / F_REF) - 2e-9
    samp = 1.2 * np.clip((35e-12 - np.abs(offset)) / 20e-12 + 0.5, 0, 1)
    out = 0.1 * np.sin(theta)
    f_inst = np.gradient(theta, t) / (2 * np.pi)
    vctrl = 0.6 + (f_inst - f_out) / kvco + sum(a * np.sin(2 * np.pi * f * t) for f, a in ripple)
    return t, {"v(xana.lp)": 2.5 + tank / 2, "v(xana.ln)": 2.5 - tank / 2, "v(xana.samp)": samp,
               "v(clk_p)": 2.3 + out / 2, "v(clk_n)": 2.3 - out / 2, "v(xana.vctrl)": vctrl,
               "v(dz)": np.full_like(t, 1.2), "i(vcc)": np.full_like(t, i_vcc), "i(vdd)": np.full_like(t, i_vdd)}


def settling(t):
    return 30 * np.exp(-t / 25e-9)


def test_figures_known_answers(bench):
    f_out = 8e9 * (1 + 5e-6)                      # 5 ppm high
    t, v = closed_loop_signals(f_out, settling, kvco=180e6)
    values = bench.figures(t, v, 1e-9)
    # the 5 ppm carrier moves the edge 5e-6 x t earlier over the run, besides the settling
    assert values["start_error_ps"] == pytest.approx(30 * np.exp(-0.5e-9 / 25e-9) + 5e-6 * 316.5e-9 * 1e12, abs=0.6)
    assert values["start_phase_ps"] > 25          # the edge comes after the instant: positive
    assert values["freq_error_ppm"] == pytest.approx(5, abs=0.3)
    assert values["power_mw"] == pytest.approx(10e-3 * 2.5 * 1e3 + 1e-3 * 1.2 * 1e3, rel=1e-6)
    assert values["kvco_loop_mhz_per_v"] == pytest.approx(180, rel=0.02)
    assert values["cycle_slips"] == 0


def test_figures_sign_of_an_early_edge(bench):
    t, v = closed_loop_signals(8e9, lambda t: -20 - 10 * np.exp(-t / 40e-9))
    values = bench.figures(t, v, 1e-9)
    assert values["start_phase_ps"] == pytest.approx(-30, abs=0.6)
    assert values["end_phase_ps"] == pytest.approx(-20, abs=0.5)
    assert values["start_error_ps"] == pytest.approx(10, abs=0.6)
    assert values["freq_error_ppm"] == pytest.approx(0, abs=0.3)


def test_figures_refuse_a_run_without_sampling_pulses(bench):
    t, v = closed_loop_signals(8e9, settling)
    v["v(xana.samp)"] = np.zeros_like(t)
    with pytest.raises(measure.MeasureError):
        bench.figures(t, v, 1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_frequency_windows_are_signed_and_end_where_they_say(bench, sign):
    # The frequency ramps linearly: each window of 16 cycles reads the ramp at its middle, with its sign.
    ramp = 4e-6 / 320e-9 * sign                   # 4 ppm over the run
    t, v = closed_loop_signals(8e9, lambda t: -0.5 * ramp * t ** 2 * 1e12 + 10 * np.exp(-t / 20e-9))
    values = bench.figures(t, v, 1e-9)
    for k in range(4):
        middle = t[-1] - k * 16e-9 - 32e-9
        assert values[f"freq_error_signed_m{16 * k}ns_ppm"] == pytest.approx(ramp * middle * 1e6, abs=0.05)
    assert values["freq_error_ppm"] == pytest.approx(abs(values["freq_error_signed_m0ns_ppm"]))


def test_a_slip_is_counted(bench):
    # the phase walks through a whole VCO period (125 ps) between 100 and 140 ns: wrapped, the end phase would
    # look locked; unwrapped, one slip
    t, v = closed_loop_signals(8e9, lambda t: 10 + 125 * np.clip((t - 100e-9) / 40e-9, 0, 1))
    values = bench.figures(t, v, 1e-9)
    assert values["cycle_slips"] == 1
    assert values["start_error_ps"] == pytest.approx(125, abs=0.6)
    assert values["end_phase_wrapped_ps"] == pytest.approx(10, abs=0.6)


def test_slips_and_unwrapping_known_answers():
    period = 125e-12
    assert measure.cycle_slips(np.array([10, 20, 15, 12]) * 1e-12, period)[0] == 0
    # 60 ps of movement across the wrap is no slip; 150 ps (over half a period from the end) is one
    wrapped = (np.array([50, 60, 70, 80, 90, 100, 110]) + 62.5) % 125 - 62.5
    slips, unwrapped = measure.cycle_slips(wrapped * 1e-12, period)
    assert slips == 0 and unwrapped[-1] - unwrapped[0] == pytest.approx(60e-12)
    wrapped = (np.array([0, 30, 60, 90, 120, 150]) + 62.5) % 125 - 62.5
    slips, unwrapped = measure.cycle_slips(wrapped * 1e-12, period)
    assert slips == 1 and unwrapped[-1] - unwrapped[0] == pytest.approx(150e-12)
    # a slip and its return: 2
    there = np.concatenate([np.linspace(0, 125, 20), np.linspace(125, 0, 20)])
    assert measure.cycle_slips(((there + 62.5) % 125 - 62.5) * 1e-12, period)[0] == 2
    with pytest.raises(measure.MeasureError):
        measure.cycle_slips(np.array([0.0, 70e-12]), period)       # not wrapped
    with pytest.raises(measure.MeasureError):
        measure.cycle_slips(np.array([0.0]), period)


@pytest.mark.parametrize("db_ref, db_ref4", [(-50.0, -70.0), (-70.0, -50.0)])
def test_spur_offsets_read_apart(bench, db_ref, db_ref4):
    # Unequal timing tones at 250 MHz and 62.5 MHz, in both orders, each read at its own offset: the sideband
    # 20 log10(pi fc dt); the vctrl ripple at the same offsets read apart too.
    fc = 8e9
    dt = {F_REF: 10 ** (db_ref / 20) / (np.pi * fc), F_REF / 4: 10 ** (db_ref4 / 20) / (np.pi * fc)}
    ripple = {F_REF: 400e-6, F_REF / 4: 100e-6}
    t, v = closed_loop_signals(fc, settling, tones=dt.items(), ripple=ripple.items())
    values = bench.figures(t, v, 1e-9)
    assert values["ref_spur_timing_dbc"] == pytest.approx(db_ref, abs=0.3)
    assert values["ref4_spur_timing_dbc"] == pytest.approx(db_ref4, abs=0.3)
    assert values["ref2_spur_timing_dbc"] < min(db_ref, db_ref4) - 20
    assert values["ref_spur_dt_fs"] == pytest.approx(dt[F_REF] * 1e15, rel=0.04)


def test_vctrl_cross_check_is_the_fm_sideband(bench):
    # A tank that follows its vctrl: ripple of 451 uV at 250 MHz on 200 MHz/V is a timing tone of
    # kvco v / (2 pi f fc) ... read both ways, the two sidebands agree.
    fc, kvco, a = 8e9, 200e6, 451e-6
    dt = kvco * a / (2 * np.pi * F_REF * fc)        # FM of peak deviation kvco a: timing peak (kvco a / f) / (2 pi fc)
    t, v = closed_loop_signals(fc, settling, kvco=kvco, tones=[(F_REF, dt)])
    values = bench.figures(t, v, 1e-9)
    expected = 20 * np.log10(kvco * a / F_REF / 2)   # beta / 2
    assert values["ref_spur_timing_dbc"] == pytest.approx(expected, abs=0.3)
    assert values["ref_vctrl_ripple_uv"] == pytest.approx(451, rel=0.03)
    assert values["ref_spur_vctrl_dbc"] == pytest.approx(expected, abs=0.5)


def test_spur_names_follow_the_convergence_record(monkeypatch):
    values = {"ref_spur_timing_dbc": -70.0, "ref4_spur_timing_dbc": -80.0, "ref2_spur_timing_dbc": -90.0}
    monkeypatch.setattr(loop, "SPUR_CONVERGED", {})
    named = loop.spur_names(values, 50, "slow")
    assert named["ref_spur_reading_dbc"] == -70.0 and named["ref4_spur_reading_dbc"] == -80.0
    assert "ref_spur_dbc" not in named and "ref4_spur_dbc" not in named
    monkeypatch.setattr(loop, "SPUR_CONVERGED", {"ref": {50: -70.5}, "ref4": {50: -78.0}})
    named = loop.spur_names(values, 50, "slow")
    assert (named["ref_spur_dbc"], named["ref4_spur_dbc"], named["ref2_spur_dbc"]) == (-70.0, -80.0, -90.0)
    assert named["ref_spur_step_delta_db"] == pytest.approx(0.5) and named["ref4_spur_step_delta_db"] == pytest.approx(-2.0)
    assert loop.spur_names(values, 100, "slow").get("ref_spur_dbc") is None
    assert loop.spur_names(values, 50, "tt") == {}
    # each sideband by its own record: ref converged, ref4 not
    monkeypatch.setattr(loop, "SPUR_CONVERGED", {"ref": {50: -70.5}, "ref4": {}})
    named = loop.spur_names(values, 50, "slow")
    assert named["ref_spur_dbc"] == -70.0 and named["ref4_spur_reading_dbc"] == -80.0 and "ref4_spur_dbc" not in named


def test_builtin_nodes_flatten_and_classify():
    cells = """* two cells
.subckt inner a b
XM1 a g VSS VSS sg13_lv_nmos w=1u l=0.13u
XR1 g mid VSS rppd w=1u l=2u
XC1 b VSS cap_cmim w=2u l=2u
.ends
.subckt outer p q VSS
xi p q inner
XQ1 q p e VSS npn13G2 Nx=1
+ selft=0
.ends outer
"""
    top = "v1 in 0 1\nxo in out 0 outer\nr9 out 0 1k\n"
    safe = loop.builtin_nodes([cells, top])
    # ideal bench elements and the kit's cap_cmim and npn13G2 make their nodes safe, with ngspice's names:
    # a port takes its parent's net (inner's b is out), a local net its instance path (inner's VSS,
    # not a port of inner, is xo.xi.vss)
    assert safe == {"in", "out", "xo.e", "xo.xi.vss", "0"}
    # nodes that only MOS (PSP) and rppd (r3_cmc) touch are OSDI-only: never safe
    assert "xo.xi.g" not in safe and "xo.xi.mid" not in safe
    lines = loop.nodeset_lines({"xo.xi.g": 0.5, "out": 1.25}, safe)
    assert lines == [".nodeset v(out)=1.25"]
    assert loop.nodeset_lines({"b": 2, "a": 1}) == [".nodeset v(a)=1", ".nodeset v(b)=2"]


@pytest.mark.parametrize("offset_ppm", [-702.0, 450.0])
def test_preset_is_corrected_towards_the_target(bench, offset_ppm):
    # The loop deck runs offset_ppm off the tank deck's line, Kvco 200 MHz/V in both.
    kvco = 200e6
    calls = []
    f_at = lambda v: bench.f_target * (1 + offset_ppm * 1e-6) + kvco * (v - 0.6)
    bench.holdover = lambda band, v: calls.append(v) or f_at(v)
    vinit, f_hold, tries = bench.correct_preset(11, 0.6, kvco, f_at(0.6))
    assert tries == 1 and len(calls) == 1
    assert abs(f_hold / bench.f_target - 1) < 1e-9
    assert vinit == pytest.approx(0.6 - offset_ppm * 1e-6 * bench.f_target / kvco, abs=1e-9)


def test_preset_within_its_tolerance_is_kept(bench):
    calls = []
    bench.holdover = lambda band, v: calls.append(v) or bench.f_target
    vinit, f_hold, tries = bench.correct_preset(11, 0.6, 200e6, bench.f_target * (1 + 5e-6))
    assert (vinit, tries, calls) == (0.6, 0, [])


def test_preset_that_leaves_the_control_range_fails(bench):
    bench.holdover = lambda band, v: bench.f_target * 1.02
    with pytest.raises(measure.MeasureError):
        bench.correct_preset(11, 0.6, 200e6, bench.f_target * 1.02)


def test_preset_secant_after_the_first_step(bench):
    # The loop deck's Kvco is 223 MHz/V where the tank runs' is 161 (fast on the extracted blocks): the first step
    # by 161 overshoots, the secant of the two holdover points then lands on the line.
    calls = []
    f_at = lambda v: bench.f_target * (1 - 885e-6) + 223e6 * (v - 0.65552)
    bench.holdover = lambda band, v: calls.append(v) or f_at(v)
    vinit, f_hold, tries = bench.correct_preset(20, 0.65552, 161e6, f_at(0.65552))
    assert tries == 2 and len(calls) == 2
    assert calls[0] == pytest.approx(0.65552 + 885e-6 * bench.f_target / 161e6)
    assert abs(f_hold / bench.f_target - 1) < 1e-9


def test_preset_stops_after_its_tries(bench):
    # A deck whose slope changes sign beyond the target: no step lands, and the corrections stop at their count.
    calls = []
    f_at = lambda v: bench.f_target * (1 - 400e-6) + 1e6 * np.sin((v - 0.6) * 40)
    bench.holdover = lambda band, v: calls.append(v) or f_at(v)
    vinit, f_hold, tries = bench.correct_preset(11, 0.6, 200e6, f_at(0.6))
    assert tries == loop.PRESET_TRIES == len(calls)


@pytest.mark.parametrize("points, kvco, expected", [
    ([(0.6, 8.0e9 - 2e6)], 200e6, 0.61),                       # the tank's Kvco for the first step
    ([(0.6, 8.0e9 - 2e6), (0.61, 8.0e9 - 1e6)], 200e6, 0.62),  # then the secant (100 MHz/V)
    ([(0.61, 8.0e9 - 1e6), (0.6, 8.0e9 - 2e6)], 200e6, 0.62),  # in either order of the points
    ([(0.6, 8.0e9 - 2e6), (0.61, 8.0e9 - 3e6)], 200e6, 0.625)])  # a secant that falls: the tank's Kvco
def test_preset_step(points, kvco, expected):
    assert loop.preset_step(points, kvco, 8.0e9) == pytest.approx(expected)


def test_preset_beyond_the_bound_fails_before_the_closed_loop(bench):
    edges = {"f_hold": bench.f_target * (1 + 60e-6)}
    bench.preset = lambda: (20, 0.6, 200e6)
    bench.holdover = lambda band, v: bench.f_target * (1 + 60e-6)
    bench.correct_preset = lambda band, v, k, f: (0.6, f, 3)
    bench.timing = lambda band, v: edges
    bench.reference_delay = lambda e, s: 1e-8
    with pytest.raises(loop.PresetError) as caught:
        bench.preset_sequence()
    assert caught.value.start["preset_error_ppm"] == pytest.approx(60)
    edges["f_hold"] = bench.f_target * (1 - 40e-6)
    assert bench.preset_sequence()["preset_error_ppm"] == pytest.approx(-40)


def test_batch_takes_the_state_back_in_the_calls_order(bench):
    # the second call ends first (it waits for nothing, the first waits for it): the results and the state
    # after the batch follow the calls' order, not the order in which they ended
    import threading
    second_done = threading.Event()

    def work(self, tag):
        if tag == "a":
            assert second_done.wait(10)
        self.op_paths[f"run_{tag}"] = "plain"
        self.last_op = {"tank": {"n": tag}}
        if tag == "b":
            second_done.set()
        return tag.upper()
    loop.Bench.work = work
    try:
        results, workers = bench.batch("work", [("a",), ("b",)])
    finally:
        del loop.Bench.work
    assert results == ["A", "B"] and len(workers) == 2
    assert bench.op_paths == {"run_a": "plain", "run_b": "plain"}
    assert bench.last_op == {"tank": {"n": "b"}}                      # the last call's, in the calls' order
    assert workers[0].op_paths is not bench.op_paths


def test_batch_raises_the_first_failure_after_every_run(bench):
    ended = []

    def work(self, tag):
        ended.append(tag)
        if tag != "ok":
            raise measure.MeasureError(tag)
        return tag
    loop.Bench.work = work
    try:
        with pytest.raises(measure.MeasureError, match="first"):
            bench.batch("work", [("ok",), ("first",), ("second",)])
    finally:
        del loop.Bench.work
    assert sorted(ended) == ["first", "ok", "second"]


def test_power_up_at_the_same_settings_is_not_run_again(bench, monkeypatch):
    # the closed-loop run's power-up at the last timing run's preset: the same run, taken from the first
    runs = []
    bench.ngspice = lambda name, deck, params, control, extra=(), **kw: runs.append((name, params["vinit"]))
    monkeypatch.setattr(loop, "node_voltages", lambda raw: {f"n{k}": 0.1 * k for k in range(12)})
    first = bench.power_up("timing_v0.58016", "loop", {"band": 3, "vinit": 0.58016, "ratio": 32}, ())
    again = bench.power_up("loop", "loop", {"band": 3, "vinit": 0.58016, "ratio": 32, "otaon": 1, "cpon": 1,
                                            "tota": 1.2e-8, "tcp": 1.5e-8, "tref": 1.1e-8}, ())
    assert again == first and runs == [("timing_v0.58016.powerup", 0.58016)]
    other = bench.power_up("timing_v0.58215", "loop", {"band": 3, "vinit": 0.58215, "ratio": 32}, ())
    assert len(runs) == 2 and other == first           # another preset is run (the mock returns the same nodes)


@pytest.mark.parametrize("div_last, expected_shift", [
    (25.2776e-9, 3.7936e-9),           # the first ref4 edge on the divider's first edge: from 4.79 ns
    (23.984e-9, 18.5e-9)])             # 1 + 2.5 ns would come before REF_FLOOR: one ref4 period later
def test_reference_delay_known_answers(bench, div_last, expected_shift):
    period = 1.0 / bench.f_target
    vco = np.arange(0.0, 26e-9, period) + 17e-12
    edges = {"div": np.array([div_last - 16e-9, div_last]), "ref4": np.array([5.484e-9, 21.484e-9]),
             "tref": 1e-9, "middles": np.array([1.5e-9, 5.5e-9, 9.5e-9]), "vco": vco}
    delay = bench.reference_delay(edges, -12.0)
    offset = measure.edge_offsets(vco, np.array([1.5e-9 + expected_shift]), period)[0]
    assert delay == pytest.approx(1e-9 + expected_shift + offset + 12e-12, abs=1e-15)
    assert 1e-9 + expected_shift >= loop.REF_FLOOR
    # the closed-loop run ends TSETTLE after that edge
    assert loop.loop_tstop(delay) == pytest.approx(delay + loop.TSETTLE)


def test_closed_loop_refuses_a_finer_window(bench):
    with pytest.raises(ValueError):
        bench.closed_loop(11, 0.6, 1e-8, 2e-9, fine=True)


def fake_runs(bench, monkeypatch, fail_with_stops, fail_without=False):
    """bench.run replaced: records each call's stops; a run with stops fails (SystemExit, as run() ends a failed
    run) where fail_with_stops, one without where fail_without; a run that serves writes a log with the checks."""
    calls = []

    def run(name, tstop, vectors, deck="loop", extra=(), stops=None, **params):
        calls.append(stops)
        if (stops and fail_with_stops) or (not stops and fail_without):
            (bench.folder / "loop.guided.failed.log").write_text("Timestep too small\n")
            raise SystemExit("loop.py: guided: ngspice run loop failed")
        lines = [f"settled_check {t!r} {1 if k == len(stops) - 1 else 0} 1 2" for k, t in enumerate(stops or [])]
        (bench.folder / "loop.log").write_text("\n".join(lines) + "\n")
        return np.array([0.0, 1.0]), {}
    monkeypatch.setattr(bench, "run", run)
    return calls


def test_closed_loop_runs_again_without_stops_where_a_stopped_run_fails(bench, monkeypatch, capsys):
    calls = fake_runs(bench, monkeypatch, fail_with_stops=True)
    bench.closed_loop(11, 0.6, 1e-9, 2e-9)
    assert len(calls) == 2 and calls[0] and calls[1] is None
    assert bench.settle_retry == 1 and bench.settle_checks == []
    assert (bench.folder / "loop.guided.stops.failed.log").exists()
    # the note names the kept log and holds none of ngspice's lines (signoff takes those for a failed run)
    err = capsys.readouterr().err
    assert "loop.guided.stops.failed.log" in err and "Timestep" not in err and "ngspice run loop failed" not in err


def test_closed_loop_with_stops_that_serve_runs_once(bench, monkeypatch):
    calls = fake_runs(bench, monkeypatch, fail_with_stops=False)
    bench.closed_loop(11, 0.6, 1e-9, 2e-9)
    assert len(calls) == 1 and calls[0] == loop.stop_times(1e-9, loop.loop_tstop(1e-9))
    assert bench.settle_retry == 0 and len(bench.settle_checks) == len(calls[0])


def test_closed_loop_fails_where_the_run_without_stops_fails_too(bench, monkeypatch):
    calls = fake_runs(bench, monkeypatch, fail_with_stops=True, fail_without=True)
    with pytest.raises(SystemExit):
        bench.closed_loop(11, 0.6, 1e-9, 2e-9)
    assert len(calls) == 2


def test_forced_lines_leave_the_inner_and_thermal_nodes_free():
    voltages = {"xana.vctrl": 0.48, "xana.xlpf.vz": 0.48, "xana.xlpf.xc1.1": 0.48, "xana.xvco.xq1.t": 11.0,
                "xana.xbias.xr1.dt": 0.0, "xana.xcoil.mp": 2.37, "xcoil.mn": 2.37, "xana.lp": 2.372, "xana.xt": 0.5,
                "xana.b1": 0.7, "xana.xota.dt1": 0.2}
    lines = loop.forced_lines(voltages)
    assert lines == [".ic v(xana.b1)=0.7", ".ic v(xana.lp)=2.372", ".ic v(xana.xlpf.vz)=0.48",
                     ".ic v(xana.xota.dt1)=0.2", ".ic v(xana.xt)=0.5"]


def test_powerup_holds_the_preset_and_the_detector_reset_level():
    lines = loop.powerup_hold_lines("loop")
    assert lines[:4] == ["vpuhold0 puhold0 0 {vinit}", "rpuhold0 puhold0 xana.vctrl 100",
                         "vpuhold1 puhold1 0 {vinit}", "rpuhold1 puhold1 xana.xlpf.vz 100"]
    # both held outputs of the detector tied to its own reset level, not to a bench value or to each other
    assert "rpuhold2 xana.xcspd.vrst xana.pd_p 100" in lines
    assert "rpuhold3 xana.xcspd.vrst xana.pd_n 100" in lines
    assert len(lines) == 6
    assert loop.powerup_hold_lines("tank") == []


def test_powerup_holds_name_nodes_of_the_loop_deck():
    # every held and holding node is a net of the whole-loop netlist: a top net, or a cell's labelled net
    root = Path(__file__).resolve().parent.parent
    top = {line.split()[0]: line.split()[-1] for line in (root / "spice" / "ebsc_analog.spice").read_text().lower().split("\n")
           if line.startswith("x")}
    nets = (root / "spice" / "ebsc_analog.spice").read_text().lower().split()
    for node, value in loop.POWERUP_HOLDS["loop"]:
        for name in (node, value):
            if name.startswith("{"):
                continue
            parts = name.split(".")
            assert parts[0] == "xana" and len(parts) in (2, 3), name
            if len(parts) == 2:
                assert parts[1] in nets, name
            else:
                cell = top[parts[1]]
                assert f"lab={parts[2]}}}" in (root / "cells" / f"{cell}.sch").read_text().lower(), name


def test_op_failure_of_the_second_transient():
    first_ok = "Initial Transient Solution\n node v\n"
    second = "Error: Transient op failed, timestep too small\ndoAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xq2\n"
    assert loop.op_failure(first_ok + second)
    assert loop.op_failure("gmin stepping failed\nsingular matrix\n")
    assert not loop.op_failure(first_ok + "Error: timestep too small at t = 3.1e-08\n")
    assert not loop.op_failure(first_ok + "some other error\n")


def write_run_folder(folder, t, v, ratio_param=True, tmax=2.5e-12):
    """A saved loop run folder as signoff leaves it: header.spice, loop.sp (its tran line), loop.txt (wrdata)."""
    v = dict(v, **{"v(xana.up)": np.zeros_like(t), "v(xana.dn)": np.zeros_like(t)})
    header = ["* slow ratio=32.0" if ratio_param else "* slow", ".param vdd=1.2", ".param vcc=2.5"]
    if ratio_param:
        header.append(".param ratio=32.0")
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "loop.sp").write_text(f"run loop\n.control\ntran {tmax:.4g} 2.5e-07 0 {tmax:.4g}\n.endc\n")
    lines = [" ".join(f"time {name}" for name in loop.LOOP_VECTORS)]
    for k in range(len(t)):
        lines.append(" ".join(f"{t[k]:.15e} {v[name][k]:.15e}" for name in loop.LOOP_VECTORS))
    (folder / "loop.txt").write_text("\n".join(lines) + "\n")


def test_reread_of_a_saved_run(tmp_path, monkeypatch):
    # a -60 dBc timing tone at 250 MHz on a carrier 40 ppm off: the reread reads it, and the old reading (a
    # rectangular DFT over two cycles at the nominal carrier) reads the carrier's leakage, about -58 dBc + ...
    monkeypatch.setattr(loop, "SPUR_CONVERGED", {})
    fc = 8e9 * (1 + 40e-6)
    dt = 10 ** (-60 / 20) / (np.pi * fc)
    t, v = closed_loop_signals(fc, settling, tones=[(F_REF, dt)])
    write_run_folder(tmp_path, t, v)
    values = loop.reread(tmp_path)
    assert values["steps_per_cycle"] == pytest.approx(50, rel=1e-3)
    assert values["ratio"] == 32
    assert values["freq_error_ppm"] == pytest.approx(40, abs=0.3)
    assert values["ref_spur_reading_dbc"] == pytest.approx(-60, abs=0.3)      # slow, step not shown converged
    assert "ref_spur_dbc" not in values
    assert abs(values["ref_spur_rect_nominal_dbc"] - (-60)) > 1.0


def test_reread_takes_the_printed_ratio_and_fails_on_a_missing_file(tmp_path):
    t, v = closed_loop_signals(8e9, settling)
    write_run_folder(tmp_path, t, v, ratio_param=False)
    with pytest.raises(measure.MeasureError, match="ratio"):
        loop.reread(tmp_path)
    (tmp_path / "command.log").write_text("ratio = 32\nband = 3\n")
    assert loop.reread(tmp_path)["ratio"] == 32
    (tmp_path / "loop.txt").unlink()
    with pytest.raises(measure.MeasureError):
        loop.reread(tmp_path)


def test_a_failed_stage_keeps_its_log(bench, tmp_path):
    # the plain stage fails at its operating point, the guided one serves: the plain stage's log stays beside
    # the guided one's, under its stage's name
    calls = []

    def ngspice(name, deck, params, control, extra=(), **options):
        calls.append(name)
        (tmp_path / f"{name}.log").write_text(f"log of call {len(calls)}\n")
        if len(calls) == 1:
            raise loop.SimulationFailed("no op", True)
        (tmp_path / f"{name}.txt").write_text("time v(a)\n0 0\n1e-12 1\n")
    bench.ngspice = ngspice
    bench.guesses = lambda *args: {"a": 0.5}
    bench.safe_nodes = lambda deck: {"a"}
    t, v = bench.run("r1", 1e-12, ["v(a)"], deck="tank")
    assert list(v["v(a)"]) == [0.0, 1.0]
    assert (tmp_path / "r1.plain.failed.log").read_text() == "log of call 1\n"
    assert (tmp_path / "r1.log").read_text() == "log of call 2\n"
    assert bench.op_paths["r1"] == "guided"


def test_holdover_is_the_timing_run_read_once(bench):
    # the holdover frequency is the timing run's (second half of TIMING_S), and a preset's run is made once
    runs = []
    period = 1 / (bench.f_target * (1 - 30e-6))                   # 30 ppm slow

    def run(name, tstop, vectors, **params):
        runs.append(name)
        t = np.linspace(0, tstop, int(tstop / period * 50) + 1)
        tank = np.sin(2 * np.pi * t / period)
        ref4 = 1.2 * ((t % 16e-9) < 8e-9)
        offset = (t - 0.5e-9 + 2e-9) % 4e-9 - 2e-9
        samp = 1.2 * np.clip((35e-12 - np.abs(offset)) / 20e-12 + 0.5, 0, 1)
        return t, {"v(xana.lp)": 2.5 + tank / 2, "v(xana.ln)": 2.5 - tank / 2, "v(xana.samp)": samp,
                   "v(ref4)": ref4, "v(div)": ref4}
    bench.run = run
    assert (bench.holdover(3, 0.58) / bench.f_target - 1) * 1e6 == pytest.approx(-30, abs=0.5)
    edges = bench.timing(3, 0.58)
    assert edges["f_hold"] == bench.holdover(3, 0.58)
    assert runs == ["timing_v0.58000"]
    bench.timing(3, 0.59)
    assert runs == ["timing_v0.58000", "timing_v0.59000"]


def test_preset_takes_the_local_slope_not_the_chord():
    # a curve whose slope rises with vctrl (2.0 GHz/V^2 of curvature): the chord over 0.45-0.75 V is 1.6x the
    # slope at the chord's preset; the tank runs step the preset to the tank's zero (a parabola: one step) and
    # preset() returns the slope there for the first correction
    bench = loop.Bench.__new__(loop.Bench)
    bench.f_target = 8.0e9
    bench.kvco_chord = None
    runs = []

    def tank(band, v):
        runs.append(round(v, 6))
        return 7.9e9 - 20e6 * (band - 10) + 0.1e9 * (v - 0.45) + 2.0e9 * (v - 0.45) ** 2

    bench.tank_frequency = tank
    band, vinit, kvco = loop.Bench.preset(bench)
    assert band == 8                     # 8.0 GHz at 0.6 V
    chord = 0.45 + 60e6 / 0.7e9          # by the chord, 0.7 GHz/V: 0.5357 V, where the tank runs 7.2 MHz low
    root = 0.45 + (-0.1e9 + np.sqrt(0.1e9 ** 2 + 4 * 2.0e9 * 60e6)) / (2 * 2.0e9)
    assert abs(vinit - root) < 1e-9
    assert round(chord, 6) in runs and runs[-1] == round(root, 6) and bench.tank_steps == 1
    slope = 0.1e9 + 4.0e9 * (vinit - 0.45)                 # 0.445 GHz/V there
    assert abs(kvco - slope) < 1e-6 * slope
    assert abs(bench.kvco_chord - 0.7e9) < 1.0


def test_tank_step_known_answers():
    # a straight line: its root and slope; a parabola, from either side and in either order: its nearer root
    line = [(0.5, 7.99e9), (0.52, 7.994e9), (0.54, 7.998e9)]
    v, slope = loop.tank_step(line, 0.54, 8e9)
    assert v == pytest.approx(0.55, abs=1e-9) and slope == pytest.approx(0.2e9, rel=1e-9)

    def f(x):
        return 8e9 + 0.3e9 * (x - 0.6) + 1.5e9 * (x - 0.6) ** 2
    for near in ((0.55, 0.57, 0.59), (0.63, 0.61, 0.65)):
        points = [(x, f(x)) for x in near]
        v, slope = loop.tank_step(points, near[1], 8e9)
        assert v == pytest.approx(0.6, abs=1e-9)
        assert slope == pytest.approx(0.3e9 + 3.0e9 * (near[1] - 0.6), rel=1e-9)
    # a falling curve gives no step (the caller fails), and two points at one voltage are refused
    v, slope = loop.tank_step([(0.5, 8.1e9), (0.52, 8.0e9), (0.54, 7.9e9)], 0.52, 8e9)
    assert slope < 0 and v == 0.52
    with pytest.raises(measure.MeasureError):
        loop.tank_step([(0.5, 8e9), (0.5, 8e9), (0.54, 8.1e9)], 0.5, 8e9)


def test_preset_stops_stepping_after_its_tank_tries(monkeypatch):
    # a tank that stays 1 MHz off whatever the steps do: TANK_STEPS tank steps, then the preset stands there
    bench = loop.Bench.__new__(loop.Bench)
    bench.f_target = 8.0e9
    bench.kvco_chord = None
    runs = []

    def tank(band, v):
        runs.append(v)
        return 7.9e9 - 20e6 * (band - 10) + 0.7e9 * (v - 0.45) + (0.0 if v in (0.45, 0.6, 0.75) else 1e6)

    bench.tank_frequency = tank
    monkeypatch.setattr(loop, "tank_step", lambda points, v, f_target: (v + 1e-3, 0.7e9))
    band, vinit, kvco = loop.Bench.preset(bench)
    assert bench.tank_steps == loop.TANK_STEPS
    assert len(runs) == 5 + 2 + 2 + 1 + loop.TANK_STEPS
    assert vinit == pytest.approx(runs[-1]) and kvco == 0.7e9


def test_guess_op_has_no_transient_fallback(bench, tmp_path):
    # the guesses' op deselects ngspice's transient op (a step of 0) before `op`, and keeps the direct iteration
    # and both steppings on; the aided retry the same
    controls = []

    def ngspice(name, deck, params, control, extra=(), **options):
        controls.append(list(control))
        raise loop.SimulationFailed("no op", True)
    bench.ngspice = ngspice
    bench.bias_core = lambda: {"b": 0.6}
    assert bench.guesses("r1", "tank", {"band": 3}, ()) == {}
    assert len(controls) == 2
    for control in controls:
        assert control.index("optran 1 1 1 0 10u 0") < control.index("op")
    assert loop.GUESS_OPTRAN.split()[1:4] == ["1", "1", "1"] and float(loop.GUESS_OPTRAN.split()[4]) == 0


def test_powerup_stage_writes_no_operating_point(bench, tmp_path):
    # a loop-deck run: the plain stage (with the one-step operating-point write before the run) fails, the guesses
    # fail, the powerup stage serves with the run alone (no write of op.raw; later runs take no guesses)
    controls = []

    def ngspice(name, deck, params, control, extra=(), **options):
        controls.append((name, list(control)))
        (tmp_path / f"{name}.log").write_text("log\n")
        if len(controls) == 1:
            raise loop.SimulationFailed("no op", True)
        (tmp_path / f"{name}.txt").write_text("time v(a)\n0 0\n1e-12 1\n")
    bench.ngspice = ngspice
    bench.guesses = lambda *args: {}
    bench.power_up = lambda *args: {"a": 0.5}
    bench.run("r1", 1e-12, ["v(a)"], deck="loop", band=3)
    (_, plain), (_, forced) = controls
    assert any(line.startswith("write ") and line.endswith("r1.op.raw") for line in plain)
    assert sum(line.startswith("tran ") for line in plain) == 2
    assert not any(line.startswith("write ") for line in forced)
    assert sum(line.startswith("tran ") for line in forced) == 1 and forced[-1].startswith("wrdata ")
    assert bench.op_paths["r1"] == "powerup" and bench.loop_op is None
    assert bench.first_stage["loop"] == loop.STAGES.index("powerup")
