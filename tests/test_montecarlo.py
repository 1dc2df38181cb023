"""DC Monte Carlo deck and log reading, without a simulator."""

import math

import numpy as np
import pytest

from bowriq import montecarlo

NETLIST = """* cells
.subckt bias vdd vss out
Nmp out out vdd vdd pmos_slvt l=20n nfin=12
Rs out vss 10k
.ends bias
"""

PROBES = {"amp1": "Va1", "amp2": "Va2", "node": "v(out)"}

LOG = """Circuit: * DC Monte Carlo, mismatch seeds 1 to 3
mc_seed 1 plot op1
mc_amp1 = 5.0e-06
mc_amp2 = 4.9e-06
mc_node = 3.0e-01
Reset re-loads circuit * DC Monte Carlo, mismatch seeds 1 to 3
mc_seed 2 plot const
Error: no such vector i(va1)
mc_seed 3 plot op1
mc_amp1 = 5.2e-06
mc_amp2 = 5.1e-06
mc_node = 2.9e-01
"""


@pytest.fixture
def where(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.include 7nm_TT.pm\n.option seed=1 method=trap chgtol=1e-17\n"
                                           ".temp 25\n.param vdd=0.7\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    return {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}


def test_values_land_on_their_seeds():
    values = montecarlo.parse(LOG, PROBES, [1, 2, 3])
    assert values["amp1"][0] == pytest.approx(5.0e-6)
    assert values["amp2"][2] == pytest.approx(5.1e-6)
    assert values["node"][2] == pytest.approx(0.29)


def test_a_failed_operating_point_reads_nan():
    values = montecarlo.parse(LOG, PROBES, [1, 2, 3])
    assert all(math.isnan(values[name][1]) for name in PROBES)


def test_a_seed_missing_from_the_log_reads_nan():
    values = montecarlo.parse(LOG, PROBES, [1, 2, 3, 4])
    assert math.isnan(values["amp1"][3])


def test_spread_skips_failed_seeds():
    assert montecarlo.spread(np.array([4.0, np.nan, 6.0])) == pytest.approx(100 * np.std([4, 6], ddof=1) / 5)


def test_the_header_copy_loses_only_its_seed(where, tmp_path):
    text = montecarlo.header(where, tmp_path).read_text()
    assert "seed" not in text
    assert ".option method=trap chgtol=1e-17" in text
    assert ".param vdd=0.7" in text


def test_every_seed_is_reset_and_probed(where, tmp_path):
    text = montecarlo.deck(where, tmp_path, "Va1 a 0 0\n", PROBES, [7, 8], ["bias"])
    assert text.index("setseed 7\nreset\nop\n") < text.index("setseed 8\nreset\nop\n")
    assert "let mc_amp1 = i(va1)" in text
    assert "let mc_node = v(out)" in text
    assert "delvtrand" in (tmp_path / "montecarlo_netlist.spice").read_text()
    assert ".option seed" not in text


def test_a_probe_name_must_suit_ngspice(where, tmp_path):
    with pytest.raises(ValueError, match="probe name"):
        montecarlo.deck(where, tmp_path, "", {"Amp-1": "Va1"}, [1], ["bias"])
