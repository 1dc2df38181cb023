"""pll_ctrl under cocotb, closed through the loop model one reference cycle at a time."""

from dataclasses import dataclass

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from bowriq.model import Controls, Loop, Parameters

PERIOD_PS = 2500
LOCK_ERROR = 10e-12
HOLD_CYCLES = 64
START_CYCLES = 100

OUTPUTS = ("band", "icp", "ndiv", "preset_en", "preset_tap", "div_hold", "enable", "bias_fast",
           "lock", "cal_fail", "irq", "prdata", "pready")

# register map
CONTROL, NDIV, OVERRIDE, GAIN, STATUS, CODES, IRQ_STATUS, IRQ_MASK, COUNT_LOW, COUNT_HIGH, COUNT_MID = range(11)
RECAL, BAND_OVERRIDE, ICP_OVERRIDE = 1, 2, 4
LOST, FAILED = 1, 2

# sequencer steps as read from STATUS
START, SEARCH, NEAREST, CHOOSE, GAIN_MID, GAIN_LOW, GAIN_HIGH = range(7)
PREDICT, DIVIDE_ICP, PRESET, TRACK, FAIL = range(7, 12)
COUNT_STEPS = (SEARCH, NEAREST, GAIN_MID, GAIN_LOW, GAIN_HIGH)
SLOW_STEPS = (PREDICT, DIVIDE_ICP, PRESET, TRACK, FAIL)
GAIN_STEPS = [GAIN_MID, GAIN_LOW, GAIN_HIGH]
GAIN_TARGET = 256


def level(handle):
    """Integer value of a signal, or None when any bit is X or Z."""
    text = str(handle.value)
    if text and set(text) <= {"0", "1"}:
        return int(text, 2)
    return None


@dataclass
class Record:
    time_ps: int
    outputs: dict
    step: int
    phase_error: float | None
    near: bool
    vtune: float


class Bench:
    def __init__(self, dut, parameters_path, near_forced=None):
        self.dut = dut
        self.parameters = Parameters.load(str(parameters_path))
        self.loop = Loop(self.parameters)
        self.near_forced = near_forced
        self.records = []
        self.unknown = []
        self.release_ps = None

    # start-up
    def hold_inputs(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.fbclk.value = 0
        dut.near.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    async def start(self, reset_cycles=8):
        dut = self.dut
        self.hold_inputs()
        cocotb.start_soon(Clock(dut.refclk, PERIOD_PS, unit="ps").start())
        cocotb.start_soon(self._drive())
        await ClockCycles(dut.refclk, reset_cycles)
        await Timer(PERIOD_PS // 2, unit="ps")
        dut.rst_n.value = 1
        self.release_ps = get_sim_time("ps")

    # one reference cycle at a time
    async def _drive(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.refclk)
            await ReadOnly()
            now = get_sim_time("ps")
            outputs = {name: level(getattr(dut, name)) for name in OUTPUTS}
            step = level(dut.control.state)
            missing = [name for name, value in outputs.items() if value is None]
            if missing:
                self.unknown.append((now, missing))
            controls = self._controls(outputs)
            cycle = self.loop.cycle(controls)
            self.records.append(Record(now, outputs, step, cycle.phase_error, bool(cycle.near), cycle.vtune))

            await Timer(1, unit="ps")
            near = cycle.near if self.near_forced is None else self.near_forced
            dut.near.value = int(bool(near))
            elapsed = 1

            # Edges are kept inside the period, off both reference edges, so that each
            # belongs to one cycle; a picosecond of shift does not change a count.
            for offset, value in sorted(cycle.fb_edges):
                at = min(max(round(offset * 1e12), elapsed + 1), PERIOD_PS - 1)
                if at > elapsed:
                    await Timer(at - elapsed, unit="ps")
                    elapsed = at
                dut.fbclk.value = int(value)

    def _controls(self, outputs):
        def value(name, default):
            return default if outputs[name] is None else outputs[name]
        return Controls(enable=bool(value("enable", 0)), band=value("band", 0), icp=value("icp", 0),
                        ndiv=value("ndiv", 0), preset_en=bool(value("preset_en", 1)),
                        preset_tap=value("preset_tap", 7), div_hold=bool(value("div_hold", 1)))

    # APB
    async def _access(self, address, data, write):
        dut = self.dut
        await RisingEdge(dut.refclk)
        await Timer(PERIOD_PS // 5, unit="ps")
        dut.psel.value = 1
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        dut.penable.value = 0
        await RisingEdge(dut.refclk)
        await Timer(PERIOD_PS // 5, unit="ps")
        dut.penable.value = 1
        await Timer(PERIOD_PS // 2, unit="ps")
        read = level(dut.prdata)
        ready = level(dut.pready)
        await RisingEdge(dut.refclk)
        await Timer(PERIOD_PS // 5, unit="ps")
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        assert ready == 1, f"pready {ready} in the access phase"
        return read

    async def write(self, address, data):
        await self._access(address, data, True)

    async def read(self, address):
        return await self._access(address, 0, False)

    # waiting
    async def cycles(self, count):
        await ClockCycles(self.dut.refclk, count)
        await Timer(2, unit="ps")

    async def until(self, condition, limit):
        """Waits until condition(record) holds for the newest record, at most limit cycles."""
        for _ in range(limit):
            await RisingEdge(self.dut.refclk)
            await Timer(2, unit="ps")
            if self.records and condition(self.records[-1]):
                return True
        return False

    # results
    def since_release(self):
        return [record for record in self.records if record.time_ps > self.release_ps]

    def lock_time(self, records=None, origin_ps=None):
        """Seconds from reset release, or from origin_ps, to the first cycle from which the phase error stays
        under 10 ps."""
        records = self.since_release() if records is None else records
        origin_ps = self.release_ps if origin_ps is None else origin_ps
        first = None
        for index, record in enumerate(records):
            settled = record.phase_error is not None and abs(record.phase_error) < LOCK_ERROR
            if not settled:
                first = None
            elif first is None:
                first = index
        if first is None:
            return None, 0
        held = len(records) - first
        return (records[first].time_ps - origin_ps) * 1e-12, held
