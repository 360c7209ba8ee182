"""DC paths of the stacked stages: presets, node currents of p-channel devices, MIM DC."""
import os
import shutil
from pathlib import Path

import numpy as np
import pytest
from conftest import printed_op

from jiarect import bias, spice, stage

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
FREQ = 915e6

# a segment whose three inner nodes sit at 3/4, 1/2 and 1/4 of its voltage
SWEEP = np.linspace(0.0, 6.0, 61)
TABLE = (SWEEP, np.column_stack([0.75 * SWEEP, 0.5 * SWEEP, 0.25 * SWEEP]))


# presets at the split the paths set

def test_two_mim_presets():
    got = stage.stack_presets("x5", "sbg_stage_s2", 4.0, TABLE)
    assert got["x5.d1"] == pytest.approx(2.0)
    assert [got[f"x5.k{j}"] for j in (1, 2, 3)] == pytest.approx([3.5, 3.0, 2.5])
    assert [got[f"x5.k{j}"] for j in (4, 5, 6)] == pytest.approx([1.5, 1.0, 0.5])
    for node in ("c1", "c2", "p1", "p2"):
        assert got[f"x5.{node}"] == pytest.approx(2.0)


def test_three_mim_presets():
    got = stage.stack_presets("x9", "sbg_stage_s3", 6.0, TABLE)
    assert (got["x9.d1"], got["x9.d2"]) == pytest.approx((4.0, 2.0))
    assert got["x9.k1"] == pytest.approx(5.5)
    assert got["x9.k9"] == pytest.approx(0.5)
    # the upper coupling nodes hang from d1, the lower from d2
    assert (got["x9.c3"], got["x9.c4"], got["x9.p3"]) == pytest.approx((4.0, 4.0, 4.0))
    assert (got["x9.c1"], got["x9.c2"], got["x9.p1"]) == pytest.approx((2.0, 2.0, 2.0))


def test_single_stage_has_no_presets():
    assert stage.stack_presets("x1", "sbg_stage", 0.5, TABLE) == {}


def test_unknown_variant_fails():
    with pytest.raises(spice.SimulationError, match="unknown"):
        stage.stack_presets("x1", "sbg_stage_s4", 4.0, TABLE)


def test_segment_outside_its_table_fails():
    with pytest.raises(spice.SimulationError, match="outside"):
        stage.segment_split(6.5, TABLE)


def test_segment_is_four_devices_from_top_to_ground():
    lines = stage.segment_devices()
    assert len(lines) == 4
    assert lines[0].split()[1:5] == ["k1", "k1", "top", "top"]
    assert lines[-1].split()[1:5] == ["0", "0", "k3", "top"]


def test_paths_add_the_nodes_they_should():
    assert set(stage.stack_terms("sbg_stage_s2")) == {
        "x1.c1", "x1.c2", "x1.d1", "x1.p1", "x1.p2"} | {f"x1.k{j}" for j in range(1, 7)}
    assert len(stage.stack_terms("sbg_stage_s3")) == 6 + 9 + 4


# current into a node from n- and p-channel devices

def waves_for(path, model, id_, vds, ibd, ibs):
    return {bias.vector(path, model, "id"): id_, bias.vector(path, model, "vds"): vds,
            bias.vector(path, model, "ibd"): ibd, bias.vector(path, model, "ibs"): ibs}


def test_pfet_current_is_turned_over():
    # a p-channel diode from its tap into node p (its drain): ngspice gives its id as -3 pA;
    # an n-channel device takes 1 pA out of p at its drain
    time = np.linspace(0, 20 / FREQ, 2001)
    flat = np.ones_like(time)
    waves = waves_for("x1.xp1", PFET, -3e-12 * flat, -0.4 * flat, 0 * flat, 0 * flat)
    waves |= waves_for("x1.xm", NFET, 1e-12 * flat, 0.3 * flat, 0 * flat, 0 * flat)
    terms = [("x1.xp1", PFET, "d"), ("x1.xp1", PFET, "g")]
    got = bias.node_current(time, waves, terms, time[0], time[-1])
    assert got == pytest.approx(3e-12, rel=1e-6)
    got = bias.node_current(time, waves, terms + [("x1.xm", NFET, "d")], time[0], time[-1])
    assert got == pytest.approx(2e-12, rel=1e-6)


def test_node_current_without_its_vectors_fails():
    time = np.linspace(0, 10 / FREQ, 101)
    with pytest.raises(Exception, match="no waveform"):
        bias.node_current(time, {}, [("x1.xp1", PFET, "d")], time[0], time[-1])


KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def test_pfet_sign_against_its_source(tmp_path):
    # a diode-connected thick-oxide pfet from 3 V down to 1.8 V: the drain's source must take
    # in what node_current says leaves the drain's node
    if shutil.which("ngspice") is None or not KIT.is_file():
        pytest.fail("ngspice and the sky130A models are needed")
    names = [bias.vector("xp", PFET, p) for p in bias.PARAMS]
    deck = f"""p-channel current from the device's outputs
.lib {KIT} tt
Vs s 0 3.0
Vd d 0 1.8
XP d d s s {PFET} w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.control
op
set numdgt=12
print {' '.join(names)} i(Vd)
.endc
.end
"""
    got = printed_op(tmp_path, "pfet", deck)
    waves = {name: np.full(3, got[name.lower()]) for name in names}
    time = np.array([0.0, 1e-9, 2e-9])
    into_node = bias.node_current(time, waves, [("xp", PFET, "d")], 0.0, 2e-9)
    assert abs(got["i(vd)"]) > 1e-9
    # Vd's own current is positive into its + terminal, which is what the node passes to it
    assert into_node == pytest.approx(got["i(vd)"], rel=1e-4)


# DC across the MIMs

def level_s2(**moved):
    level = {"rf": 0.0, "din": 3.3, "dout": 3.7, "0": 0.0, "x1.n1": 3.6, "x1.g": 3.5,
             "x1.c1": 1.85, "x1.c2": 1.85, "x1.d1": 1.85}
    return level | {f"x1.{k}" if k not in ("dout", "din") else k: v for k, v in moved.items()}


def test_widest_mim_of_a_near_even_split():
    across, name = stage.widest_mim("sbg_stage_s2", level_s2(d1=1.9))
    assert across == pytest.approx(1.9)
    assert name == "xcdb"


def test_widest_mim_follows_a_skewed_split():
    across, name = stage.widest_mim("sbg_stage_s2", level_s2(c2=0.5))
    assert (across, name) == (pytest.approx(3.0), "xcf2b")
    across, name = stage.widest_mim("sbg_stage_s2", level_s2(d1=0.6))
    assert (across, name) == (pytest.approx(3.1), "xcda")


def test_widest_mim_without_a_node_fails():
    level = level_s2()
    del level["x1.c1"]
    with pytest.raises(spice.SimulationError, match="x1.c1"):
        stage.widest_mim("sbg_stage_s2", level)


# a coupling node and its middle node brought to balance

def linear_feed(jacobian, target, delta_middle=0.03, delta_coupling=0.01):
    jacobian = np.asarray(jacobian)
    base = -jacobian @ np.asarray(target)
    return (base, base + jacobian[:, 1] * delta_middle, base + jacobian[:, 0] * delta_coupling)


def test_feed_balance_finds_the_known_moves():
    # pS: the coupling node 4 mV low of its balance, the middle 2 mV high
    base, middle, coupling = linear_feed([[-2e-12, 1e-12], [1e-12, -3e-12]], [4e-3, -2e-3])
    step = stage.feed_balance(base, middle, coupling, 0.03, 0.01)
    assert step == pytest.approx([4e-3, -2e-3], rel=1e-9)


def test_feed_balance_uses_the_steps_it_is_given():
    base, middle, coupling = linear_feed([[-2e-12, 1e-12], [1e-12, -3e-12]], [4e-3, -2e-3],
                                         delta_middle=0.01, delta_coupling=0.03)
    step = stage.feed_balance(base, middle, coupling, 0.01, 0.03)
    assert step == pytest.approx([4e-3, -2e-3], rel=1e-9)


def test_feed_balance_fails_where_nothing_holds_the_nodes():
    base, middle, coupling = linear_feed([[2e-12, 1e-12], [1e-12, -3e-12]], [4e-3, -2e-3])
    with pytest.raises(spice.SimulationError, match="stable"):
        stage.feed_balance(base, middle, coupling, 0.03, 0.01)
