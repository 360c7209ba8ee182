"""Largest voltage between any two terminals of every 1.8 V device, and across every MIM."""
import itertools
import math
import os
import re
from pathlib import Path

from . import bench, measure, netlist, spice

TOP_NETS = ["RFIN", "VOUT", "VDD", "0", "CKI", "CK", "RSTN", "CMP", "D0", "D1", "D2", "D3",
            "RST_S", "AZ", "STB"]

# instances of jiarect_analog in the RF path's stress deck: the RF path (bank, rectifier,
# output hold), the rail (vddi and both rail decaps) and the bank's four code drivers on VDDI
RF_INSTANCES = ("xbank", "xrect", "xhold", "xvddi", "xcdd", "xcdi", "xb0", "xb1", "xb2", "xb3")
# the sampler and its reset driver, where VOUT moves: its MIM stack sits across VOUT
SAMPLER_INSTANCES = ("xsamp", "xbr")
RF_SUBCKT = "jiarect_rf_stress"

BLOCKS = ("rectifier", "bank", "rest")


def devices():
    """Every leaf device of jiarect_analog as instantiated by the benches (VSS at ground)."""
    return netlist.flatten(_subckts(), "jiarect_analog", "xtop", [n.lower() for n in TOP_NETS])


def _subckts():
    cells = sorted((spice.ROOT / "cells").glob("*.spice"))
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    return netlist.read_subckts(*cells, kit)


def rf_subckt(subckts, sampler=False):
    """(ports, instance lines) of the RF path's stress deck, taken from jiarect_analog's own lines.

    The same instance names and nets as the whole circuit, so node names and presets agree;
    ports are those of jiarect_analog that the kept lines use.
    """
    if "jiarect_analog" not in subckts:
        raise netlist.NetlistError("no jiarect_analog among the cells")
    ports, body = subckts["jiarect_analog"]
    keep = RF_INSTANCES + (SAMPLER_INSTANCES if sampler else ())
    lines = [words for words in body if words[0].lower() in keep]
    missing = sorted(set(keep) - {words[0].lower() for words in lines})
    if missing:
        raise netlist.NetlistError(f"jiarect_analog has no instance {', '.join(missing)}")
    used = {w for words in lines for w in words[1:] if "=" not in w}
    return [p for p in ports if p in used], lines


def _top_net(port):
    return "0" if port == "vss" else port


def core_devices(sampler=False):
    """Leaf devices of the RF path's stress deck (rf_body) as instance xcore."""
    subckts = _subckts()
    ports, lines = rf_subckt(subckts, sampler)
    subckts = dict(subckts)
    subckts[RF_SUBCKT] = (ports, lines)
    return netlist.flatten(subckts, RF_SUBCKT, "xcore", [_top_net(p) for p in ports])


def logic_lines(code, sampler=False, prefix="xcore"):
    """The drivers' logic side at the rail's level, as bench.code_sources holds it for xtop."""
    lines = ["* logic side of the code drivers, at VDDI's level"] + bench.code_bits(code, prefix)
    if sampler:
        # after done: the sampler held in reset
        lines.append(f"Ers lrs 0 {prefix}.vddi 0 1\nRrs lrs RST_S 1k")
    return "\n".join(lines) + "\n"


def rf_body(setup, sampler=False, rest_current=0.0):
    """The RF path with the blocks beside it that bear on its pairs, as instance xcore.

    The rail block vddi from VDD at the corner's value through the rail's source impedance, both
    rail decaps, the bank's code drivers on VDDI, and with sampler the sampler and its reset
    driver on VOUT. rest_current: the DC that the blocks left out (comparator, reset, clock
    input, the other drivers) draw from VDDI, as a current sink, so that VDDI stands where the
    whole circuit holds it.
    """
    subckts = _subckts()
    ports, lines = rf_subckt(subckts, sampler)
    if not math.isfinite(rest_current) or rest_current < 0:
        raise spice.SimulationError(f"the rest's rail current must be finite and >= 0: "
                                    f"{rest_current}")
    text = "\n".join(" ".join(words) for words in lines)
    nets = " ".join(_top_net(p) for p in ports)
    title = "the code drivers and the sampler" if sampler else "the code drivers"
    return f"""jiarect RF path with the rail and {title}
{bench.includes()}
.subckt {RF_SUBCKT} {' '.join(ports)}
{text}
.ends {RF_SUBCKT}
{bench.rf_source(setup)}
* control rail through its source impedance
Vdd vdds 0 {setup.vdd}
Rrail vdds VDD {bench.R_RAIL}
{logic_lines(setup.code, sampler)}
Xcore {nets} {RF_SUBCKT}
Irest xcore.vddi 0 dc {rest_current:.6e}
Rload VOUT 0 {setup.rload}
{setup.extra}
"""


def block(path):
    """Block of a device by its instance path: rectifier, bank or rest."""
    parts = path.lower().split(".")
    if len(parts) < 2 or not all(parts):
        raise netlist.NetlistError(f"not a device path under a top instance: {path!r}")
    return {"xrect": "rectifier", "xbank": "bank"}.get(parts[1], "rest")


def pairs(devs):
    """Unique unordered node pairs across the devices, with one device that owns each."""
    out = {}
    for name, _, nodes in devs:
        for a, b in itertools.combinations(sorted(set(nodes)), 2):
            out.setdefault((a, b), name)
    return out


def block_pairs(devs):
    """Per block, its devices' node pairs with one device of that block that owns each."""
    out = {name: {} for name in BLOCKS}
    for dev in devs:
        for pair, owner in pairs([dev]).items():
            out[block(dev[0])].setdefault(pair, owner)
    return out


def _v(a, b):
    if a == "0":
        return f"v({b})", -1
    if b == "0":
        return f"v({a})", 1
    return f"v({a})-v({b})", 1


def meas_lines(node_pairs, prefix, windows):
    """Control lines measuring max and min of every pair in every window, and printing them.

    Each result is printed and dropped at once: ngspice looks vectors up by a linear search of
    the plot, so ten thousand kept results took 45 s of measuring where 4 s do.
    """
    lines = ["set numdgt=8"]
    names = []
    for index, (a, b) in enumerate(node_pairs):
        expr, _ = _v(a, b)
        lines.append(f"let pair = {expr}")
        for k, (start, stop) in enumerate(windows):
            hi, lo = f"{prefix}h{index}w{k}", f"{prefix}l{index}w{k}"
            span = f"from={start:.6e} to={stop:.6e}"
            lines.append(f"meas tran {hi} max pair {span}")
            lines.append(f"meas tran {lo} min pair {span}")
            lines.append(f"print {hi}\nprint {lo}\nunlet {hi} {lo}")
            names += [hi, lo]
        lines.append("unlet pair")
    return "\n".join(lines), names


def saves(node_pairs):
    nodes = sorted({n for pair in node_pairs for n in pair if n != "0"})
    return " ".join(f"v({n})" for n in nodes)


def windows(tstop, step):
    """Consecutive windows of `step` from 0 to tstop (the last one may be shorter)."""
    if not (tstop > 0 and step > 0):
        raise measure.MeasurementError("a run's length and its window must be positive")
    count = max(1, math.ceil(tstop / step - 1e-9))
    edges = [min(k * step, tstop) for k in range(count)] + [tstop]
    return list(zip(edges[:-1], edges[1:]))


def peaks(log, node_pairs, prefix, count):
    """Per pair, the largest magnitude in each of count windows, from what a run printed."""
    names = [f"{prefix}{side}{index}w{k}" for index in range(len(node_pairs))
             for k in range(count) for side in "hl"]
    got = spice.printed(log, names)
    out = {}
    for index, pair in enumerate(node_pairs):
        out[pair] = [max(abs(got[f"{prefix}h{index}w{k}"]), abs(got[f"{prefix}l{index}w{k}"]))
                     for k in range(count)]
    return out


def worst(peak_table, owners):
    """(volts, device, pair) of the largest peak over the owners' pairs, every window.

    peak_table: pair -> peaks per window; owners: pair -> device. Every owned pair must have
    finite peaks.
    """
    if not owners:
        raise measure.MeasurementError("no pairs to judge")
    best = None
    for pair in sorted(owners):
        values = peak_table.get(pair)
        if not values:
            raise measure.MeasurementError(f"no peak measured for the pair {pair}")
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
            raise measure.MeasurementError(f"the pair {pair} has a peak that is not a number")
        peak = max(values)
        if best is None or peak > best[0]:
            best = (float(peak), owners[pair], pair)
    return best


def largest(entries):
    """(label, entry) of the entry with the largest volts; entries: label -> (volts, ...).

    Picks a state's worst block and the worst state of a block or of the MIMs.
    """
    if not entries:
        raise measure.MeasurementError("nothing to pick the largest from")
    best = None
    for label in sorted(entries):
        volts = entries[label][0] if entries[label] else None
        if not isinstance(volts, (int, float)) or not math.isfinite(volts):
            raise measure.MeasurementError(f"{label}: its peak is not a number")
        if best is None or volts > best[1][0]:
            best = (label, entries[label])
    return best


def running(peak_table, owners):
    """The largest peak over the owners' pairs up to the end of each window."""
    count = {len(peak_table[pair]) for pair in owners if pair in peak_table}
    if len(count) != 1:
        raise measure.MeasurementError("the pairs were measured over different windows")
    out = []
    for k in range(count.pop()):
        out.append(max(max(peak_table[pair][: k + 1]) for pair in owners))
    return out


def reached(run_max, windows_, tolerance=1e-3):
    """End of the first window by which the running max is within tolerance of its last value."""
    if len(run_max) != len(windows_) or not run_max:
        raise measure.MeasurementError("one running maximum a window is needed")
    for value, (_, stop) in zip(run_max, windows_):
        if run_max[-1] - value <= tolerance:
            return stop
    return windows_[-1][1]


def analysis_seconds(log):
    """The analysis time that ngspice's 'rusage time' printed."""
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not found:
        raise spice.SimulationError("the run printed no analysis time")
    return float(found[-1])


def stage_worst(settled, name, vin=0.0):
    """Largest terminal pair of one stage's own 1.8 V devices at a settled one-stage point.

    A run of the onestage deck at the balance (stage.run_at), the same pair measure as the
    whole circuit's states (every unordered pair of every 1.8 V device's terminals, max and min
    over the run's last 100 RF cycles). Returns (volts, device, pair).
    """
    from . import stage
    devs = netlist.devices_18v(stage.stage_devices(settled.variant))
    owners = pairs(devs)
    node_pairs = sorted(owners)
    end = stage.RUN
    span = [(end - stage.CYCLES * spice.PERIOD, end)]
    control, _ = meas_lines(node_pairs, "sp", span)
    log = stage.run_at(settled, name, [v for v in saves(node_pairs).split()], control + "\n",
                       vin=vin)
    return worst(peaks(log, node_pairs, "sp", 1), owners)
