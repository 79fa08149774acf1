# ------------------------------------------------------------------
# test_linearity.py   figures of linearity.tcl on written codes
# ------------------------------------------------------------------

import os
import subprocess

import pytest

from conftest import CASES, ROOT, figures_of, tclsh

SCRIPT = ROOT / "benches" / "linearity.tcl"
PATTERN_SCRIPT = ROOT / "benches" / "pattern.tcl"
CLEAN = CASES / "linearity_clean.txt"
PATTERN = CASES / "array_run_pattern_tt.txt"
ROWS = 16

# ------------------------- synthetic files ------------------------
# Every case is linearity_clean.txt with some lines changed, written as
# linearity.txt into its own tmp_path folder beside a copy of the
# pattern run at tt. The clean file has a preset of 127, a ring period
# of 1.9876 us, an energy of 812.3 fJ, DONE at 0.3981 V and 5 us ahead
# of every read, and conversion times of 2 x (127 - code) + 1.5 us.
# Its line numbers are:
#
#   line      name
#   1, 2      preset, ring_us
#   3 + 4 K   code_fe_K, then conversion_us, done_margin_us, done_level
#   71, 75    code_zero_all, code_offset_zero
#   79, 80    schedule_done, energy_fj
#
# line() below writes the codes of a straight sweep between its end
# codes, rounded half up, and then moves the codes given. The cases on
# a gain of 4 start from 50 + 4 K (steps of 4, no INL), those on 3.875
# from 50 54 58 62 66 69 73 77 81 85 89 93 97 100 104 108 112 (steps of
# 3 and 4, no code more than half a code off the line).

NAMES = {f"code_{k}" for k in range(ROWS + 1)} | {
    "code_zero_all", "code_offset_zero", "gain_codes", "pedestal_codes", "inl_sweep_lsb", "zero_all_lsb",
    "inl_lsb", "dnl_lsb", "min_step", "usable_counts", "weight_offset_counts", "energy_fj", "conversion_us",
    "ring_period_us",
}
PATTERN_NAMES = {f"weight_{i}" for i in range(ROWS)} | {
    "unit_mv", "read_gain", "weight_spread", "zero_share_counts", "pattern_errors", "pattern_worst_counts",
    "charge_fc", "charge_ratio", "front_inl_counts", "loop_share", "loop_ns", "loop_other_ns", "window_ns",
    "ramp_offset_counts", "read_drift",
}


def line(first, last, moves=None):
    codes = [first + (k * (last - first) + ROWS // 2) // ROWS for k in range(ROWS + 1)]
    for k, move in (moves or {}).items():
        codes[k] += move
    return codes


def edit(lines, change):
    action, name, *text = change
    if action == "append":
        return lines + [name]
    index = [entry.split("=")[0].strip() for entry in lines].index(name)
    if action == "set":
        return lines[:index] + [f"{name} = {text[0]}"] + lines[index + 1:]
    if action == "line":
        return lines[:index] + [text[0]] + lines[index + 1:]
    if action == "after":
        return lines[:index + 1] + [text[0]] + lines[index + 1:]
    if action == "drop":
        return lines[:index] + lines[index + 1:]
    raise ValueError(f"unknown edit {action}")


def write(folder, codes=None, zero_all=None, offset_zero=None, changes=(), pattern=None):
    """linearity.txt of the clean file with the changes, beside pattern.txt"""
    lines = CLEAN.read_text().splitlines()
    for k, code in enumerate(codes or []):
        lines = edit(lines, ("set", f"code_fe_{k}", code))
    if zero_all is not None:
        lines = edit(lines, ("set", "code_zero_all", zero_all))
    if offset_zero is not None:
        lines = edit(lines, ("set", "code_offset_zero", offset_zero))
    for change in changes:
        lines = edit(lines, change)
    path = folder / "linearity.txt"
    path.write_text("\n".join(lines) + "\n")
    (folder / "pattern.txt").write_text(pattern if pattern is not None else PATTERN.read_text())
    return path


def measure(path):
    result = tclsh(SCRIPT, path)
    if result.returncode != 0:
        pytest.fail(f"linearity.tcl failed on {path}: {result.stderr.strip()}")
    return figures_of(result.stdout)


def fails(path, message):
    result = tclsh(SCRIPT, path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr
    return result.stderr


# ---------------------------- figures -----------------------------
# The clean codes are 50 + 3.75 K rounded half up:
#
#   count   0  1  2  3  4  5  6  7  8  9 10 11 12 13  14  15  16
#   code   50 54 58 61 65 69 73 76 80 84 88 91 95 99 103 106 110
#   off     0 .25 .5 -.25 0 and so on, period 4
#
#   gain_codes            (110 - 50) / 16 = 3.75
#   inl_sweep_lsb         0.5 / 3.75 = 0.1333 (counts 2, 6, 10, 14)
#   zero_all_lsb          |49 - 48| / 3.75 = 0.2667, so inl_lsb 0.2667
#   dnl_lsb               |3 / 3.75 - 1| = 0.2 (steps 4 4 3 4 ...)
#   min_step              3
#   usable_counts         16, every prefix lies within 0.2 LSB
#   pedestal_codes        127 - 110 = 17
#   weight_offset_counts  (50 - 48) / 3.75 = 0.5333
#   conversion_us         155.5, that of fe_0
#
# The ramp offset of the pattern run is 20 nA x (23.642 - 23.427) us
# = 4.3 fC over a count of 20 nA x 18.3138 us / 16 = 22.8923 fC,
# 0.1878 count.

CLEAN_CODES = [50, 54, 58, 61, 65, 69, 73, 76, 80, 84, 88, 91, 95, 99, 103, 106, 110]


def test_clean_file(tmp_path):
    figures = measure(write(tmp_path))
    assert set(figures) == NAMES | PATTERN_NAMES
    assert [figures[f"code_{k}"] for k in range(ROWS + 1)] == CLEAN_CODES
    assert (figures["code_zero_all"], figures["code_offset_zero"]) == (49, 48)
    assert figures["gain_codes"] == 3.75
    assert figures["inl_sweep_lsb"] == 0.1333
    assert figures["zero_all_lsb"] == 0.2667
    assert figures["inl_lsb"] == 0.2667
    assert figures["dnl_lsb"] == 0.2
    assert figures["min_step"] == 3
    assert figures["usable_counts"] == 16
    assert figures["pedestal_codes"] == 17
    assert figures["weight_offset_counts"] == 0.5333
    assert figures["energy_fj"] == 812.3
    assert figures["conversion_us"] == 155.5
    assert figures["ring_period_us"] == 1.9876
    assert figures["ramp_offset_counts"] == 0.1878
    assert figures["charge_fc"] == 22.8923


# conversion_us is taken from fe_0 alone
def test_run_figures_follow_their_lines(tmp_path):
    changes = [("set", "conversion_us_fe_0", "98.764"), ("set", "energy_fj", "640"), ("set", "ring_us", "2.5")]
    figures = measure(write(tmp_path, changes=changes))
    assert (figures["conversion_us"], figures["energy_fj"], figures["ring_period_us"]) == (98.76, 640.0, 2.5)


def test_pattern_figures_pass_through(tmp_path):
    figures = measure(write(tmp_path))
    result = tclsh(PATTERN_SCRIPT, tmp_path / "pattern.txt")
    assert result.returncode == 0, result.stderr
    pattern = figures_of(result.stdout)
    pattern["ramp_offset_counts"] = pattern.pop("weight_offset_counts")
    assert {name: figures[name] for name in PATTERN_NAMES} == pattern


def test_file_from_signoff_dir(tmp_path):
    write(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(["tclsh", SCRIPT], capture_output=True, text=True, cwd=ROOT, env=env)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == measure(tmp_path / "linearity.txt")


# The bow of inl_past, worked from its printed codes: the line runs from
# 50 to 112, 3.875 a count, so count 8 lies at 50 + 31 = 81 and code 85
# is 4 / 3.875 = 1.0323 LSB off it. The largest steps are 5 (80 to 85),
# 5 / 3.875 - 1 = 0.2903.
def test_inl_and_dnl_against_hand_calculation(tmp_path):
    path = write(tmp_path, line(50, 112, {5: 1, 6: 2, 7: 3, 8: 4, 9: 3, 10: 2, 11: 1}))
    figures = measure(path)
    gain = (figures["code_16"] - figures["code_0"]) / 16
    miss = (figures["code_8"] - figures["code_0"] - 8 * gain) / gain
    step = (figures["code_8"] - figures["code_7"]) / gain - 1
    assert (figures["code_0"], figures["code_7"], figures["code_8"], figures["code_16"]) == (50, 80, 85, 112)
    assert figures["inl_lsb"] == round(miss, 4) == 1.0323
    assert figures["dnl_lsb"] == round(step, 4) == 0.2903


# ----------------------------- bounds -----------------------------
# The specification's limits are inl_lsb at most 1, dnl_lsb at most
# 0.5, min_step at least 1, gain_codes 2.5 to 5 and pedestal_codes at
# least 2. Each case lies just past, on or just inside one of them.
#
#   case         codes                               figure
#   inl_past     3.875, +1 +2 +3 +4 +3 +2 +1 at 5-11   4 / 3.875 = 1.0323
#   inl_on       3.875, the same at 4-10               (4 - 0.125) / 3.875 = 1
#   inl_inside   3.875, the same at 3-9                (4 - 0.25) / 3.875 = 0.9677
#   dnl_past     50 to 118, count 8 down 2             1 - 2 / 4.25 = 0.5294
#   dnl_on       gain 4, count 8 down 2                1 - 2 / 4 = 0.5
#   dnl_inside   50 to 113, 5 down 2, 6 down 1         1 - 2 / 3.9375 = 0.4921
#   step_past    gain 4, count 8 down 4                78 - 78 = 0
#   step_inside  gain 4, count 8 down 3                79 - 78 = 1

INL_3875 = {3: 1, 4: 2, 5: 3, 6: 4, 7: 3, 8: 2, 9: 1}


def bow(start):
    return line(50, 112, {k + start - 3: move for k, move in INL_3875.items()})


@pytest.mark.parametrize(
    "codes, inl",
    [
        (bow(5), 1.0323),
        (bow(4), 1.0),
        (bow(3), 0.9677),
    ],
    ids=["inl_past", "inl_on", "inl_inside"],
)
def test_inl_about_one_lsb(tmp_path, codes, inl):
    figures = measure(write(tmp_path, codes))
    assert figures["gain_codes"] == 3.875
    assert figures["inl_sweep_lsb"] == inl
    assert figures["inl_lsb"] == inl


@pytest.mark.parametrize(
    "codes, gain, dnl",
    [
        (line(50, 118, {8: -2}), 4.25, 0.5294),
        (line(50, 114, {8: -2}), 4.0, 0.5),
        (line(50, 113, {5: -2, 6: -1}), 3.9375, 0.4921),
    ],
    ids=["dnl_past", "dnl_on", "dnl_inside"],
)
def test_dnl_about_half_lsb(tmp_path, codes, gain, dnl):
    figures = measure(write(tmp_path, codes))
    assert figures["gain_codes"] == gain
    assert figures["dnl_lsb"] == dnl
    assert figures["min_step"] == 2


@pytest.mark.parametrize("move, least", [(-4, 0), (-3, 1)], ids=["step_past", "step_inside"])
def test_min_step_about_one_code(tmp_path, move, least):
    figures = measure(write(tmp_path, line(50, 114, {8: move})))
    assert figures["min_step"] == least
    assert figures["dnl_lsb"] == abs(least / 4 - 1)


# Straight sweeps whose end codes set the gain and the pedestal
@pytest.mark.parametrize(
    "first, last, gain, pedestal",
    [
        (50, 89, 2.4375, 38),
        (50, 90, 2.5, 37),
        (50, 91, 2.5625, 36),
        (30, 109, 4.9375, 18),
        (30, 110, 5.0, 17),
        (30, 111, 5.0625, 16),
        (65, 125, 3.75, 2),
        (66, 126, 3.75, 1),
    ],
    ids=["gain_below", "gain_on_low", "gain_inside_low", "gain_inside_high", "gain_on_high", "gain_above",
         "pedestal_on", "pedestal_past"],
)
def test_gain_and_pedestal_about_bounds(tmp_path, first, last, gain, pedestal):
    figures = measure(write(tmp_path, line(first, last)))
    assert figures["gain_codes"] == gain
    assert figures["pedestal_codes"] == pedestal


# ------------------------------ order -----------------------------
# Cases on a gain of 4 with the worst value at either end:
#
#   case           moves                          steps            figure
#   inl_first      count 2 +3, count 14 -2        7 1 ... 2 6      0.75 at 2
#   inl_last       count 2 +2, count 14 -3        6 2 ... 1 7      0.75 at 14
#   dnl_first      1-8 down 3, 9-15 down 1        1 ... 6 ... 5    0.75, least 1 first
#   dnl_last       1-7 up 1, 8-15 up 3            5 ... 6 ... 1    0.75, least 1 last
#   step_first     1-7 down 2, 8-15 down 3        2 ... 3 ... 7    least 2 first, DNL 0.75 last
#   step_last      1-8 up 3, 9-15 up 2            7 ... 3 ... 2    least 2 last, DNL 0.75 first


def spans(*groups):
    return {k: move for first, last, move in groups for k in range(first, last + 1)}


@pytest.mark.parametrize(
    "moves, inl",
    [({2: 3, 14: -2}, 0.75), ({2: 2, 14: -3}, 0.75)],
    ids=["inl_first", "inl_last"],
)
def test_worst_inl_early_or_late(tmp_path, moves, inl):
    figures = measure(write(tmp_path, line(50, 114, moves)))
    assert figures["inl_sweep_lsb"] == inl
    assert figures["inl_lsb"] == inl


@pytest.mark.parametrize(
    "moves, least, dnl",
    [
        (spans((1, 8, -3), (9, 15, -1)), 1, 0.75),
        (spans((1, 7, 1), (8, 15, 3)), 1, 0.75),
        (spans((1, 7, -2), (8, 15, -3)), 2, 0.75),
        (spans((1, 8, 3), (9, 15, 2)), 2, 0.75),
    ],
    ids=["dnl_first", "dnl_last", "step_first", "step_last"],
)
def test_dnl_and_least_step_in_any_order(tmp_path, moves, least, dnl):
    figures = measure(write(tmp_path, line(50, 114, moves)))
    assert figures["gain_codes"] == 4.0
    assert figures["dnl_lsb"] == dnl
    assert figures["min_step"] == least


# The sweep misses by 2 or 1 codes at count 8, and count 0 with every
# input one reads 1 or 2 codes off that with every weight zero:
#
#   case             sweep      zero_all            weight offset
#   sweep_larger     2/4 = .5   |49 - 48|/4 = .25   (50 - 48)/4 = .5
#   zero_all_larger  1/4 = .25  |50 - 48|/4 = .5    (50 - 48)/4 = .5
#   zero_all_below   1/4 = .25  |51 - 53|/4 = .5    (50 - 53)/4 = -.75
@pytest.mark.parametrize(
    "move, zero_all, offset_zero, sweep, zero, offset",
    [
        (2, 49, 48, 0.5, 0.25, 0.5),
        (1, 50, 48, 0.25, 0.5, 0.5),
        (1, 51, 53, 0.25, 0.5, -0.75),
    ],
    ids=["sweep_larger", "zero_all_larger", "zero_all_below"],
)
def test_inl_takes_the_larger_miss(tmp_path, move, zero_all, offset_zero, sweep, zero, offset):
    figures = measure(write(tmp_path, line(50, 114, {8: move}), zero_all, offset_zero))
    assert figures["inl_sweep_lsb"] == sweep
    assert figures["zero_all_lsb"] == zero
    assert figures["inl_lsb"] == 0.5
    assert figures["weight_offset_counts"] == offset


# ------------------------- usable counts --------------------------
# A flat step at 2 to 3 or at 14 to 15 ends the counts that rise. A
# flat last step leaves the code before it exactly 1 LSB off the span's
# own line, which the INL test lets through, so flat_first (58 58 at
# counts 1 and 2) and flat_last (114 114 at 15 and 16) end on the step
# alone. In
# inl_stop the codes jump by 12 from count 10 to 11: counts 0 to 10 lie
# on their line, and every longer span is off by more than 1 LSB at
# count 10 (0 to 11: 40 - 10 x 52 / 11 = -7.27, 1.54 LSB of 4.73; 0 to
# 16: 40 - 45 = -5, 1.11 LSB of 4.5).
@pytest.mark.parametrize(
    "moves, usable",
    [
        ({3: -4}, 2),
        ({15: -4}, 14),
        ({15: -5}, 14),
        ({1: 4}, 1),
        ({15: 4}, 15),
        (spans((11, 16, 8)), 10),
    ],
    ids=["flat_early", "flat_late", "falling_late", "flat_first", "flat_last", "inl_stop"],
)
def test_usable_counts(tmp_path, moves, usable):
    figures = measure(write(tmp_path, line(50, 114, moves)))
    assert figures["usable_counts"] == usable


# Counts 0 to 16 rise and lie within 1 LSB of their line, so by the
# definition of the euclase architecture (section 3.3), the largest
# such n is 16. A shorter span of each is off its own line by more:
#
#   case          codes                         full sweep   worst span
#   early_bend    50 57 61 62 63 68 73 78, 82+  0.75         0 to 4, 1.3846
#   bow_inside    bow at 3-9 on 3.875           0.9677       0 to 13, 1.02
@pytest.mark.parametrize(
    "codes, inl",
    [
        (line(50, 114, {1: 3, 2: 3, 4: -3, 5: -2, 6: -1}), 0.75),
        (bow(3), 0.9677),
    ],
    ids=["early_bend", "bow_inside"],
)
def test_usable_counts_is_the_largest_span(tmp_path, codes, inl):
    figures = measure(write(tmp_path, codes))
    assert figures["inl_sweep_lsb"] == inl
    assert figures["min_step"] >= 1
    assert figures["usable_counts"] == 16


# --------------------------- gain check ---------------------------
# The gain is the charge of one count over the charge of one code, the
# ramp current times the ring period. With ramp_fe_K = K x 3.75 x
# 1.9876 us = K x 7.4535 us at 20 nA, a count takes 20 nA x 119.256 us
# / 16 = 149.07 fC and a code 20 nA x 1.9876 us = 39.752 fC, so the
# hand gain is 3.75, the same as the clean codes. A ramp twice as long
# gives 7.5 and must not agree.


def ramped(seconds_per_count):
    lines = PATTERN.read_text().splitlines()
    for k in range(1, ROWS + 1):
        lines = edit(lines, ("set", f"ramp_fe_{k}", f"{k * seconds_per_count:.6e}"))
    return "\n".join(lines) + "\n"


def ramp_amps():
    (amps,) = [entry.split("=")[1] for entry in PATTERN.read_text().splitlines() if entry.startswith("ramp_amps ")]
    return float(amps)


@pytest.mark.parametrize("scale, agrees", [(1, True), (2, False)], ids=["consistent", "ramp_doubled"])
def test_gain_against_charge_per_code(tmp_path, scale, agrees):
    figures = measure(write(tmp_path, pattern=ramped(scale * 7.4535e-6)))
    hand = figures["charge_fc"] * 1e-15 / (ramp_amps() * figures["ring_period_us"] * 1e-6)
    assert figures["charge_fc"] == round(scale * 149.07, 4)
    assert hand == pytest.approx(scale * 3.75, abs=1e-4)
    assert (abs(figures["gain_codes"] - hand) <= 1 / 16) == agrees


# --------------------------- bad input ----------------------------


@pytest.mark.parametrize(
    "changes, message",
    [
        ([("drop", "code_fe_0")], "holds no code_fe_0"),
        ([("drop", "code_fe_16")], "holds no code_fe_16"),
        ([("drop", "code_zero_all")], "holds no code_zero_all"),
        ([("drop", "code_offset_zero")], "holds no code_offset_zero"),
        ([("drop", "done_level_fe_8")], "holds no done_level_fe_8"),
        ([("drop", "schedule_done")], "holds no schedule_done"),
        ([("set", "code_fe_8", "80.5")], "line 35: code_fe_8 80.5 is not a whole number of zero or more"),
        ([("set", "code_fe_0", "-1")], "line 3: code_fe_0 -1 is not a whole number of zero or more"),
        ([("set", "code_fe_16", "128")], "line 67: code_fe_16 128 lies above the preset 127"),
        ([("set", "code_offset_zero", "128")], "line 75: code_offset_zero 128 lies above the preset 127"),
        ([("append", "code_fe_8 = 80")], "line 81: code_fe_8 given twice, first on line 35"),
        ([("append", "code_fe_17 = 114")], "line 81: unknown name code_fe_17"),
        ([("after", "code_fe_8", "")], "line 36 is blank"),
        ([("line", "code_fe_8", "code_fe_8 80")], "line 35: not a line 'name = value': code_fe_8 80"),
        ([("set", "conversion_us_fe_3", "12.5us")], "line 16: not a number: 12.5us"),
        ([("set", "code_fe_8", "nan")], "line 35: not a number: nan"),
        ([("set", "done_margin_us_fe_0", "inf")], "line 5: not a number: inf"),
        ([("set", "energy_fj", "1e999")], "line 80: value out of range: 1e999"),
        ([("set", "ring_us", "0")], "line 2: ring_us 0 is not above zero"),
        ([("set", "conversion_us_fe_5", "0")], "line 24: conversion_us_fe_5 0 is not above zero"),
        ([("set", "schedule_done", "0")], "line 79: the transient stopped before the end of the schedule"),
        ([("set", "done_level_fe_8", "0.1999")], "line 38: DONE of fe_8 is 0.1999 V at the read"),
        ([("set", "done_margin_us_zero_all", "3.9751")],
         "line 73: DONE of zero_all leads the read by 3.975 us, less than 2 ring periods of 1.988 us"),
    ],
    ids=["missing_code_fe_0", "missing_code_fe_16", "missing_code_zero_all", "missing_code_offset_zero",
         "missing_done_level", "missing_schedule_done", "fractional_code", "negative_code", "code_above_preset",
         "offset_zero_above_preset", "name_twice", "unknown_name", "blank_line", "unparsed", "not_a_number", "nan",
         "inf", "overflow", "ring_zero", "conversion_zero", "schedule_not_done", "done_level_low",
         "done_margin_short"],
)
def test_bad_file_fails(tmp_path, changes, message):
    path = write(tmp_path, changes=changes)
    stderr = fails(path, message)
    assert stderr.startswith("linearity: ") and str(path) in stderr


# DONE at exactly half the supply, and exactly two ring periods ahead
def test_done_on_its_bounds_passes(tmp_path):
    changes = [("set", "done_level_fe_8", "0.2"), ("set", "done_margin_us_zero_all", "3.9752")]
    assert measure(write(tmp_path, changes=changes))["gain_codes"] == 3.75


@pytest.mark.parametrize("text", ["", "\n\n"], ids=["empty", "blank"])
def test_empty_file_fails(tmp_path, text):
    path = write(tmp_path)
    path.write_text(text)
    fails(path, f"linearity: {path} is empty")


def test_missing_file_fails(tmp_path):
    write(tmp_path).unlink()
    fails(tmp_path / "linearity.txt", f"linearity: no such file {tmp_path / 'linearity.txt'}")


def test_missing_pattern_file_fails(tmp_path):
    path = write(tmp_path)
    (tmp_path / "pattern.txt").unlink()
    fails(path, f"pattern: no such file {tmp_path / 'pattern.txt'}")


@pytest.mark.parametrize("last", [50, 46], ids=["gain_zero", "gain_negative"])
def test_gain_not_above_zero_fails(tmp_path, last):
    path = write(tmp_path, changes=[("set", "code_fe_16", last)])
    fails(path, f"code_fe_16 {last} is not above code_fe_0 50, so the gain is not above zero")


# Every other error names the file and a line or a name of it
def test_gain_error_names_the_file_and_code(tmp_path):
    path = write(tmp_path, changes=[("set", "code_fe_16", 50)])
    stderr = fails(path, "the gain is not above zero")
    assert str(path) in stderr
    assert "line 67" in stderr or "code_fe_16" in stderr
