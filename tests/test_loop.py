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
                        "SIGNOFF_DIR": tmp_path, "SIGNOFF_VDD": "1.2", "SIGNOFF_VCC": "2.5"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SIGNOFF_RATIO", raising=False)
    return loop.Bench()


def closed_loop_signals(f_out, phase_ps, n_ref=80, i_vcc=-10e-3, i_vdd=-1e-3):
    """A tank whose edge comes phase_ps(t) after each sampling instant, an output at f_out, supplies."""
    t = np.arange(0, n_ref / F_REF, 1 / (8e9 * 50))
    f_vco = 32 * F_REF
    delay = phase_ps(t) * 1e-12
    tank = 0.5 * np.sin(2 * np.pi * f_vco * (t - delay) - 2 * np.pi * f_vco * 0.5e-9)
    # Sampling pulses: 70 ps wide at VDD/2 with 20 ps ramps, their middles at 0.5 ns + k x 4 ns.
    offset = (t - 0.5e-9 + 2e-9) % (1 / F_REF) - 2e-9
    samp = 1.2 * np.clip((35e-12 - np.abs(offset)) / 20e-12 + 0.5, 0, 1)
    out = 0.1 * np.sin(2 * np.pi * f_out * t)
    return t, {"v(xana.lp)": 2.5 + tank / 2, "v(xana.ln)": 2.5 - tank / 2, "v(xana.samp)": samp,
               "v(clk_p)": 2.3 + out / 2, "v(clk_n)": 2.3 - out / 2, "v(xana.vctrl)": np.full_like(t, 0.6),
               "v(dz)": np.full_like(t, 1.2), "i(vcc)": np.full_like(t, i_vcc), "i(vdd)": np.full_like(t, i_vdd)}


def test_figures_known_answers(bench):
    f_out = 8e9 * (1 + 5e-6)                      # 5 ppm high
    t, v = closed_loop_signals(f_out, lambda t: 30 * np.exp(-t / 60e-9))
    values = bench.figures(t, v, 1e-9)
    assert values["start_error_ps"] == pytest.approx(30 * np.exp(-0.5e-9 / 60e-9) - 30 * np.exp(-316.5e-9 / 60e-9), abs=0.6)
    assert values["start_phase_ps"] > 25          # the edge comes after the instant: positive
    assert values["freq_error_ppm"] == pytest.approx(5, abs=0.3)
    assert values["power_mw"] == pytest.approx(10e-3 * 2.5 * 1e3 + 1e-3 * 1.2 * 1e3, rel=1e-6)


def test_figures_sign_of_an_early_edge(bench):
    t, v = closed_loop_signals(8e9, lambda t: -20 + 0 * t)
    values = bench.figures(t, v, 1e-9)
    assert values["start_phase_ps"] == pytest.approx(-20, abs=0.5)
    assert values["start_error_ps"] == pytest.approx(0, abs=0.5)
    assert values["freq_error_ppm"] == pytest.approx(0, abs=0.3)


def test_figures_refuse_a_run_without_sampling_pulses(bench):
    t, v = closed_loop_signals(8e9, lambda t: 0 * t)
    v["v(xana.samp)"] = np.zeros_like(t)
    with pytest.raises(measure.MeasureError):
        bench.figures(t, v, 1e-9)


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


def test_preset_stops_after_its_tries(bench):
    # A deck whose frequency moves at half the tank's Kvco: the corrections close in but stop at two.
    calls = []
    f_at = lambda v: bench.f_target * (1 - 400e-6) + 100e6 * (v - 0.6)
    bench.holdover = lambda band, v: calls.append(v) or f_at(v)
    vinit, f_hold, tries = bench.correct_preset(11, 0.6, 200e6, f_at(0.6))
    assert tries == loop.PRESET_TRIES == len(calls)
    assert abs(f_hold / bench.f_target - 1) == pytest.approx(100e-6, rel=1e-6)


def test_spur_in_both_windows(bench):
    # An output with -40 dBc sidebands at +-250 MHz (phase modulation, index 0.02) in both windows.
    t, v = closed_loop_signals(8e9, lambda t: 0 * t)
    beta = 2 * 10 ** (-40 / 20)
    out = 0.1 * np.sin(2 * np.pi * 8e9 * t + beta * np.sin(2 * np.pi * F_REF * t))
    v["v(clk_p)"], v["v(clk_n)"] = 2.3 + out / 2, 2.3 - out / 2
    values = bench.figures(t, v, 1e-9)
    assert values["ref_spur_dbc"] == pytest.approx(-40, abs=0.3)
    assert values["ref_spur_200_dbc"] == pytest.approx(-40, abs=0.3)
    assert abs(values["ref_spur_step_delta_db"]) < 0.1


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
