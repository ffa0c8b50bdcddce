"""Flow bench report reading and the hold-slip verdict"""

import subprocess
import sys
from pathlib import Path

import pytest

FAULTS = Path(__file__).resolve().parent / "faults"
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
sys.path.insert(0, str(FAULTS))
import flow  # noqa: E402
import layout_hold_fault  # noqa: E402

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


def floorplan_log(*percents):
    lines = [f"Design area {13.19 * percent:.0f} um^2 {percent}% utilization." for percent in percents]
    return "\n".join(["[INFO IFP-0001] Added 200 rows of 1000 site asap7sc7p5t."] + lines) + "\n"


def test_utilization_takes_the_last_report():
    print("reading floorplan utilization")
    assert flow.utilization(floorplan_log(47, 48)) == 48
    assert flow.utilization(floorplan_log(478, 47)) == 47
    assert flow.utilization(floorplan_log(47, 478)) == 478


@pytest.mark.parametrize("text", ["", "Design area 1319 um^2 x% utilization.\n",
                                  "Design area 1319 um^2 0% utilization.\n", "utilization 47%\n"])
def test_utilization_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.utilization(text)


def test_place_density_of_the_settings():
    assert flow.place_density(flow.CONFIG.read_text()) == pytest.approx(0.60)
    assert flow.place_density("export PLACE_DENSITY   = 0.45\n") == pytest.approx(0.45)
    for text in ("", "export PLACE_DENSITY = 0.6\nexport PLACE_DENSITY = 0.7\n",
                 "export PLACE_DENSITY = high\n", "export PLACE_DENSITY = 60\n"):
        with pytest.raises(flow.FlowError):
            flow.place_density(text)


def test_main_stops_before_placement_on_a_full_floorplan(tmp_path, capsys, monkeypatch):
    print("stopping on a floorplan too small for its cells")
    work = tmp_path / "flow"
    (work / flow.FLOORPLAN_LOG).parent.mkdir(parents=True)
    (work / flow.FLOORPLAN_LOG).write_text(floorplan_log(478))
    monkeypatch.setattr(sys, "argv", ["flow.py", "--dir", str(tmp_path), "--reuse"])
    assert flow.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["core_utilization_pct"] == "478"
    assert "setup_slack_ns" not in printed and "route_violations" not in printed


def test_main_without_a_floorplan_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["flow.py", "--dir", str(tmp_path), "--reuse"])
    with pytest.raises(flow.FlowError, match="2_1_floorplan"):
        flow.main()


def test_main_reads_a_finished_flow(tmp_path, capsys, monkeypatch):
    work = tmp_path / "flow"
    (work / flow.ROUTE_LOG).parent.mkdir(parents=True)
    (work / flow.FLOORPLAN_LOG).write_text(floorplan_log(47))
    (work / flow.ROUTE_LOG).write_text(route_log(5, 0))
    (work / "timing_slow.log").write_text(timing_log("slow", "-8.00", "40.00"))
    (work / "timing_fast.log").write_text(timing_log("fast", "300.00", "6.00"))
    monkeypatch.setattr(sys, "argv", ["flow.py", "--dir", str(tmp_path), "--reuse"])
    assert flow.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["setup_slack_ns"] == "-0.00800"
    assert printed["hold_slack_ns"] == "0.00600"
    assert printed["route_violations"] == "0"
    assert printed["core_utilization_pct"] == "47"


def test_main_without_a_timing_log_fails(tmp_path, monkeypatch):
    work = tmp_path / "flow"
    (work / flow.ROUTE_LOG).parent.mkdir(parents=True)
    (work / flow.FLOORPLAN_LOG).write_text(floorplan_log(47))
    (work / flow.ROUTE_LOG).write_text(route_log(0))
    (work / "timing_slow.log").write_text(timing_log("slow"))
    monkeypatch.setattr(sys, "argv", ["flow.py", "--dir", str(tmp_path), "--reuse"])
    with pytest.raises(flow.FlowError, match="timing_fast"):
        flow.main()


# the hold-multicycle slip run outside sign-off
STOP_LINES = ("make[1]: *** [Makefile:453: do-{stage}] Error 1\n"
              "make: *** [Makefile:453: /run/flow/results/asap7/rx_logic/base/{stage}.odb] Error 2\n")


def stopped_run(tmp_path, stage, stage_log="[ERROR RSZ-0060] Max buffer count reached.\n"):
    run = tmp_path / "run"
    logs = run / layout_hold_fault.LOGS
    logs.mkdir(parents=True)
    (run / "flow" / "flow.log").write_text("Running cts.tcl\n" + STOP_LINES.format(stage=stage))
    if stage_log is not None:
        (logs / f"{stage}.log").write_text("repair_timing -hold_margin 10\n" + stage_log)
    return run


@pytest.mark.parametrize("hold, caught", [("-0.01200", True), ("0.02580", False), ("0.00000", False)])
def test_hold_fault_judges_the_slack(tmp_path, hold, caught):
    output = f"setup_slack_ns = 0.01750\nhold_slack_ns = {hold}\nroute_violations = 0\n"
    judged = layout_hold_fault.verdict(0, output, tmp_path)
    assert judged[0] is caught
    assert judged[1] == ("flow_hold below 0" if caught else "flow_hold at or above 0")
    assert layout_hold_fault.hold_slack(output) == float(hold)


@pytest.mark.parametrize("output", [
    "setup_slack_ns = 0.01750\n",
    "hold_slack_ns = -0.01\nhold_slack_ns = -0.01\n",
    "hold_slack_ns = nan\n",
    "hold_slack_ns = -0,012\n",
    "hold_slack_ns = -inf\n",
])
def test_hold_fault_missing_or_garbled_slack_fails(tmp_path, output):
    with pytest.raises(layout_hold_fault.FaultError):
        layout_hold_fault.verdict(0, output, tmp_path)


def test_hold_fault_stop_on_hold_repair_is_a_catch(tmp_path):
    run = stopped_run(tmp_path, "4_1_cts")
    caught, rule, seen = layout_hold_fault.verdict(1, "[flow] failed: the flow script failed\n", run)
    assert (caught, rule) == (True, "the flow stopped on hold repair")
    assert seen == "4_1_cts: [ERROR RSZ-0060] Max buffer count reached."


def test_hold_fault_names_the_stage_of_the_file_target():
    text = STOP_LINES.format(stage="5_1_grt")
    assert layout_hold_fault.stopped_stage(text) == "5_1_grt"


@pytest.mark.parametrize("stage, stage_log, match", [
    ("3_1_place_gp_skip_io", "[ERROR GPL-0301] Utilization 534.642 % exceeds 100%.\n", "without hold repair"),
    ("4_1_cts", "[ERROR CTS-0001] no clock nets\n", "without a resizer error"),
    ("5_1_grt", None, "left no"),
])
def test_hold_fault_other_stops_fail(tmp_path, stage, stage_log, match):
    run = stopped_run(tmp_path, stage, stage_log)
    with pytest.raises(layout_hold_fault.FaultError, match=match):
        layout_hold_fault.verdict(1, "", run)


def test_hold_fault_without_a_flow_log_fails(tmp_path):
    with pytest.raises(layout_hold_fault.FaultError, match="flow.log"):
        layout_hold_fault.verdict(1, "", tmp_path / "run")
    (tmp_path / "run" / "flow").mkdir(parents=True)
    (tmp_path / "run" / "flow" / "flow.log").write_text("flow: the stock flow failed\n")
    with pytest.raises(layout_hold_fault.FaultError, match="no failed stage"):
        layout_hold_fault.verdict(1, "", tmp_path / "run")


@pytest.mark.parametrize("patch", ["layout_core_utilization.patch", "layout_hold_multicycle.patch"])
def test_layout_patches_apply_to_the_tree(patch):
    print(f"applying {patch} without writing")
    text = (FAULTS / patch).read_text()
    assert text.startswith("# Deliberate test bug for sign-off, not a fix:")
    checked = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "--input", str(FAULTS / patch)],
                             cwd=layout_hold_fault.ROOT, capture_output=True, text=True)
    assert checked.returncode == 0, checked.stdout + checked.stderr
