"""Threshold mismatch for the mismatch benches.

ASAP7 has no mismatch models, so every FinFET of the IP gets a random threshold shift (delvtrand) with a
sigma of 10 mV for a single fin, falling as one over the square root of the fin count. ngspice draws each
device's shift once per run from the seed that the deck gives before the sign-off header.
"""

import re
from pathlib import Path

SIGMA_ONE_FIN = 10e-3

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)
NFIN = re.compile(r"\bnfin\s*=\s*([0-9.]+)", re.I)
COMMENT = re.compile(r"\s[$;]")


def sigma(nfin):
    return SIGMA_ONE_FIN / float(nfin) ** 0.5


def apply(text, cells, keep=None):
    """The netlist with a delvtrand draw on every FinFET of the named subcircuits.

    keep(cell, device) may narrow the draw to some devices, so that a bench can split the spread by cause.
    A FinFET without a fin count is an error, since its sigma would be unknown.
    """
    cells = set(cells)
    lines, inside, touched = [], None, set()
    for line in text.splitlines():
        if found := SUBCKT.match(line):
            inside = found[1] if found[1] in cells else None
        elif ENDS.match(line):
            inside = None
        elif inside and line[:1].lower() == "n" and (keep is None or keep(inside, line.split()[0])):
            # the draw goes before an inline comment, where ngspice would drop it
            found = COMMENT.search(line)
            device, comment = (line[:found.start()], line[found.start():]) if found else (line, "")
            fins = NFIN.search(device)
            if fins is None:
                raise ValueError(f"{inside}: {line.split()[0]} has no nfin, so its mismatch is unknown")
            line = device.rstrip() + f" delvtrand={{agauss(0,{sigma(fins[1]):.6g},1)}}" + comment
            touched.add(inside)
        lines.append(line)
    missing = cells - touched
    if missing and keep is None:
        raise ValueError(f"no FinFET found in {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def write(where, folder, cells, keep=None, name="mismatch.spice"):
    """The corner's netlist with mismatch draws, written into the run's folder. Returns its path."""
    path = Path(folder) / name
    path.write_text(apply(Path(where["netlist"]).read_text(), cells, keep))
    return path


def head(where, netlist, seed, title):
    """Title, seed and includes of a mismatch deck. The first seed option that ngspice reads wins, so ours
    comes before the sign-off header's own."""
    return (f"* {title}, mismatch seed {int(seed)}\n.option seed={int(seed)}\n"
            f'.include "{where["header"]}"\n.include "{netlist}"\n')
