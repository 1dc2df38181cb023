import pytest

from bowriq import bias, held
from bowriq.ngspice import SimulationError

NETLIST = """* a bias cell
.subckt cell vdd vss en out
Ncore a a vss vss nmos_lvt l=20n nfin=2 $ core
Nout1 out g m vdd pmos_lvt l=20n nfin=4 $ output
+ $ continued
Nout2 m g vdd vdd pmos_lvt l=20n nfin=4 $ stacked
Ntie out en vss vss nmos_rvt l=20n nfin=1
Cwg g vss {0.15f*wire_scale}
Cwa a vss {0.15f*wire_scale}
.ends cell
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text(NETLIST)
    return path


def test_held_cell_keeps_the_outputs_and_holds_their_gate(netlist):
    text = held.cell(netlist, "cell", "cell_held", r"Nout\d|Ntie", {"g": 0.4})
    cards = [line.split()[0] for line in text.splitlines()]
    assert cards == [".subckt", "Nout1", "Nout2", "Ntie", "Cwg", "Vhold_g", ".ends"]
    assert text.splitlines()[0] == ".subckt cell_held vdd vss en out"
    assert "Vhold_g g vss 0.4 $ settled g" in text


def test_held_cell_needs_a_kept_device_on_each_held_net(netlist):
    with pytest.raises(SimulationError):
        held.cell(netlist, "cell", "cell_held", r"Nout\d", {"a": 0.4})


def test_held_nodes_are_the_kept_nets_less_the_held_ones(netlist):
    settled = {"g": 0.4, "m": 0.6, "a": 0.3, "out": 0.2}
    assert held.nodes(netlist, r"Nout\d", settled, ("g",)) == {"m": 0.6, "out": 0.2}


def test_bias_held_form_keeps_the_output_stacks():
    text = bias.held_cell({"vbp": 0.39, "vbpr": 0.38, "enb": 0.0, "vbn": 0.3})
    devices = [line.split()[0] for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == 76
    assert {"Nia1_1", "Nia2_12", "Nref_12", "Nicp1", "Nicp2", "Ntie_icp", "Ntie_im"} <= set(devices)
    assert not any(name.startswith(("Nmp", "Nmn", "Nota", "Ndio", "Nsu")) for name in devices)
    assert text.splitlines()[0] == f".subckt {bias.HELD} vdd vss en icp_ref ib_amp1 ib_amp2 ib_ref"
    assert "Vhold_vbpr vbpr vss 0.38 $ settled vbpr" in text


def test_bias_held_form_needs_its_gates():
    with pytest.raises(SimulationError):
        bias.held_cell({"vbp": 0.39, "enb": 0.0})
