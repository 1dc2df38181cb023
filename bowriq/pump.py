"""Pump currents, glitch charge and reset pulse on transistors at one trim code and control voltage."""

import re
import time
from pathlib import Path

import numpy as np

from bowriq import ngspice
from bowriq.measure import edge_times
from bowriq.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 2.5e-9
EDGE = 10e-12
FIRST_EDGE = 1e-9
MAX_STEP = 20e-12

# Trapezoidal integration rings on the stiff parasitic networks of the kit cells and stops the run with
# "timestep too small" once the step passes about 5 ps. Second-order Gear damps it, so the step can grow
# to 20 ps between edges.
OPTIONS = "method=gear maxord=2"

OFFSET = 60e-12

# A static offset would make EA2 move the UP current until the dump node again gets no net current, so
# the offsets alternate in sign. A zero cycle follows each offset cycle because the dump node carries a
# little of an offset cycle's charge into the next cycles. The warm-up period gives the first measured
# cycles the same history as the later ones.
SETTLE = 2
QUIET = 2
PATTERN = (0, 1, 0, -1)
WARM = 1
REPEATS = 2

# a window opens a quarter period before its reference edge
WINDOW_LEAD = PERIOD / 4

BLOCKS = ("bias", "pfd", "cp", "cp_amp")
SUPPLIES = ("vdd", "vss")
DRIVEN = ("ref", "fb")
OUTPUTS = ("near",)
PROBES = ("i(vvctrl)", "v(up)", "v(dn)", "v(vbp_up)", "v(dump)")


# Cycle plan

def plan():
    """fb offset and kind of every reference cycle: settle, quiet (zero offset, as in lock), warm or step."""
    cycles = [(0.0, "settle")] * SETTLE + [(0.0, "quiet")] * QUIET
    for period in range(WARM + REPEATS):
        kind = "warm" if period < WARM else "step"
        cycles += [(sign * OFFSET, kind) for sign in PATTERN]
    return cycles


def ref_edges():
    return FIRST_EDGE + PERIOD * np.arange(len(plan()))


def stop_time():
    return ref_edges()[-1] + 0.8 * PERIOD


# Charge from the current record

def check_record(time, current):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or current.shape != time.shape:
        raise SimulationError(f"time has shape {time.shape} and current {current.shape}")
    if len(time) < 2:
        raise SimulationError(f"the record has {len(time)} samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise SimulationError("the record holds NaN or inf")
    if not np.all(np.diff(time) > 0):
        raise SimulationError("time in the record is not strictly increasing")
    return time, current


def charge(time, current, start, stop):
    """Integral of current from start to stop, trapezoidal on the simulator's own points."""
    if start < time[0] or stop > time[-1]:
        raise SimulationError(f"the record covers {time[0]:.4g} to {time[-1]:.4g} s, "
                              f"not {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, current)], current[inside],
                             [np.interp(stop, time, current)]])
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def cycle_charges(time, current, edges, period=PERIOD, lead=WINDOW_LEAD):
    """Charge in the reference cycle around each edge, from a quarter period before it."""
    time, current = check_record(time, current)
    charges = []
    for edge in edges:
        start = edge - lead
        samples = np.count_nonzero((time >= start) & (time <= start + period))
        if samples < 8:
            raise SimulationError(f"the cycle at {edge:.4g} s holds {samples} samples")
        charges.append(charge(time, current, start, start + period))
    return np.array(charges)


def currents(zero, late, early, offset):
    """UP and DN current from the charges of cycles at zero, +offset (fb late) and -offset (fb early).

    UP is the slope of charge from zero to +offset and DN the slope from -offset to zero, so a mismatch
    between them shows.
    """
    if not offset > 0:
        raise ValueError(f"the offset must be positive, not {offset}")
    for name, group in (("zero", zero), ("late", late), ("early", early)):
        if not len(group) or not np.all(np.isfinite(group)):
            raise SimulationError(f"no usable charges at the {name} offset")
    middle = np.mean(zero)
    return float((np.mean(late) - middle) / offset), float((middle - np.mean(early)) / offset)


def overlaps(time, up, dn, level, edges):
    """Time that UP and DN are both high after each of the given reference edges."""
    up_rise, up_fall = edge_times(time, up, level, +1), edge_times(time, up, level, -1)
    dn_rise, dn_fall = edge_times(time, dn, level, +1), edge_times(time, dn, level, -1)

    def pulse(rises, falls, edge):
        near = rises[(rises > edge - WINDOW_LEAD) & (rises < edge + PERIOD / 2)]
        later = falls[falls > near[0]] if len(near) == 1 else []
        if not len(later):
            raise SimulationError(f"no single UP and DN pulse at the reference edge at {edge:.4g} s")
        return near[0], later[0]

    found = []
    for edge in edges:
        up_pulse, dn_pulse = pulse(up_rise, up_fall, edge), pulse(dn_rise, dn_fall, edge)
        found.append(min(up_pulse[1], dn_pulse[1]) - max(up_pulse[0], dn_pulse[0]))
    return np.array(found)


def read_record(path, stop):
    """The wrdata file of one run as time and a column for each probe."""
    data = ngspice.read_table(path, len(PROBES))
    ngspice.check_end(data, stop, Path(path).name)
    return data[:, 0], {probe: data[:, 2 * index + 1] for index, probe in enumerate(PROBES)}


# Deck

def top_level(path=ROOT / "spice" / "pll.sp"):
    """Port list and cards of the pll subcircuit."""
    text = Path(path).read_text().replace("\n+", " ")
    found = re.search(r"(?ms)^\.subckt pll (.*?)$(.*?)^\.ends", text)
    if found is None:
        raise SimulationError(f"{Path(path).name} has no pll subcircuit")
    cards = [line.strip() for line in found[2].split("\n")]
    return found[1].split(), [line for line in cards if line and not line.startswith("*")]


def cell(line):
    """The subcircuit that an X card places, past any parameters given after it."""
    return next(field for field in reversed(line.split()) if "=" not in field)


def nodes(line):
    """The nets of an X card."""
    fields = [field for field in line.split() if "=" not in field]
    return fields[1:-1]


def instances(ports, cards):
    """The pump's blocks as the pll places them, and the routed wire load of every net they touch.

    If the bias takes a net that only the preset ladder drives, the ladder and the filter that ties its other
    nodes come along. The ladder's switches stay open because preset_en is low.
    """
    blocks = [line for line in cards if line[0] in "xX"]
    kept = [line for line in blocks if cell(line) in BLOCKS]
    found = sorted(cell(line) for line in kept)
    if found != sorted(BLOCKS + ("cp_amp",)):
        raise SimulationError(f"the pll places {found}, not one each of {BLOCKS} and two amplifiers")

    bias = next(line for line in kept if cell(line) == "bias")
    fed = set(nodes(bias)) - set(SUPPLIES) - set(ports)
    for line in blocks:
        if cell(line) == "vpreset" and fed & set(nodes(line)):
            kept += [line] + [other for other in blocks if cell(other) == "lf"]

    nets = {net for line in kept for net in nodes(line)}
    wires = [line for line in cards if line[0] in "cC" and line.split()[1] in nets]
    return kept, wires, nets


def reference_source(name, edges, vdd):
    """Rising edges at the given times, from a PWL source through a kit inverter."""
    points = [(0.0, vdd)]
    for edge in edges:
        points += [(edge - EDGE / 2, vdd), (edge + EDGE / 2, 0.0),
                   (edge + PERIOD / 2 - EDGE / 2, 0.0), (edge + PERIOD / 2 + EDGE / 2, vdd)]
    pwl = " ".join(f"{at:.6e} {level:.4g}" for at, level in points)
    return f"V{name} {name}_n 0 PWL({pwl})\nX{name}_drive 0 drive {name}_n {name} INVx2_ASAP7_75t_R\n"


def deck(where, icp, vctrl):
    vdd = where["vdd"]
    ports, cards = top_level()
    kept, wires, nets = instances(ports, cards)

    # every other input of the pll that the blocks use is held by a kit tie cell
    high = {f"icp{bit}" for bit in range(5) if (icp >> bit) & 1} | {"enable"}
    inputs = [port for port in ports if port in nets and port not in SUPPLIES + DRIVEN + OUTPUTS]
    ties = [f"Xtie_{port} 0 vdd {port} {'TIEHIx1_ASAP7_75t_R' if port in high else 'TIELOx1_ASAP7_75t_R'}"
            for port in inputs]

    edges = ref_edges()
    late = edges + np.array([offset for offset, _ in plan()])
    text = "* BOWRIQ pump at one code and control voltage\n" + ngspice.includes(where)
    text += "\n* Supplies, the IP's own and the drivers'\nVdd vdd 0 {vdd}\nVss vss 0 0\nVdrive drive 0 {vdd}\n"
    text += f"\n* Control voltage held by the bench\nVvctrl vctrl 0 {vctrl:.6g}\n"
    text += "\n* Reference and feedback through kit inverters\n"
    text += reference_source("ref", edges, vdd) + reference_source("fb", late, vdd)
    text += "\n* Static codes\n" + "\n".join(ties) + "\n"
    text += "\n* Blocks as the pll places them\n" + "\n".join(kept) + "\n" + "\n".join(wires) + "\n"
    text += "Clnear near 0 1f\n"
    return text


def analysis():
    return (f"\n.options {OPTIONS}\n.tran 1p {stop_time():.6e} 0 {MAX_STEP:.1e}\n"
            ".control\nrun\nwrdata pump.txt " + " ".join(PROBES) + "\n.endc\n.end\n")


def measure(where, icp, vctrl, folder=None):
    """The PFD, pump, amplifiers and bias as the pll connects them, with vctrl held by the bench.

    The charge into vctrl is integrated over each reference cycle. Returns a dict in SI units: up and dn
    currents, their mismatch (UP - DN over the mean), zero_charge (charge per cycle at zero offset, as in
    lock), reset_pulse (UP and DN overlap), packets (mean charge per cycle at each offset) and seconds.
    """
    if int(icp) != icp or not 0 <= icp <= 31:
        raise ValueError(f"icp must be a code from 0 to 31, not {icp}")
    started = time.perf_counter()
    folder = Path(folder or where["folder"] / f"pump_icp{int(icp)}_{round(vctrl * 1000)}mv")
    folder.mkdir(parents=True, exist_ok=True)

    circuit = deck(where, int(icp), vctrl)
    start = ngspice.settled_nodes(circuit, folder, "pump_op", where["temp"])
    ngspice.run(circuit + ngspice.nodeset(start) + analysis(), folder, "pump")
    record_time, record = read_record(folder / "pump.txt", stop_time())

    # ngspice counts a source's current from its positive node through it, so charge into vctrl is positive
    edges = ref_edges()
    offset = np.array([cycle[0] for cycle in plan()])
    kind = np.array([cycle[1] for cycle in plan()])
    charges = cycle_charges(record_time, record["i(vvctrl)"], edges)
    step = kind == "step"
    up, dn = currents(charges[step & (offset == 0)], charges[step & (offset > 0)],
                      charges[step & (offset < 0)], OFFSET)
    if up <= 0 or dn <= 0:
        raise SimulationError(f"icp {icp} at {vctrl} V: UP {up:.3g} A and DN {dn:.3g} A, both must be positive")

    quiet = kind == "quiet"
    reset = overlaps(record_time, record["v(up)"], record["v(dn)"], where["vdd"] / 2, edges[quiet])
    return {
        "up": up,
        "dn": dn,
        "mismatch": 2 * (up - dn) / (up + dn),
        "zero_charge": float(np.mean(charges[quiet])),
        "reset_pulse": float(np.mean(reset)),
        "packets": {float(value): float(np.mean(charges[step & (offset == value)])) for value in np.unique(offset)},
        "seconds": time.perf_counter() - started,
    }


# Start from enable

START_LEVEL = 0.35
START_CODE = 16
ENABLE_AT = 20e-9
START_STOP = 4e-6
START_STEP = 5e-9
SETTLED = 1e-3

# The settled values are the means over the run's last stretch. The amplifiers' own offsets (2.1 mV of
# dump against vctrl at ss without mismatch) stay, so each reading is judged against its settled value.
START_TAIL = 0.2e-6
START_PROBES = ("v(dump)", "v(vctrl)", "v(ea1_out)", "v(vbp_up)")


def pin_driver(node, changes, vdd):
    """A pin that takes the given levels (0 or 1) at the given times, from a PWL source through a kit
    inverter. The first change is the level at time zero."""
    (_, first), *rest = changes
    corners = [(0.0, vdd * (1 - first))]
    for at, level in rest:
        corners += [(at - EDGE / 2, corners[-1][1]), (at + EDGE / 2, vdd * (1 - level))]
    pwl = " ".join(f"{at:.9e} {volts:.4g}" for at, volts in corners)
    return f"V{node} {node}_n 0 PWL({pwl})\nX{node}_drive 0 drive {node}_n {node} INVx2_ASAP7_75t_R\n"


def placed_blocks(expected):
    """The pll's instances of the cells in expected (cell: count), checked against those counts, with the
    routed wire load of every net they touch. Returns ports, instance cards, wire cards and nets."""
    ports, cards = top_level()
    blocks = [line for line in cards if line[0] in "xX" and line.split()[-1] in expected]
    found = {name: sum(line.split()[-1] == name for line in blocks) for name in expected}
    if found != expected:
        raise SimulationError(f"the pll places {found}, not {expected}")
    nets = {net for line in blocks for net in line.split()[1:-1]}
    wires = [line for line in cards if line[0] in "cC" and line.split()[1] in nets]
    return ports, blocks, wires, nets


def pump_blocks():
    """The bias, pump and both amplifiers as the pll places them, with the routed wire on their nets."""
    ports, cards = top_level()
    kept, wires, _ = instances(ports, cards)
    kept = [line for line in kept if cell(line) != "pfd"]
    nets = {net for line in kept for net in nodes(line)}
    wires = [line for line in wires if line.split()[1] in nets]
    # ring_ref's input diode on ib_ref. Left open, the bias block's ib_ref stack gave the EA2 loop deck
    # no operating point at ff and -40 C.
    if "ib_ref" in nets:
        kept.append("Nib_ref_load ib_ref ib_ref vss vss nmos_lvt l=20n nfin=8")
    return kept, wires


def startup_deck(where, level=START_LEVEL, code=START_CODE):
    vdd = where["vdd"]
    kept, wires = pump_blocks()

    text = "* BOWRIQ pump amplifiers from enable\n" + ngspice.includes(where)
    text += "\n* Supplies, the IP's own and the drivers'\nVdd vdd 0 {vdd}\nVss vss 0 0\nVdrive drive 0 {vdd}\n"
    text += f"\n* Control voltage held by the bench\nVvctrl vctrl 0 {level:.6g}\n"
    text += "\n* Switches off, trim code and enable through kit inverters\n"
    for pin, high in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)):
        text += pin_driver(pin, [(0.0, high)], vdd)
    for bit in range(5):
        text += pin_driver(f"icp{bit}", [(0.0, (code >> bit) & 1)], vdd)
    text += pin_driver("enable", [(0.0, 0), (ENABLE_AT, 1)], vdd)
    text += "\n* Blocks as the pll places them\n" + "\n".join(kept) + "\n" + "\n".join(wires) + "\n"
    return text


def settle_time(time, readings, start, tolerance=SETTLED, tail=START_TAIL):
    """Time from start until every reading stays within tolerance of its mean over the record's last
    tail seconds. Raises if a reading is still outside at the start of that tail."""
    time = np.asarray(time, dtype=float)
    last = time > time[-1] - tail
    if np.count_nonzero(last) < 2 or start >= time[-1] - tail:
        raise SimulationError("the record is too short to judge settling")
    outside = np.zeros_like(time, dtype=bool)
    for values in readings:
        values = np.asarray(values, dtype=float)
        outside |= np.abs(values - np.mean(values[last])) > tolerance
    outside &= time >= start
    if not np.any(outside):
        return 0.0
    final = np.flatnonzero(outside)[-1]
    if time[final + 1] >= time[-1] - tail:
        raise SimulationError(f"not settled within {tolerance * 1e3:g} mV by {(time[-1] - tail) * 1e6:.2f} us")
    return float(time[final + 1] - start)


def startup(where, folder):
    """Bias, pump and both amplifiers from enable, with vctrl held at 0.35 V and icp at 16.

    Returns settle_s (enable edge to dump - vctrl and dump - ea1_out each within 1 mV of its settled
    value for good), the settled offsets in volts and seconds of CPU. Raises if it never settles.
    """
    started = time.perf_counter()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = startup_deck(where)
    text += (f"\n.options {OPTIONS}\n.tran 1p {START_STOP:.6e} 0 {START_STEP:.1e}\n"
             ".control\nrun\nwrdata startup.txt " + " ".join(START_PROBES) + "\n.endc\n.end\n")
    ngspice.run(text, folder, "startup")
    data = ngspice.read_table(folder / "startup.txt", len(START_PROBES))
    ngspice.check_end(data, START_STOP, "startup")
    record_time = data[:, 0]
    dump, vctrl, ea1_out = data[:, 1], data[:, 3], data[:, 5]
    offset, sense = dump - vctrl, dump - ea1_out
    settle = settle_time(record_time, (offset, sense), ENABLE_AT)
    last = record_time > record_time[-1] - START_TAIL
    return {"settle_s": settle, "offset_v": float(np.mean(offset[last])), "sense_v": float(np.mean(sense[last])),
            "seconds": time.perf_counter() - started}
