#!/usr/bin/env python3
"""The model bench's cold start and relock from the logic itself: tb/test_sequence.py (cocotb on Icarus,
rtl/ebsc_ctrl.sv around the loop model) on one parameter record, SEEDS seeds.

run(params, seeds, folder) returns one dict a seed ({"seed", "cold_s", "band", "relock_s", "droop_v"}; a time
is None where that seed raised no lock flag) and raises SequenceError where the run cannot be read: a missing
tool, a failed compile, a crash, cocotb failing the run, or a seed with no record. Run time: about 3 s a seed on
one core. As a command (while designing): run_sequence.py PARAMS.json [--seeds N] [--out FOLDER].
"""
import argparse
import json
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "tb") not in sys.path:
    sys.path.insert(0, str(ROOT / "tb"))
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

WAKE_TRAN_US = 0.234          # as tb/test_sequence.py states it (the oscillator's start, no div edge)
TIMEOUT_US = 100.0            # as tb/test_sequence.py states it: no lock flag by then, that seed has none
WAKE_LOGIC_CLK = 2 + 8        # the logic's wake count before ALIGN (en_q's two flops, WAKE's 8 cycles)
STANDBY_S = 1e-3


class SequenceError(RuntimeError):
    """The Icarus run of the sequence could not run or be read."""


def run(params, seeds, folder):
    from logic_results import ResultError, build_bench, read_cocotb_results
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SequenceError(f"{tool} is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as e:
        raise SequenceError(f"cocotb is not installed: {e}") from None
    out = Path(folder).resolve()
    out.mkdir(parents=True, exist_ok=True)
    ppath, results, xml = out / "params.json", out / "sequence.jsonl", out / "results.xml"
    for old in (results, xml):
        if old.exists():
            old.unlink()
    params.to_json(ppath)
    try:
        runner = build_bench(get_runner, ROOT, out)
    except (Exception, SystemExit) as e:
        raise SequenceError(f"compile failed ({e}); see {out / 'build.log'}") from None
    env = {"SEQ_PARAMS": str(ppath), "SEQ_SEEDS": str(int(seeds)), "SEQ_RESULTS": str(results),
           "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    # the runner hands sys.path to the simulator's Python as PYTHONPATH: the project root first, so that
    # `model` is the package and not benches/model.py (whose folder leads sys.path in the model bench)
    saved = list(sys.path)
    sys.path[:0] = [str(ROOT), str(ROOT / "tb")]
    try:
        runner.test(test_module="test_sequence", hdl_toplevel="tb_top", build_dir=out / "sim_build",
                    test_dir=out, extra_env=env, results_xml=str(xml), log_file=out / "sim.log", seed=1)
    except (Exception, SystemExit) as e:
        raise SequenceError(f"simulation ended with {e!r}; see {out / 'sim.log'}") from None
    finally:
        sys.path[:] = saved
    try:
        verdict = read_cocotb_results(xml.read_text()) if xml.is_file() else None
    except ResultError as e:
        raise SequenceError(str(e)) from None
    if verdict is None or verdict.get("sequence_seeds", "missing") is not None:
        raise SequenceError(f"cocotb did not pass the run ({verdict}); see {out / 'sim.log'}")
    recs = []
    for n, line in enumerate((results.read_text() if results.exists() else "").splitlines(), 1):
        try:
            r = json.loads(line)
        except json.JSONDecodeError as e:
            raise SequenceError(f"{results} line {n} is not JSON: {e}") from None
        recs.append(r)
    if [r.get("seed") for r in recs] != list(range(1, int(seeds) + 1)):
        raise SequenceError(f"want one record for each seed 1..{seeds}, have {[r.get('seed') for r in recs]}")
    return recs


def main():
    from model.params import Params
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("params")
    ap.add_argument("--seeds", type=int, default=8)
    ap.add_argument("--out", default=str(ROOT / "build" / "sequence"))
    a = ap.parse_args()
    try:
        recs = run(Params.from_json(a.params), a.seeds, a.out)
    except SequenceError as e:
        sys.exit(f"run_sequence: {e}")
    for r in recs:
        print(json.dumps(r))


if __name__ == "__main__":
    main()
