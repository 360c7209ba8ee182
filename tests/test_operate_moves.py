"""The operating-point search's moves: the shared correction on the stages' stalled common part."""
from types import SimpleNamespace

import numpy as np

from jiarect import operate, preset

JAC = np.array([[-4e-9, 0.0], [0.0, -2.5e-9]])     # dI/dV of g and mid, A/V (250 and 400 MOhm)


def _case(g_currents, mid_current=0.0):
    nodes = {k: {"s": 0.45 * k, "g": 0.45 * k - 0.1, "mid": 0.45 * k + 0.18, "n1": 0.45 * k}
             for k in preset.STAGES}
    base = {"nodes": nodes, "swing": 0.74,
            "currents": {k: np.array([g_currents[k - 1], mid_current]) for k in preset.STAGES}}
    settled = {v: SimpleNamespace(jacobian=JAC) for v in set(preset.VARIANT.values())}
    point = SimpleNamespace(settled=settled)
    centre = operate.Balance(0.45, 0.74, np.array([0.1, 0.0, 0.0]), np.array([0.18, 0.0, 0.0]))
    return base, centre, point


def _own(current, k=0):
    return -current / JAC[k, k]


def _rounds(means, corrections=None, stage=3):
    """Corrections of one stage after each round with every gate at the given current."""
    corrections = {} if corrections is None else corrections
    out = []
    for current in means:
        base, centre, point = _case([current] * 10)
        operate._moves(base, centre, point, corrections)
        out.append(corrections[stage][0])
    return np.diff([0.0] + out)


def test_stalled_common_part_takes_the_shared_gain():
    # every gate's devices take 20, 19, 18 pA out of it: its own Newton step is
    # -(-20e-12) / -4e-9, 5 mV down; the third round, the mean having stalled (ratios 0.95),
    # takes the shared gain as well as the stage's own
    steps = _rounds([-20e-12, -19e-12, -18e-12])
    assert abs(steps[0] - operate.CORRECTION[0] * _own(-20e-12)) < 1e-9
    assert abs(steps[1] - operate.CORRECTION[0] * _own(-19e-12)) < 1e-9
    want = (operate.CORRECTION[0] + operate.COMMON_CORRECTION[0]) * _own(-18e-12)
    assert abs(steps[2] - want) < 1e-9
    assert steps[2] < 0                   # a gate that loses current moves down, not up


def test_no_shared_part_where_the_common_part_swings_or_turns():
    for means in ([-20e-12, -30e-12, -36e-12],      # growing (ratios 1.5, 1.2)
                  [-20e-12, -10e-12, -9e-12],       # falling fast, then stalled once
                  [-20e-12, +19e-12, +18e-12],      # turned
                  [+20e-12, -19e-12, -18e-12]):
        steps = _rounds(means)
        assert abs(steps[2] - operate.CORRECTION[0] * _own(means[2])) < 1e-9, means


def test_common_part_is_the_mean_not_one_stage():
    # stage 7 at 100, 95, 90 pA, the rest at zero: the mean is a tenth of stage 7's step, and
    # stage 1 takes it alone, in the third round
    corrections = {}
    for current in (-100e-12, -95e-12, -90e-12):
        currents = [0.0] * 10
        currents[6] = current
        base, centre, point = _case(currents)
        operate._moves(base, centre, point, corrections)
    assert abs(corrections[1][0] - operate.COMMON_CORRECTION[0] * _own(-90e-12) / 10) < 1e-9
    assert abs(corrections["common"][-1][0] - _own(-90e-12) / 10) < 1e-9


def test_mid_has_no_shared_part():
    corrections = {}
    for _ in range(3):
        base, centre, point = _case([0.0] * 10, mid_current=-10e-12)
        operate._moves(base, centre, point, corrections)
    assert abs(corrections[2][1] - 3 * operate.CORRECTION[1] * _own(-10e-12, 1)) < 1e-9
