import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402

PERIOD = 100e-12
RELEASE = 1e-9


def ring(cycles=400, start=0.0):
    return start + PERIOD * np.arange(cycles)


def feedback(ratio, first_cycles, periods, lengths=None):
    """fb edges on ring edges: the first edge first_cycles ring cycles after the release, then one per period."""
    ck = ring()
    index = int(np.searchsorted(ck, RELEASE, side="right")) + first_cycles
    edges = [ck[index]]
    for length in lengths or [2 * ratio] * periods:
        index += length
        edges.append(ck[index])
    return np.array(edges) + 5e-12


@pytest.mark.parametrize("ratio", divider.RATIOS)
def test_clean_divider_counts_2p(ratio):
    start, counts = divider.cycle_counts(ring(), feedback(ratio, 2 * ratio, 8), RELEASE, ratio)
    assert start == 2 * ratio + 1
    assert counts == [2 * ratio] * 8
    assert divider.count_errors(start, counts, ratio) == 0


def test_wrong_periods_are_counted():
    fb = feedback(6, 12, 0, lengths=[12, 13, 12, 11, 12, 12, 12, 12, 12])
    start, counts = divider.cycle_counts(ring(), fb, RELEASE, 6)
    assert counts == [12, 13, 12, 11, 12, 12, 12, 12, 12]
    assert divider.count_errors(start, counts, 6) == 2


def test_early_first_edge_is_an_error():
    start, counts = divider.cycle_counts(ring(), feedback(7, 10, 8), RELEASE, 7)
    assert start == 11
    assert divider.count_errors(start, counts, 7) == 1


def test_divider_that_never_starts_fails():
    with pytest.raises(ValueError, match="did not start"):
        divider.cycle_counts(ring(), np.array([]), RELEASE, 8)


def test_late_start_fails():
    with pytest.raises(ValueError, match="did not start"):
        divider.cycle_counts(ring(), feedback(8, 16 + divider.START_SLACK + 1, 8), RELEASE, 8)


def test_edges_before_the_release_are_not_a_start():
    fb = np.concatenate([[0.5e-9], feedback(6, 12, 8)])
    start, counts = divider.cycle_counts(ring(), fb, RELEASE, 6)
    assert start == 13 and len(counts) == 8


def test_too_few_periods_fail():
    with pytest.raises(ValueError, match="at least 8"):
        divider.cycle_counts(ring(), feedback(9, 18, 7), RELEASE, 9)


def test_ring_record_shorter_than_fb_fails():
    fb = feedback(6, 12, 8)
    ck = ring()
    with pytest.raises(ValueError, match="ends before"):
        divider.cycle_counts(ck[ck < fb[-1] - PERIOD / 2], fb, RELEASE, 6)


def test_segments_hold_enough_periods_for_a_slow_ring():
    frequency = 10e9
    plan = divider.segments(frequency)
    assert [ratio for ratio, _, _ in plan] == list(divider.RATIOS)
    assert plan[0][1] == pytest.approx(divider.RELEASE)
    slow = divider.SLOW * frequency
    for ratio, release, end in plan:
        whole = ((end - release) * slow - 2 * ratio - divider.START_SLACK) / (2 * ratio)
        assert divider.PERIODS < whole < divider.PERIODS + 1
    for (_, _, end), (_, release, _) in zip(plan, plan[1:]):
        assert (release - end) * slow == pytest.approx(divider.HOLD_CYCLES, rel=1e-5)


def levels_at(card, moment):
    """Value of a V card's DC level or PWL at a time."""
    value = card.split(None, 3)[3]
    if not value.startswith("PWL("):
        return float(value)
    numbers = [float(word) for word in value[4:-1].split()]
    return float(np.interp(moment, numbers[0::2], numbers[1::2]))


def test_controls_hold_between_segments_and_set_ndiv_while_held():
    plan = divider.segments(8e9)
    text = divider.controls(plan, 0.7)
    cards = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    for ratio, release, end in plan:
        middle = (release + end) / 2
        # the kit inverter turns div_hold_n high into div_hold low
        assert levels_at(cards["Vdiv_hold"], middle) == pytest.approx(0.7)
        assert levels_at(cards["Vdiv_hold"], release - divider.EDGE) == 0
        # each ndiv bit is the kit inverter's output of its complement
        code = (1 - round(levels_at(cards["Vndiv0"], release) / 0.7)) + 2 * (1 - round(levels_at(cards["Vndiv1"], release) / 0.7))
        assert code == ratio - 6
    for (_, _, end), (_, release, _) in zip(plan, plan[1:]):
        assert levels_at(cards["Vdiv_hold"], end + divider.EDGE) == 0
        assert levels_at(cards["Vdiv_hold"], (end + release) / 2) == 0


def test_one_segment_has_static_ndiv():
    text = divider.controls([(8, 16e-9, 24e-9)], 0.7)
    assert "Vndiv0 ndiv0_n 0 0.7\n" in text and "Vndiv1 ndiv1_n 0 0\n" in text
    assert "Xndiv0_drive 0 drive ndiv0_n ndiv0 INVx2_ASAP7_75t_R\n" in text


def segmented(ratios, lengths=None, periods=9, hold=40, extra=None):
    """Ring edges, fb edges, releases and holds of one run of ratios in turn, each released on a ring edge
    plus a little and divided cleanly unless lengths gives a segment's periods."""
    ck = PERIOD * np.arange(3000)
    fb, releases, holds, plan = [], [], [], []
    index = 30
    for k, ratio in enumerate(ratios):
        release = ck[index] + 10e-12
        releases.append(release)
        index += 2 * ratio + 1
        fb.append(ck[index] + 5e-12)
        for length in (lengths or {}).get(k, [2 * ratio] * periods):
            index += length
            fb.append(ck[index] + 5e-12)
        end = ck[index + ratio] + 20e-12
        plan.append((ratio, release, end))
        if k < len(ratios) - 1:
            holds.append(end)
            index += ratio + hold
    fb += extra or []
    ck = ck[ck < plan[-1][2]]
    return ck, np.sort(fb), np.array(releases), np.array(holds), plan


def test_judge_counts_each_segment_from_its_release():
    ck, fb, releases, holds, plan = segmented(divider.RATIOS)
    found = divider.judge(ck, fb, releases, holds, plan)
    assert [result["ratio"] for result in found] == list(divider.RATIOS)
    for result in found:
        assert result["counts"] == [2 * result["ratio"]] * 9
        assert result["start"] == 2 * result["ratio"] + 1
        assert result["errors"] == 0 and result["held_edges"] == 0
        assert result["frequency"] == pytest.approx(1 / PERIOD)


def test_judge_counts_a_wrong_period_in_its_own_segment():
    ck, fb, releases, holds, plan = segmented(divider.RATIOS, lengths={2: [16] * 4 + [17] + [16] * 4})
    found = divider.judge(ck, fb, releases, holds, plan)
    assert [result["errors"] for result in found] == [0, 0, 1, 0]


def test_judge_takes_fb_edges_while_held_as_errors():
    ck, fb, releases, holds, plan = segmented(divider.RATIOS)
    late = holds[1] + 10 * PERIOD
    found = divider.judge(ck, np.sort(np.append(fb, late)), releases, holds, plan)
    assert [result["held_edges"] for result in found] == [0, 0, 1, 0]
    assert sum(result["errors"] for result in found) == 1


def test_judge_lets_an_edge_in_flight_at_the_hold_pass():
    ck, fb, releases, holds, plan = segmented(divider.RATIOS)
    in_flight = holds[0] + 0.5 * PERIOD
    found = divider.judge(ck, np.sort(np.append(fb, in_flight)), releases, holds, plan)
    assert sum(result["errors"] for result in found) == 0


def test_judge_counts_an_fb_edge_just_before_the_hold():
    ck, fb, releases, holds, plan = segmented(divider.RATIOS)
    last = fb[fb < holds[0]][-1]
    holds[0] = last + 0.2 * PERIOD
    found = divider.judge(ck, fb, releases, holds, plan)
    assert found[0]["counts"] == [12] * 9 and sum(result["errors"] for result in found) == 0


def test_judge_fails_a_segment_that_never_starts():
    ck, fb, releases, holds, plan = segmented(divider.RATIOS)
    fb = fb[(fb < releases[3])]
    with pytest.raises(ValueError, match="did not start"):
        divider.judge(ck, fb, releases, holds, plan)


def test_judge_fails_a_short_segment():
    ck, fb, releases, holds, plan = segmented(divider.RATIOS, lengths={1: [14] * 7})
    with pytest.raises(ValueError, match="at least 8"):
        divider.judge(ck, fb, releases, holds, plan)


def test_judge_fails_a_run_that_ends_early():
    ck, fb, releases, holds, plan = segmented(divider.RATIOS)
    cut = releases[3] + 40 * PERIOD
    with pytest.raises(ValueError):
        divider.judge(ck[ck < cut], fb[fb < cut], releases, holds, plan)
    with pytest.raises(ValueError, match="div_hold fell 3"):
        divider.judge(ck[ck < cut], fb[fb < cut], releases[:3], holds, plan)


def test_time_step():
    assert divider.time_step(4.8e9, 25) == divider.MAX_STEP
    assert divider.time_step(10e9, 125) == pytest.approx(1 / (divider.POINTS_A_CYCLE * 10e9))
    assert divider.time_step(4.8e9, -40) == divider.COLD_STEP
    assert divider.time_step(14e9, -40) == pytest.approx(1 / (divider.POINTS_A_CYCLE * 14e9))


def test_low_band_takes_the_nearest_at_mid_tap():
    def rough(band, level):
        return 4e9 + band * 0.3e9 + (level - 0.35) * 3e9

    assert divider.low_band(rough, 0.7) == 3


def test_crossing():
    assert divider.crossing([(0.3, 4.6e9), (0.4, 5.0e9)], 4.8e9) == pytest.approx(0.35)
    with pytest.raises(ValueError, match="does not rise"):
        divider.crossing([(0.3, 5.0e9), (0.4, 4.6e9)], 4.8e9)


def test_inputs_code_the_band():
    levels = divider.inputs(5)
    assert [levels[f"band{bit}"] for bit in range(4)] == [1, 0, 1, 0]
    assert "ndiv0" not in levels and "div_hold" not in levels
    assert levels["preset_en"] == 1 and levels["enable"] == 1 and levels["bias_fast"] == 1
    assert "ref" not in levels


NODES = {"g": 0.312, "x": 0.4, "vbn_ring": 0.305}
SETTLED = divider.ring_ref.Held(NODES, 5.2e-6)


def test_circuit_places_ring_ref_and_the_pfd_as_the_pll_does():
    text = divider.circuit({}, 5, "0.350000", SETTLED)
    assert "Xring_ref vdd vss enable ref bias_fast ib_ref vbn_ring ib_pfd ring_ref_held" in text
    assert "Xpfd vdd vss ref fb preset_en ib_pfd up upb dn dnb near pfd_fb_load" in text
    assert "Iib_ref vdd ib_ref 5.200000e-06\n" in text
    assert "Vbias_fast bias_fast_source 0 {vdd}\nRbias_fast bias_fast_source bias_fast 1000\n" in text
    assert "Vpreset_en preset_en_source 0 {vdd}\n" in text


def test_circuit_holds_ring_ref_at_its_settled_state():
    text = divider.circuit({}, 5, "0.350000", SETTLED)
    assert divider.ring_ref.ic(divider.ring_ref.held_nodes(NODES)) in text
    assert "Vhold_g g vss 0.312" in text and ".ic v(vbn_ring)=0.305\n" in text


def test_ref_starts_low_with_its_first_edge_after_the_start():
    card = divider.ring_ref.clock().splitlines()[0]
    # the source is inverted by the kit cell, so a high source at t=0 is ref low
    assert card.startswith("Vref ref_source 0 pulse({vdd} 0 ")
    assert float(card.split()[5]) > 0
    assert float(card.split()[-1].rstrip(")")) == pytest.approx(2.5e-9)


def test_tap_volts():
    assert divider.model.tap_volts(0, 0.7) == pytest.approx(0.2)
    assert divider.model.tap_volts(15, 0.7) == pytest.approx(0.5)


def stalled_runs(monkeypatch, failure, kind=divider.SimulationError):
    """ngspice.run stood in for: every run fails with the given message; returns the decks it was given."""
    decks = []

    def run(text, folder, name, minutes=30):
        decks.append((text, minutes))
        raise kind(f"{name}: {failure}")

    monkeypatch.setattr(divider.ngspice, "run", run)
    return decks


def test_a_run_past_its_time_is_not_repeated(monkeypatch, tmp_path):
    decks = stalled_runs(monkeypatch, f"ngspice ran past {divider.COUNT_MINUTES} minutes", divider.ngspice.TimedOut)
    with pytest.raises(divider.SimulationError, match="ran past"):
        divider.simulate(tmp_path, lambda step: ".options method=trap\n", 2e-12, 1e-9, "low", ("v(ck)",))
    assert decks == [(".options method=trap\n", divider.COUNT_MINUTES)]


def test_a_stalled_trap_run_runs_again_in_gear(monkeypatch, tmp_path):
    decks = stalled_runs(monkeypatch, "ngspice exited with 1")
    with pytest.raises(divider.SimulationError):
        divider.simulate(tmp_path, lambda step: ".options method=trap\n", 2e-12, 1e-9, "low", ("v(ck)",))
    assert [text for text, _ in decks] == [".options method=trap\n", ".options method=gear\n"]


def test_pfd_load_keeps_the_fb_input_stages():
    text = divider.pfd_load()
    devices = [line.split()[0] for line in text.splitlines() if line.startswith("N")]
    assert sorted(devices) == ["Nfbck_n", "Nfbck_p", "Nfbd1_n", "Nfbd1_p", "Nfbin_n", "Nfbin_p"]
    assert text.startswith(".subckt pfd_fb_load vdd vss ref fb rst ib_pfd up upb dn dnb near")
    assert "Cwfb_b fb_b" in text


def test_circuit_has_no_reference_clock():
    text = divider.circuit({}, 15, "0.45", SETTLED)
    assert "Vref ref 0 0\n" in text and "ref_source" not in text
    assert not any(line.split()[-1:] == ["ring_ref"] or line.split()[-1:] == ["pfd"] for line in text.splitlines())
