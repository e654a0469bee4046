"""Post script of the outbuf bench (benches/outbuf.sp): the shortest output pulse while the enable toggles.

Reads outbuf_tran.txt from the run folder ($SIGNOFF_DIR, else the folder given as the first argument):
ngspice wrdata of v(clk_p)-v(clk_n) and v(in_p)-v(in_n). Prints
  min_pulse_pct  the shortest complete high or low pulse of the differential output, between
                 consecutive interpolated zero crossings, in % of the input period (measured from the
                 input's rising zero crossings over the whole run)
  pulses         the number of complete pulses seen
  bursts         the number of enabled bursts (runs of pulses between low pulses longer than 3 periods)
  swing_mvpp     peak-to-peak differential output over the run, mV
Exits non-zero on a missing or garbled file, on no pulses, or on a burst count other than the deck's.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402

FILE = "outbuf_tran.txt"
EXPECTED_BURSTS = 10   # benches/outbuf.sp: 10 enable pulses (20 edges)
GAP_PERIODS = 3.0      # a low pulse longer than this separates two bursts


def analyse(t, vod, vid, expected_bursts=EXPECTED_BURSTS):
    """The figures of one run, as a dict; raises measure.MeasureError on anything it cannot use."""
    f_in = measure.frequency(t, vid, t[0], t[-1])
    period = 1.0 / f_in
    widths = measure.pulse_widths(t, vod, 0.0)
    bursts = 1 + sum(1 for kind, w in widths if kind == "low" and w > GAP_PERIODS * period)
    if bursts != expected_bursts:
        raise measure.MeasureError(f"{bursts} enabled bursts seen, the deck makes {expected_bursts}")
    if vod[0] >= 0:
        raise measure.MeasureError("the output does not start disabled (differential low)")
    return {
        "min_pulse_pct": measure.min_pulse_pct(t, vod, period),
        "pulses": len(widths),
        "bursts": bursts,
        "swing_mvpp": 1000.0 * (float(max(vod)) - float(min(vod))),
        "period_ps": 1e12 * period,
    }


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    if not folder:
        print("outbuf_post: no run folder (SIGNOFF_DIR unset, no argument)", file=sys.stderr)
        return 2
    try:
        t, (vod, vid) = measure.read_table(os.path.join(folder, FILE), 2)
        figures = analyse(t, vod, vid)
    except measure.MeasureError as err:
        print(f"outbuf_post: {err}", file=sys.stderr)
        return 1
    for name in ("min_pulse_pct", "pulses", "bursts", "swing_mvpp", "period_ps"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
