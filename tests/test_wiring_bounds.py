# ------------------------------------------------------------------
# test_wiring_bounds.py   scaling of extracted wiring capacitance
# ------------------------------------------------------------------

import pytest

from conftest import CASES, tcl

SCRIPT = """
source benches/wiring_bounds.tcl
lassign [wiring::scaled {%s} %s] text count
puts $count
puts $text
"""


def scaled(case, factor):
    return tcl(SCRIPT % (CASES / case, factor))


@pytest.mark.parametrize("factor, first, second", [(0, 0.0, 0.0), (2, 4e-16, 3e-17)])
def test_scaled(factor, first, second):
    result = scaled("wiring_two_caps.spice", factor)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "2"
    values = {line.split()[0]: float(line.split()[3]) for line in lines if line.startswith("Cw")}
    assert values["Cw0"] == pytest.approx(first, abs=1e-24)
    assert values["Cw1"] == pytest.approx(second, abs=1e-24)
    assert any(line.startswith("X0 A B VSS VSS") for line in lines)


@pytest.mark.parametrize("case, message", [
    ("wiring_garbled.spice", "unparsed"), ("wiring_none.spice", "no capacitor"),
    ("wiring_missing.spice", "cannot read")])
def test_bad_netlist_fails(case, message):
    result = scaled(case, 2)
    assert result.returncode != 0
    assert message in result.stderr
