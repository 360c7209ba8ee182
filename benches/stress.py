#!/usr/bin/env python3
"""stress: largest voltage across any two terminals of every 1.8 V device and across every MIM.

Runs at one load (SIGNOFF_RLOAD), at the reset code unless named. Whole circuit:
- power_up: every node and the control rail at 0 V, the rail ramped to VDD over 1 us with the RF
  already on;
- cold: the control rail at its operating point, the rectifier and VOUT at 0 V, the RF from zero;
- the code of largest RF swing held from the settled operating point;
- at 100 kOhm, the load stepped to 1 MOhm 0.2 us after the settled start (the logic's lines
  as after done: RST_S and AZ high, STB low), run 2.5 us on;
- the RF faded out for 1 us and back (50 ns edges) from the settled point at the run's load.
RF path alone (its devices only; the rest of the circuit does not see the gate bias or the code):
- the gate bias preset at 0, 25, 50, 75 and 100 % of settled;
- a short run at every code from the settled presets, for the swing.
At L_ext + 20 % (the specification's inductance range; the swing grows with it), the point is
settled again by continuation and the RF path runs at every code, the code of widest swing then
held in the whole circuit: vpeak_lhigh_v and vmim_lhigh_v, a row of the project's own.
The 1 MOhm point is reached from the 100 kOhm one through 200 and 450 kOhm, each settled.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from jiarect import bench, measure, netlist, operate, preset, spice, stress  # noqa: E402

START = 8
L_HIGH = 1.2
# rounds a load step's continuation may take: in the .ci/runs of 32f7856, be39cbe and 80fb120
# the step to 200 kOhm never settled in sixteen (tt 15.7 mV and ff_hot 60 mV off after sixteen
# in 80fb120; notes: chain-operating-point), while each such 1 MOhm run held a core for about
# 21 minutes ahead of the sign-off's later runs; eight keep the attempt and cut about 7 of them
LOAD_STEP_ROUNDS = 8
STEP_AT = 0.2e-6
STEP_RUN = 2.7e-6
FADE = (0.2e-6, 1.2e-6)
FADE_RUN = 2.2e-6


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
                             name=f"op{int(step_load / 1e3)}k", start=point,
                             rounds=LOAD_STEP_ROUNDS)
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
    cold = {node: 0.0 for node in bench.rf_presets(point)}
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
    held = widest_held(rload, point, runs, "", pairs)
    runs += held

    # events after done: the load steps to 1 MOhm, and the RF fades and returns
    if rload < 1e6:
        setup = bench.Setup(rload=1e6, code=START,
                            extra=bench.load_step(STEP_AT, rload, 1e6))
        runs.append(run_state(setup, operate.presets(setup, point, False), STEP_RUN,
                              "load_step", *pairs["whole"], numerics=search_numerics()))
    setup = bench.Setup(rload=rload, code=START, rf_fade=FADE)
    runs.append(run_state(setup, operate.presets(setup, point, False), FADE_RUN, "rf_fade",
                          *pairs["whole"], numerics=search_numerics()))

    # L_ext + 20 %: the point again, the RF path at every code, the widest held
    high = operate.find(bench.Setup(rload=rload, code=START, l_scale=L_HIGH), start=point,
                        name="op_lhigh")
    print(f"settled at L_ext x {L_HIGH}: VOUT {high.vout:.4f} V, swing {high.vpk:.4f} V",
          file=sys.stderr)
    lruns = []
    for code in range(16):
        setup = bench.Setup(rload=rload, code=code, l_scale=L_HIGH)
        lruns.append(run_state(setup, operate.presets(setup, high, True), 0.25e-6,
                               f"lhigh_code{code}", *pairs["core"], core=True))
    lruns += widest_held(rload, high, lruns, "lhigh_", pairs, l_scale=L_HIGH)

    for r in runs + lruns:
        volts, device, pair = r["device"]
        print(f"{r['name']}: {volts:.3f} V on {device} {pair}; MIM {r['mim'][0]:.3f} V; "
              f"swing {r['swing']:.3f} V", file=sys.stderr)
    device = max(runs, key=lambda r: r["device"][0])
    mim = max(runs, key=lambda r: r["mim"][0])
    print(f"vpeak_v = {device['device'][0]:.4f}")
    print(f"vmim_v = {mim['mim'][0]:.4f}")
    print(f"widest_code = {held[0]['name'].split('code')[-1]}")
    print(f"settled_vout_v = {point.vout:.4f}")
    print(f"settled_swing_v = {point.vpk:.4f}")
    print(f"settled_bias_shift_mv = {point.figures['worst'][4] * 1e3:.3f}")
    device = max(lruns, key=lambda r: r["device"][0])
    mim = max(lruns, key=lambda r: r["mim"][0])
    print(f"vpeak_lhigh_v = {device['device'][0]:.4f}")
    print(f"vmim_lhigh_v = {mim['mim'][0]:.4f}")
    print(f"settled_swing_lhigh_v = {high.vpk:.4f}")
    return 0


def widest_held(rload, point, sweep_runs, tag, pairs, l_scale=1.0):
    """The code of largest swing in a per-code sweep, held 0.6 us in the whole circuit."""
    sweep = [r for r in sweep_runs if r["name"].startswith(f"{tag}code")]
    code = int(max(sweep, key=lambda r: r["swing"])["name"][len(tag) + 4:])
    setup = bench.Setup(rload=rload, code=code, l_scale=l_scale)
    return [run_state(setup, operate.presets(setup, point, False), 0.6e-6,
                      f"{tag}held_code{code}", *pairs["whole"], numerics=search_numerics())]


def search_numerics():
    from jiarect import search
    return search.NUMERICS


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, netlist.NetlistError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(2)
