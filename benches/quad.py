#!/usr/bin/env python3
"""Quad bench: the four phases of div2 on the transistor ring at 6.4 GHz, over fixed mismatch seeds."""

import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bowriq import measure, mismatch, ngspice, pump, ring  # noqa: E402
from bowriq.ngspice import SimulationError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET = 6.4e9
NDIV = 2
PHASES = measure.PHASES
SEEDS = tuple(range(1, 21))
# signoff sim runs both wire scales at once, so a hand run sets QUAD_WORKERS=1 to keep to two ngspice
WORKERS = int(os.environ.get("QUAD_WORKERS", "2"))

PLACED = {"bias": 1, "ring": 1, "div2": 1, "divn": 1, "divn_load": 3, "clkbuf": 4}
MISMATCH_CELLS = ("ring_stage", "ring_bank", "div2", "divn", "divn_load", "clkbuf", "bias")
BIAS_LOADS = ("icp_ref", "ib_amp1", "ib_amp2")
PROBES = ("v(ck)", *(f"v(clk_{phase})" for phase in PHASES))

# Band choice from the rough ring run
VTUNE_LOW, VTUNE_HIGH = 0.2, 0.5
VTUNE_MID = 0.35

# Start from rest. Only the clock path's state is kept from it, so it need not settle in frequency.
REST_STOP = 3e-9

# Runs from the running state. The bias is left to the operating point, because its mismatch moved
# vbn_ring from 0.296 to 0.359 V at tt, and vbn_ring settles over several nanoseconds from a held
# value. SETTLE covers div2's self-biased clock inputs (100 kohm and 10 fF) moving to their own trip
# points.
STEP = 3e-12
SETTLE = 0.9e-9
CYCLES = 2
TUNE_TOLERANCE = 0.01
TUNE_TRIES = 3

# vtune is held for every seed, and with vbn_ring's spread the ring ran at 0.67 to 1.19 times its
# nominal frequency over seeds 1 to 20 at tt, so the window is sized for a ring 40% slow.
SLOWEST = 0.6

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


# Deck

def placement():
    """The clock blocks as the pll places them, with the routed wire load of every net they touch."""
    ports, cards = pump.top_level()
    blocks = [line for line in cards if line[0] in "xX" and line.split()[-1] in PLACED]
    found = {cell: sum(line.split()[-1] == cell for line in blocks) for cell in PLACED}
    if found != PLACED:
        raise SimulationError(f"the pll places {found}, not {PLACED}")
    nets = {net for line in blocks for net in line.split()[1:-1]}
    wires = [line for line in cards if line[0] in "cC" and line.split()[1] in nets]
    return ports, blocks, wires, nets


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


def static_inputs():
    """The pll's inputs that the placed blocks use, less the supplies and vtune."""
    ports, _, _, nets = placement()
    skipped = {"vdd", "vss", "vtune", "fb"} | {f"clk_{phase}" for phase in PHASES}
    return [port for port in ports if port in nets and port not in skipped]


def circuit(band, vtune):
    """Supplies, static codes, the vtune hold, the placed blocks and their loads, with no analysis."""
    _, blocks, wires, _ = placement()
    high = {f"band{bit}" for bit in range(4) if band >> bit & 1}
    high |= {f"ndiv{bit}" for bit in range(2) if NDIV >> bit & 1} | {"enable"}
    tied = static_inputs()
    held = filter_output()

    text = ".include \"" + str(ROOT / "spice" / "ring.sp") + "\"\n"
    text += "\n* Supplies\nVdd vdd 0 {vdd}\nVss vss 0 0\n"
    # The static codes come from the supplies, as in the ring bench. With the kit's tie cells in
    # their place trap stopped at ff just as it did without them, so they were not the cause.
    text += "\n* Static codes\n" + "".join(f"V{port} {port} 0 {'{vdd}' if port in high else 0}\n" for port in tied)
    text += f"\n* vtune held through the filter's output stage\nVctrl vctrl 0 {vtune:.6f}\n"
    text += f"Rhold vctrl vtune {held['R3']}\nChold vtune vss {held['C3']}\n"
    text += "\n* Blocks as the pll places them\n" + "\n".join(blocks + wires) + "\n"
    text += "\n* Pump and amplifier bias loads\n" + "".join(ring.BIAS_NETS[net][1] for net in BIAS_LOADS)
    text += "\n* Sampling switches\n" + "".join(f"Csample_{phase} clk_{phase} vss {{20f*cap_scale}}\n"
                                                for phase in PHASES)
    return text


def split_state(nodes):
    """Node voltages of a running deck as (held, guessed): the clock path's state goes in .ic cards, and
    the bias, vtune and the tail converters only guide the operating point."""
    _, blocks, _, _ = placement()
    bias = next(line for line in blocks if line.split()[-1] == "bias").split()[1:-1]
    held, guessed = {}, {}
    for node, volts in nodes.items():
        if node.startswith("xtie_"):
            continue
        free = (node.startswith("xbias.") or node in bias or node in ("vtune", "vctrl")
                or (node.startswith("xring.xstage") and node.split(".")[-1] in TUNE_NODES))
        (guessed if free else held)[node] = volts
    for node in ["vdd", "vss", *static_inputs()]:
        held.pop(node, None)
    return held, guessed


def analysis(stop, record_from, solver, state=False, step=STEP):
    """Transient with the probes written from record_from on, and with state, every node voltage."""
    text = OPTIONS + (f".options {solver}\n" if solver else "")
    text += f".tran {step:.3e} {stop:.6e} {record_from:.6e} {step:.3e}\n"
    text += ".control\nset filetype=ascii\nrun\nwrdata quad.txt " + " ".join(PROBES) + "\n"
    if state:
        text += "write state.raw\n"
    return text + ".endc\n.end\n"


def rest_deck(where, band, vtune, solver, step):
    text = "* BOWRIQ quad bench, from rest\n" + ngspice.includes(where) + circuit(band, vtune)
    text += "\n* A kick for the ring and a defined state for div2\n"
    text += ".ic v(ck)=0 v(ckb)={vdd} v(i)=0 v(ib)={vdd} v(q)=0 v(qb)={vdd}\n"
    return text + analysis(REST_STOP, REST_STOP - 2 * step, solver, state=True, step=step)


def running_deck(head, band, vtune, nodes, stop, state=False, step=STEP):
    held, guessed = split_state(nodes)
    text = head + circuit(band, vtune)
    text += "\n* Running state\n" + "".join(f".ic v({node})={volts:.6g}\n" for node, volts in held.items())
    text += ngspice.nodeset(guessed)
    return text + analysis(stop, SETTLE, FROM_RUNNING, state, step)


# Runs

def window(frequency):
    """Length of a measured window: CYCLES whole output cycles even with the ring at SLOWEST of frequency."""
    return (CYCLES + 1) * 2 / (SLOWEST * frequency)


def record(folder, stop):
    data = ngspice.read_table(Path(folder) / "quad.txt", len(PROBES))
    ngspice.check_end(data, stop, Path(folder).name)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{Path(folder).name}: the record holds NaN or inf")
    return data[:, 0], {probe: data[:, 2 * index + 1] for index, probe in enumerate(PROBES)}


def state(folder):
    nodes = ngspice.voltages(ngspice.read_raw(Path(folder) / "state.raw"))
    if len(nodes) < 100:
        raise SimulationError(f"{Path(folder).name}: the run gave {len(nodes)} node voltages")
    return nodes


def figures(time_points, traces, vdd):
    """Ring frequency, quadrature error, duty cycles and phase offsets from one record."""
    level = vdd / 2
    rising = {phase: measure.edge_times(time_points, traces[f"v(clk_{phase})"], level, +1) for phase in PHASES}
    falling = {phase: measure.edge_times(time_points, traces[f"v(clk_{phase})"], level, -1) for phase in PHASES}
    if len(rising["i"]) < CYCLES + 1:
        raise SimulationError(f"{len(rising['i'])} rising edges of clk_i in the window, "
                              f"{CYCLES + 1} are needed")
    return {
        "frequency": measure.frequency(time_points, traces["v(ck)"], level),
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
    """Run deck(step), and again at half the step if trap stops on an edge, as it did at ff (-40 C)."""
    try:
        ngspice.run(deck(STEP), folder, "quad")
    except SimulationError as failure:
        print(f"{Path(folder).name} run again at half the step after: {failure}")
        ngspice.run(deck(STEP / 2), folder, "quad")


def nominal(where, band, vtune, start, name):
    """A run without mismatch from a running state: the settled ring frequency and the state at its end."""
    folder = where["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    stop = SETTLE + window(TARGET)
    head = f"* BOWRIQ quad bench, nominal at {vtune:.4f} V\n" + ngspice.includes(where)
    simulate(folder, lambda step: running_deck(head, band, vtune, start, stop, True, step))
    found = figures(*record(folder, stop), where["vdd"])
    return found, state(folder)


def tune(where):
    """Band and vtune that give about 6.4 GHz, and the nominal running state there.

    The band is the one whose rough tuning line crosses 6.4 GHz nearest mid-rail. vtune then follows
    from the settled nominal ring, on the rough line's slope and after that on a secant.
    """
    estimate = ring.estimator(where, VTUNE_LOW, VTUNE_HIGH)

    def rough(band, vtune):
        return estimate(band, vtune) / ring.SAFETY

    def crossing(band):
        slope = (rough(band, VTUNE_HIGH) - rough(band, VTUNE_LOW)) / (VTUNE_HIGH - VTUNE_LOW)
        return VTUNE_LOW + (TARGET - rough(band, VTUNE_LOW)) / slope, slope

    band = min(range(2 ** ring.BITS), key=lambda band: abs(crossing(band)[0] - VTUNE_MID))
    vtune, slope = crossing(band)
    vtune = float(np.clip(vtune, VTUNE_LOW, VTUNE_HIGH))

    failures = []
    for solver, step in FROM_REST:
        folder = where["folder"] / f"rest{len(failures)}"
        folder.mkdir(parents=True, exist_ok=True)
        try:
            ngspice.run(rest_deck(where, band, vtune, solver, step), folder, "quad")
            start = state(folder)
            break
        except SimulationError as failure:
            failures.append(str(failure))
    else:
        raise SimulationError("no start from rest converged: " + "; ".join(failures))
    for failure in failures:
        print(f"start from rest retried after: {failure}")

    tried = []
    for attempt in range(TUNE_TRIES):
        found, end = nominal(where, band, vtune, start, f"nominal{attempt}")
        tried.append((vtune, found["frequency"]))
        if abs(found["frequency"] / TARGET - 1) <= TUNE_TOLERANCE:
            return band, vtune, found, end, tried
        if len(tried) > 1:
            (v_a, f_a), (v_b, f_b) = tried[-2:]
            if f_b != f_a:
                slope = (f_b - f_a) / (v_b - v_a)
        vtune = float(np.clip(vtune + (TARGET - found["frequency"]) / slope, VTUNE_LOW, VTUNE_HIGH))
        start = end
    listed = ", ".join(f"{level:.4f} V: {frequency / 1e9:.4f} GHz" for level, frequency in tried)
    raise SimulationError(f"band {band} did not come within {100 * TUNE_TOLERANCE}% of 6.4 GHz ({listed})")


def seed_run(where, netlist, seed, band, vtune, start):
    folder = where["folder"] / f"seed{seed:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    stop = SETTLE + window(TARGET)
    head = mismatch.head(where, netlist, seed, "BOWRIQ quad bench")
    simulate(folder, lambda step: running_deck(head, band, vtune, start, stop, False, step))
    try:
        return figures(*record(folder, stop), where["vdd"])
    except (SimulationError, ValueError) as failure:
        raise SimulationError(f"seed {seed}: {failure}") from None


def main():
    began = time.monotonic()
    where = ngspice.corner()
    band, vtune, reference, start, tried = tune(where)
    netlist = mismatch.write(where, where["folder"], MISMATCH_CELLS)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {seed: pool.submit(seed_run, where, netlist, seed, band, vtune, start) for seed in SEEDS}
        results = {seed: future.result() for seed, future in futures.items()}

    print(f"form: schematic at {where['name']}, wire_scale {where['wire_scale']:g}; "
          f"ring, div2, divn, three divn_load and four clkbuf into 20 fF, on the bias")
    print(f"mismatch: delvtrand sigma {1e3 * mismatch.SIGMA_ONE_FIN:g} mV/sqrt(nfin) on "
          f"{', '.join(MISMATCH_CELLS)}; seeds {SEEDS[0]} to {SEEDS[-1]}")
    for level, frequency in tried:
        print(f"nominal ring at band {band}, vtune {level:.4f} V: {frequency / 1e9:.4f} GHz")
    print("seed  ring GHz  error deg  duty i q ib qb %")
    for seed, found in results.items():
        duty = " ".join(f"{found['duty'][phase]:.3f}" for phase in PHASES)
        print(f"{seed:4d}  {found['frequency'] / 1e9:8.4f}  {found['error']:9.3f}  {duty}")

    worst = max(results, key=lambda seed: results[seed]["error"])
    duties = [value for found in results.values() for value in found["duty"].values()]
    frequencies = [found["frequency"] for found in results.values()]
    print(f"band = {band}")
    print(f"vtune_v = {vtune:.4f}")
    print(f"ring_nominal_ghz = {reference['frequency'] / 1e9:.4f}")
    print(f"ring_min_ghz = {min(frequencies) / 1e9:.4f}")
    print(f"ring_max_ghz = {max(frequencies) / 1e9:.4f}")
    print(f"nominal_phase_error_deg = {reference['error']:.3f}")
    print(f"seeds = {len(results)}")
    print(f"sigma_one_fin_mv = {1e3 * mismatch.SIGMA_ONE_FIN:g}")
    print(f"phase_error_deg = {results[worst]['error']:.3f}")
    print(f"duty_min_pct = {min(duties):.3f}")
    print(f"duty_max_pct = {max(duties):.3f}")
    print(f"worst_seed = {worst}")
    for phase in PHASES:
        print(f"worst_offset_{phase}_deg = {results[worst]['offsets'][phase]:.3f}")
    print(f"bench_seconds = {time.monotonic() - began:.0f}")
    print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError) as failure:
        print(f"quad bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
