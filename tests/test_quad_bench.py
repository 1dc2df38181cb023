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


# Retuning against a made-up ring: 6.4 GHz at band 11 and 0.33 V, 5 GHz/V, bands 6% apart

def ring(offset=0.0, slope=5e9):
    def frequency(band, vtune):
        assert 0 <= band <= quad.TOP_BAND
        assert quad.VTUNE_LOW - 1e-12 <= vtune <= quad.VTUNE_HIGH + 1e-12
        return (6.4e9 + offset + slope * (vtune - 0.33)) * 1.06 ** (band - 11)
    return frequency


def rough(band, vtune):
    """The rough estimate: slope 10% low and 5% fast, times SAFETY as ring.estimator gives it."""
    return quad.ring.SAFETY * 1.05 * (6.4e9 + 4.5e9 * (vtune - 0.33)) * 1.06 ** (band - 11)


def runs(frequency, final_shift=0.0):
    """short and final callables on a ring, the final run reading final_shift apart from the short ones."""
    def short(band, vtune):
        return frequency(band, vtune)

    def final(band, vtune):
        found = {"frequency": frequency(band, vtune) * (1 + final_shift)}
        if abs(quad.off(found["frequency"])) <= quad.TOLERANCE:
            found.update(error=0.5, duty={phase: 50.0 for phase in quad.PHASES},
                         offsets={phase: 0.0 for phase in quad.PHASES}, cycles=quad.CYCLES)
        return found
    return short, final


def test_coupling_time_constant_follows_the_corner():
    assert quad.coupling_tau(1.0, 1.0) == pytest.approx(1.0e-9)
    assert quad.coupling_tau(1.2, 1.2) == pytest.approx(1.44e-9)
    assert quad.coupling_tau(0.8, 0.8) == pytest.approx(0.64e-9)


def test_coupling_without_its_resistor_fails(tmp_path):
    path = tmp_path / "div2.sp"
    path.write_text("Cck ck xck {10f*cap_scale}\nCckb ckb xckb {10f*cap_scale}\n")
    with pytest.raises(quad.SimulationError, match="Rck"):
        quad.coupling_tau(1.0, 1.0, path)


def test_window_holds_the_cycles_at_the_slow_end():
    slowest = (1 - quad.TOLERANCE) * quad.TARGET
    assert quad.window() * slowest / 2 >= quad.CYCLES + 1 - 1e-9
    assert quad.CYCLES > 5


def test_guide_takes_the_slope_of_the_ring_without_mismatch():
    tried = [quad.Tried("short", 11, 0.30, ring()(11, 0.30)), quad.Tried("short", 11, 0.34, ring()(11, 0.34))]
    guide = quad.Guide(rough, tried)
    assert guide.slope(11) == pytest.approx(5e9)
    assert quad.Guide(rough).slope(11) == pytest.approx(1.05 * 4.5e9)


def test_first_guess_is_the_band_nearest_mid_range():
    # 6.4 GHz at 0.33 V in band 11 and 0.33 + 6% / 5 GHz/V in band 10
    band, vtune = quad.first_guess(lambda band, vtune: ring()(band, vtune))
    assert (band, vtune) == (11, pytest.approx(0.33))
    band, vtune = quad.first_guess(quad.Guide(rough))
    assert band == 10
    assert quad.VTUNE_LOW < vtune < quad.VTUNE_HIGH


def test_a_fast_seed_is_retuned_in_its_band():
    short, final = runs(ring(offset=0.3e9))
    found = quad.retune(short, final, 11, 0.33, quad.Guide(rough))
    assert found.in_range and found.band == 11
    assert abs(quad.off(found.found["frequency"])) <= quad.TOLERANCE
    assert found.vtune == pytest.approx(0.27, abs=0.01)


def test_a_slow_seed_moves_up_bands():
    short, final = runs(ring(offset=-1.4e9))
    found = quad.retune(short, final, 11, 0.33, quad.Guide(rough))
    assert found.in_range and found.band > 11
    assert abs(quad.off(found.found["frequency"])) <= quad.TOLERANCE
    assert quad.VTUNE_LOW <= found.vtune <= quad.VTUNE_HIGH


def test_a_fast_seed_moves_down_bands():
    short, final = runs(ring(offset=1.5e9))
    found = quad.retune(short, final, 11, 0.33, quad.Guide(rough))
    assert found.in_range and found.band < 11
    assert abs(quad.off(found.found["frequency"])) <= quad.TOLERANCE


def test_a_seed_too_slow_for_band_15_is_a_range_failure():
    slow = ring(offset=-3.5e9)
    assert slow(15, 0.5) < 0.99 * quad.TARGET
    short, final = runs(slow)
    found = quad.retune(short, final, 11, 0.33, quad.Guide(rough))
    assert not found.in_range
    assert (found.tried[-1].band, found.tried[-1].vtune) == (15, quad.VTUNE_HIGH)


def test_a_seed_too_fast_for_band_0_is_a_range_failure():
    fast = ring(offset=9e9)
    assert fast(0, 0.2) > 1.01 * quad.TARGET
    short, final = runs(fast)
    found = quad.retune(short, final, 11, 0.33, quad.Guide(rough))
    assert not found.in_range
    assert (found.tried[-1].band, found.tried[-1].vtune) == (0, quad.VTUNE_LOW)


def test_a_seed_just_inside_the_tolerance_at_the_end_is_measured():
    # band 15 at 0.5 V reaches 0.7% under 6.4 GHz: outside the aim, inside the tolerance
    reach = 0.993 * quad.TARGET
    offset = reach / 1.06 ** 4 - 6.4e9 - 5e9 * (0.5 - 0.33)
    short, final = runs(ring(offset=offset))
    found = quad.retune(short, final, 11, 0.33, quad.Guide(rough))
    assert found.in_range
    assert (found.band, found.vtune) == (15, quad.VTUNE_HIGH)


def test_a_missed_final_run_is_retuned():
    short, final = runs(ring(offset=0.2e9), final_shift=-0.012)
    calls = []

    def counted(band, vtune):
        calls.append((band, vtune))
        return final(band, vtune)

    found = quad.retune(short, counted, 11, 0.33, quad.Guide(rough))
    assert found.in_range and len(calls) == 2
    assert abs(quad.off(found.found["frequency"])) <= quad.TOLERANCE


def test_a_final_run_that_always_misses_fails_after_its_tries():
    short, final = runs(ring(), final_shift=0.05)
    with pytest.raises(quad.SimulationError, match="measured run"):
        quad.retune(short, final, 11, 0.33, quad.Guide(rough))


def test_a_ring_that_never_settles_fails_after_its_short_tries():
    seen = []

    def short(band, vtune):
        seen.append(vtune)
        return quad.TARGET * (1.02 if len(seen) % 2 else 0.98)

    with pytest.raises(quad.SimulationError, match="short|tries"):
        quad.retune(short, runs(ring())[1], 11, 0.33, quad.Guide(rough))
    assert len(seen) == quad.SHORT_TRIES


def test_next_point_uses_the_seed_secant():
    frequency = ring(offset=-0.2e9, slope=6e9)
    tried = [quad.Tried("short", 11, level, frequency(11, level)) for level in (0.33, 0.36)]
    band, vtune = quad.next_point(tried, quad.Guide(rough))
    assert band == 11
    assert frequency(band, vtune) == pytest.approx(quad.TARGET, rel=1e-9)


# Figures over the seeds

def tuned(error, duty=50.0, frequency=6.41e9):
    found = {"frequency": frequency, "error": error, "duty": {phase: duty for phase in quad.PHASES},
             "offsets": {phase: 0.0 for phase in quad.PHASES}, "cycles": quad.CYCLES}
    return quad.Tuning(11, 0.33, found, [quad.Tried("short", 11, 0.33, frequency),
                                        quad.Tried("final", 11, 0.33, frequency)])


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_figures_over_seeds_in_range():
    lines, failed = quad.seed_figures({1: tuned(0.4), 2: tuned(1.2, duty=49.5, frequency=6.37e9)})
    found = figures(lines)
    assert failed == []
    assert found["phase_error_deg"] == pytest.approx(1.2)
    assert found["duty_min_pct"] == pytest.approx(49.5)
    assert found["retune_error_pct"] == pytest.approx(0.469, abs=1e-3)
    assert found["seeds"] == 2 and found["range_failures"] == 0
    assert found["worst_seed"] == 2


def test_a_range_failure_withholds_the_row_figures():
    out = quad.Tuning(15, 0.5, None, [quad.Tried("short", 15, 0.5, 5.9e9)])
    lines, failed = quad.seed_figures({1: tuned(0.4), 2: out})
    found = figures(lines)
    assert failed == [2]
    assert found["range_failures"] == 1 and found["seeds"] == 2
    for name in ("phase_error_deg", "duty_min_pct", "duty_max_pct"):
        assert name not in found
    assert "out of range" in quad.seed_line(2, out)


# ring_ref in the decks

NODES = {"g": 0.312, "x": 0.4, "cs": 0.4, "vbn_ring": 0.305}
SETTLED = quad.ring_ref.Held(NODES, 5.2e-6)


def running_nodes():
    """A running state as state.raw gives it, ring_ref and its clock at another phase of ref."""
    return {"vdd": 0.7, "vss": 0.0, "enable": 0.7, "bias_fast": 0.7, "ck": 0.1, "xring.xstage1.out": 0.5,
            "xring.xstage1.pgate": 0.2, "xdiv2.xck": 0.35, "ib_ref": 0.3, "vtune": 0.33,
            "xring_ref.g": 0.2, "xring_ref.cs": 0.0, "vbn_ring": 0.29, "ib_pfd": 0.25, "ref": 0.7,
            "ref_source": 0.0, "xref_drive.n_m0_d": 0.1, "xtie_a.x": 0.7}


def test_ring_ref_is_placed_and_clocked():
    text = quad.circuit(11, 0.33, SETTLED)
    assert "Xring_ref vdd vss enable ref bias_fast ib_ref vbn_ring ib_pfd ring_ref" in text
    assert quad.ring_ref.clock() in text
    assert "Vbias_fast bias_fast 0 {vdd}\n" in text
    assert quad.PFD_LOAD in text
    assert "Iib_ref vdd ib_ref 5.200000e-06\n" in text
    assert not any(line.split()[-1] == "bias" for line in text.splitlines() if line.startswith("X"))
    assert not any(line.startswith(("Vref ref ", "Vib_pfd")) for line in text.splitlines())
    assert "ref" not in quad.static_inputs()


def test_ring_ref_is_held_at_its_settled_state():
    text = quad.circuit(11, 0.33, SETTLED)
    assert ".ic v(xring_ref.g)=0.312\n" in text
    assert ".ic v(xring_ref.cs)=0.4\n" in text
    assert ".ic v(vbn_ring)=0.305\n" in text


def test_split_state_leaves_ring_ref_and_its_clock_out():
    held, guessed = quad.split_state(running_nodes())
    kept = set(held) | set(guessed)
    for node in ("xring_ref.g", "xring_ref.cs", "vbn_ring", "ib_pfd", "ref", "ref_source", "xref_drive.n_m0_d",
                 "xtie_a.x", "bias_fast"):
        assert node not in kept
    assert set(held) == {"ck", "xring.xstage1.out", "xdiv2.xck"}
    assert {"xring.xstage1.pgate", "ib_ref", "vtune"} <= set(guessed)


def test_running_deck_takes_ring_ref_from_the_settled_state():
    start = quad.Start(11, running_nodes())
    text = quad.running_deck("* head\n", 11, 0.33, start, 2e-9, 1e-9, SETTLED)
    cards = [line for line in text.splitlines() if line.startswith((".ic", ".nodeset"))]
    assert ".ic v(xring_ref.g)=0.312" in cards and ".ic v(vbn_ring)=0.305" in cards
    assert ".ic v(ck)=0.1" in cards
    reference = [card for card in cards if "ring_ref" in card or "vbn_ring" in card]
    assert sorted(reference) == sorted(quad.ring_ref.ic(NODES).splitlines())
    assert not any(word in card for card in cards for word in ("v(ref)", "ib_pfd", "xref_drive"))
    assert "uic" not in text


def test_rest_deck_holds_ring_ref():
    where = {"header": "header.sp", "netlist": "netlist.sp"}
    text = quad.rest_deck(where, 11, 0.33, "", quad.STEP, SETTLED)
    assert ".ic v(xring_ref.g)=0.312\n" in text and "uic" not in text


def test_mismatch_reaches_ring_ref():
    spice = Path(quad.ROOT) / "spice"
    names = {"ring_stage", "ring_bank", "div2", "divn", "divn_load", "clkbuf", "ring_ref"}
    assert set(quad.MISMATCH_CELLS) == names
    text = "".join((spice / f"{name}.sp").read_text() + "\n" for name in sorted(names))
    drawn = quad.mismatch.apply(text, quad.MISMATCH_CELLS)
    inside = drawn.split(".subckt ring_ref", 1)[1].split(".ends", 1)[0]
    devices = [line for line in inside.splitlines() if line[:1] == "N"]
    assert devices and all("delvtrand={agauss(0," in line for line in devices)
    copy = next(line for line in devices if line.startswith("Ncopy_a "))
    assert f"agauss(0,{quad.mismatch.sigma(2560):.6g},1)" in copy
