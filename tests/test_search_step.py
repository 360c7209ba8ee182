"""search_step's figures: decided moves after the trial step, the sweep, the curvature and the creep."""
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
    vouts = {c: 4.6 - a * (c - x) ** 2 for c in range(16)}
    assert search_step.curvature(vouts, 7) == pytest.approx(a, rel=1e-6)
    # a valley (VOUT rising away from the code) reads negative, not as a peak
    assert search_step.curvature({c: -v for c, v in vouts.items()}, 7) == pytest.approx(-a, rel=1e-6)
    # the codes stay inside 0..15 at both ends
    assert search_step.curvature(vouts, 0) == pytest.approx(a, rel=1e-6)
    assert search_step.curvature(vouts, 15) == pytest.approx(a, rel=1e-6)
    # too few codes around the best
    with pytest.raises(Exception):
        search_step.curvature({6: 4.0, 7: 4.1}, 7)


def test_sweep_walks_to_the_best_and_stops():
    for x in (3.2, 12.6):
        calls = []

        def vout(code, x=x):
            calls.append(code)
            return 4.6 - 1e-3 * (code - x) ** 2

        got = search_step.sweep(vout)
        best = max(got, key=got.get)
        assert best == round(x)
        # two codes on each side of the best, and not every code of the span
        assert all(best + d in got for d in (-2, -1, 1, 2))
        assert len(got) < 16
        assert len(calls) == len(set(calls))


def test_sweep_at_the_span_end():
    got = search_step.sweep(lambda code: 4.6 - 1e-3 * code ** 2)
    assert max(got, key=got.get) == 0
    assert {0, 1, 2} <= set(got)


def test_curvature_as_the_search_sees_it():
    a, best = 1.5e-3, 6
    # from three below, the trial 3 -> 4 gains 5 a; from three above, 9 -> 10 loses 7 a
    for start in (3, 9):
        step = -a * ((start + 1 - best) ** 2 - (start - best) ** 2)
        assert search_step.seen_curvature(step + 0.2e-3, 0.2e-3, start, best) == \
            pytest.approx(a, rel=1e-9)
    # the creep is taken out with its sign: a creep that looks like gain is not counted
    assert search_step.seen_curvature(5 * a, 1e-3, 3, best) == pytest.approx(a - 0.2e-3, rel=1e-9)
    # a trial step that loses from below reads a negative curvature
    assert search_step.seen_curvature(-5 * a, 0.0, 3, best) < 0


def test_creep_ratio_takes_the_worst_both_ways():
    assert search_step.creep_ratio([-0.3e-3, 0.1e-3], [1.5e-3, 0.9e-3]) == pytest.approx(1 / 3)
    assert search_step.creep_ratio([0.1e-3, -0.3e-3], [0.9e-3, 1.5e-3]) == pytest.approx(1 / 3)
    assert search_step.creep_ratio([0.1e-3], [-0.5e-3, 1e-3]) == float("inf")


def test_aitken_limit_of_a_geometric_approach():
    limit, ratio = 4.6, 0.5
    first, second, third = (limit - 0.01 * ratio ** k for k in range(3))
    assert search_step.aitken(first, second, third) == pytest.approx(limit, abs=1e-12)
    # no geometric approach (an overshoot): the last term
    assert search_step.aitken(1.0, 2.0, 1.5) == 1.5
    assert np.isfinite(search_step.aitken(1.0, 1.0, 1.0))


def test_budget_margin_takes_the_worst_of_each_both_ways():
    # a of 0.9 and 1.5 mV seen, creeps -0.3 / +0.1 mV, tails +0.05 / -0.2 mV, offset 1.0 mV:
    # 2 x 0.9 - 1.0 - 0.3 - 0.2 = 0.3 mV, whatever the order
    got = search_step.budget_margin([1.5e-3, 0.9e-3], 1.0e-3, [-0.3e-3, 0.1e-3], [0.05e-3, -0.2e-3])
    assert got == pytest.approx(0.3e-3, abs=1e-12)
    got = search_step.budget_margin([0.9e-3, 1.5e-3], 1.0e-3, [0.1e-3, -0.3e-3], [-0.2e-3, 0.05e-3])
    assert got == pytest.approx(0.3e-3, abs=1e-12)
    # a negative curvature seen leaves the budget short
    assert search_step.budget_margin([-0.5e-3, 1e-3], 0.5e-3, [0.0], [0.0]) < 0


def test_budget_margin_needs_an_offset_bound():
    with pytest.raises(Exception):
        search_step.budget_margin([1e-3], None, [0.0], [0.0])
    with pytest.raises(Exception):
        search_step.budget_margin([1e-3], -1e-3, [0.0], [0.0])
    with pytest.raises(Exception):
        search_step.budget_margin([], 1e-3, [0.0], [0.0])
