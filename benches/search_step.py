#!/usr/bin/env python3
"""search_step: the whole circuit's first decided steps from three codes below and above the best.

The best code comes from a transistor sweep of the RF path at the run's corner (every code
preset from the settled reset-code point, its VOUT extrapolated over a short run). The logic
then starts three codes below the best and, in a second run, three codes above it, each from
its own settled point; both make the upward trial step first, which no comparison decides, so
only the moves after it are counted toward the best. The curvature of VOUT over five codes
around the best, and VOUT's creep over one 2 us hold of the settled code-8 point in the
search's own numerics, tell whether a decision can be trusted.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from jiarect import bench, measure, operate, search, spice  # noqa: E402

RLOAD = 100e3
DECISIONS = 1                   # one search step, as the row states
SWEEP_RUN = 0.45e-6
HOLD = 2e-6


def sweep(point, rload):
    """VOUT (extrapolated over a short run) and RF swing at every code, from settled presets."""
    out = []
    for code in range(16):
        setup = bench.Setup(rload=rload, code=code)
        waves = operate.simulate(setup, point, SWEEP_RUN, f"sweep{code}", core=True, tstart=0.0,
                                 light=True)
        time = waves["time"]
        span = operate.WINDOW_CYCLES * spice.PERIOD
        means = [measure.mean(time, waves["v(VOUT)"], end - span, end)
                 for end in (SWEEP_RUN / 3, 2 * SWEEP_RUN / 3, SWEEP_RUN)]
        out.append((aitken(*means), operate.swing(waves)))
    return out


def aitken(first, second, third):
    """Limit of a sequence converging geometrically; the last term where it does not."""
    d1, d2 = second - first, third - second
    if d1 == 0 or d2 / d1 <= 0 or d2 / d1 >= 0.95:
        return third
    return third - d2 * d2 / (d2 - d1)


def curvature(vouts, best):
    """a of VOUT = V0 - a (code - x)^2, fitted over the five codes around the best."""
    low = min(max(best - 2, 0), 11)
    codes = np.arange(low, low + 5)
    coefficients = np.polyfit(codes, [vouts[c] for c in codes], 2)
    return -coefficients[0]


def decided_moves(history, best):
    """Codes moved toward the best after the trial step, over the first decisions.

    history starts at the start code (the search's history from the reset's release); a
    history without the trial and a decided step after it fails.
    """
    if len(history) < 2 + DECISIONS:
        raise spice.SimulationError(f"code history {history} holds no decided step after the trial")
    moves = 0
    for before, after in list(zip(history, history[1:]))[1:1 + DECISIONS]:
        moves += abs(before - best) - abs(after - best)
    return moves


def hold(point, code):
    """VOUT's change over one 2 us hold at one code, whole circuit, the search's numerics.

    The hold is at the point's own code, so that a settled point leaves only the numerics'
    creep (and what is left of the point's own drift).
    """
    setup = bench.Setup(rload=RLOAD, code=code)
    waves = operate.simulate(setup, point, 0.2e-6 + HOLD, "hold", tstart=0.2e-6 - 2e-8,
                             numerics=search.NUMERICS, light=True)
    time = waves["time"]
    span = operate.WINDOW_CYCLES * spice.PERIOD
    first = measure.mean(time, waves["v(VOUT)"], 0.2e-6, 0.2e-6 + span)
    last = measure.mean(time, waves["v(VOUT)"], 0.2e-6 + HOLD - span, 0.2e-6 + HOLD)
    return last - first


def main():
    vout, vpk = bench.guess()
    start = operate.find(bench.Setup(rload=RLOAD, code=8), vout=vout, vpk=vpk, name="op8")
    points = sweep(start, RLOAD)
    vouts = [vout for vout, _ in points]
    best = max(range(16), key=lambda code: vouts[code])
    print("sweep: " + ", ".join(f"{code}: {v:.4f}" for code, v in enumerate(vouts)),
          file=sys.stderr)
    a = curvature(vouts, best)
    print(f"best_code = {best}")
    print(f"curvature_mv = {a * 1e3:.4f}")
    creep = hold(start, 8)
    # the point's own drift in its last round (RF path, 0.4 us) for comparison: at tt it
    # predicted the hold's change to 0.01 mV, at ss_cold and ff_hot it missed by 3.3 and 6.1 mV,
    # so it is printed, not subtracted
    residual = start.figures["drift"] * (HOLD - operate.WINDOW_CYCLES * spice.PERIOD)
    print(f"hold_creep_mv = {creep * 1e3:.4f}")
    print(f"hold_point_drift_mv = {residual * 1e3:.4f}")
    print(f"creep_over_curvature = {abs(creep) / a if a > 0 else float('inf'):.3f}")
    sys.stdout.flush()
    below, above = max(best - 3, 0), min(best + 3, 15)
    histories = {}
    for code, tag in ((below, "below"), (above, "above")):
        point = operate.find(bench.Setup(rload=RLOAD, code=code), name=f"op_{tag}", start=start)
        # the wait (shortened to 2 clocks), then one 2 us hold a decision, and 0.5 us for the
        # code to count as held: the trial step is set at the wait's end and the first decided
        # move at the trial's (2.11 and 4.11 us at every corner in the .ci/run of 80fb120, whose
        # 6.5 us runs went on to the next move, at 6.11 us, which the row does not count)
        tmax = (2 + 2 * DECISIONS) * 1e-6 + 0.5e-6
        histories[tag] = search.run(point, code, rload=RLOAD, wait=2, tmax=tmax,
                                    name=f"search_{tag}")["history"]
    print(f"from {below}: codes {histories['below']}; from {above}: codes {histories['above']}",
          file=sys.stderr)
    print(f"step_codes = {decided_moves(histories['below'], best)}")
    print(f"reverse_codes = {decided_moves(histories['above'], best)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"search_step: {error}", file=sys.stderr)
        sys.exit(2)
