#!/usr/bin/env python3
"""Draws docs/gate_bias.png and docs/coldstart.png from schematic runs of the project's benches.

Generated files: both PNGs are written by this script (make plots) and committed with it. Each
run is a `signoff sim` of its own in build/signoff/plots_BENCH_CORNER, two at a time; each title
names the bench, the corner and the commit the runs were made from.
"""
import io
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/jiarect.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
PERIOD = 1 / 915e6
STAGES = 10
OUTPUTS = [f"xtop.xrect.s{k}" for k in range(1, STAGES)] + ["VOUT"]
GATES = [f"xtop.xrect.x{k}.g" for k in range(1, STAGES + 1)]
# what the runs simulate; a change there is not in the commit the titles name
SOURCES = ["cells", "benches", "jiarect", "rtl", "signoff"]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--"] + SOURCES, cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    return head + (" with local changes" if changed else "")


def sim(bench, corner):
    """Run one bench at one corner in a folder of its own; return the run's folder."""
    out = ROOT / "build" / "signoff" / f"plots_{bench}_{corner}"
    proc = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    if proc.returncode != 0:
        sys.exit(f"plots: signoff sim {bench} at {corner} failed:\n{proc.stdout}{proc.stderr}")
    return out


def save(fig, name):
    """The figure as a palette PNG, a third of the size of matplotlib's RGBA one."""
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=110)
    plt.close(fig)
    image = Image.open(buffer).convert("RGB").quantize(colors=256, dither=Image.Dither.NONE)
    image.save(ROOT / "docs" / name, optimize=True)


def figures(text):
    """The 'name = number' lines of a log (meas adds 'from= ... to= ...' after the number)."""
    return {key: float(value) for key, value in
            re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", text, re.M)}


def onestage_figures(corner):
    folder = sim("onestage", corner)
    got = figures((folder / "spec" / "onestage" / corner / "command.log").read_text())
    if "bias_gap_v" not in got:
        sys.exit(f"plots: onestage at {corner} printed no bias_gap_v")
    return got


def gate_bias(runs, made_at):
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    for corner, got in runs.items():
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
    ax.set_title(f"sbg_stage gate bias at {got['swing_v']:.2f} V peak: onestage bench,\n"
                 f"{', '.join(runs)}, schematic, run at {made_at}", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    save(fig, "gate_bias.png")


def coldstart_run(corner="tt"):
    return patched(sim("coldstart", corner), corner)


def patched(out, corner):
    """The coldstart run's deck again, with every stage output and gate saved."""
    folder = out / "spec" / "coldstart" / corner
    printed = figures((folder / "run.log").read_text())
    vectors = " ".join(f"v({name})" for name in OUTPUTS + GATES)
    deck = (folder / "run.sp").read_text()
    deck = deck.replace(".control", f".control\nsave {vectors}", 1)
    deck = deck.replace(".endc", "set wr_singlescale\nset wr_vecnames\n"
                        f"wrdata plot_cold.dat {vectors}\n.endc", 1)
    (folder / "plot_cold.sp").write_text(deck)
    # the run's own start-up file (ngbehavior, model checks), as signoff gave it
    env = dict(os.environ, SPICE_USERINIT_DIR=str(out / "spice"))
    proc = subprocess.run(["ngspice", "-b", "plot_cold.sp"], cwd=folder, env=env,
                          capture_output=True, text=True)
    (folder / "plot_cold.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        sys.exit(f"plots: the patched coldstart deck failed, see {folder / 'plot_cold.log'}")
    again = figures(proc.stdout)
    for key, value in printed.items():
        if again.get(key) != value:
            sys.exit(f"plots: the patched deck printed {key} = {again.get(key)}, the run {value}")
    return read_cold(folder) + (printed,)


def read_cold(folder):
    """The patched deck's waveforms by name: one time column (wr_singlescale), a vector each."""
    with open(folder / "plot_cold.dat") as file:
        header = file.readline().split()
        data = np.loadtxt(file, ndmin=2)
    # the header spells each vector as the deck did: match without case, with or without v()
    columns = {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): data[:, index]
               for index, name in enumerate(header)}
    return columns["time"], {name: columns[name.lower()] for name in OUTPUTS + GATES}


def cycles(time, value):
    """Mean, min and max of a node over each whole RF cycle, at the cycle's middle."""
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    edges = np.arange(0.0, time[-1], PERIOD)
    means = np.diff(np.interp(edges, time, area)) / PERIOD
    index = np.searchsorted(time, edges)
    lows = np.minimum.reduceat(value[:index[-1]], index[:-1])
    highs = np.maximum.reduceat(value[:index[-1]], index[:-1])
    return edges[:-1] + PERIOD / 2, means, lows, highs


PRINTED = {"vout_2us": "VOUT", "s1_2us": "xtop.xrect.s1", "s5_2us": "xtop.xrect.s5",
           "s9_2us": "xtop.xrect.s9", "g1_2us": "xtop.xrect.x1.g", "g5_2us": "xtop.xrect.x5.g",
           "g10_2us": "xtop.xrect.x10.g"}


def check(time, waves, printed, start=1.99e-6, stop=2e-6):
    """The deck's 'meas avg from 1.99u to 2u' figures against the data the plot is drawn from.

    meas avg takes the time points from the first at or after 'from' to the last at or before
    'to' (no interpolation), so it is matched exactly; it spans 9.15 RF cycles, so it differs
    from the whole cycle that ends at 2 us by a part of the swing.
    """
    window = (time >= start) & (time <= stop)
    for key, name in PRINTED.items():
        value = waves[name]
        mean = np.trapezoid(value[window], time[window]) / np.ptp(time[window])
        if abs(mean - printed[key]) > 1e-5:
            sys.exit(f"plots: {key} printed {printed[key]:.6f} V, the plotted {name} reads "
                     f"{mean:.6f} V")
        middle, means, lows, highs = cycles(time, value)
        k = np.argmin(abs(middle - (stop - PERIOD / 2)))
        print(f"{key}: printed {printed[key]:.4f} V, the plotted data {mean:.4f} V; the RF cycle "
              f"to {(middle[k] + PERIOD / 2) * 1e6:.4f} us: mean {means[k]:.4f} V, "
              f"min {lows[k]:.4f} V, max {highs[k]:.4f} V")


def coldstart(run, made_at, corner="tt"):
    time, waves, printed = run
    check(time, waves, printed)
    colours = plt.get_cmap("plasma")(np.linspace(0, 0.8, STAGES))
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.6), sharex=True)
    for k in range(STAGES):
        output = "VOUT" if k == STAGES - 1 else f"s{k + 1}"
        for ax, name, label in [(top, OUTPUTS[k], output), (bottom, GATES[k], f"g{k + 1}")]:
            middle, means = cycles(time, waves[name])[:2]
            ax.plot(middle * 1e6, means, color=colours[k], lw=1.6 if k == STAGES - 1 else 1.0)
            ax.annotate(label, (middle[-1] * 1e6, means[-1]),
                        xytext=(3, 0), textcoords="offset points", va="center", fontsize=7,
                        color=colours[k])
    # stage 10's gate also as its per-cycle envelope, to show the RF swing that every gate carries
    middle, means, lows, highs = cycles(time, waves[GATES[-1]])[:4]
    bottom.fill_between(middle * 1e6, lows, highs, color=colours[-1], alpha=0.15, lw=0,
                        label="g10, min to max over each cycle")
    for key, name in PRINTED.items():
        ax = bottom if name in GATES else top
        ax.plot(1.995, printed[key], "kx", ms=4, mew=0.8,
                label="printed by the run: mean over 1.99 to 2 us" if key == "g1_2us" else None)
    top.axhline(1.0, color="r", lw=0.6, ls=":")
    if "t_1v_us" in printed:
        top.axvline(printed["t_1v_us"], color="r", lw=0.6, ls=":")
        top.annotate(f"VOUT = 1 V at {printed['t_1v_us']:.2f} us", (printed["t_1v_us"], 1.0),
                     xytext=(4, 4), textcoords="offset points", fontsize=7, color="r")
    top.set_ylabel("stage outputs, mean over each RF cycle (V)", fontsize=8)
    bottom.set_ylabel("stage gates, mean over each RF cycle (V)", fontsize=8)
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, loc="upper left")
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
        ax.set_xlim(0, time[-1] * 1e6 * 1.1)
    top.set_title(f"cold start, code 8, 0 dBm, 100 kOhm: coldstart bench, {corner}, schematic,\n"
                  f"run at {made_at}; stage k runs from s(k-1) to sk (s0 ground, s10 VOUT), "
                  "pump gate gk", fontsize=9)
    fig.tight_layout()
    save(fig, "coldstart.png")


if __name__ == "__main__":
    which = sys.argv[1:] or ["coldstart", "gate_bias"]
    made_at = commit()
    # two runs at once at most: the cold start (and its patched deck) beside onestage's corners
    with ThreadPoolExecutor(max_workers=2) as pool:
        cold = pool.submit(coldstart_run) if "coldstart" in which else None
        bias = pool.submit(lambda: {corner: onestage_figures(corner) for corner in CORNERS}) \
            if "gate_bias" in which else None
        if cold:
            coldstart(cold.result(), made_at)
        if bias:
            gate_bias(bias.result(), made_at)
