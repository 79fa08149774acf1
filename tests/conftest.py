# ------------------------------------------------------------------
# conftest.py   shared ngspice runs of the cell tests
# ------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "tests"
SETTLE_TRACES = ROOT / "build" / "tests-traces"
JOBS = 4


# ------------------------------ runs ------------------------------
# Every run is prepared by sizing/spice.tcl in a folder of its own under
# build/tests, and all of them go through one spice::run_all.

HARNESS = r"""
set root [lindex $argv 0]
set build [lindex $argv 1]
set jobs [lindex $argv 2]
source [file join $root benches write_trip.tcl]
source [file join $root benches leak_devices.tcl]
source [file join $root benches write_settle.tcl]
source [file join $root benches converter.tcl]

set cell [file join $root cells bitcell9t.spice]
set sizes_path [file join $root cells bitcell9t.sizes.tcl]
set cases [file join $root tests cases]
set static [spice::body [file join $root benches cell_static.sp]]
set vtc [spice::body [file join $root benches cell_vtc.sp]]

# sizes of the real cell as parameters of the test cell
set sizes {}
dict for {device size} [netlist::read_sizes $sizes_path] {
    set name [string tolower $device]
    dict set sizes w_$name [dict get $size w]
    dict set sizes l_$name [dict get $size l]
}
set nowrite [file join $cases bitcell9t_nowrite.spice]
set old_stack [file join $cases bitcell9t_rwl_at_rbl.spice]

set folders [dict create]
dict set folders static_tt [spice::prepare [file join $build static_tt] $static tt includes [list $cell]]
dict set folders vtc_tt [spice::prepare [file join $build vtc_tt] $vtc tt includes [list $cell]]
dict set folders static_tt_low_gmin [spice::prepare [file join $build static_tt_low_gmin] $static tt includes [list $cell] gmin 1e-18]
dict set folders write_trip_tt [write_trip::prepare [file join $build write_trip_tt] $cell]
dict set folders leak_devices_tt [leak_devices::prepare [file join $build leak_devices_tt] $sizes_path]
dict set folders static_nowrite [spice::prepare [file join $build static_nowrite] $static tt includes [list $nowrite] params $sizes]
dict set folders static_rwl_at_rbl [spice::prepare [file join $build static_rwl_at_rbl] $static tt includes [list $old_stack] params $sizes]
dict set folders write_trip_nowrite [write_trip::prepare [file join $build write_trip_nowrite] $nowrite params $sizes]
# The tail M7 at the longest length the kit accepts at ss, and beyond it
foreach {run case} {static_tail_longest_ss sizes_tail_longest.tcl static_tail_outside_kit_ss sizes_tail_outside_kit.tcl} {
    set tail [file join $build cells $run.spice]
    file mkdir [file dirname $tail]
    netlist::write $tail [netlist::read_sizes [file join $cases $case]]
    dict set folders $run [spice::prepare [file join $build $run] $static ss includes [list $tail]]
}
# converter at tt, held levels of counts 0, 8 and 16
set converter [file join $root cells cim_converter.spice]
dict set folders converter_tt [spice::prepare [file join $build converter_tt] [spice::body [file join $root benches converter.sp]] tt includes [list $converter]]
foreach order {first last} {
    set resistor [file join $cases resistor_worst_$order.spice]
    dict set folders static_resistor_$order [spice::prepare [file join $build static_resistor_$order] $static tt includes [list $resistor]]
}

if {[catch {spice::run_all [dict values $folders] $jobs} message]} {
    puts "note $message"
}

# An error line voids a run even where ngspice carried on, and so does
# a settling trace that write_settle.tcl cannot read
set settle_runs {static_tt static_tt_low_gmin static_nowrite}
dict for {run folder} $folders {
    if {$folder in $spice::failures} {
        puts "failed $run ngspice exited with an error, see [file join $folder run.log]"
        continue
    }
    if {[catch {spice::collect $folder} figures]} {
        puts "failed $run [string map {\n { }} $figures]"
        continue
    }
    if {$run in $settle_runs} {
        if {[catch {write_settle::measure [file join $folder write_settle.txt]} settle]} {
            puts "failed $run [string map {\n { }} $settle]"
            continue
        }
        set figures [dict merge $figures $settle]
    }
    if {$run eq "converter_tt"} {
        if {[catch {converter::measure [file join $folder converter.txt]} codes]} {
            puts "failed $run [string map {\n { }} $codes]"
            continue
        }
        set figures [dict merge $figures $codes]
    }
    puts "folder $run $folder"
    dict for {name value} $figures {
        puts "figure $run $name $value"
    }
}
"""


class Run:
    """Figures of one ngspice run, or the reason it gave none."""

    def __init__(self, name):
        self.name = name
        self.folder = None
        self.figures = {}
        self.failure = None

    def __getitem__(self, key):
        if self.failure:
            pytest.fail(f"run {self.name} failed: {self.failure}")
        if key not in self.figures:
            pytest.fail(f"run {self.name} printed no {key}")
        return self.figures[key]


class Runs(dict):
    def __missing__(self, name):
        pytest.fail(f"the harness reported nothing of run {name}")


def tcl(script, env=None, timeout=120):
    """Run a Tcl script from stdin; its error becomes exit code 1."""
    # tclsh exits 0 after an error in a script read from stdin, so the
    # script is caught and its error turned into an exit code
    wrapped = f"if {{[catch {{\n{script}\n}} message]}} {{ puts stderr $message; exit 1 }}\n"
    return subprocess.run(["tclsh"], input=wrapped, text=True, capture_output=True,
                          cwd=ROOT, env=env, timeout=timeout)


def tclsh(*arguments):
    command = ["tclsh", *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


@pytest.fixture(scope="session")
def runs():
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    harness = BUILD / "harness.tcl"
    harness.write_text(HARNESS)
    result = tclsh(harness, ROOT, BUILD, JOBS)
    if result.returncode != 0:
        pytest.fail(f"harness failed:\n{result.stdout}\n{result.stderr}")

    table = Runs()
    for line in result.stdout.splitlines():
        kind, _, rest = line.partition(" ")
        if kind == "note":
            continue
        name, _, rest = rest.partition(" ")
        run = table.setdefault(name, Run(name))
        if kind == "failed":
            run.failure = rest
        elif kind == "folder":
            run.folder = pathlib.Path(rest)
        elif kind == "figure":
            key, value = rest.split(" ", 1)
            run.figures[key] = float(value)
        else:
            pytest.fail(f"harness printed an unknown line: {line}")
    return table


def subcircuits(text):
    """Instance lines of every .subckt, keyed by its name"""
    result = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            result[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "Xx":
            result[name].append(words)
    return result


def figures_of(text):
    """Lines 'name = number' as a dict; any other line is an error."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ValueError(f"unparsed line: {line!r}")
        figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise ValueError("no figures")
    return figures


@pytest.fixture
def hsnm():
    """Figures of benches/hsnm.tcl on one VTC file."""

    def measure(path):
        result = tclsh(ROOT / "benches" / "hsnm.tcl", path)
        if result.returncode != 0:
            pytest.fail(f"hsnm.tcl failed on {path}: {result.stderr.strip()}")
        return figures_of(result.stdout)

    return measure


# ------------------------- settling traces ------------------------


@pytest.fixture(scope="session")
def settle_traces():
    """Folder of the synthetic traces of write_settle.tcl."""
    if SETTLE_TRACES.exists():
        shutil.rmtree(SETTLE_TRACES)
    SETTLE_TRACES.mkdir(parents=True)
    result = tclsh(CASES / "write_settle_traces.tcl", SETTLE_TRACES)
    if result.returncode != 0:
        pytest.fail(f"write_settle_traces.tcl failed:\n{result.stderr}")
    return SETTLE_TRACES
