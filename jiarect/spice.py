"""Running ngspice decks and reading what they print."""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FREQ = 915e6
PERIOD = 1.0 / FREQ


class SimulationError(RuntimeError):
    pass


def header():
    """Model header and cell netlist, as signoff gives them to a command bench."""
    head = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not head or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
    for path in (head, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"missing file {path}")
    return f".include {head}\n.include {netlist}\n"


def workdir():
    path = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bench"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def run(deck, name, timeout=3600):
    """Run one deck in batch mode; return stdout. Any ngspice error is fatal."""
    folder = workdir()
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from exc
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if (re.search(r"\berror\b|singular|timestep too small|aborted", line, re.I)
               and "no error" not in line.lower())
           or (re.search(r"ignored", line, re.I) and "redefinition" not in line.lower())]
    if proc.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed: {'; '.join(bad[:3]) or proc.returncode}")
    return log


def values(log, tag="RES"):
    """The numbers of the line 'TAG name=value ...' that a deck echoes."""
    for line in log.splitlines():
        if line.startswith(tag + " "):
            out = {}
            for item in line.split()[1:]:
                key, _, text = item.partition("=")
                try:
                    out[key] = float(text)
                except ValueError as exc:
                    raise SimulationError(f"unreadable value {item!r} in {tag} line") from exc
            return out
    raise SimulationError(f"no {tag} line in the simulation log")


def read_wrdata(path, names, single_scale=False):
    """Columns of an ngspice wrdata file as a dict of arrays.

    wrdata writes a (time, value) pair for every vector, or one time column and then the
    values once wr_singlescale is set (single_scale).
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"garbled waveform file {path}: {exc}") from exc
    if data.shape[0] < 2:
        raise SimulationError(f"waveform file {path} has fewer than two rows")
    expected = 1 + len(names) if single_scale else 2 * len(names)
    if data.shape[1] != expected:
        raise SimulationError(f"waveform file {path} has {data.shape[1]} columns, "
                              f"expected {expected}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"waveform file {path} holds a value that is not finite")
    out = {"time": data[:, 0]}
    for index, name in enumerate(names):
        out[name] = data[:, 1 + index] if single_scale else data[:, 2 * index + 1]
    return out


def printed(log, names):
    """Values that a deck's 'print NAME' lines gave, for every name asked."""
    out = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and match.group(1) in names:
            try:
                out[match.group(1)] = float(match.group(2))
            except ValueError as exc:
                raise SimulationError(f"unreadable value in {line.strip()!r}") from exc
    missing = [name for name in names if name not in out]
    if missing:
        raise SimulationError(f"simulation printed no value for {', '.join(missing)}")
    return out


def measures(pairs):
    """Control lines: one meas per (name, expression) and a print of each at full precision."""
    lines = [f"meas tran {name} {expr}" for name, expr in pairs]
    lines.append("set numdgt=12")
    lines += [f"print {name}" for name, _ in pairs]
    return "\n".join(lines)
