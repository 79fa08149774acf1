# ------------------------------------------------------------------
# test_mismatch.py   threshold mismatch sigma from the kit's models
# ------------------------------------------------------------------

import math
import os
import pathlib
import re
import shutil
import statistics

import pytest

import conftest

# Matching constants and geometry factors as the kit states them, in um
NFET_MATCHING = 3.356e-3
PFET_MATCHING = 5.856e-3
SEEDS = [3, 5, 7, 11]
INSTANCES = 10


def tcl(script, env=None, timeout=120):
    return conftest.tcl(f"source sizing/mismatch.tcl\n{script}", env=env, timeout=timeout)


def sigma(device, w, l):
    result = tcl(f"puts [mismatch::sigma_vth {device} {w} {l}]")
    assert result.returncode == 0, result.stderr
    return float(result.stdout)


def nfet_by_hand(w, l):
    geometry = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return NFET_MATCHING * geometry / math.sqrt(w * l)


def pfet_by_hand(w, l):
    return PFET_MATCHING / math.sqrt(w * l)


def kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A"


def fails(result, message):
    assert result.returncode != 0
    assert result.stderr.startswith("mismatch:"), result.stderr
    assert message in result.stderr, result.stderr


# ------------------------- hand calculation -----------------------


@pytest.mark.parametrize("device, w, l, by_hand", [
    ("nfet_01v8", 0.42, 0.22, nfet_by_hand),
    ("nfet_01v8", 1.00, 0.50, nfet_by_hand),
    ("pfet_01v8", 0.42, 0.35, pfet_by_hand),
    ("pfet_01v8", 1.26, 1.00, pfet_by_hand),
])
def test_sigma_by_hand(device, w, l, by_hand):
    assert sigma(device, w, l) == pytest.approx(by_hand(w, l), rel=1e-6)


def test_least_nfet_range():
    assert 0.030 < sigma("nfet_01v8", 0.42, 0.22) < 0.040


# The nfet's geometry factor triples its sigma at this size
def test_geometry_factor():
    assert sigma("nfet_01v8", 0.42, 0.22) > 2 * NFET_MATCHING / math.sqrt(0.42 * 0.22)
    assert sigma("pfet_01v8", 0.42, 0.22) == pytest.approx(PFET_MATCHING / math.sqrt(0.42 * 0.22), rel=1e-6)


# Sizes by rising area, asked for in both orders from one process
@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_sigma_falls_with_area(device):
    sizes = [(0.42, 0.15), (0.42, 0.22), (0.84, 0.50), (1.26, 1.00)]
    calls = sizes + sizes[::-1]
    script = "\n".join(f"puts [mismatch::sigma_vth {device} {w} {l}]" for w, l in calls)
    result = tcl(script)
    assert result.returncode == 0, result.stderr
    values = [float(line) for line in result.stdout.split()]
    rising, falling = values[:len(sizes)], values[len(sizes):][::-1]
    assert rising == falling
    assert all(small > large for small, large in zip(rising, rising[1:])), rising


# --------------------------- expression ---------------------------


def nfet_block(text):
    start = re.search(r"^\.subckt\s+sky130_fd_pr__nfet_01v8\s", text, re.M)
    end = re.search(r"^\.ends\s+sky130_fd_pr__nfet_01v8\s*$", text[start.start():], re.M)
    return start.start(), start.start() + end.end()


def test_expression_sources():
    script = ("set found [mismatch::expression nfet_01v8]\n"
              "foreach key {file library section draws delvto} { puts [dict get $found $key] }\n"
              "foreach name {sw_mm_vth0_sky130_fd_pr__nfet_01v8 mc_mm_switch mismatch_factor} {\n"
              "    puts [dict get $found parameters $name file]\n"
              "    puts [dict get $found parameters $name value]\n"
              "}\n"
              "puts [dict get $found coefficients]\n")
    result = tcl(script)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:4] == ["libs.tech/combined/continuous/models_fet.spice",
                         "libs.tech/combined/sky130.lib.spice", "tt_mm", "1"]

    # the delvto as the kit's file writes it
    text = (kit() / "libs.tech" / "combined" / "continuous" / "models_fet.spice").read_text()
    start, end = nfet_block(text)
    (written,) = re.findall(r"^\+\s*delvto\s*=\s*\{([^}]*)\}", text[start:end], re.M)
    assert lines[4] == written

    assert lines[5] == "libs.tech/combined/continuous/models_global.spice"
    assert float(lines[6]) == NFET_MATCHING
    assert lines[7:11] == ["libs.tech/combined/sky130.lib.spice", "1.0"] * 2
    assert lines[11].split() == ["sw_mm_vth0_sky130_fd_pr__nfet_01v8", str(NFET_MATCHING)]


# ----------------------------- ngspice ----------------------------
# Ten devices in each of four mismatch runs give forty draws. The
# sample sigma of forty draws is within 11 % of the true one at one
# standard error, so 30 % is the bound.


def test_sigma_against_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH, the cross-check cannot run"
    device = "@m.x{k}.msky130_fd_pr__nfet_01v8[{name}]"
    lines = ["vd d 0 0.4", "vg g 0 0.2"]
    lines += [f"x{k} d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.22" for k in range(INSTANCES)]
    lines += [".control", "op"]
    for k in range(INSTANCES):
        for name in ("delvto", "vth"):
            lines += [f"let {name}_{k} = {device.format(k=k, name=name)}", f"print {name}_{k}"]
    lines += [".endc"]
    names = " ".join(f"{name}_{k}" for k in range(INSTANCES) for name in ("delvto", "vth"))
    script = (f"source sizing/spice.tcl\n"
              f"set body {{{chr(10).join(lines)}}}\n"
              "set folders {}\n"
              f"foreach seed {{{' '.join(map(str, SEEDS))}}} {{\n"
              f"    lappend folders [spice::prepare [file join {{{tmp_path}}} seed_$seed] $body tt seed $seed]\n"
              "}\n"
              f"spice::run_all $folders {len(SEEDS)}\n"
              "foreach folder $folders {\n"
              f"    dict for {{name value}} [spice::expect $folder {{{names}}}] {{ puts \"$name $value\" }}\n"
              "}\n"
              "puts \"sigma [mismatch::sigma_vth nfet_01v8 0.42 0.22]\"\n")
    result = tcl(script, timeout=60)
    assert result.returncode == 0, result.stderr

    shifts, thresholds = [], []
    computed = None
    for line in result.stdout.splitlines():
        name, value = line.split()
        if name == "sigma":
            computed = float(value)
        elif name.startswith("delvto_"):
            shifts.append(float(value))
        elif name.startswith("vth_"):
            thresholds.append(float(value))
        else:
            pytest.fail(f"unparsed line: {line}")
    assert computed is not None
    assert len(shifts) == len(thresholds) == len(SEEDS) * INSTANCES
    assert len(set(shifts)) == len(shifts), "two draws are equal, the seeds did not take"

    # the whole shift lands on the threshold
    offsets = [vth - shift for vth, shift in zip(thresholds, shifts)]
    assert max(offsets) - min(offsets) < 1e-5

    assert statistics.stdev(shifts) == pytest.approx(computed, rel=0.30)


# ----------------------------- failures ---------------------------


@pytest.mark.parametrize("script, message", [
    ("mismatch::sigma_vth nfet_g5v0d10v5 0.42 0.50", "unknown device nfet_g5v0d10v5"),
    ("mismatch::expression nfet_g5v0d10v5", "unknown device nfet_g5v0d10v5"),
    ("mismatch::sigma_vth nfet_01v8 0 0.22", "width '0' is not a positive number"),
    ("mismatch::sigma_vth nfet_01v8 0.42 -1", "length '-1' is not a positive number"),
    ("mismatch::sigma_vth nfet_01v8 abc 0.22", "width 'abc' is not a positive number"),
    ("mismatch::sigma_vth pfet_01v8 0.42 nan", "length 'nan' is not a positive number"),
    ("mismatch::sigma_vth nfet_01v8 0.42 0.22 nokit", "nokit is not installed"),
])
def test_bad_arguments(script, message):
    fails(tcl(script), message)


def test_without_pdk_root():
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    fails(tcl("mismatch::sigma_vth nfet_01v8 0.42 0.22", env=env), "PDK_ROOT is not set")


# Copy of the model tree with links to every file left as it is
def damaged_kit(tmp_path, edits=None, missing=()):
    edits = edits or {}
    source = kit() / "libs.tech" / "combined"
    copy = tmp_path / "sky130A" / "libs.tech" / "combined"
    (copy / "continuous").mkdir(parents=True)
    for entry in source.iterdir():
        if entry.name == "continuous":
            continue
        if entry.name in edits:
            (copy / entry.name).write_text(edits[entry.name](entry.read_text()))
        else:
            (copy / entry.name).symlink_to(entry)
    for entry in (source / "continuous").iterdir():
        name = "continuous/" + entry.name
        if name in missing:
            continue
        if name in edits:
            (copy / name).write_text(edits[name](entry.read_text()))
        else:
            (copy / name).symlink_to(entry)
    return dict(os.environ, PDK_ROOT=str(tmp_path))


def in_nfet(edit):
    def apply(text):
        start, end = nfet_block(text)
        block = edit(text[start:end])
        assert block != text[start:end], "the edit changed nothing"
        return text[:start] + block + text[end:]
    return apply


def replace(old, new):
    def apply(text):
        assert old in text, old
        return text.replace(old, new)
    return apply


def in_section(section, edit):
    def apply(text):
        start = text.index(f".lib {section}\n")
        end = text.index(f".endl {section}\n", start)
        return text[:start] + edit(text[start:end]) + text[end:]
    return apply


FET = "continuous/models_fet.spice"
GLOBAL = "continuous/models_global.spice"
LIBRARY = "sky130.lib.spice"


@pytest.mark.parametrize("edits, missing, message", [
    ({FET: in_nfet(lambda block: "")}, (), "no subcircuit sky130_fd_pr__nfet_01v8"),
    ({FET: in_nfet(replace("*AGAUSS(0,1.0,1)", ""))}, (), "has no AGAUSS term"),
    ({FET: in_nfet(replace("mismatch_factor*MC_MM_SWITCH", "mismatch_factor*mm_scale*MC_MM_SWITCH"))}, (),
     "cannot resolve mm_scale"),
    ({FET: in_nfet(replace("/sqrt(l*w*mult)", "/sqrt(l*w*mult-1)"))}, (), "does not evaluate to a finite number"),
    ({GLOBAL: replace("sw_mm_vth0_sky130_fd_pr__nfet_01v8 =", "sw_mm_vth0_sky130_fd_pr__nfet_01v8_old =")}, (),
     "cannot resolve sw_mm_vth0_sky130_fd_pr__nfet_01v8"),
    ({GLOBAL: lambda text: text + "\n.param mismatch_factor = 2\n"}, (), "mismatch_factor is defined differently"),
    ({LIBRARY: in_section("tt_mm", replace(".param mismatch_factor=1\n", ""))}, (), "cannot resolve mismatch_factor"),
    ({LIBRARY: in_section("tt_mm", replace(".param MC_MM_SWITCH=1\n", ".param MC_MM_SWITCH=0\n"))}, (),
     "switches mismatch off"),
    ({}, (FET,), "cannot read"),
])
def test_damaged_kit(tmp_path, edits, missing, message):
    env = damaged_kit(tmp_path, edits, missing)
    fails(tcl("puts [mismatch::sigma_vth nfet_01v8 0.42 0.22]", env=env), message)


# The same copy with nothing changed gives the kit's own figure
def test_undamaged_copy(tmp_path):
    env = damaged_kit(tmp_path)
    result = tcl("puts [mismatch::sigma_vth nfet_01v8 0.42 0.22]", env=env)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(nfet_by_hand(0.42, 0.22), rel=1e-6)
