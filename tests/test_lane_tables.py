"""Lane bench table and stimulus tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import lane  # noqa: E402
import measure  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


# simulation tables
def test_table_reads_columns_and_drops_repeats(tmp_path):
    path = write(tmp_path / "a.dat", "time v(a) v(b)\n0 0 1\n1e-12 0.5 1\n1e-12 0.5 1\n2e-12 1 0\n")
    table = lane.read_table(path, ["time", "v(a)", "v(b)"], stop=2e-12)
    assert list(table["time"]) == [0, 1e-12, 2e-12]
    assert list(table["v(b)"]) == [1, 1, 0]


def test_table_missing_file_column_or_early_end_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        lane.read_table(tmp_path / "none.dat", ["time"])
    path = write(tmp_path / "b.dat", "time v(a)\n0 0\n1e-12 1\n")
    with pytest.raises(measure.MeasureError):
        lane.read_table(path, ["time", "v(c)"])
    with pytest.raises(measure.MeasureError):
        lane.read_table(path, ["time", "v(a)"], stop=5e-12)


def test_table_garbled_fails(tmp_path):
    path = write(tmp_path / "c.dat", "v(a) time\n0 0\n1 1\n")
    with pytest.raises(measure.MeasureError):
        lane.read_table(path, ["time"])
    path = write(tmp_path / "d.dat", "time v(a)\n0 0\n2e-12 1\n1e-12 1\n")
    with pytest.raises(measure.MeasureError):
        lane.read_table(path, ["time"])
    path = write(tmp_path / "e.dat", "time v(a)\n0 0 3\n1e-12 1 3\n")
    with pytest.raises((measure.MeasureError, ValueError)):
        lane.read_table(path, ["time"])


# driver and aggressor stimulus
def test_driver_levels_and_edges():
    points = lane.nrz_points([1, 0, 0, 1], start=100e-12, level=0.225)
    times = [t for t, _ in points]
    assert times == sorted(times)
    assert points[0] == (0.0, 0.0)
    assert points[2] == (pytest.approx(107.5e-12), 0.225)
    values = {round(v, 6) for _, v in points[1:]}
    assert values == {0.0, 0.225, -0.225}


def test_aggressor_mean_and_swing():
    points = lane.aggressor_points(0.0, 511 * 2)
    values = np.array([v for _, v in points[2::2]])
    assert values.mean() == pytest.approx(6e-3, abs=0.05e-3)
    assert values.max() - values.min() == pytest.approx(6e-3)


def test_tie_bits_msb_first():
    lines = lane.ties("pd", 37, "vddc")
    assert lines[0] == "rtie_pd5 pd5 vddc 1k"
    assert lines[5] == "rtie_pd0 pd0 vddc 1k"
    assert lines[1] == "rtie_pd4 pd4 vss 1k"
    assert lines[3] == "rtie_pd2 pd2 vddc 1k"


def test_mismatch_draw_is_fixed_and_scaled():
    first = lane.draw_mismatch(1)
    again = lane.draw_mismatch(1)
    assert first == again
    values = np.array(list(lane.draw_mismatch(7).values()))
    assert 0.006 < values.std() < 0.02
    assert len(first) == len(lane.MISMATCH_NAMES)


def test_table_end_allows_rounding_of_the_stop_time(tmp_path):
    path = write(tmp_path / "f.dat", "time v(a)\n0 0\n2.2994e-08 1\n")
    table = lane.read_table(path, ["time", "v(a)"], stop=2.299431e-08)
    assert table["time"][-1] == 2.2994e-08
    with pytest.raises(measure.MeasureError):
        lane.read_table(path, ["time", "v(a)"], stop=2.3e-08)
