#!/usr/bin/env python3
"""onestage: settled g and mid of each sbg_stage variant against its output step, and the gmin test.

Each point's bias-node resistances are also taken from a Jacobian measured afresh at the settled
point (central differences), and the largest relative difference from the settle's is printed.

Also the stage at the light load (1 MOhm): its step where its own output current meets the
load's share, the balance of g and mid there, whether it is stable, each node's resistance to the
stage output, the settling time (five tau) against the search's wait, and the largest terminal
pair of the stage's own 1.8 V devices.
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from jiarect import measure, preset, spice, stage, stress  # noqa: E402

# the stage's operating point at 0 dBm into 100 kOhm (whole circuit at tt, code 8)
VPK = 0.74
STEP = 0.465
CURVE = (0.2, 0.35, 0.65, 0.8)
GMIN_LIMIT = 0.010
# the stacked variants also at their highest place in the ladder, deep n-well at VOUT
TOP = {"sbg_stage_s2": 8, "sbg_stage_s3": 10}
SHIFT_LIMIT = 0.010    # an inner node's implied shift, V
MIM_LIMIT = 5.0        # the kit's MIM model range, V
LIGHT_VOUT = 12.0      # VOUT at 1 MOhm, where the hold chains conduct
# the light load: the RF swing about 17 % above 100 kOhm's (half the input conductance at the
# match's best C), the stage's step where its own current meets its share of VOUT / 1 MOhm
LIGHT_VPK = 0.87
LIGHT_LOAD = 1e6
STAGES = 10
LIGHT_BRACKET = (0.70, 0.80)   # first two trial steps, V
LIGHT_RUNS = 8                 # settles the step search may take
CLOCK = 1e6                    # the search logic's clock, Hz
RTL = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "rtl",
                   "jiarect_search.sv")


def wait_cycles():
    """The search logic's default wait (WAIT_CYCLES), read from its source."""
    with open(RTL) as handle:
        found = re.search(r"parameter\s+int\s+WAIT_CYCLES\s*=\s*(\d+)", handle.read())
    if not found:
        raise spice.SimulationError("no WAIT_CYCLES default in the search logic")
    return int(found.group(1))


def light_point(point):
    """The stage at the light load's step and swing: settled, not required to be stable."""
    tried = {}

    def current_at(step):
        if tried:
            last = tried[min(tried, key=lambda s: abs(s - step))]
            guess = (step - last.gap, last.mid - last.step + step)
        else:
            guess = (step - point.gap - 0.4 * (step - point.step), point.mid - point.step + step)
        tried[step] = stage.settle(LIGHT_VPK, step, name=f"light{len(tried)}", guess=guess,
                                   check=False)
        return tried[step].current

    step, current, runs = stage.load_step(current_at, LIGHT_LOAD, STAGES, *LIGHT_BRACKET,
                                          limit=LIGHT_RUNS)
    print(f"onestage: light load's step {step:.4f} V found in {runs} settles", file=sys.stderr)
    return tried[step]


def main():
    point = stage.settle(VPK, STEP, name="main", gmin=1e-12, tau=True)
    low_gmin = stage.settle(VPK, STEP, name="gmin15", gmin=1e-15, guess=(point.gate, point.mid))
    moved = low_gmin.gap - point.gap
    print(f"swing_v = {VPK:.3f}")
    print(f"step_v = {STEP:.3f}")
    print(f"bias_gap_v = {point.gap:.5f}")
    print(f"bias_gap_gmin15_v = {low_gmin.gap:.5f}")
    print(f"mid_above_output_v = {point.mid - point.step:.5f}")
    print(f"gate_res_mohm = {point.r_gate * 1e-6:.1f}")
    print(f"mid_res_mohm = {point.r_mid * 1e-6:.1f}")
    # the same resistances from a Jacobian measured afresh at the settled point
    fresh = stage.resistances(stage.fresh_jacobian(point, "main"))
    print(f"gate_res_fresh_mohm = {fresh[0] * 1e-6:.1f}")
    print(f"mid_res_fresh_mohm = {fresh[1] * 1e-6:.1f}")
    disagreement = stage.resistance_disagreement([point.r_gate, point.r_mid], fresh)
    print(f"gate_cap_ff = {point.capacitance[0] * 1e15:.1f}")
    print(f"tau_us = {point.tau * 1e6:.3f}")
    print(f"settle_ms = {5 * point.tau * 1e3:.4f}")
    print(f"stage_current_ua = {point.current * 1e6:.3f}")
    print(f"junction_na = {point.junction * 1e9:.4f}")
    print(f"mid_cap_ff = {point.capacitance[1] * 1e15:.1f}")
    print(f"bias_stable = {int(stage.stability(point.jacobian, point.capacitance)[0])}")
    pair = stress.stage_worst(point, "pairs")
    print(f"stage_pair_v = {pair[0]:.4f}")
    print(f"onestage: 100 kOhm: largest pair {pair[1]} {pair[2]}", file=sys.stderr)
    failed = abs(moved) > GMIN_LIMIT
    if failed:
        print(f"onestage: gap moved {moved * 1e3:.1f} mV between gmin 1e-12 and 1e-15",
              file=sys.stderr)
    # the stacked variants at the same point
    for variant in stage.VARIANTS[1:]:
        other = stage.settle(VPK, STEP, name=variant, guess=(point.gate, point.mid), variant=variant)
        print(f"bias_gap_{variant[-2:]}_v = {other.gap:.5f}")
    # and where they sit in the ladder: the split their paths set, and whether it holds
    for variant, k in TOP.items():
        tag = variant[-2:]
        vin, dnw = (k - 1) * STEP, 10 * STEP
        other = stage.settle(VPK, STEP, vin=vin, dnw=dnw, name=f"{variant}_top", variant=variant,
                             guess=(point.gate, point.mid), uic=False)
        report = stage.stack_report(other, vin, dnw, 1e-12, f"{variant}_top")
        node, shift = max(report["shifts"].items(), key=lambda item: abs(item[1]))
        middle = max(report["middle_offsets"].values(), key=abs)
        print(f"bias_gap_{tag}_stage{k}_v = {other.gap:.5f}")
        print(f"mim_dc_{tag}_stage{k}_v = {report['mim_v']:.4f}")
        print(f"stack_shift_{tag}_mv = {shift * 1e3:.3f}")
        print(f"middle_offset_{tag}_mv = {middle * 1e3:.2f}")
        print(f"onestage: stage {k} ({variant}): widest MIM {report['mim']}, largest shift on "
              f"{node}", file=sys.stderr)
        if abs(shift) >= SHIFT_LIMIT or report["mim_v"] >= MIM_LIMIT:
            print(f"onestage: stage {k}: {node} would move {shift * 1e3:.1f} mV, or a MIM holds "
                  f"{report['mim_v']:.3f} V", file=sys.stderr)
            failed = True
    # every stacked stage at the light load's VOUT, an even ladder with the RF off
    numbers = [k for k in preset.STAGES if preset.VARIANT[k] != "sbg_stage"]
    stages = [(preset.VARIANT[k], (k - 1) * LIGHT_VOUT / 10, k * LIGHT_VOUT / 10) for k in numbers]
    current, widest, index, mim = stage.hold_chains(stages, "chains")
    print(f"hold_chains_na = {current * 1e9:.4f}")
    print(f"mim_dc_light_v = {widest:.4f}")
    print(f"onestage: at VOUT {LIGHT_VOUT} V the widest MIM is {mim} of stage {numbers[index]}",
          file=sys.stderr)
    if widest >= MIM_LIMIT:
        print(f"onestage: {mim} of stage {numbers[index]} holds {widest:.3f} V at VOUT "
              f"{LIGHT_VOUT} V", file=sys.stderr)
        failed = True
    # the curve for the datasheet; a point that cannot be settled is reported and fails the run
    for step in CURVE:
        try:
            other = stage.settle(VPK, step, name=f"curve{int(step * 100)}",
                                 guess=(step - point.gap, step + point.mid - point.step))
        except spice.SimulationError as error:
            print(f"onestage: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"gap_at_step_{int(step * 100)}_v = {other.gap:.5f}")
    # the light load; a balance that is missing or not stable fails the run
    light = light_point(point)
    stable = False
    print(f"light_swing_v = {LIGHT_VPK:.3f}")
    print(f"light_step_v = {light.step:.4f}")
    print(f"light_vout_v = {STAGES * light.step:.3f}")
    print(f"light_stage_current_ua = {light.current * 1e6:.3f}")
    print(f"light_load_current_ua = {STAGES * light.step / LIGHT_LOAD * 1e6:.3f}")
    print(f"light_gap_v = {light.gap:.5f}")
    print(f"light_mid_above_output_v = {light.mid - light.step:.5f}")
    print(f"light_gate_res_mohm = {light.r_gate * 1e-6:.1f}")
    print(f"light_mid_res_mohm = {light.r_mid * 1e-6:.1f}")
    fresh = stage.resistances(stage.fresh_jacobian(light, "light"))
    print(f"light_gate_res_fresh_mohm = {fresh[0] * 1e-6:.1f}")
    print(f"light_mid_res_fresh_mohm = {fresh[1] * 1e-6:.1f}")
    disagreement = max(disagreement,
                       stage.resistance_disagreement([light.r_gate, light.r_mid], fresh))
    print(f"res_fresh_dev = {disagreement:.4f}")
    jac = light.jacobian
    print(f"onestage: light load's Jacobian d(I_g, I_mid)/d(g, mid) = "
          f"[[{jac[0, 0] * 1e12:.1f}, {jac[0, 1] * 1e12:.1f}], [{jac[1, 0] * 1e12:.1f}, "
          f"{jac[1, 1] * 1e12:.1f}]] pA/V", file=sys.stderr)
    if jac[0, 0] < 0 and jac[1, 1] < 0 and np.linalg.det(jac) > 0:
        light.capacitance = stage.capacitances(light, 0.0, None, 1e-12, "light")
        stable, rates = stage.stability(jac, light.capacitance)
        print(f"light_gate_cap_ff = {light.capacitance[0] * 1e15:.1f}")
        print(f"light_mid_cap_ff = {light.capacitance[1] * 1e15:.1f}")
        print(f"onestage: light load's rates {', '.join(f'{r:.4g}' for r in rates)} 1/s",
              file=sys.stderr)
    print(f"light_stable = {int(stable)}")
    if not stable:
        print("onestage: the light load's balance of g and mid is not stable", file=sys.stderr)
        return 1
    light.tau = stage.time_constant(jac, light.capacitance)
    print(f"light_tau_us = {light.tau * 1e6:.3f}")
    print(f"light_settle_ms = {5 * light.tau * 1e3:.4f}")
    low_gmin = stage.settle(LIGHT_VPK, light.step, name="light_gmin15", gmin=1e-15,
                            guess=(light.gate, light.mid), check=False)
    print(f"light_gap_gmin15_v = {low_gmin.gap:.5f}")
    if abs(low_gmin.gap - light.gap) > GMIN_LIMIT:
        print(f"onestage: light load's gap moved {(low_gmin.gap - light.gap) * 1e3:.1f} mV "
              f"between gmin 1e-12 and 1e-15", file=sys.stderr)
        failed = True
    pair = stress.stage_worst(light, "light_pairs")
    print(f"light_stage_pair_v = {pair[0]:.4f}")
    print(f"onestage: light load: largest pair {pair[1]} {pair[2]}", file=sys.stderr)
    # the search waits at least five settling times (five tau each) at either load
    worst = max(point.tau, light.tau)
    wait = wait_cycles()
    needed = 2 ** math.ceil(math.log2(25 * worst * CLOCK))
    print(f"wait_cycles_needed = {needed}")
    print(f"settle_within_wait = {int(5 * worst <= wait / CLOCK / 5)}")
    if 5 * worst > wait / CLOCK / 5:
        print(f"onestage: five tau, {5 * worst * 1e3:.3f} ms, is more than a fifth of the "
              f"search's wait of {wait} cycles", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"onestage: {error}", file=sys.stderr)
        sys.exit(2)
