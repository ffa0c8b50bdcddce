"""Eye and error-rate estimate tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import estimate  # noqa: E402
import measure  # noqa: E402
import model as bench  # noqa: E402

UI = estimate.UI
TIME = np.arange(0, 1000e-12, 0.25e-12)
START = 300e-12


def stepped(main, post=(), pre=(), start=START):
    """A pulse that holds one level over each UI: the main cursor's UI, then post-cursors after, pre-cursors before."""
    pulse = np.zeros(TIME.size)
    levels = [(0, main)] + [(k + 1, value) for k, value in enumerate(post)] + [(-k - 1, value) for k, value in enumerate(pre)]
    for k, value in levels:
        pulse[(TIME >= start + k * UI) & (TIME < start + (k + 1) * UI)] = value
    return pulse


def triangle(height=0.2, centre=500e-12, half_width=UI):
    return height * np.clip(1 - np.abs(TIME - centre) / half_width, 0, None)


def scan(centre=500e-12):
    return centre + np.arange(-1.5 * UI, 1.5 * UI, estimate.SCAN_STEP)


# peak distortion
def test_stepped_pulse_gives_its_peak_distortion_height():
    print("peak distortion of a stepped pulse")
    pulse = stepped(0.3, post=(0.05, -0.02), pre=(0.03,))
    middle = START + UI / 2
    main, others = estimate.cursors(TIME, pulse, middle)
    assert main == pytest.approx(0.3)
    assert np.sort(others[others != 0]) == pytest.approx([-0.02, 0.03, 0.05])
    assert estimate.peak_distortion(TIME, pulse, middle)[0] == pytest.approx(0.2)
    eye = estimate.pd_eye(TIME, pulse, scan(middle))
    at_middle = np.argmin(np.abs(scan(middle) - middle))
    assert eye["height"][at_middle] == pytest.approx(0.4)
    assert eye["one"][at_middle] == pytest.approx(0.2) and eye["zero"][at_middle] == pytest.approx(-0.2)
    assert estimate.pd_height(TIME, pulse, middle) == pytest.approx(0.4)


def test_cursor_sign_does_not_change_the_height():
    middle = START + UI / 2
    heights = [estimate.peak_distortion(TIME, stepped(0.3, post=(post, -0.02), pre=(pre,)), middle)[0]
               for post, pre in ((0.05, 0.03), (-0.05, 0.03), (0.05, -0.03), (-0.05, -0.03))]
    assert heights == pytest.approx([0.2] * 4)
    # a cursor twice as large takes twice as much
    assert estimate.peak_distortion(TIME, stepped(0.3, post=(0.1, -0.02), pre=(0.03,)), middle)[0] == pytest.approx(0.15)


def test_offset_and_transfer_act_after_the_linear_sum():
    middle = START + UI / 2
    pulse = stepped(0.3, post=(0.05, -0.02), pre=(0.03,))
    grid = np.linspace(-0.5, 0.5, 101)
    limited = (grid, 0.3 * np.tanh(grid / 0.1))
    eye = estimate.pd_eye(TIME, pulse, scan(middle), offset=0.02, transfer=limited)
    at_middle = np.argmin(np.abs(scan(middle) - middle))
    expected = np.interp(0.22, grid, limited[1]) - np.interp(-0.18, grid, limited[1])
    assert eye["height"][at_middle] == pytest.approx(expected, rel=1e-9)
    assert estimate.pd_height(TIME, pulse, middle, 0.02, limited) == pytest.approx(expected, rel=1e-9)
    assert eye["height"][at_middle] < 3 * 0.4


def test_chain_compresses_before_the_offset_and_transfer():
    middle = START + UI / 2
    pulse = stepped(0.3, post=(0.05, -0.02), pre=(0.03,))
    at_middle = np.argmin(np.abs(scan(middle) - middle))
    # a chain that halves every level halves the height; its order against the offset shows
    half = (np.array([-1.0, 1.0]), np.array([-0.5, 0.5]))
    assert estimate.pd_height(TIME, pulse, middle, chain=half) == pytest.approx(0.2)
    assert estimate.pd_eye(TIME, pulse, scan(middle), chain=half)["height"][at_middle] == pytest.approx(0.2)
    grid = np.linspace(-0.5, 0.5, 101)
    limited = (grid, 0.3 * np.tanh(grid / 0.1))
    expected = np.interp(0.1 + 0.02, grid, limited[1]) - np.interp(-0.1 + 0.02, grid, limited[1])
    assert estimate.pd_height(TIME, pulse, middle, 0.02, limited, chain=half) == pytest.approx(expected, rel=1e-9)
    # held at its ends: a chain that clips at 0.15 takes the worst one of 0.2 down to 0.15
    clipped = (np.array([-1.0, -0.15, 0.15, 1.0]), np.array([-0.15, -0.15, 0.15, 0.15]))
    assert estimate.pd_height(TIME, pulse, middle, chain=clipped) == pytest.approx(0.3)
    # a compressed eye is no wider than the linear one, and the rate estimate sees it
    assert estimate.pd_eye(TIME, triangle(), scan(), chain=half)["width_ui"] == pytest.approx(1.0, abs=0.01)
    linear = estimate.error_rate(TIME, pulse, middle, 0.05, 0.0, 0.0)
    halved = estimate.error_rate(TIME, pulse, middle, 0.05, 0.0, 0.0, chain=half)
    assert halved["log10_ber"] > linear["log10_ber"]


def test_chain_takes_a_droop_at_its_end():
    middle = START + UI / 2
    pulse = stepped(0.3)
    drooping = (np.array([-1.0, -0.5, 0.5, 1.0]), np.array([-0.5 + 50e-6, -0.5, 0.5, 0.5 - 50e-6]))
    assert estimate.pd_height(TIME, pulse, middle, chain=drooping) == pytest.approx(0.6)


def test_chain_rejects_garbled_tables():
    middle = START + UI / 2
    pulse = stepped(0.3)
    for chain in ((np.array([0.0, 1.0]), np.array([1.0, 0.0])),          # falls
                  (np.array([1.0, 0.0]), np.array([0.0, 1.0])),          # grid runs backwards
                  (np.array([0.0, 1.0]), np.array([0.0, np.nan])),       # not finite
                  (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),     # sizes differ
                  (np.array([0.0, 1.0]), np.array([0.5, 0.5])),          # flat
                  (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 0.999])),  # falls by more than a droop
                  "garbled"):
        with pytest.raises(estimate.EstimateError):
            estimate.pd_height(TIME, pulse, middle, chain=chain)


def test_triangle_eye_is_a_ui_wide_and_narrows_with_an_offset():
    print("peak-distortion width of a triangle")
    # Sampled d from the peak, the triangle's worst one is h (1 - 2|d|/UI), so the
    # eye spans one UI, and (1 - offset/h) of it against an offset.
    eye = estimate.pd_eye(TIME, triangle(), scan())
    assert eye["width_ui"] == pytest.approx(1.0, abs=0.01)
    assert eye["centre"] == pytest.approx(500e-12, abs=0.2e-12)
    assert eye["height"].max() == pytest.approx(0.4, rel=1e-6)
    for offset in (0.05, -0.05):
        narrowed = estimate.pd_eye(TIME, triangle(), scan(), offset=offset)
        assert narrowed["width_ui"] == pytest.approx(0.75, abs=0.01)
    assert estimate.pd_eye(TIME, triangle(), scan(), threshold=0.1)["width_ui"] == pytest.approx(0.5, abs=0.01)


def test_closed_peak_distortion_eye_has_no_width():
    pulse = stepped(0.1, post=(0.06, 0.05))
    eye = estimate.pd_eye(TIME, pulse, scan(START + UI / 2))
    assert eye["width_ui"] == 0.0
    assert eye["height"].max() < 0


def test_peak_distortion_rejects_garbled_input():
    pulse = triangle()
    broken = pulse.copy()
    broken[100] = np.nan
    with pytest.raises(estimate.EstimateError):
        estimate.pd_eye(TIME, broken, scan())
    with pytest.raises(estimate.EstimateError):
        estimate.pd_eye(TIME, np.zeros(TIME.size), scan())
    with pytest.raises(estimate.EstimateError):
        estimate.pd_eye([], [], scan())
    with pytest.raises(estimate.EstimateError):
        estimate.pd_eye(TIME, pulse[:-1], scan())
    with pytest.raises(estimate.EstimateError):
        estimate.peak_distortion(TIME, pulse, [np.nan])
    with pytest.raises(estimate.EstimateError):
        estimate.pd_eye(TIME, pulse, scan()[::-1])
    with pytest.raises(estimate.EstimateError):
        estimate.pd_eye(TIME, pulse, scan(), offset="garbled")
    with pytest.raises(estimate.EstimateError):
        estimate.pd_eye(TIME, pulse, scan(), transfer=(np.linspace(-1, 1, 5), -np.linspace(-1, 1, 5)))
    # a scan that ends inside the open eye
    with pytest.raises(estimate.EstimateError):
        estimate.pd_eye(TIME, pulse, 500e-12 + np.arange(-10e-12, 10e-12, 0.25e-12))


def test_decided_age_lies_within_half_a_ui_of_the_pulse_centre():
    for instant, expected in ((1010e-12, 1197.5e-12), (1060e-12, 1247.5e-12), (-3e-12, 1247e-12)):
        age = estimate.decided_age(instant, 0.0, 1220e-12)
        assert age == pytest.approx(expected, abs=1e-18)
        assert abs(age - 1220e-12) <= UI / 2
    assert estimate.decided_age(1010e-12, 5e-12, 1220e-12) == pytest.approx(1192.5e-12, abs=1e-18)
    with pytest.raises(estimate.EstimateError):
        estimate.decided_age(float("nan"), 0.0, 1220e-12)


# error rate
def flat_rate(margin_sigmas, sigma=0.01, jitter=0.5e-12, bound=2e-12):
    """Rate of an ISI-free flat pulse sampled in its middle, where the jitter never reaches an edge."""
    pulse = stepped(margin_sigmas * sigma)
    return estimate.error_rate(TIME, pulse, START + UI / 2, sigma, jitter, bound)


def test_gaussian_margin_gives_its_error_rate():
    print("error rate of a 7.03 sigma margin")
    found = flat_rate(7.03)
    assert found["log10_ber"] == pytest.approx(-12, abs=0.1)
    assert found["log10_prbs7"] == pytest.approx(found["log10_pd"], abs=1e-9)
    assert flat_rate(7.03, sigma=0.02)["log10_ber"] == pytest.approx(-12, abs=0.1)
    doubled = estimate.error_rate(TIME, stepped(0.0703), START + UI / 2, 0.02, 0.5e-12, 2e-12)
    assert doubled["log10_ber"] == pytest.approx(math.log10(0.5 * math.erfc(3.515 / math.sqrt(2))), abs=0.02)
    assert doubled["log10_ber"] > -5


def test_threshold_moves_the_margin_both_ways():
    low = estimate.error_rate(TIME, stepped(0.1), START + UI / 2, 0.01, 0.0, 0.0, threshold=0.03)
    high = estimate.error_rate(TIME, stepped(0.1), START + UI / 2, 0.01, 0.0, 0.0, threshold=-0.03)
    expected = math.log10(0.5 * (0.5 * math.erfc(7 / math.sqrt(2)) + 0.5 * math.erfc(13 / math.sqrt(2))))
    assert low["log10_ber"] == pytest.approx(expected, abs=0.01)
    assert high["log10_ber"] == pytest.approx(expected, abs=0.01)


def test_random_jitter_on_a_slope_adds_in_quadrature():
    print("random jitter on the triangle's slope")
    # A quarter UI from the peak the worst one is h/2 and falls at 2h/UI, so a
    # Gaussian timing spread adds (2h/UI) sigma_t to the voltage noise in quadrature.
    height, sigma, jitter = 0.2, 0.01, 1e-12
    found = estimate.error_rate(TIME, triangle(height), 500e-12 + UI / 4, sigma, jitter, 0.0)
    total = math.hypot(sigma, 2 * height / UI * jitter)
    assert found["set_by"] == "peak distortion"
    assert found["log10_ber"] == pytest.approx(math.log10(0.5 * math.erfc(0.1 / total / math.sqrt(2))), abs=0.05)
    still = estimate.error_rate(TIME, triangle(height), 500e-12 + UI / 4, sigma, 0.0, 0.0)
    assert still["log10_ber"] == pytest.approx(math.log10(0.5 * math.erfc(10 / math.sqrt(2))), abs=0.02)


def test_bounded_jitter_is_taken_at_its_worst_on_either_side():
    bound = 5e-12
    for side in (1, -1):
        bounded = estimate.error_rate(TIME, triangle(), 500e-12 + side * 10e-12, 0.01, 0.5e-12, bound)
        moved = estimate.error_rate(TIME, triangle(), 500e-12 + side * 15e-12, 0.01, 0.5e-12, 0.0)
        assert bounded["log10_ber"] == pytest.approx(moved["log10_ber"], abs=0.02)
        assert bounded["log10_ber"] > estimate.error_rate(TIME, triangle(), 500e-12 + side * 10e-12, 0.01,
                                                          0.5e-12, 0.0)["log10_ber"] + 1


def test_wide_and_closed_eyes_give_numbers():
    assert flat_rate(100)["log10_ber"] == estimate.LOG10_FLOOR
    closed = estimate.error_rate(TIME, stepped(0.1, post=(0.06, 0.05)), START + UI / 2, 0.001, 0.0, 0.0)
    assert -1 < closed["log10_ber"] <= 0
    assert closed["set_by"] == "peak distortion"


def test_worse_rate_is_picked_in_either_order():
    assert estimate.worst_rate({"prbs7": 1e-14, "peak distortion": 1e-9}) == ("peak distortion", 1e-9)
    assert estimate.worst_rate({"peak distortion": 1e-14, "prbs7": 1e-9}) == ("prbs7", 1e-9)
    with pytest.raises(estimate.EstimateError):
        estimate.worst_rate({})
    with pytest.raises(estimate.EstimateError):
        estimate.worst_rate({"prbs7": float("nan")})


def test_error_rate_rejects_garbled_input():
    pulse = stepped(0.1)
    middle = START + UI / 2
    broken = pulse.copy()
    broken[500] = np.nan
    for arguments in ((TIME, broken, middle, 0.01, 0.5e-12, 1e-12),
                      (TIME, np.zeros(TIME.size), middle, 0.01, 0.5e-12, 1e-12),
                      (np.array([]), np.array([]), middle, 0.01, 0.5e-12, 1e-12),
                      (TIME, pulse, float("nan"), 0.01, 0.5e-12, 1e-12),
                      (TIME, pulse, middle, float("nan"), 0.5e-12, 1e-12),
                      (TIME, pulse, middle, 0.0, 0.5e-12, 1e-12),
                      (TIME, pulse, middle, 0.01, -0.5e-12, 1e-12),
                      (TIME, pulse, middle, 0.01, 0.5e-12, float("inf")),
                      (TIME, pulse, middle, None, 0.5e-12, 1e-12)):
        with pytest.raises(estimate.EstimateError):
            estimate.error_rate(*arguments)


# model bench
def test_launch_phase_comes_from_the_model_source(monkeypatch, tmp_path):
    source = tmp_path / "data_source.sv"
    monkeypatch.setattr(bench, "DATA_SOURCE", source)
    for start, phase in (("-2962.5", 37.5e-12), ("-3000.0", 0.0), ("-3010.0", 52.5e-12)):
        source.write_text(f"module data_source #(\n  parameter real START_PS = {start}  // launch\n);\n")
        assert bench.launch_phase() == pytest.approx(phase, abs=1e-18)
    source.write_text("module data_source #(parameter real START = 0.0);\n")
    with pytest.raises(measure.MeasureError):
        bench.launch_phase()
    source.unlink()
    with pytest.raises(measure.MeasureError):
        bench.launch_phase()


def test_model_figures_must_be_there_and_finite():
    assert bench.needed({"errors": 0, "bits": 1e5}, ("errors", "bits"), "run") == {"errors": 0.0, "bits": 1e5}
    with pytest.raises(measure.MeasureError):
        bench.needed({"errors": 0}, ("errors", "bits"), "run")
    with pytest.raises(measure.MeasureError):
        bench.needed({"errors": float("nan"), "bits": 1e5}, ("errors", "bits"), "run")
    with pytest.raises(measure.MeasureError):
        bench.code_in_range(64, "data code", 0, 63)
    with pytest.raises(measure.MeasureError):
        bench.code_in_range(2.5, "data code", 0, 63)


def flat_characterisation(margin=0.0703, sigma=0.01, chain_slope=1.0):
    """A characterisation with an ISI-free flat pulse at every pair and D0 sampling its middle at data code 5.

    The CTLE chain scales every level by chain_slope (1: linear).
    """
    codes = np.arange(64)
    step = 2 * UI / 64
    pulse = stepped(margin)
    chain_grid = np.linspace(-1.0, 1.0, 81)
    pairs = [{"gain": pulse, "ctle": 2 * pulse, "residual": 0.0, "ctle_offset": 0.0, "noise": 0.0, "delay": START,
              "chain": chain_slope * chain_grid} for _ in range(16)]
    grid = np.linspace(-0.3, 0.3, 121)
    frontend = {"pairs": pairs, "time": TIME, "span": (0, TIME.size), "grid": grid, "transfer": grid, "gain": 1.0,
                "chain_grid": chain_grid}
    thresholds = (codes - 32) * 3.5e-3
    slicers = {slicer: {"table": thresholds} for slicer in ("d0", "d1", "e0", "e1")}
    slicers["noise"] = sigma
    d0 = START + UI / 2 - 10e-12 - 4 * UI + (codes - 5) * step
    sampling = {"d0": d0, "d1": d0 + UI, "e0": d0 + UI / 2, "e1": d0 + 1.5 * UI}
    trained = {"pair": 15, "ctle1": 3, "ctle2": 3, "code_d": 5, "trim_d0": 32, "trim_d1": 32}
    return {"frontend": frontend, "slicers": slicers, "sampling": sampling}, trained


def test_bench_estimates_at_the_trained_codes(monkeypatch, tmp_path):
    print("model bench estimates on a flat pulse")
    source = tmp_path / "data_source.sv"
    source.write_text("parameter real START_PS = -3000.0\n")
    monkeypatch.setattr(bench, "DATA_SOURCE", source)
    found, trained = flat_characterisation()
    result = bench.estimates(found, trained, 0.2e-12)
    assert result["jtol_log10_ber"] == pytest.approx(-12, abs=0.1)
    assert result["pd_eye_height_mv"] == pytest.approx(140.6, abs=0.01)
    assert result["pd_ctle_eye_height_mv"] == pytest.approx(281.2, abs=0.01)
    assert result["pd_eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert result["noise_sigma_mv"] == pytest.approx(10.0)
    assert result["jitter_bound_ps"] == pytest.approx(bench.SJ_RESIDUE_UI * 62.5 + 0.2)

    # a chain that halves the levels halves both peak-distortion heights and lowers the margin
    halved, _ = flat_characterisation(chain_slope=0.5)
    squeezed = bench.estimates(halved, trained, 0.2e-12)
    assert squeezed["pd_eye_height_mv"] == pytest.approx(70.3, abs=0.01)
    assert squeezed["pd_ctle_eye_height_mv"] == pytest.approx(140.6, abs=0.01)
    assert squeezed["jtol_log10_ber"] > result["jtol_log10_ber"] + 3

    # a trim whose threshold lies 3.5 mV higher takes margin from the ones only
    moved = dict(trained, trim_d1=33)
    expected = math.log10(0.5 * (0.5 * math.erfc(6.68 / math.sqrt(2)) + 0.5 * math.erfc(7.38 / math.sqrt(2))))
    assert bench.estimates(found, moved, 0.2e-12)["jtol_log10_ber"] == pytest.approx(expected, abs=0.05)

    # a pair that does not match its CTLE codes, or a code out of range, fails
    with pytest.raises(measure.MeasureError):
        bench.estimates(found, dict(trained, ctle2=2), 0.2e-12)
    with pytest.raises(measure.MeasureError):
        bench.estimates(found, dict(trained, code_d=64), 0.2e-12)


def test_transfer_held_level_past_its_reach_maps_levels():
    grid = np.linspace(-0.3, 0.3, 7)
    held = np.minimum(grid, 0.1)
    mapped = estimate.level_map((grid, held), 0.0)
    assert mapped(np.array([-0.2, 0.05, 0.25])) == pytest.approx([-0.2, 0.05, 0.1])
    with pytest.raises(estimate.EstimateError):
        estimate.level_map((grid, np.full(grid.size, 0.1)), 0.0)
    with pytest.raises(estimate.EstimateError):
        estimate.level_map((grid, np.where(grid > 0.2, 0.0, grid)), 0.0)
