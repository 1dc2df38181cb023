#!/usr/bin/env python3
"""Quad bench: the four phases of div2 on the transistor ring, retuned to 6.4 GHz for every mismatch seed."""

import argparse
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bowriq import measure, mismatch, model, ngspice, pump, ring, ring_ref  # noqa: E402
from bowriq.ngspice import SimulationError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET = 6.4e9
NDIV = 2
PHASES = measure.PHASES
SEEDS = tuple(range(1, 11))
SWEEP = tuple(range(1, 21))
# signoff sim runs both wire scales at once, so a hand run sets QUAD_WORKERS=1 to keep to two ngspice
WORKERS = int(os.environ.get("QUAD_WORKERS", "2"))

PLACED = {"ring_ref": 1, "ring": 1, "div2": 1, "divn": 1, "divn_load": 3, "clkbuf": 4}
MISMATCH_CELLS = ("ring_stage", "ring_bank", "div2", "divn", "divn_load", "clkbuf", "ring_ref")
PFD_LOAD = "Npfd_diode ib_pfd ib_pfd vss vss nmos_lvt l=20n nfin=1\n"

# ring_ref and the clock that drives it. Every deck holds them at ring_ref's settled state, never at the
# running state of an earlier deck, because that deck ended at another phase of ref.
REFERENCE_PREFIXES = ("xring_ref.", "xref_drive.")
REFERENCE_NETS = ("ref", "ref_source", "ib_pfd", *ring_ref.HELD_PORTS)
PROBES = ("v(ck)", *(f"v(clk_{phase})" for phase in PHASES))

# Tuning range, the pump's matched range of vtune
VTUNE_LOW, VTUNE_HIGH = 0.2, 0.5
VTUNE_MID = 0.35
TOP_BAND = 2 ** ring.BITS - 1

# Retuning
# The short runs only count ring cycles. They aim at half the tolerance, so that the measured run, which
# settles for longer, seldom needs another try.
AIM = 0.005
TOLERANCE = 0.01
SHORT_TRIES = 6
FINAL_TRIES = 3
SHORT_STOP = 1.6e-9
SHORT_FROM = 0.6e-9
SLOPE_STEP = 0.05

# Start from rest. Only the clock path's state is kept from it, so it need not settle in frequency.
REST_STOP = 3e-9

# Measured runs
# div2 restores each clock through a coupling capacitor into a self-biased inverter, whose mean input
# settles with that RC. At ss, started from the operating point, one run read 3.91 degrees from 2 ns and
# 0.59 degrees from 4.5 ns, so the window opens after SETTLE_TAUS time constants of the corner. The seeds
# start from the running state of the ring without mismatch, and there the worst seed at ss with doubled
# wires read 1.764 degrees from 4.32 ns and 1.760 from 11 ns.
SETTLE_TAUS = 3
CYCLES = 8
STEP = 3e-12

# Left to the operating point in runs from the running state: the ring tail's vtune converter
# and its mirror, which carry DC only and move when vtune does.
TUNE_NODES = ("pgate", "ngate", "deg", "pdiodem", "pmirrorm", "ndiodem")

# The header's chgtol of 1e-17 makes every fF node set the step, at 2.5 times the cost. Halving the
# step or going back to 1e-17 at 0.78 ps moved the worst spacing by under 0.03 degrees.
OPTIONS = ".options method=trap rshunt=1e9 chgtol=1e-14\n"

# KLU takes a third of the time of the default solver for the operating point of a run from the
# running state. From rest no one setting converges at every corner: KLU gave NaN at ss, and the
# default solver stopped at ff with too small a step on a tie cell's gate, so they are tried in turn.
FROM_REST = (("", STEP), ("klu", STEP), ("", STEP / 2))
FROM_RUNNING = "klu"
HALVED = threading.Event()


# Deck

def placement():
    """The clock blocks as the pll places them, with the routed wire load of every net they touch."""
    return pump.placed_blocks(PLACED)


def filter_output(path=ROOT / "spice" / "lf.sp"):
    """Values of R3 and C3, the filter's output stage that drives vtune."""
    text = Path(path).read_text()
    values = {}
    for name in ("R3", "C3"):
        found = re.search(rf"(?m)^{name}\s+\S+\s+\S+\s+(\S+)", text)
        if found is None:
            raise SimulationError(f"{Path(path).name} has no {name}")
        values[name] = found[1]
    return values


def coupling_tau(res_scale, cap_scale, path=ROOT / "spice" / "div2.sp"):
    """The longer time constant of div2's two clock couplings, R times C at the corner's scales."""
    text = Path(path).read_text()
    names = {"res_scale": res_scale, "cap_scale": cap_scale}
    taus = []
    for side in ("ck", "ckb"):
        values = []
        for kind in "RC":
            found = re.search(rf"(?m)^{kind}{side}\s+\S+\s+\S+\s+(\S+)", text)
            if found is None:
                raise SimulationError(f"{Path(path).name} has no {kind}{side}")
            values.append(model._spice_value(found[1], names))
        taus.append(values[0] * values[1])
    return max(taus)


def static_inputs():
    """The pll's inputs that the placed blocks use, less the supplies, vtune and ref."""
    ports, _, _, nets = placement()
    skipped = {"vdd", "vss", "vtune", "fb", "ref"} | {f"clk_{phase}" for phase in PHASES}
    return [port for port in ports if port in nets and port not in skipped]


def circuit(band, vtune, ring_ref_state):
    """Supplies, ref, static codes, the vtune hold, the placed blocks and their loads, and ring_ref held at
    its settled state, with no analysis."""
    _, blocks, wires, _ = placement()
    high = {f"band{bit}" for bit in range(4) if band >> bit & 1}
    high |= {f"ndiv{bit}" for bit in range(2) if NDIV >> bit & 1} | {"enable", "bias_fast"}
    tied = static_inputs()
    held = filter_output()

    text = ".include \"" + str(ROOT / "spice" / "ring.sp") + "\"\n"
    text += "\n* Supplies\nVdd vdd 0 {vdd}\nVss vss 0 0\n"
    text += "\n* Reference clock\n" + ring_ref.clock()
    # The static codes come from the supplies, as in the ring bench. With the kit's tie cells in
    # their place trap stopped at ff just as it did without them, so they were not the cause.
    text += "\n* Static codes\n" + "".join(f"V{port} {port} 0 {'{vdd}' if port in high else 0}\n" for port in tied)
    text += f"\n* vtune held through the filter's output stage\nVctrl vctrl 0 {vtune:.6f}\n"
    text += f"Rhold vctrl vtune {held['R3']}\nChold vtune vss {held['C3']}\n"
    text += "\n* Blocks as the pll places them\n" + "\n".join(blocks + wires) + "\n"
    # ib_ref as the bias block gives it at this corner, as in the ring bench. The clock path does not
    # follow ib_ref, and the bias block's devices took a third of every step.
    text += "\n* ib_ref and the pfd's mirror diode\n" + ring_ref.reference_source(ring_ref_state.ib_ref) + PFD_LOAD
    text += "\n* Sampling switches\n" + "".join(f"Csample_{phase} clk_{phase} vss {{20f*cap_scale}}\n"
                                                for phase in PHASES)
    text += "\n* ring_ref at its settled state\n" + ring_ref.ic(ring_ref_state.nodes)
    return text


def split_state(nodes, free_bank=False):
    """Node voltages of a running deck as (held, guessed): the clock path's state goes in .ic cards, and
    ib_ref, vtune and the tail converters only guide the operating point. ring_ref, ref and ib_pfd are
    left out, since circuit() holds ring_ref at its settled state.

    A run in another band than the state's also leaves the band banks to the operating point. Held from
    the old band, a removed capacitor's plate would rise through its weak pull-up for nanoseconds.
    """
    held, guessed = {}, {}
    for node, volts in nodes.items():
        if node.startswith(("xtie_", *REFERENCE_PREFIXES)) or node in REFERENCE_NETS:
            continue
        free = (node in ("ib_ref", "vtune", "vctrl")
                or (node.startswith("xring.xstage") and node.split(".")[-1] in TUNE_NODES))
        if free_bank and node.startswith("xring.xbank"):
            continue
        (guessed if free else held)[node] = volts
    for node in ["vdd", "vss", *static_inputs()]:
        held.pop(node, None)
    return held, guessed


def analysis(stop, record_from, solver, probes=PROBES, state=False, step=STEP):
    """Transient with the probes written from record_from on, and with state, every node voltage."""
    text = OPTIONS + (f".options {solver}\n" if solver else "")
    text += f".tran {step:.3e} {stop:.6e} {record_from:.6e} {step:.3e}\n"
    text += ".control\nset filetype=ascii\nrun\nwrdata quad.txt " + " ".join(probes) + "\n"
    if state:
        text += "write state.raw\n"
    return text + ".endc\n.end\n"


def rest_deck(where, band, vtune, solver, step, ring_ref_state):
    text = "* BOWRIQ quad bench, from rest\n" + ngspice.includes(where) + circuit(band, vtune, ring_ref_state)
    text += "\n* A kick for the ring and a defined state for div2\n"
    text += ".ic v(ck)=0 v(ckb)={vdd} v(i)=0 v(ib)={vdd} v(q)=0 v(qb)={vdd}\n"
    return text + analysis(REST_STOP, REST_STOP - 2 * step, solver, state=True, step=step)


def running_deck(head, band, vtune, start, stop, record_from, ring_ref_state, probes=PROBES, state=False,
                 step=STEP):
    held, guessed = split_state(start.nodes, free_bank=band != start.band)
    text = head + circuit(band, vtune, ring_ref_state)
    text += "\n* Running state\n" + "".join(f".ic v({node})={volts:.6g}\n" for node, volts in held.items())
    text += ngspice.nodeset(guessed)
    return text + analysis(stop, record_from, FROM_RUNNING, probes, state, step)


# Tuning

@dataclass
class Start:
    """A running state to start from, and the band it ran in."""

    band: int
    nodes: dict


@dataclass
class Tried:
    kind: str
    band: int
    vtune: float
    frequency: float


@dataclass
class Tuning:
    """The outcome of retuning one deck: found holds the measured run, or is None for a range failure."""

    band: int
    vtune: float
    found: dict | None
    tried: list = field(default_factory=list)

    @property
    def in_range(self):
        return self.found is not None


def off(frequency):
    return frequency / TARGET - 1


def crossing(guess, band):
    """vtune at which a straight line through guess(band, VTUNE_LOW) and guess(band, VTUNE_HIGH) meets TARGET."""
    low, high = guess(band, VTUNE_LOW), guess(band, VTUNE_HIGH)
    if not high > low:
        raise SimulationError(f"band {band} does not tune up ({low / 1e9:.4f} to {high / 1e9:.4f} GHz)")
    return VTUNE_LOW + (TARGET - low) * (VTUNE_HIGH - VTUNE_LOW) / (high - low)


class Guide:
    """The rough estimate of the ring without mismatch, with its slope corrected by that ring's own runs.

    A seed's tuning slope follows its vtune converter, not its bias, so the seeds keep the slope of the
    ring without mismatch (4.8 to 5.1 GHz/V against 4.9 at band 11 at tt), while the rough run's straight
    line from 0.2 to 0.5 V gives 4.4 GHz/V.
    """

    def __init__(self, estimate, tried=()):
        self.estimate = estimate
        self.gain = 1.0
        if tried:
            secant = band_secant(tried)
            if secant is not None:
                self.gain = secant / self.slope(tried[-1].band)

    def __call__(self, band, vtune):
        return self.estimate(band, vtune) / ring.SAFETY

    def slope(self, band):
        return self.gain * (self(band, VTUNE_HIGH) - self(band, VTUNE_LOW)) / (VTUNE_HIGH - VTUNE_LOW)


def band_secant(tried):
    """Slope through the last two vtune levels run in the last run's band, or None."""
    levels = {}
    for point in tried:
        if point.band == tried[-1].band:
            levels.pop(round(point.vtune, 9), None)
            levels[round(point.vtune, 9)] = point
    if len(levels) < 2:
        return None
    older, newer = list(levels.values())[-2:]
    secant = (newer.frequency - older.frequency) / (newer.vtune - older.vtune)
    return secant if secant > 0 else None


def first_guess(guide):
    """The band whose estimated line meets 6.4 GHz nearest mid-range, and vtune there."""
    band = min(range(TOP_BAND + 1), key=lambda band: abs(crossing(guide, band) - VTUNE_MID))
    return band, float(np.clip(crossing(guide, band), VTUNE_LOW, VTUNE_HIGH))


def next_point(tried, guide):
    """Band and vtune for the next run, from the runs so far and the guide.

    In the same band vtune moves on a secant through that band's last two levels, or else on the guide's
    slope. If 6.4 GHz lies outside the band's range, the band moves to the one, in the direction needed,
    where the guide scaled to the last run meets it nearest mid-range. At band 15 or band 0 vtune stops at
    the end of its range, so a point that does not move means that the end is reached.
    """
    last = tried[-1]
    slope = band_secant(tried) or guide.slope(last.band)
    if not slope > 0:
        raise SimulationError(f"band {last.band} does not tune up")
    level = last.vtune + (TARGET - last.frequency) / slope
    if VTUNE_LOW <= level <= VTUNE_HIGH:
        return last.band, float(level)

    if level > VTUNE_HIGH:
        if last.band == TOP_BAND:
            return TOP_BAND, VTUNE_HIGH
        bands = range(last.band + 1, TOP_BAND + 1)
    else:
        if last.band == 0:
            return 0, VTUNE_LOW
        bands = range(0, last.band)
    scale = last.frequency / guide(last.band, last.vtune)

    def scaled(band, vtune):
        return scale * guide(band, vtune)

    band = min(bands, key=lambda band: abs(crossing(scaled, band) - VTUNE_MID))
    return band, float(np.clip(crossing(scaled, band), VTUNE_LOW, VTUNE_HIGH))


def retune(short, final, band, vtune, guide):
    """Short runs until the ring is within AIM of 6.4 GHz, then the measured run, again while that misses
    by more than TOLERANCE. A seed that would need vtune past either end of band 15 or band 0 is a range
    failure. Running out of tries is an error, since the bench could not judge the seed.
    """
    tried = []
    for _ in range(FINAL_TRIES):
        for _ in range(SHORT_TRIES):
            frequency = short(band, vtune)
            tried.append(Tried("short", band, vtune, frequency))
            if abs(off(frequency)) <= AIM:
                break
            following = next_point(tried, guide)
            if following == (band, vtune):
                if abs(off(frequency)) <= TOLERANCE:
                    break
                return Tuning(band, vtune, None, tried)
            band, vtune = following
        else:
            raise SimulationError(f"no run came within {100 * AIM:g}% of 6.4 GHz in {SHORT_TRIES} tries "
                                  f"({listing(tried)})")

        found = final(band, vtune)
        tried.append(Tried("final", band, vtune, found["frequency"]))
        if abs(off(found["frequency"])) <= TOLERANCE:
            return Tuning(band, vtune, found, tried)
        following = next_point(tried, guide)
        if following == (band, vtune):
            return Tuning(band, vtune, None, tried)
        band, vtune = following
    raise SimulationError(f"no measured run came within {100 * TOLERANCE:g}% of 6.4 GHz in {FINAL_TRIES} "
                          f"tries ({listing(tried)})")


def listing(tried):
    return ", ".join(f"{point.kind} band {point.band} at {point.vtune:.4f} V: {point.frequency / 1e9:.4f} GHz"
                     for point in tried)


# Runs

def window(frequency=TARGET):
    """Length of a measured window: CYCLES whole output cycles with the ring at the tolerance's slow end."""
    return (CYCLES + 1) * 2 / ((1 - TOLERANCE) * frequency)


def record(folder, stop, probes=PROBES):
    data = ngspice.read_table(Path(folder) / "quad.txt", len(probes))
    ngspice.check_end(data, stop, Path(folder).name)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{Path(folder).name}: the record holds NaN or inf")
    return data[:, 0], {probe: data[:, 2 * index + 1] for index, probe in enumerate(probes)}


def state(folder):
    nodes = ngspice.voltages(ngspice.read_raw(Path(folder) / "state.raw"))
    if len(nodes) < 100:
        raise SimulationError(f"{Path(folder).name}: the run gave {len(nodes)} node voltages")
    return nodes


def ring_frequency(time_points, traces, vdd):
    try:
        return measure.frequency(time_points, traces["v(ck)"], vdd / 2)
    except ValueError as failure:
        raise SimulationError(f"ring frequency: {failure}") from None


def figures(time_points, traces, vdd):
    """Quadrature error, duty cycles and phase offsets from one record."""
    level = vdd / 2
    rising = {phase: measure.edge_times(time_points, traces[f"v(clk_{phase})"], level, +1) for phase in PHASES}
    falling = {phase: measure.edge_times(time_points, traces[f"v(clk_{phase})"], level, -1) for phase in PHASES}
    if len(rising["i"]) < CYCLES + 1:
        raise SimulationError(f"{len(rising['i'])} rising edges of clk_i in the window, "
                              f"{CYCLES + 1} are needed")
    return {
        "cycles": len(rising["i"]) - 1,
        "error": measure.quadrature_error_deg(rising),
        "duty": measure.duty_cycles_pct(rising, falling),
        "offsets": phase_offsets_deg(rising),
    }


def phase_offsets_deg(rising):
    """Mean offset of each phase's rising edge from an ideal quadrature grid, in degrees.

    The grid is placed at the mean of the four phases, so the offsets add up to zero, and the spacing
    error from one phase to the next is the difference of their offsets.
    """
    missing = [name for name in PHASES if name not in rising]
    if missing:
        raise ValueError(f"no edges for {', '.join(missing)}")
    edges = {name: np.asarray(rising[name], dtype=float) for name in PHASES}
    for name, values in edges.items():
        if values.ndim != 1 or len(values) < (3 if name == "i" else 2):
            raise ValueError(f"{name} has too few edges")
        if not (np.all(np.isfinite(values)) and np.all(np.diff(values) > 0)):
            raise ValueError(f"{name} edges are not finite and increasing")
    i = edges["i"]
    period = np.median(np.diff(i))

    # each whole cycle from one i edge to the next, with one edge of every other phase in it
    starts = []
    positions = {name: [] for name in PHASES[1:]}
    for start, stop in zip(i[:-1], i[1:]):
        inside = {name: edges[name][(edges[name] > start) & (edges[name] < stop)] for name in PHASES[1:]}
        if all(len(found) == 1 for found in inside.values()):
            starts.append(start)
            for name, found in inside.items():
                positions[name].append(found[0] - start)
    if not starts:
        raise ValueError("no whole cycle holds one edge of every phase")

    offsets = [0.0] + [360 * np.mean(positions[name]) / period - 90 * (k + 1) for k, name in enumerate(PHASES[1:])]
    offsets = np.array(offsets) - np.mean(offsets)
    if np.any(np.abs(offsets) > 45):
        raise ValueError(f"phase order is not {', '.join(PHASES)}: offsets {np.round(offsets, 1)} degrees")
    return dict(zip(PHASES, (float(value) for value in offsets)))


def simulate(folder, deck):
    """Run deck(step), and again at half the step if trap stops on an edge, as it did at ff (-40 C).

    At ff every run from the running state stopped on vtune in its first 0.3 ns, so once one run has
    needed half the step, the later runs start with it.
    """
    if not HALVED.is_set():
        try:
            ngspice.run(deck(STEP), folder, "quad")
            return
        except SimulationError as failure:
            print(f"{Path(folder).parent.name}/{Path(folder).name} run again at half the step after: {failure}")
    HALVED.set()
    ngspice.run(deck(STEP / 2), folder, "quad")


class Runs:
    """The short and measured runs of one deck, each in a folder of its own, all from one running state."""

    def __init__(self, where, head, start, name, settle, ring_ref_state, keep_state=False):
        self.where, self.head, self.start, self.name = where, head, start, name
        self.settle, self.ring_ref_state, self.keep_state = settle, ring_ref_state, keep_state
        self.count = 0

    def folder(self, kind):
        self.count += 1
        folder = self.where["folder"] / self.name / f"{self.count:02d}_{kind}"
        folder.mkdir(parents=True, exist_ok=True)
        return folder

    def short(self, band, vtune):
        folder = self.folder("short")
        simulate(folder, lambda step: running_deck(self.head, band, vtune, self.start, SHORT_STOP, SHORT_FROM,
                                                   self.ring_ref_state, PROBES[:1], step=step))
        return ring_frequency(*record(folder, SHORT_STOP, PROBES[:1]), self.where["vdd"])

    def final(self, band, vtune):
        folder = self.folder("final")
        stop = self.settle + window()
        simulate(folder, lambda step: running_deck(self.head, band, vtune, self.start, stop, self.settle,
                                                   self.ring_ref_state, state=self.keep_state, step=step))
        time_points, traces = record(folder, stop)
        found = {"frequency": ring_frequency(time_points, traces, self.where["vdd"])}
        if abs(off(found["frequency"])) <= TOLERANCE:
            found.update(figures(time_points, traces, self.where["vdd"]))
            if self.keep_state:
                found["state"] = Start(band, state(folder))
        return found


def from_rest(where, band, vtune, ring_ref_state):
    failures = []
    for solver, step in FROM_REST:
        folder = where["folder"] / f"rest{len(failures)}"
        folder.mkdir(parents=True, exist_ok=True)
        try:
            ngspice.run(rest_deck(where, band, vtune, solver, step, ring_ref_state), folder, "quad")
            start = Start(band, state(folder))
            break
        except SimulationError as failure:
            failures.append(str(failure))
    else:
        raise SimulationError("no start from rest converged: " + "; ".join(failures))
    for failure in failures:
        print(f"start from rest retried after: {failure}")
    return start


def nominal(where, guide, settle, ring_ref_state):
    """The ring without mismatch retuned to 6.4 GHz from a start from rest, and its running state there.

    The seeds take their tuning slope from this ring, so where its runs hold only one level of its band,
    one more short run 50 mV towards mid-range gives the slope.
    """
    band, vtune = first_guess(guide)
    start = from_rest(where, band, vtune, ring_ref_state)
    head = "* BOWRIQ quad bench, no mismatch\n" + ngspice.includes(where)
    runs = Runs(where, head, start, "nominal", settle, ring_ref_state, keep_state=True)
    found = retune(runs.short, runs.final, band, vtune, guide)
    if not found.in_range:
        raise SimulationError(f"the ring without mismatch cannot reach 6.4 GHz ({listing(found.tried)})")
    if band_secant(found.tried) is None:
        level = found.vtune + (SLOPE_STEP if found.vtune < VTUNE_MID else -SLOPE_STEP)
        found.tried.append(Tried("slope", found.band, level, runs.short(found.band, level)))
    return found


def seed_run(where, netlist, seed, start, guide, settle, ring_ref_state):
    head = mismatch.head(where, netlist, seed, "BOWRIQ quad bench")
    runs = Runs(where, head, start.found["state"], f"seed{seed:02d}", settle, ring_ref_state)
    try:
        return retune(runs.short, runs.final, start.band, start.vtune, guide)
    except (SimulationError, ValueError) as failure:
        raise SimulationError(f"seed {seed}: {failure}") from None


# Report

def counted(tuning, kind):
    return sum(point.kind == kind for point in tuning.tried)


def seed_line(seed, tuning):
    runs = f"{counted(tuning, 'short')}+{counted(tuning, 'final')}"
    last = tuning.tried[-1]
    if not tuning.in_range:
        return (f"{seed:4d}  {tuning.band:4d}  {tuning.vtune:6.4f}  {last.frequency / 1e9:8.4f}  "
                f"{100 * off(last.frequency):+6.2f}  out of range  {runs}")
    found = tuning.found
    duty = " ".join(f"{found['duty'][phase]:.3f}" for phase in PHASES)
    return (f"{seed:4d}  {tuning.band:4d}  {tuning.vtune:6.4f}  {found['frequency'] / 1e9:8.4f}  "
            f"{100 * off(found['frequency']):+6.2f}  {found['error']:9.3f}  {duty}  {runs}")


def seed_figures(results):
    """Figure lines over the seeds. With a range failure the rows' own figures are left out, so that the
    seeds in range cannot pass the rows for all of them."""
    measured = {seed: tuning for seed, tuning in results.items() if tuning.in_range}
    failed = [seed for seed, tuning in results.items() if not tuning.in_range]
    lines = [f"seeds = {len(results)}", f"range_failures = {len(failed)}",
             f"short_runs = {sum(counted(tuning, 'short') for tuning in results.values())}",
             f"final_runs = {sum(counted(tuning, 'final') for tuning in results.values())}"]
    if measured:
        frequencies = [tuning.found["frequency"] for tuning in measured.values()]
        levels = [tuning.vtune for tuning in measured.values()]
        bands = [tuning.band for tuning in measured.values()]
        lines += [f"retune_error_pct = {100 * max(abs(off(frequency)) for frequency in frequencies):.3f}",
                  f"ring_min_ghz = {min(frequencies) / 1e9:.4f}",
                  f"ring_max_ghz = {max(frequencies) / 1e9:.4f}",
                  f"band_min = {min(bands)}",
                  f"band_max = {max(bands)}",
                  f"vtune_min_v = {min(levels):.4f}",
                  f"vtune_max_v = {max(levels):.4f}",
                  f"window_cycles_min = {min(tuning.found['cycles'] for tuning in measured.values())}"]
    if measured and not failed:
        worst = max(measured, key=lambda seed: measured[seed].found["error"])
        duties = [value for tuning in measured.values() for value in tuning.found["duty"].values()]
        lines += [f"phase_error_deg = {measured[worst].found['error']:.3f}",
                  f"duty_min_pct = {min(duties):.3f}",
                  f"duty_max_pct = {max(duties):.3f}",
                  f"worst_seed = {worst}"]
        lines += [f"worst_offset_{phase}_deg = {measured[worst].found['offsets'][phase]:.3f}" for phase in PHASES]
    return lines, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", action="store_true", help=f"run seeds {SWEEP[0]} to {SWEEP[-1]}")
    seeds = SWEEP if parser.parse_args().sweep else SEEDS

    began = time.monotonic()
    where = ngspice.corner()
    tau = coupling_tau(where["res_scale"], where["cap_scale"])
    settle = SETTLE_TAUS * tau
    ring_ref_state = ring_ref.held(where)
    settle_seconds = time.monotonic() - began
    estimate = ring.estimator(where, VTUNE_LOW, VTUNE_HIGH)
    reference = nominal(where, Guide(estimate), settle, ring_ref_state)
    guide = Guide(estimate, reference.tried)
    netlist = mismatch.write(where, where["folder"], MISMATCH_CELLS)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {seed: pool.submit(seed_run, where, netlist, seed, reference, guide, settle, ring_ref_state)
                   for seed in seeds}
        results = {seed: future.result() for seed, future in futures.items()}

    print(f"form: schematic at {where['name']}, wire_scale {where['wire_scale']:g}; "
          f"ring, div2, divn, three divn_load and four clkbuf into 20 fF, on ring_ref with "
          f"ib_ref at the bias block's current, bias_fast high and ref at {ring_ref.F_REF / 1e6:g} MHz")
    print(f"ring_ref: every run starts from its settled state without mismatch, taken in {settle_seconds:.0f} s "
          f"over {ring_ref.SETTLE_CYCLES} reference cycles")
    print(f"mismatch: delvtrand sigma {1e3 * mismatch.SIGMA_ONE_FIN:g} mV/sqrt(nfin) on "
          f"{', '.join(MISMATCH_CELLS)}; seeds {seeds[0]} to {seeds[-1]}")
    print(f"retuning: every seed to 6.4 GHz within {100 * TOLERANCE:g}% over band 0 to {TOP_BAND} and vtune "
          f"{VTUNE_LOW} to {VTUNE_HIGH} V, measured from {SETTLE_TAUS} x {1e9 * tau:.3f} ns after the start "
          f"over at least {CYCLES} output cycles")
    for point in reference.tried:
        print(f"nominal {point.kind} run at band {point.band}, vtune {point.vtune:.4f} V: "
              f"{point.frequency / 1e9:.4f} GHz")
    print("seed  band  vtune V  ring GHz  off %  error deg  duty i q ib qb %  short+final runs")
    for seed, tuning in results.items():
        print(seed_line(seed, tuning))
    lines, failed = seed_figures(results)
    for seed in failed:
        print(f"seed {seed} cannot reach 6.4 GHz: {listing(results[seed].tried)}")

    print(f"band = {reference.band}")
    print(f"vtune_v = {reference.vtune:.4f}")
    print(f"ring_nominal_ghz = {reference.found['frequency'] / 1e9:.4f}")
    print(f"nominal_phase_error_deg = {reference.found['error']:.3f}")
    print(f"sigma_one_fin_mv = {1e3 * mismatch.SIGMA_ONE_FIN:g}")
    print(f"settle_ns = {1e9 * settle:.3f}")
    print("\n".join(lines))
    print(f"bench_seconds = {time.monotonic() - began:.0f}")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.0f}")
    if failed:
        raise SimulationError(f"seeds {', '.join(map(str, failed))} cannot reach 6.4 GHz (range failures), "
                              f"so the quadrature and duty rows are not judged")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError) as failure:
        print(f"quad bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
