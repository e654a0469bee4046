#!/usr/bin/env python3
"""The closed-loop run's settling check, which ngspice calls (`shell`) at each of the run's stops.

    loop_settled.py SEGMENT T_CHECK F_TARGET LIMIT_PPM OUT_RAW

SEGMENT is ngspice's `wrdata v(clk_p) v(clk_n)` of the run so far (columns: time, clk_p, time, clk_n, with a
header line of names). The output's frequency, from the rising zero crossings of clk_p - clk_n, is read over two
windows of 16 reference cycles (64 ns): the one that ends at T_CHECK and the one that ends 16 ns earlier, as
benches/loop.py reads freq_error_signed_m0ns_ppm and _m16ns_ppm at the run's end. OUT_RAW, an ASCII rawfile that
the run loads, holds three vectors: settled (1 where both windows lie within LIMIT_PPM of F_TARGET, 0 where not,
-1 where the segment could not be read: the run then goes on to its end, and the bench fails on that check's
line), err_now_ppm and err_prev_ppm (signed; 0 where not read). Nothing else is written; the exit code is 0
whenever OUT_RAW was written.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

F_REF = 250e6
WINDOW_CYCLES = 16          # reference cycles a window
WINDOW_STEP = 16e-9         # the earlier window ends this much before the later


def window_errors(t, out, t_check, f_target):
    """Signed frequency errors (ppm) of the windows ending at t_check and WINDOW_STEP before it."""
    errors = []
    for end in (t_check, t_check - WINDOW_STEP):
        f = measure.frequency(t, out, end - WINDOW_CYCLES / F_REF, end)
        errors.append((f / f_target - 1.0) * 1e6)
    return errors


def read_segment(path):
    """(t, clk_p - clk_n) from the segment file; MeasureError where it is missing, short or garbled."""
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if rows.shape[1] != 4 or rows.shape[0] < 100:
        raise measure.MeasureError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns, need 4")
    if not np.array_equal(rows[:, 0], rows[:, 2]):
        raise measure.MeasureError(f"{path}: the two vectors' times differ")
    return rows[:, 0], rows[:, 1] - rows[:, 3]


def decide(segment, t_check, f_target, limit_ppm):
    """(settled flag, err_now_ppm, err_prev_ppm): 1 / 0 as above, -1 where the segment cannot be read."""
    try:
        t, out = read_segment(segment)
        if t[-1] < t_check - 1e-12:
            raise measure.MeasureError(f"the segment ends at {t[-1]:.6g} s, before the check at {t_check:.6g} s")
        now, prev = window_errors(t, out, t_check, f_target)
    except measure.MeasureError:
        return -1, 0.0, 0.0
    return (1 if abs(now) < limit_ppm and abs(prev) < limit_ppm else 0), now, prev


def rawfile(flag, now, prev):
    """An ASCII rawfile of one point with the vectors settled, err_now_ppm and err_prev_ppm."""
    names = ("settled", "err_now_ppm", "err_prev_ppm")
    lines = ["Title: loop settled check", "Date: -", "Plotname: settled check", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines += ["Values:", f" 0\t{flag:d}", f"\t{now:.6g}", f"\t{prev:.6g}"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 5:
        sys.exit("usage: loop_settled.py SEGMENT T_CHECK F_TARGET LIMIT_PPM OUT_RAW")
    segment, t_check, f_target, limit, out = argv[0], float(argv[1]), float(argv[2]), float(argv[3]), argv[4]
    Path(out).write_text(rawfile(*decide(segment, t_check, f_target, limit)))


if __name__ == "__main__":
    main(sys.argv[1:])
