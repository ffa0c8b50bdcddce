"""Interpolator sweep measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import pi_phase  # noqa: E402

PERIOD = pi_phase.PERIOD
STEP = PERIOD / 64


def test_ideal_line_has_no_inl():
    delays = 40e-12 + np.arange(64) * STEP
    result = pi_phase.figures(delays, [0.0] * 128)
    assert result["inl_deg"] == pytest.approx(0.0, abs=1e-9)
    assert result["min_step_deg"] == pytest.approx(5.625)
    assert result["duty_error_ps"] == 0.0


def test_bump_gives_known_inl_and_a_reversal():
    delays = 40e-12 + np.arange(64) * STEP
    delays[10] += 4e-12
    result = pi_phase.figures(delays, [0.0] * 128)
    bump = 4e-12 / PERIOD * 360
    assert result["inl_deg"] == pytest.approx(bump * 63 / 64, rel=1e-6)
    assert result["min_step_deg"] == pytest.approx(5.625 - bump, rel=1e-6)
    assert result["min_step_deg"] < 0


def test_slope_error_of_two_is_caught():
    delays = np.arange(64) * STEP * 2
    result = pi_phase.figures(pi_phase.unwrap(delays % PERIOD), [0.0] * 128)
    assert result["inl_deg"] > 90


def test_duty_worst_in_both_orders():
    delays = np.arange(64) * STEP
    assert pi_phase.figures(delays, [1e-12, -3e-12])["duty_error_ps"] == pytest.approx(3.0)
    assert pi_phase.figures(delays, [-3e-12, 1e-12])["duty_error_ps"] == pytest.approx(3.0)


def test_unwrap_follows_the_wrap():
    delays = (100e-12 + np.arange(64) * STEP) % PERIOD
    assert np.allclose(np.diff(pi_phase.unwrap(delays)), STEP)


def test_crossings_and_window():
    time = np.linspace(0, 250e-12, 2501)
    clk = np.where((time % PERIOD) < PERIOD / 2, 0.7, 0.0)
    clkb = 0.7 - clk
    rises = pi_phase.crossings(time, clk, 0.35, True)
    assert rises[0] == pytest.approx(125e-12, abs=0.2e-12)
    result = pi_phase.measure_window(time, clk, clkb, 0.35, 100e-12, 225e-12)
    assert result["clk"][0] == pytest.approx(125e-12, abs=0.2e-12)
    assert result["clkb"][0] == pytest.approx(187.5e-12, abs=0.2e-12)
    assert result["clk"][1] == pytest.approx(62.5e-12, abs=0.3e-12)
    with pytest.raises(RuntimeError):
        pi_phase.measure_window(time, clk * 0, clkb, 0.35, 100e-12, 225e-12)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0 0.1\n1e-12 0.2\n")
    with pytest.raises(RuntimeError):
        pi_phase.load_waves(path)
    with pytest.raises((OSError, ValueError)):
        pi_phase.load_waves(tmp_path / "missing.txt")
