"""ngspice effort counts read from a run log"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import spicerun  # noqa: E402

LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Total iterations = 2131
Transient timepoints = 1065
Circuit Equations = 4
"""


def test_counts_of_one_report():
    assert spicerun.effort(LOG) == {"iterations": 2131, "timepoints": 1065, "equations": 4}


def test_last_report_counts():
    later = LOG + "Total iterations = 5000\nTransient timepoints = 2500\nCircuit Equations = 4\n"
    assert spicerun.effort(later) == {"iterations": 5000, "timepoints": 2500, "equations": 4}


def test_operating_point_log_has_no_time_points():
    text = "Total iterations = 37\nTransient timepoints = 0\nCircuit Equations = 212\n"
    assert spicerun.effort(text) == {"iterations": 37, "timepoints": 0, "equations": 212}


@pytest.mark.parametrize("text", [
    "",
    "Total iterations = 2131\nTransient timepoints = 1065\n",
    "Total iterations = many\nTransient timepoints = 1065\nCircuit Equations = 4\n",
    "Total iterations = 2131\nTransient timepoints = 1065\nCircuit Equations = 0\n",
])
def test_missing_or_garbled_counts_fail(text):
    with pytest.raises(spicerun.SimError):
        spicerun.effort(text)


def test_run_stepped_repeats_a_stalled_run_at_the_next_step(monkeypatch, tmp_path):
    seen = []

    def fake_run(deck, workdir, name):
        seen.append(deck.split()[-1])
        if len(seen) < 3:
            raise spicerun.SimError("doAnalyses: TRAN:  Timestep too small")
        return {"x": 1.0}, "log"

    monkeypatch.setattr(spicerun, "run", fake_run)
    assert spicerun.run_stepped("tran 1p 1n 0 {max_step}", tmp_path, "deck", ("3p", "2p", "1p")) == ({"x": 1.0}, "log", "1p")
    assert seen == ["3p", "2p", "1p"]


def test_run_stepped_raises_on_the_last_stall_and_on_other_errors(monkeypatch, tmp_path):
    def stalled(deck, workdir, name):
        raise spicerun.SimError("Timestep too small")

    monkeypatch.setattr(spicerun, "run", stalled)
    with pytest.raises(spicerun.SimError):
        spicerun.run_stepped("tran {max_step}", tmp_path, "deck", ("2p", "1p"))

    calls = []

    def broken(deck, workdir, name):
        calls.append(deck)
        raise spicerun.SimError("Error: unknown subckt")

    monkeypatch.setattr(spicerun, "run", broken)
    with pytest.raises(spicerun.SimError):
        spicerun.run_stepped("tran {max_step}", tmp_path, "deck", ("2p", "1p"))
    assert len(calls) == 1
