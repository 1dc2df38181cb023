"""Jitter estimate: the integrator, ISF extraction from kicked edges, the noise split and the loop's noise transfers."""

import math

import numpy as np
import pytest

from bowriq import jitter, model
from bowriq.model import Filter, Parameters, Pump, Ring
from bowriq.ngspice import SimulationError

PERIOD = 1 / 6.4e9
CHARGE = 2e-15
FILTER = Filter(r1=6.7e3, c1=22e-12, c2=0.62e-12, r3=5e3, c3=0.3e-12)


# Integrator

def lorentzian(frequencies, flat, corner):
    return flat / (1 + (frequencies / corner) ** 2)


def test_integrator_flat_part_and_tail():
    flat, corner = 1e-10, 2e6
    grid = np.geomspace(1e3, 1e9, 601)
    found = jitter.integrate(grid, lorentzian(grid, flat, corner), 10e3, 200e6)
    exact = flat * corner * (math.atan(200e6 / corner) - math.atan(10e3 / corner))
    assert found == pytest.approx(exact, rel=1e-4)

    # the tail above the corner holds about a third of it, so a cut-off tail would show
    tail = flat * corner * (math.atan(200e6 / corner) - math.atan(1.0))
    assert tail / exact > 0.3


def test_integrator_is_exact_for_power_laws_on_a_coarse_grid():
    grid = np.geomspace(1e3, 1e9, 7)
    assert jitter.integrate(grid, 3e-12 / grid ** 2, 10e3, 200e6) == pytest.approx(3e-12 * (1 / 10e3 - 1 / 200e6),
                                                                                   rel=1e-12)
    assert jitter.integrate(grid, 5e-9 / grid, 10e3, 200e6) == pytest.approx(5e-9 * math.log(2e4), rel=1e-12)
    assert jitter.integrate(grid, np.full(7, 2e-15), 10e3, 200e6) == pytest.approx(2e-15 * (200e6 - 10e3), rel=1e-12)


def test_jitter_from_phase_noise():
    # 1e-6 rad^2 at 6.4 GHz is 1 mrad rms, 24.868 fs
    assert jitter.jitter(1e-6, 6.4e9) == pytest.approx(24.868e-15, rel=1e-4)
    with pytest.raises(ValueError):
        jitter.jitter(float("nan"), 6.4e9)


@pytest.mark.parametrize("frequencies, density", [
    ([1e3, 1e6, 1e9], [1.0, float("nan"), 1.0]),
    ([1e3, 1e6, 1e9], [1.0, -1.0, 1.0]),
    ([1e3, 1e9, 1e6], [1.0, 1.0, 1.0]),
    ([1e3], [1.0]),
    ([1e5, 1e6, 1e9], [1.0, 1.0, 1.0]),
    ([1e3, 1e6, 1e8], [1.0, 1.0, 1.0]),
    ([1e3, 1e6, 1e9], [1.0, 1.0]),
])
def test_integrator_refuses_a_bad_spectrum(frequencies, density):
    with pytest.raises(ValueError):
        jitter.integrate(frequencies, density, 10e3, 200e6)


# ISF extraction

SIZES = (1.0, -2.0)
FRACTIONS = (0.0, 0.48, 0.5, 0.02)


def known_isf(phase):
    """A lopsided sensitivity in rad/C, with a DC term, about 0.03 rad/fC at its peak."""
    return 1e13 * (0.4 + 2.0 * np.cos(2 * np.pi * phase) + 0.6 * np.sin(4 * np.pi * phase))


def tail_isf(phase):
    """A tail-like sensitivity, mostly DC, as the tail node measured at tt."""
    return 1e13 * (-0.85 + 0.5 * np.cos(2 * np.pi * phase) + 0.3 * np.sin(2 * np.pi * phase))


def synthetic_runs(sensitivities, response=None, uniform=0.0, noise=0.0, seed=0, cycles=None):
    """Crossings of two rings kicked at the same instants by the plan, 2 fC and -4 fC, four kinds a cycle.

    Both rings settle from 0.1% fast. Each kick moves every later crossing of its ring earlier by its
    shift, taken at that ring's phase. response(linear, size) gives the shift of a nonlinear node, and
    uniform adds the same shift at every kick of either ring, as the simulator's breakpoints do.
    """
    rng = np.random.default_rng(seed)
    kicks = jitter.kick_plan(2e-9, PERIOD, count=24 * len(sensitivities), types=len(sensitivities))
    count = cycles or int(kicks[-1][0] / PERIOD) + 20
    counts = np.arange(count)[:, None] + np.array(FRACTIONS)
    settling = counts * PERIOD - 1e-3 * 2e-9 * (1 - np.exp(-counts * PERIOD / 2e-9))
    runs = []
    for size in SIZES:
        lead = np.zeros_like(settling)
        for at, sign, kind in kicks:
            rises = (settling - lead)[:, 0]
            phase = ((at - rises[rises < at][-1]) / PERIOD) % 1.0
            shift = sensitivities[kind](phase) * sign * size * CHARGE
            shift = (shift if response is None else response(shift, size)) + uniform
            lead[settling > at + PERIOD / 2] += shift / (2 * np.pi) * PERIOD
        edges = settling - lead + rng.normal(0.0, noise, settling.shape)
        runs.append([edges[:, kind] for kind in range(4)])
    return kicks, runs


def extract(kicks, runs):
    end = kicks[-1][0] + jitter.QUIET[1] * PERIOD + jitter.read_window(PERIOD)
    shifts, errors, _ = jitter.kick_shifts(runs, kicks, PERIOD, end)
    found = []
    for kind in sorted({kick[2] for kick in kicks}):
        own = [number for number, kick in enumerate(kicks) if kick[2] == kind]
        phases = [jitter.kick_phases(run[0], [kicks[number] for number in own], PERIOD) for run in runs]
        charges = [[kicks[number][1] * size * CHARGE for number in own] for size in SIZES]
        found.append(jitter.isf(phases, shifts[:, own], errors[:, own], charges))
    return found


def test_isf_from_kicks_matches_the_known_sensitivity():
    found, = extract(*synthetic_runs([known_isf]))
    assert found["dc"] == pytest.approx(0.4e13, rel=1e-3)
    rms = 1e13 * math.sqrt(0.4 ** 2 + (2.0 ** 2 + 0.6 ** 2) / 2)
    assert found["rms"] == pytest.approx(rms, rel=1e-3)
    assert found["coefficients"][1] == pytest.approx(2.0e13, rel=1e-3)
    assert found["coefficients"][4] == pytest.approx(0.6e13, rel=1e-3)
    assert found["slope"] == pytest.approx(-0.5, rel=1e-3)
    assert found["slope_error"] < 1e-3


def test_isf_sign_follows_the_phase_advance():
    found, = extract(*synthetic_runs([lambda phase: -known_isf(phase)]))
    assert found["dc"] == pytest.approx(-0.4e13, rel=1e-3)


def test_isf_ignores_a_uniform_step_at_every_kick():
    # the breakpoints' 3 mrad at every kick, whatever its sign or size, must not reach the ISF
    found, = extract(*synthetic_runs([known_isf], uniform=3e-3))
    assert found["dc"] == pytest.approx(0.4e13, rel=0.02)
    assert found["slope_error"] < 0.01


def test_linear_ring_with_edge_noise_passes_the_check():
    # 12 fs on every edge, over twice the fit's residual at tt; the half kicks' check of 9ddd496 failed on
    # such a ring in 49% of seeds
    passed = {"output": 0, "tail": 0}
    for seed in range(300):
        output, tail = extract(*synthetic_runs([known_isf, tail_isf], noise=12e-15, seed=seed))
        for name, found in (("output", output), ("tail", tail)):
            passed[name] += not jitter.fails(found["slope_error"], found["slope_sigma"])
    assert min(passed.values()) >= 290


def test_check_catches_a_quadratic_response():
    # the second-order term is a fifth of the first at a 2 fC kick's rms shift
    linear = math.sqrt(np.mean(known_isf(np.linspace(0, 1, 256)) ** 2)) * CHARGE
    for seed in range(5):
        found, = extract(*synthetic_runs([known_isf], response=lambda shift, _: shift + 0.2 * shift ** 2 / linear,
                                         noise=12e-15, seed=seed))
        assert found["slope_error"] > 0.2
        assert jitter.fails(found["slope_error"], found["slope_sigma"])


def test_check_catches_a_saturating_node():
    # the large kicks move the phase 0.7 of a linear shift
    found, = extract(*synthetic_runs([known_isf], response=lambda shift, size: shift * (0.7 if abs(size) > 1 else 1)))
    assert found["slope_error"] > 0.3
    assert jitter.fails(found["slope_error"], found["slope_sigma"])


def test_check_fails_only_over_the_limit_and_three_sigma():
    assert not jitter.fails(0.09, 0.001)
    assert not jitter.fails(0.15, 0.06)
    assert jitter.fails(0.15, 0.04)


def test_isf_refuses_a_truncated_kicked_run():
    kicks, runs = synthetic_runs([known_isf])
    runs[1] = [edges[: len(edges) // 2] for edges in runs[1]]
    with pytest.raises(SimulationError):
        extract(kicks, runs)


def test_isf_refuses_a_kick_plan_past_the_record():
    with pytest.raises(SimulationError):
        extract(*synthetic_runs([known_isf], cycles=60))


def test_kick_plan_spreads_phases_and_alternates_sign():
    kicks = jitter.kick_plan(0.0, 1.0, count=48, types=2)
    for node_type in (0, 1):
        own = [(at, weight) for at, weight, kind in kicks if kind == node_type]
        full = [at % 1.0 for at, weight in own if abs(weight) == 1.0]
        assert len(own) == 24 and len(full) >= 19
        assert np.max(np.diff(np.sort(full))) < 0.12
        assert abs(sum(np.sign(weight) for _, weight in own)) <= 1
    gaps = np.diff([at for at, _, _ in kicks])
    assert np.min(gaps) > 2.5


def test_kick_phases_stay_spread_with_the_period_one_percent_off():
    kicks = jitter.kick_plan(0.0, 1.0, count=48, types=2)
    for error in np.linspace(-0.01, 0.01, 201):
        for node_type in (0, 1):
            phases = np.sort([(at * (1 + error)) % 1.0 for at, _, kind in kicks if kind == node_type])
            assert np.max(np.diff(np.concatenate([phases, [phases[0] + 1]]))) < jitter.MAX_PHASE_GAP


def test_isf_refuses_kicks_on_a_few_phases():
    # the old plan's kicks at tt, the ring 0.26% off its estimate: four phases a node type
    phases = np.tile(np.repeat([0.05, 0.3, 0.55, 0.8], 6), (2, 1))
    shifts = np.vstack([known_isf(phases[0]) * CHARGE, -2 * known_isf(phases[1]) * CHARGE])
    charges = np.vstack([np.full(24, CHARGE), np.full(24, -2 * CHARGE)])
    with pytest.raises(SimulationError):
        jitter.isf(phases, shifts, np.full((2, 24), 1e-4), charges)


# Static sensitivity of the tail

def stepped_run(change, noise=0.0, seed=0, step=5e-9, stop=8e-9):
    """Crossings of a ring whose frequency changes by the given fraction at step."""
    rng = np.random.default_rng(seed)
    cycles = np.arange(int(stop / PERIOD) + 2)[:, None] + np.array(FRACTIONS)
    times = cycles * PERIOD
    after = times > step
    times[after] = step + (times[after] - step) / (1 + change)
    times += rng.normal(0.0, noise, times.shape)
    return [times[:, kind] for kind in range(4)]


def static_reading(changes, noise=0.0, seed=0, step=5e-9):
    runs = [stepped_run(change, noise, seed + index, step) for index, change in enumerate(changes)]
    quiet = [jitter.read_frequency(run, step - 10 * PERIOD, step) for run in runs]
    stepped = [jitter.read_frequency(run, step + 2 * PERIOD, step + 12 * PERIOD) for run in runs]
    return jitter.static_dc(quiet, stepped, 10e-6)


def test_read_frequency_fits_every_crossing():
    frequency, error = jitter.read_frequency(stepped_run(0.0, noise=12e-15), 2e-9, 2e-9 + 10 * PERIOD)
    assert frequency == pytest.approx(1 / PERIOD, rel=2e-5)
    assert 0 < error < 1e-5 / PERIOD
    with pytest.raises(SimulationError):
        jitter.read_frequency(stepped_run(0.0), 7e-9, 9e-9)


def test_static_steps_give_the_dc_term():
    # -8.5e12 rad/C, as the tail at tt: 10 uA moves the ring by 2.1e-3
    change = -8.5e12 * 10e-6 / (2 * np.pi) * PERIOD
    found = static_reading([change, -change], noise=12e-15)
    assert found["dc"] == pytest.approx(-8.5e12, rel=0.01)
    assert not jitter.fails(found["asymmetry"], found["asymmetry_sigma"])


def test_static_check_catches_unequal_steps():
    change = -8.5e12 * 10e-6 / (2 * np.pi) * PERIOD
    found = static_reading([change, -0.7 * change], noise=12e-15)
    assert found["asymmetry"] == pytest.approx(0.35, abs=0.03)
    assert jitter.fails(found["asymmetry"], found["asymmetry_sigma"])


def test_static_steps_lost_in_the_noise_fail():
    with pytest.raises(SimulationError):
        static_reading([1e-7, -1e-7], noise=12e-15)


# Noise split and cycle averages

def test_split_noise_recovers_white_and_flicker():
    grid = np.geomspace(1e3, 1e9, 13)
    white, flicker = jitter.split_noise(grid, 2e-22 + 3e-15 / grid)
    assert white == pytest.approx(2e-22, rel=1e-6)
    assert flicker == pytest.approx(3e-15, rel=1e-6)
    with pytest.raises(SimulationError):
        jitter.split_noise(grid, np.zeros(13))
    with pytest.raises(ValueError):
        jitter.split_noise(grid, np.full(13, -1.0))


def test_cycle_averages_weigh_flicker_by_the_dc_term():
    phases = (np.arange(64) + 0.5) / 64
    coefficients = np.array([1.0, 2.0, 0.0])
    white, flicker = jitter.cycle_averages(coefficients, phases, np.full(64, 4.0), np.full(64, 9.0))
    # <h^2> = 1 + 2^2/2 = 3, <h> = 1
    assert white == pytest.approx(12.0)
    assert flicker == pytest.approx(9.0)


# Noise transfers

def parameters():
    points = np.linspace(0.15, 0.55, 5)
    ring = Ring({band: (points, 5.0e9 + 0.1e9 * band + 3.0e9 * (points - 0.2)) for band in range(16)})
    pump = Pump(code=16, up=24e-6, dn=24e-6, zero_charge=0.0, reset_pulse=40e-12)
    return Parameters(vdd=0.7, ring=ring, pump=pump, filter=FILTER, latency=110e-12)


def test_resistor_noise_to_vtune_at_low_frequency():
    # with the capacitors alone left, charge is shared: R1's voltage reaches vtune as C1 over the total,
    # and R3's as C1 + C2 over the total
    total = FILTER.c1 + FILTER.c2 + FILTER.c3
    found = model.resistor_to_vtune(FILTER, [1.0])
    assert abs(found["r1"][0]) == pytest.approx(FILTER.c1 / total, rel=1e-6)
    assert abs(found["r3"][0]) == pytest.approx((FILTER.c1 + FILTER.c2) / total, rel=1e-6)

    # far above the poles C3 shorts vtune
    high = model.resistor_to_vtune(FILTER, [1e11])
    assert abs(high["r3"][0]) < 0.002


def test_noise_transfers_of_the_loop():
    chosen = parameters()
    band, icp, ndiv = 14, 16, 2
    vtune = 0.3
    low, high = 1e3, 150e6
    found = model.noise_transfers(chosen, band, icp, ndiv, vtune, [low, high])
    current = 24e-6 * (8 + icp) / (8 + 16)
    assert found["pump"][0] == pytest.approx((2 * math.pi * 16 / current) ** 2, rel=1e-3)
    assert found["reference"][0] == pytest.approx(256, rel=1e-3)
    assert found["oscillator"][0] < 1e-6
    assert found["oscillator"][1] == pytest.approx(1, abs=0.05)
    with pytest.raises(ValueError):
        model.noise_transfers(chosen, band, icp, ndiv, vtune, [300e6])


@pytest.mark.parametrize("rows", [
    "1e3 1e-20\n1e6 -1e-22\n1e9 1e-22\n",
    "1e3 1e-20\n1e6 nan\n1e9 1e-22\n",
    "1e3 1e-20\n1e6 1e-22\n",
    "1e3 1e-20\n1e6\n1e9 1e-22\n",
])
def test_noise_file_that_is_negative_nan_short_or_garbled_fails(tmp_path, rows):
    path = tmp_path / "noise.txt"
    path.write_text(rows)
    with pytest.raises(SimulationError):
        jitter.read_noise(path, "test")


def test_noise_file_missing_fails(tmp_path):
    with pytest.raises(SimulationError):
        jitter.read_noise(tmp_path / "absent.txt", "test")
