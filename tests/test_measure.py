"""Measurements from waveforms, each against a signal whose answer is known."""
import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from jiarect import measure, spice
from jiarect.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"

FREQ = 915e6
OMEGA = 2 * math.pi * FREQ


def uneven_grid(start, stop, points_per_cycle=200, seed=1):
    """Strictly increasing times with steps from 0.3 to 1.7 of the mean step."""
    rng = np.random.default_rng(seed)
    step = 1.0 / (FREQ * points_per_cycle)
    count = int((stop - start) / step) + 1
    steps = step * rng.uniform(0.3, 1.7, count)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


# RC load simulated by ngspice

SOURCE_PEAK = 0.6325
SOURCE_R = 50.0
LOAD_R = 30.0
LOAD_C = 2e-12
RC_CYCLES = 20


@pytest.fixture(scope="module")
def rc_port(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_port")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SIGNOFF_DIR", str(folder))
        log = spice.run((CASES / "rc_port.sp").read_text(), "rc_port", timeout=60)
    names = ["port", "i_sense", "i_vsrc", "rtop", "rbottom"]   # wrdata order in the deck
    waves = spice.read_wrdata(folder / "rc_port.dat", names)
    return waves, log


def rc_expected():
    z_load = LOAD_R + 1 / (1j * OMEGA * LOAD_C)
    gamma = (z_load - SOURCE_R) / (z_load + SOURCE_R)
    source = SOURCE_PEAK * cmath.exp(-0.5j * math.pi)   # sine = cosine lagging 90 degrees
    current = source / (z_load + SOURCE_R)
    return {
        "z": z_load,
        "gamma_db": 20 * math.log10(abs(gamma)),
        "v_port": current * z_load,
        "p_load": 0.5 * abs(current) ** 2 * LOAD_R,
        "p_available": SOURCE_PEAK ** 2 / (8 * SOURCE_R),
    }


def test_rc_reflection_and_impedance(rc_port):
    waves, _ = rc_port
    expected = rc_expected()
    assert expected["gamma_db"] == pytest.approx(-2.44, abs=0.01)
    gamma_db, z = measure.reflection_db(waves["time"], waves["port"], waves["i_sense"], FREQ,
                                        RC_CYCLES)
    assert gamma_db == pytest.approx(expected["gamma_db"], abs=0.1)
    assert abs(z - expected["z"]) < 0.01 * abs(expected["z"])


def test_rc_reversed_current_is_caught(rc_port):
    waves, _ = rc_port
    expected = rc_expected()
    time = waves["time"]
    gamma_db, z = measure.reflection_db(time, waves["port"], -waves["i_sense"], FREQ, RC_CYCLES)
    assert abs(gamma_db - expected["gamma_db"]) > 3.0
    assert abs(z - expected["z"]) > 0.5 * abs(expected["z"])
    start, end = measure.window(time, FREQ, RC_CYCLES)
    power = measure.port_power(time, waves["port"], -waves["i_sense"], start, end)
    assert power == pytest.approx(-expected["p_load"], rel=0.01)


def test_rc_source_branch_current_is_port_current_reversed(rc_port):
    waves, _ = rc_port
    scale = np.max(np.abs(waves["i_sense"]))
    assert np.max(np.abs(waves["i_sense"] + waves["i_vsrc"])) < 1e-6 * scale
    gamma_db, _ = measure.reflection_db(waves["time"], waves["port"], -waves["i_vsrc"], FREQ,
                                        RC_CYCLES)
    assert gamma_db == pytest.approx(rc_expected()["gamma_db"], abs=0.1)


def test_rc_port_voltage_phasor(rc_port):
    waves, _ = rc_port
    expected = rc_expected()["v_port"]
    v_port = measure.phasor(waves["time"], waves["port"], FREQ, RC_CYCLES)
    assert abs(v_port - expected) < 0.01 * abs(expected)


def test_rc_port_power_and_efficiency(rc_port):
    waves, _ = rc_port
    expected = rc_expected()
    time = waves["time"]
    start, end = measure.window(time, FREQ, RC_CYCLES)
    port = measure.port_power(time, waves["port"], waves["i_sense"], start, end)
    assert port == pytest.approx(expected["p_load"], rel=0.01)
    resistor = measure.port_power(time, waves["rtop"] - waves["rbottom"], waves["i_sense"],
                                  start, end)
    assert resistor == pytest.approx(expected["p_load"], rel=0.01)
    available = measure.available_power(SOURCE_PEAK, SOURCE_R)
    assert available == pytest.approx(expected["p_available"], rel=1e-9)
    efficiency = measure.efficiency_pct(resistor, available)
    assert efficiency == pytest.approx(100 * expected["p_load"] / expected["p_available"], rel=0.01)
    assert efficiency == pytest.approx(42.97, abs=0.5)


def test_rc_printed_peak(rc_port):
    _, log = rc_port
    got = spice.printed(log, ["vport_max"])
    assert got["vport_max"] == pytest.approx(abs(rc_expected()["v_port"]), rel=0.01)


# Source power and efficiency

def test_available_power_is_zero_dbm():
    power = measure.available_power(SOURCE_PEAK, SOURCE_R)
    assert 10 * math.log10(power / 1e-3) == pytest.approx(0.0, abs=0.01)
    assert measure.available_power(1.0, 25.0) == pytest.approx(1.0 / 200.0, rel=1e-12)


@pytest.mark.parametrize("resistance", [0.0, -50.0])
def test_available_power_rejects_bad_resistance(resistance):
    with pytest.raises(MeasurementError):
        measure.available_power(SOURCE_PEAK, resistance)


def test_efficiency_pct():
    assert measure.efficiency_pct(0.25e-3, 1e-3) == pytest.approx(25.0, rel=1e-12)
    assert measure.efficiency_pct(-0.1e-3, 1e-3) == pytest.approx(-10.0, rel=1e-12)


@pytest.mark.parametrize("available", [0.0, -1e-3])
def test_efficiency_pct_rejects_bad_available(available):
    with pytest.raises(MeasurementError):
        measure.efficiency_pct(0.5e-3, available)


# Phasor

@pytest.mark.parametrize("amplitude, phase", [(0.8, 0.7), (0.35, -2.3), (1.2, math.pi / 2)])
def test_phasor_amplitude_and_phase(amplitude, phase):
    time = uneven_grid(3.1e-9, 3.1e-9 + 12 / FREQ)
    signal = (amplitude * np.cos(OMEGA * time + phase) + 0.4          # DC
              + 0.2 * np.cos(2 * OMEGA * time + 1.1))                  # second harmonic
    value = measure.phasor(time, signal, FREQ, 10)
    assert abs(value) == pytest.approx(amplitude, rel=1e-3)
    assert cmath.phase(value * cmath.exp(-1j * phase)) == pytest.approx(0.0, abs=1e-3)


def test_phasor_uses_the_last_cycles_or_those_before_end():
    time = uneven_grid(0.0, 20 / FREQ)
    middle = 10 / FREQ
    amplitude = np.where(time < middle, 0.5, 1.5)
    signal = amplitude * np.cos(OMEGA * time)
    assert abs(measure.phasor(time, signal, FREQ, 8)) == pytest.approx(1.5, rel=1e-3)
    assert abs(measure.phasor(time, signal, FREQ, 8, end=middle)) == pytest.approx(0.5, rel=1e-3)


def test_phasor_rejects_a_record_shorter_than_the_window():
    time = uneven_grid(0.0, 5 / FREQ)
    with pytest.raises(MeasurementError):
        measure.phasor(time, np.cos(OMEGA * time), FREQ, 6)


def test_phasor_rejects_an_end_past_the_record():
    time = uneven_grid(0.0, 10 / FREQ)
    with pytest.raises(MeasurementError):
        measure.phasor(time, np.cos(OMEGA * time), FREQ, 4, end=12 / FREQ)


# Mean and port power

def test_mean_of_sine_plus_dc_over_whole_cycles():
    time = uneven_grid(1e-9, 1e-9 + 9.5 / FREQ)
    signal = 1.25 + 0.6 * np.sin(OMEGA * time + 0.9)
    start = 1.3e-9
    assert measure.mean(time, signal, start, start + 7 / FREQ) == pytest.approx(1.25, rel=1e-4)


def test_mean_over_a_part_cycle_window():
    time = uneven_grid(0.0, 4 / FREQ)
    signal = 1.25 + 0.6 * np.sin(OMEGA * time + 0.9)
    start, end = 0.37 / FREQ, 1.12 / FREQ
    exact = 1.25 + 0.6 * (math.cos(OMEGA * start + 0.9) - math.cos(OMEGA * end + 0.9)) / (
        OMEGA * (end - start))
    assert measure.mean(time, signal, start, end) == pytest.approx(exact, rel=1e-4)
    assert abs(exact - 1.25) > 0.1


@pytest.mark.parametrize("theta, sign", [(0.6, 1), (2.5, -1)])
def test_port_power_of_phase_shifted_sines(theta, sign):
    time = uneven_grid(0.0, 8 / FREQ)
    voltage = 0.9 * np.cos(OMEGA * time)
    current = 4e-3 * np.cos(OMEGA * time + theta)
    exact = 0.5 * 0.9 * 4e-3 * math.cos(theta)
    power = measure.port_power(time, voltage, current, 1 / FREQ, 7 / FREQ)
    assert power == pytest.approx(exact, rel=1e-3)
    assert math.copysign(1, power) == sign


@pytest.mark.parametrize("start, end", [(-2 / FREQ, 2 / FREQ), (2 / FREQ, 6 / FREQ)],
                         ids=["before", "after"])
def test_window_outside_the_record_fails(start, end):
    time = uneven_grid(0.0, 4 / FREQ)
    signal = 1.0 + 0.5 * np.cos(OMEGA * time)
    with pytest.raises(MeasurementError):
        measure.mean(time, signal, start, end)
    with pytest.raises(MeasurementError):
        measure.port_power(time, signal, signal, start, end)


@pytest.mark.parametrize("start, end", [(2 / FREQ, 2 / FREQ), (3 / FREQ, 1 / FREQ)],
                         ids=["empty", "reversed"])
def test_empty_or_reversed_window_fails(start, end):
    time = uneven_grid(0.0, 4 / FREQ)
    signal = 1.0 + 0.5 * np.cos(OMEGA * time)
    with np.errstate(all="ignore"), pytest.raises(MeasurementError):
        measure.mean(time, signal, start, end)


@pytest.mark.parametrize("case", ["short", "unsorted", "repeated", "nan_time", "inf_signal",
                                  "lengths"])
def test_garbled_waveform_fails(case):
    time = np.linspace(0.0, 4 / FREQ, 101)
    signal = np.cos(OMEGA * time)
    if case == "short":
        time, signal = time[:2], signal[:2]
    elif case == "unsorted":
        time = time.copy()
        time[[10, 11]] = time[[11, 10]]
    elif case == "repeated":
        time = time.copy()
        time[11] = time[10]
    elif case == "nan_time":
        time = time.copy()
        time[50] = np.nan
    elif case == "inf_signal":
        signal = signal.copy()
        signal[50] = np.inf
    elif case == "lengths":
        signal = signal[:-1]
    with pytest.raises(MeasurementError):
        measure.mean(time, signal, 0.0, 2 / FREQ)
    with pytest.raises(MeasurementError):
        measure.phasor(time, signal, FREQ, 2)


# Drift and bias shift

@pytest.mark.parametrize("offset, slope", [(3.0, 2e6), (3.0, -5e5), (-2.0, 1e6)])
def test_drift_of_ramp_plus_ripple(offset, slope):
    start, stop, cycles = 40e-9, 140e-9, 10
    time = uneven_grid(start, stop, seed=3)
    signal = offset + slope * time + 0.05 * np.sin(OMEGA * time + 0.3)
    span = cycles / FREQ
    first = offset + slope * (start + span / 2)
    last = offset + slope * (stop - span / 2)
    assert measure.drift_rate(time, signal, FREQ, cycles) == pytest.approx(slope, rel=1e-3)
    expected = 100 * (last - first) / abs(first)
    assert measure.drift_pct(time, signal, FREQ, cycles) == pytest.approx(expected, rel=1e-3)
    assert math.copysign(1, expected) == math.copysign(1, slope)


def test_drift_pct_of_zero_mean_fails():
    time = uneven_grid(0.0, 30 / FREQ)
    with pytest.raises(MeasurementError):
        measure.drift_pct(time, np.zeros_like(time), FREQ, 10)


def test_drift_of_a_record_shorter_than_the_window_fails():
    time = uneven_grid(0.0, 8 / FREQ)
    signal = 3.0 + 1e6 * time
    with pytest.raises(MeasurementError):
        measure.drift_pct(time, signal, FREQ, 10)
    with pytest.raises(MeasurementError):
        measure.drift_rate(time, signal, FREQ, 10)


def test_bias_shift():
    # 2 kV/s on a node of tau = R C = 5 pF x 1 MOhm = 5 us implies 10 mV
    assert measure.bias_shift(2e3, 5e-6) == pytest.approx(1e-2, rel=1e-12)
    assert measure.bias_shift(-2e3, 5e-6) == pytest.approx(-1e-2, rel=1e-12)


@pytest.mark.parametrize("tau", [0.0, -5e-6, float("nan"), float("inf")])
def test_bias_shift_rejects_bad_node(tau):
    with pytest.raises(MeasurementError):
        measure.bias_shift(2e3, tau)


# Largest terminal pair

def pair_waves(c_level):
    time = np.linspace(0.0, 4 / FREQ, 401)
    ripple = np.sin(OMEGA * time)
    return {"a": 1.5 * ripple, "b": -1.5 * ripple, "c": c_level + 0.1 * ripple}


@pytest.mark.parametrize("c_level, volts, winner, nodes", [
    (-2.2, 3.0, "m1", {"a", "b"}),      # a against b swings 3 V
    (-3.6, 3.7, "m2", {"c", "0"}),      # c sits 3.6 V below ground
    (3.6, 3.7, "m2", {"c", "0"}),       # and above it
])
@pytest.mark.parametrize("reverse", [False, True])
def test_largest_pair_picks_the_larger_device(c_level, volts, winner, nodes, reverse):
    devices = [("m1", ("a", "b", "0")), ("m2", ("c", "0", "c"))]
    if reverse:
        devices.reverse()
    peak, name, pair = measure.largest_pair(pair_waves(c_level), dict(devices))
    assert peak == pytest.approx(volts, rel=1e-3)
    assert name == winner
    assert set(pair) == nodes


def test_largest_pair_missing_node_fails():
    with pytest.raises(MeasurementError, match="nowhere"):
        measure.largest_pair(pair_waves(-2.2), {"m1": ("a", "b"), "m3": ("a", "nowhere")})


def test_largest_pair_without_devices_fails():
    with pytest.raises(MeasurementError):
        measure.largest_pair(pair_waves(-2.2), {})


def test_largest_pair_non_finite_fails():
    waves = pair_waves(-2.2)
    waves["a"] = waves["a"].copy()
    waves["a"][7] = np.nan
    with pytest.raises(MeasurementError):
        measure.largest_pair(waves, {"m1": ("a", "0")})
