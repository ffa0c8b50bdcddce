"""Divider, retime and demultiplexer bench tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
import demux  # noqa: E402
import measure  # noqa: E402

PS = 1e-12
VDD = 0.7
LEVEL = VDD / 2


def toggles(time, edges, start_high=False):
    level = np.full(time.shape, 1.0 if start_high else 0.0)
    for edge in edges:
        level = np.where(time >= edge, 1.0 - level, level)
    return level * VDD


def clock(time, first, period=125 * PS, high=62.5 * PS):
    """Rising edges at first + k period, falling high later, as a 0/VDD wave with 1 ps steps."""
    phase = np.mod(time - first, period)
    return np.where(phase < high, VDD, 0.0)


TIME = np.arange(0.0, 3000 * PS, 0.25 * PS)


# division
def test_divide_check_counts_four_clocks_and_two_halves():
    print("a clean divide by 4 passes, a missing clock edge and a slow c2 fail")
    clocks = np.arange(0, 40) * 125 * PS
    c4 = np.arange(0, 10) * 500 * PS + 30 * PS
    c2 = np.arange(0, 20) * 250 * PS + 20 * PS
    assert demux.divide_check(clocks, c4, c2) == 1
    assert demux.divide_check(np.delete(clocks, 9), c4, c2) == 0
    assert demux.divide_check(clocks, c4, c2[::2]) == 0
    with pytest.raises(measure.MeasureError):
        demux.divide_check(clocks, c4[:2], c2)


# gaps to a clock edge
def test_gaps_give_setup_and_hold_in_both_orders():
    print("changes 30 ps before and 12 ps after each edge, then 12 before and 30 after")
    edges = np.arange(1, 6) * 125 * PS
    setup, hold = demux.gaps(edges, np.sort(np.concatenate([edges - 30 * PS, edges + 12 * PS])))
    assert setup == pytest.approx(30 * PS) and hold == pytest.approx(12 * PS)
    setup, hold = demux.gaps(edges, np.sort(np.concatenate([edges - 12 * PS, edges + 30 * PS])))
    assert setup == pytest.approx(12 * PS) and hold == pytest.approx(30 * PS)


def test_gaps_pick_the_least_over_edges():
    print("one late change among early ones sets the hold gap")
    edges = np.arange(1, 6) * 125 * PS
    changes = edges + 40 * PS
    changes[3] = edges[3] + 5 * PS
    assert demux.gaps(edges, changes)[1] == pytest.approx(5 * PS)
    changes[3] = edges[3] + 70 * PS
    assert demux.gaps(edges, changes)[1] == pytest.approx(40 * PS)


def test_gaps_refuse_a_side_without_changes():
    edges = np.arange(1, 6) * 125 * PS
    with pytest.raises(measure.MeasureError):
        demux.gaps(edges, np.array([]))


# flop aperture
def test_aperture_of_a_known_flop():
    print("a flop with 9 ps setup and 2 ps hold, probed at 1 ps steps")
    leads = np.arange(-30, 31) * PS
    captured = np.where(leads <= -9 * PS, 1, np.where(leads >= 2 * PS, 0, -1))
    setup, hold = demux.aperture(leads, captured)
    assert setup == pytest.approx(9 * PS)
    assert hold == pytest.approx(2 * PS)
    setup, hold = demux.aperture(leads[::-1], captured[::-1])
    assert setup == pytest.approx(9 * PS) and hold == pytest.approx(2 * PS)


def test_aperture_takes_the_worse_polarity():
    print("one polarity taken up to -1 ps, the other missed from -10 ps on")
    leads = np.arange(-30, 31) * PS
    captured = np.where(leads <= -PS, 1, 0)
    captured[(np.arange(leads.size) % 2 == 0) & (leads >= -10 * PS)] = 0
    assert demux.aperture(leads, captured)[0] == pytest.approx(11 * PS)
    assert demux.aperture(leads[::-1], captured[::-1])[0] == pytest.approx(11 * PS)


def test_aperture_refuses_a_probe_that_misses_a_side():
    leads = np.arange(0, 20) * PS
    with pytest.raises(measure.MeasureError):
        demux.aperture(leads, np.zeros(leads.size, dtype=int))
    with pytest.raises(measure.MeasureError):
        demux.aperture(leads[:3], np.array([1, 0, 0]))


def test_probe_captures_read_a_known_flop():
    print("an ideal flop with 5 ps setup and 3 ps hold, data sliding 1 ps a period")
    period = 125 * PS
    edges = 200 * PS + np.arange(32) * period
    changes = edges + 20.5 * PS - np.arange(32) * 1 * PS
    time = np.arange(0.0, edges[-1] + 150 * PS, 0.25 * PS)
    data = toggles(time, changes)
    ck = clock(time, edges[0])
    output = np.zeros(time.shape)
    for index, edge in enumerate(edges):
        lead = changes[index] - edge
        before = np.interp(changes[index] - 10 * PS, time, data) > LEVEL
        value = (not before) if lead <= -5 * PS else before if lead >= 3 * PS else None
        level = VDD / 2 if value is None else VDD * value
        output = np.where(time >= edge + 20 * PS, level, output)
    leads, rises, captured = demux.probe_captures(time, data, ck, output, LEVEL, read=40 * PS, first=0)
    assert leads[0] == pytest.approx(20.5 * PS, abs=0.3 * PS)
    assert list(rises[:4]) == [True, False, True, False]
    expected = np.where(leads <= -5 * PS, 1, np.where(leads >= 3 * PS, 0, -1))
    assert list(captured) == list(expected)
    found = demux.apertures(leads, rises, captured)
    for rise in (True, False):
        assert 5 * PS <= found[rise][0] < 7.5 * PS and 3 * PS <= found[rise][1] < 5.5 * PS


def test_flop_margins_take_each_direction_with_its_own_times():
    print("rising data 20 ps before each edge, falling 14 ps before; setup 12 ps rising, 3 ps falling")
    edges = 100 * PS + np.arange(1, 20) * 125 * PS
    flips = []
    for index, edge in enumerate(edges):
        flips.append(edge - (20 * PS if index % 2 == 0 else 14 * PS))
    data = toggles(TIME, flips)
    times = {True: (12 * PS, 1 * PS), False: (3 * PS, 1 * PS)}
    setup, hold = demux.flop_margins(TIME, edges, [data], LEVEL, times)
    assert setup == pytest.approx(8 * PS, abs=0.3 * PS)
    assert hold == pytest.approx(125 * PS - 20 * PS - 1 * PS, abs=0.3 * PS)
    times = {True: (3 * PS, 1 * PS), False: (12 * PS, 1 * PS)}
    setup, _ = demux.flop_margins(TIME, edges, [data], LEVEL, times)
    assert setup == pytest.approx(2 * PS, abs=0.3 * PS)


# clock-to-output
def test_line_delays_from_c4():
    print("two lines change 25 ps and 48 ps after c4; one change long after is not counted")
    c4_up = np.array([500, 1000, 1500]) * PS
    line_a = toggles(TIME, c4_up + 25 * PS)
    line_b = toggles(TIME, np.concatenate([c4_up[:2] + 48 * PS, [1500 * PS + 300 * PS]]))
    low, high = demux.line_delays(TIME, [line_a, line_b], c4_up, LEVEL)
    assert low == pytest.approx(25 * PS, abs=0.3 * PS)
    assert high == pytest.approx(48 * PS, abs=0.3 * PS)
    low, high = demux.line_delays(TIME, [line_b, line_a], c4_up, LEVEL)
    assert (low, high) == pytest.approx((25 * PS, 48 * PS), abs=0.3 * PS)


def test_line_delays_refuse_still_lines():
    with pytest.raises(measure.MeasureError):
        demux.line_delays(TIME, [np.zeros(TIME.shape)], np.array([500 * PS]), LEVEL)


# words
def test_word_errors_of_a_known_word_and_a_shifted_one():
    print("a demux4 word of the last four samples, newest on q3, then the word one sample late")
    period = 125 * PS
    shift_up = 100 * PS + np.arange(20) * period
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1]
    flips = [shift_up[k] - 50 * PS for k in range(1, 20) if bits[k] != bits[k - 1]]
    source = toggles(TIME, flips, start_high=bool(bits[0]))
    end = shift_up[11] + 20 * PS
    strobe = end + 200 * PS
    lines = []
    for q in (3, 2, 1, 0):
        value = bits[11 - (3 - q)]
        lines.append(np.where(TIME > end + 30 * PS, VDD * value, VDD * (1 - value)))
    assert demux.word_errors(TIME, lines, source, LEVEL, shift_up, [end], [strobe]) == 0
    assert demux.word_errors(TIME, lines, source, LEVEL, shift_up, [end + period], [strobe]) > 0


def test_word_errors_refuse_unequal_lists():
    with pytest.raises(measure.MeasureError):
        demux.word_errors(TIME, [TIME] * 4, TIME, LEVEL, np.arange(5) * 1e-10, [1e-10, 2e-10], [3e-10])


# dynamic nodes
def test_dynamic_margin_of_a_drooping_node():
    print("a node held high droops to 0.5 V, held low rises to 0.1 V, trip 0.34 V")
    edges = 100 * PS + np.arange(8) * 125 * PS
    time = np.arange(0.0, 1100 * PS, 0.25 * PS)
    node = np.full(time.shape, 0.7)
    for index, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
        inside = (time >= start) & (time < stop)
        frac = (time[inside] - start) / (stop - start)
        node[inside] = 0.7 - 0.2 * frac if index % 2 == 0 else 0.1 * frac
    margin, droop = demux.dynamic_margin(time, node, edges, 0.34, 0.7)
    assert margin == pytest.approx(0.16, abs=0.01)
    assert droop == pytest.approx(0.2, abs=0.01)


def test_dynamic_margin_refuses_a_node_that_never_settles():
    edges = 100 * PS + np.arange(4) * 125 * PS
    time = np.arange(0.0, 600 * PS, 0.25 * PS)
    node = 0.3 + 0.1 * np.sin(time / (40 * PS))
    with pytest.raises(measure.MeasureError):
        demux.dynamic_margin(time, node, edges, 0.34, 0.7)


def test_trip_point_of_a_known_inverter():
    print("an inverter of gain 2 from 0.7 V trips at 0.7/3 V")
    vin = np.linspace(0, 0.7, 701)
    vout = np.clip(0.7 - 2 * vin, 0.0, 0.7)
    assert demux.trip_point(vin, vout) == pytest.approx(0.7 / 3, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        demux.trip_point(vin, vin + 0.1)


# edge filing
def filing_case(lag_by_decision, tcq=25 * PS, skew=7 * PS, hold=1 * PS):
    """Data clock at 125 ps, edge decisions at the given lags, alternating, a retime of the given hold."""
    period = 125 * PS
    count = len(lag_by_decision)
    data_edges = 200 * PS + np.arange(count + 3) * period
    edge_times = data_edges[:count] + np.array(lag_by_decision)
    changes = edge_times + tcq
    retime_edges = data_edges + skew
    time = np.arange(0.0, data_edges[-1] + 2 * period, 0.25 * PS)
    values = [index % 2 for index in range(count)]
    slicer = toggles(time, changes, start_high=True)
    retime = np.full(time.shape, VDD)
    for edge in retime_edges:
        before = changes[changes < edge + hold]
        held = values[len(before) - 1] if before.size else 1
        retime = np.where(time >= edge + 30 * PS, VDD * held, retime)
    return time, clock(time, data_edges[0]), clock(time, edge_times[0] % period + 0 * PS), retime_edges, \
        slicer, retime, edge_times


def test_edge_filing_follows_the_retime_edge():
    print("decisions 31 ps after the data clock are filed under its pair; at -10 ps with 25 ps tcq too")
    for lag, model, transistor in ((31.25 * PS, 0, 0), (-10 * PS, -1, 0), (-30 * PS, -1, -1)):
        time, data_clock, _, retime_edges, slicer, retime, edge_times = filing_case([lag] * 8)
        edge_clock = np.zeros(time.shape)
        for edge in edge_times:
            edge_clock = np.where((time >= edge) & (time < edge + 50 * PS), VDD, edge_clock)
        retime_clock = clock(time, retime_edges[0])
        offset = 16 - lag / demux.CODE
        records = demux.edge_filing(time, data_clock, edge_clock, retime_clock, slicer, retime, LEVEL,
                                    lambda edge: offset, settle=0.0)
        assert {record["model"] for record in records} == {model}
        assert {record["transistor"] for record in records} == {transistor}


def test_window_finds_boundaries_and_least_margins():
    print("pairs change above +20 and below -30; least hold at +20, least setup at -30")
    records = []
    for offset in range(-32, 32):
        transistor = -1 if offset > 20 else 1 if offset < -30 else 0
        hold = 5.0 + (20 - offset) * 1.95 if transistor == 0 else 120.0
        setup = 5.0 + (offset + 30) * 1.95 if transistor == 0 else 120.0
        records.append({"offset": offset, "model": -1 if offset > 16 else 0, "transistor": transistor,
                        "hold_ps": hold, "setup_ps": setup, "rising": offset % 2 == 0})
    times = {True: (9.0, 1.0), False: (9.0, 1.0)}
    found = demux.window(records, times)
    assert found["upper"] == 21 and found["lower"] == -31
    assert found["hold_offset"] == 20 and found["hold_margin_ps"] == pytest.approx(4.0)
    assert found["setup_offset"] == -30 and found["setup_margin_ps"] == pytest.approx(-4.0)
    assert found["differ"] == [-32, -31, 17, 18, 19, 20]
    low, high = found["span"]
    assert high == 16 and low == -22
    found = demux.window(list(reversed(records)), times)
    assert found["upper"] == 21 and found["span"] == (low, high)
    print("a rising decision's longer hold time moves the least hold to +19")
    found = demux.window(records, {True: (9.0, 1.0), False: (9.0, 4.5)})
    assert found["hold_offset"] == 19 and found["hold_margin_ps"] == pytest.approx(5.0 + 1.95 - 4.5)


def test_window_refuses_a_sweep_without_offset_zero():
    records = [{"offset": 5, "model": 0, "transistor": 0, "hold_ps": 20.0, "setup_ps": 20.0, "rising": True}]
    with pytest.raises(measure.MeasureError):
        demux.window(records, {True: (9.0, 1.0), False: (9.0, 1.0)})


def test_edge_lag_names_codes():
    assert demux.edge_lag(0) == pytest.approx(31.25 * PS)
    assert demux.edge_lag(16) == 0
    assert demux.edge_lag(-32) == pytest.approx(93.75 * PS)


# netlist
def test_lane_blocks_give_the_edge_slicers_their_own_stream():
    lines = demux.lane_blocks(demux.LANE_NETLIST.read_text())
    edge = [line for line in lines if line.split()[0] in ("xe0", "xe1")]
    data = [line for line in lines if line.split()[0] in ("xd0", "xd1")]
    assert len(edge) == 2 and all(line.split()[1:3] == ["ep", "en"] for line in edge)
    assert len(data) == 2 and all(line.split()[1:3] == ["sp", "sn"] for line in data)
    assert any(line.startswith("xdm_d1 ") for line in lines)


def test_lane_blocks_refuse_a_netlist_without_a_block():
    text = ".subckt lane a b vss\nxdiv a b c4 c4b c2 c2b vddc vss clkdiv\n.ends lane\n"
    with pytest.raises(measure.MeasureError):
        demux.lane_blocks(text)


def test_stream_points_put_edges_on_the_boundaries():
    points = demux.stream_points([1, 0, 0, 1], 10 * PS, 62.5 * PS, 0.075)
    assert points[0] == (0.0, 0.075)
    assert points[1] == pytest.approx((65 * PS, 0.075)) and points[2] == pytest.approx((80 * PS, -0.075))
    assert points[3] == pytest.approx((190 * PS, -0.075)) and points[4] == pytest.approx((205 * PS, 0.075))
    with pytest.raises(measure.MeasureError):
        demux.stream_points([1, 0], 10 * PS, 10 * PS, 0.075)
