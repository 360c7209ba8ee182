#!/usr/bin/env python3
"""Draws docs/gate_bias.png and docs/coldstart.png from schematic runs of the project's benches.

Generated files: both PNGs are written by this script (make plots) and committed with it.
"""
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/jiarect.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")


def sim(bench, corner):
    proc = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=ROOT,
                          capture_output=True, text=True)
    if proc.returncode != 0:
        sys.exit(f"plots: signoff sim {bench} at {corner} failed:\n{proc.stdout}{proc.stderr}")
    return proc.stdout


def figures(text):
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", text)}


def onestage_figures(corner):
    """Figures the onestage bench printed at a corner: from the last signoff run, else a new run."""
    logs = sorted((ROOT / "build" / "signoff").glob(f"*/spec/onestage/{corner}/command.log"),
                  key=lambda path: path.stat().st_mtime, reverse=True)
    for log in logs:
        if log.is_file():
            got = {key: float(value) for key, value in
                   re.findall(r"^(\w+) = ([-+0-9.eE]+)$", log.read_text(), re.M)}
            if "bias_gap_v" in got:
                return got
    return figures(sim("onestage", corner))


def gate_bias(corners=CORNERS):
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    for corner in corners:
        got = onestage_figures(corner)
        steps, gates = [got["step_v"]], [got["step_v"] - got["bias_gap_v"]]
        for key, gap in got.items():
            match = re.match(r"gap_at_step_(\d+)_v", key)
            if match:
                step = int(match.group(1)) / 100
                steps.append(step)
                gates.append(step - gap)
        order = np.argsort(steps)
        ax.plot(np.array(steps)[order], np.array(gates)[order], "o-", label=corner)
    ax.plot([0.1, 0.9], [0.1, 0.9], "k:", lw=0.8, label="gate = output")
    ax.set_xlabel("stage output step DCOUT - DCIN (V)")
    ax.set_ylabel("settled gate bias - DCIN (V)")
    ax.set_title(f"sbg_stage gate bias, onestage bench, {got['swing_v']:.2f} V peak, schematic",
                 fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "docs" / "gate_bias.png", dpi=110)


def coldstart():
    sim("coldstart", "tt")
    folder = ROOT / "build" / "signoff" / "jiarect.sim.coldstart" / "spec" / "coldstart" / "tt"
    deck = (folder / "run.sp").read_text()
    nodes = ["VOUT"] + [f"xtop.xrect.s{k}" for k in range(1, 10)] + \
            [f"xtop.xrect.x{k}.g" for k in range(1, 11)]
    vectors = " ".join(f"v({node})" for node in nodes)
    deck = deck.replace(".control", f".control\nsave {vectors}", 1)
    deck = deck.replace(".endc", f"linearize {vectors}\nwrdata plot_cold.dat {vectors}\n.endc", 1)
    (folder / "plot_cold.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "plot_cold.sp"], cwd=folder, capture_output=True, check=True)
    data = np.loadtxt(folder / "plot_cold.dat")
    time = data[:, 0] * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5), sharex=True)
    top.plot(time, data[:, 1], "k", lw=1.2, label="VOUT")
    for k in range(1, 10):
        top.plot(time, data[:, 2 * k + 1], lw=0.6)
    top.axhline(1.0, color="r", lw=0.6, ls=":")
    top.set_ylabel("stage outputs (V)")
    top.legend(fontsize=8)
    for k in range(1, 11):
        bottom.plot(time, data[:, 2 * (9 + k) + 1], lw=0.6)
    bottom.set_ylabel("stage gates (V)")
    bottom.set_xlabel("time (us)")
    top.set_title("cold start, code 8, 0 dBm, 100 kOhm: coldstart bench, tt, schematic", fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "docs" / "coldstart.png", dpi=110)


if __name__ == "__main__":
    which = sys.argv[1:] or ["coldstart", "gate_bias"]
    if "coldstart" in which:
        coldstart()
    if "gate_bias" in which:
        gate_bias()
