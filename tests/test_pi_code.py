"""Interpolator line encoding tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import pi_code  # noqa: E402


def thermometer(count):
    return tuple([0] * (16 - count) + [1] * count)


@pytest.mark.parametrize("code, count, signs", [
    (0, 0, (0, 0)), (1, 1, (0, 0)), (15, 15, (0, 0)),
    (16, 16, (1, 0)), (17, 15, (1, 0)), (31, 1, (1, 0)),
    (32, 0, (1, 1)), (33, 1, (1, 1)), (47, 15, (1, 1)),
    (48, 16, (0, 1)), (49, 15, (0, 1)), (63, 1, (0, 1)),
])
def test_known_lines(code, count, signs):
    units, got_signs = pi_code.lines_of(code)
    assert units == thermometer(count)
    assert got_signs == signs
    assert pi_code.code_of(units, got_signs) == code


def test_msb_first():
    units, _ = pi_code.lines_of(3)
    assert units[:13] == (0,) * 13 and units[13:] == (1, 1, 1)
    assert pi_code.LINE_NAMES[0] == "t15" and pi_code.LINE_NAMES[15] == "t0"
    assert pi_code.LINE_NAMES[16:] == ("si", "sq")


def test_adjacent_codes_differ_in_one_unit():
    for code in range(64):
        here, there = pi_code.lines_of(code), pi_code.lines_of((code + 1) % 64)
        assert sum(a != b for a, b in zip(here[0], there[0])) == 1


@pytest.mark.parametrize("code", [-1, 64, 1.0, "3", True, None])
def test_bad_code_fails(code):
    with pytest.raises(ValueError):
        pi_code.lines_of(code)
    with pytest.raises(ValueError):
        pi_code.walk(0, code)
    with pytest.raises(ValueError):
        pi_code.walk(code, 0)


def every_walk():
    for start in range(64):
        for stop in range(64):
            yield start, stop, pi_code.walk(start, stop)


def test_walk_ends_and_length():
    for start, stop, states in every_walk():
        assert states[0] == pi_code.lines_of(start)
        assert states[-1] == pi_code.lines_of(stop)
        distance = min((stop - start) % 64, (start - stop) % 64)
        assert len(states) - 1 >= distance
        assert len(states) - 1 <= distance + 4


def test_walk_changes_one_line_per_update():
    for _, _, states in every_walk():
        for before, after in zip(states, states[1:]):
            flat_before = before[0] + before[1]
            flat_after = after[0] + after[1]
            assert sum(a != b for a, b in zip(flat_before, flat_after)) == 1


def test_sign_changes_only_on_an_empty_pair():
    for _, _, states in every_walk():
        for before, after in zip(states, states[1:]):
            counts = (sum(before[0]), sum(after[0]))
            if before[1][0] != after[1][0]:
                assert counts == (16, 16)
            if before[1][1] != after[1][1]:
                assert counts == (0, 0)


def test_boundary_order_both_ways():
    up = pi_code.walk(15, 16)
    assert up[1] == (thermometer(16), (0, 0))
    assert up[2] == (thermometer(16), (1, 0))
    down = pi_code.walk(16, 15)
    assert down[1] == (thermometer(16), (0, 0))
    assert down[2] == (thermometer(15), (0, 0))
    wrap_up = pi_code.walk(63, 0)
    assert wrap_up[1] == (thermometer(0), (0, 1))
    wrap_down = pi_code.walk(0, 63)
    assert wrap_down[1] == (thermometer(0), (0, 1))
    assert wrap_down[2] == (thermometer(1), (0, 1))


def test_short_way_round():
    assert len(pi_code.walk(62, 1)) == 1 + 3 + 1
    assert len(pi_code.walk(1, 62)) == 1 + 3 + 1
    assert [pi_code.code_of(*state) for state in pi_code.walk(30, 34)] == [30, 31, 32, 32, 33, 34]
    assert [pi_code.code_of(*state) for state in pi_code.walk(34, 30)] == [34, 33, 32, 32, 31, 30]
    assert pi_code.walk(5, 5) == [pi_code.lines_of(5)]


def test_check_update_refuses_bad_updates():
    with pytest.raises(ValueError):
        pi_code.check_update(pi_code.lines_of(15), pi_code.lines_of(16))
    with pytest.raises(ValueError):
        pi_code.check_update((thermometer(15), (0, 0)), (thermometer(15), (1, 0)))
    with pytest.raises(ValueError):
        pi_code.check_update((thermometer(1), (1, 0)), (thermometer(1), (1, 1)))
    with pytest.raises(ValueError):
        pi_code.check_update(pi_code.lines_of(7), pi_code.lines_of(7))
    pi_code.check_update((thermometer(16), (0, 0)), (thermometer(16), (1, 0)))


def test_garbled_lines_fail():
    with pytest.raises(ValueError):
        pi_code.code_of((1,) + (0,) * 15, (0, 0))
    with pytest.raises(ValueError):
        pi_code.code_of(thermometer(3), (0, 2))
    with pytest.raises(ValueError):
        pi_code.code_of(thermometer(3)[1:], (0, 0))
