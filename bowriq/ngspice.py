"""Running ngspice decks for the command benches."""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


class TimedOut(SimulationError):
    """A run stopped at its time-out, which a second run would only repeat."""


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


def cpu_seconds():
    """Processor time of this bench and every process it has waited for, ngspice and Icarus included."""
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


def includes(where):
    return f'.include "{where["header"]}"\n.include "{where["netlist"]}"\n'


# The whole sign-off runs eight benches at once, several decks each, and the loop and divider benches are
# its longest chains. Their decks run at the normal priority and every other deck YIELD steps lower, which
# changes no result, only which deck waits while every core is taken. Those two benches set NICE to 0.
YIELD = 5
NICE = YIELD


def lowered(steps):
    """A preexec_fn that lowers the child's priority by steps, or None for none."""
    if not steps:
        return None
    return lambda: os.nice(steps)


# The benches of one corner run some decks that are the same to the byte: the loop and model benches both
# take the rough ring run, the table at tap 7, the divider's latency and the pump's start, for example.
# Every deck runs once a build, in a folder of its own here; the first bench to get there runs it, the
# others wait on its lock, and each gets a copy of what it wrote. The key is the deck's text with every
# included file's text in place of its path, so the corner's header, its cells and the project's
# netlists are in it. ngspice runs a deck the same way each time (one thread, fixed seeds), so a copy is
# what a run of its own would give. A run that fails is not kept, and the next bench runs it again. A
# clean clone has no such folder.
RUNS = Path(__file__).resolve().parent.parent / "build" / "decks"


def deck_key(deck, folder):
    """A digest of the deck's text less its comment lines, with each .include line's file read in its place,
    nested ones too."""
    digest = hashlib.sha256()

    def add(text, base):
        for line in text.splitlines():
            if line.startswith("*"):
                continue  # a comment, or a deck's title: signoff names the bench in its cells' first line
            found = re.match(r"(?i)^\s*\.include\s+\"?([^\"\s]+)\"?", line)
            if not found:
                digest.update(line.encode() + b"\n")
                continue
            path = Path(found[1]) if Path(found[1]).is_absolute() else base / found[1]
            if not path.exists():
                raise SimulationError(f"the deck includes {path}, which does not exist")
            if path.suffix in (".pm", ".lib", ".mod"):
                # the kit's model files: the path names the corner, and nothing here changes them
                digest.update(str(path).encode() + b"\n")
            else:
                add(path.read_text(), path.parent)

    add(deck, Path(folder))
    return digest.hexdigest()[:24]


def run(deck, folder, name, minutes=30):
    """Run one deck in batch mode, NICE steps below the normal priority, or take the files of the same deck's
    run in this build. Returns the log. An error, an early stop or a time-out raises."""
    folder = Path(folder)
    key = deck_key(deck, folder)
    RUNS.mkdir(parents=True, exist_ok=True)
    shared = RUNS / key
    with open(RUNS / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (shared / "done").exists():
            print(f"{name}: the same deck ran in {(shared / 'done').read_text().strip()}; its files are taken",
                  flush=True)
            text = (shared / "ngspice.log").read_text()
            take(shared, folder, name)
            return text
        if shared.exists():
            shutil.rmtree(shared)
        shared.mkdir()
        try:
            text = run_in(deck, shared, name, minutes, folder / f"{name}.log")
        except SimulationError:
            take(shared, folder, name)
            shutil.rmtree(shared)
            raise
        (shared / "done").write_text(f"{folder / name}.sp\n")
        take(shared, folder, name)
        return text


def take(shared, folder, name):
    """Every file of a shared run into the bench's folder, its deck and log under the bench's name."""
    for path in shared.iterdir():
        if path.name == "done" or not path.is_file():
            continue
        target = {"ngspice.sp": f"{name}.sp", "ngspice.log": f"{name}.log"}.get(path.name, path.name)
        shutil.copyfile(path, folder / target)


def run_in(deck, folder, name, minutes, shown):
    """The run itself, in folder; shown is where the bench will find its log."""
    path = folder / "ngspice.sp"
    log = folder / "ngspice.log"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, preexec_fn=lowered(NICE))
    except subprocess.TimeoutExpired:
        raise TimedOut(f"{name}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {shown}")
    if found := ERROR.search(text):
        raise SimulationError(f"{name}: ngspice reported '{found[0].strip()}'; see {shown}")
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


def distinct(data):
    """The rows of a wrdata table less all but the last of any run of equal times, which ngspice writes
    now and then after a rejected step (the pump bench's seed 27 at tt; the settling run at ss of
    c6f7f0c's whole run, three rows at 433.445 ns). Times that go back are left for the check."""
    keep = np.concatenate([data[1:, 0] != data[:-1, 0], [True]])
    return data[keep]


def check_end(data, stop_time, name):
    """ngspice can abort a transient with exit code 0, so the last time point is checked."""
    if data[-1, 0] < stop_time * (1 - 1e-6):
        raise SimulationError(f"{name}: the transient stopped at {data[-1, 0]:.4g} s, not {stop_time:.4g} s")


def read_raw(path):
    """The last point of an ASCII raw file, as a dict of vector name to (kind, value)."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
        kinds = [lines[start + index].split("\t")[3] for index in range(count)]
        values = [line.split("\t")[-1] for line in lines[lines.index("Values:") + 1:] if line.strip()]
        last = [float(value) for value in values[-count:]]
    except (StopIteration, ValueError, IndexError) as garbled:
        raise SimulationError(f"{path.name} is garbled: {garbled}") from None
    if len(values) != count * points:
        raise SimulationError(f"{path.name} holds {len(values)} values, not {points} points of {count} vectors")
    return {name: (kind, value) for name, kind, value in zip(names, kinds, last)}


def settled_nodes(circuit, folder, name, temp, settle=None):
    """The node voltages of a circuit (a deck with no analysis) at the corner's temperature.

    At -40 C ngspice's Newton solve from zero diverges (the FinFET model returns NaN on an early
    iteration) and neither gmin nor source stepping recovers. A DC sweep of temperature from 27 C
    carries each solution on to the next point. Where the sweep still stops short of the corner, and
    the circuit holds still for settle seconds, a transient at the corner's temperature started from
    the last solution found runs for that long and its end is taken; the bench's output says so.
    """
    sweep = f"dc temp 27 {temp:g} {(temp - 27) / 10:g}" if temp != 27 else "dc temp 27 27 1"
    text = circuit + f".control\nset filetype=ascii\n{sweep}\nwrite {name}.raw\n.endc\n.end\n"
    try:
        run(text, folder, name)
        found = read_raw(Path(folder) / f"{name}.raw")
    except SimulationError:
        if settle is None or not (Path(folder) / f"{name}.raw").exists():
            raise
        found = read_raw(Path(folder) / f"{name}.raw")
        reached = found["temp-sweep"][1]
        text = circuit + "".join(f".ic v({node})={volts:.6g}\n" for node, volts in voltages(found).items())
        text += f".tran 1p {settle:.6e} {settle * 0.999:.6e} 10p uic\n"
        text += f".control\nset filetype=ascii\nrun\nwrite {name}_settle.raw\n.endc\n.end\n"
        run(text, folder, f"{name}_settle")
        found = read_raw(Path(folder) / f"{name}_settle.raw")
        if abs(found["time"][1] - settle) > settle * 1e-6:
            raise SimulationError(f"{name}_settle: the transient stopped at {found['time'][1]:.4g} s")
        print(f"operating point {name}: the DC sweep of temperature stopped after {reached:g} C; the state "
              f"at {temp:g} C is the end of a {settle * 1e9:g} ns transient started from there")
    nodes = voltages(found)
    if not nodes:
        raise SimulationError(f"{name}: the operating point gave no node voltages")
    return nodes


def voltages(found):
    """Node voltages from read_raw's result, less the devices' internal nodes."""
    return {vector[2:-1]: volts for vector, (kind, volts) in found.items()
            if kind == "voltage" and vector.startswith("v(") and "#" not in vector}


def nodeset(nodes):
    """.nodeset cards that start a transient's own operating point from these voltages.

    Newton from zero diverges at -40 C as in settled_nodes; from these voltages it converges. A run
    started with uic from .ic cards instead leaves the models' internal nodes at zero, and the kick that
    gives at the first step moved the pump's currents by 3.5% and its charge at zero offset from -0.03 to
    -0.2 fC a cycle at tt (pump at code 8, 0.34 V), so every transient that measures the pump or the
    loop solves its own operating point.
    """
    return "".join(f".nodeset v({node})={volts:.6g}\n" for node, volts in nodes.items())
