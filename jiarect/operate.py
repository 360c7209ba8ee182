"""Settled operating point of the whole circuit at one code, load and corner.

The gates and dividers of the ten stages settle over milliseconds, VOUT over microseconds, so
the point is found in rounds of short runs of the RF path from presets, never by waiting. The
stage variants are first settled alone (jiarect.stage) at the chain's swing and step, which
presets an even ladder, and the single stage twice more, at a larger step and a larger swing,
which gives its balance as a linear function of both. Each round runs the chain once and reads
VOUT's drift, every stage's step, the RF swing and each bias node's mean net current from its
devices. VOUT takes half a Newton step on its drift (the slope from one run with the ladder
scaled, in the first round); every stage's g and mid move toward the balance at the step and
swing that the stage ran at, plus a correction that each round's device currents add to
(`_moves`). Rounds stop when VOUT's step is under 0.3 % and every bias node's current times its
resistance to its stage output implies under 9 mV; a search that stops short fails. The window
then runs the whole circuit from the point and, where its check fails, continues the same
rounds on the whole circuit (at most WINDOW_ROUNDS runs).
"""
import sys
from dataclasses import dataclass, field

import numpy as np

from . import bench, bias, measure, preset, spice, stage

WINDOW_CYCLES = 100
VOUT_DRIFT_PCT = 0.5       # the specification's settled window
BIAS_SHIFT_V = 0.010
# the search's own convergence, a little tighter on the bias nodes than the window's so that the
# whole circuit's window, which adds the rest of the circuit to the RF path, has some room (a
# window that fails takes further rounds). On the stages' resistances measured at their balance
# the RF path's rounds from code 8 to code 0 wandered between 7.0 and 13.0 mV at tt and 8.9 and
# 12.5 mV at ss_cold over their last eight rounds without passing 7 mV (search_step, .ci/run of
# cbdb003), so 9 mV. 0.1 % on VOUT was tried: VOUT then swung slowly through 100 mV over 20
# rounds at tt (notes: chain-operating-point)
VOUT_STEP_PCT = 0.3
SEARCH_SHIFT_V = 0.009
ROUNDS = 20
# from another code's or load's settled point: in the .ci/run of 7b130ad every continuation
# that settled did so within eight rounds, and those that did not wandered for all twenty. With
# the stacked MIMs' paths and the RF input's loads, the point at code 0 (startup, tt) closed in
# on its gates by about 0.6 mV a round and stood at 8.0 mV after twelve: sixteen rounds
CONTINUATION_ROUNDS = 16
WINDOW_ROUNDS = 3          # whole-circuit rounds that the window may take to settle
RUN = 0.4e-6
SCALE = 0.02               # ladder scaling of the slope run
RELAX = 0.65               # share of the way to the one-stage balance a round
CORRECTION = np.array([0.3, 0.5])   # gain of the correction on g and on mid a round
# gain of the shared correction on the stages' mean Newton step, on g and on mid, a round. The
# gates' currents have a common part that the chain answers: VOUT and every stage's output move
# with the gates, so a stage's own correction is mostly undone. From code 8 to code 0 at tt
# (search_step, .ci/run of 32f7856) the gates' mean current fell only from -34 to -16 pA over
# ten rounds, a tenth a round, while their spread about the mean and the mids' mean (within
# +/-3 pA) closed; the common part alone takes a larger gain
COMMON_CORRECTION = np.array([1.0, 0.0])
STALL = (0.75, 1.05)       # a round's ratio of the common part to the one before, as stalled
VOUT_DAMPING = 0.5
# from the second round on, VOUT's step is taken on the secant of drift against VOUT over the
# last two rounds, which holds the bias nodes' answer as well: at tt it was about a third of the
# ladder's slope, so half Newton steps on the ladder's slope shrank by only a sixth a round
SECANT_DAMPING = 0.7
SECANT_RANGE = (1 / 8, 2.0)       # the secant's share of the ladder's slope that is trusted
NODE_LIMIT = 0.06          # largest bias move a round, V
VOUT_LIMIT = 0.04          # largest VOUT move a round, relative
# the balance is linear about the swing and step it was settled at; where the chain has moved
# further than this from that centre, the stages are settled again there (at ss_cold the
# guess's 0.65 V swing against the chain's 0.76 V left the targets 0.1 V of swing away)
RECENTRE_SWING = 0.03      # relative
RECENTRE_STEP = 0.08       # relative
RECENTRES = 2

# 20 ps steps. 40 ps and trtol 7, as the search and stress run the whole circuit, agreed from the
# same point at tt (drift -2.33 against -2.30 mV/us, every bias node's current within 1.5 pA) in
# 30 % less time, but in the .ci/run of fd14b3f search_step's code-0 point at ff_hot was not
# found in 16 rounds with them (stage 5's gate +12.9 mV, the gates swinging +/-350 pA from round
# to round), where 20 ps had found it (notes: whole-circuit-cost)
COARSE = (".options reltol=1e-4 method=trap", "20p")


@dataclass
class Point:
    vout: float
    vpk: float
    nodes: dict                      # stage -> absolute s, g, mid, n1
    settled: dict                    # variant -> stage.Settled
    figures: dict = field(default_factory=dict)
    balance: object = None           # the one-stage balance the search used
    # stage -> (g, mid) correction, V; "common": the stages' mean Newton steps, last three rounds
    corrections: dict = field(default_factory=dict)


def bias_terms(prefix):
    """Per stage, the MOS terminals on g and on mid of a rectifier instance."""
    return {k: stage.node_terms(preset.VARIANT[k], f"{prefix}.x{k}") for k in preset.STAGES}


def saved(prefix):
    """Node voltages and device vectors that a settling figure needs."""
    nodes = ["VOUT", "RFIN", "port"]
    for k in preset.STAGES:
        nodes += [f"{prefix}.x{k}.g", f"{prefix}.x{k}.xcore.mid", f"{prefix}.x{k}.n1"]
        if k < 10:
            nodes.append(f"{prefix}.s{k}")
    vectors = [f"v({node})" for node in nodes] + ["i(Vrf)"]
    for g_terms, m_terms in bias_terms(prefix).values():
        vectors += [v for v in bias.vectors(g_terms) + bias.vectors(m_terms) if v not in vectors]
    return vectors


def _tail(entries, vectors, numerics, tstop, tstart, name):
    return f"""{preset.ic_line(entries)}
{numerics[0]}
.save {' '.join(vectors)}
.control
set num_threads=1
set wr_singlescale
tran 10p {tstop} {tstart:.6e} {numerics[1]}
wrdata {name}.dat {' '.join(vectors)}
.endc
.end
"""


def whole_body(setup):
    """The whole circuit with its bench sources, without presets and analysis."""
    return f"""jiarect whole circuit, preset at its operating point
{bench.includes()}
{bench.top(setup)}
{setup.extra}
"""


def core_body(setup, vddi=1.75):
    """RF path alone (bank, rectifier, output hold), for finding the point quickly.

    The rest of the whole circuit draws nothing from the RF path; it is left out here only to
    make the search about two to three times faster. Figures come from the whole circuit.
    """
    bits = "\n".join(f"Vd{bit} cd{bit} 0 {vddi if (setup.code >> bit) & 1 else 0}"
                     for bit in range(4))
    return f"""jiarect RF path, preset at its operating point
{bench.includes()}
.subckt jiarect_rf_core RFIN VOUT VDDI VSS d0 d1 d2 d3
Xbank RFIN d0 d1 d2 d3 VDDI VSS match_bank
Xrect RFIN VOUT VSS sbg_rectifier
Xhold VOUT VSS output_hold
.ends jiarect_rf_core
{bench.rf_source(setup)}
Vddi vddis 0 {vddi}
Rddi vddis vddi 1k
Cddi vddi 0 10p
Xcore RFIN VOUT vddi 0 cd0 cd1 cd2 cd3 jiarect_rf_core
{bits}
Rload VOUT 0 {setup.rload}
"""


def presets(setup, point, core, vddi=1.75, gate_scale=1.0):
    if core:
        return bench.rf_presets(point, setup.code, vddi, gate_scale, prefix="xcore")
    return bench.rf_presets(point, setup.code, vddi, gate_scale) | bench.LATCH | setup.presets


def simulate(setup, point, tstop, name, core=False, tstart=None, numerics=COARSE, light=False):
    """Run from the point's presets; waveforms of the saved vectors from tstart on.

    light: only the port, RFIN and VOUT are saved.
    """
    prefix = "xcore.xrect" if core else "xtop.xrect"
    vectors = ["v(VOUT)", "v(RFIN)", "v(port)", "i(Vrf)"] if light else saved(prefix)
    tstart = tstop - 2.2 * WINDOW_CYCLES * spice.PERIOD if tstart is None else tstart
    body = core_body(setup) if core else whole_body(setup)
    text = body + _tail(presets(setup, point, core), vectors, numerics, tstop, tstart, name)
    spice.run(text, name, timeout=4 * 3600)
    waves = spice.read_wrdata(spice.workdir() / f"{name}.dat", vectors, single_scale=True)
    waves["i_port"] = -waves["i(Vrf)"]
    return waves


def swing(waves, cycles=WINDOW_CYCLES):
    """Half the peak-to-peak of RFIN over the last cycles.

    The stage's bias follows the RF peaks, so the one-stage run is driven at the chain's peak
    swing rather than at its fundamental.
    """
    time = waves["time"]
    keep = time > time[-1] - cycles * spice.PERIOD
    if keep.sum() < 10:
        raise measure.MeasurementError("too few points to read the RF swing")
    rfin = waves["v(RFIN)"][keep]
    return float(rfin.max() - rfin.min()) / 2


def state(waves, prefix):
    """Whole-cycle means of every stage's nodes and its bias nodes' device currents."""
    time = waves["time"]
    end = time[-1]
    start = end - WINDOW_CYCLES * spice.PERIOD
    nodes, currents = {}, {}
    for k, (g_terms, m_terms) in bias_terms(prefix).items():
        name = f"{prefix}.x{k}"
        out = "v(VOUT)" if k == 10 else f"v({prefix}.s{k})"
        nodes[k] = {key: measure.mean(time, waves[vec], start, end)
                    for key, vec in (("s", out), ("g", f"v({name}.g)"),
                                     ("mid", f"v({name}.xcore.mid)"), ("n1", f"v({name}.n1)"))}
        currents[k] = np.array([bias.node_current(time, waves, g_terms, start, end),
                                bias.node_current(time, waves, m_terms, start, end)])
    drift = measure.drift_rate(time, waves["v(VOUT)"], spice.FREQ, WINDOW_CYCLES)
    return {"nodes": nodes, "currents": currents, "drift": drift, "swing": swing(waves),
            "vout": nodes[10]["s"]}


def shifts(point, currents):
    """Per stage, each bias node's current times its resistance to its stage output, V."""
    return {k: stage.implied_shifts(point.settled[preset.VARIANT[k]].jacobian, currents[k])
            for k in preset.STAGES}


def worst_shift(point, currents):
    """(stage, node, current A, resistance Ohm, shift V) of the largest implied shift."""
    best = None
    for k, pair in shifts(point, currents).items():
        rs = stage.resistances(point.settled[preset.VARIANT[k]].jacobian)
        for index, node in enumerate(("g", "mid")):
            if best is None or abs(pair[index]) > abs(best[4]):
                best = (k, node, currents[k][index], rs[index], pair[index])
    return best


def _moved(nodes, vout_ratio, offsets=None):
    """Nodes with the ladder scaled by vout_ratio and bias nodes moved by offsets (stage -> dg, dm)."""
    out = {}
    for k in preset.STAGES:
        node = nodes[k]
        vin = nodes[k - 1]["s"] if k > 1 else 0.0
        s_new = node["s"] * vout_ratio
        vin_new = vin * vout_ratio
        dg, dm = (0.0, 0.0) if offsets is None else offsets[k]
        out[k] = {"s": s_new, "g": node["g"] - node["s"] + s_new + dg,
                  "mid": node["mid"] - node["s"] + s_new + dm,
                  "n1": node["n1"] - vin + vin_new}
    return out


def settle_stages(vpk, step, name, guess=None, log=None):
    """Every stage variant settled alone at this swing and step."""
    settled = {}
    for variant in stage.VARIANTS:
        start = guess.get(variant) if guess else None
        settled[variant] = stage.settle(vpk, step, name=f"{name}_{variant}",
                                        guess=None if start is None else (start.gate, start.mid),
                                        variant=variant)
    one = settled["sbg_stage"]
    (log or _stderr)(f"{name}: stage at vpk {vpk:.4f} V, step {step:.4f} V: gap {one.gap:+.4f} V, "
                     f"mid {one.mid - one.step:+.4f} V above DCOUT")
    return settled


def _stderr(text):
    print(text, file=sys.stderr)


@dataclass
class Balance:
    """Settled gap and mid of one stage, linear in its step and the swing about a centre."""
    step: float
    vpk: float
    gap: np.ndarray          # value, d/dstep, d/dvpk
    mid: np.ndarray          # mid above DCOUT: value, d/dstep, d/dvpk

    def at(self, step, vpk):
        offset = np.array([1.0, step - self.step, vpk - self.vpk])
        return float(self.gap @ offset), float(self.mid @ offset)


def balance(settled, name, log=None):
    """The single stage's balance about its settled centre, from two more settles."""
    centre = settled["sbg_stage"]
    guess = (centre.gate, centre.mid)
    steps = stage.settle(centre.vpk, centre.step * 1.1, name=f"{name}_bs", guess=guess)
    swings = stage.settle(centre.vpk * 1.03, centre.step, name=f"{name}_bv", guess=guess)
    gap = np.array([centre.gap, (steps.gap - centre.gap) / (0.1 * centre.step),
                    (swings.gap - centre.gap) / (0.03 * centre.vpk)])
    mid = [centre.mid - centre.step, steps.mid - steps.step, swings.mid - swings.step]
    mid = np.array([mid[0], (mid[1] - mid[0]) / (0.1 * centre.step),
                    (mid[2] - mid[0]) / (0.03 * centre.vpk)])
    (log or _stderr)(f"{name}: gap {gap[0]:+.4f} V, {gap[1]:+.3f} V/V of step, "
                     f"{gap[2]:+.3f} V/V of swing")
    return Balance(centre.step, centre.vpk, gap, mid)


def find(setup, vout=None, vpk=0.6, name="op", rounds=None, log=None, start=None, guess=None):
    """Operating point at this code and load from short runs of the RF path.

    start: a Point to continue from (another code or load), moved to vout where that is
    given; else an even ladder from stages settled at (vpk, vout / 10), each from guess
    (variant -> Settled) where given.
    """
    log = log or _stderr
    if rounds is None:
        rounds = ROUNDS if start is None else CONTINUATION_ROUNDS
    if start is None:
        settled = settle_stages(vpk, vout / 10, f"{name}_st", guess=guess, log=log)
        point = Point(vout, vpk, preset.ladder(vout, settled), settled)
        centre = balance(settled, f"{name}_st", log)
        corrections = {}
    else:
        ratio = 1.0 if vout is None else vout / start.vout
        point = Point(start.vout * ratio, start.vpk, _moved(start.nodes, ratio), start.settled)
        centre, corrections = start.balance, dict(start.corrections)
        corrections.pop("common", None)     # a stall is judged afresh at the new code or load
        if abs(ratio - 1) > 0.1:
            # another load: the stages and their balance afresh at the new step
            point.settled = settle_stages(point.vpk, point.vout / 10, f"{name}_st",
                                          guess=start.settled, log=log)
            centre, corrections = balance(point.settled, f"{name}_st", log), {}
            point.nodes = preset.ladder(point.vout, point.settled)
    prefix = "xcore.xrect"
    slope = None
    recentred = 0
    last = None                     # (VOUT, drift) of the round before
    for round_ in range(rounds):
        base = state(simulate(setup, point, RUN, f"{name}_{round_}a", core=True), prefix)
        step = base["vout"] / 10
        if recentred < RECENTRES and (abs(base["swing"] / centre.vpk - 1) > RECENTRE_SWING
                                      or abs(step / centre.step - 1) > RECENTRE_STEP):
            recentred += 1
            point.settled = settle_stages(base["swing"], step, f"{name}_st{recentred}",
                                          guess=point.settled, log=log)
            centre = balance(point.settled, f"{name}_st{recentred}", log)
        worst = worst_shift(point, base["currents"])
        if slope is None:
            scaled = Point(point.vout * (1 + SCALE), point.vpk, _moved(point.nodes, 1 + SCALE),
                           point.settled)
            up = state(simulate(setup, scaled, RUN, f"{name}_{round_}b", core=True), prefix)
            slope = (up["drift"] - base["drift"]) / (up["vout"] - base["vout"])
        # the scaled run's slope is that of the ladder alone; over a whole round the bias
        # nodes follow and change the answer, so half a Newton step on it, or a damped step on
        # the secant of the last two rounds where that lies in a trusted share of it
        dv = -VOUT_DAMPING * base["drift"] / slope
        if last is not None and abs(base["vout"] - last[0]) > 1e-3:
            secant = (base["drift"] - last[1]) / (base["vout"] - last[0])
            share = secant / slope
            if SECANT_RANGE[0] <= share <= SECANT_RANGE[1]:
                dv = -SECANT_DAMPING * base["drift"] / secant
        last = (base["vout"], base["drift"])
        dv = float(np.clip(dv, -VOUT_LIMIT * base["vout"], VOUT_LIMIT * base["vout"]))
        log(f"{name}: round {round_}: VOUT {base['vout']:.4f} V, drift "
            f"{base['drift'] * 1e-3:+.3f} mV/us, step {dv * 1e3:+.1f} mV; swing "
            f"{base['swing']:.4f} V; worst bias node: stage {worst[0]} {worst[1]}, "
            f"{worst[2] * 1e12:+.2f} pA x {worst[3] * 1e-6:.0f} MOhm = {worst[4] * 1e3:+.2f} mV")
        if abs(dv) < VOUT_STEP_PCT / 100 * base["vout"] and abs(worst[4]) < SEARCH_SHIFT_V:
            found = Point(base["vout"], base["swing"], base["nodes"], point.settled,
                          {"drift": base["drift"], "worst": worst, "rounds": round_ + 1,
                           "slope": slope})
            found.balance, found.corrections = centre, corrections
            return found
        point = _advance(base, dv, centre, point, corrections)
    raise spice.SimulationError(
        f"{name}: operating point not found in {rounds} rounds: VOUT {base['vout']:.4f} V, "
        f"its step {dv * 1e3:+.1f} mV; worst bias node stage {worst[0]} {worst[1]} "
        f"{worst[4] * 1e3:+.2f} mV")


def _advance(base, dv, centre, point, corrections):
    """The next round's point: VOUT moved by dv (clipped), the stages by their moves."""
    dv = float(np.clip(dv, -VOUT_LIMIT * base["vout"], VOUT_LIMIT * base["vout"]))
    moves = _moves(base, centre, point, corrections)
    ratio = (base["vout"] + dv) / base["vout"]
    return Point(base["vout"] + dv, base["swing"], _moved(base["nodes"], ratio, moves),
                 point.settled)


def _moves(base, centre, point, corrections):
    """Every stage's (g, mid) move toward its balance at the step and swing it ran at.

    A stage's output answers to its own gate within the run (a stronger pump takes a larger
    share of VOUT), so a Newton step on g through the one-stage Jacobian, which holds the step,
    is mostly undone by the chain, and steps on g from the chain's currents were seen to grow
    from round to round. Each stage is moved instead toward the one-stage balance at its own
    measured step and the chain's swing, part of the way (RELAX), since the step then answers
    back. The one-stage bench misses what the chain adds (the ripple of the stage's output on
    mid's diodes, the first stage's input at ground), so each node's own Newton step from its
    devices' current, through its own diagonal of the one-stage Jacobian, is added each round
    to a per-stage correction of the balance, with a small gain on g (CORRECTION), whose
    larger gains were seen to grow from round to round. The gates' mean Newton step over the
    ten stages is added to every stage's correction as well (COMMON_CORRECTION), in rounds
    where that mean has stalled (STALL): the chain answers a common move of the
    gates by moving VOUT and every output with them, so the stages' own corrections close a
    common error only slowly.
    """
    moves = {}
    own = {k: np.clip(-np.asarray(base["currents"][k])
                      / np.diag(point.settled[preset.VARIANT[k]].jacobian), -0.03, 0.03)
           for k in preset.STAGES}
    common = np.mean([own[k] for k in preset.STAGES], axis=0)
    # the shared correction only where the common part has stalled: the same sign over the last
    # three rounds, each a ratio of STALL to the one before. The first rounds from a preset or
    # another code swing through zero (at tt from code 8 to code 0 the gates' mean went +141,
    # +19, -22 pA), and where the common part swings with VOUT (ff_hot; 200 kOhm) a shared
    # correction was seen to drive the swing: at ff_hot from code 8 to code 0 the gates' mean
    # went -299, -228, -49, +98, +438 pA with it taken on the sign alone
    history = corrections.get("common", [])[-2:] + [common]
    corrections["common"] = history
    shared = np.zeros(2)
    if len(history) == 3:
        older, last, now = history
        with np.errstate(divide="ignore", invalid="ignore"):
            first, second = last / older, now / last
        stalled = ((first >= STALL[0]) & (first <= STALL[1])
                   & (second >= STALL[0]) & (second <= STALL[1]))
        shared = np.where(stalled, common, 0.0)
    for k in preset.STAGES:
        node = base["nodes"][k]
        vin = base["nodes"][k - 1]["s"] if k > 1 else 0.0
        gap, mid = centre.at(node["s"] - vin, base["swing"])
        corrections[k] = (corrections.get(k, np.zeros(2)) + CORRECTION * own[k]
                          + COMMON_CORRECTION * shared)
        target = np.array([node["s"] - gap, node["s"] + mid]) + corrections[k]
        move = RELAX * (target - np.array([node["g"], node["mid"]]))
        moves[k] = tuple(np.clip(move, -NODE_LIMIT, NODE_LIMIT))
    return moves


def window(setup, point, name="window", tstop=0.5e-6, core=False, numerics=COARSE,
           rounds=WINDOW_ROUNDS, log=None):
    """Final window from the point's presets: figures and whether it settled.

    Settled: VOUT drifts less than 0.5 % over the saved window, and every bias node's mean
    net current times its resistance to its stage output implies under 10 mV. Where a run
    fails that check, the point takes one more round of its search on this circuit (VOUT's
    half Newton step with the search's slope, the stages' moves with their corrections) and
    the window runs again, at most rounds runs in all; the last run is the one judged.
    """
    log = log or _stderr
    prefix = "xcore.xrect" if core else "xtop.xrect"
    slope = point.figures.get("slope")
    for round_ in range(rounds):
        tag = name if round_ == 0 else f"{name}_{round_}"
        waves = simulate(setup, point, tstop, tag, core=core, numerics=numerics)
        got = state(waves, prefix)
        time = waves["time"]
        drift_pct = measure.drift_pct(time, waves["v(VOUT)"], spice.FREQ, WINDOW_CYCLES)
        worst = worst_shift(point, got["currents"])
        ok = abs(drift_pct) < VOUT_DRIFT_PCT and abs(worst[4]) < BIAS_SHIFT_V
        log(f"{tag}: VOUT {got['vout']:.4f} V, drift {drift_pct:+.4f} %; worst bias node: "
            f"stage {worst[0]} {worst[1]}, {worst[2] * 1e12:+.2f} pA x "
            f"{worst[3] * 1e-6:.0f} MOhm = {worst[4] * 1e3:+.2f} mV")
        if ok or round_ == rounds - 1 or slope is None or point.balance is None:
            return waves, {"drift_pct": drift_pct, "worst": worst, "ok": ok,
                           "swing": got["swing"], "vout": got["vout"], "rounds": round_ + 1}
        moved = _advance(got, -VOUT_DAMPING * got["drift"] / slope, point.balance, point,
                         point.corrections)
        moved.figures = dict(point.figures)
        moved.balance, moved.corrections = point.balance, point.corrections
        point = moved
