# ------------------------------------------------------------------
# test_column.py   cim_column netlist and its port list
# ------------------------------------------------------------------

import re
import tomllib

from conftest import ROOT, subcircuits

CELLS = ["cim_array", "cim_replica", "cim_converter", "cim_column"]
KIT = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}


def joined(path):
    """The text of a netlist with its continuation lines joined"""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return "\n".join(lines)


def ports():
    """Port lists of every .subckt of the column's cells"""
    result = {}
    for cell in CELLS:
        for line in joined(ROOT / "cells" / f"{cell}.spice").splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                result[words[1]] = words[2:]
    return result


def column():
    return subcircuits(joined(ROOT / "cells" / "cim_column.spice"))


# ---------------------------- structure ---------------------------


def test_ports_match_the_configuration():
    config = tomllib.loads((ROOT / "signoff" / "cim_column.toml").read_text())
    declared = {cell["name"]: cell["ports"].split() for cell in config["cell"]}
    assert ports()["cim_column"] == declared["cim_column"]
    expected = [f"IN{i}" for i in range(16)] + [f"ROW{i}" for i in range(16)]
    expected += ["D", "WCLK", "PRE", "START", "STANDBY"] + [f"D{i}" for i in range(7)]
    expected += ["DONE", "VDD", "VSS"]
    assert declared["cim_column"] == expected


def test_one_instance_of_each_cell_with_every_port():
    known = ports()
    instances = column()["cim_column"]
    used = sorted(words[-1] for words in instances)
    assert used == sorted(["cim_array", "cim_replica", "cim_converter", "cim_column_control"])
    for words in instances:
        nodes = [word for word in words[1:-1] if "=" not in word]
        assert len(nodes) == len(known[words[-1]]), words


def test_column_shares_rbl_footer_and_window():
    by_cell = {words[-1]: words for words in column()["cim_column"]}
    known = ports()

    def net(cell, port):
        return by_cell[cell][1 + known[cell].index(port)]

    assert net("cim_array", "RBL") == net("cim_converter", "RBL") == "RBL"
    assert net("cim_array", "FTRR") == net("cim_replica", "FTRR") == net("cim_converter", "FTR")
    assert net("cim_array", "WINBUF") == net("cim_replica", "WINBUF") == net("cim_column_control", "WINBUF")
    assert net("cim_column_control", "CONV") == net("cim_converter", "CONV")
    assert net("cim_column_control", "TRIP") == net("cim_converter", "TRIP")
    for port in ["PRE", "START", "STANDBY"]:
        assert net("cim_column_control", port) == port


def test_control_holds_only_kit_devices():
    for words in column()["cim_column_control"]:
        nodes = [word for word in words if "=" not in word]
        assert nodes[-1] in KIT, words
        assert len(nodes) == 6, words
        sizes = dict(word.split("=") for word in words if "=" in word)
        assert set(sizes) == {"w", "l"}, words


def test_no_multiplier_on_own_cells():
    text = joined(ROOT / "cells" / "cim_column.spice")
    assert not re.search(r"(?i)\bm\s*=", text)
