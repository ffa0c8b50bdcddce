"""Lock bench settle rule and error count tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import lane  # noqa: E402
import lock  # noqa: E402
import measure  # noqa: E402

WORD = lock.WORD_TIME


def acquisition(walk=30, settled=40, start=45.0, step=-0.5):
    """Edge codes that walk one way for walk words, then dither about a fixed phase, at 0 ppm."""
    codes = [start + step * index for index in range(walk)]
    codes += [codes[-1] + (index % 2) for index in range(settled)]
    count = len(codes)
    early = np.array([0] * walk + [6] * settled, dtype=float)
    late = np.array([12] * walk + [5] * settled, dtype=float)
    return np.floor(np.array(codes)) % 64, early, late, np.arange(count) * WORD


def test_settle_starts_where_the_codes_stop_walking():
    codes, early, late, elapsed = acquisition()
    clean = np.ones(codes.size, dtype=bool)
    # The walk's last seven words (codes 33 down to 30) lie within 3 codes of the dither.
    assert lock.settle_index(clean, codes, elapsed, ppm=0.0) == 23
    assert lock.settle_index(clean, codes, elapsed, ppm=0.0, span=1.0) == 27


def test_settle_waits_for_clean_words():
    codes, early, late, elapsed = acquisition()
    clean = np.ones(codes.size, dtype=bool)
    clean[35] = False
    assert lock.settle_index(clean, codes, elapsed, ppm=0.0) == 36
    clean[36:] = False
    assert lock.settle_index(clean, codes, elapsed, ppm=0.0) is None


def test_walking_codes_never_settle():
    codes, early, late, elapsed = acquisition()
    clean = np.ones(codes.size, dtype=bool)
    walking = (45 - 0.5 * np.arange(codes.size)) % 64
    assert lock.settle_index(clean, np.floor(walking), elapsed, ppm=0.0) is None


def test_settle_refers_the_codes_to_the_drifting_data():
    # at +400 ppm a settled loop walks down 0.41 codes a word with the data
    count = 60
    elapsed = np.arange(count) * WORD
    drift = elapsed * 400e-6 / lane.CODE_STEP
    codes = np.floor(20 - drift + 0.5 * (np.arange(count) % 2)) % 64
    clean = np.ones(count, dtype=bool)
    assert lock.settle_index(clean, codes, elapsed, ppm=400.0) == 0
    # the same codes, judged without the drift, walk 6.6 codes in 16 words
    assert lock.settle_index(clean, codes, elapsed, ppm=0.0) is None
    # and a loop that does not follow the data walks against it
    assert lock.settle_index(clean, np.full(count, 20.0), elapsed, ppm=400.0) is None


def test_settle_refuses_unequal_lengths():
    codes, early, late, elapsed = acquisition()
    with pytest.raises(measure.MeasureError):
        lock.settle_index(np.ones(codes.size - 1, dtype=bool), codes, elapsed)


def test_early_share_counts_both_sides():
    assert lock.early_share([3, 1], [1, 3]) == pytest.approx(0.5)
    assert lock.early_share([6, 0], [1, 1]) == pytest.approx(0.75)
    assert lock.early_share([1, 1], [6, 0]) == pytest.approx(0.25)
    with pytest.raises(measure.MeasureError):
        lock.early_share([0, 0], [0, 0])


def test_walk_takes_out_the_wraps():
    assert list(lock.unwrap_walk([62, 63, 0, 1, 0, 63])) == [62, 63, 64, 65, 64, 63]
    assert list(lock.unwrap_walk([1, 0, 63, 62])) == [1, 0, -1, -2]
    assert lock.unwrap_walk([]).size == 0


def test_errors_after_settling_take_the_better_pair_order():
    sent = measure.prbs7(300, seed=lane.PRBS_SEED)
    received = np.concatenate([[0, 1, 1], sent])
    wrong = received.copy()
    wrong[3 + 200] ^= 1
    wrong[3 + 250] ^= 1
    first_errors, _, latency = lock.errors_after(sent, {("d0", "d1"): wrong, ("d1", "d0"): received[::-1]}, 100, 180)
    assert first_errors == 2 and latency == 3
    # the errors lie before the window, so none are counted there
    assert lock.errors_after(sent, {("d0", "d1"): wrong, ("d1", "d0"): received[::-1]}, 20, 150)[0] == 0
    # the other order is taken where it is the better one
    assert lock.errors_after(sent, {("d0", "d1"): received[::-1], ("d1", "d0"): wrong}, 100, 180)[0] == 2
