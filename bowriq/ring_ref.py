"""ring_ref in the benches: its settled state from one transient from rest, and its DC stand-in."""

import fcntl
import hashlib
import json
import os
import re
import threading
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

from bowriq import held as held_form
from bowriq import ngspice
from bowriq.ngspice import SimulationError

SPICE = Path(__file__).resolve().parent.parent / "spice"
# Every bench at a corner settles the same block from rest in the same deck, one process a run. The first
# to get there runs it; the others wait on its lock and read its state. The key is the deck's text without
# its include lines, with the corner's header and the netlists of the cells it places, so a change to any
# of them makes a new key. A clean clone has no such folder.
STATES = Path(__file__).resolve().parent.parent / "build" / "ring_ref_states"
SHARED_CELLS = ("ring_ref", "bias")
PORTS = ("vdd", "vss", "en", "ref", "bias_fast", "ib_ref", "vbn_ring", "ib_pfd")

# Reference clock
F_REF = 400e6
T_REF = 1 / F_REF
SLEW = 20e-12
REF_DELAY = 1e-9

# One run from rest, enabled at ENABLE with the bypass closed. It ends as far before a rising edge of ref
# as the bench's own first edge comes after its start, so that the bench picks up the same phase. Any
# other phase leaves x off by Cs's share of a cycle, and the amplifier takes over 15 ns to recover
# (a 0.9 ns slip moved the ring by 0.66% at tt).
ENABLE = 0.5e-9
SETTLE_CYCLES = 200
LATEST_FIRST_EDGE = T_REF / 2 - 2 * SLEW
MAX_STEP = 20e-12
# Output is interpolated onto this grid, ten points a reference cycle, to keep every node's record small
GRID = 0.25e-9
DRIFT_CYCLES = 16
DRIFT_LIMIT = 1e-4

STAND_IN = "ring_ref_dc"

# The port nets whose charge is held with the block's own nodes
HELD_PORTS = ("vbn_ring",)

# Loads in the settling run: the three ring tails and the pfd's diode
LOADS = (
    "* ring tails and pfd diode\n"
    ".subckt ring_ref_tail d g\n"
    "N1 d g m 0 nmos_lvt l=20n nfin=380\nN2 m g 0 0 nmos_lvt l=20n nfin=380\n"
    ".ends ring_ref_tail\n"
    "Vtail_drain tail_drain 0 {0.35*vdd}\n"
    "Xtail1 tail_drain vbn_ring ring_ref_tail\nXtail2 tail_drain vbn_ring ring_ref_tail\n"
    "Xtail3 tail_drain vbn_ring ring_ref_tail\n"
    "Npfd_diode ib_pfd ib_pfd 0 0 nmos_lvt l=20n nfin=4\n"
)

# ib_ref's load for reading the bias block's current: ring_ref's own 8-fin diode behind a sense resistor
SENSE = 1e3
REFERENCE_LOAD = f"Rsense ib_ref ib_sense {SENSE:g}\nNib_load ib_sense ib_sense 0 0 nmos_lvt l=20n nfin=8\n"


def clock(node="ref", delay=REF_DELAY):
    """ref through a kit inverter, low until delay and then at F_REF."""
    return (f"V{node} {node}_source 0 pulse({{vdd}} 0 {delay:.4e} {SLEW:.1e} {SLEW:.1e} "
            f"{T_REF / 2 - SLEW:.4e} {T_REF:.4e})\n"
            f"X{node}_drive 0 vdd {node}_source {node} INVx2_ASAP7_75t_R\n")


def subckt_ports(name, path):
    return held_form.ports(name, path)


def bias_instance():
    """bias.sp with its outputs loaded as the ring deck loads them, ib_ref left to ring_ref."""
    from bowriq import ring  # ring imports this module

    return ring.bias_instance(ring.bias_ports())[0]


def reference_current(where, folder):
    """ib_ref as the bias block gives it at this corner, from its operating point."""
    circuit = "* bias block's ib_ref\n" + ngspice.includes(where) + "Vdd vdd 0 {vdd}\n"
    circuit += bias_instance() + REFERENCE_LOAD + ".options rshunt=1e9\n"
    nodes = ngspice.settled_nodes(circuit, folder, "ib_ref_op", where["temp"])
    current = (nodes["ib_ref"] - nodes["ib_sense"]) / SENSE
    if not 1e-6 < current < 20e-6:
        raise SimulationError(f"ib_ref_op: the bias block gives {current * 1e6:.3g} uA on ib_ref")
    return current


def settle_end(first_edge, cycles=SETTLE_CYCLES):
    if not 0 < first_edge <= LATEST_FIRST_EDGE:
        raise SimulationError(f"ref's first rising edge at {first_edge:.3g} s is outside the low half that "
                              f"ring_ref's settled state can start from (0 to {LATEST_FIRST_EDGE:.3g} s)")
    return REF_DELAY + cycles * T_REF - first_edge


def settle_deck(where, current, first_edge=REF_DELAY, cycles=SETTLE_CYCLES):
    """ring_ref from rest, with ib_ref an ideal source of the bias block's current at this corner.

    The bias block itself would take three quarters of the run's time, and ring_ref's current does not
    follow ib_ref, which feeds only a part of its amplifier's tail and the start kick.
    """
    end = settle_end(first_edge, cycles)
    text = "* ring_ref from rest\n" + ngspice.includes(where)
    text += "Vdd vdd 0 {vdd}\nVfast bias_fast 0 {vdd}\n"
    text += f"Ven en 0 pwl(0 0 {ENABLE:.4e} 0 {ENABLE + SLEW:.4e} {{vdd}})\n"
    text += clock()
    text += reference_source(current)
    text += "Xring_ref vdd 0 en ref bias_fast ib_ref vbn_ring ib_pfd ring_ref\n"
    text += LOADS
    saved = ["v(vbn_ring)", *(f"v(xring_ref.{net})" for net in internal_nodes())]
    text += ".options method=trap rshunt=1e9 interp\n.save " + " ".join(saved) + "\n"
    text += f".tran {GRID:.3e} {end:.9e} 0 {MAX_STEP:.3e}\n"
    text += (".control\nset filetype=ascii\nrun\nwrdata ring_ref_vbn.txt v(vbn_ring)\n"
             "write ring_ref_settle.raw\n.endc\n.end\n")
    return text, end


def internal_nodes(path=None):
    """Nets of ring_ref.sp other than its ports."""
    text = re.sub(r"\n\+", " ", Path(path or SPICE / "ring_ref.sp").read_text())
    ports = set(subckt_ports("ring_ref", path or SPICE / "ring_ref.sp"))
    nets = []
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0][0].upper() not in "NRC":
            continue
        count = 4 if fields[0][0].upper() == "N" else 2
        nets += [net for net in fields[1:1 + count] if net not in ports and net != "0"]
    return list(dict.fromkeys(nets))


def settling_times(time_points, values, end):
    """Times from enable after which vbn_ring stays within 1% and within 0.1% of its final mean."""
    final = mean(time_points, values, end - DRIFT_CYCLES * T_REF, end)
    times = {}
    for name, tolerance in (("1pct", 1e-2), ("0p1pct", 1e-3)):
        outside = time_points[np.abs(values - final) > tolerance * abs(final)]
        times[name] = (outside.max() if len(outside) else ENABLE) - ENABLE
    return times


def drift(time_points, values, end):
    """Relative change of vbn_ring's mean between the last two spans of DRIFT_CYCLES."""
    span = DRIFT_CYCLES * T_REF
    late = mean(time_points, values, end - span, end)
    early = mean(time_points, values, end - 2 * span, end - span)
    return (late - early) / late


def mean(time_points, values, begin, end):
    inside = (time_points > begin) & (time_points < end)
    grid = np.concatenate([[begin], time_points[inside], [end]])
    samples = np.interp(grid, time_points, values)
    return float(np.trapezoid(samples, grid) / (end - begin))


def cell_text(netlist, name):
    """The .subckt block of one cell in a netlist, for the key of a shared settled state."""
    found = re.search(rf"(?msi)^\.subckt\s+{name}\s.*?^\.ends\b", Path(netlist).read_text())
    if not found:
        raise SimulationError(f"{netlist} holds no .subckt {name}")
    return found[0]


def state_key(where, text):
    parts = [Path(where["header"]).read_text().split("\n", 1)[-1], re.sub(r"(?mi)^\.include .*$", "", text)]
    parts += [cell_text(where["netlist"], name) for name in SHARED_CELLS]
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()[:20]


def settle_run(where, text, end, folder):
    """One run of the settle deck: ring_ref's and its held ports' node voltages at its end, its settling
    times and its drift over the last DRIFT_CYCLES."""
    ngspice.run(text, folder, "ring_ref_settle")
    data = ngspice.read_table(folder / "ring_ref_vbn.txt", 1)
    ngspice.check_end(data, end, "ring_ref_settle")
    moved = drift(data[:, 0], data[:, 1], end)
    if abs(moved) > DRIFT_LIMIT:
        raise SimulationError(f"ring_ref_settle: vbn_ring still moves by {moved * 100:.3g}% over "
                              f"{DRIFT_CYCLES} cycles after {SETTLE_CYCLES}")
    found = ngspice.voltages(ngspice.read_raw(folder / "ring_ref_settle.raw"))
    nodes = {node[len("xring_ref."):]: volts for node, volts in found.items() if node.startswith("xring_ref.")}
    nodes.update({port: found[port] for port in HELD_PORTS})
    return {"nodes": nodes, "times": settling_times(data[:, 0], data[:, 1], end), "drift": moved,
            "vbn_ring": found["vbn_ring"], "run": str(folder)}


def shared_run(where, text, end, folder):
    """settle_run once for every bench that asks with the same key; the others read its state."""
    STATES.mkdir(parents=True, exist_ok=True)
    key = state_key(where, text)
    path = STATES / f"{key}.json"
    with open(STATES / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            state = json.loads(path.read_text())
            print(f"ring_ref: state {key} taken from the same deck's run in {state['run']}", flush=True)
            return state
        state = settle_run(where, text, end, folder)
        partial = path.with_suffix(f".{os.getpid()}")
        partial.write_text(json.dumps(state))
        partial.replace(path)
        return state


def settle(where, first_edge=REF_DELAY, folder=None):
    """Node voltages of ring_ref, relative to its instance, and of its held ports, at the end of the run.

    first_edge is the time of the first rising edge of ref in the deck that takes the state."""
    folder = Path(folder or Path(where["folder"]) / f"ring_ref_settle_{first_edge * 1e12:.0f}ps")
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    print(f"ring_ref: settling from rest for {SETTLE_CYCLES} reference cycles", flush=True)
    current = reference_current(where, folder)
    IB_REF[str(where["folder"])] = current
    print(f"ring_ref: ib_ref from the bias block {current * 1e6:.3f} uA", flush=True)
    text, end = settle_deck(where, current, first_edge)
    state = shared_run(where, text, end, folder)
    times = state["times"]
    SETTLING[str(where["folder"])] = times
    print(f"ring_ref: vbn_ring within 1% {times['1pct'] * 1e9:.1f} ns and within 0.1% "
          f"{times['0p1pct'] * 1e9:.1f} ns after enable", flush=True)
    print(f"ring_ref: settled, vbn_ring {state['vbn_ring'] * 1e3:.2f} mV, drift {state['drift'] * 100:.2g}% over "
          f"the last {DRIFT_CYCLES} cycles, {time.time() - started:.0f} s", flush=True)
    return state["nodes"]


SETTLING = {}
IB_REF = {}
_cache = {}
_lock = threading.Lock()


def settled(where, first_edge=REF_DELAY):
    """settle() once a corner and first edge in this process, shared by every deck of the bench."""
    key = (str(where["folder"]), round(first_edge * 1e15))
    with _lock:
        if key not in _cache:
            _cache[key] = settle(where, first_edge)
        return _cache[key]


class Held(NamedTuple):
    """ring_ref's settled state and the bias block's ib_ref at the corner it was taken at."""
    nodes: dict
    ib_ref: float


def held(where, first_edge=REF_DELAY):
    return Held(settled(where, first_edge), IB_REF[str(where["folder"])])


def reference_source(current):
    """ib_ref as an ideal source of the bias block's current, for a bench whose subject does not follow it."""
    return f"Iib_ref vdd ib_ref {current:.6e}\n"


def ic(nodes, instance="xring_ref", nets=None):
    """.ic cards that hold ring_ref's settled state while the deck solves its operating point.

    nets maps each held port to its net in the deck (vbn_ring by default)."""
    nets = nets or {}
    cards = []
    for node, volts in nodes.items():
        if node in HELD_PORTS:
            cards.append(f"v({nets.get(node, node)})={volts:.6g}")
        else:
            cards.append(f"v({instance}.{node})={volts:.6g}")
    return "".join(f".ic {card}\n" for card in cards)


# ring_ref with g held, for the loop's settling and preset decks and the divider bench's count runs: the
# copies that carry its outputs, their low-pass and bypass, and the enable and off-state devices on those
# nets. The switched capacitor, its phases, the amplifier and the kick go, and a source holds g at its
# settled voltage.
HELD = "ring_ref_held"
HELD_DEVICES = ("Nen_n", "Nen_p", "Ncopy_a", "Ncopy_b", "Rcopy", "Ndio_a", "Ndio_b", "Npfd_a", "Npfd_b", "Rpfd",
                "Rlp", "Clp", "Nfb_n", "Nfb_p", "Nbyp_n", "Nbyp_p", "Npd_dio", "Npd_vbn", "Ntie_copym", "Ntie_pfdm",
                "Ntie_diom")


HELD_KEEP = "|".join(HELD_DEVICES)


def held_cell(nodes, path=None):
    """ring_ref.sp as HELD: its output copies with g held at nodes["g"], the settled state's voltage.

    Cc holds g within its ripple from one reference cycle to the next, so the copies give the settled
    block's currents without its switched capacitor, whose edges cost the settling deck a third of its
    time steps (design notes, "The settling run's cost a cycle")."""
    if "g" not in nodes:
        raise SimulationError("ring_ref's settled state has no voltage for g")
    return held_form.cell(path or SPICE / "ring_ref.sp", "ring_ref", HELD, HELD_KEEP, {"g": nodes["g"]},
                          len(HELD_DEVICES))


def held_nodes(nodes, path=None):
    """Those of ring_ref's settled node voltages that the held form has, less g, which its source sets."""
    return held_form.nodes(path or SPICE / "ring_ref.sp", HELD_KEEP, nodes, ("g",), len(HELD_DEVICES))


def stand_in(path=None):
    """ring_ref.sp for DC analyses: the switched capacitor becomes its resistor 1/(Cs*f_ref), an estimate."""
    text = Path(path or SPICE / "ring_ref.sp").read_text()
    found = re.search(r"(?m)^Cs\s+cs\s+vss\s+\{([^}]*)\}.*$", text)
    if not found:
        raise SimulationError("ring_ref.sp has no Cs line to replace")
    text = text.replace(found[0], f"Rsc x vss {{1/(({found[1]})*{F_REF:g})}} $ stand-in for Cs at f_ref")
    text = re.sub(r"(?m)^(Ns[12](_[np])?|Cwcs)\s.*\n", "", text)
    return re.sub(r"(?m)^(\.subckt|\.ends)\s+ring_ref\b", rf"\1 {STAND_IN}", text)
