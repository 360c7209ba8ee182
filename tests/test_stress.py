"""Stress measurement: each block's worst pair, peaks per window, the RF path's deck."""
import math
from pathlib import Path

import pytest

from jiarect import netlist, spice, stress
from jiarect.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
PAIRS = [("0", "xcore.xbank.h2"), ("xcore.xbank.p2", "xcore.xbank.h2")]


def test_peaks_take_the_larger_magnitude_of_each_window():
    log = (CASES / "stress_peaks.txt").read_text()
    table = stress.peaks(log, PAIRS, "d", 2)
    # pair 0: max 1.1 / min -1.2 in window 0, 1.3 / -0.5 in window 1
    assert table[PAIRS[0]] == pytest.approx([1.2, 1.3])
    assert table[PAIRS[1]] == pytest.approx([1.85, 1.84])
    assert stress.analysis_seconds(log) == pytest.approx(42.5)


def test_peaks_missing_or_garbled_fail():
    log = (CASES / "stress_peaks.txt").read_text()
    with pytest.raises(spice.SimulationError):
        stress.peaks(log, PAIRS, "d", 3)          # no third window printed
    with pytest.raises(spice.SimulationError):
        stress.peaks((CASES / "stress_peaks_garbled.txt").read_text(), PAIRS, "d", 2)
    with pytest.raises(spice.SimulationError):
        stress.analysis_seconds("no time here")


def test_worst_picks_the_larger_pair_in_either_order():
    a, b = ("0", "x.a"), ("x.b", "x.c")
    owners = {a: "x.m1", b: "x.m2"}
    assert stress.worst({a: [1.0, 1.9], b: [1.5, 1.2]}, owners) == (1.9, "x.m1", a)
    assert stress.worst({a: [1.5, 1.2], b: [1.0, 1.9]}, owners) == (1.9, "x.m2", b)
    # only the owners' pairs count
    assert stress.worst({a: [1.0], b: [3.0]}, {a: "x.m1"}) == (1.0, "x.m1", a)


def test_worst_missing_or_garbled_fails():
    a, b = ("0", "x.a"), ("x.b", "x.c")
    owners = {a: "x.m1", b: "x.m2"}
    with pytest.raises(MeasurementError):
        stress.worst({a: [1.0]}, owners)
    with pytest.raises(MeasurementError):
        stress.worst({a: [1.0], b: [math.nan]}, owners)
    with pytest.raises(MeasurementError):
        stress.worst({a: [1.0], b: ["1.9"]}, owners)
    with pytest.raises(MeasurementError):
        stress.worst({a: [1.0], b: []}, owners)
    with pytest.raises(MeasurementError):
        stress.worst({a: [1.0]}, {})


def test_blocks_by_instance_path():
    assert stress.block("xtop.xrect.x3.xcore.xm1") == "rectifier"
    assert stress.block("xcore.xbank.xh2") == "bank"
    assert stress.block("xcore.xvddi.xd") == "rest"
    assert stress.block("xcore.xcdi") == "rest"
    for garbled in ("xcdi", "", "xcore..xh2"):
        with pytest.raises(netlist.NetlistError):
            stress.block(garbled)


def test_block_pairs_give_a_shared_pair_to_each_block():
    devs = [("xcore.xrect.x1.xcore.xm2", "m", ["0", "xcore.xrect.x1.n1", "rfin"]),
            ("xcore.xbank.xs0", "m", ["xcore.xbank.p0", "rfin", "0", "0"]),
            ("xcore.xb0.x1", "m", ["xcore.bd0", "xcore.vddi"])]
    got = stress.block_pairs(devs)
    assert got["rectifier"][("0", "rfin")] == "xcore.xrect.x1.xcore.xm2"
    assert got["bank"][("0", "rfin")] == "xcore.xbank.xs0"
    assert got["rest"] == {("xcore.bd0", "xcore.vddi"): "xcore.xb0.x1"}


def test_running_peak_and_when_it_is_reached():
    a, b = ("0", "x.a"), ("x.b", "x.c")
    table = {a: [1.0, 1.2, 1.0, 1.0], b: [1.1, 1.0, 1.2004, 1.3]}
    spans = stress.windows(4e-9, 1e-9)
    edges = [edge for span in spans for edge in span]
    assert edges == pytest.approx([0, 1e-9, 1e-9, 2e-9, 2e-9, 3e-9, 3e-9, 4e-9])
    run = stress.running(table, {a: "m1", b: "m2"})
    assert run == pytest.approx([1.1, 1.2, 1.2004, 1.3])
    assert stress.reached(run, spans) == pytest.approx(4e-9)
    # 0.4 mV short of the last counts as reached
    assert stress.reached(run[:3], spans[:3]) == pytest.approx(2e-9)
    with pytest.raises(MeasurementError):
        stress.running({a: [1.0, 1.2], b: [1.0]}, {a: "m1", b: "m2"})
    with pytest.raises(MeasurementError):
        stress.reached(run, spans[:2])
    with pytest.raises(MeasurementError):
        stress.windows(0.0, 1e-9)


def test_windows_end_at_the_run():
    spans = stress.windows(0.25e-6, 0.1e-6)
    assert len(spans) == 3 and spans[-1] == pytest.approx((0.2e-6, 0.25e-6))


def test_rf_deck_keeps_the_tops_lines_and_names():
    ports, lines = stress.rf_subckt(stress._subckts())
    names = {words[0] for words in lines}
    assert names == set(stress.RF_INSTANCES)
    assert ports == ["rfin", "vout", "vdd", "vss", "d0", "d1", "d2", "d3"]
    ports, lines = stress.rf_subckt(stress._subckts(), sampler=True)
    assert {"xsamp", "xbr"} <= {words[0] for words in lines} and "rst_s" in ports
    devs = stress.core_devices()
    # the bank's hold device XH2 with its gate on the inverter, under xcore as the presets name it
    assert ("xcore.xbank.xh2", "sky130_fd_pr__nfet_g5v0d10v5",
            ["xcore.xbank.vh", "xcore.xbank.h2", "xcore.xbank.p2", "0"]) in devs
    assert any(path == "xcore.xvddi.xf" for path, _, _ in devs)
    assert not any(path.startswith("xcore.xsamp") for path, _, _ in devs)


def test_rf_deck_without_a_block_fails():
    subckts = dict(stress._subckts())
    ports, body = subckts["jiarect_analog"]
    subckts["jiarect_analog"] = (ports, [w for w in body if w[0] != "xvddi"])
    with pytest.raises(netlist.NetlistError):
        stress.rf_subckt(subckts)
    with pytest.raises(netlist.NetlistError):
        stress.rf_subckt({})


def test_largest_picks_the_larger_entry_in_either_order():
    low, high = (1.70, "x.m1", ("0", "x.a")), (1.93, "x.m2", ("x.b", "x.c"))
    assert stress.largest({"code1": low, "power_up": high}) == ("power_up", high)
    assert stress.largest({"code1": high, "power_up": low}) == ("code1", high)
    assert stress.largest({"rectifier": (1.2, "m", ("a", "b"))})[0] == "rectifier"


def test_largest_empty_or_garbled_fails():
    with pytest.raises(MeasurementError):
        stress.largest({})
    with pytest.raises(MeasurementError):
        stress.largest({"a": (1.0, "m", ("0", "x")), "b": (math.nan, "m", ("0", "y"))})
    with pytest.raises(MeasurementError):
        stress.largest({"a": ("1.9", "m", ("0", "x"))})
    with pytest.raises(MeasurementError):
        stress.largest({"a": ()})
