"""Lane measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402

UI = 62.5e-12


def nrz(bits, amplitude, edge, first=100e-12, step=0.25e-12, tail=200e-12, jitter=0.0):
    """Differential NRZ with linear edges centred on the bit boundaries.

    Boundaries move by +jitter and -jitter in turn.
    """
    time = np.arange(0, first + len(bits) * UI + tail, step)
    levels = np.where(np.asarray(bits) == 1, amplitude, -amplitude)
    value = np.full(time.size, levels[0], dtype=float)
    for index in range(1, len(bits)):
        boundary = first + index * UI + (jitter if index % 2 else -jitter)
        ramp = np.clip((time - boundary + edge / 2) / edge, 0, 1)
        value += (levels[index] - levels[index - 1]) * ramp
    return time, value


# PRBS generators
def test_prbs7_period_and_balance():
    bits = measure.prbs7(254, seed=5)
    assert np.array_equal(bits[:127], bits[127:])
    assert np.count_nonzero(bits[:127]) == 64
    assert not np.array_equal(measure.prbs7(20, seed=5), measure.prbs7(20, seed=6))


def test_prbs9_period():
    bits = measure.prbs9(1022, seed=3)
    assert np.array_equal(bits[:511], bits[511:])
    assert np.count_nonzero(bits[:511]) == 256


def test_prbs_zero_seed_fails():
    with pytest.raises(measure.MeasureError):
        measure.prbs7(10, seed=0)


# bit alignment and comparison
def test_align_finds_latency_and_counts_errors():
    sent = measure.prbs7(400, seed=9)
    received = np.concatenate([np.zeros(37, dtype=int), sent])
    received[37 + 100] ^= 1
    received[37 + 200] ^= 1
    received[37 + 10] ^= 1
    errors, bits, latency = measure.align(sent, received, settle=64, compare=254)
    assert (errors, bits, latency) == (2, 254, 37)


def test_align_off_by_one_is_not_a_match():
    sent = measure.prbs7(400, seed=9)
    received = np.concatenate([np.zeros(5, dtype=int), sent])
    errors, _, _ = measure.align(sent, received, settle=64, compare=254, max_latency=4)
    assert errors > 60


def test_align_rejects_short_and_garbled_streams():
    sent = measure.prbs7(400, seed=9)
    with pytest.raises(measure.MeasureError):
        measure.align(sent, sent[:200], settle=64, compare=254)
    with pytest.raises(measure.MeasureError):
        measure.align(sent, np.array([], dtype=int), settle=64, compare=254)
    garbled = sent.copy()
    garbled[3] = 2
    with pytest.raises(measure.MeasureError):
        measure.align(sent, garbled, settle=64, compare=254)


def test_interleave_order():
    assert list(measure.interleave([1, 3], [2, 4])) == [1, 2, 3, 4]
    with pytest.raises(measure.MeasureError):
        measure.interleave([1, 2], [3])


def test_words_to_stream_order():
    time = np.linspace(0, 1e-9, 101)
    lines = [np.full(101, 0.7 if bit else 0.0) for bit in (1, 0, 0, 1)]
    stream = measure.words_to_stream(lines, 0.35, time, [0.5e-9])
    assert list(stream) == [1, 0, 0, 1]
    with pytest.raises(measure.MeasureError):
        measure.words_to_stream(lines[:3], 0.35, time, [0.5e-9])


# crossings
def test_crossings_direction_and_position():
    time = np.linspace(0, 100e-12, 1001)
    value = np.where(time < 40e-12, 0.0, np.where(time < 70e-12, 0.7, 0.0))
    value = np.convolve(value, np.ones(11) / 11, mode="same")
    rise = measure.crossings(time, value, 0.35, rising=True)
    fall = measure.crossings(time, value, 0.35, rising=False)
    assert rise == pytest.approx([40e-12], abs=0.2e-12)
    assert fall == pytest.approx([70e-12], abs=0.2e-12)


def test_crossings_rejects_garbled_trace():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, np.nan, 0], 0.5)


# eye
def test_eye_of_known_trapezoid():
    bits = measure.prbs7(127, seed=17)
    time, value = nrz(bits, 0.1, edge=20e-12, jitter=5e-12)
    delays = np.arange(-10e-12, 80e-12, 0.25e-12)
    height, width, centre = measure.eye(time, value, bits, 100e-12, UI, delays)
    assert height == pytest.approx(0.2, rel=0.02)
    assert width == pytest.approx((UI - 10e-12) / UI, abs=0.01)
    assert centre == pytest.approx(UI / 2, abs=1e-12)


def test_eye_follows_a_delay():
    bits = measure.prbs7(127, seed=17)
    time, value = nrz(bits, 0.05, edge=10e-12)
    delays = np.arange(-20e-12, 120e-12, 0.25e-12)
    _, _, centre = measure.eye(time, value, bits, 80e-12, UI, delays)
    assert centre == pytest.approx(20e-12 + UI / 2, abs=1e-12)


def test_eye_inverted_signal_is_closed():
    bits = measure.prbs7(127, seed=17)
    time, value = nrz(bits, 0.1, edge=20e-12)
    delays = np.arange(-10e-12, 80e-12, 0.25e-12)
    height, width, _ = measure.eye(time, -value, bits, 100e-12, UI, delays)
    assert width == 0.0
    assert height < 0


def test_eye_rejects_bad_input():
    bits = measure.prbs7(127, seed=17)
    time, value = nrz(bits, 0.1, edge=20e-12)
    with pytest.raises(measure.MeasureError):
        measure.eye(time, value, np.ones(127, dtype=int), 100e-12, UI,
                    np.arange(0, 60e-12, 1e-12))
    with pytest.raises(measure.MeasureError):
        measure.eye(time, value, bits, 100e-12, UI, np.arange(0, 60e-12, 1e-12) + 1e-6)


# worst pick
def test_worst_in_both_orders():
    assert measure.worst({"d0": 0.05, "d1": -0.12}) == ("d1", -0.12)
    assert measure.worst({"d1": -0.12, "d0": 0.05}) == ("d1", -0.12)
    assert measure.worst({"d0": 0.2, "d1": 0.1}) == ("d0", 0.2)
    with pytest.raises(measure.MeasureError):
        measure.worst({})


# energy
def test_energy_per_bit_known_value():
    time = np.linspace(0, 10e-9, 1001)
    currents = [np.full(time.size, 2e-3), np.full(time.size, 1e-3)]
    energy = measure.energy_per_bit(time, currents, [0.7, 0.7], 1e-9, 9e-9, 128)
    assert energy == pytest.approx(2.1e-3 * 8e-9 / 128, rel=1e-6)


def test_energy_rejects_bad_window():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, [np.ones(11)], [0.7], 5e-9, 11e-9, 10)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, [np.ones(11)], [0.7], 5e-9, 4e-9, 10)


# edge samples
def test_edge_check_counts_only_equal_neighbours():
    sent = measure.prbs7(400, seed=21)
    edges = np.zeros(sent.size + 11, dtype=int)
    either = np.random.default_rng(4).integers(0, 2, sent.size - 1)
    edges[11:11 + sent.size - 1] = np.where(sent[:-1] == sent[1:], sent[:-1], either)
    errors, checked, latency = measure.edge_check(sent, edges, settle=64, compare=254)
    assert (errors, latency) == (0, 11)
    assert measure.edge_check(sent, edges, settle=64, compare=254, latency=12)[0] > 10
    window = sent[64:64 + 255]
    assert checked == int(np.count_nonzero(window[:-1] == window[1:]))
    flipped = edges.copy()
    equal_positions = [k for k in range(64, 64 + 254) if sent[k] == sent[k + 1]]
    flipped[11 + equal_positions[3]] ^= 1
    assert measure.edge_check(sent, flipped, settle=64, compare=254)[0] == 1


def test_edge_check_rejects_short_stream():
    sent = measure.prbs7(400, seed=21)
    with pytest.raises(measure.MeasureError):
        measure.edge_check(sent, np.zeros(100, dtype=int), settle=64, compare=254)


def test_ripple_of_a_known_sine():
    time = np.linspace(0, 20e-9, 200001)
    value = 0.7 + 3e-3 * np.sin(2 * np.pi * 1.25e9 * time) + 1e-3 * np.sin(2 * np.pi * 4e9 * time)
    peak, frequency = measure.ripple(time, value, 2e-9, 18e-9)
    assert peak == pytest.approx(4e-3, rel=0.02)
    assert frequency == pytest.approx(1.25e9, rel=0.01)

    # the larger tone wins whichever it is
    value = 0.7 + 1e-3 * np.sin(2 * np.pi * 1.25e9 * time) + 3e-3 * np.sin(2 * np.pi * 4e9 * time)
    assert measure.ripple(time, value, 2e-9, 18e-9)[1] == pytest.approx(4e9, rel=0.01)


def test_ripple_rejects_bad_window_and_flat_trace():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.ripple(time, np.sin(time * 1e9), 5e-9, 12e-9)
    with pytest.raises(measure.MeasureError):
        measure.ripple(time, np.sin(time * 1e9), 5e-9, 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.ripple(time, np.full(time.size, 0.7), 1e-9, 9e-9)
    garbled = np.sin(time * 1e9)
    garbled[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.ripple(time, garbled, 1e-9, 9e-9)


# ripple away from the clock harmonics
PERIOD = 2 * UI
WINDOW = 127 * PERIOD


def supply_trace(tones, start=1e-9, step=0.5e-12):
    """0.7 V plus (amplitude, frequency) tones over the window that starts at start."""
    time = np.arange(0, start + WINDOW + 1e-9, step)
    value = np.full(time.size, 0.7)
    for amplitude, frequency in tones:
        value += amplitude * np.sin(2 * np.pi * frequency * time + 0.4)
    return time, value, start


def test_off_harmonic_ripple_drops_the_clock_harmonics():
    time, value, start = supply_trace([(5e-3, 8e9), (2e-3, 16e9), (1e-3, 24e9)])
    found = measure.off_harmonic_ripple(time, value, start, start + WINDOW, PERIOD)
    assert found["peak"] < 2e-5 and found["pp"] < 4e-5


def test_off_harmonic_ripple_keeps_a_tone_between_harmonics():
    # 1.1 GHz does not fit the window, 3 bins of 63 MHz does
    for frequency in (1.1e9, 3 / WINDOW):
        time, value, start = supply_trace([(5e-3, 8e9), (2e-3, frequency)])
        found = measure.off_harmonic_ripple(time, value, start, start + WINDOW, PERIOD)
        assert found["peak"] == pytest.approx(2e-3, rel=0.03)
        assert found["pp"] == pytest.approx(4e-3, rel=0.03)
        assert found["frequency"] == pytest.approx(frequency, abs=1 / WINDOW)


def test_off_harmonic_ripple_names_the_larger_tone_in_both_orders():
    for small, large in ((1.1e9, 2.3e9), (2.3e9, 1.1e9)):
        time, value, start = supply_trace([(1e-3, small), (3e-3, large), (6e-3, 8e9)])
        found = measure.off_harmonic_ripple(time, value, start, start + WINDOW, PERIOD)
        assert found["frequency"] == pytest.approx(large, abs=1 / WINDOW)
        assert 3e-3 < found["peak"] < 4.1e-3


def test_off_harmonic_ripple_refuses_bad_input():
    time, value, start = supply_trace([(2e-3, 1.1e9)])
    with pytest.raises(measure.MeasureError, match="whole number"):
        measure.off_harmonic_ripple(time, value, start, start + WINDOW - 0.3 * PERIOD, PERIOD)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.off_harmonic_ripple(time, value, start, start + 2 * WINDOW, PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.off_harmonic_ripple(time, value[:-5], start, start + WINDOW, PERIOD)
    garbled = value.copy()
    garbled[len(garbled) // 2] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.off_harmonic_ripple(time, garbled, start, start + WINDOW, PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.off_harmonic(np.full(8, np.inf), 1)
    with pytest.raises(measure.MeasureError):
        measure.off_harmonic(np.zeros(10), 4)
    with pytest.raises(measure.MeasureError):
        measure.ripple_figures(np.zeros(10), 0.0)


def test_sampling_positions_are_signed_to_the_nearest_centre():
    ui = 62.5e-12
    centres = 1e-9 + np.arange(20) * ui
    late = measure.sampling_positions(centres[2:8] + 0.1 * ui, centres, ui)
    assert np.allclose(late, 0.1)
    early = measure.sampling_positions(centres[2:8] - 0.2 * ui, centres, ui)
    assert np.allclose(early, -0.2)
    # beyond half a UI the next centre is the nearest
    assert measure.sampling_positions([centres[3] + 0.7 * ui], centres, ui)[0] == pytest.approx(-0.3)
    assert measure.sampling_positions([centres[0] - 0.4 * ui], centres, ui)[0] == pytest.approx(-0.4)


def test_sampling_positions_refuse_bad_input():
    ui = 62.5e-12
    centres = 1e-9 + np.arange(20) * ui
    with pytest.raises(measure.MeasureError):
        measure.sampling_positions([], centres, ui)
    with pytest.raises(measure.MeasureError):
        measure.sampling_positions([centres[-1] + ui], centres, ui)
    with pytest.raises(measure.MeasureError):
        measure.sampling_positions([centres[3]], centres[::-1], ui)
    with pytest.raises(measure.MeasureError):
        measure.sampling_positions([float("nan")], centres, ui)


def test_code_in_force_holds_each_value_until_the_next():
    times = np.array([1.0, 2.0, 3.0])
    codes = np.array([10, 12, 11])
    held = measure.code_in_force(times, codes, 9, [0.5, 1.0, 1.5, 2.5, 3.5])
    assert list(held) == [9, 10, 10, 12, 11]
    assert list(measure.code_in_force([], [], 7, [0.0, 5.0])) == [7, 7]
    with pytest.raises(measure.MeasureError):
        measure.code_in_force([2.0, 1.0], [1, 2], 0, [1.5])
    with pytest.raises(measure.MeasureError):
        measure.code_in_force([1.0, 2.0], [1], 0, [1.5])


def test_codes_unwrap_within_half_a_turn():
    assert list(measure.unwrap_codes([63, 0, 1, 31], 0)) == [-1, 0, 1, 31]
    assert list(measure.unwrap_codes([0, 62], 63)) == [64, 62]
