"""Running ngspice decks for the command benches."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


def corner():
    """The sign-off corner's environment. A bench run outside the sign-off tool has none, so it fails."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "res_scale": float(os.environ["SIGNOFF_RES_SCALE"]),
            "cap_scale": float(os.environ["SIGNOFF_CAP_SCALE"]),
            "wire_scale": float(os.environ["SIGNOFF_WIRE_SCALE"]),
        }
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run the bench through signoff") from None


def includes(where):
    return f'.include "{where["header"]}"\n.include "{where["netlist"]}"\n'


def run(deck, folder, name, minutes=30):
    """Run one deck in batch mode. Returns the log. An error, an early stop or a time-out raises."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    if found := ERROR.search(text):
        raise SimulationError(f"{name}: ngspice reported '{found[0].strip()}'; see {log}")
    return text


def read_table(path, columns):
    """A wrdata file as a 2-D array of (time, value) pairs, one pair a vector."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as garbled:
        raise SimulationError(f"{path.name} is garbled: {garbled}") from None
    if data.shape[1] != 2 * columns or len(data) < 2:
        raise SimulationError(f"{path.name} has {data.shape[1]} columns and {len(data)} rows, "
                              f"not {2 * columns} columns")
    return data


def check_end(data, stop_time, name):
    """ngspice can abort a transient with exit code 0, so the last time point is checked."""
    if data[-1, 0] < stop_time * (1 - 1e-6):
        raise SimulationError(f"{name}: the transient stopped at {data[-1, 0]:.4g} s, not {stop_time:.4g} s")
