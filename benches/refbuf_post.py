"""Post script of the refbuf bench (benches/refbuf.sp): the sub-harmonic pattern of the sampling instants.

Reads refbuf_samp.txt from the run folder ($SIGNOFF_DIR, else the folder given as the first argument):
ngspice wrdata of v(samp), v(ref_ck) and v(VDD) from the deck's run with the /4 running (reference edges
every 4 ns from an ideal source through 50 ohm). The sampling instant of a pulse is its middle, the mean of
its VDD/2 rising and falling crossings. The pulses read are the complete ones that rise after T_START.

For a sequence x_k (k = 0 .. n-1) of middles or edges, a least-squares fit

    x_k = c0 + c1 k + a2 (-1)^k + a4c cos(pi k / 2) + a4s sin(pi k / 2)

separates the uniform grid (c0 + c1 k, c1 the period) from every pattern that repeats over four reference
cycles, the /4's own period: a2 is the part at half the reference rate (the first toggle's state), and
(a4c, a4s) the part at a quarter of it. Prints
  samp_alt_ps    |a2| of the sampling middles: they sit at +-samp_alt_ps about the uniform grid
  samp_alt4_ps   sqrt(a4c^2 + a4s^2) of the sampling middles
  samp_dev_ps    the largest |x_k - c0 - c1 k| of the sampling middles
  refck_alt_ps   |a2| of the VDD/2 rising crossings of ref_ck after T_START
  samp_pulses    the number of sampling pulses read
Exits non-zero on a missing or garbled file, on a pulse count other than the deck's, or on a spacing of
the middles or the ref_ck edges that is not one reference period (a missing or an extra pulse).
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402

FILE = "refbuf_samp.txt"
T_REF = 4e-9           # benches/refbuf.sp: 250 MHz reference
T_START = 12e-9        # pulses and edges after the first full cycle of the /4 (ref4 first rises at 12.5 ns + delay)
EXPECTED_PULSES = 16   # reference edges 12.5 to 72.5 ns, tran to 76 ns
SPACING_TOL = 10e-12   # a spacing further than this from T_REF is a missing or extra pulse
MIN_POINTS = 8         # two full /4 patterns: the fit has five unknowns


def pattern(x):
    """The fit of the module docstring on the sequence x: a dict of c0, c1, a2, a4c, a4s and dev.

    dev is the largest |x_k - c0 - c1 k|. Signs are kept (a2 > 0 when x_0 lies late).
    """
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) < MIN_POINTS:
        raise measure.MeasureError(f"{np.size(x)} points, need at least {MIN_POINTS} for the fit")
    if not np.all(np.isfinite(x)):
        raise measure.MeasureError("non-finite point in the sequence")
    k = np.arange(len(x), dtype=float)
    basis = np.column_stack([np.ones_like(k), k, (-1.0) ** k, np.cos(np.pi * k / 2), np.sin(np.pi * k / 2)])
    c, _, rank, _ = np.linalg.lstsq(basis, x, rcond=None)
    if rank < basis.shape[1]:
        raise measure.MeasureError("degenerate fit")
    grid = c[0] + c[1] * k
    return {"c0": c[0], "c1": c[1], "a2": c[2], "a4c": c[3], "a4s": c[4],
            "dev": float(np.max(np.abs(x - grid)))}


def middles(t, v, level, t_start):
    """Middles (mean of the rising and the following falling crossing) of the complete pulses rising after t_start."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    rises = rises[rises > t_start]
    out = []
    for r in rises:
        after = falls[falls > r]
        if len(after) == 0:
            break  # the last pulse is cut by the end of the run
        out.append(0.5 * (r + after[0]))
    return np.array(out)


def _check_spacing(x, what):
    spacing = np.diff(x)
    bad = np.flatnonzero(np.abs(spacing - T_REF) > SPACING_TOL)
    if len(bad):
        k = int(bad[0])
        raise measure.MeasureError(f"{what}: spacing {spacing[k] * 1e9:.4f} ns after point {k}, "
                                   f"not one reference period ({T_REF * 1e9:g} ns)")


def analyse(t, samp, ref_ck, vdd, expected=EXPECTED_PULSES):
    """The figures of one run, as a dict; raises measure.MeasureError on anything it cannot use."""
    vdd = np.asarray(vdd, dtype=float)
    level = 0.5 * float(np.mean(vdd))
    if not 0.5 < 2 * level < 2.0 or np.ptp(vdd) > 0.01 * 2 * level:
        raise measure.MeasureError(f"v(VDD) is not a steady supply (mean {2 * level:g} V, "
                                   f"spread {np.ptp(vdd):g} V)")
    mid = middles(t, samp, level, T_START)
    if len(mid) != expected:
        raise measure.MeasureError(f"{len(mid)} complete sampling pulses after {T_START * 1e9:g} ns, "
                                   f"the deck makes {expected}")
    _check_spacing(mid, "sampling middles")
    edges = measure.crossings(t, ref_ck, level, "rise")
    edges = edges[edges > T_START]
    _check_spacing(edges, "ref_ck rising edges")
    fs = pattern(mid)
    fc = pattern(edges)
    return {
        "samp_alt_ps": 1e12 * abs(fs["a2"]),
        "samp_alt4_ps": 1e12 * float(np.hypot(fs["a4c"], fs["a4s"])),
        "samp_dev_ps": 1e12 * fs["dev"],
        "refck_alt_ps": 1e12 * abs(fc["a2"]),
        "samp_pulses": len(mid),
    }


NAMES = ("samp_alt_ps", "samp_alt4_ps", "samp_dev_ps", "refck_alt_ps", "samp_pulses")


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    if not folder:
        print("refbuf_post: no run folder (SIGNOFF_DIR unset, no argument)", file=sys.stderr)
        return 2
    try:
        t, (samp, ref_ck, vdd) = measure.read_table(os.path.join(folder, FILE), 3)
        figures = analyse(t, samp, ref_ck, vdd)
    except measure.MeasureError as err:
        print(f"refbuf_post: {err}", file=sys.stderr)
        return 1
    for name in NAMES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
