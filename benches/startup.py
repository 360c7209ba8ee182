#!/usr/bin/env python3
"""startup: whole circuit at 0 dBm into 100 kOhm, its own search (from reset at tt), then settled figures."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from jiarect import bench, measure, operate, search, spice  # noqa: E402

RLOAD = 100e3
RESET = 8
# At tt the search starts from reset (code 8), as the row main_typical states. At ss_cold and
# ff_hot it starts at code 3, near the best of search_step's RF-path sweep (code 3 at ff_hot in
# the .ci/run of 32f7856, at tt in that of be39cbe; 2 at ss_cold and 3 at ff_hot in that of
# 80fb120; this bench runs no sweep of its own, which would cost sixteen runs): the walk from
# reset took 22 us of the whole circuit, about 40 CPU-minutes a corner, and the run at ff_hot in
# the .ci/run of be39cbe ran past its 90-minute limit beside the other runs
NEAR_BEST = 3
WAIT = 2


def figures(setup, point, name):
    """VOUT, efficiency and reflection over the last cycles of the whole circuit's window."""
    waves, check = operate.window(setup, point, name=name)
    time = waves["time"]
    end = time[-1]
    start = end - operate.WINDOW_CYCLES * spice.PERIOD
    vout = measure.mean(time, waves["v(VOUT)"], start, end)
    load = measure.mean(time, waves["v(VOUT)"] ** 2, start, end) / setup.rload
    available = measure.available_power(bench.SOURCE_PEAK, bench.SOURCE_R)
    s11, _ = measure.reflection_db(time, waves["v(port)"], waves["i_port"], spice.FREQ,
                                   operate.WINDOW_CYCLES)
    return {"vout": vout, "eff": measure.efficiency_pct(load, available), "s11": s11} | check


def main():
    start = RESET if spice.corner() == "tt" else NEAR_BEST
    print(f"start_code = {start}")
    # the start code's operating point
    vout, vpk = bench.guess()
    first = operate.find(bench.Setup(rload=RLOAD, code=start), vout=vout, vpk=vpk, name="op_start")
    # with the logic's wait shortened to 2 clocks: every node starts settled. At most the trial,
    # a return and a walk to the far end of the span, 2 us a hold, after the wait and the reset
    # release (from code 8 ten holds, within 26 us; from code 3 fourteen); the run stops at done
    holds = 2 + max(start, 15 - start)
    result = search.run(first, start, rload=RLOAD, wait=WAIT,
                        tmax=max(26e-6, (2 * holds + 2.5) * 1e-6))
    print(f"search: codes {result['history']}, done {int(result['done'])}, "
          f"{result['strobes']} decisions, {result['time'] * 1e6:.1f} us", file=sys.stderr)
    # the wait's creep and the trial step's change, for the record: no row reads them, so a
    # record without a held step after the trial is said and passed over
    try:
        steps = search.run_steps(result)
        print(f"creep_start_mv = {steps['creep'] * 1e3:.4f}")
        print(f"trial_start_mv = {steps['change'] * 1e3:.4f}")
    except spice.SimulationError as error:
        print(f"startup: no creep figure: {error}", file=sys.stderr)
    print(f"done = {int(result['done'])}")
    if not result["done"]:
        print("startup: the search did not finish", file=sys.stderr)
        return 1
    final = result["final"]
    print(f"code = {final}")
    print(f"search_us = {result['time'] * 1e6:.3f}")
    sys.stdout.flush()
    # the final code's operating point, continued from the reset code's, then the window
    setup = bench.Setup(rload=RLOAD, code=final)
    point = operate.find(setup, name="op_final", start=first)
    got = figures(setup, point, "window")
    stage, node, current, resistance, shift = got["worst"]
    print(f"search_rounds = {point.figures['rounds']}")
    print(f"window_runs = {got['rounds']}")
    print(f"vout_drift_pct = {got['drift_pct']:.4f}")
    print(f"bias_worst_stage = {stage}")
    print(f"bias_worst_pa = {current * 1e12:.3f}")
    print(f"bias_worst_mohm = {resistance * 1e-6:.1f}")
    print(f"bias_shift_mv = {shift * 1e3:.3f}")
    print(f"rfin_swing_v = {got['swing']:.4f}")
    if not got["ok"]:
        print(f"startup: not settled over the window (worst: stage {stage} {node}); no figure",
              file=sys.stderr)
        return 1
    print(f"vout_v = {got['vout']:.4f}")
    print(f"eff_pct = {got['eff']:.3f}")
    print(f"s11_db = {got['s11']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(2)
