"""The loop's time response from a start error: the frequency error as the closed-loop bench reads it, and
the run length after which it stays under a limit.

The transistor bench (benches/loop.py) starts the loop in the band that holds the target, at a preset
control voltage (a residual frequency error) with the VCO edge a few ps from the detector's zero, and reads
loop.freq_error_ppm = |f_out / (ratio x 250 MHz) - 1| x 1e6 from the output crossings that span exactly the
last 16 reference cycles (the specification, section 'What each figure means'). Here the plant
(model/plant.py: the sampled detector, OTA, filter, varactor feed, VCO and helper, every figure from the
record) runs from the same start with the OTA and the helper enabled, and its VCO phase against ratio x
the reference phase, read at each reference edge, gives the same window's frequency: f_out = f_target + (e(t) - e(t - 16 T)) / (16 T) with e in VCO cycles.

Usage: python3 -m model.settle PARAMS.json [limit_ppm]  (a record that benches/model.py wrote).
"""

import itertools
import math
import sys

import numpy as np

from .params import Params
from .plant import Plant

WINDOW_REF = 16                          # reference cycles of the bench's frequency window (64 ns)
START_ERRORS_S = (20e-12, 25e-12, -20e-12, -25e-12)   # VCO edge from the detector's zero at the start
START_PPM = (-50.0, 0.0, 50.0)           # the preset's residual frequency error


class SettleError(ValueError):
    """A start or a run that cannot give a settling time."""


def target_band(p):
    """The band whose frequency at v_ref_band lies nearest the target (as the band search leaves it)."""
    return int(np.argmin([abs(f - p.f_target) for f in p.band_freq_hz]))


def freq_error_windows(p, error_s, ppm, t_end, band=None):
    """(t, ppm): the signed frequency error (f_out / f_target - 1) x 1e6 over the WINDOW_REF reference cycles
    that end at each reference edge t (NaN before the first whole window), from a start with the VCO edge
    error_s after the detector's zero (its offset) and the VCO ppm off the target."""
    for name, value in (("error_s", error_s), ("ppm", ppm), ("t_end", t_end)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SettleError(f"{name} = {value!r} is not a finite number")
    edges = int(round(t_end * p.f_ref))
    if edges <= WINDOW_REF:
        raise SettleError(f"a run of {t_end * 1e9:.3g} ns holds no whole window of {WINDOW_REF} reference cycles")
    band = target_band(p) if band is None else band
    f_start = p.f_target * (1 + ppm * 1e-6)
    vctrl = p.v_ref_band + (f_start - p.band_freq_hz[band]) / p.kvco(band)
    if not p.vctrl_min <= vctrl <= p.vctrl_max:
        raise SettleError(f"the start ({ppm:g} ppm in band {band}) needs vctrl {vctrl:.3f} V, outside the control range")
    plant = Plant(p, band=band, vctrl=vctrl, phase_s=p.offset_s + error_s)
    ctl = {"band": band, "vco_en": 1, "bias_en": 1, "ota_en": 1, "cp_en": 1, "pre_en": 0,
           "sel31": int(p.ratio == 31), "ref_hz": p.f_ref}
    e = np.empty(edges + 1)
    e[0] = plant.e
    for k in range(edges):
        plant.step(1.0 / p.f_ref, ctl)
        e[k + 1] = plant.e
    e = np.unwrap(e * 2 * math.pi) / (2 * math.pi)      # the plant keeps e in [-0.5, 0.5) VCO cycles
    out = np.full(edges + 1, np.nan)
    out[WINDOW_REF:] = (e[WINDOW_REF:] - e[:-WINDOW_REF]) / (WINDOW_REF * p.ratio) * 1e6
    return np.arange(edges + 1) / p.f_ref, out


def settle_time(t, ppm, limit_ppm):
    """The first window end after which every window reads under limit_ppm; raises if the run never gets
    there (its last window is not under the limit)."""
    t = np.asarray(t, dtype=float)
    ppm = np.asarray(ppm, dtype=float)
    if t.shape != ppm.shape or t.ndim != 1 or not len(t):
        raise SettleError("times and frequency errors differ in shape")
    bad = np.nonzero(~(np.abs(ppm) < limit_ppm))[0]          # NaN (no whole window yet) counts as not settled
    if not len(bad):
        return float(t[0])
    if bad[-1] == len(t) - 1:
        raise SettleError(f"still {abs(ppm[-1]):.3g} ppm at the run's end ({t[-1] * 1e9:.0f} ns)")
    return float(t[bad[-1] + 1])


def settling_time(p, limit_ppm=10.0, errors_s=START_ERRORS_S, ppms=START_PPM, t_end=1.5e-6):
    """(worst settling time, its start (error_s, ppm), every start's time): the run length after which the
    bench's window reads under limit_ppm, the worst over every start error and preset error."""
    times = {}
    for error_s, ppm in itertools.product(errors_s, ppms):
        t, w = freq_error_windows(p, error_s, ppm, t_end)
        times[(error_s, ppm)] = settle_time(t, w, limit_ppm)
    if not times:
        raise SettleError("no start given")
    worst = max(times, key=times.get)
    return times[worst], worst, times


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: python3 -m model.settle PARAMS.json [limit_ppm]")
    p = Params.from_json(argv[1])
    limit = float(argv[2]) if len(argv) == 3 else 10.0
    worst, start, times = settling_time(p, limit)
    for (error_s, ppm), t in times.items():
        print(f"start {error_s * 1e12:+.0f} ps, {ppm:+.0f} ppm: under {limit:g} ppm after {t * 1e9:.0f} ns")
    print(f"settle_ns = {worst * 1e9:.0f} (worst: {start[0] * 1e12:+.0f} ps, {start[1]:+.0f} ppm)")


if __name__ == "__main__":
    main(sys.argv)
