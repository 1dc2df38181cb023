"""The key under which the benches of one corner share ring_ref's settled state."""

from bowriq import ring_ref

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
