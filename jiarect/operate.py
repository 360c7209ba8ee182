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


COARSE = (".options reltol=1e-4 method=trap", "20p")
FINE = (".options reltol=1e-6 vntol=1e-8 abstol=1e-14 method=trap", "4p")
# Tight Newton tolerances with the step left to the 20 ps limit (trtol relaxes the truncation
# test): a one-stage gate's tie current at its FINE-settled point reads 31 pA here, 15 pA at
# FINE and -191 pA at COARSE (one-stage probes, tt, 0.68 V peak, 0.51 V step); about 1.3 times
# COARSE's cost in the whole circuit.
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


def core_deck(setup, vout, settled, tstop, name, save, numerics=COARSE, vddi=1.75, lines=""):
    """RF path alone (bank, rectifier, output hold), for finding presets quickly.

    The rest of the whole circuit draws nothing from the RF path; it is left out here only to
    make the preset search about two to three times faster. Figures come from the whole circuit.
    lines: more elements (ties), with nodes named as in the whole circuit.
    """
    entries = bench.rf_presets(vout, settled, setup.code, vddi) | setup.presets
    entries = {key.replace("xtop.", "xcore."): value for key, value in entries.items()}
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
{lines.replace("xtop.", "xcore.")}
{_tail(entries, vectors, numerics, tstop, name)}"""


def simulate(setup, vout, settled, tstop, name, save=None, numerics=COARSE, core=False,
             lines=""):
    save = save or probe_nodes()
    if core:
        text = core_deck(setup, vout, settled, tstop, name, save, numerics, lines=lines)
    else:
        text = deck(setup, vout, settled, tstop, name, save, numerics)
    spice.run(text, name, timeout=4 * 3600)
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


def find(setup, vout=5.0, vpk=0.6, name="op", iterations=6, tstop=1.2e-6, log=None):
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
    settled = stage.settle(vpk, vout / 10, name=f"{name}_stf", guess=guess)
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


TIE_GATE = 2e5       # loads a gate less than its coupling MIM does at 915 MHz
TIE_VOUT = 1e4       # pins VOUT within a fifth of a microsecond against 20 pF
TIED_CYCLES = 100
MOVE = 0.1


def _gate(k):
    return f"xtop.xrect.x{k}.g"


def _below(k):
    return "0" if k == 1 else f"xtop.xrect.s{k - 1}"


def _tied(setup, point, presets, sources, vout_source, tstop, name, numerics=COARSE):
    """One run of the RF path with every gate and VOUT tied to a source.

    Returns each node's mean over the last cycles and the current each tie feeds in.
    """
    lines = [f"Vtv tv 0 {vout_source:.6f}", f"Rtv tv VOUT {TIE_VOUT}"]
    for k in range(1, 11):
        lines += [f"Vtg{k} tg{k} 0 {sources[k]:.6f}", f"Rtg{k} tg{k} {_gate(k)} {TIE_GATE}"]
    save = sorted(presets)
    run = replace(setup, presets=presets)
    waves = simulate(run, point.vout, point.settled, tstop, name, save=save, core=True,
                     lines="\n".join(lines), numerics=numerics)
    time = waves["time"]
    span = TIED_CYCLES * spice.PERIOD
    got = {node: measure.mean(time, waves[node], tstop - span, tstop) for node in save}
    ties = {k: (sources[k] - got[_gate(k)]) / TIE_GATE for k in range(1, 11)}
    ties["VOUT"] = (vout_source - got["VOUT"]) / TIE_VOUT
    # the state at the last point, a whole number of RF cycles from the start: the RF source's
    # phase there is the one a run starting from these values begins with
    ends = {node: float(waves[node][-1]) for node in save}
    return got, ties, ends


def settle_chain(setup, point, vout=None, name="chain", rounds=5, cycles=732, log=None):
    """Presets of the RF path with every gate settled in the chain itself.

    A stage inside the chain does not sit at the uniform step and common swing of the one-stage
    run (stacked coupling MIMs, the deep n-well at VOUT, unequal steps), so its settled gate
    differs. Each gate, and VOUT, is tied to a source here; the tie current is the node's mean
    net device current. Each round runs the chain three times: at the current sources, with
    every gate source raised by delta, and with VOUT's raised by 1 %; from the changes, Newton
    steps on each gate's offset from its own stage input and on VOUT drive every tie current
    to zero, as the one-stage bench does for one stage. The returned presets are the node
    voltages at the end of a last tied run at the settled sources; it ends on a whole RF cycle,
    so a run started from them starts at the RF phase they were taken at. The numerics are the
    window's (WINDOW), so the simulator's own charge error is part of the settled point that
    the window then checks.
    """
    log = log or (lambda text: print(text, file=sys.stderr))
    tstop = cycles * spice.PERIOD
    vout = point.vout if vout is None else vout
    presets = bench.rf_presets(vout, point.settled, setup.code) | dict(setup.presets)
    presets["VOUT"] = vout
    offsets = {k: presets[_gate(k)] - (presets[_below(k)] if k > 1 else 0.0)
               for k in range(1, 11)}
    delta = 0.02
    pool = ThreadPoolExecutor(3)

    def sources_for(trial, extra):
        out = {}
        for k in range(1, 11):
            out[k] = (trial[_below(k)] if k > 1 else 0.0) + offsets[k] + extra
            trial[_gate(k)] = out[k]
        return out

    def measured(got, k):
        return got[_gate(k)] - (got[_below(k)] if k > 1 else 0.0)

    for rnd in range(rounds):
        dv = 0.01 * vout
        jobs = []
        for tag, extra, vextra in (("o", 0.0, 0.0), ("g", delta, 0.0), ("v", 0.0, dv)):
            trial = dict(presets)
            src = sources_for(trial, extra)
            jobs.append(pool.submit(_tied, setup, point, trial, src, vout + vextra, tstop,
                                    f"{name}{rnd}{tag}", numerics=WINDOW))
        (g0, t0, _), (gg, tg, _), (gv, tv, _) = (job.result() for job in jobs)
        # VOUT's own slope and the gates' pull on it; each gate's slope and VOUT's pull on it
        a = (tv["VOUT"] - t0["VOUT"]) / (gv["VOUT"] - g0["VOUT"])
        b = (tg["VOUT"] - t0["VOUT"]) / delta
        slopes, pulls = {}, {}
        for k in range(1, 11):
            moved = measured(gg, k) - measured(g0, k)
            slopes[k] = (tg[k] - t0[k]) / moved if moved else 0.0
            pulls[k] = (tv[k] - t0[k]) / (gv["VOUT"] - g0["VOUT"])
        live = [k for k in range(1, 11) if slopes[k] != 0.0]
        # gate moves as functions of the VOUT move, then VOUT's equation with their mean
        num = t0["VOUT"] - b * sum(t0[k] / slopes[k] for k in live) / 10
        den = a - b * sum(pulls[k] / slopes[k] for k in live) / 10
        step_v = -num / den if den else 0.0
        step_v = min(max(step_v, -0.05 * vout), 0.05 * vout)
        moves = {k: (-(t0[k] + pulls[k] * step_v) / slopes[k] if k in live else 0.0)
                 for k in range(1, 11)}
        moves = {k: min(max(m, -MOVE), MOVE) for k, m in moves.items()}
        log(f"{name}: round {rnd}: VOUT {g0['VOUT']:.4f} V, tie {t0['VOUT'] * 1e6:+.2f} uA, "
            f"move {step_v * 1e3:+.1f} mV; gate offset mV, tie pA, move mV: " + "; ".join(
                f"{measured(g0, k) * 1e3:.0f} {t0[k] * 1e12:+.0f} {moves[k] * 1e3:+.1f}"
                for k in range(1, 11)))
        # the chain's own unequal steps carry into the next presets, scaled to the new VOUT
        scale = (g0["VOUT"] + step_v) / g0["VOUT"]
        presets = {node: g0[node] * (1.0 if "xbank" in node else scale) for node in presets}
        offsets = {k: measured(g0, k) + moves[k] for k in range(1, 11)}
        vout = g0["VOUT"] + step_v
        presets["VOUT"] = vout
        worst = max(abs(m) for m in moves.values())
        if worst < 0.003 and abs(step_v) < 0.002 * vout:
            break
        delta = max(min(delta, 2 * worst), 0.005)
    trial = dict(presets)
    src = sources_for(trial, 0.0)
    got, ties, ends = _tied(setup, point, trial, src, vout, tstop, f"{name}f", numerics=WINDOW)
    pool.shutdown()
    log(f"{name}: final tied run: VOUT {got['VOUT']:.4f} V, tie on VOUT "
        f"{ties['VOUT'] * 1e6:+.2f} uA, gate ties, pA: "
        + " ".join(f"{ties[k] * 1e12:.0f}" for k in range(1, 11)))
    return ends


def settled_window(setup, point, tstop=1.6e-6, name="window", save=None, skip=0.8e-6):
    """Final window of the whole circuit from presets settled in the chain (settle_chain).

    Runs at the numerics the presets were settled at; VOUT must drift less than 0.5 % and every
    gate's drift times its time constant must imply a shift under 10 mV.
    """
    waves = simulate(setup, point.vout, point.settled, tstop, name, save, numerics=WINDOW)
    drift, worst, shifts = check(point, waves, skip=skip)
    ok = abs(drift) < VOUT_DRIFT_PCT and abs(worst) < BIAS_SHIFT_V
    return waves, drift, worst, ok
