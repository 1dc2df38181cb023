"""The key under which the benches of one corner share ring_ref's settled state, and its held form."""

import pytest

from bowriq import ring_ref
from bowriq.ngspice import SimulationError

NETLIST = """* cells
.subckt ring_ref vdd vss en ref bias_fast ib_ref vbn_ring ib_pfd
Rx a b 1k
.ends ring_ref
.subckt bias vdd vss en icp_ref ib_amp1 ib_amp2 ib_ref
Ry a b 2k
.ends bias
.subckt other a b
Rz a b 3k
.ends other
"""


def corner(tmp_path, header="* tt\n.temp 25\n", netlist=NETLIST, name="run"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    return {"header": folder / "header.spice", "netlist": folder / "cells.spice"}


DECK = '* ring_ref from rest\n.include "{folder}/header.spice"\nVdd vdd 0 {{vdd}}\n'


def test_same_deck_in_two_run_folders_shares_a_key(tmp_path):
    first, second = corner(tmp_path, name="a"), corner(tmp_path, name="b")
    assert (ring_ref.state_key(first, DECK.format(folder="a"))
            == ring_ref.state_key(second, DECK.format(folder="b")))


def test_header_cell_and_deck_each_change_the_key(tmp_path):
    base = ring_ref.state_key(corner(tmp_path, name="a"), DECK)
    assert ring_ref.state_key(corner(tmp_path, header="* ss\n.temp 125\n", name="b"), DECK) != base
    assert ring_ref.state_key(corner(tmp_path, netlist=NETLIST.replace("1k", "2k"), name="c"), DECK) != base
    assert ring_ref.state_key(corner(tmp_path, name="d"), DECK + "Cx a 0 1f\n") != base


def test_a_cell_the_deck_does_not_place_leaves_the_key(tmp_path):
    base = ring_ref.state_key(corner(tmp_path, name="a"), DECK)
    assert ring_ref.state_key(corner(tmp_path, netlist=NETLIST.replace("3k", "4k"), name="b"), DECK) == base


def test_a_netlist_without_the_cell_cannot_give_a_key(tmp_path):
    import pytest

    with pytest.raises(ring_ref.SimulationError):
        ring_ref.state_key(corner(tmp_path, netlist=NETLIST.replace("subckt bias", "subckt biasx")), DECK)


def test_held_form_keeps_the_copies_and_holds_g():
    nodes = {"g": 0.31, "vdio": 0.3, "x": 0.4, "cs": 0.2, "vbn_ring": 0.33}
    text = ring_ref.held_cell(nodes)
    cards = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert text.startswith(f".subckt {ring_ref.HELD} ")
    assert set(ring_ref.HELD_DEVICES) <= set(cards)
    assert "Vhold_g" in cards and "Cs" not in cards and "Nsrc_a" not in cards
    assert "Vhold_g g vss 0.31" in text
    assert ring_ref.held_nodes(nodes) == {"vdio": 0.3, "vbn_ring": 0.33}


def test_held_form_needs_a_settled_g():
    with pytest.raises(SimulationError):
        ring_ref.held_cell({"vdio": 0.3})
