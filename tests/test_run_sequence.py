"""Tests of the model bench's cold start and relock from the logic in Icarus (tb/run_sequence.py,
tb/test_sequence.py): a known answer on the first-cut parameters, and a missing tool, which must fail."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]
import run_sequence  # noqa: E402
from model.params import Params  # noqa: E402


def test_one_seed_known_answer(tmp_path):
    """Typical figures, 0.5 nA of leakage on C1 + C2 = 32 pF: the 1 ms standby droops vctrl by
    0.5 nA x 1 ms / 32 pF = 15.6 mV; the cold start locks inside the specification's 30 us and the relock
    inside its 4 us, the relock after the cold start."""
    p = Params.typical()
    recs = run_sequence.run(p, 2, tmp_path)
    assert [r["seed"] for r in recs] == [1, 2]
    for r in recs:
        assert r["droop_v"] == pytest.approx(0.5e-9 * 1e-3 / 32e-12, rel=0.05)
        assert 10e-6 < r["cold_s"] < 30e-6 and 0.3e-6 < r["relock_s"] < 4e-6
        assert r["band"] in (14, 15, 16)
    assert recs[0]["relock_s"] != recs[1]["relock_s"]      # the seeds draw different restart phases


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(run_sequence.SequenceError, match="iverilog"):
        run_sequence.run(Params.typical(), 1, tmp_path / "o")
