"""Random jitter of the locked loop, estimated from the ring's impulse sensitivity and simulated device noise."""

import math
import resource
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.interpolate import BSpline
from scipy.optimize import nnls

from bowriq import measure, model, ngspice, pump, ring, ring_ref
from bowriq.ngspice import SimulationError

LOW = 10e3
HIGH = 200e6
GRID_POINTS = 401
BOLTZMANN = 1.380649e-23

# Kicks
# Two runs are kicked at the same instants, one with 2 fC and one with -4 fC. 2 fC moves the phase by up
# to 0.03 rad, about 1% of a ring node's swing charge.
KICK_CHARGE = 2e-15
KICK_RISE = 1e-12
KICK_FLAT = 1e-12
KICKS = 48
# Kicks come 2.545 cycles apart, so each node type's phase steps by 0.09 of a cycle and sweeps the cycle
# twice. A slow sweep still leaves no gap over 0.125 of a cycle when the period is 1% off its estimate,
# where a golden-ratio step can fall on a handful of phases (four, with the period 0.26% off at tt).
KICK_GAP = 2.545
MAX_PHASE_GAP = 0.15
# The kicks start while the ring is still 0.1% fast (tt), because the fitted edge train follows the drift.
# Both runs are kicked, and each kick's breakpoints add time steps, so the earlier start keeps the two runs
# to the time steps of an unkicked and a kicked run.
START = 4e-9
# About 100 steps a cycle keeps the two ring runs to about 4 CPU-minutes. Against 1 ps steps at tt the
# ISF's rms and the tail's DC term moved by under 0.5%.
MAX_STEP = 1.5e-12
HARMONICS = 5
LINEARITY_LIMIT = 0.1

# Kick fit, in ring cycles
# The fit leaves out the edges from 0.05 cycles before a kick to 1.5 cycles after it, where the ring is
# still recovering.
QUIET = (-0.05, 1.5)
LEAD_IN = 4
# Every kick's breakpoints cut the time step, and trap's phase lag goes with the step, so each kick also
# moves the simulated phase by about 3 mrad whatever its charge (tt, kicks of 2e-21 C against none). The
# fitted edge train takes that up as a change of period, where an unkicked reference run read it as part
# of every kick, 15% of a 2 fC kick's shift.
KNOT_CYCLES = 8

# Static steps into one tail
# Each run steps its own way, +TAIL_STEP or -TAIL_STEP, and is read against its own quiet cycles before
# the step. Two quiet runs of the same ring can differ in frequency by 2e-4 with their time steps, which
# is 10% of the step's effect, so neither run is read against the other.
TAIL_STEP = 10e-6
READ_CYCLES = 10
STEP_SETTLE = 2
# Each window spans at least one reference period, so what is left of ring_ref's ripple at f_ref averages
# out. With the bypass closed that ripple moved both runs the same way by up to 400 ppm over windows of
# 10 ring cycles, which read as the steps' asymmetry (23.5% at ff, whole run of 2b60831).
READ_SPAN = ring_ref.T_REF

# The small kicks' run then steps a current into vbn_ring and reads the ring's gain to it against the
# other run, which has no step.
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

# ring run: its kicks' charge in units of KICK_CHARGE, the sign of its tail step
RUNS = {"small": (1.0, 1.0), "large": (-2.0, -1.0)}

SOURCES = ("ring_output", "ring_tail", "ring_bias", "pump", "r1", "r3")
CAVEAT = ("estimate: from simulated sensitivities (ISF by charge kicks, the tail's DC term by static steps) and "
          "device noise (.noise at bias points); no transient here holds device noise, and no noiseless run's "
          "jitter is given as random jitter")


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

def kick_plan(start, period, count=KICKS, types=len(NODE_TYPES)):
    """Kick times with their sign, for node types taken in turn.

    Each node type's signs alternate, so that the ring's phase does not wander off.
    """
    if count < 2 * types:
        raise ValueError("the plan needs two kicks a node type")
    return [(start + index * KICK_GAP * period, 1.0 if (index // types) % 2 == 0 else -1.0, index % types)
            for index in range(count)]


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


def kick_shifts(runs, kicks, period, end):
    """Phase shift (rad) of every kick in every run, their standard errors, and the edges' rms residual (s).

    runs holds each run's crossings as crossings() gives them, every run kicked at the same instants and
    identical up to the first kick. Each kind of crossing follows an unkicked edge train shared by the
    runs, a spline over the cycle count, and between two kicks a run's edges sit at a fixed offset from
    it. A kick's shift is the change of offset, a phase advance being positive. Edges up to end are used.
    """
    times = np.array([at for at, *_ in kicks])
    if not len(runs) or not len(times):
        raise ValueError("no runs or no kicks")
    begin = times[0] - LEAD_IN * period
    if not end > times[-1] + QUIET[1] * period:
        raise ValueError("the fit ends before the last kick's edges settle")

    # cycle count of every edge from the first run's first edges
    cycles, edges, owners, kinds = [], [], [], []
    origin = None
    for kind in range(4):
        first = None
        for run, sets in enumerate(runs):
            found = np.asarray(sets[kind], dtype=float)
            if not np.all(np.isfinite(found)) or not np.all(np.diff(found) > 0):
                raise SimulationError(f"run {run}: the edges are not finite and increasing")
            if not len(found) or found[-1] < end - period:
                raise SimulationError(f"run {run}: the record ends before the kicks' last edges")
            found = found[(found >= begin) & (found <= end)]
            if first is None:
                first = found
                origin = found[0] if origin is None else origin
            common = min(len(found), len(first))
            if np.any(np.abs(found[:common] - first[:common]) > period / 4):
                raise SimulationError(f"run {run}: an edge lies more than a quarter cycle from the first run's")
            cycles.append(round((first[0] - origin) / period, 2) + np.arange(len(found)))
            edges.append(found)
            owners.append(np.full(len(found), run))
            kinds.append(np.full(len(found), kind))
    cycles, edges, owners, kinds = map(np.concatenate, (cycles, edges, owners, kinds))

    settling = np.zeros(len(edges), dtype=bool)
    for at in times:
        settling |= (edges > at + QUIET[0] * period) & (edges < at + QUIET[1] * period)
    cycles, edges, owners, kinds = cycles[~settling], edges[~settling], owners[~settling], kinds[~settling]

    # segment: how many kicks came before the edge
    segments = np.searchsorted(times, edges)
    groups = owners * (len(times) + 1) + segments
    counts = np.bincount(groups, minlength=len(runs) * (len(times) + 1))
    for run in range(len(runs)):
        for index, at in enumerate(times):
            if not (counts[run * (len(times) + 1) + index] and counts[run * (len(times) + 1) + index + 1]):
                raise SimulationError(f"the kick at {at:.4g} s has no edges of run {run} to read before or after it")

    # one spline for each kind of crossing, in cycles
    columns = []
    for kind in range(4):
        mine = kinds == kind
        low, high = cycles[mine].min(), cycles[mine].max()
        pieces = max(1, math.ceil((high - low) / KNOT_CYCLES))
        knots = np.concatenate([[low] * 3, np.linspace(low, high, pieces + 1), [high] * 3])
        columns.append(BSpline.design_matrix(np.clip(cycles, low, high), knots, 3).toarray() * mine[:, None])
    spline = np.concatenate(columns, axis=1)
    target = (edges - origin) / period

    # The offsets are group means and drop out of the fit, which keeps the solve to the spline's columns.
    # Before the first kick the offset is zero.
    free = (segments > 0)[:, None]
    spline_means = np.zeros((len(counts), spline.shape[1]))
    np.add.at(spline_means, groups, spline)
    spline_means /= np.maximum(counts, 1)[:, None]
    target_means = np.bincount(groups, weights=target, minlength=len(counts)) / np.maximum(counts, 1)
    reduced = spline - np.where(free, spline_means[groups], 0.0)
    reduced_target = target - np.where(free[:, 0], target_means[groups], 0.0)
    solution, _, rank, _ = np.linalg.lstsq(reduced, reduced_target, rcond=None)
    freedom = len(target) - spline.shape[1] - len(runs) * len(times)
    if rank < spline.shape[1] or freedom < 1:
        raise SimulationError("the kicks cannot be told apart from the unkicked edge train")
    residual = reduced_target - reduced @ solution
    variance = residual @ residual / freedom
    covariance = variance * np.linalg.inv(reduced.T @ reduced)

    # a run's first group is its edges before the first kick
    unkicked = np.arange(len(counts)) % (len(times) + 1) == 0
    offsets = np.where(unkicked, 0.0, target_means - spline_means @ solution)
    loading = np.where(unkicked[:, None], 0.0, spline_means)
    spread = np.where(unkicked, 0.0, variance / np.maximum(counts, 1))
    shifts, errors = np.zeros((len(runs), len(times))), np.zeros((len(runs), len(times)))
    for run in range(len(runs)):
        for index in range(len(times)):
            before, after = run * (len(times) + 1) + index, run * (len(times) + 1) + index + 1
            difference = loading[before] - loading[after]
            shifts[run, index] = 2 * np.pi * (offsets[before] - offsets[after])
            errors[run, index] = 2 * np.pi * math.sqrt(spread[before] + spread[after]
                                                       + difference @ covariance @ difference)
    return shifts, errors, math.sqrt(variance) * period


def kick_phases(rises, kicks, period):
    """Phase of each kick in the cycle, 0 to 1 after the run's last rising ck edge before it."""
    rises = np.asarray(rises, dtype=float)
    phases = []
    for at, *_ in kicks:
        previous = rises[rises < at]
        if not len(previous):
            raise SimulationError(f"the kick at {at:.4g} s comes before the first rising edge")
        phases.append(((at - previous[-1]) / period) % 1.0)
    return np.array(phases)


def fourier_fit(phases, values, harmonics=HARMONICS, weights=None):
    """Least-squares Fourier coefficients [a0, a1, b1, a2, b2, ...] of values over phase in cycles."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    weights = np.ones_like(values) if weights is None else np.asarray(weights, dtype=float)
    if len(phases) != len(values) or len(weights) != len(values) or len(phases) < 2 * harmonics + 2:
        raise ValueError(f"{len(phases)} points cannot fit {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("the ISF points hold NaN or inf")
    coefficients, *_ = np.linalg.lstsq(_basis(phases, harmonics) * weights[:, None], values * weights, rcond=None)
    return coefficients


def fourier_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return _basis(np.asarray(phases, dtype=float), harmonics) @ coefficients


def fourier_rms(coefficients):
    return float(np.sqrt(coefficients[0] ** 2 + np.sum(np.asarray(coefficients[1:]) ** 2) / 2))


def _basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * phases), np.sin(2 * np.pi * order * phases)]
    return np.stack(columns, axis=1)


def isf(phases, shifts, errors, charges):
    """The fitted ISF (rad/C) of one node type from its kicks in two runs, with its rms, DC term and linearity.

    phases, shifts, their standard errors and charges hold a row for each run, the small kicks' run first.
    Charges are signed, so positive charge that advances the ring gives a positive h. The fit weighs each
    kick by its charge. Linearity: the small kicks' shifts, regressed through the origin on the large
    kicks' at the same instants, should give the ratio of their charges. The slope's standard error is
    that of the edges' noise alone, since a nonlinear node also scatters the points about the line.
    """
    phases, shifts, errors, charges = (np.asarray(values, dtype=float) for values in (phases, shifts, errors, charges))
    if len(shifts) != 2 or any(values.shape != shifts.shape for values in (phases, errors, charges)):
        raise ValueError("the ISF needs phases, shifts and charges of two runs alike")
    ratios = charges[0] / charges[1]
    if not np.allclose(ratios, ratios[0]) or not abs(ratios[0]) < 1:
        raise ValueError("the second run's kicks must be a fixed multiple, larger, of the first run's")
    if shifts.shape[1] < 2 * HARMONICS + 2:
        raise SimulationError(f"{shifts.shape[1]} kicks a run cannot give the ISF")
    spread = np.sort(phases.ravel() % 1.0)
    gap = np.max(np.diff(np.concatenate([spread, [spread[0] + 1]])))
    if gap > MAX_PHASE_GAP:
        raise SimulationError(f"the kicks leave {gap:.2f} of a cycle without a kick, too wide for "
                              f"{HARMONICS} harmonics")

    coefficients = fourier_fit(phases.ravel(), (shifts / charges).ravel(), weights=np.abs(charges).ravel())
    rms = fourier_rms(coefficients)
    if not rms > 0:
        raise SimulationError("the kicks moved the ring's phase by nothing")
    fitted = fourier_value(coefficients, phases.ravel()).reshape(phases.shape)
    expected = charges * fitted
    residual = float(np.sqrt(np.sum((shifts - expected) ** 2) / np.sum(expected ** 2)))

    # The runs' phases drift apart by their own kicks' shifts, so the large kicks' shifts are first moved
    # along the fitted ISF to the small kicks' phases.
    small = shifts[0]
    large = shifts[1] + charges[1] * (fitted[0] - fitted[1])
    slope = float(small @ large / (large @ large))
    spread = math.sqrt(np.sum(large ** 2 * (errors[0] ** 2 + slope ** 2 * errors[1] ** 2))) / (large @ large)
    ratio = float(ratios[0])
    return {"coefficients": coefficients, "rms": rms, "dc": float(coefficients[0]), "slope": slope, "ratio": ratio,
            "slope_error": abs(slope / ratio - 1), "slope_sigma": spread / abs(ratio), "fit_residual": residual,
            "phases": phases, "shifts": shifts, "charges": charges}


def fails(error, sigma, limit=LINEARITY_LIMIT):
    """A linearity check fails only when its error is over the limit and also over 3 sigma of itself."""
    return error > limit and error > 3 * sigma


def read_frequency(sets, begin, end):
    """Frequency (Hz) from every crossing between begin and end, and its standard error.

    One period is fitted to the four kinds of crossing, each kind with its own offset.
    """
    columns, times = [], []
    for kind, edges in enumerate(sets):
        edges = np.asarray(edges, dtype=float)
        if not len(edges) or edges[-1] < end:
            raise SimulationError(f"no record of the ring up to {end:.4g} s")
        inside = edges[(edges >= begin) & (edges <= end)]
        for count, at in enumerate(inside):
            row = np.zeros(5)
            row[kind], row[4] = 1.0, count
            columns.append(row)
            times.append(at)
    design, times = np.array(columns), np.array(times)
    if len(times) < 4 * (READ_CYCLES - 1) or np.any(design[:, :4].sum(axis=0) < 2):
        raise SimulationError(f"too few edges from {begin:.4g} to {end:.4g} s to read a frequency")
    solution, *_ = np.linalg.lstsq(design, times, rcond=None)
    residual = times - design @ solution
    variance = residual @ residual / (len(times) - 5)
    period = solution[4]
    error = math.sqrt(variance * np.linalg.inv(design.T @ design)[4, 4])
    return 1 / period, error / period ** 2


def static_dc(quiet, stepped, current):
    """DC term of the ISF (rad/C) from a +current step and a -current step into the node, with the steps'
    asymmetry and its standard error.

    quiet and stepped hold (frequency, standard error) of the +current run and the -current run in turn,
    each run read before and after its own step. A current into the node that speeds the ring up gives a
    positive term. Asymmetry: how far the two steps' sensitivities are apart, over their mean.
    """
    sensitivities, errors = [], []
    for (before, before_error), (after, after_error), sign in zip(quiet, stepped, (1.0, -1.0)):
        sensitivities.append(2 * np.pi * (after - before) / (sign * current))
        errors.append(2 * np.pi * math.hypot(before_error, after_error) / current)
    plus, minus = sensitivities
    dc = (plus + minus) / 2
    if not abs(dc) > 3 * math.hypot(*errors) / 2:
        raise SimulationError(f"the steps of {current * 1e6:.3g} uA into the tail moved the ring by nothing "
                              f"against the edges' noise")
    return {"dc": dc, "plus": plus, "minus": minus, "current": current, "asymmetry": abs(plus - minus) / abs(dc),
            "asymmetry_sigma": math.hypot(*errors) / abs(dc)}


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

def read_window(period):
    """Length of each window the tail steps are read over."""
    return max(READ_SPAN, READ_CYCLES * period)


def timeline(kicks, period):
    """Times of the tail steps, the vbn_ring step and the runs' end."""
    step = kicks[-1][0] + QUIET[1] * period + read_window(period)
    vbn = step + STEP_SETTLE * period + read_window(period)
    return step, vbn, vbn + VBN_WAIT


def ring_decks(where, band, vtune, frequency):
    period = 1 / frequency
    kicks = kick_plan(START, period)
    step, vbn, stop = timeline(kicks, period)
    plan = ring.Plan([(band, vtune)], estimate=lambda *_: frequency, first=stop)
    base = ring.deck(where, plan, RECORDED[1:], step=MAX_STEP)

    # ring_ref's bypass open, as in lock. Closed, its ripple at f_ref moved the ring by 400 ppm at ff and
    # set off the checks of the kicks and of the tail steps (model bench at ff on bb55d41).
    base = ring.with_bias_fast(base, 0)
    anchor = ".ic v(ck)="
    if base.count(anchor) != 1:
        raise SimulationError("the ring deck has no single .ic line to place the kicks before")

    decks = {}
    for name, (size, sign) in RUNS.items():
        cards = "".join(kick_source(f"kick_{node_type}", node, [kick for kick in kicks if kick[2] == index],
                                    size * KICK_CHARGE)
                        for index, (node_type, (node, *_)) in enumerate(NODE_TYPES.items()))
        current = sign * TAIL_STEP
        cards += (f"Istep_tail 0 {NODE_TYPES['tail'][0]} pwl(0 0 {step:.9e} 0 {step + 10e-12:.9e} {current:.6g} "
                  f"{vbn:.9e} {current:.6g} {vbn + 10e-12:.9e} 0)\n")
        if name == "small":
            cards += f"Istep_vbn 0 vbn_ring pwl(0 0 {vbn:.9e} 0 {vbn + 10e-12:.9e} {VBN_STEP:.6g})\n"
        decks[name] = base.replace(anchor, cards + anchor)
    return plan, kicks, (step, vbn), decks


def run_ring(where, name, text, plan):
    folder = where["folder"] / f"jitter_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.run(text, folder, "ring", minutes=30)
    time_axis, (ck, _, _, *values) = ring.record(folder / "ring.txt", plan, RECORDED[1:], f"jitter_{name}")
    return {"time": time_axis, "ck": ck, **dict(zip(RECORDED[1:], values))}


def crossings(record, vdd):
    """Crossings of ck and ckb at half supply: ck rising, ck falling, ckb rising, ckb falling."""
    return [measure.edge_times(record["time"], record[node], vdd / 2, direction)
            for node in ("ck", "ckb") for direction in (1, -1)]


def ring_sensitivity(where, band, vtune, frequency):
    """ISF of each node type, the ring's gain to vbn_ring, and the bias points of a quiet cycle."""
    vdd = where["vdd"]
    plan, kicks, (step, vbn_at), decks = ring_decks(where, band, vtune, frequency)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_ring, where, name, text, plan) for name, text in decks.items()}
        records = {name: future.result() for name, future in futures.items()}
    sets = {name: crossings(record, vdd) for name, record in records.items()}
    rises = sets["large"][0]
    period = float(np.median(np.diff(rises[rises > START])))

    # kicks
    shifts, errors, edge_noise = kick_shifts([sets[name] for name in RUNS], kicks, period, step)
    found = {}
    for index, name in enumerate(NODE_TYPES):
        own = [number for number, kick in enumerate(kicks) if kick[2] == index]
        phases = [kick_phases(sets[run][0], [kicks[number] for number in own], period) for run in RUNS]
        charges = [[kicks[number][1] * size * KICK_CHARGE for number in own] for size, _ in RUNS.values()]
        found[name] = isf(phases, shifts[:, own], errors[:, own], charges)
        shape = found[name]
        if fails(shape["slope_error"], shape["slope_sigma"]):
            raise SimulationError(f"ISF of the {name} node: the small kicks' shifts came "
                                  f"{100 * shape['slope_error']:.1f}% off {shape['ratio']:.3g} times the large "
                                  f"kicks' (standard error {100 * shape['slope_sigma']:.1f}%)")

    # the tail's DC term from its static steps
    quiet = [read_frequency(sets[name], step - read_window(period), step) for name in RUNS]
    stepped = [read_frequency(sets[name], step + STEP_SETTLE * period, vbn_at) for name in RUNS]
    static = static_dc(quiet, stepped, TAIL_STEP)
    if fails(static["asymmetry"], static["asymmetry_sigma"]):
        raise SimulationError(f"the tail's +{TAIL_STEP * 1e6:.3g} and -{TAIL_STEP * 1e6:.3g} uA steps moved the "
                              f"ring {100 * static['asymmetry']:.1f}% apart (standard error "
                              f"{100 * static['asymmetry_sigma']:.1f}%)")
    tail = found["tail"]
    tail["kick_dc"] = tail["dc"]
    tail["coefficients"] = tail["coefficients"].copy()
    tail["coefficients"][0] = tail["dc"] = static["dc"]
    tail["rms"] = fourier_rms(tail["coefficients"])

    # ring gain to vbn_ring over the last part of the step
    small, large = records["small"], records["large"]
    read = (plan.stop - VBN_READ, plan.stop)
    stepped_rate = ring.rate(sets["small"][0], *read)[1]
    held_rate = ring.rate(rises, *read)[1]
    shift = ring.mean(small["time"], small["vbn_ring"], *read) - ring.mean(large["time"], large["vbn_ring"], *read)
    if not (math.isfinite(stepped_rate) and math.isfinite(held_rate)) or abs(shift) < 1e-5:
        raise SimulationError(f"the vbn_ring step gave no reading (shift {shift * 1e3:.3g} mV)")
    gain_vbn = (stepped_rate - held_rate) / shift

    # bias points over the last whole cycle of the large kicks' run before its tail step
    before = rises[rises < step]
    begin, end = before[-2], before[-1]
    phases = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    at = begin + phases * (end - begin)
    points = {node: np.interp(at, large["time"], large[node]) for node in RECORDED}
    vbn = ring.mean(large["time"], large["vbn_ring"], begin, end)
    return {"isf": found, "static": static, "edge_noise": edge_noise, "kicks": len(kicks) // len(NODE_TYPES),
            "period": period, "frequency": 1 / period, "gain_vbn": gain_vbn, "vbn_shift": shift, "phases": phases,
            "points": points, "vbn": vbn}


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
    """Noise voltage on vbn_ring from the bias block and ring_ref, loaded as in the ring deck.

    The switched capacitor is open at DC, so ring_ref's stand-in takes its place, with Cs as a resistor of
    1/(Cs f_ref). Its 4kT/R stands in for the sampled kT/C noise, so this term is an estimate. The bypass
    is open (bias_fast low), as in lock.
    """
    folder = where["folder"] / "jitter_noise"
    folder.mkdir(parents=True, exist_ok=True)
    instance, routed = ring.bias_instance(ring.bias_ports())
    instance += ring_ref.stand_in() + f"Xring_ref vdd 0 vdd 0 0 ib_ref vbn_ring ib_pfd {ring_ref.STAND_IN}\n"
    instance += "Npfd_diode ib_pfd ib_pfd 0 0 nmos_lvt l=20n nfin=1\n"
    routed += ["vbn_ring", "ib_pfd"]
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
    sizes = [size * KICK_CHARGE * 1e15 for size, _ in RUNS.values()]
    print(f"jitter_kick_charge_fc = {sizes[0]:.3g}")
    print(f"jitter_kick_charge_large_fc = {sizes[1]:.3g}")
    print(f"jitter_kick_phases = {sensitivity['kicks']}")
    print(f"jitter_edge_noise_fs = {sensitivity['edge_noise'] * 1e15:.2f}")
    print(f"linearity checks: each fails only when its error is over {LINEARITY_LIMIT * 100:g}% and over 3 "
          "standard errors of itself")
    for name, shape in sensitivity["isf"].items():
        print(f"isf_{name}_rms_rad_per_fc = {shape['rms'] * 1e-15:.5f}")
        print(f"isf_{name}_dc_rad_per_fc = {shape['dc'] * 1e-15:.5f}")
        if "kick_dc" in shape:
            print(f"isf_{name}_kick_dc_rad_per_fc = {shape['kick_dc'] * 1e-15:.5f}")
        print(f"isf_{name}_slope_error_pct = {shape['slope_error'] * 100:.2f}")
        print(f"isf_{name}_slope_sigma_pct = {shape['slope_sigma'] * 100:.2f}")
        print(f"isf_{name}_fit_residual_pct = {shape['fit_residual'] * 100:.2f}")
    static = sensitivity["static"]
    print(f"tail_step_ua = {static['current'] * 1e6:.3g}")
    print(f"isf_tail_static_plus_rad_per_fc = {static['plus'] * 1e-15:.5f}")
    print(f"isf_tail_static_minus_rad_per_fc = {static['minus'] * 1e-15:.5f}")
    print(f"isf_tail_asymmetry_pct = {static['asymmetry'] * 100:.2f}")
    print(f"isf_tail_asymmetry_sigma_pct = {static['asymmetry_sigma'] * 100:.2f}")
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
