import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pfd  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WHERE = {"header": Path("header.spice"), "netlist": Path("cells.spice"), "vdd": 0.7}


def subckt_ports():
    for line in (ROOT / "spice" / "pfd.sp").read_text().splitlines():
        if line.startswith(".subckt pfd "):
            return line.split()[2:]
    raise AssertionError("no pfd subckt")


def test_instance_matches_ports():
    text = pfd.deck(WHERE, 0, hold=False)
    instance = next(line for line in text.splitlines() if line.startswith("Xpfd "))
    assert len(instance.split()) - 2 == len(subckt_ports())
    assert instance.split()[1 + subckt_ports().index("ib_pfd")] == "ib_pfd"


def test_reference_current_feeds_ib_pfd():
    text = pfd.reference_current(WHERE)
    name, plus, minus, value = text.split()
    assert (plus, minus) == ("vdd", "ib_pfd")
    assert "cap_scale" in value and "vdd" in value
    assert text in pfd.deck(WHERE, 40, hold=True)
