import pytest

from bowriq import mismatch

NETLIST = """* cells
.subckt amp vdd vss a y
Nn1 y a vss vss nmos_lvt l=20n nfin=4
Np1 y a vdd vdd pmos_lvt l=20n nfin=1
Rload y vss 1k
.ends amp
.subckt INVx1 A Y VDD VSS
MM0 Y A VSS VSS nmos_rvt l=20n nfin=1
.ends INVx1
"""


def test_every_finfet_of_the_named_cells_gets_its_sigma():
    text = mismatch.apply(NETLIST, ["amp"])
    assert "Nn1 y a vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,0.005,1)}" in text
    assert "Np1 y a vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,0.01,1)}" in text
    assert "Rload y vss 1k\n" in text
    assert "MM0 Y A VSS VSS nmos_rvt l=20n nfin=1\n" in text


def test_keep_narrows_the_draw():
    text = mismatch.apply(NETLIST, ["amp"], keep=lambda cell, device: device == "Np1")
    assert text.count("delvtrand") == 1
    assert "Np1" in text.split("delvtrand")[0].splitlines()[-1]


def test_a_cell_without_finfets_fails():
    with pytest.raises(ValueError, match="INVx1"):
        mismatch.apply(NETLIST, ["amp", "INVx1"])


def test_a_finfet_without_fins_fails():
    with pytest.raises(ValueError, match="nfin"):
        mismatch.apply(NETLIST.replace(" nfin=4", ""), ["amp"])


def test_seed_comes_before_the_header():
    text = mismatch.head({"header": "h.spice"}, "m.spice", 12, "pump")
    assert text.index(".option seed=12") < text.index("h.spice")


def test_a_blank_line_inside_a_cell_is_kept():
    text = mismatch.apply(NETLIST.replace("Np1", "\nNp1"), ["amp"])
    assert text.count("delvtrand") == 2
    assert "\n\nNp1" in text


def test_the_draw_goes_before_an_inline_comment():
    commented = NETLIST.replace("nfin=4\n", "nfin=4 $ input pair, nfin=99 here is only a remark\n")
    text = mismatch.apply(commented, ["amp"])
    assert ("Nn1 y a vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,0.005,1)} $ input pair, nfin=99 here "
            "is only a remark") in text
