"""One sbg_stage driven at a given swing and step: its settled gate bias.

The gate node g and the divider's middle node mid settle over milliseconds through leakage
devices, far too slowly to simulate. The bench ties each to a DC source through 1 MOhm, which
settles them within a microsecond and carries their mean net device current as a voltage
across the resistor; 200 kOhm loads neither node at 915 MHz. Newton steps on the two sources
drive both currents to zero: the node voltages are then the settled ones. Once found, the
resistors are removed and the gate preset 20 mV either side of its settled value: its drift
there gives its time constant, tau = R C, from which a drift in any window implies a shift.
"""
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import spice

TIE = 2e5
FINE = (".options reltol=1e-6 vntol=1e-8 abstol=1e-14", 3e-12)
COARSE = (".options reltol=1e-5", 5e-12)
CYCLES = 100


@dataclass
class Settled:
    vpk: float
    step: float
    gate: float          # settled g minus DCIN
    tau: float           # time constant of g, s
    n1: float            # mean of n1 minus DCIN
    mid: float           # settled mid minus DCIN
    current: float       # mean DC output current, A
    junction: float      # mean current from DNW into the wells, A
    resistance: float    # incremental resistance of g to its stage output, Ohm

    @property
    def gap(self):
        return self.step - self.gate


def _deck(vpk, step, vin, dnw, gmin, tstop, gate, mid, n1, tied, numerics):
    dnw = vin + step if dnw is None else dnw
    period = spice.PERIOD
    b0, b1 = tstop - CYCLES * period, tstop
    a0, a1 = b0 - CYCLES * period, b0
    ties = f"Vtg tg 0 {gate}\nRtg tg x1.g {TIE}\n" if tied else ""
    return f"""one self-biased-gate stage at a fixed swing and step
{spice.header()}
Vrf rfs 0 dc 0 sin(0 {vpk} {spice.FREQ})
Rrf rfs rf 5
Vin din 0 {vin}
Vout dout 0 {vin + step}
Vdnw dnw 0 {dnw}
X1 rf din dout dnw 0 sbg_stage
{ties}.ic v(x1.g)={gate} v(x1.n1)={n1} v(x1.xcore.mid)={mid}
{numerics[0]} gmin={gmin}
.save v(x1.g) v(x1.n1) v(x1.xcore.mid) i(Vout) i(Vdnw)
.control
set num_threads=1
tran 10p {tstop} 0 {numerics[1]} uic
{spice.measures([
        ("ga", f"avg v(x1.g) from={a0} to={a1}"),
        ("gb", f"avg v(x1.g) from={b0} to={b1}"),
        ("mb", f"avg v(x1.xcore.mid) from={b0} to={b1}"),
        ("n1m", f"avg v(x1.n1) from={b0} to={b1}"),
        ("iout", f"avg i(Vout) from={b0} to={b1}"),
        ("idnw", f"avg i(Vdnw) from={b0} to={b1}"),
    ])}
let tie_pa = ({gate} - gb) / {TIE} * 1e12
let drift_uv = (gb - ga) * 1e6
print tie_pa drift_uv
.endc
.end
"""


def probe(name, vpk, step, gate, mid, n1, vin=0.0, dnw=None, gmin=1e-12, tied=True,
          tstop=1.0e-6, numerics=FINE):
    log = spice.run(_deck(vpk, step, vin, dnw, gmin, tstop, gate, mid, n1, tied, numerics), name)
    got = spice.printed(log, ["ga", "gb", "mb", "n1m", "iout", "idnw", "tie_pa", "drift_uv"])
    # mean device current out of g: what its tie supplies (differences printed at full scale)
    got["ig"] = got["tie_pa"] * 1e-12
    got["drift"] = got["drift_uv"] * 1e-6 / (CYCLES * spice.PERIOD)
    return got


def settle(vpk, step, vin=0.0, dnw=None, gmin=1e-12, guess=None, name="stage", iterations=6,
           numerics=FINE, tau=True):
    """Settled gate bias of one stage, relative to DCIN.

    mid sits between two devices that are both off once settled; its level moves the gate's
    net current by less than 0.5 pA per 20 mV, so it is preset and left free while the tie on
    g is moved by secant steps to zero current.
    """
    gate = vin + step + (-0.05 if guess is None else guess - step)
    mid = vin + step + 0.05
    n1 = vin + 0.3
    pool = ThreadPoolExecutor(3)
    seen = []
    jobs = [pool.submit(probe, f"{name}_{tag}", vpk, step, g, mid, n1, vin, dnw, gmin, True, 1.0e-6, numerics)
            for g, tag in ((gate - 0.05, "a"), (gate, "b"), (gate + 0.05, "c"))]
    seen += [(g, job.result()) for g, job in zip((gate - 0.05, gate, gate + 0.05), jobs)]
    # the tie current rises through zero at the settled point; bracket it first
    for _ in range(6):
        if min(r["ig"] for _, r in seen) < 0 < max(r["ig"] for _, r in seen):
            break
        side = 1 if max(r["ig"] for _, r in seen) <= 0 else -1
        edge = max(g for g, _ in seen) if side > 0 else min(g for g, _ in seen)
        tries = (edge + side * 0.08, edge + side * 0.16)
        jobs = [pool.submit(probe, f"{name}_x{len(seen)}{index}", vpk, step, g, mid, n1, vin,
                            dnw, gmin, True, 1.0e-6, numerics) for index, g in enumerate(tries)]
        seen += [(g, job.result()) for g, job in zip(tries, jobs)]
    converged = False
    for iteration in range(iterations):
        below = max(((g, r) for g, r in seen if r["ig"] < 0), key=lambda item: item[0], default=None)
        above = min(((g, r) for g, r in seen if r["ig"] >= 0), key=lambda item: item[0], default=None)
        if below is None or above is None or above[0] <= below[0]:
            break
        (g1, r1), (g2, r2) = below, above
        target = g1 - r1["ig"] * (g2 - g1) / (r2["ig"] - r1["ig"])
        if g2 - g1 < 0.001:
            # closer than the tie current's noise can resolve: take the interpolated point
            closer = r1 if abs(r1["ig"]) < abs(r2["ig"]) else r2
            seen.append((target, closer))
            converged = True
            break
        result = probe(f"{name}_{iteration}", vpk, step, target, mid, r1["n1m"], vin, dnw, gmin,
                       numerics=numerics)
        seen.append((target, result))
        if abs(result["ig"]) < 2e-12:
            converged = True
            break
    if not converged:
        # tie currents within their noise of zero: a straight line through the nearest ties
        centre = min(seen, key=lambda item: abs(item[1]["ig"]))[0]
        near = [(g, r) for g, r in seen if abs(g - centre) < 0.08]
        xs = np.array([g for g, _ in near])
        ys = np.array([r["ig"] for _, r in near])
        slope, offset = np.polyfit(xs, ys, 1) if len(near) >= 3 else (0.0, 0.0)
        if slope <= 0:
            pool.shutdown()
            points = ", ".join(f"{g:.4f} V: {r['ig'] * 1e12:.1f} pA"
                               for g, r in sorted(seen, key=lambda item: item[0]))
            raise spice.SimulationError(f"{name}: the gate tie did not reach zero current ({points})")
        target = -offset / slope
        closer = min(near, key=lambda item: abs(item[0] - target))[1]
        seen.append((target, closer))
    gate, base = seen[-1]
    (g1, r1), (g2, r2) = sorted(seen[:-1], key=lambda item: abs(item[0] - gate))[:2]
    conductance = abs((r2["ig"] - r1["ig"]) / (g2 - g1))
    resistance = 1.0 / conductance if conductance > 0 else float("inf")

    if not tau:
        pool.shutdown()
        return Settled(vpk, step, gate - vin, float("nan"), base["n1m"] - vin, base["mb"] - vin,
                       base["iout"], -base["idnw"], resistance)

    # time constant of g on its own, from presets either side of the settled point
    delta = 0.02
    jobs = [pool.submit(probe, f"{name}_tau{tag}", vpk, step, gate + offset, mid, base["n1m"],
                        vin, dnw, gmin, False) for offset, tag in ((-delta, "a"), (delta, "b"))]
    low, high = (job.result() for job in jobs)
    pool.shutdown()
    if not low["drift"] > high["drift"]:
        raise spice.SimulationError(f"{name}: the gate does not return toward its settled value")
    tau = (high["gb"] - low["gb"]) / (low["drift"] - high["drift"])
    return Settled(vpk, step, gate - vin, tau, base["n1m"] - vin, base["mb"] - vin,
                   base["iout"], -base["idnw"], resistance)
