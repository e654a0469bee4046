"""The relock after standby, traced per ref4 cycle: where the time from the wake to the lock flag goes.

The run is model.sequence.relock's (cold start, settle, standby, wake, ALIGN, lock), on a plant that also
records, at every ref4 edge after the standby, the helper's view (div against ref4, dz, the pump's charge)
and the loop's state (vctrl, the voltage on C1, the VCO's frequency, the detector's sample). The time from
the wake to the flag is split into its phases:
- start: the wait after the wake with the OTA and the pump off (the bias and the VCO start);
- align: the logic's ALIGN (divider steps, OTA on, pump off);
- pull-in: from the handover (pump and OTA on) to the last ref4 cycle with dz = 0 (the helper's pulses
  carry div into the dead zone against the detector);
- count: the LOCK_REF4 cycles with dz = 1 that raise the flag.
Printed per run: the phases, the divider's phase at the restart and at the handover (VCO cycles, + for div
late), ALIGN's steps and end, the helper's pulses (up / down, sign reversals), the range of vctrl and the
cycles at the control range's floor or ceiling.

Usage: python3 -m model.relock_trace PARAMS.json [SEED ...] [--cycles FILE] [--no-align]   (a record from
benches/model.py; --cycles writes one line per ref4 cycle after the standby for the first seed; --no-align
runs the wake without ALIGN, as the logic had it before).
"""

import math
import sys

from . import detector, helper, sequence
from . import filter as lpf
from .params import Params
from .plant import Plant


class TracePlant(Plant):
    """The plant with a record of every ref4 edge while the VCO runs after the first stay of more than a
    microsecond with the VCO off (the standby): dicts of t, delta_s (div late), dz, q_c (the pump's charge
    at that edge), vctrl (before the charge), v_c1, f_vco, dt_s (the detector's sample), ota, pump."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.edges = []
        self._slept = False

    def step(self, dt, ctl):
        on = bool(ctl.get("bias_en", 1)) and bool(ctl.get("vco_en", 1))
        if not on and dt > 1e-6:
            self._slept = True
        return super().step(dt, ctl)

    def _edge(self, ota, pump):
        if self._slept and self.running and self.edge_count % 4 == 0:
            f = self.frequency()
            delta = helper.helper_error(self.h, f / (4 * self.ratio))
            q = helper.helper_charge(delta, self.p.dz_half_s, self.p.q_helper_c) if pump else 0.0
            self.edges.append({"t": self.next_edge, "delta_s": delta, "dz": int(helper.in_dead_zone(delta, self.p.dz_half_s)),
                               "q_c": q, "vctrl": float(self.x[lpf.VCTRL]), "v_c1": float(self.x[lpf.VC1]),
                               "f_vco": f, "dt_s": detector.wrap_offset(-self.e / f, 1.0 / f),
                               "ota": int(ota), "pump": int(pump)})
        super()._edge(ota, pump)


def relock_traced(p, seed=1, standby_s=1e-3, settle_s=3e-6, align_divider=True):
    """model.sequence.relock on a TracePlant: returns (the relock's dict, the ref4 edges after the standby)."""
    r = sequence.relock(p, seed, standby_s, settle_s, plant_class=TracePlant, align_divider=align_divider)
    return r, r["plant"].edges


def phases(r, edges, lock_ref4=sequence.LOCK_REF4, vmin=None, vmax=None):
    """The split of the relock r (model.sequence.relock's dict; seconds) and the helper's activity, from
    the edge record of relock_traced."""
    t_wake, t_enable, t_aligned = r["t_wake"], r["t_enable"], r["t_aligned"]
    t_flag = t_wake + r["t_relock"]
    if not t_wake <= t_enable <= t_aligned <= t_flag:
        raise ValueError("the relock's times are out of order")
    on = [e for e in edges if t_aligned - 1e-12 <= e["t"] <= t_flag + 1e-12]
    if not on:
        raise ValueError("no ref4 edge between the handover and the flag")
    low = [e for e in on if not e["dz"]]
    t_last_low = low[-1]["t"] if low else t_aligned
    pulses = [e for e in on if e["q_c"] != 0.0]
    signs = [math.copysign(1, e["q_c"]) for e in pulses]
    first = next((e for e in edges if e["t"] >= t_wake - 1e-12), None)
    out = {"start_s": t_enable - t_wake, "align_s": t_aligned - t_enable, "pullin_s": t_last_low - t_aligned,
           "count_s": t_flag - t_last_low,
           "pulses_up": sum(1 for s in signs if s > 0), "pulses_down": sum(1 for s in signs if s < 0),
           "reversals": sum(1 for a, b in zip(signs, signs[1:]) if a != b),
           "vctrl_min": min(e["vctrl"] for e in on), "vctrl_max": max(e["vctrl"] for e in on),
           "delta_restart_s": first["delta_s"] if first else float("nan"), "delta_handover_s": on[0]["delta_s"]}
    if vmin is not None:
        out["floor_cycles"] = sum(1 for e in on if e["vctrl"] <= vmin + 1e-6)
    if vmax is not None:
        out["ceiling_cycles"] = sum(1 for e in on if e["vctrl"] >= vmax - 1e-6)
    return out


def cycle_lines(p, edges, t_wake):
    """One line per ref4 cycle after the standby: time from the wake, div - ref4, dz, helper charge, vctrl,
    v_c1, frequency error, the detector's sample, OTA and pump enables."""
    yield "t_us   delta_ns  vco_cyc  dz  q_fC    vctrl_V  v_c1_V   f_err_ppm  det_dt_ps  ota pump"
    for e in edges:
        yield (f"{(e['t'] - t_wake) * 1e6:6.3f} {e['delta_s'] * 1e9:+8.3f} {e['delta_s'] * p.f_target:+8.2f} "
               f"{e['dz']:3d} {e['q_c'] * 1e15:+6.0f} {e['vctrl']:8.4f} {e['v_c1']:8.4f} "
               f"{(e['f_vco'] / p.f_target - 1) * 1e6:+10.1f} {e['dt_s'] * 1e12:+9.2f} {e['ota']:4d} {e['pump']:4d}")


def summary(p, seed, r, ph):
    """One line per run."""
    cyc = p.f_target
    return (f"seed {seed}: relock {r['t_relock'] * 1e6:.3f} us = start {ph['start_s'] * 1e6:.3f} + align "
            f"{ph['align_s'] * 1e6:.3f} ({r['align_steps']} steps, end {r['align_reason']}) + pull-in "
            f"{ph['pullin_s'] * 1e6:.3f} + count {ph['count_s'] * 1e6:.3f}; div at restart "
            f"{ph['delta_restart_s'] * cyc:+.1f} VCO cycles, at handover {ph['delta_handover_s'] * cyc:+.1f}; "
            f"pulses up {ph['pulses_up']} down {ph['pulses_down']}, reversals {ph['reversals']}; vctrl "
            f"{ph['vctrl_min']:.3f}-{ph['vctrl_max']:.3f} V, floor {ph['floor_cycles']}, ceiling "
            f"{ph['ceiling_cycles']} cycles")


def handover(p, band, f_start, droop_v, phase_s):
    """The plant from the handover after ALIGN as the closed-loop bench's relock run starts it (benches/loop.py,
    LOOP_START=relock): the band held, vctrl where the model's band meets the transistors' holdover frequency
    f_start, less the standby droop droop_v, the VCO edge phase_s after the first sampling instant (div then
    lies on ref4, inside the dead zone, as ALIGN ended by dz leaves it), the OTA and the pump on from the first
    edge. Returns (time of the lock flag, time of the last dz-low ref4 cycle, the start vctrl), times from the
    first edge; the flag is sequence.lock's (LOCK_REF4 consecutive dz)."""
    v0 = p.v_ref_band + (f_start - p.band_freq_hz[band]) / p.kvco(band) - droop_v
    plant = TracePlant(p, band=band, vctrl=v0, phase_s=phase_s)
    plant._slept = True                 # record every ref4 edge from the start (no standby in this run)
    ctl = {"band": band, "vco_en": 1, "bias_en": 1, "ota_en": 1, "cp_en": 1, "pre_en": 0,
           "sel31": int(p.ratio == 31), "ref_hz": p.f_ref}
    t_flag, _ = sequence.lock(plant, ctl, sequence.TIMEOUT_S)
    low = [e["t"] for e in plant.edges if not e["dz"]]
    return t_flag, (max(low) if low else 0.0), v0


def main(argv):
    args = list(argv[1:])
    if args and args[0] == "--handover":
        # python3 -m model.relock_trace --handover PARAMS.json BAND F_START_HZ DROOP_MV PHASE_PS
        if len(args) != 6:
            sys.exit("usage: python3 -m model.relock_trace --handover PARAMS.json BAND F_START_HZ DROOP_MV PHASE_PS")
        p = Params.from_json(args[1])
        t_flag, t_low, v0 = handover(p, int(args[2]), float(args[3]), float(args[4]) * 1e-3, float(args[5]) * 1e-12)
        print(f"handover_flag_us = {t_flag * 1e6:.4f}")
        print(f"handover_last_dz_low_ns = {t_low * 1e9:.2f}")
        print(f"handover_vctrl_v = {v0:.5f}")
        return
    cycles_file = None
    align_divider = "--no-align" not in args
    args = [a for a in args if a != "--no-align"]
    if "--cycles" in args:
        i = args.index("--cycles")
        if i + 1 >= len(args):
            sys.exit("--cycles needs a file name")
        cycles_file = args[i + 1]
        del args[i:i + 2]
    if not args:
        sys.exit("usage: python3 -m model.relock_trace PARAMS.json [SEED ...] [--cycles FILE]")
    p = Params.from_json(args[0])
    seeds = [int(s) for s in args[1:]] or list(range(1, 9))
    worst = 0.0
    for n, seed in enumerate(seeds):
        r, edges = relock_traced(p, seed, align_divider=align_divider)
        ph = phases(r, edges, vmin=p.vctrl_min, vmax=p.vctrl_max)
        print(summary(p, seed, r, ph))
        worst = max(worst, r["t_relock"])
        if cycles_file and n == 0:
            with open(cycles_file, "w") as out:
                flag = "" if align_divider else " --no-align"
                out.write(f"# generated by python3 -m model.relock_trace {args[0]} {seed}{flag}: ref4 cycles after the standby\n")
                for line in cycle_lines(p, edges, r["t_wake"]):
                    out.write(line + "\n")
    print(f"relock_us = {worst * 1e6:.3f} (worst of {len(seeds)})")


if __name__ == "__main__":
    main(sys.argv)
