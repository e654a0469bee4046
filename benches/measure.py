"""Measurements on ngspice transient and sweep results, for the bench post scripts and the closed-loop bench.

Every function raises MeasureError on missing or garbled input (a missing or empty file, a non-numeric
field, a wrong column count, time that does not increase, NaN, too few crossings for what is asked, a
window outside the data); none returns a silent zero. Times are in seconds and frequencies in hertz
unless a name says otherwise.
"""

import math
import os

import numpy as np

EDGES = ("rise", "fall", "both")


class MeasureError(ValueError):
    """An input that a measurement cannot use."""


def read_table(path, ncols):
    """Read an ngspice `wrdata` ASCII file of `ncols` vectors.

    ngspice writes, for k vectors, 2k columns `t v1 t v2 ...` (the scale repeated before each vector),
    with one header line of vector names when `wr_vecnames` is set. Returns (t, [v1, ..., vk]) as numpy
    float arrays; t is strictly increasing and every scale column must equal the first.
    """
    if not isinstance(ncols, int) or ncols < 1:
        raise MeasureError(f"ncols must be a positive integer, got {ncols!r}")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    width = 2 * ncols
    rows = []
    with open(path, encoding="ascii", errors="replace") as handle:
        for lineno, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if lineno == 1 and len(fields) == width and not any(_is_number(f) for f in fields):
                continue  # the wr_vecnames header
            if len(fields) != width:
                raise MeasureError(f"{path}:{lineno}: {len(fields)} columns, expected {width} "
                                   f"for {ncols} vectors")
            try:
                rows.append([float(f) for f in fields])
            except ValueError:
                raise MeasureError(f"{path}:{lineno}: non-numeric field in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data lines, need at least 2")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad = int(np.argwhere(~np.isfinite(data))[0][0])
        raise MeasureError(f"{path}: non-finite value in data line {bad + 1}")
    t = data[:, 0]
    for k in range(1, ncols):
        if not np.array_equal(data[:, 2 * k], t):
            raise MeasureError(f"{path}: scale column {2 * k + 1} differs from column 1")
    _check_time(t, path)
    return t, [data[:, 2 * k + 1] for k in range(ncols)]


def crossings(t, v, level=0.0, edge="rise"):
    """Linearly interpolated times where v crosses `level` (edge "rise", "fall" or "both").

    A sample exactly at `level` counts as above it. Returns a (possibly empty) sorted numpy array.
    """
    t, v = _signal(t, v)
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {EDGES}, got {edge!r}")
    level = _finite(level, "level")
    above = v >= level
    rise = ~above[:-1] & above[1:]
    fall = above[:-1] & ~above[1:]
    mask = {"rise": rise, "fall": fall, "both": rise | fall}[edge]
    i = np.flatnonzero(mask)
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def frequency(t, v, t0, t1, level=0.0):
    """Frequency in Hz from the rising crossings of `level` inside [t0, t1]: (n-1)/(t_last - t_first)."""
    t, v = _signal(t, v)
    t0, t1 = _window_bounds(t, t0, t1)
    tc = crossings(t, v, level, "rise")
    tc = tc[(tc >= t0) & (tc <= t1)]
    if len(tc) < 2:
        raise MeasureError(f"{len(tc)} rising crossings of {level} in [{t0:g}, {t1:g}] s, need 2")
    return (len(tc) - 1) / (tc[-1] - tc[0])


def freq_error_ppm(f, f_target):
    """abs(f / f_target - 1) * 1e6."""
    f = _finite(f, "f")
    f_target = _finite(f_target, "f_target")
    if f_target <= 0:
        raise MeasureError(f"f_target must be positive, got {f_target}")
    return abs(f / f_target - 1.0) * 1e6


def edge_offsets(t_edges, t_refs, period):
    """For each reference instant, the nearest edge's time minus the instant, wrapped to (-period/2, period/2].

    Every instant must lie inside the span of the edges. Returns a numpy array, in the unit of the inputs.
    """
    period = _finite(period, "period")
    if period <= 0:
        raise MeasureError(f"period must be positive, got {period}")
    edges = _vector(t_edges, "t_edges")
    refs = _vector(t_refs, "t_refs")
    if len(edges) < 2 or len(refs) < 1:
        raise MeasureError(f"{len(edges)} edges and {len(refs)} reference instants; need 2 and 1")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times do not increase")
    if refs.min() < edges[0] or refs.max() > edges[-1]:
        raise MeasureError(f"reference instants [{refs.min():g}, {refs.max():g}] outside the edges "
                           f"[{edges[0]:g}, {edges[-1]:g}]")
    j = np.clip(np.searchsorted(edges, refs), 1, len(edges) - 1)
    before, after = edges[j - 1], edges[j]
    nearest = np.where(refs - before <= after - refs, before, after)
    d = nearest - refs
    half = period / 2.0
    return half - np.mod(half - d, period)


def pulse_widths(t, v, level=0.0):
    """Complete pulses between consecutive crossings of `level`: a list of (kind, width), kind "high" or "low"."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    tc = np.concatenate((rises, falls))
    if len(tc) < 2:
        raise MeasureError(f"{len(tc)} crossings of {level}, need 2 for a complete pulse")
    order = np.argsort(tc, kind="stable")
    tc = tc[order]
    is_rise = order < len(rises)
    return [("high" if is_rise[k] else "low", float(tc[k + 1] - tc[k])) for k in range(len(tc) - 1)]


def min_pulse_pct(t, v, period):
    """100 * the shortest complete high or low pulse (crossings of 0) / period."""
    period = _finite(period, "period")
    if period <= 0:
        raise MeasureError(f"period must be positive, got {period}")
    shortest, _ = worst([w for _, w in pulse_widths(t, v, 0.0)], "min")
    return 100.0 * shortest / period


def sideband_dbc(t, v, f_carrier, f_offset, t0, t1):
    """The larger of the sidebands at f_carrier -+ f_offset, in dB against the carrier, over [t0, t1].

    The window must hold an integer number of cycles of f_carrier and of f_offset (then the three
    single-bin DFTs are orthogonal and need no taper). The signal is resampled linearly onto a uniform
    grid of at least 64 points per carrier cycle; the simulation's own step must resolve the upper sideband.
    """
    f_carrier = _finite(f_carrier, "f_carrier")
    f_offset = _finite(f_offset, "f_offset")
    if not 0 < f_offset < f_carrier:
        raise MeasureError(f"need 0 < f_offset < f_carrier, got {f_offset:g}, {f_carrier:g}")
    tw, vw = window(t, v, t0, t1)
    span = tw[-1] - tw[0]
    for name, f in (("f_carrier", f_carrier), ("f_offset", f_offset)):
        cycles = span * f
        if abs(cycles - round(cycles)) > 1e-6:
            raise MeasureError(f"window of {span:g} s holds {cycles:.6f} cycles of {name}, not an integer")
    step = np.max(np.diff(tw))
    if step > 1.0 / (2.0 * (f_carrier + f_offset)):
        raise MeasureError(f"largest time step {step:g} s does not resolve {f_carrier + f_offset:g} Hz")
    n = max(len(tw), int(math.ceil(64 * span * f_carrier)))
    grid = tw[0] + span * np.arange(n) / n
    samples = np.interp(grid, tw, vw)
    carrier = _dft_amplitude(grid - tw[0], samples, f_carrier)
    side = max(_dft_amplitude(grid - tw[0], samples, f_carrier - f_offset),
               _dft_amplitude(grid - tw[0], samples, f_carrier + f_offset))
    if carrier == 0.0 or side == 0.0:
        raise MeasureError(f"carrier amplitude {carrier:g}, sideband {side:g}: no ratio in dB")
    return 20.0 * math.log10(side / carrier)


def average_power_mw(t, currents, volts, t0, t1):
    """Average over [t0, t1] of sum(-i_k * v_k), in mW (trapezoidal on the simulation's own grid).

    `currents` are source currents (ngspice's is negative when the source delivers power); each entry
    of `volts` is an array on the same time grid or a constant.
    """
    if len(currents) == 0 or len(currents) != len(volts):
        raise MeasureError(f"{len(currents)} currents and {len(volts)} voltages; need equal, non-zero counts")
    t = _vector(t, "t")
    total = np.zeros_like(t)
    for k, (i, u) in enumerate(zip(currents, volts)):
        i = _vector(i, f"current {k}")
        if len(i) != len(t):
            raise MeasureError(f"current {k} has {len(i)} points, time has {len(t)}")
        if np.ndim(u):
            u = _vector(u, f"voltage {k}")
            if len(u) != len(t):
                raise MeasureError(f"voltage {k} has {len(u)} points, time has {len(t)}")
        else:
            u = _finite(u, f"voltage {k}")
        total = total - i * u
    tw, pw = window(t, total, t0, t1)
    return 1e3 * float(np.sum(0.5 * (pw[1:] + pw[:-1]) * np.diff(tw))) / (tw[-1] - tw[0])


def slope_at_zero(x, y, sign=+1):
    """Where y crosses zero with slope of the given sign, and the slope there.

    x0 is interpolated between the bracketing points; the slope is a least-squares line through
    those two points and one more on each side where they exist. Exactly one such crossing must
    exist. Returns (x0, slope) in the units of x and of y per x.
    """
    if sign not in (+1, -1):
        raise MeasureError(f"sign must be +1 or -1, got {sign!r}")
    x, y = _signal(x, y, "x")
    xc = crossings(x, sign * y, 0.0, "rise")
    if len(xc) != 1:
        raise MeasureError(f"{len(xc)} zero crossings of slope sign {sign:+d}, need exactly 1")
    i = int(np.flatnonzero((sign * y[:-1] < 0) & (sign * y[1:] >= 0))[0])
    lo, hi = max(i - 1, 0), min(i + 3, len(x))
    slope = float(np.polyfit(x[lo:hi], y[lo:hi], 1)[0])
    if slope * sign <= 0:
        raise MeasureError(f"fitted slope {slope:g} at x = {xc[0]:g} has the wrong sign")
    return float(xc[0]), slope


def worst(values, pick="min"):
    """The smallest (pick="min") or largest (pick="max") of values, and its index: (value, index)."""
    if pick not in ("min", "max"):
        raise MeasureError(f"pick must be 'min' or 'max', got {pick!r}")
    arr = _vector(values, "values")
    if len(arr) == 0:
        raise MeasureError("no values to pick from")
    index = int(np.argmin(arr) if pick == "min" else np.argmax(arr))
    return float(arr[index]), index


def window(t, v, t0, t1):
    """The samples of v inside [t0, t1], with end points interpolated at t0 and t1: (t_w, v_w)."""
    t, v = _signal(t, v)
    t0, t1 = _window_bounds(t, t0, t1)
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    vw = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return tw, vw


# ---- input checks

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _finite(x, name):
    try:
        value = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {x!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value}")
    return value


def _vector(a, name):
    try:
        arr = np.asarray(a, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if arr.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, has shape {arr.shape}")
    if not np.all(np.isfinite(arr)):
        raise MeasureError(f"{name} holds a non-finite value")
    return arr


def _check_time(t, what="t"):
    if np.any(np.diff(t) <= 0):
        k = int(np.flatnonzero(np.diff(t) <= 0)[0])
        raise MeasureError(f"{what}: time does not increase at point {k + 1} ({t[k]:g} -> {t[k + 1]:g})")


def _signal(t, v, tname="t"):
    t = _vector(t, tname)
    v = _vector(v, "v")
    if len(t) != len(v):
        raise MeasureError(f"{tname} has {len(t)} points, v has {len(v)}")
    if len(t) < 2:
        raise MeasureError(f"{len(t)} points, need at least 2")
    _check_time(t, tname)
    return t, v


def _window_bounds(t, t0, t1):
    t0, t1 = _finite(t0, "t0"), _finite(t1, "t1")
    if not t0 < t1:
        raise MeasureError(f"window [{t0:g}, {t1:g}] is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0:g}, {t1:g}] outside the data [{t[0]:g}, {t[-1]:g}]")
    return t0, t1


def _dft_amplitude(t, v, f):
    """Amplitude of the component at f of uniformly sampled v (times t from the window's start)."""
    return 2.0 * abs(np.dot(v, np.exp(-2j * np.pi * f * t))) / len(v)
