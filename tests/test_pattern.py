# ------------------------------------------------------------------
# test_pattern.py   row weights and pattern errors of pattern.tcl
# ------------------------------------------------------------------

import os
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT, figures_of, tclsh

SCRIPT = ROOT / "benches" / "pattern.tcl"
ROWS = 16

# ------------------------- synthetic files ------------------------
# The files are written by cases/pattern_cases.tcl, with the reads in
# the order of the deck. drop_ref is -1.2 mV and drop_row_I is
# -1.2 mV + 15 mV x weight I. In the clean file every weight is 1
# except row 3 at 1.04 and row 12 at 0.96, so the rows read 13.8 mV,
# row 3 14.4 mV and row 12 13.2 mV:
#
#   mean single-row drop  (14 x 15 + 15.6 + 14.4) / 16 = 15 mV
#   weight_3              15.6 / 15 = 1.04
#   weight_12             14.4 / 15 = 0.96
#   weight_spread         1.04 - 0.96 = 0.08
#   zero_share_counts     (1.9 mV - -1.1 mV) / 15 mV = 0.2
#
# The set reads hold the weights of one bit plane of the row number or
# of its complement (masks 43690, 21845, 52428, 13107, 61680, 3855,
# 65280 and 255), so each expects 8.04 or 7.96 counts. drop_pattern_idle
# is 0.5 mV and a read of C counts drops 0.5 mV + 15 mV x C. The clean
# file puts every set read 0.10 count above its expected count except
# set_6 at 0.30, and every clear read 0.05 above zero except clear_3 at
# 0.04 below. set_6 holds rows 8 to 15 and drops 124.4 mV:
#
#   count of set_6        (124.4 - 0.5) / 15 = 8.26
#   expected              7 + 0.96 = 7.96
#   pattern_worst_counts  8.26 - 7.96 = 0.30
#
# A count against the number of rows in the mask would give 0.26.
#
# The order files have one row at 1.03 and one at 0.97 (spread 0.06):
#
#   case            1.03    0.97
#   largest_first   row 0   row 7
#   largest_last    row 15  row 7
#   smallest_first  row 7   row 0
#   smallest_last   row 7   row 15
#
# The bound files move one read of the clean weights and leave the
# others on their expected counts. set_5 holds row 3 and expects 8.04,
# so 0.501 below it is 7.539, which is 0.461 from the 8 rows of its
# mask.
#
#   case          read     moved by
#   set_past      set_5    -0.501
#   set_inside    set_5    -0.499
#   clear_past    clear_2  +0.501
#   clear_inside  clear_2  +0.499
#
# share_above and share_below put zero_all 1.001 and 0.999 counts above
# zero_idle.

UNIT_MV = (14 * 15.0 + 15.6 + 14.4) / 16
CLEAN_WORST = (124.4 - 0.5) / 15.0 - (7 + 0.96)
NAMES = {"unit_mv", "read_gain", "weight_spread", "zero_share_counts", "pattern_errors", "pattern_worst_counts"} | {
    f"weight_{i}" for i in range(ROWS)
}


def measure(case):
    path = CASES / f"pattern_{case}.txt"
    result = tclsh(SCRIPT, path)
    if result.returncode != 0:
        pytest.fail(f"pattern.tcl failed on {path}: {result.stderr.strip()}")
    return figures_of(result.stdout)


# ---------------------------- figures -----------------------------


def test_clean_file():
    figures = measure("clean")
    assert set(figures) == NAMES
    assert figures["unit_mv"] == pytest.approx(15.0, abs=1e-4)
    assert figures["unit_mv"] == pytest.approx(UNIT_MV, abs=1e-4)
    assert figures["read_gain"] == pytest.approx(1.0, abs=1e-4)
    for i in range(ROWS):
        weight = {3: 15.6 / 15.0, 12: 14.4 / 15.0}.get(i, 1.0)
        assert figures[f"weight_{i}"] == pytest.approx(weight, abs=1e-4), i
    assert figures["weight_spread"] == pytest.approx(0.08, abs=1e-4)
    assert figures["zero_share_counts"] == pytest.approx((1.9 + 1.1) / 15.0, abs=1e-4)
    assert figures["pattern_errors"] == 0
    assert figures["pattern_worst_counts"] == pytest.approx(CLEAN_WORST, abs=1e-4)
    assert figures["pattern_worst_counts"] == pytest.approx(0.30, abs=1e-4)


@pytest.mark.parametrize(
    "case, largest, smallest",
    [
        ("largest_first", 0, 7),
        ("largest_last", 15, 7),
        ("smallest_first", 7, 0),
        ("smallest_last", 7, 15),
    ],
)
def test_weight_spread_in_any_order(case, largest, smallest):
    figures = measure(case)
    assert figures["weight_spread"] == pytest.approx(0.06, abs=1e-4)
    assert figures[f"weight_{largest}"] == pytest.approx(1.03, abs=1e-4)
    assert figures[f"weight_{smallest}"] == pytest.approx(0.97, abs=1e-4)
    assert figures["unit_mv"] == pytest.approx(15.0, abs=1e-4)
    assert figures["pattern_errors"] == 0


@pytest.mark.parametrize(
    "case, errors, worst",
    [
        ("set_past", 1, 0.501),
        ("set_inside", 0, 0.499),
        ("clear_past", 1, 0.501),
        ("clear_inside", 0, 0.499),
    ],
)
def test_read_at_error_bound(case, errors, worst):
    figures = measure(case)
    assert figures["pattern_errors"] == errors
    assert figures["pattern_worst_counts"] == pytest.approx(worst, abs=1e-4)


# read_gain puts the full read and every set and clear read 8% above the
# rows alone: with counts in units of the single-row drop, set_0 would
# read 8 x 1.08 = 8.64 against 8 and fail. In units of the full read
# over 16 it reads 8.
@pytest.mark.parametrize(
    "case, errors, worst",
    [
        ("read_gain", 0, 0.0),
        ("read_gain_past", 1, 0.501),
        ("read_gain_inside", 0, 0.499),
    ],
)
def test_counts_in_units_of_the_full_read(case, errors, worst):
    figures = measure(case)
    assert figures["read_gain"] == pytest.approx(1.08, abs=1e-4)
    assert figures["unit_mv"] == pytest.approx(15.0, abs=1e-4)
    assert figures["pattern_errors"] == errors
    assert figures["pattern_worst_counts"] == pytest.approx(worst, abs=1e-4)


def test_zero_share_either_side_of_one_count():
    above = measure("share_above")["zero_share_counts"]
    below = measure("share_below")["zero_share_counts"]
    assert above == pytest.approx(1.001, abs=1e-4) and above > 1
    assert below == pytest.approx(0.999, abs=1e-4) and below < 1


def test_file_from_signoff_dir(tmp_path):
    shutil.copy(CASES / "pattern_set_past.txt", tmp_path / "pattern.txt")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(["tclsh", SCRIPT], capture_output=True, text=True, cwd=ROOT, env=env)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == measure("set_past")


# --------------------------- bad input ----------------------------


@pytest.mark.parametrize(
    "case, message",
    [
        ("no_such_file", "no such file"),
        ("empty", "is empty"),
        ("no_title", "line 1: not the title '* held RBL drops, V': drop_ref = -0.0012"),
        ("blank_line", "line 5 is blank"),
        ("comment_line", "line 3: not a line 'name = value': * rows alone"),
        ("unparsed", "line 5: not a line 'name = value': drop_row_2 0.0138"),
        ("name_twice", "line 7: drop_row_3 given twice, first on line 6"),
        ("unknown_name", "line 71: unknown name drop_row_16"),
        ("unknown_expect", "line 23: unknown name expect_pattern_idle"),
        ("not_a_number", "line 7: not a number: 0.0l38"),
        ("nan", "line 8: not a number: nan"),
        ("inf", "line 8: not a number: inf"),
        ("overflow", "line 8: value out of range: 1e999"),
        ("expect_fractional", "line 30: expect_set_1 8.0 is not a whole number of zero or more"),
        ("expect_negative", "line 33: expect_clear_1 -1 is not a whole number of zero or more"),
        ("mask_fractional", "line 37: mask_set_2 52428.5 is not a whole number of zero or more"),
        ("mask_negative", "line 43: mask_set_3 -13107 is not a whole number of zero or more"),
        ("mask_hex", "line 49: mask_set_4 0xF0F0 is not a whole number of zero or more"),
        ("mask_bit_16", "line 49: mask_set_4 127216 sets bit 16, beyond row 15"),
        ("expect_not_ones", "line 36: expect_set_2 7, but mask_set_2 52428 has 8 bits set"),
        ("mask_not_expect", "line 63: expect_clear_6 0, but mask_clear_6 32768 has 1 bit set"),
        ("missing_ref", "holds no drop_ref"),
        ("missing_row_15", "holds no drop_row_15"),
        ("missing_full", "holds no drop_full"),
        ("missing_zero_idle", "holds no drop_zero_idle"),
        ("missing_zero_all", "holds no drop_zero_all"),
        ("missing_pattern_idle", "holds no drop_pattern_idle"),
        ("missing_set_0", "holds no drop_set_0"),
        ("missing_clear_7", "holds no drop_clear_7"),
        ("set_without_expect", "holds drop_set_3 but no expect_set_3"),
        ("set_without_mask", "holds drop_set_3 but no mask_set_3"),
        ("clear_without_expect", "holds drop_clear_3 but no expect_clear_3"),
        ("clear_without_mask", "holds drop_clear_3 but no mask_clear_3"),
        ("unit_zero", "mean single-row drop of 0.0000 mV is not above zero"),
        ("unit_negative", "mean single-row drop of -15.0000 mV is not above zero"),
        ("full_at_ref", "full read less ref of 0.0000 mV is not above zero"),
    ],
)
def test_bad_file_fails(case, message):
    path = CASES / f"pattern_{case}.txt"
    assert path.exists() == (case != "no_such_file")
    result = tclsh(SCRIPT, path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("pattern: ") and str(path) in result.stderr
    assert message in result.stderr


def test_committed_cases_are_current(tmp_path):
    result = tclsh(CASES / "pattern_cases.tcl", tmp_path)
    assert result.returncode == 0, result.stderr
    written = sorted(path.name for path in tmp_path.glob("pattern_*.txt"))
    assert written == sorted(path.name for path in CASES.glob("pattern_*.txt"))
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name
