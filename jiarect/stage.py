"""One sbg_stage driven at a given swing and step: its settled gate bias.

The gate g and the divider's middle node mid settle over milliseconds through leakage devices,
far too slowly to simulate. The bench holds each at a trial voltage through a large tie
resistor (200 kOhm at g, 1 MOhm at mid, both far above the nodes' impedance at 915 MHz), and
reads the net current that the stage's own devices put into each node, averaged over whole RF
cycles (jiarect.bias). Newton steps on the two trial voltages drive both currents to zero, and
the node voltages are then the settled ones. The Jacobian of the two currents gives each node's
resistance, and with the nodes' capacitances their time constant.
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
    jacobian: np.ndarray = field(repr=False)   # d(I_g, I_mid)/d(g, mid), A/V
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


def stack_presets(prefix, variant, n1, gate, out, rf_dc=0.0):
    """Inner nodes of the stacked MIMs, split evenly (they have no DC path of their own)."""
    entries = {}
    if variant == "sbg_stage_s2":
        entries[f"{prefix}.c1"] = (rf_dc + n1) / 2
        entries[f"{prefix}.c2"] = (rf_dc + gate) / 2
        entries[f"{prefix}.d1"] = out / 2
    elif variant == "sbg_stage_s3":
        entries[f"{prefix}.c1"] = rf_dc + (n1 - rf_dc) / 3
        entries[f"{prefix}.c3"] = rf_dc + 2 * (n1 - rf_dc) / 3
        entries[f"{prefix}.c2"] = rf_dc + (gate - rf_dc) / 3
        entries[f"{prefix}.c4"] = rf_dc + 2 * (gate - rf_dc) / 3
        entries[f"{prefix}.d1"] = 2 * out / 3
        entries[f"{prefix}.d2"] = out / 3
    elif variant != "sbg_stage":
        raise spice.SimulationError(f"unknown stage variant {variant}")
    return entries


def _deck(name, vpk, step, vin, dnw, gmin, gate, mid, n1, variant, vectors):
    start = RUN - (CYCLES + 2) * spice.PERIOD
    ties = f"Vtg tg 0 {gate}\nRtg tg x1.g {TIE_GATE}\nVtm tm 0 {mid}\nRtm tm x1.xcore.mid {TIE_MID}\n"
    ic = {"x1.g": gate, "x1.n1": n1, "x1.xcore.mid": mid}
    ic |= stack_presets("x1", variant, n1, gate, vin + step)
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
tran 10p {RUN} {start:.6e} {NUMERICS[1]} uic
wrdata {name}.dat {' '.join(vectors)}
.endc
.end
"""


def probe(name, vpk, step, gate, mid, n1, vin=0.0, dnw=None, gmin=1e-12, variant="sbg_stage"):
    """Node means and device currents into g and mid over the run's last 100 cycles."""
    dnw = vin + step if dnw is None else dnw
    g_terms, m_terms = node_terms(variant)
    vectors = ["v(x1.g)", "v(x1.xcore.mid)", "v(x1.n1)", "i(Vout)", "i(Vdnw)"]
    vectors += [v for v in bias.vectors(g_terms) + bias.vectors(m_terms) if v not in vectors]
    spice.run(_deck(name, vpk, step, vin, dnw, gmin, gate, mid, n1, variant, vectors), name)
    waves = spice.read_wrdata(spice.workdir() / f"{name}.dat", vectors)
    time = waves["time"]
    end = time[-1]
    start = end - CYCLES * spice.PERIOD
    got = {key: measure.mean(time, waves[vec], start, end)
           for key, vec in (("g", "v(x1.g)"), ("mid", "v(x1.xcore.mid)"), ("n1", "v(x1.n1)"),
                            ("iout", "i(Vout)"), ("idnw", "i(Vdnw)"))}
    got["ig"] = bias.node_current(time, waves, g_terms, start, end)
    got["imid"] = bias.node_current(time, waves, m_terms, start, end)
    return got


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


def settle(vpk, step, vin=0.0, dnw=None, gmin=1e-12, guess=None, name="stage", tau=False,
           variant="sbg_stage"):
    """Settled g and mid of one stage at this swing and step, relative to DCIN.

    guess: (g, mid) relative to DCIN. Fails unless each node's implied shift falls under
    CONVERGED, or its current under RESOLUTION, within PROBES probes.
    """
    g0, m0 = (step - 0.13, step + 0.14) if guess is None else guess
    x = np.array([vin + g0, vin + m0])
    n1 = vin + 0.3
    count = 0

    def at(point, tag):
        nonlocal count, n1
        count += 1
        got = probe(f"{name}_{tag}", vpk, step, point[0], point[1], n1, vin, dnw, gmin, variant)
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

    xs, fs, base = at(x, "0")
    jacobian = jacobian_at(xs, fs, "0")
    for iteration in range(1, PROBES + 1):
        shifts = implied_shifts(jacobian, fs)
        # each node within its shift bound, or its current within the runs' resolution
        if np.all((np.abs(shifts) < CONVERGED) | (np.abs(fs) < RESOLUTION)):
            break
        move = np.clip(newton_step(jacobian, fs), -STEP_LIMIT, STEP_LIMIT)
        xn, fn, got = at(xs + move, f"{iteration}")
        if np.max(np.abs(implied_shifts(jacobian, fn))) < np.max(np.abs(shifts)):
            # Broyden's update keeps the Jacobian true along the step just taken
            dx, df = xn - xs, fn - fs
            jacobian = jacobian + np.outer(df - jacobian @ dx, dx) / np.dot(dx, dx)
        else:
            jacobian = jacobian_at(xn, fn, f"{iteration}")
        xs, fs, base = xn, fn, got
    else:
        raise spice.SimulationError(
            f"{name}: g and mid not settled after {count} probes: I_g {fs[0] * 1e12:.2f} pA, "
            f"I_mid {fs[1] * 1e12:.2f} pA, implied shifts {shifts[0] * 1e3:.2f} and "
            f"{shifts[1] * 1e3:.2f} mV")
    if jacobian[0, 0] >= 0 or jacobian[1, 1] >= 0 or np.linalg.det(jacobian) <= 0:
        raise spice.SimulationError(f"{name}: the bias nodes are not a stable balance")
    settled = Settled(vpk, step, xs[0] - vin, xs[1] - vin, base["n1"] - vin, base["iout"],
                      -base["idnw"], jacobian, variant)
    if tau:
        settled.capacitance = capacitances(settled, vin, dnw, gmin, name)
        settled.tau = time_constant(jacobian, settled.capacitance)
    return settled


def capacitances(settled, vin, dnw, gmin, name, delta=0.01):
    """Capacitance of g and of mid, from the charge that each tie gives for a small step.

    The gate's tie source steps at 0.2 us and mid's at 0.8 us, each settling within about five
    tie RC; the charge that the tie gives beyond its new steady current, over the node's move.
    """
    out = vin + settled.step
    g, mid = vin + settled.gate, vin + settled.mid
    t_gate, t_mid, t_end = 0.2e-6, 0.8e-6, 1.0e-6
    ic = {"x1.g": g, "x1.n1": vin + settled.n1, "x1.xcore.mid": mid}
    ic |= stack_presets("x1", settled.variant, vin + settled.n1, g, out)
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
tran 10p {t_end} {t_gate - 2 * CYCLES * spice.PERIOD:.6e} {NUMERICS[1]} uic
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
    rates = np.linalg.eigvals(np.diag(1.0 / capacitance) @ jacobian)
    if np.any(rates.real >= 0):
        raise spice.SimulationError("the bias nodes do not return toward their settled values")
    return 1.0 / np.min(np.abs(rates.real))
