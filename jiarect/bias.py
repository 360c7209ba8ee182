"""Net conduction current into a bias node, from the currents of the devices on it.

A self-biased gate is held by picoamps through about a gigaohm, while the integrator's charge
error on such a node is tens of picoamps to a nanoamp, so neither a tie current nor C dV/dt can
tell whether the node is settled. The devices' own currents can: for every MOS terminal on the
node we take the channel current and the junction currents that ngspice reports for the model
instance inside the kit's subcircuit, and average them over whole RF cycles.

ngspice's BSIM4 reports `id` in the device's conducting direction (positive whichever of drain
and source is higher), so the channel current into the drain terminal is id x sign(vds).
`ibd` and `ibs` are the bulk-drain and bulk-source junction currents, positive from bulk into
drain or source. These models have no gate current, so a gate terminal carries no DC.
A p-channel device reports id, ibd and ibs with the opposite sign to an n-channel one (an
operating point of a pfet_g5v0d10v5 against its sources shows it), so its terminal currents
are turned over.
"""
import re

import numpy as np

from . import measure

PARAMS = ("id", "vds", "ibd", "ibs")
MOS = re.compile(r"^sky130_fd_pr__[np]fet_", re.I)
PFET = re.compile(r"^sky130_fd_pr__pfet_", re.I)
# devices that carry no DC into a node
NO_DC = re.compile(r"^sky130_fd_pr__cap_mim_m3_[12]$", re.I)


def vector(path, model, param):
    """ngspice name of one output of the model instance inside the kit's MOS subcircuit."""
    return f"@m.{path}.m{model.lower()}[{param}]"


def terminals(devices, node):
    """(path, model, terminal letter) of every MOS terminal on `node`.

    devices: (path, model, [d, g, s, b]) as netlist.flatten gives them. A device on the node
    that is neither a MOS nor a capacitor makes the node's current unknowable here, so it fails.
    """
    node = node.lower()
    out = []
    for path, model, nets in devices:
        if node not in nets:
            continue
        if MOS.match(model):
            if len(nets) != 4:
                raise measure.MeasurementError(f"{path}: a MOS needs four terminals")
            out += [(path, model, letter) for letter, net in zip("dgsb", nets) if net == node]
        elif not NO_DC.match(model):
            raise measure.MeasurementError(f"{path} ({model}) on {node}: its DC current is not read")
    if not out:
        raise measure.MeasurementError(f"no MOS terminal on {node}")
    return out


def vectors(terms):
    """The vectors that node_current needs, each once."""
    names = []
    for path, model, letter in terms:
        if letter == "g":
            continue
        for param in PARAMS:
            name = vector(path, model, param)
            if name not in names:
                names.append(name)
    return names


def into_device(letter, id_, vds, ibd, ibs):
    """Current into the device at one terminal (d, g, s or b), per time point."""
    channel = np.asarray(id_) * np.sign(vds)
    if letter == "d":
        return channel - ibd
    if letter == "s":
        return -channel - ibs
    if letter == "b":
        return np.asarray(ibd) + ibs
    if letter == "g":
        return np.zeros_like(channel)
    raise measure.MeasurementError(f"unknown terminal {letter!r}")


def node_current(time, waves, terms, start, end):
    """Mean net current into a node over [start, end] (whole RF cycles), from its devices."""
    total = np.zeros(len(time))
    for path, model, letter in terms:
        if letter == "g":
            continue
        try:
            values = [np.asarray(waves[vector(path, model, p)]) for p in PARAMS]
        except KeyError as exc:
            raise measure.MeasurementError(f"no waveform for {exc.args[0]}") from exc
        polarity = -1.0 if PFET.match(model) else 1.0
        total -= polarity * into_device(letter, *values)
    return measure.mean(time, total, start, end)
