"""Margin table tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import margins  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_worst_follows_the_bound_in_both_orders():
    low, high = ("ss wire=1", 1.0), ("ff wire=1", 3.0)
    for points in ([low, high], [high, low]):
        assert margins.worst(points, ("max", 5)) == high
        assert margins.worst(points, ("min", 0)) == low
    negative = ("tt wire=1", -4.0)
    assert margins.worst([low, negative], None) == negative
    assert margins.worst([negative, low], None) == negative


def test_worst_refuses_no_points():
    with pytest.raises(margins.MarginError):
        margins.worst([], ("max", 1))


def test_margin_sign():
    assert margins.margin(8.0, ("max", 12)) == 4.0
    assert margins.margin(100.0, ("min", 90)) == 10.0
    assert margins.margin(80.0, ("min", 90)) == -10.0


def test_table_takes_each_load_and_the_worse_of_the_two(tmp_path):
    values = margins.read_values(write(tmp_path, "pi_inl,tt wire=1,4.0,deg,schematic\n"
                                                 "pi_inl,ss wire=1,6.5,deg,schematic\n"
                                                 "pi_inl,ss wire=2,7.5,deg,schematic\n"
                                                 "pi_inl,ff wire=2,3.0,deg,schematic\n"))
    rows = [{"name": "pi_inl", "figure": "pi.inl_deg", "max": 15}]
    assert margins.table(rows, values) == [["pi_inl", "at most 15", "6.5 (ss)", "7.5 (ss)", "7.5",
                                            "ss wire=2", "schematic"]]


def test_table_marks_rows_without_figures(tmp_path):
    values = margins.read_values(write(tmp_path, "pi_inl,tt wire=1,4.0,deg,schematic\n"))
    rows = [{"name": "slicer_raw", "figure": "slicer.raw_offset_mv", "stretch": True}]
    assert margins.table(rows, values)[0][2:4] == ["not measured", "not measured"]


def test_source_names_the_model_rows():
    assert margins.source("model.jtol_errors") == "model"
    assert margins.source("lane.model_height_error_pct") == "model against schematic"
    assert margins.source("lane.eye_height_mv") == "schematic"
    assert margins.source("logic.failures") == "logic on the model"
    assert margins.source("flow.setup_slack_ns") == "layout of the logic"


def test_read_values_refuses_missing_and_garbled_input(tmp_path):
    with pytest.raises(margins.MarginError):
        margins.read_values(tmp_path / "none.csv")
    with pytest.raises(margins.MarginError):
        margins.read_values(write(tmp_path, "pi_inl,tt wire=1,4.O,deg,schematic\n"))
    bad = tmp_path / "bad.csv"
    bad.write_text("name,value\npi_inl,4\n")
    with pytest.raises(margins.MarginError):
        margins.read_values(bad)


def test_rows_without_a_wire_load_name_no_corner():
    rows = [{"name": "flow_setup", "figure": "flow.setup_slack_ns", "min": 0}]
    values = {"flow_setup": [("tt", 0.5), ("tt", -0.25)]}
    line = margins.table(rows, values)[0]
    assert line[2] == "-0.25"
    assert line[5] == margins.NO_CORNER
    assert line[6] == "layout of the logic"
