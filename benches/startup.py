#!/usr/bin/env python3
"""startup: whole circuit at 0 dBm into 100 kOhm, own search from reset, then settled figures."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from jiarect import bench, measure, operate, search, spice  # noqa: E402

RLOAD = 100e3
START = 8
WAIT = 2


def figures(setup, point, name):
    waves, drift, shift, ok = operate.settled_window(setup, point, name=name)
    time = waves["time"]
    end = time[-1]
    start = end - operate.WINDOW_CYCLES * spice.PERIOD
    vout = measure.mean(time, waves["VOUT"], start, end)
    load = measure.mean(time, waves["VOUT"] ** 2, start, end) / setup.rload
    available = measure.available_power(bench.SOURCE_PEAK, bench.SOURCE_R)
    s11, _ = measure.reflection_db(time, waves["port"], waves["i_port"], spice.FREQ,
                                   operate.WINDOW_CYCLES)
    return {"vout": vout, "eff": measure.efficiency_pct(load, available), "s11": s11,
            "drift": drift, "shift": shift, "ok": ok}


def main():
    # the reset code's operating point, every gate preset from the one-stage bench
    first = operate.find(bench.Setup(rload=RLOAD, code=START), vout=5.1, vpk=0.68,
                         name="op_start")
    # the RTL bench's longest search from code 8 makes 10 steps of 2 us after the wait
    result = search.run(first, START, rload=RLOAD, wait=WAIT, tmax=34e-6)
    print(f"search: codes {result['history']}, done {int(result['done'])}, "
          f"{result['strobes']} decisions, {result['time'] * 1e6:.1f} us", file=sys.stderr)
    if not result["done"]:
        print("startup: the search did not finish", file=sys.stderr)
        return 1
    final = result["final"]
    # the final code's operating point, then the window from its presets
    setup = bench.Setup(rload=RLOAD, code=final)
    point = operate.find(setup, vout=first.vout, vpk=first.vpk, name="op_final", iterations=3)
    print(f"code = {final}")
    print(f"done = {int(result['done'])}")
    print(f"search_us = {result['time'] * 1e6:.3f}")
    sys.stdout.flush()
    got = figures(setup, point, "window")
    print(f"vout_drift_pct = {got['drift']:.4f}")
    print(f"bias_shift_mv = {got['shift'] * 1e3:.3f}")
    if not got["ok"]:
        print("startup: not settled over the window; no figure printed", file=sys.stderr)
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
