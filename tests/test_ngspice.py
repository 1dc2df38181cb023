"""Reading ngspice's ASCII raw file: the last point of a temperature sweep, and broken files."""

from pathlib import Path

import pytest

from bowriq import ngspice
from bowriq.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"


def test_last_point_of_a_sweep():
    found = ngspice.read_raw(CASES / "raw_two_points.raw")
    assert found["v(a)"] == ("voltage", pytest.approx(0.35))
    assert found["i(vdd)"] == ("current", pytest.approx(-2e-5))
    assert found["temp-sweep"][1] == pytest.approx(-40)


@pytest.mark.parametrize("name", ["raw_truncated.raw", "raw_garbled.raw", "missing.raw"])
def test_broken_raw_raises(name):
    with pytest.raises(SimulationError):
        ngspice.read_raw(CASES / name)


def test_nodeset_cards_name_every_node():
    cards = ngspice.nodeset({"a": 0.35, "xb.c": 0.1})
    assert cards == ".nodeset v(a)=0.35\n.nodeset v(xb.c)=0.1\n"


def test_priority_is_lowered_only_when_asked():
    assert ngspice.lowered(0) is None
    assert callable(ngspice.lowered(ngspice.YIELD))
