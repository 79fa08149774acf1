# ------------------------------------------------------------------
# test_write_settle.py   settling times of write_settle.tcl
# ------------------------------------------------------------------

import os
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT, figures_of, tclsh

SCRIPT = ROOT / "benches" / "write_settle.tcl"
CONFIG = ROOT / "signoff" / "cim_column.toml"

# ------------------------- synthetic traces -----------------------
# The traces are written once a session by cases/write_settle_traces.tcl
# into the folder of the settle_traces fixture. Every trace has the
# header of cell_static's wrdata and a sample every 10 us to 400 us,
# then one at 401 us, with more at the corners of the waveforms. WWL
# rises from 0 at 1 us to VDD (0.4 V) at 1.01 us, so it crosses half
# the supply at 1.005 us, and falls at 21.01 us. The node that falls
# drops to 0 in 10 us. The node that rises passes VDD - 15 mV 5 us
# before the named time and VDD - 5 mV 5 us after it, so that it
# crosses VDD - 10 mV exactly at the named time after the rise.
#
#   case           write one       write zero
#   past_bound     50.1 us         30 us
#   inside_bound   49.9 us         30 us
#   w1_larger      120 us          80 us
#   w0_larger      80 us           120 us
#   dip            150 us          60 us
#   never_settles  60 us           none, 380 mV at 401 us
#   supply_column  70 us           90 us, on a supply of 0.45 V
#
# In dip the node of writing one enters the band at 40 us, leaves it at
# 95 us (385 mV at 100 to 145 us) and returns at 150 us. In
# supply_column a fixed 0.4 V supply would read both crossings early.

CEILING_US = 401.0 - 1.005


def measure(path):
    result = tclsh(SCRIPT, path)
    if result.returncode != 0:
        pytest.fail(f"write_settle.tcl failed on {path}: {result.stderr.strip()}")
    return figures_of(result.stdout)


def settle_bound():
    specs = tomllib.loads(CONFIG.read_text())["spec"]
    (spec,) = [spec for spec in specs if spec["name"] == "write_settle"]
    assert spec["figure"] == "cell_static.write_settle_us"
    assert spec["unit"] == "us"
    return spec["max"]


@pytest.mark.parametrize(
    "case, w1, w0, settled",
    [
        ("past_bound", 50.1, 30.0, 1),
        ("inside_bound", 49.9, 30.0, 1),
        ("w1_larger", 120.0, 80.0, 1),
        ("w0_larger", 80.0, 120.0, 1),
        ("dip", 150.0, 60.0, 1),
        ("never_settles", 60.0, CEILING_US, 0),
        ("supply_column", 70.0, 90.0, 1),
    ],
)
def test_settling_times(settle_traces, case, w1, w0, settled):
    figures = measure(settle_traces / f"write_settle_{case}.txt")
    assert figures["write_settle_w1_us"] == pytest.approx(w1, abs=1e-3)
    assert figures["write_settle_w0_us"] == pytest.approx(w0, abs=1e-3)
    assert figures["write_settle_us"] == pytest.approx(max(w1, w0), abs=1e-3)
    assert figures["write_settled"] == settled


def test_bound_between_cases(settle_traces):
    bound = settle_bound()
    assert measure(settle_traces / "write_settle_past_bound.txt")["write_settle_us"] > bound
    assert measure(settle_traces / "write_settle_inside_bound.txt")["write_settle_us"] < bound


def test_monte_carlo_row_matches():
    specs = tomllib.loads(CONFIG.read_text())["spec"]
    (spec,) = [spec for spec in specs if spec["name"] == "write_settle_mc"]
    assert spec["figure"] == "cell_static.write_settle_us"
    assert spec["max"] == settle_bound()
    assert spec["samples"] == 40
    assert "statistic" not in spec


def test_trace_from_signoff_dir(settle_traces, tmp_path):
    shutil.copy(settle_traces / "write_settle_dip.txt", tmp_path / "write_settle.txt")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(["tclsh", SCRIPT], capture_output=True, text=True, cwd=ROOT, env=env)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == measure(settle_traces / "write_settle_dip.txt")


# --------------------------- bad input ----------------------------


@pytest.mark.parametrize(
    "case, message",
    [
        ("no_such_trace", "no such file"),
        ("empty", "is empty"),
        ("header_only", "holds 0 samples"),
        ("swapped_header", "header is 'time v(wwl_ws) v(qbws1) v(qws1)"),
        ("not_a_number", "line 12: not a number: 1.30548478e-0l"),
        ("short_line", "line 16: expected 7 columns, found 6"),
        ("time_repeats", "line 21: time does not increase"),
        ("wwl_never_rises", "WWL never rises"),
        ("wwl_starts_high", "starts with WWL already high"),
    ],
)
def test_bad_trace_fails(settle_traces, case, message):
    path = settle_traces / f"write_settle_{case}.txt"
    assert path.exists() == (case != "no_such_trace")
    result = tclsh(SCRIPT, path)
    assert result.returncode == 1
    assert "=" not in result.stdout
    assert message in result.stderr


# ---------------------------- ngspice -----------------------------
# The deck's WWL rises from 1 us to 2 us, so its ceiling is the 401 us
# trace less the 1.5 us of its crossing of half the supply. The bound
# of the row is judged on the extracted cell by signoff, not here.

DECK_CEILING_US = 401.0 - 1.5


def test_settles_on_committed_cell(runs):
    static = runs["static_tt"]
    assert static["write_settled"] == 1
    assert 0 < static["write_settle_us"] < DECK_CEILING_US
    larger = max(static["write_settle_w1_us"], static["write_settle_w0_us"])
    assert static["write_settle_us"] == pytest.approx(larger, abs=1e-3)


def test_nowrite_never_settles(runs):
    nowrite = runs["static_nowrite"]
    assert nowrite["write_settled"] == 0
    for name in ("write_settle_us", "write_settle_w1_us", "write_settle_w0_us"):
        assert nowrite[name] == pytest.approx(DECK_CEILING_US, abs=1e-3), name
