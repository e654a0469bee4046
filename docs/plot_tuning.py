"""Draw the VCO's tuning curves, all 32 bands at tt, slow and fast, docs/tuning_curves.png, from the
oscillator bench's runs (benches/vco.sp, schematic).

    python3 docs/plot_tuning.py build/signoff/ebsampleclock/spec/vco docs/tuning_curves.png \
        --run "signoff run ebsampleclock, commit ..., date"

The input folder holds the bench's run folders CORNER_temp_27/run.log (as `signoff run` or `signoff sim ...
vco` leave them). Each run.log holds the bench's `point` lines: the codes 0, 1, 2, 4, 8, 16 and the checks 7,
15, 31 at vctrl 0.2 and 1.0 V, the band nearest 8.0 GHz (band_8g0) at 0.2, 0.4, 0.6, 0.8 and 1.0 V, and
that band at 0.6 V with the step halved and quartered. The band table is the bench's own: the codes not
simulated from the bank's superposition in 1/f^2 at each control end, every frequency corrected for the
trap step (Richardson from the three steps), band_8g0's ends replaced by its own points. The table's
lowest and highest frequencies and the smallest overlap must equal the bench's printed fmin_ghz, fmax_ghz
and overlap_min_mhz (within 0.5 MHz), else the plot fails. Between the ends each band follows band_8g0's
five-point curve, as the share of its 1/f^2 swing (the same varactor in every band): drawn lines; the
simulated points are marked. A missing or garbled input fails with a non-zero exit and writes nothing.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "slow", "fast")
POINT = re.compile(r"^point j=(\d+) code=(\d+) vctrl=([-+0-9.eE]+) step=([-+0-9.eE]+) f_raw_ghz=([-+0-9.eE]+)")
PRINTED = ("fmin_ghz", "fmax_ghz", "overlap_min_mhz", "band_8g0")
BASIS = (0, 1, 2, 4, 8, 16)
CHECKS = (7, 15, 31)
CURVE_V = (0.2, 0.4, 0.6, 0.8, 1.0)
TOLERANCE_MHZ = 0.5


class TuningError(ValueError):
    """An input that the tuning curves cannot be drawn from."""


def read_log(path):
    """The bench's point lines ({j: (code, vctrl, step, f_raw_ghz)}) and its printed figures."""
    path = Path(path)
    if not path.is_file():
        raise TuningError(f"{path}: no such file")
    points, printed = {}, {}
    for line in path.read_text(errors="replace").splitlines():
        match = POINT.match(line.strip())
        if match:
            j = int(match[1])
            points[j] = (int(match[2]), float(match[3]), float(match[4]), float(match[5]))
            continue
        for name in PRINTED:
            found = re.match(rf"^{name} = ([-+0-9.eE]+)\s*$", line.strip())
            if found:
                printed[name] = float(found[1])
    if sorted(points) != list(range(25)):
        raise TuningError(f"{path}: point lines j = {sorted(points)}, expected 0 to 24")
    missing = [name for name in PRINTED if name not in printed]
    if missing:
        raise TuningError(f"{path}: no line {', '.join(missing)} = number")
    if any(p[3] <= 0 for p in points.values()):
        raise TuningError(f"{path}: a point's frequency is not positive (a failed measurement)")
    return points, printed


def band_table(points, b8):
    """(f_low[32], f_high[32], curve of band b8 over CURVE_V) in GHz, as the bench computes them."""
    lo, hi = {}, {}
    for j in range(18):
        code, v, _, f = points[j]
        if abs(v - 0.2) < 1e-9:
            lo[code] = f
        elif abs(v - 1.0) < 1e-9:
            hi[code] = f
        else:
            raise TuningError(f"point {j}: vctrl {v} is neither 0.2 nor 1.0")
    if sorted(lo) != sorted(BASIS + CHECKS) or sorted(hi) != sorted(BASIS + CHECKS):
        raise TuningError(f"the simulated codes are {sorted(lo)} / {sorted(hi)}, expected {sorted(BASIS + CHECKS)}")
    for code in range(32):
        if code in lo:
            continue
        for ends in (lo, hi):
            u = 1 / ends[0] ** 2 + sum(1 / ends[1 << bit] ** 2 - 1 / ends[0] ** 2 for bit in range(5) if code >> bit & 1)
            ends[code] = 1 / np.sqrt(u)
    curve = []
    for j, v in zip(range(18, 23), CURVE_V):
        code, vj, _, f = points[j]
        if code != b8 or abs(vj - v) > 1e-9:
            raise TuningError(f"point {j}: code {code} at {vj} V, expected band_8g0 {b8} at {v} V")
        curve.append(f)
    steps = [points[j] for j in (20, 23, 24)]
    if any(code != b8 or abs(v - 0.6) > 1e-9 for code, v, _, _ in steps):
        raise TuningError("points 20, 23 and 24 are not band_8g0 at 0.6 V")
    h, h2, h4 = (s[3] for s in steps)
    f0 = h4 + (h4 - h2) / 3
    c = (f0 / h - 1) / h ** 2

    def corrected(f):
        return f * (1 + c * f * f)
    f_low = np.array([corrected(lo[k]) for k in range(32)])
    f_high = np.array([corrected(hi[k]) for k in range(32)])
    curve = np.array([corrected(f) for f in curve])
    f_low[b8], f_high[b8] = curve[0], curve[-1]
    return f_low, f_high, curve


def figures(f_low, f_high):
    """fmin, fmax (GHz) and the smallest overlap of adjacent bands (MHz; code 0 is the highest band)."""
    overlap = min(f_high[k + 1] - f_low[k] for k in range(31))
    return float(f_low.min()), float(f_high.max()), float(overlap * 1e3)


def curves(f_low, f_high, curve, volts=CURVE_V):
    """Each band at CURVE_V: its ends, and between them band_8g0's share of its 1/f^2 swing."""
    u = 1 / curve ** 2
    share = (u - u[0]) / (u[-1] - u[0])
    ulo, uhi = 1 / f_low ** 2, 1 / f_high ** 2
    return 1 / np.sqrt(ulo[:, None] + share[None, :] * (uhi - ulo)[:, None])


def corner_data(folder, corner):
    log = Path(folder) / f"{corner}_temp_27" / "run.log"
    points, printed = read_log(log)
    b8 = int(printed["band_8g0"])
    f_low, f_high, curve = band_table(points, b8)
    fmin, fmax, overlap = figures(f_low, f_high)
    for name, mine, said in (("fmin_ghz", fmin * 1e3, printed["fmin_ghz"] * 1e3),
                             ("fmax_ghz", fmax * 1e3, printed["fmax_ghz"] * 1e3),
                             ("overlap_min_mhz", overlap, printed["overlap_min_mhz"])):
        if abs(mine - said) > TOLERANCE_MHZ:
            raise TuningError(f"{log}: the band table gives {name} {mine:.2f} MHz-units, the bench printed {said:.2f}")
    simulated = {code: (f_low[code], f_high[code]) for code in BASIS + CHECKS}
    return {"curves": curves(f_low, f_high, curve), "b8": b8, "b8_curve": curve, "simulated": simulated,
            "fmin": fmin, "fmax": fmax, "overlap": overlap}


def save_small(figure, path, description):
    """The figure as a PNG of at most 128 colours (a small file), its Description naming its generator."""
    import io
    from PIL import Image, PngImagePlugin
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=128, method=Image.Quantize.FASTOCTREE)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", description)
    image.save(path, optimize=True, pnginfo=info)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("folder", help="the vco bench's folder of a sign-off run (CORNER_temp_27/run.log)")
    parser.add_argument("png", help="the picture to write")
    parser.add_argument("--run", required=True, help="the run that made the data: command, commit, date")
    args = parser.parse_args(argv)
    try:
        data = {corner: corner_data(args.folder, corner) for corner in CORNERS}
    except TuningError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 4.2), sharey=True, dpi=80)
    for ax, corner in zip(axes, CORNERS):
        d = data[corner]
        ax.axhspan(7.70, 8.05, color="tab:green", alpha=0.12, lw=0)
        for f in (8.0, 7.75):
            ax.axhline(f, color="k", lw=0.6, ls="--")
        colours = plt.cm.viridis(np.linspace(0, 0.95, 32))
        for code in range(32):
            ax.plot(CURVE_V, d["curves"][code], lw=0.7, color=colours[code])
        for code, (f_lo, f_hi) in d["simulated"].items():
            ax.plot([0.2, 1.0], [f_lo, f_hi], "k.", ms=3)
        ax.plot(CURVE_V, d["b8_curve"], "ko", ms=3, mfc="none")
        ax.set_title(f"{corner}, 27 C: {d['fmin']:.3f}-{d['fmax']:.3f} GHz,\nsmallest overlap {d['overlap']:.0f} MHz",
                     fontsize=8)
        ax.set_xlabel("vctrl (V)")
        ax.grid(alpha=0.3)
        ax.text(0.22, d["curves"][0][0] + 0.02, "code 0", fontsize=7)
        ax.text(0.75, d["curves"][31][-1] - 0.07, "code 31", fontsize=7)
    axes[0].set_ylabel("VCO frequency (GHz)")
    figure.suptitle(f"VCO tuning curves of all 32 bands, schematic (benches/vco.sp), 27 C\n{args.run}", fontsize=8)
    figure.text(0.01, 0.01, "Shaded: 7.70-8.05 GHz (the rows tuning_low/high); dashed: 8.0 and 7.75 GHz. Dots: codes "
                "simulated at the control ends; circles: band_8g0 at five points; other codes: the bench's bank "
                "superposition.\nBetween the ends each band follows band_8g0's curve. Generated by docs/plot_tuning.py.",
                fontsize=6.5)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save_small(figure, args.png, f"Generated by docs/plot_tuning.py from {args.folder}: {args.run}")
    print(f"plot_tuning: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
