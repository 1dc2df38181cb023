#!/usr/bin/env python3
"""Divider bench: div2 and divn counted on the transistor ring, at its fastest selectable point and at 4.8 GHz."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bowriq import held, measure, model, ngspice, pump, ring, ring_ref  # noqa: E402
from bowriq.ngspice import SimulationError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RATIOS = (6, 7, 8, 9)
BANDS = 16
TOP_BAND = BANDS - 1
TOP_TAP = 15
MID_TAP = 7
LOW_TARGET = 4.8e9
PERIODS = 8
WORKERS = 2

PLACED = {"ring_ref": 1, "ring": 1, "div2": 1, "divn": 1, "divn_load": 3, "clkbuf": 4, "pfd": 1}
OUTPUTS = {"fb", "near", "clk_i", "clk_q", "clk_ib", "clk_qb"}
# The pfd is placed for its load on fb alone: its fb input inverter and the two stages that inverter
# drives, with their wire loads. The other 173 of its 179 devices never touch fb.
PFD_HELD = "pfd_fb_load"
PFD_KEEP = r"Nfb(in|ck|d1)_[np]"
PFD_KEPT = 6
PHASES = ("i", "q", "ib", "qb")

# Run timing. The first counted fb edge comes 2P ring cycles after the release, so div2's self-biased
# clock inputs (100 kohm and 10 fF, 1.44 ns at ss) have settled for three time constants by then.
EDGE = 10e-12
RELEASE = 3e-9
# Between ratios div_hold is high for this many ring cycles and ndiv changes halfway through. hold gates
# divn's first flop only, so the five-flop chain needs five input cycles (ten ring cycles) to flush.
HOLD_CYCLES = 16
# ring cycles after the last counted fb edge, so that the edge falls inside its segment
END_CYCLES = 4
HOLD_GRACE = 2
MAX_STEP = 3e-12
STATIC_SOURCE_OHMS = 1e3
POINTS_A_CYCLE = 40
# With chgtol at 1e-14 the step sits at its limit on every fF node, and Newton fails on the ring's start
# or its edges once the limit is too long ("timestep too small" on vtune or the bias's enb within the
# first nanosecond). At 25 C 3 ps runs and 4.2 ps stops; at -40 C 2 ps runs and 2.4 ps already stops,
# so cold corners start at 2 ps instead of failing and running again at half the step.
COLD_STEP = 2e-12
COLD_TEMP = 0
# The low run at ff (-40 C, 2 ps, 69,362 time points) took 29 minutes of one core beside four other
# ngspice runs (c6f7f0c's deck by hand), and ran past 30 minutes in the whole runs of 25fd3ab and
# c6f7f0c, where eight benches share the cores. Gear at 3 ps stopped at 1.8 ns with "timestep too small"
# on the ref driver (same deck), so the step stays and the run gets the time.
COUNT_MINUTES = 70
# windows are sized for a ring this much slower than its estimate
SLOW = 0.95
# the first fb edge comes 2P ring cycles after the first edge of I that follows the release, plus the
# retiming delay, so two ring cycles beyond 2P are allowed before the divider is said not to start
START_SLACK = 2

# 4.8 GHz point. The tune run measures the ring from 4 to 6 ns after its start. At tt that reads 0.04%
# faster than a window from 5 to 8 ns, well inside the tolerance that the count runs are held to.
TUNE_STOP = 6e-9
TUNE_WINDOW = 2e-9
TUNE_TOLERANCE = 0.01

# The header's chgtol of 1e-17 lets every fF node set the step. The quad bench measured 2.5 times the
# cost at 1e-17 for no change in its figures, and a count depends on edges alone. KLU gave the same time
# points as the sparse solver for 7% less time.
OPTIONS = ".options method=trap rshunt=1e9 chgtol=1e-14 klu\n"


# Counting

def cycle_counts(ck_edges, fb_edges, release, ratio, periods=PERIODS):
    """Ring cycles from the release to the first fb edge, and in each whole fb period after it.

    A divider that gives no edge within 2P + START_SLACK ring cycles of the release has not started, and a
    record with fewer than `periods` whole fb periods after its first edge is too short; both raise, so
    neither can pass as a count without errors.
    """
    ck_edges = np.asarray(ck_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    after = ck_edges[ck_edges > release]
    if len(after) <= 2 * ratio + START_SLACK:
        raise ValueError(f"only {len(after)} ring cycles after the release")
    deadline = after[2 * ratio + START_SLACK]
    fb_after = fb_edges[fb_edges > release]
    if not len(fb_after) or fb_after[0] > deadline:
        raise ValueError(f"divn did not start: no fb edge within {2 * ratio + START_SLACK} ring cycles of the release")
    start = int(np.count_nonzero(after < fb_after[0]))
    whole = len(fb_after) - 1
    if whole < periods:
        raise ValueError(f"{whole} whole fb periods after the first edge, at least {periods} are needed")
    if ck_edges[-1] < fb_after[-1]:
        raise ValueError("the ring record ends before the last fb edge")
    counts = [int(np.count_nonzero((ck_edges >= begin) & (ck_edges < end)))
              for begin, end in zip(fb_after[:-1], fb_after[1:])]
    return start, counts


def count_errors(start, counts, ratio):
    """Periods that are not 2P ring cycles long, and a first edge that came before 2P cycles had passed."""
    return sum(count != 2 * ratio for count in counts) + (start < 2 * ratio)


def segment_time(frequency, ratio, periods=PERIODS):
    """Time from a release to the next hold that holds `periods` whole fb periods after the start even with
    the ring at SLOW of the given frequency."""
    cycles = 2 * ratio + START_SLACK + 2 * ratio * periods + END_CYCLES
    return cycles / (SLOW * frequency)


def segments(frequency, ratios=RATIOS, periods=PERIODS):
    """(ratio, release, end) of each ratio in one run. div_hold rises at each end but the last, ndiv takes the
    next ratio halfway through the hold, and the next release follows HOLD_CYCLES ring cycles later."""
    plan, release = [], RELEASE
    for ratio in ratios:
        end = release + segment_time(frequency, ratio, periods)
        plan.append((ratio, float(f"{release:.6e}"), float(f"{end:.6e}")))
        release = end + HOLD_CYCLES / (SLOW * frequency)
    return plan


def time_step(frequency, temp):
    return min(MAX_STEP if temp > COLD_TEMP else COLD_STEP, 1 / (POINTS_A_CYCLE * frequency))


# 4.8 GHz point

def low_band(rough, vdd, target=LOW_TARGET):
    """The band whose rough frequency at the mid tap is nearest the target, as the band search would choose it."""
    mid = model.tap_volts(MID_TAP, vdd)
    return min(range(BANDS), key=lambda band: abs(rough(band, mid) - target))


def crossing(points, target):
    """vtune at which the line through two (vtune, frequency) points reaches the target."""
    (v_a, f_a), (v_b, f_b) = points
    if not (f_b - f_a) * (v_b - v_a) > 0:
        raise ValueError(f"the ring does not rise with vtune: {f_a:.4g} Hz at {v_a} V and {f_b:.4g} Hz at {v_b} V")
    return v_a + (target - f_a) * (v_b - v_a) / (f_b - f_a)


# Deck

def placement():
    """The clock blocks and the pfd as the pll places them, with the routed wire load of every net they touch."""
    return pump.placed_blocks(PLACED)


def inputs(band):
    """Level of every pll input that the placed blocks use, div_hold, ndiv and vtune aside."""
    levels = {f"band{bit}": band >> bit & 1 for bit in range(4)}
    # preset_en high, as during a preset; the pfd's held form has no device on it.
    levels |= {"enable": 1, "preset_en": 1, "bias_fast": 1}
    return levels


def circuit(where, band, vtune, ring_ref_state):
    """Supplies, static codes, vtune, the placed blocks and their loads, ring_ref in its held form at its
    settled state and the pfd as its load on fb, with no analysis. vtune is a level or PWL text, held
    through the filter's output stage.

    The count follows the ring's edges alone. ring_ref's held form gives the ring its tail from g held at
    the settled voltage, so the reference clock, its kit driver and the switched capacitor go (design
    notes, "The divider bench on ring_ref's held form")."""
    ports, blocks, wires, nets = placement()
    levels = inputs(band)
    known = set(levels) | OUTPUTS | {"vdd", "vss", "vtune", "div_hold", "ndiv0", "ndiv1", "ref"}
    unknown = sorted(net for net in nets & set(ports) if net not in known)
    if unknown:
        raise SimulationError(f"no source for the pll inputs {', '.join(unknown)}")
    lf = (ROOT / "spice" / "lf.sp").read_text()
    hold = {name: next(line.split()[3] for line in lf.splitlines() if line.startswith(name + " "))
            for name in ("R3", "C3")}
    blocks = [held_block(line) for line in blocks]

    text = f'.include "{ROOT / "spice" / "ring.sp"}"\n'
    text += "\n* Supplies, the IP's own and the hold driver's\nVdd vdd 0 {vdd}\nVss vss 0 0\nVdrive drive 0 {vdd}\n"
    text += "\n* ref, which neither held form uses, low\nVref ref 0 0\n"
    # Each static code through 1 kOhm, about a tie cell's output. Straight from ideal sources, the low run
    # at ff stalled where div_hold rises under both trap and gear (development decks at ff).
    text += "\n* Static codes\n" + "".join(f"V{net} {net}_source 0 {'{vdd}' if level else 0}\n"
                                             f"R{net} {net}_source {net} {STATIC_SOURCE_OHMS:g}\n"
                                             for net, level in levels.items() if net in nets)
    text += f"\n* vtune held through the filter's output stage\nVctrl vctrl 0 {vtune}\n"
    text += f"Rhold vctrl vtune {hold['R3']}\nChold vtune vss {hold['C3']}\n"
    text += "\n* Blocks as the pll places them\n" + "\n".join(blocks + wires) + "\n"
    # ib_ref as the bias block gives it at this corner, as in the ring bench. The count does not follow
    # ib_ref, and the bias block's devices took a third of every step.
    text += "\n* ib_ref\n" + ring_ref.reference_source(ring_ref_state.ib_ref)
    text += "\n* Sampling switches\n" + "".join(f"Csample_{phase} clk_{phase} vss {{20f*cap_scale}}\n"
                                                for phase in PHASES)
    text += "\n* ring_ref held at its settled state, and the pfd's load on fb\n"
    text += ring_ref.held_cell(ring_ref_state.nodes) + pfd_load()
    text += ring_ref.ic(ring_ref.held_nodes(ring_ref_state.nodes))
    return text


def held_block(line):
    """The placed instance of ring_ref or the pfd as its held form; any other line as it is."""
    cell = line.split()[-1]
    form = {"ring_ref": ring_ref.HELD, "pfd": PFD_HELD}.get(cell)
    return line if form is None else line[:len(line) - len(cell)] + form


def pfd_load(path=ROOT / "spice" / "pfd.sp"):
    """pfd.sp as PFD_HELD: the fb input inverter and the stages it drives, with their wire loads."""
    return held.cell(path, "pfd", PFD_HELD, PFD_KEEP, {}, PFD_KEPT)


def steps(first, changes):
    """Source value that starts at first and takes each (time, level) of changes in a ramp of EDGE centred
    on its time."""
    if not changes:
        return f"{first}"
    points = [f"0 {first}"]
    for moment, level in changes:
        points += [f"{moment - EDGE / 2:.6e} {points[-1].split()[1]}", f"{moment + EDGE / 2:.6e} {level}"]
    return f"PWL({' '.join(points)})"


def controls(plan, vdd):
    """div_hold through a kit inverter as pll_ctrl's output would drive it, high outside the segments of
    the plan, and ndiv set to each segment's ratio from halfway through the hold before it."""
    changes = [(plan[0][1], vdd)]
    for (_, _, end), (_, release, _) in zip(plan, plan[1:]):
        changes += [(end, 0), (release, vdd)]
    text = f"\n* div_hold\nVdiv_hold div_hold_n 0 {steps(0, changes)}\n"
    text += "Xdiv_hold_drive 0 drive div_hold_n div_hold INVx2_ASAP7_75t_R\n"

    # ndiv through kit inverters as well, as pll_ctrl's register outputs drive it. A 10 ps source ramp
    # straight onto divn's gates stopped the run at ff with "timestep too small" on Vndiv1 (whole run of
    # 2b60831); the inverter gives the edge the slope and source resistance of a real driver.
    text += "\n* ndiv, each bit through a kit inverter from its complement\n"
    for bit in range(2):
        levels = [0 if (ratio - 6) >> bit & 1 else vdd for ratio, _, _ in plan]
        changes = [((plan[k - 1][2] + plan[k][1]) / 2, levels[k]) for k in range(1, len(plan))
                   if levels[k] != levels[k - 1]]
        text += f"Vndiv{bit} ndiv{bit}_n 0 {steps(levels[0], changes)}\n"
        text += f"Xndiv{bit}_drive 0 drive ndiv{bit}_n ndiv{bit} INVx2_ASAP7_75t_R\n"
    return text


def analysis(step, stop, name, probes):
    text = "\n* The kick for the ring and a defined state for div2\n"
    text += ".ic v(ck)=0 v(ckb)={vdd} v(i)=0 v(ib)={vdd} v(q)=0 v(qb)={vdd}\n" + OPTIONS
    text += f".save {' '.join(probes)}\n.tran {step:.3e} {stop:.6e} 0 {step:.3e}\n"
    return text + f".control\nset filetype=ascii\nrun\nwrdata {name}.txt {' '.join(probes)}\n.endc\n.end\n"


def simulate(folder, deck, step, stop, name, probes):
    """Run deck(step), and again with gear integration if trap still stalls at a corner that the step
    limits were not measured at. A run past its time is not repeated: its cause is the machine's speed,
    and a second run would only repeat it."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        ngspice.run(deck(step), folder, name, COUNT_MINUTES)
    except SimulationError as failure:
        if isinstance(failure, ngspice.TimedOut):
            raise
        # At ff the low run stalled at 28 ns, where div_hold rises, at 2 ps and again at 1 ps after 30
        # minutes (whole run of 2b60831). Gear, with the static codes through 1 kOhm, got through at 2 ps
        # with the ring 0.03% slower and the same counts (development deck at ff), and wrote ten points
        # at one time where it stepped back there.
        print(f"{name} run again with gear integration after: {failure}")
        text = deck(step)
        if "method=trap" not in text:
            raise
        ngspice.run(text.replace("method=trap", "method=gear"), folder, name, COUNT_MINUTES)
    data = ngspice.read_table(folder / f"{name}.txt", len(probes))
    data = data[np.concatenate([[True], np.diff(data[:, 0]) > 0])]
    ngspice.check_end(data, stop, name)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{name}: the record holds NaN or inf")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(len(probes))]


# Runs

def ring_edges(clock, ck, begin):
    """Rising edges of ck at the middle of its swing after begin. The ring's output stage does not swing
    from rail to rail."""
    after = clock > begin
    level = 0.5 * (np.max(ck[after]) + np.min(ck[after]))
    return measure.edge_times(clock, ck, level, +1)


def judge(ck_edges, fb_edges, releases, holds, plan):
    """Counts of each segment of the plan from its own release, with the fb edges seen while divn was held.

    releases and holds are the measured falls and rises of div_hold. A segment's fb edges are counted up to
    the next rise of div_hold, or to the end of the record, against every ring edge (fb lags the ring edge
    that makes it by more than a ring cycle at the top point). An fb edge already on its way when div_hold rises can still
    cross within HOLD_GRACE ring cycles, so edges there are neither counted nor taken as errors; every later
    fb edge before the next release is one seen while held.
    """
    ck_edges = np.asarray(ck_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(releases) != len(plan) or len(holds) != len(plan) - 1:
        raise ValueError(f"div_hold fell {len(releases)} and rose {len(holds)} times for {len(plan)} segments")
    ends = [*holds, ck_edges[-1]]
    found = []
    for k, (ratio, _, _) in enumerate(plan):
        if k:
            later = ck_edges[ck_edges > ends[k - 1]]
            if len(later) <= HOLD_GRACE:
                raise ValueError(f"the ring record ends {len(later)} cycles after div_hold rose")
            held_from = later[HOLD_GRACE - 1]
        else:
            held_from = -np.inf
        early = int(np.count_nonzero((fb_edges > held_from) & (fb_edges < releases[k])))
        inside = fb_edges[(fb_edges > releases[k]) & (fb_edges < ends[k])]
        start, counts = cycle_counts(ck_edges, inside, releases[k], ratio)
        cycles = ck_edges[(ck_edges >= inside[0]) & (ck_edges <= inside[len(counts)])]
        frequency = (len(cycles) - 1) / (cycles[-1] - cycles[0])
        found.append({"ratio": ratio, "frequency": frequency, "start": start, "counts": counts,
                      "held_edges": early, "errors": count_errors(start, counts, ratio) + early})
    return found


def count_run(where, point, band, vtune, guess, ring_ref_state):
    """divn released at each P in turn with the ring held at band and vtune; counts and ring frequency of
    every P."""
    vdd = where["vdd"]
    plan = segments(guess)
    stop = plan[-1][2]
    probes = ("v(ck)", "v(fb)", "v(div_hold)")

    def deck(step):
        text = f"* BOWRIQ divider bench, {point} point, P = {', '.join(str(ratio) for ratio in RATIOS)}\n"
        text += ngspice.includes(where) + circuit(where, band, f"{vtune:.6f}", ring_ref_state)
        text += controls(plan, vdd)
        return text + analysis(step, stop, point, probes)

    began = time.monotonic()
    print(f"{point} run: starts, band {band} at {vtune:.4f} V, P = {', '.join(str(ratio) for ratio in RATIOS)} "
          f"in {stop * 1e9:.0f} ns", flush=True)
    clock, (ck, fb, held) = simulate(where["folder"] / point, deck, time_step(guess, where["temp"]), stop, point,
                                      probes)
    seconds = time.monotonic() - began

    releases = measure.edge_times(clock, held, vdd / 2, -1)
    holds = measure.edge_times(clock, held, vdd / 2, +1)
    fb_edges = measure.edge_times(clock, fb, vdd / 2, +1)
    ck_edges = ring_edges(clock, ck, releases[0] if len(releases) else RELEASE)
    try:
        found = judge(ck_edges, fb_edges, releases, holds, plan)
    except ValueError as failure:
        raise SimulationError(f"{point}: {failure}") from None
    return [result | {"point": point, "band": band, "vtune": vtune, "seconds": seconds} for result in found]


def tune(where, estimate, ring_ref_state):
    """Band and vtune for 4.8 GHz. The band and a first vtune come from the rough run. A short run of this
    deck with divn held measures the ring there, and vtune moves by the error over the rough run's slope."""
    vdd = where["vdd"]

    def rough(band, level):
        return estimate(band, level) / ring.SAFETY

    band = low_band(rough, vdd)
    ends = [(model.tap_volts(tap, vdd), rough(band, model.tap_volts(tap, vdd))) for tap in (0, TOP_TAP)]
    slope = (ends[1][1] - ends[0][1]) / (ends[1][0] - ends[0][0])
    guess = float(np.clip(crossing(ends, LOW_TARGET), ends[0][0], ends[1][0]))
    probes = ("v(ck)",)
    name = "tune"

    def deck(step):
        text = "* BOWRIQ divider bench, vtune for 4.8 GHz\n" + ngspice.includes(where)
        text += circuit(where, band, f"{guess:.6f}", ring_ref_state)
        text += controls([(RATIOS[0], 2 * TUNE_STOP, 3 * TUNE_STOP)], vdd)
        return text + analysis(step, TUNE_STOP, name, probes)

    began = time.monotonic()
    clock, (ck,) = simulate(where["folder"] / name, deck, time_step(LOW_TARGET, where["temp"]), TUNE_STOP,
                            name, probes)
    seconds = time.monotonic() - began
    begin = TUNE_STOP - TUNE_WINDOW
    cycles, frequency, _ = ring.rate(ring_edges(clock, ck, begin), begin, TUNE_STOP)
    if cycles < ring.MIN_CYCLES:
        raise SimulationError(f"tune: {cycles} ring cycles at {guess:.4f} V")
    vtune = guess + (LOW_TARGET - frequency) / slope
    if not model.tap_volts(0, vdd) <= vtune <= model.tap_volts(TOP_TAP, vdd):
        raise SimulationError(f"tune: band {band} reaches 4.8 GHz at {vtune:.4f} V, outside the taps")
    return band, vtune, (guess, frequency, slope, seconds)


def main():
    began = time.monotonic()
    # The divider's two runs are the second longest chain of the whole sign-off after the loop bench, and
    # start late in it. Run five steps lower beside the loop bench, the low run at ff went past its 30
    # minutes and the bench past its 45 (whole run of 25fd3ab), so they keep the normal priority too.
    ngspice.NICE = 0
    where = ngspice.corner()
    vdd = where["vdd"]
    top = model.tap_volts(TOP_TAP, vdd)
    ring_ref_state = ring_ref.held(where)
    settle_seconds = time.monotonic() - began
    estimate = ring.estimator(where, model.tap_volts(0, vdd), top)
    rough_seconds = time.monotonic() - began - settle_seconds

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        try:
            tuned = pool.submit(tune, where, estimate, ring_ref_state)
            fast = pool.submit(count_run, where, "top", TOP_BAND, top, estimate(TOP_BAND, top) / ring.SAFETY,
                               ring_ref_state)
            band, vtune, tuned_run = tuned.result()
            results = count_run(where, "low", band, vtune, LOW_TARGET, ring_ref_state)
            results = fast.result() + results
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    print(f"form: schematic at {where['name']}, wire_scale {where['wire_scale']:g}; ring on "
          f"ring_ref's held form (ib_ref at the bias block's current, g held at its settled state, bias_fast high) "
          "with vtune held through R3 and C3, div2, divn on I, three divn_load, four clkbuf into 20 fF and the "
          "pfd's fb input stages on fb, "
          f"as the pll places them; one run a point, divn released at P = {', '.join(str(ratio) for ratio in RATIOS)} "
          f"in turn, first {RELEASE * 1e9:g} ns after the ring's start, then after {HOLD_CYCLES} ring cycles held "
          "with ndiv changed halfway")
    print(f"top point: band {TOP_BAND} at tap {TOP_TAP} ({top:.4f} V)")
    guess, frequency, slope, tune_seconds = tuned_run
    print(f"tune run: band {band} at {guess:.4f} V holds {frequency / 1e9:.4f} GHz; the rough run's slope is "
          f"{slope / 1e9:.3f} GHz/V")
    print(f"low point: band {band} at {vtune:.4f} V")
    print("point  P  band  vtune V  ring GHz  start  counts  errors")
    for result in results:
        counts = " ".join(str(count) for count in result["counts"])
        held = f" (+{result['held_edges']} fb edges while held)" if result["held_edges"] else ""
        print(f"{result['point']:>5}  {result['ratio']}  {result['band']:4d}  {result['vtune']:.4f}  "
              f"{result['frequency'] / 1e9:8.4f}  {result['start']:5d}  {counts}  {result['errors']}{held}")
    print(f"run seconds: ring_ref {settle_seconds:.0f}, rough {rough_seconds:.0f}, tune {tune_seconds:.0f}, "
          + ", ".join(f"{point} {next(r['seconds'] for r in results if r['point'] == point):.0f}"
                      for point in ("top", "low")))

    low = [result for result in results if result["point"] == "low"]
    off = [result for result in low if abs(result["frequency"] / LOW_TARGET - 1) > TUNE_TOLERANCE]
    if off:
        listed = ", ".join(f"P = {result['ratio']}: {result['frequency'] / 1e9:.4f} GHz" for result in off)
        raise SimulationError(f"the 4.8 GHz point ran more than {100 * TUNE_TOLERANCE:g}% away ({listed})")

    print("every P was counted with the ring at fmax_tested_ghz or faster, and at low_point_ghz or slower")
    print(f"fmax_tested_ghz = {min(r['frequency'] for r in results if r['point'] == 'top') / 1e9:.4f}")
    print(f"low_point_ghz = {max(r['frequency'] for r in low) / 1e9:.4f}")
    print(f"fb_periods_min = {min(len(r['counts']) for r in results)}")
    print(f"count_errors = {sum(r['errors'] for r in results)}")
    print(f"bench_seconds = {time.monotonic() - began:.0f}")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError) as failure:
        print(f"divider bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
