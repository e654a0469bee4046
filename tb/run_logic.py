#!/usr/bin/env python3
"""Logic bench: runs every case of tb/test_ctrl.py (cocotb on Icarus, rtl/ebsc_ctrl.sv closed around the
loop model model/plant.py) once at each corner of tb/test_ctrl_cases.py (slow, tt, fast: the plant on the
model bench's measured parameters of that corner, tests/cases/logic_params.txt, ratio 32 or 31 as the case
needs), and prints, on stdout and nothing else:
    unlisted_failures = N   failed cases not in tb/listed_misses.txt (failed by their record or by
                            cocotb's own verdict in results.xml)
    cases = N               cases run, each at each corner (named CASE_CORNER), each reported once
    listed_misses = N       failed cases that tb/listed_misses.txt lists, with their reasons
Per-case results go to stderr and, per corner and part, to CORNER/partK/logic_results.jsonl and
CORNER/partK/results.xml in the run folder ($SIGNOFF_DIR, else build/logic). Exits non-zero when the simulation cannot run: a missing tool,
model or parameter file, a failed compile, a crash, or a case that did not report (in its record or in
cocotb's results). The logic bench takes no corner from signoff: it runs the three itself.
Run time: the three corners run at once, each in PARTS parts (the cases dealt out in turn, each part its own
Icarus process: 6 at once). One corner's 25 cases took
336 s in one process in the clean-clone CI run of commit b689319 (its spec stage, loaded), of which
standby_wake_phases 80 s and standby_wake_phases_31 53 s (the standby cases let Icarus run ref4 through 9 ms of
standby); dealt into two parts, 181 and 155 s of those cases. The corners at once, one process each, took 374 s
of run time and 237 s of processor time beside a clean-clone CI run at a machine load of about 18 on 8 cores
(2026-12-21 02:00 UTC); one after another they took about 9 minutes as the sign-off's fault stage's tail
(docs/notes/ci_time.md). Not yet timed on an idle machine.
"""
import argparse
import concurrent.futures
import copy
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
from logic_results import (ResultError, build_bench, merge_cocotb, read_cocotb_results, read_listed_misses,  # noqa: E402
                           read_records, summarise)


# Each corner's cases are dealt into PARTS parts, each its own Icarus process, on every machine: a case's
# figures follow the simulated time at which it starts in its process (the cases of one process share one
# time line), so a part count that followed the machine would make the figures follow it too.
PARTS = 2


def deal(cases, parts):
    """The cases dealt out in turn into parts lists (case k into part k mod parts), none empty."""
    return [chunk for chunk in (list(cases[k::parts]) for k in range(parts)) if chunk]


def fail(msg):
    print(f"run_logic: {msg}", file=sys.stderr)
    sys.exit(2)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--case", action="append", help="run only this case (repeatable; while designing)")
    ap.add_argument("--corner", action="append", help="run only this corner (repeatable; while designing)")
    ap.add_argument("--model-root", default=str(ROOT),
                    help="folder holding the model/ package (default: the project root)")
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic"))
    a = ap.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    model_root = Path(a.model_root).resolve()
    if not (model_root / "model" / "plant.py").is_file() or not (model_root / "model" / "params.py").is_file():
        fail(f"no loop model under {model_root}/model (plant.py, params.py)")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as e:
        fail(f"cocotb is not installed: {e}")
    import test_ctrl_cases  # noqa: F401  (the case list, without importing cocotb's simulator side)
    cases = test_ctrl_cases.CASES
    corners = test_ctrl_cases.CORNERS
    if a.case:
        bad = [c for c in a.case if c not in cases]
        if bad:
            fail("unknown case " + ", ".join(bad))
        cases = a.case
    if a.corner:
        bad = [c for c in a.corner if c not in corners]
        if bad:
            fail("unknown corner " + ", ".join(bad))
        corners = a.corner
    params_file = ROOT / "tests" / "cases" / "logic_params.txt"
    sys.path[:0] = [str(model_root)]
    try:
        import logic_params
        for c in corners:
            logic_params.load(c, params_file)
    except Exception as e:                      # a missing or garbled parameter file: the bench cannot run
        fail(f"parameter records: {e}")

    out = Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    listed = read_listed_misses((ROOT / "tb" / "listed_misses.txt").read_text())

    try:
        runner = build_bench(get_runner, ROOT, out)
    except (Exception, SystemExit) as e:
        fail(f"compile failed ({e}); see {out / 'build.log'}")
    # the runner hands sys.path (model_root first) to the simulator's Python as PYTHONPATH
    def simulate(job):
        """One part of one corner's cases, in its own folder and its own Icarus process (a copy of the built
        runner of its own: a runner keeps the run's settings, so the parts, run at once, share only the build)."""
        corner, k, part = job
        cdir = out / corner / f"part{k}"
        cdir.mkdir(parents=True, exist_ok=True)
        results, xml = cdir / "logic_results.jsonl", cdir / "results.xml"
        for old in (results, xml):
            if old.exists():
                old.unlink()
        # one thread for numpy's linear algebra: the plant's matrices are 4 x 4 (the bench is a light run)
        env = {"LOGIC_RESULTS": str(results), "LOGIC_CORNER": corner, "OMP_NUM_THREADS": "1",
               "OPENBLAS_NUM_THREADS": "1"}
        try:
            copy.copy(runner).test(test_module="test_ctrl", hdl_toplevel="tb_top", build_dir=out / "sim_build",
                                      test_dir=cdir, extra_env=env, testcase=part,
                                      results_xml=str(xml), log_file=cdir / "sim.log", seed=1)
        except (Exception, SystemExit) as e:
            print(f"run_logic: simulation at {corner} ended with {e!r}", file=sys.stderr)
        return results, xml

    # the corners and their parts at once (the fault stage of the sign-off waits on this bench's copy alone)
    parts = deal(cases, PARTS)
    jobs = [(corner, k, part) for corner in corners for k, part in enumerate(parts)]
    with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
        runs = dict(zip([(corner, k) for corner, k, _ in jobs], pool.map(simulate, jobs)))
    recs = []
    for corner in corners:
        cdir = out / corner
        try:
            crecs = []
            for k, part in enumerate(parts):
                results, xml = runs[(corner, k)]
                precs = read_records(results.read_text() if results.exists() else "")
                if not xml.is_file():
                    raise ResultError(f"cocotb wrote no results.xml in part{k}")
                precs = merge_cocotb(precs, read_cocotb_results(xml.read_text()))
                summarise(part, precs, {})       # every case of the part reported once
                crecs += precs
            summarise(cases, crecs, {})          # every case reported once at this corner
        except ResultError as e:
            fail(f"{corner}: {e} (see {cdir}/part*/sim.log)")
        recs += [dict(r, case=f"{r['case']}_{corner}") for r in crecs]

    names = [f"{c}_{corner}" for corner in corners for c in cases]
    try:
        listed_run = {c: r for c, r in listed.items() if c in names}
        unknown = [c for c in listed if c not in [f"{k}_{corner}" for corner in test_ctrl_cases.CORNERS
                                                  for k in test_ctrl_cases.CASES]]
        if unknown:
            raise ResultError("listed misses name no case of the bench: " + ", ".join(unknown))
        unlisted, n, misses, failed, stale = summarise(names, recs, listed_run)
    except ResultError as e:
        fail(str(e))
    for r in recs:
        tag = "pass" if r["passed"] else ("LISTED MISS" if r["case"] in listed else "FAIL")
        print(f"  {r['case']:30s} {tag:11s} {r['reason']}  {r.get('figures', {})}", file=sys.stderr)
    for c in stale:
        print(f"run_logic: {c} is listed as a miss but passed: remove it from tb/listed_misses.txt",
              file=sys.stderr)
    print(f"unlisted_failures = {unlisted}")
    print(f"cases = {n}")
    print(f"listed_misses = {misses}")


if __name__ == "__main__":
    main()
