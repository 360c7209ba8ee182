"""The search logic in d_cosim around the whole circuit, from presets at the start code."""
import numpy as np

from . import bench, measure, operate, preset, spice

LEVEL = 0.9
# the run stops once done has nearly finished its edge, when the code bits, which the logic
# sets on the same clock edge, have finished theirs; an RC delay on done (1 kOhm, 100 pF) to
# stop later made the step fail at the trial step's edge (timestep too small in the bridge)
DONE_LEVEL = 1.7
# A 40 ps step limit (27 points an RF cycle) with ngspice's own truncation test (trtol 7).
# ngspice lowers trtol to 1 in any deck that holds an XSPICE 'A' device (the logic's bridges)
# unless xtrtol is set, which took the steps to about 12 ps and the cost to four times that of
# the same deck with sources (0.3 us from presets at tt, 8 cores idle: 80 s against 20 s); so
# xtrtol holds the search deck at the numerics that search_step's hold (a deck with sources) runs
# in. A relaxed test (trtol 20) ran faster but stopped the whole circuit with the stacked MIMs'
# DC paths at the logic's first clock edge (timestep too small in the bridge), at tt.
NUMERICS = (".options reltol=1e-4 method=trap trtol=7", "40p", 7)
# a code counts in the history once the drivers have held it this long: a step from 8 to 7
# turns four bits at once and passes other codes for a nanosecond or two
HOLD = 50e-9


def vvp(wait, start):
    path = spice.ROOT / "build" / "rtl" / f"search_w{wait}_s{start}.vvp"
    if not path.is_file():
        raise spice.SimulationError(f"missing {path}: build it with make rtl")
    return path


# The logic's lines at their state after reset through the operating point: d_cosim's outputs
# stand low there and take the start state only at its 1 ns power-up pulse, so the operating
# point had the bank at code 0 and the sampler's reset open, and Y, left away from VREF, shared
# its charge with VREF's decap once the reset closed (VREF 130 mV low at tt, made up by a
# nanoampere divider over tens of microseconds). Switches of 1 Ohm from the bench's levels hold
# every line until the pulse has set the logic, and open at 3 ns.
HOLD_OPEN = 3e-9


def start_lines(start):
    """The bench's switches that hold the logic's lines at their reset state to HOLD_OPEN."""
    levels = [(f"D{bit}", (start >> bit) & 1) for bit in range(4)]
    levels += [("RST_S", 1), ("AZ", 1), ("STB", 0)]
    lines = ["* the logic's reset state held through the operating point (opens at "
             f"{HOLD_OPEN * 1e9:.0f} ns)",
             f"Vhold lhold 0 pwl(0 1 {HOLD_OPEN:.3e} 1 {HOLD_OPEN + 0.1e-9:.3e} 0)",
             ".model holdsw sw vt=0.5 vh=0 ron=1 roff=1e13",
             "Ehold lhigh 0 xtop.vddi 0 1"]
    for line, high in levels:
        lines.append(f"Sh{line} {'lhigh' if high else '0'} {line} lhold 0 holdsw")
    return "\n".join(lines) + "\n"


def logic_lines(wait, start):
    return f"""* search logic, wait shortened to {wait} clocks (every node is preset settled)
.include {spice.ROOT}/benches/lib/search_cosim.spice
.model search_logic d_cosim simulation="ivlng" sim_args=["{vvp(wait, start)}"]
Xlogic CK RSTN CMP D0 D1 D2 D3 l_done RST_S AZ STB xtop.vddi search_cosim vth=0.9 vhigh=1.8
{start_lines(start)}"""


def held_codes(time, codes, rstn, hold=HOLD):
    """(start time, code) of every code the drivers held, in order, from the reset's release on.

    A code counts once it has lasted hold; codes before RSTN first rises are the drivers'
    power-up state, not the logic's. A code that returns after a glitch shorter than hold is
    the same run.
    """
    time, codes, rstn = (np.asarray(x) for x in (time, codes, rstn))
    if not (len(time) == len(codes) == len(rstn)) or len(time) < 2:
        raise spice.SimulationError("code history: records of unequal length or too short")
    high = np.nonzero(rstn > LEVEL)[0]
    if high.size == 0:
        raise spice.SimulationError("code history: the reset is never released")
    out = []
    first = high[0]
    start = first
    for index in range(first + 1, len(time) + 1):
        if index == len(time) or codes[index] != codes[start]:
            end = time[index] if index < len(time) else time[-1]
            if end - time[start] >= hold and (not out or out[-1][1] != int(codes[start])):
                out.append((float(time[start]), int(codes[start])))
            start = index
    if not out:
        raise spice.SimulationError("code history: no code held after the reset's release")
    return out


def history(time, codes, rstn, hold=HOLD):
    """Codes the drivers held, in order, from the reset's release on (see held_codes)."""
    return [code for _, code in held_codes(time, codes, rstn, hold)]


def run_steps(result):
    """wait_and_trial of a search run's record."""
    waves = result["waves"]
    return wait_and_trial(waves["time"], waves["vout"], result["codes"], waves["rstn"])


def wait_and_trial(time, vout, codes, rstn, period=spice.PERIOD, cycles=100):
    """VOUT's creep over one hold at the start code, and its change over the trial step's hold.

    VOUT is read as its mean over the cycles before an instant. The creep is VOUT's change over
    the second half of the wait at the start code, scaled to a whole hold (the hold is the trial
    step's length): the first part of the wait carries the presets' own transient, which no
    decision sees. The trial's change is VOUT's from the trial step to the next code change,
    the span over which the logic's first comparison is made. The tail is what of the trial
    step is still arriving at the end of its hold: VOUT's change over the hold's second half,
    scaled to a whole hold, less the creep; the next comparison carries it. Returns the creep,
    the change, the tail, the hold, and the trial step's code.
    """
    held = held_codes(time, codes, rstn)
    if len(held) < 3:
        raise spice.SimulationError(f"code history {[c for _, c in held]} holds no step after "
                                    "the trial")
    (released, _), (trial_at, trial_code), (next_at, _) = held[:3]
    hold = next_at - trial_at
    span = cycles * period
    if trial_at - released < hold / 2 + span:
        raise spice.SimulationError("the wait before the trial step is shorter than half a hold")

    def before(at):
        return measure.mean(time, vout, at - span, at)

    creep = 2 * (before(trial_at) - before(trial_at - hold / 2))
    change = before(next_at) - before(trial_at)
    tail = 2 * (before(next_at) - before(next_at - hold / 2)) - creep
    return {"creep": creep, "change": change, "tail": tail, "hold": hold,
            "trial_code": trial_code}


def run(point, code, rload=100e3, wait=2, tmax=40e-6, name="search", l_scale=1.0, presets=None):
    """Run the search from reset; return the code history, the final code and done."""
    setup = bench.Setup(rload=rload, code=code, logic="cosim", logic_lines=logic_lines(wait, code),
                        l_scale=l_scale)
    entries = operate.presets(setup, point, False) | (presets or {})
    names = ["VOUT", "D0", "D1", "D2", "D3", "l_done", "STB", "CMP", "RSTN"]
    vectors = " ".join(f"v({n})" for n in names)
    deck = f"""jiarect whole circuit: search from reset
{bench.includes()}
{bench.top(setup)}
{preset.ic_line(entries)}
{NUMERICS[0]}
.save {vectors}
.control
set num_threads=1
set xtrtol={NUMERICS[2]}
set wr_singlescale
stop when v(l_done) > {DONE_LEVEL}
tran 10n {tmax} 0 {NUMERICS[1]}
wrdata {name}.dat {vectors}
.endc
.end
"""
    log = spice.run(deck, name, timeout=4 * 3600)
    if f"Override trtol to {NUMERICS[2]}" not in log:
        raise spice.SimulationError(f"{name}: ngspice did not take xtrtol={NUMERICS[2]}")
    waves = spice.read_wrdata(spice.workdir() / f"{name}.dat", [n.lower() for n in names],
                              single_scale=True)
    time = waves["time"]
    bits = [(waves[f"d{b}"] > LEVEL).astype(int) for b in range(4)]
    codes = bits[0] + 2 * bits[1] + 4 * bits[2] + 8 * bits[3]
    # done as the run ended (it stops only once done has risen), and when it rose after the
    # reset's release; the bridge holds done at half the rail before the logic has set it
    done = bool(waves["l_done"][-1] > LEVEL)
    done_at = np.nonzero((waves["l_done"] > LEVEL) & (waves["rstn"] > LEVEL))[0]
    if done and done_at.size == 0:
        raise spice.SimulationError(f"{name}: done is high but never rose after the reset's release")
    strobes = int(np.sum((waves["stb"][1:] > LEVEL) & (waves["stb"][:-1] <= LEVEL)))
    held = history(time, codes, waves["rstn"])
    final = int(codes[-1])
    if done and held[-1] != final:
        # the final code is set with done and held only for done's edge before the stop
        held.append(final)
    return {"history": held, "final": final,
            "done": done, "strobes": strobes,
            "time": float(time[done_at[0]]) if done else float(time[-1]), "waves": waves,
            "codes": codes}
