#!/usr/bin/env python3
"""Closed loop at N = 16: calibration on transistors, a settling run, then ten-plus cycles on transistors alone."""

import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bowriq import measure, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 400e6
T_REF = 1 / F_REF
RATIO = 16
DIVIDE = RATIO // 2
NDIV = DIVIDE - 6
F_TARGET = RATIO * F_REF
ICP_UNIT = 1.25e-6
ICP_NOMINAL = 40e-6
KVCO_NOMINAL = 2.5e9
EDGE = 10e-12

# Settling run
PRESET_CYCLES = 16
SETTLE_CYCLES = 140
STEP_CYCLE = 4
PHASE_STEP = 50e-12
LAST_CYCLES = 20

# Transistor run
START = 4.6e-9
LOCKED_CYCLES = 4
CHECK_CYCLES = 6
CHECK_STEP = 25e-12

CLOCK_BLOCKS = ("ring", "div2", "divn", "divn_load", "clkbuf")
PHASES = ("i", "q", "ib", "qb")


def tap_volts(tap, vdd):
    return (2 + 3 * tap / 15) / 7 * vdd


def nearest_tap(volts, vdd):
    return int(np.clip(round((volts / vdd * 7 - 2) * 5), 0, 15))


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


# Deck pieces

def reference(edges, vdd):
    """Rising edges at the given times, from a PWL source through a kit inverter."""
    if not len(edges):
        text = f"Vref ref_n 0 {vdd}\n"
    else:
        points = [(0.0, vdd)]
        for edge in edges:
            points += [(edge - EDGE / 2, vdd), (edge + EDGE / 2, 0.0),
                       (edge + T_REF / 2 - EDGE / 2, 0.0), (edge + T_REF / 2 + EDGE / 2, vdd)]
        text = "Vref ref_n 0 PWL(" + " ".join(f"{at:.6e} {level:.4g}" for at, level in points) + ")\n"
    return "* Reference through a kit inverter\n" + text + "Xref_drive 0 drive ref_n ref INVx2_ASAP7_75t_R\n"


def falling(node, at, vdd):
    """A control input that is high until the given time, driven through a kit inverter."""
    return (f"V{node} {node}_n 0 PWL(0 0 {at - EDGE / 2:.6e} 0 {at + EDGE / 2:.6e} {vdd})\n"
            f"X{node}_drive 0 drive {node}_n {node} INVx2_ASAP7_75t_R\n")


def ties(codes):
    """Static codes through kit tie cells on the IP's own supply."""
    lines = ["* Static codes"]
    for node, level in codes.items():
        cell = "TIEHIx1_ASAP7_75t_R" if level else "TIELOx1_ASAP7_75t_R"
        lines.append(f"Xtie_{node} 0 vdd {node} {cell}")
    return "\n".join(lines) + "\n"


def codes(band, icp, tap):
    found = {f"band{index}": bit for index, bit in enumerate(bits(band, 4))}
    found |= {f"icp{index}": bit for index, bit in enumerate(bits(icp, 5))}
    found |= {f"ndiv{index}": bit for index, bit in enumerate(bits(NDIV, 2))}
    found |= {f"tap{index}": bit for index, bit in enumerate(bits(tap, 4))}
    found["enable"] = 1
    return found


def pll_ports():
    text = (ROOT / "spice" / "pll.sp").read_text().replace("\n+", " ")
    return re.search(r"(?m)^\.subckt pll (.*)$", text)[1].split()


def head(where):
    text = "* BOWRIQ loop\n" + ngspice.includes(where)
    return text + "\n* Supplies, the IP's own and the drivers'\nVdd vdd 0 {vdd}\nVdrive drive 0 {vdd}\n\n"


def transistor_deck(where, band, icp, tap, ref_edges, preset_until, hold_until, start):
    """The whole pll on transistors, each sampling clock loaded by 20 fF, started from the given node voltages.

    ngspice finds no operating point with the counter's dynamic nodes in the circuit, so the run starts with
    uic from the operating point of the rest of the pll, and the ring and dividers start from rest.
    """
    vdd = where["vdd"]
    static = codes(band, icp, tap)
    text = head(where)
    text += f'.include "{ROOT / "spice" / "ring.sp"}"\n.include "{ROOT / "spice" / "pll.sp"}"\n\n'
    text += reference(ref_edges, vdd) + "\n"
    if preset_until is None:
        static["preset_en"] = 0
    else:
        text += falling("preset_en", preset_until, vdd)
    text += falling("div_hold", hold_until, vdd) + "\n" + ties(static) + "\n"
    text += "Xpll vdd 0 " + " ".join(pll_ports()[2:]) + " pll\n"
    text += "".join(f"Cadc_{phase} clk_{phase} 0 20f\n" for phase in PHASES) + "\n"
    start = start | {"xpll.ck": 0.0, "xpll.ckb": vdd}
    return text + "".join(f".ic v({node})={volts:.6g}\n" for node, volts in start.items())


def settling_top():
    """pll.sp with the ring, the dividers and the buffers taken out, for the behavioural model to stand in."""
    text = (ROOT / "spice" / "pll.sp").read_text().replace("\n+", " ")
    body = re.search(r"(?ms)^\.subckt pll .*?^\.ends", text)[0].split("\n")[1:-1]
    cards = [line.strip() for line in body if line.strip() and not line.startswith("*")]
    kept = [line for line in cards if not (line[0] in "xX" and line.split()[-1] in CLOCK_BLOCKS)]
    used = " ".join(line for line in kept if line[0] not in "cC")
    kept = [line for line in kept if not (line[0] in "cC" and f" {line.split()[1]} " not in f" {used} ")]
    ports = [port for port in pll_ports() if not port.startswith("clk_")]
    kept.append("Xclock vtune div_hold fb vss ring_divider_model")
    return "\n".join([".subckt pll_settle " + " ".join(ports), *kept, ".ends pll_settle"]) + "\n"


def ring_divider_model(where, fit, hold_fall):
    """The ring divided by N, as the slip of the feedback phase against the reference grid.

    The frequency is the quadratic through the three calibration points of this corner. Slip holds at zero
    while div_hold is high; the first edge comes one reference period plus the measured latency after release.
    """
    vdd = where["vdd"]
    centre, coefficients, latency = fit["centre"], fit["coefficients"], fit["latency"]
    align = hold_fall + T_REF + latency
    frequency = (f"({coefficients[2]:.9e} + {coefficients[1]:.9e}*(v(vtune)-{centre:.6f})"
                 f" + {coefficients[0]:.9e}*(v(vtune)-{centre:.6f})^2)")
    running = f"0.5*(1 + tanh(200*({vdd / 2:.4f} - v(hold))))"
    return f"""
.subckt ring_divider_model vtune hold fb vss
Bslip vss slip I='{running} * ({frequency}/{RATIO} - {F_REF:.6e}) - (1 - {running}) * v(slip) * 1e10'
Cslip slip vss 1
Bfb edge vss V='{vdd:.4f} * {running} * 0.5*(1 + tanh(1e13*(time - {align - T_REF / 4:.6e})))
+ * 0.5*(1 + tanh(40*sin(2*3.14159265358979*({F_REF:.6e}*(time - {align:.6e}) + v(slip)))))'
Rfb edge fb 300
.ends ring_divider_model
"""


def settling_deck(where, cal, ref_edges, release, stop, start=None):
    vdd = where["vdd"]
    text = head(where) + settling_top() + ring_divider_model(where, cal, release) + "\n"
    text += reference(ref_edges, vdd) + "\n"
    text += falling("preset_en", release, vdd) + falling("div_hold", release, vdd) + "\n"
    text += ties(codes(cal["band"], cal["icp"], cal["tap"])) + "\n"
    ports = [port for port in pll_ports() if not port.startswith("clk_")]
    text += "Xpll vdd 0 " + " ".join(ports[2:]) + " pll_settle\n"
    text += ".ic v(xpll.xclock.slip)=0"
    if start is not None:
        text += "".join(f" v(xpll.{node})={start:.4f}" for node in ("vctrl", "vc1", "vtune"))
    # With the default truncation tolerance the step grows past a reference edge and Newton fails there.
    text += f"\n.options trtol=1\n.tran 1p {stop:.6e} 0 20p\n"
    return text


def operating_point(where, cal, tap, preset, filter_volts, name):
    """Every node voltage of the pll without its clock blocks, with the filter held at the given voltage."""
    vdd = where["vdd"]
    text = head(where) + settling_top() + ring_divider_model(where, cal, 1.0) + "\n" + reference([], vdd) + "\n"
    text += falling("div_hold", 1.0, vdd)
    static = codes(cal["band"], cal["icp"], tap)
    if preset:
        text += falling("preset_en", 1.0, vdd)
    else:
        static["preset_en"] = 0
    text += "\n" + ties(static) + "\n"
    ports = [port for port in pll_ports() if not port.startswith("clk_")]
    text += "Xpll vdd 0 " + " ".join(ports[2:]) + " pll_settle\n"
    text += ".ic" + "".join(f" v(xpll.{node})={filter_volts:.6f}" for node in ("vctrl", "vc1", "vtune")) + "\n"
    text += ".control\nop\nprint all\n.endc\n.end\n"
    log = ngspice.run(text, where["folder"], name)
    nodes = {found[1]: float(found[2]) for found in re.finditer(r"(?m)^(xpll\.[^\s#]+) = (\S+)$", log)}
    nodes = {node: volts for node, volts in nodes.items() if not node.startswith("xpll.xclock.")}
    if len(nodes) < 50:
        raise ngspice.SimulationError(f"{name}: the operating point gave {len(nodes)} node voltages")
    return nodes


# Calibration on transistors

def open_loop(where, start, band, tap, name, hold_until=1.0, stop=3e-9):
    """The ring at a preset tap inside the whole pll, the detector held in reset."""
    volts = tap_volts(tap, where["vdd"])
    start = start | {f"xpll.{node}": volts for node in ("vctrl", "vc1", "vtune")}
    text = transistor_deck(where, band, 16, tap, [], 1.0, hold_until, start)
    text += f".tran 1p {stop:.6e} 0 2p uic\n"
    text += f".control\nrun\nwrdata {name}.txt v(xpll.ck) v(fb) v(div_hold)\n.endc\n.end\n"
    ngspice.run(text, where["folder"], name)
    data = ngspice.read_table(where["folder"] / f"{name}.txt", 3)
    ngspice.check_end(data, stop, name)
    late = data[:, 0] > 1.0e-9
    return measure.frequency(data[late, 0], data[late, 1], where["vdd"] / 2), data


def calibrate(where):
    """Band by successive approximation at the mid tap and the nearer neighbour, then a fit and the pump code."""
    vdd = where["vdd"]
    measured = {}
    start = operating_point(where, {"band": 0, "icp": 16, "centre": 0.0, "coefficients": [0, 0, F_TARGET],
                                    "latency": 0.0}, 7, True, tap_volts(7, vdd), "preset_op")

    def at(band, tap=7):
        if (band, tap) not in measured:
            measured[band, tap] = open_loop(where, start, band, tap, f"ring_b{band}_t{tap}")[0]
        return measured[band, tap]

    band = 0
    for bit in (8, 4, 2, 1):
        if at(band | bit) <= F_TARGET:
            band |= bit
    if band < 15 and abs(at(band + 1) - F_TARGET) < abs(at(band) - F_TARGET):
        band += 1

    taps = (4, 7, 10)
    volts = np.array([tap_volts(tap, vdd) for tap in taps])
    frequencies = np.array([at(band, tap) for tap in taps])
    centre = volts[1]
    coefficients = np.polyfit(volts - centre, frequencies, 2)
    slope = np.polyder(np.poly1d(coefficients))
    roots = [root.real for root in (np.poly1d(coefficients) - F_TARGET).roots
             if abs(root.imag) < 1e-12 and slope(root.real) > 0]
    if not roots:
        raise ngspice.SimulationError(f"band {band} does not reach {F_TARGET:.4g} Hz: {frequencies} Hz at taps {taps}")
    offset = min(roots, key=abs)
    v_lock = centre + offset
    kvco = slope(offset)

    # Divider latency: hold released with the ring running at the lock band
    # The counter flushes only while hold is high with the ring running, for about five input cycles.
    hold_fall = 2e-9
    frequency, data = open_loop(where, start, band, 7, "latency", hold_until=hold_fall, stop=hold_fall + T_REF + 0.6e-9)
    released = measure.edge_times(data[:, 4], data[:, 5], vdd / 2, -1)
    first = measure.edge_times(data[:, 2], data[:, 3], vdd / 2)
    first = first[first > released[0]]
    if not len(first):
        raise ngspice.SimulationError("the divider gave no edge after release")
    latency = first[0] - released[0] - 2 * DIVIDE / frequency
    if not 0 < latency < T_REF / 4:
        raise ngspice.SimulationError(f"the divider's first edge came {latency * 1e12:.1f} ps after P input cycles")

    wanted = ICP_NOMINAL * KVCO_NOMINAL / kvco
    icp = int(np.clip(round(wanted / ICP_UNIT) - 16, 0, 31))
    return {"band": band, "tap": nearest_tap(v_lock, vdd), "icp": icp, "v_lock": v_lock, "kvco": kvco,
            "centre": centre, "coefficients": coefficients, "latency": latency, "measured": measured}


# The two runs

def preset_run(where, cal):
    """The ladder drives the filter from the far end of its range for the preset time (DR-7)."""
    vdd = where["vdd"]
    release = 0.5e-9 + PRESET_CYCLES * T_REF
    far = tap_volts(0 if cal["tap"] > 7 else 15, vdd)
    text = settling_deck(where, cal, [], release, release, start=far)
    text += ".control\nrun\nwrdata preset.txt v(xpll.vtune) v(xpll.vctrl) v(xpll.vc1)\n.endc\n.end\n"
    ngspice.run(text, where["folder"], "preset")
    data = ngspice.read_table(where["folder"] / "preset.txt", 3)
    ngspice.check_end(data, release, "preset")
    target = tap_volts(cal["tap"], vdd)
    return {node: (data[-1, column] - target) * 1e3 for node, column in (("vtune", 1), ("vctrl", 3), ("vc1", 5))}


def settling_run(where, cal):
    """From the preset tap, with the amplifiers settled, through release and a reference step."""
    vdd = where["vdd"]
    first = 0.5e-9
    release = first + PRESET_CYCLES * T_REF + 0.05e-9
    count = PRESET_CYCLES + SETTLE_CYCLES + 1
    nominal = first + T_REF * np.arange(count)
    edges = nominal - PHASE_STEP * (np.arange(count) >= PRESET_CYCLES + STEP_CYCLE)
    stop = nominal[-1] + T_REF / 2
    text = settling_deck(where, cal, edges, release, stop)
    text += ".control\nrun\nwrdata settle.txt v(ref) v(fb) v(xpll.vtune) v(xpll.vctrl) v(xpll.vc1)\n.endc\n.end\n"
    ngspice.run(text, where["folder"], "settle", minutes=55)
    data = ngspice.read_table(where["folder"] / "settle.txt", 5)
    ngspice.check_end(data, stop, "settle")

    time_axis = data[:, 0]
    ref = measure.edge_times(time_axis, data[:, 1], vdd / 2)
    fb = measure.edge_times(time_axis, data[:, 3], vdd / 2)
    error = measure.phase_error(ref[ref > release], fb)
    if len(error) < SETTLE_CYCLES - 10:
        raise ngspice.SimulationError(f"only {len(error)} of {SETTLE_CYCLES} reference cycles had a feedback edge")
    final = {node: data[-1, column] for node, column in (("vtune", 5), ("vctrl", 7), ("vc1", 9))}
    return {"error": error, "final": final, "time": time_axis - release, "vtune": data[:, 5]}


def transistor_run(where, cal, settled):
    """Started in lock from the settled filter, with the divider released one latency ahead of a reference edge."""
    vdd = where["vdd"]
    count = LOCKED_CYCLES + CHECK_CYCLES + 1
    edges = START + T_REF * np.arange(count) + CHECK_STEP * (np.arange(count) >= LOCKED_CYCLES)
    hold_fall = START - T_REF - cal["latency"]
    stop = edges[-1] + T_REF / 2
    start = operating_point(where, cal, cal["tap"], False, settled["final"]["vctrl"], "locked_op")
    start |= {f"xpll.{node}": volts for node, volts in settled["final"].items()}
    text = transistor_deck(where, cal["band"], cal["icp"], cal["tap"], edges, None, hold_fall, start)
    text += f".tran 1p {stop:.6e} 0 2p uic\n"
    text += ".control\nrun\nwrdata transistors.txt v(ref) v(fb) v(xpll.vtune) v(xpll.ck) i(vdd)\n"
    text += "print length(time)\n.endc\n.end\n"
    began = time.monotonic()
    log = ngspice.run(text, where["folder"], "transistors", minutes=35)
    seconds = time.monotonic() - began
    data = ngspice.read_table(where["folder"] / "transistors.txt", 5)
    ngspice.check_end(data, stop, "transistors")
    steps = float(re.search(r"length\(time\)\s*=\s*(\S+)", log)[1])

    time_axis = data[:, 0]
    ref = measure.edge_times(time_axis, data[:, 1], vdd / 2)
    fb = measure.edge_times(time_axis, data[:, 3], vdd / 2)
    ck = measure.edge_times(time_axis, data[:, 7], vdd / 2)
    error = measure.phase_error(ref, fb)
    if len(error) < count - 1:
        raise ngspice.SimulationError(f"only {len(error)} of {count} reference cycles had a feedback edge")
    counts = [np.count_nonzero((ck >= start_edge) & (ck < end_edge)) for start_edge, end_edge in zip(fb[:-1], fb[1:])]

    # Locked cycles before the step: spur and power
    window = (time_axis >= ref[0]) & (time_axis <= ref[LOCKED_CYCLES])
    spur = measure.spur_dbc(time_axis[window], data[window, 5], F_REF, cal["kvco"])
    span = time_axis[window][-1] - time_axis[window][0]
    power = vdd * np.trapezoid(-data[window, 9], time_axis[window]) / span

    stepped = error[LOCKED_CYCLES:]
    vtune_before = np.mean(data[window, 5])
    after = time_axis >= ref[-3]
    return {"error": error, "counts": counts, "spur": spur, "power": power, "stepped": stepped,
            "vtune_change": np.mean(data[after, 5]) - vtune_before, "seconds": seconds, "steps": steps}


def main():
    started = time.monotonic()
    where = ngspice.corner()

    cal = calibrate(where)
    calibrated = time.monotonic()
    preset = preset_run(where, cal)
    settled = settling_run(where, cal)
    settled_at = time.monotonic()
    locked = transistor_run(where, cal, settled)

    last = settled["error"][-LAST_CYCLES:]
    first_step, end_step = locked["stepped"][0], locked["stepped"][-1]
    # A late feedback edge (positive error) must raise vtune, and the error must shrink.
    right_sign = np.sign(locked["vtune_change"]) == np.sign(np.mean(locked["stepped"])) and abs(end_step) < abs(first_step)

    print("form: two runs; settling with a behavioural ring and dividers fitted at this corner, "
          "then the whole loop on transistors alone, started in lock")
    print("calibration (transistors, open loop):")
    print(f"band = {cal['band']}")
    print(f"icp = {cal['icp']}")
    print(f"preset_tap = {cal['tap']}")
    print(f"kvco_ghz_per_v = {cal['kvco'] / 1e9:.4f}")
    print(f"vtune_lock_predicted_v = {cal['v_lock']:.4f}")
    print(f"divider_latency_ps = {cal['latency'] * 1e12:.2f}")
    print("settling run (behavioural ring and dividers, the rest on transistors):")
    for node, value in preset.items():
        print(f"preset_error_{node}_mv = {value:.3f}")
    print(f"lock_error_ps = {np.max(np.abs(last)) * 1e12:.3f}")
    print(f"static_phase_error_ps = {np.mean(last) * 1e12:.3f}")
    print(f"vtune_settled_v = {settled['final']['vtune']:.4f}")
    print("transistor run (whole loop on transistors, started in lock):")
    print(f"ring_cycles_per_fb_min = {min(locked['counts'])}")
    print(f"ring_cycles_per_fb_max = {max(locked['counts'])}")
    print(f"locked_error_ps = {np.max(np.abs(locked['error'][1:LOCKED_CYCLES])) * 1e12:.3f}")
    print(f"step_error_first_ps = {first_step * 1e12:.3f}")
    print(f"step_error_last_ps = {end_step * 1e12:.3f}")
    print(f"step_vtune_change_mv = {locked['vtune_change'] * 1e3:.3f}")
    print(f"correction_sign_right = {int(right_sign)}")
    print(f"spur_dbc = {locked['spur']:.2f}")
    print(f"power_mw = {locked['power'] * 1e3:.3f}")
    print(f"transistor_ms_per_step = {locked['seconds'] / locked['steps'] * 1e3:.3f}")
    print("run times:")
    print(f"calibration_seconds = {calibrated - started:.0f}")
    print(f"settling_seconds = {settled_at - calibrated:.0f}")
    print(f"transistor_seconds = {locked['seconds']:.0f}")
    print(f"bench_seconds = {time.monotonic() - started:.0f}")

    plot(where["folder"] / "lock_transient.png", settled)


def plot(path, settled):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True)
    upper.plot((np.arange(len(settled["error"])) + 1) * T_REF * 1e9, settled["error"] * 1e12, ".", markersize=3)
    upper.set_ylabel("phase error (ps)")
    upper.grid(True, alpha=0.3)
    keep = slice(None, None, max(1, len(settled["time"]) // 20000))
    lower.plot(settled["time"][keep] * 1e9, settled["vtune"][keep], linewidth=0.8)
    lower.set_ylabel("vtune (V)")
    lower.set_xlabel("time from release (ns)")
    lower.set_xlim(left=-10)
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"loop bench: {failure}", file=sys.stderr)
        sys.exit(1)
