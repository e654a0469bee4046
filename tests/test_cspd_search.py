"""The detector bench's own readings (benches/cspd.sp), run in ngspice on known held-output curves: the
sweep (coarse points, the coarse zero, the fine points placed around it), the lock-point reading
(kpd_mv_per_ps, kpd_min_mv_per_ps, offset_ps) and the pick of the worst HBT voltage with its device. The
lines are cut from the deck itself between its marker comments, so the test follows the deck; only the
simulation of one point is replaced by a known curve of the VCO edge time. ngspice must be on PATH (the
benches need it too); without it the test fails.

The known curve: v(d) = T / (2 pi) sin(2 pi d / T) x (s_below for d < 0, s_above for d >= 0), d the edge
time after the zero: a periodic characteristic whose slope is s_below just under its zero and s_above just
over it. Its reading over +-3 ps is about their mean. The chord that the bench read before (the sweep
segment that holds the zero, tests/cases/cspd_chord_former.sp) gives one side alone where the zero lies on
a sweep point; test_former_chord_reads_one_side runs it on the same curves and shows the miss."""

import math
import pathlib
import re
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cspd.sp"
FORMER = ROOT / "tests" / "cases" / "cspd_chord_former.sp"
T_PS = 125.0
FINE_PS = (-10.0, -6.0, -3.0, 0.0, 3.0, 6.0, 10.0)
NC = 3                # the deck's coarse points


def section(name, text=None):
    """The deck's lines between '* ---- NAME: begin' and '* ---- NAME: end' (markers included)."""
    text = DECK.read_text() if text is None else text
    a = text.index(f"* ---- {name}: begin")
    b = text.index(f"* ---- {name}: end", a)
    return text[a:text.index("\n", b) + 1]


def curve_ps(d_ps, s_below, s_above):
    """The known curve in mV at d_ps after its zero (wrapped into the period)."""
    d = (d_ps + T_PS / 2) % T_PS - T_PS / 2
    return T_PS / (2 * math.pi) * math.sin(2 * math.pi * d / T_PS) * (s_below if d < 0 else s_above)


def point_lines(delay_ps, zero_ps, s_below, s_above, hbt=None, extra=""):
    """The stand-in for one simulated point: the VCO edge time of phase phv (dt = delay - ph / 360 T,
    wrapped), the held output of the known curve there, and HBT voltages (hbt: {k: {list: {device: V}}},
    1.0 V elsewhere)."""
    lines = [
        f"  let dtr = {delay_ps}e-12 - phv / 360 * tvco",
        "  let dtw = dtr - tvco * floor((dtr + tvco / 2) / tvco)",
        f"  let dd = dtw - {zero_ps}e-12",
        "  let dd = dd - tvco * floor((dd + tvco / 2) / tvco)",
        f"  let vh = tvco / (2 * pi) * sin(2 * pi * dd / tvco) * ({s_below}e9 * (dd lt 0) + {s_above}e9 * (dd ge 0))",
        "  let dts[k] = dtw", "  let vhs[k] = vh", "  let wds[k] = 60p", "  let vcms[k] = 1.6",
        "  let vce_pt = 0 * vector(8) + 1", "  let vcb_pt = 0 * vector(5) + 1", "  let vbf_pt = 0 * vector(5) + 0.5",
    ]
    for k, lists in (hbt or {}).items():
        lines.append(f"  if k = {k}")
        for name, devices in lists.items():
            for index, volts in devices.items():
                lines.append(f"    let {name}_pt[{index}] = {volts}")
        lines.append("  end")
    return "\n".join(lines) + "\n" + extra


def run_deck(body, tmp_path, name="sweep"):
    path = tmp_path / f"{name}.sp"
    path.write_text(f"{name} test\n.control\n{body}.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def run_sweep(tmp_path, zero_ps, s_below, s_above, delay_ps=-52.0, hbt=None):
    """The deck's sweep, lock-point reading and worst-device pick on the known curve; its figures."""
    text = DECK.read_text()
    sweep = section("sweep", text)
    one = section("one point", sweep)
    sweep = sweep.replace(one, point_lines(delay_ps, zero_ps, s_below, s_above, hbt))
    body = (sweep + section("worst device", text)
            + 'let kq = kpd * 1e-9\nlet kmq = kpd_min * 1e-9\nlet oq = off * 1e12\nlet zq = zc * 1e12\n'
            'echo "result nz $&nz nzf $&nzf nbad $&nbad n $&n nrun $&nrun kpd $&kq kmin $&kmq off $&oq zc $&zq"\n'
            'echo "worst $&vce_max_v $vce_dev $&vcb_max_v $vcb_dev $&vbc_fwd_max_v $vbf_dev"\n')
    out = run_deck(body, tmp_path)
    m = re.search(r"result nz (\S+) nzf (\S+) nbad (\S+) n (\S+) nrun (\S+) kpd (\S+) kmin (\S+) off (\S+) zc (\S+)", out)
    w = re.search(r"worst (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)", out)
    assert m and w, out[-3000:]
    got = dict(zip(("nz", "nzf", "nbad", "n", "nrun", "kpd", "kpd_min", "offset", "zc"), map(float, m.groups())))
    got["worst"] = (float(w[1]), w[2], float(w[3]), w[4], float(w[5]), w[6])
    return got


def coarse_points(delay_ps, n):
    """The coarse sweep's edge times: dt_k = delay + k T / n, wrapped."""
    return [((delay_ps + k * T_PS / n) + T_PS / 2) % T_PS - T_PS / 2 for k in range(n)]


def expected(zero_ps, zc_ps, off_ps, s_below, s_above):
    """What the reading must give for fine points placed at zc + FINE_PS: the least-squares slope of their
    linear interpolation read at 13 instants 0.5 ps apart over +-3 ps around the interpolated zero off_ps,
    and the smallest slope between neighbouring fine points."""
    d = [zc_ps + f - zero_ps for f in FINE_PS]
    v = [curve_ps(x, s_below, s_above) for x in d]
    grid = [-3.0 + 0.5 * m for m in range(13)]
    y = [float(np.interp(x + off_ps - zero_ps, d, v)) for x in grid]
    lsq = sum(x * yy for x, yy in zip(grid, y)) / sum(x * x for x in grid)
    chords = [(v[i + 1] - v[i]) / (d[i + 1] - d[i]) for i in range(len(d) - 1)]
    return lsq, min(chords)


# the two sides 2x apart, in both orders; the zero on a coarse point (0.001 ps past it, as at tt on
# 2026-12-20) and between two
ON_POINT = -52.0 + 1 * T_PS / NC + 0.001
BETWEEN = -52.0 + 1.5 * T_PS / NC
CASES = [(ON_POINT, 1.5, 3.0), (ON_POINT, 3.0, 1.5), (BETWEEN, 1.5, 3.0), (BETWEEN, 3.0, 1.5),
         (BETWEEN + 2.0, 2.0, 4.0), (ON_POINT - 0.002, 3.0, 1.5)]


@pytest.mark.parametrize("zero_ps, s_below, s_above", CASES)
def test_two_sided_curve_reads_its_middle_slope(tmp_path, zero_ps, s_below, s_above):
    got = run_sweep(tmp_path, zero_ps, s_below, s_above)
    assert got["nz"] == 1 and got["nzf"] == 1 and got["nbad"] == 0 and got["nrun"] == NC + len(FINE_PS)
    assert got["n"] == 13
    # a kink inside a fine segment h = 3 ps: its chord's zero misses the kink by up to
    # h (sqrt(s2) - sqrt(s1))^2 / (s2 - s1) (0.51 ps for sides 2:1), plus the sine's bend (0.1 ps)
    lo, hi = sorted((s_below, s_above))
    assert got["offset"] == pytest.approx(zero_ps, abs=3.0 * (math.sqrt(hi) - math.sqrt(lo)) ** 2 / (hi - lo) + 0.1)
    lsq, smallest = expected(zero_ps, got["zc"], got["offset"], s_below, s_above)
    assert got["kpd"] == pytest.approx(lsq, rel=1e-4)
    assert got["kpd_min"] == pytest.approx(smallest, rel=1e-4)
    # the figure lies between the two sides, not on one of them: within 12 % of their mean
    mean = (s_below + s_above) / 2
    assert got["kpd"] == pytest.approx(mean, rel=0.12)
    # the smallest local slope is the lower side, less the sine's own bend at the outermost fine point
    # (10 ps from the coarse zero, which the coarse sine puts off a two-sided curve's zero)
    reach = abs(got["zc"] - zero_ps) + max(abs(f) for f in FINE_PS)
    bend = math.cos(2 * math.pi * reach / T_PS)
    assert lo * bend < got["kpd_min"] < lo * 1.001


def test_coarse_zero_between_the_last_and_the_first_point(tmp_path):
    # the first coarse point just past the zero, the last one just before it
    got = run_sweep(tmp_path, zero_ps=-52.5, s_below=2.0, s_above=2.0, delay_ps=-52.0)
    assert got["nz"] == 1 and got["offset"] == pytest.approx(-52.5, abs=0.05)
    assert got["kpd"] == pytest.approx(2.0, rel=0.01)


def test_scale_and_swapped_sign(tmp_path):
    one = run_sweep(tmp_path, 9.0, 1.0, 1.6)
    two = run_sweep(tmp_path, 9.0, 2.0, 3.2)
    assert two["kpd"] == pytest.approx(2 * one["kpd"], rel=1e-4)
    assert two["kpd_min"] == pytest.approx(2 * one["kpd_min"], rel=1e-4)
    # a swapped sign: the rising zero is the other crossing, half a period away
    neg = run_sweep(tmp_path, 9.0, -1.6, -1.0)
    kink = 3.0 * (math.sqrt(1.6) - 1.0) ** 2 / 0.6 + 0.1    # as in test_two_sided_curve_reads_its_middle_slope
    assert one["offset"] == pytest.approx(9.0, abs=kink)
    assert neg["nz"] == 1 and neg["offset"] == pytest.approx(9.0 - T_PS / 2, abs=kink)
    assert neg["kpd"] > 0


def test_no_zero_gives_no_reading(tmp_path):
    got = run_sweep(tmp_path, 9.0, 0.0, 0.0)          # a flat curve: v = 0 everywhere, no rising crossing
    assert got["nz"] != 1 and got["nrun"] == NC       # the fine points are not run


def test_worst_hbt_voltage_and_its_device_either_order(tmp_path):
    a = {1: {"vce": {2: 1.71}}, 8: {"vce": {6: 1.64}, "vcb": {4: 1.3}}, 5: {"vbf": {1: 0.69}}}
    b = {1: {"vce": {6: 1.64}}, 8: {"vce": {2: 1.71}, "vcb": {4: 1.3}}, 5: {"vbf": {1: 0.69}}}
    for hbt in (a, b):
        got = run_sweep(tmp_path, 9.0, 2.0, 2.0, hbt=hbt)
        assert got["worst"] == (1.71, "qdp", 1.3, "qn", 0.69, "qn")
    c = {1: {"vce": {6: 1.71}}, 8: {"vce": {2: 1.64}}}
    assert run_sweep(tmp_path, 9.0, 2.0, 2.0, hbt=c)["worst"][:2] == (1.71, "qd2")


def former_chord(tmp_path, zero_ps, s_below, s_above, delay_ps=-52.0):
    """The chord the bench read before, on the same curve sampled by its 16-point sweep: mV/ps."""
    dts = coarse_points(delay_ps, 16)
    sets = "".join(f"let dts[{k}] = {d * 1e-12:.9e}\nlet vhs[{k}] = {curve_ps(d - zero_ps, s_below, s_above) * 1e-3:.9e}\n"
                   for k, d in enumerate(dts))
    body = ("let npts = 16\nlet dts = vector(npts)\nlet vhs = vector(npts)\n" + sets + FORMER.read_text().split("\n", 1)[1]
            + 'let kq = kpd * 1e-9\necho "result nz $&nz kpd $&kq"\n')
    out = run_deck(body, tmp_path, "former")
    m = re.search(r"result nz (\S+) kpd (\S+)", out)
    assert m and float(m[1]) == 1, out[-2000:]
    return float(m[2])


@pytest.mark.parametrize("s_below, s_above", [(1.5, 3.0), (3.0, 1.5)])
def test_former_chord_reads_one_side(tmp_path, s_below, s_above):
    """The zero 0.001 ps past a sweep point of the former 16-point sweep: its chord is the segment above the
    zero, one side of the curve, 33 % off the two sides' mean either way; the reading of the deck is not."""
    zero = -52.0 + 6 * T_PS / 16 + 0.001
    old = former_chord(tmp_path, zero, s_below, s_above)
    mean = (s_below + s_above) / 2
    assert abs(old / mean - 1) > 0.25
    assert old == pytest.approx(s_above, rel=0.04)
    new = run_sweep(tmp_path, zero, s_below, s_above)
    assert new["kpd"] == pytest.approx(mean, rel=0.12)
    # and 0.001 ps before the point, the former chord jumps to the other side
    assert former_chord(tmp_path, zero - 0.002, s_below, s_above) == pytest.approx(s_below, rel=0.04)


@pytest.mark.parametrize("zero_ps, delay_ps", [(9.0, -52.0), (-60.0, -52.0), (30.0, 40.0), (-52.5, -52.0)])
def test_coarse_sine_is_exact_on_a_sine(tmp_path, zero_ps, delay_ps):
    """The coarse sine fit puts the zero of a sine on the zero itself (wherever the coarse points fall,
    across the period's wrap too), so the fine points lie at the zero plus FINE_PS."""
    got = run_sweep(tmp_path, zero_ps, 2.0, 2.0, delay_ps=delay_ps)
    assert got["nz"] == 1 and got["nrun"] == NC + len(FINE_PS)
    assert got["zc"] == pytest.approx(zero_ps, abs=0.01)
    assert got["offset"] == pytest.approx(zero_ps, abs=0.05)


def test_coarse_sine_off_a_bent_curve_still_brackets_the_zero(tmp_path):
    """A curve with a second harmonic (sides 2:1 apart): the coarse sine misses its zero by some ps, and the
    fine points, 10 ps either side of the coarse zero, still hold it and the +-3 ps window."""
    got = run_sweep(tmp_path, 5.0, 1.0, 2.0)
    assert 1.0 < abs(got["zc"] - 5.0) < 7.0
    assert got["nzf"] == 1 and got["n"] == 13


def test_run_lengths(tmp_path):
    """The first point runs tlen = 2.8 ns; from the second on, tend (which the first point's sample sets:
    here 2.0 ns), and the last fine point thold (here 5.7 ns), which the hold-share figures are read from."""
    extra = ("  if k = 0\n    let tend = 2.0n\n    let thold = 5.7n\n  end\n"
             "  let tls[k] = tlen\n")
    tail = "".join(f"let q{i} = tls[{i}] * 1e9\n" for i in (0, 1, 2, 3, 8, 9, 10))
    tail += 'echo "lengths $&q0 $&q1 $&q2 $&q3 $&q8 $&q9 $&q10"\n'
    text = DECK.read_text()
    sweep = section("sweep", text)
    sweep = sweep.replace(section("one point", sweep), point_lines(-52.0, 9.0, 2.0, 2.0, extra=extra))
    out = run_deck("let tls = 0 * vector(40)\n" + sweep + tail, tmp_path, "lengths")
    m = re.search(r"lengths (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)", out)
    assert m, out[-2000:]
    assert [float(x) for x in m.groups()] == pytest.approx([2.8, 2.0, 2.0, 2.0, 2.0, 5.7, 0.0])
