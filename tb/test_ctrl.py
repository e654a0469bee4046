"""Cocotb cases of ebsc_ctrl with its loops closed around the loop model (model.plant.Plant).

One coroutine (Loop.run) acts once per ref4 period: it reads the logic's controls, advances the plant by
that period (4 / ref_hz; 16 ns with the reference absent), drives dz from the plant, and sets the period
of clk (div) from the plant's f_div (clk stops when f_div is 0, in standby) and its phase: the next
rising edge of clk comes where the plant's divider has its next edge against the last ref4 edge, so the
logic's sample of ref4 at div's edge (ALIGN) sees the plant's phase. sel31 reaches the plant two ref4
periods after the logic sets it, as the tspcdiv counts a new mode in the div period after the one in
which it takes it (docs/notes/model.md section 12). ref4 comes from the
reference (present, absent, or off by a share). In standby the plant jumps over the whole stay in one
step while div is stopped and ref4 keeps running in tb_top (no Python per edge).

Each case writes one record (name, passed, reason, figures) as a JSON line to $LOGIC_RESULTS; the
runner (tb/run_logic.py) counts them against CASES and tb/listed_misses.txt.

The plant's seed is 1 (fixed); LOGIC_SEED=N changes it while designing (it draws the VCO and divider
phase at each restart). LOGIC_TRACE=1 logs the state changes of each case, LOGIC_TRACE=2 every step.
Relock and lock times are taken in 16 ns steps from the wake (or the reset release) to the lock flag.
"""
import json
import math
import os

import cocotb
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

import logic_params
from model import helper
from model.plant import Plant

# Register map of rtl/ebsc_ctrl.sv
A_CTRL, A_MBAND, A_STATUS, A_BAND, A_COUNT = 0, 1, 2, 3, 4
S_BOOT, S_SEARCH, S_TRACK, S_HOLD, S_CHECK, S_STBY, S_WAKE, S_FAIL = range(8)

F_REF = 250e6
COLD_LOCK_MAX_US = 30.0       # specification: cold start to the lock flag
RELOCK_MAX_US = 4.0           # specification: relock after a standby of up to 1 ms, band held
LOL_STEP_MAX_US = 3.0         # the bench's own bound: lol after the reference steps out of the tuning range
# The divider's delay (the pfd sees it, the sampling detector does not) drifts by this much over -40 to
# 105 C: 50.7 / 65.5 ps at ss (ratio 32 / 31), 62.0 / 57.1 ps at ff (the divider bench at -40 and 105 C,
# docs/notes/logic.md); the bench sweeps the largest.
DIV_DRIFT_S = 65.5e-12

from test_ctrl_cases import CASES  # noqa: F401


class Loop:
    """The plant and the logic, one ref4 period per step."""

    def __init__(self, dut, ratio=32, ref_hz=F_REF, band=16, vctrl=0.2, phase_s=37e-12, seed=None,
                 params=None):
        # the plant's generator (VCO and divider phase at each restart); fixed unless LOGIC_SEED is set
        seed = int(os.environ.get("LOGIC_SEED", "1")) if seed is None else seed
        # cold start: the loop filter empty (vctrl at the bottom of its range), the VCO in band 16
        self.dut = dut
        if params is None:
            params = corner_params(ratio)
        self.p = params
        self.band0 = band
        self.plant = Plant(self.p, band=band, vctrl=vctrl, phase_s=phase_s, seed=seed)
        self.ref_hz = ref_hz
        self.jump_s = 0.0          # pending plant jump while div is stopped (standby)
        self.kick_s = 0.0          # pending phase hit
        self.hist = []             # (t_ns, state, lock, f_vco, vctrl, dz, locked, band, sel31, ota_en, cp_en,
                                   #  pre_en, phase_s) per step
        self.out = None
        self.task = None
        self.dz_script = []        # dz values that replace the plant's, one per ref4 cycle (directed cases)
        self.dz_log = []           # (dz driven, lock) per ref4 cycle while a script runs
        self.sel_hist = [0, 0]     # sel31 read one and two ref4 periods ago (the logic resets it to 0)
        self.halt = False          # stop() asks the loop to end at its next step
        # divider delay (the pfd sees it, the sampling detector does not): its change is applied to the
        # plant's divider phase at each step, at most delay_rate_s a step, towards delay_target_s
        self.delay_s = 0.0
        self.delay_target_s = 0.0
        self.delay_rate_s = 0.0
        self.pump_pulses = 0       # ref4 steps with the pump enabled outside the dead zone (a charge given)
        self.vco_dead = False      # the oscillator does not run: div stays low whatever the enables say
        ACTIVE.append(self)

    def ctl(self):
        d = self.dut
        return {"band": int(d.band.value), "vco_en": int(d.vco_en.value), "bias_en": int(d.bias_en.value),
                "ota_en": int(d.ota_en.value), "cp_en": int(d.cp_en.value), "pre_en": int(d.pre_en.value),
                "sel31": int(d.sel31.value), "ref_hz": self.ref_hz}

    def set_ref(self, ref_hz):
        self.ref_hz = ref_hz
        if ref_hz > 0:
            self.dut.ref_half_fs.value = int(round(0.5 * 4.0 / ref_hz * 1e15))
            self.dut.ref_run.value = 1
        else:
            self.dut.ref_run.value = 0

    def set_div(self, f_div, t_rise_ns=None):
        if f_div > 0:
            self.dut.clk_half_fs.value = int(round(0.5 / f_div * 1e15))
            if t_rise_ns is not None:
                self.dut.clk_t0.value = float(t_rise_ns)
            self.dut.clk_run.value = 1
        else:
            self.dut.clk_run.value = 0

    def next_div_rise(self, sel31_next, t_ref4_ns):
        """(f_div, time in ns) of the plant's next divider rising edge, counted from the tb's last ref4
        rising edge at t_ref4_ns as the plant's divider lies against its own last ref4 edge, with the ratio
        that the next ref4 period counts; None for the time when the plant has no reference edges."""
        pl = self.plant
        f = pl.frequency() if pl.running else 0.0
        ratio = 31 if sel31_next else 32
        f_div = f / (4 * ratio)
        if f_div <= 0 or not pl.ref_hz or not math.isfinite(pl.next_edge):
            return f_div, None
        t_next4 = pl.next_edge + ((-pl.edge_count) % 4) / pl.ref_hz    # the plant's next ref4 edge
        t_last4 = t_next4 - 4.0 / pl.ref_hz
        since = pl.t - t_last4                                          # s since the plant's last ref4 edge
        phase = (since * pl.ref_hz / 4.0 + pl.h) % 1.0                  # div's phase now, cycles
        return f_div, t_ref4_ns + (since + (1.0 - phase) / f_div) * 1e9

    async def run(self):
        d = self.dut
        t_last = now_ns()
        while not self.halt:
            t_ref4 = None
            if self.ref_hz > 0:
                # a ref4 edge, or (the reference just went away) a time-out one period on
                got = await First(RisingEdge(d.ref4), Timer(int(6.0 / self.ref_hz * 1e9), unit="ns"))
                if not isinstance(got, Timer):
                    t_ref4 = now_ns()
            else:
                await Timer(16, unit="ns")
            await Timer(1, unit="ns")      # dz settles after the ref4 edge (pfd delay)
            t = now_ns()
            dt, t_last = (t - t_last) * 1e-9, t
            ctl = self.ctl()
            # the divider counts sel31 two ref4 periods after the logic sets it
            sel_now = ctl["sel31"]
            ctl["sel31"] = self.sel_hist[1]
            self.sel_hist = [sel_now, self.sel_hist[0]]
            if self.kick_s:
                self.plant.kick(self.kick_s)
                self.kick_s = 0.0
            if self.jump_s and not ctl["vco_en"]:
                jump, self.jump_s = self.jump_s, 0.0
                self.set_div(0.0)
                d.dz.value = 0
                await Timer(int(round(jump * 1e9)), unit="ns")
                t = now_ns()
                self.out = self.plant.step(dt + (t - t_last) * 1e-9, ctl)
                t_last = t
                continue
            self.out = o = self.plant.step(dt, ctl)
            if ctl["cp_en"] and ctl["bias_en"] and self.plant.running and self.ref_hz > 0 and not o["dz"]:
                self.pump_pulses += 1
            if self.delay_s != self.delay_target_s and self.plant.running:
                d_s = max(-self.delay_rate_s, min(self.delay_rate_s, self.delay_target_s - self.delay_s))
                self.delay_s += d_s
                pl = self.plant
                pl.h = helper.pfd_phase(pl.h - d_s * pl.frequency() / (4 * pl.ratio))
            if self.dz_script:
                v = self.dz_script.pop(0)
                d.dz.value = v
                self.dz_log.append((v, int(d.lock.value)))
            else:
                d.dz.value = int(o["dz"])
            f_div, t_rise = self.next_div_rise(self.sel_hist[1], t_ref4) if t_ref4 is not None else (o["f_div"], None)
            if self.vco_dead:
                f_div = 0.0
                d.dz.value = 0
            self.set_div(f_div if o["f_div"] > 0 else 0.0, t_rise)
            self.hist.append((now_ns(), int(d.u.state.value), int(d.lock.value), o["f_vco"], o["vctrl"],
                              int(o["dz"]), bool(o["locked"]), ctl["band"], ctl["sel31"], ctl["ota_en"],
                              ctl["cp_en"], ctl["pre_en"], o["phase_s"]))

    async def start(self, reset_ns=100):
        d = self.dut
        d.rst_n.value = 0
        d.wake.value = 0
        d.reg_we.value = 0
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        d.dz.value = 0
        self.set_ref(self.ref_hz)
        self.set_div(0.0 if self.vco_dead else self.p.band_freq_hz[self.band0] / (4 * self.p.ratio))
        self.task = cocotb.start_soon(self.run())
        await Timer(reset_ns, unit="ns")
        d.rst_n.value = 1

    async def write(self, addr, data):
        d = self.dut
        await FallingEdge(d.clk)
        d.reg_addr.value = addr
        d.reg_wdata.value = data
        d.reg_we.value = 1
        await FallingEdge(d.clk)
        d.reg_we.value = 0

    async def read(self, addr):
        d = self.dut
        d.reg_addr.value = addr
        await Timer(1, unit="ns")
        return int(d.reg_rdata.value)

    async def wait_for(self, cond, max_us, step_ns=100, since=None):
        """Wait until cond() holds; return the time (us) from `since` (ns; default: now), or None at
        max_us."""
        t0 = now_ns()
        since = t0 if since is None else since
        while now_ns() - t0 < max_us * 1e3:
            if cond():
                return (now_ns() - since) * 1e-3
            await Timer(step_ns, unit="ns")
        return None

    def states_since(self, t_ns):
        return {h[1] for h in self.hist if h[0] >= t_ns}

    def helper_delta_s(self):
        """div against ref4 as the pfd sees it now, seconds (positive: div late)."""
        pl = self.plant
        return helper.helper_error(pl.h, pl.frequency() / (4 * pl.ratio))

    async def stop(self):
        """Ends the loop at its next step (it waits at most one ref4 period or its time-out) and waits
        for it: cancelling it inside First() leaves cocotb with a task that goes on running."""
        if self.task is not None:
            self.halt = True
            task, self.task = self.task, None
            await task
        if os.environ.get("LOGIC_TRACE"):
            last = None
            for h in self.hist:
                if h[1] != last:
                    cocotb.log.info("trace t=%.3f us state=%d lock=%d f=%.6f GHz vctrl=%.3f band=%d sel31=%d",
                                    h[0] * 1e-3, h[1], h[2], h[3] * 1e-9, h[4], h[7], h[8])
                    last = h[1]
            if os.environ.get("LOGIC_TRACE") == "2":
                for h in self.hist:
                    cocotb.log.info("step %s", h)


def corner_params(ratio):
    """A fresh copy of the measured record of $LOGIC_CORNER (slow, tt or fast) at this ratio, from the case
    file tests/cases/logic_params.txt; the runner always sets the corner, so an unset one is an error."""
    corner = os.environ.get("LOGIC_CORNER")
    if not corner:
        raise RuntimeError("LOGIC_CORNER is not set (slow, tt or fast)")
    return logic_params.load(corner)[ratio]


def now_ns():
    return get_sim_time("ns")


def record(name, passed, reason, **fig):
    path = os.environ.get("LOGIC_RESULTS")
    line = json.dumps({"case": name, "passed": bool(passed), "reason": reason, "figures": fig})
    if path:
        with open(path, "a") as f:
            f.write(line + "\n")
    cocotb.log.info(line)


class Check:
    """Collects failed conditions of one case."""

    def __init__(self):
        self.bad = []

    def __call__(self, cond, what):
        if not cond:
            self.bad.append(what)
        return cond

    def reason(self):
        return "; ".join(self.bad) if self.bad else "ok"


def band_for(p, f_target):
    """Band code whose frequency at v_ref_band is nearest f_target."""
    return min(range(32), key=lambda k: abs(p.band_freq_hz[k] - f_target))


ACTIVE = []


async def case(dut, name, body):
    """Runs body(check) and records the case whatever happens."""
    chk = Check()
    fig = {}
    try:
        fig = await body(chk) or {}
    except Exception as e:                  # a crash inside a case is that case's failure
        chk.bad.append(f"exception {type(e).__name__}: {e}")
    finally:
        while ACTIVE:
            await ACTIVE.pop().stop()
    record(name, not chk.bad, chk.reason(), **fig)
    assert not chk.bad, chk.reason()


async def locked_loop(dut, chk, ratio=32, **kw):
    """Cold start to lock (helper for the cases that begin locked)."""
    lp = Loop(dut, ratio=ratio, **kw)
    await lp.start()
    if ratio == 31:
        await Timer(200, unit="ns")
        await lp.write(A_CTRL, 0x02)
    t = await lp.wait_for(lambda: int(dut.lock.value) == 1, 60)
    chk(t is not None, "no lock after cold start")
    await Timer(2, unit="us")
    return lp, t


def f_err_ppm(lp, ratio):
    return abs(lp.out["f_vco"] / (ratio * lp.ref_hz) - 1) * 1e6


async def cold_start(dut, chk, ratio):
    lp = Loop(dut, ratio=ratio)
    await lp.start()
    t0 = now_ns()
    if ratio == 31:
        await Timer(200, unit="ns")         # out of reset (its synchroniser), then the ratio
        await lp.write(A_CTRL, 0x02)
        chk(await lp.read(A_CTRL) == 0x02, "sel31 write not taken")
    t = await lp.wait_for(lambda: int(dut.lock.value) == 1, 60, step_ns=16, since=t0)
    chk(t is not None, "lock never set")
    chk(t is None or t <= COLD_LOCK_MAX_US, f"lock after {t} us > {COLD_LOCK_MAX_US} us")
    await Timer(3, unit="us")
    chk(int(dut.lock.value) == 1, "lock not held")
    chk(int(dut.cal_fail.value) == 0, "cal_fail set")
    chk(int(dut.ota_en.value) == 1 and int(dut.cp_en.value) == 0 and int(dut.pre_en.value) == 0,
        "enables in lock wrong (want the OTA on, the pump and the preset off)")
    ppm = f_err_ppm(lp, ratio)
    chk(ppm < 10, f"frequency error {ppm:.1f} ppm")
    chk(lp.out["locked"], "plant not locked")
    chk(S_SEARCH in lp.states_since(t0), "no band search")
    fig = {"lock_us": t, "band": int(dut.band.value), "freq_error_ppm": ppm,
           "count": await lp.read(A_COUNT)}
    await lp.stop()
    return fig


@cocotb.test()
async def cold_start_32(dut):
    await case(dut, "cold_start_32", lambda chk: cold_start(dut, chk, 32))


@cocotb.test()
async def cold_start_31(dut):
    await case(dut, "cold_start_31", lambda chk: cold_start(dut, chk, 31))


@cocotb.test()
async def ref_absent(dut):
    async def body(chk):
        lp = Loop(dut, ref_hz=0.0)
        await lp.start()
        t = await lp.wait_for(lambda: int(dut.cal_fail.value) == 1, 40)
        chk(t is not None, "cal_fail never set")
        await Timer(2, unit="us")
        chk(int(dut.lor.value) == 1, "lor not set")
        chk(int(dut.lock.value) == 0, "lock set")
        chk(int(dut.ota_en.value) == 0 and int(dut.cp_en.value) == 0, "OTA or pump on")
        await lp.stop()
        return {"cal_fail_us": t}
    await case(dut, "ref_absent", body)


def tuning_range(p):
    """(lowest, highest) frequency the bands reach: code 31 at the bottom and code 0 at the top of the
    control range."""
    return p.band_frequency(31, p.vctrl_min), p.band_frequency(0, p.vctrl_max)


async def ref_outside(dut, chk, share_of_edge, end_code, max_us):
    """The reference at share_of_edge times the edge of the tuning range (top for end code 0, bottom for
    31), over the ratio: cal_fail within max_us, parked in FAIL on the end code."""
    lp = Loop(dut)
    lo, hi = tuning_range(lp.p)
    lp.set_ref((hi if end_code == 0 else lo) * share_of_edge / lp.p.ratio)
    await lp.start()
    t = await lp.wait_for(lambda: int(dut.cal_fail.value) == 1, max_us)
    chk(t is not None, f"cal_fail not set within {max_us} us")
    await Timer(2, unit="us")
    chk(int(dut.lock.value) == 0, "lock set")
    chk(int(dut.band.value) == end_code, f"band {int(dut.band.value)}, not the end code {end_code}")
    chk(int(dut.u.state.value) == S_FAIL, "not parked in FAIL")
    chk(int(dut.ota_en.value) == 0 and int(dut.cp_en.value) == 0, "OTA or pump on")
    searches = sum(1 for a, b in zip(lp.hist, lp.hist[1:]) if b[1] == S_SEARCH and a[1] != S_SEARCH)
    fig = {"cal_fail_us": t, "count": await lp.read(A_COUNT), "searches": searches,
           "vctrl": lp.out["vctrl"]}
    await lp.stop()
    return fig


@cocotb.test()
async def ref_above_range_near(dut):
    await case(dut, "ref_above_range_near", lambda chk: ref_outside(dut, chk, 1.005, 0, 120))


@cocotb.test()
async def ref_below_range_near(dut):
    await case(dut, "ref_below_range_near", lambda chk: ref_outside(dut, chk, 0.995, 31, 120))


@cocotb.test()
async def handover_fails_twice(dut):
    async def body(chk):
        # a reference in range, but dz held low (directed) so that no handover locks: search, TRACK,
        # time-out, search, TRACK, time-out, then FAIL with cal_fail (not a third search)
        lp = Loop(dut)
        lp.dz_script = [0] * 9000            # 144 us of ref4 cycles
        await lp.start()
        t = await lp.wait_for(lambda: int(dut.cal_fail.value) == 1, 130)
        chk(t is not None, "cal_fail not set after two failed handovers")
        searches = sum(1 for a, b in zip(lp.hist, lp.hist[1:]) if b[1] == S_SEARCH and a[1] != S_SEARCH)
        tracks = sum(1 for a, b in zip(lp.hist, lp.hist[1:]) if b[1] == S_TRACK and a[1] != S_TRACK)
        chk(searches == 2 and tracks == 2, f"{searches} searches and {tracks} handovers, want 2 and 2")
        chk(int(dut.u.state.value) == S_FAIL, "not parked in FAIL")
        chk(int(dut.ota_en.value) == 0 and int(dut.cp_en.value) == 0, "OTA or pump on")
        await lp.stop()
        return {"cal_fail_us": t, "searches": searches, "handovers": tracks}
    await case(dut, "handover_fails_twice", body)


@cocotb.test()
async def ref_above_range_far(dut):
    await case(dut, "ref_above_range_far", lambda chk: ref_outside(dut, chk, 1.10, 0, 120))


@cocotb.test()
async def ref_below_range_far(dut):
    await case(dut, "ref_below_range_far", lambda chk: ref_outside(dut, chk, 0.90, 31, 120))


async def lose_reference(dut, chk, lp, absent_us):
    f0 = lp.out["f_vco"]
    lp.set_ref(0.0)
    t_lor = await lp.wait_for(lambda: int(dut.lor.value) == 1, 5, step_ns=16)
    chk(t_lor is not None, "lor never set")
    chk(t_lor is None or t_lor < 2.0, f"lor after {t_lor} us")
    await Timer(absent_us, unit="us")
    chk(int(dut.lor.value) == 1, "lor not held")
    chk(int(dut.ota_en.value) == 0, "OTA not tristated")
    chk(int(dut.cp_en.value) == 0, "pump not off")
    chk(int(dut.lock.value) == 0, "lock still set")
    drift = abs(lp.out["f_vco"] - f0)
    chk(drift < 5e6, f"frequency moved {drift / 1e6:.2f} MHz in holdover")
    return t_lor, drift


@cocotb.test()
async def lor_while_locked(dut):
    async def body(chk):
        lp, _ = await locked_loop(dut, chk)
        t_lor, drift = await lose_reference(dut, chk, lp, 20)
        await lp.stop()
        return {"lor_us": t_lor, "holdover_drift_mhz": drift / 1e6}
    await case(dut, "lor_while_locked", body)


@cocotb.test()
async def ref_return_relock(dut):
    async def body(chk):
        lp, _ = await locked_loop(dut, chk)
        band0 = int(dut.band.value)
        await lose_reference(dut, chk, lp, 10)
        t0 = now_ns()
        lp.set_ref(F_REF)
        t = await lp.wait_for(lambda: int(dut.lock.value) == 1, 30, step_ns=16)
        chk(t is not None, "no relock after the reference returned")
        chk(int(dut.lor.value) == 0, "lor still set")
        chk(S_SEARCH not in lp.states_since(t0), "band search after a short holdover")
        chk(int(dut.band.value) == band0, "band changed")
        await Timer(2, unit="us")
        ppm = f_err_ppm(lp, 32)
        chk(ppm < 10, f"frequency error {ppm:.1f} ppm")
        await lp.stop()
        return {"relock_us": t}
    await case(dut, "ref_return_relock", body)


@cocotb.test()
async def standby_1ms_wake(dut):
    await case(dut, "standby_1ms_wake", lambda chk: standby_wake(dut, chk, 32))


@cocotb.test()
async def standby_1ms_wake_31(dut):
    await case(dut, "standby_1ms_wake_31", lambda chk: standby_wake(dut, chk, 31))


async def standby_wake(dut, chk, ratio):
    """Locked at the ratio, CTRL standby (sel31 kept) for 1 ms, a 20 ns wake: relock within RELOCK_MAX_US on the
    held band, no band search."""
    lp, _ = await locked_loop(dut, chk, ratio=ratio)
    band0 = int(dut.band.value)
    v0 = lp.out["vctrl"]
    await lp.write(A_CTRL, 0x01 | (0x02 if ratio == 31 else 0))
    await Timer(100, unit="ns")
    chk(int(dut.vco_en.value) == 0 and int(dut.bias_en.value) == 0, "vco_en/bias_en not low")
    chk(int(dut.ota_en.value) == 0 and int(dut.cp_en.value) == 0 and int(dut.pre_en.value) == 0,
        "enables not low in standby")
    chk(int(dut.out_en.value) == 0, "out_en in standby")
    lp.jump_s = 1e-3
    await Timer(1, unit="ms")
    await Timer(200, unit="ns")
    chk(int(dut.clk_run.value) == 0, "div still running in standby")
    chk(int(dut.band.value) == band0, "band not held in standby")
    droop = v0 - lp.out["vctrl"]
    t0 = now_ns()
    dut.wake.value = 1
    await Timer(1, unit="ns")
    chk(int(dut.vco_en.value) == 1 and int(dut.bias_en.value) == 1,
        "wake did not raise vco_en/bias_en without the clock")
    await Timer(20, unit="ns")
    dut.wake.value = 0
    t = await lp.wait_for(lambda: int(dut.lock.value) == 1, 20, step_ns=16, since=t0)
    chk(t is not None, "no relock after wake")
    chk(t is None or t <= RELOCK_MAX_US, f"relock after {t} us > {RELOCK_MAX_US} us")
    chk(S_SEARCH not in lp.states_since(t0), "band search after wake")
    chk(int(dut.band.value) == band0, "band changed")
    await Timer(2, unit="us")
    ppm = f_err_ppm(lp, ratio)
    chk(ppm < 10, f"frequency error {ppm:.1f} ppm")
    await lp.stop()
    return {"relock_us": t, "standby_droop_mv": droop * 1e3}


@cocotb.test()
async def standby_wake_phases(dut):
    await case(dut, "standby_wake_phases", lambda chk: wake_phases(dut, chk, 32))


@cocotb.test()
async def standby_wake_phases_31(dut):
    await case(dut, "standby_wake_phases_31", lambda chk: wake_phases(dut, chk, 31))


async def wake_phases(dut, chk, ratio):
    """Eight standby (1 ms) and wake cycles in a row: each restart draws a new VCO and divider phase from the
    plant's seeded generator; the worst relock counts."""
    lp, _ = await locked_loop(dut, chk, ratio=ratio)
    band0 = int(dut.band.value)
    times = []
    for n in range(8):
        await lp.write(A_CTRL, 0x01 | (0x02 if ratio == 31 else 0))
        await Timer(100, unit="ns")
        lp.jump_s = 1e-3
        await Timer(1, unit="ms")
        await Timer(200, unit="ns")
        t0 = now_ns()
        dut.wake.value = 1
        await Timer(20, unit="ns")
        dut.wake.value = 0
        t = await lp.wait_for(lambda: int(dut.lock.value) == 1, 20, step_ns=16, since=t0)
        chk(t is not None, f"no relock after wake {n + 1}")
        chk(S_SEARCH not in lp.states_since(t0), f"band search after wake {n + 1}")
        times.append(t if t is not None else float("inf"))
        if t is None:                        # the search runs: wait for its lock before the next standby
            await lp.wait_for(lambda: int(dut.lock.value) == 1, 60, step_ns=16)
        await Timer(2, unit="us")
    worst = max(times)
    chk(worst <= RELOCK_MAX_US, f"worst relock {worst} us > {RELOCK_MAX_US} us (all: {times})")
    await lp.stop()
    return {"relock_us": times, "worst_relock_us": worst, "band": int(dut.band.value), "band_first": band0}


@cocotb.test()
async def neighbour_harmonic(dut):
    async def body(chk):
        # The plant starts sampled-locked on 31 x 250 MHz while the logic wants 32 x 250 MHz.
        p = corner_params(32)
        f_h = 31 * F_REF
        b = band_for(p, f_h)
        k = p.kvco_hz_per_v
        k = k[b] if isinstance(k, (list, tuple)) else k
        v = p.v_ref_band + (f_h - p.band_freq_hz[b]) / k
        lp = Loop(dut, band=b, vctrl=v, params=p)
        await lp.start()
        t = await lp.wait_for(lambda: int(dut.lock.value) == 1, 60, step_ns=16)
        chk(t is not None, "lock never set")
        await Timer(3, unit="us")
        ppm = f_err_ppm(lp, 32)
        chk(ppm < 10, f"frequency {lp.out['f_vco'] / 1e9:.4f} GHz, not 8.0 GHz ({ppm:.0f} ppm)")
        chk(int(dut.lock.value) == 1, "lock not held")
        await lp.stop()
        return {"lock_us": t, "start_band": b}
    await case(dut, "neighbour_harmonic", body)


@cocotb.test()
async def reset_during_search(dut):
    async def body(chk):
        lp = Loop(dut)
        await lp.start()
        await Timer(5, unit="us")
        chk(int(dut.u.state.value) == S_SEARCH, "not in band search at 5 us")
        dut.rst_n.value = 0
        await Timer(1, unit="ns")
        chk(int(dut.band.value) == 16, "band not reset asynchronously")
        chk(int(dut.pre_en.value) == 0 and int(dut.ota_en.value) == 0 and int(dut.cp_en.value) == 0,
            "enables not reset")
        chk(int(dut.vco_en.value) == 1 and int(dut.bias_en.value) == 1, "vco_en/bias_en low in reset")
        await Timer(200, unit="ns")
        dut.rst_n.value = 1
        t = await lp.wait_for(lambda: int(dut.lock.value) == 1, 60, step_ns=16)
        chk(t is not None, "no lock after the reset")
        await Timer(2, unit="us")
        ppm = f_err_ppm(lp, 32)
        chk(ppm < 10, f"frequency error {ppm:.1f} ppm")
        await lp.stop()
        return {"lock_us": t}
    await case(dut, "reset_during_search", body)


@cocotb.test()
async def registers(dut):
    async def body(chk):
        lp, _ = await locked_loop(dut, chk)
        r = await lp.read(A_STATUS)
        chk(r & 0x0f == 0x01 and (r >> 4) & 7 == S_TRACK, f"STATUS {r:#04x} when locked")
        chk(await lp.read(A_BAND) == int(dut.band.value), "BAND readback")
        c = await lp.read(A_COUNT)
        chk(abs(c - 128) <= 2, f"COUNT {c}")
        for a in (5, 6, 7):
            chk(await lp.read(a) == 0, f"address {a} not 0")
        # out_en alone leaves the loop alone
        await lp.write(A_CTRL, 0x04)
        await Timer(200, unit="ns")
        chk(int(dut.out_en.value) == 1, "out_en not set")
        chk(await lp.read(A_CTRL) == 0x04, "CTRL readback")
        chk(int(dut.lock.value) == 1, "out_en write disturbed lock")
        # manual band: written band applied, no search, handover
        mb = (int(dut.band.value) + 1) % 32
        await lp.write(A_MBAND, mb)
        chk(await lp.read(A_MBAND) == mb, "MBAND readback")
        t0 = now_ns()
        await lp.write(A_CTRL, 0x14)
        await Timer(200, unit="ns")
        chk(int(dut.band.value) == mb, "manual band not applied")
        chk(int(dut.u.state.value) == S_TRACK, "manual band not handed over")
        t = await lp.wait_for(lambda: int(dut.lock.value) == 1, 20, step_ns=16)
        chk(t is not None, "no lock on the manual band")
        chk(S_SEARCH not in lp.states_since(t0), "search in manual mode")
        # back to automatic with a forced search
        t0 = now_ns()
        await lp.write(A_CTRL, 0x0c)
        await Timer(200, unit="ns")
        chk(await lp.read(A_CTRL) & 0x18 == 0, "force bit or manual bit reads back set")
        t = await lp.wait_for(lambda: int(dut.lock.value) == 1, 40, step_ns=16)
        chk(t is not None, "no lock after a forced search")
        chk(S_SEARCH in lp.states_since(t0), "forced search did not run")
        chk(int(dut.out_en.value) == 1, "out_en lost")
        await lp.stop()
        return {"count": c}
    await case(dut, "registers", body)


@cocotb.test()
async def lol_phase_hit(dut):
    async def body(chk):
        lp, _ = await locked_loop(dut, chk)
        chk(int(dut.lol.value) == 0, "lol set before the hit")
        lp.kick_s = 1.0e-9                   # outside the helper's dead zone
        t = await lp.wait_for(lambda: int(dut.lol.value) == 1, 2, step_ns=16)
        chk(t is not None, "lol not set by the phase hit")
        t2 = await lp.wait_for(lambda: int(dut.lock.value) == 1, 20, step_ns=16)
        chk(t2 is not None, "no relock after the phase hit")
        await Timer(1, unit="us")
        chk(int(dut.lol.value) == 1, "lol not sticky")
        chk((await lp.read(A_STATUS)) & 0x02 == 0x02, "lol not in STATUS")
        await lp.write(A_STATUS, 0x02)
        await Timer(100, unit="ns")
        chk(int(dut.lol.value) == 0, "lol not cleared by the register")
        chk(int(dut.lock.value) == 1, "lock lost by the clear")
        await lp.stop()
        return {"lol_us": t, "relock_us": t2}
    await case(dut, "lol_phase_hit", body)


async def dead_zone_drift(dut, chk, side):
    """Locked, the lock point is moved (slowly) to 5 ps inside one edge of the dead zone, where the handover
    may leave it, then the divider's delay sweeps DIV_DRIFT_S outward and back (the temperature range):
    lock must hold, lol stay low and the pump give no charge, though dz goes low."""
    lp, _ = await locked_loop(dut, chk)
    half = lp.p.dz_half_s
    lp.delay_rate_s = 0.5e-12
    lp.delay_target_s = lp.delay_s + side * (half - 5e-12) - lp.helper_delta_s()
    ok = await lp.wait_for(lambda: lp.delay_s == lp.delay_target_s, 40, step_ns=16)
    chk(ok is not None, "the lock point did not reach the edge")
    t0 = now_ns()
    pulses0 = lp.pump_pulses
    lp.delay_rate_s = 0.1e-12            # 65.5 ps in 655 ref4 cycles (10.5 us)
    start = lp.delay_s
    outside = 0.0
    for target in (start + side * DIV_DRIFT_S, start):
        lp.delay_target_s = target
        ok = await lp.wait_for(lambda: lp.delay_s == lp.delay_target_s, 40, step_ns=16)
        chk(ok is not None, "the drift did not finish")
        outside = max(outside, side * lp.helper_delta_s() - half) if target != start else outside
    await Timer(2, unit="us")
    hist = [h for h in lp.hist if h[0] >= t0]
    dz_low = sum(1 for h in hist if not h[5])
    chk(dz_low > 0, "dz never went low: the drift did not leave the dead zone")
    chk(all(h[2] == 1 for h in hist), "lock dropped during the drift")
    chk(int(dut.lol.value) == 0, "lol set by the drift")
    chk(lp.pump_pulses == pulses0, f"{lp.pump_pulses - pulses0} pump pulses during the drift")
    chk(int(dut.cp_en.value) == 0, "pump enabled while locked")
    await lp.stop()
    return {"dz_low_ref4_cycles": dz_low, "outside_edge_ps": outside * 1e12,
            "pump_pulses": lp.pump_pulses - pulses0}


@cocotb.test()
async def dz_drift_late(dut):
    await case(dut, "dz_drift_late", lambda chk: dead_zone_drift(dut, chk, +1))


@cocotb.test()
async def dz_drift_early(dut):
    await case(dut, "dz_drift_early", lambda chk: dead_zone_drift(dut, chk, -1))


@cocotb.test()
async def ref_step_out_of_range(dut):
    async def body(chk):
        # locked, then the reference moves 2 % above the top of the whole tuning range (band 0 at the top of
        # the control range): lol within LOL_STEP_MAX_US, lock cleared
        lp, _ = await locked_loop(dut, chk)
        p = lp.p
        top = p.band_frequency(0, p.vctrl_max)
        t0 = now_ns()
        lp.set_ref(top * 1.02 / p.ratio)
        t = await lp.wait_for(lambda: int(dut.lol.value) == 1, 10, step_ns=16, since=t0)
        chk(t is not None, "lol never set")
        chk(t is None or t <= LOL_STEP_MAX_US, f"lol after {t} us > {LOL_STEP_MAX_US} us")
        await Timer(1, unit="us")
        chk(int(dut.lock.value) == 0, "lock still set")
        await lp.stop()
        return {"lol_us": t}
    await case(dut, "ref_step_out_of_range", body)


@cocotb.test()
async def lock_needs_32(dut):
    async def body(chk):
        # directed dz (the plant still runs the clock): in TRACK on a manual band, runs of 31 dz cycles
        # broken by one miss must never set lock; a run of exactly 32 followed at once by a miss must set
        # it, within the synchronisers' latency (a counter of 33 or more would not), and lock then holds
        # through the dz-low cycles that follow (dz no longer counts once lock is set)
        # the band and vctrl where the VCO runs at 8.0 GHz, so that the sampling loop holds the frequency
        # (the slip monitor reads a frequency error after lock as a loss of lock)
        p = corner_params(32)
        b = band_for(p, p.f_target)
        v = p.v_ref_band + (p.f_target - p.band_freq_hz[b]) / p.kvco(b)
        lp = Loop(dut, band=b, vctrl=v, params=p)
        await lp.start()
        await Timer(300, unit="ns")
        lp.dz_script = [0] * 200             # dz held low while the sampling loop settles
        await lp.write(A_MBAND, b)
        await lp.write(A_CTRL, 0x10)
        await Timer(2, unit="us")
        chk(int(dut.u.state.value) == S_TRACK, "manual band not in TRACK")
        lp.dz_log = []
        lp.dz_script = [0] * 8 + ([1] * 31 + [0]) * 3 + [1] * 32 + [0] * 48
        await Timer(int((len(lp.dz_script) + 4) * 16), unit="ns")
        log = lp.dz_log
        first = next((k for k, (_, lk) in enumerate(log) if lk), None)
        start32 = 8 + 32 * 3                 # index of the first cycle of the 32-cycle run
        chk(first is not None, "lock never set by 32 consecutive dz")
        if first is not None:
            # lock is read at the same 1 ns after the ref4 edge as dz is driven: the flag follows the
            # 32nd dz (index start32 + 31) after dz's two ref4 stages and the counting edge, then three
            # clk stages (lk_s1, lk_s, lock_q) at an arbitrary clk phase: 1 to 7 ref4 cycles
            delay = first - (start32 + 31)
            chk(delay >= 1, f"lock set {-delay + 1} ref4 cycles before the 32nd dz")
            chk(delay <= 7, f"lock set {delay} ref4 cycles after the 32nd dz")
            chk(all(lk for _, lk in log[first:]), "lock dropped in the dz-low cycles after it was set")
        chk(int(dut.lol.value) == 0, "lol set by the dz-low cycles after lock")
        await lp.stop()
        return {"lock_after_32nd_dz_ref4_cycles": None if first is None else first - (start32 + 31)}
    await case(dut, "lock_needs_32", body)


@cocotb.test()
async def standby_ratio_change(dut):
    async def body(chk):
        # locked at ratio 32, then one write of CTRL = 0x03: standby with sel31 set. After the wake the
        # held band (calibrated for 8.0 GHz) must not be relocked on: a band search, then lock at 7.75 GHz
        lp, _ = await locked_loop(dut, chk)
        band32 = int(dut.band.value)
        await lp.write(A_CTRL, 0x03)
        await Timer(100, unit="ns")
        chk(int(dut.vco_en.value) == 0, "no standby")
        chk(await lp.read(A_CTRL) & 0x03 == 0x03, "sel31 not taken with the standby request")
        lp.jump_s = 100e-6
        await Timer(100, unit="us")
        t0 = now_ns()
        dut.wake.value = 1
        await Timer(20, unit="ns")
        dut.wake.value = 0
        t = await lp.wait_for(lambda: int(dut.lock.value) == 1, 60, step_ns=16, since=t0)
        chk(t is not None, "no lock after the wake")
        chk(S_SEARCH in lp.states_since(t0), "no band search after a standby write that changed the ratio")
        after = [h[1] for h in lp.hist if h[0] >= t0 and h[1] not in (S_STBY, S_WAKE)]
        chk(bool(after) and after[0] == S_SEARCH,
            f"state {after[0] if after else None} after the wake, not the band search (handover on the held band)")
        chk(t is None or t <= COLD_LOCK_MAX_US, f"lock {t} us after the wake > {COLD_LOCK_MAX_US} us")
        await Timer(2, unit="us")
        ppm = f_err_ppm(lp, 31)
        chk(ppm < 10, f"frequency {lp.out['f_vco'] / 1e9:.4f} GHz, {ppm:.0f} ppm off 7.75 GHz")
        chk(int(dut.sel31.value) == 1, "sel31 not applied")
        await lp.stop()
        return {"lock_us": t, "band_32": band32, "band_31": int(dut.band.value), "freq_error_ppm": ppm}
    await case(dut, "standby_ratio_change", body)


@cocotb.test()
async def div_missing(dut):
    async def body(chk):
        # the oscillator does not start after the reset: the div-clocked logic has no clock, and the cal_fail
        # pin (the ref4 domain's div watchdog) must tell the host, with no clock, within 3 us; once the
        # oscillator runs the flag clears and the cold start locks
        lp = Loop(dut)
        lp.vco_dead = True
        await lp.start()
        t0 = now_ns()
        chk(int(dut.cal_fail.value) == 0, "cal_fail set in reset")
        t = await lp.wait_for(lambda: int(dut.cal_fail.value) == 1, 6, step_ns=16, since=t0)
        chk(t is not None, "cal_fail not set with div missing")
        chk(t is None or t <= 3.0, f"cal_fail {t} us after the reset's release > 3 us")
        await Timer(5, unit="us")
        chk(int(dut.cal_fail.value) == 1, "cal_fail not held while div is missing")
        t1 = now_ns()
        lp.vco_dead = False
        t_clr = await lp.wait_for(lambda: int(dut.cal_fail.value) == 0, 5, step_ns=16, since=t1)
        chk(t_clr is not None, "cal_fail not cleared once div runs")
        t_lk = await lp.wait_for(lambda: int(dut.lock.value) == 1, 60, step_ns=16, since=t1)
        chk(t_lk is not None, "no lock once the oscillator runs")
        chk(t_lk is None or t_lk <= COLD_LOCK_MAX_US, f"lock {t_lk} us after the oscillator started")
        await lp.stop()
        return {"cal_fail_us": t, "clear_us": t_clr, "lock_us": t_lk}
    await case(dut, "div_missing", body)


@cocotb.test()
async def standby_during_search(dut):
    async def body(chk):
        # standby requested before the band is calibrated: after wake the search runs again
        lp = Loop(dut)
        await lp.start()
        await Timer(6, unit="us")
        await lp.write(A_CTRL, 0x01)
        await Timer(200, unit="ns")
        chk(int(dut.vco_en.value) == 0, "no standby")
        lp.jump_s = 100e-6
        await Timer(100, unit="us")
        t0 = now_ns()
        dut.wake.value = 1
        await Timer(20, unit="ns")
        dut.wake.value = 0
        t = await lp.wait_for(lambda: int(dut.lock.value) == 1, 60, step_ns=16)
        chk(t is not None, "no lock after wake")
        chk(S_SEARCH in lp.states_since(t0), "no band search for an uncalibrated band")
        await Timer(2, unit="us")
        ppm = f_err_ppm(lp, 32)
        chk(ppm < 10, f"frequency error {ppm:.1f} ppm")
        await lp.stop()
        return {"lock_us": t}
    await case(dut, "standby_during_search", body)
