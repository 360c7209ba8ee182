"""Settled operating point of the whole circuit at one code, load and corner.

Every rectifier node is preset from a settled one-stage run at the chain's own swing and step.
Two short runs with VOUT preset on either side of a guess give VOUT's drift, and a secant step
moves the guess to zero drift; the stage is settled again at the new swing and step. The
result is checked over a final window: VOUT drifts less than 0.5 %, and every bias node's
drift times its time constant from the one-stage run implies a shift under 10 mV.
"""
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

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
    rate: float = 0.0


def probe_nodes():
    nodes = ["VOUT", "RFIN", "port"]
    nodes += [f"xtop.xrect.x{k}.g" for k in range(1, 11)]
    return nodes


def deck(setup, vout, settled, tstop, name, save=None, vddi=1.75):
    entries = bench.rf_presets(vout, settled, setup.code, vddi) | setup.presets
    save = save or probe_nodes()
    vectors = " ".join(f"v({node})" for node in save) + " i(Vrf)"
    return f"""jiarect whole circuit, preset at its operating point
{bench.includes()}
{bench.top(setup)}
{setup.extra}
{preset.ic_line(entries)}
.options reltol=1e-4 method=trap
.save {vectors}
.control
set num_threads=1
tran 5p {tstop} 0 5p
wrdata {name}.dat {vectors}
.endc
.end
"""


def simulate(setup, vout, settled, tstop, name, save=None):
    save = save or probe_nodes()
    spice.run(deck(setup, vout, settled, tstop, name, save), name)
    waves = spice.read_wrdata(spice.workdir() / f"{name}.dat", save + ["i_vrf"])
    waves["i_port"] = -waves["i_vrf"]
    return waves


def summarise(waves, start=SETTLE_SKIP):
    time = waves["time"]
    keep = time >= start
    cut = {key: value[keep] for key, value in waves.items()}
    t = cut["time"]
    end = t[-1]
    vpk = abs(measure.phasor(t, cut["RFIN"], spice.FREQ, WINDOW_CYCLES, end))
    rate = measure.drift_rate(t, cut["VOUT"], spice.FREQ, WINDOW_CYCLES)
    vout = measure.mean(t, cut["VOUT"], end - WINDOW_CYCLES * spice.PERIOD, end)
    return {"vpk": vpk, "rate": rate, "vout": vout, "cut": cut}


def find(setup, vout=5.0, vpk=0.65, name="op", iterations=4, tstop=300e-9, log=print):
    """Secant search on the VOUT preset for zero drift, re-settling the stage each time."""
    pool = ThreadPoolExecutor(2)
    settled = None
    for iteration in range(iterations):
        step = vout / 10
        guess = None if settled is None else settled.gate - settled.step
        settled = stage.settle(vpk, step, name=f"{name}_st{iteration}", guess=guess)
        low, high = vout * 0.97, vout * 1.03
        jobs = [pool.submit(simulate, setup, v, settled, tstop, f"{name}_{iteration}{tag}")
                for v, tag in ((low, "a"), (high, "b"))]
        a, b = (summarise(job.result()) for job in jobs)
        if a["rate"] == b["rate"]:
            raise spice.SimulationError(f"{name}: VOUT drift does not depend on its preset")
        slope = (b["rate"] - a["rate"]) / (high - low)
        target = low - a["rate"] / slope
        target = min(max(target, 0.5 * vout), 1.5 * vout)
        new_vpk = a["vpk"] + (b["vpk"] - a["vpk"]) * (target - low) / (high - low)
        log(f"{name}: iteration {iteration}: vout {vout:.4f} -> {target:.4f} V, "
            f"vpk {vpk:.4f} -> {new_vpk:.4f} V, gap {settled.gap:+.4f} V, tau {settled.tau * 1e6:.1f} us")
        done = abs(target - vout) < 0.002 * vout and abs(new_vpk - vpk) < 0.004
        vout, vpk = target, new_vpk
        if done and iteration > 0:
            break
    pool.shutdown()
    settled = stage.settle(vpk, vout / 10, name=f"{name}_stf", guess=settled.gate - settled.step)
    return Point(vout, vpk, settled)


def check(point, waves):
    """Settling figures of a window: VOUT drift in percent and the largest implied bias shift."""
    time = waves["time"]
    keep = time >= SETTLE_SKIP
    t = time[keep]
    vout_drift = measure.drift_pct(t, waves["VOUT"][keep], spice.FREQ, WINDOW_CYCLES)
    shifts = []
    for node in [f"xtop.xrect.x{k}.g" for k in range(1, 11)]:
        rate = measure.drift_rate(t, waves[node][keep], spice.FREQ, WINDOW_CYCLES)
        shifts.append(rate * point.settled.tau)
    worst = max(shifts, key=abs)
    return vout_drift, worst, shifts


def settled_window(setup, point, tstop=1.0e-6, name="window", save=None):
    waves = simulate(setup, point.vout, point.settled, tstop, name, save)
    drift, worst, shifts = check(point, waves)
    ok = abs(drift) < VOUT_DRIFT_PCT and abs(worst) < BIAS_SHIFT_V
    return waves, drift, worst, ok
