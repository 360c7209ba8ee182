"""Bench sources: the load step's resistors, the RF fade's envelope, logic lines at VDDI."""
import re

import pytest

from jiarect import bench


def test_load_step_resistors_give_both_loads():
    text = bench.load_step(0.2e-6, 100e3, 1e6)
    parallel = float(re.search(r"Rstep VOUT vstep (\S+)", text).group(1))
    # before the step: the switched resistor in parallel with Rload (1 MOhm) gives 100 kOhm
    assert 1 / (1 / parallel + 1 / 1e6) == pytest.approx(100e3, rel=1e-5)
    # the switch opens at the step, not before: its control is high up to 0.2 us, low after
    assert "pwl(0 1 2.0000e-07 1 2.1000e-07 0)" in text


def test_rf_fade_envelope_off_between_its_times():
    text = bench.rf_source(bench.Setup(rf_fade=(0.2e-6, 1.2e-6)))
    numbers = re.search(r"pwl\(time, ([^)]*)\)", text).group(1).split(",")
    points = [(float(numbers[i]), float(numbers[i + 1])) for i in range(0, len(numbers), 2)]
    assert points == [(0.0, 1.0), (0.2e-6, 1.0), (0.25e-6, 0.0), (1.2e-6, 0.0), (1.25e-6, 1.0)]
    # the amplitude of 0 dBm from 50 Ohm: 0.632 V peak
    assert f"{bench.SOURCE_PEAK:.6f}" in text and bench.SOURCE_PEAK == pytest.approx(0.6325, abs=1e-4)


def test_rf_fade_with_a_delay_is_refused():
    with pytest.raises(ValueError):
        bench.rf_source(bench.Setup(rf_fade=(0.2e-6, 1.2e-6), rf_delay=1e-9))


def test_logic_lines_follow_vddi():
    text = bench.code_sources(0b0101)
    # high bits and the held reset lines follow the top's VDDI node; low bits and STB at 0 V
    assert "Ed0 ld0 0 xtop.vddi 0 1" in text and "Ed2 ld2 0 xtop.vddi 0 1" in text
    assert "Vd1 ld1 0 0" in text and "Vd3 ld3 0 0" in text
    assert "Ers lrs 0 xtop.vddi 0 1" in text and "Eaz laz 0 xtop.vddi 0 1" in text
    assert "Vst lst 0 0" in text
