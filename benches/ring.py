"""Ring bench: tuning curves of the 16 bands, reach at the end taps, band overlap, gain and power."""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bowriq.measure import edge_times  # noqa: E402
from bowriq.ngspice import SimulationError, check_end, corner, includes, read_table, run  # noqa: E402

RING = Path(__file__).resolve().parent.parent / "spice" / "ring.sp"

BANDS = 16
GROUP = 4
GRID = (0.2, 0.25, 0.35, 0.45, 0.5)
TARGET = 6.4e9

START = 2.5e-9
SETTLE = 0.3e-9
CYCLES = 20
MARGIN = 0.97
MAX_STEP = 2e-12
POINTS = 50

# The wide devices leave BSIM-CMG internal nodes that go singular on the way to the
# operating point. A 1 Tohm shunt on every node keeps them solvable.
OPTIONS = ".options method=trap rshunt=1e12\n"

# bias, with the pump and amplifier diodes it feeds
BIAS = ("Vlad vlad 0 {2/7*vdd}\n"
        "Xbias vdd 0 vdd vlad icp_ref ib_amp1 ib_amp2 vbn_ring bias\n"
        "Nicp icp_ref icp_ref 0 0 nmos_lvt l=20n nfin=4\n"
        "Namp1 ib_amp1 ib_amp1 0 0 nmos_lvt l=20n nfin=2\n"
        "Namp2 ib_amp2 ib_amp2 0 0 nmos_lvt l=20n nfin=2\n")
BIAS_PORTS = ("vbn_ring", "icp_ref", "ib_amp1", "ib_amp2")

# bench wire on every net that runs between blocks
ROUTED = ("ck", "ckb", "i", "q", "ib", "qb", "clk_i", "clk_q", "clk_ib", "clk_qb", "vtune", "vbn_ring",
          "vlad", "icp_ref", "ib_amp1", "ib_amp2", "band0", "band1", "band2", "band3")


def taps(vdd):
    return round(2 / 7 * vdd, 4), round(5 / 7 * vdd, 4)


def levels(band, vdd):
    """The grid, and the two end taps for the end bands, whose reach is reported at the taps."""
    extra = taps(vdd) if band in (0, BANDS - 1) else ()
    return sorted(set(GRID) | set(extra))


class Plan:
    """Segments of one transient, each a band and a vtune level held for a dwell."""

    def __init__(self, segments):
        self.segments = segments
        self.begin, self.settle = [], []
        now = 0.0
        for k, (band, _, cycles_time) in enumerate(segments):
            if k == 0:
                settle = START
            elif band != segments[k - 1][0]:
                settle = 2 * SETTLE
            else:
                settle = SETTLE
            self.begin.append(now)
            self.settle.append(settle)
            now += settle + cycles_time
        # rounded as the deck prints it, so that the end-time check compares like with like
        self.stop = float(f"{now:.9e}")

    def end(self, k):
        return self.begin[k + 1] if k + 1 < len(self.segments) else self.stop

    def window(self, k):
        return self.begin[k] + self.settle[k], self.end(k)

    def pwl(self, value):
        """PWL text of value(band, level) held over each segment, with 10 ps steps."""
        points = []
        for k, (band, level, _) in enumerate(self.segments):
            start = self.begin[k] + (10e-12 if k else 0)
            points += [f"{start:.9e} {value(band, level)}", f"{self.end(k):.9e} {value(band, level)}"]
        return " ".join(points)


def schedule(bands, estimate, vdd):
    """Bands one after another, vtune climbing in even bands and falling in odd ones."""
    segments = []
    for band in bands:
        steps = levels(band, vdd)
        for level in (steps if band % 2 == 0 else steps[::-1]):
            segments.append((band, level, (CYCLES + 0.6) / (MARGIN * estimate(band, level))))
    return Plan(segments)


def bias_point(where):
    """Node voltages of the bias block and its loads on their own, at this corner."""
    folder = where["folder"] / "bias"
    folder.mkdir(parents=True, exist_ok=True)
    text = "* bias operating point\n" + includes(where) + f'.include "{RING}"\n' + "Vdd vdd 0 {vdd}\n" + BIAS + OPTIONS
    text += ".control\nop\nprint all > bias_op.txt\n.endc\n.end\n"
    run(text, folder, "bias", minutes=5)
    points = {}
    for line in (folder / "bias_op.txt").read_text().splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        if "#" not in name and (name.startswith("xbias.") or name in BIAS_PORTS):
            points[name] = float(value)
    if "vbn_ring" not in points:
        raise SimulationError("bias: no operating point for vbn_ring")
    return points


def deck(where, plan, step, bias):
    vdd = where["vdd"]
    text = "* ring bench\n" + includes(where) + f'.include "{RING}"\n'
    text += "Vdd vdd 0 {vdd}\nVring vdd_ring 0 {vdd}\n"
    text += f"Vtune vtune 0 pwl({plan.pwl(lambda band, level: level)})\n"
    for bit in range(4):
        text += f"Vband{bit} band{bit} 0 pwl({plan.pwl(lambda band, level: vdd if band >> bit & 1 else 0)})\n"

    text += BIAS

    # ring on its own supply, then div2 and the loads of its four phases
    # I carries divn_load, which is divn's own input buffer. The rest of divn sits
    # behind that buffer and cannot reach ck (same frequency to 2 ppm at tt), but it
    # would more than double the run time.
    text += "Xring vdd_ring 0 vtune vbn_ring band0 band1 band2 band3 ck ckb ring\n"
    text += "Xdiv2 vdd 0 ck ckb i q ib qb div2\n"
    for phase in ("i", "q", "ib", "qb"):
        text += f"Xload_{phase} vdd 0 {phase} divn_load\n"
        text += f"Xbuf_{phase} vdd 0 {phase} clk_{phase} clkbuf\nCsample_{phase} clk_{phase} 0 20f\n"
    text += "".join(f"Cw{net} {net} 0 {{1f*wire_scale}}\n" for net in ROUTED)

    # The kick for the ring, a defined state for div2, and the bias held at its own
    # operating point. Without the last, the operating point of the whole deck fails at ff.
    text += ".ic v(ck)=0 v(ckb)={vdd} v(i)=0 v(ib)={vdd} v(q)=0 v(qb)={vdd}\n"
    text += ".ic " + " ".join(f"v({name})={value:.6f}" for name, value in bias.items()) + "\n"
    text += OPTIONS + ".save v(ck) i(Vring)\n"
    text += f".tran {step:.3e} {plan.stop:.9e} 0 {step:.3e}\n"
    text += ".control\nrun\nwrdata ring.txt v(ck) i(Vring)\n.endc\n.end\n"
    return text


def simulate(where, name, plan, fastest):
    """One transient through the plan. Returns time, ck and the ring supply current."""
    folder = where["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    step = min(MAX_STEP, 1 / (POINTS * fastest))
    try:
        run(deck(where, plan, step, where["bias"]), folder, "ring", minutes=20)
    except SimulationError:
        # trap can stall on the start-up edges at ff, and half the step gets it through
        run(deck(where, plan, step / 2, where["bias"]), folder, "ring", minutes=20)
    data = read_table(folder / "ring.txt", 2)
    check_end(data, plan.stop, name)
    return data[:, 0], data[:, 1], data[:, 3]


def measure(where, plan, time_, ck, current):
    """{(band, level): (frequency, whole cycles, ring supply power)} over each segment's window."""
    vdd = where["vdd"]
    edges = edge_times(time_, ck, vdd / 2, +1)
    out = {}
    for k, (band, level, _) in enumerate(plan.segments):
        begin, end = plan.window(k)
        inside = edges[(edges >= begin) & (edges <= end)]
        if len(inside) < 3:
            out[(band, level)] = (np.nan, 0, np.nan)
            continue
        span = (time_ >= inside[0]) & (time_ <= inside[-1])
        supply = -np.trapezoid(current[span], time_[span]) / (inside[-1] - inside[0])
        out[(band, level)] = ((len(inside) - 1) / (inside[-1] - inside[0]), len(inside) - 1, supply * vdd)
    return out


def probe(where):
    """Band 0 at both ends of vtune and band 15 at the bottom, to size the dwells of the sweep."""
    points = [(0, 0.2), (0, 0.5), (BANDS - 1, 0.2)]
    plan = Plan([(band, level, 2e-9) for band, level in points])
    found = measure(where, plan, *simulate(where, "probe", plan, 12e9))
    if any(found[point][1] < 4 for point in points):
        raise SimulationError("probe: the ring does not oscillate in band 0 or 15")
    low, high, top = (found[point][0] for point in points)

    def estimate(band, level):
        # 1/f close to linear in the band code, the vtune slope of band 0 for all
        slow = 1 / (1 / top + (BANDS - 1 - band) / (BANDS - 1) * (1 / low - 1 / top))
        return slow * max(1.0, 1 + (high / low - 1) * (level - 0.2) / 0.3)
    return estimate


def sweep(where, estimate):
    """Bands in groups of four, one transient each. A band with a short or silent level runs again alone."""
    found = {}
    for first in range(0, BANDS, GROUP):
        bands = list(range(first, first + GROUP))
        plan = schedule(bands, estimate, where["vdd"])
        fastest = max(estimate(band, level) for band, level, _ in plan.segments) / MARGIN
        found.update(measure(where, plan, *simulate(where, f"bands{first:02d}", plan, fastest)))

    for band in range(BANDS):
        steps = levels(band, where["vdd"])
        if all(found[(band, level)][1] >= CYCLES for level in steps):
            continue
        slow = [found[(band, level)][0] for level in steps if found[(band, level)][1] >= 3]
        if not slow:
            raise SimulationError(f"band {band}: the ring does not oscillate")
        again = schedule([band], lambda b, level: 0.85 * min(slow), where["vdd"])
        retry = measure(where, again, *simulate(where, f"band{band:02d}", again, max(slow) / 0.85))
        if any(retry[(band, level)][1] < CYCLES for level in steps):
            raise SimulationError(f"band {band}: fewer than {CYCLES} cycles in a level after a rerun")
        found.update(retry)
    return found


def at(found, band, level):
    return found[(band, level)][0]


def tap_value(found, band, vtune, vdd):
    """Frequency at a tap. The end bands simulate their taps. The others take the line through the
    nearest two simulated levels, which runs 0.01 V (ss) or 0.025 V (ff) past the grid."""
    if (band, vtune) in found:
        return at(found, band, vtune)
    steps = levels(band, vdd)
    k = int(np.clip(np.searchsorted(steps, vtune) - 1, 0, len(steps) - 2))
    low, high = steps[k], steps[k + 1]
    return at(found, band, low) + (vtune - low) * (at(found, band, high) - at(found, band, low)) / (high - low)


def figures(found, vdd):
    low_tap, high_tap = taps(vdd)
    low = np.array([at(found, band, 0.2) for band in range(BANDS)])
    high = np.array([at(found, band, 0.5) for band in range(BANDS)])
    span = high - low
    if np.any(span <= 0):
        raise SimulationError("a band does not rise with vtune")

    out = {"fmin_ghz": low[0] / 1e9, "fmax_ghz": high[-1] / 1e9}
    shared = np.minimum(high[1:], high[:-1]) - np.maximum(low[1:], low[:-1])
    out["overlap_pct"] = 100 * np.min(shared / np.minimum(span[1:], span[:-1]))
    out["band0_tap0_ghz"] = at(found, 0, low_tap) / 1e9
    out["band15_tap15_ghz"] = at(found, BANDS - 1, high_tap) / 1e9

    # local slopes on the 0.25, 0.35 and 0.45 V points against the tap to tap secant
    ratios = []
    for band in range(BANDS):
        secant = (tap_value(found, band, high_tap, vdd) - tap_value(found, band, low_tap, vdd)) / (high_tap - low_tap)
        for left, right in ((0.25, 0.35), (0.35, 0.45)):
            ratios.append((at(found, band, right) - at(found, band, left)) / (right - left) / secant)
    out["gain_ratio_min"], out["gain_ratio_max"] = min(ratios), max(ratios)
    out["tuning_min_pct"] = 100 * np.min(span / (0.5 * (high + low)))

    # kvco on the simulated segment that holds 6.4 GHz, in the band nearest to it at 0.35 V
    band = int(np.argmin([abs(at(found, b, 0.35) - TARGET) for b in range(BANDS)]))
    for left, right in zip(GRID[:-1], GRID[1:]):
        f_left, f_right = at(found, band, left), at(found, band, right)
        if f_left <= TARGET <= f_right:
            break
    else:
        raise SimulationError(f"band {band} does not reach 6.4 GHz between 0.2 and 0.5 V")
    share = (TARGET - f_left) / (f_right - f_left)
    out["kvco_ghz_per_v"] = (f_right - f_left) / (right - left) / 1e9
    out["band_6g4"] = band
    out["vtune_6g4_v"] = left + share * (right - left)

    # ring power at the two simulated points around 6.4 GHz, taken at 6.4 GHz
    p_left, p_right = found[(band, left)][2], found[(band, right)][2]
    out["ring_power_mw"] = (p_left + share * (p_right - p_left)) * 1e3
    return out


def plot(found, vdd, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 0.9, BANDS))
    for band in range(BANDS):
        steps = levels(band, vdd)
        axes.plot(steps, [at(found, band, level) / 1e9 for level in steps], color=colours[band], marker=".",
                  label=str(band) if band in (0, 5, 10, 15) else None)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Ring tuning, 16 bands")
    axes.grid(alpha=0.3)
    axes.legend(title="band", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    began = time.monotonic()
    where = corner()
    where["bias"] = bias_point(where)
    found = sweep(where, probe(where))
    out = figures(found, where["vdd"])

    plot(found, where["vdd"], where["folder"] / "ring_tuning.png")
    with open(where["folder"] / "ring_tuning.txt", "w") as table:
        table.write("# band vtune_v frequency_ghz ring_power_mw\n")
        for (band, level), (frequency, _, watts) in sorted(found.items()):
            table.write(f"{band} {level:.4f} {frequency / 1e9:.5f} {watts * 1e3:.4f}\n")
    out["bench_seconds"] = time.monotonic() - began

    for name, value in out.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as failure:
        print(f"ring bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
