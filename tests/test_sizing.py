# ------------------------------------------------------------------
# test_sizing.py   kit facts, sizes and netlist generators
# ------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

from conftest import tcl

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def kit_call(call, env=None):
    return tcl(f"source sizing/kit.tcl\nputs [{call}]\n", env)


# ---------------------------- kit facts ---------------------------

def test_least_sizes_from_model_bins():
    for device in ("nfet_01v8", "pfet_01v8"):
        result = kit_call(f"kit::least_size {device}")
        assert result.returncode == 0, result.stderr
        assert result.stdout.split() == ["w", "0.420", "l", "0.150"]


def test_grid_from_magic_technology():
    result = kit_call("kit::grid")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "0.005"


def test_kit_not_installed_fails():
    result = kit_call("kit::least_size nfet_01v8 nokit")
    assert result.returncode != 0
    assert "nokit is not installed" in result.stderr


def test_missing_pdk_root_fails():
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run(["tclsh", "sizing/euclase.tcl", "size", "-output", os.devnull], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


def test_missing_model_file_fails(tmp_path):
    (tmp_path / "sky130A" / "libs.tech").mkdir(parents=True)
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = kit_call("kit::least_size nfet_01v8", env)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_unknown_device_fails():
    result = kit_call("kit::least_size nfet_g5v0d10v5")
    assert result.returncode != 0
    assert "no model bins known" in result.stderr


# ----------------------------- sizes ------------------------------

@pytest.mark.parametrize("command, committed", [
    (["tclsh", "sizing/netlist.tcl", "cells/bitcell9t.sizes.tcl"], "cells/bitcell9t.spice"),
])
def test_committed_file_matches_generator(tmp_path, command, committed):
    output = tmp_path / "generated"
    result = subprocess.run([*command, str(output)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (ROOT / committed).read_text()


def test_sizes_sit_on_grid_and_read_devices_wide_enough():
    script = ("source sizing/netlist.tcl\n"
              "dict for {device size} [netlist::read_sizes cells/bitcell9t.sizes.tcl] {\n"
              "    puts \"$device [dict get $size kind] [dict get $size w] [dict get $size l]\"\n"
              "}\n")
    result = tcl(script)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 9
    for line in lines:
        device, kind, width, length = line.split()
        for value in (float(width), float(length)):
            assert abs(value / 0.005 - round(value / 0.005)) < 1e-6, line
        assert float(width) >= 0.42 and float(length) >= 0.15, line
        if device in ("M8", "M9"):
            assert float(width) >= 0.84, line


def test_narrow_read_device_refused(tmp_path):
    script = ("source sizing/euclase.tcl\n"
              "set sizes [netlist::read_sizes cells/bitcell9t.sizes.tcl]\n"
              f"size::write {tmp_path / 'sizes.tcl'} [size::set_group $sizes read 0.835 1.0]\n")
    result = tcl(script)
    assert result.returncode != 0
    assert "at least 0.84 um wide" in result.stderr


# ---------------------------- netlist -----------------------------

def test_netlist_port_order():
    text = (ROOT / "cells" / "bitcell9t.spice").read_text()
    subckt = [line for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert subckt == [".subckt bitcell9t WWL WBL WBLB RWL RBL FTRR FTRW VDD VSS Q QB"]


def test_read_stack_order():
    text = (ROOT / "cells" / "bitcell9t.spice").read_text()
    devices = {line.split()[0]: line.split()[1:5] for line in text.splitlines() if line.startswith("XM")}
    assert devices["XM9"] == ["RBL", "QB", "Y", "VSS"]
    assert devices["XM8"] == ["Y", "RWL", "FTRR", "VSS"]


@pytest.mark.parametrize("case, message", [
    ("sizes_missing_width.tcl", "M6 has no w"),
    ("sizes_garbled.tcl", "sizes_garbled.tcl"),
    ("sizes_negative_length.tcl", "bad size"),
])
def test_bad_sizes_file_fails(tmp_path, case, message):
    result = subprocess.run(["tclsh", "sizing/netlist.tcl", str(CASES / case), str(tmp_path / "out.spice")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_sizes_file_fails(tmp_path):
    result = subprocess.run(["tclsh", "sizing/netlist.tcl", str(tmp_path / "none.tcl"), str(tmp_path / "out.spice")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
