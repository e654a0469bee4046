#!/usr/bin/env python3
"""Reset test: compiles rtl/ebsc_ctrl.sv with tb/reset_test.sv in Icarus (iverilog -g2012), runs it, and
prints "unknown_bits = N" (output bits unknown, x or z, at any check after reset) and "checked_bits = N"
(output bits checked). Exits non-zero when iverilog or vvp is missing, the compile fails, the run
crashes, or its output lacks either figure. Works in $SIGNOFF_DIR (else build/reset). No process corner
bears on it (RTL in an event simulator). Run time: about a second.
"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
from logic_results import ResultError, parse_reset_output  # noqa: E402


def fail(msg):
    print(f"run_reset: {msg}", file=sys.stderr)
    sys.exit(2)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset").resolve()
    out.mkdir(parents=True, exist_ok=True)
    vvp = out / "reset_test.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "reset_test",
                           str(ROOT / "rtl" / "ebsc_ctrl.sv"), str(ROOT / "tb" / "reset_test.sv")],
                          capture_output=True, text=True)
    (out / "compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0 or not vvp.is_file():
        fail(f"compile failed (exit {comp.returncode}):\n{comp.stderr}")
    try:
        run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        fail("simulation did not finish in 300 s")
    (out / "reset_test.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"simulation exited {run.returncode}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    try:
        unknown, checked = parse_reset_output(run.stdout)
    except ResultError as e:
        fail(f"{e}; see {out / 'reset_test.log'}")
    for line in run.stdout.splitlines():
        if line.startswith("unknown at"):
            print(line, file=sys.stderr)
    print(f"unknown_bits = {unknown}")
    print(f"checked_bits = {checked}")


if __name__ == "__main__":
    main()
