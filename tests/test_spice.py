# ------------------------------------------------------------------
# test_spice.py   log parsing and sweep statistics
# ------------------------------------------------------------------

import pytest

from conftest import tcl


def figures(log):
    script = ("source sizing/spice.tcl\n"
              f"set text {{{log}}}\n"
              "dict for {name value} [spice::figures $text] { puts \"$name $value\" }\n")
    return tcl(script)


def statistics(values):
    return tcl("source sizing/euclase.tcl\n"
               f"puts [accuracy::statistics {{{' '.join(map(str, values))}}}]\n")


# ---------------------------- figures -----------------------------

def test_figures_read():
    result = figures("hsnm_mv = 1.5e+02\nshare_before        =  3.99e-01\nNote: done\n")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["hsnm_mv", "1.5e+02", "share_before", "3.99e-01"]


@pytest.mark.parametrize("log, message", [
    ("Error: no such variable\nhsnm_mv = 1\n", "Error: no such variable"),
    ("hsnm_mv = 1\nerror on line 3\n", "error on line 3"),
    ("hsnm_mv = 1\ndoAnalyses: TRAN:  Timestep too small\n", "Timestep too small"),
    ("hsnm_mv = nan\n", "not a number"),
    ("leakage_na = inf\n", "not a number"),
    ("write_margin_mv = 12mV\n", "not a number"),
    ("Note: nothing printed\n", "printed no figures"),
    ("", "printed no figures"),
])
def test_bad_log_fails(log, message):
    result = figures(log)
    assert result.returncode != 0
    assert message in result.stderr


# --------------------------- statistics ---------------------------
# Values 10, 20 and 60: mean 30, sample sigma sqrt((400 + 100 + 900) / 2)
# = sqrt(700) = 26.458.

@pytest.mark.parametrize("values", [[10, 20, 60], [60, 20, 10], [20, 60, 10]])
def test_statistics(values):
    result = statistics(values)
    assert result.returncode == 0, result.stderr
    words = result.stdout.split()
    table = dict(zip(words[::2], map(float, words[1::2])))
    assert table["mean"] == pytest.approx(30.0)
    assert table["sigma"] == pytest.approx(700 ** 0.5)


def test_statistics_needs_two_samples():
    result = statistics([5])
    assert result.returncode != 0
    assert "two samples or more" in result.stderr


# ------------------------------ rows ------------------------------


def rising_rows(lines):
    return tcl("source sizing/spice.tcl\n"
               f"puts [spice::rising_rows {{{lines}}} 2 2 trace.txt owner u]\n")


def test_rising_rows_read():
    result = rising_rows("{0.0 1.5} {0.5 2e-3}")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["{0.0", "1.5}", "{0.5", "0.002}"]


@pytest.mark.parametrize("lines, message", [
    ("{0.0 1.5} {0.0 2.0}", "trace.txt line 3: u does not increase"),
    ("{0.5 1.5} {0.4 2.0}", "trace.txt line 3: u does not increase"),
    ("{0.0 1.5} {0.5}", "trace.txt line 3: expected 2 columns"),
    ("{0.0 1.5} {0.5 x}", "trace.txt line 3: not a number: x"),
])
def test_rising_rows_bad(lines, message):
    result = rising_rows(lines)
    assert result.returncode != 0 and message in result.stderr


def read_wrdata(path):
    return tcl("source sizing/spice.tcl\n"
               f"puts [spice::read_wrdata {{{path}}} owner {{time v(a)}}]\n")


@pytest.mark.parametrize("text, message", [
    (" time v(b)\n 0.0 1.0\n 1.0 2.0\n", "header is 'time v(b)', expected 'time v(a)'"),
    (" time v(a)\n 0.0 1.0\n", "holds 1 samples, fewer than 2"),
    (" time v(a)\n", "holds 0 samples, fewer than 2"),
])
def test_read_wrdata_bad(tmp_path, text, message):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    result = read_wrdata(path)
    assert result.returncode != 0 and message in result.stderr


def test_read_wrdata_rows(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(" time v(a)\n 0.0 1.0\n 1.0 2.0\n")
    result = read_wrdata(path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["{0.0", "1.0}", "{1.0", "2.0}"]
