"""The light load's one-stage figures: the load's step, the balance's stability, the pair's devices."""
import math

import numpy as np
import pytest

from jiarect import netlist, spice, stage
from jiarect.measure import MeasurementError


# stability of g and mid about their balance: C dx/dt = J x

def test_diagonal_pair_gives_each_node_its_own_rate():
    # 1 nS on 2 pF and 3 nS on 1 pF: rates -500 and -3000 1/s, the slow one 2 ms
    jacobian = np.diag([-1e-9, -3e-9])
    stable, rates = stage.stability(jacobian, [2e-12, 1e-12])
    assert stable
    assert sorted(rates.real) == pytest.approx([-3000.0, -500.0])
    assert stage.time_constant(jacobian, np.array([2e-12, 1e-12])) == pytest.approx(2e-3)


def test_coupled_pair_uses_the_eigenvalues():
    # g and mid pushing each other, still a stable pair: eigenvalues of
    # [[-2, 1], [0.5, -1]] nS on 1 pF each are (-3 -/+ sqrt(3)) / 2 x 1000 1/s
    jacobian = np.array([[-2e-9, 1e-9], [0.5e-9, -1e-9]])
    stable, rates = stage.stability(jacobian, [1e-12, 1e-12])
    assert stable
    assert sorted(rates.real) == pytest.approx([(-3 - math.sqrt(3)) / 2 * 1e3,
                                                (-3 + math.sqrt(3)) / 2 * 1e3])
    # the slow mode is far slower than either node alone (1 and 2 ms)
    assert stage.time_constant(jacobian, np.array([1e-12, 1e-12])) == pytest.approx(
        2 / (3 - math.sqrt(3)) * 1e-3)


def test_a_node_that_runs_away_is_not_stable():
    # a node whose current grows with its own voltage (a sign turned over)
    stable, rates = stage.stability(np.diag([1e-9, -3e-9]), [1e-12, 1e-12])
    assert not stable
    assert max(rates.real) == pytest.approx(1000.0)
    with pytest.raises(spice.SimulationError):
        stage.time_constant(np.diag([1e-9, -3e-9]), np.array([1e-12, 1e-12]))


def test_pair_whose_coupling_outweighs_its_nodes_is_not_stable():
    # each node alone returns, but together they push each other away (det < 0)
    stable, rates = stage.stability(np.array([[-1e-9, 2e-9], [2e-9, -1e-9]]), [1e-12, 1e-12])
    assert not stable
    assert max(rates.real) == pytest.approx(1000.0)


@pytest.mark.parametrize("jacobian, capacitance", [
    (np.diag([-1e-9, float("nan")]), [1e-12, 1e-12]),
    (np.diag([-1e-9, -1e-9]), [1e-12, 0.0]),
    (np.diag([-1e-9, -1e-9]), [1e-12, -1e-12]),
    (np.diag([-1e-9, -1e-9]), [1e-12]),
    (np.array([-1e-9, -1e-9]), [1e-12, 1e-12]),
    (np.diag([-1e-9, -1e-9]), [1e-12, float("inf")]),
])
def test_stability_fails_on_missing_or_garbled_input(jacobian, capacitance):
    with pytest.raises(MeasurementError):
        stage.stability(jacobian, capacitance)


# the step at which one stage's own current meets its share of the load

def linear_stage(open_step, slope):
    """A stage whose current falls linearly to zero at its open-circuit step (A, V)."""
    return lambda step: slope * (open_step - step)


def test_load_step_meets_the_load_line():
    # 0.3 mA/V to open circuit at 0.8 V against ten stages on 1 MOhm (10 uA/V):
    # 3e-4 (0.8 - s) = 1e-5 s at s = 0.24 / 0.31
    step, current, runs = stage.load_step(linear_stage(0.8, 3e-4), 1e6, 10, 0.70, 0.80)
    assert step == pytest.approx(0.24 / 0.31, abs=1e-4)
    assert current == pytest.approx(10 * step / 1e6, rel=0.01)
    assert runs <= 4
    # a ladder of five stages (half the load per stage) lands elsewhere
    five, _, _ = stage.load_step(linear_stage(0.8, 3e-4), 1e6, 5, 0.70, 0.80)
    assert five == pytest.approx(0.24 / 0.305, abs=1e-4)
    assert abs(five - step) > 2e-3


def test_load_step_on_a_steep_curved_stage():
    # an exponential stage current, nearly open circuit: 10 uA at 0.79 V
    def current(step):
        return 1e-4 * (math.exp((0.8 - step) / 0.03) - 1.0)
    step, _, _ = stage.load_step(current, 1e6, 10, 0.70, 0.80, limit=30)
    assert current(step) == pytest.approx(10 * step / 1e6, rel=0.02)
    assert step == pytest.approx(0.8 - 0.03 * math.log(1 + 0.1 * step), abs=2e-3)


def test_load_step_widens_a_bracket_that_misses():
    step, _, _ = stage.load_step(linear_stage(0.95, 3e-4), 1e6, 10, 0.70, 0.80)
    assert step == pytest.approx(0.95 * 3e-4 / 3.1e-4, abs=1e-4)
    step, _, _ = stage.load_step(linear_stage(0.62, 3e-4), 1e6, 10, 0.70, 0.80)
    assert step == pytest.approx(0.62 * 3e-4 / 3.1e-4, abs=1e-4)


def test_load_step_fails_without_an_answer():
    # a stage that never meets the load, one that gives a current that is not a number,
    # one whose answer lies beyond the runs allowed, and arguments out of order
    with pytest.raises(MeasurementError):
        stage.load_step(lambda step: -1e-6, 1e6, 10, 0.70, 0.80)
    with pytest.raises(MeasurementError):
        stage.load_step(lambda step: float("nan"), 1e6, 10, 0.70, 0.80)
    with pytest.raises(MeasurementError):
        stage.load_step(linear_stage(5.0, 3e-4), 1e6, 10, 0.70, 0.80, limit=6)
    with pytest.raises(MeasurementError):
        stage.load_step(linear_stage(0.8, 3e-4), 1e6, 10, 0.80, 0.70)
    with pytest.raises(MeasurementError):
        stage.load_step(linear_stage(0.8, 3e-4), 0.0, 10, 0.70, 0.80)


# the stage's own 1.8 V devices, whose pairs the light load's run scans

def test_stage_pairs_cover_the_thin_devices_only():
    devs = netlist.devices_18v(stage.stage_devices("sbg_stage"))
    names = sorted(path.rsplit(".", 1)[1] for path, _, _ in devs)
    assert names == ["xm1", "xm2", "xm3", "xm4", "xm5", "xm6"]
    # the light-load bleed is thick oxide, rated for its step
    every = {path.rsplit(".", 1)[1]: model for path, model, _ in stage.stage_devices("sbg_stage")}
    assert all(every[f"xm{k}"] == "sky130_fd_pr__nfet_g5v0d10v5" for k in (7, 8, 9, 10))
    # every variant shares the core's thin devices and adds none
    for variant in stage.VARIANTS[1:]:
        assert len(netlist.devices_18v(stage.stage_devices(variant))) == 6
