import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import quad  # noqa: E402

PERIOD = 312.5e-12


def edges(offsets_deg, cycles=6, start=1e-9):
    """Rising edges of four phases with the given offsets from 0, 90, 180 and 270 degrees."""
    grid = start + PERIOD * np.arange(cycles)
    return {phase: grid + (90 * k + offsets_deg[k]) / 360 * PERIOD for k, phase in enumerate(quad.PHASES)}


def test_ideal_phases_have_no_offset():
    found = quad.phase_offsets_deg(edges([0, 0, 0, 0]))
    assert all(abs(value) < 1e-9 for value in found.values())


def test_one_late_phase():
    # q 4 degrees late: the grid moves 1 degree, so q sits 3 late and the others 1 early
    found = quad.phase_offsets_deg(edges([0, 4, 0, 0]))
    assert found["q"] == pytest.approx(3, abs=1e-6)
    for phase in ("i", "ib", "qb"):
        assert found[phase] == pytest.approx(-1, abs=1e-6)


def test_unequal_offsets_in_both_orders():
    first = quad.phase_offsets_deg(edges([0, 2, -1, 0.5]))
    second = quad.phase_offsets_deg(edges([0, 0.5, -1, 2]))
    assert first["q"] == pytest.approx(second["qb"], abs=1e-6)
    assert first["qb"] == pytest.approx(second["q"], abs=1e-6)
    assert first["ib"] == pytest.approx(second["ib"], abs=1e-6)
    assert sum(first.values()) == pytest.approx(0, abs=1e-9)


def test_spacing_errors_follow_from_offsets():
    # the quadrature error is the largest difference of neighbouring offsets
    rising = edges([0, 1.5, -0.5, 0.25])
    found = quad.phase_offsets_deg(rising)
    ordered = [found[phase] for phase in quad.PHASES]
    spacings = np.diff(ordered + [ordered[0]])
    assert np.max(np.abs(spacings)) == pytest.approx(quad.measure.quadrature_error_deg(rising), abs=1e-6)


def test_edges_before_the_first_i_edge_are_ignored():
    rising = edges([0, 3, 0, 0])
    rising["qb"] = np.concatenate([[rising["qb"][0] - PERIOD], rising["qb"]])
    assert quad.phase_offsets_deg(rising)["q"] == pytest.approx(2.25, abs=1e-6)


def test_swapped_phases_fail():
    rising = edges([0, 0, 0, 0])
    rising["q"], rising["qb"] = rising["qb"], rising["q"]
    with pytest.raises(ValueError, match="order"):
        quad.phase_offsets_deg(rising)


def test_missing_phase_fails():
    rising = edges([0, 0, 0, 0])
    del rising["ib"]
    with pytest.raises(ValueError, match="ib"):
        quad.phase_offsets_deg(rising)


def test_truncated_record_fails():
    rising = {phase: values[:1] for phase, values in edges([0, 0, 0, 0]).items()}
    with pytest.raises(ValueError, match="too few"):
        quad.phase_offsets_deg(rising)


def test_garbled_edges_fail():
    rising = edges([0, 0, 0, 0])
    rising["q"] = rising["q"][::-1]
    with pytest.raises(ValueError, match="increasing"):
        quad.phase_offsets_deg(rising)


def test_window_holds_the_cycles_with_a_slow_ring():
    slow = quad.SLOWEST * quad.TARGET
    assert quad.window(quad.TARGET) * slow / 2 >= quad.CYCLES + 1 - 1e-9
