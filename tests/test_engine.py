# ------------------------------------------------------------------
# test_engine.py   kit facts, sweeps and subthreshold fits
# ------------------------------------------------------------------

import math
import os
import shutil
import subprocess

import pytest

import conftest
from conftest import CASES, ROOT

ENGINE = ROOT / "build" / "tests-engine"
WINDOW = [round(0.01 * k, 3) for k in range(16)]
THERMAL = 0.025852


# The engine's script runs no command when it is sourced
def tcl(script):
    return conftest.tcl(f"source sizing/euclase.tcl\n{script}")


def engine(*arguments, env=None):
    return subprocess.run(["tclsh", "sizing/euclase.tcl", *map(str, arguments)], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=300)


def tcl_list(values):
    return "{" + " ".join(repr(float(value)) for value in values) + "}"


# --------------------------- one corner ---------------------------
# The tt sweep and its fits, run once for the session


@pytest.fixture(scope="session")
def tt():
    if ENGINE.exists():
        shutil.rmtree(ENGINE)
    result = engine("characterise", "-corners", "tt", "-jobs", 1, "-out", ENGINE / "sweeps")
    assert result.returncode == 0, result.stderr
    result = engine("fit", "-corners", "tt", "-out", ENGINE / "sweeps", "-tables", ENGINE / "fits")
    assert result.returncode == 0, result.stderr
    return ENGINE


def read_sweep(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = [[float(value) for value in line.split()] for line in lines[1:]]
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def read_table(path):
    rows = []
    names = None
    for line in path.read_text().splitlines():
        if line.startswith("# device"):
            names = line[1:].split()
        elif line.strip() and not line.startswith("#"):
            fields = line.split()
            rows.append({name: (value if name == "device" else float(value))
                         for name, value in zip(names, fields)})
    return rows


def row_of(rows, device, w, l):
    (row,) = [row for row in rows if row["device"] == device and row["w"] == w and row["l"] == l]
    return row


def current(sweep, which, tag, gate):
    index = round(gate / 0.01)
    return abs(sweep[f"i({which}_{tag})"][index])


# ---------------------------- kit facts ---------------------------


def test_kit_command():
    result = engine("kit")
    assert result.returncode == 0, result.stderr
    figures = dict(line.replace(" ", "").split("=") for line in result.stdout.splitlines())
    assert figures == {"nfet_01v8_w_min_um": "0.420", "nfet_01v8_l_min_um": "0.150",
                       "pfet_01v8_w_min_um": "0.420", "pfet_01v8_l_min_um": "0.150",
                       "grid_um": "0.005"}


def test_kit_not_installed():
    result = engine("kit", "-kit", "nokit")
    assert result.returncode == 1
    assert "nokit is not installed" in result.stderr


def test_kit_without_pdk_root():
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = engine("kit", env=env)
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr


def test_kit_without_library(tmp_path):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    result = engine("kit", env=dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert result.returncode == 1
    assert "cannot read" in result.stderr and "sky130.lib.spice" in result.stderr


@pytest.mark.parametrize("library, message", [
    (".lib ss\n.include models.spice\n.endl ss\n", "has no section tt"),
    (".lib tt\n.param corner_factor=1\n.endl tt\n", "includes no files"),
    (".lib tt\n.include models.spice\n.endl tt\n", "no model bins of nshort_model"),
])
def test_kit_garbled_library(tmp_path, library, message):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    folder.mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(library)
    (folder / "models.spice").write_text(".model other.1 nmos lmin=1e-6 wmin=1e-6\n")
    result = engine("kit", env=dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert result.returncode == 1
    assert message in result.stderr


def test_unknown_command_and_option():
    result = engine("size_everything")
    assert result.returncode == 2
    assert "usage" in result.stderr
    result = engine("characterise", "-corner", "tt")
    assert result.returncode == 1
    assert "unknown option -corner" in result.stderr


# ----------------------------- gmin -------------------------------


@pytest.mark.parametrize("gmin, accepted", [("1e-15", True), ("1e-18", True),
                                            ("1.1e-15", False), ("1e-12", False), ("none", False),
                                            ("nan", False)])
def test_gmin_bound(tmp_path, gmin, accepted):
    result = tcl(f"spice::prepare {tmp_path / 'run'} {{}} tt gmin {gmin}")
    assert (result.returncode == 0) == accepted, result.stderr
    if accepted:
        assert f".option gmin={gmin}" in (tmp_path / "run" / "run.sp").read_text().splitlines()


# --------------------------- slope fit ----------------------------
# Currents of 1 pA x 10^(Vgs / 85 mV) at a drain of 0.4 V. The noise
# pattern +d -d -d +d is orthogonal to a constant and to a ramp over
# each block of four points, so the fitted line stays on the true one
# and the RMS residual is exactly d.


def synthetic(noise):
    gates = [round(0.01 * k, 3) for k in range(51)]
    pattern = [1, -1, -1, 1]
    currents = []
    for k, gate in enumerate(gates):
        decades = gate / 0.085 + (noise * pattern[k % 4] if gate <= 0.15 + 1e-9 else 3.0)
        currents.append(1e-12 * 10 ** decades * (1 - math.exp(-0.4 / THERMAL)))
    return gates, currents


def exponential(noise):
    gates, currents = synthetic(noise)
    return tcl(f"puts [fit::exponential {tcl_list(gates)} {tcl_list(currents)} 0.4]\n"
               "puts $fit::residual_limit")


def fit_words(result):
    first, limit = result.stdout.splitlines()
    words = first.split()
    return dict(zip(words[::2], map(float, words[1::2]))), float(limit)


def test_slope_of_known_exponential():
    result = exponential(0.0)
    assert result.returncode == 0, result.stderr
    line, _ = fit_words(result)
    assert 1000 / line["slope"] == pytest.approx(85.0, rel=1e-9)
    assert line["intercept"] == pytest.approx(-12.0, abs=1e-9)
    assert line["residual"] < 1e-9


@pytest.mark.parametrize("share, accepted", [(0.98, True), (1.02, False)])
def test_residual_limit(share, accepted):
    limit = float(tcl("puts $fit::residual_limit").stdout)
    result = exponential(share * limit)
    assert (result.returncode == 0) == accepted, result.stderr
    if accepted:
        line, _ = fit_words(result)
        assert line["residual"] == pytest.approx(share * limit, rel=1e-6)
        assert 1000 / line["slope"] == pytest.approx(85.0, rel=1e-6)
    else:
        assert "exceeds the limit" in result.stderr


@pytest.mark.parametrize("currents, message", [
    ([1e-12] * 16, "less than a decade per volt"),
    ([1e-12 * 10 ** (0.99 * 0.01 * k) for k in range(16)], "less than a decade per volt"),
    ([1e-12 * 10 ** (k / 8.5) for k in range(15)] + [0.0], "not positive"),
    ([1e-12, 2e-12], "three points or more"),
])
def test_bad_exponential(currents, message):
    # the second case rises 0.99 decade per volt, just short of the bound
    gates = WINDOW[:len(currents)]
    result = tcl(f"puts [fit::exponential {tcl_list(gates)} {tcl_list(currents)} 0.4]")
    assert result.returncode != 0
    assert message in result.stderr


def test_slope_just_inside_bound():
    currents = [1e-12 * 10 ** (1.01 * 0.01 * k) for k in range(16)]
    result = tcl(f"puts [dict get [fit::exponential {tcl_list(WINDOW)} {tcl_list(currents)} 0.4] slope]")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(1.01, rel=1e-6)


# ------------------------- worst selection ------------------------


@pytest.mark.parametrize("order", [0, 1])
def test_worst_residual_both_orders(order):
    rows = ["{device a slope_res_dec 0.0100}", "{device b slope_res_dec -0.0300}"]
    if order:
        rows.reverse()
    result = tcl(f"puts [dict get [fit::worst [list {' '.join(rows)}] slope_res_dec] device]")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "b"


@pytest.mark.parametrize("rows, message", [
    ("", "no rows"),
    ("{device a}", "has no slope_res_dec"),
    ("{device a slope_res_dec nan}", "not a number"),
])
def test_worst_bad_rows(rows, message):
    result = tcl(f"fit::worst [list {rows}] slope_res_dec")
    assert result.returncode != 0
    assert message in result.stderr


# --------------------------- stack model --------------------------
# Two equal devices of slope S and no DIBL: the middle node settles at
# x where 10^(-x/S) (1 - exp(-(0.4 - x)/kT)) = 1 - exp(-x/kT).


def test_stack_model_closed_form():
    slope = 0.080
    low, high = 1e-6, 0.4 - 1e-6
    for _ in range(200):
        middle = (low + high) / 2
        upper = 10 ** (-middle / slope) * (1 - math.exp(-(0.4 - middle) / THERMAL))
        lower = 1 - math.exp(-middle / THERMAL)
        low, high = (middle, high) if upper > lower else (low, middle)
    expected = (1 - math.exp(-0.4 / THERMAL)) / (1 - math.exp(-middle / THERMAL))
    result = tcl(f"puts [fit::stack_model {{slope {1 / slope} intercept -12 residual 0}} 0.0]")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(expected, rel=1e-6)
    assert 1.5 < expected < 2.5


# ---------------------------- raw sweeps --------------------------


def test_sweep_read():
    result = tcl(f"puts [characterise::read_columns {CASES / 'sweep_good.txt'} {{0.000 0.010 0.020}}]")
    assert result.returncode == 0, result.stderr
    assert "i(vs2_a) {5.0000000e-16 6.5000000e-16 8.4500000e-16}" in result.stdout


@pytest.mark.parametrize("case, message", [
    ("sweep_short_line.txt", "line 4 has 2 fields"),
    ("sweep_missing_row.txt", "2 gate points, 3 expected"),
    ("sweep_not_a_number.txt", "'nan', not a number"),
    ("sweep_garbled.txt", "'1.3.0000000e-15', not a number"),
    ("sweep_no_header.txt", "no v-sweep header"),
    ("sweep_wrong_gate.txt", "sweeps 1.5000000e-02 V where 0.010 V"),
    ("sweep_empty.txt", "no v-sweep header"),
    ("sweep_absent.txt", "cannot read"),
])
def test_bad_sweep_fails(case, message):
    result = tcl(f"characterise::read_columns {CASES / case} {{0.000 0.010 0.020}}")
    assert result.returncode != 0
    assert message in result.stderr


# A real sweep cut short, or with one column renamed, must not fit
@pytest.mark.parametrize("damage, message", [
    (lambda text: text[: len(text) * 2 // 3], "gate points"),
    (lambda text: text.rstrip()[:-20], "fields"),
    (lambda text: text.replace("i(vs2_n_1260_1000_400)", "i(vs2_n_1260_1000_401)", 1), "no column i(vs2_n_1260_1000_400)"),
])
def test_damaged_real_sweep_fails(tt, tmp_path, damage, message):
    text = (tt / "sweeps" / "tt" / "sweep.txt").read_text()
    path = tmp_path / "sweep.txt"
    path.write_text(damage(text))
    result = tcl(f"fit::corner {path}")
    assert result.returncode != 0
    assert message in result.stderr


# ----------------------------- run folders ------------------------


def test_engine_run_folders(tt):
    folders = sorted(path.parent for path in tt.rglob("run.sp"))
    assert [folder.name for folder in folders] == ["tt"]
    for folder in folders:
        lines = [line.strip() for line in (folder / ".spiceinit").read_text().splitlines()]
        assert "set num_threads=1" in lines, folder
        options = [line for line in (folder / "run.sp").read_text().splitlines() if "gmin=" in line]
        assert options == [".option gmin=1e-18"], folder


# ------------------------ raw-sweep cross-checks ------------------
# Each fitted figure of nfet_01v8 1.26/1.00 (0.42/0.15 for DIBL, whose
# shift is larger) is recomputed here from the raw sweep at one point.


def test_slope_from_raw_points(tt):
    sweep = read_sweep(tt / "sweeps" / "tt" / "sweep.txt")
    table = read_table(tt / "fits" / "tt.txt")
    tag = "n_1260_1000_400"
    expected = 50.0 / math.log10(current(sweep, "vs1", tag, 0.10) / current(sweep, "vs1", tag, 0.05))
    assert row_of(table, "nfet_01v8", 1.26, 1.0)["slope_mv_dec"] == pytest.approx(expected, rel=0.02)


def test_reference_current_from_raw_points(tt):
    sweep = read_sweep(tt / "sweeps" / "tt" / "sweep.txt")
    row = row_of(read_table(tt / "fits" / "tt.txt"), "nfet_01v8", 1.26, 1.0)
    expected = current(sweep, "vs1", "n_1260_1000_400", 0.20) / 1.26 * 1e12
    assert row["i_ref_pa_um"] == pytest.approx(expected, rel=0.02)
    assert row["i_vdd_na_um"] == pytest.approx(current(sweep, "vs1", "n_1260_1000_400", 0.40) / 1.26 * 1e9, rel=1e-3)


def test_dibl_from_raw_points(tt):
    sweep = read_sweep(tt / "sweeps" / "tt" / "sweep.txt")
    row = row_of(read_table(tt / "fits" / "tt.txt"), "nfet_01v8", 0.42, 0.15)

    # gate at which the 0.1 V drain gives the current of the 0.4 V drain
    # at 0.10 V, by log interpolation, with the drain factor divided out
    target = current(sweep, "vs1", "n_420_150_400", 0.10) / (1 - math.exp(-0.4 / THERMAL))
    factor = 1 - math.exp(-0.1 / THERMAL)
    points = [current(sweep, "vs1", "n_420_150_100", 0.01 * k) / factor for k in range(51)]
    k = next(k for k in range(50) if points[k] <= target < points[k + 1])
    gate = 0.01 * (k + math.log10(target / points[k]) / math.log10(points[k + 1] / points[k]))
    expected = (gate - 0.10) / 0.3 * 1000
    assert row["dibl_mv_v"] == pytest.approx(expected, rel=0.05)


def test_off_stack_and_junction_from_raw_points(tt):
    sweep = read_sweep(tt / "sweeps" / "tt" / "sweep.txt")
    row = row_of(read_table(tt / "fits" / "tt.txt"), "nfet_01v8", 1.26, 1.0)
    tag = "n_1260_1000_400"
    off = current(sweep, "vs1", tag, 0.0)
    assert row["ioff_fa_um"] == pytest.approx(off / 1.26 * 1e15, rel=1e-3)
    assert row["stack_factor"] == pytest.approx(off / current(sweep, "vs2", tag, 0.0), rel=1e-3)
    junction = current(sweep, "vd3", tag, 0.0) - current(sweep, "vs3", tag, 0.0)
    assert row["junction_fa_um"] == pytest.approx(junction / 1.26 * 1e15, rel=1e-3)
    bare = current(sweep, "vd4", tag, 0.0) - current(sweep, "vs4", tag, 0.0)
    assert row["bare_junction_fa"] == pytest.approx(bare * 1e15, rel=1e-3)


# A second method for the capacitances: a constant 1 nA charges the
# node from 0 to 0.4 V, and C = I t / 0.4 V. The charge is the same
# integral as the ramp's, so the two agree closely, while a factor of
# 2, a swapped gate and drain, or the bare diffusions of a schematic
# (about half the drain capacitance) fall far outside 2%.
# The sources start at 1 us from an operating point, and 1e15 Ohm gives
# each floating node its DC path, 0.4 fA at most against 1 nA.
CHARGE_DECK = """
* charging the gate or the drain of one device from a current source
vhigh high 0 {top}
ig 0 gate pwl(0 0 1u 0 1.001u {current})
rg gate 0 1e15
xg 0 gate 0 0 {model} {geometry}
ih 0 gate_high pwl(0 0 1u 0 1.001u {current})
rh gate_high 0 1e15
xh high gate_high high 0 {model} {geometry}
id 0 drain pwl(0 0 1u 0 1.001u {current})
xd drain 0 0 0 {model} {geometry}
.control
tran 1n 20u
meas tran t_gate when v(gate)={top}
meas tran t_gate_high when v(gate_high)={top}
meas tran t_drain when v(drain)={top}
let c_gate = abs({current} * (t_gate - 1.0005u) / {top}) * 1e15
let c_gate_high = abs({current} * (t_gate_high - 1.0005u) / {top}) * 1e15
let c_drain = abs({current} * (t_drain - 1.0005u) / {top}) * 1e15
print c_gate c_gate_high c_drain
.endc
"""


@pytest.mark.parametrize("kind, w, l", [("nfet", 1.26, 1.00), ("nfet", 3.00, 1.00), ("pfet", 0.42, 0.25)])
def test_capacitance_by_charging(tt, kind, w, l):
    sign = 1 if kind == "nfet" else -1
    area, perimeter = w * 0.29, 2 * (w + 0.29)
    deck = CHARGE_DECK.format(top=sign * 0.4, current=sign * 1e-9, model=f"sky130_fd_pr__{kind}_01v8",
                              geometry=f"w={w} l={l} ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}")
    folder = tt / "charging" / f"{kind}_{w}_{l}"
    script = f"puts [spice::run {folder} {{{deck}}} tt]"
    result = tcl(script)
    assert result.returncode == 0, result.stderr
    words = result.stdout.split()
    charged = {words[k]: float(words[k + 1]) for k in range(0, len(words), 2)}
    row = row_of(read_table(tt / "fits" / "tt.txt"), f"{kind}_01v8", w, l)
    for name in ("c_gate", "c_gate_high", "c_drain"):
        assert row[f"{name}_ff"] == pytest.approx(charged[name], rel=0.02), name


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("c_drain_p_420_250", "c_drain_p_420_251"), "gives no c_drain_p_420_250"),
    (lambda text: text.replace(text.split("c_gate_n_840_220 = ")[1].split()[0], "-1.0e-01", 1), "not a positive capacitance"),
    (lambda text: text.replace(text.split("c_gate_n_840_220 = ")[1].split()[0], "1.2.3", 1), "not a number"),
])
def test_damaged_capacitances_fail(tt, tmp_path, damage, message):
    folder = tmp_path / "tt"
    folder.mkdir()
    shutil.copy(tt / "sweeps" / "tt" / "sweep.txt", folder / "sweep.txt")
    (folder / "caps.txt").write_text(damage((tt / "sweeps" / "tt" / "caps.txt").read_text()))
    result = tcl(f"fit::corner {folder / 'sweep.txt'}")
    assert result.returncode != 0
    assert message in result.stderr


def test_capacitances_missing_fail(tt, tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    shutil.copy(tt / "sweeps" / "tt" / "sweep.txt", folder / "sweep.txt")
    result = tcl(f"fit::corner {folder / 'sweep.txt'}")
    assert result.returncode != 0 and "cannot read" in result.stderr


# The committed tt table must be what a fresh run gives
def test_committed_table_matches_fresh_run(tt):
    fresh = read_table(tt / "fits" / "tt.txt")
    committed = read_table(ROOT / "results" / "fits" / "tt.txt")
    assert len(fresh) == len(committed) == 130
    for new, old in zip(fresh, committed):
        for name, value in new.items():
            if name == "device":
                assert value == old[name]
            else:
                assert value == pytest.approx(old[name], rel=5e-3, abs=1e-3), (new["device"], new["w"], new["l"], name)


# ------------------------------ report ----------------------------


@pytest.mark.parametrize("ratio, reading", [(1.11, "fast"), (1.09, "typical"), (0.91, "typical"), (0.89, "slow")])
def test_strength_reading(ratio, reading):
    result = tcl(f"puts [report::reading {ratio}]")
    assert result.stdout.strip() == reading


# Ratios of 2 and 8 against tt: geometric mean 4, least 2, largest 8
@pytest.mark.parametrize("order", [0, 1])
def test_strength_both_orders(order):
    rows = ["{device nfet_01v8 w 0.42 l 0.15 i_vdd_na_um 2.0}", "{device nfet_01v8 w 0.84 l 0.15 i_vdd_na_um 16.0}"]
    if order:
        rows.reverse()
    script = ("set tables [dict create tt [list {device nfet_01v8 w 0.42 l 0.15 i_vdd_na_um 1.0} "
              "{device nfet_01v8 w 0.84 l 0.15 i_vdd_na_um 2.0}] "
              f"sf [list {' '.join(rows)}]]\n"
              "puts [report::strength $tables sf nfet_01v8 i_vdd_na_um]")
    result = tcl(script)
    assert result.returncode == 0, result.stderr
    assert [float(word) for word in result.stdout.split()] == pytest.approx([4.0, 2.0, 8.0])


@pytest.mark.parametrize("text, message", [
    ("jobs = 1\nsubset_points = 66\n", "gives no full_s"),
    ("jobs = 1\nfull_s = 12.x\n", "not a number"),
    ("", "printed no figures"),
])
def test_bad_benchmark_result(tmp_path, text, message):
    path = tmp_path / "result.txt"
    path.write_text(text)
    result = tcl(f"report::benchmark_figures {path}")
    assert result.returncode != 0
    assert message in result.stderr


def test_report_needs_every_corner(tmp_path):
    shutil.copy(ROOT / "results" / "fits" / "tt.txt", tmp_path / "tt.txt")
    result = engine("report", "-tables", tmp_path, "-output", tmp_path / "report.md", "-run", "test")
    assert result.returncode == 1
    assert "cannot read" in result.stderr and "ss.txt" in result.stderr
