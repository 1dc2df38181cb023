"""Random jitter of the locked loop, estimated from the ring's impulse sensitivity and simulated device noise."""

import math
import resource
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import nnls

from bowriq import measure, model, ngspice, pump, ring
from bowriq.ngspice import SimulationError

LOW = 10e3
HIGH = 200e6
GRID_POINTS = 401
BOLTZMANN = 1.380649e-23

# Kicks
# 2 fC moves the phase by up to 0.03 rad, about 1% of a ring node's swing charge. At tt the half kicks'
# shift came within 1.5% (output) and 1.3% (tail) of half the full kicks'.
KICK_CHARGE = 2e-15
KICK_RISE = 1e-12
KICK_FLAT = 1e-12
KICKS = 48
HALF_EVERY = 5
SLOT_CYCLES = 3
GOLDEN = (math.sqrt(5) - 1) / 2
START = 6e-9
# About 100 steps a cycle keeps the two ring runs within 4 to 7 CPU-minutes. Against 1 ps steps at tt the
# simulator's edge noise raised the ISF's rms by 6 to 8%, so the ring's share errs on the high side.
MAX_STEP = 1.5e-12
HARMONICS = 5
HALVING_LIMIT = 0.1

# Kick response windows, in ring cycles from the kick
BEFORE = (-1.0, -0.05)
AFTER = (1.5, 2.55)

# The reference run steps a current into vbn_ring after the last kick and reads the ring's gain to it
# against the kicked run, which has no step.
VBN_STEP = 5e-6
VBN_WAIT = 2.5e-9
VBN_READ = 1.5e-9

# Bias points and noise frequencies
BIAS_POINTS = 32
HOLD = 0.01
NOISE_LOW = 1e3
NOISE_HIGH = 1e9

# node types: node kicked in the ring deck, its name in the stage noise deck, how many the ring holds
NODE_TYPES = {
    "output": ("xring.p1", "outp", 6),
    "tail": ("xring.xstage1.tail", "xstage.tail", 3),
}
RECORDED = ("ck", "ckb", "xring.p1", "xring.n1", "xring.xstage1.tail", "vbn_ring")

SOURCES = ("ring_output", "ring_tail", "ring_bias", "pump", "r1", "r3")
CAVEAT = ("estimate: from simulated sensitivities (ISF by charge kicks) and device noise (.noise at bias "
          "points); no transient here holds device noise, and no noiseless run's jitter is given as random jitter")


# Integration

def _spectrum(frequencies, density):
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or density.shape != frequencies.shape:
        raise ValueError(f"frequencies have shape {frequencies.shape} and density {density.shape}")
    if len(frequencies) < 2:
        raise ValueError(f"a spectrum needs at least 2 points, not {len(frequencies)}")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
        raise ValueError("the spectrum holds NaN or inf")
    if np.any(frequencies <= 0) or not np.all(np.diff(frequencies) > 0):
        raise ValueError("frequencies must be positive and strictly increasing")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    return frequencies, density


def integrate(frequencies, density, low=LOW, high=HIGH):
    """Integral of a one-sided density from low to high, each interval taken as a power law.

    A power law between the points makes the sum exact for flat parts and for 1/f^n tails, where a
    trapezoid on a log grid overshoots. An interval with a zero at one end is taken as a straight line.
    """
    frequencies, density = _spectrum(frequencies, density)
    if not frequencies[0] <= low < high <= frequencies[-1]:
        raise ValueError(f"the spectrum covers {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz, "
                         f"not {low:.4g} to {high:.4g} Hz")
    inside = (frequencies > low) & (frequencies < high)
    grid = np.concatenate([[low], frequencies[inside], [high]])
    values = interpolate(frequencies, density, grid)

    total = 0.0
    for (f_a, s_a), (f_b, s_b) in zip(zip(grid, values), zip(grid[1:], values[1:])):
        if s_a <= 0 or s_b <= 0:
            total += (s_a + s_b) / 2 * (f_b - f_a)
            continue
        slope = math.log(s_b / s_a) / math.log(f_b / f_a)
        if abs(slope + 1) < 1e-9:
            total += s_a * f_a * math.log(f_b / f_a)
        else:
            total += s_a * f_a / (slope + 1) * ((f_b / f_a) ** (slope + 1) - 1)
    return total


def interpolate(frequencies, density, at):
    """Density at the given frequencies, straight on log-log axes between the points."""
    frequencies, density = _spectrum(frequencies, density)
    at = np.asarray(at, dtype=float)
    if np.any(at < frequencies[0] * (1 - 1e-12)) or np.any(at > frequencies[-1] * (1 + 1e-12)):
        raise ValueError("cannot extrapolate a spectrum")
    if np.all(density > 0):
        return np.exp(np.interp(np.log(at), np.log(frequencies), np.log(density)))
    return np.interp(np.log(at), np.log(frequencies), density)


def jitter(phase_noise_integral, carrier):
    """rms time jitter in seconds from the integrated phase noise in rad^2 at the carrier frequency."""
    if not (math.isfinite(phase_noise_integral) and phase_noise_integral >= 0):
        raise ValueError(f"the integrated phase noise is {phase_noise_integral}")
    if not carrier > 0:
        raise ValueError(f"the carrier frequency is {carrier}")
    return math.sqrt(phase_noise_integral) / (2 * math.pi * carrier)


# Impulse sensitivity

def kick_plan(start, period, count=KICKS, types=len(NODE_TYPES), slot=SLOT_CYCLES):
    """Kick times with their charge in units of the full kick, signed, for node types taken in turn.

    Phases step by the golden ratio, so that they spread over the cycle whatever the exact period and no
    two kicks in a row come closer than slot - 0.382 cycles. Each node type's signs alternate, so that the
    ring's phase does not wander off, and every HALF_EVERY-th kick is a half kick for the linearity check.
    """
    if count < 2 * types or slot < 3:
        raise ValueError("the plan needs two kicks a node type and at least 3 cycles a slot")
    kicks = []
    for index in range(count):
        phase = (index * GOLDEN) % 1.0
        sign = 1.0 if (index // types) % 2 == 0 else -1.0
        weight = 0.5 if index % HALF_EVERY == HALF_EVERY - 1 else 1.0
        kicks.append((start + (index * slot + phase) * period, sign * weight, index % types))
    return kicks


def kick_source(name, node, kicks, charge):
    """A PWL current into node, one trapezoid of the given charge at each kick time."""
    points = [(0.0, 0.0)]
    peak = charge / (KICK_RISE + KICK_FLAT)
    for at, weight, *_ in kicks:
        begin = at - KICK_RISE - KICK_FLAT / 2
        points += [(begin, 0.0), (begin + KICK_RISE, weight * peak), (begin + KICK_RISE + KICK_FLAT, weight * peak),
                   (begin + 2 * KICK_RISE + KICK_FLAT, 0.0)]
    text = " ".join(f"{at:.9e} {value:.6g}" for at, value in points)
    return f"I{name} 0 {node} pwl({text})\n"


def deviation(reference, kicked, period):
    """Lead of each kicked-run edge over the reference run's nearest edge (s), at the reference edges."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    for name, edges in (("reference", reference), ("kicked", kicked)):
        if edges.ndim != 1 or len(edges) < 4:
            raise SimulationError(f"the {name} run has {len(edges)} edges")
        if not np.all(np.isfinite(edges)) or not np.all(np.diff(edges) > 0):
            raise SimulationError(f"the {name} run's edges are not finite and increasing")
    index = np.clip(np.searchsorted(kicked, reference), 1, len(kicked) - 1)
    nearer = np.where(np.abs(kicked[index - 1] - reference) < np.abs(kicked[index] - reference), index - 1, index)
    lead = reference - kicked[nearer]
    inside = (reference > kicked[0] - period / 4) & (reference < kicked[-1] + period / 4)
    if np.any(np.abs(lead[inside]) > period / 4):
        raise SimulationError("a kicked edge lies more than a quarter cycle from the reference edge")
    return reference[inside], lead[inside]


def kick_responses(edges, lead, rises, kicks, charge, period):
    """h (rad/C) and phase in the cycle (0 to 1 after a rising ck edge of the kicked run) of every kick.

    edges and lead come from deviation(); a lead is a phase advance, so positive charge that advances
    the ring gives a positive h.
    """
    edges = np.asarray(edges, dtype=float)
    lead = np.asarray(lead, dtype=float)
    rises = np.asarray(rises, dtype=float)
    found = []
    for at, weight, *_ in kicks:
        before = (edges > at + BEFORE[0] * period) & (edges < at + BEFORE[1] * period)
        after = (edges > at + AFTER[0] * period) & (edges < at + AFTER[1] * period)
        if np.count_nonzero(before) < 1 or np.count_nonzero(after) < 1:
            raise SimulationError(f"the kick at {at:.4g} s has no edges to read before or after it")
        previous = rises[rises < at]
        if not len(previous):
            raise SimulationError(f"the kick at {at:.4g} s comes before the first rising edge")
        shift = 2 * math.pi * (np.mean(lead[after]) - np.mean(lead[before])) / period
        phase = ((at - previous[-1]) / period) % 1.0
        found.append((phase, shift / (weight * charge), weight))
    return found


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Least-squares Fourier coefficients [a0, a1, b1, a2, b2, ...] of values over phase in cycles."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(phases) != len(values) or len(phases) < 2 * harmonics + 2:
        raise ValueError(f"{len(phases)} points cannot fit {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("the ISF points hold NaN or inf")
    coefficients, *_ = np.linalg.lstsq(_basis(phases, harmonics), values, rcond=None)
    return coefficients


def fourier_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return _basis(np.asarray(phases, dtype=float), harmonics) @ coefficients


def _basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * phases), np.sin(2 * np.pi * order * phases)]
    return np.stack(columns, axis=1)


def isf(responses):
    """The fitted ISF of one node type from its kick responses, with its rms, DC term and linearity.

    Halving error: how far the half kicks' h, scaled onto the full kicks' fit by least squares, is from 1.
    The scale averages the simulator's edge noise over the half kicks, where a point-by-point distance
    would mostly show the fit's own error on the sharp parts of the ISF.
    """
    full = [(phase, value) for phase, value, weight in responses if abs(weight) == 1.0]
    if len(full) < 2 * HARMONICS + 2:
        raise SimulationError(f"{len(full)} full kicks cannot give the ISF")
    phases, values = np.array(full).T
    coefficients = fourier_fit(phases, values)
    grid = (np.arange(256) + 0.5) / 256
    fitted = fourier_value(coefficients, grid)
    rms = float(np.sqrt(np.mean(fitted ** 2)))
    if not rms > 0:
        raise SimulationError("the kicks moved the ring's phase by nothing")
    halves = np.array([(phase, value) for phase, value, weight in responses if abs(weight) == 0.5])
    if not len(halves):
        raise SimulationError("no half kick to check linearity against")
    expected = fourier_value(coefficients, halves[:, 0])
    error = abs(float(np.dot(halves[:, 1], expected) / np.dot(expected, expected)) - 1)
    residual = float(np.sqrt(np.mean((values - fourier_value(coefficients, phases)) ** 2)) / rms)
    return {"coefficients": coefficients, "rms": rms, "dc": float(coefficients[0]), "halving_error": error,
            "fit_residual": residual, "points": np.array(responses)}


# Noise densities

def split_noise(frequencies, density):
    """White and flicker parts, density = white + flicker / f, fitted in relative terms, both at least 0."""
    frequencies, density = _spectrum(frequencies, density)
    if np.any(density <= 0):
        raise SimulationError("a noise density is zero, so it cannot be split into white and flicker parts")
    weight = 1 / density
    system = np.stack([weight, weight / frequencies], axis=1)
    (white, flicker), _ = nnls(system, np.ones_like(density))
    return white, flicker


def cycle_averages(coefficients, phases, white, flicker):
    """<h^2 S_white> and <h sqrt(S_flicker)>^2 over the bias points (evenly spread phases)."""
    h = fourier_value(coefficients, phases)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    return float(np.mean(h ** 2 * white)), float(np.mean(h * np.sqrt(flicker)) ** 2)


def check_density(values, name):
    values = np.asarray(values, dtype=float)
    if not len(values) or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise SimulationError(f"{name}: a noise density is negative, NaN or missing")
    return values


# Ring transients

def ring_decks(where, band, vtune, frequency):
    period = 1 / frequency
    kicks = kick_plan(START, period)
    last = kicks[-1][0] + (AFTER[1] + 0.5) * period
    stop = last + VBN_WAIT
    plan = ring.Plan([(band, vtune)], estimate=lambda *_: frequency, first=stop)
    base = ring.deck(where, plan, RECORDED[1:], step=MAX_STEP)
    anchor = ".ic v(ck)="
    if base.count(anchor) != 1:
        raise SimulationError("the ring deck has no single .ic line to place the kicks before")

    def with_cards(cards):
        return base.replace(anchor, cards + anchor)

    step = (f"Ivbn 0 vbn_ring pwl(0 0 {last:.9e} 0 {last + 10e-12:.9e} {VBN_STEP:.6g})\n")
    kicked = "".join(kick_source(f"kick_{name}", node, [kick for kick in kicks if kick[2] == index], KICK_CHARGE)
                     for index, (name, (node, *_)) in enumerate(NODE_TYPES.items()))
    return plan, kicks, last, {"reference": with_cards(step), "kicked": with_cards(kicked)}


def run_ring(where, name, text, plan):
    folder = where["folder"] / f"jitter_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.run(text, folder, "ring", minutes=30)
    time_axis, (ck, _, _, *values) = ring.record(folder / "ring.txt", plan, RECORDED[1:], f"jitter_{name}")
    return {"time": time_axis, "ck": ck, **dict(zip(RECORDED[1:], values))}


def crossings(record, vdd):
    """Every crossing of ck and ckb at half supply, in order, and ck's rising edges."""
    found = [measure.edge_times(record["time"], record[node], vdd / 2, direction)
             for node in ("ck", "ckb") for direction in (1, -1)]
    return np.sort(np.concatenate(found)), found[0]


def ring_sensitivity(where, band, vtune, frequency):
    """ISF of each node type, the ring's gain to vbn_ring, and the reference run's bias points."""
    vdd = where["vdd"]
    plan, kicks, last, decks = ring_decks(where, band, vtune, frequency)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_ring, where, name, text, plan) for name, text in decks.items()}
        records = {name: future.result() for name, future in futures.items()}
    reference, kicked = records["reference"], records["kicked"]

    edges_reference, rises_reference = crossings(reference, vdd)
    edges_kicked, rises_kicked = crossings(kicked, vdd)
    period = float(np.median(np.diff(rises_reference[rises_reference > START])))
    before_step = edges_reference < last
    edges, lead = deviation(edges_reference[before_step], edges_kicked[edges_kicked < last], period)

    found = {}
    for index, name in enumerate(NODE_TYPES):
        own = [kick for kick in kicks if kick[2] == index]
        found[name] = isf(kick_responses(edges, lead, rises_kicked, own, KICK_CHARGE, period))
        found[name]["kicks"] = len(own)
        if found[name]["halving_error"] > HALVING_LIMIT:
            raise SimulationError(f"ISF of the {name} node: half kicks moved the phase "
                                  f"{100 * found[name]['halving_error']:.1f}% off half the full kicks' shift")

    # ring gain to vbn_ring over the last part of the step
    read = (last + VBN_WAIT - VBN_READ, plan.stop)
    stepped = ring.rate(rises_reference, *read)[1]
    held = ring.rate(rises_kicked, *read)[1]
    shift = ring.mean(reference["time"], reference["vbn_ring"], *read) - ring.mean(kicked["time"], kicked["vbn_ring"], *read)
    if not (math.isfinite(stepped) and math.isfinite(held)) or abs(shift) < 1e-5:
        raise SimulationError(f"the vbn_ring step gave no reading (shift {shift * 1e3:.3g} mV)")
    gain_vbn = (stepped - held) / shift

    # bias points over the last whole cycle before the step, phase measured from a rising ck edge
    rises = rises_reference[rises_reference < last - period]
    begin, end = rises[-2], rises[-1]
    phases = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    at = begin + phases * (end - begin)
    points = {node: np.interp(at, reference["time"], reference[node]) for node in RECORDED}
    vbn = ring.mean(reference["time"], reference["vbn_ring"], begin, end)
    return {"isf": found, "period": period, "frequency": 1 / period, "gain_vbn": gain_vbn,
            "vbn_shift": shift, "phases": phases, "points": points, "vbn": vbn}


# Device noise

def read_noise(path, name):
    data = ngspice.read_table(path, 1)
    frequencies, density = data[:, 0], data[:, 1]
    check_density(density, name)
    if frequencies[0] > NOISE_LOW * 1.01 or frequencies[-1] < NOISE_HIGH * 0.99:
        raise SimulationError(f"{name}: the noise run covers {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz")
    return frequencies, density


def stage_noise(where, sensitivity, vtune):
    """Short-circuit noise current into an output node and the tail of one stage at each bias point.

    Every port of the stage and its tail are held at their voltages from the transient through 10 mOhm
    noiseless resistors, and the noise across each resistor is read. vbn_ring and vtune are held by
    sources, so the bias's own noise stays out (it is the ring_bias source).
    """
    folder = where["folder"] / "jitter_noise"
    folder.mkdir(parents=True, exist_ok=True)
    points = sensitivity["points"]
    text = "* ring stage noise at bias points through the cycle\n" + ngspice.includes(where)
    text += "Vdd vdd 0 dc {vdd} ac 1\n"
    text += f"Vtune vtune 0 {vtune:.6g}\nVvbn vbn_ring 0 {sensitivity['vbn']:.6g}\n"
    text += "Xstage vdd 0 inp inn outp outn vtune vbn_ring ring_stage\n"
    text += f"Vinp inp 0 {points['ckb'][0]:.6g}\nVinn inn 0 {points['ck'][0]:.6g}\n"
    holders = {"outp": "xring.p1", "outn": "xring.n1", "xstage.tail": "xring.xstage1.tail"}
    for index, (node, source) in enumerate(holders.items()):
        text += f"Vhold{index} hold{index} 0 {points[source][0]:.6g}\n"
        text += f"Rhold{index} {node} hold{index} {HOLD} noisy=0\n"
    text += ".control\nset sqrnoise\n"
    run = 0
    for point in range(BIAS_POINTS):
        text += f"alter vinp dc = {points['ckb'][point]:.6g}\n"
        text += f"alter vinn dc = {points['ck'][point]:.6g}\n"
        for index, source in enumerate(holders.values()):
            text += f"alter vhold{index} dc = {points[source][point]:.6g}\n"
        for name, (_, node, _) in NODE_TYPES.items():
            index = list(holders).index(node)
            text += f"noise v({node},hold{index}) vdd dec 2 {NOISE_LOW:g} {NOISE_HIGH:g}\n"
            # each noise run adds a spectrum plot and an integrated one
            text += f"wrdata {name}_{point}.txt noise{2 * run + 1}.onoise_spectrum\n"
            run += 1
    text += ".endc\n.end\n"
    ngspice.run(text, folder, "stage_noise", minutes=10)

    found = {}
    for name in NODE_TYPES:
        white, flicker = [], []
        for point in range(BIAS_POINTS):
            frequencies, density = read_noise(folder / f"{name}_{point}.txt", f"stage noise {name} {point}")
            parts = split_noise(frequencies, density / HOLD ** 2)
            white.append(parts[0])
            flicker.append(parts[1])
        found[name] = {"white": np.array(white), "flicker": np.array(flicker)}
    return found


def bias_noise(where):
    """Noise voltage on vbn_ring from the bias block, loaded as in the ring deck."""
    folder = where["folder"] / "jitter_noise"
    folder.mkdir(parents=True, exist_ok=True)
    instance, routed = ring.bias_instance(ring.bias_ports())
    circuit = "* bias noise on vbn_ring\n" + ngspice.includes(where) + "Vdd vdd 0 dc {vdd} ac 1\n" + instance
    circuit += "".join(f"Cw{net} {net} 0 {{1f*wire_scale}}\n" for net in routed)
    start = ngspice.settled_nodes(circuit, folder, "bias_op", where["temp"])
    text = circuit + ngspice.nodeset(start)
    text += f".control\nset sqrnoise\nnoise v(vbn_ring) vdd dec 10 {NOISE_LOW:g} {NOISE_HIGH:g}\n"
    text += "wrdata bias_noise.txt noise1.onoise_spectrum\n.endc\n.end\n"
    ngspice.run(text, folder, "bias_noise", minutes=10)
    return read_noise(folder / "bias_noise.txt", "bias noise")


def pump_noise(where, icp, vctrl):
    """Noise current into vctrl with UP and DN both steered there, from the locked state's bias.

    With both switches on at DC, EA2 has no loop and vbp_up would run to a rail, so the operating point
    comes from the locked state (both sources on the dump) and vbp_up is then held at its value there.
    """
    folder = where["folder"] / "jitter_noise"
    folder.mkdir(parents=True, exist_ok=True)
    ports, cards = pump.top_level()
    kept, _, _ = pump.instances(ports, cards)
    kept = [line for line in kept if line.split()[-1] != "pfd"]
    nets = {net for line in kept for net in line.split()[1:-1]}
    wires = [line for line in cards if line[0] in "cC" and line.split()[1] in nets]
    high = {f"icp{bit}" for bit in range(5) if (icp >> bit) & 1} | {"enable"}
    inputs = [port for port in ports if port in nets and port not in ("vdd", "vss", "vctrl")]

    def circuit(steering):
        levels = {port: port in high for port in inputs} | steering
        ties = "".join(f"Xtie_{net} 0 vdd {net} {'TIEHIx1_ASAP7_75t_R' if level else 'TIELOx1_ASAP7_75t_R'}\n"
                       for net, level in levels.items())
        text = "* pump noise into vctrl\n" + ngspice.includes(where)
        text += "Vdd vdd 0 dc {vdd} ac 1\nVss vss 0 0\n"
        text += f"Vvctrl vctrl_hold 0 {vctrl:.6g}\nRvctrl vctrl vctrl_hold {HOLD} noisy=0\n"
        return text + ties + "\n".join(kept) + "\n" + "\n".join(wires) + "\n"

    locked = ngspice.settled_nodes(circuit({"up": False, "upb": True, "dn": False, "dnb": True}), folder,
                                   "pump_locked_op", where["temp"])
    if "vbp_up" not in locked:
        raise SimulationError("the pump's locked operating point has no vbp_up")
    # At -40 C the on state's own Newton solve failed from the locked state's voltages, so it gets an
    # operating point of its own by the temperature sweep.
    conducting = circuit({"up": True, "upb": False, "dn": True, "dnb": False})
    conducting += f"Vhold_vbp vbp_up 0 {locked['vbp_up']:.6g}\n"
    start = ngspice.settled_nodes(conducting, folder, "pump_on_op", where["temp"])
    text = conducting + ngspice.nodeset({node: volts for node, volts in start.items() if node != "vbp_up"})
    text += f".control\nset sqrnoise\nnoise v(vctrl,vctrl_hold) vdd dec 10 {NOISE_LOW:g} {NOISE_HIGH:g}\n"
    text += "wrdata pump_noise.txt noise1.onoise_spectrum\n.endc\n.end\n"
    ngspice.run(text, folder, "pump_noise", minutes=10)
    frequencies, density = read_noise(folder / "pump_noise.txt", "pump noise")
    return frequencies, density / HOLD ** 2, locked["vbp_up"]


# The estimate

def combine(parameters, codes, ratio, sensitivity, stage, bias, pump_on, duty, temperature):
    """Phase noise of the ring (rad^2/Hz, one-sided) by source over the offset grid, and the jitter of each."""
    band, icp, vtune = codes["band"], codes["icp"], codes["vtune"]
    ndiv = ratio // 2 - model.DIVIDE_BASE
    offsets = np.geomspace(LOW, HIGH, GRID_POINTS)
    transfers = model.noise_transfers(parameters, band, icp, ndiv, vtune, offsets)
    radians = (2 * np.pi * offsets) ** 2

    spectra, averages = {}, {}
    for name, (_, _, count) in NODE_TYPES.items():
        coefficients = sensitivity["isf"][name]["coefficients"]
        white, flicker = cycle_averages(coefficients, sensitivity["phases"], stage[name]["white"],
                                        stage[name]["flicker"])
        averages[name] = (white, flicker)
        spectra[f"ring_{name}"] = count * (white + flicker / offsets) / radians * transfers["oscillator"]

    bias_at = interpolate(*bias, offsets)
    spectra["ring_bias"] = sensitivity["gain_vbn"] ** 2 * bias_at / offsets ** 2 * transfers["oscillator"]

    # The pump reaches vctrl only during the reset pulse: white noise scales with the duty, and noise
    # slow against the reference rate with its square.
    white, flicker = split_noise(*pump_on)
    spectra["pump"] = (duty * white + duty ** 2 * flicker / offsets) * transfers["pump"]

    kelvin = temperature + 273.15
    for name in ("r1", "r3"):
        resistance = getattr(parameters.filter, name)
        spectra[name] = 4 * BOLTZMANN * kelvin * resistance * transfers[name]

    carrier = ratio * parameters.f_ref
    seconds = {name: jitter(integrate(offsets, spectrum), carrier) for name, spectrum in spectra.items()}
    total = math.sqrt(sum(value ** 2 for value in seconds.values()))
    return {"offsets": offsets, "spectra": spectra, "seconds": seconds, "total": total, "averages": averages,
            "pump_split": (white, flicker), "carrier": carrier}


def estimate(where, parameters, codes, ratio):
    """The jitter estimate at the logic's codes for this ratio."""
    began = time.monotonic()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    band, icp, vtune = codes["band"], codes["icp"], codes["vtune"]
    frequency = parameters.ring.frequency(band, vtune)
    sensitivity = ring_sensitivity(where, band, vtune, frequency)
    with ThreadPoolExecutor(max_workers=2) as pool:
        stage_future = pool.submit(stage_noise, where, sensitivity, vtune)
        bias_future = pool.submit(bias_noise, where)
        stage, bias = stage_future.result(), bias_future.result()
    pump_found = pump_noise(where, icp, vtune)
    duty = parameters.pump.reset_pulse * parameters.f_ref
    found = combine(parameters, codes, ratio, sensitivity, stage, bias, pump_found[:2], duty, where["temp"])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    found.update(sensitivity=sensitivity, stage=stage, duty=duty, codes=codes, ratio=ratio,
                 kvco=parameters.ring.gain(band, vtune), vbp_up=pump_found[2],
                 seconds_wall=time.monotonic() - began,
                 seconds_cpu=(used.ru_utime + used.ru_stime) - (children.ru_utime + children.ru_stime))
    return found


def report(found):
    print(CAVEAT)
    codes = found["codes"]
    print(f"jitter at N = {found['ratio']}, band {codes['band']}, icp {codes['icp']}, vtune {codes['vtune']:.4f} V, "
          f"offsets {LOW / 1e3:g} kHz to {HIGH / 1e6:g} MHz, reference edges taken as noiseless")
    sensitivity = found["sensitivity"]
    print(f"jitter_ring_ghz = {sensitivity['frequency'] / 1e9:.4f}")
    print(f"jitter_kick_charge_fc = {KICK_CHARGE * 1e15:.3g}")
    for name, shape in sensitivity["isf"].items():
        print(f"isf_{name}_kicks = {shape['kicks']}")
        print(f"isf_{name}_rms_rad_per_fc = {shape['rms'] * 1e-15:.5f}")
        print(f"isf_{name}_dc_rad_per_fc = {shape['dc'] * 1e-15:.5f}")
        print(f"isf_{name}_halving_error_pct = {shape['halving_error'] * 100:.2f}")
        print(f"isf_{name}_fit_residual_pct = {shape['fit_residual'] * 100:.2f}")
    for name, (white, flicker) in found["averages"].items():
        stage = found["stage"][name]
        corner = np.mean(stage["flicker"]) / np.mean(stage["white"])
        print(f"noise_{name}_white_pa2_per_hz = {np.mean(stage['white']) * 1e24:.4g}")
        print(f"noise_{name}_flicker_corner_mhz = {corner / 1e6:.4g}")
    print(f"ring_gain_vbn_ghz_per_v = {sensitivity['gain_vbn'] / 1e9:.4f}")
    print(f"ring_gain_vtune_ghz_per_v = {found['kvco'] / 1e9:.4f}")
    print(f"pump_noise_duty_pct = {found['duty'] * 100:.3f}")
    total = found["total"]
    print(f"jitter_ps = {total * 1e12:.4f}")
    for name in SOURCES:
        seconds = found["seconds"][name]
        print(f"jitter_{name}_ps = {seconds * 1e12:.4f}")
        print(f"jitter_{name}_share_pct = {100 * seconds ** 2 / total ** 2:.2f}")
    ring_part = math.sqrt(sum(found["seconds"][name] ** 2 for name in SOURCES if name.startswith("ring")))
    loop_part = math.sqrt(sum(found["seconds"][name] ** 2 for name in ("pump", "r1", "r3")))
    print(f"jitter_ring_total_ps = {ring_part * 1e12:.4f}")
    print(f"jitter_pump_filter_ps = {loop_part * 1e12:.4f}")
    print("not included: dividers, PFD and clock buffers (edge noise of static gates, not simulated here), "
          "the supply, and the pump's reference path through EA2 to the UP sources")
    print(f"jitter_seconds = {found['seconds_wall']:.0f}")
    print(f"jitter_cpu_seconds = {found['seconds_cpu']:.0f}")


def plot(path, found):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.6, 3.6), dpi=90)
    offsets = found["offsets"]
    for name in SOURCES:
        # single-sideband phase noise of the ring, half the one-sided phase density
        axes.semilogx(offsets, 10 * np.log10(found["spectra"][name] / 2 + 1e-30), linewidth=1, label=name)
    total = sum(found["spectra"].values())
    axes.semilogx(offsets, 10 * np.log10(total / 2), "k--", linewidth=1.4, label="total")
    axes.set_xlabel(f"offset from {found['carrier'] / 1e9:g} GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(bottom=max(10 * np.log10(np.min(total) / 2) - 40, -200))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title(f"estimate, jitter {found['total'] * 1e12:.2f} ps rms", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
