"""The ring on its own bias and supply, loaded by div2 and the four phases, stepped through band and vtune points.

One transient holds every point. The first segment lets the ring settle from rest, and each later point
settles for a few cycles after its band or vtune change and is then measured over a window of whole cycles.
"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bowriq import ring_ref
from bowriq.measure import edge_times
from bowriq.ngspice import SimulationError, check_end, includes, read_table, run

SPICE = Path(__file__).resolve().parent.parent / "spice"
PHASES = ("i", "q", "ib", "qb")
BITS = 4

# Run timing
MAX_STEP = 3e-12
EDGE = 10e-12
SETTLE_CYCLES = 2
WINDOW_CYCLES = 5
MIN_CYCLES = 4
POINTS_A_CYCLE = 40
FASTEST = 10e9

# Band 0 at 0.19 V runs at 1.87 GHz at ss and -40 C, so a plan without an estimate sizes its windows
# for a ring down to 1 GHz. Its time step still follows FASTEST.
SLOWEST = 1e9

# The ring starts from rest with vbn_ring kicked by the tails' overlap capacitance. With the stiffer tail
# bias it starts under 1% fast and comes within 0.01% by 5 ns at ff, 8 ns at tt and 9 ns at ss (first
# segments of the ring bench in the full run of e1bf026), where the slower bias before it took 20 ns.
# TAU, which sizes the waits after large vtune steps and the bound on what is left, stays at that slower
# bias's 5.5 ns, so the bound overstates the drift.
FIRST = 14e-9
TAU = 5.5e-9

# The rough run's first window, 3 cycles at SLOWEST, opens 5 ns from rest.
ROUGH_FIRST = 8e-9
SAFETY = 0.9

# The last two spans of the first segment are compared, and the drift between them bounds what is left.
DRIFT_SPAN = 3e-9
RESIDUAL_LIMIT = 1e-3

# A vtune step kicks vbn_ring the same way. A fall of 0.1 V leaves the ring 0.13% fast half a
# nanosecond later at ff and a rise about 0.08% slow, relaxing with the bias time constant. Waiting
# that out would double the sweep, so steps of 0.1 V or less are taken after a few cycles, and a
# larger step waits in proportion to the log of its size.
STEP_KICK = 0.1

# A bank bit that removes its capacitor lets the plate rise through a one-fin pull-up, so the ring
# takes 0.8, 1.5, 3 and 4 ns at ss to come within 0.05% after bit 0, 1, 2 or 3 turns on.
BIT_SETTLE = (0.8e-9, 1.5e-9, 3e-9, 4e-9)

# The wide devices leave BSIM-CMG internal nodes that go singular on the way to the operating point.
# A 1 Gohm shunt on every node (0.7 nA at most) lets the whole deck converge at ff. Holding the bias at
# an operating point of its own with .ic instead stalled the first time step at its enable node.
OPTIONS = ".options method=trap rshunt=1e9\n"

# The bias block's loads in this deck, by port name
BIAS_NETS = {
    "vdd": ("vdd", ""),
    "vss": ("0", ""),
    "en": ("vdd", ""),
    "vlad": ("vlad", "Vlad vlad 0 {2/7*vdd}\n"),
    "icp_ref": ("icp_ref", "Nicp icp_ref icp_ref 0 0 nmos_lvt l=20n nfin=4\n"),
    "ib_amp1": ("ib_amp1", "Namp1 ib_amp1 ib_amp1 0 0 nmos_lvt l=20n nfin=2\n"),
    "ib_amp2": ("ib_amp2", "Namp2 ib_amp2 ib_amp2 0 0 nmos_lvt l=20n nfin=2\n"),
    "ib_ref": ("ib_ref", ""),
}
LOCAL = ("vdd", "0")
# ring_ref's bypass closed, as during calibration
BIAS_FAST = "Vfast bias_fast 0 {vdd}\n"


@dataclass
class Segment:
    band: int
    vtune: float
    begin: float
    start: float
    end: float


@dataclass
class Point:
    band: int
    vtune: float
    frequency: float
    cycles: int
    power: float
    ratio: float


@dataclass
class Sweep:
    points: list
    nodes: dict = field(default_factory=dict)
    residual: float = 0.0

    def frequency(self, band, vtune):
        return self.find(band, vtune).frequency

    def find(self, band, vtune):
        for point in self.points:
            if point.band == band and abs(point.vtune - vtune) < 1e-9:
                return point
        raise KeyError((band, vtune))


class Plan:
    """Segments of one transient, each a point held from begin to end and measured from start on."""

    def __init__(self, points, estimate=None, first=FIRST, settle=SETTLE_CYCLES, window=WINDOW_CYCLES, slow=True):
        points = [(int(band), float(vtune)) for band, vtune in points]
        if not points:
            raise ValueError("no points to run")
        for band, vtune in points:
            if not 0 <= band < 2 ** BITS:
                raise ValueError(f"band {band} is outside 0 to {2 ** BITS - 1}")
        guesses = [SLOWEST if estimate is None else float(estimate(band, vtune)) for band, vtune in points]
        if not all(math.isfinite(guess) and guess > 0 for guess in guesses):
            raise ValueError(f"frequency estimates must be positive: {guesses}")
        if first < 2 * window / guesses[0]:
            raise ValueError(f"a first segment of {first:.3g} s is too short")
        self.step = min(MAX_STEP, 1 / (POINTS_A_CYCLE * (FASTEST if estimate is None else max(guesses))))

        self.segments = []
        now = 0.0
        for k, ((band, vtune), guess) in enumerate(zip(points, guesses)):
            length = window / guess
            if k == 0:
                wait = first - length
            else:
                wait = settle / guess
                if slow:
                    step = abs(vtune - points[k - 1][1])
                    if step > STEP_KICK:
                        wait += TAU * math.log(step / STEP_KICK)
                    rising = band & ~points[k - 1][0]
                    wait = max([wait, *(BIT_SETTLE[bit] for bit in range(BITS) if rising >> bit & 1)])
            self.segments.append(Segment(band, vtune, now, now + wait, now + wait + length))
            now += wait + length

        # as the deck prints it, so that the end-time check compares like with like
        self.stop = float(f"{now:.9e}")
        self.segments[-1].end = self.stop

    def pwl(self, value):
        """PWL text of value(band, vtune) held over each segment, each change a 10 ps ramp."""
        points = []
        for k, segment in enumerate(self.segments):
            level = value(segment.band, segment.vtune)
            begin = segment.begin + (EDGE if k else 0.0)
            points += [f"{begin:.9e} {level:.6g}", f"{segment.end:.9e} {level:.6g}"]
        return " ".join(points)


def bias_ports(path=None):
    text = Path(path or SPICE / "bias.sp").read_text()
    text = re.sub(r"\n\+", " ", text)
    found = re.search(r"(?mi)^\.subckt\s+bias\s+(.*)$", text)
    if not found:
        raise SimulationError("no .subckt bias line")
    return found[1].split()


def bias_instance(ports):
    """The bias block and the loads on its outputs, and its routed nets."""
    text, nets, routed = "", [], []
    for port in ports:
        if port not in BIAS_NETS:
            raise SimulationError(f"the bias port {port} has no load in the ring deck")
        net, load = BIAS_NETS[port]
        nets.append(net)
        text += load
        if net not in LOCAL:
            routed.append(net)
    return "Xbias " + " ".join(nets) + " bias\n" + text, routed


def with_bias_fast(text, value):
    """A ring deck with its one bias_fast source set to value (a level or a PWL) in place of vdd."""
    if text.count(BIAS_FAST) != 1:
        raise SimulationError("the ring deck no longer holds bias_fast with one source")
    return text.replace(BIAS_FAST, f"Vfast bias_fast 0 {value}\n")


def deck(where, plan, nodes=(), step=None):
    vdd = where["vdd"]
    step = step or plan.step
    text = "* ring on its bias, loaded by div2\n" + includes(where) + f'.include "{SPICE / "ring.sp"}"\n'
    settled = ring_ref.settled(where)

    # supplies, the ring on its own to measure its power
    text += "Vdd vdd 0 {vdd}\nVring vdd_ring 0 {vdd}\n"

    # vtune and the band code
    text += f"Vtune vtune 0 pwl({plan.pwl(lambda band, vtune: vtune)})\n"
    for bit in range(BITS):
        text += f"Vband{bit} band{bit} 0 pwl({plan.pwl(lambda band, vtune: vdd if band >> bit & 1 else 0)})\n"

    # ring_ref, ring, div2 and the loads of its phases
    # ib_ref is the bias block's current at this corner, as in ring_ref's settling run. The bias block's
    # 209 devices would take a third of every step, and the ring does not follow ib_ref.
    text += ring_ref.reference_source(ring_ref.IB_REF[str(where["folder"])])
    routed = []
    text += ring_ref.clock() + BIAS_FAST
    text += "Xring_ref vdd 0 vdd ref bias_fast ib_ref vbn_ring ib_pfd ring_ref\n"
    text += "Npfd_diode ib_pfd ib_pfd 0 0 nmos_lvt l=20n nfin=1\n"
    routed += ["ref", "bias_fast", "vbn_ring", "ib_pfd"]
    text += "Xring vdd_ring 0 vtune vbn_ring " + " ".join(f"band{bit}" for bit in range(BITS)) + " ck ckb ring\n"
    text += "Xdiv2 vdd 0 ck ckb " + " ".join(PHASES) + " div2\n"
    for phase in PHASES:
        text += f"Xload_{phase} vdd 0 {phase} divn_load\n"
        text += f"Xbuf_{phase} vdd 0 {phase} clk_{phase} clkbuf\nCsample_{phase} clk_{phase} 0 20f\n"

    # routed wires
    routed = ["ck", "ckb", *PHASES, *(f"clk_{phase}" for phase in PHASES), "vtune",
              *(f"band{bit}" for bit in range(BITS)), *routed]
    text += "".join(f"Cw{net} {net} 0 {{1f*wire_scale}}\n" for net in dict.fromkeys(routed))

    # The kick for the ring and a defined state for div2. The bias finds its own operating point.
    text += ".ic v(ck)=0 v(ckb)={vdd} v(i)=0 v(ib)={vdd} v(q)=0 v(qb)={vdd}\n"
    text += ring_ref.ic(settled)
    text += OPTIONS
    vectors = " ".join(["v(ck)", "i(Vring)", "v(i)", *(f"v({node})" for node in nodes)])
    text += f".save {vectors}\n"
    text += f".tran {step:.3e} {plan.stop:.9e} 0 {step:.3e}\n"
    text += f".control\nrun\nwrdata ring.txt {vectors}\n.endc\n.end\n"
    return text


def mean(time, values, begin, end):
    """Time average of a sampled waveform from begin to end, the ends interpolated."""
    if not time[0] <= begin < end <= time[-1]:
        raise SimulationError(f"no record from {begin:.4g} to {end:.4g} s")
    inside = (time > begin) & (time < end)
    grid = np.concatenate([[begin], time[inside], [end]])
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (end - begin))


def rate(edges, begin, end):
    """Cycles and frequency from the rising edges between begin and end."""
    inside = edges[(edges >= begin) & (edges <= end)]
    if len(inside) < 2:
        return 0, math.nan, inside
    return len(inside) - 1, (len(inside) - 1) / (inside[-1] - inside[0]), inside


def measure(plan, vdd, time, ck, current, phase_i, least=MIN_CYCLES):
    """One Point for each segment of the plan."""
    clock = edge_times(time, ck, vdd / 2, +1)
    divided = edge_times(time, phase_i, vdd / 2, +1)
    found = []
    for segment in plan.segments:
        cycles, frequency, inside = rate(clock, segment.start, segment.end)
        if cycles < least:
            raise SimulationError(f"band {segment.band} at {segment.vtune} V: {cycles} whole cycles in its "
                                  f"window, at least {least} are needed")
        power = -vdd * mean(time, current, inside[0], inside[-1])
        _, half, _ = rate(divided, segment.start, segment.end)
        found.append(Point(segment.band, segment.vtune, frequency, cycles, power, frequency / half))
    return found


def residual(plan, vdd, time, ck):
    """Bound on the first point's remaining settling error, from the drift over the first segment's end."""
    clock = edge_times(time, ck, vdd / 2, +1)
    end = plan.segments[0].end
    _, early, _ = rate(clock, end - 2 * DRIFT_SPAN, end - DRIFT_SPAN)
    _, late, _ = rate(clock, end - DRIFT_SPAN, end)
    if not (math.isfinite(early) and math.isfinite(late)):
        raise SimulationError("the ring gave no cycles at the end of its first segment")
    return abs(late / early - 1) / math.expm1(DRIFT_SPAN / TAU)


def record(path, plan, nodes=(), name="ring"):
    """time, ck, the ring supply current, phase I and each node from a wrdata file, checked for its end."""
    data = read_table(path, 3 + len(nodes))
    check_end(data, plan.stop, name)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{name}: the record holds NaN or inf")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise SimulationError(f"{name}: time is not strictly increasing")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(3 + len(nodes))]


def simulate(where, plan, nodes=(), name="ring"):
    folder = where["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    # The loop bench's table at ff took 25 minutes at half the step beside three other benches (loop bench
    # of 92fd797 by hand), and ran past 30 minutes under the whole sign-off's load (run of e1bf026).
    try:
        run(deck(where, plan, nodes), folder, "ring", minutes=60)
    except SimulationError:
        # trap can stall on an edge at ff, and half the step gets it through
        run(deck(where, plan, nodes, plan.step / 2), folder, "ring", minutes=60)
    return record(folder / "ring.txt", plan, nodes, name)


def sweep(where, points, nodes=(), estimate=None, name="ring"):
    """Frequency, cycles, ring supply power and div2's ratio at each (band, vtune) point of one run, after the
    ring has settled, and the mean of each named node over the last point's window.

    estimate(band, vtune) in Hz sizes the windows and must not be high. Without it every window is sized
    for the slowest ring. Points in a row should differ by 0.1 V or less, or by the band alone, and a
    band order in Gray code turns on fewer of the slow bank bits.
    """
    plan = Plan(points, estimate)
    time, (ck, current, phase_i, *values) = simulate(where, plan, nodes, name)
    found = measure(plan, where["vdd"], time, ck, current, phase_i)
    left = residual(plan, where["vdd"], time, ck)
    if left > RESIDUAL_LIMIT:
        raise SimulationError(f"{name}: the ring had not settled by the end of its first segment "
                              f"({100 * left:.3f}% may be left)")
    last = plan.segments[-1]
    means = {node: mean(time, trace, last.start, last.end) for node, trace in zip(nodes, values)}
    return Sweep(found, means, left)


def gray_order(levels):
    """Bands in Gray code order, so that one bank bit changes at a time, vtune climbing and falling in turn."""
    points, climbing = [], True
    for code in range(2 ** BITS):
        band = code ^ code >> 1
        if band in levels:
            steps = sorted(levels[band])
            points += [(band, level) for level in (steps if climbing else steps[::-1])]
            climbing = not climbing
    return points


def estimator(where, low, high):
    """Frequency guess from a rough run of the end bands at vtune low and high: 1/f linear in band, f in vtune.

    The rough frequencies run a few percent fast and the band interpolation adds a few more, hence SAFETY.
    """
    corners = [(0, low), (0, high), (2 ** BITS - 1, high), (2 ** BITS - 1, low)]
    found = rough(where, corners)

    def estimate(band, level):
        share = (level - low) / (high - low)
        slow = found[(0, low)] + share * (found[(0, high)] - found[(0, low)])
        fast = found[(2 ** BITS - 1, low)] + share * (found[(2 ** BITS - 1, high)] - found[(2 ** BITS - 1, low)])
        return SAFETY / (1 / slow + band / (2 ** BITS - 1) * (1 / fast - 1 / slow))
    return estimate


def rough(where, points, name="rough"):
    """Frequencies 5 ns from rest, which may run a little fast. They only size the windows of a sweep."""
    plan = Plan(points, first=ROUGH_FIRST, settle=1, window=3, slow=False)
    time, (ck, current, phase_i) = simulate(where, plan, (), name)
    found = measure(plan, where["vdd"], time, ck, current, phase_i, least=2)
    return {(point.band, point.vtune): point.frequency for point in found}
