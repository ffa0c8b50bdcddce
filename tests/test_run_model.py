"""Model runner tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import characterise  # noqa: E402
import run_model  # noqa: E402

TRAIN_OUTPUT = """rx_model: seed 1, PRBS7 start 90, 0.0 ppm, D0 first in each line pair
model_bench: bring-up ended after 37501 words, ready 1, fault 0
ready = 1
fault = 0
ready_words = 37501
lock_words = 36
loop_start_words = 1196
swaps = 0
errors = 0
bits = 8192
edge_low_codes = -1.400
edge_high_codes = 0.725
ctle1 = 0
ctle2 = 2
pair = 2
trim_d0 = 35
trim_d1 = 32
trim_e0 = 36
trim_e1 = 37
code_d = 51
code_e = 3
code_d_mode = 50
code_e_mode = 2
data_offset = -3
pair_swap = 0
seed = 1
ppm = 0.000000
sj_hz = 4000000.000
d1_first = 1
violations = 0
word_clocks = 37766
model_bench: done
- tb/model_bench.sv:401: Verilog $finish
"""

LOCK_OUTPUT = """locked = 1
lock_words = 44
lock_code = 6
loop_start_words = 878
swaps = 0
errors = 0
bits = 8192
start = 18
d1_first = 1
violations = 0
word_clocks = 1244
model_bench: done
"""


def train_ranges():
    return {**run_model.COMMON, **run_model.BRING_UP, **run_model.TRAIN}


# parsing
def test_known_output_gives_known_figures():
    print("parsing a known train output")
    figures = run_model.parse_output(TRAIN_OUTPUT)
    assert figures["ready_words"] == 37501
    assert figures["edge_low_codes"] == -1.4
    assert figures["data_offset"] == -3
    assert figures["code_d"] == 51 and figures["code_e"] == 3
    assert figures["sj_hz"] == 4e6
    assert len(figures) == 29 and figures["d1_first"] == 1
    run_model.judge(figures, train_ranges())


def test_missing_closing_line_fails():
    print("dropping the closing line")
    with pytest.raises(run_model.ModelError, match="closing line"):
        run_model.parse_output(TRAIN_OUTPUT.replace("model_bench: done\n", ""))


@pytest.mark.parametrize("line", ["code_d = 5x1", "code_d = ", "code_d =51", "Code_d = 51", "code_d = nan",
                                  "code_d = 51 52"])
def test_garbled_figure_line_fails(line):
    print(f"garbling the code_d line as {line!r}")
    with pytest.raises(run_model.ModelError, match="garbled"):
        run_model.parse_output(TRAIN_OUTPUT.replace("code_d = 51", line))


def test_repeated_figure_fails():
    with pytest.raises(run_model.ModelError, match="twice"):
        run_model.parse_output(TRAIN_OUTPUT.replace("code_e = 3\n", "code_e = 3\ncode_e = 4\n"))


def test_tool_error_fails():
    print("adding a simulator error line")
    for line in ("%Error: rtl/pi_encode.sv:104: Assertion failed", "ERROR: model/interpolator.sv:62: boom",
                 "model_bench: cannot run: +start= must give an edge code 0..63"):
        with pytest.raises(run_model.ModelError):
            run_model.parse_output(line + "\n" + TRAIN_OUTPUT)


def test_missing_figure_fails():
    print("dropping the trim_e1 line")
    figures = run_model.parse_output(TRAIN_OUTPUT.replace("trim_e1 = 37\n", ""))
    with pytest.raises(run_model.ModelError, match="trim_e1"):
        run_model.judge(figures, train_ranges())


@pytest.mark.parametrize("name, value", [("code_d", 64), ("code_e", -1), ("trim_d1", 64), ("ctle2", 4),
                                         ("data_offset", 32), ("pair_swap", 2), ("violations", 1)])
def test_out_of_range_figure_fails(name, value):
    print(f"setting {name} to {value}")
    figures = run_model.parse_output(TRAIN_OUTPUT)
    figures[name] = value
    with pytest.raises(run_model.ModelError, match=name):
        run_model.judge(figures, train_ranges())


def test_fractional_code_fails():
    figures = run_model.parse_output(TRAIN_OUTPUT)
    figures["code_e"] = 3.5
    with pytest.raises(run_model.ModelError, match="whole"):
        run_model.judge(figures, train_ranges())


def test_setting_not_taken_fails():
    figures = run_model.parse_output(TRAIN_OUTPUT)
    run_model.check_settings(figures, {"seed": 1, "ppm": 0.0, "sj_hz": 4e6, "eye_file": "train_eye.txt"})
    with pytest.raises(run_model.ModelError, match="ppm"):
        run_model.check_settings(figures, {"ppm": 200.0})


# lock
def test_lock_figures_and_limits():
    print("judging lock outputs")
    figures = run_model.parse_output(LOCK_OUTPUT)
    assert run_model.check_lock(figures, 18) == 44
    with pytest.raises(run_model.ModelError, match="start"):
        run_model.check_lock(figures, 19)
    unlocked = dict(figures, locked=0, lock_words=2001)
    assert run_model.check_lock(unlocked, 18) == 2001
    with pytest.raises(run_model.ModelError):
        run_model.check_lock(dict(figures, locked=0), 18)
    with pytest.raises(run_model.ModelError):
        run_model.check_lock(dict(figures, lock_words=2001), 18)


def test_worst_start_in_both_orders():
    print("picking the worst lock in both orders")
    assert run_model.worst_start({3: 10, 7: 50}) == (7, 50)
    assert run_model.worst_start({3: 50, 7: 10}) == (3, 50)
    assert run_model.worst_start({7: 10, 3: 50}) == (3, 50)
    assert run_model.worst_start({5: 2001, 9: 44}) == (5, 2001)
    assert run_model.worst_start({9: 44, 5: 2001}) == (5, 2001)
    assert run_model.worst_start({4: 20, 6: 20}) == (4, 20)
    with pytest.raises(run_model.ModelError):
        run_model.worst_start({})


def test_lock_settings_need_every_trained_value():
    trained = {"pair": 2, "data_offset": -3, "pair_swap": 0, "trim_d0": 35, "trim_d1": 32, "trim_e0": 36,
               "trim_e1": 37}
    settings = run_model.lock_settings(trained)
    assert settings == {"ctle": 2, "data_offset": -3, "pair_swap": 0, "trim_d0": 35, "trim_d1": 32,
                        "trim_e0": 36, "trim_e1": 37}
    del trained["trim_e0"]
    with pytest.raises(run_model.ModelError, match="trim_e0"):
        run_model.lock_settings(trained)


# lock trace
LOCK_TRACE = """model_bench lock trace, seed 345, start 45, 200.0 ppm from the loop's start
word code_d code_e errors edge_error lock early late
1 29 45 6 14.709 0 3 9
2 29 45 0 -3.250 0 0 12
3 28 44 0 13.487 1 10 2
4 0 63 32 0.000 1 0 0
"""


def test_lock_trace_of_known_rows(tmp_path):
    print("reading a known lock trace")
    path = tmp_path / "lock.trace"
    path.write_text(LOCK_TRACE)
    trace = run_model.read_lock_trace(path)
    assert trace["word"].tolist() == [1, 2, 3, 4]
    assert trace["code_d"].tolist() == [29, 29, 28, 0]
    assert trace["code_e"].tolist() == [45, 45, 44, 63]
    assert trace["errors"].tolist() == [6, 0, 0, 32]
    assert trace["edge_error"].tolist() == [14.709, -3.25, 13.487, 0.0]
    assert trace["lock"].tolist() == [0, 0, 1, 1]
    assert trace["early"].tolist() == [3, 0, 10, 0] and trace["late"].tolist() == [9, 12, 2, 0]


def test_missing_lock_trace_fails(tmp_path):
    with pytest.raises(run_model.ModelError, match="no lock trace"):
        run_model.read_lock_trace(tmp_path / "lock.trace")


@pytest.mark.parametrize("old, new", [("-3.250", "-3.25O"), ("2 29 45 0 -3.250 0 0 12", "2 29 45 0"),
                                      ("-3.250", "nan"), ("2 29 45", "3 29 45"),
                                      ("2 29 45 0 -3.250 0 0 12\n", ""), ("3 28 44", "3 28 64"),
                                      ("4 0 63 32", "4 0 63 33"), ("4 0 63 32 0.000 1", "4 0 63 32 0.000 0"), ("3 28 44 0 13.487 1 10 2", "3 28 44 0 13.487 1 10 33"),
                                      ("3 28 44 0", "3 28.5 44 0"), ("14.709", "17.000"),
                                      ("word code_d code_e", "word code_e code_d"), ("lock early late", "lock late early"),
                                      ("model_bench lock trace", "lane_loop trace")])
def test_garbled_lock_trace_fails(tmp_path, old, new):
    print(f"garbling the lock trace: {old!r} as {new!r}")
    path = tmp_path / "lock.trace"
    path.write_text(LOCK_TRACE.replace(old, new))
    with pytest.raises(run_model.ModelError):
        run_model.read_lock_trace(path)


@pytest.mark.parametrize("rows", [2, 1, 0])
def test_empty_lock_trace_fails(tmp_path, rows):
    path = tmp_path / "lock.trace"
    path.write_text("".join(LOCK_TRACE.splitlines(keepends=True)[:rows]))
    with pytest.raises(run_model.ModelError):
        run_model.read_lock_trace(path)


TRACED_LOCK = LOCK_OUTPUT.replace("start = 18", "start = 45\nppm = 200.000000\nppm_from_loop = 1\ntrace_rows = 4")
TRAINED = {"pair": 6, "data_offset": 0, "pair_swap": 1, "trim_d0": 35, "trim_d1": 32, "trim_e0": 36, "trim_e1": 36}


def traced_with(monkeypatch, tmp_path, output, trace=LOCK_TRACE):
    def fake_run(executable, work, params, case, settings, simulator="verilator", name=None):
        assert case == "lock" and settings["ppm_from_loop"] == 1 and settings["start"] == 45
        assert not (work / settings["trace"]).exists()
        if trace is not None:
            (work / settings["trace"]).write_text(trace)
        figures = run_model.parse_output(output)
        run_model.check_settings(figures, settings)
        return figures

    (tmp_path / "lock.trace").write_text("left by an earlier run\n")
    monkeypatch.setattr(run_model, "run", fake_run)
    return run_model.lock_trace(Path("model_bench"), tmp_path, Path("params.txt"), TRAINED, 45, 200.0,
                                "lock.trace", 345)


def test_lock_trace_gives_figures_and_rows(monkeypatch, tmp_path):
    figures, trace = traced_with(monkeypatch, tmp_path, TRACED_LOCK)
    assert figures["lock_words"] == 44 and figures["ppm"] == 200
    assert trace["code_e"].tolist() == [45, 45, 44, 63]


@pytest.mark.parametrize("old, new", [("trace_rows = 4", "trace_rows = 5"), ("ppm_from_loop = 1\n", ""),
                                      ("locked = 1", "locked = 0"), ("start = 45", "start = 46"),
                                      ("ppm = 200.000000", "ppm = 0.000000")])
def test_lock_trace_unlike_its_figures_fails(monkeypatch, tmp_path, old, new):
    print(f"changing the lock figures: {old!r} as {new!r}")
    with pytest.raises(run_model.ModelError):
        traced_with(monkeypatch, tmp_path, TRACED_LOCK.replace(old, new))


def test_lock_trace_that_was_not_written_fails(monkeypatch, tmp_path):
    with pytest.raises(run_model.ModelError, match="no lock trace"):
        traced_with(monkeypatch, tmp_path, TRACED_LOCK, trace=None)


def test_lock_trace_needs_a_plain_file_name(monkeypatch, tmp_path):
    monkeypatch.setattr(run_model, "run", lambda *arguments, **settings: pytest.fail("the run went ahead"))
    for name in ("", "sub/lock.trace", "lock trace.txt"):
        with pytest.raises(run_model.ModelError, match="plain file name"):
            run_model.lock_trace(Path("model_bench"), tmp_path, Path("params.txt"), TRAINED, 45, 200.0, name, 345)


# simulator comparison
def test_word_comparison_counts_differences_and_gaps():
    print("comparing word lists")
    text = "rx_word 0 9e286081\nrx_word 1 e17c8e79\nrx_word 2 c6f626d8\nmodel_bench: done\n"
    first = run_model.parse_words(text)
    assert first == {0: "9e286081", 1: "e17c8e79", 2: "c6f626d8"}
    assert run_model.count_mismatches(first, dict(first), 3) == (0, -1)
    assert run_model.count_mismatches(first, {**first, 1: "e17c8e78"}, 3) == (1, 1)
    assert run_model.count_mismatches(first, {0: "9e286081"}, 3) == (2, 1)
    assert run_model.count_mismatches({0: "9e286081"}, first, 3) == (2, 1)
    assert run_model.count_mismatches(first, first, 4) == (1, 3)
    with pytest.raises(run_model.ModelError, match="garbled"):
        run_model.parse_words("rx_word 3 c6f626\n")
    with pytest.raises(run_model.ModelError, match="twice"):
        run_model.parse_words("rx_word 0 9e286081\nrx_word 0 9e286081\n")


# eye file
def write_eye(path, delay_ps=1230.0, amplitude_mv=100.0, settle=64, bits=None, rows=None):
    """Eye file of triangular pulses centred half a UI plus delay_ps after each launch."""
    ui, step, margin = 62.5, 0.25, 8
    sent = run_model.measure.prbs7(settle + 254 + 8, seed=0x5A)
    compared = sent[settle:settle + 254] if bits is None else bits
    count = (254 + 3) * 250 + 2 * margin
    time = delay_ps - 1.5 * ui + (np.arange(count) - margin) * step
    value = np.zeros(count)
    for index in range(-settle, 254 + 8):
        level = 2 * sent[settle + index] - 1
        value += level * amplitude_mv * np.clip(1 - np.abs(time - (index + 0.5) * ui - delay_ps) / ui, 0, None)
    lines = ["model eye waveforms, test", "pair 9", f"frontend_delay_ps {delay_ps:.4f}", "ui_ps 62.5000",
             "step_ps 0.2500", "first_bit_ps 0.0000", f"settle_bits {settle}",
             "bits " + "".join(str(bit) for bit in compared), f"points {count}", "time_ps ctle_mv slicer_mv"]
    table = [f"{t:.4f} {0.5 * v:.6f} {v:.6f}" for t, v in zip(time, value)]
    lines += table if rows is None else rows(table)
    path.write_text("\n".join(lines) + "\n")


def test_eye_of_known_waveform(tmp_path):
    print("measuring the eye of triangular pulses, 100 mV each")
    write_eye(tmp_path / "eye.txt")
    figures = run_model.eye_figures(run_model.read_eye(tmp_path / "eye.txt"))
    assert figures["eye_pair"] == 9
    assert figures["eye_slicer_height_mv"] == pytest.approx(200.0, abs=1.0)
    assert figures["eye_ctle_height_mv"] == pytest.approx(100.0, abs=1.0)
    assert figures["eye_slicer_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert figures["eye_slicer_centre_ps"] == pytest.approx(1230.0 + 31.25, abs=0.3)


def test_eye_with_wrong_bits_fails(tmp_path):
    sent = run_model.measure.prbs7(64 + 254, seed=0x5A)[64:]
    write_eye(tmp_path / "eye.txt", bits=1 - sent)
    with pytest.raises(run_model.ModelError, match="PRBS7"):
        run_model.eye_figures(run_model.read_eye(tmp_path / "eye.txt"))


def test_short_or_garbled_eye_file_fails(tmp_path):
    print("truncating and garbling the eye file")
    write_eye(tmp_path / "short.txt", rows=lambda table: table[:-1])
    with pytest.raises(run_model.ModelError, match="rows"):
        run_model.read_eye(tmp_path / "short.txt")
    write_eye(tmp_path / "garbled.txt", rows=lambda table: table[:100] + ["1.0 2.0 x"] + table[101:])
    with pytest.raises(run_model.ModelError, match="garbled"):
        run_model.read_eye(tmp_path / "garbled.txt")
    with pytest.raises(run_model.ModelError, match="no eye file"):
        run_model.read_eye(tmp_path / "missing.txt")


# runs need a parameter file
def test_run_without_a_parameter_file_fails(tmp_path):
    executable = tmp_path / "model_bench"
    executable.write_text("")
    with pytest.raises(run_model.ModelError, match="parameter file"):
        run_model.run(executable, tmp_path, tmp_path / "missing.txt", "train")
    with pytest.raises(run_model.ModelError, match="parameter file"):
        run_model.train(executable, tmp_path, tmp_path / "missing.txt")


def test_sources_hold_the_package_and_no_parameters():
    names = [path.name for path in run_model.sources()]
    assert names[0] == "rx_params.sv"
    assert not any(name.endswith((".svh", ".txt")) for name in names)


# parameter file read by the model
PROBE = """module params_probe;
  import rx_params::*;
  initial begin
    $display("PULSE_POINTS = %0d", PULSE_POINTS);
    $display("PULSE_STEP_PS = %0.9g", PULSE_STEP_PS);
    $display("PULSE_START_PS = %0.9g", PULSE_START_PS);
    $display("pulse_ctle_3_5 = %0.9g", pulse_ctle[3][5]);
    $display("pulse_ctle_15_last = %0.9g", pulse_ctle[15][PULSE_POINTS - 1]);
    $display("pulse_gain_0_0 = %0.9g", pulse_gain[0][0]);
    $display("CAL_LEAK = %0d", CAL_LEAK);
    $display("CAL_PAIR = %0d", CAL_PAIR);
    $display("pulse_cal_0 = %0.9g", pulse_cal[0]);
    $display("pulse_cal_last = %0.9g", pulse_cal[PULSE_POINTS - 1]);
    $display("leak_at_1_5 = %0.9g", rx_functions::leak_at(PULSE_START_PS + 1.5 * PULSE_STEP_PS));
    $display("ctle_offset_7 = %0.9g", ctle_offset[7]);
    $display("frontend_noise_2 = %0.9g", frontend_noise[2]);
    $display("frontend_delay_15 = %0.9g", frontend_delay[15]);
    $display("CHAIN_POINTS = %0d", CHAIN_POINTS);
    $display("chain_4_0 = %0.9g", chain[4][0]);
    $display("chain_11_last = %0.9g", chain[11][CHAIN_POINTS - 1]);
    $display("chain_out_2_mid = %0.9g", rx_functions::chain_output(4'd2, CHAIN_SPAN_MV / (CHAIN_POINTS - 1)));
    $display("chain_out_15_beyond = %0.9g", rx_functions::chain_output(4'd15, -2.0 * CHAIN_SPAN_MV));
    $display("TRANSFER_POINTS = %0d", TRANSFER_POINTS);
    $display("transfer_last = %0.9g", transfer[TRANSFER_POINTS - 1]);
    $display("LOOP_SENSE = %0.9g", LOOP_SENSE);
    $display("LOOP_TAU_CAL_PS = %0.9g", LOOP_TAU_CAL_PS);
    $display("threshold_0_1 = %0.9g", threshold[0][1]);
    $display("threshold_3_63 = %0.9g", threshold[3][63]);
    $display("sampling_delay_2_10 = %0.9g", sampling_delay[2][10]);
    $display("SUPPLY_PS_PER_MV = %0.9g", SUPPLY_PS_PER_MV);
    $display("eye_width_codes_9 = %0.9g", eye_width_codes[9]);
    $display("probe: done");
  end
endmodule
"""
FIRST, POINTS, CHAIN_POINTS = 7, 300, 61
SLICERS = ("d0", "d1", "e0", "e1")


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    """The parameter package and a probe top, compiled by Icarus."""
    print("compiling the parameter package with Icarus")
    for tool in ("iverilog", "vvp"):
        if run_model.shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder = tmp_path_factory.mktemp("probe")
    (folder / "probe.sv").write_text(PROBE)
    image = folder / "probe.vvp"
    built = run_model.subprocess.run(["iverilog", "-g2012", "-s", "params_probe", "-o", str(image),
                                      str(run_model.HERE / "rx_params.sv"), str(run_model.HERE / "rx_functions.sv"),
                                      str(folder / "probe.sv")],
                                     capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return image


def read_probe(image, *arguments):
    ran = run_model.subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    output = ran.stdout + ran.stderr
    figures = {}
    for line in output.splitlines():
        if " = " in line and not line.startswith("rx_params"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return ran.returncode, output, figures


def known_characterisation():
    """Blocks whose every parameter tells its own row and column."""
    length = FIRST + POINTS + 5
    index = np.arange(length)
    pairs = [{"ctle": 1e-6 * (10000 * pair + index), "gain": -1e-6 * (10000 * pair + index),
              "ctle_offset": 1e-4 * pair, "noise": 2e-4 * pair, "delay": 1.2e-9 + 1e-12 * pair, "vo": 0.4,
              "residual": 1e-5 * pair, "eye_codes": 20.0 + pair, "chain_gain": 3.0,
              "chain": 1e-3 * (np.arange(CHAIN_POINTS) + 1000 * pair)} for pair in range(16)]
    frontend = {"pairs": pairs, "span": (FIRST, FIRST + POINTS), "time": 1e-9 + index * 1e-12,
                "chain_grid": np.linspace(-1.5, 1.5, CHAIN_POINTS),
                "transfer": 1e-3 * np.linspace(-300.0, 330.0, 121), "transfer_span": 0.3, "gain": 3.2,
                "vo_cal": 0.395, "residual_cal": -2e-6, "sense": -0.77, "sense_cal": -0.29, "tau": 29.8e-9,
                "tau_cal": 79.3e-9, "cal_leak": 1e-6 * (500000 + index)}
    codes = np.arange(64)
    slicers = {slicer: {"table": 1e-3 * (100 * number + codes)} for number, slicer in enumerate(SLICERS)}
    slicers["noise"] = 1.7e-3
    sampling = {slicer: 1e-12 * (1000 * number + codes) for number, slicer in enumerate(SLICERS)}
    return frontend, slicers, sampling, -0.0769e-12


def known_params(path):
    path.write_text(characterise.params_text("the probe's known blocks", *known_characterisation()))
    return path


def test_model_reads_the_parameters_that_the_characterisation_writes(probe, tmp_path):
    print("reading a parameter file of known blocks")
    code, output, figures = read_probe(probe, f"+params={known_params(tmp_path / 'known.txt')}")
    assert code == 0 and "probe: done" in output, output
    # the file keeps every other pulse point
    kept = len(range(0, POINTS, characterise.PULSE_STRIDE))
    expected = {"PULSE_POINTS": kept, "PULSE_STEP_PS": 1.0 * characterise.PULSE_STRIDE,
                "PULSE_START_PS": 1000.0 + FIRST,
                "pulse_ctle_3_5": 1e-3 * (30000 + FIRST + 5 * characterise.PULSE_STRIDE),
                "pulse_ctle_15_last": 1e-3 * (150000 + FIRST + (kept - 1) * characterise.PULSE_STRIDE),
                "pulse_gain_0_0": -1e-3 * FIRST, "CAL_LEAK": 1, "CAL_PAIR": 10, "pulse_cal_0": 500.0 + 1e-3 * FIRST,
                "pulse_cal_last": 500.0 + 1e-3 * (FIRST + (kept - 1) * characterise.PULSE_STRIDE),
                "leak_at_1_5": 500.0 + 1e-3 * (FIRST + 1.5 * characterise.PULSE_STRIDE),
                "ctle_offset_7": 0.7, "frontend_noise_2": 0.4,
                "frontend_delay_15": 1215.0, "CHAIN_POINTS": CHAIN_POINTS, "chain_4_0": 4000.0,
                "chain_11_last": 11000.0 + CHAIN_POINTS - 1, "chain_out_2_mid": 2000.0 + (CHAIN_POINTS - 1) / 2 + 0.5,
                "chain_out_15_beyond": 15000.0, "TRANSFER_POINTS": 121, "transfer_last": 330.0, "LOOP_SENSE": -0.77,
                "LOOP_TAU_CAL_PS": 79300.0, "threshold_0_1": 1.0, "threshold_3_63": 363.0,
                "sampling_delay_2_10": 2010.0, "SUPPLY_PS_PER_MV": -0.0769, "eye_width_codes_9": 29.0}
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-9, abs=1e-12), name


def test_model_reads_the_committed_typical_parameters(probe):
    print("reading model/params_tt.txt")
    code, output, figures = read_probe(probe, f"+params={run_model.HERE / 'params_tt.txt'}")
    assert code == 0 and "probe: done" in output, output
    assert output.splitlines()[0].endswith("Generated by model/characterise.py at corner tt, wire 1")
    assert figures["PULSE_POINTS"] == 1284 and figures["PULSE_STEP_PS"] == 2 and figures["PULSE_START_PS"] == 1056
    assert figures["frontend_delay_15"] == pytest.approx(1221.48)
    assert figures["CHAIN_POINTS"] == 241 and figures["chain_out_15_beyond"] == pytest.approx(-251.238)
    assert figures["threshold_3_63"] > 90 > -90 > figures["threshold_0_1"]
    assert figures["SUPPLY_PS_PER_MV"] == pytest.approx(-0.0918532)
    # the leak under cal, at the calibration pair
    assert figures["CAL_LEAK"] == 1 and figures["CAL_PAIR"] == 10
    assert figures["leak_at_1_5"] == pytest.approx(-2.758495e-07, rel=1e-4)


def faulty(text, fault):
    lines = text.splitlines()
    at = {line.split()[0]: index for index, line in enumerate(lines) if line and not line.startswith("#")
          and line[0] not in "-0123456789"}
    if fault == "short":
        lines = lines[:at["pulse_gain"] + 3]
    elif fault == "garbled":
        lines[at["pulse_ctle"] + 2] = lines[at["pulse_ctle"] + 2].replace(" ", " 1.5x ", 1)
    elif fault == "garbled chain":
        lines[at["chain"] + 3] = lines[at["chain"] + 3].replace(" ", "q ", 1)
    elif fault == "falling chain":
        row = lines[at["chain"] + 6].split()
        row[10] = str(float(row[9]) - 0.5)
        lines[at["chain"] + 6] = " ".join(row)
    elif fault == "chain row missing":
        lines[at["chain"]] = "chain 15 " + lines[at["chain"]].split()[2]
    elif fault == "not a number":
        lines[at["transfer"] + 1] = lines[at["transfer"] + 1].replace(" ", " nan ", 1)
    elif fault == "pulse beyond the maximum":
        lines[at["PULSE_POINTS"]] = "PULSE_POINTS 4001"
    elif fault == "transfer beyond the maximum":
        lines[at["TRANSFER_POINTS"]] = "TRANSFER_POINTS 1025"
    elif fault == "one row less":
        lines[at["threshold"]] = "threshold 3 64"
    elif fault == "renamed":
        lines[at["LOOP_SENSE_CAL"]] = lines[at["LOOP_SENSE_CAL"]].replace("LOOP_SENSE_CAL", "LOOP_SENSE")
    elif fault == "no end":
        lines = lines[:-1]
    elif fault == "text after the end":
        lines.append("eye_width_codes 16")
    elif fault == "no comment":
        lines = lines[1:]
    elif fault == "garbled leak":
        lines[at["pulse_cal"] + 1] = lines[at["pulse_cal"] + 1].replace(" ", " 1.5x ", 1)
    elif fault == "leak pair beyond the pairs":
        lines[at["CAL_PAIR"]] = "CAL_PAIR 16"
    elif fault == "leak one point short":
        lines[at["pulse_cal"]] = f"pulse_cal {int(lines[at['pulse_cal']].split()[1]) - 1}"
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("fault, message", [
    ("short", "value of pulse_gain is missing"), ("garbled chain", "value of chain is missing or garbled"),
    ("falling chain", "chain of pair 5 falls at point 10"), ("chain row missing", "chain gives 15 where 16"), ("garbled", "value of pulse_ctle is missing or garbled"),
    ("not a number", "value of transfer is missing or garbled"), ("pulse beyond the maximum", "4001 of PULSE_POINTS"),
    ("transfer beyond the maximum", "1025 of TRANSFER_POINTS"), ("one row less", "threshold gives 3 where 4"),
    ("renamed", "LOOP_SENSE stands where LOOP_SENSE_CAL"), ("no end", "ends before end"),
    ("text after the end", "follows the end line"), ("no comment", "first line is not a comment"),
    ("garbled leak", "value of pulse_cal is missing or garbled"),
    ("leak pair beyond the pairs", "16 of CAL_PAIR lies outside 0..15"), ("leak one point short", "pulse_cal gives")])
def test_faulty_parameter_file_is_fatal(probe, tmp_path, fault, message):
    print(f"reading a parameter file with a fault: {fault}")
    text = known_params(tmp_path / "known.txt").read_text()
    path = tmp_path / "faulty.txt"
    path.write_text(faulty(text, fault))
    assert path.read_text() != text
    code, output, _ = read_probe(probe, f"+params={path}")
    assert code != 0
    assert message in output and "probe: done" not in output


def test_parameter_file_without_the_leak_reads_as_no_leak(probe, tmp_path):
    print("reading a parameter file written before the leak under cal")
    text = known_params(tmp_path / "known.txt").read_text()
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("CAL_PAIR "))
    assert lines[start + 1].startswith("pulse_cal ")
    path = tmp_path / "without.txt"
    path.write_text("\n".join(lines[:start] + lines[start + 3:]) + "\n")
    code, output, figures = read_probe(probe, f"+params={path}")
    assert code == 0 and "probe: done" in output, output
    assert figures["CAL_LEAK"] == 0 and figures["leak_at_1_5"] == 0
    assert figures["pulse_gain_0_0"] == pytest.approx(-1e-3 * FIRST) and figures["ctle_offset_7"] == pytest.approx(0.7)


def test_missing_parameter_file_is_fatal(probe, tmp_path):
    print("running without a parameter file")
    for arguments in ([f"+params={tmp_path / 'missing.txt'}"], []):
        code, output, _ = read_probe(probe, *arguments)
        assert code != 0
        assert "rx_params:" in output and "probe: done" not in output


# jitter tolerance when bring-up ends without ready
JTOL_READY = """ready = 1
fault = 0
ready_words = 36100
lock_words = 182
loop_start_words = 1196
swaps = 0
errors = 3
bits = 100000
edge_low_codes = -3.46
edge_high_codes = 2.49
d1_first = 1
violations = 0
word_clocks = 40000
"""


def jtol_with(monkeypatch, text):
    figures = run_model.parse_output(text + "model_bench: done\n")
    figures["cpu_seconds"] = 1.0
    monkeypatch.setattr(run_model, "run", lambda *arguments, **settings: dict(figures))
    return run_model.jtol(Path("model_bench"), Path("."), Path("params.txt"), 200, 0.3, 4e6, 1.7, 0.78e9, 100000, 2)


def test_jtol_counts_the_errors_after_ready(monkeypatch):
    result = jtol_with(monkeypatch, JTOL_READY)
    assert result["errors"] == 3 and result["bits"] == 100000 and result["ready"] == 1


@pytest.mark.parametrize("ripple_hz", [0.0, 8e9, 16e9, 24.00001e9])
def test_jtol_refuses_a_ripple_on_a_clock_harmonic(monkeypatch, ripple_hz):
    monkeypatch.setattr(run_model, "run", lambda *arguments, **settings: pytest.fail("the run went ahead"))
    with pytest.raises(run_model.ModelError, match="harmonic"):
        run_model.jtol(Path("model_bench"), Path("."), Path("params.txt"), 200, 0.3, 4e6, 1.7, ripple_hz, 1000, 2)


def test_jtol_without_ready_counts_every_bit(monkeypatch):
    failed = (JTOL_READY.replace("ready = 1", "ready = 0").replace("fault = 0", "fault = 1")
              .replace("lock_words = 182", "lock_words = -1").replace("errors = 3", "errors = 0")
              .replace("bits = 100000", "bits = 0"))
    result = jtol_with(monkeypatch, failed)
    assert result["errors"] == 100000 and result["bits"] == 100000 and result["ready"] == 0

    # errors counted without ready are a broken run, not a figure
    with pytest.raises(run_model.ModelError):
        jtol_with(monkeypatch, failed.replace("errors = 0", "errors = 5"))

    # with ready, a lock that never came is still refused
    with pytest.raises(run_model.ModelError):
        jtol_with(monkeypatch, JTOL_READY.replace("lock_words = 182", "lock_words = -1"))


# prebuilt model
def fake_build(folder, text):
    executable = run_model.executable_of(run_model.build_dir(folder, "verilator"), "verilator")
    executable.parent.mkdir(parents=True)
    executable.write_text("binary\n")
    (run_model.build_dir(folder, "verilator") / run_model.DIGEST_NAME).write_text(text + "\n")
    return executable


def test_model_executable_takes_the_prebuilt_model(tmp_path, monkeypatch):
    prebuilt = tmp_path / "model_bin"
    expected = fake_build(prebuilt, run_model.digest(run_model.sources() + run_model.INCLUDES))
    monkeypatch.setattr(run_model, "PREBUILT", prebuilt)
    monkeypatch.setattr(run_model, "build", lambda work, simulator="verilator": pytest.fail("rebuilt"))
    assert run_model.model_executable(tmp_path / "work") == expected


def test_model_executable_rebuilds_on_changed_sources(tmp_path, monkeypatch):
    prebuilt = tmp_path / "model_bin"
    fake_build(prebuilt, "0" * 64)
    monkeypatch.setattr(run_model, "PREBUILT", prebuilt)
    built = []
    monkeypatch.setattr(run_model, "build", lambda work, simulator="verilator": built.append(work) or "fresh")
    assert run_model.model_executable(tmp_path / "work") == "fresh"
    assert built == [tmp_path / "work"]


def test_model_executable_builds_without_a_prebuilt_model(tmp_path, monkeypatch):
    monkeypatch.setattr(run_model, "PREBUILT", tmp_path / "missing")
    monkeypatch.setattr(run_model, "build", lambda work, simulator="verilator": "fresh")
    assert run_model.model_executable(tmp_path / "work") == "fresh"
