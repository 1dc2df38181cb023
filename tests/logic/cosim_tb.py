"""pll_ctrl from reset against the model for the model and loop benches."""

import os

import cocotb
import numpy as np

from harness import NDIV, Bench


@cocotb.test
async def cosim(dut):
    bench = Bench(dut, os.environ["COSIM_PARAMETERS"])
    cycles = int(os.environ["COSIM_CYCLES"])
    ndiv = int(os.environ["COSIM_NDIV"])
    await bench.start()
    if ndiv != 2:
        await bench.write(NDIV, ndiv)
        cycles -= len(bench.since_release())
    await bench.cycles(cycles)

    records = bench.since_release()
    assert not bench.unknown, f"unknown outputs: {bench.unknown[:3]}"
    arrays = {name: np.array([r.outputs[name] for r in records])
              for name in ("band", "icp", "preset_tap", "preset_en", "div_hold", "bias_fast", "lock", "cal_fail")}
    arrays["phase_error"] = np.array([np.nan if r.phase_error is None else r.phase_error for r in records])
    arrays["vtune"] = np.array([r.vtune for r in records])
    arrays["time"] = np.array([(r.time_ps - bench.release_ps) * 1e-12 for r in records])
    np.savez(os.environ["COSIM_OUTPUT"], **arrays)
