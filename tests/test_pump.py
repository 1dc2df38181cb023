"""Pump measurement against synthetic current records with known answers."""

from pathlib import Path

import numpy as np
import pytest

from bowriq import pump
from bowriq.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"

UP = 24e-6
DN = 23e-6
RESET = 40e-12
DELAY = 30e-12
RAMP = 5e-12
GLITCH = -30e-18


def trapezoid(start, stop, height):
    """Corners of a pulse whose area is height times (stop - start)."""
    return [(start - RAMP / 2, 0.0), (start + RAMP / 2, height), (stop - RAMP / 2, height), (stop + RAMP / 2, 0.0)]


def record(up=UP, dn=DN, glitch=GLITCH, seed=3):
    """Current into vctrl for the bench's cycle plan, sampled on an uneven grid that holds every corner."""
    pieces = []
    for edge, (offset, _) in zip(pump.ref_edges(), pump.plan()):
        reset = edge + max(offset, 0.0) + DELAY + RESET
        pieces.append(trapezoid(edge + DELAY, reset, up))
        pieces.append(trapezoid(edge + offset + DELAY, reset, -dn))
        # a triangle of the glitch charge after the reset
        pieces.append([(reset + RAMP, 0.0), (reset + 2 * RAMP, 2 * glitch / (2 * RAMP)), (reset + 3 * RAMP, 0.0)])

    rng = np.random.default_rng(seed)
    grid = np.cumsum(rng.uniform(0.3e-12, 1.7e-12, size=int(1.1 * pump.stop_time() / 1e-12)))
    corners = np.array([at for piece in pieces for at, _ in piece])
    time = np.unique(np.concatenate([[0.0], grid[grid < pump.stop_time()], corners, [pump.stop_time()]]))

    current = np.zeros_like(time)
    for piece in pieces:
        at, level = np.array(piece).T
        current += np.interp(time, at, level, left=0.0, right=0.0)
    return time, current


def groups(charges):
    offset = np.array([cycle[0] for cycle in pump.plan()])
    kind = np.array([cycle[1] for cycle in pump.plan()])
    step = kind == "step"
    return (charges[step & (offset == 0)], charges[step & (offset > 0)], charges[step & (offset < 0)],
            charges[kind == "quiet"])


# charge

def test_charge_of_trapezoid():
    time = np.array([0.0, 1e-12, 2e-12, 12e-12, 13e-12, 20e-12])
    current = np.array([0.0, 0.0, 10e-6, 10e-6, 0.0, 0.0])

    assert pump.charge(time, current, 0.0, 20e-12) == pytest.approx(110e-18, rel=1e-12)
    # a window that cuts the ramps is interpolated
    assert pump.charge(time, current, 1.5e-12, 12.5e-12) == pytest.approx(107.5e-18, rel=1e-12)


def test_charge_outside_the_record_raises():
    time = np.linspace(0, 1e-9, 11)

    with pytest.raises(SimulationError):
        pump.charge(time, np.zeros(11), -1e-12, 0.5e-9)
    with pytest.raises(SimulationError):
        pump.charge(time, np.zeros(11), 0.5e-9, 1.1e-9)


# currents from a whole record

def test_currents_of_synthetic_record():
    time, current = record()
    zero, late, early, quiet = groups(pump.cycle_charges(time, current, pump.ref_edges()))

    up, dn = pump.currents(zero, late, early, pump.OFFSET)

    assert up == pytest.approx(UP, rel=1e-6)
    assert dn == pytest.approx(DN, rel=1e-6)
    assert np.mean(quiet) == pytest.approx((UP - DN) * RESET + GLITCH, rel=1e-6)


def test_up_and_dn_are_kept_apart():
    time, current = record(up=DN, dn=UP)

    up, dn = pump.currents(*groups(pump.cycle_charges(time, current, pump.ref_edges()))[:3], pump.OFFSET)

    assert up == pytest.approx(DN, rel=1e-6)
    assert dn == pytest.approx(UP, rel=1e-6)


def test_currents_scale_with_the_record():
    time, current = record()

    up, dn = pump.currents(*groups(pump.cycle_charges(time, 2 * current, pump.ref_edges()))[:3], pump.OFFSET)

    assert up == pytest.approx(2 * UP, rel=1e-6)
    assert dn == pytest.approx(2 * DN, rel=1e-6)


def test_reversed_current_gives_negative_currents():
    time, current = record()

    up, dn = pump.currents(*groups(pump.cycle_charges(time, -current, pump.ref_edges()))[:3], pump.OFFSET)

    assert up == pytest.approx(-UP, rel=1e-6)
    assert dn == pytest.approx(-DN, rel=1e-6)


def test_currents_need_every_offset():
    charges = np.array([1e-16, 2e-16])

    with pytest.raises(SimulationError):
        pump.currents(charges, charges, np.array([]), pump.OFFSET)
    with pytest.raises(SimulationError):
        pump.currents(charges, np.array([np.nan]), charges, pump.OFFSET)
    with pytest.raises(ValueError):
        pump.currents(charges, charges, charges, 0.0)


# short or garbled records

def test_short_record_raises():
    time, current = record()
    early = time < pump.ref_edges()[-1] + 0.5 * pump.PERIOD

    with pytest.raises(SimulationError, match="covers"):
        pump.cycle_charges(time[early], current[early], pump.ref_edges())


def with_nan(array):
    array = array.copy()
    array[len(array) // 2] = np.nan
    return array


def with_swap(array):
    array = array.copy()
    middle = len(array) // 2
    array[[middle, middle + 1]] = array[[middle + 1, middle]]
    return array


TIME, CURRENT = record()
GARBLED = {
    "empty": (np.array([]), np.array([])),
    "lengths differ": (TIME, CURRENT[:-1]),
    "nan in current": (TIME, with_nan(CURRENT)),
    "nan in time": (with_nan(TIME), CURRENT),
    "unsorted time": (with_swap(TIME), CURRENT),
    "sparse cycle": (np.array([0.0, pump.stop_time()]), np.zeros(2)),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_record_raises(case):
    time, current = GARBLED[case]

    with pytest.raises(SimulationError):
        pump.cycle_charges(time, current, pump.ref_edges())


def test_truncated_run_raises():
    with pytest.raises(SimulationError, match="stopped"):
        pump.read_record(CASES / "pump_truncated.txt", pump.stop_time())


def test_missing_probe_raises():
    with pytest.raises(SimulationError):
        pump.read_record(CASES / "pump_four_vectors.txt", 5e-11)


# reset pulse

def test_overlap_of_square_pulses():
    time = np.arange(0, pump.stop_time(), 1e-12)
    edges = pump.ref_edges()[:4]
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    for edge in edges:
        up[(time >= edge + 20e-12) & (time < edge + 80e-12)] = 0.7
        dn[(time >= edge + 45e-12) & (time < edge + 80e-12)] = 0.7

    assert pump.overlaps(time, up, dn, 0.35, edges) == pytest.approx([35e-12] * 4, abs=1.5e-12)
    with pytest.raises(SimulationError):
        pump.overlaps(time, up, np.zeros_like(time), 0.35, edges)


# blocks taken from the top level

def test_ladder_comes_along_while_the_bias_needs_it():
    ports, cards = pump.top_level(CASES / "pll_bias_vlad.sp")
    kept, wires, nets = pump.instances(ports, cards)

    assert sorted(line.split()[-1] for line in kept) == ["bias", "cp", "cp_amp", "cp_amp", "lf", "pfd", "vpreset"]
    assert sorted(line.split()[0] for line in wires) == ["Cw_dump", "Cw_vlad"]
    assert "near" in ports and "near" in nets


def test_bias_on_its_own_leaves_the_ladder_out():
    ports, cards = pump.top_level(CASES / "pll_bias_plain.sp")
    kept, wires, nets = pump.instances(ports, cards)

    assert sorted(line.split()[-1] for line in kept) == ["bias", "cp", "cp_amp", "cp_amp", "pfd"]
    assert [line.split()[0] for line in wires] == ["Cw_dump"]
    assert "vc1" not in nets


def test_missing_amplifier_raises():
    with pytest.raises(SimulationError):
        pump.instances(*pump.top_level(CASES / "pll_one_amplifier.sp"))


def test_deck_ties_the_code():
    where = {"vdd": 0.7, "header": Path("header.spice"), "netlist": Path("cells.spice")}

    text = pump.deck(where, 5, 0.35)

    for bit, cell in enumerate(("TIEHI", "TIELO", "TIEHI", "TIELO", "TIELO")):
        assert f"Xtie_icp{bit} 0 vdd icp{bit} {cell}x1_ASAP7_75t_R" in text
    assert "Xtie_enable 0 vdd enable TIEHIx1_ASAP7_75t_R" in text
    assert "Xtie_preset_en 0 vdd preset_en TIELOx1_ASAP7_75t_R" in text
    assert "Vvctrl vctrl 0 0.35" in text
    assert "Xtie_near" not in text and "Xtie_ref" not in text


# start from enable

def settling_record(delay=0.4e-6, offset=0.8e-3, ringing=0.0):
    time = np.linspace(0.0, 3e-6, 3001)
    after = np.clip(time - delay, 0.0, None)
    step = offset - 0.3 * np.exp(-after / 50e-9) * (time > delay) - 0.3 * (time <= delay)
    return time, step + ringing * np.sin(2 * np.pi * 9e6 * time)


def test_settle_time_against_the_settled_value():
    time, values = settling_record()

    found = pump.settle_time(time, [values, np.full_like(time, -2e-3)], 20e-9)

    # 0.3 V decays to 1 mV in ln(300) time constants
    assert found == pytest.approx(0.4e-6 + 50e-9 * np.log(300) - 20e-9, abs=3e-9)


def test_settle_time_waits_for_the_slower_reading():
    time, fast = settling_record(delay=0.2e-6)
    _, slow = settling_record(delay=0.9e-6)

    assert pump.settle_time(time, [fast, slow], 0.0) == pytest.approx(pump.settle_time(time, [slow], 0.0))


def test_an_oscillating_record_never_settles():
    time, values = settling_record(ringing=5e-3)

    with pytest.raises(SimulationError):
        pump.settle_time(time, [values], 20e-9)


def test_a_short_record_cannot_be_judged():
    time, values = settling_record()

    with pytest.raises(SimulationError):
        pump.settle_time(time[:100], [values[:100]], 20e-9)


# placement

def test_cell_and_nets_skip_instance_parameters():
    line = "Xea1 vdd vss vctrl dump ea1_out ib_amp1 cp_amp cc=3p"
    assert pump.cell(line) == "cp_amp"
    assert pump.nodes(line) == ["vdd", "vss", "vctrl", "dump", "ea1_out", "ib_amp1"]
    assert pump.cell("Xea2 vdd vss dump ea1_out vbp_up ib_amp2 cp_amp") == "cp_amp"


def test_the_pll_places_both_amplifiers():
    ports, cards = pump.top_level()
    kept, _, _ = pump.instances(ports, cards)
    assert sorted(pump.cell(line) for line in kept if line.split()[0].lower() in ("xea1", "xea2")) == ["cp_amp"] * 2
