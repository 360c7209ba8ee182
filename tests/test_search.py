"""The search's code history: codes held after the reset's release, glitches left out."""
import numpy as np
import pytest

from jiarect import measure, search, spice


def record(segments, step=1e-9):
    """time, codes, rstn from (duration s, code, rstn level) segments."""
    time, codes, rstn = [], [], []
    t = 0.0
    for duration, code, level in segments:
        for _ in range(int(round(duration / step))):
            time.append(t)
            codes.append(code)
            rstn.append(level)
            t += step
    return np.array(time), np.array(codes), np.array(rstn)


def test_history_of_a_search():
    t, c, r = record([(20e-9, 0, 0.0), (2e-6, 8, 1.8), (2e-6, 9, 1.8), (2e-6, 8, 1.8),
                      (2e-6, 7, 1.8), (1e-6, 6, 1.8)])
    assert search.history(t, c, r) == [8, 9, 8, 7, 6]


def test_codes_before_reset_release_do_not_count():
    t, c, r = record([(1e-6, 0, 0.0), (1e-6, 8, 0.0), (2e-6, 8, 1.8), (2e-6, 7, 1.8)])
    assert search.history(t, c, r) == [8, 7]
    # the same record with the power-up code still on the drivers when reset is released
    t, c, r = record([(1e-6, 0, 1.8), (2e-6, 8, 1.8), (2e-6, 7, 1.8)])
    assert search.history(t, c, r) == [0, 8, 7]


def test_a_passing_code_does_not_count():
    # 8 to 7 passes 0 and 15 for 2 ns each
    t, c, r = record([(2e-6, 8, 1.8), (2e-9, 0, 1.8), (2e-9, 15, 1.8), (2e-6, 7, 1.8)])
    assert search.history(t, c, r) == [8, 7]
    # a code held a little longer than the hold counts
    t, c, r = record([(2e-6, 8, 1.8), (60e-9, 0, 1.8), (2e-6, 7, 1.8)])
    assert search.history(t, c, r) == [8, 0, 7]


def test_a_glitch_between_equal_codes_does_not_split_them():
    t, c, r = record([(2e-6, 6, 1.8), (3e-9, 0, 1.8), (2e-6, 6, 1.8), (1e-6, 7, 1.8)])
    assert search.history(t, c, r) == [6, 7]


def test_reset_never_released_fails():
    t, c, r = record([(2e-6, 8, 0.0)])
    with pytest.raises(spice.SimulationError):
        search.history(t, c, r)


def test_unequal_records_fail():
    t, c, r = record([(2e-6, 8, 1.8)])
    with pytest.raises(spice.SimulationError):
        search.history(t, c[:-1], r)


def vout_record(segments, creep_per_us, steps, step=1e-9):
    """A search record whose VOUT ramps at creep_per_us and steps by steps[i] just after each
    code change."""
    t, c, r = record(segments, step)
    v = 4.4 + creep_per_us * t * 1e6
    for index in range(1, len(t) - 1):
        if c[index] != c[index - 1] and r[index] > 1:
            v[index + 1:] += steps.pop(0) if steps else 0.0
    return t, v, c, r


def test_wait_creep_and_trial_change():
    # released at 0.1 us, wait at 5 to 2.1 us, trial 6 until 4.1 us, then 7
    segments = [(0.1e-6, 5, 0.0), (2e-6, 5, 1.8), (2e-6, 6, 1.8), (0.5e-6, 7, 1.8)]
    t, v, c, r = vout_record(segments, -0.5e-3, [3e-3, 1e-3])
    got = search.wait_and_trial(t, v, c, r)
    assert got["trial_code"] == 6
    assert got["hold"] == pytest.approx(2e-6, rel=1e-3)
    # -0.5 mV/us over a 2 us hold
    assert got["creep"] == pytest.approx(-1e-3, abs=2e-6)
    # the step and the creep over the trial's hold
    assert got["change"] == pytest.approx(3e-3 - 1e-3, abs=2e-6)
    # a step that lands at once leaves no tail
    assert got["tail"] == pytest.approx(0.0, abs=2e-6)


def test_trial_tail_of_a_step_still_settling():
    # the trial step arrives as a ramp of 4 mV over its whole 2 us hold on top of a +0.5 mV/us
    # creep: 2 mV of it in the hold's second half, 4 mV scaled to a hold, beyond the creep
    segments = [(0.1e-6, 5, 0.0), (2e-6, 5, 1.8), (2e-6, 6, 1.8), (0.5e-6, 7, 1.8)]
    t, v, c, r = vout_record(segments, 0.5e-3, [])
    ramp = np.clip((t - 2.1e-6) / 2e-6, 0.0, 1.0) * 4e-3
    got = search.wait_and_trial(t, v + ramp, c, r)
    assert got["creep"] == pytest.approx(1e-3, abs=5e-6)
    # read as means over the 100 cycles before each instant: the ramp's mean lags by half of them
    lag = 4e-3 * 100 / 915e6 / 2 / 2e-6
    assert got["change"] == pytest.approx(4e-3 - lag + 1e-3, abs=20e-6)
    assert got["tail"] == pytest.approx(4e-3, abs=0.15e-3)
    # a falling step gives a tail of the other sign
    got = search.wait_and_trial(t, v - ramp, c, r)
    assert got["tail"] == pytest.approx(-4e-3, abs=0.15e-3)


def test_wait_creep_sign_follows_vout():
    segments = [(0.1e-6, 5, 0.0), (2e-6, 5, 1.8), (2e-6, 6, 1.8), (0.5e-6, 5, 1.8)]
    t, v, c, r = vout_record(segments, +0.25e-3, [-2e-3, 0.0])
    got = search.wait_and_trial(t, v, c, r)
    assert got["creep"] == pytest.approx(0.5e-3, abs=2e-6)
    assert got["change"] == pytest.approx(-2e-3 + 0.5e-3, abs=2e-6)


def test_wait_preset_transient_is_left_out():
    # a 1 mV dip in the wait's first half does not count as creep
    segments = [(0.1e-6, 5, 0.0), (2e-6, 5, 1.8), (2e-6, 6, 1.8), (0.5e-6, 7, 1.8)]
    t, v, c, r = vout_record(segments, 0.0, [1e-3, 0.0])
    v = v - 1e-3 * ((t > 0.2e-6) & (t < 0.6e-6))
    got = search.wait_and_trial(t, v, c, r)
    assert got["creep"] == pytest.approx(0.0, abs=1e-7)


def test_wait_and_trial_needs_a_step_after_the_trial():
    t, v, c, r = vout_record([(0.1e-6, 5, 0.0), (2e-6, 5, 1.8), (2e-6, 6, 1.8)], 0.0, [1e-3])
    with pytest.raises(spice.SimulationError):
        search.wait_and_trial(t, v, c, r)


def test_wait_and_trial_short_wait_fails():
    t, v, c, r = vout_record([(0.1e-6, 5, 0.0), (0.5e-6, 5, 1.8), (2e-6, 6, 1.8),
                              (0.5e-6, 7, 1.8)], 0.0, [1e-3, 0.0])
    with pytest.raises(spice.SimulationError):
        search.wait_and_trial(t, v, c, r)


def test_wait_and_trial_garbled_vout_fails():
    segments = [(0.1e-6, 5, 0.0), (2e-6, 5, 1.8), (2e-6, 6, 1.8), (0.5e-6, 7, 1.8)]
    t, v, c, r = vout_record(segments, 0.0, [1e-3, 0.0])
    v[100] = float("nan")
    with pytest.raises(measure.MeasurementError):
        search.wait_and_trial(t, v, c, r)
    with pytest.raises((measure.MeasurementError, spice.SimulationError)):
        search.wait_and_trial(t, v[:-5], c, r)


def test_start_lines_hold_the_reset_state_of_the_start_code():
    text = search.start_lines(9)
    switches = {line.split()[2]: line.split()[1] for line in text.splitlines()
                if line.startswith("Sh")}
    # code 9: bits 0 and 3 high; the sampler's reset and auto-zero high, the strobe low
    assert switches == {"D0": "lhigh", "D1": "0", "D2": "0", "D3": "lhigh",
                        "RST_S": "lhigh", "AZ": "lhigh", "STB": "0"}
    assert "Ehold lhigh 0 xtop.vddi 0 1" in text


def test_start_lines_open_after_the_power_up_pulse():
    line = next(l for l in search.start_lines(0).splitlines() if l.startswith("Vhold"))
    points = [float(x) for x in line[line.index("(") + 1:line.index(")")].split()]
    times, levels = points[0::2], points[1::2]
    # closed from 0 to HOLD_OPEN, open after: the logic's power-up pulse ends at 2 ns
    assert levels[0] == 1 and levels[-1] == 0
    assert times[1] == search.HOLD_OPEN and 2e-9 < search.HOLD_OPEN < times[-1] <= 4e-9
