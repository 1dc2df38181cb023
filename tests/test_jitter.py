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

def known_isf(phase):
    """A lopsided sensitivity in rad/C, with a DC term, about 0.03 rad/fC at its peak."""
    return 1e13 * (0.4 + 2.0 * np.cos(2 * np.pi * phase) + 0.6 * np.sin(4 * np.pi * phase))


def synthetic_runs(sensitivity, halves=None, cycles=None):
    """Crossings of an unkicked ring and of one kicked by the plan, four a cycle.

    Each kick moves every later crossing earlier by its phase shift, taken at the kicked ring's phase.
    halves(h) gives the shift of a half kick in rad, to model a nonlinear node.
    """
    kicks = jitter.kick_plan(2e-9, PERIOD, count=30, types=1)
    count = cycles or int((kicks[-1][0] + 6 * PERIOD) / PERIOD)
    reference = 0.3e-12 + PERIOD / 4 * np.arange(4 * count)
    rises_reference = reference[::4]
    lead = np.zeros_like(reference)
    for at, weight, _ in kicks:
        kicked_rises = rises_reference - lead[::4]
        previous = kicked_rises[kicked_rises < at][-1]
        phase = ((at - previous) / PERIOD) % 1.0
        shift = sensitivity(phase) * weight * CHARGE
        if halves is not None and abs(weight) == 0.5:
            shift = halves(sensitivity(phase) * CHARGE) * np.sign(weight)
        lead[reference > at + PERIOD / 2] += shift / (2 * np.pi) * PERIOD
    return kicks, reference, reference - lead


def extract(kicks, reference, kicked):
    edges, lead = jitter.deviation(reference, kicked, PERIOD)
    return jitter.isf(jitter.kick_responses(edges, lead, kicked[::4], kicks, CHARGE, PERIOD))


def test_isf_from_kicks_matches_the_known_sensitivity():
    kicks, reference, kicked = synthetic_runs(known_isf)
    found = extract(kicks, reference, kicked)
    assert found["dc"] == pytest.approx(0.4e13, rel=1e-3)
    rms = 1e13 * math.sqrt(0.4 ** 2 + (2.0 ** 2 + 0.6 ** 2) / 2)
    assert found["rms"] == pytest.approx(rms, rel=1e-3)
    assert found["coefficients"][1] == pytest.approx(2.0e13, rel=1e-3)
    assert found["coefficients"][4] == pytest.approx(0.6e13, rel=1e-3)
    assert found["halving_error"] < 1e-3


def test_isf_sign_follows_the_phase_advance():
    kicks, reference, kicked = synthetic_runs(lambda phase: -known_isf(phase))
    assert extract(kicks, reference, kicked)["dc"] == pytest.approx(-0.4e13, rel=1e-3)


def test_isf_shows_a_kick_too_large_for_a_linear_shift():
    # a half kick that moves the phase 0.7 of the full kick's shift, as a saturating node would
    kicks, reference, kicked = synthetic_runs(known_isf, halves=lambda full: 0.7 * full)
    assert extract(kicks, reference, kicked)["halving_error"] > 0.2


def test_isf_refuses_a_truncated_kicked_run():
    kicks, reference, kicked = synthetic_runs(known_isf)
    with pytest.raises(SimulationError):
        extract(kicks, reference, kicked[: len(kicked) // 2])


def test_isf_refuses_a_kick_plan_past_the_record():
    kicks, reference, kicked = synthetic_runs(known_isf, cycles=60)
    with pytest.raises(SimulationError):
        extract(kicks, reference, kicked)


def test_kick_plan_spreads_phases_and_alternates_sign():
    kicks = jitter.kick_plan(0.0, 1.0, count=48, types=2)
    for node_type in (0, 1):
        own = [(at, weight) for at, weight, kind in kicks if kind == node_type]
        full = [at % 1.0 for at, weight in own if abs(weight) == 1.0]
        assert len(own) == 24 and len(full) >= 19
        assert np.max(np.diff(np.sort(full))) < 0.12
        assert abs(sum(np.sign(weight) for _, weight in own)) <= 1
    gaps = np.diff([at for at, _, _ in kicks])
    assert np.min(gaps) > 2.6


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
