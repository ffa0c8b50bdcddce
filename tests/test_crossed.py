"""Crossed-corner table tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import crossed  # noqa: E402

ROWS = {"rl.worst_db": {"row": "return_loss", "bound": ("max", -10), "stretch": False},
        "fe.compression_mvppd": {"row": "fe_compression", "bound": ("min", 450), "stretch": False},
        "slicer.raw_offset_mv": {"row": "slicer_raw", "bound": None, "stretch": True}}


def test_printed_values_reads_figures_and_skips_prose():
    text = "[rl] running\nworst_db = -11.5\nwire_load = 1\nnote: worst_db is fine\n"
    assert crossed.printed_values(text) == {"worst_db": -11.5, "wire_load": 1.0}


def test_printed_values_refuses_a_garbled_number():
    with pytest.raises(crossed.CrossedError):
        crossed.printed_values("worst_db = -1l.5\n")


def test_judge_gives_the_margin_with_its_sign():
    assert crossed.judge(-12.0, ("max", -10)) == (2.0, "met")
    assert crossed.judge(-9.0, ("max", -10)) == (-1.0, "missed")
    assert crossed.judge(500.0, ("min", 450)) == (50.0, "met")
    assert crossed.judge(400.0, ("min", 450)) == (-50.0, "missed")
    assert crossed.judge(3.0, None) == (None, "reported")


def test_judge_refuses_an_unknown_bound():
    with pytest.raises(crossed.CrossedError):
        crossed.judge(1.0, ("equal", 1))


def test_table_rows_match_figures_to_their_rows():
    bench = {"name": "rl", "deck": "bench/return_loss.sp", "cell": ["rx_term"]}
    lines = crossed.table_rows(bench, "ff_hot_low", {"values": {"worst_db": -9.5, "wire_load": 1}}, ROWS)
    assert lines == [["ff_hot_low", "rl", "return_loss", "-9.5", "at most -10", "-0.5", "missed"]]


def test_table_rows_report_a_failed_run():
    bench = {"name": "fe", "deck": "bench/front_end.sp", "cell": ["ctle"]}
    lines = crossed.table_rows(bench, "ss_rc_low", {"failed": "exit code 1: no operating point"}, ROWS)
    assert lines[0][-1] == "failed: exit code 1: no operating point"


def test_table_rows_refuse_a_run_that_printed_no_row_figure():
    bench = {"name": "fe", "deck": "bench/front_end.sp", "cell": ["ctle"]}
    with pytest.raises(crossed.CrossedError):
        crossed.table_rows(bench, "ss_rc_low", {"values": {"wire_load": 1}}, ROWS)


def test_block_benches_leave_out_the_whole_lane_benches():
    config = {"bench": [{"name": "lane", "command": "x"}, {"name": "rl", "deck": "d"}, {"name": "model"},
                        {"name": "flow", "command": "y", "no_corners": "one run"}]}
    assert [bench["name"] for bench in crossed.block_benches(config)] == ["rl"]
    with pytest.raises(crossed.CrossedError):
        crossed.block_benches({"bench": [{"name": "lane"}]})


def test_rows_by_figure_reads_both_bounds():
    limits = {"spec": [{"name": "return_loss", "figure": "rl.worst_db", "max": -10}]}
    config = {"spec": [{"name": "fe_compression", "figure": "fe.compression_mvppd", "min": 450},
                       {"name": "slicer_raw", "figure": "slicer.raw_offset_mv", "stretch": True}]}
    assert crossed.rows_by_figure(config, limits) == ROWS
