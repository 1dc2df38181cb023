"""Held forms of cells: the devices that carry a cell's outputs, or load its inputs, with the nets that set
their gates held by sources at a settled state.

A held form stands in for its cell in a long transient whose subject is elsewhere: the kept devices keep
their output resistance, their capacitance and their leakage, and the cell's core, which only sets those
gates or reads those inputs, is left out with its time steps' cost. The bias block and ring_ref hold their
outputs' gates; the divider bench keeps the pfd's fb input stages and holds nothing."""

import re
from pathlib import Path

from bowriq.ngspice import SimulationError


def cell_text(path):
    """The netlist with its continuation lines joined."""
    return re.sub(r"\n\+", " ", Path(path).read_text())


def ports(name, path, text=None):
    """The subcircuit's ports, from text where the caller has read the netlist already."""
    found = re.search(rf"(?mi)^\.subckt\s+{name}\s+(.*)$", text if text is not None else cell_text(path))
    if not found:
        raise SimulationError(f"no .subckt {name} line in {path}")
    return found[1].split()


def kept(path, keep, count=None):
    """The device lines of the netlist whose names match keep in full, and the nets they join; with count,
    exactly that many lines or an error."""
    text = cell_text(path)
    pattern = re.compile(keep)
    lines = [line for line in text.splitlines() if line.split()[:1] and pattern.fullmatch(line.split()[0])]
    if count is not None and len(lines) != count:
        raise SimulationError(f"{Path(path).name} has {len(lines)} of the {count} devices that the held form keeps")
    nets = {net for line in lines for net in line.split("$")[0].split()[1:5 if line[0] in "Nn" else 3]}
    return text, lines, nets


def cell(path, name, held_name, keep, holds, count=None):
    """The cell as held_name: its devices named by keep, the wire loads of their nets, and a source on
    each net of holds at the given voltage."""
    text, lines, nets = kept(path, keep, count)
    missing = sorted(net for net in holds if net not in nets)
    if missing:
        raise SimulationError(f"{name}'s held form has no device on {', '.join(missing)}")
    lines += [line for line in text.splitlines() if re.match(r"Cw\S+\s", line) and line.split()[1] in nets]
    sources = [f"Vhold_{net} {net} vss {volts:.6g} $ settled {net}" for net, volts in holds.items()]
    return "\n".join([f".subckt {held_name} {' '.join(ports(name, path, text))}", *lines, *sources,
                      f".ends {held_name}"]) + "\n"


def nodes(path, keep, settled, holds, count=None):
    """Those of the settled node voltages that the held form has, less the nets its sources hold."""
    _, _, nets = kept(path, keep, count)
    return {node: volts for node, volts in settled.items() if node in nets and node not in holds}
