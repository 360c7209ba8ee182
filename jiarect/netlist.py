"""Flatten the project's SPICE hierarchy into devices with their terminal nets."""
import re
from pathlib import Path

DEVICE_18V = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$", re.I)
MIM = re.compile(r"^sky130_fd_pr__cap_mim_m3_[12]$", re.I)


class NetlistError(ValueError):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subckts(*paths):
    """Subcircuit definitions: name -> (ports, instance lines)."""
    subckts = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"missing netlist {path}")
        current = None
        for line in _logical_lines(path.read_text()):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                if len(words) < 2:
                    raise NetlistError(f"{path}: .subckt without a name")
                ports = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
                current = (words[1].lower(), ports, [])
            elif key == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                subckts.setdefault(current[0], (current[1], current[2]))
                current = None
            elif current is not None and key[0] in "xmcr":
                # SPICE names ignore case
                current[2].append([w if "=" in w else w.lower() for w in words])
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current[0]} has no .ends")
    return subckts


def flatten(subckts, top, instance, nets, leaf=lambda name: name.startswith("sky130_fd_pr__")):
    """Leaf devices under `instance` of subckt `top` whose ports connect to `nets`.

    Returns a list of (hierarchical name, leaf model, [terminal nets]) with nets named as
    ngspice names them (instance path, then the local net).
    """
    top = top.lower()
    nets = [n.lower() for n in nets]
    if top not in subckts:
        raise NetlistError(f"unknown subcircuit {top}")
    ports, body = subckts[top]
    if len(ports) != len(nets):
        raise NetlistError(f"{instance}: {top} has {len(ports)} ports, {len(nets)} given")
    mapping = dict(zip(ports, nets))

    def net(local):
        if local in mapping:
            return mapping[local]
        if local == "0":
            return "0"
        return f"{instance}.{local}".lower()

    out = []
    for words in body:
        name = words[0]
        if name[0].lower() != "x":
            continue
        args = [w for w in words[1:] if "=" not in w]
        model = args[-1]
        terminals = [net(w) for w in args[:-1]]
        path = f"{instance}.{name}".lower()
        if leaf(model):
            out.append((path, model, terminals))
        elif model in subckts:
            out += flatten(subckts, model, path, terminals, leaf)
        else:
            raise NetlistError(f"{path}: unknown subcircuit {model}")
    return out


def devices_18v(devices):
    return [d for d in devices if DEVICE_18V.match(d[1])]


def mims(devices):
    return [d for d in devices if MIM.match(d[1])]
