"""Self-checking cases of pll_ctrl against the loop model."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from harness import (BAND_OVERRIDE, CODES, CONTROL, COUNT_HIGH, COUNT_LOW, COUNT_MID, COUNT_STEPS, DIVIDE_ICP,
                     FAIL, FAILED, GAIN, GAIN_STEPS, GAIN_TARGET, HOLD_CYCLES, ICP_OVERRIDE, IRQ_MASK,
                     IRQ_STATUS, LOCK_ERROR, LOST, NDIV, OUTPUTS, OVERRIDE, PERIOD_PS, PREDICT, PRESET, RECAL,
                     SEARCH, SLOW_STEPS, START, START_CYCLES, STATUS, TRACK, Bench, level)

CASES = Path(__file__).resolve().parents[1] / "cases"

# Bounds by count of reference cycles
LOCK_LIMIT = 1600
FAIL_LIMIT = 1600
LOCK_TIME_LIMIT = 3e-6
TRIM_RANGE = (4, 27)


CASE_NAMES = []
ALONE = []

NORMAL_END = [*GAIN_STEPS, PREDICT, DIVIDE_ICP, PRESET, TRACK]


def case(name, alone=False):
    """Registers a case. The bench runs an alone case in an Icarus process of its own, from time zero."""
    def register(function):
        CASE_NAMES.append(name)
        if alone:
            ALONE.append(name)
        return cocotb.test(name=name)(function)
    return register


def table(name):
    return CASES / f"logic_{name}.json"


def summary(name, **figures):
    path = os.environ.get("LOGIC_SUMMARY")
    if path:
        with open(path, "a") as file:
            file.write(json.dumps({"case": name, **figures}) + "\n")


class Checks:
    def __init__(self, dut):
        self.dut = dut
        self.misses = []

    def expect(self, condition, message):
        if not condition:
            self.misses.append(message)
            self.dut._log.error(message)

    def close(self):
        if self.misses:
            raise AssertionError("; ".join(self.misses))


def steps_seen(bench):
    seen = []
    for record in bench.records:
        if not seen or seen[-1] != record.step:
            seen.append(record.step)
    return seen


def sequence_checks(checks, bench):
    """div_hold low and bias_fast high through every count step, bias_fast low from the step after the last
    count, and div_hold high only after a PRESET step. Outputs follow the step of the edge before."""
    counting = [r for r in bench.records if r.step in COUNT_STEPS]
    held = sorted({r.step for r in counting if r.outputs["div_hold"] != 0})
    checks.expect(not held, f"div_hold high in count steps {held}")
    slow = sorted({r.step for r in counting if r.outputs["bias_fast"] != 1})
    checks.expect(not slow, f"bias_fast low in count steps {slow}")

    running = [(before, after) for before, after in zip(bench.records, bench.records[1:])
               if after.outputs["enable"] == 1]
    late = sorted({before.step for before, after in running
                   if before.step in SLOW_STEPS and after.outputs["bias_fast"] != 0})
    checks.expect(not late, f"bias_fast high after steps {late}")
    restarted = [after.time_ps for before, after in running
                 if before.step == START and after.outputs["bias_fast"] != 1]
    checks.expect(not restarted, f"bias_fast low after START at {restarted[:3]} ps")
    stray = sorted({before.step for before, after in running
                    if after.outputs["div_hold"] != 0 and before.step != PRESET})
    checks.expect(not stray, f"div_hold high after steps {stray}")


async def gain_counts(bench):
    """COUNT_LOW, COUNT_MID and COUNT_HIGH as read through APB."""
    return [await bench.read(address) for address in (COUNT_LOW, COUNT_MID, COUNT_HIGH)]


def pump_code(counts, gain_k=1200):
    """The pump code the logic derives from the gain counts, K / d - 8 rounded and clamped."""
    difference = counts[2] - counts[0]
    return min(max((gain_k + difference // 2) // difference - 8, 0), 31)


def predicted_tap(counts):
    """The tap nearest where the quadratic through (0, low), (7, mid) and (15, high) reaches the target,
    the lower tap on a tie."""
    low, mid, high = counts
    misses = [abs(8 * low * (t - 7) * (t - 15) - 15 * mid * t * (t - 15) + 7 * high * t * (t - 7)
                  - 840 * GAIN_TARGET) for t in range(16)]
    return misses.index(min(misses))


def bracketed(counts):
    low, _, high = counts
    return None not in counts and low <= GAIN_TARGET <= high and high > low


def lock_point_checks(checks, bench, ndiv):
    """The chosen band reaches N f_ref between tap 0 and tap 15, and vtune settles in between."""
    parameters = bench.parameters
    last = bench.records[-1]
    band = last.outputs["band"]
    target = 2 * (6 + ndiv) * parameters.f_ref
    low = parameters.ring.frequency(band, parameters.tap_volts(0))
    high = parameters.ring.frequency(band, parameters.tap_volts(15))
    checks.expect(low <= target <= high,
                  f"band {band} spans {low / 1e9:.3f} to {high / 1e9:.3f} GHz, target {target / 1e9:.3f} GHz")
    checks.expect(parameters.tap_volts(0) <= last.vtune <= parameters.tap_volts(15),
                  f"vtune {last.vtune:.4f} V at the end lies outside the taps")


async def calibrate_and_lock(dut, name, parameters, ndiv, checks):
    bench = Bench(dut, parameters)
    await bench.start()
    if ndiv != 2:
        await bench.write(NDIV, ndiv)
    locked = await bench.until(lambda record: record.outputs["lock"] == 1, LOCK_LIMIT)
    checks.expect(locked, f"no lock within {LOCK_LIMIT} cycles")
    await bench.cycles(HOLD_CYCLES + 16)

    last = bench.records[-1]
    lock_time, held = bench.lock_time()
    checks.expect(not bench.unknown, f"unknown outputs: {bench.unknown[:3]}")
    checks.expect(last.outputs["lock"] == 1, "lock low at the end")
    checks.expect(last.outputs["cal_fail"] == 0 and last.outputs["irq"] == 0, "cal_fail or irq raised")
    checks.expect(lock_time is not None and held >= HOLD_CYCLES,
                  f"phase error not under {LOCK_ERROR * 1e12:.0f} ps for {HOLD_CYCLES} cycles")
    checks.expect(lock_time is not None and lock_time < LOCK_TIME_LIMIT,
                  f"lock time {lock_time} s over {LOCK_TIME_LIMIT} s")
    icp = last.outputs["icp"]
    checks.expect(TRIM_RANGE[0] <= icp <= TRIM_RANGE[1], f"pump code {icp} outside {TRIM_RANGE}")
    lock_point_checks(checks, bench, ndiv)
    sequence_checks(checks, bench)
    counts = await gain_counts(bench)
    checks.expect(bracketed(counts), f"gain counts {counts} do not bracket {GAIN_TARGET}")
    checks.expect(bracketed(counts) and icp == pump_code(counts), f"pump code {icp} from counts {counts}")
    codes = await bench.read(CODES)
    tap = None if codes is None else (codes >> 4) & 0xF
    checks.expect(None not in counts and tap == predicted_tap(counts),
                  f"preset tap {tap} from counts {counts}, not {None not in counts and predicted_tap(counts)}")
    tail = steps_seen(bench)[-len(NORMAL_END):]
    checks.expect(tail == NORMAL_END, f"steps end {tail}, not {NORMAL_END}")

    flag = next((r.time_ps for r in bench.since_release() if r.outputs["lock"] == 1), None)
    figures = {
        "lock_time_us": None if lock_time is None else lock_time * 1e6,
        "lock_flag_us": None if flag is None else (flag - bench.release_ps) * 1e-6,
        "band": last.outputs["band"], "icp": icp, "tap": level(dut.control.lock_tap),
        "counts": counts, "vtune": last.vtune,
    }
    dut._log.info("lock time %s us, lock flag %s us, band %d, icp %d, tap %s",
                  figures["lock_time_us"], figures["lock_flag_us"], figures["band"], icp, figures["tap"])
    summary(name, **figures)
    return bench


def lock_case(name, parameters, ndiv):
    async def run(dut):
        checks = Checks(dut)
        await calibrate_and_lock(dut, name, parameters, ndiv, checks)
        checks.close()
    return run


# calibration and lock at the range's extremes
for _ndiv in range(4):
    for _ring in ("slow", "fast"):
        _name = f"lock_n{12 + 2 * _ndiv}_{_ring}"
        globals()[_name] = case(_name)(lock_case(_name, table(_ring), _ndiv))


def end_band_case(name, parameters, ndiv, band):
    async def run(dut):
        checks = Checks(dut)
        bench = await calibrate_and_lock(dut, name, parameters, ndiv, checks)
        checks.expect(bench.records[-1].outputs["band"] == band, f"band {bench.records[-1].outputs['band']}")
        checks.close()
    return case(name)(run)


end_band_15 = end_band_case("end_band_15", table("end_high"), 3, 15)
end_band_0 = end_band_case("end_band_0", table("end_low"), 0, 0)


@case("band_edge_nearest")
async def band_edge_nearest(dut):
    # 6.4 GHz lies just under band 8's top; a one-sided search would keep band 8 near tap 14.
    checks = Checks(dut)
    bench = await calibrate_and_lock(dut, "band_edge_nearest", table("band_edge"), 2, checks)
    last = bench.records[-1]
    tap = level(dut.control.lock_tap)
    checks.expect(last.outputs["band"] == 9, f"band {last.outputs['band']}, not the nearer band 9")
    checks.expect(tap is not None and 3 <= tap <= 11, f"preset tap {tap} far from mid")
    checks.close()


def bracket_fail_case(name, parameters, ndiv=2):
    async def run(dut):
        checks = Checks(dut)
        bench = Bench(dut, parameters)
        await bench.start()
        if ndiv != 2:
            await bench.write(NDIV, ndiv)
        failed = await bench.until(lambda record: record.outputs["cal_fail"] == 1, FAIL_LIMIT)
        await bench.cycles(8)
        last = bench.records[-1]
        checks.expect(failed, f"no cal_fail within {FAIL_LIMIT} cycles")
        checks.expect(last.outputs["irq"] == 1, "irq low at the end")
        checks.expect(all(r.outputs["lock"] == 0 for r in bench.records), "lock asserted")
        checks.expect(await bench.read(IRQ_STATUS) == FAILED, "IRQ_STATUS does not show the failure")
        checks.expect(not bench.unknown, f"unknown outputs: {bench.unknown[:3]}")
        tail = steps_seen(bench)[-4:]
        checks.expect(tail == [*GAIN_STEPS, FAIL], f"steps end {tail}, not the gain counts and FAIL")
        counts = await gain_counts(bench)
        checks.expect(not bracketed(counts), f"gain counts {counts} bracket {GAIN_TARGET}, yet the case must fail")

        figures = {"band": last.outputs["band"], "icp": last.outputs["icp"], "tap": level(dut.control.lock_tap),
                   "counts": counts, "vtune": last.vtune}
        fail_at = next((r.time_ps for r in bench.records if r.outputs["cal_fail"] == 1), None)
        flag = next((r.time_ps for r in bench.since_release() if r.outputs["lock"] == 1), None)
        lock_time, _ = bench.lock_time()
        figures["cal_fail_us"] = None if fail_at is None else (fail_at - bench.release_ps) * 1e-6
        figures["lock_time_us"] = None if lock_time is None else lock_time * 1e6
        figures["lock_flag_us"] = None if flag is None else (flag - bench.release_ps) * 1e-6
        dut._log.info("figures %s", figures)
        summary(name, **figures)
        sequence_checks(checks, bench)
        checks.close()
    return case(name)(run)


search_fails_n18 = bracket_fail_case("search_fails_n18", table("short_high"), 3)
search_fails_n12 = bracket_fail_case("search_fails_n12", table("short_low"), 0)
gap_between_bands = bracket_fail_case("gap_between_bands", table("gap"))
band_out_of_order = bracket_fail_case("band_out_of_order", table("droop"))


@case("restart_at_start_end")
async def restart_at_start_end(dut):
    checks = Checks(dut)
    bench = Bench(dut, table("typical"))
    await bench.start()

    # The restart pulse follows the write's access phase by one edge, so the write starts three edges early.
    ready = await bench.until(lambda record: record.step == START and level(dut.control.timer) == START_CYCLES - 4,
                              2 * START_CYCLES)
    checks.expect(ready, "START never reached its fourth cycle from the end")
    await bench.write(CONTROL, RECAL)
    landed = (level(dut.control.restart), level(dut.control.state), level(dut.control.timer))
    checks.expect(landed == (1, START, START_CYCLES - 1),
                  f"restart, state and timer are {landed}, not a restart in START's last cycle")
    first = len(bench.records)
    searching = await bench.until(lambda record: record.step == SEARCH, 1200)
    checks.expect(searching, "no band search within 1200 cycles of the restart")
    if searching:
        held = len(bench.records) - 1 - first
        checks.expect(held == START_CYCLES, f"SEARCH began {held} cycles after the restart, not {START_CYCLES}")

    locked = await bench.until(lambda record: record.outputs["lock"] == 1, LOCK_LIMIT)
    checks.expect(locked, f"no lock within {LOCK_LIMIT} cycles of the band search")
    await bench.cycles(HOLD_CYCLES + 16)
    restart_ps = bench.records[first].time_ps
    lock_time, held = bench.lock_time(bench.records[first:], restart_ps)
    checks.expect(lock_time is not None and held >= HOLD_CYCLES and lock_time < LOCK_TIME_LIMIT,
                  f"lock time {lock_time} s from the restart, limit {LOCK_TIME_LIMIT} s")
    checks.expect(not bench.unknown, f"unknown outputs: {bench.unknown[:3]}")
    summary("restart_at_start_end", lock_time_us=None if lock_time is None else lock_time * 1e6)
    sequence_checks(checks, bench)
    checks.close()


@case("restart_in_preset_and_track")
async def restart_in_preset_and_track(dut):
    checks = Checks(dut)
    bench = Bench(dut, table("typical"))
    await bench.start()
    for step, label in ((PRESET, "PRESET"), (TRACK, "TRACK")):
        reached = await bench.until(lambda record: record.step == step, LOCK_LIMIT)
        checks.expect(reached, f"{label} never reached")
        await bench.write(CONTROL, RECAL)
        await bench.cycles(2)
        before, after = bench.records[-2:]
        expected = {"div_hold": int(step == PRESET), "bias_fast": 0}
        seen = {key: before.outputs[key] for key in expected}
        checks.expect(before.step == START and seen == expected,
                      f"outputs {seen} at the restart from {label}, not {expected}")
        seen = {key: after.outputs[key] for key in expected}
        checks.expect(seen == {"div_hold": 0, "bias_fast": 1},
                      f"outputs {seen} one cycle into the restart from {label}")

    locked = await bench.until(lambda record: record.outputs["lock"] == 1, LOCK_LIMIT)
    checks.expect(locked, "no lock after the restarts")
    checks.expect(not bench.unknown, f"unknown outputs: {bench.unknown[:3]}")
    sequence_checks(checks, bench)
    checks.close()


@case("preset_tap_prediction")
async def preset_tap_prediction(dut):
    # The gain counts are overwritten as the prediction starts, to reach values no ring table gives.
    checks = Checks(dut)
    bench = Bench(dut, table("typical"))
    await bench.start()
    await bench.write(OVERRIDE, 0x1008)
    triples = [(228, 252, 275), (209, 230, 250), (256, 256, 256), (200, 300, 310), (250, 252, 400),
               (0, 0, 1023), (0, 1023, 0), (1023, 0, 1023), (1023, 1023, 1023), (240, 180, 300)]
    for counts in triples:
        await bench.write(CONTROL, RECAL | BAND_OVERRIDE | ICP_OVERRIDE)
        reached = await bench.until(lambda record: record.step == PREDICT, 700)
        checks.expect(reached, f"no prediction step for {counts}")
        if not reached:
            break
        dut.control.count_low.value = counts[0]
        dut.control.count_mid.value = counts[1]
        dut.control.count_high.value = counts[2]
        done = await bench.until(lambda record: record.step == DIVIDE_ICP, 40)
        tap = level(dut.control.lock_tap)
        checks.expect(done and tap == predicted_tap(counts),
                      f"preset tap {tap} from counts {counts}, not {predicted_tap(counts)}")
    sequence_checks(checks, bench)
    checks.close()


@case("no_lock_without_near")
async def no_lock_without_near(dut):
    checks = Checks(dut)
    bench = Bench(dut, table("typical"), near_forced=False)
    await bench.start()
    failed = await bench.until(lambda record: record.outputs["cal_fail"] == 1, LOCK_LIMIT + 400)
    await bench.cycles(8)
    lock_time, held = bench.lock_time([r for r in bench.since_release() if r.step == TRACK])
    checks.expect(all(r.outputs["lock"] == 0 for r in bench.records), "lock asserted with near low")
    checks.expect(lock_time is not None and held >= 2 * HOLD_CYCLES,
                  "phase error never settled, so the case does not show that near holds lock off")
    checks.expect(failed, "no cal_fail at the acquisition time-out")
    checks.expect(bench.records[-1].outputs["irq"] == 1, "irq low after the time-out")
    checks.expect(not bench.unknown, f"unknown outputs: {bench.unknown[:3]}")
    sequence_checks(checks, bench)
    checks.close()


@case("lock_loss_recalibrates")
async def lock_loss_recalibrates(dut):
    checks = Checks(dut)
    bench = Bench(dut, table("typical"))
    await bench.start()
    locked = await bench.until(lambda record: record.outputs["lock"] == 1, LOCK_LIMIT)
    checks.expect(locked, "no first lock")
    await bench.cycles(32)

    # ring jumps 6% fast
    jump = len(bench.records)
    bench.loop.ring_scale = 1.06
    lost = await bench.until(lambda record: record.outputs["lock"] == 0, 200)
    checks.expect(lost, "lock held after the ring jumped")
    raised = await bench.until(lambda record: record.outputs["irq"] == 1, 8)
    checks.expect(raised, "no irq on loss of lock")
    checks.expect(await bench.read(IRQ_STATUS) == LOST, "IRQ_STATUS does not show the loss")

    relocked = await bench.until(lambda record: record.outputs["lock"] == 1, LOCK_LIMIT)
    checks.expect(relocked, "no lock after the new calibration")
    checks.expect(SEARCH in [r.step for r in bench.records[jump:]], "no new band search after the loss")
    await bench.write(IRQ_STATUS, LOST)
    checks.expect(await bench.read(IRQ_STATUS) == 0, "IRQ_STATUS not cleared by writing one")
    checks.expect(bench.records[-1].outputs["irq"] == 0, "irq still high after clearing")
    checks.expect(not bench.unknown, f"unknown outputs: {bench.unknown[:3]}")
    sequence_checks(checks, bench)
    checks.close()


@case("registers_and_overrides")
async def registers_and_overrides(dut):
    checks = Checks(dut)
    bench = Bench(dut, table("typical"))
    await bench.start()

    # reset values
    expected = {CONTROL: 0, NDIV: 2, OVERRIDE: 0x1008, GAIN: 1200, IRQ_STATUS: 0, IRQ_MASK: 0, COUNT_MID: 0, 0xF: 0}
    for address, value in expected.items():
        read = await bench.read(address)
        checks.expect(read == value, f"register {address:#x} reads {read}, reset value {value}")

    # read back
    for address, value in ((GAIN, 0xA5C3), (GAIN, 1200), (IRQ_MASK, 3), (IRQ_MASK, 0), (OVERRIDE, 0x1405)):
        await bench.write(address, value)
        read = await bench.read(address)
        checks.expect(read == value, f"register {address:#x} reads {read} after writing {value}")

    # overrides hold band and icp through a new sequence, which skips the search
    await bench.write(CONTROL, BAND_OVERRIDE | ICP_OVERRIDE)
    await bench.cycles(2)
    checks.expect(await bench.read(CONTROL) == BAND_OVERRIDE | ICP_OVERRIDE, "CONTROL read back")
    await bench.write(CONTROL, RECAL | BAND_OVERRIDE | ICP_OVERRIDE)
    first = len(bench.records)
    await bench.cycles(2)
    checks.expect(level(dut.control.state) == START, "recal did not restart the sequence")

    # Band 5 cannot reach 6.4 GHz, so the bracket test fails it.
    failed = await bench.until(lambda record: record.outputs["cal_fail"] == 1, 900)
    checks.expect(failed, "no cal_fail with an unreachable override band")
    during = bench.records[first + 2:]
    checks.expect(all(r.outputs["band"] == 5 and r.outputs["icp"] == 20 for r in during),
                  "band or icp left the override values")
    steps = steps_seen(bench)[-5:]
    checks.expect(steps == [START, *GAIN_STEPS, FAIL], f"steps {steps} under a band override")
    codes = await bench.read(CODES)
    checks.expect(codes is not None and codes & 0xF == 5 and codes >> 8 == 20, f"CODES reads {codes}")
    counts = await gain_counts(bench)
    checks.expect(None not in counts and 0 < counts[0] < counts[1] < counts[2] < GAIN_TARGET,
                  f"gain counts {counts} of band 5, which is too slow for {GAIN_TARGET}")
    status = await bench.read(STATUS)
    checks.expect(status == FAIL << 4 | 2, f"STATUS reads {status}")

    # interrupt mask and clear
    await bench.cycles(4)
    checks.expect(bench.records[-1].outputs["irq"] == 1, "irq low after cal_fail")
    await bench.write(IRQ_MASK, FAILED)
    await bench.cycles(3)
    checks.expect(bench.records[-1].outputs["irq"] == 0, "irq high with the failure masked")
    checks.expect(await bench.read(IRQ_STATUS) == FAILED, "IRQ_STATUS lost the failure under the mask")
    await bench.write(IRQ_MASK, 0)
    await bench.cycles(3)
    checks.expect(bench.records[-1].outputs["irq"] == 1, "irq low after unmasking")
    await bench.write(IRQ_STATUS, FAILED)
    await bench.cycles(3)
    checks.expect(bench.records[-1].outputs["irq"] == 0, "irq high after clearing")

    # Band 8 reaches 6.4 GHz, so the loop closes and locks under the overrides.
    await bench.write(OVERRIDE, 0x1408)
    await bench.write(CONTROL, RECAL | BAND_OVERRIDE | ICP_OVERRIDE)
    first = len(bench.records)
    locked = await bench.until(lambda record: record.outputs["lock"] == 1, LOCK_LIMIT)
    checks.expect(locked, "no lock in the override band 8")
    during = bench.records[first + 2:]
    checks.expect(all(r.outputs["band"] == 8 and r.outputs["icp"] == 20 for r in during),
                  "band or icp left the override values")
    checks.expect(SEARCH not in [r.step for r in during], "band search ran under a band override")
    status = await bench.read(STATUS)
    checks.expect(status == TRACK << 4 | 1, f"STATUS reads {status}")

    # overrides off: icp goes to the code from the counts
    counts = await gain_counts(bench)
    await bench.write(CONTROL, 0)
    await bench.cycles(2)
    icp = bench.records[-1].outputs["icp"]
    checks.expect(icp == pump_code(counts), f"icp {icp} without the override, {pump_code(counts)} from {counts}")
    checks.expect(not bench.unknown, f"unknown outputs: {bench.unknown[:3]}")
    sequence_checks(checks, bench)
    checks.close()


@case("ndiv_write_restarts")
async def ndiv_write_restarts(dut):
    checks = Checks(dut)
    bench = Bench(dut, table("typical"))
    await bench.start()
    locked = await bench.until(lambda record: record.outputs["lock"] == 1, LOCK_LIMIT)
    checks.expect(locked, "no lock at N = 16")

    await bench.write(NDIV, 1)
    first = len(bench.records)
    await bench.cycles(4)
    after = bench.records[first:]
    checks.expect(after[-1].outputs["ndiv"] == 1, "ndiv output did not follow the write")
    checks.expect(after[-1].outputs["lock"] == 0, "lock held through the restart")
    checks.expect(after[-1].outputs["preset_en"] == 1, "loop not opened by the restart")
    checks.expect(START in [r.step for r in after], "sequence did not restart")
    checks.expect(await bench.read(IRQ_STATUS) == 0, "a deliberate restart raised an interrupt")

    relocked = await bench.until(lambda record: record.outputs["lock"] == 1, LOCK_LIMIT)
    checks.expect(relocked, "no lock at N = 14 after the write")
    if relocked:
        lock_point_checks(checks, bench, 1)
    checks.expect(not bench.unknown, f"unknown outputs: {bench.unknown[:3]}")
    sequence_checks(checks, bench)
    checks.close()


RESET_OUTPUTS = {"band": 8, "icp": 16, "ndiv": 2, "preset_en": 1, "preset_tap": 7, "div_hold": 1, "enable": 0,
                 "bias_fast": 1, "lock": 0, "cal_fail": 0, "irq": 0, "prdata": 0, "pready": 1}
RESET_REGISTERS = {CONTROL: 0, NDIV: 2, OVERRIDE: 0x1008, GAIN: 1200, STATUS: 0, CODES: 0x1078, IRQ_STATUS: 0,
                   IRQ_MASK: 0, COUNT_LOW: 0, COUNT_HIGH: 0, COUNT_MID: 0}


def reset_outputs_checks(checks, dut, when):
    now = {name: level(getattr(dut, name)) for name in OUTPUTS}
    for name, value in RESET_OUTPUTS.items():
        checks.expect(now[name] == value, f"{name} is {now[name]} {when}, not {value}")


@case("reset_values", alone=True)
async def reset_values(dut):
    checks = Checks(dut)
    checks.expect(set(RESET_OUTPUTS) == set(OUTPUTS), "the case does not cover every output")
    bench = Bench(dut, table("typical"))

    # power-on, with no clock edge yet
    bench.hold_inputs()
    await Timer(PERIOD_PS, unit="ps")
    reset_outputs_checks(checks, dut, "before the clock starts")
    await bench.start(reset_cycles=16)
    held = [r for r in bench.records if r.time_ps < bench.release_ps]
    checks.expect(len(held) >= 8 and all(r.outputs == RESET_OUTPUTS for r in held),
                  f"outputs left their reset values in the first reset, over {len(held)} edges")

    # Non-reset values everywhere: K = 1300 moves the pump code off 16, and the mask keeps irq low.
    for address, value in ((GAIN, 1300), (IRQ_MASK, 3), (OVERRIDE, 0x1405), (NDIV, 1)):
        await bench.write(address, value)
    locked = await bench.until(lambda record: record.outputs["lock"] == 1, LOCK_LIMIT)
    checks.expect(locked, f"no lock within {LOCK_LIMIT} cycles")
    await bench.cycles(16)
    last = bench.records[-1].outputs
    changed = {name for name, value in RESET_OUTPUTS.items() if last[name] != value}
    needed = {"enable", "bias_fast", "lock", "preset_en", "div_hold", "ndiv", "icp"}
    checks.expect(needed <= changed, f"only {sorted(changed)} differ from their reset values when locked")

    # asynchronous assert in mid-period, while locked
    await Timer(PERIOD_PS // 3, unit="ps")
    dut.rst_n.value = 0
    await Timer(100, unit="ps")
    reset_outputs_checks(checks, dut, "straight after the reset assert")
    first = len(bench.records)
    await bench.cycles(12)
    held = bench.records[first:]
    checks.expect(all(r.outputs == RESET_OUTPUTS for r in held), "outputs left their reset values during reset")
    for address in range(16):
        read = await bench.read(address)
        value = RESET_REGISTERS.get(address, 0)
        checks.expect(read == value, f"register {address:#x} reads {read} in reset, reset value {value}")
    await Timer(PERIOD_PS // 2, unit="ps")
    dut.rst_n.value = 1
    await bench.cycles(200)

    checks.expect(not bench.unknown, f"unknown outputs at {len(bench.unknown)} edges, first {bench.unknown[:3]}")
    sequence_checks(checks, bench)
    checks.close()
