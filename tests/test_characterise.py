"""Block characterisation measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import characterise as ch  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402

UI = ch.UI
PERIOD = ch.PERIOD
STEP = PERIOD / ch.CODES
FREQ = np.arange(401) * 100e6
SMOOTH = np.exp(-(FREQ / 19e9) ** 2)


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# pulse response
def test_smooth_channel_gives_the_driver_pulse():
    time, pulse = ch.pulse_from_spectrum(FREQ, SMOOTH * np.exp(-2j * np.pi * FREQ * 1e-9))
    assert pulse.max() == pytest.approx(ch.DRIVER_SWING, rel=0.02)
    rise = measure.crossings(time, pulse, ch.DRIVER_SWING / 2, rising=True)
    fall = measure.crossings(time, pulse, ch.DRIVER_SWING / 2, rising=False)
    assert rise[0] == pytest.approx(1e-9, abs=0.5e-12)
    assert fall[0] - rise[0] == pytest.approx(UI, abs=0.5e-12)


def test_delay_moves_the_pulse_later():
    delay = 1e-9
    time, pulse = ch.pulse_from_spectrum(FREQ, SMOOTH * np.exp(-2j * np.pi * FREQ * delay))
    assert time[np.argmax(pulse)] == pytest.approx(delay + UI / 2, abs=2e-12)
    found, found_at = ch.lone_pulse_delay(time, pulse)
    assert found == pytest.approx(delay, abs=0.5e-12)
    assert found_at == "crossings"


def test_pulse_needs_an_even_grid_from_zero_and_a_fall_off():
    with pytest.raises(measure.MeasureError):
        ch.pulse_from_spectrum(FREQ + 1e6, SMOOTH)
    with pytest.raises(measure.MeasureError):
        ch.pulse_from_spectrum(FREQ, np.ones(FREQ.size))
    response = SMOOTH.copy()
    response[7] = np.nan
    with pytest.raises(measure.MeasureError):
        ch.pulse_from_spectrum(FREQ, response)


def test_pulse_fall_off_limit_can_be_eased():
    # a spectrum that ends near 1% of its peak at the top of the sweep
    response = np.exp(-(FREQ / 30e9) ** 2)
    with pytest.raises(measure.MeasureError, match="fallen off"):
        ch.pulse_from_spectrum(FREQ, response)
    _, pulse = ch.pulse_from_spectrum(FREQ, response, fall_off=0.02)
    assert pulse.max() == pytest.approx(ch.DRIVER_SWING, rel=0.05)
    with pytest.raises(measure.MeasureError, match="fallen off"):
        ch.pulse_from_spectrum(FREQ, response, fall_off=0.005)


def test_span_covers_the_longer_pulse_in_either_order():
    short = np.zeros(1000)
    short[300:310] = 1.0
    long = np.zeros(1000)
    long[300:600] = 1.0
    before = int(round(ch.PULSE_BEFORE / ch.PULSE_STEP))
    assert ch.pulse_span([short, long]) == (300 - before, 600)
    assert ch.pulse_span([long, short]) == (300 - before, 600)
    with pytest.raises(measure.MeasureError):
        ch.pulse_span([np.zeros(10)])


def test_limited_lone_pulse_keeps_its_centre():
    time = np.arange(0, 4e-9, 1e-12)
    pulse = 0.3 * np.exp(-((time - 1.2e-9 - UI / 2) / 30e-12) ** 2)
    delay, found_at = ch.lone_pulse_delay(time, pulse, lambda wave: np.tanh(wave / 0.1))
    assert delay == pytest.approx(1.2e-9, abs=0.5e-12)
    assert found_at == "crossings"


def skewed_pulse(time, start=1.0e-9, rise=20e-12, fall=60e-12, height=0.3, tail=0.0):
    """A pulse that rises faster than it falls, on a slow tail of the given area per UI."""
    age = np.maximum(time - start, 0.0)
    shape = height * (1 - np.exp(-age / rise)) * np.exp(-age / fall)
    slow = tail * UI / 2e-9 * np.exp(-age / 2e-9) * (time > start)
    return shape + slow


def clamp(span=0.3):
    """A limiter that is linear inside span and holds its ends beyond it, as the measured table does."""
    grid = np.linspace(-span, span, 121)
    return lambda wave: np.interp(wave, grid, 1.2 * grid)


def test_hidden_lone_pulse_is_timed_at_its_peak():
    # A wide base puts the zero level so far down that nothing of the lone one
    # reaches the limiter; the delay is then the peak instant less half a UI.
    time = np.arange(0, 8e-9, 1e-12)
    pulse = 0.2 * np.exp(-((time - 1.2003e-9) / 30e-12) ** 2) + 0.05 * np.exp(-((time - 1.2003e-9) / 600e-12) ** 2)
    level = -pulse.sum() * 1e-12 / UI
    assert level + 2 * pulse.max() < -0.3
    delay, found_at = ch.lone_pulse_delay(time, pulse, clamp())
    assert found_at == "peak"
    assert delay == pytest.approx(1.2003e-9 - UI / 2, abs=0.05e-12)


def test_shrinking_lone_pulse_closes_in_on_its_peak():
    # A skewed pulse's half-level midpoint lies after its peak; as less of it
    # reaches the limiter, the limited crossings move onto the peak.
    time = np.arange(0, 6e-9, 1e-12)
    pulse = skewed_pulse(time, tail=0.3)
    linear, _ = ch.lone_pulse_delay(time, pulse)
    level = -pulse.sum() * 1e-12 / UI
    wave = level + 2 * pulse
    peak = ch.pulse_peak(time, wave) - UI / 2
    assert linear - peak > 10e-12
    span = -(wave.max() - 0.5e-3)
    barely, found_at = ch.lone_pulse_delay(time, pulse, clamp(span))
    assert found_at == "crossings"
    assert barely == pytest.approx(peak, abs=1e-12)
    hidden, found_at = ch.lone_pulse_delay(time, pulse, clamp(-(wave.max() + 1e-3)))
    assert found_at == "peak"
    assert hidden == pytest.approx(peak, abs=1e-15)


def test_lone_pulse_rejects_missing_or_garbled_input():
    time = np.arange(0, 4e-9, 1e-12)
    pulse = 0.3 * np.exp(-((time - 1.2e-9) / 30e-12) ** 2)
    broken = pulse.copy()
    broken[1200] = np.nan
    with pytest.raises(measure.MeasureError):
        ch.lone_pulse_delay(time, broken)
    with pytest.raises(measure.MeasureError):
        ch.lone_pulse_delay(time, pulse[:-1])
    with pytest.raises(measure.MeasureError):
        ch.lone_pulse_delay(time, np.zeros(time.size))
    with pytest.raises(measure.MeasureError):
        ch.lone_pulse_delay(time, -pulse)
    twin = pulse + 0.3 * np.exp(-((time - 1.5e-9) / 30e-12) ** 2)
    with pytest.raises(measure.MeasureError):
        ch.lone_pulse_delay(time, twin)


def test_peak_instant_from_a_parabola():
    time = np.arange(0, 100e-12, 1e-12)
    for centre in (40.3e-12, 40.7e-12):
        wave = 1 - ((time - centre) / 10e-12) ** 2
        assert ch.pulse_peak(time, wave) == pytest.approx(centre, abs=1e-16)


def test_peak_takes_the_higher_of_two_in_either_order():
    time = np.arange(0, 200e-12, 1e-12)
    low = 0.5 * np.exp(-((time - 50.2e-12) / 10e-12) ** 2)
    high = 1.0 * np.exp(-((time - 150.4e-12) / 10e-12) ** 2)
    assert ch.pulse_peak(time, low + high) == pytest.approx(150.4e-12, abs=0.02e-12)
    swapped = 0.5 * np.exp(-((time - 150.4e-12) / 10e-12) ** 2) + np.exp(-((time - 50.2e-12) / 10e-12) ** 2)
    assert ch.pulse_peak(time, swapped) == pytest.approx(50.2e-12, abs=0.02e-12)


def test_peak_at_the_window_end_or_flat_fails():
    time = np.arange(0, 100e-12, 1e-12)
    with pytest.raises(measure.MeasureError):
        ch.pulse_peak(time, time)
    flat = np.minimum(np.exp(-((time - 50e-12) / 10e-12) ** 2), 0.9)
    with pytest.raises(measure.MeasureError):
        ch.pulse_peak(time, flat)


def test_channel_composition():
    # a through connection: the pad sees the source through its own resistance
    ones, zeros = np.ones(3), np.zeros(3)
    load = np.array([0.01, 0.02, 0.005 + 0.005j])
    through = ch.compose_channel({"a": ones, "b": zeros, "c": zeros, "d": ones}, load)
    assert np.allclose(through, 1 / (1 + 100 * load))

    # a matched 100 ohm line, a quarter wave long, into a matched load
    theta = np.pi / 2
    line = {"a": np.cos(theta) * ones, "b": 1j * 100 * np.sin(theta) * ones,
            "c": 1j * np.sin(theta) / 100 * ones, "d": np.cos(theta) * ones}
    assert np.allclose(ch.compose_channel(line, ones / 100), -0.5j)


# gain stage and offset loop
def test_first_order_corner_is_found():
    freq = np.geomspace(1e4, 1e9, 51)
    for corner in (3e6, 6e6):
        magnitude = 7.0 * freq / np.sqrt(freq ** 2 + corner ** 2)
        assert ch.first_order_corner(freq, magnitude) == pytest.approx(corner, rel=0.01)


def test_corner_rejects_a_second_order_or_flat_response():
    freq = np.geomspace(1e4, 1e9, 51)
    second = freq ** 2 / (freq ** 2 + 3e6 ** 2)
    with pytest.raises(measure.MeasureError):
        ch.first_order_corner(freq, second)
    with pytest.raises(measure.MeasureError):
        ch.first_order_corner(freq, np.ones(freq.size))
    with pytest.raises(measure.MeasureError):
        ch.first_order_corner(freq[::-1], freq[::-1])


def test_slower_loop_sets_the_time_constant_in_either_order():
    assert ch.slowest_time_constant([2e6, 5e6]) == pytest.approx(1 / (2 * np.pi * 2e6))
    assert ch.slowest_time_constant([5e6, 2e6]) == pytest.approx(1 / (2 * np.pi * 2e6))
    with pytest.raises(measure.MeasureError):
        ch.slowest_time_constant([])


def limiting_sweep(tmp_path, low, high, centre=0.003, gain=3.0, name="transfer.dat"):
    """A pad sweep, falling in the gain stage input, that reaches low and high about the settled point."""
    x = np.linspace(high, low, 401) + centre
    y = 0.3 * np.tanh(gain * (x - centre) / 0.3) + 0.0135
    return write(tmp_path / name, ["i-sweep", "transfer_x", "transfer_y"], np.column_stack([np.arange(x.size), x, y]))


def test_transfer_table_and_gain(tmp_path):
    print("a stage of gain 3 swept 0.5 V either side, cut at the 0.4 V span")
    grid, values, gain, reach = ch.transfer_table(limiting_sweep(tmp_path, -0.5, 0.5), 0.003)
    assert gain == pytest.approx(3.0, rel=0.01)
    assert np.interp(0.0, grid, values) == pytest.approx(0.0135, abs=1e-4)
    assert values[-1] > values[0]
    assert grid[0] == -0.4 and grid[-1] == 0.4 and grid.size == ch.TRANSFER_POINTS
    assert reach == (-0.4, 0.4)
    assert values[-1] == pytest.approx(0.3 * np.tanh(4.0) + 0.0135, abs=1e-5)


@pytest.mark.parametrize("low, high", [(-0.3104, 0.2871), (-0.2871, 0.3104)])
def test_offset_settled_point_keeps_both_measured_reaches(tmp_path, low, high):
    print(f"sweep reaching {low} and {high} V about the settled point")
    grid, values, gain, reach = ch.transfer_table(limiting_sweep(tmp_path, low, high), 0.003)
    assert grid[-1] == pytest.approx(0.311, abs=1e-12) and grid[0] == -grid[-1]
    assert reach == pytest.approx((low, high), abs=1e-12)

    # measured on both sides out to each reach
    for level in (low, low / 2, high / 2, high):
        assert np.interp(level, grid, values) == pytest.approx(0.3 * np.tanh(3.0 * level / 0.3) + 0.0135, abs=2e-4)

    # held past the nearer side only, at the outermost grid value inside the reach
    near = high if high < -low else low
    outside = grid > near if near > 0 else grid < near
    assert outside.sum() == 5
    inside = values[~outside][-1] if near > 0 else values[~outside][0]
    assert values[outside] == pytest.approx(np.full(5, inside), abs=1e-12)
    assert abs(inside - (0.3 * np.tanh(3.0 * near / 0.3) + 0.0135)) < 0.3 * 3.0 * (grid[1] - grid[0]) * 0.1
    assert np.all(np.diff(values[(grid >= low) & (grid <= high)]) > 0)


def test_droop_at_the_sweep_end_leaves_the_table_rising(tmp_path):
    print("a limited stage whose output droops 0.2 mV over the last sweep step")
    x = np.linspace(0.29, -0.31, 401) + 0.003
    y = 0.3 * np.tanh(3.0 * (x - 0.003) / 0.3) + 0.0135
    y[0] -= 2e-4
    path = write(tmp_path / "transfer.dat", ["i-sweep", "transfer_x", "transfer_y"],
                 np.column_stack([np.arange(x.size), x, y]))
    grid, values, gain, reach = ch.transfer_table(path, 0.003)
    assert np.all(np.diff(values) >= 0) and values[-1] > values[0]
    assert reach == pytest.approx((-0.31, 0.29), abs=1e-12)


def test_stage_limited_at_both_measured_ends_or_not(tmp_path):
    print("a limiting stage, a soft one and one cut short on either side")
    grid, values, gain, reach = ch.transfer_table(limiting_sweep(tmp_path, -0.4, 0.4), 0.003)
    assert ch.limited_at_ends(grid, values, gain, reach)
    # At gain 1.5 the tanh stage's slope is still 0.28 at 0.3 V, above a tenth of its
    # gain, though only 0.11 at 0.4 V, so this sweep stops at 0.3 V.
    grid, values, gain, reach = ch.transfer_table(limiting_sweep(tmp_path, -0.3, 0.3, gain=1.5), 0.003)
    assert not ch.limited_at_ends(grid, values, gain, reach)

    # The table is flat past 0.12 V, but the stage has not limited there.
    for low, high in ((-0.4, 0.12), (-0.12, 0.4)):
        grid, values, gain, reach = ch.transfer_table(limiting_sweep(tmp_path, low, high), 0.003)
        assert grid[-1] == pytest.approx(0.4)
        assert not ch.limited_at_ends(grid, values, gain, reach)
        assert ch.limited_at_ends(grid, values, gain, (grid[0], grid[-1]))

    # no table or a reach outside it
    with pytest.raises(measure.MeasureError):
        ch.limited_at_ends(grid, values[:-1], gain, reach)
    with pytest.raises(measure.MeasureError):
        ch.limited_at_ends(grid, values, gain, (-0.5, 0.4))
    with pytest.raises(measure.MeasureError):
        ch.limited_at_ends(grid, values, gain, (-0.4, 0.005))


def reach_frontend(scales, span=0.2, reach=None):
    """Stand-in front end whose pairs bring a one-UI pulse of each scale to the gain stage."""
    time = np.arange(400) * 0.5e-12
    pulse = np.where((time >= 50e-12) & (time < 50e-12 + ch.UI), 1.0, 0.0)
    pairs = [{"gain": scale * pulse, "chain": CHAIN_GRID.copy(), "residual": 0.0, "chain_reach": np.inf}
             for scale in scales]
    return {"grid": np.linspace(-span, span, 121), "chain_grid": CHAIN_GRID, "time": time, "span": (0, time.size),
            "pairs": pairs, "transfer_limited": False, "transfer_reach": reach or (-span, span)}


def test_transfer_reach_covers_the_data_or_fails():
    print("PRBS7 through one-UI pulses of 0.1 and 0.25 V against a table of +-0.2 V, both orders")
    ch.check_data_reach(reach_frontend([0.1, 0.15]))
    for scales in ([0.1, 0.25], [0.25, 0.1]):
        with pytest.raises(measure.MeasureError, match="-250.0 to 250.0 mV to the gain stage, beyond the "
                                                       "-200.0 to 200.0 mV that its transfer sweep measured"):
            ch.check_data_reach(reach_frontend(scales))
    # a stage that limits needs no cover
    frontend = reach_frontend([0.1, 0.25])
    frontend["transfer_limited"] = True
    ch.check_data_reach(frontend)
    # an offset that pushes the levels past one end
    frontend = reach_frontend([0.15])
    frontend["pairs"][0]["residual"] = 0.06
    with pytest.raises(measure.MeasureError, match="beyond the"):
        ch.check_data_reach(frontend)


def test_unequal_reaches_cover_offset_levels_on_their_own_side():
    print("levels pushed low or high by a residual, against a reach of -0.25 to 0.12 V, both orders")
    reach = (-0.25, 0.12)

    # Levels of -0.2 to 0 V lie inside, though past the nearer reach's mirror.
    frontend = reach_frontend([0.1, 0.05], span=0.25, reach=reach)
    frontend["pairs"][0]["residual"] = -0.1
    ch.check_data_reach(frontend)

    # each end, with the worse pair first or last
    for residual, scale, message in ((-0.1, 0.16, "-260.0 to 60.0 mV"), (0.03, 0.1, "-70.0 to 130.0 mV")):
        for order in (1, -1):
            frontend = reach_frontend([scale, 0.05][::order], span=0.25, reach=reach)
            frontend["pairs"][0 if order == 1 else 1]["residual"] = residual
            with pytest.raises(measure.MeasureError, match=f"brings {message} to the gain stage, beyond the "
                                                            "-250.0 to 120.0 mV"):
                ch.check_data_reach(frontend)

    # A level exactly at the reach is covered, and one a microvolt past it is not.
    frontend = reach_frontend([0.12], span=0.25, reach=reach)
    ch.check_data_reach(frontend)
    frontend["pairs"][0]["residual"] = 1e-6
    with pytest.raises(measure.MeasureError, match="beyond the"):
        ch.check_data_reach(frontend)


def test_chain_reach_covers_the_data_or_fails():
    print("PRBS7 through one-UI pulses of 0.1 and 0.25 V against a chain measured to 0.2 V, both orders")
    for scales in ([0.1, 0.25], [0.25, 0.1]):
        frontend = reach_frontend(scales, span=1.0)
        for entry in frontend["pairs"]:
            entry["chain_reach"] = 0.2
        with pytest.raises(measure.MeasureError, match="chain sweep measured"):
            ch.check_data_reach(frontend)
    frontend = reach_frontend([0.1, 0.15], span=1.0)
    for entry in frontend["pairs"]:
        entry["chain_reach"] = 0.2
    ch.check_data_reach(frontend)


def test_transfer_rejects_a_settled_point_outside_the_sweep(tmp_path):
    with pytest.raises(measure.MeasureError):
        ch.transfer_table(limiting_sweep(tmp_path, -0.4, 0.4), 0.5)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_transfer_rejects_a_missing_or_garbled_file(tmp_path):
    print("transfer tables that are missing, garbled, short of a column or of a value")
    good = limiting_sweep(tmp_path, -0.4, 0.4).read_text().splitlines()
    with pytest.raises(measure.MeasureError, match="missing simulation table"):
        ch.transfer_table(tmp_path / "none.dat", 0.003)
    garbled = good[:100] + [good[100].replace("e", "x", 1)] + good[101:]
    cases = {"garbled.dat": ("\n".join(garbled), "unreadable"),
             "empty.dat": (good[0] + "\n", "header and columns differ"),
             "renamed.dat": ("\n".join([good[0].replace("transfer_y", "slicer_y")] + good[1:]), "no column"),
             "short.dat": ("\n".join(good[:1] + [" ".join(line.split()[:2]) for line in good[1:]]), "differ"),
             "nan.dat": ("\n".join(good[:50] + [good[50].rsplit(" ", 1)[0] + " nan"] + good[51:]), "non-finite")}
    for name, (text, message) in cases.items():
        (tmp_path / name).write_text(text + "\n")
        with pytest.raises(measure.MeasureError, match=message):
            ch.transfer_table(tmp_path / name, 0.003)


def test_transfer_rejects_a_short_or_folded_sweep(tmp_path):
    x = np.linspace(-0.1, 0.1, 41)
    path = write(tmp_path / "short.dat", ["i-sweep", "transfer_x", "transfer_y"],
                 np.column_stack([np.arange(x.size), x, x]))
    with pytest.raises(measure.MeasureError):
        ch.transfer_table(path, 0.0)
    x = np.linspace(-0.4, 0.4, 81)
    path = write(tmp_path / "folded.dat", ["i-sweep", "transfer_x", "transfer_y"],
                 np.column_stack([np.arange(x.size), x, -np.abs(x)]))
    with pytest.raises(measure.MeasureError):
        ch.transfer_table(path, 0.0)
    with pytest.raises(measure.MeasureError):
        ch.transfer_table(tmp_path / "missing.dat", 0.0)


# CTLE chain compression
def chain_sweep(tmp_path, reach=0.8, gain=3.2, limit=0.3, centre=0.004, step=1e-3, name="chain_p00.dat"):
    """A pad sweep, falling as the pad current rises, whose CTLE output limits as a tanh."""
    pad = np.linspace(reach, -reach, int(round(2 * reach / step)) + 1)
    output = limit * np.tanh(gain * pad / limit) + centre
    return write(tmp_path / name, ["i-sweep", "chain_x", "chain_y"], np.column_stack([np.arange(pad.size), pad, output]))


def test_chain_table_of_a_tanh_sweep(tmp_path):
    grid, table, gain, reach = ch.chain_table(chain_sweep(tmp_path), 0.004)
    assert gain == pytest.approx(3.2, rel=1e-4) and reach == np.inf
    assert grid.size == ch.CHAIN_POINTS and grid[0] == -1.5 and grid[-1] == 1.5
    assert np.allclose(table, 0.3 * np.tanh(grid / 0.3), rtol=0, atol=5e-6)
    assert table[grid.size // 2] == pytest.approx(0.0, abs=1e-9)
    assert np.interp(0.01, grid, table) == pytest.approx(0.01, rel=2e-3)


def test_chain_table_holds_the_sweep_ends_beyond_its_reach(tmp_path):
    # At unit gain the grid's 1.5 V needs a 1.5 V pad, beyond the sweep's 0.8 V.
    grid, table, gain, reach = ch.chain_table(chain_sweep(tmp_path, gain=1.0), 0.004)
    assert gain == pytest.approx(1.0, rel=1e-4) and reach == np.inf
    held = 0.3 * np.tanh(0.8 / 0.3)
    assert table[-1] == pytest.approx(held, abs=1e-9) and table[0] == pytest.approx(-held, abs=1e-9)
    assert np.interp(0.5, grid, table) == pytest.approx(0.3 * np.tanh(0.5 / 0.3), abs=2e-5)
    assert ch.compress(np.array([-3.0, 0.0, 3.0]), grid, table) == pytest.approx([-held, 0.0, held], abs=1e-9)


def test_chain_table_in_either_sweep_order(tmp_path):
    falling = ch.chain_table(chain_sweep(tmp_path), 0.004)
    path = chain_sweep(tmp_path, name="rising.dat")
    rows = np.loadtxt(path, skiprows=1)[::-1]
    rising = ch.chain_table(write(path, ["i-sweep", "chain_x", "chain_y"], rows), 0.004)
    assert np.array_equal(falling[1], rising[1]) and falling[2] == rising[2]


def test_chain_table_takes_a_small_droop_at_the_limit_but_not_a_fold(tmp_path):
    path = chain_sweep(tmp_path)
    rows = np.loadtxt(path, skiprows=1)
    rows[0, 2] -= 20e-6
    ch.chain_table(write(path, ["i-sweep", "chain_x", "chain_y"], rows), 0.004)
    rows[0, 2] -= 200e-6
    with pytest.raises(measure.MeasureError, match="does not rise"):
        ch.chain_table(write(path, ["i-sweep", "chain_x", "chain_y"], rows), 0.004)


def test_chain_table_gives_the_reach_of_an_unlimited_sweep(tmp_path):
    print("a chain still at a gain of 0.93 at the end of its 0.8 V sweep")
    _, _, gain, reach = ch.chain_table(chain_sweep(tmp_path, gain=1.0, limit=2.0), 0.004)
    assert reach == pytest.approx(0.8 * gain, rel=1e-9)


def test_chain_table_rejects_a_mismatched_sweep(tmp_path):
    with pytest.raises(measure.MeasureError, match="differs from the settled"):
        ch.chain_table(chain_sweep(tmp_path), 0.006)
    with pytest.raises(measure.MeasureError, match="both sides"):
        ch.chain_table(chain_sweep(tmp_path, reach=0.0015, step=0.0001), 0.004)


def test_chain_table_rejects_missing_folded_or_garbled_sweeps(tmp_path):
    with pytest.raises(measure.MeasureError):
        ch.chain_table(tmp_path / "missing.dat", 0.0)
    pad = np.linspace(-0.8, 0.8, 161)
    folded = write(tmp_path / "folded.dat", ["i-sweep", "chain_x", "chain_y"],
                   np.column_stack([np.arange(pad.size), pad, 0.3 * np.tanh(pad / 0.1) - 0.2 * pad]))
    with pytest.raises(measure.MeasureError, match="does not rise"):
        ch.chain_table(folded, 0.0)
    inverted = write(tmp_path / "inverted.dat", ["i-sweep", "chain_x", "chain_y"],
                     np.column_stack([np.arange(pad.size), pad, -0.3 * np.tanh(pad / 0.1)]))
    with pytest.raises(measure.MeasureError):
        ch.chain_table(inverted, 0.0)
    path = chain_sweep(tmp_path)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        ch.chain_table(path, 0.004)
    renamed = chain_sweep(tmp_path, name="renamed.dat")
    renamed.write_text(renamed.read_text().replace("chain_y", "ctle_y", 1))
    with pytest.raises(measure.MeasureError, match="no column"):
        ch.chain_table(renamed, 0.004)


def test_front_end_deck_sweeps_the_chain_at_both_ends_of_the_codes_with_the_loop_held():
    print("chain sweeps at", ch.CHAIN_PAIRS, "with the loop held")
    deck = ch.frontend_deck(lane.draw_mismatch(), 0.7).splitlines()
    assert ch.CHAIN_PAIRS == (0, ch.PAIRS - 1)
    for pair in range(ch.PAIRS):
        start = deck.index(f"* CTLE pair {pair}")
        end = deck.index(f"* CTLE pair {pair + 1}") if pair + 1 < ch.PAIRS else len(deck)
        sweeps = [index for index in range(start, end) if deck[index].startswith("dc ")]
        if pair not in ch.CHAIN_PAIRS:
            assert not sweeps and f"wrdata chain_p{pair:02d}.dat chain_x chain_y" not in deck
            continue
        written = deck.index(f"wrdata chain_p{pair:02d}.dat chain_x chain_y")
        held = [index for index in range(start, written) if deck[index] == "alter rhold = 1e-3"]
        released = [index for index in range(held[-1], written) if deck[index] == "alter rhold = 1e12"]
        assert held and not released
        assert [deck[index] for index in sweeps] == ["dc ipad -0.012 0.012 0.0001"]
        assert sweeps[0] < written


def test_transfer_sweep_runs_past_the_chain_sweeps_with_the_loop_held():
    deck = ch.frontend_deck(lane.draw_mismatch(), 0.7).splitlines()
    written = deck.index("wrdata transfer.dat transfer_x transfer_y")
    start = deck.index("* gain stage transfer and loop sensitivity at the reference pair")
    sweeps = [deck[index] for index in range(start, written) if deck[index].startswith("dc ipad")]
    holds = [deck[index] for index in range(start, written) if deck[index].startswith("alter rhold")]
    print("transfer sweep:", sweeps)
    assert sweeps == ["dc ipad -0.015 0.015 5e-05"] and holds[-1] == "alter rhold = 1e-3"
    assert "dc ipad -0.012 0.012 0.0001" in deck


def test_front_end_operating_points_step_their_sources_and_the_sweeps_start_from_newton():
    deck = ch.frontend_deck(lane.draw_mismatch(), 0.7).splitlines()
    control = deck[deck.index(".control"):]
    assert control[3] == "option noopiter gminsteps=0"
    stepped, kinds = None, []
    for line in control:
        if line.startswith("option noopiter"):
            stepped = line != "option noopiter=0"
        word = line.split(" ", 1)[0]
        if word in ("op", "ac", "noise", "dc"):
            kinds.append(word)
            assert stepped is (word != "dc"), line
    print("analyses:", {word: kinds.count(word) for word in set(kinds)})
    assert kinds.count("op") == 3 + ch.PAIRS and kinds.count("noise") == ch.PAIRS
    assert kinds.count("ac") == 1 + ch.PAIRS + 3 and kinds.count("dc") == 3 + len(ch.CHAIN_PAIRS)
    assert control[-3:] == [ch.spicerun.EFFORT_CONTROL, ".endc", ".end"]


def test_slicer_loads_carry_four_inputs_of_8_fins_on_each_output():
    loads = [line.split() for line in ch.slicer_loads() if line.lower().startswith("n")]
    fins = {}
    for words in loads:
        drain, gate, source, bulk, model = words[1:6]
        assert (drain, source, bulk, model) == ("0", "0", "0", "nmos_lvt") and "l=20n" in words
        fins[gate] = fins.get(gate, 0) + int([word for word in words if word.startswith("nfin=")][0][5:])
    assert fins == {"sp": 4 * 8, "sn": 4 * 8}


def test_noise_sweep_starts_where_its_integral_does():
    kind, per_decade, start, stop = ch.NOISE_SWEEP.split()
    assert kind == "dec" and float(start) == ch.NOISE_LOW
    decades = np.log10(float(stop) / float(start))
    freq = float(start) * 10 ** (np.arange(int(round(decades * int(per_decade))) + 1) / int(per_decade))
    assert ch.integrated_noise(freq, np.full(freq.size, 8e-9)) == pytest.approx(
        8e-9 * np.sqrt(float(stop) - ch.NOISE_LOW), rel=0.01)
    with pytest.raises(measure.MeasureError, match="lower limit"):
        ch.integrated_noise(freq * 1.01, np.full(freq.size, 8e-9))


@pytest.mark.parametrize("factor, within", [(1, True), (2, False)])
def test_chain_step_keeps_a_limiting_chain_within_20_uv(tmp_path, factor, within):
    # pad steps through 120 ohm, the termination at its largest rscale
    step = factor * ch.CHAIN_STEP * 120
    print(f"a tanh chain of gain 0.46 limiting at 250 mV, swept in {step * 1e3:.0f} mV steps")
    pad = np.arange(-1.44, 1.44 + step / 2, step)
    path = write(tmp_path / "chain_p00.dat", ["i-sweep", "chain_x", "chain_y"],
                 np.column_stack([np.arange(pad.size), pad, 0.25 * np.tanh(0.46 * pad / 0.25) + 0.004]))
    grid, table, gain, _ = ch.chain_table(path, 0.004)
    inside = np.abs(grid) <= 0.46 * 1.44
    error = np.max(np.abs(table - 0.25 * np.tanh(grid / 0.25))[inside])
    assert gain == pytest.approx(0.46, rel=1e-4)
    assert bool(error < 20e-6) == within and error < 60e-6


def chain_pairs(tmp_path, gains=None, limits=None):
    """Tanh chain sweeps of the swept pairs, each pair's own gain and limit."""
    for pair in ch.CHAIN_PAIRS:
        chain_sweep(tmp_path, gain=(gains or {}).get(pair, 3.2), limit=(limits or {}).get(pair, 0.3),
                    name=f"chain_p{pair:02d}.dat")
    return tmp_path


def test_unswept_pairs_take_the_reference_chain_against_their_own_offsets(tmp_path):
    tables = ch.chain_tables(chain_pairs(tmp_path), [0.004] * ch.PAIRS)
    assert len(tables) == ch.PAIRS
    reference = ch.chain_table(tmp_path / "chain_p00.dat", 0.004)
    for table in tables:
        assert np.array_equal(table[0], reference[0]) and np.array_equal(table[1], reference[1])
        assert table[2] == reference[2] == pytest.approx(3.2, rel=1e-4)
    assert np.allclose(tables[7][1], 0.3 * np.tanh(tables[7][0] / 0.3), rtol=0, atol=5e-6)
    offsets = [0.004] * ch.PAIRS
    offsets[7] = 0.004 + 2 * ch.CHAIN_OFFSET_MATCH
    with pytest.raises(measure.MeasureError, match="differs from the settled"):
        ch.chain_tables(tmp_path, offsets)


@pytest.mark.parametrize("limit", [0.29, 0.31])
def test_a_code_that_moves_the_chain_fails_in_either_direction(tmp_path, limit):
    print(f"the last pair limits at {limit * 1e3:.0f} mV against 300 mV")
    with pytest.raises(measure.MeasureError, match=f"CTLE pair {ch.LOOP_PAIR}'s chain differs"):
        ch.chain_tables(chain_pairs(tmp_path, limits={ch.LOOP_PAIR: limit}), [0.004] * ch.PAIRS)
    print("and by 0.1 mV at most, within the match")
    tables = ch.chain_tables(chain_pairs(tmp_path, limits={ch.LOOP_PAIR: 0.3 + (limit - 0.3) / 100}),
                             [0.004] * ch.PAIRS)
    assert 0 < np.max(np.abs(tables[ch.LOOP_PAIR][1] - tables[0][1])) <= 1e-4
    assert np.array_equal(tables[5][1], tables[0][1])


def test_chain_tables_refuse_missing_sweeps_or_offsets(tmp_path):
    chain_pairs(tmp_path)
    with pytest.raises(measure.MeasureError, match="15 settled CTLE offsets"):
        ch.chain_tables(tmp_path, [0.004] * (ch.PAIRS - 1))
    with pytest.raises(measure.MeasureError, match="reference pair"):
        ch.chain_tables(tmp_path, [0.004] * ch.PAIRS, swept=(ch.LOOP_PAIR,))
    (tmp_path / f"chain_p{ch.LOOP_PAIR:02d}.dat").unlink()
    with pytest.raises(measure.MeasureError, match="missing simulation table"):
        ch.chain_tables(tmp_path, [0.004] * ch.PAIRS)


def test_front_end_run_reports_its_counts_or_fails(monkeypatch, tmp_path, capsys):
    counts = "Total iterations = 16021\nTransient timepoints = 0\nCircuit Equations = 239\n"
    monkeypatch.setattr(ch, "run_channel", lambda work, channel: "abcd")
    monkeypatch.setattr(ch, "frontend_figures", lambda work, values, abcd: {"values": values, "abcd": abcd})
    monkeypatch.setattr(ch.spicerun, "run", lambda text, work, name: ({"p00_x": 0.004}, counts))
    found = ch.run_frontend(tmp_path, lane.draw_mismatch(), 0.7)
    assert found == {"values": {"p00_x": 0.004}, "abcd": "abcd"}
    assert "front-end deck done, 16021 iterations, 239 equations" in capsys.readouterr().err
    monkeypatch.setattr(ch.spicerun, "run", lambda text, work, name: ({}, counts.replace("16021", "many")))
    with pytest.raises(ch.spicerun.SimError):
        ch.run_frontend(tmp_path, lane.draw_mismatch(), 0.7)


def test_front_end_deck_runs_the_cal_leak_at_the_calibration_pair_with_the_loop_held():
    deck = ch.frontend_deck(lane.draw_mismatch(), 0.7).splitlines()
    written = deck.index("wrdata pulse_cal.dat pad_re pad_im load_re load_im ctle_re ctle_im slicer_re slicer_im")
    start = deck.index("* pad to slicer transfer with cal asserted")
    assert deck[start + 1:start + 5] == ["alter vk1b1 dc = 0.7", "alter vk1b0 dc = 0", "alter vk2b1 dc = 0.7",
                                         "alter vk2b0 dc = 0"]
    assert deck[start + 5] == "alter vcal dc = 0.7" and "alter rhold = 1e-3" in deck[start:written]
    assert deck[written + 1:written + 3] == ["alter vcal dc = 0", "alter rhold = 1e12"]
    assert written < deck.index("* CTLE pair 0")


# noise
def test_white_noise_integrates_over_band_and_window():
    freq = np.geomspace(1e6, 1e12, 61)
    density = np.full(freq.size, 8e-9)
    band = ch.integrated_noise(freq, density, low=10e6)
    assert band == pytest.approx(8e-9 * np.sqrt(1e12 - 10e6), rel=0.01)
    window = 10e-12
    assert ch.integrated_noise(freq, density, window=window) == pytest.approx(8e-9 / np.sqrt(2 * window), rel=0.02)
    assert ch.integrated_noise(freq, 2 * density, window=window) == pytest.approx(
        2 * ch.integrated_noise(freq, density, window=window), rel=1e-6)


def test_noise_rejects_bad_input():
    freq = np.geomspace(1e6, 1e12, 61)
    with pytest.raises(measure.MeasureError):
        ch.integrated_noise(freq, -np.ones(freq.size))
    with pytest.raises(measure.MeasureError):
        ch.integrated_noise(freq[::-1], np.ones(freq.size))
    with pytest.raises(measure.MeasureError):
        ch.integrated_noise(np.geomspace(1e8, 1e12, 41), np.ones(41))


# slicers
def search_table(thresholds, tau, cycles_off=0):
    """Accumulator and clock waveforms of a search that lands on the given thresholds."""
    segments, periods = ch.search_segments()
    time = np.arange(0, (periods + 2) * PERIOD, 1e-12)
    table = {"time": time}
    for slicer in ch.SLICERS:
        acc = np.zeros(time.size)
        for kind, code, first, cycles, _ in segments:
            if kind == "offset":
                acc[time >= (first + 1) * PERIOD] = thresholds[slicer][code] - (code - 32) * ch.TRIM_NOMINAL_STEP
        table[f"v(acc_{slicer})"] = acc
        table[f"v(tau_{slicer})"] = np.full(time.size, tau[slicer] / 100e-12)
        phase = (time - ch.CLOCK_RISE + 7.5e-12) % PERIOD
        table[f"v(clk_{slicer})"] = np.clip(phase / 15e-12, 0, 1) * (phase < 62.5e-12) * 0.7
    edges = (time - ch.CLOCK_RISE) % PERIOD
    table["v(xd0.setb)"] = np.where(edges < 11e-12, 0.7, 0.0)
    table["v(xd0.resetb)"] = table["v(xd0.setb)"]
    return table


def test_search_reads_thresholds_aperture_and_integration_time():
    thresholds = {s: {c: (c - 32) * 3.4e-3 + offset for c in ch.TRIM_POINTS}
                  for s, offset in zip(ch.SLICERS, (0.004, -0.012, 0.0, 0.021))}
    tau = {s: ch.TIME_START + delta for s, delta in zip(ch.SLICERS, (1e-12, -2e-12, 0.5e-12, 3e-12))}
    result = ch.search_results(search_table(thresholds, tau), 0.7)
    for slicer in ch.SLICERS:
        for code in ch.TRIM_POINTS:
            assert result[slicer]["thresholds"][code] == pytest.approx(thresholds[slicer][code], abs=1e-6)
        assert result[slicer]["aperture"] == pytest.approx(tau[slicer] - ch.CLOCK_RISE, abs=0.3e-12)
    assert result["integration_time"] == pytest.approx(11e-12, abs=1e-12)


@pytest.mark.parametrize("step", [3.0e-3, 4.5e-3])
def test_search_follows_a_trim_step_away_from_the_nominal(step):
    # 32 codes from 16 to 48 put the search's start 16 to 32 mV from the threshold
    thresholds = {s: {c: (c - 32) * step + offset for c in ch.TRIM_POINTS}
                  for s, offset in zip(ch.SLICERS, (0.004, -0.012, 0.0, 0.021))}
    tau = {s: ch.TIME_START for s in ch.SLICERS}
    result = ch.search_results(search_table(thresholds, tau), 0.7)
    for slicer in ch.SLICERS:
        for code in ch.TRIM_POINTS:
            assert result[slicer]["thresholds"][code] == pytest.approx(thresholds[slicer][code], abs=1e-6)


def test_integration_time_comes_from_the_last_decisions_near_the_threshold():
    thresholds = {s: {c: (c - 32) * 3.4e-3 for c in ch.TRIM_POINTS} for s in ch.SLICERS}
    tau = {s: ch.TIME_START for s in ch.SLICERS}
    table = search_table(thresholds, tau)
    _, _, first, cycles, _ = ch.search_segments()[0][-2]
    time = table["time"]
    phase = (time - ch.CLOCK_RISE) % PERIOD
    # far from the threshold the latch takes 20 ps, which must not count
    early = (time > first * PERIOD) & (time < (first + cycles + 1 - ch.INTEGRATION_EDGES) * PERIOD)
    table["v(xd0.setb)"] = np.where(early, np.where(phase < 20e-12, 0.7, 0.0), table["v(xd0.setb)"])
    table["v(xd0.resetb)"] = table["v(xd0.setb)"]
    assert ch.search_results(table, 0.7)["integration_time"] == pytest.approx(11e-12, abs=0.5e-12)

    # a clock that stops before the search ends fails
    late = time > (first + cycles - 2) * PERIOD
    table["v(clk_d0)"] = np.where(late & (time < (first + cycles + 1) * PERIOD), 0.0, table["v(clk_d0)"])
    with pytest.raises(measure.MeasureError):
        ch.search_results(table, 0.7)


@pytest.mark.parametrize("slicer, code, miss", [("e1", 32, 0.2), ("d0", 0, -0.07), ("d1", 0, 0.07),
                                                ("e0", 48, -0.07)])
def test_search_at_the_end_of_its_reach_fails(slicer, code, miss):
    thresholds = {s: {c: (c - 32) * 3.4e-3 for c in ch.TRIM_POINTS} for s in ch.SLICERS}
    thresholds[slicer][code] += miss
    tau = {s: ch.TIME_START for s in ch.SLICERS}
    with pytest.raises(measure.MeasureError):
        ch.search_results(search_table(thresholds, tau), 0.7)


def test_cubic_trim_fit_and_its_checks():
    difference = np.linspace(0.2, -0.2, ch.CODES)
    thresholds = {code: -0.5 * difference[code] - 2.0 * difference[code] ** 3 + 0.003 for code in ch.TRIM_POINTS}
    table, residual = ch.cubic_trim(difference, thresholds)
    assert np.allclose(table, -0.5 * difference - 2.0 * difference ** 3 + 0.003)
    assert residual < 1e-12
    with pytest.raises(measure.MeasureError):
        ch.cubic_trim(difference, {0: 0.1, 32: 0.0, 63: -0.1})
    falling = {code: 0.5 * difference[code] for code in ch.TRIM_POINTS}
    with pytest.raises(measure.MeasureError):
        ch.cubic_trim(difference, falling)


def test_dac_table_needs_a_falling_difference():
    values = {}
    for code in range(ch.CODES):
        values[f"dac{code:02d}_p"] = 0.6 - 0.003 * code
        values[f"dac{code:02d}_n"] = 0.4 + 0.003 * code
    assert ch.dac_table(values).shape == (ch.CODES, 2)
    values["dac40_p"] = 0.9
    with pytest.raises(measure.MeasureError):
        ch.dac_table(values)
    del values["dac40_p"]
    with pytest.raises(measure.MeasureError):
        ch.dac_table(values)


# interpolators
def sweep_edges(table, lag):
    """Rising edges of a one-period-per-code sweep whose register takes a code `lag` edges late."""
    first = ch.code_change(1)
    edges = []
    for n in range(ch.START_PERIODS + ch.CODES + ch.END_PERIODS + lag + 2):
        nominal = ch.I_CROSSING + n * PERIOD
        code = 0 if nominal + table[0] < first else min(ch.CODES - 1, n - ch.START_PERIODS - lag + 1)
        code = max(code, 0)
        edges.append(nominal + table[code])
    return np.array(edges)


@pytest.mark.parametrize("lag", [1, 2])
def test_phase_table_from_a_sweep(lag):
    table = 60e-12 + np.arange(ch.CODES) * STEP + 0.4e-12 * np.sin(np.arange(ch.CODES) * np.pi / 16)
    found = ch.phase_table(sweep_edges(table, lag), ch.code_change(1))
    assert np.allclose(found, table, atol=1e-15)


def test_phase_table_rejects_a_sweep_that_never_moves_or_runs_at_twice_the_step():
    flat = np.full(ch.CODES, 60e-12)
    with pytest.raises(measure.MeasureError):
        ch.phase_table(sweep_edges(flat, 1), ch.code_change(1))
    double = 60e-12 + np.arange(ch.CODES) * 2 * STEP
    with pytest.raises(measure.MeasureError):
        ch.phase_table(sweep_edges(double % PERIOD, 1), ch.code_change(1))


@pytest.mark.parametrize("drift", [-0.2e-12, 0.2e-12])
def test_phase_table_needs_settled_holds_at_both_ends(drift):
    table = 60e-12 + np.arange(ch.CODES) * STEP
    edges = sweep_edges(table, 1)
    last_before = np.flatnonzero(edges < ch.code_change(1))[-1]

    # code 0 still moving at the sweep's start
    moving = edges.copy()
    moving[last_before] += drift
    with pytest.raises(measure.MeasureError):
        ch.phase_table(moving, ch.code_change(1))

    # the held last code still moving at the end
    moving = edges.copy()
    moving[-1] += drift
    with pytest.raises(measure.MeasureError):
        ch.phase_table(moving, ch.code_change(1))

    # a drift inside the tolerance moves code 0 by exactly that much
    moving = edges.copy()
    moving[last_before] += drift / 5
    found = ch.phase_table(moving, ch.code_change(1))
    assert found[0] == pytest.approx(table[0] + drift / 5, abs=1e-16)
    assert np.allclose(found[1:], table[1:], atol=1e-16)


def test_supply_delay_at_every_code_keeps_its_sign_across_the_wrap():
    nominal = {"clk": 124.9e-12 - np.arange(3) * 0.1e-12, "clkb": np.array([60e-12, 61e-12, 62e-12])}
    raised = {"clk": np.array([0.1e-12, 0.1e-12, 0.1e-12]), "clkb": np.array([59.5e-12, 61.2e-12, 61e-12])}
    found = ch.supply_delay(raised, nominal)
    assert found["clk"] == pytest.approx([0.2e-12, 0.3e-12, 0.4e-12], abs=1e-18)
    assert found["clkb"] == pytest.approx([-0.5e-12, 0.2e-12, -1e-12], abs=1e-18)
    assert ch.supply_delay(nominal, raised)["clk"] == pytest.approx([-0.2e-12, -0.3e-12, -0.4e-12], abs=1e-18)


def test_worst_supply_takes_the_largest_change_in_either_order():
    small, large = np.array([-0.1, -0.3, 0.05]), np.array([0.2, 0.1, -0.4])
    assert ch.worst_supply({"clk": small, "clkb": large}) == (-0.4, "clkb", 2)
    assert ch.worst_supply({"clk": large, "clkb": small}) == (-0.4, "clk", 2)
    assert ch.worst_supply({"clk": np.array([0.1, 0.5]), "clkb": np.array([-0.2, 0.3])}) == (0.5, "clk", 1)
    with pytest.raises(measure.MeasureError):
        ch.worst_supply({})


def test_held_current_is_drawn_current_over_one_settled_period():
    time = np.arange(0, ch.code_change(2), 0.5e-12)
    current = -(2e-3 + 1e-3 * np.sin(2 * np.pi * time / PERIOD))
    found = ch.held_current({"time": time, "i(vddc)": current})
    assert found.size == 2 * ch.RIPPLE_POINTS_PER_UI
    assert found.mean() == pytest.approx(2e-3, rel=1e-6)
    assert np.ptp(found) == pytest.approx(2e-3, rel=0.02)
    with pytest.raises(measure.MeasureError):
        ch.held_current({"time": time[time < 8 * PERIOD], "i(vddc)": current[time < 8 * PERIOD]})


def ripple_lines(*tones):
    """Currents on the ripple grid: a sum of (amplitude, line) cosines over the repeat."""
    count = ch.RIPPLE_UI * ch.RIPPLE_POINTS_PER_UI
    index = np.arange(count)
    return sum(amplitude * np.cos(2 * np.pi * line * index / count) for amplitude, line in tones)


def test_supply_ripple_of_known_lines():
    freq = ch.ripple_frequencies()
    flat = np.ones(freq.size, dtype=complex)
    harmonic = ch.RIPPLE_UI // 2
    aggressor = 6e-3 + ripple_lines((1e-3, 7), (2e-3, harmonic))
    quiet = np.zeros(2 * ch.RIPPLE_POINTS_PER_UI)
    found = ch.supply_ripple(freq, {"agg": 2 * flat, "blk": 0 * flat}, aggressor, quiet)
    assert found["peak"] == pytest.approx(2e-3, rel=1e-6)
    assert found["pp"] == pytest.approx(4e-3, rel=1e-6)
    assert found["frequency"] == pytest.approx(7 / (ch.RIPPLE_UI * UI), rel=1e-9)
    assert found["harmonic_pp"] == pytest.approx(8e-3, rel=1e-6)

    # the clock blocks' current repeats every period, so it only adds to the harmonics
    index = np.arange(2 * ch.RIPPLE_POINTS_PER_UI)
    block = 4e-3 + 1e-3 * np.cos(2 * np.pi * index / index.size)
    found = ch.supply_ripple(freq, {"agg": 0 * flat, "blk": flat}, 0 * aggressor, block)
    assert found["peak"] < 1e-12
    # two interpolators a quarter period apart: |1 + exp(-j pi / 2)| = sqrt 2
    assert found["harmonic_pp"] == pytest.approx(2e-3 * np.sqrt(2), rel=1e-6)


def test_supply_ripple_refuses_other_grids():
    freq = ch.ripple_frequencies()
    flat = {"agg": np.ones(freq.size), "blk": np.ones(freq.size)}
    aggressor = ripple_lines((1e-3, 7))
    block = np.zeros(2 * ch.RIPPLE_POINTS_PER_UI)
    with pytest.raises(measure.MeasureError):
        ch.supply_ripple(freq[:-1], {name: value[:-1] for name, value in flat.items()}, aggressor, block)
    with pytest.raises(measure.MeasureError):
        ch.supply_ripple(freq * 1.01, flat, aggressor, block)
    with pytest.raises(measure.MeasureError):
        ch.supply_ripple(freq, flat, aggressor[:-16], block)
    with pytest.raises(measure.MeasureError):
        ch.supply_ripple(freq, flat, aggressor, block[:-1])


def test_aggressor_current_square_and_prbs9():
    current = ch.aggressor_current()
    count = current.size
    spectrum = np.fft.rfft(current) * 2 / count
    assert current.mean() == pytest.approx(6e-3, abs=0.01e-3)
    # the square wave's fundamental at 8 GHz, a little under 4/pi mA for its 15 ps edges
    assert 1.1e-3 < abs(spectrum[ch.RIPPLE_UI // 2]) < 4e-3 / np.pi
    # the PRBS9 lies between the harmonics, about 2 mA rms
    away = measure.off_harmonic(current, ch.RIPPLE_UI // 2)
    assert 1.8e-3 < np.sqrt(np.mean(away ** 2)) < 2.01e-3


def test_ripple_deck_holds_the_lane_network_on_the_ripple_lines():
    text = ch.ripple_deck()
    for line in lane.supply_network():
        assert line in text
    freq = ch.ripple_frequencies()
    assert f"ac lin {freq.size} " in text
    assert "iagg 0 agg_vss dc 0 ac 1" in text and "iblk blk_vddc blk_vss dc 0 ac 1" in text


def test_unit_lines_of_quadrant_codes():
    def lines(code):
        found = ch.unit_lines(code)
        return sum(found[:16]), tuple(found[16:])
    assert lines(0) == (0, (0, 0))
    assert lines(15) == (15, (0, 0))
    assert lines(16) == (16, (1, 0))
    assert lines(31) == (1, (1, 0))
    assert lines(32) == (0, (1, 1))
    assert lines(48) == (16, (0, 1))
    assert lines(63) == (1, (0, 1))
    assert ch.unit_lines(5)[:16] == [0] * 11 + [1] * 5
    with pytest.raises(measure.MeasureError):
        ch.unit_lines(64)


# data eye
EYE_TIME = np.arange(0, 300e-12, 1e-12)
EYE_CODES = np.arange(ch.CODES) * STEP
EYE_GRID = np.linspace(-0.3, 0.3, 121)
EYE_THRESHOLDS = (np.arange(ch.CODES) - 32) * 3.5e-3


def trapezoid(ramp=20e-12, height=0.1, start=100e-12):
    """A pulse that rises over ramp, stays flat to one UI after its start and falls over ramp."""
    age = EYE_TIME - start
    return height * np.clip(np.minimum(age / ramp, (UI + ramp - age) / ramp), 0, 1) * (age >= 0)


def trapezoid_eye(noise, delays=None, thresholds=None, pulse=None):
    delays = [EYE_CODES, EYE_CODES + UI] if delays is None else delays
    thresholds = [EYE_THRESHOLDS, EYE_THRESHOLDS] if thresholds is None else thresholds
    return ch.eye_width_codes(EYE_TIME, trapezoid() if pulse is None else pulse, EYE_GRID, 2 * EYE_GRID,
                              0.0, 0.0, thresholds, noise, delays)


def test_prbs7_has_its_period_and_balance():
    bits = ch.prbs7_bits(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 254))
    with pytest.raises(ValueError):
        ch.prbs7_bits(10, start=0)
    with pytest.raises(ValueError):
        ch.prbs7_bits(10, start=128)


def test_longest_run_in_either_order():
    assert ch.longest_run([1, 1, 0, 1, 1, 1, 0]) == (3, 3)
    assert ch.longest_run([1, 1, 1, 0, 1, 1, 0]) == (0, 3)
    assert ch.longest_run([0, 0]) == (0, 0)


def test_trapezoid_eye_has_its_known_width():
    # The worst pattern puts the previous bit's falling ramp against the cursor's
    # rising ramp, so the eye spans UI - ramp * k for a margin k of the swing.
    for noise, k in ((0.05, 0.25), (0.1, 0.5), (0.15, 0.75)):
        assert trapezoid_eye(noise) == pytest.approx((UI - 20e-12 * k) / STEP, abs=0.2)
    assert ch.slicer_sigma(3e-3, 2.0, 2e-3) == pytest.approx(5e-3)
    with pytest.raises(measure.MeasureError):
        trapezoid_eye(0.0)


def test_eye_takes_the_worse_slicer_in_either_order():
    skewed = EYE_CODES + UI + 2 * STEP
    assert trapezoid_eye(0.05, [EYE_CODES, skewed]) == pytest.approx((UI - 5e-12) / STEP - 2, abs=0.2)
    assert trapezoid_eye(0.05, [skewed - UI, EYE_CODES + UI]) == pytest.approx((UI - 5e-12) / STEP - 2, abs=0.2)

    # A coarse trim whose nearest code lies 40 mV above the settled cal input adds
    # that to the margin of the ones, 0.45 of the swing in all.
    coarse = (np.arange(ch.CODES) - 32) * 0.1 + 0.04
    narrowed = (UI - 20e-12 * 0.45) / STEP
    assert trapezoid_eye(0.05, thresholds=[EYE_THRESHOLDS, coarse]) == pytest.approx(narrowed, abs=0.2)
    assert trapezoid_eye(0.05, thresholds=[coarse, EYE_THRESHOLDS]) == pytest.approx(narrowed, abs=0.2)


def test_compressed_eye_narrows_as_its_known_margin():
    # A chain that halves the level doubles the margin's share of the swing.
    grid = np.linspace(-1.5, 1.5, 241)
    halved = ch.eye_width_codes(EYE_TIME, trapezoid(), EYE_GRID, 2 * EYE_GRID, 0.0, 0.0, [EYE_THRESHOLDS] * 2,
                                0.05, [EYE_CODES, EYE_CODES + UI], chain=(grid, grid / 2))
    assert halved == pytest.approx((UI - 20e-12 * 0.5) / STEP, abs=0.2)
    assert halved == pytest.approx(trapezoid_eye(0.1), abs=1e-9)
    identity = ch.eye_width_codes(EYE_TIME, trapezoid(), EYE_GRID, 2 * EYE_GRID, 0.0, 0.0, [EYE_THRESHOLDS] * 2,
                                  0.05, [EYE_CODES, EYE_CODES + UI], chain=(grid, grid.copy()))
    assert identity == pytest.approx(trapezoid_eye(0.05), abs=1e-9)


def test_closed_eye_is_zero_wide():
    pulse = trapezoid() + trapezoid(start=100e-12 + UI)
    assert trapezoid_eye(0.0, pulse=pulse) == 0.0


def test_eye_rejects_missing_or_garbled_input():
    pulse = trapezoid()
    pulse[150] = np.nan
    with pytest.raises(measure.MeasureError):
        trapezoid_eye(0.05, pulse=pulse)
    with pytest.raises(measure.MeasureError):
        trapezoid_eye(0.05, pulse=trapezoid()[:-1])
    with pytest.raises(measure.MeasureError):
        trapezoid_eye(0.05, delays=[EYE_CODES[:-1], EYE_CODES[:-1] + UI])
    with pytest.raises(measure.MeasureError):
        trapezoid_eye(0.05, thresholds=[EYE_THRESHOLDS])
    with pytest.raises(measure.MeasureError):
        trapezoid_eye(float("nan"))
    with pytest.raises(measure.MeasureError):
        trapezoid_eye(None)
    with pytest.raises(measure.MeasureError):
        ch.eye_width_codes(EYE_TIME, trapezoid(), EYE_GRID, 2 * EYE_GRID, 0.0, "garbled", [EYE_THRESHOLDS] * 2,
                           0.05, [EYE_CODES, EYE_CODES + UI])
    with pytest.raises(measure.MeasureError):
        ch.eye_width_codes(None, None, EYE_GRID, 2 * EYE_GRID, 0.0, 0.0, [EYE_THRESHOLDS] * 2, 0.05,
                           [EYE_CODES, EYE_CODES + UI])


# tables and parameter file
def test_columns_missing_or_garbled_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        ch.read_columns(tmp_path / "none.dat", ["frequency"])
    path = tmp_path / "bad.dat"
    path.write_text("frequency a\n1 2\n3 nan\n")
    with pytest.raises(measure.MeasureError):
        ch.read_columns(path, ["frequency", "a"])
    path.write_text("frequency a\n1 2\n3 4\n")
    with pytest.raises(measure.MeasureError):
        ch.read_columns(path, ["frequency", "b"])


def test_printed_value_must_be_there():
    assert ch.printed({"p00_vo": 0.4}, "P00_VO") == 0.4
    with pytest.raises(measure.MeasureError):
        ch.printed({}, "p00_vo")


# orchestration
CHAIN_GRID = np.linspace(-1.5, 1.5, 241)


def fake_blocks(monkeypatch, failing=None):
    """Block runs replaced by known tables; failing names a run that raises."""
    codes = np.arange(ch.CODES) * STEP
    tables = {"data": {"clk": 10e-12 + codes, "clkb": 72e-12 + codes, "current": np.full(32, 3e-3)},
              "edge": {"clk": 41e-12 + codes, "clkb": 103e-12 + codes, "current": np.full(32, 2e-3)}}
    # the raised sweep: clk 0.8 ps earlier at every code, clkb 1.5 ps earlier at code 20
    bump = np.exp(-0.5 * ((np.arange(ch.CODES) - 20) / 3) ** 2)
    raised = ch.SUPPLY_STEP * 1e3
    tables["supply"] = {"clk": tables["data"]["clk"] - 0.08e-12 * raised,
                        "clkb": tables["data"]["clkb"] - (0.08e-12 + 0.07e-12 * bump) * raised}
    apertures = {"d0": 1e-12, "d1": 5e-12, "e0": -3e-12, "e1": 4e-12}
    started = []

    def step(name, value):
        started.append(name)
        if name == failing:
            raise measure.MeasureError(f"{name} failed")
        return value

    pairs = [{"gain": trapezoid(), "ctle": trapezoid(), "residual": 0.0, "noise": 0.01, "delay": 1.2e-9 + k * 1e-12,
              "output": 1e-3 * k, "vo": 0.4, "ctle_offset": 0.0, "chain": CHAIN_GRID * (1 - 0.01 * k),
              "chain_gain": 3.0, "chain_reach": np.inf} for k in range(ch.PAIRS)]
    frontend = {"time": EYE_TIME, "span": (0, EYE_TIME.size), "pairs": pairs, "grid": EYE_GRID,
                "chain_grid": CHAIN_GRID,
                "transfer": 2 * EYE_GRID, "transfer_span": 0.3, "residual_cal": 0.0, "gain": 2.0, "common": 0.5,
                "vo_cal": 0.4, "sense": -0.7, "sense_cal": -0.3, "tau": 30e-9, "tau_cal": 80e-9,
                "cal_leak": 0.01 * trapezoid()}
    slicers = {s: {"aperture": apertures[s], "table": EYE_THRESHOLDS} for s in ch.SLICERS}
    slicers["noise"] = 0.0
    monkeypatch.setattr(ch.spicerun, "run", lambda text, work, name: ({"bias_pi": 0.35}, ""))
    monkeypatch.setattr(ch, "run_interpolator", lambda work, which, m, vdd, bias: step(which, tables[which]))
    monkeypatch.setattr(ch, "run_frontend", lambda work, m, vdd, channel: step("front", dict(frontend, channel=channel)))
    monkeypatch.setattr(ch, "run_slicers", lambda work, m, vdd, common: step("slicers", slicers))
    monkeypatch.setattr(ch, "run_supply", lambda work, m, vdd, bias: step("supply", tables["supply"]))
    monkeypatch.setattr(ch, "run_ripple", lambda work, block: {"pp": 3e-3, "peak": 1.6e-3, "frequency": 0.8e9,
                                                               "harmonic_pp": 9e-3, "impedance_ohm": 1.2,
                                                               "impedance_hz": 0.8e9, "block": block})
    return tables, apertures, started


@pytest.mark.parametrize("jobs", [1, 3])
def test_characterise_adds_each_slicer_aperture_to_its_own_clock(monkeypatch, tmp_path, jobs):
    tables, apertures, _ = fake_blocks(monkeypatch)
    found = ch.characterise(tmp_path, lane.draw_mismatch(), 0.7, jobs)
    clocks = {"d0": tables["data"]["clk"], "d1": tables["data"]["clkb"],
              "e0": tables["edge"]["clk"], "e1": tables["edge"]["clkb"]}
    for slicer in ch.SLICERS:
        assert np.allclose(found["sampling"][slicer], clocks[slicer] + apertures[slicer], rtol=0, atol=1e-18)
    assert found["supply"] == pytest.approx(-0.15e-12, rel=1e-9)
    assert (found["supply_edge"], found["supply_code"]) == ("clkb", 20)
    assert found["supply_codes"]["clk"] == pytest.approx(np.full(ch.CODES, -0.08e-12), abs=1e-18)
    assert found["ripple"]["block"] is tables["data"]["current"]

    # the eye samples at D0's and D1's own instants, apertures included
    def eye(first, second, chain=CHAIN_GRID):
        return ch.eye_width_codes(EYE_TIME, trapezoid(), EYE_GRID, 2 * EYE_GRID, 0.0, 0.0,
                                  [EYE_THRESHOLDS, EYE_THRESHOLDS], 0.02, [first, second], chain=(CHAIN_GRID, chain))
    expected = eye(clocks["d0"] + 1e-12, clocks["d1"] + 5e-12)
    assert expected != pytest.approx(eye(clocks["d0"], clocks["d1"]), abs=0.1)
    assert expected != pytest.approx(eye(clocks["e0"] - 3e-12, clocks["e1"] + 4e-12), abs=0.1)

    # each pair's eye goes through its own chain compression
    for entry in found["frontend"]["pairs"]:
        assert entry["eye_codes"] == pytest.approx(eye(clocks["d0"] + 1e-12, clocks["d1"] + 5e-12, entry["chain"]),
                                                   abs=1e-12)
    squeezed = found["frontend"]["pairs"][15]["eye_codes"]
    assert squeezed < expected - 0.1


def params_entry(text, name):
    """Fields of a parameter file's line for name and the value rows that follow it."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    fields = lines[found[0]].split()[1:]
    if name.isupper():
        return fields, []
    rows = int(fields[0]) if len(fields) == 2 else 1
    return fields, [[float(value) for value in line.split()] for line in lines[found[0] + 1:found[0] + 1 + rows]]


def test_lane_writes_the_parameters_of_its_characterisation(monkeypatch, tmp_path):
    fake_blocks(monkeypatch)
    found = lane.characterisation(tmp_path, lane.draw_mismatch(), 0.7)
    text = (tmp_path / ch.PARAMS_NAME).read_text()
    assert ch.PARAMS_NAME == "rx_params.txt"
    assert text.splitlines()[0].startswith("# Generated by model/characterise.py at ")
    assert text.splitlines()[-1] == "end"
    fields, rows = params_entry(text, "frontend_delay")
    assert fields == ["16"] and len(rows[0]) == 16
    assert rows[0][15] == pytest.approx(1215, abs=1e-3)

    # the chain table, one row per pair
    assert params_entry(text, "CHAIN_POINTS")[0] == ["241"]
    assert params_entry(text, "CHAIN_SPAN_MV")[0] == ["1500"]
    fields, rows = params_entry(text, "chain")
    assert fields == ["16", "241"] and [len(row) for row in rows] == [241] * 16
    assert rows[0][0] == pytest.approx(-1500) and rows[15][-1] == pytest.approx(1275)
    lines = text.splitlines()
    assert lines.index("CHAIN_POINTS 241") == lines.index("frontend_delay 16") + 2
    assert found["sampling"]["d1"][0] == pytest.approx(72e-12 + 5e-12)
    assert found["aperture"] == pytest.approx(3e-12)


@pytest.mark.parametrize("failing", ["data", "edge", "front", "slicers", "supply"])
def test_a_failed_block_run_fails_the_characterisation(monkeypatch, tmp_path, failing):
    _, _, started = fake_blocks(monkeypatch, failing)
    with pytest.raises(measure.MeasureError, match=f"{failing} failed"):
        ch.characterise(tmp_path, lane.draw_mismatch(), 0.7, 1)
    assert started[-1] == failing


def test_characterise_takes_the_channel_it_is_given(monkeypatch, tmp_path):
    fake_blocks(monkeypatch)
    board = tmp_path / "board.sp"
    board.write_text(".subckt board inp inn outp outn\n.ends\n")
    found = ch.characterise(tmp_path, lane.draw_mismatch(), 0.7, 1, board)
    assert found["channel"] == board.resolve()
    assert found["frontend"]["channel"] == board.resolve()
    assert ch.characterise(tmp_path, lane.draw_mismatch(), 0.7)["channel"] == ch.CHANNEL
    with pytest.raises(measure.MeasureError):
        ch.characterise(tmp_path, lane.draw_mismatch(), 0.7, 1, tmp_path / "missing.sp")


# second board channel
LINE_DELAYS = {"board_a.sp": 0.5e-9, "board_b.sp": 0.8e-9}


def matched_line(delay):
    """ABCD of a lossless 100 ohm line; into a 100 ohm pad it halves the source and delays it."""
    theta = 2 * np.pi * FREQ[1:] * delay
    return {"a": np.cos(theta), "b": 100j * np.sin(theta), "c": 1j * np.sin(theta) / 100, "d": np.cos(theta)}


def channel_run(ran):
    """A stand-in for the channel's AC run that writes the ABCD table of the netlist it includes."""
    def run(text, work, name):
        ran.append(name)
        included = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
        stem = Path(included[0]).stem
        assert f"xcha aip ain aop aon {stem}" in text and f"xchb bip bin bop bon {stem}" in text
        abcd = matched_line(LINE_DELAYS[Path(included[0]).name])
        columns = [FREQ[1:]] + [part(abcd[key]) for key in "abcd" for part in (np.real, np.imag)]
        header = ["frequency"] + [f"{key}_{part}" for key in "abcd" for part in ("re", "im")]
        write(work / f"{name}.dat", header, np.column_stack(columns))
        return {}, ""
    return run


def characterised_without_channel(tmp_path):
    """A characterisation whose front end drives a 100 ohm pad load and a smooth CTLE, no channel yet."""
    pad = np.full(FREQ.size - 1, 0.5)
    response = SMOOTH[1:] * pad
    columns = [FREQ[1:], pad, 0 * pad, pad / 100, 0 * pad, response, 0 * pad, 2 * response, 0 * pad]
    header = ["frequency", "pad_re", "pad_im", "load_re", "load_im", "ctle_re", "ctle_im", "slicer_re", "slicer_im"]
    for pair in range(ch.PAIRS):
        write(tmp_path / f"pulse_p{pair:02d}.dat", header, np.column_stack(columns))
    columns[7] = 0.05 * columns[7]
    write(tmp_path / "pulse_cal.dat", header, np.column_stack(columns))
    pairs = [{"residual": 0.0, "noise": 1e-3, "ctle_offset": 1e-3 * k, "vo": 0.4, "output": 0.0,
              "chain": CHAIN_GRID.copy(), "chain_gain": 3.0, "chain_reach": np.inf} for k in range(ch.PAIRS)]
    frontend = {"pairs": pairs, "grid": EYE_GRID, "chain_grid": CHAIN_GRID, "transfer": 2 * EYE_GRID, "gain": 2.0, "transfer_span": 0.3,
                "transfer_limited": True, "residual_cal": 0.0, "vo_cal": 0.4, "sense": -0.7, "sense_cal": -0.3, "tau": 30e-9,
                "tau_cal": 80e-9, "common": 0.5, "transfer_reach": (-0.3, 0.3)}
    codes = np.arange(ch.CODES) * STEP
    sampling = {"d0": 10e-12 + codes, "d1": 72.5e-12 + codes, "e0": 41e-12 + codes, "e1": 103.5e-12 + codes}
    slicers = {slicer: {"table": EYE_THRESHOLDS, "aperture": 0.0} for slicer in ch.SLICERS}
    slicers["noise"] = 0.0
    for name in LINE_DELAYS:
        stem = name.split(".")[0]
        (tmp_path / name).write_text(f".subckt {stem}_side a b\n.ends\n.subckt {stem} inp inn outp outn\n.ends\n")
    return {"frontend": frontend, "slicers": slicers, "sampling": sampling, "supply": -0.08e-12}


def test_second_channel_moves_the_pulses_by_its_extra_delay(monkeypatch, tmp_path):
    ran = []
    monkeypatch.setattr(ch.spicerun, "run", channel_run(ran))
    bare = characterised_without_channel(tmp_path)
    first = dict(bare, frontend=ch.second_channel(tmp_path, bare, tmp_path / "board_a.sp"))
    assert "time" not in bare["frontend"] and "ctle" not in bare["frontend"]["pairs"][0]
    second = ch.second_channel(tmp_path, first, tmp_path / "board_b.sp")
    assert ran == ["second_board_a", "second_board_b"]

    # the matched line halves the driver's bit and delays it, nothing else
    shift = int(round(0.3e-9 / ch.PULSE_STEP))
    for before, after in zip(first["frontend"]["pairs"], second["pairs"]):
        assert before["ctle"].max() == pytest.approx(0.5 * ch.DRIVER_SWING, rel=0.02)
        assert after["delay"] - before["delay"] == pytest.approx(0.3e-9, abs=0.05e-12)
        assert np.allclose(after["ctle"][shift:], before["ctle"][:-shift], atol=1e-4)
        assert np.allclose(after["gain"], after["ctle"], atol=1e-9)
        assert after["eye_codes"] == pytest.approx(before["eye_codes"], abs=0.2)
        assert after["noise"] == before["noise"] and after["residual"] == before["residual"]
    assert second["span"][0] - first["frontend"]["span"][0] == shift
    assert first["frontend"]["pairs"][0]["delay"] == pytest.approx(0.5e-9, abs=0.05e-12)


def test_second_channel_parameter_text(monkeypatch, tmp_path):
    ran = []
    monkeypatch.setattr(ch.spicerun, "run", channel_run(ran))
    bare = characterised_without_channel(tmp_path)
    found = dict(bare, frontend=ch.second_channel(tmp_path, bare, tmp_path / "board_a.sp"))
    text = ch.second_channel_params(tmp_path, found, tmp_path / "board_b.sp", "corner tt, wire 1, board_b.sp")
    assert text.splitlines()[0] == "# Generated by model/characterise.py at corner tt, wire 1, board_b.sp"
    start = float(params_entry(text, "PULSE_START_PS")[0][0])
    assert start == pytest.approx(found["frontend"]["time"][found["frontend"]["span"][0]] * 1e12 + 300, abs=1e-6)
    assert float(params_entry(text, "frontend_delay")[1][0][0]) == pytest.approx(800, abs=0.05)

    # every pulse row holds the points that the file gives
    points = int(params_entry(text, "PULSE_POINTS")[0][0])
    for name in ("pulse_ctle", "pulse_gain"):
        fields, rows = params_entry(text, name)
        assert fields == ["16", str(points)]
        assert [len(row) for row in rows] == [points] * 16
    with pytest.raises(measure.MeasureError):
        ch.second_channel_params(tmp_path, found, tmp_path / "missing.sp", "no channel")
    (tmp_path / "pulse_p07.dat").unlink()
    with pytest.raises(measure.MeasureError):
        ch.second_channel(tmp_path, found, tmp_path / "board_b.sp")


# data left at the slicers under cal
def leak_table(tmp_path, leak=0.1, name="pulse_cal.dat"):
    """An AC table of a 100 ohm pad load whose slicer input follows the pad by leak, smoothly."""
    pad = np.full(FREQ.size - 1, 0.5)
    columns = [FREQ[1:], pad, 0 * pad, pad / 100, 0 * pad, SMOOTH[1:] * pad, 0 * pad, leak * SMOOTH[1:] * pad, 0 * pad]
    header = ["frequency", "pad_re", "pad_im", "load_re", "load_im", "ctle_re", "ctle_im", "slicer_re", "slicer_im"]
    return write(tmp_path / name, header, np.column_stack(columns))


def test_cal_leak_pulse_comes_through_the_channel_and_the_gain(tmp_path):
    print("leak of a tenth behind a matched 0.5 ns line, gain stage gain 2")
    channel = (FREQ[1:], matched_line(0.5e-9))
    time, pulse = ch.cal_leak_pulse(channel, leak_table(tmp_path), 2.0)
    # the line halves the driver's bit, the leak takes a tenth and the gain is referred out
    assert pulse.max() == pytest.approx(0.5 * 0.1 * ch.DRIVER_SWING / 2.0, rel=0.02)
    assert time[np.argmax(pulse)] == pytest.approx(0.5e-9 + UI / 2, abs=2e-12)
    _, inverted = ch.cal_leak_pulse(channel, leak_table(tmp_path, -0.1, "inverted.dat"), 2.0)
    assert inverted.min() == pytest.approx(-pulse.max(), rel=1e-6)


def test_cal_leak_pulse_takes_a_leak_that_rises_with_frequency(tmp_path):
    print("a capacitive leak that grows to the top of the sweep")
    path = leak_table(tmp_path)
    lines = path.read_text().splitlines()
    rows = [[float(value) for value in line.split()] for line in lines[1:]]
    for row in rows:
        row[7] *= row[0] / 40e9 / SMOOTH[int(round(row[0] / 100e6))] * np.exp(-(row[0] / 20e9) ** 2)
    write(path, lines[0].split(), rows)
    _, pulse = ch.cal_leak_pulse((FREQ[1:], matched_line(0.5e-9)), path, 2.0)
    assert 0 < np.abs(pulse).max() < 0.5 * 0.1 * ch.DRIVER_SWING / 2.0
    # the pairs' own limit refuses it
    freq, responses = ch.frontend_responses((FREQ[1:], matched_line(0.5e-9)), path)
    with pytest.raises(measure.MeasureError, match="fallen off"):
        ch.pulse_from_spectrum(freq, responses["slicer"])


def test_cal_leak_pulse_refuses_garbled_input(tmp_path):
    print("no gain, a missing table, a non-finite value and other frequencies")
    channel = (FREQ[1:], matched_line(0.5e-9))
    path = leak_table(tmp_path)
    for gain in (0.0, -2.0, np.nan):
        with pytest.raises(measure.MeasureError):
            ch.cal_leak_pulse(channel, path, gain)
    with pytest.raises(measure.MeasureError):
        ch.cal_leak_pulse(channel, tmp_path / "missing.dat", 2.0)
    lines = path.read_text().splitlines()
    lines[9] = lines[9].replace(lines[9].split()[7], "nan")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        ch.cal_leak_pulse(channel, garbled, 2.0)
    with pytest.raises(measure.MeasureError):
        ch.cal_leak_pulse((FREQ[1:] * 1.01, matched_line(0.5e-9)), path, 2.0)


LEAK_TIME = np.arange(0, 40 * UI, 0.5e-12)


def steps(*levels, start=100e-12, ramp=10e-12):
    """A pulse that holds each level for one UI in turn from start, with linear ramps between them."""
    padded = (0.0,) + levels + (0.0,)
    corners = [(start + index * UI + side * ramp / 2, level) for index in range(len(padded) - 1)
               for side, level in ((-1, padded[index]), (1, padded[index + 1]))]
    return np.interp(LEAK_TIME, [time for time, _ in corners], [level for _, level in corners])


def test_cal_leak_swing_of_known_pulses():
    print("PRBS7 through one- and two-UI pulses, at the slicers")
    assert ch.cal_leak_swing(LEAK_TIME, steps(2e-3), 3.0) == pytest.approx(12e-3, rel=1e-9)
    # every pair of neighbouring bits occurs, so the taps add up at the worst
    assert ch.cal_leak_swing(LEAK_TIME, steps(2e-3, -1e-3), 3.0) == pytest.approx(18e-3, rel=1e-9)
    assert ch.cal_leak_swing(LEAK_TIME, steps(-1e-3, 2e-3), 3.0) == pytest.approx(18e-3, rel=1e-9)


def test_cal_leak_swing_refuses_garbled_input():
    print("a non-finite pulse, unequal lengths and a time axis that runs back")
    pulse = steps(2e-3)
    garbled = pulse.copy()
    garbled[50] = np.nan
    for time, value, gain in ((LEAK_TIME, garbled, 3.0), (LEAK_TIME, pulse[:-1], 3.0),
                              (LEAK_TIME[::-1], pulse, 3.0), (LEAK_TIME, pulse, np.nan)):
        with pytest.raises(measure.MeasureError):
            ch.cal_leak_swing(time, value, gain)


def test_channel_deck_takes_the_top_subcircuit():
    assert ch.channel_subckt(ch.ROOT / "channel" / "channel_14db.sp") == "channel"
    assert ch.channel_subckt(ch.ROOT / "channel" / "channel_17db.sp") == "channel17"
    assert "xcha aip ain aop aon channel17" in ch.channel_deck(ch.ROOT / "channel" / "channel_17db.sp")


def test_channel_without_a_four_port_subcircuit_fails(tmp_path):
    board = tmp_path / "board.sp"
    board.write_text(".subckt side a b\n.ends\n")
    with pytest.raises(measure.MeasureError):
        ch.channel_subckt(board)
    with pytest.raises(measure.MeasureError):
        ch.channel_subckt(tmp_path / "missing.sp")


def test_pulses_are_written_to_a_microvolt():
    assert ch.microvolt_values([12.3456, -0.0004, 1.0, -2.5, 0.0, 300.0004]) == "12.346 0 1 -2.5 0 300"
    assert ch.microvolt_values([-0.0015]) in ("-0.001", "-0.002")
