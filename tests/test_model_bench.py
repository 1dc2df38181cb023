import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402

from bowriq import ngspice  # noqa: E402

DECK = "* deck\n.options trtol=1\n" + model.KLU + ".tran 1p 1n\n.end\n"


def fake_runs(monkeypatch, tmp_path, logs):
    """ngspice.run stood in for by one log text a call; a log that says the operating point failed raises."""
    decks = []

    def run(text, folder, name, minutes=30):
        decks.append(text)
        log = logs[len(decks) - 1]
        (Path(folder) / f"{name}.log").write_text(log)
        if "could not be simulated" in log or "exited" in log:
            raise ngspice.SimulationError(f"{name}: ngspice exited with 1")
        return log

    monkeypatch.setattr(ngspice, "run", run)
    return decks


def test_klu_deck_runs_once_when_it_converges(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, ["done"])
    assert model.run_klu(DECK, tmp_path, "deck") == "done"
    assert decks == [DECK]


def test_failed_klu_operating_point_runs_the_default_solver(monkeypatch, tmp_path):
    failed = "Error: The operating point could not be simulated successfully.\n"
    decks = fake_runs(monkeypatch, tmp_path, [failed, "done"])
    assert model.run_klu(DECK, tmp_path, "deck") == "done"
    assert len(decks) == 2
    assert "klu" not in decks[1]
    assert ".options trtol=1\n" in decks[1] and ".tran 1p 1n\n" in decks[1]


def test_failed_klu_transient_runs_the_default_solver(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, ["ngspice exited: timestep too small at 0.17 ns\n", "done"])
    assert model.run_klu(DECK, tmp_path, "deck") == "done"
    assert len(decks) == 2 and "klu" not in decks[1]


def test_time_out_is_not_rerun(monkeypatch, tmp_path):
    decks = []

    def run(text, folder, name, minutes=30):
        decks.append(text)
        (Path(folder) / f"{name}.log").write_text("")
        raise ngspice.TimedOut(f"{name}: ngspice ran past {minutes} minutes")

    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(ngspice.SimulationError):
        model.run_klu(DECK, tmp_path, "deck")
    assert len(decks) == 1


def test_deck_without_klu_is_not_rerun(monkeypatch, tmp_path):
    failed = "Error: The operating point could not be simulated successfully.\n"
    decks = fake_runs(monkeypatch, tmp_path, [failed, "done"])
    with pytest.raises(ngspice.SimulationError):
        model.run_klu("* deck\n.tran 1p 1n\n.end\n", tmp_path, "deck")
    assert len(decks) == 1


def test_default_solver_failure_still_fails(monkeypatch, tmp_path):
    failed = "Error: The operating point could not be simulated successfully.\n"
    decks = fake_runs(monkeypatch, tmp_path, [failed, failed])
    with pytest.raises(ngspice.SimulationError):
        model.run_klu(DECK, tmp_path, "deck")
    assert len(decks) == 2


def test_outside_nodes_keeps_what_the_deck_has():
    deck = ("* deck\nVref ref_n 0 0.7\nXref_drive 0 drive ref_n ref INVx2_ASAP7_75t_R\n"
            "Xpll vdd 0 ref fb pll\n.ic v(xpll.vctrl)=0.3\n")
    nodes = {"xpll.vctrl": 0.3, "ref": 0.0, "ref_n": 0.7, "xref_drive.n_m0_d": 0.01,
             "xtie_preset_en.n_y": 0.0, "filter": 0.3, "preset_en_n": 0.7}
    assert model.outside_nodes(deck, nodes) == {"ref": 0.0, "ref_n": 0.7, "xref_drive.n_m0_d": 0.01}


def test_ring_ref_takes_its_own_clock_port():
    source = model.pll_source()
    assert source.split("\n")[0].endswith(" bias_fast ref_ring")
    placed = [line for line in source.split("\n") if line.endswith(" ring_ref")]
    assert len(placed) == 1 and placed[0].split()[4] == "ref_ring"
    assert any(line.startswith("Xpfd ") and line.split()[3] == "ref" for line in source.split("\n"))


def test_ring_clock_follows_edges_on_its_grid():
    grid = model.CLOCK_FIRST + model.T_REF * np.arange(4, 7)

    def rising(text):
        values = text.split("PWL(")[1].split(")")[0].split()
        points = list(zip(map(float, values[::2]), map(float, values[1::2])))
        return [(a + b) / 2 for (a, high), (b, low) in zip(points, points[1:]) if high > 0 and low == 0]

    on_grid = rising(model.ring_clock(grid - 50e-12 * (np.arange(3) == 2), 20e-9, 0.7))
    assert on_grid[0] == pytest.approx(model.CLOCK_FIRST, abs=1e-15)
    assert on_grid[6] == pytest.approx(grid[2] - 50e-12, abs=1e-15)
    off_grid = rising(model.ring_clock(grid + 0.3e-9, 20e-9, 0.7))
    np.testing.assert_allclose(np.diff(off_grid), model.T_REF, rtol=1e-9)
    assert off_grid[0] == pytest.approx(model.CLOCK_FIRST, abs=1e-15)


def test_settling_top_places_the_held_bias_block():
    nodes = {"vbp": 0.39, "vbpr": 0.38, "enb": 0.0}
    text = model.settling_top(bias_nodes=nodes)
    placed = [line for line in text.splitlines() if line.startswith("Xbias ")]
    assert len(placed) == 1 and placed[0].endswith(f" {model.bias.HELD}")
    assert f".subckt {model.bias.HELD} " in text
    assert model.bias.HELD not in model.settling_top()


def test_held_start_keeps_only_the_held_bias_nodes(monkeypatch):
    monkeypatch.setattr(model, "ring_ref_held", lambda where, held_form=False: "")
    nodes = {"xpll.xbias.vbp": 0.39, "xpll.xbias.ia1_3": 0.5, "xpll.xbias.mp1_1": 0.2, "xpll.xcp.x": 0.1}
    cal = {"tap": 7}
    text = model.held_start({}, cal, 0.35, "op", "", nodes=nodes, held_bias=True)
    assert "xpll.xbias.ia1_3" in text and "xpll.xcp.x" in text
    assert "xpll.xbias.mp1_1" not in text and "xpll.xbias.vbp" not in text
    whole = model.held_start({}, cal, 0.35, "op", "", nodes=nodes)
    assert "xpll.xbias.mp1_1" in whole


def ring_table(bands):
    volts = [0.2, 0.35, 0.5]
    return model.model.Ring({band: (volts, [1e9 * (band + 3), 1e9 * (band + 4), 1e9 * (band + 5)]) for band in bands})


class FakeSweep:
    def __init__(self, points):
        self.points = points

    def frequency(self, band, level):
        return 1e9 * (band + 3 + (level - 0.2) * 20 / 3) + 1.0


def test_gain_taps_for_one_band_is_the_loop_benchs_sweep(monkeypatch):
    swept = []
    monkeypatch.setattr(model.ring, "sweep", lambda where, points, estimate, name: swept.append((points, name))
                        or FakeSweep(points))
    table = model.gain_taps({}, ring_table(range(16)), None, {5})
    assert swept == [([(5, 0.2), (5, 0.5)], "table_gain")]
    assert list(table.bands[5][1]) == [8e9 + 1, 9e9, 10e9 + 1]
    assert table.bands[6] == ring_table(range(16)).bands[6]


def test_gain_taps_measures_every_chosen_band_in_one_sweep(monkeypatch):
    swept = []
    monkeypatch.setattr(model.ring, "sweep", lambda where, points, estimate, name: swept.append(points)
                        or FakeSweep(points))
    table = model.gain_taps({}, ring_table(range(16)), None, [9, 3, 12])
    assert swept == [[(3, 0.2), (12, 0.2), (9, 0.2), (9, 0.5), (12, 0.5), (3, 0.5)]]
    assert all(table.bands[band][1][0] == 1e9 * (band + 3) + 1 for band in (3, 9, 12))


def fake_logic(monkeypatch, bands):
    """logic_run stood in for: each call ends in the next band of the list."""
    names = []

    def logic_run(where, chosen, ratio, name):
        names.append(name)
        return {"codes": {"band": bands[len(names) - 1]}}

    monkeypatch.setattr(model, "logic_run", logic_run)
    return names


def test_logic_on_measured_bands_runs_once(monkeypatch):
    names = fake_logic(monkeypatch, [4, 7, 9])
    monkeypatch.setattr(model, "gain_taps", lambda *arguments: pytest.fail("no band to measure"))
    runs, _, measured = model.logic_on_measured({}, None, None, {4, 7, 9}, lambda table: None, (12, 16, 18),
                                                "cosim_n{ratio}")
    assert names == ["cosim_n12", "cosim_n16", "cosim_n18"]
    assert {ratio: found["codes"]["band"] for ratio, found in runs.items()} == {12: 4, 16: 7, 18: 9}
    assert measured == {4, 7, 9}


def test_logic_on_a_band_not_measured_measures_it_and_runs_again(monkeypatch):
    names = fake_logic(monkeypatch, [4, 8, 9, 4, 8, 9])
    gained = []
    monkeypatch.setattr(model, "gain_taps", lambda where, table, estimate, bands: gained.append(set(bands)) or table)
    runs, _, measured = model.logic_on_measured({}, None, None, {4, 7, 9}, lambda table: None, (12, 16, 18),
                                                "cosim_n{ratio}")
    assert gained == [{8}]
    assert names[3:] == ["cosim_n12_again", "cosim_n16_again", "cosim_n18_again"]
    assert runs[16]["codes"]["band"] == 8 and measured == {4, 7, 8, 9}


def test_logic_on_measured_runs_again_once(monkeypatch):
    names = fake_logic(monkeypatch, [4, 8, 9, 4, 8, 10])
    gained = []
    monkeypatch.setattr(model, "gain_taps", lambda where, table, estimate, bands: gained.append(set(bands)) or table)
    with pytest.raises(ngspice.SimulationError, match="10"):
        model.logic_on_measured({}, None, None, {4, 7, 9}, lambda table: None, (12, 16, 18), "cosim_n{ratio}")
    assert gained == [{8}]
    assert names == ["cosim_n12", "cosim_n16", "cosim_n18", "cosim_n12_again", "cosim_n16_again", "cosim_n18_again"]


class Stop(Exception):
    pass


def test_settling_run_goes_again_at_the_header_tolerance_then_at_10_ps(monkeypatch, tmp_path):
    where = {"vdd": 0.7, "temp": 25.0, "folder": tmp_path}
    cal = {"bypass_cycles": 4, "tap": 7}
    monkeypatch.setattr(model, "settling_deck", lambda *arguments: "* deck\n"
                        f".options trtol=1 chgtol={model.SETTLE_CHGTOL:g}\n" + model.KLU)
    decks = []

    def run_klu(text, folder, name, minutes=30):
        decks.append(text)
        if len(decks) < 3:
            (tmp_path / "settle.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.3e-07")
            raise ngspice.SimulationError("settle: ngspice reported 'timestep too small'")
        return ""

    def read_table(*arguments):
        raise Stop

    monkeypatch.setattr(model, "run_klu", run_klu)
    monkeypatch.setattr(model.ngspice, "read_table", read_table)
    with pytest.raises(Stop):
        model.settling_run(where, cal, 150)
    assert "chgtol=1e-16" in decks[0] and " 0 20p\n" in decks[0]
    assert "chgtol" not in decks[1] and " 0 20p\n" in decks[1]
    assert "chgtol" not in decks[2] and " 0 10p\n" in decks[2]


def test_settling_run_at_ff_starts_at_10_ps_and_fails_after_its_two_tries(monkeypatch, tmp_path):
    where = {"vdd": 0.7, "temp": -40.0, "folder": tmp_path}
    monkeypatch.setattr(model, "settling_deck", lambda *arguments: "* deck\n"
                        f".options trtol=1 chgtol={model.SETTLE_CHGTOL:g}\n" + model.KLU)
    decks = []

    def run_klu(text, folder, name, minutes=30):
        decks.append(text)
        (tmp_path / "settle.log").write_text("Timestep too small")
        raise ngspice.SimulationError("settle: ngspice reported 'timestep too small'")

    monkeypatch.setattr(model, "run_klu", run_klu)
    with pytest.raises(ngspice.SimulationError):
        model.settling_run(where, {"bypass_cycles": 4, "tap": 7}, 150)
    assert len(decks) == 2 and all(" 0 10p\n" in deck for deck in decks)
    assert "chgtol=1e-16" in decks[0] and "chgtol" not in decks[1]
