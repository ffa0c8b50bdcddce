"""Release plot tests"""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "plots"))
sys.path.insert(0, str(ROOT / "tb"))
import bathtub  # noqa: E402
import eyes  # noqa: E402
import plot_inputs  # noqa: E402
import run_logic  # noqa: E402
import training  # noqa: E402
from plot_inputs import PlotError  # noqa: E402

import characterise  # noqa: E402
import estimate  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import model as model_bench  # noqa: E402
import run_model  # noqa: E402

# The lock plot shares its module name with the transistor lock bench, so it is loaded from its path.
_spec = importlib.util.spec_from_file_location("lock_plot", ROOT / "doc" / "plots" / "lock.py")
lock = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lock)

UI = lane.UI
PARAMS_TT = ROOT / "model" / "params_tt.txt"


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2.0))


# bench figures
def write(path, text):
    path.write_text(text)
    return path


def test_figures_are_read_past_the_model_runner_log(tmp_path):
    path = write(tmp_path / "lane.out", "eye_height_mv = 120.5\nrun_model: train: 32 figures\n\n"
                                        "eye_width_ui = 0.62\nerrors = 0\nlane_cpu_s = 1.2e+03\n")
    figures = plot_inputs.read_figures(path)
    assert figures == {"eye_height_mv": 120.5, "eye_width_ui": 0.62, "errors": 0.0, "lane_cpu_s": 1200.0}


@pytest.mark.parametrize("text", ["eye_height_mv = 12O.5\n", "eye_height_mv = \n", "eye_height_mv = 1\n"
                                  "eye_height_mv = 2\n", "lane bench failed: no table\n", "", "errors = nan\n"])
def test_garbled_figures_fail(tmp_path, text):
    with pytest.raises(PlotError):
        plot_inputs.read_figures(write(tmp_path / "lane.out", text))


def test_missing_figures_fail(tmp_path):
    with pytest.raises(PlotError, match="no bench output"):
        plot_inputs.read_figures(tmp_path / "lane.out")
    with pytest.raises(PlotError, match="gives no eye_width_ui"):
        plot_inputs.needed({"eye_height_mv": 1.0}, ["eye_height_mv", "eye_width_ui"], "the run")


def codes(**changes):
    trained = {"ctle1": 0, "ctle2": 3, "code_d": 12, "code_e": 28, "trim_d0": 36, "trim_d1": 32, "trim_e0": 37,
               "trim_e1": 37}
    printed = {"ctle1": 0, "ctle2": 3, "code_data": 12, "code_edge": 28, "trim_d0": 36, "trim_d1": 32,
               "trim_e0": 37, "trim_e1": 37}
    printed.update(changes)
    return printed, trained


def test_codes_of_one_run_agree():
    plot_inputs.same_codes(*codes())
    with pytest.raises(PlotError, match="different runs"):
        plot_inputs.same_codes(*codes(code_data=13))
    printed, trained = codes()
    del printed["trim_e1"]
    with pytest.raises(PlotError, match="trim_e1"):
        plot_inputs.same_codes(printed, trained)


# model parameter file
PARAMS_TEXT = """# Generated for a test
PULSE_POINTS 3
PULSE_STEP_PS 2
pulse_gain 2 3
1 2 3
-1 -2.5 0
ctle_offset 2
0.5 -0.25
end
"""


def test_parameter_file_entries_are_read(tmp_path):
    entries = plot_inputs.read_params(write(tmp_path / "rx_params.txt", PARAMS_TEXT))
    assert entries["PULSE_POINTS"] == 3 and entries["PULSE_STEP_PS"] == 2
    assert np.array_equal(entries["pulse_gain"], [[1, 2, 3], [-1, -2.5, 0]])
    assert np.array_equal(entries["ctle_offset"], [0.5, -0.25])


@pytest.mark.parametrize("old, new", [("end\n", ""), ("-1 -2.5 0\n", "-1 -2.5\n"), ("0.5 -0.25", "0.5 x"),
                                      ("PULSE_STEP_PS 2", "PULSE_STEP_PS 2 3"), ("ctle_offset 2", "ctle_offset two"),
                                      ("ctle_offset 2\n0.5 -0.25\n", "ctle_offset 2\n"),
                                      ("PULSE_STEP_PS 2", "PULSE_POINTS 2")])
def test_garbled_parameter_file_fails(tmp_path, old, new):
    with pytest.raises(PlotError):
        plot_inputs.read_params(write(tmp_path / "rx_params.txt", PARAMS_TEXT.replace(old, new)))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(PlotError, match="no parameter file"):
        plot_inputs.read_params(tmp_path / "rx_params.txt")


def first_value(name):
    """First value after a named line of the committed typical parameters, read as text."""
    lines = PARAMS_TT.read_text().splitlines()
    index = [line.split()[0] for line in lines].index(name)
    return float(lines[index + 1].split()[0])


def test_typical_parameters_come_out_in_volts_and_seconds():
    found = plot_inputs.model_inputs(plot_inputs.read_params(PARAMS_TT))
    frontend = found["frontend"]
    scalars = {line.split()[0]: float(line.split()[1]) for line in PARAMS_TT.read_text().splitlines()
               if len(line.split()) == 2 and line.split()[0].isupper()}
    assert frontend["time"][0] == pytest.approx(scalars["PULSE_START_PS"] * 1e-12)
    assert np.diff(frontend["time"]) == pytest.approx(scalars["PULSE_STEP_PS"] * 1e-12)
    assert frontend["grid"][[0, -1]] == pytest.approx([-scalars["TRANSFER_SPAN_MV"] * 1e-3,
                                                       scalars["TRANSFER_SPAN_MV"] * 1e-3])
    assert frontend["chain_grid"][[0, -1]] == pytest.approx([-scalars["CHAIN_SPAN_MV"] * 1e-3,
                                                             scalars["CHAIN_SPAN_MV"] * 1e-3])
    assert frontend["pairs"][0]["delay"] == pytest.approx(first_value("frontend_delay") * 1e-12)
    assert frontend["pairs"][0]["residual"] == pytest.approx(first_value("loop_residual") * 1e-3)
    assert frontend["pairs"][0]["gain"][0] == pytest.approx(first_value("pulse_gain") * 1e-3)
    assert found["slicers"]["d0"]["table"][0] == pytest.approx(first_value("threshold") * 1e-3)
    assert found["sampling"]["d0"][0] == pytest.approx(first_value("sampling_delay") * 1e-12)
    assert found["supply"] == pytest.approx(scalars["SUPPLY_PS_PER_MV"] * 1e-12)
    assert found["slicers"]["noise"] == pytest.approx(scalars["SLICER_NOISE_MV"] * 1e-3)


def test_parameters_of_the_wrong_shape_fail():
    entries = plot_inputs.read_params(PARAMS_TT)
    entries["threshold"] = entries["threshold"][:3]
    with pytest.raises(PlotError, match="threshold"):
        plot_inputs.model_inputs(entries)
    del entries["transfer"]
    with pytest.raises(PlotError, match="transfer"):
        plot_inputs.model_inputs(entries)


# error rate across the UI
AMPLITUDE = 0.1
NOISE = 0.02


def triangle(peak=0.0, rise=UI, fall=UI):
    time = np.arange(-3 * UI, 3 * UI, 0.25e-12) + peak
    before = AMPLITUDE * (1 - (peak - time) / rise)
    after = AMPLITUDE * (1 - (time - peak) / fall)
    return time, np.clip(np.where(time < peak, before, after), 0.0, None)


def test_sweep_follows_the_peak_distortion_of_a_triangle():
    # no jitter, so the rate is Q((A (1 - 2|u|/UI)) / sigma), set by the worst pattern
    time, pulse = triangle()
    rates = plot_inputs.sweep_rates(time, pulse, [0.0, 0.25 * UI, -0.25 * UI], NOISE, 0.0, 0.0)
    assert rates[0] == pytest.approx(math.log10(q_function(AMPLITUDE / NOISE)), abs=0.02)
    assert rates[1] == pytest.approx(math.log10(q_function(AMPLITUDE * 0.5 / NOISE)), abs=0.02)
    assert rates[2] == pytest.approx(rates[1], abs=0.02)


def test_sweep_keeps_the_sign_of_the_age():
    time, pulse = triangle(fall=2 * UI)
    ages = [0.2 * UI, -0.2 * UI]
    rates = plot_inputs.sweep_rates(time, pulse, ages, NOISE, 0.5e-12, 2e-12)
    direct = [estimate.error_rate(time, pulse, age, NOISE, 0.5e-12, 2e-12)["log10_ber"] for age in ages]
    assert rates == pytest.approx(direct)
    assert abs(rates[0] - rates[1]) > 0.5


def test_sweep_needs_two_ages():
    time, pulse = triangle()
    with pytest.raises(PlotError):
        plot_inputs.sweep_rates(time, pulse, [0.0], NOISE, 0.0, 0.0)


def synthetic_found(delay=200e-12, thresholds=(0.0, 0.01), trained_shift=3e-12):
    """Every pair a triangle centred half a UI after its delay; identity chain and gain stage."""
    peak = delay + UI / 2
    time, pulse = triangle(peak=peak)
    phase = model_bench.launch_phase()
    sampling = np.full(characterise.CODES, phase + peak + trained_shift - characterise.I_CROSSING + 5 * UI)
    entry = {"gain": pulse, "ctle": pulse, "delay": delay, "residual": 0.0, "noise": 0.0,
             "chain": np.linspace(-2, 2, 5), "ctle_offset": 0.0}
    frontend = {"time": time, "span": (0, time.size), "gain": 1.0, "grid": np.linspace(-1, 1, 3),
                "transfer": np.linspace(-1, 1, 3), "chain_grid": np.linspace(-2, 2, 5),
                "pairs": [dict(entry) for _ in range(characterise.PAIRS)]}
    slicers = {"noise": NOISE}
    slicers.update({slicer: {"table": np.full(characterise.CODES, threshold)}
                    for slicer, threshold in zip(("d0", "d1", "e0", "e1"), thresholds + (0.0, 0.0))})
    return {"frontend": frontend, "slicers": slicers, "sampling": {slicer: sampling for slicer in slicers
                                                                   if slicer != "noise"}, "supply": -1e-13}


TRAINED = {"pair": 5, "code_d": 12, "trim_d0": 36, "trim_d1": 32}


def expected_log10(offset, threshold, bound):
    worst = AMPLITUDE * (1 - 2 * (abs(offset) + bound) / UI)
    return math.log10(0.5 * (q_function((worst - threshold) / NOISE) + q_function((worst + threshold) / NOISE)))


def test_bathtub_of_a_triangle_has_known_walls_and_trained_points():
    found = synthetic_found()
    supply_jitter = 1e-12
    tub = plot_inputs.bathtub(found, TRAINED, supply_jitter, [0.0, 0.1, -0.2])
    bound = model_bench.SJ_RESIDUE_UI * UI + supply_jitter
    assert tub["centre"] == pytest.approx(200e-12 + UI / 2, abs=0.2e-12)
    assert tub["jitter_bound"] == pytest.approx(bound)
    assert tub["noise_sigma"] == pytest.approx(NOISE)
    for slicer, threshold in (("d0", 0.0), ("d1", 0.01)):
        curve = tub["slicers"][slicer]
        for offset, rate in zip([0.0, 0.1, -0.2], curve["log10_ber"]):
            assert rate == pytest.approx(expected_log10(offset * UI, threshold, bound), abs=0.15)
        assert curve["trained_ui"] == pytest.approx(3e-12 / UI, abs=0.005)
    assert tub["slicers"]["d1"]["log10_ber"][0] > tub["slicers"]["d0"]["log10_ber"][0] + 0.1


def test_bathtub_keeps_the_sign_of_the_offset():
    found = synthetic_found()
    time, pulse = triangle(peak=200e-12 + UI / 2, fall=1.6 * UI)
    for entry in found["frontend"]["pairs"]:
        entry["gain"] = pulse
    found["frontend"]["time"] = time
    tub = plot_inputs.bathtub(found, TRAINED, 0.0, [0.2, -0.2])
    bound = model_bench.SJ_RESIDUE_UI * UI
    direct = [estimate.error_rate(time, pulse, tub["centre"] + offset * UI, NOISE, 0.5e-12, bound, 0.0, 0.0,
                                  (np.linspace(-1, 1, 3), np.linspace(-1, 1, 3)),
                                  chain=(np.linspace(-2, 2, 5), np.linspace(-2, 2, 5)))["log10_ber"]
              for offset in (0.2, -0.2)]
    assert tub["slicers"]["d0"]["log10_ber"] == pytest.approx(direct)
    assert abs(direct[0] - direct[1]) > 0.2


def test_bathtub_refuses_a_closed_eye_and_bad_codes():
    found = synthetic_found()
    for entry in found["frontend"]["pairs"]:
        entry["residual"] = 0.5
    with pytest.raises(PlotError, match="closed"):
        plot_inputs.bathtub(found, TRAINED, 0.0, [0.0, 0.1])
    with pytest.raises(measure.MeasureError):
        plot_inputs.bathtub(synthetic_found(), dict(TRAINED, code_d=64), 0.0, [0.0, 0.1])
    with pytest.raises(PlotError, match="trim_d1"):
        plot_inputs.bathtub(synthetic_found(), {key: TRAINED[key] for key in ("pair", "code_d", "trim_d0")},
                            0.0, [0.0, 0.1])


# eye folding and levels
def test_fold_puts_each_centre_at_zero():
    time = np.arange(0, 1000e-12, 1e-12)
    centres = np.array([200e-12, 437.5e-12])
    pieces = plot_inputs.fold(time, time * 1e3, centres)
    for piece, centre in zip(pieces, centres):
        assert piece[0, 0] == pytest.approx(-1) and piece[-1, 0] == pytest.approx(1)
        assert np.interp(0.0, piece[:, 0], piece[:, 1]) == pytest.approx(centre * 1e3)
        assert np.interp(0.5, piece[:, 0], piece[:, 1]) == pytest.approx((centre + UI / 2) * 1e3)


def test_fold_stops_at_the_ends_and_refuses_a_centre_beyond_them():
    time = np.arange(0, 1000e-12, 1e-12)
    piece = plot_inputs.fold(time, time, [time[-1] - 0.6 * UI])[0]
    assert piece[-1, 0] == pytest.approx(0.6)
    for centre in (time[-1] - 0.4 * UI, 0.4 * UI):
        with pytest.raises(PlotError):
            plot_inputs.fold(time, time, [centre])
    with pytest.raises(PlotError):
        plot_inputs.fold(time, time, [])


def test_inner_levels_pick_the_lowest_one_and_highest_zero_in_either_order():
    time = np.arange(8) * 1e-12
    bits = np.array([1, 1, 0, 0])
    centres = np.array([1, 2, 3, 4]) * 1e-12
    for values in ([0, 0.3, 0.1, -0.2, -0.05, 0, 0, 0], [0, 0.1, 0.3, -0.05, -0.2, 0, 0, 0]):
        assert plot_inputs.inner_levels(time, values, bits, centres) == pytest.approx((0.1, -0.05))
    with pytest.raises(PlotError):
        plot_inputs.inner_levels(time, np.zeros(8), [1, 1, 1, 1], centres)
    with pytest.raises(PlotError):
        plot_inputs.inner_levels(time, np.zeros(8), [1, 0], centres)


def test_close_figures_pass_and_others_fail():
    plot_inputs.check_close("eye_height_mv", 100.4, 100.0, 0.5)
    for found in (100.6, 99.4, float("nan")):
        with pytest.raises(PlotError):
            plot_inputs.check_close("eye_height_mv", found, 100.0, 0.5)


# eyes of a synthetic run
DELAY = 1000e-12
LEVEL = 0.1


def nrz(bits, start, time, level=LEVEL, ui=UI):
    return lane.smooth_value(lane.nrz_points(bits, start, level, ui=ui), time)


def lane_run(tmp_path):
    """A run folder with an ideal NRZ waveform at the slicer delayed by DELAY, and the model's eye."""
    run = tmp_path / "run"
    run.mkdir()
    write(run / "header.spice", "* ss wire=1\n.param vdd=0.665\n")
    sent = measure.prbs7(lane.SETTLE_BITS + lane.COMPARE_BITS + lane.TAIL_BITS, seed=lane.PRBS_SEED)
    time = np.arange(0, lane.DATA_START + sent.size * UI + DELAY + 0.5e-9, 1e-12)
    # the lane's data runs DATA_PPM fast against the bench clocks
    diff = nrz(sent, lane.DATA_START + DELAY, time, ui=lane.DATA_UI)
    np.savetxt(run / "lane.dat", np.column_stack([time, 0.5 + diff / 2, 0.5 - diff / 2]),
               header=" time v(xlane.sp) v(xlane.sn)", comments="")

    # model eye of the same pattern, launched at zero
    settle = 64
    bits = measure.prbs7(settle + run_model.EYE_COMPARE, seed=run_model.EYE_PRBS_START)
    model_time = np.arange(DELAY - 2 * UI, DELAY + (run_model.EYE_COMPARE + 1) * UI, 0.25e-12)
    model_value = nrz(bits[settle:], DELAY, model_time, 0.2)
    header = ["model eye waveforms for a test", "pair 3", f"frontend_delay_ps {DELAY * 1e12:.4f}",
              "ui_ps 62.5000", "step_ps 0.2500", "first_bit_ps 0.0000", f"settle_bits {settle}",
              "bits " + "".join(str(bit) for bit in bits[settle:]), f"points {model_time.size}",
              "time_ps ctle_mv slicer_mv"]
    rows = [f"{t * 1e12:.4f} {v * 500:.6f} {v * 1e3:.6f}" for t, v in zip(model_time, model_value)]
    write(run / "train_eye.txt", "\n".join(header + rows) + "\n")
    return run


PRINTED = {"frontend_delay_ps": DELAY * 1e12 - 10, "eye_height_mv": 2 * LEVEL * 1e3, "eye_width_ui": 1.0,
           "eye_centre_ps": DELAY * 1e12 + UI * 0.5e12, "model_eye_slicer_height_mv": 400.0,
           "model_eye_slicer_width_ui": 1.0}


def test_transistor_eye_is_folded_on_the_compared_bits(tmp_path):
    run = lane_run(tmp_path)
    eye = eyes.transistor_eye(run, PRINTED)
    assert eye["bits"] == lane.COMPARE_BITS and len(eye["pieces"]) == lane.COMPARE_BITS
    assert eye["low_one"] == pytest.approx(LEVEL * 1e3, abs=0.1)
    assert eye["high_zero"] == pytest.approx(-LEVEL * 1e3, abs=0.1)

    # each piece holds its own compared bit at its centre
    window = measure.prbs7(lane.SETTLE_BITS + lane.COMPARE_BITS, seed=lane.PRBS_SEED)[lane.SETTLE_BITS:]
    middle = [np.interp(0.0, piece[:, 0], piece[:, 1]) for piece in eye["pieces"]]
    assert middle == pytest.approx(np.where(window == 1, LEVEL, -LEVEL) * 1e3, abs=0.1)


def test_transistor_eye_unlike_the_printed_one_fails(tmp_path):
    run = lane_run(tmp_path)
    for name, value in (("eye_height_mv", LEVEL * 1e3), ("eye_centre_ps", DELAY * 1e12), ("eye_width_ui", 0.5)):
        with pytest.raises(PlotError, match=name):
            eyes.transistor_eye(run, dict(PRINTED, **{name: value}))


def test_model_eye_is_read_and_checked(tmp_path):
    run = lane_run(tmp_path)
    found = run_model.eye_figures(run_model.read_eye(run / "train_eye.txt"))
    assert found["eye_slicer_width_ui"] == pytest.approx(1.0, abs=0.005)
    assert found["eye_slicer_height_mv"] == pytest.approx(400.0, abs=0.1)
    eye = eyes.model_eye(run, {f"model_{name}": found[name] for name in ("eye_slicer_height_mv",
                                                                         "eye_slicer_width_ui")})
    assert eye["bits"] == run_model.EYE_COMPARE
    assert eye["low_one"] == pytest.approx(200.0, abs=0.1) and eye["high_zero"] == pytest.approx(-200.0, abs=0.1)
    with pytest.raises(PlotError, match="model eye_slicer_height_mv"):
        eyes.model_eye(run, PRINTED | {"model_eye_slicer_height_mv": 200.0})


def test_corner_comes_from_the_header(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    write(run / "header.spice", "* ss_rc wire=2\n")
    assert eyes.corner_of(run) == ("ss_rc", 2.0)
    write(run / "header.spice", ".include cards\n")
    with pytest.raises(PlotError, match="names no corner"):
        eyes.corner_of(run)
    (run / "header.spice").unlink()
    with pytest.raises(PlotError, match="no corner header"):
        eyes.corner_of(run)


# training trace
TRACE = "\n".join(["word code_d code_e ctle1 ctle2 word_errors error_count state",
                   "1 0 16 2 2 0 0 0", "2 63 15 2 2 0 0 0", "3 0 16 2 2 5 5 4", "4 1 17 0 3 0 5 4",
                   "5 1 17 0 3 32 37 13"]) + "\n"


def test_trace_columns_and_state_changes(tmp_path):
    trace = plot_inputs.read_trace(write(tmp_path / "case.trace", TRACE))
    assert trace["word"].tolist() == [1, 2, 3, 4, 5]
    assert trace["code_d"].tolist() == [0, 63, 0, 1, 1]
    assert trace["ctle2"].tolist() == [2, 2, 2, 3, 3]
    assert trace["word_errors"].tolist() == [0, 0, 5, 0, 32]
    assert plot_inputs.state_changes(trace["word"], trace["state"]) == [(1, 0), (3, 4), (5, 13)]


@pytest.mark.parametrize("old, new", [("word code_d", "word data"), ("3 0 16 2 2 5 5 4", "3 0 16 2 2 5 4"),
                                      ("4 1 17", "4 1 x"), ("4 1 17", "2 1 17"), ("4 1 17 0 3", "4 1 17 0 4"),
                                      ("2 63 15", "2 64 15"), ("5 1 17 0 3 32", "5 1 17 0 3 33"),
                                      ("3 0 16 2 2 5 5 4", "3 0 16 2 2 -5 5 4")])
def test_garbled_trace_fails(tmp_path, old, new):
    with pytest.raises(PlotError):
        plot_inputs.read_trace(write(tmp_path / "case.trace", TRACE.replace(old, new)))


def test_missing_or_short_trace_fails(tmp_path):
    with pytest.raises(PlotError, match="no training trace"):
        plot_inputs.read_trace(tmp_path / "case.trace")
    with pytest.raises(PlotError, match="fewer than two"):
        plot_inputs.read_trace(write(tmp_path / "case.trace", "\n".join(TRACE.splitlines()[:2]) + "\n"))
    with pytest.raises(PlotError):
        plot_inputs.read_trace(write(tmp_path / "case.trace", ""))


def test_wrapping_codes_leave_a_gap():
    words, values = plot_inputs.break_wraps([1, 2, 3, 4, 5], [62, 63, 0, 1, 63])
    assert np.isnan(values).tolist() == [False, False, True, False, False, True, False]
    assert words[~np.isnan(words)].tolist() == [1, 2, 3, 4, 5]
    assert values[~np.isnan(values)].tolist() == [62, 63, 0, 1, 63]
    words, values = plot_inputs.break_wraps([1, 2, 3], [20, 40, 20])
    assert values.tolist() == [20, 40, 20]
    with pytest.raises(PlotError):
        plot_inputs.break_wraps([1, 2], [1])


def test_state_names_come_from_the_sequencer(tmp_path):
    states = plot_inputs.bringup_states()
    assert states[0] == "BIAS_WAIT" and "DONE" in states.values()
    source = write(tmp_path / "bringup.sv", "typedef enum logic [3:0] {\n  IDLE = 4'd0,  // wait\n"
                                            "  RUN  = 4'd3\n} state_t;\n")
    assert plot_inputs.bringup_states(source) == {0: "IDLE", 3: "RUN"}
    for text in ("typedef enum logic [3:0] {\n  IDLE = 4'd0,\n  RUN = 4'd0\n} state_t;\n",
                 "typedef enum logic [3:0] {\n  IDLE = 0\n} state_t;\n", "module bringup;\nendmodule\n"):
        with pytest.raises(PlotError):
            plot_inputs.bringup_states(write(tmp_path / "bringup.sv", text))
    with pytest.raises(PlotError, match="no bring-up source"):
        plot_inputs.bringup_states(tmp_path / "none.sv")


def test_traced_case_is_found_by_its_full_name():
    kind, settings = run_logic.traced_case("full_0ppm_d1first")
    assert kind == "full" and settings["d1_first"] == 1 and settings["seed"] == 201 and settings["ppm"] == 0
    kind, settings = run_logic.traced_case("lock_start24_d0first")
    assert kind == "lock" and settings["start"] == 24 and settings["d1_first"] == 0
    with pytest.raises(SystemExit):
        run_logic.traced_case("full_0ppm")


# lock trace
LANE_TRACE = "\n".join(["lane_loop trace, edge start 45, data start 29, data offset 0, pair swap 1, kp 64, ki 32",
                        "word time_ps code_d code_e up down early late lock errors freq",
                        "1 4100.0 29 45 0 1 3 9 0 32 0", "2 6100.0 28 44 0 1 2 11 0 7 -1",
                        "3 8100.0 27 43 0 1 1 10 1 0 -2", "4 10100.0 26 42 1 0 8 2 1 0 -2",
                        "5 12100.0 26 42 0 0 6 6 1 0 -2"]) + "\n"
MODEL_TRACE = "\n".join(["model_bench lock trace, seed 345, start 45, 200.0 ppm from the loop's start",
                         "word code_d code_e errors edge_error lock early late", "1 29 45 6 14.709 0 2 9",
                         "2 29 45 0 14.100 0 1 12", "3 28 44 0 12.900 0 0 10", "4 27 43 0 11.000 0 1 11",
                         "5 0 63 0 0.400 1 6 5", "6 63 62 0 -0.200 1 5 6"]) + "\n"


def lock_traces(tmp_path, lane_text=LANE_TRACE, model_text=MODEL_TRACE):
    return ["--lane-trace", str(write(tmp_path / "loop_trace.txt", lane_text)), "--model-trace",
            str(write(tmp_path / "model.trace", model_text)), "--output", str(tmp_path / "lock.png")]


def test_lock_plot_of_two_traces_is_written(tmp_path):
    from PIL import Image

    assert lock.main(lock_traces(tmp_path) + ["--title", "Lock at ss, wire 1"]) == 0
    with Image.open(tmp_path / "lock.png") as image:
        assert image.size == (800, 450)


def test_first_lock_word_of_each_trace(tmp_path):
    assert lock.first_lock(lock.lane_trace(write(tmp_path / "loop_trace.txt", LANE_TRACE))) == 3
    assert lock.first_lock(lock.model_trace(write(tmp_path / "model.trace", MODEL_TRACE))) == 5
    assert lock.first_lock({"word": np.array([1, 2]), "lock": np.array([0, 0])}) is None
    with pytest.raises(PlotError, match="other than 0 and 1"):
        lock.first_lock({"word": np.array([1, 2]), "lock": np.array([0, 2])})


@pytest.mark.parametrize("which, old, new", [("lane", "3 8100.0 27 43", "3 8100.0 27 x"),
                                             ("lane", "2 6100.0", "4 6100.0"), ("lane", "28 44 0 1", "28 64 0 1"),
                                             ("lane", "word time_ps", "word time"),
                                             ("model", "3 28 44 0 12.900 0 0 10", "3 28 44 0 12.900 0 0"),
                                             ("model", "4 27 43", "5 27 43"), ("model", "late\n1", "late\n")])
def test_lock_plot_of_a_garbled_trace_fails(tmp_path, which, old, new):
    text = {"lane": LANE_TRACE, "model": MODEL_TRACE}[which]
    assert old in text
    garbled = {f"{which}_text": text.replace(old, new)}
    with pytest.raises(PlotError):
        lock.main(lock_traces(tmp_path, **garbled))
    assert not (tmp_path / "lock.png").exists()


def test_lock_plot_of_a_missing_or_empty_trace_fails(tmp_path):
    arguments = lock_traces(tmp_path)
    (tmp_path / "model.trace").unlink()
    with pytest.raises(PlotError, match="no lock trace"):
        lock.main(arguments)
    with pytest.raises(PlotError, match="traced no word clock"):
        lock.main(lock_traces(tmp_path, lane_text="\n".join(LANE_TRACE.splitlines()[:2]) + "\n"))
    assert not (tmp_path / "lock.png").exists()


# scripts on missing inputs
def test_scripts_fail_on_a_missing_run_folder(tmp_path):
    for script in (eyes, bathtub):
        with pytest.raises(PlotError, match="no run folder"):
            script.main(["--run", str(tmp_path / "none"), "--output", str(tmp_path / "out.png")])
    run = lane_run(tmp_path)
    with pytest.raises(PlotError, match="no bench output"):
        eyes.main(["--run", str(run), "--output", str(tmp_path / "out.png")])
    with pytest.raises(PlotError, match="no training trace"):
        training.main(["--trace", str(tmp_path / "none.trace"), "--output", str(tmp_path / "out.png")])
    assert not (tmp_path / "out.png").exists()


@pytest.mark.parametrize("script, arguments", [("eyes.py", ["--run", "none"]), ("bathtub.py", ["--run", "none"]),
                                               ("training.py", ["--trace", "none.trace"]),
                                               ("lock.py", ["--lane-trace", "none.txt", "--model-trace",
                                                            "none.trace"])])
def test_scripts_exit_with_a_message(tmp_path, script, arguments):
    ran = subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / script), *arguments, "--output",
                          str(tmp_path / "out.png")], cwd=tmp_path, capture_output=True, text=True)
    assert ran.returncode == 1
    assert "cannot draw" in ran.stderr
    assert not (tmp_path / "out.png").exists()


# routed layout picture

def test_layout_without_a_gds_fails(tmp_path, monkeypatch, capsys):
    import layout
    monkeypatch.setattr(sys, "argv", ["layout.py", "--run", str(tmp_path), "--output", str(tmp_path / "x.png")])
    assert layout.main() == 1
    assert "no final GDS" in capsys.readouterr().err
    assert not (tmp_path / "x.png").exists()


def test_layout_without_the_flow_fails(tmp_path, monkeypatch, capsys):
    import layout
    gds = tmp_path / layout.GDS
    gds.parent.mkdir(parents=True)
    gds.write_bytes(b"not empty")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setattr(sys, "argv", ["layout.py", "--run", str(tmp_path), "--output", str(tmp_path / "x.png")])
    assert layout.main() == 1
    assert "FLOW_HOME" in capsys.readouterr().err
    assert not (tmp_path / "x.png").exists()
