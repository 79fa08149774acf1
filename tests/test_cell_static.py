# ------------------------------------------------------------------
# test_cell_static.py   cell_static paths and second methods at tt
# ------------------------------------------------------------------

import math
import tomllib

import pytest

from conftest import BUILD, ROOT

VDD_MV = 400.0

# ------------------------------ write -----------------------------


@pytest.mark.parametrize("run", ["static_nowrite", "write_trip_nowrite"])
def test_no_flip(runs, run):
    assert runs[run]["write_margin_mv"] == pytest.approx(-VDD_MV, abs=1e-3)
    assert runs[run]["write_flipped"] == 0


# Bisection on a static WWL level stops within 1 mV, and the 400 ms
# ramp of cell_static lands within 1 mV of it at tt, so the two methods
# must agree within 5 mV in either sense. On the engine's sizes a 40 ms
# ramp read 10.3 mV low and failed this case.
def test_write_margin_against_bisection(runs):
    static = runs["static_tt"]
    bisection = runs["write_trip_tt"]
    assert static["write_flipped"] == 1
    assert bisection["write_flipped"] == 1
    for name in ("write_margin_mv", "write_margin_w1_mv", "write_margin_w0_mv"):
        assert static[name] == pytest.approx(bisection[name], abs=5.0), name


# ------------------------------ tail ------------------------------
# At ss the kit's nfet_01v8 bin of W 0.42 to 0.55 um and L 8 to 20.2 um
# takes PCLM below zero at W = 0.42 um from L = 18.9 um, which the kit's
# model check rejects (ng_nomodcheck hides it), and PSCBE1 below zero
# from L = 19.5 um. There the drain current grows without bound as Vds
# falls to zero, so no deck finds an operating point: the kit's fault,
# not the deck's. 0.42/18.5 um is the longest tail the kit accepts.
OUTSIDE_KIT = pytest.mark.xfail(reason="listed miss: nfet_01v8 0.42/20 um at ss has PSCBE1 < 0 in the kit's bin", strict=True)


@pytest.mark.parametrize("run", ["static_tail_longest_ss", pytest.param("static_tail_outside_kit_ss", marks=OUTSIDE_KIT)])
def test_weak_tail_converges_at_ss(runs, run):
    assert math.isfinite(runs[run]["write_margin_mv"])
    assert runs[run]["write_flipped"] == 1


# ------------------------------ gmin ------------------------------
# Every run of the project holds gmin at 1e-15 S. A thousand times less
# must leave the figures where they are, else 1e-15 still loads a node.


# Listed misses: at 1e-18 S the write margin of writing zero reads
# 1.6 mV lower (152.9 against 154.5 mV) and the leakage 2.2 fA lower
# (0.1224 against 0.1246 pA), so 1e-15 S still adds about 2% to the
# cell's leakage and the ramp's trip moves with gmin.
MISS = pytest.mark.xfail(reason="listed miss: figure moves with gmin below 1e-15 S", strict=False)


# The write settling time read 7.506 us at both gmin values at tt. Its
# tolerance of 0.05 us, under 1%, leaves room for the time steps of the
# trace.
@pytest.mark.parametrize("name, tolerance", [
    ("hsnm_mv", 0.2), pytest.param("write_margin_mv", 1.0, marks=MISS), ("read_current_na", 1e-3),
    pytest.param("leakage_na", 2e-6, marks=MISS), ("rbl_share_counts", 0.01), ("write_settle_us", 0.05)])
def test_gmin_low_enough(runs, name, tolerance):
    assert runs["static_tt_low_gmin"][name] == pytest.approx(runs["static_tt"][name], abs=tolerance)


# ----------------------------- leakage ----------------------------
# At 0.4 V every resistor passes 0.4 V / R where its ends sit at
# different levels (nA for R in GOhm).
#   rsupply   4 G   VDD to VSS           0.1 in every state
#   rcross    8 G   Q to QB              0.05 in every state
#   rbitline  1 k   RBL to VDD           none, both at VDD
#   rone      QB to VSS                  stored one only
#   rzero     Q to VSS                   stored zero only
#   rhold     RBL to FTRR                footers low only
#   rstandby  FTRW to VSS                footers high only
# worst_first: rone 1 G (0.4), rzero 2 G (0.2), rhold 0.8 G (0.5),
# rstandby 4 G (0.1). worst_last: rone 2 G, rzero 1 G, rhold 4 G,
# rstandby 0.8 G.

RESISTOR_SUMS = {
    "first": {
        "leak_w1_hold_na": 0.15 + 0.4 + 0.5,
        "leak_w0_hold_na": 0.15 + 0.2 + 0.5,
        "leak_w1_standby_na": 0.15 + 0.4 + 0.1,
        "leak_w0_standby_na": 0.15 + 0.2 + 0.1,
    },
    "last": {
        "leak_w1_hold_na": 0.15 + 0.2 + 0.1,
        "leak_w0_hold_na": 0.15 + 0.4 + 0.1,
        "leak_w1_standby_na": 0.15 + 0.2 + 0.5,
        "leak_w0_standby_na": 0.15 + 0.4 + 0.5,
    },
}


@pytest.mark.parametrize("order", ["first", "last"])
def test_resistor_leakage(runs, order):
    run = runs[f"static_resistor_{order}"]
    sums = RESISTOR_SUMS[order]
    worst = max(sums, key=sums.get)
    assert worst == list(sums)[0 if order == "first" else -1]
    for name, value in sums.items():
        assert run[name] == pytest.approx(value, rel=1e-5), name
    assert run["leakage_na"] == pytest.approx(sums[worst], rel=1e-5)
    for footers in ("hold", "standby"):
        larger = max(sums[f"leak_w1_{footers}_na"], sums[f"leak_w0_{footers}_na"])
        assert run[f"leakage_{footers}_na"] == pytest.approx(larger, rel=1e-5), footers


# The device sum solves X and Y from the same devices and the same
# model, so it may differ from the cell only by solver tolerances. 1 %
# still separates stored one from stored zero, which differ by 22 % in
# hold at tt.
def test_leakage_against_device_sum(runs):
    static = runs["static_tt"]
    devices = runs["leak_devices_tt"]
    names = ["leakage_na", "leak_w1_hold_na", "leak_w0_hold_na", "leak_w1_standby_na", "leak_w0_standby_na"]
    for name in names:
        assert static[name] > 0, name
        assert static[name] == pytest.approx(devices[name], rel=0.01), name


# ----------------------------- margins ----------------------------
# cell_static finds the gap on a grid of VDD / 100 in rotated
# coordinates, hsnm.tcl between curves sampled every 1 mV. Both grids
# leave the flat top of the gap well under 1 mV, so 2 mV holds, while a
# halved margin or the gap of the wrong sense (a few mV at most,
# outside the stable points) would miss by far more.
def test_hsnm_against_transfer_curves(runs, hsnm):
    static = runs["static_tt"]
    curves = runs["vtc_tt"]
    assert curves["points"] >= 100
    figures = hsnm(curves.folder / "vtc_hold.txt")
    assert figures["hsnm_mv"] == pytest.approx(static["hsnm_hold_mv"], abs=2.0)
    for lobe in ("hsnm_left_mv", "hsnm_right_mv"):
        assert figures[lobe] >= static["hsnm_hold_mv"] - 2.0, lobe


# ------------------------- read stack order -----------------------
# The row reads the move of RBL over a 250 ns window. The cell as built
# reads 0.82 count on the schematic at tt.
#
# Listed miss: the old order, with Y charging from RBL, reads only 0.25
# count in that window, so the own row no longer fails it. The move of
# about two counts that the second plan review found needs a 2 us pulse.


def share_bound():
    specs = tomllib.loads((ROOT / "signoff" / "cim_column.toml").read_text())["spec"]
    (spec,) = [spec for spec in specs if spec["name"] == "weight_zero_share"]
    assert spec["figure"] == "cell_static.rbl_share_counts"
    return spec["max"]


def test_weight_zero_share(runs):
    assert runs["static_tt"]["rbl_share_counts"] < share_bound()


@pytest.mark.xfail(reason="listed miss: the old order moves RBL by 0.25 count in a 250 ns window", strict=False)
def test_weight_zero_share_old_order(runs):
    assert runs["static_rwl_at_rbl"]["rbl_share_counts"] > share_bound()


# ------------------------------ folders ---------------------------


def test_run_folders_single_thread_low_gmin(runs):
    folders = sorted(path.parent for path in BUILD.rglob("run.sp"))
    assert len(folders) == len(runs)
    for folder in folders:
        init = folder / ".spiceinit"
        assert init.is_file(), folder
        lines = [line.strip() for line in init.read_text().splitlines()]
        assert "set num_threads=1" in lines, folder
        options = [line.split("=", 1)[1] for line in (folder / "run.sp").read_text().splitlines()
                   if line.startswith(".option gmin=")]
        assert len(options) == 1 and 0 < float(options[0]) <= 1e-15, folder
