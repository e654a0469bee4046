"""Draw the VCO's tuning curves, all 32 bands at tt, slow and fast, docs/tuning_curves.png, from the
oscillator bench's runs (benches/vco.sp, schematic).

    python3 docs/plot_tuning.py build/signoff/ebsampleclock/spec/vco docs/tuning_curves.png \
        --run "signoff run ebsampleclock, commit ..., date"

The input folder holds the bench's run folders CORNER_temp_27 (as `signoff run` or `signoff sim ... vco`
leave them), each with the deck's vco_points.txt and vco_ac.txt. The band table is the bench's own, computed
by its post script benches/vco_post.py from those files (the codes not simulated from the bank's
superposition in 1/f^2 at each control end, every frequency corrected for the trap step, band_8g0's ends
its own points), so the plot shows the figures that the bench printed. Between the ends each band follows
band_8g0's five-point curve, as the share of its 1/f^2 swing (the same varactor in every band): drawn lines;
the simulated points are marked. A missing or garbled input fails with a non-zero exit and writes nothing.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import vco_post  # noqa: E402

CORNERS = ("tt", "slow", "fast")
BASIS = vco_post.BASIS
CHECKS = vco_post.CHECKS
CURVE_V = vco_post.CURVE_V
TuningError = vco_post.VcoPostError


def curves(f_low, f_high, curve, volts=CURVE_V):
    """Each band at CURVE_V: its ends, and between them band_8g0's share of its 1/f^2 swing."""
    u = 1 / curve ** 2
    share = (u - u[0]) / (u[-1] - u[0])
    ulo, uhi = 1 / f_low ** 2, 1 / f_high ** 2
    return 1 / np.sqrt(ulo[:, None] + share[None, :] * (uhi - ulo)[:, None])


def corner_data(folder, corner):
    """The band table, curves and figures of one corner's run folder (CORNER_temp_27)."""
    figures, _, table = vco_post.analyse(*vco_post.read_folder(Path(folder) / f"{corner}_temp_27"))
    figures = dict(figures)
    f_low, f_high, curve = np.array(table["f_low"]), np.array(table["f_high"]), np.array(table["curve"])
    simulated = {code: (f_low[code], f_high[code]) for code in BASIS + CHECKS}
    return {"curves": curves(f_low, f_high, curve), "b8": table["b8"], "b8_curve": curve, "simulated": simulated,
            "fmin": figures["fmin_ghz"], "fmax": figures["fmax_ghz"], "overlap": figures["overlap_min_mhz"]}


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
    parser.add_argument("folder", help="the vco bench's folder of a sign-off run (CORNER_temp_27/vco_points.txt)")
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
