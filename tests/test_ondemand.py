# ------------------------------------------------------------------
# test_ondemand.py   sizes off the fitted grid and the kit's bins
# ------------------------------------------------------------------

import subprocess

import pytest

import conftest
from conftest import ROOT


def tcl(script, timeout=300):
    return conftest.tcl(f"source sizing/euclase.tcl\n{script}", timeout=timeout)


def engine(*arguments):
    return subprocess.run(["tclsh", "sizing/euclase.tcl", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


def tcl_value(script, timeout=300):
    result = tcl(script, timeout)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def rows_of(text):
    rows = {}
    for line in text.splitlines():
        words = line.split()
        rows[(words[0], words[1], words[2])] = dict(zip(words[3::2], words[4::2]))
    return rows


# Every row of tt for 'sizes', with the cache in 'cache', printed a row
# a line as device w l and its figures
def tt_rows(cache, sizes, drop=()):
    dropped = " ".join(f"{{{device} {w} {l}}}" for device, w, l in drop)
    wanted = " ".join(f"{{{kind} {w} {l}}}" for kind, w, l in sizes)
    return tcl_value(f"""
        set ondemand::cache {cache}
        set rows {{}}
        foreach row [fit::read_table results/fits/tt.txt] {{
            set key [list [dict get $row device] [dict get $row w] [dict get $row l]]
            set drop 0
            foreach gone {{{dropped}}} {{
                if {{[lindex $gone 0] eq [lindex $key 0] && abs([lindex $gone 1] - [lindex $key 1]) < 1e-6
                    && abs([lindex $gone 2] - [lindex $key 2]) < 1e-6}} {{ set drop 1 }}
            }}
            if {{!$drop}} {{ lappend rows $row }}
        }}
        set tables [ondemand::complete [dict create tt $rows] {{{wanted}}}]
        foreach size {{{wanted}}} {{
            lassign $size kind w l
            set row [fit::lookup [dict get $tables tt] ${{kind}}_01v8 $w $l]
            puts "[dict get $row device] $w $l source [string map {{{{ }} _}} [ondemand::source [dict get $tables tt] $kind $w $l]] [dict remove $row device w l source entry]"
        }}""")


FIGURES = ["slope_mv_dec", "i_ref_pa_um", "dibl_mv_v", "ioff_fa_um", "stack_factor", "i_vdd_na_um",
           "vdd_ratio", "c_gate_ff", "c_gate_high_ff", "c_drain_ff"]


# ------------------------------------------------------------------
# On demand against the fitted grid
# ------------------------------------------------------------------
# A size of the grid, taken out of the table, is characterised on
# demand in a deck of two sizes, so its row must be the grid's row to
# the table's rounding.


def test_grid_size_on_demand_is_the_grid_row(tmp_path):
    committed = rows_of(tt_rows(tmp_path / "none", [("nfet", "0.840", "0.220"), ("pfet", "0.420", "0.250")]))
    fresh = rows_of(tt_rows(tmp_path / "cache", [("nfet", "0.840", "0.220"), ("pfet", "0.420", "0.250")],
                            drop=[("nfet_01v8", 0.84, 0.22), ("pfet_01v8", 0.42, 0.25)]))
    assert set(committed) == set(fresh)
    for key, row in fresh.items():
        assert row["source"] == "on_demand" and committed[key]["source"] == "grid"
        for name in FIGURES:
            assert float(row[name]) == pytest.approx(float(committed[key][name]), rel=5e-3, abs=1e-3), (key, name)
    assert (tmp_path / "cache" / "tt" / "n_840_220.txt").exists()
    assert not (tmp_path / "cache" / "run").exists() or not any((tmp_path / "cache" / "run").iterdir())


# A size between grid points lies between its neighbours where the
# figure is monotonic in length, so a swapped W and L or a row of
# another size would show
def test_off_grid_size_between_its_neighbours(tmp_path):
    rows = rows_of(tt_rows(tmp_path, [("nfet", "0.840", "0.400"), ("nfet", "0.840", "0.350"),
                                      ("nfet", "0.840", "0.500")]))
    middle, short, long = (rows[("nfet_01v8", "0.840", l)] for l in ("0.400", "0.350", "0.500"))
    assert middle["source"] == "on_demand" and short["source"] == "grid"
    for name in ("c_gate_ff", "ioff_fa_um"):
        values = sorted([float(short[name]), float(long[name])])
        assert values[0] < float(middle[name]) < values[1], name


# ------------------------------------------------------------------
# predict at sizes off the grid
# ------------------------------------------------------------------
# The cell of the finding: nfet 0.63/0.50 um and pfet 0.42/0.80 um. A
# direct characterisation of the same sizes, in a grid deck of its own
# with other neighbours, must give the same predictions.

OFF_GRID = """
set sizes [netlist::read_sizes cells/bitcell9t.sizes.tcl]
set sizes [size::set_group $sizes pulldown 0.630 0.500]
set sizes [size::set_group $sizes pullup 0.420 0.800]
set sizes [size::set_group $sizes write 1.260 1.000]
"""


def test_predict_off_grid_against_direct_characterisation(tmp_path):
    text = tcl_value(OFF_GRID + f"""
        set ondemand::cache {tmp_path / 'cache'}
        set grid [list w {{0.420 0.630 1.260}} l {{0.500 0.800 1.000}}]
        set folder [characterise::prepare {tmp_path / 'direct'} tt $grid]
        spice::run_all [list $folder] 1
        set direct [fit::corner [file join $folder sweep.txt] $grid]
        set committed [fit::read_table results/fits/tt.txt]
        set sigmas [predict::sigmas $sizes]
        set tables [ondemand::complete [dict create tt $committed] [ondemand::sizes_of $sizes]]
        set on_demand [predict::corner $sizes [dict get $tables tt] $sigmas]
        set by_direct [predict::corner $sizes [concat $committed $direct] $sigmas]
        foreach name {{hsnm_mv write_trip_mv read_current_na cap_q_ff cap_qb_ff hsnm_sigma_mv}} {{
            puts "$name [dict get $on_demand $name] [dict get $by_direct $name]"
        }}
        puts "source [predict::source hsnm_mv $sizes [dict get $tables tt]]"
    """, timeout=600)
    lines = text.splitlines()
    for line in lines[:-1]:
        name, on_demand, direct = line.split()
        assert float(on_demand) == pytest.approx(float(direct), rel=2e-3), name
    assert lines[-1] == ("source hsnm: M1, M3 nfet_01v8 0.630/0.500 on demand; "
                         "M2, M4 pfet_01v8 0.420/0.800 on demand")


def test_predict_command_gives_every_source(tmp_path):
    sizes = tmp_path / "sizes.tcl"
    text = tcl_value(OFF_GRID + f"size::write {sizes} $sizes")
    result = engine("predict", "-sizes", sizes, "-jobs", 2)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 3 * 25 and text == ""
    for line in lines:
        assert " = " in line and ": " in line.split(" = ")[1], line
    hsnm = [line for line in lines if line.startswith("tt   hsnm_mv ")][0]
    assert "nfet_01v8 0.630/0.500 on demand" in hsnm and "pfet_01v8 0.420/0.800 on demand" in hsnm
    read = [line for line in lines if line.startswith("ss   read_current_na ")][0]
    assert read.endswith("read_current: M8, M9 nfet_01v8 1.260/1.000 grid")


def test_unknown_figure_has_no_source():
    result = tcl("predict::source hsnm_new_mv [netlist::read_sizes cells/bitcell9t.sizes.tcl] {}")
    assert result.returncode != 0 and "no source is known for hsnm_new_mv" in result.stderr


# ------------------------------------------------------------------
# The kit's grid and bins
# ------------------------------------------------------------------


@pytest.mark.parametrize("kind, w, l, message", [
    ("nfet", "0.415", "0.500", "no model bin"), ("pfet", "0.420", "0.145", "no model bin"),
    ("nfet", "0.420", "20.205", "no model bin"), ("nfet", "0.632", "0.500", "off the kit's grid"),
    ("pfet", "0.420", "0.8001", "off the kit's grid"), ("nfet", "-0.630", "0.500", "not a size")])
def test_size_outside_the_kit_refused(tmp_path, kind, w, l, message):
    result = tcl(f"""
        set ondemand::cache {tmp_path}
        ondemand::complete [dict create tt [fit::read_table results/fits/tt.txt]] {{{{{kind} {w} {l}}}}}""")
    assert result.returncode != 0 and message in result.stderr and f"{kind}_01v8" in result.stderr
    assert not (tmp_path / "tt").exists()


@pytest.mark.parametrize("kind, w, l", [("nfet", "0.420", "0.150"), ("pfet", "0.420", "20.200"),
                                         ("nfet", "1010.000", "0.150")])
def test_size_at_the_kit_edges_accepted(kind, w, l):
    assert tcl_value(f"puts [kit::check_size {kind}_01v8 {w} {l}]") == f"{w} {l}"


def test_predict_refuses_a_size_outside_the_bins(tmp_path):
    sizes = tmp_path / "sizes.tcl"
    tcl_value(f"""
        set sizes [size::set_group [netlist::read_sizes cells/bitcell9t.sizes.tcl] pulldown 0.300 0.220]
        size::write {sizes} $sizes""")
    result = engine("predict", "-sizes", sizes)
    assert result.returncode == 1 and "nfet_01v8 w=0.300 l=0.220 um lies in no model bin" in result.stderr


# ------------------------------------------------------------------
# Cache entries
# ------------------------------------------------------------------

SIZE = ("nfet", "0.635", "0.500")
ENTRY = "n_635_500.txt"


def cached_row(cache):
    return rows_of(tt_rows(cache, [SIZE]))[("nfet_01v8", "0.635", "0.500")]


@pytest.fixture(scope="module")
def first_entry(tmp_path_factory):
    cache = tmp_path_factory.mktemp("cache")
    row = cached_row(cache)
    return cache, row, (cache / "tt" / ENTRY).read_text()


def test_entry_read_again_without_a_run(first_entry, tmp_path):
    cache, row, text = first_entry
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / ENTRY).write_text(text)
    again = tcl(f"""
        proc spice::run_all {{args}} {{ error "a deck ran" }}
        set ondemand::cache {tmp_path}
        set tables [ondemand::complete [dict create tt [fit::read_table results/fits/tt.txt]] {{{{{' '.join(SIZE)}}}}}]
        puts [dict get [fit::lookup [dict get $tables tt] nfet_01v8 0.635 0.500] i_ref_pa_um]""")
    assert again.returncode == 0, again.stderr
    assert float(again.stdout) == pytest.approx(float(row["i_ref_pa_um"]), rel=1e-12)


def test_missing_entry_is_characterised_again(first_entry, tmp_path):
    cache, row, text = first_entry
    (tmp_path / "tt").mkdir()
    fresh = cached_row(tmp_path)
    assert fresh == row
    assert (tmp_path / "tt" / ENTRY).read_text().splitlines()[-1] == text.splitlines()[-1]


def test_stale_entry_is_characterised_again(first_entry, tmp_path):
    cache, row, text = first_entry
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / ENTRY).write_text(text.replace("gmin=1e-18", "gmin=1e-15").replace(
        row["i_ref_pa_um"], "99.99"))
    assert cached_row(tmp_path)["i_ref_pa_um"] == row["i_ref_pa_um"]
    assert "gmin=1e-18" in (tmp_path / "tt" / ENTRY).read_text()


def garble_number(text):
    lines = text.splitlines()
    fields = lines[-1].split()
    fields[3] = "nan"
    return "\n".join(lines[:-1] + ["  " + " ".join(fields)]) + "\n"


def garble_short(text):
    lines = text.splitlines()
    return "\n".join(lines[:-1] + [" ".join(lines[-1].split()[:8])]) + "\n"


def garble_size(text):
    lines = text.splitlines()
    return "\n".join(lines[:-1] + [lines[-1].replace(" 0.635 ", " 0.640 ")]) + "\n"


def garble_rows(text):
    return text + text.splitlines()[-1] + "\n"


@pytest.mark.parametrize("damage, message", [
    (garble_number, "garbled"), (garble_short, "garbled"), (garble_size, "not nfet_01v8 0.635/0.500"),
    (garble_rows, "holds 2 rows"), (lambda text: "", "has no key line"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("  ")) + "\n", "garbled"),
    (lambda text: "\n".join(line for line in text.splitlines() if "key:" not in line) + "\n", "has no key line")])
def test_garbled_entry_refused(first_entry, tmp_path, damage, message):
    cache, row, text = first_entry
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / ENTRY).write_text(damage(text))
    result = tcl(f"""
        set ondemand::cache {tmp_path}
        ondemand::complete [dict create tt [fit::read_table results/fits/tt.txt]] {{{{{' '.join(SIZE)}}}}}""")
    assert result.returncode != 0 and message in result.stderr and ENTRY in result.stderr


def test_failed_deck_writes_no_entry(tmp_path):
    result = tcl(f"""
        set ondemand::cache {tmp_path}
        set characterise::gate_top 0.02
        ondemand::complete [dict create tt [fit::read_table results/fits/tt.txt]] {{{{{' '.join(SIZE)}}}}}""")
    assert result.returncode != 0
    assert not (tmp_path / "tt" / ENTRY).exists()
