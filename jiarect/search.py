"""The search logic in d_cosim around the whole circuit, from presets at the start code."""
import numpy as np

from . import bench, operate, preset, spice

LEVEL = 0.9
# A 40 ps step limit (27 points an RF cycle) with the truncation test relaxed (trtol 20): the
# whole circuit then runs at the step limit, about 0.6 of the cost at the default trtol (0.6 us
# from presets at tt: 42 s against 68 s). search_step holds one code for 2 us in these numerics
# and prints VOUT's creep against the curvature of the match curve.
NUMERICS = (".options reltol=1e-4 method=trap trtol=20", "40p")


def vvp(wait, start):
    path = spice.ROOT / "build" / "rtl" / f"search_w{wait}_s{start}.vvp"
    if not path.is_file():
        raise spice.SimulationError(f"missing {path}: build it with make rtl")
    return path


def logic_lines(wait, start):
    return f"""* search logic, wait shortened to {wait} clocks (every node is preset settled)
.include {spice.ROOT}/benches/lib/search_cosim.spice
.model search_logic d_cosim simulation="ivlng" sim_args=["{vvp(wait, start)}"]
Xlogic CK RSTN CMP D0 D1 D2 D3 l_done RST_S AZ STB search_cosim vth=0.9 vhigh=1.8
"""


def run(point, code, rload=100e3, wait=2, tmax=40e-6, name="search", l_scale=1.0, presets=None):
    """Run the search from reset; return the code history, the final code and done."""
    setup = bench.Setup(rload=rload, code=code, logic="cosim", logic_lines=logic_lines(wait, code),
                        l_scale=l_scale)
    entries = bench.rf_presets(point, code) | (presets or {})
    vectors = "v(VOUT) v(D0) v(D1) v(D2) v(D3) v(l_done) v(STB) v(CMP)"
    deck = f"""jiarect whole circuit: search from reset
{bench.includes()}
{bench.top(setup)}
{preset.ic_line(entries)}
{NUMERICS[0]}
.save {vectors}
.control
set num_threads=1
stop when v(l_done) > {LEVEL}
tran 10n {tmax} 0 {NUMERICS[1]}
linearize {vectors}
wrdata {name}.dat {vectors}
.endc
.end
"""
    spice.run(deck, name, timeout=4 * 3600)
    waves = spice.read_wrdata(spice.workdir() / f"{name}.dat",
                              ["vout", "d0", "d1", "d2", "d3", "done", "stb", "cmp"])
    bits = [(waves[f"d{b}"] > LEVEL).astype(int) for b in range(4)]
    codes = bits[0] + 2 * bits[1] + 4 * bits[2] + 8 * bits[3]
    done = bool(waves["done"][-1] > LEVEL)
    history = [int(codes[0])]
    for value in codes[1:]:
        if value != history[-1]:
            history.append(int(value))
    strobes = int(np.sum((waves["stb"][1:] > LEVEL) & (waves["stb"][:-1] <= LEVEL)))
    return {"history": history, "final": int(codes[-1]), "done": done, "strobes": strobes,
            "time": float(waves["time"][-1]), "waves": waves}
