"""One sbg_stage driven at a given swing and step: its settled gate bias.

The gate g and the divider's middle node mid settle over milliseconds through leakage devices,
far too slowly to simulate. The bench holds each at a trial voltage through a large tie
resistor (200 kOhm at g, 1 MOhm at mid, both far above the nodes' impedance at 915 MHz), and
reads the net current that the stage's own devices put into each node, averaged over whole RF
cycles (jiarect.bias). Newton steps on the two trial voltages drive both currents to zero, and
the node voltages are then the settled ones. The Jacobian of the two currents, measured by central
differences about the settled point, gives each node's resistance, and with the nodes' capacitances
their time constant.

Every run starts from an operating point with g, mid and n1 held at their presets: the light-load
bleed's inner nodes (sk1 to sk3, under the gates' overlap with DCOUT) take their DC from it, where
a start under uic threw them hundreds of millivolts off in the first step.
"""
from dataclasses import dataclass, field
from functools import lru_cache

import numpy as np

from . import bias, measure, netlist, spice

TIE_GATE = 2e5
TIE_MID = 1e6
NUMERICS = (".options reltol=1e-4 method=trap", "20p")
CYCLES = 100
RUN = 0.3e-6
DELTA = 0.010          # finite-difference step of the Jacobian, V
STEP_LIMIT = 0.08      # largest Newton move a probe, V
CONVERGED = 5e-3       # implied shift of both nodes once settled, V
RESOLUTION = 1.5e-12   # current that repeated runs at reltol 1e-4 do not resolve, A
PROBES = 12            # probes after the Jacobian before a settle gives up
VARIANTS = ("sbg_stage", "sbg_stage_s2", "sbg_stage_s3")


@dataclass
class Settled:
    vpk: float
    step: float
    gate: float          # settled g minus DCIN
    mid: float           # settled mid minus DCIN
    n1: float            # mean of n1 minus DCIN
    current: float       # mean DC output current, A
    junction: float      # mean current from DNW into the wells, A
    jacobian: np.ndarray = field(repr=False)   # d(I_g, I_mid)/d(g, mid) at the point, A/V
    variant: str = "sbg_stage"
    tau: float = float("nan")                   # slowest time constant of g and mid, s
    capacitance: np.ndarray = None              # of g and of mid, F

    @property
    def gap(self):
        return self.step - self.gate

    @property
    def r_gate(self):
        return resistances(self.jacobian)[0]

    @property
    def r_mid(self):
        return resistances(self.jacobian)[1]


@lru_cache(maxsize=None)
def _devices(variant):
    cells = spice.ROOT / "cells" / "sbg_stage.spice"
    subckts = netlist.read_subckts(cells)
    return netlist.flatten(subckts, variant, "x1", ["rf", "din", "dout", "dnw", "0"])


def node_terms(variant, prefix="x1"):
    """MOS terminals on g and on mid of one stage instance named `prefix`."""
    devices = [(path.replace("x1.", f"{prefix}.", 1), model, [n.replace("x1.", f"{prefix}.", 1)
                                                              for n in nets])
               for path, model, nets in _devices(variant)]
    return (bias.terminals(devices, f"{prefix}.g"),
            bias.terminals(devices, f"{prefix}.xcore.mid"))


# DC paths of the stacked MIMs' inner nodes (cells/sbg_stage.spice): the hold chain's segments,
# each (node above, its inner nodes from the top, node below), and each coupling node's feed,
# (hold tap, middle node of its pseudo-resistor)
SEGMENTS = {
    "sbg_stage_s2": [("dcout", ("k1", "k2", "k3"), "d1"), ("d1", ("k4", "k5", "k6"), "vss")],
    "sbg_stage_s3": [("dcout", ("k1", "k2", "k3"), "d1"), ("d1", ("k4", "k5", "k6"), "d2"),
                     ("d2", ("k7", "k8", "k9"), "vss")],
}
FEEDS = {
    "sbg_stage_s2": {"c1": ("d1", "p1"), "c2": ("d1", "p2")},
    "sbg_stage_s3": {"c1": ("d2", "p1"), "c2": ("d2", "p2"), "c3": ("d1", "p3"),
                     "c4": ("d1", "p4")},
}
SEGMENT_SPAN = (0.0, 6.0, 0.005)   # segment voltages tabulated, V (VOUT 13 V gives 5.2 V)


def segment_devices():
    """Device lines of one hold-chain segment, its ends renamed top and 0."""
    top, inner, bottom = SEGMENTS["sbg_stage_s2"][0]
    ports, body = netlist.read_subckts(spice.ROOT / "cells" / "sbg_stage.spice")["sbg_stage_s2"]
    names = {top: "top", bottom: "0", **{n: n for n in inner}}
    lines = []
    for words in body:
        args = [w for w in words[1:] if "=" not in w]
        if bias.MOS.match(args[-1]) and set(args[:-1]) <= set(names):
            lines.append(" ".join([words[0]] + [names.get(w, w) for w in words[1:]]))
    if len(lines) != len(inner) + 1:
        raise spice.SimulationError(f"hold-chain segment: {len(lines)} devices between {top} "
                                    f"and {bottom}, expected {len(inner) + 1}")
    return lines


@lru_cache(maxsize=None)
def _segment_table(header):
    low, high, step = SEGMENT_SPAN
    inner = SEGMENTS["sbg_stage_s2"][0][1]
    vectors = [f"v({n})" for n in inner]
    deck = f"""one segment of the hold chain: its inner nodes against its voltage
{header}
Vtop top 0 0
{chr(10).join(segment_devices())}
.control
set num_threads=1
dc Vtop {low} {high} {step}
wrdata segment.dat {' '.join(vectors)}
.endc
.end
"""
    spice.run(deck, "segment")
    waves = spice.read_wrdata(spice.workdir() / "segment.dat", vectors)
    return waves["time"], np.column_stack([waves[v] for v in vectors])


def segment_split(volts, table=None):
    """Inner nodes of one hold-chain segment above its lower end, at `volts` across it.

    The four devices share their segment's n-well, so the body effect makes the split uneven
    and dependent on the current: it is read from a DC sweep of the segment at the corner.
    """
    sweep, nodes = _segment_table(spice.header()) if table is None else table
    if not sweep[0] <= volts <= sweep[-1]:
        raise spice.SimulationError(f"hold-chain segment at {volts:.3f} V, outside the table's "
                                    f"{sweep[0]:.1f} to {sweep[-1]:.1f} V")
    return [float(np.interp(volts, sweep, nodes[:, j])) for j in range(nodes.shape[1])]


def stack_presets(prefix, variant, out, table=None):
    """DC of every node that the stacked variants add, at the split their paths set.

    Equal segments put the hold taps at equal fractions of DCOUT; each coupling node and the
    middle node of its pseudo-resistor sit at their tap, since the path carries no DC.
    """
    if variant == "sbg_stage":
        return {}
    if variant not in SEGMENTS:
        raise spice.SimulationError(f"unknown stage variant {variant}")
    segments = SEGMENTS[variant]
    share = out / len(segments)
    level = {"dcout": out, "vss": 0.0}
    for index, (_, _, bottom) in enumerate(segments[:-1]):
        level[bottom] = out - (index + 1) * share
    entries = {}
    for top, inner, bottom in segments:
        if bottom != "vss":
            entries[f"{prefix}.{bottom}"] = level[bottom]
        for node, value in zip(inner, segment_split(share, table)):
            entries[f"{prefix}.{node}"] = level[bottom] + value
    for node, (tap, middle) in FEEDS[variant].items():
        entries[f"{prefix}.{node}"] = level[tap]
        entries[f"{prefix}.{middle}"] = level[tap]
    return entries


def _deck(name, vpk, step, vin, dnw, gmin, gate, mid, n1, variant, vectors, uic=False, moved=None,
          extra=""):
    start = RUN - (CYCLES + 2) * spice.PERIOD
    ties = f"Vtg tg 0 {gate}\nRtg tg x1.g {TIE_GATE}\nVtm tm 0 {mid}\nRtm tm x1.xcore.mid {TIE_MID}\n"
    ic = {"x1.g": gate, "x1.n1": n1, "x1.xcore.mid": mid}
    moved = moved or {}
    ic |= {node: value + moved.get(node.split(".")[-1], 0.0)
           for node, value in stack_presets("x1", variant, vin + step).items()}
    return f"""one self-biased-gate stage at a fixed swing and step
{spice.header()}
Vrf rfs 0 dc 0 sin(0 {vpk} {spice.FREQ})
Rrf rfs rf 5
Vin din 0 {vin}
Vout dout 0 {vin + step}
Vdnw dnw 0 {dnw}
X1 rf din dout dnw 0 {variant}
{ties}.ic {' '.join(f'v({node})={value:.6f}' for node, value in ic.items())}
{NUMERICS[0]} gmin={gmin}
.save {' '.join(vectors)}
.control
set num_threads=1
tran 10p {RUN} {start:.6e} {NUMERICS[1]}{' uic' if uic else ''}
wrdata {name}.dat {' '.join(vectors)}
{extra}.endc
.end
"""


def probe(name, vpk, step, gate, mid, n1, vin=0.0, dnw=None, gmin=1e-12, variant="sbg_stage",
          uic=False, moved=None):
    """Node means and device currents into g and mid over the run's last 100 cycles.

    For a stacked variant also the mean and the device current of every node its DC paths add
    (got["stack"], node -> (V, A)). The run starts from an operating point with the presets
    held (uic=False), which a stage far above ground needs (under uic the wells' diodes start at
    0 V) and so do the light-load bleed's inner nodes.
    moved: offsets (V) of the presets of some added nodes, by local name (c1, p1, ...).
    """
    dnw = vin + step if dnw is None else dnw
    g_terms, m_terms = node_terms(variant)
    vectors = ["v(x1.g)", "v(x1.xcore.mid)", "v(x1.n1)", "v(rf)", "i(Vout)", "i(Vdnw)"]
    vectors += [v for v in bias.vectors(g_terms) + bias.vectors(m_terms) if v not in vectors]
    stack = stack_terms(variant)
    for node, terms in stack.items():
        vectors += [v for v in [f"v({node})"] + bias.vectors(terms) if v not in vectors]
    spice.run(_deck(name, vpk, step, vin, dnw, gmin, gate, mid, n1, variant, vectors, uic, moved),
              name)
    waves = spice.read_wrdata(spice.workdir() / f"{name}.dat", vectors)
    time = waves["time"]
    end = time[-1]
    start = end - CYCLES * spice.PERIOD
    got = {key: measure.mean(time, waves[vec], start, end)
           for key, vec in (("g", "v(x1.g)"), ("mid", "v(x1.xcore.mid)"), ("n1", "v(x1.n1)"),
                            ("iout", "i(Vout)"), ("idnw", "i(Vdnw)"))}
    got["ig"] = bias.node_current(time, waves, g_terms, start, end)
    got["imid"] = bias.node_current(time, waves, m_terms, start, end)
    got["rf"] = measure.mean(time, waves["v(rf)"], start, end)
    got["stack"] = {node: (measure.mean(time, waves[f"v({node})"], start, end),
                           bias.node_current(time, waves, terms, start, end))
                    for node, terms in stack.items()}
    return got


def stack_terms(variant, prefix="x1"):
    """MOS terminals on every node that a stacked variant's DC paths add (node -> terminals)."""
    devices = [d for d in _devices(variant) if not d[0].startswith("x1.xcore.")]
    nodes = sorted({net for _, model, nets in devices if bias.MOS.match(model) for net in nets
                    if net.startswith("x1.")})
    return {node.replace("x1.", f"{prefix}.", 1):
            [(path.replace("x1.", f"{prefix}.", 1), model, letter)
             for path, model, letter in bias.terminals(devices, node)]
            for node in nodes}


def node_resistances(variant, vin, step, dnw, gate, mid, gmin, name):
    """DC resistance of every node that the variant's paths add, to the fixed nodes (tf).

    Taken with the RF off, where the paths conduct least, so it is the larger of the two.
    """
    nodes = list(stack_terms(variant))
    sources = "\n".join(f"Itf{index} 0 {node} 0" for index, node in enumerate(nodes))
    runs = "\n".join(f"tf v({node}) Itf{index}\nlet rtf{index} = transfer_function\n"
                      f"print rtf{index}" for index, node in enumerate(nodes))
    deck = f"""one self-biased-gate stage: resistance of the stacks' inner nodes
{spice.header()}
Rrf rf 0 5
Vin din 0 {vin}
Vout dout 0 {vin + step}
Vdnw dnw 0 {dnw}
X1 rf din dout dnw 0 {variant}
Vtg tg 0 {gate}
Rtg tg x1.g {TIE_GATE}
Vtm tm 0 {mid}
Rtm tm x1.xcore.mid {TIE_MID}
{sources}
.options gmin={gmin}
.control
set num_threads=1
set numdgt=12
{runs}
.endc
.end
"""
    got = spice.printed(spice.run(deck, f"{name}_tf"), [f"rtf{i}" for i in range(len(nodes))])
    return {node: got[f"rtf{index}"] for index, node in enumerate(nodes)}


def feed_balance(base, middle, coupling, delta_middle, delta_coupling):
    """Moves of a coupling node and of its pseudo-resistor's middle node that null both currents.

    base, middle, coupling: (current into the coupling node, into the middle node), A, at the
    presets, with the middle node moved by delta_middle and with the coupling node moved by
    delta_coupling. The Newton step on that Jacobian is the coupling node's implied shift at the
    operating point (its current with the middle node balanced, times its resistance with the
    middle node free), and the middle node's offset from its preset.
    """
    base = np.asarray(base, dtype=float)
    jacobian = np.column_stack([(np.asarray(coupling, dtype=float) - base) / delta_coupling,
                                (np.asarray(middle, dtype=float) - base) / delta_middle])
    if jacobian[0, 0] >= 0 or jacobian[1, 1] >= 0 or np.linalg.det(jacobian) <= 0:
        raise spice.SimulationError("a coupling node and its middle node are not a stable balance")
    return newton_step(jacobian, base)


def stack_report(settled, vin, dnw, gmin, name, delta_middle=0.03, delta_coupling=0.01):
    """Largest DC across one MIM and each added node's implied shift, at a settled point.

    Three probes: at the presets, with the pseudo-resistors' middle nodes moved, and with the
    coupling nodes moved. With the RF on, a pseudo-resistor conducts on the swing's peaks, so a
    coupling node's resistance is read there, from the Jacobian of it and its middle node
    (feed_balance). The hold chains' nodes carry no swing: their shift is their current, with the
    feeds at balance, times their resistance with the RF off (node_resistances), which is the
    larger. Returns the largest MIM DC (V) and its MIM, each node's implied shift (V) and each
    middle node's offset from its preset (V).
    """
    variant = settled.variant
    out = vin + settled.step
    gate, mid, n1 = vin + settled.gate, vin + settled.mid, vin + settled.n1
    feeds = FEEDS[variant]
    moves = {"stack": {}, "middle": {m: delta_middle for _, m in feeds.values()},
             "coupling": {c: delta_coupling for c in feeds}}
    # n1 preset at its settled mean, so the coupling nodes start at their own split
    got = {tag: probe(f"{name}_{tag}", settled.vpk, settled.step, gate, mid, n1, vin, dnw, gmin,
                      variant, uic=False, moved=offsets)
           for tag, offsets in moves.items()}
    base = got["stack"]
    level = {"rf": base["rf"], "din": vin, "dout": out, "0": 0.0, "x1.n1": base["n1"],
             "x1.g": base["g"]} | {node: v for node, (v, _) in base["stack"].items()}
    widest = widest_mim(variant, level)

    def current(tag, node):
        return got[tag]["stack"][f"x1.{node}"][1]

    shifts, offsets, steps = {}, {}, {"middle": [], "coupling": []}
    for node, (_, middle) in feeds.items():
        pair = {tag: (current(tag, node), current(tag, middle)) for tag in moves}
        try:
            step_c, step_m = feed_balance(pair["stack"], pair["middle"], pair["coupling"],
                                          delta_middle, delta_coupling)
        except spice.SimulationError as error:
            raise spice.SimulationError(f"{name}: {node}: {error}") from error
        shifts[f"x1.{node}"] = step_c
        offsets[f"x1.{middle}"] = step_m
        steps["coupling"].append(step_c / delta_coupling)
        steps["middle"].append(step_m / delta_middle)
    # every other node read where the feeds balance, on the mean of their moves
    share = {tag: float(np.mean(parts)) for tag, parts in steps.items()}
    ohms = node_resistances(variant, vin, settled.step, dnw, gate, mid, gmin, name)
    for node, r in ohms.items():
        local = node.split(".")[-1]
        if local in feeds or node in offsets:
            continue
        i0 = base["stack"][node][1]
        balanced = i0 + sum((got[tag]["stack"][node][1] - i0) * share[tag] for tag in share)
        shifts[node] = balanced * r
    return {"mim_v": widest[0], "mim": widest[1], "shifts": shifts, "middle_offsets": offsets}


def widest_mim(variant, level):
    """Largest DC across one MIM of a stage instance x1, and that MIM's name.

    level: node voltage of every net a MIM of the variant touches, named as _devices names them
    (rf, din, dout, 0 and x1.<node>). A missing net fails.
    """
    widest = None
    for path, model, nets in _devices(variant):
        if not netlist.MIM.match(model):
            continue
        missing = [net for net in nets if net not in level]
        if missing:
            raise spice.SimulationError(f"{variant}: no voltage for {', '.join(missing)}")
        across = abs(level[nets[0]] - level[nets[1]])
        if widest is None or across > widest[0]:
            widest = (across, path.split(".")[-1])
    if widest is None:
        raise spice.SimulationError(f"{variant}: no MIM")
    return widest


def hold_chains(stages, name):
    """The stacked stages' chain current and the largest DC across any of their MIMs.

    stages: (variant, DCIN, DCOUT) of each stage, simulated together at an operating point with
    the RF off and the outputs held by sources, so g and n1 sit where their leakage puts them.
    Returns (total chain current in A, largest MIM DC in V, index into stages, MIM name).
    """
    lines, names, probes = [], [], {}
    for index, (variant, low, high) in enumerate(stages):
        lines.append(f"Vl{index} l{index} 0 {low}\nVh{index} h{index} 0 {high}\n"
                     f"Vw{index} w{index} 0 {stages[-1][2]}\nX{index} rf l{index} h{index} "
                     f"w{index} 0 {variant}")
        top = SEGMENTS[variant][0][1][0]
        device = next(path for path, model, nets in _devices(variant)
                      if bias.MOS.match(model) and f"x1.{top}" in nets and "dout" in nets)
        path = device.replace("x1.", f"x{index}.", 1)
        names.append((f"ichain{index}", bias.vector(path, "sky130_fd_pr__pfet_g5v0d10v5", "id")))
        nets = {net for _, model, terms in _devices(variant) if netlist.MIM.match(model)
                for net in terms if net.startswith("x1.")}
        for net in sorted(nets):
            probes[(index, net)] = (f"v{index}_{net[3:]}", f"v(x{index}.{net[3:]})")
    pairs = names + list(probes.values())
    deck = f"""stacked stages' hold chains at an operating point
{spice.header()}
Rrf rf 0 5
{chr(10).join(lines)}
.control
set num_threads=1
op
{chr(10).join(f"let {key} = {expr}" for key, expr in pairs)}
set numdgt=12
{chr(10).join(f"print {key}" for key, _ in pairs)}
.endc
.end
"""
    got = spice.printed(spice.run(deck, name), [key for key, _ in pairs])
    widest = (-1.0, -1, "")
    for index, (variant, low, high) in enumerate(stages):
        level = {"rf": 0.0, "din": low, "dout": high, "0": 0.0}
        level |= {net: got[key] for (at, net), (key, _) in probes.items() if at == index}
        across, mim = widest_mim(variant, level)
        if across > widest[0]:
            widest = (across, index, mim)
    return (sum(abs(got[key]) for key, _ in names),) + widest


def newton_step(jacobian, currents):
    """Move of (g, mid) that brings both currents to zero on the linear model."""
    return -np.linalg.solve(jacobian, currents)


def resistances(jacobian):
    """Each node's resistance to its stage output with the other bias node left free.

    g reaches DCOUT only through M3 and mid, so its resistance is that of the pair, the Schur
    complement of the Jacobian: 1 / |dI_g/dg - dI_g/dmid dI_mid/dg / (dI_mid/dmid)|.
    """
    (a, b), (c, d) = jacobian
    return np.array([1.0 / abs(a - b * c / d), 1.0 / abs(d - b * c / a)])


def implied_shifts(jacobian, currents):
    """Each node's mean net current times its resistance to its stage output, V."""
    return np.asarray(currents) * resistances(jacobian)


def central_jacobian(name, vpk, step, centre, n1, vin=0.0, dnw=None, gmin=1e-12,
                     variant="sbg_stage", uic=False, delta=DELTA):
    """The Jacobian d(I_g, I_mid)/d(g, mid) at `centre` (absolute g and mid), four probes.

    Central differences: each tie moved by +delta and -delta about the point. The nodes'
    measured means (the ties hold them within a little of their sources) form the moves DX, the
    device currents the changes DF, and J = DF DX^-1. A one-sided difference is the slope
    delta / 2 to one side, which the currents' curvature moves: at tt, 100 kOhm's step, g's
    resistance read 351 MOhm forward, 303 backward and 325 central over 10 mV (onestage, signoff
    sim, schematic).
    """
    xs, fs = [], []
    for axis in range(2):
        for sign, tag in ((1, "p"), (-1, "m")):
            moved = np.array(centre, dtype=float)
            moved[axis] += sign * delta
            got = probe(f"{name}_f{axis}{tag}", vpk, step, moved[0], moved[1], n1, vin, dnw, gmin,
                        variant, uic)
            xs.append([got["g"], got["mid"]])
            fs.append([got["ig"], got["imid"]])
    xs, fs = np.array(xs), np.array(fs)
    dx = np.column_stack([xs[0] - xs[1], xs[2] - xs[3]])
    df = np.column_stack([fs[0] - fs[1], fs[2] - fs[3]])
    if abs(np.linalg.det(dx)) < 0.25 * (2 * delta) ** 2:
        raise spice.SimulationError(f"{name}: the ties did not move g and mid apart")
    return df @ np.linalg.inv(dx)


def fresh_jacobian(settled, name, vin=0.0, dnw=None, gmin=1e-12, delta=DELTA):
    """The Jacobian measured afresh about a settled point, from its record alone."""
    return central_jacobian(name, settled.vpk, settled.step,
                            (vin + settled.gate, vin + settled.mid), vin + settled.n1, vin, dnw,
                            gmin, settled.variant, delta=delta)


def resistance_disagreement(reported, fresh):
    """Largest |reported / fresh - 1| over the bias nodes' resistances (Ohm).

    Both must be the same number of finite, positive resistances, at least one.
    """
    reported = np.asarray(reported, dtype=float)
    fresh = np.asarray(fresh, dtype=float)
    if reported.shape != fresh.shape or reported.ndim != 1 or reported.size == 0:
        raise measure.MeasurementError("resistances to compare must be two equal lists")
    if not (np.all(np.isfinite(reported)) and np.all(np.isfinite(fresh))):
        raise measure.MeasurementError("a resistance to compare is not finite")
    if np.any(reported <= 0) or np.any(fresh <= 0):
        raise measure.MeasurementError("a resistance to compare must be positive")
    return float(np.max(np.abs(reported / fresh - 1)))


def settle(vpk, step, vin=0.0, dnw=None, gmin=1e-12, guess=None, name="stage", tau=False,
           variant="sbg_stage", uic=False, check=True):
    """Settled g and mid of one stage at this swing and step, relative to DCIN.

    guess: (g, mid) relative to DCIN. Newton steps move on a Jacobian that Broyden's update
    carries along the path; once a point passes, the Jacobian is measured about it afresh by
    central differences (central_jacobian) and the point judged again, so the resistances, the
    stability judgment and tau always come from the Jacobian at the balance itself. Fails
    unless each node's implied shift falls under CONVERGED, or its current under RESOLUTION,
    within PROBES Newton probes. With check=False a balance that is not stable is returned
    (judge it with stability()) instead of failing; tau is then not measured.
    """
    g0, m0 = (step - 0.13, step + 0.14) if guess is None else guess
    x = np.array([vin + g0, vin + m0])
    n1 = vin + 0.3
    count = 0

    def at(point, tag):
        nonlocal count, n1
        count += 1
        got = probe(f"{name}_{tag}", vpk, step, point[0], point[1], n1, vin, dnw, gmin, variant,
                    uic)
        n1 = got["n1"]
        return np.array([got["g"], got["mid"]]), np.array([got["ig"], got["imid"]]), got

    def jacobian_at(xs, fs, tag):
        columns = []
        for axis in range(2):
            moved = xs.copy()
            moved[axis] += DELTA
            xm, fm, _ = at(moved, f"{tag}j{axis}")
            columns.append((fm - fs) / (xm[axis] - xs[axis]))
        return np.column_stack(columns)

    def converged(jacobian, fs):
        # each node within its shift bound, or its current within the runs' resolution
        return np.all((np.abs(implied_shifts(jacobian, fs)) < CONVERGED)
                      | (np.abs(fs) < RESOLUTION))

    xs, fs, base = at(x, "0")
    jacobian = jacobian_at(xs, fs, "0")
    fresh = False            # the Jacobian measured about xs by central differences
    for iteration in range(1, PROBES + 1):
        if converged(jacobian, fs):
            if fresh:
                break
            # the Newton steps' matrix is a one-sided or updated secant estimate, not the slope
            # at this point: the balance is judged, and its resistances, stability and tau
            # taken, on a Jacobian measured about the point itself
            count += 4
            jacobian = central_jacobian(f"{name}_{iteration}", vpk, step, xs, n1, vin, dnw,
                                        gmin, variant, uic)
            fresh = True
            if converged(jacobian, fs):
                break
        shifts = implied_shifts(jacobian, fs)
        move = np.clip(newton_step(jacobian, fs), -STEP_LIMIT, STEP_LIMIT)
        xn, fn, got = at(xs + move, f"{iteration}")
        if np.max(np.abs(implied_shifts(jacobian, fn))) < np.max(np.abs(shifts)):
            # Broyden's update keeps the Jacobian true along the step just taken
            dx, df = xn - xs, fn - fs
            jacobian = jacobian + np.outer(df - jacobian @ dx, dx) / np.dot(dx, dx)
        else:
            jacobian = jacobian_at(xn, fn, f"{iteration}")
        fresh = False
        xs, fs, base = xn, fn, got
    else:
        raise spice.SimulationError(
            f"{name}: g and mid not settled after {count} probes: I_g {fs[0] * 1e12:.2f} pA, "
            f"I_mid {fs[1] * 1e12:.2f} pA, implied shifts {shifts[0] * 1e3:.2f} and "
            f"{shifts[1] * 1e3:.2f} mV")
    stable = not (jacobian[0, 0] >= 0 or jacobian[1, 1] >= 0 or np.linalg.det(jacobian) <= 0)
    if check and not stable:
        raise spice.SimulationError(f"{name}: the bias nodes are not a stable balance")
    settled = Settled(vpk, step, xs[0] - vin, xs[1] - vin, base["n1"] - vin, base["iout"],
                      -base["idnw"], jacobian, variant)
    if tau and stable:
        settled.capacitance = capacitances(settled, vin, dnw, gmin, name)
        settled.tau = time_constant(jacobian, settled.capacitance)
    return settled


def capacitances(settled, vin, dnw, gmin, name, delta=0.01, start=0.5e-6):
    """Capacitance of g and of mid, from the charge that each tie gives for a small step.

    The gate's tie source steps at `start` and mid's 0.6 us later, each settling within about
    five tie RC; the charge that the tie gives beyond its new steady current, over the node's
    move. The run starts from an operating point, whose first few hundred ns of RF still move g:
    at tt the gate read 422 fF with its step at 0.2 us and 451 to 452 fF at 0.5, 1.0 and 1.5 us.
    """
    out = vin + settled.step
    g, mid = vin + settled.gate, vin + settled.mid
    t_gate, t_mid, t_end = start, start + 0.6e-6, start + 0.8e-6
    ic = {"x1.g": g, "x1.n1": vin + settled.n1, "x1.xcore.mid": mid}
    ic |= stack_presets("x1", settled.variant, out)
    vectors = ["v(x1.g)", "v(x1.xcore.mid)", "i(Vtg)", "i(Vtm)"]
    deck = f"""one self-biased-gate stage: bias-node capacitance
{spice.header()}
Vrf rfs 0 dc 0 sin(0 {settled.vpk} {spice.FREQ})
Rrf rfs rf 5
Vin din 0 {vin}
Vout dout 0 {out}
Vdnw dnw 0 {out if dnw is None else dnw}
X1 rf din dout dnw 0 {settled.variant}
Vtg tg 0 pwl(0 {g} {t_gate} {g} {t_gate + 1e-9} {g + delta})
Rtg tg x1.g {TIE_GATE}
Vtm tm 0 pwl(0 {mid} {t_mid} {mid} {t_mid + 1e-9} {mid + delta})
Rtm tm x1.xcore.mid {TIE_MID}
.ic {' '.join(f'v({node})={value:.6f}' for node, value in ic.items())}
{NUMERICS[0]} gmin={gmin}
.save {' '.join(vectors)}
.control
set num_threads=1
tran 10p {t_end} {t_gate - 2 * CYCLES * spice.PERIOD:.6e} {NUMERICS[1]}
wrdata {name}_cap.dat {' '.join(vectors)}
.endc
.end
"""
    spice.run(deck, f"{name}_cap")
    waves = spice.read_wrdata(spice.workdir() / f"{name}_cap.dat", vectors)
    time = waves["time"]
    span = CYCLES * spice.PERIOD

    def charge(node, source, t_step, t_stop):
        before = (t_step - span, t_step)
        after = (t_stop - span, t_stop)
        into = -waves[source]
        # the devices' current moves with the node, so the charge is counted against the
        # steady current after the step, which the tie carries once the node has settled
        steady = measure.mean(time, into, *after)
        moved = measure.mean(time, waves[node], *after) - measure.mean(time, waves[node], *before)
        total = measure.mean(time, into - steady, t_step, t_stop) * (t_stop - t_step)
        if moved <= 0 or total <= 0:
            raise spice.SimulationError(f"{name}: {node} did not follow its tie's step")
        return total / moved

    return np.array([charge("v(x1.g)", "i(Vtg)", t_gate, t_mid),
                     charge("v(x1.xcore.mid)", "i(Vtm)", t_mid, t_end)])


def time_constant(jacobian, capacitance):
    """Slowest time constant of the pair: C dx/dt = J x, its eigenvalue nearest zero."""
    stable, rates = stability(jacobian, capacitance)
    if not stable:
        raise spice.SimulationError("the bias nodes do not return toward their settled values")
    return 1.0 / np.min(np.abs(rates.real))


def stability(jacobian, capacitance):
    """Whether g and mid return to their balance, and the pair's rates (1/s).

    The nodes move as C dx/dt = J x about the balance (J = d(I_g, I_mid)/d(g, mid), C their
    capacitances): stable when every eigenvalue of C^-1 J has a negative real part. A Jacobian
    or capacitance that is not two finite numbers a node, or a capacitance that is not positive,
    fails.
    """
    jacobian = np.asarray(jacobian, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if jacobian.shape != (2, 2) or capacitance.shape != (2,):
        raise measure.MeasurementError("stability needs a 2 x 2 Jacobian and two capacitances")
    if not (np.all(np.isfinite(jacobian)) and np.all(np.isfinite(capacitance))):
        raise measure.MeasurementError("a Jacobian entry or a capacitance is not finite")
    if np.any(capacitance <= 0):
        raise measure.MeasurementError("a bias node's capacitance must be positive")
    rates = np.linalg.eigvals(np.diag(1.0 / capacitance) @ jacobian)
    return bool(np.all(rates.real < 0)), rates


def load_step(current_at, load, stages, low, high, tolerance=2e-3, widen=0.05, limit=10):
    """The step at which one stage's own output current meets its share of the load.

    In a ladder of `stages` equal stages the output is stages x step, so the load takes
    stages x step / load from every stage. current_at(step) gives the stage's DC output current
    (A) at that step; the step where the two meet is bracketed between low and high (each end
    widened by `widen` while it does not bracket) and found by regula falsi (Illinois) until the
    bracket is narrower than `tolerance` (V) or the mismatch is under 1 % of the load's share;
    at most `limit` evaluations in all. Returns (step, current, evaluations). A current
    that is not finite, or no bracket or answer within the limit, fails.
    """
    if not (load > 0 and stages > 0 and 0 < low < high and tolerance > 0):
        raise measure.MeasurementError("load_step needs a positive load and stage count and "
                                       "0 < low < high")
    count = 0

    def residual(step):
        nonlocal count
        if count >= limit:
            raise measure.MeasurementError(f"the load's step not found within {limit} runs")
        count += 1
        current = float(current_at(step))
        if not np.isfinite(current):
            raise measure.MeasurementError(f"stage current at step {step:.4f} V is not finite")
        return current - stages * step / load, current

    r_low, _ = residual(low)
    r_high, _ = residual(high)
    while r_low < 0 or r_high > 0:
        if r_low < 0:
            if low - widen <= 0:
                raise measure.MeasurementError("the stage does not meet the load at any step")
            low -= widen
            r_low, _ = residual(low)
        else:
            high += widen
            r_high, _ = residual(high)
    side = 0
    while True:
        step = (low * r_high - high * r_low) / (r_high - r_low)
        r_step, current = residual(step)
        if abs(r_step) < 0.01 * stages * step / load or high - low < tolerance:
            return step, current, count
        if r_step > 0:
            low, r_low = step, r_step
            if side == 1:
                r_high /= 2
            side = 1
        else:
            high, r_high = step, r_step
            if side == -1:
                r_low /= 2
            side = -1


def run_at(settled, name, vectors, extra, vin=0.0, dnw=None, gmin=1e-12):
    """One run of the stage at its settled balance (g and mid on their ties there).

    vectors: what to save; extra: control lines after the run (measures). Returns the log.
    """
    out = vin + settled.step
    deck = _deck(name, settled.vpk, settled.step, vin, out if dnw is None else dnw, gmin,
                 vin + settled.gate, vin + settled.mid, vin + settled.n1, settled.variant,
                 vectors, extra=extra)
    return spice.run(deck, name)


def stage_devices(variant="sbg_stage"):
    """Leaf devices (path, model, nets) of one stage instance x1 as the decks here name it."""
    return list(_devices(variant))
