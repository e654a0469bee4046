"""The logic's sequence on top of the plant, in ref4 cycles (16 ns at 250 MHz):

1. start-up: bias_en, vco_en and pre_en (vctrl held at the preset) for START_REF4 cycles;
2. band search: a binary search over the five band bits, MSB first, each trial code settling for
   SETTLE_REF4 cycles and then counted over a WINDOW_REF4-cycle window of ref4 (div edges against
   WINDOW_REF4: more div edges means the VCO is fast, so the trial bit, which adds capacitance, stays);
   then the slowest code still fast and the next are counted over FINAL_WINDOWS windows each and the
   nearer kept, as the logic does;
3. helper handover: pre_en = 0, ota_en = 1, cp_en = 1;
4. lock: the flag rises after LOCK_REF4 consecutive ref4 cycles with dz = 1.
Relock after standby: the band code is held; bias and VCO restart for START_REF4 cycles with the
OTA and pump off; then the divider's phase is stepped to ref4 (align: the logic's ALIGN in WAKE, OTA on,
pump off), then step 3 and 4.
The counts are the logic's (docs/design.md and the specification: 128-cycle windows, 32 cycles of dz).
START_REF4 (0.51 us) is longer than the logic's wake (the whole top's wake to the first good div edge on
benches/standby.py, WAKE_TRAN_US, then 2 + 8 clk of WAKE: 0.39 us at the worst corner): the relock figure
keeps that margin, and relock() would wait the logic's wake instead where it were the longer (start_cycles).
The plant has the oscillator back at once at the wake; the transistors' start is in that wait.
"""

import math

import numpy as np

from .plant import Plant

START_REF4 = 32      # bias and VCO start-up, vctrl at the preset (0.5 us)
STANDBY_S = 1e-3     # the relock's standby (the specification: relock from a standby of up to 1 ms)
# The transistors' wake, stated here (not read: benches share no results): the time from the wake to the first
# good div edge on benches/standby.py (the whole analog top; `signoff sim signoff/ebsampleclock.toml standby
# --corner C`, schematic, 2026-12-20), the worst of tt, slow and fast. The plant has the oscillator back at once;
# relock() waits START_REF4 cycles before ALIGN, or longer where this wake and the logic's own count need it.
WAKE_TRAN_US = 0.234   # slow (tt 0.184, fast 0.157)
WAKE_SYNC_CLK = 2    # the logic: en_q through two flops on clk (en_s1, en_s2), then STBY -> WAKE
WAKE_COUNT_CLK = 8   # WAKE's 8 clk cycles before ALIGN (gen_cnt to 7)
SETTLE_REF4 = 4      # after each trial code, before its window
WINDOW_REF4 = 128    # count window of the band search
FINAL_WINDOWS = 2    # windows on each of the two final candidate codes
LOCK_REF4 = 32       # consecutive ref4 cycles with dz = 1 for the lock flag
TIMEOUT_S = 100e-6   # a run that has no lock flag by then has failed
ALIGN_EARLY = 2      # near-half steps within which a crossing after a start in the near half is not trusted
ALIGN_TIMEOUT = 127  # clk cycles of ALIGN at most (rtl/ebsc_ctrl.sv ALIGN_TO)


class SequenceError(RuntimeError):
    """The sequence did not reach its lock flag."""


def ref4_period(p):
    return 4.0 / p.f_ref


def wake_logic_s(p):
    """When the logic's ALIGN can start after the wake: the transistors' wake to the first good div edge
    (WAKE_TRAN_US), then WAKE_SYNC_CLK + WAKE_COUNT_CLK clk cycles (one div period each, a ref4 period)."""
    return WAKE_TRAN_US * 1e-6 + (WAKE_SYNC_CLK + WAKE_COUNT_CLK) * ref4_period(p)


def start_cycles(p):
    """The relock's wait before ALIGN in ref4 cycles: START_REF4, or the logic's wake where that is longer."""
    return max(START_REF4, math.ceil(wake_logic_s(p) / ref4_period(p) - 1e-9))


def count_window(plant, ctl, cycles, rng):
    """Number of div rising edges in a window of `cycles` ref4 cycles: floor(phase0 + sum f_div dt),
    the counter's reading with the divider's phase at the window's start drawn from the generator."""
    dt = 4.0 / ctl["ref_hz"]
    total = rng.uniform(0.0, 1.0)
    for _ in range(cycles):
        total += plant.step(dt, ctl)["f_div"] * dt
    return int(math.floor(total))


def band_search(plant, ctl, rng, trace):
    """Binary search: for each bit from b4 to b0, set it, count; keep it when the VCO counts fast
    (too many div edges: the bit's capacitance is needed), else clear it.

    Source: "All-digital phase-locked loop for radio frequency synthesis", doctoral dissertation, Aalto
    University, 2014, section 4.2.3 (binary search successive approximation: the step halves each
    iteration, one frequency comparison per step).
    """
    code = 0
    dt = 4.0 / ctl["ref_hz"]
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        ctl["band"] = trial
        for _ in range(SETTLE_REF4):
            plant.step(dt, ctl)
        count = count_window(plant, ctl, WINDOW_REF4, rng)
        if count > WINDOW_REF4:
            code = trial
        trace.append((plant.t, trial, count))
    # Final choice, as the logic makes it (rtl/ebsc_ctrl.sv, SEARCH): one window's count is 1/128 of the
    # frequency (62.5 MHz at 8 GHz), coarser than a band step, so the slowest code still fast and its slower
    # neighbour are counted again over FINAL_WINDOWS windows each, and the one nearer
    # FINAL_WINDOWS x WINDOW_REF4 is kept (on equal errors both lie on one side of the target, and the
    # nearer one is the slower code if both are fast, else the faster code).
    totals = {}
    for trial in (code, min(code + 1, 31)):
        ctl["band"] = trial
        for _ in range(SETTLE_REF4):
            plant.step(dt, ctl)
        totals[trial] = sum(count_window(plant, ctl, WINDOW_REF4, rng) for _ in range(FINAL_WINDOWS))
        trace.append((plant.t, trial, totals[trial]))
    target = FINAL_WINDOWS * WINDOW_REF4
    lo, hi = code, min(code + 1, 31)
    e_lo, e_hi = abs(totals[lo] - target), abs(totals[hi] - target)
    code = hi if (e_hi < e_lo or (e_hi == e_lo and totals[hi] > target)) else lo
    ctl["band"] = code
    return code


def lock(plant, ctl, t_limit):
    """Run with the helper and the OTA on until LOCK_REF4 consecutive ref4 cycles have dz = 1; returns
    the time of the flag.

    Source: "All-digital phase-locked loop for radio frequency synthesis", doctoral dissertation, Aalto
    University, 2014, section 4.1.1 (the lock state) and 4.1.2 (hand-over from acquisition to tracking).
    """
    dt = 4.0 / ctl["ref_hz"]
    run = 0
    while plant.t < t_limit:
        out = plant.step(dt, ctl)
        run = run + 1 if out["dz"] else 0
        if run >= LOCK_REF4:
            return plant.t, out
    raise SequenceError(f"no lock flag within {t_limit * 1e6:.1f} us")


def cold_start(p, seed=1, vctrl0=0.0, plant_class=Plant):
    """Enable to the lock flag with the band search: returns a dict of the times (s), the code and the
    plant's state at the flag."""
    rng = np.random.default_rng(seed)
    plant = plant_class(p, band=0, vctrl=max(vctrl0, p.vctrl_min), seed=seed)
    ctl = {"band": 0, "vco_en": 1, "bias_en": 1, "ota_en": 0, "cp_en": 0, "pre_en": 1,
           "sel31": int(p.ratio == 31), "ref_hz": p.f_ref}
    dt = ref4_period(p)
    plant.step(dt, dict(ctl, vco_en=0, bias_en=0, pre_en=0))     # before the enable: all off
    plant.t = 0.0
    plant.next_edge = 0.0
    for _ in range(START_REF4):
        plant.step(dt, ctl)
    trace = []
    code = band_search(plant, ctl, rng, trace)
    t_search = plant.t
    ctl.update(pre_en=0, ota_en=1, cp_en=1)
    t_flag, out = lock(plant, ctl, TIMEOUT_S)
    return {"t_flag": t_flag, "t_search": t_search, "band": code, "trace": trace, "plant": plant, "ctl": ctl,
            "at_flag": out}


def settle(plant, ctl, t_more):
    """Run on in lock for t_more seconds (until the sampling loop has settled)."""
    dt = 4.0 / ctl["ref_hz"]
    end = plant.t + t_more
    out = None
    while plant.t < end - 1e-15:
        out = plant.step(dt, ctl)
    return out


def ref4_at_div(plant):
    """The logic's sample of ref4 at a rising edge of div: 1 when ref4 rose within the half period before
    div's edge (div late by less than half a period: ref4 is a square wave of half duty), from the
    divider's phase h against ref4 (div late by -h div cycles, modulo one)."""
    return int((-plant.h) % 1.0 < 0.5)


class Aligner:
    """The logic's ALIGN (rtl/ebsc_ctrl.sv, in WAKE), one clk cycle per call: the same flops and the same
    decisions. ph1/ph2 sample ref4 at div's rising edge, dzc samples dz; a step inverts sel31 for one clk
    cycle, so that one div period is 4 VCO cycles shorter (ratio 32) or longer (ratio 31): the period
    after the one in which sel31 is inverted (the tspcdiv takes its mode while div is low and counts it in
    the next period), so the plant counts the step one ref4 cycle after the decision. In the far half a step every cycle, in
    the near half one every second; a decision sees the steps up to four cycles back, so one near-half
    step is unseen when ALIGN ends at dz inside the dead zone or at the crossing of ref4's edge; a
    crossing within ALIGN_EARLY near-half steps of a start in the near half sends the steps round the
    whole period.

    Source: "All-digital phase-locked loop for radio frequency synthesis", doctoral dissertation, Aalto
    University, 2014, section 4.1.2 (acquisition aids ahead of the tracking detector); the steps are the
    divider's own modulus control, applied for one period.
    """

    def __init__(self, ratio):
        self.near_v = 1 if ratio == 32 else 0
        self.ph1 = self.ph2 = self.dzc = 0
        self.near = self.odd = self.trust = 0
        self.fresh = 1
        self.nst = self.to = 0
        self.steps = 0
        self.reason = None

    def sample(self, ref4_bit, dz):
        """Only the samplers (clk runs, ALIGN not on)."""
        self.ph2, self.ph1, self.dzc = self.ph1, ref4_bit, dz

    def clock(self, ref4_bit, dz):
        """One clk edge with ALIGN on: returns (end, step) as decided before the edge, then updates the
        flops as the logic does (ref4_bit: ref4 at this edge; dz: the pfd's dz as it stands at this edge,
        that of the comparison one div period before)."""
        ph_near = self.ph2 == self.near_v
        dec = self.near and not self.odd
        cross = dec and not self.dzc and not ph_near
        round_ = cross and not self.trust and self.nst <= ALIGN_EARLY
        end = (self.to == ALIGN_TIMEOUT) or (dec and self.dzc) or (self.fresh and self.dzc) or (cross and not round_)
        step = (not end) and (not self.near or dec)
        if end:
            self.reason = "timeout" if self.to == ALIGN_TIMEOUT else ("dz" if self.dzc else "crossing")
        else:
            fresh, self.fresh = self.fresh, 0
            self.to = min(self.to + 1, ALIGN_TIMEOUT)
            if not self.near:
                if ph_near:
                    self.near, self.odd, self.nst = 1, 1, 1
                    self.trust = int(self.trust or not fresh)
            elif self.odd:
                self.odd = 0
            else:
                self.odd = 1
                if round_:
                    self.near, self.odd, self.trust = 0, 0, 1
                elif self.nst != 3:
                    self.nst += 1
        self.sample(ref4_bit, dz)
        self.steps += int(step)
        return end, step


def align(plant, ctl, aligner):
    """ALIGN after the wake on the plant: the OTA on, the pump off, a step (sel31 inverted for one ref4
    cycle, the plant's divider counting one period at the other ratio) wherever the logic makes one;
    returns the aligner at its end (its reason and steps)."""
    dt = ref4_period(plant.p)
    run = dict(ctl, ota_en=1, cp_en=0)
    dz = plant.dz
    counted = 0                      # the step the divider counts in this ref4 cycle (set one cycle before)
    while True:
        end, step = aligner.clock(ref4_at_div(plant), dz)
        out = plant.step(dt, dict(run, sel31=ctl["sel31"] ^ counted))
        dz = out["dz"]
        counted = int(step)
        if end:
            return aligner


def relock(p, seed=1, standby_s=STANDBY_S, settle_s=3e-6, plant_class=Plant, align_divider=True):
    """Lock (cold start), settle, standby for standby_s with the band held (vctrl droops by the leakage),
    then wake: the start, ALIGN, the handover; returns the time from the wake to the lock flag, the
    droop of vctrl and the times of the phases (t_enable: ALIGN starts, t_aligned: the handover).
    align_divider=False leaves ALIGN out (the wake before it: the handover right after the start), for
    the record of what ALIGN changed."""
    start = cold_start(p, seed, plant_class=plant_class)
    plant, ctl = start["plant"], start["ctl"]
    settle(plant, ctl, settle_s)
    v_before = float(plant.x[1])
    sleep = dict(ctl, vco_en=0, bias_en=0, ota_en=0, cp_en=0, pre_en=0)
    plant.step(standby_s, sleep)
    v_after = float(plant.x[1])
    t_wake = plant.t
    wake = dict(ctl, ota_en=0, cp_en=0)
    dt = ref4_period(p)
    aligner = Aligner(p.ratio)
    out = None
    for _ in range(start_cycles(p)):
        aligner.sample(ref4_at_div(plant), out["dz"] if out else 0)
        out = plant.step(dt, wake)
    t_enable = plant.t
    if align_divider:
        align(plant, ctl, aligner)
    else:
        aligner.reason = "none"
    t_aligned = plant.t
    ctl = dict(ctl, ota_en=1, cp_en=1)
    t_flag, out = lock(plant, ctl, t_wake + TIMEOUT_S)
    return {"t_relock": t_flag - t_wake, "droop_v": v_before - v_after, "band": start["band"],
            "cold": start, "at_flag": out, "plant": plant, "t_wake": t_wake, "t_enable": t_enable,
            "t_aligned": t_aligned, "align_reason": aligner.reason, "align_steps": aligner.steps}
