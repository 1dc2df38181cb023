import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pfd  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WHERE = {"header": Path("header.spice"), "netlist": Path("cells.spice"), "vdd": 0.7, "folder": Path("run")}


def subckt_ports():
    for line in (ROOT / "spice" / "pfd.sp").read_text().splitlines():
        if line.startswith(".subckt pfd "):
            return line.split()[2:]
    raise AssertionError("no pfd subckt")


def test_instance_matches_ports(monkeypatch):
    monkeypatch.setattr(pfd.ring_ref, "settled", lambda where, first_edge=None: {"g": 0.38})
    monkeypatch.setitem(pfd.ring_ref.IB_REF, "run", 5e-6)
    text = pfd.deck(WHERE, 0, hold=False)
    instance = next(line for line in text.splitlines() if line.startswith("Xpfd "))
    assert len(instance.split()) - 2 == len(subckt_ports())
    assert instance.split()[1 + subckt_ports().index("ib_pfd")] == "ib_pfd"


def test_reference_current_feeds_ib_pfd(monkeypatch):
    monkeypatch.setattr(pfd.ring_ref, "settled", lambda where, first_edge=None: {"g": 0.38, "vbn_ring": 0.34})
    monkeypatch.setitem(pfd.ring_ref.IB_REF, "run", 5e-6)
    text = pfd.reference_current(WHERE)
    instance = next(line for line in text.splitlines() if line.startswith("Xring_ref "))
    assert instance.split()[4] == "ref" and instance.split()[-2] == "ib_pfd"
    assert "Iib_ref vdd ib_ref 5.000000e-06" in text
    assert ".ic v(xring_ref.g)=0.38" in text and ".ic v(vbn_ring)=0.34" in text
    assert text in pfd.deck(WHERE, 40, hold=True)
