"""The trim kept for later benches: found only in the same signoff run, for the same deck, corner
and search."""

import pytest

from gustel import spice
from gustel.macro import Macro
from gustel.macro2 import Macro2

CODES = (15, 16)
FIGURES = {"centre": 2438.5e6, "bandwidth": 59.8e6, "gain_db": 8.2, "source_gain_db": 2.1,
           "rejection_db": 16.4}


@pytest.fixture
def kept(tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "GUSTEL_QARRAY",
                "SPICE_USERINIT_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(key, raising=False)
    return tmp_path


def session(folder, corner="typical", top="gustel"):
    """A bench's run folder as signoff lays it out: RUN/spec/BENCH/CORNER, with folder given as
    RUN/BENCH."""
    return spice.Session(folder=folder.parent / "spec" / folder.name / corner, corner=corner, top=top)


def test_a_kept_trim_comes_back_whole(kept):
    first = Macro(session(kept / "trim"))
    assert first.kept_trim() is None
    first.keep_trim(CODES, FIGURES)
    # another bench's folder on the same deck
    codes, figures = Macro(session(kept / "ringdown")).kept_trim()
    assert codes == CODES
    assert figures == FIGURES


def test_comment_lines_do_not_change_the_key(kept):
    one = Macro(session(kept / "trim"))
    other = Macro(session(kept / "ringdown"))
    other.session.cells.write_text("* The cells of bench ringdown\n" + other.session.cells.read_text())
    assert one.trim_key() == other.trim_key()


def test_a_changed_device_changes_the_key(kept):
    one = Macro(session(kept / "trim"))
    other = Macro(session(kept / "ringdown"))
    text = other.session.cells.read_text()
    assert "w=" in text
    other.session.cells.write_text(text.replace("w=", "w=1.01*", 1))
    assert one.trim_key() != other.trim_key()


@pytest.mark.parametrize("corner", ["slow_cold", "fast_hot"])
def test_another_corner_finds_nothing(kept, corner):
    Macro(session(kept / "trim")).keep_trim(CODES, FIGURES)
    assert Macro(session(kept / corner, corner=corner)).kept_trim() is None


def test_supply_and_temperature_are_in_the_key(kept):
    Macro(session(kept / "trim")).keep_trim(CODES, FIGURES)
    assert Macro(session(kept / "a"), vdd=1.08).kept_trim() is None
    assert Macro(session(kept / "b"), temp=85).kept_trim() is None


def test_the_two_pole_has_keys_of_its_own(kept):
    Macro(session(kept / "trim")).keep_trim(CODES, FIGURES)
    assert Macro2(session(kept / "trim2", top="gustel2")).kept_trim() is None


def test_an_unreadable_kept_trim_trims_again(kept, capsys):
    one = Macro(session(kept / "trim"))
    one.keep_trim(CODES, FIGURES)
    path = one.kept_path()
    path.write_text('{"codes": [15')
    assert one.kept_trim() is None
    assert "unreadable" in capsys.readouterr().out


def test_a_kept_trim_is_written_whole(kept):
    one = Macro(session(kept / "trim"))
    one.keep_trim(CODES, FIGURES)
    # no partial file stays behind
    assert [path.suffix for path in one.kept_path().parent.iterdir()] == [".json"]


def test_nothing_is_kept_outside_a_signoff_run(kept):
    # make's runs use build/run, which is no bench folder of a signoff run
    one = Macro(spice.Session(folder=kept / "build" / "run", corner="typical"))
    assert one.kept_path() is None
    one.keep_trim(CODES, FIGURES)
    assert one.kept_trim() is None
    assert not (kept / "trims").exists() and not (kept / "build" / "trims").exists()


def test_another_signoff_run_finds_nothing(kept):
    Macro(session(kept / "first" / "trim")).keep_trim(CODES, FIGURES)
    assert Macro(session(kept / "second" / "ringdown")).kept_trim() is None
