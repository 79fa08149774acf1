# ------------------------------------------------------------------
# test_predict.py   engine predictions, sizing and accuracy
# ------------------------------------------------------------------

import json
import math
import random
import shutil
import subprocess

import pytest

import conftest
from conftest import CASES, ROOT

THERMAL = 0.025852
VDD = 0.4
WINDOW_TOP = 0.15
REFERENCE = 0.2


# Rows of one corner for the committed sizes: the fitted table and, for
# sizes off its grid, the engine's on-demand rows
TABLE_ROWS = """
proc table_rows {corner} {
    set tables [dict create $corner [fit::read_table results/fits/$corner.txt]]
    set sizes [netlist::read_sizes cells/bitcell9t.sizes.tcl]
    return [dict get [ondemand::complete $tables [ondemand::sizes_of $sizes]] $corner]
}
"""


def tcl(script, timeout=120):
    return conftest.tcl(f"source sizing/euclase.tcl\n{TABLE_ROWS}\n{script}", timeout=timeout)


def tcl_value(script, timeout=120):
    result = tcl(script, timeout)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def engine(*arguments, timeout=300):
    return subprocess.run(["tclsh", "sizing/euclase.tcl", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=timeout)


def read_rows(path):
    rows = []
    names = None
    for line in path.read_text().splitlines():
        if line.startswith("# device"):
            names = line[1:].split()
        elif line.strip() and not line.startswith("#"):
            rows.append({name: (value if name == "device" else float(value))
                         for name, value in zip(names, line.split())})
    return rows


ONDEMAND = ROOT / "build" / "engine" / "ondemand"


def read_table(corner):
    # the committed sizes off the grid are characterised first, then read
    # from the engine's cache beside the fitted table
    tcl_value(f"table_rows {corner}")
    rows = read_rows(ROOT / "results" / "fits" / f"{corner}.txt")
    for path in sorted((ONDEMAND / corner).glob("*.txt")):
        rows += read_rows(path)
    return rows


def row_of(rows, device, w, l):
    (row,) = [row for row in rows if row["device"] == device and row["w"] == w and row["l"] == l]
    return row


def read_sizes():
    sizes = {}
    for line in (ROOT / "cells" / "bitcell9t.sizes.tcl").read_text().splitlines():
        fields = line.replace("{", " ").replace("}", " ").split()
        if len(fields) == 7 and fields[0].startswith("M"):
            sizes[fields[0]] = {"kind": fields[2], "w": float(fields[4]), "l": float(fields[6])}
    assert len(sizes) == 9
    return sizes


# ------------------------------------------------------------------
# The fitted equations, written out a second time
# ------------------------------------------------------------------
# Above the window the log current leaves its line along a quadratic
# that meets the measured points at 0.2 V and at VDD.


class Device:
    def __init__(self, row):
        self.width = row["w"]
        self.b = 1000.0 / row["slope_mv_dec"]
        self.dibl = row["dibl_mv_v"] / 1000.0
        self.line = math.log10(row["i_ref_pa_um"] * row["w"] * 1e-12)
        near, far = REFERENCE - WINDOW_TOP, VDD - WINDOW_TOP
        first, second = row["i_ref_res_dec"], math.log10(row["vdd_ratio"])
        # first = c1 near + c2 near^2, second = c1 far + c2 far^2
        determinant = near * far * far - far * near * near
        self.c1 = (first * far * far - second * near * near) / determinant
        self.c2 = (near * second - far * first) / determinant

    def forward(self, vgs, vds, shift=0.0):
        gate = vgs - shift
        decades = self.line + self.b * (gate - REFERENCE + self.dibl * (vds - VDD))
        if gate > WINDOW_TOP:
            above = gate - WINDOW_TOP
            decades += self.c1 * above + self.c2 * above * above
        drain = (1 - math.exp(-vds / THERMAL)) / (1 - math.exp(-VDD / THERMAL))
        return 10 ** decades * drain

    def nfet(self, vg, vd, vs, shift=0.0):
        if vd >= vs:
            return self.forward(vg - vs, vd - vs, shift)
        return -self.forward(vg - vd, vs - vd, shift)

    def pfet(self, vg, vd, vs, shift=0.0):
        return self.nfet(-vg, -vd, -vs, shift)


def bisect(function, low, high, steps=60):
    # function rises from negative at low to positive at high
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def inverter(down, up, vin, shift_down=0.0, shift_up=0.0):
    return bisect(lambda out: down.nfet(vin, out, 0.0, shift_down) - up.pfet(vin, out, VDD, shift_up), 0.0, VDD)


def stack_current(top, bottom, drain, shift_top=0.0, shift_bottom=0.0):
    middle = bisect(lambda x: bottom.nfet(VDD, x, 0.0, shift_bottom) - top.nfet(VDD, drain, x, shift_top),
                    0.0, drain)
    return bottom.nfet(VDD, middle, 0.0, shift_bottom)


def cell_devices(corner):
    rows = read_table(corner)
    return {name: Device(row_of(rows, f"{size['kind']}_01v8", size["w"], size["l"]))
            for name, size in read_sizes().items()}


# ------------------------------------------------------------------
# Device model against the table
# ------------------------------------------------------------------


def tcl_current(corner, device, w, l, vgs, vds):
    return float(tcl_value(f"""
        set rows [fit::read_table results/fits/{corner}.txt]
        set device [predict::device [fit::lookup $rows {device} {w} {l}]]
        puts [predict::forward $device {vgs} {vds} 0.0]"""))


@pytest.mark.parametrize("device, w, l", [("nfet_01v8", 1.26, 1.0), ("pfet_01v8", 0.42, 0.5)])
def test_model_meets_measured_points(device, w, l):
    row = row_of(read_table("tt"), device, w, l)
    at_reference = row["i_ref_pa_um"] * w * 1e-12 * 10 ** row["i_ref_res_dec"]
    at_vdd = row["i_vdd_na_um"] * w * 1e-9
    assert tcl_current("tt", device, w, l, 0.2, 0.4) == pytest.approx(at_reference, rel=1e-3)
    assert tcl_current("tt", device, w, l, 0.4, 0.4) == pytest.approx(at_vdd, rel=2e-3)


@pytest.mark.parametrize("vgs, vds", [(0.1, 0.1), (0.3, 0.4), (0.05, 0.05)])
def test_model_by_hand(vgs, vds):
    row = row_of(read_table("ss"), "nfet_01v8", 0.84, 0.22)
    assert tcl_current("ss", "nfet_01v8", 0.84, 0.22, vgs, vds) == pytest.approx(
        Device(row).forward(vgs, vds), rel=1e-9)


def test_model_reverse_and_pfet_sense():
    values = tcl_value("""
        set rows [fit::read_table results/fits/tt.txt]
        set n [predict::device [fit::lookup $rows nfet_01v8 0.84 0.22]]
        set p [predict::device [fit::lookup $rows pfet_01v8 0.42 0.50]]
        puts "[predict::nfet $n 0.4 0.3 0.0] [predict::nfet $n 0.4 0.0 0.3] [predict::pfet $p 0.0 0.1 0.4] [predict::pfet $p 0.4 0.1 0.4]"
    """).split()
    forward, reverse, pfet_on, pfet_off = map(float, values)
    assert reverse == pytest.approx(-Device(row_of(read_table("tt"), "nfet_01v8", 0.84, 0.22)).forward(0.4, 0.3))
    assert forward > 0 and reverse < 0
    assert pfet_on > 1e3 * pfet_off > 0


def test_bad_table_row_refused():
    result = tcl("predict::device {device nfet_01v8 w 0.84 l 0.22 slope_mv_dec 80 i_ref_pa_um x "
                 "i_ref_res_dec 0 dibl_mv_v 30 vdd_ratio 0.9}")
    assert result.returncode != 0 and "not a number" in result.stderr
    result = tcl("predict::device {device nfet_01v8 w 0.84 l 0.22 slope_mv_dec 80 i_ref_pa_um 5 "
                 "i_ref_res_dec 0 dibl_mv_v 30 vdd_ratio 0}")
    assert result.returncode != 0 and "not physical" in result.stderr
    result = tcl("predict::device {device nfet_01v8 w 0.84 l 0.22 slope_mv_dec 80}")
    assert result.returncode != 0 and "has no" in result.stderr


def test_size_off_the_table_refused():
    result = tcl("""
        set sizes [netlist::read_sizes cells/bitcell9t.sizes.tcl]
        dict set sizes M1 w 0.600
        predict::cell $sizes [fit::read_table results/fits/tt.txt]""")
    assert result.returncode != 0 and "no row of nfet_01v8 w=0.600" in result.stderr


# ------------------------------------------------------------------
# Cell predictions against a second calculation
# ------------------------------------------------------------------


@pytest.fixture(scope="module")
def tt_figures():
    text = tcl_value("""
        set sizes [netlist::read_sizes cells/bitcell9t.sizes.tcl]
        set rows [table_rows tt]
        set figures [predict::corner $sizes $rows [predict::sigmas $sizes]]
        dict set figures sigmas [predict::sigmas $sizes]
        puts $figures""")
    words = text.replace("{", " ").replace("}", " ").split()
    figures = {}
    index = 0
    while index < len(words):
        if words[index] == "sigmas":
            figures["sigmas"] = {words[k]: float(words[k + 1]) for k in range(index + 1, index + 19, 2)}
            index += 19
        else:
            figures[words[index]] = float(words[index + 1])
            index += 2
    return figures


def test_read_current_by_hand(tt_figures):
    devices = cell_devices("tt")
    assert tt_figures["read_current_na"] == pytest.approx(
        1e9 * stack_current(devices["M9"], devices["M8"], VDD), rel=1e-4)
    assert tt_figures["read_current_end_na"] == pytest.approx(
        1e9 * stack_current(devices["M9"], devices["M8"], 0.15), rel=1e-4)
    # a stack of two equal devices carries less than one of them alone
    single = devices["M8"].nfet(VDD, VDD, 0.0)
    assert 0.5 * single < 1e-9 * tt_figures["read_current_na"] < single


def test_read_sigma_by_hand(tt_figures):
    devices = cell_devices("tt")
    sigmas = tt_figures["sigmas"]
    squares = 0.0
    for name, shift in (("M9", "top"), ("M8", "bottom")):
        sigma = sigmas[name]
        changes = [math.log(stack_current(devices["M9"], devices["M8"], VDD,
                                          **{f"shift_{shift}": sign * sigma})) for sign in (1, -1)]
        squares += ((changes[0] - changes[1]) / 2) ** 2
    assert tt_figures["read_sigma_pct"] == pytest.approx(100 * math.sqrt(squares), rel=1e-3)


def largest_square(curve_a, curve_b, points=161):
    # Square [q, q + s] x [qb, qb + s] in the lobe of Q low: its bottom
    # left corner lies right of curve b and its top right corner below
    # curve a. The corner conditions are searched directly, with no
    # rotation of the curves.
    best = 0.0
    for index in range(points):
        qb = VDD * index / (points - 1)
        q = curve_b(qb)
        if curve_a(q) <= qb:
            continue
        side = bisect(lambda s: qb + s - curve_a(q + s), 0.0, VDD - q, steps=30)
        best = max(best, side)
    return best


def test_hsnm_by_hand(tt_figures):
    devices = cell_devices("tt")
    curve_a = lambda q: inverter(devices["M3"], devices["M4"], q)
    curve_b = lambda qb: inverter(devices["M1"], devices["M2"], qb)
    side = 1000 * largest_square(curve_a, curve_b)
    assert tt_figures["hsnm_left_mv"] == pytest.approx(side, abs=0.5)
    assert tt_figures["hsnm_left_mv"] == pytest.approx(tt_figures["hsnm_right_mv"], abs=0.1)


def test_write_trip_by_hand(tt_figures):
    devices = cell_devices("tt")
    nodes = [0.002 * k for k in range(1, 200)]
    others = [inverter(devices["M3"], devices["M4"], q) for q in nodes]

    # the cell holds while some Q has more pull-up current than the
    # pull-down and the write stack take together
    def holds(wwl):
        for q, qb in zip(nodes, others):
            stack = devices["M7"]
            middle = bisect(lambda x: stack.nfet(wwl, x, 0.0) - devices["M6"].nfet(VDD, q, x), 0.0, q, steps=40)
            down = devices["M1"].nfet(qb, q, 0.0) + stack.nfet(wwl, middle, 0.0)
            if devices["M2"].pfet(qb, q, VDD) > down:
                return True
        return False

    low, high = 0.0, 2 * VDD
    assert holds(low) and not holds(high)
    for _ in range(24):
        middle = (low + high) / 2
        if holds(middle):
            low = middle
        else:
            high = middle
    assert tt_figures["write_trip_mv"] == pytest.approx(1000 * (low + high) / 2, abs=1.5)
    assert tt_figures["write_margin_mv"] == pytest.approx(1000 * VDD - tt_figures["write_trip_mv"])


def clark_least(a, changes_a, b, changes_b):
    # Clark's moments of the larger of two correlated normals, turned
    # into those of the smaller
    var_a = sum(value * value for value in changes_a.values())
    var_b = sum(value * value for value in changes_b.values())
    covariance = sum(changes_a.get(name, 0.0) * changes_b.get(name, 0.0) for name in set(changes_a) | set(changes_b))
    theta = math.sqrt(var_a + var_b - 2 * covariance)
    alpha = (a - b) / theta
    density = math.exp(-alpha * alpha / 2) / math.sqrt(2 * math.pi)
    above, below = 0.5 * math.erfc(-alpha / math.sqrt(2)), 0.5 * math.erfc(alpha / math.sqrt(2))
    high = a * above + b * below + theta * density
    high_square = (a * a + var_a) * above + (b * b + var_b) * below + (a + b) * theta * density
    mean = a + b - high
    return mean, math.sqrt(a * a + var_a + b * b + var_b - high_square - mean * mean)


def test_hsnm_sigma_by_hand(tt_figures):
    # The lobe of Q high is the lobe of Q low of the mirrored cell, so
    # it is found by swapping the shifts of the two inverters.
    devices = cell_devices("tt")
    sigmas = tt_figures["sigmas"]
    mirror = {"M1": "M3", "M2": "M4", "M3": "M1", "M4": "M2"}

    def lobe(shifts):
        curve_a = lambda q: inverter(devices["M3"], devices["M4"], q, shifts.get("M3", 0.0), shifts.get("M4", 0.0))
        curve_b = lambda qb: inverter(devices["M1"], devices["M2"], qb, shifts.get("M1", 0.0), shifts.get("M2", 0.0))
        return 1000 * largest_square(curve_a, curve_b, points=81)

    left, right = {}, {}
    for name in ("M1", "M2", "M3", "M4"):
        sigma = sigmas[name]
        left[name] = (lobe({name: sigma}) - lobe({name: -sigma})) / 2
        right[name] = (lobe({mirror[name]: sigma}) - lobe({mirror[name]: -sigma})) / 2
    nominal = lobe({})
    mean, sigma = clark_least(nominal, left, nominal, right)
    assert tt_figures["hsnm_mean_mv"] == pytest.approx(mean, abs=0.5)
    assert tt_figures["hsnm_sigma_mv"] == pytest.approx(sigma, rel=0.05)


def test_write_sigma_by_hand(tt_figures):
    devices = cell_devices("tt")
    sigmas = tt_figures["sigmas"]

    # trip of one side by the largest need over Q, with 2 mV steps
    def trip(side, shifts):
        down, up, other_down, other_up, passing = (("M1", "M2", "M3", "M4", "M6") if side == "one"
                                                   else ("M3", "M4", "M1", "M2", "M5"))
        shift = lambda name: shifts.get(name, 0.0)
        tail = devices["M7"]
        need = -1.0
        for step in range(1, 200):
            q = 0.002 * step
            qb = inverter(devices[other_down], devices[other_up], q, shift(other_down), shift(other_up))
            net = devices[up].pfet(qb, q, VDD, shift(up)) - devices[down].nfet(qb, q, 0.0, shift(down))
            if net <= 0:
                continue
            x = bisect(lambda x: net - devices[passing].nfet(VDD, q, x, shift(passing)), 0.0, q, steps=40)
            need = max(need, bisect(lambda wwl: tail.nfet(wwl, x, 0.0, shift("M7")) - net, -VDD, 3 * VDD, steps=40))
        return 1000 * need

    margins = []
    for side, passing in (("one", "M6"), ("zero", "M5")):
        changes = {}
        for name in ("M1", "M2", "M3", "M4", passing, "M7"):
            sigma = sigmas[name]
            changes[name] = -(trip(side, {name: sigma}) - trip(side, {name: -sigma})) / 2
        margins += [1000 * VDD - trip(side, {}), changes]
    mean, sigma = clark_least(*margins)
    assert tt_figures["write_margin_mean_mv"] == pytest.approx(mean, abs=1.5)
    assert tt_figures["write_margin_sigma_mv"] == pytest.approx(sigma, rel=0.05)


def test_mismatch_figures_consistent(tt_figures):
    assert tt_figures["hsnm_mc_mv"] == pytest.approx(tt_figures["hsnm_mean_mv"] - 3 * tt_figures["hsnm_sigma_mv"])
    assert tt_figures["write_margin_mc_mv"] == pytest.approx(
        tt_figures["write_margin_mean_mv"] - 3 * tt_figures["write_margin_sigma_mv"])
    assert tt_figures["hsnm_mean_mv"] < tt_figures["hsnm_mv"]
    assert tt_figures["write_trip_mean_mv"] == pytest.approx(1000 * VDD - tt_figures["write_margin_mean_mv"])


# ------------------------------------------------------------------
# Write settling
# ------------------------------------------------------------------
# The second calculation integrates the same device equations with
# fourth-order Runge-Kutta at a fixed 10 ns step, the tail node of the
# write stack solved at every stage, where the engine takes backward
# Euler steps of up to 4 mV against a table of the stack current.

CEILING_US = 400.0
PULSE = 20e-6


def wiring():
    words = tcl_value("puts $predict::wiring").split()
    return {words[0]: float(words[1]), words[2]: float(words[3])}


def node_capacitances(corner, wired=True):
    rows = read_table(corner)
    sizes = read_sizes()
    column = lambda name, key: row_of(rows, f"{sizes[name]['kind']}_01v8", sizes[name]["w"], sizes[name]["l"])[key] * 1e-15
    q = sum(column(name, "c_drain_ff") for name in ("M1", "M2", "M6")) + sum(column(name, "c_gate_ff") for name in ("M3", "M4"))
    qb = (sum(column(name, "c_drain_ff") for name in ("M3", "M4", "M5"))
          + sum(column(name, "c_gate_ff") for name in ("M1", "M2")) + column("M9", "c_gate_high_ff"))
    if wired:
        q, qb = q + wiring()["Q"], qb + wiring()["QB"]
    return q, qb


def settle_by_hand(corner, side, step=10e-9):
    devices = cell_devices(corner)
    c_q, c_qb = node_capacitances(corner)
    if side == "one":
        fall_down, fall_up, rise_down, rise_up, passing, c_fall, c_rise = "M1", "M2", "M3", "M4", "M6", c_q, c_qb
    else:
        fall_down, fall_up, rise_down, rise_up, passing, c_fall, c_rise = "M3", "M4", "M1", "M2", "M5", c_qb, c_q
    d = devices

    def derivatives(time, fall, rise):
        into_fall = d[fall_up].pfet(rise, fall, VDD) - d[fall_down].nfet(rise, fall, 0.0)
        if time < PULSE and fall > 0:
            into_fall -= stack_current(d[passing], d["M7"], fall)
        into_rise = d[rise_up].pfet(fall, rise, VDD) - d[rise_down].nfet(fall, rise, 0.0)
        return into_fall / c_fall, into_rise / c_rise

    time, fall, rise = 0.0, VDD, 0.0
    while rise < VDD - 0.010:
        k1 = derivatives(time, fall, rise)
        k2 = derivatives(time + step / 2, fall + step / 2 * k1[0], rise + step / 2 * k1[1])
        k3 = derivatives(time + step / 2, fall + step / 2 * k2[0], rise + step / 2 * k2[1])
        k4 = derivatives(time + step, fall + step * k3[0], rise + step * k3[1])
        fall += step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        rise += step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        time += step
        assert time < 1e-3, "the second calculation did not settle"
    return 1e6 * time


def test_node_capacitances_by_hand(tt_figures):
    c_q, c_qb = node_capacitances("tt")
    assert tt_figures["cap_q_ff"] == pytest.approx(1e15 * c_q, rel=1e-6)
    assert tt_figures["cap_qb_ff"] == pytest.approx(1e15 * c_qb, rel=1e-6)
    # QB carries the gate of M9 as well, so it is the larger
    bare_q, bare_qb = node_capacitances("tt", wired=False)
    assert bare_qb > bare_q
    devices = [float(word) for word in tcl_value("""
        set cell [predict::cell [netlist::read_sizes cells/bitcell9t.sizes.tcl] [table_rows tt]]
        puts [dict values [predict::node_caps $cell 0]]""").split()]
    assert devices == pytest.approx([bare_q, bare_qb], rel=1e-9)


# The engine's 2 mV steps read within 0.6% of its own 0.5 mV steps at
# tt (4 mV steps read 2.7% high on writing zero), so 3% holds, while a
# factor of 2 in a capacitance or a current, or the two nodes swapped,
# would miss by far more.
def test_settle_by_second_calculation(tt_figures):
    for side, name in (("one", "write_settle_w1_us"), ("zero", "write_settle_w0_us")):
        assert tt_figures[name] == pytest.approx(settle_by_hand("tt", side), rel=0.03), side
    assert tt_figures["write_settle_us"] == max(tt_figures["write_settle_w1_us"], tt_figures["write_settle_w0_us"])
    assert tt_figures["write_settled"] == 1


# By hand: QB charges through M4 alone, its gate held at VSS, from VSS
# to 10 mV below VDD. In subthreshold I = I0 (1 - exp(-(VDD - V) / Vt))
# with I0 the table's current at a gate and drain of VDD, so the time
# is C / I0 times the integral of dV / (1 - exp(-(VDD - V) / Vt)), which
# is 0.4 - 0.01 + Vt ln((1 - exp(-0.4 / Vt)) / (1 - exp(-0.01 / Vt))).
# The flip and the write path's pull on M4's gate come on top, so
# ngspice reads longer, and a factor of 2 falls outside the band.
def hand_settle_us(corner, wired=True):
    sizes = read_sizes()
    rows = read_table(corner)
    pullup = row_of(rows, "pfet_01v8", sizes["M4"]["w"], sizes["M4"]["l"])
    current = pullup["i_vdd_na_um"] * sizes["M4"]["w"] * 1e-9
    charge = (VDD - 0.010) + THERMAL * math.log((1 - math.exp(-VDD / THERMAL)) / (1 - math.exp(-0.010 / THERMAL)))
    return 1e6 * node_capacitances(corner, wired)[1] * charge / current


def test_settle_by_hand(tt_figures):
    by_hand = hand_settle_us("tt")
    assert by_hand < tt_figures["write_settle_w1_us"] < 1.5 * by_hand


def test_settle_of_ngspice_by_hand(runs):
    # cell_static on the schematic at tt, which has no wiring and whose
    # drains carry no drawn diffusion, so its QB is about 1.3 fF lighter
    # than the table's sum
    simulated = runs["static_tt"]["write_settle_w1_us"]
    by_hand = hand_settle_us("tt", wired=False)
    assert 0.7 * by_hand < simulated < 1.4 * by_hand


# Q: 1 fF to VSS and twice the 0.5 fF to QB. QB: twice that, 0.2 fF to
# VDD and 0.1 fF to RBL. The 0.7 fF from RBL to VSS touches neither.
def test_wiring_of_netlist():
    text = tcl_value(f"puts [predict::wiring_of {CASES / 'wiring_storage_nodes.spice'}]")
    words = text.split()
    wiring = {words[0]: float(words[1]), words[2]: float(words[3])}
    assert wiring["Q"] == pytest.approx(2.0e-15, rel=1e-9)
    assert wiring["QB"] == pytest.approx(1.3e-15, rel=1e-9)


@pytest.mark.parametrize("case, message", [
    ("wiring_garbled.spice", "unparsed"), ("wiring_none.spice", "no capacitor"), ("wiring_missing.spice", "no such file")])
def test_wiring_of_bad_netlist(case, message):
    result = tcl(f"predict::wiring_of {CASES / case}")
    assert result.returncode != 0 and message in result.stderr


# The allowance must follow the layout: a fresh extraction of the
# committed cell lies within 10% of it on each node.
def test_wiring_allowance_matches_extraction():
    result = subprocess.run(["signoff", "extract", "signoff/cim_column.toml", "bitcell9t"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    words = tcl_value("puts [predict::wiring_of build/extracted/bitcell9t.spice]; puts $predict::wiring").split()
    extracted = {words[0]: float(words[1]), words[2]: float(words[3])}
    allowance = {words[4]: float(words[5]), words[6]: float(words[7])}
    for node in ("Q", "QB"):
        assert allowance[node] == pytest.approx(extracted[node], rel=0.10), node


def settle_figures(one, zero):
    text = tcl_value(f"puts [predict::settle_figures {{one {one} zero {zero}}}]")
    words = text.split()
    return {words[k]: float(words[k + 1]) for k in range(0, len(words), 2)}


@pytest.mark.parametrize("order", ["one slower", "zero slower"])
def test_settle_figures_both_orders(order):
    one, zero = (30e-6, 12e-6) if order == "one slower" else (12e-6, 30e-6)
    figures = settle_figures(one, zero)
    assert figures["write_settle_us"] == pytest.approx(30.0)
    assert figures["write_settle_w1_us"] == pytest.approx(1e6 * one)
    assert figures["write_settled"] == 1


def test_settle_figures_ceiling():
    figures = settle_figures("inf", 12e-6)
    assert figures["write_settle_us"] == pytest.approx(CEILING_US)
    assert figures["write_settled"] == 0


@pytest.mark.parametrize("value", ["nan", "12us", "", "-1e-6"])
def test_settle_figures_garbled(value):
    result = tcl(f"predict::settle_figures {{one {{{value}}} zero 12e-6}}")
    assert result.returncode != 0 and "not a time" in result.stderr


def test_settle_without_capacitance_fails():
    result = tcl("""
        set sizes [netlist::read_sizes cells/bitcell9t.sizes.tcl]
        set rows {}
        foreach row [table_rows tt] { lappend rows [dict remove $row c_gate_high_ff] }
        predict::node_caps [predict::cell $sizes $rows]""")
    assert result.returncode != 0 and "has no c_gate_high_ff" in result.stderr


def test_no_write_does_not_settle():
    # a pull-up of the kit's least length overpowers the write stack of
    # the paper's scaled sizes
    text = tcl_value("""
        set sizes [size::set_group [netlist::read_sizes cells/bitcell9t.sizes.tcl] pullup 0.42 0.15]
        set sizes [size::set_group $sizes write 0.84 0.22]
        set sizes [size::set_group $sizes pulldown 0.84 0.22]
        set cell [predict::cell $sizes [fit::read_table results/fits/tt.txt]]
        puts [predict::settle $cell one [predict::node_caps $cell]]""")
    assert text == "inf"


# ------------------------------------------------------------------
# Least of two normals and the worst INL
# ------------------------------------------------------------------


def least_of_two(a, changes_a, b, changes_b):
    return [float(value) for value in tcl_value(
        f"puts [dict values [predict::least_of_two {a} {{{changes_a}}} {b} {{{changes_b}}}]]").split()]


def test_least_of_two_mirrored_lobes():
    # d = a - b has sigma 6, so the mean falls by 3 sqrt(2 / pi) and the
    # variance is 36 (1 - 2 / pi) / 4
    mean, sigma = least_of_two(10, "x 3", 10, "x -3")
    assert mean == pytest.approx(10 - 3 * math.sqrt(2 / math.pi), rel=1e-6)
    assert sigma == pytest.approx(math.sqrt(36 * (1 - 2 / math.pi) / 4), rel=1e-6)


@pytest.mark.parametrize("order", ["low first", "low last"])
def test_least_of_two_both_orders(order):
    low, high = (10, "x 1"), (20, "y 1")
    first, second = (low, high) if order == "low first" else (high, low)
    mean, sigma = least_of_two(*first, *second)
    assert mean == pytest.approx(10, abs=1e-6)
    assert sigma == pytest.approx(1, abs=1e-4)


def test_least_of_two_common_draw():
    # one draw moves both alike, so the least is that figure
    mean, sigma = least_of_two(10, "x 2", 10, "x 2")
    assert mean == pytest.approx(10) and sigma == pytest.approx(2)


def worst_inl_by_hand(sigma, samples=40, rows=16, trials=400, seed=7):
    draw = random.Random(seed)
    total = 0.0
    for _ in range(trials):
        worst = 0.0
        for _ in range(samples):
            sums = [0.0]
            for _ in range(rows):
                sums.append(sums[-1] + sigma * draw.gauss(0.0, 1.0))
            gain = 1 + sums[-1] / rows
            worst = max(worst, max(abs(sums[k] - k * sums[-1] / rows) / gain for k in range(1, rows)))
        total += worst
    return total / trials


def test_worst_inl_second_draw():
    engine_value = float(tcl_value("puts [predict::worst_inl 0.075]"))
    assert engine_value == pytest.approx(worst_inl_by_hand(0.075), rel=0.05)
    assert float(tcl_value("puts [predict::worst_inl 0.0]")) == 0.0


@pytest.mark.parametrize("sigma", ["-0.01", "abc"])
def test_worst_inl_bad_sigma(sigma):
    result = tcl(f"predict::worst_inl {sigma}")
    assert result.returncode != 0 and "not a share" in result.stderr


# ------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------


def failures(figures):
    script = f"puts [dict keys [size::failures {{{figures}}}]]"
    return set(tcl_value(script).split())


def corner_figures(hsnm=100.0, trip=200.0, **more):
    more = {"write_settle_us": 10.0, "write_settled": 1, **more}
    text = f"hsnm_mv {hsnm} write_trip_mv {trip}"
    for name, value in more.items():
        text += f" {name} {value}"
    return text


def mismatch_figures(mean=100.0, sigma=5.0, margin_mean=200.0, margin_sigma=10.0, read=5.0, settle=10.0):
    return corner_figures(hsnm_mean_mv=mean, hsnm_sigma_mv=sigma, write_margin_mean_mv=margin_mean,
                          write_margin_sigma_mv=margin_sigma, read_sigma_pct=read, write_settle_mc_us=settle)


@pytest.mark.parametrize("hsnm, failing", [(40.0, False), (39.9, True)])
def test_guarded_hsnm_limit(hsnm, failing):
    assert ("hsnm_ss" in failures(f"ss {{{corner_figures(hsnm=hsnm)}}}")) == failing


@pytest.mark.parametrize("trip, failing", [(319.9, False), (320.0, True)])
def test_guarded_write_limit(trip, failing):
    # 400 - 1.25 trip must stay above 0 mV
    assert ("write_ff" in failures(f"ff {{{corner_figures(trip=trip)}}}")) == failing


@pytest.mark.parametrize("mean, failing", [(55.0, False), (54.9, True)])
def test_guarded_hsnm_mismatch_limit(mean, failing):
    # 0.75 mean - 3 sigma with sigma 3.75 mV: the bound is a mean of 55 mV
    assert ("hsnm_mc" in failures(f"tt {{{mismatch_figures(mean=mean, sigma=3.75)}}}")) == failing


@pytest.mark.parametrize("read, failing", [(8.0, False), (8.01, True)])
def test_read_sigma_limit(read, failing):
    assert ("read_sigma" in failures(f"tt {{{mismatch_figures(read=read)}}}")) == failing


@pytest.mark.parametrize("settle, failing", [(40.0, False), (40.01, True)])
def test_guarded_settle_limit(settle, failing):
    # 1.25 times the time must be at most 50 us
    assert ("settle_ss" in failures(f"ss {{{corner_figures(write_settle_us=settle)}}}")) == failing


def test_unsettled_write_fails():
    assert "settle_tt" in failures(f"tt {{{corner_figures(write_settle_us=10.0, write_settled=0)}}}")


@pytest.mark.parametrize("settle, failing", [(40.0, False), (40.01, True)])
def test_guarded_settle_mismatch_limit(settle, failing):
    assert ("settle_mc" in failures(f"tt {{{mismatch_figures(settle=settle)}}}")) == failing


def test_guarded_write_mismatch_limit():
    # trip 200 mV, 1.25 of it is 250, so a sigma of 50 mV just fails
    assert "write_mc" not in failures(f"tt {{{mismatch_figures(margin_mean=200, margin_sigma=49.9)}}}")
    assert "write_mc" in failures(f"tt {{{mismatch_figures(margin_mean=200, margin_sigma=50)}}}")


def test_missing_figure_fails():
    result = tcl("size::failures {tt {hsnm_mv 100}}")
    assert result.returncode != 0


def test_scaled_paper_sizes():
    text = tcl_value("set s [size::scaled]; puts [dict get $s factor]; puts [dict get $s sizes]")
    factor, sizes = text.split("\n")
    assert float(factor) == pytest.approx(1.5)
    assert "M1 {kind nfet w 0.600 l 0.220}" in sizes
    assert "M2 {kind pfet w 0.420 l 0.150}" in sizes
    assert "M5 {kind nfet w 0.675 l 0.220}" in sizes
    assert "M8 {kind nfet w 0.540 l 0.150}" in sizes


def test_start_on_the_kit_grid():
    text = tcl_value("puts [size::start [dict get [size::scaled] sizes]]")
    assert "M1 {kind nfet w 0.600 l 0.220}" in text
    assert "M5 {kind nfet w 0.675 l 0.220}" in text
    assert "M8 {kind nfet w 0.840 l 0.150}" in text
    assert "M2 {kind pfet w 0.420 l 0.150}" in text


@pytest.mark.parametrize("size, message", [
    ("w 0.415 l 0.22", "lies in no model bin"), ("w 0.42 l 0.145", "lies in no model bin"),
    ("w 0.42 l 20.205", "lies in no model bin"), ("w 0.602 l 0.22", "off the kit's grid"),
    ("w 0.60 l 0.2201", "off the kit's grid"), ("w x l 0.22", "is not a size")])
def test_start_outside_the_kit_fails(size, message):
    result = tcl(f"size::start {{M1 {{kind nfet {size}}}}}")
    assert result.returncode != 0 and message in result.stderr and "M1" in result.stderr


@pytest.mark.parametrize("size", ["w 0.42 l 0.15", "w 0.42 l 20.2", "w 0.605 l 0.225"])
def test_start_inside_the_kit(size):
    assert tcl_value(f"puts [size::start {{M1 {{kind nfet {size}}}}}]").startswith("M1 {kind nfet w 0.")


def test_knob_steps():
    text = tcl_value("""
        set rows [fit::read_table results/fits/tt.txt]
        set sizes [netlist::read_sizes cells/bitcell9t.sizes.tcl]
        set sizes [size::set_group $sizes pulldown 0.84 1.00]
        puts [size::group_size [size::step $sizes pulldown $rows] pulldown]
        set sizes [size::set_group $sizes pullup 0.42 1.00]
        puts "<[size::step $sizes pullup $rows]>"
        set sizes [size::set_group $sizes write 3.00 1.00]
        puts "<[size::step $sizes write $rows]>"
        set sizes [size::set_group $sizes read 0.84 0.50]
        puts [size::group_size [size::step $sizes read $rows] read]
        set sizes [size::set_group $sizes pullup 0.42 0.28]
        puts [size::group_size [size::step $sizes speed $rows] pullup]
        set sizes [size::set_group $sizes pullup 0.42 0.15]
        puts "<[size::step $sizes speed $rows]>"
        foreach write {{0.84 0.22} {0.84 0.35} {1.26 0.50}} {
            set sizes [size::set_group $sizes write {*}$write]
            puts [size::group_size [size::step $sizes write $rows] write]
        }""")
    # The write devices lengthen while their current still rises at tt
    # (0.84/0.35 carries 2.54 nA, 0.84/0.50 only 2.28 nA), then widen.
    assert text.split("\n") == ["1.260 1.000", "<>", "<>", "0.840 1.000", "0.420 0.270", "<>",
                                 "0.840 0.230", "1.260 0.350", "1.260 1.000"]


def test_search_that_loops_fails():
    # a slow write that then fails to write sends the pull-up back
    result = tcl("""
        proc size::failures {figures} {
            lassign [size::group_size [dict get $figures tt sizes] pullup] w l
            return [expr {$l > 0.25 ? {settle_tt 60} : {write_tt -1}}]
        }
        proc size::evaluate {sizes tables} { return [list tt [list sizes $sizes]] }
        proc size::step {sizes knob rows} {
            lassign [size::group_size $sizes pullup] w l
            switch -- $knob {
                speed   { return [size::set_group $sizes pullup $w 0.24] }
                write   { return "" }
                pullup  { return [size::set_group $sizes pullup $w 0.28] }
                default { return $sizes }
            }
        }
        set tables {}
        foreach corner {tt ss ff} { dict set tables $corner [fit::read_table results/fits/$corner.txt] }
        size::search $tables""")
    assert result.returncode != 0 and "returns to the sizes of step" in result.stderr


def test_knobs_without_room_fail():
    # every knob is taken as spent, so the first failing margin stops the search
    result = tcl("""
        set size::hsnm_least_mv 500
        proc size::step {args} { return "" }
        set tables {}
        foreach corner {tt ss ff} { dict set tables $corner [fit::read_table results/fits/$corner.txt] }
        size::search $tables""")
    assert result.returncode != 0 and "no room left" in result.stderr and "hsnm_tt" in result.stderr


def test_search_gives_up_after_its_steps():
    result = tcl("""
        set size::steps_most 1
        set tables {}
        foreach corner {tt ss ff} { dict set tables $corner [fit::read_table results/fits/$corner.txt] }
        size::search $tables""")
    assert result.returncode != 0 and "still fail after 1 steps" in result.stderr


def test_committed_sizes_are_the_engines(tmp_path):
    output = tmp_path / "sizes.tcl"
    result = engine("size", "-output", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (ROOT / "cells" / "bitcell9t.sizes.tcl").read_text()


def test_size_without_tables_fails(tmp_path):
    result = engine("size", "-tables", tmp_path, "-output", tmp_path / "sizes.tcl")
    assert result.returncode == 1 and "cannot read" in result.stderr
    assert not (tmp_path / "sizes.tcl").exists()


# ------------------------------------------------------------------
# Accuracy
# ------------------------------------------------------------------


@pytest.mark.parametrize("predicted, accepted", [(124.9, True), (125.1, False), (75.1, True), (74.9, False)])
def test_acceptance_band(predicted, accepted):
    error = float(tcl_value(f"puts [accuracy::error_of {predicted} 100.0]"))
    assert error == pytest.approx((predicted - 100) / 100)
    assert tcl_value(f"puts [accuracy::accepted {error}]") == ("1" if accepted else "0")


@pytest.mark.parametrize("predicted, simulated, message", [
    ("nan", "100", "not a number"), ("100", "", "not a number"), ("100", "0", "zero")])
def test_bad_error(predicted, simulated, message):
    result = tcl(f"accuracy::error_of {{{predicted}}} {{{simulated}}}")
    assert result.returncode != 0 and message in result.stderr


@pytest.mark.parametrize("order", ["large first", "large last"])
def test_worst_error_both_orders(order):
    rows = ["{figure a error -0.30}", "{figure b error 0.10}", "{figure c error 0.29}"]
    if order == "large last":
        rows.reverse()
    assert tcl_value(f"puts [dict get [accuracy::worst [list {' '.join(rows)}]] figure]") == "a"


def test_worst_of_nothing_fails():
    result = tcl("accuracy::worst {}")
    assert result.returncode != 0


# Settling traces of write_settle.tcl's cases: 120 us at every corner,
# and 120, 120 and 50.1 us in the three samples
TRACES = {"sample_1": "write_settle_w1_larger.txt", "sample_2": "write_settle_w0_larger.txt",
          "sample_3": "write_settle_past_bound.txt"}


def make_runs(folder, traces, damaged=None, text=None, trace=None):
    good = (CASES / "accuracy_run_good.txt").read_text()
    names = [f"{netlist}_{corner}" for netlist in ("schematic", "extracted") for corner in ("tt", "ss", "ff")]
    names += [f"sample_{seed}" for seed in (1, 2, 3)]
    runs = []
    for index, name in enumerate(names):
        path = folder / name
        path.mkdir()
        log = good.replace("131.0", f"{131 + index}") if name.startswith("sample") else good
        if name == damaged:
            log = text
        (path / "run.log").write_text(log)
        case = trace if name == damaged and trace else TRACES.get(name, "write_settle_w1_larger.txt")
        if case != "none":
            shutil.copy(traces / case, path / "write_settle.txt")
        runs += [name, str(path)]
    return "{" + " ".join(runs) + "}"


def test_measured_from_logs(tmp_path, settle_traces):
    text = tcl_value(f"""
        set measured [accuracy::measured {make_runs(tmp_path, settle_traces)}]
        puts [dict get $measured schematic tt hsnm_mv]
        puts [dict get $measured extracted ss write_trip_mv]
        foreach name {{hsnm_mean_mv hsnm_sigma_mv write_trip_mean_mv}} {{
            puts [dict get $measured mismatch $name]
        }}""")
    values = [float(value) for value in text.split()]
    # samples of 137, 138 and 139 mV: mean 138 mV, sigma 1 mV
    assert values == pytest.approx([131.0, 400 - 120.5, 138.0, 1.0, 400 - 120.5])


def test_settle_measured_from_traces(tmp_path, settle_traces):
    text = tcl_value(f"""
        set measured [accuracy::measured {make_runs(tmp_path, settle_traces)}]
        puts [dict get $measured extracted ff write_settle_us]
        puts [dict get $measured mismatch write_settle_spread]""")
    corner, spread = [float(value) for value in text.split()]
    logs = [math.log(120.0), math.log(120.0), math.log(50.1)]
    mean = sum(logs) / 3
    assert corner == pytest.approx(120.0, abs=1e-3)
    assert spread == pytest.approx(math.sqrt(sum((value - mean) ** 2 for value in logs) / 2), rel=1e-4)


# A sample whose write does not settle within the trace is no longer a
# failure but a sample without settling (tests/test_accuracy.py)
@pytest.mark.parametrize("run, trace, message", [
    ("schematic_ss", "none", "no such file"),
    ("extracted_tt", "write_settle_not_a_number.txt", "not a number"),
])
def test_bad_settle_trace_fails(tmp_path, settle_traces, run, trace, message):
    runs = make_runs(tmp_path, settle_traces, run, (CASES / "accuracy_run_good.txt").read_text(), trace)
    result = tcl(f"accuracy::measured {runs}")
    assert result.returncode != 0 and message in result.stderr


@pytest.mark.parametrize("case, message", [
    ("accuracy_run_missing.txt", "printed no read_current_na"),
    ("accuracy_run_garbled.txt", "not a number"),
    ("accuracy_run_error.txt", "error"),
])
def test_bad_ngspice_figure_fails(tmp_path, settle_traces, case, message):
    runs = make_runs(tmp_path, settle_traces, "extracted_ss", (CASES / case).read_text())
    result = tcl(f"accuracy::measured {runs}")
    assert result.returncode != 0 and message in result.stderr.lower()


def test_missing_run_fails(tmp_path, settle_traces):
    runs = make_runs(tmp_path, settle_traces)
    runs = runs.replace(f"extracted_ff {tmp_path / 'extracted_ff'} ", "")
    result = tcl(f"accuracy::measured {runs}")
    assert result.returncode != 0 and "no run of the extracted cell at ff" in result.stderr


def test_missing_prediction_fails(tmp_path, settle_traces):
    runs = make_runs(tmp_path, settle_traces)
    result = tcl(f"accuracy::compare {{tt {{hsnm_mv 1}} ss {{}} ff {{}}}} [accuracy::measured {runs}]")
    assert result.returncode != 0 and "predicted no" in result.stderr


def test_pending_rows_replaced():
    text = "# header\n\nkept:row                 reason\neuclase:accuracy:old:tt:schematic  old miss\n"
    rows = ("{figure hsnm_mv corner ss netlist extracted predicted 140 simulated 100 error 0.4 accepted 0} "
            "{figure read_current_na corner tt netlist schematic predicted 1 simulated 1 error 0 accepted 1}")
    result = tcl_value(f"puts -nonewline [accuracy::pending {{{text}}} [list {rows}]]")
    lines = result.splitlines()
    assert "kept:row                 reason" in lines
    assert not any("old miss" in line for line in lines)
    (miss,) = [line for line in lines if line.startswith("euclase:accuracy:")]
    assert miss.startswith("euclase:accuracy:hsnm_mv:ss:extracted")
    assert "predicted 140 mV against 100 mV in ngspice (+40.0%)" in miss


def test_accuracy_without_extracted_cell_fails(tmp_path):
    result = engine("accuracy", "-extracted", tmp_path / "none.spice", "-out", tmp_path / "runs")
    assert result.returncode == 1 and "cannot read" in result.stderr


def test_accuracy_report_names_committed_sizes():
    report = (ROOT / "results" / "accuracy.md").read_text()
    for name, size in read_sizes().items():
        assert f"| {name} | {size['kind']} | {size['w']:.3f} | {size['l']:.3f} |" in report


def test_predict_command(tmp_path):
    output = tmp_path / "predictions.md"
    result = engine("predict", "-output", output)
    assert result.returncode == 0, result.stderr
    lines = [line.split() for line in result.stdout.splitlines()]
    corners = {fields[0] for fields in lines}
    assert corners == {"tt", "ss", "ff"}
    assert any(fields[1] == "inl_worst_lsb" for fields in lines)
    assert "## 4 Table rows" in output.read_text()
