"""One batch ngspice run, with a cache of runs keyed by everything that the run's result depends on.

ngspice is deterministic here (fixed seeds, one thread a run): the same deck on the same devices gives the
same waveforms to the last digit. The closed-loop and model benches of the sign-off repeat many of the same
runs: bench `agreement` runs the model's block decks and the loop bench's preset, timing and closed-loop
runs at the same corner, and the planted faults rerun whole benches on a copy of the project in which one
cell differs. Where $EBSC_RUN_CACHE names a folder, run() keeps each run's outputs there under a key, and a
later run with the same key takes them instead of simulating again; unset, every run simulates.

The key (run_key()) is the SHA-256 of:
- the deck with every .include inlined (recursively), the run folder's path replaced by a placeholder (the
  outputs are named by it), and of the .subckt definitions only those that the deck's instances reach,
  directly or through other subcircuits (a cell that the deck does not instantiate does not enter it: a
  fault planted in the loop filter leaves the oscillator's decks unchanged); comments, blank lines and a
  .param that no other line uses are left out (drop_unused(): the sign-off's header names the run's ratio in
  a comment and a .param that the model's block decks do not use);
- each .lib file's folder as listed (names, sizes, modification times: the kit's model cards), with the
  section named;
- the .spiceinit files that ngspice reads (the run folder's, $SPICE_USERINIT_DIR's, $HOME's) and the files
  that they load (names, sizes, modification times: the OSDI models), and the ngspice program itself.
A deck whose key cannot be formed (an include found neither beside it nor in the project) simply simulates.
The outputs kept are the log and every file that the deck's control block writes by `wrdata`, `write` or
`print ... >`; a run whose output has any other name is not cached (cacheable()). A failed run is kept as
well, with its exit code: the same deck fails the same way.

Runs with the same key at once: the first takes a lock on the key and simulates; the others wait for it and
then take its outputs (each process holds at most one lock at a time, so no two wait on each other).
"""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PLACEHOLDER = "@RUN_FOLDER@"
ROOT = Path(__file__).resolve().parent.parent    # a relative include is sought here last, as ngspice's sourcepath
_FILE_PRINTS = {}


class CacheError(RuntimeError):
    """A deck whose key cannot be formed (an .include that does not exist)."""


def _logical_lines(text):
    """The deck's lines with SPICE continuations (+) joined; comments and blank lines kept as they are."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] = out[-1] + " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _unquote(token):
    return token.strip().strip('"').strip("'")


def _fingerprint(path):
    """Name, size and modification time of a file (the kit's large model files: not read each run)."""
    path = Path(path)
    key = str(path)
    if key not in _FILE_PRINTS:
        st = path.stat()
        _FILE_PRINTS[key] = f"{path}:{st.st_size}:{st.st_mtime_ns}"
    return _FILE_PRINTS[key]


def _folder_print(folder):
    folder = Path(folder)
    key = f"dir:{folder}"
    if key not in _FILE_PRINTS:
        rows = []
        for entry in sorted(folder.rglob("*")):
            if entry.is_file():
                st = entry.stat()
                rows.append(f"{entry.relative_to(folder)}:{st.st_size}:{st.st_mtime_ns}")
        _FILE_PRINTS[key] = hashlib.sha256("\n".join(rows).encode()).hexdigest()
    return _FILE_PRINTS[key]


def expand(text, base, depth=0):
    """The deck's text with each .include inlined (paths relative to the including file's folder) and each
    .lib line kept, followed by the print of its model folder. Fails on an include that does not exist."""
    if depth > 20:
        raise CacheError("includes nested over 20 deep")
    out = []
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head in (".include", ".inc") and len(words) >= 2:
            path = Path(_unquote(" ".join(words[1:])))
            if not path.is_absolute():
                path = next((place / path for place in (Path(base), ROOT) if (place / path).is_file()), Path(base) / path)
            if not path.is_file():
                raise CacheError(f"include {path} does not exist")
            out.append(f"* include {path.name}")
            out.extend(expand(path.read_text(errors="replace"), path.parent, depth + 1))
        elif head == ".lib" and len(words) >= 3:
            path = Path(_unquote(words[1]))
            if not path.is_absolute():
                path = Path(base) / path
            if not path.is_file():
                raise CacheError(f"library {path} does not exist")
            out.append(f".lib {path.name} {words[2]} * {_folder_print(path.parent)}")
        else:
            out.append(line)
    return out


def _instance_model(words):
    """The subcircuit that an X line instantiates: the last word before the first name=value or params:."""
    names = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        names.append(word)
    return names[-1].lower() if names else None


def prune(lines):
    """The top-level lines, and the .subckt blocks that the top level's X instances reach (by name, any
    case), in their order: a subcircuit that nothing instantiates does not bear on the run."""
    blocks, top, current, depth = {}, [], None, 0
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if depth == 0:
                current = [words[1].lower() if len(words) > 1 else "", [line]]
            else:
                current[1].append(line)
            depth += 1
            continue
        if depth:
            current[1].append(line)
            if head == ".ends":
                depth -= 1
                if depth == 0:
                    blocks[current[0]] = current[1]
                    current = None
            continue
        top.append(line)
    if depth:
        raise CacheError("a .subckt without its .ends")

    def refs(body):
        found = []
        for line in body:
            words = line.split()
            if words and words[0][0] in "xX":
                model = _instance_model(words)
                if model:
                    found.append(model)
        return found

    reached, todo = [], refs(top)
    while todo:
        name = todo.pop()
        if name in reached or name not in blocks:
            continue
        reached.append(name)
        todo.extend(refs(blocks[name]))
    kept = [line for name in blocks if name in reached for line in blocks[name]]
    return top + kept


def drop_unused(lines):
    """The lines without comments and blank lines, and without a top-level .param line none of whose names any
    other line uses (whole words, any case): neither bears on the run. A name defined on two lines counts as
    used by the other, so that such a line is kept."""
    kept = [line for line in lines if line.strip() and not line.lstrip().startswith("*")]
    text = [line.lower() for line in kept]
    out = []
    for k, line in enumerate(kept):
        if text[k].lstrip().startswith(".param"):
            names = re.findall(r"([a-z_][a-z0-9_]*)\s*=", text[k])
            rest = "\n".join(text[:k] + text[k + 1:])
            if names and not any(re.search(rf"(?<![a-z0-9_]){re.escape(n)}(?![a-z0-9_])", rest) for n in names):
                continue
        out.append(line)
    return out


def outputs(text, folder):
    """The files that the deck's control block writes (wrdata, write, print > file), as paths, and whether
    every one of them lies in the run folder (else the run is not cached)."""
    found, inside = [], True
    for line in _logical_lines(text):
        words = line.strip().split()
        if not words:
            continue
        head = words[0].lower()
        target = None
        if head in ("wrdata", "write", "wrs2p") and len(words) >= 2:
            target = words[1]
        elif ">" in words:
            index = words.index(">")
            if index + 1 < len(words):
                target = words[index + 1]
        if target is None:
            continue
        path = Path(_unquote(target))
        if not path.is_absolute():
            path = Path(folder) / path
        found.append(path)
        try:
            path.resolve().relative_to(Path(folder).resolve())
        except ValueError:
            inside = False
    return found, inside


def _init_prints(folder, env):
    rows = []
    for place in (Path(folder), env.get("SPICE_USERINIT_DIR"), env.get("HOME")):
        if not place:
            continue
        init = Path(place) / ".spiceinit"
        if init.is_file():
            text = init.read_text(errors="replace")
            # its content, not where it lies (each sign-off run writes its own), and the project's root as a
            # placeholder: signoff's .spiceinit puts the root on ngspice's sourcepath, which a planted fault's
            # copy of the project has elsewhere; every include is inlined in the key, so where it was found
            # does not enter it
            rows.append(text.replace(str(ROOT), "@PROJECT_ROOT@"))
            for word in text.split():
                candidate = Path(_unquote(word))
                if candidate.is_absolute() and candidate.is_file():
                    rows.append(_fingerprint(candidate))
    program = shutil.which("ngspice", path=env.get("PATH"))
    rows.append(_fingerprint(program) if program else "no ngspice")
    return rows


def run_key(deck_text, folder, env):
    """The SHA-256 key of a run of deck_text in folder (see the module's header)."""
    folder = str(Path(folder).resolve())
    lines = [line.replace(folder, PLACEHOLDER) for line in prune(expand(deck_text, folder))]
    body = "\n".join(drop_unused(lines))      # after the placeholder: the folder's name holds words too
    digest = hashlib.sha256(body.encode())
    for row in _init_prints(folder, env):
        digest.update(b"\n" + row.replace(folder, PLACEHOLDER).encode())
    return digest.hexdigest()


def _simulate(deck, log, folder, env):
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT, cwd=folder, env=env)
    return done.returncode


def run(deck, log, folder=None, env=None):
    """ngspice -b on the deck file, its output in log, in folder (default: the deck's); returns ngspice's exit
    code. With $EBSC_RUN_CACHE set, a run with the same key as a kept one takes that run's log and outputs
    (written to this run's names) and its exit code instead of simulating."""
    deck, log = Path(deck), Path(log)
    folder = Path(folder) if folder else deck.parent
    env = dict(os.environ if env is None else env)
    cache = env.get("EBSC_RUN_CACHE", "").strip()
    text = deck.read_text(errors="replace")
    written, inside = outputs(text, folder)
    if not cache or not inside:
        return _simulate(deck, log, folder, env)
    try:
        key = run_key(text, folder, env)
    except CacheError:
        return _simulate(deck, log, folder, env)      # no key (an include not found here): ngspice says why
    root = Path(cache)
    root.mkdir(parents=True, exist_ok=True)
    entry = root / key
    with open(root / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (entry / "returncode").is_file():
            code = _simulate(deck, log, folder, env)
            staging = root / f"{key}.tmp{os.getpid()}"
            shutil.rmtree(staging, ignore_errors=True)
            staging.mkdir()
            shutil.copyfile(log, staging / "log")
            for k, path in enumerate(written):
                if path.is_file():
                    shutil.copyfile(path, staging / f"out{k}")
            (staging / "returncode").write_text(f"{code}\n")
            staging.rename(entry)
            return code
    # a kept run: its log and outputs under this run's names
    shutil.copyfile(entry / "log", log)
    with open(log, "a") as out:
        out.write(f"\n* ngrun: outputs taken from the kept run {key} ($EBSC_RUN_CACHE), not simulated again\n")
    for k, path in enumerate(written):
        kept = entry / f"out{k}"
        if kept.is_file():
            shutil.copyfile(kept, path)
        elif path.exists():
            path.unlink()
    return int((entry / "returncode").read_text().strip())


CRITICAL_NICE = -5   # the closed-loop benches' scheduling priority, against 0 for the sign-off's other jobs


def raise_priority(who, step=CRITICAL_NICE):
    """Raise this process's scheduling priority (and so its ngspice runs', which inherit it) by -step, for the
    sign-off's critical path: the four closed-loop benches take 45-60 processor-minutes each on a loaded
    machine, every other job a few, and the sign-off starts its jobs in the order of its rows, so that the
    closed loops start behind the oscillator bench's nine (docs/notes/ci_time.md). Nothing that a run computes
    depends on it. Where the system does not permit it (not root, no CAP_SYS_NICE) the priority stays as it
    is and this says so; returns the niceness in force."""
    try:
        return os.nice(step)
    except OSError as error:
        print(f"{who}: scheduling priority left as it is ({error.strerror or error}); the runs are the same",
              file=sys.stderr)
        return os.nice(0)
