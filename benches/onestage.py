#!/usr/bin/env python3
"""onestage: settled gate bias of one sbg_stage against its output, and the gmin test."""
import sys

sys.path.insert(0, __import__("os").path.dirname(__import__("os").path.dirname(
    __import__("os").path.abspath(__file__))))

from jiarect import spice, stage  # noqa: E402

# stage operating point at 0 dBm into 100 kOhm (whole-circuit run at tt)
VPK = 0.65
STEP = 0.50
CURVE = (0.1, 0.3, 0.7, 0.9)
GMIN_LIMIT = 0.010


def main():
    main_point = stage.settle(VPK, STEP, name="main", gmin=1e-12)
    low_gmin = stage.settle(VPK, STEP, name="gmin15", gmin=1e-15,
                            guess=main_point.gate - STEP)
    moved = low_gmin.gap - main_point.gap
    print(f"bias_gap_v = {main_point.gap:.5f}")
    print(f"bias_gap_gmin15_v = {low_gmin.gap:.5f}")
    print(f"tau_us = {main_point.tau * 1e6:.3f}")
    print(f"settle_ms = {5 * main_point.tau * 1e3:.4f}")
    print(f"residual_shift_mv = {main_point.drift * main_point.tau * 1e3:.3f}")
    print(f"stage_current_ua = {main_point.current * 1e6:.3f}")
    print(f"junction_na = {main_point.junction * 1e9:.4f}")
    for step in CURVE:
        point = stage.settle(VPK, step, name=f"curve{int(step * 10)}", guess=main_point.gate - STEP)
        print(f"gap_at_step_{int(step * 10)}_v = {point.gap:.5f}")
    if abs(main_point.drift * main_point.tau) > 0.010:
        print("onestage: the settled search left more than 10 mV of implied shift", file=sys.stderr)
        return 1
    if abs(moved) > GMIN_LIMIT:
        print(f"onestage: gap moved {moved * 1e3:.1f} mV between gmin 1e-12 and 1e-15", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"onestage: {error}", file=sys.stderr)
        sys.exit(2)
