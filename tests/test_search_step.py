"""search_step's figures: decided moves after the trial step, the curvature over five codes."""
import importlib.util

import numpy as np
import pytest

from jiarect import spice
from conftest import ROOT


def _bench():
    spec = importlib.util.spec_from_file_location("search_step", ROOT / "benches" / "search_step.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


search_step = _bench()


def test_decided_step_toward_the_best_from_below():
    # trial 5 -> 6, then a decided step 6 -> 7 toward 8
    assert search_step.decided_moves([5, 6, 7], 8) == 1


def test_decided_step_back_from_above():
    # trial 11 -> 12 (away), then decided 12 -> 11 back toward 8
    assert search_step.decided_moves([11, 12, 11], 8) == 1


def test_the_trial_step_alone_is_not_counted():
    # an inverted comparator takes the search back below the start: a move away
    assert search_step.decided_moves([5, 6, 5], 8) == -1
    # a comparator stuck at "worse" from above walks on upward
    assert search_step.decided_moves([11, 12, 13], 8) == -1


def test_two_codes_count_twice():
    assert search_step.decided_moves([5, 6, 8], 8) == 2


def test_a_history_without_a_decision_fails():
    # stuck: the search never leaves the trial code (the history merges repeats)
    with pytest.raises(spice.SimulationError):
        search_step.decided_moves([5, 6], 8)
    with pytest.raises(spice.SimulationError):
        search_step.decided_moves([5], 8)
    with pytest.raises(spice.SimulationError):
        search_step.decided_moves([], 8)


def test_curvature_of_a_parabola():
    a, x = 1.3e-3, 7.3
    vouts = [4.6 - a * (c - x) ** 2 for c in range(16)]
    assert search_step.curvature(vouts, 7) == pytest.approx(a, rel=1e-6)
    # a valley (VOUT rising away from the code) reads negative, not as a peak
    assert search_step.curvature([-v for v in vouts], 7) == pytest.approx(-a, rel=1e-6)
    # the five codes stay inside 0..15 at both ends
    assert search_step.curvature(vouts, 0) == pytest.approx(a, rel=1e-6)
    assert search_step.curvature(vouts, 15) == pytest.approx(a, rel=1e-6)


def test_aitken_limit_of_a_geometric_approach():
    limit, ratio = 4.6, 0.5
    first, second, third = (limit - 0.01 * ratio ** k for k in range(3))
    assert search_step.aitken(first, second, third) == pytest.approx(limit, abs=1e-12)
    # no geometric approach (an overshoot): the last term
    assert search_step.aitken(1.0, 2.0, 1.5) == 1.5
    assert np.isfinite(search_step.aitken(1.0, 1.0, 1.0))
