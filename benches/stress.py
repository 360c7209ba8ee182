#!/usr/bin/env python3
"""stress: largest voltage across any two terminals of every 1.8 V device and across every MIM.

Runs at 100 kOhm (SIGNOFF_RLOAD) from the settled point at the reset code. Which blocks each
state carries:
- whole circuit (rail, reset, clock input, comparator, sampler, drivers, RF path), since they
  need the rail, the reset, the drivers and the logic's lines:
  - power_up: every node and the control rail at 0 V, the rail ramped to VDD over 1 us with the
    RF already on;
  - cold: the control rail at its operating point, the rectifier and VOUT at 0 V, the RF from
    zero.
- RF path with the rail (vddi from VDD at the corner's value through the rail's source
  impedance, both rail decaps) and the bank's four code drivers on VDDI; the DC that the blocks
  left out draw from VDDI is a current sink, measured at the corner from the whole circuit's
  operating point, so VDDI stands where the whole circuit holds it; the bank's hold node and
  plates start from the deck's own operating point (notes: stress-rail-latch):
  - the gate bias preset at 0, 25, 50, 75 and 100 % of settled (100 %: code 8's run);
  - every code from the settled presets, for the swing;
  - the code of largest RF swing held from the settled presets;
  - with the sampler and its reset driver as well (its MIM stack sits across VOUT): the load
    stepped to 1 MOhm after done (RST_S high), and the RF faded out for 1 us and back (50 ns
    edges).
At L_ext + 20 % (the specification's inductance range; the swing grows with it), the point is
settled again by continuation and the RF path runs at every code, the code of widest swing then
held: vpeak_lhigh_v and vmim_lhigh_v, a row of the project's own.
Each block's worst pair (rectifier, bank, the rest) is printed beside the overall one.
At 1 MOhm the point is not attempted: it was not found after three recorded attempts
(docs/notes/chain-operating-point.md); the bench says so and exits 1 with no figure.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from jiarect import bench, measure, netlist, operate, preset, spice, stress  # noqa: E402

START = 8
L_HIGH = 1.2
# the operating point is found at this load only (notes: chain-operating-point)
RLOAD = 100e3
CYCLES_20 = 20 * spice.PERIOD       # the short runs' measuring window
# the search's numerics (jiarect/search.py) for every run: on the RF path at codes 1 and 8 (tt)
# they gave every block's worst pair and the worst MIM within 1 mV of 20 ps steps
# (operate.COARSE) in two thirds of the time
NUMERICS = (".options reltol=1e-4 method=trap trtol=7", "40p")
# run lengths, s (the figures are the study run's at tt, 100 kOhm)
POWER_UP = 1.2e-6
COLD = 1.5e-6
# from the gate presets the rectifier's and the MIMs' peaks grow for up to 160 RF cycles (the
# MIM peak at 0 %, 175 ns), not the hundred once assumed, then stand to 250 ns: 183 cycles
PRESET_RUN = 0.2e-6
# the bank's peaks stand from the first 20 cycles at every code; the rectifier's and the MIMs'
# creep with VOUT toward the code's own point, which the held code carries further. The widest
# code by the swing over the second half was code 3 at both 0.15 and 0.25 us
CODE_RUN = 0.15e-6
# held code 3: the rectifier's and the MIMs' peaks still rise at the end (1.2 and 1.7 mV a
# 50 ns) while the bank's stand from the first 50 ns; a shorter hold would lower the L_ext +
# 20 % MIM figure that this run sets, so it stays
HELD_RUN = 0.6e-6
# after the step stage 4's hold MIM still rises 5 mV a 100 ns at the end, as VOUT climbs toward
# the light load's level; it sets vmim_v, so the run is not shortened
STEP_AT = 0.2e-6
STEP_RUN = 2.7e-6
# the MIMs' peaks come on the fade-out (by 0.4 us) and on the return (by 1.3 us); nothing rose
# from 1.3 to 2.2 us, so the run ends 0.25 us after the carrier is back
FADE = (0.2e-6, 1.2e-6)
FADE_RUN = 1.5e-6


def rail_current(setup, point, core, sampler=False):
    """(follower current A, VDDI V) at the operating point of the deck, RF off."""
    quiet = bench.Setup(rload=setup.rload, code=setup.code, vdd=setup.vdd, rf_scale=0.0)
    devs = stress.core_devices(sampler) if core else stress.devices()
    follower = [d for d in devs if d[0].endswith(".xvddi.xf")]
    if len(follower) != 1:
        raise netlist.NetlistError("no single follower xvddi.xf in the deck")
    path, model, _ = follower[0]
    vector = f"@m.{path}.m{model}[id]"
    top = "xcore" if core else "xtop"
    if core:
        body = stress.rf_body(quiet, sampler)
        entries = rf_presets(quiet, point)
    else:
        body = operate.whole_body(quiet)
        entries = {node: value for node, value in operate.presets(quiet, point, False).items()
                   if ".xbank." not in node}
    name = f"rail_{'core' if core else 'whole'}{'_sampler' if sampler else ''}"
    deck = f"""{body}
{preset.ic_line(entries)}
.save v({top}.vddi) {vector}
.control
set num_threads=1
tran 10p 1n
meas tran rail_id find {vector} at=0.5n
meas tran rail_v find v({top}.vddi) at=0.5n
print rail_id rail_v
.endc
.end
"""
    got = spice.printed(spice.run(deck, name), ["rail_id", "rail_v"])
    return got["rail_id"], got["rail_v"]


def rest_current(setup, point, whole, sampler):
    """DC that the blocks left out of the RF path's deck draw from VDDI, A."""
    core_id, core_v = rail_current(setup, point, True, sampler)
    rest = whole[0] - core_id
    # the loads the deck keeps draw a little more at its higher VDDI; a larger difference
    # means the two decks disagree
    if rest < -1e-9:
        raise spice.SimulationError(f"the RF path's deck draws {-rest * 1e9:.1f} nA more from "
                                    "VDDI than the whole circuit")
    print(f"rail{' with the sampler' if sampler else ''}: the RF path's deck alone {core_v:.4f} V, "
          f"follower {core_id * 1e9:.1f} nA; the rest {max(rest, 0.0) * 1e9:.1f} nA as a sink",
          file=sys.stderr)
    return max(rest, 0.0)


def run_state(setup, entries, tstop, name, owners, core=False, sampler=False, rest=0.0,
              uic=False, numerics=NUMERICS, window=CYCLES_20):
    """One state's run: each block's worst device pair, the worst MIM, swing, VDDI, CPU time."""
    devs, mims = owners
    node_pairs = sorted(set().union(*devs.values()))
    mim_pairs = sorted(mims)
    spans = stress.windows(tstop, window)
    m18, _ = stress.meas_lines(node_pairs, "d", spans)
    mmim, _ = stress.meas_lines(mim_pairs, "c", spans)
    vectors = stress.saves(node_pairs + mim_pairs)
    ic = preset.ic_line(entries) if entries else ""
    swing_lines, swing_names = stress.meas_lines([("rfin", "0")], "s", spans)
    top = "xcore" if core else "xtop"
    body = stress.rf_body(setup, sampler, rest) if core else operate.whole_body(setup)
    deck = f"""{body}
{ic}
{numerics[0]}
.save {vectors} v(RFIN) v({top}.vddi)
.control
set num_threads=1
tran 10p {tstop} 0 {numerics[1]}{' uic' if uic else ''}
rusage time
{m18}
{mmim}
meas tran rfin_max max v(RFIN) from={tstop / 2}
meas tran rfin_min min v(RFIN) from={tstop / 2}
{swing_lines}
meas tran vddi_max max v({top}.vddi)
let swing_v = (rfin_max - rfin_min) / 2
print swing_v vddi_max
.endc
.end
"""
    log = spice.run(deck, name, timeout=4 * 3600)
    table = stress.peaks(log, node_pairs, "d", len(spans))
    mim_table = stress.peaks(log, mim_pairs, "c", len(spans))
    blocks = {b: stress.worst(table, devs[b]) for b in stress.BLOCKS if devs[b]}
    device = stress.largest(blocks)[1]
    every = {pair: owner for b in stress.BLOCKS for pair, owner in devs[b].items()}
    run_max = stress.running(table, every)
    mim_max = stress.running(mim_table, mims)
    # when the last of the blocks' worst pairs and the worst MIM came within 1 mV of its peak
    by = max([stress.reached(stress.running(table, devs[b]), spans) for b in blocks]
             + [stress.reached(mim_max, spans)])
    got = spice.printed(log, ["swing_v", "vddi_max"])
    rfin = spice.printed(log, swing_names)
    swings = [(rfin[f"sh0w{k}"] - rfin[f"sl0w{k}"]) / 2 for k in range(len(spans))]
    result = {"name": name, "device": device, "blocks": blocks,
              "mim": stress.worst(mim_table, mims), "swing": got["swing_v"],
              "vddi": got["vddi_max"], "by": by, "run_max": run_max, "mim_max": mim_max,
              "swings": swings, "window": window, "seconds": stress.analysis_seconds(log)}
    report(result)
    return result


def owners_of(devs):
    return (stress.block_pairs(netlist.devices_18v(devs)), stress.pairs(netlist.mims(devs)))


def rf_presets(setup, point, gate_scale=1.0):
    """The RF path's presets with the bank's nodes left to the operating point of the deck.

    operate.presets puts the bank's hold node and off plates at 1.75 V / 2, half of
    operate.core_body's rail; here the rail block sets them (about 0.83 V at tt). Held at 0.875 V,
    the off plate of bit 0 at code 14 (tt) peaked 58 mV above its level from the operating point.
    """
    entries = operate.presets(setup, point, True, gate_scale=gate_scale)
    return {node: value for node, value in entries.items() if ".xbank." not in node}


def main():
    text = os.environ.get("SIGNOFF_RLOAD")
    if not text:
        print("stress: SIGNOFF_RLOAD is not set", file=sys.stderr)
        return 2
    rload = float(text)
    if rload != RLOAD:
        print(f"stress: the operating point at {rload / 1e3:.0f} kOhm was not attempted: the "
              "1 MOhm point was not found after three recorded attempts by continuation from "
              "100 kOhm "
              "(docs/notes/chain-operating-point.md, 'Light loads: three attempts'); the stage's "
              "light-load bleed (docs/notes/light-load-bias.md) is shown on one stage only, and "
              "the whole circuit's 1 MOhm point comes with the corners at both loads; no figure",
              file=sys.stderr)
        return 1
    owners = {"whole": owners_of(stress.devices()), "core": owners_of(stress.core_devices()),
              "sampler": owners_of(stress.core_devices(True))}
    print("blocks: power_up, cold: the whole circuit; bias presets, codes, held code, L_ext + 20 % "
          "codes and held code: RF path, vddi from VDD through the rail's impedance, rail decaps, "
          "code drivers, the rest's rail current as a sink; load_step, rf_fade: the same and the "
          "sampler with its reset driver", file=sys.stderr)

    vout, vpk = bench.guess()
    point = operate.find(bench.Setup(rload=rload, code=START), vout=vout, vpk=vpk, name="op100k")
    print(f"settled: VOUT {point.vout:.4f} V, swing {point.vpk:.4f} V, worst bias shift "
          f"{point.figures['worst'][4] * 1e3:+.2f} mV", file=sys.stderr)
    whole = rail_current(bench.Setup(rload=rload, code=START), point, False)
    print(f"rail: the whole circuit {whole[1]:.4f} V, follower {whole[0] * 1e9:.1f} nA",
          file=sys.stderr)
    rest = {False: rest_current(bench.Setup(rload=rload, code=START), point, whole, False),
            True: rest_current(bench.Setup(rload=rload, code=START), point, whole, True)}
    runs = []
    # all at 0 V with sources that start at 0 V, so the initial state is consistent
    runs.append(run_state(bench.Setup(rload=rload, code=START, vdd_ramp=1e-6), {}, POWER_UP,
                          "power_up", owners["whole"], uic=True, window=0.1e-6))
    # the operating point with the RF at zero: rail up, rectifier and VOUT held at 0 V
    # (.ic, which also gives the stacked MIMs' inner nodes their only DC value)
    cold = {node: 0.0 for node in bench.rf_presets(point, START) if "xbank" not in node}
    runs.append(run_state(bench.Setup(rload=rload, code=START), cold | bench.LATCH, COLD, "cold",
                          owners["whole"], window=0.1e-6))
    core = {"core": True, "rest": rest[False]}
    # 100 % is code 8's run below
    for percent in (0, 25, 50, 75):
        setup = bench.Setup(rload=rload, code=START)
        entries = rf_presets(setup, point, gate_scale=percent / 100)
        runs.append(run_state(setup, entries, PRESET_RUN, f"bias{percent}", owners["core"], **core))
    for code in range(16):
        setup = bench.Setup(rload=rload, code=code)
        runs.append(run_state(setup, rf_presets(setup, point), CODE_RUN, f"code{code}",
                              owners["core"], **core))
    held = widest_held(rload, point, runs, "", owners["core"], rest[False])
    runs += held

    # events after done: the load steps to 1 MOhm, and the RF fades and returns
    with_sampler = {"core": True, "sampler": True, "rest": rest[True], "window": 0.1e-6}
    setup = bench.Setup(rload=1e6, code=START, extra=bench.load_step(STEP_AT, rload, 1e6))
    runs.append(run_state(setup, rf_presets(setup, point), STEP_RUN, "load_step",
                          owners["sampler"], **with_sampler))
    setup = bench.Setup(rload=rload, code=START, rf_fade=FADE)
    runs.append(run_state(setup, rf_presets(setup, point), FADE_RUN, "rf_fade",
                          owners["sampler"], **with_sampler))

    # L_ext + 20 %: the point again, the RF path at every code, the widest held
    high = operate.find(bench.Setup(rload=rload, code=START, l_scale=L_HIGH), start=point,
                        name="op_lhigh")
    print(f"settled at L_ext x {L_HIGH}: VOUT {high.vout:.4f} V, swing {high.vpk:.4f} V",
          file=sys.stderr)
    lruns = []
    for code in range(16):
        setup = bench.Setup(rload=rload, code=code, l_scale=L_HIGH)
        lruns.append(run_state(setup, rf_presets(setup, high), CODE_RUN,
                               f"lhigh_code{code}", owners["core"], **core))
    lruns += widest_held(rload, high, lruns, "lhigh_", owners["core"], rest[False],
                         l_scale=L_HIGH)

    print_figures(runs, "")
    print(f"widest_code = {held[0]['name'].split('code')[-1]}")
    print(f"settled_vout_v = {point.vout:.4f}")
    print(f"settled_swing_v = {point.vpk:.4f}")
    print(f"settled_bias_shift_mv = {point.figures['worst'][4] * 1e3:.3f}")
    print_figures(lruns, "_lhigh")
    print(f"settled_swing_lhigh_v = {high.vpk:.4f}")
    return 0


def report(r):
    """One state's figures on stderr."""
    volts, device, pair = r["device"]
    parts = [f"{name} {w[0]:.3f} V on {w[1]} {w[2]}" for name, w in r["blocks"].items()]
    trace = " ".join(f"{v:.3f}" for v in r["run_max"])
    print(f"{r['name']}: {volts:.3f} V on {device} {pair} ({'; '.join(parts)}); MIM "
          f"{r['mim'][0]:.3f} V on {r['mim'][1]} {r['mim'][2]}; swing {r['swing']:.3f} V; "
          f"VDDI up to {r['vddi']:.4f} V; every block and the MIMs within 1 mV of their peaks by "
          f"{r['by'] * 1e9:.0f} ns; {r['seconds'] / 60:.2f} CPU-min", file=sys.stderr)
    mim = " ".join(f"{v:.3f}" for v in r["mim_max"])
    swings = " ".join(f"{v:.3f}" for v in r["swings"])
    print(f"{r['name']}: every {r['window'] * 1e9:.1f} ns, running peak: {trace}; MIM: {mim}; "
          f"RF swing: {swings}", file=sys.stderr)


def print_figures(runs, tag):
    """Overall and per-block worst device pair and worst MIM over the runs."""
    _, device = stress.largest({r["name"]: r["device"] for r in runs})
    _, mim = stress.largest({r["name"]: r["mim"] for r in runs})
    print(f"vpeak{tag}_v = {device[0]:.4f}")
    for name, short in (("rectifier", "rect"), ("bank", "bank"), ("rest", "rest")):
        state, (volts, owner, pair) = stress.largest(
            {r["name"]: r["blocks"][name] for r in runs if name in r["blocks"]})
        print(f"{name}{tag}: {volts:.3f} V in {state} on {owner} {pair}", file=sys.stderr)
        print(f"vpeak{tag}_{short}_v = {volts:.4f}")
    print(f"vmim{tag}_v = {mim[0]:.4f}")


def widest_held(rload, point, sweep_runs, tag, owners, rest, l_scale=1.0):
    """The code of largest swing in a per-code sweep, held from the settled presets."""
    sweep = [r for r in sweep_runs if r["name"].startswith(f"{tag}code")]
    code = int(max(sweep, key=lambda r: r["swing"])["name"][len(tag) + 4:])
    setup = bench.Setup(rload=rload, code=code, l_scale=l_scale)
    return [run_state(setup, rf_presets(setup, point), HELD_RUN,
                      f"{tag}held_code{code}", owners, core=True, rest=rest, window=0.05e-6)]


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, netlist.NetlistError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(2)
