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
