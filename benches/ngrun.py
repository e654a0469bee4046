"""One batch ngspice run, and the closed-loop benches' scheduling priority.

Every run simulates: no bench keeps a run's outputs for another run to take (benches share no results), so
bench `agreement` simulates the model's block decks and the loop bench's preset, timing and closed-loop runs
itself, and a planted fault's copy of the project simulates every run of the benches it reruns.
"""

import os
import subprocess
import sys
from pathlib import Path


def run(deck, log, folder=None, env=None):
    """ngspice -b on the deck file, its output (stdout and stderr) in log, in folder (default: the deck's);
    returns ngspice's exit code."""
    deck, log = Path(deck), Path(log)
    folder = Path(folder) if folder else deck.parent
    env = dict(os.environ if env is None else env)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT, cwd=folder, env=env)
    return done.returncode


CRITICAL_NICE = -5   # the closed-loop benches' scheduling priority, against 0 for the sign-off's other jobs


def raise_priority(who, step=CRITICAL_NICE):
    """Raise this process's scheduling priority (and so its ngspice runs', which inherit it) by -step, for the
    sign-off's critical path: the closed-loop benches are the sign-off's longest jobs, and the sign-off starts
    its jobs in the order of its rows, so that the closed loops start behind the oscillator bench's nine
    (docs/notes/ci_time.md). Nothing that a run computes depends on it. Where the system does not permit it
    (not root, no CAP_SYS_NICE) the priority stays as it is and this says so; returns the niceness in force."""
    try:
        return os.nice(step)
    except OSError as error:
        print(f"{who}: scheduling priority left as it is ({error.strerror or error}); the runs are the same",
              file=sys.stderr)
        return os.nice(0)
