# ------------------------------------------------------------------
# test_array.py   cim_array netlist and the decks of its benches
# ------------------------------------------------------------------

import re

import pytest

from conftest import ROOT, subcircuits, tclsh

ARRAY = ROOT / "cells" / "cim_array.spice"
KIT = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
OWN = {"bitcell9t", "wwl_driver", "cim_array_control", "cim_footer", "cim_rwl_switch", "cim_rbl", "cim_write_driver"}


# ---------------------------- generated ---------------------------


def test_committed_netlist_is_current(tmp_path):
    output = tmp_path / "cim_array.spice"
    result = tclsh(ROOT / "cells" / "cim_array.tcl", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == ARRAY.read_text()


def test_committed_decks_are_current(tmp_path):
    result = tclsh(ROOT / "benches" / "array_decks.tcl", tmp_path)
    assert result.returncode == 0, result.stderr
    for deck in ("pattern.sp", "standby_wake.sp", "linearity.sp"):
        assert (tmp_path / deck).read_text() == (ROOT / "benches" / deck).read_text(), deck


def test_generator_refuses_extra_arguments(tmp_path):
    result = tclsh(ROOT / "cells" / "cim_array.tcl", tmp_path / "a.spice", tmp_path / "b.spice")
    assert result.returncode == 2
    assert "usage" in result.stderr


# ---------------------------- structure ---------------------------


def test_only_kit_devices_and_own_cells():
    cells = subcircuits(ARRAY.read_text())
    for name, lines in cells.items():
        for words in lines:
            nodes = [word for word in words if "=" not in word]
            assert nodes[-1] in KIT | OWN, (name, words)
            if nodes[-1] in KIT:
                assert len(nodes) == 6, (name, words)
            assert not any(word.lower().startswith("m=") for word in words), (name, words)


def test_rows_and_dummy_rows():
    cells = subcircuits(ARRAY.read_text())
    rows = [words for words in cells["cim_array"] if words[-1] == "bitcell9t"]
    assert len(rows) == 18
    active = {words[0]: words for words in rows if re.fullmatch(r"XROW\d+", words[0])}
    assert sorted(active) == sorted(f"XROW{i}" for i in range(16))
    for i in range(16):
        assert active[f"XROW{i}"][1:12] == [
            f"WWL{i}", "WBL", "WBLB", f"RWL{i}", "RBL", "FTRR", "FTRW", "VDD", "VSS", f"Q{i}", f"QB{i}"]

    # never written or read, weight zero held by QB at VSS
    for name in ("XDUMMYB", "XDUMMYT"):
        words = next(words for words in rows if words[0] == name)
        assert words[1:12] == ["VSS", "WBL", "WBLB", "VSS", "RBL", "FTRR", "FTRW", "VDD", "VSS", "VDD", "VSS"]


def test_every_row_has_its_own_driver_and_switch():
    cells = subcircuits(ARRAY.read_text())
    top = cells["cim_array"]
    for i in range(16):
        driver = next(words for words in top if words[0] == f"XWWL{i}")
        switch = next(words for words in top if words[0] == f"XSW{i}")
        assert driver[1:4] == [f"ROW{i}", "WCLKI", f"WWL{i}"]
        assert switch[1:4] == [f"IN{i}", "WINBUF", f"RWL{i}"]


@pytest.mark.parametrize("device", ["XTN", "XTP", "XDN", "XDP"])
def test_spare_load_matches_the_row(device):
    # the switch to the copy of the RWL load is the same size as the
    # switch to RWL, so WINBUF sees one load for each row at any count
    lines = subcircuits(ARRAY.read_text())["cim_rwl_switch"]
    sizes = {words[0]: [word for word in words if "=" in word] for words in lines}
    partner = {"XTN": "XDN", "XTP": "XDP", "XDN": "XTN", "XDP": "XTP"}[device]
    assert sizes[device] == sizes[partner]
    load = dict(word.split("=") for word in sizes["XDLOAD"])
    row = re.search(r"XM8\s.*\sw=(\S+) l=(\S+)", (ROOT / "cells" / "bitcell9t.spice").read_text())
    assert (float(load["w"]), float(load["l"])) == (float(row.group(1)), float(row.group(2)))


# --------------------------- cross-check --------------------------

# pattern.txt of the pattern bench at tt on the schematic of cim_array
# and cim_replica (signoff spec run, 2026-12-24). weight_spread and
# pattern_errors are worked out here from the printed drops, apart from
# pattern.tcl.
RUN = ROOT / "tests" / "cases" / "array_run_pattern_tt.txt"


def test_run_against_hand_calculation(tmp_path):
    drops, masks = {}, {}
    for line in RUN.read_text().splitlines()[1:]:
        name, value = (word.strip() for word in line.split("="))
        if name.startswith("drop_"):
            drops[name[5:]] = float(value)
        elif name.startswith("mask_"):
            masks[name[5:]] = int(value)

    rows = [drops[f"row_{i}"] - drops["ref"] for i in range(16)]
    mean = sum(rows) / 16
    weights = [row / mean for row in rows]
    spread = max(weights) - min(weights)
    per_count = (drops["full"] - drops["ref"]) / 16
    misses = []
    for read, mask in masks.items():
        count = (drops[read] - drops["pattern_idle"]) / per_count
        expected = sum(weights[i] for i in range(16) if mask >> i & 1)
        misses.append(abs(count - expected))

    text = RUN.read_text()
    result = tclsh(ROOT / "benches" / "pattern.tcl", RUN)
    assert result.returncode == 0, result.stderr
    figures = dict(
        (name.strip(), float(value)) for name, value in (line.split("=") for line in result.stdout.splitlines()))
    assert figures["weight_spread"] == pytest.approx(spread, abs=1e-4)
    assert figures["pattern_errors"] == sum(miss > 0.5 for miss in misses) == 0
    assert figures["pattern_worst_counts"] == pytest.approx(max(misses), abs=1e-4)

    # the same file with set_3 taken one row short, as a swapped WWL
    # leaves it, must give one error
    short = text.replace(
        f"drop_set_3 = {drops['set_3']:g}", f"drop_set_3 = {drops['set_3'] - per_count:.6g}")
    assert short != text
    path = tmp_path / "pattern.txt"
    path.write_text(short)
    result = tclsh(ROOT / "benches" / "pattern.tcl", path)
    assert result.returncode == 0, result.stderr
    assert "pattern_errors = 1" in result.stdout
