"""Matching of the ring's tail current, from a DC Monte Carlo on ring_ref's stand-in, and the ring's reach
with the tail current 3 sigma off."""

import re
import sys
import time
from pathlib import Path

import numpy as np

from bowriq import montecarlo, ngspice, ring, ring_ref
from bowriq.ngspice import SimulationError

SPICE = Path(__file__).resolve().parent.parent / "spice"

SEEDS = tuple(range(1, 201))
STAGES = 3
SIGMAS = 3
VTUNE = 0.35

# Each tail's drain is held near its running level in the ring, as in ring_ref's settling run.
TAIL_DRAIN = "{0.35*vdd}"

TAIL_CELL = "ring_tail"
TAIL_DEVICES = ("Nfix1", "Nfix2", "Nconv", "Rdeg", "Npdiode1", "Npdiode2", "Npmirror1", "Npmirror2",
                "Nndiode1", "Nndiode2", "Ntune1", "Ntune2")
TAIL_PORTS = ("vdd", "vss", "vtune", "vbn_ring", "tail")
MISMATCH_CELLS = ("bias", ring_ref.STAND_IN, TAIL_CELL)

DIODE = ("Ndio_a", "Ndio_b")
SHIFT_PARAM = "tail_shift"

# Search grid of the diode's delvtrand, about 25 sigma of one Ndio device either way
SEARCH_SPAN = 20e-3
SEARCH_STEP = 1e-3

BIAS_LOADS = {
    "vdd": ("vdd", ""),
    "vss": ("0", ""),
    "en": ("vdd", ""),
    "icp_ref": ("icp_ref", "Nicp icp_ref icp_ref 0 0 nmos_lvt l=20n nfin=4\n"),
    "ib_amp1": ("ib_amp1", "Vamp1 ib_amp1 amp1_load 0\nNamp1 amp1_load amp1_load 0 0 nmos_lvt l=20n nfin=2\n"),
    "ib_amp2": ("ib_amp2", "Vamp2 ib_amp2 amp2_load 0\nNamp2 amp2_load amp2_load 0 0 nmos_lvt l=20n nfin=2\n"),
    "ib_ref": ("ib_ref", ""),
}

PROBES = {**{f"tail{stage}": f"Vtail{stage}" for stage in range(1, STAGES + 1)}, "amp1": "Vamp1", "amp2": "Vamp2"}

SEARCH_MARK = re.compile(r"^shift_point (\d+) plot (\S+)\s*$", re.M)
SEARCH_VALUE = re.compile(r"^shift_(tail\d+)\s*=\s*(\S+)\s*$", re.M)

NOTE = ("spread: ring_ref is its DC stand-in (Cs as a resistor of 1/(Cs f_ref)), so the sigma figures, the "
        "nominal tail current and the 3-sigma shifts are estimates")


# Netlists

def joined(text):
    return re.sub(r"\n\+", " ", text)


def tail_cell(text=None):
    """One stage's fixed and tuned tails with its vtune converter, from ring_stage.sp."""
    text = joined(text if text is not None else (SPICE / "ring_stage.sp").read_text())
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in TAIL_DEVICES:
            found[fields[0]] = line
    missing = [device for device in TAIL_DEVICES if device not in found]
    if missing:
        raise SimulationError(f"ring_stage.sp has no {', '.join(missing)}")
    body = "".join(found[device] + "\n" for device in TAIL_DEVICES)
    return f".subckt {TAIL_CELL} {' '.join(TAIL_PORTS)}\n{body}.ends {TAIL_CELL}\n"


def shift_diode(text, cell, shift):
    """The netlist with a delvtrand (volts or a parameter's name) on both devices of the tail diode of cell."""
    value = shift if isinstance(shift, str) else f"{shift:.6g}"
    lines, inside, touched = [], False, set()
    for line in text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and fields and fields[0] in DIODE:
            if "delvtrand" in line.lower():
                raise SimulationError(f"{cell}: {fields[0]} already has a delvtrand")
            comment = re.search(r"\s[$;]", line)
            device, rest = (line[:comment.start()], line[comment.start():]) if comment else (line, "")
            line = f"{device.rstrip()} delvtrand={{{value}}}{rest}"
            touched.add(fields[0])
        lines.append(line)
    if touched != set(DIODE):
        raise SimulationError(f"{cell} lacks {', '.join(sorted(set(DIODE) - touched))}")
    return "\n".join(lines) + "\n"


def bias_instance():
    text, nets = "", []
    for port in ring_ref.subckt_ports("bias", SPICE / "bias.sp"):
        if port not in BIAS_LOADS:
            raise SimulationError(f"the bias port {port} has no load in the spread deck")
        net, load = BIAS_LOADS[port]
        nets.append(net)
        text += load
    return "Xbias " + " ".join(nets) + " bias\n" + text


def body():
    # The stand-in leaves cs with its wire capacitor alone, so every node gets a 1 Gohm shunt.
    text = ".options rshunt=1e9\n"
    text += f"Vdd vdd 0 {{vdd}}\nVtune vtune 0 {VTUNE}\nVdrain drain 0 {TAIL_DRAIN}\n"
    text += bias_instance()
    text += f"Xring_ref vdd 0 vdd 0 0 ib_ref vbn_ring ib_pfd {ring_ref.STAND_IN}\n"
    text += "Npfd_diode ib_pfd ib_pfd 0 0 nmos_lvt l=20n nfin=1\n"
    for stage in range(1, STAGES + 1):
        text += f"Vtail{stage} drain tail{stage} 0\nXtail{stage} vdd 0 vtune vbn_ring tail{stage} {TAIL_CELL}\n"
    return text


def cells(where, folder, stand_in, name):
    """The corner's netlist with the stand-in and the tail cell added, for a deck of this module."""
    path = Path(folder) / name
    path.write_text(Path(where["netlist"]).read_text().rstrip("\n") + "\n" + stand_in + tail_cell())
    return dict(where, netlist=path)


# Arithmetic

def mean_tail(values):
    return np.mean([values[f"tail{stage}"] for stage in range(1, STAGES + 1)], axis=0)


def failed(values):
    return int(np.count_nonzero(np.any([np.isnan(array) for array in values.values()], axis=0)))


def figures(values):
    """Spread of the mean tail current and of the amplifier bias currents, from the per-seed values."""
    lost = failed(values)
    if lost:
        raise SimulationError(f"{lost} of {len(next(iter(values.values())))} seeds gave no operating point")
    tails = mean_tail(values)
    return {
        "tail_sigma_pct": montecarlo.spread(tails),
        "tail_sigma_a": float(np.std(tails, ddof=1)),
        "amp_bias_sigma_pct": max(montecarlo.spread(values["amp1"]), montecarlo.spread(values["amp2"])),
    }


def grid():
    count = int(round(SEARCH_SPAN / SEARCH_STEP))
    return np.arange(-count, count + 1) * SEARCH_STEP


def shift_for(shifts, currents, target):
    """The diode shift that gives the target mean tail current, by linear interpolation on the grid."""
    shifts, currents = np.asarray(shifts, dtype=float), np.asarray(currents, dtype=float)
    if np.any(np.isnan(currents)):
        raise SimulationError("a point of the shift search gave no operating point")
    # A positive delvtrand on the diode lowers the tails' current with these models, so either slope is taken.
    slope = np.sign(np.diff(currents))
    if not (np.all(slope > 0) or np.all(slope < 0)):
        raise SimulationError("the mean tail current is not monotonic in the diode's shift")
    if slope[0] < 0:
        shifts, currents = shifts[::-1], currents[::-1]
    if not currents[0] <= target <= currents[-1]:
        raise SimulationError(f"{target * 1e6:.2f} uA lies outside the search, {currents[0] * 1e6:.2f} to "
                              f"{currents[-1] * 1e6:.2f} uA for {shifts[0] * 1e3:g} to {shifts[-1] * 1e3:g} mV")
    return float(np.interp(target, currents, shifts))


# Decks

def search_control(shifts):
    text = ".control\nset noaskquit\n"
    for index, shift in enumerate(shifts):
        text += f"alterparam {SHIFT_PARAM} = {shift:.6g}\nreset\nop\necho shift_point {index} plot $curplot\n"
        text += "".join(f"let shift_tail{stage} = i(vtail{stage})\n" for stage in range(1, STAGES + 1))
        text += "print " + " ".join(f"shift_tail{stage}" for stage in range(1, STAGES + 1)) + "\n"
        text += "destroy all\nsetplot const\n"
    return text + ".endc\n"


def parse_search(text, count):
    """The mean tail current at each grid point of the search log, NaN where its operating point failed."""
    found = np.full((count, STAGES), np.nan)
    marks = list(SEARCH_MARK.finditer(text))
    for number, mark in enumerate(marks):
        index, plot = int(mark[1]), mark[2]
        if index >= count or plot.lower() == "const":
            continue
        end = marks[number + 1].start() if number + 1 < len(marks) else len(text)
        for value in SEARCH_VALUE.finditer(text, mark.end(), end):
            stage = int(value[1][len("tail"):])
            if 1 <= stage <= STAGES:
                found[index, stage - 1] = float(value[2])
    return found.mean(axis=1)


def start(where, folder):
    """Node voltages of the nominal deck, as .nodeset cards for every later operating point.

    At -40 C the Newton solve from zero diverges, so each seed starts from these."""
    circuit = "* ring tail spread, nominal\n" + ngspice.includes(where) + body()
    return ngspice.nodeset(ngspice.settled_nodes(circuit, folder, "spread_start", where["temp"]))


def search(where, folder, nodeset):
    shifts = grid()
    text = "* ring tail diode shift search\n" + ngspice.includes(where)
    text += f".param {SHIFT_PARAM}=0\n" + body() + nodeset + search_control(shifts) + ".end\n"
    log = ngspice.run(text, folder, "spread_search", minutes=10)
    return shifts, parse_search(log, len(shifts))


# Runs

def tail_spread(where, seeds=SEEDS):
    """Spread figures of the tails and the amplifier bias, nominal tail current, and the diode shifts that
    move the mean tail current by SIGMAS sigma either way."""
    folder = Path(where["folder"]) / "spread"
    folder.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()

    plain = cells(where, folder, ring_ref.stand_in(), "spread_cells.spice")
    nodeset = start(plain, folder)
    values = montecarlo.run(plain, folder, body() + nodeset, PROBES, seeds, MISMATCH_CELLS, name="spread_montecarlo")
    print(f"spread: {failed(values)} of {len(seeds)} seeds failed their operating point", flush=True)
    out = figures(values)

    shifted = ring_ref.stand_in()
    shifted = shift_diode(shifted, ring_ref.STAND_IN, SHIFT_PARAM)
    shifts, currents = search(cells(where, folder, shifted, "spread_search_cells.spice"), folder, nodeset)
    nominal = float(np.interp(0.0, shifts, currents))
    out["tail_nominal_ua"] = nominal * 1e6
    out["shift_plus_mv"] = shift_for(shifts, currents, nominal + SIGMAS * out["tail_sigma_a"]) * 1e3
    out["shift_minus_mv"] = shift_for(shifts, currents, nominal - SIGMAS * out["tail_sigma_a"]) * 1e3
    print(f"spread: mismatch delvtrand 10 mV/sqrt(nfin) on every FinFET of {', '.join(MISMATCH_CELLS)}, seeds "
          f"{seeds[0]} to {seeds[-1]}, vtune {VTUNE} V, tail drains at 0.35 vdd, {time.monotonic() - began:.0f} s",
          flush=True)
    return out


def shifted_corner(where, shift, name):
    """The corner with ring_ref's tail diode shifted, in a run folder of its own."""
    folder = Path(where["folder"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells_shifted.spice"
    path.write_text(shift_diode(Path(where["netlist"]).read_text(), "ring_ref", shift))
    return dict(where, netlist=path, folder=folder)


def reach(where, shift, band, vtune, name):
    """Frequency of one band and vtune from rest with the tail diode shifted, on the real ring_ref."""
    shifted = shifted_corner(where, shift, name)
    result = ring.sweep(shifted, [(band, vtune)])
    return result.frequency(band, vtune)


def measure(where, low_tap, high_tap):
    """Every figure of this module at the corner: the spread, then the two 3-sigma reach points."""
    began = time.monotonic()
    out = tail_spread(where)
    print(NOTE, flush=True)
    sigma = out.pop("tail_sigma_a")
    plus, minus = out.pop("shift_plus_mv") * 1e-3, out.pop("shift_minus_mv") * 1e-3
    for label, shift, sign in (("+3", plus, 1), ("-3", minus, -1)):
        print(f"spread: {label} sigma ({out['tail_nominal_ua'] + sign * SIGMAS * sigma * 1e6:.1f} uA a tail) "
              f"is delvtrand = {shift * 1e3:+.3f} mV on ring_ref's {' and '.join(DIODE)}", flush=True)

    # a high tail current lifts the low end, a low one pulls down the high end
    points = (("band0_tap0_3sigma_ghz", plus, 0, low_tap, "spread_plus"),
              ("band15_tap15_3sigma_ghz", minus, 2 ** ring.BITS - 1, high_tap, "spread_minus"))
    for name, shift, band, vtune, folder in points:
        try:
            out[name] = reach(where, shift, band, vtune, folder) / 1e9
        except SimulationError as failure:
            print(f"ring bench: {name} not measured, since {failure}", file=sys.stderr, flush=True)
    out["spread_seconds"] = time.monotonic() - began
    return out
