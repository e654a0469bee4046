"""Every planted fault (tests/faults/*.patch) applies cleanly to a copy of the current tree, and says first
that it is a deliberate test bug: a redrawn schematic or an edited script must carry its faults along."""

import glob
import os
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
PATCHES = sorted(glob.glob(os.path.join(HERE, "faults", "*.patch")))


def targets(text):
    """The files that a unified diff changes (its '+++ b/PATH' lines); none is an error."""
    paths = [line[len("+++ b/"):].split("\t")[0].strip() for line in text.splitlines() if line.startswith("+++ b/")]
    if not paths:
        raise ValueError("no '+++ b/' line: not a unified diff")
    return paths


def test_some_faults_are_planted():
    assert len(PATCHES) >= 3, PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=os.path.basename)
def test_fault_says_it_is_deliberate(patch):
    with open(patch) as f:
        assert "deliberate test bug" in f.readline().lower()


@pytest.mark.parametrize("patch", PATCHES, ids=os.path.basename)
def test_fault_applies_to_the_tree(patch, tmp_path):
    assert shutil.which("patch"), "patch is not installed: the faults cannot be checked"
    with open(patch) as f:
        text = f.read()
    for path in targets(text):
        source = os.path.join(ROOT, path)
        assert os.path.exists(source), f"{os.path.basename(patch)} changes {path}, which is not in the tree"
        os.makedirs(tmp_path / os.path.dirname(path), exist_ok=True)
        shutil.copy(source, tmp_path / path)
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", patch], cwd=tmp_path,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert done.returncode == 0, f"{os.path.basename(patch)} does not apply: {done.stdout}"
    assert "offset" not in done.stdout and "fuzz" not in done.stdout.lower(), done.stdout


def test_targets_known_answer_and_garbled():
    assert targets("--- a/cells/x.sch\n+++ b/cells/x.sch\n@@ -1 +1 @@\n-a\n+b\n") == ["cells/x.sch"]
    with pytest.raises(ValueError):
        targets("just words\n")
