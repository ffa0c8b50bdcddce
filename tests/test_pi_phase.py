"""Interpolator sweep measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import pi_lines  # noqa: E402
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


def square_clock(phases, start=0.0):
    """Rising and falling edges of a 50% clock, one rising edge a period at the
    given delays after the I rise."""
    rises = np.array([start + pi_phase.I_RISE + index * PERIOD + delay
                      for index, delay in enumerate(phases)])
    return rises, rises + PERIOD / 2


def test_sweep_updates_walk_one_line_at_a_time():
    updates = pi_phase.sweep_updates(1e-9, 3 * PERIOD)
    assert len(updates) == 64 + 3
    for (time, before), (later, after) in zip(updates, updates[1:]):
        assert later > time
        pi_phase.pi_code.check_update(before, after)
    assert updates[-1][1] == pi_phase.pi_code.lines_of(63)
    boundary = [time for time, state in updates if state[1] == (1, 0)][0]
    assert boundary == pytest.approx(pi_phase.change_time(1e-9, 3 * PERIOD, 16) + PERIOD)


def test_line_sources_ramp_each_change():
    updates = [(0.0, pi_phase.pi_code.lines_of(15)), (1e-9, pi_phase.pi_code.lines_of(16))]
    with pytest.raises(ValueError):
        pi_phase.line_sources(updates + [(1.01e-9, pi_phase.pi_code.lines_of(15))], 0.7)
    states = [(1e-9, (pi_phase.pi_code.lines_of(16)[0], (0, 0))),
              (2e-9, pi_phase.pi_code.lines_of(16))]
    sources = pi_phase.line_sources(updates[:1] + states, 0.7, "_x")
    assert sources[0] == "Vt15_x t15_xs 0 pwl(0.00000e+00 0 1.00000e-09 0 1.02000e-09 0.7)"
    assert sources[1] == "Vt14_x t14_xs 0 pwl(0.00000e+00 0.7)"
    assert sources[16] == "Vsi_x si_xs 0 pwl(0.00000e+00 0 2.00000e-09 0 2.02000e-09 0.7)"
    assert sources[17] == "Vsq_x sq_xs 0 pwl(0.00000e+00 0)"


def test_deck_without_line_sources_fails():
    text = pi_phase.circuit_text()
    sources = pi_phase.line_sources([(0.0, pi_phase.pi_code.lines_of(0))], 0.7)
    assert "pwl(" in pi_phase.replace_line_sources(text, sources)
    with pytest.raises(RuntimeError):
        pi_phase.replace_line_sources(text.replace("Vsq sqs", "Vx sqs"), sources)


def test_clean_step_has_no_excursion():
    step = -2e-12
    rises, falls = square_clock([30e-12] * 4 + [30e-12 + step] * 4)
    update = rises[3] + 1e-12
    result = pi_phase.update_figures(rises, falls, update, rises[-1] + 1e-12)
    assert result["step"] == pytest.approx(step)
    assert result["excursion"] == pytest.approx(0.0, abs=1e-18)
    assert result["period_error"] == pytest.approx(0.0, abs=1e-18)
    assert result["min_pulse"] == pytest.approx(PERIOD / 2 + step)


@pytest.mark.parametrize("sign", [1, -1])
def test_glitch_gives_its_excursion_both_ways(sign):
    step = 2e-12 * sign
    rises, falls = square_clock([30e-12] * 4 + [30e-12 + 12e-12 * sign] + [30e-12 + step] * 3)
    update = rises[3] + 1e-12
    result = pi_phase.update_figures(rises, falls, update, rises[-1] + 1e-12)
    assert result["step"] == pytest.approx(step)
    assert result["excursion"] == pytest.approx(10e-12)
    assert result["period_error"] == pytest.approx(10e-12)


def test_lost_cycle_is_counted():
    rises, falls = square_clock([30e-12] * 8)
    rises, falls = np.delete(rises, 4), np.delete(falls, 4)
    update = rises[3] + 1e-12
    result = pi_phase.update_figures(rises, falls, update, rises[-1] + 1e-12)
    assert result["bad_cycles"] == 1
    assert result["period_error"] == pytest.approx(PERIOD)
    clean = pi_phase.update_figures(*square_clock([30e-12] * 8), update, rises[-1] + 1e-12)
    assert clean["bad_cycles"] == 0


def test_runt_is_the_shortest_pulse():
    rises, falls = square_clock([30e-12] * 8)
    falls[4] = rises[4] + 8e-12
    update = rises[3] + 1e-12
    assert pi_phase.shortest_pulse(rises, falls, update, rises[-1]) == pytest.approx(8e-12)
    with pytest.raises(RuntimeError):
        pi_phase.shortest_pulse(rises, np.delete(falls, 4), update, rises[-1])


def test_too_few_edges_fail():
    rises, falls = square_clock([30e-12] * 4)
    with pytest.raises(RuntimeError):
        pi_phase.update_figures(rises, falls, rises[0] - 1e-12, rises[-1])
    with pytest.raises(RuntimeError):
        pi_phase.update_figures(rises, falls, rises[-1] + 1e-12, rises[-1] + 2e-12)


def test_divider_slips_counted_once():
    rises = list(np.arange(10) * 4 * PERIOD + 3e-12)
    assert pi_phase.divider_slips(rises, 10e-12, 40 * PERIOD) == 0
    slipped = rises[:5] + [rise - PERIOD for rise in rises[5:]]
    assert pi_phase.divider_slips(slipped, 10e-12, 40 * PERIOD) == 1
    assert pi_phase.divider_slips(slipped, 20 * PERIOD, 40 * PERIOD) == 0
    late = rises[:5] + [rise + 2 * PERIOD for rise in rises[5:]]
    assert pi_phase.divider_slips(late, 10e-12, 40 * PERIOD) == 1
    extra = sorted(rises + [rises[3] + 2 * PERIOD])
    assert pi_phase.divider_slips(extra, 10e-12, 40 * PERIOD) == 2
    with pytest.raises(RuntimeError):
        pi_phase.divider_slips(rises, 0.0, 40 * PERIOD)


def test_outside_and_fold():
    assert pi_phase.outside(3.0, 1.0, 2.0) == 1.0
    assert pi_phase.outside(0.0, 2.0, 1.0) == 1.0
    assert pi_phase.outside(1.5, 2.0, 1.0) == 0.0
    assert pi_phase.folded(PERIOD - 1e-12) == pytest.approx(-1e-12)


def test_binary_path_moves_msb_first():
    assert pi_lines.binary_path(31, 32) == [63, 47, 39, 35, 33, 32]
    assert pi_lines.binary_path(32, 31) == [0, 16, 24, 28, 30, 31]
    assert pi_lines.binary_path(15, 16) == [31, 23, 19, 17, 16]


def test_update_times_meet_every_phase():
    times = pi_lines.update_times(7)
    for slot in range(pi_lines.SLOTS):
        phases = {round(((time - times[0]) % PERIOD) / (PERIOD / 7)) % 7
                  for time in times[slot::pi_lines.SLOTS]}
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
                pi_phase.pi_code.check_update(before, after)
            except ValueError:
                broken += 1
        assert (broken > 0) == name.startswith("skew"), name


def test_garbled_line_table_fails(tmp_path):
    path = tmp_path / "lines.txt"
    path.write_text("0 0.1 0 0.2 0 0.3\n1e-12 0.2 1e-12 0.2 1e-12 0.3\n")
    time, waves = pi_lines.read_lines(path, ["a"])
    assert waves["a"][2][1] == pytest.approx(0.3)
    with pytest.raises(RuntimeError):
        pi_lines.read_lines(path, ["a", "b"])


def summary_rows(big_first):
    rows = []
    for name in pi_lines.cases():
        for slot in range(pi_lines.SLOTS):
            for big in ((True, False) if big_first else (False, True)):
                rows.append({"case": name, "slot": slot, "step": (-3e-12 if big else 1e-12),
                             "excursion": (5e-12 if big else 1e-12),
                             "period_error": (6e-12 if big else 1e-12),
                             "min_pulse": (20e-12 if big else 60e-12), "slips": int(big),
                             "bad_cycles": 2 * int(big),
                             "alignment": (9e-12 if big else -2e-12)})
    return rows


@pytest.mark.parametrize("big_first", [True, False])
def test_summary_takes_the_worst_in_either_order(big_first):
    result = pi_lines.summary(summary_rows(big_first))
    assert result["lines_excursion_ps"] == pytest.approx(5.0)
    assert result["skew_binary_period_error_ps"] == pytest.approx(6.0)
    assert result["skew_sign_min_pulse_ps"] == pytest.approx(20.0)
    assert result["lines_slips"] == 20
    assert result["skew_binary_bad_cycles"] == 8
    assert result["passage_63_0_excursion_ps"] == pytest.approx(5.0)
    assert result["sign48_step_ps"] == pytest.approx(-3.0)
    assert result["sign16_aligned_excursion_ps"] == pytest.approx(1.0)
    assert result["sign16_aligned_offset_ps"] == pytest.approx(-2.0)


def test_summary_without_a_case_fails():
    rows = [row for row in summary_rows(True) if row["case"] != "skew_sign"]
    with pytest.raises(RuntimeError):
        pi_lines.summary(rows)
