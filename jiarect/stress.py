"""Largest voltage between any two terminals of every 1.8 V device, and across every MIM."""
import itertools
import os
from pathlib import Path

from . import netlist, spice

TOP_NETS = ["RFIN", "VOUT", "VDD", "0", "CKI", "CK", "RSTN", "CMP", "D0", "D1", "D2", "D3",
            "RST_S", "AZ", "STB"]


def devices():
    """Every leaf device of jiarect_analog as instantiated by the benches (VSS at ground)."""
    return netlist.flatten(_subckts(), "jiarect_analog", "xtop", [n.lower() for n in TOP_NETS])


def _subckts():
    cells = sorted((spice.ROOT / "cells").glob("*.spice"))
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    return netlist.read_subckts(*cells, kit)


def core_devices():
    """Leaf devices of the RF path alone as operate.core_body instantiates it."""
    subckts = _subckts()
    devices = netlist.flatten(subckts, "match_bank", "xcore.xbank",
                              ["rfin", "cd0", "cd1", "cd2", "cd3", "vddi", "0"])
    devices += netlist.flatten(subckts, "sbg_rectifier", "xcore.xrect", ["rfin", "vout", "0"])
    devices += netlist.flatten(subckts, "output_hold", "xcore.xhold", ["vout", "0"])
    return devices


def pairs(devs):
    """Unique unordered node pairs across the devices, with one device that owns each."""
    out = {}
    for name, _, nodes in devs:
        for a, b in itertools.combinations(sorted(set(nodes)), 2):
            out.setdefault((a, b), name)
    return out


def _v(a, b):
    if a == "0":
        return f"v({b})", -1
    if b == "0":
        return f"v({a})", 1
    return f"v({a})-v({b})", 1


def meas_lines(node_pairs, prefix):
    """Control lines measuring max and min of every pair, and printing them."""
    lines = []
    names = []
    for index, (a, b) in enumerate(node_pairs):
        expr, _ = _v(a, b)
        hi, lo = f"{prefix}h{index}", f"{prefix}l{index}"
        lines.append(f"let pair = {expr}")
        lines.append(f"meas tran {hi} max pair")
        lines.append(f"meas tran {lo} min pair")
        lines.append("unlet pair")
        names += [hi, lo]
    lines.append("set numdgt=8")
    lines += [f"print {name}" for name in names]
    return "\n".join(lines), names


def saves(node_pairs):
    nodes = sorted({n for pair in node_pairs for n in pair if n != "0"})
    return " ".join(f"v({n})" for n in nodes)


def worst(log, node_pairs, owners, prefix):
    """(volts, device, pair) of the largest magnitude over the pairs a run measured."""
    _, names = meas_lines(node_pairs, prefix)
    got = spice.printed(log, names)
    best = (-1.0, None, None)
    for index, (a, b) in enumerate(node_pairs):
        _, sign = _v(a, b)
        hi, lo = got[f"{prefix}h{index}"], got[f"{prefix}l{index}"]
        peak = max(abs(hi), abs(lo))
        if peak > best[0]:
            best = (peak, owners[(a, b)], (a, b))
    return best
