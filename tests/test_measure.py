"""Measurement functions against synthetic waveforms with known answers."""

import math
from pathlib import Path

import numpy as np
import pytest

from bowriq import measure
from bowriq.ngspice import SimulationError, check_end, read_table

CASES = Path(__file__).parent / "cases"
F_REF = 400e6
F_RING = 6.4e9
KVCO = 2.5e9


def uneven_time(stop, step, seed=1):
    """Time points from 0 to stop with steps spread between 0.3 and 1.7 times step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, size=int(2 * stop / step) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def triangle(time, period):
    """1 at whole periods, 0 half-way, linear in between."""
    return 2 * np.abs((time / period) % 1 - 0.5)


def four_phases(period, cycles, shift_deg=None):
    """Rising edges of i, q, ib, qb, each phase moved by its own shift in degrees."""
    shift_deg = shift_deg or {}
    start = np.arange(cycles) * period + 3 * period
    rising = {}
    for position, name in enumerate(measure.PHASES):
        offset = (position * 90 + shift_deg.get(name, 0)) / 360 * period
        rising[name] = start + offset
    # qb gets an extra edge ahead of the first i edge, as a real record would
    rising["qb"] = np.concatenate([[rising["qb"][0] - period], rising["qb"]])
    return rising


# edge_times

def test_edges_of_sampled_sine():
    period = 1 / F_RING
    step = period / 1000
    time = np.arange(20000) * step + 0.37 * step
    voltage = np.sin(2 * np.pi * F_RING * time)

    rising = measure.edge_times(time, voltage, 0.0, +1)
    falling = measure.edge_times(time, voltage, 0.0, -1)

    assert len(rising) == 19 and len(falling) == 20
    np.testing.assert_allclose(rising, np.arange(1, 20) * period, rtol=0, atol=1e-3 * step)
    np.testing.assert_allclose(falling, (np.arange(20) + 0.5) * period, rtol=0, atol=1e-3 * step)


def test_edges_of_ramp_with_uneven_steps():
    period = 1e-9
    time = uneven_time(10.5e-9, 7e-12)
    voltage = triangle(time, period)
    step = np.min(np.diff(time))

    rising = measure.edge_times(time, voltage, 0.3, +1)
    falling = measure.edge_times(time, voltage, 0.3, -1)

    # the triangle is 0.3 going down at 0.35 T and going up at 0.65 T
    np.testing.assert_allclose(rising, (np.arange(10) + 0.65) * period, rtol=0, atol=1e-3 * step)
    np.testing.assert_allclose(falling, (np.arange(11) + 0.35) * period, rtol=0, atol=1e-3 * step)


def test_edge_on_a_sample_alternates():
    time = np.arange(5.0)
    voltage = np.array([0.0, 0.5, 1.0, 0.5, 0.0])

    assert list(measure.edge_times(time, voltage, 1.0, +1)) == [2.0]
    assert list(measure.edge_times(time, voltage, 1.0, -1)) == [2.0]


def test_edges_with_bad_direction():
    with pytest.raises(ValueError):
        measure.edge_times([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, 0)


# frequency

def test_frequency_of_square_wave():
    time = uneven_time(50 / F_RING, 0.5e-12)
    voltage = 0.35 + 0.35 * np.tanh(4 * np.sin(2 * np.pi * F_RING * time + 0.3))

    assert measure.frequency(time, voltage, 0.35) == pytest.approx(F_RING, rel=1e-4)
    assert measure.frequency(time, voltage, 0.35, skip=10) == pytest.approx(F_RING, rel=1e-4)


def test_frequency_needs_three_edges():
    period = 1e-9
    time = np.linspace(0, 2.9 * period, 3000)
    voltage = triangle(time, period)

    assert measure.frequency(time, voltage, 0.5) == pytest.approx(1 / period, rel=1e-9)
    with pytest.raises(ValueError):
        measure.frequency(time, voltage, 0.5, skip=1)


# phase_error

REF = np.arange(40) / F_REF + 1e-9


def test_late_feedback_is_positive():
    error = measure.phase_error(REF, REF + 7e-12)

    assert len(error) == len(REF)
    np.testing.assert_allclose(error, 7e-12, rtol=0, atol=1e-18)


def test_early_feedback_is_negative():
    error = measure.phase_error(REF, REF - 7e-12)

    np.testing.assert_allclose(error, -7e-12, rtol=0, atol=1e-18)


def test_missing_feedback_edge_is_skipped():
    fb = np.delete(REF + 7e-12, 20)

    error = measure.phase_error(REF, fb)

    assert len(error) == len(REF) - 1
    np.testing.assert_allclose(error, 7e-12, rtol=0, atol=1e-18)


def test_large_error_stays_paired():
    error = measure.phase_error(REF, REF + 0.4 / F_REF)

    np.testing.assert_allclose(error, 0.4 / F_REF, rtol=1e-9)


def test_swapped_trains_flip_sign():
    error = measure.phase_error(REF + 7e-12, REF)

    np.testing.assert_allclose(error, -7e-12, rtol=0, atol=1e-18)


def test_unrelated_feedback_raises():
    with pytest.raises(ValueError):
        measure.phase_error(REF, REF[::3] + 7e-12)
    with pytest.raises(ValueError):
        measure.phase_error(REF, REF + 100 / F_REF)


# spur_dbc

def ripple_record(amplitude, harmonic=1, seed=2):
    time = uneven_time(20.3 / F_REF, 5e-12, seed)
    vctrl = 0.35 + amplitude * np.sin(2 * np.pi * harmonic * F_REF * time + 0.7)
    return time, vctrl


# beta = kvco A / f_ref and spur = 20 log10(beta / 2), so -40 dBc needs beta = 0.02
AMPLITUDE_40 = 2 * 10 ** (-40 / 20) * F_REF / KVCO


def test_spur_of_known_ripple():
    time, vctrl = ripple_record(AMPLITUDE_40)

    assert AMPLITUDE_40 == pytest.approx(3.2e-3)
    assert measure.spur_dbc(time, vctrl, F_REF, KVCO) == pytest.approx(-40, abs=0.1)
    assert measure.spur_dbc(time, vctrl, F_REF, KVCO, cycles=5) == pytest.approx(-40, abs=0.1)


def test_spur_doubles_with_ripple():
    single = measure.spur_dbc(*ripple_record(AMPLITUDE_40), F_REF, KVCO)
    double = measure.spur_dbc(*ripple_record(2 * AMPLITUDE_40), F_REF, KVCO)

    assert double - single == pytest.approx(20 * math.log10(2), abs=0.01)


def test_spur_ignores_second_harmonic():
    time, vctrl = ripple_record(AMPLITUDE_40, harmonic=2)

    assert measure.spur_dbc(time, vctrl, F_REF, KVCO) < -100


def test_spur_uses_last_cycles():
    time, vctrl = ripple_record(AMPLITUDE_40)
    settling = time < 10 / F_REF
    vctrl[settling] += 0.05 * np.sin(2 * np.pi * F_REF * time[settling])

    assert measure.spur_dbc(time, vctrl, F_REF, KVCO, cycles=10) == pytest.approx(-40, abs=0.1)
    assert measure.spur_dbc(time, vctrl, F_REF, KVCO) > -30


def test_spur_needs_two_cycles():
    time, vctrl = ripple_record(AMPLITUDE_40)
    short = time < 1.9 / F_REF

    with pytest.raises(ValueError):
        measure.spur_dbc(time[short], vctrl[short], F_REF, KVCO)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, vctrl, F_REF, KVCO, cycles=21)


def test_flat_control_voltage_raises():
    time, vctrl = ripple_record(0.0)

    with pytest.raises(ValueError, match="no ripple"):
        measure.spur_dbc(time, vctrl, F_REF, KVCO)


# quadrature_error_deg

PERIOD_I = 1 / 3.2e9


def test_ideal_quadrature():
    assert measure.quadrature_error_deg(four_phases(PERIOD_I, 20)) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("name, shift", [("q", 2.0), ("ib", -2.0), ("qb", 2.0)])
def test_one_phase_moved(name, shift):
    rising = four_phases(PERIOD_I, 20, {name: shift})

    assert measure.quadrature_error_deg(rising) == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("shift", [{"q": 2.0, "qb": 0.5}, {"q": 0.5, "qb": 2.0},
                                   {"q": -0.5, "qb": 3.0}, {"q": 3.0, "qb": -0.5}])
def test_worst_of_two_moved_phases(shift):
    rising = four_phases(PERIOD_I, 20, shift)

    assert measure.quadrature_error_deg(rising) == pytest.approx(max(shift.values()), abs=0.01)


def test_swapped_q_and_qb_raise():
    rising = four_phases(PERIOD_I, 20)
    rising["q"], rising["qb"] = rising["qb"], rising["q"]

    with pytest.raises(ValueError, match="order"):
        measure.quadrature_error_deg(rising)


def test_quadrature_with_missing_or_short_phase():
    rising = four_phases(PERIOD_I, 20)

    with pytest.raises(ValueError):
        measure.quadrature_error_deg({name: rising[name] for name in ("i", "q", "ib")})
    with pytest.raises(ValueError):
        measure.quadrature_error_deg({**rising, "ib": rising["ib"][:2]})
    with pytest.raises(ValueError):
        measure.quadrature_error_deg({**rising, "q": np.array([])})


# duty_cycles_pct

def square_edges(duty_pct, cycles=30, period=PERIOD_I):
    rising = np.arange(cycles) * period + 1e-9
    return rising, rising + duty_pct / 100 * period


@pytest.mark.parametrize("first, second", [(47.0, 53.0), (53.0, 47.0)])
def test_duty_cycles(first, second):
    i_up, i_down = square_edges(first)
    q_up, q_down = square_edges(second)
    # a falling edge before the first rising one belongs to no whole cycle
    q_down = np.concatenate([[q_up[0] - 0.2 * PERIOD_I], q_down])

    duty = measure.duty_cycles_pct({"i": i_up, "q": q_up}, {"i": i_down, "q": q_down})

    assert duty["i"] == pytest.approx(first, abs=1e-6)
    assert duty["q"] == pytest.approx(second, abs=1e-6)


def test_duty_is_mean_over_cycles():
    up = np.arange(31) * PERIOD_I
    down = up[:-1] + np.resize([0.45, 0.49], 30) * PERIOD_I

    assert measure.duty_cycles_pct({"i": up}, {"i": down})["i"] == pytest.approx(47.0, abs=1e-6)


def test_duty_edges_must_alternate():
    up, down = square_edges(47.0)
    doubled = np.sort(np.concatenate([down, down[10:11] + 0.1 * PERIOD_I]))

    with pytest.raises(ValueError, match="alternate"):
        measure.duty_cycles_pct({"i": up}, {"i": doubled})
    with pytest.raises(ValueError, match="alternate"):
        measure.duty_cycles_pct({"i": up}, {"i": np.delete(down, 10)})


def test_duty_with_mismatched_or_empty_trains():
    up, down = square_edges(50.0)

    with pytest.raises(ValueError):
        measure.duty_cycles_pct({"i": up}, {"q": down})
    with pytest.raises(ValueError):
        measure.duty_cycles_pct({"i": np.array([])}, {"i": down})
    with pytest.raises(ValueError):
        measure.duty_cycles_pct({"i": up}, {"i": np.array([])})


# worst

@pytest.mark.parametrize("values, expected", [
    ({"i": 1.5, "q": 2.5}, ("q", 2.5)),
    ({"i": 2.5, "q": 1.5}, ("i", 2.5)),
    ({"i": -3.0, "q": 2.0}, ("i", -3.0)),
    ({"i": 2.0, "q": -3.0}, ("q", -3.0)),
    ({"i": 1.0, "q": -0.5, "ib": 0.2, "qb": 0.9}, ("i", 1.0)),
])
def test_worst(values, expected):
    assert measure.worst(values) == expected


def test_worst_of_nothing_raises():
    with pytest.raises(ValueError):
        measure.worst({})
    with pytest.raises(ValueError):
        measure.worst({"i": 1.0, "q": float("nan")})


# truncated or garbled waveforms

GOOD_TIME = np.linspace(0, 10 / F_REF, 2001)
GOOD_WAVE = 0.35 + 0.01 * np.sin(2 * np.pi * F_REF * GOOD_TIME)


def with_nan(array):
    array = array.copy()
    array[len(array) // 2] = np.nan
    return array


def with_swap(array):
    array = array.copy()
    middle = len(array) // 2
    array[[middle, middle + 1]] = array[[middle + 1, middle]]
    return array


GARBLED = {
    "empty": (np.array([]), np.array([])),
    "one sample": (GOOD_TIME[:1], GOOD_WAVE[:1]),
    "lengths differ": (GOOD_TIME, GOOD_WAVE[:-1]),
    "nan in voltage": (GOOD_TIME, with_nan(GOOD_WAVE)),
    "nan in time": (with_nan(GOOD_TIME), GOOD_WAVE),
    "inf in voltage": (GOOD_TIME, np.where(GOOD_TIME > 5e-9, np.inf, GOOD_WAVE)),
    "unsorted time": (with_swap(GOOD_TIME), GOOD_WAVE),
    "repeated time": (np.sort(np.append(GOOD_TIME[:-1], GOOD_TIME[700])), GOOD_WAVE),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_waveform_raises(case):
    time, voltage = GARBLED[case]

    with pytest.raises(ValueError):
        measure.edge_times(time, voltage, 0.35)
    with pytest.raises(ValueError):
        measure.frequency(time, voltage, 0.35)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, voltage, F_REF, KVCO)


@pytest.mark.parametrize("ref, fb", [
    (np.array([]), REF),
    (REF, np.array([])),
    (REF[:1], REF),
    (REF, REF[:1]),
    (with_swap(REF), REF),
    (REF, with_nan(REF)),
])
def test_garbled_edges_raise(ref, fb):
    with pytest.raises(ValueError):
        measure.phase_error(ref, fb)


# ngspice helpers

def test_read_table_of_complete_file():
    data = read_table(CASES / "wrdata_complete.txt", 2)

    assert data.shape == (6, 4)
    assert data[-1, 0] == pytest.approx(5e-11)


def test_read_table_with_missing_vector():
    with pytest.raises(SimulationError):
        read_table(CASES / "wrdata_one_vector.txt", 2)


def test_read_table_with_truncated_row():
    with pytest.raises(SimulationError):
        read_table(CASES / "wrdata_truncated.txt", 2)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_read_table_of_empty_or_missing_file(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")

    with pytest.raises(SimulationError):
        read_table(empty, 1)
    with pytest.raises(SimulationError):
        read_table(tmp_path / "never_written.txt", 1)


def test_check_end():
    data = read_table(CASES / "wrdata_complete.txt", 2)

    check_end(data, 5e-11, "complete")
    with pytest.raises(SimulationError):
        check_end(data, 6e-11, "stopped early")
    with pytest.raises(SimulationError):
        check_end(data[:4], 5e-11, "stopped early")
