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


# ---- sidebands from the output's crossing times

def tone_fit(x, y, freqs, degree=3):
    """Least-squares fit of y(x) by a polynomial of the given degree (the trend) plus a sine and a cosine at
    each frequency in freqs (x in seconds). Returns {f: complex amplitude a + jb, where the tone is
    a cos(2 pi f x) + b sin(2 pi f x)}; its magnitude is the tone's peak amplitude."""
    x, y = _signal(x, y, "x")
    freqs = [_finite(f, "frequency") for f in freqs]
    if any(f <= 0 for f in freqs) or len(set(freqs)) != len(freqs):
        raise MeasureError(f"frequencies must be positive and distinct, got {freqs}")
    if not isinstance(degree, int) or degree < 0:
        raise MeasureError(f"degree must be a non-negative integer, got {degree!r}")
    columns = 1 + degree + 2 * len(freqs)
    if len(x) < 2 * columns:
        raise MeasureError(f"{len(x)} points for {columns} fitted terms")
    u = (x - 0.5 * (x[0] + x[-1])) / (0.5 * (x[-1] - x[0]))      # the trend in -1..1: well conditioned
    basis = [np.polynomial.legendre.legval(u, np.eye(degree + 1)[k]) for k in range(degree + 1)]
    for f in freqs:
        basis += [np.cos(2 * np.pi * f * x), np.sin(2 * np.pi * f * x)]
    coef, _, rank, _ = np.linalg.lstsq(np.array(basis).T, y, rcond=None)
    if rank < columns:
        raise MeasureError(f"the fit of {columns} terms on {len(x)} points is rank {rank}")
    return {f: complex(coef[degree + 1 + 2 * k], coef[degree + 2 + 2 * k]) for k, f in enumerate(freqs)}


def crossing_timing(t, v, t0, t1, f_nominal, level=0.0):
    """The rising crossings of v inside [t0, t1] and their timing against a uniform clock: returns (times,
    deviations, f_measured), where deviations = times - (straight-line fit of time against crossing count)
    and f_measured is 1 / the fitted period. Every period must lie within 20 % of 1 / f_nominal (a missed or
    extra crossing would shift every later count)."""
    t, v = _signal(t, v)
    t0, t1 = _window_bounds(t, t0, t1)
    f_nominal = _finite(f_nominal, "f_nominal")
    if f_nominal <= 0:
        raise MeasureError(f"f_nominal must be positive, got {f_nominal}")
    tc = crossings(t, v, level, "rise")
    tc = tc[(tc >= t0) & (tc <= t1)]
    if len(tc) < 8:
        raise MeasureError(f"{len(tc)} rising crossings in [{t0:g}, {t1:g}] s, need 8")
    periods = np.diff(tc) * f_nominal
    if np.any(np.abs(periods - 1) > 0.2):
        k = int(np.flatnonzero(np.abs(periods - 1) > 0.2)[0])
        raise MeasureError(f"crossing period {periods[k] / f_nominal:g} s at {tc[k]:g} s is not within 20 % "
                           f"of 1 / {f_nominal:g} Hz: a missed or extra crossing")
    n = np.arange(len(tc), dtype=float)
    slope, intercept = np.polyfit(n, tc, 1)
    return tc, tc - (intercept + slope * n), 1.0 / slope


def pm_sideband_dbc(dt_peak, f_carrier):
    """Each sideband, in dB against the carrier, of a carrier at f_carrier whose timing moves sinusoidally by
    dt_peak (peak): phase deviation beta = 2 pi f_carrier dt_peak, sideband / carrier = J1(beta) / J0(beta),
    which is beta / 2 = pi f_carrier dt_peak for a small deviation."""
    dt_peak, f_carrier = _finite(dt_peak, "dt_peak"), _finite(f_carrier, "f_carrier")
    if dt_peak <= 0 or f_carrier <= 0:
        raise MeasureError(f"dt_peak {dt_peak:g} s and f_carrier {f_carrier:g} Hz must be positive")
    beta = 2 * np.pi * f_carrier * dt_peak
    if beta > 0.5:
        raise MeasureError(f"phase deviation {beta:.3g} rad: not a small sideband")
    return 20.0 * math.log10(beta / 2)


def timing_sidebands_dbc(t, v, f_nominal, offsets, t0, t1, degree=3, level=0.0):
    """The sidebands at carrier +- each offset, in dB against the carrier, read from the timing of v's rising
    crossings of `level` inside [t0, t1] (no spectrum of the waveform, so a carrier that is off its nominal
    frequency, a finite window and the simulation's uneven step do not leak into the sidebands): the crossings'
    deviation from a uniform clock is fitted by a polynomial trend of `degree` (the loop's settling) plus a
    sinusoid at each offset (tone_fit), and each sinusoid's peak timing deviation dt gives the sideband
    20 log10(pi f_carrier dt) (pm_sideband_dbc), f_carrier the measured carrier. This is the phase modulation's
    sideband (the two sides equal); amplitude modulation is not read. The window must span a whole number of
    cycles of every offset (to 1 %). Returns ({offset: dBc}, {offset: dt in s}, f_carrier)."""
    offsets = [_finite(f, "offset") for f in offsets]
    span = _finite(t1, "t1") - _finite(t0, "t0")
    for f in offsets:
        cycles = span * f
        if not 0 < f < f_nominal / 2 or abs(cycles - round(cycles)) > 0.01 or round(cycles) < 2:
            raise MeasureError(f"window of {span:g} s holds {cycles:.4f} cycles of {f:g} Hz: need a whole number, 2 or more")
    tc, dev, f_carrier = crossing_timing(t, v, t0, t1, f_nominal, level)
    tones = tone_fit(tc, dev, offsets, degree)
    dts = {f: abs(a) for f, a in tones.items()}
    return {f: pm_sideband_dbc(dts[f], f_carrier) if dts[f] > 0 else -math.inf for f in offsets}, dts, f_carrier


def uniform_tone_amplitudes(t, v, freqs, t0, t1, step, degree=3):
    """Peak amplitudes of the components of v at freqs over [t0, t1], with a polynomial trend of `degree`
    removed: v is resampled linearly onto a uniform grid of `step` (so that the simulation's uneven step does
    not weight the fit) and fitted by tone_fit. Returns {f: amplitude}."""
    tw, vw = window(t, v, t0, t1)
    step = _finite(step, "step")
    if step <= 0 or step > (t1 - t0) / 16:
        raise MeasureError(f"resampling step {step:g} s for a window of {t1 - t0:g} s")
    grid = np.arange(tw[0], tw[-1], step)
    return {f: abs(a) for f, a in tone_fit(grid, np.interp(grid, tw, vw), freqs, degree).items()}


def fm_sideband_dbc(kvco, v_peak, f_offset):
    """Each sideband, in dB against the carrier, of an oscillator of gain kvco (Hz/V) whose control voltage
    carries a tone of v_peak at f_offset: frequency deviation kvco v_peak, index beta = kvco v_peak / f_offset,
    sideband beta / 2."""
    kvco, v_peak, f_offset = (_finite(x, n) for x, n in ((kvco, "kvco"), (v_peak, "v_peak"), (f_offset, "f_offset")))
    if kvco <= 0 or v_peak <= 0 or f_offset <= 0:
        raise MeasureError(f"kvco {kvco:g}, v_peak {v_peak:g} and f_offset {f_offset:g} must be positive")
    return 20.0 * math.log10(kvco * v_peak / f_offset / 2)


def cycle_slips(phases, period):
    """Cycle slips in a record of phases wrapped to (-period/2, period/2] (edge_offsets at successive sampling
    instants): the record unwrapped (each step taken as the one within half a period), then the number of times
    that round((unwrapped - its last value) / period) changes from one instant to the next. A lock that
    settles within half a period of its end phase counts 0; a slip of one whole period counts 1 (2 for a slip
    and its return). Returns (slips, unwrapped phases)."""
    period = _finite(period, "period")
    if period <= 0:
        raise MeasureError(f"period must be positive, got {period}")
    phases = _vector(phases, "phases")
    if len(phases) < 2:
        raise MeasureError(f"{len(phases)} phases: need 2")
    if np.any(np.abs(phases) > period / 2 * (1 + 1e-9)):
        raise MeasureError("a phase lies outside half a period: not a wrapped record")
    unwrapped = np.unwrap(phases * 2 * np.pi / period) * period / (2 * np.pi)
    cycle = np.round((unwrapped - unwrapped[-1]) / period)
    return int(np.count_nonzero(np.diff(cycle))), unwrapped


KVCO_MIN_SPAN_V = 1e-3     # kvco_regression: the least span of the control voltage that gives a slope


def kvco_regression(t, v_ctrl, t_cross, t_bounds):
    """The oscillator's gain where the loop works: the least-squares slope of the frequency against the mean
    control voltage over each interval between successive t_bounds (reference edges), the frequency from the
    rising crossings t_cross inside it ((n-1) / (last - first)). Returns (Hz/V, the control voltage's span in V)."""
    t, v_ctrl = _signal(t, v_ctrl)
    t_cross, bounds = _vector(t_cross, "t_cross"), _vector(t_bounds, "t_bounds")
    freqs, volts = [], []
    for a, b in zip(bounds[:-1], bounds[1:]):
        tc = t_cross[(t_cross >= a) & (t_cross < b)]
        if len(tc) < 3 or a < t[0] or b > t[-1]:
            continue
        freqs.append((len(tc) - 1) / (tc[-1] - tc[0]))
        tw, vw = window(t, v_ctrl, tc[0], tc[-1])
        volts.append(float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0])))
    if len(freqs) < 4:
        raise MeasureError(f"{len(freqs)} intervals with crossings: need 4")
    volts, freqs = np.array(volts), np.array(freqs)
    span = float(volts.max() - volts.min())
    if span < KVCO_MIN_SPAN_V:
        raise MeasureError(f"the control voltage moves {span * 1e3:.3g} mV over the intervals, under "
                           f"{KVCO_MIN_SPAN_V * 1e3:g} mV: no slope")
    return float(np.polyfit(volts, freqs, 1)[0]), span
