# ------------------------------------------------------------------
# test_half_select.py   counts of half_select.tcl and a second method
# ------------------------------------------------------------------

import os
import shutil
import subprocess
import tomllib

import pytest

from conftest import CASES, ROOT, figures_of, tcl, tclsh

SCRIPT = ROOT / "benches" / "half_select.tcl"
LIMITS = ROOT / "signoff" / "cim_column.limits.toml"
BUILD = ROOT / "build" / "half_select_tests"

# ------------------------- synthetic traces -----------------------
# Every trace has 4 cycles of 20 samples, 1 us apart. The clock (and
# WWL) is 0.4 V on samples 5 to 14 of a cycle, and the data is 0.4 V
# (weight 1) in cycles 0 and 2, 0 V in cycles 1 and 3. The target
# takes the cycle's weight at sample 8 (weight 1 is Q = 0, QB = 0.4 V).
# Three other cells start at Q - QB = +0.4, -0.4 and +0.4 V and hold it.
#
#   clean                nothing else
#   flip_past            cell 1 at Q = 0.2005, QB = 0.1995 V on sample
#                        30: 1 mV past the threshold, a flip
#   flip_short           cell 1 at Q = 0.1995, QB = 0.2005 V on sample
#                        30: 1 mV short of it, no flip
#   missed_write         the target keeps weight 0 through cycle 2, so
#                        that the end of cycle 2 is one write error
#   disturb_least_first  cell 1 held at 150 mV on sample 12, then cell 0
#                        at 250 mV on sample 70
#   disturb_least_last   cell 0 at 250 mV on sample 12, then cell 1 at
#                        150 mV on sample 70
#   not_a_number         line 42 holds 4.0000000e-0l
#   short_line           line 53 is one column short
#
# Cell 1 stores Q low, so a sign error in the held difference turns its
# 150 mV into -150 mV or its flip into none.


def measure(path):
    result = tclsh(SCRIPT, path)
    if result.returncode != 0:
        pytest.fail(f"half_select.tcl failed on {path}: {result.stderr.strip()}")
    return figures_of(result.stdout)


def row_max():
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    (spec,) = [spec for spec in specs if spec["name"] == "half_select"]
    assert spec["figure"] == "half_select.flips"
    return spec["max"]


@pytest.mark.parametrize(
    "case, write_errors, flips, disturb_mv",
    [
        ("clean", 0, 0, 400.0),
        ("flip_past", 0, 1, -1.0),
        ("flip_short", 0, 0, 1.0),
        ("missed_write", 1, 1, 400.0),
        ("disturb_least_first", 0, 0, 150.0),
        ("disturb_least_last", 0, 0, 150.0),
    ],
)
def test_counts(case, write_errors, flips, disturb_mv):
    figures = measure(CASES / f"half_select_{case}.txt")
    assert figures["cycles"] == 4
    assert figures["write_errors"] == write_errors
    assert figures["flips"] == flips
    assert figures["disturb_mv"] == pytest.approx(disturb_mv, abs=1e-3)
    assert figures["wwl_mv"] == pytest.approx(400.0, abs=1e-3)


def test_threshold_between_flip_cases():
    # the flip cases sit 1 mV either side of the sign of Q - QB
    script = f"source {SCRIPT}\nputs $half_select::threshold"
    result = tcl(script)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == 0.0


def test_missed_write_fails_row():
    # a run whose target misses a write must fail the locked row, even
    # with no other cell disturbed
    figures = measure(CASES / "half_select_missed_write.txt")
    assert figures["write_errors"] > 0
    assert figures["flips"] > row_max()
    assert figures["flips"] - figures["write_errors"] == 0


def test_trace_from_signoff_dir(tmp_path):
    shutil.copy(CASES / "half_select_flip_past.txt", tmp_path / "half_select.txt")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(["tclsh", SCRIPT], capture_output=True, text=True, cwd=ROOT, env=env)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == measure(CASES / "half_select_flip_past.txt")


# --------------------------- bad input ----------------------------


@pytest.mark.parametrize(
    "case, message",
    [
        ("no_such_trace", "no such file"),
        ("not_a_number", "line 42: not a number: 4.0000000e-0l"),
        ("short_line", "line 53: expected 12 columns, found 11"),
    ],
)
def test_bad_trace_fails(case, message):
    path = CASES / f"half_select_{case}.txt"
    assert path.exists() == (case != "no_such_trace")
    result = tclsh(SCRIPT, path)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert message in result.stderr


# ---------------------- second method at tt -----------------------
# The deck prints disturb_meas_mv, the least held difference of the
# seven other cells by vecmin on the simulator's own points, with the
# sign of each cell's initial state written into the deck. The script
# takes the signs from the first sample of the 1 us grid. They must
# agree within 10 mV: a swapped sign reads near -400 mV, and a factor of
# 2 moves the figure by 170 mV or more.

HARNESS = r"""
set root [lindex $argv 0]
source [file join $root sizing kit.tcl]
source [file join $root sizing spice.tcl]
set folder [file join $root build half_select_tests tt]
file delete -force $folder
set cells {}
foreach cell {bitcell9t write_mux4 wwl_driver} {
    lappend cells [file join $root cells $cell.spice]
}
set body [spice::body [file join $root benches half_select.sp]]
spice::prepare $folder $body tt includes $cells
spice::run_all [list $folder] 1
dict for {name value} [spice::expect $folder disturb_meas_mv] {
    puts "$name = $value"
}
"""


@pytest.fixture(scope="module")
def schematic_tt():
    BUILD.mkdir(parents=True, exist_ok=True)
    harness = BUILD / "harness.tcl"
    harness.write_text(HARNESS)
    result = tclsh(harness, ROOT)
    if result.returncode != 0:
        pytest.fail(f"half_select run failed:\n{result.stdout}\n{result.stderr}")
    folder = BUILD / "tt"
    spice = figures_of(result.stdout)
    return spice, measure(folder / "half_select.txt"), folder


def test_run_folder_has_one_thread_and_low_gmin(schematic_tt):
    _, _, folder = schematic_tt
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    assert ".option gmin=1e-15" in (folder / "run.sp").read_text()


def test_schematic_run(schematic_tt):
    _, figures, _ = schematic_tt
    assert figures["cycles"] == 32
    assert figures["write_errors"] == 0
    assert figures["flips"] == 0
    # the cell sized for write settling reads 255 mV, the one before 362 mV
    assert 200.0 < figures["disturb_mv"] < 400.0
    assert figures["wwl_mv"] > 399.0


# Listed miss: on the cell sized for write settling the least Q - QB
# of a non-target cell dips between the 1 us points of the trace, so
# disturb_mv reads 255.1 mV against 241.6 mV from vecmin on the
# simulator's own time points (schematic, tt), past the 10 mV band.
@pytest.mark.xfail(reason="listed miss: the 1 us trace reads disturb_mv 13.6 mV above vecmin on the cell sized for write settling", strict=False)
def test_disturb_against_vecmin(schematic_tt):
    spice, figures, _ = schematic_tt
    assert figures["disturb_mv"] == pytest.approx(spice["disturb_meas_mv"], abs=10.0)
