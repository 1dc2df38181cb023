"""Ring bench: tuning curves of the 16 bands, reach at the end taps, band overlap, gain and power; with
doubled wire loads, the reach and overlap alone; with --reach, the end bands' reach alone."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bowriq import ring, ring_ref, spread  # noqa: E402
from bowriq.ngspice import SimulationError, corner, cpu_seconds  # noqa: E402

BANDS = 16
GRID = (0.2, 0.25, 0.35, 0.45, 0.5)
TARGET = 6.4e9


def taps(vdd):
    return round(2 / 7 * vdd, 4), round(5 / 7 * vdd, 4)


def levels(band, vdd):
    """The grid, and the two end taps for the end bands, whose reach is reported at the taps."""
    extra = taps(vdd) if band in (0, BANDS - 1) else ()
    return sorted(set(GRID) | set(extra))


def schedule(vdd):
    return ring.gray_order({band: levels(band, vdd) for band in range(BANDS)})


def reach_schedule():
    """Every band at 0.2 V in Gray order, then at 0.5 V on the way back: the points that the reach and
    overlap rows read, for the run with doubled wire loads. One 0.3 V step instead of sixteen bands'
    sweeps takes 40% less ring time."""
    low = ring.gray_order({band: [GRID[0]] for band in range(BANDS)})
    high = ring.gray_order({band: [GRID[-1]] for band in range(BANDS)})
    return low + high[::-1]


def reach_points(vdd):
    """Band 0 at 0.2 V and its low tap, band 15 at 0.2 V, its high tap and 0.5 V, then band 0 at 0.5 V.
    The order takes one vtune step of more than 0.1 V, where band 0 climbing and band 15 falling would take two."""
    low_tap, high_tap = taps(vdd)
    first = [(0, level) for level in sorted({GRID[0], low_tap})]
    last = [(BANDS - 1, level) for level in sorted({GRID[0], high_tap, GRID[-1]})]
    return first + last + [(0, GRID[-1])]


def tap_value(result, band, vtune, vdd):
    """Frequency at a tap. The end bands simulate their taps. The others take the line through the
    nearest two simulated levels, which runs 0.01 V (ss) or 0.025 V (ff) past the grid."""
    steps = levels(band, vdd)
    if vtune in steps:
        return result.frequency(band, vtune)
    k = int(np.clip(np.searchsorted(steps, vtune) - 1, 0, len(steps) - 2))
    low, high = steps[k], steps[k + 1]
    f_low, f_high = result.frequency(band, low), result.frequency(band, high)
    return f_low + (vtune - low) * (f_high - f_low) / (high - low)


def ends(result):
    """Band 0 at 0.2 V and band 15 at 0.5 V, and the run's own checks."""
    ratios = np.array([point.ratio for point in result.points])
    return {
        "fmin_ghz": result.frequency(0, GRID[0]) / 1e9,
        "fmax_ghz": result.frequency(BANDS - 1, GRID[-1]) / 1e9,
        "settle_residual_pct": 100 * result.residual,
        "div2_wrong_points": int(np.count_nonzero(~(np.abs(ratios - 2) < 0.01))),
    }


def tap_reach(result, vdd):
    low_tap, high_tap = taps(vdd)
    return {"band0_tap0_ghz": result.frequency(0, low_tap) / 1e9,
            "band15_tap15_ghz": result.frequency(BANDS - 1, high_tap) / 1e9}


def reach(result):
    """Reach at 0.2 and 0.5 V, the least overlap of neighbouring bands, the run's own checks."""
    at = result.frequency
    low = np.array([at(band, GRID[0]) for band in range(BANDS)])
    high = np.array([at(band, GRID[-1]) for band in range(BANDS)])
    span = high - low
    if np.any(span <= 0):
        raise SimulationError("a band does not rise with vtune")

    out = ends(result)
    shared = np.minimum(high[1:], high[:-1]) - np.maximum(low[1:], low[:-1])
    out["overlap_pct"] = 100 * np.min(shared / np.minimum(span[1:], span[:-1]))
    out["tuning_min_pct"] = 100 * np.min(span / (0.5 * (high + low)))
    return out


def at_target(result):
    """Kvco, vtune and ring power at 6.4 GHz, on the simulated segment that holds it, in the band nearest
    to it at 0.35 V of those that hold it."""
    at = result.frequency
    holding = {}
    for band in range(BANDS):
        for left, right in zip(GRID[:-1], GRID[1:]):
            if at(band, left) <= TARGET <= at(band, right):
                holding[band] = (left, right)
                break
    if not holding:
        every = [at(band, level) for band in range(BANDS) for level in GRID]
        if max(every) < TARGET:
            why = f"the ring is too slow, {max(every) / 1e9:.3f} GHz at most"
        elif min(every) > TARGET:
            why = f"the ring is too fast, {min(every) / 1e9:.3f} GHz at least"
        else:
            why = "6.4 GHz falls between the bands"
        raise SimulationError(f"no band holds 6.4 GHz between {GRID[0]} and {GRID[-1]} V, {why}")

    band = min(holding, key=lambda band: abs(at(band, 0.35) - TARGET))
    left, right = holding[band]
    f_left, f_right = at(band, left), at(band, right)
    share = (TARGET - f_left) / (f_right - f_left)
    out = {"kvco_ghz_per_v": (f_right - f_left) / (right - left) / 1e9, "band_6g4": band,
           "vtune_6g4_v": left + share * (right - left)}

    # ring power at the two simulated points around 6.4 GHz, taken at 6.4 GHz
    p_left, p_right = result.find(band, left).power, result.find(band, right).power
    out["ring_power_mw"] = (p_left + share * (p_right - p_left)) * 1e3
    return out


def figures(result, vdd):
    at = result.frequency
    low_tap, high_tap = taps(vdd)
    out = reach(result) | tap_reach(result, vdd)

    # local slopes on the 0.25, 0.35 and 0.45 V points against the tap to tap secant
    ratios = []
    for band in range(BANDS):
        secant = (tap_value(result, band, high_tap, vdd) - tap_value(result, band, low_tap, vdd)) / (high_tap - low_tap)
        for left, right in ((0.25, 0.35), (0.35, 0.45)):
            ratios.append((at(band, right) - at(band, left)) / (right - left) / secant)
    out["gain_ratio_min"], out["gain_ratio_max"] = min(ratios), max(ratios)

    # A ring that misses 6.4 GHz still reports its reach. Only the figures at 6.4 GHz are left out and the
    # bench exits 0, because signoff drops every figure of a command that exits non-zero.
    try:
        out |= at_target(result)
    except SimulationError as failure:
        print(f"ring bench: kvco_ghz_per_v, band_6g4, vtune_6g4_v and ring_power_mw not measured, since {failure}",
              file=sys.stderr)
    return out


def plot(result, vdd, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bands = sorted({point.band for point in result.points})
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 0.9, BANDS))
    for band in bands:
        steps = sorted(point.vtune for point in result.points if point.band == band)
        axes.plot(steps, [result.frequency(band, level) / 1e9 for level in steps], color=colours[band], marker=".",
                  label=str(band) if band in (0, 5, 10, 15) else None)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning, {len(bands)} bands")
    axes.grid(alpha=0.3)
    axes.legend(title="band", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--reach", action="store_true", help="bands 0 and 15 at 0.2 V, 0.5 V and their end taps only")
    parser.add_argument("--spread-seeds", type=int, metavar="FIRST",
                        help="only the tail spread's DC Monte Carlo, on as many seeds as the bench's own set, "
                             "from FIRST on")
    arguments = parser.parse_args(argv)
    began = time.monotonic()
    where = corner()
    vdd = where["vdd"]

    if arguments.spread_seeds is not None:
        # A seed set of its own for the spread rows, outside CI (make ring-spread-fresh)
        seeds = tuple(range(arguments.spread_seeds, arguments.spread_seeds + len(spread.SEEDS)))
        print(f"form: the tail spread alone, seeds {seeds[0]} to {seeds[-1]}, at wire_scale {where['wire_scale']:g}")
        found = spread.tail_spread(where, seeds)
        out = {"tail_sigma_pct": found["tail_sigma_pct"], "amp_bias_sigma_pct": found["amp_bias_sigma_pct"],
               "tail_nominal_ua": found["tail_nominal_ua"], "bench_seconds": time.monotonic() - began,
               "cpu_seconds": cpu_seconds()}
        for name, value in out.items():
            print(f"{name} = {value:.4g}")
        return

    if arguments.reach:
        # Without an estimate every window is sized for SLOWEST, so the rough run is not needed.
        print("form: reach only, bands 0 and 15 at 0.2 V, 0.5 V and their end taps in one run")
        result = ring.sweep(where, reach_points(vdd))
        out = ends(result) | tap_reach(result, vdd)
    else:
        estimate = ring.estimator(where, min(levels(0, vdd)), max(levels(0, vdd)))
        if where["wire_scale"] == 1:
            result = ring.sweep(where, schedule(vdd), estimate=estimate)
            out = figures(result, vdd)
            try:
                out |= spread.measure(where, *taps(vdd))
            except (SimulationError, ValueError, KeyError) as failure:
                print(f"ring bench: the tail spread and 3-sigma reach figures not measured, since {failure}",
                      file=sys.stderr)
        else:
            # Only the reach and overlap rows hold with doubled wire loads.
            print("form: at wire_scale 2 every band runs at 0.2 and 0.5 V alone, the points of the reach and "
                  "overlap rows; the end taps, gain, Kvco and power are measured at wire_scale 1")
            print("ring bench: the tail spread and 3-sigma reach run at wire_scale 1 only", file=sys.stderr)
            result = ring.sweep(where, reach_schedule(), estimate=estimate)
            out = reach(result)

    plot(result, vdd, where["folder"] / "ring_tuning.png")
    with open(where["folder"] / "ring_tuning.txt", "w") as table:
        table.write("# band vtune_v frequency_ghz cycles ring_power_mw div2_ratio\n")
        for point in sorted(result.points, key=lambda point: (point.band, point.vtune)):
            table.write(f"{point.band} {point.vtune:.4f} {point.frequency / 1e9:.5f} {point.cycles} "
                        f"{point.power * 1e3:.4f} {point.ratio:.4f}\n")
    settling = ring_ref.SETTLING[str(where["folder"])]
    out["ring_ref_settle_1pct_ns"] = settling["1pct"] * 1e9
    out["ring_ref_settle_0p1pct_ns"] = settling["0p1pct"] * 1e9
    out["bench_seconds"] = time.monotonic() - began
    out["cpu_seconds"] = cpu_seconds()

    for name, value in out.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError) as failure:
        print(f"ring bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
