#!/usr/bin/env python3
"""onestage: settled g and mid of each sbg_stage variant against its output step, and the gmin test."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from jiarect import measure, preset, spice, stage  # noqa: E402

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
    print(f"gate_cap_ff = {point.capacitance[0] * 1e15:.1f}")
    print(f"tau_us = {point.tau * 1e6:.3f}")
    print(f"settle_ms = {5 * point.tau * 1e3:.4f}")
    print(f"stage_current_ua = {point.current * 1e6:.3f}")
    print(f"junction_na = {point.junction * 1e9:.4f}")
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
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"onestage: {error}", file=sys.stderr)
        sys.exit(2)
