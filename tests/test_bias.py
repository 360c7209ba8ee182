"""Net current into a bias node from its devices' own currents, on known answers."""
import os
import shutil
from pathlib import Path

import numpy as np
import pytest
from conftest import printed_op

from jiarect import bias, stage
from jiarect.measure import MeasurementError

MODEL = "sky130_fd_pr__nfet_01v8_lvt"
FREQ = 915e6


def waves_for(path, id_, vds, ibd, ibs, time):
    return {bias.vector(path, MODEL, "id"): id_, bias.vector(path, MODEL, "vds"): vds,
            bias.vector(path, MODEL, "ibd"): ibd, bias.vector(path, MODEL, "ibs"): ibs}


# terminal currents

def test_into_device_forward_mode():
    # 2 nA from drain to source, junctions leaking 1 pA (drain) and 3 pA (source) into the bulk
    d = bias.into_device("d", 2e-9, 0.5, -1e-12, -3e-12)
    s = bias.into_device("s", 2e-9, 0.5, -1e-12, -3e-12)
    b = bias.into_device("b", 2e-9, 0.5, -1e-12, -3e-12)
    assert d == pytest.approx(2.001e-9)
    assert s == pytest.approx(-1.997e-9)
    assert b == pytest.approx(-4e-12)
    assert d + s + b == pytest.approx(0.0, abs=1e-24)


def test_into_device_reverse_mode_turns_the_channel():
    # ngspice gives id positive with the source above the drain; the drain then gives current
    d = bias.into_device("d", 2e-9, -0.5, 0.0, 0.0)
    assert d == pytest.approx(-2e-9)


def test_gate_carries_nothing():
    assert bias.into_device("g", 2e-9, 0.5, -1e-12, -3e-12) == 0.0


def test_unknown_terminal_fails():
    with pytest.raises(MeasurementError):
        bias.into_device("x", 1e-9, 0.5, 0.0, 0.0)


# node sums over whole cycles

def test_node_current_mean_over_cycles():
    # a diode-connected device (gate and source on the node) conducting 30 pA into it on
    # average, with 1 nA of RF ripple, and a second device pulling 10 pA out at its drain
    time = np.linspace(0, 100 / FREQ, 20001)
    ripple = 1e-9 * np.sin(2 * np.pi * FREQ * time)
    waves = {}
    waves |= waves_for("x.m3", 30e-12 + ripple, np.full_like(time, 0.2), 0 * time, 0 * time, time)
    waves |= waves_for("x.m5", np.full_like(time, 10e-12), np.full_like(time, 0.3), 0 * time,
                       0 * time, time)
    terms = [("x.m3", MODEL, "g"), ("x.m3", MODEL, "s"), ("x.m5", MODEL, "d")]
    got = bias.node_current(time, waves, terms, time[0], time[-1])
    assert got == pytest.approx(20e-12, abs=0.05e-12)


def test_node_current_missing_vector_fails():
    time = np.linspace(0, 10 / FREQ, 101)
    with pytest.raises(MeasurementError, match="no waveform"):
        bias.node_current(time, {}, [("x.m3", MODEL, "s")], time[0], time[-1])


# which terminals sit on a node

DEVICES = [
    ("x1.xm3", MODEL, ["x1.mid", "x1.g", "x1.g", "din"]),
    ("x1.xm5", MODEL, ["x1.n1", "x1.n1", "x1.g", "din"]),
    ("x1.xcf2", "sky130_fd_pr__cap_mim_m3_1", ["rf", "x1.g"]),
]


def test_terminals_of_a_node():
    assert bias.terminals(DEVICES, "x1.g") == [
        ("x1.xm3", MODEL, "g"), ("x1.xm3", MODEL, "s"), ("x1.xm5", MODEL, "s")]


def test_terminals_fail_on_a_device_they_cannot_read():
    devices = DEVICES + [("x1.rleak", "sky130_fd_pr__res_xhigh_po", ["x1.g", "din"])]
    with pytest.raises(MeasurementError, match="not read"):
        bias.terminals(devices, "x1.g")


def test_terminals_fail_on_a_node_without_mos():
    with pytest.raises(MeasurementError, match="no MOS"):
        bias.terminals(DEVICES, "rf")


def test_stage_bias_nodes_hold_the_divider():
    g_terms, m_terms = stage.node_terms("sbg_stage", "xtop.xrect.x4")
    assert {(p.rsplit(".", 1)[1], t) for p, _, t in g_terms} == {
        ("xm1", "g"), ("xm3", "g"), ("xm3", "s"), ("xm5", "s")}
    # the light-load bleed's top device drains mid; its gate is at DCOUT
    assert {(p.rsplit(".", 1)[1], t) for p, _, t in m_terms} == {
        ("xm4", "s"), ("xm3", "d"), ("xm6", "d"), ("xm6", "g"), ("xm7", "d")}


# the simulator's own KCL

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


@pytest.mark.parametrize("vd, vs, vg", [(0.6, 0.3, 0.9), (0.3, 0.6, 0.9), (0.3, 0.6, 0.2)])
def test_drain_current_matches_its_source(tmp_path, vd, vs, vg):
    if shutil.which("ngspice") is None or not KIT.is_file():
        pytest.fail("ngspice and the sky130A models are needed")
    path = "xm"
    names = [bias.vector(path, MODEL, p) for p in bias.PARAMS]
    deck = f"""drain current from the device's outputs
.lib {KIT} tt
Vd d 0 {vd}
Vs s 0 {vs}
Vg g 0 {vg}
Vb b 0 -0.5
XM d g s b {MODEL} w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
op
set numdgt=12
print {' '.join(names)} i(Vd) i(Vs)
.endc
.end
"""
    got = printed_op(tmp_path, "kcl", deck)
    values = [got[name.lower()] for name in names]
    # the source delivers into the node what the device draws at that terminal
    assert bias.into_device("d", *values) == pytest.approx(-got["i(vd)"], rel=1e-4, abs=1e-16)
    assert bias.into_device("s", *values) == pytest.approx(-got["i(vs)"], rel=1e-4, abs=1e-16)
