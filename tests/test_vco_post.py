"""Tests of benches/vco_post.py, the oscillator bench's figures: known answers on a made-up tank written in
the deck's own file layouts (ngspice `print col` and `wrdata`), unequal values in both orders wherever it
picks a worst, and missing or garbled inputs, which must fail with no figure."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import vco_post as vp  # noqa: E402

# A tank whose capacitances add exactly: L 0.7 nH, C0 0.46 pF, bits 5 fF x 2^k, and a varactor of 30 fF per
# volt of vctrl in reverse (the frequency rises with vctrl). Code 0 is the highest band.
L_H, C0_F, BIT_F, VAR_F = 0.7e-9, 0.46e-12, 5e-15, 30e-15
H = 2.5e-12
TA = 1.25e-9


def f_ghz(code, v):
    c = C0_F + BIT_F * code + VAR_F * (1.0 - v)
    return 1 / (2 * math.pi * math.sqrt(L_H * c)) / 1e9


def raw_ghz(code, v, step_error=0.0, h=H):
    """The frequency that trap at step h reads: f (1 - a (h / 2.5 ps)^2 f^2), its error as h^2."""
    f = f_ghz(code, v)
    return f * (1 - step_error * (h / H) ** 2 * f * f)


def expected_b8(step_error=0.0, target=8.0):
    """The band the deck simulates: the lock estimate nearest 0.6 V, on the frequencies as read."""
    best, band = None, -1
    for code in range(32):
        lo, hi = raw_ghz(code, 0.2, step_error), raw_ghz(code, 1.0, step_error)
        if lo <= target <= hi:
            v = 0.2 + 0.8 * (target - lo) / (hi - lo)
            if best is None or abs(v - 0.6) < best:
                best, band = abs(v - 0.6), code
    return band


def make_rows(step_error=0.0, band=None, shift_mhz=None, devices=None):
    """The deck's 25 points for this tank. With step_error a, a point at step h reads
    f (1 - a (h / 2.5 ps)^2 f^2), trap's error as h^2. shift_mhz {j: MHz} moves single points."""
    band = expected_b8(step_error) if band is None else band
    plan = [(code, v, H) for code in vp.DIRECT for v in (0.2, 1.0)]
    plan += [(band, v, H) for v in vp.CURVE_V]
    plan += [(band, 0.6, H / 2), (band, 0.6, H / 4)]
    rows = []
    for j, (code, v, h) in enumerate(plan):
        f = raw_ghz(code, v, step_error, h)
        f += (shift_mhz or {}).get(j, 0.0) / 1e3
        row = {name: 0.5 for name in vp.COLUMNS}
        row.update(pj=j, pcode=code, pvctrl=v, pstep=h, pta=TA, ptb=TA + 4 / (f * 1e9),
                   pvmx=0.6, pvmn=-0.6, pvmx1=0.59, pvmn1=-0.59, picc=3.4e-3)
        if j >= vp.STEP_H_POINTS:
            # the step runs, as the deck writes them: the frequency window's swing, every later column -1
            row.update({name: -1.0 for name in vp.COLUMNS[vp.COLUMNS.index("pvmx1"):]})
        rows.append(row)
    for (j, column), value in (devices or {}).items():
        rows[j][column] = value
    return rows


def points_text(rows, columns=vp.COLUMNS):
    """The rows as ngspice 45 writes `print col ... > file` with numdgt 10 (title lines, rules, an Index
    header, tab-separated rows)."""
    rule = "-" * 120
    lines = ["                                          Constant values",
             "                                          constants  Thu Jan  1 00:00:01 UTC 1970", rule,
             "Index   " + " ".join(f"{c:<15s}" for c in columns), rule]
    for k, row in enumerate(rows):
        lines.append(f"{k}\t" + "\t".join(f"{row[c]:.10e}" for c in columns) + "\t")
    return "\n".join(lines) + "\n"


def ac_text(c_ff=700.0, pole_mhz=250.0, points=40):
    """wrdata of imag(Y) and |H| over dec 40 from 1 MHz: Y of c_ff, H a single pole at pole_mhz."""
    lines = []
    for k in range(4 * points + 1):
        f = 1e6 * 10 ** (k / points)
        lines.append(f" {f:.8e}  {2 * math.pi * f * c_ff * 1e-15:.8e}  {f:.8e}  "
                     f"{1 / math.sqrt(1 + (f / (pole_mhz * 1e6)) ** 2):.8e} ")
    return "\n".join(lines) + "\n"


def figures_of(rows, ac=None):
    freq, yim, hmag = vp.parse_ac(ac or ac_text())
    figures, notes, table = vp.analyse(vp.parse_points(points_text(rows)), freq, yim, hmag)
    return dict(figures), notes, table


# ---- known answers

@pytest.mark.parametrize("step_error", [0.0, 2e-5])
def test_band_table_known_answer(step_error):
    fig, _, table = figures_of(make_rows(step_error))
    tol = 1e-9 if step_error == 0 else 2e-4
    for code in range(32):
        assert table["f_low"][code] == pytest.approx(f_ghz(code, 0.2), rel=tol)
        assert table["f_high"][code] == pytest.approx(f_ghz(code, 1.0), rel=tol)
    assert fig["fmin_ghz"] == pytest.approx(f_ghz(31, 0.2), rel=tol)
    assert fig["fmax_ghz"] == pytest.approx(f_ghz(0, 1.0), rel=tol)
    overlap = min(f_ghz(k + 1, 1.0) - f_ghz(k, 0.2) for k in range(31)) * 1e3
    assert fig["overlap_min_mhz"] == pytest.approx(overlap, rel=1e-6 if step_error == 0 else 0.05)
    assert fig["band_8g0"] == expected_b8(step_error)
    assert fig["vctrl_low_v"] == 0.2 and fig["vctrl_high_v"] == 1.0
    assert fig["npoint_fail"] == 0


def test_frequency_is_four_periods():
    row = {"pta": 1.2e-9, "ptb": 1.7e-9, "pvmx": 0.5}
    assert vp.point_frequency_ghz(row) == pytest.approx(8.0, rel=1e-12)
    assert vp.point_frequency_ghz(dict(row, ptb=1.2e-9)) is None
    assert vp.point_frequency_ghz(dict(row, pta=-1.0)) is None
    assert vp.point_frequency_ghz(dict(row, pvmx=0.01)) is None


def test_step_correction_known_answer():
    # error as h^2: f(h) = f0 (1 - e (h/H)^2): Richardson recovers f0 exactly, and the correction's sign
    # raises a slow trap frequency
    f0, e = 8.0, 1.3e-3
    fh, fh2, fh4 = (f0 * (1 - e * s * s) for s in (1.0, 0.5, 0.25))
    c, corr_ppm, resid_ppm = vp.step_correction(fh, fh2, fh4)
    assert corr_ppm == pytest.approx((1 / (1 - e) - 1) * 1e6, rel=1e-9)
    assert corr_ppm > 0
    assert fh * (1 + c * fh * fh) == pytest.approx(f0, rel=1e-12)
    assert resid_ppm == pytest.approx(0.0, abs=1e-6)


def test_step_correction_applied_to_every_band():
    # a = 2e-5: the band at 0.6 V reads about a f^2 = 1300 ppm slow at 2.5 ps; corrected back
    fig, _, _ = figures_of(make_rows(2e-5))
    f8 = f_ghz(expected_b8(2e-5), 0.6)
    assert fig["step_corr_ppm"] == pytest.approx(2e-5 * f8 ** 2 * 1e6, rel=0.01)
    assert fig["residual_ppm"] < 1.0


def test_superposition_known_answer_and_its_error():
    ends = {code: f_ghz(code, 0.2) for code in vp.BASIS}
    table = vp.superpose(ends)
    for code in range(32):
        assert table[code] == pytest.approx(f_ghz(code, 0.2), rel=1e-12)
    # code 7 at the low end simulated 3 MHz above the superposition: superpos_err_mhz is 3
    j7 = 2 * vp.DIRECT.index(7)
    fig, _, table = figures_of(make_rows(shift_mhz={j7: 3.0}))
    assert fig["superpos_err_mhz"] == pytest.approx(3.0, rel=1e-4)
    assert table["f_low"][7] == pytest.approx(f_ghz(7, 0.2) + 3e-3, rel=1e-9)


def test_overlap_sign_and_order():
    low = [8.30, 8.10, 7.90]
    high = [8.50, 8.32, 8.05]
    # pairs: high[1] - low[0] = +20 MHz, high[2] - low[1] = -50 MHz (a gap)
    assert vp.overlap_min_mhz(low, high) == pytest.approx(-50.0)
    assert vp.overlap_min_mhz(low[:2], high[:2]) == pytest.approx(20.0)


def test_pick_band_nearest_mid_range():
    # band 0 reaches 8.0 GHz at 0.3 V, band 1 at 0.65 V, band 2 does not hold it
    low = [7.95, 7.80, 7.50]
    high = [8.11, 8.12, 7.90]
    assert vp.lock_estimate_v(low[0], high[0], 8.0, 0.2, 1.0) == pytest.approx(0.45)
    assert vp.pick_band(low, high, 8.0, 0.2, 1.0) == 1
    assert vp.pick_band(low[::-1], high[::-1], 8.0, 0.2, 1.0) == 1
    assert vp.pick_band(low, high, 9.0, 0.2, 1.0) == -1


def test_kvco_known_answer():
    volts = vp.CURVE_V
    curve = [7.9 + 0.15 * (v - 0.2) + 0.05 * (v - 0.2) ** 2 for v in volts]
    mid, smin, smax, vlock = vp.kvco(curve, volts)
    assert mid == pytest.approx((curve[3] - curve[1]) / 0.4 * 1e3)
    assert smin == pytest.approx((curve[1] - curve[0]) / 0.2 * 1e3)
    assert smax == pytest.approx((curve[4] - curve[3]) / 0.2 * 1e3)
    assert smax > smin > 0
    # 8.0 GHz between 0.6 and 0.8 V
    assert 0.6 < vlock < 0.8


def test_ac_figures_known_answer():
    fig, _, _ = figures_of(make_rows(), ac_text(c_ff=700.0, pole_mhz=250.0))
    assert fig["cin_vctrl_ff"] == pytest.approx(700.0, rel=1e-6)
    assert fig["feed_pole_mhz"] == pytest.approx(250.0, rel=0.01)
    fig, _, _ = figures_of(make_rows(), ac_text(c_ff=350.0, pole_mhz=125.0))
    assert fig["cin_vctrl_ff"] == pytest.approx(350.0, rel=1e-6)
    assert fig["feed_pole_mhz"] == pytest.approx(125.0, rel=0.01)


def test_amplitude_and_current():
    rows = make_rows()
    rows[4]["pvmx"], rows[4]["pvmn"] = 0.9, -0.7      # 0.8 V peak
    rows[9]["pvmx"], rows[9]["pvmn"] = 0.3, -0.3      # 0.3 V peak
    rows[9]["pvmx1"], rows[9]["pvmn1"] = 0.2, -0.2    # 0.2 V a window earlier: 33 % change
    fig, _, _ = figures_of(rows)
    assert fig["amp_max_v"] == pytest.approx(0.8)
    assert fig["amp_min_v"] == pytest.approx(0.3)
    assert fig["amp_settle_pct"] == pytest.approx(100 / 3)
    assert fig["icore_ma"] == pytest.approx(3.4)


def test_step_runs_give_frequencies_only():
    """The step runs (j 23, 24) write -1 where they read nothing: no figure takes those, and a swing or a
    device voltage written there moves no amplitude or worst figure; their frequencies still make the
    step correction (a 0.1 MHz move of point 24 moves step_corr_ppm)."""
    base, _, _ = figures_of(make_rows(2e-5))
    assert base["min_vce_core_v"] == pytest.approx(0.5) and base["amp_settle_pct"] == pytest.approx(100 / 60)
    rows = make_rows(2e-5)
    rows[23]["pvmx"], rows[23]["pvmn"] = 0.95, -0.95
    rows[24]["vce_q1"], rows[24]["vcm_q2"], rows[24]["lv_vp"] = 2.5, 0.01, 1.9
    fig, notes, _ = figures_of(rows)
    for name in ("amp_max_v", "amp_min_v", "amp_settle_pct", "worst_vce_v", "min_vce_core_v", "worst_lv_v"):
        assert fig[name] == pytest.approx(base[name]), name
    moved, _, _ = figures_of(make_rows(2e-5, shift_mhz={24: 0.1}))
    assert abs(moved["step_corr_ppm"] - base["step_corr_ppm"]) > 1.0


# ---- worst values: unequal values in both orders

@pytest.mark.parametrize("order", [(1.31, 1.18), (1.18, 1.31)])
def test_worst_vce_both_orders(order):
    devices = {(3, "vce_qf"): order[0], (17, "vce_qr"): order[1]}
    fig, notes, _ = figures_of(make_rows(devices=devices))
    assert fig["worst_vce_v"] == pytest.approx(1.31)
    where = "qf at point 3" if order[0] > order[1] else "qr at point 17"
    assert f"worst VCE: {where}" in notes


@pytest.mark.parametrize("order", [(0.43, 0.61), (0.61, 0.43)])
def test_min_core_vce_both_orders(order):
    devices = {(2, "vcm_q1"): order[0], (20, "vcm_q2"): order[1]}
    fig, notes, _ = figures_of(make_rows(devices=devices))
    assert fig["min_vce_core_v"] == pytest.approx(0.43)
    where = "q1 at point 2" if order[0] < order[1] else "q2 at point 20"
    assert f"worst core VCE (least): {where}" in notes


def test_worst_pick_functions():
    rows = [{"pj": 0, "a": 1.0, "b": 3.0}, {"pj": 1, "a": 2.0, "b": -1.0}]
    assert vp.worst(rows, ["a", "b"]) == (3.0, "b", 0)
    assert vp.worst(rows[::-1], ["a", "b"]) == (3.0, "b", 0)
    assert vp.worst(rows, ["a", "b"], pick=min) == (-1.0, "b", 1)
    assert vp.worst(rows[::-1], ["a", "b"], pick=min) == (-1.0, "b", 1)


# ---- missing or garbled input

def test_missing_files_fail(tmp_path):
    with pytest.raises(vp.VcoPostError, match="no such file"):
        vp.read_folder(tmp_path)
    (tmp_path / vp.FILE_POINTS).write_text(points_text(make_rows()))
    with pytest.raises(vp.VcoPostError, match="no such file"):
        vp.read_folder(tmp_path)


def garbled_cases():
    good = points_text(make_rows())
    lines = good.splitlines()
    data = [k for k, line in enumerate(lines) if line[:1].isdigit()]
    yield "a row short", "\n".join(lines[:data[-1]]) + "\n", "24 points"
    yield "non-numeric", good.replace("\t", "\tabc\t", 1), "fields|non-numeric"
    yield "nan", "\n".join(lines[:data[3]] + [lines[data[3]].replace(lines[data[3]].split("\t")[5], "nan", 1)]
                           + lines[data[3] + 1:]), "non-finite"
    yield "wrong column", good.replace("vce_qf", "vce_qx"), "columns"
    yield "no header", "\n".join(lines[data[0]:]) + "\n", "header"
    yield "empty", "", "header"


@pytest.mark.parametrize("name,text,why", list(garbled_cases()), ids=[c[0] for c in garbled_cases()])
def test_garbled_points_fail(name, text, why):
    with pytest.raises(vp.VcoPostError, match=why):
        vp.parse_points(text)


@pytest.mark.parametrize("text,why", [("", "data lines"), (" 1e6 1e-12 1e6\n 2e6 1e-12 2e6\n", "columns"),
                                      (" 1e6 1 2e6 1\n 2e6 1 3e6 1\n", "differ"),
                                      (" 2e6 1 2e6 1\n 1e6 1 1e6 1\n", "increase")])
def test_garbled_ac_fails(text, why):
    with pytest.raises(vp.VcoPostError, match=why):
        vp.parse_ac(text)


def test_failed_point_fails():
    rows = make_rows()
    rows[5]["pta"] = -1.0
    with pytest.raises(vp.VcoPostError, match="npoint_fail = 1"):
        figures_of(rows)


def test_other_band_than_the_deck_simulated_fails():
    with pytest.raises(vp.VcoPostError, match="expected band_8g0"):
        figures_of(make_rows(band=expected_b8() + 1))


def test_no_pole_in_range_fails():
    flat = "".join(f" {1e6 * 10 ** (k / 40):.8e}  1e-12  {1e6 * 10 ** (k / 40):.8e}  1.0\n" for k in range(10))
    with pytest.raises(vp.VcoPostError, match="-3 dB"):
        figures_of(make_rows(), flat)


def test_main_prints_figures_and_fails_on_garbage(tmp_path):
    (tmp_path / vp.FILE_POINTS).write_text(points_text(make_rows()))
    (tmp_path / vp.FILE_AC).write_text(ac_text())
    script = str(ROOT / "benches" / "vco_post.py")
    done = subprocess.run([sys.executable, script, str(tmp_path)], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(printed["fmin_ghz"]) == pytest.approx(f_ghz(31, 0.2), rel=1e-9)
    assert int(float(printed["band_8g0"])) == expected_b8()
    (tmp_path / vp.FILE_AC).write_text("garbage\n")
    done = subprocess.run([sys.executable, script, str(tmp_path)], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 1 and " = " not in done.stdout


def test_deck_writes_the_columns_the_post_reads():
    deck = (ROOT / "benches" / "vco.sp").read_text()
    printed = [line for line in deck.splitlines() if line.startswith("print col ")]
    assert len(printed) == 1 and printed[0].endswith(f"> {vp.FILE_POINTS}")
    assert tuple(printed[0].split()[2:-2]) == vp.COLUMNS
    assert f"wrdata {vp.FILE_AC} yim hfe" in deck
    for column in vp.COLUMNS:
        assert f"let {column} = vector(25)" in deck, column
        assert f"let {column}[j] = " in deck, column
