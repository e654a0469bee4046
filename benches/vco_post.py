"""Post script of the oscillator bench (benches/vco.sp): the band table and every figure of the bench.

The deck simulates 25 transients and one AC run and writes, into its run folder ($SIGNOFF_DIR, else the
folder given as the first argument):
  vco_points.txt  ngspice `print col` of the point vectors (numdgt 10): one row per transient j = 0..24,
                  columns COLUMNS below: the code and vctrl of the point, its maximum step, the times ta
                  and tb of the 1st and 5th rising zero crossing of v(lp)-v(ln) after 1.2 ns, the
                  differential maximum and minimum in 1.5-2.0 ns and 1.0-1.5 ns, the core current, and
                  for every HBT of the vco cell the largest VCE and reverse VCB over the run (forward VBC
                  and smallest VCE for the core pair), and the largest voltage of each low-voltage node.
                  The step runs (j = 23, 24) stop after their frequency window: their maximum and minimum
                  are those of the frequency window (1.2 ns to the run's end), every later column -1 (not
                  read).
  vco_ac.txt      ngspice `wrdata` of imag(-i(vct)/v(vctrl)) and |v(vp)/v(vctrl)| against frequency
                  (band_8g0 at 0.6 V).
Points (the deck's order): j = 0..17 the codes BASIS + CHECKS at the control's low and high end, two rows
per code; 18..22 band_8g0 at CURVE_V; 23, 24 band_8g0 at 0.6 V with the step halved and quartered.
The amplitude, current and worst-voltage figures are read over the points at the bench's step, j = 0..22
(STEP_H_POINTS; point 20 is the step runs' own code and control); the step runs give frequencies only.

The arithmetic, each step a function below:
  frequency      f = 4 / (tb - ta) (four periods), valid if ta > 0, tb > ta and the amplitude > 50 mV;
  superposition  1/f(code)^2 = 1/f(0)^2 + sum over the set bits k of (1/f(2^k)^2 - 1/f(0)^2), at each end;
                 superpos_err_mhz: its largest error at the check codes 7, 15, 31 (simulated too);
  band_8g0       the code whose linear lock estimate v = lo + (hi - lo)(8.0 - f_lo)/(f_hi - f_lo) for
                 8.0 GHz is nearest the middle of the control range (uncorrected frequencies, as the
                 deck's own choice of the band to simulate; the deck's choice must equal it);
  step error     trap's error as h^2: f0 = f(h/4) + (f(h/4) - f(h/2))/3, c = (f0/f(h) - 1)/f(h)^2, every
                 frequency corrected to f (1 + c f^2); step_corr_ppm = (f0/f(h) - 1) 1e6, residual_ppm =
                 |f0 - f0'|/f0 1e6 with f0' = f(h/2) + (f(h/2) - f(h))/3;
  figures        fmin_ghz = min over codes of f(code, low), fmax_ghz = max of f(code, high), and
                 overlap_min_mhz = min over k of f(k+1, high) - f(k, low) (code 0 is the highest band);
                 band_8g0's ends are its own simulated points;
  Kvco           kvco_8g0_mhz_per_v over the middle two 0.2 V segments ((f(0.8) - f(0.4))/0.4 V), its
                 smallest and largest 0.2 V segment; kvco_7g75_mhz_per_v from band_7g75's ends (the code
                 whose lock estimate for 7.75 GHz is nearest mid range), vlock_8g0_v piecewise linear;
  worst values   the largest (or smallest) over every device and every point, with the device named.
Prints "name = number" lines (the rows' figures among them), and "worst ...: DEVICE at point j" lines.
Exits non-zero, printing no figure, on a missing or garbled file, a missing point, a point whose
measurement failed, or a band_8g0 other than the one the deck simulated.
"""

import math
import os
import sys

FILE_POINTS = "vco_points.txt"
FILE_AC = "vco_ac.txt"
BASIS = (0, 1, 2, 4, 8, 16)
CHECKS = (7, 15, 31)
DIRECT = BASIS + CHECKS          # the deck's order of the directly simulated codes
CURVE_V = (0.2, 0.4, 0.6, 0.8, 1.0)
NPOINTS = 25
STEP_H_POINTS = 23               # j = 0..22 at the bench's step h; 23, 24 at h/2, h/4 (frequency only)
NCODES = 32
MIN_AMP_V = 0.05
TARGETS_GHZ = {"8g0": 8.0, "7g75": 7.75}

VCE_DEVICES = ("q1", "q2", "qt1", "qt2", "qt3", "qt4", "qt5", "qt6", "qr", "qf")
VCB_DEVICES = ("q1", "q2", "qt", "qr", "qf")
CORE = ("q1", "q2")
LV_NODES = ("vp", "vn", "vghvp", "vghvn", "s0p", "s0n", "s4p", "s4n")
POINT_COLUMNS = ("pj", "pcode", "pvctrl", "pstep", "pta", "ptb", "pvmx", "pvmn", "pvmx1", "pvmn1", "picc")
COLUMNS = (POINT_COLUMNS
           + tuple(f"vce_{d}" for d in VCE_DEVICES)
           + tuple(f"vcb_{d}" for d in VCB_DEVICES)
           + tuple(f"fwd_{d}" for d in CORE)
           + tuple(f"vcm_{d}" for d in CORE)
           + tuple(f"lv_{n}" for n in LV_NODES))


class VcoPostError(ValueError):
    """An input that the bench's figures cannot be computed from."""


def _number(text, where):
    try:
        x = float(text)
    except ValueError:
        raise VcoPostError(f"{where}: non-numeric field {text!r}") from None
    if not math.isfinite(x):
        raise VcoPostError(f"{where}: non-finite value {text!r}")
    return x


def parse_points(text, where=FILE_POINTS):
    """Rows of a `print col` listing with the header COLUMNS: a list of NPOINTS dicts, in j order."""
    lines = text.splitlines()
    header = [k for k, line in enumerate(lines) if line.split()[:1] == ["Index"]]
    if len(header) != 1:
        raise VcoPostError(f"{where}: {len(header)} 'Index' header lines, expected 1")
    names = lines[header[0]].split()[1:]
    if tuple(names) != COLUMNS:
        raise VcoPostError(f"{where}: columns {names}, expected {list(COLUMNS)}")
    rows = []
    for k, line in enumerate(lines[header[0] + 1:], start=header[0] + 2):
        fields = line.split()
        if not fields or set(line.strip()) <= {"-"}:
            continue
        if len(fields) != len(COLUMNS) + 1:
            raise VcoPostError(f"{where}:{k}: {len(fields)} fields, expected {len(COLUMNS) + 1}")
        index = _number(fields[0], f"{where}:{k}")
        row = {name: _number(f, f"{where}:{k}") for name, f in zip(COLUMNS, fields[1:])}
        if index != len(rows) or row["pj"] != len(rows):
            raise VcoPostError(f"{where}:{k}: row {index:g} holds point {row['pj']:g}, expected {len(rows)}")
        rows.append(row)
    if len(rows) != NPOINTS:
        raise VcoPostError(f"{where}: {len(rows)} points, expected {NPOINTS}")
    return rows


def parse_ac(text, where=FILE_AC):
    """(frequency, imag(Y), |H|) lists of a `wrdata` file of two vectors (with or without a names line)."""
    freq, yim, hmag = [], [], []
    for k, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if k == 1 and len(fields) == 4 and not any(_is_number(f) for f in fields):
            continue
        if len(fields) != 4:
            raise VcoPostError(f"{where}:{k}: {len(fields)} columns, expected 4")
        f1, y, f2, h = (_number(f, f"{where}:{k}") for f in fields)
        if f1 != f2:
            raise VcoPostError(f"{where}:{k}: the two frequency columns differ")
        if freq and f1 <= freq[-1]:
            raise VcoPostError(f"{where}:{k}: frequency does not increase")
        freq.append(f1)
        yim.append(y)
        hmag.append(h)
    if len(freq) < 2:
        raise VcoPostError(f"{where}: {len(freq)} data lines, need at least 2")
    return freq, yim, hmag


def _is_number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


def point_frequency_ghz(row, periods=4):
    """f = periods / (tb - ta) in GHz, or None where the measurement failed (no crossing, no swing)."""
    ta, tb = row["pta"], row["ptb"]
    if ta <= 0 or tb <= ta or row["pvmx"] <= MIN_AMP_V:
        return None
    return periods / (tb - ta) / 1e9


def superpose(ends):
    """The 32 codes at one control end from {code: f_ghz} of code 0 and the one-hot codes: the bank's
    capacitances add, so 1/f^2 adds: 1/f(c)^2 = 1/f(0)^2 + sum over set bits k (1/f(2^k)^2 - 1/f(0)^2)."""
    u0 = 1.0 / ends[0] ** 2
    table = []
    for code in range(NCODES):
        u = u0 + sum(1.0 / ends[1 << bit] ** 2 - u0 for bit in range(5) if code >> bit & 1)
        if u <= 0:
            raise VcoPostError(f"code {code}: superposition gives 1/f^2 = {u:g}")
        table.append(1.0 / math.sqrt(u))
    return table


def lock_estimate_v(f_lo, f_hi, target, v_lo, v_hi):
    """vctrl at which a band through (v_lo, f_lo) and (v_hi, f_hi) reaches target on its chord, or None
    when the band does not hold it."""
    if not f_lo <= target <= f_hi or f_hi == f_lo:
        return None
    return v_lo + (v_hi - v_lo) * (target - f_lo) / (f_hi - f_lo)


def pick_band(f_low, f_high, target, v_lo, v_hi):
    """The code whose lock estimate for target lies nearest the middle of the control range (the first
    of equals), or -1 when no band holds the target."""
    mid = 0.5 * (v_lo + v_hi)
    best, band = None, -1
    for code in range(len(f_low)):
        v = lock_estimate_v(f_low[code], f_high[code], target, v_lo, v_hi)
        if v is not None and (best is None or abs(v - mid) < best):
            best, band = abs(v - mid), code
    return band


def step_correction(f_h, f_h2, f_h4):
    """Trap's step error on the tank (error as h^2), from one point at the steps h, h/2 and h/4:
    (c, step_corr_ppm, residual_ppm), with f corrected = f (1 + c f^2)."""
    f0 = f_h4 + (f_h4 - f_h2) / 3.0
    f0b = f_h2 + (f_h2 - f_h) / 3.0
    c = (f0 / f_h - 1.0) / f_h ** 2
    return c, (f0 / f_h - 1.0) * 1e6, abs(f0 - f0b) / f0 * 1e6


def overlap_min_mhz(f_low, f_high):
    """Smallest overlap of adjacent bands, code 0 the highest: min over k of f(k+1, high) - f(k, low)."""
    return min(f_high[k + 1] - f_low[k] for k in range(len(f_low) - 1)) * 1e3


def worst(rows, columns, pick=max):
    """(value, column, j) of the largest (pick=max) or smallest (pick=min) value over those columns and
    every row."""
    if pick not in (max, min):
        raise VcoPostError("pick must be max or min")
    cands = [(row[c], c, int(row["pj"])) for row in rows for c in columns]
    if not cands:
        raise VcoPostError("no value to pick a worst from")
    value = pick(v for v, _, _ in cands)
    return next(cand for cand in cands if cand[0] == value)


def feed_pole_mhz(freq, hmag):
    """-3 dB frequency of |H| against its first point, linear between the two points around it."""
    h0 = hmag[0]
    for k in range(1, len(hmag)):
        if hmag[k] < 0.7071 * h0:
            frac = (hmag[k - 1] - 0.7071 * h0) / (hmag[k - 1] - hmag[k])
            return (freq[k - 1] + (freq[k] - freq[k - 1]) * frac) / 1e6
    raise VcoPostError("|v(vp)/v(vctrl)| stays above -3 dB over the AC sweep")


def band_table(rows):
    """Everything the figures need from the 25 points: a dict (see analyse)."""
    f = {}
    failed = []
    for row in rows:
        fj = point_frequency_ghz(row)
        if fj is None:
            failed.append(int(row["pj"]))
        f[int(row["pj"])] = fj
    if failed:
        raise VcoPostError(f"npoint_fail = {len(failed)}: no frequency at points {failed}")
    lo_v = {rows[j]["pvctrl"] for j in range(0, 18, 2)}
    hi_v = {rows[j]["pvctrl"] for j in range(1, 18, 2)}
    if len(lo_v) != 1 or len(hi_v) != 1:
        raise VcoPostError(f"the control ends are not one low and one high value: {sorted(lo_v)} / {sorted(hi_v)}")
    v_lo, v_hi = lo_v.pop(), hi_v.pop()
    if not v_lo < v_hi:
        raise VcoPostError(f"control low end {v_lo} V is not below the high end {v_hi} V")
    lo, hi = {}, {}
    for n, code in enumerate(DIRECT):
        for j, ends in ((2 * n, lo), (2 * n + 1, hi)):
            if rows[j]["pcode"] != code:
                raise VcoPostError(f"point {j} is code {rows[j]['pcode']:g}, the deck's order has {code}")
            ends[code] = f[j]
    raw_lo, raw_hi = superpose(lo), superpose(hi)
    sperr = max(abs(raw[c] - ends[c]) * 1e3 for c in CHECKS for raw, ends in ((raw_lo, lo), (raw_hi, hi)))
    for code in DIRECT:
        raw_lo[code], raw_hi[code] = lo[code], hi[code]
    b8 = pick_band(raw_lo, raw_hi, TARGETS_GHZ["8g0"], v_lo, v_hi)
    if b8 < 0:
        raise VcoPostError("no band holds 8.0 GHz over the control range")
    curve_v = tuple(v_lo + (v_hi - v_lo) * k / 4 for k in range(5))
    for j in range(18, 25):
        v_expect = curve_v[j - 18] if j < 23 else curve_v[2]
        if rows[j]["pcode"] != b8 or abs(rows[j]["pvctrl"] - v_expect) > 1e-9:
            raise VcoPostError(f"point {j} is code {rows[j]['pcode']:g} at {rows[j]['pvctrl']:g} V, expected "
                               f"band_8g0 {b8} at {v_expect:g} V")
    h = rows[20]["pstep"]
    if abs(rows[23]["pstep"] - h / 2) > 1e-6 * h or abs(rows[24]["pstep"] - h / 4) > 1e-6 * h:
        raise VcoPostError("points 23 and 24 are not at half and a quarter of point 20's step")
    c, corr_ppm, resid_ppm = step_correction(f[20], f[23], f[24])

    def corr(x):
        return x * (1.0 + c * x * x)
    f_low = [corr(x) for x in raw_lo]
    f_high = [corr(x) for x in raw_hi]
    curve = [corr(f[j]) for j in range(18, 23)]
    f_low[b8], f_high[b8] = curve[0], curve[-1]
    return {"f_low": f_low, "f_high": f_high, "curve": curve, "curve_v": curve_v, "b8": b8,
            "v_lo": v_lo, "v_hi": v_hi, "step_corr_ppm": corr_ppm, "residual_ppm": resid_ppm,
            "superpos_err_mhz": sperr, "f": f}


def kvco(curve, curve_v, target=TARGETS_GHZ["8g0"]):
    """(mid-range Kvco, smallest and largest segment slope, all MHz/V; lock voltage or -1) of one band's
    points at curve_v."""
    slopes = [(curve[k + 1] - curve[k]) / (curve_v[k + 1] - curve_v[k]) * 1e3 for k in range(len(curve) - 1)]
    mid = (curve[3] - curve[1]) / (curve_v[3] - curve_v[1]) * 1e3
    vlock = -1.0
    for k in range(len(curve) - 1):
        if curve[k] <= target <= curve[k + 1]:
            vlock = curve_v[k] + (curve_v[k + 1] - curve_v[k]) * (target - curve[k]) / (curve[k + 1] - curve[k])
    return mid, min(slopes), max(slopes), vlock


def analyse(rows, freq, yim, hmag):
    """Every figure of the bench as an ordered list of (name, value), and the worst-device lines."""
    t = band_table(rows)
    f_low, f_high = t["f_low"], t["f_high"]
    b775 = pick_band(f_low, f_high, TARGETS_GHZ["7g75"], t["v_lo"], t["v_hi"])
    if b775 < 0:
        raise VcoPostError("no band holds 7.75 GHz over the control range")
    kv8, kvmin, kvmax, vl8 = kvco(t["curve"], t["curve_v"])
    at_h = rows[:STEP_H_POINTS]
    amps = [(row["pvmx"] - row["pvmn"]) / 2 for row in at_h]
    amps1 = [(row["pvmx1"] - row["pvmn1"]) / 2 for row in at_h]
    settle = max(abs(a - a1) / a * 100 for a, a1 in zip(amps, amps1))
    vce = worst(at_h, [f"vce_{d}" for d in VCE_DEVICES])
    vcb = worst(at_h, [f"vcb_{d}" for d in VCB_DEVICES])
    fwd = worst(at_h, [f"fwd_{d}" for d in CORE])
    vcm = worst(at_h, [f"vcm_{d}" for d in CORE], pick=min)
    lv = worst(at_h, [f"lv_{n}" for n in LV_NODES])
    figures = [
        ("vctrl_low_v", t["v_lo"]), ("vctrl_high_v", t["v_hi"]),
        ("fmin_ghz", min(f_low)), ("fmax_ghz", max(f_high)), ("overlap_min_mhz", overlap_min_mhz(f_low, f_high)),
        ("band_8g0", t["b8"]), ("band_7g75", b775),
        ("kvco_8g0_mhz_per_v", kv8), ("kvco_8g0_min_mhz_per_v", kvmin), ("kvco_8g0_max_mhz_per_v", kvmax),
        ("kvco_7g75_mhz_per_v", (f_high[b775] - f_low[b775]) / (t["v_hi"] - t["v_lo"]) * 1e3),
        ("vlock_8g0_v", vl8),
        ("amp_min_v", min(amps)), ("amp_max_v", max(amps)), ("amp_8g0_v", amps[20]), ("amp_settle_pct", settle),
        ("icore_ma", rows[20]["picc"] * 1e3),
        ("worst_vce_v", vce[0]), ("worst_vcb_v", vcb[0]), ("worst_vbc_fwd_v", fwd[0]), ("min_vce_core_v", vcm[0]),
        ("worst_lv_v", lv[0]),
        ("cin_vctrl_ff", yim[0] / (2 * math.pi * freq[0]) * 1e15), ("feed_pole_mhz", feed_pole_mhz(freq, hmag)),
        ("step_corr_ppm", t["step_corr_ppm"]), ("residual_ppm", t["residual_ppm"]),
        ("superpos_err_mhz", t["superpos_err_mhz"]), ("npoint_fail", 0),
    ]
    notes = [f"worst {what}: {cand[1].split('_', 1)[1]} at point {cand[2]}"
             for what, cand in (("VCE", vce), ("reverse VCB", vcb), ("forward VBC", fwd), ("core VCE (least)", vcm),
                                ("low-voltage node", lv))]
    return figures, notes, t


def read_folder(folder):
    """(rows, freq, yim, hmag) from a run folder; VcoPostError on a missing or garbled file."""
    data = []
    for name in (FILE_POINTS, FILE_AC):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise VcoPostError(f"{path}: no such file")
        with open(path, encoding="ascii", errors="replace") as handle:
            data.append(handle.read())
    return (parse_points(data[0], os.path.join(folder, FILE_POINTS)),
            *parse_ac(data[1], os.path.join(folder, FILE_AC)))


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    if not folder:
        print("vco_post: no run folder (SIGNOFF_DIR unset, no argument)", file=sys.stderr)
        return 2
    try:
        figures, notes, table = analyse(*read_folder(folder))
    except VcoPostError as err:
        print(f"vco_post: {err}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.9g}")
    for line in notes:
        print(line)
    print("band table (GHz, corrected), code: low end, high end")
    for code in range(NCODES):
        print(f"  {code:2d}: {table['f_low'][code]:.6f} {table['f_high'][code]:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
