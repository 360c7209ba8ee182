"""Settled operating point of the whole circuit at one code, load and corner.

Every rectifier node is preset from a settled one-stage run at the chain's own swing and step.
Two short runs of the RF path with VOUT preset 2 % either side of a guess give VOUT's drift,
and a secant step moves the guess to zero drift; the stage is settled again at the new swing
and step. The result is checked over a final window of the whole circuit at fine numerics:
VOUT drifts less than 0.5 %, and every bias node's drift times its time constant from the
one-stage run implies a shift under 10 mV.
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from . import bench, measure, preset, spice, stage

WINDOW_CYCLES = 50
SETTLE_SKIP = 60e-9
VOUT_DRIFT_PCT = 0.5
BIAS_SHIFT_V = 0.010


@dataclass
class Point:
    vout: float
    vpk: float
    settled: stage.Settled


COARSE = (".options reltol=1e-4 method=trap", "20p")
# Tight Newton tolerances with the step left to the 20 ps limit (trtol relaxes the truncation
# test): a one-stage gate's tie current at its settled point (stage.FINE) reads 31 pA here,
# 15 pA at stage.FINE and -191 pA at COARSE (one-stage probes, tt, 0.68 V peak, 0.51 V step),
# at about 1.3 times COARSE's cost in the whole circuit (0.1 us runs, 14 s against 11 s).
WINDOW = (".options reltol=1e-6 vntol=1e-8 abstol=1e-14 trtol=1000 method=trap", "20p")


def probe_nodes():
    nodes = ["VOUT", "RFIN", "port"]
    nodes += [f"xtop.xrect.x{k}.g" for k in range(1, 11)]
    return nodes


def _tail(entries, vectors, numerics, tstop, name):
    """Presets, numerics and the transient that writes the saved vectors."""
    return f"""{preset.ic_line(entries)}
{numerics[0]}
.save {vectors}
.control
set num_threads=1
tran 10p {tstop} 0 {numerics[1]}
wrdata {name}.dat {vectors}
.endc
.end
"""


def deck(setup, vout, settled, tstop, name, save, numerics=COARSE, vddi=1.75):
    entries = bench.rf_presets(vout, settled, setup.code, vddi) | setup.presets
    vectors = " ".join(f"v({node})" for node in save) + " i(Vrf)"
    return f"""jiarect whole circuit, preset at its operating point
{bench.includes()}
{bench.top(setup)}
{setup.extra}
{_tail(entries, vectors, numerics, tstop, name)}"""


def core_deck(setup, vout, settled, tstop, name, save, numerics=COARSE, vddi=1.75):
    """RF path alone (bank, rectifier, output hold), for finding presets quickly.

    The rest of the whole circuit draws nothing from the RF path; it is left out here only to
    make the preset search about two to three times faster. Figures come from the whole circuit.
    """
    entries = {key.replace("xtop.", "xcore."): value
               for key, value in bench.rf_presets(vout, settled, setup.code, vddi).items()}
    vectors = " ".join(f"v({node.replace('xtop.', 'xcore.')})" for node in save) + " i(Vrf)"
    bits = "\n".join(f"Vd{bit} cd{bit} 0 {vddi if (setup.code >> bit) & 1 else 0}"
                     for bit in range(4))
    return f"""jiarect RF path, preset at its operating point
{bench.includes()}
.subckt jiarect_rf_core RFIN VOUT VDDI VSS d0 d1 d2 d3
Xbank RFIN d0 d1 d2 d3 VDDI VSS match_bank
Xrect RFIN VOUT VSS sbg_rectifier
XCO1 VOUT co1 sky130_fd_pr__cap_mim_m3_2 w=173 l=173
XCO2 co1 co2 sky130_fd_pr__cap_mim_m3_1 w=173 l=173
XCO3 co2 VSS sky130_fd_pr__cap_mim_m3_2 w=173 l=173
.ends jiarect_rf_core
{bench.rf_source(setup)}
Vddi vddis 0 {vddi}
Rddi vddis vddi 1k
Cddi vddi 0 10p
Xcore RFIN VOUT vddi 0 cd0 cd1 cd2 cd3 jiarect_rf_core
{bits}
Rload VOUT 0 {setup.rload}
{_tail(entries, vectors, numerics, tstop, name)}"""


def simulate(setup, vout, settled, tstop, name, save=None, numerics=COARSE, core=False):
    save = save or probe_nodes()
    build = core_deck if core else deck
    spice.run(build(setup, vout, settled, tstop, name, save, numerics), name, timeout=4 * 3600)
    waves = spice.read_wrdata(spice.workdir() / f"{name}.dat", save + ["i_vrf"])
    waves["i_port"] = -waves["i_vrf"]
    return waves


def aitken(first, second, third):
    """Limit of a sequence converging geometrically; the last term where it does not."""
    d1, d2 = second - first, third - second
    if d1 == 0 or d2 / d1 <= 0 or d2 / d1 >= 0.95:
        return third
    return third - d2 * d2 / (d2 - d1)


def means(waves, ends, node):
    time = waves["time"]
    span = WINDOW_CYCLES * spice.PERIOD
    return [measure.mean(time, waves[node], end - span, end) for end in ends]


def _swings(waves, ends):
    """Half the peak-to-peak of RFIN over the last cycles before each end.

    The stage's bias follows the RF peaks, so the one-stage run is driven at the chain's peak
    swing rather than at its fundamental.
    """
    time = waves["time"]
    span = WINDOW_CYCLES * spice.PERIOD
    out = []
    for end in ends:
        keep = (time > end - span) & (time <= end)
        if keep.sum() < 10:
            raise measure.MeasurementError("too few points to read the RF swing")
        out.append(float(waves["RFIN"][keep].max() - waves["RFIN"][keep].min()) / 2)
    return out


def find(setup, vout=5.0, vpk=0.6, name="op", iterations=6, tstop=1.2e-6, log=None, tau=True):
    """Operating point at this code and load, from presets and short runs.

    Each round settles one stage at the current swing and step, presets the RF path with VOUT
    2 % either side of the current guess, and moves VOUT to where the interpolated drift over
    the runs' second half is zero (capped at 5 % a round: with the gates frozen at their
    presets, a large step can run away).
    """
    log = log or (lambda text: print(text, file=sys.stderr))
    guess = None
    skip = tstop / 3
    pool = ThreadPoolExecutor(2)
    for iteration in range(iterations):
        settled = stage.settle(vpk, vout / 10, name=f"{name}_st{iteration}", guess=guess,
                               tau=False)
        guess = settled.gate
        low, high = 0.98 * vout, 1.02 * vout
        jobs = [pool.submit(simulate, setup, v, settled, tstop, f"{name}_{iteration}{tag}",
                            core=True) for v, tag in ((low, "a"), (high, "b"))]
        rates, swings = [], []
        for job in jobs:
            waves = job.result()
            keep = waves["time"] >= skip
            rates.append(measure.drift_rate(waves["time"][keep], waves["VOUT"][keep],
                                            spice.FREQ, WINDOW_CYCLES))
            swings.append(_swings(waves, (tstop,))[0])
        if rates[0] == rates[1]:
            raise spice.SimulationError(f"{name}: VOUT's drift does not depend on its preset")
        target = low - rates[0] * (high - low) / (rates[1] - rates[0])
        target = min(max(target, 0.95 * vout), 1.05 * vout)
        new_vpk = swings[0] + (swings[1] - swings[0]) * (target - low) / (high - low)
        log(f"{name}: iteration {iteration}: vout {vout:.4f} -> {target:.4f} V, "
            f"vpk {vpk:.4f} -> {new_vpk:.4f} V, gap {settled.gap:+.4f} V")
        done = abs(target - vout) < 0.003 * vout and abs(new_vpk - vpk) < 0.003
        vout, vpk = target, new_vpk
        if done:
            break
    pool.shutdown()
    # the gate's time constant only where a window is checked (tau=False leaves it NaN)
    settled = stage.settle(vpk, vout / 10, name=f"{name}_stf", guess=guess, tau=tau)
    log(f"{name}: settled stage at vpk {vpk:.4f} V, step {vout / 10:.4f} V: gap "
        f"{settled.gap:+.4f} V, tau {settled.tau * 1e6:.1f} us")
    return Point(vout, vpk, settled)


def check(point, waves, skip=SETTLE_SKIP):
    """Settling figures of a window: VOUT drift in percent and the largest implied bias shift."""
    time = waves["time"]
    keep = time >= skip
    t = time[keep]
    vout_drift = measure.drift_pct(t, waves["VOUT"][keep], spice.FREQ, WINDOW_CYCLES)
    shifts = []
    for node in [f"xtop.xrect.x{k}.g" for k in range(1, 11)]:
        rate = measure.drift_rate(t, waves[node][keep], spice.FREQ, WINDOW_CYCLES)
        shifts.append(measure.bias_shift(rate, point.settled.tau))
    worst = max(shifts, key=abs)
    return vout_drift, worst, shifts


def settled_window(setup, point, tstop=1.6e-6, name="window", save=None, skip=0.8e-6):
    """Final window of the whole circuit from the operating point's presets.

    Runs at WINDOW numerics; VOUT must drift less than 0.5 % and every gate's drift times its
    time constant must imply a shift under 10 mV. The first 0.8 us, in which the nodes settle
    from their presets at the RF cycle's scale, are left out of the check.
    """
    waves = simulate(setup, point.vout, point.settled, tstop, name, save, numerics=WINDOW)
    drift, worst, shifts = check(point, waves, skip=skip)
    ok = abs(drift) < VOUT_DRIFT_PCT and abs(worst) < BIAS_SHIFT_V
    return waves, drift, worst, ok
