"""DC Monte Carlo of threshold mismatch, many seeds in one ngspice run."""

import re
import subprocess
from pathlib import Path

import numpy as np

from bowriq import mismatch, ngspice
from bowriq.ngspice import SimulationError

NAME = re.compile(r"^[a-z][a-z0-9_]*$")
SEED_OPTION = re.compile(r"\s+seed\s*=\s*\S+", re.I)
MARK = re.compile(r"^mc_seed (\d+) plot (\S+)\s*$", re.M)
VALUE = re.compile(r"^mc_(\w+)\s*=\s*(\S+)\s*$", re.M)


def header(where, folder):
    """A copy of the corner's header without its seed option.

    ngspice's reset loads the deck again, and a seed option in it would then reseed every draw with the
    same number. Without one, setseed N before reset gives exactly the draws of a deck that starts with
    .option seed=N, as the other mismatch benches write it.
    """
    text = Path(where["header"]).read_text()
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".option"):
            line = SEED_OPTION.sub("", line)
            if not line[len(".option"):].strip():
                continue
        lines.append(line)
    path = Path(folder) / "header_unseeded.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def expression(probe):
    """A probe is a voltage source's name (its current is taken) or any ngspice expression."""
    if re.fullmatch(r"v\w*", probe, re.I):
        return f"i({probe.lower()})"
    return probe


def control(probes, seeds):
    for name in probes:
        if not NAME.match(name):
            raise ValueError(f"probe name {name!r} must be lower case letters, digits and underscores")
    text = ".control\nset noaskquit\n"
    for seed in seeds:
        text += f"setseed {int(seed)}\nreset\nop\necho mc_seed {int(seed)} plot $curplot\n"
        text += "".join(f"let mc_{name} = {expression(probe)}\n" for name, probe in probes.items())
        text += "print " + " ".join(f"mc_{name}" for name in probes) + "\n"

        # a failed op leaves the const plot current, which the parser takes as a failed seed
        text += "destroy all\nsetplot const\n"
    return text + ".endc\n"


def deck(where, folder, body, probes, seeds, cells, keep=None, title="DC Monte Carlo"):
    """The deck and the mismatch netlist beside it, written into folder. Returns the deck's text."""
    folder = Path(folder)
    netlist = mismatch.write(where, folder, cells, keep, name="montecarlo_netlist.spice")
    text = f"* {title}, mismatch seeds {int(seeds[0])} to {int(seeds[-1])}\n"
    text += f'.include "{header(where, folder)}"\n.include "{netlist}"\n'
    text += body.rstrip("\n") + "\n"
    return text + control(probes, seeds) + ".end\n"


def parse(text, probes, seeds):
    """Per-seed values from the log, as a dict of probe name to an array in the order of seeds.

    A seed whose operating point failed, or that is missing from the log, reads NaN.
    """
    values = {name: np.full(len(seeds), np.nan) for name in probes}
    where = {int(seed): index for index, seed in enumerate(seeds)}
    marks = list(MARK.finditer(text))
    for number, mark in enumerate(marks):
        seed, plot = int(mark[1]), mark[2]
        if seed not in where or plot.lower() == "const":
            continue
        end = marks[number + 1].start() if number + 1 < len(marks) else len(text)
        for found in VALUE.finditer(text, mark.end(), end):
            if found[1] in values:
                try:
                    values[found[1]][where[seed]] = float(found[2])
                except ValueError:
                    pass
    return values


def run(where, folder, body, probes, seeds, cells, keep=None, name="montecarlo", minutes=30):
    """Operating points of body over the seeds, with mismatch on every FinFET of cells.

    where is the corner's dict from ngspice.corner(), body the instances, loads and sources (no analysis),
    and probes a dict of name to a voltage source or an expression. Returns a dict of probe name to the
    per-seed values. Seeds whose operating point failed read NaN, and a run in which every seed failed raises.
    """
    seeds = [int(seed) for seed in seeds]
    if len(set(seeds)) != len(seeds):
        raise ValueError("seeds repeat")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck(where, folder, body, probes, seeds, cells, keep))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, preexec_fn=ngspice.lowered(ngspice.NICE))
    except subprocess.TimeoutExpired:
        raise ngspice.TimedOut(f"{name}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {folder / name}.log")
    values = parse(text, probes, seeds)
    if all(np.isnan(array).all() for array in values.values()):
        raise SimulationError(f"{name}: no seed gave an operating point; see {folder / name}.log")
    return values


def spread(values):
    """Standard deviation over mean, in percent, of the seeds that gave a value."""
    values = np.asarray(values, dtype=float)
    values = values[~np.isnan(values)]
    return 100 * np.std(values, ddof=1) / abs(np.mean(values))
