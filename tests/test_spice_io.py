"""Reading what ngspice writes and prints; a missing or garbled input fails."""
from pathlib import Path

import numpy as np
import pytest

from jiarect import spice
from jiarect.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"



# read_wrdata

def test_read_wrdata_pairs_columns_with_names():
    waves = spice.read_wrdata(CASES / "wave_two.dat", ["first", "second"])
    assert sorted(waves) == ["first", "second", "time"]
    np.testing.assert_allclose(waves["time"], [0.0, 1e-9, 2e-9])
    np.testing.assert_allclose(waves["first"], [1.0, 1.5, 2.0])
    np.testing.assert_allclose(waves["second"], [-2.0, -2.5, -3.0])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        spice.read_wrdata(tmp_path / "absent.dat", ["first"])


@pytest.mark.parametrize("case, names", [
    ("wave_three_columns.dat", ["first", "second"]),
    ("wave_three_columns.dat", ["first"]),
    ("wave_two.dat", ["first"]),
    ("wave_two.dat", ["first", "second", "third"]),
])
def test_read_wrdata_wrong_column_count(case, names):
    with pytest.raises(SimulationError, match="columns"):
        spice.read_wrdata(CASES / case, names)


@pytest.mark.parametrize("case", ["wave_text.dat", "wave_ragged.dat"])
def test_read_wrdata_garbled_text(case):
    with pytest.raises(SimulationError, match="garbled"):
        spice.read_wrdata(CASES / case, ["first", "second"])


def test_read_wrdata_one_row():
    with pytest.raises(SimulationError):
        spice.read_wrdata(CASES / "wave_one_row.dat", ["first", "second"])


def test_read_wrdata_empty_file(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.warns(UserWarning), pytest.raises(SimulationError):
        spice.read_wrdata(path, ["first"])


@pytest.mark.parametrize("case", ["wave_nan.dat", "wave_inf.dat"])
def test_read_wrdata_non_finite(case):
    with pytest.raises(SimulationError):
        spice.read_wrdata(CASES / case, ["first", "second"])


# printed

LOG = """
No. of Data Rows : 8751
vport_max           =  4.924137e-01 at=  3.859640e-08
ga = 1.204500000000e+00
  gb   =  -3.5e-02
gbx = 7.0
vport_max = 4.924137000000e-01
Note: Simulation executed from .control section
"""


def test_printed_reads_print_lines():
    got = spice.printed(LOG, ["ga", "gb", "vport_max"])
    assert got == {"ga": pytest.approx(1.2045), "gb": pytest.approx(-0.035),
                   "vport_max": pytest.approx(0.4924137)}


def test_printed_missing_name_fails():
    with pytest.raises(SimulationError, match="gc"):
        spice.printed(LOG, ["ga", "gc"])


def test_printed_ignores_other_lines():
    with pytest.raises(SimulationError):
        spice.printed("Warning from checkvalid: vector gc is not available\n"
                      "gc = failed\ngc_max = 1.0\n", ["gc"])


def test_printed_garbled_number_fails():
    with pytest.raises(SimulationError):
        spice.printed("ga = 1.2.3\n", ["ga"])


# values

def test_values_reads_the_tagged_line():
    log = "header\nRES vout=4.25 eff=31.5e-2 code=8\nRES vout=9\n"
    assert spice.values(log) == {"vout": 4.25, "eff": 0.315, "code": 8.0}
    assert spice.values("SWEEP w=2e-6\n", tag="SWEEP") == {"w": 2e-6}


def test_values_missing_tag_fails():
    with pytest.raises(SimulationError, match="RES"):
        spice.values("RESULT vout=4.25\nres vout=1\n")


@pytest.mark.parametrize("line", ["RES vout=4.25 eff=nope", "RES vout=4.25 eff", "RES vout="])
def test_values_unreadable_fails(line):
    with pytest.raises(SimulationError):
        spice.values(line + "\n")


# run

DIVIDER = """divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
set num_threads=1
op
print v(b)
.endc
.end
"""


def test_run_returns_the_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    log = spice.run(DIVIDER.replace("print v(b)", "let vb = v(b)\nprint vb"), "divider", timeout=60)
    assert spice.printed(log, ["vb"])["vb"] == pytest.approx(0.75, rel=1e-6)
    assert (tmp_path / "divider.sp").is_file() and (tmp_path / "divider.log").is_file()


def test_run_unknown_subcircuit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SimulationError):
        spice.run(DIVIDER.replace("R2 b 0 3k", "X2 b 0 nosuchcell"), "subckt", timeout=60)


def test_run_ignored_device_line_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SimulationError):
        spice.run(DIVIDER.replace("R2 b 0 3k", "R2 b 0"), "ignored", timeout=60)
