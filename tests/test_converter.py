# ------------------------------------------------------------------
# test_converter.py   figures of converter.tcl on written codes
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import CASES, ROOT, figures_of, tcl, tclsh

SCRIPT = ROOT / "benches" / "converter.tcl"
CONFIG = ROOT / "signoff" / "cim_column.toml"

# ------------------------- synthetic files ------------------------
# Every file has a preset of 127. The three-count files hold counts 0,
# 8 and 16 with a ring period of 2950.3 ns and, unless the case says
# otherwise, the codes 60, 88 and 116 (gain 3.5, pedestal 11) and the
# delays 412.7, 410.9 and 409.8 ns. The full files hold counts 0 to 16
# with the codes 40 + 4 K (gain 4, pedestal 23), a ring period of
# 2000 ns and delays of 410 + 0.1 K ns (1.6 ns, 0.0002 count), with
# some codes moved:
#
#   case         codes moved            steps       INL     DNL
#   count_5      5 by +1                5, 3        1/4     1/4
#   bow          5, 6, 7 by +1, +2, +1  5, 5, 3, 3  2/4     1/4
#   error_first  1 by +2, 15 by +1      6, 2 first  2/4     2/4
#   error_last   1 by +1, 15 by +2      6, 2 last   2/4     2/4
#
# The largest INL of error_first is at count 1 and that of error_last
# at count 15. The delay order files hold 400, 410 and 420 ns (a spread
# of 20 ns) in the orders 420 400 410, 410 400 420, 400 420 410 and
# 410 420 400.
#
# Bound cases, three counts each:
#
#   case              codes 0, 8, 16   gain     pedestal
#   gain_below        60, 80, 99       2.4375   28
#   gain_inside_low   60, 80, 101      2.5625   26
#   gain_above        20, 60, 101      5.0625   26
#   gain_inside_high  22, 62, 101      4.9375   26
#   pedestal_past     70, 98, 126      3.5      1
#   pedestal_inside   68, 96, 124      3.5      3
#
# spread_past and spread_inside put 1033 and 1032 ns between the delays
# of counts 0 and 16, against 0.1 count of 3.5 x 2950.3 ns = 1032.6 ns.

RING_NS = 2950.3
CLEAN_SPREAD = (412.7 - 409.8) / (3.5 * RING_NS)
ORDER_SPREAD = 20.0 / (3.5 * RING_NS)
FULL_SPREAD = 1.6 / (4.0 * 2000.0)
LINEARITY = ("converter_inl_lsb", "converter_dnl_lsb")


def measure(case):
    path = CASES / f"converter_{case}.txt"
    result = tclsh(SCRIPT, path)
    if result.returncode != 0:
        pytest.fail(f"converter.tcl failed on {path}: {result.stderr.strip()}")
    return figures_of(result.stdout)


def spec_row(name, figure):
    config = tomllib.loads(CONFIG.read_text())
    specs = list(config.get("spec", []))
    if "include" in config:
        specs += tomllib.loads((ROOT / config["include"]).read_text()).get("spec", [])
    rows = [spec for spec in specs if spec["name"] == name]
    assert len(rows) == 1, f"signoff holds {len(rows)} [[spec]] rows named {name}"
    (row,) = rows
    assert row["figure"] == figure
    return row


# ---------------------------- figures -----------------------------


def test_three_counts():
    figures = measure("clean")
    assert set(figures) == {"gain_codes", "pedestal_codes", "delay_spread_counts"}
    assert figures["gain_codes"] == pytest.approx(56 / 16, abs=1e-4)
    assert figures["pedestal_codes"] == 11
    assert figures["delay_spread_counts"] == pytest.approx(CLEAN_SPREAD, abs=1e-6)


@pytest.mark.parametrize("case", ["two_counts", "without_count_7"])
def test_partial_set_has_no_linearity(case):
    figures = measure(case)
    for name in LINEARITY:
        assert name not in figures
    gain = 3.5 if case == "two_counts" else 4.0
    assert figures["gain_codes"] == pytest.approx(gain, abs=1e-4)
    assert figures["pedestal_codes"] == (11 if case == "two_counts" else 23)


@pytest.mark.parametrize(
    "case, inl, dnl",
    [
        ("full_count_5", 0.25, 0.25),
        ("full_bow", 0.5, 0.25),
        ("full_error_first", 0.5, 0.5),
        ("full_error_last", 0.5, 0.5),
    ],
)
def test_full_linearity(case, inl, dnl):
    figures = measure(case)
    assert figures["gain_codes"] == pytest.approx(4.0, abs=1e-4)
    assert figures["pedestal_codes"] == 23
    assert figures["delay_spread_counts"] == pytest.approx(FULL_SPREAD, abs=1e-6)
    assert figures["converter_inl_lsb"] == pytest.approx(inl, abs=1e-4)
    assert figures["converter_dnl_lsb"] == pytest.approx(dnl, abs=1e-4)


@pytest.mark.parametrize(
    "case",
    ["delay_largest_first", "delay_largest_last", "delay_smallest_first", "delay_smallest_last"],
)
def test_delay_spread_in_any_order(case):
    figures = measure(case)
    assert figures["delay_spread_counts"] == pytest.approx(ORDER_SPREAD, abs=1e-6)


def test_reversed_converter_fails():
    path = CASES / "converter_reversed.txt"
    script = f"source {SCRIPT}\nputs [converter::gain [dict get [converter::read {path}] codes]]"
    result = tcl(script)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx((72 - 100) / 16)

    result = tclsh(SCRIPT, path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "gain of -1.7500 codes per count, so delay_spread_counts is undefined" in result.stderr


def test_zero_gain_fails():
    result = tclsh(SCRIPT, CASES / "converter_zero_gain.txt")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "gain of 0.0000 codes per count" in result.stderr


def test_file_from_signoff_dir(tmp_path):
    shutil.copy(CASES / "converter_full_bow.txt", tmp_path / "converter.txt")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(["tclsh", SCRIPT], capture_output=True, text=True, cwd=ROOT, env=env)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == measure("full_bow")


# ----------------------------- bounds -----------------------------


def test_gain_bounds_between_cases():
    row = spec_row("converter_gain", "converter.gain_codes")
    below = measure("gain_below")["gain_codes"]
    above = measure("gain_above")["gain_codes"]
    assert below == pytest.approx(39 / 16) and below < row["min"] < below + 0.1
    assert above == pytest.approx(81 / 16) and above - 0.1 < row["max"] < above
    for case in ("gain_inside_low", "gain_inside_high"):
        assert row["min"] < measure(case)["gain_codes"] < row["max"], case


def test_pedestal_bound_between_cases():
    row = spec_row("converter_pedestal", "converter.pedestal_codes")
    assert "max" not in row
    past = measure("pedestal_past")["pedestal_codes"]
    inside = measure("pedestal_inside")["pedestal_codes"]
    assert past == 1 and past < row["min"]
    assert inside == 3 and inside > row["min"]


def test_delay_bound_between_cases():
    row = spec_row("comparator_delay", "converter.delay_spread_counts")
    assert "min" not in row
    past = measure("spread_past")["delay_spread_counts"]
    inside = measure("spread_inside")["delay_spread_counts"]
    assert past == pytest.approx(1033.0 / (3.5 * RING_NS), abs=1e-6)
    assert inside == pytest.approx(1032.0 / (3.5 * RING_NS), abs=1e-6)
    assert inside < row["max"] < past


# --------------------------- bad input ----------------------------


@pytest.mark.parametrize(
    "case, message",
    [
        ("no_such_file", "no such file"),
        ("empty", "is empty"),
        ("blank_line", "line 5 is blank"),
        ("unparsed", "line 5: not a line 'name = value': code_8 88"),
        ("unknown_name", "line 9: unknown name gain_codes"),
        ("not_a_number", "line 6: not a number: 410.9e-0l"),
        ("nan", "line 5: not a number: nan"),
        ("overflow", "line 6: value out of range: 1e999"),
        ("name_twice", "line 6: code_8 given twice, first on line 5"),
        ("count_outside", "line 9: count 17 is outside 0 to 16"),
        ("missing_preset", "holds no preset"),
        ("missing_ring", "holds no ring_period_ns"),
        ("missing_code_0", "holds no code_0"),
        ("missing_code_16", "holds no code_16"),
        ("code_without_delay", "holds code_8 but no delay_8_ns"),
        ("delay_without_code", "holds delay_8_ns but no code_8"),
        ("fractional_code", "line 5: code_8 88.5 is not a whole number from 0 to 127"),
        ("code_above_preset", "line 7: code_16 128 is not a whole number from 0 to 127"),
        ("negative_code", "line 3: code_0 -1 is not a whole number from 0 to 127"),
        ("fractional_preset", "line 1: preset 127.5 is not a whole number above zero"),
        ("ring_zero", "line 2: ring_period_ns 0 is not above zero"),
        ("ring_negative", "line 2: ring_period_ns -2950.3 is not above zero"),
    ],
)
def test_bad_file_fails(case, message):
    path = CASES / f"converter_{case}.txt"
    assert path.exists() == (case != "no_such_file")
    result = tclsh(SCRIPT, path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


# ---------------------- the converter at tt -----------------------
# One run of benches/converter.sp on cells/cim_converter.spice at tt,
# from the shared harness. The gain is the charge of one count on RBL
# over the charge that the ramp takes in one ring period:
#
#   gain = count_step * crbl / (ramp current * ring period)
#
# with count_step and crbl read from the deck, and the ramp current and
# ring period that the run measured apart from its codes. At the design
# point this is 15 mV * 1.5 pF / (0.627 nA * 9.65 us) = 3.72 codes per
# count. A factor of two or a reversed sense lies far outside 10%.


def deck_parameter(name):
    deck = (ROOT / "benches" / "converter.sp").read_text()
    values = {}
    for line in deck.splitlines():
        if line.startswith(".param"):
            for key, value in re.findall(r"(\w+)=(\S+)", line):
                values[key] = value
    text = values[name]
    scale = {"f": 1e-15, "p": 1e-12, "m": 1e-3, "u": 1e-6}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def test_gain_against_hand_calculation(runs):
    run = runs["converter_tt"]
    charge_per_count = deck_parameter("count_step") * deck_parameter("crbl")
    charge_per_code = run["ramp_na"] * 1e-9 * run["ring_period_ns"] * 1e-9
    hand = charge_per_count / charge_per_code
    assert run["gain_codes"] > 0
    assert run["gain_codes"] == pytest.approx(hand, rel=0.10)


def test_codes_rise_with_count(runs):
    run = runs["converter_tt"]
    assert run["code_0"] < run["code_8"] < run["code_16"] < 127
