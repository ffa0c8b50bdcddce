"""Flow bench report reading"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import flow  # noqa: E402

CLEAN_CHECKS = "timing: checks\nStartpoint: a\n"


def timing_log(corner="slow", setup="12.50", hold="3.25", checks=CLEAN_CHECKS):
    return f"read_db x\n{checks}timing: corner {corner} setup_slack_ps {setup} hold_slack_ps {hold}\n"


def route_log(*counts, done=True):
    lines = [f"[INFO DRT-0199]   Number of violations = {count}." for count in counts]
    if done:
        lines.append("[INFO DRT-0198] Complete detail routing.")
    return "\n".join(["[INFO DRT-0195] Start detailed routing."] + lines) + "\n"


def test_timing_known_answer():
    figures = flow.timing_figures(timing_log(setup="-12.50", hold="3.25"), "slow")
    assert figures == {"setup_ps": -12.5, "hold_ps": 3.25}


def test_timing_wrong_corner_fails():
    with pytest.raises(flow.FlowError, match="corner fast"):
        flow.timing_figures(timing_log(corner="fast"), "slow")


@pytest.mark.parametrize("text", [
    "timing: checks\n",
    timing_log() + timing_log(),
    timing_log(setup="nan"),
    timing_log(hold="12,5"),
    timing_log(setup="-INF"),
    "timing: corner slow setup_slack_ps 1.0 hold_slack_ps 2.0\n",
])
def test_timing_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.timing_figures(text, "slow")


def test_timing_check_warning_fails():
    checks = "timing: checks\nWarning: There are 12 unclocked register/latch pins.\n"
    with pytest.raises(flow.FlowError, match="unclocked"):
        flow.timing_figures(timing_log(checks=checks), "slow")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_both_orders(order):
    values = {"slow": {"setup_ps": -4.0, "hold_ps": 9.0}, "fast": {"setup_ps": 30.0, "hold_ps": 2.0}}
    per_corner = {name: values[name] for name in order}
    assert flow.worst(per_corner, "setup_ps") == ("slow", -4.0)
    assert flow.worst(per_corner, "hold_ps") == ("fast", 2.0)


def test_worst_of_nothing_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({}, "setup_ps")


def test_route_violations_takes_the_last_iteration():
    assert flow.route_violations(route_log(212, 17, 0)) == 0
    assert flow.route_violations(route_log(0, 3)) == 3


@pytest.mark.parametrize("text", [
    route_log(done=False),
    route_log(4, done=False),
    "[INFO DRT-0198] Complete detail routing.\n",
    route_log("x"),
    route_log("2.5"),
    route_log(-1),
])
def test_route_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no "):
        flow.read(tmp_path / "timing_slow.log")


def test_main_reads_a_finished_flow(tmp_path, capsys, monkeypatch):
    work = tmp_path / "flow"
    (work / flow.ROUTE_LOG).parent.mkdir(parents=True)
    (work / flow.ROUTE_LOG).write_text(route_log(5, 0))
    (work / "timing_slow.log").write_text(timing_log("slow", "-8.00", "40.00"))
    (work / "timing_fast.log").write_text(timing_log("fast", "300.00", "6.00"))
    monkeypatch.setattr(sys, "argv", ["flow.py", "--dir", str(tmp_path), "--reuse"])
    assert flow.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["setup_slack_ns"] == "-0.00800"
    assert printed["hold_slack_ns"] == "0.00600"
    assert printed["route_violations"] == "0"


def test_main_without_a_timing_log_fails(tmp_path, monkeypatch):
    work = tmp_path / "flow"
    (work / flow.ROUTE_LOG).parent.mkdir(parents=True)
    (work / flow.ROUTE_LOG).write_text(route_log(0))
    (work / "timing_slow.log").write_text(timing_log("slow"))
    monkeypatch.setattr(sys, "argv", ["flow.py", "--dir", str(tmp_path), "--reuse"])
    with pytest.raises(flow.FlowError, match="timing_fast"):
        flow.main()
