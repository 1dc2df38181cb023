"""pll_ctrl on Icarus under cocotb, closed through the loop model."""

import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTBENCH = ROOT / "tests" / "logic"
TOP = "pll_ctrl"
LOCK_ERROR = 10e-12
HOLD_CYCLES = 64
ARRAYS = ("time", "band", "icp", "preset_tap", "preset_en", "div_hold", "bias_fast", "phase_error", "lock", "cal_fail",
          "vtune")


class CosimError(RuntimeError):
    pass


def simulate(folder, test_module, test_filter=None, extra_env=None):
    """Builds pll_ctrl in folder and runs the test module's cases there. Returns {case: failure message or None}."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not RTL:
        raise CosimError(f"no SystemVerilog sources under {ROOT / 'rtl'}")

    # The runner hands its own sys.path to the simulator's Python as PYTHONPATH.
    for path in (str(ROOT), str(TESTBENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)

    runner = get_runner("icarus")
    build = folder / "sim_build"
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    try:
        runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1ps"),
                     always=True, log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as failure:
        raise CosimError(f"Icarus could not build {TOP}: {failure}; see {folder / 'build.log'}") from None
    try:
        runner.test(test_module=test_module, hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                    results_xml=str(results), test_filter=test_filter, extra_env=dict(extra_env or {}), seed=1,
                    log_file=folder / "simulation.log")
    except (RuntimeError, SystemExit) as failure:
        if not results.exists():
            raise CosimError(f"the simulation did not run: {failure}; see {folder / 'simulation.log'}") from None
    if not results.exists():
        raise CosimError(f"the simulation wrote no results; see {folder / 'simulation.log'}")
    outcome = read_results(results)
    if not outcome:
        raise CosimError(f"no case ran; see {folder / 'simulation.log'}")
    return outcome


def read_results(path):
    outcome = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        missed = case.find("failure")
        if missed is None:
            missed = case.find("error")
        if case.find("skipped") is not None:
            outcome[case.get("name")] = "skipped"
        elif missed is not None:
            outcome[case.get("name")] = missed.get("message") or "failed"
        else:
            outcome[case.get("name")] = None
    return outcome


def settling(time, phase_error):
    """Lock time and the largest phase error over the 64 cycles from it, or None for both when the
    phase error does not stay under 10 ps for 64 cycles up to the end of the run."""
    settled = np.abs(np.nan_to_num(phase_error, nan=np.inf)) < LOCK_ERROR
    if not settled[-1]:
        return None, None
    unsettled = np.flatnonzero(~settled)
    first = 0 if len(unsettled) == 0 else unsettled[-1] + 1
    if len(settled) - first < HOLD_CYCLES:
        return None, None
    return float(time[first]), float(np.max(np.abs(phase_error[first:first + HOLD_CYCLES])))


def run(parameters_path, ndiv, cycles, folder):
    """Runs pll_ctrl from reset against the model with these parameters for a number of reference cycles.

    Returns per-cycle arrays, one entry for each reference edge after the reset release: time (seconds
    from the release), band, icp, preset_tap, preset_en, div_hold, bias_fast, phase_error (seconds, NaN where
    the model gave none), lock, cal_fail and vtune. With them come lock_time (the time of the first cycle
    from which the phase error stays under 10 ps) and lock_phase_error (the largest phase error over
    the 64 cycles from there).
    Both are None when the phase error has not stayed under 10 ps for 64 cycles by the end. Any failure
    to build or run raises CosimError.
    """
    folder = Path(folder).resolve()
    output = folder / "cosim.npz"
    output.unlink(missing_ok=True)
    environment = {
        "COSIM_PARAMETERS": str(Path(parameters_path).resolve()),
        "COSIM_NDIV": str(int(ndiv)),
        "COSIM_CYCLES": str(int(cycles)),
        "COSIM_OUTPUT": str(output),
    }
    outcome = simulate(folder, "cosim_tb", test_filter=r"\.cosim$", extra_env=environment)
    if outcome.get("cosim", "did not run") is not None:
        raise CosimError(f"the cosimulation failed: {outcome.get('cosim', 'did not run')}")
    if not output.exists():
        raise CosimError(f"the cosimulation wrote no {output.name}")

    with np.load(output) as saved:
        result = {name: saved[name] for name in ARRAYS}
    if len(result["phase_error"]) != int(cycles):
        raise CosimError(f"{len(result['phase_error'])} cycles recorded, not {int(cycles)}")
    result["lock_time"], result["lock_phase_error"] = settling(result["time"], result["phase_error"])
    return result


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: python3 -m bowriq.cosim PARAMETERS NDIV CYCLES FOLDER")
    found = run(sys.argv[1], int(sys.argv[2]), int(sys.argv[3]), sys.argv[4])
    print(f"lock_time_us = {found['lock_time'] * 1e6:.4g}" if found["lock_time"] is not None
          else "no lock within the run")
    if found["lock_phase_error"] is not None:
        print(f"lock_phase_error_ps = {found['lock_phase_error'] * 1e12:.4g}")
