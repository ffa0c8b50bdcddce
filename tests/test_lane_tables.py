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


# smooth bench sources
def source_value(lines, time):
    """Evaluate a B-source written by the bench, with time as an array."""
    expression = lines[0].split("=", 1)[1] + "".join(line[2:] for line in lines[1:])
    names = {"time": np.asarray(time, dtype=float), "tanh": np.tanh, "floor": np.floor, "vdd": 1.0}
    return eval(expression.replace("{vdd}", "vdd"), {"__builtins__": {}}, names)


def crossing(time, value, level, rising=True):
    found = measure.crossings(time, value, level, rising=rising)
    assert found.size >= 1
    return found[0]


def test_smooth_driver_keeps_levels_and_edge_times():
    points = lane.nrz_points([1, 0, 0, 1], start=100e-12, level=0.225)
    time = np.arange(0, 400e-12, 0.05e-12)
    value = lane.smooth_value(points, time)
    assert value[0] == pytest.approx(0.0, abs=1e-6)
    assert value[np.searchsorted(time, 131e-12)] == pytest.approx(0.225, abs=1e-4)
    assert value[np.searchsorted(time, 220e-12)] == pytest.approx(-0.225, abs=1e-4)
    # the first edge is centred on its boundary with a 12 ps 10-90% time
    ten = crossing(time, value, 0.1 * 0.225)
    ninety = crossing(time, value, 0.9 * 0.225)
    assert ninety - ten == pytest.approx(12e-12, abs=0.3e-12)
    assert crossing(time, value, 0.1125) == pytest.approx(100e-12, abs=0.05e-12)
    # a falling boundary at 162.5 ps crosses zero there, not at the rise
    assert crossing(time, value, 0.0, rising=False) == pytest.approx(162.5e-12, abs=0.05e-12)


def test_smooth_source_lines_match_the_waveform_and_sign():
    points = lane.nrz_points([1, 1, 0, 1, 0], start=50e-12, level=0.225)
    time = np.linspace(0, 500e-12, 2001)
    lines = lane.smooth_source("b_drvn", "drvn_src 0", points, scale=-1.0)
    assert lines[0].startswith("b_drvn drvn_src 0 V=")
    assert np.allclose(source_value(lines, time), -lane.smooth_value(points, time), atol=1e-6)
    current = lane.smooth_source("b_agg", "0 vss", lane.aggressor_points(0.0, 40), kind="I")
    assert current[0].startswith("b_agg 0 vss I=6e-03") or current[0].startswith("b_agg 0 vss I=0.006")


def test_smooth_waveform_refuses_bad_corners():
    with pytest.raises(ValueError):
        lane.ramp_terms([(0.0, 0.0), (1e-12, 0.0), (0.5e-12, 1.0)])
    with pytest.raises(ValueError):
        lane.ramp_terms([(0.0, 0.0), (1e-12, 0.0), (1e-12, 1.0)])


def test_clock_phases_cross_mid_level_at_their_delays():
    lines = lane.clock_sources()
    time = np.arange(0, 1e-9, 0.05e-12)
    sources = {line.split()[0]: [line] for line in lines if line.startswith("b_")}
    value = source_value(sources["b_ic"], time)
    rises = measure.crossings(time, value, 0.5, rising=True)
    falls = measure.crossings(time, value, 0.5, rising=False)
    assert rises[0] == pytest.approx(10e-12, abs=0.05e-12)
    assert np.allclose(np.diff(rises), 125e-12, atol=0.05e-12)
    assert falls[0] == pytest.approx(72.5e-12, abs=0.05e-12)
    ten = crossing(time, value, 0.1)
    assert crossing(time, value, 0.9) - ten == pytest.approx(16e-12, abs=0.3e-12)
    assert value.max() == pytest.approx(1.0, abs=5e-4) and value.min() == pytest.approx(0.0, abs=5e-4)
    # the period wraps where the wave is flat
    assert np.max(np.abs(np.diff(value))) < 0.01
    # Q lags I by a quarter period, and each complement by half a period
    for name, lag in (("b_qc", 31.25e-12), ("b_icb", 62.5e-12), ("b_qcb", 93.75e-12)):
        other = measure.crossings(time, source_value(sources[name], time), 0.5, rising=True)
        assert (other[0] - rises[0]) % 125e-12 == pytest.approx(lag, abs=0.05e-12)


def test_tie_bits_msb_first():
    lines = lane.ties("pd", 37, "vddc")
    assert lines[0] == "rtie_pd5 pd5 vddc 1k"
    assert lines[5] == "rtie_pd0 pd0 vddc 1k"
    assert lines[1] == "rtie_pd4 pd4 vss 1k"
    assert lines[3] == "rtie_pd2 pd2 vddc 1k"


def test_interpolator_pins_run_units_then_signs():
    pins = lane.pi_pins("pe").split()
    assert pins[0] == "pet15" and pins[15] == "pet0" and pins[16:] == ["pesi", "pesq"]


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


# codes from the logic trained on the model
def characterised(delays=None):
    delays = delays or [1.2e-9 + pair * 1e-12 for pair in range(16)]
    return {"frontend": {"pairs": [{"delay": delay} for delay in delays]}}


def trained(**changes):
    figures = {"ctle1": 2, "ctle2": 3, "code_d": 45, "code_e": 61, "trim_d0": 28, "trim_d1": 39,
               "trim_e0": 31, "trim_e1": 33, "lock_words": 120.0, "data_offset": 0, "pair_swap": 1,
               "code_d_mode": 44}
    figures.update(changes)
    return figures


def test_trained_codes_take_the_logic_pair_and_its_delay():
    codes = lane.trained_codes(characterised(), trained())
    assert codes["ctle"] == (2, 3) and codes["pair"] == 11
    assert codes["frontend_delay"] == pytest.approx(1.211e-9)
    assert codes["data"] == 45 and codes["edge"] == 61
    assert codes["trim"] == {"d0": 28, "d1": 39, "e0": 31, "e1": 33}
    assert codes["data_offset"] == 0 and codes["pair_swap"] == 1 and codes["model_data"] == 44

    # the other stage's code, in the other order
    codes = lane.trained_codes(characterised(), trained(ctle1=3, ctle2=2))
    assert codes["pair"] == 14 and codes["frontend_delay"] == pytest.approx(1.214e-9)


@pytest.mark.parametrize("change", [{"ctle1": 4}, {"ctle2": -1}, {"code_d": 64}, {"code_e": 12.5},
                                    {"trim_e1": float("nan")}, {"trim_d0": None}, {"data_offset": 32},
                                    {"pair_swap": 2}, {"code_d_mode": None}])
def test_trained_codes_refuse_missing_or_garbled_figures(change):
    figures = trained(**change)
    if None in change.values():
        figures.pop(next(iter(change)))
    with pytest.raises(measure.MeasureError):
        lane.trained_codes(characterised(), figures)


def test_model_error_is_relative_to_the_transistors():
    assert lane.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert lane.error_pct(100.0, 110.0) == pytest.approx(100 * 10 / 110)
    assert lane.error_pct(50.0, 100.0) == pytest.approx(50.0)
    for model, transistors in ((float("nan"), 1.0), (1.0, 0.0), (1.0, float("inf"))):
        with pytest.raises(measure.MeasureError):
            lane.error_pct(model, transistors)


def test_channel_subcircuit_is_the_last_four_port_one(tmp_path):
    assert lane.channel_subckt(lane.ROOT / "channel" / "channel_14db.sp") == "channel"
    assert lane.channel_subckt(lane.ROOT / "channel" / "channel_17db.sp") == "channel17"
    empty = write(tmp_path / "empty.sp", "* nothing\n.subckt two a b\n.ends\n")
    with pytest.raises(measure.MeasureError):
        lane.channel_subckt(empty)


# clock supply ripple
MODEL_RIPPLE = {"pp": 3.05e-3, "peak": 1.69e-3, "frequency": 0.78e9}


def supply_table(start=1e-9, step=0.5e-12):
    """vddc with 5 mV at 8 GHz and 2 mV at 1.1 GHz on top of a vss bounce that both rails share."""
    time = np.arange(0, start + lane.COMPARE_BITS * lane.UI + 1e-9, step)
    bounce = 20e-3 * np.sin(2 * np.pi * 8e9 * time) + 3e-3 * np.sin(2 * np.pi * 0.9e9 * time)
    own = 5e-3 * np.sin(2 * np.pi * 8e9 * time + 1.0) + 2e-3 * np.sin(2 * np.pi * 1.1e9 * time)
    return {"time": time, "v(vddc)": 0.7 + bounce + own, "v(vss)": bounce}, start


def test_clock_supply_ripple_is_vddc_less_vss_away_from_harmonics():
    table, start = supply_table()
    found = lane.clock_supply_ripple(table, start, MODEL_RIPPLE)
    assert found["vddc_ripple_off_harmonic_mv"] == pytest.approx(2.0, rel=0.03)
    assert found["vddc_ripple_off_harmonic_mvpp"] == pytest.approx(4.0, rel=0.03)
    assert found["vddc_ripple_off_harmonic_ghz"] == pytest.approx(1.1, abs=0.07)
    assert found["model_vddc_ripple_off_harmonic_mvpp"] == pytest.approx(3.05)
    assert found["model_vddc_ripple_off_harmonic_mv"] == pytest.approx(1.69)
    assert found["model_vddc_ripple_off_harmonic_ghz"] == pytest.approx(0.78)


@pytest.mark.parametrize("damage", ["no vss", "garbled", "short", "no model", "garbled model"])
def test_clock_supply_ripple_refuses_missing_or_garbled_input(damage):
    table, start = supply_table()
    model = dict(MODEL_RIPPLE)
    if damage == "no vss":
        del table["v(vss)"]
    elif damage == "garbled":
        table["v(vddc)"][1000] = np.nan
    elif damage == "short":
        table = {name: values[:len(values) // 2] for name, values in table.items()}
    elif damage == "no model":
        del model["peak"]
    else:
        model["pp"] = float("nan")
    with pytest.raises(measure.MeasureError):
        lane.clock_supply_ripple(table, start, model)


def test_pair_order_mismatch_in_both_orders():
    print("lane and model pair orders, equal and swapped")
    assert lane.pair_order_mismatch(1, 1.0) == 0 and lane.pair_order_mismatch(0, 0) == 0
    assert lane.pair_order_mismatch(1, 0) == 1 and lane.pair_order_mismatch(0, 1.0) == 1
    for garbled in ((2, 1), (1, -1), (0.5, 0), (float("nan"), 1)):
        with pytest.raises(lane.measure.MeasureError):
            lane.pair_order_mismatch(*garbled)


# loop logic in the deck
def loop_codes(edge=61, data=45, offset=0):
    return {"edge": edge, "data": data, "data_offset": offset, "pair_swap": 0}


def test_loop_start_levels_follow_both_codes():
    levels = lane.loop_start(loop_codes(edge=17, data=1))
    assert len(levels) == 36
    # code 1: one unit on Q in quadrant 0, both signs low
    assert levels[:18] == [0] * 15 + [1] + [0, 0]
    # code 17: quadrant 1, 15 units on Q, I negative
    assert levels[18:] == [0] + [1] * 15 + [1, 0]
    # the data code wraps below zero
    assert lane.loop_start(loop_codes(edge=10, data=59, offset=1))[:18] == list(lane.pi_code.lines_of(59)[0]) + [0, 1]
    with pytest.raises(measure.MeasureError):
        lane.loop_start(loop_codes(edge=17, data=2))


def test_loop_logic_drives_each_line_from_its_start_level():
    levels = lane.loop_start(loop_codes(edge=17, data=1))
    lines = lane.loop_logic(levels, 0.7, "ss")
    text = "\n".join(lines)
    assert "a_loop_in [rst_n c4 e1q3 e1q2 e1q1 e1q0 e0q3" in text and "d0q1 d0q0] [dg_rst_n" in text
    assert "] [dg_pdt15 dg_pdt14" in text and "dg_pesi dg_pesq] loop" in text
    assert "in_low=0.35 in_high=0.35" in text
    assert "b_line_pdt15 pdt15_drv vss V=(v(vddc)-v(vss))*v(lv_pdt15)" in lines
    assert "b_line_pdt0 pdt0_drv vss V=(v(vddc)-v(vss))*(1-v(lv_pdt0))" in lines
    assert "b_line_pesi pesi_drv vss V=(v(vddc)-v(vss))*(1-v(lv_pesi))" in lines
    assert "r_line_pdt0 pdt0_drv pdt0 8090" in lines
    assert "t_rise=1.55e-11" in text and "delay=6.9e-11" in text
    with pytest.raises(measure.MeasureError):
        lane.loop_logic(levels, 0.7, "nokit")
    with pytest.raises(measure.MeasureError):
        lane.loop_logic(levels[:-1], 0.7, "tt")


def test_logic_process_comes_from_the_model_card():
    assert lane.logic_process(".include /opt/pdk/asap7/models/ngspice/7nm_SS.pm\n.temp 25\n") == "ss"
    assert lane.logic_process("* x\n.include /a/7nm_FF.pm\n") == "ff"
    with pytest.raises(measure.MeasureError):
        lane.logic_process(".include /a/nokit_TT.lib\n")


TRACE_HEAD = "lane_loop trace, edge start 40, data start 24\n" + " ".join(lane.TRACE_COLUMNS) + "\n"


def test_trace_reads_rows(tmp_path):
    path = write(tmp_path / "t.txt", TRACE_HEAD + "1 1706.2 24 40 0 0 0 0 0 0 0\n2 3706.2 23 39 0 1 3 9 1 0 -32\n")
    trace = lane.read_trace(path)
    assert list(trace["code_e"]) == [40, 39] and list(trace["freq"]) == [0, -32]
    assert trace["time_ps"][1] == pytest.approx(3706.2)


@pytest.mark.parametrize("body", [
    "",
    "start mismatch: codes 24 40, lines 000000001\n1 1706.2 24 40 0 0 0 0 0 0 0\n",
    "1 1706.2 24 40 0 0 0 0 0 0\n",
    "1 1706.2 24 forty 0 0 0 0 0 0 0\n",
    "1 1706.2 24 64 0 0 0 0 0 0 0\n",
    "2 1706.2 24 40 0 0 0 0 0 0 0\n1 3706.2 24 40 0 0 0 0 0 0 0\n",
])
def test_trace_refuses_empty_mismatched_or_garbled(tmp_path, body):
    with pytest.raises(measure.MeasureError):
        lane.read_trace(write(tmp_path / "t.txt", TRACE_HEAD + body))


def test_trace_missing_or_headless_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        lane.read_trace(tmp_path / "none.txt")
    with pytest.raises(measure.MeasureError):
        lane.read_trace(write(tmp_path / "t.txt", "1 1706.2 24 40 0 0 0 0 0 0 0\n"))


def loop_trace(codes_d, codes_e, early=5, late=3, start=2e-9):
    count = len(codes_d)
    return {"word": np.arange(1, count + 1, dtype=float), "time_ps": (start + 2e-9 * np.arange(count)) * 1e12,
            "code_d": np.array(codes_d, dtype=float), "code_e": np.array(codes_e, dtype=float),
            "early": np.full(count, early, dtype=float), "late": np.full(count, late, dtype=float),
            "freq": np.zeros(count), "lock": np.ones(count)}


def test_loop_figures_refer_the_data_code_to_the_data_phase():
    codes = {"data": 24, "edge": 40}
    # the data code steps down one code a word from 4 ns, as a loop that follows early data
    trace = loop_trace([24, 23, 22, 21], [40, 39, 38, 37])
    instants = np.arange(1e-9, 9e-9, 62.5e-12)
    figures = lane.loop_figures(trace, codes, instants, (instants[0], instants[-1]), 22)
    held = lane.measure.code_in_force(trace["time_ps"] * 1e-12, trace["code_d"], 24, instants)
    drift = (instants - lane.DATA_START) * lane.DATA_PPM * 1e-6 / lane.CODE_STEP
    assert figures["code_data_mean"] == pytest.approx(held.mean())
    assert figures["code_data_low"] == 21 and figures["code_data_high"] == 24
    assert figures["code_edge_low"] == 37 and figures["code_edge_high"] == 40
    assert figures["code_data_referred_mean"] == pytest.approx((held + drift).mean())
    assert figures["model_phase_signed_codes"] == pytest.approx((held + drift).mean() - 22)
    assert figures["model_phase_error_codes"] == pytest.approx(abs((held + drift).mean() - 22))
    assert figures["loop_updates"] == 3 and figures["loop_words"] == 4
    assert figures["votes_early"] == 20 and figures["votes_early_share"] == pytest.approx(5 / 8)


def test_loop_figures_take_codes_across_the_wrap():
    codes = {"data": 63, "edge": 15}
    trace = loop_trace([0, 1, 1, 1], [16, 17, 17, 17])
    instants = np.arange(1e-9, 9e-9, 62.5e-12)
    figures = lane.loop_figures(trace, codes, instants, (instants[0], instants[-1]), 0)
    assert 63 < figures["code_data_mean"] < 65 and figures["code_data_high"] == 65
    # a model code on the far side of the wrap is as close
    again = lane.loop_figures(trace, codes, instants, (instants[0], instants[-1]), 63)
    assert figures["model_phase_signed_codes"] > 0
    assert again["model_phase_signed_codes"] == pytest.approx(figures["model_phase_signed_codes"] + 1)


def test_loop_figures_without_votes_fail():
    trace = loop_trace([24, 24], [40, 40], early=0, late=0)
    instants = np.arange(1e-9, 5e-9, 62.5e-12)
    with pytest.raises(measure.MeasureError):
        lane.loop_figures(trace, {"data": 24, "edge": 40}, instants, (instants[0], instants[-1]), 24)
