"""Figures from waveforms: power, efficiency, reflection, device stress, drift, bias shift."""
import itertools
import math

import numpy as np

_trapezoid = getattr(np, "trapezoid", None) or np.trapz


class MeasurementError(ValueError):
    pass


def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3:
        raise MeasurementError("a waveform needs at least three time points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must be finite and strictly increasing")
    out = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasurementError("a signal and its time axis differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasurementError("a signal holds a value that is not finite")
        out.append(signal)
    return time, out


def available_power(source_peak, source_resistance):
    """Power that a sine source of this open-circuit peak gives a matched load."""
    if not (math.isfinite(source_peak) and math.isfinite(source_resistance)):
        raise MeasurementError("source peak and resistance must be finite")
    if source_resistance <= 0:
        raise MeasurementError("source resistance must be positive")
    return source_peak ** 2 / (8.0 * source_resistance)


def efficiency_pct(load_power, available):
    if not (math.isfinite(load_power) and math.isfinite(available)):
        raise MeasurementError("powers must be finite")
    if available <= 0:
        raise MeasurementError("available power must be positive")
    return 100.0 * load_power / available


def window(time, freq, cycles, end=None):
    """Start and end of the last whole number of cycles ending at `end`."""
    end = time[-1] if end is None else end
    start = end - cycles / freq
    _inside(time, start, end)
    return start, end


def _inside(time, start, end):
    slack = 1e-6 * (time[-1] - time[0])
    if not start < end:
        raise MeasurementError("a window must start before it ends")
    if start < time[0] - slack or end > time[-1] + slack:
        raise MeasurementError("the window reaches past the waveform")


def _integral(time, signal, start, end):
    _inside(time, start, end)
    grid = np.concatenate(([start], time[(time > start) & (time < end)], [end]))
    values = np.interp(grid, time, signal)
    return _trapezoid(values, grid)


def mean(time, signal, start, end):
    time, (signal,) = _check(time, signal)
    return _integral(time, signal, start, end) / (end - start)


def phasor(time, signal, freq, cycles, end=None):
    """Complex amplitude of the fundamental over whole cycles (peak, cosine reference)."""
    time, (signal,) = _check(time, signal)
    start, end = window(time, freq, cycles, end)
    grid = np.concatenate(([start], time[(time > start) & (time < end)], [end]))
    values = np.interp(grid, time, signal)
    omega = 2 * math.pi * freq
    real = _trapezoid(values * np.cos(omega * grid), grid)
    imag = -_trapezoid(values * np.sin(omega * grid), grid)
    return 2.0 * complex(real, imag) / (end - start)


def reflection_db(time, voltage, current, freq, cycles, z0=50.0, end=None):
    """Reflection at the fundamental of a port from its voltage and the current into it."""
    v1 = phasor(time, voltage, freq, cycles, end)
    i1 = phasor(time, current, freq, cycles, end)
    if abs(i1) == 0:
        raise MeasurementError("no fundamental current at the port")
    z = v1 / i1
    gamma = (z - z0) / (z + z0)
    return 20 * math.log10(max(abs(gamma), 1e-12)), z


def port_power(time, voltage, current, start, end):
    time, (voltage, current) = _check(time, voltage, current)
    return _integral(time, voltage * current, start, end) / (end - start)


def largest_pair(waves, devices):
    """Largest voltage between any two terminals of any device.

    waves: node name -> array on one time axis ('0' is ground); devices: name -> terminal nodes.
    Returns (volts, device name, (node, node)).
    """
    best = (-1.0, None, None)
    for name, nodes in devices.items():
        for a, b in itertools.combinations(sorted(set(nodes)), 2):
            try:
                va = 0.0 if a == "0" else waves[a]
                vb = 0.0 if b == "0" else waves[b]
            except KeyError as exc:
                raise MeasurementError(f"no waveform for node {exc.args[0]} of {name}") from exc
            peak = float(np.max(np.abs(np.asarray(va) - np.asarray(vb))))
            if not math.isfinite(peak):
                raise MeasurementError(f"{name}: a terminal voltage is not finite")
            if peak > best[0]:
                best = (peak, name, (a, b))
    if best[1] is None:
        raise MeasurementError("no device to scan")
    return best


def drift_pct(time, signal, freq, cycles):
    """Change of the whole-cycle mean from the start to the end of the record, in percent."""
    time, (signal,) = _check(time, signal)
    if time[-1] - time[0] < 2 * cycles / freq:
        raise MeasurementError(f"the record is shorter than twice {cycles} cycles")
    first = mean(time, signal, time[0], time[0] + cycles / freq)
    last = mean(time, signal, time[-1] - cycles / freq, time[-1])
    if first == 0:
        raise MeasurementError("drift of a signal whose mean is zero")
    return 100.0 * (last - first) / abs(first)


def drift_rate(time, signal, freq, cycles):
    """Slope between whole-cycle means at the start and at the end of the record."""
    time, (signal,) = _check(time, signal)
    span = cycles / freq
    if time[-1] - time[0] < 2 * span:
        raise MeasurementError(f"the record is shorter than twice {cycles} cycles")
    first = mean(time, signal, time[0], time[0] + span)
    last = mean(time, signal, time[-1] - span, time[-1])
    return (last - first) / (time[-1] - time[0] - span)


def bias_shift(rate, tau):
    """Shift that a node's mean net current implies.

    The net current is C dV/dt and the node's resistance to its stage output R, so the shift
    is I R = dV/dt x tau, with tau = R C measured on the node itself.
    """
    if not (math.isfinite(rate) and math.isfinite(tau)) or tau <= 0:
        raise MeasurementError("the node's time constant must be positive and finite")
    return rate * tau
