# ------------------------------------------------------------------
# test_hsnm.py   hold noise margin of written transfer curves
# ------------------------------------------------------------------

import subprocess
import tomllib

import pytest

from conftest import CASES, ROOT, figures_of

# ------------------------- synthetic curves -----------------------
# Curve a is QB = fa(Q) and curve b is Q = fb(QB). Each is an inverter
# that gives 0.4 V up to its first corner, 0 V from its second, and a
# straight line between, so a corner pair 10 mV apart is a slope of 40.
# The largest square of a lobe has two opposite corners on the two
# curves. Its diagonal runs along Q + QB, and the gap between the
# curves in that direction is linear between corners of either curve,
# so the square is found at one of those corners.
#
# vtc_left_smaller: fa corners 0.10 and 0.11 V, fb corners 0.19 and
# 0.20 V.
#   Lobe of Q low. From the corner of fb at (Q, QB) = (0, 0.20) the
#   square meets the slope of fa, QB = 40 (0.11 - Q), where
#   0.20 + s = 40 (0.11 - s), so s = 4.2 / 41 V = 102.439 mV. From the
#   corner of fa at (0.10, 0.40) it only reaches 0.10 V.
#   Lobe of Q high. From the corner of fa at (0.11, 0) the square meets
#   the slope of fb, Q = 40 (0.20 - QB), where 0.11 + s = 40 (0.20 - s),
#   so s = 7.89 / 41 V = 192.439 mV. From the corner of fb at
#   (0.40, 0.19) it only reaches 0.19 V.
# vtc_right_smaller holds the same curves with Q and QB swapped, so the
# two lobes trade places.
#
# vtc_just_below_bound: fa corners 0.0265 and 0.0365 V, fb corners
# 0.2241 and 0.2341 V. As above, s = (40 * 0.0365 - 0.2341) / 41 V =
# 29.9 mV for Q low and s = (40 * 0.2341 - 0.0365) / 41 V = 227.5 mV
# for Q high.
# vtc_just_above_bound: fb corners 0.2159 and 0.2259 V give 30.1 mV and
# 219.5 mV, with Q and QB swapped so that the small lobe is on the right.
#
# vtc_closed_left: fa corners 0.30 and 0.31 V. fb gives 0.40 V up to
# QB = 0.35 V and falls only to 0.38 V at QB = 0.40 V, so the curves
# meet once, at (0.40, 0), and the lobe of Q low is closed.
#   Lobe of Q high. From the corner of fb at (0.40, 0.35) the square
#   meets the slope of fa, QB = 40 (0.31 - Q), where
#   0.35 - s = 40 (0.31 - 0.40 + s), so s = 3.95 / 41 V = 96.341 mV.
#   From the corner of fa at (0.31, 0) it reaches 0.09 V, and from the
#   end of fb at (0.38, 0.40) 3.2 / 41 V.
# vtc_closed_right is the same with Q and QB swapped.

LIMITS = ROOT / "signoff" / "cim_column.limits.toml"


def hsnm_bound():
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    (spec,) = [spec for spec in specs if spec["name"] == "hsnm"]
    assert spec["unit"] == "mV"
    return spec["min"]


@pytest.mark.parametrize(
    "case, left, right",
    [
        ("vtc_left_smaller.txt", 4.2 / 41 * 1e3, 7.89 / 41 * 1e3),
        ("vtc_right_smaller.txt", 7.89 / 41 * 1e3, 4.2 / 41 * 1e3),
    ],
)
def test_lobes(hsnm, case, left, right):
    figures = hsnm(CASES / case)
    assert figures["hsnm_left_mv"] == pytest.approx(left, abs=1e-3)
    assert figures["hsnm_right_mv"] == pytest.approx(right, abs=1e-3)
    assert figures["hsnm_mv"] == pytest.approx(min(left, right), abs=1e-3)


@pytest.mark.parametrize(
    "case, margin, passes",
    [
        ("vtc_just_below_bound.txt", 29.9, False),
        ("vtc_just_above_bound.txt", 30.1, True),
    ],
)
def test_margin_at_bound(hsnm, case, margin, passes):
    bound = hsnm_bound()
    assert abs(margin - bound) < 0.2
    figures = hsnm(CASES / case)
    assert figures["hsnm_mv"] == pytest.approx(margin, abs=1e-3)
    assert (figures["hsnm_mv"] >= bound) == passes


@pytest.mark.parametrize(
    "case, closed, open_",
    [
        ("vtc_closed_left.txt", "hsnm_left_mv", "hsnm_right_mv"),
        ("vtc_closed_right.txt", "hsnm_right_mv", "hsnm_left_mv"),
    ],
)
def test_closed_lobe(hsnm, case, closed, open_):
    figures = hsnm(CASES / case)
    assert figures[closed] == 0.0
    assert figures["hsnm_mv"] == 0.0
    assert figures[open_] == pytest.approx(3.95 / 41 * 1e3, abs=1e-3)


# --------------------------- bad input ----------------------------


@pytest.mark.parametrize(
    "case, message",
    [
        ("no_such_vtc.txt", "no such file"),
        ("vtc_empty.txt", "is empty"),
        ("vtc_short_line.txt", "line 8: expected 4 columns, found 3"),
        ("vtc_garbled.txt", "line 10: not a number"),
        ("vtc_not_a_number.txt", "line 13: not a number: nan"),
        ("vtc_few_points.txt", "fewer than 21"),
        ("vtc_half_sweep.txt", "does not span"),
    ],
)
def test_bad_file_fails(case, message):
    path = CASES / case
    if case == "no_such_vtc.txt":
        assert not path.exists()
    else:
        assert path.exists()
    result = subprocess.run(
        ["tclsh", ROOT / "benches" / "hsnm.tcl", path], capture_output=True, text=True
    )
    assert result.returncode != 0
    assert "hsnm_mv" not in result.stdout
    assert message in result.stderr


def test_sourced_proc(hsnm):
    path = CASES / "vtc_left_smaller.txt"
    # tclsh exits 0 after an error in a script read from stdin, so the
    # error is caught and turned into an exit code
    script = (
        f"if {{[catch {{source {ROOT / 'benches' / 'hsnm.tcl'}\n"
        f"dict for {{name value}} [hsnm::measure {path}] {{ puts \"$name = $value\" }}\n"
        f"}} message]}} {{ puts stderr $message; exit 1 }}\n"
    )
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    sourced = figures_of(result.stdout)
    assert sourced == pytest.approx(hsnm(path), abs=1e-3)
