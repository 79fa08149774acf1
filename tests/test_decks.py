# ------------------------------------------------------------------
# test_decks.py   settings of the benches' decks
# ------------------------------------------------------------------

import pytest

from conftest import ROOT

DECKS = sorted((ROOT / "benches").glob("*.sp"))


def one_thread(text):
    """True where the first line of the control section sets one thread"""
    lines = [line.strip() for line in text.splitlines()]
    if lines.count(".control") != 1:
        return False
    index = lines.index(".control")
    return index + 1 < len(lines) and lines[index + 1] == "set num_threads=1"


# signoff runs these decks without a .spiceinit, and this ngspice
# otherwise runs two OpenMP threads
@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_deck_runs_one_thread(deck):
    assert one_thread(deck.read_text())


def test_decks_found():
    assert len(DECKS) >= 9


@pytest.mark.parametrize("text", [
    "* deck\n.control\nset noaskquit\nset num_threads=1\n.endc\n",
    "* deck\n.control\nset noaskquit\n.endc\n",
    "* deck\nset num_threads=1\n",
    "* deck\n.control\nset num_threads=1\n.endc\n.control\nset noaskquit\n.endc\n",
    "* deck\n.control",
    "",
], ids=["late", "missing", "no_control", "two_controls", "control_last", "empty"])
def test_deck_without_one_thread_fails(text):
    assert not one_thread(text)
