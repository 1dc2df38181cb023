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


def test_stop_time_holds_enough_periods_for_a_slow_ring():
    frequency = 10e9
    for ratio in divider.RATIOS:
        stop = divider.stop_time(frequency, ratio)
        slow = divider.SLOW * frequency
        whole = ((stop - divider.RELEASE) * slow - 2 * ratio - divider.START_SLACK) / (2 * ratio)
        assert whole >= divider.PERIODS + 1 - 1e-9


def test_time_step():
    assert divider.time_step(4.8e9) == divider.MAX_STEP
    assert divider.time_step(10e9) == pytest.approx(1 / (divider.POINTS_A_CYCLE * 10e9))


def test_low_band_takes_the_nearest_at_mid_tap():
    def rough(band, level):
        return 4e9 + band * 0.3e9 + (level - 0.35) * 3e9

    assert divider.low_band(rough, 0.7) == 3


def test_crossing():
    assert divider.crossing([(0.3, 4.6e9), (0.4, 5.0e9)], 4.8e9) == pytest.approx(0.35)
    with pytest.raises(ValueError, match="does not rise"):
        divider.crossing([(0.3, 5.0e9), (0.4, 4.6e9)], 4.8e9)


def test_inputs_code_the_ratio_and_band():
    levels = divider.inputs(5, 8)
    assert [levels[f"band{bit}"] for bit in range(4)] == [1, 0, 1, 0]
    assert (levels["ndiv0"], levels["ndiv1"]) == (0, 1)
    assert levels["preset_en"] == 1 and levels["enable"] == 1 and levels["ref"] == 0


def test_tap_volts():
    assert divider.model.tap_volts(0, 0.7) == pytest.approx(0.2)
    assert divider.model.tap_volts(15, 0.7) == pytest.approx(0.5)
