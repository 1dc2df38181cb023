"""Ring sweep plan and per-point measurement against synthetic waveforms with known answers."""

import importlib.util
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bowriq import ring
from bowriq.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"
VDD = 0.7

spec = importlib.util.spec_from_file_location("ring_bench", Path(__file__).parent.parent / "benches" / "ring.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def flat(frequency):
    return lambda band, vtune: frequency


# Plan

def test_first_segment_and_windows():
    plan = ring.Plan([(1, 0.2), (1, 0.21), (0, 0.21)], flat(5e9))
    first, second, third = plan.segments

    assert first.begin == 0 and first.end == pytest.approx(ring.FIRST)
    assert first.end - first.start == pytest.approx(ring.WINDOW_CYCLES / 5e9)
    assert second.begin == pytest.approx(first.end)
    assert second.start - second.begin == pytest.approx(ring.SETTLE_CYCLES / 5e9)
    assert second.end - second.start == pytest.approx(ring.WINDOW_CYCLES / 5e9)
    assert third.begin == pytest.approx(second.end)
    assert plan.stop == third.end == pytest.approx(ring.FIRST + 2 * (ring.SETTLE_CYCLES + ring.WINDOW_CYCLES) / 5e9)


def test_windows_follow_the_estimate():
    plan = ring.Plan([(0, 0.2), (15, 0.2)], lambda band, vtune: 4e9 if band == 0 else 8e9)
    slow, fast = plan.segments

    assert fast.end - fast.start == pytest.approx(ring.WINDOW_CYCLES / 8e9)
    assert slow.end - slow.start == pytest.approx(2 * (fast.end - fast.start))
    assert plan.step == pytest.approx(min(ring.MAX_STEP, 1 / (ring.POINTS_A_CYCLE * 8e9)))


def test_large_vtune_step_waits_longer():
    small = ring.Plan([(0, 0.2), (0, 0.3)], flat(5e9)).segments[1]
    large = ring.Plan([(0, 0.2), (0, 0.5)], flat(5e9)).segments[1]

    assert small.start - small.begin == pytest.approx(ring.SETTLE_CYCLES / 5e9)
    extra = (large.start - large.begin) - (small.start - small.begin)
    assert extra == pytest.approx(ring.TAU * math.log(0.3 / ring.STEP_KICK))


@pytest.mark.parametrize("before, after, bit", [(0, 1, 0), (1, 3, 1), (2, 6, 2), (4, 12, 3), (7, 8, 3)])
def test_band_change_waits_for_the_bits_turned_on(before, after, bit):
    segment = ring.Plan([(before, 0.3), (after, 0.3)], flat(5e9)).segments[1]

    assert segment.start - segment.begin == pytest.approx(ring.BIT_SETTLE[bit])


def test_quick_plan_skips_the_slow_waits():
    segments = ring.Plan([(0, 0.2), (15, 0.5)], flat(5e9), first=2e-9, slow=False).segments

    assert segments[1].start - segments[1].begin == pytest.approx(ring.SETTLE_CYCLES / 5e9)


def test_band_change_that_adds_capacitance_waits_a_few_cycles():
    segment = ring.Plan([(13, 0.3), (12, 0.3)], flat(5e9)).segments[1]

    assert segment.start - segment.begin == pytest.approx(ring.SETTLE_CYCLES / 5e9)


def test_plan_without_estimate_is_sized_for_the_slowest_ring():
    plan = ring.Plan([(3, 0.3), (4, 0.3)])

    assert plan.segments[1].end - plan.segments[1].start == pytest.approx(ring.WINDOW_CYCLES / ring.SLOWEST)
    assert plan.step == pytest.approx(min(ring.MAX_STEP, 1 / (ring.POINTS_A_CYCLE * ring.FASTEST)))


def test_windows_at_slowest_hold_a_1_ghz_ring():
    assert ring.SLOWEST <= 1e9
    plan = ring.Plan([(0, 0.2), (0, 0.25), (15, 0.25)])

    for segment in plan.segments:
        assert segment.end - segment.start == pytest.approx(ring.WINDOW_CYCLES / ring.SLOWEST)
    assert plan.segments[0].end == pytest.approx(ring.FIRST)


def test_rough_plan_holds_a_1_ghz_ring():
    plan = ring.Plan([(0, 0.2), (0, 0.5), (15, 0.5), (15, 0.2)], first=ring.ROUGH_FIRST, settle=1, window=3, slow=False)
    first = plan.segments[0]

    assert first.end == pytest.approx(ring.ROUGH_FIRST)
    assert first.end - first.start == pytest.approx(3 / ring.SLOWEST)
    for segment in plan.segments:
        assert segment.end - segment.start == pytest.approx(3 / ring.SLOWEST)
    assert plan.step == pytest.approx(min(ring.MAX_STEP, 1 / (ring.POINTS_A_CYCLE * ring.FASTEST)))


def test_stop_is_the_printed_value():
    plan = ring.Plan([(0, 0.2), (0, 0.25)], flat(3.3e9))

    assert f"{plan.stop:.9e}" in plan.pwl(lambda band, vtune: vtune)
    assert plan.stop == float(f"{plan.stop:.9e}")


def test_pwl_holds_each_level_with_a_ramp():
    plan = ring.Plan([(0, 0.2), (5, 0.2), (5, 0.25)], flat(5e9))
    values = [float(word) for word in plan.pwl(lambda band, vtune: band).split()]
    times, levels = values[0::2], values[1::2]

    assert levels == [0, 0, 5, 5, 5, 5]
    assert times[1] == pytest.approx(plan.segments[0].end)
    assert times[2] - times[1] == pytest.approx(ring.EDGE)
    assert np.all(np.diff(times) > 0)


@pytest.mark.parametrize("points, estimate", [
    ([], None),
    ([(16, 0.3)], None),
    ([(-1, 0.3)], None),
    ([(0, 0.3)], flat(0.0)),
    ([(0, 0.3)], flat(float("nan"))),
])
def test_bad_plan_raises(points, estimate):
    with pytest.raises(ValueError):
        ring.Plan(points, estimate)


# Synthetic records

def square(phase):
    """A rail-to-rail clock whose rising edges cross vdd/2 at whole cycles of phase."""
    return VDD / 2 * (1 + np.tanh(6 * np.sin(2 * np.pi * phase)))


def synthetic(plan, frequencies, currents, settle=None, step=2e-12, stop=None):
    """time, ck, supply current and phase I for a ring that jumps to each point's frequency at its begin."""
    stop = plan.stop if stop is None else stop
    time = np.arange(0, stop, step)
    time = np.append(time, stop) if time[-1] < stop else time
    begins = np.array([segment.begin for segment in plan.segments])
    index = np.searchsorted(begins, time, side="right") - 1
    rate = np.asarray(frequencies)[index]
    if settle is not None:
        rate = rate * settle(time)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))]) + 0.1
    return time, square(phase), -np.asarray(currents)[index], square(phase / 2)


def test_measure_finds_each_frequency_and_power():
    truth = [4.1e9, 6.4e9, 9.3e9]
    currents = [2e-3, 3.5e-3, 5e-3]
    plan = ring.Plan([(0, 0.2), (7, 0.35), (15, 0.5)], lambda band, vtune: 0.95 * truth[[0, 7, 15].index(band)])

    found = ring.measure(plan, VDD, *synthetic(plan, truth, currents))

    assert [point.band for point in found] == [0, 7, 15]
    for point, frequency, current in zip(found, truth, currents):
        assert point.frequency == pytest.approx(frequency, rel=1e-4)
        assert point.power == pytest.approx(VDD * current, rel=1e-3)
        assert point.ratio == pytest.approx(2, rel=1e-3)
        assert ring.MIN_CYCLES <= point.cycles <= ring.WINDOW_CYCLES + 1


def test_measure_skips_the_settling_cycles():
    truth = [5e9, 6e9]
    plan = ring.Plan([(0, 0.3), (0, 0.4)], flat(4.8e9))
    time, ck, current, phase_i = synthetic(plan, truth, [3e-3, 3e-3])

    # the second point starts 10% fast and comes back within its settling cycles
    begin = plan.segments[1].begin
    early = (time > begin) & (time < plan.segments[1].start - 50e-12)
    shifted = synthetic(plan, truth, [3e-3, 3e-3], settle=lambda t: np.where(early, 1.1, 1.0))

    found = ring.measure(plan, VDD, *shifted)

    assert found[1].frequency == pytest.approx(6e9, rel=1e-4)


@pytest.mark.parametrize("frequency", [1.05e9, 1.2e9, 1.87e9])
def test_slow_ring_in_every_window(frequency):
    points = [(0, 0.19), (0, 0.2), (15, 0.2), (15, 0.475)]
    rough = ring.Plan(points, first=ring.ROUGH_FIRST, settle=1, window=3, slow=False)
    full = ring.Plan(points)
    guessed = ring.Plan(points, flat(ring.SAFETY * frequency))

    # the rough run reads no divider ratio, and its 3-cycle windows hold too few divided edges for one
    for plan, least, divided in ((rough, 2, False), (full, ring.MIN_CYCLES, True), (guessed, ring.MIN_CYCLES, True)):
        found = ring.measure(plan, VDD, *synthetic(plan, [frequency] * 4, [1e-3] * 4, step=5e-12), least=least)
        for point in found:
            assert point.frequency == pytest.approx(frequency, rel=1e-4)
            assert point.cycles >= least
            assert not divided or point.ratio == pytest.approx(2, rel=1e-3)


def test_slow_ring_settling_is_bounded():
    plan = ring.Plan([(0, 0.2)], flat(ring.SAFETY * 1.2e9))
    time, ck, _, _ = synthetic(plan, [1.2e9], [1e-3], settle=settling(0.03, 2.2e-9), step=5e-12)

    assert ring.residual(plan, VDD, time, ck) < ring.RESIDUAL_LIMIT


def test_too_few_cycles_raise():
    plan = ring.Plan([(0, 0.2), (0, 0.25)], flat(6e9))

    with pytest.raises(SimulationError, match="whole cycles"):
        ring.measure(plan, VDD, *synthetic(plan, [6e9, 3e9], [3e-3, 3e-3]))


def test_stopped_ring_raises():
    plan = ring.Plan([(0, 0.2), (0, 0.25)], flat(6e9))
    time, ck, current, phase_i = synthetic(plan, [6e9, 6e9], [3e-3, 3e-3])
    ck[time > plan.segments[1].begin] = VDD

    with pytest.raises(SimulationError):
        ring.measure(plan, VDD, time, ck, current, phase_i)


def test_divider_that_stops_is_seen():
    plan = ring.Plan([(0, 0.2), (0, 0.25)], flat(6e9))
    time, ck, current, phase_i = synthetic(plan, [6e9, 6e9], [3e-3, 3e-3])
    phase_i[time > plan.segments[1].begin] = 0.0

    found = ring.measure(plan, VDD, time, ck, current, phase_i)

    assert found[0].ratio == pytest.approx(2, rel=1e-3)
    assert math.isnan(found[1].ratio)


# Settling check

def settling(amount, tau):
    return lambda time: 1 + amount * np.exp(-time / tau)


def test_settled_ring_passes():
    plan = ring.Plan([(0, 0.2)], flat(5e9))
    time, ck, _, _ = synthetic(plan, [5e9], [3e-3], settle=settling(0.03, 2.2e-9))

    assert ring.residual(plan, VDD, time, ck) < ring.RESIDUAL_LIMIT / 2


def test_residual_of_known_settling():
    plan = ring.Plan([(0, 0.2)], flat(5e9))
    time, ck, _, _ = synthetic(plan, [5e9], [3e-3], settle=settling(0.2, ring.TAU))
    left = 0.2 * math.exp(-(ring.FIRST - ring.DRIFT_SPAN / 2) / ring.TAU)

    assert ring.residual(plan, VDD, time, ck) == pytest.approx(left, rel=0.05)


def test_slow_settling_is_caught():
    plan = ring.Plan([(0, 0.2)], flat(5e9))
    time, ck, _, _ = synthetic(plan, [5e9], [3e-3], settle=settling(0.03, 12e-9))

    assert ring.residual(plan, VDD, time, ck) > ring.RESIDUAL_LIMIT


# Records

def test_mean_interpolates_the_ends():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = 2 * time + 1

    assert ring.mean(time, values, 0.5, 3.5) == pytest.approx(5.0)
    with pytest.raises(SimulationError):
        ring.mean(time, values, 0.5, 4.5)


def test_record_of_a_short_run_raises():
    with pytest.raises(SimulationError, match="stopped"):
        ring.record(CASES / "ring_short.txt", SimpleNamespace(stop=1e-10))


def test_record_of_a_complete_run():
    time, (ck, current, phase_i) = ring.record(CASES / "ring_short.txt", SimpleNamespace(stop=5e-11))

    assert len(time) == 6
    assert current[0] == pytest.approx(-3.7e-3)


def test_garbled_record_raises():
    with pytest.raises(SimulationError, match="NaN"):
        ring.record(CASES / "ring_nan.txt", SimpleNamespace(stop=5e-11))
    with pytest.raises(SimulationError):
        ring.record(CASES / "ring_short.txt", SimpleNamespace(stop=5e-11), nodes=("vbn_ring",))


# Bias instance

def test_bias_instance_from_either_port_list():
    first = ring.bias_instance(ring.bias_ports(CASES / "bias_ports_first_loop.sp"))
    second = ring.bias_instance(ring.bias_ports(CASES / "bias_ports_no_vlad.sp"))

    assert first[0].startswith("Xbias vdd 0 vdd vlad icp_ref ib_amp1 ib_amp2 ib_ref bias\n")
    assert "Vlad vlad" in first[0] and "vlad" in first[1]
    assert second[0].startswith("Xbias vdd 0 vdd icp_ref ib_amp1 ib_amp2 ib_ref bias\n")
    assert "vlad" not in second[0] and "vlad" not in second[1]
    assert "vdd" not in second[1] and "0" not in second[1]


def test_unknown_bias_port_raises():
    with pytest.raises(SimulationError, match="ib_amp3"):
        ring.bias_instance(ring.bias_ports(CASES / "bias_ports_unknown.sp"))


# Bench figures

def tuning(band, vtune, scale=1.0):
    """A ring of 16 bands that overlap, 4 to 9.6 GHz at 0.2 and 0.5 V when scale is 1, linear in vtune."""
    low = 4e9 * 1.06 ** band
    return scale * low * (1 + (vtune - 0.2) / 0.3 * 0.4)


def swept(points, scale=1.0):
    found = [ring.Point(band, vtune, tuning(band, vtune, scale), 5, 1e-3 * (1 + vtune), 2.0) for band, vtune in points]
    return ring.Sweep(found, {}, 2e-5)


@pytest.mark.parametrize("vdd", [0.665, 0.7, 0.735])
def test_reach_points(vdd):
    low_tap, high_tap = bench.taps(vdd)
    points = bench.reach_points(vdd)

    assert {band for band, _ in points} == {0, bench.BANDS - 1}
    assert {vtune for band, vtune in points if band == 0} == {0.2, 0.5, low_tap}
    assert {vtune for band, vtune in points if band == bench.BANDS - 1} == {0.2, 0.5, high_tap}
    assert len(set(points)) == len(points)
    steps = [abs(after[1] - before[1]) for before, after in zip(points, points[1:])]
    assert sum(step > ring.STEP_KICK for step in steps) == 1

    for segment in ring.Plan(points).segments:
        assert segment.end - segment.start == pytest.approx(ring.WINDOW_CYCLES / ring.SLOWEST)


def test_full_figures_at_6g4():
    result = swept(bench.schedule(VDD))

    out = bench.figures(result, VDD)

    assert out["fmin_ghz"] == pytest.approx(4.0)
    assert out["fmax_ghz"] == pytest.approx(tuning(15, 0.5) / 1e9)
    band = out["band_6g4"]
    assert tuning(band, 0.2) <= bench.TARGET <= tuning(band, 0.5)
    assert tuning(band, out["vtune_6g4_v"]) == pytest.approx(bench.TARGET)
    assert out["kvco_ghz_per_v"] == pytest.approx(tuning(band, 0.2) * 0.4 / 0.3 / 1e9)
    assert out["ring_power_mw"] == pytest.approx(1 + out["vtune_6g4_v"])


@pytest.mark.parametrize("scale, why", [(0.4, "too slow"), (2.0, "too fast")])
def test_ring_without_6g4_keeps_its_reach(capsys, scale, why):
    result = swept(bench.schedule(VDD), scale)

    out = bench.figures(result, VDD)

    assert out["fmin_ghz"] == pytest.approx(4.0 * scale)
    assert out["band0_tap0_ghz"] == pytest.approx(tuning(0, 0.2, scale) / 1e9)
    assert out["band15_tap15_ghz"] == pytest.approx(tuning(15, 0.5, scale) / 1e9)
    assert {"fmax_ghz", "overlap_pct", "gain_ratio_min", "settle_residual_pct"} <= out.keys()
    assert not {"kvco_ghz_per_v", "band_6g4", "vtune_6g4_v", "ring_power_mw"} & out.keys()
    message = capsys.readouterr().err
    assert "kvco_ghz_per_v" in message and why in message
    assert "=" not in message and not message.lower().startswith("error")


@pytest.fixture
def where(tmp_path, monkeypatch):
    place = {"name": "ss", "folder": tmp_path, "vdd": 0.665, "wire_scale": 1}
    monkeypatch.setattr(bench, "corner", lambda: place)
    monkeypatch.setattr(bench, "plot", lambda *arguments: None)
    monkeypatch.setitem(bench.ring_ref.SETTLING, str(tmp_path), {"1pct": 50e-9, "0p1pct": 100e-9})
    return place


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_bench_without_6g4_exits_with_its_reach(where, monkeypatch, capsys):
    monkeypatch.setattr(ring, "estimator", lambda *arguments: flat(1e9))
    monkeypatch.setattr(ring, "sweep", lambda place, points, **options: swept(points, 0.4))
    monkeypatch.setattr(bench.spread, "measure", lambda *arguments: {"tail_sigma_pct": 1.0})

    bench.main([])

    output = capsys.readouterr()
    figures = printed(output.out)
    assert figures["fmin_ghz"] == pytest.approx(1.6)
    assert {"fmax_ghz", "band0_tap0_ghz", "band15_tap15_ghz", "bench_seconds", "cpu_seconds"} <= figures.keys()
    assert "kvco_ghz_per_v" not in figures and "ring_power_mw" not in figures
    assert "too slow" in output.err
    assert figures["tail_sigma_pct"] == pytest.approx(1.0)


def test_reach_form_runs_one_sweep(where, monkeypatch, capsys):
    runs = []

    def sweep(place, points, **options):
        runs.append((points, options))
        return swept(points)

    def estimator(*arguments):
        raise AssertionError("the reach form takes no rough run")

    monkeypatch.setattr(ring, "estimator", estimator)
    monkeypatch.setattr(ring, "sweep", sweep)

    bench.main(["--reach"])

    assert runs == [(bench.reach_points(0.665), {})]
    figures = printed(capsys.readouterr().out)
    assert figures.keys() == {"fmin_ghz", "fmax_ghz", "band0_tap0_ghz", "band15_tap15_ghz", "settle_residual_pct",
                              "div2_wrong_points", "ring_ref_settle_1pct_ns", "ring_ref_settle_0p1pct_ns",
                              "bench_seconds", "cpu_seconds"}
    assert figures["fmin_ghz"] == pytest.approx(4.0, rel=1e-3)
    assert figures["band0_tap0_ghz"] == pytest.approx(tuning(0, 0.19) / 1e9, rel=1e-3)
    assert figures["band15_tap15_ghz"] == pytest.approx(tuning(15, 0.475) / 1e9, rel=1e-3)
    assert (where["folder"] / "ring_tuning.txt").read_text().count("\n") == 1 + len(runs[0][0])
