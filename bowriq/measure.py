"""Edge, phase, spur and quadrature measurements on simulated waveforms."""

import math

import numpy as np

PHASES = ("i", "q", "ib", "qb")


def _trace(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or voltage.ndim != 1:
        raise ValueError("time and voltage must be 1-D")
    if len(time) != len(voltage):
        raise ValueError(f"time has {len(time)} samples and voltage {len(voltage)}")
    if len(time) < 2:
        raise ValueError(f"a waveform needs at least 2 samples, not {len(time)}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("the waveform holds NaN or inf")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time is not strictly increasing")
    return time, voltage


def _edges(edges, name, minimum):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} edges must be 1-D")
    if len(edges) < minimum:
        raise ValueError(f"{name} has {len(edges)} edges, at least {minimum} are needed")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} edges hold NaN or inf")
    if not np.all(np.diff(edges) > 0):
        raise ValueError(f"{name} edges are not strictly increasing")
    return edges


def edge_times(time, voltage, level, direction=+1):
    """Times at which voltage crosses level upwards (+1) or downwards (-1), linearly interpolated."""
    time, voltage = _trace(time, voltage)
    if direction not in (1, -1):
        raise ValueError(f"direction must be +1 or -1, not {direction}")

    # a sample exactly at level counts as high, so a touch gives a rising and a falling edge
    high = voltage >= level
    if direction == 1:
        k = np.flatnonzero(~high[:-1] & high[1:])
    else:
        k = np.flatnonzero(high[:-1] & ~high[1:])

    fraction = (level - voltage[k]) / (voltage[k + 1] - voltage[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def frequency(time, voltage, level, skip=0):
    """Mean frequency in Hz from the rising edges left after the first `skip`."""
    if int(skip) != skip or skip < 0:
        raise ValueError(f"skip must be a whole number of edges, not {skip}")
    edges = edge_times(time, voltage, level, +1)[int(skip):]
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} rising edges left after skipping {skip}, at least 3 are needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_error(ref_edges, fb_edges):
    """t_fb - t_ref in seconds for every reference edge with a feedback edge within half a period."""
    ref = _edges(ref_edges, "ref", 2)
    fb = _edges(fb_edges, "fb", 2)
    period = np.median(np.diff(ref))

    # nearest feedback edge on either side of each reference edge
    after = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1)
    late = fb[after] - ref
    early = fb[after - 1] - ref
    error = np.where(np.abs(early) < np.abs(late), early, late)

    paired = np.abs(error) < period / 2
    if np.count_nonzero(paired) < len(ref) / 2:
        raise ValueError(f"only {np.count_nonzero(paired)} of {len(ref)} reference edges have a "
                         f"feedback edge within half a period")
    return error[paired]


def spur_dbc(time, vctrl, f_ref, kvco, cycles=None):
    """Reference spur in dBc from the vctrl ripple at f_ref, as narrow-band FM of a ring with gain kvco."""
    time, vctrl = _trace(time, vctrl)
    if not (f_ref > 0 and math.isfinite(f_ref)) or not (kvco != 0 and math.isfinite(kvco)):
        raise ValueError(f"f_ref = {f_ref} and kvco = {kvco} must be finite and nonzero")
    period = 1 / f_ref

    # whole reference cycles at the end of the record
    whole = math.floor((time[-1] - time[0]) * f_ref + 1e-6)
    count = whole if cycles is None else cycles
    if int(count) != count or count < 2 or count > whole:
        raise ValueError(f"{count} reference cycles asked for and {whole} whole ones in the record, "
                         f"at least 2 are needed")
    count = int(count)

    # uniform grid no coarser than the simulator's median step
    points = max(64, math.ceil(period / np.median(np.diff(time))))
    grid = time[-1] - count * period + np.arange(count * points) * (period / points)
    ripple = np.interp(grid, time, vctrl)
    if np.ptp(ripple) == 0:
        raise ValueError("no ripple")

    amplitude = 2 * abs(np.mean(ripple * np.exp(-2j * np.pi * f_ref * grid)))
    if amplitude == 0:
        raise ValueError("no ripple")
    beta = abs(kvco) * amplitude / f_ref
    return float(20 * np.log10(beta / 2))


def quadrature_error_deg(rising):
    """Largest error of the i, q, ib, qb rising-edge spacings from 90 degrees over all whole cycles."""
    missing = [name for name in PHASES if name not in rising]
    if missing:
        raise ValueError(f"no edges for {', '.join(missing)}")
    edges = {name: _edges(rising[name], name, 3) for name in PHASES}
    i = edges["i"]
    period = np.median(np.diff(i))

    # cycles from one i edge to the next, each with a q, ib and qb edge after its start
    index = {name: np.searchsorted(edges[name], i[:-1], side="right") for name in PHASES[1:]}
    whole = np.all([index[name] < len(edges[name]) for name in index], axis=0)
    if not np.any(whole):
        raise ValueError("no whole cycle holds all four phases")
    start, stop = i[:-1][whole], i[1:][whole]
    q, ib, qb = (edges[name][index[name][whole]] for name in PHASES[1:])

    spacing = 360 / period * np.concatenate([q - start, ib - q, qb - ib, stop - qb])
    if not np.all((spacing > 0) & (spacing < 180)):
        raise ValueError(f"phase order is not i, q, ib, qb (spacings from {spacing.min():.1f} "
                         f"to {spacing.max():.1f} degrees)")
    return float(np.max(np.abs(spacing - 90)))


def duty_cycles_pct(rising, falling):
    """Duty cycle in percent of each phase, the mean of high time over period across whole cycles."""
    if set(rising) != set(falling):
        raise ValueError(f"rising has phases {sorted(rising)} and falling {sorted(falling)}")

    duty = {}
    for name in rising:
        up = _edges(rising[name], f"{name} rising", 2)
        down = _edges(falling[name], f"{name} falling", 1)
        down = down[down > up[0]]

        # exactly one falling edge between each pair of rising edges
        before = np.searchsorted(up, down, side="left")
        if len(down) < len(up) - 1 or not np.array_equal(before, np.arange(1, len(down) + 1)):
            raise ValueError(f"{name} rising and falling edges do not alternate")

        high = down[:len(up) - 1] - up[:-1]
        duty[name] = float(100 * np.mean(high / np.diff(up)))
    return duty


def worst(values):
    """(name, value) of the entry with the largest magnitude."""
    if not values:
        raise ValueError("no values to pick from")
    if any(math.isnan(value) for value in values.values()):
        raise ValueError("a value is NaN")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]
