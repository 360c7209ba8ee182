#!/usr/bin/env python3
"""The L-match study's tables (docs/notes/match-study.md), from the phasor algebra of jiarect.match.

Generator of the tables in that note: run `python3 docs/match_study.py` from the project's root.
The measured figures typed in below come from hand runs under signoff's environment (schematic),
named beside each; everything else is computed here.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from jiarect import match  # noqa: E402

# The admittance into RFIN (pad, bank at code 8 and the loaded rectifier together) from the
# fundamental phasors of RFIN's voltage and the source current over the last 50 cycles of the
# code-8 operating point's last round (the RF path at 100 kOhm, L_ext 14.5 nH, pad 150 fF):
# parallel resistance, Ohm; parallel capacitance, F; RFIN's peak, V
MEASURED = {"tt": (480.7, 1640.5e-15, 0.782), "ss_cold": (524.4, 1723.3e-15, 0.786),
            "ff_hot": (414.8, 1576.7e-15, 0.757)}
# the bank alone at 915 MHz (AC at its DC point, kit cells on VDDI, 1.66 / 1.44 / 1.81 V): its
# capacitance at code 8 before the change (thin-oxide holds, 66 fF unit), F
BANK8_BEFORE = {"tt": 592.9e-15, "ss_cold": 664e-15, "ff_hot": 526.6e-15}
# and after it (36 fF unit, thick-oxide holds), every code, F
BANK_AFTER = {
    "tt": [53.5, 85.6, 119.3, 151.4, 187.2, 219.3, 253.0, 285.1, 323.1, 355.2, 388.9, 421.0,
           456.8, 488.9, 522.6, 554.7],
    "ss_cold": [56.5, 94.2, 132.6, 170.3, 209.4, 247.2, 285.5, 323.3, 362.5, 400.2, 438.6, 476.4,
                515.4, 553.2, 591.6, 629.4],
    "ff_hot": [51.4, 78.2, 107.5, 134.3, 166.9, 193.7, 223.0, 249.8, 286.2, 313.0, 342.3, 369.2,
               401.7, 428.6, 457.9, 484.8]}
# the bank's mean step over its span before the change (thin-oxide holds at tt and ff_hot, thick
# at ss_cold, where the thin one was not run; the two differ by under 1 fF a step at tt), F
STEP_BEFORE = {"tt": 60.4e-15, "ss_cold": 69.5e-15, "ff_hot": 52.5e-15}
# the sweep's curvature over five codes around the best before the change (search_step, .ci/run
# of bc42964), V
A_BEFORE = {"tt": 1.463e-3, "ss_cold": 1.469e-3, "ff_hot": 0.998e-3}
# what the change takes off RFIN outside the bank: the pad (150 to 55 fF), the RF bus (81.3 to
# 45.3 fF) and half the bottom plates of stages 1 to 4's coupling MIMs (12.1 to 7.3 fF a stage), F
CUT = 95e-15 + 36e-15 + 4 * 4.8e-15
L_BEFORE, L_AFTER = 14.5e-9, 16.5e-9
# after the change, the same phasors of the code-8 point (signoff sim of search_step at each
# corner on the change, schematic): parallel resistance, Ohm; capacitance, F; the port's
# impedance, Ohm; and the RF path's sweep there: best code, curvature (V)
MEASURED_AFTER = {"tt": (457.0, 1242.2e-15, complex(51.23, -27.30), 7, 0.509e-3),
                  "ss_cold": (491.1, 1292.1e-15, complex(46.33, -24.50), 6, 0.616e-3),
                  "ff_hot": (405.6, 1205.7e-15, complex(57.56, -27.36), 7, 0.401e-3)}
A_FF_BEFORE = 1.00e-3        # the sweep's curvature at ff_hot, 60 fF step, 14.5 nH, V
OFFSET_TARGET = 1.0e-3       # the plan's offset target at 3 sigma, V


def fractional_code(table, c):
    """Where capacitance c falls on a bank's code table, by linear interpolation."""
    values = [v * 1e-15 for v in table]
    if c <= values[0]:
        return (c - values[0]) / (values[1] - values[0])
    for k in range(15):
        if c <= values[k + 1]:
            return k + (c - values[k]) / (values[k + 1] - values[k])
    return 15 + (c - values[15]) / (values[15] - values[14])


def main():
    print("Table 1: the loaded RF input at code 8 before the change, and its fixed part")
    print("| corner | R | C | fixed part (C less the bank's) | RFIN peak |")
    print("|---|---|---|---|---|")
    for corner, (r, c, v) in MEASURED.items():
        print(f"| {corner} | {r:.1f} Ohm | {c * 1e15:.1f} fF | "
              f"{(c - BANK8_BEFORE[corner]) * 1e15:.1f} fF | {v:.3f} V |")
    print()
    print("Table 2: options at tt, the input held at the step the algebra sets (LSB for a at "
          f"ff_hot of {A_FF_BEFORE * 0.6e3:.2f} mV)")
    print("| R_in | L_ext | C_best | LSB | S11 best | -0.5 LSB | +0.5 LSB | -1.5 LSB | "
          "power vs 14.5 nH, 478 Ohm |")
    print("|---|---|---|---|---|---|---|---|---|")
    ref = match.curvature_factor(L_BEFORE, 1 / MEASURED["ff_hot"][0], 60e-15)
    p_ref = match.power_into(L_BEFORE, 1 / 478, match.best_capacitance(L_BEFORE))
    for r in (478, 380):
        for l_nh in (14.5, 16, 17, 18, 20):
            l_ext = l_nh * 1e-9
            cb = match.best_capacitance(l_ext)
            lsb = 60e-15 * (0.6 * ref / match.curvature_factor(
                l_ext, 1 / MEASURED["ff_hot"][0], 60e-15)) ** 0.5
            s = [match.reflection_db(l_ext, 1 / r, cb + d * lsb) for d in (0, -0.5, 0.5, -1.5)]
            p = match.power_into(l_ext, 1 / r, cb) / p_ref
            print(f"| {r} Ohm | {l_nh} nH | {cb * 1e15:.0f} fF | {lsb * 1e15:.1f} fF | "
                  + " | ".join(f"{x:.2f} dB" for x in s) + f" | {p:.3f} |")
    print()
    print(f"Table 3: the best code after the change (L_ext {L_AFTER * 1e9:.1f} nH, fixed part "
          f"less {CUT * 1e15:.0f} fF)")
    print("| corner | C_best | bank at the best | best code | step near it | S11 at the best, "
          "+/-0.5 and -1.5 step | curvature a: after / before (mean step) | a expected |")
    print("|---|---|---|---|---|---|---|---|")
    cb = match.best_capacitance(L_AFTER)
    for corner, (r, c, _) in MEASURED.items():
        fixed = c - BANK8_BEFORE[corner] - CUT
        code = fractional_code(BANK_AFTER[corner], cb - fixed)
        k = min(int(code), 14)
        step = (BANK_AFTER[corner][k + 1] - BANK_AFTER[corner][k]) * 1e-15
        mean_step = (BANK_AFTER[corner][15] - BANK_AFTER[corner][0]) * 1e-15 / 15
        s = [match.reflection_db(L_AFTER, 1 / r, cb + d * step) for d in (0, -0.5, 0.5, -1.5)]
        ratio = (match.curvature_factor(L_AFTER, 1 / r, mean_step)
                 / match.curvature_factor(L_BEFORE, 1 / r, STEP_BEFORE[corner]))
        print(f"| {corner} | {cb * 1e15:.0f} fF | {(cb - fixed) * 1e15:.0f} fF | {code:.1f} | "
              f"{step * 1e15:.1f} fF | " + " / ".join(f"{x:.2f}" for x in s)
              + f" dB | {ratio:.2f} | {ratio * A_BEFORE[corner] * 1e3:.2f} mV |")
    print()
    print("Table 3b: measured after the change, at code 8 and by the RF path's sweep")
    print("| corner | R | C | reflection at code 8 | best code by the algebra | sweep's best code |"
          " sweep's curvature |")
    print("|---|---|---|---|---|---|---|")
    for corner, (r, c, z, best, a) in MEASURED_AFTER.items():
        gamma = abs((z - 50) / (z + 50))
        bank8 = BANK_AFTER[corner][8] * 1e-15
        code = fractional_code(BANK_AFTER[corner], cb - (c - bank8))
        print(f"| {corner} | {r:.1f} Ohm | {c * 1e15:.1f} fF | {20 * math.log10(gamma):.2f} dB | "
              f"{code:.1f} | {best} | {a * 1e3:.3f} mV |")
    print()
    print("Table 4: the best code at tt over L_ext +/-20 % and a +/-10 % spread of the fixed part")
    print("| L_ext | C_best | S11 at the best | fixed -10 % | nominal | fixed +10 % |")
    print("|---|---|---|---|---|---|")
    r, c = MEASURED_AFTER["tt"][:2]
    fixed = c - BANK_AFTER["tt"][8] * 1e-15
    for scale in (0.8, 1.0, 1.2):
        l_ext = L_AFTER * scale
        cb = match.best_capacitance(l_ext)
        codes = [fractional_code(BANK_AFTER["tt"], cb - fixed * f) for f in (0.9, 1.0, 1.1)]
        print(f"| {l_ext * 1e9:.1f} nH | {cb * 1e15:.0f} fF | "
              f"{match.reflection_db(l_ext, 1 / r, cb):.2f} dB | "
              + " | ".join(f"{x:.1f}" for x in codes) + " |")


if __name__ == "__main__":
    main()
