"""Pump bench measurement against synthetic records and readings with known answers."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from bowriq.ngspice import SimulationError

spec = importlib.util.spec_from_file_location("pump_bench", Path(__file__).parent.parent / "benches" / "pump.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

UP = 24e-6
DN = 23.5e-6
RAMP = 4e-12


def trapezoid(start, stop, height):
    return [(start - RAMP / 2, 0.0), (start + RAMP / 2, height), (stop - RAMP / 2, height), (stop + RAMP / 2, 0.0)]


def spike(at, charge):
    """A triangle of the given charge, standing for an edge's switching charge."""
    return [(at, 0.0), (at + RAMP, charge / RAMP), (at + 2 * RAMP, 0.0)]


def record(plan, up=UP, dn=DN, leak=2e-9, edge_up=(-0.3e-15, 0.2e-15), edge_dn=(0.25e-15, -0.1e-15)):
    """Current into vctrl for a plan: each pulse with its own rise and fall charge, and a steady leak."""
    pieces = []
    for entry in plan:
        for kind, width, rise, _, _ in entry["pulses"]:
            height, (on, off) = (up, edge_up) if kind == "up" else (-dn, edge_dn)
            pieces += [trapezoid(rise, rise + width, height), spike(rise, on), spike(rise + width, off)]
    stop = plan[-1]["end"]
    corners = np.array([at for piece in pieces for at, _ in piece])
    time = np.unique(np.concatenate([np.linspace(0.0, stop, 2001), corners]))
    current = np.full_like(time, leak)
    for piece in pieces:
        at, level = np.array(piece).T
        current += np.interp(time, at, level, left=0.0, right=0.0)
    return time, current


# plan

def test_plan_visits_every_code_at_every_level():
    plan = bench.schedule()
    assert sorted((entry["code"], entry["level"]) for entry in plan) == sorted(
        (code, level) for code in bench.CODES for level in bench.LEVELS)


def test_pulse_windows_hold_their_pulse_and_nothing_else():
    plan = bench.schedule()
    windows = [(start, stop, rise, width) for entry in plan for _, width, rise, start, stop in entry["pulses"]]
    for (start, stop, rise, width), (next_start, *_) in zip(windows, windows[1:]):
        assert start < rise - bench.EDGE and rise + width + bench.EDGE < stop < next_start
    assert all(stop - start == pytest.approx(bench.WINDOW) for start, stop, *_ in windows)


def test_amplifiers_are_sampled_after_the_settling_time():
    plan = bench.schedule()
    for before, entry in zip(plan, plan[1:]):
        settle = bench.LEVEL_STEP + bench.LEVEL_SETTLE if entry["level"] != before["level"] else bench.CODE_SETTLE
        assert entry["sample"][0] >= before["end"] + settle - bench.LEAD - bench.SAMPLE - 1e-15
        assert entry["sample"][1] < entry["pulses"][0][2]


def test_code_bits_change_between_points():
    plan = bench.schedule([(0, 0.2), (16, 0.2), (31, 0.2)])
    assert bench.code_changes(plan, 4) == [(0.0, 0), (plan[0]["end"], 1)]
    assert bench.code_changes(plan, 0) == [(0.0, 0), (plan[1]["end"], 1)]


def test_inverter_source_is_the_complement_of_the_pin():
    text = bench.pump.pin_driver("up", [(0.0, 0), (1e-9, 1)], 0.7)
    assert text.startswith("Vup up_n 0 PWL(0.000000000e+00 0.7 9.950000000e-10 0.7 1.005000000e-09 0)")
    assert "INVx2_ASAP7_75t_R" in text


# currents

def test_currents_of_a_synthetic_record():
    plan = bench.schedule([(16, 0.3)])
    time, current = record(plan)

    up, dn = bench.pulse_currents(time, current, plan[0])

    assert up == pytest.approx(UP, rel=1e-4)
    assert dn == pytest.approx(DN, rel=1e-4)


def test_up_and_dn_are_kept_apart():
    plan = bench.schedule([(16, 0.3)])
    time, current = record(plan, up=DN, dn=UP)

    up, dn = bench.pulse_currents(time, current, plan[0])

    assert up == pytest.approx(DN, rel=1e-4)
    assert dn == pytest.approx(UP, rel=1e-4)


def test_reversed_record_fails_the_mismatch():
    plan = bench.schedule([(16, 0.3)])
    time, current = record(plan)

    up, dn = bench.pulse_currents(time, -current, plan[0])

    assert up == pytest.approx(-UP, rel=1e-4)
    with pytest.raises(SimulationError):
        bench.mismatch_pct(up, dn)


def test_truncated_record_fails():
    plan = bench.schedule([(16, 0.3)])
    time, current = record(plan)
    cut = time < plan[0]["pulses"][-1][2]

    with pytest.raises(SimulationError):
        bench.pulse_currents(time[cut], current[cut], plan[0])


def test_mismatch_sign_and_scale():
    assert bench.mismatch_pct(1.02e-6, 0.98e-6) == pytest.approx(4.0)
    assert bench.mismatch_pct(0.98e-6, 1.02e-6) == pytest.approx(-4.0)


# statistics

def test_spread_of_known_values():
    found = bench.spread([1.0, -3.0, 2.0])

    assert found["mean"] == pytest.approx(0.0)
    assert found["sigma"] == pytest.approx(np.sqrt(7.0))
    assert found["worst"] == -3.0 and found["worst_index"] == 1
    assert found["bound"] == pytest.approx(3 * np.sqrt(7.0))


@pytest.mark.parametrize("values", [[1.0], [1.0, np.nan], []])
def test_spread_needs_finite_values(values):
    with pytest.raises(SimulationError):
        bench.spread(values)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_point_takes_the_larger_of_seed_and_bound(order):
    # one point is set by a lone seed, the other by its mean and spread
    lone = {"worst": -1.9, "bound": 0.8}
    spread_out = {"worst": 1.2, "bound": 1.5}
    names = [((0, 0.2), lone), ((31, 0.5), spread_out)]
    table = dict(names[index] for index in order)

    point, value = bench.worst_point(table)

    assert point == (0, 0.2) and value == pytest.approx(1.9)


def test_worst_point_of_nothing_fails():
    with pytest.raises(SimulationError):
        bench.worst_point({})


def test_pieces_recover_known_slopes():
    rng = np.random.default_rng(5)
    offset = rng.normal(0, 0.8, 30)
    sense = rng.normal(0, 0.1, 30)
    rest = rng.normal(0, 0.05, 30)
    total = -1.5 + 0.4 * offset + 1.0 * sense + rest

    found = bench.pieces(total, offset, sense)

    assert found["per_mv"] == pytest.approx(0.4, abs=0.03)
    assert found["per_sense"] == pytest.approx(1.0, abs=0.2)
    assert found["ea1"] == pytest.approx(3 * 0.4 * np.std(offset, ddof=1), rel=0.08)
    assert found["sources"] == pytest.approx(3 * np.std(rest, ddof=1), rel=0.1)


def test_pieces_need_matching_readings():
    with pytest.raises(SimulationError):
        bench.pieces(np.zeros(5), np.zeros(4), np.zeros(5))


# netlist values

NETLIST = """.subckt cp vdd vss dump ea1_out
Rsense ea1_out dump {30k*res_scale}
.ends cp
.subckt other a b
Rsense a b 1k
.ends other
"""


def test_resistor_from_the_netlist():
    assert bench.resistor(NETLIST, "cp", "Rsense", 1.2) == pytest.approx(36e3)
    assert bench.resistor(NETLIST, "other", "Rsense", 1.2) == pytest.approx(1e3)


@pytest.mark.parametrize("cell, name", [("cp", "Rmissing"), ("absent", "Rsense")])
def test_missing_resistor_fails(cell, name):
    with pytest.raises(SimulationError):
        bench.resistor(NETLIST, cell, name, 1.0)


SWITCHED = """.subckt cp vdd vss dump ea1_out
Rsense ea1_out dump {80k*res_scale} $ fixed part
Rsense0 ea1_out rsense0 {640k*res_scale}
Rsense1 ea1_out rsense1 {320k*res_scale}
Rsense2 ea1_out rsense2 {160k*res_scale}
Rsense3 ea1_out rsense3 {80k*res_scale}
Rsense4 ea1_out rsense4 {40k*res_scale}
.ends cp
"""


@pytest.mark.parametrize("code", [0, 1, 5, 16, 31])
def test_sense_resistance_follows_the_code(code):
    # each set bit adds its conductance, so the resistance goes as 1 / (8 + code)
    assert bench.sense_resistance(SWITCHED, code, 1.0) == pytest.approx(640e3 / (8 + code))
    assert bench.sense_resistance(SWITCHED, code, 1.2) == pytest.approx(1.2 * 640e3 / (8 + code))


def test_sense_resistance_needs_every_bit():
    text = SWITCHED.replace("Rsense3 ea1_out rsense3 {80k*res_scale}\n", "")
    assert bench.sense_resistance(text, 7, 1.0) == pytest.approx(640e3 / 15)
    with pytest.raises(SimulationError):
        bench.sense_resistance(text, 8, 1.0)


# settling

def test_ripple_of_a_ringing_record():
    time = np.linspace(0.0, 200e-9, 4001)
    values = 0.1 + 3e-3 * np.sin(2 * np.pi * 10e6 * time)

    assert bench.ripple(time, values, 50e-9, 150e-9) == pytest.approx(6e-3, rel=1e-3)
    assert bench.ripple(time, np.full_like(time, 0.1), 50e-9, 150e-9) == pytest.approx(0.0)


def test_ripple_outside_the_record_fails():
    time = np.linspace(0.0, 100e-9, 11)
    with pytest.raises(SimulationError):
        bench.ripple(time, np.zeros(11), 50e-9, 150e-9)


# EA2 loop gain

FREQ = np.logspace(3, 10, 141)


def two_poles(gain=1e4, first=1e3, second=30e6):
    return gain / ((1 + 1j * FREQ / first) * (1 + 1j * FREQ / second))


def test_margin_of_two_poles():
    crossing, margin = bench.phase_margin(FREQ, two_poles())

    # |gain| = 1 solved for the square of the frequency
    squared = np.roots([1 / (1e3 * 30e6) ** 2, 1 / 1e3 ** 2 + 1 / 30e6 ** 2, 1 - 1e4 ** 2])
    expected = np.sqrt(squared[squared > 0][0])
    assert crossing == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(180 - 90 - np.degrees(np.arctan(crossing / 30e6)), abs=0.5)


def test_margin_of_an_oscillating_loop_is_negative():
    delay = np.exp(-2j * np.pi * FREQ * 40e-9)
    _, margin = bench.phase_margin(FREQ, two_poles() * delay)
    assert margin < 0


def test_least_margin_of_several_crossings():
    # a resonance near 100 MHz lifts the gain back over unity after the first crossing
    ratio = FREQ / 100e6
    resonance = 1 / (1 - ratio ** 2 + 1j * ratio / 200)
    found, margin = bench.phase_margin(FREQ, two_poles() * resonance)
    assert found == pytest.approx(100e6, rel=0.05)
    assert margin < 0


@pytest.mark.parametrize("loop", [
    two_poles(gain=0.5),                         # never above unity
    np.full_like(FREQ, 10.0, dtype=complex),     # still above unity at the top
    -two_poles(),                                # positive feedback
])
def test_loop_without_a_proper_crossover_fails(loop):
    with pytest.raises(SimulationError):
        bench.phase_margin(FREQ, loop)


def test_loop_with_nan_fails():
    loop = two_poles()
    loop[5] = np.nan
    with pytest.raises(SimulationError):
        bench.phase_margin(FREQ, loop)


def test_series_source_goes_on_ea2s_output():
    assert bench.break_output("Xea2 vdd vss dump ea1_out vbp_up ib_amp2 cp_amp") == (
        "Xea2 vdd vss dump ea1_out vbp_amp ib_amp2 cp_amp")
    with pytest.raises(SimulationError):
        bench.break_output("Xea2 vdd vss dump ea1_out other ib_amp2 cp_amp")


# stability

def quiet_run(ripple=0.1e-3):
    return {point: {"ripple": ripple} for point in bench.points()}


def margins(margin=60.0):
    return {point: {"margin": margin, "crossover": 20e6} for point in bench.loop_points()}


def test_a_quiet_run_with_margin_is_stable():
    assert not bench.unstable(quiet_run(), margins())


def test_ripple_at_one_point_makes_a_seed_unstable():
    run = quiet_run()
    run[bench.points()[3]]["ripple"] = 5e-3
    assert bench.unstable(run, margins())


def test_no_margin_at_one_point_makes_a_seed_unstable():
    found = margins()
    found[bench.loop_points()[-1]]["margin"] = -3.0
    assert bench.unstable(quiet_run(), found)


def test_the_whole_run_takes_ten_seeds_and_the_sweep_thirty():
    assert bench.SEEDS == tuple(range(1, 11))
    assert bench.SWEEP_SEEDS == tuple(range(1, 31))


def test_windows_are_long_and_equal_for_both_widths():
    plan = bench.schedule()
    lengths = {round(stop - start, 15) for entry in plan for *_, start, stop in entry["pulses"]}
    assert lengths == {round(bench.WINDOW, 15)}
    assert bench.WINDOW >= 90e-9


def test_ea1_copy_keeps_its_parameters():
    assert bench.rename_cell("Xea1 vdd vss vctrl dump ea1_out ib_amp1 cp_amp cc=3p", "cp_amp_ea1") == (
        "Xea1 vdd vss vctrl dump ea1_out ib_amp1 cp_amp_ea1 cc=3p")
    kept, _ = bench.placement()
    assert any(line.split()[0] == "Xea1" and bench.pump.cell(line) == bench.EA1_CELL for line in kept)
