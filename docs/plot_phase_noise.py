"""Draw the output phase noise by source, docs/phase_noise.png, from the model bench's jitter estimate: an
estimate from simulated sensitivities and device noise, not a simulation of random jitter (ngspice's
devices are silent in transient).

    python3 docs/plot_phase_noise.py build/signoff/ebsampleclock/spec/model docs/phase_noise.png \
        --run "signoff run ebsampleclock, commit ..., date" [--corner tt] [--ratio 32]

The input folder holds the model bench's run folders CORNER_ratio_RATIO (as `signoff run` leaves them):
every ngspice log and table of its block runs, header.spice (corner, temperature, supplies, ratio) and
command.log (what the bench printed). No simulation runs here: the bench's own measurement
(benches/model.py measure()) is replayed on those logs and tables, each run's log read in place of running
it, which gives the same parameter record and noise inputs; each source's share is then shaped and summed
by the bench's own noise_spectra() (benches/model.py, on model/noise.py), the spectra that its jitter()
integrates. The total's rms jitter over 10 kHz..100 MHz must equal the bench's printed jitter_rms_ps
(within 0.5 %), else the plot fails. Drawn: L(f) of each source at the output (dBc/Hz), their sum, and the
free-running oscillator's; the legend gives each share's rms jitter. The other corners' and ratio's totals
are written beneath. A missing or garbled input fails with a non-zero exit and writes nothing.
"""

import argparse
import importlib.util
import re
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "docs"))
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)
from model import noise  # noqa: E402

POINTS = [(corner, ratio) for corner in ("tt", "slow", "fast") for ratio in (32, 31)]
LABELS = {"vco": "oscillator (tank .noise, ISF), high-passed", "detector_ktc": "detector kT/C (reset, sampled)",
          "detector_hold": "detector hold noise", "ota": "OTA output noise", "ref": "reference buffer edge",
          "filter_r": "loop filter's resistor"}
TOLERANCE = 5e-3


class ReplayRunner:
    """The model bench's runner on a finished run folder: run() returns the log of the run of that tag and
    runs nothing. Its checks of the log are the bench's (an ngspice error line fails)."""

    results = bench.Runner.results

    def __init__(self, folder):
        self.folder = Path(folder)
        header = self.folder / "header.spice"
        if not header.is_file():
            raise bench.BenchError(f"{header}: no such file")
        text = header.read_text(errors="replace")

        def value(pattern, what):
            found = re.search(pattern, text, re.M)
            if not found:
                raise bench.BenchError(f"{header}: no {what}")
            return float(found[1])
        self.temp = value(r"^\.temp\s+([-+0-9.eE]+)", ".temp")
        self.vdd = value(r"^\.param vdd=([-+0-9.eE]+)", "vdd")
        self.vcc = value(r"^\.param vcc=([-+0-9.eE]+)", "vcc")
        self.ratio = int(value(r"^\.param ratio=([-+0-9.eE]+)", "ratio"))
        self.corner = text.split("\n", 1)[0].lstrip("* ").split()[0]
        self.f_target = self.ratio * bench.F_REF
        cells = self.folder / "cells.spice"
        if not cells.is_file():
            raise bench.BenchError(f"{cells}: no such file")
        self.cells_text = cells.read_text(errors="replace")
        self.ports = bench.subckt_ports(self.cells_text)
        self.slots = threading.Semaphore(8)

    def cells_source(self):
        return bench.cells_source(self.cells_text)

    def run(self, tag, deck, control, params=None, options="", extra=()):
        log = self.folder / f"{tag}.log"
        if not log.is_file():
            raise bench.BenchError(f"{log}: no such file (the run {tag} is not in this folder)")
        text = log.read_text(errors="replace")
        bad = bench.failed_lines(text)       # the bench's own rule for a log that voids its run
        if bad:
            raise bench.BenchError(f"run {tag} failed: {bad[:3]}; see {log}")
        return text


def printed(folder, name):
    found = re.search(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", (Path(folder) / "command.log").read_text(errors="replace")
                      if (Path(folder) / "command.log").is_file() else "")
    if not found:
        raise bench.BenchError(f"{folder}/command.log: no line {name} = number")
    return float(found[1])


def spectra(p, n, temp_c):
    """Each source's L(f) at the output and the free-running oscillator's: benches/model.py noise_spectra(),
    the same spectra whose integrals the bench prints."""
    return bench.noise_spectra(p, n, temp_c)


def estimate(folder):
    """(f, shares, free-running L, rms jitter of each share and the total in s, the runner) of one point,
    checked against the bench's jitter() and its printed total."""
    runner = ReplayRunner(folder)
    p, _, n = bench.measure(runner)
    f, shares, l_vco = spectra(p, n, runner.temp)
    rms = {k: noise.rms_jitter(f, v, p.f_target) for k, v in shares.items()}
    rms["total"] = noise.rms_jitter(f, sum(shares.values()), p.f_target)
    total_printed = printed(folder, "jitter_rms_ps") * 1e-12
    if abs(rms["total"] / total_printed - 1) > TOLERANCE:
        raise bench.BenchError(f"{folder}: the replay gives {rms['total'] * 1e12:.4g} ps, the run printed "
                               f"{total_printed * 1e12:.4g} ps")
    return f, shares, l_vco, rms, runner


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("folder", help="the model bench's folder of a sign-off run (CORNER_ratio_RATIO/)")
    parser.add_argument("png", help="the picture to write")
    parser.add_argument("--run", required=True, help="the run that made the data: command, commit, date")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ratio", type=int, default=32, choices=(31, 32))
    args = parser.parse_args(argv)
    try:
        main_point = (args.corner, args.ratio)
        if main_point not in POINTS:
            raise bench.BenchError(f"corner {args.corner!r} is none of tt, slow, fast")
        results = {point: estimate(Path(args.folder) / f"{point[0]}_ratio_{point[1]}") for point in POINTS}
    except (bench.BenchError, bench.fit.FitError, ValueError, OSError) as error:
        print(f"plot_phase_noise: {error}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f, shares, l_vco, rms, runner = results[main_point]
    figure, ax = plt.subplots(figsize=(7.6, 5.2), dpi=80)
    for k, v in shares.items():
        ax.semilogx(f, 10 * np.log10(v), lw=1.0, label=f"{LABELS[k]}: {rms[k] * 1e15:.0f} fs")
    ax.semilogx(f, 10 * np.log10(sum(shares.values())), "k", lw=1.8, label=f"sum: {rms['total'] * 1e15:.0f} fs rms")
    ax.semilogx(f, 10 * np.log10(l_vco), "k:", lw=0.9, label="oscillator free-running (not in the sum)")
    ax.set_xlim(f[0], f[-1])
    ax.set_ylim(-170, -60)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) at the output (dBc/Hz)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7, loc="upper right", title="rms jitter 10 kHz - 100 MHz", title_fontsize=7)
    others = ", ".join(f"{c} /{r}: {results[(c, r)][3]['total'] * 1e15:.0f} fs" for c, r in POINTS)
    ax.set_title(f"Phase noise by source at the output, {runner.corner}, ratio {runner.ratio} "
                 f"({runner.f_target / 1e9:.2f} GHz), {runner.temp:g} C\nESTIMATE from .noise and simulated "
                 f"sensitivities (model; its parameters from block runs on the {runner.cells_source()}), not a noise simulation\n"
                 f"{args.run}", fontsize=7.5)
    figure.text(0.01, 0.01, f"Total at each point: {others}.\nGenerated by docs/plot_phase_noise.py "
                "(benches/model.py noise_spectra(), on model/noise.py).", fontsize=6.5)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    from plot_tuning import save_small
    save_small(figure, args.png, f"Generated by docs/plot_phase_noise.py from {args.folder}: {args.run}; an estimate")
    print(f"plot_phase_noise: wrote {args.png} ({runner.corner}, ratio {runner.ratio}: "
          f"{rms['total'] * 1e12:.4g} ps rms)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
