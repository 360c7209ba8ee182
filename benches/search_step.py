#!/usr/bin/env python3
"""search_step: the whole circuit's first decided steps from three codes below and above the best.

The best code comes from a transistor sweep of the RF path at the run's corner around the
reset code's settled point (each code preset from that point, its VOUT extrapolated over a short
run), walked toward the larger VOUT until the best has two swept codes on each side, not over
all sixteen codes. The logic then starts three codes below the best and, in a second run, three
codes above it, each from its own settled point, with its wait shortened to two clocks; both
make the upward trial step first, which no comparison decides, so only the moves after it are
counted toward the best. Each search's own wait at its start code gives VOUT's creep over one
hold, and its trial step gives the curvature a as the search sees it (VOUT's change over the
2 us after a one-code step from a settled point, the creep taken out).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from jiarect import bench, measure, operate, search, spice  # noqa: E402

RLOAD = 100e3
RESET = 8
DECISIONS = 1                   # one search step, as the row states
SWEEP_RUN = 0.45e-6
SIDE = 2                        # swept codes on each side of the best
# the sampler's and comparator's offset referred to dVOUT, the largest size of mean +/- 3 sigma
# of the 30 fixed-seed samples at any corner (comparator bench, schematic): benches share no
# results, so the figure is typed in from that run: +2.60 mV, the top of mean + 3 sigma at
# ss_cold (signoff sim of 127d1c1; -2.50 to +2.60 mV there, -2.33 to +2.58 mV at ff_hot and
# -1.34 to +1.44 mV at tt)
OFFSET_3SIGMA = 2.60e-3


def sweep_run(point, code, rload):
    """VOUT at one code (extrapolated over a short run) from the settled presets."""
    setup = bench.Setup(rload=rload, code=code)
    waves = operate.simulate(setup, point, SWEEP_RUN, f"sweep{code}", core=True, tstart=0.0,
                             light=True)
    time = waves["time"]
    span = operate.WINDOW_CYCLES * spice.PERIOD
    means = [measure.mean(time, waves["v(VOUT)"], end - span, end)
             for end in (SWEEP_RUN / 3, 2 * SWEEP_RUN / 3, SWEEP_RUN)]
    return aitken(*means)


def sweep(measure_code, first=RESET, side=SIDE):
    """VOUT by code, swept from `first` toward the larger VOUT until the best has `side` swept
    codes on each side (or the span's end); measure_code(code) gives one code's VOUT."""
    vouts = {}
    for code in (first, first - 1, first + 1):
        if 0 <= code <= 15:
            vouts[code] = measure_code(code)
    while True:
        best = max(vouts, key=vouts.get)
        missing = [best + sign * offset for offset in range(1, side + 1) for sign in (-1, 1)
                   if 0 <= best + sign * offset <= 15 and best + sign * offset not in vouts]
        if not missing:
            return vouts
        vouts[missing[0]] = measure_code(missing[0])


def aitken(first, second, third):
    """Limit of a sequence converging geometrically; the last term where it does not."""
    d1, d2 = second - first, third - second
    if d1 == 0 or d2 / d1 <= 0 or d2 / d1 >= 0.95:
        return third
    return third - d2 * d2 / (d2 - d1)


def curvature(vouts, best):
    """a of VOUT = V0 - a (code - x)^2, fitted over the swept codes within two of the best."""
    codes = [c for c in sorted(vouts) if abs(c - best) <= SIDE]
    if len(codes) < 3:
        raise measure.MeasurementError(f"too few swept codes around {best} for a curvature")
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


def seen_curvature(change, creep, start, best):
    """a from the trial step start -> start + 1 of a search: VOUT = V0 - a (code - best)^2 moves
    by -a (2 (start - best) + 1) over the step, on top of the creep."""
    return -(change - creep) / (2 * (start - best) + 1)


def budget_margin(curvatures, offset, creeps, tails):
    """2a - (offset + creep + tail): what the step into the one-code band gains against all that
    can swing one comparison, with a the smallest curvature the searches saw and the creep and
    the previous step's tail the largest in size. Below zero the budget is not met."""
    if offset < 0:
        raise measure.MeasurementError("an offset bound is a size, not a signed value")
    return (2 * min(curvatures) - offset - max(abs(c) for c in creeps)
            - max(abs(t) for t in tails))


def creep_ratio(creeps, curvatures):
    """The largest creep over one hold against the smallest curvature the searches saw."""
    a = min(curvatures)
    if a <= 0:
        return float("inf")
    return max(abs(c) for c in creeps) / a


def main():
    vout, vpk = bench.guess()
    start = operate.find(bench.Setup(rload=RLOAD, code=RESET), vout=vout, vpk=vpk, name="op8")
    vouts = sweep(lambda code: sweep_run(start, code, RLOAD))
    best = max(vouts, key=vouts.get)
    print("sweep: " + ", ".join(f"{code}: {vouts[code]:.4f}" for code in sorted(vouts)),
          file=sys.stderr)
    print(f"best_code = {best}")
    print(f"swept_codes = {len(vouts)}")
    print(f"sweep_curvature_mv = {curvature(vouts, best) * 1e3:.4f}")
    sys.stdout.flush()

    below, above = max(best - 3, 0), min(best + 3, 15)
    histories, creeps, curvatures, tails = {}, {}, {}, {}
    for code, tag in ((below, "below"), (above, "above")):
        point = operate.find(bench.Setup(rload=RLOAD, code=code), name=f"op_{tag}", start=start)
        # the wait (2 clocks), the trial step's hold and the first decided move's, each 2 us,
        # and 0.5 us for the code to count as held: the trial step is set at the wait's end and
        # the first decided move at the trial's (2.11 and 4.11 us at every corner in the
        # .ci/run of 80fb120)
        tmax = (2 + 2 * DECISIONS) * 1e-6 + 0.5e-6
        result = search.run(point, code, rload=RLOAD, wait=2, tmax=tmax, name=f"search_{tag}")
        histories[tag] = result["history"]
        print(f"search from {code}: codes {result['history']}", file=sys.stderr)
        # the creep and the curvature need a held step after the trial; a search that ended on
        # its trial step gives none, which the creep's row then misses
        try:
            steps = search.run_steps(result)
        except spice.SimulationError as error:
            print(f"search_step: no creep figure from {code}: {error}", file=sys.stderr)
            continue
        creeps[tag] = steps["creep"]
        tails[tag] = steps["tail"]
        curvatures[tag] = seen_curvature(steps["change"], steps["creep"], code, best)
        print(f"search from {code}: creep over the wait {steps['creep'] * 1e3:+.4f} mV a hold, "
              f"trial step {steps['change'] * 1e3:+.4f} mV, a {curvatures[tag] * 1e3:.4f} mV",
              file=sys.stderr)
        print(f"creep_{tag}_mv = {steps['creep'] * 1e3:.4f}")
        print(f"trial_{tag}_mv = {steps['change'] * 1e3:.4f}")
        print(f"tail_{tag}_mv = {steps['tail'] * 1e3:.4f}")
        sys.stdout.flush()
    print(f"step_codes = {decided_moves(histories['below'], best)}")
    print(f"reverse_codes = {decided_moves(histories['above'], best)}")
    if len(creeps) == 2:
        print(f"curvature_mv = {min(curvatures.values()) * 1e3:.4f}")
        print(f"creep_over_curvature = {creep_ratio(creeps.values(), curvatures.values()):.4f}")
        margin = budget_margin(curvatures.values(), OFFSET_3SIGMA, creeps.values(),
                               tails.values())
        print(f"search_budget_mv = {margin * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"search_step: {error}", file=sys.stderr)
        sys.exit(2)
