#!/usr/bin/env python3
"""stress: largest voltage across any two terminals of every 1.8 V device and across every MIM.

Runs at one load (SIGNOFF_RLOAD), at the reset code unless named:
- power_up: every node and the control rail at 0 V, the rail ramped to VDD over 1 us with the RF
  already on;
- cold: the control rail at its operating point, the rectifier and VOUT at 0 V, the RF from zero;
- the gate bias preset at 0, 25, 50, 75 and 100 % of settled;
- a short run at every code from the settled presets;
- the code of largest RF swing held for 1 us from the same presets.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from jiarect import bench, measure, netlist, operate, preset, spice, stress  # noqa: E402

START = 8


def run_state(setup, entries, tstop, name, pairs_18v, pairs_mim, uic=False):
    m18, _ = stress.meas_lines(list(pairs_18v), "d")
    mmim, _ = stress.meas_lines(list(pairs_mim), "c")
    vectors = stress.saves(list(pairs_18v) + list(pairs_mim))
    ic = preset.ic_line(entries) if entries else ""
    deck = f"""jiarect whole circuit, terminal-pair stress
{bench.includes()}
{bench.top(setup)}
{ic}
{operate.COARSE[0]}
.save {vectors} v(RFIN) i(Vrf)
.control
set num_threads=1
tran 10p {tstop} 0 {operate.COARSE[1]}{' uic' if uic else ''}
{m18}
{mmim}
meas tran rfin_max max v(RFIN) from={tstop / 2}
meas tran rfin_min min v(RFIN) from={tstop / 2}
let swing_v = (rfin_max - rfin_min) / 2
print swing_v
.endc
.end
"""
    log = spice.run(deck, name, timeout=4 * 3600)
    device = stress.worst(log, list(pairs_18v), pairs_18v, "d")
    mim = stress.worst(log, list(pairs_mim), pairs_mim, "c")
    swing = spice.printed(log, ["swing_v"])["swing_v"]
    return {"name": name, "device": device, "mim": mim, "swing": swing}


def main():
    text = os.environ.get("SIGNOFF_RLOAD")
    if not text:
        print("stress: SIGNOFF_RLOAD is not set", file=sys.stderr)
        return 2
    rload = float(text)
    devs = stress.devices()
    pairs_18v = stress.pairs(netlist.devices_18v(devs))
    pairs_mim = stress.pairs(netlist.mims(devs))

    # starting guesses near the typical operating points
    vout, vpk = (5.1, 0.68) if rload < 300e3 else (10.0, 0.8)
    base = operate.find(bench.Setup(rload=rload, code=START), vout=vout, vpk=vpk, name="op_start",
                        tau=False)
    settled = base.settled
    cold = {node: 0.0 for node in bench.rf_presets(base.vout, settled, START) if "xbank" not in node}
    runs = []
    pool = ThreadPoolExecutor(3)
    # all at 0 V with sources that start at 0 V, so the initial state is consistent
    jobs = [pool.submit(run_state, bench.Setup(rload=rload, code=START, vdd_ramp=1e-6),
                        {}, 1.5e-6, "power_up", pairs_18v, pairs_mim, True),
            # the operating point with the RF at zero: rail up, rectifier and VOUT held at 0 V
            # (.ic, which also gives the stacked MIMs' inner nodes their only DC value)
            pool.submit(run_state, bench.Setup(rload=rload, code=START), cold, 2.0e-6,
                        "cold", pairs_18v, pairs_mim)]
    # each preset state reaches its peaks within the first hundred RF cycles
    for percent in (0, 25, 50, 75, 100):
        partial = type(settled)(**{**settled.__dict__, "gate": settled.gate * percent / 100})
        entries = bench.rf_presets(base.vout, partial, START)
        jobs.append(pool.submit(run_state, bench.Setup(rload=rload, code=START), entries,
                                0.25e-6, f"bias{percent}", pairs_18v, pairs_mim))
    for code in range(16):
        entries = bench.rf_presets(base.vout, settled, code)
        jobs.append(pool.submit(run_state, bench.Setup(rload=rload, code=code), entries,
                                0.25e-6, f"code{code}", pairs_18v, pairs_mim))
    runs = [job.result() for job in jobs]
    pool.shutdown()

    # the code of largest swing held for 1 us from the settled presets
    sweep = [r for r in runs if r["name"].startswith("code")]
    code = int(max(sweep, key=lambda r: r["swing"])["name"][4:])
    runs.append(run_state(bench.Setup(rload=rload, code=code),
                          bench.rf_presets(base.vout, settled, code), 1.0e-6,
                          f"held_code{code}", pairs_18v, pairs_mim))

    for r in runs:
        volts, device, pair = r["device"]
        print(f"{r['name']}: {volts:.3f} V on {device} {pair}; MIM {r['mim'][0]:.3f} V; "
              f"swing {r['swing']:.3f} V", file=sys.stderr)
    device = max(runs, key=lambda r: r["device"][0])
    mim = max(runs, key=lambda r: r["mim"][0])
    print(f"vpeak_v = {device['device'][0]:.4f}")
    print(f"vmim_v = {mim['mim'][0]:.4f}")
    print(f"widest_code = {code}")
    print(f"settled_vout_v = {base.vout:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, netlist.NetlistError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(2)
