"""Slicer offset bench tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
import lane  # noqa: E402
import measure  # noqa: E402
import slicer  # noqa: E402

PERIOD = slicer.PERIOD


def expression_value(text, time):
    """Value of a bench expression of time, with the functions that ngspice gives it."""
    names = {"floor": math.floor, "pow": pow, "tanh": math.tanh, "u": lambda x: float(x > 0), "time": time}
    return eval(text, {"__builtins__": {}}, names)


def search_table(search, instances, thresholds, decisions=None, step=0.5e-12):
    """Accumulators that a search on the given thresholds would leave, with each move in its window.

    decisions, if given, replaces the decision of an instance at a cycle by a
    factor (1 or -1 for a rail-to-rail one).
    """
    time = np.arange(0.0, search.stop + step, step)
    table = {"time": time}
    for entry, threshold in zip(instances, thresholds):
        seed, name, code, preset = entry
        level, trace = 0.0, np.zeros(time.size)
        for index in range(search.cycles):
            sign = -1.0 if preset + level > threshold else 1.0
            sign *= (decisions or {}).get((entry[:3], index), 1.0)
            level += sign * search.step(index)
            start = (index + 1) * PERIOD + slicer.GATE_RISE
            trace[time >= start] = level
        table[f"v(acc_{slicer.instance_name(seed, name, code)})"] = trace
    return table


# search schedule
def test_search_steps_halve_from_the_first_step():
    print("step sizes, reach and read times of a 9-cycle search")
    search = slicer.Search(0.064, 9)
    assert search.step(0) == pytest.approx(0.064)
    assert search.last_step == pytest.approx(0.25e-3)
    assert search.reach == pytest.approx(0.128 - 0.25e-3)
    reads = search.read_times()
    assert reads.size == 10
    assert reads[0] == pytest.approx(slicer.READ_AFTER)
    assert np.allclose(np.diff(reads), PERIOD)


def test_step_expression_moves_once_per_period_after_the_first_decision():
    print("the step source gives each period its step, and none before or after")
    search = slicer.Search(0.004, 6)
    text = search.step_expression()
    middle = [expression_value(text, (period + 0.25) * PERIOD) for period in range(9)]
    assert middle == pytest.approx([0, 0.004, 0.002, 0.001, 0.0005, 0.00025, 0.000125, 0, 0])


def test_update_window_integrates_to_its_area_inside_the_precharge_phase():
    print("the update window's area, and its level at the clock edge and at the read")
    text = slicer.window_expression(slicer.GATE_RISE, slicer.GATE_FALL, slicer.GATE_EDGE)
    grid = np.linspace(0, PERIOD, 5001)
    values = np.array([expression_value(text, t) for t in grid])
    assert np.trapezoid(values, grid) == pytest.approx(slicer.GATE_AREA, rel=1e-3)
    assert expression_value(text, 0.0) < 1e-4
    assert expression_value(text, slicer.READ_AFTER) < 1e-3
    late = grid >= slicer.CLOCK_RISE - slicer.CLOCK_EDGE / 2
    assert np.trapezoid(values[late], grid[late]) < 1e-3 * slicer.GATE_AREA
    assert expression_value(text, (slicer.GATE_RISE + slicer.GATE_FALL) / 2) == pytest.approx(1.0, abs=1e-3)
    assert slicer.GATE_FALL + slicer.GATE_EDGE / 2 < slicer.CLOCK_RISE - slicer.CLOCK_EDGE / 2


def test_search_budget_covers_the_ends_and_resolves_the_flip():
    print("the end search reaches past the largest start distance and the flip search resolves a step")
    assert slicer.ENDS_SEARCH.reach > 0.1
    assert slicer.ENDS_SEARCH.last_step <= 0.25e-3
    assert slicer.FLIP_SEARCH.last_step <= 0.125e-3
    with pytest.raises(measure.MeasureError):
        slicer.Search(0.0, 5)
    with pytest.raises(measure.MeasureError):
        slicer.Search(0.004, 1)


# threshold read-back
INSTANCES = [(1, "d0", 32, 0.0), (2, "e1", 0, -0.112), (3, "d1", 63, 0.1085)]


def test_thresholds_come_back_from_the_accumulators():
    print("three searches on known thresholds, each inside the last step")
    search = slicer.ENDS_SEARCH
    truth = [0.0231, -0.0574, 0.1497]
    found = slicer.thresholds(search_table(search, INSTANCES, truth), INSTANCES, search)
    for entry, value in zip(INSTANCES, truth):
        assert abs(found[entry[:3]] - value) <= search.last_step
    assert found[(1, "d0", 32)] == pytest.approx(0.02325)


def test_thresholds_keep_their_sign_and_preset():
    print("a negative threshold and a preset far from zero")
    search = slicer.FLIP_SEARCH
    instances = [(1, "e0", 40, 0.0256), (1, "e1", 40, -0.0031)]
    truth = [0.0244, -0.0050]
    found = slicer.thresholds(search_table(search, instances, truth), instances, search)
    assert found[(1, "e0", 40)] == pytest.approx(0.0244, abs=search.last_step)
    assert found[(1, "e1", 40)] == pytest.approx(-0.0050, abs=search.last_step)


def test_a_search_at_the_edge_of_its_reach_fails():
    print("thresholds just beyond either end of the reach")
    search = slicer.FLIP_SEARCH
    for miss in (1.01, -1.01):
        instances = [(1, "d0", 30, 0.0)]
        table = search_table(search, instances, [miss * search.reach])
        with pytest.raises(measure.MeasureError, match="edge"):
            slicer.thresholds(table, instances, search)


def test_a_decision_off_the_rails_fails():
    print("one update of half its step, as from a latch that did not resolve")
    search = slicer.FLIP_SEARCH
    instances = [(2, "d1", 33, 0.001)]
    table = search_table(search, instances, [0.0015], decisions={((2, "d1", 33), 3): 0.5})
    with pytest.raises(measure.MeasureError, match="rails"):
        slicer.thresholds(table, instances, search)
    stuck = search_table(search, instances, [0.0015], decisions={((2, "d1", 33), 0): 0.0})
    with pytest.raises(measure.MeasureError):
        slicer.thresholds(stuck, instances, search)


def test_missing_or_garbled_accumulators_fail():
    print("a missing column, a non-finite sample and a table that ends early")
    search = slicer.FLIP_SEARCH
    instances = [(1, "d0", 31, 0.0)]
    table = search_table(search, instances, [0.0007])
    with pytest.raises(measure.MeasureError):
        slicer.thresholds({"time": table["time"]}, instances, search)
    garbled = dict(table)
    garbled["v(acc_s1d0c31)"] = table["v(acc_s1d0c31)"].copy()
    garbled["v(acc_s1d0c31)"][100] = np.nan
    with pytest.raises(measure.MeasureError):
        slicer.thresholds(garbled, instances, search)
    short = {key: value[: value.size // 2] for key, value in table.items()}
    with pytest.raises(measure.MeasureError):
        slicer.thresholds(short, instances, search)


# trim code choice
def test_next_code_follows_the_chord_to_zero():
    print("a threshold rising 3.4375 mV per code from -100 mV, 10 mV at code 32")
    measured = {0: -0.100, 32: 0.010, 63: 0.110}
    code, guess = slicer.next_code(measured)
    assert code == 29
    assert guess == pytest.approx(0.010 - 3 * 0.110 / 32)
    measured[29] = -0.0003
    code, guess = slicer.next_code(measured)
    assert code == 30
    assert guess == pytest.approx(-0.0003 + 0.0103 / 3)
    measured[30] = 0.0031
    assert slicer.next_code(measured) is None
    assert slicer.flip_codes(measured) == (29, 30)


def test_next_code_moves_up_for_a_negative_offset():
    print("a -20 mV offset is trimmed upwards")
    measured = {0: -0.130, 32: -0.020, 63: 0.088}
    code, _ = slicer.next_code(measured)
    assert code == 38
    measured[38] = 0.0006
    code, _ = slicer.next_code(measured)
    assert code == 37


def test_trimmed_keeps_the_closer_code_in_either_order():
    print("the closer of the two codes around zero, below and above")
    assert slicer.trimmed({0: -0.1, 29: -0.0003, 30: 0.0031, 63: 0.1}) == (29, -0.0003)
    assert slicer.trimmed({0: -0.1, 29: -0.0031, 30: 0.0003, 63: 0.1}) == (30, 0.0003)


def test_trimmed_needs_two_adjacent_codes_around_zero():
    print("codes around zero two apart, and a threshold on zero itself")
    with pytest.raises(measure.MeasureError, match="adjacent"):
        slicer.trimmed({0: -0.1, 29: -0.0003, 31: 0.0061, 63: 0.1})
    assert slicer.trimmed({0: -0.1, 31: 0.0, 32: 0.0035, 63: 0.1}) == (31, 0.0)


def test_code_choice_rejects_a_falling_or_out_of_range_transfer():
    print("a threshold that falls with the code, zero beyond either end, and a non-finite threshold")
    with pytest.raises(measure.MeasureError, match="rise"):
        slicer.next_code({0: 0.1, 32: 0.01, 63: -0.1})
    with pytest.raises(measure.MeasureError, match="beyond"):
        slicer.next_code({0: 0.002, 32: 0.11, 63: 0.2})
    with pytest.raises(measure.MeasureError, match="beyond"):
        slicer.next_code({0: -0.2, 32: -0.11, 63: -0.001})
    with pytest.raises(measure.MeasureError):
        slicer.next_code({0: -0.1, 32: float("nan"), 63: 0.1})
    with pytest.raises(measure.MeasureError):
        slicer.predicted({32: 0.01, 63: 0.1})


# range and step
def test_trim_range_is_the_smallest_shift_in_either_order():
    print("two samples, the smaller shift towards code 63 in the second")
    first = {0: -0.110, 32: 0.002, 63: 0.108}
    second = {0: -0.060, 32: 0.047, 63: 0.146}
    assert slicer.trim_range({(1, "d0"): first, (3, "d0"): second}) == (pytest.approx(0.099), ((3, "d0"), 63))
    assert slicer.trim_range({(3, "d0"): second, (1, "d0"): first}) == (pytest.approx(0.099), ((3, "d0"), 63))
    towards_zero = {0: -0.050, 32: 0.047, 63: 0.150}
    assert slicer.trim_range({(1, "e0"): towards_zero, (1, "d0"): first}) == (pytest.approx(0.097), ((1, "e0"), 0))


def test_trim_range_counts_a_reversed_shift_as_negative():
    print("a trim that moves the threshold the wrong way")
    value, key = slicer.trim_range({(2, "e1"): {0: 0.110, 32: 0.0, 63: -0.110}})
    assert value == pytest.approx(-0.110)


def test_trim_range_rejects_missing_or_garbled_samples():
    print("no samples, a missing end and a non-finite end")
    with pytest.raises(measure.MeasureError):
        slicer.trim_range({})
    with pytest.raises(measure.MeasureError):
        slicer.trim_range({(1, "d0"): {0: -0.1, 32: 0.0}})
    with pytest.raises(measure.MeasureError):
        slicer.trim_range({(1, "d0"): {0: -0.1, 32: 0.0, 63: float("inf")}})


def test_middle_step_runs_to_the_farther_code():
    print("steps from code 32 to codes below and above it")
    measured = {28: -0.0004, 29: 0.0031, 32: 0.0136, 36: 0.0280, 37: 0.0316}
    assert slicer.middle_step(measured, (28, 29)) == pytest.approx(0.0035)
    assert slicer.middle_step(measured, (29, 28)) == pytest.approx(0.0035)
    assert slicer.middle_step(measured, (36, 37)) == pytest.approx(0.0036)
    with pytest.raises(measure.MeasureError):
        slicer.middle_step(measured, (32,))
    with pytest.raises(measure.MeasureError):
        slicer.middle_step({29: 0.0, 30: 0.003}, (29, 30))


def test_worst_offset_in_either_order():
    print("the worst of two samples' offsets, either first")
    assert measure.worst({(1, "d0"): 0.0011, (2, "e0"): -0.0019}) == ((2, "e0"), -0.0019)
    assert measure.worst({(2, "e0"): -0.0019, (1, "d0"): 0.0011}) == ((2, "e0"), -0.0019)


# netlists
def test_instance_ties_the_code_msb_first_and_loads_every_net_once():
    print("code 37 on the trim pins, the draw on the slicer, and one wire load per bench net")
    mismatch = lane.draw_mismatch(2)
    lines = slicer.instance_lines(2, "e0", 37, 0.0012, mismatch, 0.505)
    name = "s2e0c37"
    ties = {line.split()[1]: line.split()[2] for line in lines if line.startswith("rtie_")}
    assert ties == {f"t5_{name}": "vddd", f"t4_{name}": "0", f"t3_{name}": "0",
                    f"t2_{name}": "vddd", f"t1_{name}": "0", f"t0_{name}": "vddd"}
    dac = next(line for line in lines if line.startswith(f"xt_{name}"))
    assert dac.split()[1:7] == [f"t{bit}_{name}" for bit in range(5, -1, -1)]
    cell = next(line for line in lines if line.startswith(f"x_{name}"))
    assert f"dvp={mismatch['dv_e0p']:.6g}" in cell and f"dvtn={mismatch['dv_e0tn']:.6g}" in cell
    loads = [line.split()[1] for line in lines if line.startswith("cw_")]
    assert sorted(loads) == sorted(set(loads))
    for net in ("clk", "inp", "inn", "trp", "trn", "load", "t0", "t5"):
        assert f"{net}_{name}" in loads
    devices = [line for line in lines if line[:1].lower() == "n"]
    assert devices and all(line.startswith("nl") and "l=20n nfin=1" in line for line in devices)
    assert any(line.startswith(".ic") for line in lines)
    assert any(f"V=0.50500+0.5*(0.0012+v(acc_{name}))" in line for line in lines)
    with pytest.raises(measure.MeasureError):
        slicer.instance_lines(2, "e0", 64, 0.0, mismatch, 0.505)


def test_header_value_reads_the_corner():
    print("vdd and wire from a corner header, and a header without them")
    header = "* ss wire=2\n.param vdd=0.665\n.param wire=2\n.param rscale=bad\n"
    assert slicer.header_value(header, "vdd") == pytest.approx(0.665)
    assert slicer.header_value(header, "wire") == 2
    for name in ("cscale", "rscale"):
        with pytest.raises(measure.MeasureError):
            slicer.header_value(header, name)


# failures end the bench with a non-zero exit
TABLE_FROM_DECK = """deck="$2"
table=$(sed -n 's/^wrdata \\([^ ]*\\) .*/\\1/p' "$deck")
"""
COUNTS = "echo 'Total iterations = 40'; echo 'Transient timepoints = 0'; echo 'Circuit Equations = 300'\n"
FAKE_NGSPICE = {
    "fails": "exit 1\n",
    "writes nothing": "exit 0\n",
    "gives a common mode and then no table": "echo 'common = 5.1e-01'\n" + COUNTS,
    "writes a garbled table": TABLE_FROM_DECK + "echo 'common = 5.1e-01'\n" + COUNTS
    + '[ -n "$table" ] && printf \'time v(acc_s1d0c32)\\n0 nan\\n1e-9 0.1\\n\' > "$table"\nexit 0\n',
}


@pytest.mark.parametrize("fault", sorted(FAKE_NGSPICE))
def test_bench_exits_non_zero_when_a_run_fails(tmp_path, fault):
    print(f"the bench on an ngspice that {fault}")
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\n" + FAKE_NGSPICE[fault])
    fake.chmod(0o755)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PATH"] = f"{tools}{os.pathsep}{environment['PATH']}"
    ran = subprocess.run([sys.executable, str(BENCH / "slicer.py"), "--corner", "tt", "--dir",
                          str(tmp_path / "run")], capture_output=True, text=True, env=environment)
    assert ran.returncode != 0
    assert "trimmed_offset_mv =" not in ran.stdout
    assert "slicer bench failed" in ran.stderr


def test_bench_refuses_an_unknown_corner(tmp_path):
    print("a corner that no table holds")
    ran = subprocess.run([sys.executable, str(BENCH / "slicer.py"), "--corner", "nokit_tt", "--dir",
                          str(tmp_path / "run")], capture_output=True, text=True,
                         env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")})
    assert ran.returncode != 0
    assert "slicer bench failed" in ran.stderr
