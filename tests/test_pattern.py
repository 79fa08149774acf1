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
#
# Every file ends with the front end. The ramp is 20 nA and a count
# takes 21 fC against a count_charge of 20 fC, so ramp_fe_K is
# K x 1.05 us, with count 5 moved 0.2 count up and count 11 0.3 count
# down. Every read has a window of 1.5 us and a loop of 0.3 us, except
# fe_4 with a loop of 0.36 us and fe_9 with 0.40 us in 2.0 us, and
# every loop_other is 0.2 us longer than its loop. drop_fe_K is
# 0.4 mV + K x 14.4 mV, and the ramps of the count-0 reads with every
# weight one and zero take 2.0 and 2.21 us:
#
#   charge_fc             20 nA x 16.8 us / 16 = 21 fC
#   charge_ratio          21 / 20 = 1.05
#   front_inl_counts      0.3 (count 11)
#   loop_share            0.36 / 1.5 = 0.24 (fe_4, not fe_9 at 0.2)
#   weight_offset_counts  20 nA x (2.0 - 2.21) us / 21 fC = -0.2
#   read_drift            15 mV / 14.4 mV - 1 = 0.041667
#
# The front-end cases change one entry of the clean file:
#
#   case                 change
#   charge_low_past      21 fC -> 0.849 x 20 fC
#   charge_low_inside    21 fC -> 0.851 x 20 fC
#   charge_high_inside   21 fC -> 1.149 x 20 fC
#   charge_high_past     21 fC -> 1.151 x 20 fC
#   inl_past             count 8 up 0.501, no other count off
#   inl_inside           count 8 down 0.499, no other count off
#   inl_largest_first    count 1 down 0.4, count 15 up 0.3
#   inl_largest_last     count 1 up 0.3, count 15 down 0.4
#   loop_past            fe_7 loop 0.5015 us in 1.5 us, the rest 0.2
#   loop_inside          fe_7 loop 0.4985 us in 1.5 us, the rest 0.2
#   loop_largest_first   fe_0 0.45 us in 1.5 us, fe_16 0.50 us in 2.0 us
#   loop_largest_last    fe_0 0.50 us in 2.0 us, fe_16 0.45 us in 1.5 us
#   offset_positive      ramps of 2.21 and 2.0 us
#   drift_negative       drop_fe_K 0.4 mV + K x 15.6 mV

UNIT_MV = (14 * 15.0 + 15.6 + 14.4) / 16
CLEAN_WORST = (124.4 - 0.5) / 15.0 - (7 + 0.96)
FRONT = {"charge_fc", "charge_ratio", "front_inl_counts", "loop_share", "loop_ns", "loop_other_ns", "window_ns",
         "weight_offset_counts", "read_drift"}
NAMES = {"unit_mv", "read_gain", "weight_spread", "zero_share_counts", "pattern_errors", "pattern_worst_counts"} | {
    f"weight_{i}" for i in range(ROWS)
} | FRONT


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


def test_clean_front_end():
    figures = measure("clean")
    assert figures["charge_fc"] == pytest.approx(20e-9 * 16.8e-6 / 16 * 1e15, abs=1e-4)
    assert figures["charge_ratio"] == pytest.approx(1.05, abs=1e-4)
    assert figures["front_inl_counts"] == pytest.approx(0.3, abs=1e-4)
    assert figures["loop_share"] == pytest.approx(0.24, abs=1e-4)
    assert (figures["loop_ns"], figures["loop_other_ns"], figures["window_ns"]) == pytest.approx((360, 560, 1500), abs=1e-3)
    assert figures["weight_offset_counts"] == pytest.approx(-0.2, abs=1e-4)
    assert figures["read_drift"] == pytest.approx(15 / 14.4 - 1, abs=1e-4)


@pytest.mark.parametrize(
    "case, ratio",
    [
        ("charge_low_past", 0.849),
        ("charge_low_inside", 0.851),
        ("charge_high_inside", 1.149),
        ("charge_high_past", 1.151),
    ],
)
def test_charge_ratio_either_side_of_bounds(case, ratio):
    figures = measure(case)
    assert figures["charge_ratio"] == pytest.approx(ratio, abs=1e-4)
    assert figures["charge_fc"] == pytest.approx(ratio * 20, abs=1e-4)
    assert (0.85 <= figures["charge_ratio"] <= 1.15) == case.endswith("inside")


@pytest.mark.parametrize("case, inl", [("inl_past", 0.501), ("inl_inside", 0.499)])
def test_front_inl_either_side_of_half_count(case, inl):
    figures = measure(case)
    assert figures["front_inl_counts"] == pytest.approx(inl, abs=1e-4)
    assert (figures["front_inl_counts"] > 0.5) == case.endswith("past")
    assert figures["charge_fc"] == pytest.approx(21, abs=1e-4)


@pytest.mark.parametrize("case", ["inl_largest_first", "inl_largest_last"])
def test_front_inl_worst_count_in_any_order(case):
    figures = measure(case)
    assert figures["front_inl_counts"] == pytest.approx(0.4, abs=1e-4)
    assert figures["charge_fc"] == pytest.approx(21, abs=1e-4)


@pytest.mark.parametrize("case, share, loop", [("loop_past", 0.5015 / 1.5, 501.5), ("loop_inside", 0.4985 / 1.5, 498.5)])
def test_loop_share_either_side_of_a_third(case, share, loop):
    figures = measure(case)
    assert figures["loop_share"] == pytest.approx(share, abs=1e-4)
    assert (figures["loop_share"] > 1 / 3) == case.endswith("past")
    assert (figures["loop_ns"], figures["loop_other_ns"], figures["window_ns"]) == pytest.approx(
        (loop, loop + 200, 1500), abs=1e-3)


# The runner-up has the longer loop (0.50 us in 2.0 us), so a pick by
# loop rather than by share prints loop_ns 500
@pytest.mark.parametrize("case", ["loop_largest_first", "loop_largest_last"])
def test_loop_share_worst_read_in_any_order(case):
    figures = measure(case)
    assert figures["loop_share"] == pytest.approx(0.3, abs=1e-4)
    assert (figures["loop_ns"], figures["loop_other_ns"], figures["window_ns"]) == pytest.approx(
        (450, 650, 1500), abs=1e-3)


def test_weight_offset_and_drift_signs():
    assert measure("offset_positive")["weight_offset_counts"] == pytest.approx(0.2, abs=1e-4)
    assert measure("drift_negative")["read_drift"] == pytest.approx(15 / 15.6 - 1, abs=1e-4)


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
        ("unknown_name", "line 161: unknown name drop_row_16"),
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
        ("missing_drop_offset_one", "holds no drop_offset_one"),
        ("missing_drop_offset_zero", "holds no drop_offset_zero"),
        ("missing_drop_fe_0", "holds no drop_fe_0"),
        ("missing_drop_fe_16", "holds no drop_fe_16"),
        ("missing_window_fe_0", "holds no window_fe_0"),
        ("missing_loop_fe_16", "holds no loop_fe_16"),
        ("missing_loop_other_fe_8", "holds no loop_other_fe_8"),
        ("missing_ramp_amps", "holds no ramp_amps"),
        ("missing_count_charge", "holds no count_charge"),
        ("missing_ramp_offset_one", "holds no ramp_offset_one"),
        ("missing_ramp_offset_zero", "holds no ramp_offset_zero"),
        ("missing_ramp_fe_1", "holds no ramp_fe_1"),
        ("missing_ramp_fe_16", "holds no ramp_fe_16"),
        ("ramp_twice", "line 148: ramp_fe_3 given twice, first on line 147"),
        ("window_twice", "line 106: window_fe_5 given twice, first on line 105"),
        ("count_charge_twice", "line 161: count_charge given twice, first on line 142"),
        ("ramp_fe_0", "line 145: unknown name ramp_fe_0"),
        ("window_fe_17", "line 161: unknown name window_fe_17"),
        ("ramp_suffix", "line 151: not a number: 7.35u"),
        ("ramp_empty", "line 160: not a line 'name = value': ramp_fe_16 ="),
        ("loop_nan", "line 97: not a number: nan"),
        ("ramp_amps_nan", "line 141: not a number: NaN"),
        ("ramp_inf", "line 160: not a number: inf"),
        ("count_charge_overflow", "line 142: value out of range: 1e999"),
        ("ramp_amps_zero", "line 141: ramp_amps 0.0 is not above zero"),
        ("ramp_amps_negative", "line 141: ramp_amps -2e-8 is not above zero"),
        ("count_charge_zero", "line 142: count_charge 0.0 is not above zero"),
        ("count_charge_negative", "line 142: count_charge -2e-14 is not above zero"),
        ("window_zero", "line 108: window_fe_6 0.0 is not above zero"),
        ("window_negative", "line 108: window_fe_6 -1.5e-6 is not above zero"),
        ("charge_zero", "line 160: charge to count 16 of 0.0000 fC is not above zero"),
        ("charge_negative", "line 160: charge to count 16 of -336.0000 fC is not above zero"),
        ("loop_negative", "line 121: loop_fe_10 of -10.000 ns is negative"),
        ("loop_other_negative", "line 122: loop_other_fe_10 of -10.000 ns is negative"),
        ("loop_at_window", "line 100: loop_fe_3 of 1500.000 ns is not shorter than window_fe_3 of 1500.000 ns"),
        ("loop_beyond_window", "line 100: loop_fe_3 of 1600.000 ns is not shorter than window_fe_3 of 1500.000 ns"),
        ("loop_other_beyond_window",
         "line 128: loop_other_fe_12 of 1600.000 ns is not shorter than window_fe_12 of 1500.000 ns"),
        ("fe_step_zero", "drop_fe_1 less drop_fe_0 of 0.0000 mV is not above zero"),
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


# ------------------------------ real run --------------------------
# pattern.txt of the pattern bench at tt (array_run_pattern_tt.txt, also
# read by test_array), from make array-corners on 2026-12-24

RUN = CASES / "array_run_pattern_tt.txt"
LOOP_AGREE_NS = 300


def run_values():
    values = {}
    for line in RUN.read_text().splitlines()[1:]:
        name, value = (word.strip() for word in line.split("="))
        values[name] = float(value)
    return values


@pytest.fixture
def run_figures():
    result = tclsh(SCRIPT, RUN)
    assert result.returncode == 0, result.stderr
    return figures_of(result.stdout)


# The end-point error is worked out here from the printed ramp times,
# apart from pattern.tcl. At tt a count takes 20 nA x 18.3138 us / 16 =
# 22.892 fC, and count 10 lies furthest off the line: 20 nA x 11.6638 us
# = 233.28 fC against 10 x 22.892 = 228.92 fC, 0.190 count.
def test_run_front_inl_against_hand_calculation(run_figures):
    values = run_values()
    amps = values["ramp_amps"]
    charges = [0.0] + [amps * values[f"ramp_fe_{k}"] for k in range(1, ROWS + 1)]
    count = charges[ROWS] / ROWS
    errors = [abs(charges[k] - k * count) / count for k in range(ROWS + 1)]
    assert errors.index(max(errors)) == 10
    assert errors[10] == pytest.approx((233.276 - 228.9225) / 22.89225, abs=1e-4)
    assert run_figures["front_inl_counts"] == pytest.approx(errors[10], abs=1e-4)
    assert run_figures["charge_fc"] == pytest.approx(count * 1e15, abs=1e-4)


# loop_fe_K runs from DET at half supply to RWL at half supply, and
# loop_other_fe_K from DET at 0.3 V to RWL at 0.1 V on the same traces.
# Both levels are past the half-supply ones on falling edges, so
# loop_other must be the longer in every read, by the time DET takes
# from 0.3 to 0.2 V and RWL from 0.2 to 0.1 V.
def test_run_loop_other_is_longer(run_figures):
    values = run_values()
    for k in range(ROWS + 1):
        assert values[f"loop_other_fe_{k}"] > values[f"loop_fe_{k}"], k
    assert run_figures["loop_other_ns"] > run_figures["loop_ns"]


# The two loops should agree within LOOP_AGREE_NS in every read at tt
@pytest.mark.xfail(
    strict=True,
    reason="at tt loop_other exceeds loop by 447 to 527 ns in every front-end read, "
    "the edges of DET from 0.3 to 0.2 V and of RWL from 0.2 to 0.1 V at 0.4 V")
def test_run_loops_agree(run_figures):
    values = run_values()
    for k in range(ROWS + 1):
        gap = (values[f"loop_other_fe_{k}"] - values[f"loop_fe_{k}"]) * 1e9
        assert gap <= LOOP_AGREE_NS, f"fe_{k}: loop_other {gap:.0f} ns longer than loop"
    assert run_figures["loop_other_ns"] - run_figures["loop_ns"] <= LOOP_AGREE_NS


def test_committed_cases_are_current(tmp_path):
    result = tclsh(CASES / "pattern_cases.tcl", tmp_path)
    assert result.returncode == 0, result.stderr
    written = sorted(path.name for path in tmp_path.glob("pattern_*.txt"))
    assert written == sorted(path.name for path in CASES.glob("pattern_*.txt"))
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name
