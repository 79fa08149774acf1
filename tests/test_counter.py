# ------------------------------------------------------------------
# test_counter.py   count errors and states of counter.tcl
# ------------------------------------------------------------------

import os
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT, figures_of, tcl, tclsh

SCRIPT = ROOT / "benches" / "counter.tcl"
DECK = ROOT / "benches" / "counter.sp"
CONVERTER = ROOT / "cells" / "cim_converter.spice"

# ------------------------- synthetic traces -----------------------
# The traces are written by cases/counter_traces.tcl. START is high to
# 4 us, CK falls every 10 us from 10 us and rises half-way, and each
# read holds the expected code (127, then 126 down to 0, then 127)
# unless the case changes it. Levels are fractions of the supply.
#
#   case            change                                   errors
#   one_wrong       read 40 holds 86 in place of 87          1
#   stuck_bit       bit 3 at 0 everywhere                    65
#   mid_level       read 60, bit 2 at 0.5                    1
#   inside_levels   read 20, bit 0 at 0.81; read 21 at 0.19  0
#   past_levels     read 20, bit 0 at 0.79; read 21 at 0.21  2
#   supply_column   read 30, bit 0 at 0.756 of 0.45 V        1
#
# In supply_column the bit is 0.34 V, a one on a fixed 0.4 V supply.

READS = 129


def expected_codes():
    return [(127 - read) % 128 for read in range(READS)]


def measure(path):
    result = tclsh(SCRIPT, path)
    if result.returncode != 0:
        pytest.fail(f"counter.tcl failed on {path}: {result.stderr.strip()}")
    return figures_of(result.stdout)


def test_clean_count():
    figures = measure(CASES / "counter_clean.txt")
    assert figures == {"counter_errors": 0, "counter_states": 128, "counter_reads": READS}


@pytest.mark.parametrize(
    "case, errors, states",
    [
        ("one_wrong", 1, 127),
        ("mid_level", 1, 127),
        ("inside_levels", 0, 128),
        ("past_levels", 2, 126),
        ("supply_column", 1, 127),
    ],
)
def test_wrong_reads(case, errors, states):
    figures = measure(CASES / f"counter_{case}.txt")
    assert figures["counter_errors"] == errors
    assert figures["counter_states"] == states
    assert figures["counter_reads"] == READS


def test_stuck_bit():
    codes = expected_codes()
    errors = sum(1 for code in codes if code & 8)
    assert errors == 65
    figures = measure(CASES / "counter_stuck_bit.txt")
    assert figures["counter_errors"] == errors
    assert figures["counter_states"] == len({code & ~8 for code in codes})


def test_trace_from_signoff_dir(tmp_path):
    shutil.copy(CASES / "counter_one_wrong.txt", tmp_path / "counter.txt")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(["tclsh", SCRIPT], capture_output=True, text=True, cwd=ROOT, env=env)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == measure(CASES / "counter_one_wrong.txt")


# --------------------------- bad input ----------------------------


@pytest.mark.parametrize(
    "case, message",
    [
        ("no_such_trace", "no such file"),
        ("empty", "is empty"),
        ("header_only", "holds 0 samples"),
        ("missing_column", "header is 'time v(ck) v(start) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)'"),
        ("garbled", "line 200: not a number: 4.000000l-01"),
        ("few_edges", "127 falling CK edges after START give 128 reads, fewer than 129"),
        ("start_high", "START never falls"),
    ],
)
def test_bad_trace_fails(case, message):
    path = CASES / f"counter_{case}.txt"
    assert path.exists() == (case != "no_such_trace")
    result = tclsh(SCRIPT, path)
    assert result.returncode == 1
    assert "=" not in result.stdout
    assert message in result.stderr


def test_committed_traces_are_current(tmp_path):
    result = tclsh(CASES / "counter_traces.tcl", tmp_path)
    assert result.returncode == 0, result.stderr
    for path in sorted(tmp_path.glob("counter_*.txt")):
        assert path.read_text() == (CASES / path.name).read_text(), path.name


# ---------------------------- ngspice -----------------------------
# One run of the deck at tt on the converter as committed, through
# sizing/spice.tcl, in a folder of its own.

RUN = r"""
source [file join $root sizing kit.tcl]
source [file join $root sizing spice.tcl]
source [file join $root benches counter.tcl]
set body [spice::body [file join $root benches counter.sp]]
spice::prepare $folder $body tt includes [list [file join $root cells cim_converter.spice]]
spice::run_all [list $folder] 1
dict for {name value} [counter::measure [file join $folder counter.txt]] {
    puts "$name = $value"
}
"""


def test_counts_every_state_at_tt(tmp_path):
    # A missing converter netlist fails here rather than skipping the case.
    assert CONVERTER.exists(), f"{CONVERTER} is missing"
    folder = tmp_path / "counter_tt"
    script = f"set root {{{ROOT}}}\nset folder {{{folder}}}\n{RUN}"
    result = tcl(script, timeout=600)
    log = folder / "run.log"
    assert result.returncode == 0, result.stderr + (log.read_text(errors="replace") if log.exists() else "")
    figures = figures_of(result.stdout)
    assert figures["counter_errors"] == 0
    assert figures["counter_states"] == 128
    assert figures["counter_reads"] == READS
