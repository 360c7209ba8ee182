"""One sbg_stage driven at a given swing and step: its settled gate bias.

The gate node g of a stage settles over milliseconds through leakage devices, far too slowly
to simulate. We preset g, run a few hundred RF cycles, and read its drift from the mean of g
over whole cycles at the start and end of the window. Near the settled point the drift is
linear in g, dg/dt = (g_settled - g) / tau, so two presets give g_settled and tau, and a
secant step refines them. The implied shift of any preset is drift x tau, which equals the
window's mean net current times the node's resistance to its stage output (tau = R C).
"""
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from . import spice

START = 30e-9
CYCLES = 40


@dataclass
class Settled:
    vpk: float
    step: float
    gate: float          # settled g minus DCIN
    tau: float           # s
    n1: float            # mean of n1 minus DCIN
    mid: float           # mean of the divider's middle node minus DCIN
    current: float       # mean DC output current, A
    drift: float         # residual drift at the last preset, V/s
    junction: float = 0.0  # mean current from DNW into the wells, A

    @property
    def gap(self):
        return self.step - self.gate


def deck(gate, vpk, step, vin=0.0, dnw=None, tstop=400e-9, gmin=1e-12, mid=None, n1=None):
    dnw = vin + step if dnw is None else dnw
    mid = vin + step - 0.15 if mid is None else mid
    n1 = vin + 0.2 if n1 is None else n1
    period = spice.PERIOD
    a0, a1 = START, START + CYCLES * period
    b0, b1 = tstop - CYCLES * period, tstop
    return f"""one self-biased-gate stage at a fixed swing and step
{spice.header()}
Vrf rfs 0 dc 0 sin(0 {vpk} {spice.FREQ})
Rrf rfs rf 5
Vin din 0 {vin}
Vout dout 0 {vin + step}
Vdnw dnw 0 {dnw}
X1 rf din dout dnw 0 sbg_stage
.ic v(x1.g)={gate} v(x1.n1)={n1} v(x1.xcore.mid)={mid}
.options reltol=1e-5 gmin={gmin}
.save v(x1.g) v(x1.n1) v(x1.xcore.mid) i(Vout) i(Vin) i(Vdnw)
.control
set num_threads=1
tran 5p {tstop} 0 5p uic
{spice.measures([
        ("ga", f"avg v(x1.g) from={a0} to={a1}"),
        ("gb", f"avg v(x1.g) from={b0} to={b1}"),
        ("n1m", f"avg v(x1.n1) from={b0} to={b1}"),
        ("midm", f"avg v(x1.xcore.mid) from={b0} to={b1}"),
        ("iout", f"avg i(Vout) from={b0} to={b1}"),
        ("idnw", f"avg i(Vdnw) from={b0} to={b1}"),
    ])}
.endc
.end
"""


def probe(gate, vpk, step, name, **kw):
    tstop = kw.get("tstop", 400e-9)
    log = spice.run(deck(gate, vpk, step, **kw), name)
    got = spice.printed(log, ["ga", "gb", "n1m", "midm", "iout", "idnw"])
    span = (tstop - CYCLES * spice.PERIOD) - (START + CYCLES * spice.PERIOD)
    got["drift"] = (got["gb"] - got["ga"]) / span
    return got


def settle(vpk, step, vin=0.0, dnw=None, gmin=1e-12, guess=None, name="stage", iterations=3,
           tstop=400e-9):
    """Settled gate bias of one stage, relative to DCIN.

    The drift of g falls as g rises through the settled point, so we first bracket the point
    between a preset that drifts up and one that drifts down, then close in by secant steps,
    two presets a time.
    """
    centre = vin + (step + 0.25 if guess is None else guess)
    seen = []
    pool = ThreadPoolExecutor(2)
    count = [0]

    def pair(low, high):
        jobs = [pool.submit(probe, g, vpk, step, f"{name}_{count[0]}{tag}", vin=vin, dnw=dnw,
                            gmin=gmin, tstop=tstop)
                for g, tag in ((low, "a"), (high, "b"))]
        count[0] += 1
        seen.extend(job.result() for job in jobs)

    def bracket():
        ups = [p for p in seen if p["drift"] > 0]
        downs = [p for p in seen if p["drift"] <= 0]
        if not ups or not downs:
            return None
        return max(ups, key=lambda p: p["gb"]), min(downs, key=lambda p: p["gb"])

    pair(centre - 0.05, centre + 0.05)
    for _ in range(6):
        if bracket():
            break
        if all(p["drift"] > 0 for p in seen):
            top = max(p["gb"] for p in seen)
            pair(top + 0.1, top + 0.2)
        else:
            bottom = min(p["gb"] for p in seen)
            pair(bottom - 0.2, bottom - 0.1)
    else:
        pool.shutdown()
        raise spice.SimulationError(f"{name}: no preset of g drifts both ways near {centre:.3f} V")
    width = 0.02
    for _ in range(iterations):
        up, down = bracket()
        target = up["gb"] + up["drift"] * (down["gb"] - up["gb"]) / (up["drift"] - down["drift"])
        if abs(down["gb"] - up["gb"]) < 0.004:
            break
        width = min(width, abs(down["gb"] - up["gb"]) / 4)
        pair(target - width, target + width)
        width /= 3
    pool.shutdown()
    up, down = bracket()
    if up["gb"] >= down["gb"]:
        raise spice.SimulationError(f"{name}: the drift of g does not fall as g rises")
    tau = (down["gb"] - up["gb"]) / (up["drift"] - down["drift"])
    target = up["gb"] + up["drift"] * tau
    closer = min(seen, key=lambda p: abs(p["gb"] - target))
    return Settled(vpk, step, target - vin, tau, closer["n1m"] - vin, closer["midm"] - vin,
                   closer["iout"], closer["drift"], -closer["idnw"])
