"""PFD bench: reset pulse, pulse widths and the near flag at fixed phase errors."""

import sys
from pathlib import Path
from time import monotonic

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bowriq import ring_ref  # noqa: E402
from bowriq.measure import edge_times  # noqa: E402
from bowriq.ngspice import SimulationError, check_end, corner, cpu_seconds, includes, read_table, run  # noqa: E402

PERIOD = 2.5e-9
CYCLES = 5
FIRST_EDGE = 0.5e-9
STOP = FIRST_EDGE + (CYCLES - 1) * PERIOD + 0.6e-9
SETTLED = FIRST_EDGE + PERIOD
SLEW = 20e-12

# fb offset from ref in ps, negative when fb leads
OFFSETS = {"m300": -300, "m100": -100, "m40": -40, "m10": -10, "0": 0,
           "p10": 10, "p40": 40, "p100": 100, "p300": 300}

# rst is held for the first cycles of its own run, then released at zero phase error
RELEASE = FIRST_EDGE + 2 * PERIOD + 0.3e-9

NETS = ("ref", "fb", "rst", "up", "upb", "dn", "dnb", "near")


def clock(name, delay):
    # the kit inverter inverts, so its source is low while the pin is high
    return (f"V{name} {name}_source 0 pulse({{vdd}} 0 {delay:.4e} {SLEW:.1e} {SLEW:.1e} "
            f"{PERIOD / 2 - SLEW:.4e} {PERIOD:.4e})\n"
            f"X{name} 0 vdd {name}_source {name} INVx2_ASAP7_75t_R\n")


def reference_current(where):
    """ib_pfd from ring_ref, held at its settled state, the same for every case.

    ib_ref is an ideal source of the bias block's current at this corner, as in ring_ref's settling run,
    because the bias block would take most of each case's time.
    """
    nodes = ring_ref.settled(where, FIRST_EDGE)
    text = "* ring_ref, bypass closed\n" + ring_ref.reference_source(ring_ref.IB_REF[str(where["folder"])])
    text += "Vfast bias_fast 0 {vdd}\n"
    text += "Xring_ref vdd 0 vdd ref bias_fast ib_ref vbn_ring ib_pfd ring_ref\n"
    return text + ring_ref.ic(nodes)


def deck(where, offset, hold):
    text = "* pfd bench\n" + includes(where) + "Vdd vdd 0 {vdd}\n"
    text += clock("ref", FIRST_EDGE) + clock("fb", FIRST_EDGE + offset * 1e-12)
    if hold:
        text += (f"Vrst rst_source 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + SLEW:.4e} {{vdd}})\n"
                 "Xrst 0 vdd rst_source rst INVx2_ASAP7_75t_R\n")
    else:
        text += "Vrst rst 0 0\n"
    text += reference_current(where)
    text += "Xpfd vdd 0 ref fb rst ib_pfd up upb dn dnb near pfd\n"

    # routed wire on every pin, pump switch gates on the drivers, a logic input on near
    text += "".join(f"Cw{net} {net} 0 {{1f*wire_scale}}\n" for net in ("ref", "fb", "rst"))
    text += "".join(f"Cl{net} {net} 0 {{1.5f+1f*wire_scale}}\n" for net in ("up", "upb", "dn", "dnb"))
    text += "Clnear near 0 {1f+1f*wire_scale}\n"

    # A 5 ps step limit moves the overlap and skews by under 0.1 ps against 1 ps and runs four times faster.
    # The held rst case found no operating point at ss and -40 C with ring_ref in the deck, until every
    # node had a 1 GOhm shunt (0.7 nA at most), as in the ring deck.
    text += ".options method=trap rshunt=1e9\n"
    text += f".tran 0.5p {STOP:.4e} 0 5p\n"
    text += ".control\nrun\n"
    text += "wrdata waves.txt " + " ".join(f"v({net})" for net in NETS) + "\n"
    text += ".endc\n.end\n"
    return text


def simulate(where, name, offset, hold=False):
    folder = where["folder"] / f"pfd_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    run(deck(where, offset, hold), folder, "pfd")
    data = read_table(folder / "waves.txt", len(NETS))
    check_end(data, STOP, f"case {name}")
    return data[:, 0], {net: data[:, 2 * k + 1] for k, net in enumerate(NETS)}


def pulses(time, wave, level):
    """(rise, fall) of every high pulse that starts after the first cycle."""
    rises = edge_times(time, wave, level, +1)
    falls = edge_times(time, wave, level, -1)
    pairs = []
    for rise in rises[rises > SETTLED]:
        later = falls[falls > rise]
        if len(later):
            pairs.append((rise, later[0]))
    return pairs


def widths(time, wave, level, what):
    found = [fall - rise for rise, fall in pulses(time, wave, level)]
    if len(found) < CYCLES - 2:
        raise SimulationError(f"{what}: {len(found)} pulses after the first cycle")
    return 1e12 * np.mean(found)


def skew(time, waves, level, true, complement):
    """Largest time between a driver's edge and the opposite edge of its complement, in ps."""
    worst = 0.0
    for direction in (+1, -1):
        edges = edge_times(time, waves[true], level, direction)
        other = edge_times(time, waves[complement], level, -direction)
        edges = edges[edges > SETTLED]
        if len(edges) and not len(other):
            raise SimulationError(f"{true} switches and {complement} does not")
        for edge in edges:
            worst = max(worst, np.min(np.abs(other - edge)))
    return 1e12 * worst


def near_levels(time, waves, level, count):
    """near just before each of the last reference edges."""
    edges = edge_times(time, waves["ref"], level, +1)[-count:] - 0.1e-9
    if len(edges) < count or edges[0] < SETTLED:
        raise SimulationError("too few reference edges to read near")
    return np.interp(edges, time, waves["near"]) > level


def main():
    began = monotonic()
    where = corner()
    half = where["vdd"] / 2
    figures = {}
    near = {}
    near_wrong = 0
    skews = {"up": 0.0, "dn": 0.0}

    for name, offset in OFFSETS.items():
        time, waves = simulate(where, name, offset)
        for true in skews:
            skews[true] = max(skews[true], skew(time, waves, half, true, true + "b"))

        # near must hold its value over the last three cycles
        levels = near_levels(time, waves, half, 3)
        expected = abs(offset) <= 10
        near[name] = int(levels[-1])
        near_wrong += int(not np.all(levels == expected))

        if offset == 0:
            overlaps = []
            dn_pulses = pulses(time, waves["dn"], half)
            for rise, fall in pulses(time, waves["up"], half):
                match = [pair for pair in dn_pulses if abs(pair[0] - rise) < PERIOD / 4]
                if match:
                    overlaps.append(min(fall, match[0][1]) - max(rise, match[0][0]))
            if len(overlaps) < CYCLES - 2:
                raise SimulationError(f"zero error: {len(overlaps)} overlapping UP and DN pulses")
            figures["reset_pulse_ps"] = 1e12 * np.mean(overlaps)
        if offset == 100:
            figures["up_width_ps_p100"] = widths(time, waves["up"], half, "UP at +100 ps")
        if offset == -100:
            figures["dn_width_ps_m100"] = widths(time, waves["dn"], half, "DN at -100 ps")

    # rst held: up, dn and near stay low from the second cycle to the release
    time, waves = simulate(where, "rst", 0, hold=True)
    released = edge_times(time, waves["rst"], half, -1)
    if len(released) != 1:
        raise SimulationError(f"rst fell {len(released)} times, not once")
    held = (time > SETTLED) & (time < released[0])
    hold_wrong = sum(int(np.max(waves[net][held]) > half) for net in ("up", "dn", "near"))

    # near stays low until the samplers have seen a reference edge after the release
    first, last = near_levels(time, waves, half, 2)
    hold_wrong += int(first)
    near_after = int(last)

    for key in ("reset_pulse_ps", "up_width_ps_p100", "dn_width_ps_m100"):
        print(f"{key} = {figures[key]:.2f}")
    print(f"up_skew_ps = {skews['up']:.2f}")
    print(f"dn_skew_ps = {skews['dn']:.2f}")
    print(f"near_wrong = {near_wrong}")
    for name in OFFSETS:
        print(f"near_{name} = {near[name]}")
    print(f"rst_hold_wrong = {hold_wrong}")
    print(f"near_after_rst = {near_after}")
    print(f"bench_seconds = {monotonic() - began:.0f}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as failure:
        print(f"pfd bench: {failure}", file=sys.stderr)
        sys.exit(1)
