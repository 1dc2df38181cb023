"""The bias block's held form, for the loop's settling deck.

The settling deck's subject is the loop: the bias block only sets the pump's reference and the two
amplifiers' tails, each through a stack of output devices from vbp or vbpr. The held form keeps those
stacks, the ties on their nets and the wire loads, and holds vbp, vbpr and enb at the operating point's
voltages. It drops 133 of the block's 209 devices, whose core only sets those gates."""

from pathlib import Path

from bowriq import held
from bowriq.ngspice import SimulationError

PATH = Path(__file__).resolve().parent.parent / "spice" / "bias.sp"
HELD = "bias_held"
# the output stacks to ib_amp1, ib_amp2 and ib_ref, the pump reference pair, and the ties on their nets
KEEP = r"N(ia1|ia2|ref)_\d+|Nicp[12]|Ntie_(ia1_\d+|ia2_\d+|ref_\d+|im|icp|amp1|amp2|ref)"
HOLDS = ("vbp", "vbpr", "enb")


def held_cell(nodes, path=PATH):
    """bias.sp as HELD, with vbp, vbpr and enb at their voltages in nodes (the block's own node names)."""
    missing = [net for net in HOLDS if net not in nodes]
    if missing:
        raise SimulationError(f"the bias block's operating point has no voltage for {', '.join(missing)}")
    return held.cell(path, "bias", HELD, KEEP, {net: nodes[net] for net in HOLDS})


def held_nodes(nodes, path=PATH):
    """Those of the bias block's node voltages that the held form has, less the nets it holds."""
    return held.nodes(path, KEEP, nodes, HOLDS)
