"""Cold start and relock of rtl/ebsc_ctrl.sv closed around the loop model (model/plant.py), one seed after
another, on one parameter record: the model bench's cold_start and relock figures (tb/run_sequence.py runs it).

Inputs (environment): SEQ_PARAMS, a parameter record (model.params.Params.to_json); SEQ_SEEDS, the number of
seeds (1..N); SEQ_RESULTS, the file that gets one JSON line a seed:
    {"seed", "cold_s", "band", "relock_s", "droop_v"}    (a time is null where no lock flag came)
Each seed is a fresh plant (tb/test_ctrl.py's Loop, its generator seeded): it starts off, so that the enable
draws the VCO's and the divider's phase from the seed, the band code at 0 and vctrl at the bottom of its range.
Cold start: the reset's release to the lock flag (ratio 31: CTRL = 0x02 written 200 ns after the release).
Relock: 3 us after the lock, CTRL standby for STANDBY_S (the plant jumps over it, vctrl drooping by the
record's leakage), a 20 ns wake, then the wake to the lock flag. At the enable and at the wake the oscillator
gives no div edge for WAKE_TRAN_US: the transistors' wake to the first good div edge on benches/standby.py
(the whole analog top; `signoff sim signoff/ebsampleclock.toml standby --corner C`, schematic, 2026-12-20),
the worst of tt (0.184), slow (0.234) and fast (0.157 us); stated here, not read: benches share no results.
"""
import json
import os

import cocotb
from cocotb.triggers import Timer

import test_ctrl as tc
from model.params import Params

WAKE_TRAN_US = 0.234      # slow (tt 0.184, fast 0.157)
STANDBY_S = 1e-3          # the specification: relock from a standby of up to 1 ms
SETTLE_US = 3.0           # locked this long before the standby
TIMEOUT_US = 100.0        # no lock flag by then: that seed has none
WAKE_SYNC_CLK = 2         # the logic's wake: en_q through en_s1, en_s2, then STBY -> WAKE
WAKE_COUNT_CLK = 8        # then WAKE's 8 clk cycles before ALIGN


async def osc_start(lp):
    """The oscillator starting: no div edge for WAKE_TRAN_US."""
    lp.vco_dead = True
    await Timer(int(round(WAKE_TRAN_US * 1e3)), unit="ns")
    lp.vco_dead = False


async def one_seed(dut, p0, seed):
    p = Params(**{k: getattr(p0, k) for k in p0.__dataclass_fields__})
    lp = tc.Loop(dut, ratio=p.ratio, band=0, vctrl=p.vctrl_min, seed=seed, params=p)
    lp.plant.step(1e-9, {"band": 0, "vco_en": 0, "bias_en": 0, "ota_en": 0, "cp_en": 0, "pre_en": 0,
                         "ref_hz": p.f_ref})     # off before the enable: the enable draws the phases
    lp.vco_dead = True
    await lp.start()
    t0 = tc.now_ns()
    await osc_start(lp)
    if p.ratio == 31:
        await Timer(200, unit="ns")
        await lp.write(tc.A_CTRL, 0x02)
    cold = await lp.wait_for(lambda: int(dut.lock.value) == 1, TIMEOUT_US, step_ns=16, since=t0)
    rec = {"seed": seed, "cold_s": None if cold is None else cold * 1e-6, "band": int(dut.band.value),
           "relock_s": None, "droop_v": None}
    if cold is not None:
        await Timer(int(SETTLE_US * 1e3), unit="ns")
        v0 = lp.out["vctrl"]
        await lp.write(tc.A_CTRL, 0x01 | (0x02 if p.ratio == 31 else 0))
        await Timer(100, unit="ns")
        lp.jump_s = STANDBY_S
        await Timer(int(STANDBY_S * 1e9), unit="ns")
        await Timer(200, unit="ns")
        v1 = lp.out["vctrl"]
        t_wake = tc.now_ns()
        dut.wake.value = 1
        lp.vco_dead = True
        await Timer(20, unit="ns")
        dut.wake.value = 0
        await Timer(int(round(WAKE_TRAN_US * 1e3)) - 20, unit="ns")
        lp.vco_dead = False
        relock = await lp.wait_for(lambda: int(dut.lock.value) == 1, TIMEOUT_US, step_ns=16, since=t_wake)
        rec.update(relock_s=None if relock is None else relock * 1e-6, droop_v=v0 - v1)
    await lp.stop()
    return rec


@cocotb.test()
async def sequence_seeds(dut):
    p0 = Params.from_json(os.environ["SEQ_PARAMS"])
    seeds = int(os.environ["SEQ_SEEDS"])
    with open(os.environ["SEQ_RESULTS"], "a") as f:
        for seed in range(1, seeds + 1):
            rec = await one_seed(dut, p0, seed)
            f.write(json.dumps(rec) + "\n")
            f.flush()
