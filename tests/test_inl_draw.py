# ------------------------------------------------------------------
# test_inl_draw.py   mismatch draw of the front-end INL
# ------------------------------------------------------------------

import pytest

from conftest import ROOT, tclsh

DRAW = ROOT / "benches" / "inl_draw.tcl"


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = (word.strip() for word in line.split("="))
        values[name] = float(value)
    return values


def steps_file(tmp_path, steps):
    path = tmp_path / "steps.txt"
    path.write_text("".join(f"{step}\n" for step in steps))
    return path


def half_and_half(first):
    """Steps of 'first' for counts 1 to 8 and 2 - first for 9 to 16, so
    that the end-point INL is 8 * (first - 1) at count 8"""
    return [first] * 8 + [2 - first] * 8


# ---------------------------- figures -----------------------------


def test_no_mismatch_and_no_bow():
    values = figures(tclsh(DRAW, 0, 5))
    assert values == {"mean_worst_counts": 0.0, "pass_0_5": 1.0, "pass_0_65": 1.0, "pass_0_8": 1.0}


def test_bow_against_hand_calculation(tmp_path):
    # Q_8 = 8.96 and Q_16 = 16, so count 8 lies 0.96 count off the line
    values = figures(tclsh(DRAW, 0, 3, steps_file(tmp_path, half_and_half(1.12))))
    assert values["mean_worst_counts"] == pytest.approx(0.96, abs=1e-4)
    assert values["pass_0_5"] == 0.0
    assert values["pass_0_65"] == 0.0
    assert values["pass_0_8"] == 0.0


@pytest.mark.parametrize("inl, passes", [
    (0.49, (1, 1, 1)), (0.51, (0, 1, 1)), (0.64, (0, 1, 1)), (0.66, (0, 0, 1)), (0.79, (0, 0, 1)), (0.81, (0, 0, 0)),
])
def test_either_side_of_each_bound(tmp_path, inl, passes):
    steps = half_and_half(1 + inl / 8)
    values = figures(tclsh(DRAW, 0, 2, steps_file(tmp_path, steps)))
    assert values["mean_worst_counts"] == pytest.approx(inl, abs=1e-4)
    assert (values["pass_0_5"], values["pass_0_65"], values["pass_0_8"]) == passes


def test_worst_count_first_or_last(tmp_path):
    # a long first step puts the worst count at 1, a long last step at 15
    first = [1.5] + [14.5 / 15] * 15
    values_first = figures(tclsh(DRAW, 0, 1, steps_file(tmp_path, first)))
    values_last = figures(tclsh(DRAW, 0, 1, steps_file(tmp_path, first[::-1])))
    assert values_first["mean_worst_counts"] == pytest.approx(0.5, abs=1e-4)
    assert values_last == values_first


def test_draw_against_second_computation():
    # The plan's review drew 40 columns of 16 cells at 7.53% with another
    # generator: a worst of 0.43 count on average, past 0.5 count in 11%
    # and 12% of seeds. A factor of two in sigma would give about 0.86.
    values = figures(tclsh(DRAW, 0.0753, 1000))
    assert values["mean_worst_counts"] == pytest.approx(0.43, abs=0.02)
    assert 0.84 <= values["pass_0_5"] <= 0.93


# ----------------------------- input ------------------------------


@pytest.mark.parametrize("arguments", [
    ["nan", 5], ["-0.01", 5], ["0.07x", 5], ["0.07", 0], ["0.07", "1.5"], ["0.07", "-3"],
])
def test_bad_arguments_fail(arguments):
    result = tclsh(DRAW, *arguments)
    assert result.returncode == 1
    assert "inl_draw:" in result.stderr


def test_wrong_number_of_arguments():
    result = tclsh(DRAW, 0.07)
    assert result.returncode == 2
    assert "usage" in result.stderr


@pytest.mark.parametrize("steps, message", [
    ([1.0] * 15, "holds 15 steps"),
    ([1.0] * 17, "holds 17 steps"),
    ([1.0] * 15 + ["one"], "not a number"),
    ([1.0] * 15 + ["nan"], "not a number"),
    ([1.0] * 15 + [0], "not above zero"),
    ([1.0] * 15 + [-1.0], "not above zero"),
])
def test_bad_steps_fail(tmp_path, steps, message):
    result = tclsh(DRAW, 0.07, 2, steps_file(tmp_path, steps))
    assert result.returncode == 1
    assert message in result.stderr


def test_missing_steps_file_fails(tmp_path):
    result = tclsh(DRAW, 0.07, 2, tmp_path / "none.txt")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
