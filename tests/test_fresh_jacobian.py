"""The bias nodes' Jacobian measured afresh at a settled point, and the resistances' comparison."""
import numpy as np
import pytest

from jiarect import spice, stage
from jiarect.measure import MeasurementError

# a stage's bias pair about its balance, A/V: g and mid each return, and push each other
JAC = np.array([[-4.0e-9, 1.5e-9], [1.0e-9, -3.0e-9]])
BALANCE = np.array([0.35, 0.60])      # g and mid at the balance, V
names = []


def fake_stage(monkeypatch, currents, held=1.0):
    """Replace the one-stage run: the ties hold each node at `held` of its source's move from
    the balance, and the devices give currents(x). Records every probe's (g, mid), and its
    name in `names`."""
    calls = []
    names.clear()

    def probe(name, vpk, step, gate, mid, n1, vin=0.0, dnw=None, gmin=1e-12,
              variant="sbg_stage", uic=False, moved=None):
        x = BALANCE + held * (np.array([gate, mid]) - BALANCE)
        calls.append(x)
        names.append(name)
        ig, imid = currents(x)
        return {"g": x[0], "mid": x[1], "n1": n1, "ig": ig, "imid": imid, "iout": -1e-6,
                "idnw": 0.0, "rf": 0.0, "stack": {}}

    monkeypatch.setattr(stage, "probe", probe)
    return calls


def settled_at(point):
    return stage.Settled(0.74, 0.465, point[0], point[1], 0.3, -1e-6, 0.0, np.eye(2))


def test_linear_pair_gives_its_jacobian_back(monkeypatch):
    calls = fake_stage(monkeypatch, lambda x: JAC @ (x - BALANCE))
    got = stage.fresh_jacobian(settled_at(BALANCE), "t")
    assert got == pytest.approx(JAC, rel=1e-9)
    # four probes, each node moved both ways by 10 mV about the settled point
    assert len(calls) == 4
    moves = np.array(calls) - BALANCE
    assert moves == pytest.approx(np.array([[0.01, 0], [-0.01, 0], [0, 0.01], [0, -0.01]]),
                                  abs=1e-12)


def test_ties_that_hold_short_of_their_source_are_taken_as_measured(monkeypatch):
    # the nodes reach only 80 % of each move: J comes from the nodes' own moves, not the sources'
    fake_stage(monkeypatch, lambda x: JAC @ (x - BALANCE), held=0.8)
    assert stage.fresh_jacobian(settled_at(BALANCE), "t") == pytest.approx(JAC, rel=1e-9)


def test_curved_pair_gives_the_slope_at_the_point_not_elsewhere(monkeypatch):
    # dI_g/dg = -4 nS - 20 nS/V x (g - 0.35): at g = 0.45 it is -6 nS
    def currents(x):
        d = x - BALANCE
        return JAC @ d + np.array([-10e-9 * d[0] ** 2, 0.0])

    fake_stage(monkeypatch, currents)
    got = stage.fresh_jacobian(settled_at(BALANCE + [0.1, 0.0]), "t")
    assert got[0, 0] == pytest.approx(-6.0e-9, rel=1e-6)
    assert got[1:, :] == pytest.approx(JAC[1:, :], rel=1e-9)
    assert got[0, 1] == pytest.approx(JAC[0, 1], rel=1e-9)


def test_ties_that_do_not_move_the_nodes_fail(monkeypatch):
    fake_stage(monkeypatch, lambda x: JAC @ (x - BALANCE), held=0.0)
    with pytest.raises(spice.SimulationError):
        stage.fresh_jacobian(settled_at(BALANCE), "t")


# the comparison of the settle's resistances with the fresh ones

def test_disagreement_known_answer():
    # 227 against 346 MOhm is 34.4 % low; 378 against 352 MOhm 7.4 % high
    got = stage.resistance_disagreement([227e6, 378e6], [346e6, 352e6])
    assert got == pytest.approx(1 - 227 / 346)


def test_disagreement_picks_the_worst_in_either_order():
    assert stage.resistance_disagreement([378e6, 227e6], [352e6, 346e6]) == pytest.approx(
        1 - 227 / 346)
    # a reading twice the fresh one is 1.0, half of it 0.5: high and low both count
    assert stage.resistance_disagreement([2e9, 1e9], [1e9, 1e9]) == pytest.approx(1.0)
    assert stage.resistance_disagreement([1e9, 0.5e9], [1e9, 1e9]) == pytest.approx(0.5)
    assert stage.resistance_disagreement([1e9, 1e9], [1e9, 1e9]) == 0.0


@pytest.mark.parametrize("reported, fresh", [
    ([1e9, float("nan")], [1e9, 1e9]),
    ([1e9, 1e9], [1e9, float("inf")]),
    ([1e9, 0.0], [1e9, 1e9]),
    ([1e9, 1e9], [-1e9, 1e9]),
    ([1e9], [1e9, 1e9]),
    ([], []),
    ([[1e9, 1e9]], [[1e9, 1e9]]),
])
def test_disagreement_fails_on_missing_or_garbled_input(reported, fresh):
    with pytest.raises(MeasurementError):
        stage.resistance_disagreement(reported, fresh)


# settle: the Jacobian it reports is the one at its settled point

def test_settle_on_a_linear_pair_returns_its_balance_and_jacobian(monkeypatch):
    fake_stage(monkeypatch, lambda x: JAC @ (x - BALANCE))
    got = stage.settle(0.74, 0.465, guess=(0.45, 0.55), name="t")
    assert (got.gate, got.mid) == pytest.approx(tuple(BALANCE), abs=1e-9)
    assert got.jacobian == pytest.approx(JAC, rel=1e-6)
    assert (got.r_gate, got.r_mid) == pytest.approx(tuple(stage.resistances(JAC)), rel=1e-9)


def curved(x):
    """Subthreshold-like pair: each node's own slope grows exponentially away from the balance,
    -1 nS at g's balance (e-fold 50 mV) and -2 nS at mid's (e-fold 100 mV)."""
    d = x - BALANCE
    return np.array([-1e-9 * 0.05 * np.expm1(d[0] / 0.05) + 0.5e-9 * d[1],
                     0.3e-9 * d[0] - 2e-9 * 0.1 * np.expm1(d[1] / 0.1)])


def central(x, step=stage.DELTA):
    return np.column_stack([(curved(x + [step, 0]) - curved(x - [step, 0])) / (2 * step),
                            (curved(x + [0, step]) - curved(x - [0, step])) / (2 * step)])


def test_settle_reports_the_jacobian_measured_at_its_point(monkeypatch):
    # from 130 mV above g's balance the Newton steps run on Broyden's updates; the updated
    # matrix there put mid's resistance at 380 MOhm against 533 MOhm about the settled point
    calls = fake_stage(monkeypatch, curved)
    got = stage.settle(0.74, 0.465, guess=(0.48, 0.50), name="t")
    x = np.array([got.gate, got.mid])
    step = stage.DELTA
    assert got.jacobian == pytest.approx(central(x), rel=1e-9)
    # the last four probes are the central differences about the point
    moves = np.array(calls[-4:]) - x
    assert moves == pytest.approx(np.array([[step, 0], [-step, 0], [0, step], [0, -step]]),
                                  abs=1e-12)
    assert got.r_mid == pytest.approx(532.7e6, rel=2e-3)
    # and the point is a balance on that Jacobian
    assert np.all(np.abs(stage.implied_shifts(got.jacobian, curved(x))) < stage.CONVERGED)


def test_settle_goes_on_where_the_fresh_jacobian_says_not_settled(monkeypatch):
    # from 50 and 100 mV above the balance the point that passes on the updated matrix does not
    # pass on the one measured about it: one more Newton step, then a fresh Jacobian there
    calls = fake_stage(monkeypatch, curved)
    got = stage.settle(0.74, 0.465, guess=(0.40, 0.70), name="t")
    fresh = [i for i, name in enumerate(names) if name.endswith("_f0p")]
    assert len(fresh) == 2
    first = np.array(calls[fresh[0]]) - [stage.DELTA, 0]
    assert not np.all(np.abs(stage.implied_shifts(central(first), curved(first)))
                      < stage.CONVERGED)
    assert "_f" not in names[fresh[0] + 4]       # a Newton probe after the first fresh one
    x = np.array([got.gate, got.mid])
    assert calls[-4] == pytest.approx(x + [stage.DELTA, 0], abs=1e-12)
    assert np.all(np.abs(stage.implied_shifts(got.jacobian, curved(x))) < stage.CONVERGED)
