"""Measurements of the model bench (benches/model.py): fits and readings on what ngspice wrote.

Every function raises FitError on missing, garbled or unusable input (NaN, too few points, no crossing
or more than one where one is asked, a fit that does not converge or lands outside its physical range);
none returns a silent zero. SI units throughout.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

# benches/measure.py (the project's readers and crossings) beside this file; appended, not put first: the
# folder also holds model.py, which must not hide the package ROOT/model
if str(Path(__file__).resolve().parent) not in sys.path:
    sys.path.append(str(Path(__file__).resolve().parent))
import measure  # noqa: E402


class FitError(ValueError):
    """An input that a measurement cannot use."""


def _finite_array(x, name, n_min=1):
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name}: not numbers") from None
    if a.ndim != 1 or len(a) < n_min:
        raise FitError(f"{name}: need at least {n_min} values, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise FitError(f"{name}: a value is not finite")
    return a


# ---- the ngspice log: "RESULT name value" lines

RESULT = re.compile(r"^RESULT\s+(\S+)\s+(\S+)\s*$")


def read_results(text, names):
    """The values of the RESULT lines that the bench's control blocks echo, for every name asked (a
    name missing, given twice or not a finite number fails)."""
    found = {}
    for line in text.splitlines():
        m = RESULT.match(line.strip())
        if not m:
            continue
        name, word = m.groups()
        if name in found:
            raise FitError(f"RESULT {name} printed twice")
        try:
            value = float(word)
        except ValueError:
            raise FitError(f"RESULT {name}: {word!r} is not a number") from None
        if not math.isfinite(value):
            raise FitError(f"RESULT {name}: {word!r} is not finite")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise FitError(f"no RESULT line for {', '.join(missing)}")
    return found


# ---- detector

# the fine points' offsets from the coarse zero: the same as benches/cspd.sp's FOFS
FINE_OFFSETS = (-10e-12, -6e-12, -3e-12, 0.0, 3e-12, 6e-12, 10e-12)
WINDOW = 3e-12        # the least-squares slope's half window around the zero
INSTANTS = 13         # instants 0.5 ps apart over the window


def lock_point(dt, v):
    """The detector's gain and offset at its lock point, read as benches/cspd.sp reads them, from fine
    points placed around the zero (dt in the order placed, rising; v the held output there):
    - offset: the rising zero crossing between two neighbouring points (linear interpolation; exactly one);
    - kpd: the least-squares slope over +-3 ps around it of the points' linear interpolation, read at 13
      instants 0.5 ps apart (so that no point drops in or out of the window as the zero moves);
    - kpd_min: the smallest slope between neighbouring points (they span +-10 ps of the lock point).
    Returns (offset, kpd, kpd_min). Fails unless the points rise, one rising crossing exists, the window
    lies inside the points and the slope there is positive."""
    x = _finite_array(dt, "dt", 4)
    y = _finite_array(v, "v", 4)
    if len(x) != len(y):
        raise FitError("dt and v differ in length")
    if np.any(np.diff(x) <= 0):
        raise FitError("the fine points' edge times do not rise in the order placed")
    idx = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    if len(idx) != 1:
        raise FitError(f"{len(idx)} rising zero crossings among the fine points, need exactly 1")
    i = idx[0]
    offset = float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))
    grid = offset - WINDOW + 2 * WINDOW * np.arange(INSTANTS) / (INSTANTS - 1)
    if grid[0] < x[0] or grid[-1] > x[-1]:
        raise FitError(f"the window +-{WINDOW * 1e12:g} ps around the zero at {offset * 1e12:.3g} ps leaves the "
                       f"fine points ({x[0] * 1e12:.3g} .. {x[-1] * 1e12:.3g} ps)")
    u = grid - offset
    kpd = float(np.sum(u * np.interp(grid, x, y)) / np.sum(u * u))
    if kpd <= 0:
        raise FitError(f"the slope at the zero is {kpd:g} V/s, not positive")
    return offset, kpd, float(np.min(np.diff(y) / np.diff(x)))


def hold_share_at(offset, dt, holds, period):
    """D at the lock point: the hold (samp fall to the next rst rise) of the fine points interpolated
    linearly at the offset, over the reference period."""
    x = _finite_array(dt, "dt", 2)
    h = _finite_array(holds, "holds", 2)
    if len(x) != len(h) or np.any(np.diff(x) <= 0):
        raise FitError("one hold per point, the points' edge times rising")
    if not x[0] <= offset <= x[-1]:
        raise FitError(f"the lock point {offset:g} s lies outside the points")
    d = float(np.interp(offset, x, h)) / period
    if not 0 < d <= 1:
        raise FitError(f"hold share {d:g} outside (0, 1]")
    return d


# ---- loop filter

def admittance_rc(f, r, c1, c2):
    """Y = s C2 + s C1 / (1 + s R C1)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return s * c2 + s * c1 / (1 + s * r * c1)


def fit_filter(f, z, tolerance=0.02):
    """R, C1 and C2 from the impedance Z(f) of the filter node: least squares of the admittance against
    Y = s C2 + s C1 / (1 + s R C1), relative to |Y| at each point, on log parameters. The start comes from
    the low-frequency capacitance (C1 + C2) and the high-frequency one (C2). Fails when the fit leaves a
    residual above `tolerance` (2 %: the loop filter cell; the vco's control input, whose varactor feed
    is distributed over two feed resistors and four varactors, is fitted to 10 %: the loop sees its
    capacitance, and its pole lies about 60 times above the crossover) or a parameter outside
    1 ohm..1 Gohm, 1 fF..1 nF."""
    f = _finite_array(f, "f", 6)
    z = np.asarray(z, dtype=complex)
    if z.shape != f.shape or not np.all(np.isfinite(z)) or np.any(z == 0):
        raise FitError("impedance: one finite non-zero value per frequency needed")
    if np.any(np.diff(f) <= 0):
        raise FitError("frequencies must rise")
    y = 1 / z
    w = 2 * np.pi * f
    c_lo = y[0].imag / w[0]
    c_hi = y[-1].imag / w[-1]
    if not (c_lo > 0 and c_hi > 0 and c_lo > c_hi):
        raise FitError(f"the filter node does not look like R-C1 with C2 across (C {c_lo:g} -> {c_hi:g} F)")
    c2 = c_hi
    c1 = c_lo - c_hi
    g = y.real / (w ** 2 * c1 ** 2)                  # Re Y = w^2 R C1^2 / (1 + (w R C1)^2)
    r0 = float(np.median(g[g > 0])) if np.any(g > 0) else 1e3

    def residual(logp):
        r, c1_, c2_ = np.exp(logp)
        d = (admittance_rc(f, r, c1_, c2_) - y) / np.abs(y)
        return np.concatenate([d.real, d.imag])

    fit = least_squares(residual, np.log([r0, c1, c2]), xtol=1e-12, ftol=1e-12, gtol=1e-12)
    r, c1, c2 = np.exp(fit.x)
    worst = float(np.max(np.abs(residual(fit.x))))
    if not fit.success or worst > tolerance:
        raise FitError(f"filter fit left a residual of {worst:.3g}")
    for name, v, lo, hi in (("R", r, 1.0, 1e9), ("C1", c1, 1e-15, 1e-9), ("C2", c2, 1e-15, 1e-9)):
        if not lo <= v <= hi:
            raise FitError(f"fitted {name} = {v:g} outside {lo:g}..{hi:g}")
    return float(r), float(c1), float(c2)


# ---- oscillator bands

def bank_table(c_code, f_anchor):
    """All 32 band frequencies from the capacitance of each code (c_code: {code: capacitance at the tank,
    from .ac, the same offset for every code}) and two transient anchors f_anchor {code: frequency}:
    1 / (2 pi f)^2 = L (C0 + dC(code)) gives L and C0 from the anchors; dC(code) is the sum of the bits'
    capacitances (each bit's from .ac: c(2^k) - c(0)). Returns (freqs[32], L, C0, bits[5])."""
    if 0 not in c_code or any((1 << k) not in c_code for k in range(5)):
        raise FitError("bank_table needs the capacitance of codes 0, 1, 2, 4, 8 and 16")
    if len(f_anchor) != 2:
        raise FitError("bank_table needs two anchors")
    bits = [c_code[1 << k] - c_code[0] for k in range(5)]
    if any(not math.isfinite(b) or b <= 0 for b in bits):
        raise FitError(f"a bank bit adds no capacitance: {bits}")

    def dc(code):
        return sum(b for k, b in enumerate(bits) if code >> k & 1)

    (ca, fa), (cb, fb) = sorted(f_anchor.items())
    if not (0 <= ca < cb <= 31) or not (fa > fb > 0):
        raise FitError(f"anchors must be two codes with the higher code lower in frequency: {f_anchor}")
    ya, yb = 1 / (2 * math.pi * fa) ** 2, 1 / (2 * math.pi * fb) ** 2
    inductance = (yb - ya) / (dc(cb) - dc(ca))
    c0 = ya / inductance - dc(ca)
    if inductance <= 0 or c0 <= 0:
        raise FitError(f"anchors give L = {inductance:g}, C0 = {c0:g}")
    freqs = [1 / (2 * math.pi * math.sqrt(inductance * (c0 + dc(code)))) for code in range(32)]
    return freqs, inductance, c0, bits


# ---- helper

def dead_zone(offsets, charges, q_side, share=0.1):
    """Dead-zone edges from the charge per ref4 cycle against the div offset: on each side (positive
    offset: positive charge), the edge lies between the outermost point whose charge, with the sign of its
    side, stays below share x that side's full charge (q_side = (negative side, positive side), magnitudes)
    and the next point out, by linear interpolation; a partial pulse near the edge may be non-monotonic.
    Returns (neg, pos) as positive half-widths. Each side needs a point below its level inside and one
    above it further out."""
    x = _finite_array(offsets, "offsets", 4)
    q = _finite_array(charges, "charges", 4)
    if len(x) != len(q):
        raise FitError("offsets and charges differ in length")
    q_side = _finite_array(q_side, "q_side", 2)
    if len(q_side) != 2 or np.any(q_side <= 0) or not 0 < share < 1:
        raise FitError("q_side must be two positive charges and share inside (0, 1)")
    edges = []
    for side, q_full in ((-1, q_side[0]), (+1, q_side[1])):
        keep = side * x > 0
        xs, qs = side * x[keep], side * q[keep]
        o = np.argsort(xs)
        xs, qs = xs[o], qs[o]
        level = share * q_full
        name = "negative" if side < 0 else "positive"
        below = np.nonzero(qs < level)[0]
        if len(xs) < 2 or not len(below) or qs[0] >= level:
            raise FitError(f"the {name} side has no point inside the dead zone")
        i = below[-1]
        if i + 1 >= len(xs):
            raise FitError(f"the charge on the {name} side never reaches {level:g} C")
        edges.append(float(xs[i] + (level - qs[i]) * (xs[i + 1] - xs[i]) / (qs[i + 1] - qs[i])))
    return edges[0], edges[1]


def charge_delay(q, qt, t_edge):
    """The centre in time of a charge pulse, integral(t i dt) / integral(i dt), after the edge t_edge: the
    helper's delay from the ref4 edge to its charge. Fails on no charge or a centre before the edge."""
    q, qt, t_edge = (float(_finite_array([x], "charge")[0]) for x in (q, qt, t_edge))
    if q == 0:
        raise FitError("no charge: its centre in time is undefined")
    delay = qt / q - t_edge
    if not delay > 0:
        raise FitError(f"the charge's centre lies {-delay:g} s before its edge")
    return delay


def worst_of(values, pick):
    """The smallest (pick = "min") or the largest (pick = "max") of a list of figures."""
    v = _finite_array(values, "values")
    if pick == "min":
        return float(np.min(v))
    if pick == "max":
        return float(np.max(v))
    raise FitError(f"pick must be min or max, not {pick!r}")


def read_columns(path, ncols):
    """An ngspice wrdata file of ncols - 1 vectors (written with wr_vecnames, without wr_singlescale) as
    rows of ncols numbers, the scale first: benches/measure.py's read_table, whose checks it keeps (a
    missing file, a row of another width, a non-number, NaN, fewer than two rows or a scale that does not
    rise fail)."""
    try:
        scale, vectors = measure.read_table(str(path), ncols - 1)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None
    return np.column_stack([scale, *vectors])


def sine_zero(dt, v, period):
    """The rising zero of v = a + b sin(theta) + c cos(theta), theta = 2 pi dt / T, fitted by least
    squares to at least three points: theta0 = asin(-a / R) - atan2(c, b), R = hypot(b, c) (the branch
    where R cos(theta + phi) > 0), returned as dt in [-T/2, T/2)."""
    dt = _finite_array(dt, "dt", 3)
    v = _finite_array(v, "v", 3)
    if len(dt) != len(v):
        raise FitError("dt and v differ in length")
    if not (math.isfinite(period) and period > 0):
        raise FitError("period must be positive")
    th = 2 * math.pi * dt / period
    m = np.column_stack([np.ones_like(th), np.sin(th), np.cos(th)])
    (a, b, c), *_ = np.linalg.lstsq(m, v, rcond=None)
    r = math.hypot(b, c)
    if r <= abs(a):
        raise FitError(f"the fitted characteristic (offset {a:g}, amplitude {r:g}) never crosses zero")
    th0 = math.asin(-a / r) - math.atan2(c, b)
    x = th0 * period / (2 * math.pi)
    return float((x + period / 2) % period - period / 2)


def phase_for_offset(ph_deg, dt, period, dt_target):
    """The source phase (degrees) that puts the VCO edge dt_target after the sampling instant, from
    points (ph, dt) where dt = C - ph / 360 T (mod T): C by the circular mean over the points."""
    ph = _finite_array(ph_deg, "ph", 1)
    d = _finite_array(dt, "dt", 1)
    if len(ph) != len(d):
        raise FitError("ph and dt differ in length")
    ang = 2 * math.pi * (d / period + ph / 360.0)
    spread = abs(np.mean(np.exp(1j * ang)))
    if spread < 0.99:
        raise FitError(f"the points disagree on the delay of the sampling instant (coherence {spread:.3f})")
    c = np.angle(np.mean(np.exp(1j * ang))) / (2 * math.pi) * period
    return float(((c - dt_target) / period * 360.0) % 360.0)


def wrap(x, period):
    """x folded into [-T/2, T/2)."""
    return float((x + period / 2) % period - period / 2)


def crossings(t, v, level=0.0):
    """Every rising crossing of level (benches/measure.py's crossings); at least two."""
    try:
        found = measure.crossings(t, v, level, "rise")
    except measure.MeasureError as error:
        raise FitError(str(error)) from None
    if len(found) < 2:
        raise FitError(f"{len(found)} rising crossings of {level:g}, need at least 2")
    return found


def isf_from_kicks(t_kick, v_kick, t_ref, v_ref, kick_times, f0, dq_over_qmax):
    """The impulse sensitivity function from a run with small charge kicks and the same run without:
    delay(n) = (n-th rising zero crossing, kicked) - (the same, reference); each kick's phase step is the
    change of the delay from the last crossing before it to the last crossing before the next kick (or
    the run's end): Gamma = -2 pi f0 d(delay) / (dq / q_max) at the kick's phase (its time after the last
    reference crossing, in cycles). Returns (Gamma_rms over the kicks, phases, gammas)."""
    ek = crossings(t_kick, v_kick)
    er = crossings(t_ref, v_ref)
    times = _finite_array(kick_times, "kick times", 2)
    if np.any(np.diff(times) <= 0):
        raise FitError("kick times must rise")
    n = min(len(ek), len(er))
    ek, er = ek[:n], er[:n]
    if np.max(np.abs(ek - er)) > 0.25 / f0:
        raise FitError("the kicked run has lost the reference run's cycles (a kick too large)")
    delay = ek - er
    phases, gammas = [], []
    for k, t in enumerate(times):
        before = np.nonzero(er < t)[0]
        if not len(before):
            raise FitError("a kick comes before the first zero crossing")
        i0 = before[-1]
        nxt = times[k + 1] if k + 1 < len(times) else er[-1] + 1e-18
        i1 = np.nonzero(er < nxt)[0][-1]
        if i1 <= i0:
            raise FitError("no zero crossing between two kicks")
        phases.append(float(((t - er[i0]) * f0) % 1.0))
        gammas.append(float(-2 * math.pi * f0 * (delay[i1] - delay[i0]) / dq_over_qmax))
    g = np.array(gammas)
    return float(math.sqrt(np.mean(g ** 2))), phases, gammas


def thevenin(v1, i1, v2, i2):
    """(Vth, Rth) of a source held at v1 and v2 (v1 < v2) through an ammeter whose current i runs from the
    holding source into the node: the source drives -i = (Vth - v) / Rth into the node. Fails unless the
    source restores (i rises with v) and both points are finite."""
    v1, i1, v2, i2 = (float(_finite_array([x], "point")[0]) for x in (v1, i1, v2, i2))
    if not v1 < v2:
        raise FitError(f"the holding voltages {v1:g}, {v2:g} V must rise")
    if not i1 < i2:
        raise FitError(f"current {i1:g} A at {v1:g} V, {i2:g} A at {v2:g} V: no restoring source")
    r = (v2 - v1) / (i2 - i1)
    return v1 - i1 * r, r
