"""Interpolator bench tests"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import lane  # noqa: E402
import pi  # noqa: E402
import pi_code  # noqa: E402
import pi_lines  # noqa: E402
import spicerun  # noqa: E402

PERIOD = pi.PERIOD
STEP = pi.STEP
MISMATCH = lane.draw_mismatch(1)


def square_clock(phases, start=0.0, high=PERIOD / 2):
    """Rising and falling edges of a clock, one rising edge a period at the given delays
    after the I rise."""
    rises = np.array([start + pi.I_CROSSING + index * PERIOD + delay for index, delay in enumerate(phases)])
    return rises, rises + high


def table_of(waves, step=0.25e-12):
    """A table of square waves with 5 ps linear edges from (node, rises, falls)."""
    stop = max(max(rises.max(), falls.max()) for _, rises, falls in waves) + 2 * PERIOD
    time = np.arange(0.0, stop, step)
    table = {"time": time}
    for node, rises, falls in waves:
        edges = sorted([(edge, 1.0) for edge in rises] + [(edge, 0.0) for edge in falls])
        level = 1.0 - edges[0][1]
        wave = np.full(time.shape, level)
        for edge, target in edges:
            ramp = np.clip((time - edge) / 5e-12 + 0.5, 0.0, 1.0)
            wave = np.where(time >= edge - 2.5e-12, level + (target - level) * ramp, wave)
            level = target
        table[f"v({node})"] = 0.7 * wave
    return table


# plans
def test_sweep_reads_every_code_at_the_end_of_its_hold():
    print("checking the sweep plan")
    plan = pi.sweep_plan()
    assert len(plan["windows"]) == len(plan["checks"]) == pi.CODES
    data, edge = plan["updates"]["data"], plan["updates"]["edge"]
    assert len(data) == len(edge) == pi.CODES - 1 + 3
    state = pi_code.lines_of(0)
    for (time, after), (other, _) in zip(data, edge):
        assert time == other
        pi_code.check_update(state, after)
        state = after
    assert state == pi_code.lines_of(63)
    times = np.array([time for time, _ in data])
    for code, ((low, high), (check_low, check_high)) in enumerate(zip(plan["windows"], plan["checks"])):
        assert high - low == pytest.approx(PERIOD) and low - check_low == pytest.approx(PERIOD)
        before = times[times < low]
        if before.size:
            assert check_low - before[-1] > PERIOD
        later = times[times >= low]
        assert (later.size == 0 and high <= plan["stop"]) or high < later[0]
    assert plan["windows"][0][1] == pytest.approx(pi.START_PERIODS * PERIOD - pi.GUARD)


def test_supply_plan_reads_each_code_from_its_update():
    plan = pi.supply_plan()
    assert len(plan["windows"]) == pi.CODES + 1
    times = [time for time, _ in plan["updates"]]
    assert times[0] == pytest.approx(plan["windows"][1][0])
    assert plan["windows"][-1][0] == pytest.approx(plan["windows"][-2][0] + PERIOD)
    assert plan["updates"][-1][1] == pi_code.lines_of(63)


def test_edge_code_follows_the_data_code_by_16():
    plan = pi.sweep_plan()
    data, edge = pi_code.lines_of(0), pi_code.lines_of(16)
    for (_, data_state), (_, edge_state) in zip(plan["updates"]["data"], plan["updates"]["edge"]):
        data, edge = data_state, edge_state
        assert (pi_code.code_of(*edge) - pi_code.code_of(*data)) % 64 in (15, 16, 17)
    assert pi_code.code_of(*edge) == 15


def test_walk_goes_up_round_and_back_down_one_line_at_a_time():
    print("checking the walk plan")
    plan = pi.walk_plan()
    assert len(plan["updates"]) == 2 * (64 + 4)
    steps = [step for _, _, step in plan["updates"]]
    half = len(steps) // 2
    assert sum(steps[:half]) == pytest.approx(PERIOD)
    assert sum(steps[half:]) == pytest.approx(-PERIOD)
    assert steps.count(0.0) == 8
    assert plan["updates"][half - 1][1] == pi_code.lines_of(0)
    assert plan["updates"][-1][1] == pi_code.lines_of(0)
    times = [time for time, _, _ in plan["updates"]]
    assert np.allclose(np.diff(times), pi.WALK_SPACING)
    assert pi.PERIOD < pi.WALK_SPACING < 1.5 * pi.PERIOD


def test_commanded_step_up_down_and_sign():
    assert pi.commanded_step(pi_code.lines_of(3), pi_code.lines_of(4)) == pytest.approx(STEP)
    assert pi.commanded_step(pi_code.lines_of(4), pi_code.lines_of(3)) == pytest.approx(-STEP)
    middle = pi_code.walk(15, 16)[1]
    assert pi.commanded_step(middle, pi_code.lines_of(16)) == 0.0
    assert pi.commanded_step(pi_code.lines_of(63), pi_code.walk(63, 0)[1]) == pytest.approx(STEP)
    with pytest.raises(pi.BenchError):
        pi.commanded_step(pi_code.lines_of(3), pi_code.lines_of(5))


def test_line_sources_step_each_changed_line_once():
    updates = [(1e-9, pi_code.walk(15, 16)[1]), (1.1e-9, pi_code.lines_of(16))]
    lines = pi.line_sources("pd", pi_code.lines_of(15), updates, 0.7)
    sources = {line.split()[0]: line for line in lines if line.startswith("b")}
    assert sources["bpdt15"] == "bpdt15 pdt15 0 V=0.7*(0+0.5*(1+tanh((time-1.00000e-09)/3e-12)))"
    assert sources["bpdsi"].endswith("+0.5*(1+tanh((time-1.10000e-09)/3e-12)))")
    assert sources["bpdt0"] == "bpdt0 pdt0 0 V=0.7*(1)"
    assert sources["bpdsq"] == "bpdsq pdsq 0 V=0.7*(0)"
    assert sum(line.startswith("cw_") for line in lines) == 18
    down = pi.line_sources("pd", pi_code.lines_of(16), [(1e-9, pi_code.lines_of(17))], 0.7)
    assert "-0.5*(1+tanh((time-1.00000e-09)" in [line for line in down if line.startswith("bpdt15")][0]
    with pytest.raises(pi.BenchError):
        pi.line_sources("pd", pi_code.lines_of(3), [(1e-9, pi_code.lines_of(4)), (1.005e-9, pi_code.lines_of(3))], 0.7)


# decks
def devices(text):
    return [line for line in text.splitlines() if line[:1].lower() == "n"]


def test_decks_hold_the_lane_connection_and_named_sized_devices():
    print("checking the decks")
    sweep, _ = pi.sweep_deck(MISMATCH, 50e-6, 0.7)
    supply, _ = pi.supply_deck(MISMATCH, 50e-6, 0.7)
    walk, _ = pi.walk_deck(MISMATCH, 50e-6, 0.7)
    for text in (sweep, supply, walk):
        for line in devices(text):
            assert re.search(r" (n|p)mos_s?lvt l=(20|40)n nfin=\d+ ", line + " "), line
            assert "$" in line, line
        for line in text.splitlines():
            if line[:1].lower() == "c" and not line.startswith("cl_"):
                assert "0.15f*wire" in line, line
        assert "nbias nb_pi nb_pi 0 0 nmos_lvt l=40n nfin=4" in text
        assert text.count("r_ic ic_src ic 50") == 1
    assert sweep.count(" pi dvi=") == 2 and " 0 clkdiv" not in sweep
    assert f"dvi={MISMATCH['dv_pei']:.6g} dvq={MISMATCH['dv_peq']:.6g}" in sweep
    assert "cl_dclk_e dclk_e 0 1f" in sweep
    assert supply.count(f"pi dvi={MISMATCH['dv_pdi']:.6g} dvq={MISMATCH['dv_pdq']:.6g}") == 2
    assert "vpi_r vpi_r 0 0.73" in supply and "vpi_d vpi_d 0 0.7" in supply
    assert walk.count(" pi dvi=") == 1 and "xdiv_d dclk_d dclkb_d c4 c4b c2 c2b vdiv_d 0 clkdiv" in walk
    assert "optran" in walk and "optran" not in sweep
    assert "{max_step}" in sweep and spicerun.EFFORT_CONTROL in sweep


def test_bias_deck_prints_the_mirror_current():
    text = pi.bias_deck()
    assert "xbias nb_fe nb_pi vdda 0 bias_gen" in text and "print bias_pi" in text


def test_header_vdd(tmp_path):
    (tmp_path / "header.spice").write_text("* ss\n.param vdd=0.665\n.param wire=2\n")
    assert pi.header_vdd(tmp_path) == pytest.approx(0.665)
    (tmp_path / "header.spice").write_text("* ss\n.param wire=2\n")
    with pytest.raises(pi.BenchError):
        pi.header_vdd(tmp_path)


def test_stalled_transient_is_rerun_at_the_next_step(monkeypatch, tmp_path):
    seen = []

    def fake_run(text, work, name):
        seen.append(re.search(r"tran 1p \S+ 0 (\S+)", text).group(1))
        if len(seen) == 1:
            raise spicerun.SimError("doAnalyses: TRAN:  Timestep too small")
        return {}, "Total iterations = 10\nTransient timepoints = 5\nCircuit Equations = 7\n"

    monkeypatch.setattr(spicerun, "run", fake_run)
    counts = pi.run_transient("tran 1p 1n 0 {max_step}\n", tmp_path, "x", ("10p", "9p"))
    assert seen == ["10p", "9p"] and counts["step"] == "9p" and counts["timepoints"] == 5

    def broken(text, work, name):
        raise spicerun.SimError("exit code 1; Error: unknown subckt")

    monkeypatch.setattr(spicerun, "run", broken)
    with pytest.raises(spicerun.SimError):
        pi.run_transient("tran 1p 1n 0 {max_step}\n", tmp_path, "x", ("10p", "9p"))


# edges and tables
def test_cubic_crossing_of_a_coarsely_sampled_edge():
    # a cubic edge is found exactly, and a line through two points misses it
    time = np.arange(0.0, 100e-12, 8e-12) + 3e-12
    value = 0.35 + 0.35 * ((time - 50e-12) / 20e-12) ** 3
    rise = pi.crossings(time, value, 0.5, True)
    exact = 50e-12 + 20e-12 * (0.15 / 0.35) ** (1 / 3)
    assert rise[0] == pytest.approx(exact, abs=0.2e-12)
    assert abs(pi.measure.crossings(time, value, 0.5, True)[0] - exact) > 0.5e-12
    assert pi.crossings(time, 0.7 - value, 0.2, False)[0] == pytest.approx(exact, abs=0.2e-12)
    assert pi.crossings(time, np.minimum(value, 0.4), 0.5, True).size == 0


def test_crossings_of_straight_edges_on_shifted_grids():
    print("measuring straight edges on shifted sample grids")
    for shift in (0.0, 0.1, 0.25, 0.5, 0.73, 0.999):
        table = table_of([("clk", np.array([40e-12, 165e-12]), np.array([102.5e-12, 227.5e-12]))])
        time = table["time"] + shift * 0.25e-12
        wave = table["v(clk)"]
        rises = pi.crossings(time, wave, 0.35, True)
        falls = pi.crossings(time, wave, 0.35, False)
        assert rises == pytest.approx(np.array([40e-12, 165e-12]) + shift * 0.25e-12, abs=0.02e-12)
        assert falls == pytest.approx(np.array([102.5e-12, 227.5e-12]) + shift * 0.25e-12, abs=0.02e-12)


def test_crossing_where_the_level_lands_on_a_sample():
    print("measuring a level that lands on a sample")
    time = np.arange(0.0, 80e-12, 2e-12)
    value = np.clip((time - 30e-12) / 20e-12, 0.0, 1.0) * 0.7
    level = value[20]
    assert pi.crossings(time, value, level, True) == pytest.approx([40e-12], abs=0.02e-12)
    assert pi.crossings(time, 0.7 - value, 0.7 - level, False) == pytest.approx([40e-12], abs=0.02e-12)
    assert pi.crossings(time[::-1].max() - time[::-1], value[::-1], level, False) == pytest.approx(
        [time.max() - 40e-12], abs=0.02e-12)


def test_crossing_of_a_curved_edge_with_a_known_answer():
    print("measuring a tanh edge on a coarse grid")
    for shift in (0.0, 0.3, 0.6, 0.9):
        time = np.arange(0.0, 200e-12, 4e-12) + shift * 4e-12
        value = 0.35 + 0.35 * np.tanh((time - 97e-12) / 12e-12)
        exact = 97e-12 + 12e-12 * np.arctanh(0.1 / 0.35)
        rise = pi.crossings(time, value, 0.45, True)
        assert rise.size == 1
        assert abs(pi.measure.crossings(time, value, 0.45, True)[0] - exact) > 0.03e-12
        assert rise[0] == pytest.approx(exact, abs=0.02e-12)
        assert pi.crossings(time, 0.7 - value, 0.25, False)[0] == pytest.approx(exact, abs=0.02e-12)


def test_one_edge_takes_the_first_edge_from_the_window():
    edges = np.array([10e-12, 135e-12, 260e-12])
    assert pi.one_edge(edges, 100e-12, 225e-12, "x") == pytest.approx(135e-12)
    assert pi.one_edge(edges, 136e-12, 261e-12, "x") == pytest.approx(135e-12)
    assert pi.one_edge(edges, 134e-12, 259e-12, "x") == pytest.approx(135e-12)
    with pytest.raises(pi.BenchError):
        pi.one_edge(np.array([100e-12, 130e-12]), 90e-12, 215e-12, "glitch")
    with pytest.raises(pi.BenchError):
        pi.one_edge(edges, 300e-12, 425e-12, "none")


def test_unwrap_and_fold():
    delays = (100e-12 + np.arange(64) * STEP) % PERIOD
    assert np.allclose(np.diff(pi.unwrap(delays)), STEP)
    assert pi.folded(PERIOD - 1e-12) == pytest.approx(-1e-12)
    assert pi.outside(3.0, 1.0, 2.0) == 1.0
    assert pi.outside(0.0, 2.0, 1.0) == 1.0
    assert pi.outside(1.5, 2.0, 1.0) == 0.0


def test_ideal_line_has_no_inl():
    result = pi.phase_figures(40e-12 + np.arange(64) * STEP)
    assert result["inl_deg"] == pytest.approx(0.0, abs=1e-9)
    assert result["min_step_deg"] == pytest.approx(5.625)


def test_bump_gives_known_inl_and_a_reversal():
    delays = 40e-12 + np.arange(64) * STEP
    delays[10] += 4e-12
    result = pi.phase_figures(delays)
    bump = 4e-12 / PERIOD * 360
    assert result["inl_deg"] == pytest.approx(bump * 63 / 64, rel=1e-6)
    assert result["inl_code"] == 10
    assert result["min_step_deg"] == pytest.approx(5.625 - bump, rel=1e-6)
    assert result["min_step_code"] == 10


def test_wrap_step_counts_in_the_smallest_step():
    delays = 40e-12 + np.arange(64) * STEP
    delays[63] += 1.5 * STEP
    result = pi.phase_figures(delays)
    assert result["min_step_deg"] == pytest.approx(5.625 - 1.5 * 5.625)
    assert result["min_step_code"] == 63


def test_slope_error_of_two_and_reversed_sweep_are_caught():
    assert pi.phase_figures(pi.unwrap((np.arange(64) * STEP * 2) % PERIOD))["inl_deg"] > 90
    assert pi.phase_figures(pi.unwrap((-np.arange(64) * STEP) % PERIOD))["min_step_deg"] < 0


def test_short_or_garbled_tables_fail():
    with pytest.raises(pi.BenchError):
        pi.phase_figures(np.arange(63) * STEP)
    delays = np.arange(64) * STEP
    delays[5] = np.nan
    with pytest.raises(pi.BenchError):
        pi.phase_figures(delays)
    with pytest.raises(pi.BenchError):
        pi.duty_figures(np.full(10, PERIOD / 2))


@pytest.mark.parametrize("order", [1, -1])
def test_duty_takes_the_worst_code_either_way(order):
    high = np.full(64, PERIOD / 2)
    high[7] += 1e-12 * order
    high[40] -= 3e-12 * order
    result = pi.duty_figures(high)
    assert result["duty_error_ps"] == pytest.approx(3.0)
    assert result["duty_code"] == 40


@pytest.mark.parametrize("first_big", [True, False])
def test_worst_output_in_either_order(first_big):
    values = {"clk_d": {"x": 3.0}, "clk_e": {"x": 1.0}}
    if not first_big:
        values = dict(reversed(list(values.items())))
    assert pi.worst(values, "x") == (3.0, "clk_d")
    assert pi.worst(values, "x", min) == (1.0, "clk_e")
    with pytest.raises(pi.BenchError):
        pi.worst({}, "x")


def settled_edges(plan, move=0.0):
    """An edge 20 ps into every check and read window, the read one moved at code 30."""
    checks = [low + 20e-12 for low, _ in plan["checks"]]
    reads = [low + 20e-12 for low, _ in plan["windows"]]
    reads[30] += move
    return np.sort(np.array(checks + reads))


@pytest.mark.parametrize("sign", [1, -1])
def test_sweep_edges_must_have_settled(sign):
    plan = pi.sweep_plan()
    edges, move = pi.sweep_edges(settled_edges(plan, 0.1e-12 * sign), plan, "x")
    assert move == pytest.approx(0.1e-12 * sign)
    assert edges[30] == pytest.approx(plan["windows"][30][0] + 20.1e-12 if sign > 0 else plan["windows"][30][0] + 19.9e-12)
    with pytest.raises(pi.BenchError):
        pi.sweep_edges(settled_edges(plan, 0.6e-12 * sign), plan, "x")


def test_sweep_tables_give_phase_and_high_time_of_square_waves():
    print("measuring a sweep of square waves")
    plan = pi.sweep_plan()
    starts = np.array([pi.START_PERIODS * PERIOD + code * pi.SWEEP_HOLD for code in range(63)])
    rises = []
    def clock(delay):
        rises, code = [], 0
        for count in range(int(plan["stop"] / PERIOD) + 1):
            edge = count * PERIOD + pi.I_CROSSING + delay
            code = max(code, int(np.searchsorted(starts, edge + code * STEP)))
            rises.append(edge + code * STEP)
        return np.array(rises)

    rises, complement = clock(30e-12), clock(92.5e-12)
    table = table_of([("clk_d", rises, rises + 60e-12), ("clk_db", complement, complement + 65e-12)])
    result = pi.sweep_tables(table, plan, 0.35, ["clk_d", "clk_db"])
    assert np.allclose(np.diff(result["clk_d"]["phase"]), STEP, atol=0.02e-12)
    assert result["clk_d"]["phase"][0] == pytest.approx(30e-12, abs=0.02e-12)
    assert pi.duty_figures(result["clk_d"]["high"])["duty_error_ps"] == pytest.approx(2.5, abs=0.02)
    assert pi.duty_figures(result["clk_db"]["high"])["duty_error_ps"] == pytest.approx(2.5, abs=0.02)
    assert result["clk_db"]["phase"][0] == pytest.approx(92.5e-12, abs=0.02e-12)


def test_read_waves_refuses_missing_short_or_garbled_tables(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("time v(clk_d)\n0 0.1\n1e-12 0.2\n")
    assert pi.read_waves(path, ["v(clk_d)"], 1e-12)["v(clk_d)"][1] == pytest.approx(0.2)
    with pytest.raises(pi.BenchError):
        pi.read_waves(path, ["v(clk_d)"], 5e-12)
    with pytest.raises(pi.BenchError):
        pi.read_waves(path, ["v(clk_e)"], 1e-12)
    with pytest.raises(pi.BenchError):
        pi.read_waves(tmp_path / "missing.dat", ["v(clk_d)"], 1e-12)
    path.write_text("time v(clk_d)\n0 0.1\n1e-12 nan\n")
    with pytest.raises(pi.BenchError):
        pi.read_waves(path, ["v(clk_d)"], 1e-12)


def test_average_current_of_a_known_draw():
    table = {"time": np.linspace(0, 1e-9, 101), "i(vpi_d)": np.full(101, -1e-3)}
    assert pi.average_current(table, "vpi_d", (0.2e-9, 0.4e-9)) == pytest.approx(1e-3)
    with pytest.raises(pi.BenchError):
        pi.average_current(table, "vpi_d", (0.9e-9, 1.1e-9))


# supply
def supply_table(plan, shifts):
    """Nominal and raised copies of a clock; the raised copy's rising edges lie
    shifts[code] from the nominal ones at each code."""
    rises, raised = [], []
    for code, (low, _) in enumerate(plan["windows"]):
        edge = low + 40e-12
        rises.append(edge)
        raised.append(edge + shifts[min(code, 63)])
    rises, raised = np.array(rises), np.array(raised)
    return table_of([("clk_d", rises, rises + PERIOD / 2), ("clk_r", raised, raised + PERIOD / 2)])


@pytest.mark.parametrize("sign", [1, -1])
def test_supply_takes_the_largest_change_with_its_sign(sign):
    print("measuring a supply sweep")
    plan = pi.supply_plan()
    shifts = np.full(64, -1.0e-12)
    shifts[20] = -2.4e-12 * sign
    shifts[50] = 1.8e-12 * sign
    value, node, code = pi.supply_figures(supply_table(plan, shifts), plan, 0.35, [("clk_d", "clk_r")])
    assert value == pytest.approx(-0.08 * sign, abs=0.001)
    assert node == "clk_d" and code == 20


def test_supply_refuses_a_copy_without_edges():
    plan = pi.supply_plan()
    table = supply_table(plan, np.full(64, -1e-12))
    table["v(clk_r)"] = np.zeros_like(table["time"])
    with pytest.raises(pi.BenchError):
        pi.supply_figures(table, plan, 0.35, [("clk_d", "clk_r")])


# walk
def walk_updates(rises, *pairs):
    """Updates a fraction of a period after given rising edges: (edge index, step)."""
    return [(rises[index] + 20e-12, step) for index, step in pairs]


def test_clean_steps_give_no_period_error():
    rises, _ = square_clock([30e-12] * 4 + [30e-12 + STEP] * 4 + [30e-12] * 4)
    errors = pi.code_step_errors(rises, walk_updates(rises, (3, STEP), (7, -STEP)), rises[-1] + 1e-12)
    assert np.max(errors) == pytest.approx(0.0, abs=1e-18)


def test_step_split_over_two_periods_is_no_error():
    rises, _ = square_clock([30e-12] * 4 + [30e-12 + 0.4 * STEP] + [30e-12 + STEP] * 4)
    errors = pi.code_step_errors(rises, walk_updates(rises, (3, STEP)), rises[-1] + 1e-12)
    assert np.max(errors) == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("sign", [1, -1])
def test_glitch_beyond_the_step_counts_either_way(sign):
    rises, _ = square_clock([30e-12] * 4 + [30e-12 + 4e-12 * sign] + [30e-12 + STEP * sign] * 4)
    errors = pi.code_step_errors(rises, walk_updates(rises, (1, 0.0), (3, STEP * sign), (6, 0.0)),
                                 rises[-1] + 1e-12)
    assert errors[1] == pytest.approx(4e-12 - STEP)
    assert errors[0] == pytest.approx(0.0, abs=1e-18) and errors[2] == pytest.approx(0.0, abs=1e-18)


def test_sign_update_commands_no_step():
    rises, _ = square_clock([30e-12] * 4 + [31e-12] * 4)
    errors = pi.code_step_errors(rises, walk_updates(rises, (3, 0.0)), rises[-1] + 1e-12)
    assert np.max(errors) == pytest.approx(1e-12)


def test_step_that_settles_after_the_next_update_counts():
    rises, _ = square_clock([30e-12] * 4 + [30e-12 + STEP] * 2 + [30e-12 + 2 * STEP] * 4)
    # the second update commands nothing, so the step shown after it is an error
    errors = pi.code_step_errors(rises, walk_updates(rises, (3, STEP), (4, 0.0)), rises[-1] + 1e-12)
    assert errors[0] == pytest.approx(0.0, abs=1e-18)
    assert errors[1] == pytest.approx(STEP)


def test_lost_cycle_is_a_period_error():
    rises, _ = square_clock([30e-12] * 8)
    rises = np.delete(rises, 4)
    errors = pi.code_step_errors(rises, walk_updates(rises, (3, STEP)), rises[-1] + 1e-12)
    assert np.max(errors) == pytest.approx(PERIOD - STEP)


def test_update_without_edges_fails():
    rises, _ = square_clock([30e-12] * 8)
    with pytest.raises(pi.BenchError):
        pi.code_step_errors(rises, [(rises[3] + 20e-12, STEP), (rises[3] + 40e-12, STEP)], rises[-1])
    with pytest.raises(pi.BenchError):
        pi.code_step_errors(rises, [(rises[0] - 20e-12, STEP)], rises[-1])


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_walk_errors_take_the_worse_sense(sense):
    plan = pi.walk_plan()
    count = int((plan["end"] - pi.I_CROSSING) / PERIOD) + 2
    rises, falls = square_clock([30e-12] * count)
    flat = dict(plan, updates=[(time, state, 0.0) for time, state, _ in plan["updates"]])
    assert pi.walk_errors(rises, falls, flat)[0] == pytest.approx(0.0, abs=1e-15)
    target = 40
    bumped = (rises if sense == "rise" else falls).copy()
    later = np.nonzero(bumped > flat["updates"][target][0])[0][0]
    bumped[later] += 1.5e-12
    pair = (bumped, falls) if sense == "rise" else (rises, bumped)
    error, update = pi.walk_errors(*pair, flat)
    assert error == pytest.approx(1.5e-12) and update in (target, target + 1)


def test_runt_is_the_shortest_pulse():
    rises, falls = square_clock([30e-12] * 8)
    falls[4] = rises[4] + 8e-12
    assert pi.shortest_pulse(rises, falls, rises[3], rises[-1]) == pytest.approx(8e-12)
    with pytest.raises(pi.BenchError):
        pi.shortest_pulse(rises, np.delete(falls, 4), rises[3], rises[-1])


def test_divider_slips_counted_by_clock_edges():
    clock, _ = square_clock([30e-12] * 40)
    divided = clock[::4] + 40e-12
    start, stop = clock[2], clock[-1]
    assert pi.divider_slips(divided, clock, start, stop) == 0
    slipped = np.concatenate([divided[:5], divided[5:] - PERIOD])
    assert pi.divider_slips(slipped, clock, start, stop) == 1
    extra = np.sort(np.append(divided, divided[3] + 2 * PERIOD))
    assert pi.divider_slips(extra, clock, start, stop) == 2
    assert pi.divider_slips(slipped, clock, divided[6], stop) == 0
    with pytest.raises(pi.BenchError):
        pi.divider_slips(divided[:5], clock, start, stop)
    with pytest.raises(pi.BenchError):
        pi.divider_slips(divided, clock, 0.0, stop)


def test_divider_slips_follow_a_clock_that_walks_a_period():
    # the clock's phase moves a whole period over 64 periods, and the divider keeps up
    clock = np.cumsum(np.full(80, PERIOD + STEP))
    divided = clock[3::4] + 40e-12
    assert pi.divider_slips(divided, clock, clock[4], clock[-1]) == 0


# line bench, rule-breaking cases
def test_binary_path_moves_msb_first():
    assert pi_lines.binary_path(31, 32) == [63, 47, 39, 35, 33, 32]
    assert pi_lines.binary_path(32, 31) == [0, 16, 24, 28, 30, 31]
    assert pi_lines.binary_path(15, 16) == [31, 23, 19, 17, 16]


def test_update_times_meet_every_phase():
    times = pi_lines.update_times(7)
    for slot in range(pi_lines.SLOTS):
        phases = {round(((time - times[0]) % PERIOD) / (PERIOD / 7)) % 7 for time in times[slot::pi_lines.SLOTS]}
        assert phases == set(range(7))
    with pytest.raises(ValueError):
        pi_lines.update_times(6)


def test_one_line_cases_keep_the_rules_and_skewed_ones_break_them():
    times = pi_lines.update_times(7)
    for name, case in pi_lines.cases().items():
        updates = pi_lines.case_updates(case, times)
        assert updates[-1][1] == updates[0][1]
        broken = 0
        for (_, before), (_, after) in zip(updates, updates[1:]):
            if before == after:
                continue
            try:
                pi_code.check_update(before, after)
            except ValueError:
                broken += 1
        assert (broken > 0) == name.startswith("skew"), name


def test_line_case_sources_ramp_each_change():
    updates = [(0.0, pi_code.lines_of(15)), (1e-9, pi_code.lines_of(16))]
    with pytest.raises(ValueError):
        pi_lines.line_sources(updates + [(1.01e-9, pi_code.lines_of(15))], 0.7)
    states = [(1e-9, (pi_code.lines_of(16)[0], (0, 0))), (2e-9, pi_code.lines_of(16))]
    sources = pi_lines.line_sources(updates[:1] + states, 0.7, "_x")
    assert sources[0] == "Vt15_x t15_xs 0 pwl(0.00000e+00 0 1.00000e-09 0 1.02000e-09 0.7)"
    assert sources[1] == "Vt14_x t14_xs 0 pwl(0.00000e+00 0.7)"
    assert sources[16] == "Vsi_x si_xs 0 pwl(0.00000e+00 0 2.00000e-09 0 2.02000e-09 0.7)"


@pytest.mark.parametrize("sign", [1, -1])
def test_line_case_glitch_gives_its_excursion_both_ways(sign):
    step = 2e-12 * sign
    rises, falls = square_clock([30e-12] * 4 + [30e-12 + 12e-12 * sign] + [30e-12 + step] * 3)
    result = pi_lines.update_figures(rises, falls, rises[3] + 1e-12, rises[-1] + 1e-12)
    assert result["step"] == pytest.approx(step)
    assert result["excursion"] == pytest.approx(10e-12)
    assert result["period_error"] == pytest.approx(10e-12)
    clean = pi_lines.update_figures(*square_clock([30e-12] * 4 + [30e-12 + step] * 4), rises[3] + 1e-12,
                                    rises[-1] + 1e-12)
    assert clean["excursion"] == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(pi.BenchError):
        pi_lines.update_figures(rises, falls, rises[-1] + 1e-12, rises[-1] + 2e-12)


def test_line_bench_measures_a_clean_clock():
    print("measuring a clean clock with the line bench")
    rises, falls = square_clock([30e-12] * 60)
    quarter = rises[::4] + 40e-12
    table = table_of([("clk", rises, falls), ("c4", quarter, quarter + 2 * PERIOD)])
    time = table["time"]
    differential = 0.1 * np.sin(2 * np.pi * (time - pi.I_CROSSING - 30e-12 + PERIOD / 4) / PERIOD)
    waves = {"a": (table["v(clk)"], table["v(c4)"], differential)}
    times = [rises[12] + 20e-12, rises[24] + 20e-12]
    rows = pi_lines.measure(time, waves, times, rises[40], 0.35)
    assert len(rows) == 2
    for row in rows:
        assert row["slips"] == 0 and row["bad_cycles"] == 0
        assert row["excursion"] == pytest.approx(0.0, abs=0.05e-12)
        assert row["period_error"] == pytest.approx(0.0, abs=0.05e-12)


def test_garbled_line_table_fails(tmp_path):
    path = tmp_path / "lines.txt"
    path.write_text("0 0.1 0 0.2 0 0.3\n1e-12 0.2 1e-12 0.2 1e-12 0.3\n")
    _, waves = pi_lines.read_lines(path, ["a"])
    assert waves["a"][2][1] == pytest.approx(0.3)
    with pytest.raises(RuntimeError):
        pi_lines.read_lines(path, ["a", "b"])


def summary_rows(big_first):
    rows = []
    for name in pi_lines.cases():
        for slot in range(pi_lines.SLOTS):
            for big in ((True, False) if big_first else (False, True)):
                rows.append({"case": name, "slot": slot, "step": (-3e-12 if big else 1e-12),
                             "excursion": (5e-12 if big else 1e-12), "period_error": (6e-12 if big else 1e-12),
                             "min_pulse": (20e-12 if big else 60e-12), "slips": int(big),
                             "bad_cycles": 2 * int(big), "alignment": (9e-12 if big else -2e-12)})
    return rows


@pytest.mark.parametrize("big_first", [True, False])
def test_line_summary_takes_the_worst_in_either_order(big_first):
    result = pi_lines.summary(summary_rows(big_first))
    assert result["lines_excursion_ps"] == pytest.approx(5.0)
    assert result["skew_binary_period_error_ps"] == pytest.approx(6.0)
    assert result["skew_sign_min_pulse_ps"] == pytest.approx(20.0)
    assert result["lines_slips"] == 20
    assert result["passage_63_0_excursion_ps"] == pytest.approx(5.0)
    assert result["sign48_step_ps"] == pytest.approx(-3.0)
    assert result["sign16_aligned_offset_ps"] == pytest.approx(-2.0)


def test_line_summary_without_a_case_fails():
    rows = [row for row in summary_rows(True) if row["case"] != "skew_sign"]
    with pytest.raises(RuntimeError):
        pi_lines.summary(rows)
