# ------------------------------------------------------------------
# test_standby_wake.py   first read after wake of standby_wake.tcl
# ------------------------------------------------------------------

import os
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT, figures_of, tclsh

SCRIPT = ROOT / "benches" / "standby_wake.tcl"

# ------------------------- synthetic files ------------------------
# The files are written by cases/standby_wake_cases.tcl. Both set reads
# hold the odd rows (mask 43690, 8 rows) and drop_before_idle is 0.4 mV.
# In the clean file drop_before_set is 122.0 mV and drop_after_set
# 123.52 mV:
#
#   wake_unit_mv            (122.0 - 0.4) / 8 = 15.2 mV
#   wake_read_error_counts  (123.52 - 122.0) / 15.2 = 0.1
#
# The bound files put drop_after_set 0.501 and 0.499 count above
# (past_high, inside_high) and below (past_low, inside_low) the read
# before standby.

UNIT_MV = (122.0 - 0.4) / 8


def measure(case):
    path = CASES / f"standby_wake_{case}.txt"
    result = tclsh(SCRIPT, path)
    if result.returncode != 0:
        pytest.fail(f"standby_wake.tcl failed on {path}: {result.stderr.strip()}")
    return figures_of(result.stdout)


# ---------------------------- figures -----------------------------


def test_clean_file():
    figures = measure("clean")
    assert set(figures) == {"wake_unit_mv", "wake_read_error_counts"}
    assert figures["wake_unit_mv"] == pytest.approx(UNIT_MV, abs=1e-4)
    assert figures["wake_unit_mv"] == pytest.approx(15.2, abs=1e-4)
    assert figures["wake_read_error_counts"] == pytest.approx((123.52 - 122.0) / UNIT_MV, abs=1e-4)


@pytest.mark.parametrize(
    "case, moved",
    [
        ("past_high", 0.501),
        ("inside_high", 0.499),
        ("past_low", -0.501),
        ("inside_low", -0.499),
    ],
)
def test_read_at_error_bound(case, moved):
    figures = measure(case)
    assert figures["wake_unit_mv"] == pytest.approx(15.2, abs=1e-4)
    assert figures["wake_read_error_counts"] == pytest.approx(moved, abs=1e-4)
    assert (abs(figures["wake_read_error_counts"]) > 0.5) == case.startswith("past")


def test_file_from_signoff_dir(tmp_path):
    shutil.copy(CASES / "standby_wake_past_low.txt", tmp_path / "standby_wake.txt")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(["tclsh", SCRIPT], capture_output=True, text=True, cwd=ROOT, env=env)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == measure("past_low")


# --------------------------- bad input ----------------------------


@pytest.mark.parametrize(
    "case, message",
    [
        ("no_such_file", "no such file"),
        ("empty", "is empty"),
        ("no_title", "line 1: not the title '* held RBL drops, V': drop_before_idle = 0.0004"),
        ("blank_line", "line 6 is blank"),
        ("unparsed", "line 3: not a line 'name = value': drop_before_set 0.122"),
        ("not_a_number", "line 6: not a number: 0.l2352"),
        ("nan", "line 6: not a number: nan"),
        ("overflow", "line 2: value out of range: -1e999"),
        ("name_twice", "line 6: drop_before_set given twice, first on line 3"),
        ("unknown_name", "line 6: unknown name drop_standby"),
        ("masks_differ", "line 8: mask_after_set 21845 differs from mask_before_set 43690 on line 5"),
        ("expect_not_ones", "line 4: expect_before_set 7, but mask_before_set 43690 has 8 bits set"),
        ("mask_bit_16", "line 8: mask_after_set 109226 sets bit 16, beyond row 15"),
        ("expect_fractional", "line 7: expect_after_set 8.5 is not a whole number of zero or more"),
        ("expect_zero", "line 4: expect_before_set is 0, so the read gives no unit"),
        ("unit_negative", "wake unit of -3.8000 mV is not above zero"),
        ("missing_drop_before_idle", "holds no drop_before_idle"),
        ("missing_drop_before_set", "holds no drop_before_set"),
        ("missing_drop_after_set", "holds no drop_after_set"),
        ("missing_expect_after_set", "holds drop_after_set but no expect_after_set"),
        ("missing_mask_before_set", "holds drop_before_set but no mask_before_set"),
    ],
)
def test_bad_file_fails(case, message):
    path = CASES / f"standby_wake_{case}.txt"
    assert path.exists() == (case != "no_such_file")
    result = tclsh(SCRIPT, path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("standby_wake: ") and str(path) in result.stderr
    assert message in result.stderr


def test_committed_cases_are_current(tmp_path):
    result = tclsh(CASES / "standby_wake_cases.tcl", tmp_path)
    assert result.returncode == 0, result.stderr
    written = sorted(path.name for path in tmp_path.glob("standby_wake_*.txt"))
    assert written == sorted(path.name for path in CASES.glob("standby_wake_*.txt"))
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name
