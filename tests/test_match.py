"""The L-match's phasor algebra against cases with a known answer."""
import math

import pytest

from jiarect import bench, match

LOSSLESS = {"q": 1e12, "r_bond": 0.0}


def test_best_capacitance_cancels_the_source_susceptance():
    # lossless source side: Z_s = 50 + j omega (L_ext + L_bond), C_best = X / (R^2 + X^2) / omega
    x = match.OMEGA * (14.5e-9 + bench.L_BOND)
    expected = x / (50.0 ** 2 + x ** 2) / match.OMEGA
    assert match.best_capacitance(14.5e-9, **LOSSLESS) == pytest.approx(expected, rel=1e-9)
    # more inductance asks for less capacitance
    assert match.best_capacitance(17e-9) < match.best_capacitance(14.5e-9)


def test_conjugate_match_takes_the_available_power_and_reflects_nothing():
    c = match.best_capacitance(14.5e-9, **LOSSLESS)
    g = match.source_conductance(14.5e-9, **LOSSLESS)
    assert match.power_into(14.5e-9, g, c, **LOSSLESS) == pytest.approx(1e-3, rel=1e-9)
    assert match.reflection_db(14.5e-9, g, c, **LOSSLESS) < -100


def test_power_halves_where_the_detuning_equals_the_total_conductance():
    l_ext, g = 14.5e-9, 1 / 478
    c = match.best_capacitance(l_ext)
    gs = match.source_conductance(l_ext)
    best = match.power_into(l_ext, g, c)
    dc = (gs + g) / match.OMEGA
    for sign in (1, -1):
        assert match.power_into(l_ext, g, c + sign * dc) == pytest.approx(best / 2, rel=1e-9)
    assert best > match.power_into(l_ext, g, c + 1e-15)
    assert best > match.power_into(l_ext, g, c - 1e-15)


def test_curvature_is_the_fall_of_the_root_of_power_one_step_off():
    l_ext, g, lsb = 17e-9, 1 / 478, 10e-15
    c = match.best_capacitance(l_ext)
    fall = 1 - math.sqrt(match.power_into(l_ext, g, c + lsb) / match.power_into(l_ext, g, c))
    assert match.curvature_factor(l_ext, g, lsb) == pytest.approx(fall, rel=0.01)
    # the square of the step
    assert match.curvature_factor(l_ext, g, 2 * lsb) == pytest.approx(
        4 * match.curvature_factor(l_ext, g, lsb), rel=1e-9)


def test_figures_of_the_plan():
    # the plan's L-match figures: 1.34 pF at 14.5 nH, -9.6 dB at 478 Ohm, -11.9 dB at 17 nH
    assert match.best_capacitance(14.5e-9) == pytest.approx(1.34e-12, abs=0.01e-12)
    assert match.reflection_db(14.5e-9, 1 / 478, match.best_capacitance(14.5e-9)) == \
        pytest.approx(-9.6, abs=0.05)
    assert match.reflection_db(17e-9, 1 / 478, match.best_capacitance(17e-9)) == \
        pytest.approx(-11.95, abs=0.05)


@pytest.mark.parametrize("args", [(0.0, 1e-3, 1e-12), (-1e-9, 1e-3, 1e-12),
                                  (14.5e-9, -1e-3, 1e-12), (14.5e-9, 1e-3, -1e-12)])
def test_garbled_inputs_fail(args):
    with pytest.raises(ValueError):
        match.power_into(*args)
