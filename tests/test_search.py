"""The search's code history: codes held after the reset's release, glitches left out."""
import numpy as np
import pytest

from jiarect import search, spice


def record(segments, step=1e-9):
    """time, codes, rstn from (duration s, code, rstn level) segments."""
    time, codes, rstn = [], [], []
    t = 0.0
    for duration, code, level in segments:
        for _ in range(int(round(duration / step))):
            time.append(t)
            codes.append(code)
            rstn.append(level)
            t += step
    return np.array(time), np.array(codes), np.array(rstn)


def test_history_of_a_search():
    t, c, r = record([(20e-9, 0, 0.0), (2e-6, 8, 1.8), (2e-6, 9, 1.8), (2e-6, 8, 1.8),
                      (2e-6, 7, 1.8), (1e-6, 6, 1.8)])
    assert search.history(t, c, r) == [8, 9, 8, 7, 6]


def test_codes_before_reset_release_do_not_count():
    t, c, r = record([(1e-6, 0, 0.0), (1e-6, 8, 0.0), (2e-6, 8, 1.8), (2e-6, 7, 1.8)])
    assert search.history(t, c, r) == [8, 7]
    # the same record with the power-up code still on the drivers when reset is released
    t, c, r = record([(1e-6, 0, 1.8), (2e-6, 8, 1.8), (2e-6, 7, 1.8)])
    assert search.history(t, c, r) == [0, 8, 7]


def test_a_passing_code_does_not_count():
    # 8 to 7 passes 0 and 15 for 2 ns each
    t, c, r = record([(2e-6, 8, 1.8), (2e-9, 0, 1.8), (2e-9, 15, 1.8), (2e-6, 7, 1.8)])
    assert search.history(t, c, r) == [8, 7]
    # a code held a little longer than the hold counts
    t, c, r = record([(2e-6, 8, 1.8), (60e-9, 0, 1.8), (2e-6, 7, 1.8)])
    assert search.history(t, c, r) == [8, 0, 7]


def test_a_glitch_between_equal_codes_does_not_split_them():
    t, c, r = record([(2e-6, 6, 1.8), (3e-9, 0, 1.8), (2e-6, 6, 1.8), (1e-6, 7, 1.8)])
    assert search.history(t, c, r) == [6, 7]


def test_reset_never_released_fails():
    t, c, r = record([(2e-6, 8, 0.0)])
    with pytest.raises(spice.SimulationError):
        search.history(t, c, r)


def test_unequal_records_fail():
    t, c, r = record([(2e-6, 8, 1.8)])
    with pytest.raises(spice.SimulationError):
        search.history(t, c[:-1], r)
