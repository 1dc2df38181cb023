"""Tail spread netlists, log reading and sigma arithmetic, without a simulator."""

import math

import numpy as np
import pytest

from bowriq import spread
from bowriq.ngspice import SimulationError

STAGE = """* Ring delay cell
.subckt ring_stage vdd vss inp inn outp outn vtune vbn_ring
Npd_p outp inn tail vss nmos_lvt l=20n nfin=360
Nfix1 tail vbn_ring fixm vss nmos_lvt l=20n nfin=380 $ upper half
Nfix2 fixm vbn_ring vss vss nmos_lvt l=20n nfin=380
Nconv pgate vtune deg vss nmos_slvt l=20n nfin=60
Rdeg deg vss {7.5k*res_scale}
Npdiode1 pgate pgate pdiodem vdd pmos_slvt l=20n nfin=16
Npdiode2 pdiodem pgate vdd vdd pmos_slvt l=20n nfin=16
Npmirror1 ngate pgate pmirrorm vdd pmos_slvt l=20n nfin=16
Npmirror2 pmirrorm pgate vdd vdd pmos_slvt l=20n nfin=16
Nndiode1 ngate ngate ndiodem vss nmos_lvt l=20n nfin=8
Nndiode2 ndiodem ngate vss vss nmos_lvt l=20n nfin=8
Ntune1 tail ngate tunem vss nmos_lvt l=20n nfin=88
Ntune2 tunem ngate vss vss
+ nmos_lvt l=20n nfin=88
Cwtail tail vss {0.15f*wire_scale}
.ends ring_stage
"""

NETLIST = """.subckt bias vdd vss out
Ndio_a out out vss vss nmos_lvt l=20n nfin=2
.ends bias
.subckt ring_ref vdd vss vdio
Ndio_a vdio vdio diom vss nmos_lvt l=20n nfin=166 $ tail diode
Ndio_b diom vdio vss vss nmos_lvt l=20n nfin=166
.ends ring_ref
"""

SEARCH_LOG = """Circuit: * ring tail diode shift search
shift_point 0 plot op1
shift_tail1 = 1.0e-03
shift_tail2 = 1.1e-03
shift_tail3 = 1.2e-03
Reset re-loads circuit * ring tail diode shift search
shift_point 1 plot const
Error: no such vector i(vtail1)
shift_point 2 plot op1
shift_tail1 = 0.9e-03
shift_tail2 = 0.9e-03
shift_tail3 = 0.9e-03
"""


# Netlists

def test_the_tail_cell_holds_the_tails_and_the_converter():
    cell = spread.tail_cell(STAGE)
    lines = cell.splitlines()
    assert lines[0] == ".subckt ring_tail vdd vss vtune vbn_ring tail"
    assert lines[-1] == ".ends ring_tail"
    assert [line.split()[0] for line in lines[1:-1]] == list(spread.TAIL_DEVICES)
    assert "Ntune2 tunem ngate vss vss  nmos_lvt l=20n nfin=88" in cell
    assert "Npd_p" not in cell and "Cwtail" not in cell


def test_a_tail_cell_without_its_tuned_tail_is_an_error():
    with pytest.raises(SimulationError, match="Ntune1"):
        spread.tail_cell(STAGE.replace("Ntune1", "Nother"))


def test_the_shift_lands_on_both_diodes_of_the_named_cell_only():
    text = spread.shift_diode(NETLIST, "ring_ref", -2.5e-3)
    assert "Ndio_a out out vss vss nmos_lvt l=20n nfin=2\n" in text
    assert "nfin=166 delvtrand={-0.0025} $ tail diode" in text
    assert "Ndio_b diom vdio vss vss nmos_lvt l=20n nfin=166 delvtrand={-0.0025}" in text


def test_the_shift_can_be_a_parameter():
    assert "delvtrand={tail_shift}" in spread.shift_diode(NETLIST, "ring_ref", "tail_shift")


def test_a_cell_without_its_diode_is_an_error():
    with pytest.raises(SimulationError, match="Ndio_b"):
        spread.shift_diode(NETLIST.replace("Ndio_b", "Nother"), "ring_ref", 1e-3)


def test_a_diode_drawn_twice_is_an_error():
    drawn = NETLIST.replace("nfin=166\n", "nfin=166 delvtrand={agauss(0,1m,1)}\n")
    with pytest.raises(SimulationError, match="already"):
        spread.shift_diode(drawn, "ring_ref", 1e-3)


# Sigma arithmetic

def values(**extra):
    found = {
        "tail1": np.array([1.0, 1.1, 0.9, 1.0]) * 1e-3,
        "tail2": np.array([1.0, 1.1, 0.9, 1.2]) * 1e-3,
        "tail3": np.array([1.0, 1.1, 0.9, 0.8]) * 1e-3,
        "amp1": np.array([5.0, 5.1, 4.9, 5.0]) * 1e-6,
        "amp2": np.array([5.0, 5.4, 4.6, 5.0]) * 1e-6,
    }
    return found | extra


def test_the_tail_sigma_is_that_of_the_three_tails_mean():
    out = spread.figures(values())
    means = np.array([1.0, 1.1, 0.9, 1.0]) * 1e-3
    assert out["tail_sigma_a"] == pytest.approx(np.std(means, ddof=1))
    assert out["tail_sigma_pct"] == pytest.approx(100 * np.std(means, ddof=1) / 1e-3)


def test_the_amplifier_sigma_is_the_larger_one():
    out = spread.figures(values())
    assert out["amp_bias_sigma_pct"] == pytest.approx(100 * np.std([5.0, 5.4, 4.6, 5.0], ddof=1) / 5.0)


def test_a_failed_seed_fails_the_step():
    broken = values(amp2=np.array([5.0, math.nan, 4.6, 5.0]) * 1e-6)
    assert spread.failed(broken) == 1
    with pytest.raises(SimulationError, match="1 of 4 seeds"):
        spread.figures(broken)


# Shift search

def test_the_grid_is_symmetric_about_zero():
    shifts = spread.grid()
    assert 0.0 in shifts
    assert shifts[0] == pytest.approx(-spread.SEARCH_SPAN)
    assert shifts[-1] == pytest.approx(spread.SEARCH_SPAN)


def test_every_point_is_altered_reset_and_solved():
    text = spread.search_control([-1e-3, 0.0])
    first, second = "alterparam tail_shift = -0.001\nreset\nop\n", "alterparam tail_shift = 0\nreset\nop\n"
    assert text.index(first) < text.index(second)
    assert "let shift_tail3 = i(vtail3)" in text


def test_the_search_log_gives_the_tails_mean():
    currents = spread.parse_search(SEARCH_LOG, 3)
    assert currents[0] == pytest.approx(1.1e-3)
    assert math.isnan(currents[1])
    assert currents[2] == pytest.approx(0.9e-3)


def test_the_shift_is_interpolated_on_a_falling_curve():
    shifts = [-2e-3, 0.0, 2e-3]
    assert spread.shift_for(shifts, [1.2e-3, 1.0e-3, 0.9e-3], 1.1e-3) == pytest.approx(-1e-3)
    assert spread.shift_for(shifts, [1.2e-3, 1.0e-3, 0.9e-3], 0.95e-3) == pytest.approx(1e-3)


def test_the_shift_is_interpolated_on_a_rising_curve():
    assert spread.shift_for([0.0, 1e-3], [1.0e-3, 1.2e-3], 1.05e-3) == pytest.approx(0.25e-3)


def test_a_target_outside_the_search_is_an_error():
    with pytest.raises(SimulationError, match="outside"):
        spread.shift_for([0.0, 1e-3], [1.0e-3, 1.2e-3], 1.3e-3)


def test_a_failed_point_or_a_fold_is_an_error():
    with pytest.raises(SimulationError, match="no operating point"):
        spread.shift_for([0.0, 1e-3, 2e-3], [1.0e-3, math.nan, 1.2e-3], 1.1e-3)
    with pytest.raises(SimulationError, match="monotonic"):
        spread.shift_for([0.0, 1e-3, 2e-3], [1.0e-3, 1.2e-3, 1.1e-3], 1.1e-3)


# Figures of the bench

def test_the_shifts_go_to_their_end_bands_and_a_failed_reach_keeps_the_rest(monkeypatch, capsys):
    found = {"tail_sigma_pct": 1.0, "tail_sigma_a": 10e-6, "amp_bias_sigma_pct": 2.0, "tail_nominal_ua": 1000.0,
             "shift_plus_mv": -3.0, "shift_minus_mv": 3.1}
    runs = []

    def reach(where, shift, band, vtune, name):
        runs.append((shift, band, vtune))
        if band:
            raise SimulationError("the ring had not settled")
        return 4.0e9

    monkeypatch.setattr(spread, "tail_spread", lambda where: dict(found))
    monkeypatch.setattr(spread, "reach", reach)
    out = spread.measure({}, 0.2, 0.5)

    assert runs == [(pytest.approx(-3e-3), 0, 0.2), (pytest.approx(3.1e-3), 15, 0.5)]
    assert out["band0_tap0_3sigma_ghz"] == pytest.approx(4.0)
    assert "band15_tap15_3sigma_ghz" not in out
    assert {"tail_sigma_pct", "amp_bias_sigma_pct", "tail_nominal_ua", "spread_seconds"} <= out.keys()
    assert "tail_sigma_a" not in out
    printed = capsys.readouterr()
    assert "+3 sigma (1030.0 uA a tail) is delvtrand = -3.000 mV on ring_ref's Ndio_a and Ndio_b" in printed.out
    assert "estimates" in printed.out
    assert "band15_tap15_3sigma_ghz not measured" in printed.err
