#!/usr/bin/env python3
"""Model bench, and with --loop the loop bench: blocks measured at this corner, pll_ctrl against the model, transistor loop."""

import argparse
import dataclasses
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bowriq import bias, cosim, jitter, measure, model, ngspice, pump, ring, ring_ref  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 400e6
T_REF = 1 / F_REF
BANDS = 16
EDGE = 10e-12

# Model bench
RATIOS = (12, 16, 18)
TABLE_TAPS = (0, 7, 15)
COSIM_CYCLES = 1400
ICP_BASE = 8
ICP_UNIT = 1.0e-6

# Loop bench at N = 16
RATIO = 16
NDIV = RATIO // 2 - 6
FIT_OFFSETS = (-0.03, -0.015, 0.0, 0.015, 0.03)
RING_NODES = ("vbn_ring", "xring.xstage1.tail", "xring.xstage2.tail", "xring.xstage3.tail")
PRESET_CYCLES = 16
STEP_CYCLE = 4
PHASE_STEP = 50e-12
LAST_CYCLES = 20
# The settling run ends LAST_CYCLES past the model's settling time, with no margin beyond, to keep the
# whole sign-off inside CI's time: at ss the transistor loop ran a little ahead of the model (10.03 ps
# at cycle 200 against 208 predicted, full run of 23cc543). SETTLE_LIMIT stops a longer prediction.
# On ring_ref the settling run ends on a static phase error of -6.7 to -8.6 ps, against 1.3 to 2.9 ps in
# the model, so 20 cycles past the model's settling time it read 13.06 ps at tt (1fc4917 by hand). Run
# until the model held 5 ps it met the row at every corner (8.75, 9.49 and 7.29 ps), but those runs took
# the whole sign-off to 8,064 s, past CI's 120 minutes (5411237 by hand), so the run keeps this length
# and lock_typical and lock_every_corner stay open.
SETTLE_LIMIT = 240
# At ff the transistor loop settles more slowly than the model: its phase error still fell as
# exp(-n / 31) at cycle 118, 20 cycles past the model's 98, and read 10.17 ps over the last 20 (run of
# 92fd797's loop bench at ff). With the transmission-gate pump of PM-11 the tail at ff falls as
# exp(-n / 46): -12.6 ps at cycle 106, three cycles before the model's 109, and -7.5 ps at cycle 130,
# so a 130-cycle run read 11.03 ps over its last 20 (loop bench at ff of 70310eb by hand). At 150 cycles
# the last 20 start from about -7.5 ps. tt runs 150 cycles and ss more, so only ff runs longer, by 20
# cycles at its 10 ps step, about 4 minutes alone.
SETTLE_LEAST = 150
LOCK_ERROR = 10e-12
# The settling deck's charge tolerance. At the header's 1e-17 about 600 of the 700 time points a cycle
# at tt fall within 200 ps of a reference edge, rising or falling. At 1e-16 the first 40 cycles after
# release took 36% fewer points and 43% less time, with the phase error within 0.047 ps of 1e-17's every
# cycle and the filter within 1.1 uV at the end; at 1e-15 the run stopped at the first reference edge,
# "timestep too small" on the driver's inner node (settling deck of the loop bench at tt on 85afe45, by
# hand). Over all 177 cycles it took 40% fewer points, and the lock error read 12.963 against 13.068 ps,
# every cycle within 0.107 ps. Where it stops, the run goes again at the header's tolerance, without
# SETTLE_OPTION.
SETTLE_CHGTOL = 1e-16
SETTLE_OPTION = f" chgtol={SETTLE_CHGTOL:g}"
VTUNE_NUDGE = 1e-4
# The one card that turns KLU on in a deck, and that run_klu takes out for the default solver.
KLU = ".options klu\n"
RELEASE = 1.5e-9
# The transistor runs hold the divider this long from rest. On the whole pll at tt (band 10, code 13) the
# ring's frequency over 2.5 to 5 ns was 6.40386 GHz and over the 16 cycles after release at 10 ns
# 6.40377 GHz (loop bench of 22f1c4d at tt by hand), so 5 ns is enough; 10 ns cost the three runs of the
# chain 15 ns of whole-pll time.
RING_START = 5e-9
OP_SETTLE = 20e-9
# preset_en rises only after the time in which an operating point may have been taken from a transient
# of the same deck: with the ladder on, the DC sweep of temperature stops short of -40 C at ff.
PRESET_RISE = OP_SETTLE + 5e-9
LOCKED_CYCLES = 6
WINDOW_CYCLES = 4
WINDOW_SPREAD = 2e-12
# ten reference cycles in all on transistors: six locked, then four after the step
CHECK_CYCLES = 4
CHECK_STEP = 25e-12
FIT_ERROR = 0.2

CLOCK_BLOCKS = ("ring", "div2", "divn", "divn_load", "clkbuf")
PHASES = ("i", "q", "ib", "qb")

# ring_ref in the loop decks
# Its switched capacitor needs ref from the first nanosecond, but a reference edge at the PFD before the
# divider's first fb edge turns UP on until that edge: 2.5 ns of pump current moves vctrl by I*R1, about
# 0.16 V. So ring_ref takes its clock from ref_ring, which starts at CLOCK_FIRST, the first edge that its
# settled state was taken for, and the PFD gets ref only where the bench places its edges. A run whose
# reference grid falls on CLOCK_FIRST's shares it; the transistor runs' grid follows the first fb edge, so
# there ref_ring keeps its own phase.
CLOCK_FIRST = ring_ref.REF_DELAY
RING_REF_HELD = ("xpll.vbn_ring", "xpll.ib_pfd")

# bias_fast step on the ring alone, at a fixed vtune
STEP_OPEN = 20e-9
STEP_WINDOW = 6e-9
STEP_GAP = 1e-9
FAST_EARLIEST = 2e-9


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


# Deck pieces

def reference(edges, vdd, node="ref"):
    """Rising edges at the given times, from a PWL source through a kit inverter."""
    if not len(edges):
        text = f"V{node} {node}_n 0 {vdd}\n"
    else:
        points = [(0.0, vdd)]
        for edge in edges:
            points += [(edge - EDGE / 2, vdd), (edge + EDGE / 2, 0.0),
                       (edge + T_REF / 2 - EDGE / 2, 0.0), (edge + T_REF / 2 + EDGE / 2, vdd)]
        text = f"V{node} {node}_n 0 PWL(" + " ".join(f"{at:.6e} {level:.4g}" for at, level in points) + ")\n"
    return (f"* {node} through a kit inverter\n" + text
            + f"X{node}_drive 0 drive {node}_n {node} INVx2_ASAP7_75t_R\n")


def ring_clock(edges, stop, vdd):
    """ref_ring from CLOCK_FIRST to stop: the given reference edges where they fall on its grid."""
    places = (np.asarray(edges) - CLOCK_FIRST) / T_REF
    if not len(edges) or abs(places[0] - round(places[0])) > 1e-3 or places[0] < -1e-3:
        edges = [CLOCK_FIRST]
    anchor = edges[0]
    before = anchor - T_REF * np.arange(round((anchor - CLOCK_FIRST) / T_REF), 0, -1)
    after = edges[-1] + T_REF * np.arange(1, int((stop - edges[-1]) / T_REF) + 2)
    return reference(np.concatenate([before, edges, after]), vdd, "ref_ring")


def falling(node, at, vdd):
    """A control input that is high until the given time, driven through a kit inverter."""
    return (f"V{node} {node}_n 0 PWL(0 0 {at - EDGE / 2:.6e} 0 {at + EDGE / 2:.6e} {vdd})\n"
            f"X{node}_drive 0 drive {node}_n {node} INVx2_ASAP7_75t_R\n")


def rising(node, at, vdd):
    """A control input that is low until the given time, driven through a kit inverter."""
    return (f"V{node} {node}_n 0 PWL(0 {vdd} {at - EDGE / 2:.6e} {vdd} {at + EDGE / 2:.6e} 0)\n"
            f"X{node}_drive 0 drive {node}_n {node} INVx2_ASAP7_75t_R\n")


def pulse(node, rise, fall, vdd):
    """A control input that is high from rise to fall, driven through a kit inverter."""
    return (f"V{node} {node}_n 0 PWL(0 {vdd} {rise - EDGE / 2:.6e} {vdd} {rise + EDGE / 2:.6e} 0 "
            f"{fall - EDGE / 2:.6e} 0 {fall + EDGE / 2:.6e} {vdd})\n"
            f"X{node}_drive 0 drive {node}_n {node} INVx2_ASAP7_75t_R\n")


def ties(codes):
    """Static codes through kit tie cells on the IP's own supply."""
    lines = ["* Static codes"]
    for node, level in codes.items():
        cell = "TIEHIx1_ASAP7_75t_R" if level else "TIELOx1_ASAP7_75t_R"
        lines.append(f"Xtie_{node} 0 vdd {node} {cell}")
    return "\n".join(lines) + "\n"


def codes(band, icp, tap, ndiv=NDIV, bias_fast=0):
    found = {f"band{index}": bit for index, bit in enumerate(bits(band, 4))}
    found |= {f"icp{index}": bit for index, bit in enumerate(bits(icp, 5))}
    found |= {f"ndiv{index}": bit for index, bit in enumerate(bits(ndiv, 2))}
    found |= {f"tap{index}": bit for index, bit in enumerate(bits(tap, 4))}
    found["enable"] = 1
    found["bias_fast"] = bias_fast
    return found


def pll_source():
    """pll.sp's subcircuit with ring_ref clocked from a port of its own, ref_ring."""
    text = (ROOT / "spice" / "pll.sp").read_text().replace("\n+", " ")
    body = re.search(r"(?ms)^\.subckt pll .*?^\.ends.*?$", text)[0]
    lines = body.split("\n")
    placed = [index for index, line in enumerate(lines) if line.split()[-1:] == ["ring_ref"]]
    if len(placed) != 1:
        raise ngspice.SimulationError(f"pll.sp places ring_ref {len(placed)} times, not once")
    fields = lines[placed[0]].split()
    ports = ring_ref.subckt_ports("ring_ref", ROOT / "spice" / "ring_ref.sp")
    if len(fields) != len(ports) + 2:
        raise ngspice.SimulationError(f"pll.sp places ring_ref with {len(fields) - 2} nets, not {len(ports)}")
    fields[1 + ports.index("ref")] = "ref_ring"
    lines[placed[0]] = " ".join(fields)
    lines[0] += " ref_ring"
    return "\n".join(lines) + "\n"


def pll_ports():
    return re.search(r"(?m)^\.subckt pll (.*)$", pll_source())[1].split()


def ring_ref_held(where, held_form=False):
    """.ic cards that hold ring_ref inside the pll at its settled state; with held_form, those of the nodes
    that ring_ref's held form keeps."""
    nodes = ring_ref.settled(where)
    if held_form:
        nodes = ring_ref.held_nodes(nodes)
    return ring_ref.ic(nodes, instance="xpll.xring_ref", nets={"vbn_ring": "xpll.vbn_ring"})


def without_ring_ref(nodes):
    """The node voltages less ring_ref's own and the nets it drives, which its .ic cards settle."""
    return {node: volts for node, volts in nodes.items()
            if not node.startswith("xpll.xring_ref.") and node not in RING_REF_HELD}


def head(where, title):
    text = f"* BOWRIQ {title}\n" + ngspice.includes(where)
    return text + "\n* Supplies, the IP's own and the drivers'\nVdd vdd 0 {vdd}\nVdrive drive 0 {vdd}\n\n"


def transistor_deck(where, band, icp, tap, ref_edges, preset, hold_until, start, stop):
    """The whole pll on transistors, each sampling clock loaded by 20 fF, started from the given node voltages.

    The given voltages (the operating point of the pll without its clock blocks, the filter, the ring's tail
    bias and its clock pair) are .ic cards without uic: ngspice holds those nodes while it solves the rest,
    the dividers and the models' internal nodes, and lets go at the first step. Started with uic instead,
    the internal nodes of the vc1 switch and its dummies begin at zero and draw about 60 fC from C1 in the
    first 50 ps (vc1 fell 2.9 mV at tt), which the loop then has to win back. The kit drivers and ties
    around the pll get .nodeset cards from the same operating point (outside_nodes). ring_ref is held at its
    own settled state instead, and bias_fast is low, as in lock.
    """
    vdd = where["vdd"]
    static = codes(band, icp, tap)
    text = head(where, "whole loop on transistors")
    text += f'.include "{ROOT / "spice" / "ring.sp"}"\n' + pll_source() + "\n"
    text += reference(ref_edges, vdd) + ring_clock(ref_edges, stop, vdd) + "\n"
    if preset:
        static["preset_en"] = 1
    else:
        static["preset_en"] = 0
    text += falling("div_hold", hold_until, vdd) + "\n" + ties(static) + "\n"
    text += "Xpll vdd 0 " + " ".join(pll_ports()[2:]) + " pll\n"
    text += "".join(f"Cadc_{phase} clk_{phase} 0 20f\n" for phase in PHASES) + "\n"
    start = without_ring_ref(start) | {"xpll.ck": 0.0, "xpll.ckb": vdd}
    text += "".join(f".ic v({node})={volts:.6g}\n" for node, volts in start.items() if node.startswith("xpll."))
    text += ring_ref_held(where)
    text += ngspice.nodeset(outside_nodes(text, start))
    # KLU: at ff (-40 C) the default solver found no operating point for the latency deck from these
    # cards (gmin, source stepping and the transient op all failed; full run of 37a42bf), and KLU found
    # it in 102 s with the same latency to 0.1 ps. On the first 3 ns of the transistor run at tt it gave
    # the same time points to 3 in 2,030 for 23% less time.
    return text + KLU


def run_klu(text, folder, name, minutes=30):
    """One deck with KLU, and where the KLU run fails in ngspice, again with the default sparse solver.

    Each solver has decks that only the other runs. At ff (-40 C) the default one found no operating
    point for the latency deck (full run of 37a42bf). With KLU, the preset run at tt stopped 0.17 ns in
    at "timestep too small" on the reference driver after its operating point (full run of 5984763),
    where the default solver had run it in every earlier full run. A run past its time is not repeated.
    The bench's output says when the second one ran."""
    try:
        return ngspice.run(text, folder, name, minutes)
    except ngspice.SimulationError as failure:
        log = Path(folder) / f"{name}.log"
        if isinstance(failure, ngspice.TimedOut) or not log.exists() or KLU not in text:
            raise
        print(f"{name}: {failure}; run again with the default solver")
    return ngspice.run(text.replace(KLU, ""), folder, name, minutes)


def settling_top(held=(), stand_in=False, settled=None, bias_nodes=None):
    """pll.sp with the ring, the dividers and the buffers taken out, for the behavioural model to stand in.

    Nodes named in held become ports, for a source to hold them. With stand_in, ring_ref is its DC stand-in,
    for the operating point. Given ring_ref's settled state, ring_ref is its held form at that state: the
    settling deck's ring is behavioural and reads only vtune, so ring_ref's part in it is ib_pfd alone,
    which the held form gives from the same copy at the settled g. Given the bias block's node voltages,
    the bias block is its held form at them (bowriq/bias.py)."""
    body = pll_source().split("\n")[1:-2]
    cards = [line.strip() for line in body if line.strip() and not line.startswith("*")]
    kept = [line for line in cards if not (line[0] in "xX" and line.split()[-1] in CLOCK_BLOCKS)]
    used = " ".join(line for line in kept if line[0] not in "cC")
    kept = [line for line in kept if not (line[0] in "cC" and f" {line.split()[1]} " not in f" {used} ")]
    ports = [port for port in pll_ports() if not port.startswith("clk_")]
    kept.append("Xclock vtune div_hold fb vss bias_fast ring_divider_model")
    text = "\n".join([".subckt pll_settle " + " ".join(ports + list(held)), *kept, ".ends pll_settle"]) + "\n"
    if stand_in:
        # The stand-in keeps the wire load of Cs's node, which then floats at DC, so it goes too.
        dc = re.sub(r"(?m)^Cwcs\s+cs\s.*\n", "", ring_ref.stand_in())
        text = re.sub(r"(?m)^(X\S+ .*) ring_ref$", rf"\1 {ring_ref.STAND_IN}", text) + dc
    elif settled is not None:
        text = re.sub(r"(?m)^(X\S+ .*) ring_ref$", rf"\1 {ring_ref.HELD}", text) + ring_ref.held_cell(settled)
    if bias_nodes is not None:
        text, placed = re.subn(r"(?m)^(X\S+ .*) bias$", rf"\1 {bias.HELD}", text)
        if placed != 1:
            raise ngspice.SimulationError(f"pll.sp places bias {placed} times, not once")
        text += bias.held_cell(bias_nodes)
    return text


def ring_divider_model(where, fit, first_edge, step=0.0):
    """The ring divided by N, as the slip of the feedback phase against the reference grid.

    The frequency is the quadratic fitted to the settled ring around the lock point, with the bypass of
    ring_ref closed as in the ring bench, and (1 + step) times that once bias_fast has fallen. Slip holds at
    zero while div_hold is high, and the first edge comes at first_edge once hold has fallen a period before it.
    """
    vdd = where["vdd"]
    centre, coefficients = fit["centre"], fit["coefficients"]
    opened = f"0.5*(1 + tanh(200*({vdd / 2:.4f} - v(fast))))"
    frequency = (f"({coefficients[2]:.9e} + {coefficients[1]:.9e}*(v(vtune)-{centre:.6f})"
                 f" + {coefficients[0]:.9e}*(v(vtune)-{centre:.6f})^2)*(1 + {step:.6e}*{opened})")
    running = f"0.5*(1 + tanh(200*({vdd / 2:.4f} - v(hold))))"
    return f"""
.subckt ring_divider_model vtune hold fb vss fast
Bslip vss slip I='{running} * ({frequency}/{RATIO} - {F_REF:.6e}) - (1 - {running}) * v(slip) * 1e10'
Cslip slip vss 1
Bfb edge vss V='{vdd:.4f} * {running} * 0.5*(1 + tanh(1e13*(time - {first_edge - T_REF / 4:.6e})))
+ * 0.5*(1 + tanh(40*sin(2*3.14159265358979*({F_REF:.6e}*(time - {first_edge:.6e}) + v(slip)))))'
Rfb edge fb 300
.ends ring_divider_model
"""


def bias_state(nodes):
    """The bias block's own node voltages in an operating point of the pll."""
    prefix = "xpll.xbias."
    return {node[len(prefix):]: volts for node, volts in nodes.items() if node.startswith(prefix)}


def held_start(where, cal, volts, name, deck, tap=None, nodes=None, held_bias=False):
    """.ic cards that hold the filter at volts and the slip at zero through the transient's own operating
    point, and .nodeset cards for every other node from the operating point with the filter held there,
    the given tap code (the calibrated tap unless named) and preset_en low. With the filter left floating,
    the DC sweep of temperature had no sound value for it, and at ff the transient's own Newton solve
    failed from the voltages it gave. The drivers and ties that the deck shares with the operating point
    get .nodeset cards too (see outside_nodes). ring_ref is held at its settled state, and with held_bias
    the bias block's nodes are those of its held form. nodes is that operating point where the caller
    has taken it already.
    """
    text = ".ic v(xpll.xclock.slip)=0" + "".join(f" v(xpll.{node})={volts:.4f}" for node in ("vctrl", "vc1", "vtune"))
    tap = cal["tap"] if tap is None else tap
    if nodes is None:
        nodes = operating_point(where, cal, tap, False, volts, name)
    inner = {node: level for node, level in without_ring_ref(nodes).items() if node.startswith("xpll.")}
    if held_bias:
        kept = {f"xpll.xbias.{node}" for node in bias.held_nodes(bias_state(nodes))}
        inner = {node: level for node, level in inner.items() if not node.startswith("xpll.xbias.") or node in kept}
    return (text + "\n" + ring_ref_held(where, held_form=True) + ngspice.nodeset(inner)
            + ngspice.nodeset(outside_nodes(deck, nodes)))


def outside_nodes(deck, nodes):
    """Those of the given node voltages outside the pll that the deck has: its own nets, and the inner
    nodes of the kit drivers and ties that it places under the same names as the operating point did.

    At ff (-40 C) the settling deck found no operating point with either solver while these nodes started
    from zero, "timestep too small" on the reference driver's inner node; with them it found one in 3 s
    (loop bench deck at ff of the KLU change, by hand)."""
    lines = [line for line in deck.lower().splitlines() if line.strip() and line[0] not in "*.+"]
    instances = {line.split()[0] for line in lines if line[0] == "x"}
    nets = {net for line in lines for net in line.split()[1:]}
    return {node: volts for node, volts in nodes.items() if not node.startswith("xpll.")
            and (node.split(".")[0] in instances if "." in node else node in nets)}


def settling_deck(where, cal, ref_edges, preset_until, hold_until, first_edge, start, fast_until, stop):
    """The settling run's deck. The bias block is its held form at the operating point's voltages: with the
    whole block the first ten cycles after release at tt took 23% more time, and gave the same phase error
    a cycle to 0.007 ps and filter voltages to 0.1 uV (design notes, "The bias block held in the settling
    deck"). The preset run keeps the whole block, for preset_icp_ref_shift_pct."""
    vdd = where["vdd"]
    nodes = operating_point(where, cal, cal["tap"], False, start, "settle_op")
    text = head(where, "settling run") + settling_top(settled=ring_ref.settled(where), bias_nodes=bias_state(nodes))
    text += ring_divider_model(where, cal, first_edge, cal["bias_fast_step"]) + "\n"
    # ring_ref's held form has no switched capacitor, so ref_ring holds still
    text += reference(ref_edges, vdd) + reference([], vdd, "ref_ring") + "\n"
    text += pulse("preset_en", PRESET_RISE, preset_until, vdd) + falling("div_hold", hold_until, vdd)
    text += falling("bias_fast", fast_until, vdd) + "\n"
    static = codes(cal["band"], cal["icp"], cal["tap"])
    del static["bias_fast"]
    text += ties(static) + "\n"
    ports = [port for port in pll_ports() if not port.startswith("clk_")]
    text += "Xpll vdd 0 " + " ".join(ports[2:]) + " pll_settle\n"
    text += held_start(where, cal, start, "settle_op", text, nodes=nodes, held_bias=True)
    # With the default truncation tolerance the step grows past a reference edge and Newton fails there.
    # KLU took 40 s against 134 s for the first 30 ns of the settling run at tt, on the same time points,
    # with vtune within 9 uV and vc1 within 27 uV of the default solver's (loop bench deck of 37a42bf).
    return text + f"\n.options trtol=1{SETTLE_OPTION}\n" + KLU


def operating_point(where, cal, tap, preset, filter_volts, name):
    """Every node voltage of the pll without its clock blocks, with the filter held at the given voltage,
    and of the drivers and ties around it.

    A source holds the three filter nodes, so the pump's amplifiers settle around the voltage that the
    run starts from; the filter nodes themselves are not in the result. The switched capacitor of ring_ref
    is open at DC, so ring_ref is its stand-in here, and the transients hold the real block at its settled
    state instead (without_ring_ref and ring_ref_held)."""
    vdd = where["vdd"]
    held = ("vctrl", "vc1", "vtune")
    text = head(where, "operating point") + settling_top(held, stand_in=True)
    text += ring_divider_model(where, cal, 1.0) + "\n"
    text += reference([], vdd) + reference([], vdd, "ref_ring") + "\n" + falling("div_hold", 1.0, vdd)
    static = codes(cal["band"], cal["icp"], tap)
    if preset:
        text += falling("preset_en", 1.0, vdd)
    else:
        static["preset_en"] = 0
    text += "\n" + ties(static) + "\n"
    ports = [port for port in pll_ports() if not port.startswith("clk_")]
    text += "Xpll vdd 0 " + " ".join(ports[2:] + ["filter"] * len(held)) + " pll_settle\n"
    text += f"Vfilter filter 0 {filter_volts:.6f}\n"
    nodes = ngspice.settled_nodes(text, where["folder"], name, where["temp"], settle=OP_SETTLE)
    nodes = {node: volts for node, volts in nodes.items() if node != "filter" and not node.startswith("xpll.xclock.")}
    inner = sum(node.startswith("xpll.") for node in nodes)
    if inner < 50:
        raise ngspice.SimulationError(f"{name}: the operating point gave {inner} node voltages in the pll")
    return nodes


# Blocks at this corner

def search_table(where):
    """The table before the logic has chosen a band: every band at tap 7, where the band search counts, on
    the settled ring. The logic counts at taps 0 and 15 in its chosen band alone, which gain_taps then
    measures; until then each band's tap 0 and tap 15 take its tap 7 frequency scaled by the rough run's
    ratio between the taps. So the table is one sweep of 16 points and one of 2 for each chosen band,
    against three sweeps of 16 for every band at every tap: in the whole run of c6f7f0c the model bench's
    ring decks took 10,578 s of run time over the three corners."""
    volts = [round(model.tap_volts(tap, where["vdd"]), 5) for tap in TABLE_TAPS]
    estimate = ring.estimator(where, volts[0], volts[-1])
    mid = volts[1]
    found = ring.sweep(where, ring.gray_order({band: [mid] for band in range(BANDS)}), estimate=estimate,
                       name="table_tap7")
    bands = {}
    for band in range(BANDS):
        centre = found.frequency(band, mid)
        bands[band] = (volts, [centre * estimate(band, level) / estimate(band, mid) for level in volts])
    return model.Ring(bands), estimate


def gain_taps(where, table, estimate, bands):
    """The table with the chosen bands measured at taps 0 and 15 as well, where the logic's gain step counts,
    in one sweep: every band at tap 0 in Gray order, then at tap 15 on the way back, so that the sweep takes
    one vtune step of 0.3 V however many bands it holds. For one band the sweep is that band at tap 0 and
    then tap 15, as the loop bench has run it."""
    bands = sorted(set(bands))
    low, high = table.bands[bands[0]][0][0], table.bands[bands[0]][0][-1]
    points = ring.gray_order({band: [low] for band in bands}) + ring.gray_order({band: [high] for band in bands})[::-1]
    found = ring.sweep(where, points, estimate=estimate, name="table_gain")
    measured = {}
    for band in bands:
        volts, frequencies = table.bands[band]
        measured[band] = (volts, [found.frequency(band, volts[0]), frequencies[1], found.frequency(band, volts[-1])])
    return model.Ring(dict(table.bands) | measured)


def logic_on_measured(where, table, estimate, measured, make, ratios, name):
    """pll_ctrl at each ratio against the model made from the table; where it ends in a band not yet measured
    at taps 0 and 15, that band is measured and the ratios run again on the new table, once. Returns the
    runs, the table and the set of measured bands."""
    runs = {ratio: logic_run(where, make(table), ratio, name.format(ratio=ratio)) for ratio in ratios}
    missing = {found["codes"]["band"] for found in runs.values()} - measured
    if not missing:
        return runs, table, measured
    print(f"{name.format(ratio='')}: the logic chose band {', '.join(str(band) for band in sorted(missing))}, "
          "not measured at taps 0 and 15; measured now, and the logic runs again", flush=True)
    table = gain_taps(where, table, estimate, missing)
    measured = measured | missing
    runs = {ratio: logic_run(where, make(table), ratio, name.format(ratio=ratio) + "_again") for ratio in ratios}
    missing = {found["codes"]["band"] for found in runs.values()} - measured
    if missing:
        raise ngspice.SimulationError(f"the logic chose band {sorted(missing)} once the bands it chose before "
                                      "were measured at taps 0 and 15")
    return runs, table, measured


def divider_latency(where, band, tap):
    """The first fb edge after release, less 2P ring cycles, with the ring at a preset tap and the detector in reset."""
    vdd = where["vdd"]
    start = operating_point(where, {"band": band, "icp": 16, "centre": 0.0, "coefficients": [0, 0, F_REF * RATIO]},
                            tap, True, model.tap_volts(tap, vdd), "latency_op")
    volts = model.tap_volts(tap, vdd)
    start |= {f"xpll.{node}": volts for node in ("vctrl", "vc1", "vtune")}
    release = 2e-9
    stop = release + 1.6 * T_REF
    text = transistor_deck(where, band, 16, tap, [], True, release, start, stop)
    control = ".control\nrun\nwrdata latency.txt v(xpll.ck) v(fb) v(div_hold)\n.endc\n.end\n"
    try:
        run_klu(text + f".tran 1p {stop:.6e} 0 2p\n" + control, where["folder"], "latency")
    except ngspice.SimulationError as failure:
        # At ss and -40 C neither solver found the deck's operating point, "timestep too small" on the
        # reference driver's inner node (make crossings on 70e3fda). Started with uic from the same cards
        # it ran, and gave 82 ps there. The nodes left at zero settle within the 2 ns before the release,
        # and only the dividers' edges are read.
        if isinstance(failure, ngspice.TimedOut):
            raise
        print(f"latency: {failure}; run again from the .ic cards with uic", flush=True)
        ngspice.run(text.replace(KLU, "") + f".tran 1p {stop:.6e} 0 2p uic\n" + control, where["folder"], "latency")
    data = ngspice.read_table(where["folder"] / "latency.txt", 3)
    ngspice.check_end(data, stop, "latency")
    released = measure.edge_times(data[:, 4], data[:, 5], vdd / 2, -1)
    ck = measure.edge_times(data[:, 0], data[:, 1], vdd / 2)
    first = measure.edge_times(data[:, 2], data[:, 3], vdd / 2)
    first = first[first > released[0]]
    if not len(first) or len(ck) < 8:
        raise ngspice.SimulationError("latency: the divider gave no edge after release")
    period = np.median(np.diff(ck[ck > released[0]]))
    latency = first[0] - released[0] - RATIO * period
    if not 0 < latency < T_REF / 4:
        raise ngspice.SimulationError(f"latency: the first fb edge came {latency * 1e12:.1f} ps after 2P ring cycles")
    return latency


def bias_fast_step(where, band, vtune):
    """The ring's frequency step as ring_ref's bypass opens, on the ring deck of the ring bench with vtune held.

    bias_fast falls at STEP_OPEN, well after the ring has settled from rest, and the ring's frequency over
    STEP_WINDOW just after the opening is compared with that just before. The window before that one gives
    the ring's own drift, which the step includes."""
    vdd = where["vdd"]
    folder = where["folder"] / "bias_fast_step"
    folder.mkdir(parents=True, exist_ok=True)
    opening = f"pwl(0 {vdd} {STEP_OPEN:.6e} {vdd} {STEP_OPEN + EDGE:.6e} 0)"

    def plan_at(level):
        return ring.Plan([(band, level)], first=STEP_OPEN + STEP_GAP + STEP_WINDOW)

    # At tt with passives at 1.2, band 11 and 0.323 V, the first time point failed on div2's s1p at the
    # deck's step and at half of it, and ran at 0.3231 V (make crossings on 70e3fda). The retry moves vtune
    # by 0.1 mV, about 0.01% of the ring, against a step that is read as a ratio.
    level = round(vtune, 4)
    plan = plan_at(level)
    try:
        ngspice.run(ring.with_bias_fast(ring.deck(where, plan, nodes=("vbn_ring",)), opening), folder, "ring")
    except ngspice.SimulationError as failure:
        level += VTUNE_NUDGE
        plan = plan_at(level)
        print(f"bias_fast_step: {failure}; run again at {level:.4f} V", flush=True)
        ngspice.run(ring.with_bias_fast(ring.deck(where, plan, nodes=("vbn_ring",)), opening), folder, "ring")
    time_axis, (ck, _, _, vbn) = ring.record(folder / "ring.txt", plan, ("vbn_ring",), "bias_fast_step")
    edges = measure.edge_times(time_axis, ck, vdd / 2)
    windows = {"early": (STEP_OPEN - 2 * STEP_WINDOW, STEP_OPEN - STEP_WINDOW),
               "before": (STEP_OPEN - STEP_WINDOW, STEP_OPEN),
               "after": (STEP_OPEN + STEP_GAP, STEP_OPEN + STEP_GAP + STEP_WINDOW)}
    rates, levels = {}, {}
    for name, (begin, end) in windows.items():
        cycles, rates[name], _ = ring.rate(edges, begin, end)
        if cycles < 8:
            raise ngspice.SimulationError(f"bias_fast_step: {cycles} ring cycles in the {name} window")
        levels[name] = ring.mean(time_axis, vbn, begin, end)
    return {"step": rates["after"] / rates["before"] - 1, "drift": rates["before"] / rates["early"] - 1,
            "vbn_step": levels["after"] - levels["before"], "frequency": rates["before"]}


def nominal_pump(where, code):
    """The design's pump, for the first pass of the logic before the pump is measured at its code."""
    unit = ICP_UNIT * where["vdd"] / 0.7 / where["res_scale"]
    current = (ICP_BASE + code) * unit
    return model.Pump(code=code, up=current, dn=current, zero_charge=0.0, reset_pulse=40e-12, base=ICP_BASE)


def pump_deck(where, icp, vctrl):
    """pump.deck with ring_ref's DC stand-in feeding ib_pfd.

    pump.deck places the pfd, pump and bias as the pll does but not ring_ref, so ib_pfd floats and the pfd
    never ends its reset (UP 3 nA and DN -0.9 uA at code 16, tt). Its operating point and its transient
    share one circuit, so the stand-in serves both, and the pfd's current is the stand-in's estimate."""
    text = PUMP_DECK(where, icp, vctrl)
    if "ring_ref" in text or " ib_pfd " not in text:
        return text
    dc = re.sub(r"(?m)^Cwcs\s+cs\s.*\n", "", ring_ref.stand_in())
    return (text + "\n* ring_ref for the pfd's bias current\n" + dc
            + f"Xring_ref vdd vss enable ref bias_fast ib_ref vbn_ring ib_pfd {ring_ref.STAND_IN}\n"
            + "Xtie_bias_fast 0 vdd bias_fast TIELOx1_ASAP7_75t_R\n")


PUMP_DECK = pump.deck
pump.deck = pump_deck


def measured_pump(where, code, vctrl):
    """The pump at the logic's code. The model adds the UP and DN overlap itself, so the glitch residue
    is what the zero-offset charge holds beyond it."""
    found = pump.measure(where, code, vctrl)
    residue = found["zero_charge"] - (found["up"] - found["dn"]) * found["reset_pulse"]
    return model.Pump(code=code, up=found["up"], dn=found["dn"], zero_charge=residue,
                      reset_pulse=found["reset_pulse"], base=ICP_BASE), found


def parameters(where, ring_model, pump_model, latency, step=0.0):
    lf = model.Filter.from_netlist(ROOT / "spice" / "lf.sp", where["res_scale"], where["cap_scale"])
    return model.Parameters(vdd=where["vdd"], ring=ring_model, pump=pump_model, filter=lf, latency=latency,
                            f_ref=F_REF, bias_fast_step=step)


def logic_run(where, chosen, ratio, name):
    """pll_ctrl from reset against the model. Returns the cosim record with the codes it settled on."""
    folder = where["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    chosen.save(folder / "parameters.json")
    found = cosim.run(folder / "parameters.json", ratio // 2 - 6, COSIM_CYCLES, folder)
    if found["lock_time"] is None:
        raise ngspice.SimulationError(f"{name}: the logic and model did not settle under 10 ps in "
                                      f"{COSIM_CYCLES} cycles")
    locked = np.flatnonzero(found["lock"] == 0)
    if found["lock"][-1] == 0 or found["cal_fail"][-1]:
        raise ngspice.SimulationError(f"{name}: the logic ended without lock")
    found["locked_from"] = locked[-1] + 1 if len(locked) else 0
    found["locked_error"] = float(np.max(np.abs(found["phase_error"][found["locked_from"]:])))
    presets = np.flatnonzero(found["preset_en"])
    if not len(presets) or presets[-1] + 1 >= len(found["time"]):
        raise ngspice.SimulationError(f"{name}: the logic never closed the loop after a preset")
    found["closed_at"] = float(found["time"][presets[-1] + 1])
    closed = presets[-1] + 1
    rises = np.flatnonzero(found["bias_fast"][:closed])
    if not len(rises) or rises[-1] + 1 >= closed:
        raise ngspice.SimulationError(f"{name}: bias_fast was still high when the loop closed")
    found["bypass_cycles"] = int(closed - rises[-1] - 1)
    last = -1
    found["codes"] = {"band": int(found["band"][last]), "icp": int(found["icp"][last]),
                      "tap": int(found["preset_tap"][last]), "vtune": float(found["vtune"][last])}
    return found


def stage(text):
    """Says which stage of the bench starts, as it starts: the whole bench runs for an hour or more."""
    print(f"stage: {text}", flush=True)


def together(*calls):
    """Each (function, arguments...) on a thread of its own, so that their ngspice runs go side by side.

    MODEL_BENCH_WORKERS, where set, caps the threads, for a machine shared with other runs."""
    workers = min(len(calls), int(os.environ.get("MODEL_BENCH_WORKERS", len(calls))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(call, *arguments) for call, *arguments in calls]
        return [future.result() for future in futures]


def model_bench(where, loop):
    """Blocks, then the logic against the model at N = 12, 16 and 18, with the lock band's fit for the loop."""
    began = time.monotonic()
    stage("the ring table at tap 7 and the divider's latency")
    (ring_model, estimate), latency = together((search_table, where), (divider_latency, where, BANDS // 2, 7))
    # The loop bench needs only N = 16, and the model bench prints the other ratios at the same corner.
    ratios = (RATIO,) if loop else RATIOS
    stage(f"pll_ctrl's band search at N = {', '.join(str(ratio) for ratio in ratios)}, then the chosen "
          "bands at taps 0 and 15")

    def nominal(table):
        return parameters(where, table, nominal_pump(where, 16), latency)

    search = {ratio: logic_run(where, nominal(ring_model), ratio, "cosim_search" if loop else f"cosim_search_n{ratio}")
              for ratio in ratios}
    measured_bands = {found["codes"]["band"] for found in search.values()}
    ring_model = gain_taps(where, ring_model, estimate, measured_bands)
    measured = time.monotonic()

    # The logic picks its codes from counts alone, so a first pass with the design's pump finds the code to
    # measure the pump at, and the band to fit for the loop.
    stage("pll_ctrl's first pass at N = 16 with the design's pump")
    if loop:
        first = logic_run(where, nominal(ring_model), RATIO, "cosim_first")
        if first["codes"]["band"] not in measured_bands:
            raise ngspice.SimulationError(f"the logic chose band {first['codes']['band']} once band "
                                          f"{search[RATIO]['codes']['band']} was measured at taps 0 and 15")
    else:
        found, ring_model, measured_bands = logic_on_measured(where, ring_model, estimate, measured_bands, nominal,
                                                              (RATIO,), "cosim_first")
        first = found[RATIO]
    picked = first["codes"]
    # The first pass runs without the bias_fast step, which the step deck then measures in the chosen band.
    calls = [(measured_pump, where, picked["icp"], picked["vtune"]), (pump.startup, where, where["folder"] / "startup"),
             (bias_fast_step, where, picked["band"], picked["vtune"])]
    if loop:
        calls.append((ring_fit, where, ring_model, picked["band"], picked["vtune"]))
    stage(f"the pump at code {picked['icp']}, its start from enable and the bypass step"
          + (", and the ring fitted around the lock voltage" if loop else ""))
    (pump_model, pump_found), startup, step, *fit = together(*calls)
    pump_model = dataclasses.replace(pump_model, settle=startup["settle_s"])

    def measured_model(table):
        return parameters(where, table, pump_model, latency, step["step"])

    chosen = measured_model(ring_model)
    blocks_done = time.monotonic()

    stage(f"pll_ctrl against the model at N = {', '.join(str(ratio) for ratio in ratios)}")
    if loop:
        runs = {ratio: logic_run(where, chosen, ratio, f"cosim_n{ratio}") for ratio in ratios}
    else:
        runs, ring_model, measured_bands = logic_on_measured(where, ring_model, estimate, measured_bands,
                                                             measured_model, ratios, "cosim_n{ratio}")
        chosen = measured_model(ring_model)
    loops = {}
    for ratio, found in runs.items():
        codes_found = found["codes"]
        loops[ratio] = model.bandwidth_and_peaking(chosen, codes_found["band"], codes_found["icp"], ratio // 2 - 6,
                                                   codes_found["vtune"])
    seconds = {"ring_table": measured - began, "blocks": blocks_done - began, "logic": time.monotonic() - blocks_done}

    # the loop bench reuses this function and has no row for jitter
    # The jitter estimate checks itself (linearity of the kicks and of the tail's static steps). When a
    # check fails, the estimate gives no figure at this corner and says why, and the rows of the model
    # above still stand.
    noise = noise_failure = None
    if not loop:
        stage("the jitter estimate at N = 16")
        try:
            noise = jitter.estimate(where, chosen, runs[RATIO]["codes"], RATIO)
        except ngspice.SimulationError as failure:
            noise_failure = str(failure)
        else:
            jitter.plot(where["folder"] / "phase_noise.png", noise)
    return {"ring": ring_model, "latency": latency, "pump": pump_model, "pump_found": pump_found, "step": step,
            "parameters": chosen, "runs": runs, "loops": loops, "fit": fit[0] if fit else None, "jitter": noise,
            "jitter_failure": noise_failure, "seconds": seconds}


def print_model(result, loop=False):
    print("form: model; blocks measured at this corner (schematic), then pll_ctrl on Icarus against the "
          "edge-by-edge model")
    print("ring table: every band at tap 7 and each chosen band at taps 0 and 15; the other bands' taps 0 "
          "and 15, which the logic does not count at, are their tap 7 frequency scaled by the rough run")
    pump_model = result["pump"]
    print(f"pump_code_measured = {pump_model.code}")
    print(f"pump_up_ua = {pump_model.up * 1e6:.4f}")
    print(f"pump_dn_ua = {pump_model.dn * 1e6:.4f}")
    print(f"pump_zero_charge_fc = {pump_model.zero_charge * 1e15:.4f}")
    print(f"reset_pulse_ps = {pump_model.reset_pulse * 1e12:.2f}")
    print(f"pump_settle_us = {pump_model.settle * 1e6:.4f}")
    print(f"divider_latency_ps = {result['latency'] * 1e12:.2f}")
    step = result["step"]
    print(f"bias_fast_ring_ghz = {step['frequency'] / 1e9:.5f}")
    print(f"bias_fast_step_pct = {step['step'] * 100:.4f}")
    print(f"bias_fast_drift_before_pct = {step['drift'] * 100:.4f}")
    print(f"bias_fast_vbn_step_uv = {step['vbn_step'] * 1e6:.2f}")
    for ratio, found in result["runs"].items():
        picked = found["codes"]
        bandwidth, peaking = result["loops"][ratio]
        print(f"n{ratio}_band = {picked['band']}")
        print(f"n{ratio}_icp = {picked['icp']}")
        print(f"n{ratio}_tap = {picked['tap']}")
        print(f"n{ratio}_vtune_lock_v = {picked['vtune']:.4f}")
        print(f"n{ratio}_bandwidth_mhz = {bandwidth / 1e6:.3f}")
        print(f"n{ratio}_peaking_db = {peaking:.3f}")
        print(f"n{ratio}_lock_time_us = {found['lock_time'] * 1e6:.4f}")
        print(f"n{ratio}_lock_flag_us = {found['time'][found['locked_from']] * 1e6:.4f}")
        print(f"n{ratio}_lock_phase_error_ps = {found['locked_error'] * 1e12:.3f}")
        print(f"n{ratio}_loop_closed_us = {found['closed_at'] * 1e6:.4f}")
    runs, loops = result["runs"], result["loops"]
    if list(runs) != list(RATIOS):
        print(f"logic runs at N = {', '.join(str(ratio) for ratio in runs)} alone, so the least and most "
              "below are over those")
    bandwidth, peaking = loops[RATIO]
    print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"peaking_db = {peaking:.3f}")
    print(f"bandwidth_min_mhz = {min(value[0] for value in loops.values()) / 1e6:.3f}")
    print(f"bandwidth_max_mhz = {max(value[0] for value in loops.values()) / 1e6:.3f}")
    print(f"peaking_max_db = {max(value[1] for value in loops.values()):.3f}")
    print(f"lock_time_us = {max(found['lock_time'] for found in runs.values()) * 1e6:.4f}")
    # the loop takes the pump's charge only from its settling time on, so a pump slower than the
    # calibration shows here as a negative margin and in the lock time above
    margin = min(found["closed_at"] for found in runs.values()) - pump_model.settle
    print(f"pump_settle_margin_us = {margin * 1e6:.4f}")
    print(f"lock_phase_error_ps = {max(found['locked_error'] for found in runs.values()) * 1e12:.3f}")
    print(f"icp_code_min = {min(found['codes']['icp'] for found in runs.values())}")
    print(f"icp_code_max = {max(found['codes']['icp'] for found in runs.values())}")
    print(f"vtune_lock_min_v = {min(found['codes']['vtune'] for found in runs.values()):.4f}")
    print(f"vtune_lock_max_v = {max(found['codes']['vtune'] for found in runs.values()):.4f}")
    if result["jitter"] is not None:
        jitter.report(result["jitter"])
    elif result["jitter_failure"] is not None:
        print(f"jitter estimate: {result['jitter_failure']}; no jitter figure at this corner")
    for name, seconds in result["seconds"].items():
        print(f"{name}_seconds = {seconds:.0f}")


# Loop bench

def ring_fit(where, ring_model, band, v_lock):
    """The settled ring of the lock band at five points around the lock voltage, a quadratic through them."""
    volts = [round(v_lock + offset, 4) for offset in FIT_OFFSETS]
    found = ring.sweep(where, [(band, level) for level in volts], nodes=RING_NODES, name="fit",
                       estimate=lambda band, level: 0.9 * ring_model.frequency(band, level))
    frequencies = np.array([found.frequency(band, level) for level in volts])
    centre = volts[len(volts) // 2]
    coefficients = np.polyfit(np.array(volts) - centre, frequencies, 2)
    curve = np.poly1d(coefficients)
    slope = np.polyder(curve)
    roots = [root.real for root in (curve - RATIO * F_REF).roots if abs(root.imag) < 1e-12 and slope(root.real) > 0]
    if not roots:
        raise ngspice.SimulationError(f"band {band} does not reach {RATIO * F_REF:.4g} Hz near {v_lock:.3f} V")
    offset = min(roots, key=abs)
    residual = np.max(np.abs(curve(np.array(volts) - centre) / frequencies - 1))
    return {"band": band, "centre": centre, "coefficients": coefficients, "v_lock": centre + offset,
            "kvco": slope(offset), "residual": residual, "nodes": found.nodes,
            "points": dict(zip(volts, frequencies))}


def refined(chosen, fit):
    """The model's parameters with the lock band's curve taken through the fit's points as well.

    The table's points inside the fit's span go: a table point a millivolt from a fit point, measured in
    another run, can sit a few MHz the other way and break the curve's rise."""
    volts, frequencies = chosen.ring.bands[fit["band"]]
    low, high = min(fit["points"]), max(fit["points"])
    points = {round(level, 4): value for level, value in zip(volts, frequencies) if not low <= level <= high}
    points |= {round(level, 4): value for level, value in fit["points"].items()}
    bands = dict(chosen.ring.bands) | {fit["band"]: (sorted(points), [points[level] for level in sorted(points)])}
    return model.Parameters(vdd=chosen.vdd, ring=model.Ring(bands), pump=chosen.pump, filter=chosen.filter,
                            latency=chosen.latency, f_ref=chosen.f_ref, near_threshold=chosen.near_threshold,
                            bias_fast_step=chosen.bias_fast_step)


def preset_run(where, cal):
    """The ladder drives the filter from the far end of its range to the tap (DR-7).

    The run starts as the settling run does, the filter at the tap and preset_en low. preset_en rises with
    the code at the far end of the ladder, which drives the filter there for PRESET_CYCLES, and the code
    then steps back to the tap with preset_en held high, as the sequencer steps from its gain counts at
    tap 0 or 15 to the lock tap. The filter is read PRESET_CYCLES after that step, and the pump reference
    through the whole run from preset_en's rise. Started with the filter at the far end instead, the run
    found no operating point at ff (-40 C, filter at tap 0; full run of 9ddd496), with the ladder's tap tree
    in either form."""
    vdd = where["vdd"]
    rise = PRESET_RISE
    step = rise + PRESET_CYCLES * T_REF
    stop = step + PRESET_CYCLES * T_REF
    far = 0 if cal["tap"] > 7 else 15
    static = codes(cal["band"], cal["icp"], cal["tap"])
    changed = {f"tap{bit}": level for bit, level in enumerate(bits(cal["tap"], 4)) if level != bits(far, 4)[bit]}
    text = head(where, "preset run") + settling_top(settled=ring_ref.settled(where))
    text += ring_divider_model(where, cal, 1.0) + "\n"
    text += reference([], vdd) + reference([], vdd, "ref_ring") + "\n"
    text += rising("preset_en", rise, vdd) + falling("div_hold", 1.0, vdd) + "\n"
    text += "".join(rising(node, step, vdd) if level else falling(node, step, vdd) for node, level in changed.items())
    text += ties({node: level for node, level in static.items() if node not in changed}) + "\n"
    ports = [port for port in pll_ports() if not port.startswith("clk_")]
    text += "Xpll vdd 0 " + " ".join(ports[2:]) + " pll_settle\n"
    text += held_start(where, cal, model.tap_volts(cal["tap"], vdd), "preset_op", text, tap=far)
    text += f"\n.options trtol=1\n{KLU}.tran 1p {stop:.6e} 0 20p\n"
    text += ".control\nrun\nwrdata preset.txt v(xpll.vtune) v(xpll.vctrl) v(xpll.vc1) v(xpll.icp_ref)\n.endc\n.end\n"
    run_klu(text, where["folder"], "preset")
    data = ngspice.read_table(where["folder"] / "preset.txt", 4)
    ngspice.check_end(data, stop, "preset")
    target = model.tap_volts(cal["tap"], vdd)
    found = {f"preset_error_{node}_mv": (data[-1, column] - target) * 1e3
             for node, column in (("vtune", 1), ("vctrl", 3), ("vc1", 5))}
    at_far = data[data[:, 0] < step][-1]
    found["preset_far_error_mv"] = (at_far[5] - model.tap_volts(far, vdd)) * 1e3
    icp_ref = data[:, 7]
    before = icp_ref[data[:, 0] < rise][-1]
    found["preset_icp_ref_shift_pct"] = 100 * np.max(np.abs(icp_ref[data[:, 0] >= rise] / before - 1))
    return found


def predicted_settling(chosen, cal):
    """Cycles the model needs from release to hold 10 ps, with the preset tap and the step of the settling run."""
    start = model.tap_volts(cal["tap"], chosen.vdd)
    cycles = 600
    found = model.run_closed(chosen, cal["band"], cal["icp"], NDIV, start, start, start, cycles,
                             shifts={STEP_CYCLE: -PHASE_STEP})
    late = np.flatnonzero(~(np.abs(np.nan_to_num(found["phase_error"], nan=1.0)) < LOCK_ERROR))
    if not len(late) or late[-1] >= cycles - LAST_CYCLES:
        raise ngspice.SimulationError(f"the model does not hold 10 ps within {cycles} cycles of release")
    return late[-1] + 1, found


def settling_run(where, cal, cycles):
    """From the preset tap through release, with the first fb edge on a reference edge, and a reference step.

    The filter starts at the tap with preset_en low, as the sequencer leaves it, and the ladder holds it
    there for PRESET_CYCLES before release. bias_fast falls as many cycles before release as the sequencer
    drops it in the logic's run at N = 16, so the run starts earlier where that is longer."""
    vdd = where["vdd"]
    opened = cal["bypass_cycles"] * T_REF
    first = max(PRESET_RISE + RELEASE + PRESET_CYCLES * T_REF, FAST_EARLIEST + opened + 0.2e-9)
    first = CLOCK_FIRST + T_REF * np.ceil((first - CLOCK_FIRST) / T_REF)
    count = cycles + 1
    edges = first + T_REF * np.arange(count) - PHASE_STEP * (np.arange(count) >= STEP_CYCLE)
    hold = first - T_REF - 0.2e-9
    stop = edges[-1] + T_REF / 2
    print(f"settling run: {cycles} cycles after release, bias_fast falls {cal['bypass_cycles']} cycles before it; "
          f"ngspice writes {where['folder'] / 'settle.log'} when it ends", flush=True)
    text = settling_deck(where, cal, edges, first - 0.2e-9, hold, first, model.tap_volts(cal["tap"], vdd),
                         first - 0.2e-9 - opened, stop)
    control = ".control\nrun\nwrdata settle.txt v(ref) v(fb) v(xpll.vtune) v(xpll.vctrl) v(xpll.vc1)\n.endc\n.end\n"
    # At -40 C the 20 ps limit has stopped with "timestep too small" just after release in every run so far
    # (full runs of ce1803b and 9ddd496, and the loop benches at ff by hand), which cost the failed run's
    # time on the longest bench of the sign-off; there the run starts at 10 ps.
    limit = "10p" if where["temp"] < 0 else "20p"
    # A run that stops with "timestep too small" goes again at the header's charge tolerance, and then
    # from 20 ps at 10 ps: at ff a 20 ps run stopped 9 ns after release, after singular-matrix warnings on
    # internal nodes of the devices whose drain and source are one node, and a 10 ps run of the same deck
    # went on past that point (development run of the deck).
    tries = [(limit, True), (limit, False)] + ([("10p", False)] if limit == "20p" else [])
    for count, (step, loose) in enumerate(tries, 1):
        deck = text if loose else text.replace(SETTLE_OPTION, "")
        try:
            # 62 minutes at ff and 10 ps beside two other benches (loop bench of ae517f3 by hand)
            run_klu(deck + f".tran 1p {stop:.6e} 0 {step}\n" + control, where["folder"], "settle", minutes=110)
            break
        except ngspice.SimulationError as failure:
            log = where["folder"] / "settle.log"
            if count == len(tries) or not log.exists() or "timestep too small" not in log.read_text().lower():
                raise
            again = tries[count]
            print(f"settling run: {failure}; run again with a {again[0]}s step limit and chgtol "
                  f"{SETTLE_CHGTOL if again[1] else 'of the header'}", flush=True)
    data = ngspice.distinct(ngspice.read_table(where["folder"] / "settle.txt", 5))
    ngspice.check_end(data, stop, "settle")

    time_axis = data[:, 0]
    ref = measure.edge_times(time_axis, data[:, 1], vdd / 2)
    fb = measure.edge_times(time_axis, data[:, 3], vdd / 2)
    ref = ref[ref > first - T_REF / 2]
    error = measure.phase_error(ref, fb)
    if len(error) != len(ref):
        raise ngspice.SimulationError(f"only {len(error)} of {len(ref)} reference cycles had a feedback edge")
    final = {node: data[-1, column] for node, column in (("vtune", 5), ("vctrl", 7), ("vc1", 9))}
    return {"error": error, "final": final, "time": time_axis - first, "vtune": data[:, 5]}


def transistor_start(where, cal, settled, name):
    start = operating_point(where, cal, cal["tap"], False, settled["vctrl"], name)
    start |= {f"xpll.{node}": volts for node, volts in settled.items()}
    start |= {f"xpll.{node}": volts for node, volts in cal["nodes"].items()}
    return start


def reference_delay(where):
    """From a reference edge of the PWL source to the ref pin at half supply, through the kit inverter that
    drives it and into the PFD's input with its wire."""
    vdd = where["vdd"]
    edge = 1e-9
    stop = edge + 0.5e-9
    text = head(where, "reference driver delay") + reference([edge], vdd) + "\n"
    text += "Vfb fb 0 0\nVrst rst 0 0\nIib_pfd vdd ib_pfd 10u\nXpfd vdd 0 ref fb rst ib_pfd up upb dn dnb near pfd\n"
    text += "Cw_ref ref 0 {1f*wire_scale}\n"
    text += f".tran 1p {stop:.6e} 0 1p\n.control\nrun\nwrdata refdelay.txt v(ref)\n.endc\n.end\n"
    ngspice.run(text, where["folder"], "refdelay")
    data = ngspice.read_table(where["folder"] / "refdelay.txt", 1)
    ngspice.check_end(data, stop, "refdelay")
    crossed = measure.edge_times(data[:, 0], data[:, 1], vdd / 2)
    if len(crossed) != 1 or not 0 < crossed[0] - edge < 50e-12:
        raise ngspice.SimulationError(f"refdelay: the ref pin crossed half supply at {crossed} s, not once "
                                      f"within 50 ps of the edge at {edge:g} s")
    return crossed[0] - edge


def unreferenced_run(where, cal, start, hold_fall, stop, name, vectors):
    """The whole pll on transistors from rest to stop with no reference edges, the divider released at
    hold_fall, and the given vectors as wrdata writes them."""
    text = transistor_deck(where, cal["band"], cal["icp"], cal["tap"], [], False, hold_fall, start, stop)
    text += f".tran 1p {stop:.6e} 0 2p\n"
    text += f".control\nrun\nwrdata {name}.txt {' '.join(vectors)}\n.endc\n.end\n"
    run_klu(text, where["folder"], name)
    data = ngspice.read_table(where["folder"] / f"{name}.txt", len(vectors))
    ngspice.check_end(data, stop, name)
    return data


def first_feedback(where, cal, start, hold_fall, name):
    """The whole pll on transistors up to its first fb edge, with no reference edges yet. Returns that edge
    and the ring's frequency over the cycles before it."""
    vdd = where["vdd"]
    stop = hold_fall + T_REF + 0.5e-9
    data = unreferenced_run(where, cal, start, hold_fall, stop, name, ("v(fb)", "v(xpll.ck)"))
    edges = measure.edge_times(data[:, 0], data[:, 1], vdd / 2)
    edges = edges[edges > hold_fall]
    if not len(edges):
        raise ngspice.SimulationError(f"{name}: the divider gave no edge after release")
    ck = measure.edge_times(data[:, 2], data[:, 3], vdd / 2)
    ck = ck[(ck > hold_fall) & (ck < edges[0])]
    if len(ck) < RATIO // 2:
        raise ngspice.SimulationError(f"{name}: only {len(ck)} ring cycles between release and the first fb edge")
    return edges[0], (len(ck) - 1) / (ck[-1] - ck[0])


def free_ring(where, cal, start, name):
    """The whole pll on transistors from rest to RING_START, the divider held throughout. Returns the ring's
    frequency over the last reference cycle, and its change between that cycle's halves in percent."""
    stop = RING_START
    data = unreferenced_run(where, cal, start, stop + T_REF, stop, name, ("v(xpll.ck)",))
    ck = measure.edge_times(data[:, 0], data[:, 1], where["vdd"] / 2)
    _, frequency, ck = ring.rate(ck, stop - T_REF, stop)
    if len(ck) < RATIO // 2:
        raise ngspice.SimulationError(f"{name}: only {len(ck)} ring cycles in the last reference cycle")
    middle = len(ck) // 2
    _, early, _ = ring.rate(ck, ck[0], ck[middle])
    _, late, _ = ring.rate(ck, ck[middle], ck[-1])
    return frequency, 100 * (late / early - 1)


def transistor_run(where, cal, settled, locked_phase):
    """The whole pll on transistors, started in lock: its filter at the model's locked voltages, and its
    reference edges placed on the fb edges it gives alone, less the model's static phase error."""
    vdd = where["vdd"]
    start = transistor_start(where, cal, settled, "locked_op")
    # The ring starts from rest: its tail bias and vtune are kicked and settle over a few ns before release.
    # Its frequency is read before release, with the divider held, in a run that ends there.
    hold_fall = RING_START
    stage("transistor chain: the whole pll from rest to release, for the ring's frequency")
    first_ring, ring_drift = free_ring(where, cal, start, "first_ring")

    # The whole pll's ring runs up to a tenth of a percent off the fit of the ring alone, and the loop is
    # too slow to take that out within the run: at ff the phase error drifted 2 ps a cycle and no spur
    # window was found (full run of dca4a49). So the filter starts shifted by the frequency error over
    # Kvco. The ring's phase at release moves with it by up to 5 ps, which can move the divider's first
    # counted edge, so the first fb edge is taken from a second run from the shifted start.
    shift = (RATIO * F_REF - first_ring) / cal["kvco"]
    start = start | {f"xpll.{node}": start[f"xpll.{node}"] + shift for node in ("vtune", "vctrl", "vc1")}
    stage("transistor chain: the whole pll from the shifted start to its first fb edge")
    first_edge, shifted_ring = first_feedback(where, cal, start, hold_fall, "first_fb_shifted")

    # The source's edges lead the ref pin by the kit inverter's delay; without this the run at ss began
    # 8.6 ps off lock and held that offset through its six locked cycles (stopped full run of ce1803b).
    driver = reference_delay(where)

    count = LOCKED_CYCLES + CHECK_CYCLES + 1
    edges = first_edge - locked_phase - driver + T_REF * np.arange(count) + CHECK_STEP * (np.arange(count) >= LOCKED_CYCLES)
    stop = edges[-1] + T_REF / 2
    text = transistor_deck(where, cal["band"], cal["icp"], cal["tap"], edges, False, hold_fall, start, stop)
    text += f".tran 1p {stop:.6e} 0 2p\n"
    text += ".control\nrun\nwrdata transistors.txt v(ref) v(fb) v(xpll.vtune) v(xpll.ck) i(vdd) v(xpll.vbn_ring)\n"
    text += "print length(time)\n.endc\n.end\n"
    began = time.monotonic()
    stage(f"transistor chain: the whole pll in lock, {count} reference cycles")
    # 40 minutes at ff beside three other benches (loop bench of 92fd797 at ff by hand)
    log = run_klu(text, where["folder"], "transistors", minutes=70)
    seconds = time.monotonic() - began
    data = ngspice.distinct(ngspice.read_table(where["folder"] / "transistors.txt", 6))
    ngspice.check_end(data, stop, "transistors")
    steps = float(re.search(r"length\(time\)\s*=\s*(\S+)", log)[1])

    time_axis = data[:, 0]
    ref = measure.edge_times(time_axis, data[:, 1], vdd / 2)
    fb = measure.edge_times(time_axis, data[:, 3], vdd / 2)
    ck = measure.edge_times(time_axis, data[:, 7], vdd / 2)
    error = measure.phase_error(ref, fb)
    if len(error) != count:
        raise ngspice.SimulationError(f"only {len(error)} of {count} reference cycles had a feedback edge")
    counts = [np.count_nonzero((ck >= start_edge) & (ck < end_edge)) for start_edge, end_edge in zip(fb[:-1], fb[1:])]

    # ring against the fit over the locked cycles
    locked = (ck >= ref[0]) & (ck <= ref[LOCKED_CYCLES - 1])
    inside = ck[locked]
    ring_frequency = (len(inside) - 1) / (inside[-1] - inside[0])
    span = (time_axis >= inside[0]) & (time_axis <= inside[-1])
    vtune_mean = np.trapezoid(data[span, 5], time_axis[span]) / (time_axis[span][-1] - time_axis[span][0])
    fitted = np.polyval(cal["coefficients"], vtune_mean - cal["centre"])
    fit_error = 100 * (ring_frequency / fitted - 1)

    # spur and power over the last run of whole locked cycles before the step
    # The loop holds a static phase error of its own (about 2 ps in the model), so a window is judged by how
    # far the phase error moves within it, not by its distance from zero.
    window = None
    for last in range(LOCKED_CYCLES - 1, WINDOW_CYCLES - 1, -1):
        held = error[last - WINDOW_CYCLES:last + 1]
        if np.ptp(held) <= WINDOW_SPREAD:
            window = (last - WINDOW_CYCLES, last)
            break
    spur = power = None
    if window is not None:
        # spur_dbc reads the last whole cycles of the record it is given, so the record starts an eighth of
        # a cycle early: the samples nearest the window's own ends fall inside it by up to a time step.
        reach = (time_axis >= ref[window[0]] - T_REF / 8) & (time_axis <= ref[window[1]])
        spur = measure.spur_dbc(time_axis[reach], data[reach, 5], F_REF, cal["kvco"], cycles=WINDOW_CYCLES)
        inside = (time_axis >= ref[window[0]]) & (time_axis <= ref[window[1]])
        span = time_axis[inside][-1] - time_axis[inside][0]
        power = vdd * np.trapezoid(-data[inside, 9], time_axis[inside]) / span

    # vbn_ring over every whole reference cycle of the run
    means = [ring.mean(time_axis, data[:, 11], begin, end) for begin, end in zip(ref[:-1], ref[1:])]
    vbn_drift = max(means) - min(means)

    stepped = error[LOCKED_CYCLES:]
    before = (time_axis >= ref[0]) & (time_axis <= ref[LOCKED_CYCLES - 1])
    after = time_axis >= ref[-3]
    return {"error": error, "counts": counts, "spur": spur, "power": power, "window": window, "stepped": stepped,
            "driver": driver, "first_ring": first_ring, "ring_drift": ring_drift, "shift": shift,
            "shifted_ring": shifted_ring,
            "locked_phase": locked_phase, "vbn_drift": vbn_drift,
            "fit_error": fit_error, "ring_frequency": ring_frequency,
            "vtune_change": np.mean(data[after, 5]) - np.mean(data[before, 5]), "seconds": seconds, "steps": steps}


def agreement(settled, predicted):
    """Largest difference of model and settling run from the step on, as a share of the run's largest error there."""
    run = settled["error"][STEP_CYCLE:]
    modelled = predicted["phase_error"][STEP_CYCLE:STEP_CYCLE + len(run)]
    if len(modelled) != len(run) or np.any(np.isnan(modelled)):
        raise ngspice.SimulationError("the model has no phase error for every cycle of the settling run")
    return 100 * np.max(np.abs(modelled - run)) / np.max(np.abs(run))


def loop_bench(where, result):
    """The settling run and the transistor run side by side, each from the logic's codes at N = 16."""
    fit = result["fit"]
    if fit["band"] != result["runs"][RATIO]["codes"]["band"]:
        raise ngspice.SimulationError("the logic chose another band once the pump was measured")
    chosen = refined(result["parameters"], fit)
    cal = {**result["runs"][RATIO]["codes"], **fit, "bias_fast_step": chosen.bias_fast_step,
           "bypass_cycles": result["runs"][RATIO]["bypass_cycles"]}
    cycles, predicted = predicted_settling(chosen, cal)
    # The transistor run starts from the model's locked state, which its own locked_error checks.
    start = {node: float(predicted[node][-1]) for node in ("vtune", "vctrl", "vc1")}
    locked_phase = float(predicted["phase_error"][-1])
    began = time.monotonic()

    out, settled = {}, None
    if where["wire_scale"] == 1:
        # The run's length follows the model's prediction, up to a count that keeps CI inside its time.
        run_length = min(max(cycles + LAST_CYCLES, SETTLE_LEAST), SETTLE_LIMIT)
        stage("the preset run, the settling run and the transistor chain, side by side")
        preset, settled, locked = together((preset_run, where, cal), (settling_run, where, cal, run_length),
                                           (transistor_run, where, cal, start, locked_phase))
        out.update(preset)
        out["settle_cycles_predicted"] = cycles
        out["settle_cycles_run"] = run_length
        last = settled["error"][-LAST_CYCLES:]
        out["lock_error_ps"] = np.max(np.abs(last)) * 1e12
        out["static_phase_error_ps"] = np.mean(last) * 1e12
        out["agreement_pct"] = agreement(settled, predicted)
    else:
        stage("the transistor chain")
        locked = transistor_run(where, cal, start, locked_phase)
    return {"cal": cal, "out": out, "settled": settled, "locked": locked, "start": start,
            "seconds": {"loop_runs": time.monotonic() - began, "transistors": locked["seconds"]}}


def print_loop(where, result):
    cal, out, locked = result["cal"], result["out"], result["locked"]
    print("form: two runs at N = 16; a settling run with a behavioural ring and dividers fitted to the settled "
          "ring at this corner, the rest on transistors; then the whole loop on transistors alone, started in lock")
    print(f"fit_band = {cal['band']}")
    print(f"fit_icp = {cal['icp']}")
    print(f"fit_tap = {cal['tap']}")
    print(f"fit_kvco_ghz_per_v = {cal['kvco'] / 1e9:.4f}")
    print(f"fit_vtune_lock_v = {cal['v_lock']:.4f}")
    print(f"preset_offset_mv = {(model.tap_volts(cal['tap'], where['vdd']) - cal['v_lock']) * 1e3:.2f}")
    print(f"fit_residual_pct = {cal['residual'] * 100:.4f}")
    if result["settled"] is None:
        print("settling run: not run at wire_scale 2, where no row asks for it; the transistor run starts "
              "from the fitted lock voltage")
    else:
        print("settling run (behavioural ring and dividers, the rest on transistors):")
        for name in ("preset_far_error_mv", "preset_error_vtune_mv", "preset_error_vctrl_mv", "preset_error_vc1_mv"):
            print(f"{name} = {out[name]:.3f}")
        print(f"preset_icp_ref_shift_pct = {out['preset_icp_ref_shift_pct']:.3f}")
        print(f"bias_fast_open_cycles = {cal['bypass_cycles']}")
        print(f"settle_cycles_predicted = {out['settle_cycles_predicted']}")
        print(f"settle_cycles_run = {out['settle_cycles_run']}")
        if out["settle_cycles_run"] < out["settle_cycles_predicted"] + LAST_CYCLES:
            print(f"settling run: cut at {SETTLE_LIMIT} cycles, short of the model's settling time and "
                  f"{LAST_CYCLES} cycles more, so lock_error_ps is taken before the model expects lock")
        print(f"lock_error_ps = {out['lock_error_ps']:.3f}")
        print(f"static_phase_error_ps = {out['static_phase_error_ps']:.3f}")
        print(f"agreement_pct = {out['agreement_pct']:.2f}")
    print("transistor run (whole loop on transistors, started in lock):")
    print(f"reference_driver_ps = {locked['driver'] * 1e12:.2f}")
    print(f"first_ring_ghz = {locked['first_ring'] / 1e9:.5f}")
    print(f"first_ring_drift_pct = {locked['ring_drift']:.4f}")
    print(f"start_shift_mv = {locked['shift'] * 1e3:.3f}")
    print(f"first_fb_shifted_ring_ghz = {locked['shifted_ring'] / 1e9:.5f}")
    print(f"model_static_phase_error_ps = {locked['locked_phase'] * 1e12:.3f}")
    print(f"vbn_ring_drift_uv = {locked['vbn_drift'] * 1e6:.2f}")
    print(f"ring_ghz = {locked['ring_frequency'] / 1e9:.5f}")
    print(f"fit_error_pct = {locked['fit_error']:.4f}")
    print(f"locked_error_ps = {np.max(np.abs(locked['error'][:LOCKED_CYCLES])) * 1e12:.3f}")
    print(f"ring_cycles_per_fb_min = {min(locked['counts'])}")
    print(f"ring_cycles_per_fb_max = {max(locked['counts'])}")
    first_step, end_step = locked["stepped"][0], locked["stepped"][-1]
    # A late feedback edge (positive error) must raise vtune, and the error must shrink.
    right_sign = np.sign(locked["vtune_change"]) == np.sign(np.mean(locked["stepped"])) and abs(end_step) < abs(first_step)
    print(f"step_error_first_ps = {first_step * 1e12:.3f}")
    print(f"step_error_last_ps = {end_step * 1e12:.3f}")
    print(f"step_vtune_change_mv = {locked['vtune_change'] * 1e3:.3f}")
    print(f"correction_sign_right = {int(right_sign)}")
    if locked["window"] is None:
        print(f"spur and power: in no {WINDOW_CYCLES} whole cycles before the step did the phase error move by "
              f"{WINDOW_SPREAD * 1e12:.0f} ps or less, so neither is measured")
    else:
        print(f"window_cycles = {locked['window'][0]} to {locked['window'][1]}")
        print(f"spur_dbc = {locked['spur']:.2f}")
        print(f"power_mw = {locked['power'] * 1e3:.3f}")
    print(f"transistor_ms_per_step = {locked['seconds'] / locked['steps'] * 1e3:.3f}")
    for name, seconds in result["seconds"].items():
        print(f"{name}_seconds = {seconds:.0f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--loop", action="store_true", help="go on to the transistor loop at N = 16")
    arguments = parser.parse_args()
    started = time.monotonic()
    where = ngspice.corner()

    # The loop bench with doubled wire loads is left out of the whole run. Its three runs took 10,394
    # CPU-s of the 60,086 in the whole run of 5411237, which ran 8,064 s, past CI's 120 minutes; the one
    # row that needs them (reference_spur_wire2x) read -81.41, -74.10 and -80.79 dBc there and stands in
    # signoff/pending until the loop bench is cut.
    if arguments.loop and where["wire_scale"] != 1 and not os.environ.get("BOWRIQ_LOOP_WIRE2X"):
        print("loop bench: not run with doubled wire loads in the whole run, to keep it inside CI's time; "
              "BOWRIQ_LOOP_WIRE2X=1 runs it", file=sys.stderr)
        sys.exit(1)

    if arguments.loop:
        # the longest chain of the whole sign-off: every deck of this bench keeps the normal priority
        ngspice.NICE = 0
    result = model_bench(where, arguments.loop)
    print_model(result, arguments.loop)
    if arguments.loop:
        looped = loop_bench(where, result)
        print_loop(where, looped)
        if looped["settled"] is not None:
            plot(where["folder"] / "lock_transient.png", looped["settled"])
    print(f"bench_seconds = {time.monotonic() - started:.0f}")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.0f}")


def plot(path, settled):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True)
    upper.plot((np.arange(len(settled["error"]))) * T_REF * 1e9, settled["error"] * 1e12, ".", markersize=3)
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
    except (ngspice.SimulationError, cosim.CosimError, ValueError) as failure:
        print(f"model bench: {failure}", file=sys.stderr)
        sys.exit(1)
