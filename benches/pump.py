#!/usr/bin/env python3
"""Pump bench: UP/DN matching with threshold mismatch at icp 0, 16 and 31 over 0.2 to 0.5 V of vctrl."""

import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bowriq import mismatch, model, ngspice, pump  # noqa: E402
from bowriq.ngspice import SimulationError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# The whole run takes the first 10 seeds, `--sweep` all 30
SEEDS = tuple(range(1, 11))
SWEEP_SEEDS = tuple(range(1, 31))
CODES = (0, 16, 31)
LEVELS = (0.2, 0.3, 0.4, 0.5)
ICP_R1_CODE = 16
WORKERS = 2
CELLS = ("bias", "cp", "cp_amp", "cp_amp_ea1")

# A renamed copy of the amplifier takes EA1's place, so that the two amplifiers can be told apart in
# the netlist.
EA1_CELL = "cp_amp_ea1"

# The edges' switching charge depends on the seed (switch against dummy), so every run pulses both
# widths and the current is the charge difference over the width difference.
WIDTHS = (60e-12, 180e-12)
EDGE = pump.EDGE
LEAD = 0.25e-9
SAMPLE = 5e-9

# The pump keeps delivering charge for tens of ns after a pulse: nominal at icp 31 and 0.5 V read -1.49%
# over 1.5 ns, -1.14% over 5 ns and -0.80% over 20 ns, then -0.94% from 95 to 950 ns. Each window runs
# almost to the next pulse, and every window has the same length, so a static current cancels in the
# difference of long and short pulses.
WINDOW = 95e-9

# A seed whose amplifier loop rings or oscillates shows as ripple of dump against vctrl or ea1_out over
# the quiet time before a point's pulses. 2 mV is about ten times the ripple of a typical seed at tt
# (0.05 to 0.3 mV), and the run without mismatch shows under 0.1 mV.
QUIET = 100e-9
RIPPLE_LIMIT = 2e-3

# EA1 slews its output at about 0.1 V/us, so a level step takes about 1.3 us to settle at tt.
# After a pulse EA2 recovers within about 50 ns. Doubling all three moved no point by more than
# 0.033 points of mismatch (nominal run at tt).
LEVEL_STEP = 50e-9
LEVEL_SETTLE = 1.5e-6
CODE_SETTLE = 0.3e-6
GAP = 0.1e-6

# Gear as in the model bench's pump runs. Between pulses the circuit is quiet, so the step may grow
# to 20 ns; the step control still takes about 1 ps steps through every edge.
OPTIONS = pump.OPTIONS
MAX_STEP = 20e-9

# At ff a ringing seed stopped the 20 ns run with "timestep too small" at the kit inverter's internal
# drain node. Such a run is repeated once with a 1 ns limit, and the output names it.
RETRY_STEP = 1e-9

PROBES = ("i(vvctrl)", "v(vctrl)", "v(dump)", "v(ea1_out)")

# EA2's loop gain, broken by a series source at its output with EA1's loop closed. Crossovers lie under
# 120 MHz. Above about 1 GHz the series source reads the capacitive divider of EA2's output and the UP
# gates (up to +6 dB at 3 GHz, tt, doubled wires), not the loop, so the sweep stops at 500 MHz.
LOOP_CODES = (0, 16, 31)
LOOP_LEVELS = (0.2, 0.5)
LOOP_SWEEP = "dec 20 1k 500meg"
MIN_SETTLED = 4


# Run plan

def points():
    """(code, level) in the order a run visits them: up the levels, sweeping the codes to and fro."""
    order = []
    for index, level in enumerate(LEVELS):
        codes = CODES if index % 2 == 0 else CODES[::-1]
        order += [(code, level) for code in codes]
    return order


def schedule(order=None, level_settle=LEVEL_SETTLE, code_settle=CODE_SETTLE, gap=GAP):
    """Timing of one run. For each point: its code and level, the window in which the amplifiers are
    sampled, and four pulses (UP short, DN short, UP long, DN long) as (kind, width, rise, window start,
    window stop). A code changes, and a level starts to ramp, where the point before ends."""
    plan, end = [], 0.0
    for code, level in order or points():
        if plan and level != plan[-1]["level"]:
            start = end + LEVEL_STEP + level_settle
        else:
            start = end + code_settle
        entry = {"code": code, "level": level, "sample": (start - LEAD - SAMPLE, start - LEAD), "pulses": []}
        rise = start
        for width in WIDTHS:
            for kind in ("up", "dn"):
                entry["pulses"].append((kind, width, rise, rise - LEAD, rise - LEAD + WINDOW))
                rise += gap
        entry["end"] = end = rise
        plan.append(entry)
    return plan


# Deck

def code_changes(plan, bit):
    changes = [(0.0, (plan[0]["code"] >> bit) & 1)]
    for before, entry in zip(plan, plan[1:]):
        if (entry["code"] >> bit) & 1 != (before["code"] >> bit) & 1:
            changes.append((before["end"], (entry["code"] >> bit) & 1))
    return changes


def pulse_changes(plan, kind, inverted):
    changes = [(0.0, int(inverted))]
    for entry in plan:
        for which, width, rise, _, _ in entry["pulses"]:
            if which == kind:
                changes += [(rise, int(not inverted)), (rise + width, int(inverted))]
    return changes


def level_source(plan):
    corners = [(0.0, plan[0]["level"])]
    for before, entry in zip(plan, plan[1:]):
        if entry["level"] != before["level"]:
            corners += [(before["end"], before["level"]), (before["end"] + LEVEL_STEP, entry["level"])]
    pwl = " ".join(f"{at:.9e} {volts:.6g}" for at, volts in corners)
    return f"Vvctrl vctrl 0 PWL({pwl})\n"


def rename_cell(line, name):
    """An X card with its subcircuit renamed, parameters kept."""
    fields = line.split()
    index = max(position for position, field in enumerate(fields) if "=" not in field)
    return " ".join(fields[:index] + [name] + fields[index + 1:])


def placement():
    """The bias, pump and both amplifiers as the pll places them, with the routed wire on their nets."""
    kept, wires = pump.pump_blocks()
    kept = [rename_cell(line, EA1_CELL) if line.split()[0].lower() == "xea1" else line for line in kept]
    if not any(pump.cell(line) == EA1_CELL for line in kept):
        raise SimulationError("the pll places no Xea1")
    return kept, wires


def netlist(where, folder, cells):
    """The corner's netlist with a renamed copy of the amplifier for EA1 and mismatch on the given cells."""
    text = Path(where["netlist"]).read_text()
    found = re.search(r"(?ims)^\.subckt\s+cp_amp\b.*?^\.ends\b[^\n]*", text)
    if found is None:
        raise SimulationError("the corner's netlist has no cp_amp")
    copy = re.sub(r"(?i)^\.subckt\s+cp_amp\b", f".subckt {EA1_CELL}", found[0])
    copy = re.sub(r"(?im)^\.ends\b.*$", f".ends {EA1_CELL}", copy)
    text += "\n" + copy + "\n"
    if cells:
        text = mismatch.apply(text, cells)
    path = Path(folder) / ("mismatch.spice" if cells else "nominal.spice")
    path.write_text(text)
    return path


def circuit(where, plan, netlist_path, seed):
    vdd = where["vdd"]
    if seed is None:
        text = f'* BOWRIQ pump without mismatch\n.include "{where["header"]}"\n.include "{netlist_path}"\n'
    else:
        text = mismatch.head(where, netlist_path, seed, "BOWRIQ pump")
    text += "\n* Supplies, the IP's own and the drivers'\nVdd vdd 0 {vdd}\nVss vss 0 0\nVdrive drive 0 {vdd}\n"
    text += "\n* Control voltage held by the bench\n" + level_source(plan)
    text += "\n* Pump switches through kit inverters\n"
    for kind in ("up", "dn"):
        text += pump.pin_driver(kind, pulse_changes(plan, kind, False), vdd)
        text += pump.pin_driver(kind + "b", pulse_changes(plan, kind, True), vdd)
    text += "\n* Trim code through kit inverters\n"
    text += "".join(pump.pin_driver(f"icp{bit}", code_changes(plan, bit), vdd) for bit in range(5))
    text += "Xtie_enable 0 vdd enable TIEHIx1_ASAP7_75t_R\n"
    kept, wires = placement()
    text += "\n* Blocks as the pll places them\n" + "\n".join(kept) + "\n" + "\n".join(wires) + "\n"
    return text


def analysis(plan, max_step=MAX_STEP):
    return (f"\n.options {OPTIONS}\n.tran 1p {plan[-1]['end']:.9e} 0 {max_step:.1e}\n"
            ".control\nrun\nwrdata pump.txt " + " ".join(PROBES) + "\n.endc\n.end\n")


# EA2 loop gain

def static_circuit(where, netlist_path, seed, code, level, broken):
    """Bias, pump and amplifiers at rest at one code and control voltage, every switch steering to dump.
    With broken, a series source sits between EA2's output (vbp_amp) and the UP gate line."""
    vdd = where["vdd"]
    if seed is None:
        text = f'* BOWRIQ pump loop without mismatch\n.include "{where["header"]}"\n.include "{netlist_path}"\n'
    else:
        text = mismatch.head(where, netlist_path, seed, "BOWRIQ pump loop")
    text += f"\n* Supplies, the IP's own and the drivers'\nVdd vdd 0 {vdd}\nVss vss 0 0\nVdrive drive 0 {vdd}\n"
    text += f"\n* Control voltage held by the bench\nVvctrl vctrl 0 {level:.6g}\n"
    text += "\n* Switches and trim code through kit inverters\n"
    for pin, high in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)):
        text += pump.pin_driver(pin, [(0.0, high)], vdd)
    text += "".join(pump.pin_driver(f"icp{bit}", [(0.0, (code >> bit) & 1)], vdd) for bit in range(5))
    text += "Xtie_enable 0 vdd enable TIEHIx1_ASAP7_75t_R\n"
    kept, wires = placement()
    if broken:
        kept = [break_output(line) if line.split()[0].lower() == "xea2" else line for line in kept]
        text += "\n* Loop broken at EA2's output\nVloop vbp_up vbp_amp 0 AC 1\n"
    text += "\n* Blocks as the pll places them\n" + "\n".join(kept) + "\n" + "\n".join(wires) + "\n"
    return text


def break_output(line):
    """Xea2's card with its output (the fifth port of cp_amp) renamed vbp_amp."""
    fields = line.split()
    if len(fields) < 8 or pump.cell(line) != "cp_amp" or fields[5] != "vbp_up":
        raise SimulationError(f"Xea2 is placed as '{line}', not with its output on vbp_up")
    fields[5] = "vbp_amp"
    return " ".join(fields)


def loop_analysis():
    return (f"\n.ac {LOOP_SWEEP}\n.control\nrun\nlet gain = -v(vbp_amp)/v(vbp_up)\n"
            "wrdata loop.txt real(gain) imag(gain)\n.endc\n.end\n")


def phase_margin(freq, gain):
    """Crossover frequency and phase margin (degrees) of a loop gain given as complex values over
    frequency. With more than one crossing of unity gain the least margin is taken. A loop that never
    crosses, starts below unity, still has gain at the top of the sweep or has positive feedback at the
    bottom of the sweep raises."""
    freq, gain = np.asarray(freq, dtype=float), np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or gain.shape != freq.shape or len(freq) < 2 or not np.all(np.isfinite(gain)):
        raise SimulationError("the loop gain record is empty or holds NaN")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise SimulationError(f"the loop gain is {20 * np.log10(magnitude[0]):.1f} dB at {freq[0]:.3g} Hz, "
                              "so it has no crossover")
    if magnitude[-1] >= 1:
        raise SimulationError(f"the loop gain is still {20 * np.log10(magnitude[-1]):.1f} dB at {freq[-1]:.3g} Hz")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) >= 90:
        raise SimulationError(f"the loop gain's phase is {phase[0]:.0f} deg at {freq[0]:.3g} Hz: positive feedback")
    level = np.log(magnitude)
    found = []
    for index in np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:])):
        share = level[index] / (level[index] - level[index + 1])
        crossing = np.exp(np.log(freq[index]) + share * (np.log(freq[index + 1]) - np.log(freq[index])))
        found.append((180 + phase[index] + share * (phase[index + 1] - phase[index]), float(crossing)))
    margin, crossing = min(found)
    return float(crossing), float(margin)


def loop_gain(where, netlist_path, seed, code, level, start, folder):
    folder.mkdir(parents=True, exist_ok=True)
    nodes = dict(start) | {"vbp_amp": start["vbp_up"]}
    deck = static_circuit(where, netlist_path, seed, code, level, True) + ngspice.nodeset(nodes)
    ngspice.run(deck + loop_analysis(), folder, "loop")
    data = ngspice.read_table(folder / "loop.txt", 2)
    crossing, margin = phase_margin(data[:, 0], data[:, 1] + 1j * data[:, 3])
    return {"crossover": crossing, "margin": margin}


# Measurement

def pulse_currents(record_time, current, entry):
    """UP and DN current of one point: the charge difference of its long and short pulses into vctrl,
    over the width difference. Both come out positive for a working pump."""
    charges = {}
    for kind, width, _, start, stop in entry["pulses"]:
        charges[kind, width] = pump.charge(record_time, current, start, stop)
    if sorted(charges) != sorted((kind, width) for kind in ("up", "dn") for width in WIDTHS):
        raise SimulationError(f"the point at icp {entry['code']}, {entry['level']} V lacks a pulse")
    short, long = WIDTHS
    up = (charges["up", long] - charges["up", short]) / (long - short)
    dn = -(charges["dn", long] - charges["dn", short]) / (long - short)
    return up, dn


def window_mean(record_time, values, start, stop):
    return pump.charge(record_time, values, start, stop) / (stop - start)


def ripple(record_time, values, start, stop):
    """Peak-to-peak of values from start to stop, with the ends interpolated."""
    if start < record_time[0] or stop > record_time[-1]:
        raise SimulationError(f"the record covers {record_time[0]:.4g} to {record_time[-1]:.4g} s, "
                              f"not {start:.4g} to {stop:.4g} s")
    inside = (record_time > start) & (record_time < stop)
    found = np.concatenate([np.interp([start, stop], record_time, values), values[inside]])
    return float(np.ptp(found))


def mismatch_pct(up, dn):
    """UP minus DN over their mean, in %."""
    if not (up > 0 and dn > 0):
        raise SimulationError(f"UP {up:.4g} A and DN {dn:.4g} A must both be positive")
    return 200 * (up - dn) / (up + dn)


def spread(values):
    """Mean, sigma, the value of largest magnitude, and abs(mean) + 3 sigma of one point's seeds."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise SimulationError(f"a spread needs two or more finite values, not {values!r}")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    worst = int(np.argmax(np.abs(values)))
    return {"mean": mean, "sigma": sigma, "worst": float(values[worst]), "worst_index": worst,
            "bound": abs(mean) + 3 * sigma}


def worst_point(table):
    """The point whose larger of abs(worst seed) and abs(mean) + 3 sigma is largest, and that value."""
    if not table:
        raise SimulationError("no points to judge")
    found = {point: max(abs(item["worst"]), item["bound"]) for point, item in table.items()}
    point = max(found, key=found.get)
    return point, found[point]


def pieces(total, offset, sense):
    """Split one point's mismatch over the seeds by cause, all in %: a least-squares fit of the mismatch
    on EA1's offset (mV) and EA2's sense error (% of the current), and the rest, which is the sources,
    switches and bias. Returns the fit's slopes and each piece's 3 sigma."""
    total, offset, sense = (np.asarray(values, dtype=float) for values in (total, offset, sense))
    if not (total.shape == offset.shape == sense.shape) or total.ndim != 1 or len(total) < 4:
        raise SimulationError("the fit needs four or more seeds with every reading")
    design = np.column_stack([np.ones_like(offset), offset, sense])
    (_, per_mv, per_sense), *_ = np.linalg.lstsq(design, total, rcond=None)
    rest = total - design @ np.array([0.0, per_mv, per_sense])
    return {"per_mv": float(per_mv), "per_sense": float(per_sense),
            "ea1": 3 * abs(per_mv) * float(np.std(offset, ddof=1)),
            "ea2": 3 * abs(per_sense) * float(np.std(sense, ddof=1)),
            "sources": 3 * float(np.std(rest, ddof=1))}


def resistor(text, cell, name, res_scale):
    """Value in ohms of a resistor of a subcircuit, from a netlist's text."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?$(.*?)^\.ends\b", text)
    if body is None:
        raise SimulationError(f"the netlist has no subcircuit {cell}")
    found = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+(\S+)", body[1])
    if found is None:
        raise SimulationError(f"{cell} has no resistor {name}")
    return model._spice_value(found[1], {"res_scale": res_scale})


def sense_resistance(text, code, res_scale):
    """EA1's sense resistance at a trim code: Rsense in parallel with Rsense0 to Rsense4 for the bits that
    are set. The switches' on-resistance is left out."""
    conductance = 1 / resistor(text, "cp", "Rsense", res_scale)
    for bit in range(5):
        if (code >> bit) & 1:
            conductance += 1 / resistor(text, "cp", f"Rsense{bit}", res_scale)
    return 1 / conductance


# Runs

def simulate(where, plan, netlist_path, seed, start, folder):
    """One run: the amplifiers' readings and the currents at every point of the plan."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = circuit(where, plan, netlist_path, seed) + ngspice.nodeset(start)
    retried = False
    try:
        ngspice.run(deck + analysis(plan), folder, "pump")
    except SimulationError:
        log = folder / "pump.log"
        if not (log.exists() and "timestep too small" in log.read_text().lower()):
            raise
        log.rename(folder / "pump_first.log")
        ngspice.run(deck + analysis(plan, RETRY_STEP), folder, "pump")
        retried = True
    data = ngspice.read_table(folder / "pump.txt", len(PROBES))
    ngspice.check_end(data, plan[-1]["end"], f"{folder.name}/pump")
    data = ngspice.distinct(data)
    record_time = data[:, 0]
    record = {probe: data[:, 2 * index + 1] for index, probe in enumerate(PROBES)}
    pump.check_record(record_time, record["i(vvctrl)"])

    found = {}
    for entry in plan:
        up, dn = pulse_currents(record_time, record["i(vvctrl)"], entry)
        found[entry["code"], entry["level"]] = {
            "up": up, "dn": dn, "mismatch": mismatch_pct(up, dn),
            "offset": window_mean(record_time, record["v(dump)"] - record["v(vctrl)"], *entry["sample"]),
            "sense": window_mean(record_time, record["v(dump)"] - record["v(ea1_out)"], *entry["sample"]),
            "ripple": max(ripple(record_time, record["v(dump)"] - record[reference],
                                 entry["sample"][1] - QUIET, entry["sample"][1]) for reference in ("v(vctrl)", "v(ea1_out)")),
            "retried": retried,
        }
    return found


def loop_points():
    return [(code, level) for code in LOOP_CODES for level in LOOP_LEVELS]


def unstable(run, margins):
    """A run whose amplifiers ripple before any point's pulses, or whose EA2 loop has no margin at any point."""
    return any(item["ripple"] > RIPPLE_LIMIT for item in run.values()) or any(
        item["margin"] <= 0 for item in margins.values())


def main(seeds):
    began = time.monotonic()
    where = ngspice.corner()
    folder = where["folder"]
    plan = schedule()

    # Every run starts its own operating point from the settled nodes of the run without mismatch
    nominal_netlist = netlist(where, folder, ())
    seeded_netlist = netlist(where, folder, CELLS)
    start = ngspice.settled_nodes(circuit(where, plan, nominal_netlist, None), folder, "pump_op", where["temp"],
                                  settle=20e-9)
    rest = {point: ngspice.settled_nodes(static_circuit(where, nominal_netlist, None, *point, False), folder,
                                         f"loop_op_{point[0]}_{round(point[1] * 1000)}", where["temp"])
            for point in loop_points()}

    names = (None,) + tuple(seeds)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        settling = pool.submit(pump.startup, where, folder / "startup")
        loops = {(name, point): pool.submit(loop_gain, where, seeded_netlist if name else nominal_netlist, name,
                                            *point, rest[point],
                                            folder / f"loop_{name or 'nominal'}_{point[0]}_{round(point[1] * 1000)}")
                 for name in names for point in loop_points()}
        transients = {name: pool.submit(simulate, where, plan, seeded_netlist if name else nominal_netlist, name,
                                        start, folder / (f"seed{name:02d}" if name else "nominal"))
                      for name in names}
        started = settling.result()
        margins = {name: {point: loops[name, point].result() for point in loop_points()} for name in names}
        runs = {name: future.result() for name, future in transients.items()}

    seeded_text = Path(seeded_netlist).read_text()
    r_sense = {code: sense_resistance(seeded_text, code, where["res_scale"]) for code in CODES}
    r1 = model.Filter.from_netlist(ROOT / "spice" / "lf.sp", where["res_scale"], where["cap_scale"]).r1
    nominal = runs[None]

    print("form: schematic; bias, pump and both amplifiers as the pll places them with routed wire loads, vctrl "
          "held by a source, up/upb/dn/dnb from PWL sources through kit inverters; one transient a seed steps "
          f"vctrl over {', '.join(f'{level:g}' for level in LEVELS)} V and icp over "
          f"{', '.join(str(code) for code in CODES)}, settles the amplifiers, then gives UP-only and DN-only "
          f"pulses of {WIDTHS[0] * 1e12:.0f} and {WIDTHS[1] * 1e12:.0f} ps, {GAP * 1e9:.0f} ns apart; each "
          "current is the difference of the two pulses' charges into vctrl over the difference of their widths, "
          f"each charge taken over {WINDOW * 1e9:g} ns from {LEAD * 1e9:g} ns before the pulse, so the edges' "
          "switching charge and any static current cancel")
    print(f"mismatch: delvtrand with sigma 10 mV/sqrt(nfin) on every FinFET of {', '.join(CELLS)} "
          f"(EA1 is the renamed copy {EA1_CELL}), seeds {seeds[0]} to {seeds[-1]}")
    print(f"seeds = {len(seeds)}")
    print(f"seed_first = {seeds[0]}")
    print(f"seed_last = {seeds[-1]}")
    print(f"sigma_one_fin_mv = {mismatch.SIGMA_ONE_FIN * 1e3:g}")

    # Start from enable
    print(f"\nstart: bias, pump and amplifiers from enable at icp {pump.START_CODE}, vctrl {pump.START_LEVEL} V, "
          "no pulses; settled when dump - vctrl and dump - ea1_out each stay within "
          f"{pump.SETTLED * 1e3:g} mV of their settled values")
    print(f"settle_us = {started['settle_s'] * 1e6:.3f}")
    print(f"settled_offset_mv = {started['offset_v'] * 1e3:.3f}")
    print(f"settled_sense_mv = {started['sense_v'] * 1e3:.3f}")

    # EA2 loop
    print(f"\nEA2 loop gain: .ac {LOOP_SWEEP} with a series source at EA2's output and EA1's loop closed, "
          "UP and DN steering to dump; margin read where the gain crosses unity")
    print("point              nominal deg  at MHz  least deg  seed  at MHz")
    for point in loop_points():
        least = min(seeds, key=lambda name: margins[name][point]["margin"])
        print(f"icp {point[0]:2d} at {point[1]:.2f} V  {margins[None][point]['margin']:11.1f}  "
              f"{margins[None][point]['crossover'] / 1e6:6.1f}  {margins[least][point]['margin']:9.1f}  "
              f"{least:4d}  {margins[least][point]['crossover'] / 1e6:6.1f}")
    worst_name, worst_loop = min(((name, point) for name in names for point in loop_points()),
                                 key=lambda key: margins[key[0]][key[1]]["margin"])
    worst_margin = margins[worst_name][worst_loop]
    print(f"least margin: {'seed ' + str(worst_name) if worst_name else 'nominal'} at icp {worst_loop[0]}, "
          f"{worst_loop[1]:.2f} V, crossover {worst_margin['crossover'] / 1e6:.1f} MHz")
    print(f"ea2_phase_margin_deg = {worst_margin['margin']:.1f}")
    print(f"ea2_crossover_mhz = {worst_margin['crossover'] / 1e6:.1f}")

    # Stability of every run
    print(f"\nunstable: EA2's margin at or below 0 deg at any loop point, or ripple of dump against vctrl or "
          f"ea1_out above {RIPPLE_LIMIT * 1e3:.0f} mV over the {QUIET * 1e9:.0f} ns before any point's pulses")
    for name in names:
        for point, item in runs[name].items():
            if item["ripple"] > RIPPLE_LIMIT:
                print(f"  {'seed ' + str(name) if name else 'nominal'} at icp {point[0]}, {point[1]:.2f} V: ripple "
                      f"{item['ripple'] * 1e3:.1f} mV")
        for point, item in margins[name].items():
            if item["margin"] <= 0:
                print(f"  {'seed ' + str(name) if name else 'nominal'} at icp {point[0]}, {point[1]:.2f} V: margin "
                      f"{item['margin']:.1f} deg")
    settled = [name for name in seeds if not unstable(runs[name], margins[name])]
    print(f"unstable_seeds = {len(seeds) - len(settled)}")
    print(f"settled_seeds = {len(settled)}")
    retried = [str(name or "nominal") for name in names if runs[name][points()[0]]["retried"]]
    print(f"rerun with a {RETRY_STEP * 1e9:g} ns step limit after timestep too small: "
          + (", ".join(retried) if retried else "none"))
    print(f"rerun_seeds = {len(retried)}")
    if unstable(nominal, margins[None]):
        raise SimulationError("the run without mismatch is itself unstable, so no figure is taken from it")
    if len(settled) < MIN_SETTLED:
        raise SimulationError(f"only {len(settled)} of {len(seeds)} seeds settled, fewer than {MIN_SETTLED}, "
                              "so mismatch_pct is not taken")

    # Mismatch over the settled seeds, with its pieces
    print("\npieces: from the same runs, EA1's offset is dump minus vctrl and EA2's sense error is dump minus "
          "ea1_out over the code's sense resistance, both sampled before the pulses; at each point the mismatch "
          "of the settled seeds is fitted to both, and the sources piece is what the fit leaves (sources, "
          "switches, bias)")
    table, split = {}, {}
    for point in points():
        code = point[0]
        rows = [runs[name][point] for name in settled]
        table[point] = spread([row["mismatch"] for row in rows])
        total = [row["mismatch"] for row in rows]
        offset = [1e3 * row["offset"] for row in rows]
        sense = [100 * row["sense"] / r_sense[code] / ((row["up"] + row["dn"]) / 2) for row in rows]
        split[point] = pieces(total, offset, sense) | {"offset": spread(offset), "sense": spread(sense)}
    worst, figure = worst_point(table)

    print("\npoint              mean %  sigma %  worst %  seed  |mean|+3s %  nominal %  EA1 mV sigma  "
          "EA2 % sigma  3s: sources  EA1  EA2")
    for (code, level), item in table.items():
        parts = split[code, level]
        print(f"icp {code:2d} at {level:.2f} V  {item['mean']:+7.3f}  {item['sigma']:7.3f}  {item['worst']:+7.3f}  "
              f"{settled[item['worst_index']]:4d}  {item['bound']:11.3f}  {nominal[code, level]['mismatch']:+9.3f}  "
              f"{parts['offset']['sigma']:12.3f}  {parts['sense']['sigma']:11.3f}  {parts['sources']:11.3f}  "
              f"{parts['ea1']:4.2f}  {parts['ea2']:4.2f}")

    code, level = worst
    parts = split[worst]
    print(f"\nworst point: icp {code} at {level:.2f} V")
    print(f"mismatch_pct = {figure:.3f}")
    print(f"mismatch_mean_pct = {table[worst]['mean']:.3f}")
    print(f"mismatch_sigma_pct = {table[worst]['sigma']:.3f}")
    print(f"mismatch_worst_seed_pct = {table[worst]['worst']:.3f}")
    print(f"mismatch_nominal_pct = {nominal[worst]['mismatch']:.3f}")
    print(f"sources_3sigma_pct = {parts['sources']:.3f}")
    print(f"ea1_3sigma_pct = {parts['ea1']:.3f}")
    print(f"ea2_3sigma_pct = {parts['ea2']:.3f}")
    print(f"ea1_slope_pct_per_mv = {parts['per_mv']:.3f}")
    print(f"ea2_slope = {parts['per_sense']:.3f}")
    print(f"ea1_offset_sigma_mv = {max(item['offset']['sigma'] for item in split.values()):.3f}")
    print(f"ea2_sense_sigma_pct = {max(item['sense']['sigma'] for item in split.values()):.3f}")

    # Icp times R1 from the run without mismatch, at the mid code and averaged over the levels
    for code in CODES:
        current = np.mean([(nominal[code, level]["up"] + nominal[code, level]["dn"]) / 2 for level in LEVELS])
        print(f"icp{code}_ua = {current * 1e6:.3f}")
        if code == ICP_R1_CODE:
            icp_r1 = current * r1
    print(f"r1_kohm = {r1 / 1e3:.3f}")
    print(f"icp_r1_v = {icp_r1:.4f}")

    print(f"bench_seconds = {time.monotonic() - began:.0f}")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main(SWEEP_SEEDS if "--sweep" in sys.argv[1:] else SEEDS)
    except (SimulationError, ValueError) as failure:
        print(f"pump bench: {failure}", file=sys.stderr)
        sys.exit(1)
