"""Ring bench: tuning curves of the 16 bands, reach at the end taps, band overlap, gain and power; with
doubled wire loads, the reach and overlap alone."""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bowriq import ring  # noqa: E402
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


def reach(result):
    """Reach at 0.2 and 0.5 V, the least overlap of neighbouring bands, the run's own checks."""
    at = result.frequency
    low = np.array([at(band, GRID[0]) for band in range(BANDS)])
    high = np.array([at(band, GRID[-1]) for band in range(BANDS)])
    span = high - low
    if np.any(span <= 0):
        raise SimulationError("a band does not rise with vtune")

    out = {"fmin_ghz": low[0] / 1e9, "fmax_ghz": high[-1] / 1e9}
    shared = np.minimum(high[1:], high[:-1]) - np.maximum(low[1:], low[:-1])
    out["overlap_pct"] = 100 * np.min(shared / np.minimum(span[1:], span[:-1]))
    out["tuning_min_pct"] = 100 * np.min(span / (0.5 * (high + low)))
    out["settle_residual_pct"] = 100 * result.residual
    ratios = np.array([point.ratio for point in result.points])
    out["div2_wrong_points"] = int(np.count_nonzero(~(np.abs(ratios - 2) < 0.01)))
    return out


def figures(result, vdd):
    at = result.frequency
    low_tap, high_tap = taps(vdd)
    out = reach(result)
    out["band0_tap0_ghz"] = at(0, low_tap) / 1e9
    out["band15_tap15_ghz"] = at(BANDS - 1, high_tap) / 1e9

    # local slopes on the 0.25, 0.35 and 0.45 V points against the tap to tap secant
    ratios = []
    for band in range(BANDS):
        secant = (tap_value(result, band, high_tap, vdd) - tap_value(result, band, low_tap, vdd)) / (high_tap - low_tap)
        for left, right in ((0.25, 0.35), (0.35, 0.45)):
            ratios.append((at(band, right) - at(band, left)) / (right - left) / secant)
    out["gain_ratio_min"], out["gain_ratio_max"] = min(ratios), max(ratios)

    # kvco on the simulated segment that holds 6.4 GHz, in the band nearest to it at 0.35 V
    band = int(np.argmin([abs(at(b, 0.35) - TARGET) for b in range(BANDS)]))
    for left, right in zip(GRID[:-1], GRID[1:]):
        f_left, f_right = at(band, left), at(band, right)
        if f_left <= TARGET <= f_right:
            break
    else:
        raise SimulationError(f"band {band} does not reach 6.4 GHz between 0.2 and 0.5 V")
    share = (TARGET - f_left) / (f_right - f_left)
    out["kvco_ghz_per_v"] = (f_right - f_left) / (right - left) / 1e9
    out["band_6g4"] = band
    out["vtune_6g4_v"] = left + share * (right - left)

    # ring power at the two simulated points around 6.4 GHz, taken at 6.4 GHz
    p_left, p_right = result.find(band, left).power, result.find(band, right).power
    out["ring_power_mw"] = (p_left + share * (p_right - p_left)) * 1e3

    return out


def plot(result, vdd, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 0.9, BANDS))
    for band in range(BANDS):
        steps = sorted(point.vtune for point in result.points if point.band == band)
        axes.plot(steps, [result.frequency(band, level) / 1e9 for level in steps], color=colours[band], marker=".",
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
    estimate = ring.estimator(where, min(levels(0, where["vdd"])), max(levels(0, where["vdd"])))
    if where["wire_scale"] == 1:
        result = ring.sweep(where, schedule(where["vdd"]), estimate=estimate)
        out = figures(result, where["vdd"])
    else:
        # Only the reach and overlap rows hold with doubled wire loads.
        print("form: at wire_scale 2 every band runs at 0.2 and 0.5 V alone, the points of the reach and "
              "overlap rows; the end taps, gain, Kvco and power are measured at wire_scale 1")
        result = ring.sweep(where, reach_schedule(), estimate=estimate)
        out = reach(result)

    plot(result, where["vdd"], where["folder"] / "ring_tuning.png")
    with open(where["folder"] / "ring_tuning.txt", "w") as table:
        table.write("# band vtune_v frequency_ghz cycles ring_power_mw div2_ratio\n")
        for point in sorted(result.points, key=lambda point: (point.band, point.vtune)):
            table.write(f"{point.band} {point.vtune:.4f} {point.frequency / 1e9:.5f} {point.cycles} "
                        f"{point.power * 1e3:.4f} {point.ratio:.4f}\n")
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
