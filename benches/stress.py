#!/usr/bin/env python3
"""stress: largest voltage across any two terminals of every 1.8 V device and across every MIM.

Runs at one load (SIGNOFF_RLOAD), at the reset code unless named. Whole circuit:
- power_up: every node and the control rail at 0 V, the rail ramped to VDD over 1 us with the RF
  already on;
- cold: the control rail at its operating point, the rectifier and VOUT at 0 V, the RF from zero;
- the code of largest RF swing held from the settled operating point.
RF path alone (its devices only; the rest of the circuit does not see the gate bias or the code):
- the gate bias preset at 0, 25, 50, 75 and 100 % of settled;
- a short run at every code from the settled presets, for the swing.
The 1 MOhm point is reached from the 100 kOhm one through 200 and 450 kOhm, each settled.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from jiarect import bench, measure, netlist, operate, preset, spice, stress  # noqa: E402

START = 8


def run_state(setup, entries, tstop, name, pairs_18v, pairs_mim, core=False, uic=False,
              numerics=operate.COARSE):
    m18, _ = stress.meas_lines(list(pairs_18v), "d")
    mmim, _ = stress.meas_lines(list(pairs_mim), "c")
    vectors = stress.saves(list(pairs_18v) + list(pairs_mim))
    ic = preset.ic_line(entries) if entries else ""
    body = operate.core_body(setup) if core else operate.whole_body(setup)
    deck = f"""{body}
{ic}
{numerics[0]}
.save {vectors} v(RFIN)
.control
set num_threads=1
tran 10p {tstop} 0 {numerics[1]}{' uic' if uic else ''}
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


def operating_point(rload):
    """The settled point at the reset code; light loads by continuation in load steps."""
    vout, vpk = bench.guess()
    point = operate.find(bench.Setup(rload=100e3, code=START), vout=vout, vpk=vpk, name="op100k")
    previous = 100e3
    for step_load in (200e3, 450e3, 1e6):
        if step_load > rload:
            break
        # VOUT grows with the load, though less than at constant efficiency (root of the ratio)
        vout = point.vout * (step_load / previous) ** 0.4
        point = operate.find(bench.Setup(rload=step_load, code=START), vout=vout,
                             name=f"op{int(step_load / 1e3)}k", start=point)
        previous = step_load
    return point


def main():
    text = os.environ.get("SIGNOFF_RLOAD")
    if not text:
        print("stress: SIGNOFF_RLOAD is not set", file=sys.stderr)
        return 2
    rload = float(text)
    whole = stress.devices()
    core = stress.core_devices()
    pairs = {"whole": (stress.pairs(netlist.devices_18v(whole)), stress.pairs(netlist.mims(whole))),
             "core": (stress.pairs(netlist.devices_18v(core)), stress.pairs(netlist.mims(core)))}

    point = operating_point(rload)
    print(f"settled: VOUT {point.vout:.4f} V, swing {point.vpk:.4f} V, worst bias shift "
          f"{point.figures['worst'][4] * 1e3:+.2f} mV", file=sys.stderr)
    runs = []
    # all at 0 V with sources that start at 0 V, so the initial state is consistent
    runs.append(run_state(bench.Setup(rload=rload, code=START, vdd_ramp=1e-6), {}, 1.2e-6,
                          "power_up", *pairs["whole"], uic=True, numerics=search_numerics()))
    # the operating point with the RF at zero: rail up, rectifier and VOUT held at 0 V
    # (.ic, which also gives the stacked MIMs' inner nodes their only DC value)
    cold = {node: 0.0 for node in bench.rf_presets(point, START) if "xbank" not in node}
    runs.append(run_state(bench.Setup(rload=rload, code=START), cold, 1.5e-6, "cold",
                          *pairs["whole"], numerics=search_numerics()))
    # each preset state reaches its peaks within the first hundred RF cycles
    for percent in (0, 25, 50, 75, 100):
        setup = bench.Setup(rload=rload, code=START)
        entries = operate.presets(setup, point, True, gate_scale=percent / 100)
        runs.append(run_state(setup, entries, 0.25e-6, f"bias{percent}", *pairs["core"], core=True))
    for code in range(16):
        setup = bench.Setup(rload=rload, code=code)
        runs.append(run_state(setup, operate.presets(setup, point, True), 0.25e-6, f"code{code}",
                              *pairs["core"], core=True))

    # the code of largest swing held in the whole circuit from the settled presets
    sweep = [r for r in runs if r["name"].startswith("code")]
    code = int(max(sweep, key=lambda r: r["swing"])["name"][4:])
    setup = bench.Setup(rload=rload, code=code)
    runs.append(run_state(setup, operate.presets(setup, point, False), 0.6e-6,
                          f"held_code{code}", *pairs["whole"], numerics=search_numerics()))

    for r in runs:
        volts, device, pair = r["device"]
        print(f"{r['name']}: {volts:.3f} V on {device} {pair}; MIM {r['mim'][0]:.3f} V; "
              f"swing {r['swing']:.3f} V", file=sys.stderr)
    device = max(runs, key=lambda r: r["device"][0])
    mim = max(runs, key=lambda r: r["mim"][0])
    print(f"vpeak_v = {device['device'][0]:.4f}")
    print(f"vmim_v = {mim['mim'][0]:.4f}")
    print(f"widest_code = {code}")
    print(f"settled_vout_v = {point.vout:.4f}")
    print(f"settled_swing_v = {point.vpk:.4f}")
    print(f"settled_bias_shift_mv = {point.figures['worst'][4] * 1e3:.3f}")
    return 0


def search_numerics():
    from jiarect import search
    return search.NUMERICS


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, netlist.NetlistError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(2)
