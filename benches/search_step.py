#!/usr/bin/env python3
"""search_step: the whole circuit's first decided steps from three codes below and above the best.

The best code comes from a transistor sweep at the run's corner (every code preset from the
settled start, its VOUT extrapolated over a short run). The logic then starts three codes
below the best and, in a second run, three codes above it; both make the upward trial step
first, which no comparison decides, so only the moves after it are counted toward the best.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from jiarect import bench, measure, operate, search, spice, stage  # noqa: E402

RLOAD = 100e3
DECISIONS = 1                   # one search step, as the row states


def sweep(point, rload):
    """VOUT (extrapolated over a short run) and RF swing at every code, from settled presets."""
    def one(code):
        setup = bench.Setup(rload=rload, code=code)
        waves = operate.simulate(setup, point.vout, point.settled, 0.8e-6, f"sweep{code}",
                                 core=True)
        ends = (0.4e-6, 0.6e-6, 0.8e-6)
        return (operate.aitken(*operate.means(waves, ends, "VOUT")),
                operate._swings(waves, (0.8e-6,))[0])
    with ThreadPoolExecutor(3) as pool:
        return list(pool.map(one, range(16)))


def decided_moves(history, best):
    """Codes moved toward the best after the trial step, over the first decisions."""
    moves = 0
    for before, after in list(zip(history, history[1:]))[1:1 + DECISIONS]:
        moves += abs(before - best) - abs(after - best)
    return moves


def main():
    start = operate.find(bench.Setup(rload=RLOAD, code=8), vout=5.1, vpk=0.68, name="op8",
                         tau=False)
    points = sweep(start, RLOAD)
    vouts = [vout for vout, _ in points]
    best = max(range(16), key=lambda code: vouts[code])
    print("sweep: " + ", ".join(f"{code}: {v:.4f}" for code, v in enumerate(vouts)),
          file=sys.stderr)
    below, above = max(best - 3, 0), min(best + 3, 15)
    steps = [abs(vouts[code] - vouts[code + 1]) * 1e3 for code in range(15)]
    near = [steps[code] for code in (best - 1, best) if 0 <= code < 15]
    print(f"adjacent_mv = {min(near):.3f}")

    def climb(code, tag):
        # the gates settled at this code's own swing and step
        vout, swing = points[code]
        settled = stage.settle(swing, vout / 10, name=f"st_{tag}", guess=start.settled.gate,
                               tau=False)
        point = operate.Point(vout, swing, settled)
        # trial step, then the decisions; the wait is shortened to 2 clocks
        tmax = (2 + 2 * (2 + DECISIONS)) * 1e-6 + 0.5e-6
        return search.run(point, code, rload=RLOAD, wait=2, tmax=tmax, name=f"search_{tag}")

    with ThreadPoolExecutor(2) as pool:
        low, high = pool.map(lambda args: climb(*args), ((below, "below"), (above, "above")))
    print(f"from {below}: codes {low['history']}; from {above}: codes {high['history']}",
          file=sys.stderr)
    print(f"best_code = {best}")
    print(f"step_codes = {decided_moves(low['history'], best)}")
    print(f"reverse_codes = {decided_moves(high['history'], best)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"search_step: {error}", file=sys.stderr)
        sys.exit(2)
