# ------------------------------------------------------------------
# test_replica.py   cim_replica netlist
# ------------------------------------------------------------------

import re

import pytest

from conftest import ROOT, subcircuits, tclsh

REPLICA = ROOT / "cells" / "cim_replica.spice"
ARRAY = ROOT / "cells" / "cim_array.spice"
KIT = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
OWN = {"cim_replica_switch"}


def read_stack():
    """W and L of M9 and M8 of the cell"""
    text = (ROOT / "cells" / "bitcell9t.spice").read_text()
    sizes = {}
    for device in ("M9", "M8"):
        match = re.search(rf"X{device}\s.*\sw=(\S+) l=(\S+)", text)
        sizes[device] = (float(match.group(1)), float(match.group(2)))
    return sizes


def size(words):
    values = dict(word.split("=") for word in words if "=" in word)
    return float(values["w"]), float(values["l"])


# ---------------------------- generated ---------------------------


def test_committed_netlist_is_current(tmp_path):
    output = tmp_path / "cim_replica.spice"
    result = tclsh(ROOT / "cells" / "cim_replica.tcl", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == REPLICA.read_text()


def test_generator_refuses_extra_arguments(tmp_path):
    result = tclsh(ROOT / "cells" / "cim_replica.tcl", tmp_path / "a.spice", tmp_path / "b.spice")
    assert result.returncode == 2
    assert "usage" in result.stderr


# ---------------------------- structure ---------------------------


def test_only_kit_devices_and_own_cells():
    for name, lines in subcircuits(REPLICA.read_text()).items():
        for words in lines:
            nodes = [word for word in words if "=" not in word]
            assert nodes[-1] in KIT | OWN, (name, words)
            if nodes[-1] in KIT:
                assert len(nodes) == 6, (name, words)
            assert not any(word.lower().startswith("m=") for word in words), (name, words)


def test_ports():
    header = next(line for line in REPLICA.read_text().splitlines() if line.startswith(".subckt cim_replica "))
    assert header.split()[2:] == ["START", "PRE", "STANDBY", "WINBUF", "FTRR", "VDD", "VSS"]


def test_switch_is_the_rows_switch():
    rows = subcircuits(ARRAY.read_text())["cim_rwl_switch"]
    replica = subcircuits(REPLICA.read_text())["cim_replica_switch"]
    assert replica == rows


def test_replica_stacks():
    # four full copies of the read stack, each with its own Y and its own
    # switch from WINBUF with IN at VDD, returned through FTRR
    top = subcircuits(REPLICA.read_text())["cim_replica"]
    stack = read_stack()
    for i in range(1, 5):
        m9 = next(words for words in top if words[0] == f"XM9_R{i}")
        m8 = next(words for words in top if words[0] == f"XM8_R{i}")
        switch = next(words for words in top if words[0] == f"XSW{i}")
        assert m9[1:5] == ["RRBL", "VDD", f"YR{i}", "VSS"]
        assert m8[1:5] == [f"YR{i}", f"RWLR{i}", "FTRR", "VSS"]
        assert switch[1:6] == ["VDD", "WINBUF", f"RWLR{i}", "VDD", "VSS"]
        assert size(m9) == stack["M9"]
        assert size(m8) == stack["M8"]
    assert not any(words[0] == "XM9_R5" for words in top)


def test_sense_stacks_match_the_load():
    # the detector trips at a ratio of like devices only if every sense
    # stack and the load stack are copies of the read stack
    top = subcircuits(REPLICA.read_text())["cim_replica"]
    stack = read_stack()
    sense = [words for words in top if re.fullmatch(r"XM9_S\d+", words[0])]
    assert len(sense) == 16
    for words in sense:
        assert words[1:3] == ["DN", "RRBL"]
        assert size(words) == stack["M9"]
    load = next(words for words in top if words[0] == "XM9_LOAD")
    assert load[1:3] == ["G", "VDD"]
    assert size(load) == stack["M9"]
    mirror = {words[0]: words for words in top if words[0] in ("XPD", "XPM")}
    assert size(mirror["XPD"]) == size(mirror["XPM"])
