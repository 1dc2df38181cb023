"""Running ngspice decks: the raw reader, nodeset cards, priority and the shared runs of one deck."""

from pathlib import Path

import numpy as np
import pytest

from bowriq import ngspice
from bowriq.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"


def test_last_point_of_a_sweep():
    found = ngspice.read_raw(CASES / "raw_two_points.raw")
    assert found["v(a)"] == ("voltage", pytest.approx(0.35))
    assert found["i(vdd)"] == ("current", pytest.approx(-2e-5))
    assert found["temp-sweep"][1] == pytest.approx(-40)


@pytest.mark.parametrize("name", ["raw_truncated.raw", "raw_garbled.raw", "missing.raw"])
def test_broken_raw_raises(name):
    with pytest.raises(SimulationError):
        ngspice.read_raw(CASES / name)


def test_nodeset_cards_name_every_node():
    cards = ngspice.nodeset({"a": 0.35, "xb.c": 0.1})
    assert cards == ".nodeset v(a)=0.35\n.nodeset v(xb.c)=0.1\n"


def test_priority_is_lowered_only_when_asked():
    assert ngspice.lowered(0) is None
    assert callable(ngspice.lowered(ngspice.YIELD))


DIVIDER = """* two resistors
.include "{part}"
Vin in 0 1
Xdiv in out half
.op
.control
run
wrdata out.txt v(out)
.endc
.end
"""


def shared_deck(tmp_path, monkeypatch, value="1k"):
    monkeypatch.setattr(ngspice, "RUNS", tmp_path / "decks")
    part = tmp_path / "half.sp"
    part.write_text(f".subckt half a b\nR1 a b {value}\nR2 b 0 1k\n.ends half\n")
    return DIVIDER.format(part=part)


def test_the_same_deck_runs_once_and_each_folder_gets_its_files(tmp_path, monkeypatch, capsys):
    deck = shared_deck(tmp_path, monkeypatch)
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    ngspice.run(deck, first, "divider")
    assert "taken" not in capsys.readouterr().out
    ngspice.run(deck, second, "again")
    assert "its files are taken" in capsys.readouterr().out
    assert (second / "out.txt").read_text() == (first / "out.txt").read_text()
    assert (second / "again.sp").read_text() == deck
    assert (second / "again.log").exists()


def test_a_changed_included_file_makes_a_new_run(tmp_path, monkeypatch, capsys):
    deck = shared_deck(tmp_path, monkeypatch)
    key = ngspice.deck_key(deck, tmp_path)
    assert ngspice.deck_key(shared_deck(tmp_path, monkeypatch, "2k"), tmp_path) != key


def test_a_failed_run_is_not_kept(tmp_path, monkeypatch):
    deck = shared_deck(tmp_path, monkeypatch).replace("Vin in 0 1", "Vin in 0 {nothing}")
    for folder in ("first", "second"):
        (tmp_path / folder).mkdir()
        with pytest.raises(SimulationError):
            ngspice.run(deck, tmp_path / folder, "broken")
        assert (tmp_path / folder / "broken.log").exists()
    assert not any(path.is_dir() for path in (tmp_path / "decks").iterdir())


def test_a_missing_included_file_raises(tmp_path):
    with pytest.raises(SimulationError):
        ngspice.deck_key('.include "nothing.sp"\n.end\n', tmp_path)


def test_comment_lines_do_not_change_the_key(tmp_path, monkeypatch):
    deck = shared_deck(tmp_path, monkeypatch)
    assert ngspice.deck_key(deck.replace("* two resistors", "* another title\n* and a note"), tmp_path) == \
        ngspice.deck_key(deck, tmp_path)


def test_repeated_times_keep_their_last_row():
    data = np.array([[0.0, 1.0], [1.0, 2.0], [1.0, 3.0], [2.0, 4.0]])
    assert ngspice.distinct(data).tolist() == [[0.0, 1.0], [1.0, 3.0], [2.0, 4.0]]
    backwards = np.array([[0.0, 1.0], [2.0, 2.0], [1.0, 3.0]])
    assert len(ngspice.distinct(backwards)) == 3


def test_a_run_past_its_time_raises_timed_out(tmp_path, monkeypatch):
    import subprocess

    def slow(*arguments, **options):
        raise subprocess.TimeoutExpired("ngspice", options["timeout"])

    monkeypatch.setattr(ngspice.subprocess, "run", slow)
    with pytest.raises(ngspice.TimedOut, match="ran past 2 minutes"):
        ngspice.run_in("* deck\n.end\n", tmp_path, "deck", 2, tmp_path / "deck.log")
