"""Loop model against closed forms, exact filter solutions and known lock points."""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.linalg import expm
from scipy.optimize import brentq

from bowriq import model
from bowriq.model import Controls, Filter, Loop, Parameters, Pump, Ring

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
F_REF = 400e6
T_REF = 1 / F_REF
VDD = 0.7
LATENCY = 110e-12
RESET = 40e-12
ICP = 16
CURRENT = 40e-6
NDIV = 2
RATIO = 16
TARGET = RATIO * F_REF
FILTER = Filter(r1=6.7e3, c1=22e-12, c2=0.62e-12, r3=5e3, c3=0.3e-12)


def curved(band, vtune):
    """A smooth, bending tuning curve, about 4.5 GHz/V near 6.4 GHz in band 7."""
    return (4.2e9 + 0.22e9 * band) * (1 + 0.9 * (vtune - 0.2) - 0.4 * (vtune - 0.2) ** 2)


def curved_ring():
    points = np.linspace(0.15, 0.55, 5)
    return Ring({band: (points, curved(band, points)) for band in range(16)})


def straight_ring(band=7, lock=0.35, gain=4e9):
    """One band whose frequency is exactly N f_ref at `lock`."""
    vtune = np.array([0.1, 0.6])
    return Ring({band: (vtune, TARGET + gain * (vtune - lock))})


def parameters(ring=None, up=CURRENT, dn=CURRENT, zero_charge=0.0, reset=RESET, filter=FILTER):
    pump = Pump(code=ICP, up=up, dn=dn, zero_charge=zero_charge, reset_pulse=reset)
    return Parameters(vdd=VDD, ring=ring or curved_ring(), pump=pump, filter=filter, latency=LATENCY)


def lock_volts(params, band):
    return brentq(lambda volts: params.ring.frequency(band, volts) - TARGET, 0.0, VDD, xtol=1e-15)


def closed(band=7, preset=False, tap=7, hold=False, enable=True, icp=ICP, ndiv=NDIV):
    return Controls(enable=enable, band=band, icp=icp, ndiv=ndiv, preset_en=preset, preset_tap=tap, div_hold=hold)


def exact_filter(filter, volts, current, time):
    """Filter state after `time` under a constant current, from one matrix exponential of the augmented system."""
    matrix, into_vctrl = filter.state_space()
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = matrix
    augmented[:3, 3] = into_vctrl * current
    return (expm(augmented * time) @ np.append(volts, 1.0))[:3]


# Ring

def test_straight_table_is_exact_inside_and_beyond():
    ring = Ring({3: ([0.2, 0.3, 0.5], [5.0e9, 5.3e9, 5.9e9])})

    for volts in (0.0, 0.2, 0.27, 0.4, 0.5, 0.8):
        assert ring.frequency(3, volts) == pytest.approx(5.0e9 + 3e9 * (volts - 0.2), rel=1e-12)
        assert ring.gain(3, volts) == pytest.approx(3e9, rel=1e-9)


def test_interior_gain_is_harmonic_mean_of_secants():
    ring = Ring({0: ([0.2, 0.3, 0.4], [5.0e9, 5.2e9, 5.6e9])})

    # pchip on equal spacing takes the harmonic mean of the neighbouring secants, 2 and 4 GHz/V
    assert ring.gain(0, 0.3) == pytest.approx(2 / (1 / 2e9 + 1 / 4e9), rel=1e-12)
    assert ring.frequency(0, 0.3) == pytest.approx(5.2e9, rel=1e-14)
    between = ring.frequency(0, np.linspace(0.2, 0.4, 41))
    assert np.all(np.diff(between) > 0)


def test_follows_a_smooth_curve():
    points = np.linspace(0.1, 0.6, 11)
    ring = Ring({5: (points, 4e9 * np.exp(1.5 * points))})

    middles = (points[1:] + points[:-1]) / 2
    np.testing.assert_allclose(ring.frequency(5, middles), 4e9 * np.exp(1.5 * middles), rtol=3e-4)
    np.testing.assert_allclose(ring.gain(5, middles), 6e9 * np.exp(1.5 * middles), rtol=1e-2)


def test_extends_in_straight_lines_past_the_ends():
    ring = Ring({1: ([0.2, 0.35, 0.5], [5.0e9, 5.6e9, 6.0e9])})

    for end, outside in ((0.2, (0.1, 0.0)), (0.5, (0.6, 0.7))):
        slope = ring.gain(1, end)
        for volts in outside:
            assert ring.frequency(1, volts) == pytest.approx(ring.frequency(1, end) + slope * (volts - end), rel=1e-12)
            assert ring.gain(1, volts) == pytest.approx(slope, rel=1e-12)


# Garbled parameters

@pytest.mark.parametrize("bands", [
    {0: ([0.2, float("nan")], [5e9, 6e9])},
    {0: ([0.2, 0.4], [5e9, float("inf")])},
    {0: ([0.2, 0.4, 0.3], [5e9, 5.5e9, 6e9])},
    {0: ([0.2, 0.2], [5e9, 6e9])},
    {0: ([0.2, 0.4], [6e9, 5e9])},
    {0: ([0.2, 0.4], [-1e9, 5e9])},
    {0: ([0.2], [5e9])},
    {0: ([0.2, 0.3, 0.4], [5e9, 6e9])},
    {16: ([0.2, 0.4], [5e9, 6e9])},
    {"3": ([0.2, 0.4], [5e9, 6e9])},
    {},
])
def test_garbled_ring_fails(bands):
    with pytest.raises(ValueError):
        Ring(bands)


def test_band_not_measured_fails():
    params = parameters(ring=straight_ring(band=7))

    with pytest.raises(ValueError):
        params.ring.frequency(8, 0.3)
    with pytest.raises(ValueError):
        params.ring.gain(8, 0.3)
    with pytest.raises(ValueError):
        Loop(params, 0.3, 0.3, 0.3).cycle(closed(band=8))
    with pytest.raises(ValueError):
        params.ring.frequency(7, float("nan"))


@pytest.mark.parametrize("change", [
    {"up": 0.0}, {"dn": -40e-6}, {"up": float("nan")}, {"dn": None}, {"reset_pulse": -1e-12},
    {"zero_charge": float("inf")}, {"code": 32}, {"code": 1.5}, {"base": 0},
])
def test_garbled_pump_fails(change):
    values = dict(code=ICP, up=CURRENT, dn=CURRENT, zero_charge=0.0, reset_pulse=RESET) | change
    with pytest.raises(ValueError):
        Pump(**values)


@pytest.mark.parametrize("name", ["r1", "c1", "c2", "r3", "c3"])
@pytest.mark.parametrize("value", [0.0, -1e3, float("nan"), "6.7k"])
def test_garbled_filter_fails(name, value):
    with pytest.raises(ValueError):
        dataclasses.replace(FILTER, **{name: value})


@pytest.mark.parametrize("case", ["model_lf_no_c3.sp", "model_lf_c1_on_vctrl.sp", "model_lf_extra.sp",
                                  "model_lf_unknown_parameter.sp", "model_lf_negative.sp"])
def test_garbled_filter_file_fails(case):
    with pytest.raises(ValueError):
        Filter.from_netlist(CASES / case, 1.0, 1.0)


@pytest.mark.parametrize("change", [{"vdd": float("nan")}, {"vdd": 0.0}, {"latency": -1e-12},
                                    {"latency": T_REF}, {"f_ref": 0.0}, {"near_threshold": 0.0},
                                    {"ring": None}])
def test_garbled_parameters_fail(change):
    with pytest.raises(ValueError):
        dataclasses.replace(parameters(), **change)


@pytest.mark.parametrize("change", [{"band": 16}, {"icp": 32}, {"ndiv": 4}, {"preset_tap": -1}, {"enable": 2},
                                    {"band": 2.0}])
def test_garbled_controls_fail(change):
    loop = Loop(parameters(), 0.3, 0.3, 0.3)
    with pytest.raises(ValueError):
        loop.cycle(dataclasses.replace(closed(), **change))


def test_netlist_values_and_scales():
    filter = Filter.from_netlist(CASES / "model_lf.sp", 1.2, 0.8)

    assert filter.r1 == pytest.approx(12e3, rel=1e-12)
    assert filter.c1 == pytest.approx(16e-12, rel=1e-12)
    assert filter.c2 == pytest.approx(0.4e-12, rel=1e-12)
    assert filter.r3 == pytest.approx(4e3, rel=1e-12)
    assert filter.c3 == pytest.approx(0.24e-12, rel=1e-12)


def test_project_filter_reads():
    tt = Filter.from_netlist(ROOT / "spice" / "lf.sp", 1.0, 1.0)
    ss = Filter.from_netlist(ROOT / "spice" / "lf.sp", 1.2, 1.2)

    for name in ("r1", "r3", "c1", "c2", "c3"):
        assert getattr(ss, name) == pytest.approx(1.2 * getattr(tt, name), rel=1e-12)


def test_save_and_load(tmp_path):
    params = parameters(up=39e-6, dn=41.5e-6, zero_charge=3e-17)
    path = tmp_path / "parameters.json"

    params.save(path)
    loaded = Parameters.load(path)

    assert loaded == params
    volts = lock_volts(params, 7)
    first = model.run_closed(params, 7, 20, NDIV, volts, volts, volts, 30, phase=7e-12)
    second = model.run_closed(loaded, 7, 20, NDIV, volts, volts, volts, 30, phase=7e-12)
    np.testing.assert_array_equal(first["phase_error"], second["phase_error"])


@pytest.mark.parametrize("edit", ["drop_latency", "band_key", "extra"])
def test_garbled_saved_parameters_fail(tmp_path, edit):
    data = parameters().to_dict()
    if edit == "drop_latency":
        del data["latency"]
    elif edit == "band_key":
        data["ring"]["seven"] = data["ring"].pop("7")
    else:
        data["pump"]["spare"] = 1
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))

    with pytest.raises(ValueError):
        Parameters.load(path)


def test_pump_currents_scale_with_code():
    pump = Pump(code=16, up=24e-6, dn=24.6e-6, zero_charge=0.0, reset_pulse=RESET)

    assert pump.currents(16) == (24e-6, 24.6e-6)
    up, dn = pump.currents(0)
    assert up == pytest.approx(8e-6, rel=1e-12) and dn == pytest.approx(8.2e-6, rel=1e-12)
    with pytest.raises(ValueError):
        pump.currents(32)


def test_preset_taps():
    params = parameters()

    assert params.tap_volts(0) == pytest.approx(2 / 7 * VDD, rel=1e-12)
    assert params.tap_volts(15) == pytest.approx(5 / 7 * VDD, rel=1e-12)
    assert params.tap_volts(7) == pytest.approx((2 + 7 / 5) / 7 * VDD, rel=1e-12)


# Filter, PFD and divider in the time domain

def test_filter_is_exact_under_a_stuck_up():
    """With the ring off no fb edge comes, so UP stays on from the first reference edge."""
    params = parameters()
    start = np.array([0.30, 0.40, 0.33])
    loop = Loop(params, *start)

    for count in (1, 2, 3):
        cycle = loop.cycle(closed(enable=False))
        expected = exact_filter(FILTER, start, CURRENT, count * T_REF)
        np.testing.assert_allclose([cycle.vc1, cycle.vctrl, cycle.vtune], expected, rtol=0, atol=1e-12)
        assert cycle.fb_edges == [] and cycle.phase_error is None and not cycle.near


def test_pump_stops_at_the_rail():
    loop = Loop(parameters(), 0.5, 0.5, 0.5)

    peak = 0.0
    for _ in range(400):
        cycle = loop.cycle(closed(enable=False))
        peak = max(peak, cycle.vctrl)
    assert peak <= VDD + 1e-9
    assert cycle.vc1 > VDD - 0.01 and cycle.vtune > VDD - 0.01


def test_first_fb_edge_under_a_moving_vtune():
    """The first fb edge after release, against the filter and ring phase integrated as one ODE."""
    params = parameters()
    start = np.array([0.30, 0.40, 0.33])
    loop = Loop(params, *start)
    band, divide = 7, 6 + NDIV

    edges = loop.cycle(closed(band=band)).fb_edges + [
        (at + T_REF, level) for at, level in loop.cycle(closed(band=band)).fb_edges]

    # time in ns keeps the solver's tolerances meaningful
    matrix, into_vctrl = FILTER.state_space()

    def slope(time, state):
        return np.append((matrix @ state[:3] + into_vctrl * CURRENT) * 1e-9,
                         params.ring.frequency(band, state[2]) * 1e-9)

    def event(time, state):
        return state[3] - 2 * divide

    event.terminal = True
    solution = solve_ivp(slope, (0.0, 2 * T_REF * 1e9), np.append(start, 0.0), method="DOP853",
                         rtol=1e-13, atol=1e-15, events=event)
    assert edges[0][1] == 1
    assert edges[0][0] == pytest.approx(solution.t_events[0][0] * 1e-9 + LATENCY, rel=0, abs=2e-16)


@pytest.mark.parametrize("ndiv", [0, 2, 3])
def test_release_and_count_under_preset(ndiv):
    """Preset holds vtune, so fb runs at exactly f_ring / 2P from the release plus the latency."""
    params = parameters(ring=straight_ring(lock=0.30))
    tap = 5
    volts = params.tap_volts(tap)
    frequency = params.ring.frequency(7, volts)
    loop = Loop(params)

    loop.cycle(closed(preset=True, tap=tap, hold=True, ndiv=ndiv))
    edges = []
    for index in range(40):
        cycle = loop.cycle(closed(preset=True, tap=tap, ndiv=ndiv))
        edges += [(at + index * T_REF, level) for at, level in cycle.fb_edges]
        np.testing.assert_allclose([cycle.vc1, cycle.vctrl, cycle.vtune], volts, rtol=0, atol=1e-15)

    rises = np.array([at for at, level in edges if level == 1])
    falls = np.array([at for at, level in edges if level == 0])
    period = 2 * (6 + ndiv) / frequency
    assert [level for _, level in edges] == [1 - index % 2 for index in range(len(edges))]
    np.testing.assert_allclose(rises, LATENCY + period * np.arange(1, len(rises) + 1), rtol=0, atol=1e-16)
    np.testing.assert_allclose(falls - rises[:len(falls)], period / 2, rtol=0, atol=1e-16)
    assert len(rises) == math.floor((40 * T_REF - LATENCY) / period)


def test_release_in_lock_gives_the_latency():
    """At the lock voltage the first fb edge comes one reference period plus the latency after release."""
    params = parameters(ring=straight_ring(lock=0.34))
    loop = Loop(params)

    loop.cycle(closed(preset=True, tap=7, hold=True))
    release = loop.cycle(closed(tap=7))
    first = loop.cycle(closed(tap=7))

    assert release.fb_edges == [] and release.phase_error is None
    assert release.vtune == pytest.approx(0.34, abs=1e-15)
    assert [level for _, level in first.fb_edges] == [1, 0]
    assert first.fb_edges[0][0] == pytest.approx(LATENCY, abs=1e-16)
    assert first.fb_edges[1][0] == pytest.approx(LATENCY + T_REF / 2, abs=5e-12)
    assert first.phase_error == pytest.approx(LATENCY, abs=1e-16) and not first.near

    # a late fb edge means UP longer than DN, so vtune rises
    assert first.vtune > 0.34 + 1e-4


def test_hold_takes_fb_low():
    """A slow ring makes fb drift later each cycle, so some period ends with fb high."""
    params = parameters(ring=straight_ring(lock=0.36))
    loop = Loop(params)
    loop.cycle(closed(preset=True, tap=7, hold=True))
    for _ in range(60):
        cycle = loop.cycle(closed(preset=True, tap=7))
        if cycle.fb_edges and cycle.fb_edges[-1][1] == 1:
            break
    assert cycle.fb_edges[-1][1] == 1

    held = loop.cycle(closed(preset=True, tap=7, hold=True))
    assert held.fb_edges == [(LATENCY, 0)]
    assert loop.cycle(closed(preset=True, tap=7, hold=True)).fb_edges == []
    assert loop.cycle(closed(preset=True, tap=7, hold=True)).fb_edges == []


# Locked loop

@pytest.mark.parametrize("up, dn", [(38e-6, 40e-6), (40e-6, 38e-6), (40e-6, 40e-6)])
@pytest.mark.parametrize("zero_charge", [0.0, 1.2e-16])
def test_static_phase_offset(up, dn, zero_charge):
    """Net charge per cycle is zero in lock, which places fb at a known offset."""
    params = parameters(up=up, dn=dn, zero_charge=zero_charge)
    lagging = (RESET * (dn - up) - zero_charge) / up
    expected = lagging if lagging >= 0 else (RESET * (dn - up) - zero_charge) / dn
    volts = lock_volts(params, 7)

    result = model.run_closed(params, 7, ICP, NDIV, volts, volts, volts, 700, phase=0.0)

    error = result["phase_error"][-50:]
    np.testing.assert_allclose(error, expected, rtol=0, atol=0.005e-12 + 0.002 * abs(expected))
    if not zero_charge:
        assert expected == pytest.approx(0.0 if up == dn else 2e-12 if up < dn else -2e-12, abs=0.11e-12)


@pytest.mark.parametrize("tap", [5, 9])
def test_frequency_lock_from_preset(tap):
    params = parameters()
    band = 7
    target = lock_volts(params, band)
    loop = Loop(params)

    for _ in range(20):
        loop.cycle(closed(band=band, preset=True, tap=tap, hold=True))
    assert abs(loop.volts[2] - target) > 0.03
    cycles = [loop.cycle(closed(band=band, tap=tap)) for _ in range(1200)]

    last = cycles[-100:]
    assert all(len([1 for _, level in cycle.fb_edges if level]) == 1 for cycle in last)
    assert all(cycle.near for cycle in last)
    assert max(abs(cycle.phase_error) for cycle in last) < 0.01e-12
    assert last[-1].vtune == pytest.approx(target, abs=20e-6)
    assert params.ring.frequency(band, last[-1].vtune) == pytest.approx(TARGET, rel=1e-4)


def test_relock_after_ring_jump():
    params = parameters()
    band = 7
    volts = lock_volts(params, band)
    loop = Loop(params, volts, volts, volts)
    loop.close(closed(band=band), 0.0)
    for _ in range(10):
        loop.cycle(closed(band=band))

    loop.ring_scale = 1.1
    cycles = [loop.cycle(closed(band=band)) for _ in range(1500)]

    assert not all(cycle.near for cycle in cycles[:50])
    assert any(cycle.phase_error is None for cycle in cycles[:100])
    assert all(cycle.near for cycle in cycles[-100:])
    assert 1.1 * params.ring.frequency(band, cycles[-1].vtune) == pytest.approx(TARGET, rel=1e-4)



def test_bias_fast_step_from_preset_on():
    """The ring runs bias_fast_step off its table from the PRESET step on, and on its table while counting."""
    plain = parameters()
    stepped = dataclasses.replace(plain, bias_fast_step=0.01)
    band = 7
    loops = [Loop(plain), Loop(stepped)]
    counting = [[loop.cycle(closed(band=band, preset=True, tap=7)).fb_edges for _ in range(20)] for loop in loops]
    assert counting[0] == counting[1]

    for loop in loops:
        for _ in range(5):
            loop.cycle(closed(band=band, preset=True, tap=7, hold=True))
    last = [[loop.cycle(closed(band=band)) for _ in range(1500)][-1] for loop in loops]
    assert all(cycle.near for cycle in last)
    assert plain.ring.frequency(band, last[0].vtune) == pytest.approx(TARGET, rel=1e-4)
    assert 1.01 * plain.ring.frequency(band, last[1].vtune) == pytest.approx(TARGET, rel=1e-4)

    # bias_fast given in the controls wins over the sequence
    held = Loop(stepped, *[lock_volts(plain, band)] * 3)
    held.close(closed(band=band), 0.0)
    cycles = [held.cycle(dataclasses.replace(closed(band=band), bias_fast=True)) for _ in range(300)]
    assert all(cycle.near for cycle in cycles[-50:])


def test_bias_fast_step_saved_and_optional():
    stepped = dataclasses.replace(parameters(), bias_fast_step=-2e-3)
    assert Parameters.from_dict(stepped.to_dict()).bias_fast_step == -2e-3
    data = parameters().to_dict()
    del data["bias_fast_step"]
    assert Parameters.from_dict(data).bias_fast_step == 0.0
    with pytest.raises(ValueError):
        dataclasses.replace(parameters(), bias_fast_step=0.6)


def test_pump_held_off_until_settled():
    """From enable the pump gives no charge for its settling time, then the loop acquires as before."""
    params = parameters()
    settle = 40 * T_REF
    held = Parameters(vdd=VDD, ring=params.ring, pump=dataclasses.replace(params.pump, settle=settle),
                      filter=params.filter, latency=LATENCY)
    band = 7
    quiet, acting = Loop(held), Loop(params)
    for loop in (quiet, acting):
        for _ in range(5):
            loop.cycle(closed(band=band, preset=True, tap=5, hold=True))

    # released from the same preset, only the held loop keeps its tap voltage
    first = [(quiet.cycle(closed(band=band, tap=5)), acting.cycle(closed(band=band, tap=5))) for _ in range(30)]
    assert first[-1][0].vtune == pytest.approx(params.tap_volts(5), abs=1e-12)
    assert abs(first[-1][1].vtune - params.tap_volts(5)) > 1e-3
    later = [quiet.cycle(closed(band=band, tap=5)) for _ in range(20)]
    assert abs(later[-1].vtune - params.tap_volts(5)) > 1e-3

    # enable low restarts the count, and the round trip through the saved form keeps the time
    quiet.cycle(closed(band=band, enable=False, preset=True, tap=5))
    assert Parameters.from_dict(held.to_dict()).pump.settle == settle


# Linear loop

def second_order_form(current, gain, r1, c1):
    """-3 dB frequency and peaking of Icp (R1 + 1/sC1) Kvco / (N s), closed."""
    natural = math.sqrt(current * gain / (RATIO * c1))
    damping = r1 * c1 * natural / 2
    square = 2 * damping ** 2
    corner = natural * math.sqrt(1 + square + math.sqrt((1 + square) ** 2 + 1))
    a = 4 * damping ** 2
    top = (math.sqrt(1 + 2 * a) - 1) / a
    peak = (1 + a * top) / ((1 - top) ** 2 + a * top)
    return corner / (2 * math.pi), 10 * math.log10(peak)


@pytest.mark.parametrize("r1, c1", [(6.7e3, 22e-12), (3e3, 22e-12), (2e3, 40e-12)])
def test_bandwidth_of_second_order_loop(r1, c1):
    """With C2 and C3 tiny and a fast reference the sampled loop is the continuous second-order one."""
    filter = Filter(r1=r1, c1=c1, c2=c1 * 1e-5, r3=5e3, c3=c1 * 1e-5)
    params = dataclasses.replace(parameters(ring=straight_ring(gain=4e9), filter=filter), latency=0.0, f_ref=40e9)
    corner, peaking = second_order_form(CURRENT, 4e9, r1, c1)

    bandwidth, found = model.bandwidth_and_peaking(params, 7, ICP, NDIV, 0.35)

    assert bandwidth == pytest.approx(corner, rel=2e-3)
    assert found == pytest.approx(peaking, abs=2e-3)


def test_vtune_stepping_with_charge_gives_half_period_delay():
    """With C2 and C3 tiny, vtune steps with each packet and the sampled loop shows a half-period delay."""
    filter = Filter(r1=6.7e3, c1=22e-12, c2=22e-17, r3=5e3, c3=22e-17)
    params = parameters(ring=straight_ring(gain=4e9), filter=filter)
    frequencies = np.array([1e6, 3e6, 10e6, 20e6])

    response = model.closed_loop(params, 7, ICP, NDIV, 0.35, frequencies)
    gain = response / (1 - response)

    s = 2j * np.pi * frequencies
    continuous = CURRENT * (filter.r1 + 1 / (s * filter.c1)) * 4e9 / (RATIO * s)
    np.testing.assert_allclose(gain, continuous * np.exp(-s * T_REF / 2), rtol=0.015)
    assert np.all(np.abs(gain / continuous - 1) > 0.5 * np.abs(s) * T_REF / 2)


def test_loop_gain_matches_continuous_form():
    params = parameters()
    volts = lock_volts(params, 7)
    frequencies = np.array([0.3e6, 1e6, 3e6, 10e6])

    response = model.closed_loop(params, 7, ICP, NDIV, volts, frequencies)
    gain = response / (1 - response)

    # the filter's transimpedance to vtune, by nodal analysis
    s = 2j * np.pi * frequencies
    f = FILTER
    admittance = np.zeros((len(s), 3, 3), dtype=complex)
    g1, g3 = 1 / f.r1, 1 / f.r3
    admittance[:, 0, 0] = g1 + s * f.c1
    admittance[:, 0, 1] = admittance[:, 1, 0] = -g1
    admittance[:, 1, 1] = g1 + g3 + s * f.c2
    admittance[:, 1, 2] = admittance[:, 2, 1] = -g3
    admittance[:, 2, 2] = g3 + s * f.c3
    impedance = np.linalg.solve(admittance, np.broadcast_to([[0], [1], [0]], (len(s), 3, 1)).astype(complex))[:, 2, 0]
    continuous = CURRENT * impedance * params.ring.gain(7, volts) / (RATIO * s)

    np.testing.assert_allclose(gain, continuous, rtol=1e-3)
    assert model.closed_loop(params, 7, ICP, NDIV, volts, [0.0])[0] == 1


@pytest.mark.parametrize("ring", [straight_ring(lock=0.35), curved_ring()])
def test_step_response_against_linear_model(ring):
    params = parameters(ring=ring)
    volts = lock_volts(params, 7)
    step, at, count = 1e-12, 10, 400

    result = model.run_closed(params, 7, ICP, NDIV, volts, volts, volts, count, shifts={at: step})

    # step response of the linear loop's error transfer, 1 - H, by inverse transform on the unit circle
    points = 8192
    response = model.closed_loop(params, 7, ICP, NDIV, volts, np.arange(points) * F_REF / points)
    impulse = np.fft.ifft(1 - response).real
    linear = -step * np.cumsum(impulse)[:count - at]

    np.testing.assert_allclose(result["phase_error"][:at], 0.0, atol=1e-20)
    assert result["phase_error"][at] == pytest.approx(-step, rel=1e-9)
    np.testing.assert_allclose(result["phase_error"][at:], linear, rtol=0, atol=0.005 * step)
    assert np.max(np.abs(linear)) == pytest.approx(step, rel=1e-6)
    assert np.min(linear) < 0.2 * step and np.max(linear[30:]) > 0.05 * step


def test_bandwidth_near_the_plan():
    params = parameters(ring=straight_ring(gain=2.5e9))

    bandwidth, peaking = model.bandwidth_and_peaking(params, 7, ICP, NDIV, 0.35)

    assert 8e6 < bandwidth < 12e6
    assert 0.8 < peaking < 1.6
